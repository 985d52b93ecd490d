# Band search and trim arithmetic tests
import pytest

from txpll import calibration


def counts_for(frequencies, cycles=calibration.SEARCH_CYCLES):
    return lambda band: calibration.edge_count(frequencies[band], cycles)


def test_edge_count_of_a_known_frequency():
    # 800 MHz: 50 MHz at pre_clk, 100 edges a microsecond, 64 edges in 0.64 us
    assert calibration.edge_count(800e6, 64) == 64
    assert calibration.edge_count(800e6, 256) == 256
    assert calibration.edge_count(850e6, 64, phase=0.5) == 68


def test_edge_count_refuses_bad_input():
    with pytest.raises(ValueError):
        calibration.edge_count(800e6, 64, phase=1.0)
    with pytest.raises(ValueError):
        calibration.edge_count(-1.0, 64)


def test_trim_code_at_the_nominal_point():
    # 400 MHz/V over 0.4 V is 51.2 counts; 51 rounds to code 32 at N = 9
    assert calibration.trim_code(51, 9, 0) == 32
    assert calibration.trim_code(102, 9, 0) == 16


def test_trim_code_uses_the_whole_ratio():
    assert calibration.trim_code(32, 8, 0) == 46
    assert calibration.trim_code(32, 8, 254) == 48
    assert calibration.trim_code(32, 9, 508) == 57


def test_code_width_and_range():
    assert calibration.CODE_BITS == 7
    assert calibration.CODE_RANGE == (1, 127)
    assert calibration.CODE_PINS.split() == ["icp%d" % bit for bit in range(7)]


def test_trim_code_about_63():
    # 7 (509 x 9 + k) / 509 is 63.495 at k = 36 and 63.509 at k = 37
    assert calibration.trim_code(26, 9, 36) == 63
    assert calibration.trim_code(26, 9, 37) == 64
    assert calibration.trim_code(29, 10, 0) == 63
    assert calibration.trim_code(28, 10, 0) == 65
    assert calibration.trim_code(27, 10, 0) == 67


def test_trim_code_about_127():
    # 14 (509 x 9 + k) / 509 is 126.495 at k = 18, 126.523 at 19, 127.485 at 54 and 127.513 at 55
    assert calibration.trim_code(13, 9, 18) == 126
    assert calibration.trim_code(13, 9, 19) == 127
    assert calibration.trim_code(13, 9, 54) == 127
    assert calibration.trim_code(13, 9, 55) is None
    assert calibration.trim_code(15, 10, 0) == 121
    assert calibration.trim_code(14, 10, 0) is None


def test_trim_code_fails_outside_the_code_range():
    assert calibration.trim_code(0, 9, 0) is None
    assert calibration.trim_code(-5, 9, 0) is None
    assert calibration.trim_code(1, 8, 0) is None
    assert calibration.trim_code(11, 8, 0) is None
    assert calibration.trim_code(10000, 8, 0) is None
    assert calibration.trim_code(2912, 8, 0) == 1
    assert calibration.trim_code(2913, 8, 0) is None


def test_band_search_keeps_the_nearer_band():
    frequencies = [760e6, 800e6, 840e6, 880e6, 920e6, 960e6, 1000e6, 1040e6]
    band, counted = calibration.band_search(counts_for(frequencies), 8, 254)
    assert band == 2
    assert len(counted) == 4
    band, _ = calibration.band_search(counts_for(frequencies), 8, 300)
    assert band == 3


def test_band_search_at_both_ends():
    frequencies = [900e6 + 20e6 * band for band in range(8)]
    band, counted = calibration.band_search(counts_for(frequencies), 8, 0)
    assert band == 0
    frequencies = [600e6 + 20e6 * band for band in range(8)]
    band, counted = calibration.band_search(counts_for(frequencies), 10, 0)
    assert band == 7
    assert len(counted) == 3


def test_band_search_order_of_counts():
    frequencies = [760e6, 800e6, 840e6, 880e6, 920e6, 960e6, 1000e6, 1040e6]
    band, counted = calibration.band_search(counts_for(frequencies), 9, 0)
    assert [trial for trial, _ in counted] == [4, 2, 3, 4]
    assert band == 4

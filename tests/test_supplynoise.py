# Regulator noise and supply gain tests
import numpy as np
import pytest

from txpll import supplynoise
from txpll.measure import MeasureError

RAW = """Title: * test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: {points}
Variables:
{variables}
Values:
{values}
"""
FREQUENCIES = [1e3, 1e5, 1e6, 1e7]


def write_raw(path, names, rows):
    variables = "\n".join("\t%d\t%s\tvoltage^2-density" % (index, name) for index, name in enumerate(names))
    values = "\n".join(" %d\t%s" % (index, "\n\t".join("%.6e" % value for value in row))
                       for index, row in enumerate(rows))
    path.write_text(RAW.format(count=len(names), points=len(rows), variables=variables, values=values))


def supply_raw(path, bias=4e-14, regulator=1e-14, ring=5e-13, negative=0.0, broken=None):
    """Raw file with one bias device, two regulator devices (one of them NEGATIVE) and one ring device."""
    names = ["frequency", "onoise_spectrum",
             "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xreg.xm6.msky130_fd_pr__nfet_01v8_lvt",
             "onoise.m.xreg.xm14.msky130_fd_pr__nfet_01v8",
             "onoise.m.xvco.x12.msky130_fd_pr__pfet_01v8"]
    rows = []
    for frequency in FREQUENCIES:
        row = [frequency, 0.0, bias, bias / 2, regulator, negative, ring]
        row[1] = sum(row[2:]) - bias / 2
        rows.append(row)
    if broken is not None:
        rows[1][4] = broken
    write_raw(path, names, rows)


# Supply gain

def test_supply_gain_of_a_known_pair():
    gain = supplynoise.supply_gain(800e6, 846e6, 0.025)
    print("800 and 846 MHz at vreg -+ 25 mV: %.1f MHz/V" % (gain / 1e6))
    assert gain == pytest.approx(920e6, rel=1e-9)
    assert supplynoise.supply_gain(800e6, 846e6, 0.05) == pytest.approx(460e6, rel=1e-9)


def test_supply_gain_with_the_pair_swapped_fails():
    with pytest.raises(MeasureError):
        supplynoise.supply_gain(846e6, 800e6)


@pytest.mark.parametrize("pair", [(float("nan"), 846e6), (800e6, 0.0), ("800e6", 846e6), (True, 846e6),
                                  (800e6, float("inf"))])
def test_supply_gain_refuses_garbled_frequencies(pair):
    with pytest.raises(MeasureError):
        supplynoise.supply_gain(*pair)


def sine(time, frequency, vdd, start=1e-9):
    return vdd / 2 * (1 + np.sin(2 * np.pi * frequency * (time - start))) * (time > start)


def write_gain(path, low, high, vdd=1.8, stop=supplynoise.GAIN_STOP_S):
    time = np.arange(0.0, stop, 2e-12)
    columns = [time, sine(time, low, vdd), time, sine(time, high, vdd)]
    np.savetxt(path, np.column_stack(columns))


def test_gain_run_reads_both_rings(tmp_path, capsys):
    write_gain(tmp_path / "gain_0.txt", 830e6, 876e6)
    write_gain(tmp_path / "gain_1.txt", 920e6, 972e6)
    results = supplynoise.read_supply_gain(tmp_path, [(3, 0.88), (5, 0.79)], 1.8)
    print(capsys.readouterr().out)
    assert [entry["band"] for entry in results] == [3, 5]
    assert results[0]["gain"] == pytest.approx(920e6, rel=2e-3)
    assert results[1]["gain"] == pytest.approx(1040e6, rel=2e-3)
    assert results[0]["frequency"] == pytest.approx(853e6, rel=1e-3)


def test_gain_run_with_a_missing_or_stopped_ring_fails(tmp_path):
    with pytest.raises(Exception):
        supplynoise.read_supply_gain(tmp_path, [(3, 0.88)], 1.8)
    write_gain(tmp_path / "gain_0.txt", 830e6, 876e6, stop=6e-9)
    with pytest.raises(MeasureError):
        supplynoise.read_supply_gain(tmp_path, [(3, 0.88)], 1.8)


def test_gain_deck_steps_vreg_either_side():
    deck = supplynoise.gain_deck("header.spice", "cells.spice", 1.8, [(3, 0.88), (5, 0.79)])
    print(deck)
    assert "vreg_low vregs_low 0 %g" % (1.35 - 0.025) in deck
    assert "vreg_high vregs_high 0 %g" % (1.35 + 0.025) in deck
    assert deck.count("tran ") == 2
    assert "alter vctrl_low dc=0.79" in deck and "alter vband2_high dc=1.8" in deck


# Regulator noise

def test_supply_density_sums_bias_and_regulator_alone(tmp_path):
    supply_raw(tmp_path / "vreg.raw")
    frequencies, density, shares, negatives = supplynoise.supply_density(tmp_path / "vreg.raw")
    print("density %s V^2/Hz, shares %s" % (density, shares))
    assert list(frequencies) == FREQUENCIES
    assert density == pytest.approx(np.full(4, 5e-14))
    assert shares["xbias.xm1"] == pytest.approx(0.8)
    assert shares["xreg.xm6"] == pytest.approx(0.2)
    assert negatives == {}


def test_negative_device_counts_as_silent_and_is_named(tmp_path):
    supply_raw(tmp_path / "vreg.raw", negative=-1e-14)
    _, density, _, negatives = supplynoise.supply_density(tmp_path / "vreg.raw")
    assert density == pytest.approx(np.full(4, 5e-14))
    assert negatives == {"xreg.xm14": pytest.approx(0.2)}


def test_garbled_or_missing_supply_noise_fails(tmp_path):
    supply_raw(tmp_path / "vreg.raw", broken=float("nan"))
    with pytest.raises(MeasureError):
        supplynoise.supply_density(tmp_path / "vreg.raw")
    with pytest.raises(MeasureError):
        supplynoise.supply_density(tmp_path / "missing.raw")
    supply_raw(tmp_path / "silent.raw", bias=0.0, regulator=0.0)
    with pytest.raises(MeasureError):
        supplynoise.supply_density(tmp_path / "silent.raw")
    with pytest.raises(MeasureError):
        supplynoise.supply_density(tmp_path / "vreg.raw", blocks=("xbias", "xpump"))


def test_noise_run_needs_its_printed_vreg(tmp_path, capsys):
    supply_raw(tmp_path / "vreg_noise_0.raw")
    results = supplynoise.read_supply_noise(tmp_path, [(3, 0.88)], {"vreg_0": 1.3555})
    print(capsys.readouterr().out)
    assert results[0]["density"] == pytest.approx([5e-14] * 4)
    assert results[0]["vreg"] == 1.3555
    with pytest.raises(MeasureError):
        supplynoise.read_supply_noise(tmp_path, [(3, 0.88)], {})


def test_noise_deck_keeps_the_default_solver():
    deck = supplynoise.noise_deck("header.spice", "cells.spice", 1.8, [(3, 0.88), (5, 0.79)])
    assert "klu" not in deck.lower()
    assert deck.count("noise v(vreg) vctrl") == 2
    assert "xvco vdd vreg 0 en vctrl band0 band1 band2 out txpll_vco" in deck


def test_density_at_interpolates_in_log_log():
    frequencies = [1e3, 1e5, 1e7]
    density = [1e-10, 1e-12, 1e-14]
    assert supplynoise.density_at(frequencies, density, 1e4)[0] == pytest.approx(1e-11)
    assert supplynoise.density_at(frequencies, density, 1e6)[0] == pytest.approx(1e-13)
    with pytest.raises(ValueError):
        supplynoise.density_at(frequencies, density, 1e8)
    with pytest.raises(ValueError):
        supplynoise.density_at(frequencies, [1e-10, 0.0, 1e-14], 1e4)

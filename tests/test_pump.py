# Detector and pump bench measurement tests
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import jv

from txpll import ngspice, pump
from txpll.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "pump"
REFERENCE = 100e6


def ripple(amplitudes, phases=None, stop=60e-9, step=2e-12, trend=(0.8, 0.0, 0.0)):
    """v(ctrl) with a peak AMPLITUDES[h - 1] at each harmonic h of 100 MHz on a quadratic trend."""
    time = np.arange(0.0, stop + step / 2, step)
    phases = phases or [0.3 * index for index in range(len(amplitudes))]
    wave = trend[0] + trend[1] * time + trend[2] * time ** 2
    for index, (amplitude, phase) in enumerate(zip(amplitudes, phases)):
        wave = wave + amplitude * np.sin(2 * math.pi * (index + 1) * REFERENCE * time + phase)
    return time, wave


# Spur arithmetic

def test_harmonic_amplitudes_of_a_known_ripple():
    print("pump: 40 uV at 100 MHz and 7 uV at 300 MHz on a drifting v(ctrl)")
    time, wave = ripple([40e-6, 0.0, 7e-6], trend=(0.8, -2e3, 3e10))
    amplitudes = pump.harmonic_amplitudes(time, wave, REFERENCE, 5, 20e-9, 50e-9)
    assert amplitudes[0] == pytest.approx(40e-6, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.0, abs=1e-8)
    assert amplitudes[2] == pytest.approx(7e-6, rel=1e-2)
    assert max(amplitudes[3:]) < 1e-8


def test_sideband_formula():
    print("pump: 1 mV at 100 MHz on 400 MHz/V is -53.98 dBc, at 200 MHz -60.00 dBc")
    assert pump.sideband_dbc(400e6, 1e-3, 100e6) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)
    assert pump.sideband_dbc(400e6, 1e-3, 100e6) == pytest.approx(-53.98, abs=0.01)
    assert pump.sideband_dbc(400e6, 1e-3, 200e6) == pytest.approx(-60.00, abs=0.01)
    assert pump.sideband_dbc(400e6, 2e-3, 100e6) == pytest.approx(-47.96, abs=0.01)


def test_sideband_matches_the_spectrum_of_an_fm_carrier():
    print("pump: FM carrier with a 2 mV ripple at 100 MHz through 400 MHz/V, sideband from its spectrum")
    kvco, ripple_v, carrier = 400e6, 2e-3, 1.6e9
    step = 1 / 12.8e9
    time = np.arange(4096) * step
    beta = kvco * ripple_v / REFERENCE
    signal = np.cos(2 * math.pi * carrier * time + beta * np.sin(2 * math.pi * REFERENCE * time))
    spectrum = np.abs(np.fft.rfft(signal))
    frequencies = np.fft.rfftfreq(time.size, step)
    bin_of = {name: int(np.argmin(np.abs(frequencies - value)))
              for name, value in (("carrier", carrier), ("upper", carrier + REFERENCE))}
    measured = 20 * math.log10(spectrum[bin_of["upper"]] / spectrum[bin_of["carrier"]])
    assert measured == pytest.approx(20 * math.log10(jv(1, beta) / jv(0, beta)), abs=0.01)
    assert pump.sideband_dbc(kvco, ripple_v, REFERENCE) == pytest.approx(measured, abs=0.01)


def test_spur_of_a_synthetic_ripple_end_to_end():
    print("pump: worst sideband of 20 uV at 100 MHz and 50 uV at 200 MHz on 480 MHz/V")
    time, wave = ripple([20e-6, 50e-6])
    amplitudes = pump.harmonic_amplitudes(time, wave, REFERENCE, 5, 30e-9, 60e-9)
    harmonic, dbc = pump.worst_sideband(amplitudes, REFERENCE, 480e6)
    assert harmonic == 2
    assert dbc == pytest.approx(20 * math.log10(480e6 * 50e-6 / 400e6), abs=0.01)
    assert dbc == pytest.approx(-84.44, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sideband_in_either_order(order):
    print("pump: worst sideband, order %d" % order)
    amplitudes = [5e-6, 40e-6][::order]
    harmonic, dbc = pump.worst_sideband(amplitudes, REFERENCE, 400e6)
    assert amplitudes[harmonic - 1] == 40e-6
    assert dbc == pytest.approx(pump.sideband_dbc(400e6, 40e-6, harmonic * REFERENCE))


def test_spur_arithmetic_refuses_garbled_input():
    print("pump: spur arithmetic on bad input")
    time, wave = ripple([20e-6])
    with pytest.raises(MeasureError):
        pump.harmonic_amplitudes(time, wave, REFERENCE, 5, 30e-9, 55e-9)
    with pytest.raises(MeasureError):
        pump.harmonic_amplitudes(time, wave, REFERENCE, 5, 30e-9, 70e-9)
    garbled = wave.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        pump.harmonic_amplitudes(time, garbled, REFERENCE, 5, 30e-9, 60e-9)
    with pytest.raises(MeasureError):
        pump.harmonic_amplitudes(time[:-1], wave, REFERENCE, 5, 30e-9, 60e-9)
    for arguments in ((0.0, 1e-3, 1e8), (4e8, -1e-3, 1e8), (4e8, 1e-3, 0.0), (4e8, float("nan"), 1e8),
                      (4e8, 0.0, 1e8), (4e8, "1e-3", 1e8)):
        with pytest.raises(MeasureError):
            pump.sideband_dbc(*arguments)
    with pytest.raises(MeasureError):
        pump.worst_sideband([], REFERENCE, 4e8)


# Static offset

def test_zero_charge_offset_of_a_known_line():
    print("pump: charge 36 uA x (offset - 4.2 ps) - zero at 4.2 ps")
    offsets = np.array([-30e-12, 0.0, 30e-12])
    charges = 36e-6 * (offsets - 4.2e-12)
    zero, slope = pump.zero_charge_offset(offsets, charges, 36e-6)
    assert zero == pytest.approx(4.2e-12, abs=1e-15)
    assert slope == pytest.approx(36e-6)


def test_zero_charge_offset_refuses_a_wrong_curve():
    print("pump: charge curves of the wrong sign, size, shape or reach")
    offsets = np.array([-30e-12, 0.0, 30e-12])
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(offsets, -36e-6 * (offsets - 4e-12), 36e-6)
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(offsets, 144e-6 * (offsets - 4e-12), 36e-6)
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(offsets, 36e-6 * offsets + np.array([0.0, 0.5e-15, 0.0]), 36e-6)
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(offsets, 36e-6 * (offsets - 3e-9), 36e-6)
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(offsets[:1], offsets[:1], 36e-6)
    with pytest.raises(MeasureError):
        pump.zero_charge_offset(offsets, np.array([0.0, np.nan, 1e-15]), 36e-6)


class SyntheticBench(pump.Bench):
    """Search runs on a charge line whose zero lies ZERO at the inputs, SKEW after the source."""

    def __init__(self, zero, skew=3e-12, current=36e-6):
        self.zero, self.skew, self.current, self.runs = zero, skew, current, []

    def search_run(self, settings, control, offsets, index):
        self.runs.append(list(offsets))
        pins = np.asarray(offsets) + self.skew
        return pins, self.current * (pins - self.zero), self.skew


def test_static_offset_search_inside_the_first_span():
    print("pump: static offset search, zero inside the first span")
    bench = SyntheticBench(12e-12)
    zero, source, slope = bench.static_offset({}, 0.8, 36e-6)
    assert zero == pytest.approx(12e-12)
    assert source == pytest.approx(9e-12)
    assert len(bench.runs) == 1


def test_static_offset_search_moves_its_span():
    print("pump: static offset search, zero 150 ps late")
    bench = SyntheticBench(150e-12)
    zero, source, _ = bench.static_offset({}, 0.8, 36e-6)
    assert zero == pytest.approx(150e-12)
    assert source == pytest.approx(147e-12)
    assert len(bench.runs) == 2
    assert np.mean(bench.runs[1]) == pytest.approx(147e-12)


def test_static_offset_search_is_bounded():
    print("pump: static offset search that never brackets its zero")

    class Moving(SyntheticBench):
        def search_run(self, settings, control, offsets, index):
            self.zero = offsets[-1] + 200e-12
            return super().search_run(settings, control, offsets, index)

    bench = Moving(0.0)
    with pytest.raises(MeasureError):
        bench.static_offset({}, 0.8, 36e-6)
    assert len(bench.runs) == pump.SEARCH_RUNS


def test_cycle_charges_and_pin_offsets():
    print("pump: 1 fC pulses 20 ps after each reference edge")
    step = 1e-12
    time = np.arange(0.0, 40e-9, step)
    reference = np.where(((time - 5e-9) % 10e-9) < 5e-9, 1.8, 0.0) * (time >= 5e-9)
    divided = np.where(((time - 5.02e-9) % 10e-9) < 5e-9, 1.8, 0.0) * (time >= 5.02e-9)
    current = np.zeros_like(time)
    for cycle in range(3):
        start = 5e-9 + cycle * 10e-9
        current[(time >= start) & (time < start + 100e-12)] = (cycle + 1) * 1e-15 / 100e-12
    edges, offsets = pump.pin_offsets(time, reference, divided, 0.9, 3)
    assert offsets == pytest.approx([20e-12] * 3, abs=1.5e-12)
    assert pump.cycle_charges(time, current, edges) == pytest.approx([1e-15, 2e-15, 3e-15], rel=0.02)
    with pytest.raises(MeasureError):
        pump.pin_offsets(time, reference, divided, 0.9, 5)


# Window mismatch and idle node

def window_case(name):
    return pump.read_window(CASES / name, 1.8)


def test_window_figures_of_the_case_sweeps():
    print("pump: mismatch and idle node from the case sweeps")
    figures = pump.window_figures(window_case("window_up.txt"), window_case("window_down.txt"), 0.8)
    assert figures["mismatch_worst"] == pytest.approx(200 * (39.2 - 40.2) / (39.2 + 40.2), rel=1e-6)
    assert figures["mismatch_max"] == pytest.approx(2.519, abs=1e-3)
    assert figures["idle_error_signed"] == pytest.approx(-0.0306, abs=1e-6)
    points = 0.40 + 0.095 * np.arange(11)
    mismatch = [200 * (40 * (1 - 0.002 * k) - 40.2) / (40 * (1 - 0.002 * k) + 40.2) for k in range(11)]
    assert figures["mismatch_lock"] == pytest.approx(np.interp(0.8, points, mismatch), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_window_picks_the_worst_in_either_order(order):
    print("pump: worst mismatch and idle error, order %d" % order)
    points = np.array([0.40, 0.875, 1.35])
    up_current = np.array([40.0e-6, 40.1e-6, 40.8e-6])[::order]
    down_current = np.array([40.5e-6, 40.1e-6, 40.0e-6])[::order]
    up_idle = np.array([-0.010, 0.0, -0.040])[::order]
    down_idle = np.array([0.025, 0.0, 0.001])[::order]
    up = {"time": points, "current": up_current, "vcp": points, "idle": points + up_idle}
    down = {"time": points, "current": -down_current, "vcp": points, "idle": points + down_idle}
    figures = pump.window_figures(up, down, 0.875)
    assert figures["mismatch_worst"] == pytest.approx(200 * 0.8 / 80.8, rel=1e-6)
    assert figures["mismatch_max"] == pytest.approx(1.9802, abs=1e-4)
    assert figures["mismatch_lock"] == pytest.approx(0.0, abs=1e-9)
    assert figures["idle_error_signed"] == pytest.approx(-0.040)
    assert figures["idle_error"] == pytest.approx(0.040)


def test_window_refuses_garbled_or_missing_sweeps():
    print("pump: missing, garbled and short window sweeps")
    with pytest.raises(ngspice.SimulationError):
        window_case("window_absent.txt")
    with pytest.raises(ValueError):
        window_case("window_garbled.txt")
    with pytest.raises(MeasureError):
        window_case("window_short.txt")
    up = window_case("window_up.txt")
    with pytest.raises(MeasureError):
        pump.window_figures(up, window_case("window_down.txt"), 1.5)
    flipped = dict(up, current=-up["current"])
    with pytest.raises(MeasureError):
        pump.window_figures(flipped, window_case("window_down.txt"), 0.8)


# Levels and mismatch draws

def test_forced_levels():
    print("pump: calibration levels")
    assert pump.forced_levels({"level_1": 0.597, "level_2": 0.791, "level_3": 0.985}) == [0.597, 0.791, 0.985]
    assert pump.forced_levels({"level_1": 0.643, "level_2": 0.853, "level_3": 1.060}) == [0.643, 0.853, 1.060]
    with pytest.raises(MeasureError):
        pump.forced_levels({"level_1": 0.597, "level_2": 0.791, "level_3": 1.11})
    with pytest.raises(MeasureError):
        pump.forced_levels({"level_1": 0.597, "level_3": 0.985})
    with pytest.raises(MeasureError):
        pump.forced_levels({"level_1": 0.597, "level_2": 0.70, "level_3": 0.985})
    with pytest.raises(MeasureError):
        pump.forced_levels({"level_1": float("nan"), "level_2": 0.79, "level_3": 0.985})


def test_check_draws():
    print("pump: mismatch draws alike, different and absent")
    same = {"levels": {"draw_xbias_xm1": 1e-3, "level_1": 0.6}, "spur": {"draw_xbias_xm1": 1e-3, "draw_xpfd_xm2": 2e-3}}
    assert pump.check_draws(same) == 2
    different = {"levels": {"draw_xbias_xm1": 1e-3}, "spur": {"draw_xbias_xm1": 1.1e-3}}
    with pytest.raises(MeasureError):
        pump.check_draws(different)
    with pytest.raises(MeasureError):
        pump.check_draws({"band4": {}})


def test_draw_probes_leave_the_drawn_pump_alone():
    print("pump: probes on the bias and detector only, behind the pump in every deck")
    assert pump.BLOCK_ORDER[0] == "xcp"
    assert [block for block, _, _ in pump.DRAW_PROBES] == ["xbias", "xpfd"]
    lines = pump.draw_lines(2)
    assert lines == ["echo draw_xbias_xm1 = $&@m.xbias.xm1.msky130_fd_pr__nfet_01v8[delvto]"]
    assert not [line for line in pump.draw_lines(len(pump.BLOCK_ORDER)) if ".xcp." in line]


# Decks

def test_every_deck_lists_the_blocks_in_one_order():
    print("pump: block order in every deck")
    header, netlist = Path("header.spice"), Path("cells.spice")
    settings = {"band": 4, "code": 29, "cal": 0}
    decks = [pump.level_deck(header, netlist, 1.8), pump.window_deck(header, netlist, 1.8, settings),
             pump.search_deck(header, netlist, 1.8, settings, 0.84, [0.0, 1e-12, 2e-12])[0],
             pump.spur_deck(header, netlist, 1.8, settings, 0.84, 4e-12)[0]]
    for deck in decks:
        names = [line.split()[0] for line in deck.splitlines() if line.split() and line.split()[-1].startswith("txpll_")]
        assert names == pump.BLOCK_ORDER[:len(names)]
        assert len(names) >= 2


def test_every_deck_saves_what_it_writes():
    print("pump: each deck saves exactly the vectors its wrdata lines write")
    header, netlist = Path("header.spice"), Path("cells.spice")
    settings = {"band": 4, "code": 29, "cal": 0}
    decks = [pump.window_deck(header, netlist, 1.8, settings),
             pump.search_deck(header, netlist, 1.8, settings, 0.84, [0.0, 1e-12, 2e-12])[0],
             pump.spur_deck(header, netlist, 1.8, settings, 0.84, 4e-12)[0]]
    for deck in decks:
        lines = deck.splitlines()
        saved = [line.split()[1:] for line in lines if line.startswith("save ")]
        written = {tuple(line.split()[2:]) for line in lines if line.startswith("wrdata ")}
        assert len(saved) == 1 and written == {tuple(saved[0])}
        assert lines.index("save " + " ".join(saved[0])) < min(index for index, line in enumerate(lines)
                                                             if line.split()[:1] in (["tran"], ["dc"]))
    gain = pump.gain_deck(header, netlist, 1.8, 0.8)
    assert ".save v(out)" in gain.splitlines()
    written = [line for line in pump.gain_commands(1.8, 3, [0.6, 1.0], "trim") if line.startswith("wrdata")]
    assert len(written) == 2 and all(line.endswith(" v(out)") for line in written)


def test_clock_places_its_offsets():
    print("pump: divider clock 25 ps late in its second cycle")
    text = pump.clock(1.8, 2, [0.0, 25e-12])
    values = [float(item) for item in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    rises = [time for (time, level), (_, next_level) in zip(points, points[1:]) if level == 0 and next_level == 1.8]
    assert rises == pytest.approx([5e-9, 15.025e-9])


def test_check_current():
    print("pump: pump current against code x 1.25 uA")
    pump.check_current("up", 36.2e-6, 29)
    pump.check_current("down", 29 * 1.25e-6 * 1.25, 29)
    for current in (0.19e-6, 29 * 1.25e-6 * 1.35, 29 * 1.25e-6 * 0.65, -36e-6, float("nan")):
        with pytest.raises(MeasureError):
            pump.check_current("up", current, 29)

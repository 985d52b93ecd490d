# Supply ripple bench measurement tests
import math

import numpy as np
import pytest

from txpll import measure, ngspice, supply
from txpll.measure import MeasureError
from txpll.model import loop

F0 = 850e6
RIPPLE = 10e6


def fm_wave(f0=F0, deviation_pp=2e6, stop=0.45e-6, step=1e-12, drift=0.0, phase=0.3):
    """Sine of frequency f0 + deviation_pp/2 sin(2 pi RIPPLE t + phase) + drift t, swinging 0 to 1.8 V."""
    time = np.arange(0.0, stop, step)
    amplitude = deviation_pp / 2
    cycles = (f0 * time + drift * time ** 2 / 2
              - amplitude / (2 * math.pi * RIPPLE) * (np.cos(2 * math.pi * RIPPLE * time + phase) - math.cos(phase)))
    return time, 0.9 + 0.9 * np.sin(2 * math.pi * cycles)


def test_fm_edge_train_gives_its_deviation():
    print("supply: 2 MHz pp FM on 850 MHz")
    time, wave = fm_wave()
    instants, frequency = supply.edge_frequency(time, wave, 0.9)
    pp, mean = supply.ripple_component(instants, frequency, RIPPLE, 0.05e-6, 0.45e-6)
    assert pp == pytest.approx(2e6, rel=0.02)
    assert mean == pytest.approx(F0, rel=1e-4)


def test_fm_deviation_survives_a_drift():
    print("supply: FM with a 20 MHz/us drift")
    time, wave = fm_wave(deviation_pp=0.5e6, drift=20e6 / 1e-6)
    instants, frequency = supply.edge_frequency(time, wave, 0.9)
    pp, _ = supply.ripple_component(instants, frequency, RIPPLE, 0.05e-6, 0.45e-6)
    assert pp == pytest.approx(0.5e6, rel=0.05)


def test_time_deviation_matches_the_edges():
    print("supply: time deviation from the formula against the edges' own error")
    time, wave = fm_wave(deviation_pp=2e6)
    edges = measure.crossings(time, wave, 0.9, "rise")
    index = np.arange(edges.size)
    error = edges - np.polyval(np.polyfit(index, edges, 1), index)
    instants, frequency = supply.edge_frequency(time, wave, 0.9)
    pp, f0 = supply.ripple_component(instants, frequency, RIPPLE, 0.0, 0.4e-6)
    assert supply.time_deviation_pp(pp, f0, RIPPLE) == pytest.approx(np.ptp(error), rel=0.03)


def test_time_deviation_formula():
    print("supply: 2 MHz pp at 850 MHz and 10 MHz is 37.45 ps pp")
    assert supply.time_deviation_pp(2e6, 850e6, 10e6) == pytest.approx(2e6 / (850e6 * 2 * math.pi * 10e6))
    assert supply.time_deviation_pp(2e6, 850e6, 10e6) * 1e12 == pytest.approx(37.45, abs=0.01)
    assert supply.time_deviation_pp(2e6, 850e6, 20e6) == pytest.approx(supply.time_deviation_pp(1e6, 850e6, 10e6))


@pytest.mark.parametrize("arguments", [(-1e6, 850e6, 10e6), (1e6, 0.0, 10e6), (1e6, 850e6, -10e6),
                                       (float("nan"), 850e6, 10e6), ("1e6", 850e6, 10e6), (None, 850e6, 10e6)])
def test_time_deviation_refuses_garbled_input(arguments):
    print("supply: time deviation of %r" % (arguments,))
    with pytest.raises(MeasureError):
        supply.time_deviation_pp(*arguments)


def test_ripple_component_of_a_known_sine():
    print("supply: 0.5 mV pp sine on a quadratic trend")
    time = np.linspace(0, 0.4e-6, 4001)
    values = 1.35 + 2e3 * time + 1e9 * time ** 2 + 0.25e-3 * np.sin(2 * math.pi * RIPPLE * time + 1.0)
    pp, _ = supply.ripple_component(time, values, RIPPLE, 0.0, 0.4e-6)
    assert pp == pytest.approx(0.5e-3, rel=1e-3)


def test_ripple_component_refuses_a_short_or_bad_window():
    print("supply: ripple fits that must fail")
    time = np.linspace(0, 0.4e-6, 4001)
    values = np.sin(2 * math.pi * RIPPLE * time)
    with pytest.raises(MeasureError):
        supply.ripple_component(time, values, RIPPLE, 0.0, 0.15e-6)
    with pytest.raises(MeasureError):
        supply.ripple_component(time, values, RIPPLE, 0.1e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        supply.ripple_component(time, values[:-1], RIPPLE, 0.0, 0.4e-6)
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        supply.ripple_component(time, garbled, RIPPLE, 0.0, 0.4e-6)


def test_edge_frequency_needs_edges():
    print("supply: edge frequency of a flat and a garbled wave")
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        supply.edge_frequency(time, np.zeros_like(time), 0.9)
    wave = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * time)
    wave[500] = np.nan
    with pytest.raises(MeasureError):
        supply.edge_frequency(time, wave, 0.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_shaping_takes_the_largest_in_either_order(order):
    print("supply: worst shaping, order %d" % order)
    cases = [("band 2, code 28", 1.05), ("band 3, code 30", 1.21)][::order]
    assert supply.worst_shaping(cases) == ("band 3, code 30", 1.21)


def test_worst_shaping_refuses_nothing_or_nan():
    print("supply: worst shaping of no case and of NaN")
    with pytest.raises(ValueError):
        supply.worst_shaping([])
    with pytest.raises(ValueError):
        supply.worst_shaping([("a", 1.1), ("b", float("nan"))])


def test_error_transfer_follows_the_loop_gain():
    print("supply: |1/(1 + L)| with no gain, and deep inside the loop")
    weak = loop.LoopParameters(icp=1e-12)
    assert supply.error_transfer(weak, RIPPLE) == pytest.approx(1.0, abs=1e-5)
    nominal = loop.LoopParameters()
    assert supply.error_transfer(nominal, 10e3) < 0.01
    gain = loop.sampled_response(nominal, RIPPLE)
    assert supply.error_transfer(nominal, RIPPLE) == pytest.approx(1 / abs(1 + gain))
    assert 0.5 < supply.error_transfer(nominal, RIPPLE) < 1.5


def test_tail_margin_takes_the_smallest():
    print("supply: tail margin")
    time = np.linspace(0, 1e-6, 11)
    vds = np.array([0.30, 0.20, 0.16, 0.17, 0.15, 0.18, 0.16, 0.17, 0.16, 0.17, 0.10])
    vdsat = np.full(11, 0.12)
    margin, at_vds, at_vdsat = supply.tail_margin(time, vds, vdsat, 0.15e-6, 0.95e-6)
    assert margin == pytest.approx(0.03)
    assert at_vds == pytest.approx(0.15) and at_vdsat == pytest.approx(0.12)


def test_tail_margin_refuses_garbled_vectors():
    print("supply: tail margins that must fail")
    time = np.linspace(0, 1e-6, 11)
    vds = np.full(11, 0.16)
    with pytest.raises(MeasureError):
        supply.tail_margin(time, vds, np.full(11, -0.1), 0, 1e-6)
    with pytest.raises(MeasureError):
        supply.tail_margin(time, vds, np.full(10, 0.12), 0, 1e-6)
    with pytest.raises(MeasureError):
        supply.tail_margin(time, np.full(11, np.nan), np.full(11, 0.12), 0, 1e-6)
    with pytest.raises(MeasureError):
        supply.tail_margin(time, vds, np.full(11, 0.12), 2e-6, 3e-6)


def synthetic_waves(stop=0.46e-6):
    time, out = fm_wave(deviation_pp=0.4e6, stop=stop)
    angle = 2 * math.pi * RIPPLE * time
    return {"time": time, "out": out,
            "vdd": 1.8 + 10e-3 * np.sin(angle),
            "vreg": 1.35 + 0.25e-3 * np.sin(angle - 0.5),
            "vctrl": 0.85 - 1e-3 * time / 0.4e-6 + 0.05e-3 * np.sin(angle),
            "tail_vds": 0.16 + 5e-3 * np.sin(angle),
            "tail_vdsat": np.full_like(time, 0.127)}


def test_ripple_figures_of_known_waves():
    print("supply: figures of synthetic bench waves")
    figures = supply.ripple_figures(synthetic_waves(), 1.8, 0.05e-6, 0.45e-6)
    assert figures["frequency_pp"] == pytest.approx(0.4e6, rel=0.05)
    assert figures["f0"] == pytest.approx(F0, rel=1e-4)
    assert figures["vdd_pp"] == pytest.approx(20e-3, rel=1e-3)
    assert figures["vreg_pp"] == pytest.approx(0.5e-3, rel=1e-3)
    assert figures["vctrl_pp"] == pytest.approx(0.1e-3, rel=1e-2)
    assert figures["vctrl_drift"] == pytest.approx(-0.75e-3, rel=0.02)
    assert figures["tail"][0] == pytest.approx(0.028, abs=1e-4)


def test_ripple_file_with_missing_columns_fails(tmp_path):
    print("supply: garbled and missing waveform files")
    path = tmp_path / "ripple.txt"
    path.write_text("0 1.8 0 1.35\n1e-12 1.8 1e-12 1.35\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, supply.VECTORS)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "absent.txt", supply.VECTORS)


def test_deck_probes_only_the_ring_ports():
    print("supply: ripple deck")
    deck = supply.ripple_deck("header.spice", "cells.spice", 1.8, 2, 28, 0.8486, 0.55e-6, 11.8e-12)
    assert "sin(1.8 0.01 1e+07 0 0 0)" in deck
    assert "rsupply supply vdd 0.5" in deck
    assert "xvco." not in deck
    assert "@m.xreg.xm4.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    assert ".ic v(vcp)=0.8486 v(vc1)=0.8486 v(vctrl)=0.8486" in deck
    assert "rband1 band1 vdd" in deck and "rband0 band0 0" in deck
    assert "xln2 lo2 out 0 0" in deck and "xdiv" not in deck


def test_bench_fails_outside_signoff(monkeypatch):
    print("supply: bench without its header and netlist")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        supply.run()
    assert stop.value.code == 1


def test_band_table_runs_short_sweeps_at_the_model_points(tmp_path, monkeypatch):
    print("supply: band table deck")
    decks = []

    def fake_run(deck, folder, name, cpu_limit_s):
        decks.append(deck)
        raise supply.ngspice.SimulationError("stop")

    monkeypatch.setattr(supply.ngspice, "run", fake_run)
    with pytest.raises(supply.ngspice.SimulationError):
        supply.band_table("h.spice", "n.spice", tmp_path, 1.8)
    tran = [line for line in decks[0].splitlines() if line.startswith("tran")]
    assert len(tran) == 8 * len(supply.blocks.band_points(1.8))
    assert tran[0] == "tran 2e-11 1.5e-08 0 2e-11"


def test_pump_currents_take_both_signs_and_refuse_gaps():
    print("supply: pump currents at the calibration codes")
    values = {"icp_up_22": 33.1e-6, "icp_down_22": -32.7e-6, "icp_up_40": 60.2e-6, "icp_down_40": -59.8e-6}
    currents = supply.pump_currents(values, [22, 40])
    assert currents == {22: (33.1e-6, 32.7e-6), 40: (60.2e-6, 59.8e-6)}
    with pytest.raises(MeasureError):
        supply.pump_currents(values, [22, 41])
    with pytest.raises(MeasureError):
        supply.pump_currents(dict(values, icp_down_22=32.7e-6), [22])
    with pytest.raises(MeasureError):
        supply.pump_currents(dict(values, icp_up_40=float("nan")), [40])


def test_pump_deck_measures_only_the_codes_asked_for():
    print("supply: pump deck at codes 22 and 40")
    deck = supply.pump_deck("h.spice", "n.spice", 1.8, [22, 40])
    echoes = [line for line in deck.splitlines() if line.startswith("echo")]
    assert echoes == ["echo icp_up_22 = $&i(vhold)", "echo icp_up_40 = $&i(vhold)",
                      "echo icp_down_22 = $&i(vhold)", "echo icp_down_40 = $&i(vhold)"]
    assert deck.count("\nop\n") == 4 and "noise" not in deck
    assert "alter vicp1 dc=1.8" in deck and "alter vicp3 dc=1.8" in deck


def test_measured_pump_current_sets_the_loop_gain():
    print("supply: loop parameters with the measured pump current")
    params = loop.LoopParameters(icp=40e-6, kvco=540e6, f0=850e6, v0=0.7, n=8, k=254)
    fitted = supply.fit.Fit(8, 254, 0, 22, 3, 0.0, (0.0, 0.0), 0.7, 540e6, 40e-6, 40e-6, params)
    measured = supply.with_pump(fitted, {22: (33e-6, 31e-6)})
    assert measured.params.icp == pytest.approx(32e-6)
    assert (measured.icp_up, measured.icp_down) == (33e-6, 31e-6)
    assert measured.params.kvco == params.kvco and measured.v_lock == 0.7
    with pytest.raises(KeyError):
        supply.with_pump(fitted, {23: (33e-6, 31e-6)})


def test_preset_deck_leaves_the_idle_pump_out():
    print("supply: preset deck without the pump")
    deck = supply.ripple_deck("h.spice", "n.spice", 1.8, 2, 28, 0.8486, 0.09e-6, 11.8e-12, ripple_pp=0.0, pump=False)
    assert "xcp " not in deck and "xlf vcp vc1 vctrl 0 txpll_lf" in deck
    assert ".ic v(vcp)=0.8486 v(vc1)=0.8486 v(vctrl)=0.8486" in deck
    assert "xcp vdd 0 en" in supply.ripple_deck("h.spice", "n.spice", 1.8, 2, 28, 0.8486, 0.09e-6, 11.8e-12)

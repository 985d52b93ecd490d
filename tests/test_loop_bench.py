# Closed-loop bench measurement tests

import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from txpll import calibration
from txpll import closedloop as loop
from txpll import measure
from txpll.model import fit
from txpll.model import loop as model

PERIOD = 10e-9


def clock(edges, stop, step=5e-12, width=2e-9):
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 1.8
    return time, wave


def locked_waves(offsets, stop, control=None, supply=None, step=10e-12):
    """Reference edges every 10 ns from 10 ns, and divider edges displaced by OFFSETS (one per edge)."""
    reference = np.arange(10e-9, stop - 5e-9, PERIOD)
    time, ref_wave = clock(reference, stop, step=step)
    _, div_wave = clock(reference + offsets(reference), stop, step=step)
    return {"time": time, "ref": ref_wave, "div": div_wave,
            "vctrl": np.full_like(time, 0.8) if control is None else control(time),
            "ivdd": np.full_like(time, -5e-3) if supply is None else supply(time)}


def test_phase_error_sign_and_size():
    reference = np.arange(20e-9, 400e-9, 10e-9)
    time, ref_wave = clock(reference, 420e-9)
    _, late_wave = clock(reference + 1.5e-9, 420e-9)
    _, early_wave = clock(reference - 0.5e-9, 420e-9)
    late = loop.phase_errors(time, ref_wave, late_wave, 0.9, 100e-9)
    early = loop.phase_errors(time, ref_wave, early_wave, 0.9, 100e-9)
    assert np.allclose(late, 1.5e-9, atol=1e-11)
    assert np.allclose(early, -0.5e-9, atol=1e-11)


def test_bench_and_model_agree_on_the_sign_of_a_late_divider():
    reference = np.arange(10e-9, 400e-9, PERIOD)
    time, ref_wave = clock(reference, 420e-9)
    _, div_wave = clock(reference + 1e-9, 420e-9)
    bench = loop.phase_errors(time, ref_wave, div_wave, 0.9, 0.0)
    p = model.LoopParameters(n=8, k=0, icp=35e-6, kvco=440e6, f0=800e6, v0=0.8)
    modelled = model.simulate(p, 0.0, loop.PHASE_ERROR_S, 40)
    assert bench[0] == pytest.approx(1e-9, abs=2e-11)
    assert modelled.phase_error[0] == pytest.approx(1e-9, abs=2e-11)


def test_slipped_cycle_is_refused():
    reference = np.arange(20e-9, 400e-9, 10e-9)
    divided = np.arange(20e-9, 400e-9, 9e-9)
    time, ref_wave = clock(reference, 420e-9)
    _, div_wave = clock(divided, 420e-9)
    with pytest.raises(measure.MeasureError):
        loop.phase_errors(time, ref_wave, div_wave, 0.9, 100e-9)


def test_lock_figures_known_answer():
    stop = 2.5e-6
    wobble = lambda edges: np.where(np.arange(edges.size) % 2 == 0, 1e-9, -0.5e-9)
    control = lambda time: np.where(time < stop - 0.5e-6, 0.80, 0.81)
    figures = loop.lock_figures(locked_waves(wobble, stop, control=control), 1.8)
    assert figures["phase_error_max_ns"] == pytest.approx(0.75, abs=0.02)
    assert figures["vctrl_drift_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_divider_edge_past_the_stop_is_not_read_as_a_period_early():
    stop = 2.5005e-6
    reference = 10e-9 + np.arange(250) * PERIOD
    time, ref_wave = clock(reference, stop, step=10e-12)
    _, div_wave = clock(reference + 1e-9, stop, step=10e-12)
    waves = {"time": time, "ref": ref_wave, "div": div_wave,
             "vctrl": np.full_like(time, 0.8), "ivdd": np.full_like(time, -5e-3)}
    assert reference[-1] > stop - 1e-9
    figures = loop.lock_figures(waves, 1.8)
    assert figures["phase_error_max_ns"] == pytest.approx(0.0, abs=0.02)
    assert figures["phase_error_mean_ns"] == pytest.approx(1.0, abs=0.02)


def test_early_transient_stays_out_of_the_lock_window():
    stop = 2.5e-6

    # 3 ns of error over the first microsecond, 0.2 ns of alternation later
    def errors(edges):
        late = np.where(np.arange(edges.size) % 2 == 0, 0.2e-9, -0.2e-9)
        return np.where(edges < 1e-6, 3e-9 * np.exp(-edges / 0.3e-6), late)

    figures = loop.lock_figures(locked_waves(errors, stop), 1.8)
    assert figures["phase_error_max_ns"] == pytest.approx(0.2, abs=0.02)


@pytest.mark.parametrize("outlier, other", [(-1.2e-9, 0.3e-9), (1.2e-9, -0.3e-9)])
def test_outlier_of_either_sign_sets_the_lock_figure(outlier, other):
    stop = 2.5e-6
    reference = np.arange(10e-9, stop - 5e-9, PERIOD)
    last = reference[-40]
    first = reference[-70]

    def errors(edges):
        values = np.zeros(edges.size)
        values[np.isclose(edges, last)] = outlier
        values[np.isclose(edges, first)] = other
        return values

    figures = loop.lock_figures(locked_waves(errors, stop), 1.8)
    mean = (outlier + other) / 100
    assert figures["phase_error_max_ns"] == pytest.approx(abs(outlier - mean) * 1e9, abs=0.02)


def test_supply_step_early_stays_out_of_the_power_window():
    stop = 2.5e-6
    supply = lambda time: np.where(time < 0.5e-6, -1e-3, -10e-3)
    figures = loop.lock_figures(locked_waves(lambda edges: np.zeros(edges.size), stop, supply=supply), 1.8)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)


@pytest.mark.parametrize("name", ["ref", "div", "vctrl", "ivdd"])
def test_nan_in_a_wave_is_refused(name):
    waves = locked_waves(lambda edges: np.zeros(edges.size), 2.5e-6)
    waves[name][len(waves[name]) // 2] = math.nan
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(waves, 1.8)


def test_output_phase_reads_a_slow_ring_as_a_late_divider():
    ratio = 8.5
    slow = np.arange(50) * ratio * (1 - 1e-3)
    fast = np.arange(50) * ratio * (1 + 2e-3)
    late = loop.output_phase(slow, ratio, PERIOD)
    early = loop.output_phase(fast, ratio, PERIOD)
    assert late[10] == pytest.approx(10 * 1e-3 * PERIOD)
    assert early[10] == pytest.approx(-10 * 2e-3 * PERIOD)
    with pytest.raises(measure.MeasureError):
        loop.output_phase(np.array([0.0, math.nan, 17.0]), ratio, PERIOD)


def test_ring_cycles_interpolate_between_edges():
    time = np.arange(0.0, 20e-9, 1e-12)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    cycles = loop.ring_cycles(time, wave, 0.9, [2.5e-9, 12.25e-9])
    assert cycles[1] - cycles[0] == pytest.approx(9.75, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        loop.ring_cycles(time, wave, 0.9, [2.5e-9, 30e-9])


def test_settle_index_finds_the_last_excursion():
    values = np.zeros(300)
    values[100] = 2e-9
    assert loop.settle_index(values, 50e-12) == 101
    values[100] = -2e-9
    assert loop.settle_index(values, 50e-12) == 101
    values[290] = 2e-9
    assert loop.settle_index(values, 50e-12) is None


def test_settle_figures_take_the_slower_of_phase_and_vc1():
    edges = np.arange(200) * PERIOD
    phase = np.zeros(200)
    vc1 = np.full(200, 0.8)
    phase[30] = 2e-9
    vc1[60] = 0.9
    figures = loop.settle_figures(edges, phase, vc1, 2e-6)
    assert figures["settle_us"] == pytest.approx(0.61)
    assert figures["settle_margin_us"] == pytest.approx(1.39)
    phase[30], vc1[60], vc1[195] = 0.0, 0.8, 0.9
    unsettled = loop.settle_figures(edges, phase, vc1, 2e-6)
    assert unsettled["settle_margin_us"] == pytest.approx(0.0)


def model_figures(p, cycles):
    """Lock, drift and settle figures of a modelled phase step, computed as the bench does."""
    run = model.simulate(p, 0.0, loop.PHASE_ERROR_S, cycles, reset_offset=1)
    cycles_at_edges = np.concatenate(([0.0], np.cumsum(run.frequency * p.period)))
    phase = loop.output_phase(cycles_at_edges, p.ratio, p.period)
    control = np.concatenate(([run.vctrl[0]], run.vctrl))
    stop = run.ref_edges[-1]
    errors = run.phase_error[-100:]
    figures = loop.settle_figures(run.ref_edges, phase, control, stop)
    figures["phase_error_max_ns"] = np.max(np.abs(errors - errors.mean())) * 1e9
    figures["vctrl_drift_mv"] = abs(control[-50:].mean() - control[-100:-50].mean()) * 1e3
    return figures


def test_twenty_degree_loop_fails_the_settle_margin():
    weak = model.LoopParameters(n=8, k=254, icp=35e-6, kvco=440e6, f0=849.9e6, v0=0.77, c1=9e-12)
    assert model.margins(weak)[1] == pytest.approx(20, abs=1.5)

    # The lock and drift figures pass on this run, and only the margin catches its tail
    figures = model_figures(weak, 120)
    assert figures["phase_error_max_ns"] < 4
    assert figures["vctrl_drift_mv"] < 5
    assert figures["settle_margin_us"] < 1

    sound = model.LoopParameters(n=8, k=254, icp=35e-6, kvco=440e6, f0=849.9e6, v0=0.77)
    assert model_figures(sound, 180)["settle_margin_us"] >= 1


def test_response_figures_known_answer():
    target = 850e6
    frequency = np.full(200, target)
    frequency[:30] = target - 4e6
    settling, peak = loop.response_figures(frequency, target)

    # a 20-cycle mean holding two of the 4 MHz cycles is the first within 0.5 MHz
    assert settling == pytest.approx(28 * PERIOD)
    assert peak == pytest.approx(-4e6)
    frequency[:30] = target + 2e6
    assert loop.response_figures(frequency, target)[1] == pytest.approx(2e6)
    frequency[-1] = target + 20e6
    with pytest.raises(measure.MeasureError):
        loop.response_figures(frequency, target)


def test_model_error_takes_the_larger_relative_error():
    assert loop.model_error((300e-9, -4e6), (330e-9, -3e6)) == pytest.approx(25.0)
    assert loop.model_error((300e-9, -4e6), (150e-9, -4.2e6)) == pytest.approx(50.0)
    assert loop.model_error((300e-9, -4e6), (300e-9, 4e6)) == pytest.approx(200.0)
    with pytest.raises(measure.MeasureError):
        loop.model_error((300e-9, math.nan), (300e-9, -4e6))


def phase_step(p):
    """Ring frequency and output phase of the bench's phase step, as the model runs it."""
    run = model.simulate(p, 0.0, loop.PHASE_ERROR_S, 130, reset_offset=loop.RESET_RATIO - p.n)
    return run.frequency, loop.model_phase(run.frequency, p.ratio)


def test_model_agreement_sees_damping():
    true = model.LoopParameters(n=8, k=254, icp=40e-6, kvco=391e6, f0=849.9e6, v0=0.865)
    frequency, phase = phase_step(true)
    agreed = loop.compare_with_model(frequency, phase, phase_step(true)[0], true.target, true.ratio)
    print("true model: %.1f%%" % agreed["model_error_pct"])
    assert agreed["model_error_pct"] < 1

    # Each of these keeps the gain and loses 13 to 15 degrees of margin
    for name, value in (("c3", 3 * true.c3), ("c2", 3 * true.c2)):
        underdamped = dataclasses.replace(true, **{name: value})
        figures = loop.compare_with_model(frequency, phase, phase_step(underdamped)[0], true.target, true.ratio)
        print("%s x 3, %.1f deg: phase trajectory %.1f%%, model error %.1f%%"
              % (name.upper(), model.margins(underdamped)[1], figures["phase_trajectory_error_pct"],
                 figures["model_error_pct"]))
        assert model.margins(underdamped)[1] < 45
        assert figures["phase_trajectory_error_pct"] > 25
        assert figures["model_error_pct"] > 20

    # A pump 10% weak stays inside the bar
    weak = dataclasses.replace(true, icp=0.9 * true.icp)
    assert loop.compare_with_model(frequency, phase, phase_step(weak)[0], true.target, true.ratio)["model_error_pct"] < 15


def test_model_phase_matches_the_bench_reading():
    ratio = 8.5
    frequency = np.full(40, ratio * loop.REFERENCE_HZ * (1 - 1e-3))
    phase = loop.model_phase(frequency, ratio)
    assert phase[10] == pytest.approx(10 * 1e-3 * PERIOD)
    with pytest.raises(measure.MeasureError):
        loop.model_phase(np.array([1e9, math.inf]), ratio)


def test_locked_control_on_the_parabola():
    controls = [0.6, 0.8, 1.0]
    linear = [800e6, 880e6, 960e6]
    assert loop.locked_control(controls, linear, 840e6) == pytest.approx((0.7, 400e6))
    bent = [800e6, 900e6, 960e6]
    voltage, slope = loop.locked_control(controls, bent, 900e6)
    assert voltage == pytest.approx(0.8)
    assert slope == pytest.approx(400e6)
    with pytest.raises(measure.MeasureError):
        loop.locked_control(controls, linear, 1e9)
    with pytest.raises(measure.MeasureError):
        loop.locked_control(controls, linear[::-1], 840e6)
    with pytest.raises(measure.MeasureError):
        loop.locked_control(controls, [800e6, math.nan, 960e6], 840e6)


def test_refined_lock_steps_toward_the_target():
    assert loop.refined_lock(0.860, 848e6, 850e6, 400e6) == pytest.approx(0.865)
    assert loop.refined_lock(0.860, 852e6, 850e6, 400e6) == pytest.approx(0.855)
    with pytest.raises(measure.MeasureError):
        loop.refined_lock(0.860, 848e6, 850e6, -400e6)
    with pytest.raises(measure.MeasureError):
        loop.refined_lock(0.860, math.nan, 850e6, 400e6)


def test_dc_aid_leakage_bound():
    line, leak, static_phase = loop.dc_aid(1.8, 35e-6)
    assert line == ".options rshunt=1e+09"
    assert leak == pytest.approx(1.8e-9)
    assert static_phase == pytest.approx(3 * 1.8e-9 / 35e-6 * PERIOD)


def test_cell_nodes_are_internal_nets_only():
    nets = loop.cell_nodes("txpll_div_reg")
    assert "mbuf" in nets and "pb3" in nets
    assert not {"vdd", "vss", "m", "out", "p0", "r3"} & set(nets)
    assert len(nets) == len(set(nets))
    with pytest.raises(loop.LoopError):
        loop.cell_nodes("nocell")


def test_detector_starts_cleared_with_up_and_down_idle(tmp_path):
    values = dict(item.split("=") for item in loop.detector_reset(1.8))
    assert values["v(xcore.xpfd.u_y)"] == "1.8" and values["v(xcore.xpfd.d_y)"] == "1.8"
    assert values["v(xcore.xpfd.u_t)"] == "0" and values["v(xcore.xpfd.d_t)"] == "0"
    assert values["v(xcore.xpfd.rst)"] == "0" and values["v(xcore.xpfd.rstb)"] == "1.8"
    deck = loop.core_deck("h.spice", "n.spice", tmp_path, 1.8, {"band": 3, "code": 30, "cal": 0},
                                1e-6, 20e-9, 0.8, ["v(ref)"])
    assert " ".join(loop.detector_reset(1.8)) in deck


def test_only_the_held_start_skips_plain_newton(tmp_path):
    settings = {"band": 3, "code": 30, "cal": 0}
    free = loop.core_deck("h.spice", "n.spice", tmp_path, 1.8, settings, 1e-6, 20e-9, 0.8, ["v(ref)"])
    held = loop.core_deck("h.spice", "n.spice", tmp_path, 1.8, settings, 1e-6, 20e-9, 0.8, ["v(ref)"],
                          state={"xcore.vreg": 1.35, "xcore.xvco.n1": 0.2})
    assert loop.HELD_OPERATING_POINT not in free
    assert held.count(loop.HELD_OPERATING_POINT) == 1
    assert held.index(loop.HELD_OPERATING_POINT) < held.index(".tran")
    assert "v(xcore.vreg)=1.3500" in held and ".ic v(xcore.xvco.n1)=0\n" not in held


def band_table(centres, slope=500e6):
    """Band table of straight tuning lines through CENTRES (Hz) at 0.80 V."""
    voltages = [0.4, 0.6, 0.8, 1.0, 1.44]
    return SimpleNamespace(bands={band: (voltages, [centre + slope * (v - 0.8) for v in voltages])
                                  for band, centre in enumerate(centres)})


def core_counter(table, scale, calls):
    """Search count of a core that runs SCALE times the table, logging every band it runs."""
    def count(band):
        calls.append(band)
        frequency = float(fit.tuning(table, band)(0.8)) * scale
        return calibration.edge_count(frequency, calibration.SEARCH_CYCLES), frequency, 0.8
    return count


EVEN_TABLE = [810e6 + 60e6 * band for band in range(8)]


def test_table_counts_scale_to_the_core():
    table = band_table(EVEN_TABLE)
    bounds = loop.table_counts(table, 1, 870e6 * 0.998, 0.8)
    assert bounds[2] == (74, 74)
    assert bounds[3] == (78, 79)
    assert bounds[1] == (69, 69)
    with pytest.raises(ValueError):
        loop.table_counts(band_table(EVEN_TABLE[:5]), 1, 870e6, 0.8)
    with pytest.raises(ValueError):
        loop.table_counts(band_table(EVEN_TABLE[::-1], slope=-500e6), 1, 870e6, 0.8)


def test_table_search_runs_the_core_at_its_band_alone():
    table = band_table(EVEN_TABLE)
    calls = []
    count = core_counter(table, 0.998, calls)
    band, words = loop.search_core(count, table, fit.search(table, 8, 254), 8, 254)
    assert band == 1 and set(calls) == {1}
    assert "1:69 core" in words and "4:83-84 table" in words and "2:74 table" in words
    assert band == loop.search_core(core_counter(table, 0.998, []), None, None, 8, 254)[0]


def test_table_search_moves_to_the_band_it_predicts():
    table = band_table(EVEN_TABLE)
    calls = []
    band, _ = loop.search_core(core_counter(table, 0.998, calls), table, 0, 8, 254)
    assert band == 1 and calls[0] == 0 and set(calls) == {0, 1}


def test_table_search_falls_back_where_a_count_is_open():
    # Band 1 sits on 70 counts, where the last step's choice of band 0 or 1 turns
    centres = list(EVEN_TABLE)
    centres[0] = 831.25e6 / 0.998
    centres[1] = 875.6e6 / 0.998
    table = band_table(centres)
    calls = []
    band, words = loop.search_core(core_counter(table, 0.998, calls), table, 0, 8, 254)
    full, _ = loop.search_core(core_counter(table, 0.998, []), None, None, 8, 254)
    assert band == full == 0
    assert {4, 2, 1} <= set(calls)
    assert "table" not in words


def outer_runs(table, band, scale_low, scale_high):
    """Core runs at cal 1 (0.60 V) and cal 3 (1.00 V) of BAND, at the given scales of the table."""
    curve = fit.tuning(table, band)
    return (float(curve(0.6)) * scale_low, 0.6), (float(curve(1.0)) * scale_high, 1.0)


def test_centre_bounds_from_the_outer_runs():
    table = band_table(EVEN_TABLE)
    bounds = loop.centre_bounds(table, 1, *outer_runs(table, 1, 0.998, 0.998))
    assert bounds[1] == (68, 70)
    assert bounds[2] == (73, 74)
    assert bounds[0] == (64, 65)
    assert loop.search_outcomes(bounds, {}, 8, 254) == {1}
    with pytest.raises(measure.MeasureError):
        loop.centre_bounds(table, 1, *outer_runs(table, 1, 0.998, 0.998)[::-1])


def test_table_control_passes_through_both_runs():
    table = band_table(EVEN_TABLE)
    low, high = outer_runs(table, 1, 0.998, 0.994)
    voltage, slope = loop.table_control(table, 1, low, high, 870e6 * 0.996)
    assert voltage == pytest.approx(0.8, abs=1e-6)
    assert slope == pytest.approx(500e6 * 0.996 - 870e6 * 0.01, rel=1e-3)
    assert loop.table_control(table, 1, low, high, low[0])[0] == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError):
        loop.table_control(table, 1, low, high, high[0] * 1.01)
    with pytest.raises(measure.MeasureError):
        loop.table_control(table, 1, high, low, 870e6)


def fake_core(table, scale, calls):
    """Core run of a band at a calibration level, SCALE times the table, logging (band, cal)."""
    def run(header, netlist, folder, vdd, band, cal, cpu_limit_s):
        calls.append((band, cal))
        level = loop.CAL_LEVELS[cal]
        return float(fit.tuning(table, band)(level)) * scale, level
    return run


def test_calibration_skips_the_centre_run_where_the_table_decides(monkeypatch):
    table = band_table([795e6 + 60e6 * band for band in range(8)])
    calls = []
    monkeypatch.setattr(loop, "core_frequency", fake_core(table, 0.997, calls))
    found = loop.calibrate("h", "n", "f", 1.8, 8, 254, 60, table=table)
    assert found["band"] == 1 and calls == [(1, 1), (1, 3)]
    assert found["delta"] == 64 and found["code"] == 24
    assert found["vctrl_estimate_v"] == pytest.approx(0.8 + (loop.target_frequency(8, 254) / 0.997 - 855e6) / 500e6,
                                                      abs=1e-5)
    assert found["kvco_hz_per_v"] == pytest.approx(500e6 * 0.997, rel=1e-3)


def test_calibration_counts_the_centre_first_where_the_unscaled_table_leaves_it_open(monkeypatch):
    table = band_table(EVEN_TABLE)
    calls = []
    monkeypatch.setattr(loop, "core_frequency", fake_core(table, 0.998, calls))
    found = loop.calibrate("h", "n", "f", 1.8, 8, 254, 60, table=table)
    assert found["band"] == 1 and calls == [(1, 2), (1, 1), (1, 3)]
    assert found["vctrl_estimate_v"] == pytest.approx(0.8 + (loop.target_frequency(8, 254) / 0.998 - 870e6) / 500e6,
                                                      abs=1e-5)


def test_calibration_counts_the_centre_where_the_table_leaves_it_open(monkeypatch):
    # Band 1 sits on 70 counts, where the last step's choice of band 0 or 1 turns
    centres = list(EVEN_TABLE)
    centres[0] = 831.25e6 / 0.998
    centres[1] = 875.6e6 / 0.998
    table = band_table(centres)
    calls = []
    monkeypatch.setattr(loop, "core_frequency", fake_core(table, 0.998, calls))
    found = loop.calibrate("h", "n", "f", 1.8, 8, 254, 60, table=table)
    full = []
    monkeypatch.setattr(loop, "core_frequency", fake_core(table, 0.998, full))
    assert loop.calibrate("h", "n", "f", 1.8, 8, 254, 60)["band"] == found["band"] == 0
    assert (0, 2) in calls and (0, 1) in calls and (0, 3) in calls
    assert sorted(full) == sorted(set(full))

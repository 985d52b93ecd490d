# Logic bench model and measurement tests
import math
from dataclasses import replace

import numpy as np
import pytest

from txpll import calibration, logic, logicbench
from txpll.analog_model import (FORCE_TAU, AnalogModel, TuningCurve, gain_bands, pchip, reach_bands,
                                synthetic_blocks)
from txpll.model import loop, ssc

NOMINAL = synthetic_blocks(gain_bands(760e6, 0.07, 400e6))


def run_cycles(model, cycles, ratio=9):
    """Step the model alone, every divider edge taking RATIO; return the edge times."""
    edges = []
    for cycle in range(cycles):
        model.reference_edge()
        while True:
            edge = model.next_divider_edge()
            if edge is None:
                break
            edges.append(cycle * model.period + edge)
            model.divider_edge(ratio)
        model.end_cycle()
    return edges


def test_tuning_curve_of_a_straight_table():
    curve = TuningCurve([0.4, 0.8, 1.35], [640e6, 800e6, 1020e6], 1.8)
    assert curve.frequency(0.8) == pytest.approx(800e6, rel=1e-12)
    assert curve.frequency(0.6) == pytest.approx(720e6, rel=1e-9)
    assert curve.at(1.0)[1] == pytest.approx(400e6, rel=1e-9)
    # straight extension beyond the table
    assert curve.frequency(0.2) == pytest.approx(560e6, rel=1e-9)
    assert curve.frequency(1.6) == pytest.approx(1120e6, rel=1e-9)


def test_monotone_cubic_matches_scipy():
    from scipy.interpolate import PchipInterpolator

    tables = [([0.4, 0.6, 0.8, 1.0, 1.35], [563.6e6, 619.3e6, 689.3e6, 758.4e6, 842.9e6]),
              ([0.4, 0.6, 0.8, 1.0, 1.35], [640e6, 700e6, 700e6, 690e6, 900e6]),
              ([0.0, 0.3, 0.5, 1.2], [5.0, -1.0, 2.0, 2.5]),
              ([0.4, 1.35], [640e6, 1020e6])]
    for volts, frequencies in tables:
        volts, frequencies = np.array(volts), np.array(frequencies)
        at = np.linspace(volts[0], volts[-1], 301)
        values, slopes = pchip(volts, frequencies, at)
        curve = PchipInterpolator(volts, frequencies)
        scale = np.max(np.abs(frequencies))
        print("%d points: value error %.1e, slope error %.1e" % (volts.size, np.max(np.abs(values - curve(at))) / scale,
                                                                  np.max(np.abs(slopes - curve.derivative()(at))) / scale))
        assert values == pytest.approx(curve(at), rel=1e-12, abs=1e-12 * scale)
        assert slopes == pytest.approx(curve.derivative()(at), rel=1e-12, abs=1e-12 * scale)


def test_tuning_curve_refuses_bad_tables():
    with pytest.raises(ValueError):
        TuningCurve([0.8, 0.4], [800e6, 640e6], 1.8)
    with pytest.raises(ValueError):
        TuningCurve([0.4, 0.8], [-1.0, 800e6], 1.8)
    with pytest.raises(ValueError):
        TuningCurve([0.4], [800e6], 1.8)


def test_forced_nodes_settle_with_their_time_constant():
    model = AnalogModel(NOMINAL)
    model.set_controls(1, 1, 3, 32)
    run_cycles(model, 5)
    expected = 0.60 + 0.20 * math.exp(-5 * model.period / FORCE_TAU)
    print("v(ctrl) after 50 ns at cal 01: %.6f V, expected %.6f V" % (model.vctrl, expected))
    assert model.vctrl == pytest.approx(expected, abs=1e-9)
    assert all(v == pytest.approx(expected, abs=1e-9) for v in model.nodes)
    model.set_controls(1, 3, 3, 32)
    run_cycles(model, 200)
    assert model.vctrl == pytest.approx(1.00, abs=1e-6)


def test_divider_edges_follow_the_band_frequency():
    model = AnalogModel(NOMINAL)
    model.set_controls(1, 2, 5, 32)
    frequency = model.curves[5].frequency(0.80)
    edges = run_cycles(model, 1000)
    periods = np.diff(edges)
    print("band 5 at 0.80 V: %.3f MHz, divider period %.4f ns" % (frequency / 1e6, periods.mean() * 1e9))
    assert periods == pytest.approx(9 / frequency, rel=1e-9)
    assert len(edges) == pytest.approx(frequency * 1000 * model.period / 9, abs=1)


def test_pump_charge_reaches_the_filter_with_its_sign():
    blocks = NOMINAL
    capacitance = blocks.c2 + blocks.c1 + blocks.c3 + blocks.cin
    for up, sign in ((True, 1.0), (False, -1.0)):
        model = AnalogModel(blocks)
        model.set_controls(1, 0, 2, 32)
        model.start_offset = 1e9
        model.reference_edge()
        if not up:
            model.up, model.down = False, True
        assert model.next_divider_edge() is None
        nodes = model.nodes
        charge = blocks.c2 * nodes[0] + blocks.c1 * nodes[1] + (blocks.c3 + blocks.cin) * nodes[2]
        expected = 0.80 * capacitance + sign * 40e-6 * model.period
        print("charge after one cycle of %s: %.6e C, expected %.6e C" % ("up" if up else "down", charge, expected))
        assert charge == pytest.approx(expected, rel=1e-9)


def test_closed_loop_matches_the_sampled_model():
    blocks = replace(NOMINAL, reset_pulse=0.0)
    band = 3
    model = AnalogModel(blocks)
    f0 = model.curves[band].frequency(0.80)
    p = loop.LoopParameters(icp=40e-6, kvco=400e6, f0=f0, v0=0.80, n=9, k=0, r1=blocks.r1, c1=blocks.c1,
                            c2=blocks.c2, r3=blocks.r3, c3=blocks.c3 + blocks.cin)
    step, late = 0.02, 1e-9
    reference = loop.simulate(p, step, late, 60, offsets=np.zeros(62, dtype=np.int64))

    # start where the sampled model's first reference edge finds it
    model.set_controls(1, 0, band, 32)
    start = p.v_lock + step
    model.set_nodes([start, start, start])
    frequency = model.frequency()
    model.phase = frequency * p.period
    model.start_offset = frequency * late
    edges = np.array(run_cycles(model, 60)) + p.period
    count = min(len(edges), len(reference.div_edges)) - 5
    difference = np.max(np.abs(edges[:count] - reference.div_edges[:count]))
    print("%d divider edges, largest difference from txpll.model.loop %.3g s" % (count, difference))
    assert count > 50
    assert difference < 1e-13


def test_search_rule_sweep_finds_short_bands():
    phases = (0.0, 0.5)
    good = logicbench.search_rule_spares(reach_bands(700e6, 0.13, 0.02), 1.8, phases)
    short = logicbench.search_rule_spares(reach_bands(700e6, 0.13, -0.01), 1.8, phases)
    assert len(good) == len(short) == 2 * 1019
    assert min(row[4] for row in good) > 0.0
    assert min(row[4] for row in short) < 0.0


def test_prescaler_half_periods():
    # 1.6 GHz for 1 us is 1600 ring cycles, 100 cycles of pre_clk
    assert logicbench.half_periods(1600.0) == pytest.approx(200.0)


def test_ratio_limits_and_monitor_target():
    assert len(logicbench.valid_ratios()) == 1019
    assert logicbench.valid_ratio(10, 0) and not logicbench.valid_ratio(10, 1)
    assert not logicbench.valid_ratio(7, 508) and not logicbench.valid_ratio(9, 509)
    assert logicbench.monitor_target(9, 254) == pytest.approx(8192 * 9 + 8192 * 254 / 509)


def calibration_timeline(bench, frequencies, low, high, n, k, shift=3):
    """Log of one calibration as the controller's windows would see it."""
    edges, phase = {}, 0.0
    dwells = [(0, 2, 0)]

    def fill(until, rate):
        nonlocal phase
        cycle = max(edges) + 1 if edges else 0
        while cycle <= until:
            edges[cycle] = math.floor(phase)
            phase += 2 * rate / 16 * 1e-8
            cycle += 1

    fill(99, frequencies[0])
    starts = iter(range(100, 1000, 94))

    def count(band):
        start = next(starts)
        dwells.append((start, 2, band))
        fill(start + 93, frequencies[band])
        window = start + 30
        return edges[window + 64 - shift] - edges[window - shift]

    band, _ = calibration.band_search(count, n, k)
    low_start = max(start for start, _, _ in dwells) + 94
    dwells.append((low_start, 1, band))
    fill(low_start + 285, low[band])
    high_start = low_start + 286
    dwells.append((high_start, 3, band))
    fill(high_start + 285, high[band])
    delta = (edges[high_start + 286 - shift] - edges[high_start + 30 - shift]
             - edges[low_start + 286 - shift] + edges[low_start + 30 - shift])
    bench.edges, bench.dwells = edges, dwells
    return band, calibration.trim_code(delta, n, k)


def test_calibration_comparison():
    frequencies = [760e6 * 1.07**band for band in range(8)]
    low = [f - 80e6 for f in frequencies]
    high = [f + 80e6 for f in frequencies]
    bench = logicbench.Bench(None)
    bench.n, bench.k = 9, 254
    band, code = calibration_timeline(bench, frequencies, low, high, 9, 254)
    print("timeline: band %d, code %s" % (band, code))
    assert band == 3 and code is not None
    bench.status = (band << 1) | (code << 4) | 1
    record = bench.compare_calibration()
    assert record["match"] and record["shift"] == 3

    # a wrong band, a wrong code and a missing log must all fail
    for status in ((band - 1) << 1 | code << 4, band << 1 | (code + 1) << 4):
        bench.status = status | 1
        assert not bench.compare_calibration()["match"]
    bench.status = (band << 1) | (code << 4) | 1
    bench.edges = {cycle: value for cycle, value in bench.edges.items() if cycle > 400}
    assert not bench.compare_calibration()["match"]
    bench.dwells = [dwell for dwell in bench.dwells if dwell[1] != 3]
    assert not bench.compare_calibration()["match"]


def test_trim_deltas_from_the_count_log():
    # pre_clk edges at 2 a cycle through the 0.60 V window and 3 a cycle after it
    bench = logicbench.Bench(None)
    bench.dwells = [(0, 2, 5), (100, 1, 5), (386, 3, 5), (672, 2, 5)]
    bench.edges = {cycle: 2 * cycle if cycle < 386 else 772 + 3 * (cycle - 386) for cycle in range(700)}
    assert logicbench.trim_deltas(bench) == [[256]]

    # a falling ring gives a negative difference, and a missing log none
    bench.edges = {cycle: 3 * cycle if cycle < 386 else 1158 + 2 * (cycle - 386) for cycle in range(700)}
    assert logicbench.trim_deltas(bench) == [[-256]]
    bench.edges = {cycle: value for cycle, value in bench.edges.items() if cycle > 400}
    assert logicbench.trim_deltas(bench) == [[]]


def test_divider_edge_span_on_both_sides_in_both_orders():
    for edges in ((2.4e-9, 8.0e-9, 0.5e-9), (0.5e-9, 8.0e-9, 2.4e-9)):
        bench = logicbench.Bench(None)
        bench.edge_span = (math.inf, -math.inf)
        for edge in edges:
            bench.note_edge(edge)
        assert bench.edge_span[0] == pytest.approx(-2.0e-9)
        assert bench.edge_span[1] == pytest.approx(2.4e-9)


def test_case_table_blocks_stop_at_their_top():
    table = {"name": "pinned", "first_hz": 520e6, "step": 0.07, "gain_hz_per_v": 400e6, "top_hz": 893.7e6}
    blocks = logicbench.table_blocks(table)
    top = TuningCurve(*blocks.bands[7], blocks.vdd)
    assert top.frequency(0.80) == pytest.approx(520e6 * 1.07**7, rel=1e-3)
    assert top.frequency(1.35) == pytest.approx(893.7e6, rel=1e-9)
    assert top.frequency(1.70) == pytest.approx(893.7e6, rel=1e-9)
    assert max(max(frequencies) for _, frequencies in blocks.bands.values()) == pytest.approx(893.7e6)
    del table["top_hz"]
    assert TuningCurve(*logicbench.table_blocks(table).bands[7], 1.8).frequency(1.35) > 1e9


def test_spread_words_follow_lock():
    n, k = 8, 6
    word = 509 * n + k
    period = 2 * ssc.HALF_PERIOD
    still = logicbench.spread_words([False] * 100, n, k)
    assert list(still) == [word] * 100

    # a whole period in lock dips to the apex and comes back, and the mean lies half the apex below
    words = logicbench.spread_words([False] * 10 + [True] * (period + 20), n, k)
    apex = int(ssc.offset(ssc.HALF_PERIOD, word))
    assert words.min() == word - apex and words[-1] == word
    mean_ppm = 1e6 * (words[10:10 + period].mean() / word - 1)
    print("apex %d units, mean %.0f ppm over a period" % (apex, mean_ppm))
    assert mean_ppm == pytest.approx(-ssc.spread_ppm() / 2, abs=60)


def test_report_counts_failures_and_crashes():
    results = [
        {"name": "one", "checks": [{"label": "a", "ok": True, "detail": ""},
                                   {"label": "b", "ok": False, "detail": ""}],
         "figures": {"cycles": [10], "cpu_s": [0.1], "monitor_error": [1.5]}, "crashed": None},
        {"name": "two", "checks": [], "figures": {"cycles": [5], "cpu_s": [0.1]}, "crashed": "ValueError"},
    ]
    failures, crashed, figures = logic.report(results)
    assert failures == 2 and crashed == ["two"]
    assert figures["monitor_error"] == [1.5]
    with pytest.raises(KeyError):
        logic.report([{"name": "garbled", "checks": []}])


def test_signed_worst_in_both_orders():
    assert logic.signed_worst([-5.0, 3.0]) == -5.0
    assert logic.signed_worst([3.0, -5.0]) == -5.0
    assert logic.signed_worst([-3.0, 5.0]) == 5.0
    with pytest.raises(ValueError):
        logic.signed_worst([])


def test_bench_refuses_missing_tools_and_rtl(monkeypatch, tmp_path):
    for missing in ("iverilog", "verilator", "make"):
        monkeypatch.setattr(logicbench.shutil, "which", lambda name: None if name == missing else "/bin/" + name)
        simulator = "icarus" if missing == "iverilog" else "verilator"
        with pytest.raises(logicbench.BenchError):
            logicbench.sources(simulator)
    monkeypatch.undo()
    with pytest.raises(logicbench.BenchError):
        logicbench.simulate([], tmp_path, "xcelium")
    monkeypatch.setattr(logicbench, "project_root", lambda: tmp_path)
    with pytest.raises(logicbench.BenchError):
        logicbench.sources()


def test_lock_time_refuses_bad_input():
    with pytest.raises(ValueError):
        logicbench.lock_time(NOMINAL, 10, 1)
    with pytest.raises(TypeError):
        logicbench.lock_time({"bands": {}}, 9, 0)


def test_only_the_reset_case_needs_icarus():
    cases = logicbench.plan_cases()
    simulators = {case["name"]: logicbench.simulator_for(case) for case in cases}
    print("simulators: %s" % simulators)
    assert simulators["a_reset"] == "icarus"
    assert [name for name, simulator in simulators.items() if simulator == "icarus"] == ["a_reset"]
    assert logicbench.simulator_for({"kind": "lock_time"}) == "verilator"
    with pytest.raises(KeyError):
        logicbench.simulator_for({"name": "no kind"})


def test_case_files_name_known_kinds():
    cases = logicbench.plan_cases()
    names = [case["name"] for case in cases]
    print("cases: %s" % ", ".join(names))
    assert {"lock", "monitor", "reset", "impossible", "timeout", "config_error", "enable_low",
            "search_gap", "trim", "off_frequency", "trim_failure", "modulator_clear", "sample_delay",
            "monitor_write", "spread_lock", "spread_monitor"} <= {case["kind"] for case in cases}

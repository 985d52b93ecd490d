# Duty-cycle bench measurement tests
import numpy as np
import pytest

from txpll import duty, measure


def clock(frequency, high, stop=60e-9, step=1e-12, edge=50e-12, fall_edge=None, vdd=1.8):
    """Clock crossing vdd/2 upward at whole periods and downward HIGH of a period later.

    Its edges are linear from rail to rail and last EDGE s (FALL_EDGE s for the falling one).
    """
    period = 1 / frequency
    fall_edge = edge if fall_edge is None else fall_edge
    corners, levels = [], []
    for start in np.arange(0.0, stop + period, period):
        fall = start + high * period
        corners += [start - edge / 2, start + edge / 2, fall - fall_edge / 2, fall + fall_edge / 2]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners, levels)


def linear_scan(gain=400e6, base=700e6, ratio=1.08, controls=(0.4, 0.6, 0.8, 1.0, 1.2)):
    controls = np.array(controls)
    return {band: (controls, base * ratio ** band + gain * (controls - 0.8)) for band in range(8)}


def test_known_duty_at_the_serializer_input():
    print("duty: 40% clock at 1 GHz", flush=True)
    time, wave = clock(1e9, 0.4)
    assert duty.duty_pct(time, wave, 1.8, 20e-9) == pytest.approx(40.0, abs=0.1)
    assert duty.duty_pct(time, 1.8 - wave, 1.8, 20e-9) == pytest.approx(60.0, abs=0.1)


def test_duty_does_not_follow_frequency():
    print("duty: 45% clock at 0.8 and 1.6 GHz", flush=True)
    for frequency in (0.8e9, 1.6e9):
        time, wave = clock(frequency, 0.45)
        assert duty.duty_pct(time, wave, 1.8, 20e-9) == pytest.approx(45.0, abs=0.2)


def test_duty_needs_twenty_cycles_after_settling():
    print("duty: too few cycles", flush=True)
    time, wave = clock(1e9, 0.5, stop=30e-9)
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(time, wave, 1.8, 20e-9)


def test_garbled_waveform_fails():
    print("duty: NaN and flat waveforms", flush=True)
    time, wave = clock(1e9, 0.5)
    wave[30000] = np.nan
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(time, wave, 1.8, 20e-9)
    with pytest.raises(measure.MeasureError):
        duty.duty_pct(time, np.zeros_like(time), 1.8, 20e-9)


def test_drift_tells_a_settling_duty_and_its_sign():
    print("duty: 48% then 52%, and the reverse", flush=True)
    time, early = clock(1e9, 0.48, stop=100e-9)
    late = clock(1e9, 0.52, stop=100e-9)[1]
    joined = np.where(time < 85e-9, early, late)
    assert duty.drift_pct(time, joined, 1.8, 70e-9) == pytest.approx(4.0, abs=0.5)
    joined = np.where(time < 85e-9, late, early)
    assert duty.drift_pct(time, joined, 1.8, 70e-9) == pytest.approx(-4.0, abs=0.5)
    assert duty.drift_pct(time, early, 1.8, 70e-9) == pytest.approx(0.0, abs=0.05)


def test_edges_of_a_known_trapezoid():
    print("duty: 50 ps edges, then 100 ps rising and 40 ps falling", flush=True)
    time, wave = clock(1e9, 0.5, edge=50e-12)
    assert duty.edge_ps(time, wave, 1.8, "rise", 20e-9) == pytest.approx(30.0, abs=1.0)
    assert duty.edge_ps(time, wave, 1.8, "fall", 20e-9) == pytest.approx(30.0, abs=1.0)
    time, wave = clock(1e9, 0.5, edge=100e-12, fall_edge=40e-12)
    assert duty.edge_ps(time, wave, 1.8, "rise", 20e-9) == pytest.approx(60.0, abs=1.0)
    assert duty.edge_ps(time, wave, 1.8, "fall", 20e-9) == pytest.approx(24.0, abs=1.0)
    assert duty.duty_pct(time, wave, 1.8, 20e-9) == pytest.approx(50.0, abs=0.1)


def test_spread_picks_the_extremes_in_either_order():
    print("duty: spread", flush=True)
    assert duty.spread([48.2, 51.7]) == (48.2, 51.7)
    assert duty.spread([51.7, 48.2]) == (48.2, 51.7)
    assert duty.spread([50.0, 46.5, 53.5]) == (46.5, 53.5)


def test_spread_refuses_missing_figures():
    print("duty: spread of nothing", flush=True)
    with pytest.raises(measure.MeasureError):
        duty.spread([])
    with pytest.raises(measure.MeasureError):
        duty.spread([49.0, float("nan")])


def test_scan_spans_the_pump_window():
    print("duty: scan points at each corner's supply", flush=True)
    assert duty.scan_controls(1.8) == pytest.approx((0.4, 0.6, 0.8, 1.0, 1.2, 1.35))
    assert duty.scan_controls(1.71)[-1] == pytest.approx(1.26)
    assert duty.scan_controls(1.89)[-1] == pytest.approx(1.44)


def test_choose_point_finds_the_nearest_band():
    print("duty: band choice on a linear scan", flush=True)
    table = linear_scan()
    for target in (0.80e9, 1.00e9):
        band, control = duty.choose_point(table, target)
        centres = [700e6 * 1.08 ** number for number in range(8)]
        reachable = [number for number in range(8) if centres[number] - 160e6 <= target <= centres[number] + 160e6]
        assert band == min(reachable, key=lambda number: abs(np.log(centres[number] / target)))
        assert 700e6 * 1.08 ** band + 400e6 * (control - 0.8) == pytest.approx(target, rel=1e-9)


def test_choose_point_fails_out_of_reach():
    print("duty: target beyond every band", flush=True)
    with pytest.raises(measure.MeasureError):
        duty.choose_point(linear_scan(), 3.0e9)


def test_choose_point_refuses_a_garbled_scan():
    print("duty: garbled scan", flush=True)
    table = linear_scan()
    table[3] = (table[3][0], table[3][1][::-1])
    with pytest.raises(measure.MeasureError):
        duty.choose_point(table, 0.8e9)
    table = linear_scan()
    table[2] = (table[2][0][:3], table[2][1])
    with pytest.raises(measure.MeasureError):
        duty.choose_point(table, 0.8e9)


def test_target_just_above_the_top_is_measured_under_the_top():
    print("duty: a sample whose top band falls just short", flush=True)
    table = {0: ([0.4, 1.26], [500e6, 900e6]), 7: ([0.4, 1.26], [800e6, 990e6])}
    assert duty.reachable_target(table, 0.80e9) == 0.80e9
    assert duty.reachable_target(table, 0.99e9) == 0.99e9
    assert duty.reachable_target(table, 1.00e9) == pytest.approx(990e6 * 0.99)
    with pytest.raises(measure.MeasureError):
        duty.reachable_target(table, 1.05e9)


def full_scan_choice(table, target):
    used = duty.reachable_target(table, target)
    return duty.choose_point(table, used), used


def fake_scan(table, controls, asked):
    """Scan stand-in that reads TABLE and records every point asked for."""
    def scan(batch, round_index):
        asked.extend(batch)
        return [float(np.interp(control, controls, table[band][1])) for band, control in batch]
    return scan


def test_staged_scan_matches_the_full_scan():
    print("duty: staged scan against the full scan on 200 random tables", flush=True)
    generator = np.random.default_rng(7)
    controls = duty.scan_controls(1.8)
    for trial in range(200):
        base = generator.uniform(500e6, 900e6)
        ratio = generator.uniform(1.03, 1.12)
        table = {}
        for band in range(8):
            slopes = generator.uniform(100e6, 600e6, len(controls) - 1)
            freqs = base * ratio ** band + np.concatenate(([0.0], np.cumsum(slopes * np.diff(controls))))
            freqs -= np.interp(0.8, controls, freqs) - base * ratio ** band
            table[band] = (np.array(controls), freqs)
        try:
            expected = [full_scan_choice(table, target) for target in duty.TARGETS_HZ]
        except measure.MeasureError:
            with pytest.raises(measure.MeasureError):
                duty.tune(controls, fake_scan(table, controls, []))
            continue
        asked = []
        chosen, targets, known, rounds = duty.tune(controls, fake_scan(table, controls, asked))
        assert chosen == [point for point, _ in expected]
        assert targets == [used for _, used in expected]
        assert len(asked) == len(set(asked)) < 48


def test_staged_scan_visits_few_points_in_a_typical_sample():
    print("duty: points scanned for a linear table", flush=True)
    controls = duty.scan_controls(1.8)
    table = linear_scan(controls=controls)
    asked = []
    chosen, targets, _, rounds = duty.tune(controls, fake_scan(table, controls, asked))
    assert chosen == [duty.choose_point(table, target) for target in duty.TARGETS_HZ]
    assert targets == list(duty.TARGETS_HZ)
    assert len(asked) == 7 and rounds == 4
    assert sorted(band for band, control in asked if control == 0.8) == [1, 2, 3, 4, 5]


def test_staged_scan_backs_off_under_a_short_top():
    print("duty: top band 2% under 1 GHz", flush=True)
    controls = duty.scan_controls(1.8)
    table = linear_scan(base=443e6, controls=controls)
    top = max(freqs.max() for _, freqs in table.values())
    assert 0.95e9 < top < 1.0e9
    chosen, targets, _, _ = duty.tune(controls, fake_scan(table, controls, []))
    assert targets == [0.80e9, pytest.approx(0.99 * top)]
    assert chosen[1] == duty.choose_point(table, 0.99 * top)


def test_staged_scan_fails_a_target_between_bands():
    print("duty: 1 GHz in a gap between two bands", flush=True)
    controls = duty.scan_controls(1.8)
    table = linear_scan(gain=50e6, ratio=1.15, controls=controls)
    with pytest.raises(measure.MeasureError):
        duty.tune(controls, fake_scan(table, controls, []))


def test_next_point_refuses_garbled_points():
    print("duty: falling and missing scan points", flush=True)
    controls = duty.scan_controls(1.8)
    known = {band: {0.8: 700e6 * 1.08 ** band} for band in range(8)}
    assert duty.next_point(known, 0.8e9, controls)[0] == "scan"
    assert duty.next_point({}, 0.8e9, controls) == ("scan", 3, 0.8)
    assert duty.next_point({3: {0.8: 900e6}}, 0.8e9, controls) == ("scan", 1, 0.8)
    assert duty.next_point({3: {0.8: 700e6}}, 0.8e9, controls) == ("scan", 5, 0.8)
    known[2][0.6] = 900e6
    with pytest.raises(measure.MeasureError):
        duty.next_point(known, 0.8e9, controls)
    known = {band: {0.6: 700e6 * 1.08 ** band} for band in range(8)}
    with pytest.raises(measure.MeasureError):
        duty.next_point(known, 0.8e9, controls)
    known = {1: {0.8: 900e6}, 3: {0.8: 850e6}}
    with pytest.raises(measure.MeasureError):
        duty.next_point(known, 0.8e9, controls)
    with pytest.raises(measure.MeasureError):
        duty.tune(controls, lambda batch, round_index: [800e6])


def test_scan_and_final_runs_change_only_sources():
    print("duty: one circuit, scan and final runs that alter its sources")
    circuit = duty.deck("h.spice", "n.spice", 1.71)
    assert ".ic v(xbuf.avg)=0.855 v(xbuf.av1)=0.855 v(xbuf.vc)=0.7866" in circuit.splitlines()
    assert ".save %s" % duty.PROBES in circuit.splitlines()
    assert ".control" not in circuit
    scan = duty.runs(1.71, [(0, 0.8), (7, 0.4)], duty.SCAN_STOP_S, duty.SCAN_STEP_S, "v(out)", "scan0")
    final = duty.runs(1.71, [(6, 0.9)], duty.STOP_S, duty.STEP_S, duty.PROBES, "duty")
    for commands in (scan, final):
        assert all(line.startswith(("alter vband", "alter vctrl", "tran", "wrdata", "destroy")) for line in commands)
    assert scan[:4] == ["alter vband0 dc=0", "alter vband1 dc=0", "alter vband2 dc=0", "alter vctrl dc=0.8"]
    assert scan[7:10] == ["alter vband0 dc=1.71", "alter vband1 dc=1.71", "alter vband2 dc=1.71"]
    assert "wrdata scan0_1.txt v(out)" in scan
    assert "wrdata duty_0.txt %s" % duty.PROBES in final

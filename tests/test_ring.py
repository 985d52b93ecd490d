# Ring bench measurement tests
import csv

import numpy as np
import pytest

from txpll import measure, ring


CONTROLS = [0.4, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.35]


def linear_table(gain=400e6, ratio=1.05, base=700e6):
    """Band b runs at base * ratio**b at 0.80 V and rises by GAIN Hz/V."""
    controls = np.array(CONTROLS)
    return {band: (controls, base * ratio ** band + gain * (controls - 0.8)) for band in range(8)}


def square(edges, stop, step=2e-12):
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + 0.5e-9)] = 1.8
    return time, wave


def test_control_points_follow_the_window():
    points = ring.control_points(1.8)
    assert points[0] == pytest.approx(0.4) and points[-1] == pytest.approx(1.35)
    assert 0.8 in points and 0.6 in points and 1.0 in points
    assert ring.control_points(1.71)[-1] == pytest.approx(1.26)
    assert max(ring.control_points(1.89)) == pytest.approx(1.44)


def test_band_levels_are_binary():
    assert ring.band_levels(0, 1.8) == [0, 0, 0]
    assert ring.band_levels(1, 1.8) == [1.8, 0, 0]
    assert ring.band_levels(6, 1.8) == [0, 1.8, 1.8]


def test_linear_bands_give_known_figures():
    print("ring: linear table")
    figures = ring.tuning_figures(linear_table())
    centres = [700 * 1.05 ** band for band in range(8)]
    assert figures["f_min_mhz"] == pytest.approx(centres[0] - 400 * 0.4)
    assert figures["f_max_mhz"] == pytest.approx(centres[7] + 400 * 0.55)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(400)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(400)
    for band in range(8):
        assert figures["kvco_b%d" % band] == pytest.approx(400)
        assert figures["f_b%d_mhz" % band] == pytest.approx(centres[band])
    overlaps = [100 * ((centres[band] + 220) - (centres[band + 1] - 160)) / (centres[band + 1] - 160)
                for band in range(7)]
    assert figures["overlap_min_pct"] == pytest.approx(min(overlaps))
    margins = []
    for band in range(8):
        if band < 7:
            margins.append(100 * (220 - (centres[band + 1] - centres[band]) / 2) / centres[band] - 2)
        if band > 0:
            margins.append(100 * (160 - (centres[band] - centres[band - 1]) / 2) / centres[band] - 2)
    assert figures["reach_margin_pct"] == pytest.approx(min(margins))


def test_gap_reads_negative():
    table = linear_table(gain=20e6, ratio=1.10)
    figures = ring.tuning_figures(table)
    assert figures["overlap_min_pct"] < 0
    assert figures["reach_margin_pct"] < 0


@pytest.mark.parametrize("weak", [1, 6])
def test_worst_band_is_found_in_either_order(weak):
    table = linear_table()
    controls, freqs = table[weak]
    table[weak] = (controls, freqs[3] + 100e6 * (controls - 0.8))
    figures = ring.tuning_figures(table)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(100)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(400)
    assert figures["kvco_b%d" % weak] == pytest.approx(100)
    centre = 700 * 1.05 ** weak
    lower_margin = 100 * (40 - (centre - centre / 1.05) / 2) / centre - 2
    assert figures["reach_margin_pct"] == pytest.approx(lower_margin)


def test_steepest_segment_sets_the_maximum():
    table = linear_table()
    controls, freqs = table[3]
    freqs = freqs.copy()
    freqs[-1] += 0.15 * 300e6
    table[3] = (controls, freqs)
    assert ring.tuning_figures(table)["kvco_max_mhz_per_v"] == pytest.approx(700)


def test_broken_tables_fail():
    table = linear_table()
    del table[5]
    with pytest.raises(measure.MeasureError):
        ring.tuning_figures(table)
    table = linear_table()
    table[2] = (table[2][0], np.where(np.arange(8) == 4, np.nan, table[2][1]))
    with pytest.raises(measure.MeasureError):
        ring.tuning_figures(table)
    table = linear_table()
    table[0] = (np.array([0.4, 0.6, 0.7, 0.75, 0.9, 1.0, 1.2, 1.35]), table[0][1])
    with pytest.raises(measure.MeasureError):
        ring.tuning_figures(table)
    table = linear_table()
    table[7] = (table[7][0][::-1], table[7][1])
    with pytest.raises(measure.MeasureError):
        ring.tuning_figures(table)
    table = linear_table()
    table[4] = (table[4][0][:4], table[4][1][:4])
    with pytest.raises(measure.MeasureError):
        ring.tuning_figures(table)


def test_input_capacitance_from_ramps():
    print("ring: ramp capacitance")
    stop = ring.RAMP_START_S + ring.RAMP_S
    time, out = square(np.arange(0.3e-9, stop, 1.1e-9), stop)
    slope = 2 * ring.RAMP_V / ring.RAMP_S
    capacitance = 20e-15
    ripple = 5e-6 * np.sin(2 * np.pi * time / 1.1e-9)
    waves = {"time": time, "out_up": out, "out_down": out,
             "ictrl_up": -capacitance * slope + ripple + 1e-9,
             "ictrl_down": capacitance * slope + ripple + 1e-9}
    assert ring.input_capacitance(waves, 0.9) == pytest.approx(capacitance, rel=0.02)
    waves["ictrl_up"], waves["ictrl_down"] = waves["ictrl_down"], waves["ictrl_up"]
    assert ring.input_capacitance(waves, 0.9) == pytest.approx(-capacitance, rel=0.02)


def test_input_capacitance_needs_a_running_ring():
    stop = ring.RAMP_START_S + ring.RAMP_S
    time, out = square([ring.RAMP_START_S + 2e-9, ring.RAMP_START_S + 4e-9], stop)
    waves = {"time": time, "out_up": out, "out_down": out,
             "ictrl_up": np.zeros_like(time), "ictrl_down": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        ring.input_capacitance(waves, 0.9)
    time, out = square(np.arange(0.3e-9, stop, 1.1e-9), stop)
    with pytest.raises(KeyError):
        ring.input_capacitance({"time": time, "out_up": out, "out_down": out, "ictrl_down": out}, 0.9)


def test_table_is_written_for_the_plot(tmp_path):
    table = linear_table()
    path = tmp_path / "tuning.csv"
    ring.write_table(path, table)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 8 * len(CONTROLS)
    assert rows[0]["band"] == "0" and float(rows[0]["vctrl_v"]) == pytest.approx(0.4)
    assert float(rows[-1]["freq_mhz"]) == pytest.approx(700 * 1.05 ** 7 + 400 * 0.55, abs=1e-3)


def plate_waves(lows, centre=0.7, swing=0.6):
    """Bank plates swinging about CENTRE, each offset so that its lowest sample is the given value."""
    time = np.linspace(0.0, 10e-9, 2001)
    waves = {"time": time}
    for plate, low in zip(ring.PLATES, lows):
        waves[plate] = (centre + swing * np.sin(2 * np.pi * 1e9 * time)) - (centre - swing - low)
    return waves


def test_plate_below_ground_reads_as_forward_bias():
    print("ring: bank forward bias")
    lows = [0.3] * len(ring.PLATES)
    lows[4] = -0.25
    assert ring.forward_bias(plate_waves(lows)) == pytest.approx(0.25, abs=1e-4)
    assert ring.forward_bias(plate_waves([0.3] * len(ring.PLATES))) == pytest.approx(-0.3, abs=1e-4)


@pytest.mark.parametrize("order", [(-0.1, -0.35), (-0.35, -0.1)])
def test_worst_junction_is_found_in_either_order(order):
    lows = [0.2] * len(ring.PLATES)
    lows[0], lows[-1] = order
    assert ring.forward_bias(plate_waves(lows)) == pytest.approx(0.35, abs=1e-4)


def test_p_side_junction_counts_upward_swing():
    waves = plate_waves([0.2] * len(ring.PLATES))
    waves["well"] = np.full_like(waves["time"], 1.35)
    highest = max(waves[plate].max() for plate in ring.PLATES)
    junctions = [("bb12", "well"), ("0", "bb12")]
    assert ring.forward_bias(waves, junctions) == pytest.approx(highest - 1.35, abs=1e-4)
    assert ring.forward_bias(waves, junctions[::-1]) == pytest.approx(highest - 1.35, abs=1e-4)


def test_missing_or_garbled_plate_fails():
    waves = plate_waves([0.2] * len(ring.PLATES))
    del waves["bb21"]
    with pytest.raises(measure.MeasureError):
        ring.forward_bias(waves)
    waves = plate_waves([0.2] * len(ring.PLATES))
    waves["bb32"][10] = np.nan
    with pytest.raises(measure.MeasureError):
        ring.forward_bias(waves)
    with pytest.raises(measure.MeasureError):
        ring.forward_bias(waves, [])


def test_start_up_dip_is_left_out_after_settling():
    waves = plate_waves([0.2] * len(ring.PLATES))
    waves["bb22"] = np.where(waves["time"] < 2e-9, -0.4, waves["bb22"])
    assert ring.forward_bias(waves) == pytest.approx(0.4)
    assert ring.forward_bias(waves, start=3e-9) == pytest.approx(-0.2, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        ring.forward_bias(waves, start=20e-9)


def test_sweep_deck_runs_the_bands_and_probes_asked_for():
    print("ring: sweep deck subsets")
    full = ring.sweep_deck("h.spice", "n.spice", 1.89, [0.4, 1.44])
    assert full.count("\ntran ") == 2 * ring.BANDS
    assert "v(xring.bb32)" in full and "point_7_1.txt" in full
    top = ring.sweep_deck("h.spice", "n.spice", 1.89, [1.44], bands=[7], plates=False)
    assert top.count("\ntran ") == 1
    assert "point_7_0.txt v(out) i(vreg)\n" in top
    assert "alter vband0 dc=1.89" in top and "alter vband2 dc=1.89" in top
    assert "xring.bb" not in top


def test_sweep_circuit_keeps_only_the_read_vectors():
    print("ring: interactive sweep circuit and one point")
    circuit = ring.sweep_circuit("h.spice", "n.spice", 1.89)
    assert ".control" not in circuit and "\ntran " not in circuit
    assert ".save v(out) vreg#branch v(xring.bb10)" in circuit and "v(xring.bb32)\n" in circuit
    commands = ring.point_commands(1.89, 5, 2, 0.7, 15e-9, 20e-12, ring.sweep_probes())
    assert commands[:4] == ["alter vband0 dc=1.89", "alter vband1 dc=0", "alter vband2 dc=1.89",
                            "alter vctrl dc=0.7"]
    assert commands[4] == "tran 2e-11 1.5e-08 0 2e-11"
    assert commands[5].startswith("wrdata point_5_2.txt v(out) i(vreg) v(xring.bb10)")


def test_point_stop_leaves_the_cycles_asked_for():
    print("ring: stop of a point from the band's slowest frequency")
    stop = ring.point_stop(1e9, 3)
    assert stop == pytest.approx(ring.SETTLE_S + 4e-9 + 40e-12, abs=ring.SWEEP_STEP_S)
    assert stop >= ring.SETTLE_S + 4e-9
    assert ring.point_stop(1e9, 5) == pytest.approx(stop + 2e-9, abs=ring.SWEEP_STEP_S)
    assert ring.point_stop(500e6, 3) > ring.point_stop(1e9, 3)
    assert ring.point_stop(100e6, 3) == ring.SWEEP_STOP_S
    for slowest in (0.0, -1e9, float("nan")):
        with pytest.raises(measure.MeasureError):
            ring.point_stop(slowest, 3)

    # Worst phase, a rising edge just after the settling time
    period = 1 / 1.3e9
    edges = ring.SETTLE_S + period * (np.arange(-12, 12) + 0.999)
    time, wave = square(edges, ring.point_stop(1.3e9, 3), step=ring.SWEEP_STEP_S)
    assert measure.frequency(time, wave, 0.9, start=ring.SETTLE_S, least_cycles=3) == pytest.approx(1.3e9, rel=1e-2)

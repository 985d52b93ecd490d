# Loop fit tests
import math
import sys
import types
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from txpll import calibration, modelbench
from txpll.model import fit, loop, noise, spur
from txpll.model.blocks import BlockData

NOMINAL = Path(__file__).parent / "cases" / "model" / "nominal_blockdata.json"
VOLTAGES = [0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.35]


def blocks(slope=400e6, curvature=0.0, step=1.07, icp_unit=1.25e-6, bands=None):
    """Block data with bands of f(0.80 V) = 760 MHz x STEP^band and a quadratic tuning curve."""
    if bands is None:
        bands = {}
        for band in range(8):
            centre = 760e6 * step**band
            bands[band] = (VOLTAGES, [centre + slope * (v - 0.8) + curvature * (v - 0.8) ** 2 for v in VOLTAGES])
    codes = np.arange(1, 128)
    return BlockData(
        corner="tt", vdd=1.8, temp=27.0, bands=bands, cin=20e-15,
        icp_up=list(codes * icp_unit * 1.01), icp_down=list(codes * icp_unit * 0.99),
        r1=7.5e3, c1=61e-12, c2=1.9e-12, r3=17.5e3, c3=0.55e-12, pfd_delay=0.0, reset_pulse=220e-12,
        ring_white=500.0, ring_flicker=1.5e8, pump_white=2e-23, pump_corner=1e6)


def test_linear_ring_fits_by_hand():
    data = blocks()
    fits = fit.fit(data, 9, 0, phases=1)
    assert len(fits) == 1
    case = fits[0]

    # band 2 is 870.1 MHz at 0.80 V and band 3 931.0 MHz: 900 MHz is nearer band 3
    centre = 760e6 * 1.07**3
    v_lock = 0.8 + (900e6 - centre) / 400e6
    delta = calibration.edge_count(centre + 80e6, 256) - calibration.edge_count(centre - 80e6, 256)
    code = round(182 * 9 / delta)
    print("band %d, v(ctrl) %.4f V (hand %.4f V), Kvco %.1f MHz/V, delta %d (hand %d), code %d (hand %d)"
          % (case.band, case.v_lock, v_lock, case.kvco / 1e6, case.delta, delta, case.code, code))
    assert case.band == 3
    assert case.v_lock == pytest.approx(v_lock, abs=1e-6)
    assert case.kvco == pytest.approx(400e6, rel=1e-6)
    assert (case.delta, case.code) == (delta, code)
    assert case.icp == pytest.approx(code * 1.25e-6, rel=1e-9)
    assert case.mismatch == pytest.approx(0.02, rel=1e-9)
    assert case.params.c3 == pytest.approx(0.57e-12, rel=1e-12)
    assert case.params.target == pytest.approx(900e6)
    assert case.params.v_lock == pytest.approx(case.v_lock)
    assert case.pump_gain_error == pytest.approx(code * 1.25e-6 * 400e6 / 9 / fit.DESIGN_GAIN - 1, rel=1e-9)
    assert case.gain_error == pytest.approx(case.pump_gain_error, rel=1e-9)

    # a resistor corner with the V/R pump moves Icp and R1 oppositely and leaves the trim's error alone
    corner = replace(data, r1=1.2 * data.r1, icp_up=[i / 1.2 for i in data.icp_up],
                     icp_down=[i / 1.2 for i in data.icp_down])
    high = fit.fit(corner, 9, 0, phases=1)[0]
    assert high.gain_error == pytest.approx(case.gain_error, abs=1e-9)
    assert 1 + high.pump_gain_error == pytest.approx((1 + case.pump_gain_error) / 1.2, rel=1e-9)


def test_slope_at_lock_not_secant():
    data = blocks(curvature=-300e6)
    case = fit.fit(data, 8, 254, phases=1)[0]
    slope = 400e6 - 600e6 * (case.v_lock - 0.8)
    print("v(ctrl) %.4f V: Kvco %.2f MHz/V, slope by hand %.2f MHz/V, secant 400 MHz/V"
          % (case.v_lock, case.kvco / 1e6, slope / 1e6))
    assert abs(case.v_lock - 0.8) > 0.04
    assert case.kvco == pytest.approx(slope, rel=1e-4)
    assert abs(case.kvco - 400e6) > 25e6


def test_whole_ratio_in_trim_and_loop():
    data = blocks()
    whole = fit.fit(data, 9, 0, phases=1)[0]
    fraction = fit.fit(data, 9, 508, phases=1)[0]
    print("N 9: code %d at k = 0, %d at k = 508; ratio %.4f and %.4f"
          % (whole.code, fraction.code, whole.params.ratio, fraction.params.ratio))
    assert fraction.params.ratio == pytest.approx(9 + 508 / 509)
    assert fraction.code == calibration.trim_code(fraction.delta, 9, 508)
    assert fraction.code > whole.code * 1.05 or fraction.delta < whole.delta


def test_trim_deltas_over_start_phases():
    # 800 MHz gives exactly 256 edges, 640 MHz 204.8
    found = fit.deltas(640e6, 800e6)
    print("deltas over 16 x 16 phases: %s" % sorted(found))
    assert sorted(found) == [51, 52]
    assert found[52][0] < 0.2 <= found[51][0]
    assert sorted(fit.deltas(640e6, 800e6, phases=1)) == [52]


def test_every_outcome_over_phases():
    data = BlockData.load(NOMINAL)
    fits = fit.fit(data, 8, 508)
    outcomes = {(case.band, case.code) for case in fits}
    print("N 8, k 508 outcomes over 16 phases: %s" % sorted(outcomes))
    assert len(outcomes) == len(fits) >= 2
    assert {case.band for case in fits} == {2, 3}


def test_refused_trim_is_a_failed_calibration():
    # band 3 sits on 900 MHz at 0.80 V, so only the trim can fail
    step = (900 / 760) ** (1 / 3)

    # 40 MHz/V gives delta 5 and code 327
    with pytest.raises(fit.CalibrationError, match="no legal pump code"):
        fit.fit(blocks(slope=40e6, step=step), 9, 0)

    # 1500 MHz/V gives delta 192 and code 9, which is legal
    case = fit.fit(blocks(slope=1500e6, step=step), 9, 0, phases=1)[0]
    print("1500 MHz/V: delta %d, code %d" % (case.delta, case.code))
    assert case.code == calibration.trim_code(case.delta, 9, 0) == 9


def test_unreachable_band_is_a_failed_calibration():
    # 30% steps of 100 MHz/V bands leave 850 MHz in a gap
    with pytest.raises(fit.CalibrationError, match="spans"):
        fit.fit(blocks(slope=100e6, step=1.3), 8, 254)


def test_missing_band_or_nan_raises():
    data = blocks()
    partial = {band: points for band, points in data.bands.items() if band != 7}
    with pytest.raises(ValueError):
        blocks(bands=partial)

    broken = dict(data.bands)
    broken[3] = (VOLTAGES, [np.nan] + list(broken[3][1][1:]))
    with pytest.raises(ValueError):
        fit.fit(replace(data, bands=broken), 9, 0)

    up = list(data.icp_up)
    up[31] = float("nan")
    with pytest.raises(ValueError):
        fit.fit(replace(data, icp_up=up), 9, 0)

    with pytest.raises(ValueError):
        replace(data, r1=float("nan"))

    narrow = dict(data.bands)
    narrow[0] = ([0.7, 0.8, 0.9, 1.0], narrow[0][1][3:7])
    with pytest.raises(ValueError):
        fit.fit(replace(data, bands=narrow), 9, 0)

    falling = dict(data.bands)
    falling[5] = (VOLTAGES, falling[5][1][::-1])
    with pytest.raises(ValueError):
        fit.fit(replace(data, bands=falling), 9, 0)


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        BlockData.load(NOMINAL.parent / "absent.json")


def test_margin_takes_detector_delay():
    data = blocks()
    case = fit.fit(data, 9, 0, phases=1)[0]
    fc, pm = fit.margin(data, case)
    fc_delayed, pm_delayed = fit.margin(replace(data, pfd_delay=100e-12), case)
    print("margin %.3f deg without detector delay, %.3f deg with 100 ps" % (pm, pm_delayed))
    assert fc_delayed == fc
    assert pm - pm_delayed == pytest.approx(360 * fc * 100e-12, rel=1e-9)
    assert (fc, pm) == loop.margins(case.params)


def test_margin_equals_the_loop_model_at_every_nominal_case():
    data = BlockData.load(NOMINAL)
    for n, k in fit.cases():
        for case in fit.fit(data, n, k):
            fc, pm = fit.margin(replace(data, pfd_delay=0.0), case)
            assert (fc, pm) == pytest.approx(loop.margins(case.params), rel=1e-12)


def test_cases_cover_valid_ratios():
    assert fit.cases() == [(8, 0), (8, 254), (8, 508), (9, 0), (9, 254), (9, 508), (10, 0)]


def test_worst_in_both_orders():
    assert fit.worst([("a", 50.0), ("b", 40.0)], key=lambda item: item[1])[0] == "b"
    assert fit.worst([("b", 40.0), ("a", 50.0)], key=lambda item: item[1])[0] == "b"
    with pytest.raises(ValueError):
        fit.worst([], key=lambda item: item)
    with pytest.raises(ValueError):
        fit.worst([1.0, float("nan")], key=lambda item: item)


@pytest.mark.parametrize("low_n", [8, 10])
def test_phase_margin_row_picks_worst_n(monkeypatch, low_n):
    data = BlockData.load(NOMINAL)
    margins = {8: 50.0, 9: 55.0, 10: 60.0} if low_n == 8 else {8: 60.0, 9: 55.0, 10: 50.0}
    monkeypatch.setattr(fit, "margin", lambda blocks, case: (2e6, margins[case.n] - case.code * 1e-3))
    case, fc, pm = modelbench.phase_margin(data)
    print("worst margin %.3f deg at N = %d" % (pm, case.n))
    assert case.n == low_n
    assert pm == pytest.approx(50.0, abs=0.1)


def test_phase_margin_row_at_nominal():
    data = BlockData.load(NOMINAL)
    case, fc, pm = modelbench.phase_margin(data)
    print("nominal case: worst margin %.2f deg at N %d, k %d, fc %.3f MHz" % (pm, case.n, case.k, fc / 1e6))
    assert 50 < pm < 62
    assert 1.6e6 < fc < 2.4e6


def test_phase_margin_falls_with_small_c1():
    data = BlockData.load(NOMINAL)
    _, _, pm = modelbench.phase_margin(replace(data, c1=data.c1 * 4 / 34))
    print("C1 of 4 units in place of 34: worst margin %.1f deg" % pm)
    assert pm < 30


def test_lock_time_row_needs_logic_bench(monkeypatch):
    monkeypatch.setitem(sys.modules, "txpll.logicbench", None)
    with pytest.raises(modelbench.BenchError):
        modelbench.lock_time(BlockData.load(NOMINAL))


def fake_logic_bench(result_of):
    """Logic bench whose simulate() gives each case the (crashed, figures) that RESULT_OF returns for (N, k)."""
    fake = types.ModuleType("txpll.logicbench")
    fake.plans = []

    def simulate(cases, folder):
        fake.plans.append(cases)
        results = []
        for case in cases:
            crashed, figures = result_of(case["n"], case["k"])
            results.append({"name": case["name"], "crashed": crashed, "figures": figures})
        return results

    fake.simulate = simulate
    return fake


@pytest.mark.parametrize("slow", [(8, 0), (10, 0)])
def test_lock_time_row_picks_slowest(monkeypatch, tmp_path, slow):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake = fake_logic_bench(lambda n, k: (None, {"lock_time_s": [16e-6 if (n, k) == slow else 12e-6 + n * 1e-7]}))
    monkeypatch.setitem(sys.modules, "txpll.logicbench", fake)
    case, seconds = modelbench.lock_time(BlockData.load(NOMINAL))
    assert case == slow
    assert seconds == 16e-6
    assert len(fake.plans) == 1
    assert [(item["n"], item["k"]) for item in fake.plans[0]] == fit.cases()
    assert all(item["budget_s"] == modelbench.LOCK_BUDGET_S for item in fake.plans[0])


def test_lock_time_row_refuses_bad_figure(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for value in (float("nan"), [1e-6, 2e-6], -1e-6, "12e-6"):
        fake = fake_logic_bench(lambda n, k: (None, {"lock_time_s": value}))
        monkeypatch.setitem(sys.modules, "txpll.logicbench", fake)
        with pytest.raises(modelbench.BenchError):
            modelbench.lock_time(BlockData.load(NOMINAL))


def test_no_lock_counts_as_budget(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake = fake_logic_bench(lambda n, k: (None, {} if (n, k) == (9, 254) else {"lock_time_s": [12e-6]}))
    monkeypatch.setitem(sys.modules, "txpll.logicbench", fake)
    case, seconds = modelbench.lock_time(BlockData.load(NOMINAL))
    print("no lock at N 9, k 254: row takes %.0f us" % (seconds * 1e6))
    assert case == (9, 254)
    assert seconds == modelbench.LOCK_BUDGET_S > 20e-6


def test_crashed_lock_run_stops_bench(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake = fake_logic_bench(lambda n, k: ("ValueError: model" if (n, k) == (9, 254) else None,
                                          {"lock_time_s": [12e-6]}))
    monkeypatch.setitem(sys.modules, "txpll.logicbench", fake)
    with pytest.raises(RuntimeError, match="crashed"):
        modelbench.lock_time(BlockData.load(NOMINAL))


def test_short_lock_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fake = fake_logic_bench(lambda n, k: (None, {"lock_time_s": [12e-6]}))
    short = fake.simulate
    fake.simulate = lambda cases, folder: short(cases, folder)[:-1]
    monkeypatch.setitem(sys.modules, "txpll.logicbench", fake)
    with pytest.raises(modelbench.BenchError):
        modelbench.lock_time(BlockData.load(NOMINAL))


# Jitter row

def fake_spectra(totals):
    """noise.spectra stand-in whose cases total TOTALS[N] with the sampled loop, linear 1 ps less."""
    def spectra(blocks, fits):
        results = []
        for fitted in fits:
            frequency = noise.grid(50)
            flat = lambda seconds: np.full(50, (seconds * 2 * math.pi * fitted.params.target) ** 2
                                           / (frequency[-1] - frequency[0]))
            sources = {name: flat(0.0) for name in noise.SOURCES}
            sources["ring"] = flat(totals[fitted.n] - 1e-12)
            sources["quantisation"] = flat(0.1e-12)
            result = noise.Spectrum(frequency, sources, fitted.params.target, 0.1, 0.0)
            result.sampled = flat(math.sqrt(totals[fitted.n] ** 2 - (totals[fitted.n] - 1e-12) ** 2))
            results.append(result)
        return results, [spectrum.jitter("quantisation") for spectrum in results]
    return spectra


@pytest.mark.parametrize("worst_n", [8, 9])
def test_jitter_row_picks_worst_n(monkeypatch, capsys, worst_n):
    totals = {8: 25e-12, 9: 18e-12} if worst_n == 8 else {8: 18e-12, 9: 25e-12}
    monkeypatch.setattr(noise, "spectra", fake_spectra(totals))
    data = BlockData.load(NOMINAL)
    fitted, terms, linear, total = modelbench.jitter(data)
    print("worst jitter %.3f ps at N %d" % (total * 1e12, fitted.n))
    assert fitted.n == worst_n
    assert total == pytest.approx(25e-12, rel=1e-3)
    assert linear == pytest.approx(24e-12, rel=1e-3)
    modelbench.print_jitter(data, fitted, terms, linear, total)
    printed = capsys.readouterr().out
    assert "jitter_worst_n = %d" % worst_n in printed
    assert "jitter_rms_ps = 25.0" in printed and "jitter_linear_ps = 24.0" in printed


def test_worst_jitter_in_both_orders():
    first, second = ("a", 20e-12), ("b", 30e-12)
    assert modelbench.worst_jitter([first, second])[0] == "b"
    assert modelbench.worst_jitter([second, first])[0] == "b"


def test_jitter_row_with_a_broken_sampled_loop_fails(monkeypatch):
    def broken(blocks, fits):
        results, checks = fake_spectra({8: 20e-12, 9: 20e-12})(blocks, fits)
        return results, [check * 1.1 for check in checks]
    monkeypatch.setattr(noise, "spectra", broken)
    with pytest.raises(noise.NoiseError):
        modelbench.jitter(BlockData.load(NOMINAL))


@pytest.mark.parametrize("margin, fails", [(44.0, False), (46.0, True)])
def test_straight_curve_check_holds_only_on_a_damped_loop(monkeypatch, capsys, margin, fails):
    def apart(blocks, fits):
        results, checks = fake_spectra({8: 20e-12, 9: 20e-12})(blocks, fits)
        return results, [check * 1.1 for check in checks]
    monkeypatch.setattr(noise, "spectra", apart)
    monkeypatch.setattr(fit, "margin", lambda blocks, fitted: (2e6, margin))
    if fails:
        with pytest.raises(noise.NoiseError):
            modelbench.jitter(BlockData.load(NOMINAL))
    else:
        fitted, terms, linear, total = modelbench.jitter(BlockData.load(NOMINAL))
        assert total == pytest.approx(20e-12, rel=1e-3)
        assert "straight-curve check is not applied: the loop has 44.0 deg" in capsys.readouterr().out


def test_model_rows_print_every_jitter_figure(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "txpll.logicbench", None)
    modelbench.model_rows(BlockData.load(NOMINAL))
    printed = capsys.readouterr().out
    for name in ("jitter_rms_ps", "jitter_linear_ps", "jitter_ring_ps", "jitter_regulator_ps", "jitter_pump_ps",
                 "jitter_r1_ps", "jitter_r3_ps", "jitter_quantisation_ps", "jitter_worst_n", "charge_step_ps",
                 "supply_gain_mhz_per_v", "vreg_noise_1mhz_nv"):
        assert "\n%s = " % name in printed
    assert "model estimate from simulated sensitivities and device noise" in printed
    assert "charge_step_ps = 50.00" in printed
    assert "charge_step_size_ps = 50.00" in printed


def test_a_negative_step_is_judged_by_its_size(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "txpll.logicbench", None)
    data = BlockData.load(NOMINAL)
    errors = np.asarray(data.charge["errors"], float)
    charges = np.asarray(data.charge["charges"], float)
    late = spur.ChargeCurve(errors, charges)
    shift = 2 * late.step * late.mean
    data.charge["charges"] = list(np.where(errors >= spur.ChargeCurve.LINE_SPAN_S[0] * (1 - 1e-6), charges - shift, charges))
    modelbench.model_rows(data)
    printed = capsys.readouterr().out
    assert "charge_step_ps = -50.00" in printed
    assert "charge_step_size_ps = 50.00" in printed


def test_model_rows_report_missing_lock_time(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "txpll.logicbench", None)
    failures = modelbench.model_rows(BlockData.load(NOMINAL))
    printed = capsys.readouterr().out
    assert any("logicbench" in failure for failure in failures)
    assert "lock_time_us" not in printed
    assert "phase_margin_deg = " in printed and "jitter_rms_ps = " in printed
    assert math.isfinite(float(printed.split("jitter_rms_ps = ")[1].split()[0]))

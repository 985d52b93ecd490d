# Model and loop bench
import argparse
import importlib
import json
import math
import os
import shutil
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from txpll import calibration, ngspice, ssc_rtl, sscspectrum
from txpll.mash_rtl import HarnessError
from txpll.model import fit, noise, spur
from txpll.model import ssc as profile
from txpll.model.blocks import BlockData

ESTIMATE = "model estimate from simulated sensitivities and device noise"
LOCK_BUDGET_S = 100e-6
LOCK_SEED = 1
SAMPLED_AGREEMENT = 0.03

# Below this margin the sampled and linear loops part by more than SAMPLED_AGREEMENT on their own,
# so the straight-curve check of the sampled loop holds only above it
AGREEMENT_MARGIN_DEG = 45
SUPPLY_POINTS_HZ = (100e3, 1e6, 10e6)


class BenchError(RuntimeError):
    pass


def phase_margin(blocks):
    """Worst phase margin over every (N, k) case and calibration outcome, printed case by case."""
    results = []
    for n, k in fit.cases():
        for fitted in fit.fit(blocks, n, k):
            fc, pm = fit.margin(blocks, fitted)
            results.append((fitted, fc, pm))
            print("N %d, k %3d: band %d, delta %d, code %d, v(ctrl) %.3f V, Kvco %.0f MHz/V, Icp %.2f uA"
                  " (up-down %+.2f%%), Icp R1 Kvco error %+.1f%% (Icp Kvco %+.1f%%): fc %.3f MHz, margin %.1f deg"
                  % (n, k, fitted.band, fitted.delta, fitted.code, fitted.v_lock, fitted.kvco / 1e6,
                     fitted.icp * 1e6, fitted.mismatch * 100, fitted.gain_error * 100,
                     fitted.pump_gain_error * 100, fc / 1e6, pm),
                  flush=True)
    return fit.worst(results, key=lambda result: result[2])


def jitter(blocks):
    """Worst integrated jitter at k = 254 over the jitter cases and calibration outcomes, term by term.

    Every case takes its quantisation through the sampled loop with the measured
    charge curve, and the worst case is the one with the largest such total.
    """
    fits = [fitted for n, k in noise.JITTER_CASES for fitted in fit.fit(blocks, n, k)]
    spectra, checks = noise.spectra(blocks, fits)
    results = []
    for fitted, spectrum, check in zip(fits, spectra, checks):
        terms = {name: spectrum.jitter(name) for name in noise.SOURCES}
        terms["quantisation_linear"] = terms["quantisation"]
        terms["quantisation"] = spectrum.jitter_sampled()
        linear, total = spectrum.jitter(), spectrum.jitter_nonlinear()
        print("N %d, k %d, band %d, code %d: %s; total %.2f ps rms, %.2f ps through a linear loop (%s)"
              % (fitted.n, fitted.k, fitted.band, fitted.code,
                 ", ".join("%s %.2f ps" % (name.replace("_", " "), value * 1e12) for name, value in terms.items()),
                 total * 1e12, linear * 1e12, ESTIMATE), flush=True)
        print("  pump conducts %.1f%% of each cycle: reset pulse %.0f ps and mean divider offset %.0f ps;"
              " a straight charge curve in the sampled loop gives %.2f ps of quantisation"
              % (spectrum.duty * 100, blocks.reset_pulse * 1e12, spectrum.mean_offset * 1e12, check * 1e12),
              flush=True)
        margin = fit.margin(blocks, fitted)[1]
        if margin < AGREEMENT_MARGIN_DEG:
            print("  the straight-curve check is not applied: the loop has %.1f deg of margin, under %d deg,"
                  " where the sampled and linear loops part" % (margin, AGREEMENT_MARGIN_DEG), flush=True)
        elif abs(check / terms["quantisation_linear"] - 1) > SAMPLED_AGREEMENT:
            raise noise.NoiseError("the sampled loop with a straight charge curve gives %.3f ps of quantisation,"
                                   " the linear loop %.3f ps" % (check * 1e12, terms["quantisation_linear"] * 1e12))
        results.append((fitted, terms, linear, total))
    return worst_jitter(results)


def worst_jitter(results):
    """Result with the largest total (its last item), the first of equals."""
    return fit.worst(results, key=lambda result: -result[-1])


def lock_time(blocks):
    """Worst lock time from enable of the RTL sequencer around the fitted model.

    Every case runs in one simulation of the controller. A case that does not
    lock within LOCK_BUDGET_S counts as that budget, which is a lower bound on
    its lock time and fails the row. A crashed case stops the model bench.
    """
    try:
        logicbench = importlib.import_module("txpll.logicbench")
    except ImportError as error:
        raise BenchError("lock time needs txpll.logicbench: %s" % error)
    if not hasattr(logicbench, "simulate"):
        raise BenchError("txpll.logicbench has no simulate()")
    cases = fit.cases()
    data = json.loads(json.dumps(blocks.__dict__))
    plan = [{"name": "lock_time_n%d_k%d" % (n, k), "kind": "lock_time", "blocks": data, "n": n, "k": k,
             "seed": LOCK_SEED, "budget_s": LOCK_BUDGET_S} for n, k in cases]
    base = Path(os.environ.get("SIGNOFF_DIR") or tempfile.gettempdir())
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="lock_time_", dir=base))
    found = logicbench.simulate(plan, folder)
    if [result.get("name") for result in found] != [case["name"] for case in plan]:
        raise BenchError("the lock-time run returned %d results for %d cases" % (len(found), len(plan)))
    results = []
    for (n, k), result in zip(cases, found):
        if result.get("crashed"):
            raise BenchError("lock_time run crashed at N = %d, k = %d: %s" % (n, k, result["crashed"]))
        figures = result.get("figures", {})
        if "lock_time_s" not in figures:
            print("N %d, k %3d: no lock within %.0f us, counted as %.0f us"
                  % (n, k, LOCK_BUDGET_S * 1e6, LOCK_BUDGET_S * 1e6), flush=True)
            results.append(((n, k), LOCK_BUDGET_S))
            continue
        values = figures["lock_time_s"]
        seconds = values[0] if isinstance(values, list) and len(values) == 1 else values
        if not (isinstance(seconds, (int, float)) and 0 < seconds <= LOCK_BUDGET_S):
            raise BenchError("lock time at N = %d, k = %d is %r" % (n, k, figures["lock_time_s"]))
        print("N %d, k %3d: lock %.2f us from enable" % (n, k, seconds * 1e6), flush=True)
        results.append(((n, k), seconds))
    shutil.rmtree(folder, ignore_errors=True)
    return fit.worst(results, key=lambda result: -result[1])


def spread_spectrum(blocks):
    """Spread-spectrum figures of every calibration outcome at N = 8, k = 254, printed case by case.

    The RTL's profile and modulator, verilated by make rtl, give the ratio of
    each cycle, and the loop fitted at the corner runs on it with the measured
    charge curve, spread off and on. Returns the worst of each figure with its case.
    """
    fits = fit.fit(blocks, sscspectrum.N_INT, sscspectrum.K_FRAC)
    results = sscspectrum.run(blocks, fits, ssc_rtl.harness(build=False))
    for fitted, result in zip(fits, results):
        print("N %d, k %d, band %d, code %d: spread %.1f ppm, overshoot %.1f ppm, rate %.3f kHz, RBW peak %.2f dB"
              " off and %.2f dB on, reduction %.2f dB"
              % (fitted.n, fitted.k, fitted.band, fitted.code, result.spread_ppm, result.overshoot_ppm,
                 result.rate_hz / 1e3, result.peak_off_db, result.peak_on_db, result.reduction_db), flush=True)
    picks = sscspectrum.worst(results, profile.rate_hz(fits[0].params.f_ref))
    return {name: (getattr(results[index], name), fits[index]) for name, index in picks.items()}


def print_jitter(blocks, fitted, terms, linear, total):
    """Print the worst case's jitter figures, its supply figures and the charge step."""
    print("jitter_rms_ps = %.3f" % (total * 1e12))
    print("jitter_linear_ps = %.3f" % (linear * 1e12))
    for name, value in terms.items():
        print("jitter_%s_ps = %.3f" % (name, value * 1e12))
    print("jitter_worst_n = %d" % fitted.n)
    entry = noise.supply_point(blocks, fitted.band, fitted.v_lock)
    density = noise.log_interpolate(np.array(SUPPLY_POINTS_HZ), entry["frequency"], entry["density"])
    for frequency, value in zip(SUPPLY_POINTS_HZ, density):
        print("vreg_noise_%s_nv = %.1f" % (hertz(frequency), math.sqrt(value) * 1e9))
    print("supply_gain_mhz_per_v = %.1f" % (entry["gain"] / 1e6))
    curve = spur.ChargeCurve(np.asarray(blocks.charge["errors"], float), np.asarray(blocks.charge["charges"], float))
    print("charge_step_ps = %.2f" % (curve.step * 1e12))

    # Judge the step by its size, because a step of either sign folds the modulator's noise
    print("charge_step_size_ps = %.2f" % (abs(curve.step) * 1e12))
    print("worst jitter at N %d, k %d, band %d, code %d, v(ctrl) %.3f V; charge curve measured at code %d,"
          " v(ctrl) %.3f V; every jitter figure is a %s"
          % (fitted.n, fitted.k, fitted.band, fitted.code, fitted.v_lock, blocks.charge["code"],
             blocks.charge["control"], ESTIMATE), flush=True)


def hertz(frequency):
    """Short name of a frequency, such as 100khz or 10mhz."""
    if frequency >= 1e6:
        return "%gmhz" % (frequency / 1e6)
    return "%gkhz" % (frequency / 1e3)


def model_rows(blocks):
    """Print every model row; return the failures that stopped a row from being printed."""
    failures = []
    start = time.process_time() + ngspice.cpu_seconds()

    print("phase margin after trim, with the half-period sampling delay and the detector's delay (model)",
          flush=True)
    try:
        fitted, fc, pm = phase_margin(blocks)
        print("phase_margin_deg = %.2f" % pm)
        print("phase_margin_fc_mhz = %.4f" % (fc / 1e6))
        print("phase_margin_gain_error_pct = %.2f" % (fitted.gain_error * 100))
        print("phase_margin_pump_gain_error_pct = %.2f" % (fitted.pump_gain_error * 100))
        print("worst margin at N %d, k %d, band %d, code %d" % (fitted.n, fitted.k, fitted.band, fitted.code),
              flush=True)
    except fit.CalibrationError as error:
        failures.append("phase margin: calibration fails, %s" % error)

    print("integrated jitter 10 kHz to 50 MHz at k = 254, quantisation through the sampled loop with the"
          " measured charge curve (%s)" % ESTIMATE, flush=True)
    try:
        fitted, terms, linear, total = jitter(blocks)
        print_jitter(blocks, fitted, terms, linear, total)
    except fit.CalibrationError as error:
        failures.append("jitter: calibration fails, %s" % error)
    except (noise.NoiseError, ValueError) as error:
        failures.append("jitter: %s" % error)

    print("spread-spectrum at N = %d, k = %d over %d modulation periods, the loop driven by the RTL's ratio"
          " words with the modulator's quantisation; profile apex %.1f ppm below W, rate %.3f kHz (model)"
          % (sscspectrum.N_INT, sscspectrum.K_FRAC, sscspectrum.PERIODS,
             profile.spread_ppm(),
             profile.rate_hz(calibration.REFERENCE_HZ) / 1e3), flush=True)
    try:
        worst = spread_spectrum(blocks)
        print("ssc_spread_ppm = %.1f" % worst["spread_ppm"][0])
        print("ssc_overshoot_ppm = %.1f" % worst["overshoot_ppm"][0])
        print("ssc_rate_khz = %.3f" % (worst["rate_hz"][0] / 1e3))
        print("ssc_reduction_db = %.2f" % worst["reduction_db"][0])
        print("worst spread-spectrum figures at %s" % ", ".join(
            "%s band %d, code %d" % (name.split("_")[0], fitted.band, fitted.code)
            for name, (_, fitted) in worst.items()), flush=True)
    except fit.CalibrationError as error:
        failures.append("spread-spectrum: calibration fails, %s" % error)
    except (HarnessError, noise.NoiseError, ValueError) as error:
        failures.append("spread-spectrum: %s" % error)

    print("lock time from enable, RTL sequencer around the fitted model", flush=True)
    try:
        (n, k), seconds = lock_time(blocks)
        print("lock_time_us = %.3f" % (seconds * 1e6))
        print("worst lock time at N %d, k %d" % (n, k), flush=True)
    except BenchError as error:
        failures.append(str(error))

    print("model part: %.1f CPU-s, lock-time runs included" % (time.process_time() + ngspice.cpu_seconds() - start),
          flush=True)
    return failures


def main(loop=False):
    header, netlist, folder = ngspice.environment()
    corner = ngspice.corner()
    from txpll import blocks as benches

    # measure every block at the corner
    blocks = benches.measure(header, netlist, folder, corner, noise=not loop)
    blocks.save(folder / "blockdata.json")
    print("block data of %s saved in %s" % (corner["name"], folder / "blockdata.json"), flush=True)

    if loop:
        # fit the loop bench's own case as the sequencer counts it, every count from phase 0
        from txpll import closedloop
        try:
            fitted, fc, pm = phase_margin(blocks)
            print("phase_margin_deg = %.2f" % pm, flush=True)
            case = fit.fit(blocks, closedloop.N_INT, closedloop.K_FRAC, phases=1)[0]
        except fit.CalibrationError as error:
            raise BenchError("calibration fails in the model: %s" % error)
        print("fitted at N %d, k %d: band %d, code %d, v(ctrl) %.4f V, Kvco %.0f MHz/V, Icp %.2f uA"
              % (case.n, case.k, case.band, case.code, case.v_lock, case.kvco / 1e6, case.icp * 1e6),
              flush=True)
        closedloop.main_with_model(header, netlist, folder, corner, blocks, case.params)
        return

    finish(model_rows(blocks))


def finish(failures):
    for failure in failures:
        print("FAILED: %s" % failure, file=sys.stderr, flush=True)
    if failures:
        sys.exit(1)


def run(loop=False):
    try:
        main(loop)
    finally:
        ngspice.print_cpu_time()


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="model rows from block data saved by the model bench")
    parser.add_argument("blocks", help="block data JSON")
    args = parser.parse_args()
    print("model rows from %s" % args.blocks, flush=True)
    finish(model_rows(BlockData.load(args.blocks)))

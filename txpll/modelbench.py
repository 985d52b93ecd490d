# Model and loop bench
import argparse
import importlib
import sys
import time

from txpll import ngspice
from txpll.model import fit, noise
from txpll.model.blocks import BlockData

ESTIMATE = "model estimate from simulated sensitivities and device noise"
JITTER_CASES = ((8, 254), (9, 254))
LOCK_BUDGET_S = 100e-6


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
    """Worst integrated jitter at k = 254 over JITTER_CASES and calibration outcomes, term by term."""
    results = []
    for n, k in JITTER_CASES:
        for fitted in fit.fit(blocks, n, k):
            spectrum = noise.spectrum(blocks, fitted.params)
            terms = {name: spectrum.jitter(name) for name in noise.SOURCES}
            total = spectrum.jitter()
            results.append((fitted, terms, total))
            print("N %d, k %d, code %d: %s; total %.2f ps rms (%s)"
                  % (n, k, fitted.code,
                     ", ".join("%s %.2f ps" % (name, value * 1e12) for name, value in terms.items()),
                     total * 1e12, ESTIMATE), flush=True)
            print("  pump conducts %.1f%% of each cycle: reset pulse %.0f ps and mean divider offset %.0f ps"
                  % (spectrum.duty * 100, blocks.reset_pulse * 1e12, spectrum.mean_offset * 1e12), flush=True)
    return fit.worst(results, key=lambda result: -result[2])


def lock_time(blocks):
    """Worst lock time from enable of the RTL sequencer around the fitted model.

    A case that does not lock within LOCK_BUDGET_S counts as that budget, which
    is a lower bound on its lock time and fails the row. Any other error of the
    logic bench stops the model bench.
    """
    try:
        logicbench = importlib.import_module("txpll.logicbench")
    except ImportError as error:
        raise BenchError("lock time needs txpll.logicbench: %s" % error)
    if not hasattr(logicbench, "lock_time"):
        raise BenchError("txpll.logicbench has no lock_time()")
    results = []
    for n, k in fit.cases():
        try:
            seconds = logicbench.lock_time(blocks, n, k, budget_s=LOCK_BUDGET_S)
        except getattr(logicbench, "BenchError", BenchError) as error:
            if not str(error).startswith("no lock within"):
                raise
            print("N %d, k %3d: no lock within %.0f us, counted as %.0f us (%s)"
                  % (n, k, LOCK_BUDGET_S * 1e6, LOCK_BUDGET_S * 1e6, error), flush=True)
            results.append(((n, k), LOCK_BUDGET_S))
            continue
        if not (isinstance(seconds, (int, float)) and 0 < seconds <= LOCK_BUDGET_S):
            raise BenchError("lock time at N = %d, k = %d is %r" % (n, k, seconds))
        print("N %d, k %3d: lock %.2f us from enable" % (n, k, seconds * 1e6), flush=True)
        results.append(((n, k), seconds))
    return fit.worst(results, key=lambda result: -result[1])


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

    print("integrated jitter 10 kHz to 50 MHz at k = 254 (%s)" % ESTIMATE, flush=True)
    try:
        fitted, terms, total = jitter(blocks)
        print("jitter_rms_ps = %.3f" % (total * 1e12))
        for name, value in terms.items():
            print("jitter_%s_ps = %.3f" % (name, value * 1e12))
        print("worst jitter at N %d, k %d, code %d; every jitter figure is a %s"
              % (fitted.n, fitted.k, fitted.code, ESTIMATE), flush=True)
    except fit.CalibrationError as error:
        failures.append("jitter: calibration fails, %s" % error)
    except noise.NoiseError as error:
        failures.append("jitter: %s" % error)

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

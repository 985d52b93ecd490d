# Logic bench
import os
import sys
import tomllib

import numpy as np

from txpll import logicbench, mash_rtl
from txpll.analog_model import reach_bands
from txpll.model.mash import MODULUS, output

EXACT_CASES = ((8, 1), (8, 254), (9, 256), (9, 508), (10, 0))
EXACT_SAMPLES = 10**6
LENGTH_INPUT = 256
EXPECTED_FIGURES = {"reset_unknowns": 1, "monitor_error": 4, "offset_miss": 6, "ssc_lock_losses": 5,
                    "ssc_monitor_error": 1}


def mismatches(binary, folder):
    """Samples where the verilated modulator's ratio differs from N + y of the model."""
    total = 0
    for n_int, k in EXACT_CASES:
        ratio, reset_ratio, _ = mash_rtl.trace(binary, n_int, k, EXACT_SAMPLES, folder)
        wrong = int(np.count_nonzero(ratio != n_int + output(k, EXACT_SAMPLES)))
        print("modulator N = %d, k = %d: %d of %d samples differ from the model"
              % (n_int, k, wrong, EXACT_SAMPLES), flush=True)
        total += wrong
    return total


def sequence_length(binary):
    """Edges until the whole modulator state recurs at the length input."""
    text = mash_rtl.run(binary, "period", 8, LENGTH_INPUT, 2 * MODULUS**3)
    values = mash_rtl.figures(text, ["recurred", "period"])
    if values["recurred"] != 1:
        raise mash_rtl.HarnessError("state did not recur within %d edges" % (2 * MODULUS**3))
    print("modulator at k = %d: state recurs after %d edges" % (LENGTH_INPUT, values["period"]), flush=True)
    return values["period"]


def search_rule(path):
    """Failures of the band search rule on whole band tables, and the least spare."""
    with open(path, "rb") as handle:
        spec = tomllib.load(handle)
    misses, least = 0, None
    for first in spec["first_hz"]:
        for step in spec["steps"]:
            rows = logicbench.search_rule_spares(reach_bands(first, step, spec["extra"]), 1.8, spec["phases"])

            # The rule keeps the nearer band by its count, so it promises the
            # reach margin less one count of the search window.
            short = [row for row in rows if row[4] < spec["extra"] - 1.0 / (8 * (row[0] + row[1] / MODULUS))]
            worst = min(rows, key=lambda row: row[4])
            print("search rule, bands from %.1f MHz in %.2f%% steps: %d of %d searches short, least spare"
                  " %.2f%% at N = %d, k = %d, phase %.3f (band %d)"
                  % (first / 1e6, step * 100, len(short), len(rows), worst[4] * 100, *worst[:4]), flush=True)
            misses += len(short)
            least = worst[4] if least is None else min(least, worst[4])
    return misses, least


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def report(results):
    """Print each case and return the bench's figures."""
    failures, crashed = 0, []
    figures = {}
    for result in results:
        failed = [check for check in result["checks"] if not check["ok"]]
        failures += len(failed)
        if result["crashed"]:
            failures += 1
            crashed.append(result["name"])
        print("case %s: %d checks, %d failed%s, %d cycles, %.1f s CPU"
              % (result["name"], len(result["checks"]), len(failed),
                 ", crashed (%s)" % result["crashed"] if result["crashed"] else "",
                 result["figures"]["cycles"][0], result["figures"]["cpu_s"][0]), flush=True)
        for check in failed:
            print("  failed: %s %s" % (check["label"], check["detail"]), flush=True)
        for name, values in result["figures"].items():
            figures.setdefault(name, []).extend(values)
    return failures, crashed, figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is unset: the logic bench runs under signoff")

    # controller cases around the model, the reset case in Icarus for its unknown bits
    cases = logicbench.plan_cases()
    if not cases:
        raise SystemExit("no controller cases in %s" % (logicbench.project_root() / logicbench.CASES))
    results = []
    try:
        for simulator in logicbench.SIMULATORS:
            group = [case for case in cases if logicbench.simulator_for(case) == simulator]
            if group:
                results += logicbench.simulate(group, os.path.join(folder, "logic", simulator), simulator)
    except logicbench.BenchError as error:
        raise SystemExit("logic bench failed: %s" % error)
    failures, crashed, figures = report(results)
    shifts = sorted(set(figures.get("count_shift", [])))
    print("%d calibrations match txpll.calibration, with the count windows %s cycles before the"
          " controller's own" % (len(figures.get("count_shift", [])), shifts), flush=True)

    # search rule on whole tables
    rule_misses, least_spare = search_rule(logicbench.project_root() / logicbench.CASES / "search_rule.toml")
    failures += rule_misses

    # a case that stopped short leaves figures out, which counts as a failure
    for name, count in EXPECTED_FIGURES.items():
        if len(figures.get(name, [])) != count:
            print("logic bench: %d %s values where %d were expected" % (len(figures.get(name, [])), name, count))
            failures += 1
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % sum(figures.get("reset_unknowns", [999])))
    print("monitor_error_max = %.2f" % max(figures.get("monitor_error", [999.0])))
    print("ssc_lock_losses = %d" % sum(figures.get("ssc_lock_losses", [999])))
    print("ssc_monitor_error_max = %.2f" % max(figures.get("ssc_monitor_error", [999.0])))
    offsets = figures.get("offset_miss", [])
    print("offset_misses = %d" % (sum(offsets) + max(0, EXPECTED_FIGURES["offset_miss"] - len(offsets))))
    trim = figures.get("trim_gain_error_pct", [])
    if trim:
        print("trim_gain_error_max_pct = %.1f" % signed_worst(trim))
    if figures.get("lock_time_us"):
        print("lock_time_max_us = %.2f" % max(figures["lock_time_us"]))
    print("search_spare_min_pct = %.2f" % (100 * least_spare))

    binary = mash_rtl.harness(build=False)
    print("mash_mismatches = %d" % mismatches(binary, folder))
    print("mash_length = %d" % sequence_length(binary))
    if crashed:
        print("logic bench: cases %s crashed" % ", ".join(crashed), file=sys.stderr)
        sys.exit(1)

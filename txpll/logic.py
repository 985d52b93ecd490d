# Logic bench
import os

import numpy as np

from txpll import mash_rtl
from txpll.model.mash import MODULUS, output

EXACT_CASES = ((8, 1), (8, 254), (9, 256), (9, 508), (10, 0))
EXACT_SAMPLES = 10**6
LENGTH_INPUT = 256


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


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is unset: the logic bench runs under signoff")
    binary = mash_rtl.harness(build=False)
    print("mash_mismatches = %d" % mismatches(binary, folder))
    print("mash_length = %d" % sequence_length(binary))


# HK-MASH 1-1-1 reference model
from collections import namedtuple

import numpy as np

WIDTH = 9
MODULUS = 509
FEEDBACK = 2**WIDTH - MODULUS
PIPELINE = 3

Stage = namedtuple("Stage", "carry error")
Mash = namedtuple("Mash", "stages y")


def stage(inputs, feedback=FEEDBACK):
    """Run one error-feedback stage over INPUTS from the zero state.

    Each sample forms s = x + e + feedback * c(n-1), then c = s >> 9 and
    e = s mod 512. With feedback 3 one carry removes 509, and with feedback 0
    the stage is the plain 9-bit accumulator of modulus 512.
    """
    mask = 2**WIDTH - 1
    error = carry = 0

    # Collect the sums in a list and split them after the loop, because storing into numpy
    # arrays one sample at a time took half the time of this loop
    totals = []
    for x in np.asarray(inputs).tolist():
        total = x + error + feedback * carry
        totals.append(total)
        carry = total >> WIDTH
        error = total & mask
    totals = np.array(totals, dtype=np.int64)
    return Stage((totals >> WIDTH).astype(np.int8), (totals & mask).astype(np.int16))


def difference(sequence):
    """Return (1 - z^-1) applied to SEQUENCE, with zero before its start."""
    return np.diff(sequence, prepend=0)


def mash(k, count, feedback=FEEDBACK):
    """Run the three stages for constant input K and combine their carries.

    y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, without the pipeline delay.
    """
    first = stage(np.full(count, k, dtype=np.int64), feedback)
    second = stage(first.error, feedback)
    third = stage(second.error, feedback)
    carries = [part.carry.astype(np.int64) for part in (first, second, third)]
    y = carries[0] + difference(carries[1]) + difference(difference(carries[2]))
    return Mash((first, second, third), y)


def output(k, count):
    """Return y as the modulator's ratio minus N after each falling edge from reset.

    The first PIPELINE values are zero, because stages 2 and 3 each take the
    registered error of the stage before and the output adds registered
    carries only.
    """
    if not 0 <= k < MODULUS:
        raise ValueError("k = %r is outside 0..%d" % (k, MODULUS - 1))
    y = mash(k, max(count - PIPELINE, 0)).y
    return np.concatenate([np.zeros(min(PIPELINE, count), dtype=np.int64), y])

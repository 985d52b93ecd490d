# HK-MASH modulator tests
import functools
import shutil
import subprocess
import time

import numpy as np
import pytest
from scipy import signal

from txpll import mash_rtl
from txpll.model.mash import MODULUS, PIPELINE, mash, output, stage

ROOT = mash_rtl.ROOT

BUILD = ROOT / "build" / "mash"
RTL = ROOT / "rtl" / "txpll_mash.sv"
TESTBENCH = ROOT / "tests" / "mash" / "tb_mash.sv"

LENGTH = MODULUS**3
SAMPLES = 10**6
NAMED_INPUTS = (1, 254, 256, 508)
SWING = (-3, 4)

# Earliest carry of 2 of any k from the zero state, in a search of 2e7 samples each
CARRY_TWO_INPUT = 31
CARRY_TWO_SAMPLE = 215224

SLOPE = 60.0
SLOPE_TOLERANCE = 2.0
SLOPE_BAND = (2e-3, 2e-2)


START = time.monotonic()


def report(message):
    print("[%7.1f s] %s" % (time.monotonic() - START, message), flush=True)


@functools.lru_cache(maxsize=None)
def harness():
    """Verilate the modulator with its C++ harness once per test run."""
    report("verilating %s" % RTL.name)
    return mash_rtl.harness()


@functools.lru_cache(maxsize=None)
def model_output(k):
    return output(k, SAMPLES)


def run_harness(*arguments):
    return mash_rtl.run(harness(), *arguments)


def figures(text, names):
    return mash_rtl.figures(text, names)


def trace(n_int, k_frac, count):
    return mash_rtl.trace(harness(), n_int, k_frac, count)


def period(values):
    """Return the smallest p with values[n + p] == values[n] over the second half."""
    half = len(values) // 2
    for p in range(1, half):
        if np.array_equal(values[half - p:len(values) - p], values[half:]):
            return p
    return None


def first_recurrence(keys, start):
    later = np.nonzero(keys[start + 1:] == keys[start])[0]
    return int(later[0]) + 1 if len(later) else None


def slope(error):
    """Fit the error spectrum's low-frequency slope in dB per decade."""
    frequency, density = signal.welch(error, nperseg=2**14, window="hann")
    band = (frequency >= SLOPE_BAND[0]) & (frequency <= SLOPE_BAND[1])
    return np.polyfit(np.log10(frequency[band]), 10 * np.log10(density[band]), 1)[0]


def test_first_stage_period_every_input():
    report("first stage, k = 1 to 508, over four periods")
    for k in range(1, MODULUS):
        first = stage(np.full(4 * MODULUS, k))

        # Skip the start-up from the zero state, which is not on the cycle
        carry = first.carry[MODULUS:].astype(np.int64)
        error = first.error[MODULUS:]
        assert np.array_equal(carry[MODULUS:], carry[:-MODULUS]), "k = %d: carry period is not 509" % k
        assert np.array_equal(error[MODULUS:], error[:-MODULUS]), "k = %d: error period is not 509" % k

        # Rule out period 1, the only other divisor of the prime 509
        assert carry[:MODULUS].min() != carry[:MODULUS].max(), "k = %d: constant carry" % k
        assert carry[:MODULUS].sum() == k, "k = %d: %d carries in 509 samples" % (k, carry[:MODULUS].sum())
    report("first stage: period 509 and exactly k carries per period for every k")


@pytest.mark.parametrize("x", [1, 2, 127, 254, 256, 381, 507, 508, 511])
def test_stage_period_constant_input(x):
    # Stages 2 and 3 are the same stage, and they see inputs up to 511
    carry = stage(np.full(4 * MODULUS, x)).carry[MODULUS:].astype(np.int64)
    assert np.array_equal(carry[MODULUS:], carry[:-MODULUS])
    assert carry[:MODULUS].sum() == x
    report("stage with constant input %d: period 509, %d carries" % (x, x))


@pytest.mark.parametrize("k", NAMED_INPUTS)
def test_second_stage_period(k):
    count = 2 * MODULUS**2 + 4 * MODULUS
    run = mash(k, count)
    first, second = run.stages[0], run.stages[1]
    keys = (((first.error.astype(np.int64) * 4 + first.carry) * 512 + second.error) * 4
            + second.carry)
    start = 2 * MODULUS
    recurrence = first_recurrence(keys, start)
    report("k = %d: stages 1 and 2 recur after %s samples" % (k, recurrence))
    assert recurrence == MODULUS**2

    # Check that each carry of stage 2 removes exactly 509 over its period
    window = slice(start, start + MODULUS**2)
    carries = int(second.carry[window].astype(np.int64).sum())
    inputs = int(first.error[window].astype(np.int64).sum())
    assert carries * MODULUS == inputs, "k = %d: %d carries for input sum %d" % (k, carries, inputs)


def test_plain_mash_repeats_quickly():
    k = 256
    count = 4096
    plain = mash(k, count, feedback=0)
    second, third = plain.stages[1].carry, plain.stages[2].carry
    keys = np.zeros(count, dtype=np.int64)
    for part in plain.stages:
        keys = keys * 512 + part.error
    keys = ((keys * 2 + second) * 2 + third) * 2 + np.roll(third, 1)
    plain_period = first_recurrence(keys[16:], 0)
    report("plain 9-bit MASH at k = 256: state recurs after %s samples" % plain_period)
    assert plain_period is not None and plain_period <= 16

    hk_period = period(mash(k, count).y)
    report("HK-MASH at k = 256: no output period within %d samples (%s)" % (count // 2, hk_period))
    assert hk_period is None


@pytest.mark.full_length
@pytest.mark.parametrize("k", [1, 256, 508])
def test_full_length_rtl(k):
    report("RTL full-length run at k = %d, up to %d edges" % (k, 2 * LENGTH))
    text = run_harness("period", 8, k, 2 * LENGTH)
    values = figures(text, ["recurred", "period", "y_min", "y_max", "y_sum", "differ_509",
                            "differ_509sq", "carry2_stage1", "carry2_stage2", "carry2_stage3"])
    report("period %d, y %d to %d, sum %d, carries of 2 per stage %d %d %d" % (
        values["period"], values["y_min"], values["y_max"], values["y_sum"],
        values["carry2_stage1"], values["carry2_stage2"], values["carry2_stage3"]))
    assert values["recurred"] == 1, "state did not recur within %d edges" % (2 * LENGTH)
    assert values["period"] == LENGTH
    assert SWING[0] <= values["y_min"] and values["y_max"] <= SWING[1]

    # Check the mean over the whole sequence, exactly k/509
    assert values["y_sum"] == k * MODULUS**2

    # Check that the output never settles into period 509 or 509^2
    assert values["differ_509"] > 0
    assert values["differ_509sq"] > 0


@pytest.mark.parametrize("n_int,k", [(8, 1), (8, 254), (9, 256), (9, 508), (10, 0)])
def test_rtl_matches_model(n_int, k):
    ratio, reset_ratio, _ = trace(n_int, k, SAMPLES)
    expected = n_int + model_output(k)
    mismatch = np.nonzero(ratio != expected)[0]
    report("N = %d, k = %d: %d mismatches in %d edges" % (n_int, k, len(mismatch), SAMPLES))
    assert reset_ratio == 9
    assert len(mismatch) == 0, "first mismatch at edge %d" % mismatch[0]


@pytest.mark.parametrize("k", NAMED_INPUTS)
def test_swing(k):
    y = model_output(k)
    report("k = %d: y from %d to %d over %d samples" % (k, y.min(), y.max(), SAMPLES))
    assert SWING[0] <= y.min() and y.max() <= SWING[1]


def test_carry_of_two():
    k = CARRY_TWO_INPUT
    count = CARRY_TWO_SAMPLE + 1000
    run = mash(k, count)
    third = run.stages[2].carry
    assert third[CARRY_TWO_SAMPLE] == 2, "the model has no carry of 2 at sample %d" % CARRY_TWO_SAMPLE
    assert run.stages[0].carry.max() < 2 and run.stages[1].carry.max() < 2
    assert np.count_nonzero(third == 2) == 1

    # Expect it two edges late, because stage 3 runs two edges behind stage 1
    ratio, _, carries = trace(8, k, count + PIPELINE)
    report("k = %d: carries of 2 in the RTL at (edge, stage) %s" % (k, carries))
    assert carries == [(CARRY_TWO_SAMPLE + 2, 3)]
    mismatch = np.nonzero(ratio - 8 != output(k, count + PIPELINE))[0]
    assert len(mismatch) == 0, "first mismatch at edge %d" % mismatch[0]


@pytest.mark.parametrize("k", [1, 254, 256])
def test_error_spectrum_third_order(k):
    run = mash(k, 2**20)
    carries = [part.carry.astype(np.int64) for part in run.stages]
    third = slope(run.y - k / MODULUS)
    second = slope(carries[0] + np.diff(carries[1], prepend=0) - k / MODULUS)
    report("k = %d: error spectrum %.2f dB/decade, second-order cascade %.2f dB/decade"
           % (k, third, second))
    assert abs(third - SLOPE) <= SLOPE_TOLERANCE

    # Check that the same fit rejects a second-order shape
    assert abs(second - SLOPE) > SLOPE_TOLERANCE
    assert abs(second - 40.0) <= 3.0


def test_integer_mode():
    assert not np.any(output(0, 10000))


def test_icarus_matches_model():
    tool = shutil.which("iverilog")
    assert tool, "iverilog is not on PATH"
    assert shutil.which("vvp"), "vvp is not on PATH"
    folder = BUILD / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    count = 20000
    target = folder / "tb_mash.vvp"
    result = subprocess.run([tool, "-g2012", "-s", "tb_mash", "-P", "tb_mash.N_INT=9",
                             "-P", "tb_mash.K_FRAC=254", "-P", "tb_mash.COUNT=%d" % count,
                             "-o", str(target), str(RTL), str(TESTBENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, "iverilog failed:\n" + result.stdout + result.stderr

    listing = folder / "ratio.txt"
    result = subprocess.run(["vvp", "-n", str(target), "+out=%s" % listing],
                            capture_output=True, text=True)
    assert result.returncode == 0, "vvp failed:\n" + result.stdout + result.stderr
    lines = listing.read_text().split("\n")
    assert lines[0] == "reset 9", "reset line reads %r" % lines[0]
    ratio = np.array([int(line) for line in lines[1:] if line])
    assert len(ratio) == count
    mismatch = np.nonzero(ratio != 9 + output(254, count))[0]
    report("Icarus, N = 9, k = 254: %d mismatches in %d edges" % (len(mismatch), count))
    assert len(mismatch) == 0, "first mismatch at edge %d" % mismatch[0]

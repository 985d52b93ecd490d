# Spread-spectrum profile tests
import functools
import os
import shutil
import subprocess
import time

import numpy as np
import pytest

from txpll import ssc_rtl
from txpll.model import ssc

ROOT = ssc_rtl.ROOT
RTL = ROOT / "rtl" / "txpll_ssc.sv"
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
PERIOD = 2 * ssc.HALF_PERIOD
LEGAL = [(n, k) for n in (8, 9, 10) for k in range(ssc.MODULUS) if n < 10 or k == 0]

# Profile figures at 100 MHz: the apex is 51 x 1587 / 2^24 below W
APEX_PPM = 4824.2
RATE_HZ = 31506.0

# The modulator's own swing of the divider phase is about +-2 output cycles
EXCURSION_LIMIT = 2.5

START = time.monotonic()


def report(message):
    print("[%7.1f s] %s" % (time.monotonic() - START, message), flush=True)


@functools.lru_cache(maxsize=None)
def harness():
    report("verilating %s into the modulator" % RTL.name)
    return ssc_rtl.harness()


def stimulus(n_int, k_frac, count, run_from=40):
    """A write of N and k with its clear on edge 2, and run from RUN_FROM to the end."""
    clear = np.zeros(count, dtype=bool)
    clear[2] = True
    run = np.zeros(count, dtype=bool)
    run[run_from:] = True
    n = np.full(count, ssc.RESET_N)
    k = np.full(count, ssc.RESET_K)
    n[2:], k[2:] = n_int, k_frac
    return clear, run, n, k


def compare(clear, run, n_int, k_frac):
    """Run the RTL and the model on one stimulus; return the model's profile after checking every output."""
    rtl = ssc_rtl.trace(harness(), clear, run, n_int, k_frac)
    model = ssc.profile(clear, run, n_int, k_frac)
    for name in ("n_out", "k_out", "active"):
        mismatch = np.nonzero(getattr(rtl, name) != getattr(model, name))[0]
        assert len(mismatch) == 0, "%s: first mismatch at edge %d" % (name, mismatch[0])
    mismatch = np.nonzero(rtl.ratio != ssc.ratio(model.n_out, model.k_out))[0]
    assert len(mismatch) == 0, "ratio: first mismatch at edge %d" % mismatch[0]
    return model


def divider_phase(n_out, k_out, word, skip=16):
    """Divider phase in output cycles against WORD, which leads the ratio by the modulator's pipeline."""
    ratio = ssc.ratio(n_out, k_out)
    delay = ssc.N_DELAY + 1
    error = ssc.MODULUS * ratio[skip + delay:] - word[skip:len(word) - delay]
    return np.cumsum(error) / ssc.MODULUS


def test_lint():
    report("linting %s" % RTL.name)
    tool = shutil.which("verilator")
    assert tool, "verilator is not on PATH"
    result = subprocess.run([tool, "--lint-only", "-Wall", str(RTL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_synthesis(tmp_path):
    report("synthesising txpll_ssc with no latch and no warning")
    tool = shutil.which("yosys")
    assert tool, "yosys is not on PATH"
    assert os.path.isfile(LIBERTY), "missing Liberty file %s" % LIBERTY
    log = tmp_path / "synth.log"
    script = ("read_liberty -lib {lib}; read_slang {rtl} --top txpll_ssc; synth -flatten -top txpll_ssc;"
              " select -assert-none t:$*dlatch* t:$_DLATCH*; dfflibmap -liberty {lib}; abc -liberty {lib};"
              " opt_clean; select -assert-none t:sky130_fd_sc_hd__dl*; check -assert;"
              " tee -o {stat} stat -liberty {lib}").format(lib=LIBERTY, rtl=RTL, stat=tmp_path / "stat.txt")
    result = subprocess.run([tool, "-q", "-l", str(log), "-p", script], capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    warnings = [line for line in log.read_text().splitlines() if line.startswith("Warning")]
    assert not warnings, "\n".join(warnings)
    area = [line for line in (tmp_path / "stat.txt").read_text().splitlines() if "Chip area" in line]
    report(area[0].strip() if area else "no area line")
    assert area


@pytest.mark.parametrize("n_int,k_frac", [(8, 254), (8, 0), (9, 0), (9, 508), (10, 0)])
def test_rtl_matches_model(n_int, k_frac):
    count = 3 * PERIOD + 400
    model = compare(*stimulus(n_int, k_frac, count))
    report("N = %d, k = %d: RTL and model agree over %d edges, apex %d units"
           % (n_int, k_frac, count, model.offset.max()))
    assert model.position.max() == ssc.HALF_PERIOD


def test_rtl_matches_model_with_stops_and_writes():
    count = 4 * PERIOD
    clear, run, n_int, k_frac = stimulus(9, 100, count)

    # Drop run on the way down and on the way up, then write N = 10 mid-spread
    run[1000:1300] = False
    run[3000:3100] = False
    write = 7000
    clear[write] = True
    n_int[write:], k_frac[write:] = 10, 0
    model = compare(clear, run, n_int, k_frac)
    assert model.offset[write] == 0 and model.n_out[write] == 10 and model.k_out[write] == 0
    report("stops and a write mid-spread: RTL and model agree over %d edges" % count)


def test_spread_in_proportion_to_every_word():
    words = np.array([ssc.word(n, k) for n, k in LEGAL])
    apex = ssc.offset(ssc.HALF_PERIOD, words)
    ppm = ssc.spread_ppm()
    assert abs(ppm - APEX_PPM) < 0.1
    assert abs(ssc.rate_hz(100e6) - RATE_HZ) < 1.0

    # Expect the apex within half a unit of the same share of every word
    assert np.all(np.abs(apex - words * ppm * 1e-6) <= 0.5)
    report("apex %.1f ppm of W at every N and k, %d to %d units (%.0f to %.0f ppm after rounding)"
           % (ppm, apex.min(), apex.max(), (apex / words).min() * 1e6, (apex / words).max() * 1e6))


@pytest.mark.parametrize("n_int,k_frac", [(8, 254), (10, 0)])
def test_word_follows_the_triangle(n_int, k_frac):
    count = 2 * PERIOD + 200
    clear, run, n, k = stimulus(n_int, k_frac, count)
    model = ssc.profile(clear, run, n, k)
    word = ssc.word(n_int, k_frac)
    triangle = model.position * ssc.SCALE * word / 2**ssc.FRACTION_BITS

    # Check the period, the unit steps and the rounding to the triangle
    start = np.nonzero(model.position)[0][0]
    assert np.array_equal(model.position[start:start + PERIOD], model.position[start + PERIOD:start + 2 * PERIOD])
    assert np.all(np.abs(np.diff(model.position)) <= 1)
    assert np.all(np.abs(np.diff(model.offset)) <= 1)
    assert np.all(np.abs(model.offset - triangle) <= 0.5)
    steps = np.abs(np.diff(model.word[start:-ssc.N_DELAY]))
    assert steps.max() == 1
    report("N = %d, k = %d: period %d edges, word steps of one unit, apex %d units"
           % (n_int, k_frac, PERIOD, model.offset.max()))


def test_stop_returns_without_a_step():
    count = 3000
    clear, run, n, k = stimulus(9, 0, count)
    run[800:] = False
    model = ssc.profile(clear, run, n, k)
    top = np.nonzero(model.position[800:] == 0)[0][0] + 800
    assert model.position[799] > 700 and top < 800 + 800
    assert np.all(model.position[top:] == 0) and np.all(model.offset[top:] == 0)
    assert np.all(np.abs(np.diff(model.word[:-ssc.N_DELAY])) <= 1)
    assert not model.active[-1] and model.n_out[-1] == 9 and model.k_out[-1] == 0
    report("run dropped at edge 800: back at the top by edge %d, then held" % top)


@pytest.mark.parametrize("n_int,k_frac", [(9, 0), (8, 3), (10, 0)])
def test_borrow_reaches_the_divider_with_its_carries(n_int, k_frac):
    count = PERIOD + 200
    model = ssc.profile(*stimulus(n_int, k_frac, count))
    assert np.any(model.n_out < n_int), "the profile never borrows from N"
    word = model.word
    aligned = divider_phase(model.n_out, model.k_out, word)

    # Take N with k, as the modulator would see it without the delay, for comparison
    early = np.append(model.n_out[ssc.N_DELAY:], np.full(ssc.N_DELAY, model.n_out[-1]))
    misaligned = divider_phase(early, model.k_out, word)
    report("N = %d, k = %d: divider phase %.2f to %.2f cycles, %.2f to %.2f with N taken at once"
           % (n_int, k_frac, aligned.min(), aligned.max(), misaligned.min(), misaligned.max()))
    assert np.ptp(aligned) <= 2 * EXCURSION_LIMIT
    assert np.ptp(misaligned) > 2 * EXCURSION_LIMIT


def test_model_refuses_bad_inputs():
    clear, run, n, k = stimulus(8, 254, 100)
    with pytest.raises(ValueError):
        ssc.profile(clear, run, n[:-1], k)
    moved = k.copy()
    moved[50] = 3
    with pytest.raises(ValueError):
        ssc.profile(clear, run, n, moved)
    illegal = n.copy()
    illegal[2:] = 10
    with pytest.raises(ValueError):
        ssc.profile(clear, run, illegal, k)
    with pytest.raises(ValueError):
        ssc.profile([], [], [], [])

# Verilated spread-spectrum runs
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from txpll.mash_rtl import HarnessError, figures, run, verilate

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "ssc"
SOURCES = [ROOT / "rtl" / "txpll_ssc.sv", ROOT / "rtl" / "txpll_mash.sv",
           ROOT / "tests" / "ssc" / "txpll_ssc_chain.sv", ROOT / "tests" / "ssc" / "harness.cpp"]
BINARY = BUILD / "obj" / "harness"
RESET = {"reset_n": 9, "reset_k": 0, "reset_ratio": 9}


@dataclass
class Trace:
    """Outputs after each falling edge: the profile's N and k, its busy flag and the modulator's ratio."""

    n_out: np.ndarray
    k_out: np.ndarray
    active: np.ndarray
    ratio: np.ndarray


def harness(build=True):
    """Return the verilated profile and modulator harness, building it first where BUILD is set."""
    if build:
        verilate(SOURCES, "txpll_ssc_chain", BUILD, BINARY)
    if not BINARY.is_file():
        raise HarnessError("no harness binary %s; make rtl builds it" % BINARY)
    return BINARY


def trace(binary, clear, run_request, n_int, k_frac):
    """Drive one value of each input per reference cycle and return the RTL's Trace."""
    columns = [np.asarray(values) for values in (clear, run_request, n_int, k_frac)]
    count = columns[0].size
    if count == 0 or any(column.shape != (count,) for column in columns):
        raise ValueError("inputs must be 1-D arrays of one equal, non-zero length")
    stimulus = np.stack(columns, axis=1).astype(np.int16)
    with tempfile.TemporaryDirectory(prefix="ssc_", dir=_scratch()) as folder:
        inputs, outputs = Path(folder) / "stimulus.bin", Path(folder) / "trace.bin"
        stimulus.tofile(inputs)
        text = run(binary, "trace", inputs, outputs)
        values = figures(text, ["edges"] + list(RESET))
        if values["edges"] != count:
            raise HarnessError("harness ran %d of %d edges" % (values["edges"], count))
        for name, expected in RESET.items():
            if values[name] != expected:
                raise HarnessError("%s reads %d after reset, not %d" % (name, values[name], expected))
        words = np.fromfile(outputs, dtype=np.int16).astype(np.int64)
    if words.size != 4 * count:
        raise HarnessError("trace holds %d words for %d edges" % (words.size, count))
    words = words.reshape(count, 4)
    return Trace(words[:, 0], words[:, 1], words[:, 2], words[:, 3])


def _scratch():
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD

# Verilated modulator runs
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "mash"
RTL = ROOT / "rtl" / "txpll_mash.sv"
HARNESS = ROOT / "tests" / "mash" / "harness.cpp"
BINARY = BUILD / "obj" / "harness"


class HarnessError(RuntimeError):
    pass


def verilate(sources, top, folder, binary, flags=()):
    """Build BINARY from SOURCES with Verilator, its objects in FOLDER, and return it."""
    tool = shutil.which("verilator")
    if tool is None:
        raise HarnessError("verilator is not on PATH")
    Path(folder).mkdir(parents=True, exist_ok=True)
    command = [tool, "--cc", "--exe", "--build", "-j", "1", *flags, "-O3",
               "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2",
               "-Mdir", str(Path(folder) / "obj"), "--top-module", top,
               "-o", Path(binary).name] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise HarnessError("verilator failed:\n" + result.stdout[-3000:] + result.stderr[-3000:])
    return binary


def harness(build=True):
    """Return the verilated harness, building it first where BUILD is set."""
    if build:
        verilate([RTL, HARNESS], "txpll_mash", BUILD, BINARY, ["--public-flat-rw"])
    if not BINARY.is_file():
        raise HarnessError("no harness binary %s" % BINARY)
    return BINARY


def run(binary, *arguments):
    result = subprocess.run([str(binary)] + [str(value) for value in arguments],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise HarnessError("harness failed:\n" + result.stdout + result.stderr)
    return result.stdout


def figures(text, names):
    """Return the named 'name = integer' lines of the harness, each one required."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise HarnessError("harness printed no %s:\n%s" % (", ".join(missing), text))
    return found


def trace(binary, n_int, k_frac, count, folder=BUILD):
    """Return the RTL ratio after each falling edge, its reset value and its carries of 2."""
    path = Path(folder) / ("trace_n%d_k%d.bin" % (n_int, k_frac))
    text = run(binary, "trace", n_int, k_frac, count, path)
    values = figures(text, ["reset_ratio", "edges"])
    if values["edges"] != count:
        raise HarnessError("harness ran %d of %d edges" % (values["edges"], count))
    ratio = np.fromfile(path, dtype=np.uint8).astype(np.int64)
    if len(ratio) != count:
        raise HarnessError("trace holds %d of %d ratios" % (len(ratio), count))
    carries = [tuple(int(word) for word in line.split()[2::2])
               for line in text.splitlines() if line.startswith("carry2 edge")]
    return ratio, values["reset_ratio"], carries

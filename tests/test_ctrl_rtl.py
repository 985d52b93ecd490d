# Controller RTL tests
import re
import shutil
import subprocess
import time

import pytest

from txpll import mash_rtl

ROOT = mash_rtl.ROOT
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "ctrl"
PARTS = ["sync", "gray_count", "regs", "mash", "pre_count", "trim", "lock_detect", "monitor", "ssc", "seq", "ctrl"]
SOURCES = [RTL / ("txpll_%s.sv" % part) for part in PARTS]
TIME_LIMIT_S = 120

# bench, top module, sources, plusargs, checks it must report
CASES = {
    "lock": ("tb_ctrl.sv", "tb_ctrl", SOURCES, ["+scenario=lock"], 17),
    "calfail": ("tb_ctrl.sv", "tb_ctrl", SOURCES, ["+scenario=calfail"], 12),
    "arithmetic": ("tb_arith.sv", "tb_arith", [RTL / "txpll_trim.sv", RTL / "txpll_monitor.sv"], [], 5),
    "search": ("tb_search.sv", "tb_search", [RTL / "txpll_trim.sv", RTL / "txpll_seq.sv"], [], 2),
}

TALLY = re.compile(r"^ctrl [a-z ]+: (\d+) passed, (\d+) failed$", re.MULTILINE)

START = time.monotonic()


def report(message):
    print("[%7.1f s] %s" % (time.monotonic() - START, message), flush=True)


def tool(name):
    path = shutil.which(name)
    assert path, "missing tool: %s" % name
    return path


def tally(text):
    """Return (passed, failed) from a bench's closing line, or fail when it has none."""
    found = TALLY.findall(text)
    assert len(found) == 1, "no single closing tally in the bench output:\n%s" % text
    return tuple(int(value) for value in found[0])


def test_tally_reads_the_closing_line():
    assert tally("ok   a\nctrl smoke: 3 passed, 1 failed\n") == (3, 1)
    with pytest.raises(AssertionError):
        tally("ok   a\nFAIL b\n")
    with pytest.raises(AssertionError):
        tally("ctrl smoke: 3 passed, 0 failed\nctrl smoke: 3 passed, 0 failed\n")


def test_lint():
    report("linting txpll_ctrl")
    result = subprocess.run(
        [tool("verilator"), "--lint-only", "-Wall", "--top-module", "txpll_ctrl", *map(str, SOURCES)],
        capture_output=True, text=True, timeout=TIME_LIMIT_S)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr, result.stderr


@pytest.mark.parametrize("case", sorted(CASES))
def test_bench(case, tmp_path):
    bench, top, sources, plusargs, expected = CASES[case]
    binary = tmp_path / (top + ".vvp")
    report("building %s for %s" % (bench, case))
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(binary), "-s", top, *map(str, sources), str(BENCHES / bench)],
        capture_output=True, text=True, timeout=TIME_LIMIT_S)
    assert build.returncode == 0, build.stdout + build.stderr
    assert "warning" not in (build.stdout + build.stderr).lower(), build.stdout + build.stderr

    report("running %s" % case)
    run = subprocess.run([tool("vvp"), "-n", str(binary), *plusargs],
                         capture_output=True, text=True, timeout=TIME_LIMIT_S)
    print(run.stdout, flush=True)
    assert run.returncode == 0, run.stderr
    passed, failed = tally(run.stdout)
    report("%s: %d passed, %d failed" % (case, passed, failed))
    assert failed == 0, run.stdout
    assert passed == expected, "expected %d checks, the bench ran %d" % (expected, passed)


def test_synthesis(tmp_path):
    report("synthesising txpll_ctrl")
    tool("yosys")
    result = subprocess.run(["sh", str(ROOT / "scripts" / "synth_ctrl.sh"), str(tmp_path)],
                            capture_output=True, text=True, timeout=TIME_LIMIT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = re.search(r"^cells = (\d+)$", result.stdout, re.MULTILINE)
    assert cells, result.stdout
    report("%s cells" % cells.group(1))
    assert int(cells.group(1)) > 0

# Flow report reader
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PLATFORM = "sky130hd"
DESIGN = "txpll_ctrl"
VARIANT = "base"
SAMPLERS = "lock_detect.div_sample."
FLOW_TIMEOUT_S = 9660

SECTION = re.compile(r"^== (setup|hold|ratio|lock_sample|power|area)(?: (\S+))?$")
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
POWER_TOTAL = re.compile(r"^Total(\s+-?\d+\.\d+e[-+]\d+){4}\s+[\d.]+%$")
AREA_ROW = re.compile(r"^(cells|cell_area_um2|core_area_um2) (\d+(?:\.\d+)?)$")
ROUTE_VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")


class ReportError(Exception):
    pass


def project_root():
    return Path(__file__).resolve().parents[1]


def folders(work):
    """The flow's log and report folders for the controller."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return Path(work) / "logs" / tail, Path(work) / "reports" / tail


def sections(text):
    """Split the corner report into its sections, keyed by (kind, corner)."""
    found, key = {}, None
    for line in text.splitlines():
        if line.startswith("=="):
            match = SECTION.match(line.strip())
            if not match:
                raise ReportError("unparsed section title: %r" % line)
            key = (match.group(1), match.group(2))
            if key in found:
                raise ReportError("section %s %s appears twice" % key)
            found[key] = []
        elif key is not None:
            found[key].append(line)
    return found


def group_slacks(lines, title):
    """Slack of each path group from a slack_only report."""
    slacks = {}
    for line in lines:
        text = line.strip()
        if not text or text.startswith("---") or re.match(r"^Group\s+Slack$", text):
            continue
        match = GROUP_ROW.match(text)
        if not match:
            raise ReportError("%s: unparsed line %r" % (title, line))
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise ReportError("%s: no path group" % title)
    return slacks


def path_slack(lines, title, endpoint):
    """Slack of the one path in a report_checks section, which must end at ENDPOINT."""
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError("%s: unparsed line %r" % (title, line))
        value = float(match.group(1))
        if (match.group(2) == "MET") != (value >= 0):
            raise ReportError("%s: slack %g marked %s" % (title, value, match.group(2)))
        slacks.append(value)
    if len(slacks) != 1:
        raise ReportError("%s: %d paths where one was expected" % (title, len(slacks)))
    if not any(line.startswith("Endpoint: " + endpoint) for line in lines):
        raise ReportError("%s: the path does not end at %s" % (title, endpoint))
    return slacks[0]


def power_total(lines, title):
    """Total power in watts from a report_power section."""
    totals = [line for line in lines if line.startswith("Total")]
    if len(totals) != 1:
        raise ReportError("%s: %d total lines where one was expected" % (title, len(totals)))
    if not POWER_TOTAL.match(totals[0].strip()):
        raise ReportError("%s: unparsed line %r" % (title, totals[0]))
    return float(totals[0].split()[4])


def area(lines):
    """Cell count, cell area and core area."""
    values = {}
    for line in lines:
        if not line.strip():
            continue
        match = AREA_ROW.match(line.strip())
        if not match:
            raise ReportError("area: unparsed line %r" % line)
        if match.group(1) in values:
            raise ReportError("area: %s appears twice" % match.group(1))
        values[match.group(1)] = float(match.group(2))
    missing = {"cells", "cell_area_um2", "core_area_um2"} - set(values)
    if missing:
        raise ReportError("area: no %s" % ", ".join(sorted(missing)))
    return values


def corner_figures(text):
    """Figures from the corner report: worst slacks of both corners, the ratio path at slow,
    the lock detector's sample path at both, area and power."""
    found = sections(text)
    figures = {}
    setup, hold, sample, power = {}, {}, {}, {}
    for corner in CORNERS:
        for kind in ("setup", "hold", "ratio", "lock_sample", "power"):
            if (kind, corner) not in found:
                raise ReportError("no %s section for the %s corner" % (kind, corner))
        setup[corner] = min(group_slacks(found[("setup", corner)], "setup " + corner).values())
        hold[corner] = min(group_slacks(found[("hold", corner)], "hold " + corner).values())
        sample[corner] = path_slack(found[("lock_sample", corner)], "lock_sample " + corner, SAMPLERS)
        power[corner] = power_total(found[("power", corner)], "power " + corner)
    ratio = path_slack(found[("ratio", "slow")], "ratio slow", "ratio[")
    if ("area", None) not in found:
        raise ReportError("no area section")
    sizes = area(found[("area", None)])

    figures["setup_slack_ns"] = min(setup.values())
    figures["hold_slack_ns"] = min(hold.values())
    figures["ratio_slack_ns"] = ratio
    figures["lock_sample_slack_ns"] = min(sample.values())
    for corner in CORNERS:
        figures["setup_slack_%s_ns" % corner] = setup[corner]
        figures["hold_slack_%s_ns" % corner] = hold[corner]
        figures["lock_sample_slack_%s_ns" % corner] = sample[corner]
    figures["area_um2"] = sizes["cell_area_um2"]
    figures["core_area_um2"] = sizes["core_area_um2"]
    figures["cells"] = int(sizes["cells"])
    figures["logic_power_mw"] = 1e3 * max(power.values())
    for corner in CORNERS:
        figures["logic_power_%s_mw" % corner] = 1e3 * power[corner]
    return figures


def route_violations(text):
    """Violations left by the detailed router's last pass."""
    counts = [int(match.group(1)) for match in map(ROUTE_VIOLATIONS.search, text.splitlines()) if match]
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    return counts[-1]


def read(work):
    """Every figure of a finished flow run in WORK."""
    logs, reports = folders(work)
    paths = {"route": logs / "5_2_route.log", "final": logs / "6_report.log", "corners": reports / "6_corners.rpt"}
    for name, path in paths.items():
        if not path.is_file():
            raise ReportError("missing %s report: %s" % (name, path))
    figures = {"route_violations": route_violations(paths["route"].read_text())}
    figures.update(corner_figures(paths["corners"].read_text()))
    return figures


def run(work):
    """Run the stock flow through scripts/flow_ctrl.sh into WORK; return its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["sh", str(project_root() / "scripts" / "flow_ctrl.sh"), str(work)],
                                timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReportError("the flow did not finish within %d s" % FLOW_TIMEOUT_S)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if result.returncode != 0:
        raise ReportError("the flow exited with status %d after %.1f CPU-s" % (result.returncode, cpu))
    return cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run or read the controller's OpenROAD flow")
    parser.add_argument("work", nargs="?", help="flow folder (default: $SIGNOFF_DIR/flow, else build/flow)")
    parser.add_argument("--read", action="store_true", help="read a finished run without running the flow")
    args = parser.parse_args(argv)
    work = args.work
    if work is None:
        base = os.environ.get("SIGNOFF_DIR")
        work = Path(base) / "flow" if base else project_root() / "build" / "flow"
    try:
        if not args.read:
            cpu = run(work)
            print("flow finished in %.1f CPU-s" % cpu, flush=True)
            print("flow_cpu_s = %.1f" % cpu, flush=True)
        figures = read(work)
    except ReportError as error:
        print("flow: %s" % error, file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4f" % value), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Bench CPU report
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.M)
RUN_LIMIT_S = 25 * 60


def bench_times(folder):
    """(bench, run, CPU seconds or None) for every command log under FOLDER/spec."""
    rows = []
    for log in sorted(Path(folder).glob("spec/**/command.log")):
        parts = log.relative_to(Path(folder) / "spec").parts[:-1]
        found = FIGURE.findall(log.read_text(errors="replace"))
        rows.append((parts[0], "/".join(parts[1:]) or "-", float(found[-1]) if found else None))
    return rows


def shell_times(text):
    """CPU seconds of a shell's children from the output of its times builtin (user + system)."""
    lines = text.strip().splitlines()
    if len(lines) != 2:
        raise ValueError("times output needs two lines, got %d" % len(lines))
    total = 0.0
    for field in lines[1].split():
        match = re.fullmatch(r"(\d+)m([0-9.]+)s", field)
        if not match:
            raise ValueError("unreadable times field %r" % field)
        total += 60 * int(match.group(1)) + float(match.group(2))
    return total


def main(folders, whole_cpu_s=None):
    if isinstance(folders, (str, Path)):
        folders = [folders]
    total = 0.0
    over = []
    print("%-12s %-24s %10s" % ("bench", "run", "CPU min"))
    for folder in folders:
        rows = bench_times(folder)
        if not rows:
            print("cpu report: no bench logs under %s/spec" % folder)
            return 1
        for bench, run, cpu in rows:
            if cpu is None:
                print("%-12s %-24s %10s" % (bench, run, "no figure"))
                continue
            total += cpu
            print("%-12s %-24s %10.1f" % (bench, run, cpu / 60))
            if cpu > RUN_LIMIT_S:
                over.append("%s %s" % (bench, run))
    print("%-37s %10.1f" % ("benches of the main runs", total / 60))
    if whole_cpu_s is not None:
        print("%-37s %10.1f" % ("whole sign-off, faults included", whole_cpu_s / 60))
    for name in over:
        print("cpu report: %s took over %d CPU-minutes" % (name, RUN_LIMIT_S // 60))
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="CPU time of every bench run of one or more sign-off runs")
    parser.add_argument("folders", nargs="+", help="sign-off output folders (build/signoff/NAME)")
    parser.add_argument("--times", help="output of the shell's times builtin after the whole sign-off")
    args = parser.parse_args()
    whole = shell_times(Path(args.times).read_text()) if args.times else None
    sys.exit(main(args.folders, whole))

# Bench CPU report
import argparse
import re
import sys
from pathlib import Path

from txpll import hostfactor

FIGURE = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.M)

# Machines of this kind run up to SLOW_HOST times slower than the budget host
SLOW_HOST = 1.73
RUN_LIMIT_S = 25 * 60
WHOLE_LIMIT_S = 180 * 60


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


def slow_host(cpu_s, factor):
    """CPU seconds that a run of CPU_S here takes on the slowest host of the kind."""
    return cpu_s / factor * SLOW_HOST


def main(folders, whole_cpu_s=None, factor=1.0):
    if isinstance(folders, (str, Path)):
        folders = [folders]
    if not factor > 0:
        print("cpu report: host factor %r is not positive" % (factor,))
        return 1
    total = 0.0
    over = []
    print("%-12s %-24s %10s %10s" % ("bench", "run", "CPU min", "slow host"))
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
            print("%-12s %-24s %10.1f %10.1f" % (bench, run, cpu / 60, slow_host(cpu, factor) / 60))
            if slow_host(cpu, factor) > RUN_LIMIT_S:
                over.append("%s %s" % (bench, run))
    print("%-37s %10.1f %10.1f" % ("benches of the main runs", total / 60, slow_host(total, factor) / 60))
    if whole_cpu_s is not None:
        print("%-37s %10.1f %10.1f" % ("whole sign-off, faults included", whole_cpu_s / 60,
                                       slow_host(whole_cpu_s, factor) / 60))
    print("slow host: %.2f times the budget host, this host %.2f times it" % (SLOW_HOST, factor))
    for name in over:
        print("cpu report: %s would take over %d CPU-minutes on the slow host" % (name, RUN_LIMIT_S // 60))
    if whole_cpu_s is not None and slow_host(whole_cpu_s, factor) > WHOLE_LIMIT_S:
        print("cpu report: the whole sign-off would take over %d CPU-minutes on the slow host"
              % (WHOLE_LIMIT_S // 60))
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="CPU time of every bench run of one or more sign-off runs")
    parser.add_argument("folders", nargs="+", help="sign-off output folders (build/signoff/NAME)")
    parser.add_argument("--times", help="output of the shell's times builtin after the whole sign-off")
    parser.add_argument("--host-folder", help="run folder of the host speed reference (default: no reference run)")
    args = parser.parse_args()
    whole = shell_times(Path(args.times).read_text()) if args.times else None
    factor = 1.0
    if args.host_folder:
        reference = hostfactor.measure(args.host_folder)
        factor = hostfactor.factor(reference)
        print("host factor %.2f: the reference run took %.1f CPU-s here against %.1f on the budget host"
              % (factor, reference, hostfactor.BUDGET_HOST_CPU_S))
    sys.exit(main(args.folders, whole, factor))

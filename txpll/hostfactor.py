# Host speed reference
import argparse
import math
import os
import sys
import tempfile
from pathlib import Path

from txpll import ngspice

# CPU-s of the reference run on the host that set the CPU budget, the mean of two clean-clone CI
# runs there (18.9 and 17.0), each run alone after the sign-off as CI runs it
BUDGET_HOST_CPU_S = 18.0
STAGES = 11
STOP_S = 80e-9
STEP_S = 1e-12
CPU_LIMIT_S = 240
PERIOD_RANGE_S = (0.3e-9, 0.7e-9)


class HostError(RuntimeError):
    pass


def reference_deck(pdk_root=None):
    """Eleven-stage inverter ring of the kit's core devices at tt, at a fixed step."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise HostError("missing model library %s" % library)
    lines = ["* host speed reference ring",
             ".lib %s tt" % library,
             ".subckt inv in out vdd",
             "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
             "xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             ".ends",
             "vdd vdd 0 1.8"]
    for stage in range(STAGES):
        lines.append("x%d n%d n%d vdd inv" % (stage + 1, stage + 1, (stage + 1) % STAGES + 1))
    lines += [".ic v(n1)=0",
              ".options method=trap",
              ".tran %g %g 0 %g" % (STEP_S, STOP_S, STEP_S),
              ".control",
              "run",
              "meas tran period trig v(n1) val=0.9 rise=5 targ v(n1) val=0.9 rise=6",
              "print period",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def measure(folder):
    """CPU seconds of one reference run in FOLDER, after checking that the ring ran."""
    before = ngspice.cpu_seconds()
    log = ngspice.run(reference_deck(), folder, "host_reference", cpu_limit_s=CPU_LIMIT_S)
    cpu = ngspice.cpu_seconds() - before
    period = ngspice.values(log).get("period")
    if period is None or not PERIOD_RANGE_S[0] < period < PERIOD_RANGE_S[1]:
        raise HostError("reference ring period %r s lies outside %g..%g s" % ((period,) + PERIOD_RANGE_S))
    return cpu


def factor(cpu_s, budget_cpu_s=BUDGET_HOST_CPU_S):
    """This host's CPU time over the budget host's for the same run; above 1 is slower."""
    if not (isinstance(cpu_s, (int, float)) and math.isfinite(cpu_s) and cpu_s > 0):
        raise HostError("reference CPU time %r is not a positive number" % (cpu_s,))
    return cpu_s / budget_cpu_s


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="CPU time of the host speed reference run")
    parser.add_argument("--folder", help="run folder (default: a temporary one)")
    args = parser.parse_args()
    folder = args.folder or tempfile.mkdtemp(prefix="host_reference")
    cpu = measure(folder)
    print("host reference run: %.2f CPU-s, host factor %.2f" % (cpu, factor(cpu)))
    sys.exit(0)

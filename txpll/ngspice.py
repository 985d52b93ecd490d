# ngspice runs for the benches
import math
import os
import re
import resource
import select
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = "{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice prints these for problems that leave a run unusable
FATAL = re.compile(r"(^|\s)(error|fatal|singular matrix|timestep too small|"
                   r"no such vector|not found|could not find|aborted)", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """Return the header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError("missing %s" % path)
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def corner():
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "seed": os.environ.get("SIGNOFF_SEED") or "",
    }


def stdcells():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(STDCELLS.format(pdk=pdk))
    if not path.is_file():
        raise SimulationError("missing standard-cell netlist %s" % path)
    return path


def deck_head(title, header, netlist):
    """Title and includes of a deck that runs the divider or the core: models, cells, divider, kit cells."""
    return [title,
            ".include %s" % header,
            ".include %s" % netlist,
            ".include %s" % (ROOT / "spice" / "txpll_div.spice"),
            ".include %s" % stdcells()]


def run(deck, folder, name, cpu_limit_s):
    """Write DECK to FOLDER/NAME.sp, run ngspice in batch mode and return its output.

    CPU_LIMIT_S bounds the run's own CPU time, so a stuck operating point or a
    step-size collapse fails the bench within that time rather than at the
    sign-off's time-out. The wall-clock limit is three times as long, for a
    loaded machine. The run fails on a non-zero exit, on any error line and on
    a measure that did not complete, because a failed measure keeps an old value.
    """
    if not cpu_limit_s > 0:
        raise SimulationError("%s: CPU limit %r s must be positive" % (name, cpu_limit_s))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".sp")
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    limit = int(math.ceil(cpu_limit_s))

    def bound():
        resource.setrlimit(resource.RLIMIT_CPU, (limit, limit + 5))

    before = cpu_seconds()
    print("ngspice %s: started, CPU limit %d s" % (name, limit), file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, preexec_fn=bound, timeout=3 * limit + 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError("%s: no result within %d s of wall-clock time" % (name, error.timeout))
    cpu = cpu_seconds() - before
    print("ngspice %s: finished in %.1f CPU-s" % (name, cpu), file=sys.stderr, flush=True)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    if result.returncode == -signal.SIGXCPU or (result.returncode == -signal.SIGKILL and cpu >= limit):
        raise SimulationError("%s: stopped at its CPU limit of %d s" % (name, limit))
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d\n%s" % (name, result.returncode, tail(log)))
    bad = [line for line in log.splitlines() if FATAL.search(line) and not benign(line)]
    if bad:
        raise SimulationError("%s: %s" % (name, "; ".join(bad[:5])))
    if "failed" in log.lower() and "meas" in log.lower():
        failed = [line for line in log.splitlines() if "failed" in line.lower()]
        raise SimulationError("%s: measure failed: %s" % (name, "; ".join(failed[:5])))
    return log


class Interactive:
    """One ngspice process that reads DECK once and then runs each group of commands it is sent.

    Runs of one circuit that differ only in their sources save the start-up of a process each
    (reading the models and cells, about 0.7 CPU-s). CPU_LIMIT_S bounds the whole interactive run's CPU
    time, and each group must answer within three times that of wall-clock time. The output of
    every group goes to FOLDER/NAME.log and is refused on an error line, as in run.
    """

    def __init__(self, deck, folder, name, cpu_limit_s):
        if not cpu_limit_s > 0:
            raise SimulationError("%s: CPU limit %r s must be positive" % (name, cpu_limit_s))
        self.folder, self.name = Path(folder), name
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / (name + ".sp")
        path.write_text(deck)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        self.limit = int(math.ceil(cpu_limit_s))
        self.groups = 0
        self.log = []
        self.pending = b""

        def bound():
            resource.setrlimit(resource.RLIMIT_CPU, (self.limit, self.limit + 5))

        print("ngspice %s: interactive run started, CPU limit %d s" % (name, self.limit), file=sys.stderr, flush=True)
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, preexec_fn=bound)
        self.send([], "deck read")

    def send(self, commands, label):
        """Run COMMANDS and return their output once ngspice echoes the group's end marker."""
        self.groups += 1
        marker = "%s_group_%d_done" % (self.name, self.groups)
        before = self.cpu()
        try:
            self.process.stdin.write(("\n".join(list(commands) + ["echo " + marker]) + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            self.fail(label)
        lines = []
        deadline = time.monotonic() + 3 * self.limit + 60
        while marker not in lines:
            remaining = deadline - time.monotonic()
            if remaining <= 0:
                self.process.kill()
                self.process.wait()
                self.write_log(lines)
                raise SimulationError("%s: %s gave no result within %d s of wall-clock time"
                                      % (self.name, label, 3 * self.limit + 60))
            ready, _, _ = select.select([self.process.stdout], [], [], remaining)
            if not ready:
                continue
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.write_log(lines)
                self.fail(label)
            *done, self.pending = (self.pending + chunk).split(b"\n")
            lines += [line.decode(errors="replace").strip() for line in done]
        output = lines[:lines.index(marker)]
        self.write_log(output)
        print("ngspice %s: %s in %.1f CPU-s" % (self.name, label, self.cpu() - before), file=sys.stderr, flush=True)
        bad = [line for line in output if FATAL.search(line) and not benign(line)]
        if bad:
            raise SimulationError("%s: %s: %s" % (self.name, label, "; ".join(bad[:5])))
        return "\n".join(output)

    def cpu(self):
        """CPU time of the running process, from /proc."""
        try:
            fields = (Path("/proc") / str(self.process.pid) / "stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return 0.0
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def write_log(self, lines):
        self.log += lines
        (self.folder / (self.name + ".log")).write_text("\n".join(self.log) + "\n")

    def fail(self, label):
        """Raise for a process that ended while a group was under way."""
        code = self.process.wait()
        if code == -signal.SIGXCPU or code == -signal.SIGKILL:
            raise SimulationError("%s: stopped at its CPU limit of %d s during %s" % (self.name, self.limit, label))
        raise SimulationError("%s: ngspice ended with exit %d during %s\n%s" % (self.name, code, label,
                                                                               "\n".join(self.log[-20:])))

    def close(self):
        """End the process and wait for it, so its CPU time counts among this process's children."""
        if self.process.poll() is None:
            self.process.stdin.close()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.process.stdout.close()


def cpu_seconds():
    """User and system CPU time of every finished child of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_cpu_time():
    """Print the CPU time of this bench run, its own and its children's, as the figure cpu_s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    print("cpu_s = %.1f" % (own.ru_utime + own.ru_stime + cpu_seconds()), flush=True)


def benign(line):
    lower = line.lower()
    return ("warning" in lower and "error" not in lower) or "errors: 0" in lower


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def values(log):
    """Return every 'name = number' line of an ngspice log as a dict."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path, names):
    """Read a wrdata file of len(NAMES) vectors against one time axis."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError("missing waveform %s" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError("%s: %d columns for %d vectors" % (path, data.shape[1], len(names)))
    if data.shape[0] < 2:
        raise SimulationError("%s: no samples" % path)
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves

# Controller bench around the analog model
import json
import math
import os
import random
import shutil
import subprocess
import tempfile
import time
import tomllib
import traceback
from pathlib import Path

import cocotb
from cocotb._base_triggers import Trigger
from cocotb._gpi_triggers import GPITrigger
from cocotb.handle import Immediate
from cocotb.simulator import get_precision, register_timed_callback
from cocotb.triggers import Timer

from txpll import calibration
from txpll.analog_model import PRESCALE, AnalogModel, ModelError, TuningCurve, gain_bands, synthetic_blocks
from txpll.model import ssc as ssc_model
from txpll.model.blocks import BlockData

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = Path("tests") / "logic" / "tb_ctrl.sv"
RTL = Path("rtl")
CASES = Path("tests") / "cases" / "logic"
SIMULATORS = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator", "make")}
FOUR_STATE_KINDS = ("reset",)
VERILATOR_RUNTIME = ("verilated", "verilated_vpi", "verilated_timing", "verilated_threads")
PLAN_VARIABLE = "TXPLL_LOGIC_PLAN"

MODULUS = calibration.MODULUS
PERIOD_FS = 10_000_000
FIRST_EDGE_FS = 5_000_000
SAMPLE_FS = 1_000
LOCK_BUDGET_S = 20e-6
LOCK_HOLD = 2000
MONITOR_CYCLES = 131072
MONITOR_UNIT = 8192
RATE_EDGES = 10 * MODULUS
RATE_TOLERANCE = 4
NOMINAL_GAIN = 40e-6 * 400e6 / 9
NOMINAL_R1 = 7.5e3
GAIN_BUDGET = 0.20
SEARCH_SETTLE = 30
SEARCH_COUNT = calibration.SEARCH_CYCLES
TRIM_COUNT = calibration.TRIM_CYCLES
COUNT_SHIFTS = (3, 2, 4, 1, 5)
TRACE_FIELDS = ("cycle", "en", "cal", "band", "icp", "lock", "vctrl", "frequency")

# Status word of tests/logic/tb_ctrl.sv: en, band, icp, cal, lock, mon_pass, mon_fail, cal_fail, cfg_err
CODE_MASK = (1 << calibration.CODE_BITS) - 1
CAL_SHIFT = 4 + calibration.CODE_BITS
OUTPUTS = ("en", "band", "icp", "cal", "ratio", "lock", "mon_pass", "mon_fail",
           "mon_count", "cal_fail", "cfg_err")


class BenchError(RuntimeError):
    pass


def valid_ratio(n, k):
    return 8 <= n <= 10 and 0 <= k < MODULUS and MODULUS * n + k <= 10 * MODULUS


def monitor_target(n, k):
    return MONITOR_UNIT * (n + k / MODULUS)


def half_periods(ring_cycles):
    """Half periods of pre_clk in RING_CYCLES of the ring."""
    return ring_cycles / (PRESCALE // 2)


class Case:
    """Checks and figures of one case."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.crashed = None

    def check(self, label, ok, detail=""):
        self.checks.append({"label": label, "ok": bool(ok), "detail": detail})
        if not ok:
            print("FAIL %s: %s %s" % (self.name, label, detail), flush=True)

    def add(self, name, value):
        self.figures.setdefault(name, []).append(value)

    def summary(self):
        return {"name": self.name, "checks": self.checks, "figures": self.figures,
                "crashed": self.crashed}


# cocotb's set actions
DEPOSIT, IMMEDIATE = 0, 3


class Port:
    """Direct reads and writes of one signal.

    These go through the simulator handle under cocotb's value objects, which
    cost more than the rest of the bench's own work each cycle. The handle
    belongs to cocotb's internals, so requirements.txt pins cocotb.
    """

    __slots__ = ("handle", "action")

    def __init__(self, signal, action):
        self.handle = signal._handle
        self.action = action

    def read(self):
        """The value as an integer; ValueError for an unknown bit."""
        return int(self.handle.get_signal_val_binstr(), 2)

    def write(self, value):
        self.handle.set_signal_val_int(self.action, value)

    def write_real(self, value):
        self.handle.set_signal_val_real(self.action, value)


class Cycles(GPITrigger):
    """A run of reference cycles, stepped from the simulator's timer callbacks.

    A cocotb Timer at every wake-up costs more than the bench's own work in a
    cycle, so the run registers its callbacks with the simulator directly and
    wakes the case that awaits it only at its end. GPITrigger is cocotb's own
    base for such triggers, which requirements.txt pins with cocotb.
    """

    def __init__(self, bench, cycles, until):
        super().__init__()
        self.bench = bench
        self.left = cycles
        self.until = until
        self.wakes = None
        self.found = None
        self.error = None

    def _prime(self):
        if not self.advance():
            Trigger._react(self)

    def _unprime(self):
        if self._cbhdl is not None:
            self._cbhdl.deregister()
            self._cbhdl = None

    def wake(self):
        self._cbhdl = None
        if not self.advance():
            self._react()

    def advance(self):
        """Step to the next wake-up and register it; False once the run has ended."""
        bench = self.bench
        try:
            while True:
                if self.wakes is None:
                    if self.left == 0:
                        return False
                    self.wakes = bench.cycle_wakes()
                try:
                    until = next(self.wakes)
                except StopIteration:
                    self.wakes = None
                    self.left -= 1
                    if self.until is not None and self.until(bench):
                        self.found = bench.cycle
                        return False
                    continue
                self._cbhdl = register_timed_callback(bench.delay_to(until), self.wake)
                return True
        except Exception as error:
            self.error = error
            return False


class Bench:
    """The controller in a simulator with the analog model closing its loops.

    Each reference cycle the bench reads the controller's outputs, steps the
    model through the cycle and drives every divider edge at the time the
    model gives, with the ratio that the controller shows at that instant.
    """

    def __init__(self, dut):
        self.dut = dut

        # Verilator applies a deposit only after it has evaluated the time
        # step, so a write made on a reference edge would miss that edge, where
        # Icarus takes it first. Immediate writes give Verilator Icarus's order.
        self.immediate = dut is not None and cocotb.SIM_NAME.lower().startswith("verilator")
        if dut is not None:
            action = IMMEDIATE if self.immediate else DEPOSIT
            self.status_port = Port(dut.status, action)
            self.ratio_port = Port(dut.ratio, action)
            self.toggle_port = Port(dut.div_toggle, action)
            self.prescaler_port = Port(dut.pre_to, action)
            self.edges_port = Port(dut.pre_edges, action)
        self.cycle = 0
        self.now = 0
        self.toggle = 0
        self.model = None
        self.n, self.k = 9, 0
        self.status = 0
        self.unknown_status = 0
        self.scale = 1.0
        self.hidden_edges = 0
        self.taken = []
        self.keep_ratios = False
        self.pre_offset = 0.0
        self.fast = False
        self.pre_written = 0.0
        self.edges = {}
        self.dwells = []
        self.releases = []
        self.calibrations = []
        self.last_cal = None
        self.trace = None
        self.enabled_at = None
        self.lock_rises = 0
        self.lock_falls = 0
        self.edge_span = None
        self.div_delay_ns = 0.0
        self.lock_log = None

    # Status fields

    @property
    def en(self):
        return self.status & 1

    @property
    def band(self):
        return (self.status >> 1) & 7

    @property
    def icp(self):
        return (self.status >> 4) & CODE_MASK

    @property
    def cal(self):
        return (self.status >> CAL_SHIFT) & 3

    @property
    def lock(self):
        return (self.status >> (CAL_SHIFT + 2)) & 1

    @property
    def mon_pass(self):
        return (self.status >> (CAL_SHIFT + 3)) & 1

    @property
    def mon_fail(self):
        return (self.status >> (CAL_SHIFT + 4)) & 1

    @property
    def cal_fail(self):
        return (self.status >> (CAL_SHIFT + 5)) & 1

    @property
    def cfg_err(self):
        return (self.status >> (CAL_SHIFT + 6)) & 1

    def mon_count(self):
        return int(self.dut.mon_count.value)

    def put(self, signal, value):
        signal.value = Immediate(value) if self.immediate else value

    # Time

    async def wait_fs(self, until):
        await Timer(self.delay_to(until))

    async def start(self):
        self.cycle = 0
        self.fast = False

    def time_s(self, cycle):
        return cycle * PERIOD_FS * 1e-15

    # One reference cycle

    def sample(self):
        """Read the controller's outputs and pass them to the model."""
        model = self.model
        was_locked = self.lock
        try:
            self.status = self.status_port.read()
        except ValueError:
            self.unknown_status += 1
            self.status = 0
        if self.lock and not was_locked:
            self.lock_rises += 1
        elif was_locked and not self.lock:
            self.lock_falls += 1
        if model.phase != self.pre_written:
            self.pre_written = model.phase
            self.prescaler_port.write_real(self.pre_offset + half_periods(model.phase))
        en = self.status & 1
        cal = (self.status >> CAL_SHIFT) & 3
        model.set_controls(en, cal, (self.status >> 1) & 7, (self.status >> 4) & CODE_MASK)
        if en:
            self.observe(cal)
        self.fast = bool(en) and cal == 0

    def cycle_wakes(self):
        """One reference cycle, from its rising edge to the next, yielding each time to wake at in fs.

        While calibrating, the outputs are read 1 ps after the rising edge, so
        that the prescaler's edge count is taken at the edge. With the filter
        released they are read at the first divider edge of the cycle instead,
        which saves a wake-up a cycle and delays a change of the analog inputs
        by less than one cycle.
        """
        model = self.model
        base = FIRST_EDGE_FS + self.cycle * PERIOD_FS
        sampled = not self.fast
        if sampled:
            yield base + SAMPLE_FS
            self.sample()
        model.reference_edge()

        while True:
            edge = model.next_divider_edge()
            if edge is None:
                break
            yield base + max(int(round(edge * 1e15)), SAMPLE_FS)
            if not sampled:
                self.sample()
                sampled = True
                if not model.running:
                    continue
            if self.edge_span is not None and self.lock:
                self.note_edge(edge)
            ratio = self.ratio_port.read()
            visible = self.hidden_edges == 0
            if not visible:
                self.hidden_edges -= 1
            model.divider_edge(ratio, self.scale, visible)
            if visible:
                self.toggle ^= 1
                self.toggle_port.write(self.toggle)
            if self.keep_ratios:
                self.taken.append(ratio)
        if not sampled:
            yield base + PERIOD_FS - SAMPLE_FS
            self.sample()
        frequency = model.end_cycle()
        if self.lock_log is not None:
            self.lock_log.append(self.lock)
        self.cycle += 1
        if self.trace is not None:
            self.trace.append((self.cycle, self.en, self.cal, self.band, self.icp, self.lock,
                               model.vctrl, frequency))

    def note_edge(self, edge):
        """Widen the span of divider edges about the reference's rising edge, in seconds."""
        offset = edge if edge < 0.5 * PERIOD_FS * 1e-15 else edge - PERIOD_FS * 1e-15
        early, late = self.edge_span
        self.edge_span = (min(early, offset), max(late, offset))

    def delay_to(self, until):
        """Steps from now to UNTIL fs, at least one, and move now there."""
        delay = max(until - self.now, 1)
        self.now += delay
        return delay

    async def run(self, cycles, until=None):
        """Step up to CYCLES cycles; with UNTIL, return the cycle at which it first holds, else None."""
        if cycles <= 0:
            return None
        cycles = Cycles(self, cycles, until)
        await cycles
        if cycles.error is not None:
            raise cycles.error
        return cycles.found

    async def step(self):
        await self.run(1)

    # Inputs

    async def write_spread(self, on):
        dut = self.dut
        self.put(dut.ssc_on, int(on))
        self.put(dut.ssc_wr, 1)
        await self.step()
        self.put(dut.ssc_wr, 0)

    async def write(self, n, k):
        dut = self.dut
        self.put(dut.wr_n, n)
        self.put(dut.wr_k, k)
        self.put(dut.wr_en, 1)
        await self.step()
        self.put(dut.wr_en, 0)
        if valid_ratio(n, k):
            self.n, self.k = n, k

    def set_enable(self, value):
        self.put(self.dut.enable, value)

    async def reset(self, blocks, cycles=4):
        """Assert rst_n with the analog model rebuilt from BLOCKS, then release it."""
        dut = self.dut
        self.put(dut.enable, 0)
        self.put(dut.wr_en, 0)
        self.put(dut.ssc_wr, 0)
        self.put(dut.rst_n, 0)
        self.new_model(blocks)
        self.scale = 1.0
        self.hidden_edges = 0
        self.n, self.k = 9, 0
        self.edges, self.dwells, self.releases, self.calibrations = {}, [], [], []
        self.last_cal = None
        self.edge_span = None
        self.put(dut.div_delay, self.div_delay_ns)
        await self.run(cycles)
        self.put(dut.rst_n, 1)
        await self.run(4)

    def new_model(self, blocks):
        """Start the analog model again, keeping the prescaler's phase where it stands."""
        if self.model is not None:
            self.pre_offset += half_periods(self.model.phase)
        self.model = AnalogModel(blocks)
        self.pre_written = 0.0

    def set_phase(self, phase):
        """Place the first divider edge and the first prescaler edge for a start phase in 0..1."""
        self.model.start_offset = 1.0 + 8.0 * phase
        self.pre_offset = math.floor(self.pre_offset) + 1.0 + phase

    # Calibration record

    def observe(self, cal):
        """Log each cycle's calibration state and prescaler edges, and check each release."""
        if cal != 0:
            self.edges[self.cycle] = self.edges_port.read()
        state = (cal, (self.status >> 1) & 7)
        if not self.dwells or self.dwells[-1][1:] != state:
            self.dwells.append((self.cycle,) + state)
        if cal == 0 and self.last_cal not in (None, 0):
            self.releases.append(self.cycle)
            self.calibrations.append(self.compare_calibration())
        self.last_cal = cal

    def band_at(self, cycle):
        band = None
        for start, cal, value in self.dwells:
            if start > cycle:
                break
            band = value
        return band

    def window_count(self, start, length, shift):
        try:
            return self.edges[start + length - shift] - self.edges[start - shift]
        except KeyError:
            return None

    def compare_calibration(self):
        """Band and code that txpll.calibration gives for the counts of this calibration."""
        low = [start for start, cal, _ in self.dwells if cal == 1]
        high = [start for start, cal, _ in self.dwells if cal == 3]
        record = {"cycle": self.cycle, "band": self.band, "icp": self.icp, "n": self.n, "k": self.k,
                  "match": False, "shift": None}
        if not low or not high or high[-1] < low[-1]:
            record["detail"] = "no trim windows before release"
            return record
        low_start, high_start = low[-1], high[-1]
        for shift in COUNT_SHIFTS:
            windows = [low_start - SEARCH_COUNT - i * (SEARCH_SETTLE + SEARCH_COUNT) for i in range(4)][::-1]
            for used in (windows, windows[1:]):
                order = [(self.band_at(start), self.window_count(start, SEARCH_COUNT, shift)) for start in used]
                if any(count is None for _, count in order):
                    continue
                queue = list(order)

                def count(band):
                    if not queue or queue[0][0] != band:
                        raise LookupError
                    return queue.pop(0)[1]

                try:
                    band, _ = calibration.band_search(count, self.n, self.k)
                except LookupError:
                    continue
                if queue:
                    continue
                low_count = self.window_count(low_start + SEARCH_SETTLE, TRIM_COUNT, shift)
                high_count = self.window_count(high_start + SEARCH_SETTLE, TRIM_COUNT, shift)
                if low_count is None or high_count is None:
                    continue
                code = calibration.trim_code(high_count - low_count, self.n, self.k)
                record.update(python_band=band, python_icp=code, counts=order,
                              delta=high_count - low_count)
                if band == self.band and code == self.icp:
                    record.update(match=True, shift=shift)
                    return record
        record.setdefault("detail", "no count alignment gives the RTL's band and code")
        return record

    def check_calibrations(self, case):
        for record in self.calibrations:
            if record["match"]:
                case.add("count_shift", record["shift"])
            case.check("calibration at cycle %d matches txpll.calibration" % record["cycle"], record["match"],
                       "RTL band %d code %d; %s" % (record["band"], record["icp"],
                                                    {key: record.get(key) for key in
                                                     ("python_band", "python_icp", "delta", "detail")}))
        self.calibrations = []

    # Measurements

    async def measure_rate(self, case, label, edges=RATE_EDGES):
        """Compare the sum of the next EDGES ratios the divider takes with the written N and k."""
        self.taken = []
        self.keep_ratios = True
        ended = await self.run(edges + 20, until=lambda bench: len(bench.taken) >= edges or not bench.lock)
        self.keep_ratios = False
        taken = self.taken[:edges]
        if ended is None or len(taken) < edges or not self.lock:
            case.check(label + ": lock held over the rate window", False, "%d edges" % len(taken))
            return
        expected = edges * (self.n + self.k / MODULUS)
        error = sum(taken) - expected
        case.check(label + ": ratios taken match N = %d, k = %d" % (self.n, self.k),
                   abs(error) <= RATE_TOLERANCE, "sum of %d ratios is %.1f off" % (edges, error))

    async def acquire(self, case, label, budget_s=LOCK_BUDGET_S, start=None, hold=0):
        """Run until lock and return the time to lock from START, or None.

        With HOLD the lock must then hold that many cycles. A lock that falls
        sooner does not count, and the search goes on within the budget.
        """
        start = self.cycle if start is None else start
        budget = int(round(budget_s / (PERIOD_FS * 1e-15)))
        while True:
            found = await self.run(max(budget - (self.cycle - start), 1), until=lambda bench: bench.lock)
            if found is None or found - start > budget:
                case.check(label + ": lock within %.1f us" % (budget_s * 1e6), False,
                           "cal %d band %d icp %d cal_fail %d v(ctrl) %.3f V"
                           % (self.cal, self.band, self.icp, self.cal_fail, self.model.vctrl))
                return None
            lost = await self.run(hold, until=lambda bench: not bench.lock) if hold else None
            if lost is None:
                break
            print("%s: lock at %.2f us fell %d cycles later" % (label, self.time_s(found - start) * 1e6,
                                                                lost - found), flush=True)
        seconds = self.time_s(found - start)
        case.check(label + ": lock within %.1f us%s" % (budget_s * 1e6, ", held %d cycles" % hold if hold else ""),
                   True)
        return seconds

    async def enable_and_lock(self, case, label, blocks, n, k, phase, budget_s=LOCK_BUDGET_S, spread=False):
        """Reset, write N and k (and with SPREAD the spread bit) with enable low, enable, and run to lock."""
        await self.reset(blocks)
        self.set_phase(phase)
        await self.write(n, k)
        if spread:
            await self.write_spread(True)
        await self.run(2)
        self.set_enable(1)
        start = self.cycle
        self.enabled_at = start
        seconds = await self.acquire(case, label, budget_s, start, LOCK_HOLD)
        if seconds is not None:
            case.add("lock_time_us", seconds * 1e6)
            print("%s: lock %.2f us after enable" % (label, seconds * 1e6), flush=True)
        return seconds

    async def hold(self, case, label, cycles, held=0):
        """Check that lock holds CYCLES cycles from lock, of which HELD have passed."""
        lost = await self.run(max(cycles - held, 0), until=lambda bench: not bench.lock)
        case.check(label + ": lock held %d cycles" % cycles, lost is None,
                   "lost at cycle %s" % lost)
        return lost is None

    async def force_unlock(self, case, label, push=0.01, budget=2000):
        """Hold the ring 1% off its frequency until lock falls, then let it go."""
        self.model.hold = (1.0 + push) * self.model.frequency()
        dropped = await self.run(budget, until=lambda bench: not bench.lock)
        self.model.hold = None
        case.check(label + ": lock dropped with the ring %+.0f%% off" % (push * 100), dropped is not None)
        return dropped is not None

    async def window(self, case, label):
        """Wait for the first monitor result after lock and return (count, pass, fail)."""
        seen = await self.run(MONITOR_CYCLES + 200,
                              until=lambda bench: bench.mon_pass or bench.mon_fail or not bench.lock)
        if seen is None or not self.lock:
            case.check(label + ": monitor window ended in lock", False, "lock %d" % self.lock)
            return None
        return self.mon_count(), self.mon_pass, self.mon_fail


def project_root():
    """The working folder when it holds the controller, else the folder of this package.

    A copy of the project (with a planted fault, say) runs this package from
    its original place, so the controller is taken from where the bench runs.
    """
    here = Path.cwd()
    return here if (here / RTL / "txpll_ctrl.sv").is_file() else ROOT


# Cases

def load_blocks(name):
    path = Path(name)
    return BlockData.load(path if path.is_absolute() else project_root() / CASES / path)


def table_blocks(table):
    """Eight bands of gain_bands() from a case's table, none above its top_hz."""
    bands = gain_bands(table["first_hz"], table["step"], table["gain_hz_per_v"])
    top = table.get("top_hz")
    if top is not None:
        bands = {band: (volts, [min(value, top) for value in frequencies])
                 for band, (volts, frequencies) in bands.items()}
    return synthetic_blocks(bands, corner=table["name"])


def case_blocks(spec):
    return table_blocks(spec["table"]) if "table" in spec else load_blocks(spec["blocks"])


def target_hz(n, k):
    return calibration.REFERENCE_HZ * (n + k / MODULUS)


async def case_reset(bench, case, spec):
    """Count unknown output bits during and after rst_n, with enable low and high."""
    blocks = load_blocks(spec["blocks"])
    dut = bench.dut
    unknown = 0

    def sample(where):
        nonlocal unknown
        bits = 0
        for name in OUTPUTS:
            text = str(getattr(dut, name).value)
            bits += sum(1 for character in text if character not in "01")
        unknown += bits
        case.check("outputs known %s" % where, bits == 0, "%d unknown bits" % bits)

    for enable in (0, 1):
        bench.put(dut.enable, enable)
        bench.put(dut.rst_n, 0)
        await bench.wait_fs(bench.now + 1000)
        sample("1 ps into rst_n, enable %d" % enable)
        bench.new_model(blocks)
        await bench.run(3)
        sample("in rst_n, enable %d" % enable)
        bench.put(dut.rst_n, 1)
        await bench.run(6)
        sample("after rst_n, enable %d" % enable)
        await bench.run(spec["cycles"])
        sample("%d cycles after rst_n, enable %d" % (spec["cycles"], enable))
    bench.put(dut.enable, 0)
    await bench.run(4)
    sample("after enable falls")
    case.figures["reset_unknowns"] = [unknown]
    case.check("no unknown status read while stepping", bench.unknown_status == 0,
               "%d reads" % bench.unknown_status)


async def case_lock(bench, case, spec):
    """Lock at each ratio and start phase, hold, then slip a cycle and push the ring."""
    blocks = load_blocks(spec["blocks"])
    for n, k in spec["ratios"]:
        for index, phase in enumerate(spec["phases"]):
            label = "N %d, k %d, phase %.2f" % (n, k, phase)
            if await bench.enable_and_lock(case, label, blocks, n, k, phase) is None:
                bench.check_calibrations(case)
                continue
            await bench.hold(case, label, spec["hold_cycles"], LOCK_HOLD)
            if index == 0 and spec.get("disturb", False):
                bench.hidden_edges = 1
                dropped = await bench.run(spec["slip_cycles"], until=lambda b: not b.lock)
                bench.hidden_edges = 0
                case.check(label + ": lock dropped after one divider edge removed", dropped is not None)
                if dropped is not None:
                    await bench.acquire(case, label + " after the slip")
                else:
                    await bench.run(200)
                if bench.lock and await bench.force_unlock(case, label):
                    await bench.acquire(case, label + " after the push")
                case.check(label + ": cal_fail low", not bench.cal_fail)
            bench.check_calibrations(case)


async def case_monitor(bench, case, spec):
    """Monitor windows in lock, with 200 ppm offsets, and forced unlocks a window apart."""
    blocks = load_blocks(spec["blocks"])
    for run in spec["runs"]:
        n, k = run["ratio"]
        label = "N %d, k %d" % (n, k)
        if await bench.enable_and_lock(case, label + " written with enable low", blocks, n, k,
                                       run["phase"]) is None:
            continue
        await bench.measure_rate(case, label)
        unlocks = 0
        for index, offset_ppm in enumerate(run["offsets_ppm"]):
            if index:
                if not await bench.force_unlock(case, label):
                    break
                unlocks += 1
                bench.scale = 1.0 + offset_ppm * 1e-6
                if await bench.acquire(case, label + " relock %d" % unlocks) is None:
                    break
                case.check(label + ": cal_fail low after unlock %d" % unlocks, not bench.cal_fail)
            result = await bench.window(case, "%s, %+d ppm" % (label, offset_ppm))
            if result is None:
                break
            count, passed, failed = result
            error = count - monitor_target(n, k)
            print("%s, %+d ppm: mon_count %d, %+.2f counts, pass %d fail %d"
                  % (label, offset_ppm, count, error, passed, failed), flush=True)
            if offset_ppm == 0:
                case.add("monitor_error", abs(error))
                case.check("%s: monitor passes in lock" % label, passed and not failed)
            else:
                case.add("offset_miss", 0 if failed and not passed else 1)
                case.add("offset_error", error)
        bench.scale = 1.0
        if run.get("final_unlock", False):
            if await bench.force_unlock(case, label):
                unlocks += 1
                if await bench.acquire(case, label + " relock %d" % unlocks) is not None:
                    await bench.run(200)
        case.check("%s: %d forced unlocks, cal_fail low" % (label, unlocks), not bench.cal_fail)
        bench.check_calibrations(case)


async def case_search_gap(bench, case, spec):
    """A 13% band step with the target in the gap above the lower band's reach."""
    blocks = load_blocks(spec["blocks"])
    for n, k in spec["ratios"]:
        label = "N %d, k %d" % (n, k)
        target = 100e6 * (n + k / MODULUS)
        nearest = min(blocks.bands, key=lambda band: abs(bench_frequency(blocks, band, 0.80) - target))
        seconds = await bench.enable_and_lock(case, label, blocks, n, k, spec["phase"])
        if seconds is not None:
            await bench.hold(case, label, spec["hold_cycles"], LOCK_HOLD)
        first = bench.calibrations[0] if bench.calibrations else {"band": None}
        case.check(label + ": band %s is the nearest at 0.80 V (%d)" % (first["band"], nearest),
                   first["band"] == nearest)
        bench.check_calibrations(case)


def bench_frequency(blocks, band, v):
    volts, frequencies = blocks.bands[band]
    return TuningCurve(volts, frequencies, blocks.vdd).frequency(v)


async def case_trim(bench, case, spec):
    """Trim at each ring gain, N and prescaler phase, and the loop gain it leaves.

    The loop gain is Icp R1 Kvco / (N + k/509), because the pump's unit current
    follows the resistor corner and R1 with it. With code_above, every code
    kept must exceed it.
    """
    for name in spec["blocks"]:
        blocks = load_blocks(name)
        name = Path(name).stem
        for n, k in spec["ratios"]:
            for phase in spec["phases"]:
                label = "%s, N %d, k %d, phase %.3f" % (name, n, k, phase)
                if await bench.enable_and_lock(case, label, blocks, n, k, phase) is None:
                    bench.check_calibrations(case)
                    continue
                await bench.hold(case, label, spec["hold_cycles"], LOCK_HOLD)
                model = bench.model
                _, slope = model.curves[bench.band].at(model.vctrl)
                current = 0.5 * (model.icp_up[bench.icp - 1] + model.icp_down[bench.icp - 1])
                error = current * blocks.r1 / NOMINAL_R1 * slope / (n + k / MODULUS) / NOMINAL_GAIN - 1.0
                case.add("trim_gain_error_pct", 100.0 * error)
                case.add("trim_code", bench.icp)
                case.check(label + ": loop gain within %.0f%% of nominal" % (100 * GAIN_BUDGET),
                           abs(error) <= GAIN_BUDGET, "%+.1f%%" % (100 * error))
                if "code_above" in spec:
                    case.check(label + ": code %d above %d" % (bench.icp, spec["code_above"]),
                               bench.icp > spec["code_above"])
                print("%s: code %d, Kvco at lock %.0f MHz/V, gain error %+.1f%%"
                      % (label, bench.icp, slope / 1e6, 100 * error), flush=True)
                bench.check_calibrations(case)


async def case_impossible(bench, case, spec):
    """A ring that cannot reach the target: three tries, then cal_fail with lock low throughout."""
    blocks = case_blocks(spec)
    n, k = spec["ratio"]
    await bench.reset(blocks)
    await bench.write(n, k)
    rises = bench.lock_rises
    bench.set_enable(1)
    failed = await bench.run(spec["budget_cycles"], until=lambda b: b.cal_fail)
    case.check("cal_fail set", failed is not None)
    case.check("lock never rose", bench.lock_rises == rises, "%d rises" % (bench.lock_rises - rises))
    case.check("exactly three tries before cal_fail", len(bench.releases) == 3,
               "%d releases of the filter" % len(bench.releases))
    stayed = await bench.run(spec["after_cycles"], until=lambda b: b.lock or not b.cal_fail or b.cal == 0)
    case.check("loop stays open with cal_fail and lock low", stayed is None and not bench.lock,
               "cal %d lock %d cal_fail %d" % (bench.cal, bench.lock, bench.cal_fail))
    case.check("no fourth try", len(bench.releases) == 3, "%d releases" % len(bench.releases))
    bench.check_calibrations(case)

    # a valid write clears cal_fail and calibrates again
    await bench.write(n, k)
    cleared = await bench.run(10, until=lambda b: not b.cal_fail)
    case.check("valid write clears cal_fail", cleared is not None)


async def case_off_frequency(bench, case, spec):
    """The ring held a fixed fraction off the target from the filter's release: no lock, then a time-out."""
    blocks = case_blocks(spec)
    n, k = spec["ratio"]
    for error in spec["errors"]:
        label = "ring held %+.1f%% off" % (100 * error)
        await bench.reset(blocks)
        bench.set_phase(spec["phase"])
        await bench.write(n, k)
        await bench.run(2)
        bench.set_enable(1)
        released = await bench.run(spec["budget_cycles"], until=lambda b: b.releases)
        case.check(label + ": filter released", released is not None)
        if released is None:
            continue
        bench.model.hold = (1.0 + error) * target_hz(n, k)
        rises = bench.lock_rises
        ended = await bench.run(spec["timeout_cycles"] + 100, until=lambda b: b.cal != 0)
        bench.model.hold = None
        print("%s: %d lock rises, acquisition ended %s cycles after release"
              % (label, bench.lock_rises - rises, None if ended is None else ended - released), flush=True)
        case.check(label + ": lock never rose", bench.lock_rises == rises,
                   "%d rises" % (bench.lock_rises - rises))
        case.check(label + ": acquisition timed out after %d cycles" % spec["timeout_cycles"],
                   ended is not None and abs(ended - released - spec["timeout_cycles"]) <= 40,
                   "ended %s" % (None if ended is None else ended - released))
        bench.set_enable(0)
        await bench.run(4)


def trim_deltas(bench):
    """The 1.00 V less 0.60 V count of each trim, at every count alignment the bench allows."""
    lows = [start for start, cal, _ in bench.dwells if cal == 1]
    highs = [start for start, cal, _ in bench.dwells if cal == 3]
    deltas = []
    for low_start, high_start in zip(lows, highs):
        found = set()
        for shift in COUNT_SHIFTS:
            low = bench.window_count(low_start + SEARCH_SETTLE, TRIM_COUNT, shift)
            high = bench.window_count(high_start + SEARCH_SETTLE, TRIM_COUNT, shift)
            if low is not None and high is not None:
                found.add(high - low)
        deltas.append(sorted(found))
    return deltas


async def case_trim_failure(bench, case, spec):
    """Rings whose trim must fail: three trims, no release, the code kept, then cal_fail."""
    n, k = spec["ratio"]
    for table in spec["tables"]:
        label = table["name"]
        await bench.reset(table_blocks(table))
        await bench.write(n, k)
        rises = bench.lock_rises
        bench.set_enable(1)
        failed = await bench.run(spec["budget_cycles"], until=lambda b: b.cal_fail)
        deltas = trim_deltas(bench)
        codes = sorted({calibration.trim_code(delta, n, k) is None for found in deltas for delta in found})
        print("%s: trim counts %s, cal_fail %s" % (label, deltas, failed is not None), flush=True)
        case.check(label + ": cal_fail set", failed is not None)
        case.check(label + ": three trims", len(deltas) == 3, "%d trims" % len(deltas))
        case.check(label + ": txpll.calibration refuses every count", codes == [True] and all(deltas),
                   "counts %s" % deltas)
        case.check(label + ": filter never released", not bench.releases, "%d releases" % len(bench.releases))
        case.check(label + ": lock never rose", bench.lock_rises == rises)
        case.check(label + ": code kept at %d" % spec["kept_code"], bench.icp == spec["kept_code"],
                   "code %d" % bench.icp)
        bench.set_enable(0)
        await bench.run(4)


async def case_modulator_clear(bench, case, spec):
    """Each accepted write starts the modulator from zero, so k = 0 gives a constant ratio."""
    blocks = case_blocks(spec)
    n, k = spec["ratio"]
    if await bench.enable_and_lock(case, "N %d, k %d" % (n, k), blocks, n, k, spec["phase"]) is None:
        return
    for n, k in spec["writes"]:
        label = "write N = %d, k = %d" % (n, k)
        await bench.write(n, k)
        await bench.run(spec["skip_cycles"])
        seen = set()
        for _ in range(spec["watch_cycles"]):
            await bench.step()
            seen.add(bench.ratio_port.read())
        print("%s: ratios %s over %d cycles" % (label, sorted(seen), spec["watch_cycles"]), flush=True)
        case.check(label + ": ratio constant at %d" % n, seen == {n}, "ratios %s" % sorted(seen))
        if await bench.acquire(case, label, hold=LOCK_HOLD) is not None:
            await bench.measure_rate(case, label)
        bench.check_calibrations(case)


async def case_sample_delay(bench, case, spec):
    """div_clk reaches the lock detector late by the flow's bound on that path: lock holds."""
    blocks = case_blocks(spec)
    n, k = spec["ratio"]
    bench.div_delay_ns = spec["delay_ns"]
    label = "N %d, k %d, div_clk %.2f ns late" % (n, k, spec["delay_ns"])
    try:
        if await bench.enable_and_lock(case, label, blocks, n, k, spec["phase"]) is None:
            return
        bench.edge_span = (math.inf, -math.inf)
        falls = bench.lock_falls
        await bench.hold(case, label, spec["hold_cycles"])
        early, late = bench.edge_span
        margin = 0.5 * PERIOD_FS * 1e-6 - spec["delay_ns"] - late * 1e9
        print("%s: divider edges %+.3f to %+.3f ns about the reference's rising edge in lock, the latest"
              " reaching the samplers %.3f ns before the falling edge; %d losses of lock"
              % (label, early * 1e9, late * 1e9, margin, bench.lock_falls - falls), flush=True)
        case.check(label + ": no loss of lock", bench.lock_falls == falls)
        case.check(label + ": every divider edge before the falling edge", margin > 0, "%.3f ns" % margin)
        bench.check_calibrations(case)
    finally:
        bench.div_delay_ns = 0.0
        bench.edge_span = None


async def case_monitor_write(bench, case, spec):
    """A write on a monitor window's last cycle gives no mon_fail."""
    blocks = case_blocks(spec)
    n, k = spec["ratio"]
    if await bench.enable_and_lock(case, "N %d, k %d" % (n, k), blocks, n, k, spec["phase"]) is None:
        return
    timer = bench.dut.ctrl.seq.timer
    last = MONITOR_CYCLES - 1
    await bench.run(max(last - int(timer.value) - 2, 0), until=lambda b: not b.lock)
    for _ in range(4):
        if int(timer.value) == last or not bench.lock:
            break
        await bench.step()
    case.check("window's last cycle reached in lock", bench.lock and int(timer.value) == last,
               "timer %d, lock %d" % (int(timer.value), bench.lock))
    before = bench.mon_count()
    new_n, new_k = spec["write"]
    await bench.write(new_n, new_k)
    taken = int(bench.dut.ctrl.n_int.value) == new_n
    count = bench.mon_count()
    verdicts = [(bench.mon_pass, bench.mon_fail)]
    for _ in range(spec["watch_cycles"]):
        await bench.step()
        verdicts.append((bench.mon_pass, bench.mon_fail))
    error = count - monitor_target(n, k)
    print("write of N = %d, k = %d on the window's last cycle: mon_count %d (%+.2f counts for N = %d, k = %d),"
          " mon_pass %s, mon_fail %s" % (new_n, new_k, count, error, n, k,
                                         [p for p, _ in verdicts], [f for _, f in verdicts]), flush=True)
    case.check("write and window end on the same edge", taken and count != before,
               "N taken %s, mon_count %d from %d" % (taken, count, before))
    case.check("no mon_fail", not any(f for _, f in verdicts))
    case.check("mon_count within 6 of the old ratio's", abs(error) <= 6, "%+.2f counts" % error)


async def case_spread_lock(bench, case, spec):
    """The spread on for whole modulation periods at each ratio, then off, and toggled: lock holds."""
    blocks = case_blocks(spec)
    period = 2 * ssc_model.HALF_PERIOD
    for index, (n, k) in enumerate(spec["ratios"]):
        label = "N %d, k %d" % (n, k)
        if await bench.enable_and_lock(case, label, blocks, n, k, spec["phase"]) is None:
            case.add("ssc_lock_losses", 1)
            continue
        falls, steps = bench.lock_falls, len(bench.dwells)

        # Mean ratio over the second period, which lies half the apex's depth below N + k/509
        await bench.write_spread(True)
        await bench.run(period)
        bench.taken = []
        bench.keep_ratios = True
        await bench.run(period)
        bench.keep_ratios = False
        await bench.run((spec["periods"] - 2) * period)
        taken = bench.taken
        mean_ppm = 1e6 * (sum(taken) / len(taken) / (n + k / MODULUS) - 1.0) if taken else 0.0
        await bench.write_spread(False)
        await bench.run(spec["off_cycles"])
        if index == 0:
            for on, cycles in spec["toggles"]:
                await bench.write_spread(on)
                await bench.run(cycles)
        losses = bench.lock_falls - falls
        case.add("ssc_lock_losses", losses)
        print("%s: spread on for %d periods, mean ratio %+.0f ppm over the second, %d losses of lock"
              % (label, spec["periods"], mean_ppm, losses), flush=True)
        case.check(label + ": no loss of lock with the spread on and off", losses == 0, "%d losses" % losses)
        case.check(label + ": no calibration with the spread on and off", len(bench.dwells) == steps,
                   "%d calibration steps" % (len(bench.dwells) - steps))
        case.check(label + ": mean ratio %.0f ppm below over a period" % spec["mean_ppm"],
                   abs(mean_ppm + spec["mean_ppm"]) <= spec["mean_tolerance_ppm"], "%+.0f ppm" % mean_ppm)
        if index == 0:
            await spread_unlock(bench, case, label, spec["unlock_after"])
        bench.check_calibrations(case)


async def spread_unlock(bench, case, label, cycles):
    """Lose lock CYCLES into the spread: the filter is released only with the profile back at zero offset."""
    await bench.write_spread(True)
    await bench.run(cycles)
    if not await bench.force_unlock(case, label + ", spread on"):
        return
    unlocked = bench.cycle
    released = await bench.run(4 * ssc_model.HALF_PERIOD, until=lambda b: b.cal == 0)
    active = int(bench.dut.ctrl.ssc.active.value)
    print("%s: lock lost %d cycles into the spread, filter released %s cycles later with the profile %s"
          % (label, cycles, None if released is None else released - unlocked, "active" if active else "at rest"),
          flush=True)
    case.check(label + ": filter released after the loss of lock", released is not None)
    case.check(label + ": profile at rest at the release", not active)
    await bench.acquire(case, label + ", spread on, after the loss of lock", hold=LOCK_HOLD)
    await bench.write_spread(False)


def spread_words(lock_log, n, k):
    """The profile's words 509 N + k after each falling edge from txpll.model.ssc, with the spread bit set.

    LOCK_LOG holds lock for each cycle from a cycle with the profile at rest
    on N and k. The profile runs while lock is high.
    """
    clear = [True] + [False] * (len(lock_log) - 1)
    profile = ssc_model.profile(clear, lock_log, [n] * len(lock_log), [k] * len(lock_log))
    return profile.word


async def case_spread_monitor(bench, case, spec):
    """A whole monitor window with the spread on, against the sum of the profile's words over it."""
    blocks = case_blocks(spec)
    n, k = spec["ratio"]
    label = "N %d, k %d, spread on" % (n, k)
    bench.lock_log = []
    first = bench.cycle
    try:
        if await bench.enable_and_lock(case, label, blocks, n, k, spec["phase"], spread=True) is None:
            return
        result = await bench.window(case, label)
    finally:
        log, bench.lock_log = bench.lock_log, None
    if result is None:
        return
    count, passed, failed = result

    # The window opened with the last rise of lock. Words reach the ring about
    # two cycles later and the count lags the ring by a few cycles; a shift of
    # five cycles moves the sum by under 0.02 count, because the word moves by
    # one unit a cycle at most.
    start = bench.enabled_at - first
    opened = max(index for index in range(1, len(log)) if log[index] and not log[index - 1])
    words = spread_words(log[start:], n, k)
    window = words[opened - start + 1:opened - start + 1 + MONITOR_CYCLES]
    if len(window) < MONITOR_CYCLES:
        case.check(label + ": whole window logged", False, "%d cycles" % len(window))
        return
    expected = int(window.sum()) / (16 * MODULUS)
    error = count - expected
    depth = 1e6 * (1.0 - window.min() / (MODULUS * n + k))
    case.add("ssc_monitor_error", abs(error))
    print("%s: mon_count %d against %.2f from the profile's words, %+.2f counts, pass %d fail %d,"
          " deepest word %.0f ppm below" % (label, count, expected, error, passed, failed, depth), flush=True)
    case.check(label + ": monitor passes", passed and not failed)
    case.check(label + ": count within 2 of the words' sum", abs(error) <= 2, "%+.2f counts" % error)
    case.check(label + ": spread ran the whole window", depth > spec["depth_ppm"], "%.0f ppm" % depth)
    bench.check_calibrations(case)


async def case_timeout(bench, case, spec):
    """The ring lies during the first calibration only, so the first acquisition times out."""
    blocks = load_blocks(spec["blocks"])
    n, k = spec["ratio"]
    await bench.reset(blocks)
    await bench.write(n, k)
    bench.model.scale = spec["first_scale"]
    bench.set_enable(1)
    released = await bench.run(spec["budget_cycles"], until=lambda b: b.releases)
    bench.model.scale = 1.0
    case.check("first calibration releases the filter", released is not None)
    if released is None:
        return
    first_release = bench.releases[0]
    locked = await bench.run(spec["budget_cycles"], until=lambda b: b.lock or b.cal_fail)
    case.check("lock after the retry", locked is not None and bench.lock and not bench.cal_fail,
               "lock %d cal_fail %d" % (bench.lock, bench.cal_fail))
    case.check("one time-out, then lock on the second try", len(bench.releases) == 2,
               "%d releases" % len(bench.releases))
    ends = [start for start, cal, _ in bench.dwells if start > first_release and cal != 0]
    span = ends[0] - first_release if ends else None
    case.check("time-out %s cycles after release (1000)" % span,
               span is not None and abs(span - spec["timeout_cycles"]) <= 2)
    if bench.lock:
        await bench.hold(case, "after the retry", spec["hold_cycles"])
    bench.check_calibrations(case)


async def case_config_error(bench, case, spec):
    """Every class of out-of-range write sets cfg_err and leaves N, k and lock alone."""
    blocks = load_blocks(spec["blocks"])
    n, k = spec["ratio"]
    if await bench.enable_and_lock(case, "N %d, k %d" % (n, k), blocks, n, k, spec["phase"]) is None:
        return
    await bench.run(200)
    for wrong_n, wrong_k in spec["writes"]:
        await bench.write(wrong_n, wrong_k)
        await bench.run(3)
        case.check("write N = %d, k = %d sets cfg_err and keeps lock" % (wrong_n, wrong_k),
                   bench.cfg_err and bench.lock, "cfg_err %d lock %d" % (bench.cfg_err, bench.lock))
    await bench.measure_rate(case, "after the out-of-range writes")

    # written with enable low, too
    bench.set_enable(0)
    await bench.run(20)
    wrong_n, wrong_k = spec["writes"][0]
    await bench.write(wrong_n, wrong_k)
    await bench.run(3)
    case.check("out-of-range write with enable low sets cfg_err", bench.cfg_err)
    bench.set_enable(1)
    await bench.acquire(case, "enable again after the write")
    await bench.measure_rate(case, "enable again after the write")

    new_n, new_k = spec["valid"]
    await bench.write(new_n, new_k)
    await bench.run(3)
    case.check("valid write clears cfg_err", not bench.cfg_err)
    start = bench.cycle
    await bench.run(5)
    await bench.acquire(case, "after the valid write", start=start)
    await bench.measure_rate(case, "after the valid write")
    bench.check_calibrations(case)


async def case_enable_low(bench, case, spec):
    """enable low drops every status output and keeps N and k."""
    blocks = load_blocks(spec["blocks"])
    n, k = spec["ratio"]
    if await bench.enable_and_lock(case, "N %d, k %d" % (n, k), blocks, n, k, spec["phase"]) is None:
        return
    await bench.run(500)
    bench.set_enable(0)
    await bench.run(spec["sync_cycles"])
    high = await bench.run(spec["low_cycles"],
                           until=lambda b: b.en or b.lock or b.mon_pass or b.mon_fail or b.cal_fail)
    case.check("en and every status output low while enable is low", high is None,
               "status %05x" % bench.status)
    bench.set_enable(1)
    await bench.acquire(case, "enable again")
    await bench.measure_rate(case, "enable again")
    bench.check_calibrations(case)


async def case_lock_time(bench, case, spec):
    """Time from enable to a lock that holds LOCK_HOLD cycles, with start phases drawn from the seed.

    With trace_after_s the bench also logs every cycle from enable to that long
    after lock, as trace_* figures.
    """
    blocks = BlockData(**spec["blocks"])
    phase = random.Random(spec["seed"]).random()
    tracing = "trace_after_s" in spec
    if tracing:
        bench.trace = []
    seconds = await bench.enable_and_lock(case, "N %d, k %d" % (spec["n"], spec["k"]), blocks,
                                          spec["n"], spec["k"], phase, spec["budget_s"])
    if seconds is not None:
        case.figures["lock_time_s"] = [seconds]
    if tracing:
        after = int(round(spec["trace_after_s"] / (PERIOD_FS * 1e-15)))
        end = bench.cycle
        if seconds is not None:
            end = bench.enabled_at + int(round(seconds / (PERIOD_FS * 1e-15))) + after
            await bench.run(max(end - bench.cycle, 0))
        rows = [row for row in bench.trace if bench.enabled_at <= row[0] <= end]
        bench.trace = None
        case.figures["trace_enable_cycle"] = [bench.enabled_at]
        for index, name in enumerate(TRACE_FIELDS):
            case.figures["trace_" + name] = [row[index] for row in rows]


CASE_KINDS = {
    "reset": case_reset,
    "lock": case_lock,
    "monitor": case_monitor,
    "search_gap": case_search_gap,
    "trim": case_trim,
    "impossible": case_impossible,
    "timeout": case_timeout,
    "config_error": case_config_error,
    "enable_low": case_enable_low,
    "lock_time": case_lock_time,
    "off_frequency": case_off_frequency,
    "trim_failure": case_trim_failure,
    "modulator_clear": case_modulator_clear,
    "sample_delay": case_sample_delay,
    "monitor_write": case_monitor_write,
    "spread_lock": case_spread_lock,
    "spread_monitor": case_spread_monitor,
}


@cocotb.test()
async def logic_cases(dut):
    """Run every case of the plan named by TXPLL_LOGIC_PLAN and write its results."""
    plan_path = os.environ.get(PLAN_VARIABLE)
    if not plan_path:
        raise BenchError("%s is unset" % PLAN_VARIABLE)
    with open(plan_path) as handle:
        plan = json.load(handle)
    if get_precision() != -15:
        raise BenchError("simulator precision is 1e%d s, not 1 fs" % get_precision())
    bench = Bench(dut)
    await bench.start()
    results = []
    for spec in plan["cases"]:
        case = Case(spec["name"])
        started = time.process_time()
        first_cycle = bench.cycle
        print("case %s" % spec["name"], flush=True)
        try:
            await CASE_KINDS[spec["kind"]](bench, case, spec)
        except (ModelError, BenchError, ValueError, KeyError, IndexError, TypeError, ZeroDivisionError) as error:
            case.crashed = "%s: %s" % (type(error).__name__, error)
            print("CRASH %s: %s" % (spec["name"], traceback.format_exc()), flush=True)
        case.figures["cpu_s"] = [time.process_time() - started]
        case.figures["cycles"] = [bench.cycle - first_cycle]
        results.append(case.summary())
        with open(plan["results"], "w") as handle:
            json.dump(results, handle, indent=1)
        print("case %s: %d checks, %d failed, %.1f s CPU"
              % (spec["name"], len(case.checks), sum(not c["ok"] for c in case.checks),
                 case.figures["cpu_s"][0]), flush=True)


# Runner

def sources(simulator="icarus"):
    tool = SIMULATORS[simulator]
    if any(shutil.which(name) is None for name in tool):
        raise BenchError("%s is not on PATH" % " or ".join(tool))
    root = project_root()
    rtl, testbench = root / RTL, root / TESTBENCH
    if not (rtl / "txpll_ctrl.sv").is_file():
        raise BenchError("no controller %s" % (rtl / "txpll_ctrl.sv"))
    if not testbench.is_file():
        raise BenchError("no testbench %s" % testbench)
    files = sorted(path for path in rtl.glob("txpll_*.sv") if not path.name.endswith("_cosim.sv"))
    print("controller from %s" % rtl, flush=True)
    return files + [testbench]


def verilate(files, build, log):
    """Build the testbench in Verilator around cocotb's main loop, as cocotb's runner does.

    The runtime library is compiled as one file, which reads its headers once,
    and without its DPI part, which the testbench does not use. This saves
    about a quarter of the build's CPU time.
    """
    from cocotb_tools import config

    libraries = config.libs_dir
    main = config.share_dir / "lib" / "verilator" / "verilator.cpp"
    build.mkdir(parents=True)
    (build / "verilated_all.cpp").write_text("".join('#include "%s.cpp"\n' % name for name in VERILATOR_RUNTIME))
    commands = [
        ["verilator", "-cc", "--exe", "--vpi", "--public-flat-rw", "--timing", "--sched-zero-delay",
         "--timescale", "1ns/1fs", "-Mdir", str(build), "--top-module", "tb_ctrl", "--prefix", "Vtop",
         "-o", "tb_ctrl", "-LDFLAGS", "-Wl,-rpath,%s -L%s -lcocotbvpi_verilator" % (libraries, libraries),
         str(main)] + [str(path) for path in files],
        ["make", "-C", str(build), "-f", "Vtop.mk", "VM_TRACE=0", "VM_GLOBAL_FAST=verilated_all"],
    ]
    with open(log, "w") as handle:
        for command in commands:
            if subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode != 0:
                raise BenchError("controller build failed (%s), see %s" % (command[0], log))


def simulate(cases, folder, simulator="icarus"):
    """Build the controller with its testbench in FOLDER and run CASES; return the results.

    Icarus keeps unknown bits, so the reset case runs there. Verilator runs
    the long cases several times faster but starts every bit at 0.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "sim_build"
    if simulator not in SIMULATORS:
        raise BenchError("unknown simulator %r" % simulator)
    runner = get_runner(simulator)
    log = folder / "build.log"

    # build from clean, since make would reuse a previous run's objects
    shutil.rmtree(build, ignore_errors=True)
    if simulator == "verilator":
        verilate(sources(simulator), build, log)
    else:
        try:
            runner.build(sources=sources(simulator), hdl_toplevel="tb_ctrl", build_dir=build, always=True,
                         timescale=("1ns", "1fs"), build_args=["-g2012"], log_file=log)
        except SystemExit as error:
            raise BenchError("controller build failed (%s), see %s" % (error, log)) from None
        except RuntimeError as error:
            raise BenchError("controller build failed (%s), see %s" % (error, log)) from None
    # name each case's block data in full, since the simulator runs in FOLDER
    cases = json.loads(json.dumps(cases))
    for case in cases:
        blocks = case.get("blocks")
        if isinstance(blocks, str):
            case["blocks"] = str(project_root() / CASES / blocks)
        elif isinstance(blocks, list):
            case["blocks"] = [str(project_root() / CASES / name) for name in blocks]
    plan = folder / "plan.json"
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    with open(plan, "w") as handle:
        json.dump({"cases": cases, "results": str(results)}, handle, indent=1)
    # Writes go straight to the simulator: every write is made from a timer callback,
    # and queueing each one for a ReadWrite phase costs a wake-up of its own.
    environment = {PLAN_VARIABLE: str(plan), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
                   "COCOTB_LOG_LEVEL": "WARNING", "COCOTB_TRUST_INERTIAL_WRITES": "1"}
    runner.test(test_module="txpll.logicbench", hdl_toplevel="tb_ctrl", hdl_toplevel_lang="verilog", build_dir=build,
                test_dir=folder, extra_env=environment, results_xml=str(folder / "results.xml"))
    if not results.is_file():
        raise BenchError("the simulation wrote no results")
    with open(results) as handle:
        found = json.load(handle)
    if [result["name"] for result in found] != [case["name"] for case in cases]:
        raise BenchError("the simulation ended after %d of %d cases" % (len(found), len(cases)))
    return found


def lock_time(blocks, n, k, seed=1, folder=None, budget_s=LOCK_BUDGET_S * 5):
    """Seconds from enable to lock of the RTL sequencer around the model of BLOCKS.

    Raises BenchError when the loop does not lock within BUDGET_S or the run fails.
    """
    figures = lock_run(blocks, n, k, seed, folder, budget_s)
    return figures["lock_time_s"][0]


def lock_trace(blocks, n, k, seed=1, folder=None, budget_s=LOCK_BUDGET_S * 5, after_s=2e-6):
    """Lock time as lock_time() gives it, and the cycle-by-cycle record from enable.

    The record runs AFTER_S past lock. It maps time (seconds from enable, at the
    end of each reference cycle) and the controller's en, cal, band, icp and lock
    to lists, with v(ctrl) at the end of the cycle (V) and the ring's mean
    frequency over the cycle (Hz).
    """
    figures = lock_run(blocks, n, k, seed, folder, budget_s, {"trace_after_s": after_s})
    enabled = figures["trace_enable_cycle"][0]
    trace = {name: figures["trace_" + name] for name in TRACE_FIELDS if name != "cycle"}
    trace["time"] = [(cycle - enabled) * PERIOD_FS * 1e-15 for cycle in figures["trace_cycle"]]
    return figures["lock_time_s"][0], trace


def lock_run(blocks, n, k, seed, folder, budget_s, extra=None):
    """Run one lock_time case and return its figures."""
    if not isinstance(blocks, BlockData):
        raise TypeError("blocks must be a BlockData")
    if not valid_ratio(n, k):
        raise ValueError("N = %r, k = %r is not a valid ratio" % (n, k))
    base = Path(folder) if folder else Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    base.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="lock_time_", dir=base))
    data = json.loads(json.dumps(blocks.__dict__))
    case = {"name": "lock_time", "kind": "lock_time", "blocks": data, "n": n, "k": k,
            "seed": seed, "budget_s": budget_s}
    case.update(extra or {})
    result = simulate([case], work)[0]
    if result["crashed"]:
        raise BenchError("lock_time run crashed: %s" % result["crashed"])
    if "lock_time_s" not in result["figures"]:
        raise BenchError("no lock within %.0f us at N = %d, k = %d" % (budget_s * 1e6, n, k))
    shutil.rmtree(work, ignore_errors=True)
    return result["figures"]


def simulator_for(case):
    """Icarus for a case that counts unknown bits, Verilator for the rest."""
    return "icarus" if case["kind"] in FOUR_STATE_KINDS else "verilator"


def plan_cases(names=None):
    """Cases from tests/cases/logic, in file order, optionally only those named."""
    cases = []
    for path in sorted((project_root() / CASES).glob("*.toml")):
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
        if spec.get("kind") not in CASE_KINDS:
            continue
        spec["name"] = path.stem
        if names is None or spec["name"] in names:
            cases.append(spec)
    return cases


# Search rule on whole band tables

def valid_ratios():
    return [(n, k) for n in range(8, 11) for k in range(MODULUS) if valid_ratio(n, k)]


def search_rule_spares(bands, vdd, phases):
    """Apply band_search to every valid (N, k) at each count phase.

    Returns a list of (n, k, phase, band, spare), where spare is how far the
    chosen band reaches past its target inside the pump window, as a fraction
    of the band's 0.80 V frequency (negative when it falls short).
    """
    curves = {band: TuningCurve(volts, frequencies, vdd) for band, (volts, frequencies) in bands.items()}
    low, high = 0.40, vdd - 0.45
    rows = []
    for n, k in valid_ratios():
        target = calibration.REFERENCE_HZ * (n + k / MODULUS)
        for phase in phases:
            counts = {band: calibration.edge_count(curve.frequency(0.80), calibration.SEARCH_CYCLES, phase)
                      for band, curve in curves.items()}
            band, _ = calibration.band_search(counts.__getitem__, n, k)
            curve = curves[band]
            spare = min(curve.frequency(high) - target, target - curve.frequency(low)) / curve.frequency(0.80)
            rows.append((n, k, phase, band, spare))
    return rows

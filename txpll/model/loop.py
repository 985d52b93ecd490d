# Sampled loop model
import math
import numbers
import os
from dataclasses import dataclass

# Keep BLAS on one thread. Its idle workers spin through every small expm and
# multiply the CPU time of a simulation several times on a loaded machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
from scipy.linalg import expm  # noqa: E402
from scipy.optimize import brentq  # noqa: E402

from txpll.model import mash  # noqa: E402

MODULUS = 509
N_RANGE = (8, 10)


@dataclass
class LoopParameters:
    icp: float = 40e-6
    kvco: float = 400e6
    f0: float = 850e6
    v0: float = 0.8
    n: int = 9
    k: int = 0
    r1: float = 7.5e3
    c1: float = 61e-12
    c2: float = 1.9e-12
    r3: float = 17.5e3
    c3: float = 0.57e-12
    f_ref: float = 100e6

    def __post_init__(self):
        validate(self)

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def ratio(self):
        return self.n + self.k / MODULUS

    @property
    def target(self):
        return self.f_ref * self.ratio

    @property
    def v_lock(self):
        return self.v0 + (self.target - self.f0) / self.kvco


def validate(p):
    """Raise ValueError for a parameter set that no corner of the loop can have.

    Kvco is in Hz/V. C2, R3 and C3 may be zero for a filter without them, which the
    frequency-domain functions accept and the time-domain simulation refuses.
    """
    for name in ("icp", "kvco", "f0", "v0", "r1", "c1", "c2", "r3", "c3", "f_ref"):
        value = getattr(p, name)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError("%s = %r is not a finite number" % (name, value))
    for name in ("icp", "kvco", "f0", "r1", "c1", "f_ref"):
        if getattr(p, name) <= 0:
            raise ValueError("%s = %r must be positive" % (name, getattr(p, name)))
    for name in ("c2", "r3", "c3"):
        if getattr(p, name) < 0:
            raise ValueError("%s = %r must not be negative" % (name, getattr(p, name)))
    if (p.r3 == 0) != (p.c3 == 0):
        raise ValueError("R3 and C3 come as a pair, got R3 = %r, C3 = %r" % (p.r3, p.c3))
    for name in ("n", "k"):
        if isinstance(getattr(p, name), bool) or not isinstance(getattr(p, name), numbers.Integral):
            raise ValueError("%s = %r must be an integer" % (name, getattr(p, name)))
    if not N_RANGE[0] <= p.n <= N_RANGE[1]:
        raise ValueError("N = %d lies outside %d..%d" % (p.n, *N_RANGE))
    if not 0 <= p.k < MODULUS:
        raise ValueError("k = %d lies outside 0..%d" % (p.k, MODULUS - 1))
    if p.n + p.k / MODULUS > N_RANGE[1]:
        raise ValueError("N + k/509 = %.4f exceeds %d" % (p.n + p.k / MODULUS, N_RANGE[1]))


# Frequency domain

def filter_impedance(p):
    """Z(s) = v(ctrl) / pump current of the third-order passive filter."""
    # Import python-control where it is used, because loading it (scipy.signal and matplotlib) takes
    # about 2 CPU-s, and the pump and fractional-spur benches import this module without needing it
    import control

    s = control.tf("s")
    numerator = 1 + s * p.r1 * p.c1
    denominator = (s * p.c2 * (1 + s * p.r1 * p.c1) * (1 + s * p.r3 * p.c3)
                   + s * p.c1 * (1 + s * p.r3 * p.c3)
                   + s * p.c3 * (1 + s * p.r1 * p.c1))
    return control.minreal(numerator / denominator, verbose=False)


def open_loop(p):
    """Continuous open-loop gain without the sampling delay.

    The detector and pump give Icp / 2 pi per radian and the ring 2 pi Kvco / s,
    so the two factors of 2 pi cancel. The divider's mean ratio is the whole
    N + k/509, which at N = 9, k = 508 lowers the gain by 10% against N alone.
    """
    import control

    s = control.tf("s")
    return p.icp * filter_impedance(p) * p.kvco / (s * p.ratio)


def open_loop_response(p, frequency, delay=True):
    """Open-loop gain at FREQUENCY in Hz, with the half-period sampling delay."""
    frequency = np.asarray(frequency, dtype=float)
    gain = open_loop(p)(2j * np.pi * frequency)
    if delay:
        gain = gain * np.exp(-1j * np.pi * frequency * p.period)
    return gain


def sampled_open_loop(p):
    """Discrete open-loop gain from phase error to divided phase, one sample per reference cycle.

    The pump charge Icp e / (2 pi f_ref) lands on C2 as an impulse at the reference
    edge and the filter and ring then run freely for one period, which is exact for
    pulses much shorter than the period.
    """
    if p.c2 <= 0 or p.c3 <= 0:
        raise ValueError("the sampled model needs C2 and C3 above zero")
    a, b = filter_state_space(p)
    a = np.pad(a, ((0, 1), (0, 1)))
    a[3, 2] = 2 * np.pi * p.kvco
    b = np.append(b, 0.0).reshape(4, 1)
    step = expm(a * p.period)
    output = np.array([[0.0, 0.0, 0.0, 1.0 / p.ratio]])
    charge = p.icp / (2 * np.pi * p.f_ref)
    import control

    return control.ss(step, step @ b * charge, output, 0.0, dt=p.period)


def sampled_response(p, frequency):
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * p.period)
    return sampled_open_loop(p)(z)


def crossover(response, f_ref):
    """Unity-gain frequency of a falling open-loop magnitude below f_ref / 2."""
    low, high = f_ref * 1e-5, f_ref * 0.499
    excess = lambda f: abs(response(f)) - 1.0
    if excess(low) <= 0 or excess(high) >= 0:
        raise ValueError("open-loop gain does not cross unity between %g and %g Hz" % (low, high))
    return brentq(excess, low, high, xtol=1e-3)


def margins(p, sampled=False):
    """Return (unity-gain frequency in Hz, phase margin in degrees).

    By default the continuous gain with the half-period delay is used, and with
    SAMPLED the exact discrete gain of sampled_open_loop.
    """
    if sampled:
        response = lambda f: sampled_response(p, f)
    else:
        response = lambda f: open_loop_response(p, f)
    fc = crossover(response, p.f_ref)
    margin = 180.0 + np.degrees(np.angle(response(fc)))
    return fc, float((margin + 180.0) % 360.0 - 180.0)


def closed_loop(p):
    """Discrete closed loop from reference phase to output phase (N + k/509 times the divided phase)."""
    import control

    loop = sampled_open_loop(p)
    return p.ratio * control.feedback(loop, 1)


def closed_loop_bandwidth(p):
    """Frequency where the closed loop falls 3 dB below its gain of N + k/509."""
    system = closed_loop(p)
    z = lambda f: np.exp(2j * np.pi * f * p.period)
    drop = lambda f: abs(system(z(f))) / p.ratio - 1 / math.sqrt(2)
    frequencies = np.geomspace(p.f_ref * 1e-4, p.f_ref * 0.49, 400)
    above = np.nonzero(np.array([drop(f) for f in frequencies]) < 0)[0]
    if above.size == 0:
        raise ValueError("closed loop does not fall 3 dB below f_ref / 2")
    first = above[0]
    return brentq(drop, frequencies[first - 1], frequencies[first])


# Time domain

def filter_state_space(p):
    """State matrix and current input of the filter, states v(vcp), v(vc1), v(ctrl)."""
    if p.c2 <= 0 or p.c3 <= 0 or p.r3 <= 0:
        raise ValueError("the time-domain filter needs C2, R3 and C3 above zero")
    a = np.array([
        [-(1 / p.r1 + 1 / p.r3) / p.c2, 1 / (p.r1 * p.c2), 1 / (p.r3 * p.c2)],
        [1 / (p.r1 * p.c1), -1 / (p.r1 * p.c1), 0.0],
        [1 / (p.r3 * p.c3), 0.0, -1 / (p.r3 * p.c3)],
    ])
    b = np.array([1 / p.c2, 0.0, 0.0])
    return a, b


def modulator_output(k, count):
    """Ratio offsets y after each reference falling edge, from the HK-MASH reference model."""
    if k == 0:
        return np.zeros(count, dtype=np.int64)
    return np.asarray(mash.output(k, count), dtype=np.int64)


@dataclass
class Transient:
    time: np.ndarray
    frequency: np.ndarray
    vctrl: np.ndarray
    phase_error: np.ndarray
    ref_edges: np.ndarray
    div_edges: np.ndarray
    target: float


class _Loop:
    """Filter, ring phase and pump state, propagated exactly between edges."""

    def __init__(self, p, vctrl):
        a, b = filter_state_space(p)
        self.matrix = {}
        for pump in (-1, 0, 1):
            m = np.zeros((5, 5))
            m[:3, :3] = a
            m[:3, 4] = b * pump * p.icp
            m[3, 2] = p.kvco
            m[3, 4] = p.f0 - p.kvco * p.v0
            self.matrix[pump] = m
        self.state = np.array([vctrl, vctrl, vctrl, 0.0, 1.0])
        self.pump = 0
        self.time = 0.0

    def propagate(self, state, duration):
        return expm(self.matrix[self.pump] * duration) @ state

    def advance(self, until):
        self.state = self.propagate(self.state, until - self.time)
        self.time = until

    def frequency(self, state):
        return self.matrix[0][3] @ state


def simulate(p, vctrl_offset, phase_error, cycles, offsets=None, reset_offset=0):
    """Run the charge-pump loop from a preset v(ctrl) and phase error for CYCLES reference cycles.

    Every filter node starts at the locked v(ctrl) plus VCTRL_OFFSET, and the first
    divider edge falls PHASE_ERROR after the first reference edge at one period.
    The phase error is always the divider edge minus the reference edge, so a
    positive PHASE_ERROR places the divider late and the detector answers with
    an up pulse.
    The detector is tri-state and the pump gives +-Icp while up or down is set,
    so cycle slips and pull-in are covered as well as small steps. OFFSETS are the
    modulator's ratio offsets after each reference falling edge, taken by the
    divider on its own output edge; by default they come from the HK-MASH model
    for k. RESET_OFFSET is the offset held from reset to the first falling edge.
    """
    if not isinstance(cycles, (int, np.integer)) or cycles < 20:
        raise ValueError("cycles = %r must be an integer of at least 20" % (cycles,))
    if not (math.isfinite(vctrl_offset) and math.isfinite(phase_error)):
        raise ValueError("preset offset and phase error must be finite")
    if abs(phase_error) >= p.period:
        raise ValueError("phase error %g s is not within one reference period" % phase_error)
    if offsets is None:
        offsets = modulator_output(p.k, cycles + 2)
    offsets = np.asarray(offsets, dtype=np.int64)
    if offsets.size < cycles + 2:
        raise ValueError("%d ratio offsets for %d cycles" % (offsets.size, cycles))
    period = p.period
    loop = _Loop(p, p.v_lock + vctrl_offset)
    if loop.frequency(loop.state) <= 0:
        raise ValueError("preset v(ctrl) stops the ring")

    # place the first divider edge
    boundary = loop.frequency(loop.state) * (period + phase_error)
    falls = 0
    ref_edges, div_edges, ref_phase = [], [], []

    # run one reference edge past the last cycle, so each edge has a divider edge on both sides
    while len(ref_edges) < cycles + 2:
        next_ref = (len(ref_edges) + 1) * period
        next_fall = (falls + 1.5) * period
        upcoming = min(next_ref, next_fall)
        ahead = loop.propagate(loop.state, upcoming - loop.time)
        if ahead[3] >= boundary:
            # find the divider edge before the next clock edge
            start = loop.state
            edge = brentq(lambda t: loop.propagate(start, t)[3] - boundary,
                          0.0, upcoming - loop.time, xtol=1e-16)
            loop.advance(loop.time + edge)
            div_edges.append(loop.time)
            loop.pump = 0 if loop.pump == 1 else -1
            boundary += p.n + (offsets[falls - 1] if falls else reset_offset)
            continue
        loop.advance(upcoming)
        if loop.frequency(loop.state) <= 0:
            raise ValueError("ring stopped at %g s" % loop.time)
        if upcoming == next_ref:
            ref_edges.append(loop.time)
            ref_phase.append(loop.state[3])
            loop.pump = 0 if loop.pump == -1 else 1
        else:
            falls += 1

    ref_edges = np.array(ref_edges[:cycles + 1])
    div_edges = np.array(div_edges)
    frequency = np.diff(ref_phase[:cycles + 1]) / period
    return Transient(
        time=ref_edges[:-1],
        frequency=frequency,
        vctrl=p.v0 + (frequency - p.f0) / p.kvco,
        phase_error=phase_errors(ref_edges[:-1], div_edges),
        ref_edges=ref_edges,
        div_edges=div_edges,
        target=p.target,
    )


# Measurements shared with the loop benches

def phase_errors(ref_edges, div_edges):
    """Divider edge minus the nearest reference edge, for each reference edge.

    A positive error is a late divider edge, which the detector answers with up.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size < 1 or div_edges.size < 2:
        raise ValueError("too few edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(div_edges))):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise ValueError("edge times must rise")
    after = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before = after - 1
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    return np.where(np.abs(early) <= np.abs(late), early, late)


def settling_time(time, frequency, target, tolerance, window):
    """First time after which the frequency, averaged over WINDOW samples, stays within TOLERANCE of TARGET.

    The average removes the modulator's cycle-to-cycle ripple. The time given is
    the start of the first window of the settled stretch.
    """
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if time.shape != frequency.shape or time.ndim != 1:
        raise ValueError("time and frequency must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(frequency))):
        raise ValueError("time and frequency must be finite")
    if tolerance <= 0 or not isinstance(window, (int, np.integer)) or window < 1:
        raise ValueError("tolerance must be positive and window a whole number of samples")
    if time.size < 2 * window:
        raise ValueError("%d samples are too few for a window of %d" % (time.size, window))
    average = np.convolve(frequency - target, np.ones(window) / window, mode="valid")
    outside = np.nonzero(np.abs(average) > tolerance)[0]
    if outside.size and outside[-1] == average.size - 1:
        raise ValueError("frequency has not settled within %g Hz by the end" % tolerance)
    first = outside[-1] + 1 if outside.size else 0
    return float(time[first] - time[0])


def peak_deviation(frequency, target, window):
    """Signed largest departure from TARGET of the frequency averaged over WINDOW samples."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or not np.all(np.isfinite(frequency)):
        raise ValueError("frequency must be a finite 1-D array")
    if not isinstance(window, (int, np.integer)) or not 1 <= window <= frequency.size:
        raise ValueError("window must be a whole number of samples within the record")
    average = np.convolve(frequency - target, np.ones(window) / window, mode="valid")
    return float(average[np.argmax(np.abs(average))])


def trajectory_error(measured, modelled, span, final):
    """RMS difference of two phase trajectories over their first SPAN samples, in percent of the measured one.

    Each trajectory is taken about the mean of its own last FINAL samples, so a
    constant offset between them does not count. The measured trajectory's RMS
    about its final value over the same SPAN is the 100% mark.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or measured.shape != modelled.shape:
        raise ValueError("trajectories must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("trajectories must be finite")
    for name, value in (("span", span), ("final", final)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 2:
            raise ValueError("%s = %r must be a whole number of at least 2 samples" % (name, value))
    if measured.size < max(span, final):
        raise ValueError("%d samples, need %d" % (measured.size, max(span, final)))
    ours = measured[:span] - measured[-final:].mean()
    theirs = modelled[:span] - modelled[-final:].mean()
    scale = math.sqrt(np.mean(ours ** 2))
    if scale == 0:
        raise ValueError("the measured trajectory never leaves its final value")
    return float(math.sqrt(np.mean((theirs - ours) ** 2)) / scale * 100.0)


def report(p, label):
    fc, pm = margins(p)
    fc_sampled, pm_sampled = margins(p, sampled=True)
    print("%s N = %d, k = %d, Icp %.2f uA: fc = %.3f MHz, phase margin %.1f deg with the half-period delay;"
          " sampled fc = %.3f MHz, phase margin %.1f deg; closed-loop -3 dB at %.2f MHz"
          % (label, p.n, p.k, p.icp * 1e6, fc / 1e6, pm, fc_sampled / 1e6, pm_sampled,
             closed_loop_bandwidth(p) / 1e6))


def main():
    p = LoopParameters()
    print("plan filter with Kvco 2 pi x %.0f MHz/V" % (p.kvco / 1e6))
    for n in range(N_RANGE[0], N_RANGE[1] + 1):
        report(LoopParameters(n=n), "fixed pump,")

    # scale the pump with N as the trim does, in 1.25 uA steps from code 32 at N = 9
    for n in range(N_RANGE[0], N_RANGE[1] + 1):
        report(LoopParameters(n=n, icp=1.25e-6 * round(32 * n / 9)), "trimmed pump,")


if __name__ == "__main__":
    main()

# Cycle-stepped analog side of the loop
import math

import numpy as np

from txpll import calibration
from txpll.model import loop
from txpll.model.blocks import BlockData

PRESCALE = 16
FORCE_TAU = 50e-9
FORCED_LEVEL = {1: 0.60, 2: 0.80, 3: 1.00}
WINDOW_LOW = 0.40
WINDOW_HEADROOM = 0.45
PUMP_COMPLIANCE = 0.10
GRID_V = 1e-3
LEAST_FREQUENCY = 1e6


class ModelError(RuntimeError):
    pass


def pchip_slopes(x, y):
    """Knot slopes of the monotone cubic of Fritsch and Butland, with the three-point end rule.

    They are the slopes of scipy.interpolate.PchipInterpolator, written out because the
    controller bench's simulator loads this module, and importing scipy.interpolate there
    costs more CPU than every lock-time case it then runs.
    """
    steps = np.diff(x)
    secants = np.diff(y) / steps
    if x.size == 2:
        return np.full(2, secants[0])
    slopes = np.zeros_like(y)
    first, second = secants[:-1], secants[1:]
    weight_left, weight_right = 2 * steps[1:] + steps[:-1], steps[1:] + 2 * steps[:-1]
    monotone = (np.sign(first) == np.sign(second)) & (first != 0) & (second != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (weight_left + weight_right) / (weight_left / first + weight_right / second)
    slopes[1:-1] = np.where(monotone, mean, 0.0)
    for end, (near, far, step_near, step_far) in ((0, (secants[0], secants[1], steps[0], steps[1])),
                                                   (-1, (secants[-1], secants[-2], steps[-1], steps[-2]))):
        slope = ((2 * step_near + step_far) * near - step_near * far) / (step_near + step_far)
        if np.sign(slope) != np.sign(near):
            slope = 0.0
        elif np.sign(near) != np.sign(far) and abs(slope) > abs(3 * near):
            slope = 3 * near
        slopes[end] = slope
    return slopes


def pchip(x, y, at):
    """Values and slopes at AT, inside X, of the monotone cubic through the points (X, Y)."""
    slopes = pchip_slopes(x, y)
    index = np.clip(np.searchsorted(x, at, side="right") - 1, 0, x.size - 2)
    step = x[index + 1] - x[index]
    t = (at - x[index]) / step
    y0, y1, d0, d1 = y[index], y[index + 1], slopes[index] * step, slopes[index + 1] * step
    values = (y0 * (2 * t**3 - 3 * t**2 + 1) + d0 * (t**3 - 2 * t**2 + t)
              + y1 * (-2 * t**3 + 3 * t**2) + d1 * (t**3 - t**2))
    derivatives = (y0 * (6 * t**2 - 6 * t) + d0 * (3 * t**2 - 4 * t + 1)
                   + y1 * (-6 * t**2 + 6 * t) + d1 * (3 * t**2 - 2 * t)) / step
    return values, derivatives


class TuningCurve:
    """Ring frequency against v(ctrl) for one band, on a fine grid.

    The measured points are joined by a monotone cubic inside the table and
    extended by straight lines outside it, because the pump can drive v(ctrl)
    a little past the measured window.
    """

    def __init__(self, volts, frequencies, vdd):
        volts = np.asarray(volts, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if volts.ndim != 1 or volts.size < 2 or volts.shape != frequencies.shape:
            raise ValueError("a tuning curve needs two or more (v, f) points")
        if np.any(np.diff(volts) <= 0):
            raise ValueError("tuning-curve voltages must rise")
        if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
            raise ValueError("tuning-curve frequencies must be finite and positive")
        grid = np.arange(0.0, vdd + GRID_V, GRID_V)
        inside = np.clip(grid, volts[0], volts[-1])
        values, slopes = pchip(volts, frequencies, inside)
        self.frequency_grid = (values + slopes * (grid - inside)).tolist()
        self.slope_grid = slopes.tolist()
        self.last = len(grid) - 1

    def at(self, v):
        """Return (frequency, slope) at v(ctrl) = V."""
        index = min(max(int(round(v / GRID_V)), 0), self.last)
        slope = self.slope_grid[index]
        return self.frequency_grid[index] + slope * (v - index * GRID_V), slope

    def frequency(self, v):
        return self.at(v)[0]


class _Segment:
    """Closed-form filter modes and ring phase over one stretch of constant inputs.

    Mode i follows z(t) = a e^(r t) + b + c t, where only the charge mode (the
    last) has a ramp c. v(ctrl) is a weighted sum of the modes, so the ring's
    phase integrates exactly once the tuning curve is taken as its tangent at
    the start of the stretch.
    """

    __slots__ = ("r0", "r1", "r2", "a0", "a1", "a2", "b0", "b1", "b2", "c2",
                 "v0", "v1", "v2", "vb", "vc", "rate", "slope", "phase0", "fixed")

    def modes(self, t):
        return (self.a0 * math.exp(self.r0 * t) + self.b0,
                self.a1 * math.exp(self.r1 * t) + self.b1,
                (self.a2 * math.exp(self.r2 * t) if self.r2 else 0.0) + self.b2 + self.c2 * t)

    def frequency(self, t):
        if self.fixed is not None:
            return self.fixed
        v = self.v0 * math.exp(self.r0 * t) + self.v1 * math.exp(self.r1 * t) + self.vb + self.vc * t
        if self.r2:
            v += self.v2 * math.exp(self.r2 * t)
        return self.rate + self.slope * v

    def phase(self, t):
        if self.fixed is not None:
            return self.phase0 + self.fixed * t
        integral = (self.v0 * math.expm1(self.r0 * t) / self.r0 + self.v1 * math.expm1(self.r1 * t) / self.r1
                    + self.vb * t + 0.5 * self.vc * t * t)
        if self.r2:
            integral += self.v2 * math.expm1(self.r2 * t) / self.r2
        return self.phase0 + self.rate * t + self.slope * integral

    def crossing(self, target, duration, end_phase):
        """Time within DURATION at which the phase reaches TARGET, or None."""
        if end_phase < target:
            return None
        low, high = 0.0, duration
        t = min(max((target - self.phase0) / self.frequency(0.0), 0.0), duration)
        for _ in range(60):
            error = self.phase(t) - target
            if abs(error) < 1e-9:
                return t
            if error > 0:
                high = t
            else:
                low = t
            step = t - error / self.frequency(t)
            t = step if low < step < high else 0.5 * (low + high)
        raise ModelError("divider edge not found to 1e-9 cycles")


class AnalogModel:
    """Filter, pump, detector and ring stepped from one reference edge to the next.

    Times are local to the current reference cycle, which starts at the
    reference's rising edge. The filter is kept in its modes, the ring's phase
    in ring cycles, and the divider fires each time the phase reaches the
    boundary that the ratios taken so far have set.
    """

    def __init__(self, blocks, period=1e-8):
        if not isinstance(blocks, BlockData):
            raise TypeError("blocks must be a BlockData")
        self.blocks = blocks
        self.period = period
        self.vdd = blocks.vdd
        self.curves = {band: TuningCurve(volts, frequencies, blocks.vdd)
                       for band, (volts, frequencies) in blocks.bands.items()}
        self.icp_up = [float(value) for value in blocks.icp_up]
        self.icp_down = [float(value) for value in blocks.icp_down]
        self.reset_pulse = float(blocks.reset_pulse)

        # filter modes from the state matrix
        parameters = loop.LoopParameters(r1=blocks.r1, c1=blocks.c1, c2=blocks.c2,
                                         r3=blocks.r3, c3=blocks.c3 + blocks.cin)
        a, b = loop.filter_state_space(parameters)
        eigenvalues, vectors = np.linalg.eig(a)
        if np.max(np.abs(np.imag(eigenvalues))) > 0 or np.max(np.abs(np.imag(vectors))) > 0:
            raise ModelError("filter modes are not real")
        eigenvalues = np.real(eigenvalues)
        vectors = np.real(vectors)

        # The filter has no path to ground, so one mode is the total charge
        # with eigenvalue zero. Set it to exactly zero to keep its ramp exact.
        zero = int(np.argmin(np.abs(eigenvalues)))
        if abs(eigenvalues[zero]) > 1e-6 * np.max(np.abs(eigenvalues)):
            raise ModelError("filter has no charge-holding mode")
        eigenvalues[zero] = 0.0
        order = [i for i in range(3) if i != zero] + [zero]
        eigenvalues = eigenvalues[order]
        vectors = vectors[:, order]
        inverse = np.linalg.inv(vectors)
        self.eigenvalues = eigenvalues.tolist()
        self.vectors = vectors.tolist()
        self.inverse = inverse.tolist()
        self.input = (inverse @ b).tolist()
        self.weights = vectors[2].tolist()
        self.pump_weights = vectors[0].tolist()
        self.level_mode = float((inverse @ np.ones(3))[2])

        # state
        self.modal = (0.0, 0.0, 0.0)
        self.set_nodes([0.80, 0.80, 0.80])
        self.phase = 0.0
        self.boundary = None
        self.time = 0.0
        self.running = False
        self.cal = 2
        self.band = 0
        self.code = 32
        self.up = False
        self.down = False
        self.reset_at = None
        self.scale = 1.0
        self.hold = None
        self.cycle_phase = 0.0
        self.start_offset = 8.0

    # Filter nodes

    def set_nodes(self, nodes):
        self.modal = tuple(sum(row[j] * nodes[j] for j in range(3)) for row in self.inverse)

    @property
    def nodes(self):
        """v(vcp), v(vc1) and v(ctrl)."""
        return [sum(row[m] * self.modal[m] for m in range(3)) for row in self.vectors]

    @property
    def vctrl(self):
        return sum(w * z for w, z in zip(self.weights, self.modal))

    # Controls

    def set_controls(self, en, cal, band, code):
        if not en:
            self.running = False
            self.boundary = None
            self.up = self.down = False
            self.reset_at = None
        else:
            self.running = True
        self.cal = cal
        self.band = band
        self.code = code

    def frequency(self):
        """Ring frequency at this instant."""
        if not self.running:
            return 0.0
        if self.hold is not None:
            return self.hold
        return self.scale * self.curves[self.band].frequency(self.vctrl)

    def pump_current(self):
        if self.cal != 0 or self.code < 1:
            return 0.0
        current = 0.0
        vcp = sum(w * z for w, z in zip(self.pump_weights, self.modal))
        if self.up and vcp < self.vdd - PUMP_COMPLIANCE:
            current += self.icp_up[self.code - 1]
        if self.down and vcp > PUMP_COMPLIANCE:
            current -= self.icp_down[self.code - 1]
        return current

    # Segments

    def _segment(self):
        z0, z1, z2 = self.modal
        w0, w1, w2 = self.weights
        segment = _Segment()
        if self.cal != 0:
            # every node settles to the forced level, which lies in the charge mode alone
            rate = -1.0 / FORCE_TAU
            steady = FORCED_LEVEL[self.cal] * self.level_mode
            segment.r0 = segment.r1 = segment.r2 = rate
            segment.a0, segment.a1, segment.a2 = z0, z1, z2 - steady
            segment.b0 = segment.b1 = segment.c2 = 0.0
            segment.b2 = steady
            segment.v0, segment.v1, segment.v2 = w0 * z0, w1 * z1, w2 * (z2 - steady)
            segment.vb, segment.vc = w2 * steady, 0.0
        else:
            current = self.pump_current()
            d0, d1, d2 = (gain * current for gain in self.input)
            r0, r1 = self.eigenvalues[0], self.eigenvalues[1]
            segment.r0, segment.r1, segment.r2 = r0, r1, 0.0
            segment.a0, segment.a1, segment.a2 = z0 + d0 / r0, z1 + d1 / r1, 0.0
            segment.b0, segment.b1, segment.b2 = -d0 / r0, -d1 / r1, z2
            segment.c2 = d2
            segment.v0, segment.v1, segment.v2 = w0 * segment.a0, w1 * segment.a1, 0.0
            segment.vb = w0 * segment.b0 + w1 * segment.b1 + w2 * z2
            segment.vc = w2 * d2
        vctrl = w0 * z0 + w1 * z1 + w2 * z2
        frequency, slope = self.curves[self.band].at(vctrl)
        segment.rate = self.scale * (frequency - slope * vctrl)
        segment.slope = self.scale * slope
        segment.phase0 = self.phase
        segment.fixed = self.hold
        return segment

    def _advance(self, segment, duration, phase=None):
        """Move the state DURATION along SEGMENT."""
        if duration <= 0:
            return
        self.modal = segment.modes(duration)
        self.phase = segment.phase(duration) if phase is None else phase
        self.time += duration

    def _check(self):
        if self.running and self.hold is None:
            frequency = self.frequency()
            if not (frequency > LEAST_FREQUENCY and math.isfinite(frequency)):
                raise ModelError("ring stopped at v(ctrl) = %.3f V in band %d" % (self.vctrl, self.band))

    # Reference cycle

    def reference_edge(self):
        """Rising reference edge at local time 0: the detector's up input is set."""
        self.cycle_phase = self.phase
        if not self.running:
            return
        if self.boundary is None:
            self.boundary = self.phase + self.start_offset
        self.up = True
        if self.down and self.reset_at is None:
            self._both(self.reset_pulse)

    def _both(self, reset_at):
        """Both detector outputs are set: reset them at RESET_AT.

        Where the two pump currents cancel, the reset pulse changes nothing in
        the filter and is taken at once to save a segment.
        """
        if self.pump_current() == 0.0:
            self.up = self.down = False
        else:
            self.reset_at = reset_at

    def next_divider_edge(self):
        """Advance to the next divider edge in this cycle and return its local time, or None.

        With None the state has been advanced to the end of the cycle.
        """
        while True:
            end = self.period
            if self.reset_at is not None and self.reset_at < end:
                end = self.reset_at
            if not self.running:
                self.time = end
                if end == self.period:
                    return None
                continue
            segment = self._segment()
            duration = end - self.time
            end_phase = segment.phase(duration)
            if self.boundary is not None:
                crossing = segment.crossing(self.boundary, duration, end_phase)
                if crossing is not None:
                    self._advance(segment, crossing)
                    self._check()
                    return self.time
            self._advance(segment, duration, end_phase)
            self._check()
            if end == self.reset_at:
                self.up = self.down = False
                self.reset_at = None
            if end == self.period:
                return None

    def divider_edge(self, ratio, scale=1.0, visible=True):
        """Take RATIO on the divider edge just found; a hidden edge reaches no detector."""
        self.boundary += ratio * scale
        if visible:
            self.down = True
            if self.up and self.reset_at is None:
                self._both(self.time + self.reset_pulse)

    def end_cycle(self):
        """Start the next cycle's local time; returns the cycle's mean ring frequency."""
        mean = (self.phase - self.cycle_phase) / self.period
        self.time -= self.period
        if self.reset_at is not None:
            self.reset_at -= self.period
        return mean


# Synthetic block data

def gain_bands(first, step, gain, curvature=0.0, vdd=1.8, points=11):
    """Eight bands with 0.80 V frequencies FIRST (1 + STEP)^b and gain GAIN at 0.80 V.

    CURVATURE bends each curve as f = f0 + gain (v - 0.8) (1 - curvature (v - 0.8)),
    so the 0.60 to 1.00 V secant keeps GAIN while the slope moves with v(ctrl).
    """
    volts = np.linspace(WINDOW_LOW, vdd - WINDOW_HEADROOM, points)
    bands = {}
    for band in range(8):
        centre = first * (1.0 + step) ** band
        frequencies = centre + gain * (volts - 0.8) * (1.0 - curvature * (volts - 0.8))
        bands[band] = (volts.tolist(), frequencies.tolist())
    return bands


def reach_bands(first, step, extra, vdd=1.8, gain=None):
    """Eight bands that reach exactly half the step to each neighbour plus EXTRA at the window edges.

    With GAIN each curve has that slope from 0.70 to 0.90 V and flattens
    beyond, as a ring limited by its headroom does.
    """
    centres = [first * (1.0 + step) ** band for band in range(9)]
    below_first = first / (1.0 + step)
    bands = {}
    for band in range(8):
        centre = centres[band]
        lower = centres[band - 1] if band else below_first
        below = 0.5 * (centre - lower) + extra * centre
        above = 0.5 * (centres[band + 1] - centre) + extra * centre
        volts = [WINDOW_LOW, 0.80, vdd - WINDOW_HEADROOM]
        frequencies = [centre - below, centre, centre + above]
        if gain is not None:
            volts = [WINDOW_LOW, 0.70, 0.80, 0.90, vdd - WINDOW_HEADROOM]
            frequencies = [centre - below, centre - 0.1 * gain, centre, centre + 0.1 * gain, centre + above]
        if np.any(np.diff(frequencies) <= 0):
            raise ValueError("band %d does not rise with v(ctrl)" % band)
        bands[band] = (volts, frequencies)
    return bands


def synthetic_blocks(bands, corner="synthetic", vdd=1.8, unit_current=1.25e-6, notes=None):
    """Block data with the filter and pump of the plan and the band table BANDS."""
    codes = [unit_current * code for code in range(1, calibration.CODE_RANGE[1] + 1)]
    return BlockData(corner=corner, vdd=vdd, temp=27.0, bands=bands, cin=0.02e-12,
                     icp_up=codes, icp_down=list(codes), r1=7.5e3, c1=61e-12, c2=1.9e-12,
                     r3=17.5e3, c3=0.55e-12, pfd_delay=100e-12, reset_pulse=200e-12,
                     ring_white=0.0, ring_flicker=0.0, pump_white=0.0, pump_corner=0.0,
                     notes=notes or {})

# Fractional spur of the sampled loop
import math
from dataclasses import dataclass

import numpy as np

from txpll.model import loop

MODULUS = loop.MODULUS
PERIODS = 128
SETTLE_PERIODS = 4
OFFSETS = MODULUS // 2


@dataclass
class Spur:
    """Largest mismatch spur of one k, at offset m f_ref / 509."""

    k: int
    m: int
    dbc: float

    def offset_hz(self, f_ref):
        return self.m * f_ref / MODULUS


@dataclass
class Levels:
    """Mismatch spur, matched-pump bin reading and floor of each row, in dBc, with each static offset in s."""

    spur: np.ndarray
    matched: np.ndarray
    floor: np.ndarray
    offsets: np.ndarray


@dataclass
class Pump:
    """Up and down currents in A at lock and the detector's reset pulse in s."""

    up: float
    down: float
    reset: float

    def __post_init__(self):
        for name in ("up", "down", "reset"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError("pump %s = %r is not a finite number" % (name, value))
        if self.up <= 0 or self.down <= 0 or self.reset < 0:
            raise ValueError("pump currents must be positive and the reset pulse not negative, got %g, %g, %g"
                             % (self.up, self.down, self.reset))

    @property
    def mean(self):
        return 0.5 * (self.up + self.down)

    @property
    def mismatch(self):
        """Up minus down over their mean."""
        return (self.up - self.down) / self.mean

    def charge(self, error):
        """Charge per reference cycle for phase errors ERROR in s (divider minus reference).

        A late divider gives up current for the error plus the reset pulse and down
        current for the reset pulse, an early one the reverse, so the gain is the up
        current above zero, the down current below it, and the reset pulse adds the
        difference of the two.
        """
        error = np.asarray(error, dtype=float)
        return np.where(error > 0, self.up, self.down) * error + (self.up - self.down) * self.reset

    @property
    def knots(self):
        return np.array([-1e-9, 0.0, 1e-9])


@dataclass
class ChargeCurve:
    """Net pump charge in C per reference cycle at each phase error in s (divider minus reference).

    Between the points the charge is linear in the error, and beyond the end points it
    follows the end segments. Fits of the late side (errors above zero) and the early side
    use the points from LINE_SPAN_S[0] to LINE_SPAN_S[1] away from zero, and the step is the
    gap of the two lines at zero over their mean slope.
    """

    errors: np.ndarray
    charges: np.ndarray

    LINE_SPAN_S = (0.3e-9, 2.5e-9)

    # Take measured errors a few ps short of the span's ends as inside it, because the bench
    # places each edge within 2 ps of its schedule
    SPAN_TOLERANCE_S = 5e-12

    def __post_init__(self):
        errors = np.asarray(self.errors, dtype=float)
        charges = np.asarray(self.charges, dtype=float)
        if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 5:
            raise ValueError("charge curve needs at least 5 errors with one charge each, got %s and %s"
                             % (errors.shape, charges.shape))
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise ValueError("charge curve holds NaN or infinity")
        order = np.argsort(errors, kind="stable")
        errors, charges = errors[order], charges[order]
        if np.any(np.diff(errors) <= 0):
            raise ValueError("charge curve has two points at one error")

        # Refuse a charge that falls with the error, because the loop would run away
        if np.any(np.diff(charges) <= 0):
            raise ValueError("charge does not rise with the phase error: %s fC at %s ns"
                             % (np.round(charges * 1e15, 3).tolist(), np.round(errors * 1e9, 3).tolist()))
        self.errors, self.charges = errors, charges
        self.late_line = self.side_line(1)
        self.early_line = self.side_line(-1)

    def side_line(self, sign):
        """(Slope in A, charge at zero in C) of a least-squares line through one side's points."""
        distance = sign * self.errors
        keep = ((distance >= self.LINE_SPAN_S[0] - self.SPAN_TOLERANCE_S)
                & (distance <= self.LINE_SPAN_S[1] + self.SPAN_TOLERANCE_S))
        if np.count_nonzero(keep) < 2:
            raise ValueError("fewer than 2 points %g to %g s %s zero" % (self.LINE_SPAN_S[0], self.LINE_SPAN_S[1],
                                                                         "above" if sign > 0 else "below"))
        slope, intercept = np.polyfit(self.errors[keep], self.charges[keep], 1)
        return float(slope), float(intercept)

    @property
    def mean(self):
        """Mean gain in A of the late and early lines."""
        return 0.5 * (self.late_line[0] + self.early_line[0])

    @property
    def slope_difference(self):
        """Late slope minus early slope over their mean."""
        return (self.late_line[0] - self.early_line[0]) / self.mean

    @property
    def step(self):
        """Gap of the late and early lines at zero error, in s of the mean gain."""
        return (self.late_line[1] - self.early_line[1]) / self.mean

    @property
    def knots(self):
        return self.errors

    def charge(self, error):
        error = np.asarray(error, dtype=float)
        x, y = self.errors, self.charges
        index = np.clip(np.searchsorted(x, error), 1, x.size - 1)
        left = index - 1
        return y[left] + (y[index] - y[left]) * (error - x[left]) / (x[index] - x[left])


@dataclass
class LinearPump:
    """Pump of gain MEAN in A without mismatch, step or offset."""

    mean: float

    @property
    def knots(self):
        return np.array([-1e-9, 1e-9])

    def charge(self, error):
        return self.mean * np.asarray(error, dtype=float)


def excursion(k, count):
    """Divider phase against the mean ratio in output cycles at each reference edge.

    X[n] sums y[i - 1] - k/509 for i < n, with y[-1] = 0, because the divider
    takes the modulator's offset on its own output edge, one cycle after the
    modulator's falling edge. This is the timing of the model's loop simulation.
    """
    offsets = loop.modulator_output(k, max(count - 2, 0))
    delayed = np.concatenate(([0], offsets))
    return np.concatenate(([0.0], np.cumsum(delayed - k / MODULUS)))[:count]


def static_offset(pump, error):
    """Phase offset in s that brings the mean pump charge over the excursion ERROR (s) to zero."""
    error = np.asarray(error, dtype=float) - np.mean(error)
    span = np.max(np.abs(error)) + np.max(np.abs(pump.knots)) + 1e-12
    balance = lambda offset: float(np.mean(pump.charge(error + offset)))
    from scipy.optimize import brentq

    return brentq(balance, -span, span, xtol=1e-15)


def transition(p):
    """State step over one reference period and the state jump per coulomb on C2.

    States are the deviations of v(vcp), v(vc1), v(ctrl) from lock and the ring's phase
    in cycles against the carrier.
    """
    a, b = loop.filter_state_space(p)
    a = np.pad(a, ((0, 1), (0, 1)))
    a[3, 2] = p.kvco
    from scipy.linalg import expm

    return expm(a * p.period), np.append(b, 0.0)


def charge_table(pumps):
    """Common error points and each pump's charge at them, so one lookup serves every row.

    Every pump is linear between its own knots and beyond its end knots, so it is also
    linear between the points of the union, and the table reproduces it exactly.
    """
    knots = np.unique(np.concatenate([np.asarray(pump.knots, dtype=float) for pump in pumps]))
    if knots.size < 2:
        raise ValueError("pumps give fewer than 2 error points")
    return knots, np.array([pump.charge(knots) for pump in pumps])


def simulate(params, excursions, pumps, settle):
    """Run the sampled loop with each row's pump charge curve, one row per case.

    The pump charge lands on C2 as an impulse at each reference edge and the
    filter and ring then run freely for one period, as in the model's sampled
    open loop. EXCURSIONS holds X[n] in output cycles for each row, PUMPS one
    pump per row (Pump, ChargeCurve or LinearPump). Returns (output phase in rad,
    phase error in s) after the first SETTLE cycles, and the static offset in s
    that each row started at.
    """
    excursions = np.atleast_2d(np.asarray(excursions, dtype=float))
    rows, count = excursions.shape
    if len(params) != rows or len(pumps) != rows:
        raise ValueError("%d parameter sets and %d pumps for %d excursions" % (len(params), len(pumps), rows))
    if not 0 <= settle < count:
        raise ValueError("settle %r must lie inside the %d cycles" % (settle, count))
    if not np.all(np.isfinite(excursions)):
        raise ValueError("excursion holds NaN or infinity")

    # step matrices and charge lines of every row
    steps, jumps = zip(*(transition(p) for p in params))
    steps, jumps = np.array(steps), np.array(jumps)
    f_out = np.array([p.target for p in params])
    knots, table = charge_table(pumps)
    slopes = np.diff(table, axis=1) / np.diff(knots)
    intercepts = table[:, :-1] - slopes * knots[:-1]

    # start the first error at the static offset, so the loop settles the excursion's start alone
    state = np.zeros((rows, 4))
    offsets = np.array([static_offset(pump, excursions[row, settle:] / f_out[row]) for row, pump in enumerate(pumps)])
    state[:, 3] = excursions[:, 0] - offsets * f_out

    # Advance every row in one product with a block-diagonal step and flat segment lookups,
    # because the cost of this loop is the count of numpy calls in each cycle, not their size.
    from scipy.linalg import block_diag

    block = block_diag(*steps)
    kicks = np.einsum("rij,rj->ri", steps, jumps)
    inner = knots[1:-1]
    first = np.arange(rows) * slopes.shape[1]
    slopes, intercepts = slopes.ravel(), intercepts.ravel()
    inverse = 1.0 / f_out
    targets = np.ascontiguousarray(excursions.T)
    flat = state.ravel()

    # run every row one reference cycle at a time
    phase = np.empty((count, rows))
    for n in range(count):
        now = flat[3::4]
        phase[n] = now
        error = (targets[n] - now) * inverse
        segment = np.searchsorted(inner, error) + first
        charge = intercepts[segment] + slopes[segment] * error
        advanced = (block @ flat).reshape(rows, 4)
        advanced += kicks * charge[:, None]
        flat = advanced.ravel()
    phase = phase.T
    errors = (excursions - phase) * inverse[:, None]
    return 2 * np.pi * phase[:, settle:], errors[:, settle:], offsets


def tone_levels(phase, periods):
    """Single-sideband level in dBc at every offset m f_ref / 509, m = 1..254, of each row.

    PHASE holds a whole number PERIODS of 509 samples, one a reference cycle, so
    each offset falls on its own bin and a rectangular window reads it exactly. A
    phase tone of peak A rad gives two sidebands of A / 2 each.
    """
    phase = np.atleast_2d(np.asarray(phase, dtype=float))
    if phase.shape[1] != MODULUS * periods or periods < 1:
        raise ValueError("record of %d samples is not %d periods of %d" % (phase.shape[1], periods, MODULUS))
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase holds NaN or infinity")
    spectrum = np.fft.rfft(phase - phase.mean(axis=1, keepdims=True), axis=1)
    amplitude = 2 * np.abs(spectrum[:, periods * np.arange(1, OFFSETS + 1)]) / phase.shape[1]
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / 2)


def floor_levels(phase, periods):
    """Median level of the bins between the tones, in dBc per bin, of each row."""
    phase = np.atleast_2d(np.asarray(phase, dtype=float))
    spectrum = np.fft.rfft(phase - phase.mean(axis=1, keepdims=True), axis=1)
    keep = np.arange(spectrum.shape[1]) % periods != 0
    amplitude = 2 * np.abs(spectrum[:, keep]) / phase.shape[1]
    return 20 * np.log10(np.median(amplitude, axis=1) / 2)


def mismatch_levels(params, excursions, pump, settle, periods):
    """Spur levels of PUMP at every fractional offset of each row.

    The loop runs twice on the same excursion, with PUMP and with a linear pump
    of the same mean gain, and the spur is read on the difference of the two
    output phases. The modulator's own quantisation noise
    is common to both runs and drops out; on its own it reads as a noise floor
    that falls with the record length, not as a line. The third stage's longer
    period spreads each line into neighbours about 386 Hz apart, so the reading
    moves by about 1.5 dB from one record of 128 periods to the next.
    """
    rows = len(params)
    matched = LinearPump(pump.mean)
    phase, _, offsets = simulate(list(params) * 2, list(excursions) * 2, [pump] * rows + [matched] * rows, settle)
    if phase.shape[1] != MODULUS * periods:
        raise ValueError("record of %d cycles after settling is not %d periods" % (phase.shape[1], periods))
    difference = phase[:rows] - phase[rows:]
    return Levels(tone_levels(difference, periods), tone_levels(phase[rows:], periods),
                  floor_levels(phase[rows:], periods), offsets[:rows])


def largest(spurs):
    """Spur of the highest level, the first of equals."""
    spurs = list(spurs)
    if not spurs:
        raise ValueError("no spur to pick from")
    if not all(math.isfinite(item.dbc) for item in spurs):
        raise ValueError("a spur level is not finite: %s" % [item.dbc for item in spurs])
    return max(spurs, key=lambda item: item.dbc)

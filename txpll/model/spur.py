# Fractional spur of the sampled loop
import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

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
    span = np.max(np.abs(error)) + 2 * pump.reset + 1e-12
    balance = lambda offset: float(np.mean(pump.charge(error + offset)))
    return brentq(balance, -span, span, xtol=1e-15)


def transition(p):
    """State step over one reference period and the state jump per coulomb on C2.

    States are the deviations of v(vcp), v(vc1), v(ctrl) from lock and the ring's phase
    in cycles against the carrier.
    """
    a, b = loop.filter_state_space(p)
    a = np.pad(a, ((0, 1), (0, 1)))
    a[3, 2] = p.kvco
    return expm(a * p.period), np.append(b, 0.0)


def simulate(params, excursions, pumps, settle):
    """Run the sampled loop with the sign-dependent pump, one row per case.

    The pump charge lands on C2 as an impulse at each reference edge and the
    filter and ring then run freely for one period, as in the model's sampled
    open loop. EXCURSIONS holds X[n] in output cycles for each row, PUMPS one
    Pump per row. Returns (output phase in rad, phase error in s) after the first
    SETTLE cycles, and the static offset in s that each row started at.
    """
    excursions = np.atleast_2d(np.asarray(excursions, dtype=float))
    rows, count = excursions.shape
    if len(params) != rows or len(pumps) != rows:
        raise ValueError("%d parameter sets and %d pumps for %d excursions" % (len(params), len(pumps), rows))
    if not 0 <= settle < count:
        raise ValueError("settle %r must lie inside the %d cycles" % (settle, count))
    if not np.all(np.isfinite(excursions)):
        raise ValueError("excursion holds NaN or infinity")

    # step matrices and pump currents of every row
    steps, jumps = zip(*(transition(p) for p in params))
    steps, jumps = np.array(steps), np.array(jumps)
    f_out = np.array([p.target for p in params])
    up = np.array([pump.up for pump in pumps])
    down = np.array([pump.down for pump in pumps])
    fixed = np.array([(pump.up - pump.down) * pump.reset for pump in pumps])

    # start the first error at the static offset, so the loop settles the excursion's start alone
    state = np.zeros((rows, 4))
    offsets = np.array([static_offset(pump, excursions[row, settle:] / f_out[row]) for row, pump in enumerate(pumps)])
    state[:, 3] = excursions[:, 0] - offsets * f_out

    # run every row one reference cycle at a time
    phase = np.empty((rows, count))
    errors = np.empty((rows, count))
    for n in range(count):
        phase[:, n] = state[:, 3]
        error = (excursions[:, n] - state[:, 3]) / f_out
        errors[:, n] = error
        charge = np.where(error > 0, up, down) * error + fixed
        state = np.einsum("rij,rj->ri", steps, state + jumps * charge[:, None])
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
    """Spur levels of the sign-dependent PUMP at every fractional offset of each row.

    The loop runs twice on the same excursion, with PUMP and with a matched pump
    of the same mean current and no reset charge, and the spur is read on the
    difference of the two output phases. The modulator's own quantisation noise
    is common to both runs and drops out; on its own it reads as a noise floor
    that falls with the record length, not as a line. The third stage's longer
    period spreads each line into neighbours about 386 Hz apart, so the reading
    moves by about 1.5 dB from one record of 128 periods to the next.
    """
    rows = len(params)
    matched = Pump(pump.mean, pump.mean, 0.0)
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

# Loop fit to the block benches
import math
from dataclasses import dataclass

import numpy as np

from txpll import calibration
from txpll.model import loop

SEARCH_VOLTAGE = 0.80
TRIM_VOLTAGES = (0.60, 1.00)
PHASES = 16

# Icp Kvco / (N + k/509) that the filter was designed for: 40 uA and 400 MHz/V at N = 9
DESIGN_GAIN = 40e-6 * 400e6 / 9
DESIGN_R1 = 7.5e3


class CalibrationError(ValueError):
    """A band search or trim that the sequencer counts as a failed calibration."""


@dataclass
class Fit:
    """Loop parameters after one band search and trim, with the counts that chose them."""

    n: int
    k: int
    band: int
    code: int
    delta: int
    search_phase: float
    trim_phases: tuple
    v_lock: float
    kvco: float
    icp_up: float
    icp_down: float
    params: loop.LoopParameters

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_down)

    @property
    def mismatch(self):
        return (self.icp_up - self.icp_down) / self.icp

    @property
    def pump_gain_error(self):
        """Icp Kvco / (N + k/509) at lock against the gain the filter was designed for."""
        return self.params.icp * self.params.kvco / self.params.ratio / DESIGN_GAIN - 1.0

    @property
    def gain_error(self):
        """Icp R1 Kvco / (N + k/509) against its design value, the trim's own error.

        The pump's unit current is vref over a resistor of R1's kind, so Icp R1
        is what the trim holds and what sets fc; the resistor corner drops out.
        """
        return self.params.r1 / DESIGN_R1 * (1.0 + self.pump_gain_error) - 1.0


def finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("%s holds a missing or non-finite value" % what)
    return values


def tuning(blocks, band):
    """Cubic spline of the band's frequency against v(ctrl) over the pump window."""
    if band not in blocks.bands:
        raise ValueError("band %r is missing from the band table" % band)
    voltages, frequencies = (finite(values, "band %d" % band) for values in blocks.bands[band])
    if voltages.size != frequencies.size or voltages.size < 4:
        raise ValueError("band %d needs at least 4 matching voltage and frequency points" % band)
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("band %d: control voltages must rise" % band)
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("band %d: frequency must be positive and rise with v(ctrl)" % band)
    if voltages[0] > min(TRIM_VOLTAGES) or voltages[-1] < max(TRIM_VOLTAGES):
        raise ValueError("band %d covers %.2f to %.2f V, not the trim levels"
                         % (band, voltages[0], voltages[-1]))
    from scipy.interpolate import CubicSpline

    return CubicSpline(voltages, frequencies)


def search(blocks, n, k, phase=0.0):
    """Band the sequencer keeps when every search count starts at PHASE of a pre_clk half-period."""
    def count(band):
        frequency = float(tuning(blocks, band)(SEARCH_VOLTAGE))
        return calibration.edge_count(frequency, calibration.SEARCH_CYCLES, phase)

    band, _ = calibration.band_search(count, n, k)
    return band


def deltas(f_low, f_high, phases=PHASES):
    """Every trim count difference over the start phases of the two counts.

    Returns {delta: (phase at 0.60 V, phase at 1.00 V)} with the first pair of
    phases that gives each delta.
    """
    found = {}
    grid = [index / phases for index in range(phases)]
    for low in grid:
        for high in grid:
            delta = (calibration.edge_count(f_high, calibration.TRIM_CYCLES, high)
                     - calibration.edge_count(f_low, calibration.TRIM_CYCLES, low))
            found.setdefault(delta, (low, high))
    return found


def lock_point(spline, voltages, target):
    """Control voltage and slope where the band reaches TARGET inside its window."""
    low, high = voltages[0], voltages[-1]
    if not spline(low) < target < spline(high):
        return None
    from scipy.optimize import brentq

    v_lock = brentq(lambda v: float(spline(v)) - target, low, high, xtol=1e-9)
    return v_lock, float(spline(v_lock, 1))


def pump_current(blocks, code):
    """Up and down currents of pump CODE."""
    up = finite(blocks.icp_up, "icp_up")[code - 1]
    down = finite(blocks.icp_down, "icp_down")[code - 1]
    if up <= 0 or down <= 0:
        raise ValueError("pump code %d gives up %g A, down %g A" % (code, up, down))
    return float(up), float(down)


def fit(blocks, n, k, phases=PHASES):
    """Every distinct calibration outcome at (N, k) over PHASES start phases of the counts.

    Raises CalibrationError when any outcome is one the sequencer would fail:
    a trim code outside calibration.CODE_RANGE, a delta of zero or less, or a band that cannot
    reach the target inside the pump window.
    """
    loop.validate(loop.LoopParameters(n=n, k=k))
    for band in range(calibration.BANDS):
        tuning(blocks, band)
    target = calibration.REFERENCE_HZ * (n + k / calibration.MODULUS)

    outcomes = {}
    for index in range(phases):
        phase = index / phases
        outcomes.setdefault(search(blocks, n, k, phase), phase)

    fits = []
    for band, search_phase in sorted(outcomes.items()):
        spline = tuning(blocks, band)
        voltages = np.asarray(blocks.bands[band][0])
        point = lock_point(spline, voltages, target)
        if point is None:
            raise CalibrationError("N = %d, k = %d: band %d spans %.1f to %.1f MHz, target %.3f MHz"
                                   % (n, k, band, spline(voltages[0]) / 1e6,
                                      spline(voltages[-1]) / 1e6, target / 1e6))
        v_lock, kvco = point
        if not kvco > 0:
            raise CalibrationError("N = %d, k = %d: band %d has slope %g Hz/V at lock" % (n, k, band, kvco))

        f_low, f_high = (float(spline(v)) for v in TRIM_VOLTAGES)
        codes = {}
        for delta, trim_phases in sorted(deltas(f_low, f_high, phases).items()):
            code = calibration.trim_code(delta, n, k)
            if code is None:
                raise CalibrationError("N = %d, k = %d: band %d, delta %d gives no legal pump code"
                                       % (n, k, band, delta))
            codes.setdefault(code, (delta, trim_phases))

        for code, (delta, trim_phases) in sorted(codes.items()):
            up, down = pump_current(blocks, code)
            params = loop.LoopParameters(
                icp=0.5 * (up + down), kvco=kvco, f0=target, v0=v_lock, n=n, k=k,
                r1=blocks.r1, c1=blocks.c1, c2=blocks.c2, r3=blocks.r3, c3=blocks.c3 + blocks.cin,
                f_ref=calibration.REFERENCE_HZ)
            fits.append(Fit(n, k, band, code, delta, search_phase, trim_phases,
                            v_lock, kvco, up, down, params))
    return fits


def margin(blocks, fitted):
    """Return (fc in Hz, phase margin in degrees) with the half-period delay and the detector's own delay.

    This is loop.margins, evaluated without building a transfer function.
    """
    p = fitted.params
    response = lambda f: loop.open_loop_gain(p, 2j * np.pi * f) * np.exp(-1j * np.pi * f * p.period)
    fc = loop.crossover(response, p.f_ref)
    pm = float((180.0 + np.degrees(np.angle(response(fc))) + 180.0) % 360.0 - 180.0)
    return fc, pm - 360.0 * fc * blocks.pfd_delay


def cases():
    """(N, k) pairs of the phase margin and lock time rows."""
    return [(n, k) for n in range(loop.N_RANGE[0], loop.N_RANGE[1] + 1) for k in (0, 254, 508)
            if n + k / loop.MODULUS <= loop.N_RANGE[1]]


def worst(items, key):
    """Item with the lowest KEY, the first of equals."""
    items = list(items)
    if not items:
        raise ValueError("nothing to pick a worst case from")
    values = [key(item) for item in items]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("a case gave a non-finite figure: %s" % values)
    return items[int(np.argmin(values))]

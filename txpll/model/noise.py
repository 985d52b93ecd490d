# Phase noise of the locked loop
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from txpll.model import loop, spur

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)
POINTS = 2000
SEQUENCE = 2**18
SEGMENT = 2**14
SOURCES = ("ring", "regulator", "pump", "r1", "r3", "quantisation")
JITTER_CASES = ((8, 254), (9, 254))
SAMPLED_CYCLES = 2**16
SAMPLED_SETTLE = 2048
SUPPLY_MATCH_V = 1e-3


class NoiseError(ValueError):
    """Block data that holds no device noise to estimate jitter from."""


@dataclass
class Spectrum:
    """One-sided output phase noise S(f) in rad^2/Hz of every source, at FREQUENCY in Hz.

    DUTY is the pump's conducting fraction in lock and MEAN_OFFSET the mean
    distance in seconds of the divider edge from the reference edge. The
    sources pass through a linear loop. SAMPLED is the modulator's quantisation
    through the sampled loop with the detector and pump's measured charge curve,
    which takes the place of the linear quantisation term in the non-linear total.
    """

    frequency: np.ndarray
    sources: dict
    f_out: float
    duty: float
    mean_offset: float
    sampled: np.ndarray = None

    @property
    def total(self):
        return sum(self.sources.values())

    @property
    def nonlinear_total(self):
        if self.sampled is None:
            raise NoiseError("the quantisation has not been run through the sampled loop")
        return self.total - self.sources["quantisation"] + self.sampled

    def jitter(self, name=None):
        """RMS jitter in seconds over the whole band through the linear loop, of one source or of them all."""
        density = self.total if name is None else self.sources[name]
        return integrated_jitter(self.frequency, density, self.f_out)

    def jitter_sampled(self):
        """RMS jitter of the quantisation through the sampled loop with the charge curve."""
        if self.sampled is None:
            raise NoiseError("the quantisation has not been run through the sampled loop")
        return integrated_jitter(self.frequency, self.sampled, self.f_out)

    def jitter_nonlinear(self):
        """RMS jitter of every source with the quantisation through the sampled loop."""
        return integrated_jitter(self.frequency, self.nonlinear_total, self.f_out)


def grid(points=POINTS):
    return np.geomspace(BAND[0], BAND[1], points)


def integrated_jitter(frequency, density, f_out):
    """sqrt of the integral of S(f) in rad^2/Hz, as seconds at F_OUT."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be matching arrays of two or more points")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("phase noise density must be finite and non-negative")
    if np.any(np.diff(frequency) <= 0) or not f_out > 0:
        raise ValueError("frequencies must rise and the output frequency must be positive")
    variance = np.trapezoid(density, frequency)
    return math.sqrt(variance) / (2 * math.pi * f_out)


def transfers(p, frequency):
    """Closed-loop H = L / (1 + L) and error 1 / (1 + L), with L the open loop with its half-period delay."""
    gain = loop.open_loop_response(p, frequency, delay=True)
    return gain / (1 + gain), 1 / (1 + gain)


def filter_transfers(p, frequency):
    """v(ctrl) per unit of pump current, of R1's and of R3's series noise voltage, with the loop open.

    Nodes vcp, vc1, vctrl; R1 runs from vcp to vc1 and R3 from vcp to vctrl, each
    with its noise source in series.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g1, g3 = 1 / p.r1, 1 / p.r3
    admittance = np.zeros(s.shape + (3, 3), dtype=complex)
    admittance[..., 0, 0] = s * p.c2 + g1 + g3
    admittance[..., 0, 1] = admittance[..., 1, 0] = -g1
    admittance[..., 0, 2] = admittance[..., 2, 0] = -g3
    admittance[..., 1, 1] = s * p.c1 + g1
    admittance[..., 2, 2] = s * p.c3 + g3
    drives = np.zeros(s.shape + (3, 3), dtype=complex)
    drives[..., :, 0] = [1, 0, 0]
    drives[..., :, 1] = [g1, -g1, 0]
    drives[..., :, 2] = [g3, 0, -g3]
    vctrl = np.linalg.solve(admittance, drives)[..., 2, :]
    return vctrl[..., 0], vctrl[..., 1], vctrl[..., 2]


def ring_noise(blocks, p, frequency):
    """Free-running ring L(f) as S(f) = 2 L(f), high-passed by the loop."""
    free = 2 * (blocks.ring_white / frequency**2 + blocks.ring_flicker / frequency**3)
    return free * np.abs(transfers(p, frequency)[1]) ** 2


def supply_point(blocks, band, control):
    """Supply entry of BLOCKS measured at BAND and v(ctrl) CONTROL."""
    for entry in blocks.supply:
        if entry["band"] == band and abs(entry["control"] - control) <= SUPPLY_MATCH_V:
            return entry
    raise NoiseError("the block data holds no regulator noise and supply gain at band %d, v(ctrl) %.3f V"
                     % (band, control))


def log_interpolate(frequency, points, values):
    """VALUES at POINTS interpolated in log-log at FREQUENCY, which must lie inside POINTS."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.shape != values.shape or points.size < 2:
        raise ValueError("interpolation needs two or more points with one value each")
    if not (np.all(np.isfinite(values)) and np.all(values > 0) and np.all(np.diff(points) > 0) and points[0] > 0):
        raise ValueError("interpolation needs positive values at rising positive points")
    if frequency[0] < points[0] * (1 - 1e-9) or frequency[-1] > points[-1] * (1 + 1e-9):
        raise ValueError("the density spans %g to %g Hz, not %g to %g Hz"
                         % (points[0], points[-1], frequency[0], frequency[-1]))
    return np.exp(np.interp(np.log(frequency), np.log(points), np.log(values)))


def regulator_noise(entry, p, frequency):
    """vreg noise of the bias and regulator times the ring's supply gain, as phase, high-passed by the loop.

    A vreg noise of S_v V^2/Hz moves the ring's frequency by gain^2 S_v Hz^2/Hz,
    which is gain^2 S_v / f^2 rad^2/Hz of phase.
    """
    density = log_interpolate(frequency, entry["frequency"], entry["density"])
    return entry["gain"] ** 2 * density / frequency**2 * np.abs(transfers(p, frequency)[1]) ** 2


def pump_noise(blocks, p, frequency, duty):
    """Pump noise referred to the reference phase by 2 pi / Icp, through (N + k/509) H.

    Scale the white part by the duty and the flicker part by its square, because
    slow noise reaches the filter as its mean over each reference cycle.
    """
    if not 0 < duty <= 1:
        raise ValueError("pump duty %r lies outside 0..1" % duty)
    current = blocks.pump_white * (duty + duty**2 * blocks.pump_corner / frequency)
    closed = np.abs(p.ratio * transfers(p, frequency)[0]) ** 2
    return current * (2 * np.pi / p.icp) ** 2 * closed


def resistor_noise(blocks, p, frequency):
    """4kTR of R1 and R3 at the corner's temperature, through v(ctrl) and the ring, high-passed by the loop."""
    kelvin = blocks.temp + 273.15
    if not kelvin > 0:
        raise ValueError("temperature %r degC is below absolute zero" % blocks.temp)
    _, to_r1, to_r3 = filter_transfers(p, frequency)
    ring = (p.kvco / frequency) ** 2 * np.abs(transfers(p, frequency)[1]) ** 2
    return {"r1": 4 * BOLTZMANN * kelvin * p.r1 * np.abs(to_r1) ** 2 * ring,
            "r3": 4 * BOLTZMANN * kelvin * p.r3 * np.abs(to_r3) ** 2 * ring}


@lru_cache(maxsize=4)
def divider_excursion(k, count=SEQUENCE):
    """Divider phase against the mean ratio, in output cycles, once a reference cycle.

    It is the running sum of the modulator's bit-exact output less k/509, with its
    mean removed because the loop holds the mean at the detector's offset. The
    array is cached and read-only.
    """
    offsets = loop.modulator_output(k, count)
    excursion = np.cumsum(offsets - k / loop.MODULUS)
    excursion = excursion - excursion.mean()
    excursion.flags.writeable = False
    return excursion


def quantisation_density(excursion, f_ref, segment=SEGMENT):
    """One-sided PSD of the divider excursion in cycles^2/Hz at the Welch bins, bin 0 dropped."""
    excursion = np.asarray(excursion, dtype=float)
    if excursion.size < 4 * segment or not np.all(np.isfinite(excursion)):
        raise ValueError("%d excursion samples are too few or not finite for segments of %d"
                         % (excursion.size, segment))

    # Import scipy.signal here, because it takes about a CPU-second to load and the pump and
    # fractional-spur benches import this module without needing it
    from scipy.signal import welch

    bins, density = welch(excursion, fs=f_ref, window="hann", nperseg=segment, detrend="constant")
    return bins[1:], density[1:]


def quantisation_noise(p, frequency, bins, density):
    """Divider excursion through the closed loop from divider phase to output, H, as rad^2/Hz."""
    if frequency[0] < bins[0] or frequency[-1] > bins[-1]:
        raise ValueError("the excursion spectrum spans %g to %g Hz, not %g to %g Hz"
                         % (bins[0], bins[-1], frequency[0], frequency[-1]))
    if not np.any(density):
        return np.zeros_like(frequency)

    # interpolate in log-log between bins, with a floor far below any term for empty bins
    floor = np.max(density) * 1e-30
    on_grid = np.exp(np.interp(np.log(frequency), np.log(bins), np.log(density + floor))) - floor
    on_grid = np.clip(on_grid, 0.0, None)
    return (2 * np.pi) ** 2 * on_grid * np.abs(transfers(p, frequency)[0]) ** 2


def pump_duty(blocks, p, excursion):
    """Fraction of a reference cycle in which the pump conducts in lock.

    Both sources conduct for the reset pulse, and one of them for as long as the
    modulator's excursion holds the divider edge off the reference edge.
    """
    mean_offset = float(np.mean(np.abs(excursion))) / p.target
    return (blocks.reset_pulse + mean_offset) / p.period, mean_offset


def spectrum(blocks, p, band, points=POINTS, count=SEQUENCE):
    """Output phase noise of every source for the fitted loop P locked in BAND (a model estimate)."""
    if blocks.notes.get("noise_measured") is False or not (blocks.ring_white or blocks.ring_flicker) \
            or not blocks.pump_white:
        raise NoiseError("the block data holds no ring or pump noise, and a noiseless run gives no random jitter")
    frequency = grid(points)
    excursion = divider_excursion(p.k, count)
    duty, mean_offset = pump_duty(blocks, p, excursion)
    bins, density = quantisation_density(excursion, p.f_ref)
    sources = {"ring": ring_noise(blocks, p, frequency),
               "regulator": regulator_noise(supply_point(blocks, band, p.v_lock), p, frequency),
               "pump": pump_noise(blocks, p, frequency, duty)}
    sources.update(resistor_noise(blocks, p, frequency))
    sources["quantisation"] = quantisation_noise(p, frequency, bins, density)
    for name, values in sources.items():
        if not np.all(np.isfinite(values)):
            raise ValueError("%s noise is not finite" % name)
    return Spectrum(frequency, sources, p.target, duty, mean_offset)


def case_curve(blocks, p):
    """Measured charge curve with its charges scaled to the case's pump current, so the step keeps its time."""
    if not blocks.charge:
        raise NoiseError("the block data holds no detector and pump charge curve")
    try:
        measured = spur.ChargeCurve(np.asarray(blocks.charge["errors"], float),
                                    np.asarray(blocks.charge["charges"], float))
    except ValueError as error:
        raise NoiseError("charge curve: %s" % error)
    return spur.ChargeCurve(measured.errors, measured.charges * (p.icp / measured.mean))


def sampled_density(phase, f_ref, frequency, segment=SEGMENT):
    """One-sided PSD in rad^2/Hz of output phase samples, one a reference cycle, on FREQUENCY."""
    bins, density = quantisation_density(phase, f_ref, segment)
    if not np.any(density):
        return np.zeros_like(frequency)
    floor = np.max(density) * 1e-30
    return log_interpolate(frequency, bins, density + floor) - floor


def sampled_quantisation(params, pumps, frequency, count=SAMPLED_CYCLES, settle=SAMPLED_SETTLE):
    """Output phase PSD of the modulator's excursion through the sampled loop with each row's pump.

    The record starts SETTLE cycles after the loop leaves its static offset and
    holds COUNT reference cycles. Returns the densities on FREQUENCY and each
    row's static offset in s.
    """
    if not params:
        raise ValueError("no case to run through the sampled loop")
    excursions = {k: spur.excursion(k, settle + count) for k in {p.k for p in params}}
    phase, _, offsets = spur.simulate(params, [excursions[p.k] for p in params], pumps, settle)
    densities = [sampled_density(row, p.f_ref, frequency) for row, p in zip(phase, params)]
    return densities, offsets


def spectra(blocks, fits):
    """Spectrum of every fitted case with its quantisation through the sampled loop, and the linear check.

    Each case runs twice in one sampled loop, once with the measured charge
    curve and once with a straight line of the same gain. Returns the spectra
    and, for each case, the straight line's quantisation jitter in s, which
    must agree with the linear term.
    """
    results = [spectrum(blocks, fitted.params, fitted.band) for fitted in fits]
    params = [fitted.params for fitted in fits]
    curves = [case_curve(blocks, p) for p in params]
    straight = [spur.LinearPump(p.icp) for p in params]
    frequency = results[0].frequency
    densities, _ = sampled_quantisation(params * 2, curves + straight, frequency)
    checks = []
    for index, result in enumerate(results):
        result.sampled = densities[index]
        checks.append(integrated_jitter(frequency, densities[len(fits) + index], result.f_out))
    return results, checks


def ssb_dbc(density):
    """L(f) in dBc/Hz from S(f) in rad^2/Hz."""
    return 10 * np.log10(np.asarray(density) / 2)

# Phase noise of the locked loop
import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.signal import welch

from txpll.model import loop

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)
POINTS = 2000
SEQUENCE = 2**20
SEGMENT = 2**14
SOURCES = ("ring", "pump", "r1", "r3", "quantisation")


class NoiseError(ValueError):
    """Block data that holds no device noise to estimate jitter from."""


@dataclass
class Spectrum:
    """One-sided output phase noise S(f) in rad^2/Hz of every source, at FREQUENCY in Hz.

    DUTY is the pump's conducting fraction in lock and MEAN_OFFSET the mean
    distance in seconds of the divider edge from the reference edge.
    """

    frequency: np.ndarray
    sources: dict
    f_out: float
    duty: float
    mean_offset: float

    @property
    def total(self):
        return sum(self.sources.values())

    def jitter(self, name=None):
        """RMS jitter in seconds over the whole band, of one source or of them all."""
        density = self.total if name is None else self.sources[name]
        return integrated_jitter(self.frequency, density, self.f_out)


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


def spectrum(blocks, p, points=POINTS, count=SEQUENCE):
    """Output phase noise of every source for the fitted loop P (a model estimate)."""
    if blocks.notes.get("noise_measured") is False or not (blocks.ring_white or blocks.ring_flicker) \
            or not blocks.pump_white:
        raise NoiseError("the block data holds no ring or pump noise, and a noiseless run gives no random jitter")
    frequency = grid(points)
    excursion = divider_excursion(p.k, count)
    duty, mean_offset = pump_duty(blocks, p, excursion)
    bins, density = quantisation_density(excursion, p.f_ref)
    sources = {"ring": ring_noise(blocks, p, frequency),
               "pump": pump_noise(blocks, p, frequency, duty)}
    sources.update(resistor_noise(blocks, p, frequency))
    sources["quantisation"] = quantisation_noise(p, frequency, bins, density)
    for name, values in sources.items():
        if not np.all(np.isfinite(values)):
            raise ValueError("%s noise is not finite" % name)
    return Spectrum(frequency, sources, p.target, duty, mean_offset)


def ssb_dbc(density):
    """L(f) in dBc/Hz from S(f) in rad^2/Hz."""
    return 10 * np.log10(np.asarray(density) / 2)

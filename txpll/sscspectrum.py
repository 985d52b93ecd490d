# Spread-spectrum figures of the output
import math
from dataclasses import dataclass

import numpy as np

from txpll import ssc_rtl
from txpll.model import noise, spur
from txpll.model import ssc as profile

N_INT, K_FRAC = 8, 254
WINDOW_S = 1e-6
RBW_HZ = 100e3
PERIODS = 3
LEAD = 2048
START = 8

# Crossing levels for the modulation rate, as fractions of the swing of the mean frequency
LOW_LEVEL, MIDDLE_LEVEL, HIGH_LEVEL = 0.3, 0.5, 0.7

# Average the window means once more before the crossings are read, because the
# modulator's noise moves each crossing and a symmetric average moves them all alike
RATE_SMOOTHING_S = 4e-6

# RBW kernel out to this many widths, where the Gaussian is below -100 dB
KERNEL_WIDTHS = 3.0


@dataclass
class Figures:
    """Spread-spectrum figures of one loop: spread and overshoot in ppm, rate in Hz, peak reduction in dB."""

    spread_ppm: float
    overshoot_ppm: float
    rate_hz: float
    reduction_db: float
    peak_off_db: float
    peak_on_db: float


def checked_phase(phase, least):
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < least:
        raise ValueError("phase must be a 1-D record of at least %d samples, got shape %s" % (least, phase.shape))
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase holds NaN or infinity")
    return phase


def window_samples(f_sample, window_s=WINDOW_S):
    if not (f_sample > 0 and window_s > 0):
        raise ValueError("sample rate and window must be positive")
    samples = round(window_s * f_sample)
    if samples < 1 or abs(samples - window_s * f_sample) > 1e-6 * samples:
        raise ValueError("a window of %g s is not a whole number of samples at %g Hz" % (window_s, f_sample))
    return samples


def mean_frequency_ppm(phase, f_out, f_sample, window_s=WINDOW_S):
    """Output frequency less F_OUT over each window of WINDOW_S, one window a sample, in ppm of F_OUT.

    PHASE is the output's phase in rad against a carrier at F_OUT, one sample
    a reference cycle, so a phase that rises means a frequency above F_OUT.
    """
    if not f_out > 0:
        raise ValueError("output frequency %r must be positive" % f_out)
    samples = window_samples(f_sample, window_s)
    phase = checked_phase(phase, 2 * samples + 1)
    rise = phase[samples:] - phase[:-samples]
    return rise / (2 * math.pi * window_s * f_out) * 1e6


def spread(mean_ppm):
    """Programmed rate less the lowest window mean, in ppm."""
    return -float(np.min(checked_phase(mean_ppm, 1)))


def overshoot(mean_ppm):
    """Highest window mean above the programmed rate in ppm, 0 when never above."""
    return max(0.0, float(np.max(checked_phase(mean_ppm, 1))))


def crossings(values, falling):
    """Interpolated indices where VALUES pass the middle level downwards (FALLING) or upwards.

    A crossing counts once VALUES have been beyond the far level on the side
    they leave, so noise on the middle level does not add crossings.
    """
    low, high = values.min(), values.max()
    swing = high - low
    if not swing > 0:
        raise ValueError("the mean frequency does not move")
    middle = low + MIDDLE_LEVEL * swing
    armed = False
    found = []
    sign = -1.0 if falling else 1.0
    start_level = low + (HIGH_LEVEL if falling else LOW_LEVEL) * swing
    for index in range(1, values.size):
        if sign * (start_level - values[index]) >= 0:
            armed = True
        if armed and sign * (values[index - 1] - middle) < 0 <= sign * (values[index] - middle):
            fraction = (middle - values[index - 1]) / (values[index] - values[index - 1])
            found.append(index - 1 + fraction)
            armed = False
    return found


def modulation_rate(mean_ppm, f_sample):
    """Modulation frequency in Hz from the mean spacing of the falling and of the rising middle crossings."""
    smoothing = window_samples(f_sample, RATE_SMOOTHING_S)
    values = checked_phase(mean_ppm, 2 * smoothing)
    values = np.convolve(values, np.ones(smoothing) / smoothing, mode="valid")
    periods = []
    for falling in (True, False):
        found = crossings(values, falling)
        if len(found) >= 2:
            periods.append((found[-1] - found[0]) / (len(found) - 1))
    if not periods:
        raise ValueError("fewer than two crossings of the middle level in either direction")
    return f_sample / float(np.mean(periods))


def rbw_trace(phase, f_sample, rbw=RBW_HZ):
    """Offset of each bin of the record from the carrier in Hz, and the power of a unit output within
    a resolution bandwidth RBW centred there, in dB.

    The RBW is a Gaussian filter of RBW between its -3 dB points, applied to
    the power spectrum of the output's complex envelope exp(j phase): the
    record is Hann-windowed, each bin's power is scaled so that the bins of a
    unit signal sum to 1, and every bin then collects its neighbours weighted
    by the filter's power response at their distance, as a swept analyser's
    trace reads. A tone reads 0 dB when the record spans many bins of the RBW.
    """
    phase = checked_phase(phase, 16)
    if not (f_sample > 0 and rbw > 0):
        raise ValueError("sample rate and RBW must be positive")
    spacing = f_sample / phase.size
    if rbw < 4 * spacing:
        raise ValueError("a record of %d samples resolves %g Hz, too coarse for an RBW of %g Hz"
                         % (phase.size, spacing, rbw))
    window = np.hanning(phase.size)
    spectrum = np.fft.fftshift(np.fft.fft(np.exp(1j * phase) * window))
    power = np.abs(spectrum) ** 2 / (phase.size * np.sum(window**2))
    reach = int(math.ceil(KERNEL_WIDTHS * rbw / spacing))
    distance = np.arange(-reach, reach + 1) * spacing
    kernel = np.exp(-4 * math.log(2) * (distance / rbw) ** 2)
    offsets = np.fft.fftshift(np.fft.fftfreq(phase.size, 1.0 / f_sample))
    return offsets, 10 * np.log10(np.convolve(power, kernel, mode="same"))


def rbw_peak(phase, f_sample, rbw=RBW_HZ):
    return float(np.max(rbw_trace(phase, f_sample, rbw)[1]))


def reduction(phase_off, phase_on, f_sample, rbw=RBW_HZ):
    """Peak in the RBW with spread off less with spread on, in dB, and the two peaks."""
    off, on = rbw_peak(phase_off, f_sample, rbw), rbw_peak(phase_on, f_sample, rbw)
    return off - on, off, on


def worst(results, nominal_rate_hz):
    """Worst of each figure over RESULTS: the deepest spread, the highest overshoot, the smallest
    reduction and the rate farthest from NOMINAL_RATE_HZ, each with its index in RESULTS."""
    results = list(results)
    if not results:
        raise ValueError("no result to pick from")
    for result in results:
        values = [result.spread_ppm, result.overshoot_ppm, result.rate_hz, result.reduction_db]
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise ValueError("a result holds a non-finite figure: %s" % result)
    pick = lambda key: max(range(len(results)), key=lambda index: (key(results[index]), -index))
    return {"spread_ppm": pick(lambda result: result.spread_ppm),
            "overshoot_ppm": pick(lambda result: result.overshoot_ppm),
            "rate_hz": pick(lambda result: abs(result.rate_hz - nominal_rate_hz)),
            "reduction_db": pick(lambda result: -result.reduction_db)}


def measure(phase_off, phase_on, f_out, f_sample):
    """Figures of one loop from its output phase with spread off and on, over the same stretch."""
    mean_ppm = mean_frequency_ppm(phase_on, f_out, f_sample)
    gain, off, on = reduction(phase_off, phase_on, f_sample)
    return Figures(spread(mean_ppm), overshoot(mean_ppm), modulation_rate(mean_ppm, f_sample), gain, off, on)


# Loop runs

def record_length():
    return PERIODS * 2 * profile.HALF_PERIOD


def rtl_ratios(binary):
    """RTL ratio after each falling edge with spread off and with spread on from edge LEAD.

    A write of N = 8, k = 254 with its clear comes on the first edge; the loop
    settles on the unspread ratio for LEAD edges before run rises.
    """
    count = LEAD + record_length() + 64
    clear = np.zeros(count, dtype=bool)
    clear[0] = True
    n_int = np.full(count, N_INT)
    k_frac = np.full(count, K_FRAC)
    ratios = []
    for on in (False, True):
        request = np.zeros(count, dtype=bool)
        if on:
            request[LEAD:] = True
        trace = ssc_rtl.trace(binary, clear, request, n_int, k_frac)
        if on and not trace.active[LEAD + 8:LEAD + record_length()].all():
            raise ValueError("the RTL profile is not active through the spread-on record")
        if not on and trace.active.any():
            raise ValueError("the RTL profile moves with run low")
        ratios.append(trace.ratio)
    return ratios


def excursion(ratio, word):
    """Divider phase against the programmed word in output cycles at each reference edge, from edge START.

    X[n] sums y[i - 1] for i < n, with y[-1] = 0 and y the ratio less W/509,
    because the divider takes each ratio on its own output edge, one cycle
    after the modulator's falling edge, as in the model's own excursion.
    """
    ratio = np.asarray(ratio)
    if ratio.ndim != 1 or ratio.size <= START + 2 or not np.issubdtype(ratio.dtype, np.integer):
        raise ValueError("ratio must be a 1-D integer record longer than %d edges" % (START + 2))
    offsets = profile.MODULUS * ratio[START:].astype(np.int64) - word
    delayed = np.concatenate(([0], offsets[:-1]))
    return np.concatenate(([0], np.cumsum(delayed[:-1]))) / profile.MODULUS


def phases(blocks, fits, binary):
    """Output phase in rad of every fitted loop over the record, spread off and spread on.

    The loop runs on the RTL's ratios with the measured charge curve, and each
    record starts on the edge where run rises.
    """
    ratios = rtl_ratios(binary)
    word = profile.MODULUS * N_INT + K_FRAC
    excursions = [excursion(ratio, word) for ratio in ratios]
    params = [fitted.params for fitted in fits]
    curves = [noise.case_curve(blocks, p) for p in params]
    phase, _, _ = spur.simulate(params * 2, [excursions[0]] * len(fits) + [excursions[1]] * len(fits),
                                curves * 2, LEAD - START)
    length = record_length()
    return phase[:len(fits), :length], phase[len(fits):, :length]


def run(blocks, fits, binary):
    """Figures of every fitted loop."""
    off, on = phases(blocks, fits, binary)
    return [measure(off[index], on[index], fitted.params.target, fitted.params.f_ref)
            for index, fitted in enumerate(fits)]

# Spread-spectrum measurement tests
import math

import numpy as np
import pytest
from scipy.special import jv

from txpll import ssc_rtl, sscspectrum
from txpll.mash_rtl import HarnessError
from txpll.model import fit
from txpll.model import ssc as profile
from txpll.model.blocks import BlockData
from txpll.sscspectrum import Figures

ROOT = ssc_rtl.ROOT

F_SAMPLE = 100e6
F_OUT = 850e6
RATE = F_SAMPLE / 3174
DEPTH_PPM = 4800.0
COUNT = 3 * 3174


def report(message):
    print(message, flush=True)


def triangle_phase(depth_ppm, rate, count=COUNT, sign=-1.0):
    """Output phase in rad of a triangular FM from the carrier to SIGN x DEPTH_PPM and back, at RATE."""
    cycle = np.arange(count) / F_SAMPLE * rate % 1.0
    shape = np.where(cycle < 0.5, 2 * cycle, 2 - 2 * cycle)
    frequency = sign * depth_ppm * 1e-6 * F_OUT * shape
    return 2 * np.pi * np.cumsum(frequency) / F_SAMPLE


def window_loss(depth_ppm, rate):
    """Depth lost at a vertex by a 1 us mean: a quarter of the window over the half-period."""
    return depth_ppm * sscspectrum.WINDOW_S / 4 * 2 * rate


def test_triangle_down_spread():
    mean = sscspectrum.mean_frequency_ppm(triangle_phase(DEPTH_PPM, RATE), F_OUT, F_SAMPLE)
    expected = DEPTH_PPM - window_loss(DEPTH_PPM, RATE)
    spread, overshoot = sscspectrum.spread(mean), sscspectrum.overshoot(mean)
    rate = sscspectrum.modulation_rate(mean, F_SAMPLE)
    report("down-spread triangle: spread %.2f ppm (expected %.2f), overshoot %.2f ppm, rate %.2f Hz (%.2f)"
           % (spread, expected, overshoot, rate, RATE))
    assert abs(spread - expected) < 0.5
    assert overshoot == 0.0
    assert abs(rate / RATE - 1) < 1e-4


def test_triangle_up_spread_reads_as_overshoot():
    mean = sscspectrum.mean_frequency_ppm(triangle_phase(DEPTH_PPM, RATE, sign=1.0), F_OUT, F_SAMPLE)
    loss = window_loss(DEPTH_PPM, RATE)
    assert abs(sscspectrum.overshoot(mean) - (DEPTH_PPM - loss)) < 0.5
    assert abs(sscspectrum.spread(mean) + loss) < 0.5


def test_offset_and_depth_scale():
    # A constant 80 ppm above the carrier
    phase = 2 * np.pi * 80e-6 * F_OUT * np.arange(COUNT) / F_SAMPLE
    mean = sscspectrum.mean_frequency_ppm(phase, F_OUT, F_SAMPLE)
    assert abs(sscspectrum.overshoot(mean) - 80) < 1e-6
    assert abs(sscspectrum.spread(mean) + 80) < 1e-6

    # Twice the depth at another output frequency
    mean = sscspectrum.mean_frequency_ppm(triangle_phase(2 * DEPTH_PPM, RATE), F_OUT, F_SAMPLE)
    assert abs(sscspectrum.spread(mean) - 2 * (DEPTH_PPM - window_loss(DEPTH_PPM, RATE))) < 1.0
    mean = sscspectrum.mean_frequency_ppm(triangle_phase(DEPTH_PPM, RATE), 2 * F_OUT, F_SAMPLE)
    assert abs(sscspectrum.spread(mean) - (DEPTH_PPM - window_loss(DEPTH_PPM, RATE)) / 2) < 0.5


@pytest.mark.parametrize("rate", [30e3, 33e3, 2 * RATE])
def test_rate(rate):
    count = int(3.2 * F_SAMPLE / rate)
    mean = sscspectrum.mean_frequency_ppm(triangle_phase(DEPTH_PPM, rate, count), F_OUT, F_SAMPLE)
    found = sscspectrum.modulation_rate(mean, F_SAMPLE)
    report("triangle at %.1f Hz reads %.2f Hz" % (rate, found))
    assert abs(found / rate - 1) < 1e-4


def test_rate_through_noise():
    noise = np.random.default_rng(1).normal(0.0, 2e-3, COUNT)
    mean = sscspectrum.mean_frequency_ppm(triangle_phase(DEPTH_PPM, RATE) + noise, F_OUT, F_SAMPLE)
    assert abs(sscspectrum.modulation_rate(mean, F_SAMPLE) / RATE - 1) < 2e-3


def test_tone_reads_full_power():
    time = np.arange(10000) / F_SAMPLE
    for offset in (0.0, 1.2345e6, -3.3e6):
        peak = sscspectrum.rbw_peak(2 * np.pi * offset * time, F_SAMPLE)
        report("tone at %+.4f MHz: %.3f dB in the RBW" % (offset / 1e6, peak))
        assert abs(peak) < 0.1
    gain, off, on = sscspectrum.reduction(np.zeros(10000), 2 * np.pi * 1e6 * time, F_SAMPLE)
    assert abs(gain) < 0.05


@pytest.mark.parametrize("index", [1.0, 2.405, 4.81])
def test_resolved_phase_modulation(index):
    # Lines 1 MHz apart, each alone in the RBW, of power J_n(index)^2
    time = np.arange(10000) / F_SAMPLE
    peak = sscspectrum.rbw_peak(index * np.sin(2 * np.pi * 1e6 * time), F_SAMPLE)
    expected = 10 * math.log10(max(jv(n, index) ** 2 for n in range(-12, 13)))
    report("phase modulation of index %.3f at 1 MHz: %.3f dB, expected %.3f dB" % (index, peak, expected))
    assert abs(peak - expected) < 0.15


def test_resolution_bandwidth():
    # Lines 50 kHz apart, half a width, so the peak depends on the filter's width and shape
    index, spacing, rbw = 1.0, 50e3, sscspectrum.RBW_HZ
    time = np.arange(10000) / F_SAMPLE
    peak = sscspectrum.rbw_peak(index * np.sin(2 * np.pi * spacing * time), F_SAMPLE)
    lines = np.arange(-8, 9)
    centres = np.linspace(-spacing, spacing, 201)
    collected = [np.sum(jv(lines, index) ** 2 * 2.0 ** (-4 * ((lines * spacing - centre) / rbw) ** 2))
                 for centre in centres]
    expected = 10 * math.log10(max(collected))
    report("phase modulation of index 1 at 50 kHz: %.3f dB, expected %.3f dB" % (peak, expected))
    assert abs(peak - expected) < 0.1


def line_spectrum_peak(depth_ppm, rate, rbw, points=2**16):
    """RBW peak in dB of a triangular FM from its exact line spectrum.

    The envelope is a carrier at the mean offset times a periodic part, whose
    Fourier series over one period gives lines at the mean plus multiples of
    RATE, and the Gaussian RBW collects them by its power response.
    """
    time = np.arange(points) / (points * rate)
    cycle = time * rate
    shape = np.where(cycle < 0.5, 2 * cycle, 2 - 2 * cycle)
    deviation = -depth_ppm * 1e-6 * F_OUT * (shape - 0.5)
    periodic = np.exp(2j * np.pi * np.cumsum(deviation) / (points * rate))
    power = np.abs(np.fft.fft(periodic) / points) ** 2
    lines = np.fft.fftfreq(points, 1.0 / points) * rate
    keep = np.abs(lines) < 4 * depth_ppm * 1e-6 * F_OUT
    centres = np.arange(-depth_ppm * 1e-6 * F_OUT, depth_ppm * 1e-6 * F_OUT, 2e3)
    collected = [np.sum(power[keep] * 2.0 ** (-4 * ((lines[keep] - centre) / rbw) ** 2)) for centre in centres]
    return 10 * math.log10(max(collected))


def test_triangle_reduction_from_its_lines():
    for depth in (DEPTH_PPM / 2, DEPTH_PPM, 2 * DEPTH_PPM):
        gain, _, on = sscspectrum.reduction(np.zeros(COUNT), triangle_phase(depth, RATE), F_SAMPLE)
        expected = line_spectrum_peak(depth, RATE, sscspectrum.RBW_HZ)
        report("triangle of %.0f ppm: RBW peak %.2f dB, %.2f dB from its lines, reduction %.2f dB"
               % (depth, on, expected, gain))
        assert abs(on - expected) < 0.1


def test_excursion():
    word = 8 * 509 + 254
    found = sscspectrum.excursion(np.full(40, 9), word)
    expected = np.maximum(np.arange(40 - sscspectrum.START) - 1, 0) * 255 / 509
    assert np.allclose(found, expected)
    assert np.allclose(sscspectrum.excursion(np.full(40, 8), 8 * 509), 0.0)
    with pytest.raises(ValueError):
        sscspectrum.excursion(np.full(40, 9.0), word)
    with pytest.raises(ValueError):
        sscspectrum.excursion(np.full(5, 9), word)


def test_worst_in_both_orders():
    first = Figures(4700.0, 3.0, 31.5e3, 13.0, 0.0, -13.0)
    second = Figures(4800.0, 1.0, 31.7e3, 12.0, 0.0, -12.0)
    for results, offset in (([first, second], 0), ([second, first], 1)):
        picks = sscspectrum.worst(results, 31.506e3)
        assert results[picks["spread_ppm"]] is second
        assert results[picks["overshoot_ppm"]] is first
        assert results[picks["rate_hz"]] is second
        assert results[picks["reduction_db"]] is second
    with pytest.raises(ValueError):
        sscspectrum.worst([], 31.506e3)
    with pytest.raises(ValueError):
        sscspectrum.worst([Figures(float("nan"), 0.0, 31.5e3, 12.0, 0.0, -12.0)], 31.506e3)


def test_garbled_input_fails():
    phase = triangle_phase(DEPTH_PPM, RATE)
    broken = phase.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        sscspectrum.mean_frequency_ppm(broken, F_OUT, F_SAMPLE)
    with pytest.raises(ValueError):
        sscspectrum.mean_frequency_ppm(phase[:150], F_OUT, F_SAMPLE)
    with pytest.raises(ValueError):
        sscspectrum.mean_frequency_ppm(phase.reshape(2, -1), F_OUT, F_SAMPLE)
    with pytest.raises(ValueError):
        sscspectrum.mean_frequency_ppm(phase, F_OUT, 99.5e6)
    with pytest.raises(ValueError):
        sscspectrum.mean_frequency_ppm(phase, 0.0, F_SAMPLE)
    with pytest.raises(ValueError):
        sscspectrum.spread([])
    with pytest.raises(ValueError):
        sscspectrum.modulation_rate(np.zeros(COUNT), F_SAMPLE)

    # Under one period gives a single crossing each way
    short = sscspectrum.mean_frequency_ppm(phase[:3000], F_OUT, F_SAMPLE)
    with pytest.raises(ValueError):
        sscspectrum.modulation_rate(short, F_SAMPLE)
    with pytest.raises(ValueError):
        sscspectrum.rbw_peak(broken, F_SAMPLE)
    with pytest.raises(ValueError):
        sscspectrum.rbw_peak(phase, F_SAMPLE, rbw=0.0)
    with pytest.raises(ValueError):
        sscspectrum.rbw_peak(phase[:1000], F_SAMPLE)


def test_loop_on_the_rtl_ratios():
    # Nominal block data, so the wiring from the RTL's ratios to the figures is tested without ngspice
    blocks = BlockData.load(ROOT / "tests/cases/model/nominal_blockdata.json")
    fitted = fit.fit(blocks, sscspectrum.N_INT, sscspectrum.K_FRAC, phases=1)[0]
    off, on = sscspectrum.phases(blocks, [fitted], ssc_rtl.harness())
    p = fitted.params
    assert off.shape == on.shape == (1, sscspectrum.record_length())
    still = sscspectrum.mean_frequency_ppm(off[0], p.target, p.f_ref)
    moving = sscspectrum.mean_frequency_ppm(on[0], p.target, p.f_ref)
    rate = sscspectrum.modulation_rate(moving, p.f_ref)
    report("nominal loop: spread off %.1f to %.1f ppm, spread on down to %.1f ppm at %.3f kHz"
           % (still.min(), still.max(), moving.min(), rate / 1e3))
    assert np.abs(still).max() < 200
    assert abs(rate / profile.rate_hz(p.f_ref) - 1) < 1e-3

    # Expect the mean frequency to start at the top and fall
    assert moving[:100].max() > -200 and moving[1500] < -4000


def test_missing_harness_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ssc_rtl, "BINARY", tmp_path / "harness")
    with pytest.raises(HarnessError):
        ssc_rtl.harness(build=False)

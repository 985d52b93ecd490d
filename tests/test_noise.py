# Phase noise model tests
import math
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest
from scipy.signal import lfilter

from txpll.model import fit, loop, noise
from txpll.model.blocks import BlockData

NOMINAL = Path(__file__).parent / "cases" / "model" / "nominal_blockdata.json"
BLOCKS = BlockData.load(NOMINAL)
FITTED = fit.fit(BLOCKS, 8, 254, phases=1)[0].params


def test_white_noise_integrates_by_hand():
    frequency = noise.grid()
    white = np.full(frequency.size, 1e-12)
    hand = math.sqrt(1e-12 * (50e6 - 10e3)) / (2 * math.pi * 850e6)
    jitter = noise.integrated_jitter(frequency, white, 850e6)
    print("white 1e-12 rad^2/Hz: %.4f ps, by hand %.4f ps" % (jitter * 1e12, hand * 1e12))
    assert jitter == pytest.approx(hand, rel=1e-6)


def test_white_noise_through_known_pole():
    # S0 |1 / (1 + j f / fc)|^2 integrates to S0 fc (atan(f2 / fc) - atan(f1 / fc))
    frequency = noise.grid(20000)
    fc = 2e6
    shaped = 1e-12 / (1 + (frequency / fc) ** 2)
    hand = math.sqrt(1e-12 * fc * (math.atan(50e6 / fc) - math.atan(10e3 / fc))) / (2 * math.pi * 850e6)
    jitter = noise.integrated_jitter(frequency, shaped, 850e6)
    print("white through a 2 MHz pole: %.5f ps, by hand %.5f ps" % (jitter * 1e12, hand * 1e12))
    assert jitter == pytest.approx(hand, rel=1e-4)


def test_integration_refuses_bad_input():
    frequency = noise.grid(10)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, np.full(10, -1e-12), 850e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, np.full(10, np.nan), 850e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, np.full(9, 1e-12), 850e6)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency[::-1], np.full(10, 1e-12), 850e6)


def test_filter_transfers_by_hand():
    p = FITTED
    frequency = np.array([1e3, 1e6])
    impedance, to_r1, to_r3 = noise.filter_transfers(p, frequency)
    total = p.c1 + p.c2 + p.c3
    print("at 1 kHz: |R1 to v(ctrl)| %.4f (C1 / C %.4f), |R3 to v(ctrl)| %.4f ((C1 + C2) / C %.4f)"
          % (abs(to_r1[0]), p.c1 / total, abs(to_r3[0]), (p.c1 + p.c2) / total))
    assert impedance == pytest.approx(loop.filter_impedance(p)(2j * np.pi * frequency), rel=1e-9)
    assert abs(to_r1[0]) == pytest.approx(p.c1 / total, rel=1e-3)
    assert abs(to_r3[0]) == pytest.approx((p.c1 + p.c2) / total, rel=1e-3)


def test_resistor_noise_follows_temperature():
    frequency = np.array([1e6])
    hot = noise.resistor_noise(replace(BLOCKS, temp=126.85), FITTED, frequency)
    cold = noise.resistor_noise(replace(BLOCKS, temp=-73.15), FITTED, frequency)
    assert hot["r1"] / cold["r1"] == pytest.approx(2.0, rel=1e-9)
    assert hot["r3"] / cold["r3"] == pytest.approx(2.0, rel=1e-9)


def test_ring_noise_passes_above_the_loop():
    frequency = np.array([20e3, 40e6])
    shaped = noise.ring_noise(BLOCKS, FITTED, frequency)
    free = 2 * (BLOCKS.ring_white / frequency**2 + BLOCKS.ring_flicker / frequency**3)
    print("ring through 1 - H: %.3e of free running at 20 kHz, %.3f at 40 MHz" % tuple(shaped / free))
    assert shaped[1] / free[1] == pytest.approx(1.0, abs=0.05)
    assert shaped[0] / free[0] < 1e-3


def test_pump_noise_at_low_offset():
    frequency = np.array([10e3])
    duty = 0.05
    current = BLOCKS.pump_white * (duty + duty**2 * BLOCKS.pump_corner / frequency)
    hand = current * (2 * np.pi / FITTED.icp) ** 2 * FITTED.ratio**2
    modelled = noise.pump_noise(BLOCKS, FITTED, frequency, duty)
    print("pump at 10 kHz: %.4e rad^2/Hz, by hand %.4e" % (modelled[0], hand[0]))
    assert modelled == pytest.approx(hand, rel=0.01)
    assert noise.pump_noise(replace(BLOCKS, pump_white=4e-23), FITTED, frequency, duty) == pytest.approx(2 * modelled)
    with pytest.raises(ValueError):
        noise.pump_noise(BLOCKS, FITTED, frequency, 1.5)


def test_quantisation_spectrum_by_hand():
    # third-order shaping of a uniform error of variance 1/12, summed once into divider phase
    excursion = noise.divider_excursion(254)
    bins, density = noise.quantisation_density(excursion, 100e6)
    for frequency in (1e6, 3e6, 10e6, 30e6):
        index = int(np.argmin(np.abs(bins - frequency)))
        hand = 2 / 12 * (2 * np.sin(np.pi * bins[index] / 100e6)) ** 4 / 100e6
        error_db = 10 * np.log10(density[index] / hand)
        print("%.0f MHz: %.2f dB from the hand spectrum" % (frequency / 1e6, error_db))
        assert abs(error_db) < 1.0


def test_quantisation_jitter_zero_at_integer_ratio():
    frequency = noise.grid()
    integer = fit.fit(BLOCKS, 8, 0, phases=1)[0].params
    excursion = noise.divider_excursion(0)
    bins, density = noise.quantisation_density(excursion, 100e6)
    zero = noise.integrated_jitter(frequency, noise.quantisation_noise(integer, frequency, bins, density), 800e6)
    excursion = noise.divider_excursion(254)
    bins, density = noise.quantisation_density(excursion, 100e6)
    fraction = noise.integrated_jitter(frequency, noise.quantisation_noise(FITTED, frequency, bins, density),
                                       FITTED.target)
    print("quantisation jitter %.3f ps at k = 0, %.3f ps at k = 254 (model estimate)" % (zero * 1e12, fraction * 1e12))
    assert zero == 0.0
    assert 5e-12 < fraction < 20e-12


def test_quantisation_against_sampled_loop_in_time():
    excursion = noise.divider_excursion(254)
    closed = control.ss2tf(control.feedback(loop.sampled_open_loop(FITTED), 1))
    numerator, denominator = np.ravel(closed.num[0][0]), np.ravel(closed.den[0][0])
    output = lfilter(numerator, denominator, excursion)[20000:]
    in_time = np.std(output) / FITTED.target
    spectrum = noise.spectrum(BLOCKS, FITTED)
    in_band = spectrum.jitter("quantisation")
    print("quantisation: %.3f ps through the sampled loop in time, %.3f ps from the spectrum"
          % (in_time * 1e12, in_band * 1e12))
    assert in_band == pytest.approx(in_time, rel=0.03)


def test_spectrum_terms_and_total():
    spectrum = noise.spectrum(BLOCKS, FITTED)
    terms = {name: spectrum.jitter(name) for name in noise.SOURCES}
    total = spectrum.jitter()
    print("nominal N 8, k 254: %s; total %.2f ps (model estimate)"
          % (", ".join("%s %.2f ps" % (name, value * 1e12) for name, value in terms.items()), total * 1e12))
    assert set(spectrum.sources) == set(noise.SOURCES)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in terms.values())), rel=1e-9)
    assert terms["quantisation"] > terms["ring"] > terms["pump"]
    assert total < 20e-12


def test_pump_duty_adds_excursion():
    excursion = np.array([1.0, -1.0] * 8)
    duty, offset = noise.pump_duty(BLOCKS, FITTED, excursion)
    assert offset == pytest.approx(1 / FITTED.target)
    assert duty == pytest.approx((BLOCKS.reset_pulse + 1 / FITTED.target) / FITTED.period)


def test_short_excursion_refused():
    with pytest.raises(ValueError):
        noise.quantisation_density(np.zeros(1000), 100e6)
    with pytest.raises(ValueError):
        noise.quantisation_density(np.full(noise.SEGMENT * 4, np.nan), 100e6)


def test_noiseless_block_data_refused():
    for change in ({"ring_white": 0.0, "ring_flicker": 0.0}, {"pump_white": 0.0},
                   {"notes": {"noise_measured": False}}):
        with pytest.raises(noise.NoiseError):
            noise.spectrum(replace(BLOCKS, **change), FITTED)


def test_ssb_level():
    assert noise.ssb_dbc(2e-9) == pytest.approx(-90.0)

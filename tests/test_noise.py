# Phase noise model tests
import math
from dataclasses import replace
from pathlib import Path

import control
import numpy as np
import pytest
from scipy.signal import lfilter, welch

from txpll.model import fit, loop, noise
from txpll.model.blocks import BlockData

NOMINAL = Path(__file__).parent / "cases" / "model" / "nominal_blockdata.json"
BLOCKS = BlockData.load(NOMINAL)
CASE = fit.fit(BLOCKS, 8, 254, phases=1)[0]
FITTED = CASE.params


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


def test_welch_matches_scipy():
    rng = np.random.default_rng(3)
    for size, segment in ((2**16 + 2048, noise.SEGMENT), (5000, 999), (4096, 1000)):
        values = np.cumsum(rng.normal(size=size)) + 0.5
        expected = welch(values, fs=100e6, window="hann", nperseg=segment, detrend="constant")
        found = noise.welch(values, 100e6, segment)
        print("%d samples in segments of %d: largest density error %.1e"
              % (size, segment, np.max(np.abs(found[1] / expected[1] - 1))))
        assert np.array_equal(found[0], expected[0])
        assert found[1] == pytest.approx(expected[1], rel=1e-9)


def test_welch_reads_a_white_level():
    # a white sequence of variance 4 at 100 MHz has a one-sided density of 8 / 100e6 per Hz
    values = np.random.default_rng(4).normal(scale=2.0, size=2**18)
    bins, density = noise.welch(values, 100e6, 2**12)
    level = np.mean(density[1:-1]) * 100e6
    print("white level %.3f, expected 8" % level)
    assert level == pytest.approx(8.0, rel=0.02)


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
    spectrum = noise.spectrum(BLOCKS, FITTED, CASE.band)
    in_band = spectrum.jitter("quantisation")
    print("quantisation: %.3f ps through the sampled loop in time, %.3f ps from the spectrum"
          % (in_time * 1e12, in_band * 1e12))
    assert in_band == pytest.approx(in_time, rel=0.03)


def test_spectrum_terms_and_total():
    spectrum = noise.spectrum(BLOCKS, FITTED, CASE.band)
    terms = {name: spectrum.jitter(name) for name in noise.SOURCES}
    total = spectrum.jitter()
    print("nominal N 8, k 254: %s; total %.2f ps (model estimate)"
          % (", ".join("%s %.2f ps" % (name, value * 1e12) for name, value in terms.items()), total * 1e12))
    assert set(spectrum.sources) == set(noise.SOURCES)
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in terms.values())), rel=1e-9)
    assert terms["regulator"] > terms["quantisation"] > terms["ring"] > terms["pump"]
    assert 20e-12 < total < 40e-12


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
                   {"notes": {"noise_measured": False}}, {"supply": []}):
        with pytest.raises(noise.NoiseError):
            noise.spectrum(replace(BLOCKS, **change), FITTED, CASE.band)
    with pytest.raises(noise.NoiseError):
        noise.case_curve(replace(BLOCKS, charge={}), FITTED)


# Regulator

def flat_supply(density=1e-13, gain=900e6, band=CASE.band, control=CASE.v_lock):
    return {"band": band, "control": control, "gain": gain, "frequency": [1e3, 1e8], "density": [density, density]}


def test_regulator_term_of_a_flat_density_by_hand(monkeypatch):
    # Open loop: gain^2 S0 / f^2 integrates to gain^2 S0 (1 / f1 - 1 / f2)
    frequency = noise.grid(20000)
    open_loop = lambda p, f: (np.zeros_like(f), np.ones_like(f))
    monkeypatch.setattr(noise, "transfers", open_loop)
    density = noise.regulator_noise(flat_supply(), FITTED, frequency)
    jitter = noise.integrated_jitter(frequency, density, 850e6)
    hand = math.sqrt(900e6**2 * 1e-13 * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 850e6)
    print("flat 316 nV/rtHz at 900 MHz/V, loop open: %.3f ps, by hand %.3f ps" % (jitter * 1e12, hand * 1e12))
    assert jitter == pytest.approx(hand, rel=1e-3)


def test_regulator_term_through_a_known_high_pass(monkeypatch):
    # |E|^2 = f^2 / (f^2 + fc^2) turns it into gain^2 S0 / fc (atan(f2 / fc) - atan(f1 / fc))
    frequency = noise.grid(20000)
    fc = 2e6
    high_pass = lambda p, f: (np.zeros_like(f), 1j * f / fc / (1 + 1j * f / fc))
    monkeypatch.setattr(noise, "transfers", high_pass)
    density = noise.regulator_noise(flat_supply(gain=450e6), FITTED, frequency)
    jitter = noise.integrated_jitter(frequency, density, 850e6)
    hand = math.sqrt(450e6**2 * 1e-13 / fc * (math.atan(50e6 / fc) - math.atan(10e3 / fc))) / (2 * math.pi * 850e6)
    print("flat density through a 2 MHz high pass: %.3f ps, by hand %.3f ps" % (jitter * 1e12, hand * 1e12))
    assert jitter == pytest.approx(hand, rel=1e-3)


def test_regulator_term_is_high_passed_by_the_loop():
    frequency = np.array([20e3, 40e6])
    shaped = noise.regulator_noise(flat_supply(), FITTED, frequency)
    free = 900e6**2 * 1e-13 / frequency**2
    assert shaped[0] / free[0] < 1e-3
    assert shaped[1] / free[1] == pytest.approx(1.0, abs=0.05)


def test_supply_point_matches_band_and_control():
    other = flat_supply(band=CASE.band + 1, gain=500e6)
    data = replace(BLOCKS, supply=[other, flat_supply(gain=700e6)])
    assert noise.supply_point(data, CASE.band, CASE.v_lock)["gain"] == 700e6
    assert noise.supply_point(data, CASE.band, CASE.v_lock + 0.5e-3)["gain"] == 700e6
    with pytest.raises(noise.NoiseError):
        noise.supply_point(data, CASE.band, CASE.v_lock + 5e-3)
    with pytest.raises(noise.NoiseError):
        noise.supply_point(data, CASE.band + 2, CASE.v_lock)


@pytest.mark.parametrize("change", [{"gain": float("nan")}, {"gain": -1e8}, {"band": 8}, {"density": [1e-13]},
                                    {"density": [1e-13, 0.0]}, {"frequency": [1e8, 1e3]}, {"control": "0.8"}])
def test_garbled_supply_entry_refused(change):
    entry = flat_supply()
    entry.update(change)
    with pytest.raises(ValueError):
        replace(BLOCKS, supply=[entry])
    entry = flat_supply()
    del entry["gain"]
    with pytest.raises(ValueError):
        replace(BLOCKS, supply=[entry])


# Sampled loop with the charge curve

def curve_blocks(step, slope=40e-6):
    errors = np.array([-2.4, -1, -0.3, -0.1, -0.05, -0.02, 0, 0.02, 0.05, 0.1, 0.3, 1, 2.4]) * 1e-9
    charges = slope * errors + np.where(errors > 0, slope * step, 0.0) + np.where(errors == 0, slope * step / 2, 0.0)
    return replace(BLOCKS, charge={"errors": errors.tolist(), "charges": charges.tolist(), "code": 30,
                                   "control": CASE.v_lock})


def test_case_curve_keeps_the_step_at_the_case_current():
    curve = noise.case_curve(curve_blocks(60e-12, slope=30e-6), FITTED)
    assert curve.mean == pytest.approx(FITTED.icp, rel=1e-9)
    assert curve.step == pytest.approx(60e-12, rel=1e-6)


def test_sampled_loop_without_a_step_gives_the_linear_total():
    results, checks = noise.spectra(curve_blocks(0.0), [CASE])
    spectrum = results[0]
    linear, sampled = spectrum.jitter("quantisation"), spectrum.jitter_sampled()
    print("no step: quantisation %.3f ps through the sampled loop, %.3f ps through the linear loop;"
          " totals %.3f and %.3f ps" % (sampled * 1e12, linear * 1e12, spectrum.jitter_nonlinear() * 1e12,
                                         spectrum.jitter() * 1e12))
    assert sampled == pytest.approx(linear, rel=0.01)
    assert checks[0] == pytest.approx(linear, rel=0.01)
    assert spectrum.jitter_nonlinear() == pytest.approx(spectrum.jitter(), rel=0.002)


def test_step_raises_the_sampled_quantisation():
    terms = []
    for step in (0.0, 50e-12, 100e-12):
        spectrum = noise.spectra(curve_blocks(step), [CASE])[0][0]
        terms.append(spectrum.jitter_sampled())
        added = math.sqrt(max(terms[-1] ** 2 - terms[0] ** 2, 0.0))
        print("step %3.0f ps: quantisation %.3f ps, %.2f ps added in quadrature, total %.3f ps"
              % (step * 1e12, terms[-1] * 1e12, added * 1e12, spectrum.jitter_nonlinear() * 1e12))
    added = [math.sqrt(value**2 - terms[0] ** 2) for value in terms[1:]]
    assert 3e-12 < added[0] < 9e-12
    assert 1.4 < added[1] / added[0] < 2.2


def test_nonlinear_total_needs_the_sampled_loop():
    spectrum = noise.spectrum(BLOCKS, FITTED, CASE.band)
    with pytest.raises(noise.NoiseError):
        spectrum.jitter_nonlinear()
    with pytest.raises(noise.NoiseError):
        spectrum.jitter_sampled()


@pytest.mark.parametrize("charges", [[0.0] * 13, [float("nan")] * 13, [1e-15] * 12])
def test_garbled_charge_curve_refused(charges):
    data = curve_blocks(50e-12)
    data.charge["charges"] = charges
    with pytest.raises((noise.NoiseError, ValueError)):
        noise.case_curve(data, FITTED)


def test_ssb_level():
    assert noise.ssb_dbc(2e-9) == pytest.approx(-90.0)

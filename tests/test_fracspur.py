# Fractional spur bench tests
import math
from pathlib import Path

import numpy as np
import pytest

from txpll import fracspur, ngspice
from txpll import pump as pump_bench
from txpll.measure import MeasureError
from txpll.model import fit, loop, mash, spur

CASES = Path(__file__).parent / "cases" / "fracspur"
ICP = 40e-6
RESET = 200e-12
PERIODS = 32
SETTLE = spur.MODULUS


def params(k, n=8):
    return loop.LoopParameters(icp=ICP, kvco=400e6, f0=100e6 * (n + k / spur.MODULUS), v0=0.8, n=n, k=k,
                               c3=0.575e-12)


def pump(mismatch, reset=RESET):
    return spur.Pump(ICP * (1 + mismatch / 2), ICP * (1 - mismatch / 2), reset)


def mismatch_spur(k, mismatches):
    """Largest mismatch spur in dBc and its offset index for each pump mismatch at one k."""
    excursion = spur.excursion(k, SETTLE + spur.MODULUS * PERIODS)
    found = []
    for mismatch in mismatches:
        levels = spur.mismatch_levels([params(k)], [excursion], pump(mismatch), SETTLE, PERIODS)
        found.append((float(np.max(levels.spur[0])), int(np.argmax(levels.spur[0])) + 1))
    return found


# Tone reading

@pytest.mark.parametrize("m, amplitude", [(1, 1e-3), (6, 2e-3), (254, 5e-4)])
def test_phase_tone_reads_its_level(m, amplitude):
    print("fracspur: phase tone of %g rad peak at offset %d/509 reads 20 log10(A/2)" % (amplitude, m))
    n = np.arange(spur.MODULUS * PERIODS)
    phase = amplitude * np.sin(2 * math.pi * m * n / spur.MODULUS + 0.7) + 0.3
    levels = spur.tone_levels(phase, PERIODS)[0]
    assert levels[m - 1] == pytest.approx(20 * math.log10(amplitude / 2), abs=0.01)
    assert np.max(np.delete(levels, m - 1)) < levels[m - 1] - 100


def test_tone_reading_needs_whole_periods():
    print("fracspur: a record that is not whole periods of 509, or holds NaN, is refused")
    with pytest.raises(ValueError):
        spur.tone_levels(np.zeros(spur.MODULUS * PERIODS - 1), PERIODS)
    phase = np.zeros(spur.MODULUS * PERIODS)
    phase[10] = np.nan
    with pytest.raises(ValueError):
        spur.tone_levels(phase, PERIODS)


# Pump charge and offset

def test_pump_gain_follows_the_sign_of_the_error():
    print("fracspur: late divider takes the up current, early divider the down current")
    charge = spur.Pump(41e-6, 39e-6, 0.0)
    assert charge.charge(1e-9) == pytest.approx(41e-15)
    assert charge.charge(-1e-9) == pytest.approx(-39e-15)
    assert charge.mismatch == pytest.approx(0.05)


def test_static_offset_balances_the_reset_charge():
    print("fracspur: 2 uA of extra up current over a 200 ps reset puts the divider 10.26 ps early")
    charge = spur.Pump(41e-6, 39e-6, 200e-12)
    offset = spur.static_offset(charge, np.zeros(100))
    assert offset == pytest.approx(-2e-6 * 200e-12 / 39e-6, rel=1e-6)
    swapped = spur.static_offset(spur.Pump(39e-6, 41e-6, 200e-12), np.zeros(100))
    assert swapped == pytest.approx(2e-6 * 200e-12 / 39e-6, rel=1e-6)


@pytest.mark.parametrize("arguments", [(-40e-6, 40e-6, 0.0), (40e-6, 0.0, 0.0), (40e-6, 40e-6, -1e-12),
                                       (float("nan"), 40e-6, 0.0), ("40e-6", 40e-6, 0.0), (None, 40e-6, 0.0)])
def test_pump_refuses_a_garbled_value(arguments):
    print("fracspur: pump %r is refused" % (arguments,))
    with pytest.raises(ValueError):
        spur.Pump(*arguments)


# Modulator excursion

def test_excursion_sums_the_delayed_offsets():
    print("fracspur: X[n] sums y[n - 2] and earlier, less k/509 a cycle")
    k = 6
    excursion = spur.excursion(k, 40)
    offsets = mash.output(k, 38)
    expected = [0.0, -k / 509]
    for n in range(2, 40):
        expected.append(expected[-1] + offsets[n - 2] - k / 509)
    assert np.allclose(excursion, expected)


def test_sampled_loop_follows_the_model_simulation():
    print("fracspur: matched pump against the model's edge-by-edge simulation at k = 6, 300 cycles")
    k, cycles = 6, 300
    p = params(k)
    offsets = loop.modulator_output(k, cycles + 2)
    reference = loop.simulate(p, 0.0, 0.0, cycles, offsets=offsets).phase_error[:cycles]
    _, errors, _ = spur.simulate([p], [spur.excursion(k, cycles)], [spur.Pump(ICP, ICP, 0.0)], 0)
    difference = errors[0] - reference
    print("fracspur: rms phase error %.1f ps, rms difference %.2f ps"
          % (np.std(reference) * 1e12, np.std(difference) * 1e12))
    assert np.std(reference) > 300e-12
    assert np.std(difference) < 0.02 * np.std(reference)


# Spur against mismatch

def test_matched_pump_leaves_no_line_at_the_fractional_offset():
    print("fracspur: output tone at 6/509 of the reference in the bench's record, matched pump against 1% mismatch")
    k = 6
    excursion = spur.excursion(k, SETTLE + spur.MODULUS * spur.PERIODS)
    phase, _, _ = spur.simulate([params(k)] * 2, [excursion] * 2, [pump(0.0), pump(0.01)], SETTLE)
    levels = spur.tone_levels(phase, spur.PERIODS)
    print("fracspur: matched %.1f dBc, 1%% mismatch %.1f dBc" % (levels[0][k - 1], levels[1][k - 1]))
    assert levels[1][k - 1] == pytest.approx(-60, abs=3)
    assert levels[0][k - 1] < levels[1][k - 1] - 20


def test_matched_pump_has_no_mismatch_spur_to_pick():
    print("fracspur: a pump without mismatch gives no finite spur, and the picker refuses it")
    k = 6
    excursion = spur.excursion(k, SETTLE + spur.MODULUS * PERIODS)
    levels = spur.mismatch_levels([params(k)], [excursion], pump(0.0), SETTLE, PERIODS)
    assert np.all(np.isneginf(levels.spur))
    with pytest.raises(ValueError):
        spur.largest([spur.Spur(k, 1, float(np.max(levels.spur)))])


def test_mismatch_spur_falls_with_the_mismatch():
    print("fracspur: 0.01% mismatch against 1% at k = 6 is 40 dB lower")
    (small, _), (large, m) = mismatch_spur(6, (0.0001, 0.01))
    print("fracspur: %.2f and %.2f dBc" % (small, large))
    assert m == 6
    assert large - small == pytest.approx(40, abs=1)


def test_doubling_the_mismatch_adds_6_db():
    print("fracspur: 1% and 2% mismatch at k = 6, either sign")
    (single, m1), (double, m2), (negative, m3) = mismatch_spur(6, (0.01, 0.02, -0.02))
    print("fracspur: %.2f, %.2f and %.2f dBc" % (single, double, negative))
    assert m1 == m2 == m3 == 6
    assert double - single == pytest.approx(6.02, abs=0.5)
    assert negative == pytest.approx(double, abs=0.5)


def test_small_k_spurs_above_k_254():
    print("fracspur: 2% mismatch, k = 6 against k = 254")
    (near, _), = mismatch_spur(6, (0.02,))
    (middle, _), = mismatch_spur(254, (0.02,))
    print("fracspur: k 6 %.2f dBc, k 254 %.2f dBc" % (near, middle))
    assert near > middle + 6


# Worst of

def test_largest_spur_in_both_orders():
    print("fracspur: the largest spur is picked whichever order it comes in")
    low, high = spur.Spur(3, 3, -62.0), spur.Spur(2, 2, -54.5)
    assert spur.largest([low, high]) is high
    assert spur.largest([high, low]) is high
    first, second = spur.Spur(1, 1, -55.0), spur.Spur(508, 1, -55.0)
    assert spur.largest([first, second]) is first


def test_largest_refuses_nothing_or_nan():
    print("fracspur: no spur, or a NaN level, is refused")
    with pytest.raises(ValueError):
        spur.largest([])
    with pytest.raises(ValueError):
        spur.largest([spur.Spur(1, 1, -60.0), spur.Spur(2, 2, float("nan"))])


def test_offset_of_a_spur():
    print("fracspur: m = 6 is 1.1788 MHz from a 100 MHz reference")
    assert spur.Spur(6, 6, -50.0).offset_hz(100e6) == pytest.approx(1.17878e6, rel=1e-5)


# Calibration at N = 8, k = 254

class RingStub(pump_bench.Bench):
    """Ring of 400 MHz/V whose bands sit 50 MHz apart at 0.80 V, in place of the pump bench's gain runs."""

    def __init__(self, slope=400e6):
        self.slope = slope
        self.asked = []

    def frequencies(self, band, levels, name):
        self.asked.append((band, name))
        return [700e6 + 50e6 * band + self.slope * (level - 0.8) for level in levels]


def test_calibration_trims_at_n_8():
    print("fracspur: band 3, count difference 51 and code 30 at N 8 (34 at N 9), lock 0.799754 V, 400 MHz/V")
    ring = RingStub()
    settings, lock, kvco = ring.calibrate([0.6, 0.8, 1.0], fracspur.N_INT, fracspur.K_CAL)
    assert settings == {"band": 3, "code": 30, "cal": 0}
    assert lock == pytest.approx(0.8 + (100e6 * (8 + 254 / 509) - 850e6) / 400e6, abs=1e-9)
    assert kvco == pytest.approx(400e6, rel=1e-6)
    assert ring.asked[-1] == (3, "trim")


def test_calibration_without_a_legal_code_fails():
    print("fracspur: a flat ring gives no count difference and no pump code")
    with pytest.raises(MeasureError):
        RingStub(slope=0.0).calibrate([0.6, 0.8, 1.0], fracspur.N_INT, fracspur.K_CAL)


# Pump from the pump bench's window run

def window(up_name="window_up.txt", down_name="window_down.txt", lock=0.8):
    sweeps = [pump_bench.read_window(CASES / name, 1.8) for name in (up_name, down_name)]
    return pump_bench.window_figures(sweeps[0], sweeps[1], lock)


def test_window_run_gives_the_pump_at_lock():
    print("fracspur: up 36.0 uA + 1 uA/V above 0.40 V, down 36.2 uA: at 0.80 V up 36.4 uA, +0.551%")
    charge = fracspur.lock_pump(window(), RESET)
    assert charge.up == pytest.approx(36.4e-6, rel=1e-6)
    assert charge.down == pytest.approx(36.2e-6, rel=1e-6)
    assert 100 * charge.mismatch == pytest.approx(0.5510, abs=1e-3)
    assert charge.reset == RESET
    low = fracspur.lock_pump(window(lock=0.4), RESET)
    assert 100 * low.mismatch == pytest.approx(-0.5540, abs=1e-3)


def test_swapped_window_runs_fail():
    print("fracspur: the down run read as the up run gives a negative current and is refused")
    with pytest.raises(MeasureError):
        window("window_down.txt", "window_up.txt")


@pytest.mark.parametrize("change", [{"up_lock": float("nan")}, {"down_lock": -36.2e-6}, {"mismatch_lock": -0.551},
                                    {"up_lock": 72.8e-6}])
def test_garbled_window_figures_fail(change):
    print("fracspur: window figures with %s are refused" % change)
    figures = dict(window(), **change)
    with pytest.raises(ValueError):
        fracspur.lock_pump(figures, RESET)


# Detector reset pulse

def instances(deck):
    return [line for line in deck.splitlines() if line.startswith("x")]


def charge_file(case, folder):
    """A detector case of ref, up and dn written as the charge run writes it, with no current."""
    waves = ngspice.read_wrdata(CASES / case, ["ref", "up", "dn"])
    time = waves["time"]
    columns = [time, np.zeros_like(time), time, waves["ref"], time, waves["ref"], time, waves["up"], time, waves["dn"]]
    path = folder / case
    np.savetxt(path, np.column_stack(columns))
    return path


def test_reset_pulse_is_read_on_the_second_edge_pair(tmp_path):
    print("fracspur: overlaps of 140 ps and then 200 ps, the second is read")
    assert fracspur.read_reset(charge_file("reset_two.txt", tmp_path), 1.8) == pytest.approx(200e-12, abs=1e-12)


def test_reset_pulse_that_sticks_on_the_second_edge_pair_fails(tmp_path):
    print("fracspur: dn that stays high on the second edge pair is refused")
    with pytest.raises(MeasureError):
        fracspur.read_reset(charge_file("reset_stuck.txt", tmp_path), 1.8)


def test_reset_pulse_without_up_and_dn_fails():
    print("fracspur: a detector file of ref, up and dn alone is not a charge record")
    with pytest.raises(ngspice.SimulationError):
        fracspur.read_reset(CASES / "reset_two.txt", 1.8)


def test_reset_pulse_of_aligned_inputs():
    print("fracspur: up 5.28 to 5.50 ns and dn 5.30 to 5.51 ns overlap for 200 ps")
    waves = ngspice.read_wrdata(CASES / "pfd_aligned.txt", ["ref", "up", "dn"])
    assert fracspur.reset_overlap(waves, 0.9, 4.5e-9) == pytest.approx(200e-12, abs=1e-12)


def test_reset_pulse_that_never_ends_fails():
    print("fracspur: dn that stays high is refused")
    waves = ngspice.read_wrdata(CASES / "pfd_stuck.txt", ["ref", "up", "dn"])
    with pytest.raises(MeasureError):
        fracspur.reset_overlap(waves, 0.9, 4.5e-9)


def test_detector_file_with_a_missing_vector_fails():
    print("fracspur: detector file without dn is refused")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(CASES / "pfd_short.txt", ["ref", "up", "dn"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(CASES / "absent.txt", ["ref", "up", "dn"])


# Sampled loop inputs

def test_simulation_refuses_mismatched_rows():
    print("fracspur: two parameter sets for one excursion are refused")
    excursion = spur.excursion(6, 600)
    with pytest.raises(ValueError):
        spur.simulate([params(6)] * 2, [excursion], [pump(0.01)], 100)
    with pytest.raises(ValueError):
        spur.simulate([params(6)], [excursion], [pump(0.01)], 600)


# Charge curve

LATE = 40e-6
EARLY = 39e-6
STEP = 30e-12
BASELINE = -0.4e-15
TAIL = (0.3e-15, -0.1e-15)


def two_sided(error, late=LATE, early=EARLY, step=STEP):
    """Charge with slopes LATE and EARLY, lines STEP apart at zero, and BASELINE at zero."""
    mean = 0.5 * (late + early)
    error = np.asarray(error, dtype=float)
    sides = np.where(error > 0, late * error + 0.5 * step * mean, early * error - 0.5 * step * mean)
    return np.where(error == 0, 0.0, sides) + BASELINE


def charge_record(charge, step=10e-12):
    """Held node current, reference and divider of the bench's schedule, with CHARGE(e) per event.

    Each event puts part of its charge into its followers, as the pump's tail does.
    """
    schedule = fracspur.charge_schedule()
    cycles = len(schedule)
    time = np.arange(0, pump_bench.FIRST_EDGE_S + cycles * pump_bench.PERIOD_S, step)
    current = np.zeros_like(time)
    cycle_charge = np.full(cycles, BASELINE)
    for index in range(fracspur.CHARGE_WARMUP, cycles, fracspur.CHARGE_FOLLOWERS + 1):
        cycle_charge[index] = charge(schedule[index]) - sum(TAIL)
        cycle_charge[index + 1:index + 1 + len(TAIL)] += TAIL

    # Put each cycle's charge in a 1 ns pulse after the reference edge
    for index, value in enumerate(cycle_charge):
        start = pump_bench.FIRST_EDGE_S + index * pump_bench.PERIOD_S + 1e-9
        pulse = ((time >= start) & (time <= start + 1e-9)).astype(float)
        current += value * pulse / np.trapezoid(pulse, time)

    def wave(offsets):
        points = pump_bench.clock(1.8, cycles + 1, offsets)[4:-1].split()
        values = np.array(points, dtype=float).reshape(-1, 2)
        return np.interp(time, values[:, 0], values[:, 1])

    return time, current, wave(None), wave(list(schedule) + [0.0]), schedule


def test_charge_curve_of_a_known_record():
    print("fracspur: late 40 uA, early 39 uA, lines 30 ps apart at zero, tails in the followers")
    time, current, reference, divided, schedule = charge_record(two_sided)
    curve = fracspur.event_curve(time, current, reference, divided, 1.8, schedule)
    print("fracspur: step %.3f ps, slopes %+.4f%% apart" % (curve.step * 1e12, 100 * curve.slope_difference))
    assert curve.errors == pytest.approx(np.array(fracspur.CHARGE_ERRORS_S), abs=0.1e-12)
    assert curve.charges == pytest.approx(two_sided(curve.errors), abs=0.005e-15)
    assert curve.step == pytest.approx(STEP, abs=0.2e-12)
    assert 100 * curve.slope_difference == pytest.approx(100 / 39.5, abs=0.01)
    assert curve.mean == pytest.approx(39.5e-6, rel=1e-4)


def test_charge_curve_reads_the_sides_in_both_orders():
    print("fracspur: early 40 uA and late 39 uA read -2.53%, a 60 ps step reads 60 ps")
    swapped = lambda error: two_sided(error, late=EARLY, early=LATE, step=2 * STEP)
    time, current, reference, divided, schedule = charge_record(swapped)
    curve = fracspur.event_curve(time, current, reference, divided, 1.8, schedule)
    assert 100 * curve.slope_difference == pytest.approx(-100 / 39.5, abs=0.01)
    assert curve.step == pytest.approx(2 * STEP, abs=0.2e-12)


def test_charge_record_with_swapped_clocks_fails():
    print("fracspur: reference and divider read the other way round put every error off its schedule")
    time, current, reference, divided, schedule = charge_record(two_sided)
    with pytest.raises(MeasureError):
        fracspur.event_curve(time, current, divided, reference, 1.8, schedule)


def test_charge_record_with_the_current_reversed_fails():
    print("fracspur: a charge that falls with the error is refused")
    time, current, reference, divided, schedule = charge_record(two_sided)
    with pytest.raises(MeasureError):
        fracspur.event_curve(time, -current, reference, divided, 1.8, schedule)


def test_charge_file_reads_as_the_record(tmp_path):
    print("fracspur: the record written as wrdata columns reads the same step")
    time, current, reference, divided, schedule = charge_record(two_sided)
    path = tmp_path / "charge.txt"
    low = np.zeros_like(time)
    np.savetxt(path, np.column_stack([time, current, time, reference, time, divided, time, low, time, low]))
    curve = fracspur.read_charge(path, 1.8, schedule)
    assert curve.step == pytest.approx(STEP, abs=0.2e-12)


def test_missing_or_garbled_charge_file_fails(tmp_path):
    print("fracspur: an absent file, a missing vector, a cut record and a NaN current are refused")
    time, current, reference, divided, schedule = charge_record(two_sided)
    with pytest.raises(ngspice.SimulationError):
        fracspur.read_charge(tmp_path / "absent.txt", 1.8, schedule)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([time, current, time, reference]))
    with pytest.raises(ngspice.SimulationError):
        fracspur.read_charge(short, 1.8, schedule)
    cut = tmp_path / "cut.txt"
    half = time.size // 2
    low = np.zeros_like(time)
    np.savetxt(cut, np.column_stack([time, current, time, reference, time, divided, time, low, time, low])[:half])
    with pytest.raises(MeasureError):
        fracspur.read_charge(cut, 1.8, schedule)
    broken = current.copy()
    broken[time.size // 3] = np.nan
    with pytest.raises(MeasureError):
        fracspur.event_curve(time, broken, reference, divided, 1.8, schedule)


def test_schedule_with_a_moved_follower_fails():
    print("fracspur: a follower away from zero error is refused")
    time, current, reference, divided, schedule = charge_record(two_sided)
    schedule = list(schedule)
    schedule[fracspur.CHARGE_WARMUP + 1] = 1e-12
    with pytest.raises(MeasureError):
        fracspur.event_curve(time, current, reference, divided, 1.8, schedule)


@pytest.mark.parametrize("errors, charges", [([-2e-9, -1e-9, 0, 1e-9], [-2e-15, -1e-15, 0, 1e-15]),
                                             ([-2e-9, -1e-9, 0, 1e-9, 1e-9], [-2e-15, -1e-15, 0, 1e-15, 2e-15]),
                                             ([-2e-9, -1e-9, 0, 1e-9, 2e-9], [-2e-15, -1e-15, 0, float("nan"), 2e-15]),
                                             ([-2e-9, -1e-9, 0, 1e-9, 2e-9], [-2e-15, -1e-15, 0, 1e-15]),
                                             ([-2e-9, -1e-9, 0, 1e-9, 2e-9], [2e-15, 1e-15, 0, -1e-15, -2e-15]),
                                             ([-2e-9, -1e-9, -0.5e-9, 0, 0.1e-9], [-2e-15, -1e-15, -0.5e-15, 0, 0.1e-15])])
def test_charge_curve_refuses_a_garbled_record(errors, charges):
    print("fracspur: charge curve %s fC at %s ns is refused" % (charges, errors))
    with pytest.raises(ValueError):
        spur.ChargeCurve(np.array(errors), np.array(charges))


def test_charge_curve_interpolates_between_points_and_past_the_ends():
    print("fracspur: the curve is linear between points and follows the end segments")
    curve = spur.ChargeCurve(np.array([-1e-9, -0.3e-9, 0, 0.3e-9, 1e-9]), np.array([-40, -12, 1, 14, 42]) * 1e-15)
    assert curve.charge(0.15e-9) == pytest.approx(7.5e-15)
    assert curve.charge(-2e-9) == pytest.approx(-80e-15)
    assert curve.charge(2e-9) == pytest.approx(82e-15)


def test_points_measured_a_few_ps_inside_the_span_count():
    print("fracspur: a point at 299.994 ps is taken as the 0.3 ns end of the fit span, one at 290 ps is not")
    errors = np.array([-2.4e-9, -1e-9, -0.299994e-9, -0.1e-9, 0, 0.1e-9, 0.299994e-9, 1e-9, 2.4e-9])
    charges = np.where(errors > 0, 40e-6 * errors + 0.4e-15, 40e-6 * errors)
    curve = spur.ChargeCurve(errors, charges)
    assert curve.step == pytest.approx(10e-12, rel=1e-6)

    # Bend the two inner points, so that only a fit that keeps them reads the bend
    bent = charges.copy()
    bent[[2, 6]] += np.array([-0.2e-15, 0.2e-15])
    assert spur.ChargeCurve(errors, bent).step != pytest.approx(10e-12, rel=1e-3)
    inside = errors.copy()
    inside[[2, 6]] = [-0.29e-9, 0.29e-9]
    assert spur.ChargeCurve(inside, bent).step == pytest.approx(10e-12, rel=1e-6)


# Charge curve in the sampled loop

def loop_spur(k, pumps):
    excursion = spur.excursion(k, SETTLE + spur.MODULUS * PERIODS)
    return [float(np.max(spur.mismatch_levels([params(k)], [excursion], item, SETTLE, PERIODS).spur[0]))
            for item in pumps]


def test_two_slope_curve_gives_the_two_slope_spur():
    print("fracspur: a curve sampled from a 2% two-slope pump with a 200 ps reset gives its spur within 0.5 dB")
    two_slope = pump(0.02)
    errors = np.array(fracspur.CHARGE_ERRORS_S)
    curve = spur.ChargeCurve(errors, two_slope.charge(errors))
    old, new = loop_spur(6, [two_slope, curve])
    print("fracspur: two-slope %.2f dBc, curve %.2f dBc" % (old, new))
    assert new == pytest.approx(old, abs=0.5)


def test_step_raises_the_spur_with_its_size():
    print("fracspur: steps of 10, 20 and 40 ps at zero on matched slopes, k = 6")
    errors = np.array(fracspur.CHARGE_ERRORS_S)
    curves = [spur.ChargeCurve(errors, two_sided(errors, ICP, ICP, step)) for step in (10e-12, 20e-12, 40e-12)]
    small, middle, large = loop_spur(6, curves)
    print("fracspur: %.2f, %.2f and %.2f dBc" % (small, middle, large))
    assert middle - small == pytest.approx(6.02, abs=1.5)
    assert large - middle == pytest.approx(6.02, abs=1.5)
    assert small > loop_spur(6, [pump(0.01)])[0]


def test_charge_deck_lists_the_blocks_as_the_pump_bench_does():
    print("fracspur: charge deck holds cp, bias, pfd and lf in the pump bench's order and echoes their draws")
    settings = {"code": 29, "cal": 0, "band": 3}
    schedule = fracspur.charge_schedule()
    deck = fracspur.charge_deck("header.spice", "cells.spice", 1.8, settings, 0.8080, schedule)
    lines = instances(deck)
    assert [line.split()[0] for line in lines] == pump_bench.BLOCK_ORDER[:4]
    assert instances(pump_bench.window_deck("header.spice", "cells.spice", 1.8, settings)) == lines[:2]
    spur_deck, _ = pump_bench.spur_deck("header.spice", "cells.spice", 1.8, settings, 0.8080, 0.0)
    assert instances(spur_deck)[:4] == lines
    assert sum("echo draw_" in line for line in deck.splitlines()) == 2
    assert "vhold hold 0 dc 0.8080" in deck
    assert "wrdata charge.txt i(vhold) v(ref) v(div) v(up) v(dn)" in deck
    assert "error" not in deck.lower()
    assert "save i(vhold) v(ref) v(div) v(up) v(dn)" in deck
    assert len(schedule) == fracspur.CHARGE_WARMUP + 11 * (fracspur.CHARGE_FOLLOWERS + 1)

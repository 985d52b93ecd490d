# Loop model tests
import math
import os
from dataclasses import replace

for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import control  # noqa: E402
import numpy as np  # noqa: E402
import pytest  # noqa: E402

from txpll import behavioural  # noqa: E402
from txpll.model import loop  # noqa: E402

PLAN = loop.LoopParameters()


def node_analysis(p, frequency):
    """Open-loop gain from the filter's node admittances, written out independently of the model."""
    s = 2j * np.pi * frequency
    admittance = s * p.c2 + 1 / (p.r1 + 1 / (s * p.c1)) + 1 / (p.r3 + 1 / (s * p.c3))
    vctrl_per_amp = 1 / admittance / (1 + s * p.r3 * p.c3)
    gain = p.icp / (2 * np.pi) * vctrl_per_amp * (2 * np.pi * p.kvco / s) / p.ratio
    return gain * np.exp(-s * p.period / 2)


def test_second_order_loop_by_hand():
    print("second-order loop with w_c R1 C1 = 2")
    x = 2.0
    gain = PLAN.icp * PLAN.kvco / PLAN.n
    c1 = x**2 / (gain * math.sqrt(1 + x**2) * PLAN.r1**2)
    p = replace(PLAN, c1=c1, c2=0.0, r3=0.0, c3=0.0)
    fc_expected = x / (2 * math.pi * p.r1 * c1)
    pm_expected = math.degrees(math.atan(x)) - 180.0 * fc_expected * p.period
    fc, pm = loop.margins(p)
    print("fc %.4f MHz, phase margin %.3f deg (expected %.4f MHz, %.3f deg)"
          % (fc / 1e6, pm, fc_expected / 1e6, pm_expected))
    assert fc == pytest.approx(fc_expected, rel=1e-4)
    assert pm == pytest.approx(pm_expected, abs=0.01)


def test_plan_loop_against_node_analysis():
    for n, plan_pm in ((8, None), (9, 57.0), (10, None)):
        p = replace(PLAN, n=n)
        frequencies = np.geomspace(1e5, 2e7, 20001)
        magnitude = np.abs(node_analysis(p, frequencies))
        index = np.nonzero(magnitude < 1)[0][0]
        fc_hand = np.interp(1.0, magnitude[index::-1][:2], frequencies[index::-1][:2])
        pm_hand = 180 + np.degrees(np.angle(node_analysis(p, fc_hand)))
        fc, pm = loop.margins(p)
        print("N = %d: model fc %.4f MHz, %.2f deg; node analysis %.4f MHz, %.2f deg"
              % (n, fc / 1e6, pm, fc_hand / 1e6, pm_hand))
        assert fc == pytest.approx(fc_hand, rel=1e-3)
        assert pm == pytest.approx(pm_hand, abs=0.05)
        if plan_pm is not None:
            assert pm == pytest.approx(plan_pm, abs=0.5)
            assert fc == pytest.approx(2.0e6, rel=0.02)


def test_positive_phase_error_places_divider_late():
    p = replace(PLAN, n=9, k=0)
    for error in (1e-9, -1e-9):
        run = loop.simulate(p, 0.0, error, 30)
        first = run.div_edges[0] - run.ref_edges[0]
        print("phase error %+.1f ns: first divider edge %+.3f ns from the reference edge, detector reads %+.3f ns"
              % (error * 1e9, first * 1e9, run.phase_error[0] * 1e9))
        assert np.sign(first) == np.sign(error)
        assert run.phase_error[0] == pytest.approx(first, abs=1e-15)
        assert abs(first) == pytest.approx(1e-9, rel=0.1)

    # a late divider edge is answered by up, which raises v(ctrl)
    late = loop.simulate(p, 0.0, 1e-9, 30)
    assert late.vctrl[0] > p.v_lock


def test_fractional_ratio_lowers_loop_gain():
    whole = replace(PLAN, n=9, k=0)
    fraction = replace(PLAN, n=9, k=508)
    frequencies = np.array([1e5, 1e6, 2e6, 1e7])
    expected = 9 / (9 + 508 / 509)
    continuous = np.abs(loop.open_loop_response(fraction, frequencies) / loop.open_loop_response(whole, frequencies))
    sampled = np.abs(loop.sampled_response(fraction, frequencies) / loop.sampled_response(whole, frequencies))
    print("open-loop gain at k = 508 against k = 0: %s continuous, %s sampled, expected %.5f"
          % (np.round(continuous, 5), np.round(sampled, 5), expected))
    assert expected == pytest.approx(0.90, abs=0.001)
    assert continuous == pytest.approx(np.full(4, expected), rel=1e-6)
    assert sampled == pytest.approx(np.full(4, expected), rel=1e-6)
    low = abs(loop.closed_loop(fraction)(np.exp(2j * np.pi * 1e3 * fraction.period)))
    assert low == pytest.approx(9 + 508 / 509, rel=1e-3)
    assert loop.margins(fraction)[0] < 0.95 * loop.margins(whole)[0]


def test_margin_rises_with_n():
    margins = [loop.margins(replace(PLAN, n=n))[1] for n in (8, 9, 10)]
    print("phase margin at N = 8, 9, 10: %s" % margins)
    assert margins[0] < margins[1] < margins[2]


def test_sampled_loop_matches_continuous_crossover():
    fc, pm = loop.margins(PLAN)
    fc_sampled, pm_sampled = loop.margins(PLAN, sampled=True)
    print("sampled %.4f MHz, %.2f deg; with half-period delay %.4f MHz, %.2f deg"
          % (fc_sampled / 1e6, pm_sampled, fc / 1e6, pm))
    assert fc_sampled == pytest.approx(fc, rel=5e-3)
    assert pm < pm_sampled < pm + 180 * fc * PLAN.period + 0.5


def test_closed_loop_passes_n_at_low_frequency():
    system = loop.closed_loop(PLAN)
    low = abs(system(np.exp(2j * np.pi * 1e3 * PLAN.period)))
    bandwidth = loop.closed_loop_bandwidth(PLAN)
    print("closed-loop gain %.4f at 1 kHz, -3 dB at %.2f MHz" % (low, bandwidth / 1e6))
    assert low == pytest.approx(PLAN.n, rel=1e-3)
    assert 1.0 * loop.margins(PLAN)[0] < bandwidth < 3.0 * loop.margins(PLAN)[0]


@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_frequency_step_settles_with_right_sign(offset):
    p = replace(PLAN, n=9, k=0)
    run = loop.simulate(p, offset, 0.0, 400)
    print("offset %+.0f mV: first %.2f MHz, last %.4f MHz, target %.2f MHz"
          % (offset * 1e3, run.frequency[0] / 1e6, run.frequency[-1] / 1e6, p.target / 1e6))
    assert np.sign(run.frequency[0] - p.target) == np.sign(offset)
    assert np.sign(run.phase_error[3]) == np.sign(offset) * -1
    assert np.sign(run.vctrl[3] - run.vctrl[0]) == np.sign(offset) * -1
    assert abs(run.frequency[-1] - p.target) < 1e3
    assert abs(run.phase_error[-1]) < 1e-12
    settle = loop.settling_time(run.time, run.frequency, p.target, 1e6, 10)
    assert 0.2e-6 < settle < 1.0e-6


def test_phase_step_pumps_up_for_late_divider():
    p = replace(PLAN, n=10, k=0)
    late = loop.simulate(p, 0.0, 2e-9, 40)
    early = loop.simulate(p, 0.0, -2e-9, 40)
    print("v(ctrl) after a 2 ns late divider %.4f V, early %.4f V, locked %.4f V"
          % (late.vctrl[0], early.vctrl[0], p.v_lock))
    assert late.vctrl[0] > p.v_lock > early.vctrl[0]

    # a late divider edge is pulled in by its own up pulse, an early one is not
    assert early.phase_error[0] == pytest.approx(-2e-9, rel=1e-9)
    assert 1.8e-9 < late.phase_error[0] < 2e-9
    assert p.v_lock - early.vctrl[0] > late.vctrl[0] - p.v_lock


def test_large_step_pulls_in_through_cycle_slips():
    p = replace(PLAN, n=9, k=0)
    run = loop.simulate(p, -0.5, 0.0, 800)
    slips = run.ref_edges.size - np.count_nonzero(run.div_edges < run.ref_edges[-1])
    print("500 mV below lock: %d cycle slips, last %.4f MHz against %.2f MHz"
          % (slips, run.frequency[-1] / 1e6, p.target / 1e6))
    assert slips >= 5
    assert abs(run.frequency[-1] - p.target) < 1e3


def test_fractional_run_holds_mean_ratio():
    p = replace(PLAN, n=8, k=254)
    run = loop.simulate(p, -0.05, 1e-9, 400)
    errors = run.phase_error[-100:]
    mean_vctrl = run.vctrl[-200:].mean()
    print("k = 254: phase error within %.2f ns of its mean, mean v(ctrl) %.4f V against %.4f V"
          % (np.max(np.abs(errors - errors.mean())) * 1e9, mean_vctrl, p.v_lock))
    assert 0.5e-9 < np.max(np.abs(errors - errors.mean())) < 4e-9
    assert mean_vctrl == pytest.approx(p.v_lock, abs=2e-3)


def test_modulator_offsets():
    assert not np.any(loop.modulator_output(0, 50))
    offsets = loop.modulator_output(254, 509 * 20)
    assert offsets.min() >= -3 and offsets.max() <= 4
    assert offsets.mean() == pytest.approx(254 / 509, abs=2e-3)


@pytest.mark.parametrize("change", [
    {"c2": -1e-12}, {"c1": -61e-12}, {"c3": -0.1e-12}, {"r1": 0.0}, {"icp": float("nan")},
    {"n": 7}, {"n": 11}, {"n": 9.0}, {"k": 509}, {"k": -1}, {"n": 10, "k": 1},
    {"r3": 0.0}, {"kvco": "400e6"}, {"n": True},
])
def test_garbled_parameters_raise(change):
    with pytest.raises(ValueError):
        replace(PLAN, **change)


def test_garbled_simulation_requests_raise():
    p = replace(PLAN, k=0)
    with pytest.raises(ValueError):
        loop.simulate(p, 0.0, 0.0, 5)
    with pytest.raises(ValueError):
        loop.simulate(p, 0.0, 12e-9, 100)
    with pytest.raises(ValueError):
        loop.simulate(p, 0.0, 0.0, 100, offsets=np.zeros(50))
    with pytest.raises(ValueError):
        loop.simulate(p, -3.0, 0.0, 100)
    with pytest.raises(ValueError):
        loop.simulate(replace(p, c2=0.0, r3=0.0, c3=0.0), 0.0, 0.0, 100)


def test_phase_errors_pick_nearest_edge_with_sign():
    ref = np.arange(1, 6) * 10e-9
    late = loop.phase_errors(ref, ref + 0.3e-9)
    early = loop.phase_errors(ref, ref - 0.2e-9)
    mixed = loop.phase_errors(ref, ref + np.array([0.3, -0.2, 0.3, -0.2, 0.3]) * 1e-9)
    assert late == pytest.approx(np.full(5, 0.3e-9))
    assert early == pytest.approx(np.full(5, -0.2e-9))
    assert mixed == pytest.approx(np.array([0.3, -0.2, 0.3, -0.2, 0.3]) * 1e-9)
    with pytest.raises(ValueError):
        loop.phase_errors(ref, np.array([1e-9]))
    with pytest.raises(ValueError):
        loop.phase_errors(ref[::-1], ref)
    with pytest.raises(ValueError):
        loop.phase_errors(ref, np.array([1e-9, np.nan, 3e-9]))


def test_settling_time_of_a_known_decay():
    time = np.arange(1000) * 10e-9
    for tau in (100e-9, 200e-9):
        frequency = 850e6 + 20e6 * np.exp(-time / tau)
        expected = tau * math.log(20e6 / 1e6)
        settle = loop.settling_time(time, frequency, 850e6, 1e6, 1)
        print("tau %.0f ns: settled after %.1f ns, expected %.1f ns" % (tau * 1e9, settle * 1e9, expected * 1e9))
        assert settle == pytest.approx(expected, abs=10e-9)
    falling = 850e6 - 20e6 * np.exp(-time / 100e-9)
    assert loop.settling_time(time, falling, 850e6, 1e6, 1) == pytest.approx(100e-9 * math.log(20), abs=10e-9)


def test_settling_time_refuses_bad_input():
    time = np.arange(100) * 10e-9
    with pytest.raises(ValueError):
        loop.settling_time(time, 850e6 + 5e6 * np.ones(100), 850e6, 1e6, 1)
    with pytest.raises(ValueError):
        loop.settling_time(time, np.full(99, 850e6), 850e6, 1e6, 1)
    with pytest.raises(ValueError):
        loop.settling_time(time, np.full(100, np.nan), 850e6, 1e6, 1)
    with pytest.raises(ValueError):
        loop.settling_time(time, np.full(100, 850e6), 850e6, 0.0, 1)


def test_peak_deviation_keeps_sign_and_order():
    assert loop.peak_deviation(np.array([3.0, -5.0, 1.0]), 0.0, 1) == -5.0
    assert loop.peak_deviation(np.array([-3.0, 5.0, 1.0]), 0.0, 1) == 5.0
    assert loop.peak_deviation(np.array([4.0, 0.0, -2.0, -2.0]), 0.0, 2) == 2.0
    with pytest.raises(ValueError):
        loop.peak_deviation(np.array([1.0, np.inf]), 0.0, 1)
    with pytest.raises(ValueError):
        loop.peak_deviation(np.array([1.0, 2.0]), 0.0, 3)


def test_bench_divider_tables():
    following, terminal = behavioural.divider_tables()
    state = lambda count, ratio: sum(int(following[bit][count + 16 * ratio]) << bit for bit in range(4))
    assert state(5, 9) == 4
    assert state(2, 14) == 1
    assert state(1, 9) == 9
    assert state(1, 5) == 5
    assert terminal == "11" + "0" * 14


def test_bench_first_division_lands_on_its_edge():
    module = behavioural
    p = replace(PLAN, n=8, k=254)
    for preset, error in ((p.v_lock - 0.05, 1e-9), (p.v_lock + 0.05, -1e-9)):
        phase, count = module.first_division(p, preset, error)
        frequency = p.f0 + p.kvco * (preset - p.v0)
        edge = math.ceil(phase) + count - 1
        assert 0.25 <= phase < 1.25
        assert (edge - phase) / frequency == pytest.approx(p.period + error, rel=1e-12)


def test_reset_ratio_lengthens_second_division():
    p = replace(PLAN, n=8, k=0)
    plain = loop.simulate(p, 0.0, 0.0, 30)
    held = loop.simulate(p, 0.0, 0.0, 30, reset_offset=1)
    shift = held.phase_error[1] - plain.phase_error[1]
    print("ratio 9 held from reset moves the second divider edge by %.3f ns" % (shift * 1e9))
    assert shift == pytest.approx(1 / p.target, rel=0.02)


def test_small_step_follows_sampled_linear_loop():
    p = replace(PLAN, n=9, k=0)
    cycles = 80
    error = control.feedback(1, loop.sampled_open_loop(p))
    _, expected = control.step_response(error, T=np.arange(cycles) * p.period)
    run = loop.simulate(p, 0.0, 10e-12, cycles)
    largest = np.max(np.abs(run.phase_error / 10e-12 - expected))
    print("10 ps phase step against the sampled linear loop: largest difference %.2e of the step" % largest)
    assert largest < 1e-3
    assert np.min(expected) < -0.05


def test_trajectory_error_of_a_known_scale():
    decay = 1e-9 * np.exp(-np.arange(150) / 8.0)
    assert loop.trajectory_error(decay, 0.8 * decay, 50, 50) == pytest.approx(20.0)
    assert loop.trajectory_error(decay, 1.25 * decay, 50, 50) == pytest.approx(25.0)
    assert loop.trajectory_error(1.25 * decay, decay, 50, 50) == pytest.approx(20.0)


def test_trajectory_error_reads_a_swapped_sign_and_ignores_an_offset():
    decay = 1e-9 * np.exp(-np.arange(150) / 8.0) * np.cos(np.arange(150) / 5.0)
    assert loop.trajectory_error(decay, -decay, 50, 50) == pytest.approx(200.0)
    assert loop.trajectory_error(decay, decay + 0.3e-9, 50, 50) == pytest.approx(0.0, abs=1e-9)


def test_trajectory_error_refuses_bad_input():
    decay = 1e-9 * np.exp(-np.arange(150) / 8.0)
    with pytest.raises(ValueError):
        loop.trajectory_error(decay, decay[:-1], 50, 50)
    with pytest.raises(ValueError):
        loop.trajectory_error(decay, np.where(np.arange(150) == 20, np.nan, decay), 50, 50)
    with pytest.raises(ValueError):
        loop.trajectory_error(decay, decay, 200, 50)
    with pytest.raises(ValueError):
        loop.trajectory_error(decay, decay, 50, 1)
    with pytest.raises(ValueError):
        loop.trajectory_error(np.zeros(150), decay, 50, 50)
    with pytest.raises(ValueError):
        loop.trajectory_error(decay.reshape(3, 50), decay.reshape(3, 50), 20, 20)

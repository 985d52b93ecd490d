# Closed-loop bench measurement tests

import numpy as np
import pytest

from txpll import closedloop as loop
from txpll import measure


def clock(edges, stop, step=5e-12, width=2e-9):
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = 1.8
    return time, wave


def test_band_nearest_the_target_wins():
    assert loop.choose_band([700e6, 800e6, 900e6], 860e6) == 2
    assert loop.choose_band([900e6, 800e6, 700e6], 860e6) == 0


def test_trim_code_follows_gain_and_ratio():
    assert loop.trim_code(400e6, 9) == 32
    assert loop.trim_code(800e6, 9) == 16
    assert loop.trim_code(400e6, 8) == 28
    with pytest.raises(ValueError):
        loop.trim_code(100e6, 10)
    with pytest.raises(ValueError):
        loop.trim_code(-400e6, 9)


def test_locked_control_interpolates_and_refuses_outside():
    assert loop.locked_control([0.6, 0.8, 1.0], [800e6, 880e6, 960e6], 840e6) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        loop.locked_control([0.6, 0.8, 1.0], [800e6, 880e6, 960e6], 1e9)
    with pytest.raises(ValueError):
        loop.locked_control([0.6, 0.8, 1.0], [960e6, 880e6, 800e6], 840e6)


def test_phase_error_sign_and_size():
    reference = np.arange(20e-9, 400e-9, 10e-9)
    time, ref_wave = clock(reference, 420e-9)
    _, late_wave = clock(reference + 1.5e-9, 420e-9)
    _, early_wave = clock(reference - 0.5e-9, 420e-9)
    late = loop.phase_errors(time, ref_wave, late_wave, 0.9, 100e-9)
    early = loop.phase_errors(time, ref_wave, early_wave, 0.9, 100e-9)
    assert np.allclose(late, 1.5e-9, atol=1e-11)
    assert np.allclose(early, -0.5e-9, atol=1e-11)


def test_slipped_cycle_is_refused():
    reference = np.arange(20e-9, 400e-9, 10e-9)
    divided = np.arange(20e-9, 400e-9, 9e-9)
    time, ref_wave = clock(reference, 420e-9)
    _, div_wave = clock(divided, 420e-9)
    with pytest.raises(measure.MeasureError):
        loop.phase_errors(time, ref_wave, div_wave, 0.9, 100e-9)


def test_lock_figures_known_answer():
    stop = 2.5e-6
    reference = np.arange(10e-9, stop, 10e-9)
    wobble = np.where(np.arange(reference.size) % 2 == 0, 1e-9, -0.5e-9)
    time, ref_wave = clock(reference, stop, step=10e-12)
    _, div_wave = clock(reference + wobble, stop, step=10e-12)
    control = np.where(time < stop - 0.5e-6, 0.80, 0.81)
    supply = np.full_like(time, -5e-3)
    figures = loop.lock_figures({"time": time, "ref": ref_wave, "div": div_wave,
                                 "vctrl": control, "ivdd": supply}, 1.8)
    assert figures["phase_error_max_ns"] == pytest.approx(0.75, abs=0.02)
    assert figures["vctrl_drift_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)

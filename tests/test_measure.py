# Waveform measurement tests

import numpy as np
import pytest

from txpll import measure, ngspice


def square(frequency, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_frequency_of_a_known_square():
    time, wave = square(850e6, 0.5, 40e-9)
    assert measure.frequency(time, wave, 0.9) == pytest.approx(850e6, rel=1e-4)


def test_frequency_tells_half_from_double():
    time, wave = square(425e6, 0.5, 40e-9)
    assert measure.frequency(time, wave, 0.9) == pytest.approx(425e6, rel=1e-4)


def test_crossings_keep_edge_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, wave, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, wave, 0.5, "fall") == pytest.approx([1.5])


def test_duty_is_not_its_complement():
    time, wave = square(500e6, 0.3, 40e-9)
    assert measure.duty(time, wave, 0.9) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty(time, 1.8 - wave, 0.9) == pytest.approx(0.7, abs=2e-3)


def test_window_mean_of_a_ramp():
    time = np.linspace(0.0, 1.0, 101)
    assert measure.window_mean(time, 2.0 * time, 0.25, 0.75) == pytest.approx(1.0)
    assert measure.window_mean(time, 2.0 * time, 0.5, 1.0) == pytest.approx(1.5)


def test_short_or_broken_input_fails():
    time, wave = square(100e6, 0.5, 15e-9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, wave, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave[:-1], 0.9)
    wave = wave.copy()
    wave[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[:20], wave[:20], 0.9, "both")
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, wave, 0.0, 1.0)


def test_values_read_every_figure():
    log = "junk\nf_min_mhz = 7.61e+02\n  cin_ff = 210\nno = figure here\n"
    assert ngspice.values(log) == {"f_min_mhz": 761.0, "cin_ff": 210.0}


def test_wrdata_columns_are_checked(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    waves = ngspice.read_wrdata(path, ["a", "b"])
    assert list(waves["b"]) == [2.0, 4.0]
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, ["a"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.environment()


def test_ngspice_failure_is_an_error(tmp_path):
    deck = "broken deck\nR1 a 0 1k\nX1 a nosuchcell\n.tran 1n 2n\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "broken", cpu_limit_s=60)


def test_ngspice_run_over_its_cpu_limit_fails(tmp_path):
    deck = ("long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n"
            ".control\ntran 1p 100u\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="CPU limit"):
        ngspice.run(deck, tmp_path, "long", cpu_limit_s=2)


def test_ngspice_run_needs_a_positive_limit(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("empty\n.end\n", tmp_path, "empty", cpu_limit_s=0)


def test_ngspice_interactive_runs_each_group_on_the_circuit_read_once(tmp_path):
    print("ngspice: one interactive run, a divider read at two supplies in turn")
    deck = "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    spice = ngspice.Interactive(deck, tmp_path, "divider", cpu_limit_s=30)
    try:
        values = [ngspice.values(spice.send(["alter v1 dc=%g" % level, "op", "echo level = $&v(b)", "destroy all"],
                                            "level %g" % level))["level"] for level in (1.0, 2.0)]
    finally:
        spice.close()
    assert values == [pytest.approx(0.75), pytest.approx(1.5)]
    assert "level = 0.75" in (tmp_path / "divider.log").read_text()


def test_ngspice_interactive_refuses_an_error_line(tmp_path):
    print("ngspice: a group of an interactive run that names a missing vector fails")
    spice = ngspice.Interactive("divider\nv1 a 0 dc 1\nr1 a 0 1k\n.end\n", tmp_path, "divider", cpu_limit_s=30)
    try:
        with pytest.raises(ngspice.SimulationError):
            spice.send(["op", "echo level = $&v(nosuchnode)"], "missing node")
    finally:
        spice.close()


def test_ngspice_interactive_over_its_cpu_limit_fails(tmp_path):
    print("ngspice: an interactive run stops at its CPU limit")
    deck = "long run\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    spice = ngspice.Interactive(deck, tmp_path, "long", cpu_limit_s=2)
    try:
        with pytest.raises(ngspice.SimulationError, match="CPU limit"):
            spice.send(["tran 1p 100u"], "long transient")
    finally:
        spice.close()

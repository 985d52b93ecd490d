# Bench CPU report tests
import pytest

from txpll import cpureport


def write_log(folder, bench, corner, text):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_each_run_and_the_sum(tmp_path, capsys):
    write_log(tmp_path, "ring", "tt", "ring: band 0\ncpu_s = 90.0\n")
    write_log(tmp_path, "loop", "ss_hot", "cpu_s = 12.0\nlater\ncpu_s = 1560.0\n")
    rows = cpureport.bench_times(tmp_path)
    assert rows == [("loop", "ss_hot", 1560.0), ("ring", "tt", 90.0)]
    assert cpureport.main(tmp_path, 3600.0) == 0
    out = capsys.readouterr().out
    assert "27.5" in out
    assert "60.0" in out
    assert "over 25 CPU-minutes" in out


def test_a_log_without_the_figure_is_shown(tmp_path, capsys):
    write_log(tmp_path, "divider", "tt", "divider: stopped\n")
    assert cpureport.bench_times(tmp_path) == [("divider", "tt", None)]
    cpureport.main(tmp_path)
    assert "no figure" in capsys.readouterr().out


def test_no_logs_is_an_error(tmp_path):
    assert cpureport.main(tmp_path) == 1


def test_shell_times_adds_the_children():
    assert cpureport.shell_times("0m0.10s 0m0.02s\n61m30.50s 1m2.25s\n") == 3690.5 + 62.25


def test_shell_times_refuses_garbled_output():
    with pytest.raises(ValueError):
        cpureport.shell_times("0m0.10s 0m0.02s\n")
    with pytest.raises(ValueError):
        cpureport.shell_times("0m0.10s 0m0.02s\n61:30 1m2s\n")


def test_runs_of_two_configurations_add_up(tmp_path, capsys):
    write_log(tmp_path / "main", "loop", "tt", "cpu_s = 600.0\n")
    write_log(tmp_path / "ring", "ring", "ss_hot", "cpu_s = 120.0\n")
    assert cpureport.main([tmp_path / "main", tmp_path / "ring"]) == 0
    out = capsys.readouterr().out
    assert "12.0" in out
    assert "2.0" in out


def test_a_configuration_without_logs_is_an_error(tmp_path):
    write_log(tmp_path / "main", "loop", "tt", "cpu_s = 600.0\n")
    (tmp_path / "ring").mkdir()
    assert cpureport.main([tmp_path / "main", tmp_path / "ring"]) == 1


def test_a_slower_host_scales_the_slow_host_column(tmp_path, capsys):
    write_log(tmp_path, "loop", "tt", "cpu_s = 1000.0\n")
    assert cpureport.main(tmp_path, 7000.0, factor=1.0) == 0
    out = capsys.readouterr().out
    assert "28.8" in out
    assert "over 25 CPU-minutes on the slow host" in out
    assert "whole sign-off would take over 180" in out
    assert cpureport.main(tmp_path, 7000.0, factor=2.0) == 0
    out = capsys.readouterr().out
    assert "14.4" in out
    assert "over 25" not in out
    assert "over 180" not in out


def test_slow_host_divides_by_the_factor():
    assert cpureport.slow_host(100.0, 1.0) == pytest.approx(173.0)
    assert cpureport.slow_host(100.0, 0.5) == pytest.approx(346.0)


def test_a_bad_factor_is_an_error(tmp_path):
    write_log(tmp_path, "loop", "tt", "cpu_s = 900.0\n")
    assert cpureport.main(tmp_path, factor=0.0) == 1

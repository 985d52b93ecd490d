# Flow report reader tests
from pathlib import Path

import pytest

from txpll import flow

CASES = Path(__file__).parent / "cases" / "flow"


def corners_text():
    return (CASES / "corners.rpt").read_text()


def swap(text, first, second):
    """Exchange two section titles, so that their contents trade corners."""
    return text.replace("== " + first, "== @@").replace("== " + second, "== " + first).replace("== @@", "== " + second)


def drop(text, title):
    """Remove one section and its lines."""
    lines, keep = [], True
    for line in text.splitlines():
        if line.startswith("=="):
            keep = line != "== " + title
        if keep:
            lines.append(line)
    return "\n".join(lines) + "\n"


def write_run(folder, corners, route):
    logs, reports = flow.folders(folder)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(route)
    (logs / "6_report.log").write_text("Design area 19316 u^2 39% utilization.\n")
    (reports / "6_corners.rpt").write_text(corners)


def test_known_figures():
    figures = flow.corner_figures(corners_text())
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.8520)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.9783)
    assert figures["setup_slack_ns"] == pytest.approx(-0.8520)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3084)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1355)
    assert figures["hold_slack_ns"] == pytest.approx(0.1355)
    assert figures["ratio_slack_ns"] == pytest.approx(-0.8520)
    assert figures["lock_sample_slack_slow_ns"] == pytest.approx(1.7634)
    assert figures["lock_sample_slack_fast_ns"] == pytest.approx(2.2380)
    assert figures["lock_sample_slack_ns"] == pytest.approx(1.7634)
    assert figures["cells"] == 2138
    assert figures["area_um2"] == pytest.approx(19316.03)
    assert figures["core_area_um2"] == pytest.approx(49153.39)
    assert figures["logic_power_slow_mw"] == pytest.approx(3.606024)
    assert figures["logic_power_mw"] == pytest.approx(5.289999)


def test_worst_corner_in_both_orders():
    text = swap(swap(corners_text(), "setup slow", "setup fast"), "hold slow", "hold fast")
    figures = flow.corner_figures(text)
    assert figures["setup_slack_fast_ns"] == pytest.approx(-0.8520)
    assert figures["setup_slack_ns"] == pytest.approx(-0.8520)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.1355)
    assert figures["hold_slack_ns"] == pytest.approx(0.1355)


def test_ratio_path_is_read_at_the_slow_corner():
    figures = flow.corner_figures(swap(corners_text(), "ratio slow", "ratio fast"))
    assert figures["ratio_slack_ns"] == pytest.approx(0.9783)


def test_lock_sample_path_takes_the_worse_corner_in_both_orders():
    text = corners_text().replace("1.7634   slack (MET)", "-0.2000   slack (VIOLATED)")
    assert flow.corner_figures(text)["lock_sample_slack_ns"] == pytest.approx(-0.2000)
    swapped = flow.corner_figures(swap(text, "lock_sample slow", "lock_sample fast"))
    assert swapped["lock_sample_slack_fast_ns"] == pytest.approx(-0.2000)
    assert swapped["lock_sample_slack_ns"] == pytest.approx(-0.2000)


def test_lock_sample_path_must_end_at_the_samplers():
    text = corners_text().replace("Endpoint: lock_detect.div_sample.first[1]", "Endpoint: monitor.count[1]", 1)
    with pytest.raises(flow.ReportError, match="does not end at"):
        flow.corner_figures(text)


def test_met_ratio_path_reads_positive():
    text = corners_text().replace("-0.8520   slack (VIOLATED)", "0.0410   slack (MET)")
    assert flow.corner_figures(text)["ratio_slack_ns"] == pytest.approx(0.0410)


def test_slack_sign_must_match_its_verdict():
    text = corners_text().replace("-0.8520   slack (VIOLATED)", "0.8520   slack (VIOLATED)")
    with pytest.raises(flow.ReportError, match="marked VIOLATED"):
        flow.corner_figures(text)


@pytest.mark.parametrize("title", ["setup fast", "hold fast", "ratio slow", "lock_sample fast", "power slow",
                                   "area"])
def test_missing_section_fails(title):
    with pytest.raises(flow.ReportError, match="no "):
        flow.corner_figures(drop(corners_text(), title))


def test_missing_corner_fails():
    text = corners_text()
    for kind in ("setup", "hold", "ratio", "lock_sample", "power"):
        text = drop(text, kind + " fast")
    with pytest.raises(flow.ReportError, match="fast corner"):
        flow.corner_figures(text)


def test_garbled_slack_line_fails():
    text = corners_text().replace("ref_clk                                -0.8520", "ref_clk                                -0.8S20")
    with pytest.raises(flow.ReportError, match="unparsed line"):
        flow.corner_figures(text)


def test_garbled_power_line_fails():
    text = corners_text().replace("Total                2.282115e-03", "Total                2.282115e-O3")
    with pytest.raises(flow.ReportError, match="unparsed line"):
        flow.corner_figures(text)


def test_garbled_area_line_fails():
    with pytest.raises(flow.ReportError, match="unparsed line"):
        flow.corner_figures(corners_text().replace("cells 2138", "cells 2l38"))


def test_empty_group_table_fails():
    text = corners_text()
    start = text.index("== hold slow")
    end = text.index("== ratio slow")
    text = text[:start] + "== hold slow\n\n" + text[end:]
    with pytest.raises(flow.ReportError, match="no path group"):
        flow.corner_figures(text)


def test_route_violations_take_the_last_pass():
    text = (CASES / "route.log").read_text()
    assert flow.route_violations(text) == 0
    assert flow.route_violations(text + "[INFO DRT-0199]   Number of violations = 3.\n") == 3


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_read_a_whole_run(tmp_path):
    write_run(tmp_path, corners_text(), (CASES / "route.log").read_text())
    figures = flow.read(tmp_path)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(-0.8520)


def test_missing_report_fails(tmp_path):
    write_run(tmp_path, corners_text(), (CASES / "route.log").read_text())
    (flow.folders(tmp_path)[1] / "6_corners.rpt").unlink()
    with pytest.raises(flow.ReportError, match="missing corners report"):
        flow.read(tmp_path)


def test_read_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert flow.main([str(tmp_path), "--read"]) == 1
    assert "missing" in capsys.readouterr().err


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "project_root", lambda: tmp_path)
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts" / "flow_ctrl.sh").write_text("echo stopping at synthesis\nexit 2\n")
    assert flow.main([str(tmp_path / "work")]) == 1
    assert "exited with status 2" in capsys.readouterr().err

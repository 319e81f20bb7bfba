from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_derate_of_a_written_sdc():
    assert run.derate_pct((CASES / "written_derates.sdc").read_text()) == 5.0


def test_smallest_of_split_derates():
    assert run.derate_pct((CASES / "written_split_derates.sdc").read_text()) == 3.0


def test_one_sided_derate_fails():
    with pytest.raises(run.FlowError):
        run.derate_pct((CASES / "written_late_only.sdc").read_text())


def test_sdc_without_derate_fails():
    with pytest.raises(run.FlowError):
        run.derate_pct("create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]\n")


def test_check_derate_alone_is_no_delay_derate():
    text = "set_timing_derate -early -cell_check 0.9500\nset_timing_derate -late -cell_check 1.0500\n"
    with pytest.raises(run.FlowError):
        run.derate_pct(text)


def test_router_report_and_count_agree():
    report = (CASES / "route_drc.rpt").read_text()
    assert run.route_violations(report, {"detailedroute__route__drc_errors": 2}) == 2
    assert run.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0


def test_router_report_that_disagrees_fails():
    report = (CASES / "route_drc.rpt").read_text()
    with pytest.raises(run.FlowError):
        run.route_violations(report, {"detailedroute__route__drc_errors": 0})


def test_router_without_count_fails():
    with pytest.raises(run.FlowError):
        run.route_violations("", {})


def test_session_figures():
    figures = run.session_figures((CASES / "timing_session.log").read_text())
    assert figures["setup_slack_slow_ps"] == pytest.approx(12.602, abs=1e-3)
    assert figures["cells"] == 2510


def test_session_without_a_corner_fails():
    lines = [line for line in (CASES / "timing_session.log").read_text().splitlines()
             if "hold_slack_fast" not in line]
    with pytest.raises(run.FlowError):
        run.session_figures("\n".join(lines))


def test_untimed_slack_fails():
    text = (CASES / "timing_session.log").read_text().replace(
        "setup_slack_fast_ps = 109.3414391179278", "setup_slack_fast_ps = 1.0000000150474662e+30")
    with pytest.raises(run.FlowError):
        run.session_figures(text)


def test_garbled_figure_fails():
    text = (CASES / "timing_session.log").read_text().replace("cells = 2510", "cells = many")
    with pytest.raises(run.FlowError):
        run.session_figures(text)


def test_flow_without_its_tree_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(run.FlowError):
        run.flow_command(tmp_path, "finish")

"""Tests of flow/flow_report.py (the flow bench's figures)."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
_spec = importlib.util.spec_from_file_location("flow_report", os.path.join(ROOT, "flow", "flow_report.py"))
fr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fr)


def case(name):
    return os.path.join(CASES, name)


def text(name):
    return fr.read_text(case(name))


# Timing lines

def test_timing_known_answer():
    slacks = fr.parse_timing(text("timing_met.log"))
    assert slacks[("slow", "setup")] == pytest.approx(0.0912)
    assert slacks[("slow", "hold")] == pytest.approx(0.1676)
    assert slacks[("fast", "setup")] == pytest.approx(2.0749)
    assert slacks[("fast", "hold")] == pytest.approx(0.1128)


def test_worst_slow_setup_fast_hold():
    slacks = fr.parse_timing(text("timing_met.log"))
    assert fr.worst(slacks, "setup") == pytest.approx(0.0912)
    assert fr.worst(slacks, "hold") == pytest.approx(0.1128)


def test_worst_fast_setup_and_hold_negative():
    slacks = fr.parse_timing(text("timing_fast_worse.log"))
    assert fr.worst(slacks, "setup") == pytest.approx(-0.4)
    assert fr.worst(slacks, "hold") == pytest.approx(-0.05)


def test_worst_either_order():
    for slow, fast in ((0.3, -0.2), (-0.2, 0.3)):
        slacks = {("slow", "setup"): slow, ("fast", "setup"): fast}
        assert fr.worst(slacks, "setup") == pytest.approx(-0.2)


def test_timing_no_path_fails():
    with pytest.raises(fr.FlowReportError, match="no constrained path"):
        fr.parse_timing(text("timing_no_path.log"))


def test_timing_garbled_fails():
    with pytest.raises(fr.FlowReportError):
        fr.parse_timing(text("timing_garbled.log"))


def test_timing_cut_short_fails():
    with pytest.raises(fr.FlowReportError, match="did not finish"):
        fr.parse_timing(text("timing_cut.log"))


def test_timing_missing_corner_fails():
    with pytest.raises(fr.FlowReportError, match="no hold slack at fast"):
        fr.parse_timing("flow_timing slow setup 0.1\nflow_timing slow hold 0.1\n"
                        "flow_timing fast setup 0.1\nflow_timing done\n")


def test_timing_unparsed_line_fails():
    with pytest.raises(fr.FlowReportError, match="unparsed"):
        fr.parse_timing(text("timing_met.log") + "flow_timing slow setup\n")


def test_timing_empty_fails():
    with pytest.raises(fr.FlowReportError):
        fr.parse_timing("")


# Routing violations

def test_drc_three_known_answer():
    assert fr.violations(case("route_drc_three.rpt"), case("route_three.json")) == 3


def test_drc_clean():
    assert fr.violations(case("route_drc_empty.rpt"), case("route_zero.json")) == 0


def test_drc_disagreement_fails():
    with pytest.raises(fr.FlowReportError, match="lists 0 violations"):
        fr.violations(case("route_drc_empty.rpt"), case("route_three.json"))
    with pytest.raises(fr.FlowReportError, match="lists 3 violations"):
        fr.violations(case("route_drc_three.rpt"), case("route_zero.json"))


@pytest.mark.parametrize("report, metrics, message", [
    ("route_drc_garbled.rpt", "route_zero.json", "no violation entries"),
    ("no_such_drc.rpt", "route_zero.json", "missing file"),
    ("route_drc_empty.rpt", "route_no_count.json", "no DRC count"),
])
def test_drc_bad_input_fails(report, metrics, message):
    with pytest.raises(fr.FlowReportError, match=message):
        fr.violations(case(report), case(metrics))


def test_route_metrics_garbled_fails():
    with pytest.raises(fr.FlowReportError, match="not JSON"):
        fr.route_errors("{detailedroute__route__drc_errors: 0")
    with pytest.raises(fr.FlowReportError, match="not a JSON object"):
        fr.route_errors("[0]")


# Derate and design figures

def test_derate_present():
    fr.check_derate(text("final_derated.sdc"))


def test_derate_missing_fails():
    with pytest.raises(fr.FlowReportError, match="early"):
        fr.check_derate(text("final_underated.sdc"))


def test_design_figures_known_answer():
    figures = fr.design_figures(text("final_metrics.json"))
    assert figures["cells"] == 1369
    assert figures["area_um2"] == pytest.approx(11245.8)
    assert figures["utilisation_pct"] == pytest.approx(49.22)


def test_design_figures_missing_key_fails():
    with pytest.raises(fr.FlowReportError, match="utilization"):
        fr.design_figures('{"finish__design__instance__count__stdcell": 10,'
                          ' "finish__design__instance__area__stdcell": 50.0}')

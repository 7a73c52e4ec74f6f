# ==============================================================================
# test_flow_reports.py     Known-answer tests of the flow report parser
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kazel import flow_reports  # noqa: E402
from kazel.flow_reports import FlowReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Corner slack
# ------------------------------------------------------------------------------

def test_corner_slacks_in_ns():
    slacks = flow_reports.corner_slacks(case("corners.rpt"))
    assert slacks == {"slow": {"setup": pytest.approx(0.1234), "hold": pytest.approx(0.25)},
                      "fast": {"setup": pytest.approx(1.5), "hold": pytest.approx(-0.042)}}


def test_corner_slacks_in_ps_are_scaled_to_ns():
    slacks = flow_reports.corner_slacks(case("corners_ps.rpt"))
    assert slacks["slow"]["setup"] == pytest.approx(-0.1234)
    assert slacks["fast"]["hold"] == pytest.approx(0.042)


def test_worst_of_two_corners_in_either_order():
    setup, hold = flow_reports.worst_slacks(flow_reports.corner_slacks(case("corners.rpt")))
    assert (setup, hold) == (pytest.approx(0.1234), pytest.approx(-0.042))
    setup, hold = flow_reports.worst_slacks(flow_reports.corner_slacks(case("corners_ps.rpt")))
    assert (setup, hold) == (pytest.approx(-0.1234), pytest.approx(0.042))


def test_missing_corner_fails():
    slacks = flow_reports.corner_slacks(case("corners.rpt"))
    del slacks["fast"]
    with pytest.raises(FlowReportError, match="fast"):
        flow_reports.worst_slacks(slacks)


@pytest.mark.parametrize("name", ["corners_garbled.rpt", "corners_no_hold.rpt"])
def test_garbled_corner_report_fails(name):
    with pytest.raises(FlowReportError):
        flow_reports.corner_slacks(case(name))


def test_report_without_unit_fails():
    with pytest.raises(FlowReportError, match="unit"):
        flow_reports.corner_slacks(case("corners.rpt").replace("time 1ns", ""))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="missing"):
        flow_reports.read(tmp_path / "6_corners.rpt")


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

def test_clock_frequencies():
    for name in ("corners.rpt", "corners_ps.rpt"):
        periods = flow_reports.clock_periods(case(name))
        assert flow_reports.frequency_mhz(periods, "clkb") == pytest.approx(250.0)
        assert flow_reports.frequency_mhz(periods, "clkw") == pytest.approx(125.0)


def test_flow_bench_prints_the_2g5_clocks_in_full(capsys):
    import importlib.util
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    flow_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(flow_bench)
    text = case("corners.rpt").replace("4.00        0.00      2.00", "3.20        0.00      1.60") \
        .replace("8.00        0.00      4.00", "6.40        0.00      3.20")
    periods = flow_reports.clock_periods(text)
    flow_bench.print_clocks({"word_clock_mhz": flow_reports.frequency_mhz(periods, "clkw"),
                             "byte_clock_mhz": flow_reports.frequency_mhz(periods, "clkb")})
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["word_clock_mhz = 156.25", "byte_clock_mhz = 312.5"]


def test_unknown_clock_fails():
    periods = flow_reports.clock_periods(case("corners.rpt"))
    with pytest.raises(FlowReportError, match="clk_word"):
        flow_reports.frequency_mhz(periods, "clk_word")


def test_report_without_clock_table_fails():
    with pytest.raises(FlowReportError, match="clock table"):
        flow_reports.clock_periods(case("corners_garbled.rpt"))


# ------------------------------------------------------------------------------
# Routing, derates and metrics
# ------------------------------------------------------------------------------

def test_route_violations_take_the_last_checks():
    assert flow_reports.route_violations(case("route.log")) == 3 + 2


def test_route_log_without_antenna_check_fails():
    with pytest.raises(FlowReportError, match="antenna"):
        flow_reports.route_violations(case("route_no_antenna.log"))


def test_derate_is_the_smaller_side():
    assert flow_reports.derate_pct(case("final.sdc")) == pytest.approx(5.0)
    tighter = case("final.sdc").replace("-early 0.9500", "-early 0.9700")
    assert flow_reports.derate_pct(tighter) == pytest.approx(3.0)


def test_one_sided_or_garbled_derate_fails():
    with pytest.raises(FlowReportError, match="early and late"):
        flow_reports.derate_pct(case("final_late_only.sdc"))
    with pytest.raises(FlowReportError, match="unread"):
        flow_reports.derate_pct(case("final.sdc").replace("-late 1.0500", "-late x1.05"))


def test_final_metrics():
    assert flow_reports.final_metrics(case("report.json")) == {
        "die_area_um2": pytest.approx(53377.2), "cell_area_um2": pytest.approx(18550.4), "cells": 1042}


def test_metrics_without_cell_count_fail():
    text = case("report.json").replace('"finish__design__instance__count__stdcell": 1042,', "")
    with pytest.raises(FlowReportError, match="count__stdcell"):
        flow_reports.final_metrics(text)

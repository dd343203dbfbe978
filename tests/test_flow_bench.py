import pathlib

import pytest

from benches import flow

CASES = pathlib.Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# SLACK

def test_corner_slacks_known_answer_in_ns():
    slacks = flow.corner_slacks(text("flow_final.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(-0.0125)
    assert slacks[("slow", "min")] == pytest.approx(0.03716)
    assert slacks[("fast", "max")] == pytest.approx(0.33924)
    assert slacks[("fast", "min")] == pytest.approx(0.02197)


def test_worst_slack_takes_the_worse_corner_in_both_orders():
    slow_worse = {("slow", "max"): -0.0125, ("fast", "max"): 0.339, ("slow", "min"): 0.037, ("fast", "min"): 0.022}
    fast_worse = {("slow", "max"): 0.123, ("fast", "max"): -0.040, ("slow", "min"): 0.022, ("fast", "min"): 0.037}
    assert flow.worst_slack(slow_worse, "max") == pytest.approx(-0.0125)
    assert flow.worst_slack(slow_worse, "min") == pytest.approx(0.022)
    assert flow.worst_slack(fast_worse, "max") == pytest.approx(-0.040)
    assert flow.worst_slack(fast_worse, "min") == pytest.approx(0.022)


def test_a_missing_corner_fails():
    report = text("flow_final.rpt").replace("worst slack fast min 21.97 ps\n", "")
    with pytest.raises(flow.FlowBenchError, match="fast"):
        flow.corner_slacks(report)


def test_slack_in_another_unit_fails():
    report = text("flow_final.rpt").replace("339.24 ps", "0.33924 ns")
    with pytest.raises(flow.FlowBenchError, match="ns"):
        flow.corner_slacks(report)


def test_garbled_slack_fails():
    report = text("flow_final.rpt").replace("-12.50", "-12,50")
    with pytest.raises(flow.FlowBenchError):
        flow.corner_slacks(report)


def test_clean_check_setup_has_no_warnings():
    assert flow.setup_warnings(text("flow_final.rpt")) == []


def test_untimed_endpoints_are_warnings():
    warnings = flow.setup_warnings(text("flow_final_untimed.rpt"))
    assert len(warnings) == 3
    assert "unconstrained" in warnings[0]


def test_a_report_without_check_setup_fails():
    report = text("flow_final.rpt").replace("== end\n", "")
    with pytest.raises(flow.FlowBenchError):
        flow.setup_warnings(report)


# ROUTE

def test_route_violations_known_answer():
    assert flow.route_violations(text("flow_route.json")) == 3


def test_route_without_a_count_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations('{"detailedroute__route__drc_errors__iter:0": 438}')
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations('{"detailedroute__route__drc_errors": "none"}')


def test_garbled_route_metrics_fail():
    with pytest.raises(flow.FlowBenchError):
        flow.route_violations(text("flow_route.json")[:40])


# AREA, CELLS AND POWER

def test_cell_usage_leaves_out_fill_and_tap_cells():
    cells, area = flow.cell_usage(text("flow_cell_usage.log"))
    assert cells == 6101 - 3355 - 248
    assert area == pytest.approx(717.38 - 393.47 - 7.23)


def test_cell_usage_without_a_total_fails():
    report = text("flow_cell_usage.log").replace("  Total                                  6101     717.38\n", "")
    with pytest.raises(flow.FlowBenchError):
        flow.cell_usage(report)


def test_total_power_known_answer_in_watts():
    assert flow.total_power_w(text("flow_power.rpt")) == pytest.approx(5.26e-4)


def test_power_report_without_a_total_fails():
    with pytest.raises(flow.FlowBenchError):
        flow.total_power_w(text("flow_power.rpt").replace("Total   ", "Sum     "))


# FILES

def test_missing_reports_fail_the_bench(tmp_path):
    assert flow.main(["--workdir", str(tmp_path), "--reuse"]) == 1
    with pytest.raises(flow.FlowBenchError, match="missing"):
        flow.read(tmp_path / "6_hueds.rpt")

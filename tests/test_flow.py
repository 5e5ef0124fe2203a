import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# worst slack

def test_slack_of_one_corner():
    text = case("flow_sta_slow.log")
    assert run_flow.parse_worst_slack(text, "max") == pytest.approx(38.1851)
    assert run_flow.parse_worst_slack(text, "min") == pytest.approx(0.2921)


def test_negative_slack_keeps_its_sign():
    text = case("flow_sta_negative.log")
    assert run_flow.parse_worst_slack(text, "max") == pytest.approx(-0.42)
    assert run_flow.parse_worst_slack(text, "min") == pytest.approx(-0.035)


def test_worse_corner_wins_in_both_orders():
    slow, fast = case("flow_sta_slow.log"), case("flow_sta_fast.log")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = run_flow.worst_slacks(reports)
        assert setup == pytest.approx(38.1851)
        assert hold == pytest.approx(0.1238)


def test_negative_corner_wins_in_both_orders():
    slow, failing = case("flow_sta_slow.log"), case("flow_sta_negative.log")
    for reports in ({"slow": slow, "fast": failing}, {"fast": failing, "slow": slow}):
        assert run_flow.worst_slacks(reports) == (pytest.approx(-0.42), pytest.approx(-0.035))


def test_no_constrained_path_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        run_flow.parse_worst_slack(case("flow_sta_no_paths.log"), "max")


def test_garbled_slack_fails():
    text = case("flow_sta_garbled.log")
    with pytest.raises(FlowError, match="not a number"):
        run_flow.parse_worst_slack(text, "max")
    with pytest.raises(FlowError, match="found 0"):
        run_flow.parse_worst_slack(text, "min")


def test_missing_report_fails():
    with pytest.raises(FlowError, match="found 0"):
        run_flow.parse_worst_slack("", "max")
    with pytest.raises(FlowError):
        run_flow.worst_slacks({})
    with pytest.raises(FlowError, match="missing"):
        run_flow.read(CASES / "flow_sta_absent.log")


def test_repeated_slack_line_fails():
    text = case("flow_sta_slow.log") + case("flow_sta_fast.log")
    with pytest.raises(FlowError, match="found 2"):
        run_flow.parse_worst_slack(text, "max")


# cells

def test_cell_count_and_area():
    assert run_flow.parse_cells(case("flow_sta_slow.log")) == (263, pytest.approx(2668.982))


def test_missing_cell_area_fails():
    with pytest.raises(FlowError, match="cell count or cell area"):
        run_flow.parse_cells(case("flow_sta_garbled.log"))


# route violations

def test_route_violations_counted():
    count = run_flow.count_route_violations(case("flow_route_drc.rpt"), case("flow_route.log"))
    assert count == 2


def test_clean_route_is_zero():
    assert run_flow.count_route_violations("", case("flow_route_clean.log")) == 0


def test_report_and_log_disagree_fails():
    with pytest.raises(FlowError, match="lists 2 violations, the router log 0"):
        run_flow.count_route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))
    with pytest.raises(FlowError, match="lists 0 violations, the router log 2"):
        run_flow.count_route_violations("", case("flow_route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="DRT-0199"):
        run_flow.count_route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="no 'violation type:'"):
        run_flow.count_route_violations("Segmentation fault\n", case("flow_route_clean.log"))

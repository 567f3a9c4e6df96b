import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# DRC report

def test_drc_report_counts_each_violation_once():
    assert flow.parse_drc_report(case("flow_drc_five.rpt")) == 5


def test_clean_drc_report_is_empty():
    assert flow.parse_drc_report("") == 0
    assert flow.parse_drc_report("\n\n") == 0


def test_drc_report_rejects_garbled_and_truncated_text():
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(case("flow_drc_garbled.rpt"))
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(case("flow_drc_truncated.rpt"))


def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_route_drc.rpt", "DRC report")


# route metrics

def test_route_metrics_take_the_last_iteration():
    assert flow.parse_route_metrics(case("flow_route_metrics.json")) == 3


def test_route_metrics_reject_missing_count_and_bad_json():
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics('{"detailedroute__route__drc_errors__iter:0": 20}')
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics('{"detailedroute__route__drc_errors": "none"}')
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(case("flow_route_metrics.json")[:-20])


# timing

def test_timing_reads_setup_and_hold():
    slacks = flow.parse_timing(case("flow_timing_slow.log"))
    assert slacks["setup_slack_ns"] == pytest.approx(4.28365, abs=1e-5)
    assert slacks["hold_slack_ns"] == pytest.approx(0.35507, abs=1e-5)


def test_timing_rejects_missing_untimed_and_unconstrained():
    for name in ["flow_timing_no_hold.log", "flow_timing_no_paths.log",
                 "flow_timing_unconstrained.log"]:
        with pytest.raises(flow.FlowError):
            flow.parse_timing(case(name))
    with pytest.raises(flow.FlowError):
        flow.parse_timing("")


def test_timing_rejects_a_value_that_is_no_number():
    text = case("flow_timing_slow.log").replace("0.3550678740416416", "NaN")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)
    text = case("flow_timing_slow.log").replace("0.3550678740416416", "0.35 ns")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


def test_timing_rejects_a_result_printed_twice():
    text = case("flow_timing_slow.log") + "result hold_slack_ns -0.2\n"
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text)


# unrouted nets

def test_unrouted_count():
    assert flow.parse_unrouted(case("flow_unrouted_three.log")) == 3


def test_unrouted_count_must_agree_with_the_router():
    with pytest.raises(flow.FlowError):
        flow.parse_unrouted(case("flow_unrouted_disagree.log"))
    with pytest.raises(flow.FlowError):
        flow.parse_unrouted("result signal_nets 86\nresult unrouted_nets 0\n")


# figures

def figure_values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_figures_take_the_worst_corner_in_either_order():
    slow = {"setup_slack_ns": 1.5, "hold_slack_ns": 0.4}
    fast = {"setup_slack_ns": 4.0, "hold_slack_ns": -0.1}
    for slacks in [{"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}]:
        values = figure_values(flow.figures(2, 1, slacks))
        assert values["violations"] == 3
        assert values["setup_slack_ns"] == 1.5
        assert values["hold_slack_ns"] == -0.1
        assert values["hold_slack_slow_ns"] == 0.4


def test_figures_need_a_timed_corner():
    with pytest.raises(flow.FlowError):
        flow.figures(0, 0, {})

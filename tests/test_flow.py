import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# TIMING REPORTS

def test_timing_figures_are_read_with_their_sign():
    slow = flow_run.parse_sta(case("flow_sta_slow.log"))
    fast = flow_run.parse_sta(case("flow_sta_fast.log"))
    assert slow["setup_slack_ns"] == pytest.approx(55.8877, abs=1e-4)
    assert slow["hold_slack_ns"] == pytest.approx(1.0613, abs=1e-4)
    assert fast["hold_slack_ns"] == pytest.approx(-0.0412, abs=1e-4)
    assert fast["max_capacitance_violations"] == 2
    assert fast["max_fanout_violations"] == 1


def test_worst_slack_is_picked_in_either_corner_order():
    slow = flow_run.parse_sta(case("flow_sta_slow.log"))
    fast = flow_run.parse_sta(case("flow_sta_fast.log"))
    for timing in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        setup, hold = flow_run.worst_slacks(timing)
        assert setup == pytest.approx(55.8877, abs=1e-4)
        assert hold == pytest.approx(-0.0412, abs=1e-4)
    assert flow_run.worst([3.0, -1.5]) == flow_run.worst([-1.5, 3.0]) == -1.5


def test_a_missing_corner_fails():
    slow = flow_run.parse_sta(case("flow_sta_slow.log"))
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slacks({"slow": slow})


@pytest.mark.parametrize("name", ["flow_sta_garbled.log", "flow_sta_short.log", "empty.txt"])
def test_a_garbled_or_short_timing_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_sta(case(name))


def test_a_timing_figure_printed_twice_or_as_nan_fails():
    text = case("flow_sta_slow.log")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_sta(text + "figure hold_slack_ns 0.5\n")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_sta(text.replace("hold_slack_ns 1.0613", "hold_slack_ns nan"))


# DESIGN RULES

def test_route_and_antenna_counts_come_from_the_last_check():
    log = case("flow_route.log")
    assert flow_run.route_drc_count(case("flow_route_drc.rpt"), log) == 2
    assert flow_run.antenna_count(log) == 3


def test_the_larger_of_route_log_and_report_counts():
    clean_log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow_run.route_drc_count(case("flow_route_drc.rpt"), clean_log) == 2
    assert flow_run.route_drc_count("", case("flow_route.log")) == 2
    assert flow_run.route_drc_count("", clean_log) == 0


def test_an_unfinished_or_garbled_route_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_drc_count("", case("flow_route_unfinished.log"))
    with pytest.raises(flow_run.FlowError):
        flow_run.route_drc_count(case("garbled.txt"), case("flow_route.log"))
    with pytest.raises(flow_run.FlowError):
        flow_run.antenna_count(case("flow_route_unfinished.log"))


def test_klayout_markers_are_counted():
    assert flow_run.klayout_drc_count(case("flow_drc.lyrdb")) == 3


@pytest.mark.parametrize("name", ["flow_drc_truncated.lyrdb", "garbled.txt", "empty.txt"])
def test_a_garbled_klayout_report_fails(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.klayout_drc_count(case(name))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.read(tmp_path / "5_route_drc.rpt")

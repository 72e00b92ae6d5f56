import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(report):
    """The same report with its paths in the opposite order."""
    head, *paths = re.split(r"^(?=Startpoint:)", report, flags=re.MULTILINE)
    tail = paths[-1][paths[-1].index("cell_count"):]
    paths[-1] = paths[-1][:paths[-1].index("cell_count")]
    return head + "".join(reversed(paths)) + tail


# ROUTING

def test_clean_route_reads_last_pass():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_violations_left_add_last_antenna_check():
    assert flow.route_violations(case("route_left.log"), case("drc_left.rpt")) == 3


def test_drc_report_counts_when_log_reads_lower():
    log = case("route_left.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(log, case("drc_left.rpt")) == 3


def test_route_log_without_final_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_cut.log"), "")


def test_route_log_without_antenna_check_fails():
    log = re.sub(r"^\[INFO ANT-0002\].*\n", "", case("route_clean.log"), flags=re.MULTILINE)
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_clean.log"), case("drc_garbled.rpt"))


# TIMING

def test_worst_slacks_known_answer():
    assert flow.worst_slacks(case("sta_met.log")) == (0.3689, 0.2211)


def test_worst_slacks_in_either_order():
    report = reversed_paths(case("sta_met.log"))
    assert report.index("0.2211") < report.index("0.2711")
    assert report.index("12.7600") < report.index("0.3689")
    assert flow.worst_slacks(report) == (0.3689, 0.2211)


def test_violated_slacks_stay_negative():
    setup, hold = flow.worst_slacks(case("sta_violated.log"))
    assert setup == -0.25
    assert hold < 0


def test_report_without_hold_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("sta_no_hold.log"))


def test_path_without_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case("sta_cut.log"))


def test_slack_against_its_verdict_fails():
    report = case("sta_met.log").replace("0.3689   slack (MET)", "0.3689   slack (VIOLATED)")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(report)


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("check_setup begin\ncheck_setup end\nNo paths found.\n")


def test_setup_warnings_read():
    assert flow.setup_warnings(case("sta_met.log")) == ""
    assert "missing set_input_delay" in flow.setup_warnings(case("sta_warning.log"))


def test_missing_setup_check_fails():
    with pytest.raises(flow.FlowError):
        flow.setup_warnings(case("sta_met.log").replace("check_setup end\n", ""))


# SIZE

def test_design_size_read():
    assert flow.design_size(case("sta_met.log")) == (330, 14174.1)


def test_missing_size_fails():
    with pytest.raises(flow.FlowError):
        flow.design_size(case("sta_no_hold.log").replace("cell_count 330\n", ""))


# IDLE POWER

def test_idle_power_reads_total():
    assert flow.total_power(case("power_idle.log")) == pytest.approx(25e-6)


def test_idle_power_total_that_does_not_add_up_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power(case("power_idle.log").replace("2.500000e-05 100.0%", "5.000000e-05 100.0%"))


def test_idle_power_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.total_power(case("power_idle.log").replace("power end", ""))
    with pytest.raises(flow.FlowError):
        flow.total_power(case("power_idle.log").replace("Total              1.9", "Total              x.9"))
    with pytest.raises(flow.FlowError):
        flow.total_power("power begin\npower end\n")


def test_clock_gates_read():
    assert flow.clock_gates(case("power_idle.log")) == 2


@pytest.mark.parametrize("old, new", [
    ("clock_gates 2\n", ""),
    ("clock_gates 2", "clock_gates 0"),
    ("clock_gates 2", "clock_gates x"),
    ("clock_gates 2\n", "clock_gates 2\nclock_gates 2\n"),
])
def test_clock_gates_missing_or_none_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.clock_gates(case("power_idle.log").replace(old, new))

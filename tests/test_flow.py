"""OpenROAD flow figures"""

from pathlib import Path

import pytest

from bluetank import flow
from bluetank.flow import ReportError

CASES = Path(__file__).parent / "cases"

# The recorded run's figures, read by hand from its reports: the slow corner misses setup, the fast
# corner has the worse hold slack, and skew is latest less earliest code arrival
SLOW_SETUP, SLOW_SETUP_TNS, SLOW_HOLD, SLOW_SKEW = -4.384, -555.811, 0.148, 2699 - 1875
FAST_SETUP, FAST_HOLD, FAST_SKEW = 0.173, 0.069, 1151 - 809
POWER = {"power_mw": 12.083, "annotated_pins": 37063, "unannotated_pins": 1, "cells": 56526 - 44962,
         "core_area_um2": 306492.1}


def case(name):
    return (CASES / name).read_text()


def corner(name):
    return flow.corner_timing(case(f"flow_timing_{name}.txt"), name)


# Detailed route

def test_route_counts_every_violation_record():
    print("route: three records against the router's last count of three")
    assert flow.route_violations(case("flow_route_drc.txt"), case("flow_route_log.txt")) == 3


def test_route_clean_report_is_empty_and_logged_zero():
    print("route: empty report with a last count of zero")
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 5.\n"
                                     "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_count_must_match_the_log():
    print("route: a report that disagrees with the log fails")
    with pytest.raises(ReportError, match="holds 3 violations and the route log 0"):
        flow.route_violations(case("flow_route_drc.txt"), "[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("report, log, message", [
    ("", "", "no count of violations"),
    ("violation type: Short\n\tsrcs: net:a net:b\n", "[INFO DRT-0199]   Number of violations = 1.\n",
     "cut short"),
    ("violation type: Short\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n",
     "[INFO DRT-0199]   Number of violations = 1.\n", "unparsed line"),
    ("violation count 3\n", "[INFO DRT-0199]   Number of violations = 3.\n", "unparsed line"),
])
def test_route_garbled_input_fails(report, log, message):
    print(f"route: {message}")
    with pytest.raises(ReportError, match=message):
        flow.route_violations(report, log)


# Timing at one corner

def test_slow_corner_known_answer():
    print("timing: slow corner of the recorded run")
    figures = corner("slow")
    assert figures["setup_slack_ns"] == pytest.approx(SLOW_SETUP)
    assert figures["hold_slack_ns"] == pytest.approx(SLOW_HOLD)
    assert figures["setup_tns_ns"] == pytest.approx(SLOW_SETUP_TNS)
    assert figures["code_skew_ps"] == pytest.approx(SLOW_SKEW, abs=0.01)


def test_fast_corner_known_answer():
    print("timing: fast corner of the recorded run")
    figures = corner("fast")
    assert figures["setup_slack_ns"] == pytest.approx(FAST_SETUP)
    assert figures["hold_slack_ns"] == pytest.approx(FAST_HOLD)
    assert figures["code_skew_ps"] == pytest.approx(FAST_SKEW, abs=0.01)


def test_code_skew_is_latest_less_earliest_arrival():
    print("timing: skew from a short table with known arrivals")
    rows = [f"{port} (output)   4.000   1.000   3.000 (MET)" for port in flow.CODE_PORTS]
    rows[3] = "coarse[3] (output)   4.000   1.250   2.750 (MET)"
    rows[40] = "fine[33] (output)   4.000   0.875   3.125 (MET)"
    arrivals = flow.code_arrivals(rows, "table")
    assert max(arrivals.values()) - min(arrivals.values()) == pytest.approx(0.375)
    assert arrivals["coarse[3]"] == 1.25 and arrivals["fine[33]"] == 0.875


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_hold.txt", "no 'hold' section"),
    ("flow_timing_garbled.txt", "unparsed line in 'setup'"),
    ("flow_timing_short_table.txt", "lacks fine"),
    ("flow_timing_wrong_slack.txt", "disagree"),
    ("flow_timing_unconstrained.txt", "check_setup reports"),
])
def test_timing_garbled_or_missing_fails(name, message):
    print(f"timing: {name}")
    with pytest.raises(ReportError, match=message):
        flow.corner_timing(case(name), "case")


# Worst over the corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_unequal_corners_in_both_orders(order):
    print(f"corners: slow report as the {order[0]} corner")
    timing = {order[0]: corner("slow"), order[1]: corner("fast")}
    printed = dict(flow.figures(0, timing, POWER))
    assert float(printed["setup_slack_ns"]) == pytest.approx(min(SLOW_SETUP, FAST_SETUP))
    assert float(printed["hold_slack_ns"]) == pytest.approx(min(SLOW_HOLD, FAST_HOLD))
    assert float(printed["code_skew_ps"]) == pytest.approx(max(SLOW_SKEW, FAST_SKEW), abs=0.05)
    assert float(printed[f"setup_slack_{order[0]}_ns"]) == pytest.approx(SLOW_SETUP)
    assert float(printed[f"hold_slack_{order[1]}_ns"]) == pytest.approx(FAST_HOLD)


@pytest.mark.parametrize("key, pick, low, high", [("setup_slack_ns", min, -1.5, 0.25),
                                                   ("hold_slack_ns", min, 0.04, 0.31),
                                                   ("code_skew_ps", max, 120.0, 455.0)])
def test_worst_picks_the_right_end_whichever_corner_holds_it(key, pick, low, high):
    print(f"corners: {key} with {low} and {high} swapped between the corners")
    for first, second in ((low, high), (high, low)):
        timing = {"slow": {key: first}, "fast": {key: second}}
        assert flow.worst(timing, key, pick) == pick(low, high)


def test_worst_needs_both_corners():
    print("corners: a missing corner fails")
    with pytest.raises(ReportError, match="fast corner"):
        flow.worst({"slow": {"setup_slack_ns": 1.0}}, "setup_slack_ns", min)


# Power and size

def test_power_known_answer():
    print("power: typical corner of the recorded run")
    figures = flow.power_figures(case("flow_power.txt"))
    assert figures["power_mw"] == pytest.approx(POWER["power_mw"])
    assert figures["annotated_pins"] == POWER["annotated_pins"]
    assert figures["unannotated_pins"] == POWER["unannotated_pins"]
    assert figures["cells"] == POWER["cells"]
    assert figures["core_area_um2"] == pytest.approx(POWER["core_area_um2"])


@pytest.mark.parametrize("name, message", [
    ("flow_power_no_design.txt", "no 'design' section"),
    ("flow_power_garbled.txt", "does not add up"),
    ("flow_power_no_vcd.txt", "annotated None pins"),
])
def test_power_garbled_or_missing_fails(name, message):
    print(f"power: {name}")
    with pytest.raises(ReportError, match=message):
        flow.power_figures(case(name))


# Whole run folder

def test_missing_report_fails_with_one_line(tmp_path, capsys):
    print("run folder: an empty folder fails")
    assert flow.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "missing report" in error[0]

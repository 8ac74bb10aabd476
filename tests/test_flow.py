# ------------------------------------------------------------------------------------------------
# test_flow.py
# Flow report reading against known texts
# ------------------------------------------------------------------------------------------------
import pytest

from measure import flow

SLOW = """slow cells 19267
slow area_um2 2233.831
slow setup_slack_ps -12.500
slow hold_slack_ps 4.250
slow slew_violations 2
slow capacitance_violations 1
slow fanout_violations 0
slow antenna_violations 3
slow done
"""

FAST = """fast cells 19267
fast area_um2 2233.831
fast setup_slack_ps 310.000
fast hold_slack_ps -1.500
fast slew_violations 0
fast capacitance_violations 0
fast fanout_violations 5
fast done
"""

ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ================================================================================================
# Reports
# ================================================================================================

def test_known_judge_report(tmp_path):
    values = flow.read_judge(write(tmp_path, "slow.txt", SLOW), "slow", antenna=True)
    assert values["setup_slack_ps"] == -12.5
    assert values["hold_slack_ps"] == 4.25
    assert values["cells"] == 19267
    assert values["antenna_violations"] == 3


def test_route_violations_are_those_of_the_last_iteration(tmp_path):
    assert flow.read_route_violations(write(tmp_path, "route.log", ROUTE)) == 2


def test_combined_figures(tmp_path):
    slow = flow.read_judge(write(tmp_path, "slow.txt", SLOW), "slow", antenna=True)
    fast = flow.read_judge(write(tmp_path, "fast.txt", FAST), "fast")
    figures = flow.combine([slow, fast], 2)
    assert figures["setup_slack_ps"] == -12.5
    assert figures["hold_slack_ps"] == -1.5
    assert figures["drv_violations"] == 5
    assert figures["antenna_violations"] == 3
    assert figures["violations"] == 2 + 3 + 5


# ================================================================================================
# Worst of unequal values, both orders
# ================================================================================================

def corner(setup, hold, slew, antenna=None):
    values = {"cells": 10, "area_um2": 1.0, "setup_slack_ps": setup, "hold_slack_ps": hold,
              "slew_violations": slew, "capacitance_violations": 0, "fanout_violations": 0}
    if antenna is not None:
        values["antenna_violations"] = antenna
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_corners_in_both_orders(order):
    corners = [corner(40.0, -3.0, 1, antenna=0), corner(-25.0, 8.0, 4)][::order]
    figures = flow.combine(corners, 0)
    assert figures["setup_slack_ps"] == -25.0
    assert figures["hold_slack_ps"] == -3.0
    assert figures["drv_violations"] == 4


# ================================================================================================
# Missing and garbled reports
# ================================================================================================

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_judge(tmp_path / "absent.txt", "slow")
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(tmp_path / "absent.log")


@pytest.mark.parametrize("text", [
    SLOW.replace("slow done\n", ""),
    SLOW.replace("setup_slack_ps -12.500", "setup_slack_ps nan"),
    SLOW.replace("slow hold_slack_ps 4.250\n", ""),
    SLOW.replace("slow slew_violations 2", "fast slew_violations 2"),
    SLOW + "slow done\n",
    "",
])
def test_garbled_judge_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.read_judge(write(tmp_path, "slow.txt", text), "slow", antenna=True)


def test_unfinished_routing_fails(tmp_path):
    text = ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(write(tmp_path, "route.log", text))


def test_antenna_counted_once():
    with pytest.raises(flow.FlowError):
        flow.combine([corner(1.0, 1.0, 0), corner(1.0, 1.0, 0)], 0)

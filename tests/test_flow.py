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
slow setup_ref_ref_ps 55.000
slow hold_ref_ref_ps 4.250
slow setup_ref_div_ps -12.500
slow setup_in_ref_ps 120.000
slow hold_in_ref_ps 30.000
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
fast setup_ref_ref_ps 310.000
fast hold_ref_ref_ps -1.500
fast setup_ref_div_ps 402.000
fast setup_in_ref_ps 350.000
fast hold_in_ref_ps 2.000
fast done
"""

SETUP_GROUPS = ("ref_ref", "ref_div", "in_ref")
HOLD_GROUPS  = ("ref_ref", "in_ref")

STEP_LOG = """[INFO] step output
Elapsed time: 0:30.00[h:]min:sec. CPU time: user {user} sys {system} (99%). Peak memory: 1KB.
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

def read(folder, name, text, corner, **options):
    return flow.read_judge(write(folder, name, text), corner, setup_groups=SETUP_GROUPS,
                           hold_groups=HOLD_GROUPS, **options)


def test_known_judge_report(tmp_path):
    values = read(tmp_path, "slow.txt", SLOW, "slow", antenna=True)
    assert values["setup_slack_ps"] == -12.5
    assert values["hold_slack_ps"] == 4.25
    assert values["cells"] == 19267
    assert values["antenna_violations"] == 3
    assert values["groups"] == {"setup_ref_ref_ps": 55.0, "hold_ref_ref_ps": 4.25,
                                "setup_ref_div_ps": -12.5, "setup_in_ref_ps": 120.0,
                                "hold_in_ref_ps": 30.0}


def test_route_violations_are_those_of_the_last_iteration(tmp_path):
    assert flow.read_route_violations(write(tmp_path, "route.log", ROUTE)) == 2


def test_combined_figures(tmp_path):
    slow = read(tmp_path, "slow.txt", SLOW, "slow", antenna=True)
    fast = read(tmp_path, "fast.txt", FAST, "fast")
    figures = flow.combine([slow, fast], 2)
    assert figures["setup_slack_ps"] == -12.5
    assert figures["hold_slack_ps"] == -1.5
    assert figures["drv_violations"] == 5
    assert figures["antenna_violations"] == 3
    assert figures["violations"] == 2 + 3 + 5
    assert figures["slow_setup_ref_div_ps"] == -12.5
    assert figures["fast_setup_ref_div_ps"] == 402.0
    assert figures["fast_hold_in_ref_ps"] == 2.0
    assert figures["slow_hold_ref_ref_ps"] == 4.25


def test_step_cpu(tmp_path):
    for name, user, system in [("1_2_yosys.log", 50.0, 10.0), ("1_synth.log", 30.0, 0.0),
                               ("2_1_floorplan.log", 6.0, 0.0), ("3_3_place_gp.log", 12.0, 0.0),
                               ("4_1_cts.log", 24.0, 0.0), ("5_1_grt.log", 90.0, 0.0),
                               ("5_2_route.log", 600.0, 0.0), ("5_3_fillcell.log", 3.0, 0.0),
                               ("6_report.log", 18.0, 0.0)]:
        write(tmp_path, name, STEP_LOG.format(user=user, system=system))
    minutes = flow.read_step_cpu(tmp_path)
    assert minutes["cpu_synthesis_minutes"] == 1.5
    assert minutes["cpu_global_route_minutes"] == 1.5
    assert minutes["cpu_detailed_route_minutes"] == 10.0
    assert minutes["cpu_fill_minutes"] == 0.05
    assert len(minutes) == len(flow.STEPS)
    (tmp_path / "5_3_fillcell.log").unlink()
    with pytest.raises(flow.FlowError):
        flow.read_step_cpu(tmp_path)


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


@pytest.mark.parametrize("order", [1, -1])
def test_worst_group_below_the_overall_figure_in_both_orders(order):
    slow = corner(40.0, 9.0, 0, antenna=0)
    fast = corner(30.0, 7.0, 0)
    slow["groups"] = dict([("setup_ref_div_ps", -6.0), ("setup_ref_ref_ps", 40.0)][::order])
    fast["groups"] = dict([("hold_div_ref_ps", -2.0), ("hold_ref_ref_ps", 7.0)][::order])
    figures = flow.combine([slow, fast][::order], 0, names=("slow", "fast")[::order])
    assert figures["setup_slack_ps"] == -6.0
    assert figures["hold_slack_ps"] == -2.0
    assert figures["slow_setup_ref_div_ps"] == -6.0
    assert figures["fast_hold_div_ref_ps"] == -2.0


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
    SLOW.replace("slow setup_ref_div_ps -12.500\n", ""),
    SLOW.replace("hold_in_ref_ps 30.000", "hold_in_ref_ps 30.0.0"),
    SLOW.replace("setup_in_ref_ps", "setup_in_ref"),
    SLOW.replace("slow antenna_violations 3\n", "slow hold_ref_ref_ps 4.250\nslow antenna_violations 3\n"),
    SLOW + "slow done\n",
    "",
])
def test_garbled_judge_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        read(tmp_path, "slow.txt", text, "slow", antenna=True)


def test_worst_path_outside_every_group_fails(tmp_path):
    # worst setup at -20 ps under groups whose worst is -12.5 ps, then the same for hold
    text = SLOW.replace("setup_slack_ps -12.500", "setup_slack_ps -20.000")
    with pytest.raises(flow.FlowError, match="outside every group"):
        read(tmp_path, "slow.txt", text, "slow", antenna=True)
    text = SLOW.replace("hold_slack_ps 4.250", "hold_slack_ps 1.000")
    with pytest.raises(flow.FlowError, match="outside every group"):
        read(tmp_path, "slow.txt", text, "slow", antenna=True)


def test_group_check_without_named_groups(tmp_path):
    # the modulator's bench names no groups and must still see a worst path left outside
    text = SLOW.replace("setup_slack_ps -12.500", "setup_slack_ps -20.000")
    with pytest.raises(flow.FlowError, match="outside every group"):
        flow.read_judge(write(tmp_path, "slow.txt", text), "slow", antenna=True)
    text = "".join(line + "\n" for line in SLOW.splitlines() if "_ref_" not in line)
    with pytest.raises(flow.FlowError, match="no setup group"):
        flow.read_judge(write(tmp_path, "bare.txt", text), "slow", antenna=True)


def test_unfinished_routing_fails(tmp_path):
    text = ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(write(tmp_path, "route.log", text))


def test_antenna_counted_once():
    with pytest.raises(flow.FlowError):
        flow.combine([corner(1.0, 1.0, 0), corner(1.0, 1.0, 0)], 0)

# ------------------------------------------------------------------------------------------------
# flow.py
# Reports of the logic flow and its corner judges
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

JUDGE_LINE = re.compile(r"^(slow|fast) ([a-z_0-9]+) (-?\d+(?:\.\d+)?)$")
GROUP_KEY  = re.compile(r"^(setup|hold)_([a-z0-9]+_[a-z0-9]+)_ps$")
ROUTE_LINE = re.compile(r"Number of violations = (\d+)")
ROUTE_END  = re.compile(r"DRT-0198\]|Complete detail routing")
STEP_CPU   = re.compile(r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)")

JUDGE_KEYS = ("cells", "area_um2", "setup_slack_ps", "hold_slack_ps", "slew_violations",
              "capacitance_violations", "fanout_violations")
DRV_KEYS   = ("slew_violations", "capacitance_violations", "fanout_violations")

# Path groups of the logic, launch then capture, that every corner must report
LOGIC_SETUP_GROUPS = ("ref_ref", "ref_div", "div_ref", "div_div", "in_ref", "ref_out", "div_out",
                      "in_out")
LOGIC_HOLD_GROUPS  = ("ref_ref", "div_ref", "div_div", "in_ref", "ref_out", "div_out", "in_out")

# ORFS log prefixes of each step
STEPS = (("synthesis", "1_"), ("floorplan", "2_"), ("placement", "3_"), ("clock_tree", "4_"),
         ("global_route", "5_1_"), ("detailed_route", "5_2_"), ("fill", "5_3_"), ("finish", "6_"))


class FlowError(RuntimeError):
    """A flow report that is missing, incomplete or unreadable."""


def read_judge(path, corner, antenna=False, setup_groups=(), hold_groups=()):
    """Figures of one corner's judge report; a missing, extra or garbled line raises.

    Group slacks come as setup_GROUP_ps and hold_GROUP_ps, and each group named must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing judge report {path}")
    keys = JUDGE_KEYS + (("antenna_violations",) if antenna else ())
    values = {}
    groups = {}
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() != f"{corner} done":
        raise FlowError(f"{path}: report of {corner} incomplete")
    for number, text in enumerate(lines[:-1], start=1):
        match = JUDGE_LINE.match(text.strip())
        if not match or match.group(1) != corner:
            raise FlowError(f"{path} line {number}: cannot read {text.strip()!r}")
        name, value = match.group(2), float(match.group(3))
        group = GROUP_KEY.match(name)
        found = groups if group else values
        if (not group and name not in keys) or name in found:
            raise FlowError(f"{path} line {number}: unexpected {name}")
        found[name] = value
    missing = [key for key in keys if key not in values]
    missing += [f"{check}_{group}_ps" for check, names in (("setup", setup_groups),
                                                           ("hold", hold_groups))
                for group in names if f"{check}_{group}_ps" not in groups]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")

    # The groups must hold the design's worst paths, or a miss could sit outside all of them
    for check in ("setup", "hold"):
        slacks = [value for name, value in groups.items() if name.startswith(f"{check}_")]
        if not slacks:
            raise FlowError(f"{path}: no {check} group")
        if abs(min(slacks) - values[f"{check}_slack_ps"]) > 0.001:
            raise FlowError(f"{path}: worst {check} slack {values[f'{check}_slack_ps']:g} ps "
                            f"lies outside every group")
    values["groups"] = groups
    return values


def read_route_violations(path):
    """DRC markers left by the last iteration of detailed routing."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing routing log {path}")
    text = path.read_text(errors="replace")
    counts = ROUTE_LINE.findall(text)
    if not counts or not ROUTE_END.search(text):
        raise FlowError(f"{path}: detailed routing did not report its violations")
    return int(counts[-1])


def read_step_cpu(log_folder):
    """CPU minutes of each flow step from the ORFS logs; a step without a timed log raises."""
    log_folder = Path(log_folder)
    minutes = {}
    for step, prefix in STEPS:
        seconds = 0.0
        logs = sorted(log_folder.glob(f"{prefix}*.log"))
        for log in logs:
            times = STEP_CPU.findall(log.read_text(errors="replace"))
            seconds += sum(float(user) + float(system) for user, system in times)
        if not logs or seconds == 0.0:
            raise FlowError(f"{log_folder}: no CPU time for {step}")
        minutes[f"cpu_{step}_minutes"] = seconds / 60
    return minutes


def combine(corners, route_violations, names=("slow", "fast")):
    """Worst slack over the corners and their groups, each group's slack at each corner, and the
    violation counts, the DRVs at their worst corner."""
    if not corners:
        raise FlowError("no corner judged")
    if len(names) != len(corners):
        raise FlowError(f"{len(corners)} corners judged for {len(names)} names")
    antenna = [values["antenna_violations"] for values in corners if "antenna_violations" in values]
    if len(antenna) != 1:
        raise FlowError(f"antenna violations reported {len(antenna)} times, expected once")
    drv = max(sum(values[key] for key in DRV_KEYS) for values in corners)

    def worst(check):
        return min(min([values[f"{check}_slack_ps"]] +
                       [slack for key, slack in values.get("groups", {}).items()
                        if key.startswith(f"{check}_")])
                   for values in corners)

    first = corners[0]
    figures = {
        "setup_slack_ps":     worst("setup"),
        "hold_slack_ps":      worst("hold"),
        "violations":         route_violations + antenna[0] + drv,
        "route_violations":   route_violations,
        "antenna_violations": antenna[0],
        "drv_violations":     drv,
        "cells":              first["cells"],
        "area_um2":           first["area_um2"],
    }
    for name, values in zip(names, corners):
        for key, slack in values.get("groups", {}).items():
            figures[f"{name}_{key}"] = slack
    return figures

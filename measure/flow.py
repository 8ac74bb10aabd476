# ------------------------------------------------------------------------------------------------
# flow.py
# Reports of the logic flow and its corner judges
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path

JUDGE_LINE = re.compile(r"^(slow|fast) ([a-z_0-9]+) (-?\d+(?:\.\d+)?)$")
ROUTE_LINE = re.compile(r"Number of violations = (\d+)")
ROUTE_END  = re.compile(r"DRT-0198\]|Complete detail routing")

JUDGE_KEYS = ("cells", "area_um2", "setup_slack_ps", "hold_slack_ps", "slew_violations",
              "capacitance_violations", "fanout_violations")
DRV_KEYS   = ("slew_violations", "capacitance_violations", "fanout_violations")


class FlowError(RuntimeError):
    """A flow report that is missing, incomplete or unreadable."""


def read_judge(path, corner, antenna=False):
    """Figures of one corner's judge report; a missing, extra or garbled line raises."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing judge report {path}")
    keys = JUDGE_KEYS + (("antenna_violations",) if antenna else ())
    values = {}
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() != f"{corner} done":
        raise FlowError(f"{path}: report of {corner} incomplete")
    for number, text in enumerate(lines[:-1], start=1):
        match = JUDGE_LINE.match(text.strip())
        if not match or match.group(1) != corner:
            raise FlowError(f"{path} line {number}: cannot read {text.strip()!r}")
        name, value = match.group(2), float(match.group(3))
        if name not in keys or name in values:
            raise FlowError(f"{path} line {number}: unexpected {name}")
        values[name] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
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


def combine(corners, route_violations):
    """Worst slack over the corners and the violation counts, the DRVs at their worst corner."""
    if not corners:
        raise FlowError("no corner judged")
    antenna = [values["antenna_violations"] for values in corners if "antenna_violations" in values]
    if len(antenna) != 1:
        raise FlowError(f"antenna violations reported {len(antenna)} times, expected once")
    drv = max(sum(values[key] for key in DRV_KEYS) for values in corners)
    first = corners[0]
    return {
        "setup_slack_ps":     min(values["setup_slack_ps"] for values in corners),
        "hold_slack_ps":      min(values["hold_slack_ps"] for values in corners),
        "violations":         route_violations + antenna[0] + drv,
        "route_violations":   route_violations,
        "antenna_violations": antenna[0],
        "drv_violations":     drv,
        "cells":              first["cells"],
        "area_um2":           first["area_um2"],
    }

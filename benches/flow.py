#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# flow.py
# Loop logic through the stock ORFS flow, slow and fast
# ------------------------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402
from measure.spice import SimulationError, print_figures, work_dir  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
ROUTE  = "orfs/logs/asap7/adpll_logic/base/5_2_route.log"


def main():
    try:
        folder = work_dir("flow")
        result = subprocess.run([str(SCRIPT), str(folder), "logic"])
        if result.returncode != 0:
            raise SimulationError(f"flow/run.sh exit {result.returncode}")
        corners = [flow.read_judge(folder / "judge_slow.txt", "slow", antenna=True),
                   flow.read_judge(folder / "judge_fast.txt", "fast")]
        figures = flow.combine(corners, flow.read_route_violations(folder / ROUTE))
    except (SimulationError, flow.FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    print_figures(figures, "flow")
    return 0


if __name__ == "__main__":
    sys.exit(main())

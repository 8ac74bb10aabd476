#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic.py
# Self-checking logic bench around the plant, cocotb on Icarus
# ------------------------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cosim import reset  # noqa: E402
from cosim.cases import bench_cases  # noqa: E402
from cosim.runner import BenchError, run_cases  # noqa: E402
from measure.spice import SimulationError, print_figures, work_dir  # noqa: E402


def case_line(result):
    figure = result.get("figure", math.nan)
    verdict = "pass" if result.get("passed") else "FAIL"
    text = f"{result['name']:<28} {verdict}  {figure:10.4g} {result.get('unit', ''):<8}"
    if result.get("detail"):
        text += f"  {result['detail']}"
    return text


def main():
    folder = work_dir("logic")
    results = run_cases(bench_cases(), folder)
    lines = [case_line(result) for result in results]
    failures = sum(not result.get("passed") for result in results)
    lines.append(f"{len(results)} cases, {failures} failed")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    Path(os.environ["SIGNOFF_DIR"], "logic_cases.txt").write_text(text)

    # unknown outputs around reset, in Icarus
    states = reset.parse_states(reset.run_icarus(work_dir("reset")))
    for name, bits in states.items():
        located = reset.unknown_bits(bits)
        if located:
            print(f"{name}: dout bits {located} unknown")

    print_figures({"failures": failures, "cases": len(results),
                   "unknown_outputs": reset.unknown_outputs(states)}, "logic")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

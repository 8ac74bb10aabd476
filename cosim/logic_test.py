# ------------------------------------------------------------------------------------------------
# logic_test.py
# cocotb test that runs a list of logic-bench cases
# ------------------------------------------------------------------------------------------------
import json
import os
import time
import traceback
from pathlib import Path

import cocotb

from cosim.cases import REFERENCE_PS, SCENARIOS
from cosim.harness import ClosedLoop, HarnessError, reset
from cosim.judge import JudgeError
from model.plant import Parameters, Plant, PlantError

CYCLES_LIMIT = 40000


def plant_for(case):
    if "params" in case:
        params = Parameters.from_json(case["params"])
    else:
        params = Parameters.for_corner(case["corner"])
    return Plant(params, start_phase=case.get("start_phase", 0.0), seed=case.get("seed", 1))


async def run_case(dut, case):
    result = dict(name=case["name"], passed=False, figure=float("nan"), unit="", detail="")
    started = time.process_time()
    try:
        await reset(dut)
        plant = plant_for(case)
        delay = case.get("divider_delay", 0.0) * REFERENCE_PS / case["word"]
        loop = ClosedLoop(dut, plant, case["word"], divider_delay_ps=delay)
        scenario = SCENARIOS[case["kind"]](loop, case, result)
        result["cycles"] = await loop.run(scenario, CYCLES_LIMIT)
        if case.get("keep_record"):
            result["record"] = {key: [float(v) for v in values]
                                for key, values in loop.record.items()}
    except (HarnessError, PlantError, JudgeError, KeyError) as failure:
        result.update(passed=False, detail=f"{type(failure).__name__}: {failure}")
    except Exception as failure:
        result.update(passed=False, detail=f"crash: {failure!r} "
                      + traceback.format_exc(limit=3).replace("\n", " | "))
    result["cpu_s"] = time.process_time() - started
    return result


@cocotb.test()
async def logic_cases(dut):
    cases = json.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    with open(os.environ["LOGIC_RESULTS"], "a") as results:
        for case in cases:
            result = await run_case(dut, case)
            results.write(json.dumps(result) + "\n")
            results.flush()

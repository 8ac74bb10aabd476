# ------------------------------------------------------------------------------------------------
# runner.py
# Builds the RTL for cocotb on Icarus and runs cases
# ------------------------------------------------------------------------------------------------
import json
import math
import shutil
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
TOP      = "adpll_logic"
EXCLUDED = ("adpll_cosim_bytes.sv",)
CASES    = "cosim.logic_test"


class BenchError(RuntimeError):
    """The RTL did not build or the simulator did not run."""


def logic_sources(rtl=None):
    sources = sorted(Path(rtl or ROOT / "rtl").glob("*.sv"))
    sources = [path for path in sources if path.name not in EXCLUDED]
    if not sources:
        raise BenchError("no RTL sources in rtl/")
    return sources


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as missing:
        raise BenchError(f"cocotb is not installed: {missing}") from None
    return get_runner("icarus")


def build(folder, rtl=None):
    """Compile the RTL with adpll_logic as the top; return the runner that holds it."""
    folder = Path(folder)
    build_dir = folder / "sim_build"
    log = folder / "build.log"
    runner = _runner()
    try:
        runner.build(sources=logic_sources(rtl), hdl_toplevel=TOP, build_dir=build_dir,
                        timescale=("1ps", "1ps"), always=True, log_file=log)
    except (SystemExit, Exception) as failure:
        raise BenchError(f"RTL build failed ({failure}), see {log}") from None
    return runner


def run_cases(cases, folder, rtl=None, test_module=CASES):
    """Run the cases in one Icarus process; return one result a case, in order.

    test_module holds the cocotb test that reads the cases. A case that left no result (the
    simulator stopped on the way) comes back failed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder, rtl)
    case_file = folder / "cases.json"
    result_file = folder / "results.jsonl"
    case_file.write_text(json.dumps(cases))
    result_file.unlink(missing_ok=True)

    # cocotb hands the simulator's interpreter this process's sys.path as its PYTHONPATH. The
    # project root goes there, as a whole path, for the test module to import.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"LOGIC_CASES": str(case_file), "LOGIC_RESULTS": str(result_file),
                   "COCOTB_LOG_LEVEL": "WARNING"}
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, test_dir=folder,
                    extra_env=environment, results_xml=str(folder / "results.xml"),
                    log_file=folder / "sim.log")
    except (SystemExit, Exception) as failure:
        stopped = f"simulator stopped ({failure}), see {folder / 'sim.log'}"
    else:
        stopped = "no result written"

    return collect(cases, result_file, stopped)


def collect(cases, result_file, stopped):
    """One result a case from the results file; a case with none comes back failed."""
    found = {}
    result_file = Path(result_file)
    if result_file.exists():
        for line in result_file.read_text().splitlines():
            try:
                result = json.loads(line)
                found[result["name"]] = result
            except (json.JSONDecodeError, KeyError, TypeError):
                raise BenchError(f"garbled result line in {result_file}: {line[:80]}") from None
    return [found.get(case["name"]) or dict(name=case["name"], passed=False, figure=math.nan,
                                             unit="", detail=stopped)
            for case in cases]


# ================================================================================================
# Lock times for the model bench
# ================================================================================================

def lock_times(params, runs, folder):
    """Time to lock in us of each run, with the logic's own search and normalisation.

    params is a model.plant.Parameters. Each run is (kind, word, start_phase): kind "cold" is a
    cold start from reset, timed from the start write, and kind "relock" is a cold start followed
    by the largest step within the band (a lock point 13 codes from an end), timed from the
    word write. Lock is a 32-cycle mean of the plant's true phase error within 10 ps that holds
    to the end of the run. A run that never locks gives nan.
    """
    kinds = {"cold": "cold_start", "relock": "word_step"}
    cases = []
    for index, (kind, word, start_phase) in enumerate(runs):
        if kind not in kinds:
            raise BenchError(f"unknown run kind {kind!r}")
        cases.append(dict(name=f"{kind}_{index}", kind=kinds[kind], word=float(word),
                          start_phase=float(start_phase), seed=index + 1,
                          params=params.to_json()))
    results = run_cases(cases, folder)
    times = []
    for result in results:
        figure = result.get("figure", math.nan)
        times.append(figure if result.get("unit") == "us" else math.nan)
    return times

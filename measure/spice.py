# ------------------------------------------------------------------------------------------------
# spice.py
# ngspice runner shared by the command benches
# ------------------------------------------------------------------------------------------------
"""Run ngspice decks in a bench's own folder and read back what they print."""

import os
import re
import resource
import subprocess
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI     = f"{PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi"
CODE_MODELS = ("analog.cm", "digital.cm", "xtradev.cm", "xtraevt.cm")

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    """A run that failed, stopped early or left a measure undefined."""


def child_cpu_seconds():
    """User and system CPU of every finished child process of this one."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def corner_files():
    """Header and netlist that signoff prepared for this corner."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SimulationError(f"missing corner file {path}")
    return Path(header), Path(netlist)


def corner_params():
    """Corner values as numbers, from the environment signoff sets; a missing one raises."""
    names = {"corner": "SIGNOFF_CORNER", "process": "SIGNOFF_PROCESS", "vdd": "SIGNOFF_VDD",
             "temp": "SIGNOFF_TEMP", "cscale": "SIGNOFF_CSCALE", "rscale": "SIGNOFF_RSCALE",
             "wscale": "SIGNOFF_WSCALE"}
    missing = [variable for variable in names.values() if not os.environ.get(variable)]
    if missing:
        raise SimulationError(f"corner variables not set: {', '.join(missing)}")
    values = {key: os.environ[variable] for key, variable in names.items()}
    try:
        for key in ("vdd", "temp", "cscale", "rscale", "wscale"):
            values[key] = float(values[key])
    except ValueError as garbled:
        raise SimulationError(f"corner variable not a number: {garbled}") from None
    return values


def work_dir(name):
    """Folder for one bench's runs, inside the folder signoff gave it."""
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        raise SimulationError("SIGNOFF_DIR is not set")
    folder = Path(base) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def spiceinit(folder, extra=()):
    """One thread a run, the BSIM-CMG model, and the XSPICE code models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set noaskquit", "set numdgt=10", f"osdi {OSDI}"]
    lines += list(extra)
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout_s=None, stop_time=None):
    """Run one deck in batch mode; return its printed output.

    ngspice can abort an ASAP7 run and still exit 0, so the deck's own
    completion marker must appear: every deck ends its control block with
    `echo run_complete`. With stop_time the transient must also have reached
    that time, read from the last `tran_end = ...` line the deck prints.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists():
        spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s,
        )
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exit {result.returncode}, see {log_path}")
    for bad in ("Error:", "error:", "Simulation interrupted", "Timestep too small", "aborted"):
        if bad in text:
            raise SimulationError(f"{deck_path}: '{bad}' in {log_path}")
    if "run_complete" not in text:
        raise SimulationError(f"{deck_path}: run did not complete, see {log_path}")
    if stop_time is not None:
        ends = re.findall(r"tran_end\s*=\s*([-+0-9.eE]+)", text)
        if not ends or float(ends[-1]) < stop_time * (1 - 1e-6):
            raise SimulationError(f"{deck_path}: transient stopped before {stop_time:g} s")
    return text


def measures(text, names):
    """Values of named `print` or `meas` lines; a missing or failed one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        if not found:
            raise SimulationError(f"measure {name} missing or failed")
        values[name] = float(found[-1])
    return values


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file (time, value pairs) as arrays."""
    import numpy as np

    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: no data")
    return data


def print_figures(figures, bench):
    """Print figures as `name = number` lines, the form signoff reads, with the bench's CPU."""
    figures = dict(figures)
    figures["cpu_minutes"] = child_cpu_seconds() / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        raise SimulationError("SIGNOFF_DIR is not set")
    Path(base).joinpath(f"{bench}.figures").write_text(
        "".join(f"{k} = {v:.6g}\n" for k, v in figures.items())
    )

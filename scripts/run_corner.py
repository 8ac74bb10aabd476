#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# run_corner.py
# A command bench at chosen corners, outside signoff
# ------------------------------------------------------------------------------------------------
"""Runs one command bench at the named corners of the locked table, with the same header and
netlist that signoff would give it, for runs too long for CI."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "adpll.limits.toml"
CELLS = ("dco", "tdc", "divider", "ref_buffer", "out_buffer")
BENCH_ARGUMENTS = {"loop": ["--all-corners"]}


def header(corner):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = "".join(f".param {name}={value}\n" for name, value in corner["params"].items())
    return (f"* {corner['name']}\n"
            f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm\n"
            f".option seed=1\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n{params}")


def main(bench, names):
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text())["corner"]}
    unknown = set(names) - set(corners)
    if unknown:
        sys.exit(f"unknown corners: {sorted(unknown)}")
    failed = 0
    for name in names:
        corner = corners[name]
        folder = ROOT / "build" / "corners" / bench / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(corner))
        (folder / "cells.spice").write_text(
            "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
        environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                           SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                           SIGNOFF_CORNER=name, SIGNOFF_PROCESS=corner["process"],
                           SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_TEMP=str(corner["temp"]),
                           **{f"SIGNOFF_{k.upper()}": str(v) for k, v in corner["params"].items()})
        command = [sys.executable, str(ROOT / "benches" / f"{bench}.py")]
        command += BENCH_ARGUMENTS.get(bench, [])
        with open(folder / "command.log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log,
                                    stderr=subprocess.STDOUT)
        print(f"{bench} {name}: exit {result.returncode}, log {folder / 'command.log'}")
        print((folder / "command.log").read_text())
        failed |= result.returncode != 0
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: run_corner.py BENCH CORNER [CORNER ...]")
    sys.exit(main(sys.argv[1], sys.argv[2:]))

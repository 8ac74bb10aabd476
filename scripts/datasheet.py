#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# datasheet.py
# Results tables of the datasheet and README
# ------------------------------------------------------------------------------------------------
"""`collect RUN=values.csv ...` gathers the figures of named signoff runs into doc/figures.csv,
a later run replacing an earlier one's figure at the same row and point. `write` puts the table
made from doc/figures.csv and the specification's limits between the markers of the datasheet and
README, so both carry the same figures."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
FIGURES  = ROOT / "doc" / "figures.csv"
LIMITS   = ROOT / "signoff" / "adpll.limits.toml"
TARGETS  = (ROOT / "doc" / "datasheet.md", ROOT / "README.md")
BEGIN    = "<!-- results table: written by scripts/datasheet.py from doc/figures.csv -->"
END      = "<!-- end of results table -->"
COLUMNS  = ("row", "where", "value", "unit", "netlist", "run")
CORNERS  = ("tt", "ss", "ff")
DIGITS   = 4

# Where a row's figure comes from, by the bench that prints it
SOURCES = {
    "dco":       "schematic",
    "divider":   "schematic",
    "tdc":       "schematic",
    "spacing":   "schematic",
    "power":     "schematic",
    "output":    "schematic",
    "model":     "model, parameters from the schematic",
    "logic":     "RTL around the model",
    "mash":      "RTL",
    "flow":      "routed logic",
    "mash_flow": "routed modulator",
}

# The loop bench's rows come from three runs
ROW_SOURCES = {
    "lock_typical_phase": "schematic, settling run with fitted stand-ins",
    "lock_phase":         "schematic, settling run with fitted stand-ins",
    "lock_typical_count": "schematic, transistor leg",
    "lock_count":         "schematic, transistor leg",
    "lock_correction":    "schematic, transistor leg",
    "selftest_count":     "schematic, transistor leg",
    "model_agreement":    "model against the transistor leg",
}


class DatasheetError(ValueError):
    """Figures or limits that cannot make the table."""


# ================================================================================================
# Figures
# ================================================================================================

def read_values(path):
    """Rows of a signoff values.csv as dictionaries."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(COLUMNS[:5]) - set(rows[0]):
        raise DatasheetError(f"{path}: not a values table")
    return rows


def collect(runs, previous=(), limits=None):
    """Figures keyed by row and point, a later run replacing an earlier one's figure."""
    specs, corners = limits if limits is not None else limits_from()
    by_spec = {spec["name"]: spec for spec in specs}
    figures = {(row["row"], row["where"]): dict(row) for row in previous}
    for label, path in runs:
        for row in read_values(path):
            if row["value"] == "":
                continue
            float(row["value"])
            where = canonical(row["where"], corners)
            if row["row"] in by_spec and belongs(by_spec[row["row"]], where, corners):
                figures[(row["row"], where)] = {**row, "where": where, "run": label}
    return [figures[key] for key in sorted(figures)]


def write_figures(figures, path=FIGURES):
    with Path(path).open("w", newline="") as handle:
        handle.write("# written by scripts/datasheet.py collect; the run labels are listed in the "
                     "datasheet's section on runs\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(figures)


def read_figures(path=FIGURES):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or set(COLUMNS) - set(rows[0]):
        raise DatasheetError(f"{path}: not a figures table")
    return rows


# ================================================================================================
# Table
# ================================================================================================

def number(value):
    return f"{value:.{DIGITS}g}"


def margin(spec, values):
    """Least distance of the figures inside the limits, negative when one lies outside."""
    distances = []
    for value in values:
        if "max" in spec:
            distances.append(spec["max"] - value)
        if "min" in spec:
            distances.append(value - spec["min"])
    if not distances:
        raise DatasheetError(f"{spec['name']}: no limit")
    return min(distances)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}"
    if "max" in spec:
        return f"at most {number(spec['max'])}"
    return f"at least {number(spec['min'])}"


def point(where):
    """Corner and the values set apart from it, from a point such as 'ss temp=-40'."""
    corner, *settings = where.split()
    values = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        if not name or not value:
            raise DatasheetError(f"point {where!r} is not CORNER NAME=VALUE ...")
        values[name] = float(value)
    return corner, values


def nominal(corner, corners):
    """Temperature and parameters of a corner of the limits."""
    for entry in corners:
        if entry["name"] == corner:
            return {"temp": float(entry["temp"]),
                    **{name: float(value) for name, value in entry.get("params", {}).items()}}
    raise DatasheetError(f"no corner {corner!r} in the limits")


def belongs(spec, where, corners):
    """Whether a figure at this point is one that the row names."""
    corner, values = point(where)
    if corner not in spec.get("corners", CORNERS):
        return False
    wanted = {**nominal(corner, corners), **{k: float(v) for k, v in spec.get("at", {}).items()}}
    return all(wanted.get(name) == value for name, value in values.items()) and all(
        values.get(name, nominal(corner, corners).get(name)) == value
        for name, value in wanted.items())


def canonical(where, corners):
    """The point without the settings that equal its corner's own."""
    corner, values = point(where)
    own = nominal(corner, corners)
    extra = [f"{name}={value:g}" for name, value in values.items() if own.get(name) != value]
    return " ".join([corner] + extra)


def column(where):
    corner = where.split()[0]
    if corner not in CORNERS:
        raise DatasheetError(f"point {where!r} has no corner")
    return CORNERS.index(corner)


def source(spec, wheres):
    bench = spec["figure"].split(".")[0]
    text = ROW_SOURCES.get(spec["name"], SOURCES.get(bench))
    if text is None:
        raise DatasheetError(f"{spec['name']}: no source for bench {bench}")
    if any("wscale=2" in where for where in wheres):
        text += ", doubled wires"
    return text


def table(specs, figures, corners=None):
    """Markdown table of every row, in the order of the limits."""
    by_row = {}
    for figure in figures:
        by_row.setdefault(figure["row"], []).append(figure)
    if corners is not None:
        by_spec = {spec["name"]: spec for spec in specs}
        by_row = {name: [row for row in rows if name in by_spec
                         and belongs(by_spec[name], row["where"], corners)]
                  for name, rows in by_row.items()}
    lines = ["| Row | Limit | Unit | tt | ss | ff | Least margin | Source | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        rows = by_row.get(name, [])
        cells = ["", "", ""]
        for row in rows:
            cells[column(row["where"])] = number(float(row["value"]))
        title = f"{name} (stretch)" if spec.get("stretch") else name
        if not rows:
            lines.append(f"| {title} | {limit_text(spec)} | {spec.get('unit', '')} | | | | "
                         "not measured | | |")
            continue
        least = number(margin(spec, [float(row["value"]) for row in rows]))
        runs = ", ".join(sorted({row["run"] for row in rows}))
        lines.append(f"| {title} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     f"{' | '.join(cells)} | {least} | {source(spec, [r['where'] for r in rows])} "
                     f"| {runs} |")
    return "\n".join(lines)


def replace_between(text, block, path):
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise DatasheetError(f"{path}: no results-table markers")
    return pattern.sub(lambda _: f"{BEGIN}\n{block}\n{END}", text)


def limits_from(path=LIMITS):
    """[[spec]] rows and [[corner]] entries of the limits."""
    limits = tomllib.loads(Path(path).read_text())
    if not limits.get("spec") or not limits.get("corner"):
        raise DatasheetError(f"{path}: no [[spec]] rows or [[corner]] entries")
    return limits["spec"], limits["corner"]


# ================================================================================================
# Command line
# ================================================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    gather = commands.add_parser("collect")
    gather.add_argument("runs", nargs="+", metavar="RUN=VALUES")
    gather.add_argument("--keep", action="store_true", help="start from doc/figures.csv")
    commands.add_parser("write")
    args = parser.parse_args(argv)

    if args.command == "collect":
        runs = []
        for item in args.runs:
            label, _, path = item.partition("=")
            if not label or not path:
                raise DatasheetError(f"{item!r} is not RUN=VALUES")
            runs.append((label, path))
        previous = read_figures() if args.keep else ()
        write_figures(collect(runs, previous))
        return 0

    specs, corners = limits_from()
    block = table(specs, read_figures(), corners)
    for path in TARGETS:
        path.write_text(replace_between(path.read_text(), block, path))
    return 0


if __name__ == "__main__":
    sys.exit(main())

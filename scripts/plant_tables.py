#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plant_tables.py
# Writes the plant's DCO band tables from DCO bench runs
# ------------------------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
PLANT   = ROOT / "model" / "plant.py"
CORNERS = ("tt", "ss", "ff")
BANDS   = 32
BEGIN   = "# Band tables begin"
END     = "# Band tables end"


def read_tuning(path):
    """Band frequencies at fine 0 and fine 128 in GHz from a dco bench's tuning.txt."""
    lines = Path(path).read_text().split("\n")
    if lines[0].split() != ["band", "fine_0_hz", "fine_128_hz"]:
        raise ValueError(f"{path}: unexpected header {lines[0]!r}")
    fast, slow = [], []
    for row in filter(None, lines[1:]):
        band, top, bottom = row.split()
        if int(band) != len(fast):
            raise ValueError(f"{path}: band {band} out of order")
        fast.append(float(top) / 1e9)
        slow.append(float(bottom) / 1e9)
    if len(fast) != BANDS:
        raise ValueError(f"{path}: {len(fast)} bands")
    return fast, slow


def rows(values):
    text = [", ".join(f"{value:.3f}" for value in values[start:start + 12])
            for start in range(0, len(values), 12)]
    return ",\n         ".join(text)


def block(tables, runs):
    out = [BEGIN,
           "# Written by scripts/plant_tables.py from the tuning.txt of these runs; run it again after a",
           "# change to the DCO.",
           *[f"#   {corner}: {runs[corner]}" for corner in CORNERS],
           "_TABLES = {"]
    for corner in CORNERS:
        fast, slow = tables[corner]
        out += [f'    "{corner}": (', f"        ({rows(fast)}),", f"        ({rows(slow)}),", "    ),"]
    out += ["}", END]
    return "\n".join(out)


def main(paths):
    if len(paths) != len(CORNERS):
        sys.exit("usage: plant_tables.py TT_TUNING SS_TUNING FF_TUNING")
    tables = {corner: read_tuning(path) for corner, path in zip(CORNERS, paths)}
    runs = {corner: f"signoff sim signoff/adpll.toml dco --corner {corner}" for corner in CORNERS}
    text = PLANT.read_text()
    pattern = re.compile(rf"{re.escape(BEGIN)}.*?{re.escape(END)}", re.S)
    if not pattern.search(text):
        sys.exit(f"{PLANT}: no band table markers")
    PLANT.write_text(pattern.sub(lambda _match: block(tables, runs), text))
    print(f"wrote the band tables of {PLANT}")


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_spur_sources.py
# Worst fractional spur by error source
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "spacing":      "ring spacing alone",
    "offsets":      "sampler offsets alone",
    "dither":       "dither step error alone",
    "quantisation": "fine-code quantisation alone (ideal thresholds)",
    "all":          "all together",
}
LIMIT_DBC = -30


def read(table):
    lines = table.read_text().splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    names = body[0].split()
    data = np.loadtxt(body[1:], ndmin=2)
    if names[0] != "offset_hz" or data.shape[1] != len(names) or "all" not in names:
        sys.exit(f"{table}: not a spur source table")
    levels = {}
    for note in notes[1:]:
        fields = note.split()
        levels[fields[0]] = float(fields[1])
    return notes[0], names, data, levels


def main(run_folder, target, corner):
    case, names, data, levels = read(Path(run_folder) / "spur_sources.txt")

    figure, axis = plt.subplots(figsize=(7, 4))
    for column, name in enumerate(names[1:], start=1):
        style = dict(color="black", linewidth=1.5) if name == "all" else dict(linewidth=1)
        label = f"{LABELS.get(name, name)}, {levels.get(name, float('nan')):.1f} dBc"
        axis.semilogx(data[:, 0], data[:, column], label=label, **style)
    axis.axhline(LIMIT_DBC, color="red", linestyle="--", linewidth=1, label="limit")
    axis.set_ylim(-90, -20)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("tone power in a main lobe (dBc)")
    axis.set_title(f"Worst fractional spur by source, {corner}, model\n{case}", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(target, dpi=70)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_spur_sources.py MODEL_RUN_FOLDER PNG CORNER")
    main(*sys.argv[1:])

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_phase_noise.py
# Loop phase noise by source at typical
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {
    "tdc_quantisation": "TDC quantisation (white)",
    "dco":              "DCO device noise",
    "thresholds":       "TDC thresholds (spacing and offsets)",
    "dither":           "dither steps",
    "fine_code":        "fine-code quantisation",
    "total":            "total, supply left out",
    "supply_allowance": "supply noise at its allowance",
}

STYLES = {
    "total":            dict(color="black", linewidth=2),
    "supply_allowance": dict(color="gray", linewidth=1.5, linestyle="--"),
}


def main(run_folder, target):
    table = Path(run_folder) / "phase_noise.txt"
    names = table.read_text().split("\n", 1)[0].split()
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    if names[0] != "offset_hz" or data.shape[1] != len(names) or "total" not in names:
        sys.exit(f"{table}: not a phase-noise table")

    figure, axis = plt.subplots(figsize=(7, 4))
    for column, name in enumerate(names[1:], start=1):
        level = 10 * np.log10(data[:, column] / 2)
        axis.semilogx(data[:, 0], level, label=LABELS.get(name, name),
                      **STYLES.get(name, dict(linewidth=1)))
    axis.axvspan(1e4, 1e8, color="gray", alpha=0.1)
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Loop phase noise at 4.15625 GHz, tt, model estimate")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=70)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_phase_noise.py MODEL_RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])

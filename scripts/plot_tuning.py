#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_tuning.py
# DCO tuning curves at three corners
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run_folder, target):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, colour in (("tt", "tab:blue"), ("ss", "tab:red"), ("ff", "tab:green")):
        table = Path(run_folder) / corner / "dco" / "tuning.txt"
        data = np.loadtxt(table, skiprows=1, ndmin=2)
        band, fastest, slowest = data[:, 0], data[:, 1] / 1e9, data[:, 2] / 1e9
        axis.fill_between(band, slowest, fastest, color=colour, alpha=0.3, label=corner)
    axis.axhspan(3.6, 4.8, color="gray", alpha=0.15)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (GHz), fine 0 to 128")
    axis.set_title("DCO tuning range by band, schematic")
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py DCO_RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])

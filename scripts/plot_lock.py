#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# plot_lock.py
# Lock transient plot of a loop run
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import waveform  # noqa: E402
from benches.loop import REFERENCE_HZ, TARGET_HZ  # noqa: E402


def main(run_folder, target):
    run_folder = Path(run_folder)
    data = np.loadtxt(run_folder / "analog.txt", skiprows=1, ndmin=2)
    time, ph0, ref_clk = data[:, 0], data[:, 1], data[:, 2]
    vdd = float(np.max(ref_clk))
    oscillator = waveform.rising_edges(time, ph0, vdd / 2)
    reference = waveform.rising_edges(time, ref_clk, vdd / 2)
    inside = reference[(reference > oscillator[0]) & (reference < oscillator[-1])]
    counts = np.diff(waveform.phase_at(oscillator, inside))
    frequency_ghz = counts * REFERENCE_HZ / 1e9
    errors = np.loadtxt(run_folder / "phase_error_ps.txt", ndmin=2)
    if errors.shape[1] != 2:
        sys.exit(f"{run_folder}/phase_error_ps.txt: two columns expected")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=False)
    top.plot(inside[1:] * 1e9, frequency_ghz, lw=1)
    top.axhline(TARGET_HZ / 1e9, color="gray", lw=0.8, ls="--")
    top.set_ylabel("DCO frequency (GHz)")
    top.set_xlabel("time (ns)")
    top.set_title("Whole transistor loop, typical corner, schematic")
    cycles = np.arange(errors.shape[0])
    bottom.plot(cycles, errors[:, 0], lw=1, label="waveform")
    bottom.plot(cycles, errors[:, 1], lw=0.8, ls=":", label="logic e")
    bottom.axhspan(-10, 10, color="green", alpha=0.1)
    bottom.legend(loc="upper right", fontsize=8)
    bottom.set_ylabel("cancelled phase error (ps)")
    bottom.set_xlabel("tracked reference cycles")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER PNG")
    main(sys.argv[1], sys.argv[2])

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# dco.py
# DCO tuning range, band overlap, fine step, supply and power
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import dco as tuning, spice  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------

def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_dir("dco")
    anchors = tuning.anchors_for(header, netlist, folder)

    # band ends
    codes = [(b, 0) for b in range(tuning.BANDS)] + [(b, tuning.FINE_MAX) for b in range(tuning.BANDS)]
    table = tuning.measure(header, netlist, folder, codes, anchors, "table")
    fastest, slowest = table[:tuning.BANDS], table[tuning.BANDS:]
    step_min, step_max = tuning.fine_steps(fastest, slowest)

    # power near 4.8 GHz
    near_top = tuning.nearest_code(tuning.RANGE_HIGH_HZ, fastest, slowest)
    (_hz, power), = tuning.measure_with_power(header, netlist, folder, [near_top], anchors, "power")

    # supply sensitivity at both ends of the range
    near_bottom = tuning.nearest_code(tuning.RANGE_LOW_HZ, fastest, slowest)
    slopes = tuning.supply_slopes(header, netlist, folder, [near_bottom, near_top], anchors, vdd)

    # tuning curve and figures
    rows = [f"band fine_0_hz fine_{tuning.FINE_MAX}_hz"]
    rows += [f"{b} {f:.6e} {s:.6e}" for b, (f, s) in enumerate(zip(fastest, slowest))]
    Path(folder, "tuning.txt").write_text("\n".join(rows) + "\n")

    spice.print_figures({
        "f_min_ghz":              slowest[-1] / 1e9,
        "f_max_ghz":              fastest[0] / 1e9,
        "overlap_pct":            tuning.band_overlap(fastest, slowest),
        "fine_step_min_mhz":      step_min / 1e6,
        "fine_step_max_mhz":      step_max / 1e6,
        "power_mw":               power * 1e3,
        "supply_mhz_per_mv":      tuning.steepest(slopes) / 1e9,
        "supply_low_mhz_per_mv":  slopes[0] / 1e9,
        "supply_high_mhz_per_mv": slopes[1] / 1e9,
    }, "dco")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"dco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

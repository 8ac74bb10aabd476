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
# Bench settings
# ------------------------------------------------------------------------------------------------

# Points below 2.5 GHz cap their step at 8 ps instead of 4 ps, and every point counts from one
# guessed period after the preset instead of one and a half. The slow bands ran at up to 190 steps
# a cycle under the 4 ps cap, while 16 ps stopped at ss and -40 C. Faster points keep 4 ps. The
# fine steps and band 0 read as in the lock search. See the note on the DCO bench CPU.
SLOW_HZ          = 2.5e9
SLOW_MAX_STEP    = 8e-12
TABLE_SETTLE     = 1.0        # guessed periods


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------

def table_points(codes, anchors):
    """Planned points of the band table, with the table's step cap and settling time."""
    points = []
    for (band, fine), guess in zip(codes, tuning.guesses(codes, anchors)):
        cap = SLOW_MAX_STEP if guess < SLOW_HZ else tuning.MAX_STEP_S
        step = min(1 / (tuning.STEPS_PER_CYCLE * guess), cap)
        settle = TABLE_SETTLE / guess
        stop = settle + tuning.CROSSINGS / (tuning.GUESS_MARGIN * guess)
        points.append(tuning.Point(band, fine, float(f"{step:.4g}"), float(f"{stop:.6g}"),
                                   float(f"{settle:.4g}")))
    return points


def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_dir("dco")
    anchors = tuning.anchors_for(header, netlist, folder)

    # band ends
    codes = [(b, 0) for b in range(tuning.BANDS)] + [(b, tuning.FINE_MAX) for b in range(tuning.BANDS)]
    table = [hz for hz, _power in tuning.run_points(header, netlist, folder,
                                                    table_points(codes, anchors), "table")]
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

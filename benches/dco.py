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

# Points below 2.5 GHz cap their step at 8 ps instead of 4 ps. The slow bands ran at up to 190
# steps a cycle under the 4 ps cap, while 16 ps stopped at ss and -40 C. Faster points keep 4 ps.
# See the note on the DCO bench CPU.
SLOW_HZ          = 2.5e9
SLOW_MAX_STEP    = 8e-12

# Every point times one period of ph0 from its first rise after settling, and checks that ph4
# rises halfway. A period that starts on a ph4 rise reads up to 0.7% long at band 0 for the first
# 0.5 ns after the preset, and one that starts on a ph0 rise is within 0.03% after 0.2 ns. The
# slow bands are within 0.04% from their first ph0 rise.
PER_CYCLE        = 2
SETTLE           = 0.2e-9     # s

# The anchors only plan the table, so they take twice the lock search's step at band 0 and the
# slow table cap at band 31.
PROBES           = ((3e-12, tuning.PROBE_FAST[1]), (SLOW_MAX_STEP, tuning.PROBE_SLOW[1]))


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------

def plan(band, fine, guess, cap, supply=None):
    """One point counted on ph0 - ph4, with its step cap."""
    step = min(1 / (tuning.STEPS_PER_CYCLE * guess), cap)
    stop = SETTLE + tuning.periods_counted(PER_CYCLE) / (tuning.GUESS_MARGIN * guess)
    return tuning.Point(band, fine, float(f"{step:.4g}"), float(f"{stop:.6g}"), SETTLE, supply,
                        PER_CYCLE)


def table_points(codes, anchors):
    """Planned points of the band table, with the table's step cap and settling time."""
    return [plan(band, fine, guess, SLOW_MAX_STEP if guess < SLOW_HZ else tuning.MAX_STEP_S)
            for (band, fine), guess in zip(codes, tuning.guesses(codes, anchors))]


def supply_points(power_code, slope_codes, anchors, vdd):
    """The power point at the corner supply, then each slope code below and above it."""
    runs = [(power_code, None)]
    runs += [(code, vdd + sign * tuning.SUPPLY_STEP) for code in slope_codes for sign in (-1, 1)]
    codes = [code for code, _supply in runs]
    return [plan(band, fine, guess, tuning.MAX_STEP_S, supply)
            for ((band, fine), supply), guess in zip(runs, tuning.guesses(codes, anchors))]


def slopes_from(runs, vdd):
    """Supply slope of each code from its runs below and above the corner supply."""
    supplies = [vdd - tuning.SUPPLY_STEP, vdd + tuning.SUPPLY_STEP]
    return [tuning.supply_slope(list(zip(supplies, runs[index:index + 2])))
            for index in range(0, len(runs), 2)]


def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_dir("dco")
    anchors = tuning.anchors_for(header, netlist, folder, PROBES, PER_CYCLE, SETTLE)

    # band ends
    codes = [(b, 0) for b in range(tuning.BANDS)] + [(b, tuning.FINE_MAX) for b in range(tuning.BANDS)]
    table = [hz for hz, _power in tuning.run_points(header, netlist, folder,
                                                    table_points(codes, anchors), "table")]
    fastest, slowest = table[:tuning.BANDS], table[tuning.BANDS:]
    step_min, step_max = tuning.fine_steps(fastest, slowest)

    # power near 4.8 GHz, supply sensitivity at both ends of the range
    near_top = tuning.nearest_code(tuning.RANGE_HIGH_HZ, fastest, slowest)
    near_bottom = tuning.nearest_code(tuning.RANGE_LOW_HZ, fastest, slowest)
    (_hz, power), *runs = tuning.run_points(
        header, netlist, folder, supply_points(near_top, [near_bottom, near_top], anchors, vdd),
        "supply")
    slopes = slopes_from([hz for hz, _power in runs], vdd)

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

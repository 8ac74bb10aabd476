#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# dither.py
# Dither delay step, trim and linearity bench
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import dither, edges, spice  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

FREQUENCIES    = ((4.8e9, "4g8"), (3.6e9, "3g6"))
STEPS_A_PERIOD = 64                           # eight steps make one TDC code, an eighth of a period
ENDS           = (0, dither.TRIMS - 1)
SEARCH_ROUNDS  = 4


def full_settings(trim):
    return [(trim, code) for code in range(dither.CODES)]


def pair_settings(trim):
    return [(trim, 0), (trim, dither.CODES - 1)]


def split(delays, settings):
    """Delays grouped by trim, in code order."""
    grouped = {}
    for (trim, code), delay in zip(settings, delays):
        grouped.setdefault(trim, {})[code] = delay
    return grouped


def search(header, netlist, folder, vdd):
    """Sweeps, mean steps, chosen trims, targets and power of the trim search."""
    settings = pair_settings(ENDS[0]) + pair_settings(ENDS[1])
    found, power = dither.run_settings(header, netlist, folder, vdd, settings, "ends")
    sweeps = {}
    means = {trim: (codes[dither.CODES - 1] - codes[0]) / (dither.CODES - 1)
             for trim, codes in split(found, settings).items()}
    model = dither.trim_model(means[ENDS[0]], means[ENDS[1]])
    targets = {label: 1 / frequency / STEPS_A_PERIOD for frequency, label in FREQUENCIES}
    chosen = {label: dither.predicted_trim(model, target) for label, target in targets.items()}

    for round_index in range(SEARCH_ROUNDS):
        full = sorted({trim for trim in chosen.values() if trim not in sweeps})
        pairs = set()
        for label, trim in chosen.items():
            towards = trim + 1 if means.get(trim, model(trim)) < targets[label] else trim - 1
            if 0 <= towards < dither.TRIMS and towards not in means and towards not in full:
                pairs.add(towards)
        settings = ([setting for trim in full for setting in full_settings(trim)]
                    + [setting for trim in sorted(pairs) for setting in pair_settings(trim)])
        if settings:
            found, _power = dither.run_settings(header, netlist, folder, vdd, settings,
                                                f"search{round_index}")
            for trim, codes in split(found, settings).items():
                means[trim] = (codes[dither.CODES - 1] - codes[0]) / (dither.CODES - 1)
                if len(codes) == dither.CODES:
                    sweeps[trim] = [codes[k] for k in range(dither.CODES)]
        settled = True
        for label, target in targets.items():
            nearest = dither.nearest_trim(means, target)
            if nearest != chosen[label] or not dither.bracketed(means, nearest, target):
                settled = False
            chosen[label] = nearest
        if settled and all(trim in sweeps for trim in chosen.values()):
            return sweeps, means, chosen, targets, power
    raise dither.MeasurementError(f"trim search did not settle in {SEARCH_ROUNDS} rounds")


def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_dir("dither")
    spice.spiceinit(folder)

    sweeps, means, chosen, targets, power = search(header, netlist, folder, vdd)
    figures = {}
    least = min(dither.step_figures(sweep, targets["4g8"])["least_step"]
                for sweep in sweeps.values())
    for _frequency, label in FREQUENCIES:
        trim = chosen[label]
        found = dither.step_figures(sweeps[trim], targets[label])
        figures[f"trim_{label}"] = trim
        figures[f"step_ps_{label}"] = found["step"] * 1e12
        figures[f"step_error_pct_{label}"] = found["step_error_pct"]
        figures[f"dnl_pct_{label}"] = found["dnl_pct"]
    for trim in ENDS:
        figures[f"step_ps_trim{trim}"] = means[trim] * 1e12
    figures["least_step_ps"] = least * 1e12
    figures["power_uw"] = power * 1e6
    spice.print_figures(figures, "dither")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError) as error:
        print(f"dither bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# spacing.py
# Ring phase spacing with threshold mismatch
# ------------------------------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import dco, edges, spice, system  # noqa: E402
from measure.mismatch import mismatch_netlist  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

TARGET_HZ        = 3.6e9
SEEDS            = range(1, 11)
SIGMA_V          = 0.015
CELLS            = ("dco", "tdc", "ref_buffer", "dither_delay")
NODES            = 8
SETTLE_S         = 0.5e-9
PERIODS          = 8
STEPS_PER_PERIOD = 100         # nominal runs, whose frequency sets the fine code
# The seeds run at half the step. It moved the node errors of a seed by 0.03 ps at most, while
# the ring read 0.1% slower, which would have moved the fine code of the nominal runs.
SEED_STEPS       = 50


class MeasurementError(spice.SimulationError):
    """Edges or a netlist that cannot give the figure asked of them."""


# ------------------------------------------------------------------------------------------------
# Spacing from edge times
# ------------------------------------------------------------------------------------------------

def node_errors(node_edges, start, periods=PERIODS):
    """Mean error of each node's rising edge against k/8 of the period after ph0's, in seconds.

    node_edges[k] holds the rising-edge times of ph(k). Periods are taken between successive
    ph0 edges from the first one at or after start, and each node's nearest edge is used.
    """
    if len(node_edges) != NODES:
        raise MeasurementError(f"{len(node_edges)} nodes, {NODES} needed")
    if periods < 1:
        raise MeasurementError("at least one period is needed")
    try:
        node_edges = [np.asarray(times, dtype=float) for times in node_edges]
    except (TypeError, ValueError) as garbled:
        raise MeasurementError(f"edge times not numbers: {garbled}") from None
    for node, times in enumerate(node_edges):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasurementError(f"edges of ph{node} are not a list of times")
        if np.any(np.diff(times) <= 0):
            raise MeasurementError(f"edges of ph{node} do not rise strictly")

    reference = node_edges[0][node_edges[0] >= start]
    if reference.size < periods + 1:
        raise MeasurementError(f"{reference.size} ph0 edges after start, {periods + 1} needed")
    begin, end = reference[:periods], reference[1:periods + 1]
    length = end - begin

    errors = np.zeros(NODES)
    for node in range(1, NODES):
        times = node_edges[node]
        if times.size == 0:
            raise MeasurementError(f"no edges on ph{node}")
        expected = begin + node * length / NODES
        nearest = times[np.argmin(np.abs(times[None, :] - expected[:, None]), axis=1)]
        offset = nearest - expected
        if np.any(np.abs(offset) > length / (2 * NODES)):
            raise MeasurementError(f"ph{node} has no edge within 1/16 period of its slot")
        errors[node] = offset.mean()
    return errors


def worst_error(errors_by_run):
    """Largest absolute node error over every run."""
    try:
        runs = [np.asarray(errors, dtype=float) for errors in errors_by_run]
    except (TypeError, ValueError) as garbled:
        raise MeasurementError(f"node errors not numbers: {garbled}") from None
    if not runs:
        raise MeasurementError("no runs to compare")
    for errors in runs:
        if errors.shape != (NODES,) or not np.all(np.isfinite(errors)):
            raise MeasurementError("each run needs one finite error for each of the eight nodes")
    return max(float(np.max(np.abs(errors))) for errors in runs)


def frequency(ph0_edges, start, periods=PERIODS):
    """Mean frequency over the measured periods."""
    times = np.asarray(ph0_edges, dtype=float)
    times = times[times >= start][:periods + 1]
    if times.size < periods + 1:
        raise MeasurementError("too few ph0 edges for the frequency")
    return periods / (times[-1] - times[0])


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

def run_spacing(header, netlist, vdd, band, fine, folder, name, steps=STEPS_PER_PERIOD):
    """Node errors (s) and frequency (Hz) of one run at fixed codes."""
    step = 1 / (steps * TARGET_HZ)
    stop = SETTLE_S + (PERIODS + 2) / TARGET_HZ
    probes = " ".join(f"v(ph{k})" for k in range(NODES))
    deck = system.system_deck(header, netlist, vdd, band, fine, stop,
                              [f"ph{k}" for k in range(NODES)],
                              [f"wrdata {name}.txt {probes}"], max_step=step, stand_ins=True,
                              title=f"phase spacing, {name}")
    spice.run(deck, folder, name=name, stop_time=stop)

    data = spice.read_wrdata(Path(folder) / f"{name}.txt")
    if data.shape[1] != 2 * NODES:
        raise MeasurementError(f"{name}.txt has {data.shape[1]} columns")
    time = data[:, 0]
    node_edges = [edges.crossings(time, data[:, 2 * k + 1], vdd / 2) for k in range(NODES)]
    return node_errors(node_edges, SETTLE_S), frequency(node_edges[0], SETTLE_S)


def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_dir("spacing")
    spice.spiceinit(folder)

    # codes once, on the nominal netlist
    band, fine, fine_step = dco.lock_codes(TARGET_HZ, header, netlist, folder / "lock")
    nominal, hertz = run_spacing(header, netlist, vdd, band, fine, folder, "nominal")

    # The lock search loads the ring with stand-ins. One correction step on the real loads
    # brings the frequency back to the target.
    correction = int(round((hertz - TARGET_HZ) / fine_step)) if fine_step > 0 else 0
    if correction:
        fine = min(max(fine + correction, 0), dco.FINE_MAX)
        nominal, hertz = run_spacing(header, netlist, vdd, band, fine, folder, "nominal")

    # two seeds side by side
    text = Path(netlist).read_text()
    jobs = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for seed in SEEDS:
            mismatched, _values = mismatch_netlist(text, seed, SIGMA_V, tops=CELLS)
            seed_netlist = folder / f"netlist_seed{seed}.sp"
            seed_netlist.write_text(mismatched)
            jobs[seed] = pool.submit(run_spacing, header, seed_netlist, vdd, band, fine, folder,
                                     f"seed{seed}", SEED_STEPS)
    runs = [jobs[seed].result()[0] for seed in SEEDS]
    (folder / "errors_ps.txt").write_text(
        "seed ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7\n" + "".join(
            f"{seed} " + " ".join(f"{e * 1e12:.3f}" for e in errors) + "\n"
            for seed, errors in zip(SEEDS, runs)))

    spice.print_figures({
        "error_ps":         worst_error(runs) * 1e12,
        "error_nominal_ps": worst_error([nominal]) * 1e12,
        "frequency_ghz":    hertz / 1e9,
        "band":             band,
        "fine":             fine,
    }, "spacing")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError, ValueError) as failure:
        print(f"spacing bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

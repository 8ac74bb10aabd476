#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# spacing.py
# Ring phase spacing with threshold mismatch
# ------------------------------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import dco, edges, spice, system, tdc  # noqa: E402
from measure.mismatch import (  # noqa: E402,F401
    cell_position, instance_cell, logical_lines, mismatch_netlist, read_subcircuits)

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

TARGET_HZ        = 3.6e9
SEEDS            = range(1, 11)
SIGMA_V          = 0.015
CELLS            = ("dco", "tdc", "ref_buffer")
NODES            = 8
SETTLE_S         = 0.5e-9
PERIODS          = 8
STEPS_PER_PERIOD = 100

# sampler offsets, one stepped input on all eight phase samplers of each seed's TDC
OFFSET_LEVELS    = np.arange(-0.1, 0.1001, 0.01)
OFFSET_PERIOD    = 0.6e-9
OFFSET_FIRST     = 0.25e-9

# A near-threshold input regenerates up to 100 ps after the edge, past the breakpoint window.
# The step stays at the 4.8 ps that ran the samplers' decision at ss. A 20 ps step went nan there.
OFFSET_STEP      = 4.8e-12
OFFSET_READ_LEAD = 50e-12
RING_NODE_OHMS   = 500
RING_NODE_FARADS = 5e-15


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

def run_spacing(header, netlist, vdd, band, fine, folder, name):
    """Node errors (s) and frequency (Hz) of one run at fixed codes."""
    step = 1 / (STEPS_PER_PERIOD * TARGET_HZ)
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
    slope = tdc.crossing_slope(time, data[:, 1] - data[:, 9], SETTLE_S)
    return node_errors(node_edges, SETTLE_S), frequency(node_edges[0], SETTLE_S), slope


def phase_samplers(netlist_text):
    """Subcircuit of each phase sampler in the tdc cell of a mismatch netlist."""
    cells, _outside = read_subcircuits(logical_lines(netlist_text))
    if "tdc" not in cells:
        raise MeasurementError("no tdc cell in the netlist")
    samplers = {}
    for line in cells["tdc"]["body"]:
        name = line.split()[0].lower()
        if name in {f"xs{k}" for k in range(NODES)}:
            samplers[int(name[2:])] = instance_cell(line)
    if sorted(samplers) != list(range(NODES)):
        raise MeasurementError("the tdc cell lacks a phase sampler")
    return [samplers[k] for k in range(NODES)]


def offset_levels():
    return list(OFFSET_LEVELS) + list(OFFSET_LEVELS[::-1])


def run_offsets(header, netlist, vdd, folder, name):
    """Input offset (V) of the eight phase samplers of one netlist, with ph(k) less ph(k+4) stepped
    once a reference cycle between the decisions."""
    levels = offset_levels()
    cells = phase_samplers(Path(netlist).read_text())
    changes = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        instant = OFFSET_FIRST + (index - 0.4) * OFFSET_PERIOD
        changes += [(instant, levels[index - 1]), (instant + 20e-12, levels[index])]
    positive = " ".join(f"{t:.6e} {{vdd/2+{v / 2:.6e}}}" for t, v in changes)
    negative = " ".join(f"{t:.6e} {{vdd/2-{v / 2:.6e}}}" for t, v in changes)
    stop = OFFSET_FIRST + len(levels) * OFFSET_PERIOD
    width = OFFSET_PERIOD / 2 - system.REFERENCE_EDGE
    outputs = [f"s{k}" for k in range(NODES)]
    lines = [
        f"* sampler offsets, {name}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        ".subckt bench_inv in out vdd vss",
        f"npinv out in vdd vdd pmos_lvt l=20n nfin=2 {system.junctions(2)}",
        f"ninv  out in vss vss nmos_lvt l=20n nfin=2 {system.junctions(2)}",
        ".ends bench_inv",
        "",
        "vsup_tdc sup_tdc 0 {vdd}",
        "vsup_load sup_load 0 {vdd}",
        f"vclock ref_source 0 pulse(0 {{vdd}} {OFFSET_FIRST:.4e} {system.REFERENCE_EDGE:.3e} "
        f"{system.REFERENCE_EDGE:.3e} {width:.6e} {OFFSET_PERIOD:.6e})",
        f"rclock ref_source ref_in {system.SOURCE_OHMS}",
        f"cpad ref_in 0 {system.SOURCE_FARADS:.3e}",
        "xref ref_in ref_clk sup_tdc 0 ref_buffer",
        f"cref_root ref_clk 0 {{{system.LOGIC_ROOT_LOAD:.3e}*cscale}}",
        *system.sample_breakpoints(OFFSET_FIRST, OFFSET_PERIOD),
        "",
        f"vpos pos_source 0 pwl({positive})",
        f"vneg neg_source 0 pwl({negative})",
    ]
    for k in range(NODES):
        source = "pos_source" if k < NODES // 2 else "neg_source"
        lines += [f"rph{k} {source} ph{k} {RING_NODE_OHMS}",
                  f"cph{k} ph{k} 0 {{{RING_NODE_FARADS:.3e}*cscale}}"]
    for k in range(NODES):
        lines += [f"xs{k} ref_clk ph{k} ph{(k + 4) % NODES} s{k} sup_tdc 0 {cells[k]}",
                  f"xload{k} s{k} load{k} sup_load 0 bench_inv",
                  f"cs{k}_w s{k} 0 {{0.15f*cscale*wscale}}",
                  f"cload{k}_w load{k} 0 {{0.15f*cscale*wscale}}"]
    vectors = " ".join(f"v({net})" for net in ["ref_clk"] + outputs)
    lines += [
        "cref_in_w ref_in 0 {0.15f*cscale*wscale}",
        ".option method=trap",
        ".control",
        "save ref_clk " + " ".join(outputs),
        f"tran {OFFSET_STEP:.3e} {stop:.6e} 0 {OFFSET_STEP:.3e} uic",
        "let tran_end = time[length(time) - 1]",
        "print tran_end",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.dat {vectors}",
        "echo run_complete",
        ".endc",
        ".end",
        "",
    ]
    spice.run("\n".join(lines), folder, name=name, stop_time=stop)

    path = Path(folder) / f"{name}.dat"
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    waves = {label.lower(): data[:, column] for column, label in enumerate(names)}
    rises = tdc.crossings(waves["time"], tdc.wave(waves, "ref_clk"), vdd / 2, rising=True)
    if len(rises) < len(levels):
        raise MeasurementError(f"{name}: {len(rises)} reference cycles, {len(levels)} needed")

    # A decision near threshold regenerates slowly, past the ref_clk fall, and the latch holds it
    # until the next rise. Each is read just before that rise.
    reads = rises[:len(levels)] + OFFSET_PERIOD - OFFSET_READ_LEAD
    half = len(levels) // 2
    offsets = []
    for k in range(NODES):
        bits = [tdc.level_at(waves["time"], tdc.wave(waves, f"s{k}"), read, vdd)
                for read in reads]
        if k < NODES // 2:
            offset, _hysteresis = tdc.ramp_offset(levels, bits)
        else:
            # the opposite samplers see the input reversed, a rising ramp in the second half
            flipped = [-level for level in levels[half:] + levels[:half]]
            offset, _hysteresis = tdc.ramp_offset(flipped, bits[half:] + bits[:half])
        offsets.append(offset)
    return np.array(offsets)


def main():
    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = spice.work_dir("spacing")
    spice.spiceinit(folder)

    # codes once, on the nominal netlist
    band, fine, fine_step = dco.lock_codes(TARGET_HZ, header, netlist, folder / "lock")
    nominal, hertz, slope = run_spacing(header, netlist, vdd, band, fine, folder, "nominal")

    # The lock search loads the ring with stand-ins. One correction step on the real loads
    # brings the frequency back to the target.
    correction = int(round((hertz - TARGET_HZ) / fine_step)) if fine_step > 0 else 0
    if correction:
        fine = min(max(fine + correction, 0), dco.FINE_MAX)
        nominal, hertz, slope = run_spacing(header, netlist, vdd, band, fine, folder, "nominal")

    # one spacing run and one sampler run a seed, side by side
    text = Path(netlist).read_text()
    runs, rows, offsets = [], [], []
    with ThreadPoolExecutor(max_workers=2) as pool:
        for seed in SEEDS:
            mismatched, _values = mismatch_netlist(text, seed, tops=CELLS)
            seed_netlist = folder / f"netlist_seed{seed}.sp"
            seed_netlist.write_text(mismatched)
            spacing_job = pool.submit(run_spacing, header, seed_netlist, vdd, band, fine, folder,
                                      f"seed{seed}")
            offset_job = pool.submit(run_offsets, header, seed_netlist, vdd, folder,
                                     f"offset{seed}")
            errors, _hz, _slope = spacing_job.result()
            runs.append(errors)
            offsets.append(offset_job.result())
            rows.append(f"{seed} " + " ".join(f"{e * 1e12:.3f}" for e in errors))
    (folder / "errors_ps.txt").write_text("seed ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7\n"
                                          + "\n".join(rows) + "\n")
    (folder / "sampler_offsets_mv.txt").write_text(
        "seed s0 s1 s2 s3 s4 s5 s6 s7\n" + "".join(
            f"{seed} " + " ".join(f"{v * 1e3:.1f}" for v in values) + "\n"
            for seed, values in zip(SEEDS, offsets)))
    offsets = np.concatenate(offsets)
    rms = float(np.sqrt(np.mean(offsets ** 2)))

    spice.print_figures({
        "error_ps":              worst_error(runs) * 1e12,
        "error_nominal_ps":      worst_error([nominal]) * 1e12,
        "frequency_ghz":         hertz / 1e9,
        "band":                  band,
        "fine":                  fine,
        "sampler_offset_rms_mv": rms * 1e3,
        "sampler_offset_max_mv": float(np.max(np.abs(offsets))) * 1e3,
        "sampler_offset_rms_ps": rms / slope * 1e12,
        "ring_slope_mv_per_ps":  slope * 1e-9,
    }, "spacing")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError, ValueError) as failure:
        print(f"spacing bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

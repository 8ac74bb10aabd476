#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model.py
# Block measurements at the corner and the loop model
# ------------------------------------------------------------------------------------------------
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import dco, dither, spice, system, tdc  # noqa: E402
from measure.mismatch import instance_cell, logical_lines, mismatch_netlist, read_subcircuits  # noqa: E402
from model import loop, mash, noise, spur  # noqa: E402
from model.plant import Parameters  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

TARGETS_HZ       = (3.6e9, 4.15625e9, 4.8e9)
JITTER_HZ        = 4.15625e9
REFERENCE_HZ     = 400e6
CENTRE_HZ        = 8e6              # design bandwidth, the centre of the bandwidth window
NORMALISATION    = 0.10             # gain error that calibration leaves, either way
GAIN_REGISTER    = (50, 511)        # G in Q9.3, fine codes per period per reference cycle
FINE_POINTS      = (0, 64, 127)
OFFSETS_HZ       = (1e4, 2e8)       # spectrum kept, up to the reference Nyquist
JITTER_BAND      = (1e4, 1e8)

# lock runs of the logic around the plant
COLD_WORDS       = (10.0, 12.0)
START_PHASES     = 8
RELOCK_WORDS     = (9.0, 10.390625, 12.0)

# kick transient
KICKS            = 20
KICK_SPACING     = 5                # DCO periods from one kick to the next, the least that fits
KICK_CHARGE      = 10e-15           # about 3% of the node's charge swing
KICK_WIDTH       = 4e-12
KICK_START       = 2.0e-9           # ring settled and bias points taken before this
STEPS_PER_PERIOD = 60
BIAS_POINTS      = 16

# TDC thresholds with threshold mismatch, 15 mV sigma on every DCO and TDC transistor
SEEDS            = range(1, 11)
MISMATCH_CELLS   = ("dco", "tdc")
SPACING_HZ       = 3.6e9
SPACING_SETTLE   = 0.5e-9
SPACING_PERIODS  = 3
SPACING_STEPS    = 60               # a period, as fine as 120 within 0.02 ps
OFFSET_LEVELS    = np.arange(-0.08, 0.0801, 0.02)
OFFSET_COARSE    = 0.02             # step of OFFSET_LEVELS
OFFSET_FINE      = 0.002
OFFSET_PERIOD    = 0.4e-9
OFFSET_FIRST     = 0.25e-9
OFFSET_STEP      = 4.8e-12          # 6 ps stopped a seed at ff, with no breakpoint sources
OFFSET_READ_LEAD = 50e-12
RING_NODE_OHMS   = 500
RING_NODE_FARADS = 5e-15

# spur sources, spectra written up to this offset
SOURCE_PLOT_HZ   = 50e6

# dither delay, codes 0 and 7 at both ends of the trim range
DITHER_ENDS      = (0, dither.TRIMS - 1)

# device noise
NOISE_START_HZ   = 1e3
NOISE_STOP_HZ    = 1e10
NOISE_PER_DECADE = 5
NODE_DEVICES     = ("nmpn", "nmnn", "nlpp", "nlnp")     # every device that drives ph0

# supply noise allowance at the jitter carrier, against the specification's jitter and spur rows
JITTER_LIMIT_S   = 5e-12
SUPPLY_BUDGET_S  = 1.4e-12                               # the DCO line of the jitter budget
SPUR_LIMIT_DBC   = -30
SUPPLY_TONES_HZ  = (100e3, 1e6, 3e6, 8e6, 30e6, 100e6)


class MeasurementError(spice.SimulationError):
    """A run or a figure that cannot feed the model."""


# ------------------------------------------------------------------------------------------------
# DCO tuning around the targets
# ------------------------------------------------------------------------------------------------

def target_bands(header, netlist, folder, anchors):
    """Band whose fine-mid frequency lies nearest each target, and every fine-mid frequency met.

    The search stops once each band chosen has both neighbours measured, because band search
    and its fallback look at them. Every target moves on in the same run, and no band is
    measured twice.
    """
    guess = dco.guesses([(band, dco.FINE_MID) for band in range(dco.BANDS)], anchors)
    centres = [min(range(dco.BANDS), key=lambda band: abs(guess[band] - target))
               for target in TARGETS_HZ]
    mids = {}
    for search in range(dco.BANDS):
        wanted = sorted({band + step for band in centres for step in (-1, 0, 1)
                         if 0 <= band + step < dco.BANDS} - set(mids))
        if not wanted:
            return centres, mids
        found = dco.measure(header, netlist, folder, [(band, dco.FINE_MID) for band in wanted],
                            anchors, f"mids{search}")
        mids.update(zip(wanted, found))
        centres = [min(mids, key=lambda band: abs(mids[band] - target)) for target in TARGETS_HZ]
    raise MeasurementError("band search did not settle")


def band_figures(band, frequencies, target_hz):
    """Code for the target, its fine step, and the step ratio of the two halves of the band.

    frequencies are those of FINE_POINTS. The period is taken as linear in code within each half.
    """
    periods = [1 / f for f in frequencies]
    halves = [(periods[1] - periods[0]) / (FINE_POINTS[1] - FINE_POINTS[0]),
              (periods[2] - periods[1]) / (FINE_POINTS[2] - FINE_POINTS[1])]
    if min(halves) <= 0:
        raise MeasurementError(f"fine code does not slow band {band}")
    code = FINE_POINTS[0] + (1 / target_hz - periods[0]) / halves[0]
    if code > FINE_POINTS[1]:
        code = FINE_POINTS[1] + (1 / target_hz - periods[1]) / halves[1]
    step_period = halves[0] if code <= FINE_POINTS[1] else halves[1]
    code = int(min(max(round(code), 0), dco.FINE_UNITS - 1))
    return code, target_hz ** 2 * step_period, halves[0] / halves[1]


# ------------------------------------------------------------------------------------------------
# Kick transient: impulse sensitivity, bias points and ring spacing
# ------------------------------------------------------------------------------------------------

def ring_deck(header, netlist, vdd, band, fine, period, stop, kicks=(), name="kick",
              steps=STEPS_PER_PERIOD):
    """The DCO with its bench loads at fixed codes, with charge kicks into ph0 if any."""
    base = dco.deck(header, netlist, vdd, [(band, fine, 1e-12, 1e-9)])
    lines = [base[:base.index(".control")].rstrip()]
    if len(kicks):
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        pairs = ["0 0"]
        for kick in kicks:
            pairs += [f"{kick - KICK_WIDTH / 2:.6e} 0", f"{kick:.6e} {peak:.6e}",
                      f"{kick + KICK_WIDTH / 2:.6e} 0"]
        lines += ["", "* charge kicks into ph0", "ikick 0 ph0 pwl(" + " ".join(pairs) + ")"]
    step = period / steps
    lines += ["", ".control", "save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 xdco.vr"]
    for source, value in dco.code_levels(band, fine, vdd).items():
        if value:
            lines.append(f"alter {source} {value:g}")
    lines += [f"tran {step:.4g} {stop:.9g} 0 {step:.4g} uic",
              f"wrdata {name}.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdco.vr)",
              "let tran_end = time[length(time)-1]", "print tran_end",
              "echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_times(period):
    return [KICK_START + (KICK_SPACING * index + (index + 0.5) / KICKS) * period
            for index in range(KICKS)]


def read_ring(folder, name="kick"):
    data = spice.read_wrdata(Path(folder) / f"{name}.txt")
    if data.shape[1] != 18:
        raise MeasurementError(f"{name} waveform has the wrong columns")
    time = data[:, 0]
    return time, {node: data[:, 2 * index + 1] for index, node in
                  enumerate([f"ph{k}" for k in range(8)] + ["vr"])}


def rising(time, value, level):
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def spacing_errors(time, nodes, vdd, start, stop):
    """Mean error of each node's rising crossing against k/8 of the period, in seconds."""
    edges = [rising(time, nodes[f"ph{k}"], vdd / 2) for k in range(8)]
    reference = edges[0][(edges[0] >= start) & (edges[0] < stop)]
    if reference.size < 3:
        raise MeasurementError("too few ph0 edges for the spacing")
    errors = np.zeros(8)
    for node in range(1, 8):
        values = []
        for first, second in zip(reference, reference[1:]):
            slot = first + node * (second - first) / 8
            nearest = edges[node][np.argmin(np.abs(edges[node] - slot))]
            values.append(nearest - slot)
        errors[node] = np.mean(values)
    return errors


def bias_points(time, nodes, start, stop, count):
    """Node voltages at count positions across the last whole period before stop."""
    edges = rising(time, nodes["ph0"], np.mean(nodes["ph0"][time > start]))
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 2:
        raise MeasurementError("no whole period before the kicks")
    first, second = edges[-2], edges[-1]
    positions = np.arange(count) / count
    instants = first + positions * (second - first)
    values = {name: np.interp(instants, time, nodes[name]) for name in ("ph0", "ph3", "ph4", "vr")}
    return positions, values


# ------------------------------------------------------------------------------------------------
# TDC thresholds of the mismatch seeds
# ------------------------------------------------------------------------------------------------

def ring_seed(header, netlist, vdd, band, fine, folder):
    """Node spacing errors (s), period (s) and ph0 less ph4 slope (V/s) of one netlist."""
    period = 1 / SPACING_HZ
    stop = SPACING_SETTLE + (SPACING_PERIODS + 1) * period
    deck = ring_deck(header, netlist, vdd, band, fine, period, stop, name="ring",
                     steps=SPACING_STEPS)
    spice.run(deck, folder, name="ring", stop_time=stop)
    time, nodes = read_ring(folder, "ring")
    edges = rising(time, nodes["ph0"], vdd / 2)
    edges = edges[edges >= SPACING_SETTLE]
    if edges.size < 3:
        raise MeasurementError(f"{folder}: too few ph0 edges for the period")
    slope = tdc.crossing_slope(time, nodes["ph0"] - nodes["ph4"], SPACING_SETTLE)
    return (spacing_errors(time, nodes, vdd, SPACING_SETTLE, stop), float(np.mean(np.diff(edges))),
            slope)


def seed_samplers(text):
    """Subcircuit lines of the eight phase samplers of a mismatch netlist, named sampler0 to 7."""
    cells, _outside = read_subcircuits(logical_lines(text))
    if "tdc" not in cells:
        raise MeasurementError("no tdc cell in the mismatch netlist")
    names = {}
    for line in cells["tdc"]["body"]:
        instance = line.split()[0].lower()
        if instance in {f"xs{k}" for k in range(8)}:
            names[int(instance[2:])] = instance_cell(line)
    if sorted(names) != list(range(8)):
        raise MeasurementError("the tdc cell lacks a phase sampler")
    lines = []
    for k in range(8):
        header = cells[names[k]]["header"].split()
        header[1] = f"sampler{k}"
        lines += [" ".join(header), *cells[names[k]]["body"], ".ends", ""]
    return lines


def offset_levels():
    return list(OFFSET_LEVELS) + list(OFFSET_LEVELS[::-1])


def offset_deck(header, netlist, samplers, pair_levels):
    """The eight samplers of one seed, clocked through the reference buffer, on stepped inputs.

    Pair p drives ph(p) and ph(p+4) from its own sources, with ph(p) less ph(p+4) stepped to
    pair_levels[p][i] between decisions i and i + 1. Sampler p sees the level and sampler p + 4
    its negative.
    """
    count = len(pair_levels[0])
    if len(pair_levels) != 4 or any(len(levels) != count for levels in pair_levels):
        raise MeasurementError("every pair needs the same number of input levels")
    stop = OFFSET_FIRST + count * OFFSET_PERIOD
    width = OFFSET_PERIOD / 2 - system.REFERENCE_EDGE
    outputs = [f"s{k}" for k in range(8)]
    # No breakpoint sources, unlike the system deck. They hold the step near 0.5 ps through each
    # decision and cost a quarter of the run, and without them one offset of 240 moved, by 10 mV.
    lines = ["* sampler offsets", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", "", *samplers,
             ".subckt bench_inv in out vdd vss",
             f"npinv out in vdd vdd pmos_lvt l=20n nfin=2 {system.junctions(2)}",
             f"ninv  out in vss vss nmos_lvt l=20n nfin=2 {system.junctions(2)}",
             ".ends bench_inv", "",
             "vsup_tdc sup_tdc 0 {vdd}", "vsup_load sup_load 0 {vdd}",
             f"vclock ref_source 0 pulse(0 {{vdd}} {OFFSET_FIRST:.4e} {system.REFERENCE_EDGE:.3e} "
             f"{system.REFERENCE_EDGE:.3e} {width:.6e} {OFFSET_PERIOD:.6e})",
             f"rclock ref_source ref_in {system.SOURCE_OHMS}",
             f"cpad ref_in 0 {system.SOURCE_FARADS:.3e}",
             "xref ref_in ref_clk sup_tdc 0 ref_buffer",
             f"cref_root ref_clk 0 {{{system.LOGIC_ROOT_LOAD:.3e}*cscale}}",
             ""]
    for pair, levels in enumerate(pair_levels):
        changes = [(0.0, levels[0])]
        for index in range(1, count):
            instant = OFFSET_FIRST + (index - 0.4) * OFFSET_PERIOD
            changes += [(instant, levels[index - 1]), (instant + 20e-12, levels[index])]
        positive = " ".join(f"{t:.6e} {{vdd/2+{v / 2:.6e}}}" for t, v in changes)
        negative = " ".join(f"{t:.6e} {{vdd/2-{v / 2:.6e}}}" for t, v in changes)
        lines += [f"vpos{pair} pos_source{pair} 0 pwl({positive})",
                  f"vneg{pair} neg_source{pair} 0 pwl({negative})"]
    for k in range(8):
        source = f"pos_source{k}" if k < 4 else f"neg_source{k - 4}"
        lines += [f"rph{k} {source} ph{k} {RING_NODE_OHMS}",
                  f"cph{k} ph{k} 0 {{{RING_NODE_FARADS:.3e}*cscale}}",
                  f"xs{k} ref_clk ph{k} ph{(k + 4) % 8} s{k} sup_tdc 0 sampler{k}",
                  f"xload{k} s{k} load{k} sup_load 0 bench_inv",
                  f"cs{k}_w s{k} 0 {{0.15f*cscale*wscale}}",
                  f"cload{k}_w load{k} 0 {{0.15f*cscale*wscale}}"]
    lines += ["cref_in_w ref_in 0 {0.15f*cscale*wscale}", ".option method=trap", ".control",
              "save ref_clk " + " ".join(outputs),
              f"tran {OFFSET_STEP:.3e} {stop:.6e} 0 {OFFSET_STEP:.3e} uic",
              "let tran_end = time[length(time) - 1]", "print tran_end",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata offsets.dat " + " ".join(f"v({net})" for net in ["ref_clk"] + outputs),
              "echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines), stop


def offset_decisions(header, netlist, samplers, pair_levels, vdd, folder):
    """Decision of each sampler at each step, read just before the next clock rise.

    A decision near threshold regenerates slowly, past the ref_clk fall, and the latch holds it
    until the next rise.
    """
    deck, stop = offset_deck(header, netlist, samplers, pair_levels)
    spice.run(deck, folder, name="offsets", stop_time=stop)
    path = Path(folder) / "offsets.dat"
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path} is garbled")
    waves = {label.lower(): data[:, column] for column, label in enumerate(names)}
    count = len(pair_levels[0])
    rises = tdc.crossings(waves["time"], tdc.wave(waves, "ref_clk"), vdd / 2, rising=True)
    if len(rises) < count:
        raise MeasurementError(f"{folder}: {len(rises)} reference cycles, {count} needed")
    reads = rises[:count] + OFFSET_PERIOD - OFFSET_READ_LEAD
    return [[tdc.level_at(waves["time"], tdc.wave(waves, f"s{k}"), read, vdd) for read in reads]
            for k in range(8)]


def coarse_thresholds(levels, decisions):
    """Rising and falling thresholds (V) of each sampler, as each sees its own input."""
    half = len(levels) // 2
    found = []
    for k, bits in enumerate(decisions):
        if k < 4:
            offset, hysteresis = tdc.ramp_offset(levels, bits)
        else:
            # samplers 4 to 7 see the input reversed, a rising ramp in the second half
            flipped = [-level for level in levels[half:] + levels[:half]]
            offset, hysteresis = tdc.ramp_offset(flipped, bits[half:] + bits[:half])
        found.append((offset + hysteresis / 2, offset - hysteresis / 2))
    return found


def fine_levels(threshold):
    """Levels inside the coarse bracket of a threshold, OFFSET_FINE apart, lowest first."""
    half = OFFSET_COARSE / 2
    count = int(round(OFFSET_COARSE / OFFSET_FINE))
    return [threshold - half + index * OFFSET_FINE for index in range(1, count)]


def fine_plan(coarse):
    """Input levels of each pair for the fine run, and where each sampler's levels lie.

    A pair's input starts low, rises through the rising bracket of sampler p and the falling
    bracket of sampler p + 4, jumps high, and falls through the other two. Each part is padded
    with its own far end, so that every pair has as many levels. plan[k][direction] lists
    (step, own level) in the order the sampler meets them.
    """
    low, high = OFFSET_LEVELS[0], OFFSET_LEVELS[-1]
    rising, falling = [], []
    for pair in range(4):
        up, down = coarse[pair]
        other_up, other_down = coarse[pair + 4]
        rising.append(sorted({round(v, 7) for v in fine_levels(up)}
                             | {round(-v, 7) for v in fine_levels(other_down)}))
        falling.append(sorted({round(v, 7) for v in fine_levels(down)}
                              | {round(-v, 7) for v in fine_levels(other_up)}, reverse=True))
    length = max(len(levels) for levels in rising + falling)
    pair_levels = []
    for pair in range(4):
        up_part = rising[pair] + [high] * (length - len(rising[pair]))
        down_part = falling[pair] + [low] * (length - len(falling[pair]))
        pair_levels.append([low] + up_part + [high] + down_part)
    return pair_levels


def fine_threshold(pair_levels, bits, k, coarse_level, rising_input):
    """A sampler's threshold from the fine run, or None when its decisions do not flip once.

    rising_input: whether the sampler's own input rises through this threshold. The bracket's
    ends are known from the coarse run, below and above the flip.
    """
    pair, sign = k % 4, (1 if k < 4 else -1)
    levels = pair_levels[pair]
    length = (len(levels) - 2) // 2
    # the sampler's own input rises in the pair's first part for p, and in the second for p + 4
    first_part = (k < 4) == rising_input
    steps = range(1, 1 + length) if first_part else range(2 + length, 2 + 2 * length)
    inside = [round(v, 7) for v in fine_levels(coarse_level)]
    seen = [(sign * levels[step], bits[step]) for step in steps
            if round(sign * levels[step], 7) in inside]
    half = OFFSET_COARSE / 2
    before, after = (0, 1) if rising_input else (1, 0)
    ends = [(coarse_level - half, before), (coarse_level + half, after)]
    if not rising_input:
        ends = [(coarse_level + half, before), (coarse_level - half, after)]
    path = [ends[0]] + seen + [ends[1]]
    if len(seen) != len(inside) or any(bit is None for _level, bit in path):
        return None
    changes = [index for index in range(1, len(path)) if path[index][1] != path[index - 1][1]]
    if len(changes) != 1:
        return None
    return (path[changes[0]][0] + path[changes[0] - 1][0]) / 2


def sampler_offsets(header, netlist, samplers, vdd, folder):
    """Input offset (V) of each of the eight samplers, the mean of its two thresholds, and the
    number of thresholds that the fine run could not place and that keep their coarse value.

    A ramp of OFFSET_COARSE steps up and back down brackets each threshold, and a second run
    steps each bracket OFFSET_FINE at a time, approached from the same side as in the first.
    """
    levels = offset_levels()
    coarse = coarse_thresholds(levels, offset_decisions(header, netlist, samplers,
                                                        [levels] * 4, vdd, Path(folder)))
    pair_levels = fine_plan(coarse)
    bits = offset_decisions(header, netlist, samplers, pair_levels, vdd, Path(folder) / "fine")
    offsets, misses = [], 0
    for k in range(8):
        found = []
        for rising_input, coarse_level in zip((True, False), coarse[k]):
            fine = fine_threshold(pair_levels, bits[k], k, coarse_level, rising_input)
            if fine is None:
                misses += 1
                fine = coarse_level
            found.append(fine)
        offsets.append(sum(found) / 2)
    return np.array(offsets), misses


def threshold_seeds(header, netlist, vdd, band, fine, folder):
    """Ring spacing (s), sampler offsets (V), period (s) and slope (V/s), one row a seed.

    Each seed draws one mismatch netlist of the DCO and the TDC. The DCO alone at the 3.6 GHz
    codes gives the spacing, and the seed's eight samplers alone on a stepped input give the
    offsets, the two runs side by side.
    """
    text = Path(netlist).read_text()
    rows = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        for seed in SEEDS:
            run_folder = Path(folder) / f"seed{seed}"
            run_folder.mkdir(parents=True, exist_ok=True)
            mismatched, _values = mismatch_netlist(text, seed, tops=list(MISMATCH_CELLS))
            path = run_folder / "netlist_seed.sp"
            path.write_text(mismatched)
            ring = pool.submit(ring_seed, header, path, vdd, band, fine, run_folder / "ring")
            offsets = pool.submit(sampler_offsets, header, netlist, seed_samplers(mismatched),
                                  vdd, run_folder / "offsets")
            spacing, period, slope = ring.result()
            found, misses = offsets.result()
            rows.append({"seed": seed, "spacing_s": spacing, "offsets_v": found,
                         "period_s": period, "slope_v_per_s": slope, "offset_misses": misses})
    return rows


def write_thresholds(rows, path):
    lines = ["seed " + " ".join(f"e{k}_ps" for k in range(8)) + " "
             + " ".join(f"o{k}_mv" for k in range(8)) + " period_ps slope_mv_per_ps"]
    for row in rows:
        lines.append(f"{row['seed']} " + " ".join(f"{v * 1e12:.3f}" for v in row["spacing_s"])
                     + " " + " ".join(f"{v * 1e3:.1f}" for v in row["offsets_v"])
                     + f" {row['period_s'] * 1e12:.3f} {row['slope_v_per_s'] * 1e-9:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def seed_thresholds(rows):
    """Code starts of each seed in periods, which hold as shares of the period at every word."""
    return [spur.code_thresholds(row["spacing_s"], row["offsets_v"] / row["slope_v_per_s"],
                                 row["period_s"]) for row in rows]


def threshold_figures(rows):
    spacing = np.array([row["spacing_s"] for row in rows])
    offsets = np.array([row["offsets_v"] for row in rows])
    times = np.array([row["offsets_v"] / row["slope_v_per_s"] for row in rows])
    return {"spacing_error_ps":      float(np.max(np.abs(spacing))) * 1e12,
            "spacing_rms_ps":        float(np.sqrt(np.mean(spacing ** 2))) * 1e12,
            "sampler_offset_rms_mv": float(np.sqrt(np.mean(offsets ** 2))) * 1e3,
            "sampler_offset_max_mv": float(np.max(np.abs(offsets))) * 1e3,
            "sampler_offset_rms_ps": float(np.sqrt(np.mean(times ** 2))) * 1e12,
            "sampler_offset_step_mv": OFFSET_FINE * 1e3,
            "sampler_offset_misses": sum(row.get("offset_misses", 0) for row in rows),
            "spacing_carrier_ghz":   1e-9 / float(np.mean([row["period_s"] for row in rows]))}


# ------------------------------------------------------------------------------------------------
# Fractional spur
# ------------------------------------------------------------------------------------------------

def step_law(targets):
    """Fine step (Hz) at any frequency, from the targets' steps over f^2 taken linear in f."""
    frequencies = np.array([target["target_hz"] for target in targets])
    shares = np.array([target["step_hz"] for target in targets]) / frequencies ** 2
    order = np.argsort(frequencies)
    return lambda hertz: float(np.interp(hertz, frequencies[order], shares[order])) * hertz ** 2


def dither_steps(header, netlist, vdd, folder):
    """Mean dither step (s) as a function of the trim, from codes 0 and 7 at both ends.

    The dither bench finds the steps even across the codes. The step is kept the same for
    every code. Between the ends the inverse of the step is a straight line in the trim, because
    the starved stage's current falls by one unit a trim code.
    """
    settings = [(trim, code) for trim in DITHER_ENDS for code in (0, dither.CODES - 1)]
    found, _power = dither.run_settings(header, netlist, folder, vdd, settings, "ends")
    low, high = [(found[2 * index + 1] - found[2 * index]) / (dither.CODES - 1)
                 for index in range(len(DITHER_ENDS))]
    return dither.trim_model(low, high)


def dither_delays(step_at, period_s):
    """Delays of the eight codes (s) at the trim that the logic learns for period_s."""
    def delay(trim, code):
        return code * step_at(trim)
    return spur.learnt_trim(delay, range(dither.TRIMS), period_s)[1]


def spur_figures(targets, seeds, step_at, folder):
    """Worst spur by the staged search with the learnt widths, as the logic ships, and without."""
    searcher = spur.Search(seed_thresholds(seeds), lambda period: dither_delays(step_at, period),
                           step_law(targets), REFERENCE_HZ)
    figures, rows = {}, ["learnt seed word dither_offset lock_fraction gain_error offset_hz "
                         "spur_dbc floor_dbc"]
    for learn, prefix in ((True, "spur"), (False, "spur_unlearnt")):
        worst, results = spur.search(searcher, learn)
        level, case, offset, floor = worst
        figures.update({f"{prefix}_dbc": level, f"{prefix}_seed": SEEDS[case.seed],
                        f"{prefix}_word": case.word / 2 ** 24,
                        f"{prefix}_dither_offset": case.dither_offset,
                        f"{prefix}_dither_state": spur.lfsr_state(case.dither_offset),
                        f"{prefix}_lock_fraction": case.lock_fraction,
                        f"{prefix}_gain_error": case.gain_error,
                        f"{prefix}_offset_mhz": offset / 1e6, f"{prefix}_floor_dbc": floor,
                        f"{prefix}_runs": len(results)})
        if learn:
            figures["spur_bank"] = searcher.run(case, learn).bank
        longest, mean, _levels = spur.long_check(searcher, case, learn)
        figures.update({f"{prefix}_long_dbc": longest[0], f"{prefix}_long_mean_dbc": mean,
                        f"{prefix}_long_dither_offset": longest[1].dither_offset})
        rows += [f"{int(learn)} {SEEDS[run.seed]} {run.word / 2 ** 24:.9f} {run.dither_offset} "
                 f"{run.lock_fraction:g} {run.gain_error:g} {run_offset:.6e} {run_level:.2f} "
                 f"{run_floor:.2f}" for run_level, run, run_offset, run_floor in results]
        if learn:
            spur_sources(searcher, seeds, case, folder)
    Path(folder, "spurs.txt").write_text("\n".join(rows) + "\n")
    steps = ["trim step_s"] + [f"{trim} {step_at(trim):.6e}" for trim in range(dither.TRIMS)]
    Path(folder, "dither_steps.txt").write_text("\n".join(steps) + "\n")
    return figures


def spur_sources(searcher, seeds, case, folder, learn=True):
    """The worst case again with one error source at a time, written to spur_sources.txt.

    Every run keeps the integer fine code, and with learn it learns the widths from its own
    thresholds, as the logic ships. The
    quantisation run has ideal thresholds and dither steps of exactly a 64th of the period, and
    each other source is added to it alone.
    """
    row = seeds[case.seed]
    nothing = np.zeros(spur.PHASES)
    frequency = case.word / 2 ** 24 * REFERENCE_HZ
    ideal = [spur.ideal_dither(0, code, 1 / frequency) for code in range(spur.PHASES)]
    nominal = spur.code_thresholds(nothing, nothing, row["period_s"])
    sources = {
        "spacing":      (spur.code_thresholds(row["spacing_s"], nothing, row["period_s"]), ideal),
        "offsets":      (spur.code_thresholds(nothing, row["offsets_v"] / row["slope_v_per_s"],
                                              row["period_s"]), ideal),
        "dither":       (nominal, None),
        "quantisation": (nominal, ideal),
        "all":          (None, None),
    }
    spectra, levels = {}, []
    for name, (thresholds, delays) in sources.items():
        run = searcher.run(case, learn, thresholds, delays)
        offsets, power, _bins = spur.lobe_spectrum(run.phase, spur.SUBSAMPLES * REFERENCE_HZ)
        spectra[name] = power
        level, offset, _floor = spur.worst_spur(run.phase, spur.SUBSAMPLES * REFERENCE_HZ)
        levels.append(f"# {name} {level:.2f} dBc at {offset / 1e6:.4f} MHz")
    kept = (offsets <= SOURCE_PLOT_HZ) & (np.arange(offsets.size) > spur.DC_BINS)
    lines = [f"# seed {SEEDS[case.seed]} word {case.word / 2 ** 24:.9f} dither_offset "
             f"{case.dither_offset} lock_fraction {case.lock_fraction:g} gain_error "
             f"{case.gain_error:g}", *levels, "offset_hz " + " ".join(spectra)]
    for index in np.flatnonzero(kept):
        lines.append(f"{offsets[index]:.6e} "
                     + " ".join(f"{10 * np.log10(max(power[index], 1e-30)):.2f}"
                                for power in spectra.values()))
    Path(folder, "spur_sources.txt").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------------------------
# Device noise at the bias points
# ------------------------------------------------------------------------------------------------

def stage_devices(netlist):
    """Device lines of the ring stage that drive out_p, from the corner's netlist."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+dco_stage\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasurementError(f"{netlist}: no dco_stage subcircuit")
    lines = {}
    for raw in found.group(0).splitlines():
        line = raw.split("$")[0].strip()
        if line and line.split()[0].lower() in NODE_DEVICES:
            lines[line.split()[0].lower()] = line.split()
    if set(lines) != set(NODE_DEVICES):
        raise MeasurementError(f"dco_stage lacks {set(NODE_DEVICES) - set(lines)}")
    return lines


def noise_deck(header, devices, vdd, values, point):
    """.noise of the devices on ph0 at one bias point, as current into a 0 V sense source."""
    terminals = {"out_p": "drain", "in_n": "gate_ring", "out_n": "gate_latch", "vr": "vr",
                 "vss": "0", "vdd": "vdd"}
    lines = [f"* device noise at bias point {point}", f".include {Path(header).resolve()}",
             ".option sparse", "",
             f"vdd   vdd        0 {vdd:g}",
             f"vr    vr         0 {values['vr'][point]:.6g}",
             f"vgr   gate_ring  0 {values['ph3'][point]:.6g} ac 1",
             f"vgl   gate_latch 0 {values['ph4'][point]:.6g}",
             f"vd    drain      sense {values['ph0'][point]:.6g}",
             "vsense sense 0 0",
             "hout  out 0 vsense 1", "rout out 0 1e9"]
    for name, tokens in devices.items():
        nodes = [terminals.get(node.lower()) for node in tokens[1:5]]
        if None in nodes:
            raise MeasurementError(f"device {name} has a terminal the noise deck does not drive")
        lines.append(" ".join([f"{name}_x"] + nodes + tokens[5:]))
    lines += ["", ".control",
              f"noise v(out) vgr dec {NOISE_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
              "setplot noise1", "wrdata noise.txt onoise_spectrum",
              "echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


def device_noise(header, netlist, vdd, values, folder):
    devices = stage_devices(netlist)
    spectra, frequencies = [], None
    for point in range(len(values["ph0"])):
        run_folder = Path(folder) / f"noise{point}"
        spice.run(noise_deck(header, devices, vdd, values, point), run_folder, name="noise")
        data = spice.read_wrdata(run_folder / "noise.txt")
        if frequencies is None:
            frequencies = data[:, 0]
        elif data.shape[0] != frequencies.size or not np.allclose(data[:, 0], frequencies):
            raise MeasurementError("noise runs differ in frequency grid")
        spectra.append(data[:, 1] ** 2)
    return frequencies, np.array(spectra)


# ------------------------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------------------------

def gain_cases(targets):
    """Loop gain over the exact one at the two ends that calibration and the band can reach.

    Calibration sets G within the normalisation error, and the register holds it within its
    range. A fine step too large or too small for the register leaves the gain off. The
    band's step law then moves it by the ratio of its two halves either way.
    """
    low, high = [], []
    for target in targets:
        exact, ratio = target["gain_g"], target["half_step_ratio"]
        spread = max(ratio, 1 / ratio)
        least = np.clip(exact * (1 - NORMALISATION), *GAIN_REGISTER)
        most = np.clip(exact * (1 + NORMALISATION), *GAIN_REGISTER)
        low.append(least / exact / spread)
        high.append(most / exact * spread)
    return min(low), max(high)


def loop_figures(targets):
    kp, ki = loop.filter_gains()
    low, high = gain_cases(targets)
    bandwidths = [loop.bandwidth_hz(kp, ki, gain) for gain in (low, high)]
    peakings = [loop.peaking_db(kp, ki, gain) for gain in (low, high)]
    return loop.worst_bandwidth(bandwidths, CENTRE_HZ), max(peakings), low, high


def noise_spectra(offsets, isf, positions, device_hz, device_psd, thresholds, dither_rms,
                  gain_g):
    """Output phase PSD by source, in rad^2/Hz.

    thresholds are the code starts of every seed in periods, and dither_rms the rms in periods
    of the dither delays less the steps that the logic subtracts.
    """
    kp, ki = loop.filter_gains()
    passed = np.abs(loop.closed_loop(offsets, kp, ki)) ** 2
    rejected = np.abs(loop.error_transfer(offsets, kp, ki)) ** 2
    codes = np.abs(loop.rounding_transfer(offsets, kp, ki)) ** 2
    quantisation = noise.white_phase_psd(noise.quantisation_rms(1 / 8), REFERENCE_HZ)
    errors = noise.threshold_rms(thresholds)
    fine = noise.white_phase_psd(noise.quantisation_rms(1 / gain_g), REFERENCE_HZ)
    return {
        "tdc_quantisation": quantisation * passed,
        "dco":              noise.dco_phase_noise(offsets, isf, positions, device_hz, device_psd) * rejected,
        "thresholds":       noise.white_phase_psd(errors, REFERENCE_HZ) * passed,
        "dither":           noise.white_phase_psd(dither_rms, REFERENCE_HZ) * passed,
        "fine_code":        fine * codes,
    }


# ------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------

def main():
    corner = spice.corner_params()
    header, netlist = spice.corner_files()
    folder = spice.work_dir("model")
    vdd = corner["vdd"]

    # DCO around the targets, with the neighbours' ends for the plant. Each point is planned
    # from the line through the two ends of the range, which fixes its settling and so its
    # figure, and a point planned alike is measured once.
    anchors = dco.anchors_for(header, netlist, folder)
    bands, mids = target_bands(header, netlist, folder, anchors)
    nearby = sorted({b + d for b in bands for d in (-1, 0, 1) if 0 <= b + d < dco.BANDS})
    ends = [(band, fine) for band in nearby for fine in FINE_POINTS if fine != dco.FINE_MID]
    measured = dict(zip(ends, dco.measure(header, netlist, folder, ends, anchors, "bands")))
    measured.update({(band, dco.FINE_MID): mids[band] for band in nearby})
    points = [(band, fine, measured[band, fine]) for band in nearby for fine in FINE_POINTS]
    targets = []
    for target, band in zip(TARGETS_HZ, bands):
        frequencies = [measured[band, fine] for fine in FINE_POINTS]
        code, step_hz, ratio = band_figures(band, frequencies, target)
        targets.append({"target_hz": target, "band": band, "fine": code, "step_hz": step_hz,
                        "half_step_ratio": ratio, "gain_g": REFERENCE_HZ / step_hz,
                        "frequencies_hz": frequencies})
    Path(folder, "targets.json").write_text(json.dumps(targets, indent=1) + "\n")

    params = Parameters.for_corner(corner["corner"]).with_points(points)
    Path(folder, "plant_parameters.json").write_text(params.to_json() + "\n")

    bandwidth, peaking, gain_low, gain_high = loop_figures(targets)
    figures = {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
               "gain_low": gain_low, "gain_high": gain_high}
    for target in targets:
        label = f"{target['target_hz'] / 1e9:.2f}".replace(".", "p")
        figures[f"fine_step_{label}_mhz"] = target["step_hz"] / 1e6
        figures[f"gain_g_{label}"] = target["gain_g"]

    # A fine step whose G the register cannot hold fails calibration. That is a result of the
    # design, which leaves the spur and jitter rows without a figure and keeps the others.
    # The runs that feed only those rows are then left out.
    outside = gain_outside(targets)
    if outside:
        print(f"model bench: no spur or jitter figure, {outside}", file=sys.stderr)
        figures["gain_outside"] = 1
    else:
        figures.update(spur_and_jitter_figures(header, netlist, vdd, folder, corner["corner"],
                                               targets))

    figures.update(lock_figures(params, folder))
    # cpu_minutes counts the child runs only, and this the bench's own process
    figures["process_cpu_minutes"] = time.process_time() / 60
    spice.print_figures(figures, "model")


def gain_outside(targets):
    """Why calibration fails at a sweep word or a target, or None."""
    law = step_law(targets)
    frequencies = [word / 2 ** mash.FRACTION_BITS * REFERENCE_HZ for word in spur.sweep_words()]
    frequencies += [target["target_hz"] for target in targets]
    try:
        for hertz in frequencies:
            spur.register_gain(REFERENCE_HZ / law(hertz))
    except spur.GainRangeError as failure:
        return str(failure)
    return None


def spur_and_jitter_figures(header, netlist, vdd, folder, corner_name, targets):
    """Thresholds of the mismatch seeds, dither steps, spurs, and the jitter at tt."""
    low = targets[TARGETS_HZ.index(SPACING_HZ)]
    seeds = threshold_seeds(header, netlist, vdd, low["band"], low["fine"], folder / "thresholds")
    thresholds = seed_thresholds(seeds)
    write_thresholds(seeds, folder / "thresholds.txt")
    step_at = dither_steps(header, netlist, vdd, folder / "dither")

    figures = threshold_figures(seeds)
    started = time.process_time()
    figures.update(spur_figures(targets, seeds, step_at, folder))
    figures["spur_cpu_minutes"] = (time.process_time() - started) / 60
    figures["dither_step_3p60_ps"] = dither_delays(step_at, 1 / SPACING_HZ)[1] * 1e12
    if corner_name == "tt":
        figures.update(jitter(header, netlist, vdd, folder, targets[TARGETS_HZ.index(JITTER_HZ)],
                              thresholds, step_at))
    return figures


def lock_runs():
    """Cold starts spread across the reference period, and relocks from a few words."""
    runs = [("cold", word, word * index / START_PHASES + 0.37)
            for word in COLD_WORDS for index in range(START_PHASES)]
    return runs + [("relock", word, 0.37) for word in RELOCK_WORDS]


def worst_time(times, label):
    """Largest lock time and the number of runs that never locked.

    With any run unlocked there is no worst time. The row is left without a figure and
    fails, while the count is printed beside it.
    """
    values = [float(value) for value in times]
    if not values:
        raise MeasurementError(f"no {label} runs")
    unlocked = [index for index, value in enumerate(values) if not math.isfinite(value)]
    if unlocked:
        print(f"model bench: {label} runs {unlocked} never locked", file=sys.stderr)
        return None, len(unlocked)
    return max(values), 0


def lock_figures(params, folder):
    from cosim import runner

    # cocotb starts a fresh interpreter under Icarus, which must find the project's packages
    root = str(Path(__file__).resolve().parents[1])
    os.environ["PYTHONPATH"] = os.pathsep.join(filter(None, [root, os.environ.get("PYTHONPATH")]))

    runs = lock_runs()
    times = runner.lock_times(params, runs, Path(folder) / "lock")
    if len(times) != len(runs):
        raise MeasurementError(f"{len(times)} lock times for {len(runs)} runs")
    rows = ["kind word start_phase lock_us"]
    rows += [f"{kind} {word} {phase:.4f} {time:.4f}" for (kind, word, phase), time in zip(runs, times)]
    Path(folder, "lock_times.txt").write_text("\n".join(rows) + "\n")
    cold = [time for (kind, _, _), time in zip(runs, times) if kind == "cold"]
    relock = [time for (kind, _, _), time in zip(runs, times) if kind == "relock"]
    figures = {}
    for name, values in (("coldstart", cold), ("relock", relock)):
        worst, unlocked = worst_time(values, name)
        if worst is not None:
            figures[f"{name}_us"] = worst
        figures[f"{name}_unlocked_runs"] = unlocked
    return figures


def jitter(header, netlist, vdd, folder, target, thresholds, step_at):
    period = 1 / target["target_hz"]
    kicks = kick_times(period)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    deck = ring_deck(header, netlist, vdd, target["band"], target["fine"], period, stop, kicks)
    spice.run(deck, Path(folder) / "kick", name="kick", stop_time=stop)
    time, nodes = read_ring(Path(folder) / "kick")

    edges = rising(time, nodes["ph0"], vdd / 2)
    positions, sensitivities = noise.kick_response(edges, kicks, KICK_CHARGE)
    coefficients = noise.isf_fit(positions, sensitivities)
    nominal = spacing_errors(time, nodes, vdd, KICK_START / 2, kicks[0] - period)
    carrier = 1 / np.mean(np.diff(edges[(edges > KICK_START / 2) & (edges < kicks[0])]))

    bias_positions, values = bias_points(time, nodes, KICK_START / 2, kicks[0] - period, BIAS_POINTS)
    device_hz, device_psd = device_noise(header, netlist, vdd, values, folder)

    offsets = np.geomspace(*OFFSETS_HZ, 400)
    isf = lambda x: noise.isf_value(coefficients, x)  # noqa: E731
    dither_rms = noise.dither_residual_rms(dither_delays(step_at, 1 / carrier), 1 / carrier)
    spectra = noise_spectra(offsets, isf, bias_positions, device_hz, device_psd, thresholds,
                            dither_rms, target["gain_g"])
    total = sum(spectra.values())

    supply, allowance = supply_figures(header, netlist, vdd, folder, target, offsets, total,
                                       carrier)

    # The supply column is the allowance, kept out of the device total
    rows = ["offset_hz " + " ".join(spectra) + " total supply_allowance"]
    for index, offset in enumerate(offsets):
        rows.append(f"{offset:.6e} " + " ".join(f"{s[index]:.6e}" for s in spectra.values())
                    + f" {total[index]:.6e} {allowance[index]:.6e}")
    Path(folder, "phase_noise.txt").write_text("\n".join(rows) + "\n")
    rows = ["position gamma_per_coulomb"] + [f"{p:.6f} {s:.6e}" for p, s in zip(positions, sensitivities)]
    Path(folder, "isf.txt").write_text("\n".join(rows) + "\n")

    free = noise.dco_phase_noise([1e6, 10e6], isf, bias_positions, device_hz, device_psd)
    figures = {"jitter_ps": noise.jitter_s(offsets, total, carrier, *JITTER_BAND) * 1e12,
               "dco_noise_1mhz_dbc": 10 * np.log10(free[0] / 2),
               "dco_noise_10mhz_dbc": 10 * np.log10(free[1] / 2),
               "isf_rms_per_pc": float(np.sqrt(np.mean(isf(np.linspace(0, 1, 256, endpoint=False)) ** 2))) * 1e-12,
               "isf_mean_per_pc": coefficients[0] * 1e-12,
               "threshold_rms_ps": noise.threshold_rms(thresholds) / carrier * 1e12,
               "spacing_nominal_ps": float(np.max(np.abs(nominal))) * 1e12,
               "carrier_ghz": carrier / 1e9}
    for name, spectrum in spectra.items():
        figures[f"jitter_{name}_ps"] = noise.jitter_s(offsets, spectrum, carrier, *JITTER_BAND) * 1e12
    figures.update(supply)
    return figures


def supply_sensitivity(header, netlist, vdd, folder, target):
    """DCO frequency change in Hz/V at the target's codes, from runs at vdd -+ 10 mV.

    The fine ends of the target's own band plan both runs, so that they share one plan and
    the settling error of the short count cancels in the difference.
    """
    band, fine = target["band"], target["fine"]
    frequencies = target["frequencies_hz"]
    anchors = [(band, FINE_POINTS[0], frequencies[0]), (band, FINE_POINTS[-1], frequencies[-1])]
    slope, = dco.supply_slopes(header, netlist, folder, [(band, fine)], anchors, vdd)
    if not slope > 0:
        raise MeasurementError(f"DCO frequency falls with its supply ({slope:.4g} Hz/V)")
    return slope


def supply_allowance(offsets, device_psd, sensitivity, carrier, gain=1.0,
                     pipeline=loop.PIPELINE):
    """White supply density that takes the jitter to the row's limit, and its output PSD.

    The device PSD is integrated as it is, and the supply noise passes the loop's own error
    transfer at the logic's gains and latency.
    """
    kp, ki = loop.filter_gains()
    transfer = loop.error_transfer(offsets, kp, ki, gain, pipeline)
    device = noise.jitter_s(offsets, device_psd, carrier, *JITTER_BAND)
    density = noise.supply_allowance(offsets, transfer, sensitivity, carrier, device,
                                     JITTER_LIMIT_S, *JITTER_BAND)
    spectrum = noise.supply_phase_noise(offsets, density, sensitivity) * np.abs(transfer) ** 2
    return density, spectrum


def supply_tones(sensitivity, frequencies, gain=1.0, pipeline=loop.PIPELINE):
    """Amplitude in V of a supply tone at each frequency whose sidebands reach the spur row."""
    kp, ki = loop.filter_gains()
    return np.array([noise.supply_tone(hertz, loop.error_transfer(hertz, kp, ki, gain, pipeline),
                                       sensitivity, SPUR_LIMIT_DBC) for hertz in frequencies])


def supply_figures(header, netlist, vdd, folder, target, offsets, device_psd, carrier):
    """Supply allowance at the jitter carrier, and its PSD at the output."""
    sensitivity = supply_sensitivity(header, netlist, vdd, folder, target)
    density, spectrum = supply_allowance(offsets, device_psd, sensitivity, carrier)
    below = noise.integrate(offsets, spectrum, JITTER_BAND[0], CENTRE_HZ) \
        / noise.integrate(offsets, spectrum, *JITTER_BAND)

    # least tone over the jitter band, on the spectrum's own grid
    inside = offsets[(offsets >= JITTER_BAND[0]) & (offsets <= JITTER_BAND[1])]
    tones = supply_tones(sensitivity, inside)
    least = int(np.argmin(tones))

    # the density that alone takes the DCO line of the budget, the datasheet's allowance
    kp, ki = loop.filter_gains()
    transfer = loop.error_transfer(offsets, kp, ki, 1.0, loop.PIPELINE)
    budget = noise.supply_allowance(offsets, transfer, sensitivity, carrier, 0.0, SUPPLY_BUDGET_S,
                                    *JITTER_BAND)

    figures = {"supply_sensitivity_mhz_per_mv": sensitivity / 1e9,
               "supply_budget_nv_per_rthz": budget * 1e9,
               "supply_allowance_nv_per_rthz": density * 1e9,
               "supply_allowance_rms_uv": density * np.sqrt(JITTER_BAND[1] - JITTER_BAND[0]) * 1e6,
               "supply_share_below_8mhz_pct": below * 100,
               "supply_tone_least_uv": tones[least] * 1e6,
               "supply_tone_least_mhz": inside[least] / 1e6}
    for hertz, amplitude in zip(SUPPLY_TONES_HZ, supply_tones(sensitivity, SUPPLY_TONES_HZ)):
        label = f"{hertz / 1e6:g}mhz" if hertz >= 1e6 else f"{hertz / 1e3:g}khz"
        figures[f"supply_tone_{label}_uv"] = amplitude * 1e6
    return figures, spectrum


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

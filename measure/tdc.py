# ------------------------------------------------------------------------------------------------
# tdc.py
# Judging TDC decisions from bench waveforms
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure import spice, system
from measure.mismatch import instance_cell, logical_lines, read_subcircuits
from model import tdc_decode

GRAY       = (0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100)
GRAY_INDEX = {code: index for index, code in enumerate(GRAY)}

SETTLE_EDGES = 2            # reference edges left out while the counter settles
VALID_AFTER  = 150e-12      # outputs valid this long after the clock edge
HOLD_BEFORE  = 50e-12       # and held until this long before the next one
LEVEL_MARGIN = 0.2          # fraction of vdd from each rail that counts as a logic level

RING_SOURCE_R    = 500.0               # ring node output resistance, stand-in sources
RING_NODE_C      = 5e-15               # ring node's own load in the DCO


class MeasureError(ValueError):
    """Waveforms missing, too short or not logic levels where they must be."""


# ================================================================================================
# Waveform helpers
# ================================================================================================

def wave(waves, name):
    key = f"v({name})".lower()
    if key not in waves:
        raise MeasureError(f"waveform {name} missing")
    return waves[key]


def crossings(time, value, level, rising=None):
    """Interpolated times at which value passes level (rising, falling or both)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise MeasureError("waveform too short or not finite")
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is True:
        index = index[above[index + 1]]
    elif rising is False:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(time, value, instant, vdd):
    """Logic level at an instant, or None when the node sits between the margins."""
    voltage = float(np.interp(instant, time, value))
    if voltage > (1 - LEVEL_MARGIN) * vdd:
        return 1
    if voltage < LEVEL_MARGIN * vdd:
        return 0
    return None


def word_at(waves, names, instant, vdd):
    """Bits of several nodes at an instant, bit 0 first; None if any is not a level."""
    time = waves["time"]
    word = 0
    for bit, name in enumerate(names):
        level = level_at(time, wave(waves, name), instant, vdd)
        if level is None:
            return None
        word |= level << bit
    return word


def nearest(times, instant):
    """Signed distance from the nearest of times to instant (instant - time)."""
    if len(times) == 0:
        return np.inf
    distance = instant - np.asarray(times)
    return distance[np.argmin(np.abs(distance))]


def reference_edges(waves, vdd):
    edges = crossings(waves["time"], wave(waves, "ref_clk"), vdd / 2, rising=True)
    if len(edges) <= SETTLE_EDGES + 1:
        raise MeasureError("too few reference edges")
    return edges[SETTLE_EDGES:]


def held(waves, name, start, stop, vdd):
    """Level valid at start and the same until stop."""
    time = waves["time"]
    first = level_at(time, wave(waves, name), start, vdd)
    if first is None:
        return None
    window = (time >= start) & (time <= stop)
    values = wave(waves, name)[window]
    if first == 1 and np.any(values < (1 - LEVEL_MARGIN) * vdd):
        return None
    if first == 0 and np.any(values > LEVEL_MARGIN * vdd):
        return None
    return first


# ================================================================================================
# Phase samples
# ================================================================================================

def check_samples(waves, period, vdd, ref_period, guard=None, aperture=0.0):
    """Wrong phase decisions, outside a guard band around each phase crossing.

    An output still between levels after VALID_AFTER is wrong, unless its input was inside the
    guard band, where it is counted as late (the sampler went metastable).

    The samplers decide on the phases as they stand `aperture` after the reference crossing.
    The truth is taken there.
    """
    if guard is None:
        guard = period / 16
    time = waves["time"]
    edges = reference_edges(waves, vdd)
    edges = edges[edges + ref_period <= time[-1]]
    if len(edges) == 0:
        raise MeasureError("no complete reference cycle")
    phase_cross = []
    for k in range(8):
        difference = wave(waves, f"ph{k}") - wave(waves, f"ph{(k + 4) % 8}")
        phase_cross.append(crossings(time, difference, 0.0))
    ph0_rise = crossings(time, wave(waves, "ph0") - wave(waves, "ph4"), 0.0, rising=True)

    wrong, late, worst_wrong, delays = 0, 0, 0.0, []
    rows = ["time_ns,position_eighths," + ",".join(f"s{k}" for k in range(8)) + ",expected"]
    for edge in edges:
        decided, expected = [], []
        instant = edge + aperture
        for k in range(8):
            difference = float(np.interp(instant, time, wave(waves, f"ph{k}")
                                         - wave(waves, f"ph{(k + 4) % 8}")))
            truth = int(difference > 0)
            decision = held(waves, f"s{k}", edge + VALID_AFTER, edge + ref_period - HOLD_BEFORE,
                            vdd)
            distance = abs(nearest(phase_cross[k], instant))
            if decision is None and distance <= guard:
                late += 1
            elif decision is None or (decision != truth and distance > guard):
                wrong += 1
            if decision is not None and decision != truth:
                worst_wrong = max(worst_wrong, distance)
            decided.append("x" if decision is None else str(decision))
            expected.append(str(truth))
            rises = crossings(time, wave(waves, f"s{k}"), vdd / 2)
            after = rises[(rises > edge) & (rises < edge + ref_period / 2)]
            if len(after):
                delays.append(after[0] - edge)
        before = ph0_rise[ph0_rise <= instant]
        position = (instant - before[-1]) / period * 8 if len(before) else np.nan
        rows.append(f"{edge * 1e9:.4f},{position:.3f}," + ",".join(decided)
                    + "," + "".join(expected))
    return {"wrong": wrong, "late": late, "worst_wrong": worst_wrong,
            "delay": max(delays) if delays else np.nan, "table": "\n".join(rows) + "\n"}


# ================================================================================================
# Counter and copy
# ================================================================================================

def check_counter(waves, period, vdd):
    """Gray steps of the counter and its copy, and their delay after the ring edges."""
    time = waves["time"]
    gc_names = [f"xtdc.gc{i}" for i in range(3)]
    gh_names = [f"xtdc.gh{i}" for i in range(3)]
    clk0 = crossings(time, wave(waves, "clk0"), vdd / 2, rising=True)
    clk4 = crossings(time, wave(waves, "clk4"), vdd / 2, rising=True)
    clk0 = clk0[(clk0 > 4 * period) & (clk0 < time[-1] - period)]
    clk4 = clk4[(clk4 > 4 * period) & (clk4 < time[-1] - period)]
    if len(clk0) < 9 or len(clk4) < 9:
        raise MeasureError("too few counter clocks")

    wrong = 0
    previous = None
    for edge in clk0:
        word = word_at(waves, gc_names, edge + period / 2, vdd)
        if word is None or word not in GRAY_INDEX:
            wrong += 1
            previous = None
            continue
        if previous is not None and GRAY_INDEX[word] != (GRAY_INDEX[previous] + 1) % 8:
            wrong += 1
        previous = word
    for edge in clk4:
        copy = word_at(waves, gh_names, edge + period / 2, vdd)
        source = word_at(waves, gc_names, edge, vdd)
        if copy is None or copy != source:
            wrong += 1

    skew_gc = change_delay(waves, gc_names, "ph0", "ph4", period, vdd)
    skew_gh = change_delay(waves, gh_names, "ph4", "ph0", period, vdd)
    return {"wrong": wrong, "skew_gc": skew_gc, "skew_gh": skew_gh}


def change_delay(waves, names, positive, negative, period, vdd):
    """Mean delay from the rising crossing of a phase pair to the next change of a word."""
    time = waves["time"]
    rise = crossings(time, wave(waves, positive) - wave(waves, negative), 0.0, rising=True)
    changes = np.sort(np.concatenate([crossings(time, wave(waves, n), vdd / 2) for n in names]))
    delays = []
    for edge in rise[(rise > 4 * period) & (rise < time[-1] - period)]:
        after = changes[(changes > edge) & (changes < edge + period)]
        if len(after):
            delays.append(after[0] - edge)
    if not delays:
        raise MeasureError("word never changes after the phase edge")
    return float(np.mean(delays))


# ================================================================================================
# Counter samples and divider capture
# ================================================================================================

def check_captures(waves, period, vdd, ref_period, aperture=0.0, guard=None):
    """Wrong counter samples away from their word's change, and wrong divider captures."""
    if guard is None:
        guard = period / 8
    time = waves["time"]
    gc_names = [f"xtdc.gc{i}" for i in range(3)]
    gh_names = [f"xtdc.gh{i}" for i in range(3)]
    edges = reference_edges(waves, vdd)
    edges = edges[edges + ref_period <= time[-1]]
    gc_changes = np.concatenate([crossings(time, wave(waves, n), vdd / 2) for n in gc_names])
    gh_changes = np.concatenate([crossings(time, wave(waves, n), vdd / 2) for n in gh_names])

    wrong, late, judged = 0, 0, 0
    for edge in edges:
        covered = False
        instant = edge + aperture
        for prefix, source, changes in (("cr", gc_names, gc_changes), ("ch", gh_names, gh_changes)):
            sampled = [held(waves, f"{prefix}{i}", edge + VALID_AFTER,
                            edge + ref_period - HOLD_BEFORE, vdd) for i in range(3)]
            if abs(nearest(changes, instant)) <= guard:
                late += any(bit is None for bit in sampled)
                continue
            if any(bit is None for bit in sampled):
                wrong += 1
                continue
            judged += 1
            covered = True
            truth = word_at(waves, source, instant, vdd)
            if truth is None or sum(bit << i for i, bit in enumerate(sampled)) != truth:
                wrong += 1
        if not covered:
            raise MeasureError("a reference position was judged by neither counter sample")

    division = crossings(time, wave(waves, "div_clk"), vdd / 2, rising=True)
    division = division[division > 4 * period]
    if len(division) < 2:
        raise MeasureError("too few divider edges")
    for edge, following in zip(division[:-1], division[1:]):
        captured = [held(waves, f"cd{i}", edge + VALID_AFTER, following - HOLD_BEFORE, vdd)
                    for i in range(3)]
        truth = word_at(waves, gc_names, edge, vdd)
        if any(bit is None for bit in captured) or truth is None \
                or sum(bit << i for i, bit in enumerate(captured)) != truth:
            wrong += 1
    return {"wrong": wrong, "late": late, "judged": judged}


# ================================================================================================
# Sampler offset and resolution
# ================================================================================================

def decisions(waves, edges, vdd, after=VALID_AFTER):
    time = waves["time"]
    return [level_at(time, wave(waves, "q"), edge + after, vdd) for edge in edges]


def sa_offset(waves, edges, levels, vdd):
    """Input offset and hysteresis from one ramp up and the same ramp down."""
    if len(edges) != len(levels) or len(levels) % 2:
        raise MeasureError("ramp edges and levels do not match")
    half = len(levels) // 2
    decided = decisions(waves, edges, vdd, after=1e-9)
    thresholds = []
    for part, start, flip in ((slice(0, half), 0, 1), (slice(half, None), 1, 0)):
        bits, steps = decided[part], levels[part]
        if any(bit is None for bit in bits):
            raise MeasureError("sampler output not a level during the ramp")
        changes = [i for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
        if bits[0] != start or len(changes) != 1 or bits[changes[0]] != flip:
            raise MeasureError("ramp did not flip the sampler exactly once")
        i = changes[0]
        thresholds.append((steps[i] + steps[i - 1]) / 2)
    up, down = thresholds
    return (up + down) / 2, up - down


def sa_tau(waves, edges, levels, vdd):
    """Regeneration time constant from delay against input, and the large-signal delay."""
    if len(edges) != len(levels):
        raise MeasureError("resolution edges and levels do not match")
    time = waves["time"]
    out = crossings(time, wave(waves, "q"), vdd / 2)
    delays = {}
    for edge, level in zip(edges, levels):
        after = out[(out > edge) & (out < edge + 1.2e-9)]
        if len(after):
            delays.setdefault(abs(level), []).append(after[0] - edge)
    resolved = sorted(m for m, d in delays.items() if len(d) == 2)
    # The largest step is slew-limited. It gives the delay and stays out of the fit.
    fitted = resolved[:-1]
    if len(fitted) < 3:
        raise MeasureError("fewer than four input levels resolved")
    x = np.log(1 / np.array(fitted))
    y = np.array([np.mean(delays[m]) for m in fitted])
    slope = np.polyfit(x, y, 1)[0]
    return float(slope), float(np.mean(delays[max(resolved)]))


def aperture(waves, vdd, ref_period):
    """Sampling instant after the reference crossing, from one flip as the edge walks later."""
    time = waves["time"]
    edges = crossings(time, wave(waves, "ref_clk"), vdd / 2, rising=True)
    edges = edges[edges + ref_period / 2 <= time[-1]]
    rise = crossings(time, wave(waves, "inp") - wave(waves, "inn"), 0.0, rising=True)
    if len(edges) < 4 or len(rise) < 2:
        raise MeasureError("too few edges for the aperture")
    decided = decisions(waves, edges, vdd, after=ref_period / 2)
    if any(bit is None for bit in decided):
        raise MeasureError("sampler output not a level")
    changes = [i for i in range(1, len(decided)) if decided[i] != decided[i - 1]]
    if len(changes) != 1 or decided[changes[0]] != 1:
        raise MeasureError("reference walk did not flip the sampler exactly once, to 1")
    i = changes[0]
    before = nearest(rise, edges[i - 1])
    after = nearest(rise, edges[i])
    return float(-(before + after) / 2)


# ================================================================================================
# Word against the true phase
# ================================================================================================

WORD_RANGE    = 3.9         # judged offsets, DCO periods either side
UNREADABLE    = 32.0        # error given to a word whose outputs are not levels at the read
APERTURE_SPAN = (-20e-12, 80e-12)
DECODED_SLACK = 4           # eighths a decoded step may miss the ring by, half a count
OPEN_BITS     = 2           # phase samples at most not a level at the read, each tried both ways
APERTURE_STEP = 0.25e-12


def differential_rises(waves, positive, negative):
    time = waves["time"]
    return crossings(time, wave(waves, positive) - wave(waves, negative), 0.0, rising=True)


def ring_period(waves, start, vdd):
    """Mean period of the ph0 rises after start."""
    rises = differential_rises(waves, "ph0", "ph4")
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasureError("too few ring periods after start")
    return float((rises[-1] - rises[0]) / (len(rises) - 1))


def sweep_plan(last_divider, period, ratio, first_offset, last_offset, edges, lead,
               buffer_delay=0.0):
    """Reference period and first source edge for a sweep of the divider-less-reference offset.

    The reference period is longer than the divider's. The offset falls by the same step at
    every edge, from first_offset to last_offset periods, against divider edges that follow
    last_divider every ratio periods.
    """
    if edges < 2 or period <= 0 or ratio < 1 or last_offset >= first_offset:
        raise MeasureError("sweep needs two edges, a period, a ratio and a falling offset")
    step = (first_offset - last_offset) / (edges - 1)
    divider = last_divider
    while divider - first_offset * period < last_divider + lead * period:
        divider += ratio * period
    return {"reference_period": (ratio + step) * period,
            "first": divider - first_offset * period - buffer_delay,
            "step": step}


def read_words(waves, vdd):
    """Outputs at each falling edge of ref_clk, with the rising edge before it."""
    time = waves["time"]
    rises = crossings(time, wave(waves, "ref_clk"), vdd / 2, rising=True)
    falls = crossings(time, wave(waves, "ref_clk"), vdd / 2, rising=False)
    words = []
    for rise in rises:
        after = falls[falls > rise]
        if not len(after):
            continue
        read = after[0]
        samples = word_at(waves, [f"s{k}" for k in range(8)], read, vdd)
        counts = [word_at(waves, [f"{name}{k}" for k in range(3)], read, vdd)
                  for name in ("cr", "ch", "cd")]
        bits = None
        if samples is not None and None not in counts:
            bits = (samples, *counts)
        words.append({"edge": float(rise), "read": float(read), "bits": bits})
    if not words:
        raise MeasureError("no complete reference cycle")
    return words


def sampling_delay(waves, words, vdd):
    """Delay after the ref_clk crossing at which the phase samples best match the ring.

    The middle of the widest run of delays with the fewest disagreements is taken.
    """
    time = waves["time"]
    pairs = [wave(waves, f"ph{k}") - wave(waves, f"ph{(k + 4) % 8}") for k in range(8)]
    decided = [(word["edge"], word["bits"][0]) for word in words if word["bits"] is not None]
    if not decided:
        raise MeasureError("no readable phase samples")
    delays = np.arange(APERTURE_SPAN[0], APERTURE_SPAN[1] + APERTURE_STEP / 2, APERTURE_STEP)
    misses = np.zeros(len(delays), dtype=int)
    for edge, samples in decided:
        for k in range(8):
            sign = np.interp(edge + delays, time, pairs[k]) > 0
            misses += sign != bool((samples >> k) & 1)
    best = misses == misses.min()
    runs, start = [], None
    for index, flag in enumerate(list(best) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    _length, first, last = max(runs)
    return float((delays[first] + delays[last]) / 2)


def true_offsets(waves, words, sampling, vdd, word_range=WORD_RANGE):
    """Divider edge less sampling instant in eighths, None where outside the judged range.

    The divider edge is the ph4 rise that clocked the last div_clk rise before the read.
    """
    time = waves["time"]
    ph0 = differential_rises(waves, "ph0", "ph4")
    ph4 = differential_rises(waves, "ph4", "ph0")
    divider = crossings(time, wave(waves, "div_clk"), vdd / 2, rising=True)
    offsets = []
    for word in words:
        instant = word["edge"] + sampling
        captured = divider[divider < word["read"]]
        if not len(captured):
            offsets.append(None)
            continue
        launch = ph4[ph4 < captured[-1]]
        near = ph0[np.abs(ph0 - instant) < 6 * np.median(np.diff(ph0))]
        if not len(launch) or len(near) < 2:
            offsets.append(None)
            continue
        period = (near[-1] - near[0]) / (len(near) - 1)
        offset = (launch[-1] - instant) / period
        offsets.append(offset * 8 if abs(offset) <= word_range else None)
    return offsets


def word_errors(decoded, truth):
    """Largest error of the decoded words in eighths, over the judged edges.

    decoded holds (word, valid) pairs, word None where the outputs were not levels.
    """
    if len(decoded) != len(truth):
        raise MeasureError("decoded words and offsets do not match")
    errors, invalid, judged = [], 0, []
    for (word, valid), offset in zip(decoded, truth):
        if offset is None:
            continue
        judged.append(offset)
        if word is None:
            invalid += 1
            errors.append(UNREADABLE)
            continue
        invalid += not valid
        errors.append(abs((word - offset + 32) % 64 - 32))
    if not judged:
        raise MeasureError("no reference edge inside the judged range")
    return {"error_lsb": float(max(errors)), "invalid": invalid, "judged": len(judged),
            "offset_min": min(judged) / 8, "offset_max": max(judged) / 8}


# ================================================================================================
# Sampler offsets from a stepped input
# ================================================================================================

def ramp_offset(levels, bits):
    """Input offset and hysteresis from decisions on a ramp up and the same ramp down.

    levels are the differential inputs (inp less inn) of the successive decisions. The ramp must
    flip the decision once each way, to 1 going up and back to 0 going down.
    """
    levels = list(levels)
    bits = list(bits)
    if len(levels) != len(bits) or len(levels) < 4 or len(levels) % 2:
        raise MeasureError("ramp levels and decisions do not match")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError("sampler decision not a level during the ramp")
    half = len(levels) // 2
    thresholds = []
    for part, start, flip in ((slice(0, half), 0, 1), (slice(half, None), 1, 0)):
        steps, decided = levels[part], bits[part]
        changes = [i for i in range(1, len(decided)) if decided[i] != decided[i - 1]]
        if decided[0] != start or len(changes) != 1 or decided[changes[0]] != flip:
            raise MeasureError("ramp did not flip the sampler exactly once each way")
        index = changes[0]
        thresholds.append((steps[index] + steps[index - 1]) / 2)
    up, down = thresholds
    return (up + down) / 2, up - down


def crossing_slope(time, difference, start=0.0):
    """Mean slope of a differential pair at its rising zero crossings after start, in V/s."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    rises = crossings(time, difference, 0.0, rising=True)
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError("too few rising crossings for the slope")
    slopes = []
    for rise in rises:
        index = np.searchsorted(time, rise)
        if index < 1 or index >= len(time):
            continue
        slopes.append((difference[index] - difference[index - 1]) / (time[index] - time[index - 1]))
    if not slopes:
        raise MeasureError("no crossing inside the waveform")
    return float(np.mean(slopes))


# ================================================================================================
# Phase sampler offsets of a mismatch netlist
# ================================================================================================

OFFSET_LEVELS    = np.arange(-0.1, 0.1001, 0.01)   # one way of the ramp, V
OFFSET_PERIOD    = 0.6e-9
OFFSET_FIRST     = 0.25e-9
OFFSET_CHANGE    = 20e-12      # input step between two decisions
# A near-threshold input regenerates up to 100 ps after the edge, past the breakpoint window.
# The step stays at the 4.8 ps that ran the samplers' decision at ss. A 20 ps step went nan there.
OFFSET_STEP      = 4.8e-12
OFFSET_READ_LEAD = 50e-12


def phase_samplers(netlist_text):
    """Subcircuit of each phase sampler xs0 to xs7 in the tdc cell of a netlist."""
    cells, _outside = read_subcircuits(logical_lines(netlist_text))
    if "tdc" not in cells:
        raise MeasureError("no tdc cell in the netlist")
    samplers = {}
    for line in cells["tdc"]["body"]:
        name = line.split()[0].lower()
        if name in {f"xs{k}" for k in range(8)}:
            samplers[int(name[2:])] = instance_cell(line)
    if sorted(samplers) != list(range(8)):
        raise MeasureError("the tdc cell lacks a phase sampler")
    return [samplers[k] for k in range(8)]


def offset_ramp(levels):
    """Differential inputs of the successive decisions, up through levels and back down."""
    levels = [float(level) for level in levels]
    return levels + levels[::-1]


def offset_deck(header, netlist, cells, ramp, period, name):
    """The eight samplers on one stepped input, clocked through the reference buffer, and the
    stop time. ph(k) less ph(k+4) is the same input for every pair."""
    changes = [(0.0, ramp[0])]
    for index in range(1, len(ramp)):
        instant = OFFSET_FIRST + (index - 0.4) * period
        changes += [(instant, ramp[index - 1]), (instant + OFFSET_CHANGE, ramp[index])]
    positive = " ".join(f"{t:.6e} {{vdd/2+{v / 2:.6e}}}" for t, v in changes)
    negative = " ".join(f"{t:.6e} {{vdd/2-{v / 2:.6e}}}" for t, v in changes)
    stop = OFFSET_FIRST + len(ramp) * period
    width = period / 2 - system.REFERENCE_EDGE
    outputs = [f"s{k}" for k in range(8)]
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
        f"{system.REFERENCE_EDGE:.3e} {width:.6e} {period:.6e})",
        f"rclock ref_source ref_in {system.SOURCE_OHMS}",
        f"cpad ref_in 0 {system.SOURCE_FARADS:.3e}",
        "xref ref_in ref_clk sup_tdc 0 ref_buffer",
        f"cref_root ref_clk 0 {{{system.LOGIC_ROOT_LOAD:.3e}*cscale}}",
        *system.sample_breakpoints(OFFSET_FIRST, period),
        "",
        f"vpos pos_source 0 pwl({positive})",
        f"vneg neg_source 0 pwl({negative})",
    ]
    for k in range(8):
        source = "pos_source" if k < 4 else "neg_source"
        lines += [f"rph{k} {source} ph{k} {RING_SOURCE_R:g}",
                  f"cph{k} ph{k} 0 {{{RING_NODE_C:.3e}*cscale}}"]
    for k in range(8):
        lines += [f"xs{k} ref_clk ph{k} ph{(k + 4) % 8} s{k} sup_tdc 0 {cells[k]}",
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
    return "\n".join(lines), stop


def read_offsets(waves, ramp, period, vdd):
    """Input offset (V) of each of the eight samplers, the mean of its two thresholds."""
    if len(ramp) < 4 or len(ramp) % 2:
        raise MeasureError("the ramp must go up and back down")
    time = waves["time"]
    rises = crossings(time, wave(waves, "ref_clk"), vdd / 2, rising=True)
    if len(rises) < len(ramp):
        raise MeasureError(f"{len(rises)} reference cycles, {len(ramp)} needed")

    # A decision near threshold regenerates slowly, past the ref_clk fall, and the latch holds it
    # until the next rise. Each is read just before that rise.
    reads = rises[:len(ramp)] + period - OFFSET_READ_LEAD
    if reads[-1] > time[-1]:
        raise MeasureError("the run ends before the last decision is read")
    half = len(ramp) // 2
    offsets = []
    for k in range(8):
        bits = [level_at(time, wave(waves, f"s{k}"), read, vdd) for read in reads]
        if k < 4:
            offset, _hysteresis = ramp_offset(ramp, bits)
        else:
            # the opposite samplers see the input reversed, a rising ramp in the second half
            flipped = [-level for level in ramp[half:] + ramp[:half]]
            offset, _hysteresis = ramp_offset(flipped, bits[half:] + bits[:half])
        offsets.append(offset)
    return np.array(offsets)


def read_waves(path):
    """wrdata columns by vector name, time first."""
    path = Path(path)
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names) or not names:
        raise MeasureError(f"{path}: too few points or columns")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def sampler_offsets(header, netlist, vdd, folder, name="offsets", levels=OFFSET_LEVELS,
                    period=OFFSET_PERIOD):
    """Input offset (V) of the eight phase samplers of a mismatch netlist's tdc cell, from one
    run that steps their shared input once a reference period up through levels and back."""
    cells = phase_samplers(Path(netlist).read_text())
    ramp = offset_ramp(levels)
    deck, stop = offset_deck(header, netlist, cells, ramp, period, name)
    spice.run(deck, folder, name=name, stop_time=stop)
    return read_offsets(read_waves(Path(folder) / f"{name}.dat"), ramp, period, vdd)


# ================================================================================================
# Counter steps against the ring
# ================================================================================================

def shifted_counts(rises, start, stop, guard):
    """Rises in (start + shift, stop + shift] for every shift within guard, mod 8.

    Both samples of a step share the aperture and counter delay. One shift moves both ends.
    """
    shifts = [-guard, guard] + [rise - end for end in (start, stop)
                                for rise in rises[np.abs(rises - end) <= guard]]
    shifts = np.unique(shifts)
    wide = np.diff(shifts) > 1e-6 * guard
    probes = ((shifts[1:] + shifts[:-1]) / 2)[wide]
    return {int(np.searchsorted(rises, stop + shift, side="right")
                - np.searchsorted(rises, start + shift, side="right")) % 8 for shift in probes}


def step_errors(sampled, instants, rises, guard):
    """Flag of each wrong step between successive Gray samples, against the ring rises between.

    A sample is the Gray word of three bits at its effective instant (the clock crossing plus
    aperture, less the counter's own delay), or None when a bit was not a level.
    """
    if len(sampled) != len(instants) or len(sampled) < 2:
        raise MeasureError("one instant a sample and two samples needed")
    rises = np.sort(np.asarray(rises, dtype=float))
    wrong = []
    for index in range(len(sampled) - 1):
        (word_a, word_b), (at_a, at_b) = sampled[index:index + 2], instants[index:index + 2]
        allowed = shifted_counts(rises, at_a, at_b, guard)
        # a whole number of eights between samples would pass a stopped counter
        if 0 in allowed:
            raise MeasureError("ring periods between samples a multiple of 8")
        if word_a not in GRAY_INDEX or word_b not in GRAY_INDEX:
            wrong.append(True)
            continue
        change = (GRAY_INDEX[word_b] - GRAY_INDEX[word_a]) % 8
        wrong.append(change not in allowed)
    return wrong


def held_word(waves, prefix, start, stop, vdd):
    bits = [held(waves, f"{prefix}{i}", start, stop, vdd) for i in range(3)]
    if any(bit is None for bit in bits):
        return None
    return sum(bit << i for i, bit in enumerate(bits))


def phase_readings(waves, read, vdd):
    """Phase sample words the decoder may read at the read instant, one for each value of a bit
    that is not a level there; none when more than OPEN_BITS bits are not levels."""
    time = waves["time"]
    levels = [level_at(time, wave(waves, f"s{k}"), read, vdd) for k in range(8)]
    open_bits = [k for k, level in enumerate(levels) if level is None]
    if len(open_bits) > OPEN_BITS:
        return []
    fixed = sum(level << k for k, level in enumerate(levels) if level is not None)
    return [fixed | sum(((choice >> index) & 1) << k for index, k in enumerate(open_bits))
            for choice in range(2 ** len(open_bits))]


def decoded_position(samples, cr, ch):
    """Copy the decoder takes and the reference position it decodes, in eighths modulo 64.

    cr and ch are None where not a held word. The position is None when the taken copy is.
    """
    code, _valid = tdc_decode.fine_code(samples)
    shifted = (code - tdc_decode.COUNT_DELAY) % 8
    taken = "cr" if 2 <= shifted <= 5 else "ch"
    if (cr if taken == "cr" else ch) is None:
        return taken, None

    # Any count stands in for the other copy, which the decoder never reads.
    word, _valid = tdc_decode.decode(samples, cr or 0, ch or 0, 0)
    return taken, (4 - word) % 64


def cycle_wrong(readings_a, readings_b, elapsed, steps_wrong):
    """A reference cycle is wrong unless every reading at both ends decodes a right step.

    readings are (taken copy, position) pairs, elapsed the ring phase between the two sampling
    instants in eighths, and steps_wrong names the copies whose own step is wrong.
    """
    if not readings_a or not readings_b:
        return True
    for taken_a, at_a in readings_a:
        for taken_b, at_b in readings_b:
            if at_a is None or at_b is None:
                return True
            if abs((at_b - at_a - elapsed + 32) % 64 - 32) > DECODED_SLACK:
                return True
            if taken_a == taken_b and taken_a in steps_wrong:
                return True
    return False


def counter_errors(waves, vdd, aperture):
    """Wrong reference cycles and wrong divider cycles (cd), against the ring.

    A reference cycle is judged by the copy the decoder takes at each end. The other copy may
    be unresolved or wrong. The copy is judged against ph4 rises, the edges that clock it.
    """
    time = waves["time"]
    ph0 = differential_rises(waves, "ph0", "ph4")
    ph4 = differential_rises(waves, "ph4", "ph0")
    if len(ph0) < 9:
        raise MeasureError("too few ring periods")
    period = float((ph0[-1] - ph0[0]) / (len(ph0) - 1))
    guard = period / 8
    lag_gc = change_delay(waves, [f"xtdc.gc{i}" for i in range(3)], "ph0", "ph4", period, vdd)
    lag_gh = change_delay(waves, [f"xtdc.gh{i}" for i in range(3)], "ph4", "ph0", period, vdd)

    edges = reference_edges(waves, vdd)
    reference_period = float(np.median(np.diff(edges)))
    edges = edges[edges + reference_period <= time[-1]]
    if len(edges) < 2:
        raise MeasureError("too few complete reference cycles")
    words = {prefix: [held_word(waves, prefix, edge + VALID_AFTER,
                                edge + reference_period - HOLD_BEFORE, vdd) for edge in edges]
             for prefix in ("cr", "ch")}
    wrong_cr = step_errors(words["cr"], edges + aperture - lag_gc, ph0, guard)
    wrong_ch = step_errors(words["ch"], edges + aperture - lag_gh, ph4, guard)

    division = crossings(time, wave(waves, "div_clk"), vdd / 2, rising=True)
    division = division[division > 4 * period]
    if len(division) < 3:
        raise MeasureError("too few divider edges")
    captured = [held_word(waves, "cd", edge + VALID_AFTER, following - HOLD_BEFORE, vdd)
                for edge, following in zip(division[:-1], division[1:])]
    wrong_cd = step_errors(captured, division[:-1] - lag_gc, ph0, guard)

    # decoded positions against the ring
    falls = crossings(time, wave(waves, "ref_clk"), vdd / 2, rising=False)
    readings = []
    for edge, cr, ch in zip(edges, words["cr"], words["ch"]):
        read = falls[falls > edge]
        if not len(read):
            raise MeasureError("reference edge without a falling edge to read at")
        readings.append([decoded_position(samples, cr, ch)
                         for samples in phase_readings(waves, read[0], vdd)])
    if edges[0] + aperture < ph0[0] or edges[-1] + aperture > ph0[-1]:
        raise MeasureError("reference edges outside the ring's rises")
    phase = 8 * np.interp(edges + aperture, ph0, np.arange(len(ph0)))
    reference = []
    for index in range(len(edges) - 1):
        steps_wrong = {name for name, flags in (("cr", wrong_cr), ("ch", wrong_ch))
                       if flags[index]}
        reference.append(cycle_wrong(readings[index], readings[index + 1],
                                     phase[index + 1] - phase[index], steps_wrong))
    return {"reference": sum(reference), "cr": sum(wrong_cr),
            "ch": sum(wrong_ch), "cd": sum(wrong_cd), "cycles": len(edges) - 1,
            "captures": len(captured) - 1, "frequency": 1 / period}


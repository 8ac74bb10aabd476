# ------------------------------------------------------------------------------------------------
# dither.py
# Reference dither delay steps through the reference buffer
# ------------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure import dco, edges, spice

# ------------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------------

REFERENCE_HZ     = 400e6
PERIOD           = 1 / REFERENCE_HZ
EDGE_TIME        = 20e-12
SOURCE_OHMS      = 50
SOURCE_FARADS    = 20e-15              # pad and wiring at ref_in
FIRST_EDGE       = 0.5e-9
SAMPLERS         = 14
CODES            = 8
TRIMS            = 16
CODE_BITS        = 3
TRIM_BITS        = 4
CODE_RAMP        = 10e-12
LOGIC_DELAY      = 200e-12             # source edge to a code change, as the logic on ref_clk

# Breakpoints hold the step across each reference edge, from the source edge through the
# samplers' decision, where a long step can leave a nan solution. Elsewhere the step may grow to
# MAX_STEP, which keeps the quiet half periods cheap.
RISE_WINDOW      = (130e-12, 2e-12)    # length and breakpoint spacing after a rising source edge
FALL_WINDOW      = (120e-12, 5e-12)    # the same after a falling source edge
MAX_STEP         = 25e-12


class MeasurementError(spice.SimulationError):
    """A run whose reference edges or codes cannot be read."""


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def check_settings(settings):
    """(trim, code) pairs, one a measured edge; raises on a value out of range."""
    settings = [(int(trim), int(code)) for trim, code in settings]
    if not settings:
        raise MeasurementError("no edges to measure")
    for trim, code in settings:
        if not (0 <= trim < TRIMS and 0 <= code < CODES):
            raise MeasurementError(f"trim {trim} or code {code} out of range")
    return settings


def source_edges(count):
    """Mid-points of the rising source edges, the warm-up edge first."""
    return FIRST_EDGE + EDGE_TIME / 2 + PERIOD * np.arange(count + 1)


def level_source(name, levels, vdd):
    """A logic output through the code resistance, holding levels[k] over edge k, the
    warm-up edge taking the first level. Each change follows the edge before it."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        change = FIRST_EDGE + PERIOD * (index - 1) + LOGIC_DELAY
        points += [(change, levels[index - 1]), (change + CODE_RAMP, levels[index])]
    pwl = " ".join(f"{time:.6e} {vdd if level else 0}" for time, level in points)
    return [f"v{name} {name}_logic 0 pwl({pwl})",
            f"r{name} {name}_logic {name} {dco.CODE_RESISTANCE}"]


def step_breakpoints(count):
    """A source whose corners fall across each rising and falling edge's window."""
    points = []
    for start in FIRST_EDGE + PERIOD * np.arange(count + 1):
        for offset, (length, spacing) in ((0.0, RISE_WINDOW), (PERIOD / 2, FALL_WINDOW)):
            ticks = start + offset + spacing * np.arange(int(round(length / spacing)) + 1)
            points += [f"{time:.6e} {index % 2}" for index, time in enumerate(ticks)]
    return [f"vbreak break 0 pwl({' '.join(points)})", "rbreak break 0 1k"]


def deck(header, netlist, vdd, settings):
    """Pad source, dither delay, reference buffer and its samplers, one edge a setting."""
    settings = check_settings(settings)
    levels = [settings[0]] + settings
    count = len(settings)
    stop = FIRST_EDGE + PERIOD * (count + 1)
    width = PERIOD / 2 - EDGE_TIME
    samplers = [f"xsample{k} ref_clk vdd 0 q{k} vdd 0 tdc_saff\n"
                f"cq{k}_w q{k} 0 {{0.15f*cscale*wscale}}" for k in range(SAMPLERS)]
    logic = []
    for bit in range(CODE_BITS):
        logic += level_source(f"d{bit}", [(code >> bit) & 1 for _trim, code in levels], vdd)
    for bit in range(TRIM_BITS):
        logic += level_source(f"t{bit}", [(trim >> bit) & 1 for trim, _code in levels], vdd)
    lines = [
        "* dither delay steps",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* supplies",
        "vsupply vdd 0 {vdd}",
        "vsup_dither sup_dither 0 {vdd}",
        "",
        "* reference through its source impedance",
        f"vclock ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE_TIME:.3e} {EDGE_TIME:.3e} "
        f"{width:.6e} {PERIOD:.6e})",
        f"rclock ref_source ref_in {SOURCE_OHMS}",
        f"cpad ref_in 0 {SOURCE_FARADS:.3e}",
        "",
        "* dither code and trim",
        *logic,
        "",
        "* step control only",
        *step_breakpoints(count),
        "",
        "* reference path",
        "xdither ref_in ref_dither d0 d1 d2 t0 t1 t2 t3 sup_dither 0 dither_delay",
        "xref ref_dither ref_clk vdd 0 ref_buffer",
        "",
        "* samplers and logic clock root",
        *samplers,
        "nroot_p root ref_clk vdd vdd pmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 "
        "psej=5.0e-8 pdej=5.0e-8",
        "nroot_n root ref_clk 0 0 nmos_lvt l=20n nfin=1 asej=5.0e-16 adej=5.0e-16 "
        "psej=5.0e-8 pdej=5.0e-8",
        "",
        "* wire loads",
        *[f"c{net}_w {net} 0 {{0.15f*cscale*wscale}}"
          for net in ("ref_in", "ref_dither", "ref_clk", "root")],
        "",
        ".option method=trap",
        ".control",
        "save v(ref_clk) i(vsup_dither)",
        f"tran {RISE_WINDOW[1]:.3e} {stop:.6e} 0 {MAX_STEP:.3e}",
        "let tran_end = time[length(time) - 1]",
        "print tran_end",
        f"meas tran dither_current avg i(vsup_dither) from={FIRST_EDGE + PERIOD:.6e} "
        f"to={stop:.6e}",
        "wrdata dither.txt v(ref_clk)",
        "echo run_complete",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), stop


# ------------------------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------------------------

def edge_delays(time, ref_clk, vdd, count):
    """Delay from each measured source edge to the ref_clk rise it caused.

    Every period must hold exactly one rise in its first half and one fall in its second. A
    lost falling edge or a glitch on a code change fails the run.
    """
    starts = source_edges(count)
    rises = edges.crossings(time, ref_clk, vdd / 2, rising=True)
    falls = edges.crossings(time, ref_clk, vdd / 2, rising=False)
    found = []
    for index, start in enumerate(starts):
        begin = start - EDGE_TIME / 2
        rise = rises[(rises >= begin) & (rises < begin + PERIOD / 2)]
        fall = falls[(falls >= begin + PERIOD / 2) & (falls < begin + PERIOD)]
        other = np.concatenate([rises, falls])
        inside = other[(other >= begin) & (other < begin + PERIOD)]
        if rise.size != 1 or fall.size != 1 or inside.size != 2:
            raise MeasurementError(f"period {index}: {rise.size} rises and {fall.size} falls "
                                   f"of ref_clk, {inside.size} crossings in all")
        if index:
            found.append(rise[0] - start)
    return np.array(found)


def run_settings(header, netlist, folder, vdd, settings, name):
    """Delays of the measured edges (s) and the dither delay's mean supply power (W)."""
    settings = check_settings(settings)
    text, stop = deck(header, netlist, vdd, settings)
    (Path(folder) / "dither.txt").unlink(missing_ok=True)
    log = spice.run(text, folder, name=name, stop_time=stop)
    current = spice.measures(log, ["dither_current"])["dither_current"]
    data = spice.read_wrdata(Path(folder) / "dither.txt")
    if data.shape[1] < 2:
        raise MeasurementError("dither.txt holds no ref_clk column")
    found = edge_delays(data[:, 0], data[:, 1], vdd, len(settings))
    return found, -current * vdd


def delays(header, netlist, folder, vdd, trim, name=None):
    """Source edge to ref_clk crossing (s) for codes 0 to 7 at one trim."""
    settings = [(trim, code) for code in range(CODES)]
    found, _power = run_settings(header, netlist, folder, vdd, settings, name or f"trim{trim}")
    return found


# ------------------------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------------------------

def step_figures(code_delays, target):
    """Mean step (s), worst step error against target and worst differential error (%)."""
    code_delays = np.asarray(code_delays, dtype=float)
    if code_delays.shape != (CODES,) or not np.all(np.isfinite(code_delays)):
        raise MeasurementError(f"need {CODES} finite delays, one a code")
    if not target > 0:
        raise MeasurementError("target step must be positive")
    steps = np.diff(code_delays)
    mean = (code_delays[-1] - code_delays[0]) / (CODES - 1)
    if not mean > 0:
        raise MeasurementError("the delay does not grow with the code")
    return {
        "step": mean,
        "step_error_pct": float(np.max(np.abs(steps - target)) / target * 100),
        "dnl_pct": float(np.max(np.abs(steps - mean)) / mean * 100),
        "least_step": float(np.min(steps)),
    }


def trim_model(low, high):
    """Mean step as a function of trim, from the means at trim 0 and trim 15.

    The step is inverse to the starved stage's current, which falls by one unit a trim code.
    The inverse of the step is therefore taken as a straight line in the trim.
    """
    if not (low > 0 and high > low):
        raise MeasurementError("the step must grow from trim 0 to trim 15")
    slope = (1 / high - 1 / low) / (TRIMS - 1)
    return lambda trim: 1 / (1 / low + slope * trim)


def predicted_trim(model, target):
    """Trim whose modelled step lies nearest the target, within 0 to 15."""
    steps = np.array([model(trim) for trim in range(TRIMS)])
    return int(np.argmin(np.abs(steps - target)))


def nearest_trim(means, target):
    """Of measured mean steps {trim: step}, the trim nearest the target."""
    if not means:
        raise MeasurementError("no trims measured")
    return min(sorted(means), key=lambda trim: abs(means[trim] - target))


def bracketed(means, trim, target):
    """True when the target lies between the mean of the trim and that of a measured neighbour,
    or beyond the end of the range at that trim."""
    step = means[trim]
    if (trim == 0 and target <= step) or (trim == TRIMS - 1 and target >= step):
        return True
    for neighbour in (trim - 1, trim + 1):
        if neighbour in means and \
                min(step, means[neighbour]) <= target <= max(step, means[neighbour]):
            return True
    return False

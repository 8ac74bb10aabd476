# ------------------------------------------------------------------------------------------------
# system.py
# Deck of the six analog blocks at one code
# ------------------------------------------------------------------------------------------------
from pathlib import Path

from measure import dco, spice

# ------------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------------

TARGET_HZ        = 4.8e9
REFERENCE_HZ     = 400e6
REFERENCE_EDGE   = 20e-12
SOURCE_OHMS      = 50
SOURCE_FARADS    = 20e-15     # pad and wiring at ref_in
FIRST_REFERENCE  = 0.3e-9
RATIO            = 12
MAX_STEP         = 1e-12

# Breakpoints every 5 ps from 20 to 75 ps after each reference source edge so that the step across
# the samplers' decision stays under about 2 ps. A 4.8 ps step that spans the fourteen samplers'
# regeneration can diverge to nan at ff.
SAMPLE_WINDOW    = (20e-12, 75e-12)
SAMPLE_SPACING   = 5e-12
LOGIC_ROOT_LOAD  = 5e-15      # logic clock tree behind the ref_clk bridge
OUTPUT_LOAD      = 20e-15

# Divider cell 0 (two TSPC flops of 12 clock fins) and the output buffer input (4 fins) on clk0,
# the restart and output retime flops (6 and 12 fins) and the other buffer input on clk4.
CLK0_LOAD_FINS   = 14
CLK4_LOAD_FINS   = 11
OUTPUT_GATE_FINS = 2          # first inverter of each output buffer chain

# dither delay codes
DITHER_CODE      = 0          # dither off
DITHER_TRIM      = 8          # trim at reset
DITHER_BITS      = 3
TRIM_BITS        = 4
DITHER_CHANGE    = 0.2e-9     # after each reference source edge, where the logic changes it

# block, instance supply source, figure
BLOCKS = (
    ("dco",          "vsup_dco",  "dco_mw"),
    ("tdc",          "vsup_tdc",  "tdc_mw"),
    ("divider",      "vsup_div",  "divider_mw"),
    ("ref_buffer",   "vsup_ref",  "ref_buffer_mw"),
    ("out_buffer",   "vsup_out",  "out_buffer_mw"),
    ("dither_delay", "vsup_dith", "dither_delay_mw"),
)

TDC_OUTPUTS = ([f"s{k}" for k in range(8)] + [f"cr{k}" for k in range(3)]
               + [f"ch{k}" for k in range(3)] + [f"cd{k}" for k in range(3)])
DITHER_NETS = [f"d{bit}" for bit in range(DITHER_BITS)] + [f"t{bit}" for bit in range(TRIM_BITS)]


class MeasurementError(spice.SimulationError):
    """Codes outside the ranges of the blocks."""


def junctions(fins):
    """Junction geometry of a device, 5.0e-16 m^2 and 5.0e-8 m per fin as in the circuits."""
    area = f"{fins * 5.0e-16:.2e}"
    perimeter = f"{fins * 5.0e-8:.2e}"
    return f"asej={area} adej={area} psej={perimeter} pdej={perimeter}"


# ------------------------------------------------------------------------------------------------
# Deck of the six blocks running together
# ------------------------------------------------------------------------------------------------

def code_lines(band, fine, ratio, dither=DITHER_CODE, trim=DITHER_TRIM):
    """Logic outputs on the code, modulus, restart, dither and trim inputs, each through its own
    resistor. With dither None the dither bits are left to the caller."""
    if not (0 <= band < dco.BANDS and 0 <= fine <= dco.FINE_UNITS and 4 <= ratio <= 31):
        raise MeasurementError(f"band {band}, fine {fine}, ratio {ratio} out of range")
    if not ((dither is None or 0 <= dither < 2 ** DITHER_BITS) and 0 <= trim < 2 ** TRIM_BITS):
        raise MeasurementError(f"dither {dither}, trim {trim} out of range")
    levels = [(f"b{bit}", (band >> bit) & 1) for bit in range(5)]
    levels += [(f"f{unit}", unit < fine) for unit in range(dco.FINE_UNITS)]
    levels += [(f"m{bit}", (ratio >> bit) & 1) for bit in range(6)]
    levels += [("restart", 0)]
    if dither is not None:
        levels += [(f"d{bit}", (dither >> bit) & 1) for bit in range(DITHER_BITS)]
    levels += [(f"t{bit}", (trim >> bit) & 1) for bit in range(TRIM_BITS)]
    lines = ["vlogic_high logic_high 0 {vdd}", "vlogic_low  logic_low  0 0"]
    for net, level in levels:
        source = "logic_high" if level else "logic_low"
        lines.append(f"r{net} {source} {net} {dco.CODE_RESISTANCE}")
    return lines


def toggled_dither_lines(first, period):
    """Dither code from 0 to 7 and back at each reference cycle, every bit changing each time."""
    width = period - REFERENCE_EDGE
    return [f"vdither dither_drive 0 pulse(0 {{vdd}} {first + DITHER_CHANGE:.6e} "
            f"{REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e} {width:.6e} {2 * period:.6e})",
            *[f"rd{bit} dither_drive d{bit} {dco.CODE_RESISTANCE}" for bit in range(DITHER_BITS)]]


def stand_in_lines():
    """Clock loads of the divider's first cell and retime flops and of the output buffer."""
    return [
        "* divider and output buffer stand-ins, gate fins as in their clock inputs",
        f"nload_p0 load_clk0 clk0 sup_load sup_load pmos_lvt l=20n nfin={CLK0_LOAD_FINS} "
        f"{junctions(CLK0_LOAD_FINS)}",
        f"nload_n0 load_clk0 clk0 0 0 nmos_lvt l=20n nfin={CLK0_LOAD_FINS} "
        f"{junctions(CLK0_LOAD_FINS)}",
        f"nload_p4 load_clk4 clk4 sup_load sup_load pmos_lvt l=20n nfin={CLK4_LOAD_FINS} "
        f"{junctions(CLK4_LOAD_FINS)}",
        f"nload_n4 load_clk4 clk4 0 0 nmos_lvt l=20n nfin={CLK4_LOAD_FINS} "
        f"{junctions(CLK4_LOAD_FINS)}",
        "cload_clk0_w load_clk0 0 {0.15f*cscale*wscale}",
        "cload_clk4_w load_clk4 0 {0.15f*cscale*wscale}",
        f"rdiv_clk logic_low div_clk {dco.CODE_RESISTANCE}",
    ]


def output_stand_in_lines():
    """First-stage inverters of the output buffer on clk0 and clk4, the divider kept."""
    fins = OUTPUT_GATE_FINS
    lines = ["* output buffer stand-in, its first stage on each tap"]
    for tap in ("clk0", "clk4"):
        lines += [
            f"nout_p_{tap} out_{tap} {tap} sup_load sup_load pmos_lvt l=20n nfin={fins} "
            f"{junctions(fins)}",
            f"nout_n_{tap} out_{tap} {tap} 0 0 nmos_lvt l=20n nfin={fins} {junctions(fins)}",
            f"cout_{tap}_w out_{tap} 0 {{0.15f*cscale*wscale}}",
        ]
    return lines


def sample_breakpoints(first, period):
    """Sources on their own nets whose corners fall across each reference edge's sampling."""
    lines = []
    start, end = SAMPLE_WINDOW
    count = int(round((end - start) / (4 * SAMPLE_SPACING)))
    for index in range(count):
        delay = first + start + 4 * SAMPLE_SPACING * index
        lines.append(f"vbreak{index} break{index} 0 pulse(0 1 {delay:.6e} {SAMPLE_SPACING:.2e} "
                     f"{SAMPLE_SPACING:.2e} {SAMPLE_SPACING:.2e} {period:.6e})")
        lines.append(f"rbreak{index} break{index} 0 1k")
    return lines


def pwl_lines(name, nets, points):
    """PWL source over (time, value) points, four to a line."""
    pairs = [f"{time:.6e} {value}" for time, value in points]
    lines = [f"{name} {nets} pwl("]
    for index in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[index:index + 4]))
    lines[-1] += ")"
    return lines


def edge_lines(edges, period):
    """Reference source rising at each of edges, high for half of period, and the step-control
    corners after each edge, as two lists of lines."""
    if len(edges) < 1 or any(later - earlier <= period / 2 + 2 * REFERENCE_EDGE
                             for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError("reference edges out of order or closer than their high time")
    width = period / 2 - REFERENCE_EDGE
    points, corners = [(0.0, 0)], [(0.0, 0)]
    start, end = SAMPLE_WINDOW
    count = int(round((end - start) / SAMPLE_SPACING)) + 1
    for edge in edges:
        points += [(edge, 0), (edge + REFERENCE_EDGE, "{vdd}"),
                   (edge + REFERENCE_EDGE + width, "{vdd}"), (edge + 2 * REFERENCE_EDGE + width, 0)]
        corners += [(edge + start + SAMPLE_SPACING * index, index % 2) for index in range(count)]
    return (pwl_lines("vclock", "ref_source 0", points),
            pwl_lines("vbreak0", "break0 0", corners) + ["rbreak0 break0 0 1k"])


def system_deck(header, netlist, vdd, band, fine, stop, saves, measures=(), max_step=MAX_STEP,
                ratio=RATIO, stand_ins=False, title="analog blocks at one code",
                reference_period=None, first_reference=FIRST_REFERENCE, output_stand_in=False,
                reference_edges=None, dither_toggled=False):
    """DCO, TDC, divider, dither delay and both buffers with their loop loads, one supply source
    each. The dither delay sits between ref_in and the reference buffer, as in the top level.

    With stand_ins the divider and the output buffer are left out, and inverters of the same
    gate fins load clk0 and clk4 in their place. With output_stand_in only the output buffer is
    left out, and its first-stage inverters stay on clk0 and clk4. With reference_edges the
    reference rises at those times alone, high for half of reference_period. With dither_toggled
    every dither bit changes after each reference edge, and otherwise the dither is off.
    """
    if dither_toggled and reference_edges is not None:
        raise MeasurementError("a toggled dither needs the periodic reference")
    fine_ports = " ".join(f"f{unit}" for unit in range(dco.FINE_UNITS))
    phases = " ".join(f"ph{k}" for k in range(8))
    period = 1 / REFERENCE_HZ if reference_period is None else reference_period
    width = period / 2 - REFERENCE_EDGE
    outputs = [] if stand_ins or output_stand_in else ["out_p", "out_n"]
    bench_nets = (["ref_in", "ref_delayed", "ref_clk", "clk0", "clk4", "div_clk", "load_div"]
                  + outputs + TDC_OUTPUTS + [f"load_{name}" for name in TDC_OUTPUTS]
                  + DITHER_NETS)

    lines = [
        f"* {title}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        ".subckt bench_inv in out vdd vss",
        f"npinv out in vdd vdd pmos_lvt l=20n nfin=2 {junctions(2)}",
        f"ninv  out in vss vss nmos_lvt l=20n nfin=2 {junctions(2)}",
        ".ends bench_inv",
        "",
        "* supplies",
        "* No supply net may be called vdd. Past the 99th node of an instance line ngspice puts",
        "* the value of the .param of that name in its place.",
    ]
    lines += [f"{source} {source[1:]} 0 {{vdd}}" for _block, source, _figure in BLOCKS]
    lines += [
        "vsup_load sup_load 0 {vdd}",
        "",
        "* reference through its source impedance",
        *([f"vclock ref_source 0 pulse(0 {{vdd}} {first_reference:.6e} {REFERENCE_EDGE:.3e} "
           f"{REFERENCE_EDGE:.3e} {width:.6e} {period:.6e})"]
          if reference_edges is None else edge_lines(reference_edges, period)[0]),
        f"rclock ref_source ref_in {SOURCE_OHMS}",
        f"cpad ref_in 0 {SOURCE_FARADS:.3e}",
        "",
        "* step control only",
        *(sample_breakpoints(first_reference, period)
          if reference_edges is None else edge_lines(reference_edges, period)[1]),
        "",
        "* blocks",
        "xdith ref_in ref_delayed " + " ".join(DITHER_NETS) + " sup_dith 0 dither_delay",
        "xref ref_delayed ref_clk sup_ref 0 ref_buffer",
        f"xdco b0 b1 b2 b3 b4 {fine_ports}",
        f"+ {phases} clk0 clk4 sup_dco 0 dco",
        f"xtdc ref_clk {phases} clk0 clk4 div_clk",
        "+ " + " ".join(TDC_OUTPUTS) + " sup_tdc 0 tdc",
        *(stand_in_lines() if stand_ins else [
            "xdiv clk0 clk4 m0 m1 m2 m3 m4 m5 restart div_clk sup_div 0 divider",
            *(output_stand_in_lines() if output_stand_in else [
                "xout clk0 clk4 out_p out_n sup_out 0 out_buffer"]),
        ]),
        "",
        "* logic inputs",
        *code_lines(band, fine, ratio, dither=None if dither_toggled else DITHER_CODE),
        *(toggled_dither_lines(first_reference, period) if dither_toggled else []),
        "",
        "* loads",
        f"cref_root ref_clk 0 {{{LOGIC_ROOT_LOAD:.3e}*cscale}}",
        "xload_div div_clk load_div sup_load 0 bench_inv",
        *[f"xload_{name} {name} load_{name} sup_load 0 bench_inv" for name in TDC_OUTPUTS],
        *[f"c{net} {net} 0 {{{OUTPUT_LOAD:.3e}*cscale}}" for net in outputs],
        "",
        "* wire loads",
        *[f"c{net}_w {net} 0 {{0.15f*cscale*wscale}}" for net in bench_nets],
        "",
    ]
    presets = " ".join(f"v(ph{k})={vdd if k < 4 else 0:g}" for k in range(8))

    # Start the dither delay as it stands with the reference low and the dither off. From 0 V its
    # output rises before x charges, and ref_clk gave a false edge 7 ps into the run.
    presets += (f" v(xdith.a)={vdd:g} v(xdith.b)=0 v(xdith.x)={vdd:g} v(ref_delayed)=0 "
                + " ".join(f"v(xdith.c{bit})={vdd:g}" for bit in range(DITHER_BITS)))
    lines += [
        f".ic {presets} v(xdco.vr)={vdd:g}",
        ".option method=trap",
        "",
        ".control",
        "save " + " ".join(saves),
        f"tran {max_step:.4e} {stop:.6e} 0 {max_step:.4e} uic",
        "let tran_end = time[length(time) - 1]",
        "print tran_end",
        *measures,
        "echo run_complete",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)

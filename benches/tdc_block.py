#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tdc_block.py
# TDC decisions over a swept reference phase
# ------------------------------------------------------------------------------------------------
"""Sweep the reference edge across a DCO period and count the TDC's wrong decisions."""

import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import spice                       # noqa: E402
from measure.tdc import (               # noqa: E402
    RING_NODE_C as PHASE_NODE_C,
    RING_SOURCE_R as PHASE_SOURCE_R,
    MeasureError,
    aperture,
    check_captures,
    check_counter,
    check_samples,
    crossings,
    sa_offset,
    sa_tau,
)

# ================================================================================================
# Settings
# ================================================================================================

FREQUENCIES      = (4.8e9, 3.6e9)
RATIOS           = {4.8e9: 12, 3.6e9: 9, 5.1e9: 13, 6.0e9: 15, 7.0e9: 17}   # reference near 400 MHz
TOP_FREQUENCY    = {"tt": 6.0e9, "ss": 5.1e9, "ff": 7.0e9}                 # ring band 0
SWEEP_STEPS      = 16                           # reference positions a DCO period
TOP_STEPS        = 4
SETTLE_CYCLES    = 2
REF_SOURCE_R     = 50.0
REF_EDGE         = 20e-12
REF_PIN_C        = 10e-15
TAP_LOAD         = 5e-15                        # divider cell, retime flop, output buffer
TDC_TAP_C        = 1e-15                        # three flop clocks, on the dummy taps only
CLOCK_ROOT       = 5e-15                        # logic clock root on ref_clk
SAMPLER_CLOCK_C  = 0.23e-15                     # one sampler on ref_clk, step through 10 kohm
APERTURE_STEPS   = 128                          # finer reference step for the aperture
APERTURE_CYCLES  = 48
RAMP_SPAN        = 15e-3
RAMP_POINTS      = 61
RESOLUTION_STEPS = (100e-3, 30e-3, 10e-3, 3e-3, 1e-3)

CORNERS = {
    "tt": dict(process="TT", vdd=0.700, temp=25,  cscale=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=125, cscale=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=-40, cscale=0.8),
}

OUTPUTS = [f"s{k}" for k in range(8)] + [f"cr{i}" for i in range(3)] \
    + [f"ch{i}" for i in range(3)] + [f"cd{i}" for i in range(3)]


# ================================================================================================
# Decks
# ================================================================================================

BENCH_CELLS = """
.subckt bench_inv2 in out vdd vss
npinv out in vdd vdd pmos_lvt l=20n nfin=2
ninv out in vss vss nmos_lvt l=20n nfin=2
.ends bench_inv2
.subckt bench_inv4 in out vdd vss
npinv out in vdd vdd pmos_lvt l=20n nfin=4
ninv out in vss vss nmos_lvt l=20n nfin=4
.ends bench_inv4
.subckt bench_inv16 in out vdd vss
npinv out in vdd vdd pmos_lvt l=20n nfin=16
ninv out in vss vss nmos_lvt l=20n nfin=16
.ends bench_inv16
.subckt bench_inv12 in out vdd vss
npinv out in vdd vdd pmos_lvt l=20n nfin=12
ninv out in vss vss nmos_lvt l=20n nfin=12
.ends bench_inv12

* divider stand-in: positive-edge flop, output inverted back to true
.subckt bench_flop d clk q vdd vss
npd  a  d   vdd vdd pmos_lvt l=20n nfin=2
npc1 x  clk a   vdd pmos_lvt l=20n nfin=2
nd   x  d   vss vss nmos_lvt l=20n nfin=1
npc2 y  clk vdd vdd pmos_lvt l=20n nfin=1
ny   y  x   b   vss nmos_lvt l=20n nfin=2
nc2  b  clk vss vss nmos_lvt l=20n nfin=2
npq  qb y   vdd vdd pmos_lvt l=20n nfin=2
nc3  qb clk c   vss nmos_lvt l=20n nfin=2
nq   c  y   vss vss nmos_lvt l=20n nfin=2
xo   qb q   vdd vss bench_inv4
npk  qb q   vdd vdd pmos_lvt l=40n nfin=1
nk   qb q   vss vss nmos_lvt l=40n nfin=1
ca_w  a  vss {0.15f*cscale*wscale}
cx_w  x  vss {0.15f*cscale*wscale}
cy_w  y  vss {0.15f*cscale*wscale}
cb_w  b  vss {0.15f*cscale*wscale}
cqb_w qb vss {0.15f*cscale*wscale}
cc_w  c  vss {0.15f*cscale*wscale}
.ends bench_flop
"""


# The supply ramps up from zero and the runs start with uic, because at ff (-40 C) no operating
# point of the bench converges.
SUPPLY = "vsup vdd 0 pwl(0 0 50p {vdd})"


def header_text(corner):
    """Design header for a hand run, the lines signoff writes."""
    c = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return "\n".join([
        f".include {pdk}/asap7/models/ngspice/7nm_{c['process']}.pm",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param cscale={c['cscale']}",
        f".param rscale={c['cscale']}",
        ".param wscale=1.0",
        "",
    ])


def sweep_deck(header, netlist, frequency, vdd, steps=SWEEP_STEPS):
    """Eight-phase stand-in, reference path, divider flop and the TDC."""
    period = 1.0 / frequency
    ratio = RATIOS[frequency]
    ref_period = (ratio + 1.0 / SWEEP_STEPS) * period
    stop = float(f"{(SETTLE_CYCLES + steps + 0.5) * ref_period:.4e}")
    slope = period / 4
    start = 2 * period

    # T/50 stopped on "Timestep too small" at the first 3.6 GHz reference edge, 1 ps runs through
    step = 1e-12

    lines = [f"* tdc sweep at {frequency / 1e9:.1f} GHz", f".include {header}",
             f".include {netlist}", BENCH_CELLS, SUPPLY, "vgnd vss 0 0", ""]

    # ring stand-in, sine so that the source adds no breakpoints
    # ph0 starts at its trough, because a mid-level clk0 turns the Gray counter into a ring
    # oscillator, which left the ss operating point without a solution.
    for k in range(8):
        lines.append(f"vph{k} src{k} 0 sin({{vdd/2}} {{vdd/2}} {frequency:.6e} 0 0 "
                     f"{-90 - 45 * k})")
        lines.append(f"rph{k} src{k} ph{k} {PHASE_SOURCE_R:.1f}")
        lines.append(f"cph{k} ph{k} vss {{{PHASE_NODE_C:.3e}*cscale}}")

    # tap buffers as in the DCO, each inverting the opposite node
    taps = {0: "clk0", 4: "clk4"}
    for k in range(8):
        tap = taps.get(k, f"tap{k}")
        lines.append(f"xtap{k} ph{(k + 4) % 8} {tap} vdd vss bench_inv16")
        load = TAP_LOAD if k in taps else TAP_LOAD + TDC_TAP_C
        lines.append(f"ctap{k} {tap} vss {{{load:.3e}*cscale}}")

    # reference path
    ref_delay = start + 3 * period + period / (2 * SWEEP_STEPS)
    lines.append(f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
                 f"{ref_period / 2 - REF_EDGE:.6e} {ref_period:.6e})")
    lines.append(f"rref refsrc ref_in {REF_SOURCE_R:.1f}")
    lines.append(f"cref_in ref_in vss {{{REF_PIN_C:.3e}*cscale}}")
    lines.append("xref1 ref_in refb vdd vss bench_inv4")
    lines.append("xref2 refb ref_clk vdd vss bench_inv12")
    lines.append(f"cref ref_clk vss {{{CLOCK_ROOT:.3e}*cscale}}")

    # divider stand-in, its request edge half a period from clk4
    div_delay = start + 2 * period
    div_period = ratio * period
    lines.append(f"vdiv divsrc 0 pulse(0 {{vdd}} {div_delay:.6e} {slope:.6e} {slope:.6e} "
                 f"{4 * period:.6e} {div_period:.6e})")
    lines.append(f"rdiv divsrc divreq {PHASE_SOURCE_R:.1f}")
    lines.append(f"cdiv divreq vss {{{PHASE_NODE_C:.3e}*cscale}}")
    lines.append("xdiv divreq clk4 div_clk vdd vss bench_flop")
    lines.append("xdivload div_clk div_load vdd vss bench_inv2")

    # device under test
    lines.append("xtdc ref_clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 div_clk")
    lines.append("+ " + " ".join(OUTPUTS) + " vdd vss tdc")
    for name in OUTPUTS:
        lines.append(f"xload_{name} {name} load_{name} vdd vss bench_inv2")

    # wire load on every bench net
    nets = ([f"tap{k}" for k in (1, 2, 3, 5, 6, 7)] + ["refb", "div_clk", "div_load"] + OUTPUTS
            + [f"load_{name}" for name in OUTPUTS])
    for net in nets:
        lines.append(f"c{net}_w {net} vss {{0.15f*cscale*wscale}}")

    probes = ([f"ph{k}" for k in range(8)] + ["clk0", "clk4", "ref_clk", "div_clk"] + OUTPUTS
              + [f"xtdc.gc{i}" for i in range(3)] + [f"xtdc.gh{i}" for i in range(3)])
    vectors = " ".join(f"v({p})" for p in probes)
    lines += [
        "", ".option method=trap", f".tran {step / 10:.3e} {stop:.6e} 0 {step:.3e} uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        f"wrdata sweep.dat {vectors}",
        "let tend = time[length(time) - 1]", "echo tran_end = $&tend",
        "echo run_complete", ".endc", ".end", "",
    ]
    return "\n".join(lines), stop, ref_period


def offset_deck(header, netlist, levels):
    """One sampler on DC inputs stepped once a reference cycle."""
    period = 2.5e-9
    points = []
    for index, level in enumerate(levels):
        points.append((index * period + 0.2e-9, level))
        points.append(((index + 1) * period + 0.1e-9, level))
    pwl = " ".join(f"{t:.6e} {v:.6e}" for t, v in points)
    stop = float(f"{len(levels) * period:.4e}")
    lines = [
        "* tdc sampler offset and resolution", f".include {header}", f".include {netlist}",
        BENCH_CELLS, SUPPLY, "vgnd vss 0 0",
        "vcm cm 0 {vdd/2}",
        f"vdiff dm 0 pwl({pwl})",
        "bp inp_src 0 v = v(cm) + v(dm)/2",
        "bn inn_src 0 v = v(cm) - v(dm)/2",
        "rp inp_src inp 500",
        "rn inn_src inn 500",
        "cp inp vss {5f*cscale}",
        "cn inn vss {5f*cscale}",
        f"vref refsrc 0 pulse(0 {{vdd}} {period / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{period / 2 - REF_EDGE:.6e} {period:.6e})",
        "rref refsrc ref_in 50",
        "cref_in ref_in vss {10f*cscale}",
        "xref1 ref_in refb vdd vss bench_inv2",
        "xref2 refb ref_clk vdd vss bench_inv2",
        "xsa ref_clk inp inn q vdd vss tdc_saff",
        "xload q qload vdd vss bench_inv2",
        "crefb_w refb vss {0.15f*cscale*wscale}",
        "cref_w ref_clk vss {0.15f*cscale*wscale}",
        "cq_w q vss {0.15f*cscale*wscale}",
        "cqload_w qload vss {0.15f*cscale*wscale}",
        ".option method=trap", f".tran 0.1p {stop:.6e} 0 1p uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata offset.dat v(ref_clk) v(q) v(dm)",
        "let tend = time[length(time) - 1]", "echo tran_end = $&tend",
        "echo run_complete", ".endc", ".end", "",
    ]
    return "\n".join(lines), stop, period


def aperture_deck(header, netlist, frequency):
    """One sampler on a ring-like pair, its reference edge stepped through the crossing."""
    period = 1.0 / frequency
    ratio = RATIOS[frequency]
    ref_period = (ratio + 1.0 / APERTURE_STEPS) * period
    ref_delay = 4 * period - 3 * period / 8
    stop = float(f"{ref_delay + (APERTURE_CYCLES + 0.5) * ref_period:.4e}")
    lines = [
        "* tdc sampler aperture", f".include {header}", f".include {netlist}",
        BENCH_CELLS, SUPPLY, "vgnd vss 0 0",
        f"vp inp_src 0 sin({{vdd/2}} {{vdd/2}} {frequency:.6e} 0 0 0)",
        f"vn inn_src 0 sin({{vdd/2}} {{vdd/2}} {frequency:.6e} 0 0 180)",
        f"rp inp_src inp {PHASE_SOURCE_R:.1f}",
        f"rn inn_src inn {PHASE_SOURCE_R:.1f}",
        f"cp inp vss {{{PHASE_NODE_C:.3e}*cscale}}",
        f"cn inn vss {{{PHASE_NODE_C:.3e}*cscale}}",
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{ref_period / 2 - REF_EDGE:.6e} {ref_period:.6e})",
        f"rref refsrc ref_in {REF_SOURCE_R:.1f}",
        f"cref_in ref_in vss {{{REF_PIN_C:.3e}*cscale}}",
        "xref1 ref_in refb vdd vss bench_inv4",
        "xref2 refb ref_clk vdd vss bench_inv12",
        f"cref ref_clk vss {{{CLOCK_ROOT + 13 * SAMPLER_CLOCK_C:.3e}*cscale}}",
        "xsa ref_clk inp inn q vdd vss tdc_saff",
        "xload q qload vdd vss bench_inv2",
        "crefb_w refb vss {0.15f*cscale*wscale}",
        "cq_w q vss {0.15f*cscale*wscale}",
        "cqload_w qload vss {0.15f*cscale*wscale}",
        ".option method=trap", f".tran 0.1p {stop:.6e} 0 1p uic",
        ".control", "set wr_singlescale", "set wr_vecnames", "run",
        "wrdata aperture.dat v(ref_clk) v(q) v(inp) v(inn)",
        "let tend = time[length(time) - 1]", "echo tran_end = $&tend",
        "echo run_complete", ".endc", ".end", "",
    ]
    return "\n".join(lines), stop, ref_period


def ramp_levels():
    """Differential input ramped up through the threshold and back down."""
    ramp = list(np.linspace(-RAMP_SPAN, RAMP_SPAN, RAMP_POINTS))
    return ramp + ramp[::-1]


def resolution_levels(up, down):
    """Each step preceded by a large opposite input. It starts from a known decision."""
    levels, offsets = [], []
    for magnitude in RESOLUTION_STEPS:
        levels += [-0.1, up + magnitude, 0.1, down - magnitude]
        offsets += [None, magnitude, None, -magnitude]
    return levels, offsets


# ================================================================================================
# Runs
# ================================================================================================

def load(path):
    """wrdata columns by vector name."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10:
        raise spice.SimulationError(f"{path}: too few points")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def run_sweep(folder, header, netlist, frequency, vdd, steps=SWEEP_STEPS, name="sweep"):
    deck, stop, _ = sweep_deck(header, netlist, frequency, vdd, steps)
    tag = f"{name}_{frequency / 1e9:.1f}".replace(".", "g")
    run_folder = folder / tag
    spice.run(deck, run_folder, name=tag, stop_time=stop)
    return load(run_folder / "sweep.dat")


def judge_sweep(waves, frequency, vdd, sampling):
    period = 1.0 / frequency
    ref_period = (RATIOS[frequency] + 1.0 / SWEEP_STEPS) * period
    samples = check_samples(waves, period, vdd, ref_period, aperture=sampling)
    counter = check_counter(waves, period, vdd)
    captures = check_captures(waves, period, vdd, ref_period, aperture=sampling)
    return samples, counter, captures


def run_offset(folder, header, netlist, vdd):
    run_folder = folder / "offset"
    levels = ramp_levels()
    deck, stop, _ = offset_deck(header, netlist, levels)
    spice.run(deck, run_folder, name="offset", stop_time=stop)
    waves = load(run_folder / "offset.dat")
    edges = crossings(waves["time"], waves["v(ref_clk)"], vdd / 2, rising=True)
    offset, hysteresis = sa_offset(waves, edges[:len(levels)], levels, vdd)

    up, down = offset + hysteresis / 2, offset - hysteresis / 2
    levels, offsets = resolution_levels(up, down)
    deck, stop, _ = offset_deck(header, netlist, levels)
    spice.run(deck, run_folder, name="resolution", stop_time=stop)
    waves = load(run_folder / "offset.dat")
    edges = crossings(waves["time"], waves["v(ref_clk)"], vdd / 2, rising=True)
    tests = [(edge, step) for edge, step in zip(edges, offsets) if step is not None]
    tau, delay = sa_tau(waves, [e for e, _ in tests], [m for _, m in tests], vdd)
    return offset, hysteresis, tau, delay


def run_aperture(folder, header, netlist, frequency, vdd):
    deck, stop, ref_period = aperture_deck(header, netlist, frequency)
    tag = f"aperture_{frequency / 1e9:.1f}".replace(".", "g")
    run_folder = folder / tag
    spice.run(deck, run_folder, name=tag, stop_time=stop)
    waves = load(run_folder / "aperture.dat")
    return aperture(waves, vdd, ref_period)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="hand run with its own header and circuits/tdc.sp")
    args = parser.parse_args()

    if args.corner:
        os.environ["SIGNOFF_CORNER"] = os.environ["SIGNOFF_PROCESS"] = args.corner
        os.environ.setdefault("SIGNOFF_DIR", str(ROOT / "build" / "tdc_block" / args.corner))
        folder = spice.work_dir("tdc_block")
        header = folder / "header.sp"
        header.write_text(header_text(args.corner))
        netlist = (ROOT / "circuits" / "tdc.sp").resolve()
        vdd = CORNERS[args.corner]["vdd"]
    else:
        header, netlist = spice.corner_files()
        folder = spice.work_dir("tdc_block")
        vdd = spice.corner_params()["vdd"]
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    # two runs at once, the big sweeps first
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = {f: pool.submit(run_sweep, folder, header, netlist, f, vdd) for f in FREQUENCIES}
        top = TOP_FREQUENCY.get(spice.corner_params()["process"].lower(), 4.8e9)
        top_job = pool.submit(run_sweep, folder, header, netlist, top, vdd, TOP_STEPS, "top")
        apertures = {f: pool.submit(run_aperture, folder, header, netlist, f, vdd)
                     for f in FREQUENCIES}
        offset_job = pool.submit(run_offset, folder, header, netlist, vdd)

    figures = {}
    wrong = 0
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e9:.1f}".replace(".", "g")
        sampling = apertures[frequency].result()
        samples, counter, captures = judge_sweep(sweeps[frequency].result(), frequency, vdd,
                                                 sampling)
        wrong += samples["wrong"] + counter["wrong"] + captures["wrong"]
        figures[f"wrong_samples_{label}"] = samples["wrong"]
        figures[f"wrong_counts_{label}"] = counter["wrong"] + captures["wrong"]
        figures[f"late_outputs_{label}"] = samples["late"] + captures["late"]
        figures[f"sample_delay_ps_{label}"] = samples["delay"] * 1e12
        figures[f"count_skew_ps_{label}"] = counter["skew_gc"] * 1e12
        figures[f"copy_skew_ps_{label}"] = counter["skew_gh"] * 1e12
        figures[f"worst_wrong_ps_{label}"] = samples["worst_wrong"] * 1e12
        figures[f"aperture_ps_{label}"] = sampling * 1e12
        (folder / f"decisions_{label}.csv").write_text(samples["table"])

    # counter and captures at the ring's top frequency, samples judged with the 4.8 GHz aperture
    samples, counter, captures = judge_sweep(top_job.result(), top, vdd,
                                             apertures[FREQUENCIES[0]].result())
    wrong += samples["wrong"] + counter["wrong"] + captures["wrong"]
    figures["top_ghz"] = top / 1e9
    figures["wrong_top"] = samples["wrong"] + counter["wrong"] + captures["wrong"]
    figures["count_skew_ps_top"] = counter["skew_gc"] * 1e12

    offset, hysteresis, tau, delay = offset_job.result()
    figures["sa_offset_mv"] = round(offset * 1e3, 3)
    figures["sa_hysteresis_mv"] = hysteresis * 1e3
    figures["sa_tau_ps"] = tau * 1e12
    figures["sa_delay_ps_100mv"] = delay * 1e12
    figures["wrong_decisions"] = wrong
    spice.print_figures(figures, "tdc_block")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "cpu_seconds.txt").write_text(f"{cpu.ru_utime + cpu.ru_stime:.1f}\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasureError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(1)

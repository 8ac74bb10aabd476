#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# clock_loads.py
# Tap, reference clock and header loads at one code
# ------------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import dco, edges, loads, spice, system  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------------------------

REFERENCE_CYCLES = 3
SETTLE_S         = 1.0e-9
STEPS_PER_PERIOD = 100
WIRE_FARADS      = 0.15e-15   # wire load of a net at wscale 1
HEADER_FINS      = 2600
HEADER_STEP      = 0.005      # V either side of the drop, small-signal resistance


def sensed(text, old, new):
    if text.count(old) != 1:
        raise spice.SimulationError(f"'{old}' is not once in the deck")
    return text.replace(old, new)


# ------------------------------------------------------------------------------------------------
# Six blocks with the tap and reference clock currents sensed
# ------------------------------------------------------------------------------------------------

def system_loads(header, netlist, vdd, band, fine, folder):
    period = 1 / system.REFERENCE_HZ
    stop = system.FIRST_REFERENCE + REFERENCE_CYCLES * period
    step = 1 / (STEPS_PER_PERIOD * system.TARGET_HZ)
    probes = ["v(clk0)", "i(vsense_clk0)", "v(clk4)", "i(vsense_clk4)", "v(ref_clk)",
              "i(vsense_ref)", "v(xdco.vr)", "i(vsup_dco)"]
    deck = system.system_deck(header, netlist, vdd, band, fine, stop,
                              ["clk0", "clk4", "ref_clk", "xdco.vr", "vsup_dco#branch",
                               "vsense_clk0#branch", "vsense_clk4#branch", "vsense_ref#branch"],
                              ["wrdata loads.txt " + " ".join(probes)], max_step=step,
                              title="clock loads of the six blocks")
    deck = sensed(deck, " clk0 clk4 sup_dco 0 dco", " tap_clk0 tap_clk4 sup_dco 0 dco\n"
                  "vsense_clk0 tap_clk0 clk0 0\nvsense_clk4 tap_clk4 clk4 0")
    deck = sensed(deck, "xref ref_delayed ref_clk sup_ref 0 ref_buffer",
                  "xref ref_delayed buffer_out sup_ref 0 ref_buffer\n"
                  "vsense_ref buffer_out ref_clk 0")
    spice.run(deck, folder, name="system", stop_time=stop)

    data = spice.read_wrdata(folder / "loads.txt")
    time = data[:, 0]
    figures = {}
    for index, net in enumerate(("clk0", "clk4", "ref_clk")):
        rise, fall = loads.switched_load(time, data[:, 4 * index + 1], data[:, 4 * index + 3],
                                         vdd, start=SETTLE_S)
        figures[f"{net}_rise_ff"] = rise * 1e15
        figures[f"{net}_fall_ff"] = fall * 1e15

    # vr and the DCO current over whole clk0 cycles
    rises = edges.crossings(time, data[:, 1], vdd / 2)
    rises = rises[rises >= SETTLE_S]
    inside = (time >= rises[0]) & (time <= rises[-1])
    vr, supply = data[inside, 13], -data[inside, 15]
    figures["vr_mean_v"] = float(np.mean(vr))
    figures["vr_ripple_mv"] = float(np.ptp(vr) * 1e3)
    figures["dco_current_ma"] = float(np.mean(supply) * 1e3)
    figures["frequency_ghz"] = (rises.size - 1) / (rises[-1] - rises[0]) / 1e9
    return figures


# ------------------------------------------------------------------------------------------------
# The DCO bench's tap load inverters
# ------------------------------------------------------------------------------------------------

def bench_tap_load(header, netlist, vdd, band, fine, folder):
    point = dco.plan_point(band, fine, system.TARGET_HZ)
    stop = float(f"{SETTLE_S + 4 / system.TARGET_HZ:.6g}")
    point = point._replace(stop=stop, step=1 / (STEPS_PER_PERIOD * system.TARGET_HZ))
    deck = dco.deck(header, netlist, vdd, [point])
    deck = sensed(deck, " clk0 clk4 vdco 0 dco", " tap_clk0 tap_clk4 vdco 0 dco\n"
                  "vsense_clk0 tap_clk0 clk0 0\nvsense_clk4 tap_clk4 clk4 0")
    deck = sensed(deck, "save ph0 vdco#branch", "save ph0 vdco#branch clk0 clk4 "
                  "vsense_clk0#branch vsense_clk4#branch")
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    deck = sensed(deck, tran, tran + "\nwrdata bench_tap.txt v(clk0) i(vsense_clk0) v(clk4) "
                  "i(vsense_clk4)")
    spice.run(deck, folder, name="bench_tap", stop_time=stop)

    data = spice.read_wrdata(folder / "bench_tap.txt")
    figures = {}
    for index, net in enumerate(("clk0", "clk4")):
        rise, fall = loads.switched_load(data[:, 0], data[:, 4 * index + 1],
                                         data[:, 4 * index + 3], vdd, start=SETTLE_S)
        figures[f"bench_{net}_rise_ff"] = rise * 1e15
        figures[f"bench_{net}_fall_ff"] = fall * 1e15
    return figures


# ------------------------------------------------------------------------------------------------
# Header resistance at the measured drop
# ------------------------------------------------------------------------------------------------

def header_resistance(header, vdd, vr, folder):
    area, perimeter = HEADER_FINS * 5.0e-16, HEADER_FINS * 5.0e-8
    points = [vr - HEADER_STEP, vr, vr + HEADER_STEP]
    lines = ["* header alone at the ring's virtual supply", f".include {Path(header).resolve()}",
             "vsupply supply 0 {vdd}", "vdrain drain 0 0",
             f"nhead drain 0 supply supply pmos_lvt l=20n nfin={HEADER_FINS} asej={area:.3e} "
             f"adej={area:.3e} psej={perimeter:.3e} pdej={perimeter:.3e}", ".control"]
    for index, level in enumerate(points):
        lines += [f"alter vdrain {level:.6f}", "op", f"let head{index} = i(vdrain)",
                  f"print head{index}"]
    lines += ["echo run_complete", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), folder, name="header")
    found = spice.measures(text, [f"head{index}" for index in range(3)])
    low, mid, high = (found[f"head{index}"] for index in range(3))
    if not low > mid > high > 0:
        raise spice.SimulationError(f"header currents {low:g}, {mid:g}, {high:g} A out of order")
    return {"header_ohms": (vdd - vr) / mid,
            "header_small_signal_ohms": 2 * HEADER_STEP / (low - high)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("band", type=int)
    parser.add_argument("fine", type=int)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()

    header, netlist = spice.corner_files()
    vdd = spice.corner_params()["vdd"]
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(folder)

    figures = system_loads(header, netlist, vdd, arguments.band, arguments.fine, folder)
    figures.update(bench_tap_load(header, netlist, vdd, arguments.band, arguments.fine, folder))
    figures.update(header_resistance(header, vdd, figures["vr_mean_v"], folder))
    wire = WIRE_FARADS * spice.corner_params()["wscale"] * 1e15
    for net in ("clk0", "clk4"):
        figures[f"{net}_gates_ff"] = (figures[f"{net}_rise_ff"] + figures[f"{net}_fall_ff"]) / 2 \
            - wire
    figures["samplers_ff"] = ((figures["ref_clk_rise_ff"] + figures["ref_clk_fall_ff"]) / 2
                              - wire - system.LOGIC_ROOT_LOAD * 1e15)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError, ValueError) as failure:
        print(f"clock loads failed: {failure}", file=sys.stderr)
        sys.exit(1)

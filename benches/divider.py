#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# divider.py
# Divider ratio, restart and latency bench
# ------------------------------------------------------------------------------------------------
"""Count DCO periods between divider edges over a ratio sweep and a pseudo-random sequence."""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import edges, spice  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------------------------

TOP_FREQUENCY  = {"tt": 5.8e9, "ss": 5.2e9, "ff": 7.0e9}
DIV_CLK_DELAY  = {"tt": 44e-12, "ss": 64e-12, "ff": 35e-12}   # ideal clk4 edge to div_clk
DESIGN_LATENCY = 1
SEED           = 7
RANDOM_CYCLES  = 64
EDGE           = 15e-12
DATA_EDGE      = 20e-12
EARLY_CHANGE   = 0.0
LATE_CHANGE    = 380e-12     # the driver adds about 20 ps
HOLD_PERIODS   = 12          # restart held this long before each release
CLOCK_LOAD     = 3e-15       # Gray counter and copy flops, output buffer
DIV_LOAD       = 3e-15       # three capture flops and the logic clock root


def ratio_sweep():
    """Every ratio 4 to 31 once, in rising order."""
    return list(range(4, 32)) + [31]


def random_sequence():
    """Ratios 6 to 16 from a fixed seed, opening with the largest jumps."""
    generator = random.Random(SEED)
    return [6, 16, 6, 16] + [generator.randint(6, 16) for _ in range(RANDOM_CYCLES)]


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def corner_key(corner):
    """Corner name for the tables, falling back on the process."""
    for key in (corner["corner"], corner["process"]):
        if key in TOP_FREQUENCY:
            return key
    return "tt"


def schedule(period, vdd, delay):
    """Restart and modulus waveforms, and what each segment should count."""
    segments = []
    restart = [(0.0, vdd)]
    bits = [[(0.0, 0.0)] for _ in range(6)]
    start = HOLD_PERIODS

    def set_bits(time, ratio):
        for index in range(6):
            level = vdd if (ratio >> index) & 1 else 0.0
            if bits[index][-1][1] != level:
                bits[index].append((time, bits[index][-1][1]))
                bits[index].append((time + DATA_EDGE, level))

    for number, ratios in enumerate((ratio_sweep(), random_sequence())):
        # restart held, then released on a clk0 edge, midway between clk4 edges
        asserted = (start - HOLD_PERIODS + 0.3) * period
        release = (start + 0.5) * period
        if number:
            restart.append((asserted, 0.0))
            restart.append((asserted + DATA_EDGE, vdd))
        set_bits(asserted + 2 * period, ratios[0])
        restart.append((release, vdd))
        restart.append((release + DATA_EDGE, 0.0))

        # modulus after each expected div_clk edge, early and late in turn
        edge = (start + 2) * period
        for index, ratio in enumerate(ratios[1:]):
            change = EARLY_CHANGE if index % 2 == 0 else LATE_CHANGE
            set_bits(edge + delay + change, ratio)
            edge += ratios[index] * period
        segments.append({"release": release, "ratios": ratios, "end": edge})
        start = round(edge / period) + HOLD_PERIODS + 3
    return segments, restart, bits, (start - HOLD_PERIODS + 2) * period


def deck(header, netlist, period, vdd, restart, bits, stop):
    step = period / 50
    data = "\n".join(
        f"vm{index} md{index} 0 pwl({pwl([(time, vdd - value) for time, value in bits[index]])})\n"
        f"rm{index} md{index} mi{index} 200\n"
        f"xm{index} mi{index} m{index} vdd 0 bench_inv nfin=1"
        for index in range(6)
    )
    return f"""* divider ratio bench
.include {header}
.include {netlist}

vdd  vdd  0 {vdd}
vdiv vdd_div 0 {vdd}
{edges.tap_clocks(period, vdd, EDGE, CLOCK_LOAD)}

* modulus and restart from logic-sized drivers, inverted
{data}
vr rd 0 pwl({pwl([(time, vdd - value) for time, value in restart])})
rr rd ri 200
xr ri restart vdd 0 bench_inv nfin=1

xdut clk0 clk4 m0 m1 m2 m3 m4 m5 restart div_clk vdd_div 0 divider
xload div_clk div_load vdd 0 bench_inv nfin=2
cdl div_clk 0 {{{DIV_LOAD:.3e}*cscale}}
cdl_w div_load 0 {{0.15f*cscale*wscale}}

.option method=trap
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
let tran_end = time[length(time) - 1]
print tran_end
meas tran idiv avg i(vdiv) from={HOLD_PERIODS * period:.6e} to={stop:.6e}
wrdata waves.txt v(clk0) v(clk4) v(div_clk) v(restart) v(m0) v(m1) v(m2) v(m3) v(m4)
echo run_complete
.endc
.end
"""


def measure(folder, segments, vdd, period):
    data = spice.read_wrdata(folder / "waves.txt")
    if data.shape[1] != 18:
        raise spice.SimulationError("waves.txt does not hold the nine written signals")
    time = data[:, 0]
    clock = edges.crossings(time, data[:, 1], vdd / 2)
    sample = edges.crossings(time, data[:, 3], vdd / 2)
    output = edges.crossings(time, data[:, 5], vdd / 2)
    released = edges.crossings(time, data[:, 7], vdd / 2, rising=False)

    # ratio, lead and latency per segment
    wrong, leads, latencies = 0, [], []
    for segment in segments:
        release = released[released > segment["release"] - period][0]
        marks = output[(output > release) & (output < segment["end"] + period / 2)]
        counts = edges.counts_between(marks, clock)
        ratios = segment["ratios"]
        wrong += edges.wrong_cycles(counts, ratios, DESIGN_LATENCY)
        latencies.append(edges.best_latency(counts, ratios))
        leads.append(edges.restart_lead(release, sample, marks[0]))
    if len(set(leads)) != 1 or len(set(latencies)) != 1:
        wrong += 1

    # modulus changes against the div_clk edge before each
    changes = np.concatenate([
        np.concatenate([edges.crossings(time, data[:, column], vdd / 2, rising=rising)
                        for rising in (True, False)])
        for column in (9, 11, 13, 15, 17)
    ])
    asserted = edges.crossings(time, data[:, 7], vdd / 2, rising=True)
    held = np.zeros(changes.size, dtype=bool)
    for start, end in zip(asserted, released[1:]):
        held |= (changes > start) & (changes < end)
    changes = changes[(changes > released[0]) & ~held]
    before = np.searchsorted(output, changes) - 1
    if np.any(before < 0):
        raise edges.WaveformError("a modulus change precedes the first div_clk edge")
    offsets = changes - output[before]
    return wrong, max(leads), max(latencies), offsets.min(), offsets.max()


def main():
    header, netlist = spice.corner_files()
    corner = spice.corner_params()
    vdd = corner["vdd"]
    key = corner_key(corner)
    period = 1.0 / TOP_FREQUENCY[key]
    folder = spice.work_dir("divider")
    spice.spiceinit(folder)

    segments, restart, bits, stop = schedule(period, vdd, DIV_CLK_DELAY[key])
    text = spice.run(deck(header, netlist, period, vdd, restart, bits, stop), folder,
                     name="divider", stop_time=stop)
    current = spice.measures(text, ["idiv"])["idiv"]
    wrong, lead, latency, earliest, latest = measure(folder, segments, vdd, period)
    spice.print_figures({
        "wrong_counts": wrong,
        "restart_lead_periods": lead,
        "latency_cycles": latency,
        "frequency_ghz": 1e-9 / period,
        "modulus_change_min_ps": earliest * 1e12,
        "modulus_change_max_ps": latest * 1e12,
        "power_mw": -current * vdd * 1e3,
    }, "divider")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, OSError, IndexError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)

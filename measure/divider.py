# ------------------------------------------------------------------------------------------------
# divider.py
# Divider deck on ideal tap clocks and its delay
# ------------------------------------------------------------------------------------------------
import numpy as np

from measure import edges, spice

# ------------------------------------------------------------------------------------------------
# Deck settings
# ------------------------------------------------------------------------------------------------

STEPS_A_PERIOD = 40
EDGE           = 15e-12
DATA_EDGE      = 20e-12
HOLD_PERIODS   = 12          # restart held this long before each release
CLOCK_LOAD     = 3e-15       # Gray counter and copy flops, output buffer
DIV_LOAD       = 3e-15       # three capture flops and the logic clock root

DELAY_HOLD     = 4           # periods of restart before the release, delay runs
DELAY_EDGES    = 4           # div_clk edges judged in a delay run
DELAY_SPREAD   = 1e-12       # largest spread of the delay over those edges


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def sine_tap_clocks(period, vdd, load):
    """The tap clocks of edges.tap_clocks from sine sources crossing half supply where its
    pulses do."""
    pulses = edges.tap_clocks(period, vdd, EDGE, load)
    phase = -360 * (period / 2 + EDGE / 2) / period
    sources = {
        "va": f"va ca 0 sin({vdd / 2:g} {vdd / 2:g} {1 / period:.6e} 0 0 {phase:.4f})",
        "vb": f"vb cb 0 sin({vdd / 2:g} {-vdd / 2:g} {1 / period:.6e} 0 0 {phase:.4f})",
    }
    lines = [sources.get(line.split(" ", 1)[0], line) for line in pulses.splitlines()]
    if sum(line in sources.values() for line in lines) != 2:
        raise spice.SimulationError("tap clock sources not found")
    return "\n".join(lines)


def deck(header, netlist, period, vdd, restart, bits, stop, hold=HOLD_PERIODS,
         steps=STEPS_A_PERIOD, sine=False):
    step = period / steps
    clocks = sine_tap_clocks(period, vdd, CLOCK_LOAD) if sine else \
        edges.tap_clocks(period, vdd, EDGE, CLOCK_LOAD)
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
{clocks}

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
meas tran idiv avg i(vdiv) from={hold * period:.6e} to={stop:.6e}
wrdata waves.txt v(clk0) v(clk4) v(div_clk) v(restart) v(m0) v(m1) v(m2) v(m3) v(m4)
echo run_complete
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# Clock delay
# ------------------------------------------------------------------------------------------------

def steady_stimulus(period, vdd, ratio):
    """Restart held, then released midway between clk4 edges, with one ratio throughout."""
    if not 4 <= ratio <= 31:
        raise spice.SimulationError(f"ratio {ratio} outside 4 to 31")
    release = (DELAY_HOLD + 0.5) * period
    stop = release + (DELAY_EDGES + 1.5) * ratio * period
    restart = [(0.0, vdd), (release, vdd), (release + DATA_EDGE, 0.0)]
    bits = [[(0.0, vdd * ((ratio >> index) & 1)), (stop, vdd * ((ratio >> index) & 1))]
            for index in range(6)]
    return restart, bits, release, stop


def clock_delay(time, clk4, div_clk, release, vdd, ratio):
    """Delay from each launching clk4 rise to its div_clk rise after the release, and the lead
    in whole periods from the clk4 edge that took the release."""
    rises = edges.crossings(time, clk4, vdd / 2)
    outputs = edges.crossings(time, div_clk, vdd / 2)
    outputs = outputs[outputs > release]
    if outputs.size < DELAY_EDGES:
        raise edges.WaveformError(f"{outputs.size} div_clk edges after the release, "
                                  f"{DELAY_EDGES} needed")
    outputs = outputs[:DELAY_EDGES]
    counts = edges.counts_between(outputs, rises)
    if np.any(counts != ratio):
        raise edges.WaveformError(f"divider counted {counts.tolist()} periods, not {ratio}")
    launch = np.searchsorted(rises, outputs) - 1
    if np.any(launch < 0):
        raise edges.WaveformError("div_clk edge before the first clk4 edge")
    delays = outputs - rises[launch]
    if np.ptp(delays) > DELAY_SPREAD:
        raise edges.WaveformError(f"clk4 to div_clk delay spreads {np.ptp(delays) * 1e12:.2f} ps")
    return float(np.mean(delays)), int(edges.restart_lead(release, rises, outputs[0]))


def measure_delay(header, netlist, folder, frequency, vdd, ratio):
    """clk4 to div_clk delay and restart lead of the transistor divider at frequency."""
    period = 1 / frequency
    restart, bits, release, stop = steady_stimulus(period, vdd, ratio)
    spice.run(deck(header, netlist, period, vdd, restart, bits, stop, DELAY_HOLD), folder,
              name="divider_delay", stop_time=stop)
    data = spice.read_wrdata(folder / "waves.txt")
    if data.shape[1] != 18:
        raise spice.SimulationError("waves.txt does not hold the nine written signals")
    return clock_delay(data[:, 0], data[:, 3], data[:, 5], release, vdd, ratio)

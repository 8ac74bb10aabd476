# ------------------------------------------------------------------------------------------------
# dco.py
# DCO frequency points and code search
# ------------------------------------------------------------------------------------------------
import re
from pathlib import Path
from typing import NamedTuple, Optional

from measure import spice

# ------------------------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------------------------

BANDS              = 32
FINE_UNITS         = 128
FINE_MAX           = 128                 # highest fine code, every unit switched in
FINE_MID           = 64
BAND_IN_FINE_CODES = 85                  # fine codes in one band step, about 128 / 1.5
CODE_RESISTANCE    = 200                 # ohm, stands for a logic output
SETTLE_S           = 0.5e-9              # from the preset to the first counted edge, probes
SETTLE_CYCLES      = 1.5                 # the same in guessed periods, planned points
CROSSINGS          = 3                   # crossings counted at each point
PERIOD_SPREAD      = 0.02                # largest period difference within one point
HALF_SPREAD        = 0.05                # the same for half periods, which ring after a preset
GUESS_MARGIN       = 0.92                # lowest frequency planned for, against the guess
SUPPLY_STEP        = 0.01                # V either side of the corner supply
PROBE_FAST         = (1.5e-12, 3.0e9)    # max step and lowest frequency, band 0 fine 0
PROBE_SLOW         = (4.0e-12, 0.8e9)    # the same for band 31 fine 128
RANGE_LOW_HZ       = 3.6e9
RANGE_HIGH_HZ      = 4.8e9
POWER_TARGET_HZ    = 4.8e9

# Trap at 50 steps a cycle reads the frequency about 0.15% low against a 1 ps step.
STEPS_PER_CYCLE    = 50

# Cap the step on slow points too. The tap and load edges stay near 17 ps whatever the ring
# frequency, and a 16 ps step stopped ss -40 C with "timestep too small" at xdco.vr.
MAX_STEP_S         = 4e-12

# outside loads
SA_INPUT           = "nmos_lvt l=20n nfin=2 asej=1.0e-15 adej=1.0e-15 psej=1.0e-07 pdej=1.0e-07"
TAP_LOAD_FINS      = {"clk0": 19, "clk4": 17}   # inverters of 2.2 and 2.0 fF, the gates on each

# Give the load inverter outputs a fanout load. With 1 fF their sub-picosecond edges stop
# trap integration with "timestep too small".
LOAD_OUTPUT        = "20f"


class MeasurementError(spice.SimulationError):
    """A frequency or figure that cannot be taken from what the run printed."""


class Point(NamedTuple):
    """One planned run of the ring; supply None is the corner supply.

    per_cycle 1 counts rising ph0 crossings. With 2 it counts the zero crossings of ph0 - ph4
    from its first rise, which times one period and checks that ph4 rises halfway.
    """
    band:      int
    fine:      int
    step:      float
    stop:      float
    settle:    float = SETTLE_S
    supply:    Optional[float] = None
    per_cycle: int = 1


def periods_counted(per_cycle):
    """Periods from the end of settling to the last counted crossing, at most."""
    return (CROSSINGS + per_cycle - 1) / per_cycle


# ------------------------------------------------------------------------------------------------
# Figures from crossings and band tables
# ------------------------------------------------------------------------------------------------

def frequency(crossings, per_cycle=1):
    """Frequency from per_cycle evenly spaced crossing times a cycle; uneven spacing raises.

    With two a cycle it is the mean of the whole periods that start at each crossing.
    """
    try:
        times = [float(t) for t in crossings]
    except (TypeError, ValueError) as garbled:
        raise MeasurementError(f"crossing times not numbers: {garbled}") from None
    if len(times) < 3:
        raise MeasurementError(f"{len(times)} crossings, at least 3 needed")
    periods = [later - earlier for earlier, later in zip(times, times[1:])]
    if min(periods) <= 0:
        raise MeasurementError("crossings out of order")
    if max(periods) / min(periods) - 1 > (PERIOD_SPREAD if per_cycle == 1 else HALF_SPREAD):
        raise MeasurementError("periods differ within one point, the ring has not settled")
    if per_cycle == 1:
        return (len(times) - 1) / (times[-1] - times[0])
    if per_cycle != 2:
        raise MeasurementError(f"{per_cycle} crossings a cycle, 1 or 2 expected")
    cycles = [later - earlier for earlier, later in zip(times, times[2:])]
    return len(cycles) / sum(cycles)


def band_overlap(fastest, slowest):
    """Least overlap of adjacent bands as a share of the band step, in percent.

    fastest[b] and slowest[b] are band b at fine 0 and at FINE_MAX.
    """
    if len(fastest) != len(slowest) or len(fastest) < 2:
        raise MeasurementError("band tables of unequal or too short length")
    shares = []
    for band in range(len(fastest) - 1):
        step = fastest[band] - fastest[band + 1]
        if step <= 0:
            raise MeasurementError(f"band {band + 1} is not slower than band {band}")
        shares.append(100.0 * (fastest[band + 1] - slowest[band]) / step)
    return min(shares)


def fine_steps(fastest, slowest, low=RANGE_LOW_HZ, high=RANGE_HIGH_HZ):
    """Smallest and largest mean fine step of the bands that reach into low..high."""
    if len(fastest) != len(slowest) or not fastest:
        raise MeasurementError("band tables of unequal or empty length")
    steps = []
    for top, bottom in zip(fastest, slowest):
        if bottom >= top:
            raise MeasurementError("fine code does not slow the band")
        if bottom <= high and top >= low:
            steps.append((top - bottom) / FINE_MAX)
    if not steps:
        raise MeasurementError("no band reaches the operating range")
    return min(steps), max(steps)


def nearest_code(target, fastest, slowest):
    """(band, fine) nearest target, the band chosen by its mid frequency in period."""
    if len(fastest) != len(slowest) or not fastest:
        raise MeasurementError("band tables of unequal or empty length")
    mids = [1 / ((1 / top + 1 / bottom) / 2) for top, bottom in zip(fastest, slowest)]
    band = min(range(len(mids)), key=lambda b: abs(mids[b] - target))
    return band, code_between(target, 0, fastest[band], FINE_MAX, slowest[band])


def supply_slope(runs):
    """Frequency change per volt from two (supply V, frequency Hz) runs, in either order."""
    if len(runs) != 2:
        raise MeasurementError(f"{len(runs)} supply runs, two needed")
    (v_a, f_a), (v_b, f_b) = runs
    if v_a == v_b:
        raise MeasurementError("supply runs at one voltage")
    if min(f_a, f_b) <= 0:
        raise MeasurementError("supply run without a frequency")
    return (f_b - f_a) / (v_b - v_a)


def steepest(slopes):
    """Slope of largest size, sign kept."""
    if not slopes:
        raise MeasurementError("no supply slope")
    return max(slopes, key=abs)


def code_between(target, code_a, freq_a, code_b, freq_b):
    """Fine code for target, interpolated in period between two measured codes."""
    if freq_a == freq_b:
        return code_a
    fraction = (1 / target - 1 / freq_a) / (1 / freq_b - 1 / freq_a)
    code = round(code_a + fraction * (code_b - code_a))
    return min(max(code, 0), FINE_MAX)


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def header_vdd(header):
    """Supply value written in a corner header."""
    text = Path(header).read_text()
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if not found:
        raise MeasurementError(f"{header}: no .param vdd")
    return float(found.group(1))


def code_levels(band, fine, vdd):
    """Source values for one (band, fine) pair."""
    if not (0 <= band < BANDS and 0 <= fine <= FINE_MAX):
        raise MeasurementError(f"code ({band}, {fine}) out of range")
    levels = {f"vb{bit}": vdd * ((band >> bit) & 1) for bit in range(5)}
    levels.update({f"vf{unit}": vdd * (unit < fine) for unit in range(FINE_UNITS)})
    return levels


def deck(header, netlist, vdd, points):
    """One ngspice run over points of (band, fine, max step, stop time)."""
    fine_ports = " ".join(f"f{unit}" for unit in range(FINE_UNITS))
    lines = [
        "* DCO tuning points",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* supplies, the loads have their own",
        "* The DCO supply net must not be called vdd. Past the 99th node of an instance line",
        "* ngspice puts the value of a .param of the same name in its place.",
        "vdco  vdco 0 {vdd}",
        "vload vddl 0 {vdd}",
        "",
        "* DCO",
        f"xdco b0 b1 b2 b3 b4 {fine_ports}",
        "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 vdco 0 dco",
        "",
        "* code drivers",
    ]
    for bit in range(5):
        lines.append(f"vb{bit} db{bit} 0 0")
        lines.append(f"rb{bit} db{bit} b{bit} {CODE_RESISTANCE}")
    for unit in range(FINE_UNITS):
        lines.append(f"vf{unit} df{unit} 0 0")
        lines.append(f"rf{unit} df{unit} f{unit} {CODE_RESISTANCE}")
    lines += ["", "* TDC inputs on the ring nodes, two sampler gates on each"]
    for node in range(8):
        lines.append(f"nsa{node} sa_tail ph{node} sa_tail 0 {SA_INPUT}")
        lines.append(f"nsb{node} sa_tail ph{node} sa_tail 0 {SA_INPUT}")
    lines.append("nsa_tail sa_tail vddl 0 0 nmos_lvt l=20n nfin=16 "
                 "asej=8.0e-15 adej=8.0e-15 psej=8.0e-07 pdej=8.0e-07")
    lines += ["", "* tap loads"]
    for tap, fins in TAP_LOAD_FINS.items():
        junctions = (f"asej={fins * 5e-16:.3g} adej={fins * 5e-16:.3g} "
                     f"psej={fins * 5e-8:.3g} pdej={fins * 5e-8:.3g}")
        lines.append(f"nlp_{tap} out_{tap} {tap} vddl vddl pmos_lvt l=20n nfin={fins} {junctions}")
        lines.append(f"nln_{tap} out_{tap} {tap} 0 0 nmos_lvt l=20n nfin={fins} {junctions}")
        lines.append(f"cout_{tap} out_{tap} 0 {LOAD_OUTPUT}")
        lines.append(f"c{tap}_w {tap} 0 {{0.15f*cscale*wscale}}")

    points = [Point(*point) for point in points]
    saves = "ph0 ph4" if any(point.per_cycle == 2 for point in points) else "ph0"
    presets = " ".join(f"v(ph{node})={vdd if node < 4 else 0}" for node in range(8))
    lines += ["", f".ic {presets} v(xdco.vr)={vdd}", ".option method=trap", "", ".control",
              f"save {saves} vdco#branch"]
    current = {name: 0.0 for name in code_levels(0, 0, vdd)}
    current["vdco"] = vdd
    for index, point in enumerate(points):
        levels = code_levels(point.band, point.fine, vdd)
        levels["vdco"] = vdd if point.supply is None else point.supply
        for name, value in levels.items():
            if value != current[name]:
                lines.append(f"alter {name} {value:g}")
                current[name] = value
        lines.append(f"tran {point.step:.4g} {point.stop:.6g} 0 {point.step:.4g} uic")
        if point.per_cycle == 2:
            lines.append("let ph0_ph4 = v(ph0) - v(ph4)")
        for crossing in range(1, CROSSINGS + 1):
            if point.per_cycle == 2 and crossing % 2 == 0:
                lines.append(f"meas tran p{index}_c{crossing} when ph0_ph4=0 "
                             f"fall={crossing // 2} td=$&p{index}_c1")
            elif point.per_cycle == 2:
                lines.append(f"meas tran p{index}_c{crossing} when ph0_ph4=0 "
                             f"rise={crossing // 2 + 1} td={point.settle:.4g}")
            else:
                lines.append(f"meas tran p{index}_c{crossing} when v(ph0)={vdd / 2:g} "
                             f"rise={crossing} td={point.settle:.4g}")
        lines.append(f"meas tran p{index}_i avg vdco#branch from=$&p{index}_c1 "
                     f"to=$&p{index}_c{CROSSINGS}")
        lines.append(f"let p{index}_end = time[length(time)-1]")
        lines.append(f"print p{index}_end")
        if index == len(points) - 1:
            lines.append(f"let tran_end = p{index}_end")
            lines.append("print tran_end")
        lines.append("destroy all")
    lines += ["echo run_complete", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

def plan_point(band, fine, guess_hz=None, probe=None, supply=None, per_cycle=1,
               probe_settle=SETTLE_S):
    """Max step, stop and settling time for a point whose frequency is about guess_hz."""
    if probe:
        step, floor_hz = probe
        settle = probe_settle
        stop = settle + (periods_counted(per_cycle) + 1) / floor_hz
    else:
        step = min(1 / (STEPS_PER_CYCLE * guess_hz), MAX_STEP_S)
        settle = SETTLE_CYCLES / guess_hz
        stop = settle + periods_counted(per_cycle) / (GUESS_MARGIN * guess_hz)
    return Point(band, fine, float(f"{step:.4g}"), float(f"{stop:.6g}"), float(f"{settle:.4g}"),
                 supply, per_cycle)


def run_points(header, netlist, folder, points, name="points"):
    """Frequency (Hz) and DCO supply power (W) of each planned point."""
    vdd = header_vdd(header)
    text = spice.run(deck(header, netlist, vdd, points), folder, name=name,
                     stop_time=Point(*points[-1]).stop)
    return read_points(text, points, vdd)


def read_points(text, points, vdd):
    """Frequency and power of each point from the printed measures."""
    results = []
    for index, point in enumerate(Point(*point) for point in points):
        band, fine, stop = point.band, point.fine, point.stop
        names = [f"p{index}_c{crossing}" for crossing in range(1, CROSSINGS + 1)]
        values = spice.measures(text, names + [f"p{index}_i", f"p{index}_end"])
        if values[f"p{index}_end"] < stop * (1 - 1e-4):
            raise MeasurementError(f"point {index} ({band}, {fine}) stopped early")
        hertz = frequency([values[n] for n in names], point.per_cycle)
        supply = point.supply
        results.append((hertz, -values[f"p{index}_i"] * (vdd if supply is None else supply)))
    return results


def guesses(codes, anchors):
    """Frequency guesses from two measured (band, fine, Hz) anchors, linear in period."""
    def position(band, fine):
        return band * BAND_IN_FINE_CODES + fine

    (band_a, fine_a, hz_a), (band_b, fine_b, hz_b) = anchors
    slope = (1 / hz_b - 1 / hz_a) / (position(band_b, fine_b) - position(band_a, fine_a))
    return [1 / (1 / hz_a + slope * (position(b, f) - position(band_a, fine_a))) for b, f in codes]


def anchors_for(header, netlist, folder, probes=(PROBE_FAST, PROBE_SLOW), per_cycle=1,
                settle=SETTLE_S):
    """The two ends of the tuning range, measured with the probe step."""
    ends = [(0, 0, probes[0]), (BANDS - 1, FINE_MAX, probes[1])]
    points = [plan_point(b, f, probe=probe, per_cycle=per_cycle, probe_settle=settle)
              for b, f, probe in ends]
    results = run_points(header, netlist, folder, points, name="ends")
    return [(b, f, hz) for (b, f, _probe), (hz, _power) in zip(ends, results)]


def measure(header, netlist, folder, codes, anchors=None, name="points", supplies=None):
    """Frequency in Hz of each (band, fine) pair."""
    return [hz for hz, _power in measure_with_power(header, netlist, folder, codes, anchors, name,
                                                    supplies)]


def measure_with_power(header, netlist, folder, codes, anchors=None, name="points",
                       supplies=None):
    """Frequency in Hz and DCO supply power in W of each (band, fine) pair."""
    codes = [(int(b), int(f)) for b, f in codes]
    if not codes:
        raise MeasurementError("no codes to measure")
    supplies = supplies or [None] * len(codes)
    if len(supplies) != len(codes):
        raise MeasurementError("one supply a code needed")
    if anchors is None:
        anchors = anchors_for(header, netlist, folder)
    points = [plan_point(b, f, g, supply=v)
              for (b, f), g, v in zip(codes, guesses(codes, anchors), supplies)]
    return run_points(header, netlist, folder, points, name)


def supply_slopes(header, netlist, folder, codes, anchors, vdd):
    """Frequency change in Hz/V at each code, between vdd - SUPPLY_STEP and vdd + SUPPLY_STEP."""
    supplies = [vdd - SUPPLY_STEP, vdd + SUPPLY_STEP]
    runs = measure(header, netlist, folder, [code for code in codes for _ in supplies], anchors,
                   "supply", supplies * len(codes))
    return [supply_slope(list(zip(supplies, runs[2 * index:2 * index + 2])))
            for index in range(len(codes))]


def lock_codes(target_hz, header, netlist, folder, anchors=None):
    """(band, fine, fine step in Hz) nearest target_hz, band chosen by its fine-mid frequency."""
    if anchors is None:
        anchors = anchors_for(header, netlist, folder)
    guess_mid = guesses([(b, FINE_MID) for b in range(BANDS)], anchors)
    centre = min(range(BANDS), key=lambda b: abs(guess_mid[b] - target_hz))
    bands = [b for b in (centre - 1, centre, centre + 1) if 0 <= b < BANDS]
    mids = dict(zip(bands, measure(header, netlist, folder, [(b, FINE_MID) for b in bands],
                                   anchors, "mids")))

    # walk on while the nearest band is the outermost one measured
    while True:
        band = min(mids, key=lambda b: abs(mids[b] - target_hz))
        beyond = band + 1 if band == max(mids) else band - 1 if band == min(mids) else None
        if beyond is None or not 0 <= beyond < BANDS or beyond in mids:
            break
        mids[beyond], = measure(header, netlist, folder, [(beyond, FINE_MID)], anchors,
                                f"mid{beyond}")

    fast, slow = measure(header, netlist, folder, [(band, 0), (band, FINE_MAX)], anchors, "band")
    code = code_between(target_hz, 0, fast, FINE_MAX, slow)
    below, above = max(code - 4, 0), min(code + 4, FINE_MAX)
    near_below, near_above = measure(header, netlist, folder, [(band, below), (band, above)],
                                     anchors, "near")
    step = (near_below - near_above) / (above - below)
    code = code_between(target_hz, below, near_below, above, near_above)
    return band, code, step

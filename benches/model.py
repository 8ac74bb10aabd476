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
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import dco, spice  # noqa: E402
from measure.mismatch import mismatch_netlist  # noqa: E402
from model import loop, noise  # noqa: E402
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
KICKS            = 24
KICK_SPACING     = 6                # DCO periods from one kick to the next
KICK_CHARGE      = 10e-15           # about 3% of the node's charge swing
KICK_WIDTH       = 4e-12
KICK_START       = 2.0e-9           # ring settled and bias points taken before this
STEPS_PER_PERIOD = 120
BIAS_POINTS      = 16

# ring spacing with threshold mismatch, 15 mV sigma on every DCO transistor
SEEDS            = range(1, 11)
SPACING_SETTLE   = 1.0e-9
SPACING_PERIODS  = 5

# device noise
NOISE_START_HZ   = 1e3
NOISE_STOP_HZ    = 1e10
NOISE_PER_DECADE = 5
NODE_DEVICES     = ("nmpn", "nmnn", "nlpp", "nlnp")     # every device that drives ph0


class MeasurementError(spice.SimulationError):
    """A run or a figure that cannot feed the model."""


# ------------------------------------------------------------------------------------------------
# DCO tuning around the targets
# ------------------------------------------------------------------------------------------------

def band_for(target_hz, header, netlist, folder, anchors):
    """Band whose fine-mid frequency lies nearest the target, as band search picks it."""
    guess = dco.guesses([(b, dco.FINE_MID) for b in range(dco.BANDS)], anchors)
    centre = min(range(dco.BANDS), key=lambda b: abs(guess[b] - target_hz))
    bands = [b for b in (centre - 1, centre, centre + 1) if 0 <= b < dco.BANDS]
    mids = dict(zip(bands, dco.measure(header, netlist, folder, [(b, dco.FINE_MID) for b in bands],
                                       anchors, f"mids_{target_hz / 1e9:.3f}")))
    while True:
        band = min(mids, key=lambda b: abs(mids[b] - target_hz))
        beyond = band + 1 if band == max(mids) else band - 1 if band == min(mids) else None
        if beyond is None or not 0 <= beyond < dco.BANDS or beyond in mids:
            return band
        mids[beyond], = dco.measure(header, netlist, folder, [(beyond, dco.FINE_MID)], anchors,
                                    f"mid{beyond}")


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

def ring_deck(header, netlist, vdd, band, fine, period, stop, kicks=(), name="kick"):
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
    step = period / STEPS_PER_PERIOD
    lines += ["", ".control", "save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 xdco.vr"]
    for source, value in dco.code_levels(band, fine, vdd).items():
        if value:
            lines.append(f"alter {source} {value:g}")
    lines += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic",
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


def spacing_seeds(header, netlist, vdd, band, fine, period, folder):
    """Node spacing errors (s), one row a mismatch seed, of the DCO alone at fixed codes."""
    text = Path(netlist).read_text()
    stop = SPACING_SETTLE + (SPACING_PERIODS + 1) * period
    rows = []
    for seed in SEEDS:
        run_folder = Path(folder) / f"seed{seed}"
        run_folder.mkdir(parents=True, exist_ok=True)
        mismatched, _values = mismatch_netlist(text, seed, tops=["dco"])
        path = run_folder / "netlist_seed.sp"
        path.write_text(mismatched)
        deck = ring_deck(header, path, vdd, band, fine, period, stop, name="ring")
        spice.run(deck, run_folder, name="ring", stop_time=stop)
        time, nodes = read_ring(run_folder, "ring")
        rows.append(spacing_errors(time, nodes, vdd, SPACING_SETTLE, stop))
    return np.array(rows)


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
    range, so a fine step too large or too small for the register leaves the gain off. The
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


def noise_spectra(offsets, isf, positions, device_hz, device_psd, spacing_s, carrier_hz, gain_g):
    """Output phase PSD by source, in rad^2/Hz."""
    kp, ki = loop.filter_gains()
    passed = np.abs(loop.closed_loop(offsets, kp, ki)) ** 2
    rejected = np.abs(loop.error_transfer(offsets, kp, ki)) ** 2
    codes = np.abs(loop.code_transfer(offsets, kp, ki)) ** 2
    quantisation = noise.white_phase_psd(noise.quantisation_rms(1 / 8), REFERENCE_HZ)
    thresholds = noise.white_phase_psd(float(np.sqrt(np.mean(spacing_s ** 2))) * carrier_hz,
                                       REFERENCE_HZ)
    fine = noise.white_phase_psd(noise.quantisation_rms(1 / gain_g), REFERENCE_HZ)
    return {
        "tdc_quantisation": quantisation * passed,
        "dco":              noise.dco_phase_noise(offsets, isf, positions, device_hz, device_psd) * rejected,
        "spacing":          thresholds * passed,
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

    # DCO around the targets
    anchors = dco.anchors_for(header, netlist, folder)
    bands = [band_for(target, header, netlist, folder, anchors) for target in TARGETS_HZ]

    # neighbours too, because band search and its fallback look at them
    nearby = sorted({b + d for b in bands for d in (-1, 0, 1) if 0 <= b + d < dco.BANDS})
    codes = [(band, fine) for band in nearby for fine in FINE_POINTS]
    measured = dco.measure(header, netlist, folder, codes, anchors, "bands")
    points = [(b, f, hz) for (b, f), hz in zip(codes, measured)]
    by_band = {band: measured[3 * index:3 * index + 3] for index, band in enumerate(nearby)}
    targets = []
    for target, band in zip(TARGETS_HZ, bands):
        frequencies = by_band[band]
        code, step_hz, ratio = band_figures(band, frequencies, target)
        targets.append({"target_hz": target, "band": band, "fine": code, "step_hz": step_hz,
                        "half_step_ratio": ratio, "gain_g": REFERENCE_HZ / step_hz,
                        "frequencies_hz": frequencies})

    params = Parameters.for_corner(corner["corner"]).with_points(points)
    Path(folder, "plant_parameters.json").write_text(params.to_json() + "\n")

    bandwidth, peaking, gain_low, gain_high = loop_figures(targets)
    figures = {"bandwidth_mhz": bandwidth / 1e6, "peaking_db": peaking,
               "gain_low": gain_low, "gain_high": gain_high}
    for target in targets:
        label = f"{target['target_hz'] / 1e9:.2f}".replace(".", "p")
        figures[f"fine_step_{label}_mhz"] = target["step_hz"] / 1e6
        figures[f"gain_g_{label}"] = target["gain_g"]

    # noise at the jitter frequency, typical corner
    if corner["corner"] == "tt":
        figures.update(jitter(header, netlist, vdd, folder, targets[TARGETS_HZ.index(JITTER_HZ)]))

    Path(folder, "targets.json").write_text(json.dumps(targets, indent=1) + "\n")

    figures.update(lock_figures(params, folder))
    spice.print_figures(figures, "model")


def lock_runs():
    """Cold starts spread across the reference period, and relocks from a few words."""
    runs = [("cold", word, word * index / START_PHASES + 0.37)
            for word in COLD_WORDS for index in range(START_PHASES)]
    return runs + [("relock", word, 0.37) for word in RELOCK_WORDS]


def worst_time(times, label):
    """Largest lock time and the number of runs that never locked.

    With any run unlocked there is no worst time, so the row is left without a figure and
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


def jitter(header, netlist, vdd, folder, target):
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
    seeded = spacing_seeds(header, netlist, vdd, target["band"], target["fine"], period, folder)
    spacing = seeded.ravel()
    carrier = 1 / np.mean(np.diff(edges[(edges > KICK_START / 2) & (edges < kicks[0])]))

    bias_positions, values = bias_points(time, nodes, KICK_START / 2, kicks[0] - period, BIAS_POINTS)
    device_hz, device_psd = device_noise(header, netlist, vdd, values, folder)

    offsets = np.geomspace(*OFFSETS_HZ, 400)
    isf = lambda x: noise.isf_value(coefficients, x)  # noqa: E731
    spectra = noise_spectra(offsets, isf, bias_positions, device_hz, device_psd, spacing,
                            carrier, target["gain_g"])
    total = sum(spectra.values())

    rows = ["offset_hz " + " ".join(spectra) + " total"]
    for index, offset in enumerate(offsets):
        rows.append(f"{offset:.6e} " + " ".join(f"{s[index]:.6e}" for s in spectra.values())
                    + f" {total[index]:.6e}")
    Path(folder, "phase_noise.txt").write_text("\n".join(rows) + "\n")
    rows = ["position gamma_per_coulomb"] + [f"{p:.6f} {s:.6e}" for p, s in zip(positions, sensitivities)]
    Path(folder, "isf.txt").write_text("\n".join(rows) + "\n")

    free = noise.dco_phase_noise([1e6, 10e6], isf, bias_positions, device_hz, device_psd)
    figures = {"jitter_ps": noise.jitter_s(offsets, total, carrier, *JITTER_BAND) * 1e12,
               "dco_noise_1mhz_dbc": 10 * np.log10(free[0] / 2),
               "dco_noise_10mhz_dbc": 10 * np.log10(free[1] / 2),
               "isf_rms_per_fc": float(np.sqrt(np.mean(isf(np.linspace(0, 1, 256, endpoint=False)) ** 2))) * 1e-15,
               "isf_mean_per_fc": coefficients[0] * 1e-15,
               "spacing_error_ps": float(np.max(np.abs(spacing))) * 1e12,
               "spacing_rms_ps": float(np.sqrt(np.mean(spacing ** 2))) * 1e12,
               "spacing_nominal_ps": float(np.max(np.abs(nominal))) * 1e12,
               "carrier_ghz": carrier / 1e9}
    for name, spectrum in spectra.items():
        figures[f"jitter_{name}_ps"] = noise.jitter_s(offsets, spectrum, carrier, *JITTER_BAND) * 1e12
    return figures


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

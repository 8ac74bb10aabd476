# ------------------------------------------------------------------------------------------------
# plant.py
# DCO, TDC and divider in time, for the loop logic
# ------------------------------------------------------------------------------------------------
"""Times are in seconds and the DCO phase in periods, with ph0 rising at every integer phase and
ph(k) at k/8 past it. Calls that change the DCO (set_codes, set_vdd) and calls that observe it
(reference_sample, phase, frequency, restart, and the edge that next_divider_edge passes) must
come in non-decreasing time order, and a change dated before the latest observation raises. A
change acts at the time given. The caller adds the code path's delay (params.code_delay_s)
to the clock edge that launched the codes. A divider edge returned by next_divider_edge is a
prediction at the codes known so far. A change of codes or supply before that time moves it,
and pending_divider_edge() gives the edge as it stands.

The TDC outputs follow the transistor TDC (TDC datasheet, sections 1 and 4), as listed below.

| Output | Meaning |
|---|---|
| s[7:0] | bit k is 1 while ph(k) is above ph(k+4) at the sampling instant |
| cr[2:0] | Gray count of ph0 rises, which changes counter_delay_s after each rise |
| ch[2:0] | copy of the count registered on ph4, which changes copy_delay_s after each ph4 rise |
| cd[2:0] | the count as captured at the divider edge |

Every output is a plain int, s as an 8-bit word. The counter starts from a state drawn from the
seed, because the transistor counter has no reset.
"""

import bisect
import dataclasses
import json
import math
import numbers
from pathlib import Path

import numpy as np

# ================================================================================================
# Constants
# ================================================================================================

BANDS             = 32
FINE_UNITS        = 128
PHASES            = 8
GRAY              = (0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100)
MODULUS_MIN       = 4
MODULUS_MAX       = 31
HISTORY           = 64      # DCO segments kept for look-back
DITHER_CODES      = 8
DITHER_TRIMS      = 16
DITHER_TRIM_RESET = 8

# Band tables at fine 0 and fine 128 in GHz
# Band tables begin
# Written by scripts/plant_tables.py from the tuning.txt of these runs; run it again after a
# change to the DCO.
#   tt: signoff sim signoff/adpll.toml dco --corner tt
#   ss: signoff sim signoff/adpll.toml dco --corner ss
#   ff: signoff sim signoff/adpll.toml dco --corner ff
_TABLES = {
    "tt": (
        (7.572, 7.160, 6.751, 6.355, 5.971, 5.600, 5.272, 4.960, 4.668, 4.404, 4.161, 3.941,
         3.738, 3.554, 3.386, 3.233, 3.088, 2.959, 2.839, 2.728, 2.625, 2.530, 2.441, 2.358,
         2.279, 2.207, 2.138, 2.074, 2.013, 1.957, 1.902, 1.851),
        (6.713, 6.343, 5.984, 5.643, 5.317, 5.015, 4.730, 4.468, 4.229, 4.009, 3.806, 3.620,
         3.448, 3.292, 3.147, 3.015, 2.890, 2.777, 2.671, 2.573, 2.481, 2.396, 2.317, 2.242,
         2.171, 2.106, 2.043, 1.985, 1.929, 1.877, 1.827, 1.780),
    ),
    "ss": (
        (5.071, 4.754, 4.437, 4.130, 3.831, 3.556, 3.301, 3.070, 2.858, 2.671, 2.503, 2.353,
         2.218, 2.097, 1.988, 1.890, 1.798, 1.717, 1.642, 1.573, 1.510, 1.452, 1.397, 1.347,
         1.300, 1.256, 1.215, 1.177, 1.141, 1.107, 1.075, 1.045),
        (4.386, 4.105, 3.833, 3.576, 3.333, 3.110, 2.906, 2.722, 2.552, 2.402, 2.265, 2.142,
         2.030, 1.929, 1.836, 1.753, 1.674, 1.604, 1.539, 1.479, 1.422, 1.371, 1.323, 1.278,
         1.235, 1.196, 1.159, 1.124, 1.091, 1.061, 1.031, 1.004),
    ),
    "ff": (
        (10.796, 10.323, 9.852, 9.399, 8.954, 8.535, 8.131, 7.754, 7.389, 7.056, 6.717, 6.435,
         6.169, 5.921, 5.685, 5.459, 5.253, 5.058, 4.876, 4.717, 4.558, 4.411, 4.272, 4.142,
         4.018, 3.902, 3.792, 3.688, 3.589, 3.496, 3.407, 3.322),
        (9.854, 9.421, 8.997, 8.592, 8.199, 7.829, 7.476, 7.147, 6.831, 6.540, 6.266, 6.011,
         5.769, 5.547, 5.338, 5.143, 4.943, 4.788, 4.627, 4.477, 4.335, 4.202, 4.076, 3.957,
         3.844, 3.738, 3.637, 3.542, 3.450, 3.364, 3.282, 3.204),
    ),
}
# Band tables end

# Corner figures: supply, relative supply sensitivity (1/V), and delays in ps. Aperture, counter
# and copy delays are the means of the 3.6 and 4.8 GHz figures of the TDC bench. The clk4 tap
# delay (9 ps) and the retime delay (22 ps) are the tt figures of the DCO and divider runs, and
# 15 ps is the divider's ff retime; the other ss and ff delays are the tt ones scaled by the copy
# delay, which passes through the same tap.
#                    vdd    kv     aperture  counter  copy   clk4   divider
_CORNERS = {
    "tt":          (0.700, 2.00,  11.2,     42.5,    35.5,  9.0,   31.0),
    "ss":          (0.665, 2.44,  16.4,     56.3,    47.3,  12.0,  41.3),
    "ff":          (0.735, 1.69,  8.2,      32.9,    27.0,  6.8,   21.8),
}


class PlantError(ValueError):
    """A call the plant cannot answer: bad codes, garbled parameters or time running backwards."""


# ================================================================================================
# Parameters
# ================================================================================================

@dataclasses.dataclass(frozen=True)
class Parameters:
    """DCO, TDC and divider figures of one corner.

    band_fast_hz[b] and band_slow_hz[b] are band b at fine 0 and at fine 128 (all units on), at
    vdd_nominal. The period is linear in the fine code between them, because every unit adds the
    same capacitance. The fine step in Hz grows as f^2. A supply change dv scales the frequency
    by 1 + supply_sensitivity * dv. spacing_s[k] is the error of ph(k)'s rising crossing against
    k/8 of the period, and sampler_offset_s[k] delays sampler k's rising threshold and advances
    its falling one by that time. Samples and counts that fall within metastable_s of their
    threshold resolve at random from the seed. code_delay_s is the delay from the clock edge
    that launches a code to the DCO's change, which the caller adds, and release_delay_s the delay
    from the edge that releases restart to the release at the divider, which a fit may make
    negative. The reference dither delays the reference edge by d steps of dither_step_periods
    DCO periods at the reset trim of 8, and each trim code above or below it lengthens or
    shortens the step by dither_trim_share of it.
    """

    corner:              str
    vdd_nominal:         float
    band_fast_hz:        tuple
    band_slow_hz:        tuple
    supply_sensitivity:  float
    aperture_s:          float
    counter_delay_s:     float
    copy_delay_s:        float
    clk4_delay_s:        float
    divider_delay_s:     float
    spacing_s:           tuple = (0.0,) * PHASES
    sampler_offset_s:    tuple = (0.0,) * PHASES
    divider_latency:     int   = 1
    restart_lead:        int   = 1
    code_delay_s:        float = 5e-12
    release_delay_s:     float = 0.0
    metastable_s:        float = 0.05e-12
    dither_step_periods: float = 1 / 64
    dither_trim_share:   float = 0.05

    def __post_init__(self):
        for name in ("band_fast_hz", "band_slow_hz"):
            values = _numbers(getattr(self, name), name, BANDS)
            if min(values) <= 0:
                raise PlantError(f"{name} holds a frequency that is not positive")
            object.__setattr__(self, name, values)
        for name in ("spacing_s", "sampler_offset_s"):
            object.__setattr__(self, name, _numbers(getattr(self, name), name, PHASES))
        if any(slow >= fast for fast, slow in zip(self.band_fast_hz, self.band_slow_hz)):
            raise PlantError("fine 128 is not slower than fine 0 in every band")
        for name in ("vdd_nominal", "supply_sensitivity", "aperture_s", "counter_delay_s",
                     "copy_delay_s", "clk4_delay_s", "divider_delay_s", "code_delay_s",
                     "release_delay_s", "metastable_s", "dither_step_periods",
                     "dither_trim_share"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise PlantError(f"{name} = {value!r} is not a number")
        for name in ("divider_latency", "restart_lead"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
                raise PlantError(f"{name} = {value!r} is not a whole count")
        if self.vdd_nominal <= 0 or self.metastable_s < 0 or self.code_delay_s < 0:
            raise PlantError("supply, metastable window and code delay must be positive")
        ends = [1 + self.dither_trim_share * (trim - DITHER_TRIM_RESET)
                for trim in (0, DITHER_TRIMS - 1)]
        if self.dither_step_periods < 0 or min(ends) <= 0:
            raise PlantError("the dither step must stay positive at every trim")

    @classmethod
    def for_corner(cls, corner):
        """Defaults from the landed block benches at corner tt, ss or ff."""
        if corner not in _CORNERS:
            raise PlantError(f"no plant defaults for corner {corner!r}")
        vdd, sensitivity, aperture, counter, copy, clk4, divider = _CORNERS[corner]
        fast, slow = _TABLES[corner]
        return cls(corner=corner, vdd_nominal=vdd,
                   band_fast_hz=tuple(f * 1e9 for f in fast),
                   band_slow_hz=tuple(s * 1e9 for s in slow),
                   supply_sensitivity=sensitivity, aperture_s=aperture * 1e-12,
                   counter_delay_s=counter * 1e-12, copy_delay_s=copy * 1e-12,
                   clk4_delay_s=clk4 * 1e-12, divider_delay_s=divider * 1e-12)

    def with_points(self, points):
        """Parameters refitted to measured DCO points [(band, fine, Hz), ...].

        A band with two or more points takes the line in period through them. A band with one
        point keeps its fine step in period and is shifted to pass through it. Every other band
        is scaled by the mean ratio of the measured bands to their old figures.
        """
        by_band = {}
        for point in points:
            try:
                band, fine, hertz = int(point[0]), int(point[1]), float(point[2])
            except (TypeError, ValueError, IndexError):
                raise PlantError(f"DCO point {point!r} is not (band, fine, Hz)") from None
            if not (0 <= band < BANDS and 0 <= fine <= FINE_UNITS) or not hertz > 0:
                raise PlantError(f"DCO point {point!r} is out of range")
            by_band.setdefault(band, []).append((fine, 1 / hertz))
        if not by_band:
            raise PlantError("no DCO points to fit")

        fast = [1 / f for f in self.band_fast_hz]
        slow = [1 / f for f in self.band_slow_hz]
        ratios = []
        for band, pairs in by_band.items():
            old_fast, old_slow = fast[band], slow[band]
            codes = np.array([fine for fine, _ in pairs], dtype=float)
            periods = np.array([period for _, period in pairs])
            if len(set(codes)) >= 2:
                slope, intercept = np.polyfit(codes, periods, 1)
            else:
                slope = (old_slow - old_fast) / FINE_UNITS
                intercept = float(np.mean(periods - slope * codes))
            fast[band], slow[band] = intercept, intercept + slope * FINE_UNITS
            ratios.append(fast[band] / old_fast)
        scale = float(np.mean(ratios))
        for band in range(BANDS):
            if band not in by_band:
                fast[band] *= scale
                slow[band] *= scale
        return dataclasses.replace(self, band_fast_hz=tuple(1 / p for p in fast),
                                   band_slow_hz=tuple(1 / p for p in slow))

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            fields = json.loads(text)
        except json.JSONDecodeError as garbled:
            raise PlantError(f"plant parameters are not JSON: {garbled}") from None
        if not isinstance(fields, dict):
            raise PlantError("plant parameters are not a JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(fields) - names
        if unknown:
            raise PlantError(f"unknown plant parameters: {', '.join(sorted(unknown))}")
        try:
            return cls(**fields)
        except TypeError as missing:
            raise PlantError(f"plant parameters incomplete: {missing}") from None

    @classmethod
    def load(cls, path):
        return cls.from_json(Path(path).read_text())

    def period(self, band, fine, vdd=None):
        """DCO period in seconds at a band, fine code (0 to 128) and supply."""
        _check_codes(band, fine)
        vdd = self.vdd_nominal if vdd is None else vdd
        fast, slow = 1 / self.band_fast_hz[band], 1 / self.band_slow_hz[band]
        base = fast + (slow - fast) * fine / FINE_UNITS
        scale = 1 + self.supply_sensitivity * (vdd - self.vdd_nominal)
        if scale <= 0:
            raise PlantError(f"supply {vdd} V stops the DCO model")
        return base / scale

    def frequency(self, band, fine, vdd=None):
        return 1 / self.period(band, fine, vdd)

    def dither_delay_s(self, code, trim, frequency_hz):
        """Delay of the reference edge at dither code d and trim t, with the DCO at frequency_hz."""
        for value, count, name in ((code, DITHER_CODES, "dither code"),
                                   (trim, DITHER_TRIMS, "dither trim")):
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) \
                    or not 0 <= value < count:
                raise PlantError(f"{name} {value!r} is not in 0 to {count - 1}")
        if not frequency_hz > 0:
            raise PlantError("the DCO frequency must be positive")
        step = self.dither_step_periods * (1 + self.dither_trim_share * (trim - DITHER_TRIM_RESET))
        return code * step / frequency_hz

    def fine_step_hz(self, band, fine, vdd=None):
        """Frequency drop from fine code fine to fine + 1."""
        if fine >= FINE_UNITS:
            raise PlantError("fine 128 has no step above it")
        return self.frequency(band, fine, vdd) - self.frequency(band, fine + 1, vdd)


def _numbers(values, name, count):
    try:
        values = tuple(float(value) for value in values)
    except (TypeError, ValueError):
        raise PlantError(f"{name} is not a list of numbers") from None
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise PlantError(f"{name} must hold {count} finite numbers")
    return values


def _check_codes(band, fine):
    for value, top, name in ((band, BANDS - 1, "band"), (fine, FINE_UNITS, "fine")):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= top:
            raise PlantError(f"{name} code {value!r} is not in 0 to {top}")


def gray(count):
    """3-bit reflected Gray code of a count."""
    return GRAY[int(count) % 8]


# ================================================================================================
# Plant
# ================================================================================================

class Plant:
    """DCO, TDC and divider of one corner, advanced in time by the logic's events.

    start_phase is the DCO phase in periods at time 0, and seed fixes the counter's power-up
    state and the resolution of metastable samples. The DCO starts at band, fine and vdd given
    here (band 31 and fine 64 at nominal supply unless told), and the divider starts as if
    restart had been released at time 0.
    """

    def __init__(self, params, start_phase=0.0, seed=1, band=BANDS - 1, fine=FINE_UNITS // 2,
                 vdd=None):
        if not isinstance(params, Parameters):
            raise PlantError("params must be a Parameters")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.count_origin = int(self.rng.integers(8))
        self.band, self.fine = band, fine
        self.vdd = params.vdd_nominal if vdd is None else float(vdd)
        frequency = 1 / params.period(band, fine, self.vdd)
        self._times = [0.0]
        self._phases = [float(start_phase)]
        self._frequencies = [frequency]
        self._observed = 0.0
        self._restart_time = 0.0
        self._pending_index = None
        self._interval = None

    # --------------------------------------------------------------------------------------------
    # DCO
    # --------------------------------------------------------------------------------------------

    def set_codes(self, time, band, fine):
        """Band and fine code (0 to 128 units on) from time on."""
        _check_codes(band, fine)
        self.band, self.fine = band, fine
        self._change(time)

    def set_vdd(self, time, vdd):
        """DCO supply from time on, in volts."""
        self.vdd = float(vdd)
        self._change(time)

    def phase(self, time):
        """DCO phase in periods; ph0 rises at every integer."""
        self._observe(time)
        return self._phase_at(time)

    def frequency(self, time):
        self._observe(time)
        return self._frequencies[self._segment(time)]

    def _change(self, time):
        if time < self._observed:
            raise PlantError(f"change at {time:.6e} s is before the last observation "
                             f"at {self._observed:.6e} s")
        frequency = 1 / self.params.period(self.band, self.fine, self.vdd)
        phase = self._phase_at(time)
        if self._times[-1] > time:
            raise PlantError(f"change at {time:.6e} s is before the last change")
        if self._times[-1] == time:
            self._times.pop()
            self._phases.pop()
            self._frequencies.pop()
        self._times.append(time)
        self._phases.append(phase)
        self._frequencies.append(frequency)
        if len(self._times) > HISTORY:
            del self._times[:-HISTORY], self._phases[:-HISTORY], self._frequencies[:-HISTORY]

    def _observe(self, time):
        self._observed = max(self._observed, time)

    def _segment(self, time):
        index = bisect.bisect_right(self._times, time) - 1
        if index < 0:
            if len(self._times) < HISTORY:
                return 0
            raise PlantError(f"time {time:.6e} s is older than the plant keeps")
        return index

    def _phase_at(self, time):
        index = self._segment(time)
        return self._phases[index] + self._frequencies[index] * (time - self._times[index])

    def _time_at(self, phase):
        index = bisect.bisect_right(self._phases, phase) - 1
        if index < 0:
            raise PlantError(f"phase {phase} is older than the plant keeps")
        return self._times[index] + (phase - self._phases[index]) / self._frequencies[index]

    # --------------------------------------------------------------------------------------------
    # TDC
    # --------------------------------------------------------------------------------------------

    def reference_sample(self, time):
        """(s, cr, ch) decided at a rising edge of ref_clk at time."""
        self._observe(time)
        instant = time + self.params.aperture_s
        self._observe(instant)
        phase = self._phase_at(instant)
        frequency = self._frequencies[self._segment(instant)]

        samples = 0
        for node in range(PHASES):
            rise = node / 8 + (self.params.spacing_s[node] + self.params.sampler_offset_s[node]) * frequency
            opposite = (node + 4) % PHASES
            fall = opposite / 8 + (self.params.spacing_s[opposite] - self.params.sampler_offset_s[node]) * frequency
            high = self._inside(phase, rise, fall, frequency)
            samples |= high << node

        count = self._count(instant - self.params.counter_delay_s, 0.0)
        copy = self._count(instant - self.params.copy_delay_s, 0.5)
        return samples, gray(count + self.count_origin), gray(copy + self.count_origin)

    def _inside(self, phase, rise, fall, frequency):
        """1 when phase lies between the rising and falling thresholds, modulo one period."""
        span = (fall - rise) % 1.0
        position = (phase - rise) % 1.0
        window = self.params.metastable_s * frequency
        near = min(position, 1 - position, abs(position - span))
        if near < window:
            return int(self.rng.integers(2))
        return int(position < span)

    def _count(self, time, offset):
        """Rises counted at time, of ph0 (offset 0) or ph4 (offset 0.5)."""
        rises = self._phase_at(time) - offset
        whole = math.floor(rises)
        window = self.params.metastable_s * self._frequencies[self._segment(time)]
        if rises - whole < window:
            return whole - int(self.rng.integers(2))
        if whole + 1 - rises < window:
            return whole + int(self.rng.integers(2))
        return whole

    # --------------------------------------------------------------------------------------------
    # Divider
    # --------------------------------------------------------------------------------------------

    def restart(self, time):
        """Release of restart at time; the divider gives no edge while restart is high.

        An edge returned earlier and not yet reached is dropped. The release is sampled by the
        next clk4 edge, and the first edge comes restart_lead periods after that one.
        """
        self._observe(time)
        self._restart_time = time + self.params.release_delay_s
        self._pending_index = None
        self._interval = None

    def next_divider_edge(self, modulus):
        """Next rising edge of div_clk as (time, cd).

        modulus is the ratio that the logic presents after the latest edge (or after the
        release, for the first edge). With a latency of 1 it sets the interval that starts at
        the returned edge, and the returned edge ends the interval set on the previous call.
        """
        if isinstance(modulus, bool) or not isinstance(modulus, numbers.Integral) \
                or not MODULUS_MIN <= modulus <= MODULUS_MAX:
            raise PlantError(f"modulus {modulus!r} is not in {MODULUS_MIN} to {MODULUS_MAX}")
        if self._pending_index is not None:
            self._observe(self._edge_time(self._pending_index))

        if self._pending_index is None:
            release = self._restart_time - self.params.clk4_delay_s
            first_clk4 = math.ceil(self._phase_at(release) - 0.5)
            self._pending_index = first_clk4 + self.params.restart_lead
            self._interval = [modulus] * self.params.divider_latency
        else:
            self._interval.append(modulus)
            self._pending_index += self._interval.pop(0)
        return self.pending_divider_edge()

    def pending_divider_edge(self):
        """The edge last returned, at the codes known now, as (time, cd)."""
        if self._pending_index is None:
            raise PlantError("no divider edge is pending")
        # The capture lies half a period from any counter change. It never resolves at random.
        time = self._edge_time(self._pending_index)
        count = math.floor(self._phase_at(time - self.params.counter_delay_s))
        return time, gray(count + self.count_origin)

    def _edge_time(self, index):
        return self._time_at(index + 0.5) + self.params.divider_delay_s

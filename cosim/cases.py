# ------------------------------------------------------------------------------------------------
# cases.py
# Logic-bench cases and their verdicts
# ------------------------------------------------------------------------------------------------
import dataclasses

import numpy as np

from cosim import judge
from cosim.harness import (BAND, CLEAR_LOST, CONTROL, DITHER, ENABLE, FEEDFORWARD_OFF, FINE,
                           GAIN, HOLD, MANUAL, RELOCK, REFERENCE_PS, SELFTEST, SELFTEST_START,
                           START, STATUS, HarnessError, signed16)
from cosim.register_map import (BANK_READ, CORRECTION_PAIRS, LEARN, LEARN_ENABLE, LEARNING,
                                MISSED_BIT, MISSED_READ, corrections_of)
from model import spur
from model.plant import DITHER_TRIM_RESET, DITHER_TRIMS, Parameters

REFERENCE_HZ      = 400e6
GAIN_FRACTION     = 8          # G in Q9.3
COLD_LIMIT_US     = 4.0
RELOCK_LIMIT_US   = 1.0
CALIBRATION_RUN   = 1000       # reference cycles in which a failed calibration must show
LOCK_CONFIRM      = 96         # cycles of lock held before an event or the end of a run
SETTLE_CYCLES     = 64
END_MARGIN        = 13         # fine codes from an end for the relock target
CALIBRATION_GAIN  = 10.0       # percent
SELFTEST_WINDOW   = 32
SELFTEST_STEPS    = 16         # result steps in an eighth
HIT_PERIODS       = 2.5
JUMP_WINDOW       = 24         # cycles after a word write searched for a fine-code jump
JUMP_SHARE        = 0.5        # share of the expected feed-forward that counts as a jump
TRIM_WINDOW       = 1024       # cycles of one trim decision in the logic
TRIM_WINDOWS      = 22         # trim decisions a convergence case runs
TRIM_SETTLED      = 6          # last decisions that must stay within a code of the best trim
TRIM_SHARE        = 0.05       # step change a trim code in the plant

LEARN_HALVES      = len(spur.LEARN_CODES)
LEARN_SETTLE      = 56         # cycles from the window's end to the last correction written
LATE_PHASES_S     = (0.0,) * 4 + (5e-12,) * 4
MISSED_OFFSET_S   = 32e-12     # sampler 2's offset that leaves code 2 without width near 4 GHz
WORD_RANGE        = 1024       # D in sixteenths of an eighth, modulo 64 eighths

COLD_WORDS        = (9.0, 10.0, 10.390625, 11.25, 12.0)
COLD_CORNERS      = ("tt", "ss", "ff")
START_PHASES      = 8
DITHER_PHASES     = 4          # start phases of the cold starts with the dither on


def ratio_name(ratio):
    return f"{ratio:.6f}".rstrip("0").rstrip(".")


def cycles_of(microseconds):
    return int(round(microseconds * 1e6 / REFERENCE_PS))


# ================================================================================================
# Presets and figures from the plant
# ================================================================================================

def preset(params, ratio, vdd=None):
    """Band, fine code and G that put the DCO on ratio times the reference.

    The band is the one whose centre (fine 64) lies nearest the target in frequency. The fine
    code is rounded from the line in period, and G is the reference frequency over the fine step
    there, in fine codes per DCO period per reference cycle.
    """
    target = ratio * REFERENCE_HZ
    centres = [params.frequency(band, 64, vdd) for band in range(32)]
    band = int(np.argmin([abs(centre - target) for centre in centres]))
    fast, slow = params.period(band, 0, vdd), params.period(band, 128, vdd)
    code = (1 / target - fast) / (slow - fast) * 128
    if not 0 <= code <= 128:
        raise HarnessError(f"ratio {ratio} lies outside band {band}")
    fine = int(round(code))
    return band, fine, true_gain(params, band, min(fine, 127), vdd)


def true_gain(params, band, fine, vdd=None):
    """Fine codes per DCO period per reference cycle at a code."""
    return REFERENCE_HZ / params.fine_step_hz(band, fine, vdd)


def end_ratio(params, band, fine, vdd=None):
    """Ratio of the lock point END_MARGIN codes from the band's end farther from fine."""
    code = END_MARGIN if fine > 64 else 128 - END_MARGIN
    return params.frequency(band, code, vdd) / REFERENCE_HZ


def closed(loop, name):
    """A record series without the current cycle, whose falling edge has not come yet."""
    return np.asarray(loop.record[name][:-1])


def error_ps(loop):
    period = REFERENCE_PS / closed(loop, "word")
    return closed(loop, "error_periods") * period, closed(loop, "valid").astype(bool)


def locked_for(loop, cycles):
    locked = loop.record["locked"]
    return len(locked) >= cycles and all(locked[-cycles:])


def truly_locked(loop, cycles=LOCK_CONFIRM):
    """The last cycles windows of the plant's true error are all within the lock limit."""
    span = cycles + judge.WINDOW
    if len(loop.record["valid"]) <= span:
        return False
    error = np.asarray(loop.record["error_periods"][-span:-1])
    valid = np.asarray(loop.record["valid"][-span:-1], dtype=bool)
    if not valid.all():
        return False
    period = REFERENCE_PS / loop.word
    means = judge.window_means(error * period, valid)[judge.WINDOW - 1:]
    return bool(np.all(np.abs(means) <= judge.LOCK_LIMIT_PS))


def settled(loop, event, limit):
    """Predicate that ends a run: true lock held with the lock bit set, or the limit passed."""
    def done(run):
        if run.cycle >= event + limit:
            return True
        return (run.cycle > event + 2 * LOCK_CONFIRM and locked_for(run, judge.WINDOW)
                and truly_locked(run))
    return done


# ================================================================================================
# Sequences
# ================================================================================================

def start_loop(loop, case, manual):
    """Word, presets and start; return the cycle whose rising edge takes start."""
    control = ENABLE | RELOCK | (DITHER if case.get("dither") else 0)
    loop.write_word(case["word"])
    if manual:
        band, fine, gain = preset(loop.plant.params, case["word"], loop.plant.vdd)
        trim = case.get("trim", DITHER_TRIM_RESET)
        loop.write(BAND, band)
        loop.write(FINE, fine)
        loop.write(GAIN, int(round(gain * GAIN_FRACTION)) | trim << 12)
        control |= MANUAL
    loop.write(CONTROL, control)
    loop.write(CONTROL, control | START)
    return loop.cycle + len(loop.writes)


def acquire(loop, case, manual):
    """Start and wait for the logic's lock bit; return the start cycle."""
    start = start_loop(loop, case, manual)
    limit = cycles_of(COLD_LIMIT_US) + 2 * LOCK_CONFIRM
    yield (lambda run: locked_for(run, LOCK_CONFIRM), limit, "no lock bit before the event")
    return start


def lock_figures(loop, start):
    """Lock time from cycle start in us, and the false-lock count from cycle start on."""
    error, valid = error_ps(loop)
    index = judge.lock_index(error, valid, start)
    locked = closed(loop, "locked").astype(bool)
    false = judge.false_lock_cycles(locked, error, valid, start)
    if index is None:
        return None, false
    time = loop.record["time_ps"]
    return (time[index] - time[start]) / 1e6, false


def lock_verdict(result, lock_us, false, limit_us, false_counts=True):
    """Lock time against its limit; false lock counts where the case asks for none."""
    result["figure"] = np.nan if lock_us is None else lock_us
    result["unit"] = "us"
    result["false_lock_cycles"] = false
    misses = []
    if lock_us is None:
        misses.append("no true lock")
    elif lock_us > limit_us:
        misses.append(f"lock after {lock_us:.3f} us")
    if false and false_counts:
        misses.append(f"{false} false-lock cycles")
    result["passed"] = not misses
    result["detail"] = "; ".join(misses)


# ================================================================================================
# Scenarios
# ================================================================================================

def cold_start(loop, case, result):
    limit = cycles_of(COLD_LIMIT_US) + 2 * LOCK_CONFIRM
    start = start_loop(loop, case, case.get("manual", False))
    yield (settled(loop, start, limit), limit + 8)
    loop.read(GAIN)
    yield 2
    lock_us, false = lock_figures(loop, start)
    lock_verdict(result, lock_us, false, COLD_LIMIT_US)
    result["gain_error_pct"] = gain_error(loop)
    if not loop.record["locked"][-1]:
        result["passed"] = False
        result["detail"] = "; ".join(filter(None, [result["detail"], "lock bit low at the end"]))


def gain_error(loop):
    """Error of the logic's G against the plant's at the last fine code, in percent."""
    value = loop.reads.get(GAIN)
    if value is None:
        return np.nan
    fine = min(loop.record["fine"][-1], 127)
    band = loop.record["band"][-1]
    gain = (value & 0xFFF) / GAIN_FRACTION
    return judge.gain_error_pct(gain, true_gain(loop.plant.params, band, fine, loop.plant.vdd))


def word_step(loop, case, result):
    """Lock, then the largest step within the band with the codes held."""
    yield from acquire(loop, case, case.get("manual", False))
    band, fine = loop.record["band"][-1], loop.record["fine"][-1]
    target = end_ratio(loop.plant.params, band, fine, loop.plant.vdd)
    loop.write_word(target)
    step = loop.cycle + len(loop.writes)
    limit = cycles_of(COLD_LIMIT_US)
    yield (settled(loop, step, limit), limit + 8)
    lock_us, false = lock_figures(loop, step)
    lock_verdict(result, lock_us, false, RELOCK_LIMIT_US, false_counts=False)
    result["step_ratio"] = target - case["word"]


def outside(loop, case, result):
    """Calibration towards a frequency that no band reaches."""
    start = start_loop(loop, case, False)
    yield CALIBRATION_RUN
    record = loop.record
    misses = []
    if not loop.failed:
        misses.append("calibration failed not set")
    if record["band"][-1] != 31:
        misses.append(f"band {record['band'][-1]}, not 31")
    if any(record["locked"][start:]):
        misses.append("lock asserted")
    result.update(passed=not misses, figure=float(record["band"][-1]), unit="band",
                  detail="; ".join(misses))


def phase_hit(loop, case, result):
    """A hit of 2.5 periods in lock: loss of lock, then automatic relock."""
    yield from acquire(loop, case, True)
    loop.write(STATUS, CLEAR_LOST)
    yield 2
    if loop.lost:
        raise HarnessError("lost lock did not clear")
    loop.phase_hit(HIT_PERIODS)
    hit = loop.cycle + 1
    limit = cycles_of(COLD_LIMIT_US)
    yield (settled(loop, hit + LOCK_CONFIRM, limit), limit + LOCK_CONFIRM + 8)
    record = loop.record
    lock_us, false = lock_figures(loop, hit)
    lock_verdict(result, lock_us, false, COLD_LIMIT_US)
    misses = [result["detail"]] if result["detail"] else []
    if not any(record["lost"][hit:]):
        misses.append("lost lock not set")
    if all(record["locked"][hit:]):
        misses.append("lock bit never fell")
    if not record["locked"][-1]:
        misses.append("no relock by the logic")
    result.update(passed=not misses, detail="; ".join(misses))


def supply_ramp(loop, case, result):
    """Supply from 0.735 to 0.665 V in lock, which the fine range cannot cover alone."""
    high, low = case["vdd_range"]
    loop.plant.set_vdd(0.0, high)

    # Calibration measures the band step that tracking needs. This case starts cold.
    yield from acquire(loop, case, False)
    loop.write(STATUS, CLEAR_LOST)
    yield 2
    ramp = cycles_of(case["ramp_us"])
    first = loop.cycle + 1
    band = loop.record["band"][-1]
    for step in range(1, ramp + 1):
        loop.set_vdd(high + (low - high) * step / ramp)
        yield 1
    end = loop.cycle
    yield (lambda run: run.cycle > end + SETTLE_CYCLES and truly_locked(run)
           or run.cycle > end + cycles_of(RELOCK_LIMIT_US), cycles_of(RELOCK_LIMIT_US) + 8)
    record = loop.record
    error, valid = error_ps(loop)
    misses = []
    bands = set(record["band"][first:])
    if bands == {band}:
        misses.append("no band step")
    if any(record["lost"][first:]):
        misses.append("lost lock set")
    if not all(record["locked"][first:]):
        misses.append("lock bit fell")
    worst = judge.excursion_periods(closed(loop, "error_periods"), valid, first)
    if worst > judge.SLIP_PERIODS:
        misses.append(f"excursion {worst:.2f} periods")
    means = judge.window_means(error, valid)
    if not abs(means[-1]) <= judge.LOCK_LIMIT_PS:
        misses.append(f"final mean {means[-1]:.1f} ps")
    result.update(passed=not misses, figure=worst, unit="periods", detail="; ".join(misses),
                  band_steps=len(bands) - 1)


def selftest_fault(loop, case, result):
    """A divider that divides by 12 when told 11, one time in four, after lock."""
    yield from acquire(loop, case, True)
    loop.divider_fault = ElevenAsTwelve()
    yield SETTLE_CYCLES
    loop.write(CONTROL, ENABLE | RELOCK | MANUAL | SELFTEST_START)
    first = loop.cycle + len(loop.writes)
    yield (lambda run: run.busy, 8, "self-test never busy")
    yield (lambda run: not run.busy, SELFTEST_WINDOW + 16, "self-test still busy")
    loop.read(SELFTEST)
    yield 8
    value = loop.reads.get(SELFTEST)
    if value is None:
        raise HarnessError("self-test register never read")
    reported = signed16(value) / SELFTEST_STEPS
    truth = judge.selftest_truth(loop.record["phase"], loop.word, SELFTEST_WINDOW, first - 2,
                                 first + 4)
    closest = float(truth[np.argmin(np.abs(truth - reported))])
    misses = []
    if abs(reported - closest) > 1:
        misses.append(f"reported {reported}, plant {closest:.2f} eighths")
    if abs(closest) < SELFTEST_WINDOW:
        misses.append(f"fault moved the count by only {closest:.1f} eighths")
    result.update(passed=not misses, figure=float(reported), unit="eighths",
                  detail="; ".join(misses), plant_eighths=closest,
                  swallowed=loop.divider_fault.swallowed)


class ElevenAsTwelve:
    """Divider fault: every fourth modulus of 11 divides by 12."""

    def __init__(self):
        self.elevens = 0
        self.swallowed = 0

    def __call__(self, modulus):
        if modulus != 11:
            return modulus
        self.elevens += 1
        if self.elevens % 4:
            return modulus
        self.swallowed += 1
        return 12


def late_divider(loop, case, result):
    """div_clk into the logic late by a fraction of a period. Counts straddle the edge."""
    limit = cycles_of(COLD_LIMIT_US) + 2 * LOCK_CONFIRM
    start = start_loop(loop, case, False)
    yield (settled(loop, start, limit), limit + 8)
    loop.read(GAIN)
    yield 2
    error = gain_error(loop)
    misses = []
    if loop.failed:
        misses.append("calibration failed")
    if not abs(error) <= CALIBRATION_GAIN:
        misses.append(f"G off by {error:.1f}%")
    result.update(passed=not misses, figure=error, unit="%", detail="; ".join(misses))


def word_sequence(loop, case, result):
    """Lock at one word, then the case's writes; relock with no excursion past 2 periods."""
    yield from acquire(loop, case, True)
    control = ENABLE | RELOCK | MANUAL
    event = loop.cycle + 1
    for action in case["actions"]:
        kind = action[0]
        if kind == "word":
            loop.write_word(action[1])
        elif kind == "start":
            loop.write(CONTROL, control | START)
        elif kind == "hold":
            loop.write(CONTROL, control | (HOLD if action[1] else 0))
        elif kind == "wait":
            yield action[1]
        else:
            raise HarnessError(f"unknown action {kind}")
    limit = cycles_of(COLD_LIMIT_US)
    yield (settled(loop, event, limit), limit + 8)
    error, valid = error_ps(loop)
    worst = judge.excursion_periods(closed(loop, "error_periods"), valid, event)
    lock_us, false = lock_figures(loop, event)
    misses = []
    if lock_us is None:
        misses.append("no true relock")
    if worst > judge.SLIP_PERIODS:
        misses.append(f"excursion {worst:.2f} periods")
    result.update(passed=not misses, figure=worst, unit="periods", detail="; ".join(misses),
                  relock_us=np.nan if lock_us is None else lock_us, false_lock_cycles=false)


def feedforward_jump(loop, case, result):
    """A word step with control bit 8 as the case sets it; the fine code jumps only with it clear."""
    yield from acquire(loop, case, True)
    control = ENABLE | RELOCK | MANUAL | (FEEDFORWARD_OFF if case["feedforward_off"] else 0)
    loop.write(CONTROL, control)
    yield 4
    band, fine = loop.record["band"][-1], loop.record["fine"][-1]
    gain = true_gain(loop.plant.params, band, min(fine, 127), loop.plant.vdd)
    expected = abs(case["step_word"] - case["word"]) * gain
    loop.write_word(case["step_word"])
    event = loop.cycle + 1
    limit = cycles_of(COLD_LIMIT_US)
    yield (settled(loop, event, limit), limit + 8)
    codes = np.asarray(loop.record["fine"][event:event + JUMP_WINDOW], dtype=float)
    jump = float(np.max(np.abs(np.diff(codes))))
    lock_us, _ = lock_figures(loop, event)
    misses = []
    if case["feedforward_off"] and jump > JUMP_SHARE * expected:
        misses.append(f"code jumped {jump:.0f} of {expected:.1f} codes with feed-forward off")
    if not case["feedforward_off"] and jump < JUMP_SHARE * expected:
        misses.append(f"code jumped only {jump:.0f} of {expected:.1f} codes")
    if lock_us is None:
        misses.append("no true relock")
    result.update(passed=not misses, figure=jump, unit="codes", detail="; ".join(misses),
                  expected_codes=expected, relock_us=np.nan if lock_us is None else lock_us)


def best_trim(params):
    """Trim code whose dither step lies nearest an eighth of a TDC code."""
    eighth = 1 / 64
    steps = [params.dither_delay_s(1, trim, 1.0) for trim in range(DITHER_TRIMS)]
    return int(np.argmin([abs(step - eighth) for step in steps]))


def dither_trim(loop, case, result):
    """Dither on from a trim at one end; the learnt trim must reach the best code and stay."""
    yield from acquire(loop, case, True)
    best = best_trim(loop.plant.params)
    trims = []
    for _ in range(TRIM_WINDOWS):
        yield TRIM_WINDOW
        loop.read(GAIN)
        yield 2
        value = loop.reads.pop(GAIN, None)
        if value is None:
            raise HarnessError("gain register never read")
        trims.append(value >> 12)
    settled_trims = trims[-TRIM_SETTLED:]
    worst = max(abs(trim - best) for trim in settled_trims)
    error_pct = 100 * (loop.plant.params.dither_delay_s(1, trims[-1], 1.0) * 64 - 1)
    misses = []
    if worst > 1:
        misses.append(f"trims {settled_trims} against the best {best}")
    if any(abs(later - earlier) > 1 for earlier, later in zip(trims, trims[1:])):
        misses.append("trim moved by more than a code in one read")
    if not truly_locked(loop):
        misses.append("not locked at the end")
    result.update(passed=not misses, figure=error_pct, unit="%", detail="; ".join(misses),
                  trims=trims, best_trim=best)


# ================================================================================================
# Code-width learning
# ================================================================================================

def half_windows(record):
    """Counted cycles of each learning half, each checked to be one run of the half's length."""
    window = np.asarray(record["window"], dtype=bool)
    half = np.asarray(record["half"])
    halves = []
    for index in range(LEARN_HALVES):
        cycles = np.flatnonzero(window & (half == index))
        if cycles.size != spur.LEARN_CYCLES or cycles[-1] - cycles[0] != spur.LEARN_CYCLES - 1:
            raise HarnessError(f"half {index} counted {cycles.size} samples, not "
                               f"{spur.LEARN_CYCLES} in a row")
        halves.append(cycles)
    return halves


def wrapped(word):
    return (word + WORD_RANGE // 2) % WORD_RANGE - WORD_RANGE // 2


def word_misses(loop, corrections, first):
    """Cycles where D differs from the model's decode plus the correction of its code.

    Cycles before first are held to the decode alone, because no correction is written yet.
    """
    record = loop.record
    misses = 0
    for cycle, (word, model, code) in enumerate(zip(record["d"], record["d_model"],
                                                     record["code"])):
        if np.isnan(word) or first is not None and first <= cycle < first + LEARN_SETTLE:
            continue
        added = corrections[code] if first is not None and cycle >= first else 0
        misses += int(word) != wrapped(int(model) + added)
    return misses


def code_widths(loop, case, result):
    """Cold start with the learning window, against the model's corrections bit for bit."""
    learn = case.get("learn", True)
    if not learn:
        loop.write(LEARN, 0)
    limit = cycles_of(COLD_LIMIT_US) + 2 * LOCK_CONFIRM
    start = start_loop(loop, case, False)
    if case.get("lock", True):
        yield (settled(loop, start, limit), limit + 8)
    else:
        yield (lambda run: run.cycle > start + 8 and run.state not in (LEARNING,)
               and any(state == LEARNING for state in run.record["state"][start:])
               or run.cycle > start + limit, limit + 8)
        yield LOCK_CONFIRM
    for address in (LEARN, *CORRECTION_PAIRS):
        loop.read(address)
    yield len(CORRECTION_PAIRS) + 3

    record = loop.record
    codes = np.asarray(record["code"])
    learnt = corrections_of(loop.reads)
    missed_status = bool(loop.bit(MISSED_BIT))
    missed_read = bool(loop.reads[LEARN] & MISSED_READ)
    bank_read = int(bool(loop.reads[LEARN] & BANK_READ))
    misses, banks, bank = [], [], None
    if learn:
        halves = half_windows(record)
        banks = [spur.code_counts(codes[cycles]) for cycles in halves]
        bank, expected, missed = spur.learnt_corrections(banks)
        expected = list(expected)
        if learnt != expected:
            misses.append(f"corrections {learnt}, model {expected}")
        if bank_read != bank:
            misses.append(f"bank {bank_read} read, model chose {bank}")
        if not missed and not any(expected):
            misses.append("model corrections all zero, so the case cannot tell")
        if missed_status != missed or missed_read != missed:
            misses.append(f"missed status {missed_status} and read {missed_read}, banks {banks}")
        if case.get("expect_missed", False) != missed:
            misses.append(f"banks {banks}")
        if "expect_bank" in case and case["expect_bank"] != bank:
            misses.append(f"model chose bank {bank}, the case needs {case['expect_bank']}")
        span = range(halves[0][0], halves[-1][-1] + 1)
        if any(record["dither"][cycle] for cycle in span):
            misses.append("dither moved in the learning window")
        first = int(halves[-1][-1]) + 1
    else:
        expected = [0] * 8
        if any(record["window"]) or LEARNING in record["state"]:
            misses.append("learning ran while disabled")
        if any(learnt) or missed_status:
            misses.append(f"corrections {learnt} with learning off")
        first = None
    word_errors = word_misses(loop, learnt, first)
    if word_errors:
        misses.append(f"D off the decode and correction in {word_errors} cycles")

    figure, unit = float(sum(abs(value) for value in learnt)), "sixteenths"
    if case.get("lock", True):
        lock_us, false = lock_figures(loop, start)
        lock_verdict(result, lock_us, false, COLD_LIMIT_US)
        if result["detail"]:
            misses.append(result["detail"])
        figure, unit = result["figure"], "us"
    result.update(passed=not misses, figure=figure, unit=unit, detail="; ".join(misses),
                  counts=[list(counts) for counts in banks], bank=bank, corrections=learnt,
                  model=expected,
                  word_cycles=sum(not np.isnan(word) for word in record["d"]))


SCENARIOS = {
    "cold_start":     cold_start,
    "word_step":      word_step,
    "outside":        outside,
    "phase_hit":      phase_hit,
    "supply_ramp":    supply_ramp,
    "selftest_fault": selftest_fault,
    "late_divider":   late_divider,
    "word_sequence":  word_sequence,
    "feedforward":    feedforward_jump,
    "dither_trim":    dither_trim,
    "code_widths":    code_widths,
}


# ================================================================================================
# Case table
# ================================================================================================

def cold_start_cases(corners=COLD_CORNERS, words=COLD_WORDS, phases=START_PHASES,
                     dither=False):
    """Cold starts over corners, words and start phases spread across the reference period."""
    cases = []
    prefix = "cold_dither" if dither else "cold"
    for corner in corners:
        for word in words:
            for index in range(phases):
                cases.append(dict(name=f"{prefix}_{corner}_{ratio_name(word)}_p{index}",
                                  kind="cold_start", corner=corner, word=word, dither=dither,
                                  start_phase=word * index / phases + 0.37, seed=index + 1))
    return cases


def dither_plant(corner, share):
    """Corner plant whose dither step at the reset trim is off by share of an eighth of a code."""
    params = Parameters.for_corner(corner)
    params = dataclasses.replace(params, dither_step_periods=(1 + share) / 64,
                                 dither_trim_share=TRIM_SHARE)
    return params.to_json()


def dither_trim_cases():
    """Trim learning from either end on plants whose step is 20% short and 20% long."""
    cases = []
    for label, share in (("short", -0.2), ("long", 0.2)):
        for trim in (0, DITHER_TRIMS - 1):
            cases.append(dict(name=f"dither_trim_{label}_{trim}", kind="dither_trim",
                              corner="tt", word=10.390625, start_phase=0.37, seed=1,
                              dither=True, trim=trim, params=dither_plant("tt", share)))
    return cases


def threshold_plant(corner, spacing_s=(0.0,) * 8, offsets_s=(0.0,) * 8):
    params = dataclasses.replace(Parameters.for_corner(corner), spacing_s=tuple(spacing_s),
                                 sampler_offset_s=tuple(offsets_s))
    return params.to_json()


def learning_cases():
    """Code-width learning on plants whose TDC thresholds are off their eighths."""
    spread = np.random.default_rng(6)
    spacing = tuple(float(value) for value in spread.normal(0.0, 3e-12, 8))
    offsets = tuple(float(value) for value in spread.normal(0.0, 2e-12, 8))
    missed = tuple(MISSED_OFFSET_S if node == 2 else 0.0 for node in range(8))
    base = dict(kind="code_widths", start_phase=0.37, seed=1)
    return [
        dict(base, name="learn_late_phases_tt", corner="tt", word=10.390625,
             params=threshold_plant("tt", LATE_PHASES_S)),
        dict(base, name="learn_lattice_half0_tt", corner="tt", word=9.5, expect_bank=1,
             params=threshold_plant("tt", LATE_PHASES_S)),
        dict(base, name="learn_spread_ss", corner="ss", word=11.25,
             params=threshold_plant("ss", spacing, offsets)),
        dict(base, name="learn_spread_dither_ff", corner="ff", word=9.0, dither=True,
             params=threshold_plant("ff", spacing, offsets)),
        dict(base, name="learn_missed_code_tt", corner="tt", word=10.0, lock=False,
             expect_missed=True, params=threshold_plant("tt", offsets_s=missed)),
        dict(base, name="learn_off_tt", corner="tt", word=10.390625, learn=False,
             params=threshold_plant("tt", LATE_PHASES_S)),
    ]


def bench_cases():
    """Every case of the logic bench, in the order that it prints them."""
    tt = dict(corner="tt", start_phase=0.37, seed=1)
    ss = dict(tt, corner="ss")
    ff = dict(tt, corner="ff")
    cases = cold_start_cases()
    cases += [
        dict(tt, name="step_in_band", kind="word_step", word=10.390625),
        dict(ff, name="outside_low_ff", kind="outside", word=8.0),
        dict(ss, name="outside_high_ss", kind="outside", word=15.0),
        dict(tt, name="phase_hit", kind="phase_hit", word=10.390625),
        dict(tt, name="supply_ramp", kind="supply_ramp", word=10.390625,
             vdd_range=(0.735, 0.665), ramp_us=20.0),
        dict(tt, name="selftest_divider", kind="selftest_fault", word=11.0),
        dict(tt, name="late_divider_tt", kind="late_divider", word=10.390625, divider_delay=0.75),
        dict(ss, name="late_divider_ss", kind="late_divider", word=12.0, divider_delay=1.0),
    ]

    # Only the slow corner has one band that holds 10.5, 10.875, 11.0 and 11.25.
    for delay in range(1, 6):
        cases.append(dict(ss, name=f"restart_pairing_{delay}", kind="word_sequence",
                          word=10.875, actions=[("word", 11.0), ("wait", delay), ("start",)]))
    for delay in (8, 9):
        cases.append(dict(ss, name=f"feedforward_start_{delay}", kind="word_sequence",
                          word=10.875, actions=[("word", 10.5), ("wait", delay), ("start",)]))
    cases += [
        dict(ss, name="word_in_hold", kind="word_sequence", word=10.875,
             actions=[("hold", True), ("word", 10.5), ("wait", 40), ("hold", False)]),
        dict(ss, name="word_while_pending", kind="word_sequence", word=10.875,
             actions=[("word", 11.0), ("word", 11.25)]),
    ]

    cases += dither_trim_cases()
    cases += learning_cases()
    cases += cold_start_cases(phases=DITHER_PHASES, dither=True)

    # A step of 40 MHz, as the transistor agreement run takes it
    for off in (False, True):
        cases.append(dict(ss, name=f"feedforward_{'off' if off else 'on'}", kind="feedforward",
                          word=10.875, step_word=10.975, feedforward_off=off))
    return cases

# ------------------------------------------------------------------------------------------------
# judge.py
# Lock, excursion and self-test figures from the plant's phase
# ------------------------------------------------------------------------------------------------
import numpy as np

WINDOW         = 32      # reference cycles in a lock window
LOCK_LIMIT_PS  = 10.0    # mean phase error of a locked window
SLIP_PERIODS   = 2.0     # excursion that counts as a slip
REFERENCE_PS   = 2500.0


class JudgeError(ValueError):
    """A record too short, garbled or inconsistent to judge."""


def _series(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise JudgeError(f"{name} must be a non-empty 1-D series")
    return array


def window_means(error_ps, valid):
    """Trailing 32-cycle mean at every cycle; nan until 32 valid cycles in a row."""
    error = _series(error_ps, "error")
    valid = np.asarray(valid, dtype=bool)
    if valid.shape != error.shape:
        raise JudgeError("error and valid differ in length")
    if np.any(valid & ~np.isfinite(error)):
        raise JudgeError("a valid cycle holds nan or inf")
    means = np.full(error.size, np.nan)
    if error.size < WINDOW:
        return means
    clean = np.where(valid, error, 0.0)
    sums = np.convolve(clean, np.ones(WINDOW))[WINDOW - 1:error.size]
    counts = np.convolve(valid.astype(float), np.ones(WINDOW))[WINDOW - 1:error.size]
    full = counts == WINDOW
    means[WINDOW - 1:][full] = sums[full] / WINDOW
    return means


def lock_index(error_ps, valid, start=0):
    """First cycle from start whose window is locked and after which every window stays locked.

    Returns None when the record ends unlocked. The cycle is the last one of its window, so the
    lock time is that cycle's reference edge.
    """
    means = window_means(error_ps, valid)
    good = np.abs(means) <= LOCK_LIMIT_PS
    if start >= means.size or not good[-1]:
        return None
    bad = np.nonzero(~good[start:])[0]
    index = start if bad.size == 0 else start + int(bad[-1]) + 1
    return index if index < means.size else None


def false_lock_cycles(locked, error_ps, valid, start=0, grace=4 * WINDOW):
    """Cycles from start on where the logic asserts locked while the true window mean is outside.

    A lock bit that rises on a bad window counts at once. One that was right when it rose and then
    meets a disturbance counts only after grace cycles, the time the detector takes to lock, since
    the lock detector keeps its bit through errors below its loss threshold by design.
    """
    locked = np.asarray(locked, dtype=bool)
    means = window_means(error_ps, valid)
    if locked.shape != means.shape:
        raise JudgeError("locked and error differ in length")
    bad = ~(np.abs(means) <= LOCK_LIMIT_PS)
    count = 0
    held = 0
    for index in range(start, locked.size):
        rising = locked[index] and index > 0 and not locked[index - 1]
        if locked[index] and bad[index]:
            held += 1
            if rising or held > grace:
                count += 1
        else:
            held = 0
    return count


def excursion_periods(error_periods, valid, start=0):
    """Largest magnitude of the true phase error from cycle start on, in DCO periods."""
    error = _series(error_periods, "error")
    valid = np.asarray(valid, dtype=bool)
    if valid.shape != error.shape:
        raise JudgeError("error and valid differ in length")
    chosen = error[start:][valid[start:]]
    if chosen.size == 0:
        raise JudgeError("no valid cycle to judge")
    return float(np.max(np.abs(chosen)))


def selftest_truth(reference_phase, word, window, first, last):
    """Frequency error in eighths over windows starting at cycles first to last.

    reference_phase holds the DCO phase in periods at each reference edge.
    """
    phase = _series(reference_phase, "phase")
    if first < 0 or last + window >= phase.size or first > last:
        raise JudgeError("window runs outside the record")
    starts = np.arange(first, last + 1)
    return 8.0 * (phase[starts + window] - phase[starts] - word * window)


def gain_error_pct(gain_logic, gain_true):
    """Error of the normalised gain against the plant's, in percent."""
    if not gain_true > 0 or not np.isfinite(gain_logic):
        raise JudgeError("gain must be finite and the true gain positive")
    return 100.0 * (gain_logic / gain_true - 1.0)

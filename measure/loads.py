# ------------------------------------------------------------------------------------------------
# loads.py
# Switched load of a driven net from its current
# ------------------------------------------------------------------------------------------------
import numpy as np

from measure import edges


class MeasurementError(edges.WaveformError):
    """A net or a current that cannot give a load."""


def switched_load(time, voltage, current, vdd, start=None):
    """Load of the net in farads, rising and falling, as the mean charge of its transitions of
    each kind over the supply.

    current flows from the driver into the net. Each transition is integrated from halfway
    between its crossing and the crossing before to halfway to the crossing after, so a gate's
    Miller charge and a short-circuit spike count with the edge that causes them.
    """
    try:
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError) as garbled:
        raise MeasurementError(f"waveform not numbers: {garbled}") from None
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise MeasurementError("current must be finite and match time")
    if vdd <= 0:
        raise MeasurementError(f"supply {vdd} V is not positive")

    # a breakpoint written twice keeps its last point, as in the crossings
    keep = np.append(np.diff(time) != 0, True) if time.ndim == 1 and time.size else None
    time, voltage = edges._check(time, voltage)
    current = current[keep]

    start = time[0] if start is None else start
    rises = edges.crossings(time, voltage, vdd / 2, rising=True)
    falls = edges.crossings(time, voltage, vdd / 2, rising=False)
    marks = np.sort(np.concatenate([rises, falls]))
    marks = marks[marks >= start]
    if marks.size < 4:
        raise MeasurementError(f"{marks.size} crossings after {start:g} s, 4 needed")
    bounds = (marks[:-1] + marks[1:]) / 2
    rising = np.isin(marks[1:-1], rises)

    charges = np.array([_integral(time, current, low, high)
                        for low, high in zip(bounds[:-1], bounds[1:])])
    if not rising.any() or rising.all():
        raise MeasurementError("the net must both rise and fall in the window")
    rise, fall = charges[rising].mean() / vdd, -charges[~rising].mean() / vdd
    if rise <= 0 or fall <= 0:
        raise MeasurementError(f"load of {rise:.3g} F rising and {fall:.3g} F falling, the "
                               f"current must flow into the net as it rises")
    return rise, fall


def _integral(time, current, low, high):
    inside = (time > low) & (time < high)
    points = np.concatenate(([low], time[inside], [high]))
    return np.trapezoid(np.interp(points, time, current), points)

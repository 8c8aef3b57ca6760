"""vctrl's mean over whole reference cycles, and the worst of its shifts."""

import numpy as np

from diglane.measure import MeasureError, _checked


def window_mean(t, v, start, stop):
    """Time-weighted mean of v from start to stop, with the trapezoid rule between samples. A transient's steps
    crowd around the clock edges, so a plain mean of the samples would weight the edges' neighbourhood."""
    t, v = _checked(t, v)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s leaves the record, {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def worst_shift(shifts):
    """(name, shift) of the largest |shift| among {name: shift}."""
    if not shifts:
        raise MeasureError("no shift to judge")
    values = np.array(list(shifts.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"a shift is not finite: {shifts}")
    name = max(shifts, key=lambda key: abs(shifts[key]))
    return name, float(shifts[name])

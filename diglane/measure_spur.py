"""Net charge into the loop filter per reference cycle, and the search for the feedback edge that cancels it."""

import numpy as np

from diglane.measure import MeasureError, crossings, phase_error_track


def cycle_samples(t, v, first, period, count):
    """v at first + k * period for k = 0 .. count - 1, by linear interpolation."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform holds a value that is not finite, or its time does not rise")
    if not (period > 0 and count >= 1):
        raise MeasureError("the period must be positive and the count at least one")
    times = first + period * np.arange(count)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError(f"samples from {times[0]:g} to {times[-1]:g} s fall outside the waveform")
    return np.interp(times, t, v)


def pin_offsets(t, ref, fb, level, start, stop):
    """fb's rising edge less ref's at the detector's pins, for each ref edge from start to stop, each of which must
    have an fb edge within half a period. Positive means fb lags."""
    reference = crossings(t, ref, level)
    reference = reference[(reference >= start) & (reference <= stop)]
    paired, offsets = phase_error_track(reference, crossings(t, fb, level))
    if len(paired) != len(reference):
        raise MeasureError("a ref edge has no fb edge within half a period")
    return offsets


def charge_drift(vc1, vctrl, c1, c2):
    """Change per cycle of the filter's charge, as volts on C1 + C2, from a line fitted to per-cycle samples of
    C1's node and vctrl. The charge moves only with a net current into the filter, so the figure is what
    vctrl's drift settles to, without the slow exchange between C1 and C2 through R."""
    vc1, vctrl = np.asarray(vc1, dtype=float), np.asarray(vctrl, dtype=float)
    if vc1.shape != vctrl.shape or vc1.ndim != 1 or len(vc1) < 2:
        raise MeasureError("the drift needs two or more samples of each node")
    if not (np.all(np.isfinite(vc1)) and np.all(np.isfinite(vctrl))):
        raise MeasureError("a sample is not finite")
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("C1 and C2 must be positive")
    level = (c1 * vc1 + c2 * vctrl) / (c1 + c2)
    return float(np.polyfit(np.arange(len(level)), level, 1)[0])


def secant_offset(points, limit):
    """Feedback edge offset at which the line through the last two (offset, drift) points crosses zero drift.
    A feedback edge that lags widens the up pulse, so the drift must rise with the offset."""
    if len(points) < 2:
        raise MeasureError("the secant needs two points")
    (first, first_drift), (second, second_drift) = points[-2], points[-1]
    if not np.all(np.isfinite([first, first_drift, second, second_drift])):
        raise MeasureError("an edge offset or drift is not finite")
    if first == second:
        raise MeasureError("the last two edge offsets are the same")
    slope = (second_drift - first_drift) / (second - first)
    if not slope > 0:
        raise MeasureError(f"the drift does not rise as the feedback edge lags (slope {slope:g} V per s)")
    offset = second - second_drift / slope
    if abs(offset) > limit:
        raise MeasureError(f"the edge search asks for {offset * 1e12:.1f} ps, beyond ±{limit * 1e12:.0f} ps")
    return float(offset)


def find_edge(measure, starts, tolerance, steps, limit):
    """(offset, drift, points) with the drift under tolerance. measure(offsets) runs one simulation with the
    feedback edge at each offset in turn and returns a drift for each. The first call takes every offset of
    starts, and each further call one offset, at most steps times: a secant through the last two points until
    the zero is bracketed, then false position on the bracket, with the Illinois halving of an end that is kept
    twice."""
    if len(starts) < 2 or steps < 1:
        raise MeasureError("the search needs two starting offsets and at least one step")
    drifts = measure(list(starts))
    if len(drifts) != len(starts):
        raise MeasureError(f"{len(drifts)} drifts for {len(starts)} edge offsets")
    points = list(zip(starts, drifts))
    bracket, kept = None, None
    for _ in range(steps):
        if bracket is None:
            below, above = [p for p in points if p[1] < 0], [p for p in points if p[1] > 0]
            if below and above:
                bracket = [max(below), min(above)]
                if not bracket[0][0] < bracket[1][0]:
                    raise MeasureError("the drift does not rise as the feedback edge lags")
        if bracket:
            (low, low_drift), (high, high_drift) = bracket
            offset = low - low_drift * (high - low) / (high_drift - low_drift)
        else:
            offset = secant_offset(points, limit)

        drift, = measure([offset])
        if not np.isfinite(drift):
            raise MeasureError(f"the drift at {offset * 1e12:.2f} ps is not finite")
        points.append((offset, drift))
        if abs(drift) < tolerance:
            return offset, drift, points

        if bracket:
            end = 0 if drift < 0 else 1
            bracket[end] = (offset, drift)
            if kept == 1 - end:
                other = bracket[1 - end]
                bracket[1 - end] = (other[0], other[1] / 2)
            kept = 1 - end
    raise MeasureError(f"the drift is still {points[-1][1] * 1e6:.2f} uV a cycle after {steps} steps, "
                       f"not under {tolerance * 1e6:.2f} uV")

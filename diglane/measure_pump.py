"""Pump, start-up and force measurements."""

import numpy as np

from diglane.measure import MeasureError, _checked, crossings


def charge(t, i, start, stop):
    """Charge carried by current i between start and stop, by the trapezoid rule on the samples."""
    t, i = _checked(t, i)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the window lies outside the waveform")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, t, i), grid))


def pulsed_mismatch_pct(charge_short, charge_long, width_short, width_long, icp):
    """(Iup - Idn) / Icp from the net charge per cycle at two pulse widths.

    The charge that the switches inject does not depend on the width, so it drops out of the difference.
    """
    values = np.array([charge_short, charge_long, width_short, width_long, icp], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("pulsed mismatch needs finite charges, widths and current")
    if width_long <= width_short or width_short <= 0 or icp <= 0:
        raise MeasureError("the long pulse must be longer than the short one, and Icp positive")
    return (charge_long - charge_short) / (width_long - width_short) / icp * 100


def settle_time(t, v, tolerance, start=0.0, hold=None):
    """Time from start until v stays within tolerance of its last value.

    None when the settled stretch at the end is shorter than hold (a tenth of the record by default),
    because the last value is then no final value.
    """
    t, v = _checked(t, v)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    hold = 0.1 * (t[-1] - t[0]) if hold is None else hold
    outside = np.flatnonzero(np.abs(v - v[-1]) > tolerance)
    settled = t[outside[-1] + 1] if outside.size else t[0]
    if t[-1] - settled < hold:
        return None
    return max(0.0, settled - start)


def worst_relative_error_pct(values, targets):
    """Largest |value - target| / target over the pairs, in %."""
    values = np.asarray(values, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if values.shape != targets.shape or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("the errors need one finite value for each target")
    if np.any(targets == 0) or not np.all(np.isfinite(targets)):
        raise MeasureError("a target is zero or not finite")
    return float(np.max(np.abs(values - targets) / np.abs(targets)) * 100)


def turn_on_time(t, gate, current, vdd, begin, end, reference):
    """Time from the gate's rising edge through vdd/2 to the current reaching 90% of its on value, the mean
    over the reference window (start, stop). None when the current never turns on within begin to end."""
    t, gate = _checked(t, gate)
    _, current = _checked(t, current)
    window = (t > begin) & (t < end)
    held = (t > reference[0]) & (t < reference[1])
    if not np.any(held):
        raise MeasureError("the reference window holds no samples")
    edge = crossings(t[window], gate[window], vdd / 2, rising=True)
    if len(edge) == 0:
        raise MeasureError("the gate never rose in its window")
    settled = current[held].mean()
    if settled <= 0:
        return None
    arrive = crossings(t[window], current[window], 0.9 * settled, rising=True)
    arrive = arrive[arrive >= edge[0]]
    return float(arrive[0] - edge[0]) if len(arrive) else None



def mean_before(t, v, end, span):
    """Mean of v over the span that ends at end."""
    t, v = _checked(t, v)
    if span <= 0:
        raise MeasureError("the span must be positive")
    window = (t > end - span) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples in the {span:g} s before {end:g} s")
    return float(v[window].mean())


def spread_pct(values):
    """Sample standard deviation of values over their mean, in %."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a spread needs two or more finite values")
    mean = values.mean()
    if mean <= 0:
        raise MeasureError("a spread needs a positive mean")
    return float(values.std(ddof=1) / mean * 100)


def worst_sigma(samples):
    """Largest sample standard deviation over the points of samples[seed][point]."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or samples.shape[1] < 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("a sigma needs two seeds or more of finite values at each point")
    return float(np.max(samples.std(axis=0, ddof=1)))


def step_response(t, follower, control, at, step, settle_band, ringing_band, hold):
    """(settle time, overshoot in %, swings) of a loop after a step of size step at time at.

    The settle time is how long control (vgp) takes to stay within settle_band of its last value, None when it
    has not settled for hold before the end. The follower (the dummy node) is taken relative to its own last
    value as a share of the step: the overshoot is its largest excursion past that value, and the swings count
    its excursions beyond ringing_band of the step once it has first come within ringing_band of its final value.
    """
    t, follower = _checked(t, follower)
    _, control = _checked(t, control)
    if not t[0] < at < t[-1] or step == 0 or settle_band <= 0 or not 0 < ringing_band < 1:
        raise MeasureError("the step, its time or a band is out of range")
    if np.count_nonzero(t > at) < 2:
        raise MeasureError("no samples after the step")
    settle = settle_time(t, control, settle_band, start=at, hold=hold)

    after = t > at
    error = (follower[after] - follower[-1]) / step
    overshoot = max(0.0, float(error.max()) * 100)
    arrived = np.flatnonzero(np.abs(error) <= ringing_band)
    if not arrived.size:
        return settle, overshoot, 0
    outside = np.abs(error[arrived[0]:]) > ringing_band
    swings = int(np.count_nonzero(outside[1:] & ~outside[:-1]))
    return settle, overshoot, swings

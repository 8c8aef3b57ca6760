"""Figures taken from simulated waveforms: edges, frequency, phase error, band overlap, pump mismatch and spur."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def edges(times, name="clock"):
    """Edge times as an array, checked: one dimension, finite, strictly rising."""
    if times is None:
        raise MeasureError(f"no {name} edges")
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} edges must be a 1-D array of finite times")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} edges must rise strictly in time")
    return times


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation, on rising or falling edges."""
    t, v = _checked(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0, stop=None):
    """Mean frequency from the rising crossings between start and stop."""
    edges = crossings(t, v, level)
    edges = edges[(edges >= start) & (edges <= (np.inf if stop is None else stop))]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges in the window, so no frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_error_track(reference, feedback):
    """(reference edge times, feedback edge less that reference edge) for each reference edge that has a feedback
    edge within half a period. Positive means the feedback lags."""
    reference, feedback = edges(reference, "reference"), edges(feedback, "feedback")
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasureError("too few edges to pair")
    period = np.median(np.diff(reference))
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    paired = np.abs(nearest - reference) < period / 2
    if not np.any(paired):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return reference[paired], (nearest - reference)[paired]


def phase_errors(reference, feedback):
    """Feedback edge less the nearest reference edge, for each reference edge that has one within half a period."""
    return phase_error_track(reference, feedback)[1]


def lock_figures(reference, feedback, cycles=32):
    """(worst |phase error| in s, |frequency error| in ppm) over the last cycles reference cycles."""
    reference, feedback = edges(reference, "reference"), edges(feedback, "feedback")
    if len(reference) < cycles + 1 or len(feedback) < cycles + 1:
        raise MeasureError(f"fewer than {cycles + 1} edges of each clock")
    window = reference[-(cycles + 1):]
    late = feedback[(feedback >= window[0] - np.median(np.diff(window)) / 2)]
    if len(late) < cycles + 1:
        raise MeasureError("the feedback clock stopped before the end of the window")
    errors = phase_errors(window, late)
    if len(errors) < cycles + 1:
        raise MeasureError(f"only {len(errors)} of {cycles + 1} reference edges have a feedback edge near them")
    late = late[:cycles + 1]
    reference_period = (window[-1] - window[0]) / cycles
    feedback_period = (late[-1] - late[0]) / cycles
    return np.max(np.abs(errors)), abs(feedback_period / reference_period - 1) * 1e6


def band_overlap_pct(table, low=0.2, high=0.5):
    """Least share of a band's vctrl range that the next faster band also covers.

    table[band] is a list of (vctrl, frequency) with band 0 the fastest. A gap between bands gives a negative share.
    """
    if len(table) < 2:
        raise MeasureError("overlap needs two bands or more")
    curves = []
    for band, points in enumerate(table):
        volts, frequencies = (np.asarray(values, dtype=float) for values in zip(*sorted(points)))
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
            raise MeasureError(f"band {band} holds a value that is not finite")
        if volts[0] > low or volts[-1] < high or np.any(np.diff(volts) <= 0) or np.any(np.diff(frequencies) <= 0):
            raise MeasureError(f"band {band} does not rise over {low} to {high} V")
        curves.append((volts, frequencies))

    # A higher code must be slower at both ends of the range, or the search would walk the wrong way.
    ends = [np.interp([low, high], volts, frequencies) for volts, frequencies in curves]
    for band in range(1, len(table)):
        if np.any(ends[band] >= ends[band - 1]):
            raise MeasureError(f"band {band} is not slower than band {band - 1} at {low} and {high} V")

    shares = []
    for band in range(1, len(table)):
        volts, slow = curves[band]
        bottom, top = ends[band]
        target = ends[band - 1][0]
        if target >= top:
            share = (top - target) / (top - bottom)
        else:
            share = (high - np.interp(target, slow, volts)) / (high - low)
        shares.append(share * 100)
    return min(shares)


def mismatch_3sigma_pct(samples):
    """Largest |mean| + 3 sigma over the points of (Iup - Idn) / Icp, given as samples[seed][point]."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or not np.all(np.isfinite(samples)):
        raise MeasureError("mismatch needs two seeds or more of finite values at each point")
    return float(np.max(np.abs(samples.mean(axis=0)) + 3 * samples.std(axis=0, ddof=1)) * 100)


def _window(t, v, frequency_hz, cycles):
    t, v = _checked(t, v)
    if not (np.isfinite(frequency_hz) and frequency_hz > 0 and cycles >= 1):
        raise MeasureError(f"a window of {cycles} cycles at {frequency_hz} Hz")
    span = cycles / frequency_hz
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError("the waveform is shorter than the window")
    # a 1 ps grid, because the pump's kick on vctrl lasts tens of ps
    points = max(64 * cycles, int(np.ceil(span / 1e-12)))
    grid = t[-1] - span + np.arange(points) * span / points
    return grid, np.interp(grid, t, v)


def ripple_amplitude(t, v, frequency_hz, cycles, detrend=False):
    """Amplitude of v's component at frequency_hz over the last whole cycles, on a uniform resampling.
    With detrend, a straight line fitted over the window is taken out first, because a drift has a component there too."""
    grid, sampled = _window(t, v, frequency_hz, cycles)
    if detrend:
        sampled = sampled - np.polyval(np.polyfit(grid, sampled, 1), grid)
    phase = 2 * np.pi * frequency_hz * grid
    return 2 * abs(np.mean(sampled * np.exp(-1j * phase)))


def drift_per_cycle(t, v, frequency_hz, cycles):
    """Slope of a straight line fitted over the last whole cycles, as a change per cycle."""
    grid, sampled = _window(t, v, frequency_hz, cycles)
    return np.polyfit(grid, sampled, 1)[0] / frequency_hz


def reference_spur_dbc(ripple_volts, kvco_hz_per_volt, reference_hz):
    """First reference sideband of the narrowband FM that a ripple of this amplitude gives."""
    if ripple_volts <= 0 or kvco_hz_per_volt <= 0 or reference_hz <= 0:
        raise MeasureError("ripple, Kvco and reference must be positive")
    return 20 * np.log10(kvco_hz_per_volt * ripple_volts / (2 * reference_hz))

"""Oscillator figures: frequency from both edges of a differential signal, and local gain over a sweep."""

import numpy as np

from diglane.measure import MeasureError, crossings


def differential_frequency(t, v, start, stop):
    """Frequency from every zero crossing of a differential v between start and stop, over whole periods."""
    edges = np.sort(np.concatenate([crossings(t, v, 0.0, rising=True), crossings(t, v, 0.0, rising=False)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) % 2 == 0:
        edges = edges[:-1]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} zero crossings in the window, so no frequency")
    return (len(edges) - 1) / 2 / (edges[-1] - edges[0])


def local_gain_pct_per_v(points):
    """Local Kvco/f in %/V between neighbouring levels of [(vctrl, frequency)], in vctrl order."""
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError("gain needs two levels or more")
    volts, hertz = map(np.asarray, zip(*points))
    if np.any(np.diff(volts) <= 0) or np.any(hertz <= 0) or not np.all(np.isfinite(hertz)):
        raise MeasureError("levels must differ and frequencies must be positive")
    return np.diff(np.log(hertz)) / np.diff(volts) * 100

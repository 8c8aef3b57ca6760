"""Oscillator figures: frequency from both edges of a differential signal, local gain over a sweep, the band
search, and band curves shaped after a measured sweep."""

import numpy as np

from diglane.measure import MeasureError, crossings

SLOWEST_BAND = 31


def differential_frequency(t, v, start, stop):
    """Frequency from every zero crossing of a differential v between start and stop, over whole periods."""
    edges = np.sort(np.concatenate([crossings(t, v, 0.0, rising=True), crossings(t, v, 0.0, rising=False)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) % 2 == 0:
        edges = edges[:-1]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} zero crossings in the window, so no frequency")
    return (len(edges) - 1) / 2 / (edges[-1] - edges[0])


def _rising_curve(points, name="the sweep"):
    points = sorted(points)
    if len(points) < 2:
        raise MeasureError(f"{name} needs two levels or more")
    volts, hertz = map(np.asarray, zip(*points))
    if np.any(np.diff(volts) <= 0) or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0):
        raise MeasureError(f"{name}: levels must differ and frequencies must be positive")
    return volts.astype(float), hertz.astype(float)


def local_gain_pct_per_v(points):
    """Local Kvco/f in %/V between neighbouring levels of [(vctrl, frequency)], in vctrl order."""
    volts, hertz = _rising_curve(points)
    return np.diff(np.log(hertz)) / np.diff(volts) * 100


def kvco_spread(points):
    """Largest over smallest local Kvco/f between neighbouring levels; the frequency must rise at every step."""
    gains = local_gain_pct_per_v(points)
    if len(gains) < 2:
        raise MeasureError("a spread needs three levels or more")
    if np.any(gains <= 0):
        raise MeasureError("the frequency does not rise at every step, so the gain has no spread")
    return float(gains.max() / gains.min())


def range_ends(table, low=0.2, high=0.5):
    """(f_low, f_high): the slowest band (31) at the low level and the fastest band (0) at the high level of
    table[band] = [(vctrl, frequency), ...]."""
    ends = []
    for band, level in ((SLOWEST_BAND, low), (0, high)):
        if band not in table:
            raise MeasureError(f"band {band} was not measured")
        found = [frequency for volts, frequency in table[band] if abs(volts - level) < 1e-6]
        if len(found) != 1 or not np.isfinite(found[0]) or found[0] <= 0:
            raise MeasureError(f"band {band} has no single frequency at {level} V")
        ends.append(float(found[0]))
    return tuple(ends)


def search_band(frequency_at_mid, target, bits=5):
    """The control logic's band search: five binary steps on the frequency at mid vctrl, a higher code being a
    slower band, then whichever of the band and its two neighbours is nearest the target. frequency_at_mid(band)
    measures one band; returns (band, {band: frequency})."""
    measured = {}

    def frequency(band):
        if band not in measured:
            value = frequency_at_mid(band)
            if value is None or not np.isfinite(value) or value <= 0:
                raise MeasureError(f"band {band} gave no frequency")
            measured[band] = float(value)
        return measured[band]

    band = 0
    for bit in reversed(range(bits)):
        trial = band | (1 << bit)
        if frequency(trial) >= target:
            band = trial
    neighbours = [candidate for candidate in (band - 1, band, band + 1) if 0 <= candidate < 2 ** bits]
    return min(neighbours, key=lambda candidate: abs(frequency(candidate) - target)), measured


def shaped_curves(ends, sweep, low=0.2, high=0.5):
    """Each band's curve at the levels of a measured sweep, from its own frequencies at the low and high levels
    and the shape of the sweep: log frequency is taken to cover the same share of its low-to-high rise at each
    level in every band. ends[band] = (f_low, f_high); returns {band: [(vctrl, frequency), ...]}."""
    volts, hertz = _rising_curve(sweep, "the shaping sweep")
    if abs(volts[0] - low) > 1e-6 or abs(volts[-1] - high) > 1e-6:
        raise MeasureError(f"the shaping sweep must run from {low} to {high} V")
    if np.any(np.diff(hertz) <= 0):
        raise MeasureError("the shaping sweep does not rise at every step")
    share = (np.log(hertz) - np.log(hertz[0])) / (np.log(hertz[-1]) - np.log(hertz[0]))
    curves = {}
    for band, (f_low, f_high) in ends.items():
        if not (np.isfinite(f_low) and np.isfinite(f_high)) or not 0 < f_low < f_high:
            raise MeasureError(f"band {band} does not rise from {low} to {high} V")
        rise = np.log(f_high) - np.log(f_low)
        curves[band] = [(float(v), float(f_low * np.exp(rise * s))) for v, s in zip(volts, share)]
    return curves

"""Divider and lock-detector figures taken from edge times."""

import numpy as np

from diglane.measure import MeasureError, edges


def input_counts(input_edges, output_edges):
    """Input edges in each output period, counting t with out[k] < t <= out[k + 1]."""
    inputs, outputs = edges(input_edges, "input"), edges(output_edges, "output")
    if len(outputs) < 2:
        raise MeasureError(f"only {len(outputs)} output edges, so no whole output period")
    if len(inputs) == 0 or inputs[0] > outputs[0] or inputs[-1] < outputs[-1]:
        raise MeasureError("the input edges do not span the output periods")
    below = np.searchsorted(inputs, outputs, side="right")
    return np.diff(below)


def count_errors(input_edges, output_edges, ratio, skip=0):
    """Output periods, after the first skip, that do not hold exactly ratio input periods."""
    counts = input_counts(input_edges, output_edges)
    if len(counts) <= skip:
        raise MeasureError(f"{len(counts)} output periods, none left after skipping {skip}")
    return int(np.count_nonzero(counts[skip:] != ratio))


def count_errors_from(start, input_edges, output_edges, ratio, first, periods):
    """(wrong or missing periods, counts) of a divider started at start: the input edges up to the first output
    edge must number first, and each of the next periods output periods ratio. An output edge at or before start
    is wrong too."""
    inputs, outputs = edges(input_edges, "input"), edges(output_edges, "output")
    if not np.isfinite(start):
        raise MeasureError("the start must be a finite time")
    early = int(np.count_nonzero(outputs <= start))
    outputs = outputs[outputs > start][:periods + 1]
    if len(outputs) == 0:
        return early + periods + 1, np.array([], dtype=int)
    if len(inputs) == 0 or inputs[-1] < outputs[-1]:
        raise MeasureError("the input edges end before the last output edge")
    counts = np.diff(np.searchsorted(inputs, np.concatenate([[start], outputs]), side="right"))
    expected = np.array([first] + [ratio] * periods)[:len(counts)]
    return early + int(np.count_nonzero(counts != expected)) + periods + 1 - len(counts), counts


def pulse_widths(rising, falling):
    """Width of each pulse, pairing each rising edge with the first falling edge after it."""
    rising, falling = edges(rising, "rising"), edges(falling, "falling")
    if len(rising) == 0:
        raise MeasureError("no rising edge")
    index = np.searchsorted(falling, rising, side="right")
    if index[-1] >= len(falling):
        raise MeasureError("the last pulse has no falling edge")
    if np.any(index[1:] == index[:-1]):
        raise MeasureError("two rising edges share one falling edge")
    return falling[index] - rising


def sampled_levels(t, v, level, instants):
    """Logic level (True for high) of v at each instant, by linear interpolation."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("time and value must be equal 1-D arrays of finite values")
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise MeasureError("an instant lies outside the waveform")
    return np.interp(instants, t, v) > level


def wrong_flags(offsets, readings, ok_offsets):
    """Cycles with any phase_ok reading other than wanted: high for an offset in ok_offsets, low for any other."""
    if len(offsets) != len(readings) or any(len(cycle) == 0 for cycle in readings):
        raise MeasureError(f"{len(readings)} cycles of readings for {len(offsets)} offsets")
    wrong = 0
    for offset, cycle in zip(offsets, readings):
        wanted = any(abs(offset - ok) < 1e-15 for ok in ok_offsets)
        wrong += any(bool(reading) != wanted for reading in cycle)
    return wrong


def paired_bisection(check, low, high, steps):
    """Two thresholds bisected together: check(first, second) returns [ok at first, ok at second], and each flag
    must be ok at low and not at high, which the caller has already checked. Returns both midpoints."""
    if steps < 1 or not low < high:
        raise MeasureError("bisection needs low < high and one step or more")
    lows, highs = [low, low], [high, high]
    for _ in range(steps):
        middles = [(a + b) / 2 for a, b in zip(lows, highs)]
        found = list(check(*middles))
        if len(found) != 2:
            raise MeasureError(f"the check gave {len(found)} flags, not two")
        for side, ok in enumerate(found):
            if ok:
                lows[side] = middles[side]
            else:
                highs[side] = middles[side]
    return tuple((a + b) / 2 for a, b in zip(lows, highs))


def threshold_by_bisection(flag_is_ok, low, high, steps):
    """Offset at which flag_is_ok(offset) turns from True (at low) to False (at high), after steps halvings."""
    if steps < 1 or not low < high:
        raise MeasureError("bisection needs low < high and one step or more")
    if not flag_is_ok(low) or flag_is_ok(high):
        raise MeasureError("the flag does not change between the two ends")
    for _ in range(steps):
        middle = (low + high) / 2
        if flag_is_ok(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2

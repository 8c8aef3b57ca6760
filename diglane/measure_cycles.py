"""Figures of the whole loop's first reference cycles after a phase offset, taken from edge times."""

import numpy as np

from diglane.measure import MeasureError, edges, phase_error_track

LEAST_OFFSET = 5e-12    # under this the share would measure the loop's static phase error, not a correction


def _window(reference, cycles):
    reference = edges(reference, "reference")
    if cycles < 1 or len(reference) < cycles + 1:
        raise MeasureError(f"{len(reference)} reference edges, short of {cycles} whole cycles")
    return reference[:cycles + 1]


def ring_counts(reference, feedback, ring, cycles=10):
    """Ring edges t with fdiv[k] < t <= fdiv[k + 1] between consecutive feedback edges, over the feedback
    edges that lie within half a reference period of the first cycles + 1 reference edges."""
    window = _window(reference, cycles)
    feedback, ring = edges(feedback, "feedback"), edges(ring, "ring")
    half = np.median(np.diff(window)) / 2
    divider = feedback[(feedback >= window[0] - half) & (feedback < window[-1] + half)]
    if len(divider) < 2:
        return np.array([], dtype=int)

    # A ring that stops inside the window counts short, but a record that starts late cannot be counted.
    if len(ring) == 0 or ring[0] >= divider[0]:
        raise MeasureError("the ring edges do not start before the first divider edge")
    return np.diff(np.searchsorted(ring, divider, side="right"))


def count_errors(reference, feedback, ring, ratio, cycles=10):
    """(reference cycles whose ring periods between fdiv edges differ from ratio, ring counts). A divider
    cycle missing from the window, or one too many, is a wrong cycle too."""
    counts = ring_counts(reference, feedback, ring, cycles)
    return int(np.count_nonzero(counts != ratio)) + abs(len(counts) - cycles), counts


def correction_pct(reference, feedback, cycles=10, least=LEAST_OFFSET):
    """(share by which the phase error shrinks from the first reference edge to the edge cycles later, in %,
    first error, last error). Errors are feedback less reference; the share is negative when the error grows
    and above 100 when it has crossed zero."""
    window = _window(reference, cycles)
    paired, errors = phase_error_track(window, edges(feedback, "feedback"))
    if paired[0] != window[0] or paired[-1] != window[-1]:
        raise MeasureError("the first or last reference edge has no feedback edge within half a period")
    first, last = errors[0], errors[-1]
    if not abs(first) >= least:
        raise MeasureError(f"a first phase error of {first * 1e12:.2f} ps is no offset to correct")
    return float((first - last) / first * 100), float(first), float(last)


def worst(results):
    """(most count errors, least correction) over [(count errors, correction in %)]."""
    if not results:
        raise MeasureError("no run to take the worst of")
    counts, shares = zip(*results)
    if not all(np.isfinite(shares)):
        raise MeasureError("a correction is not finite")
    return max(counts), min(shares)

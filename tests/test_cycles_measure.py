import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_cycles import correction_pct, count_errors, ring_counts, worst

RING = 200e-12
REFERENCE = 16 * RING
DELAY = 60e-12      # ring edge to the divider edge that it makes


def divider(ratios, start=5 * RING):
    """Ring edges and the divider edges of a divider that counts the given ratios in turn."""
    ring = np.arange(sum(ratios) + 40) * RING
    feedback = start + np.cumsum([0] + list(ratios)) * RING + DELAY
    return ring, feedback


def reference_for(feedback, cycles=10):
    return feedback[0] + np.arange(cycles + 1) * REFERENCE


# RING COUNTS
def test_counts_follow_the_ratio():
    ring, feedback = divider([16] * 10)
    errors, counts = count_errors(reference_for(feedback), feedback, ring, 16)
    assert errors == 0
    assert list(counts) == [16] * 10


def test_extra_ring_edge_counts():
    ring, feedback = divider([16] * 10)
    ring = np.sort(np.append(ring, feedback[3] + 0.5 * RING + 30e-12))
    errors, counts = count_errors(reference_for(feedback), feedback, ring, 16)
    assert errors == 1
    assert counts[3] == 17


def test_missing_ring_edge_counts():
    ring, feedback = divider([16] * 10)
    ring = np.delete(ring, np.searchsorted(ring, feedback[6]) + 4)
    errors, counts = count_errors(reference_for(feedback), feedback, ring, 16)
    assert errors == 1
    assert counts[6] == 15


def test_wrong_ratio_is_every_cycle():
    ring, feedback = divider([8] * 20)
    errors, _ = count_errors(feedback[0] + np.arange(11) * 8 * RING, feedback, ring, 16)
    assert errors == 10
    assert count_errors(feedback[0] + np.arange(11) * 8 * RING, feedback, ring, 8)[0] == 0


def test_dropped_divider_edge_is_two_cycles():
    ring, feedback = divider([16] * 10)
    reference = reference_for(feedback)
    errors, counts = count_errors(reference, np.delete(feedback, 4), ring, 16)
    assert list(counts) == [16, 16, 16, 32, 16, 16, 16, 16, 16]
    assert errors == 2


def test_ring_that_stops_counts_short():
    ring, feedback = divider([16] * 10)
    ring = ring[ring < feedback[8] + 0.5 * RING]
    errors, counts = count_errors(reference_for(feedback), feedback, ring, 16)
    assert list(counts[-2:]) == [0, 0]
    assert errors == 2


def test_counts_take_only_the_window():
    ring, feedback = divider([16] * 14, start=RING)
    reference = feedback[2] + 5e-12 + np.arange(11) * REFERENCE
    assert len(ring_counts(reference, feedback, ring)) == 10


@pytest.mark.parametrize("case", ["none", "nan", "backwards", "short", "late ring"])
def test_bad_edges_fail(case):
    ring, feedback = divider([16] * 10)
    reference = reference_for(feedback)
    if case == "none":
        ring = None
    elif case == "nan":
        feedback = feedback.copy()
        feedback[2] = np.nan
    elif case == "backwards":
        reference = reference[::-1]
    elif case == "short":
        reference = reference[:10]
    else:
        ring = ring[ring > feedback[0]]
    with pytest.raises(MeasureError):
        count_errors(reference, feedback, ring, 16)


# CORRECTION
def offset_track(first, factor, cycles=10):
    reference = 1e-9 + np.arange(cycles + 1) * REFERENCE
    return reference, reference + first * factor ** np.arange(cycles + 1)


@pytest.mark.parametrize("first", [-30e-12, 30e-12])
def test_shrinking_offset_is_positive(first):
    share, start, end = correction_pct(*offset_track(first, 0.9))
    assert share == pytest.approx((1 - 0.9 ** 10) * 100, abs=1e-6)
    assert start == pytest.approx(first)
    assert end == pytest.approx(first * 0.9 ** 10)


@pytest.mark.parametrize("first", [-30e-12, 30e-12])
def test_growing_offset_is_negative(first):
    share, _, _ = correction_pct(*offset_track(first, 1.05))
    assert share == pytest.approx((1 - 1.05 ** 10) * 100, abs=1e-6)
    assert share < 0


def test_crossed_offset_reads_above_hundred():
    reference, feedback = offset_track(30e-12, 1.0)
    feedback[-1] = reference[-1] - 6e-12
    assert correction_pct(reference, feedback)[0] == pytest.approx(120.0)


def test_correction_uses_the_tenth_cycle():
    reference, feedback = offset_track(30e-12, 0.9, cycles=14)
    assert correction_pct(reference, feedback)[0] == pytest.approx((1 - 0.9 ** 10) * 100)


@pytest.mark.parametrize("case", ["no offset", "lost edge", "short", "nan"])
def test_bad_track_fails(case):
    reference, feedback = offset_track(30e-12, 0.9)
    if case == "no offset":
        feedback = reference + 1e-12
    elif case == "lost edge":
        feedback = feedback[:-1]
    elif case == "short":
        reference, feedback = reference[:8], feedback[:8]
    else:
        reference = reference.copy()
        reference[0] = np.nan
    with pytest.raises(MeasureError):
        correction_pct(reference, feedback)


# WORST OF THE SIGNS
@pytest.mark.parametrize("results", [[(0, 55.0), (1, 40.0)], [(1, 40.0), (0, 55.0)]])
def test_worst_takes_each_figure_on_its_own(results):
    assert worst(results) == (1, 40.0)


@pytest.mark.parametrize("results", [[(2, 60.0), (0, -5.0)], [(0, -5.0), (2, 60.0)]])
def test_worst_keeps_a_wrong_sign(results):
    assert worst(results) == (2, -5.0)


@pytest.mark.parametrize("results", [[], [(0, float("nan"))]])
def test_worst_of_nothing_fails(results):
    with pytest.raises(MeasureError):
        worst(results)

import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_div import (count_errors, count_errors_from, input_counts, paired_bisection, pulse_widths,
                                 sampled_levels, threshold_by_bisection, wrong_flags)

PERIOD = 80e-12


def divided(ratios, delay=25e-12):
    """Input edges and the output edges of a divider running through the given ratios."""
    inputs = np.arange(sum(ratios) + 4) * PERIOD
    outputs = np.cumsum([0] + list(ratios)) * PERIOD + delay
    return inputs, outputs


def test_counts_follow_ratio():
    inputs, outputs = divided([9, 9, 9, 9])
    assert list(input_counts(inputs, outputs)) == [9, 9, 9, 9]


def test_dropped_pulse_is_counted_once():
    inputs, outputs = divided([12, 12, 13, 12, 6])
    assert count_errors(inputs, outputs, 12) == 2
    assert count_errors(inputs, outputs, 12, skip=3) == 1


def test_half_ratio_is_all_wrong():
    inputs, outputs = divided([8] * 5)
    assert count_errors(inputs, outputs, 16) == 5
    assert count_errors(inputs, outputs, 8) == 0


def test_output_edge_on_input_edge_counts_to_the_earlier_period():
    inputs, outputs = divided([10, 10], delay=0.0)
    assert list(input_counts(inputs, outputs)) == [10, 10]


@pytest.mark.parametrize("inputs, outputs", [
    ([], [1e-9, 2e-9]),
    (np.arange(40) * PERIOD, [1e-9]),
    (np.arange(40) * PERIOD, [2e-9, 1e-9]),
    (np.arange(10) * PERIOD, [0.1e-9, 2e-9]),
    (np.arange(40) * PERIOD, [np.nan, 2e-9]),
])
def test_bad_edges_raise(inputs, outputs):
    with pytest.raises(MeasureError):
        count_errors(inputs, outputs, 8)


def test_skip_beyond_the_periods_raises():
    inputs, outputs = divided([8, 8])
    with pytest.raises(MeasureError):
        count_errors(inputs, outputs, 8, skip=2)


def test_pulse_widths_pair_each_rise_with_its_fall():
    rising = np.array([0.0, 1.0, 2.0]) * 1e-9
    falling = rising + np.array([70e-12, 130e-12, 90e-12])
    assert np.allclose(pulse_widths(rising, falling), [70e-12, 130e-12, 90e-12])
    assert np.allclose(pulse_widths(rising[1:], falling), [130e-12, 90e-12])


def test_pulse_widths_missing_fall_raises():
    with pytest.raises(MeasureError):
        pulse_widths([0.0, 1e-9], [0.5e-9])
    with pytest.raises(MeasureError):
        pulse_widths([0.0, 1e-9], [1.5e-9])


def test_sampled_levels():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.7, 0.7, 0.0])
    assert list(sampled_levels(t, v, 0.35, [0.2, 1.5, 2.8])) == [False, True, False]
    with pytest.raises(MeasureError):
        sampled_levels(t, v, 0.35, [4.0])


@pytest.mark.parametrize("threshold", [27e-12, 51e-12])
def test_bisection_finds_a_known_threshold(threshold):
    found = threshold_by_bisection(lambda offset: offset < threshold, 20e-12, 60e-12, 6)
    assert abs(found - threshold) <= 40e-12 / 2 ** 7 + 1e-18


def test_bisection_without_a_change_raises():
    with pytest.raises(MeasureError):
        threshold_by_bisection(lambda offset: True, 20e-12, 60e-12, 6)
    with pytest.raises(MeasureError):
        threshold_by_bisection(lambda offset: False, 20e-12, 60e-12, 6)


# COUNTS FROM THE EN EDGE
def started(first, ratios, start=10e-12, delay=25e-12):
    """Input edges after a start, and the output edges of a divider that counts first edges and then the ratios."""
    inputs = start + PERIOD * (np.arange(first + sum(ratios) + 3) + 0.5)
    outputs = inputs[np.cumsum([first] + list(ratios)) - 1] + delay
    return start, inputs, outputs


def test_counts_from_the_start():
    start, inputs, outputs = started(8, [13])
    assert count_errors_from(start, inputs, outputs, 13, 8, 1) == (0, pytest.approx([8, 13]))


def test_first_count_is_checked_apart_from_the_ratio():
    start, inputs, outputs = started(16, [16])
    errors, counts = count_errors_from(start, inputs, outputs, 16, 8, 1)
    assert errors == 1 and list(counts) == [16, 16]


def test_half_ratio_from_the_start_is_wrong():
    start, inputs, outputs = started(8, [8, 8])
    assert count_errors_from(start, inputs, outputs, 16, 8, 2)[0] == 2


def test_missing_output_periods_count_as_wrong():
    start, inputs, outputs = started(8, [9])
    assert count_errors_from(start, inputs, outputs[:1], 9, 8, 1)[0] == 1
    assert count_errors_from(start, inputs, outputs[:0], 9, 8, 1)[0] == 2


def test_output_edge_before_the_start_is_wrong():
    start, inputs, outputs = started(8, [9])
    errors, counts = count_errors_from(start, inputs, np.concatenate([[start - PERIOD / 4], outputs]), 9, 8, 1)
    assert errors == 1 and list(counts) == [8, 9]


def test_extra_output_edges_beyond_the_checked_periods_are_ignored():
    start, inputs, outputs = started(8, [10, 10, 4])
    assert count_errors_from(start, inputs, outputs, 10, 8, 2)[0] == 0
    assert count_errors_from(start, inputs, outputs, 10, 8, 3)[0] == 1


@pytest.mark.parametrize("start", [np.nan, np.inf])
def test_start_must_be_a_finite_time(start):
    _, inputs, outputs = started(8, [9])
    with pytest.raises(MeasureError):
        count_errors_from(start, inputs, outputs, 9, 8, 1)


def test_garbled_edges_from_the_start_raise():
    start, inputs, outputs = started(8, [9])
    with pytest.raises(MeasureError):
        count_errors_from(start, inputs[::-1], outputs, 9, 8, 1)
    with pytest.raises(MeasureError):
        count_errors_from(start, inputs[:5], outputs, 9, 8, 1)


# LOCK DETECTOR FLAGS
def test_wrong_flags_count_cycles_against_the_offsets():
    offsets = [0, 20e-12, 60e-12, -100e-12]
    ok = [0, 20e-12, -20e-12]
    assert wrong_flags(offsets, [(1, 1), (1, 1), (0, 0), (0, 0)], ok) == 0
    assert wrong_flags(offsets, [(1, 0), (1, 1), (0, 1), (1, 1)], ok) == 3
    assert wrong_flags(offsets[::-1], [(1, 1), (1, 1), (0, 0), (0, 0)], ok) == 4


def test_wrong_flags_needs_a_reading_for_every_offset():
    with pytest.raises(MeasureError):
        wrong_flags([0, 60e-12], [(1, 1)], [0])
    with pytest.raises(MeasureError):
        wrong_flags([0], [()], [0])


@pytest.mark.parametrize("lead, lag", [(33e-12, 47e-12), (47e-12, 33e-12)])
def test_paired_bisection_keeps_each_side_apart(lead, lag):
    calls = []

    def check(first, second):
        calls.append((first, second))
        return [first < lead, second < lag]
    found = paired_bisection(check, 20e-12, 60e-12, 4)
    assert found[0] == pytest.approx(lead, abs=40e-12 / 2 ** 5)
    assert found[1] == pytest.approx(lag, abs=40e-12 / 2 ** 5)
    assert len(calls) == 4


def test_paired_bisection_refuses_a_bad_check_or_range():
    with pytest.raises(MeasureError):
        paired_bisection(lambda first, second: [True], 20e-12, 60e-12, 4)
    with pytest.raises(MeasureError):
        paired_bisection(lambda first, second: [True, True], 60e-12, 20e-12, 4)

import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_div import count_errors, input_counts, pulse_widths, sampled_levels, threshold_by_bisection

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

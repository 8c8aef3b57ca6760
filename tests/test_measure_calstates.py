"""vctrl's mean over a window of a transient with uneven steps, and the worst of the state shifts."""

import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_calstates import window_mean, worst_shift


def test_mean_of_a_ramp_is_its_middle():
    t = np.linspace(0, 1e-6, 11)
    assert window_mean(t, 0.3 + 0.1e6 * t, 0.25e-6, 0.75e-6) == pytest.approx(0.35, rel=1e-12)


def test_mean_weights_time_not_samples():
    # High for the first quarter in 2 samples, low for the rest in 200: the time mean is 0.25, the sample mean 0.01
    t = np.concatenate([[0.0, 0.25], np.linspace(0.25 + 1e-9, 1.0, 200)])
    v = np.concatenate([[1.0, 1.0], np.zeros(200)])
    assert window_mean(t, v, 0.0, 1.0) == pytest.approx(0.25, abs=1e-6)


def test_window_edges_are_interpolated():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert window_mean(t, v, 0.5, 1.5) == pytest.approx(0.75)


def test_window_outside_the_record_or_empty_fails():
    t = np.linspace(0, 1, 5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.6, 0.6)
    with pytest.raises(MeasureError):
        window_mean(t, np.array([0, 1, np.nan, 1, 0]), 0.1, 0.9)


def test_worst_shift_by_magnitude_in_either_order():
    assert worst_shift({"fast": -2e-3, "slow": 1e-3}) == ("fast", -2e-3)
    assert worst_shift({"slow": 1e-3, "fast": -2e-3}) == ("fast", -2e-3)
    assert worst_shift({"a": 1e-4, "b": 3e-4}) == ("b", 3e-4)
    assert worst_shift({"b": 3e-4, "a": 1e-4}) == ("b", 3e-4)


def test_worst_shift_of_nothing_or_nan_fails():
    with pytest.raises(MeasureError):
        worst_shift({})
    with pytest.raises(MeasureError):
        worst_shift({"fast": float("nan"), "slow": 1e-3})

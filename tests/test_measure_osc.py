import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_osc import differential_frequency, local_gain_pct_per_v


def test_frequency_of_a_known_sine():
    t = np.linspace(0, 2e-9, 20001)
    v = np.sin(2 * np.pi * 3e9 * t + 0.3)
    assert differential_frequency(t, v, 0.2e-9, 1.9e-9) == pytest.approx(3e9, rel=1e-3)


def test_uneven_duty_cycle_averages_out():
    t = np.linspace(0, 4e-9, 40001)
    v = np.sin(2 * np.pi * 2e9 * t) + 0.3
    assert differential_frequency(t, v, 0.1e-9, 3.9e-9) == pytest.approx(2e9, rel=1e-3)


def test_window_with_too_few_crossings_fails():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        differential_frequency(t, np.sin(2 * np.pi * 0.8e9 * t + 1.0), 0.0, 0.5e-9)


def test_garbled_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        differential_frequency(t, np.full(11, np.nan), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        differential_frequency(t, np.zeros(10), 0.0, 1e-9)


def test_gain_of_an_exponential_tuning_curve():
    points = [(v, 5e9 * np.exp(0.65 * v)) for v in (0.2, 0.25, 0.3)]
    assert local_gain_pct_per_v(points) == pytest.approx([65, 65], rel=1e-6)


def test_gain_sign_and_order():
    rising = local_gain_pct_per_v([(0.3, 5.5e9), (0.2, 5.0e9)])
    falling = local_gain_pct_per_v([(0.2, 5.5e9), (0.3, 5.0e9)])
    assert rising[0] > 90 and falling[0] < -90


def test_gain_input_checks():
    with pytest.raises(MeasureError):
        local_gain_pct_per_v([(0.2, 5e9)])
    with pytest.raises(MeasureError):
        local_gain_pct_per_v([(0.2, 5e9), (0.2, 5.1e9)])
    with pytest.raises(MeasureError):
        local_gain_pct_per_v([(0.2, 5e9), (0.3, 0.0)])

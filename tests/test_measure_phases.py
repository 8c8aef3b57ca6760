import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_phases import rising_edges, spacing_errors, spread

PERIOD = 200e-12
ERRORS = np.array([2.0, -1.0, 0.0, 0.5, -1.5, 0.0, 1.0, -1.0]) * 1e-12   # sum to zero over a period


def edges(errors=ERRORS, periods=4, start=0.0):
    """Rising edge times of each phase for spacings of PERIOD / 8 plus errors."""
    offsets = np.concatenate([[0.0], np.cumsum(PERIOD / 8 + errors)[:-1]])
    return [start + offsets[k] + PERIOD * np.arange(periods) for k in range(8)]


def waves(time, errors=ERRORS, vdd=0.7):
    offsets = np.concatenate([[0.0], np.cumsum(PERIOD / 8 + errors)[:-1]])
    return [vdd / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (time - offsets[k]) / PERIOD))) for k in range(8)]


# SPACING ERRORS
def test_known_spacing_errors():
    assert spacing_errors(edges(), 0.0, 1e-9, 2) == pytest.approx(ERRORS, abs=1e-16)


def test_the_last_spacing_closes_on_the_next_ph0():
    found = spacing_errors(edges(), 0.0, 1e-9, 2)
    assert found[7] == pytest.approx(-1e-12, abs=1e-16)
    assert found.sum() == pytest.approx(0.0, abs=1e-16)


def test_a_late_edge_lengthens_the_spacing_before_it():
    shifted = edges()
    shifted[3] = shifted[3] + 3e-12
    found = spacing_errors(shifted, 0.0, 1e-9, 2)
    assert found[2] == pytest.approx(ERRORS[2] + 3e-12, abs=1e-16)
    assert found[3] == pytest.approx(ERRORS[3] - 3e-12, abs=1e-16)


def test_edges_outside_the_window_are_left_out():
    settled = edges()
    early = [np.concatenate([[times[0] - PERIOD - 7e-12 * k], times]) for k, times in enumerate(settled)]
    assert spacing_errors(early, 0.0, 1e-9, 2) == pytest.approx(ERRORS, abs=1e-16)


def test_errors_from_waveforms():
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    found = spacing_errors(rising_edges(time, waves(time), 0.35), 0.5 * PERIOD, 5.5 * PERIOD, 3)
    assert found == pytest.approx(ERRORS, abs=0.01e-12)


def test_falling_phases_are_not_rising_ones():
    time = np.arange(0, 6 * PERIOD, 0.25e-12)
    inverted = [0.7 - wave for wave in waves(time)]
    inverted[4] = waves(time)[4]
    with pytest.raises(MeasureError):
        spacing_errors(rising_edges(time, inverted, 0.35), 0.5 * PERIOD, 5.5 * PERIOD, 3)


# WHAT FAILS
def test_swapped_phases_fail():
    swapped = edges()
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(MeasureError):
        spacing_errors(swapped, 0.0, 1e-9, 2)


def test_a_missing_edge_fails():
    missing = edges()
    missing[5] = np.delete(missing[5], 1)
    with pytest.raises(MeasureError):
        spacing_errors(missing, 0.0, 1e-9, 2)


def test_a_missing_phase_fails():
    with pytest.raises(MeasureError):
        spacing_errors(edges()[:7], 0.0, 1e-9, 2)
    with pytest.raises(MeasureError):
        rising_edges(np.arange(10.0), [np.zeros(10)] * 7, 0.35)


def test_too_few_periods_fail():
    with pytest.raises(MeasureError):
        spacing_errors(edges(periods=2), 0.0, 1e-9, 2)
    with pytest.raises(MeasureError):
        spacing_errors(edges(periods=4), 0.0, 1e-9, 4)


def test_a_garbled_edge_fails():
    garbled = edges()
    garbled[1] = np.array(garbled[1])
    garbled[1][2] = np.nan
    with pytest.raises(MeasureError):
        spacing_errors(garbled, 0.0, 1e-9, 2)


# SPREAD OVER SEEDS
def test_spread_known_answer():
    seeds = np.zeros((4, 8))
    seeds[:, 1] = [1.0, 3.0, 1.0, 3.0]     # mean 2, sigma 2 / sqrt(3)
    worst, spacing, means, sigmas = spread(seeds)
    assert worst == pytest.approx(2 + 3 * 2 / np.sqrt(3))
    assert spacing == 1 and means[1] == pytest.approx(2.0) and sigmas[1] == pytest.approx(2 / np.sqrt(3))


def test_spread_counts_a_negative_mean():
    seeds = np.zeros((4, 8))
    seeds[:, 6] = [-1.0, -3.0, -1.0, -3.0]
    worst, spacing, _, _ = spread(seeds)
    assert worst == pytest.approx(2 + 3 * 2 / np.sqrt(3)) and spacing == 6


def test_spread_picks_the_worst_in_either_order():
    seeds = np.zeros((4, 8))
    seeds[:, 0] = [0.5, -0.5, 0.5, -0.5]
    seeds[:, 7] = [2.0, 0.0, 2.0, 0.0]
    worst, spacing, _, _ = spread(seeds)
    assert spacing == 7 and worst == pytest.approx(1 + 3 * 2 / np.sqrt(3))
    worst_reversed, spacing_reversed, _, _ = spread(seeds[:, ::-1])
    assert spacing_reversed == 0 and worst_reversed == pytest.approx(worst)


def test_spread_needs_seeds_and_finite_values():
    with pytest.raises(MeasureError):
        spread(np.zeros((1, 8)))
    with pytest.raises(MeasureError):
        spread(np.zeros((4, 7)))
    seeds = np.zeros((4, 8))
    seeds[2, 3] = np.nan
    with pytest.raises(MeasureError):
        spread(seeds)

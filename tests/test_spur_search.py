import importlib.util
from pathlib import Path

import numpy as np
import pytest

from diglane.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("spur", Path(__file__).resolve().parent.parent / "benches" / "spur.py")
spur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spur)

SLOPE = 0.5e6   # V a cycle per second of lag, 0.5 uV per ps


class Runs:
    """measure for the search: the drift of each offset from drift(offset), and every call kept."""

    def __init__(self, drift):
        self.drift, self.calls = drift, []

    def __call__(self, offsets):
        self.calls.append(list(offsets))
        return [self.drift(offset) for offset in offsets]


def line(zero, slope=SLOPE):
    return lambda offset: slope * (offset - zero)


# ONE RUN
def test_a_guess_inside_the_tolerance_takes_one_run():
    runs = Runs(line(3.0e-12))
    offset, drift, points = spur.search(runs, 2.4e-12, SLOPE)
    assert runs.calls == [[2.4e-12]]
    assert offset == 2.4e-12
    assert drift == pytest.approx(-0.3e-6)
    assert points == [(2.4e-12, drift)]


# SLOPE STEP
@pytest.mark.parametrize("zero", [8e-12, -4e-12])
def test_the_second_run_lands_on_the_zero_of_a_typical_slope(zero):
    runs = Runs(line(zero))
    offset, drift, _ = spur.search(runs, 2.4e-12, SLOPE)
    assert runs.calls == [[2.4e-12], [pytest.approx(zero)]]
    assert offset == pytest.approx(zero)
    assert abs(drift) < 1e-9


def test_a_lagging_edge_raises_the_drift_so_the_step_has_the_right_sign():
    # The zero lies 6 ps after the guess; a step the wrong way would double the drift
    runs = Runs(line(8.4e-12, slope=1.0e6))
    offset, drift, _ = spur.search(runs, 2.4e-12, 2.0e6)
    assert runs.calls[1][0] == pytest.approx(5.4e-12)
    assert abs(drift) < spur.TOLERANCE
    assert offset > 5.4e-12


# FURTHER RUNS
def test_a_steep_zero_is_found_without_running_the_first_two_offsets_again():
    # Flat far from its zero and steep within 1 ps of it, as at ff
    curve = lambda offset: 0.4e6 * (offset - 2.3e-12) + 5e6 * np.tanh((offset - 2.3e-12) / 0.5e-12) * 0.5e-12
    runs = Runs(curve)
    offset, drift, points = spur.search(runs, -4e-12, SLOPE)
    assert abs(drift) < spur.TOLERANCE
    assert abs(offset - 2.3e-12) < 0.2e-12
    assert all(len(call) == 1 for call in runs.calls)
    assert 3 <= len(runs.calls) == len(points) <= 1 + spur.STEPS
    assert len({call[0] for call in runs.calls}) == len(runs.calls)


def test_a_search_that_does_not_converge_fails():
    runs = Runs(lambda offset: 5e-6 * np.sign(offset - 1e-12) + 1e3 * (offset - 1e-12))
    with pytest.raises(MeasureError):
        spur.search(runs, 4e-12, SLOPE)
    assert len(runs.calls) == 1 + spur.STEPS


def test_a_drift_that_falls_with_lag_fails():
    with pytest.raises(MeasureError):
        spur.search(Runs(line(6e-12, slope=-SLOPE)), 2.4e-12, SLOPE)


# REFUSALS
def test_a_step_beyond_the_limit_fails_before_it_runs():
    runs = Runs(line(300e-12))
    with pytest.raises(MeasureError):
        spur.search(runs, 2.4e-12, SLOPE)
    assert len(runs.calls) == 1


@pytest.mark.parametrize("reply", [[np.nan], [], [0.1e-6, 0.2e-6]])
def test_a_garbled_run_fails(reply):
    with pytest.raises(MeasureError):
        spur.search(lambda offsets: reply, 2.4e-12, SLOPE)


def test_a_slope_that_is_not_positive_fails():
    with pytest.raises(MeasureError):
        spur.search(Runs(line(3e-12)), 2.4e-12, 0.0)

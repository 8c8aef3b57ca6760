"""The gain trim's rule: icp = round(15 x 3.25 GHz/V / slope) over the half ladder on the locking side."""

import pytest

from diglane.ngspice import SimulationError
from diglane.top import trim_code, trim_side


def test_nominal_slope_gives_the_nominal_code():
    assert trim_code(0.35, 4.8e9, 0.448, 4.8e9 + 3.25e9 * 0.098) == (15, pytest.approx(3.25e9))


def test_half_the_slope_doubles_the_code():
    code, slope = trim_code(0.35, 4.8e9, 0.448, 4.8e9 + 1.625e9 * 0.098)
    assert code == 30 and slope == pytest.approx(1.625e9)


def test_slope_from_the_lower_side_keeps_its_sign():
    # mid above the side level: the same rising ring gives the same code
    assert trim_code(0.35, 5.2e9, 0.252, 5.2e9 - 2.6e9 * 0.098)[0] == 19


def test_side_follows_the_count_at_mid():
    assert trim_side(0.7, 4.838e9, 5.0e9) == pytest.approx(0.448)
    assert trim_side(0.7, 5.203e9, 5.0e9) == pytest.approx(0.252)


def test_falling_or_flat_ring_is_cal_fail():
    with pytest.raises(SimulationError):
        trim_code(0.35, 4.8e9, 0.448, 4.7e9)
    with pytest.raises(SimulationError):
        trim_code(0.35, 4.8e9, 0.448, 4.8e9)
    with pytest.raises(SimulationError):
        trim_code(0.35, 4.8e9, 0.35, 4.9e9)


def test_code_out_of_range_is_cal_fail():
    with pytest.raises(SimulationError):
        trim_code(0.35, 4.8e9, 0.448, 4.8e9 + 0.1e9 * 0.098)


def test_missing_or_garbled_count_fails():
    with pytest.raises(SimulationError):
        trim_code(0.35, None, 0.448, 5.0e9)
    with pytest.raises(SimulationError):
        trim_code(0.35, 4.8e9, 0.448, float("nan"))

"""The gain trim's rule: icp = trial x 2 pi N fc (1 + Rforce/R) / (count difference), and cal_fail outside its range."""

import pytest

from diglane.ngspice import SimulationError
from diglane.top import FC_TARGET_HZ, FORCE_SHARE, trim_code


def test_nominal_loop_gives_the_nominal_code():
    # 4 uA through 10 kOhm and the force path's 2 kOhm at 3.25 GHz/V moves the ring by 156 MHz; at N = 16 that
    # asks for 14.5 uA
    assert FC_TARGET_HZ == pytest.approx(4.7e6)
    assert FORCE_SHARE == pytest.approx(0.2)
    assert trim_code(4, 156e6, 16) == 15


def test_half_the_difference_doubles_the_code():
    assert trim_code(4, 78e6, 16) == 29


def test_code_follows_the_ratio():
    assert trim_code(4, 156e6, 8) == 7


def test_code_follows_the_trial():
    assert trim_code(8, 312e6, 16) == 15


def test_falling_or_flat_ring_is_cal_fail():
    with pytest.raises(SimulationError):
        trim_code(4, -130e6, 16)
    with pytest.raises(SimulationError):
        trim_code(4, 0.0, 16)


def test_code_out_of_range_is_cal_fail():
    with pytest.raises(SimulationError):
        trim_code(4, 50e6, 16)
    with pytest.raises(SimulationError):
        trim_code(4, 5e9, 16)


def test_missing_or_garbled_count_fails():
    with pytest.raises(SimulationError):
        trim_code(4, None, 16)
    with pytest.raises(SimulationError):
        trim_code(4, float("nan"), 16)

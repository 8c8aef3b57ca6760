import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_pump import (charge, mean_before, pulsed_mismatch_pct, settle_time, spread_pct, step_response,
                                  turn_on_time, worst_relative_error_pct, worst_sigma)


# CHARGE
def test_charge_of_a_pulse():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t >= 2e-9) & (t < 3e-9), 15e-6, 0.0)
    assert charge(t, current, 0, 10e-9) == pytest.approx(15e-15, rel=2e-3)


def test_charge_keeps_its_sign():
    t = np.linspace(0, 10e-9, 10001)
    assert charge(t, np.full_like(t, -2e-6), 1e-9, 6e-9) == pytest.approx(-10e-15, rel=1e-6)


def test_charge_window_outside_fails():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        charge(t, np.zeros_like(t), 5e-9, 12e-9)


def test_charge_garbled_input_fails():
    with pytest.raises(MeasureError):
        charge([0, 1e-9, 2e-9], [0, np.nan, 0], 0, 2e-9)


# PULSED MISMATCH
def test_pulsed_mismatch_removes_injection():
    icp, mismatch, injected = 15e-6, 0.02, 0.3e-15
    short = mismatch * icp * 100e-12 + injected
    long = mismatch * icp * 400e-12 + injected
    assert pulsed_mismatch_pct(short, long, 100e-12, 400e-12, icp) == pytest.approx(2.0, rel=1e-9)


def test_pulsed_mismatch_sign_follows_the_larger_current():
    icp = 15e-6
    assert pulsed_mismatch_pct(0.0, -icp * 300e-12 * 0.01, 100e-12, 400e-12, icp) == pytest.approx(-1.0)


def test_pulsed_mismatch_widths_in_wrong_order_fail():
    with pytest.raises(MeasureError):
        pulsed_mismatch_pct(1e-15, 2e-15, 400e-12, 100e-12, 15e-6)


def test_pulsed_mismatch_missing_value_fails():
    with pytest.raises(MeasureError):
        pulsed_mismatch_pct(None, 2e-15, 100e-12, 400e-12, 15e-6)


# SETTLING
def test_settle_time_of_an_exponential():
    t = np.linspace(0, 1e-6, 100001)
    v = 1 - np.exp(-t / 50e-9)
    # within 1% of the final value after ln(100) time constants
    assert settle_time(t, v, 0.01) == pytest.approx(50e-9 * np.log(100), rel=1e-2)


def test_settle_time_counts_from_start():
    t = np.linspace(0, 1e-6, 100001)
    v = np.where(t < 100e-9, 0.0, 1 - np.exp(-(t - 100e-9) / 50e-9))
    assert settle_time(t, v, 0.01, start=100e-9) == pytest.approx(50e-9 * np.log(100), rel=1e-2)


def test_settle_time_sees_a_late_excursion():
    t = np.linspace(0, 1e-6, 1001)
    v = np.ones_like(t)
    v[600] = 1.5
    assert settle_time(t, v, 0.01) == pytest.approx(t[601])


def test_settle_time_none_when_still_moving():
    t = np.linspace(0, 1e-6, 1001)
    assert settle_time(t, t * 1e6, 1e-3) is None


def test_settle_time_garbled_input_fails():
    with pytest.raises(MeasureError):
        settle_time([0, 1, 2], [0, 1], 0.01)


# FORCE ERROR
def test_worst_error_picks_largest_in_either_order():
    assert worst_relative_error_pct([0.252, 0.36], [0.252, 0.35]) == pytest.approx(100 / 35)
    assert worst_relative_error_pct([0.36, 0.252], [0.35, 0.252]) == pytest.approx(100 / 35)


def test_worst_error_is_relative_to_target():
    assert worst_relative_error_pct([0.25], [0.5]) == pytest.approx(50.0)


def test_worst_error_missing_value_fails():
    with pytest.raises(MeasureError):
        worst_relative_error_pct([0.35, np.nan], [0.35, 0.448])
    with pytest.raises(MeasureError):
        worst_relative_error_pct([], [])


# SWITCH TURN-ON
def _switch(delay, on=15e-6, rise=5e-12):
    t = np.linspace(0, 2e-9, 20001)
    gate = np.clip((t - 0.5e-9) / 20e-12, 0, 1) * 0.7            # crosses 0.35 V at 0.51 ns
    current = np.clip((t - 0.51e-9 - delay + 0.9 * rise) / rise, 0, 1) * on   # reaches 90% at 0.51 ns + delay
    return t, gate, current


def test_turn_on_of_a_known_switch():
    t, gate, current = _switch(12e-12)
    assert turn_on_time(t, gate, current, 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9)) == pytest.approx(12e-12, abs=0.2e-12)


def test_turn_on_orders_two_switches():
    fast = turn_on_time(*_switch(8e-12), 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9))
    slow = turn_on_time(*_switch(24e-12), 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9))
    assert slow == pytest.approx(3 * fast, rel=0.05)


def test_switch_that_never_turns_on_gives_none():
    t, gate, _ = _switch(12e-12)
    assert turn_on_time(t, gate, np.full_like(t, -1e-9), 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9)) is None
    assert turn_on_time(t, gate, np.zeros_like(t), 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9)) is None


def test_current_of_the_wrong_sign_never_turns_on():
    t, gate, current = _switch(12e-12)
    assert turn_on_time(t, gate, -current, 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9)) is None


def test_gate_that_never_rises_or_garbled_input_fails():
    t, _, current = _switch(12e-12)
    with pytest.raises(MeasureError):
        turn_on_time(t, np.zeros_like(t), current, 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9))
    with pytest.raises(MeasureError):
        turn_on_time(t, np.full_like(t, np.nan), current, 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9))
    with pytest.raises(MeasureError):
        turn_on_time(t, t * 0, current[:-1], 0.7, 0.3e-9, 1.5e-9, (0.75e-9, 0.85e-9))
    with pytest.raises(MeasureError):
        turn_on_time(t, _switch(12e-12)[1], current, 0.7, 0.3e-9, 1.5e-9, (3e-9, 4e-9))


# SPREAD AND SIGMA
def test_spread_of_known_values():
    assert spread_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)


def test_spread_needs_finite_values_and_a_positive_mean():
    with pytest.raises(MeasureError):
        spread_pct([10.0])
    with pytest.raises(MeasureError):
        spread_pct([10.0, np.nan, 11.0])
    with pytest.raises(MeasureError):
        spread_pct([-1.0, -2.0])


def test_worst_sigma_picks_the_wider_point_in_either_order():
    narrow, wide = [1.0, 1.0, 1.0, 1.0], [0.0, 2.0, 0.0, 2.0]
    assert worst_sigma(np.array([narrow, wide]).T) == pytest.approx(np.std(wide, ddof=1))
    assert worst_sigma(np.array([wide, narrow]).T) == pytest.approx(np.std(wide, ddof=1))


def test_worst_sigma_garbled_input_fails():
    with pytest.raises(MeasureError):
        worst_sigma([[1.0, 2.0]])
    with pytest.raises(MeasureError):
        worst_sigma([[1.0, np.nan], [2.0, 3.0]])


# AMPLIFIER STEP
def _loop(zeta, omega=2 * np.pi * 20e6, at=20e-9, step=0.01):
    """Second-order step of the follower and an exponential tail on control, both starting at at."""
    t = np.linspace(0, 320e-9, 32001)
    x = np.clip(t - at, 0, None)
    root = np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * omega * x) * (np.cos(omega * root * x) + zeta / root * np.sin(omega * root * x))
    follower = 0.35 + step * response
    control = 0.5 + 5e-3 * np.exp(-x / 10e-9) * (x > 0)
    return t, follower, control, at, step


def test_step_of_a_damped_loop():
    t, follower, control, at, step = _loop(0.7)
    settle, overshoot, swings = step_response(t, follower, control, at, step, 0.2e-3, 0.1, 50e-9)
    # 5 mV tail into 0.2 mV after ln(25) time constants; 4.6% overshoot of a 0.7 damping
    assert settle == pytest.approx(10e-9 * np.log(25), rel=0.02)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.7 / np.sqrt(1 - 0.49)), rel=0.02)
    assert swings == 0


def test_ringing_loop_counts_its_swings():
    t, follower, control, at, step = _loop(0.1)
    _, overshoot, swings = step_response(t, follower, control, at, step, 0.2e-3, 0.1, 50e-9)
    # still ringing at the end, so the last value is a little off and the overshoot only near 73%
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.1 / np.sqrt(0.99)), rel=0.05)
    assert swings >= 5


def test_step_down_keeps_the_sense_of_overshoot():
    t, follower, control, at, step = _loop(0.3, step=-0.01)
    _, overshoot, swings = step_response(t, follower, control, at, step, 0.2e-3, 0.1, 50e-9)
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.3 / np.sqrt(0.91)), rel=0.02)
    # 37% over, then 14% under, then 5% over, inside the 10% band
    assert swings == 2


def test_control_still_moving_has_no_settle_time():
    t, follower, _, at, step = _loop(0.7)
    settle, _, _ = step_response(t, follower, 0.5 + 1e-3 * t / 1e-7, at, step, 0.2e-3, 0.1, 50e-9)
    assert settle is None


def test_step_garbled_input_fails():
    t, follower, control, at, step = _loop(0.7)
    with pytest.raises(MeasureError):
        step_response(t, follower, control, 400e-9, step, 0.2e-3, 0.1, 50e-9)
    with pytest.raises(MeasureError):
        step_response(t, follower, control[:-1], at, step, 0.2e-3, 0.1, 50e-9)
    with pytest.raises(MeasureError):
        step_response(t, follower * np.nan, control, at, step, 0.2e-3, 0.1, 50e-9)
    with pytest.raises(MeasureError):
        step_response(t, follower, control, at, 0.0, 0.2e-3, 0.1, 50e-9)


# LEVEL BEFORE AN EDGE
def test_mean_before_an_edge_takes_only_its_window():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t <= 50e-9, 0.35, 0.39)
    assert mean_before(t, v, 50e-9, 10e-9) == pytest.approx(0.35)
    assert mean_before(t, v, 100e-9, 10e-9) == pytest.approx(0.39)


def test_mean_before_an_edge_garbled_input_fails():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        mean_before(t, np.full_like(t, np.nan), 50e-9, 10e-9)
    with pytest.raises(MeasureError):
        mean_before(t, t, 50e-9, 0.01e-9)
    with pytest.raises(MeasureError):
        mean_before(t, t, 50e-9, -1e-9)

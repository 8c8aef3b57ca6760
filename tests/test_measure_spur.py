import numpy as np
import pytest

from diglane.measure import MeasureError
from diglane.measure_spur import charge_drift, cycle_samples, find_edge, pin_offsets, secant_offset

PERIOD = 3.2e-9
C1, C2 = 13e-12, 0.9e-12


def filter_waveforms(cycles, net_current, pulse_charge=0.0, tau=10e-9, points_per_cycle=64):
    """vctrl and C1's node of an RC filter fed a steady net current, with a pump pulse of charge pulse_charge
    in and out again at each reference edge and an exchange between C1 and C2 that decays with tau."""
    t = np.arange(cycles * points_per_cycle + 1) * PERIOD / points_per_cycle
    level = 0.35 + net_current * t / (C1 + C2)
    exchange = 2e-3 * np.exp(-t / tau)
    phase = (t / PERIOD) % 1
    kick = np.where(phase < 0.05, pulse_charge / C2, 0.0)
    vctrl = level + exchange * C1 / (C1 + C2) + kick
    vc1 = level - exchange * C2 / (C1 + C2)
    return t, vctrl, vc1


# SAMPLES
def test_cycle_samples_land_on_their_times():
    t = np.linspace(0, 10e-9, 1001)
    samples = cycle_samples(t, 2 * t, 1e-9, 2e-9, 4)
    assert samples == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9])


def test_cycle_samples_outside_the_waveform_fail():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        cycle_samples(t, t, 1e-9, 3.2e-9, 4)
    with pytest.raises(MeasureError):
        cycle_samples(t, t, -1e-9, 1e-9, 2)


def test_garbled_waveform_fails():
    t = np.linspace(0, 10e-9, 101)
    v = np.zeros(101)
    v[50] = np.nan
    with pytest.raises(MeasureError):
        cycle_samples(t, v, 1e-9, 1e-9, 3)
    with pytest.raises(MeasureError):
        cycle_samples(t[::-1], np.zeros(101), 1e-9, 1e-9, 3)
    with pytest.raises(MeasureError):
        cycle_samples(t, np.zeros(100), 1e-9, 1e-9, 3)


# DRIFT
@pytest.mark.parametrize("current", [160e-9, -20e-9])
def test_drift_of_a_known_net_current(current):
    t, vctrl, vc1 = filter_waveforms(12, current, pulse_charge=0.2e-15)
    first = 2.5 * PERIOD
    drift = charge_drift(cycle_samples(t, vc1, first, PERIOD, 6), cycle_samples(t, vctrl, first, PERIOD, 6), C1, C2)
    assert drift == pytest.approx(current * PERIOD / (C1 + C2), rel=1e-6)


def test_drift_ignores_the_exchange_between_c1_and_c2():
    # vctrl alone would read the decaying exchange as a drift of tens of uV a cycle
    t, vctrl, vc1 = filter_waveforms(8, 0.0, tau=12e-9)
    first = 2.5 * PERIOD
    samples_vctrl = cycle_samples(t, vctrl, first, PERIOD, 4)
    assert abs(np.polyfit(np.arange(4), samples_vctrl, 1)[0]) > 20e-6
    assert abs(charge_drift(cycle_samples(t, vc1, first, PERIOD, 4), samples_vctrl, C1, C2)) < 1e-12


def test_drift_weights_c1_and_c2_the_right_way_round():
    vc1, vctrl = np.array([0.30, 0.30, 0.30]), np.array([0.30, 0.31, 0.32])
    assert charge_drift(vc1, vctrl, C1, C2) == pytest.approx(0.01 * C2 / (C1 + C2))
    assert charge_drift(vctrl, vc1, C1, C2) == pytest.approx(0.01 * C1 / (C1 + C2))


def test_drift_refuses_bad_input():
    with pytest.raises(MeasureError):
        charge_drift([0.3], [0.3], C1, C2)
    with pytest.raises(MeasureError):
        charge_drift([0.3, 0.3], [0.3, np.nan], C1, C2)
    with pytest.raises(MeasureError):
        charge_drift([0.3, 0.3, 0.3], [0.3, 0.3], C1, C2)
    with pytest.raises(MeasureError):
        charge_drift([0.3, 0.3], [0.3, 0.3], 0.0, C2)


# EDGE SEARCH
def linear_filter(net_current, icp=13e-6):
    """Drift of a filter whose net current is offset by icp for the feedback's lag, as the PFD gives."""
    def drift(offset):
        return (net_current + icp * offset / PERIOD) * PERIOD / (C1 + C2)
    return drift


def test_secant_finds_the_zero_of_a_line():
    drift = linear_filter(-160e-9)
    points = [(0.0, drift(0.0)), (10e-12, drift(10e-12))]
    assert secant_offset(points, 100e-12) == pytest.approx(160e-9 / 13e-6 * PERIOD)


def test_secant_refuses_a_drift_that_falls_with_lag():
    with pytest.raises(MeasureError):
        secant_offset([(0.0, 1e-6), (10e-12, -1e-6)], 100e-12)
    with pytest.raises(MeasureError):
        secant_offset([(0.0, 1e-6), (0.0, 2e-6)], 100e-12)
    with pytest.raises(MeasureError):
        secant_offset([(0.0, 1e-6)], 100e-12)


def test_secant_refuses_an_edge_beyond_its_limit():
    drift = linear_filter(-2e-6)
    with pytest.raises(MeasureError):
        secant_offset([(0.0, drift(0.0)), (10e-12, drift(10e-12))], 100e-12)


@pytest.mark.parametrize("current, sign", [(-160e-9, 1), (60e-9, -1)])
def test_edge_offset_has_the_sign_that_cancels_the_current(current, sign):
    # A current that drains the filter needs the feedback to lag (positive), one that fills it to lead
    calls = []
    drift = linear_filter(current)

    def measure(offsets):
        calls.append(list(offsets))
        return [drift(offset) for offset in offsets]

    offset, found, points = find_edge(measure, (0.0, 10e-12), 1e-6, 4, 100e-12)
    assert np.sign(offset) == sign
    assert offset == pytest.approx(-current / 13e-6 * PERIOD, rel=1e-6)
    assert abs(found) < 1e-6
    assert calls[0] == [0.0, 10e-12] and len(calls) == 2


def test_edge_search_steps_through_a_curved_drift():
    def measure(offsets):
        return [(-100e-9 + 13e-6 * (x + 0.3 * x * x / 20e-12) / PERIOD) * PERIOD / (C1 + C2) for x in offsets]

    offset, found, points = find_edge(measure, (0.0, 10e-12), 1e-6, 4, 100e-12)
    assert abs(found) < 1e-6
    assert len(points) > 3


def test_edge_search_that_does_not_converge_fails():
    # A drift that jumps by 2 uV between any two runs never settles under 1 uV
    state = {"runs": 0}

    def measure(offsets):
        state["runs"] += 1
        bias = 2e-6 if state["runs"] % 2 else -2e-6
        return [linear_filter(-100e-9)(x) + bias for x in offsets]

    with pytest.raises(MeasureError, match="after 3 steps"):
        find_edge(measure, (0.0, 10e-12), 1e-6, 3, 100e-12)
    assert state["runs"] == 4


def test_edge_search_refuses_a_short_answer():
    with pytest.raises(MeasureError):
        find_edge(lambda offsets: [0.0], (0.0, 10e-12), 1e-6, 3, 100e-12)


def test_edge_search_brackets_a_kinked_drift():
    # Drift against offset as the ff corner gave it, steepening between -2.4 and -1.7 ps
    offsets = np.array([-10.0, -2.963, -2.443, -2.166, -1.720, 0.0]) * 1e-12
    drifts = np.array([-10.365, -1.556, -1.346, -0.306, 2.167, 4.364]) * 1e-6
    calls = []

    def measure(values):
        calls.append(list(values))
        return [float(np.interp(x, offsets, drifts)) for x in values]

    offset, found, points = find_edge(measure, (0.0, -10e-12), 1e-6, 4, 100e-12)
    assert abs(found) < 1e-6
    assert -2.4e-12 < offset < -1.7e-12
    assert len(calls) <= 4


def test_edge_search_refuses_a_bracket_that_falls_with_lag():
    with pytest.raises(MeasureError, match="does not rise"):
        find_edge(lambda values: [-1e-6 * x / 1e-12 - 1e-6 for x in values], (0.0, -10e-12), 1e-7, 4, 100e-12)


# OFFSET AT THE PINS
def clocks(delay, cycles=6, first=0.1e-9, vdd=0.7, step=1e-12):
    """ref with rising edges at first + k PERIOD, and fb the same clock delay later, both with 20 ps ramps."""
    t = np.arange(0, first + cycles * PERIOD, step)

    def square(start):
        since = np.mod(t - start + PERIOD / 4, PERIOD) - PERIOD / 4     # from the nearest rising edge
        rising = np.clip(since / 20e-12 + 0.5, 0, 1)
        falling = np.clip((PERIOD / 2 - since) / 20e-12 + 0.5, 0, 1)
        return vdd * np.minimum(rising, falling)

    return t, square(first), square(first + delay)


@pytest.mark.parametrize("delay", [17e-12, -6e-12])
def test_pin_offsets_follow_the_delay_and_its_sign(delay):
    t, ref, fb = clocks(delay)
    offsets = pin_offsets(t, ref, fb, 0.35, 0.1e-9 + 1.75 * PERIOD, 0.1e-9 + 4.25 * PERIOD)
    assert len(offsets) == 3
    assert offsets == pytest.approx(np.full(3, delay), rel=0, abs=0.05e-12)


def test_pin_offsets_swapped_clocks_change_sign():
    t, ref, fb = clocks(17e-12)
    assert np.mean(pin_offsets(t, fb, ref, 0.35, 0.2e-9, 0.1e-9 + 4.5 * PERIOD)) == pytest.approx(-17e-12, rel=1e-3)


def test_pin_offsets_without_edges_fail():
    t, ref, fb = clocks(17e-12)
    with pytest.raises(MeasureError):
        pin_offsets(t, ref, np.zeros_like(fb), 0.35, 0.0, t[-1])
    with pytest.raises(MeasureError):
        pin_offsets(t, ref, fb, 0.35, t[-1] + 1e-9, t[-1] + 2e-9)


def test_pin_offsets_refuse_a_missing_fb_edge():
    t, ref, fb = clocks(17e-12)
    fb[(t > 0.1e-9 + 2.6 * PERIOD) & (t < 0.1e-9 + 3.6 * PERIOD)] = 0.0
    with pytest.raises(MeasureError):
        pin_offsets(t, ref, fb, 0.35, 0.2e-9, 0.1e-9 + 4.5 * PERIOD)

import numpy as np
import pytest
from scipy import optimize
from scipy.integrate import solve_ivp

from diglane import model


def approx(expected, **tolerance):
    """pytest.approx without its absolute floor of 1e-12, which would pass any value in seconds or coulombs."""
    return pytest.approx(expected, **({"rel": 1e-6, "abs": 0} | tolerance))


R, C1, C2 = 10e3, 13e-12, 0.9e-12
KVCO = 4.46e9
PERIOD = 1 / model.REFERENCE_HZ


def straight_ring(kvco=KVCO, centre=5e9):
    return model.Ring.from_points([(0.2, centre - 0.15 * kvco), (0.5, centre + 0.15 * kvco)])


def sampled(scale=1.0, c2=C2, turn_on=0.0, static_error=0.0, reset=60e-12, ring=None):
    """The tt loop, or with C1 and C2 scaled up and Icp down by scale, which keeps its shape at a lower crossover."""
    pump = model.Pump(10e-6 / scale, turn_on, static_error)
    return model.SampledLoop(ring or straight_ring(), model.Filter(R, C1 * scale, c2 * scale), pump, 16, reset)


# LINEAR LOOP
def test_crossover_and_margin_without_the_ripple_capacitor():
    icp, ratio = 10e-6, 16
    loop = model.LinearLoop(icp, R, C1, 0.0, KVCO, ratio, hold=False)

    # |L| = a sqrt(1 + (w R C1)^2) / w^2 = 1 with a = Icp Kvco / (N C1)
    a = icp * KVCO / (ratio * C1)
    squared = 0.5 * (a * a * (R * C1) ** 2 + np.sqrt(a ** 4 * (R * C1) ** 4 + 4 * a * a))
    omega = np.sqrt(squared)
    assert loop.crossover() == approx(omega / (2 * np.pi), rel=1e-6)
    assert loop.margin() == approx(np.degrees(np.arctan(omega * R * C1)), rel=1e-6)


def test_closed_loop_bandwidth_of_the_second_order_loop():
    icp, ratio = 10e-6, 16
    loop = model.LinearLoop(icp, R, C1, 0.0, KVCO, ratio, hold=False)
    natural = np.sqrt(icp * KVCO / (ratio * C1))
    damping = 0.5 * R * C1 * natural
    term = 1 + 2 * damping ** 2
    expected = natural * np.sqrt(term + np.sqrt(term ** 2 + 1)) / (2 * np.pi)
    assert loop.bandwidth() == approx(expected, rel=1e-6)


def test_ripple_capacitor_and_hold_cost_margin():
    bare = model.LinearLoop(10e-6, R, C1, C2, KVCO, 16, hold=False)
    held = model.LinearLoop(10e-6, R, C1, C2, KVCO, 16, hold=True)
    crossover = bare.crossover()
    pole = np.arctan(2 * np.pi * crossover * R * bare.series)
    zero = np.arctan(2 * np.pi * crossover * R * C1)
    assert bare.margin() == approx(np.degrees(zero - pole), rel=1e-6)

    # The hold's delay of T/2 takes 180 fc T degrees, and its droop moves the crossover by under 0.1%
    assert bare.margin() - held.margin() == approx(180 * crossover * PERIOD, rel=0.05)
    assert held.crossover() == approx(crossover, rel=1e-3)
    assert held.figures()["hold_counted"] and not bare.figures()["hold_counted"]


def test_crossover_follows_the_gain_product():
    slow = model.LinearLoop(10e-6, R, C1, C2, KVCO, 16)
    fast = model.LinearLoop(20e-6, R, C1, C2, KVCO, 16)
    assert 1.6 < fast.crossover() / slow.crossover() < 2.0
    assert model.LinearLoop(10e-6, R, C1, C2, KVCO, 8).crossover() == approx(fast.crossover(), rel=1e-9)


def test_rational_hold_follows_the_exact_hold():
    loop = model.LinearLoop(10e-6, R, C1, C2, KVCO, 16)
    frequency = np.geomspace(1e3, model.REFERENCE_HZ / 10, 61)
    s = 2j * np.pi * frequency
    exact = (1 - np.exp(-s * PERIOD)) / (s * PERIOD)
    assert np.max(np.abs(loop.hold_system()(s) / exact - 1)) < 1e-9


@pytest.mark.parametrize("icp, kvco, ratio", [(10e-6, KVCO, 16), (31e-6, 2 * KVCO, 8)])
def test_held_loop_figures_agree_with_the_exact_hold(icp, kvco, ratio):
    # The second loop crosses near fref/11, where the hold's phase matters most
    loop = model.LinearLoop(icp, R, C1, C2, kvco, ratio)
    crossover = optimize.brentq(lambda f: abs(loop.open_loop(f)) - 1, 1e5, 0.5 * model.REFERENCE_HZ,
                                xtol=1e-9, rtol=1e-15)
    assert loop.crossover() == approx(crossover, rel=1e-8)
    assert loop.margin() == approx(180 + loop.phase_deg(crossover), rel=0, abs=1e-6)
    bandwidth = optimize.brentq(lambda f: abs(loop.closed_loop(f)) - 2 ** -0.5, crossover, 3 * crossover,
                                xtol=1e-9, rtol=1e-15)
    assert loop.bandwidth() == approx(bandwidth, rel=1e-8)


@pytest.mark.parametrize("values", [
    dict(icp=-10e-6), dict(icp=0.0), dict(kvco=float("nan")), dict(c2=-1e-12), dict(r=0.0), dict(ratio=float("inf")),
])
def test_linear_loop_refuses_garbled_values(values):
    arguments = dict(icp=10e-6, r=R, c1=C1, c2=C2, kvco=KVCO, ratio=16) | values
    with pytest.raises(ValueError):
        model.LinearLoop(**arguments)


# NOISE TRANSFERS
def test_transfers_at_their_limits():
    loop = model.LinearLoop(10e-6, R, C1, C2, KVCO, 16)
    low, high = 1e3, 1e9
    assert abs(loop.reference_transfer(low)) == approx(16, rel=1e-3)
    assert abs(loop.pump_transfer(low)) == approx(2 * np.pi * 16 / 10e-6, rel=1e-3)
    assert abs(loop.ring_transfer(high)) == approx(1, rel=1e-3)
    assert abs(loop.ring_transfer(low)) < 1e-4
    assert abs(loop.reference_transfer(high)) < 1e-3


def test_resistor_transfer_far_outside_the_loop():
    loop = model.LinearLoop(10e-6, R, C1, C2, KVCO, 16, hold=False)
    frequency = 1e9
    s = 2j * np.pi * frequency

    # A divider of C1, R and C2 onto vctrl, then the ring's integration, with the loop open at this frequency
    divider = (1 / (s * C2)) / (1 / (s * C1) + R + 1 / (s * C2))
    expected = divider * 2 * np.pi * KVCO / s
    assert loop.resistor_transfer(frequency) == approx(expected, rel=1e-3)


def test_control_transfer_at_its_limits():
    loop = model.LinearLoop(10e-6, R, C1, C2, KVCO, 16, hold=False)

    # Outside the loop the ring integrates the voltage alone
    s = 2j * np.pi * 1e9
    assert loop.control_transfer(1e9) == approx(2 * np.pi * KVCO / s, rel=1e-3)

    # Deep inside it the pump cancels it: 2 pi N s (C1 + C2) / Icp
    low = 1e3
    expected = 2 * np.pi * 16 * 2 * np.pi * low * (C1 + C2) / 10e-6
    assert abs(loop.control_transfer(low)) == approx(expected, rel=2e-3)


def test_shaped_noise_levels():
    assert model.shaped_dbc([-150.0], [16.0])[0] == approx(-150 + 20 * np.log10(16))
    assert model.psd_dbc([2e-20], [1e4])[0] == approx(-120.0)


# RC NETWORK
def test_charge_sharing_between_the_capacitors():
    network = model.Filter(R, C1, C2)
    v1, vctrl = 0.30, 0.40
    shared = (C1 * v1 + C2 * vctrl) / (C1 + C2)

    after = network.response(v1, vctrl, 0.0, network.tau)
    assert after[1] - after[0] == approx(0.1 * np.exp(-1), rel=1e-9)
    settled = network.response(v1, vctrl, 0.0, 60 * network.tau)
    assert settled == approx((shared, shared), rel=1e-12)
    assert network.tau == approx(R * C1 * C2 / (C1 + C2))


def test_current_pulse_against_the_circuit_equations():
    network = model.Filter(R, C1, C2)
    current, width = 10e-6, 150e-12

    def equations(pump):
        def rates(_, volts):
            flow = (volts[1] - volts[0]) / R
            return [flow / C1, (pump - flow) / C2]
        return rates

    # The pulse and the exchange after it, each solved on its own so that no step straddles the current's edge
    during = solve_ivp(equations(current), (0, width), [0.35, 0.35], t_eval=[50e-12, width], rtol=1e-11, atol=1e-15)
    after = solve_ivp(equations(0.0), (width, 20e-9), during.y[:, -1], t_eval=[1e-9, 20e-9], rtol=1e-11, atol=1e-15)
    assert network.response(0.35, 0.35, current, 50e-12) == approx(tuple(during.y[:, 0]), abs=1e-9)
    state = network.response(0.35, 0.35, current, width)
    assert state == approx(tuple(during.y[:, 1]), abs=1e-9)
    assert network.response(*state, 0.0, 1e-9 - width) == approx(tuple(after.y[:, 0]), abs=1e-9)
    assert network.response(*state, 0.0, 20e-9 - width) == approx(tuple(after.y[:, 1]), abs=1e-9)

    # All the current reaches C2 at first, and the pulse's charge ends shared over C1 + C2
    assert network.response(0.35, 0.35, current, 1e-15)[1] - 0.35 == approx(current * 1e-15 / C2, rel=1e-6)
    settled = network.response(*state, 0.0, 40 * network.tau)
    assert settled[1] - 0.35 == approx(current * width / (C1 + C2), rel=1e-9)


def test_pulse_without_the_ripple_capacitor_lifts_vctrl_by_icp_r():
    network = model.Filter(R, C1, 0.0)
    v1, vctrl = network.response(0.35, 0.35, 10e-6, 100e-12)
    assert vctrl - v1 == approx(10e-6 * R)
    assert v1 - 0.35 == approx(10e-6 * 100e-12 / C1)


def test_segment_follows_the_response():
    network = model.Filter(R, C1, C2)
    segment = network.segment(0.33, 0.36, -7e-6)
    for t in (0.0, 40e-12, 2e-9):
        assert segment.vctrl(t) == approx(network.response(0.33, 0.36, -7e-6, t)[1], abs=1e-12)


# RING TABLE
def test_ring_interpolates_its_table():
    ring = model.Ring.from_points([(0.30, 4.785e9), (0.20, 4.428e9), (0.35, 5.008e9), (0.25, 4.583e9)])
    assert ring.at(0.325) == approx(0.5 * (4.785e9 + 5.008e9))
    assert ring.kvco(0.34) == approx((5.008e9 - 4.785e9) / 0.05)
    assert ring.kvco(0.22) == approx((4.583e9 - 4.428e9) / 0.05)
    assert ring.vctrl_for(5.0e9) == approx(0.30 + 0.05 * (5.0e9 - 4.785e9) / (5.008e9 - 4.785e9))


def test_ring_cycles_across_a_table_point():
    ring = model.Ring.from_points([(0.2, 4e9), (0.3, 5e9), (0.4, 5.5e9)])
    segment = model.Segment(0.28, 1e7, 0.0, 0.0)          # 0.28 V rising 10 mV a ns, past 0.3 V at 2 ns
    expected = (4.8e9 * 2e-9 + 0.5 * 1e7 * 1e10 * 4e-18) + (5e9 * 2e-9 + 0.5 * 1e7 * 5e9 * 4e-18)
    assert ring.cycles(segment, 4e-9) == approx(expected, rel=1e-12)
    assert ring.time_for(segment, 4e-9, expected) == approx(4e-9, rel=1e-9)
    assert ring.time_for(segment, 4e-9, expected * 1.001) is None


@pytest.mark.parametrize("points", [
    [],
    [(0.3, 5e9)],
    [(0.2, 4.4e9), (0.3, 4.8e9), (0.4, 4.7e9)],
    [(0.2, 4.4e9), (0.2, 4.5e9), (0.4, 4.7e9)],
    [(0.2, 4.4e9), (0.3, float("nan")), (0.4, 4.7e9)],
    [(0.2, -1e9), (0.3, 4.8e9)],
])
def test_garbled_ring_table_fails(points):
    with pytest.raises(ValueError):
        model.Ring.from_points(points)


def test_ring_table_in_arrays_is_checked_too():
    with pytest.raises(ValueError):
        model.Ring(np.array([0.3, 0.2]), np.array([4.8e9, 4.4e9]))
    with pytest.raises(ValueError):
        model.Ring(np.array([0.2, 0.3]), np.array([4.4e9]))


def test_vctrl_outside_the_table_fails():
    ring = straight_ring()
    with pytest.raises(ValueError):
        ring.at(0.55)
    with pytest.raises(ValueError):
        model.step_response(sampled(), -10e-12, 0.52, 8)


# PFD AND PUMP
def test_pfd_windows_follow_the_leading_edge():
    pump = model.Pump(10e-6, turn_on=7e-12)
    (up_on, up_off), (dn_on, dn_off) = model.pump_windows(0.0, 30e-12, 60e-12, pump)
    assert (up_on, up_off, dn_on, dn_off) == approx((7e-12, 90e-12, 37e-12, 90e-12))
    assert model.pump_charge(0.0, 30e-12, 60e-12, pump) == approx(10e-6 * 30e-12)
    assert model.pump_charge(30e-12, 0.0, 60e-12, pump) == approx(-10e-6 * 30e-12)
    assert model.pump_charge(0.0, 0.0, 60e-12, pump) == 0.0


@pytest.mark.parametrize("static_error", [-6.5e-12, 4e-12])
def test_static_error_is_the_balance_point(static_error):
    pump = model.Pump(10e-6, turn_on=7e-12, static_error=static_error)
    assert model.pump_charge(1e-9, 1e-9 + static_error, 60e-12, pump) == approx(0.0, abs=1e-30)
    assert model.pump_charge(1e-9, 1e-9 + static_error + 1e-12, 60e-12, pump) == approx(10e-18)


def test_reset_must_outlast_the_turn_on():
    with pytest.raises(ValueError):
        sampled(turn_on=70e-12, reset=60e-12)
    with pytest.raises(ValueError):
        sampled(turn_on=7e-12, static_error=55e-12, reset=60e-12)


# SAMPLED LOOP
def test_a_locked_loop_stays_locked():
    loop = sampled(turn_on=7e-12)
    response = model.step_response(loop, 0.0, loop.locked_vctrl, 40)
    assert np.max(np.abs(response.error)) < 1e-16
    assert response.vctrl == approx(np.full(40, loop.locked_vctrl), abs=1e-12)
    assert response.frequency == approx(np.full(40, 5e9), rel=1e-12)
    assert np.diff(response.time) == approx(np.full(39, PERIOD), rel=1e-12)


@pytest.mark.parametrize("step, sign", [(-20e-12, -1), (35e-12, 1)])
def test_correction_has_the_right_sign(step, sign):
    loop = sampled(turn_on=7e-12)
    start = loop.locked_vctrl
    response = model.step_response(loop, step, start, 12)

    # Feedback leading gives dn and vctrl falling, so the ring slows and the feedback edge comes later
    assert np.all(sign * (response.vctrl[1:4] - start) > 0)
    assert np.all(sign * (response.frequency[1:4] - 5e9) > 0)
    assert np.all(np.diff(np.abs(response.error[:6])) < 0)


def test_small_step_matches_the_continuous_loop():
    # Crossover 1.05 MHz, a 296th of the reference, where the sampled loop's lag of about half a period is small
    scale, step = 4.0, -10e-12
    loop = sampled(scale, turn_on=7e-12)
    linear = model.LinearLoop(loop.pump.icp, R, C1 * scale, C2 * scale, KVCO, 16, hold=False)
    response = model.step_response(loop, step, loop.locked_vctrl, 300)
    continuous = step * linear.continuous_error(response.time - response.time[0])
    assert np.max(np.abs(response.error - continuous)) / abs(step) < 0.015
    assert np.min(response.error / step) == approx(np.min(continuous / step), abs=0.01)


def test_settled_loop_holds_the_static_error():
    loop = sampled(static_error=-6.5e-12, turn_on=7e-12, ring=model.Ring.from_points(
        [(0.20, 4.428e9), (0.25, 4.583e9), (0.30, 4.785e9), (0.35, 5.008e9), (0.40, 5.236e9)]))
    response = model.step_response(loop, -100e-12, loop.locked_vctrl, 400)
    worst, ppm = model.lock_figures(response)
    assert worst == approx(6.5e-12, abs=0.05e-12)
    assert response.error[-1] == approx(-6.5e-12, abs=0.05e-12)
    assert ppm < 1


def test_phase_step_response_needs_cycles():
    with pytest.raises(ValueError):
        model.step_response(sampled(), -10e-12, 0.35, 1)
    with pytest.raises(ValueError):
        model.step_response(sampled(), float("nan"), 0.35, 10)


# FIGURES
def test_model_error_picks_the_largest_difference_in_both_orders():
    first = np.array([-100.0, -60.0, -20.0, 2.0]) * 1e-12
    second = np.array([-100.0, -48.0, -25.0, 0.0]) * 1e-12
    assert model.model_error_pct(first, second, -100e-12) == approx(12.0)
    assert model.model_error_pct(second, first, -100e-12) == approx(12.0)


def test_model_error_refuses_garbled_responses():
    good = np.zeros(5)
    with pytest.raises(ValueError):
        model.model_error_pct(good, np.zeros(4), 1e-10)
    with pytest.raises(ValueError):
        model.model_error_pct(good, np.array([0, 0, np.nan, 0, 0]), 1e-10)
    with pytest.raises(ValueError):
        model.model_error_pct(good, good, 0.0)


def test_phase_ok_thresholds_by_side():
    flags = model.phase_ok([-40e-12, -38e-12, 0.0, 43e-12, 44e-12], lead=38.7e-12, lag=43.8e-12)
    assert list(flags) == [False, True, True, True, False]
    with pytest.raises(ValueError):
        model.phase_ok([float("nan")], 38.7e-12, 43.8e-12)


# PHASE NOISE
def test_flat_phase_noise_over_a_decade():
    jitter = model.jitter_rms([1e6, 1e7], [-100.0, -100.0], 5e9, low=1e6, high=1e7)
    expected = np.sqrt(2 * 1e-10 * 9e6) / (2 * np.pi * 5e9)
    assert jitter == approx(expected, rel=1e-9)
    assert jitter == approx(1.3505e-12, rel=1e-4)


def test_sloped_phase_noise_integrates_as_a_power_law():
    # -20 dB a decade, S = S1 (f1 / f)^2, and -10 dB a decade, S = S1 f1 / f
    f = np.array([1e4, 1e8])
    steep = model.jitter_rms(f, [-60.0, -140.0], 5e9)
    assert steep == approx(np.sqrt(2 * 1e-6 * 1e8 * (1e-4 - 1e-8)) / (2 * np.pi * 5e9), rel=1e-9)
    gentle = model.jitter_rms(f, [-80.0, -120.0], 5e9)
    assert gentle == approx(np.sqrt(2 * 1e-8 * 1e4 * np.log(1e4)) / (2 * np.pi * 5e9), rel=1e-9)


def test_phase_noise_is_cut_at_the_band_edges():
    jitter = model.jitter_rms([1e3, 1e5, 1e9], [-110.0, -110.0, -110.0], 5e9)
    assert jitter == approx(np.sqrt(2 * 1e-11 * (1e8 - 1e4)) / (2 * np.pi * 5e9), rel=1e-9)


@pytest.mark.parametrize("frequencies, dbc", [
    ([1e4], [-100.0]),
    ([1e4, 1e6, 1e8], [-100.0, float("nan"), -120.0]),
    ([1e4, 1e8, 1e6], [-100.0, -120.0, -110.0]),
    ([1e5, 1e8], [-100.0, -120.0]),
    ([1e4, 1e7], [-100.0, -120.0]),
    ([1e4, 1e8], [-100.0]),
])
def test_garbled_phase_noise_fails(frequencies, dbc):
    with pytest.raises(ValueError):
        model.jitter_rms(frequencies, dbc, 5e9)

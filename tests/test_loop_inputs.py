import re

import numpy as np
import pytest

from diglane import lockdet, loop_inputs, measure_model, rtl, top
from diglane.measure import MeasureError
from diglane.ngspice import SimulationError

PERIOD = loop_inputs.PERIOD
VDD = 0.7
STEP = 0.25e-12
TCQ = 20e-12                # pin edge to pfd output
WIDTH = 70e-12              # reset pulse, from the later output's rise
DN_LATER = 5e-12            # dn clears this much after up, so fb must lag by it at balance
ICP = 10e-6


def ramp(time, at, rise=8e-12):
    """0 to 1 through 0.5 at at, linear over rise."""
    return np.clip((time - at) / rise + 0.5, 0.0, 1.0)


def source(time, on, off, turn_on):
    """A source that rises linearly from its gate's edge to full over turn_on / 0.9, and falls over 2 ps at off."""
    return np.clip((time - on) / (turn_on / 0.9), 0.0, 1.0) * (1 - ramp(time, off, 2e-12))


def balanced_at(up_on, dn_on, leak=0.0):
    """fb less ref at zero charge: dn's later clear, and half of each linear rise lost, less the leak's share."""
    return DN_LATER + (up_on - dn_on) / 1.8 - leak * PERIOD / ICP


def synthetic_run(offsets=loop_inputs.OFFSETS, up_on=6e-12, dn_on=9e-12, ringing=4e-6, leak=0.0):
    """Pins, pfd outputs and the held source's current of a run with OFFSETS, with trapezoidal ringing on the
    current and a leak into vctrl (A)."""
    time = np.arange(0, loop_inputs.FIRST_EDGE + (len(offsets) - 0.25) * PERIOD + STEP / 2, STEP)
    ref, fb, up, dn, current = (np.zeros_like(time) for _ in range(5))
    for index, offset in enumerate(offsets):
        reference = loop_inputs.FIRST_EDGE + index * PERIOD
        feedback = reference + offset
        ref += ramp(time, reference) - ramp(time, reference + PERIOD / 2)
        fb += ramp(time, feedback) - ramp(time, feedback + PERIOD / 2)
        clear = max(reference, feedback) + TCQ + WIDTH
        up_edge, dn_edge = reference + TCQ, feedback + TCQ
        up += ramp(time, up_edge, 4e-12) - ramp(time, clear, 4e-12)
        dn += ramp(time, dn_edge, 4e-12) - ramp(time, clear + DN_LATER, 4e-12)
        current += ICP * (source(time, up_edge, clear, up_on) - source(time, dn_edge, clear + DN_LATER, dn_on))
    current += leak + ringing * (-1) ** np.arange(len(time))
    return time, VDD * ref, VDD * fb, VDD * up, VDD * dn, current, np.full_like(time, 0.35)


# STEP MEANS AND CHARGES
def test_step_means_remove_the_ringing():
    time = np.arange(0, 10e-12, 1e-12)
    current = 3e-6 + 5e-6 * (-1) ** np.arange(10)
    middles, means = measure_model.step_means(time, current)
    assert middles == pytest.approx(time[:-1] + 0.5e-12, abs=1e-18)
    assert means == pytest.approx(np.full(9, 3e-6), rel=1e-12, abs=0)


def test_cycle_charge_counts_the_pulse_and_c1_but_not_the_ringing():
    time = np.arange(0, 2 * PERIOD + STEP / 2, STEP)
    # 100 ps of 10 uA in the first window, none in the second, and C1 rising 1 uV over the second
    current = 10e-6 * (ramp(time, 1e-9, 2e-12) - ramp(time, 1.1e-9, 2e-12)) + 20e-6 * (-1) ** np.arange(len(time))
    vc1 = 0.35 + 1e-6 * np.clip((time - PERIOD) / PERIOD, 0, 1)
    charges = measure_model.cycle_charges(time, current, vc1, 13e-12, [0.0, PERIOD], PERIOD)
    assert charges == pytest.approx([1e-15, 13e-18], abs=1e-19)


@pytest.mark.parametrize("garble", ["outside", "nan", "c1", "short"])
def test_garbled_charge_inputs_fail(garble):
    time = np.arange(0, PERIOD + STEP / 2, STEP)
    current, vc1, starts = np.zeros_like(time), np.full_like(time, 0.35), [0.0]
    c1 = 13e-12
    if garble == "outside":
        starts = [PERIOD / 2]
    elif garble == "nan":
        current[5] = np.nan
    elif garble == "c1":
        c1 = 0.0
    else:
        vc1 = vc1[:-1]
    with pytest.raises(MeasureError):
        measure_model.cycle_charges(time, current, vc1, c1, starts, PERIOD)


# BALANCE
@pytest.mark.parametrize("static", [2e-12, -3e-12])
def test_balance_gives_the_offset_of_zero_charge_and_its_sign(static):
    offsets = np.array([-1.5e-12, 8.5e-12, -11.5e-12])
    found, slope = measure_model.balance(offsets, ICP * (offsets - static))
    assert found == pytest.approx(static, abs=1e-16)
    assert slope == pytest.approx(ICP, rel=1e-9, abs=0)


def test_balance_refuses_a_charge_that_falls_as_fb_lags():
    offsets = np.array([0.0, 10e-12])
    with pytest.raises(MeasureError):
        measure_model.balance(offsets, -ICP * offsets)


@pytest.mark.parametrize("offsets, charges", [([1e-12], [0.0]), ([0.0, 0.2e-12], [0.0, 1e-18]),
                                              ([0.0, 10e-12], [0.0, np.nan]), ([0.0, 10e-12], [0.0])])
def test_balance_without_two_offsets_or_with_garbled_charges_fails(offsets, charges):
    with pytest.raises(MeasureError):
        measure_model.balance(offsets, charges)


# RESET AND TURN-ON
@pytest.mark.parametrize("up, dn", [([70e-12, 71e-12], [77e-12]), ([77e-12], [71e-12, 70e-12])])
def test_reset_is_the_shortest_pulse_in_both_orders(up, dn):
    assert measure_model.reset_pulse(up, dn) == pytest.approx(70e-12, abs=0)


@pytest.mark.parametrize("up, dn", [([], [70e-12]), ([70e-12], [np.nan]), ([-1e-12], [70e-12])])
def test_missing_or_garbled_pulses_fail(up, dn):
    with pytest.raises(MeasureError):
        measure_model.reset_pulse(up, dn)


@pytest.mark.parametrize("times", [[4e-12, 11e-12], [11e-12, 4e-12]])
def test_turn_on_is_the_slower_switch_in_both_orders(times):
    assert measure_model.worst_turn_on(times) == pytest.approx(11e-12, abs=0)


@pytest.mark.parametrize("times", [[4e-12, None], [], [np.nan, 4e-12]])
def test_a_switch_that_never_turned_on_fails(times):
    with pytest.raises(MeasureError):
        measure_model.worst_turn_on(times)


# THE RUN'S FIGURES
def test_figures_of_a_known_run():
    time, ref, fb, up, dn, current, vc1 = synthetic_run()
    reset, turn_on, static, slope, pins, charges = loop_inputs.aligned_figures(time, ref, fb, up, dn, current, vc1,
                                                                              VDD, 13e-12)
    assert reset == pytest.approx(WIDTH, abs=0.05e-12)
    assert turn_on == pytest.approx(9e-12, abs=0.1e-12)
    # dn clears later and turns on slower, so fb lags at balance
    assert static == pytest.approx(balanced_at(6e-12, 9e-12), abs=0.05e-12) and static > 3e-12
    assert slope == pytest.approx(ICP, rel=0.01, abs=0)
    assert pins == pytest.approx(loop_inputs.OFFSETS[:loop_inputs.BALANCED], abs=1e-15)
    assert charges[0] == pytest.approx(-ICP * balanced_at(6e-12, 9e-12), rel=0.01, abs=0)


def test_figures_of_a_run_with_the_slower_up_switch_and_a_leak():
    # 1 nA into vctrl over a cycle is 0.32 ps of fb leading at 10 uA
    time, ref, fb, up, dn, current, vc1 = synthetic_run(up_on=12e-12, dn_on=5e-12, leak=1e-9)
    _, turn_on, static, *_ = loop_inputs.aligned_figures(time, ref, fb, up, dn, current, vc1, VDD, 13e-12)
    assert turn_on == pytest.approx(12e-12, abs=0.1e-12)
    assert static == pytest.approx(balanced_at(12e-12, 5e-12, 1e-9), abs=0.05e-12)


@pytest.mark.parametrize("garble", ["missing edge", "moved fb", "no dn pulse", "never on"])
def test_a_run_that_is_not_as_set_fails(garble):
    time, ref, fb, up, dn, current, vc1 = synthetic_run()
    second = (time > loop_inputs.FIRST_EDGE + 0.75 * PERIOD) & (time < loop_inputs.FIRST_EDGE + 1.75 * PERIOD)
    if garble == "missing edge":
        ref[second] = 0.0
    elif garble == "moved fb":
        fb = np.interp(time - 30e-12, time, fb)
    elif garble == "no dn pulse":
        dn[time < loop_inputs.FIRST_EDGE + 0.75 * PERIOD] = 0.0
    else:
        current = np.where(time > loop_inputs.FIRST_EDGE + 3.5 * PERIOD, 0.0, current)
    with pytest.raises(MeasureError):
        loop_inputs.aligned_figures(time, ref, fb, up, dn, current, vc1, VDD, 13e-12)


# DECK
def deck_lines(offsets=loop_inputs.OFFSETS, keep=False):
    text, stop = loop_inputs.aligned_deck("h.spice", "n.spice", 10, 0.3512, "state.ic", list(offsets), "2p", keep)
    return text.splitlines(), stop


def test_deck_stands_the_pump_in_the_locked_state_at_its_code():
    lines, stop = deck_lines()
    locked = rtl.levels()["locked"]
    for pin, level in top.loop_controls().items():
        assert f"v{pin} {pin} 0 {'{vdd}' if level else 0}" in lines
        assert level == int(locked.pins()[pin] != 0)
    assert [line for line in lines if line.startswith("vicp")] == [
        "vicp4 icp4 0 0", "vicp3 icp3 0 {vdd}", "vicp2 icp2 0 0", "vicp1 icp1 0 {vdd}", "vicp0 icp0 0 0"]
    assert "vhold vctrl 0 0.351200" in lines and '.include "state.ic"' in lines
    assert "tran 1p 1.600000e-08 0 2p" in lines and stop == pytest.approx(5 * PERIOD, abs=1e-18)
    assert "wrdata aligned.dat " + " ".join(loop_inputs.PROBES) in lines


@pytest.mark.parametrize("net", ["ref", "fb"])
def test_each_clock_reaches_the_pfd_through_200_ohm_and_two_inverters(net):
    lines, _ = deck_lines()
    assert f"r{net} {net}source {net}_in 200" in lines
    devices = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith(f"N{net}_in")}
    assert devices[f"N{net}_in2n"] == [net, f"{net}_inb", "0", "0", "nmos_slvt"]
    assert devices[f"N{net}_in1p"] == [f"{net}_inb", f"{net}_in", "vdd", "vdd", "pmos_rvt"]
    assert any(line.startswith("xpfd ref fb cp_en up upb dn dnb") for line in lines)


def test_fb_moves_in_the_low_half_before_each_new_offset():
    clock = loop_inputs.feedback_clock([0.0, 0.0, 10e-12, -10e-12])
    moves = [float(value) for value in re.findall(r"time < ([0-9.e+-]+)", clock)]
    assert moves == pytest.approx([loop_inputs.FIRST_EDGE + 2.75 * PERIOD, loop_inputs.FIRST_EDGE + 1.75 * PERIOD], abs=1e-15)
    delays = [float(value) for value in re.findall(r"[?:] ([0-9.e+-]+)\)", clock)]
    assert delays == pytest.approx([loop_inputs.FIRST_EDGE + 10e-12, loop_inputs.FIRST_EDGE - 10e-12], abs=1e-15)


def test_settling_run_keeps_its_state_and_writes_no_waveform():
    lines, _ = deck_lines([0.0] * 12, keep=True)
    assert "write state.raw" in lines and not any(line.startswith("wrdata") for line in lines)


# LOCK_DET THRESHOLDS
def detector(lead, lag, calls):
    """flags() of a lock_det whose flag is high for fb within lead before and lag after ref."""
    def flags(folder, header, netlist, offsets, vdd):
        calls.append(list(offsets))
        return [(np.bool_(-lead < offset < lag),) * 2 for offset in np.asarray(offsets)]
    return flags


@pytest.mark.parametrize("lead, lag", [(33e-12, 37e-12), (37e-12, 33e-12)])
def test_thresholds_bisect_each_sign_in_both_orders(monkeypatch, tmp_path, lead, lag):
    calls = []
    monkeypatch.setattr(lockdet, "flags", detector(lead, lag, calls))
    found = lockdet.thresholds(tmp_path, "h", "n", VDD)
    assert found.wrong == 0 and len(calls) == 1 + lockdet.STEPS
    assert lockdet.bracketed(found) == (pytest.approx(lead, abs=1.25e-12), pytest.approx(lag, abs=1.25e-12))


def test_thresholds_outside_the_bracket_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(lockdet, "flags", detector(70e-12, 37e-12, []))
    found = lockdet.thresholds(tmp_path, "h", "n", VDD)
    assert found.wrong == 1
    with pytest.raises(MeasureError):
        lockdet.bracketed(found)


# RECORDS
TIMING = measure_model.Timing(70.3e-12, 11.23e-12, 0.40e-12, -1.19e-12, 33.8e-12, 36.2e-12)


def test_the_records_read_back_as_written():
    line = loop_inputs.timing_line(TIMING)
    assert line == ("reset 70.3 ps, turn-on 11.23 ps, static error 0.40 ps (N = 16) and -1.19 ps (N = 8), "
                    "lock_det 33.8 and 36.2 ps")
    assert "N = 8" not in loop_inputs.timing_line(TIMING, (16,))
    figures = loop_inputs.figures(TIMING, 11.049e-6, ratios=(16, 8))
    assert figures == {"reset_pulse_ps": "70.3", "turn_on_ps": "11.23", "static_n16_ps": "0.40",
                       "static_n8_ps": "-1.19", "threshold_lead_ps": "33.8", "threshold_lag_ps": "36.2",
                       "icp_ua": "11.049"}



# SETTLING STEP
def settling(monkeypatch, tmp_path, failing):
    """aligned() with the runs faked: runs whose folder name is in failing stop; the decks that ran are returned."""
    ran = []

    def run(deck, stop=None):
        if deck.parent.name in failing:
            raise SimulationError(f"{deck}: timestep too small")
        ran.append(deck.read_text())

    monkeypatch.setattr(loop_inputs.ngspice, "run", run)
    def settled_bias(folder, *args):
        folder.mkdir(parents=True, exist_ok=True)
        return tmp_path / "bias.ic"

    monkeypatch.setattr(loop_inputs.top, "settled_bias", settled_bias)
    (tmp_path / "bias.ic").write_text(".ic v(xdut.vgp)=0.4\n")
    monkeypatch.setattr(loop_inputs, "state_ic", lambda raw, path: path)
    monkeypatch.setattr(loop_inputs, "read_aligned",
                        lambda path, vdd, c1: (70e-12, 11e-12, 0.4e-12, 11e-6, (0.0, 1e-11, -1e-11), (0.0,) * 3))
    loop_inputs.aligned(tmp_path / "n16", "h", "n", VDD, 13e-12, 11, 0.3662, 11e-6)
    return ran


def test_settling_runs_at_10_ps_with_more_iterations(monkeypatch, tmp_path):
    settle, edges = settling(monkeypatch, tmp_path, set())
    assert "0 10p" in settle and "itl4=100" in settle and "write state.raw" in settle
    assert "0 2p" in edges and "itl4" not in edges and "wrdata aligned.dat" in edges


def test_settling_that_stops_runs_again_at_5_ps(monkeypatch, tmp_path):
    first, edges = settling(monkeypatch, tmp_path, {"settle"})
    assert "0 5p" in first and "itl4" not in first and "0 2p" in edges
    assert (tmp_path / "n16" / "settle_5p" / "aligned.sp").is_file()


def test_settling_that_stops_at_both_steps_runs_again_at_1_gohm_and_its_offsets_keep_it(monkeypatch, tmp_path):
    first, edges = settling(monkeypatch, tmp_path, {"settle", "settle_5p"})
    assert "0 10p" in first and "itl4=100" in first and ".options rshunt=1e+09" in first
    assert ".options rshunt=1e+09" in edges and "0 2p" in edges
    assert (tmp_path / "n16" / "settle_10p_1e+09" / "aligned.sp").is_file()


def test_settling_at_10_gohm_keeps_it_in_the_offsets_run(monkeypatch, tmp_path):
    first, edges = settling(monkeypatch, tmp_path, set())
    assert ".options rshunt=1e+10 itl4=100" in first and ".options rshunt=1e+10" in edges


def test_settling_that_stops_at_every_step_and_shunt_fails(monkeypatch, tmp_path):
    with pytest.raises(SimulationError):
        settling(monkeypatch, tmp_path, {"settle", "settle_5p", "settle_10p_1e+09", "settle_5p_1e+09"})



# THRESHOLDS SHARED BY ONE RUN
def corner(tmp_path, wires="wirefac=1"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "wires.spice").write_text(f".param {wires}\n")
    (tmp_path / "header.spice").write_text(f'* tt\n.include "{tmp_path / "wires.spice"}"\n.param vdd=0.7\n')
    (tmp_path / "cells.spice").write_text(".subckt pfd ref fb en up upb dn dnb vdd vss\n.ends\n"
                                          ".subckt lock_det up dn ref phase_ok vdd vss\n.ends\n")
    return tmp_path / "header.spice", tmp_path / "cells.spice"


def test_shared_thresholds_run_once_for_two_benches(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(lockdet, "flags", detector(33e-12, 37e-12, calls))
    header, netlist = corner(tmp_path)
    first, where = lockdet.shared_thresholds(header, netlist, VDD, root=tmp_path / "shared")
    second, again = lockdet.shared_thresholds(header, netlist, VDD, root=tmp_path / "shared")
    assert len(calls) == 1 + lockdet.STEPS and where == again
    assert second == first and lockdet.bracketed(second) == (pytest.approx(33e-12, abs=1.25e-12),
                                                            pytest.approx(37e-12, abs=1.25e-12))


def test_shared_thresholds_of_another_corner_run_again(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(lockdet, "flags", detector(33e-12, 37e-12, calls))
    lockdet.shared_thresholds(*corner(tmp_path / "a"), VDD, root=tmp_path / "shared")
    lockdet.shared_thresholds(*corner(tmp_path / "b", wires="wirefac=2"), VDD, root=tmp_path / "shared")
    lockdet.shared_thresholds(*corner(tmp_path / "c"), 0.665, root=tmp_path / "shared")
    assert len(calls) == 3 * (1 + lockdet.STEPS)


# LOCK POINTS SHARED BY ONE RUN
def lock_point(tmp_path):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in loop_inputs.ALIGNED_CELLS))
    return tmp_path / "header.spice", tmp_path / "cells.spice"


def faked_edges(monkeypatch, calls, slope=11e-6):
    def measure_edges(folder, header, netlist, vdd, c1, icp, vctrl):
        calls.append((icp, vctrl))
        return loop_inputs.Edges(icp, vctrl, 70e-12, 11e-12, 0.4e-12, slope, (0.0, 1e-11, -1e-11), (0.0, 1e-16, -1e-16))
    monkeypatch.setattr(loop_inputs, "measure_edges", measure_edges)


@pytest.mark.parametrize("vctrl, grid", [(0.36624, 0.366), (0.36651, 0.367), (0.34951, 0.35)])
def test_on_grid_rounds_to_the_millivolt(vctrl, grid):
    assert loop_inputs.on_grid(vctrl) == pytest.approx(grid, abs=1e-12)


def test_benches_at_one_lock_point_share_a_run(monkeypatch, tmp_path):
    calls = []
    faked_edges(monkeypatch, calls)
    header, netlist = lock_point(tmp_path)
    first = loop_inputs.shared_aligned(tmp_path / "model", header, netlist, VDD, 13e-12, 11, 0.366, 11e-6,
                                       root=tmp_path / "shared")
    second = loop_inputs.shared_aligned(tmp_path / "settle", header, netlist, VDD, 13e-12, 11, 0.366, 10e-6,
                                        root=tmp_path / "shared")
    assert calls == [(11, 0.366)] and first == second
    assert (tmp_path / "settle" / "edges.txt").read_text().startswith("icp 11 at 0.3660 V")


def test_another_code_or_vctrl_runs_again(monkeypatch, tmp_path):
    calls = []
    faked_edges(monkeypatch, calls)
    header, netlist = lock_point(tmp_path)
    for code, vctrl in ((11, 0.366), (10, 0.366), (11, 0.367)):
        loop_inputs.shared_aligned(tmp_path / "bench", header, netlist, VDD, 13e-12, code, vctrl, 11e-6,
                                   root=tmp_path / "shared")
    assert calls == [(11, 0.366), (10, 0.366), (11, 0.367)]


def test_off_grid_vctrl_fails(monkeypatch, tmp_path):
    faked_edges(monkeypatch, [])
    with pytest.raises(MeasureError):
        loop_inputs.shared_aligned(tmp_path / "bench", *lock_point(tmp_path), VDD, 13e-12, 11, 0.3662, 11e-6,
                                   root=tmp_path / "shared")


@pytest.mark.parametrize("icp_current", [4e-6, 30e-6])
def test_shared_point_still_checks_each_bench_slope(monkeypatch, tmp_path, icp_current):
    faked_edges(monkeypatch, [])
    with pytest.raises(MeasureError):
        loop_inputs.shared_aligned(tmp_path / "bench", *lock_point(tmp_path), VDD, 13e-12, 11, 0.366, icp_current,
                                   root=tmp_path / "shared")


def test_edges_survive_their_record():
    edges = loop_inputs.Edges(11, 0.366, 70.3e-12, 11.06e-12, 0.44e-12, 11.38e-6, (-1.5e-12, 8.5e-12, -11.5e-12),
                              (-2.1e-17, 9.1e-17, -1.37e-16))
    assert loop_inputs.decode_edges(loop_inputs.encode_edges(edges)) == edges

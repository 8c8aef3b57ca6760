import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from diglane import measure, measure_model, model, ngspice, top

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("settle_bench", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

# The tt ring run of band 3 (osc bench), in Hz
CURVE = [(0.20, 4.427592e9), (0.25, 4.582810e9), (0.30, 4.785165e9), (0.35, 5.008264e9), (0.40, 5.235640e9),
         (0.45, 5.456127e9), (0.50, 5.662312e9)]


def run_ring(tmp_path, body, stop, columns):
    """A behavioural deck of the ring and divider alone; the waveforms of its wrdata line."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    behavioural = ROOT / "spice" / "behavioural"
    lines = ["* behavioural ring", f'.include "{behavioural / "ring.sp"}"', f'.include "{behavioural / "divider.sp"}"',
             "vsupply vdd 0 0.7"] + body
    lines += [".options method=trap reltol=3e-3", ".control", f"tran 1p {stop:.6e} 0 1p",
              "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
              "wrdata ring.dat " + " ".join(columns), ".endc", ".end"]
    (tmp_path / "ring.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(tmp_path / "ring.sp", stop=stop)
    return ngspice.read_wrdata(tmp_path / "ring.dat", len(columns))


def table_line(points):
    return "+ " + " ".join(f"v{index}={volts:.3f} f{index}={frequency:.6e}" for index, (volts, frequency) in
                           enumerate(points, 1))


# RING TABLE
@pytest.mark.parametrize("vctrl", [0.20, 0.30, 0.35, 0.45, 0.50, 0.325])
def test_fitted_ring_runs_at_the_table(tmp_path, vctrl):
    stop = 2e-9
    body = [f"vctrl vctrl 0 {vctrl}",
            "xring vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring_table fcenter=5e9", table_line(CURVE)]
    time, (p0, phase) = run_ring(tmp_path, body, stop, ["v(p0)", "v(phase)"])
    expected = np.interp(vctrl, *zip(*CURVE))
    # The phase node integrates the frequency beyond fcenter, in cycles.
    slope = (phase[-1] - phase[0]) / (time[-1] - time[0])
    assert slope + 5e9 == pytest.approx(expected, rel=1e-6)
    edges = measure.crossings(time, p0, 0.35)
    assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(expected, rel=1e-4)


def test_ring_phase_alone_runs_at_the_table(tmp_path):
    body = ["vctrl vctrl 0 0.45", "xring vctrl phase vdd 0 ring_table_phase fcenter=5e9", table_line(CURVE)]
    time, (phase,) = run_ring(tmp_path, body, 1e-9, ["v(phase)"])
    slope = (phase[-1] - phase[0]) / (time[-1] - time[0])
    assert slope + 5e9 == pytest.approx(5.456127e9, rel=1e-6)


def test_divider_edges_fall_where_the_bench_puts_them(tmp_path):
    ratio = 16
    offset = settle.FIRST_EDGE * 5e9 / ratio
    body = ["vctrl vctrl 0 0.35",
            "xring vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring_table fcenter=5e9",
            table_line([(0.20, 4.4e9), (0.25, 4.6e9), (0.30, 4.8e9), (0.35, 5.0e9), (0.40, 5.2e9), (0.45, 5.4e9),
                        (0.50, 5.6e9)]),
            f"xdivider phase fdiv vdd 0 mmd_behavioural fcenter=5e9 ratio={ratio} offset={offset:.9f}"]
    time, (fdiv,) = run_ring(tmp_path, body, 7e-9, ["v(fdiv)"])
    edges = measure.crossings(time, fdiv, 0.35)
    assert edges == pytest.approx(settle.divider_edges(3), abs=0.05e-12)
    assert settle.divider_edges(2) == pytest.approx([0.4e-9, 3.6e-9], abs=1e-18)


def test_step_has_the_feedback_leading_after_two_followed_edges():
    switch, ref_delay, stop = settle.hand_over()
    assert switch == pytest.approx(5.8e-9, abs=1e-18)
    assert ref_delay == pytest.approx(6.9e-9, abs=1e-18)
    assert stop == pytest.approx(405.8e-9, abs=1e-18)
    # The last followed edge comes before the switch, and no divider edge between the switch and the clock's edge.
    edges = settle.divider_edges(4)
    assert edges[1] < switch < edges[2] < ref_delay < edges[2] + 0.5 / top.REFERENCE_HZ


def test_table_keeps_the_tuning_points_in_order():
    shuffled = CURVE[3:] + CURVE[:3]
    assert settle.ring_table(shuffled) == CURVE


@pytest.mark.parametrize("curve", [
    [],
    CURVE[:-1],
    CURVE[:3] + [(0.35, float("nan"))] + CURVE[4:],
    CURVE[:3] + [(0.35, 4.7e9)] + CURVE[4:],
    [(volts + 0.01, frequency) for volts, frequency in CURVE],
    [(0.20, -1.0)] + CURVE[1:],
])
def test_garbled_tuning_run_fails(curve):
    with pytest.raises(ngspice.SimulationError):
        settle.ring_table(curve)


# DECK
def settle_deck(**changes):
    points = settle.ring_table(CURVE)
    arguments = dict(header="header.spice", netlist="cells.spice", band=3, points=points, icp=0b01010,
                     vctrl=0.348148, stop=505.8e-9, switch=5.8e-9, ref_delay=6.9e-9, state="bias/bias.ic")
    arguments |= changes
    return settle.deck(**arguments)


def test_deck_wires_the_behavioural_ring_and_divider():
    text = settle_deck()
    lines = text.splitlines()
    assert lines[0] == "* settling loop, band 3, ratio 16"
    ring = lines.index(next(line for line in lines if line.startswith("xring ")))
    assert lines[ring].split()[:6] == ["xring", "vctrl", "phase", "vdd", "vss", "ring_table_phase"]
    assert lines[ring + 1] == table_line(CURVE)
    divider = next(line for line in lines if line.startswith("xdivider "))
    assert divider.split()[1:6] == ["phase", "fdiv", "vdd", "vss", "mmd_behavioural"]
    assert "ratio=16" in divider.split() and "offset=0.125000000" in divider.split()
    assert "xpfd ref_pin fdiv_pin cp_en up upb dn dnb vdd vss pfd" in lines
    assert "xlock up dn ref_pin phase_ok vdd vss lock_det" in lines
    assert "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump_trim" in lines
    assert [line for line in lines if line.startswith("vicp")] == [
        "vicp4 icp4 0 0", "vicp3 icp3 0 {vdd}", "vicp2 icp2 0 0", "vicp1 icp1 0 {vdd}", "vicp0 icp0 0 0"]
    assert not any(line.startswith(("xvco", "xspine", "xlane")) or " mmd " in f" {line} " for line in lines)


def test_deck_hands_over_as_the_lock_bench_does():
    text = settle_deck(band=8, icp=0b10011, ratio=12)
    lines = text.splitlines()
    assert lines[0] == "* settling loop, band 8, ratio 12"
    assert "ratio=12" in next(line for line in lines if line.startswith("xdivider ")).split()
    assert [line for line in lines if line.startswith("vicp")] == [
        "vicp4 icp4 0 {vdd}", "vicp3 icp3 0 0", "vicp2 icp2 0 0", "vicp1 icp1 0 {vdd}", "vicp0 icp0 0 {vdd}"]
    assert top.clock("clock", "clock", 6.9e-9) in lines
    assert "bref refsource 0 v={time < 5.800000e-09 ? v(fdiv) : v(clock)}" in lines
    assert "bhold 0 vctrl i={time < 5.800000e-09 ? (0.348148 - v(vctrl)) * 0.01 : 0}" in lines
    # The settled bias's state names the instances under xdut.
    assert lines.index('.include "bias/bias.ic"') > lines.index(next(line for line in lines if line.startswith("xdut ")))
    assert "xdut vdd 0 ref en" in text and "uic" not in text
    assert ngspice.transients(text) == pytest.approx([505.8e-9])
    assert 'echo "tstop_reached = $&tend"' in lines
    # The phase error is read from the detector's pins, the first two columns.
    wrdata = next(line for line in lines if line.startswith("wrdata "))
    assert wrdata.split()[2:4] == ["v(xdut.ref_pin)", "v(xdut.fdiv_pin)"]
    assert "tran 1p 5.058000e-07 0 4p" in lines and ".options rshunt=1e10 reltol=3e-3" in lines
    # The second try's deck differs in its shunt alone
    first, second = settle_deck().splitlines(), settle_deck(shunt="1e9").splitlines()
    assert ".options rshunt=1e9 reltol=3e-3" in second
    assert [line for line in second if "rshunt" not in line] == [line for line in first if "rshunt" not in line]


@pytest.mark.parametrize("net, pin", [("ref", "ref_pin"), ("fdiv", "fdiv_pin")])
def test_each_detector_input_is_driven_by_two_inverters(net, pin):
    lines = settle_deck().splitlines()
    devices = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith(f"N{net}")}
    assert devices == {f"N{net}1n": [f"{net}b", net, "vss", "vss", "nmos_rvt"],
                       f"N{net}1p": [f"{net}b", net, "vdd", "vdd", "pmos_rvt"],
                       f"N{net}2n": [pin, f"{net}b", "vss", "vss", "nmos_slvt"],
                       f"N{net}2p": [pin, f"{net}b", "vdd", "vdd", "pmos_slvt"]}
    assert all("nfin=2 asej=" in line for line in lines if line.startswith(f"N{net}"))


# MODEL
TIMING = measure_model.Timing(100.2e-12, 9.21e-12, 0.30e-12, -0.50e-12, 38.7e-12, 41.2e-12)


def test_model_takes_the_measured_values():
    # ss with the opposite passives; the static error at N = 16 is the one of a run at 5.0 GHz
    loop = settle.loop_model(CURVE, (8e3, 15.6e-12, 1.08e-12), 9.47e-6, TIMING)
    assert loop.pump.icp == 9.47e-6
    assert (loop.network.r, loop.network.c1, loop.network.c2) == (8e3, 15.6e-12, 1.08e-12)
    assert (loop.reset, loop.pump.turn_on, loop.pump.static_error) == (100.2e-12, 9.21e-12, 0.30e-12)
    assert loop.ratio == 16 and loop.locked_vctrl == pytest.approx(0.348148, abs=1e-6)


def model_track(cycles=60, step=-100e-12):
    loop = settle.loop_model(CURVE, (10e3, 13e-12, 0.9e-12), 10e-6, TIMING)
    response = model.step_response(loop, step, loop.locked_vctrl, cycles)
    return loop, response


def test_agreement_is_zero_against_the_model_itself():
    loop, response = model_track()
    _, error = settle.agreement(loop, response.error, loop.locked_vctrl)
    assert error == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(9.6e-12, -16e-12), (-16e-12, 9.6e-12)])
def test_agreement_picks_the_largest_difference_in_both_orders(first, second):
    # Of an 80 ps step, so that the share is taken of the run's own first error
    loop, response = model_track(step=-80e-12)
    measured = response.error.copy()
    measured[10] += first
    measured[30] += second
    _, error = settle.agreement(loop, measured, loop.locked_vctrl)
    assert error == pytest.approx(20, rel=1e-6)


def test_agreement_counts_the_model_from_the_measured_step():
    loop, response = model_track()
    # A 5% larger step: the first cycle is then compared against the model from that step.
    _, error = settle.agreement(loop, response.error * 1.05, loop.locked_vctrl)
    assert error < 1


@pytest.mark.parametrize("errors", [[], [-100e-12], [-100e-12, float("nan"), 1e-12], [[-100e-12, 0.0]]])
def test_agreement_refuses_a_garbled_track(errors):
    loop, _ = model_track()
    with pytest.raises(measure.MeasureError):
        settle.agreement(loop, errors, loop.locked_vctrl)


def test_lock_figures_pick_the_worst_of_the_last_cycles_in_both_orders():
    reference = np.arange(40) / 312.5e6
    for late, early in [(6e-12, -9e-12), (-9e-12, 6e-12)]:
        feedback = reference.copy()
        feedback[-20] += late
        feedback[-10] += early
        worst, _ = measure.lock_figures(reference, feedback)
        assert worst == pytest.approx(9e-12, rel=1e-6)

from pathlib import Path

import numpy as np
import pytest

from diglane import ngspice, top
from diglane.measure import MeasureError


@pytest.mark.parametrize("icp, vctrl", [(10, 0.348148), (6, 0.3433), (31, 0.2)])
def test_deck_holds_vctrl_and_steps_as_asked(icp, vctrl):
    coarse = top.settled_deck("header.spice", "cells.spice", icp, vctrl)
    assert "tran 1p 2.000000e-07 0 5.000000e-10 uic\n" in coarse
    assert f".ic v(vctrl)={vctrl:.6f} v(xdut.xfilter.vc1)={vctrl:.6f} v(xdut.xpump.vdum)={vctrl:.6f}" in coarse
    assert f"bhold 0 vctrl i={{({vctrl:.6f} - v(vctrl)) * 0.01}}" in coarse
    assert ngspice.transients(coarse) == pytest.approx([200e-9])
    fine = top.settled_deck("header.spice", "cells.spice", icp, vctrl, step=10e-12)
    assert fine == coarse.replace(" 0 5.000000e-10 uic", " 0 1.000000e-11 uic")


def test_icp_code_reaches_the_pump_bits():
    text = top.settled_deck("header.spice", "cells.spice", 0b10110, 0.35)
    assert [line for line in text.splitlines() if line.startswith("vicp")] == [
        "vicp4 icp4 0 {vdd}", "vicp3 icp3 0 0", "vicp2 icp2 0 {vdd}", "vicp1 icp1 0 {vdd}", "vicp0 icp0 0 0"]


def test_state_keeps_the_top_level_names_and_leaves_out_inner_nodes(monkeypatch, tmp_path):
    point = {"time": 2e-7, "v(vctrl)": 0.348148, "v(xdut.xpump.vdum)": 0.3486, "v(en)": 0.7,
             "v(n.xdut.xbias.n1#di)": 0.1, "i(vsupply)": -1e-4}
    monkeypatch.setattr(top.finfet, "level", lambda name: f"{name}.sp")
    monkeypatch.setattr(top.ngspice, "run", lambda deck, stop=None, log=None: "")
    monkeypatch.setattr(top.ngspice, "last_point", lambda path: point)
    (tmp_path / "state.raw").write_text("")
    path = top.settled_bias(tmp_path, "header.spice", "cells.spice", 10, 0.348148)
    assert path.read_text() == ".ic v(vctrl)=0.348148\n.ic v(xdut.xpump.vdum)=0.3486\n"


def test_a_failed_settle_fails(monkeypatch, tmp_path):
    def failed(deck, stop=None, log=None):
        raise ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(top.finfet, "level", lambda name: f"{name}.sp")
    monkeypatch.setattr(top.ngspice, "run", failed)
    with pytest.raises(ngspice.SimulationError):
        top.settled_bias(tmp_path, "header.spice", "cells.spice", 10, 0.35)


# PRESET AND HAND-OVER
VDD = 0.7


def sine(time, hertz, start=0.0):
    return VDD * 0.5 * (1 + np.sin(2 * np.pi * hertz * (time - start)))


def test_ring_rate_counts_after_the_start():
    time = np.linspace(0, top.PRESET, 40001)
    fclk = np.where(time < 1.9e-9, sine(time, 3e9), sine(time, 4.99e9, 1.9e-9))
    assert top.ring_rate(time, fclk, VDD / 2) == pytest.approx(4.99e9, rel=2e-5)


def test_ring_rate_with_too_few_edges_or_a_garbled_wave_fails():
    time = np.linspace(0, top.PRESET, 2001)
    with pytest.raises(ngspice.SimulationError):
        top.ring_rate(time, sine(time, 0.2e9), VDD / 2)
    garbled = sine(time, 5e9)
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        top.ring_rate(time, garbled, VDD / 2)


@pytest.mark.parametrize("last, edge", [(7.9e-9, 2.9e-9), (8.2e-9, 3.2e-9), (6.0e-9, 4.2e-9), (5.0e-9, 3.2e-9),
                                        (7.0e-9, 2.0e-9)])
def test_next_edge_follows_the_last_preset_edge_by_whole_periods(last, edge):
    assert top.next_edge([last - 3.2e-9, last]) == pytest.approx(edge, abs=1e-15)


def test_next_edge_takes_the_last_edge_not_the_first():
    assert top.next_edge([4.0e-9, 7.5e-9]) == pytest.approx(2.5e-9)
    assert top.next_edge([7.5e-9, 4.0e-9]) == pytest.approx(2.2e-9)


@pytest.mark.parametrize("edges", [[], [3e-9, 8.3e-9], [3e-9, np.nan]])
def test_next_edge_without_a_divider_edge_in_the_preset_fails(edges):
    with pytest.raises(ngspice.SimulationError):
        top.next_edge(edges)


def canned_preset(ring_hz, last_edge):
    def run(deck, stop=None, log=None):
        deck = Path(deck)
        time = np.linspace(0, stop, 60001)
        fdiv = sum(np.clip((time - edge) / 20e-12, 0, 1) - np.clip((time - edge - 1.6e-9) / 20e-12, 0, 1)
                   for edge in (last_edge - 6.4e-9, last_edge - 3.2e-9, last_edge)) * VDD
        columns = [time, np.zeros_like(time), time, fdiv, time, np.zeros_like(time), time, np.zeros_like(time),
                   time, sine(time, ring_hz)]
        np.savetxt(deck.parent / "preset.dat", np.column_stack(columns))
        (deck.parent / "state.raw").write_text("")
        runs.append(deck.name)
        return ""

    runs = []
    return run, runs


@pytest.mark.parametrize("ring_hz, shift", [(4.99e9, 1e-3), (5.01e9, -1e-3)])
def test_align_corrects_the_preset_and_hands_over_without_a_second_run(monkeypatch, tmp_path, ring_hz, shift):
    run, runs = canned_preset(ring_hz, 7.6e-9)
    monkeypatch.setattr(top.finfet, "level", lambda name: f"{name}.sp")
    monkeypatch.setattr(top, "settled_bias", lambda folder, *args: Path(folder) / "bias.ic")
    monkeypatch.setattr(top, "state_file", lambda raw, path, vctrl, balanced=None: Path(path))
    monkeypatch.setattr(top.ngspice, "run", run)
    vctrl, switch, ref_delay, state, start = top.align(tmp_path, "header.spice", "cells.spice", 3, 16, 10, 0.35,
                                                       10e9, VDD, 30e-12, step="3p")
    assert runs == ["preset.sp"]
    assert "v(xdut.fclk)" in (tmp_path / "preset.sp").read_text()
    assert vctrl == pytest.approx(0.35 + shift, rel=1e-4)
    edge = 7.6e-9 + 10e-12 - top.PRESET + 1 / top.REFERENCE_HZ
    assert switch == pytest.approx(edge - 1e-9, abs=0.05e-12)
    assert ref_delay == pytest.approx(edge + 30e-12, abs=0.05e-12)
    assert start == top.PRESET and state == tmp_path / "state.ic"

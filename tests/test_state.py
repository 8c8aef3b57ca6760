"""The state that a whole-loop run hands to the next: the last point of a binary raw file, as .ic lines."""

from pathlib import Path

import numpy as np
import pytest

from diglane.ngspice import SimulationError, last_point
from diglane.top import state_file


def raw(path, names, rows, flags="real", points=None):
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype=np.float64).tobytes())
    return path


NAMES = ["time", "v(vctrl)", "v(xdut.p0)", "v(n.xdut.xbias.n1#di)", "i(vsupply)"]
ROWS = [[0.0, 0.40, 0.0, 0.0, -1e-3], [1e-9, 0.41, 0.7, 0.69, -2e-3], [2e-9, 0.42, 0.1, 0.11, -3e-3]]


def test_last_point_is_the_last_row(tmp_path):
    point = last_point(raw(tmp_path / "state.raw", NAMES, ROWS))
    assert point["time"] == 2e-9
    assert point["v(xdut.p0)"] == pytest.approx(0.1)
    assert point["i(vsupply)"] == pytest.approx(-3e-3)


def test_state_sets_vctrl_and_leaves_out_inner_nodes_and_currents(tmp_path):
    names = NAMES + ["v(xdut.xpump.vdum)"]
    rows = [row + [0.39] for row in ROWS]
    path = state_file(raw(tmp_path / "state.raw", names, rows), tmp_path / "state.ic", 0.415)
    lines = path.read_text().splitlines()
    assert ".ic v(xdut.p0)=0.1" in lines
    assert ".ic v(vctrl)=0.415" in lines
    assert ".ic v(xdut.xfilter.vc1)=0.415" in lines
    assert ".ic v(xdut.xpump.vdum)=0.39" in lines
    assert not any("#" in line or "i(" in line or "time" in line for line in lines)


def test_missing_truncated_or_complex_raw_fails(tmp_path):
    with pytest.raises(SimulationError):
        last_point(tmp_path / "none.raw")
    path = raw(tmp_path / "short.raw", NAMES, ROWS, points=4)
    with pytest.raises(SimulationError):
        last_point(path)
    path = raw(tmp_path / "complex.raw", NAMES, ROWS, flags="complex")
    with pytest.raises(SimulationError):
        last_point(path)
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(SimulationError):
        last_point(tmp_path / "text.raw")


def test_state_from_a_real_raw_file_holds_node_voltages_only(tmp_path):
    # ngspice writes the deck's own vectors (tend) and branch currents beside the node voltages.
    raw = Path(__file__).resolve().parent / "cases" / "rc.raw"
    assert {"tend", "i(v1)"} <= set(last_point(raw))
    lines = state_file(raw, tmp_path / "state.ic", 0.4).read_text().splitlines()
    assert [line.split("=")[0] for line in lines] == [".ic v(in)", ".ic v(out)", ".ic v(vctrl)", ".ic v(xdut.xfilter.vc1)"]
    assert ".ic v(vctrl)=0.4" in lines


def test_balanced_state_takes_the_pump_and_bias_from_their_own_settled_run(tmp_path):
    names = NAMES + ["v(xdut.xpump.vdum)", "v(xdut.xpump.vgp)", "v(xdut.xbias.nb)", "v(xdut.xfilter.vc1)"]
    rows = [row + [0.31, 0.80, 0.20, 0.40] for row in ROWS]
    settled = tmp_path / "bias.ic"
    settled.write_text(".ic v(vctrl)=0.35\n.ic v(xdut.xpump.vdum)=0.349\n.ic v(xdut.xpump.vgp)=0.52\n"
                       ".ic v(xdut.xbias.nb)=0.25\n.ic v(xdut.xfilter.vc1)=0.35\n")
    path = state_file(raw(tmp_path / "state.raw", names, rows), tmp_path / "state.ic", 0.415, balanced=settled)
    lines = path.read_text().splitlines()
    assert ".ic v(xdut.xpump.vgp)=0.52" in lines
    assert ".ic v(xdut.xbias.nb)=0.25" in lines
    assert ".ic v(xdut.xpump.vdum)=0.415" in lines
    assert ".ic v(vctrl)=0.415" in lines and ".ic v(xdut.xfilter.vc1)=0.415" in lines
    assert ".ic v(xdut.p0)=0.1" in lines


def test_balanced_state_naming_other_nodes_fails(tmp_path):
    settled = tmp_path / "bias.ic"
    settled.write_text(".ic v(xbias.nb)=0.25\n")
    with pytest.raises(SimulationError):
        state_file(raw(tmp_path / "state.raw", NAMES, ROWS), tmp_path / "state.ic", 0.4, balanced=settled)
    settled.write_text(".ic v(xdut.xpump.other)=0.25\n")
    with pytest.raises(SimulationError):
        state_file(raw(tmp_path / "state.raw", NAMES, ROWS), tmp_path / "state.ic", 0.4, balanced=settled)

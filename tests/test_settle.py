import pytest

from diglane import ngspice, top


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

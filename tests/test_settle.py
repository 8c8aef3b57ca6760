import pytest

from diglane import ngspice, settle, top


class Stop(Exception):
    pass


def top_deck(monkeypatch, tmp_path, icp, vctrl):
    """The deck that top.settled_bias writes, taken before it would run."""
    def written(deck, stop=None, log=None):
        raise Stop(deck.read_text())

    monkeypatch.setattr(top.ngspice, "run", written)
    with pytest.raises(Stop) as caught:
        top.settled_bias(tmp_path, "header.spice", "cells.spice", icp, vctrl)
    return caught.value.args[0]


@pytest.mark.parametrize("icp, vctrl", [(10, 0.348148), (6, 0.3433), (31, 0.2)])
def test_deck_is_top_settled_bias_but_for_its_step(monkeypatch, tmp_path, icp, vctrl):
    expected = top_deck(monkeypatch, tmp_path, icp, vctrl)
    assert settle.deck("header.spice", "cells.spice", icp, vctrl, step=10e-12) == \
        expected.replace(" 0 10p uic", " 0 1.000000e-11 uic")
    coarse = settle.deck("header.spice", "cells.spice", icp, vctrl)
    assert "tran 1p 2.000000e-07 0 5.000000e-10 uic\n" in coarse
    assert ngspice.transients(coarse) == pytest.approx([200e-9])


def test_icp_code_reaches_the_pump_bits():
    text = settle.deck("header.spice", "cells.spice", 0b10110, 0.35)
    assert [line for line in text.splitlines() if line.startswith("vicp")] == [
        "vicp4 icp4 0 {vdd}", "vicp3 icp3 0 0", "vicp2 icp2 0 {vdd}", "vicp1 icp1 0 {vdd}", "vicp0 icp0 0 0"]


def test_state_keeps_the_top_level_names_and_leaves_out_inner_nodes(monkeypatch, tmp_path):
    point = {"time": 2e-7, "v(vctrl)": 0.348148, "v(xdut.xpump.vdum)": 0.3486, "v(en)": 0.7,
             "v(n.xdut.xbias.n1#di)": 0.1, "i(vsupply)": -1e-4}
    monkeypatch.setattr(settle.ngspice, "run", lambda deck, stop=None, log=None: "")
    monkeypatch.setattr(settle.ngspice, "last_point", lambda path: point)
    (tmp_path / "state.raw").write_text("")
    path = settle.settled_bias(tmp_path, "header.spice", "cells.spice", 10, 0.348148)
    assert path.read_text() == ".ic v(vctrl)=0.348148\n.ic v(xdut.xpump.vdum)=0.3486\n"


def test_a_failed_settle_fails(monkeypatch, tmp_path):
    def failed(deck, stop=None, log=None):
        raise ngspice.SimulationError("timestep too small")

    monkeypatch.setattr(settle.ngspice, "run", failed)
    with pytest.raises(ngspice.SimulationError):
        settle.settled_bias(tmp_path, "header.spice", "cells.spice", 10, 0.35)

"""The calibration-state and trim benches under the RTL's levels: the states they run and the decks they write."""

import importlib.util
import io
import re
from pathlib import Path

import pytest

from diglane import ngspice, rtl, top

ROOT = Path(__file__).resolve().parent.parent


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


calstates = bench("calstates")
trim = bench("trim")


def levels(**changes):
    base = dict(en=1, icp=15, ratio=16, cp_en=0, force=1, fsel=1, trim=0, band=0)
    return rtl.Levels(**(base | changes))


SEQUENCE = {"bias": levels(force=0), "force": levels(), "search": levels(band=16), "neighbour": levels(band=9),
            "trim_low": levels(band=8), "trim_high": levels(icp=4, trim=1, band=8),
            "close": levels(icp=11, cp_en=1, force=0), "locked": levels(icp=11, cp_en=1, force=0)}


# STATES
def test_forced_states_with_equal_levels_run_once_after_the_state_before_them():
    groups = calstates.groups(SEQUENCE)
    assert [states for states, _, _ in groups] == [["force", "search", "neighbour", "trim_low"], ["trim_high"]]
    assert groups[0][2] == SEQUENCE["bias"]
    assert groups[1][2] == SEQUENCE["trim_low"]
    assert groups[1][1].trim == 1 and groups[1][1].icp == 4


def test_a_forced_state_with_other_levels_runs_on_its_own():
    sequence = dict(SEQUENCE) | {"neighbour": levels(icp=9)}
    assert [states for states, _, _ in calstates.groups(sequence)] == [["force", "search", "trim_low"], ["neighbour"],
                                                                       ["trim_high"]]


def test_no_forced_state_or_one_from_reset_fails():
    with pytest.raises(ngspice.SimulationError):
        calstates.groups({name: level for name, level in SEQUENCE.items() if not level.force})
    with pytest.raises(ngspice.SimulationError):
        calstates.groups({"force": levels(), "locked": SEQUENCE["locked"]})


def test_railed_runs_enter_force_from_cal_fail(monkeypatch):
    failed = levels(force=0, icp=4, band=1)
    sequence = dict(SEQUENCE) | {"cal_fail": failed}
    monkeypatch.setattr(rtl, "entered_from", lambda text, state: {"bias": SEQUENCE["bias"], "cal_fail": failed,
                                                                   "locked": SEQUENCE["locked"]})
    states, level, before = calstates.railed_entry("", sequence)
    assert states == ["force", "search", "neighbour", "trim_low"] and level == SEQUENCE["force"]
    assert before == failed


def test_railed_runs_without_a_restart_from_cal_fail_fail(monkeypatch):
    monkeypatch.setattr(rtl, "entered_from", lambda text, state: {"bias": SEQUENCE["bias"], "locked": SEQUENCE["locked"]})
    with pytest.raises(ngspice.SimulationError, match="never enters force from cal_fail"):
        calstates.railed_entry("", SEQUENCE)


def test_railed_entry_of_the_rtl_itself(tmp_path):
    text = rtl.simulate(tmp_path)
    states, level, before = calstates.railed_entry(text, rtl.parse(text))
    assert states[0] == "force" and level.force == 1 and level.cp_en == 0
    assert (before.force, before.cp_en, before.icp) == (0, 0, level.icp)


# DECK
def test_deck_enters_the_state_from_the_one_before(tmp_path):
    text = calstates.deck("header.spice", "cells.spice", ["trim_high"], SEQUENCE["trim_high"], SEQUENCE["trim_low"],
                          tmp_path / "state.ic", 0.05, 0.7)
    entry = f"{calstates.ENTRY:.6g}"
    assert re.search(rf"^vtrim trim 0 pwl\(0 0 {entry} 0 \S+ \{{vdd\}}\)$", text, re.M)
    assert re.search(rf"^vicp0 icp0 0 pwl\(0 \{{vdd\}} {entry} \{{vdd\}} \S+ 0\)$", text, re.M)
    assert re.search(r"^vicp2 icp2 0 \{vdd\}$", text, re.M)
    assert "vcp_en cp_en 0 0" in text
    assert "xpfd ref fb cp_en up upb dn dnb vdd 0 pfd" in text
    assert "xpump up upb dn dnb vctrl en trim ibias" in text


def test_deck_runs_lock_det_beside_the_pfd_with_its_flag_cleared(tmp_path):
    text = calstates.deck("h", "c", ["force"], SEQUENCE["force"], SEQUENCE["bias"], tmp_path / "s.ic", 0.05, 0.665)
    assert "xlock up dn ref phase_ok vdd 0 lock_det" in text
    assert "xlogic phase_ok phase_ok_load vdd 0 logic_input" in text
    assert re.search(r"^Nn y a vss vss nmos_lvt l=20n nfin=2 asej=\S+", text, re.M)
    assert ".ic v(xlock.bad)=0 v(xlock.cl_s)=0 v(xlock.badb)=0.6650" in text
    assert re.search(r"^\.options method=trap rshunt=1e\+10 chgtol=1e-16$", text, re.M)


def test_feedback_runs_five_percent_off_and_clocks_hold_in_the_reference_run(tmp_path):
    fast = calstates.deck("h", "c", ["force"], SEQUENCE["force"], SEQUENCE["bias"], tmp_path / "s.ic", 0.05, 0.7)
    slow = calstates.deck("h", "c", ["force"], SEQUENCE["force"], SEQUENCE["bias"], tmp_path / "s.ic", -0.05, 0.7)
    held = calstates.deck("h", "c", ["force"], SEQUENCE["force"], SEQUENCE["bias"], tmp_path / "s.ic", None, 0.7)
    period = lambda text, name: float(re.search(rf"^v{name} {name}source 0 pulse\((?:\S+ ){{6}}(\S+)\)$", text, re.M)[1])
    assert period(fast, "ref") == pytest.approx(3.2e-9)
    assert period(fast, "fb") == pytest.approx(3.2e-9 / 1.05)
    assert period(slow, "fb") == pytest.approx(3.2e-9 / 0.95)
    assert "vref refsource 0 0" in held and "vfb fbsource 0 0" in held
    assert f"0 {calstates.MAX_STEP}" in held and f"0 {calstates.MAX_STEP}" in fast
    assert "lock_det" in fast and "lock_det" not in held


def test_rails_run_the_feedback_on_the_ring_side_of_each_rail():
    assert calstates.RAILS["0 V"] == (0.0, -0.05) and calstates.RAILS["vdd"] == (1.0, 0.05)


# TRIM STATES
def test_trim_states_come_from_the_rtl():
    low, high = top.trim_states()
    assert (low.trim, high.trim, high.icp, low.cp_en, high.cp_en) == (0, 1, top.TRIAL_CODE, 0, 0)


@pytest.mark.parametrize("changes", [{"trim_high": levels(icp=5, trim=1)}, {"trim_low": levels(cp_en=1)},
                                     {"trim_high": levels(icp=4, trim=1, force=0)}])
def test_trim_states_the_decks_cannot_stand_fail(monkeypatch, changes):
    monkeypatch.setattr(rtl, "levels", lambda: dict(SEQUENCE) | changes)
    with pytest.raises(ngspice.SimulationError):
        top.trim_states()


def test_trim_deck_switches_the_code_with_trim(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(top.finfet, "probe", lambda *arguments: "* probe")
    monkeypatch.setattr(top.finfet, "level", lambda name: f"{name}.sp")
    text = trim.deck(tmp_path, 0.7, SEQUENCE["trim_low"], SEQUENCE["trim_high"]).read_text()
    on = f"{trim.TRIM_ON:.6g}"
    assert re.search(rf"^Vts trim_source 0 pwl\(0 0 {on} 0 \S+ 0.7\)$", text, re.M)
    assert re.search(rf"^vicp0 icp0 0 pwl\(0 0.7 {on} 0.7 \S+ 0\)$", text, re.M)
    assert re.search(r"^vicp2 icp2 0 0.7$", text, re.M)
    assert not re.search(r"^v(trim|cp_en) ", text, re.M)
    assert re.search(r"^Vlevel probe_level 0 0.3500$", text, re.M)
    assert "ven en 0 0.7" in text and "vforce force 0 0.7" in text


def test_loop_controls_close_the_loop():
    assert top.loop_controls() == {"cp_en": 1, "force": 0, "trim": 0, "fsel1": 0, "fsel0": 1}


# SHUNTS
def shunt_runs(stops):
    """Runs that stop at the rungs (shunt, method) in stops[name]; each call is logged as (name, folder name,
    rung)."""
    calls = []

    def runner(name):
        def function(folder, shunt, method):
            calls.append((name, folder.name, (shunt, method)))
            if (shunt, method) in stops.get(name, ()):
                raise calstates.ngspice.SimulationError("timestep too small")
            return shunt, method
        return function

    return {name: runner(name) for name in ("idle", "fast", "slow")}, calls


def test_rungs_are_the_shunts_by_trap_and_then_the_last_by_gear():
    assert calstates.RUNGS == ((1e10, "trap"), (3e9, "trap"), (1e9, "trap"), (1e9, "gear"))


def test_compared_runs_share_the_first_shunt(tmp_path):
    runs, calls = shunt_runs({})
    detail = io.StringIO()
    assert calstates.compared(runs, tmp_path, detail) == {name: calstates.RUNGS[0] for name in runs}
    assert [folder for _, folder, _ in calls] == ["idle", "fast", "slow"] and detail.getvalue() == ""


def test_one_stopped_run_moves_every_compared_run_to_the_next_shunt(tmp_path):
    runs, calls = shunt_runs({"slow": {calstates.RUNGS[0]}})
    detail = io.StringIO()
    found = calstates.compared(runs, tmp_path, detail)
    assert found == {name: calstates.RUNGS[1] for name in runs}
    assert [folder for _, folder, rung in calls if rung == calstates.RUNGS[1]] == ["idle_3e+09", "fast_3e+09",
                                                                                   "slow_3e+09"]
    assert "again at 3e+09 ohm by trap" in detail.getvalue()


def test_runs_stopped_by_trap_at_every_shunt_move_to_gear(tmp_path):
    trap = {rung for rung in calstates.RUNGS if rung[1] == "trap"}
    runs, calls = shunt_runs({"fast": trap})
    detail = io.StringIO()
    found = calstates.compared(runs, tmp_path, detail)
    assert found == {name: (1e9, "gear") for name in runs}
    assert [folder for _, folder, rung in calls if rung == (1e9, "gear")] == ["idle_1e+09_gear",
                                                                              "fast_1e+09_gear",
                                                                              "slow_1e+09_gear"]
    assert "again at 1e+09 ohm by gear" in detail.getvalue()


def test_runs_that_stop_at_every_rung_fail(tmp_path):
    runs, _ = shunt_runs({"idle": set(calstates.RUNGS)})
    with pytest.raises(calstates.ngspice.SimulationError):
        calstates.compared(runs, tmp_path, io.StringIO())


def test_the_deck_takes_the_rung_method_and_shunt(tmp_path):
    text = calstates.deck("h", "c", ["force"], SEQUENCE["force"], SEQUENCE["bias"], tmp_path / "s.ic", 0.05, 0.665,
                          shunt=1e9, method="gear")
    assert re.search(r"^\.options method=gear rshunt=1e\+09 chgtol=1e-16$", text, re.M)

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from diglane import finfet, ngspice, ring, top
from diglane.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"

FAKE = """#!/bin/sh
cat "$FAKE_LOG"
exit "$FAKE_EXIT"
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """Runs a canned deck through ngspice.run with a stand-in ngspice that prints a canned log."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE)
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(deck, log, exit_code=0, stop=None):
        monkeypatch.setenv("FAKE_LOG", str(CASES / log))
        monkeypatch.setenv("FAKE_EXIT", str(exit_code))
        copy = tmp_path / deck
        shutil.copy(CASES / deck, copy)
        return ngspice.run(copy, stop=stop)

    return run


def case(name):
    return (CASES / name).read_text(errors="replace")


def deck(*control, netlist=()):
    return "\n".join(["* test deck", "v1 in 0 1", *netlist, ".control", *control, ".endc", ".end"]) + "\n"


# CLEAN RUNS
def test_clean_run_with_two_transients_passes(fake):
    text = fake("clean.sp", "clean.log", stop=10e-9)
    assert text.count("tstop_reached") == 2


def test_pump_pulsed_deck_counts_three_transients(fake):
    assert ngspice.transients(case("pulsed_nominal.sp")) == pytest.approx([26.6e-9] * 3)
    fake("pulsed_nominal.sp", "pulsed_nominal.log", stop=26.6e-9)


@pytest.mark.parametrize("log", ["clean.log", "rc.log", "pulsed_nominal.log"])
def test_clean_logs_hold_no_error(log):
    assert ngspice.ERRORS.search(case(log)) is None


# ERROR PATTERNS
ERROR_CASES = [
    ("include.sp", "include.log", "error"),
    ("fatal.sp", "fatal.log", "fatal"),
    ("tstop.sp", "tstop.log", "simulation(s) aborted"),
    ("early.sp", "early.log", "simulation interrupted"),
    ("ring_abort.sp", "ring_abort.log", "timestep too small"),
    ("nowhere.sp", "nowhere.log", "no such file or directory"),
    ("clean.sp", "missing.log", "no such file or directory"),
    ("few.sp", "few.log", "too few parameters"),
    ("many.sp", "many.log", "too many parameters"),
    ("measures.sp", "measures.log", "error"),
]


@pytest.mark.parametrize("deck_name, log, pattern", ERROR_CASES)
def test_each_error_pattern_fails_a_run_that_exits_0(fake, deck_name, log, pattern):
    assert pattern in [found[0].lower() for found in ngspice.ERRORS.finditer(case(log))]
    with pytest.raises(SimulationError, match="ngspice failed"):
        fake(deck_name, log)


def test_nonzero_exit_fails(fake):
    with pytest.raises(SimulationError, match="exit 1"):
        fake("clean.sp", "clean.log", exit_code=1, stop=10e-9)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        ngspice.run(tmp_path / "none.sp")


# STOP TIMES
def test_aborted_asap7_run_that_exits_0_fails(fake):
    # The abort is caught twice: by its message and by its end time.
    with pytest.raises(SimulationError):
        fake("ring_abort.sp", "ring_abort.log", stop=2.8e-9)
    with pytest.raises(SimulationError, match="transient 1 of 1 ended at 1.828e-10 s"):
        ngspice.check_stops(case("ring_abort.sp"), case("ring_abort.log"))


def test_early_analysis_short_of_its_stop_fails():
    # The last echo is the last transient's own stop, so a check of the last echo alone passed this run.
    assert ngspice.ECHO.findall(case("early.log"))[-1] == "1E-08"
    with pytest.raises(SimulationError, match="transient 1 of 2 ended at 5.001e-09 s, not at its stop 2e-08 s"):
        ngspice.check_stops(case("early.sp"), case("early.log"))


def test_failed_transient_echoing_the_earlier_end_fails():
    # A transient that never ran leaves the earlier plot current, so its echo repeats the earlier end time.
    with pytest.raises(SimulationError, match="transient 2 of 2"):
        ngspice.check_stops(case("tstop.sp"), case("tstop.log"))


def test_more_transients_than_echoes_fails():
    with pytest.raises(SimulationError, match="2 transients but 1 tstop_reached echoes"):
        ngspice.check_stops(case("clean.sp"), case("rc.log"))


def test_more_echoes_than_transients_fails():
    with pytest.raises(SimulationError, match="1 transients but 2 tstop_reached echoes"):
        ngspice.check_stops(case("rc.sp"), case("clean.log"))


def test_empty_echo_fails():
    with pytest.raises(SimulationError, match="echoed ''"):
        ngspice.check_stops(case("noop.sp"), case("noop.log"))


def test_echo_within_its_six_digits_passes():
    text = deck("tran 1p 1.2345678e-07")
    ngspice.check_stops(text, "tstop_reached = 1.23457E-07\n")
    with pytest.raises(SimulationError):
        ngspice.check_stops(text, "tstop_reached = 1.2343E-07\n")
    with pytest.raises(SimulationError):
        ngspice.check_stops(text, "tstop_reached = 1.2348E-07\n")


def test_caller_stop_must_be_the_last_transient(fake):
    with pytest.raises(SimulationError, match="last transient stops at 1e-08"):
        fake("clean.sp", "clean.log", stop=20e-9)
    with pytest.raises(SimulationError, match="last transient stops at None"):
        fake("fatal.sp", "clean.log", stop=1e-9)
    fake("clean.sp", "clean.log", stop=10e-9 * (1 + 1e-5))


# TRANSIENT COUNT
def test_tran_lines_and_commands_in_order():
    assert ngspice.transients(deck("run", netlist=[".tran 0.5p 500p 0 1p uic"])) == pytest.approx([500e-12])
    assert ngspice.transients("* t\nv1 in 0 1 ; source\n; note\n.TRAN 1p\n+ 2.5ns ; stop\n.end\n") == pytest.approx([2.5e-9])
    text = deck("optran 1 1 1 1n 2u 0", "tran 0.1n 1.501e-06 0 10n uic", "meas tran up0 find i(vcu) at=1n",
                "* tran 1p 9n", 'echo "tran 1p 9n"', "TRAN 1p 2u", "tran 1p 3meg")
    assert ngspice.transients(text) == pytest.approx([1.501e-6, 2e-6, 3e6])


def test_title_and_lines_after_end_are_not_read():
    assert ngspice.transients("tran 1p 9n\n.control\ntran 1p 3n\n.endc\n.end\ntran 1p 7n\n") == pytest.approx([3e-9])


def test_counted_loops_expand_in_order():
    text = deck("foreach code 6 15 31", "tran 1p 2n", "repeat 2", "tran 1p 1n", "end", "end", "tran 1p 5n")
    assert ngspice.transients(text) == pytest.approx([2e-9, 1e-9, 1e-9] * 3 + [5e-9])
    assert ngspice.transients(deck("foreach name $list", "echo $name", "end", "tran 1p 3n")) == pytest.approx([3e-9])


@pytest.mark.parametrize("control", [
    ("let k = 0", "while k < 3", "tran 1p 2n", "let k = k + 1", "end"),
    ("dowhile k < 3", "tran 1p 2n", "end"),
    ("repeat", "tran 1p 2n", "end"),
    ("repeat $count", "tran 1p 2n", "end"),
    ("foreach code $codes", "tran 1p 2n", "end"),
    ("foreach stop 1n 2n", "tran 1p $stop", "end"),
    ("if $flag", "tran 1p 2n", "end"),
    ("repeat 3", "tran 1p 2n", "break", "end"),
    ("repeat 3", "tran 1p 2n", "if $flag", "break", "end", "end"),
    ("repeat 3", "tran 1p 2n"),
    ("tran 1p 2n", "end"),
    ("label again", "tran 1p 2n", "goto again"),
    ("source more.cir", "tran 1p 2n"),
    ("tran 1p",),
])
def test_uncountable_control_fails(control):
    with pytest.raises(SimulationError, match="cannot|without its"):
        ngspice.transients(deck(*control))


def test_tran_line_without_its_run_fails():
    with pytest.raises(SimulationError, match="no run command"):
        ngspice.transients(deck("echo hello", netlist=[".tran 1p 2n"]))
    with pytest.raises(SimulationError, match="2 .tran lines"):
        ngspice.transients(deck("run", netlist=[".tran 1p 2n", ".tran 1p 3n"]))


def test_project_decks_have_one_transient_at_their_stop(monkeypatch):
    monkeypatch.setattr(finfet, "level", lambda name: Path(f"/levels/{name}.sp"))
    text, stop = ring.deck_text("header.spice", "cells.spice", 31, [0.2, 0.35, 0.5], 0.7, taps="spine")
    assert ngspice.transients(text) == pytest.approx([stop], rel=ngspice.TOLERANCE)
    text = top.deck("header.spice", "cells.spice", 6, 16, 19, 0.41, 401.234567e-9, state="state.ic")
    assert ngspice.transients(text) == pytest.approx([401.234567e-9], rel=ngspice.TOLERANCE)


# WRDATA
def test_wrdata_columns_of_a_known_step():
    time, (source, output) = ngspice.read_wrdata(CASES / "rc.dat", 2)
    assert time[0] == 0 and time[-1] == pytest.approx(20e-9)
    assert np.interp(0.5e-9, time, source) == 0 and np.interp(3e-9, time, source) == pytest.approx(1.0)
    # 1 kohm and 1 pF: 63% one time constant after the 10 ps edge
    assert np.interp(2.005e-9, time, output) == pytest.approx(1 - np.exp(-1), rel=0.01)


def test_wrdata_wrong_column_count_fails():
    with pytest.raises(SimulationError, match="holds 4 columns, not 2"):
        ngspice.read_wrdata(CASES / "rc.dat", 1)
    with pytest.raises(SimulationError, match="not 6"):
        ngspice.read_wrdata(CASES / "rc.dat", 3)


def test_wrdata_missing_or_empty_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing or empty"):
        ngspice.read_wrdata(tmp_path / "none.dat", 2)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(SimulationError, match="missing or empty"):
        ngspice.read_wrdata(tmp_path / "empty.dat", 2)


@pytest.mark.parametrize("damage", [
    lambda words: words[:3],
    lambda words: words[:2] + ["0.4x"] + words[3:],
    lambda words: words[:3] + ["nan"],
    lambda words: words[:2] + ["1.5e-9"] + words[3:],
])
def test_wrdata_garbled_line_fails(tmp_path, damage):
    lines = (CASES / "rc.dat").read_text().splitlines()
    lines[100] = " ".join(damage(lines[100].split()))
    (tmp_path / "rc.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError):
        ngspice.read_wrdata(tmp_path / "rc.dat", 2)


# RAW FILES
def test_last_point_of_a_real_raw_file():
    point = ngspice.last_point(CASES / "rc.raw")
    time, (source, output) = ngspice.read_wrdata(CASES / "rc.dat", 2)
    assert list(point)[:3] == ["time", "v(in)", "v(out)"]
    assert point["time"] == pytest.approx(20e-9)
    assert point["v(in)"] == pytest.approx(source[-1], abs=1e-9)
    assert point["v(out)"] == pytest.approx(output[-1], rel=1e-7)
    assert point["v(out)"] != pytest.approx(point["v(in)"], abs=1e-3)


def test_truncated_raw_file_fails(tmp_path):
    (tmp_path / "rc.raw").write_bytes((CASES / "rc.raw").read_bytes()[:-8])
    with pytest.raises(SimulationError):
        ngspice.last_point(tmp_path / "rc.raw")


def test_complex_or_text_raw_file_fails():
    with pytest.raises(SimulationError):
        ngspice.last_point(CASES / "ac.raw")
    with pytest.raises(SimulationError):
        ngspice.last_point(CASES / "rc_ascii.raw")


def test_raw_file_ending_on_nan_fails(tmp_path):
    body = bytearray((CASES / "rc.raw").read_bytes())
    body[-8:] = np.array([np.nan]).tobytes()
    (tmp_path / "rc.raw").write_bytes(bytes(body))
    with pytest.raises(SimulationError):
        ngspice.last_point(tmp_path / "rc.raw")


# MEASURES
def test_measures_keep_values_and_leave_out_failures():
    found = ngspice.measures(case("measures.log"))
    assert found["settled"] == pytest.approx(0.9815938)
    assert found["average"] == pytest.approx(0.5550917)
    assert found["peak"] == pytest.approx(0.9933416)
    assert found["half"] == pytest.approx(1.698109e-9)
    assert found["delay"] == pytest.approx(6.93109e-10)
    assert "late" not in found and "never" not in found


def test_measures_take_no_partial_number():
    assert ngspice.measures("width = e\nspan = 1.5e-9x\ngap = -\n") == {}

import json
import threading
import time

import pytest

from diglane import shared
from diglane.ngspice import SimulationError

NETLIST = """* cells
.subckt inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=1
.ends
.subckt pfd ref fb en up upb dn dnb vdd vss
Xi ref refb vdd vss inv
.ends
.subckt lock_det up dn ref phase_ok vdd vss
N2 phase_ok up vss vss nmos_lvt l=20n nfin=1
.ends
.subckt lpf vctrl vss
C1 vctrl vss 1p
.ends
"""
CELLS = ("pfd", "lock_det")


def corner(folder, netlist=NETLIST, wires="wirefac=1"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wires.spice").write_text(f".param {wires}\n")
    (folder / "header.spice").write_text(f'* tt\n.include "{folder / "wires.spice"}"\n.param vdd=0.7\n')
    (folder / "cells.spice").write_text(netlist)
    return folder / "header.spice", folder / "cells.spice"


# SUBCIRCUITS AND KEY
def test_subcircuits_follow_instances_and_leave_the_rest():
    found = shared.subcircuits(NETLIST, CELLS)
    assert ".subckt inv" in found and ".subckt pfd" in found and ".subckt lock_det" in found
    assert "lpf" not in found


def test_subcircuits_missing_cell_fails():
    with pytest.raises(SimulationError):
        shared.subcircuits(NETLIST.replace("lock_det", "lock_flag"), CELLS)


def test_key_follows_the_cells_the_header_includes_and_the_parts(tmp_path):
    base = shared.key(*corner(tmp_path), CELLS, "deck")
    assert shared.key(*corner(tmp_path, NETLIST.replace("1p", "2p")), CELLS, "deck") == base
    assert shared.key(*corner(tmp_path, NETLIST.replace("nfin=1\n.ends\n.subckt lpf", "nfin=2\n.ends\n.subckt lpf")),
                      CELLS, "deck") != base
    assert shared.key(*corner(tmp_path, NETLIST.replace("N1 y a", "N1 y a2")), CELLS, "deck") != base
    assert shared.key(*corner(tmp_path, wires="wirefac=2"), CELLS, "deck") != base
    assert shared.key(*corner(tmp_path), CELLS, "deck 2") != base


def test_key_missing_include_fails(tmp_path):
    header, netlist = corner(tmp_path)
    (tmp_path / "wires.spice").unlink()
    with pytest.raises(SimulationError):
        shared.key(header, netlist, CELLS)


# ONCE
def counted(calls, value=0.25, pause=0.0):
    def measure(folder):
        time.sleep(pause)
        calls.append(folder)
        (folder / "run.log").write_text("ran\n")
        return value
    return measure


def test_once_measures_for_the_first_and_reads_for_the_rest(tmp_path):
    calls = []
    first = shared.once("edges", "k1", counted(calls), float, float, tmp_path)
    second = shared.once("edges", "k1", counted(calls, 0.5), float, float, tmp_path)
    assert first == second == (0.25, tmp_path / "edges_k1") and len(calls) == 1
    assert (tmp_path / "edges_k1" / "run.log").is_file()


def test_once_with_another_key_measures_again(tmp_path):
    calls = []
    shared.once("edges", "k1", counted(calls), float, float, tmp_path)
    found, folder = shared.once("edges", "k2", counted(calls, 0.5), float, float, tmp_path)
    assert found == 0.5 and folder == tmp_path / "edges_k2" and len(calls) == 2


def test_once_waits_for_the_bench_that_measures(tmp_path):
    calls, results = [], []
    threads = [threading.Thread(target=lambda: results.append(
        shared.once("edges", "k1", counted(calls, pause=0.05), float, float, tmp_path)[0])) for _ in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1 and results == [0.25, 0.25]


def test_once_after_a_failed_measurement_measures_again(tmp_path):
    def failing(folder):
        raise SimulationError("timestep too small")

    with pytest.raises(SimulationError):
        shared.once("edges", "k1", failing, float, float, tmp_path)
    assert shared.once("edges", "k1", counted([]), float, float, tmp_path)[0] == 0.25


@pytest.mark.parametrize("text", ['{"key": "', '{"key": "k9", "result": 1.0}', '{"key": "k1"}'])
def test_once_garbled_or_foreign_result_fails(tmp_path, text):
    (tmp_path / "edges_k1").mkdir()
    (tmp_path / "edges_k1" / shared.RESULT).write_text(text)
    with pytest.raises(SimulationError):
        shared.once("edges", "k1", counted([]), float, float, tmp_path)


def test_once_writes_its_key_beside_the_result(tmp_path):
    shared.once("edges", "k1", counted([]), lambda value: {"v": value}, lambda data: data["v"], tmp_path)
    assert json.loads((tmp_path / "edges_k1" / shared.RESULT).read_text()) == {"key": "k1", "result": {"v": 0.25}}


def test_run_folder_needs_a_run(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError):
        shared.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt"))
    assert shared.run_folder() == (tmp_path / "spec" / "shared").resolve()

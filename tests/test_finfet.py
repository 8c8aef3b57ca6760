import re
import subprocess
import sys
from pathlib import Path

import pytest

from diglane import finfet

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "xschem/cells").glob("*.sch"))
LEVELS = sorted(path.stem for path in (ROOT / "spice").glob("*.sp"))

NETLIST = """.subckt pair a b vdd vss
N1 a g vss vss nmos_rvt l=20n nfin=4 m=1
N2 b g vdd vdd pmos_lvt l=20n nfin=1 m=4
Cw0 a vss {0.15f*wirefac}
R1 a b 1k
.ends"""


def areas(line):
    found = dict(re.findall(r"\b(asej|adej|psej|pdej)=(\S+)", line))
    return {key: float(value) for key, value in found.items()}


def test_areas_follow_nfin_not_m():
    lines = finfet.with_junctions(NETLIST).split("\n")
    assert areas(lines[1]) == pytest.approx({"asej": 3.24e-15, "adej": 3.24e-15, "psej": 1.08e-7, "pdej": 1.08e-7})
    assert areas(lines[2]) == pytest.approx({"asej": 8.1e-16, "adej": 8.1e-16, "psej": 2.7e-8, "pdej": 2.7e-8})


def test_other_lines_are_left_alone():
    lines = finfet.with_junctions(NETLIST).split("\n")
    assert lines[0] == ".subckt pair a b vdd vss"
    assert lines[3:] == ["Cw0 a vss {0.15f*wirefac}", "R1 a b 1k", ".ends"]


def test_a_bench_line_carries_its_areas():
    line = finfet.line("n", "y", "a", "vss", "vss", "nmos_rvt", 2)
    assert line.startswith("Nn y a vss vss nmos_rvt l=20n nfin=2 ")
    assert areas(line)["adej"] == pytest.approx(1.62e-15)


def test_given_areas_or_no_fins_are_refused():
    with pytest.raises(ValueError):
        finfet.with_junctions("N1 a g vss vss nmos_rvt l=20n nfin=4 adej=1e-15")
    with pytest.raises(ValueError):
        finfet.with_junctions("N1 a g vss vss nmos_rvt l=20n")


def test_every_finfet_of_every_built_netlist_has_its_areas(tmp_path):
    command = [sys.executable, str(ROOT / "tools/netlist.py"), *CELLS, "--levels", *LEVELS, "--out", str(tmp_path)]
    subprocess.run(command, check=True, capture_output=True)
    built = [tmp_path / f"{cell}.spice" for cell in CELLS] + [tmp_path / "levels" / f"{name}.sp" for name in LEVELS]
    count = 0
    for path in built:
        for line in path.read_text().split("\n"):
            if finfet.INSTANCE.match(line):
                fins = int(re.search(r"\bnfin=(\d+)", line)[1])
                assert areas(line) == pytest.approx({"asej": fins * 8.1e-16, "adej": fins * 8.1e-16,
                                                     "psej": fins * 2.7e-8, "pdej": fins * 2.7e-8}), line
                count += 1
    assert count > 300


def test_probe_brings_inner_nodes_out_and_keeps_the_body(tmp_path, monkeypatch):
    (tmp_path / "pump.sp").write_text(".subckt other x\n.ends other\n" + NETLIST.replace(".ends", ".ends pair") + "\n")
    monkeypatch.setattr(finfet, "LEVELS", tmp_path)
    text = finfet.probe("pump", "pair", ("g",), "pair_probe")
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt pair_probe a b vdd vss g"
    assert lines[1:-1] == NETLIST.split("\n")[1:-1]
    assert lines[-1] == ".ends pair_probe"


def test_probe_of_a_missing_subcircuit_fails(tmp_path, monkeypatch):
    (tmp_path / "pump.sp").write_text(NETLIST + "\n")
    monkeypatch.setattr(finfet, "LEVELS", tmp_path)
    with pytest.raises(ValueError):
        finfet.probe("pump", "charge_pump_trim", ("vdum",), "probe")

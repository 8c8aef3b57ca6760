import importlib.util
import re

import numpy as np
import pytest

from diglane import mismatch
from diglane.finfet import ROOT

CELLS = """.subckt pair a b vdd vss
N1 a g vss vss nmos_rvt l=20n nfin=4 m=1
N2 b g vss vss nmos_rvt l=20n nfin=1 m=4
N3 c g vdd vdd pmos_lvt l=20n nfin=1
Cw0 a vss {0.15f*wirefac}
.ends

.subckt block a b vdd vss
Xp1 a b vdd vss pair
Xp2 b a vdd vss pair
N9 a b vss vss nmos_slvt l=20n nfin=2
.ends block

.subckt unused a vss
N1 a a vss vss nmos_rvt l=20n nfin=1
.ends
"""


def definitions(text):
    """{definition name: {device: offset}}."""
    found, current = {}, None
    for line in text.split("\n"):
        if line.startswith(".subckt "):
            current = found.setdefault(line.split()[1], {})
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line.startswith("N"):
            current[line.split()[0]] = float(re.search(r"delvtrand=(\S+)", line)[1])
    return found


def offsets(text, cell):
    """{device: offset} in the definition named cell."""
    found = definitions(text)
    assert cell in found, cell
    return found[cell]


def deck(instances):
    return CELLS + "\n".join(instances) + "\nVdd vdd 0 0.7\n.control\ntran 1p 1n\n.endc\n.end\n"


# PER-INSTANCE DRAWS
def test_two_instances_of_one_cell_differ():
    text = mismatch.apply(deck(["X1 a b vdd 0 pair", "X2 a b vdd 0 pair"]), 1)
    first, second = offsets(text, "pair__x1"), offsets(text, "pair__x2")
    assert set(first) == set(second) == {"N1", "N2", "N3"}
    assert all(first[name] != second[name] for name in first)
    assert re.search(r"^X1 a b vdd 0 pair__x1$", text, re.M) and re.search(r"^X2 a b vdd 0 pair__x2$", text, re.M)


def test_instances_in_a_level_above_differ_and_its_own_devices_draw():
    text = mismatch.apply(deck(["Xa a b vdd 0 block", "Xb a b vdd 0 block"]), 1)
    copies = [offsets(text, f"pair__{path}") for path in ("xa_xp1", "xa_xp2", "xb_xp1", "xb_xp2")]
    draws = [value for copy in copies for value in copy.values()]
    assert len(set(draws)) == len(draws) == 12
    assert offsets(text, "block__xa")["N9"] != offsets(text, "block__xb")["N9"]
    assert re.search(r"^Xp1 a b vdd vss pair__xa_xp1$", text, re.M)


def test_a_draw_follows_its_path():
    text = mismatch.apply(deck(["Xa a b vdd 0 block"]), 5)
    assert offsets(text, "pair__xa_xp2")["N2"] == pytest.approx(mismatch.draw(5, "xa.xp2.n2", 1, 4), rel=1e-6)
    assert offsets(text, "block__xa")["N9"] == pytest.approx(mismatch.draw(5, "xa.n9", 2), rel=1e-6)


def test_same_seed_same_draws_other_seed_other_draws():
    text = deck(["X1 a b vdd 0 pair", "X2 a b vdd 0 block"])
    assert mismatch.apply(text, 3) == mismatch.apply(text, 3)
    assert offsets(mismatch.apply(text, 3), "pair__x1") != offsets(mismatch.apply(text, 4), "pair__x1")


def test_a_draw_does_not_depend_on_the_rest_of_the_deck():
    alone = mismatch.apply(deck(["X1 a b vdd 0 pair"]), 2)
    among = mismatch.apply(deck(["Xz a b vdd 0 block", "X1 a b vdd 0 pair", "X3 a b vdd 0 pair"]), 2)
    assert offsets(alone, "pair__x1") == offsets(among, "pair__x1")


def test_a_copy_can_take_the_draws_of_another_path():
    pump = mismatch.apply(deck(["Xa a b vdd 0 block"]), 7)
    held = mismatch.apply(deck(["X6 a b vdd 0 pair", "X31 b a vdd 0 pair", "X9 a b vdd 0 pair"]), 7,
                          paths={"X6": "xa.xp1", "x31": "xa.xp1"})
    assert offsets(held, "pair__xa_xp1") == offsets(pump, "pair__xa_xp1")
    assert len(re.findall(r"^\.subckt pair__xa_xp1 ", held, re.M)) == 1
    assert re.search(r"^X6 a b vdd 0 pair__xa_xp1$", held, re.M)
    assert re.search(r"^X31 b a vdd 0 pair__xa_xp1$", held, re.M)
    assert offsets(held, "pair__x9") != offsets(pump, "pair__xa_xp1")


# SIGMA
def test_sigma_scales_with_fins_times_m():
    assert mismatch.sigma(4) == pytest.approx(0.010)
    assert mismatch.sigma(1, 4) == pytest.approx(0.010)
    found = definitions(mismatch.apply(deck([f"X{index} a b vdd 0 pair" for index in range(2000)]), 1))
    draws = np.array([list(found[f"pair__x{index}"].values()) for index in range(2000)])
    assert draws[:, 0].std() == pytest.approx(0.010, rel=0.08)
    assert draws[:, 1].std() == pytest.approx(0.010, rel=0.08)
    assert draws[:, 2].std() == pytest.approx(0.020, rel=0.08)
    assert np.all(np.abs(draws.mean(axis=0)) < 4 * np.array([0.010, 0.010, 0.020]) / np.sqrt(2000))


def test_over_seeds_one_device_has_its_sigma_and_two_instances_are_uncorrelated():
    first = np.array([mismatch.draw(seed, "x1.n1", 16, 10) for seed in range(2000)])
    second = np.array([mismatch.draw(seed, "x2.n1", 16, 10) for seed in range(2000)])
    assert first.std() == pytest.approx(0.020 / np.sqrt(160), rel=0.08)
    assert abs(np.corrcoef(first, second)[0, 1]) < 0.1


# WHAT PASSES THROUGH
def test_other_lines_and_the_control_section_pass_unchanged():
    text = mismatch.apply(deck(["X1 a b vdd 0 pair"]), 1)
    assert "Cw0 a vss {0.15f*wirefac}\n" in text
    assert text.endswith("Vdd vdd 0 0.7\n.control\ntran 1p 1n\n.endc\n.end\n")
    assert "unused" not in text and ".subckt pair " not in text
    assert len(re.findall("delvtrand", text)) == 3


def test_a_top_level_finfet_draws_by_its_name():
    text = mismatch.apply("N7 a g 0 0 nmos_rvt l=20n nfin=3", 4)
    assert float(text.split("delvtrand=")[1]) == pytest.approx(mismatch.draw(4, "n7", 3), rel=1e-6)


# WHAT FAILS
def test_a_device_without_fins_fails():
    with pytest.raises(ValueError):
        mismatch.apply("N1 a g vss vss nmos_rvt l=20n", 1)
    with pytest.raises(ValueError):
        mismatch.apply(".subckt c a vss\nN1 a a vss vss nmos_rvt l=20n m=2\n.ends\nX1 a 0 c", 1)


def test_a_copy_of_an_instance_that_is_not_there_fails():
    with pytest.raises(ValueError):
        mismatch.apply(deck(["X1 a b vdd 0 pair"]), 1, paths={"X2": "xa.xp1"})


def test_a_count_that_is_not_whole_fails():
    with pytest.raises(ValueError):
        mismatch.apply("N1 a g vss vss nmos_rvt l=20n nfin=2 m={k}", 1)


def test_an_undefined_cell_fails():
    with pytest.raises(ValueError):
        mismatch.apply(deck(["X1 a b vdd 0 triple"]), 1)


def test_a_second_draw_on_the_same_text_fails():
    with pytest.raises(ValueError):
        mismatch.apply(mismatch.apply(deck(["X1 a b vdd 0 pair"]), 1), 2)


def test_an_unclosed_definition_fails():
    with pytest.raises(ValueError):
        mismatch.apply(".subckt c a vss\nN1 a a vss vss nmos_rvt l=20n nfin=1\nX1 a 0 c", 1)


# INCLUDES
def test_includes_but_the_kept_ones_are_inlined(tmp_path):
    cells, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    cells.write_text(CELLS)
    text = mismatch.inlined(f'* deck\n.include "{header}"\n.include {cells}\nX1 a b vdd 0 pair\n', keep=[header])
    assert f'.include "{header}"' in text and ".include " + str(cells) not in text
    assert offsets(mismatch.apply(text, 1), "pair__x1")


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.inlined(f".include {tmp_path / 'none.spice'}\n")


# THE PHASES DECK
def test_the_phases_deck_gives_every_stage_bank_and_tap_its_own_draws(tmp_path):
    spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches/phases.py")
    phases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(phases)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text()
                                 for cell in ("vco_vi", "ring_stage", "cap_bank", "spine_buf")))
    text, _ = phases.deck_text(str(header), str(netlist), 3, 0.35, 0.7, 11)
    found = definitions(text)
    groups = {"ring_stage": [f"xvco_xs{k}" for k in range(1, 5)], "cap_bank": [f"xvco_xc{k}" for k in range(8)],
              "spine_buf": [f"xspine_xb{k}" for k in range(8)], "vco_vi": ["xvco_xvi"]}
    for cell, paths in groups.items():
        copies = [found[f"{cell}__{path}"] for path in paths]
        assert all(len(copy) == len(copies[0]) > 4 for copy in copies), cell
        draws = [value for copy in copies for value in copy.values()]
        assert len(set(draws)) == len(draws), cell
    assert f".include {netlist}" not in text and f".include {header}" in text
    assert len(re.findall(r"^N\S*\s+(\S+\s+){4}[np]mos_.*delvtrand=", text, re.M)) == \
        len(re.findall(r"^N\S*\s+(\S+\s+){4}[np]mos_", text, re.M)) > 200
    assert "wrdata phases.dat v(ph0)" in text

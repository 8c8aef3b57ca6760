import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import area  # noqa: E402
from area import AreaError, blocks, read_subcircuits, tally, value_of  # noqa: E402

CASE = ROOT / "tests/cases/area/top.sp"


def circuits():
    return read_subcircuits([CASE.read_text(), ".subckt lane_load ph vdd vss\nN1 vdd ph vdd vdd pmos_rvt nfin=4\n.ends\n"])


def test_values_with_suffix_and_factor():
    assert value_of("{13p*cfac}") == pytest.approx(13e-12)
    assert value_of("1.05f") == pytest.approx(1.05e-15)
    assert value_of("2") == 2.0
    assert value_of("{2meg*rfac}") == pytest.approx(2e6)
    with pytest.raises(AreaError):
        value_of("cfac*13p")


def test_known_counts():
    subcircuits = circuits()
    # leaf: 4 x 3 + 2 fins, 20 fF; block: one leaf, two more through m=2, and 1 pF
    assert tally(subcircuits, "leaf") == (2, 14, pytest.approx(20e-15))
    devices, fins, capacitance = tally(subcircuits, "block")
    assert (devices, fins) == (6, 42)
    assert capacitance == pytest.approx(1e-12 + 3 * 20e-15)


def test_blocks_leave_out_the_lanes_and_keep_order():
    found = blocks(circuits(), "top", ("lane_load",))
    assert [(instance, cell) for instance, cell, *_ in found] == [("xcore", "block"), ("xfilt", "filter")]
    assert found[1][4] == pytest.approx(13e-12)


def test_area_at_the_stated_densities():
    assert area.area_um2(24, 0) == pytest.approx(0.324 * 0.27)
    assert area.area_um2(0, 13e-12) == pytest.approx(1300)


def test_missing_cell_and_fins_fail():
    subcircuits = circuits()
    with pytest.raises(AreaError):
        tally(subcircuits, "nothing")
    bad = read_subcircuits([".subckt odd a\nN1 a a a a nmos_rvt l=20n\n.ends\n"])
    with pytest.raises(AreaError):
        tally(bad, "odd")


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(SystemExit):
        area.main(["--netlists", str(tmp_path)])


def test_tables_carry_the_logic_and_the_total():
    rows = [("xcore", "block", 6, 42, 1.06e-12)]
    markdown = area.table(rows, logic_um2=100.0, logic_run="flow")
    assert markdown[-1] == "| total |  |  |  |  |  |  | " + f"{area.area_um2(42, 1.06e-12) + 100:.1f}" + " |"
    rst = area.table(rows, rst=True)
    assert rst[0] == rst[2] == rst[-1] and rst[0].startswith("=====")
    assert rst[-2].startswith("analog")

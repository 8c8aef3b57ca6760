import importlib.util
from pathlib import Path

import pytest

from diglane import ring

SPEC = importlib.util.spec_from_file_location("osc_bench", Path(__file__).resolve().parent.parent / "benches/osc.py")
osc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc)

VCO_VI = """.subckt vco_vi vctrl en vring enb vdd vss
N1 enb en vss vss nmos_rvt l=20n nfin=1 m=1
N2 enb en vdd vdd pmos_rvt l=20n nfin=1 m=1
N3 dio vctrl tail vss nmos_slvt l=20n nfin=7 m=1
N4 tail en vss vss nmos_lvt l=20n nfin=6 m=1
N5 dio dio vdd vdd pmos_slvt l=20n nfin=16 m=2
N6 vring dio vdd vdd pmos_slvt l=20n nfin=16 m=16
N7 pb pb vdd vdd pmos_slvt l=20n nfin=16 m=1
N8 pb en vss vss nmos_sram l=20n nfin=3 m=1
N9 vring pb vdd vdd pmos_slvt l=20n nfin=16 m=24
N10 vring enb vss vss nmos_rvt l=20n nfin=1 m=1
N13 pb vctrl cp1 vdd pmos_slvt l=20n nfin=9 m=1
.ends
"""


def test_band_timing_runs_from_band_0_to_band_31():
    first, last = 150e-12, 600e-12
    assert osc.band_timing(0, first, last) == ring.timing_for_period(first)
    assert osc.band_timing(31, first, last) == ring.timing_for_period(last)
    middle = osc.band_timing(15, first, last).dwell
    assert ring.timing_for_period(first).dwell < middle < ring.timing_for_period(last).dwell


def test_band_31_is_sized_above_any_measured_ratio():
    # band 31 against band 0 at 0.2 V: 3.3 at ff, 4.4 at tt, 5.5 at ss
    assert osc.SLOWEST_RATIO >= 5.5 * 1.15


def test_the_sweep_and_the_ends_are_the_fixed_levels():
    assert osc.ENDS == [0.2, 0.5]
    assert osc.SWEEP == pytest.approx([0.2 + 0.05 * step for step in range(7)])
    assert osc.BANDS == 32 and osc.TARGET == 5.0e9


def test_sources_are_read_from_the_netlist():
    nodes = osc.source_nodes("* cells\n" + VCO_VI)
    assert nodes == {"n3": ("dio", "tail"), "n6": ("vring", "vdd"), "n8": ("pb", "vss"), "n9": ("vring", "vdd"),
                     "n13": ("pb", "cp1")}


def test_a_missing_source_or_cell_fails():
    with pytest.raises(ValueError):
        osc.source_nodes(VCO_VI.replace("N9 vring", "N11 vring"))
    with pytest.raises(ValueError):
        osc.source_nodes(VCO_VI.replace("vco_vi", "other"))
    with pytest.raises(ValueError):
        osc.source_nodes(VCO_VI.replace("vctrl en vring enb", "vctrl en vring"))

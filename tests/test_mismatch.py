import re

import numpy as np
import pytest

from diglane import mismatch

NETLIST = """.subckt pair a b vdd vss
N1 a g vss vss nmos_rvt l=20n nfin=4 m=1
N2 b g vss vss nmos_rvt l=20n nfin=1 m=4
N3 c g vdd vdd pmos_lvt l=20n nfin=1
Cw0 a vss {0.15f*wirefac}
.ends"""


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_finfet_gets_one_offset_and_nothing_else_does():
    text = mismatch.apply(NETLIST, 1)
    assert len(offsets(text)) == 3
    assert "Cw0 a vss {0.15f*wirefac}\n" in text


def test_same_seed_same_draw_other_seed_other_draw():
    assert mismatch.apply(NETLIST, 3) == mismatch.apply(NETLIST, 3)
    assert mismatch.apply(NETLIST, 3) != mismatch.apply(NETLIST, 4)


def test_sigma_scales_with_fins_times_m():
    assert mismatch.sigma(4) == pytest.approx(0.010)
    assert mismatch.sigma(1, 4) == pytest.approx(0.010)
    draws = np.array([offsets(mismatch.apply(NETLIST, seed)) for seed in range(1, 2001)])
    assert draws[:, 0].std() == pytest.approx(0.010, rel=0.08)
    assert draws[:, 1].std() == pytest.approx(0.010, rel=0.08)
    assert draws[:, 2].std() == pytest.approx(0.020, rel=0.08)


def test_a_device_without_fins_fails():
    with pytest.raises(ValueError):
        mismatch.apply("N1 a g vss vss nmos_rvt l=20n", 1)

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from diglane.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("power_bench", Path(__file__).resolve().parent.parent / "benches/power.py")
power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(power)

PERIOD = 3.2e-9


def waveforms(first_edge, stop=12e-9, points=120001):
    time = np.linspace(0, stop, points)
    phase = (time - first_edge) / PERIOD
    fdiv = np.where((phase >= 0) & (phase % 1 < 0.5), 0.7, 0.0)
    # a current that ramps inside each cycle, 2 mA on average, drawn from the source, so negative
    supply = -(1e-3 + 2e-3 * (phase % 1)) * (phase >= 0) - 5e-3 * (phase < 0)
    return time, fdiv, supply


def test_average_over_a_whole_cycle_after_the_divider_starts():
    time, fdiv, supply = waveforms(6.3e-9)
    current, ring_hz = power.cycle_average(time, fdiv, supply, 0.7, settle=4e-9, cycles=1)
    assert current == pytest.approx(2e-3, rel=2e-3)
    assert ring_hz == pytest.approx(16 / PERIOD, rel=1e-3)


def test_the_start_up_current_before_the_first_edge_is_left_out():
    time, fdiv, supply = waveforms(4.5e-9)
    current, _ = power.cycle_average(time, fdiv, supply, 0.7, settle=4e-9, cycles=2)
    assert current == pytest.approx(2e-3, rel=2e-3)


def test_too_few_divider_edges_fail():
    time, fdiv, supply = waveforms(9.5e-9)
    with pytest.raises(MeasureError):
        power.cycle_average(time, fdiv, supply, 0.7, settle=4e-9, cycles=1)
    with pytest.raises(MeasureError):
        power.cycle_average(time, np.zeros_like(time), supply, 0.7, settle=4e-9, cycles=1)


def test_a_current_of_the_wrong_sign_fails():
    time, fdiv, supply = waveforms(6.3e-9)
    with pytest.raises(MeasureError):
        power.cycle_average(time, fdiv, -supply, 0.7, settle=4e-9, cycles=1)


# SUPPLY OF EACH BLOCK
TOP = """.subckt diglane vdd vss ref ph0 ph1
+ fdiv
xpfd ref fdiv up dn vdd vss pfd
xlane0 ph0 vdd vss lane_load
xlane1 ph1 vdd vss lane_load
.ends
"""


def test_metered_top_gives_each_block_its_own_supply():
    text, blocks = power.metered_top(TOP)
    assert blocks == ["pfd", "lanes"]
    assert "xpfd ref fdiv up dn vdd_pfd vss pfd" in text
    assert "xlane1 ph1 vdd_lanes vss lane_load" in text
    assert "vmeter_pfd vdd vdd_pfd 0" in text and "vmeter_lanes vdd vdd_lanes 0" in text
    assert text.startswith(".subckt diglane_metered vdd vss")
    assert text.count(".ends") == 1 and text.rstrip().endswith(".ends diglane_metered")


def test_metered_top_refuses_a_top_it_cannot_read():
    with pytest.raises(power.measure.MeasureError):
        power.metered_top(".subckt other a\n.ends\n")
    with pytest.raises(power.measure.MeasureError):
        power.metered_top(".subckt diglane vdd vss\nxodd vdd vdd vss cell\n.ends\n")


def test_block_shares_must_add_up():
    shares = {"vco": 3.6e-3, "spine": 1.2e-3}
    assert power.block_shares(shares, 4.8e-3) == shares
    with pytest.raises(power.measure.MeasureError):
        power.block_shares(shares, 2 * 4.8e-3)
    with pytest.raises(power.measure.MeasureError):
        power.block_shares({"vco": 3.6e-3, "spine": -1.2e-3}, 4.8e-3)

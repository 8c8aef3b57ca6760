import importlib.util
from pathlib import Path

import numpy as np
import pytest

from diglane import ngspice, ring

SPEC = importlib.util.spec_from_file_location("spur", Path(__file__).resolve().parent.parent / "benches" / "spur.py")
spur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spur)


def band_period(band):
    """A ring whose period rises on a line from 200 ps at code 0, 15 ps a code."""
    return 200e-12 + 15e-12 * band


# PERIOD BOUND
def test_no_count_gives_no_bound():
    assert spur.period_bound(8, {}) is None


def test_slower_band_bounds_from_above():
    assert spur.period_bound(8, {16: band_period(16)}) == pytest.approx(band_period(16))
    assert spur.period_bound(8, {16: band_period(16), 12: band_period(12)}) == pytest.approx(band_period(12))


def test_faster_band_scaled_by_the_codes_bounds_from_above():
    bound = spur.period_bound(24, {16: band_period(16)})
    assert bound == pytest.approx(band_period(16) * 24 / 16)
    assert band_period(24) < bound < 1.2 * band_period(24)


def test_bound_is_the_tighter_of_both_sides_in_either_order():
    periods = {4: band_period(4), 16: band_period(16)}
    expected = min(band_period(16), band_period(4) * 6 / 4)
    assert spur.period_bound(6, periods) == pytest.approx(expected)
    assert spur.period_bound(6, dict(reversed(list(periods.items())))) == pytest.approx(expected)


def test_band_zero_gives_no_scaled_bound():
    assert spur.period_bound(3, {0: band_period(0)}) is None
    assert spur.period_bound(0, {3: band_period(3)}) == pytest.approx(band_period(3))


# TIMING
def test_short_timing_keeps_the_default_step():
    default = ring.default_timing(16)
    short = ring.sized_timing(16, 0.4e-9)
    assert short.step == default.step
    assert short.dwell == pytest.approx(2.4 * 0.4e-9, abs=1e-11)
    assert short.start < default.start and short.settle < default.settle


def test_short_timing_never_lengthens_the_run():
    assert ring.sized_timing(3, None) == ring.default_timing(3)
    assert ring.sized_timing(3, 2e-9) == ring.default_timing(3)


# TUNING LEVELS
@pytest.mark.parametrize("ratio, pair", [(1.0, [0.30, 0.35]), (0.98, [0.30, 0.35]), (1.03, [0.35, 0.40]),
                                         (1.15, [0.45, 0.50]), (1.6, [0.45, 0.50]), (0.5, [0.20, 0.25])])
def test_pair_sits_either_side_of_the_estimate(ratio, pair):
    assert spur.tuning_pair(0.35, 5e9, ratio * 5e9) == pytest.approx(pair)


CURVE = {0.20: 4.4276e9, 0.25: 4.5828e9, 0.30: 4.7852e9, 0.35: 5.0083e9, 0.40: 5.2356e9, 0.45: 5.4561e9,
         0.50: 5.6623e9}


@pytest.mark.parametrize("target", [5.0e9, 4.6e9, 5.3e9])
def test_lock_point_from_the_pair_matches_the_whole_curve(target):
    volts, frequencies = np.array(list(CURVE)), np.array(list(CURVE.values()))
    vctrl = np.interp(target, frequencies, volts)
    step = np.searchsorted(volts, vctrl)
    kvco = (frequencies[step] - frequencies[step - 1]) / (volts[step] - volts[step - 1])
    pair = {level: CURVE[level] for level in volts[step - 1:step + 1]}
    assert spur.lock_point(pair, target) == pytest.approx((vctrl, kvco))
    assert spur.lock_point(CURVE, target) == pytest.approx((vctrl, kvco))


def test_lock_point_at_5_ghz():
    vctrl, kvco = spur.lock_point({0.30: CURVE[0.30], 0.35: CURVE[0.35]}, 5.0e9)
    assert vctrl == pytest.approx(0.34814, abs=1e-5)
    assert kvco == pytest.approx(4.462e9, rel=1e-3)


def test_lock_point_beyond_the_pair_is_none():
    assert spur.lock_point({0.30: CURVE[0.30], 0.35: CURVE[0.35]}, 5.1e9) is None
    assert spur.lock_point({0.30: CURVE[0.30], 0.35: CURVE[0.35]}, 4.7e9) is None


def test_lock_point_refuses_a_falling_or_missing_count():
    with pytest.raises(ngspice.SimulationError):
        spur.lock_point({0.30: CURVE[0.35], 0.35: CURVE[0.30]}, 4.9e9)
    with pytest.raises(ngspice.SimulationError):
        spur.lock_point({0.30: np.nan, 0.35: CURVE[0.35]}, 4.9e9)
    with pytest.raises(ngspice.SimulationError):
        spur.lock_point({0.30: CURVE[0.30]}, 4.9e9)


# COUNTS
class FakeRing:
    """ring.run for a ring whose frequency follows band_period at mid and CURVE's slope around it."""

    def __init__(self, slow=1.0):
        self.calls, self.slow = [], slow

    def __call__(self, folder, header, netlist, band, levels, vdd, timing=None, taps="tap"):
        self.calls.append((band, list(levels), timing))
        frequency = lambda level: (1 + 0.9 * (level - 0.35)) / band_period(band) / self.slow
        return [(level, frequency(level), 1e-3) for level in levels]


@pytest.fixture
def counts(monkeypatch, tmp_path):
    fake = FakeRing()
    monkeypatch.setattr(spur.ring, "run", fake)
    monkeypatch.setattr(spur.top, "trim_levels", lambda *args, **kwargs: (0.35, 0.40))
    made = spur.Counts(tmp_path, "header", "netlist", 0.7)
    made.fake = fake
    return made


def test_each_band_is_counted_once_and_later_ones_wait_less(counts):
    assert counts.at_mid(16) == pytest.approx(1 / band_period(16))
    assert counts.at_mid(8) == pytest.approx(1 / band_period(8))
    assert counts.at_mid(16) == pytest.approx(1 / band_period(16))
    assert [call[0] for call in counts.fake.calls] == [16, 8]
    first, second = counts.fake.calls[0][2], counts.fake.calls[1][2]
    assert first == ring.default_timing(16)
    assert second.step == ring.default_timing(8).step and second.dwell < ring.default_timing(8).dwell


def test_a_ring_slower_than_its_timing_fails(counts):
    counts.at_mid(16)
    counts.fake.slow = 2.0
    with pytest.raises(ngspice.SimulationError):
        counts.at_mid(8)


def test_lock_gives_vctrl_kvco_and_the_trim_code(counts, tmp_path):
    band = 3
    target = 0.99 / band_period(band)
    vctrl, kvco, icp = counts.lock(tmp_path / "lock", band, target)
    assert counts.fake.calls[-1][1] == pytest.approx([0.30, 0.35, 0.35, 0.40])
    assert vctrl == pytest.approx(0.35 - 0.01 / 0.9, abs=1e-9)
    assert kvco == pytest.approx(0.9 / band_period(band))
    delta = 0.05 * 0.9 / band_period(band)
    assert icp == spur.top.trim_code(spur.top.TRIAL_CODE, delta, target / spur.top.REFERENCE_HZ)


def test_lock_beyond_the_pair_counts_the_next_level_out(counts, tmp_path):
    # The ring's gain is above the typical one, so the estimate lands past 0.40 V and the lock just below it.
    band = 3
    target = 1.044 / band_period(band)
    vctrl, _, _ = counts.lock(tmp_path / "lock", band, target)
    assert vctrl == pytest.approx(0.35 + 0.044 / 0.9, abs=1e-9)
    assert [call[1] for call in counts.fake.calls[-2:]] == [[0.40, 0.45, 0.35, 0.40], [0.35]]


def test_lock_beyond_the_tuning_range_fails(counts, tmp_path):
    with pytest.raises(ngspice.SimulationError):
        counts.lock(tmp_path / "lock", 3, 1.3 / band_period(3))

"""Run lists, timing and readings of the mmd and lockdet benches, on canned values."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from diglane import lockdet
from diglane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


mmd = bench("mmd")


# MMD
def test_every_ratio_runs_fast_and_the_ends_run_slow_and_at_the_lock_point():
    runs = mmd.runs(10e9, 1.2e9)
    fast = [(ratio, fin) for name, ratio, fin in runs if name.startswith("fast")]
    slow = [(ratio, fin) for name, ratio, fin in runs if name.startswith("slow")]
    lock = [(ratio, fin) for name, ratio, fin in runs if name.startswith("lock")]
    assert fast == [(ratio, pytest.approx(11e9)) for ratio in range(8, 17)]
    assert slow == [(8, 1.2e9), (16, 1.2e9)]
    assert lock == [(8, 5e9), (16, 5e9)]
    assert len({name for name, _, _ in runs}) == len(runs)


def test_fast_and_slow_bands_are_not_swapped():
    runs = dict((name, fin) for name, _, fin in mmd.runs(9e9, 1.5e9))
    assert runs["fast_n8"] == pytest.approx(9.9e9) and runs["slow_n16"] == pytest.approx(1.5e9)


@pytest.mark.parametrize("fin, step", [(12e9, 2.5e-12), (5e9, 5e-12), (8e9, 3.125e-12), (1e9, 5e-12)])
def test_step_follows_the_period_within_its_bounds(fin, step):
    assert mmd.timing(16, fin)[2] == pytest.approx(step)


@pytest.mark.parametrize("ratio", [8, 16])
def test_run_holds_the_first_count_and_two_periods_more(ratio):
    fin = 7e9
    en_edge, stop, _ = mmd.timing(ratio, fin)
    # the en edge falls in a low half of fin, and the run ends after the input edge that follows the last output
    assert abs(en_edge * fin - round(en_edge * fin)) < 1e-3
    assert mmd.CHECKED_PERIODS == 2
    last_output = en_edge + (mmd.FIRST_COUNT + mmd.CHECKED_PERIODS * ratio - 0.75) / fin
    assert last_output + 1 / fin < stop < last_output + 1.5 / fin


def test_deck_sets_the_ratio_bits():
    deck = mmd.deck_text("header.spice", "cells.spice", 13, 8e9, 0.7, 0)
    line = next(line for line in deck.splitlines() if line.startswith("Xmmd "))
    assert line.split()[2:7] == ["low", "high", "high", "low", "high"]


# LOCKDET
def test_readings_fall_between_the_samples():
    offsets = [0, 60e-12, -100e-12]
    rises = lockdet.rising_edges(offsets)
    for (after, before), rise, following in zip(lockdet.reading_instants(offsets), rises, rises[1:]):
        assert rise + lockdet.PERIOD / 2 < after < before < following + lockdet.PERIOD / 2
        assert after - (rise + 100e-12) > lockdet.PERIOD / 2


def canned(offsets, flags, vdd=0.7, shift=0.0):
    """ref rising at the set edges (and from 0 V at the start), phase_ok set a little after each sample."""
    time = np.arange(0, lockdet.rising_edges(offsets)[-1] + lockdet.PERIOD / 2, 1e-12)
    ref = np.where(time < lockdet.CLEAR_EDGE, vdd, 0.0)
    for rise in lockdet.rising_edges(offsets) + shift:
        ref = np.where((time >= rise) & (time < rise + lockdet.PERIOD / 2), vdd, ref)
    phase_ok = np.zeros_like(time)
    for rise, flag in zip(lockdet.rising_edges(offsets), flags):
        sample = rise + lockdet.PERIOD / 2 + 50e-12
        phase_ok = np.where(time >= sample, vdd * flag, phase_ok)
    return time, ref, phase_ok


def test_readings_pick_each_cycle_in_order():
    offsets = [0, 60e-12, 20e-12, -100e-12]
    time, ref, phase_ok = canned(offsets, [1, 0, 1, 0])
    found = lockdet.readings(time, ref, phase_ok, 0.7, offsets)
    assert [tuple(map(bool, cycle)) for cycle in found] == [(True, True), (False, False), (True, True), (False, False)]


def test_readings_refuse_a_missing_or_moved_ref_edge():
    offsets = [0, 60e-12]
    time, ref, phase_ok = canned(offsets, [1, 0], shift=lockdet.PERIOD / 2)
    with pytest.raises(MeasureError):
        lockdet.readings(time, ref, phase_ok, 0.7, offsets)
    time, ref, phase_ok = canned(offsets, [1, 0])
    with pytest.raises(MeasureError):
        lockdet.readings(time, ref, phase_ok, 0.7, offsets + [100e-12])

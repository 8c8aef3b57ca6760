import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from diglane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("bench_force", ROOT / "benches" / "force.py")
force = importlib.util.module_from_spec(spec)
spec.loader.exec_module(force)

VDD = 0.7
EDGE = 2.05e-9
DELAY = 256e-9
LENGTH = 256 * 3.2e-9
TAU = 50e-9


def record(stop=1.2e-6, points=60001):
    t = np.linspace(0, stop, points)
    gate = np.clip((t - EDGE) / 20e-12 + 0.5, 0, 1) * VDD
    return t, gate


def approach(t, start, target, tau=TAU):
    return np.where(t < EDGE, start, target + (start - target) * np.exp(-(t - EDGE) / tau))


# EDGES AND READINGS
def test_rising_edge_is_taken_at_half_vdd():
    t, gate = record()
    assert force.rising_edge(t, gate, VDD) == pytest.approx(EDGE, abs=1e-13)


def test_rising_edge_skips_a_falling_one():
    t = np.linspace(0, 10e-9, 10001)
    gate = np.where(t < 2e-9, VDD, np.where(t < 6e-9, 0.0, VDD))
    assert force.rising_edge(t, gate, VDD) == pytest.approx(6e-9, abs=2e-12)


def test_no_rising_edge_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        force.rising_edge(t, np.full_like(t, 0.2 * VDD), VDD)


def test_value_at_interpolates_between_samples():
    t = np.array([0.0, 1e-9, 2e-9])
    assert force.value_at(t, np.array([0.0, 0.2, 0.6]), 1.5e-9) == pytest.approx(0.4)


def test_value_outside_the_record_or_not_finite_fails():
    t = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        force.value_at(t, np.array([0.0, 0.2, 0.6]), 3e-9)
    with pytest.raises(MeasureError):
        force.value_at(t, np.array([0.0, np.nan, 0.6]), 1.5e-9)


def test_mean_of_a_ramp_on_uneven_samples():
    t = np.array([0.0, 0.1, 0.15, 0.7, 1.0, 2.0])
    assert force.mean_between(t, 3 * t, 0.12, 0.9) == pytest.approx(3 * (0.12 + 0.9) / 2)


def test_mean_of_a_step_weights_by_time():
    t = np.array([0.0, 1.0, 1.0, 4.0])
    level = np.array([1.0, 1.0, 0.0, 0.0])
    assert force.mean_between(t, level, 0.0, 4.0) == pytest.approx(0.25)


def test_mean_outside_the_record_or_reversed_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        force.mean_between(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        force.mean_between(t, t, 0.6, 0.4)


# FIGURES
def filters_and_waves(t, starts):
    filters = [(code, start) for code in force.SELECTIONS for start in starts]
    waves = [approach(t, start, force.SELECTIONS[code] * VDD) for code, start in filters]
    return filters, waves


def test_count_error_of_an_exponential_approach():
    t, gate = record()
    filters, waves = filters_and_waves(t, (0.0,))
    found, lines = force.figures(t, gate, waves, filters, VDD, DELAY, LENGTH)
    # every tap starts 100% away, so each one is the worst
    assert found["force_count_error_pct"] == pytest.approx(100 * math.exp(-DELAY / TAU), rel=1e-3)
    assert found["force_error_pct"] == pytest.approx(100 * math.exp(-0.4e-6 / TAU), rel=1e-3)
    mean = 100 * TAU / LENGTH * (math.exp(-DELAY / TAU) - math.exp(-(DELAY + LENGTH) / TAU))
    assert found["force_count_mean_error_pct"] == pytest.approx(mean, rel=1e-3)
    assert len(lines) == 1 + len(filters)


def test_count_error_is_read_from_the_force_edge_not_from_zero():
    t, gate = record()
    late = EDGE + 30e-9
    gate = np.clip((t - late) / 20e-12 + 0.5, 0, 1) * VDD
    filters, waves = filters_and_waves(t, (0.0,))
    found, _ = force.figures(t, gate, waves, filters, VDD, DELAY, LENGTH)
    assert found["force_count_error_pct"] == pytest.approx(100 * math.exp(-(DELAY + 30e-9) / TAU), rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_count_error_in_either_order_and_sign(order):
    t, gate = record()
    filters = [("01", 0.0), ("01", VDD)][::order]
    target = 0.5 * VDD
    # from 0 V the tap arrives 3% low, from vdd 2% high
    waves = [np.where(t < EDGE + DELAY + 1e-9, target * (0.97 if start == 0.0 else 1.02), target)
             for _, start in filters]
    found, _ = force.figures(t, gate, waves, filters, VDD, DELAY, LENGTH)
    assert found["force_count_error_pct"] == pytest.approx(3.0, rel=1e-6)
    assert found["force_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_a_record_that_ends_inside_the_count_fails():
    t, gate = record(stop=DELAY + LENGTH / 2)
    filters, waves = filters_and_waves(t, (0.0,))
    with pytest.raises(MeasureError):
        force.figures(t, gate, waves, filters, VDD, DELAY, LENGTH)


def test_a_missing_wave_fails():
    t, gate = record()
    filters, waves = filters_and_waves(t, (0.0, 0.2))
    with pytest.raises(ValueError):
        force.figures(t, gate, waves[:-1], filters, VDD, DELAY, LENGTH)


def test_a_wave_that_is_not_finite_fails():
    t, gate = record()
    filters, waves = filters_and_waves(t, (0.0,))
    waves[1][100] = np.nan
    with pytest.raises(MeasureError):
        force.figures(t, gate, waves, filters, VDD, DELAY, LENGTH)


# COUNT TIMING
def test_search_count_length_from_the_controller():
    assert force.search_cycles(force.CONTROLLER.read_text()) == 256


@pytest.mark.parametrize("text", ["parameter int BIAS_CYCLES = 256,",
                                  "parameter int SEARCH_CYCLES = ,",
                                  "parameter int SEARCH_CYCLES = 256,\nparameter int SEARCH_CYCLES = 128)"])
def test_missing_or_repeated_search_count_fails(text):
    with pytest.raises(MeasureError):
        force.search_cycles(text)


def test_run_covers_the_first_count():
    stop = force.stop_time(DELAY, LENGTH)
    assert stop >= force.FORCE_EDGE + DELAY + LENGTH + 40e-9
    assert stop < force.FORCE_EDGE + DELAY + LENGTH + 70e-9
    assert round(stop / 10e-9) * 10e-9 == pytest.approx(stop, abs=1e-15)


# DECK
def test_deck_starts_every_fsel_from_both_rails_and_inside_the_range(tmp_path):
    text = force.deck("header.spice", "cells.spice", VDD, tmp_path, 1.13e-6)
    starts = dict(re.findall(r"v\(vctrl(\d+)\)=(\S+)", text))
    nodes = dict(re.findall(r"v\(xl(\d+)\.vc1\)=(\S+)", text))
    assert starts == nodes
    selections = {}
    for index, high, low in re.findall(r"^Vf1_(\d+) \S+ 0 (\S+)\nVf0_\1 \S+ 0 (\S+)$", text, re.M):
        code = ("1" if float(high) == VDD else "0") + ("1" if float(low) == VDD else "0")
        selections.setdefault(code, set()).add(float(starts[index]))
    assert selections == {code: {0.0, 0.2, 0.5, VDD} for code in ("00", "01", "10")}
    assert "tran 1p 1.13e-06 0 2n uic" in text

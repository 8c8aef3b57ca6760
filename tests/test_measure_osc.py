import numpy as np
import pytest

from diglane.measure import MeasureError, band_overlap_pct
from diglane.measure_osc import (differential_frequency, kvco_spread, local_gain_pct_per_v, range_ends, search_band,
                                 shaped_curves)


def test_frequency_of_a_known_sine():
    t = np.linspace(0, 2e-9, 20001)
    v = np.sin(2 * np.pi * 3e9 * t + 0.3)
    assert differential_frequency(t, v, 0.2e-9, 1.9e-9) == pytest.approx(3e9, rel=1e-3)


def test_uneven_duty_cycle_averages_out():
    t = np.linspace(0, 4e-9, 40001)
    v = np.sin(2 * np.pi * 2e9 * t) + 0.3
    assert differential_frequency(t, v, 0.1e-9, 3.9e-9) == pytest.approx(2e9, rel=1e-3)


def test_window_with_too_few_crossings_fails():
    t = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        differential_frequency(t, np.sin(2 * np.pi * 0.8e9 * t + 1.0), 0.0, 0.5e-9)


def test_garbled_waveform_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        differential_frequency(t, np.full(11, np.nan), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        differential_frequency(t, np.zeros(10), 0.0, 1e-9)


def test_gain_of_an_exponential_tuning_curve():
    points = [(v, 5e9 * np.exp(0.65 * v)) for v in (0.2, 0.25, 0.3)]
    assert local_gain_pct_per_v(points) == pytest.approx([65, 65], rel=1e-6)


def test_gain_sign_and_order():
    rising = local_gain_pct_per_v([(0.3, 5.5e9), (0.2, 5.0e9)])
    falling = local_gain_pct_per_v([(0.2, 5.5e9), (0.3, 5.0e9)])
    assert rising[0] > 90 and falling[0] < -90


def test_gain_input_checks():
    with pytest.raises(MeasureError):
        local_gain_pct_per_v([(0.2, 5e9)])
    with pytest.raises(MeasureError):
        local_gain_pct_per_v([(0.2, 5e9), (0.2, 5.1e9)])
    with pytest.raises(MeasureError):
        local_gain_pct_per_v([(0.2, 5e9), (0.3, 0.0)])


# GAIN SPREAD

SWEEP = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]


def test_constant_gain_has_no_spread():
    assert kvco_spread([(v, 4e9 * np.exp(0.75 * v)) for v in SWEEP]) == pytest.approx(1.0, abs=1e-9)


def test_spread_of_a_known_curve_in_either_order():
    # 60 %/V over the first step and 90 %/V over the second
    points = [(0.2, 4e9), (0.25, 4e9 * np.exp(0.03)), (0.3, 4e9 * np.exp(0.075))]
    assert kvco_spread(points) == pytest.approx(1.5, rel=1e-9)
    assert kvco_spread(points[::-1]) == pytest.approx(1.5, rel=1e-9)
    falling_gain = [(0.2, 4e9), (0.25, 4e9 * np.exp(0.045)), (0.3, 4e9 * np.exp(0.075))]
    assert kvco_spread(falling_gain) == pytest.approx(1.5, rel=1e-9)


def test_spread_needs_a_rising_curve_of_three_levels():
    with pytest.raises(MeasureError):
        kvco_spread([(0.2, 4e9), (0.5, 5e9)])
    with pytest.raises(MeasureError):
        kvco_spread([(0.2, 4e9), (0.25, 4.2e9), (0.3, 4.1e9)])
    with pytest.raises(MeasureError):
        kvco_spread([(0.2, 4e9), (0.25, 4.2e9), (0.3, 4.2e9)])
    with pytest.raises(MeasureError):
        kvco_spread([(0.2, 4e9), (0.25, np.nan), (0.3, 4.4e9)])


# RANGE ENDS

def ends_table():
    table = {band: [(0.2, 8e9 / (1 + 0.1 * band)), (0.5, 1.25 * 8e9 / (1 + 0.1 * band))] for band in range(32)}
    return table


def test_range_ends_are_band_31_low_and_band_0_high():
    table = ends_table()
    # a slower band elsewhere and a faster one must not be picked
    table[7] = [(0.2, 0.5e9), (0.5, 20e9)]
    f_low, f_high = range_ends(table)
    assert f_low == pytest.approx(8e9 / 4.1)
    assert f_high == pytest.approx(10e9)


def test_range_ends_need_both_bands_and_levels():
    table = ends_table()
    del table[31]
    with pytest.raises(MeasureError):
        range_ends(table)
    table = ends_table()
    table[0] = [(0.2, 8e9), (0.45, 9e9)]
    with pytest.raises(MeasureError):
        range_ends(table)
    table = ends_table()
    table[31] = [(0.2, np.nan), (0.5, 3e9)]
    with pytest.raises(MeasureError):
        range_ends(table)


# BAND SEARCH

def mid_table():
    return {band: 7.5e9 / (1 + 0.1 * band) for band in range(32)}


def test_search_keeps_the_nearer_of_two_bands():
    table = mid_table()
    # 5.0 GHz lies between band 5 (5.0 GHz exactly) and band 6 (4.69 GHz)
    assert search_band(table.get, 4.98e9)[0] == 5
    assert search_band(table.get, 4.80e9)[0] == 6
    # between band 4 (5.36 GHz) and band 5 (5.0 GHz), nearer band 4
    assert search_band(table.get, 5.25e9)[0] == 4


def test_search_counts_six_bands_at_most():
    table = mid_table()
    asked = []
    band, measured = search_band(lambda b: asked.append(b) or table[b], 5.0e9)
    assert len(set(asked)) == len(measured) <= 7
    assert band in measured


def test_search_stops_at_the_ends():
    table = mid_table()
    assert search_band(table.get, 20e9)[0] == 0
    assert search_band(table.get, 0.5e9)[0] == 31


def test_search_agrees_with_the_loop_model(monkeypatch, tmp_path):
    from diglane import ring, top
    table = mid_table()
    monkeypatch.setattr(ring, "frequencies", lambda folder, header, netlist, band, levels, vdd: [(levels[0], table[band])])
    for target in (4.98e9, 4.80e9, 5.25e9, 3.1e9):
        assert top.search_band(tmp_path, "h", "n", 0.7, target)[0] == search_band(table.get, target)[0]


def test_search_fails_on_a_missing_count():
    table = mid_table()
    table[16] = np.nan
    with pytest.raises(MeasureError):
        search_band(table.get, 5e9)


# SHAPED CURVES AND OVERLAP

def test_shaped_curve_follows_the_sweep():
    sweep = [(v, 4e9 * np.exp(0.75 * v + 0.4 * (v - 0.35) ** 2)) for v in SWEEP]
    slow = [(v, 2e9 * np.exp(0.75 * v + 0.4 * (v - 0.35) ** 2)) for v in SWEEP]
    curves = shaped_curves({3: (sweep[0][1], sweep[-1][1]), 9: (slow[0][1], slow[-1][1])}, sweep)
    assert [f for _, f in curves[3]] == pytest.approx([f for _, f in sweep], rel=1e-12)
    assert [f for _, f in curves[9]] == pytest.approx([f for _, f in slow], rel=1e-12)
    assert [v for v, _ in curves[9]] == pytest.approx(SWEEP)


def test_shaped_overlap_is_the_share_of_the_slower_band():
    # two bands of 75 %/V, the slower one 10% down: the faster band covers all of the slower band's range
    # above the vctrl where the slower reaches the faster one's 0.2 V frequency, 1 - ln 1.1 / (0.75 x 0.3)
    sweep = [(v, 4e9 * np.exp(0.75 * v)) for v in SWEEP]
    ends = {0: (4e9 * np.exp(0.15), 4e9 * np.exp(0.375)), 1: (4e9 * np.exp(0.15) / 1.1, 4e9 * np.exp(0.375) / 1.1)}
    curves = shaped_curves(ends, sweep)
    expected = (1 - np.log(1.1) / (0.75 * 0.3)) * 100
    assert band_overlap_pct([curves[0], curves[1]]) == pytest.approx(expected, abs=0.15)
    # the two-level chord of the same bands reads 2.7 points high
    chord = band_overlap_pct([[(0.2, ends[0][0]), (0.5, ends[0][1])], [(0.2, ends[1][0]), (0.5, ends[1][1])]])
    assert chord - expected == pytest.approx(2.7, abs=0.1)


def test_shaped_curves_reject_bad_input():
    sweep = [(v, 4e9 * np.exp(0.75 * v)) for v in SWEEP]
    with pytest.raises(MeasureError):
        shaped_curves({0: (5e9, 6e9)}, sweep[1:])
    with pytest.raises(MeasureError):
        shaped_curves({0: (5e9, 6e9)}, sweep[:3] + [(0.35, 1e9)] + sweep[4:])
    with pytest.raises(MeasureError):
        shaped_curves({0: (6e9, 5e9)}, sweep)
    with pytest.raises(MeasureError):
        shaped_curves({0: (np.nan, 5e9)}, sweep)

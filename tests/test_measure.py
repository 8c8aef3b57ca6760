import numpy as np
import pytest

from diglane import measure, ngspice, ring, top


def square(frequency, stop, delay=0.0, points_per_cycle=200, high=0.7):
    t = np.arange(0, stop, 1 / (frequency * points_per_cycle))
    v = np.where(np.sin(2 * np.pi * frequency * (t - delay)) > 0, high, 0.0)
    return t, v


# CROSSINGS AND FREQUENCY
def test_crossings_interpolate_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75])


def test_frequency_of_a_known_clock():
    t, v = square(5e9, 4e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(5e9, rel=1e-3)


def test_frequency_is_not_half_or_double():
    t, v = square(2.5e9, 8e-9)
    found = measure.frequency(t, v, 0.35)
    assert abs(found / 2.5e9 - 1) < 0.01


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([0, 1e-9, 2e-9], [0.0, 0.0, 0.0], 0.35)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0.0, float("nan"), 1.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0.0], 0.5)


# PHASE ERROR
def test_phase_error_sign_follows_the_lagging_clock():
    reference = np.arange(10) * 3.2e-9
    assert measure.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_lock_figures_pick_the_worst_of_either_sign():
    reference = np.arange(40) * 3.2e-9
    errors = np.zeros(40)
    errors[-5], errors[-10] = 8e-12, -12e-12
    worst, _ = measure.lock_figures(reference, reference + errors)
    assert worst == pytest.approx(12e-12)
    worst, _ = measure.lock_figures(reference, reference - errors)
    assert worst == pytest.approx(12e-12)


def test_lock_figures_frequency_error():
    reference = np.arange(40) * 3.2e-9
    feedback = np.arange(40) * 3.2e-9 * (1 + 100e-6)
    feedback += reference[-33] - feedback[-33]
    _, ppm = measure.lock_figures(reference, feedback)
    assert ppm == pytest.approx(100, rel=0.01)


def test_lock_figures_need_enough_edges():
    reference = np.arange(20) * 3.2e-9
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(reference, reference)
    reference = np.arange(40) * 3.2e-9
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(reference, reference[:30])


# BAND OVERLAP
def band(f_low, f_high):
    return [(0.2, f_low), (0.35, (f_low + f_high) / 2), (0.5, f_high)]


def test_overlap_of_known_bands():
    # The faster band starts where the slower one is 60% of its way up, so 40% is shared.
    table = [band(5.6, 6.6), band(5.0, 6.0)]
    assert measure.band_overlap_pct(table) == pytest.approx(40.0)


def test_overlap_takes_the_least_in_either_order():
    table = [band(5.6, 6.6), band(5.0, 6.0), band(4.2, 5.2)]
    assert measure.band_overlap_pct(table) == pytest.approx(20.0)
    table = [band(5.8, 6.8), band(5.2, 6.2), band(4.8, 5.8)]
    assert measure.band_overlap_pct(table) == pytest.approx(40.0)


def test_overlap_gap_is_negative():
    table = [band(6.5, 7.5), band(5.0, 6.0)]
    assert measure.band_overlap_pct(table) == pytest.approx(-50.0)


def test_overlap_refuses_a_falling_band():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([band(6.0, 5.0), band(5.0, 6.0)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([band(5.0, 6.0)])


# PUMP MISMATCH
def test_mismatch_statistic_known_answer():
    samples = np.array([[0.01, 0.0], [0.03, 0.0], [0.02, 0.0]])
    # mean 2%, sigma 1% at the first point
    assert measure.mismatch_3sigma_pct(samples) == pytest.approx(5.0)


def test_mismatch_statistic_counts_a_negative_mean():
    samples = np.array([[-0.01, 0.0], [-0.03, 0.0], [-0.02, 0.0]])
    assert measure.mismatch_3sigma_pct(samples) == pytest.approx(5.0)


def test_mismatch_statistic_worst_point_in_either_order():
    samples = np.array([[0.00, 0.01], [0.00, 0.03], [0.00, 0.02]])
    assert measure.mismatch_3sigma_pct(samples) == pytest.approx(5.0)
    assert measure.mismatch_3sigma_pct(samples[:, ::-1]) == pytest.approx(5.0)


def test_mismatch_statistic_needs_seeds():
    with pytest.raises(measure.MeasureError):
        measure.mismatch_3sigma_pct([[0.01, 0.02]])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_3sigma_pct([[0.01], [float("nan")]])


# REFERENCE SPUR
def test_ripple_amplitude_of_a_short_kick():
    # a 20 ps kick of 1 mV each 3.2 ns: first harmonic 2 A (w/T) sinc(w/T), wherever the window falls
    period, width = 3.2e-9, 20e-12
    expected = 2 * 1e-3 * width / period * np.sinc(width / period)
    for shift in (0.0, 13e-12, 31e-12):
        t, v = [0.0], [0.0]
        for k in range(11):
            start = k * period + 1e-9 + shift
            t += [start, start + 1e-15, start + width, start + width + 1e-15]
            v += [0.0, 1e-3, 1e-3, 0.0]
        t.append(10.5 * period)
        v.append(0.0)
        t, v = np.array(t), np.array(v)
        assert measure.ripple_amplitude(t, v, 1 / period, 8) == pytest.approx(expected, rel=0.02, abs=0)


def test_ripple_amplitude_of_a_known_tone():
    t = np.linspace(0, 20 / 312.5e6, 20001)
    v = 0.35 + 1e-3 * np.sin(2 * np.pi * 312.5e6 * t) + 3e-3 * np.sin(2 * np.pi * 625e6 * t)
    assert measure.ripple_amplitude(t, v, 312.5e6, 8) == pytest.approx(1e-3, rel=1e-3)


def test_spur_from_ripple():
    # 1 mV at 3.3 GHz/V and 312.5 MHz: beta = 1.056e-2, sideband -45.5 dBc
    spur = measure.reference_spur_dbc(1e-3, 3.3e9, 312.5e6)
    assert spur == pytest.approx(20 * np.log10(3.3e9 * 1e-3 / 2 / 312.5e6), abs=1e-9)
    assert -46 < spur < -45
    assert measure.reference_spur_dbc(2e-3, 3.3e9, 312.5e6) == pytest.approx(spur + 6.02, abs=0.01)


def test_spur_refuses_nonsense():
    with pytest.raises(measure.MeasureError):
        measure.reference_spur_dbc(0.0, 3.3e9, 312.5e6)
    with pytest.raises(measure.MeasureError):
        measure.ripple_amplitude([0, 1e-9], [0, 0], 312.5e6, 8)


def test_phase_error_track_keeps_the_edge_times():
    reference = np.arange(5) * 3.2e-9
    feedback = np.concatenate([reference[:2] + 10e-12, reference[3:] - 20e-12])
    edges, errors = measure.phase_error_track(reference, feedback)
    assert edges == pytest.approx(reference[[0, 1, 3, 4]])
    assert errors == pytest.approx([10e-12, 10e-12, -20e-12, -20e-12])


def test_ripple_on_a_drift_needs_the_detrend():
    t = np.linspace(0, 10 / 312.5e6, 20001)
    v = 0.35 + 0.5e-3 * np.cos(2 * np.pi * 312.5e6 * t) + 2e6 * t
    assert measure.ripple_amplitude(t, v, 312.5e6, 8, detrend=True) == pytest.approx(0.5e-3, rel=0.01)
    assert measure.ripple_amplitude(t, v, 312.5e6, 8) > 1e-3


def test_drift_per_cycle_sign_and_size():
    t = np.linspace(0, 10 / 312.5e6, 20001)
    assert measure.drift_per_cycle(t, 0.35 + 3.125e6 * t, 312.5e6, 8) == pytest.approx(0.01)
    assert measure.drift_per_cycle(t, 0.35 - 3.125e6 * t, 312.5e6, 8) == pytest.approx(-0.01)


# LOCK WINDOW
REFERENCE = np.arange(40) * 3.2e-9


def test_lock_figures_worst_in_either_position():
    for first, second in ((12e-12, -8e-12), (-8e-12, 12e-12)):
        errors = np.zeros(40)
        errors[-5], errors[-10] = first, second
        worst, ppm = measure.lock_figures(REFERENCE, REFERENCE + errors)
        assert worst == pytest.approx(12e-12)


def test_lock_figures_same_with_the_clocks_swapped():
    errors = np.zeros(40)
    errors[-3], errors[-20] = 6e-12, -11e-12
    feedback = REFERENCE * (1 + 100e-6) + errors
    feedback += REFERENCE[-33] - feedback[-33]
    worst, ppm = measure.lock_figures(REFERENCE, feedback)
    swapped_worst, swapped_ppm = measure.lock_figures(feedback, REFERENCE)
    assert swapped_worst == pytest.approx(worst)
    assert swapped_ppm == pytest.approx(ppm, rel=1e-3)
    assert ppm == pytest.approx(100, rel=0.01)


@pytest.mark.parametrize("index", [-33, -1])
def test_lock_figures_count_both_ends_of_the_32_cycles(index):
    errors = np.zeros(40)
    errors[index] = 9e-12
    worst, ppm = measure.lock_figures(REFERENCE, REFERENCE + errors)
    assert worst == pytest.approx(9e-12)


def test_lock_figures_leave_out_the_edge_before_the_window():
    errors = np.zeros(40)
    errors[:-33] = 50e-12
    worst, ppm = measure.lock_figures(REFERENCE, REFERENCE + errors)
    assert worst == 0 and ppm == pytest.approx(0, abs=1e-6)


def test_lock_figures_fail_on_a_missing_or_garbled_edge():
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(REFERENCE, np.delete(REFERENCE, 30))
    garbled = REFERENCE.copy()
    garbled[-7] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(REFERENCE, garbled)
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(REFERENCE[::-1], REFERENCE)
    with pytest.raises(measure.MeasureError):
        measure.phase_error_track(REFERENCE, garbled)


# BAND ORDER AND NAN FREQUENCIES
def test_overlap_same_whatever_the_order_of_points():
    table = [band(5.6, 6.6)[::-1], [band(5.0, 6.0)[1], band(5.0, 6.0)[0], band(5.0, 6.0)[2]]]
    assert measure.band_overlap_pct(table) == pytest.approx(40.0)


def test_overlap_refuses_bands_out_of_order():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([band(5.0, 6.0), band(5.6, 6.6)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([band(5.6, 6.6), band(5.0, 6.8)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([band(5.0, 6.0), band(5.0, 6.0)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([band(5.6, 6.6), band(5.0, 6.0), band(5.2, 6.2)])


def test_overlap_refuses_a_nan_frequency():
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([[(0.2, 5.6), (0.35, float("nan")), (0.5, 6.6)], band(5.0, 6.0)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlap_pct([band(5.6, 6.6), [(0.2, 5.0), (0.35, 5.5), (0.5, float("nan"))]])


def test_ripple_and_drift_refuse_a_nan_or_zero_frequency():
    t = np.linspace(0, 10 / 312.5e6, 2001)
    v = 0.35 + 1e-3 * np.sin(2 * np.pi * 312.5e6 * t)
    for frequency in (float("nan"), 0.0, -312.5e6):
        with pytest.raises(measure.MeasureError):
            measure.ripple_amplitude(t, v, frequency, 8)
        with pytest.raises(measure.MeasureError):
            measure.drift_per_cycle(t, v, frequency, 8)


def test_mismatch_statistic_same_in_either_seed_order():
    samples = np.array([[0.01, -0.02], [0.03, 0.01], [0.02, -0.01], [-0.01, 0.0]])
    assert measure.mismatch_3sigma_pct(samples[::-1]) == pytest.approx(measure.mismatch_3sigma_pct(samples))


# BAND SEARCH
# Canned ring: 8 GHz at mid vctrl in band 0, 4.5% slower for each code, 60%/V about mid.
def canned(band_code, volts):
    return 8e9 * 0.955 ** band_code * (1 + 0.6 * (volts - 0.35))


@pytest.fixture
def ring_runs(monkeypatch):
    calls = []

    def frequencies(folder, header, netlist, band_code, levels, vdd):
        calls.append((band_code, tuple(levels)))
        return [(level, canned(band_code, level)) for level in levels]

    monkeypatch.setattr(ring, "frequencies", frequencies)
    return calls


def counted(calls):
    return [band_code for band_code, levels in calls if levels == (0.35,)]


def test_search_between_two_bands_keeps_the_nearer(ring_runs, tmp_path):
    # band 10 runs at 5.047 GHz and band 11 at 4.820 GHz
    band_code, measured = top.search_band(tmp_path, "h", "n", 0.7, 5.0e9)
    assert band_code == 10
    assert counted(ring_runs) == [16, 8, 12, 10, 11]
    assert top.search_band(tmp_path, "h", "n", 0.7, 4.9e9)[0] == 11


def test_search_past_the_mid_of_the_fastest_step(ring_runs, tmp_path):
    middle = (canned(0, 0.35) + canned(1, 0.35)) / 2
    assert top.search_band(tmp_path, "h", "n", 0.7, middle * (1 - 1e-4))[0] == 1
    assert counted(ring_runs) == [16, 8, 4, 2, 1, 0]
    assert top.search_band(tmp_path, "h", "n", 0.7, middle * (1 + 1e-4))[0] == 0


def test_search_past_the_mid_of_the_slowest_step(ring_runs, tmp_path):
    middle = (canned(30, 0.35) + canned(31, 0.35)) / 2
    assert top.search_band(tmp_path, "h", "n", 0.7, middle * (1 - 1e-4))[0] == 31
    assert top.search_band(tmp_path, "h", "n", 0.7, middle * (1 + 1e-4))[0] == 30


def test_target_beyond_either_end_returns_the_end_band_and_predict_fails(ring_runs, tmp_path):
    assert top.search_band(tmp_path, "h", "n", 0.7, 1.2 * canned(0, 0.35))[0] == 0
    assert top.search_band(tmp_path, "h", "n", 0.7, 0.8 * canned(31, 0.35))[0] == 31
    with pytest.raises(ngspice.SimulationError):
        top.predict(tmp_path, "h", "n", 0.7, 1.2 * canned(0, 0.35))
    with pytest.raises(ngspice.SimulationError):
        top.predict(tmp_path, "h", "n", 0.7, 0.8 * canned(31, 0.35))


def test_predict_on_a_known_curve(ring_runs, tmp_path):
    band_code, vctrl, kvco, searched, curve = top.predict(tmp_path, "h", "n", 0.7, 5.0e9)
    assert band_code == 10
    assert vctrl == pytest.approx(0.35 + (5.0e9 / canned(10, 0.35) - 1) / 0.6, abs=1e-4)
    assert kvco == pytest.approx(0.6 * canned(10, 0.35), rel=1e-9)
    assert sorted(searched) == [8, 10, 11, 12, 16]


def test_nan_frequency_fails_the_search_and_predict(monkeypatch, tmp_path):
    def search_nan(folder, header, netlist, band_code, levels, vdd):
        return [(level, float("nan") if band_code == 12 else canned(band_code, level)) for level in levels]

    monkeypatch.setattr(ring, "frequencies", search_nan)
    with pytest.raises(ngspice.SimulationError):
        top.search_band(tmp_path, "h", "n", 0.7, 5.0e9)

    def tuning_nan(folder, header, netlist, band_code, levels, vdd):
        return [(level, float("nan") if level == 0.45 else canned(band_code, level)) for level in levels]

    monkeypatch.setattr(ring, "frequencies", tuning_nan)
    with pytest.raises(ngspice.SimulationError):
        top.predict(tmp_path, "h", "n", 0.7, 5.0e9)

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from diglane import finfet, measure, ngspice, ring

SPEC = importlib.util.spec_from_file_location("phases", Path(__file__).resolve().parent.parent / "benches" / "phases.py")
phases = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(phases)

VDD = 0.7


def fake_ring(gain=0.9, slow=None):
    """A stand-in for ring.frequencies: 6 GHz in band 0 at 0.35 V, 7% slower a code, and a relative gain per volt.
    slow = (band, frequency) pins one band at mid vctrl. Each call is kept as (band, levels, timing)."""
    calls = []

    def frequencies(where, header, netlist, band, levels, vdd, timing=None, taps="tap"):
        calls.append((band, list(levels), timing or ring.default_timing(band)))
        found = []
        for level in levels:
            frequency = 6.0e9 / (1 + 0.07 * band) * (1 + gain * (level - 0.35))
            if slow and band == slow[0]:
                frequency = slow[1]
            found.append((level, frequency))
        return found
    return frequencies, calls


# PREDICTION
def test_prediction_finds_band_and_vctrl(tmp_path, monkeypatch):
    frequencies, calls = fake_ring()
    monkeypatch.setattr(phases.ring, "frequencies", frequencies)
    band, vctrl = phases.prediction(tmp_path, "header.spice", "cells.spice", VDD)
    at_mid = 6.0e9 / 1.21
    assert band == 3
    assert vctrl == pytest.approx(0.35 + (5.0e9 / at_mid - 1) / 0.9, abs=1e-6)
    assert [call[0] for call in calls] == [16, 8, 4, 2, 3, 1, 3]
    assert calls[-1][1] == [0.35, 0.40]


def test_prediction_keeps_the_searched_band_when_it_is_nearer(tmp_path, monkeypatch):
    frequencies, calls = fake_ring()
    monkeypatch.setattr(phases.ring, "frequencies", frequencies)
    monkeypatch.setattr(phases, "TARGET_HZ", 5.2e9)
    band, vctrl = phases.prediction(tmp_path, "header.spice", "cells.spice", VDD)
    assert band == 2
    assert vctrl == pytest.approx(0.35 + (5.2e9 * 1.14 / 6.0e9 - 1) / 0.9, abs=1e-6)
    assert calls[-1][:2] == (2, [0.30, 0.35])


def test_prediction_counts_are_shorter_than_the_default_ones(tmp_path, monkeypatch):
    frequencies, calls = fake_ring()
    monkeypatch.setattr(phases.ring, "frequencies", frequencies)
    phases.prediction(tmp_path, "header.spice", "cells.spice", VDD)
    assert calls[0][2] == ring.default_timing(16)
    for band, levels, timing in calls:
        assert timing.step == ring.default_timing(band).step
        assert timing.dwell <= ring.default_timing(band).dwell
    band, levels, timing = calls[-1]
    assert timing.dwell < ring.default_timing(band).dwell


def test_prediction_widens_the_pair_when_the_target_lies_beyond_it(tmp_path, monkeypatch):
    frequencies, calls = fake_ring(gain=0.1)
    monkeypatch.setattr(phases.ring, "frequencies", frequencies)
    band, vctrl = phases.prediction(tmp_path, "header.spice", "cells.spice", VDD)
    assert band == 3
    assert vctrl == pytest.approx(0.35 + (5.0e9 * 1.21 / 6.0e9 - 1) / 0.1, abs=1e-6)
    assert [levels for _, levels, _ in calls[-2:]] == [[0.35, 0.40], [0.45]]


def test_prediction_fails_when_no_level_reaches_the_target(tmp_path, monkeypatch):
    frequencies, _ = fake_ring(gain=0.01)
    monkeypatch.setattr(phases.ring, "frequencies", frequencies)
    with pytest.raises(ngspice.SimulationError):
        phases.prediction(tmp_path, "header.spice", "cells.spice", VDD)


def test_a_count_slower_than_its_timing_fails(tmp_path, monkeypatch):
    frequencies, _ = fake_ring(slow=(3, 3.0e9))
    monkeypatch.setattr(phases.ring, "frequencies", frequencies)
    with pytest.raises(ngspice.SimulationError):
        phases.prediction(tmp_path, "header.spice", "cells.spice", VDD)


@pytest.mark.parametrize("curve, level", [({0.30: 5.2e9, 0.35: 5.4e9}, 0.25), ({0.30: 4.6e9, 0.35: 4.8e9}, 0.40)])
def test_next_level_is_on_the_target_side(curve, level):
    assert phases.next_level(curve, 5.0e9) == level


def test_next_level_fails_at_the_ends_of_the_grid():
    with pytest.raises(ngspice.SimulationError):
        phases.next_level({0.45: 4.6e9, 0.50: 4.8e9}, 5.0e9)
    with pytest.raises(ngspice.SimulationError):
        phases.next_level({0.20: 5.2e9, 0.25: 5.4e9}, 5.0e9)


# WINDOW
def test_window_holds_one_period_of_every_spacing_at_the_margin():
    (begin, end), = ring.windows(phases.timing(), 1)
    period = 1 / phases.TARGET_HZ
    assert end - begin == pytest.approx(phases.MARGIN * (1 + 1 / 8) * period, abs=1e-15)
    assert begin == pytest.approx(ring.timing_for_period(period).start + ring.timing_for_period(period).settle)


# SEED RUN ON A CANNED WAVEFORM
ERRORS = np.array([0.8, -0.5, 0.0, 0.3, -1.1, 0.2, 0.6, -0.3]) * 1e-12    # sum to zero over a period
PERIOD = 196e-12


def phase_waves(time, errors, swing):
    offsets = np.concatenate([[0.0], np.cumsum(PERIOD / 8 + errors)[:-1]])
    return [swing / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * (time - 30e-12 - offsets[k]) / PERIOD))) for k in range(8)]


def canned_seed(lanes, nodes, swap=False):
    def run(deck, stop):
        text = deck.read_text()
        assert phases.PROBES in text and " uic" in text
        time = np.arange(0, stop, 0.5e-12)
        columns = phase_waves(time, lanes, VDD) + phase_waves(time, nodes, 0.43) + [np.full_like(time, 0.43)]
        if swap:
            columns[2], columns[3] = columns[3], columns[2]
        np.savetxt(deck.parent / "phases.dat", np.column_stack([value for column in columns for value in (time, column)]))
    return run


@pytest.fixture
def cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    try:
        netlist.write_text("\n".join((finfet.ROOT / f"build/netlist/{cell}.spice").read_text()
                                     for cell in ("vco_vi", "ring_stage", "cap_bank", "spine_buf")))
    except FileNotFoundError:
        pytest.fail("build/netlist is not built; run make netlist")
    return netlist


def test_seed_reads_every_spacing(tmp_path, cells, monkeypatch):
    monkeypatch.setattr(phases.ngspice, "run", canned_seed(ERRORS, ERRORS[::-1]))
    lanes, nodes, frequency = phases.run_seed(tmp_path / "seed01", "header.spice", str(cells), 3, 0.36, VDD, 1)
    assert lanes == pytest.approx(ERRORS, abs=0.01e-12)
    assert nodes == pytest.approx(ERRORS[::-1], abs=0.01e-12)
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-4)


def test_seed_with_phases_out_of_order_fails(tmp_path, cells, monkeypatch):
    monkeypatch.setattr(phases.ngspice, "run", canned_seed(ERRORS, ERRORS, swap=True))
    with pytest.raises(measure.MeasureError):
        phases.run_seed(tmp_path / "seed01", "header.spice", str(cells), 3, 0.36, VDD, 1)


def test_seed_deck_draws_its_own_offsets(cells):
    first, stop = phases.deck_text("header.spice", str(cells), 3, 0.36, VDD, 1)
    second, _ = phases.deck_text("header.spice", str(cells), 3, 0.36, VDD, 2)
    assert first.count(phases.PROBES) == 1 and "* phases, seed 1," in first
    assert ngspice.transients(first) == [pytest.approx(stop)]
    assert stop == pytest.approx(ring.windows(phases.timing(), 1)[0][1])
    assert first.count("delvtrand=") == second.count("delvtrand=") > 200
    assert first != second

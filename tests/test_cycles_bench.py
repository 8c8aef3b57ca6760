import importlib.util
from pathlib import Path

import numpy as np
import pytest

from diglane import ngspice, top

SPEC = importlib.util.spec_from_file_location("cycles", Path(__file__).resolve().parent.parent / "benches" / "cycles.py")
cycles = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cycles)

SWITCH, REF_DELAY = 1.686846e-9, 2.716846e-9


def main_deck(ref_delay=REF_DELAY):
    return cycles.deck_text("header.spice", "cells.spice", 3, 10, 0.3473, SWITCH, ref_delay, "state.ic", "3p")


def test_run_holds_ten_cycles_after_the_first_reference_edge():
    text, stop = main_deck()
    assert stop == pytest.approx(REF_DELAY + 10 / top.REFERENCE_HZ + 0.25e-9)
    assert ngspice.transients(text) == [pytest.approx(stop, rel=1e-6)]


def test_deck_probes_the_divider_clock():
    text, stop = main_deck()
    lines = text.splitlines()
    assert "wrdata waveforms.dat v(ref) v(fdiv) v(vctrl) v(phase_ok) v(xdut.fclk)" in lines
    assert f"tran 1p {stop:.6e} 0 3p" in lines
    assert f"{SWITCH:.6e}" in text and f"{REF_DELAY:.6e}" in text


def test_lagging_run_moves_only_the_reference():
    leading, _ = main_deck()
    lagging, _ = main_deck(REF_DELAY - 2 * cycles.OFFSET)
    changed = [pair for pair in zip(leading.splitlines(), lagging.splitlines()) if pair[0] != pair[1]]
    assert [first.split()[0] for first, _ in changed] == ["bclock", "tran", "meas"]


@pytest.mark.parametrize("requested, step", [("4p", "3p"), ("3p", "3p"), ("2p", "2p"), ("2.5p", "2.5p"), ("1e-11", "3p")])
def test_largest_step_is_at_most_3_ps(requested, step):
    assert cycles.largest_step(requested) == step


def test_unreadable_step_fails():
    with pytest.raises(ValueError):
        cycles.largest_step("fast")


# MAIN RUN ON A CANNED WAVEFORM
VDD, RAMP = 0.7, 10e-12


def square(time, rising, width):
    return VDD * sum(np.clip((time - edge) / RAMP, 0, 1) - np.clip((time - edge - width) / RAMP, 0, 1) for edge in rising)


def canned_run(errors, glitch=None):
    """A stand-in for ngspice.run that writes the main run's probes: a reference edge before the switch, which
    the bench must leave out, the clock's edges after it, and a ring of 16 periods a divider cycle."""
    period = 1 / top.REFERENCE_HZ
    reference = REF_DELAY + np.arange(11) * period
    feedback = reference + np.asarray(errors)
    ring = np.concatenate([np.linspace(first, second, 17)[:-1] for first, second in
                           zip(feedback[:-1] - 23e-12, feedback[1:] - 23e-12)])
    ring = np.concatenate([ring[0] - np.arange(12, 0, -1) * 200e-12, ring, ring[-1] + np.arange(1, 4) * 200e-12])
    glitches = [] if glitch is None else [glitch]

    def run(deck, stop):
        assert "v(xdut.fclk)" in deck.read_text()
        time = np.arange(0, stop, 1e-12)
        columns = [square(time, np.append(0.4e-9, reference), 1.6e-9), square(time, feedback, 0.2e-9),
                   np.full_like(time, 0.35), np.full_like(time, VDD),
                   np.minimum(square(time, ring, 100e-12) + square(time, glitches, 30e-12), VDD)]
        np.savetxt(deck.parent / "waveforms.dat", np.column_stack([value for column in columns for value in (time, column)]))
    return run


def test_main_run_reads_its_cycles(tmp_path, monkeypatch):
    errors = -30e-12 * 0.92 ** np.arange(11)
    monkeypatch.setattr(cycles.ngspice, "run", canned_run(errors))
    count, periods, share, track = cycles.offset_run(tmp_path, "header.spice", "cells.spice", 3, 10, 0.3473, SWITCH,
                                                     REF_DELAY, "state.ic", VDD, "3p")
    assert count == 0 and list(periods) == [16] * 10
    assert share == pytest.approx((1 - 0.92 ** 10) * 100, abs=0.05)
    assert [cycle for cycle, _ in track] == list(range(11))
    assert track[0][1] == pytest.approx(-30e-12, abs=0.05e-12)


def test_main_run_counts_an_extra_ring_edge(tmp_path, monkeypatch):
    errors = np.full(11, 30e-12)
    glitch = REF_DELAY + 4.5 / top.REFERENCE_HZ + 127e-12    # in the low half of a ring period
    monkeypatch.setattr(cycles.ngspice, "run", canned_run(errors, glitch))
    count, periods, _, _ = cycles.offset_run(tmp_path, "header.spice", "cells.spice", 3, 10, 0.3473, SWITCH, REF_DELAY,
                                             "state.ic", VDD, "3p")
    assert count == 1 and periods[4] == 17

import numpy as np
import pytest

from diglane import finfet, jitter, model, ngspice

PERIOD = 200e-12
CHARGE = 0.4e-15


def known_isf(phase):
    """rad per kick of CHARGE: a lobe at the rising edge, a smaller one of the other sign half a period on."""
    return 0.012 * np.cos(phase) + 0.004 + 0.003 * np.sin(2 * phase)


def kicked_train(isf=known_isf, kicks=jitter.KICKS, drift=3e-12, count=None):
    """Rising edges of a ring with a slow quadratic drift, kicked at jitter.kick_times; (edges, kick centres,
    true kick phases, true steps). A phase advance moves every later edge earlier; the edge within half a
    period of the kick is left where it was, as a real edge cannot move ahead of the kick that moved it."""
    centres = jitter.kick_times(PERIOD, kicks) + jitter.KICK_WIDTH / 2
    count = count or int((centres[-1] + 8 * PERIOD) / PERIOD)
    numbers = np.arange(count)
    edges = 1e-12 + PERIOD * numbers + drift * (numbers / count) ** 2
    phases, steps = [], []
    for centre in centres:
        last = edges[edges < centre][-1]
        spacing = edges[np.searchsorted(edges, centre)] - last
        phase = 2 * np.pi * (centre - last) / spacing
        step = isf(phase)
        edges = np.where(edges > centre + PERIOD / 2, edges - step * spacing / (2 * np.pi), edges)
        phases.append(phase)
        steps.append(step)
    return edges, centres, np.array(phases), np.array(steps)


# ISF FROM A KICKED EDGE TRAIN
def test_kick_response_recovers_a_known_isf():
    edges, centres, phases, steps = kicked_train()
    found_phases, found_steps, period = jitter.kick_response(edges, centres, PERIOD)

    # the train's local period at the middle kick, with the drift's 3 ps over the run
    count = int((centres[-1] + 8 * PERIOD) / PERIOD)
    middle = np.median((centres - 1e-12) / PERIOD)
    assert period == pytest.approx(PERIOD + 2 * 3e-12 * middle / count ** 2, rel=1e-6, abs=0)
    assert np.max(np.abs(found_steps - steps)) < 2e-5        # 0.1% of the 16 mrad peak
    assert np.max(np.abs(np.angle(np.exp(1j * (found_phases - phases))))) < 2e-3

    # a swapped sign or a factor of 2 is far outside that
    assert np.max(np.abs(-found_steps - steps)) > 1e-2
    assert np.max(np.abs(found_steps / 2 - steps)) > 4e-3


def test_delay_is_negative_and_advance_positive():
    edges, centres, _, _ = kicked_train(isf=lambda phase: -0.01 + 0 * phase)
    _, found, _ = jitter.kick_response(edges, centres, PERIOD)
    assert np.allclose(found, -0.01, atol=2e-5)
    edges, centres, _, _ = kicked_train(isf=lambda phase: 0.01 + 0 * phase)
    _, found, _ = jitter.kick_response(edges, centres, PERIOD)
    assert np.allclose(found, 0.01, atol=2e-5)


def test_drift_alone_gives_no_steps():
    edges, centres, _, _ = kicked_train(isf=lambda phase: 0 * phase, drift=5e-12)
    _, found, _ = jitter.kick_response(edges, centres, PERIOD)
    assert np.max(np.abs(found)) < 1e-6


def test_normalised_isf_figures():
    phases = np.arange(32) * 2 * np.pi / 32
    swing_charge = 40e-15
    gamma = 0.2 + 0.5 * np.cos(phases)
    sensitivity = jitter.Sensitivity(phases, gamma / swing_charge, PERIOD, swing_charge)
    assert sensitivity.gamma_dc() == pytest.approx(0.2, rel=1e-3)
    assert sensitivity.gamma_rms() == pytest.approx(np.sqrt(0.2 ** 2 + 0.5 ** 2 / 2), rel=1e-3)


def test_garbled_edge_trains_fail():
    edges, centres, _, _ = kicked_train()
    with pytest.raises(jitter.JitterError):
        jitter.kick_response(np.delete(edges, 40), centres, PERIOD)          # a lost edge
    with pytest.raises(jitter.JitterError):
        jitter.kick_response(edges[:len(edges) // 2], centres, PERIOD)       # the run stops early
    with pytest.raises(jitter.JitterError):
        jitter.kick_response(edges, centres, float("nan"))
    with pytest.raises(ValueError):
        jitter.kick_response(edges[::-1], centres, PERIOD)
    with pytest.raises(ValueError):
        jitter.kick_response(np.where(np.arange(len(edges)) == 7, np.nan, edges), centres, PERIOD)


def test_garbled_sensitivity_fails():
    phases = np.arange(16) * 2 * np.pi / 16
    with pytest.raises(jitter.JitterError):
        jitter.Sensitivity(phases[:4], np.ones(4), PERIOD)                   # too few kicks
    with pytest.raises(jitter.JitterError):
        jitter.Sensitivity(phases, np.where(phases > 1, np.nan, 1.0), PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.Sensitivity(phases / 4, np.ones(16), PERIOD)                  # a quarter of the cycle only
    with pytest.raises(jitter.JitterError):
        jitter.Sensitivity(phases + 7, np.ones(16), PERIOD)


# RING PHASE NOISE FROM ISF AND NOISE DENSITY
def test_white_noise_against_the_closed_form():
    phases = np.arange(24) * 2 * np.pi / 24
    sigma, white = 1e13, 3e-22
    sensitivity = jitter.Sensitivity(phases, np.full(24, sigma), PERIOD)
    noise = jitter.NodeNoise([0.0], [white], [0.0])
    frequencies = np.array([1e5, 1e6, 1e7])
    expected = 10 * np.log10(8 * sigma ** 2 * white / (8 * np.pi ** 2 * frequencies ** 2))
    assert jitter.ring_phase_noise(sensitivity, noise, frequencies) == pytest.approx(expected, abs=1e-9)

    # L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2) for one node, in the normalised terms
    swing_charge = 40e-15
    gamma_rms = sigma * swing_charge
    one_node = 10 * np.log10(gamma_rms ** 2 * white / (2 * swing_charge ** 2 * (2 * np.pi * frequencies) ** 2))
    assert jitter.ring_phase_noise(sensitivity, noise, frequencies, nodes=1) == pytest.approx(one_node, abs=1e-9)


def test_cyclostationary_white_noise_takes_the_weighted_rms():
    phases = np.arange(36) * 2 * np.pi / 36
    sigma = 1e13 * np.cos(phases)
    sensitivity = jitter.Sensitivity(phases, sigma, PERIOD)

    # density high where the sensitivity peaks: mean(cos^2 (1 + cos^2)) = 1/2 + 3/8
    noise_phases = np.arange(72) * 2 * np.pi / 72
    white = 2e-22 * (1 + np.cos(noise_phases) ** 2)
    noise = jitter.NodeNoise(noise_phases, white, np.zeros(72))
    expected = 10 * np.log10(8 * 1e26 * 2e-22 * (0.5 + 0.375) / (8 * np.pi ** 2 * 1e12))
    assert jitter.ring_phase_noise(sensitivity, noise, [1e6])[0] == pytest.approx(expected, abs=0.02)


def test_flicker_rises_through_the_dc_sensitivity_alone():
    phases = np.arange(24) * 2 * np.pi / 24
    noise = jitter.NodeNoise([0.0], [0.0], [5e-16])
    frequencies = np.array([1e4, 1e5])

    balanced = jitter.Sensitivity(phases, 1e13 * np.cos(phases), PERIOD)
    assert np.all(jitter.ring_phase_noise(balanced, jitter.NodeNoise([0.0], [1e-60], [5e-16]), frequencies) < -250)

    offset = jitter.Sensitivity(phases, 3e12 + 1e13 * np.cos(phases), PERIOD)
    expected = 10 * np.log10(8 * 9e24 * 5e-16 / frequencies / (8 * np.pi ** 2 * frequencies ** 2))
    assert jitter.ring_phase_noise(offset, noise, frequencies) == pytest.approx(expected, abs=1e-6)


def test_noise_fit_splits_white_and_flicker():
    frequencies = np.logspace(3, 10, 36)
    white, flicker = jitter.fit_noise(frequencies, 2e-22 + 3e-16 / frequencies)
    assert white == pytest.approx(2e-22, rel=1e-6, abs=0)
    assert flicker == pytest.approx(3e-16, rel=1e-6, abs=0)


def test_garbled_noise_fails():
    phases = np.arange(16) * 2 * np.pi / 16
    sensitivity = jitter.Sensitivity(phases, np.ones(16), PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.NodeNoise([0.0, 1.0], [1e-22, -1e-22], [0.0, 0.0])
    with pytest.raises(jitter.JitterError):
        jitter.NodeNoise([0.0, 1.0], [1e-22], [0.0, 0.0])
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise(sensitivity, jitter.NodeNoise([0.0], [1e-22], [0.0]), [0.0, 1e6])
    with pytest.raises(jitter.JitterError):
        jitter.ring_phase_noise(sensitivity, jitter.NodeNoise([0.0], [1e-22], [0.0]), [1e6], nodes=0)
    with pytest.raises(jitter.JitterError):
        jitter.fit_noise([1e3, 1e4, 1e5], [1e-22, 0.0, 1e-22])
    with pytest.raises(jitter.JitterError):
        jitter.fit_noise([1e3, 1e4], [1e-22, 1e-22])


# SOURCES COMBINED
def test_independent_sources_add_in_power():
    frequencies = jitter.offsets()
    flat = np.full_like(frequencies, -110.0)
    levels, found = jitter.combine(frequencies, {"first": flat, "second": flat - 10 * np.log10(3)})
    single = model.jitter_rms(frequencies, flat, jitter.CARRIER_HZ) * 1e12
    assert found["first"] == pytest.approx(single, rel=1e-9)
    assert found["total"] == pytest.approx(single * np.sqrt(4 / 3), rel=1e-6)
    assert levels["total"] == pytest.approx(flat + 10 * np.log10(4 / 3), abs=1e-9)
    estimate = jitter.Estimate(frequencies, levels, found, flat)
    assert estimate.shares_pct() == pytest.approx({"first": 75.0, "second": 25.0}, rel=1e-6)


def test_combine_refuses_garbled_sources():
    frequencies = jitter.offsets()
    with pytest.raises(jitter.JitterError):
        jitter.combine(frequencies, {})
    with pytest.raises(jitter.JitterError):
        jitter.combine(frequencies, {"short": np.full(10, -110.0)})
    with pytest.raises(ValueError):
        jitter.combine(frequencies, {"garbled": np.where(frequencies > 1e6, np.nan, -110.0)})


# DECKS AND INPUTS
def test_kick_deck_holds_the_charge():
    netlist = finfet.ROOT / "build/netlist/spine_buf.spice"
    if not netlist.is_file():
        pytest.fail("build/netlist is not built; run make netlist")
    kicks = jitter.kick_times(PERIOD)
    text, stop = jitter.isf_deck("header.spice", netlist, 3, 0.35, 0.7, kicks)
    line = next(line for line in text.splitlines() if line.startswith("Ikick 0 p0 pwl("))
    values = np.array([float(word) for word in line[len("Ikick 0 p0 pwl("):-1].split()]).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(jitter.KICK_CHARGE * len(kicks), rel=1e-6, abs=0)
    assert stop > kicks[-1] + (jitter.KICK_SETTLE + 2) * PERIOD
    assert "wrdata ring.dat v(p0) v(p4) v(p3) v(p7)" in text


def test_corner_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 105\n.param vdd=0.665\n")
    assert jitter.corner_temperature(header) == 105
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(jitter.JitterError):
        jitter.corner_temperature(header)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        jitter._read_noise(tmp_path, "stage", 1)
    (tmp_path / "stage0.dat").write_text("1e3 1e-11 1e3 1e-6\n1e4 x 1e4 1e-6\n")
    with pytest.raises(ngspice.SimulationError):
        jitter._read_noise(tmp_path, "stage", 1)


def test_estimate_refuses_garbled_inputs(tmp_path):
    loop = model.LinearLoop(10e-6, 10e3, 13e-12, 0.9e-12, 4.49e9, 16)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 25\n")
    netlist.write_text("* cells\n")
    arguments = dict(folder=tmp_path, header=header, netlist=netlist, vdd=0.7, band=3, vctrl=0.346, icp=10,
                     loop=loop, on_time=72.7e-12)
    for change in ({"header": tmp_path / "none.spice"}, {"loop": None}, {"vctrl": float("nan")}, {"icp": 0},
                   {"on_time": 4e-9}, {"icp": 10.5}):
        with pytest.raises(jitter.JitterError):
            jitter.estimate(**(arguments | change))


def test_spectrum_file_round_trip_and_garbled_file(tmp_path):
    frequencies = jitter.offsets(9)
    levels = {"ring": np.full(9, -100.0), "pump and bias": np.full(9, -110.0)}
    levels, found = jitter.combine(frequencies, levels)
    path = jitter.write_spectrum(jitter.Estimate(frequencies, levels, found, levels["ring"]), tmp_path / "spectrum.csv")
    read_frequencies, read = jitter.read_spectrum(path)
    assert read_frequencies == pytest.approx(frequencies, rel=1e-5)
    assert read["total"] == pytest.approx(levels["total"], abs=1e-4)

    for text in ("", "offset_hz,ring\n1e4,-100\n1e8,-100\n", "offset_hz,ring,total\n1e4,-100,-100\n1e8,-100\n",
                 "offset_hz,ring,total\n1e4,-100,-100\n1e8,nan,-100\n"):
        path.write_text(text)
        with pytest.raises(jitter.JitterError):
            jitter.read_spectrum(path)
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(tmp_path / "none.csv")

#!/usr/bin/env python3
"""Phase spacing at the lane inputs at 5.0 GHz over 30 mismatch seeds: vco, spine and lane load from the en edge."""

import csv
import dataclasses
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spur  # noqa: E402
from diglane import measure, measure_osc, mismatch, ngspice, ring  # noqa: E402
from diglane.measure_phases import PHASES, rising_edges, spacing_errors, spread  # noqa: E402

TARGET_HZ = 5.0e9
SEEDS = range(1, 31)
# Each spacing is read once, over one period after the ring has settled. Against the two-period mean of the
# same 30 runs this moved a spacing by 0.01 to 0.04 ps rms (0.12 ps at most), where the spacing sigma is about
# 0.6 ps, so a second period is not worth its CPU.
PERIODS = 1
MARGIN = 1.2        # the seeds ran from 4.91 to 5.12 GHz, and an earlier spine from 4.58 to 5.27 GHz at tt
WORKERS = 2
RING_PROBES = "wrdata ring.dat v(p0) v(p4) i(Vring_supply) v(vctrl) v(xvco.vring)"
PROBES = ("wrdata phases.dat " + " ".join(f"v(ph{k})" for k in range(PHASES)) + " "
          + " ".join(f"v(p{k})" for k in range(PHASES)) + " v(xvco.vring)")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def prediction(folder, header, netlist, vdd):
    """(band, vctrl) that put the ring at TARGET_HZ, from the band search at mid vctrl and the pair of tuning levels
    either side of the target. These are the counts of top.predict, each at its band's default step, in runs whose
    waits are sized from the periods already counted, as the spur bench takes them."""
    folder = Path(folder)
    periods = {}

    def count(where, band, levels, period=None):
        timing = ring.sized_timing(band, period)
        found = ring.frequencies(where, header, netlist, band, levels, vdd, timing)
        for level, frequency in found:
            if period is not None and not 1 / frequency <= spur.ALLOWANCE * period:
                raise ngspice.SimulationError(f"band {band} ran at {frequency / 1e9:.4f} GHz at {level:.4f} V, "
                                              f"slower than the {period * 1e12:.0f} ps its timing was sized for")
        return dict(found)

    def at_mid(band):
        if band not in periods:
            mid = 0.5 * vdd
            periods[band] = 1 / count(folder / f"band{band}", band, [mid], spur.period_bound(band, periods))[mid]
        return 1 / periods[band]

    band, _ = measure_osc.search_band(at_mid, TARGET_HZ)
    pair = spur.tuning_pair(0.5 * vdd, at_mid(band), TARGET_HZ)
    curve = count(folder / "tuning", band, pair, spur.ALLOWANCE * periods[band])

    # WIDER PAIR
    point = spur.lock_point(curve, TARGET_HZ)
    while point is None:
        level = next_level(curve, TARGET_HZ)
        curve |= count(folder / f"tuning_{level:.2f}", band, [level])
        point = spur.lock_point(curve, TARGET_HZ)
    return band, point[0]


def next_level(curve, target):
    """The tuning level next out from the counted ones {vctrl: frequency} on the side where target lies beyond them."""
    low, high = min(curve), max(curve)
    if target < curve[low] and low > spur.GRID[0]:
        return spur.GRID[spur.GRID.index(low) - 1]
    if target > curve[high] and high < spur.GRID[-1]:
        return spur.GRID[spur.GRID.index(high) + 1]
    raise ngspice.SimulationError(f"the ring does not reach {target / 1e9:g} GHz between {spur.GRID[0]} and "
                                  f"{spur.GRID[-1]} V")


def timing():
    """The ring timing for the target period, with a measured window that holds PERIODS of every spacing."""
    period = 1 / TARGET_HZ
    base = ring.timing_for_period(period)
    window = MARGIN * (PERIODS + 1 / PHASES) * period
    return dataclasses.replace(base, dwell=round(base.settle + window, 12))


def deck_text(header, netlist, band, vctrl, vdd, seed):
    """The ring deck with the spine and lane loads, its probes on every phase and ring node, and a draw of its own
    for every FinFET instance."""
    text, stop = ring.deck_text(header, netlist, band, [vctrl], vdd, timing(), taps="spine")
    if text.count(RING_PROBES) != 1:
        raise ngspice.SimulationError("the ring deck does not write its probes as expected")
    text = text.replace(RING_PROBES, PROBES).replace("* ring run,", f"* phases, seed {seed},", 1)
    return mismatch.apply(mismatch.inlined(text, keep=[header]), seed), stop


def run_seed(folder, header, netlist, band, vctrl, vdd, seed):
    """(spacing errors at the lane inputs, at the ring nodes, frequency) of one seed, from the measured window."""
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = deck_text(header, netlist, band, vctrl, vdd, seed)
    (folder / "phases.sp").write_text(text)
    ngspice.run(folder / "phases.sp", stop=stop)
    time, columns = ngspice.read_wrdata(folder / "phases.dat", 2 * PHASES + 1)
    (begin, end), = ring.windows(timing(), 1)

    lanes = rising_edges(time, columns[:PHASES], vdd / 2)
    window = (time >= begin) & (time <= end)
    nodes = rising_edges(time, columns[PHASES:2 * PHASES], float(np.mean(columns[-1][window])) / 2)
    periods = [np.diff(found[(found >= begin) & (found <= end)]) for found in lanes]
    frequency = 1 / float(np.mean(np.concatenate(periods)))
    return spacing_errors(lanes, begin, end, PERIODS), spacing_errors(nodes, begin, end, PERIODS), frequency


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Every seed runs at the one predicted vctrl, so its frequency follows its own V-I offsets.
    band, vctrl = prediction(folder / "predict", header, netlist, vdd)
    predicted = cpu_seconds()

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {seed: pool.submit(run_seed, folder / f"seed{seed:02d}", header, netlist, band, vctrl, vdd, seed)
                for seed in SEEDS}
        results = {seed: job.result() for seed, job in jobs.items()}

    lanes = np.array([results[seed][0] for seed in SEEDS]) * 1e12
    nodes = np.array([results[seed][1] for seed in SEEDS]) * 1e12
    frequencies = np.array([results[seed][2] for seed in SEEDS])
    worst, spacing, means, sigmas = spread(lanes)
    ring_worst, _, ring_means, ring_sigmas = spread(nodes)

    # SEED TABLE
    with open(folder / "spacing.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "frequency_ghz"] + [f"ph{k}_ph{(k + 1) % PHASES}_ps" for k in range(PHASES)])
        for seed, row, hertz in zip(SEEDS, lanes, frequencies):
            writer.writerow([seed, f"{hertz / 1e9:.5f}"] + [f"{value:.4f}" for value in row])
    (begin, end), = ring.windows(timing(), 1)
    with open(folder / "phases_detail.txt", "w") as stream:
        stream.write(f"band {band}, vctrl {vctrl:.4f} V, {len(SEEDS)} seeds, measured from {begin * 1e9:.3f} to "
                     f"{end * 1e9:.3f} ns\n")
        for k in range(PHASES):
            stream.write(f"ph{k} to ph{(k + 1) % PHASES}: mean {means[k]:.4f} ps, sigma {sigmas[k]:.4f} ps, "
                         f"|mean| + 3 sigma {abs(means[k]) + 3 * sigmas[k]:.4f} ps; ring nodes p{k} to "
                         f"p{(k + 1) % PHASES}: mean {ring_means[k]:.4f} ps, sigma {ring_sigmas[k]:.4f} ps\n")

    print(f"ngspice CPU {cpu_seconds():.0f} s, prediction {predicted:.0f} s", file=sys.stderr)
    print(f"band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"ring_ghz = {frequencies.mean() / 1e9:.4f}")
    print(f"ring_ghz_spread = {(frequencies.max() - frequencies.min()) / 1e9:.4f}")
    print(f"spacing_error_3sigma_ps = {worst:.4f}")
    print(f"worst_spacing = {spacing}")
    print(f"spacing_mean_max_ps = {np.max(np.abs(means)):.4f}")
    print(f"spacing_sigma_max_ps = {np.max(sigmas):.4f}")
    print(f"ring_spacing_error_3sigma_ps = {ring_worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
        ngspice.fail(str(error))

#!/usr/bin/env python3
"""Plot a tuning.csv from the oscillator bench: frequency against vctrl, one line per band, with the locking
band's 50 mV sweep from the sweep.csv beside it when there is one."""

import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_curves(path):
    curves = defaultdict(list)
    with open(path) as stream:
        for row in csv.DictReader(stream):
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"{path} holds no rows")
    return curves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    curves = read_curves(arguments.csv)
    sweep_path = Path(arguments.csv).with_name("sweep.csv")
    sweep = read_curves(sweep_path) if sweep_path.is_file() else {}

    figure, axes = plt.subplots(figsize=(5, 4), dpi=120)
    colours = plt.cm.viridis
    for band in sorted(curves):
        volts, hertz = zip(*sorted(curves[band]))
        axes.plot(volts, hertz, color=colours(band / 31), linewidth=0.8)
    for band, points in sweep.items():
        volts, hertz = zip(*sorted(points))
        axes.plot(volts, hertz, "o-", color="black", markersize=2.5, linewidth=0.8, label=f"band {band}, 50 mV steps")
    for limit in (2.5, 5.0):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title or "tuning, band 0 (top) to 31", fontsize=9)
    if sweep:
        axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()

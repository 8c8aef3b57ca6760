#!/usr/bin/env python3
"""Pump mismatch against vctrl, mean and 3 sigma band, amplifier loop closed and opened."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(path, code):
    rows = {}
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            if int(row["code"]) == code:
                rows.setdefault(row["loop"], []).append(
                    (float(row["vctrl_v"]), float(row["mean_pct"]), float(row["sigma_pct"])))
    if not rows:
        raise SystemExit(f"{path} holds no rows for code {code}")
    return {loop: np.array(sorted(points)) for loop, points in rows.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="mismatch.csv from the pump bench")
    parser.add_argument("--code", type=int, default=31)
    parser.add_argument("--out", default="pump_mismatch.png")
    arguments = parser.parse_args()

    loops = read(arguments.csv, arguments.code)
    figure, axes = plt.subplots(1, len(loops), figsize=(7, 3), dpi=100, squeeze=False)
    for axis, loop in zip(axes[0], sorted(loops)):
        vctrl, mean, sigma = loops[loop].T
        axis.fill_between(vctrl, mean - 3 * sigma, mean + 3 * sigma, alpha=0.3, label="mean ± 3σ")
        axis.plot(vctrl, mean, marker="o", label="mean")
        axis.axhline(3, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"loop {loop}, icp {arguments.code}")
        axis.set_xlabel("vctrl (V)")
        axis.set_ylabel("(Iup − Idn) / Icp (%)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(arguments.out)


if __name__ == "__main__":
    main()

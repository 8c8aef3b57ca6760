#!/usr/bin/env python3
"""Plot the lock transient from the lock bench's lock_transient.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{source} holds no cycles")
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) * 1e3 for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time, error, ".-", markersize=3)
    top.axhspan(-10, 10, color="tab:green", alpha=0.15, label="±10 ps")
    top.axvspan(time[-32], time[-1], color="grey", alpha=0.15, label="last 32 cycles")
    top.set_ylabel("phase error (ps)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, vctrl, ".-", markersize=3, color="tab:orange")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle("Lock transient, whole transistor loop at tt, 5.0 GHz", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py lock_transient.csv out.png")
    main(*sys.argv[1:])

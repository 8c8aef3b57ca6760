"""Oscillator bench: every band of the ring over the vctrl range, from the en edge."""

import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from diglane import measure, ngspice, ring  # noqa: E402
from diglane.measure_osc import local_gain_pct_per_v  # noqa: E402

LEVELS = [0.2, 0.35, 0.5]
BANDS = 32
TARGET = 5.0e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        table = {band: ring.run(folder / f"band{band:02d}", header, netlist, band, LEVELS, vdd) for band in range(BANDS)}
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

    with open(folder / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "f_ghz", "ring_supply_ua"])
        for band in range(BANDS):
            for level, frequency, current in table[band]:
                writer.writerow([band, f"{level:.3f}", f"{frequency / 1e9:.5f}", f"{current * 1e6:.2f}"])

    # FIGURES
    curves = [[(level, frequency) for level, frequency, _ in table[band]] for band in range(BANDS)]
    try:
        overlap = measure.band_overlap_pct(curves)
        gains = np.concatenate([local_gain_pct_per_v(curve) for curve in curves])
    except measure.MeasureError as error:
        ngspice.fail(str(error))

    f_low = dict(curves[BANDS - 1])[LEVELS[0]]
    f_high = dict(curves[0])[LEVELS[-1]]

    # Band nearest the target at mid vctrl, for the loop design
    middle = LEVELS.index(0.35)
    nearest = min(range(BANDS), key=lambda band: abs(np.log(curves[band][middle][1] / TARGET)))
    volts, hertz = map(np.asarray, zip(*curves[nearest]))
    if hertz[0] <= TARGET <= hertz[-1]:
        at = float(np.interp(TARGET, hertz, volts))
        slope = np.diff(hertz) / np.diff(volts)
        step = min(int(np.searchsorted(hertz, TARGET)) - 1, len(slope) - 1)
        supply = np.interp(at, volts, [current for _, _, current in table[nearest]])
        with open(folder / "target.txt", "w") as stream:
            stream.write(f"band {nearest}: {TARGET / 1e9:.2f} GHz at vctrl {at:.3f} V, "
                         f"local Kvco {slope[max(step, 0)] / 1e6:.0f} MHz/V, ring supply {supply * 1e6:.0f} uA\n")

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {seconds.ru_utime + seconds.ru_stime:.0f} s", file=sys.stderr)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"kvco_min_pct_per_v = {gains.min():.2f}")
    print(f"kvco_max_pct_per_v = {gains.max():.2f}")


if __name__ == "__main__":
    main()

"""Oscillator bench: every band of the ring at both ends of the vctrl range, from the en edge, and 50 mV steps in
the band that locks 5.0 GHz."""

import csv
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from diglane import measure, measure_osc, ngspice, ring  # noqa: E402

ENDS = [0.2, 0.5]
SWEEP = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
BANDS = 32
TARGET = 5.0e9
TAPS = "tap"            # the tap inverter alone loads each ring node; the later stages load only the tap
SOURCES = {"n3": "rising controlled source", "n6": "its mirror", "n8": "fixed-share reference", "n9": "fixed share",
           "n13": "falling controlled source"}
SLOWEST_RATIO = 6.5     # band 31 against band 0, above the 5.5 seen at ss


def band_timing(band, first_period, last_period):
    """Timing of one band from the periods of bands 0 and 31 at 0.2 V. The period follows the band code on a
    curve that bows below the straight line, by up to 6% at ss, so the line never gives a period too short."""
    return ring.timing_for_period(first_period + (last_period - first_period) * band / (BANDS - 1))


def plate_run(folder, header, netlist, vdd, timing):
    """Band 0 at 0.5 V from the operating point with en low: (lowest off-unit plate there, frequency after en)."""
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = ring.deck_text(header, netlist, 0, [0.5], vdd, timing, TAPS, from_disabled=True)
    (folder / "ring.sp").write_text(text)
    log = ngspice.run(folder / "ring.sp", stop=stop)
    plates = [float(value) for value in re.findall(r"^v\(xvco\.xc\d\.x\d\)\s*=\s*(\S+)", log, re.M)]
    if len(plates) != 40:
        raise ngspice.SimulationError(f"{folder / 'ring.log'}: {len(plates)} of 40 plate voltages printed")
    time, (p0, p4, _, _, _) = ngspice.read_wrdata(folder / "ring.dat", 5)
    begin, end = ring.windows(timing, 1)[0]
    return min(plates), measure_osc.differential_frequency(time, p0 - p4, begin, end)


def source_nodes(netlist_text):
    """{source: (drain, source)} of the current sources of vco_vi, from its netlist."""
    body = re.search(r"^\.subckt\s+vco_vi\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise ValueError("the netlist holds no vco_vi")
    nodes, ports = {}, body[0].split("\n")[0].split()[2:]
    if ports != ["vctrl", "en", "vring", "enb", "vdd", "vss"]:
        raise ValueError(f"vco_vi has ports {ports}")
    for line in body[0].split("\n"):
        words = line.split()
        if words and words[0].lower() in SOURCES:
            nodes[words[0].lower()] = (words[1], words[3])
    if sorted(nodes) != sorted(SOURCES):
        raise ValueError(f"vco_vi lacks a source of {SOURCES}")
    return nodes


def source_headroom(folder, header, netlist, vdd, vring):
    """vco_vi alone with its ring supply held at vring, vctrl 0.2 to 0.5 V: (least voltage across a source,
    least margin of that voltage over the source's saturation voltage, the source that sets the margin)."""
    folder.mkdir(parents=True, exist_ok=True)
    nodes = source_nodes(Path(netlist).read_text())

    def voltage(node):
        return {"vss": "0"}.get(node, f"v({node})" if node in ("vctrl", "en", "vring", "enb", "vdd") else f"v(xvi.{node})")

    lines = [
        "* vco_vi sources",
        f".include {header}",
        f".include {netlist}",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vctrl vctrl 0 0.2",
        f"Vring vring 0 {vring:.4f}",
        "Xvi vctrl en vring enb vdd 0 vco_vi",
        ".control",
        "save all " + " ".join(f"@n.xvi.{source}[vdssat]" for source in SOURCES),
        "dc Vctrl 0.2 0.5 0.05",
        "wrdata sources.dat " + " ".join(f"abs({voltage(nodes[source][0])}-{voltage(nodes[source][1])}) "
                                         f"abs(@n.xvi.{source}[vdssat])" for source in SOURCES),
        ".endc",
        ".end",
    ]
    (folder / "sources.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(folder / "sources.sp")
    _, columns = ngspice.read_wrdata(folder / "sources.dat", 2 * len(SOURCES))
    across = {source: columns[2 * index] for index, source in enumerate(SOURCES)}
    margin = {source: columns[2 * index] - columns[2 * index + 1] for index, source in enumerate(SOURCES)}
    worst = min(SOURCES, key=lambda source: margin[source].min())
    return min(values.min() for values in across.values()), float(margin[worst].min()), worst


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    def band_run(band, levels, timing):
        return ring.run(folder / f"band{band:02d}", header, netlist, band, levels, vdd, timing, TAPS, details=True)

    try:
        # ENDS OF THE RANGE
        # Band 0 runs at the robust default timing; its period sizes band 31 generously, and the two size the rest.
        table = {0: band_run(0, ENDS, ring.default_timing(0))}
        first_period = 1 / table[0][0][1]
        table[31] = band_run(31, ENDS, ring.timing_for_period(SLOWEST_RATIO * first_period))
        last_period = 1 / table[31][0][1]
        for band in range(1, BANDS - 1):
            table[band] = band_run(band, ENDS, band_timing(band, first_period, last_period))

        # LOCKING BAND
        mid = 0.5 * vdd

        def at_mid(band):
            timing = band_timing(band, first_period, last_period)
            runs = ring.run(folder / f"search{band:02d}", header, netlist, band, [mid], vdd, timing, TAPS)
            return runs[0][1]

        locking, searched = measure_osc.search_band(at_mid, TARGET)
        sweep = ring.run(folder / "sweep", header, netlist, locking, SWEEP, vdd,
                         band_timing(locking, first_period, last_period), TAPS, details=True)

        # OFF PLATES AND SOURCES
        plate_low, held_hz = plate_run(folder / "plates", header, netlist, vdd, band_timing(0, first_period, last_period))
        highest_vring = max(point[3] for runs in list(table.values()) + [sweep] for point in runs)
        headroom, saturation, limiting = source_headroom(folder / "sources", header, netlist, vdd, highest_vring)
    except (ngspice.SimulationError, measure.MeasureError, ValueError) as error:
        ngspice.fail(str(error))

    with open(folder / "tuning.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "f_ghz", "ring_supply_ua", "vring_v"])
        for band in range(BANDS):
            for level, frequency, current, vring in table[band]:
                writer.writerow([band, f"{level:.3f}", f"{frequency / 1e9:.5f}", f"{current * 1e6:.2f}", f"{vring:.4f}"])
    (folder / "sources.txt").write_text(f"least saturation margin at ring supply {highest_vring:.4f} V: "
                                        f"{limiting} ({SOURCES[limiting]}), {saturation:.4f} V\n")
    with open(folder / "sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["band", "vctrl_v", "f_ghz", "ring_supply_ua", "vring_v"])
        for level, frequency, current, vring in sweep:
            writer.writerow([locking, f"{level:.3f}", f"{frequency / 1e9:.5f}", f"{current * 1e6:.2f}", f"{vring:.4f}"])

    # FIGURES
    # band_overlap_pct finds, in each band, the vctrl at which it reaches the next faster band's frequency at
    # 0.2 V by straight lines between the levels it is given. Over 0.2 and 0.5 V alone that line is a chord of
    # a curve whose log rises almost straight, so every band is given the locking band's 50 mV shape instead.
    ends_table = {band: [(level, frequency) for level, frequency, _, _ in table[band]] for band in range(BANDS)}
    sweep_points = [(level, frequency) for level, frequency, _, _ in sweep]
    try:
        f_low, f_high = measure_osc.range_ends(ends_table)
        shaped = measure_osc.shaped_curves({band: (points[0][1], points[-1][1]) for band, points in ends_table.items()},
                                           sweep_points)
        overlap = measure.band_overlap_pct([shaped[band] for band in range(BANDS)])
        chord_overlap = measure.band_overlap_pct([ends_table[band] for band in range(BANDS)])
        spread = measure_osc.kvco_spread(sweep_points)
        gains = measure_osc.local_gain_pct_per_v(sweep_points)
    except measure.MeasureError as error:
        ngspice.fail(str(error))

    volts, hertz, currents = (np.array(column) for column in list(zip(*sweep))[:3])
    if not hertz[0] <= TARGET <= hertz[-1]:
        ngspice.fail(f"band {locking} does not rise through {TARGET / 1e9:g} GHz between 0.2 and 0.5 V")
    lock_vctrl = float(np.interp(TARGET, hertz, volts))
    step = int(np.clip(np.searchsorted(volts, lock_vctrl), 1, len(volts) - 1))
    lock_kvco = (hertz[step] - hertz[step - 1]) / (volts[step] - volts[step - 1])
    lock_current = float(np.interp(lock_vctrl, volts, currents))

    seconds = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {seconds.ru_utime + seconds.ru_stime:.0f} s", file=sys.stderr)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"overlap_chord_min_pct = {chord_overlap:.2f}")
    print(f"kvco_spread = {spread:.3f}")
    print(f"kvco_min_pct_per_v = {gains.min():.2f}")
    print(f"kvco_max_pct_per_v = {gains.max():.2f}")
    print(f"lock_band = {locking}")
    print(f"lock_vctrl_v = {lock_vctrl:.4f}")
    print(f"lock_kvco_mhz_per_v = {lock_kvco / 1e6:.1f}")
    print(f"lock_ring_ua = {lock_current * 1e6:.1f}")
    print(f"lock_ring_mw = {lock_current * vdd * 1e3:.3f}")
    print(f"search_bands = {len(searched)}")
    print(f"off_plate_min_v = {plate_low:.4f}")
    print(f"f_high_held_ghz = {held_hz / 1e9:.4f}")
    print(f"vring_max_v = {highest_vring:.4f}")
    print(f"vi_headroom_min_v = {headroom:.4f}")
    print(f"vi_saturation_margin_min_v = {saturation:.4f}")


if __name__ == "__main__":
    main()

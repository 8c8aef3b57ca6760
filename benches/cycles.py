"""Cycles bench: ten reference cycles of the whole transistor loop, started in lock with a 30 ps phase offset."""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.spur import Counts  # noqa: E402
from diglane import measure, measure_cycles, measure_osc, ngspice, top  # noqa: E402

TARGET_HZ = 5.0e9
RATIO = 16
OFFSET = 30e-12     # the reference lags the divider by this much at the first edge, so the feedback leads
# The feedback lagging costs a second main run, over the bench's CPU share, so it runs only when asked for.
SIGNS = os.environ.get("CYCLES_SIGNS", "leading").split()
CYCLES = 10
LANES = "lane_caps"
PROBES = ("ref", "fdiv", "vctrl", "phase_ok", "xdut.fclk")
# The run ends this long after the tenth cycle's reference edge, which holds its divider edge and the ring edge
# that closes the last count.
TAIL = 0.25e-9
# At ff and a 4 ps step the main run stopped with "timestep too small" on fdiv 3 ns after the switch, and with
# 1 Tohm on every node on the PFD's reset 7 ns after it; at 3 ps it ran through. The step sets the ring's
# frequency too (737 ppm between 4 and 3 ps at ff), so the preset and hand-over take the same step as the main runs.
LARGEST_STEP = 3e-12


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def largest_step(requested):
    """The requested largest step of the whole-loop runs, or LARGEST_STEP if that is shorter, as a deck writes it."""
    return f"{min(ngspice.spice_number(requested), LARGEST_STEP) * 1e12:g}p"


def deck_text(header, netlist, band, icp, vctrl, switch, ref_delay, state, step):
    """(deck, stop time) of one main run, the lock bench's deck with the ring's divider clock probed."""
    stop = ref_delay + CYCLES / top.REFERENCE_HZ + TAIL
    return top.deck(header, netlist, band, RATIO, icp, vctrl, stop, switch=switch, ref_delay=ref_delay, state=state,
                    lanes=LANES, step=step, probes=PROBES), stop


def offset_run(folder, header, netlist, band, icp, vctrl, switch, ref_delay, state, vdd, step):
    """(count errors, ring counts, correction in %, [(cycle, phase error)]) of one main run."""
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = deck_text(header, netlist, band, icp, vctrl, switch, ref_delay, state, step)
    (folder / "cycles.sp").write_text(text)
    ngspice.run(folder / "cycles.sp", stop=stop)
    time, (ref, fdiv, _, _, fclk) = ngspice.read_wrdata(folder / "waveforms.dat", len(PROBES))

    reference = measure.crossings(time, ref, vdd / 2)
    reference = reference[reference > switch]
    feedback = measure.crossings(time, fdiv, vdd / 2)
    ring = measure.crossings(time, fclk, vdd / 2)
    errors, counts = measure_cycles.count_errors(reference, feedback, ring, RATIO, CYCLES)
    share, _, _ = measure_cycles.correction_pct(reference, feedback, CYCLES)
    window = list(reference[:CYCLES + 1])
    edges, phase_errors = measure.phase_error_track(window, feedback)
    return errors, counts, share, [(window.index(edge), error) for edge, error in zip(edges, phase_errors)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default="4p", help="largest time step of the whole-loop runs, at most 3 ps here")
    options = parser.parse_args()
    step = largest_step(options.step)
    offsets = {name: offset for name, offset in (("leading", OFFSET), ("lagging", -OFFSET)) if name in SIGNS}
    if not offsets or len(offsets) != len(SIGNS):
        ngspice.fail(f"CYCLES_SIGNS must hold leading, lagging or the two, not '{' '.join(SIGNS)}'")

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # PREDICTION FROM THE RING
    # The band search's count at mid serves as a tuning level too, and the band's tuning pair and the trim's
    # two levels are counted in one run (the spur bench's counts).
    counts = Counts(folder / "ring", header, netlist, vdd)
    band, _ = measure_osc.search_band(counts.at_mid, TARGET_HZ)
    vctrl, kvco, icp = counts.lock(folder / "lock", band, TARGET_HZ)
    predicted = cpu_seconds()

    # PRESET AND HAND-OVER
    vctrl, switch, ref_delay, state, _ = top.align(folder / "first", header, netlist, band, RATIO, icp, vctrl, kvco,
                                                   vdd, OFFSET, lanes=LANES, step=step)
    aligned = cpu_seconds()

    # MAIN RUNS
    # Both signs go on from the same state and hand-over edge, so only the reference's first edge moves.
    results, tracks, seconds = {}, {}, {}
    for name, offset in offsets.items():
        before = cpu_seconds()
        errors, ring_periods, share, track = offset_run(folder / name, header, netlist, band, icp, vctrl, switch,
                                                        ref_delay - OFFSET + offset, state, vdd, step)
        seconds[name] = cpu_seconds() - before
        results[name] = errors, share
        tracks[name] = track, ring_periods

    with open(folder / "cycles.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["run", "cycle", "phase_error_ps", "ring_periods"])
        for name, (track, ring_periods) in tracks.items():
            for cycle, error in track:
                periods = ring_periods[cycle] if cycle < len(ring_periods) else ""
                table.writerow([name, cycle, f"{error * 1e12:.3f}", periods])

    count, share = measure_cycles.worst(list(results.values()))
    print(f"ngspice CPU {cpu_seconds():.0f} s: prediction {predicted:.0f} s, preset and hand-over "
          f"{aligned - predicted:.0f} s, " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items()),
          file=sys.stderr)
    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    for name, (errors, correction) in results.items():
        track, _ = tracks[name]
        print(f"initial_phase_error_{name}_ps = {track[0][1] * 1e12:.2f}")
        print(f"final_phase_error_{name}_ps = {track[-1][1] * 1e12:.2f}")
        print(f"count_errors_{name} = {errors}")
        print(f"correction_{name}_pct = {correction:.2f}")
    print(f"count_errors = {count}")
    print(f"correction_pct = {share:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

"""Spur bench: detector, pump, filter and the ring's input at the vctrl that locks, with the feedback edge moved
until the filter's charge holds still."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import finfet, measure, measure_osc, measure_spur, ngspice, ring, top  # noqa: E402

SPUR_HZ = 5.0e9
LOWEST_ICP_HZ = 2.5e9       # N = 8, where the trim's rule gives the other candidate for the lowest icp
PERIOD = 1 / top.REFERENCE_HZ
# The pfd's operating point can hold dn until the first reference edge, so that edge comes early: 1 ns of dn
# moved vctrl by 7 mV at tt and left the amplifier settling for about 20 cycles.
FIRST_EDGE = 0.1e-9
MAX_STEP = "4p"
C1, C2 = 13e-12, 0.9e-12    # lpf's, both times cfac, which cancels in the drift

# EDGE SEARCH
# The drift rises with the edge offset at about Icp / (C1 + C2), 0.8 uV a cycle per ps at icp 13, but at ff it
# steepened several times over within 1 ps of its zero. Each run holds the edge at one offset. N = 16 starts
# from FIRST_GUESS, and N = 8, which has the same drivers and pump, from the offset that N = 16 ended on. A first
# run that misses is followed by one at the offset that the typical slope gives, then by a secant until the zero
# is bracketed and by false position on the bracket after that, and the search fails after STEPS runs past the
# first.
# fb's driver, with the lighter load, is 1.2 to 2.2 ps faster than ref's, so the source edge that holds the charge
# lags by about that much. At N = 16 the drift at FIRST_GUESS was +0.10, -0.23 and +0.20 uV a cycle at tt, ss
# and ff.
FIRST_GUESS = 2.4e-12
SLOPE_PER_CODE = 0.8e-6 / 1e-12 / 13    # V a cycle per second of lag, per icp code
TOLERANCE = 1e-6            # V a cycle
STEPS = 4
LIMIT = 100e-12             # beyond lock_det's threshold at every corner
# The first run starts from the bias settled with both switches off, and the amplifier then takes about ten
# cycles to find its balance under the pulses; each later run goes on from the end of the one before.
FIRST_SKIP, SKIP = 6, 1     # cycles left out at the start of the first run and after each edge move
SEGMENT, FINAL = 2, 3       # cycles sampled at each offset of a run that holds several, and in a run at one


def search(simulate, guess, slope, tolerance=TOLERANCE, steps=STEPS, limit=LIMIT):
    """(offset, drift, points) with the drift under tolerance, from one run at guess, one at the offset that
    slope (V a cycle per second of lag) predicts from it, and measure_spur.find_edge from those two points.
    simulate is find_edge's measure."""
    if not (slope > 0 and steps >= 2):
        raise measure.MeasureError("the search needs a positive slope and at least two steps")

    def drift_at(offset):
        drifts = simulate([offset])
        if len(drifts) != 1 or not np.isfinite(drifts[0]):
            raise measure.MeasureError(f"the run at {offset * 1e12:.2f} ps gave the drifts {drifts}")
        return drifts[0]

    first = drift_at(guess)
    if abs(first) < tolerance:
        return guess, first, [(guess, first)]
    offset = guess - first / slope
    if abs(offset) > limit:
        raise measure.MeasureError(f"the edge search asks for {offset * 1e12:.1f} ps, beyond ±{limit * 1e12:.0f} ps")
    second = drift_at(offset)
    if abs(second) < tolerance:
        return offset, second, [(guess, first), (offset, second)]

    # find_edge asks for both starting offsets first, and they have run already
    ran = [first, second]

    def resume(offsets):
        if ran:
            return [ran.pop(0) for _ in offsets]
        return simulate(offsets)

    return measure_spur.find_edge(resume, [guess, offset], tolerance, steps - 1, limit)


# RING COUNTS
# The band, vctrl, Kvco and icp come from the same counts as in top.predict and top.trim, in fewer runs. Both
# targets share one count of each band at mid vctrl and one run of the trim levels, and each target counts its
# pair of tuning levels and its two trim levels in one run of its band. Every count keeps its band's default
# step, so it gives the frequency that top.predict's would, and only the waits before and within each level
# are shorter.
GRID = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)    # top.predict's tuning levels
RELATIVE_GAIN = 0.85    # Kvco / f per volt near mid, 0.81 to 0.91 in the bands that lock either target
ALLOWANCE = 1.1         # a level's period over the one its timing was sized from, which still fills the window


def period_bound(band, periods):
    """Upper bound on the ring's period at mid vctrl in band from the periods counted in other bands, or None.
    The period rises with the code on a line or bowed below it, from a positive period at code 0, so a slower
    band's period bounds it, and so does a faster band's period scaled by the ratio of the codes."""
    bounds = [period if other >= band else period * band / other for other, period in periods.items() if other > 0]
    return min(bounds) if bounds else None


def tuning_pair(mid, frequency_at_mid, target):
    """The two tuning levels either side of the vctrl that a typical gain puts target at."""
    estimate = mid + (target / frequency_at_mid - 1) / RELATIVE_GAIN
    index = int(np.clip(np.searchsorted(GRID, estimate), 1, len(GRID) - 1))
    return [GRID[index - 1], GRID[index]]


def lock_point(curve, target):
    """(vctrl, local Kvco) at which the counted tuning levels {vctrl: frequency} reach target, as top.predict
    interpolates them; None while the counted levels do not reach it on one side."""
    volts = np.array(sorted(curve))
    frequencies = np.array([curve[level] for level in volts])
    if len(volts) < 2 or not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0):
        raise ngspice.SimulationError(f"the tuning counts {dict(zip(volts, frequencies))} do not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    vctrl = float(np.interp(target, frequencies, volts))
    step = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
    return vctrl, float((frequencies[step] - frequencies[step - 1]) / (volts[step] - volts[step - 1]))


class Counts:
    """Ring counts of one corner, shared by both targets."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.periods = {}
        self.idle, self.trimmed = top.trim_levels(self.folder / "trim", header, netlist, vdd)

    def run(self, folder, band, levels, period=None):
        """[(vctrl, frequency, supply current)] of one ring run in band, its waits sized from period if given."""
        timing = ring.sized_timing(band, period)
        counts = ring.run(folder, self.header, self.netlist, band, levels, self.vdd, timing)
        for level, frequency, _ in counts:
            if period is not None and not 1 / frequency <= ALLOWANCE * period:
                raise ngspice.SimulationError(f"band {band} ran at {frequency / 1e9:.4f} GHz at {level:.4f} V, "
                                              f"slower than the {period * 1e12:.0f} ps its timing was sized for")
        return counts

    def at_mid(self, band):
        """The ring's frequency at mid vctrl in band."""
        if band not in self.periods:
            bound = period_bound(band, self.periods)
            (_, frequency, _), = self.run(self.folder / f"band{band}", band, [0.5 * self.vdd], bound)
            self.periods[band] = 1 / frequency
        return 1 / self.periods[band]

    def lock(self, folder, band, target):
        """(vctrl, local Kvco in Hz/V, icp code) that lock target in band, as top.predict and top.trim give them."""
        pair = tuning_pair(0.5 * self.vdd, self.at_mid(band), target)
        # Both pair levels and both trim levels sit within 10% of the period at mid.
        counts = self.run(folder, band, pair + [self.idle, self.trimmed], ALLOWANCE * self.periods[band])
        curve = {level: frequency for level, frequency, _ in counts[:2]}
        icp = top.trim_code(top.TRIAL_CODE, counts[3][1] - counts[2][1], target / top.REFERENCE_HZ)

        # WIDER PAIR
        # A target beyond the pair counts the next tuning level out, at the default timing.
        point = lock_point(curve, target)
        while point is None:
            low, high = min(curve), max(curve)
            if target < curve[low] and low > GRID[0]:
                level = GRID[GRID.index(low) - 1]
            elif target > curve[high] and high < GRID[-1]:
                level = GRID[GRID.index(high) + 1]
            else:
                raise ngspice.SimulationError(f"band {band} does not rise through {target / 1e9:g} GHz between "
                                              f"{GRID[0]} and {GRID[-1]} V")
            (_, curve[level], _), = self.run(Path(f"{folder}_{level:.2f}"), band, [level])
            point = lock_point(curve, target)
        return point[0], point[1], icp


def plan(offsets, first_skip=FIRST_SKIP):
    """[(offset, first cycle, first sampled cycle, sampled cycles)] and the number of cycles in the run."""
    segments, cycle = [], 0
    sampled = SEGMENT if len(offsets) > 1 else FINAL
    for index, offset in enumerate(offsets):
        skip = first_skip if index == 0 else SKIP
        segments.append((offset, cycle, cycle + skip, sampled))
        cycle += skip + sampled
    return segments, cycle


def feedback(segments):
    """The feedback clock. Its edge moves between segments at the middle of its low half, where the move leaves
    it low."""
    delay = f"{FIRST_EDGE + segments[0][0]:.6e}"
    for offset, first, _, _ in segments[1:]:
        move = FIRST_EDGE + (first - 0.25) * PERIOD
        delay = f"(time < {move:.6e} ? {delay} : {FIRST_EDGE + offset:.6e})"
    return f"bfb fbsource 0 v={{vdd}}*0.5*(1+tanh(20*sin(2*pi*{top.REFERENCE_HZ:.6e}*(time-{delay}))))"


def deck(header, netlist, icp, state, segments, stop):
    lines = ["* reference spur and static phase error", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{finfet.level("charge_pump")}"']
    lines += ["vsupply vdd 0 {vdd}", "ven en 0 {vdd}"]
    lines += [f"v{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in top.loop_controls().items()]
    lines += [f"vicp{4 - index} icp{4 - index} 0 {'{vdd}' if bit else 0}" for index, bit in enumerate(top.bits(icp))]

    # CLOCKS
    # Each clock behind 200 ohms and two inverters, the last a 2-fin slvt one as the divider's output stage, so
    # that both detector inputs see a gate's edge; the offset is taken at the pins.
    lines += [top.clock("ref", "refsource", FIRST_EDGE), feedback(segments)]
    for net in ("ref", "fb"):
        lines += [f"r{net} {net}source {net}_in 200",
                  finfet.line(f"{net}1n", f"{net}b", f"{net}_in", "0", "0", "nmos_rvt", 2),
                  finfet.line(f"{net}1p", f"{net}b", f"{net}_in", "vdd", "vdd", "pmos_rvt", 2),
                  finfet.line(f"{net}2n", net, f"{net}b", "0", "0", "nmos_slvt", 2),
                  finfet.line(f"{net}2p", net, f"{net}b", "vdd", "vdd", "pmos_slvt", 2)]
        lines += [f"cw_{name} {name} 0 {{0.15f*wirefac}}" for name in (f"{net}_in", f"{net}b", net)]

    lines += [
        "xpfd ref fb cp_en up upb dn dnb vdd 0 pfd",
        "xlock up dn ref phase_ok vdd 0 lock_det",
        "xbias en ibias vdd 0 bias_cgm",
        "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump_trim",
        "xfilter vctrl force fsel1 fsel0 vdd 0 lpf",
        # The ring's input, vco_vi whole with its ring supply on its own wire load. The input device's
        # terminals do not depend on the ring supply, and the whole vco in its place cost twice the CPU and
        # moved the drift by 0.001 uV a cycle at tt.
        "xvi vctrl en vring enb vdd 0 vco_vi",
        # The first run starts from the bias, pump and filter settled on their own for 200 ns with vctrl held
        # (top.settled_bias), where the amplifier has brought the dummy node to vctrl, and every later run from
        # the end of the one before. A run starts from an operating point with those voltages held.
        f'.include "{state}"',
        # The operating point at ff and -20 C finds no solution with 1 Tohm on every node, and converges by gmin
        # stepping with 10 Gohm. Against 1 Tohm, that shunt moved the edge found at tt by 0.05 ps.
        ".options rshunt=1e10",
        ".control",
        f"tran 1p {stop:.6e} 0 {MAX_STEP}",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata spur.dat v(vctrl) v(xfilter.vc1) v(ref) v(fb)",
        "write state.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Target:
    """The band, vctrl and icp that lock one output frequency, and the edge search's runs there."""

    def __init__(self, folder, counts, frequency):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), counts.header, counts.netlist, counts.vdd
        self.band, _ = measure_osc.search_band(counts.at_mid, frequency)
        self.vctrl, self.kvco, self.icp = counts.lock(self.folder / "lock", self.band, frequency)

        # The bias state under the node names of this deck, which has no top-level instance
        bias = top.settled_bias(self.folder / "bias", self.header, self.netlist, self.icp, self.vctrl)
        self.state = self.folder / "bias_state.ic"
        self.state.write_text(bias.read_text().replace("v(xdut.", "v("))
        self.runs = 0
        self.waveform = None

    def measure(self, offsets):
        """One run with the feedback edge at each offset in turn; the charge drift of each segment."""
        segments, cycles = plan(offsets, FIRST_SKIP if self.runs == 0 else SKIP)
        stop = round(FIRST_EDGE + (cycles - 0.5) * PERIOD + 0.1e-9, 11)
        folder = self.folder / f"run{self.runs}"
        self.runs += 1
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "spur.sp").write_text(deck(self.header, self.netlist, self.icp, self.state, segments, stop))
        ngspice.run(folder / "spur.sp", stop=stop)
        time, (vctrl, vc1, ref, fb) = ngspice.read_wrdata(folder / "spur.dat", 4)
        self.waveform = time, vctrl

        # The next run goes on from here, from an operating point with every node voltage held
        point = ngspice.last_point(folder / "state.raw")
        (folder / "state.raw").unlink()
        self.state = folder / "state.ic"
        self.state.write_text("".join(f".ic {name}={value:.9g}\n" for name, value in point.items()
                                      if name.startswith("v(") and "#" not in name))

        drifts, self.skews = [], []
        for offset, _, sampled_from, sampled in segments:
            first = FIRST_EDGE + (sampled_from + 0.5) * PERIOD
            drifts.append(measure_spur.charge_drift(measure_spur.cycle_samples(time, vc1, first, PERIOD, sampled),
                                                    measure_spur.cycle_samples(time, vctrl, first, PERIOD, sampled),
                                                    C1, C2))
            pins = measure_spur.pin_offsets(time, ref, fb, self.vdd / 2, FIRST_EDGE + (sampled_from - 0.25) * PERIOD,
                                            FIRST_EDGE + (sampled_from + sampled - 0.75) * PERIOD)
            self.skews.append(float(np.mean(pins)) - offset)
        with open(self.folder / "search.txt", "a") as stream:
            stream.writelines(f"{folder.name}: edge {offset * 1e12:+.3f} ps, at the pins {(offset + skew) * 1e12:+.3f} ps, "
                              f"drift {drift * 1e6:+.3f} uV a cycle\n"
                              for (offset, *_), skew, drift in zip(segments, self.skews, drifts))
        return drifts

    def search(self, guess):
        return search(self.measure, guess, SLOPE_PER_CODE * self.icp)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    errors = []
    guess = FIRST_GUESS
    start = cpu_seconds()
    counts = Counts(folder / "ring", header, netlist, vdd)
    print(f"ngspice CPU trim levels {cpu_seconds() - start:.0f} s", file=sys.stderr)
    for frequency in (SPUR_HZ, LOWEST_ICP_HZ):
        ratio = f"n{frequency / top.REFERENCE_HZ:.0f}"
        start = cpu_seconds()
        target = Target(folder / ratio, counts, frequency)
        prepared = cpu_seconds()
        source_offset, drift, _ = target.search(guess)
        guess = source_offset
        print(f"ngspice CPU {ratio}: ring runs and bias {prepared - start:.0f} s, {target.runs} spur runs "
              f"{cpu_seconds() - prepared:.0f} s", file=sys.stderr)
        # The drivers' difference in delay, from the last run, turns the sources' offset into the one at the pins
        skew = float(np.mean(target.skews))
        offset = source_offset + skew
        errors.append(offset)

        if frequency == SPUR_HZ:
            time, vctrl = target.waveform
            ripple = measure.ripple_amplitude(time, vctrl, top.REFERENCE_HZ, FINAL, detrend=True)
            print(f"band = {target.band}")
            print(f"icp = {target.icp}")
            print(f"lock_vctrl_v = {target.vctrl:.4f}")
            print(f"kvco_mhz_per_v = {target.kvco / 1e6:.1f}")
            print(f"ripple_uv = {ripple * 1e6:.3f}")
            print(f"drift_uv_per_cycle = {drift * 1e6:.3f}")
            print(f"ref_spur_dbc = {measure.reference_spur_dbc(ripple, target.kvco, top.REFERENCE_HZ):.2f}")
        else:
            print(f"band_{ratio} = {target.band}")
            print(f"icp_{ratio} = {target.icp}")
            print(f"lock_vctrl_{ratio}_v = {target.vctrl:.4f}")
            print(f"drift_{ratio}_uv_per_cycle = {drift * 1e6:.3f}")
        print(f"edge_runs_{ratio} = {target.runs}")
        print(f"driver_skew_{ratio}_ps = {skew * 1e12:.2f}")
        print(f"static_phase_error_{ratio}_ps = {offset * 1e12:.2f}")

    # The worse of the two, whichever its sign
    print(f"static_phase_error_ps = {max(abs(offset) for offset in errors) * 1e12:.2f}")
    print(f"ngspice CPU {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

#!/usr/bin/env python3
"""Calibration states: detector, lock detector, pump, bias and filter under the levels that the RTL drives while
C1's node is forced, with the feedback clock 5% fast and 5% slow, from a settled bias and from a railed vctrl."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, measure, ngspice, rtl, top  # noqa: E402
from diglane.measure_calstates import window_mean, worst_shift  # noqa: E402

PERIOD = 1 / top.REFERENCE_HZ
AVERAGED = 64               # reference cycles at the end of a run
STOP = 300e-9
ENTRY = 20e-9
FIRST_EDGE = 0.1e-9
EDGE = 30e-12
# Held and clocked runs share one largest step. A held run at 1 ns stopped at ss 2.7 ns after the force edge,
# where the force switches' middle nodes swing (doc/failures.rst).
MAX_STEP = "100p"
OFFSETS = {"fast": 0.05, "slow": -0.05}

# lock_det's inner nodes hold about 1e-16 C, a hundredth of ngspice's default charge tolerance, so the truncation
# check never saw them and let 40 to 100 ps steps cross their RC-delayed edges. A Newton step that then ran away
# could not be retried: the kit's OSDI models start the next try from the failed iterate (doc/failures.rst).
CHARGE_TOL = 1e-16

# SHUNTS
# Every node has a shunt to ground for the operating point. With the complementary V-I converter on vctrl, a run
# stopped with "timestep too small" at one shunt and ran through at another (ff: the held run's operating point
# at 10 Gohm, a clocked run at 64 ns at 1 Gohm, both through at 3 Gohm), so the runs that the bench compares run
# together again at the next shunt when one of them stops. 1 Gohm draws 0.4 nA from a forced vctrl, alike in
# the runs compared. The last rung keeps 1 Gohm and integrates by gear: with the converter of 65f02e4 the ff
# group's clocked run stopped at 1 Gohm by trap at a reference edge 128 ns in (time step 1.25e-22 s), and ran
# through by gear, whose damping the averages over the last cycles do not see (doc/failures.rst).
SHUNTS = (1e10, 3e9, 1e9)
RUNGS = tuple((shunt, "trap") for shunt in SHUNTS) + ((SHUNTS[-1], "gear"),)

# RAILED STARTS
# In cal_fail nothing drives the filter, and a loss of lock leaves C1's node railed, so the RTL's restart meets
# vctrl at a rail. These runs enter force from cal_fail, where cp_en is already low, so the PFD is held from the
# start and the clocks run from the start as in the other runs; lock_det then clears its flag every cycle, as on
# the chip. An entry from locked steps cp_en and icp on the same edge as well, which the held and clocked runs
# share. The feedback runs on the side that the ring is on at that rail.
RAILS = {"0 V": (0.0, OFFSETS["slow"]), "vdd": (1.0, OFFSETS["fast"])}
RAIL_BEFORE = "cal_fail"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def groups(levels):
    """[(states, Levels, Levels of the state before the first of them)] of the states with C1's node forced, states
    with the same levels at these blocks run once. band and ratio reach none of them."""
    found, order = {}, list(levels)
    for index, (state, level) in enumerate(levels.items()):
        if level.force:
            key = tuple(sorted(level.pins().items()))
            if key not in found:
                if index == 0:
                    raise ngspice.SimulationError(f"the RTL forces C1's node from reset, in {state}")
                found[key] = ([], level, levels[order[index - 1]])
            found[key][0].append(state)
    if not found:
        raise ngspice.SimulationError("the RTL forces C1's node in no state")
    return list(found.values())


def railed_entry(text, levels):
    """(states, Levels, Levels before) of the forced group that the RTL enters on a restart from cal_fail."""
    entered = [group for group in groups(levels) if "force" in group[0]]
    if not entered:
        raise ngspice.SimulationError("the RTL's force state forces no node")
    before = rtl.entered_from(text, "force")
    if RAIL_BEFORE not in before:
        raise ngspice.SimulationError(f"the RTL never enters force from {RAIL_BEFORE}: {', '.join(before)}")
    states, level, _ = entered[0]
    return states, level, before[RAIL_BEFORE]


def clock(name, rate):
    """A pulse clock of 30 ps edges whose first rising edge starts at FIRST_EDGE, or held low (rate None)."""
    if rate is None:
        return f"v{name} {name}source 0 0"
    period = 1 / rate
    return f"v{name} {name}source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.6e} {EDGE:.6e} {period / 2 - EDGE:.6e} {period:.6e})"


def lock_detector(vdd):
    """lock_det on up, dn and ref as at the top level, phase_ok loaded as in the lockdet bench, and its flag
    latch cleared: with up and dn low every falling ref edge clears it, as it has been cleared for thousands of
    cycles when the RTL enters a forced state. From the operating point the latch can sit set, and the first clear
    then fights its keeper."""
    return ["xlock up dn ref phase_ok vdd 0 lock_det",
            ".subckt logic_input a y vdd vss",
            finfet.line("n", "y", "a", "vss", "vss", "nmos_lvt", 2),
            finfet.line("p", "y", "a", "vdd", "vdd", "pmos_lvt", 2),
            ".ends logic_input",
            "xlogic phase_ok phase_ok_load vdd 0 logic_input",
            "cw_phase_ok phase_ok 0 {0.15f*wirefac}", "cw_phase_ok_load phase_ok_load 0 {0.15f*wirefac}",
            f".ic v(xlock.bad)=0 v(xlock.cl_s)=0 v(xlock.badb)={vdd:.4f}"]


def deck(header, netlist, states, levels, before, state, offset, vdd, step=None, shunt=SHUNTS[0], method="trap"):
    step = step or MAX_STEP
    lines = [f"* calibration states {', '.join(states)}, feedback {'held low' if offset is None else f'{offset:+.0%}'}",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{finfet.level("charge_pump")}"',
             "vsupply vdd 0 {vdd}"]
    # The state before holds until ENTRY, as the pump has balanced in it when the RTL enters the state
    lines += rtl.step_sources(before, levels, ENTRY, edge=EDGE)

    # CLOCKS
    # Each behind 200 ohms, as the reference in the whole-loop decks
    lines += [clock("ref", None if offset is None else top.REFERENCE_HZ),
              clock("fb", None if offset is None else top.REFERENCE_HZ * (1 + offset))]
    lines += ["rref refsource ref 200", "rfb fbsource fb 200"]

    # BLOCKS
    lines += ["xpfd ref fb cp_en up upb dn dnb vdd 0 pfd",
              "xbias en ibias vdd 0 bias_cgm",
              "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump_trim",
              "xfilter vctrl force fsel1 fsel0 vdd 0 lpf",
              "xvi vctrl en vring enb vdd 0 vco_vi"]
    # With the reference held lock_det's flag leaks towards its threshold, which the chip never sees, and at ss a
    # held run stopped there 23 ns after its entry. It draws nothing from the filter, so held runs leave it out.
    if offset is not None:
        lines += lock_detector(vdd)

    # The bias, pump and filter start settled on their own with the switches off (top.settled_bias), from an
    # operating point with those voltages held.
    lines += [f'.include "{state}"', f".options method={method} rshunt={shunt:g} chgtol={CHARGE_TOL:g}", ".control",
              f"tran 1p {STOP:.6e} 0 {step}", "let tend = time[length(time)-1]",
              'echo "tstop_reached = $&tend"',
              "wrdata calstates.dat v(vctrl) v(xfilter.vc1) v(fb) v(up) v(dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, states, levels, before, state, offset, vdd, **options):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "calstates.sp").write_text(deck(header, netlist, states, levels, before, state, offset, vdd, **options))
    ngspice.run(folder / "calstates.sp", stop=STOP)
    return ngspice.read_wrdata(folder / "calstates.dat", 5)


def rung_suffix(index):
    """Folder suffix of RUNGS[index]: none for the first, then the shunt, and the method where it is not trap."""
    if index == 0:
        return ""
    shunt, method = RUNGS[index]
    return f"_{shunt:.0e}" + ("" if method == "trap" else f"_{method}")


def compared(runs, folder, detail):
    """{name: waves} of runs {name: function(folder, shunt, method)}, all at the first rung of RUNGS at which
    none stops, each in folder/<name><rung_suffix>."""
    for index, (shunt, method) in enumerate(RUNGS):
        try:
            return {name: function(folder / f"{name}{rung_suffix(index)}", shunt, method)
                    for name, function in runs.items()}
        except ngspice.SimulationError as error:
            if index == len(RUNGS) - 1:
                raise
            detail.write(f"  at {shunt:.0e} ohm by {method}: {error}; again at {RUNGS[index + 1][0]:.0e} ohm "
                         f"by {RUNGS[index + 1][1]}\n")


def settled(folder, header, netlist, icp, vctrl):
    """State file of the bias, pump and filter settled at icp with vctrl held, under this deck's node names."""
    path = top.settled_bias(folder, header, netlist, icp, vctrl)
    state = folder / "state.ic"
    state.write_text(path.read_text().replace("v(xdut.", "v("))
    return state


def pulses(t, up, dn, vdd, start):
    late = t >= start
    return len(measure.crossings(t[late], up[late], vdd / 2)) + len(measure.crossings(t[late], dn[late], vdd / 2))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    start, stop = STOP - AVERAGED * PERIOD, STOP

    shifts, drops = {}, {}
    text = rtl.simulate(folder / "rtl")
    levels = rtl.parse(text)
    with open(folder / "calstates_detail.txt", "w") as detail:
        for index, (states, level, before) in enumerate(groups(levels)):
            name = "+".join(states)
            detail.write(f"{name}: {level}, entered at {ENTRY * 1e9:.0f} ns from {before}\n")
            tap = top.FSEL_SHARES[level.fsel] * vdd
            state = settled(folder / f"group{index}_bias", header, netlist, before.icp, tap)

            # FORCED LEVEL
            # Both clocks held low, so that nothing but the forced node sets vctrl, and then each feedback clock
            def runner(offset):
                return lambda run_folder, shunt, method: run(run_folder, header, netlist, states, level, before,
                                                             state, offset, vdd, shunt=shunt, method=method)

            waves = compared({f"group{index}_idle": runner(None)} |
                             {f"group{index}_{case}": runner(offset) for case, offset in OFFSETS.items()},
                             folder, detail)
            t, (vctrl, vc1, *_) = waves[f"group{index}_idle"]
            forced = window_mean(t, vctrl, start, stop)
            drops[name] = forced - window_mean(t, vc1, start, stop)
            detail.write(f"  clocks held: vctrl {forced:.5f} V, vctrl - V(C1) {drops[name] * 1e3:+.3f} mV\n")

            for case, offset in OFFSETS.items():
                t, (vctrl, vc1, fb, up, dn) = waves[f"group{index}_{case}"]
                held = window_mean(t, vctrl, start, stop)
                shifts[f"{name} {case}"] = held - forced
                rate = measure.frequency(t, fb, vdd / 2, start, stop)
                detail.write(f"  feedback {offset:+.0%}: vctrl {held:.5f} V ({(held - forced) * 1e3:+.3f} mV), "
                             f"V(C1) {window_mean(t, vc1, start, stop):.5f} V, feedback at "
                             f"{(rate / top.REFERENCE_HZ - 1) * 100:+.3f}% of fref, {pulses(t, up, dn, vdd, start)} "
                             f"up and dn pulses\n")

        # FROM A RAIL
        # The force path is still pulling vctrl in the window, at a speed that is the force bench's row. Both runs
        # follow the same pull, so their difference is what the clocks move through the held PFD.
        states, level, before = railed_entry(text, levels)
        name = "+".join(states)
        for rail, (share, offset) in RAILS.items():
            tag = rail.replace(" ", "")
            detail.write(f"{name} from vctrl at {rail}: {level}, entered at {ENTRY * 1e9:.0f} ns from {before}\n")
            state = settled(folder / f"rail{tag}_bias", header, netlist, before.icp, share * vdd)

            def runner(clock):
                return lambda run_folder, shunt, method: run(run_folder, header, netlist, states, level, before,
                                                             state, clock, vdd, shunt=shunt, method=method)

            waves = compared({f"rail{tag}_idle": runner(None), f"rail{tag}_clocked": runner(offset)}, folder, detail)
            t, (vctrl, *_) = waves[f"rail{tag}_idle"]
            forced = window_mean(t, vctrl, start, stop)
            t, (vctrl, _, fb, up, dn) = waves[f"rail{tag}_clocked"]
            held = window_mean(t, vctrl, start, stop)
            shifts[f"{name} from {rail}, feedback {offset:+.0%}"] = held - forced
            detail.write(f"  clocks held: vctrl {forced:.5f} V; feedback {offset:+.0%}: vctrl {held:.5f} V "
                         f"({(held - forced) * 1e3:+.4f} mV), vctrl {vctrl[-1]:.4f} V at the end, "
                         f"{pulses(t, up, dn, vdd, start)} up and dn pulses\n")

    worst, shift = worst_shift(shifts)
    print(f"forced_hold_mv = {abs(shift) * 1e3:.5f}")
    print(f"worst forced hold: {worst}", file=sys.stderr)
    trimmed = [drop for name, drop in drops.items() if "trim_high" in name.split("+")]
    if len(trimmed) != 1:
        raise ngspice.SimulationError("the RTL's trim_high state is not among the forced states")
    print(f"trim_state_drop_mv = {trimmed[0] * 1e3:.3f}")
    print(f"ngspice CPU {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

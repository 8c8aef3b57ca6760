#!/usr/bin/env python3
"""Calibration states: detector, pump, bias and filter under the levels that the RTL drives while
C1's node is forced, with the feedback clock 5% fast and 5% slow."""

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
# With both clocks held no device switches, and the step is left to the truncation error up to IDLE_STEP.
MAX_STEP = "100p"
IDLE_STEP = "1n"
OFFSETS = {"fast": 0.05, "slow": -0.05}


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


def clock(name, rate):
    """A pulse clock of 30 ps edges whose first rising edge starts at FIRST_EDGE, or held low (rate None)."""
    if rate is None:
        return f"v{name} {name}source 0 0"
    period = 1 / rate
    return f"v{name} {name}source 0 pulse(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.6e} {EDGE:.6e} {period / 2 - EDGE:.6e} {period:.6e})"


def deck(header, netlist, states, levels, before, state, offset):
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
    # lock_det is left out: beside the PFD on ref it stopped these runs with 'timestep too small' at 10 to 40 ps
    # steps (doc/failures.rst), and it draws no current from the filter.
    lines += ["xpfd ref fb cp_en up upb dn dnb vdd 0 pfd",
              "xbias en ibias vdd 0 bias_cgm",
              "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump_trim",
              "xfilter vctrl force fsel1 fsel0 vdd 0 lpf",
              "xvi vctrl en vring enb vdd 0 vco_vi"]

    # The bias, pump and filter start settled on their own with the switches off (top.settled_bias), from an
    # operating point with those voltages held.
    lines += [f'.include "{state}"', ".options method=trap rshunt=1e10", ".control",
              f"tran 1p {STOP:.6e} 0 {MAX_STEP if offset is not None else IDLE_STEP}", "let tend = time[length(time)-1]",
              'echo "tstop_reached = $&tend"',
              "wrdata calstates.dat v(vctrl) v(xfilter.vc1) v(fb) v(up) v(dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, header, netlist, states, levels, before, state, offset):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "calstates.sp").write_text(deck(header, netlist, states, levels, before, state, offset))
    ngspice.run(folder / "calstates.sp", stop=STOP)
    return ngspice.read_wrdata(folder / "calstates.dat", 5)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    start, stop = STOP - AVERAGED * PERIOD, STOP

    shifts, drops = {}, {}
    levels = rtl.state_levels(folder / "rtl")
    with open(folder / "calstates_detail.txt", "w") as detail:
        for index, (states, level, before) in enumerate(groups(levels)):
            name = "+".join(states)
            detail.write(f"{name}: {level}, entered at {ENTRY * 1e9:.0f} ns from {before}\n")

            tap = top.FSEL_SHARES[level.fsel] * vdd
            settled = top.settled_bias(folder / f"group{index}_bias", header, netlist, before.icp, tap)
            state = folder / f"group{index}_bias" / "state.ic"
            state.write_text(settled.read_text().replace("v(xdut.", "v("))

            # FORCED LEVEL
            # Both clocks held low, so that nothing but the forced node sets vctrl
            t, (vctrl, vc1, *_) = run(folder / f"group{index}_idle", header, netlist, states, level, before, state, None)
            forced = window_mean(t, vctrl, start, stop)
            drops[name] = forced - window_mean(t, vc1, start, stop)
            detail.write(f"  clocks held: vctrl {forced:.5f} V, vctrl - V(C1) {drops[name] * 1e3:+.3f} mV\n")

            for case, offset in OFFSETS.items():
                t, (vctrl, vc1, fb, up, dn) = run(folder / f"group{index}_{case}", header, netlist, states,
                                                  level, before, state, offset)
                held = window_mean(t, vctrl, start, stop)
                shifts[f"{name} {case}"] = held - forced
                rate = measure.frequency(t, fb, vdd / 2, start, stop)
                late = t >= start
                pulses = len(measure.crossings(t[late], up[late], vdd / 2)) + len(measure.crossings(t[late], dn[late], vdd / 2))
                detail.write(f"  feedback {offset:+.0%}: vctrl {held:.5f} V ({(held - forced) * 1e3:+.3f} mV), "
                             f"V(C1) {window_mean(t, vc1, start, stop):.5f} V, feedback at "
                             f"{(rate / top.REFERENCE_HZ - 1) * 100:+.3f}% of fref, {pulses} up and dn pulses\n")

    worst, shift = worst_shift(shifts)
    print(f"forced_hold_mv = {abs(shift) * 1e3:.4f}")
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

#!/usr/bin/env python3
"""Pump up/down mismatch against vctrl, amplifier loop closed and opened, 30 mismatch seeds."""

import csv
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, mismatch, ngspice  # noqa: E402
from diglane.measure import mismatch_3sigma_pct  # noqa: E402
from diglane.measure_pump import (charge, pulsed_mismatch_pct, spread_pct, step_response, turn_on_time,  # noqa: E402
                                  worst_sigma)

# Every FinFET instance of a seeded deck gets its own delvtrand, sigma = 20 mV / sqrt(nfin * m), from
# diglane.mismatch, drawn for its path. The held copies of cp_core take the draws of the balanced pump's own.
# PUMP_SEEDS and PUMP_CODES lengthen or narrow the run for the recorded long runs (make pump300).
SEEDS = range(1, int(os.environ.get("PUMP_SEEDS", "30")) + 1)
PULSED_SEEDS = (1,)
PULSED_CODE = 31
CODES = tuple(int(code) for code in os.environ.get("PUMP_CODES", "6 31").split())
ICP_CODE = 15
POINTS = (0.2, 0.275, 0.35, 0.425, 0.5)
START = 0.35
SETTLE_FIRST = 600e-9   # from zero; at ss and -20 C, icp 6 and 0.2 V, vgp was still 0.2 mV short at 300 ns
DRIFT_WINDOW = 50e-9    # vgp is read this long before each balanced reading too, to show that it has settled
BALANCE = 400e-9        # at ss 150 ns left the up current at icp 6 0.3% short after a 75 mV ramp, and at ss and -20 C 250 ns left vgp moving by 0.18 mV in its last 50 ns
RAMP = 10e-9
SUPPLY_RAMP = 5e-9
HELD_FIRST = 40e-9
HELD_DWELL = 16e-9      # 8 ns left the down current 2e-4 above a DC sweep
HELD_RAMP = 1e-9
HELD_STEP = 2e-9
HELD_STEP_FINE = 0.1e-9  # the retry after a held transient stopped in the supply ramp
MAX_STEP = 10e-9
MAX_STEP_FINE = 1e-9
PERIOD = 3.2e-9
WIDTHS = (100e-12, 400e-12)
PULSED_CYCLES = 1
PULSED_STEP = 10e-12
WORKERS = 2
SWITCH_POINTS = (0.2, 0.35, 0.5)
SWITCH_UP = 0.5e-9
SWITCH_DOWN = 2e-9
SWITCH_PULSE = 0.8e-9
SWITCH_STEP = 5e-12
SWITCH_TAIL = 0.1e-9     # the dn pulse's turn-on is read up to its end
SWITCH_REFERENCE = (250e-12, 350e-12)   # current taken as on, after the gate edge
STEP_CODES = (6, 31)
STEP_LEVELS = (0.2, 0.5)
STEP = 10e-3
STEP_AT = 5e-9
STEP_AFTER = 190e-9      # a settle of up to 160 ns is measured; the row allows 150 ns
STEP_MAX = 100e-12       # 50 ps moved no settle time by over 0.05 ns, nor an overshoot by over 0.25 points
STEP_ABSTOL = 1e-10     # at 1 pA every point took six Newton iterations, and 100 pA moved no figure by 0.03
SETTLE_BAND = 0.2e-3    # V on vgp, about 0.6% of Icp at the sources' gm/Id of 28 per V
RINGING_BAND = 0.1      # share of the step
SETTLE_HOLD = 30e-9
BALANCED = 5e-3         # dummy node's largest distance from vctrl at the end of a step run
NOT_SETTLED_NS = 1e6
PUMP_CORE = "xp.xcore"  # the balanced pump's cp_core
# Every operating point comes from a 400 ns transient in 2 ns steps with the supply rising over 10 ns, which
# balances the pump from zero. At ff Newton, gmin and source stepping all failed on a singular matrix at a sink's
# inner drain node and took most of the bench's time before the transient did; a Newton solution from the
# previous point's state gave currents tens of % off in the pulsed run; 100 ns steps stopped on a pump whose loop
# has no stable balance.
OPTRAN = "optran 0 0 0 2n 400n 10n"


def write_deck(deck, text, seed=None, copies=()):
    """Write a deck. With a seed, the netlist that it includes is written into it, every FinFET instance takes its
    own draw, and the cp_core instances named in copies take those of the balanced pump's."""
    if seed is not None:
        text = mismatch.apply(mismatch.inlined(text, keep=[os.environ["SIGNOFF_HEADER"]]), seed,
                              {name: PUMP_CORE for name in copies})
    deck.write_text(text)


def probe_subckt():
    """charge_pump_trim with its dummy node and vgp brought out as ports, its contents unchanged."""
    return finfet.probe("charge_pump", "charge_pump_trim", ("vdum", "vgp"), "charge_pump_probe")


def balance_deck(folder, tag, netlist, vdd, seed=None, step=None):
    """One transient for each code walks vctrl through the points with both switches off, the amplifier
    balancing the pump at each; the dummy node and vgp are read once settled."""
    wave = [(0.0, POINTS[0])]
    time = SETTLE_FIRST
    samples = []
    for index, point in enumerate(POINTS):
        if index:
            wave += [(time, wave[-1][1]), (time + RAMP, point)]
            time += BALANCE
        samples.append(time)
    stop = time + 1e-9
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in wave + [(stop, wave[-1][1])])

    control = []
    for code in CODES:
        control += [f"alter vb{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"tran 0.1n {stop:.6g} 0 {step or MAX_STEP:.3g} uic",
                    "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
                    "let offset = v(vdum) - v(vctrl)", "let bias = v(ibias)[length(time)-1]",
                    f'echo "bias {code} $&bias"']
        for index, at in enumerate(samples):
            control += [f"meas tran offset{index} find offset at={at:.6g}",
                        f"meas tran vgp{index} find v(vgp) at={at:.6g}",
                        f"meas tran before{index} find v(vgp) at={at - DRIFT_WINDOW:.6g}"]
        for index, point in enumerate(POINTS):
            control.append(f'echo "balanced {code} {point} $&offset{index} $&vgp{index} $&before{index}"')

    deck = folder / f"balance_{tag}.sp"
    write_deck(deck, f"""* pump balance, {tag}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
{probe_subckt()}
{sources(vdd, ramp=SUPPLY_RAMP)}
Vc vctrl 0 pwl({pwl})
Xp vss high vss high vctrl en vss ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe
* Each code starts with every node at 0 V (uic) and the supply rising, so that a pump whose loop has no
* stable balance still gives its state instead of an operating point that cannot be found. An en edge in the
* run stopped gear at the enable inverter of bias_cgm, and so did one seed with the supply and en high from
* the start.
* Only settled values are read here. Gear damps the stiff modes that trap leaves ringing at 10 ns steps.
.options method=gear rshunt=1e12
.control
{chr(10).join(control)}
.endc
.end
""", seed)
    return deck, stop


def held_deck(folder, tag, netlist, vdd, balanced, bias, open_vgp, step=HELD_STEP, seed=None):
    """Copies of cp_core walked through the points in one short transient for each code: the up current steered
    to vctrl with vgp at the balanced value of each point, the down current, and the up current with vgp at the
    open-loop value; then the down current at ICP_CODE and START, which is Icp. The copies carry the device
    offsets of the balanced pump's cp_core, and the bias voltage that the balance run settled to. Their amplifier
    inputs (vga) sit at vss, which keeps their pass gate fully on. The copies have no loop, so they settle within
    nanoseconds, and the held currents agree with a DC sweep to 5e-5, where ngspice's own transient fallback for
    that sweep's operating point gave currents 6% off."""
    def table(code):
        pairs = ", ".join(f"{point:.6g}, {balanced[(code, point)][1]:.6g}" for point in POINTS)
        return f"pwl(v(vctrl), {pairs})"

    wave, time, samples = [(0.0, POINTS[0])], HELD_FIRST, []
    for index, point in enumerate(POINTS):
        if index:
            wave += [(time, wave[-1][1]), (time + HELD_RAMP, point)]
            time += HELD_DWELL
        samples.append(time)
    stop = round(time + 1e-9, 12)
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in wave + [(stop, wave[-1][1])])

    control = []
    for code in CODES + (ICP_CODE,):
        # only the down copy is read at ICP_CODE, which has no open-loop vgp of its own
        opened = open_vgp.get(code, open_vgp[CODES[0]])
        control += [f"alter vb{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [f"alter vsel dc={int(code == CODES[-1])}", f"alter vopen dc={opened:.6f}",
                    f"tran 0.1n {stop:.6g} 0 {step:.3g} uic", "let tend = time[length(time)-1]",
                    'echo "tstop_reached = $&tend"']
        for index, (point, at) in enumerate(zip(POINTS, samples)):
            if code == ICP_CODE and point != START:
                continue
            control += [f"meas tran up{index} find i(vcu) at={at:.6g}", f"meas tran dn{index} find i(vcd) at={at:.6g}",
                        f"meas tran open{index} find i(vco) at={at:.6g}"]
            if code == ICP_CODE:
                control.append(f'echo "icp {code} {point} $&dn{index}"')
            else:
                control.append(f'echo "held {code} {point} $&up{index} $&dn{index} $&open{index}"')

    deck = folder / f"held_{tag}{'' if step == HELD_STEP else '_fine'}.sp"
    write_deck(deck, f"""* pump held currents, {tag}, steps of at most {step:.3g} s
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
{sources(vdd, bias, ramp=SUPPLY_RAMP)}
Vc vctrl 0 pwl({pwl})
Vsel sel 0 0
Vopen vgp_open 0 0.3
Bvgp vgp_held 0 v = v(sel) > 0.5 ? {table(CODES[-1])} : {table(CODES[0])}
Vcu mu vctrl 0
Xup high vss vss high mu vctrl vgp_held vss icp4 icp3 icp2 icp1 icp0 en vss ibias vdd vss cp_core
Vcd vctrl md 0
Xdn vss high high vss md vctrl high vss icp4 icp3 icp2 icp1 icp0 en vss ibias vdd vss cp_core
Vco mo vctrl 0
Xopen high vss vss high mo vctrl vgp_open vss icp4 icp3 icp2 icp1 icp0 en vss ibias vdd vss cp_core
.options method=gear rshunt=1e12
.control
{chr(10).join(control)}
.endc
.end
""", seed, ("Xup", "Xdn", "Xopen"))
    return deck, stop


def held_dc_deck(folder, tag, netlist, vdd, balanced, bias, open_vgp, seed=None):
    """The held currents from one DC sweep, so that the copies' operating point is solved once. For each code a copy
    of cp_core has both switches on, so its output carries Iup - Idn and its supply and ground pins the sum. Their
    leakage enters only the sum, which scales the mismatch, and raised it by under 1e-4 at tt. The sweep takes vctrl up through the points with vgp at the balanced values, then back down with vgp at the
    open-loop value. A copy at ICP_CODE with its up source off gives Icp at START. The copies' amplifier inputs
    (vga) sit at vss, which turns their pass gate fully on: an off pass gate with both ends on vgp left its inner
    nodes without a path at -20 C, and the matrix singular."""
    sweep = list(POINTS) + list(reversed(POINTS))

    def table(values):
        return "pwl(v(x), " + ", ".join(f"{index}, {value:.9g}" for index, value in enumerate(values)) + ")"

    copies, control = [], [f"dc vx 0 {len(sweep) - 1} 1"]
    for code in CODES:
        vgp = [balanced[(code, point)][1] for point in POINTS] + [open_vgp[code]] * len(POINTS)
        pins = " ".join(f"c{code}b{bit}" for bit in reversed(range(5)))
        copies += [f"Bg{code} vgp{code} 0 v = {table(vgp)}"]
        copies += [f"Vb{code}_{bit} c{code}b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        copies += [f"Vo{code} o{code} vctrl 0", f"Vp{code} vdd p{code} 0", f"Vn{code} n{code} vss 0",
                   f"X{code} high vss high vss o{code} vctrl vgp{code} vss {pins} en vss ibias p{code} n{code} cp_core"]
        for index, point in enumerate(POINTS):
            opened = len(sweep) - 1 - index
            control += [f"let sum = i(vp{code})[{index}] + i(vn{code})[{index}]",
                        f"let up = (sum + i(vo{code})[{index}]) / 2", f"let dn = (sum - i(vo{code})[{index}]) / 2",
                        f"let open = dn + i(vo{code})[{opened}]", f'echo "held {code} {point} $&up $&dn $&open"']
    control += ["let icp = i(vi)[0]", f'echo "icp {ICP_CODE} {START} $&icp"']

    pins = " ".join(f"i{bit}" for bit in reversed(range(5)))
    deck = folder / f"held_dc_{tag}.sp"
    write_deck(deck, f"""* pump held currents, {tag}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vhigh high 0 {vdd}
Vbias ibias 0 {bias:.9g}
Vx x 0 0
Bc vctrl 0 v = {table(sweep)}
{chr(10).join(copies)}
{chr(10).join(f"Vi{bit} i{bit} 0 {vdd if ICP_CODE >> bit & 1 else 0}" for bit in range(5))}
Vstart start 0 {START}
Vi start mi 0
Xicp vss high high vss mi start high vss {pins} en vss ibias vdd vss cp_core
* A 1 TOhm shunt on every node, under a pA each, lets .op past the copies' floating gate nodes. Plain Newton
* never converged on the copies, not even in 2000 iterations, so the operating point starts with gmin stepping.
.options rshunt=1e12 noopiter
.control
{chr(10).join(control)}
.endc
.end
""", seed, [f"X{code}" for code in CODES] + ["Xicp"])
    return deck


def sources(vdd, bias=None, ramp=None, code=0):
    """Supplies and code bits, and bias_cgm, or in its place the bias voltage that a balance run settled to.
    Without bias_cgm a copy's operating point converges at once; with it, many seeds needed a minute of gmin and
    source stepping, and seed 3 at tt found none. With ramp the supply rises from 0 V in that time."""
    supply = "Xb en ibias vdd vss bias_cgm" if bias is None else f"Vbias ibias 0 {bias:.9g}"
    level = f"pwl(0 0 {ramp:.4g} {vdd})" if ramp else f"{vdd}"
    return f"""Vdd vdd 0 {level}
Vss vss 0 0
Ven en 0 {level}
Vhigh high 0 {level}
{bits(code, vdd)}
{supply}"""


def bits(code, vdd):
    return "\n".join(f"Vb{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


def step_deck(folder, netlist, vdd, code, level):
    """A small vctrl step on the mismatch-free pump, balanced from its operating point, with both switches off."""
    stop = round(STEP_AT + STEP_AFTER, 12)
    name = f"step_{code}_{round(level * 1000)}"
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* pump amplifier loop, vctrl step at icp {code} from {level} V
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
{probe_subckt()}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vhigh high 0 {vdd}
{bits(code, vdd)}
Xb en ibias vdd vss bias_cgm
Vc vctrl 0 pwl(0 {level} {STEP_AT:.6g} {level} {STEP_AT + 100e-12:.6g} {level + STEP:.6g})
Xp vss high vss high vctrl en vss ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe
.options method=trap rshunt=1e12 abstol={STEP_ABSTOL:.3g}
.control
{OPTRAN}
tran 1p {stop:.6g} 0 {STEP_MAX:.3g}
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata {folder}/{name}.txt v(vgp) v(vdum) v(vctrl)
.endc
.end
""")
    return deck, stop, folder / f"{name}.txt"


def run_step(folder, vdd, code, level):
    """(settle time in s or None, overshoot in %, swings) of the amplifier loop after a step at code and level. A
    loop whose dummy node ends away from vctrl has no balance and no settle time."""
    deck, stop, data = step_deck(folder, folder / "netlist_nominal.spice", vdd, code, level)
    ngspice.run(deck, stop=stop)
    t, (vgp, vdum, vctrl) = ngspice.read_wrdata(data, 3)
    settle, overshoot, swings = step_response(t, vdum, vgp, STEP_AT, STEP, SETTLE_BAND, RINGING_BAND, SETTLE_HOLD)
    if abs(vdum[-1] - vctrl[-1]) > BALANCED:
        settle = None
    return settle, overshoot, swings


def inverter(name, a, y):
    return (finfet.line(f"{name}n", y, a, "vss", "vss", "nmos_rvt", 2) + "\n"
            + finfet.line(f"{name}p", y, a, "vdd", "vdd", "pmos_rvt", 2))


def pulsed_deck(folder, tag, netlist, vdd, seed=None):
    """Equal up and dn pulses, PFD-like, through inverter pairs; short pulses first, then long ones."""
    cycles = 2 * PULSED_CYCLES + 2
    stop = cycles * PERIOD + 1e-9

    def train(active_high):
        low, high = (0, vdd) if active_high else (vdd, 0)
        points = [(0, low)]
        for cycle in range(cycles):
            width = WIDTHS[0] if cycle < PULSED_CYCLES + 1 else WIDTHS[1]
            begin = cycle * PERIOD + 1e-9
            points += [(begin, low), (begin + 20e-12, high), (begin + width, high), (begin + width + 20e-12, low)]
        return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)

    control = ["set filetype=ascii", OPTRAN]
    for index, point in enumerate((0.2, 0.35, 0.5)):
        control += [f"alter vc dc={point}", f"tran 1p {stop:.5g} 0 {PULSED_STEP:.3g}",
                    "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
                    f"wrdata {folder}/pulsed_{tag}_{index}.txt i(vc)"]
    deck = folder / f"pulsed_{tag}.sp"
    write_deck(deck, f"""* pump mismatch, pulsed, {tag}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
{probe_subckt()}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpu pu 0 pwl({train(False)})
Vpub pub 0 pwl({train(True)})
Vpd pd 0 pwl({train(False)})
Vpdb pdb 0 pwl({train(True)})
{inverter('1', 'pu', 'up')}
{inverter('2', 'pub', 'upb')}
{inverter('3', 'pd', 'dn')}
{inverter('4', 'pdb', 'dnb')}
Cw1 up vss {{0.15f*wirefac}}
Cw2 upb vss {{0.15f*wirefac}}
Cw3 dn vss {{0.15f*wirefac}}
Cw4 dnb vss {{0.15f*wirefac}}
Cw5 pu vss {{0.15f*wirefac}}
Cw6 pub vss {{0.15f*wirefac}}
Cw7 pd vss {{0.15f*wirefac}}
Cw8 pdb vss {{0.15f*wirefac}}
Vc vctrl 0 0.35
{bits(PULSED_CODE, vdd)}
Xb en ibias vdd vss bias_cgm
Xp up upb dn dnb vctrl en vss ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe
* A 1 TOhm shunt on every node, under a pA each, as in the Icp run.
.options method=trap rshunt=1e12
.control
{chr(10).join(control)}
.endc
.end
""", seed)
    return deck, stop


def switch_deck(folder, netlist, vdd):
    """One up pulse, then one dn pulse, from inverter drivers, on the mismatch-free pump at icp 15."""
    def train(begin, active_high):
        low, high = (0, vdd) if active_high else (vdd, 0)
        points = [(0, low), (begin, low), (begin + 20e-12, high), (begin + SWITCH_PULSE, high),
                  (begin + SWITCH_PULSE + 20e-12, low)]
        return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)

    stop = SWITCH_DOWN + SWITCH_PULSE + SWITCH_TAIL
    control = [OPTRAN]
    for index, point in enumerate(SWITCH_POINTS):
        control += [f"alter vc dc={point}", f"tran 1p {stop:.5g} 0 {SWITCH_STEP:.3g}",
                    "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
                    f"wrdata {folder}/switch_{index}.txt i(vc) v(up) v(dn)"]
    deck = folder / "switch.sp"
    deck.write_text(f"""* pump switch turn-on
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
{probe_subckt()}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vpu pu 0 pwl({train(SWITCH_UP, False)})
Vpub pub 0 pwl({train(SWITCH_UP, True)})
Vpd pd 0 pwl({train(SWITCH_DOWN, False)})
Vpdb pdb 0 pwl({train(SWITCH_DOWN, True)})
{inverter('1', 'pu', 'up')}
{inverter('2', 'pub', 'upb')}
{inverter('3', 'pd', 'dn')}
{inverter('4', 'pdb', 'dnb')}
Vc vctrl 0 0.35
Vb4 icp4 0 0
Vb3 icp3 0 {vdd}
Vb2 icp2 0 {vdd}
Vb1 icp1 0 {vdd}
Vb0 icp0 0 {vdd}
Xb en ibias vdd vss bias_cgm
Xp up upb dn dnb vctrl en vss ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe
* A 1 TOhm shunt on every node, as in the pulsed run.
.options method=trap rshunt=1e12
.control
{chr(10).join(control)}
.endc
.end
""")
    return deck, stop


def run_switch(folder, vdd):
    """(worst turn-on time in s, switches that never turned the current on). A switch that never turns the
    current on within its pulse counts as the whole pulse, a bound that the true figure exceeds, as the
    startup bench does for a pump that never starts."""
    deck, stop = switch_deck(folder, folder / "netlist_nominal.spice", vdd)
    ngspice.run(deck, stop=stop)
    worst, never = 0.0, 0
    for index, _ in enumerate(SWITCH_POINTS):
        t, (current, up, down) = ngspice.read_wrdata(folder / f"switch_{index}.txt", 3)
        for gate, sign, begin in ((up, 1, SWITCH_UP), (down, -1, SWITCH_DOWN)):
            # The dummy node moves during a lone pulse and the amplifier then moves the up current, so the
            # on current is taken shortly after the edge rather than at the end of the pulse.
            delay = turn_on_time(t, gate, sign * current, vdd, begin - 0.2e-9, begin + SWITCH_PULSE,
                                 (begin + SWITCH_REFERENCE[0], begin + SWITCH_REFERENCE[1]))
            if delay is None:
                never += 1
                delay = SWITCH_PULSE
            worst = max(worst, delay)
    return worst, never


def parse_balance(text):
    """({(code, point): (dummy node less vctrl, vgp, vgp's move over the DRIFT_WINDOW before)}, bias voltage) from a
    balance log."""
    reached = re.findall(r"^tstop_reached\s*=\s*(\S+)", text, re.M)
    if len(reached) != len(CODES):
        raise ngspice.SimulationError(f"{len(reached)} of {len(CODES)} balancing transients finished")
    balanced = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["balanced"]:
            if len(words) != 6:
                raise ngspice.SimulationError(f"unparsed balance line: {line}")
            offset, vgp, before = (float(word) for word in words[3:])
            balanced[(int(words[1]), round(float(words[2]), 3))] = (offset, vgp, vgp - before)
    bias = re.findall(r"^bias \d+ (\S+)$", text, re.M)
    if set(balanced) != {(code, point) for code in CODES for point in POINTS} or len(bias) != len(CODES):
        raise ngspice.SimulationError("the balance run gave fewer points than it should")
    return balanced, float(bias[-1])


def parse_held(text, transient=True):
    """({(code, point): (up, down, open-loop up)}, Icp) from a held-current log."""
    reached = re.findall(r"^tstop_reached\s*=\s*(\S+)", text, re.M)
    if transient and len(reached) != len(CODES) + 1:
        raise ngspice.SimulationError(f"{len(reached)} of {len(CODES) + 1} held-current transients finished")
    held = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["held"] and len(words) == 6:
            held[(int(words[1]), round(float(words[2]), 3))] = tuple(float(word) for word in words[3:])
    icp = re.findall(rf"^icp {ICP_CODE} \S+ (\S+)$", text, re.M)
    if set(held) != {(code, point) for code in CODES for point in POINTS} or len(icp) != 1:
        raise ngspice.SimulationError("the held-current run gave fewer points than it should")
    return held, float(icp[0])


def run_static(folder, tag, netlist, vdd, open_vgp, seed=None):
    """([(code, loop, vctrl, Iup, Idn, dummy node less vctrl, vgp)], Icp, vgp's largest move over the DRIFT_WINDOW
    before a balanced reading) of the netlist, mismatch-free or with the draws of one seed."""
    # A balance can stop with "timestep too small" on bias_cgm's enable inverter in the supply ramp (one seed of the
    # doubled-wire run at ff); it runs once more at a 1 ns largest step, in a deck of its own. Only settled values
    # are read from it.
    try:
        deck, stop = balance_deck(folder, tag, netlist, vdd, seed)
        balanced, bias = parse_balance(ngspice.run(deck, stop=stop))
    except ngspice.SimulationError:
        deck, stop = balance_deck(folder, f"{tag}_fine", netlist, vdd, seed, step=MAX_STEP_FINE)
        balanced, bias = parse_balance(ngspice.run(deck, stop=stop))
    open_vgp = open_vgp or {code: balanced[(code, START)][1] for code in CODES}

    # The DC sweep first, then the transients. The earlier sweep, with three copies and an operating point for each
    # code, found none for one seed at tt and one at ss. At ff it found none for a pump whose amplifier had latched
    # with the up source off (vgp at vdd), and the first transient then stopped in the supply ramp, which steps of
    # at most 0.1 ns carried through. Each try keeps its own deck and log.
    try:
        held, icp = parse_held(ngspice.run(held_dc_deck(folder, tag, netlist, vdd, balanced, bias, open_vgp, seed)),
                               False)
    except ngspice.SimulationError:
        try:
            deck, stop = held_deck(folder, tag, netlist, vdd, balanced, bias, open_vgp, seed=seed)
            held, icp = parse_held(ngspice.run(deck, stop=stop))
        except ngspice.SimulationError:
            deck, stop = held_deck(folder, tag, netlist, vdd, balanced, bias, open_vgp, HELD_STEP_FINE, seed)
            held, icp = parse_held(ngspice.run(deck, stop=stop))
    rows = []
    for code, point in sorted(balanced):
        offset, vgp, _ = balanced[(code, point)]
        up, down, open_up = held[(code, point)]
        rows.append((code, "closed", point, up, down, offset, vgp))
        rows.append((code, "open", point, open_up, down, 0.0, 0.0))
    return rows, icp, max(abs(drift) for _, _, drift in balanced.values())


def run_pulsed(folder, tag, vdd, currents, seed):
    deck, stop = pulsed_deck(folder, tag, folder / "netlist_nominal.spice", vdd, seed)
    ngspice.run(deck, stop=stop)
    figures = {}
    for index, point in enumerate((0.2, 0.35, 0.5)):
        t, (current,) = ngspice.read_wrdata(folder / f"pulsed_{tag}_{index}.txt", 1)
        per_cycle = []
        for group in range(2):
            first = 1 + group * (PULSED_CYCLES + 1)
            begin = first * PERIOD + 0.5e-9
            per_cycle.append(charge(t, current, begin, begin + PULSED_CYCLES * PERIOD) / PULSED_CYCLES)
        figures[point] = pulsed_mismatch_pct(per_cycle[0], per_cycle[1], WIDTHS[0], WIDTHS[1], currents[point])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = folder / "netlist_nominal.spice"
    netlist.write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    # the mismatch-free pump sets the open-loop vgp at START for each code
    nominal, icp_nominal, drift_nominal = run_static(folder, "nominal", netlist, vdd, {})
    open_vgp = {code: vgp for code, loop, point, _, _, _, vgp in nominal if loop == "closed" and point == START}

    with ThreadPoolExecutor(WORKERS) as pool:
        switch = pool.submit(run_switch, folder, vdd)
        steps = {(code, level): pool.submit(run_step, folder, vdd, code, level)
                 for code in STEP_CODES for level in STEP_LEVELS}
        jobs = {seed: pool.submit(run_static, folder, f"seed{seed}", netlist, vdd, open_vgp, seed) for seed in SEEDS}
        results = {seed: job.result() for seed, job in jobs.items()}
        pulsed = {}
        for seed in PULSED_SEEDS:
            currents = {point: (iup + idn) / 2 for code, loop, point, iup, idn, _, _ in results[seed][0]
                        if code == PULSED_CODE and loop == "closed"}
            pulsed[seed] = pool.submit(run_pulsed, folder, f"seed{seed}", vdd, currents, seed)
        pulsed = {seed: job.result() for seed, job in pulsed.items()}
        steps = {key: job.result() for key, job in steps.items()}

    # (Iup - Idn) / Icp, Icp the mean of the two
    table, offsets = {}, {}
    for seed, (rows, _, _) in results.items():
        for code, loop, point, iup, idn, offset, _ in rows:
            table.setdefault((code, loop), {}).setdefault(point, []).append((iup - idn) / ((iup + idn) / 2))
            if loop == "closed":
                offsets.setdefault((code, point), []).append(offset)

    worst = {}
    with open(folder / "mismatch.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "loop", "vctrl_v", "mean_pct", "sigma_pct"])
        for (code, loop), points in sorted(table.items()):
            samples = np.array([points[point] for point in POINTS]).T
            worst[(code, loop)] = mismatch_3sigma_pct(samples)
            for point in POINTS:
                values = np.array(points[point]) * 100
                writer.writerow([code, loop, f"{point:.3f}", f"{values.mean():.5f}", f"{values.std(ddof=1):.5f}"])
    offset_samples = np.array(list(offsets.values())).T
    icps = [icp for _, icp, _ in results.values()]
    drift = max([drift_nominal] + [drift for _, _, drift in results.values()])

    static_same = {}
    for seed in PULSED_SEEDS:
        for code, loop, point, iup, idn, _, _ in results[seed][0]:
            if code == PULSED_CODE and loop == "closed":
                static_same[(seed, point)] = (iup - idn) / ((iup + idn) / 2) * 100
    pulsed_worst = max(abs(value) for figures in pulsed.values() for value in figures.values())
    agreement = max(abs(value - static_same[(seed, point)])
                    for seed, figures in pulsed.items() for point, value in figures.items())

    with open(folder / "pump_detail.txt", "w") as stream:
        for key, value in sorted(worst.items()):
            stream.write(f"code {key[0]} {key[1]}: {value:.3f} %\n")
        for (code, point), values in sorted(offsets.items()):
            stream.write(f"dummy node less vctrl, code {code} vctrl {point}: mean {np.mean(values) * 1e3:.3f} mV, "
                         f"sigma {np.std(values, ddof=1) * 1e3:.3f} mV\n")
        stream.write(f"Icp at icp {ICP_CODE} and {START} V: nominal {icp_nominal * 1e6:.3f} uA, seeds mean "
                     f"{np.mean(icps) * 1e6:.3f} uA, from {min(icps) * 1e6:.3f} to {max(icps) * 1e6:.3f} uA\n")
        for seed, figures in pulsed.items():
            for point, value in figures.items():
                stream.write(f"pulsed seed {seed} vctrl {point}: {value:.3f} %, static {static_same[(seed, point)]:.3f} %\n")
        for (code, level), (settle, overshoot, swings) in sorted(steps.items()):
            stream.write(f"step at icp {code} from {level} V: vgp settles in "
                         f"{'never' if settle is None else f'{settle * 1e9:.1f} ns'}, overshoot {overshoot:.1f} %, "
                         f"swings {swings}\n")
        for code, loop, point, iup, idn, offset, vgp in nominal:
            stream.write(f"nominal {code} {loop} {point}: iup {iup:.4e} idn {idn:.4e} offset {offset:.4e} vgp {vgp:.4f}\n")

    settles = [settle for settle, _, _ in steps.values()]
    print(f"mismatch_3sigma_pct = {max(v for k, v in worst.items() if k[1] == 'closed'):.4f}")
    print(f"mismatch_open_3sigma_pct = {max(v for k, v in worst.items() if k[1] == 'open'):.4f}")
    print(f"dummy_offset_mv = {np.max(np.abs(offset_samples)) * 1e3:.4f}")
    print(f"amp_offset_sigma_mv = {worst_sigma(offset_samples) * 1e3:.4f}")
    print(f"icp_sigma_pct = {spread_pct(icps):.4f}")
    print(f"icp_ua = {np.mean(icps) * 1e6:.4f}")
    print(f"pulsed_mismatch_pct = {pulsed_worst:.4f}")
    print(f"pulsed_vs_static_pct = {agreement:.4f}")
    switch_on, switch_never = switch.result()
    print(f"switch_on_ps = {switch_on * 1e12:.2f}")
    print(f"switch_never_on = {switch_never}")
    print(f"amp_settle_ns = {NOT_SETTLED_NS if None in settles else max(settles) * 1e9:.2f}")
    print(f"amp_overshoot_pct = {max(overshoot for _, overshoot, _ in steps.values()):.2f}")
    print(f"amp_ringing = {max(swings for _, _, swings in steps.values())}")
    print(f"balance_drift_uv = {drift * 1e6:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        ngspice.fail(str(error))

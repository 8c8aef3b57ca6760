#!/usr/bin/env python3
"""Pump up/down mismatch against vctrl, amplifier loop closed and opened, 30 mismatch seeds."""

import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, mismatch, ngspice  # noqa: E402
from diglane.measure import mismatch_3sigma_pct  # noqa: E402
from diglane.measure_pump import charge, pulsed_mismatch_pct, turn_on_time  # noqa: E402

# Every FinFET gets delvtrand with sigma = 20 mV / sqrt(nfin * m), from diglane.mismatch.
SEEDS = range(1, 31)
PULSED_SEEDS = (1, 2, 3)
CODES = (6, 15, 31)
POINTS = np.round(np.arange(0.20, 0.501, 0.05), 3)
START = 0.35
SETTLE_FIRST = 600e-9   # from zero: the dummy node settles with a time constant of about 60 ns
BALANCE = 150e-9
RAMP = 10e-9
MAX_STEP = 10e-9
PERIOD = 3.2e-9
WIDTHS = (100e-12, 400e-12)
PULSED_CYCLES = 3
WORKERS = 2
SWITCH_POINTS = (0.2, 0.35, 0.5)
SWITCH_UP = 1e-9
SWITCH_DOWN = 3e-9
SWITCH_PULSE = 1e-9
SWITCH_REFERENCE = (250e-12, 350e-12)   # current taken as on, after the gate edge
# Where Newton, gmin and source stepping all fail, the operating point comes from a 2 us transient in 1 ns
# steps; the default 100 ns steps stopped on a pump whose loop has no stable balance.
OPTRAN = "optran 1 1 1 1n 2u 0"


def probe_subckt():
    """charge_pump with its dummy node and vgp brought out as ports, its contents unchanged."""
    text = finfet.level("charge_pump").read_text()
    body = re.search(r"^\.subckt charge_pump (.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit("spice/charge_pump.sp holds no .subckt charge_pump")
    lines = body[0].split("\n")
    lines[0] = lines[0].replace(".subckt charge_pump ", ".subckt charge_pump_probe ", 1) + " vdum vgp"
    return "\n".join(lines[:-1]) + "\n.ends charge_pump_probe\n"


def static_decks(folder, tag, netlist, vdd, open_vgp):
    """Two runs. In the first, one transient for each code walks vctrl through the points with both
    switches off, the loop balancing at each, while a copy of cp_core steers up to vctrl with its vgp
    following the balanced vgp. The second takes the down current, and the up current with vgp held at
    the open-loop value, by a DC sweep of vctrl. The copies carry the pump's own device offsets, because
    mismatch is drawn once for each line of a subcircuit."""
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

    balance = []
    for code in CODES:
        balance += [f"alter vb{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        balance += [f"tran 0.1n {stop:.6g} 0 {MAX_STEP:.3g} uic",
                    "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
                    "let offset = v(vdum) - v(vctrl)"]
        for index, at in enumerate(samples):
            balance += [f"meas tran up{index} find i(vcu) at={at:.6g}",
                        f"meas tran offset{index} find offset at={at:.6g}",
                        f"meas tran vgp{index} find v(vgp) at={at:.6g}"]
        for index, point in enumerate(POINTS):
            balance.append(f'echo "balanced {code} {point} $&up{index} $&offset{index} $&vgp{index}"')

    held = []
    for code in CODES:
        held += [f"alter vb{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        held += [f"alter vopen dc={open_vgp.get(code, 0.3):.6f}", f"dc vc {POINTS[0]} {POINTS[-1] + 1e-3} 0.05"]
        for index, point in enumerate(POINTS):
            held += [f"let dn{index} = i(vcd)[{index}]", f"let open{index} = i(vco)[{index}]",
                     f'echo "held {code} {point} $&dn{index} $&open{index}"']

    sources = f"""Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vhigh high 0 {vdd}
Vb4 icp4 0 0
Vb3 icp3 0 0
Vb2 icp2 0 0
Vb1 icp1 0 0
Vb0 icp0 0 0
Xb en ibias vdd vss bias_cgm"""
    first = folder / f"balance_{tag}.sp"
    first.write_text(f"""* pump mismatch, balance and up current, {tag}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
{probe_subckt()}
{sources}
Vc vctrl 0 pwl({pwl})
Xp vss high vss high vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe

* Measurement copy. Ideal buffers repeat vctrl, the dummy node, vgp and the bias diode voltage into it
* without loading the pump, so it holds the state that the pump balanced to.
Eibias ibias_copy 0 ibias 0 1
Evgp vgp_copy 0 vgp 0 1
Evdum vdum_copy 0 vdum 0 1
Ecu vctrl_up 0 vctrl 0 1
Vcu mu vctrl_up 0
Xup high vss vss high mu vdum_copy vgp_copy icp4 icp3 icp2 icp1 icp0 en ibias_copy vdd vss cp_core
* Each code starts with en high and every node at 0 V (uic), so that a pump whose loop has no stable
* balance still gives its currents instead of an operating point that cannot be found. An en edge in
* the run stopped gear at the enable inverter of bias_cgm (doc/failures.rst).
* Only settled values are read here. Gear damps the stiff modes that trap leaves ringing at 10 ns steps.
.options method=gear rshunt=1e12
.control
{chr(10).join(balance)}
.endc
.end
""")
    second = folder / f"held_{tag}.sp"
    second.write_text(f"""* pump mismatch, down current and open-loop up current, {tag}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
{sources}
Vc vctrl 0 {POINTS[0]}
Vopen vgp_open 0 0.3
Vcd vctrl md 0
Xdn vss high high vss md vctrl high icp4 icp3 icp2 icp1 icp0 en ibias vdd vss cp_core
Eibias ibias_copy 0 ibias 0 1
Vco mo vctrl 0
Xopen high vss vss high mo vctrl vgp_open icp4 icp3 icp2 icp1 icp0 en ibias_copy vdd vss cp_core
* A 1 TOhm shunt on every node, under a pA each, lets .op past the copies' floating gate nodes.
.options rshunt=1e12
.control
{chr(10).join(held)}
.endc
.end
""")
    return first, second, stop


def inverter(name, a, y):
    return (finfet.line(f"{name}n", y, a, "vss", "vss", "nmos_rvt", 2) + "\n"
            + finfet.line(f"{name}p", y, a, "vdd", "vdd", "pmos_rvt", 2))


def pulsed_deck(folder, tag, netlist, vdd):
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
        control += [f"alter vc dc={point}", f"tran 1p {stop:.5g} 0 10p",
                    "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
                    f"wrdata {folder}/pulsed_{tag}_{index}.txt i(vc)"]
    deck = folder / f"pulsed_{tag}.sp"
    deck.write_text(f"""* pump mismatch, pulsed, {tag}
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
.include {finfet.level('charge_pump')}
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
Vb4 icp4 0 0
Vb3 icp3 0 {vdd}
Vb2 icp2 0 {vdd}
Vb1 icp1 0 {vdd}
Vb0 icp0 0 {vdd}
Xb en ibias vdd vss bias_cgm
Xp up upb dn dnb vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump
* A 1 TOhm shunt on every node, under a pA each, as in the held-current run.
.options method=trap rshunt=1e12
.control
{chr(10).join(control)}
.endc
.end
""")
    return deck, stop


def switch_deck(folder, netlist, vdd):
    """One up pulse, then one dn pulse, from inverter drivers, on the mismatch-free pump at icp 15."""
    def train(begin, active_high):
        low, high = (0, vdd) if active_high else (vdd, 0)
        points = [(0, low), (begin, low), (begin + 20e-12, high), (begin + SWITCH_PULSE, high),
                  (begin + SWITCH_PULSE + 20e-12, low)]
        return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)

    stop = SWITCH_DOWN + SWITCH_PULSE + 1e-9
    control = [OPTRAN]
    for index, point in enumerate(SWITCH_POINTS):
        control += [f"alter vc dc={point}", f"tran 1p {stop:.5g} 0 5p",
                    "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
                    f"wrdata {folder}/switch_{index}.txt i(vc) v(up) v(dn)"]
    deck = folder / "switch.sp"
    deck.write_text(f"""* pump switch turn-on
.include {os.environ['SIGNOFF_HEADER']}
.include {netlist}
.include {finfet.level('charge_pump')}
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
Xp up upb dn dnb vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump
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


def parse_static(balanced_text, held_text):
    balanced = {}
    for line in balanced_text.splitlines():
        words = line.split()
        if words[:1] == ["balanced"] and len(words) == 6:
            balanced[(int(words[1]), round(float(words[2]), 3))] = [float(word) for word in words[3:]]
    held = {}
    for line in held_text.splitlines():
        words = line.split()
        if words[:1] == ["held"] and len(words) == 5:
            held[(int(words[1]), round(float(words[2]), 3))] = [float(word) for word in words[3:]]
    reached = re.findall(r"^tstop_reached\s*=\s*(\S+)", balanced_text, re.M)
    if len(reached) != len(CODES):
        raise ngspice.SimulationError(f"{len(reached)} of {len(CODES)} balancing transients finished")
    expected = {(code, round(point, 3)) for code in CODES for point in POINTS}
    if set(balanced) != expected or set(held) != expected:
        raise ngspice.SimulationError("a run gave fewer static points than it should")
    rows = []
    for code, point in sorted(expected):
        up, offset, vgp = balanced[(code, point)]
        down, open_up = held[(code, point)]
        rows.append((code, "closed", point, up, down, offset, vgp))
        rows.append((code, "open", point, open_up, down, 0.0, 0.0))
    return rows


def run_static(folder, tag, text, vdd, open_vgp):
    netlist = folder / f"netlist_{tag}.spice"
    netlist.write_text(text)
    first, second, stop = static_decks(folder, tag, netlist, vdd, open_vgp)
    return parse_static(ngspice.run(first, stop=stop), ngspice.run(second))


def run_pulsed(folder, tag, vdd, currents):
    netlist = folder / f"netlist_{tag}.spice"
    deck, stop = pulsed_deck(folder, tag, netlist, vdd)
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
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # the mismatch-free pump sets the open-loop vgp at 0.35 V for each code
    nominal = run_static(folder, "nominal", netlist, vdd, {})
    open_vgp = {code: vgp for code, loop, point, _, _, _, vgp in nominal if loop == "closed" and point == START}

    results = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        switch = pool.submit(run_switch, folder, vdd)
        jobs = {seed: pool.submit(run_static, folder, f"seed{seed}", mismatch.apply(netlist, seed), vdd, open_vgp)
                for seed in SEEDS}
        for seed, job in jobs.items():
            results[seed] = job.result()
        pulsed = {}
        for seed in PULSED_SEEDS:
            currents = {round(point, 3): (iup + idn) / 2 for code, loop, point, iup, idn, _, _ in results[seed]
                        if code == 15 and loop == "closed"}
            pulsed[seed] = pool.submit(run_pulsed, folder, f"seed{seed}", vdd, currents)
        pulsed = {seed: job.result() for seed, job in pulsed.items()}

    # (Iup - Idn) / Icp, Icp the mean of the two
    table = {}
    offsets = []
    for seed, rows in results.items():
        for code, loop, point, iup, idn, offset, _ in rows:
            table.setdefault((code, loop), {}).setdefault(point, []).append((iup - idn) / ((iup + idn) / 2))
            if loop == "closed":
                offsets.append(abs(offset))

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

    static_same = {}
    for seed in PULSED_SEEDS:
        for code, loop, point, iup, idn, _, _ in results[seed]:
            if code == 15 and loop == "closed":
                static_same[(seed, round(point, 3))] = (iup - idn) / ((iup + idn) / 2) * 100
    pulsed_worst = max(abs(value) for figures in pulsed.values() for value in figures.values())
    agreement = max(abs(value - static_same[(seed, round(point, 3))])
                    for seed, figures in pulsed.items() for point, value in figures.items())

    with open(folder / "pump_detail.txt", "w") as stream:
        for key, value in sorted(worst.items()):
            stream.write(f"code {key[0]} {key[1]}: {value:.3f} %\n")
        for seed, figures in pulsed.items():
            for point, value in figures.items():
                stream.write(f"pulsed seed {seed} vctrl {point}: {value:.3f} %, static "
                             f"{static_same[(seed, round(point, 3))]:.3f} %\n")
        for code, loop, point, iup, idn, offset, vgp in nominal:
            stream.write(f"nominal {code} {loop} {point}: iup {iup:.4e} idn {idn:.4e} offset {offset:.4e} vgp {vgp:.4f}\n")

    print(f"mismatch_3sigma_pct = {max(v for k, v in worst.items() if k[1] == 'closed'):.4f}")
    print(f"mismatch_open_3sigma_pct = {max(v for k, v in worst.items() if k[1] == 'open'):.4f}")
    print(f"dummy_offset_mv = {max(offsets) * 1e3:.4f}")
    print(f"pulsed_mismatch_pct = {pulsed_worst:.4f}")
    print(f"pulsed_vs_static_pct = {agreement:.4f}")
    switch_on, switch_never = switch.result()
    print(f"switch_on_ps = {switch_on * 1e12:.2f}")
    print(f"switch_never_on = {switch_never}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        ngspice.fail(str(error))

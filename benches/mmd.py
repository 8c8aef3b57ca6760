"""mmd bench: count every ratio from 8 to 16 at 1.1 times the fastest band of this corner."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, measure, measure_div, ngspice  # noqa: E402

MARGIN = 1.1
RATIOS = range(8, 17)
SETTLE_PERIODS = 1          # output period left out while the cells leave their power-up state
CHECKED_PERIODS = 5
MAX_STEP = 2.5e-12
# The first clock edge sits off the round times, where ngspice can stall on a source breakpoint.


def fastest_band_hz(folder, header, netlist, vdd):
    from diglane import ring
    return ring.frequencies(folder, header, netlist, 0, [0.5], vdd)[0][1]


def deck_text(header, netlist, ratio, fin_hz, vdd, stop):
    bits = [(ratio >> bit) & 1 for bit in range(4, -1, -1)]
    period = 1 / fin_hz
    lines = [
        f"* mmd count, N = {ratio}, fin = {fin_hz / 1e9:.3f} GHz",
        f".include {header}",
        f".include {netlist}",
        f".include {finfet.level('mmd')}",
        "",
        ".subckt driver a y vdd vss",
        finfet.line("n", "y", "a", "vss", "vss", "nmos_lvt", 2),
        finfet.line("p", "y", "a", "vdd", "vdd", "pmos_lvt", 2),
        ".ends driver",
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd}",
        f"Vmmd vdd_mmd 0 {vdd}",
        "",
        "* CLOCK FROM A SMALL INVERTER",
        f"Vclk clk_in 0 PULSE({vdd} 0 {period / 4 + 1.37e-12:.4g} {period / 8:.4g} {period / 8:.4g} {period * 3 / 8:.4g} {period:.6g})",
        "Xclk clk_in fin vdd 0 driver",
        "",
        "* RATIO AND ENABLE",
        "Ven en_in 0 0",
        "Xen en_in en vdd 0 driver",
    ]
    for name, bit in zip(["r4", "r3", "r2", "r1", "r0"], bits):
        lines += [f"V{name} {name}_in 0 {0 if bit else vdd}", f"X{name} {name}_in {name} vdd 0 driver"]
    lines += [
        "",
        "* DIVIDER AND ITS LOAD",
        "Xmmd fin r4 r3 r2 r1 r0 en fdiv vdd_mmd 0 mmd",
        "Xload fdiv fdiv_load vdd 0 driver",
    ]
    local = ["fin", "en", "r4", "r3", "r2", "r1", "r0", "fdiv", "fdiv_load"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wirefac}}" for net in local]
    lines += [
        "",
        ".options method=trap",
        f".tran 1p {stop:.4g} 0 {MAX_STEP:.3g}",
        ".control",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata mmd.dat v(fin) v(fdiv) i(Vmmd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ratio(folder, header, netlist, ratio, fin_hz, vdd, periods):
    folder.mkdir(parents=True, exist_ok=True)
    stop = float(f"{(periods * ratio + 3) / fin_hz:.4g}")
    deck = folder / "mmd.sp"
    deck.write_text(deck_text(header, netlist, ratio, fin_hz, vdd, stop))
    ngspice.run(deck, stop=stop)
    return ngspice.read_wrdata(folder / "mmd.dat", 3)


def count_ratio(folder, header, netlist, ratio, fin_hz, vdd):
    time, (fin, fdiv, _) = run_ratio(folder, header, netlist, ratio, fin_hz, vdd, SETTLE_PERIODS + CHECKED_PERIODS + 1)
    inputs = measure.crossings(time, fin, vdd / 2)
    outputs = measure.crossings(time, fdiv, vdd / 2)
    if len(outputs) < SETTLE_PERIODS + 2:
        # a divider that stops gives too few output edges, and each missing period is a miscount
        return CHECKED_PERIODS
    errors = measure_div.count_errors(inputs, outputs, ratio, skip=SETTLE_PERIODS)
    checked = len(measure_div.input_counts(inputs, outputs)) - SETTLE_PERIODS
    return errors + max(0, CHECKED_PERIODS - checked)


def power_mw(folder, header, netlist, fin_hz, vdd, ratio=16):
    time, (_, _, current) = run_ratio(folder, header, netlist, ratio, fin_hz, vdd, 6)
    window = time >= 2 * ratio / fin_hz
    average = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return average * vdd * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin-ghz", type=float, help="drive this frequency instead of measuring the ring")
    parser.add_argument("--power-ghz", type=float, help="print the divider's power at this input frequency alone")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        if arguments.power_ghz:
            print(f"mmd_power_mw = {power_mw(folder / 'power', header, netlist, arguments.power_ghz * 1e9, vdd):.4g}")
            return
        if arguments.fin_ghz:
            fastest, fin_hz = None, arguments.fin_ghz * 1e9
        else:
            fastest = fastest_band_hz(folder / "ring", header, netlist, vdd)
            fin_hz = MARGIN * fastest

        errors = [count_ratio(folder / f"n{ratio}", header, netlist, ratio, fin_hz, vdd) for ratio in RATIOS]
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

    with open(folder / "counts.txt", "w") as log:
        for ratio, count in zip(RATIOS, errors):
            log.write(f"N {ratio}: {count} wrong of {CHECKED_PERIODS}\n")
    print(f"count_errors = {sum(errors)}")
    print(f"fin_ghz = {fin_hz / 1e9:.4g}")
    if fastest is not None:
        print(f"fastest_band_ghz = {fastest / 1e9:.4g}")


if __name__ == "__main__":
    main()

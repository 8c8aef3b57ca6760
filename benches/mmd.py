"""mmd bench: count every ratio from 8 to 16 at 1.1 times the fastest band, and 8 and 16 at the slowest band and at
the 5.0 GHz lock point, two output periods each after the count from the en edge."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, measure, measure_div, ngspice, rtl  # noqa: E402

MARGIN = 1.1
FAST_RATIOS = range(8, 17)
SLOW_RATIOS = (8, 16)
LOCK_RATIOS = (8, 16)
LOCK_HZ = 5.0e9             # the top of the output range, where every ratio's cells run at their own rates
FIRST_COUNT = 8             # input edges from the en edge to the first fdiv edge, from the reset state, at every N
CHECKED_PERIODS = 2         # after the count from the en edge; a dynamic node that loses its state in a slow
                            # cell shows only from the second period on
EN_DELAY = 0.25e-9          # from the start at 0 V to the en edge, for the resets to settle; a whole number of
                            # fin periods, so en rises in a low half of fin
EDGE = 30e-12
STEPS_PER_PERIOD = 40
FAST_STEP = 2.5e-12
SLOW_STEP = 4e-12           # the longest maximum step; 5 ps stopped on the clock driver at ff and 2.1 GHz with "timestep too small"


def runs(fastest_hz, slowest_hz):
    """(name, ratio, fin_hz) of every count run."""
    fast = [(f"fast_n{ratio}", ratio, MARGIN * fastest_hz) for ratio in FAST_RATIOS]
    slow = [(f"slow_n{ratio}", ratio, slowest_hz) for ratio in SLOW_RATIOS]
    lock = [(f"lock_n{ratio}", ratio, LOCK_HZ) for ratio in LOCK_RATIOS]
    return fast + slow + lock


def timing(ratio, fin_hz):
    """(en edge, stop time, maximum step) of one run, rounded as the deck writes them."""
    period = 1 / fin_hz
    en_edge = float(f"{np.ceil(EN_DELAY * fin_hz - 1e-6) * period:.4g}")
    stop = float(f"{en_edge + (FIRST_COUNT + CHECKED_PERIODS * ratio + 0.7) * period:.4g}")
    return en_edge, stop, min(max(period / STEPS_PER_PERIOD, FAST_STEP), SLOW_STEP)


def pfd_enable(name):
    """cp_en at the PFD as the logic drives it: in the band search for the fast and slow counts, and in lock at
    5.0 GHz."""
    return rtl.levels()["locked" if name.startswith("lock") else "search"].cp_en


def deck_text(header, netlist, ratio, fin_hz, vdd, cp_en):
    bits = [(ratio >> bit) & 1 for bit in range(4, -1, -1)]
    period = 1 / fin_hz
    en_edge, stop, step = timing(ratio, fin_hz)
    reference = en_edge + (FIRST_COUNT - 0.25) * period
    lines = [
        f"* mmd count, N = {ratio}, fin = {fin_hz / 1e9:.3f} GHz",
        f".include {header}",
        f".include {netlist}",
        f".include {finfet.level('mmd')}",
        "",
        "* The ring node reaches fin through a tap and the spine's divider output, both 2-fin rvt inverters.",
        ".subckt driver a y vdd vss",
        finfet.line("n", "y", "a", "vss", "vss", "nmos_rvt", 2),
        finfet.line("p", "y", "a", "vdd", "vdd", "pmos_rvt", 2),
        ".ends driver",
        "",
        ".subckt switch_load a vdd vss",
        finfet.line("n", "vss", "a", "vss", "vss", "nmos_lvt", 8),
        finfet.line("p", "vdd", "a", "vdd", "vdd", "pmos_lvt", 8),
        ".ends switch_load",
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd}",
        f"Vmmd vdd_mmd 0 {vdd}",
        "",
        "* CLOCK, ENABLE AND RATIO",
        "* B-sources without breakpoints behind 200 ohms, as in the loop benches",
        f"Bclk clk_source 0 v={{{vdd}*0.5*(1-tanh(20*cos(2*pi*{fin_hz:.6e}*time)))}}",
        "Rclk clk_source clk_in 200",
        "Xtap clk_in tap vdd 0 driver",
        "Xclk tap fin vdd 0 driver",
        f"Ben en_source 0 v={{{vdd}*0.5*(1-tanh((time-{en_edge:.4e})/{EDGE / 4:.3e}))}}",
        "Ren en_source en_in 200",
        "Xen en_in en vdd 0 driver",
    ]
    lines += ["Vhigh high_in 0 0", "Xhigh high_in high vdd 0 driver", f"Vlow low_in 0 {vdd}", "Xlow low_in low vdd 0 driver"]
    lines += [
        "",
        "* DIVIDER AND THE PFD AS ITS LOAD",
        "Xmmd fin " + " ".join("high" if bit else "low" for bit in bits) + " en fdiv vdd_mmd 0 mmd",
        f"Bref ref_source 0 v={{{vdd}*0.5*(1-tanh(20*cos(2*pi*{fin_hz / ratio:.6e}*(time-{reference:.4e})))))}}",
        "Rref ref_source ref_in 200",
        "Xref ref_in ref vdd 0 driver",
        f"Vcp_en cp_en 0 {vdd if cp_en else 0}",
        "Xpfd ref fdiv cp_en up upb dn dnb vdd 0 pfd",
    ]
    lines += [f"Xload_{net} {net} vdd 0 switch_load" for net in ["up", "upb", "dn", "dnb"]]
    local = ["clk_in", "tap", "fin", "en_in", "en", "high", "low", "fdiv", "ref_in", "ref", "up", "upb", "dn", "dnb"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wirefac}}" for net in local]
    lines += [
        "",
        "* Every node starts at 0 V: the pfd keeps its state on dynamic nodes, and an operating point of it can fail.",
        ".options method=trap reltol=3e-3 rshunt=1e12",
        f".tran 1p {stop:.4g} 0 {step:.3g} uic",
        ".control",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata mmd.dat v(fin) v(fdiv) v(en) i(Vmmd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, ratio, fin_hz, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "mmd.sp"
    deck.write_text(deck_text(header, netlist, ratio, fin_hz, vdd, pfd_enable(folder.name)))
    ngspice.run(deck, stop=timing(ratio, fin_hz)[1])
    return ngspice.read_wrdata(folder / "mmd.dat", 4)


def count_run(folder, header, netlist, ratio, fin_hz, vdd):
    """(wrong or missing periods, counts) of one run, the first count taken from the en edge."""
    time, (fin, fdiv, en, _) = simulate(folder, header, netlist, ratio, fin_hz, vdd)
    level = vdd / 2
    en_edges = measure.crossings(time, en, level)
    if len(en_edges) != 1:
        raise measure.MeasureError(f"{folder}: {len(en_edges)} en edges, not one")
    return measure_div.count_errors_from(en_edges[0], measure.crossings(time, fin, level),
                                         measure.crossings(time, fdiv, level), ratio, FIRST_COUNT,
                                         CHECKED_PERIODS)


def power_mw(folder, header, netlist, fin_hz, vdd, ratio=16):
    time, (_, _, _, current) = simulate(folder, header, netlist, ratio, fin_hz, vdd)
    window = time >= timing(ratio, fin_hz)[0] + FIRST_COUNT / fin_hz
    average = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return average * vdd * 1e3


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fin-ghz", type=float, nargs=2, metavar=("FAST", "SLOW"),
                        help="drive these frequencies instead of measuring the ring")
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
            fastest, slowest = arguments.fin_ghz[0] * 1e9 / MARGIN, arguments.fin_ghz[1] * 1e9
        else:
            from diglane import ring
            fastest = ring.frequencies(folder / "ring_fast", header, netlist, 0, [0.5], vdd)[0][1]
            slowest = ring.frequencies(folder / "ring_slow", header, netlist, 31, [0.2], vdd)[0][1]
        ring_cpu = cpu_seconds()
        results = []
        for name, ratio, fin_hz in runs(fastest, slowest):
            start = cpu_seconds()
            errors, counts = count_run(folder / name, header, netlist, ratio, fin_hz, vdd)
            results.append((name, ratio, fin_hz, errors, counts, cpu_seconds() - start))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

    with open(folder / "counts.txt", "w") as log:
        for name, ratio, fin_hz, errors, counts, cpu in results:
            log.write(f"{name} at {fin_hz / 1e9:.4g} GHz: {errors} wrong, counts {[int(c) for c in counts]}, "
                      f"{cpu:.1f} s CPU\n")
    print(f"count_errors = {sum(result[3] for result in results)}")
    print(f"fin_fast_ghz = {MARGIN * fastest / 1e9:.4g}")
    print(f"fin_slow_ghz = {slowest / 1e9:.4g}")
    print(f"ngspice CPU {cpu_seconds():.0f} s, ring runs {ring_cpu:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

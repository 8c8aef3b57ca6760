"""lockdet bench: pfd and lock_det at 312.5 MHz with fb offset from ref, flags checked cycle by cycle."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, measure, measure_div, ngspice  # noqa: E402

PERIOD = 3.2e-9
FB_WIDTH = 200e-12          # divider output pulse, one ring period at 5 GHz
START = 0.8137e-9           # first ref edge, off the round times where breakpoints collide
CYCLES = 3
SKIPPED = 1                 # cycle left out at the start
GUARD = 150e-12             # phase_ok is read this long before and after each rising ref edge
OK_OFFSETS = [0, 20e-12, -20e-12]
BAD_OFFSETS = [60e-12, -60e-12, 100e-12, -100e-12]
STEPS = 4
MAX_STEP = 2e-12


def deck_text(header, netlist, offset, vdd, stop):
    edge = 20e-12
    lines = [
        f"* pfd and lock detector, fb offset {offset * 1e12:.1f} ps",
        f".include {header}",
        f".include {netlist}",
        "",
        ".subckt driver a y vdd vss",
        finfet.line("n", "y", "a", "vss", "vss", "nmos_lvt", 2),
        finfet.line("p", "y", "a", "vdd", "vdd", "pmos_lvt", 2),
        ".ends driver",
        "",
        "* Gate load of one pump steering switch pair on each pfd output, about 1.5 fF",
        ".subckt switch_load a vdd vss",
        finfet.line("n", "vss", "a", "vss", "vss", "nmos_lvt", 8),
        finfet.line("p", "vdd", "a", "vdd", "vdd", "pmos_lvt", 8),
        ".ends switch_load",
        "",
        "* SUPPLIES",
        f"Vdd vdd 0 {vdd}",
        "",
        "* REF AND FB FROM INVERTERS",
        f"Vref ref_in 0 PULSE({vdd} 0 {START:.6g} {edge} {edge} {PERIOD / 2 - edge:.6g} {PERIOD:.6g})",
        "Xref ref_in ref vdd 0 driver",
        f"Vfb fb_in 0 PULSE({vdd} 0 {START + offset:.6g} {edge} {edge} {FB_WIDTH - edge:.6g} {PERIOD:.6g})",
        "Xfb fb_in fb vdd 0 driver",
        "",
        "* DETECTOR, FLAG AND LOADS",
        "Xpfd ref fb up upb dn dnb vdd 0 pfd",
        "Xlock up dn ref phase_ok vdd 0 lock_det",
        "Xl1 up vdd 0 switch_load",
        "Xl2 upb vdd 0 switch_load",
        "Xl3 dn vdd 0 switch_load",
        "Xl4 dnb vdd 0 switch_load",
        "Xlogic phase_ok phase_ok_load vdd 0 driver",
    ]
    local = ["ref", "fb", "up", "upb", "dn", "dnb", "phase_ok", "phase_ok_load"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wirefac}}" for net in local]
    lines += [
        "",
        ".options method=trap reltol=3e-3 rshunt=1e12",
        f".tran 1p {stop:.4g} 0 {MAX_STEP:.3g}",
        ".control",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata lockdet.dat v(ref) v(fb) v(up) v(dn) v(phase_ok) v(upb) v(dnb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, offset, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    stop = float(f"{START + CYCLES * PERIOD + 0.6e-9:.4g}")
    deck = folder / "lockdet.sp"
    deck.write_text(deck_text(header, netlist, offset, vdd, stop))
    ngspice.run(deck, stop=stop)
    return ngspice.read_wrdata(folder / "lockdet.dat", 7)


def flags(folder, header, netlist, offset, vdd):
    """phase_ok read around the rising ref edges that close each checked cycle: [(before, after)]."""
    time, (ref, _, _, _, phase_ok, _, _) = simulate(folder, header, netlist, offset, vdd)
    edges = measure.crossings(time, ref, vdd / 2)
    if len(edges) < CYCLES + 1:
        raise measure.MeasureError(f"only {len(edges)} ref edges")
    closing = edges[SKIPPED + 1:CYCLES + 1]
    before = measure_div.sampled_levels(time, phase_ok, vdd / 2, closing - GUARD)
    after = measure_div.sampled_levels(time, phase_ok, vdd / 2, closing + GUARD)
    return list(zip(before, after))


def pfd_figures(folder, vdd):
    """Reset pulse width (the shorter of up and dn) and the delays from ref to up and fb to dn, at zero offset."""
    time, (ref, fb, up, dn, _, upb, dnb) = ngspice.read_wrdata(folder / "lockdet.dat", 7)
    level = vdd / 2
    up_rise, dn_rise = measure.crossings(time, up, level), measure.crossings(time, dn, level)
    widths = np.minimum(measure_div.pulse_widths(up_rise, measure.crossings(time, up, level, rising=False)),
                        measure_div.pulse_widths(dn_rise, measure.crossings(time, dn, level, rising=False)))
    ref_rise, fb_rise = measure.crossings(time, ref, level), measure.crossings(time, fb, level)
    upb_fall = measure.crossings(time, upb, level, rising=False)
    count = min(len(ref_rise), len(up_rise), len(fb_rise), len(dn_rise), len(upb_fall))
    return {
        "reset_pulse_ps": np.median(widths) * 1e12,
        "ref_to_up_ps": np.median(up_rise[:count] - ref_rise[:count]) * 1e12,
        "fb_to_dn_ps": np.median(dn_rise[:count] - fb_rise[:count]) * 1e12,
        "up_to_upb_skew_ps": np.median(upb_fall[:count] - up_rise[:count]) * 1e12,
    }


def all_ok(cycles):
    return all(before and after for before, after in cycles)


def threshold(folder, header, netlist, sign, vdd, known):
    def is_ok(magnitude):
        if sign * magnitude in known:
            return all_ok(known[sign * magnitude])
        return all_ok(flags(folder / f"{magnitude * 1e12:.2f}", header, netlist, sign * magnitude, vdd))
    return measure_div.threshold_by_bisection(is_ok, 20e-12, 60e-12, STEPS)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    offsets = OK_OFFSETS + BAD_OFFSETS
    try:
        results = [flags(folder / f"offset{offset * 1e12:+.0f}", header, netlist, offset, vdd) for offset in offsets]
        wrong = 0
        for offset, cycles in zip(offsets, results):
            wanted = offset in OK_OFFSETS
            wrong += sum(1 for before, after in cycles if before != wanted or after != wanted)
        figures = pfd_figures(folder / "offset+0", vdd)
        known = dict(zip(offsets, results))
        lead, lag = [threshold(folder / f"bisect{sign:+d}", header, netlist, sign, vdd, known) for sign in (-1, 1)]
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

    with open(folder / "pfd.txt", "w") as log:
        for offset, cycles in zip(offsets, results):
            log.write(f"offset {offset * 1e12:+.0f} ps: phase_ok {[(int(b), int(a)) for b, a in cycles]}\n")
        for name, value in figures.items():
            log.write(f"{name} {value:.1f}\n")
    print(f"wrong_flags = {wrong}")
    print(f"threshold_lead_ps = {lead * 1e12:.1f}")
    print(f"threshold_lag_ps = {lag * 1e12:.1f}")


if __name__ == "__main__":
    main()

"""pfd and lock_det at 312.5 MHz with one fb offset a reference cycle, and lock_det's thresholds from it."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diglane import finfet, measure, measure_div, ngspice, rtl, shared

PERIOD = 3.2e-9
FB_WIDTH = 200e-12          # divider output pulse, one ring period at 5 GHz
CLEAR_EDGE = 0.4e-9         # first falling ref edge, which clears the flag node after the start from 0 V
FIRST_EDGE = 1.0e-9         # first rising ref edge with an fb pulse
EDGE = 20e-12
GUARD = 300e-12             # phase_ok is read this long after a sample and this long before the next
OK_OFFSETS = [0, 20e-12, -20e-12]
BAD_OFFSETS = [60e-12, -60e-12, 100e-12, -100e-12]
STEPS = 4
BRACKET = (20e-12, 60e-12)   # each threshold lies between these, as OK_OFFSETS and BAD_OFFSETS hold
MAX_STEP = 2e-12


def rising_edges(offsets):
    """Rising ref edges of the checked cycles, and the one after them."""
    return FIRST_EDGE + PERIOD * np.arange(len(offsets) + 1)


def reading_instants(offsets):
    """[(just after the sample, just before the next sample)] of each cycle; the flop samples on the falling ref edge."""
    samples = rising_edges(offsets) + PERIOD / 2
    return list(zip(samples[:-1] + GUARD, samples[1:] - GUARD))


def inverted_pulses(name, node, vdd, pulses):
    """A B-source, low during each (rise, fall) and high between, of tanh edges without breakpoints."""
    tau = EDGE / 4
    terms = " + ".join(f"tanh((time-{rise:.5e})/{tau:.2e})-tanh((time-{fall:.5e})/{tau:.2e})" for rise, fall in pulses)
    return f"B{name} {node} 0 v={{{vdd}*(1-0.5*({terms}))}}"


def deck_text(header, netlist, offsets, vdd):
    rises = rising_edges(offsets)
    stop = float(f"{rises[-1] + PERIOD / 2:.4g}")
    ref = [(-PERIOD, CLEAR_EDGE)] + [(rise, rise + PERIOD / 2) for rise in rises]
    fb = [(rise + offset, rise + offset + FB_WIDTH) for rise, offset in zip(rises, offsets)]
    lines = [
        "* pfd and lock detector, fb offsets " + " ".join(f"{offset * 1e12:+.1f}" for offset in offsets) + " ps",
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
        inverted_pulses("ref", "ref_in", vdd, ref),
        "Xref ref_in ref vdd 0 driver",
        inverted_pulses("fb", "fb_in", vdd, fb),
        "Xfb fb_in fb vdd 0 driver",
        "",
        "* DETECTOR, FLAG AND LOADS",
        "* cp_en as the logic drives it while the lock monitor runs, with the loop closed",
        f"Vcp_en cp_en 0 {vdd if rtl.levels()['locked'].cp_en else 0}",
        "Xpfd ref fb cp_en up upb dn dnb vdd 0 pfd",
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
        "* Every node starts at 0 V: the pfd holds its state on dynamic nodes, so its operating point is not unique.",
        ".options method=trap reltol=3e-3 rshunt=1e12",
        f".tran 1p {stop:.4g} 0 {MAX_STEP:.3g} uic",
        ".control",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata lockdet.dat v(ref) v(fb) v(up) v(dn) v(phase_ok) v(upb) v(dnb)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def simulate(folder, header, netlist, offsets, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = deck_text(header, netlist, offsets, vdd)
    deck = folder / "lockdet.sp"
    deck.write_text(text)
    ngspice.run(deck, stop=stop)
    return ngspice.read_wrdata(folder / "lockdet.dat", 7)


def readings(time, ref, phase_ok, vdd, offsets):
    """phase_ok of each cycle: [(after its sample, before the next sample)], once the ref edges are where they were set."""
    edges = measure.crossings(time, ref, vdd / 2)
    edges = edges[edges > CLEAR_EDGE]       # the ref driver rises from 0 V at the start
    wanted = rising_edges(offsets)
    if len(edges) != len(wanted) or np.any(np.abs(edges - wanted) > PERIOD / 4):
        raise measure.MeasureError(f"{len(edges)} rising ref edges where {len(wanted)} were set")
    after, before = zip(*reading_instants(offsets))
    return list(zip(measure_div.sampled_levels(time, phase_ok, vdd / 2, after),
                    measure_div.sampled_levels(time, phase_ok, vdd / 2, before)))


def flags(folder, header, netlist, offsets, vdd):
    time, (ref, _, _, _, phase_ok, _, _) = simulate(folder, header, netlist, offsets, vdd)
    return readings(time, ref, phase_ok, vdd, offsets)


def pfd_figures(folder, vdd, cycle):
    """Reset pulse width (the shorter of up and dn) and the delays from ref to up and fb to dn, in one cycle."""
    time, (ref, fb, up, dn, _, upb, _) = ngspice.read_wrdata(folder / "lockdet.dat", 7)
    level = vdd / 2
    start = FIRST_EDGE + cycle * PERIOD - PERIOD / 4

    def first(wave, rising=True):
        edges = measure.crossings(time, wave, level, rising)
        edges = edges[(edges > start) & (edges < start + PERIOD / 2)]
        if len(edges) == 0:
            raise measure.MeasureError(f"no edge in the cycle at {start * 1e9:.2f} ns")
        return edges[0]

    up_rise, dn_rise = first(up), first(dn)
    return {
        "reset_pulse_ps": min(first(up, False) - up_rise, first(dn, False) - dn_rise) * 1e12,
        "ref_to_up_ps": (up_rise - first(ref)) * 1e12,
        "fb_to_dn_ps": (dn_rise - first(fb)) * 1e12,
        "up_to_upb_skew_ps": (first(upb, False) - up_rise) * 1e12,
    }


# THRESHOLDS
@dataclass(frozen=True)
class Thresholds:
    offsets: list           # fb offsets of the run of every offset, s
    readings: list          # phase_ok of each of those cycles, (after its sample, before the next)
    wrong: int              # cycles of that run whose flag is other than wanted
    lead: float             # s
    lag: float              # s


def thresholds(folder, header, netlist, vdd):
    """One run of every offset, then both signs bisected together between BRACKET's ends, one cycle each in a
    run. The flags are not judged here: a run whose wrong count is not zero has no bracket to bisect."""
    folder = Path(folder)
    offsets = OK_OFFSETS + BAD_OFFSETS
    results = flags(folder / "offsets", header, netlist, offsets, vdd)
    wrong = measure_div.wrong_flags(offsets, results, OK_OFFSETS)

    def is_ok(lead, lag):
        found = flags(folder / f"bisect{lead * 1e12:.2f}_{lag * 1e12:.2f}", header, netlist, [-lead, lag], vdd)
        return [all(reading) for reading in found]

    lead, lag = measure_div.paired_bisection(is_ok, *BRACKET, STEPS)
    return Thresholds(offsets, results, wrong, lead, lag)


def bracketed(found):
    """The thresholds of a run whose flags all came out as wanted, so that each lies inside BRACKET."""
    if found.wrong:
        raise measure.MeasureError(f"lock_det flagged {found.wrong} of {len(found.offsets)} cycles wrongly at "
                                   f"{', '.join(f'{offset * 1e12:+.0f}' for offset in found.offsets)} ps, so its "
                                   f"thresholds do not lie between {BRACKET[0] * 1e12:.0f} and "
                                   f"{BRACKET[1] * 1e12:.0f} ps")
    return found.lead, found.lag


# ONE RUN A CORNER
# The lockdet, model, settle and lock benches of one sign-off run each need the thresholds at their corner, so they
# share one run of them (diglane/shared.py). A bench whose header or detector netlist differs runs its own.
SHARED_CELLS = ("pfd", "lock_det")


def encode(found):
    return {"offsets": [float(offset) for offset in found.offsets],
            "readings": [[bool(value) for value in pair] for pair in found.readings],
            "wrong": int(found.wrong), "lead": float(found.lead), "lag": float(found.lag)}


def decode(data):
    return Thresholds([float(offset) for offset in data["offsets"]],
                      [tuple(bool(value) for value in pair) for pair in data["readings"]],
                      int(data["wrong"]), float(data["lead"]), float(data["lag"]))


def shared_thresholds(header, netlist, vdd, root=None):
    """(Thresholds, the folder of its runs), run once for every bench of a sign-off run with this header and
    detector."""
    digest = shared.key(header, netlist, SHARED_CELLS, deck_text("header", "netlist", OK_OFFSETS + BAD_OFFSETS, vdd)[0])
    return shared.once("lockdet", digest, lambda folder: thresholds(folder, header, netlist, vdd), encode, decode, root)

"""Ring oscillator run shared by the benches: the vco, its taps and their loads, started from the en edge."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diglane import finfet, ngspice
from diglane.measure_osc import differential_frequency

OPTIONS = "reltol=3e-3 xmu=0.45"
EN_EDGE = 20e-12


@dataclass(frozen=True)
class Timing:
    start: float    # en edge to the first level
    settle: float   # left out at the head of each level
    dwell: float    # time at each level
    step: float     # maximum time step


def default_timing(band):
    """Timing for a band at every corner and vctrl: its period at ss and 0.2 V, the slowest, with a quarter more.
    The ring ran 4.54 GHz in band 0 and 0.82 GHz in band 31 there (osc bench), and the period follows the code."""
    return timing_for_period(1.25 * (0.220e-9 + (1.217e-9 - 0.220e-9) * band / 31))


def timing_for_period(period):
    """Timing sized from a period known to within 10%: half a period to start, three quarters of one to settle at
    each level and 1.65 to measure, which holds a whole period of crossings even at a period 10% longer, at 80 steps
    a period but never coarser than 5 ps, above which the enable input stopped a run at ff with "timestep too small"."""
    period = float(period)
    if not 20e-12 < period < 5e-9:
        raise ValueError(f"no timing for a period of {period:g} s")
    step = min(max(period / 80, 2.5e-12), 5e-12)
    return Timing(start=round(0.1e-9 + 0.5 * period, 11), settle=round(0.75 * period, 11),
                  dwell=round(2.4 * period, 11), step=round(step, 14))


def sized_timing(band, period):
    """The band's default timing with its waits sized from period where that makes them shorter. The step stays
    the default one, so a count gives the frequency that the default timing would."""
    default = default_timing(band)
    if period is None:
        return default
    short = timing_for_period(period)
    if short.dwell >= default.dwell:
        return default
    return Timing(short.start, short.settle, short.dwell, default.step)


def tap_cell(netlist_text, gates=("in",), name="spine_tap"):
    """The spine_buf subcircuit cut down to the devices whose gate is on one of the nets in gates, under a new
    name, with the ports that it still uses; (text, ports)."""
    lines = netlist_text.split("\n")
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s+spine_buf\s", line, re.I)), None)
    if start is None:
        raise ValueError("the netlist holds no spine_buf")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("spine_buf has no .ends")

    ports = lines[start].split()[2:]
    kept, nets = [], set()
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "Nn":
            if len(words) < 5:
                raise ValueError(f"unreadable device line in spine_buf: {line}")
            if words[2] in gates:
                kept.append(line)
                nets.update(words[1:5])
    if not any(line.split()[2] == "in" for line in kept):
        raise ValueError("spine_buf has no device gated by its input")
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "Cc" and words[1] in nets:
            kept.append(line)

    used = [port for port in ports if port in nets or port in ("vdd", "vss")]
    text = "\n".join([f".subckt {name} {' '.join(used)}"] + kept + [f".ends {name}"])
    return text + "\n", used


def deck_text(header, netlist, band, levels, vdd, timing=None, taps="tap", from_disabled=False):
    """A deck of the ring in one band over the vctrl levels. taps = "spine" loads every ring node with its
    spine buffer and lane load; "tap" keeps only what loads the ring node and the tap. Every tap's divider
    clock drives a copy of the divider's input gate. The run starts at 0 V with uic, or with
    from_disabled from the operating point with en low."""
    if taps not in ("spine", "tap", "tapload"):
        raise ValueError(f"no tap load named {taps}")
    timing = timing or default_timing(band)
    bits = [(band >> bit) & 1 for bit in range(4, -1, -1)]
    stop = round(timing.start + timing.dwell * len(levels), 11)

    # vctrl steps from a resistive source, each edge 20 ps long
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        edge = timing.start + timing.dwell * index
        points += [(edge - 20e-12, levels[index - 1]), (edge, level)]
    pwl = " ".join(f"{time:.5g} {value:.4g}" for time, value in points)

    lines = [
        f"* ring run, band {band}",
        f".include {header}",
        f".include {netlist}",
        f".include {finfet.level('vco')}",
        f".include {finfet.level('spine')}",
    ]
    if taps == "spine":
        lines.append(f".include {finfet.level('lane_caps')}")
    elif taps in ("tap", "tapload"):
        cell, ports = tap_cell(Path(netlist).read_text(), ("in",) if taps == "tap" else ("in", "tap"))
        if ports != (["in", "vdd", "vss"] if taps == "tap" else ["in", "div", "vdd", "vss"]):
            raise ValueError(f"the cut-down tap has ports {ports}")
        lines.append(cell)
    lines += [
        "",
        ".subckt driver a y vdd vss",
        finfet.line("n", "y", "a", "vss", "vss", "nmos_rvt", 2),
        finfet.line("p", "y", "a", "vdd", "vdd", "pmos_rvt", 2),
        ".ends driver",
        "",
        "* SUPPLIES",
        f"Vring_supply vdd_ring 0 {vdd}",
        f"Vdd vdd 0 {vdd}",
        "",
        "* ENABLE AND BAND",
        # One inverter drives en. A second one in front of it left a node at a few microvolts that stopped
        # the transient with "timestep too small" at steps above 5 ps.
        f"Ven en_pulse 0 PULSE({vdd} 0 {EN_EDGE} 10p 10p 1 2)",
        "Xen en_pulse en vdd 0 driver",
    ]
    for name, bit in zip(["b4", "b3", "b2", "b1", "b0"], bits):
        lines += [f"V{name} {name}_in 0 {0 if bit else vdd}", f"X{name} {name}_in {name} vdd 0 driver"]
    lines += [
        "",
        "* CONTROL VOLTAGE",
        f"Vctrl vctrl_source 0 PWL({pwl})",
        "Rctrl vctrl_source vctrl {1k*rfac}",
        "Cctrl vctrl 0 {20f*cfac}",
        "",
        "* RING AND TAPS",
        "Xvco vctrl en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 vco",
    ]
    if taps == "spine":
        lines.append("Xspine p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fclk vdd 0 spine")
        lines += [f"Xlane{k} ph{k} vdd 0 lane_load" for k in range(8)]
        lines.append("Xfclk fclk vdd 0 divider_input_dummy")
    elif taps == "tap":
        lines += [f"Xtap{k} p{k} vdd 0 spine_tap" for k in range(8)]
    else:
        lines += [f"Xtap{k} p{k} div{k} vdd 0 spine_tap" for k in range(8)]
        lines += [f"Xdiv{k} div{k} vdd 0 divider_input_dummy" for k in range(8)]
        lines += [f"Cw_div{k} div{k} 0 {{0.15f*wirefac}}" for k in range(1, 8)]
    local = ["en_pulse", "en", "b4_in", "b3_in", "b2_in", "b1_in", "b0_in", "b4", "b3", "b2", "b1", "b0",
             "vctrl"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wirefac}}" for net in local]
    plates = [f"v(xvco.xc{node}.x{bit})" for node in range(8) for bit in range(5)]
    lines += [
        "",
        f".options method=trap {OPTIONS}",
        f".tran 1p {stop:.5g} 0 {timing.step:.4g}" + ("" if from_disabled else " uic"),
        ".control",
    ]
    if from_disabled:
        lines += ["op", "print " + " ".join(plates)]
    lines += [
        "run",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata ring.dat v(p0) v(p4) i(Vring_supply) v(vctrl) v(xvco.vring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def windows(timing, count):
    """(begin, end) of the measured part of each level."""
    return [(timing.start + timing.dwell * index + timing.settle, timing.start + timing.dwell * (index + 1))
            for index in range(count)]


def run(folder, header, netlist, band, levels, vdd, timing=None, taps="tap", details=False):
    """Run the ring in one band over the vctrl levels; return [(vctrl, frequency_hz, ring_supply_current_a)], or
    with details [(vctrl, frequency_hz, ring_supply_current_a, highest ring supply voltage)]."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    timing = timing or default_timing(band)
    text, stop = deck_text(header, netlist, band, levels, vdd, timing, taps)
    deck = folder / "ring.sp"
    deck.write_text(text)
    ngspice.run(deck, stop=stop)
    time, (p0, p4, current, _, vring) = ngspice.read_wrdata(folder / "ring.dat", 5)

    results = []
    for level, (begin, end) in zip(levels, windows(timing, len(levels))):
        window = (time >= begin) & (time <= end)
        frequency = differential_frequency(time, p0 - p4, begin, end)
        supply = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        results.append((level, frequency, supply, float(vring[window].max())) if details else (level, frequency, supply))
    return results


def frequencies(folder, header, netlist, band, levels, vdd, timing=None, taps="tap"):
    """Run the ring in one band over the vctrl levels and return [(vctrl, frequency_hz)]."""
    return [(level, frequency) for level, frequency, _ in run(folder, header, netlist, band, levels, vdd, timing, taps)]

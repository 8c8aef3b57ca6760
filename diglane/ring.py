"""Ring oscillator run shared by the benches: the vco, its spine and the lane loads, started from the en edge."""

from pathlib import Path

import numpy as np

from diglane import finfet, ngspice
from diglane.measure_osc import differential_frequency

START = 1.0e-9        # en edge to the first level, for the ring to start
SETTLE = 0.4e-9       # left out of each level's measurement
OPTIONS = "reltol=3e-3"
MAX_STEP = 2.5e-12
EN_EDGE = 20e-12


def dwell(band):
    """Time at each vctrl level, long enough for two periods at the slow corner."""
    return round(SETTLE + 0.5e-9 + 1.4e-9 * band / 31, 11)


def deck_text(header, netlist, band, levels, vdd):
    bits = [(band >> bit) & 1 for bit in range(4, -1, -1)]
    stop = round(START + dwell(band) * len(levels), 11)

    # vctrl steps from a resistive source, each edge 20 ps long
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        edge = START + dwell(band) * index
        points += [(edge - 20e-12, levels[index - 1]), (edge, level)]
    pwl = " ".join(f"{time:.4g} {value:.4g}" for time, value in points)

    lines = [
        f"* ring run, band {band}",
        f".include {header}",
        f".include {netlist}",
        f".include {finfet.level('vco')}",
        f".include {finfet.level('spine')}",
        f".include {finfet.level('lane_caps')}",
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
        f"Ven en_pulse 0 PULSE(0 {vdd} {EN_EDGE} 10p 10p 1 2)",
        "Xen1 en_pulse en_bar vdd 0 driver",
        "Xen2 en_bar en vdd 0 driver",
    ]
    for name, bit in zip(["b4", "b3", "b2", "b1", "b0"], bits):
        lines += [f"V{name} {name}_in 0 {0 if bit else vdd}", f"X{name} {name}_in {name} vdd 0 driver"]
    lines += [
        "",
        "* CONTROL VOLTAGE",
        f"Vctrl vctrl_source 0 PWL({pwl})",
        "Rctrl vctrl_source vctrl {1k*rfac}",
        "Cctrl vctrl 0 {100f*cfac}",
        "",
        "* RING, SPINE AND LANES",
        "Xvco vctrl en b4 b3 b2 b1 b0 p0 p1 p2 p3 p4 p5 p6 p7 vdd_ring 0 vco",
        "Xspine p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fclk vdd 0 spine",
    ]
    lines += [f"Xlane{k} ph{k} vdd 0 lane_load" for k in range(8)]
    local = ["en_pulse", "en_bar", "en", "b4_in", "b3_in", "b2_in", "b1_in", "b0_in", "b4", "b3", "b2", "b1", "b0",
             "vctrl"]
    lines += [f"Cw_{net} {net} 0 {{0.15f*wirefac}}" for net in local]
    lines += [
        "",
        f".options method=trap {OPTIONS}",
        f".tran 1p {stop:.4g} 0 {MAX_STEP:.4g} uic",
        ".control",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata ring.dat v(p0) v(p4) i(Vring_supply) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def run(folder, header, netlist, band, levels, vdd):
    """Run the ring in one band over the vctrl levels; return [(vctrl, frequency_hz, ring_supply_current_a)]."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = deck_text(header, netlist, band, levels, vdd)
    deck = folder / "ring.sp"
    deck.write_text(text)
    ngspice.run(deck, stop=stop)
    time, (p0, p4, current, _) = ngspice.read_wrdata(folder / "ring.dat", 4)

    results = []
    for index, level in enumerate(levels):
        begin, end = START + dwell(band) * index + SETTLE, START + dwell(band) * (index + 1)
        window = (time >= begin) & (time <= end)
        frequency = differential_frequency(time, p0 - p4, begin, end)
        supply = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        results.append((level, frequency, supply))
    return results


def frequencies(folder, header, netlist, band, levels, vdd):
    """Run the ring in one band over the vctrl levels and return [(vctrl, frequency_hz)]."""
    return [(level, frequency) for level, frequency, _ in run(folder, header, netlist, band, levels, vdd)]

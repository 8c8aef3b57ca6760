"""Power bench: the whole top level at 5.0 GHz over whole reference cycles, and the ring's own supply there."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import finfet, measure, ngspice, ring, top  # noqa: E402

TARGET_HZ = 5.0e9
RATIO = 16
# The run starts at an en edge from the bias, pump and filter settled on their own, and the bias starts again
# after it: the pump's supply dips and is back at its settled current by about 10 ns at tt.
SETTLE = 12e-9      # en edge to a running ring and divider and a settled pump; the divider's first edge is near 6.3 ns
CYCLES = 1           # whole reference cycles averaged, from the first divider edge after SETTLE
PROBES = "wrdata waveforms.dat v(ref) v(fdiv) v(vctrl) v(phase_ok)"
INSTANCE = re.compile(r"^x(\S+)\s")
SHARE_TOLERANCE = 0.01   # the blocks' currents must add up to the supply's within this share


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cycle_average(time, fdiv, supply, vdd, settle=SETTLE, cycles=CYCLES, must_draw=True):
    """(supply current averaged over whole divider cycles from the first rising edge after settle, ring
    frequency from those cycles); the current is taken as drawn from the supply, so a source's current is negated."""
    edges = measure.crossings(time, fdiv, vdd / 2)
    edges = edges[edges >= settle]
    if len(edges) < cycles + 1:
        raise measure.MeasureError(f"the divider gave {len(edges)} edges after {settle:g} s, short of {cycles} whole cycles")
    begin, end = edges[0], edges[cycles]
    window = (time >= begin) & (time <= end)
    current = -np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    if must_draw and not current > 0 or not np.isfinite(current):
        raise measure.MeasureError("the supply current was not measured")
    return current, RATIO * cycles / (end - begin)


# SUPPLY OF EACH BLOCK
def block_name(instance):
    """The supply group of a top-level instance: the eight lane loads share one."""
    return "lanes" if re.fullmatch(r"lane\d+", instance) else instance


def metered_top(level_text):
    """The top level as diglane_metered, each instance fed from vdd through its block's own 0 V source."""
    body = re.search(r"^\.subckt diglane (.*?)^\.ends", level_text, re.M | re.S | re.I)
    if not body:
        raise measure.MeasureError("the top level holds no .subckt diglane")
    lines, blocks = [], []
    for line in body[0].split("\n"):
        match = INSTANCE.match(line)
        if match:
            block = block_name(match[1])
            words = line.split()
            if words[1:].count("vdd") != 1:
                raise measure.MeasureError(f"the top-level instance x{match[1]} has {words[1:].count('vdd')} vdd pins")
            line = " ".join(f"vdd_{block}" if word == "vdd" else word for word in words)
            if block not in blocks:
                blocks.append(block)
        lines.append(line)
    if not blocks:
        raise measure.MeasureError("the top level has no instance to meter")
    lines[0] = lines[0].replace(".subckt diglane ", ".subckt diglane_metered ", 1)
    lines[-1:] = [f"vmeter_{block} vdd vdd_{block} 0" for block in blocks] + [".ends diglane_metered"]
    return "\n".join(lines) + "\n", blocks


def block_shares(currents, total):
    """{block: current}, after checking that the blocks add up to the supply's current."""
    added = sum(currents.values())
    if not abs(added - total) <= SHARE_TOLERANCE * abs(total):
        raise measure.MeasureError(f"the blocks draw {added * 1e6:.1f} uA against the supply's {total * 1e6:.1f} uA")
    return currents


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, vctrl, _, searched, _ = top.predict(folder, header, netlist, vdd, TARGET_HZ)
    icp, _ = top.trim(folder, header, netlist, band, vdd, TARGET_HZ, searched[band])

    # RING ALONE
    (_, ring_hz_alone, ring_current), = ring.run(folder / "ring", header, netlist, band, [vctrl], vdd)

    # WHOLE TOP
    # The bias, pump and filter settle on their own first, for 200 ns, and the whole top starts from there
    # at the en edge with uic, every other node at 0 V.
    # vctrl is held at the predicted level and the reference follows fdiv, so the loop sits as in lock.
    bias = top.settled_bias(folder / "bias", header, netlist, icp, vctrl)
    before = cpu_seconds()
    # The first divider edge after SETTLE can come up to a cycle later, so the run holds one cycle more.
    stop = SETTLE + (CYCLES + 1) / top.REFERENCE_HZ
    text = top.deck(header, netlist, band, RATIO, icp, vctrl, stop, averaged_cycles=CYCLES, state=bias, en_edge=True)
    if PROBES not in text or f"tran 1p {stop:.6e} 0 4p uic\n" not in text:
        ngspice.fail("the whole-top deck does not write its transient and probes as expected")
    # Each block's supply is metered in a copy of the top, so the same run gives the breakdown.
    subcircuit, blocks = metered_top(finfet.level("diglane").read_text())
    meters = " ".join(f"i(v.xdut.vmeter_{block})" for block in blocks)
    instance = re.search(r"^xdut .* diglane$", text, re.M)
    if not instance or " i(vsupply)\n" not in text:
        ngspice.fail("the whole-top deck does not instantiate the top and save the supply as expected")
    text = text.replace(instance[0], instance[0] + "_metered").replace(" i(vsupply)\n", f" i(vsupply) {meters}\n", 1)
    text = text.replace(".control", subcircuit + ".control", 1)
    (folder / "power.sp").write_text(text.replace(PROBES, PROBES + " i(vsupply) " + meters))
    ngspice.run(folder / "power.sp", stop=stop)
    top_seconds = cpu_seconds() - before

    time, columns = ngspice.read_wrdata(folder / "waveforms.dat", 5 + len(blocks))
    fdiv, supply = columns[1], columns[4]
    current, ring_hz = cycle_average(time, fdiv, supply, vdd)
    # A meter's current flows from vdd into its block, so its sign is the opposite of the supply's.
    drawn = {block: cycle_average(time, fdiv, -column, vdd, must_draw=False)[0] for block, column in zip(blocks, columns[5:])}
    shares = block_shares(drawn, current)

    print(f"ngspice CPU {cpu_seconds():.0f} s, whole top {top_seconds:.0f} s", file=sys.stderr)
    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"ring_ghz = {ring_hz / 1e9:.4f}")
    print(f"ring_alone_ghz = {ring_hz_alone / 1e9:.4f}")
    print(f"ring_ua = {ring_current * 1e6:.1f}")
    print(f"ring_mw = {ring_current * vdd * 1e3:.3f}")
    print(f"total_mw = {current * vdd * 1e3:.3f}")
    for block, share in shares.items():
        print(f"block_{block}_mw = {share * vdd * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

"""Power bench: the whole top level at 5.0 GHz over whole reference cycles, and the ring's own supply there."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import measure, ngspice, ring, top  # noqa: E402

TARGET_HZ = 5.0e9
RATIO = 16
SETTLE = 4e-9       # en edge to a running ring and divider; the divider gives its first edge about 6.3 ns after en
CYCLES = 1           # whole reference cycles averaged, from the first divider edge after SETTLE
PROBES = "wrdata waveforms.dat v(ref) v(fdiv) v(vctrl) v(phase_ok)"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cycle_average(time, fdiv, supply, vdd, settle=SETTLE, cycles=CYCLES):
    """(supply current averaged over whole divider cycles from the first rising edge after settle, ring
    frequency from those cycles); the current is taken as drawn from the supply, so a source's current is negated."""
    edges = measure.crossings(time, fdiv, vdd / 2)
    edges = edges[edges >= settle]
    if len(edges) < cycles + 1:
        raise measure.MeasureError(f"the divider gave {len(edges)} edges after {settle:g} s, short of {cycles} whole cycles")
    begin, end = edges[0], edges[cycles]
    window = (time >= begin) & (time <= end)
    current = -np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    if not current > 0:
        raise measure.MeasureError("the supply current was not measured")
    return current, RATIO * cycles / (end - begin)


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
    (folder / "power.sp").write_text(text.replace(PROBES, PROBES + " i(vsupply)"))
    ngspice.run(folder / "power.sp", stop=stop)
    top_seconds = cpu_seconds() - before

    time, (_, fdiv, _, _, supply) = ngspice.read_wrdata(folder / "waveforms.dat", 5)
    current, ring_hz = cycle_average(time, fdiv, supply, vdd)

    print(f"ngspice CPU {cpu_seconds():.0f} s, whole top {top_seconds:.0f} s", file=sys.stderr)
    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"ring_ghz = {ring_hz / 1e9:.4f}")
    print(f"ring_alone_ghz = {ring_hz_alone / 1e9:.4f}")
    print(f"ring_ua = {ring_current * 1e6:.1f}")
    print(f"ring_mw = {ring_current * vdd * 1e3:.3f}")
    print(f"total_mw = {current * vdd * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

"""Power bench: the whole top level at 5.0 GHz, supply current over whole reference cycles."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import measure, ngspice, top  # noqa: E402

TARGET_HZ = 5.0e9
RATIO = 16
SETTLE = 10e-9      # en edge to a running ring and divider, with the bias already settled
CYCLES = 4           # whole reference cycles averaged; the current repeats every cycle


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, vctrl, _, searched, _ = top.predict(folder, header, netlist, vdd, TARGET_HZ)
    icp, _ = top.trim(folder, header, netlist, band, vdd, TARGET_HZ, searched[band])

    # The bias, pump and filter settle on their own first, for 200 ns, and the whole top starts from
    # there. vctrl is held at the predicted level and the reference follows fdiv, so the loop sits as in lock.
    bias = top.settled_bias(folder / "bias", header, netlist, icp, vctrl)
    stop = SETTLE + CYCLES / top.REFERENCE_HZ
    (folder / "power.sp").write_text(top.deck(header, netlist, band, RATIO, icp, vctrl, stop, averaged_cycles=CYCLES,
                                              state=bias, en_edge=True))
    log = ngspice.run(folder / "power.sp", stop=stop)
    current = ngspice.measures(log).get("supply_avg")
    if current is None or current <= 0:
        ngspice.fail("the supply current was not measured")

    time, (_, fdiv, _, _) = ngspice.read_wrdata(folder / "waveforms.dat", 4)
    edges = measure.crossings(time, fdiv, vdd / 2)
    edges = edges[edges >= SETTLE]
    if len(edges) < CYCLES:
        ngspice.fail(f"the divider gave {len(edges)} edges over the {CYCLES} averaged reference cycles")
    ring_hz = RATIO * (len(edges) - 1) / (edges[-1] - edges[0])

    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"ring_ghz = {ring_hz / 1e9:.4f}")
    print(f"total_mw = {current * vdd * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

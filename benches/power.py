"""Power bench: the whole top level near lock at 5.0 GHz, supply current over the last 16 reference cycles."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import measure, ngspice, top  # noqa: E402

TARGET_HZ = 5.0e9
RATIO = 16
RUN = 60e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, vctrl, kvco, searched, _ = top.predict(folder, header, netlist, vdd, TARGET_HZ)
    icp, _ = top.trim(folder, header, netlist, band, vdd, TARGET_HZ, searched[band])
    vctrl, switch, ref_delay = top.align(folder / "first", header, netlist, band, RATIO, icp, vctrl, kvco, vdd, 0.0)
    stop = switch + RUN
    (folder / "power.sp").write_text(top.deck(header, netlist, band, RATIO, icp, vctrl, stop, switch=switch, ref_delay=ref_delay))
    log = ngspice.run(folder / "power.sp", stop=stop)
    current = ngspice.measures(log).get("supply_avg")
    if current is None or current <= 0:
        ngspice.fail("the supply current was not measured")

    time, (ref, fdiv, _, _) = ngspice.read_wrdata(folder / "waveforms.dat", 4)
    _, ppm = measure.lock_figures(measure.crossings(time, ref, vdd / 2), measure.crossings(time, fdiv, vdd / 2), cycles=16)
    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"freq_error_ppm = {ppm:.1f}")
    print(f"total_mw = {current * vdd * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

"""Spur bench: detector, pump and filter at the vctrl that locks 5.0 GHz, with Kvco from the bench's own ring run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import finfet, measure, ngspice, top  # noqa: E402

TARGET_HZ = 5.0e9
CYCLES = 16          # from the settled bias; the last WINDOW cycles are measured
WINDOW = 8


def deck(header, netlist, icp, state, stop):
    lines = ["* reference spur", f'.include "{header}"', f'.include "{netlist}"', f'.include "{finfet.level("charge_pump")}"']
    lines += ["vsupply vdd 0 {vdd}", "ven en 0 {vdd}", "vforce force 0 0", "vfsel1 fsel1 0 0", "vfsel0 fsel0 0 {vdd}"]
    lines += [f"vicp{4 - index} icp{4 - index} 0 {'{vdd}' if bit else 0}" for index, bit in enumerate(top.bits(icp))]

    # Reference and feedback in phase, each from a clock behind 200 ohms
    lines += [top.clock("ref", "refsource", 1e-9), "rref refsource ref 200", top.clock("fb", "fbsource", 1e-9), "rfb fbsource fb 200"]

    lines += [
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xlock up dn ref phase_ok vdd 0 lock_det",
        "xbias en ibias vdd 0 bias_cgm",
        "xpump up upb dn dnb vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump",
        "xfilter vctrl force fsel1 fsel0 vdd 0 lpf",
        # The ring is left out. Its input is a gate of a few fF on the filter, and its current has no part
        # at the reference rate.
        # The bias, pump and filter start from their state settled on their own for 200 ns with vctrl held
        # (top.settled_bias), where the amplifier has brought the dummy node to vctrl. The run starts from an
        # operating point with those voltages held, so the detector and flag start where it puts them.
        f'.include "{state}"',
        # The operating point at ff and -20 C finds no solution on the ref input without a shunt; 1 Tohm adds
        # under 1 pA to any node.
        ".options rshunt=1e12",
        ".control",
        f"tran 1p {stop:.6e} 0 4p",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "wrdata spur.dat v(vctrl) v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    band, vctrl, kvco, searched, _ = top.predict(folder, header, netlist, vdd, TARGET_HZ)
    icp, _ = top.trim(folder, header, netlist, band, vdd, TARGET_HZ, searched[band])

    # The bias state under the node names of this deck, which has no top-level instance
    bias = top.settled_bias(folder / "bias", header, netlist, icp, vctrl)
    state = folder / "bias_state.ic"
    state.write_text(bias.read_text().replace("v(xdut.", "v("))
    stop = 1e-9 + CYCLES / top.REFERENCE_HZ
    (folder / "spur.sp").write_text(deck(header, netlist, icp, state, stop))
    ngspice.run(folder / "spur.sp", stop=stop)
    time, (vctrl_wave, _) = ngspice.read_wrdata(folder / "spur.dat", 2)

    ripple = measure.ripple_amplitude(time, vctrl_wave, top.REFERENCE_HZ, WINDOW, detrend=True)
    drift = measure.drift_per_cycle(time, vctrl_wave, top.REFERENCE_HZ, WINDOW)

    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"ripple_uv = {ripple * 1e6:.3f}")
    print(f"drift_uv_per_cycle = {drift * 1e6:.3f}")
    print(f"ref_spur_dbc = {measure.reference_spur_dbc(ripple, kvco, top.REFERENCE_HZ):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

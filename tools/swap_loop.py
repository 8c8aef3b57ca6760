#!/usr/bin/env python3
"""Close the loop at tt with behavioural stand-ins, and swap chosen blocks for their transistors.

    swap_loop.py [--pump] [--pfd] [--divider] [--run 400e-9] FOLDER

--pump puts bias_cgm, charge_pump and lpf on transistors, --pfd the pfd and lock_det, --divider the mmd
(driven by the behavioural ring). The whole transistor loop is the lock bench's.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from diglane import finfet, measure, ngspice, top  # noqa: E402

def deck(arguments, stop, switch, ref_delay, vdd=0.7):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["* loop with stand-ins", f".include {pdk}/asap7/models/ngspice/7nm_TT.pm", ".temp 25",
             f".param vdd={vdd} rfac=1 cfac=1 wirefac=1"]
    cells = ["bias_cgm", "cp_amp", "cp_core", "lpf"] * arguments.pump + ["pfd", "lock_det"] * arguments.pfd + ["div23"] * arguments.divider
    lines += [f'.include "{ROOT / "build/netlist" / (cell + ".spice")}"' for cell in cells]
    lines += [f'.include "{finfet.level(name)}"' for name in ["charge_pump"] * arguments.pump + ["mmd"] * arguments.divider]
    lines += [f'.include "{ROOT / "spice/behavioural" / name}"' for name in ("ring.sp", "divider.sp", "pfd.sp", "pump.sp")]
    lines += ["vsupply vdd 0 {vdd}", "ven en 0 pulse(0 {vdd} 20p 20p 20p 1 2)", "vcp_en cp_en 0 {vdd}", "vforce force 0 0",
              "vfsel1 fsel1 0 0", "vfsel0 fsel0 0 {vdd}"]
    lines += [f"vicp{4 - index} icp{4 - index} 0 {'{vdd}' if bit else 0}" for index, bit in enumerate(top.bits(15))]
    lines += [f"vratio{4 - index} ratio{4 - index} 0 {'{vdd}' if bit else 0}" for index, bit in enumerate(top.bits(16))]
    # The reference follows fdiv until switch, as in the lock bench, while the bias and pump start.
    lines += [top.clock("clock", "clock", ref_delay),
              f"bref refsource 0 v={{time < {switch:.6e} ? v(fdiv) : v(clock)}}", "rref refsource ref 200"]

    if arguments.pfd:
        lines += ["xpfd ref fdiv cp_en up upb dn dnb vdd 0 pfd", "xlock up dn ref phase_ok vdd 0 lock_det"]
    else:
        lines += ["xpfd ref fdiv up upb dn dnb vdd 0 pfd_behavioural"]
    if arguments.pump:
        lines += ["xbias en ibias vdd 0 bias_cgm",
                  "xpump up upb dn dnb vctrl en ibias icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump",
                  "xfilter vctrl force fsel1 fsel0 vdd 0 lpf"]
    else:
        lines += ["xpump up upb dn dnb vctrl vdd 0 charge_pump_behavioural icp=15u",
                  "r1 vctrl c1 {10k*rfac}", "c1 c1 0 {13p*cfac}", "c2 vctrl 0 {0.9p*cfac}"]
    lines += ["xring vctrl phase p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring_behavioural vcenter=0.35 kvco=3.25e9"]
    if arguments.divider:
        lines += ["xdivider p0 ratio4 ratio3 ratio2 ratio1 ratio0 en fdiv vdd 0 mmd"]
    else:
        lines += ["xdivider phase fdiv vdd 0 mmd_behavioural ratio=16"]

    lines += [".ic v(vctrl)=0.35" + " v(xfilter.vc1)=0.35" * arguments.pump + " v(c1)=0.35" * (not arguments.pump),
              ".control", f"tran 1p {stop:.6e} 0 4p uic",
              "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
              "wrdata waveforms.dat v(ref) v(fdiv) v(vctrl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--pump", action="store_true")
    parser.add_argument("--pfd", action="store_true")
    parser.add_argument("--divider", action="store_true")
    parser.add_argument("--run", type=float, default=400e-9, help="run after the 100 ps step, s")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)

    # first divider edge past 45 ns, from the same deck with the reference following fdiv throughout
    settle = 45e-9
    (folder / "first.sp").write_text(deck(arguments, settle + 7e-9, 1.0, 0.0))
    ngspice.run(folder / "first.sp", stop=settle + 7e-9)
    time, (_, fdiv, _) = ngspice.read_wrdata(folder / "waveforms.dat", 3)
    edges = measure.crossings(time, fdiv, 0.35)
    edge = edges[edges > settle][0]

    stop = edge + arguments.run
    (folder / "loop.sp").write_text(deck(arguments, stop, edge - 1e-9, edge + 100e-12))
    ngspice.run(folder / "loop.sp", stop=stop)
    time, (ref, fdiv, vctrl) = ngspice.read_wrdata(folder / "waveforms.dat", 3)
    reference, feedback = measure.crossings(time, ref, 0.35), measure.crossings(time, fdiv, 0.35)
    reference = reference[reference > edge]
    worst, ppm = measure.lock_figures(reference, feedback)
    errors = measure.phase_errors(reference, feedback)
    print("phase error every 8th cycle (ps):", " ".join(f"{error * 1e12:.1f}" for error in errors[::8]))
    print(f"final_phase_error_ps = {worst * 1e12:.3f}")
    print(f"freq_error_ppm = {ppm:.3f}")
    print(f"final_vctrl_v = {vctrl[-1]:.4f}")


if __name__ == "__main__":
    main()

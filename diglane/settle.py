"""Bias, pump and filter settled on their own from the en edge, for benches that start the pump from there."""

from pathlib import Path

from diglane import finfet, ngspice, top

SETTLE = 200e-9
# Nothing switches in this deck after the en edge, so its step is left to the truncation error up to 500 ps.
# Against top.settled_bias and its 10 ps, vctrl, the dummy node, vgp, vga and ibias came out within 0.2 uV
# at tt, ss and ff, and only the force ladder's idle taps differed, by up to 83 uV, for a tenth of the CPU.
STEP = 500e-12


def deck(header, netlist, icp, vctrl, settle=SETTLE, step=STEP):
    """The deck of top.settled_bias with its maximum step as a parameter, under the node names of the top level."""
    codes = {"cp_en": 1, "force": 0, "fsel1": 0, "fsel0": 1, "trim": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    codes |= {f"icp{4 - index}": bit for index, bit in enumerate(top.bits(icp))}
    ports = " ".join(codes)
    lines = ["* bias, pump and filter alone", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{finfet.level("charge_pump")}"',
             # The instances and nets of the top level, so that the state names its nodes
             f".subckt bias_part vdd vss en vctrl {ports}",
             "xbias en ibias vdd vss bias_cgm",
             "xpump up upb dn dnb vctrl cp_en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump_trim",
             "xfilter vctrl force fsel1 fsel0 vdd vss lpf",
             ".ends bias_part",
             "vsupply vdd 0 {vdd}", "ven en 0 pulse(0 {vdd} 20p 20p 20p 1 2)"]
    lines += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in codes.items()]
    lines += [f"xdut vdd 0 en vctrl {ports} bias_part",
              f".ic v(vctrl)={vctrl:.6f} v(xdut.xfilter.vc1)={vctrl:.6f} v(xdut.xpump.vdum)={vctrl:.6f}",
              f"bhold 0 vctrl i={{({vctrl:.6f} - v(vctrl)) * 0.01}}",
              ".control", f"tran 1p {settle:.6e} 0 {step:.6e} uic", "let tend = time[length(time)-1]",
              'echo "tstop_reached = $&tend"', "write state.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_bias(folder, header, netlist, icp, vctrl, settle=SETTLE, step=STEP):
    """.ic file of the node voltages at the end of the settle, as top.settled_bias writes it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias.sp").write_text(deck(header, netlist, icp, vctrl, settle, step))
    ngspice.run(folder / "bias.sp", stop=settle)
    point = ngspice.last_point(folder / "state.raw")
    (folder / "state.raw").unlink()
    wanted = [name for name in point if (name.startswith("v(xdut.") or name == "v(vctrl)") and "#" not in name]
    path = folder / "bias.ic"
    path.write_text("".join(f".ic {name}={point[name]:.9g}\n" for name in wanted))
    return path

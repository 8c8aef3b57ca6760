#!/usr/bin/env python3
"""Bias and pump start-up from the en edge with every node at 0 V."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, ngspice  # noqa: E402
from diglane.measure_pump import settle_time  # noqa: E402

EN_EDGE = 5e-9
STOP = 2e-6
QUIET = 300e-9          # the last stretch that must already sit inside both bands
ICP_TOLERANCE = 0.01
VGP_TOLERANCE = 2e-3
CODE = 15
NOT_STARTED_NS = 1e6


def inverter(name, a, y):
    return (finfet.line(f"{name}n", y, a, "vss", "vss", "nmos_rvt", 2) + "\n"
            + finfet.line(f"{name}p", y, a, "vdd", "vdd", "pmos_rvt", 2))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bits = "\n".join(f"Vb{bit} icp{bit} 0 {vdd if CODE >> bit & 1 else 0}" for bit in range(5))
    deck = folder / "startup.sp"
    deck.write_text(f"""* bias and pump start-up
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {finfet.level('charge_pump')}
{finfet.probe('charge_pump', 'charge_pump_trim', ('vdum', 'vgp'), 'charge_pump_probe')}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en_source 0 pwl(0 0 {EN_EDGE:.4g} 0 {EN_EDGE + 30e-12:.4g} {vdd})
{inverter('1', 'en_source', 'en_bar')}
{inverter('2', 'en_bar', 'en')}
Cw1 en_bar vss {{0.15f*wirefac}}
Cw2 en vss {{0.15f*wirefac}}
Vhigh high 0 {vdd}
Vc vctrl 0 0.35
{bits}
Xb en ibias vdd vss bias_cgm
Xp vss high vss high vctrl en vss ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe

* Icp probe: a copy of cp_core with dn steered to its own vctrl source, its bias diode voltage
* repeated from the pump's by an ideal buffer so that it draws nothing from the bias. Its dummy node has a
* source of its own at the same voltage, so that the leakage of its idle sources does not reach the probe.
Eibias ibias_copy 0 ibias 0 1
Vprobe probe 0 0.35
Vprobe_dummy probe_dummy 0 0.35
Xprobe vss high high vss probe probe_dummy high vss icp4 icp3 icp2 icp1 icp0 en vss ibias_copy vdd vss cp_core
.options method=trap reltol=1e-5
.control
tran 0.1n {STOP:.4g} 0 2n uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata {folder}/startup.txt i(vprobe) v(vgp) v(ibias) v(vdum)
.endc
.end
""")
    ngspice.run(deck, stop=STOP)
    t, (icp, vgp, _, _) = ngspice.read_wrdata(folder / "startup.txt", 4)

    final = abs(icp[-1])
    started = final > 0.5 * CODE * 1e-6
    icp_settle = settle_time(t, abs(icp), ICP_TOLERANCE * final, EN_EDGE, QUIET) if started else None
    vgp_settle = settle_time(t, vgp, VGP_TOLERANCE, EN_EDGE, QUIET) if started else None
    settled = icp_settle is not None and vgp_settle is not None

    with open(folder / "startup_detail.txt", "w") as stream:
        stream.write(f"final Icp {final:.4e} A, final vgp {vgp[-1]:.4f} V, "
                     f"Icp settles {icp_settle}, vgp settles {vgp_settle}\n")
    print(f"not_started = {0 if settled else 1}")
    print(f"settle_ns = {max(icp_settle, vgp_settle) * 1e9 if settled else NOT_STARTED_NS:.2f}")
    print(f"icp_final_ua = {final * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        ngspice.fail(str(error))

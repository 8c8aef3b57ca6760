#!/usr/bin/env python3
"""Gain trim, pump side: the pump's current through R into the forced node, in the trim's two states as the RTL
drives them."""

import os
import re
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, ngspice, rtl, top  # noqa: E402
from diglane.measure_pump import mean_before  # noqa: E402

FILTER_R = 10e3         # lpf's R1, times rfac
TRIM_ON = 300e-9        # the pump balances from the en edge first
TRIM_OFF = 1000e-9      # the forced node settles with a tail of about 100 ns through the force switch
AVERAGE = 10e-9         # each level is the mean over the last stretch before a state change
MAX_STEP = 2e-9


def inverter(name, a, y):
    return (finfet.line(f"{name}n", y, a, "vss", "vss", "nmos_rvt", 2) + "\n"
            + finfet.line(f"{name}p", y, a, "vdd", "vdd", "pmos_rvt", 2))


def resistor_factor(header):
    found = re.search(r"^\.param\s+rfac\s*=\s*(\S+)", Path(header).read_text(), re.M)
    if not found:
        raise ngspice.SimulationError(f"{header} sets no rfac")
    return float(found[1])


def deck(folder, vdd, low, high):
    """The pump balances in the trim's low state, and the trim's high state starts at TRIM_ON. cp_en is low in
    both, so the PFD holds up and dn low and both switches are off. Vsense carries the pump's whole current into
    the filter."""
    start = top.FSEL_SHARES[low.fsel] * vdd
    pins = [pin for pin in high.pins() if pin not in ("trim", "cp_en")]
    levels = "\n".join(rtl.step_sources(low, high, TRIM_ON, pins, high=vdd))
    trim = low.pins(vdd)["trim"], high.pins(vdd)["trim"]
    text = f"""* gain trim, pump side, icp {low.icp} then {high.icp}, fsel {high.fsel}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {finfet.level('charge_pump')}
{finfet.probe('charge_pump', 'charge_pump_trim', ('vdum', 'vgp'), 'charge_pump_probe')}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh high 0 {vdd}
{levels}

* TRIM
Vts trim_source 0 pwl(0 {trim[0]} {TRIM_ON:.6g} {trim[0]} {TRIM_ON + 30e-12:.6g} {trim[1]})
{inverter('1', 'trim_source', 'trim_bar')}
{inverter('2', 'trim_bar', 'trim')}
Cw1 trim_bar vss {{0.15f*wirefac}}
Cw2 trim vss {{0.15f*wirefac}}

* BIAS, PUMP AND FILTER
Xb en ibias vdd vss bias_cgm
Xp vss high vss high pump_out en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe
Vsense pump_out vctrl 0
Xf vctrl force fsel1 fsel0 vdd vss lpf

* Icp probe: a copy of cp_core with dn steered to a source at the forced tap, where the pump balanced before
* the trim, its bias diode voltage repeated from the pump's by an ideal buffer so that it draws nothing from
* the bias. Its dummy node sits at the same voltage, so that the leakage of its idle sources and up switches,
* 5% of Icp at icp 4 and ss with the dummy node at vdd, does not reach the probe.
Eibias ibias_copy 0 ibias 0 1
Vlevel probe_level 0 {start:.4f}
Vprobe probe_level probe 0
Xprobe vss high high vss probe probe_level high vss icp4 icp3 icp2 icp1 icp0 en vss ibias_copy vdd vss cp_core

* The filter and the dummy node start at the tap, which saves the ladder's slow charge of C1.
.ic v(vctrl)={start:.4f} v(xf.vc1)={start:.4f} v(vdum)={start:.4f} v(pump_out)={start:.4f}
.options method=trap rshunt=1e12
.control
tran 0.1n {TRIM_OFF:.4g} 0 {MAX_STEP:.3g} uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata {folder}/trim.txt v(vctrl) v(xf.vc1) v(vdum) v(vgp) i(vsense) i(vprobe)
.endc
.end
"""
    path = folder / "trim.sp"
    path.write_text(text)
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    resistance = FILTER_R * resistor_factor(os.environ["SIGNOFF_HEADER"])

    # The trim's two states as the RTL drives them
    low, high = top.trim_states()

    ngspice.run(deck(folder, vdd, low, high), stop=TRIM_OFF)
    t, (vctrl, vc1, vdum, vgp, delivered, probe) = ngspice.read_wrdata(folder / "trim.txt", 6)
    icp = mean_before(t, probe, TRIM_OFF, AVERAGE)
    idle = mean_before(t, vctrl, TRIM_ON, AVERAGE), mean_before(t, vc1, TRIM_ON, AVERAGE)
    trimmed = mean_before(t, vctrl, TRIM_OFF, AVERAGE), mean_before(t, vc1, TRIM_OFF, AVERAGE)
    drop = trimmed[0] - trimmed[1]
    error = (drop / (icp * resistance) - 1) * 100
    current = (mean_before(t, delivered, TRIM_OFF, AVERAGE) / icp - 1) * 100
    shift = (trimmed[1] - idle[1]) / (icp * resistance) * 100
    drift = mean_before(t, vgp, TRIM_OFF, AVERAGE) - mean_before(t, vgp, TRIM_ON, AVERAGE)
    offset = mean_before(t, vdum - vctrl, TRIM_ON, AVERAGE)
    with open(folder / "trim_detail.txt", "w") as stream:
        stream.write(f"trim low {low}\ntrim high {high}\n")
        stream.write(f"icp {high.icp}, fsel {high.fsel}: Icp {icp * 1e6:.3f} uA, idle vctrl {idle[0]:.5f} V vc1 {idle[1]:.5f} V, "
                     f"dummy node less vctrl {offset * 1e3:+.3f} mV, trim vctrl {trimmed[0]:.5f} V vc1 {trimmed[1]:.5f} V, "
                     f"drop {drop * 1e3:.3f} mV against Icp R {icp * resistance * 1e3:.3f} mV ({error:+.2f} %), "
                     f"current into the filter {current:+.2f} %, forced node moved {shift:.2f} % of Icp R, vgp moved "
                     f"{drift * 1e3:+.3f} mV\n")

    print(f"trim_error_pct = {abs(error):.4f}")
    print(f"trim_current_error_pct = {current:.4f}")
    print(f"force_shift_pct = {shift:.4f}")
    print(f"trim_vgp_drift_mv = {drift * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, rtl.LevelsError, ValueError) as error:
        ngspice.fail(str(error))

#!/usr/bin/env python3
"""Gain trim, pump side: the pump's current through R into the forced node, and the pump's return to balance."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, ngspice  # noqa: E402
from diglane.measure_pump import mean_before, settle_time  # noqa: E402

# (icp code, fsel1 fsel0): the trim's own trial code at mid, and icp 15 from the low tap, where vctrl stays inside
# the pump's range with 0.15 to 0.2 V across R
CASES = ((4, "01"), (15, "00"))
FILTER_R = 10e3         # lpf's R1, times rfac
TRIM_ON = 300e-9
TRIM_OFF = 1000e-9      # the forced node settles with a tail of about 100 ns through the force switch
STOP = 1400e-9      # at ss and icp 4 the pump is back in balance about 270 ns after trim falls
AVERAGE = 10e-9         # each level is the mean over the last stretch before the trim edge
MAX_STEP = 2e-9
BALANCE_BAND = 1e-3     # V, dummy node less vctrl against its value before trim
VGP_BAND = 0.2e-3       # V, about 0.6% of Icp
HOLD = 50e-9
NOT_RECOVERED_NS = 1e6


def inverter(name, a, y):
    return (finfet.line(f"{name}n", y, a, "vss", "vss", "nmos_rvt", 2) + "\n"
            + finfet.line(f"{name}p", y, a, "vdd", "vdd", "pmos_rvt", 2))


def resistor_factor(header):
    found = re.search(r"^\.param\s+rfac\s*=\s*(\S+)", Path(header).read_text(), re.M)
    if not found:
        raise ngspice.SimulationError(f"{header} sets no rfac")
    return float(found[1])


def deck(folder, vdd, code, select):
    """The pump balances with force high and trim low, trim rises at TRIM_ON and falls at TRIM_OFF. Vsense
    carries the pump's whole current into the filter."""
    start = (0.5 if select[1] == "1" else 0.36) * vdd
    bits = "\n".join(f"Vb{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))
    text = f"""* gain trim, pump side, icp {code}, fsel {select}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {finfet.level('charge_pump')}
{finfet.probe('charge_pump', 'charge_pump_trim', ('vdum', 'vgp'), 'charge_pump_probe')}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vhigh high 0 {vdd}
{bits}

* TRIM
Vts trim_source 0 pwl(0 0 {TRIM_ON:.6g} 0 {TRIM_ON + 30e-12:.6g} {vdd} {TRIM_OFF:.6g} {vdd} {TRIM_OFF + 30e-12:.6g} 0)
{inverter('1', 'trim_source', 'trim_bar')}
{inverter('2', 'trim_bar', 'trim')}
Cw1 trim_bar vss {{0.15f*wirefac}}
Cw2 trim vss {{0.15f*wirefac}}

* BIAS, PUMP AND FILTER
* Both switches are off, and force holds C1's node at the tap that fsel selects.
Xb en ibias vdd vss bias_cgm
Xp vss high vss high pump_out en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss vdum vgp charge_pump_probe
Vsense pump_out vctrl 0
Vfsel1 fsel1 0 {vdd if select[0] == "1" else 0}
Vfsel0 fsel0 0 {vdd if select[1] == "1" else 0}
Xf vctrl high fsel1 fsel0 vdd vss lpf

* Icp probe: a copy of cp_core with dn steered to a source that repeats vctrl, its bias diode voltage
* repeated from the pump's by an ideal buffer so that it draws nothing from the bias. Its dummy node sits at
* the same voltage, so that the leakage of its idle sources and up switches, 5% of Icp at icp 4 and ss with
* the dummy node at vdd, does not reach the probe.
Eibias ibias_copy 0 ibias 0 1
Eprobe probe_level 0 vctrl 0 1
Vprobe probe_level probe 0
Xprobe vss high high vss probe probe_level high vss icp4 icp3 icp2 icp1 icp0 en vss ibias_copy vdd vss cp_core

* The filter and the dummy node start at the tap, which saves the ladder's slow charge of C1.
.ic v(vctrl)={start:.4f} v(xf.vc1)={start:.4f} v(vdum)={start:.4f} v(pump_out)={start:.4f}
.options method=trap rshunt=1e12
.control
tran 0.1n {STOP:.4g} 0 {MAX_STEP:.3g} uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata {folder}/trim_{code}.txt v(vctrl) v(xf.vc1) v(vdum) v(vgp) i(vsense) i(vprobe)
.endc
.end
"""
    path = folder / f"trim_{code}.sp"
    path.write_text(text)
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    resistance = FILTER_R * resistor_factor(os.environ["SIGNOFF_HEADER"])

    errors, currents, shifts, drifts, recoveries = [], [], [], [], []
    with open(folder / "trim_detail.txt", "w") as stream:
        for code, select in CASES:
            ngspice.run(deck(folder, vdd, code, select), stop=STOP)
            t, (vctrl, vc1, vdum, vgp, delivered, probe) = ngspice.read_wrdata(folder / f"trim_{code}.txt", 6)
            icp = mean_before(t, probe, TRIM_ON, AVERAGE)
            idle = mean_before(t, vctrl, TRIM_ON, AVERAGE), mean_before(t, vc1, TRIM_ON, AVERAGE)
            trimmed = mean_before(t, vctrl, TRIM_OFF, AVERAGE), mean_before(t, vc1, TRIM_OFF, AVERAGE)
            drop = trimmed[0] - trimmed[1]
            errors.append((drop / (icp * resistance) - 1) * 100)
            currents.append((mean_before(t, delivered, TRIM_OFF, AVERAGE) / icp - 1) * 100)
            shifts.append((trimmed[1] - idle[1]) / (icp * resistance) * 100)
            drifts.append(mean_before(t, vgp, TRIM_OFF, AVERAGE) - mean_before(t, vgp, TRIM_ON, AVERAGE))

            offset = mean_before(t, vdum - vctrl, TRIM_ON, AVERAGE)
            balance = settle_time(t, vdum - vctrl, BALANCE_BAND, TRIM_OFF, HOLD)
            held = settle_time(t, vgp, VGP_BAND, TRIM_OFF, HOLD)
            before = mean_before(t, vgp, TRIM_ON, AVERAGE)
            back = abs(vdum[-1] - vctrl[-1] - offset) <= BALANCE_BAND and abs(vgp[-1] - before) <= VGP_BAND
            recovered = max(balance, held) if back and balance is not None and held is not None else None
            recoveries.append(recovered)
            stream.write(f"icp {code}, fsel {select}: Icp {icp * 1e6:.3f} uA, idle vctrl {idle[0]:.5f} V vc1 {idle[1]:.5f} V, "
                         f"trim vctrl {trimmed[0]:.5f} V vc1 {trimmed[1]:.5f} V, drop {drop * 1e3:.3f} mV against "
                         f"Icp R {icp * resistance * 1e3:.3f} mV ({errors[-1]:+.2f} %), current into the filter "
                         f"{currents[-1]:+.2f} %, forced node moved {shifts[-1]:.2f} % of Icp R, vgp moved "
                         f"{drifts[-1] * 1e3:+.3f} mV, back to balance in "
                         f"{'never' if recovered is None else f'{recovered * 1e9:.1f} ns'}\n")

    print(f"trim_error_pct = {max(abs(error) for error in errors):.4f}")
    print(f"trim_current_error_pct = {max(currents, key=abs):.4f}")
    print(f"force_shift_pct = {max(shifts, key=abs):.4f}")
    print(f"trim_vgp_drift_mv = {max(drifts, key=abs) * 1e3:.4f}")
    print(f"trim_recovery_ns = {NOT_RECOVERED_NS if None in recoveries else max(recoveries) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        ngspice.fail(str(error))

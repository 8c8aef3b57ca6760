"""Lanes bench: the capacitance that one phase's lane load presents, wire and lane inputs, from its charge on a ramp."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from diglane import finfet, ngspice  # noqa: E402

RISE = 100e-12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    lines = [
        "* lane load on a ramp",
        f".include {header}",
        f".include {netlist}",
        f".include {finfet.level('lanes')}",
        f"Vdd vdd 0 {vdd}",
        f"Vph ph 0 PWL(0 0 100p 0 {100e-12 + RISE:.4g} {vdd} 1n {vdd})",
        "Xlane ph vdd 0 lane_load",
        "* the wire alone, to take from the whole",
        f"Vwire wire 0 PWL(0 0 100p 0 {100e-12 + RISE:.4g} {vdd} 1n {vdd})",
        "Cwire wire 0 {20f*wirefac}",
        ".options method=trap",
        ".tran 0.5p 500p 0 1p uic",
        ".control",
        "run",
        "let tend = time[length(time)-1]",
        'echo "tstop_reached = $&tend"',
        "let charge = integ(-i(Vph))",
        "let wire_charge = integ(-i(Vwire))",
        "meas tran charge_end find charge at=500p",
        "meas tran wire_end find wire_charge at=500p",
        ".endc",
        ".end",
    ]
    deck = folder / "lanes.sp"
    deck.write_text("\n".join(lines) + "\n")
    try:
        text = ngspice.run(deck, stop=500e-12)
    except ngspice.SimulationError as error:
        ngspice.fail(str(error))
    found = ngspice.measures(text)
    charge, wire = found.get("charge_end"), found.get("wire_end")
    if charge is None or wire is None or not charge > wire > 0:
        ngspice.fail("the charges into the lane load and its wire were not measured")
    print(f"load_ff = {charge / vdd * 1e15:.3f}")
    print(f"gates_ff = {(charge - wire) / vdd * 1e15:.3f}")


if __name__ == "__main__":
    main()

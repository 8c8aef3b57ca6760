#!/usr/bin/env python3
"""Loop filter force path: vctrl pulled to the ladder tap from both ends of its range."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, ngspice  # noqa: E402
from diglane.measure_pump import settle_time, worst_relative_error_pct  # noqa: E402

FORCE_EDGE = 2e-9
WINDOW = 0.4e-6
STOP = 1.2e-6
TOLERANCE = 1e-3
SELECTIONS = {"00": 0.36, "01": 0.50, "10": 0.64}
STARTS = (0.2, 0.5)


def inverter(name, a, y):
    return (finfet.line(f"{name}n", y, a, "vss", "vss", "nmos_rvt", 2) + "\n"
            + finfet.line(f"{name}p", y, a, "vdd", "vdd", "pmos_rvt", 2))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    cases = [(code, start) for code in SELECTIONS for start in STARTS]
    lines, initial, probes = [], [], []
    for index, (code, start) in enumerate(cases):
        lines.append(f"Vf1_{index} fsel1_{index} 0 {vdd if code[0] == '1' else 0}")
        lines.append(f"Vf0_{index} fsel0_{index} 0 {vdd if code[1] == '1' else 0}")
        lines.append(f"Xl{index} vctrl{index} force fsel1_{index} fsel0_{index} vdd vss lpf")
        initial += [f"v(vctrl{index})={start}", f"v(xl{index}.vc1)={start}"]
        probes.append(f"v(vctrl{index})")

    deck = folder / "force.sp"
    deck.write_text(f"""* loop filter force
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vfs force_source 0 pwl(0 0 {FORCE_EDGE:.4g} 0 {FORCE_EDGE + 30e-12:.4g} {vdd})
{inverter('1', 'force_source', 'force_bar')}
{inverter('2', 'force_bar', 'force')}
Cw1 force_bar vss {{0.15f*wirefac}}
Cw2 force vss {{0.15f*wirefac}}
{chr(10).join(lines)}
.ic {' '.join(initial)}
.options method=gear reltol=1e-5
.control
tran 1p {STOP:.4g} 0 2n uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata {folder}/force.txt {' '.join(probes)}
.endc
.end
""")
    ngspice.run(deck, stop=STOP)
    t, waves = ngspice.read_wrdata(folder / "force.txt", len(cases))

    values, targets, settles = [], [], []
    with open(folder / "force_detail.txt", "w") as stream:
        for (code, start), wave in zip(cases, waves):
            target = SELECTIONS[code] * vdd
            value = float(wave[t <= FORCE_EDGE + WINDOW][-1])
            settle = settle_time(t, wave, TOLERANCE, FORCE_EDGE)
            values.append(value)
            targets.append(target)
            settles.append(settle if settle is not None else float("inf"))
            stream.write(f"fsel {code} from {start} V: {value:.5f} V at 0.4 us, target {target:.5f} V, "
                         f"final {wave[-1]:.5f} V, settles in {settle}\n")

    print(f"force_error_pct = {worst_relative_error_pct(values, targets):.4f}")
    print(f"force_settle_ns = {max(settles) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        ngspice.fail(str(error))

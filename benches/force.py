#!/usr/bin/env python3
"""Loop filter force path: vctrl pulled to the ladder tap from both rails and from inside its range."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import finfet, ngspice, rtl  # noqa: E402
from diglane.measure import MeasureError, _checked, crossings  # noqa: E402
from diglane.measure_pump import settle_time, worst_relative_error_pct  # noqa: E402

FORCE_EDGE = 2e-9
WINDOW = 0.4e-6
TOLERANCE = 1e-3
SELECTIONS = {"00": 0.36, "01": 0.50, "10": 0.64}
STARTS = (0.0, 0.2, 0.5, "vdd")     # power-up, inside the range, a railed vctrl
CONTROLLER = ROOT / "rtl/diglane_ctrl.sv"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def inverter(name, a, y):
    return (finfet.line(f"{name}n", y, a, "vss", "vss", "nmos_rvt", 2) + "\n"
            + finfet.line(f"{name}p", y, a, "vdd", "vdd", "pmos_rvt", 2))


def cases(vdd):
    """(fsel code, start voltage) of every filter in the deck."""
    return [(code, vdd if start == "vdd" else start) for code in SELECTIONS for start in STARTS]


def search_cycles(text):
    """Reference cycles of each band-search count, the SEARCH_CYCLES parameter of the controller's source."""
    found = re.findall(r"\bparameter\s+int\s+SEARCH_CYCLES\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1 or int(found[0]) < 1:
        raise MeasureError("the controller has no single SEARCH_CYCLES parameter")
    return int(found[0])


def stop_time(count_delay, count_length):
    """End of the first band-search count after the source's force edge, and 50 ns more, on a 10 ns grid."""
    end = FORCE_EDGE + max(WINDOW, count_delay + count_length) + 50e-9
    return round(np.ceil(end / 10e-9) * 10e-9, 12)


def deck(header, netlist, vdd, folder, stop):
    lines, initial, probes = [], [], ["v(force)"]
    for index, (code, start) in enumerate(cases(vdd)):
        lines.append(f"Vf1_{index} fsel1_{index} 0 {vdd if code[0] == '1' else 0}")
        lines.append(f"Vf0_{index} fsel0_{index} 0 {vdd if code[1] == '1' else 0}")
        lines.append(f"Xl{index} vctrl{index} force fsel1_{index} fsel0_{index} vdd vss lpf")
        initial += [f"v(vctrl{index})={start}", f"v(xl{index}.vc1)={start}"]
        probes.append(f"v(vctrl{index})")

    return f"""* loop filter force
.include {header}
.include {netlist}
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
tran 1p {stop:.4g} 0 2n uic
let tend = time[length(time)-1]
echo "tstop_reached = $&tend"
wrdata {folder}/force.txt {' '.join(probes)}
.endc
.end
"""


# MEASUREMENTS
def rising_edge(t, v, vdd):
    """First time v rises through vdd/2."""
    found = crossings(t, v, vdd / 2, rising=True)
    if len(found) == 0:
        raise MeasureError("force never rises")
    return float(found[0])


def value_at(t, v, time):
    """v at time, interpolated between the samples around it."""
    t, v = _checked(t, v)
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{time:g} s lies outside the waveform")
    return float(np.interp(time, t, v))


def mean_between(t, v, start, stop):
    """Time average of v from start to stop, by the trapezoid rule on the samples."""
    t, v = _checked(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the averaging window lies outside the waveform")
    # Samples are kept as they are, so that a step at a repeated time point keeps its place.
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(values, times) / (stop - start))


def figures(t, force, waves, filters, vdd, count_delay, count_length):
    """({figure: value}, detail lines) from the force edge and each filter's vctrl. Every reading is taken from
    force's own rising edge: at 0.4 us, at the start of the first band-search count count_delay after it, and
    averaged over that count."""
    edge = rising_edge(t, force, vdd)
    late, start, mean, targets, settles = [], [], [], [], []
    lines = [f"force rises at {edge * 1e9:.3f} ns; first count from {count_delay * 1e9:.1f} ns after it "
             f"for {count_length * 1e9:.1f} ns"]
    for (code, level), wave in zip(filters, waves, strict=True):
        target = SELECTIONS[code] * vdd
        late.append(value_at(t, wave, edge + WINDOW))
        start.append(value_at(t, wave, edge + count_delay))
        mean.append(mean_between(t, wave, edge + count_delay, edge + count_delay + count_length))
        targets.append(target)
        settle = settle_time(t, wave, TOLERANCE, edge)
        settles.append(settle if settle is not None else float("inf"))
        lines.append(f"fsel {code} from {level:.4g} V: target {target:.5f} V, {start[-1]:.5f} V at the count's "
                     f"start, {mean[-1]:.5f} V over the count, {late[-1]:.5f} V at 0.4 us, final "
                     f"{wave[-1]:.5f} V, settles in {settle}")
    found = {"force_error_pct": worst_relative_error_pct(late, targets),
             "force_count_error_pct": worst_relative_error_pct(start, targets),
             "force_count_mean_error_pct": worst_relative_error_pct(mean, targets),
             "force_settle_ns": max(settles) * 1e9}
    return found, lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    count_delay = rtl.force_to_count()
    count_length = search_cycles(CONTROLLER.read_text()) * rtl.PERIOD
    stop = stop_time(count_delay, count_length)

    path = folder / "force.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, folder, stop))
    ngspice.run(path, stop=stop)
    filters = cases(vdd)
    t, (force, *waves) = ngspice.read_wrdata(folder / "force.txt", len(filters) + 1)

    found, lines = figures(t, force, waves, filters, vdd, count_delay, count_length)
    (folder / "force_detail.txt").write_text("\n".join(lines) + "\n")
    for name in ("force_error_pct", "force_count_error_pct", "force_count_mean_error_pct"):
        print(f"{name} = {found[name]:.4f}")
    print(f"force_settle_ns = {found['force_settle_ns']:.2f}")
    print(f"ngspice CPU {cpu_seconds():.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        ngspice.fail(str(error))

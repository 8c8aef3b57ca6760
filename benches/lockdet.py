"""lockdet bench: pfd and lock_det at 312.5 MHz, one fb offset a reference cycle, flags read after each sample."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from diglane import lockdet, measure, ngspice  # noqa: E402


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        found, where = lockdet.shared_thresholds(header, netlist, vdd)
        figures = lockdet.pfd_figures(where / "offsets", vdd, found.offsets.index(0))
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

    with open(folder / "pfd.txt", "w") as log:
        log.write(f"runs in {where}\n")
        for offset, (after, before) in zip(found.offsets, found.readings):
            log.write(f"offset {offset * 1e12:+.0f} ps: phase_ok {int(after)} after the sample, {int(before)} before the next\n")
        for name, value in figures.items():
            log.write(f"{name} {value:.1f}\n")
    print(f"wrong_flags = {found.wrong}")
    print(f"threshold_lead_ps = {found.lead * 1e12:.1f}")
    print(f"threshold_lag_ps = {found.lag * 1e12:.1f}")
    print(f"reset_pulse_ps = {figures['reset_pulse_ps']:.1f}")
    print(f"ngspice CPU {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

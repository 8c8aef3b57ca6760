"""Lock bench: the whole transistor loop at 5.0 GHz from a preset band and vctrl, with a 100 ps phase error."""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import loop_inputs, measure, measure_model, model, ngspice, top  # noqa: E402

TARGET_HZ = 5.0e9
RATIO = 16
STEP_ERROR = 100e-12   # reference lags the divider by this much at the first edge
RUN = 400e-9
LANES = "lane_caps"


def model_error(curve, icp, errors, filter_rc, timing):
    """Largest cycle-by-cycle difference, in % of the first error, between the phase errors of the run and the
    sampled loop's, built from the run's own tuning table, and Icp (A) and the PFD and pump timing measured in
    the run at its code and vctrl."""
    r, c1, c2 = filter_rc
    pump = model.Pump(icp, turn_on=timing.turn_on, static_error=timing.static_n16)
    loop = model.SampledLoop(model.Ring.from_points(curve), model.Filter(r, c1, c2), pump, RATIO, timing.reset)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2:
        raise measure.MeasureError(f"the run gave {errors.size} phase errors")
    response = model.step_response(loop, float(errors[0]), loop.locked_vctrl, len(errors))
    return model.model_error_pct(response.error, errors, errors[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default="4p", help="largest time step of the whole-loop runs")
    step = parser.parse_args().step

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = measure_model.header_params(Path(header).read_text())
    filter_rc = measure_model.filter_values(Path(netlist).read_text(), params)

    # PREDICTION FROM THE RING
    band, vctrl, kvco, searched, curve = top.predict(folder, header, netlist, vdd, TARGET_HZ)
    icp, delta = top.trim(folder, header, netlist, band, vdd, TARGET_HZ, searched[band])

    # The lanes load each phase as their capacitance: on the ideal supply they carry nothing back into the loop.
    vctrl, switch, ref_delay, state, start = top.align(folder / "first", header, netlist, band, RATIO, icp, vctrl, kvco,
                                                       vdd, STEP_ERROR, lanes=LANES, step=step)
    stop = switch + RUN

    # MODEL INPUTS
    # Before the lock run, at its code and preset vctrl, so that a failed measurement costs no whole-loop run
    icp_current, timing = loop_inputs.at_lock(folder / "inputs", header, netlist, vdd, filter_rc[1], icp, vctrl)

    # LOCK RUN
    # It goes on from the end of the preset run, so its times count from there.
    (folder / "lock.sp").write_text(top.deck(header, netlist, band, RATIO, icp, vctrl, stop, switch=switch, ref_delay=ref_delay,
                                             state=state, lanes=LANES, step=step))
    ngspice.run(folder / "lock.sp", stop=stop)
    time, (ref, fdiv, vctrl_wave, phase_ok) = ngspice.read_wrdata(folder / "waveforms.dat", 4)
    reference = measure.crossings(time, ref, vdd / 2)
    reference = reference[reference > switch]
    feedback = measure.crossings(time, fdiv, vdd / 2)
    worst, ppm = measure.lock_figures(reference, feedback)
    edges, errors = measure.phase_error_track(reference, feedback)

    # phase_ok as the control logic sees it, 150 ps before each of the last 32 rising reference edges
    samples = np.interp(reference[-32:] - 150e-12, time, phase_ok)
    misses = int(np.sum(samples < vdd / 2))

    with open(folder / "lock_transient.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_ns", "phase_error_ps", "vctrl_v"])
        for edge, error in zip(edges, errors):
            table.writerow([f"{(start + edge) * 1e9:.4f}", f"{error * 1e12:.3f}", f"{np.interp(edge, time, vctrl_wave):.5f}"])

    with open(folder / "prediction.txt", "w") as stream:
        stream.write(f"band {band}, vctrl {vctrl:.4f} V, local Kvco {kvco / 1e9:.3f} GHz/V\n")
        stream.write(f"trim: count difference {delta / 1e6:.2f} MHz at icp {top.TRIAL_CODE}, icp {icp}\n")
        stream.write("search at mid vctrl: " + ", ".join(f"{key}: {value / 1e9:.3f} GHz" for key, value in sorted(searched.items())) + "\n")
        stream.write("tuning: " + ", ".join(f"{v:.2f} V {f / 1e9:.3f} GHz" for v, f in curve) + "\n")
        stream.write(f"model: Icp {icp_current * 1e6:.3f} uA at icp {icp}, {vctrl:.4f} V\n")
        stream.write(f"PFD and pump timing measured at icp {icp}, {vctrl:.4f} V: {loop_inputs.timing_line(timing, (16,))}\n")

    # MODEL AGREEMENT
    # after the files are written, so that a model that fails still leaves the run's own record
    agreement = model_error(curve, icp_current, errors, filter_rc, timing)

    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"initial_phase_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_phase_error_ps = {worst * 1e12:.3f}")
    print(f"freq_error_ppm = {ppm:.3f}")
    print(f"phase_ok_misses = {misses}")
    print(f"model_error_pct = {agreement:.3f}")
    print(f"final_vctrl_v = {vctrl_wave[-1]:.4f}")
    for name, value in loop_inputs.figures(timing, icp_current).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

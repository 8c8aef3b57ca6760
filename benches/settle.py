"""Settle bench: the transistor detector, pump, bias and filter closed through the behavioural ring and divider,
fitted to the corner's own ring run, from a 100 ps phase step, against the sampled loop model."""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import finfet, loop_inputs, measure, measure_model, model, ngspice, top  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 5.0e9
RATIO = 16
STEP_ERROR = 100e-12    # reference lags the divider by this much at the first edge
# The 500 ns runs cut short kept every row with margin at 400 ns (at most 5.5 ps and 26 ppm), and at 350 ns
# tt was at 44 ppm. The settling run is nearly all of the bench's CPU, so it stops at 400 ns.
RUN = 400e-9
LEVELS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
FIRST_EDGE = 0.4e-9     # first divider edge after the start
FOLLOWED = 2            # divider edges that the reference copies before the step

# At 6, 10 and 20 ps the settling run stopped with "timestep too small" on the detector's inputs, and so it
# did at ss with 40 ps between the clock edges and breakpoints holding the step under 5 ps around them.
MAX_STEP = "4p"

# The phase error is taken at the detector's pins, as the spur bench takes the static error. ref and fdiv
# ahead of the drivers are kept to compare with the runs before the drivers.
PROBES = ["v(xdut.ref_pin)", "v(xdut.fdiv_pin)", "v(vctrl)", "v(phase_ok)", "v(ref)", "v(fdiv)"]

def ring_table(curve, levels=LEVELS):
    """The ring's tuning run as the parameters of ring_table: the seven 50 mV levels in order, each with a
    finite frequency that rises with vctrl."""
    points = sorted((float(volts), float(frequency)) for volts, frequency in curve)
    volts = [volts for volts, _ in points]
    frequencies = np.array([frequency for _, frequency in points])
    if len(volts) != len(levels) or not np.allclose(volts, levels, rtol=0, atol=1e-9):
        raise ngspice.SimulationError(f"the tuning run holds the levels {volts}, not {levels}")
    if not np.all(np.isfinite(frequencies)) or frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ngspice.SimulationError("the tuning run's frequency does not rise with vctrl")
    return points


def divider_edges(count, ratio=RATIO, fcenter=TARGET_HZ, first=FIRST_EDGE):
    """Rising fdiv edges of the behavioural divider while the ring runs at fcenter: its offset puts the first
    one at first."""
    return first + np.arange(count) * ratio / fcenter


def hand_over(followed=FOLLOWED, error=STEP_ERROR, run=RUN):
    """(switch, ref_delay, stop): the clock takes over 1 ns before a divider edge and its first rising edge
    comes error after that divider edge, so the feedback leads."""
    edge = divider_edges(followed + 1)[-1]
    switch = edge - 1e-9
    return switch, edge + error, round(switch + run, 12)


def deck(header, netlist, band, points, icp, vctrl, stop, switch, ref_delay, state, step=MAX_STEP, ratio=RATIO,
         shunt="1e10"):
    """The lock bench's top-level wiring with the ring and divider behavioural. The reference follows fdiv and
    vctrl is held until switch; from there the reference is a clock whose first rising edge is at ref_delay."""
    behavioural = ROOT / "spice" / "behavioural"
    lines = [f"* settling loop, band {band}, ratio {ratio}", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{finfet.level("charge_pump")}"', f'.include "{behavioural / "ring.sp"}"',
             f'.include "{behavioural / "divider.sp"}"']

    # LOOP
    # spice/diglane.sp's detector, pump and filter, with the ring's input device as vctrl's load. Each detector
    # input is driven by two inverters, as a gate drives it in the whole loop, and only the divider reads the ring.
    table = " ".join(f"v{index}={volts:.3f} f{index}={frequency:.6e}" for index, (volts, frequency) in enumerate(points, 1))
    lines += [".subckt settle_loop vdd vss ref en icp4 icp3 icp2 icp1 icp0 cp_en force fsel1 fsel0 trim fdiv phase_ok vctrl"]
    lines += loop_inputs.drivers("ref", "ref_pin") + loop_inputs.drivers("fdiv", "fdiv_pin")
    lines += ["xpfd ref_pin fdiv_pin cp_en up upb dn dnb vdd vss pfd",
              "xlock up dn ref_pin phase_ok vdd vss lock_det",
              "xbias en ibias vdd vss bias_cgm",
              "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump_trim",
              "xfilter vctrl force fsel1 fsel0 vdd vss lpf",
              "xvi vctrl en vring enb vdd vss vco_vi",
              f"xring vctrl phase vdd vss ring_table_phase fcenter={TARGET_HZ:.6e}",
              f"+ {table}",
              f"xdivider phase fdiv vdd vss mmd_behavioural fcenter={TARGET_HZ:.6e} ratio={ratio} "
              f"offset={FIRST_EDGE * TARGET_HZ / ratio:.9f}",
              ".ends settle_loop"]

    # SUPPLY, ENABLE AND CODES
    lines += ["vsupply vdd 0 {vdd}", "ven en 0 {vdd}"]
    codes = top.loop_controls()
    codes |= {f"icp{4 - index}": bit for index, bit in enumerate(top.bits(icp))}
    lines += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in codes.items()]

    # REFERENCE
    lines += [top.clock("clock", "clock", ref_delay),
              f"bref refsource 0 v={{time < {switch:.6e} ? v(fdiv) : v(clock)}}", "rref refsource ref 200"]

    lines += ["xdut vdd 0 ref en icp4 icp3 icp2 icp1 icp0 cp_en force fsel1 fsel0 trim fdiv phase_ok vctrl settle_loop",
              f'.include "{state}"']

    # PRESET HOLD
    lines += [f"bhold 0 vctrl i={{time < {switch:.6e} ? ({vctrl:.6f} - v(vctrl)) * 0.01 : 0}}"]

    # The run starts from an operating point with the settled bias's voltages held (top.settled_bias), so the
    # devices' inner nodes start where those voltages put them. 10 Gohm on every node, as in the spur deck, whose
    # operating point at ff converges only with it.
    lines += [f".options rshunt={shunt} reltol=3e-3",
              f".save {' '.join(PROBES)} i(vsupply)",
              ".control", f"tran 1p {stop:.6e} 0 {step}", "let tend = time[length(time)-1]",
              'echo "tstop_reached = $&tend"', "wrdata waveforms.dat " + " ".join(PROBES),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_model(points, filter_rc, icp, timing, ratio=RATIO):
    """The sampled loop on the same ring table and filter as the settling run, with Icp and the PFD and pump
    timing measured in this run at its code and vctrl."""
    pump = model.Pump(icp, turn_on=timing.turn_on, static_error=timing.static_n16)
    return model.SampledLoop(model.Ring.from_points(points), model.Filter(*filter_rc), pump, ratio, timing.reset)


def agreement(loop, errors, vctrl):
    """(model response, model_error_pct) for the measured per-cycle errors from the first one on."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("the settling run gave no phase error track")
    response = model.step_response(loop, float(errors[0]), vctrl, len(errors))
    # The model's last reference edge can go unpaired when its feedback edge falls after the end.
    count = len(response.error)
    if not len(errors) - 1 <= count <= len(errors):
        raise measure.MeasureError(f"the model paired {count} of {len(errors)} reference edges")
    return response, model.model_error_pct(response.error, errors[:count], errors[0])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default=MAX_STEP, help="largest time step of the settling run")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = measure_model.header_params(Path(header).read_text())
    filter_rc = measure_model.filter_values(Path(netlist).read_text(), params)

    # RING TABLE AND TRIM
    band, vctrl, kvco, searched, curve = top.predict(folder, header, netlist, vdd, TARGET_HZ)
    points = ring_table(curve)
    ring = model.Ring.from_points(points)
    vctrl = ring.vctrl_for(TARGET_HZ)
    icp, delta = top.trim(folder, header, netlist, band, vdd, TARGET_HZ, searched[band])
    prepared = cpu_seconds()
    print(f"ngspice CPU ring runs and trim {prepared:.0f} s", file=sys.stderr)

    # MODEL INPUTS
    icp_current, timing = loop_inputs.at_lock(folder / "inputs", header, netlist, vdd, filter_rc[1], icp, vctrl)
    measured = cpu_seconds()
    print(f"ngspice CPU model inputs {measured - prepared:.0f} s", file=sys.stderr)

    # SETTLING RUN
    bias = top.settled_bias(folder / "bias", header, netlist, icp, vctrl)
    settled = cpu_seconds()
    print(f"ngspice CPU bias {settled - measured:.0f} s", file=sys.stderr)
    switch, ref_delay, stop = hand_over()
    # A run whose operating point is not found at 10 Gohm (the doubled-wire run at ff) runs once more at 1 Gohm, in
    # a deck of its own, as the aligned-edge runs do. 1 Gohm at vctrl draws about 0.4 nA, 1.2 aC a cycle, under
    # 0.1 ps of static error at that corner's Icp.
    try:
        (folder / "settle.sp").write_text(deck(header, netlist, band, points, icp, vctrl, stop, switch, ref_delay,
                                               bias, step=arguments.step))
        ngspice.run(folder / "settle.sp", stop=stop)
    except ngspice.SimulationError as error:
        print(f"settling run at 10 Gohm: {error}; run again at 1 Gohm", file=sys.stderr)
        (folder / "settle_1g.sp").write_text(deck(header, netlist, band, points, icp, vctrl, stop, switch, ref_delay,
                                                  bias, step=arguments.step, shunt="1e9"))
        ngspice.run(folder / "settle_1g.sp", stop=stop)
    print(f"ngspice CPU settling run {cpu_seconds() - settled:.0f} s", file=sys.stderr)

    time, (ref_pin, fdiv_pin, vctrl_wave, *_) = ngspice.read_wrdata(folder / "waveforms.dat", len(PROBES))
    low, high = points[0][0], points[-1][0]
    if not (low <= vctrl_wave.min() and vctrl_wave.max() <= high):
        raise measure.MeasureError(f"vctrl ran {vctrl_wave.min():.4f} to {vctrl_wave.max():.4f} V, beyond the ring "
                                   f"table's {low} to {high} V")
    reference = measure.crossings(time, ref_pin, vdd / 2)
    reference = reference[reference > switch]
    feedback = measure.crossings(time, fdiv_pin, vdd / 2)
    worst, ppm = measure.lock_figures(reference, feedback)
    cycles, errors = measure.phase_error_track(reference, feedback)

    # MODEL
    loop = loop_model(points, filter_rc, icp_current, timing)
    response, error_pct = agreement(loop, errors, vctrl)
    model_worst, model_ppm = model.lock_figures(response)

    with open(folder / "settle_transient.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["time_ns", "phase_error_ps", "model_phase_error_ps", "vctrl_v", "model_vctrl_v"])
        for index, (edge, error) in enumerate(zip(cycles, errors)):
            modelled = response.error[index] * 1e12 if index < len(response.error) else float("nan")
            modelled_vctrl = response.vctrl[index] if index < len(response.vctrl) else float("nan")
            table.writerow([f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}", f"{modelled:.3f}",
                            f"{np.interp(edge, time, vctrl_wave):.5f}", f"{modelled_vctrl:.5f}"])

    with open(folder / "prediction.txt", "w") as stream:
        stream.write(f"band {band}, vctrl {vctrl:.4f} V on the table, local Kvco {kvco / 1e9:.3f} GHz/V\n")
        stream.write(f"trim: count difference {delta / 1e6:.2f} MHz at icp {top.TRIAL_CODE}, icp {icp}\n")
        stream.write("tuning: " + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in points) + "\n")
        stream.write(f"model: Icp {loop.pump.icp * 1e6:.3f} uA, R {loop.network.r / 1e3:.2f} kohm, "
                     f"C1 {loop.network.c1 * 1e12:.2f} pF, C2 {loop.network.c2 * 1e12:.3f} pF\n")
        stream.write(f"PFD and pump timing measured at icp {icp}, {vctrl:.4f} V: {loop_inputs.timing_line(timing, (16,))}\n")

    print(f"band = {band}")
    print(f"icp = {icp}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"initial_phase_error_ps = {errors[0] * 1e12:.2f}")
    print(f"final_phase_error_ps = {worst * 1e12:.3f}")
    print(f"freq_error_ppm = {ppm:.3f}")
    print(f"model_final_phase_error_ps = {model_worst * 1e12:.3f}")
    print(f"model_freq_error_ppm = {model_ppm:.3f}")
    print(f"model_error_pct = {error_pct:.2f}")
    print(f"final_vctrl_v = {vctrl_wave[-1]:.4f}")
    for name, value in loop_inputs.figures(timing, icp_current).items():
        print(f"{name} = {value}")
    print(f"ngspice CPU {cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        ngspice.fail(str(error))

"""Model bench: the ring at mid in every band, the control logic's RTL choosing the bands and trim codes from
them, the tuning runs and Icp there, the lock from reset through the RTL, then the linear loop's crossover and
margin over every outcome."""

import csv
import dataclasses
from dataclasses import dataclass
import importlib.util
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import jitter, loop_inputs, measure, measure_model, model, ngspice, ring, top  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# TUNING RUN TIMING
# A level settles for 0.75 of the band's period at mid and is read over 1.55 periods of a level 1.2 times
# slower than mid (0.2 V ran at most 13.5% slower at tt, ss and ff). Against the earlier settle of 0.98 of a
# period, the trim's count difference moved by 0.5% at most.
TUNE_SETTLE = 0.75
TUNE_READ = 1.55
FULL_SLOWDOWN = 1.2


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def stopped_at_end(log_text, stop):
    """Whether a run's log says that its step collapsed at its stop time and nowhere else."""
    found = re.findall(r"timestep too small; time = (\S+?),", log_text, re.I)
    return len(found) == 1 and abs(float(found[0]) - stop) <= ngspice.TOLERANCE * stop


def tuning_timing(band, period):
    """Timing of a tuning run in band from its period at mid vctrl, never longer than the band's default."""
    default = ring.default_timing(band)
    slowest = FULL_SLOWDOWN * period
    settle = round(TUNE_SETTLE * period, 11)
    read = np.ceil(TUNE_READ * slowest / 1e-11) * 1e-11      # the deck's times are kept to 10 ps
    timing = ring.Timing(start=round(0.1e-9 + 0.5 * slowest, 11), settle=settle, dwell=round(settle + read, 11),
                         step=default.step)
    return default if timing.dwell >= default.dwell else timing


class Rings:
    """Ring runs of one corner: one count at mid vctrl in every band, and one run over the tuning levels and the
    trim's two levels in each band that the control logic keeps."""

    def __init__(self, folder, header, netlist, vdd, trim_levels):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.trim_levels = trim_levels
        self.periods, self.curves, self.deltas = {}, {}, {}

    def run(self, name, band, levels, period, timing):
        try:
            counts = ring.frequencies(self.folder / name, self.header, self.netlist, band, levels, self.vdd, timing)
        except ngspice.SimulationError:
            # Band 2's tuning run at ss stopped with "timestep too small" at its stop time, after every level had
            # been read, and again with its start 10 ps later. Such a run is made once more with every level 10 ps
            # longer, in a folder of its own.
            log = self.folder / name / "ring.log"
            stop = timing.start + timing.dwell * len(levels)
            if not (log.is_file() and stopped_at_end(log.read_text(errors="replace"), stop)):
                raise
            timing = dataclasses.replace(timing, dwell=round(timing.dwell + 10e-12, 11))
            counts = ring.frequencies(self.folder / f"{name}_later", self.header, self.netlist, band, levels, self.vdd,
                                      timing)
        for level, frequency in counts:
            if not (np.isfinite(frequency) and frequency > 0):
                raise ngspice.SimulationError(f"band {band} gave {frequency} Hz at {level:.4f} V")
            if period is not None and 1 / frequency > period:
                raise ngspice.SimulationError(f"band {band} ran at {frequency / 1e9:.4f} GHz at {level:.4f} V, "
                                              f"slower than the {period * 1e12:.0f} ps its timing was sized for")
        return counts

    def at_mid(self, band):
        if band not in self.periods:
            bound = measure_model.period_bound(band, self.periods)
            (_, frequency), = self.run(f"mid{band:02d}", band, [0.5 * self.vdd], bound, ring.sized_timing(band, bound))
            self.periods[band] = 1 / frequency
        return 1 / self.periods[band]

    def tune(self, band):
        """The band's tuning table [(vctrl, frequency)] and its trim count difference in Hz."""
        if band not in self.curves:
            self.at_mid(band)
            levels = list(measure_model.LEVELS) + list(self.trim_levels)
            slowest = FULL_SLOWDOWN * self.periods[band]
            counts = self.run(f"tune{band:02d}", band, levels, slowest, tuning_timing(band, self.periods[band]))
            self.curves[band] = counts[:len(measure_model.LEVELS)]
            self.deltas[band] = counts[-1][1] - counts[-2][1]
        return self.curves[band], self.deltas[band]


# TEMPERATURE ENDS
# The control logic trims only on a loss of lock, a RATIO write, CTRL.restart or en, and a change of temperature
# loses no lock, so the loop is also judged with the band and icp that the RTL sets at one end of the range, held
# while the die goes to the other end.
TEMPERATURE_ENDS = (-20.0, 105.0)


@dataclass
class Side:
    """A corner at one temperature: its header, ring runs, the RTL's bands and trims there, and Icp."""
    temp: float
    header: str
    rings: Rings
    bands: dict
    trims: dict


def trimmed_at(folder, header, netlist, vdd, corner, filter_rc, timing, logic, stage):
    """Side of the corner under header: the trim's levels, every band at mid, the RTL's band search, the kept
    bands' tuning runs and the RTL's trim. The PFD and pump timing that the trim run's file carries is the
    corner's own, since the loop closes only after the trim has set its code."""
    trim_levels = top.trim_levels(folder / "trim", header, netlist, vdd)
    rings = Rings(folder, header, netlist, vdd, trim_levels)
    for band in reversed(range(measure_model.BANDS)):
        rings.at_mid(band)
    bands = measure_model.searched_bands(
        logic.partial(f"search_{stage}", "model_search", corner_data(corner, vdd, filter_rc, trim_levels, rings)))
    for band in sorted(set(bands.values())):
        rings.tune(band)
    data = corner_data(corner, vdd, filter_rc, trim_levels, rings, rings.curves, timing)
    trims = measure_model.trimmed_codes(logic.partial(f"trim_{stage}", "model_trim", data), bands)
    temp = measure_model.header_temperature(Path(header).read_text())
    return Side(temp, header, rings, bands, trims)


def held_cases(trimmed, running, folder, netlist, vdd, filter_rc):
    """Cases of the bands and codes that the RTL set on side trimmed, held while the die runs at side running:
    each band's tuning table and every judged code's Icp come from running's own runs."""
    icps = loop_inputs.pump_currents(folder / f"icp_held_{trimmed.temp:g}", running.header, netlist, vdd,
                                     measure_model.held_codes(trimmed.trims))
    cases = []
    for ratio, band in trimmed.bands.items():
        curve, _ = running.rings.tune(band)
        cases += measure_model.band_cases(ratio, band, trimmed.trims[ratio], curve, trimmed.rings.deltas[band], icps,
                                          filter_rc, trim_temp=trimmed.temp, run_temp=running.temp)
    return cases


# PFD AND PUMP AT THE LOCK POINTS
def lock_vctrl(curve, ratio):
    try:
        return model.Ring.from_points(curve).vctrl_for(ratio * measure_model.REFERENCE_HZ)
    except model.ModelError:
        raise measure.MeasureError(f"the tuning run {curve} does not reach N = {ratio}") from None


def edges_at(folder, header, netlist, vdd, c1, points, icps):
    """{ratio: loop_inputs.Edges} at each ratio's code and vctrl on the shared grid, with Icp from the sweep
    icps."""
    found = {}
    for ratio, (code, vctrl) in points.items():
        vctrl = loop_inputs.on_grid(vctrl)
        found[ratio] = loop_inputs.shared_aligned(folder / f"n{ratio}_icp{code}", header, netlist, vdd, c1, code,
                                                  vctrl, measure_model.icp_at(icps, code, vctrl))
    return found


def timing_of(edges, lead, lag):
    """The corner's timing from the edges at N = 16 and N = 8: the shorter reset pulse and the slower turn-on."""
    return measure_model.Timing(min(edges[16].reset, edges[8].reset), max(edges[16].turn_on, edges[8].turn_on),
                                edges[16].static, edges[8].static, lead, lag)


# CONTROL LOGIC RUNS
def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_data(corner, vdd, filter_rc, trim_levels, rings, tuned=(), timing=None):
    """A partial corner file for the RTL runs before the Icp sweep: the mid counts, the tuning tables of the
    bands in tuned, and the PFD and pump timing once it has been measured."""
    r, c1, c2 = filter_rc
    data = {"corner": corner, "vdd": vdd, "filter": {"r": r, "c1": c1, "c2": c2},
            "trim_levels": {"idle": trim_levels[0], "high": trim_levels[1], "code": top.TRIAL_CODE},
            "mid": {band: 1 / period for band, period in sorted(rings.periods.items())},
            "bands": {band: {"vctrl": [v for v, _ in rings.curves[band]],
                             "frequency": [f for _, f in rings.curves[band]],
                             "trim_difference": rings.deltas[band]} for band in sorted(tuned)}}
    if timing is not None:
        data["timing"] = {name: getattr(timing, name) for name in ("reset", "turn_on", "static_n16", "static_n8",
                                                                  "lead", "lag")}
    return data


class Logic:
    """The control logic's RTL in Icarus under the logic bench's test module, one run for each stage."""

    def __init__(self, folder, corner):
        self.folder, self.corner = Path(folder) / "logic", corner
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runner = load("logic_runner", "benches/logic/run.py")
        self.built = False

    def run(self, stage, test, cases_folder):
        results = self.folder / f"{stage}.jsonl"
        self.runner.simulate(self.folder, results, rf"\.{test}/", {"MODEL_CASES": str(cases_folder),
                                                                    "MODEL_CORNER": self.corner},
                             build=not self.built, log_name=f"{stage}.log")
        self.built = True
        if not results.is_file():
            raise measure.MeasureError(f"the RTL's {stage} run wrote no result, see {self.folder / stage}.log")
        return measure_model.read_results(results.read_text())

    def partial(self, stage, test, data):
        cases_folder = self.folder / stage
        cases_folder.mkdir(exist_ok=True)
        (cases_folder / f"model_{self.corner}.json").write_text(json.dumps(data, indent=1) + "\n")
        return self.run(stage, test, cases_folder)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    params = measure_model.header_params(Path(header).read_text())
    filter_rc = measure_model.filter_values(Path(netlist).read_text(), params)

    # TRIM LEVELS
    trim_levels = top.trim_levels(folder / "trim", header, netlist, vdd)

    # MID COUNTS
    # From the slowest band to the fastest, so that each count's timing is sized on the slower band beside it
    rings = Rings(folder, header, netlist, vdd, trim_levels)
    search_start = cpu_seconds()
    for band in reversed(range(measure_model.BANDS)):
        rings.at_mid(band)
    mid_runs = len(rings.periods)

    # BAND SEARCH IN THE RTL
    logic_start = cpu_seconds()
    logic = Logic(folder, corner)
    bands = measure_model.searched_bands(
        logic.partial("search", "model_search", corner_data(corner, vdd, filter_rc, trim_levels, rings)))
    logic_cpu = cpu_seconds() - logic_start

    # TUNING AND TRIM COUNTS
    tuning_start = cpu_seconds()
    for band in sorted(set(bands.values())):
        rings.tune(band)
    ring_cpu = cpu_seconds()

    # PFD, PUMP AND LOCK_DET AT N = 16
    # The RTL's trim closes the loop at its end, so some timing must be in place before it runs. N = 16 is measured
    # first, at the code that the RTL's rule gives for its count difference, and stands in for N = 8 in the trim
    # run. N = 8 is then measured at the code that the trim run sets, and N = 16 again if its code has moved, its
    # count landing one away. The lock run from reset, on the measured timing, must land on a judged code.
    inputs_start = cpu_seconds()
    lead, lag = loop_inputs.lockdet_thresholds(folder, header, netlist, vdd)
    points = {ratio: (measure_model.expected_code(rings.deltas[bands[ratio]], ratio),
                      lock_vctrl(rings.curves[bands[ratio]], ratio)) for ratio in (16, 8)}
    first_icps = loop_inputs.pump_currents(folder / "icp_first", header, netlist, vdd, [points[16][0]])
    edges = edges_at(folder / "edges", header, netlist, vdd, filter_rc[1], {16: points[16]}, first_icps)
    timing = timing_of({8: edges[16], 16: edges[16]}, lead, lag)
    inputs_cpu = cpu_seconds() - inputs_start

    # GAIN TRIM IN THE RTL
    trim_start = cpu_seconds()
    data = corner_data(corner, vdd, filter_rc, trim_levels, rings, rings.curves, timing)
    trims = measure_model.trimmed_codes(logic.partial("trim", "model_trim", data), bands)
    logic_cpu += cpu_seconds() - trim_start

    # PUMP CURRENT
    codes = set()
    for ratio, outcomes in trims.items():
        for kcount, code in outcomes.values():
            codes.update(measure_model.code_spread(kcount, code))
    icps = loop_inputs.pump_currents(folder / "icp", header, netlist, vdd, sorted(codes))

    # TIMING AT THE RTL'S CODES
    inputs_start = cpu_seconds()
    moved = {ratio: (trims[ratio][1.0][1], vctrl) for ratio, (code, vctrl) in points.items()
             if ratio == 8 or trims[ratio][1.0][1] != code}
    edges |= edges_at(folder / "edges", header, netlist, vdd, filter_rc[1], moved, icps)
    timing = timing_of(edges, lead, lag)
    inputs_cpu += cpu_seconds() - inputs_start

    # TEMPERATURE ENDS
    ends_start = cpu_seconds()
    native = measure_model.header_temperature(Path(header).read_text())
    sides = {}
    for temp in TEMPERATURE_ENDS:
        if temp == native:
            sides[temp] = Side(native, header, rings, bands, trims)
            continue
        side_folder = folder / f"temp_{temp:g}"
        side_folder.mkdir(exist_ok=True)
        side_header = side_folder / "header.spice"
        side_header.write_text(measure_model.header_at(Path(header).read_text(), temp, Path(header).parent))
        sides[temp] = trimmed_at(side_folder, str(side_header), netlist, vdd, corner, filter_rc, timing, logic,
                                 f"{temp:g}")
    cold, hot = (sides[temp] for temp in TEMPERATURE_ENDS)
    held = held_cases(hot, cold, folder, netlist, vdd, filter_rc) + held_cases(cold, hot, folder, netlist, vdd,
                                                                               filter_rc)
    ends_cpu = cpu_seconds() - ends_start

    r, c1, c2 = filter_rc
    with open(folder / "model_inputs.txt", "w") as stream:
        stream.write(f"corner {corner}: R {r / 1e3:.3f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF\n")
        stream.write(f"trim levels: idle {trim_levels[0]:.4f} V, trim high {trim_levels[1]:.4f} V\n")
        stream.write("search at mid vctrl: " + ", ".join(f"{band}: {1 / period / 1e9:.4f} GHz"
                                                          for band, period in sorted(rings.periods.items())) + "\n")
        for ratio, band in bands.items():
            stream.write(f"N = {ratio}: band {band}, kept [{band}]\n")
        for band, curve in sorted(rings.curves.items()):
            stream.write(f"band {band}: " + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in curve) +
                         f"; trim difference {rings.deltas[band] / 1e6:.3f} MHz\n")
        for side in (cold, hot):
            if side.temp != native:
                stream.write(f"at {side.temp:g} C: trim levels {side.rings.trim_levels[0]:.4f} and "
                             f"{side.rings.trim_levels[1]:.4f} V; " +
                             ", ".join(f"N = {ratio} band {band} icp {side.trims[ratio][1.0][1]}"
                                       for ratio, band in side.bands.items()) + "\n")
        for code, (levels, currents) in sorted(icps.items()):
            points = ", ".join(f"{v:.2f} V {i * 1e6:.3f} uA" for v, i in zip(levels, currents))
            stream.write(f"icp {code}: {points}\n")
        for ratio, found in sorted(edges.items(), reverse=True):
            stream.write(f"N = {ratio} edges at {loop_inputs.record(found)}\n")
        stream.write(f"PFD and pump timing measured at icp {edges[16].code} (N = 16) and icp {edges[8].code} (N = 8): "
                     f"{loop_inputs.timing_line(timing)}\n")

    # LINEAR LOOP
    cases = []
    for ratio, band in bands.items():
        cases += measure_model.band_cases(ratio, band, trims[ratio], rings.curves[band], rings.deltas[band], icps,
                                          filter_rc, trim_temp=native, run_temp=native)
    lowest, highest, least_margin = measure_model.worst(cases + held)

    # JITTER
    # At 5.0 GHz, in the band and at the code that the RTL sets, with Icp at its mean
    jitter_start = cpu_seconds()
    locked = measure_model.lock_case(cases)
    loop = model.LinearLoop(locked.icp, r, c1, c2, locked.kvco, locked.ratio)
    noise = jitter.estimate(folder / "jitter", header, netlist, vdd, locked.band, locked.vctrl, locked.code, loop,
                            timing.turn_on + timing.reset)
    jitter.write_spectrum(noise, folder / "jitter_spectrum.csv")
    jitter_cpu = cpu_seconds() - jitter_start

    with open(folder / "model_cases.csv", "w", newline="") as stream:
        rows = list(measure_model.rows(cases + held))
        table = csv.DictWriter(stream, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)

    def label(case):
        return (f"N {case.ratio}, band {case.band}, icp {case.code}, Icp x{case.scale:.2f}, set at {case.trim_temp:g} C "
                f"and run at {case.run_temp:g} C")

    for name, case in (("lowest crossover", lowest), ("highest crossover", highest), ("least margin", least_margin)):
        print(f"{name}: {label(case)}", file=sys.stderr)
    print(f"bw_min_mhz = {lowest.crossover_hz / 1e6:.4f}")
    print(f"bw_max_mhz = {highest.crossover_hz / 1e6:.4f}")
    print(f"pm_min_deg = {least_margin.margin_deg:.3f}")
    # The same over the held cases alone, and for each direction of the swing
    swings = (("held", held), ("cooled", [case for case in held if case.run_temp < case.trim_temp]),
              ("heated", [case for case in held if case.run_temp > case.trim_temp]))
    for name, chosen in swings:
        low, high, least = measure_model.worst(chosen)
        print(f"{name}_bw_min_mhz = {low.crossover_hz / 1e6:.4f}")
        print(f"{name}_bw_max_mhz = {high.crossover_hz / 1e6:.4f}")
        print(f"{name}_pm_min_deg = {least.margin_deg:.3f}")
        if name == "held":
            for text, case in (("lowest", low), ("highest", high), ("least margin", least)):
                print(f"{text} held case: {label(case)}", file=sys.stderr)
    # An estimate from the ring's simulated impulse sensitivity and the blocks' device noise, not a transient
    print(f"jitter_rms_ps = {noise.jitter_rms_ps:.3f}")
    for source, value in noise.jitter_ps.items():
        if source != "total":
            print(f"jitter_{re.sub(r'[^a-z0-9]+', '_', source.lower())}_ps = {value:.3f}")
    print(f"closed_loop_3db_max_mhz = {max(case.bandwidth_hz for case in cases) / 1e6:.4f}")
    print(f"cases = {len(cases)}")
    print(f"held_cases = {len(held)}")
    print(f"search_counts = {mid_runs}")
    print(f"tuning_runs = {len(rings.curves)}")
    # Icp at the RTL's code and vctrl of N = 16
    icp_n16 = measure_model.icp_at(icps, edges[16].code, edges[16].vctrl)
    for name, value in loop_inputs.figures(timing, icp_n16, ratios=(16, 8)).items():
        print(f"{name} = {value}")

    # LOCK FROM RESET IN THE RTL
    # After the loop's figures, so that a loop that never locks still reports its margin
    sys.stdout.flush()
    # The corner file is written by the same converter as make model-cases, from this run's own folder
    lock_start = cpu_seconds()
    generated = f"by benches/model.py (tools/model_cases.py) from the model bench's run at {corner} in {folder}"
    load("model_cases", "tools/model_cases.py").write_corner(folder, corner, folder, generated)
    locks = measure_model.lock_results(logic.run("lock", "model_lock", folder), bands)
    (slow_ratio, lock_time), (far_ratio, lock_error) = measure_model.worst_lock(locks)
    logic_cpu += cpu_seconds() - lock_start
    for ratio, (code, own) in measure_model.check_lock_codes(locks, trims).items():
        print(f"N {ratio} locked at icp {code}, a judged code beside its trim run's {own}", file=sys.stderr)

    with open(folder / "rtl_outcomes.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["ratio", "band", *(f"{name}_{scale:.2f}" for scale in measure_model.scales()
                                           for name in ("kcount", "icp")), "lock_time_us", "freq_error_ppm"])
        for ratio, band in bands.items():
            outcome = [value for scale in measure_model.scales() for value in trims[ratio][scale]]
            table.writerow([ratio, band, *outcome, f"{locks[ratio][0]:.3f}", f"{locks[ratio][1]:.4f}"])

    print(f"ngspice and Icarus CPU {cpu_seconds():.0f} s: {mid_runs} mid counts {logic_start - search_start:.0f} s, "
          f"{len(rings.curves)} tuning runs {ring_cpu - tuning_start:.0f} s, RTL runs {logic_cpu:.0f} s, "
          f"PFD, pump and lock_det {inputs_cpu:.0f} s, temperature ends {ends_cpu:.0f} s, jitter {jitter_cpu:.0f} s",
          file=sys.stderr)
    print(f"slowest lock: N {slow_ratio}; largest frequency error at lock: N {far_ratio}", file=sys.stderr)
    # From the RTL in Icarus with the loop model as its analog side, not a transistor run
    print(f"lock_time_us = {lock_time:.3f}")
    print(f"lock_freq_error_ppm = {lock_error:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        ngspice.fail(str(error))

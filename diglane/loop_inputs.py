"""The sampled loop model's inputs from short transistor runs of the corner's own cells: Icp at the pump's codes,
and the PFD's reset pulse, the pump's turn-on and the static phase error at aligned edges."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diglane import finfet, lockdet, measure, measure_div, measure_model, ngspice, shared, top
from diglane.measure_pump import mean_before, turn_on_time

PERIOD = 1 / top.REFERENCE_HZ

# PUMP CURRENT
# A DC sweep of bias_cgm and cp_core found no operating point at ff for some codes (gmin and source stepping
# failed), so Icp comes from one transient from 0 V, as in the trim's levels: the bias starts within 50 ns
# and the copies, which have no loop, follow each vctrl step within nanoseconds.
ICP_SETTLE = 150e-9
ICP_DWELL = 20e-9
ICP_RAMP = 1e-9
ICP_AVERAGE = 5e-9


def icp_times(count):
    """End of each level's dwell, where its current is read."""
    return [ICP_SETTLE + ICP_DWELL * index for index in range(count)]


def icp_deck(header, netlist, vdd, codes, levels):
    """bias_cgm and one cp_core for each code, its up source off and its dn source on, its output and dummy node
    on vctrl, which steps through the levels; the current through vi<code> is that code's Icp."""
    ends = icp_times(len(levels))
    wave = [(0.0, levels[0])]
    for end, level in zip(ends[:-1], levels[1:]):
        wave += [(end, wave[-1][1]), (end + ICP_RAMP, level)]
    stop = ends[-1]
    pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in wave)
    lines = ["* pump current at the trim's codes", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", f"Vhigh high 0 {vdd}", f"Vc vctrl 0 pwl({pwl})",
             "Xbias en ibias vdd 0 bias_cgm"]
    for code in codes:
        pins = " ".join(f"c{code}b{bit}" for bit in reversed(range(5)))
        lines += [f"Vb{code}_{bit} c{code}b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]
        lines += [f"Vi{code} vctrl o{code} 0",
                  f"X{code} 0 high high 0 o{code} vctrl high 0 {pins} en 0 ibias vdd 0 cp_core"]
    lines += [".options method=trap rshunt=1e12", ".control", f"tran 0.1n {stop:.6g} 0 1n uic",
              "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
              "wrdata icp.dat " + " ".join(f"i(vi{code})" for code in codes), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def read_currents(path, codes, levels):
    time, currents = ngspice.read_wrdata(path, len(codes))
    ends = icp_times(len(levels))
    if not time[-1] >= ends[-1] * (1 - 1e-9):
        raise ngspice.SimulationError(f"{path} ends at {time[-1]:g} s, before the last level's reading")
    rows = [[mean_before(time, current, end, ICP_AVERAGE) for end in ends] for current in currents]
    return measure_model.icp_table(codes, levels, rows)


def pump_currents(folder, header, netlist, vdd, codes):
    """{code: (levels, currents)} over measure_model.LEVELS."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = icp_deck(header, netlist, vdd, codes, measure_model.LEVELS)
    (folder / "icp.sp").write_text(text)
    ngspice.run(folder / "icp.sp", stop=stop)
    return read_currents(folder / "icp.dat", codes, measure_model.LEVELS)


# ALIGNED EDGES
# Each run starts and stops in the middle of ref's low half, so a run that goes on from the one before keeps
# the clocks' low time.
FIRST_EDGE = PERIOD / 4
# After the bias's own settling with both switches off, the amplifier rebalances the up source under the pulses
# over about ten cycles. Ten cycles at a 5 ps step left the next three at 2 ps within 0.0013, 0.0005 and 0.0003 fC
# of their final charge at tt, 0.13 ps of offset at most. At 10 ps the run of N = 8 at tt stopped with "timestep
# too small" on ref's driver at its first edge; with 100 Newton iterations allowed a step it ran, and the static
# error from its end state moved by 0.03 ps (N = 16, tt). A settling run that still stops runs again at 5 ps.
# With the converter of 65f02e4 the settling run's operating point at ff (single wires, N = 16) failed at both
# steps with 10 Gohm on every node, and found it at 1 Gohm; the last two rungs run at 1 Gohm, and the offsets' run
# keeps the shunt of the rung that ran. 1 Gohm adds vctrl / 1 Gohm, about 0.4 nA, to vhold's current in every
# cycle alike: 1.3 aC a cycle, 0.04 ps of static error at 30 uA (doc/failures.rst).
SETTLE_CYCLES = 10
SETTLE_STEPS = (("10p", "itl4=100", 1e10), ("5p", "", 1e10), ("10p", "itl4=100", 1e9), ("5p", "", 1e9))
# Against 1 ps at tt, 2 ps moved the static error by 0.02 ps, the turn-on by 0.3 ps and the reset pulse by under
# 0.1 ps, for half the CPU; 4 ps moved the static error by 0.1 ps and the turn-on by 0.8 ps.
STEP = "2p"
OFFSET = 10e-12         # either side of aligned, within the linear span of every corner's reset pulse
LONE = 400e-12          # one source on alone this long, past the on-current window
ON_WINDOW = (250e-12, 350e-12)      # after the gate's edge, where the current is taken as on (pump bench)
OFFSETS = (0.0, OFFSET, -OFFSET, LONE, -LONE)
BALANCED = 3            # the first cycles of OFFSETS, which give the balance
PROBES = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)", "v(xfilter.vc1)")


def drivers(net, pin, vss="vss"):
    """Two inverters from net to the detector pin, the last a 2-fin slvt one as the divider's output stage."""
    inverted = f"{net}b"
    lines = [finfet.line(f"{net}1n", inverted, net, vss, vss, "nmos_rvt", 2),
             finfet.line(f"{net}1p", inverted, net, "vdd", "vdd", "pmos_rvt", 2),
             finfet.line(f"{net}2n", pin, inverted, vss, vss, "nmos_slvt", 2),
             finfet.line(f"{net}2p", pin, inverted, "vdd", "vdd", "pmos_slvt", 2)]
    return lines + [f"cw_{name} {name} {vss} {{0.15f*wirefac}}" for name in (net, inverted, pin)]


def feedback_clock(offsets):
    """fb's clock, its rising edge offsets[k] after ref's k-th. Each move is made in the middle of the low half
    before the edge that it moves, where any offset up to a quarter period leaves the clock low."""
    delay = f"{FIRST_EDGE + offsets[0]:.6e}"
    for index in range(1, len(offsets)):
        if offsets[index] != offsets[index - 1]:
            move = FIRST_EDGE + (index - 0.25) * PERIOD
            delay = f"(time < {move:.6e} ? {delay} : {FIRST_EDGE + offsets[index]:.6e})"
    return f"bfb fbsource 0 v={{vdd}}*0.5*(1+tanh(20*sin(2*pi*{top.REFERENCE_HZ:.6e}*(time-{delay}))))"


def aligned_deck(header, netlist, icp, vctrl, state, offsets, step, keep_state=False, options="", shunt=1e10):
    """pfd, lock_det, bias, pump and filter with the ring's input, under the locked state's controls, ref and fb
    each through 200 ohm and two inverters. vctrl is held at the locked level by vhold, whose current is the
    pump's and the filter's."""
    stop = FIRST_EDGE + (len(offsets) - 0.25) * PERIOD
    lines = ["* pfd and pump at aligned edges", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{finfet.level("charge_pump")}"', "vsupply vdd 0 {vdd}", "ven en 0 {vdd}"]
    lines += [f"v{pin} {pin} 0 {'{vdd}' if level else 0}" for pin, level in top.loop_controls().items()]
    lines += [f"vicp{4 - index} icp{4 - index} 0 {'{vdd}' if bit else 0}" for index, bit in enumerate(top.bits(icp))]

    # CLOCKS
    lines += [top.clock("ref", "refsource", FIRST_EDGE), feedback_clock(offsets)]
    for net in ("ref", "fb"):
        lines += [f"r{net} {net}source {net}_in 200"] + drivers(f"{net}_in", net, "0")

    lines += ["xpfd ref fb cp_en up upb dn dnb vdd 0 pfd",
              "xlock up dn ref phase_ok vdd 0 lock_det",
              "xbias en ibias vdd 0 bias_cgm",
              "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump_trim",
              "xfilter vctrl force fsel1 fsel0 vdd 0 lpf",
              "xvi vctrl en vring enb vdd 0 vco_vi",
              f"vhold vctrl 0 {vctrl:.6f}",
              # From the bias settled with vctrl held (top.settled_bias), or from the end of the run before, with
              # every node voltage held for the operating point
              f'.include "{state}"',
              # 10 Gohm on every node, as in the spur deck, whose operating point at ff converges only with it,
              # or 1 Gohm (SETTLE_STEPS)
              f".options rshunt={shunt:g} {options}".rstrip(),
              ".control", f"tran 1p {stop:.6e} 0 {step}", "let tend = time[length(time)-1]",
              'echo "tstop_reached = $&tend"']
    lines += ["write state.raw"] if keep_state else ["wrdata aligned.dat " + " ".join(PROBES)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def state_ic(raw, path):
    """Every node voltage at the end of a run as .ic lines."""
    point = ngspice.last_point(raw)
    Path(raw).unlink()
    Path(path).write_text("".join(f".ic {name}={value:.9g}\n" for name, value in point.items()
                                  if name.startswith("v(") and "#" not in name))
    return Path(path)


@dataclass(frozen=True)
class Edges:
    code: int
    vctrl: float            # V
    reset: float            # s
    turn_on: float          # s
    static: float           # feedback less reference at balance, s
    slope: float            # net charge per cycle and second of offset near balance, A
    offsets: tuple          # at the pins, of the balanced cycles, s
    charges: tuple          # their net charges, C


def read_aligned(path, vdd, c1, offsets=OFFSETS):
    """aligned_figures of the run of aligned_deck written at path."""
    t, (ref, fb, up, dn, current, vc1) = ngspice.read_wrdata(path, len(PROBES))
    return aligned_figures(t, ref, fb, up, dn, current, vc1, vdd, c1, offsets)


def aligned_figures(t, ref, fb, up, dn, current, vc1, vdd, c1, offsets=OFFSETS):
    """(reset, turn-on, static error, slope, pin offsets, charges) of a run with OFFSETS: the balanced cycles
    first, then up alone and dn alone."""
    level = vdd / 2
    wanted = FIRST_EDGE + PERIOD * np.arange(len(offsets))
    references = measure.crossings(t, ref, level)
    if len(references) != len(wanted) or np.any(np.abs(references - wanted) > PERIOD / 4):
        raise measure.MeasureError(f"{len(references)} rising ref edges at the pins where {len(wanted)} were set")
    edges, pins = measure.phase_error_track(references, measure.crossings(t, fb, level))
    if len(edges) != len(wanted) or np.any(np.abs(pins - np.asarray(offsets)) > 20e-12):
        raise measure.MeasureError(f"fb's edges at the pins lie {np.round(pins * 1e12, 1)} ps from ref's, where "
                                   f"{np.round(np.asarray(offsets) * 1e12, 1)} ps were set")
    starts = wanted - PERIOD / 4

    # RESET PULSE
    aligned = [index for index in range(BALANCED) if offsets[index] == 0]
    widths = {}
    for name, wave in (("up", up), ("dn", dn)):
        rising, falling = measure.crossings(t, wave, level), measure.crossings(t, wave, level, rising=False)
        found = []
        for index in aligned:
            inside = rising[(rising > starts[index]) & (rising < starts[index] + PERIOD)]
            if len(inside) != 1:
                raise measure.MeasureError(f"{len(inside)} {name} pulses in aligned cycle {index}")
            found.append(measure_div.pulse_widths(inside, falling)[0])
        widths[name] = found
    reset = measure_model.reset_pulse(widths["up"], widths["dn"])

    # STATIC ERROR
    charges = measure_model.cycle_charges(t, current, vc1, c1, starts[:BALANCED], PERIOD)
    static, slope = measure_model.balance(pins[:BALANCED], charges)

    # TURN-ON
    middles, means = measure_model.step_means(t, current)
    times = []
    for index, wave, sign in ((BALANCED, up, 1), (BALANCED + 1, dn, -1)):
        gate = np.interp(middles, t, wave)
        window = (middles > starts[index]) & (middles < starts[index] + PERIOD)
        rises = measure.crossings(middles[window], gate[window], level)
        if len(rises) == 0:
            raise measure.MeasureError(f"no gate edge in the cycle of the {'up' if sign > 0 else 'dn'} source alone")
        times.append(turn_on_time(middles, gate, sign * means, vdd, starts[index], rises[0] + ON_WINDOW[1],
                                  (rises[0] + ON_WINDOW[0], rises[0] + ON_WINDOW[1])))
    turn_on = measure_model.worst_turn_on(times)
    return reset, turn_on, static, slope, tuple(pins[:BALANCED]), tuple(charges)


def measure_edges(folder, header, netlist, vdd, c1, icp, vctrl):
    """Edges at code icp and vctrl, from the bias settled alone, SETTLE_CYCLES at aligned edges and then OFFSETS."""
    folder = Path(folder)
    bias = top.settled_bias(folder / "bias", header, netlist, icp, vctrl)
    state = folder / "bias_state.ic"
    state.write_text(bias.read_text().replace("v(xdut.", "v("))

    # SETTLING AT ALIGNED EDGES
    for attempt, (step, options, shunt) in enumerate(SETTLE_STEPS):
        run = folder / ("settle" if attempt == 0 else f"settle_{step}" + ("" if shunt == 1e10 else f"_{shunt:.0e}"))
        run.mkdir(parents=True, exist_ok=True)
        text, stop = aligned_deck(header, netlist, icp, vctrl, state, [0.0] * SETTLE_CYCLES, step, True, options,
                                  shunt)
        (run / "aligned.sp").write_text(text)
        try:
            ngspice.run(run / "aligned.sp", stop=stop)
        except ngspice.SimulationError:
            if attempt == len(SETTLE_STEPS) - 1:
                raise
            continue
        state = state_ic(run / "state.raw", run / "state.ic")
        break

    # OFFSETS
    (folder / "edges").mkdir(parents=True, exist_ok=True)
    text, stop = aligned_deck(header, netlist, icp, vctrl, state, list(OFFSETS), STEP, shunt=shunt)
    (folder / "edges" / "aligned.sp").write_text(text)
    ngspice.run(folder / "edges" / "aligned.sp", stop=stop)
    reset, turn_on, static, slope, pins, charges = read_aligned(folder / "edges" / "aligned.dat", vdd, c1)
    return Edges(icp, vctrl, reset, turn_on, static, slope, pins, charges)


def checked(edges, icp_current, folder, source=None):
    """edges, once its slope is near icp_current, written to folder's edges.txt."""
    # The slope is the up current that the lagging fb adds, so it must be near Icp
    if not 0.5 < edges.slope / icp_current < 2:
        raise measure.MeasureError(f"the net charge of a cycle rises with fb's lag at {edges.slope * 1e6:.2f} uA, "
                                   f"where Icp is {icp_current * 1e6:.2f} uA")
    Path(folder).mkdir(parents=True, exist_ok=True)
    with open(Path(folder) / "edges.txt", "w") as stream:
        stream.write(record(edges) + "\n")
        for offset, charge in zip(edges.offsets, edges.charges):
            stream.write(f"fb at {offset * 1e12:+.2f} ps: {charge * 1e15:+.4f} fC a cycle\n")
        if source is not None:
            stream.write(f"runs in {source}\n")
    return edges


def aligned(folder, header, netlist, vdd, c1, icp, vctrl, icp_current):
    """Edges at code icp and the locked vctrl, in folder. icp_current, Icp there, bounds the slope of the
    balance."""
    return checked(measure_edges(folder, header, netlist, vdd, c1, icp, vctrl), icp_current, folder)


# SHARED LOCK POINTS
# The model bench's N = 16 point and the settle and lock benches' points are one lock point at a corner when
# their codes agree, so they share one run (diglane/shared.py) with vctrl held on a 1 mV grid.
VCTRL_GRID = 1e-3
ALIGNED_CELLS = ("pfd", "lock_det", "bias_cgm", "cp_amp", "cp_core", "lpf", "vco_vi")


def on_grid(vctrl):
    return round(round(vctrl / VCTRL_GRID) * VCTRL_GRID, 6)


def encode_edges(edges):
    return {"code": edges.code, "vctrl": edges.vctrl, "reset": edges.reset, "turn_on": edges.turn_on,
            "static": edges.static, "slope": edges.slope, "offsets": [float(value) for value in edges.offsets],
            "charges": [float(value) for value in edges.charges]}


def decode_edges(data):
    return Edges(int(data["code"]), float(data["vctrl"]), float(data["reset"]), float(data["turn_on"]),
                 float(data["static"]), float(data["slope"]), tuple(float(value) for value in data["offsets"]),
                 tuple(float(value) for value in data["charges"]))


def shared_aligned(folder, header, netlist, vdd, c1, icp, vctrl, icp_current, root=None):
    """Edges at code icp and vctrl on VCTRL_GRID, run once for every bench of a sign-off run at that point; vctrl
    must already lie on the grid."""
    if abs(vctrl - on_grid(vctrl)) > 1e-9:
        raise measure.MeasureError(f"vctrl {vctrl:.6f} V is not on the {VCTRL_GRID * 1e3:g} mV grid")
    decks = [top.settled_deck("header", "netlist", icp, vctrl),
             aligned_deck("header", "netlist", icp, vctrl, "state", [0.0] * SETTLE_CYCLES, "step", True)[0],
             aligned_deck("header", "netlist", icp, vctrl, "state", list(OFFSETS), STEP)[0]]
    digest = shared.key(header, netlist, ALIGNED_CELLS, Path(finfet.level("charge_pump")).read_text(), *decks,
                        SETTLE_STEPS, f"{c1:.9e}", f"{vdd:.6f}")
    edges, where = shared.once("aligned", digest,
                               lambda run: measure_edges(run, header, netlist, vdd, c1, icp, vctrl),
                               encode_edges, decode_edges, root)
    return checked(edges, icp_current, folder, where)


def record(edges):
    return (f"icp {edges.code} at {edges.vctrl:.4f} V: reset {edges.reset * 1e12:.1f} ps, turn-on "
            f"{edges.turn_on * 1e12:.2f} ps, static error {edges.static * 1e12:.2f} ps, net charge slope "
            f"{edges.slope * 1e6:.2f} uA")


def lockdet_thresholds(folder, header, netlist, vdd):
    """(lead, lag) of lock_det at this corner, from the run that the benches of this sign-off share, and a note
    in folder of where it ran."""
    found, where = lockdet.shared_thresholds(header, netlist, vdd)
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "lockdet.txt").write_text(f"lock_det thresholds from the runs in {where}\n")
    return lockdet.bracketed(found)


# ONE LOCK POINT
def at_lock(folder, header, netlist, vdd, c1, code, vctrl):
    """(Icp in A, measure_model.Timing) at one code and the vctrl that locks, with the static error at N = 16
    standing for both ratios."""
    folder = Path(folder)
    vctrl = on_grid(vctrl)
    icp = measure_model.icp_at(pump_currents(folder / "icp", header, netlist, vdd, [code]), code, vctrl)
    edges = shared_aligned(folder / "aligned", header, netlist, vdd, c1, code, vctrl, icp)
    lead, lag = lockdet_thresholds(folder, header, netlist, vdd)
    return icp, measure_model.Timing(edges.reset, edges.turn_on, edges.static, edges.static, lead, lag)


def figures(timing, icp, ratios=(16,)):
    """{figure: text} of the measured inputs, as a bench prints them."""
    found = {"reset_pulse_ps": f"{timing.reset * 1e12:.1f}", "turn_on_ps": f"{timing.turn_on * 1e12:.2f}"}
    found |= {f"static_n{ratio}_ps": f"{getattr(timing, f'static_n{ratio}') * 1e12:.2f}" for ratio in ratios}
    return found | {"threshold_lead_ps": f"{timing.lead * 1e12:.1f}", "threshold_lag_ps": f"{timing.lag * 1e12:.1f}",
                    "icp_ua": f"{icp * 1e6:.3f}"}


def timing_line(timing, ratios=(16, 8)):
    statics = " and ".join(f"{getattr(timing, f'static_n{ratio}') * 1e12:.2f} ps (N = {ratio})" for ratio in ratios)
    return (f"reset {timing.reset * 1e12:.1f} ps, turn-on {timing.turn_on * 1e12:.2f} ps, static error {statics}, "
            f"lock_det {timing.lead * 1e12:.1f} and {timing.lag * 1e12:.1f} ps")

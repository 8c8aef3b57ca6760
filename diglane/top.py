"""Decks of the whole transistor loop, from the top level spice/diglane.sp."""

from pathlib import Path

import numpy as np

from diglane import finfet, measure, ngspice, ring, rtl
from diglane.measure_pump import mean_before

LEVELS = ["charge_pump", "vco", "spine", "lanes", "mmd", "diglane"]
REFERENCE_HZ = 312.5e6
FSEL_SHARES = (0.36, 0.50, 0.64)    # lpf's ladder taps, of vdd


def clock(name, node, delay):
    """A B-source clock at the reference frequency whose rising edge crosses vdd/2 at delay + k/f, with 20 to
    80% edges of about 30 ps. It has no breakpoints: on this kit a pulse source's breakpoints stall
    the whole-loop transient with 'timestep too small'."""
    return f"b{name} {node} 0 v={{vdd}}*0.5*(1+tanh(20*sin(2*pi*{REFERENCE_HZ:.6e}*(time-{delay:.6e}))))"


def bits(value, width=5):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def loop_controls():
    """{pin: 0 or 1} of the loop controls that the RTL drives once the loop is closed (its locked state)."""
    locked = rtl.levels()["locked"]
    return {pin: int(level != 0) for pin, level in locked.pins().items() if pin in ("cp_en", "force", "fsel1", "fsel0", "trim")}


def deck(header, netlist, band, ratio, icp, vctrl, stop, switch=None, ref_delay=0.0, step="4p",
         probes=("ref", "fdiv", "vctrl", "phase_ok"), averaged_cycles=16, state=None, keep_state=False, lanes="lanes",
         en_edge=None):
    """An ngspice deck of the whole loop, started from the en edge with every node at 0 V but vctrl, or from
    the node voltages of an earlier run (state, an .ic file), with its times counted from that run's end.

    Until switch the reference follows fdiv and vctrl is held at its preset through the test access,
    so the bias, pump and ring start with no error; from switch vctrl is free and the reference is a
    clock whose first rising edge is at ref_delay. With keep_state the run writes every node to state.raw.
    lanes = "lane_caps" gives each phase its lane load as a capacitance. en rises at 20 ps unless the run
    goes on from a state, or en_edge says otherwise."""
    lines = ["* diglane loop", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{finfet.level(lanes if level == "lanes" else level)}"' for level in LEVELS]

    # SUPPLY, ENABLE AND CODES
    en_edge = state is None if en_edge is None else en_edge
    lines += ["vsupply vdd 0 {vdd}", "ven en 0 pulse(0 {vdd} 20p 20p 20p 1 2)" if en_edge else "ven en 0 {vdd}"]
    codes = loop_controls()
    codes |= {f"band{4 - index}": bit for index, bit in enumerate(bits(band))}
    codes |= {f"icp{4 - index}": bit for index, bit in enumerate(bits(icp))}
    codes |= {f"ratio{4 - index}": bit for index, bit in enumerate(bits(ratio))}
    lines += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in codes.items()]

    # REFERENCE
    # A clock behind 200 ohms: real edges, and a source impedance that the PFD input sees.
    switch = 1.0 if switch is None else switch
    lines += [clock("clock", "clock", ref_delay),
              f"bref refsource 0 v={{time < {switch:.6e} ? v(fdiv) : v(clock)}}", "rref refsource ref 200"]

    # LOOP
    ports = "vdd 0 ref en band4 band3 band2 band1 band0 icp4 icp3 icp2 icp1 icp0 ratio4 ratio3 ratio2 ratio1 ratio0 " \
            "cp_en force fsel1 fsel0 trim ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fdiv phase_ok vctrl"
    lines += [f"xdut {ports} diglane"]
    if state:
        lines += [f'.include "{state}"']
    else:
        # The dummy node starts at its balance point, vctrl, as it would sit after calibration.
        lines += [f".ic v(vctrl)={vctrl:.6f} v(xdut.xfilter.vc1)={vctrl:.6f} v(xdut.xpump.vdum)={vctrl:.6f}"]

    # PRESET HOLD
    # 100 ohms from the preset onto the vctrl test access, cut at switch. A B-source has no breakpoint.
    lines += [f"bhold 0 vctrl i={{time < {switch:.6e} ? ({vctrl:.6f} - v(vctrl)) * 0.01 : 0}}"]

    if not keep_state:
        lines += [".save " + " ".join(f"v({probe})" for probe in probes) + " i(vsupply)"]
    # From the en edge the run starts from its .ic values with uic, a settled bias among them: an operating
    # point of the disabled top does not converge with the second-cut ring. A run that goes on from a state
    # starts from an operating point with the saved node voltages held, so the devices' inner nodes, which
    # cannot take an .ic, start where those voltages put them and not at 0 V (doc/failures.rst).
    lines += [".control", f"tran 1p {stop:.6e} 0 {step}" + (" uic" if en_edge else ""), "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"',
              "wrdata waveforms.dat " + " ".join(f"v({probe})" for probe in probes)]
    lines += ["let supply = -i(vsupply)", "meas tran supply_avg avg supply from=%s to=%s" % (f"{max(stop - averaged_cycles / REFERENCE_HZ, 0):.6e}", f"{stop:.6e}")]
    if keep_state:
        lines += ["write state.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Nothing switches in the settling deck after the en edge, so its step is left to the truncation error up to
# 500 ps. Against 10 ps, vctrl, the dummy node, vgp, vga and ibias came out within 0.2 uV at tt, ss and ff, and
# only the force ladder's idle taps differed, by up to 83 uV, for a tenth of the CPU.
SETTLE_STEP = 500e-12


def settled_deck(header, netlist, icp, vctrl, settle=200e-9, step=SETTLE_STEP):
    """The deck of settled_bias, under the node names of the top level."""
    codes = {"force": 0, "fsel1": 0, "fsel0": 1, "trim": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1}
    codes |= {f"icp{4 - index}": bit for index, bit in enumerate(bits(icp))}
    ports = " ".join(codes)
    lines = ["* bias, pump and filter alone", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{finfet.level("charge_pump")}"',
             # The instances and nets of spice/diglane.sp, so that the state names its nodes
             f".subckt bias_part vdd vss en vctrl {ports}",
             "xbias en ibias vdd vss bias_cgm",
             "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd vss charge_pump_trim",
             "xfilter vctrl force fsel1 fsel0 vdd vss lpf",
             ".ends bias_part",
             "vsupply vdd 0 {vdd}", "ven en 0 pulse(0 {vdd} 20p 20p 20p 1 2)"]
    lines += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in codes.items()]
    lines += [f"xdut vdd 0 en vctrl {ports} bias_part",
              f".ic v(vctrl)={vctrl:.6f} v(xdut.xfilter.vc1)={vctrl:.6f} v(xdut.xpump.vdum)={vctrl:.6f}",
              f"bhold 0 vctrl i={{({vctrl:.6f} - v(vctrl)) * 0.01}}",
              ".control", f"tran 1p {settle:.6e} 0 {step:.6e} uic", "let tend = time[length(time)-1]",
              'echo "tstop_reached = $&tend"', "write state.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_bias(folder, header, netlist, icp, vctrl, settle=200e-9, step=SETTLE_STEP):
    """.ic file of the bias, pump and filter settled on their own from the en edge, with vctrl held and both
    pump switches off, under the node names of the top level; the whole top can then start from it.
    Icp and vgp settle within 50 ns (startup bench); the amplifier then brings the dummy node to vctrl with a
    time constant of about 60 ns at tt, and at 200 ns the dummy node is within 1 mV of vctrl. On the chip
    the bias wait before the loop closes is 256 reference cycles, 819 ns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias.sp").write_text(settled_deck(header, netlist, icp, vctrl, settle, step))
    ngspice.run(folder / "bias.sp", stop=settle)
    point = ngspice.last_point(folder / "state.raw")
    (folder / "state.raw").unlink()
    wanted = [name for name in point if (name.startswith("v(xdut.") or name == "v(vctrl)") and "#" not in name]
    path = folder / "bias.ic"
    path.write_text("".join(f".ic {name}={point[name]:.9g}\n" for name in wanted))
    return path


def state_file(raw, path, vctrl, balanced=None):
    """Write the node voltages at the end of a run as .ic lines, with vctrl and the filter set to vctrl. The
    pump's dummy node keeps its own value, which the amplifier has settled. A device's inner nodes cannot be
    given an initial condition, so they are left out, and the run that reads the file starts from an
    operating point with these voltages held (deck).

    With balanced, the .ic file of settled_bias, the bias's and pump's nodes take their settled values and
    the dummy node sits at vctrl: the whole top's start from the en edge with uic kicks vgp off its balance,
    and the amplifier takes longer than the preset run to bring it back."""
    point = ngspice.last_point(raw)
    if balanced:
        settled = {}
        for line in Path(balanced).read_text().splitlines():
            name, _, value = line.removeprefix(".ic ").partition("=")
            if name.startswith(("v(xdut.xpump.", "v(xdut.xbias.")):
                settled[name] = float(value)
        if not settled or not set(settled) <= set(point):
            raise ngspice.SimulationError(f"{balanced} does not name the pump's and bias's nodes of the whole top")
        point |= settled | {"v(xdut.xpump.vdum)": vctrl}
    point |= {"v(vctrl)": vctrl, "v(xdut.xfilter.vc1)": vctrl}
    lines = [f".ic {name}={value:.9g}" for name, value in point.items() if name.startswith("v(") and "#" not in name]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def search_band(folder, header, netlist, vdd, target):
    """The band search of the control logic: five binary steps at mid vctrl, then a count of the band on the
    other side of the target, and the nearer of the two is kept. A target beyond the fastest or slowest band
    returns band 0 or 31, which the tuning check in predict then refuses."""
    mid = 0.5 * vdd
    measured = {}

    def frequency(band):
        if band not in measured:
            (_, found), = ring.frequencies(folder / f"band{band}", header, netlist, band, [mid], vdd)
            if not (np.isfinite(found) and found > 0):
                raise ngspice.SimulationError(f"band {band} gave {found} Hz at mid vctrl")
            measured[band] = found
        return measured[band]

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        # A higher code is a slower band, so the bit stays set while that band is still at or above the target.
        if frequency(trial) >= target:
            band = trial

    # NEIGHBOUR COUNT
    if band < 31 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1
    return band, measured


def predict(folder, header, netlist, vdd, target):
    """(band, vctrl, local Kvco in Hz/V, search counts, tuning curve) at which the ring runs at target."""
    folder = Path(folder)
    band, searched = search_band(folder, header, netlist, vdd, target)
    levels = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
    curve = ring.frequencies(folder / "tuning", header, netlist, band, levels, vdd)
    volts, frequencies = map(np.array, zip(*curve))
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) <= 0) or \
            not frequencies[0] <= target <= frequencies[-1]:
        raise ngspice.SimulationError(f"band {band} does not rise through {target / 1e9:g} GHz between 0.2 and 0.5 V")
    vctrl = float(np.interp(target, frequencies, volts))
    step = int(np.clip(np.searchsorted(volts, vctrl), 1, len(volts) - 1))
    kvco = (frequencies[step] - frequencies[step - 1]) / (volts[step] - volts[step - 1])
    return band, vctrl, float(kvco), dict(sorted(searched.items())), curve


# The gain trim. With C1's node forced to mid, the ring is counted at vctrl with the pump idle and with trim high at
# a trial code, where the pump's current flows through R into the forced node. The two counts differ by
# Kvco Icp R for the trial code, the product that sets the crossover fc = Icp R Kvco / (2 pi N), so icp for the
# target crossover follows from their difference: Icp's spread and drift, R's spread and the ring's local gain
# near mid drop out.
TRIAL_CODE = 4
FC_TARGET_HZ = 4.7e6
# The force path's own resistance (ladder and tap switch) carries the trim current too, so the counted
# difference is Kvco Icp (R + Rforce). Rforce is about a fifth of R at every corner (trim bench, force_shift_pct
# 19.8 to 22.3%), and both scale with rfac.
FORCE_SHARE = 0.2
TRIM_ON = 300e-9        # the pump balances from the en edge first
TRIM_OFF = 1000e-9      # the forced node settles with a tail of about 100 ns through the force switch
TRIM_AVERAGE = 10e-9


def trim_code(trial, delta_hz, ratio):
    """icp code for the target crossover from the count difference delta_hz that the trial code gave; a difference
    that does not rise, or a code outside 1 to 31, is the trim's cal_fail."""
    if delta_hz is None or not np.isfinite(delta_hz) or not np.isfinite(ratio):
        raise ngspice.SimulationError("the trim is missing a count")
    if not delta_hz > 0:
        raise ngspice.SimulationError(f"the ring does not rise with trim high ({delta_hz / 1e6:.3f} MHz, cal_fail)")
    code = round(trial * 2 * np.pi * ratio * FC_TARGET_HZ * (1 + FORCE_SHARE) / delta_hz)
    if not 1 <= code <= 31:
        raise ngspice.SimulationError(f"the trim asks for icp {code}, outside 1 to 31 (cal_fail)")
    return code


def trim_states():
    """(Levels, Levels) that the RTL drives in the trim's idle and high counts. Both must force C1's node with the
    loop open, as the decks below stand them, and the high count must use TRIAL_CODE, as trim_code's rule does."""
    levels = rtl.levels()
    low, high = levels["trim_low"], levels["trim_high"]
    if low.cp_en or high.cp_en or not (low.en and high.en and low.force and high.force and high.trim and not low.trim):
        raise ngspice.SimulationError(f"the RTL's trim states are not forced with the loop open: {low}, {high}")
    if high.icp != TRIAL_CODE:
        raise ngspice.SimulationError(f"the RTL trims at icp {high.icp}, the rule at icp {TRIAL_CODE}")
    return low, high


def trim_levels(folder, header, netlist, vdd):
    """(vctrl in the trim's idle count, vctrl in its high count) from a run of bias, pump and filter alone at the
    levels that the RTL drives in the two states. cp_en is low in both, so the PFD holds both pump switches off."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    low, high = trim_states()
    tap = FSEL_SHARES[low.fsel] * vdd
    before, after = low.pins(), high.pins()
    lines = ["* gain trim levels", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{finfet.level("charge_pump")}"',
             "vsupply vdd 0 {vdd}",
             f"vtrim_source trim_source 0 pwl(0 {before['trim']} {TRIM_ON:.6g} {before['trim']} {TRIM_ON + 30e-12:.6g} "
             f"{after['trim']})",
             finfet.line("1n", "trim_bar", "trim_source", "0", "0", "nmos_rvt", 2),
             finfet.line("1p", "trim_bar", "trim_source", "vdd", "vdd", "pmos_rvt", 2),
             finfet.line("2n", "trim", "trim_bar", "0", "0", "nmos_rvt", 2),
             finfet.line("2p", "trim", "trim_bar", "vdd", "vdd", "pmos_rvt", 2),
             "cw1 trim_bar 0 {0.15f*wirefac}", "cw2 trim 0 {0.15f*wirefac}",
             "xbias en ibias vdd 0 bias_cgm",
             "xpump up upb dn dnb vctrl en trim ibias icp4 icp3 icp2 icp1 icp0 vdd 0 charge_pump_trim",
             "xfilter vctrl force fsel1 fsel0 vdd 0 lpf",
             "vup up 0 0", "vupb upb 0 {vdd}", "vdn dn 0 0", "vdnb dnb 0 {vdd}"]
    lines += rtl.step_sources(low, high, TRIM_ON, [pin for pin in after if pin not in ("trim", "cp_en")])
    # The filter and the dummy node start at the tap, which saves the ladder's slow charge of C1.
    lines += [f".ic v(vctrl)={tap:.4f} v(xfilter.vc1)={tap:.4f} v(xpump.vdum)={tap:.4f}",
              ".options method=trap rshunt=1e12", ".control", f"tran 0.1n {TRIM_OFF:.6g} 0 2n uic",
              "let tend = time[length(time)-1]", 'echo "tstop_reached = $&tend"', "wrdata levels.dat v(vctrl)",
              ".endc", ".end"]
    (folder / "trim.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(folder / "trim.sp", stop=TRIM_OFF)
    time, (vctrl,) = ngspice.read_wrdata(folder / "levels.dat", 1)
    return mean_before(time, vctrl, TRIM_ON, TRIM_AVERAGE), mean_before(time, vctrl, TRIM_OFF, TRIM_AVERAGE)


def trim(folder, header, netlist, band, vdd, target, mid_hz):
    """(icp code, count difference in Hz) that the gain trim sets for band and the ratio target / 312.5 MHz.
    mid_hz, the band's frequency at mid from the search, is taken for the callers' sake; the ring is counted
    again at the two levels that the trim run gives."""
    ratio = target / REFERENCE_HZ
    idle, trimmed = trim_levels(Path(folder) / "trim", header, netlist, vdd)
    (_, idle_hz), (_, trimmed_hz) = ring.frequencies(Path(folder) / "trim", header, netlist, band, [idle, trimmed], vdd)
    delta = trimmed_hz - idle_hz
    return trim_code(TRIAL_CODE, delta, ratio), delta


# The preset run. The ring starts within 1 ns of the en edge and runs steadily from 2 ns, and over the rest of
# the run its own edges give its frequency to tens of ppm (two divider periods scattered by about 100 ppm).
PRESET = 8.2e-9
COUNTED = 2e-9
# The main run's first divider edge is taken at least this long after its start, once the ring has taken up
# the corrected preset.
SETTLE = 2e-9


def ring_rate(time, fclk, level, counted=COUNTED):
    """Mean frequency of the ring's own rising edges after counted."""
    edges = measure.crossings(time, fclk, level)
    edges = edges[edges > counted]
    if len(edges) < 3:
        raise ngspice.SimulationError(f"the ring gave {len(edges)} edges after {counted:g} s in the preset run")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def next_edge(fdiv_edges, length=PRESET, settle=SETTLE):
    """The first divider edge at settle or later in a run that goes on from the end of a preset run of length,
    counted from that end, predicted from the preset's last divider edge at the reference period.
    Against a separate run from the same state this came within 1.3 ps (tt) and 0.2 ps (ff) at a 3 ps step."""
    edges = np.asarray(fdiv_edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)) or edges[-1] > length:
        raise ngspice.SimulationError(f"no divider edge within the {length:g} s preset run to go on from")
    period = 1 / REFERENCE_HZ
    edge = edges[-1] - length + period
    # An edge at settle itself stays, whatever the rounding of the subtraction.
    return edge + period * max(0, int(np.ceil((settle - edge) / period - 1e-9)))


def align(folder, header, netlist, band, ratio, icp, vctrl, kvco, vdd, error, lanes="lanes", step="4p"):
    """(vctrl, switch, ref_delay, state, start) for a clean phase step: the preset that puts the ring on
    ratio times the reference frequency in the whole loop, and a hand-over 1 ns before a divider edge, with the
    clock's first rising edge error seconds after that edge. The main run goes on from state, the node voltages
    at start seconds after the en edge, and switch and ref_delay are counted from there.

    The bias, pump and filter settle on their own first (settled_bias). A short run of the whole loop starts
    from there at the en edge, and its ring count corrects the preset by the ring's own gain. The divider
    edge of the hand-over is predicted from that run's last one (next_edge), in place of a second run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bias = settled_bias(folder / "bias", header, netlist, icp, vctrl)

    # PRESET
    probes = ("ref", "fdiv", "vctrl", "phase_ok", "xdut.fclk")
    (folder / "preset.sp").write_text(deck(header, netlist, band, ratio, icp, vctrl, PRESET, state=bias, en_edge=True,
                                           keep_state=True, lanes=lanes, step=step, probes=probes)
                                      .replace("waveforms.dat", "preset.dat"))
    ngspice.run(folder / "preset.sp", stop=PRESET)
    time, (_, fdiv, _, _, fclk) = ngspice.read_wrdata(folder / "preset.dat", len(probes))
    vctrl += (ratio * REFERENCE_HZ - ring_rate(time, fclk, vdd / 2)) / kvco
    state = state_file(folder / "state.raw", folder / "state.ic", vctrl, balanced=bias)
    (folder / "state.raw").unlink()

    # HAND-OVER
    edge = next_edge(measure.crossings(time, fdiv, vdd / 2))
    return vctrl, edge - 1e-9, edge + error, state, PRESET

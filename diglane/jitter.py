"""Random jitter at 5.0 GHz, estimated from the ring's simulated impulse sensitivity and the devices' .noise.

ngspice devices are silent in a transient, so every figure here is an estimate from simulated sensitivities
and device noise densities, never the jitter of a noiseless run. The ring's sensitivity follows the impulse
sensitivity function of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee),
section III, and its noise density and flicker upconversion that paper's sections IV and V."""

import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from diglane import measure, model, ngspice, ring
from diglane.measure import MeasureError

BOLTZMANN = 1.380649e-23
CARRIER_HZ = 5.0e9
ICP_STEP = 1e-6                 # A a code
NODES = 8                       # ring nodes, each with its own stage's noise
BAND = (1e4, 1e8)               # integration band of the jitter row, Hz

# Reference, divider and PFD are counted together as one input phase noise, flat, referred to the reference.
# The figure is the estimate's requirement on the reference clock with the divider and PFD inside it, not a
# simulated one; ngspice has no noise in the divider's or PFD's transients.
INPUT_FLOOR_DBC = -150.0

# ISF RUN
# The ring's phase step is complete one period after a kick: with one period left out in place of two, the steps
# moved by 0.02 mrad at most (ss and ff, steps of 2 to 4 mrad rms), so the kicks can come every three periods.
KICKS = 20
KICK_PERIODS = 3                # periods between kicks
KICK_SETTLE = 1                 # periods after a kick that the edge train leaves out
KICK_WIDTH = 2e-12
KICK_CHARGE = 0.4e-15           # C, about 1% of the node's swing charge; 0.2 fC gave half the steps
LEAD_PERIODS = 6                # unkicked edge train before the first kick
START = 2e-9                    # the ring's start from the en edge, left out; its period holds from 1 ns
STEP = 1e-12                    # 200 steps a period, for jitter
NOISE_POINTS = 8                # bias points over the cycle for .noise
NOISE_SWEEP = "dec 5 1e3 1e10"


class JitterError(MeasureError):
    pass


# EDGE TRAIN AND ISF
def _rising(t, v):
    edges = measure.crossings(t, v, 0.0, rising=True)
    if len(edges) < 3:
        raise JitterError(f"only {len(edges)} rising edges")
    return edges


def kick_response(edges, kicks, period, settle=KICK_SETTLE, drift=3):
    """(phase of each kick in rad from the rising edge, phase step of each kick in rad, fitted period).

    The edges between kicks are fitted as one train, a polynomial of the given degree in the edge number,
    with an offset for each interval, leaving out the first settle periods after each kick. A kick's phase
    step is the change in offset, with a phase advance (edges earlier) positive."""
    edges = measure.edges(edges, "ring")
    kicks = measure.edges(kicks, "kick")
    if not (np.isfinite(period) and period > 0):
        raise JitterError(f"the period estimate {period} is not positive")
    if not (isinstance(drift, int) and drift >= 1):
        raise JitterError(f"the train needs a polynomial of degree 1 or more, not {drift}")
    if len(kicks) < 2 or kicks[0] <= edges[0] + 3 * period or kicks[-1] >= edges[-1] - (settle + 2) * period:
        raise JitterError("the edge train must run three periods before the first kick and beyond the last")
    if np.any(np.diff(kicks) < (settle + 2) * period):
        raise JitterError("kicks closer than the settling time plus two periods")

    # EDGE NUMBERS AND INTERVALS
    numbers = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(numbers) != 1):
        raise JitterError("the edge train skips or repeats an edge")
    interval = np.searchsorted(kicks, edges)
    since = edges - np.concatenate([[-np.inf], kicks])[interval]
    kept = since > settle * period
    counts = np.bincount(interval[kept], minlength=len(kicks) + 1)
    if np.any(counts < 2):
        raise JitterError("an interval between kicks keeps fewer than two edges")

    # COMMON TRAIN, ONE OFFSET AN INTERVAL
    # The ring's period still drifts after its start (0.7 fs a ns at tt, source not traced), which a common
    # period turns into false steps of about 1 mrad. The train is therefore a polynomial in the edge number,
    # whose terms are set by the spacing of edges within each interval, which no offset can mimic.
    scaled = numbers[kept] / numbers[-1]
    design = np.zeros((kept.sum(), len(kicks) + 1 + drift))
    design[np.arange(kept.sum()), interval[kept]] = 1.0
    for power in range(1, drift + 1):
        design[:, len(kicks) + power] = scaled ** power
    solution, *_ = np.linalg.lstsq(design, edges[kept], rcond=None)
    offsets, terms = solution[:len(kicks) + 1], solution[len(kicks) + 1:]

    def train(number):
        return sum(term * (number / numbers[-1]) ** power for power, term in enumerate(terms, start=1))

    def local_period(number):
        return train(number + 0.5) - train(number - 0.5)

    at = (kicks - edges[0]) / period
    fitted = local_period(at)
    steps = -2 * np.pi * np.diff(offsets) / fitted
    # phase from the fitted edge of the interval before the kick
    nearest = np.floor(at)
    phases = 2 * np.pi * np.mod((kicks - offsets[:-1] - train(nearest)) / fitted, 1.0)
    return phases, steps, float(np.median(fitted))


@dataclass
class Sensitivity:
    """The ring node's phase sensitivity per unit charge (rad/C) at kick phases (rad), with the node's swing
    charge for the normalised ISF."""
    phases: np.ndarray
    per_charge: np.ndarray
    period: float
    swing_charge: float = float("nan")
    capacitance: float = float("nan")
    swing: float = float("nan")

    def __post_init__(self):
        self.phases = np.asarray(self.phases, dtype=float)
        self.per_charge = np.asarray(self.per_charge, dtype=float)
        if self.phases.ndim != 1 or self.phases.shape != self.per_charge.shape or len(self.phases) < 8:
            raise JitterError("the ISF needs eight kicks or more, as equal arrays of phase and sensitivity")
        if not (np.all(np.isfinite(self.phases)) and np.all(np.isfinite(self.per_charge))):
            raise JitterError("an ISF point is not finite")
        if np.any(self.phases < 0) or np.any(self.phases >= 2 * np.pi):
            raise JitterError("kick phases must lie in one period")
        order = np.argsort(self.phases)
        self.phases, self.per_charge = self.phases[order], self.per_charge[order]
        if np.max(np.diff(np.concatenate([self.phases, [self.phases[0] + 2 * np.pi]]))) > np.pi / 2:
            raise JitterError("the kicks leave a quarter period or more of the cycle unsampled")

    def mean(self, values):
        """Mean over the cycle of values at the kick phases, by the periodic trapezoid rule."""
        spans = np.diff(np.concatenate([self.phases, [self.phases[0] + 2 * np.pi]]))
        values = np.asarray(values, dtype=float)
        return float(np.sum(0.5 * (values + np.roll(values, -1)) * spans) / (2 * np.pi))

    @property
    def gamma(self):
        return self.per_charge * self.swing_charge

    def gamma_rms(self):
        return float(np.sqrt(self.mean(self.per_charge ** 2)) * self.swing_charge)

    def gamma_dc(self):
        return self.mean(self.per_charge) * self.swing_charge


# RING PHASE NOISE
@dataclass
class NodeNoise:
    """Noise current density into one ring node at bias points of the cycle (phase in rad): white in A^2/Hz,
    and flicker as S = flicker / f, in A^2."""
    phases: np.ndarray
    white: np.ndarray
    flicker: np.ndarray

    def __post_init__(self):
        self.phases, self.white, self.flicker = (np.asarray(x, dtype=float) for x in (self.phases, self.white, self.flicker))
        if not (self.phases.ndim == 1 and self.phases.shape == self.white.shape == self.flicker.shape and len(self.phases) >= 1):
            raise JitterError("node noise needs equal arrays of phase, white and flicker density")
        if not all(np.all(np.isfinite(x)) for x in (self.phases, self.white, self.flicker)):
            raise JitterError("a node noise density is not finite")
        if np.any(self.white < 0) or np.any(self.flicker < 0):
            raise JitterError("a noise density is negative")
        order = np.argsort(self.phases)
        self.phases, self.white, self.flicker = self.phases[order], self.white[order], self.flicker[order]

    def at(self, phases):
        phases = np.asarray(phases, dtype=float)
        if len(self.phases) == 1:
            return np.full_like(phases, self.white[0]), np.full_like(phases, self.flicker[0])
        return (np.interp(phases, self.phases, self.white, period=2 * np.pi),
                np.interp(phases, self.phases, self.flicker, period=2 * np.pi))


def ring_phase_noise(sensitivity, noise, frequencies, nodes=NODES):
    """Free-running single-sideband phase noise (dBc/Hz) of a ring with nodes alike, each with the given
    sensitivity and noise. The noise is cyclostationary: the white part enters through the rms of the
    sensitivity weighted by the density over the cycle, and the flicker part through the mean of the
    sensitivity weighted by the flicker amplitude, so that L = nodes (rms^2 + dc^2 / f) / (8 pi^2 f^2)."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or len(frequencies) < 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise JitterError("offset frequencies must be positive and finite")
    if not (isinstance(nodes, int) and nodes >= 1):
        raise JitterError(f"a ring has a whole number of nodes, not {nodes}")
    sigma = sensitivity.per_charge
    white, flicker = noise.at(sensitivity.phases)
    effective_white = sensitivity.mean(sigma ** 2 * white)
    effective_flicker = sensitivity.mean(sigma * np.sqrt(flicker)) ** 2
    density = nodes * (effective_white + effective_flicker / frequencies) / (8 * np.pi ** 2 * frequencies ** 2)
    return 10 * np.log10(density)


def fit_noise(frequencies, density):
    """(white, flicker) of a current density S(f) = white + flicker / f, fitted by relative least squares."""
    frequencies, density = np.asarray(frequencies, dtype=float), np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 3:
        raise JitterError("a noise spectrum needs three points or more, as equal arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise JitterError("a noise spectrum point is not finite")
    if np.any(frequencies <= 0) or np.any(density <= 0):
        raise JitterError("a noise spectrum must be positive")
    design = np.column_stack([1 / density, 1 / (frequencies * density)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    if white < 0 and flicker < 0:
        raise JitterError("the noise spectrum fits no positive density")
    return max(float(white), 0.0), max(float(flicker), 0.0)


# ISF RUN
def kick_times(period, kicks=KICKS):
    """Start of each kick: the first after the lead train, then every KICK_PERIODS periods and 1/kicks of a
    period later each time, so that the kicks walk once over the cycle."""
    first = START + LEAD_PERIODS * period
    return first + np.arange(kicks) * (KICK_PERIODS + 1 / kicks) * period


def isf_deck(header, netlist, band, vctrl, vdd, kicks, charge=KICK_CHARGE, width=KICK_WIDTH, stop=None):
    """The ring deck of the oscillator bench at one vctrl, with a train of charge kicks into p0 from a
    current source. The source is the measurement's own probe, not part of the loop."""
    stop = stop if stop is not None else kicks[-1] + (KICK_SETTLE + 4) / CARRIER_HZ
    timing = ring.Timing(start=0.0, settle=0.0, dwell=round(stop, 13), step=STEP)
    text, deck_stop = ring.deck_text(header, netlist, band, [vctrl], vdd, timing, taps="tap")

    # KICKS
    edge = 0.5e-12
    current = charge / (width - edge)
    points = ["0 0"]
    for start in kicks:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {current:.6e}", f"{start + width - edge:.6e} {current:.6e}",
                   f"{start + width:.6e} 0"]
    source = f"Ikick 0 p0 pwl({' '.join(points)})"
    saved = "wrdata ring.dat v(p0) v(p4) v(p3) v(p7) v(xvco.vring) i(Vring_supply)"
    old = "wrdata ring.dat v(p0) v(p4) i(Vring_supply) v(vctrl) v(xvco.vring)"
    if old not in text or "\n.options" not in text:
        raise JitterError("the ring deck has changed its probes or options")
    text = text.replace("\n.options", f"\n* CHARGE KICKS\n{source}\n\n.options", 1).replace(old, saved, 1)
    return text, deck_stop


def measure_isf(folder, header, netlist, band, vctrl, vdd, charge=KICK_CHARGE):
    """Run the kicked ring; (Sensitivity, bias points for .noise, ring supply current in A)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / CARRIER_HZ
    kicks = kick_times(period)
    text, stop = isf_deck(header, netlist, band, vctrl, vdd, kicks, charge)
    (folder / "isf.sp").write_text(text)
    ngspice.run(folder / "isf.sp", stop=stop)
    time, (p0, p4, p3, p7, vring, supply) = ngspice.read_wrdata(folder / "ring.dat", 6)

    edges = _rising(time, p0 - p4)
    edges = edges[edges > START]
    measured = np.median(np.diff(edges[edges < kicks[0]]))
    if not 0.8 < measured * CARRIER_HZ < 1.25:
        raise JitterError(f"the ring runs at {1 / measured / 1e9:.3f} GHz at {vctrl:.4f} V, not near 5.0 GHz")
    # Edges are split at each kick's start, so that an edge inside a kick falls in the settling time after it;
    # the phase is the kick's centre.
    phases, steps, fitted = kick_response(edges, kicks, measured)
    phases = np.mod(phases + np.pi * KICK_WIDTH / fitted, 2 * np.pi)

    # SWING AND NODE CAPACITANCE
    # The node's step at the end of each kick against the same phase one period before gives its capacitance.
    lead = (time > kicks[0] - 3 * fitted) & (time < kicks[0])
    swing = float(p0[lead].max() - p0[lead].min())
    after = np.interp(kicks + KICK_WIDTH, time, p0)
    before = np.interp(kicks + KICK_WIDTH - fitted, time, p0)
    jumps = after - before
    capacitance = float(np.median(charge / jumps[jumps > 0])) if np.any(jumps > 0) else float("nan")
    sensitivity = Sensitivity(phases, steps / charge, fitted, capacitance * swing, capacitance, swing)

    # BIAS POINTS OVER ONE CYCLE, FROM THE LEAD TRAIN
    first = edges[edges < kicks[0] - fitted][-1]
    at = first + np.arange(NOISE_POINTS) * fitted / NOISE_POINTS
    points = [dict(phase=2 * np.pi * index / NOISE_POINTS, p0=float(np.interp(t, time, p0)), p4=float(np.interp(t, time, p4)),
                   p3=float(np.interp(t, time, p3)), p7=float(np.interp(t, time, p7)), vring=float(np.interp(t, time, vring)))
              for index, t in enumerate(at)]
    window = (time >= first - 4 * fitted) & (time <= first)
    current = -float(np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0]))
    return sensitivity, points, current


# .NOISE DECKS
def _noise_control(source, points, name):
    """Control lines for one .noise sweep at each bias point; points are lists of alter lines."""
    lines = [".control", "option sparse"]
    for index, alters in enumerate(points):
        lines += alters
        lines += [f"noise v(sense) {source} {NOISE_SWEEP}",
                  f"wrdata {name}{index}.dat noise{2 * index + 1}.onoise_spectrum noise{2 * index + 1}.inoise_spectrum"]
    lines += ["op", "print i(vsense)", ".endc", ".end"]
    return lines


def _read_noise(folder, name, count):
    spectra = []
    for index in range(count):
        frequency, (output, referred) = ngspice.read_wrdata(Path(folder) / f"{name}{index}.dat", 2)
        if len(frequency) < 10 or np.any(output <= 0):
            raise JitterError(f"{name}{index}.dat holds no usable noise spectrum")
        spectra.append((frequency, output ** 2, referred ** 2))
    return spectra


def _held_current(log):
    found = re.findall(r"^i\(vsense\)\s*=\s*(\S+)", log, re.M | re.I)
    if len(found) != 1:
        raise JitterError("the noise run did not print its held node's current")
    return ngspice.spice_number(found[0])


def stage_noise(folder, header, netlist, vdd, points):
    """NodeNoise of p0 from one ring_stage held at each bias point: the noise current into its on output,
    which is p0 in the ring (stage 4, whose ip is p3, in p7 and op p4)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first = points[0]
    lines = ["* ring stage noise at bias points of the cycle", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}", f"Vring vring 0 dc {first['vring']:.6f}", f"Vip ip 0 dc {first['p3']:.6f} ac 1",
             f"Vin in 0 dc {first['p7']:.6f}", f"Vop op 0 dc {first['p4']:.6f}", f"Von held 0 dc {first['p0']:.6f}",
             "Vsense held on 0", "Hsense sense 0 Vsense 1",
             "Xs ip in op on vring vdd 0 0 vdd 0 ring_stage"]
    alters = [[f"alter Vring dc={p['vring']:.6f}", f"alter Vip dc={p['p3']:.6f}", f"alter Vin dc={p['p7']:.6f}",
               f"alter Vop dc={p['p4']:.6f}", f"alter Von dc={p['p0']:.6f}"] for p in points]
    lines += _noise_control("Vip", alters, "stage")
    (folder / "stage.sp").write_text("\n".join(lines) + "\n")
    ngspice.run(folder / "stage.sp")
    fits = [fit_noise(frequency, density) for frequency, density, _ in _read_noise(folder, "stage", len(points))]
    white, flicker = map(np.array, zip(*fits))
    return NodeNoise([p["phase"] for p in points], white, flicker)


def vi_noise(folder, header, netlist, vdd, vctrl, vring):
    """(frequencies, vco_vi's noise referred to vctrl in V^2/Hz, its output current in A) with the ring supply
    held at its mean voltage. vco_vi's outputs are saturated sources, so the held node changes little."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* vco_vi noise referred to vctrl", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1",
             f"Vring held 0 dc {vring:.6f}", "Vsense vring held 0", "Hsense sense 0 Vsense 1",
             "Xvi vctrl en vring enb vdd 0 vco_vi"]
    lines += _noise_control("Vctrl", [[]], "vi")
    (folder / "vi.sp").write_text("\n".join(lines) + "\n")
    log = ngspice.run(folder / "vi.sp")
    (frequency, _, referred), = _read_noise(folder, "vi", 1)
    return frequency, referred, _held_current(log)


def pump_noise(folder, header, netlist, vdd, icp, vctrl):
    """(frequencies, output noise current density into vctrl in A^2/Hz while both pump switches are on,
    down current in A) of bias_cgm and cp_core at the locked vctrl and icp code.

    vgp is held at the balance that the amplifier finds with both switches off (the bias, pump and filter
    settled on their own), so the amplifier's own noise and its correction of the up source's flicker inside
    its bandwidth are left out. Both are counted against the estimate, not for it."""
    from diglane import top

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settled = {}
    for line in top.settled_bias(folder / "bias", header, netlist, icp, vctrl).read_text().splitlines():
        name, _, value = line.removeprefix(".ic ").partition("=")
        settled[name] = float(value)
    try:
        vgp, ibias = settled["v(xdut.xpump.vgp)"], settled["v(xdut.ibias)"]
    except KeyError:
        raise JitterError("the settled bias run does not name vgp and ibias") from None
    nodeset = [f".nodeset v({name[len('v(xdut.'):]}={value:.9g}" for name, value in settled.items()
               if name.startswith("v(xdut.xbias.")]

    codes = {f"icp{bit}": (icp >> bit) & 1 for bit in range(5)}
    lines = ["* pump output noise with both switches on", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd}", f"Ven en 0 {vdd}", "Vtrim trim 0 0",
             f"Vup up 0 {vdd}", "Vupb upb 0 0", f"Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
             f"Vgp vgp 0 dc {vgp:.9g} ac 1", f"Vga vga 0 dc {vgp:.9g}", f"Vdum vdum 0 dc {vctrl:.6f}",
             f"Vctrl held 0 dc {vctrl:.6f}", "Vsense held vctrl 0", "Hsense sense 0 Vsense 1",
             "xbias en ibias vdd 0 bias_cgm",
             "xcore up upb dn dnb vctrl vdum vgp vga icp4 icp3 icp2 icp1 icp0 en trim ibias vdd 0 cp_core",
             f".nodeset v(ibias)={ibias:.9g}"] + nodeset
    lines += [f"V{name} {name} 0 {vdd if level else 0}" for name, level in codes.items()]
    # the down current alone, as a check that the bias found its operating point
    lines += _noise_control("Vgp", [[]], "pump")[:-4] + ["alter Vup dc=0", f"alter Vupb dc={vdd}", "op", "print i(vsense)",
                                                          ".endc", ".end"]
    (folder / "pump.sp").write_text("\n".join(lines) + "\n")
    log = ngspice.run(folder / "pump.sp")
    (frequency, output, _), = _read_noise(folder, "pump", 1)
    return frequency, output, _held_current(log)


# ESTIMATE
def corner_temperature(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise JitterError(f"{header} gives no single .temp")
    return ngspice.spice_number(found[0])


def offsets(points=161):
    """Offset frequencies over the jitter band, in equal steps of log f."""
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), points)


def _on_offsets(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


@dataclass
class Estimate:
    frequencies: np.ndarray
    spectra: dict                   # source: dBc/Hz at the ring output
    jitter_ps: dict                 # source: ps rms over the band
    free_running_dbc: np.ndarray    # the ring alone, before the loop
    figures: dict = field(default_factory=dict)
    sensitivity: Sensitivity = None

    @property
    def jitter_rms_ps(self):
        return self.jitter_ps["total"]

    def shares_pct(self):
        total = self.jitter_ps["total"] ** 2
        return {source: 100 * value ** 2 / total for source, value in self.jitter_ps.items() if source != "total"}


def combine(frequencies, spectra, carrier=CARRIER_HZ, band=BAND):
    """Estimate of independent sources, each given in dBc/Hz at the ring output, with their sum."""
    if not spectra:
        raise JitterError("no noise source to combine")
    levels = {source: np.asarray(dbc, dtype=float) for source, dbc in spectra.items()}
    if any(dbc.shape != np.shape(frequencies) for dbc in levels.values()):
        raise JitterError("every source needs one level at each offset frequency")
    levels["total"] = 10 * np.log10(sum(10 ** (dbc / 10) for dbc in levels.values()))
    jitter = {source: model.jitter_rms(frequencies, dbc, carrier, *band) * 1e12 for source, dbc in levels.items()}
    return levels, jitter


def estimate(folder, header, netlist, vdd, band, vctrl, icp, loop, on_time):
    """Random jitter of the locked loop at 5.0 GHz (an estimate, see the module's note).

    band and vctrl are the lock point (top.predict), icp the pump code, loop the model.LinearLoop at this
    corner (its Icp, R, C1, C2, N and the local Kvco) and on_time the pump's on-time in lock (turn-on plus
    the PFD's reset pulse). netlist must hold every cell that the runs use: vco_vi, ring_stage, cap_bank and
    spine_buf for the ring, and bias_cgm, cp_amp, cp_core and lpf for the pump's settled bias. Returns an
    Estimate with the phase noise and jitter by source."""
    folder = Path(folder)
    if not isinstance(loop, model.LinearLoop):
        raise JitterError("the loop must be a model.LinearLoop")
    for name, value in (("vdd", vdd), ("vctrl", vctrl), ("on_time", on_time)):
        if not (np.isfinite(value) and value > 0):
            raise JitterError(f"{name} must be positive and finite, not {value}")
    if not on_time < 1 / loop.fref:
        raise JitterError(f"the pump's on-time {on_time:g} s is not shorter than the reference period")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise JitterError(f"{path} is missing")
    if not (isinstance(icp, (int, np.integer)) and 1 <= icp <= 31):
        raise JitterError(f"icp must be a code from 1 to 31, not {icp}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    frequencies = offsets()
    kelvin = corner_temperature(header) + 273.15

    # RING
    sensitivity, points, ring_current = measure_isf(folder / "isf", header, netlist, band, vctrl, vdd)
    node = stage_noise(folder / "stage", header, netlist, vdd, points)
    free_running = ring_phase_noise(sensitivity, node, frequencies)
    vring = float(np.mean([point["vring"] for point in points]))

    # V-I CONVERTER, PUMP AND BIAS
    vi_frequency, vi_density, vi_current = vi_noise(folder / "vi", header, netlist, vdd, vctrl, vring)
    pump_frequency, pump_density, down = pump_noise(folder / "pump", header, netlist, vdd, icp, vctrl)
    if not 0.5 < down / (icp * ICP_STEP) < 2:
        raise JitterError(f"the pump's down current is {down * 1e6:.3f} uA at icp {icp}")
    duty = on_time * loop.fref
    pump_white, pump_flicker = fit_noise(pump_frequency[pump_frequency >= 1e3], pump_density[pump_frequency >= 1e3])
    # A gated white density scales with the duty; a flicker current, slow against the gating, with its square.
    pump_output = duty * pump_white + duty ** 2 * pump_flicker / frequencies

    # SOURCES AT THE RING OUTPUT
    spectra = {
        "ring": model.shaped_dbc(free_running, loop.ring_transfer(frequencies)),
        "vco_vi": model.psd_dbc(_on_offsets(vi_frequency, vi_density, frequencies), loop.control_transfer(frequencies)),
        "pump and bias": model.psd_dbc(pump_output, loop.pump_transfer(frequencies)),
        "filter resistor": model.psd_dbc(np.full_like(frequencies, 4 * BOLTZMANN * kelvin * loop.r),
                                         loop.resistor_transfer(frequencies)),
        "reference, divider and PFD": model.shaped_dbc(np.full_like(frequencies, INPUT_FLOOR_DBC),
                                                      loop.reference_transfer(frequencies)),
    }
    levels, jitter = combine(frequencies, spectra)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    white, flicker = node.at(sensitivity.phases)
    figures = {
        "ring_frequency_ghz": 1e-9 / sensitivity.period,
        "ring_current_ma": ring_current * 1e3,
        "vi_current_ma": vi_current * 1e3,
        "node_capacitance_ff": sensitivity.capacitance * 1e15,
        "node_swing_v": sensitivity.swing,
        "swing_charge_fc": sensitivity.swing_charge * 1e15,
        "gamma_rms": sensitivity.gamma_rms(),
        "gamma_dc": sensitivity.gamma_dc(),
        # where the upconverted flicker equals the white noise, the ring's 1/f^3 corner
        "ring_flicker3_corner_khz": sensitivity.mean(sensitivity.per_charge * np.sqrt(flicker)) ** 2
        / sensitivity.mean(sensitivity.per_charge ** 2 * white) / 1e3,
        "node_white_a2_per_hz": sensitivity.mean(white),
        "node_flicker_corner_mhz": sensitivity.mean(flicker) / sensitivity.mean(white) / 1e6,
        "free_running_dbc_1mhz": float(np.interp(6.0, np.log10(frequencies), free_running)),
        "vi_referred_nv_1mhz": float(np.sqrt(np.interp(6.0, np.log10(vi_frequency), vi_density)) * 1e9),
        "pump_on_a2_per_hz": pump_white,
        "pump_duty": duty,
        "down_current_ua": down * 1e6,
        "temperature_c": kelvin - 273.15,
        "ngspice_cpu_s": (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime),
    }
    return Estimate(frequencies, levels, jitter, free_running, figures, sensitivity)


# SPECTRUM BY SOURCE
def write_spectrum(result, path):
    """The phase noise by source as CSV: offset in Hz, then dBc/Hz of each source and the total."""
    names = list(result.spectra)
    rows = np.column_stack([result.frequencies] + [result.spectra[name] for name in names])
    header = "offset_hz," + ",".join(name.replace(",", "") for name in names)
    np.savetxt(path, rows, delimiter=",", header=header, comments="", fmt="%.6g")
    return Path(path)


def read_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = lines[0].split(",") if lines else []
    if len(names) < 3 or names[0] != "offset_hz" or names[-1] != "total":
        raise JitterError(f"{path} does not begin with offset_hz, its sources and total")
    try:
        rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise JitterError(f"{path} has a line that is not {len(names)} numbers ({error})") from None
    if rows.shape[1] != len(names) or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise JitterError(f"{path} holds {rows.shape[1]} columns or a value that is not finite")
    return rows[:, 0], {name: rows[:, index] for index, name in enumerate(names[1:], start=1)}


def plot_spectrum(csv, png, title="Phase noise at 5.0 GHz by source (estimate from ISF and .noise)"):
    """Plot of a spectrum CSV, each source with its jitter over the band in the legend."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequencies, spectra = read_spectrum(csv)
    figure, axes = pyplot.subplots(figsize=(8, 5))
    for name, dbc in spectra.items():
        picoseconds = model.jitter_rms(frequencies, dbc, CARRIER_HZ, *BAND) * 1e12
        axes.semilogx(frequencies, dbc, linewidth=2.5 if name == "total" else 1.2, label=f"{name}, {picoseconds:.2f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=120)
    pyplot.close(figure)
    return Path(png)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3:
        sys.exit("usage: python -m diglane.jitter SPECTRUM.csv PLOT.png")
    plot_spectrum(sys.argv[1], sys.argv[2])

"""Loop model: the sampled charge-pump loop cycle by cycle, its linear open loop, and its phase noise."""

import heapq
from dataclasses import dataclass
from functools import cached_property

import control
import numpy as np
from scipy import optimize, signal

from diglane import measure
from diglane.measure import MeasureError

REFERENCE_HZ = 312.5e6
TIME_TOLERANCE = 1e-21      # edge and breakpoint times, in s
# Order 4 keeps the rational hold within 1e-9 of the exact one up to fref/10, where order 3 is off by 6e-7 and
# would show in a margin at a crossover near fref/10; a higher order only widens the margin's root polynomials.
HOLD_ORDER = 4
HALF_POWER_DB = -10 * np.log10(2)


class ModelError(MeasureError):
    pass


def _positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be positive and finite, not {value}")


def _finite(**values):
    for name, value in values.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} must be finite, not {value}")


# FILTER
@dataclass(frozen=True)
class Segment:
    """vctrl(t) = offset + slope t + swing exp(-t / tau) while a constant current flows into the filter."""
    offset: float
    slope: float
    swing: float
    tau: float

    def vctrl(self, t):
        decay = self.swing * np.exp(-t / self.tau) if self.tau > 0 else 0.0
        return self.offset + self.slope * t + decay

    def area(self, t):
        """Integral of vctrl from 0 to t."""
        decay = -self.swing * self.tau * np.expm1(-t / self.tau) if self.tau > 0 else 0.0
        return self.offset * t + 0.5 * self.slope * t * t + decay

    def turning_point(self):
        """Time of vctrl's one extremum, where the slope of the charge meets that of the exchange, or None."""
        if self.tau <= 0 or self.slope == 0 or self.swing == 0:
            return None
        ratio = self.swing / (self.slope * self.tau)
        return self.tau * np.log(ratio) if ratio > 1 else None


@dataclass(frozen=True)
class Filter:
    """R in series with C1 from vctrl to ground, C2 from vctrl to ground. C2 = 0 leaves the bare zero."""
    r: float
    c1: float
    c2: float

    def __post_init__(self):
        _positive(r=self.r, c1=self.c1)
        if not (np.isfinite(self.c2) and self.c2 >= 0):
            raise ModelError(f"c2 must be zero or positive, not {self.c2}")

    @property
    def total(self):
        return self.c1 + self.c2

    @property
    def tau(self):
        """Time constant of the exchange between C1 and C2 through R."""
        return self.r * self.c1 * self.c2 / self.total

    def segment(self, v1, vctrl, current):
        """vctrl from now on with current flowing, from C1 at v1 and C2 at vctrl."""
        charge = self.c1 * v1 + self.c2 * vctrl
        settled = current * self.r * self.c1 / self.total      # vctrl less v1 once the exchange has settled
        swing = self.c1 * (vctrl - v1 - settled) / self.total if self.c2 > 0 else 0.0
        return Segment((charge + self.c1 * settled) / self.total, current / self.total, swing, self.tau)

    def response(self, v1, vctrl, current, duration):
        """(v1, vctrl) after duration with current flowing. The charge grows linearly and the difference of the
        two nodes relaxes to current R C1 / (C1 + C2) with the exchange time constant, both in closed form."""
        charge = self.c1 * v1 + self.c2 * vctrl + current * duration
        settled = current * self.r * self.c1 / self.total
        difference = settled
        if self.c2 > 0:
            difference += (vctrl - v1 - settled) * np.exp(-duration / self.tau)
        return (charge - self.c2 * difference) / self.total, (charge + self.c1 * difference) / self.total


# RING
@dataclass(frozen=True, eq=False)
class Ring:
    """The ring's measured frequency against vctrl in one band, linear between the points."""
    vctrl: np.ndarray
    frequency: np.ndarray

    def __post_init__(self):
        volts, frequencies = (np.asarray(values, dtype=float) for values in (self.vctrl, self.frequency))
        if volts.ndim != 1 or volts.shape != frequencies.shape or len(volts) < 2:
            raise ModelError(f"the ring table needs two points or more, not {volts.size}")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
            raise ModelError("the ring table holds a value that is not finite")
        if np.any(np.diff(volts) <= 0):
            raise ModelError("the ring table's vctrl must rise, with no level twice")
        if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
            raise ModelError("the ring's frequency must be positive and rise with vctrl")
        object.__setattr__(self, "vctrl", volts)
        object.__setattr__(self, "frequency", frequencies)

    @classmethod
    def from_points(cls, points):
        """From (vctrl, frequency) points in any order."""
        points = sorted((float(v), float(f)) for v, f in points)
        return cls(*(np.array(values) for values in zip(*points))) if points else cls(np.array([]), np.array([]))

    def _check(self, vctrl):
        low, high = self.vctrl[0], self.vctrl[-1]
        if not np.all((vctrl >= low - 1e-12) & (vctrl <= high + 1e-12)):
            raise ModelError(f"vctrl {np.min(vctrl):.4f} to {np.max(vctrl):.4f} V leaves the ring table, {low} to {high} V")

    def at(self, vctrl):
        self._check(np.asarray(vctrl, dtype=float))
        return np.interp(vctrl, self.vctrl, self.frequency)

    def _interval(self, vctrl):
        return int(np.clip(np.searchsorted(self.vctrl, vctrl), 1, len(self.vctrl) - 1))

    def kvco(self, vctrl):
        """Local gain in Hz/V, the slope of the table's step that holds vctrl (the upper one at a point)."""
        self._check(np.asarray(vctrl, dtype=float))
        step = self._interval(vctrl)
        return (self.frequency[step] - self.frequency[step - 1]) / (self.vctrl[step] - self.vctrl[step - 1])

    def vctrl_for(self, frequency):
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency / 1e9:g} GHz lies outside the ring table")
        return float(np.interp(frequency, self.frequency, self.vctrl))

    def _pieces(self, segment, duration):
        """Times from 0 to duration between which vctrl stays within one step of the table."""
        ends = [0.0, duration]
        turn = segment.turning_point()
        if turn is not None and 0 < turn < duration:
            ends.insert(1, turn)
        self._check(np.array([segment.vctrl(t) for t in ends]))
        times = list(ends)
        for start, stop in zip(ends[:-1], ends[1:]):
            low, high = sorted((segment.vctrl(start), segment.vctrl(stop)))
            for knot in self.vctrl[(self.vctrl > low) & (self.vctrl < high)]:
                times.append(optimize.brentq(lambda t: segment.vctrl(t) - knot, start, stop, xtol=TIME_TOLERANCE))
        return sorted(times)

    def _piece_cycles(self, segment, start, stop):
        step = self._interval(segment.vctrl(0.5 * (start + stop)))
        gain = (self.frequency[step] - self.frequency[step - 1]) / (self.vctrl[step] - self.vctrl[step - 1])
        base = self.frequency[step - 1] - gain * self.vctrl[step - 1]
        return base * (stop - start) + gain * (segment.area(stop) - segment.area(start))

    def cycles(self, segment, duration):
        """Ring cycles from 0 to duration along the segment, exact for the linear table."""
        times = self._pieces(segment, duration)
        return sum(self._piece_cycles(segment, a, b) for a, b in zip(times[:-1], times[1:]))

    def time_for(self, segment, duration, cycles):
        """Time at which the ring has run cycles along the segment, or None if it has not by duration."""
        times = self._pieces(segment, duration)
        for start, stop in zip(times[:-1], times[1:]):
            piece = self._piece_cycles(segment, start, stop)
            if piece >= cycles:
                return optimize.brentq(lambda t: self._piece_cycles(segment, start, t) - cycles, start, stop,
                                       xtol=TIME_TOLERANCE)
            cycles -= piece
        return None


# PFD AND PUMP
@dataclass(frozen=True)
class Pump:
    icp: float                  # A
    turn_on: float = 0.0        # PFD edge to full current, s
    static_error: float = 0.0   # feedback edge less reference edge at balance, s, positive lagging

    def __post_init__(self):
        _positive(icp=self.icp)
        _finite(turn_on=self.turn_on, static_error=self.static_error)
        if self.turn_on < 0:
            raise ModelError("the pump's turn-on time must not be negative")


def pump_windows(reference, feedback, reset, pump):
    """((up on, up off), (dn on, dn off)) for a reference edge and the feedback edge paired with it. The PFD sets
    up at the reference edge and dn at the feedback edge, and clears both one reset pulse after the later one;
    each source delivers from its turn-on to the clear. The up window is stretched by the static error's
    opposite, so the net charge is zero when the feedback edge sits that far from the reference edge."""
    clear = max(reference, feedback) + reset
    return (reference + pump.turn_on, clear - pump.static_error), (feedback + pump.turn_on, clear)


def pump_charge(reference, feedback, reset, pump):
    """Net charge into the filter from one pair of edges."""
    (up_on, up_off), (dn_on, dn_off) = pump_windows(reference, feedback, reset, pump)
    return pump.icp * (max(up_off - up_on, 0.0) - max(dn_off - dn_on, 0.0))


# SAMPLED LOOP
@dataclass(frozen=True, eq=False)
class SampledLoop:
    ring: Ring
    network: Filter
    pump: Pump
    ratio: int
    reset: float                # PFD reset pulse, s
    fref: float = REFERENCE_HZ

    def __post_init__(self):
        _positive(fref=self.fref, reset=self.reset)
        if not (isinstance(self.ratio, (int, np.integer)) and self.ratio >= 1):
            raise ModelError(f"the ratio must be a whole number of ring periods, not {self.ratio}")
        # Both pumps must be delivering before the clear, or part of a pulse is lost.
        if not (self.reset > self.pump.turn_on and self.reset - self.pump.static_error > self.pump.turn_on):
            raise ModelError(f"a reset pulse of {self.reset * 1e12:.1f} ps does not outlast the pump's turn-on and "
                             f"static error")

    @property
    def locked_vctrl(self):
        return self.ring.vctrl_for(self.ratio * self.fref)


@dataclass(frozen=True, eq=False)
class Response:
    time: np.ndarray            # reference edges that have a feedback edge paired with them
    error: np.ndarray           # feedback edge less reference edge, s
    vctrl: np.ndarray           # at the reference edge
    frequency: np.ndarray       # mean ring frequency over the divider cycle that ends at the paired feedback edge
    reference: np.ndarray       # every reference edge
    feedback: np.ndarray        # every feedback edge


def step_response(loop, error, vctrl, cycles):
    """The loop from a feedback edge at 0 and a reference edge at -error, with both filter nodes at vctrl and the
    ring at its frequency there, over cycles reference edges.

    Events are the reference edges, the feedback edges (where the ring has run ratio cycles since the last one),
    the pump switching and the PFD's clear. Between events the current is constant, so the filter and the ring's
    phase follow in closed form."""
    _finite(error=error, vctrl=vctrl)
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise ModelError(f"the run needs two reference cycles or more, not {cycles}")
    period = 1 / loop.fref
    pump, ring, network = loop.pump, loop.ring, loop.network
    first_reference = -error
    start = min(0.0, first_reference)
    stop = first_reference + (cycles - 0.5) * period

    # STATE
    t, v1, v2 = start, vctrl, vctrl
    remaining = float(ring.at(vctrl)) * (0.0 - start)
    up, dn, clearing = False, False, False
    up_edge = dn_edge = None
    sources = {"up": 0, "dn": 0}
    references, feedbacks, samples = [], [], []
    events = [(first_reference + k * period, 1, "reference") for k in range(cycles)] + [(stop, 9, "stop")]
    heapq.heapify(events)

    def clear_later():
        nonlocal clearing
        (_, up_off), (_, dn_off) = pump_windows(up_edge, dn_edge, loop.reset, pump)
        heapq.heappush(events, (up_off, 0, "up off"))
        heapq.heappush(events, (dn_off, 0, "dn off"))
        heapq.heappush(events, (max(up_edge, dn_edge) + loop.reset, 2, "clear"))
        clearing = True

    def reference_edge():
        nonlocal up, up_edge
        references.append(t)
        samples.append(v2)
        # An edge inside the reset pulse is lost, as the PFD's flops are held clear.
        if clearing or up:
            return
        up, up_edge = True, t
        heapq.heappush(events, (t + pump.turn_on, 0, "up on"))
        if dn:
            clear_later()

    def feedback_edge():
        nonlocal dn, dn_edge
        feedbacks.append(t)
        if clearing or dn:
            return
        dn, dn_edge = True, t
        heapq.heappush(events, (t + pump.turn_on, 0, "dn on"))
        if up:
            clear_later()

    # EVENTS
    for _ in range(40 * cycles + 100):
        current = pump.icp * (sources["up"] - sources["dn"])
        segment = network.segment(v1, v2, current)
        upcoming, _, kind = events[0]
        duration = max(upcoming - t, 0.0)

        edge = 0.0 if remaining <= 0 else ring.time_for(segment, duration, remaining)
        if edge is not None:
            v1, v2 = network.response(v1, v2, current, edge)
            t += edge
            remaining = float(loop.ratio)
            feedback_edge()
            continue

        remaining -= ring.cycles(segment, duration)
        v1, v2 = network.response(v1, v2, current, duration)
        t = upcoming
        heapq.heappop(events)
        if kind == "stop":
            break
        if kind == "reference":
            reference_edge()
        elif kind == "clear":
            up, dn, clearing = False, False, False
        else:
            name, state = kind.split()
            sources[name] = int(state == "on")
    else:
        raise ModelError(f"the loop did not reach the end of {cycles} reference cycles within its event count")

    # PER-CYCLE FIGURES
    reference, feedback = np.array(references), np.array(feedbacks)
    edges, errors = measure.phase_error_track(reference, feedback)
    index = np.searchsorted(reference, edges)
    paired = np.argmin(np.abs(feedback[None, :] - edges[:, None]), axis=1)
    ring_periods = np.diff(np.concatenate([[feedback[0] - loop.ratio / float(ring.at(vctrl))], feedback]))
    return Response(edges, errors, np.array(samples)[index], loop.ratio / ring_periods[paired], reference, feedback)


# FIGURES
def lock_figures(response, cycles=32):
    """(worst |phase error| in s, |frequency error| in ppm) over the last cycles reference cycles, as the lock
    bench takes them."""
    return measure.lock_figures(response.reference, response.feedback, cycles)


def model_error_pct(model, measured, step):
    """Largest cycle-by-cycle difference of two phase-step responses, as a share of the initial step."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.ndim != 1 or model.shape != measured.shape or len(model) < 2:
        raise ModelError(f"the responses must hold the same cycles, not {model.shape} and {measured.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured)) and np.isfinite(step) and step != 0):
        raise ModelError("a response or the step is not finite, or the step is zero")
    return float(np.max(np.abs(model - measured)) / abs(step) * 100)


def phase_ok(errors, lead, lag):
    """lock_det's flag for each cycle: the feedback edge leads by less than lead and lags by less than lag."""
    errors = np.asarray(errors, dtype=float)
    _positive(lead=lead, lag=lag)
    if not np.all(np.isfinite(errors)):
        raise ModelError("a phase error is not finite")
    return (errors > -lead) & (errors < lag)


# LINEAR LOOP
@dataclass(frozen=True)
class LinearLoop:
    """The loop's continuous open loop, Icp Kvco Z(s) / (N s), with Kvco the local gain in Hz/V. With hold, the
    reference's zero-order hold, (1 - exp(-sT)) / (sT) at T = 1/fref, is counted as well; without it the loop
    is taken as continuous. The crossover, margin and bandwidth come from python-control on a rational form of
    the hold, and the noise transfers from the exact one."""
    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    ratio: float
    fref: float = REFERENCE_HZ
    hold: bool = True

    def __post_init__(self):
        _positive(icp=self.icp, kvco=self.kvco, ratio=self.ratio, fref=self.fref)
        Filter(self.r, self.c1, self.c2)

    @property
    def series(self):
        """C1 and C2 in series, which set the ripple pole with R."""
        return self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * self.series))

    def hold_response(self, frequency):
        if not self.hold:
            return np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
        x = np.pi * np.asarray(frequency, dtype=float) / self.fref
        return np.sinc(x / np.pi) * np.exp(-1j * x)

    def open_loop(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.icp * self.kvco * self.impedance(frequency) * self.hold_response(frequency) / (self.ratio * s)

    def phase_deg(self, frequency):
        """Open-loop phase, unwrapped: two integrators, the zero, the ripple pole and the hold's delay of T/2."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        phase = -np.pi + np.arctan(omega * self.r * self.c1) - np.arctan(omega * self.r * self.series)
        if self.hold:
            phase = phase - omega / (2 * self.fref)
        return np.degrees(phase)

    def _highest(self):
        return 0.5 * self.fref if self.hold else 1e12

    # RATIONAL FORM
    def hold_system(self):
        """The reference's hold as (D - N) / (sT D), from the Pade form N / D of exp(-sT), with the root of
        D - N at s = 0 cancelled against the s below it."""
        period = 1 / self.fref
        numerator, denominator = control.pade(period, HOLD_ORDER)
        difference = np.polysub(denominator, numerator)
        return control.tf(difference[:-1], period * np.asarray(denominator))

    def system(self):
        """The open loop as a control.TransferFunction in s, with the hold in its rational form if counted."""
        gain = self.icp * self.kvco / (self.ratio * (self.c1 + self.c2))
        poles = [self.r * self.series, 1.0, 0.0, 0.0] if self.c2 > 0 else [1.0, 0.0, 0.0]
        loop = control.tf(gain * np.array([self.r * self.c1, 1.0]), poles)
        return loop * self.hold_system() if self.hold else loop

    @cached_property
    def _margins(self):
        _, margin, _, _, omega, _ = control.stability_margins(self.system())
        crossover = omega / (2 * np.pi)
        if not (np.isfinite(crossover) and 1.0 < crossover < self._highest()):
            raise ModelError("the open loop does not cross unity gain between 1 Hz and its highest frequency")
        return float(crossover), float(margin)

    def crossover(self):
        """Open-loop unity-gain frequency, the loop bandwidth."""
        return self._margins[0]

    def margin(self):
        return self._margins[1]

    def closed_loop(self, frequency):
        gain = self.open_loop(frequency)
        return gain / (1 + gain)

    def bandwidth(self):
        """Lowest frequency at which the closed loop falls to half power, its gain at low frequency being 1."""
        omega = control.bandwidth(control.feedback(self.system(), 1), dbdrop=HALF_POWER_DB)
        bandwidth = omega / (2 * np.pi)
        if not (np.isfinite(bandwidth) and 1.0 < bandwidth < self._highest()):
            raise ModelError("the closed loop does not fall to -3 dB below its highest frequency")
        return float(bandwidth)

    def figures(self):
        return {"crossover_hz": self.crossover(), "margin_deg": self.margin(), "bandwidth_hz": self.bandwidth(),
                "hold_counted": self.hold}

    # NOISE TRANSFERS
    def reference_transfer(self, frequency):
        """Ring phase per phase at the input (reference, divider, PFD), rad/rad."""
        return self.ratio * self.closed_loop(frequency)

    def pump_transfer(self, frequency):
        """Ring phase per pump noise current, rad/A."""
        return 2 * np.pi / self.icp * self.reference_transfer(frequency)

    def resistor_transfer(self, frequency):
        """Ring phase per noise voltage in series with R, rad/V."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        at_vctrl = self.c1 / (self.c1 + self.c2) / (1 + s * self.r * self.series)
        return at_vctrl * 2 * np.pi * self.kvco / s / (1 + self.open_loop(frequency))

    def control_transfer(self, frequency):
        """Ring phase per noise voltage at the ring's own control input (the V-I converter's noise referred to
        vctrl), rad/V: the ring's integration, high-passed by the loop."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 2 * np.pi * self.kvco / s / (1 + self.open_loop(frequency))

    def ring_transfer(self, frequency):
        """Ring phase per ring phase noise, the loop's high pass."""
        return 1 / (1 + self.open_loop(frequency))

    def continuous_error(self, times):
        """Phase error after a unit phase step at 0, e(t) / e(0+), of the loop without the hold."""
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or len(times) < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ModelError("the response's times must rise and be finite")
        scale = 2 * np.pi * self.crossover()
        total = self.c1 + self.c2
        # 1 / (1 + L) in s / scale, which keeps the coefficients near unity
        numerator = np.array([self.ratio * total * self.r * self.series * scale ** 3, self.ratio * total * scale ** 2, 0, 0])
        denominator = numerator + np.array([0, 0, self.icp * self.kvco * self.r * self.c1 * scale, self.icp * self.kvco])
        if self.c2 == 0:
            numerator, denominator = numerator[1:], denominator[1:]
        _, response = signal.step(signal.lti(numerator, denominator), T=times * scale)
        return response


# PHASE NOISE
def jitter_rms(frequencies, dbc, carrier, low=1e4, high=1e8):
    """rms jitter in s of a carrier with single-sideband phase noise dbc (dBc/Hz) at frequencies, integrated
    from low to high. L(f) is taken as a power law between points, so each step integrates in closed form."""
    frequencies, dbc = np.asarray(frequencies, dtype=float), np.asarray(dbc, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != dbc.shape or len(frequencies) < 2:
        raise ModelError("phase noise needs two points or more, as equal arrays of frequency and level")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(dbc))):
        raise ModelError("a phase noise point is not finite")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise ModelError("phase noise frequencies must be positive and rise")
    _positive(carrier=carrier, low=low, high=high)
    if not (frequencies[0] <= low * (1 + 1e-9) and frequencies[-1] >= high * (1 - 1e-9) and low < high):
        raise ModelError(f"the points, {frequencies[0]:g} to {frequencies[-1]:g} Hz, do not cover {low:g} to {high:g} Hz")

    # BAND EDGES
    inside = (frequencies > low) & (frequencies < high)
    logs = np.log10(frequencies)
    edges = np.log10([low, high])
    grid = np.concatenate([[edges[0]], logs[inside], [edges[1]]])
    levels = np.interp(grid, logs, dbc)

    # POWER-LAW STEPS
    f, density = 10.0 ** grid, 10.0 ** (levels / 10)
    exponent = np.diff(np.log(density)) / np.diff(np.log(f))
    power = f * density
    flat = np.abs(exponent + 1) < 1e-9
    steps = np.where(flat, power[:-1] * np.diff(np.log(f)),
                     np.diff(power) / np.where(flat, 1.0, exponent + 1))
    return float(np.sqrt(2 * np.sum(steps)) / (2 * np.pi * carrier))


def shaped_dbc(dbc, transfer):
    """Output phase noise of a phase source through a transfer in rad/rad."""
    return np.asarray(dbc, dtype=float) + 20 * np.log10(np.abs(transfer))


def psd_dbc(psd, transfer):
    """Output phase noise of a one-sided current or voltage density (A^2/Hz or V^2/Hz) through its transfer."""
    return 10 * np.log10(np.asarray(psd, dtype=float) * np.abs(transfer) ** 2 / 2)

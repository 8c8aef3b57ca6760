import bisect
import dataclasses
import heapq
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from diglane import measure, measure_model, model
from diglane.model import ModelError
from scipy import optimize

REFERENCE_HZ = model.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
FSEL_SHARES = (0.36, 0.50, 0.64)
MID = 0.5
VCTRL_RANGE = (0.20, 0.50)      # C1's node stays inside the pump's range, so a loop that runs off it rails here
TABLE_ENDS = (-1.0, 2.0)        # the ring table carried on at its end slopes, for vctrl's brief kicks through R
SLOWEST_SHARE = 0.1
NOMINAL_ICP_STEP = 1e-6
SEARCH_SLOPE = 0.5              # relative gain per vdd of the stand-in table of a corner with no tuning run
BIAS_READY = 300e-9             # en to a running ring and a balanced pump
TRIAL_CODE = 4
SHARED = 1e-12                  # V between C1 and C2 below which an open filter is taken as settled
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
TIMING = ("reset", "turn_on", "static_n16", "static_n8", "lead", "lag")


# SCALAR RING AND FILTER
# The same closed forms as model.Segment and model.Ring, on Python floats: numpy's per-call cost on scalars made
# the closed loop about three times slower, which the bench's CPU share does not allow.
class Segment(model.Segment):
    def vctrl(self, t):
        decay = self.swing * math.exp(-t / self.tau) if self.tau > 0 else 0.0
        return self.offset + self.slope * t + decay

    def area(self, t):
        decay = -self.swing * self.tau * math.expm1(-t / self.tau) if self.tau > 0 else 0.0
        return self.offset * t + 0.5 * self.slope * t * t + decay

    def turning_point(self):
        if self.tau <= 0 or self.slope == 0 or self.swing == 0:
            return None
        ratio = self.swing / (self.slope * self.tau)
        return self.tau * math.log(ratio) if ratio > 1 else None


class Filter(model.Filter):
    def segment(self, v1, vctrl, current):
        base = super().segment(v1, vctrl, current)
        return Segment(base.offset, base.slope, base.swing, base.tau)


class Ring(model.Ring):
    def __post_init__(self):
        super().__post_init__()
        object.__setattr__(self, "points", self.vctrl.tolist())
        object.__setattr__(self, "levels", self.frequency.tolist())

    def _check(self, vctrl):
        if isinstance(vctrl, float):
            if not self.points[0] - 1e-12 <= vctrl <= self.points[-1] + 1e-12:
                raise ModelError(f"vctrl {vctrl:.4f} V leaves the ring table")
            return
        super()._check(vctrl)

    def _interval(self, vctrl):
        return min(max(bisect.bisect_left(self.points, vctrl), 1), len(self.points) - 1)

    def _pieces(self, segment, duration):
        ends = [0.0, duration]
        turn = segment.turning_point()
        if turn is not None and 0 < turn < duration:
            ends.insert(1, turn)
        for end in ends:
            self._check(float(segment.vctrl(end)))
        times = list(ends)
        for start, stop in zip(ends[:-1], ends[1:]):
            low, high = sorted((segment.vctrl(start), segment.vctrl(stop)))
            for knot in self.points[bisect.bisect_right(self.points, low):bisect.bisect_left(self.points, high)]:
                times.append(optimize.brentq(lambda t: segment.vctrl(t) - knot, start, stop,
                                             xtol=model.TIME_TOLERANCE))
        return sorted(times)

    def _piece_cycles(self, segment, start, stop):
        step = self._interval(segment.vctrl(0.5 * (start + stop)))
        volts, levels = self.points, self.levels
        gain = (levels[step] - levels[step - 1]) / (volts[step] - volts[step - 1])
        base = levels[step - 1] - gain * volts[step - 1]
        return base * (stop - start) + gain * (segment.area(stop) - segment.area(start))

    def run(self, segment, duration, cycles):
        """(time of the cycles-th ring cycle or None, ring cycles run by then or by duration), from one pass
        over the pieces where model.Ring's time_for and cycles would take two."""
        times = self._pieces(segment, duration)
        done = 0.0
        for start, stop in zip(times[:-1], times[1:]):
            piece = self._piece_cycles(segment, start, stop)
            if done + piece >= cycles:
                left = cycles - done
                return optimize.brentq(lambda t: self._piece_cycles(segment, start, t) - left, start, stop,
                                       xtol=model.TIME_TOLERANCE), cycles
            done += piece
        return None, done

    def rate(self, vctrl):
        self._check(vctrl)
        step = self._interval(vctrl)
        volts, levels = self.points, self.levels
        return levels[step - 1] + (levels[step] - levels[step - 1]) * (vctrl - volts[step - 1]) / (
            volts[step] - volts[step - 1])


# CORNER
class Corner:
    """One corner's ring, trim, pump, filter and timing, as tools/model_cases.py wrote them."""

    def __init__(self, data, partial=False):
        try:
            self.name = data["corner"]
            self.vdd = float(data["vdd"])
            self.network = Filter(data["filter"]["r"], data["filter"]["c1"], data["filter"]["c2"])
            self.idle = float(data["trim_levels"]["idle"])
            self.high = float(data["trim_levels"]["high"])
            self.mid = {int(band): float(hz) for band, hz in data["mid"].items()}
            # A partial file, which the model bench writes before its tuning runs or its Icp sweep, may lack these
            empty = {} if partial else None
            self.searches = {int(ratio): (int(search["band"]), [int(b) for b in search["kept"]])
                             for ratio, search in data.get("searches", empty).items()}
            self.tables = {int(band): (np.array(entry["vctrl"], float), np.array(entry["frequency"], float))
                           for band, entry in data.get("bands", empty).items()}
            self.deltas = {int(band): float(entry["trim_difference"])
                           for band, entry in data.get("bands", empty).items()}
            self.icps = {int(code): (np.array(entry["vctrl"], float), np.array(entry["current"], float))
                         for code, entry in data.get("icp", empty).items()}
            # The model bench's band search runs before the PFD and pump are measured, from a file without them
            self.timing = {}
            if "timing" in data or not partial:
                self.timing = {name: float(data["timing"][name]) for name in TIMING}
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ModelError(f"unreadable corner file: {error!r}") from None
        for code, (levels, currents) in self.icps.items():
            if levels.shape != currents.shape or len(levels) < 2 or not np.all(currents > 0):
                raise ModelError(f"Icp at icp {code} is unreadable")
        if not self.mid:
            raise ModelError("the corner file has no mid count")
        if partial:
            self.rings = {}
            return
        if not self.tables or not self.icps:
            raise ModelError("the corner file has no tuning table or Icp")
        if sorted(self.searches) != list(measure_model.RATIOS):
            raise ModelError(f"the corner file holds searches for {sorted(self.searches)}, not N = 8 to 16")
        self.rings = {}

    @classmethod
    def load(cls, corner, folder=CASES, partial=False):
        path = Path(folder) / f"model_{corner}.json"
        if not path.is_file():
            raise ModelError(f"{path} is missing; make model-cases writes it")
        try:
            data = json.loads(path.read_text())
        except ValueError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        return cls(data, partial)

    def time(self, name):
        """A PFD, pump or lock_det figure of the timing, in s."""
        if name not in self.timing:
            raise ModelError("the corner file holds no PFD and pump timing, so the loop cannot close")
        return self.timing[name]

    @property
    def mid_vctrl(self):
        return MID * self.vdd

    def mid_frequency(self, band):
        """At mid vctrl: a counted band as counted, the others on the line of the period against the code
        through the nearest counted bands."""
        if not 0 <= band <= 31:
            raise ModelError(f"band {band} lies outside 0 to 31")
        if band in self.mid:
            return self.mid[band]
        bands = np.array(sorted(self.mid))
        periods = np.array([1 / self.mid[b] for b in bands])
        if len(bands) == 1:
            raise ModelError("one counted band gives no period line")
        index = int(np.clip(np.searchsorted(bands, band), 1, len(bands) - 1))
        low, high = bands[index - 1], bands[index]
        slope = (periods[index] - periods[index - 1]) / (high - low)
        period = periods[index - 1] + slope * (band - low)
        if not period > 0:
            raise ModelError(f"the period line gives band {band} no positive period")
        return 1 / period

    def ring(self, band):
        """model.Ring of band over TABLE_ENDS: a tuned band's own table, any other band the tuning shape of the
        nearest tuned band scaled to its mid frequency."""
        if band not in self.rings:
            if self.tables:
                nearest = band if band in self.tables else min(self.tables, key=lambda b: (abs(b - band), b))
                volts, frequencies = self.tables[nearest]
            else:
                # Before any tuning run only the force's mid level is used, but the table must still rise
                volts = np.array([0.0, self.vdd])
                frequencies = np.array([1 - SEARCH_SLOPE * MID, 1 + SEARCH_SLOPE * (1 - MID)])
            shape = np.interp(self.mid_vctrl, volts, frequencies)
            frequencies = frequencies * (self.mid_frequency(band) / shape)
            low_slope = (frequencies[1] - frequencies[0]) / (volts[1] - volts[0])
            high_slope = (frequencies[-1] - frequencies[-2]) / (volts[-1] - volts[-2])
            bottom = max(frequencies[0] - low_slope * (volts[0] - TABLE_ENDS[0]), SLOWEST_SHARE * frequencies[0])
            top = frequencies[-1] + high_slope * (TABLE_ENDS[1] - volts[-1])
            self.rings[band] = Ring(np.concatenate([[TABLE_ENDS[0]], volts, [TABLE_ENDS[1]]]),
                                    np.concatenate([[bottom], frequencies, [top]]))
        return self.rings[band]

    def icp(self, code, vctrl):
        """Icp in A: a measured code from its sweep, any other in proportion to the nearest measured code."""
        if not 1 <= code <= 31:
            raise ModelError(f"icp code {code} lies outside 1 to 31")
        if not self.icps:
            # A partial file has no Icp sweep, and its runs end at the close, so the nominal 1 uA a code will do
            return code * NOMINAL_ICP_STEP
        nearest = min(self.icps, key=lambda c: (abs(c - code), c))
        levels = self.icps[nearest][0]
        level = float(np.clip(vctrl, levels[0], levels[-1]))
        return measure_model.icp_at(self.icps, nearest, level) * code / nearest

    def trim_rise(self, code):
        """vctrl above the forced node with trim high at code: the measured rise at the trial code, scaled by
        the code's Icp."""
        ratio = self.icp(code, self.idle) / self.icp(TRIAL_CODE, self.idle) if code != TRIAL_CODE else 1.0
        return (self.high - self.idle) * ratio

    def pump(self, code, vctrl, ratio):
        share = (ratio - 8) / 8
        static = self.time("static_n8") + share * (self.time("static_n16") - self.time("static_n8"))
        return model.Pump(self.icp(code, vctrl), self.time("turn_on"), static)

    # MODEL EXPECTATIONS
    def expected_bands(self, ratio):
        return self.searches[ratio][1]

    def expected_codes(self, ratio, band):
        return measure_model.trim_codes(self.deltas[band], ratio)

    def kcount(self, band, ratio):
        """The trim's count difference that the control logic should read, in fdiv counts over 1024 cycles."""
        return self.deltas[band] / ratio * measure_model.TRIM_CYCLES / REFERENCE_HZ


# CONTROLS AND HOOKS
@dataclass
class Controls:
    en: int = 0
    band: int = 0
    icp: int = 15
    ratio: int = 16
    cp_en: int = 0
    force: int = 0
    fsel: int = 1
    trim: int = 0


@dataclass
class Hooks:
    offset_ppm: float = 0.0         # the ring's own offset, every band
    drift_start: float = None       # s
    drift_ppm_per_us: float = 0.0
    drift_total_ppm: float = 0.0    # the drift stops here
    rail_ppm: float = None          # the closed loop held at the top of VCTRL_RANGE, the ring this far off N fref
    trim_gain: float = 1.0          # the trim's rise scaled, for a trim whose count difference is out of range
    icp_scale: float = 1.0          # every pump current scaled, in the trim's rise and in the closed loop
    pump_dead: bool = False         # the pump's sources never deliver: no trim rise and no loop current
    glitches: list = field(default_factory=list)    # (first, last) reference edge indices of a forced low phase_ok

    def ring_scale(self, time):
        ppm = self.offset_ppm
        if self.drift_start is not None and time > self.drift_start:
            drift = self.drift_ppm_per_us * (time - self.drift_start) * 1e6
            ppm += float(np.clip(drift, -abs(self.drift_total_ppm), abs(self.drift_total_ppm)))
        return 1 + ppm * 1e-6


# LOOP
class Analog:
    """Ring, divider, pump, filter, PFD and lock_det from reference edge to reference edge. References come at
    first_reference + k / fref. The pump and filter follow diglane/model.py's sampled loop: the same events,
    the exact RC response and the ring as its table."""

    def __init__(self, corner, hooks=None, first_reference=0.0, start=0.0):
        self.corner, self.hooks = corner, hooks or Hooks()
        self.first_reference = first_reference
        self.t = start
        self.v1 = self.v2 = corner.mid_vctrl
        self.controls = Controls()
        self.en_since = None
        self.remaining = None           # ring cycles to the next divider edge, None while the ring is stopped
        self.index = max(0, math.ceil((start - first_reference) / PERIOD - 1e-6))     # of the next reference edge
        self.up = self.dn = self.clearing = False
        self.up_edge = self.dn_edge = None
        self.up_index = None
        self.sources = {"up": 0, "dn": 0}
        self.events = []
        self.flags = {}                 # reference edge index: lock_det's flag for that cycle
        self.references, self.feedbacks = [], []
        self.rise_times = []            # divider edges found by the last advance
        self.pump = None
        self.open_rate = None

    # CONTROLS
    def apply(self, controls):
        old = self.controls
        self.controls = controls
        if controls.en and not old.en:
            self.en_since = self.t
        if not controls.en:
            self.en_since, self.remaining = None, None
        if not controls.cp_en:
            self._pfd_reset()
        if not self.closed():
            # The pump's switching is only followed while the loop is closed; it starts again from the next pulse.
            self.sources = {"up": 0, "dn": 0}
            self.events = [event for event in self.events if event[2] in ("reference", "clear")]
            heapq.heapify(self.events)
        if controls.ratio != old.ratio and self.remaining is not None:
            self.remaining = min(self.remaining, float(controls.ratio))
        self._hold()

    def ready(self, time=None):
        time = self.t if time is None else time
        return self.en_since is not None and time >= self.en_since + BIAS_READY - 1e-15

    def sources_on(self, time=None):
        """The pump's sources and amplifier, on from en once the bias has settled."""
        return bool(self.controls.en and self.ready(time) and not self.hooks.pump_dead)

    def closed(self):
        c = self.controls
        return bool(c.cp_en and not c.force and not self.railed() and self.sources_on())

    def held(self):
        return bool(self.controls.force or self.railed())

    def railed(self):
        c = self.controls
        return bool(self.hooks.rail_ppm is not None and c.en and c.cp_en and not c.force)

    def scale(self, time=None):
        """The ring's frequency as a share of its table."""
        if self.railed():
            ring = self.corner.ring(self.controls.band)
            target = REFERENCE_HZ * self.controls.ratio * (1 + self.hooks.rail_ppm * 1e-6)
            return target / ring.rate(VCTRL_RANGE[1])
        return self.hooks.ring_scale(self.t if time is None else time)

    def _hold(self):
        """Nodes that something other than the pump holds: the force switch, or a railed loop."""
        c = self.controls
        self.open_rate = None
        if c.force:
            # The ladder has no en of its own, so it holds C1's node whatever en
            if c.fsel >= len(FSEL_SHARES):
                raise ModelError(f"fsel {c.fsel} selects no ladder tap")
            level = FSEL_SHARES[c.fsel] * self.corner.vdd
            self.v1 = level
            gain = self.hooks.trim_gain * self.hooks.icp_scale
            self.v2 = level + (gain * self.corner.trim_rise(c.icp) if c.trim and self.sources_on() else 0.0)
        elif self.railed():
            self.v1 = self.v2 = VCTRL_RANGE[1]

    def frequency(self, vctrl=None, time=None):
        vctrl = self.v2 if vctrl is None else vctrl
        return self.corner.ring(self.controls.band).rate(float(vctrl)) * self.scale(time)

    # PFD
    def _pfd_reset(self):
        self.up = self.dn = self.clearing = False
        self.sources = {"up": 0, "dn": 0}
        self.events = [event for event in self.events if event[2] == "reference"]
        heapq.heapify(self.events)

    def _pump(self):
        if self.pump is None:
            c = self.controls
            pump = self.corner.pump(min(max(c.icp, 1), 31), self.v2, c.ratio)
            self.pump = dataclasses.replace(pump, icp=pump.icp * self.hooks.icp_scale)
        return self.pump

    def _clear_later(self):
        if self.closed():
            pump = self._pump()
            (_, up_off), (_, dn_off) = model.pump_windows(self.up_edge, self.dn_edge, self.corner.time("reset"),
                                                          pump)
            heapq.heappush(self.events, (up_off, 0, "up off"))
            heapq.heappush(self.events, (dn_off, 0, "dn off"))
        heapq.heappush(self.events, (max(self.up_edge, self.dn_edge) + self.corner.time("reset"), 2, "clear"))
        self.clearing = True
        error = self.dn_edge - self.up_edge
        self.flags[self.up_index] = -self.corner.time("lead") < error < self.corner.time("lag")

    def _reference_edge(self):
        self.references.append(self.t)
        index = round((self.t - self.first_reference) / PERIOD)
        if not self.controls.cp_en:
            # A PFD held in reset gives lock_det no pulse, so the cycle reads as in phase
            self.flags[index] = True
            return
        # An edge inside the reset pulse is lost, as the PFD's flops are held clear.
        if self.clearing or self.up:
            return
        self.up, self.up_edge, self.up_index = True, self.t, index
        if self.closed():
            heapq.heappush(self.events, (self.t + self._pump().turn_on, 0, "up on"))
        if self.dn:
            self._clear_later()

    def _feedback_edge(self):
        self.feedbacks.append(self.t)
        self.rise_times.append(self.t)
        if not self.controls.cp_en or self.clearing or self.dn:
            return
        self.dn, self.dn_edge = True, self.t
        if self.closed():
            heapq.heappush(self.events, (self.t + self._pump().turn_on, 0, "dn on"))
        if self.up:
            self._clear_later()

    # EVENTS
    def advance(self, until):
        """Runs the loop to until and returns the divider's rising edges on the way, each with its high time."""
        self.rise_times = []
        self.pump = None                # Icp at vctrl as the window starts
        self.open_rate = None
        while True:
            reference = self.first_reference + self.index * PERIOD
            if reference < until - 1e-18:
                heapq.heappush(self.events, (reference, 1, "reference"))
                self.index += 1
            else:
                break
        for _ in range(100000):
            if self.remaining is None and self.ready(self.t) and self.controls.en:
                self.remaining = float(self.controls.ratio)
            upcoming, kind = (self.events[0][0], self.events[0][2]) if self.events else (until, "stop")
            if upcoming > until:
                upcoming, kind = until, "stop"
            if self.remaining is None and self.en_since is not None and self.t < self.en_since + BIAS_READY < upcoming:
                upcoming, kind = self.en_since + BIAS_READY, "ready"
            duration = max(upcoming - self.t, 0.0)
            closed = self.closed()
            current = self._pump().icp * (self.sources["up"] - self.sources["dn"]) if closed else 0.0
            free = not self.held()
            if self.remaining is not None:
                if self._ring_to_edge(current, duration, free):
                    continue
            if free:
                self._filter(current, duration)
            self.t = upcoming
            if kind == "stop":
                break
            if kind == "ready":
                self._hold()
                continue
            heapq.heappop(self.events)
            if kind == "reference":
                self._reference_edge()
            elif kind == "clear":
                self.up, self.dn, self.clearing = False, False, False
            else:
                name, state = kind.split()
                self.sources[name] = int(state == "on")
        else:
            raise ModelError(f"the analog side did not reach {until:g} s within its event count")
        half = 0.5 * self.controls.ratio / self.frequency() if self.controls.en else 0.0
        return [(time, half) for time in self.rise_times]

    def _ring_to_edge(self, current, duration, free):
        """Moves the ring on by duration, or to its next divider edge if that comes first (True). A free filter
        moves with the current, or with no current while C1 and C2 share their charge through R."""
        ring = self.corner.ring(self.controls.band)
        scale = self.scale()
        if not free or (current == 0.0 and self.v1 == self.v2):
            if self.open_rate is None or self.closed():
                self.open_rate = ring.rate(self.v2) * scale
            rate = self.open_rate
            edge = self.remaining / rate if self.remaining <= rate * duration else None
            if edge is None:
                self.remaining -= rate * duration
                return False
        else:
            segment = self.corner.network.segment(self.v1, self.v2, current)
            edge, cycles = ring.run(segment, duration, self.remaining / scale) if self.remaining > 0 else (0.0, 0.0)
            if edge is None:
                self.remaining -= cycles * scale
                return False
            self._filter(current, edge)
        self.t += edge
        self.remaining = float(self.controls.ratio)
        self._feedback_edge()
        return True

    def _filter(self, current, duration):
        network = self.corner.network
        self.v1, self.v2 = network.response(self.v1, self.v2, current, duration)
        # The open filter's last picovolts are shared at once, which returns the ring to its fixed rate
        if current == 0.0 and not self.closed() and abs(self.v1 - self.v2) < SHARED:
            self.v1 = self.v2 = (network.c1 * self.v1 + network.c2 * self.v2) / network.total
        low, high = VCTRL_RANGE
        if self.v1 > high or self.v1 < low:
            shift = (high if self.v1 > high else low) - self.v1
            self.v1, self.v2 = self.v1 + shift, self.v2 + shift

    # FIGURES
    def phase_ok(self, index):
        """lock_det's flag for the cycle from reference edge index: True while the PFD is held in reset, False
        for an edge that the running PFD never paired."""
        if any(first <= index <= last for first, last in self.hooks.glitches):
            return False
        return self.flags.get(index, False)

    def lock_figures(self, cycles=32):
        """(worst |phase error| in s, |frequency error| in ppm) over the last cycles reference cycles."""
        return measure.lock_figures(self.references[-(cycles + 8):], self.feedbacks[-(cycles + 8):], cycles)

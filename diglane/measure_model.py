"""The loop model's inputs from block runs, the control logic's outcomes from its RTL, and the crossover and margin
over them."""

import json
import math
import re
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from diglane import model, ngspice, top
from diglane.measure import MeasureError

REFERENCE_HZ = model.REFERENCE_HZ
RATIOS = tuple(range(8, 17))
LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
BANDS = 32
SEARCH_CYCLES = 256     # reference cycles of each band search count
TRIM_CYCLES = 1024      # reference cycles of each trim count
ICP_SIGMA = 0.05        # the budget of pump.icp_sigma_pct
SIGMAS = 3
TRIM_NUMERATOR = 929    # half counts, as rtl/diglane_ctrl.sv
KCOUNT_MIN = 8


# PFD, PUMP AND DETECTOR TIMING
@dataclass(frozen=True)
class Timing:
    reset: float            # PFD reset pulse, s
    turn_on: float          # pump switch turn-on, s
    static_n16: float       # feedback less reference at balance, at the code and vctrl of N = 16, s
    static_n8: float        # the same at N = 8
    lead: float             # lock_det threshold, feedback leading, s
    lag: float              # lock_det threshold, feedback lagging, s


def _series(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("the waveform holds a value that is not finite, or its time does not rise")
    return t, v


def step_means(t, current):
    """(middle of each time step, mean current over it). With trapezoidal integration the current of a source
    that holds a node alternates about its true value from one step to the next, while the charge that each
    step moves, and so its mean, is right."""
    t, current = _series(t, current)
    return 0.5 * (t[1:] + t[:-1]), 0.5 * (current[1:] + current[:-1])


def cycle_charges(t, current, vc1, c1, starts, period):
    """Net charge into the free filter in each window from a start, one period long, with vctrl held by a source
    whose current is current. That current holds the pump's and the leakage into vctrl, and whatever C1 gives
    up through R, which adds C1's own change back. Each window takes the whole time steps whose middles fall in
    it, as step_means does."""
    t, current = _series(t, current)
    _, vc1 = _series(t, vc1)
    starts = np.asarray(starts, dtype=float)
    if not (c1 > 0 and period > 0) or starts.ndim != 1 or len(starts) == 0:
        raise MeasureError("the charges need C1, a period and one window or more")
    if starts[0] < t[0] or starts[-1] + period > t[-1] * (1 + 1e-9):
        raise MeasureError(f"windows from {starts[0]:g} to {starts[-1] + period:g} s fall outside the waveform")
    middles, means = step_means(t, current)
    moved = means * np.diff(t)
    charges = []
    for start in starts:
        inside = np.flatnonzero((middles >= start) & (middles < start + period))
        if len(inside) < 2:
            raise MeasureError(f"the window from {start:g} s holds {len(inside)} time steps")
        first, last = inside[0], inside[-1] + 1
        charges.append(moved[inside].sum() + c1 * (vc1[last] - vc1[first]))
    return np.array(charges)


def balance(offsets, charges):
    """(static error, slope): the feedback offset at which the line through the cycles' net charges crosses zero,
    and its slope in A. A feedback edge that lags lengthens the up pulse, so the charge must rise with it."""
    offsets, charges = np.asarray(offsets, dtype=float), np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise MeasureError(f"the balance needs an offset for each charge, two or more, not {offsets.size} and "
                           f"{charges.size}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("an offset or charge is not finite")
    if np.ptp(offsets) < 1e-12:
        raise MeasureError("the offsets span less than 1 ps")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise MeasureError(f"the net charge does not rise as the feedback edge lags (slope {slope:g} A)")
    return float(-intercept / slope), float(slope)


def reset_pulse(up, dn):
    """The PFD's reset pulse, the shortest up or dn pulse of the cycles at aligned edges."""
    widths = []
    for name, values in (("up", up), ("dn", dn)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasureError(f"the {name} pulse widths are {values}")
        widths.append(values.min())
    return float(min(widths))


def worst_turn_on(times):
    """The slowest of the pump's switches, each from its gate's edge to 90% of its current; a switch that never
    turned its current on (None) fails."""
    if not times or any(time is None for time in times):
        raise MeasureError(f"a pump switch never turned its current on: {times}")
    if not all(np.isfinite(time) and time >= 0 for time in times):
        raise MeasureError(f"turn-on times {times}")
    return float(max(times))


# FILTER
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*"


def header_params(text):
    """{name: value} of every .param line of a corner's header."""
    params = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for pair in words[1:]:
            name, equals, value = pair.partition("=")
            if not equals:
                raise MeasureError(f"unreadable .param line: {line}")
            try:
                params[name.lower()] = ngspice.spice_number(value)
            except (ValueError, TypeError):
                raise MeasureError(f"unreadable .param line: {line}") from None
    return params


def header_temperature(text):
    """The .temp of a corner's header, in degrees C."""
    found = [words for words in map(str.split, text.splitlines()) if words and words[0].lower() == ".temp"]
    if len(found) != 1 or len(found[0]) != 2:
        raise MeasureError(f"the header sets .temp {len(found)} times, or not as one value")
    try:
        return ngspice.spice_number(found[0][1])
    except (ValueError, TypeError):
        raise MeasureError(f"unreadable .temp line: {' '.join(found[0])}") from None


def header_at(text, temp, base):
    """A corner's header at another temperature: its one .temp line set to temp, and every relative .include made
    absolute from base, the original header's folder, so that the copy can be written anywhere."""
    header_temperature(text)
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".temp":
            line = f".temp {temp:g}"
        elif words and words[0].lower() == ".include":
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            line = f'.include "{path if path.is_absolute() else (Path(base) / path).resolve()}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def filter_values(netlist_text, params):
    """(R, C1, C2) of the lpf subcircuit with the corner's rfac and cfac."""
    body = re.search(r"^\.subckt\s+lpf\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("the netlist holds no lpf")
    wanted = {"r1": ("vctrl", "vc1", "rfac"), "c1": ("vc1", "vss", "cfac"), "c2": ("vctrl", "vss", "cfac")}
    found = {}
    for line in body[0].splitlines():
        words = line.split()
        if words and words[0].lower() in wanted:
            nodes, factor = wanted[words[0].lower()][:2], wanted[words[0].lower()][2]
            match = re.fullmatch(r"\{(" + NUMBER + r")\*" + factor + r"\}", words[3]) if len(words) == 4 else None
            if not match or tuple(words[1:3]) != nodes:
                raise MeasureError(f"unreadable filter element in lpf: {line}")
            if factor not in params:
                raise MeasureError(f"the header sets no {factor}")
            found[words[0].lower()] = ngspice.spice_number(match[1]) * params[factor]
    if sorted(found) != sorted(wanted):
        raise MeasureError(f"lpf lacks {sorted(set(wanted) - set(found))}")
    values = found["r1"], found["c1"], found["c2"]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"lpf's R, C1 and C2 are {values}")
    return values


# BAND SEARCH
def period_bound(band, periods):
    """Longest period that band can have at mid vctrl, from the periods {band: s} already counted there, or
    None. A higher code is a slower band, and the period grows with the code on a line or bowed below it."""
    bounds = [period if other >= band else period * band / other for other, period in periods.items() if other > 0]
    return min(bounds) if bounds else None


# GAIN TRIM
def unrounded_code(delta_hz, ratio):
    if not (np.isfinite(delta_hz) and delta_hz > 0):
        raise MeasureError(f"the trim's count difference is {delta_hz} Hz (cal_fail)")
    return top.TRIAL_CODE * 2 * np.pi * ratio * top.FC_TARGET_HZ * (1 + top.FORCE_SHARE) / delta_hz


def trim_codes(delta_hz, ratio, scale=1.0):
    """icp codes that the trim can set from a count difference of delta_hz at the ring, with every pump current
    scaled by scale. Each 1024-cycle count is good to one count of fdiv, N fref / 1024 at the ring, so the
    difference is taken that far either way, and every code that rounds from within that span is returned."""
    resolution = ratio * REFERENCE_HZ / TRIM_CYCLES
    seen = scale * delta_hz
    if not seen > resolution:
        raise MeasureError(f"the trim's count difference, {seen / 1e6:.2f} MHz, is within one count (cal_fail)")
    low, high = (int(np.floor(unrounded_code(seen + sign * resolution, ratio) + 0.5)) for sign in (1, -1))
    if not (1 <= low and high <= 31):
        raise MeasureError(f"the trim asks for icp {low} to {high} at N = {ratio}, outside 1 to 31 (cal_fail)")
    return list(range(low, high + 1))


def scales():
    return (1 - SIGMAS * ICP_SIGMA, 1.0, 1 + SIGMAS * ICP_SIGMA)


def rtl_code(kcount):
    """The control logic's code for a count difference: round(TRIM_NUMERATOR / 2 / KCOUNT), halves up."""
    if not (isinstance(kcount, int) and kcount >= KCOUNT_MIN):
        raise MeasureError(f"KCOUNT {kcount} gives no code (cal_fail)")
    return (TRIM_NUMERATOR + kcount) // (2 * kcount)


def expected_code(delta_hz, ratio):
    """The code that the RTL sets for a count difference of delta_hz at the ring, with KCOUNT the nearest whole
    count of fdiv over the trim's count."""
    return rtl_code(int(round(delta_hz / ratio * TRIM_CYCLES / REFERENCE_HZ)))


def code_spread(kcount, code):
    """Codes that the trim sets at KCOUNT and up to two counts either way, the trim's resolution: each of its two
    counts is good to one count of fdiv. code is the one the RTL set, which must be its own rule's at kcount."""
    if code != rtl_code(kcount):
        raise MeasureError(f"the RTL set icp {code} for KCOUNT {kcount}, its rule gives {rtl_code(kcount)}")
    codes = sorted({rtl_code(kcount + step) for step in (-2, -1, 1, 2)} | {code})
    if not (1 <= codes[0] and codes[-1] <= 31):
        raise MeasureError(f"KCOUNT {kcount} either way gives icp {codes}, outside 1 to 31")
    return codes


# RTL RESULTS
def read_results(text):
    """{case: result} from the cocotb tests' JSON lines; a line that does not parse fails."""
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        try:
            result = json.loads(line)
            results[str(result["case"])] = result
        except (ValueError, KeyError, TypeError):
            raise MeasureError(f"result line {number} is unreadable: {line!r}") from None
    return results


def _result(results, name, figures):
    result = results.get(name)
    if result is None:
        raise MeasureError(f"the RTL run {name} never reported")
    if not result.get("passed") or any(result.get(figure) is None for figure in figures):
        raise MeasureError(f"the RTL run {name} failed: {'; '.join(result.get('misses', [])) or 'no figure'}")
    return result


def _integer(result, figure, low, high):
    value = result[figure]
    if not (isinstance(value, int) and not isinstance(value, bool) and low <= value <= high):
        raise MeasureError(f"{result['case']} gave {figure} {value!r}")
    return value


def searched_bands(results):
    """{ratio: band} that the RTL kept after its band search and neighbour count."""
    return {ratio: _integer(_result(results, f"search_{ratio}", ["band"]), "band", 0, BANDS - 1)
            for ratio in RATIOS}


def trimmed_codes(results, bands):
    """{ratio: {scale: (KCOUNT, code)}} of the RTL's trim in each kept band with Icp at each scale."""
    codes = {}
    for ratio in RATIOS:
        codes[ratio] = {}
        for scale in scales():
            result = _result(results, f"trim_{ratio}_{round(scale, 4)}", ["band", "icp", "kcount"])
            if _integer(result, "band", 0, BANDS - 1) != bands[ratio]:
                raise MeasureError(f"N = {ratio} trimmed in band {result['band']}, the search kept {bands[ratio]}")
            codes[ratio][scale] = (_integer(result, "kcount", -(1 << 15), 1 << 15), _integer(result, "icp", 0, 31))
    return codes


def lock_results(results, bands):
    """{ratio: (lock time in us, frequency error in ppm, band, code)} from reset to the lock flag."""
    locks = {}
    for ratio in RATIOS:
        result = _result(results, f"lock_{ratio}", ["lock_time_us", "freq_error_ppm", "band", "icp"])
        figures = [result["lock_time_us"], result["freq_error_ppm"]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in figures):
            raise MeasureError(f"lock_{ratio} gave lock figures {figures}")
        if _integer(result, "band", 0, BANDS - 1) != bands[ratio]:
            raise MeasureError(f"N = {ratio} locked in band {result['band']}, the search kept {bands[ratio]}")
        locks[ratio] = (float(figures[0]), float(figures[1]), result["band"], _integer(result, "icp", 1, 31))
    return locks


def check_lock_codes(locks, trims):
    """{ratio: (lock run's code, trim run's code)} where the two differ. The lock run counts the trim again from
    its own divider phase, so its KCOUNT can land a count away; a code outside those that the linear loop judged
    about the trim run's KCOUNT fails."""
    moved = {}
    for ratio, (_, _, _, code) in locks.items():
        kcount, own = trims[ratio][1.0]
        judged = code_spread(kcount, own)
        if code not in judged:
            raise MeasureError(f"N = {ratio} locked at icp {code}, outside the codes {judged} judged about KCOUNT "
                               f"{kcount} of its trim run")
        if code != own:
            moved[ratio] = (code, own)
    return moved


def worst_lock(locks):
    """(ratio, lock time) of the slowest lock and (ratio, error) of the largest frequency error."""
    if not locks:
        raise MeasureError("no lock to judge")
    slowest = max(locks, key=lambda ratio: locks[ratio][0])
    farthest = max(locks, key=lambda ratio: locks[ratio][1])
    return (slowest, locks[slowest][0]), (farthest, locks[farthest][1])


# PUMP CURRENT
def icp_table(codes, levels, currents):
    """{code: (levels, currents)} from a sweep of each code over the vctrl levels, the currents positive."""
    table = {}
    for code, row in zip(codes, currents):
        row = np.asarray(row, dtype=float)
        if row.shape != (len(levels),) or not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise MeasureError(f"Icp at icp {code} is {row}")
        table[code] = (np.asarray(levels, dtype=float), row)
    return table


def icp_at(table, code, vctrl):
    if code not in table:
        raise MeasureError(f"no Icp was measured at icp {code}")
    levels, currents = table[code]
    if not levels[0] - 1e-9 <= vctrl <= levels[-1] + 1e-9:
        raise MeasureError(f"vctrl {vctrl:.4f} V lies outside the Icp sweep")
    return float(np.interp(vctrl, levels, currents))


# CASES
@dataclass(frozen=True)
class Case:
    ratio: int
    band: int
    trimmed: bool           # the RTL's own code at this scale, not one a count either way
    vctrl: float
    kvco: float
    delta_hz: float
    scale: float
    code: int
    icp: float
    crossover_hz: float
    margin_deg: float
    bandwidth_hz: float
    trim_temp: float = None     # where the band and code were set, degrees C
    run_temp: float = None      # where the loop runs with them held

    @property
    def held(self):
        """Set at one temperature and run at another."""
        return self.trim_temp != self.run_temp


def band_cases(ratio, band, codes, curve, delta_hz, icp_table_, filter_rc, trim_temp=None, run_temp=None):
    """Every trim outcome of one ratio in its kept band: the ring's local gain at the vctrl that locks, and at
    each Icp scale the RTL's code and the codes a count either way, each through the linear loop with the
    reference's hold. codes is {scale: (KCOUNT, the RTL's code)}. For a band and codes set at trim_temp and held
    at run_temp, curve and icp_table_ are those of run_temp."""
    ring = model.Ring.from_points(curve)
    target = ratio * REFERENCE_HZ
    try:
        vctrl = ring.vctrl_for(target)
    except model.ModelError:
        raise MeasureError(f"band {band} does not reach {target / 1e9:g} GHz between {ring.vctrl[0]} and "
                           f"{ring.vctrl[-1]} V") from None
    kvco = float(ring.kvco(vctrl))
    r, c1, c2 = filter_rc
    cases = []
    for scale in scales():
        kcount, own = codes[scale]
        for code in code_spread(kcount, own):
            icp = scale * icp_at(icp_table_, code, vctrl)
            figures = model.LinearLoop(icp, r, c1, c2, kvco, ratio, hold=True).figures()
            cases.append(Case(ratio, band, code == own, vctrl, kvco, delta_hz, scale, code, icp,
                              figures["crossover_hz"], figures["margin_deg"], figures["bandwidth_hz"], trim_temp,
                              run_temp))
    return cases


def worst(cases):
    """(lowest crossover, highest crossover, lowest margin), each the case that sets it."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no case to judge")
    for case in cases:
        if not all(np.isfinite(value) for value in (case.crossover_hz, case.margin_deg)):
            raise MeasureError(f"a case has no figure: {case}")
    return (min(cases, key=lambda case: case.crossover_hz), max(cases, key=lambda case: case.crossover_hz),
            min(cases, key=lambda case: case.margin_deg))


def held_codes(trims):
    """Every code that the linear loop judges about the RTL's trims {ratio: {scale: (KCOUNT, code)}}."""
    codes = set()
    for outcomes in trims.values():
        for kcount, code in outcomes.values():
            codes.update(code_spread(kcount, code))
    return sorted(codes)


def lock_case(cases, ratio=16):
    """The RTL's own outcome at ratio with Icp at its mean, the lock point the jitter estimate takes."""
    chosen = [case for case in cases if case.ratio == ratio and case.trimmed and case.scale == 1.0]
    if len(chosen) != 1:
        raise MeasureError(f"{len(chosen)} cases stand for the trim's own outcome at N = {ratio}, not one")
    return chosen[0]


def rows(cases):
    """The cases as table rows in customary units."""
    for case in cases:
        row = asdict(case)
        yield {"ratio": row["ratio"], "band": row["band"], "trimmed": int(row["trimmed"]),
               "vctrl_v": f"{row['vctrl']:.4f}", "kvco_ghz_per_v": f"{row['kvco'] / 1e9:.4f}",
               "trim_delta_mhz": f"{row['delta_hz'] / 1e6:.3f}", "icp_scale": f"{row['scale']:.2f}",
               "icp_code": row["code"], "icp_ua": f"{row['icp'] * 1e6:.3f}",
               "crossover_mhz": f"{row['crossover_hz'] / 1e6:.4f}", "margin_deg": f"{row['margin_deg']:.3f}",
               "closed_loop_3db_mhz": f"{row['bandwidth_hz'] / 1e6:.4f}",
               "trim_temp_c": "" if row["trim_temp"] is None else f"{row['trim_temp']:g}",
               "run_temp_c": "" if row["run_temp"] is None else f"{row['run_temp']:g}"}

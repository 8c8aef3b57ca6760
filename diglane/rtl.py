"""The analog control levels that the control logic's RTL drives in each sequencer state, read from Icarus."""

import functools
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from diglane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl/tb/levels_tb.sv"
# A hang guard only, since levels_tb ends on its own cycle limit. At the lowest priority beside the whole-loop
# and flow runs on two cores, a run of 1.3 CPU seconds took over 120 s.
TIMEOUT_S = 1800

# Sequencer states, as levels_tb prints the RTL's own enum names
STATES = {"STATE_BIAS": "bias", "STATE_FORCE": "force", "STATE_SEARCH": "search", "STATE_NEIGHBOUR": "neighbour",
          "STATE_TRIM_LOW": "trim_low", "STATE_TRIM_HIGH": "trim_high", "STATE_CLOSE": "close",
          "STATE_LOCK_WAIT": "lock_wait", "STATE_LOCKED": "locked", "STATE_FAIL": "cal_fail", "STATE_MANUAL": "manual"}
FIELDS = ("en", "band", "icp", "ratio", "cp_en", "force", "fsel", "trim", "lock", "cycle")
LINE = re.compile(r"levels state=(\w+)" + "".join(rf" {name}=(\d+)" for name in FIELDS))
DONE = re.compile(r"levels_done cycle=(\d+)")
COUNT = re.compile(r"count_start state=(\w+) cycle=(\d+)")
CASE = re.compile(r"case name=(\w+) cycle=(\d+)")
CASE_END = re.compile(r"case_end name=(\w+) cycle=(\d+)")
PERIOD = 3.2e-9         # reference period of levels_tb

# In these states icp is data, not the state's own level: the trim's quotient once calibrated, the ICP register
# in manual. It may differ between entries, but holds within one.
ICP_DATA = ("close", "lock_wait", "locked", "manual")

# Cases of levels_tb: the states each enters, in order, and its lock flag at the end
CALIBRATION = ("force", "search", "neighbour", "trim_low", "trim_high", "close", "lock_wait", "locked")
FROM_RESET = ("bias",) + CALIBRATION
NO_BAND = ("force", "search", "neighbour", "cal_fail")
CASES = {"lock": (FROM_RESET, 1),
         "loss": (FROM_RESET + CALIBRATION, 1),
         "reset": (("bias", "force", "search") + FROM_RESET, 1),
         "cal_fail": (("bias",) + NO_BAND + NO_BAND, 0),
         "manual": (FROM_RESET + ("manual",) + CALIBRATION, 1)}


class LevelsError(MeasureError):
    pass


@dataclass(frozen=True)
class Levels:
    """What the logic drives into the analog top in one state. band is the first band of the state; the search
    and neighbour states step it."""
    en: int
    icp: int
    ratio: int
    cp_en: int
    force: int
    fsel: int
    trim: int
    band: int

    def pins(self, high="{vdd}"):
        """{pin of the analog top: level}, the codes split into their bits."""
        levels = {"en": self.en, "cp_en": self.cp_en, "force": self.force, "trim": self.trim,
                  "fsel1": self.fsel >> 1 & 1, "fsel0": self.fsel & 1}
        levels |= {f"icp{bit}": self.icp >> bit & 1 for bit in range(5)}
        return {pin: high if level else 0 for pin, level in levels.items()}


def step_sources(before, after, time, pins=None, edge=30e-12, high="{vdd}"):
    """Source lines that hold each pin at its level in before until time, then step it in edge to its level in
    after, as the RTL's registers change every control on one reference edge; a pin that does not change is a
    constant. pins picks and orders them (every pin by default)."""
    old, new = before.pins(high), after.pins(high)
    lines = []
    for pin in pins or new:
        if old[pin] == new[pin]:
            lines.append(f"v{pin} {pin} 0 {new[pin]}")
        else:
            lines.append(f"v{pin} {pin} 0 pwl(0 {old[pin]} {time:.6g} {old[pin]} {time + edge:.6g} {new[pin]})")
    return lines


@dataclass(frozen=True)
class Entry:
    """One entry into a state: its levels on the entering edge, and the lock flag when it was left."""
    state: str
    levels: Levels
    cycle: int
    lock: int


def _levels_line(line):
    match = LINE.fullmatch(line)
    if not match or match[1] not in STATES:
        raise LevelsError(f"unparsed levels line: {line!r}")
    values = dict(zip(FIELDS, map(int, match.groups()[1:])))
    found = Levels(**{name: values[name] for name in Levels.__dataclass_fields__})
    return STATES[match[1]], found, values


def _same(state, first, other):
    """Whether two sets of levels of one state agree, band aside, and icp aside where it is data."""
    free = {"band"} | ({"icp"} if state in ICP_DATA else set())
    return all(getattr(first, name) == getattr(other, name) for name in Levels.__dataclass_fields__ if name not in free)


def parse_cases(text):
    """{case: [Entry]} from levels_tb's lines, checked: every line parses, every case of CASES runs once and ends,
    enters exactly its states in order and ends with its lock flag, and a state's levels other than band never
    change within an entry. A missing or unfinished case, or a run that never reached its end, fails."""
    cases, current, finished = {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("levels_done"):
            if not DONE.fullmatch(line) or finished or current is not None:
                raise LevelsError(f"unparsed, repeated or early end line: {line!r}")
            finished = True
        elif line.startswith("case_end"):
            match = CASE_END.fullmatch(line)
            if not match or current is None or match[1] != current:
                raise LevelsError(f"unparsed or unmatched case end: {line!r}")
            current = None
        elif line.startswith("case"):
            match = CASE.fullmatch(line)
            if not match:
                raise LevelsError(f"unparsed case line: {line!r}")
            if current is not None:
                raise LevelsError(f"case {current} never ends")
            if match[1] not in CASES or match[1] in cases:
                raise LevelsError(f"unknown or repeated case {match[1]}")
            current = match[1]
            cases[current] = []
        elif line.startswith("count_start"):
            if not COUNT.fullmatch(line) or COUNT.fullmatch(line)[1] not in STATES:
                raise LevelsError(f"unparsed count line: {line!r}")
        elif line.startswith("levels"):
            state, found, values = _levels_line(line)
            if current is None:
                raise LevelsError(f"levels line outside a case: {line!r}")
            entries = cases[current]
            if entries and entries[-1].state == state:
                held = entries[-1]
                if found.__dict__ | {"band": held.levels.band} != held.levels.__dict__:
                    raise LevelsError(f"the levels change inside {state}: {held.levels} then {found}")
                entries[-1] = Entry(state, held.levels, held.cycle, values["lock"])
            else:
                entries.append(Entry(state, found, values["cycle"], values["lock"]))
    if current is not None:
        raise LevelsError(f"case {current} never ends")
    if not finished:
        raise LevelsError("levels_tb did not reach its end")
    for name, (path, lock) in CASES.items():
        if name not in cases:
            raise LevelsError(f"levels_tb ran no case {name}")
        found = tuple(entry.state for entry in cases[name])
        if found != path:
            raise LevelsError(f"case {name} went through {' '.join(found) or 'no state'}, not {' '.join(path)}")
        if cases[name][-1].lock != lock:
            raise LevelsError(f"case {name} ended with lock {cases[name][-1].lock}, not {lock}")
    return cases


def parse(text):
    """{state: Levels} from levels_tb's lines, each state's levels at its first entry, in the order first entered.
    Besides the checks of parse_cases, a state drives the same levels at every entry, band aside, and icp aside
    where it is data (ICP_DATA), and every state of STATES is entered."""
    levels = {}
    for entries in parse_cases(text).values():
        for entry in entries:
            first = levels.setdefault(entry.state, entry.levels)
            if not _same(entry.state, first, entry.levels):
                raise LevelsError(f"{entry.state} drives other levels at cycle {entry.cycle}: {first} then {entry.levels}")
    missing = [state for state in STATES.values() if state not in levels]
    if missing:
        raise LevelsError(f"levels_tb never entered {', '.join(missing)}")
    return levels


def entered_from(text, state):
    """{state before: its Levels} of every state from which the RTL enters state in levels_tb's cases. A reset
    enters bias alone, so it shows in no other state's list. The levels are those of the entry that was left, so
    a loss of lock gives the calibrated icp."""
    found = {}
    for entries in parse_cases(text).values():
        for before, after in zip(entries, entries[1:]):
            if after.state == state:
                found.setdefault(before.state, before.levels)
    return found


def simulate(folder):
    """levels_tb's output, compiled and run with Icarus in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LevelsError("no RTL in rtl/")
    image = folder / "levels_tb.vvp"
    try:
        build = subprocess.run(["iverilog", "-g2012", "-s", "levels_tb", "-o", str(image), *map(str, sources),
                                str(TESTBENCH)], capture_output=True, text=True, timeout=TIMEOUT_S)
        if build.returncode != 0:
            raise LevelsError(f"iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LevelsError(f"Icarus did not run: {error}") from None
    (folder / "levels_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LevelsError(f"vvp exited with {run.returncode}")
    return run.stdout


def state_levels(folder):
    """{state: Levels} of the RTL in rtl/, run in folder."""
    return parse(simulate(folder))


def first_count_delay(text):
    """Time from the reference edge that raises force to the start of the first frequency count, from
    levels_tb's lines; a run with no forced state, or no count after it, fails."""
    force_cycle = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("levels") and not line.startswith("levels_done") and force_cycle is None:
            match = LINE.fullmatch(line)
            if not match:
                raise LevelsError(f"unparsed levels line: {line!r}")
            values = dict(zip(FIELDS, map(int, match.groups()[1:])))
            if values["force"]:
                force_cycle = values["cycle"]
        elif line.startswith("count_start"):
            match = COUNT.fullmatch(line)
            if not match:
                raise LevelsError(f"unparsed count line: {line!r}")
            if force_cycle is not None:
                if STATES.get(match[1]) != "search":
                    raise LevelsError(f"the first count after force is in {match[1]}, not the band search")
                return (int(match[2]) - force_cycle) * PERIOD
    raise LevelsError("levels_tb shows no count after force rises" if force_cycle is not None else
                      "levels_tb never raises force")


@functools.lru_cache(maxsize=None)
def force_to_count():
    """first_count_delay of the RTL in rtl/, once a process."""
    with tempfile.TemporaryDirectory(prefix="levels-") as scratch:
        return first_count_delay(simulate(scratch))


@functools.lru_cache(maxsize=None)
def levels():
    """state_levels in a scratch folder, once a process."""
    with tempfile.TemporaryDirectory(prefix="levels-") as scratch:
        return state_levels(scratch)

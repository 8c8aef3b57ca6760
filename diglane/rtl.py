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
TIMEOUT_S = 120

# Sequencer states from reset to lock, as levels_tb prints the RTL's own enum names
STATES = {"STATE_BIAS": "bias", "STATE_FORCE": "force", "STATE_SEARCH": "search", "STATE_NEIGHBOUR": "neighbour",
          "STATE_TRIM_LOW": "trim_low", "STATE_TRIM_HIGH": "trim_high", "STATE_CLOSE": "close",
          "STATE_LOCK_WAIT": "lock_wait", "STATE_LOCKED": "locked"}
FIELDS = ("en", "band", "icp", "ratio", "cp_en", "force", "fsel", "trim", "lock", "cycle")
LINE = re.compile(r"levels state=(\w+)" + "".join(rf" {name}=(\d+)" for name in FIELDS))
DONE = re.compile(r"levels_done cycle=(\d+) lock=([01])")
COUNT = re.compile(r"count_start state=(\w+) cycle=(\d+)")
PERIOD = 3.2e-9         # reference period of levels_tb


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


def parse(text):
    """{state: Levels} from levels_tb's lines. Each state is entered once, and its levels other than band and lock
    hold while it lasts; a line that does not parse, a state never entered or a run that never locked fails."""
    levels, order, finished = {}, [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("levels_done"):
            match = DONE.fullmatch(line)
            if not match or finished is not None:
                raise LevelsError(f"unparsed or repeated end line: {line!r}")
            finished = match
        elif line.startswith("levels"):
            match = LINE.fullmatch(line)
            if not match or match[1] not in STATES:
                raise LevelsError(f"unparsed levels line: {line!r}")
            state = STATES[match[1]]
            values = dict(zip(FIELDS, map(int, match.groups()[1:])))
            found = Levels(**{name: values[name] for name in Levels.__dataclass_fields__})
            if order and order[-1] == state:
                held = levels[state]
                if found.__dict__ | {"band": held.band} != held.__dict__:
                    raise LevelsError(f"the levels change inside {state}: {held} then {found}")
                continue
            if state in levels:
                raise LevelsError(f"{state} is entered twice")
            levels[state] = found
            order.append(state)
    if finished is None:
        raise LevelsError("levels_tb did not reach its end")
    if finished[2] != "1":
        raise LevelsError("levels_tb ended without lock")
    missing = [state for state in STATES.values() if state not in levels]
    if missing:
        raise LevelsError(f"levels_tb never entered {', '.join(missing)}")
    return levels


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

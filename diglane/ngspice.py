"""Running ngspice from a bench and reading what it wrote."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# A failed wrdata or write prints only "No such file or directory" and the run goes on with exit 0.
ERRORS = re.compile(r"^[ \t]*(error|fatal)\b|simulation(\(s\))? (aborted|interrupted)|timestep too small|"
                    r"no such file or directory|too (few|many) parameters", re.I | re.M)

# The echo gives six digits, so an end time is taken as its stop within 2e-5.
TOLERANCE = 2e-5

# One thread a run, and the kit's BSIM-CMG through OSDI
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
             f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)
ECHO = re.compile(r"^tstop_reached[ \t]*=[ \t]*(\S*)", re.M)
LOOPS = {"foreach", "repeat", "while", "dowhile", "if"}
JUMPS = {"goto", "label", "break", "continue", "source"}


class SimulationError(RuntimeError):
    pass


def spice_number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def _statements(text):
    """(netlist lines, control lines) of a deck, without its title, comments and anything after .end."""
    netlist, control, inside = [], [], False
    for line in text.splitlines()[1:]:
        line = line.strip()
        word = line.split()[0].lower() if line else ""
        if not line or line[0] in "*#":
            continue
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif word == ".end":
            break
        elif line[0] == "+" and netlist:
            netlist[-1] += " " + line[1:].split(";")[0]
        elif line.split(";")[0].strip():
            netlist.append(line.split(";")[0].strip())
    return netlist, control


def _block(lines, start=0, inner=False):
    """(items, next index) of control lines from start up to the end that closes the block: each item is a
    command's words or (loop words, items)."""
    items, index = [], start
    while index < len(lines):
        words = lines[index].split()
        word = words[0].lower()
        index += 1
        if word == "end":
            if not inner:
                raise SimulationError("the control section has an end without its loop")
            return items, index
        if word in LOOPS:
            body, index = _block(lines, index, inner=True)
            items.append((words, body))
        else:
            items.append(words)
    if inner:
        raise SimulationError("the control section has a loop without its end")
    return items, index


def _jumps(items):
    return any(_jumps(item[1]) if isinstance(item, tuple) else item[0].lower() in JUMPS for item in items)


def _passes(words):
    """How often a block runs, or None when that cannot be read from the deck."""
    word = words[0].lower()
    if word == "foreach" and len(words) >= 2 and not any("$" in value for value in words[2:]):
        return len(words) - 2
    if word == "repeat" and len(words) == 2 and words[1].isdigit():
        return int(words[1])
    return None


def _analyses(items):
    """Transient commands (tran and run) in the order that the control section makes them."""
    found = []
    for item in items:
        if isinstance(item, tuple):
            words, body = item
            inner = _analyses(body)
            passes = _passes(words)
            if inner and (passes is None or _jumps(body)):
                raise SimulationError(f"cannot count the transients inside '{' '.join(words)}'")
            found += inner * (passes or 0)
        elif item[0].lower() in ("tran", "run"):
            found.append(item)
    return found


def transients(text):
    """Stop times in seconds of a deck's transient analyses, in the order that a batch run makes them.

    .tran lines run once at each run command, or once when the deck has no control section. Included files
    are not read. A deck whose count cannot be read (a loop without a fixed count, a jump, a stop time
    given by a variable) raises."""
    netlist, control = _statements(text)
    dotted = [line.split() for line in netlist if line.split()[0].lower() == ".tran"]
    items, _ = _block(control)
    if _jumps(items) and any(line.split()[0].lower() in ("tran", "run") for line in control):
        raise SimulationError("cannot count the transients of a control section that jumps or sources")
    commands = _analyses(items) if control else [["run"]] if dotted else []

    stops = []
    for words in commands:
        if words[0].lower() == "run":
            if len(dotted) != 1:
                raise SimulationError(f"a run command with {len(dotted)} .tran lines")
            words = dotted[0]
        try:
            stops.append(spice_number(words[2]))
        except (IndexError, ValueError):
            raise SimulationError(f"cannot read the stop time of '{' '.join(words)}'") from None
    if dotted and not any(words[0].lower() == "run" for words in commands):
        raise SimulationError("the deck has a .tran line that no run command starts")
    return stops


def check_stops(text, log_text):
    """Fail unless the log holds one tstop_reached echo for each transient of the deck, in order, each at
    its own stop time."""
    stops, echoes = transients(text), ECHO.findall(log_text)
    if len(echoes) != len(stops):
        raise SimulationError(f"{len(stops)} transients but {len(echoes)} tstop_reached echoes")
    for index, (stop, echo) in enumerate(zip(stops, echoes), start=1):
        try:
            reached = float(echo)
        except ValueError:
            raise SimulationError(f"transient {index} echoed '{echo}' as its end time") from None
        if not abs(reached - stop) <= TOLERANCE * stop:
            raise SimulationError(f"transient {index} of {len(stops)} ended at {reached:g} s, not at its stop {stop:g} s")


def run(deck, stop=None, log=None):
    """Run one deck in batch mode; fail unless it ran clean and every transient reached its own stop time.
    A stop given by the caller must be the deck's last transient's."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    if not deck.is_file():
        raise SimulationError(f"{deck} is missing")
    text = deck.read_text()
    stops = transients(text)
    if stop is not None and not (stops and abs(stops[-1] - stop) <= TOLERANCE * stop):
        raise SimulationError(f"{deck}: the last transient stops at {stops[-1] if stops else None}, not at {stop:g} s")

    if not (deck.parent / ".spiceinit").exists():
        (deck.parent / ".spiceinit").write_text(SPICEINIT)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    found = ERRORS.search(log_text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck}: ngspice failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")

    # An aborted ASAP7 transient can still exit 0, so each one must say that it reached its end.
    try:
        check_stops(text, log_text)
    except SimulationError as error:
        raise SimulationError(f"{deck}: {error}; see {log}") from None
    return log_text


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which holds a scale column before every vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} has a line that is not {2 * columns} numbers ({error})") from None
    if data.shape[0] < 1 or data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    if np.any(data[:, 0::2] != data[:, :1]):
        raise SimulationError(f"{path} has scale columns that differ")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def last_point(path):
    """{vector name: value} at the last point of a real binary raw file written by ngspice's write command."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = [lines[lines.index("Variables:") + 1 + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise SimulationError(f"{path} has no readable header") from None
    if not marker or fields.get("Flags", "").strip() != "real" or points < 1 or len(body) != 8 * count * points:
        raise SimulationError(f"{path} is not a real binary raw file of {points} points of {count} vectors")
    values = np.frombuffer(body, dtype=np.float64)[-count:]
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} ends on a value that is not finite")
    return dict(zip(names, map(float, values)))


def measures(text):
    """{name: value} of every .meas line in a log; a failed measure is left out."""
    found = {}
    for name, value in re.findall(r"^(\w+)[ \t]*=[ \t]*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?!\S)", text, re.M):
        found[name.lower()] = float(value)
    return found


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

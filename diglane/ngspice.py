"""Running ngspice from a bench and reading what it wrote."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open input file|too (few|many) parameters", re.I | re.M)


# One thread a run, and the kit's BSIM-CMG through OSDI
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
             f"osdi {os.environ.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")


class SimulationError(RuntimeError):
    pass


def run(deck, stop=None, log=None):
    """Run one deck in batch mode; fail unless it ran clean and, for a transient, reached its stop time."""
    deck = Path(deck)
    log = Path(log) if log else deck.with_suffix(".log")
    if not (deck.parent / ".spiceinit").exists():
        (deck.parent / ".spiceinit").write_text(SPICEINIT)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERRORS.search(text):
        found = ERRORS.search(text)
        raise SimulationError(f"{deck}: ngspice failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")
    if stop is not None:
        # An aborted ASAP7 transient can still exit 0, so the run must say it reached its end. The echo
        # gives six digits, hence the tolerance of 2e-5.
        reached = [float(value) for value in re.findall(r"^tstop_reached\s*=\s*(\S+)", text, re.M)]
        if not reached or reached[-1] < stop * (1 - 2e-5):
            raise SimulationError(f"{deck}: the transient did not reach {stop:g} s; see {log}")
    return text


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, which holds a scale column before every vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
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
    return dict(zip(names, map(float, values)))


def measures(text):
    """{name: value} of every .meas line in a log; a failed measure is left out."""
    found = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        found[name.lower()] = float(value)
    return found


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

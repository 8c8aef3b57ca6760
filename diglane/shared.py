"""Measurements that the benches of one sign-off run share: each runs once, in the run's shared folder."""

import fcntl
import hashlib
import json
import os
import re
from pathlib import Path

from diglane import ngspice

RESULT = "result.json"


def subcircuits(text, names):
    """The named .subckt blocks of a netlist and every block that they instantiate, in the netlist's order."""
    blocks = {match[1].lower(): match[0] for match in
              re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.I | re.M | re.S)}
    wanted, queue = set(), [name.lower() for name in names]
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in blocks:
            raise ngspice.SimulationError(f"the netlist has no subcircuit {name}")
        wanted.add(name)
        for line in blocks[name].splitlines()[1:]:
            fields = [field for field in line.split() if "=" not in field]
            if line[:1].lower() == "x" and len(fields) > 1:
                queue.append(fields[-1].lower())
    return "".join(block + "\n" for name, block in blocks.items() if name in wanted)


def included(text, base):
    """The text of every file that a deck's .include lines name."""
    found = []
    for match in re.finditer(r'^\.include\s+"?([^"\s]+)"?', text, re.I | re.M):
        path = Path(match[1]) if Path(match[1]).is_absolute() else Path(base) / match[1]
        if not path.is_file():
            raise ngspice.SimulationError(f"{path}, which {base} includes, is missing")
        found.append(path.read_text(errors="replace"))
    return found


def key(header, netlist, cells, *parts):
    """A digest of a measurement's inputs: the header and the files that it includes, the netlist's subcircuits
    of cells, and the deck texts or figures in parts."""
    header_text = Path(header).read_text()
    digest = hashlib.sha256()
    for part in [header_text, *included(header_text, Path(header).parent),
                 subcircuits(Path(netlist).read_text(), cells), *parts]:
        digest.update(str(part).encode())
        digest.update(b"\0")
    return digest.hexdigest()[:16]


def run_folder():
    """The folder that the benches of the running sign-off share: beside the benches' own, under spec/."""
    bench = os.environ.get("SIGNOFF_DIR")
    if not bench:
        raise ngspice.SimulationError("SIGNOFF_DIR is not set, so there is no run to share a measurement with")
    return Path(bench).resolve().parents[1] / "shared"


def once(name, digest, measure, encode, decode, root=None):
    """(result, its folder): measure(folder) run by the first bench of the run to ask for name and digest, under a
    lock, and the result that it wrote read by the others. encode makes the result JSON, decode reads it back."""
    folder = Path(root or run_folder()) / f"{name}_{digest}"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        path = folder / RESULT
        if path.exists():
            try:
                data = json.loads(path.read_text())
                if data["key"] != digest:
                    raise ValueError(f"key {data['key']} where {digest} was wanted")
                return decode(data["result"]), folder
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise ngspice.SimulationError(f"{path} holds no result that can be read ({error})") from None
        result = measure(folder)
        part = folder / (RESULT + ".part")
        part.write_text(json.dumps({"key": digest, "result": encode(result)}))
        part.replace(path)
        return result, folder

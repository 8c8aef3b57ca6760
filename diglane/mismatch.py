"""Threshold mismatch for ASAP7 FinFET instances, drawn for each instance from a seeded generator."""

import hashlib
import re
from pathlib import Path

import numpy as np

from diglane.finfet import INSTANCE as FINFET

SIGMA_ONE_FIN = 0.020  # V, one fin, 1 sigma


def sigma(nfin, multiplier=1):
    return SIGMA_ONE_FIN / np.sqrt(nfin * multiplier)


def draw(seed, path, nfin, multiplier=1):
    """Offset of the FinFET at path (instance names from the top level down, joined by dots) for one seed. The
    generator is keyed by the seed and the path alone, so a draw never depends on what else the deck holds."""
    key = int.from_bytes(hashlib.blake2b(path.lower().encode(), digest_size=8).digest(), "big")
    return float(np.random.default_rng([int(seed), key]).normal(0.0, sigma(nfin, multiplier)))


def _count(line, key):
    """Integer value of key= on a device line, None when the line has no such key."""
    found = re.search(rf"(?<![\w.]){key}\s*=\s*(\S+)", line, re.I)
    if not found:
        return None
    if not re.fullmatch(r"\d+", found[1]) or int(found[1]) < 1:
        raise ValueError(f"{key} is not a whole count on {line}")
    return int(found[1])


def with_offset(line, seed, path):
    """A FinFET line with its own delvtrand, sigma = 20 mV / sqrt(nfin * m)."""
    if re.search(r"\bdelvtrand\s*=", line, re.I):
        raise ValueError(f"the offset is the draw's to give: {line}")
    fins = _count(line, "nfin")
    if fins is None:
        raise ValueError(f"no nfin on {line}")
    return f"{line} delvtrand={draw(seed, path, fins, _count(line, 'm') or 1):.6e}"


def _joined(text):
    """Lines of text with continuation lines joined onto the line that they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _split(text):
    """(top-level lines, {name: (header words, body lines)}). A top-level line is (line, whether it is part of
    the circuit), and None where the definitions stood; control sections and what follows .end are not."""
    top, cells, current, inside_control, ended = [], {}, None, False, False
    for line in _joined(text):
        word = line.split()[0].lower() if line.strip() else ""
        if ended or inside_control or word == ".control":
            inside_control = not ended and word != ".endc"
            top.append((line, False))
        elif word == ".subckt":
            if current is not None:
                raise ValueError(f"a .subckt inside {current[0][1]}: {line}")
            current = (line.split(), [])
        elif word == ".ends":
            if current is None:
                raise ValueError(f"an .ends without its .subckt: {line}")
            name = current[0][1].lower()
            if name in cells:
                raise ValueError(f"subcircuit {name} is defined twice")
            cells[name] = current
            if None not in top:
                top.append(None)
            current = None
        elif current is not None:
            current[1].append(line)
        else:
            ended = word == ".end"
            top.append((line, True))
    if current is not None:
        raise ValueError(f"subcircuit {current[0][1]} has no .ends")
    return top, cells


def _cell_word(words):
    """Index of the subcircuit name among the words of an instance line."""
    names = []
    for index, word in enumerate(words[1:], start=1):
        if word.lower() == "params:":
            break
        if "=" not in word:
            names.append(index)
    if len(names) < 2:
        raise ValueError(f"an instance line without nodes or subcircuit: {' '.join(words)}")
    return names[-1]


def apply(text, seed, paths=None):
    """text with its own copy of a subcircuit for every instance that its top level reaches, and a delvtrand on
    every FinFET of those copies and of the top level, drawn for the device's path. A copy is named after its
    cell and its path (cp_core__xp_xcore). paths maps a top-level instance to the path whose copy it takes, so
    that it carries the offsets of that instance in another deck. Every subcircuit that an instance names must be
    defined in text; the definitions that no instance reaches are left out."""
    paths = {name.lower(): path.lower() for name, path in (paths or {}).items()}
    top, cells = _split(text)
    copies, names = {}, {}

    def copy(cell, path, above=()):
        if cell not in cells:
            raise ValueError(f"{path} names subcircuit {cell}, which the text does not define")
        if cell in above:
            raise ValueError(f"subcircuit {cell} holds itself at {path}")
        name = f"{cell}__{path.replace('.', '_')}"
        if names.setdefault(name, path) != path:
            raise ValueError(f"{path} and {names[name]} give one copy name")
        if path not in copies:
            header, body = cells[cell]
            copies[path] = None
            lines = [" ".join([header[0], name] + header[2:])]
            lines += [instance(line, path, above + (cell,)) for line in body]
            copies[path] = "\n".join(lines + [f".ends {name}"])
        return name

    def instance(line, path, above):
        words = line.split()
        if not words or words[0][0] in "*$":
            return line
        inner = f"{path}.{words[0].lower()}" if path else words[0].lower()
        if FINFET.match(line):
            return with_offset(line, seed, inner)
        if words[0][0] in "Xx":
            index = _cell_word(words)
            if not path:
                inner = paths.get(words[0].lower(), inner)
            words[index] = copy(words[index].lower(), inner, above)
            return " ".join(words)
        return line

    if None not in top:
        top.append(None)
    body = [None if entry is None else instance(entry[0], "", ()) if entry[1] else entry[0] for entry in top]
    named = {line.split()[0].lower() for line in body if line and line.split() and line.split()[0][0] in "Xx"}
    if set(paths) - named:
        raise ValueError(f"no top-level instance named {', '.join(sorted(set(paths) - named))}")
    definitions = "\n".join(copies.values())
    return "\n".join(definitions if line is None else line for line in body)


def inlined(text, keep=()):
    """text with every .include line, but those naming a file in keep, replaced by the text of its file."""
    kept = {str(Path(path)) for path in keep}
    lines = []
    for line in text.split("\n"):
        found = re.match(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
        if found and str(Path(found[1])) not in kept:
            path = Path(found[1])
            if not path.is_file():
                raise FileNotFoundError(f"{path} is included but missing")
            lines.append(path.read_text().rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines)

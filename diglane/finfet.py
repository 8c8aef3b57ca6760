"""FinFET instance lines with junction areas, and the built copies of the SPICE levels."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "build/netlist/levels"

# Source and drain junction of one fin. The kit's extraction of INVx1_ASAP7_75t_R gives about 0.013 fF a
# fin; these areas give a 1-fin drain 0.014 fF at 0 V. m multiplies an instance whole, areas included, so
# the areas follow nfin alone.
AREA_PER_FIN = 8.1e-16      # m^2
PERIMETER_PER_FIN = 2.7e-8  # m

INSTANCE = re.compile(r"^(N\S*)\s+(\S+\s+){4}[np]mos_\w+\b", re.I)
JUNCTION_KEYS = ("asej", "adej", "psej", "pdej")


def junction_areas(nfin):
    area, perimeter = nfin * AREA_PER_FIN, nfin * PERIMETER_PER_FIN
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def with_junctions(text):
    """text with junction areas on every FinFET instance line; a line that already gives any of them is refused."""
    lines = []
    for line in text.split("\n"):
        if INSTANCE.match(line):
            if any(re.search(rf"\b{key}\s*=", line, re.I) for key in JUNCTION_KEYS):
                raise ValueError(f"junction areas are the build's to give: {line}")
            fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.I)
            if not fins:
                raise ValueError(f"no nfin on {line}")
            line = f"{line} {junction_areas(int(fins[1]))}"
        lines.append(line)
    return "\n".join(lines)


def line(name, drain, gate, source, bulk, model, nfin):
    """One FinFET instance of a bench's own, with its junction areas."""
    return f"N{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={nfin} {junction_areas(nfin)}"


def level(name):
    """Path of the built copy of spice/NAME.sp, which make netlist writes with junction areas."""
    path = LEVELS / f"{name}.sp"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is not built; run make netlist")
    return path


def probe(name, subckt, nodes, probe_name):
    """A copy of SUBCKT from the built level NAME, renamed, with its inner NODES brought out as ports."""
    text = level(name).read_text()
    body = re.search(rf"^\.subckt {subckt} (.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{level(name)} holds no .subckt {subckt}")
    lines = body[0].split("\n")
    lines[0] = lines[0].replace(f".subckt {subckt} ", f".subckt {probe_name} ", 1) + " " + " ".join(nodes)
    return "\n".join(lines[:-1]) + f"\n.ends {probe_name}\n"

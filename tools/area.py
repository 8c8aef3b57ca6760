"""Area of the analog top by block: FinFETs from their fin counts, capacitors at the plan's density."""

import argparse
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# INVx4_ASAP7_75t_R is 0.324 um by 0.27 um (the kit's LEF) and holds eight 3-fin devices (the kit's cell
# netlist), so a fin takes 0.003645 um^2 at the library's own density.
FIN_AREA_UM2 = 0.324 * 0.27 / 24
CAPACITOR_DENSITY_FF_PER_UM2 = 10.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^\{?\s*([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*\s*(?:\*\s*\w+\s*)?\}?$", re.I)


class AreaError(ValueError):
    pass


def value_of(text):
    """A SPICE value, with an optional scale suffix and a single factor such as *cfac, as a float."""
    match = VALUE.match(text)
    if not match:
        raise AreaError(f"unreadable value {text!r}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def parameters(tokens):
    return {key.lower(): value for key, value in (token.split("=", 1) for token in tokens if "=" in token)}


def read_subcircuits(texts):
    """{name: [element lines]} from netlist texts, continuation lines joined."""
    subcircuits, current = {}, None
    for text in texts:
        lines = []
        for line in text.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if words[1] in subcircuits:
                    raise AreaError(f"subcircuit {words[1]} is defined twice")
                current = subcircuits.setdefault(words[1], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current.append(words)
    return subcircuits


def tally(subcircuits, name, seen=()):
    """(FinFET instances, fins, capacitance in F) of one subcircuit with all below it. A FinFET's m multiplies its
    fins, not its instance count; wire loads (Cw...) are left out."""
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    if name in seen:
        raise AreaError(f"subcircuit {name} contains itself")
    devices = fins = capacitance = 0.0
    for words in subcircuits[name]:
        kind = words[0][0].lower()
        settings = parameters(words)
        count = value_of(settings.get("m", "1"))
        if kind == "n":
            if "nfin" not in settings:
                raise AreaError(f"FinFET without nfin in {name}: {' '.join(words)}")
            devices += 1
            fins += count * value_of(settings["nfin"])
        elif kind == "c" and not words[0].lower().startswith("cw"):
            capacitance += count * value_of(words[3])
        elif kind == "x":
            cell = [word for word in words[1:] if "=" not in word][-1]
            below = tally(subcircuits, cell, (*seen, name))
            devices, fins, capacitance = (devices + count * below[0], fins + count * below[1],
                                          capacitance + count * below[2])
    return devices, fins, capacitance


def blocks(subcircuits, top, leave_out=()):
    """[(instance, cell, FinFETs, fins, capacitance)] for each instance of the top, in netlist order."""
    found = []
    for words in subcircuits.get(top, []):
        if words[0][0].lower() != "x":
            continue
        cell = [word for word in words[1:] if "=" not in word][-1]
        if cell in leave_out:
            continue
        found.append((words[0], cell, *tally(subcircuits, cell)))
    if not found:
        raise AreaError(f"{top} has no instance to count")
    return found


def area_um2(fins, capacitance):
    return fins * FIN_AREA_UM2 + capacitance * 1e15 / CAPACITOR_DENSITY_FF_PER_UM2


def table(rows, logic_um2=None, logic_run="", rst=False):
    heads = ["block", "cell", "FinFETs", "fins", "fin area (µm²)", "capacitance (pF)", "capacitor area (µm²)",
             "area (µm²)"]
    lines = []
    total = [0.0] * 5
    for instance, cell, devices, fins, capacitance in rows:
        fin_area, cap_area = fins * FIN_AREA_UM2, capacitance * 1e15 / CAPACITOR_DENSITY_FF_PER_UM2
        lines.append([instance, cell, f"{devices:.0f}", f"{fins:.0f}", f"{fin_area:.1f}", f"{capacitance * 1e12:.3f}",
                      f"{cap_area:.1f}", f"{fin_area + cap_area:.1f}"])
        for position, value in enumerate((devices, fins, fin_area, capacitance, cap_area)):
            total[position] += value
    analog = total[2] + total[4]
    lines.append(["analog", "", f"{total[0]:.0f}", f"{total[1]:.0f}", f"{total[2]:.1f}", f"{total[3] * 1e12:.3f}",
                  f"{total[4]:.1f}", f"{analog:.1f}"])
    if logic_um2 is not None:
        lines.append([f"control logic ({logic_run})", "", "", "", "", "", "", f"{logic_um2:.1f}"])
        lines.append(["total", "", "", "", "", "", "", f"{analog + logic_um2:.1f}"])
    if not rst:
        return ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|",
                *["| " + " | ".join(line) + " |" for line in lines]]
    widths = [max(len(text) for text in column) for column in zip(heads, *lines)]
    rule = " ".join("=" * width for width in widths)
    return [rule, " ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule,
            *[" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines],
            rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default=str(ROOT / "build/netlist"))
    parser.add_argument("--top", default="diglane")
    parser.add_argument("--leave-out", default="lane_load", help="cells that are not the IP's, with commas")
    parser.add_argument("--logic-um2", type=float, help="the control logic's cell area from the flow")
    parser.add_argument("--logic-run", default="flow")
    parser.add_argument("--rst", action="store_true", help="a reStructuredText table in place of Markdown")
    args = parser.parse_args(argv)
    folder = Path(args.netlists)
    files = sorted(folder.glob("*.spice")) + sorted(path for path in (folder / "levels").glob("*.sp")
                                                     if path.stem not in ("lanes", "lane_caps"))
    try:
        if not files:
            raise AreaError(f"no netlists in {folder}; run make netlist")
        subcircuits = read_subcircuits(path.read_text() for path in files)
        rows = blocks(subcircuits, args.top, tuple(args.leave_out.split(",")))
    except AreaError as error:
        sys.exit(f"area: {error}")
    lines = table(rows, args.logic_um2, args.logic_run, args.rst)
    if args.rst:
        command = "python3 tools/area.py " + shlex.join(argv if argv is not None else sys.argv[1:])
        lines = [f".. Generated by tools/area.py from the netlists in {args.netlists}.", f"   {command}", "", *lines]
    print("\n".join(lines))


if __name__ == "__main__":
    main()

"""Each row's figure with single and with doubled wire loads, and the change in its margin.

Reads the spec/values.csv that two `signoff run` (or `signoff sim`) folders leave, and the rows' limits from
the sign-off configuration and the files that it includes.
"""

import argparse
import csv
import importlib.util
import math
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(ValueError):
    pass


# Where each bench's figures come from, for the datasheet
SOURCES = {
    "model": "model",
    "logic": "RTL and model",
    "reset": "RTL",
    "flow": "flow",
    "settle": "settling run",
    "lock": "whole loop",
}


def _flow_corners():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return " and ".join(bench.CORNERS)


# The flow bench builds the logic once and times its own corners, so its rows are placed by those corners and
# not by the corner that the run passed it.
OWN_CORNERS = {"flow": _flow_corners()}


# LIMITS
def read_rows(config):
    """{row: (minimum, maximum, unit, stretch, bench)} from a configuration and its includes, in file order."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from error
    rows = {}
    included = data.get("include", [])
    # included paths count from the project's root, one folder above the configuration
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_rows(config.parent.parent / name))
    for spec in data.get("spec", []):
        if "name" not in spec or "." not in spec.get("figure", ""):
            raise TableError(f"a [[spec]] row in {config} has no name or no BENCH.FIGURE")
        rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), bool(spec.get("stretch")),
                              spec["figure"].split(".")[0])
    return rows


# FIGURES
def read_values(path):
    """{(row, where): value} from a values.csv; an unparsed line or a repeated entry fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file at {path}")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise TableError(f"{path} does not begin with the columns {', '.join(COLUMNS)}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(line)} fields, not {len(COLUMNS)}")
            row, where, text = line[0], line[1], line[2]
            try:
                value = float(text)
            except ValueError as error:
                raise TableError(f"{path}:{number}: {text!r} is not a number") from error
            if not math.isfinite(value) or not row or not where:
                raise TableError(f"{path}:{number}: unreadable entry {line}")
            if (row, where) in values:
                raise TableError(f"{path}:{number}: {row} at {where} is given twice")
            values[row, where] = value
    if not values:
        raise TableError(f"{path} holds no figure")
    return values


# MARGINS
def margin(value, minimum, maximum):
    """Distance inside the nearer limit, negative outside; None for a row with no limit."""
    distances = [value - minimum] if minimum is not None else []
    distances += [maximum - value] if maximum is not None else []
    return min(distances) if distances else None


def read_runs(folders):
    """The values of one or more run folders, given with commas between them; a place in two of them fails."""
    values = {}
    for folder in folders.split(","):
        found = read_values(Path(folder) / "spec/values.csv")
        repeated = sorted(f"{row} at {where}" for row, where in set(found) & set(values))
        if repeated:
            raise TableError(f"{folder} repeats {', '.join(repeated)}")
        values.update(found)
    return values


def own_corners(rows, values):
    """The values with each row of a bench that times its own corners placed by those; such a row given at two
    places fails."""
    placed = {}
    for (row, where), value in values.items():
        bench = rows[row][4]
        if bench in OWN_CORNERS:
            others = [place for name, place in values if name == row and place != where]
            if others:
                raise TableError(f"{row} is given at {where} and {others[0]}, but the {bench} bench times its own "
                                 "corners and runs once")
            where = OWN_CORNERS[bench]
        placed[row, where] = value
    return placed


def compare(rows, single, doubled):
    """One entry for each row and place that either run measured, in the order of the rows."""
    unknown = sorted({row for row, _ in [*single, *doubled]} - set(rows))
    if unknown:
        raise TableError(f"figures of rows that the configuration does not have: {', '.join(unknown)}")
    single, doubled = own_corners(rows, single), own_corners(rows, doubled)
    places = list(dict.fromkeys([*single, *doubled]))
    entries = []
    for row, (minimum, maximum, unit, stretch, bench) in rows.items():
        for where in [where for name, where in places if name == row]:
            one, two = single.get((row, where)), doubled.get((row, where))
            before = None if one is None else margin(one, minimum, maximum)
            after = None if two is None else margin(two, minimum, maximum)
            entries.append({
                "row": row, "where": where, "unit": unit, "stretch": stretch, "minimum": minimum, "maximum": maximum,
                "source": SOURCES.get(bench, "schematic"),
                "single": one, "doubled": two, "margin_single": before, "margin_doubled": after,
                "change": None if before is None or after is None else after - before,
            })
    return entries


def worst(entries):
    """The entry of each row with the least doubled-wire margin; a row that the doubled run missed keeps its
    least single-wire margin."""
    def rank(entry):
        if entry["margin_doubled"] is not None:
            return (0, entry["margin_doubled"])
        return (1, entry["margin_single"]) if entry["margin_single"] is not None else (2, 0.0)

    chosen = {}
    for entry in entries:
        held = chosen.get(entry["row"])
        if held is None or rank(entry) < rank(held):
            chosen[entry["row"]] = entry
    return list(chosen.values())


def worst_single(entries):
    """The entry of each row with the least single-wire margin, for the datasheet."""
    chosen = {}
    for entry in entries:
        held = chosen.get(entry["row"])
        if held is None or (entry["margin_single"] is not None
                            and (held["margin_single"] is None or entry["margin_single"] < held["margin_single"])):
            chosen[entry["row"]] = entry
    return list(chosen.values())


# TABLE
def _number(value):
    return "" if value is None else f"{value:.4g}"


def _limit(entry):
    parts = [f"≥ {entry['minimum']:g}"] if entry["minimum"] is not None else []
    parts += [f"≤ {entry['maximum']:g}"] if entry["maximum"] is not None else []
    return ", ".join(parts) or "none"


def _status(entry):
    if entry["margin_doubled"] is None:
        return "not run" if entry["doubled"] is None else "printed"
    met = "met" if entry["margin_doubled"] >= 0 else "unmet"
    return f"{met} (stretch)" if entry["stretch"] else met


def table_lines(entries, markdown=False):
    heads = ("row", "where", "limit", "unit", "single", "doubled", "margin single", "margin doubled", "change", "status")
    lines = [[entry["row"], entry["where"], _limit(entry), entry["unit"], _number(entry["single"]),
              _number(entry["doubled"]), _number(entry["margin_single"]), _number(entry["margin_doubled"]),
              _number(entry["change"]), _status(entry)] for entry in entries]
    if markdown:
        return ["| " + " | ".join(heads) + " |", "|---" * len(heads) + "|",
                *["| " + " | ".join(line) + " |" for line in lines]]
    widths = [max(len(text) for text in column) for column in zip(heads, *lines)]
    rule = " ".join("=" * width for width in widths)
    return [rule, " ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule,
            *[" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines], rule]


def datasheet_lines(entries):
    """Each row's least single-wire margin with its place and source, and the least doubled-wire margin."""
    heads = ("row", "limit", "unit", "figure", "corner", "margin", "source", "doubled", "doubled margin",
             "doubled corner")
    doubled = {entry["row"]: entry for entry in worst(entries)}
    lines = [[entry["row"], _limit(entry), entry["unit"], _number(entry["single"]), entry["where"],
              _number(entry["margin_single"]), entry["source"], _number(doubled[entry["row"]]["doubled"]),
              _number(doubled[entry["row"]]["margin_doubled"]),
              doubled[entry["row"]]["where"] if doubled[entry["row"]]["doubled"] is not None else ""]
             for entry in worst_single(entries)]
    widths = [max(len(text) for text in column) for column in zip(heads, *lines)]
    rule = " ".join("=" * width for width in widths)
    return [rule, " ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip(), rule,
            *[" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines], rule]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("single", help="folders of the runs with single wire loads, with commas between them")
    parser.add_argument("doubled", help="folders of the runs with doubled wire loads, with commas between them")
    parser.add_argument("--config", default="signoff/diglane.toml")
    parser.add_argument("--runs", required=True, help="words that name the two runs, for the file's first lines")
    parser.add_argument("--out", required=True)
    parser.add_argument("--markdown", action="store_true", help="the worst place of each row as a Markdown table")
    parser.add_argument("--datasheet", action="store_true", help="each row's worst single and doubled figures")
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        entries = compare(rows, read_runs(args.single), read_runs(args.doubled))
    except TableError as error:
        sys.exit(f"doubled table: {error}")
    command = "python3 tools/doubled_table.py " + shlex.join(argv if argv is not None else sys.argv[1:])
    if args.datasheet:
        text = "\n".join([f".. Generated by tools/doubled_table.py from {args.runs}.", f"   {command}", "",
                          *datasheet_lines(entries)])
    elif args.markdown:
        text = "\n".join([f"<!-- Generated by tools/doubled_table.py from {args.runs}: {command} -->",
                          *table_lines(worst(entries), markdown=True)])
    else:
        text = "\n".join([f".. Generated by tools/doubled_table.py from {args.runs}.", f"   {command}", "",
                          *table_lines(entries)])
    Path(args.out).write_text(text + "\n")
    unmet = [f"{entry['row']} at {entry['where']}" for entry in entries
             if entry["margin_doubled"] is not None and entry["margin_doubled"] < 0 and not entry["stretch"]]
    print(f"{len(entries)} places, {len(unmet)} unmet with doubled wires" + (f": {', '.join(unmet)}" if unmet else ""))


if __name__ == "__main__":
    main()

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diglane import measure_model  # noqa: E402
from diglane.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COMMAND = "make model-cases MODEL_RUN={run}"
NUMBER = r"[-+]?\d+(?:\.\d+)?"


def _floats(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise MeasureError(f"model_inputs.txt has no {what}")
    return [float(value) for value in match.groups()]


def _points(text, unit):
    """[(vctrl, value)] from '0.20 V 4.3562 GHz, 0.25 V ...'."""
    points = re.findall(rf"({NUMBER}) V ({NUMBER}) {unit}", text)
    if not points or len(points) != text.count(" V "):
        raise MeasureError(f"unreadable points: {text}")
    return [(float(v), float(value)) for v, value in points]


def parse_inputs(text):
    """The ring, trim, pump and timing figures that the model bench printed in model_inputs.txt."""
    idle, high = _floats(rf"^trim levels: idle ({NUMBER}) V, trim high ({NUMBER}) V$", text, "trim levels")
    search_line = re.search(r"^search at mid vctrl: (.*)$", text, re.M)
    if not search_line:
        raise MeasureError("model_inputs.txt has no search counts")
    mid = {}
    for item in search_line[1].split(", "):
        match = re.fullmatch(rf"(\d+): ({NUMBER}) GHz", item)
        if not match:
            raise MeasureError(f"unreadable search count: {item}")
        mid[int(match[1])] = float(match[2]) * 1e9

    searches = {}
    for ratio, band, kept in re.findall(r"^N = (\d+): band (\d+), kept \[([\d, ]+)\]$", text, re.M):
        searches[int(ratio)] = {"band": int(band), "kept": [int(value) for value in kept.split(",")]}
    if sorted(searches) != list(measure_model.RATIOS):
        raise MeasureError(f"model_inputs.txt holds searches for {sorted(searches)}, not N = 8 to 16")

    bands = {}
    for band, points, delta in re.findall(rf"^band (\d+): (.*); trim difference ({NUMBER}) MHz$", text, re.M):
        table = _points(points, "GHz")
        bands[int(band)] = {"vctrl": [v for v, _ in table], "frequency": [f * 1e9 for _, f in table],
                            "trim_difference": float(delta) * 1e6}
    icp = {}
    for code, points in re.findall(r"^icp (\d+): (.*)$", text, re.M):
        table = _points(points, "uA")
        icp[int(code)] = {"vctrl": [v for v, _ in table], "current": [i * 1e-6 for _, i in table]}

    timing = _floats(rf"reset ({NUMBER}) ps, turn-on ({NUMBER}) ps, static error ({NUMBER}) ps \(N = 16\) and "
                     rf"({NUMBER}) ps \(N = 8\), lock_det ({NUMBER}) and ({NUMBER}) ps$", text, "PFD and pump timing")
    names = ("reset", "turn_on", "static_n16", "static_n8", "lead", "lag")

    for ratio, search in searches.items():
        missing = [band for band in search["kept"] if band not in bands]
        if missing:
            raise MeasureError(f"N = {ratio} keeps bands {missing}, which have no tuning table")
    if not bands or not icp:
        raise MeasureError("model_inputs.txt has no tuning table or no Icp")
    return {"trim_levels": {"idle": idle, "high": high, "code": 4}, "mid": mid, "searches": searches,
            "bands": bands, "icp": icp, "timing": {name: value * 1e-12 for name, value in zip(names, timing)}}


def tree_commit(folder):
    result = subprocess.run(["git", "-C", str(folder), "log", "-1", "--format=%h"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def corner_case(folder, corner):
    folder = Path(folder)
    inputs = folder / "model_inputs.txt"
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (inputs, header, cells):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    params = measure_model.header_params(header.read_text())
    if "vdd" not in params:
        raise MeasureError(f"{header} sets no vdd")
    r, c1, c2 = measure_model.filter_values(cells.read_text(), params)
    case = {"corner": corner, "vdd": params["vdd"], "filter": {"r": r, "c1": c1, "c2": c2}}
    case |= parse_inputs(inputs.read_text())
    if not re.search(rf"^corner {corner}:", inputs.read_text(), re.M):
        raise MeasureError(f"{inputs} is not a run at {corner}")
    return case


def write_corner(folder, corner, out, generated):
    """The corner file model_<corner>.json in out from the model bench's folder at corner."""
    case = {"generated": generated} | corner_case(folder, corner)
    path = Path(out) / f"model_{corner}.json"
    path.write_text(json.dumps(case, indent=1) + "\n")
    return path, case


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the model bench's output folder, which holds tt, ss and ff")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "tests" / "cases"))
    args = parser.parse_args()
    run = Path(args.run).resolve()
    commit = tree_commit(run)
    for corner in CORNERS:
        generated = (f"by {COMMAND.format(run=run)} (tools/model_cases.py) from the model bench's run at {corner} "
                     f"in {run / corner}, on the tree committed as {commit}")
        path, case = write_corner(run / corner, corner, args.out, generated)
        print(f"{path}: {len(case['bands'])} tuned bands, {len(case['mid'])} mid counts, icp {sorted(case['icp'])}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_cases: {error}")

"""Flow bench: the control logic through ORFS on ASAP7, then its routed timing at the slow and the fast corner."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "diglane_ctrl"
FLOW_TIMEOUT_S = 80 * 60     # a hang guard only: under CI the flow shares its core with the other benches
TIMING_TIMEOUT_S = 5 * 60
IMAGE_TIMEOUT_S = 2 * 60
IMAGE_HEIGHT = 460         # pixels; the width follows the two panels and the legend

# corner name and the ORFS variable that lists its Liberty files
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
# The datasheet's power is the flow's figure at the fast corner, the highest of its two.
POWER_CORNER = "fast"

NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
WORST_SLACK = re.compile(r"worst slack (max|min) (.*)")
TIMING_DONE = re.compile(r"timing_done corner (\w+)")
DESIGN_AREA = re.compile(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.")
CELL_ROW = re.compile(r"  (\S.*?)\s{2,}(\d+)\s+([0-9.]+)")
POWER_CORNER_LINE = re.compile(r"Corner: (\w+)")
OUTLINE = re.compile(rf"\[INFO IFP-010[01]\] (Die|Core) BBox:\s*\(\s*{NUMBER}\s+{NUMBER}\s*\)\s*"
                     rf"\(\s*{NUMBER}\s+{NUMBER}\s*\) um")
POWER_TOTAL = re.compile(rf"Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%")


class FlowError(RuntimeError):
    pass


# REPORT PARSERS
def router_violations(log_text, drc_text):
    """The detailed router's last violation count, which its DRC report must agree with."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts or not ROUTER_DONE.search(log_text):
        raise FlowError("the detailed router's log has no violation count or never completed")
    last = int(counts[-1])
    listed = sum(line.startswith("violation type:") for line in drc_text.splitlines())
    if listed != last:
        raise FlowError(f"the router's log ends at {last} violations, its DRC report lists {listed}")
    return last


def corner_slacks(text, corner):
    """(setup, hold) worst slack in ps of one timing session's log; any constraint warning fails."""
    finished = TIMING_DONE.findall(text)
    if finished != [corner]:
        raise FlowError(f"the {corner} timing session did not finish as that corner (read {finished})")
    for line in text.splitlines():
        if line.startswith("Warning: There") or "unconstrained" in line.lower():
            raise FlowError(f"{corner}: check_setup: {line.strip()}")
        if line.startswith(("Error", "[ERROR")):
            raise FlowError(f"{corner}: {line.strip()}")
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise FlowError(f"{corner}: a second worst {side} slack")
        if not re.fullmatch(NUMBER, value.strip()):
            raise FlowError(f"{corner}: unparsed worst {side} slack {value!r}")
        found[side] = float(value)
    if set(found) != {"max", "min"}:
        raise FlowError(f"{corner}: the worst setup or hold slack is missing")
    return found["max"], found["min"]


def worst_over_corners(slacks):
    """Worst setup and hold slack in ps over {corner: (setup, hold)}."""
    if not slacks:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def design_area(text):
    """Standard-cell area in um^2 without fill, from report_design_area."""
    matches = DESIGN_AREA.findall(text)
    if len(matches) != 1:
        raise FlowError(f"{len(matches)} design area lines in the final report, not one")
    return float(matches[0][0])


def cell_count(text):
    """Instances in the final cell type report, fill cells aside."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowError("no cell type report in the final report") from None
    total = fill = None
    for line in lines[start + 1:]:
        match = CELL_ROW.fullmatch(line.rstrip())
        if not match:
            break
        if match.group(1) == "Total":
            total = int(match.group(2))
        elif match.group(1) == "Fill cell":
            fill = int(match.group(2))
    if total is None:
        raise FlowError("the cell type report has no total")
    return total - (fill or 0)


def total_power(text, corner):
    """Total power in W at one corner of the flow's report_power."""
    current = None
    found = []
    for line in text.splitlines():
        corner_line = POWER_CORNER_LINE.fullmatch(line.strip())
        if corner_line:
            current = corner_line.group(1)
        elif line.startswith("Total") and current == corner:
            match = POWER_TOTAL.fullmatch(line.strip())
            if not match:
                raise FlowError(f"unparsed power total: {line!r}")
            found.append(float(match.group(4)))
    if len(found) != 1:
        raise FlowError(f"{len(found)} total power lines at the {corner} corner, not one")
    return found[0]


def outlines(text):
    """{"die": (x0, y0, x1, y1), "core": ...} in um from the floorplan's log; the core must lie inside the die."""
    found = {}
    for name, *corners in OUTLINE.findall(text):
        if name.lower() in found:
            raise FlowError(f"a second {name.lower()} outline in the floorplan's log")
        found[name.lower()] = tuple(float(value) for value in corners)
    if set(found) != {"die", "core"}:
        raise FlowError("the floorplan's log lacks the die or the core outline")
    (die_x0, die_y0, die_x1, die_y1), (core_x0, core_y0, core_x1, core_y1) = found["die"], found["core"]
    if not (die_x0 <= core_x0 < core_x1 <= die_x1 and die_y0 <= core_y0 < core_y1 <= die_y1):
        raise FlowError(f"the core {found['core']} does not lie inside the die {found['die']}")
    return found


# FLOW
def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run(command, log, timeout, environment=None):
    """Runs a command with its output in log; a time-out or a non-zero status fails the bench."""
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout,
                                    env=environment, cwd=log.parent)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, log in {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, log in {log}")


def library_files(work, variable, folder):
    """The Liberty files that the flow's configuration gives a corner."""
    log = folder / f"{variable.lower()}.txt"
    run([str(FLOW / "run.sh"), str(work), f"print-{variable}"], log, 120)
    for line in log.read_text().splitlines():
        if line.startswith(f"{variable}: "):
            files = line.split(": ", 1)[1].split()
            if files and all(Path(name).is_file() for name in files):
                return files
    raise FlowError(f"no Liberty files for {variable} in {log}")


def time_corner(corner, libraries, results, folder):
    log = folder / f"timing_{corner}.log"
    environment = os.environ | {
        "TIMING_CORNER": corner,
        "TIMING_LIBS": " ".join(libraries),
        "TIMING_ODB": str(results / "6_final.odb"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(FLOW / f"{DESIGN}.sdc"),
    }
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing flow result {results / name}")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "corner_timing.tcl")],
        log, TIMING_TIMEOUT_S, environment)
    return corner_slacks(read(log), corner)


def draw_layout(gds, areas, image, folder):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise FlowError("PYTHON_EXE is unset; its klayout module draws the layout")
    layers = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"
    outline = [",".join(f"{value:g}" for value in areas[name]) for name in ("die", "core")]
    run([python, str(FLOW / "layout_image.py"), str(gds), str(layers), str(image), str(IMAGE_HEIGHT), *outline],
        folder / "layout_image.log", IMAGE_TIMEOUT_S)
    if not image.is_file() or image.stat().st_size == 0:
        raise FlowError(f"no layout image at {image}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    args = parser.parse_args()
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    logs = work / "logs/asap7" / DESIGN / "base"
    reports = work / "reports/asap7" / DESIGN / "base"
    results = work / "results/asap7" / DESIGN / "base"
    start = time.monotonic()

    try:
        run([str(FLOW / "run.sh"), str(work)], folder / "flow.log", FLOW_TIMEOUT_S)
        flow_wall = time.monotonic() - start
        violations = router_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        final_log = read(logs / "6_report.log")
        area = design_area(final_log)
        cells = cell_count(final_log)
        power = total_power(read(reports / "6_finish.rpt"), POWER_CORNER)

        slacks = {}
        for corner, variable in CORNERS.items():
            slacks[corner] = time_corner(corner, library_files(work, variable, folder), results, folder)
        setup, hold = worst_over_corners(slacks)

        areas = outlines(read(logs / "2_1_floorplan.log"))
        draw_layout(results / "6_final.gds", areas, folder / "flow_layout.png", folder)
    except (FlowError, OSError) as error:
        sys.exit(f"flow bench failed: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup {corner_setup:.1f} ps, hold {corner_hold:.1f} ps", file=sys.stderr)
    print(f"power at the {POWER_CORNER} corner; layout image {folder / 'flow_layout.png'}", file=sys.stderr)
    print(f"router_violations = {violations}")
    print(f"setup_slack_ns = {setup / 1000:.4f}")
    print(f"hold_slack_ns = {hold / 1000:.4f}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold / 1000:.4f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cells = {cells}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"flow_wall_s = {flow_wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")


if __name__ == "__main__":
    main()

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# ROUTER
def test_router_count_is_the_last_iteration():
    assert flow.router_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_clean_route_reads_zero():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.router_violations(log, "") == 0


@pytest.mark.parametrize("log, report", [
    ("", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", ""),
    (case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", ""), case("flow_route_drc.rpt")),
    (case("flow_route.log"), ""),
    (case("flow_route.log").replace("= 3.", "= 0."), case("flow_route_drc.rpt")),
])
def test_unfinished_or_disagreeing_route_fails(log, report):
    with pytest.raises(flow.FlowError):
        flow.router_violations(log, report)


# TIMING
def test_corner_slacks_keep_sign_and_unit():
    assert flow.corner_slacks(case("flow_timing_slow.log"), "slow") == pytest.approx((-157.735, 52.344), abs=1e-3)
    assert flow.corner_slacks(case("flow_timing_fast.log"), "fast") == pytest.approx((431.376, 21.172), abs=1e-3)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(first, second):
    read = {"slow": flow.corner_slacks(case("flow_timing_slow.log"), "slow"),
            "fast": flow.corner_slacks(case("flow_timing_fast.log"), "fast")}
    setup, hold = flow.worst_over_corners({first: read[first], second: read[second]})
    assert setup == pytest.approx(-157.735, abs=1e-3)
    assert hold == pytest.approx(21.172, abs=1e-3)


def test_worst_hold_and_setup_from_different_corners():
    assert flow.worst_over_corners({"slow": (62.6, 51.4), "fast": (431.4, -8.5)}) == (62.6, -8.5)
    assert flow.worst_over_corners({"fast": (431.4, -8.5), "slow": (62.6, 51.4)}) == (62.6, -8.5)


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("timing_done corner slow", ""),
    lambda text: text.replace("timing_done corner slow", "timing_done corner fast"),
    lambda text: text.replace("worst slack min 52.344\n", ""),
    lambda text: text.replace("worst slack max -157.735", "worst slack max INF?"),
    lambda text: text.replace("worst slack max -157.735", "worst slack max INF"),
    lambda text: text + "worst slack max 12.0\n",
    lambda text: "Warning: There are 4 unconstrained endpoints.\n" + text,
    lambda text: "[ERROR STA-0562] check_setup -unclocked is not a known keyword or flag.\n" + text,
])
def test_garbled_or_unconstrained_timing_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(edit(case("flow_timing_slow.log")), "slow")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_over_corners({})


# AREA, CELLS AND POWER
def test_area_and_cells_leave_fill_out():
    text = case("flow_report.log")
    assert flow.design_area(text) == pytest.approx(355)
    assert flow.cell_count(text) == 6906 - 3804


def test_power_of_each_corner():
    text = case("flow_finish.rpt")
    assert flow.total_power(text, "slow") == pytest.approx(3.30e-4)
    assert flow.total_power(text, "fast") == pytest.approx(5.25e-4)


@pytest.mark.parametrize("reader, text", [
    (flow.design_area, ""),
    (flow.design_area, case("flow_report.log").replace("um^2", "mm^2")),
    (flow.cell_count, case("flow_report.log").replace("  Total ", "  Sum ")),
    (flow.cell_count, ""),
    (lambda text: flow.total_power(text, "fast"), case("flow_finish.rpt").replace("Corner: fast", "Corner: typical")),
    (lambda text: flow.total_power(text, "fast"), case("flow_finish.rpt").replace("5.25e-04 100.0%", "n/a 100.0%")),
])
def test_missing_or_garbled_report_fails(reader, text):
    with pytest.raises(flow.FlowError):
        reader(text)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_finish.rpt")


# FLOORPLAN
def test_die_and_core_outlines():
    found = flow.outlines(case("flow_floorplan.log"))
    assert found["die"] == pytest.approx((0.0, 0.0, 33.37, 33.37))
    assert found["core"] == pytest.approx((1.026, 1.08, 32.346, 32.13))


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("[INFO IFP-0101]", "[INFO IFP-0199]"),
    lambda text: text.replace("[INFO IFP-0100]", "[INFO IFP-0199]"),
    lambda text: text + "[INFO IFP-0101] Core BBox: (  1.026  1.080 ) ( 32.346 32.130 ) um\n",
    lambda text: text.replace("( 32.346 32.130 ) um", "( 32.346 32.130 ) dbu"),
    lambda text: text.replace("( 33.370 33.370 )", "( 30.370 33.370 )"),
    lambda text: text.replace("(  1.026  1.080 ) ( 32.346 32.130 )", "( 32.346 32.130 ) (  1.026  1.080 )"),
])
def test_missing_garbled_or_misplaced_outline_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.outlines(edit(case("flow_floorplan.log")))

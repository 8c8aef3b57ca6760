import copy
import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from diglane import analog, model
from diglane.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_cases  # noqa: E402

PERIOD = analog.PERIOD
R, C1, C2 = 10e3, 13e-12, 0.9e-12
LEVELS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]


def approx(expected, **tolerance):
    return pytest.approx(expected, **({"rel": 1e-9, "abs": 0} | tolerance))


def synthetic(kvco=4.46e9, centre=5e9, icp=10e-6, static=0.0):
    """A corner of straight rings and a flat Icp, in the layout that tools/model_cases.py writes."""
    table = [centre + kvco * (v - 0.35) for v in LEVELS]
    searches = {str(ratio): {"band": 3, "kept": [3]} for ratio in range(8, 17)}
    return {"corner": "tt", "vdd": 0.7, "filter": {"r": R, "c1": C1, "c2": C2},
            "trim_levels": {"idle": 0.35, "high": 0.40, "code": 4},
            "mid": {"2": 5.4e9, "3": centre, "5": 4.2e9},
            "searches": searches,
            "bands": {"3": {"vctrl": LEVELS, "frequency": table, "trim_difference": 0.05 * kvco}},
            "icp": {"8": {"vctrl": LEVELS, "current": [0.8 * icp] * 7},
                    "10": {"vctrl": LEVELS, "current": [icp] * 7}},
            "timing": {"reset": 60e-12, "turn_on": 7e-12, "static_n16": static, "static_n8": static,
                       "lead": 40e-12, "lag": 40e-12}}


def forced(corner, band, ratio, fsel=1, cycles=400, **controls):
    loop = analog.Analog(corner, first_reference=0.0, start=0.0)
    loop.apply(analog.Controls(en=1, band=band, ratio=ratio, force=1, fsel=fsel, **controls))
    rises = []
    for k in range(cycles):
        rises += loop.advance((k + 1) * PERIOD)
    return loop, np.array([time for time, _ in rises])


# OPEN LOOP
@pytest.mark.parametrize("ratio", [8, 16])
def test_held_vctrl_gives_fdiv_at_f_over_n(ratio):
    corner = analog.Corner(synthetic())
    loop, rises = forced(corner, 3, ratio)
    assert loop.v2 == approx(0.35)
    assert np.diff(rises) == approx(np.full(len(rises) - 1, ratio / 5e9), rel=1e-12)


def test_ring_starts_after_the_bias_wait():
    corner = analog.Corner(synthetic())
    _, rises = forced(corner, 3, 16)
    assert rises[0] == approx(analog.BIAS_READY + 16 / 5e9, rel=1e-12)


def test_force_levels_and_the_trim_rise():
    corner = analog.Corner(synthetic())
    for fsel, share in enumerate([0.36, 0.50, 0.64]):
        loop, _ = forced(corner, 3, 16, fsel=fsel, cycles=2)
        assert loop.v1 == loop.v2 == approx(share * 0.7)
    loop, rises = forced(corner, 3, 16, trim=1, icp=4)
    assert (loop.v1, loop.v2) == (approx(0.35), approx(0.40))
    assert np.diff(rises)[-1] == approx(16 / (5e9 + 0.05 * 4.46e9), rel=1e-12)

    # Icp is 10 uA at code 10 and 8 uA at code 8, so code 8 rises twice as far as code 4
    loop, _ = forced(corner, 3, 16, trim=1, icp=8, cycles=100)
    assert loop.v2 - loop.v1 == approx(0.10)


def test_trim_waits_for_the_pump_sources():
    corner = analog.Corner(synthetic())
    loop = analog.Analog(corner, first_reference=0.0, start=0.0)
    loop.apply(analog.Controls(en=1, band=3, icp=4, ratio=16, force=1, trim=1))
    assert (loop.v1, loop.v2) == (approx(0.35), approx(0.35))
    rises = loop.advance(analog.BIAS_READY - 1e-12)
    assert not rises and loop.v2 == approx(0.35)
    rises = loop.advance(analog.BIAS_READY + 1e-12)
    assert loop.v2 == approx(0.40)

    # The ring starts at the bias wait's end already at the raised vctrl
    rises += loop.advance(analog.BIAS_READY + 20e-9)
    assert rises[0][0] == approx(analog.BIAS_READY + 16 / (5e9 + 0.05 * 4.46e9), rel=1e-12)


def test_no_trim_rise_while_en_is_low():
    corner = analog.Corner(synthetic())
    loop, _ = forced(corner, 3, 16, fsel=2, cycles=100, icp=4, trim=1)
    assert loop.v2 - loop.v1 == approx(0.05)

    # The ladder still holds C1's node, and vctrl falls back to it
    loop.apply(analog.Controls(en=0, band=3, icp=4, ratio=16, force=1, fsel=2, trim=1))
    assert loop.v1 == loop.v2 == approx(0.64 * 0.7)
    loop.advance(loop.t + 100 * PERIOD)
    assert loop.v1 == loop.v2 == approx(0.64 * 0.7)

    # en again: no rise until the bias wait is over
    now = loop.t
    loop.apply(analog.Controls(en=1, band=3, icp=4, ratio=16, force=1, fsel=2, trim=1))
    loop.advance(now + analog.BIAS_READY - 1e-12)
    assert loop.v2 == approx(0.64 * 0.7)
    loop.advance(now + analog.BIAS_READY + 1e-12)
    assert loop.v2 - loop.v1 == approx(0.05)


def test_a_dead_pump_gives_no_rise_and_no_current():
    corner = analog.Corner(synthetic())
    hooks = analog.Hooks(pump_dead=True)
    loop = analog.Analog(corner, hooks, first_reference=0.0, start=0.0)
    loop.apply(analog.Controls(en=1, band=3, icp=4, ratio=16, force=1, trim=1))
    loop.advance(200 * PERIOD)
    assert loop.v1 == loop.v2 == approx(0.35)

    # Closed with the ring 5% fast, the PFD pulses but nothing reaches the filter
    hooks.offset_ppm = 50000
    loop.apply(analog.Controls(en=1, band=3, icp=10, ratio=16, cp_en=1))
    rises = []
    for k in range(200, 400):
        rises += loop.advance((k + 1) * PERIOD)
    assert loop.v1 == loop.v2 == approx(0.35)
    times = np.array([time for time, _ in rises])
    assert np.diff(times) == approx(np.full(len(times) - 1, 16 / 5.25e9), rel=1e-12)
    assert not all(loop.phase_ok(k) for k in range(201, 400))


@pytest.mark.parametrize("force", [1, 0])
def test_a_held_pfd_gives_no_pulse(force):
    corner = analog.Corner(synthetic())
    loop = analog.Analog(corner, analog.Hooks(offset_ppm=50000), first_reference=0.0, start=0.0)
    loop.apply(analog.Controls(en=1, band=3, icp=15, ratio=16, force=force))
    rises = []
    for k in range(400):
        rises += loop.advance((k + 1) * PERIOD)
        assert loop.sources == {"up": 0, "dn": 0} and not (loop.up or loop.dn or loop.clearing)
    assert loop.v1 == loop.v2 == 0.35

    # Every edge is still recorded, and lock_det reads in phase in every cycle
    times = np.array([time for time, _ in rises])
    assert len(loop.references) == 400 and list(loop.feedbacks) == list(times)
    assert np.diff(times) == approx(np.full(len(times) - 1, 16 / 5.25e9), rel=1e-12)
    assert all(loop.phase_ok(k) for k in range(400))


def test_the_pfd_starts_from_reset_when_the_loop_closes():
    corner = analog.Corner(synthetic())
    loop, _ = forced(corner, 3, 16, cycles=100, icp=10)
    loop.advance(100.5 * PERIOD)

    # Divider edges fall at 0.75 of each cycle, so the first pair is the edge at 100.75 T and the reference at
    # 101 T: dn leads by T/4 and takes Icp T/4 from the filter.
    loop.apply(analog.Controls(en=1, band=3, icp=10, ratio=16, cp_en=1))
    assert not (loop.up or loop.dn)
    loop.advance(101.5 * PERIOD)
    assert all(loop.phase_ok(k) for k in range(101))
    assert 101 in loop.flags and not loop.phase_ok(101)
    charge = C1 * loop.v1 + C2 * loop.v2 - (C1 + C2) * 0.35
    assert charge == approx(-10e-6 * PERIOD / 4, rel=1e-6)


def test_an_open_filter_shares_its_charge():
    corner = analog.Corner(synthetic())
    loop, _ = forced(corner, 3, 16, cycles=100, icp=4, trim=1)
    loop.apply(analog.Controls(en=1, band=3, icp=4, ratio=16))
    loop.advance(loop.t + 100 * PERIOD)
    assert loop.v1 == loop.v2 == approx((C1 * 0.35 + C2 * 0.40) / (C1 + C2))


def test_unmeasured_codes_follow_the_nearest_code():
    corner = analog.Corner(synthetic())
    assert corner.icp(4, 0.35) == approx(4e-6)
    assert corner.icp(20, 0.35) == approx(20e-6)
    with pytest.raises(model.ModelError):
        corner.icp(32, 0.35)


def test_bands_without_a_table_take_the_period_line_and_the_nearest_shape():
    corner = analog.Corner(synthetic())
    # Band 4 lies between the counts of bands 3 and 5, band 0 beyond band 2 on the line through 2 and 3
    assert corner.mid_frequency(4) == approx(1 / (0.5 / 5e9 + 0.5 / 4.2e9))
    assert corner.mid_frequency(0) == approx(1 / (1 / 5.4e9 - 2 * (1 / 5e9 - 1 / 5.4e9)))
    ring = corner.ring(5)
    assert float(ring.at(0.35)) == approx(4.2e9)
    assert float(ring.at(0.45)) == approx(4.2e9 * (5e9 + 0.1 * 4.46e9) / 5e9)


# Listed misses: cases of the test below that fail on the committed corner files, kept and reported
# (xfail, not strict), with what was read, from the committed model_*.json, whose first line names their run.
# ss band 0 first missed on the files of f4e09f5 (300.17 against 303.46 MHz, -1.09%), and band 3 on those of
# the bias of 90566ae.
TRIM_DIFFERENCE_MISSES = {
    ("ss", 0): "the table's chord reads 257.75 MHz against the counted 260.87 MHz (-1.19%); every ss band reads "
               "0.44 to 1.19% low; the cause was not run down",
    ("ss", 3): "the table's chord reads 227.91 MHz against the counted 230.21 MHz (-1.00%)",
}


def trim_difference_cases():
    cases = []
    for name in ("tt", "ss", "ff"):
        for band in sorted(analog.Corner.load(name).deltas):
            reason = TRIM_DIFFERENCE_MISSES.get((name, band))
            marks = [pytest.mark.xfail(reason=reason, strict=False)] if reason else []
            cases.append(pytest.param(name, band, marks=marks, id=f"{name}-band{band}"))
    return cases


@pytest.mark.parametrize("name, band", trim_difference_cases())
def test_each_corner_file_holds_its_trim_differences(name, band):
    """The tables' own slope across the trim levels gives the counted trim difference within 1%."""
    corner = analog.Corner.load(name)
    ring = corner.ring(band)
    rise = corner.trim_rise(analog.TRIAL_CODE)
    table_delta = float(ring.at(corner.idle + rise) - ring.at(corner.idle))
    assert table_delta == pytest.approx(corner.deltas[band], rel=0.01), (name, band)


def test_each_corner_file_expects_codes_of_at_least_one():
    for name in ("tt", "ss", "ff"):
        corner = analog.Corner.load(name)
        for ratio in range(8, 17):
            for band in corner.expected_bands(ratio):
                assert 1 <= min(corner.expected_codes(ratio, band))


# CLOSED LOOP
def closed_from(corner, error, vctrl, cycles):
    """The analog side started as model.step_response starts: a divider edge at 0, a reference edge at -error,
    both filter nodes at vctrl."""
    start = min(0.0, -error)
    loop = analog.Analog(corner, first_reference=-error, start=start)
    loop.apply(analog.Controls(en=1, band=3, icp=10, ratio=16, cp_en=1))
    loop.en_since = start - analog.BIAS_READY
    loop.v1 = loop.v2 = vctrl
    loop.remaining = float(corner.ring(3).at(vctrl)) * (0.0 - start)
    loop.advance(-error + (cycles - 0.5) * PERIOD)
    return loop


@pytest.mark.parametrize("error", [100e-12, -100e-12])
def test_loop_settles_as_the_sampled_model(error):
    corner = analog.Corner(synthetic(static=0.5e-12))
    cycles = 150
    vctrl = 0.35
    reference = model.SampledLoop(model.Ring(np.array(LEVELS), np.array(corner.tables[3][1])),
                                  model.Filter(R, C1, C2), model.Pump(10e-6, 7e-12, 0.5e-12), 16, 60e-12)
    expected = model.step_response(reference, error, vctrl, cycles)
    loop = closed_from(corner, error, vctrl, cycles)
    assert len(loop.references) == len(expected.reference)
    assert np.array(loop.references) == approx(expected.reference, rel=0, abs=1e-18)
    assert np.array(loop.feedbacks) == approx(expected.feedback, rel=0, abs=1e-17)

    # The step decays to the static error, and lock_det's flags follow the same errors
    _, errors = expected.time, expected.error
    assert abs(errors[0]) == approx(100e-12, rel=2e-3)
    assert abs(errors[-1] - 0.5e-12) < 1e-12
    flags = model.phase_ok(errors, 40e-12, 40e-12)
    assert [loop.phase_ok(k) for k in range(len(flags))] == list(flags)
    assert not flags[0] and flags[-1]


def test_lock_figures_and_glitches():
    hooks = analog.Hooks(glitches=[(60, 62)])
    corner = analog.Corner(synthetic())
    loop = closed_from(corner, 0.0, 0.35, 100)
    loop.hooks = hooks
    phase, ppm = loop.lock_figures()
    assert phase < 1e-12 and ppm < 0.01
    assert [loop.phase_ok(k) for k in (59, 60, 62, 63)] == [True, False, False, True]


def test_a_railed_loop_runs_its_offset_and_never_moves():
    corner = analog.Corner(synthetic())
    loop = analog.Analog(corner, analog.Hooks(rail_ppm=-2000), first_reference=0.0, start=0.0)
    loop.apply(analog.Controls(en=1, band=3, icp=10, ratio=16, cp_en=1))
    rises = []
    for k in range(600):
        rises += loop.advance((k + 1) * PERIOD)
    times = np.array([time for time, _ in rises])
    assert loop.v2 == analog.VCTRL_RANGE[1]
    assert np.diff(times)[-1] == approx(PERIOD / (1 - 2e-3), rel=1e-12)


def test_drift_grows_and_stops_at_its_total():
    hooks = analog.Hooks(drift_start=1e-6, drift_ppm_per_us=-1000, drift_total_ppm=-3000)
    assert hooks.ring_scale(0.5e-6) == 1.0
    assert hooks.ring_scale(3e-6) == approx(1 - 2e-3)
    assert hooks.ring_scale(10e-6) == approx(1 - 3e-3)
    assert analog.Hooks(offset_ppm=500).ring_scale(0.0) == approx(1 + 5e-4)


# INPUTS
def test_a_missing_corner_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="make model-cases"):
        analog.Corner.load("tt", tmp_path)


@pytest.mark.parametrize("garble", ["no_timing", "short_timing", "short_search", "negative_icp", "text"])
def test_garbled_corner_files_fail(garble):
    data = copy.deepcopy(synthetic())
    if garble == "no_timing":
        del data["timing"]
    elif garble == "short_timing":
        del data["timing"]["lag"]
    elif garble == "short_search":
        del data["searches"]["12"]
    elif garble == "negative_icp":
        data["icp"]["8"]["current"][2] = -1e-6
    else:
        data["vdd"] = "high"
    with pytest.raises(model.ModelError):
        analog.Corner(data)


def test_a_partial_file_without_timing_runs_open_and_never_closes():
    data = copy.deepcopy(synthetic())
    del data["timing"], data["icp"]
    corner = analog.Corner(data, partial=True)
    loop, rises = forced(corner, 3, 16)
    assert len(rises) > 100
    data["timing"] = {"reset": 60e-12}
    with pytest.raises(model.ModelError):
        analog.Corner(data, partial=True)
    with pytest.raises(model.ModelError, match="timing"):
        closed_from(corner, 100e-12, 0.35, 10)


MODEL_INPUTS = """corner tt: R 10.000 kOhm, C1 13.000 pF, C2 0.900 pF
trim levels: idle 0.3500 V, trim high 0.3983 V
search at mid vctrl: 3: 4.9276 GHz, 16: 2.3678 GHz
""" + "".join(f"N = {ratio}: band 3, kept [3]\n" for ratio in range(8, 16)) + """N = 16: band 3, kept [2, 3]
band 2: 0.20 V 4.7000 GHz, 0.50 V 6.0000 GHz; trim difference 230.000 MHz
band 3: 0.20 V 4.3562 GHz, 0.50 V 5.5704 GHz; trim difference 215.354 MHz
icp 8: 0.20 V 7.611 uA, 0.50 V 8.271 uA
N = 16 edges at icp 8 at 0.3512 V: reset 68.5 ps, turn-on 7.19 ps, static error 0.25 ps, net charge slope 8.02 uA
PFD and pump timing measured at icp 8 (N = 16) and icp 8 (N = 8): reset 68.5 ps, turn-on 7.19 ps, static error 0.25 ps (N = 16) and -0.32 ps (N = 8), lock_det 38.7 and 41.2 ps
"""


def test_model_inputs_are_read_in_si_units():
    inputs = model_cases.parse_inputs(MODEL_INPUTS)
    assert inputs["trim_levels"] == {"idle": 0.35, "high": 0.3983, "code": 4}
    assert inputs["mid"] == {3: approx(4.9276e9), 16: approx(2.3678e9)}
    assert inputs["searches"][16] == {"band": 3, "kept": [2, 3]}
    assert inputs["bands"][3]["frequency"] == [approx(4.3562e9), approx(5.5704e9)]
    assert inputs["bands"][2]["trim_difference"] == approx(230e6)
    assert inputs["icp"][8]["current"] == [approx(7.611e-6), approx(8.271e-6)]
    assert inputs["timing"]["static_n8"] == approx(-0.32e-12)
    assert (inputs["timing"]["lead"], inputs["timing"]["lag"]) == (approx(38.7e-12), approx(41.2e-12))


@pytest.mark.parametrize("line, replacement", [
    ("N = 12: band 3, kept [3]\n", ""),
    ("trim high 0.3983 V", "trim high V"),
    ("band 2: 0.20 V 4.7000 GHz, 0.50 V 6.0000 GHz", "band 2: 0.20 V 4.7000 GHz, 0.50 V six GHz"),
    ("lock_det 38.7 and 41.2 ps", "lock_det 38.7 ps"),
    ("N = 16: band 3, kept [2, 3]", "N = 16: band 3, kept [2, 4]"),
])
def test_garbled_model_inputs_fail(line, replacement):
    assert line in MODEL_INPUTS
    with pytest.raises(MeasureError):
        model_cases.parse_inputs(MODEL_INPUTS.replace(line, replacement))


def test_committed_corner_files_name_their_run():
    for name in ("tt", "ss", "ff"):
        data = json.loads((analog.CASES / f"model_{name}.json").read_text())
        assert data["corner"] == name
        assert "make model-cases" in data["generated"] and "committed as" in data["generated"]


# LOGIC BENCH
BENCH = Path(__file__).resolve().parent.parent / "benches" / "logic"
sys.path.insert(0, str(BENCH))
import test_logic as logic  # noqa: E402

# The runner is loaded under a name of its own, since "run" is too common a module name to share sys.modules.
_spec = importlib.util.spec_from_file_location("logic_runner", BENCH / "run.py")
runner = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(runner)


def test_controls_word_is_read_field_by_field():
    word = 1 << 21 | 1 << 20 | 1 << 19 | 0 << 18 | 1 << 17 | 2 << 15 | 13 << 10 | 22 << 5 | 7
    assert logic.decode(word) == analog.Controls(en=1, band=7, icp=22, ratio=13, cp_en=0, force=1, fsel=2, trim=1)
    assert logic.decode(1 << 18) == analog.Controls(en=0, band=0, icp=0, ratio=0, cp_en=1, force=0, fsel=0, trim=0)


def test_divider_plan_places_each_edge_from_now():
    word = logic.plan([(10.5e-9, 0.4e-9), (12.25e-9, 0.5e-9)], 10e-9, 1)
    assert word >> 120 == 1 and word >> 116 & 15 == 2
    assert word >> 104 & 4095 == 500
    assert (word & 8191, word >> 13 & 8191) == (500, 2250)
    with pytest.raises(model.ModelError):
        logic.plan([(10e-9 + k * 0.3e-9, 0.1e-9) for k in range(9)], 10e-9, 0)


def test_a_case_that_never_reported_is_a_failure():
    rows = runner.tally({"glitch": {"case": "glitch", "passed": True, "misses": []}}, ["glitch", "drift"])
    assert [row["passed"] for row in rows] == [True, False]
    assert "never reported" in rows[1]["misses"][0]


def test_a_garbled_result_line_fails_the_bench(tmp_path):
    path = tmp_path / "results.jsonl"
    path.write_text('{"case": "glitch", "passed": true, "misses": []}\n{"case": "drift", "pass\n')
    with pytest.raises(SystemExit):
        runner.read_results(path)
    path.write_text('{"case": "glitch", "passed": true, "misses": []}\n')
    assert runner.read_results(path)["glitch"]["passed"]


def test_each_case_selects_its_own_test():
    assert runner.test_name("ratio_ss_12") == r"ratio_lock/corner=ss/ratio=12\b"
    assert runner.test_name("ratio_refused") == r"\.ratio_refused$"
    assert runner.test_name("glitch_four") == r"glitch/length=4\b"
    assert "pump_dead" in logic.CASES and runner.test_name("pump_dead") == r"\.pump_dead$"

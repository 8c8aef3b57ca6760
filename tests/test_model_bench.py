import csv
import dataclasses
import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from diglane import loop_inputs, measure, measure_model, model, ngspice, top

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
R, C1, C2 = 10e3, 13e-12, 0.9e-12
KVCO = 4.46e9
LPF = """.subckt lpf vctrl force fsel1 fsel0 vdd vss
R1 vctrl vc1 {10k*rfac}
C1 vc1 vss {13p*cfac}
C2 vctrl vss {0.9p*cfac}
.ends lpf
"""


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# BAND SEARCH
def test_period_bound_from_slower_and_faster_bands():
    assert measure_model.period_bound(8, {}) is None
    assert measure_model.period_bound(8, {16: 400e-12}) == pytest.approx(400e-12)
    assert measure_model.period_bound(8, {16: 400e-12, 4: 150e-12}) == pytest.approx(300e-12)
    assert measure_model.period_bound(8, {16: 400e-12, 0: 140e-12}) == pytest.approx(400e-12)


# GAIN TRIM
def delta_for(code, ratio=16):
    return top.TRIAL_CODE * 2 * np.pi * ratio * top.FC_TARGET_HZ * (1 + top.FORCE_SHARE) / code


def test_trim_code_from_the_count_difference():
    # 226.8 MHz at N = 16 asks for exactly 10; one count is 4.88 MHz, 2.2%, which keeps it at 10
    assert delta_for(10) == pytest.approx(226.8e6, rel=1e-3)
    assert measure_model.trim_codes(delta_for(10), 16) == [10]
    assert measure_model.trim_codes(delta_for(10), 16) == [top.trim_code(top.TRIAL_CODE, delta_for(10), 16)]


def test_trim_codes_either_side_of_half_a_code():
    # one count either way spans 2.2% of the code: 9.98 to 10.43 rounds to 10 alone, 10.08 to 10.53 to both
    assert measure_model.trim_codes(delta_for(10.2), 16) == [10]
    assert measure_model.trim_codes(delta_for(10.3), 16) == [10, 11]
    assert measure_model.trim_codes(delta_for(10.5), 16) == [10, 11]
    assert measure_model.trim_codes(delta_for(10.8), 16) == [11]


def test_trim_follows_the_pump_spread():
    # Icp 15% high reads as a 15% larger difference and takes the code down by that much: 8.51 to 8.89 is 9;
    # 15% low gives 11.47 to 12.07, across the half code
    assert measure_model.trim_codes(delta_for(10), 16, 1.15) == [9]
    assert measure_model.trim_codes(delta_for(10), 16, 0.85) == [11, 12]
    assert measure_model.scales() == pytest.approx((0.85, 1.0, 1.15))


@pytest.mark.parametrize("delta", [0.0, -50e6, np.nan, np.inf, 4e6])
def test_garbled_count_difference_fails(delta):
    with pytest.raises(measure.MeasureError):
        measure_model.trim_codes(delta, 16)


def test_code_outside_the_range_fails():
    with pytest.raises(measure.MeasureError):
        measure_model.trim_codes(delta_for(32), 16)
    with pytest.raises(measure.MeasureError):
        measure_model.trim_codes(delta_for(0.4), 16)


# PUMP CURRENT
def flat_icp(codes, levels=measure_model.LEVELS):
    return measure_model.icp_table(codes, levels, [[code * 1e-6] * len(levels) for code in codes])


def test_icp_between_levels():
    table = measure_model.icp_table([10], [0.2, 0.5], [[9e-6, 12e-6]])
    assert measure_model.icp_at(table, 10, 0.3) == pytest.approx(10e-6)


@pytest.mark.parametrize("row", [[9e-6, np.nan], [9e-6, -1e-6], [9e-6], [9e-6, 0.0]])
def test_garbled_icp_sweep_fails(row):
    with pytest.raises(measure.MeasureError):
        measure_model.icp_table([10], [0.2, 0.5], [row])


def test_icp_outside_the_sweep_or_code_fails():
    table = flat_icp([10])
    with pytest.raises(measure.MeasureError):
        measure_model.icp_at(table, 11, 0.3)
    with pytest.raises(measure.MeasureError):
        measure_model.icp_at(table, 10, 0.55)


# FILTER
def test_filter_values_with_the_corner_factors():
    params = measure_model.header_params((CASES / "header_ff.spice").read_text())
    assert params["rfac"] == 0.8 and params["cfac"] == 0.8 and params["vdd"] == 0.735
    assert measure_model.filter_values(LPF, params) == pytest.approx((8e3, 10.4e-12, 0.72e-12))
    built = ROOT / "build" / "netlist" / "lpf.spice"
    if built.is_file():
        assert measure_model.filter_values(built.read_text(), {"rfac": 1.2, "cfac": 1.2}) == \
            pytest.approx((12e3, 15.6e-12, 1.08e-12))


@pytest.mark.parametrize("text", [LPF.replace("lpf", "filter"), LPF.replace("{10k*rfac}", "10k"),
                                  LPF.replace("C2 vctrl vss {0.9p*cfac}\n", ""), LPF.replace("{13p*cfac}", "{13p*rfac}"),
                                  LPF.replace("R1 vctrl vc1", "R1 vc1 vctrl")])
def test_garbled_filter_fails(text):
    with pytest.raises(measure.MeasureError):
        measure_model.filter_values(text, {"rfac": 1.0, "cfac": 1.0})


def test_header_without_a_factor_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure_model.filter_values(LPF, {"rfac": 1.0})
    with pytest.raises(measure.MeasureError):
        measure_model.header_params(".param rfac=one\n")
    with pytest.raises(measure.MeasureError):
        measure_model.header_params(".param rfac\n")


# TEMPERATURE ENDS
def test_header_temperature_and_its_copy_at_the_other_end(tmp_path):
    header = (CASES / "header_ff.spice").read_text()
    assert measure_model.header_temperature(header) == -20
    copy = measure_model.header_at(header, 105.0, CASES)
    assert measure_model.header_temperature(copy) == 105
    assert measure_model.header_params(copy) == measure_model.header_params(header)
    # The wire file's relative include now names the same file from anywhere
    wires = [line for line in copy.splitlines() if "wires_single" in line]
    assert wires == [f'.include "{(ROOT / "spice" / "wires_single.spice").resolve()}"']
    assert ".include /opt/pdk/asap7/models/ngspice/7nm_FF.pm" not in copy
    assert '.include "/opt/pdk/asap7/models/ngspice/7nm_FF.pm"' in copy


@pytest.mark.parametrize("text", [".param vdd=0.7\n", ".temp 25\n.temp 105\n", ".temp\n", ".temp hot\n",
                                  ".temp 25 105\n"])
def test_header_without_one_readable_temperature_fails(text):
    with pytest.raises(measure.MeasureError):
        measure_model.header_temperature(text)
    with pytest.raises(measure.MeasureError):
        measure_model.header_at(text, 105.0, CASES)


def test_held_codes_take_every_judged_code_of_every_ratio():
    # N = 16 as TRIMS; N = 8 with KCOUNT 23, 22 and 26, which set 20, 21 and 18
    trims = {16: TRIMS, 8: {0.85: (23, 20), 1.0: (22, 21), 1.15: (26, 18)}}
    judged = set()
    for outcomes in trims.values():
        for kcount, code in outcomes.values():
            judged |= set(measure_model.code_spread(kcount, code))
    assert measure_model.held_codes(trims) == sorted(judged)
    assert {9, 10, 11, 12, 13, 18, 21} <= set(measure_model.held_codes(trims))
    with pytest.raises(measure.MeasureError):
        measure_model.held_codes({16: {1.0: (44, 10)}})


def test_held_cases_carry_both_temperatures():
    hot = measure_model.band_cases(16, 3, TRIMS, straight_curve(), delta_for(10), flat_icp(range(1, 32)), (R, C1, C2),
                                   trim_temp=105.0, run_temp=-20.0)
    native = measure_model.band_cases(16, 3, TRIMS, straight_curve(), delta_for(10), flat_icp(range(1, 32)),
                                      (R, C1, C2), trim_temp=25.0, run_temp=25.0)
    assert all(case.held for case in hot) and not any(case.held for case in native)
    rows = list(measure_model.rows(hot[:1] + native[:1]))
    assert (rows[0]["trim_temp_c"], rows[0]["run_temp_c"]) == ("105", "-20")
    assert (rows[1]["trim_temp_c"], rows[1]["run_temp_c"]) == ("25", "25")


# LINEAR LOOP OVER THE CASES
def straight_curve(kvco=KVCO, centre=5.0e9):
    return [(level, centre + kvco * (level - 0.35)) for level in measure_model.LEVELS]


def crossover_without_c2(icp, kvco, ratio):
    """|L| = a sqrt(1 + (w R C1)^2) / w^2 = 1 with a = Icp Kvco / (N C1)."""
    a = icp * kvco / (ratio * C1)
    omega = np.sqrt(0.5 * (a * a * (R * C1) ** 2 + np.sqrt(a ** 4 * (R * C1) ** 4 + 4 * a * a)))
    return omega / (2 * np.pi)


# KCOUNT and the RTL's code at Icp x 0.85, 1 and 1.15: 38 sets 12 and 37 would set 13, 44 sets 11 and 45 would
# set 10, and 51 to 53 all set 9
TRIMS = {0.85: (38, 12), 1.0: (44, 11), 1.15: (52, 9)}


def test_band_cases_against_the_second_order_loop():
    # C2 = 0, Icp = code x 1 uA: crossover in closed form, and margin atan(wc R C1) less the hold's 180 fc T
    cases = measure_model.band_cases(16, 3, TRIMS, straight_curve(), delta_for(10), flat_icp(range(1, 32)),
                                     (R, C1, 0.0))
    assert [(case.scale, case.code, case.trimmed) for case in cases] == [
        (0.85, 12, True), (0.85, 13, False), (1.0, 10, False), (1.0, 11, True), (1.15, 9, True)]
    for case in cases:
        assert case.vctrl == pytest.approx(0.35, abs=1e-9) and case.kvco == pytest.approx(KVCO, rel=1e-9)
        assert case.icp == pytest.approx(case.scale * case.code * 1e-6, rel=1e-12)
        crossover = crossover_without_c2(case.icp, KVCO, 16)
        assert case.crossover_hz == pytest.approx(crossover, rel=2e-3)
        margin = np.degrees(np.arctan(2 * np.pi * crossover * R * C1)) - 180 * crossover / top.REFERENCE_HZ
        assert case.margin_deg == pytest.approx(margin, abs=0.1)
    # 4.59 MHz and 72.4 degrees at 10 uA without the ripple capacitor
    nominal = cases[2]
    assert nominal.code == 10
    assert nominal.crossover_hz == pytest.approx(4.59e6, rel=0.01) and nominal.margin_deg == pytest.approx(72.4, abs=0.2)


def test_band_cases_take_the_local_gain_at_the_locking_vctrl():
    # 3 GHz/V below 0.35 V and 6 GHz/V above, with 5.0 GHz at 0.3167 V in one table and at 0.40 V in the other
    def kinked(at_knee):
        return [(v, at_knee + (3e9 if v < 0.35 else 6e9) * (v - 0.35)) for v in measure_model.LEVELS]

    def nominal(curve):
        found, = [case for case in measure_model.band_cases(16, 3, TRIMS, curve, delta_for(10), flat_icp(range(1, 32)),
                                                            (R, C1, C2)) if case.scale == 1.0 and case.trimmed]
        return found

    lower, upper = nominal(kinked(5.1e9)), nominal(kinked(4.7e9))
    assert lower.vctrl == pytest.approx(0.35 - 0.1 / 3, abs=1e-9) and lower.kvco == pytest.approx(3e9, rel=1e-9)
    assert upper.vctrl == pytest.approx(0.40, abs=1e-9) and upper.kvco == pytest.approx(6e9, rel=1e-9)
    assert 1.4 < upper.crossover_hz / lower.crossover_hz < 2.0


def test_band_that_does_not_reach_the_target_fails():
    with pytest.raises(measure.MeasureError):
        measure_model.band_cases(16, 3, TRIMS, straight_curve(centre=6.0e9), delta_for(10), flat_icp(range(1, 32)),
                                 (R, C1, C2))


def test_band_cases_refuse_a_code_that_is_not_the_rules():
    with pytest.raises(measure.MeasureError):
        measure_model.band_cases(16, 3, TRIMS | {1.0: (44, 10)}, straight_curve(), delta_for(10),
                                 flat_icp(range(1, 32)), (R, C1, C2))


def case(crossover, margin, ratio=16):
    return measure_model.Case(ratio, 3, True, 0.35, KVCO, 2e8, 1.0, 10, 10e-6, crossover, margin, 1.6 * crossover)


def test_worst_picks_each_figure_in_both_orders():
    cases = [case(4.0e6, 62.0, 8), case(5.5e6, 58.0, 12), case(3.2e6, 55.0, 16)]
    for order in (cases, cases[::-1]):
        lowest, highest, least = measure_model.worst(order)
        assert (lowest.ratio, highest.ratio, least.ratio) == (16, 12, 16)
    cases = [case(4.0e6, 50.5, 8), case(3.5e6, 61.0, 12)]
    for order in (cases, cases[::-1]):
        lowest, highest, least = measure_model.worst(order)
        assert (lowest.ratio, highest.ratio, least.ratio) == (12, 8, 8)


def test_worst_of_nothing_or_a_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure_model.worst([])
    with pytest.raises(measure.MeasureError):
        measure_model.worst([case(4e6, 60.0), case(np.nan, 60.0)])


def test_rows_carry_every_case():
    rows = list(measure_model.rows([case(4.2e6, 58.8), case(5.1e6, 56.0)]))
    assert [row["crossover_mhz"] for row in rows] == ["4.2000", "5.1000"]
    assert rows[0]["icp_ua"] == "10.000" and rows[0]["trimmed"] == 1


# BENCH
def write_currents(path, codes, levels, stop=None, bad=False):
    """A wrdata file of the Icp run: each code's current at code x 1 uA plus 10 nA a level, from 0.5 ns steps."""
    ends = loop_inputs.icp_times(len(levels))
    time = np.arange(0, (stop or ends[-1]) + 1e-13, 0.5e-9)
    level = np.searchsorted(np.array(ends) + 1e-13, time)
    columns = []
    for code in codes:
        columns += [time, code * 1e-6 + 1e-8 * level]
    data = np.column_stack(columns)
    text = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in data) + "\n"
    if bad:
        lines = text.split("\n")
        lines[3] = lines[3][:-3] + "0x5"
        text = "\n".join(lines)
    path.write_text(text)


def test_icp_read_at_the_end_of_each_level(tmp_path):
    levels = measure_model.LEVELS
    write_currents(tmp_path / "icp.dat", [4, 10], levels)
    table = loop_inputs.read_currents(tmp_path / "icp.dat", [4, 10], levels)
    assert measure_model.icp_at(table, 10, 0.2) == pytest.approx(10e-6)
    assert measure_model.icp_at(table, 4, 0.5) == pytest.approx(4e-6 + 6e-8)
    assert measure_model.icp_at(table, 10, 0.35) == pytest.approx(10e-6 + 3e-8)


def test_icp_run_garbled_short_or_missing_fails(tmp_path):
    levels = measure_model.LEVELS
    write_currents(tmp_path / "short.dat", [10], levels, stop=200e-9)
    write_currents(tmp_path / "garbled.dat", [10], levels, bad=True)
    write_currents(tmp_path / "one.dat", [10], levels)
    for name, codes in (("short.dat", [10]), ("garbled.dat", [10]), ("one.dat", [4, 10]), ("missing.dat", [10])):
        with pytest.raises((ngspice.SimulationError, measure.MeasureError)):
            loop_inputs.read_currents(tmp_path / name, codes, levels)


def test_icp_deck_holds_a_copy_for_every_code():
    text, stop = loop_inputs.icp_deck("h.spice", "n.spice", 0.7, [4, 10], measure_model.LEVELS)
    assert stop == pytest.approx(270e-9)
    assert "Vb4_2 c4b2 0 0.7" in text and "Vb10_1 c10b1 0 0.7" in text and "Vb10_0 c10b0 0 0" in text
    assert re.search(r"^X10 0 high high 0 o10 vctrl high 0 c10b4 c10b3 c10b2 c10b1 c10b0 en 0 ibias vdd 0 cp_core$",
                     text, re.M)
    assert "wrdata icp.dat i(vi4) i(vi10)" in text and 'echo "tstop_reached = $&tend"' in text
    assert "1.51e-07 0.25" in text and "2.5e-07 0.45" in text and "2.51e-07 0.5" in text


def test_sized_timing_never_longer_than_the_default():
    from diglane import ring
    default = ring.default_timing(3)
    assert ring.sized_timing(3, None) == default
    short = ring.sized_timing(3, 200e-12)
    assert short.dwell < default.dwell and short.step == default.step
    assert ring.sized_timing(3, 2e-9) == default


def test_tuning_timing_reads_the_slowest_level_over_one_and_a_half_periods():
    from diglane import ring
    model_bench = bench("model")
    timing = model_bench.tuning_timing(5, 250e-12)
    assert timing.settle == pytest.approx(187.5e-12, abs=5e-12)
    assert 1.55 * 1.2 * 250e-12 <= timing.dwell - timing.settle < 1.55 * 1.2 * 250e-12 + 10e-12
    assert timing.start == pytest.approx(0.1e-9 + 0.6 * 250e-12, abs=5e-12)
    assert timing.step == ring.default_timing(5).step
    assert timing.dwell < ring.sized_timing(5, 1.3 * 250e-12).dwell
    assert model_bench.tuning_timing(5, 2e-9) == ring.default_timing(5)


def test_step_collapse_at_the_stop_time_alone_is_run_again():
    stopped_at_end = bench("model").stopped_at_end
    log = ("doAnalyses: TRAN:  Timestep too small; time = {}, timestep = 5.55e-24: trouble with node \"vb2#branch\"\n"
           "run simulation(s) aborted\n")
    assert stopped_at_end(log.format("6.01e-09"), 6.01e-9)
    assert not stopped_at_end(log.format("4.2e-09"), 6.01e-9)
    assert not stopped_at_end(log.format("6.01e-09") + log.format("6.01e-09"), 6.01e-9)
    assert not stopped_at_end("Error: no such vector v(p0)\n", 6.01e-9)
    with pytest.raises(ValueError):
        stopped_at_end(log.format("6.0x-09"), 6.01e-9)


# LOCK BENCH AGREEMENT
# The blocks' timing at tt when the recorded run was made, before the PFD's dn reset was delayed (lockdet, pump
# and spur at tt on 3ae8b59), and its Icp as the model then took it, 1 uA a code
RECORDED_TIMING = measure_model.Timing(65.5e-12, 7.19e-12, -6.40e-12, -6.54e-12, 38.7e-12, 43.8e-12)
RECORDED_ICP = 10e-6


def recorded_lock():
    """The tuning table, icp and phase errors of the lock bench's run at tt, 5573a3e (runs/int5/lock_tt)."""
    text = (CASES / "lock_tt_prediction.txt").read_text()
    icp = int(re.search(r"icp (\d+)$", text.splitlines()[1])[1])
    tuning = re.search(r"^tuning: (.*)$", text, re.M)[1]
    curve = [(float(v), float(f) * 1e9) for v, f in re.findall(r"([\d.]+) V ([\d.]+) GHz", tuning)]
    with open(CASES / "lock_tt_transient.csv") as stream:
        errors = [float(row["phase_error_ps"]) * 1e-12 for row in csv.DictReader(stream)]
    return curve, icp, np.array(errors)


def test_lock_bench_agreement_on_the_recorded_run():
    curve, icp, errors = recorded_lock()
    assert icp == 10 and len(curve) == 7 and len(errors) == 125
    lock = bench("lock")
    agreement = lock.model_error(curve, RECORDED_ICP, errors, (R, C1, C2), RECORDED_TIMING)
    # 2.35% with the static error at N = 16, -6.40 ps; 2.17% with the N = 8 figure of -6.54 ps
    assert agreement == pytest.approx(2.35, abs=0.1)


def test_lock_bench_agreement_catches_a_wrong_loop():
    curve, _, errors = recorded_lock()
    lock = bench("lock")
    timing = RECORDED_TIMING
    right = lock.model_error(curve, RECORDED_ICP, errors, (R, C1, C2), timing)
    assert lock.model_error(curve, 2 * RECORDED_ICP, errors, (R, C1, C2), timing) > 10 * right
    assert lock.model_error(curve, RECORDED_ICP / 2, errors, (R, C1, C2), timing) > 10 * right
    # The static error with its sign swapped shows as twice its size at the end of the run
    swapped = dataclasses.replace(timing, static_n16=-timing.static_n16)
    assert lock.model_error(curve, RECORDED_ICP, errors, (R, C1, C2), swapped) > 4 * right


@pytest.mark.parametrize("errors", [[], [-100e-12], [-100e-12, np.nan, 3e-12]])
def test_lock_bench_agreement_refuses_garbled_errors(errors):
    curve, _, _ = recorded_lock()
    with pytest.raises(measure.MeasureError):
        bench("lock").model_error(curve, RECORDED_ICP, errors, (R, C1, C2), RECORDED_TIMING)


# LOCK POINT OF THE JITTER ESTIMATE
def trimmed_cases(order):
    delta = delta_for(10)
    cases = [measure_model.Case(16, 3, code == 10, 0.35, 4.5e9, delta, scale, code, code * 1e-6, 4.5e6, 58.0, 7e6)
             for scale in (0.85, 1.0, 1.15) for code in (9, 10, 11)]
    cases.append(measure_model.Case(8, 3, True, 0.35, 4.5e9, delta, 1.0, 10, 10e-6, 4.4e6, 58.0, 7e6))
    return cases[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_lock_case_is_the_trims_own_code_at_the_mean_icp(order):
    locked = measure_model.lock_case(trimmed_cases(order))
    assert (locked.ratio, locked.band, locked.scale, locked.code) == (16, 3, 1.0, 10)


def test_lock_case_missing_or_doubled_fails():
    cases = trimmed_cases(1)
    with pytest.raises(measure.MeasureError):
        measure_model.lock_case([case for case in cases if case.ratio != 16])
    with pytest.raises(measure.MeasureError):
        measure_model.lock_case(cases + [cases[4]])


# PFD AND PUMP AT THE LOCK POINTS
def edges(code, reset, turn_on, static):
    return loop_inputs.Edges(code, 0.35, reset, turn_on, static, code * 1e-6, (0.0, 10e-12), (0.0, 1e-16))


@pytest.mark.parametrize("n16, n8", [((70e-12, 11e-12), (72e-12, 9e-12)), ((72e-12, 9e-12), (70e-12, 11e-12))])
def test_timing_takes_the_shorter_reset_and_the_slower_turn_on_in_both_orders(n16, n8):
    timing = bench("model").timing_of({16: edges(10, *n16, 0.4e-12), 8: edges(13, *n8, -0.3e-12)}, 33e-12, 37e-12)
    assert (timing.reset, timing.turn_on) == (70e-12, 11e-12)
    assert (timing.static_n16, timing.static_n8, timing.lead, timing.lag) == (0.4e-12, -0.3e-12, 33e-12, 37e-12)


def test_lock_vctrl_of_each_ratio_on_the_tuning_table():
    curve = straight_curve()
    model_bench = bench("model")
    assert model_bench.lock_vctrl(curve, 16) == pytest.approx(0.35, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        model_bench.lock_vctrl(curve, 8)


def test_partial_corner_data_holds_the_timing_once_measured():
    class Rings:
        periods, curves, deltas = {3: 200e-12}, {3: straight_curve()}, {3: 200e6}

    model_bench = bench("model")
    before = model_bench.corner_data("tt", 0.7, (R, C1, C2), (0.35, 0.40), Rings())
    assert "timing" not in before and before["bands"] == {}
    timing = measure_model.Timing(70e-12, 11e-12, 0.4e-12, -0.3e-12, 33e-12, 37e-12)
    after = model_bench.corner_data("tt", 0.7, (R, C1, C2), (0.35, 0.40), Rings(), [3], timing)
    assert after["timing"] == {"reset": 70e-12, "turn_on": 11e-12, "static_n16": 0.4e-12, "static_n8": -0.3e-12,
                               "lead": 33e-12, "lag": 37e-12}
    assert after["bands"][3]["trim_difference"] == 200e6


def test_expected_code_rounds_kcount_as_the_rtl_counts_it():
    # 216.024 MHz at N = 16 is KCOUNT 44.24: the RTL's 464.5 / 44 gives 11, where the unrounded rule gives 10.498
    assert measure_model.expected_code(216.024e6, 16) == 11
    assert top.trim_code(top.TRIAL_CODE, 216.024e6, 16) == 10
    assert measure_model.expected_code(109.787e6, 8) == 10
    with pytest.raises(measure.MeasureError):
        measure_model.expected_code(20e6, 16)

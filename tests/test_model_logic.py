import importlib.util
import json
import math
from pathlib import Path

import pytest

from diglane import analog, measure_model
from diglane.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RATIOS = measure_model.RATIOS
SCALES = measure_model.scales()


def lines(*results):
    return "\n".join(json.dumps({"passed": True, "misses": []} | result) for result in results) + "\n"


# TRIM RULE
def test_rtl_code_rounds_the_numerator_over_kcount():
    assert [measure_model.rtl_code(k) for k in (44, 45, 46, 60, 72)] == [11, 10, 10, 8, 6]
    for kcount in range(15, 300):
        assert measure_model.rtl_code(kcount) == math.floor(464.5 / kcount + 0.5)


@pytest.mark.parametrize("kcount", [7, 0, -44, 44.0, None])
def test_rtl_code_refuses_a_kcount_that_fails_the_trim(kcount):
    with pytest.raises(MeasureError):
        measure_model.rtl_code(kcount)


def test_code_spread_two_counts_either_way():
    assert measure_model.code_spread(44, 11) == [10, 11]
    assert measure_model.code_spread(38, 12) == [12, 13]
    assert measure_model.code_spread(52, 9) == [9]
    # one count either way would give [12] alone
    assert measure_model.code_spread(39, 12) == [11, 12, 13]


def test_code_spread_refuses_another_code_or_one_out_of_range():
    with pytest.raises(MeasureError):
        measure_model.code_spread(44, 10)
    with pytest.raises(MeasureError):
        measure_model.code_spread(15, 31)


# RESULT LINES
def search_lines(bands):
    return lines(*({"case": f"search_{ratio}", "ratio": ratio, "band": band} for ratio, band in bands.items()))


BANDS = {ratio: 20 - ratio for ratio in RATIOS}


def test_searched_bands_read_for_every_ratio():
    assert measure_model.searched_bands(measure_model.read_results(search_lines(BANDS))) == BANDS


@pytest.mark.parametrize("garble", ["missing", "failed", "no_band", "band_32", "text_band", "bool_band"])
def test_searched_bands_missing_or_garbled_fail(garble):
    results = measure_model.read_results(search_lines(BANDS))
    entry = results["search_12"]
    if garble == "missing":
        del results["search_12"]
    elif garble == "failed":
        entry |= {"passed": False, "misses": ["cal_fail at the end of the band search"]}
    elif garble == "no_band":
        del entry["band"]
    elif garble == "band_32":
        entry["band"] = 32
    elif garble == "text_band":
        entry["band"] = "8"
    else:
        entry["band"] = True
    with pytest.raises(MeasureError):
        measure_model.searched_bands(results)


@pytest.mark.parametrize("text", ['{"case": "search_8", "band": 3', "band = 3", '{"band": 3}', "[1, 2]"])
def test_unreadable_result_line_fails(text):
    with pytest.raises(MeasureError):
        measure_model.read_results(search_lines(BANDS) + text + "\n")


def trim_lines(kcounts, bands=BANDS):
    return lines(*({"case": f"trim_{ratio}_{round(scale, 4)}", "ratio": ratio, "band": bands[ratio],
                    "kcount": kcounts[ratio] + offset, "icp": measure_model.rtl_code(kcounts[ratio] + offset)}
                   for ratio in RATIOS for scale, offset in zip(SCALES, (-7, 0, 7))))


def test_trimmed_codes_at_each_scale():
    kcounts = {ratio: 40 + ratio for ratio in RATIOS}
    codes = measure_model.trimmed_codes(measure_model.read_results(trim_lines(kcounts)), BANDS)
    assert codes[16] == {SCALES[0]: (49, 9), SCALES[1]: (56, 8), SCALES[2]: (63, 7)}
    assert codes[8][SCALES[1]] == (48, 10)


def test_trimmed_codes_in_another_band_or_missing_fail():
    kcounts = {ratio: 45 for ratio in RATIOS}
    results = measure_model.read_results(trim_lines(kcounts, {ratio: 3 for ratio in RATIOS}))
    with pytest.raises(MeasureError):
        measure_model.trimmed_codes(results, BANDS)
    results = measure_model.read_results(trim_lines(kcounts))
    del results[f"trim_9_{round(SCALES[2], 4)}"]
    with pytest.raises(MeasureError):
        measure_model.trimmed_codes(results, BANDS)


# LOCK FIGURES
def lock_lines(times, errors, bands=BANDS):
    return lines(*({"case": f"lock_{ratio}", "ratio": ratio, "band": bands[ratio], "icp": 10,
                    "lock_time_us": times[ratio], "freq_error_ppm": errors[ratio]} for ratio in RATIOS))


def test_worst_lock_in_both_orders():
    times = {ratio: 15.59 for ratio in RATIOS}
    errors = {ratio: 0.001 for ratio in RATIOS}
    times[9], errors[15] = 16.46, 0.3
    for order in (1, -1):
        locks = measure_model.lock_results(measure_model.read_results(lock_lines(times, errors)), BANDS)
        locks = dict(list(locks.items())[::order])
        assert measure_model.worst_lock(locks) == ((9, 16.46), (15, 0.3))
    times[16], errors[8] = 19.9, 2.5
    locks = measure_model.lock_results(measure_model.read_results(lock_lines(times, errors)), BANDS)
    assert measure_model.worst_lock(locks) == ((16, 19.9), (8, 2.5))


@pytest.mark.parametrize("garble", ["no_lock", "nan", "negative", "band", "missing"])
def test_lock_figures_missing_or_garbled_fail(garble):
    times = {ratio: 15.59 for ratio in RATIOS}
    errors = {ratio: 0.001 for ratio in RATIOS}
    results = measure_model.read_results(lock_lines(times, errors))
    entry = results["lock_13"]
    if garble == "no_lock":
        for name in ("lock_time_us", "freq_error_ppm"):
            del entry[name]
        entry |= {"passed": False, "misses": ["no lock within 25 us"]}
    elif garble == "nan":
        entry["freq_error_ppm"] = float("nan")
    elif garble == "negative":
        entry["lock_time_us"] = -1.0
    elif garble == "band":
        entry["band"] = BANDS[13] + 1
    else:
        del results["lock_13"]
    with pytest.raises(MeasureError):
        measure_model.lock_results(results, BANDS)
    with pytest.raises(MeasureError):
        measure_model.worst_lock({})


# PARTIAL CORNER
def partial(mid):
    return {"corner": "tt", "vdd": 0.7, "filter": {"r": 10e3, "c1": 13e-12, "c2": 0.9e-12},
            "trim_levels": {"idle": 0.35, "high": 0.40, "code": 4}, "mid": {str(b): f for b, f in mid.items()},
            "timing": {"reset": 60e-12, "turn_on": 7e-12, "static_n16": 0.0, "static_n8": 0.0,
                       "lead": 40e-12, "lag": 40e-12}}


def bank(band):
    """About the tt bank at mid vctrl: 152.3 ps in band 0, 16.88 ps longer a code."""
    return 1 / (152.3e-12 + 16.88e-12 * band)


def test_partial_corner_runs_each_band_at_its_mid_count():
    corner = analog.Corner(partial({band: bank(band) for band in range(32)}), partial=True)
    for band in (0, 3, 31):
        assert corner.ring(band).rate(0.35) == pytest.approx(bank(band), rel=1e-12)
        assert corner.ring(band).rate(0.40) > bank(band)
    assert corner.icp(11, 0.35) == pytest.approx(11e-6)
    with pytest.raises(analog.ModelError):
        analog.Corner(partial({band: bank(band) for band in range(32)}))
    with pytest.raises(analog.ModelError):
        analog.Corner(partial({}), partial=True)


def test_icp_scale_moves_the_trims_rise():
    corner = analog.Corner(partial({band: bank(band) for band in range(32)}), partial=True)
    rises = []
    for scale in (1.0, 1.15):
        loop = analog.Analog(corner, analog.Hooks(icp_scale=scale))
        loop.apply(analog.Controls(en=1, band=3, icp=4, force=1, trim=1))
        loop.advance(2 * analog.BIAS_READY)
        rises.append(loop.v2 - loop.v1)
    assert rises[0] == pytest.approx(0.05, rel=1e-9) and rises[1] == pytest.approx(0.0575, rel=1e-9)


# SEARCH IN THE RTL
def nearest(target):
    distances = {band: abs(bank(band) - target) for band in range(32)}
    return min(distances, key=distances.get)


def test_search_only_run_reads_the_band_the_rtl_keeps(tmp_path):
    spec = importlib.util.spec_from_file_location("logic_runner_search", ROOT / "benches" / "logic" / "run.py")
    runner = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(runner)
    cases = tmp_path / "cases"
    cases.mkdir()
    expected = {8: nearest(8 * analog.REFERENCE_HZ), 16: nearest(16 * analog.REFERENCE_HZ)}
    assert expected == {8: 15, 16: 3}

    def search(mid, name):
        (cases / "model_tt.json").write_text(json.dumps(partial(mid)))
        runner.simulate(tmp_path, tmp_path / f"{name}.jsonl", r"\.model_search/ratio=(8|16)\b",
                        {"MODEL_CASES": str(cases), "MODEL_CORNER": "tt"}, build=name == "bank", log_name=f"{name}.log")
        return measure_model.read_results((tmp_path / f"{name}.jsonl").read_text())

    found = search({band: bank(band) for band in range(32)}, "bank")
    assert {ratio: found[f"search_{ratio}"]["band"] for ratio in expected} == expected
    # A bank 40% slow leaves N = 16 with no band within 32 counts of 256, so the search must end in cal_fail
    slow = search({band: 0.6 * bank(band) for band in range(32)}, "slow")
    assert not slow["search_16"]["passed"] and "band" not in slow["search_16"]
    with pytest.raises(MeasureError):
        measure_model.searched_bands(slow)


# LOCK RUN'S CODE AGAINST THE TRIM RUN'S
def test_lock_code_a_count_away_is_judged_and_reported():
    # KCOUNT 44 gives 11 and 46 gives 10, so the codes judged about 44 are 10 and 11
    locks = {11: (15.6, 0.0, 3, 10), 12: (15.6, 0.0, 3, 11)}
    trims = {11: {1.0: (44, 11)}, 12: {1.0: (44, 11)}}
    assert measure_model.check_lock_codes(locks, trims) == {11: (10, 11)}


def test_lock_code_outside_the_judged_codes_fails():
    locks = {11: (15.6, 0.0, 3, 13)}
    trims = {11: {1.0: (44, 11)}}
    with pytest.raises(MeasureError):
        measure_model.check_lock_codes(locks, trims)

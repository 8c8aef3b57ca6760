"""The control logic's levels in each state, read from the RTL in Icarus, and the reader's refusals."""

import pytest

from diglane import rtl

LINE = "levels state={state} en=1 band={band} icp={icp} ratio=16 cp_en={cp_en} force={force} fsel=1 trim={trim} lock=0 cycle={cycle}"
NAMES = {state: name for name, state in rtl.STATES.items()}

# Levels of each state as the RTL drives them, for the reader's own tests
LEVELS = {"bias": dict(icp=15, force=0), "force": {}, "search": dict(band=16), "neighbour": dict(band=16),
          "trim_low": dict(band=16), "trim_high": dict(band=16, trim=1), "close": dict(band=16, icp=11, cp_en=1, force=0),
          "lock_wait": dict(band=16, icp=11, cp_en=1, force=0), "locked": dict(band=16, icp=11, cp_en=1, force=0),
          "cal_fail": dict(band=1, force=0), "manual": dict(band=9, icp=7, cp_en=1, force=0)}


def level_line(state, cycle, lock=0, **changes):
    values = dict(en=1, band=0, icp=4, ratio=16, cp_en=0, force=1, fsel=1, trim=0) | LEVELS[state] | changes
    fields = " ".join(f"{name}={values[name]}" for name in ("en", "band", "icp", "ratio", "cp_en", "force", "fsel", "trim"))
    return f"levels state={NAMES[state]} {fields} lock={lock} cycle={cycle}"


def case_lines(name, path=None, lock=None, first_cycle=0):
    path = path or rtl.CASES[name][0]
    lock = rtl.CASES[name][1] if lock is None else lock
    lines = [f"case name={name} cycle={first_cycle}"]
    for index, state in enumerate(path):
        last = index == len(path) - 1
        lines.append(level_line(state, first_cycle + 10 * index + 1, lock if last else int(state in ("locked", "manual"))))
    return lines + [f"case_end name={name} cycle={first_cycle + 10 * len(path) + 5}"]


def run_text(**cases):
    """levels_tb's output with every case as the RTL runs it; a case given as a list of lines replaces its own."""
    lines = []
    for index, name in enumerate(rtl.CASES):
        lines += cases.get(name) or case_lines(name, first_cycle=1000 * index)
    return "\n".join(lines + ["levels_done cycle=9000"])


# THE RTL ITSELF
@pytest.fixture(scope="module")
def rtl_text(tmp_path_factory):
    return rtl.simulate(tmp_path_factory.mktemp("levels"))


def test_rtl_runs_every_case_through_its_states(rtl_text):
    cases = rtl.parse_cases(rtl_text)
    assert list(cases) == list(rtl.CASES)
    levels = rtl.parse(rtl_text)
    assert list(levels) == list(rtl.STATES.values())


def test_rtl_holds_the_loop_open_while_c1_is_forced(rtl_text):
    levels = rtl.parse(rtl_text)
    for state in ("force", "search", "neighbour", "trim_low", "trim_high"):
        assert levels[state].force == 1 and levels[state].cp_en == 0 and levels[state].en == 1, state
    for state in ("close", "lock_wait", "locked", "manual"):
        assert levels[state].force == 0 and levels[state].cp_en == 1 and levels[state].trim == 0, state
    assert levels["bias"].force == 0 and levels["bias"].cp_en == 0 and levels["bias"].en == 1


def test_rtl_leaves_the_filter_undriven_in_cal_fail(rtl_text):
    failed = rtl.parse(rtl_text)["cal_fail"]
    assert (failed.en, failed.force, failed.cp_en, failed.trim, failed.icp) == (1, 0, 0, 0, 4)


def test_rtl_applies_band_and_icp_in_manual(rtl_text):
    manual = rtl.parse(rtl_text)["manual"]
    assert (manual.band, manual.icp) == (9, 7)


def test_rtl_holds_the_trial_code_from_the_force_step_to_the_trim(rtl_text):
    levels = rtl.parse(rtl_text)
    assert levels["bias"].icp == 15
    for state in ("force", "search", "neighbour", "trim_low"):
        assert (levels[state].trim, levels[state].icp) == (0, 4), state
    assert (levels["trim_high"].trim, levels["trim_high"].icp) == (1, 4)
    assert levels["trim_high"].fsel == 1


def test_rtl_enters_force_after_reset_loss_cal_fail_and_manual(rtl_text):
    before = rtl.entered_from(rtl_text, "force")
    assert set(before) == {"bias", "locked", "cal_fail", "manual"}
    locked = rtl.parse(rtl_text)["locked"]
    assert before["locked"] == locked and before["locked"].cp_en == 1
    assert set(rtl.entered_from(rtl_text, "bias")) == {"search"}


# READER
def test_every_case_as_the_rtl_runs_it_parses():
    text = run_text()
    cases = rtl.parse_cases(text)
    assert [entry.state for entry in cases["loss"]] == list(rtl.CASES["loss"][0])
    levels = rtl.parse(text)
    assert list(levels) == list(rtl.STATES.values())
    assert levels["trim_high"] == rtl.Levels(en=1, icp=4, ratio=16, cp_en=0, force=1, fsel=1, trim=1, band=16)
    assert levels["manual"].icp == 7 and levels["cal_fail"].force == 0


def test_search_steps_its_band_and_keeps_the_first():
    lines = case_lines("lock")
    lines.insert(4, level_line("search", 25, band=8))
    levels = rtl.parse(run_text(lock=lines))
    assert levels["search"].band == 16


def test_band_and_a_calibrated_icp_may_differ_between_entries():
    lines = case_lines("loss", first_cycle=1000)
    lines[-2] = level_line("locked", 1171, lock=1, icp=12, band=15)
    lines[10] = level_line("force", 1091, band=16)
    levels = rtl.parse(run_text(loss=lines))
    assert levels["locked"].icp == 11


def test_levels_that_differ_between_two_entries_fail():
    lines = case_lines("loss", first_cycle=1000)
    lines[10] = level_line("force", 1091, cp_en=1)
    with pytest.raises(rtl.LevelsError, match="force drives other levels"):
        rtl.parse(run_text(loss=lines))
    lines = case_lines("cal_fail", first_cycle=3000)
    lines[-2] = level_line("cal_fail", 3081, icp=5)
    with pytest.raises(rtl.LevelsError, match="cal_fail drives other levels"):
        rtl.parse(run_text(cal_fail=lines))


def test_level_that_changes_inside_a_state_fails():
    lines = case_lines("lock")
    lines.insert(4, level_line("search", 25, cp_en=1))
    with pytest.raises(rtl.LevelsError, match="change inside search"):
        rtl.parse(run_text(lock=lines))


def test_case_that_never_ends_fails():
    with pytest.raises(rtl.LevelsError, match="manual never ends"):
        rtl.parse(run_text(manual=case_lines("manual", first_cycle=4000)[:-1]).replace("\nlevels_done cycle=9000", ""))
    with pytest.raises(rtl.LevelsError, match="lock never ends"):
        rtl.parse(run_text(lock=case_lines("lock")[:-1]))
    with pytest.raises(rtl.LevelsError, match="unmatched case end"):
        rtl.parse(run_text(lock=case_lines("lock")[:-1] + ["case_end name=loss cycle=95"]))


def test_case_that_ends_elsewhere_fails():
    short = [state for state in rtl.CASES["reset"][0][3:]]
    with pytest.raises(rtl.LevelsError, match="case reset went through"):
        rtl.parse(run_text(reset=case_lines("reset", path=short, first_cycle=2000)))
    with pytest.raises(rtl.LevelsError, match="cal_fail ended with lock 1"):
        rtl.parse(run_text(cal_fail=case_lines("cal_fail", lock=1, first_cycle=3000)))
    unlocked = case_lines("lock", lock=0)
    with pytest.raises(rtl.LevelsError, match="lock ended with lock 0"):
        rtl.parse(run_text(lock=unlocked))


def test_missing_state_or_case_fails():
    path = [state for state in rtl.CASES["manual"][0] if state != "manual"]
    with pytest.raises(rtl.LevelsError, match="case manual went through"):
        rtl.parse(run_text(manual=case_lines("manual", path=path, first_cycle=4000)))
    text = run_text()
    start, end = text.index("case name=cal_fail"), text.index("case name=manual")
    with pytest.raises(rtl.LevelsError, match="ran no case cal_fail"):
        rtl.parse(text[:start] + text[end:])


def test_missing_state_fails_even_if_no_case_asks_for_it(monkeypatch):
    cases = dict(rtl.CASES)
    del cases["manual"]
    monkeypatch.setattr(rtl, "CASES", cases)
    with pytest.raises(rtl.LevelsError, match="never entered manual"):
        rtl.parse(run_text())


def test_unknown_or_repeated_case_fails():
    with pytest.raises(rtl.LevelsError, match="unknown or repeated case spare"):
        rtl.parse(run_text().replace("levels_done", "case name=spare cycle=8000\ncase_end name=spare cycle=8001\nlevels_done"))
    with pytest.raises(rtl.LevelsError, match="unknown or repeated case lock"):
        rtl.parse(run_text(loss=case_lines("lock", first_cycle=1000)))


def test_missing_end_or_levels_outside_a_case_fails():
    with pytest.raises(rtl.LevelsError, match="did not reach its end"):
        rtl.parse(run_text().replace("levels_done cycle=9000", ""))
    with pytest.raises(rtl.LevelsError, match="outside a case"):
        rtl.parse(level_line("bias", 0) + "\n" + run_text())


def test_garbled_line_fails():
    text = run_text()
    for old, new in [("cp_en=1 force=0", "cp_en=1 forced=0"), ("STATE_CLOSE", "STATE_SHUT"),
                     ("case name=loss", "case nam=loss"), ("case_end name=reset cycle=", "case_end name=reset cycle=x"),
                     ("levels_done cycle=9000", "levels_done cycle=")]:
        with pytest.raises(rtl.LevelsError, match="unparsed"):
            rtl.parse(text.replace(old, new, 1))
    with pytest.raises(rtl.LevelsError, match="unparsed count"):
        rtl.parse(text.replace("case name=lock cycle=0", "case name=lock cycle=0\ncount_start state=STATE_SEARCH cycle=x"))


# PINS
def test_pins_split_the_codes_into_their_bits():
    pins = rtl.Levels(en=1, icp=4, ratio=16, cp_en=0, force=1, fsel=1, trim=1, band=8).pins(0.7)
    assert [pins[f"icp{bit}"] for bit in range(5)] == [0, 0, 0.7, 0, 0]
    assert (pins["fsel1"], pins["fsel0"]) == (0, 0.7)
    assert (pins["en"], pins["cp_en"], pins["force"], pins["trim"]) == (0.7, 0, 0.7, 0.7)
    assert rtl.Levels(en=0, icp=17, ratio=8, cp_en=1, force=0, fsel=2, trim=0, band=0).pins()["icp4"] == "{vdd}"


def test_step_sources_step_only_the_pins_that_change():
    low = rtl.Levels(en=1, icp=15, ratio=16, cp_en=0, force=1, fsel=1, trim=0, band=8)
    high = rtl.Levels(en=1, icp=4, ratio=16, cp_en=0, force=1, fsel=1, trim=1, band=8)
    lines = rtl.step_sources(low, high, 300e-9, ["icp0", "icp2", "trim", "en"], high=0.7)
    assert lines == ["vicp0 icp0 0 pwl(0 0.7 3e-07 0.7 3.0003e-07 0)", "vicp2 icp2 0 0.7",
                     "vtrim trim 0 pwl(0 0 3e-07 0 3.0003e-07 0.7)", "ven en 0 0.7"]
    assert len(rtl.step_sources(low, high, 20e-9)) == len(low.pins())


# FIRST COUNT AFTER FORCE
def test_rtl_starts_its_first_count_256_ns_after_force():
    assert rtl.force_to_count() == pytest.approx(80 * 3.2e-9)


def test_first_count_delay_counts_from_the_force_edge():
    text = "\n".join([LINE.format(state="STATE_BIAS", band=0, icp=15, cp_en=0, force=0, trim=0, cycle=5),
                      "count_start state=STATE_BIAS cycle=6",
                      LINE.format(state="STATE_FORCE", band=0, icp=4, cp_en=0, force=1, trim=0, cycle=262),
                      LINE.format(state="STATE_SEARCH", band=16, icp=4, cp_en=0, force=1, trim=0, cycle=326),
                      "count_start state=STATE_SEARCH cycle=342", "count_start state=STATE_SEARCH cycle=614"])
    assert rtl.first_count_delay(text) == pytest.approx(80 * 3.2e-9)


def test_first_count_delay_without_a_count_or_force_fails():
    forced = LINE.format(state="STATE_FORCE", band=0, icp=4, cp_en=0, force=1, trim=0, cycle=262)
    with pytest.raises(rtl.LevelsError, match="no count"):
        rtl.first_count_delay(forced)
    with pytest.raises(rtl.LevelsError, match="never raises force"):
        rtl.first_count_delay("count_start state=STATE_SEARCH cycle=342")
    with pytest.raises(rtl.LevelsError, match="unparsed count"):
        rtl.first_count_delay(forced + "\ncount_start state=STATE_SEARCH cycle=x")

"""The control logic's levels in each state, read from the RTL in Icarus, and the reader's refusals."""

import pytest

from diglane import rtl

LINE = "levels state={state} en=1 band={band} icp={icp} ratio=16 cp_en={cp_en} force={force} fsel=1 trim={trim} lock=0 cycle={cycle}"


def lines(*steps, done="levels_done cycle=4700 lock=1"):
    text = [LINE.format(state=state, band=band, icp=icp, cp_en=cp_en, force=force, trim=trim, cycle=index)
            for index, (state, band, icp, cp_en, force, trim) in enumerate(steps)]
    return "\n".join(text + ([done] if done else []))


SEQUENCE = [("STATE_BIAS", 0, 15, 0, 0, 0), ("STATE_FORCE", 0, 15, 0, 1, 0), ("STATE_SEARCH", 16, 15, 0, 1, 0),
            ("STATE_SEARCH", 8, 15, 0, 1, 0), ("STATE_NEIGHBOUR", 9, 15, 0, 1, 0), ("STATE_TRIM_LOW", 8, 15, 0, 1, 0),
            ("STATE_TRIM_HIGH", 8, 4, 0, 1, 1), ("STATE_CLOSE", 8, 11, 1, 0, 0), ("STATE_LOCK_WAIT", 8, 11, 1, 0, 0),
            ("STATE_LOCKED", 8, 11, 1, 0, 0)]


# THE RTL ITSELF
def test_rtl_holds_the_loop_open_while_c1_is_forced(tmp_path):
    levels = rtl.state_levels(tmp_path)
    assert list(levels) == list(rtl.STATES.values())
    for state in ("force", "search", "neighbour", "trim_low", "trim_high"):
        assert levels[state].force == 1 and levels[state].cp_en == 0 and levels[state].en == 1, state
    for state in ("close", "lock_wait", "locked"):
        assert levels[state].force == 0 and levels[state].cp_en == 1 and levels[state].trim == 0, state
    assert levels["bias"].force == 0 and levels["bias"].cp_en == 0 and levels["bias"].en == 1


def test_rtl_holds_the_trial_code_from_the_force_step_to_the_trim(tmp_path):
    levels = rtl.state_levels(tmp_path)
    assert levels["bias"].icp == 15
    for state in ("force", "search", "neighbour", "trim_low"):
        assert (levels[state].trim, levels[state].icp) == (0, 4), state
    assert (levels["trim_high"].trim, levels["trim_high"].icp) == (1, 4)
    assert levels["trim_high"].fsel == 1


# READER
def test_search_steps_its_band_and_keeps_the_first():
    levels = rtl.parse(lines(*SEQUENCE))
    assert levels["search"].band == 16
    assert levels["trim_high"] == rtl.Levels(en=1, icp=4, ratio=16, cp_en=0, force=1, fsel=1, trim=1, band=8)


def test_level_that_changes_inside_a_state_fails():
    steps = list(SEQUENCE)
    steps.insert(4, ("STATE_SEARCH", 8, 15, 1, 1, 0))
    with pytest.raises(rtl.LevelsError, match="change inside search"):
        rtl.parse(lines(*steps))


def test_state_entered_twice_fails():
    with pytest.raises(rtl.LevelsError, match="twice"):
        rtl.parse(lines(*(SEQUENCE + [SEQUENCE[1]])))


def test_state_never_entered_fails():
    with pytest.raises(rtl.LevelsError, match="trim_high"):
        rtl.parse(lines(*[step for step in SEQUENCE if step[0] != "STATE_TRIM_HIGH"]))


def test_missing_end_or_lock_fails():
    with pytest.raises(rtl.LevelsError, match="end"):
        rtl.parse(lines(*SEQUENCE, done=None))
    with pytest.raises(rtl.LevelsError, match="without lock"):
        rtl.parse(lines(*SEQUENCE, done="levels_done cycle=8000 lock=0"))


def test_garbled_line_fails():
    text = lines(*SEQUENCE).replace("cp_en=1 force=0", "cp_en=1 forced=0", 1)
    with pytest.raises(rtl.LevelsError, match="unparsed"):
        rtl.parse(text)
    with pytest.raises(rtl.LevelsError, match="unparsed"):
        rtl.parse(lines(*SEQUENCE).replace("STATE_CLOSE", "STATE_SHUT"))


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

import importlib.util
import re
from pathlib import Path

import pytest

from diglane.finfet import ROOT
from diglane.ngspice import SimulationError

SPEC = importlib.util.spec_from_file_location("pump_bench", Path(__file__).resolve().parent.parent / "benches/pump.py")
pump = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pump)

CODES = (6, 31)


def balanced_values():
    return {(code, point): (1e-3 * index, 0.5 + 0.001 * code + 0.0001 * index)
            for code in CODES for index, point in enumerate(pump.POINTS)}


def table(text, name):
    """(x, value) pairs of the pwl table of B-source name in a deck."""
    found = re.search(rf"^{name} \S+ 0 v = pwl\(v\(x\), ([^)]*)\)$", text, re.M)
    assert found, name
    values = [float(word) for word in found[1].split(",")]
    return list(zip(values[0::2], values[1::2]))


@pytest.fixture
def held_deck_text(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(pump, "CODES", CODES)
    open_vgp = {6: 0.47, 31: 0.46}
    deck = pump.held_dc_deck(tmp_path, "seed1", tmp_path / "netlist.spice", 0.7, balanced_values(), 0.17, open_vgp)
    return deck.read_text(), open_vgp


# HELD CURRENTS FROM ONE SWEEP
def test_one_sweep_covers_both_loops(held_deck_text):
    text, _ = held_deck_text
    assert len(re.findall(r"^(dc|op|tran)\b", text, re.M)) == 1
    assert re.search(rf"^dc vx 0 {2 * len(pump.POINTS) - 1} 1$", text, re.M)


def test_closed_and_open_readings_share_their_vctrl(held_deck_text):
    text, open_vgp = held_deck_text
    vctrl = dict(table(text, "Bc"))
    balanced = balanced_values()
    for code in CODES:
        vgp = dict(table(text, f"Bg{code}"))
        for point in pump.POINTS:
            line = re.search(rf'^echo "held {code} {point} .*$', text, re.M)
            before = text[:line.start()].rsplit("let sum", 1)[1]
            closed = int(re.search(rf"i\(vo{code}\)\[(\d+)\]", before)[1])
            opened = int(re.search(r"let open = dn \+ i\(vo\d+\)\[(\d+)\]", before)[1])
            assert vctrl[closed] == pytest.approx(point) and vctrl[opened] == pytest.approx(point)
            assert vgp[closed] == pytest.approx(balanced[(code, point)][1])
            assert vgp[opened] == pytest.approx(open_vgp[code])


def test_each_code_copy_has_its_own_bits(held_deck_text):
    text, _ = held_deck_text
    for code in CODES + (pump.ICP_CODE,):
        prefix = "i" if code == pump.ICP_CODE else f"c{code}b"
        for bit in range(5):
            level = float(re.search(rf"^V\S* {prefix}{bit} 0 (\S+)$", text, re.M)[1])
            assert level == (0.7 if code >> bit & 1 else 0)


def test_icp_copy_sits_at_start(held_deck_text):
    text, _ = held_deck_text
    assert re.search(rf"^Vstart start 0 {pump.START}$", text, re.M)
    assert re.search(r"^Xicp vss high high vss mi start high ", text, re.M)


# MISMATCH OF THE HELD COPIES
def definitions(text):
    """{definition name: {device: offset or None}}."""
    found, current = {}, None
    for line in text.split("\n"):
        if line.lower().startswith(".subckt "):
            current = found.setdefault(line.split()[1], {})
        elif line.lower().startswith(".ends"):
            current = None
        elif current is not None and re.match(r"^N\S*\s+(\S+\s+){4}[np]mos_", line):
            offset = re.search(r"delvtrand=(\S+)", line)
            current[line.split()[0]] = float(offset[1]) if offset else None
    return found


def cell_of(text, instance):
    found = re.search(rf"^{instance} .* (\S+)$", text, re.M)
    assert found, instance
    return found[1]


@pytest.fixture
def decks(tmp_path, monkeypatch):
    """Deck texts of the balance, held and pulsed runs for seeds 3 and 4 and for the mismatch-free pump."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(pump, "CODES", CODES)
    netlist = tmp_path / "netlist_nominal.spice"
    netlist.write_text("\n".join((ROOT / f"build/netlist/{cell}.spice").read_text()
                                 for cell in ("bias_cgm", "cp_amp", "cp_core")))
    open_vgp = {6: 0.47, 31: 0.46, pump.ICP_CODE: 0.45}
    held = (balanced_values(), 0.17, open_vgp)
    texts = {}
    for seed in (3, 4, None):
        tag = f"seed{seed}"
        texts[seed] = {"balance": pump.balance_deck(tmp_path, tag, netlist, 0.7, seed)[0].read_text(),
                       "held_dc": pump.held_dc_deck(tmp_path, tag, netlist, 0.7, *held, seed).read_text(),
                       "held": pump.held_deck(tmp_path, tag, netlist, 0.7, *held, seed=seed)[0].read_text(),
                       "pulsed": pump.pulsed_deck(tmp_path, tag, netlist, 0.7, seed)[0].read_text()}
    return texts


def test_held_copies_carry_the_balanced_pumps_offsets(decks):
    balance = decks[3]["balance"]
    core = re.search(r"^Xcore .* (\S+)$", balance, re.M)[1]
    assert cell_of(balance, "Xp") == "charge_pump_probe__xp" and core == "cp_core__xp_xcore"
    offsets = definitions(balance)[core]
    assert len(offsets) > 10 and None not in offsets.values() and len(set(offsets.values())) == len(offsets)
    for name, copies in (("held_dc", [f"X{code}" for code in CODES] + ["Xicp"]), ("held", ["Xup", "Xdn", "Xopen"])):
        text = decks[3][name]
        assert all(cell_of(text, copy) == core for copy in copies)
        assert definitions(text)[core] == offsets
    assert definitions(decks[3]["pulsed"])[core] == offsets


def test_held_copies_follow_the_seed(decks):
    third, fourth = definitions(decks[3]["held_dc"]), definitions(decks[4]["held_dc"])
    core = "cp_core__xp_xcore"
    assert all(third[core][name] != fourth[core][name] for name in third[core])
    assert definitions(decks[4]["balance"])[core] == fourth[core]


def test_every_finfet_of_a_seeded_deck_draws_and_a_mismatch_free_deck_has_none(decks):
    finfet = r"^N\S*\s+(\S+\s+){4}[np]mos_"
    for name, text in decks[3].items():
        assert "netlist_nominal.spice" not in text, name
        assert len(re.findall(finfet + ".*delvtrand=", text, re.M)) == len(re.findall(finfet, text, re.M)) > 50, name
    for name, text in decks[None].items():
        assert "delvtrand" not in text and "netlist_nominal.spice" in text, name
    balance = definitions(decks[3]["balance"])
    assert None not in balance["cp_amp__xp_xamp"].values() and None not in balance["bias_cgm__xb"].values()


# HELD-CURRENT LOGS
def held_log(drop=None, garble=None):
    lines = []
    for code in CODES:
        for point in pump.POINTS:
            lines.append(f"held {code} {point} 5.5e-06 5.49e-06 6.1e-06")
    lines.append(f"icp {pump.ICP_CODE} {pump.START} 1.47e-05")
    if drop is not None:
        del lines[drop]
    if garble is not None:
        lines[garble] = lines[garble].replace("5.49e-06", "5.49e-0x")
    return "\n".join(lines) + "\n"


def test_a_full_log_parses(monkeypatch):
    monkeypatch.setattr(pump, "CODES", CODES)
    held, icp = pump.parse_held(held_log(), transient=False)
    assert held[(31, 0.425)] == pytest.approx((5.5e-6, 5.49e-6, 6.1e-6))
    assert icp == pytest.approx(1.47e-5)


@pytest.mark.parametrize("drop", [0, 7, 10])
def test_a_missing_point_or_icp_fails(monkeypatch, drop):
    monkeypatch.setattr(pump, "CODES", CODES)
    with pytest.raises(SimulationError):
        pump.parse_held(held_log(drop=drop), transient=False)


def test_a_garbled_current_fails(monkeypatch):
    monkeypatch.setattr(pump, "CODES", CODES)
    with pytest.raises(ValueError):
        pump.parse_held(held_log(garble=3), transient=False)


def test_held_transient_needs_open_loop_vgp_only_for_the_codes_it_reads(tmp_path, monkeypatch):
    # the bench's open-loop table holds the measured codes alone, not ICP_CODE
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(pump, "CODES", CODES)
    deck, _ = pump.held_deck(tmp_path, "seed1", tmp_path / "netlist.spice", 0.7, balanced_values(), 0.17,
                             {6: 0.47, 31: 0.46})
    assert re.findall(r"^alter vopen dc=(\S+)$", deck.read_text(), re.M) == ["0.470000", "0.460000", "0.470000"]


# BALANCE LOGS
def balance_log(short=None, garble=None, drop=None):
    lines = []
    for code in CODES:
        lines += ["tstop_reached = 2.2e-06", f"bias {code} 0.203"]
        for index, point in enumerate(pump.POINTS):
            lines.append(f"balanced {code} {point} 0.00025 0.4580 {0.4580 - 1e-5 * (index + 1) * (1 if code == 6 else -1):.6f}")
    if short is not None:
        lines[short] = lines[short].rsplit(" ", 1)[0]
    if garble is not None:
        lines[garble] = lines[garble].replace("0.4580 ", "0.45x0 ", 1)
    if drop is not None:
        del lines[drop]
    return "\n".join(lines) + "\n"


def test_a_balance_log_gives_vgps_move_before_each_reading(monkeypatch):
    monkeypatch.setattr(pump, "CODES", CODES)
    balanced, bias = pump.parse_balance(balance_log())
    assert bias == pytest.approx(0.203)
    assert balanced[(6, 0.2)] == pytest.approx((0.00025, 0.458, 1e-5))
    # a fall counts as much as a rise, and the largest is at the last point of each code
    assert balanced[(31, 0.5)][2] == pytest.approx(-5e-5)
    assert max(abs(drift) for _, _, drift in balanced.values()) == pytest.approx(5e-5)


@pytest.mark.parametrize("short", [2, 9])
def test_a_balance_line_without_its_earlier_vgp_fails(monkeypatch, short):
    monkeypatch.setattr(pump, "CODES", CODES)
    with pytest.raises(SimulationError):
        pump.parse_balance(balance_log(short=short))


def test_a_garbled_or_missing_balance_line_fails(monkeypatch):
    monkeypatch.setattr(pump, "CODES", CODES)
    with pytest.raises(ValueError):
        pump.parse_balance(balance_log(garble=3))
    with pytest.raises(SimulationError):
        pump.parse_balance(balance_log(drop=4))


def test_the_second_balance_deck_differs_in_its_largest_step_alone(tmp_path, decks):
    text = decks[None]["balance"]
    netlist = tmp_path / "netlist_nominal.spice"
    fine = pump.balance_deck(tmp_path, "fine", netlist, 0.7, None, step=pump.MAX_STEP_FINE)[0].read_text()
    steps = re.findall(r"^tran 0.1n \S+ 0 (\S+) uic$", text, re.M)
    fine_steps = re.findall(r"^tran 0.1n \S+ 0 (\S+) uic$", fine, re.M)
    assert steps and set(steps) == {"1e-08"} and fine_steps == ["1e-09"] * len(steps)
    changed = [(a, b) for a, b in zip(text.splitlines(), fine.splitlines()) if a != b]
    assert all(a.startswith(("tran ", "* pump balance")) for a, _ in changed)


def test_the_balance_deck_reads_vgp_a_window_before_each_reading(decks):
    text = decks[None]["balance"]
    for index in range(len(pump.POINTS)):
        at = float(re.search(rf"^meas tran vgp{index} find v\(vgp\) at=(\S+)$", text, re.M)[1])
        before = float(re.search(rf"^meas tran before{index} find v\(vgp\) at=(\S+)$", text, re.M)[1])
        assert at - before == pytest.approx(pump.DRIFT_WINDOW)
    first = float(re.search(r"^meas tran vgp0 find v\(vgp\) at=(\S+)$", text, re.M)[1])
    assert first == pytest.approx(pump.SETTLE_FIRST)

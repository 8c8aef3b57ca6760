import pytest

from diglane import ring

SPINE_BUF = """* spine_buf
.subckt spine_buf in out div vdd vss
N1 tap in vss vss nmos_slvt l=20n nfin=6 m=1
N2 tap in vdd vdd pmos_rvt l=20n nfin=2 m=1
N3 s1 tap vss vss nmos_rvt l=20n nfin=5 m=1
N4 s1 tap vdd vdd pmos_rvt l=20n nfin=5 m=1
N5 s2 s1 vss vss nmos_rvt l=20n nfin=12 m=1
N6 s2 s1 vdd vdd pmos_rvt l=20n nfin=12 m=1
N7 out s2 vss vss nmos_rvt l=20n nfin=36 m=1
N8 out s2 vdd vdd pmos_rvt l=20n nfin=36 m=1
N9 div tap vss vss nmos_rvt l=20n nfin=2 m=1
N10 div tap vdd vdd pmos_rvt l=20n nfin=2 m=1
* wire load
Cw0 tap vss {0.15f*wirefac}
Cw1 in vss {0.15f*wirefac}
Cw2 s1 vss {0.15f*wirefac}
Cw3 s2 vss {0.15f*wirefac}
Cw4 out vss {0.15f*wirefac}
Cw5 div vss {0.15f*wirefac}
.ends
"""


def names(text):
    return [line.split()[0] for line in text.split("\n") if line[:1] in ("N", "C")]


def test_tap_alone_keeps_the_devices_on_the_ring_node():
    text, ports = ring.tap_cell(SPINE_BUF)
    assert ports == ["in", "vdd", "vss"]
    assert names(text) == ["N1", "N2", "Cw0", "Cw1"]
    assert text.startswith(".subckt spine_tap in vdd vss\n")


def test_tap_with_its_load_keeps_what_the_tap_drives():
    text, ports = ring.tap_cell(SPINE_BUF, ("in", "tap"))
    assert ports == ["in", "div", "vdd", "vss"]
    assert names(text) == ["N1", "N2", "N3", "N4", "N9", "N10", "Cw0", "Cw1", "Cw2", "Cw5"]


def test_tap_needs_a_spine_buf_gated_by_its_input():
    with pytest.raises(ValueError):
        ring.tap_cell(SPINE_BUF.replace("spine_buf", "other"))
    with pytest.raises(ValueError):
        ring.tap_cell(SPINE_BUF.replace(" in vss vss", " x vss vss").replace(" in vdd vdd", " x vdd vdd"))
    with pytest.raises(ValueError):
        ring.tap_cell(SPINE_BUF.replace(".ends", ""))


def test_timing_scales_with_the_period():
    fast, slow = ring.timing_for_period(150e-12), ring.timing_for_period(1.2e-9)
    assert slow.dwell / fast.dwell == pytest.approx(8, rel=0.02)
    assert fast.step == pytest.approx(2.5e-12) and slow.step == pytest.approx(5e-12)
    # the window after the settle holds 1.5 periods even when the period is 10% longer than given
    assert fast.dwell - fast.settle >= 1.5 * 1.1 * 150e-12


def test_timing_refuses_an_unlikely_period():
    with pytest.raises(ValueError):
        ring.timing_for_period(0.0)
    with pytest.raises(ValueError):
        ring.timing_for_period(float("nan"))
    with pytest.raises(ValueError):
        ring.timing_for_period(1e-6)


def test_windows_follow_the_levels():
    timing = ring.Timing(start=1e-9, settle=0.2e-9, dwell=0.5e-9, step=2.5e-12)
    assert ring.windows(timing, 3) == [pytest.approx((1.2e-9, 1.5e-9)), pytest.approx((1.7e-9, 2.0e-9)),
                                       pytest.approx((2.2e-9, 2.5e-9))]


def test_deck_refuses_an_unknown_tap_load():
    with pytest.raises(ValueError):
        ring.deck_text("h", "n", 0, [0.2, 0.5], 0.7, taps="lanes")


def test_default_timing_covers_the_slowest_corner():
    # band 0 and band 31 at ss and 0.2 V: 220 ps and 1.22 ns
    for band, period in ((0, 220e-12), (31, 1.217e-9)):
        timing = ring.default_timing(band)
        assert timing.dwell - timing.settle >= 1.5 * 1.2 * period  # a quarter over, so a fifth to spare
        # the ring settles about a period after the en edge, before the first window opens
        assert timing.start + timing.settle >= period

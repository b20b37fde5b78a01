"""lfp.area on netlists written for the test: device area, children, MIM arrays, bad sizes."""
import pytest

from lfp import area

TINY = """
.subckt leaf a b w=2
x1 a b a a sky130_fd_pr__nfet_01v8 w={w} l=0.5 m=3 mult=3
xr a b a sky130_fd_pr__res_high_po_0p35 l=10
.ends leaf
.subckt top a b
xa a b leaf w=4
xb a b leaf
xc a b sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=2
.ends top
"""


def test_device_area_known_answer():
    lib = area.subckts(TINY)
    dev, mim = area.device_area("leaf", lib)
    assert dev == pytest.approx(2 * 0.5 * 3 + 0.35 * 10)
    assert mim == 0
    dev, mim = area.device_area("top", lib)
    # the child with w=4 and with its default w=2
    assert dev == pytest.approx((4 * 0.5 * 3 + 3.5) + (2 * 0.5 * 3 + 3.5))
    assert mim == pytest.approx(2 * (6 + 0.84) ** 2 * 1.1)


def test_bad_netlists_fail():
    with pytest.raises(area.AreaError, match="no subcircuit"):
        area.device_area("missing", area.subckts(TINY))
    bad = ".subckt b a\nx1 a a a a sky130_fd_pr__nfet_01v8 l=1\n.ends b\n"
    with pytest.raises(area.AreaError, match="no size"):
        area.device_area("b", area.subckts(bad))
    unknown = ".subckt u a\nx1 a a nothing_here\n.ends u\n"
    with pytest.raises(area.AreaError, match="not here"):
        area.device_area("u", area.subckts(unknown))
    garbled = ".subckt g a\nx1 a a a a sky130_fd_pr__nfet_01v8 w=abc l=1\n.ends g\n"
    with pytest.raises(area.AreaError, match="cannot read"):
        area.device_area("g", area.subckts(garbled))


def test_the_channel_adds_up():
    rows, density = area.table()
    assert 0.05 < density < 0.5
    names = [r[0] for r in rows]
    assert names[0] == "lfp_core (drawn)" and any("lfp_ctrl" in n for n in names)


ISO = """
.subckt blk vdd vss a b m
x1 a g b m sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
x2 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=1
x3 a g b vdd sky130_fd_pr__pfet_01v8 w=3 l=1
.ends blk
"""


def test_isolated_nmos_counts_only_nfets_off_vss():
    # x1 alone: 2 x 1 x 4 = 8 um^2; x2 sits on vss, x3 is a pfet
    assert area.isolated_nmos_area("blk", area.subckts(ISO)) == pytest.approx(8.0)
    assert area.isolated_nmos_area("blk", area.subckts(ISO), vss="m") == pytest.approx(5.0)


def test_dnw_allowance_known_answer():
    # 16 um^2 at density 0.25: a 8 um side; a 1 um border adds 10^2 - 8^2 = 36 um^2
    assert area.dnw_allowance(16.0, 0.25, border=1.0) == pytest.approx(36.0)
    assert area.dnw_allowance(0.0, 0.25) == 0.0
    with pytest.raises(area.AreaError, match="density"):
        area.dnw_allowance(16.0, 0.0)


def test_isolated_nmos_refuses_a_short_instance():
    bad = ".subckt s a b\nx1 a b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends s\n"
    with pytest.raises(area.AreaError, match="fewer than four"):
        area.isolated_nmos_area("s", area.subckts(bad))

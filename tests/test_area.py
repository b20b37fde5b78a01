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

"""layout/merge_fingers.py on a small extraction written for the test (tests/cases/fingers.spice)."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def merged():
    out, fingers, instances = mf.merge(CASE.read_text().splitlines(True))
    devs = {ln.split()[0]: ln.split() for ln in out if ln.startswith("X")}
    return out, fingers, instances, devs


def params(tokens):
    return {t.split("=")[0]: mf.number(t.split("=")[1]) for t in tokens if "=" in t}


def test_parallel_fingers_in_either_orientation_become_one():
    out, fingers, instances, devs = merged()
    assert (fingers, instances) == (7, 4)
    x0 = devs["X0"]
    p = params(x0)
    assert p["m"] == 3 and p["mult"] == 3
    # net d1 holds 0.29 + 0.145 + 0.145 um^2 of junction over three fingers, net s the same
    nets = x0[1], x0[3]
    assert set(nets) == {"d1", "s"}
    area = {x0[1]: p["ad"], x0[3]: p["as"]}
    assert area["d1"] == pytest.approx((0.29 + 0.145 + 0.145) / 3, rel=1e-5)
    assert area["s"] == pytest.approx((0.145 + 0.145 + 0.29) / 3, rel=1e-5)


def test_other_nets_or_sizes_stay_apart():
    out, fingers, instances, devs = merged()
    assert "m=" not in " ".join(devs["X3"])          # another drain net
    assert "m=" not in " ".join(devs["X4"])          # another width
    assert "X7" in devs and any(ln.startswith("Cw0 d1 d2") for ln in out)


def test_shorted_dummies_keep_their_area():
    out, fingers, instances, devs = merged()
    p = params(devs["X5"])
    assert p["m"] == 2
    # 1.2k um^2 (a suffix) + 0.2 + 0.2 + 0.2 over 2 fingers x 2 sides
    assert p["ad"] == pytest.approx((1200 + 0.2 + 0.2 + 0.2) / 4, rel=1e-5)


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(ValueError, match="ad"):
        mf.merge([".subckt t a b\n", "X0 a b a b sky130_fd_pr__nfet_01v8 w=1 l=4\n", ".ends\n"])
    with pytest.raises(ValueError, match="not a number"):
        mf.merge([".subckt t a b\n", "X0 a b a b sky130_fd_pr__nfet_01v8 ad=x as=1 pd=1 ps=1 w=1 l=4\n",
                  ".ends\n"])
    with pytest.raises(ValueError, match="no MOS"):
        mf.merge([".subckt t a b\n", "R1 a b 1k\n", ".ends\n"])
    with pytest.raises(ValueError, match=".ends"):
        mf.merge([".subckt t a b\n"])
    with pytest.raises(SystemExit):
        mf.main(["merge_fingers.py", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")])

"""lfp.trim as a tester runs it: the command line on capture files (tests/cases/trim/, written by
tests/cases/make_trim_captures.py)."""
import subprocess
import sys
from pathlib import Path

import pytest

from lfp import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"


def cli(*files, extra=()):
    p = subprocess.run([sys.executable, "-m", "lfp.trim", *extra, *map(str, files)], cwd=ROOT,
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


@pytest.mark.parametrize("name, code", [("plus_1mv", 9), ("minus_1p5mv", -13)])
def test_known_offsets_both_signs(name, code):
    rc, out, err = cli(*sorted((CASES / name).glob("*.txt")))
    assert rc == 0, err
    assert f"code = {code}\n" in out


def test_next_code_asked_for():
    # with code 0 alone, the search asks for the code that the design slope points to (1 mV at
    # 0.1 mV/code: 10), and the wait after setting it (13 chop periods: 3.25 ms)
    rc, out, err = cli(CASES / "plus_1mv" / "code_+0.txt")
    assert rc == 3
    assert "next = 10\n" in out and "wait_ms = 3.25\n" in out
    rc, out, err = cli(CASES / "minus_1p5mv" / "code_+0.txt")
    assert rc == 3 and "next = -15\n" in out


def test_garbled_capture_fails():
    rc, out, err = cli(*sorted((CASES / "garbled").glob("*.txt")))
    assert rc == 1
    assert "code_+0.txt:" in err and "expected 3" in err
    assert "code =" not in out


def test_bad_files_fail(tmp_path):
    rc, out, err = cli(tmp_path / "missing.txt")
    assert rc == 1 and "cannot read" in err
    twice = [CASES / "plus_1mv" / "code_+0.txt", CASES / "plus_1mv" / "code_+0.txt"]
    rc, out, err = cli(*twice)
    assert rc == 1 and "two captures of code 0" in err
    nohead = tmp_path / "nohead.txt"
    nohead.write_text("vdiff vcm phi1\n0 0.75 1.8\n")
    with pytest.raises(trim.TrimError, match="code"):
        trim.read_capture(nohead)
    wide = tmp_path / "wide.txt"
    wide.write_text("# code = 40\n# fs = 1e6\nvdiff vcm phi1\n0 0.75 1.8\n")
    with pytest.raises(trim.TrimError, match="outside"):
        trim.read_capture(wide)


def test_write_then_read_is_the_same_capture(tmp_path):
    from tests.cases import synth
    t, v, cm, ref = synth.capture(0.3e-3, fs=200e3)
    cap = trim.Capture(200e3, v, cm, ref)
    trim.write_capture(tmp_path / "c.txt", -7, cap)
    code, back = trim.read_capture(tmp_path / "c.txt")
    assert code == -7 and back.fs == 200e3
    assert trim.signed_ripple(back) == pytest.approx(trim.signed_ripple(cap), rel=1e-6)

"""Generator of tests/cases/trim/: capture files for lfp.trim's command line, written for
hesper-lfp's own tests from tests/cases/synth.py (synthetic channels with known offsets).

    python3 tests/cases/make_trim_captures.py      (from the repository root)

plus_1mv/ and minus_1p5mv/: the captures that the search asks for on a channel whose signed
ripple is 0.113 mV x code - vos, vos = +1.0 mV (trimmed code 9) and -1.5 mV (code -13), with 2 mV
spikes after each edge and 20 uV of noise. garbled/: the +1.0 mV channel's captures with a row
cut short in the capture of code 0.
"""
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from lfp import trim  # noqa: E402
from tests.cases import synth  # noqa: E402

LSB = 0.113e-3
FS = 200e3
OUT = ROOT / "tests" / "cases" / "trim"
NOTE = "written by tests/cases/make_trim_captures.py (synthetic, for tests); do not edit"


def channel(vos):
    def measure(code):
        t, v, cm, ref = synth.capture(LSB * code - vos, fs=FS, spike=2e-3, noise=20e-6,
                                      seed=abs(code) + 7)
        return trim.Capture(FS, v, cm, ref)
    return measure


def write_set(name, vos):
    folder = OUT / name
    folder.mkdir(parents=True)
    measure = channel(vos)
    seen = []
    trim.search(lambda c: seen.append(c) or measure(c), trim.DESIGN_SLOPE)
    for code in seen:
        trim.write_capture(folder / f"code_{code:+d}.txt", code, measure(code), NOTE)
    return seen


def main():
    if OUT.exists():
        shutil.rmtree(OUT)
    print("plus_1mv:", write_set("plus_1mv", 1.0e-3))
    print("minus_1p5mv:", write_set("minus_1p5mv", -1.5e-3))
    shutil.copytree(OUT / "plus_1mv", OUT / "garbled")
    bad = OUT / "garbled" / "code_+0.txt"
    lines = bad.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]      # a row with two numbers
    bad.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

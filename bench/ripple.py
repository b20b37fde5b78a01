"""ripple: output ripple with the input shorted, trimmed at 27 C by the production trim procedure
(lfp.trim), then measured at 0 and 70 C with that code; the figure is the worst peak-to-peak.

A command bench: signoff runs it once for each corner and mismatch sample with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST set; each code and temperature is its own deck (bench/ripple_run.sp), its own
operating point, then the procedure's EN toggle and a 2 ms transient whose last 0.5 ms (two chop
periods, after the restore window) is the capture: three or four codes at 27 C (lfp.trim.search),
then the trimmed code at 0 and 70 C. Exits non-zero when a simulation or the trim
fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lfp import deck, measure, post, trim  # noqa: E402

BENCH = Path(__file__).with_name("ripple_run.sp")
# Signed ripple per code at the output (V/code): the design's, lfp.trim.DESIGN_SLOPE
EXPECTED_SLOPE = trim.DESIGN_SLOPE
# The analog cells that signoff must hand over in $SIGNOFF_NETLIST (its `cell` list in
# signoff/lfp.toml): the drawn core as extracted, and the schematic blocks around it.
NEED = ("lfp_core", "lfp_chop", "lfp_bias", "lfp_pseudor", "lfp_restore")


def capture(folder, code, temp):
    params = {k.lower(): v for k, v in trim.pins(code).items()}
    d = deck.run(deck.build(BENCH, params, temp=temp, need=NEED), folder / f"t{temp}_c{code:+d}", "run")
    run = post.Run(d)
    run.check_op(1, 0, 1)
    c = measure.read_wrdata(d / "capture.txt", ["time", "v(outp)", "v(outn)", "v(phi1)"])
    t = c["time"]
    sel = t >= run.param("tcap")
    fs = 1.0 / float(np.median(np.diff(t)))
    vp, vn = c["v(outp)"][sel], c["v(outn)"][sel]
    return trim.Capture(fs, vp - vn, 0.5 * (vp + vn), c["v(phi1)"][sel])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ripple"))
    try:
        result = trim.search(lambda code: capture(folder, code, 27), EXPECTED_SLOPE)
        pp = {temp: trim.ripple_pp(capture(folder, result.code, temp)) for temp in (0, 70)}
    except (trim.TrimError, deck.DeckError, measure.MeasureError, post.BenchError) as exc:
        print(f"ripple: no figure: {exc}", file=sys.stderr)
        return 1
    print(f"trim_code = {result.code}")
    print(f"trim_slope_uv = {result.slope * 1e6:.6g}")
    print(f"residue_uv = {result.ripple * 1e6:.6g}")
    print(f"ripple_0c_mvpp = {pp[0] * 1e3:.6g}")
    print(f"ripple_70c_mvpp = {pp[70] * 1e3:.6g}")
    print(f"ripple_mvpp = {max(pp.values()) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

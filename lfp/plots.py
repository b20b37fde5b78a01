"""Plots of hesper-lfp from simulated runs (small PNGs for the README and the datasheet).

python3 -m lfp.plots demo RUN_FOLDER OUT.png    the channel's output against its input (bench channel)
python3 -m lfp.plots datasheet [SIGNOFF_OUT] [DOC]
    the datasheet's curves from a sign-off run's folder (default build/signoff/lfp): the model
    with the parameters of bench model's run at tt sample 1 (its model_params.json), against the
    transistors' figures of the same sign-off run; PNGs into DOC (default doc/)
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import json  # noqa: E402
import re  # noqa: E402

from lfp import measure as m  # noqa: E402
from lfp import model  # noqa: E402
from lfp.post import deck_params  # noqa: E402


def demo(folder, out, note=""):
    """Two panels: the whole run with the output averaged over each chop period (what a
    following filter sees) against the input x 100, and a zoom on two chop periods."""
    d = m.read_wrdata(Path(folder) / "tran.txt", ["time", "v(outp)", "v(outn)", "v(sp)", "v(sn)"])
    t = d["time"]
    vo = d["v(outp)"] - d["v(outn)"]
    vi = d["v(sp)"] - d["v(sn)"]
    tc = 250e-6
    starts, avg = m.period_means(t, vo, t[0], tc)   # ngspice writes no point at t = 0 after uic
    tm = starts + 0.5 * tc
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100)
    a1.plot(t * 1e3, vi * 1e5, lw=1.0, color="tab:orange", label="input x 100")
    a1.plot(tm * 1e3, np.array(avg) * 1e3, ".", ms=3, color="tab:blue",
            label="outp - outn, mean of each chop period")
    a1.set_xlabel("time (ms)")
    a1.set_ylabel("mV")
    a1.legend(fontsize=7, loc="lower right")
    a1.grid(alpha=0.3)
    a1.set_title("hesper-lfp channel from a cold start, 2 mV 300 Hz input"
                 + (f"\n{note}" if note else ""), fontsize=9)
    # two chop periods that end where the gain window does (tend of the deck as run), after the
    # restore window that follows EN
    params = deck_params(Path(folder) / "run.sp")
    if "tend" not in params:
        raise PlotError(f"{Path(folder) / 'run.sp'} sets no .param tend")
    tend = params["tend"]
    z = (t > tend - 2 * tc) & (t < tend)
    a2.plot(t[z] * 1e3, vo[z] * 1e3, lw=0.8, label="outp - outn")
    a2.plot(t[z] * 1e3, vi[z] * 1e5, lw=1.0, label="input x 100")
    a2.set_xlabel("time (ms): two chop periods; the output settles after each chop edge")
    a2.set_ylabel("mV")
    a2.legend(fontsize=7, loc="lower right")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


class PlotError(RuntimeError):
    """A run folder without what a plot needs."""


def _figures(folder):
    """name = value lines of a run's post.log or command.log."""
    for name in ("post.log", "command.log"):
        p = Path(folder) / name
        if p.is_file():
            return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$",
                                                         p.read_text(), re.M)}
    raise PlotError(f"{folder}: no post.log or command.log")


def _model(root):
    p = Path(root) / "spec" / "model" / "tt_sample_1" / "model_params.json"
    if not p.is_file():
        raise PlotError(f"{p} is missing: run signoff on signoff/lfp.toml first")
    rec = json.loads(p.read_text())
    tr = rec.pop("transistor")
    return model.Params(**rec), tr


def _save(fig, out):
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return str(out)


def datasheet(root="build/signoff/lfp", doc="doc"):
    root, doc = Path(root), Path(doc)
    p, tr = _model(root)
    spec = root / "spec"
    made = []
    # gain against frequency, with the transistors' gain at 100 Hz
    f = np.logspace(-1, math.log10(1000), 200)
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.semilogx(f, model.gain_db(p, f), label="model (tt, sample 1 parameters)")
    g = _figures(spec / "gain" / "tt")["gain_db"]
    ax.semilogx([100.0], [g], "o", label=f"transistors, bench gain at tt: {g:.2f} dB")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_ylim(36, 42)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    made.append(_save(fig, doc / "gain.png"))
    # noise density
    f = np.logspace(-1, 5, 300)
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.loglog(f, model.density(p, f) * 1e9, label="chopped (model)")
    ax.loglog(f, model.static_density(p, f) * 1e9, "--", label="static, unchopped (model)")
    n = _figures(spec / "noise" / "tt_temp_70")
    ax.axhline(n["density_nv"], color="tab:green", lw=0.8,
               label=f"transistors, bench noise tt 70 C: {n['density_nv']:.1f} nV/rtHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred density (nV/rtHz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    made.append(_save(fig, doc / "noise.png"))
    # ripple against trim code
    codes = np.arange(model.CODE_MIN, model.CODE_MAX + 1)
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    r27, _ = model.ripple(p, codes, 27.0)
    ax.plot(codes, r27 * 1e3, label="model, signed ripple at 27 C")
    mc = np.array([int(c) for c in tr["signed_ripple"]])
    mr = np.array([float(v) for v in tr["signed_ripple"].values()])
    ax.plot(mc, mr * 1e3, "o", label=f"transistors (trim search), code {tr['code']} chosen")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("trim code")
    ax.set_ylabel("signed ripple at the output (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    made.append(_save(fig, doc / "ripple_code.png"))
    # supply rejection
    f = np.logspace(1, 6, 200)
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.semilogx(f, model.psrr_db(p, f), label="model")
    ps = _figures(spec / "psrr" / "tt_sample_1")
    pts = [(100.0, ps["psrr_100hz_db"]), (1e3, ps["psrr_1000hz_db"])]
    hf = spec / "psrr_hf" / "tt"
    if hf.is_dir():
        pts.append((1e6, _figures(hf)["psrr_db"]))
    ax.semilogx([x for x, _ in pts], [y for _, y in pts], "o", label="transistors, tt sample 1")
    ax.set_xlabel("supply tone frequency (Hz)")
    ax.set_ylabel("input-referred rejection (dB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    made.append(_save(fig, doc / "psrr.png"))
    # the output at the chop edges: two chop periods of the channel run
    ch = spec / "channel" / "tt"
    d = m.read_wrdata(ch / "tran.txt", ["time", "v(outp)", "v(outn)"])
    t, vo = d["time"], d["v(outp)"] - d["v(outn)"]
    z = (t > 4.0e-3) & (t < 4.5e-3)
    fig, ax = plt.subplots(figsize=(5.2, 3.0), dpi=100)
    ax.plot((t[z] - 4.0e-3) * 1e6, vo[z] * 1e3, lw=0.8)
    ax.set_xlabel("time (us), two chop periods from 4.0 ms")
    ax.set_ylabel("outp - outn (mV)")
    ax.grid(alpha=0.3)
    made.append(_save(fig, doc / "chop_edges.png"))
    return made


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 3 and argv[0] == "demo":
        print(demo(argv[1], argv[2], " ".join(argv[3:])))
        return 0
    if argv and argv[0] == "datasheet" and len(argv) <= 3:
        try:
            for out in datasheet(*argv[1:]):
                print(out)
        except (PlotError, m.MeasureError, model.ModelError, OSError) as exc:
            print(f"plots: {exc}", file=sys.stderr)
            return 1
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())

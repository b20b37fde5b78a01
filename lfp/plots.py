"""Plots of hesper-lfp from simulated runs (small PNGs for the README and the datasheet).

python3 -m lfp.plots demo RUN_FOLDER OUT.png    the channel's output against its input (bench channel)
"""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lfp import measure as m  # noqa: E402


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
    a1.set_title("hesper-lfp channel from power-up, 2 mV 300 Hz input" + (f"\n{note}" if note else ""),
                 fontsize=9)
    z = (t > 2.0e-3) & (t < 2.5e-3)   # two chop periods after the restore window (ends 1.25 ms)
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) >= 3 and argv[0] == "demo":
        print(demo(argv[1], argv[2], " ".join(argv[3:])))
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())

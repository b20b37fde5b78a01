"""Figures of hesper-lfp's ngspice benches, computed after each run.

signoff runs `python3 -m lfp.post BENCH` after the deck, from the project's root, with the run's
folder in $SIGNOFF_DIR. The deck wrote its waveforms there with wrdata; its parameters are read
from the deck as run (run.sp), so each number has one home. Each bench prints its figures as
'name = value'. Any check that fails raises, prints no figure and exits non-zero: the row then
has no value and fails.

Every bench first checks its start: a deck with the kit-cell logic or none checks the operating
point that it wrote (op.txt, check_op): it converged (the file exists and is complete) and the
logic put the choppers and the bias where the bench meant, with the restore path open; a deck with
the co-simulated logic, which runs tran alone, checks the same levels at the transient's first
point (start.txt, check_start).
"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lfp import measure as m
from lfp import trim

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


class BenchError(RuntimeError):
    """A run that cannot give its figure."""


def spice_number(text: str) -> float:
    s = text.strip().lower()
    mt = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", s)
    if not mt:
        raise BenchError(f"not a number: {text!r}")
    return float(mt.group(1)) * _SUFFIX.get(mt.group(2) or "", 1.0)


def deck_params(path: Path) -> dict:
    """Numeric .param assignments of a deck (the last assignment of a name wins)."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    out = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, val in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
            try:
                out[name.lower()] = spice_number(val)
            except BenchError:
                pass
    return out


class Run:
    """One run's folder: its deck parameters, corner and waveform files."""

    def __init__(self, folder=None):
        d = folder or os.environ.get("SIGNOFF_DIR")
        if not d:
            raise BenchError("SIGNOFF_DIR is not set")
        self.dir = Path(d)
        self.p = deck_params(self.dir / "run.sp")
        vdd = os.environ.get("SIGNOFF_VDD") or self.p.get("vdd")
        if vdd is None:
            raise BenchError("no supply voltage (SIGNOFF_VDD) for this run")
        self.vdd = float(vdd)

    def param(self, name):
        if name not in self.p:
            raise BenchError(f"the deck sets no .param {name}")
        return self.p[name]

    def data(self, name, cols=()):
        return m.read_wrdata(self.dir / name, cols)

    def col(self, d, suffix):
        """The column whose name ends with suffix (node names carry the instance path)."""
        hits = [k for k in d if k.lower().endswith(suffix.lower())]
        if len(hits) != 1:
            raise BenchError(f"expected one column ending in {suffix!r}, found {hits}")
        return d[hits[0]]

    def check_op(self, ch1, ch2, en, name="op.txt", rst=0):
        """The operating point converged and the logic is where the bench meant it: the chopper
        phases and power-down as asked, and the restore path open (rst low) at every .op of
        the channel (rst=None for a bench without the logic, such as core_loop)."""
        d = self.data(name)
        want = {"ch1)": ch1, "ch2)": ch2, "en)": en}
        if rst is not None:
            want["rst)"] = rst
        for suffix, level in want.items():
            hits = [k for k in d if k.lower().endswith("." + suffix) or k.lower() == "v(" + suffix]
            if len(hits) != 1:
                raise BenchError(f"operating point: expected one column for {suffix[:-1]}, "
                                 f"found {hits}")
            v = float(d[hits[0]][0])
            ok = v > 0.9 * self.vdd if level else v < 0.1 * self.vdd
            if not ok:
                raise BenchError(f"operating point: {suffix[:-1]} is {v:.3f} V, "
                                 f"expected {'high' if level else 'low'}")


    def check_start(self, ch1, ch2, en, rst=0, name="start.txt"):
        """The same check as check_op, for a deck with the co-simulated logic, which runs tran
        alone (Icarus runs one analysis a process): the levels of the transient's first point,
        printed by the deck as 'name = value' (print ... > start.txt). Also fails a run whose
        log shows the co-simulator without its inputs or its binary."""
        self.check_cosim_log()
        try:
            v = m.read_printed(self.dir / name, ["ch1", "ch2", "en", "rst"])
        except m.MeasureError as exc:
            raise BenchError(f"start state: {exc}") from exc
        want = {"ch1": ch1, "ch2": ch2, "en": en}
        if rst is not None:
            want["rst"] = rst
        for key, level in want.items():
            ok = v[key] > 0.9 * self.vdd if level else v[key] < 0.1 * self.vdd
            if not ok:
                raise BenchError(f"start state: {key} is {v[key]:.3f} V, "
                                 f"expected {'high' if level else 'low'}")

    def check_cosim_log(self, name="run.log"):
        """A co-simulated run's log must not show d_cosim without inputs (an analysis before
        the tran, or a top without a `timescale) or without its compiled file."""
        path = self.dir / name
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
        bad = cosim_faults(path.read_text(errors="replace"))
        if bad:
            raise BenchError(f"co-simulation: {bad[0]}")


COSIM_FAULTS = re.compile(r"mismatched XSPICE/co-simulator \w+ counts: \d+/\d+"
                          r"|d_cosim failed to load|Cannot open shared library|no entry function")


def cosim_faults(text: str) -> list:
    """The lines of an ngspice log that show a broken co-simulation."""
    return [ln.strip() for ln in text.splitlines() if COSIM_FAULTS.search(ln)]


def _diff(d, run, p="outp)", n="outn)"):
    return run.col(d, p) - run.col(d, n)


def _chop_edges(run, d):
    t = d["time"]
    e1 = m.edges(t, run.col(d, "(phi1)"), run.vdd / 2, "fall")
    e2 = m.edges(t, run.col(d, "(phi2)"), run.vdd / 2, "fall")
    return np.sort(np.concatenate([e1, e2]))


# ---------------------------------------------------------------- benches

def gain(run: Run):
    """Bench gain: from the power-down operating point (ch1 high; ch2, en, rst low), the gain over
    the input tone's one period from WAKE_AFTER after EN rises (_after_enable)."""
    run.check_start(1, 0, 0)
    out = _after_enable(run, run.param("ten"))
    if not out["cm_in_start_v"] < WAKE_START_MAX:
        raise BenchError(f"gain: the OTA inputs' common mode starts at {out['cm_in_start_v']:.3f} V, "
                         f"not at the discharged power-down state (under {WAKE_START_MAX} V)")
    return out


def zin(run: Run):
    """Differential input impedance at the input tone (bench zin, outside CI)."""
    run.check_start(1, 0, 1)
    d = run.data("tran.txt")
    t, f = d["time"], run.param("fin")
    # the input and its current hold 100 ns pulses at every chop edge (Cin's bottom plates
    # swapped between the legs through 10 kOhm): integrate on the simulator's own points
    vin = m.tone_native(t, run.col(d, "(inp)") - run.col(d, "(inn)"), f)
    ip = (run.col(d, "(sp)") - run.col(d, "(inp)")) / RSOURCE
    i_n = (run.col(d, "(sn)") - run.col(d, "(inn)")) / RSOURCE
    idiff = m.tone_native(t, 0.5 * (ip - i_n), f)
    if abs(idiff) == 0:
        raise BenchError("zin: no input current at the tone")
    z = vin / idiff
    return {"zin_mohm": abs(z) / 1e6, "zin_deg": math.degrees(math.atan2(z.imag, z.real)),
            "cin_equiv_pf": 1e12 / (2 * math.pi * f * abs(z) / 2)}


def settle(run: Run):
    run.check_start(1, 0, 1)
    d = run.data("tran.txt")
    t = d["time"]
    e = _chop_edges(run, d)
    e = e[e > run.param("tstep") + 1e-3]
    if e.size < 10:
        raise BenchError(f"settle: {e.size} chop edges later than 1 ms after the step; need 10")
    worst, each = m.settling(t, _diff(d, run), e)
    return {"settle_us": worst * 1e6, "edges": len(each)}


def _tian(run: Run, mode: str):
    """Loop gain of one mode ("dm" or "cm") from the voltage and current runs of Tian's probe
    between op/on and opx/onx: phase margin, crossover and low-frequency gain."""
    v = run.data(f"{mode}_v.txt")
    i = run.data(f"{mode}_i.txt")
    f = v["frequency"]
    s = -1.0 if mode == "dm" else 1.0
    va = run.col(v, "(op)") + s * run.col(v, "(on)")
    vb = run.col(v, "(opx)") + s * run.col(v, "(onx)")
    # current run: 0.5 A into op and +-0.5 A into on (1 A in the mode's sum); the current
    # from the junction into the load side is -i(vp*), the rest goes into the driver side
    ib = -(run.col(i, "i(vpp)") + s * run.col(i, "i(vpn)"))
    ia = 1.0 - ib
    T = m.tian_loop_gain(va, vb, ia, ib)
    pm, fu = m.phase_margin(f, T)
    return {"pm": pm, "fu_khz": fu / 1e3, "t0_db": 20 * math.log10(abs(T[0])), "f": f, "T": T}


def loop(run: Run):
    run.check_op(1, 0, 1)
    return _loops(run)


def core_loop(run: Run):
    """The drawn core alone in the channel's feedback (bench core_loop): differential loop."""
    run.check_op(1, 0, 1, rst=None)
    r = _tian(run, "dm")
    return {"pm_deg": r["pm"], "dm_fu_khz": r["fu_khz"], "dm_t0_db": r["t0_db"]}


RESTORE_OP_MAX = 5e-3     # V: gn - op and gp - on with the restore path closed


def loop_rst(run: Run):
    """The channel's loops with the restore path held closed (bench loop_rst): static crossed
    phase, no logic, so rst is checked high here as a static level."""
    run.check_op(0, 1, 1, rst=None)
    op = run.data("op.txt")
    rst = [k for k in op if k.lower() == "v(rst)"]
    if len(rst) != 1:
        raise BenchError("loop_rst: op.txt has no column v(rst)")
    v = float(op[rst[0]][0])
    if v < 0.9 * run.vdd:
        raise BenchError(f"loop_rst: rst is {v:.3f} V at the operating point: the restore path "
                         f"is not closed")
    # the closed path joins gn to op and gp to on; a point where they differ is not the DC
    # solution (ngspice's transient fallback can stop on such a state)
    for a, b in (("gn", "op"), ("gp", "on")):
        cols = {k.lower(): k for k in op}
        if f"v({a})" not in cols or f"v({b})" not in cols:
            raise BenchError(f"loop_rst: op.txt lacks v({a}) or v({b})")
        d = float(op[cols[f"v({a})"]][0]) - float(op[cols[f"v({b})"]][0])
        if abs(d) > RESTORE_OP_MAX:
            raise BenchError(f"loop_rst: v({a}) - v({b}) = {d * 1e3:.1f} mV at the operating point "
                             f"with the restore path closed (at most {RESTORE_OP_MAX * 1e3:g} mV): "
                             f"not a DC solution")
    return _loops(run)


def _loops(run: Run):
    out = {}
    for mode, key in (("dm", "pm_deg"), ("cm", "cm_pm_deg")):
        r = _tian(run, mode)
        out[key] = r["pm"]
        out[f"{mode}_fu_khz"] = r["fu_khz"]
        out[f"{mode}_t0_db"] = r["t0_db"]
    return out


RSOURCE = 10e3           # ohm: the bench's source resistance per leg (bench/inc/source.sp)
NOISE_OP_MAX = 5e-3       # V: the noise bench's operating points against its settling transient
# the OTA's inputs, outputs and stage-1 outputs, as the ends of their column names in the files
# (v(xdut.xch.gp), v(xdut.op), v(xdut.xch.xcore.x1p), ...)
NOISE_OP_NODES = ("gp", "gn", "op", "on", "x1p", "x1n")
# the operating points of the noise bench: the .op's, the .noise's own and the .ac's
NOISE_OP_FILES = ("op.txt", "noise_op.txt", "ac_op.txt")


def _node(d, node, name):
    hits = [k for k in d if k.lower().endswith(f".{node})") or k.lower() == f"v({node})"]
    if len(hits) != 1:
        raise BenchError(f"noise: {name} has no single column for v({node}): found {hits}")
    v = np.asarray(d[hits[0]], dtype=float)
    if not np.all(np.isfinite(v)):
        raise BenchError(f"noise: {name} holds a value of v({node}) that is not finite")
    return v


def noise_op(run: Run, limit=NOISE_OP_MAX, files=NOISE_OP_FILES):
    """The noise bench's operating points are the running channel's (bench/noise.sp): in each
    file of files (one row: the .op's, the .noise's and the .ac's point), the OTA's inputs,
    outputs and stage-1 outputs lie within limit of the settling transient's first and last
    points (tran.txt, a transient of tsettle from the .op with the same static clocks), and the
    OTA inputs, which no transient of that length settles (pseudo-resistor time constants of
    seconds and more), meet their DC condition: gp = on and gn = op, their only DC paths being the
    pseudo-resistors and the open restore switches to the opposite output.
    Returns the largest deviations in mV: op_tran_mv (against the transient) and op_dc_mv (DC
    condition)."""
    try:
        tr = run.data("tran.txt")
        ops = {name: run.data(name) for name in files}
    except m.MeasureError as exc:
        raise BenchError(f"noise: {exc}") from exc
    if "time" not in tr or tr["time"].size < 2:
        raise BenchError("noise: tran.txt holds no transient (a time column with two points)")
    t = np.asarray(tr["time"], dtype=float)
    tsettle = run.param("tsettle")
    if not np.all(np.isfinite(t)) or abs(t[0]) > 1e-12 or t[-1] < tsettle * (1 - 1e-6):
        raise BenchError(f"noise: the settling transient runs from {t[0]:.3g} s to {t[-1]:.3g} s, "
                         f"not from 0 to tsettle = {tsettle:g} s")
    ends = {node: _node(tr, node, "tran.txt")[[0, -1]] for node in NOISE_OP_NODES}
    worst_tran = worst_dc = 0.0
    for name, op in ops.items():
        at_op = {}
        for node in NOISE_OP_NODES:
            v0 = _node(op, node, name)
            if v0.size != 1:
                raise BenchError(f"noise: {name} holds {v0.size} rows, not one operating point")
            at_op[node] = float(v0[0])
            for where, x in zip(("start", "end"), ends[node]):
                dev = float(x) - at_op[node]
                if abs(dev) > limit:
                    raise BenchError(f"noise: v({node}) is {at_op[node]:.4f} V in {name} and "
                                     f"{float(x):.4f} V at the {where} of the settling transient "
                                     f"({dev * 1e3:+.1f} mV, at most {limit * 1e3:g} mV): the "
                                     f"operating point is not the running channel's")
                worst_tran = max(worst_tran, abs(dev))
        for a, b in (("gp", "on"), ("gn", "op")):
            dev = at_op[a] - at_op[b]
            if abs(dev) > limit:
                raise BenchError(f"noise: v({a}) - v({b}) = {dev * 1e3:+.1f} mV in {name} (at "
                                 f"most {limit * 1e3:g} mV): the OTA inputs are not at their DC "
                                 f"solution")
            worst_dc = max(worst_dc, abs(dev))
    return {"op_tran_mv": worst_tran * 1e3, "op_dc_mv": worst_dc * 1e3}


def noise(run: Run):
    run.check_op(1, 0, 1)
    settled = noise_op(run)
    n = run.data("noise.txt")
    a = run.data("ac.txt")
    fn = n["frequency"]
    s = run.col(n, "onoise_spectrum")
    h = _diff(a, run)
    r = m.fold_noise(fn, np.real(s), a["frequency"], h, fc=1.0 / run.param("tchop"))
    out = {"irn_uvrms": r["irn"] * 1e6, "density_nv": r["density"] * 1e9,
           "gch_db": 20 * math.log10(abs(r["gch"])), "estimate": 1}
    out.update(settled)
    return out


def psrr(run: Run, tones=("fs1", "fs2")):
    run.check_start(1, 0, 1)
    d = run.data("tran.txt")
    t, v = d["time"], _diff(d, run)
    win = run.param("twin")
    fin = run.param("fin")
    periods = m.whole_periods(win, fin, "psrr window")
    g = abs(m.tone(t, v, fin, periods=periods)) / run.param("vid")
    out = {"gain_db": 20 * math.log10(g)}
    worst = None
    for key in tones:
        f = run.param(key)
        k = m.whole_periods(win, f, "psrr window")
        a_out = abs(m.tone(t, v, f, periods=k))
        if a_out <= 0:
            raise BenchError(f"psrr: no output at {f} Hz")
        r = 20 * math.log10(run.param("vsup") * g / a_out)
        out[f"psrr_{int(f)}hz_db"] = r
        worst = r if worst is None else min(worst, r)
    out["psrr_db"] = worst
    return out


def psrr_hf(run: Run):
    return psrr(run, tones=("fs1",))


LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lfp.limits.toml"


def function_band(path=LIMITS):
    """The gain band of the specification's rows function_tt and function, read from the locked
    limits (one band for both, or an error)."""
    import tomllib
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BenchError(f"function band: cannot read {path}: {e}") from e
    bands = {(r.get("min"), r.get("max")) for r in rows if r.get("name") in ("function_tt", "function")}
    if len(bands) != 1 or None in next(iter(bands)):
        raise BenchError(f"function band: rows function_tt and function in {path} give {sorted(bands)}, "
                         "not one band with a min and a max")
    lo, hi = next(iter(bands))
    return float(lo), float(hi)


def refuse_unfollowing(out, band):
    """A channel that does not follow 100 x its input gives no figure, as before, unless its gain
    lies outside the function rows' band, where the figure itself fails them (a planted Cfb
    fault then reads as a miss, not as a bench that could not run); inside the band the old
    refusal stands, so no channel passes that failed before."""
    if not out["follows"] and band[0] <= out["gain_db"] <= band[1]:
        raise BenchError(f"channel: the output does not follow 100 x the input at the end, with a "
                         f"gain of {out['gain_db']:.3f} dB")
    return out


def channel(run: Run):
    """Bench channel: the cold start. Its clock pins are phi1c/phi2c (the deck scales the clocks
    with the rising supply), read here as the chop phases."""
    d = {re.sub(r"\((phi[12])c\)$", r"(\1)", k): v for k, v in run.data("tran.txt").items()}
    if not all(any(k.endswith(f"({p})") for k in d) for p in ("phi1", "phi2")):
        raise BenchError("channel: no column for the clock pins phi1c/phi2c")
    check_cold_start(run.col(d, "v(vdd)")[0], 0.5 * (run.col(d, "(sp)")[0] + run.col(d, "(sn)")[0]),
                     run.vdd)
    t = d["time"]
    ch1, ch2 = run.col(d, "(xdut.xch.ch1)"), run.col(d, "(xdut.xch.ch2)")
    level = run.vdd / 2
    both = m.both_high_time(t, ch1, ch2, level)
    if both > 0:
        raise BenchError(f"channel: ch1 and ch2 high together for {both * 1e9:.3g} ns")
    toff = run.param("toff")
    # EN falls in a PHI2 phase: ch1 may rise only after PHI2 has fallen
    late = m.gap_after(t, run.col(d, "(phi2)"), ch1, level, toff)
    if late <= 0:
        raise BenchError(f"channel: after EN fell, ch1 rose {-late * 1e9:.3g} ns before PHI2 fell")
    out = _powered(run, must_work=False, d={k: v[t <= run.param("tend")] for k, v in d.items()},
                   periods=1)
    refuse_unfollowing(out, function_band())
    out.update(_common_modes(run, d, run.param("tend") - 1.0 / run.param("fin")))
    out["ch1_after_phi2_ns"] = late * 1e9
    out["off_gap_us"] = m.gap_after(t, ch2, ch1, level, toff - 1e-6) * 1e6
    return out


# the gain window of bench recover ends this long after the electrode common mode arrives
RECOVER_AFTER = 4.8e-3


def recover(run: Run):
    run.check_start(1, 0, 1)
    d = run.data("tran.txt")
    t, gp = d["time"], run.col(d, "(xdut.xch.gp)")
    lifted = float(np.max(gp[t > run.param("ten")]))
    if lifted < 1.3:
        raise BenchError(f"recover: gp rises only to {lifted:.3f} V: the latch case was not entered")
    tgain = run.param("ten") + RECOVER_AFTER
    if t[-1] < tgain * (1 - 1e-9):
        raise BenchError(f"recover: the run ends at {t[-1] * 1e3:.4g} ms, before the gain window's "
                         f"end at {tgain * 1e3:.4g} ms")
    upto = t <= tgain
    out = _powered(run, must_work=False, d={k: v[upto] for k, v in d.items()}, periods=1)
    out["gp_peak_v"] = lifted
    out["gp_end_v"] = float(gp[-1])
    return out


# bench gain reads the gain over one period of the input tone from this long after EN rises
WAKE_AFTER = 1.5e-3
# bench gain's start must hold the OTA inputs' common mode under this: the power-down's end state,
# below the 0.2 V that the channel needs its inputs above (notes/failures.md, the channel after a
# long power-down); a start with the inputs at the outputs' would not test the wake
WAKE_START_MAX = 0.2
# bench channel's start must be unpowered (VDD under this share of its value) with the electrodes'
# common mode there (over this, V): the cold start
COLD_VDD_MAX = 0.1
COLD_CM_MIN = 0.8


def check_cold_start(vdd0: float, cm0: float, vdd: float):
    """Bench channel's first point: the supply not yet up and the electrodes' common mode there."""
    if not vdd0 < COLD_VDD_MAX * vdd:
        raise BenchError(f"channel: VDD is {vdd0:.3f} V at the first point: not a cold start")
    if not cm0 > COLD_CM_MIN:
        raise BenchError(f"channel: the electrodes' common mode is {cm0:.3f} V at the first point: "
                         f"not there before the supply")


def _common_modes(run: Run, d, t0: float) -> dict:
    """The OTA inputs' (gp, gn) and outputs' (op, on) common modes at t0, and the inputs' at the
    run's first point."""
    t = d["time"]
    cm_in = 0.5 * (run.col(d, "(xdut.xch.gp)") + run.col(d, "(xdut.xch.gn)"))
    cm_out = 0.5 * (run.col(d, "(xdut.op)") + run.col(d, "(xdut.on)"))
    return {"cm_in_v": float(np.interp(t0, t, cm_in)), "cm_out_v": float(np.interp(t0, t, cm_out)),
            "cm_in_start_v": float(cm_in[0])}


def _after_enable(run: Run, t_en: float):
    """Gain at the input tone over its one period from WAKE_AFTER after EN rises at t_en (the run
    must last that long), and the OTA inputs' and outputs' common modes at the window's start."""
    d = run.data("tran.txt")
    t = d["time"]
    fin = run.param("fin")
    t1 = t_en + WAKE_AFTER + 1.0 / fin
    if t[-1] < t1 * (1 - 1e-9):
        raise BenchError(f"the run ends at {t[-1] * 1e3:.4g} ms, before the gain window's end at "
                         f"{t1 * 1e3:.4g} ms")
    upto = t <= t1 * (1 + 1e-9)
    g = m.gain_db(t[upto], _diff(d, run)[upto], run.param("vid"), fin, periods=1)
    out = {"gain_db": g}
    out.update(_common_modes(run, d, t1 - 1.0 / fin))
    return out


def _powered(run: Run, must_work=True, d=None, periods=3):
    """Gain, supply current and time to a working channel of a run that starts far from its
    operating point (power-up, or a latch state). With must_work False, a channel that never
    follows its input still gets its gain figure (which then fails its row) and follows = 0.
    d: the run's data up to the end of the gain window (default: the whole tran.txt); periods:
    the input tone's periods that the gain is taken over."""
    if d is None:
        d = run.data("tran.txt")
    t, v = d["time"], _diff(d, run)
    fin, vid = run.param("fin"), run.param("vid")
    # the last `periods` periods of the input tone (three 300 Hz periods are 10 ms: whole chop
    # periods too)
    g_db = m.gain_db(t, v, vid, fin, periods=periods)
    tchop = run.param("tchop")
    idd = -m.period_mean(t, run.col(d, "i(vdd)"), tchop, periods=4)
    vin = run.col(d, "(sp)") - run.col(d, "(sn)")
    t_en = run.param("ten")
    try:
        tw = m.time_to_working(t, v, vin, 100.0, t_en, tchop)
    except m.MeasureError:
        if must_work:
            raise
        tw = None
    # the logic must be chopping at the end of the run
    e = _chop_edges(run, d)
    if e.size < 4 or e[-1] < t[-1] - tchop:
        raise BenchError("channel: the chop phases stopped")
    out = {"gain_db": g_db, "idd_ua": idd * 1e6, "follows": 0 if tw is None else 1}
    if tw is not None:
        out["working_ms"] = tw * 1e3
    return out


def startup(runs: dict):
    """Bias start-up (bench startup): runs a, b, c, d of bench/startup.sp, one copy a run
    (bench/startup.py). d is the enabled channel on a steady supply: its current over the last
    2% of its run is the reference (read from an .op before the logic was co-simulated: a
    co-simulated deck runs tran alone). a and b start unpowered (every logic output at 0 V at
    the first point), c powered and disabled (ch1 high; ch2, en, rst low), d enabled (ch1 and en
    high). Every copy must hold the straight phase (ch2 and rst low, ch1 with the supply: lfp_ctrl
    sees at most one PHI1 rise while enabled) wherever the supply is at 95% or more, where the
    figures start, and end enabled in it (ch1 and en high). Lower in the ramps the kit buffers
    that drive ch1, ch2 and rst are weak in either view: in copy a rst rises to 0.27 V at
    VDD = 0.48 V co-simulated, 0.29 V at 0.58 V on the kit cells, and ch1 lags the supply until
    VDD = 0.72 V in both at tt, until 0.87 V at ss (signoff sim, 2026-12-26, extracted core)."""
    starts = {"a": (0, 0, 0), "b": (0, 0, 0), "c": (1, 0, 0), "d": (1, 0, 1)}
    data = {}
    for name, (ch1, ch2, en) in starts.items():
        run = runs[name]
        run.check_start(ch1, ch2, en)
        d = data[name] = run.data("tran.txt")
        vdd = run.vdd
        sup = run.col(d, "v(vdd)")
        on = sup >= 0.95 * vdd
        for node in ("ch2", "rst"):
            v = run.col(d, f"(xdut.xch.{node})")[on]
            if np.max(v) > 0.1 * vdd:
                raise BenchError(f"startup: {node} of copy {name} reaches {np.max(v):.3f} V: "
                                 f"the channel left its straight phase")
        if np.min(run.col(d, "(xdut.xch.ch1)")[on] - 0.9 * sup[on]) < 0:
            raise BenchError(f"startup: ch1 of copy {name} falls below 90% of its supply: "
                             f"the channel left its straight phase")
        for node in ("ch1", "en"):
            v = run.col(d, f"(xdut.xch.{node})")[-1]
            if v < 0.9 * vdd:
                raise BenchError(f"startup: {node} of copy {name} ends at {v:.3f} V, not high")
    d, t = data["d"], data["d"]["time"]
    i = -runs["d"].col(d, "i(vsup)")
    tail = t >= t[-1] - 0.02 * (t[-1] - t[0])
    ref = float(np.mean(i[tail]))
    if np.max(np.abs(i - ref)) > 0.05 * ref:
        raise BenchError("startup: copy d's current moves by more than 5% of its end value: "
                         "the reference channel is not settled")
    times = {}
    # copy a: 10 us supply ramp, copy b: 1 ms ramp (EN tied to VDD): from VDD at 95%
    for name in ("a", "b"):
        run, d = runs[name], data[name]
        t = d["time"]
        t0 = m.edges(t, run.col(d, "v(vdd)"), 0.95 * run.vdd, "rise")
        if t0.size == 0:
            raise BenchError(f"startup: supply {name} never reaches 95%")
        times[name] = m.start_time(t, -run.col(d, "i(vsup)"), t0[0], ref)
    # copy c: steady VDD, EN rising: from EN at VDD/2
    run, d = runs["c"], data["c"]
    t = d["time"]
    t0 = m.edges(t, run.col(d, "v(en_in)"), run.vdd / 2, "rise")
    if t0.size == 0:
        raise BenchError("startup: EN of copy c never rises")
    times["c"] = m.start_time(t, -run.col(d, "i(vsup)"), t0[0], ref)
    out = {f"start_{k}_us": v * 1e6 for k, v in times.items()}
    out["start_us"] = max(times.values()) * 1e6
    out["iref_ua"] = ref * 1e6
    return out


# ---------------------------------------------------------------- views (lfp_ctrl's two views)

def _view(run: Run, reference: bool):
    """One view's run of bench/views_run.sp: its start state checked, and for the reference (the
    kit cells) that the run held its events; then its gain at fin and rejection at fs over the
    window with no restore window open, the signed ripple step that the code change makes, its
    chop-period means and its ch1/ch2 overlap time. The co-simulated view is measured, not checked,
    so that where it strays it gives figures that differ rather than none."""
    run.check_start(1, 0, 1)
    d = run.data("tran.txt")
    t = d["time"]
    tend = run.param("tend")
    if t[-1] < tend * (1 - 1e-6):
        raise BenchError(f"the run ends at {t[-1] * 1e3:.4g} ms, before {tend * 1e3:.4g} ms")
    level = run.vdd / 2
    tchop = run.param("tchop")
    fin, fs = run.param("fin"), run.param("fs")
    w0, w1 = run.param("twin0"), run.param("twin1")
    tcm, tcode, tcap = run.param("tcm"), run.param("tcode"), run.param("tcap")
    for span, what in ((w1 - w0, "gain window"), (tend - tcap, "capture")):
        for f in (fin, fs, 1 / tchop):
            m.whole_periods(span, f, f"the {what}")
    v, phi1 = _diff(d, run), run.col(d, "v(phi1)")
    rst, det = run.col(d, "(xdut.xch.rst)"), run.col(d, "(xdut.xch.det)")
    # what the run must hold for the comparison to mean anything
    held = (t > tcm) & (t < tcode) & (det > level)
    if reference and np.max(rst[(t >= w0) & (t <= w1)]) > level:
        raise BenchError("the restore path closed inside the gain window")
    if reference and not np.any(held):
        raise BenchError("DET did not rise after the common mode arrived")
    if reference and np.max(rst[held]) < level:
        raise BenchError("the restore path did not close while DET was high")
    if reference and np.max(rst[t > tcap]) < level:
        raise BenchError("no long window after the code change")
    a_in, a_sup = m.tones(t, v, w0, w1, (fin, fs), phi1, level)
    g = a_in / run.param("vid")
    step = (m.signed_ripple_window(t, v, phi1, tcap, tend, level, tchop)
            - m.signed_ripple_window(t, v, phi1, w0, w1, level, tchop))
    _, means = m.period_means(t, v, 0.0, tchop)
    hi = (det[:-1] > level) & (t[:-1] > tcm)
    return {"gain": 20 * math.log10(g), "psrr": 20 * math.log10(run.param("vsup") * g / a_sup),
            "step": step, "means": means,
            "overlap_ns": m.both_high_time(t, run.col(d, "(xdut.xch.ch1)"),
                                           run.col(d, "(xdut.xch.ch2)"), level) * 1e9,
            "det_us": float(np.sum(np.diff(t)[hi])) * 1e6}


def views(kit: Run, cosim: Run):
    """lfp_ctrl's kit-cell view against its co-simulated view (bench/views.py): the differences in
    gain and rejection, the largest difference between their chop-period means over the whole
    run, the difference in the code's ripple step over the kit view's step, and the time with
    ch1 and ch2 high together in either view (lfp.measure.both_high_time, as bench channel)."""
    per, out = {}, {}
    for name, run in (("kit", kit), ("cosim", cosim)):
        try:
            per[name] = _view(run, reference=name == "kit")
        except (BenchError, m.MeasureError) as exc:
            raise BenchError(f"{name} view: {exc}") from exc
        for key, unit, scale in (("gain", "db", 1), ("psrr", "db", 1), ("step", "mv", 1e3),
                                 ("det_us", "", 1), ("overlap_ns", "", 1)):
            out[f"{key}_{unit + '_' if unit else ''}{name}"] = per[name][key] * scale
    k, c = per["kit"], per["cosim"]
    if abs(k["step"]) < 1e-3:
        raise BenchError(f"the code change moves the kit view's signed ripple by only "
                         f"{k['step'] * 1e6:.3g} uV: no trim step to compare")
    if k["means"].size != c["means"].size:
        raise BenchError("the views' runs hold different numbers of chop periods")
    out["gain_diff_db"] = abs(c["gain"] - k["gain"])
    out["psrr_diff_db"] = abs(c["psrr"] - k["psrr"])
    out["means_diff_mv"] = float(np.max(np.abs(c["means"] - k["means"]))) * 1e3
    out["step_diff_pct"] = 100.0 * abs(c["step"] - k["step"]) / abs(k["step"])
    out["overlap_ns"] = k["overlap_ns"] + c["overlap_ns"]
    return out


BENCHES = {"gain": gain, "settle": settle, "loop": loop, "core_loop": core_loop,
           "loop_rst": loop_rst, "noise": noise, "psrr": psrr, "psrr_hf": psrr_hf,
           "channel": channel, "recover": recover,
           "zin": zin}


def print_figures(figures: dict):
    """A bench's figures as signoff reads them: 'name = value', one a line."""
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lfp.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](Run())
    except (BenchError, m.MeasureError, trim.TrimError) as exc:
        print(f"{argv[0]}: no figure: {exc}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Model of the hesper-lfp channel: gain, chopped noise, ripple against trim code and supply
rejection, one function a figure.

The parameters (Params) come from short block runs at the corner and mismatch sample of the run
(bench/model.py reads them from its own decks each time; nothing here is a stored figure):

    ratio      Cin/Cfb as the static channel gives it: |H| of the straight-phase channel's .ac in
               the middle of the band, where its loop gain is large (V/V)
    t_fc       |T(fc)|: the differential loop gain at the chop frequency (Tian probe, bench loop),
               the finite loop gain that the chopped signal meets
    f_t        the loop's crossover (Hz): the closed loop's time constant tau = 1 / (2 pi f_t)
    s_white,   the static channel's input-referred density S(f) = s_white^2 (1 + f_corner / f),
    f_corner   fitted to its .noise over its .ac gain (sources, switches and OTA together)
    vos, step  signed ripple (V at the output) at code 0 and per code at 27 C, from DC runs of
               the channel with its restore path closed: the OTA's output offset op - on, whose
               sign the straight phase of the output chopper turns round
    vos_tc,    their changes with temperature (V/K and 1/K), from the same DC runs at 0 and 70 C
    step_tc
    edge_pp    what the chop edges add to the output's peak-to-peak over a square wave of 2 |r|
    h_sup_f,   the static channel's supply-to-differential-output transfer (V/V) on a frequency
    h_sup      grid (.ac with the supply as source), with the sample's mismatch

Equations (fc the chop frequency, T = 27 C the trim temperature):

    gain(f)     = ratio * t_fc / (1 + t_fc) * (1 - 4 fc tau) * f / sqrt(f^2 + f_hp^2)
                  (finite loop gain; edge loss: after every chop edge the output reverses and
                  settles with tau, losing 2 tau of each half period's area; pseudo-resistor
                  high-pass at f_hp)
    S_in        = sum over odd k of 8 / (pi^2 k^2) S(k fc)   (square-wave folding to baseband)
    irn         = sqrt(S_in * (f_hi - f_lo))                 (the in-band figure)
    r(c, T)     = vos + vos_tc (T - 27) + c step (1 + step_tc (T - 27))
    pp(c, T)    = 2 |r(c, T)| + edge_pp
    code        = round(-vos / step), within -31..31
    offset      = |r(code, 27 C)| (1 + 1 / ratio)       (the residue referred to the input,
                                                          Cp neglected)
    out_sup(f)  = (2 / pi) |H_sup(fc)|  for f < fc / 2     (in-band tones, moved to fc by
                                                          chopping, meet the transfer at fc)
                = |H_sup(f)|            above               (no chopping gain out of band)
    psrr(f)     = 20 log10(gain(f) / out_sup(f))           (input-referred, dB)
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, fields

import numpy as np

T_TRIM = 27.0
CODE_MIN, CODE_MAX = -31, 31


class ModelError(ValueError):
    """A parameter missing, not finite or out of its physical range."""


@dataclass
class Params:
    ratio: float
    t_fc: float
    f_t: float
    s_white: float
    f_corner: float
    vos: float
    step: float
    vos_tc: float = 0.0
    step_tc: float = 0.0
    edge_pp: float = 0.0
    fc: float = 4000.0
    f_hp: float = 0.0
    h_sup_f: np.ndarray = field(default_factory=lambda: np.zeros(0))
    h_sup: np.ndarray = field(default_factory=lambda: np.zeros(0))

    def __post_init__(self):
        for f in fields(self):
            v = getattr(self, f.name)
            if f.name in ("h_sup_f", "h_sup"):
                setattr(self, f.name, np.asarray(v, dtype=float))
                continue
            if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ModelError(f"parameter {f.name} is missing or not a finite number: {v!r}")
        for name in ("ratio", "t_fc", "f_t", "s_white", "fc"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        for name in ("f_corner", "edge_pp", "f_hp"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} must not be negative")
        if self.step == 0:
            raise ModelError("parameter step is zero: a dead trim")
        if 1.0 / (2 * math.pi * self.f_t) * 4 * self.fc >= 1:
            raise ModelError("the loop is too slow for the chop frequency (4 fc tau >= 1)")


def _need_table(p: Params):
    f, h = p.h_sup_f, p.h_sup
    if f.ndim != 1 or f.size < 2 or f.size != h.size:
        raise ModelError("the supply transfer table (h_sup_f, h_sup) is missing or ragged")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(np.diff(f) <= 0):
        raise ModelError("the supply transfer table must be finite with rising frequencies")
    return f, h


# ---------------------------------------------------------------- gain

def tau(p: Params) -> float:
    """The closed loop's time constant (s)."""
    return 1.0 / (2 * math.pi * p.f_t)


def gain(p: Params, f) -> np.ndarray:
    """Differential gain (V/V) of the chopped channel at frequency f (Hz)."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ModelError("gain: frequencies must be positive")
    loop = p.t_fc / (1.0 + p.t_fc)
    edge = 1.0 - 4.0 * p.fc * tau(p)
    hp = f / np.sqrt(f ** 2 + p.f_hp ** 2)
    return p.ratio * loop * edge * hp


def gain_db(p: Params, f) -> np.ndarray:
    return 20.0 * np.log10(gain(p, f))


# ---------------------------------------------------------------- noise

def static_density(p: Params, f) -> np.ndarray:
    """The static channel's input-referred density (V/rtHz) at f: white plus flicker."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ModelError("static_density: frequencies must be positive")
    return p.s_white * np.sqrt(1.0 + p.f_corner / f)


def chopped_density(p: Params, kmax: int = 15) -> float:
    """The in-band input-referred density of the chopped channel (V/rtHz): the static density
    at the odd harmonics of fc folded with 8/(pi^2 k^2); the weight beyond kmax at kmax."""
    k = np.arange(1, kmax + 1, 2)
    w = 8.0 / (math.pi ** 2 * k ** 2)
    rest = 1.0 - float(np.sum(w))
    s2 = static_density(p, k * p.fc) ** 2
    return math.sqrt(float(np.sum(w * s2)) + rest * float(s2[-1]))


def irn(p: Params, band=(1.0, 300.0)) -> float:
    """In-band input-referred noise (Vrms)."""
    if not band[1] > band[0] >= 0:
        raise ModelError("irn: the band is empty")
    return chopped_density(p) * math.sqrt(band[1] - band[0])


def density(p: Params, f) -> np.ndarray:
    """Input-referred density (V/rtHz) of the chopped channel against f: the folded level
    below fc/2, the static density above it (no folding out of band)."""
    f = np.asarray(f, dtype=float)
    return np.where(f < p.fc / 2, chopped_density(p), static_density(p, f))


# ---------------------------------------------------------------- ripple and trim

def ripple(p: Params, code, temp=T_TRIM):
    """(signed ripple r, peak-to-peak) at the output (V) for a trim code at temp (C)."""
    c = np.asarray(code, dtype=float)
    if np.any(np.abs(c) > CODE_MAX) or np.any(c != np.round(c)):
        raise ModelError("ripple: codes are whole numbers in -31..31")
    dt = float(temp) - T_TRIM
    r = p.vos + p.vos_tc * dt + c * p.step * (1.0 + p.step_tc * dt)
    return r, 2.0 * np.abs(r) + p.edge_pp


def trim_code(p: Params) -> int:
    """The code whose ripple at 27 C is nearest zero."""
    return int(np.clip(np.round(-p.vos / p.step), CODE_MIN, CODE_MAX))


def trimmed_pp(p: Params, code=None, temps=(0.0, 70.0)) -> float:
    """The worst peak-to-peak ripple over temps at the trimmed code (or the code given)."""
    c = trim_code(p) if code is None else code
    return max(float(ripple(p, c, t)[1]) for t in temps)


def offset(p: Params, code=None) -> float:
    """Residual input offset after trim (V): the residue at 27 C referred to the input."""
    c = trim_code(p) if code is None else code
    r, _ = ripple(p, c, T_TRIM)
    return abs(float(r)) * (1.0 + 1.0 / p.ratio)


def agreement(model_pp: float, transistor_pp: float, floor: float = 5e-3) -> float:
    """|model - transistors| / max(25% of transistors, floor): at most 1 agrees."""
    for name, v in (("model", model_pp), ("transistor", transistor_pp)):
        if v is None or not math.isfinite(v) or v < 0:
            raise ModelError(f"agreement: the {name} ripple is not a peak-to-peak value: {v!r}")
    return abs(model_pp - transistor_pp) / max(0.25 * transistor_pp, floor)


# ---------------------------------------------------------------- supply rejection

def supply_out(p: Params, f) -> np.ndarray:
    """Differential output per volt of supply tone (V/V) at f."""
    tf, th = _need_table(p)
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0):
        raise ModelError("supply_out: frequencies must be positive")
    if p.fc < tf[0] or np.max(f) > tf[-1]:
        raise ModelError("supply_out: the supply transfer table does not cover fc and f")
    at_fc = float(np.interp(math.log(p.fc), np.log(tf), np.abs(th)))
    direct = np.interp(np.log(f), np.log(tf), np.abs(th))
    return np.where(f < p.fc / 2, 2.0 / math.pi * at_fc, direct)


def psrr_db(p: Params, f) -> np.ndarray:
    """Input-referred supply rejection (dB) at f."""
    out = supply_out(p, f)
    if np.any(out <= 0):
        raise ModelError("psrr_db: no supply transfer at some frequency")
    return 20.0 * np.log10(gain(p, f) / out)

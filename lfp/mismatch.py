"""Trim over mismatch samples: the table of what `make mismatch` left.

    python3 -m lfp.mismatch FOLDER OUT.md

FOLDER is the --out folder of `signoff sim signoff/lfp.toml ripple --samples N --seed S`. It reads

- FOLDER/spec/values.csv: signoff's row values (row, where, value, unit, netlist). signoff writes a
  row's values only when every sample gave one, so one failed sample leaves only the header;
- FOLDER/spec/ripple/<corner>_sample_<seed>/command.log: each sample's output of bench/ripple.py,
  "name = number" lines, or "ripple: no figure: <reason>" when the trim failed.

and writes a Markdown table: per sample its trim code, slope, residue, ripple at 0 and 70 C, and
whether the code is in range (the trim converged and |code| <= 31); then the spread of the codes
(min, max, mean, sample sigma), the worst residue (largest |residue|), the worst ripple at 0 C, at
70 C and of both, and the count of samples out of range. A failed sample is a listed miss with the reason from its log.

Nothing is guessed: a missing folder, a missing values file, a garbled line, a log whose
ripple_mvpp is not the worse of its 0 and 70 C figures, or values.csv and a log that disagree raise
MismatchError, and the command exits 2.
"""
from __future__ import annotations

import csv
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from lfp.trim import CODE_MAX, CODE_MIN

BENCH = "ripple"
ROW = "ripple"                  # the [[spec]] row whose values signoff writes (ripple.ripple_mvpp)
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES = ("trim_code", "trim_slope_uv", "residue_uv", "ripple_0c_mvpp", "ripple_70c_mvpp",
           "ripple_mvpp")
_FIGURE = re.compile(r"^(\w+) = (.*)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_MISS = re.compile(r"^ripple: no figure: (.*)$")
_FOLDER = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")
_WHERE = re.compile(r"^\S+(?: \S+=\S+)* sample \d+$")


class MismatchError(ValueError):
    """What signoff left cannot give the table."""


@dataclass
class Sample:
    folder: str             # the run's folder name, CORNER_sample_SEED
    corner: str
    seed: int
    figures: dict           # name -> float; empty for a miss
    reason: str = ""        # why there is no figure

    @property
    def converged(self):
        return bool(self.figures)

    @property
    def code(self):
        return int(self.figures["trim_code"]) if self.converged else None

    @property
    def in_range(self):
        return self.converged and CODE_MIN <= self.code <= CODE_MAX


@dataclass
class Summary:
    samples: int
    out_of_range: int
    code_min: int | None
    code_max: int | None
    code_mean: float | None
    code_sigma: float | None        # sample standard deviation (n - 1), None below two codes
    worst_residue_uv: float | None  # signed value of the largest |residue|
    worst_residue_seed: int | None
    worst_ripple_mvpp: float | None     # the worse of 0 and 70 C
    worst_ripple_seed: int | None
    worst_ripple_0c_mvpp: float | None
    worst_ripple_0c_seed: int | None
    worst_ripple_70c_mvpp: float | None
    worst_ripple_70c_seed: int | None


def _number(text, what):
    if not _NUMBER.match(text.strip()):
        raise MismatchError(f"{what}: {text.strip()!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MismatchError(f"{what}: {text.strip()!r} is not finite")
    return value


def read_values(folder: Path) -> tuple[dict, set]:
    """{run folder name: ripple_mvpp} of the ripple row in FOLDER/spec/values.csv, and its netlists.

    signoff names a run's folder after its point with every character outside [\\w.+-] made "_":
    "tt sample 20260001" runs in tt_sample_20260001."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise MismatchError(f"{path}: no values file (signoff sim did not finish, or FOLDER is not "
                            "its --out folder)")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise MismatchError(f"{path}:1: header {lines[0] if lines else 'missing'}, "
                            f"expected {HEADER}")
    values, netlists = {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        what = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise MismatchError(f"{what}: {len(fields)} fields, expected {len(HEADER)}: {fields}")
        row, where, value, unit, netlist = fields
        if row != ROW:
            continue
        if not _WHERE.match(where):
            raise MismatchError(f"{what}: where {where!r} names no sample ('CORNER sample SEED')")
        key = re.sub(r"[^\w.+-]", "_", where)
        if key in values:
            raise MismatchError(f"{what}: sample {where!r} is listed twice")
        if unit != "mVpp":
            raise MismatchError(f"{what}: unit {unit!r}, expected 'mVpp'")
        values[key] = _number(value, what)
        netlists.add(netlist)
    return values, netlists


def read_log(path: Path) -> tuple[dict, str]:
    """(figures, reason) from one command.log: all six figures, or none and why."""
    if not path.is_file():
        return {}, f"no {path.name}: the bench did not run"
    figures, reason, last = {}, "", ""
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if line:
            last = line
        if miss := _MISS.match(line):
            reason = miss[1].strip() or "no reason printed"
            continue
        found = _FIGURE.match(line)
        if not found or found[1] not in FIGURES:
            continue
        value = _number(found[2], f"{path}:{number}: {found[1]}")
        if found[1] in figures and figures[found[1]] != value:
            raise MismatchError(f"{path}:{number}: {found[1]} printed twice, "
                                f"{figures[found[1]]:g} and {value:g}")
        figures[found[1]] = value
    if reason:
        if figures:
            raise MismatchError(f"{path}: prints figures and 'no figure' both")
        return {}, reason
    if not figures:
        return {}, f"no figure and no reason printed; the log ends: {last[:160] or '(empty)'}"
    if missing := [name for name in FIGURES if name not in figures]:
        raise MismatchError(f"{path}: prints {', '.join(figures)} but not {', '.join(missing)}")
    if figures["trim_code"] != int(figures["trim_code"]):
        raise MismatchError(f"{path}: trim_code {figures['trim_code']:g} is not a whole number")
    worse = max(figures["ripple_0c_mvpp"], figures["ripple_70c_mvpp"])
    if not math.isclose(figures["ripple_mvpp"], worse, rel_tol=1e-5, abs_tol=1e-9):
        raise MismatchError(f"{path}: ripple_mvpp {figures['ripple_mvpp']:g} is not the worse of "
                            f"0 C ({figures['ripple_0c_mvpp']:g}) and 70 C "
                            f"({figures['ripple_70c_mvpp']:g})")
    return figures, ""


def read(folder) -> tuple[list, set]:
    """Every sample under FOLDER, in seed order, checked against values.csv; and the netlists."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MismatchError(f"{folder}: no such folder (run `make mismatch` first)")
    values, netlists = read_values(folder)
    runs = folder / "spec" / BENCH
    samples = []
    for run in sorted(runs.iterdir()) if runs.is_dir() else []:
        found = _FOLDER.match(run.name)
        if run.is_dir() and found:
            figures, reason = read_log(run / "command.log")
            samples.append(Sample(run.name, found["corner"], int(found["seed"]), figures, reason))
    if not samples:
        raise MismatchError(f"{runs}: no sample folders (CORNER_sample_SEED): was the run made "
                            "with --samples?")
    samples.sort(key=lambda s: (s.corner, s.seed))
    logged = {s.folder: s for s in samples}
    if stray := [key for key in values if key not in logged]:
        raise MismatchError(f"values.csv lists {', '.join(stray)}, which has no run folder")
    for key, value in values.items():
        s = logged[key]
        if not s.converged:
            raise MismatchError(f"values.csv gives {key} {value:g} mVpp, but its log has no figure "
                                f"({s.reason})")
        if not math.isclose(value, s.figures["ripple_mvpp"], rel_tol=1e-9, abs_tol=1e-12):
            raise MismatchError(f"{key}: values.csv gives {value:g} mVpp, its log "
                                f"{s.figures['ripple_mvpp']:g}")
    if values and len(values) != len(samples):
        raise MismatchError(f"values.csv lists {len(values)} samples of {len(samples)} run folders")
    return samples, netlists


def summarise(samples: list) -> Summary:
    """Spread of the codes, worst residue and ripple over the samples whose trim converged; the
    count of samples out of range (failed, or |code| > 31)."""
    good = [s for s in samples if s.converged]
    codes = [s.code for s in good]

    def worst(name):
        return max(good, key=lambda s: s.figures[name], default=None)

    residue = max(good, key=lambda s: abs(s.figures["residue_uv"]), default=None)
    ripple, cold, hot = worst("ripple_mvpp"), worst("ripple_0c_mvpp"), worst("ripple_70c_mvpp")
    return Summary(
        samples=len(samples),
        out_of_range=sum(not s.in_range for s in samples),
        code_min=min(codes, default=None),
        code_max=max(codes, default=None),
        code_mean=statistics.fmean(codes) if codes else None,
        code_sigma=statistics.stdev(codes) if len(codes) > 1 else None,
        worst_residue_uv=residue.figures["residue_uv"] if residue else None,
        worst_residue_seed=residue.seed if residue else None,
        worst_ripple_mvpp=ripple.figures["ripple_mvpp"] if ripple else None,
        worst_ripple_seed=ripple.seed if ripple else None,
        worst_ripple_0c_mvpp=cold.figures["ripple_0c_mvpp"] if cold else None,
        worst_ripple_0c_seed=cold.seed if cold else None,
        worst_ripple_70c_mvpp=hot.figures["ripple_70c_mvpp"] if hot else None,
        worst_ripple_70c_seed=hot.seed if hot else None,
    )


def _cell(value, form):
    return "n/a" if value is None else format(value, form)


def table(samples: list, netlists: set) -> str:
    """The Markdown text: one line a sample, then the summary."""
    s = summarise(samples)
    lines = ["| corner | seed | trim code | slope (uV/code) | residue (uV) | ripple 0 C (mVpp) "
             "| ripple 70 C (mVpp) | in range | reason |",
             "|---|---|---|---|---|---|---|---|---|"]
    for one in samples:
        if one.converged:
            f = one.figures
            lines.append(f"| {one.corner} | {one.seed} | {one.code:+d} | {f['trim_slope_uv']:.4g} "
                         f"| {f['residue_uv']:.4g} | {f['ripple_0c_mvpp']:.4g} "
                         f"| {f['ripple_70c_mvpp']:.4g} | {'yes' if one.in_range else 'NO'} "
                         f"| {'' if one.in_range else f'code outside {CODE_MIN}..{CODE_MAX}'} |")
        else:
            reason = one.reason.replace("|", r"\|")
            lines.append(f"| {one.corner} | {one.seed} | - | - | - | - | - | NO (miss) "
                         f"| {reason} |")
    converged = sum(one.converged for one in samples)
    netlist = ", ".join(sorted(netlists)) or ("not recorded (signoff writes no row values when "
                                              "a sample fails)")
    lines += [
        "",
        f"- netlist (values.csv): {netlist}",
        f"- samples: {s.samples}; out of range or failed: {s.out_of_range}",
        f"- trim code over the {converged} that converged: min {_cell(s.code_min, '+d')}, "
        f"max {_cell(s.code_max, '+d')}, mean {_cell(s.code_mean, '+.2f')}, "
        f"sigma {_cell(s.code_sigma, '.2f')} (sample standard deviation, n - 1)",
        f"- worst residue: {_cell(s.worst_residue_uv, '.4g')} uV "
        f"(seed {_cell(s.worst_residue_seed, 'd')})",
        f"- worst ripple at 0 C: {_cell(s.worst_ripple_0c_mvpp, '.4g')} mVpp "
        f"(seed {_cell(s.worst_ripple_0c_seed, 'd')}); at 70 C: "
        f"{_cell(s.worst_ripple_70c_mvpp, '.4g')} mVpp (seed {_cell(s.worst_ripple_70c_seed, 'd')})",
        f"- worst ripple (worse of 0 and 70 C): {_cell(s.worst_ripple_mvpp, '.4g')} mVpp "
        f"(seed {_cell(s.worst_ripple_seed, 'd')})",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m lfp.mismatch FOLDER OUT.md", file=sys.stderr)
        return 2
    try:
        samples, netlists = read(argv[0])
    except MismatchError as exc:
        print(f"mismatch: {exc}", file=sys.stderr)
        return 2
    text = table(samples, netlists)
    out = Path(argv[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

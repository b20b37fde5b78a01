"""lfp.mismatch on small folders laid out as signoff sim leaves them (tests/cases/mismatch_*)."""
import math
import re
from pathlib import Path

import pytest

from lfp import mismatch as mm

CASES = Path(__file__).parent / "cases"


def sample(seed, code, residue, r0, r70):
    figures = {"trim_code": code, "trim_slope_uv": 100.0, "residue_uv": residue,
               "ripple_0c_mvpp": r0, "ripple_70c_mvpp": r70, "ripple_mvpp": max(r0, r70)}
    return mm.Sample(f"tt_sample_{seed}", "tt", seed, figures)


def miss(seed, reason="the offset needs code 35.2, outside the trim range"):
    return mm.Sample(f"tt_sample_{seed}", "tt", seed, {}, reason)


GOOD_LOG = ("trim_code = -3\ntrim_slope_uv = 99.5\nresidue_uv = 8.25\nripple_0c_mvpp = 15.5\n"
            "ripple_70c_mvpp = 16.25\nripple_mvpp = 16.25\n")


def folder(tmp_path, logs, values=()):
    """A --out folder as signoff sim leaves it: {seed: command.log text or None for no log},
    and the ripple rows of values.csv as (seed, value) or whole lists of fields."""
    for seed, text in logs.items():
        run = tmp_path / "spec" / "ripple" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        if text is not None:
            (run / "command.log").write_text(text)
    (tmp_path / "spec").mkdir(exist_ok=True)
    rows = ["row,where,value,unit,netlist"]
    rows += [",".join(map(str, v)) if isinstance(v, list) else f"ripple,tt sample {v[0]},{v[1]},mVpp,layout"
             for v in values]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return tmp_path


# ---------------------------------------------------------------- known answers, both orders

def test_summary_known_answers_in_both_orders():
    # the largest |residue| is negative (-40.2) and the largest signed residue (+31) is not it;
    # the worst ripple (33.3 at 70 C) is in another seed than the worst residue
    samples = [sample(1, 5, -12.5, 20.1, 22.4), sample(2, -9, 31.0, 18.7, 33.3), miss(3),
               sample(4, 12, -40.2, 30.5, 27.9)]
    for order in (samples, samples[::-1]):
        s = mm.summarise(order)
        assert (s.samples, s.out_of_range) == (4, 1)
        assert (s.code_min, s.code_max) == (-9, 12)
        assert s.code_mean == pytest.approx(8 / 3)
        assert s.code_sigma == pytest.approx(math.sqrt(((5 - 8 / 3) ** 2 + (-9 - 8 / 3) ** 2
                                                        + (12 - 8 / 3) ** 2) / 2))
        assert (s.worst_residue_uv, s.worst_residue_seed) == (-40.2, 4)
        assert (s.worst_ripple_mvpp, s.worst_ripple_seed) == (33.3, 2)


def test_summary_worst_positive_residue_and_ripple_at_0c():
    samples = [sample(1, -20, 44.0, 41.0, 12.0), sample(2, 3, -43.9, 12.0, 40.9)]
    for order in (samples, samples[::-1]):
        s = mm.summarise(order)
        assert (s.worst_residue_uv, s.worst_residue_seed) == (44.0, 1)
        assert (s.worst_ripple_mvpp, s.worst_ripple_seed) == (41.0, 1)
        assert (s.code_min, s.code_max, s.out_of_range) == (-20, 3, 0)


def test_code_outside_range_counts_and_one_code_has_no_sigma():
    s = mm.summarise([sample(1, 32, 10.0, 5.0, 6.0), miss(2)])
    assert s.out_of_range == 2
    assert s.code_sigma is None
    none = mm.summarise([miss(1)])
    assert (none.code_min, none.code_mean, none.worst_residue_uv, none.worst_ripple_mvpp) == (None,) * 4
    assert none.out_of_range == 1


@pytest.mark.parametrize("code, inside", [(31, True), (-31, True), (32, False), (-32, False),
                                          (0, True)])
def test_range_edges_on_both_signs(code, inside):
    assert sample(1, code, 1.0, 2.0, 3.0).in_range is inside
    assert mm.summarise([sample(1, code, 1.0, 2.0, 3.0)]).out_of_range == (0 if inside else 1)


def test_worst_ripple_at_each_temperature_in_both_orders():
    # the worst at 0 C (seed 1, 25.0) and at 70 C (seed 2, 31.5) are in different seeds, and the
    # worst overall is the 70 C one; neither is the seed with the worst residue
    samples = [sample(1, 2, 5.0, 25.0, 10.0), sample(2, -4, -6.0, 12.0, 31.5),
               sample(3, 1, 49.0, 24.9, 31.4)]
    for order in (samples, samples[::-1]):
        s = mm.summarise(order)
        assert (s.worst_ripple_0c_mvpp, s.worst_ripple_0c_seed) == (25.0, 1)
        assert (s.worst_ripple_70c_mvpp, s.worst_ripple_70c_seed) == (31.5, 2)
        assert (s.worst_ripple_mvpp, s.worst_ripple_seed) == (31.5, 2)
        assert (s.worst_residue_uv, s.worst_residue_seed) == (49.0, 3)
    text = mm.table(samples, {"layout"})
    assert "worst ripple at 0 C: 25 mVpp (seed 1); at 70 C: 31.5 mVpp (seed 2)" in text
    assert "- worst residue: 49 uV (seed 3)" in text


# ---------------------------------------------------------------- folders

def test_failed_sample_is_a_listed_miss_with_its_reason(tmp_path):
    samples, netlists = mm.read(CASES / "mismatch_miss")
    assert [s.seed for s in samples] == [20260001, 20260002, 20260003, 20260004]
    assert [s.in_range for s in samples] == [True, True, False, True]
    assert samples[2].reason == "the offset needs code 35.2, outside the trim range"
    assert netlists == set()
    s = mm.summarise(samples)
    assert (s.code_min, s.code_max, s.out_of_range) == (-9, 12, 1)
    assert (s.worst_residue_uv, s.worst_ripple_mvpp) == (-40.2, 33.3)
    out = tmp_path / "table.md"
    assert mm.main([str(CASES / "mismatch_miss"), str(out)]) == 0
    text = out.read_text()
    assert "| tt | 20260003 | - | - | - | - | - | NO (miss) | the offset needs code 35.2" in text
    assert "| tt | 20260002 | -9 |" in text
    assert "out of range or failed: 1" in text
    assert "min -9, max +12, mean +2.67, sigma 10.69" in text


def test_values_file_matches_the_logs():
    samples, netlists = mm.read(CASES / "mismatch_full")
    assert netlists == {"schematic"}
    assert [s.code for s in samples] == [-3, 7, 0]
    s = mm.summarise(samples)
    assert (s.worst_residue_uv, s.worst_residue_seed) == (-21.5, 20260002)
    assert (s.worst_ripple_mvpp, s.worst_ripple_seed) == (19.0, 20260002)


@pytest.mark.parametrize("case, words", [
    ("mismatch_garbled_values", "values.csv:2: '16.2x5' is not a number"),
    ("mismatch_garbled_log", "command.log:3: residue_uv: '8.2.5' is not a number"),
    ("mismatch_novalues", "no values file"),
    ("mismatch_disagree", "values.csv gives 17.25 mVpp, its log 16.25"),
    ("mismatch_nonesuch", "no such folder"),
])
def test_bad_folders_fail_clearly(case, words, tmp_path, capsys):
    with pytest.raises(mm.MismatchError, match=re.escape(words)):
        mm.read(CASES / case)
    out = tmp_path / "table.md"
    assert mm.main([str(CASES / case), str(out)]) == 2
    assert "mismatch: " in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- misses and bad folders made here

def test_log_without_figure_or_reason_is_a_miss_that_quotes_the_log(tmp_path):
    # a time-out leaves a log without figures; a run that never started leaves no log
    samples, _ = mm.read(folder(tmp_path, {11: GOOD_LOG, 12: "ngspice: still running\n", 13: None}))
    assert [(s.seed, s.converged) for s in samples] == [(11, True), (12, False), (13, False)]
    assert samples[1].reason == "no figure and no reason printed; the log ends: ngspice: still running"
    assert samples[2].reason == "no command.log: the bench did not run"
    assert mm.summarise(samples).out_of_range == 2


def test_seeds_sort_by_number_not_by_name(tmp_path):
    samples, _ = mm.read(folder(tmp_path, {9: GOOD_LOG, 10: GOOD_LOG, 100: GOOD_LOG}))
    assert [s.seed for s in samples] == [9, 10, 100]


@pytest.mark.parametrize("logs, values, words", [
    ({1: GOOD_LOG.replace("ripple_70c_mvpp = 16.25\n", "")}, [],
     "prints trim_code, trim_slope_uv, residue_uv, ripple_0c_mvpp, ripple_mvpp but not ripple_70c_mvpp"),
    ({1: GOOD_LOG + "ripple: no figure: trim slope 20 uV/code\n"}, [],
     "prints figures and 'no figure' both"),
    ({1: GOOD_LOG.replace("trim_code = -3", "trim_code = -3.5")}, [],
     "trim_code -3.5 is not a whole number"),
    ({1: GOOD_LOG.replace("ripple_mvpp = 16.25", "ripple_mvpp = 15.5")}, [],
     "ripple_mvpp 15.5 is not the worse of 0 C (15.5) and 70 C (16.25)"),
    ({1: GOOD_LOG + "residue_uv = -8.25\n"}, [], "residue_uv printed twice, 8.25 and -8.25"),
    ({1: GOOD_LOG.replace("residue_uv = 8.25", "residue_uv = nan")}, [],
     "residue_uv: 'nan' is not a number"),
    ({1: GOOD_LOG}, [(1, 16.25), (2, 16.25)], "values.csv lists tt_sample_2, which has no run folder"),
    ({1: GOOD_LOG, 2: GOOD_LOG}, [(1, 16.25)], "values.csv lists 1 samples of 2 run folders"),
    ({1: GOOD_LOG, 2: "ripple: no figure: capture: no clock\n"}, [(1, 16.25), (2, 16.25)],
     "values.csv gives tt_sample_2 16.25 mVpp, but its log has no figure (capture: no clock)"),
    ({1: GOOD_LOG}, [(1, 16.25), (1, 16.25)], "sample 'tt sample 1' is listed twice"),
    ({1: GOOD_LOG}, [["ripple", "tt sample 1", "16.25", "Vpp", "layout"]], "unit 'Vpp', expected 'mVpp'"),
    ({1: GOOD_LOG}, [["ripple", "tt", "16.25", "mVpp", "layout"]], "where 'tt' names no sample"),
    ({1: GOOD_LOG}, [["ripple", "tt sample 1", "16.25", "mVpp"]], "4 fields, expected 5"),
    ({}, [], "no sample folders"),
])
def test_garbled_or_inconsistent_folders_fail(tmp_path, logs, values, words):
    with pytest.raises(mm.MismatchError, match=re.escape(words)):
        mm.read(folder(tmp_path, logs, values))


def test_values_file_with_another_header_fails(tmp_path):
    where = folder(tmp_path, {1: GOOD_LOG})
    (where / "spec" / "values.csv").write_text("row,where,value\n")
    with pytest.raises(mm.MismatchError, match=re.escape("header ['row', 'where', 'value']")):
        mm.read(where)
    (where / "spec" / "values.csv").write_text("")
    with pytest.raises(mm.MismatchError, match="header missing"):
        mm.read(where)


def test_usage_needs_two_arguments(capsys):
    assert mm.main(["only-one"]) == 2
    assert "usage" in capsys.readouterr().err

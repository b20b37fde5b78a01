"""The channel bench's refusal (lfp.post.refuse_unfollowing) and the function band it reads from
the locked limits: known answers, a gain on each side of the band, a missing or garbled file."""
import pytest

from lfp import post


def test_band_from_the_lock():
    assert post.function_band() == (39.0, 41.0)


def test_band_missing_file(tmp_path):
    with pytest.raises(post.BenchError, match="cannot read"):
        post.function_band(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ("[[spec]\nname = ", "cannot read"),
    ('[[spec]]\nname = "function"\nmin = 39.0\nmax = 41.0\n'
     '[[spec]]\nname = "function_tt"\nmin = 38.0\nmax = 41.0\n', "not one band"),
    ('[[spec]]\nname = "function"\nmin = 39.0\n', "not one band"),
    ('[[spec]]\nname = "gain"\nmin = 39.0\nmax = 41.0\n', "not one band"),
])
def test_band_garbled_ambiguous_or_incomplete(tmp_path, text, message):
    f = tmp_path / "limits.toml"
    f.write_text(text)
    with pytest.raises(post.BenchError, match=message):
        post.function_band(f)


@pytest.mark.parametrize("gain", [39.8, 39.0, 41.0])
def test_not_following_inside_the_band_is_refused(gain):
    with pytest.raises(post.BenchError, match="does not follow"):
        post.refuse_unfollowing({"follows": 0, "gain_db": gain}, (39.0, 41.0))


@pytest.mark.parametrize("gain", [33.9, 38.99, 41.01, 46.0])
def test_not_following_outside_the_band_keeps_its_figure(gain):
    out = {"follows": 0, "gain_db": gain}
    assert post.refuse_unfollowing(out, (39.0, 41.0)) is out


def test_following_keeps_its_figure():
    out = {"follows": 1, "gain_db": 39.8}
    assert post.refuse_unfollowing(out, (39.0, 41.0)) is out


def test_channel_without_its_clock_pins_fails(tmp_path, monkeypatch):
    # bench channel's clock pins are phi1c/phi2c; a run that saved neither gives no figure
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "run.sp").write_text(".param vdd=1.8\n.param vid=2m fin=300 ten=1.1m tend=6m toff=6.18m\n")
    (tmp_path / "tran.txt").write_text(" time v(outp) v(outn)\n 0 0.75 0.75\n 1e-6 0.76 0.74\n")
    with pytest.raises(post.BenchError, match="no column for the clock pins"):
        post.channel(post.Run(tmp_path))


def test_cold_start_known_answers():
    # unpowered with the electrodes there: a cold start
    post.check_cold_start(0.0, 0.9, 1.8)
    post.check_cold_start(0.17, 0.81, 1.8)


@pytest.mark.parametrize("vdd0, cm0, match", [
    (1.8, 0.9, "not a cold start"),        # powered at the first point
    (0.2, 0.9, "not a cold start"),        # over the 10 % bound
    (0.0, 0.0, "not there before"),        # the electrodes' common mode ramping with the supply
    (0.0, 0.8, "not there before"),
])
def test_cold_start_refuses_another_start(vdd0, cm0, match):
    with pytest.raises(post.BenchError, match=match):
        post.check_cold_start(vdd0, cm0, 1.8)

"""Bench gain from the power-down state (lfp.post.gain, _after_enable): the gain over one period of
the input tone from 1.5 ms after EN, and the OTA inputs' and outputs' common modes at that window's
start. Known answers on written runs: a tone of 100 x the input only inside the window reads 40 dB,
where a window taken at the run's end or 1 ms early would read otherwise, and the gains swapped
read 20 dB; a run that ends before the window's end, a missing waveform file and a start off the
power-down state fail."""
import math

import numpy as np
import pytest

from lfp import measure as m
from lfp import post

VDD, VID, FIN, TEN = 1.8, 100e-6, 100.0, 20e-6
T0 = TEN + post.WAKE_AFTER          # the window's start
T1 = T0 + 1.0 / FIN                 # its end


def _write(tmp_path, tend=T1 + 2e-3, start=(VDD, 0.0, 0.0, 0.0), inside=100.0, outside=10.0,
           cm0=0.0):
    """A run whose differential output is `inside` x the input in [T0, T1] and `outside` x it
    elsewhere; gp/gn ramp from cm0 to 0.7 V over the run, op/on sit at 0.75 V."""
    (tmp_path / "run.sp").write_text(f".param vdd={VDD}\n.param vid=100u fin=100\n.param ten=20u\n")
    ch1, ch2, en, rst = start
    (tmp_path / "start.txt").write_text(f"ch1 = {ch1}\nch2 = {ch2}\nen = {en}\nrst = {rst}\n")
    (tmp_path / "run.log").write_text("ngspice\n")
    t = np.linspace(0.0, tend, 40001)
    gain = np.where((t >= T0) & (t <= T1), inside, outside)
    v = gain * VID * np.sin(2 * math.pi * FIN * t)
    cm_in = cm0 + (0.7 - cm0) * t / tend
    cols = {"time": t, "v(outp)": 0.75 + v / 2, "v(outn)": 0.75 - v / 2,
            "v(xdut.xch.gp)": cm_in, "v(xdut.xch.gn)": cm_in,
            "v(xdut.op)": np.full_like(t, 0.75), "v(xdut.on)": np.full_like(t, 0.75)}
    lines = [" ".join(cols)] + [" ".join(f"{cols[k][i]:.15e}" for k in cols) for i in range(t.size)]
    (tmp_path / "tran.txt").write_text("\n".join(lines) + "\n")
    return post.Run(tmp_path), tend


def test_the_window_from_wake_after_reads_the_gain_there(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, tend = _write(tmp_path)
    out = post.gain(run)
    assert out["gain_db"] == pytest.approx(40.0, abs=0.02)
    assert out["cm_in_v"] == pytest.approx(0.7 * T0 / tend, abs=1e-4)
    assert out["cm_out_v"] == pytest.approx(0.75, abs=1e-9)
    assert out["cm_in_start_v"] == pytest.approx(0.0, abs=1e-12)


def test_the_gain_outside_the_window_is_not_read(tmp_path, monkeypatch):
    # the same run with the gains swapped: 20 dB inside the window, 40 dB outside it
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, _ = _write(tmp_path, inside=10.0, outside=100.0)
    assert post.gain(run)["gain_db"] == pytest.approx(20.0, abs=0.1)


def test_a_start_with_ch1_low_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, _ = _write(tmp_path, start=(0.0, 0.0, 0.0, 0.0))
    with pytest.raises(post.BenchError, match="ch1 is 0.000 V, expected high"):
        post.gain(run)


def test_a_start_with_en_high_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, _ = _write(tmp_path, start=(VDD, 0.0, VDD, 0.0))
    with pytest.raises(post.BenchError, match="en is 1.800 V, expected low"):
        post.gain(run)


def test_a_run_that_ends_before_the_window_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, _ = _write(tmp_path, tend=T1 - 1e-3)
    with pytest.raises(post.BenchError, match="before the gain window's end"):
        post.gain(run)


def test_a_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, _ = _write(tmp_path)
    (tmp_path / "tran.txt").unlink()
    with pytest.raises(m.MeasureError, match="does not exist"):
        post.gain(run)


@pytest.mark.parametrize("cm0", [0.25, 0.75])
def test_a_start_with_the_inputs_up_is_not_the_power_down(tmp_path, monkeypatch, cm0):
    # the inputs already near the outputs' common mode: the run would not test the wake
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, _ = _write(tmp_path, cm0=cm0)
    with pytest.raises(post.BenchError, match="not at the discharged power-down state"):
        post.gain(run)


def test_a_start_just_under_the_bound_passes(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    run, _ = _write(tmp_path, cm0=0.15)
    assert post.gain(run)["cm_in_start_v"] == pytest.approx(0.15, abs=1e-9)

"""lfp.model: each equation on a known answer, both signs and orders, and missing parameters."""
import math

import numpy as np
import pytest

from lfp import model


def params(**kw):
    base = dict(ratio=100.0, t_fc=1e12, f_t=1e12, s_white=10e-9, f_corner=0.0,
                vos=1.0e-3, step=-0.1e-3, h_sup_f=np.array([1.0, 1e3, 4e3, 1e6, 1e7]),
                h_sup=np.array([1e-3, 1e-3, 1e-3, 1e-2, 1e-2]))
    base.update(kw)
    return model.Params(**base)


def test_gain_loop_and_edge_loss():
    assert model.gain(params(), 100.0) == pytest.approx(100.0, rel=1e-8)
    # a loop gain of 1 at fc halves the gain
    assert model.gain(params(t_fc=1.0), 100.0) == pytest.approx(50.0, rel=1e-8)
    # 4 fc tau = 0.5: half of every half period lost to the edge
    f_t = 4 * 4000.0 / (0.5 * 2 * math.pi)
    assert model.gain(params(f_t=f_t), 100.0) == pytest.approx(50.0, rel=1e-8)
    # pseudo-resistor high-pass: -3 dB at f_hp
    assert model.gain(params(f_hp=0.5), 0.5) == pytest.approx(100 / math.sqrt(2), rel=1e-8)
    assert model.gain_db(params(), 100.0) == pytest.approx(40.0, abs=1e-6)


def test_noise_folding():
    p = params()
    assert model.chopped_density(p) == pytest.approx(10e-9, rel=1e-12)
    assert model.irn(p) == pytest.approx(10e-9 * math.sqrt(299.0), rel=1e-12)
    # flicker corner at fc: S(k fc) = s^2 (1 + 1/k); folded: s^2 (1 + sum w_k / k + rest / 15)
    p = params(f_corner=4000.0)
    k = np.arange(1, 16, 2)
    w = 8 / (math.pi ** 2 * k ** 2)
    want = 10e-9 * math.sqrt(1 + float(np.sum(w / k)) + (1 - w.sum()) / 15)
    assert model.chopped_density(p) == pytest.approx(want, rel=1e-12)
    # out of band the static density shows its flicker; in band the folded level
    d = model.density(p, np.array([10.0, 1e5]))
    assert d[0] == pytest.approx(want) and d[1] == pytest.approx(10e-9 * math.sqrt(1.04))


def test_ripple_trim_both_signs():
    p = params()
    assert model.trim_code(p) == 10
    r, pp = model.ripple(p, 10)
    assert abs(r) < 1e-12 and pp == pytest.approx(0.0, abs=1e-12)
    p = params(vos=-1.0e-3, step=-0.1e-3)
    assert model.trim_code(p) == -10
    r, pp = model.ripple(p, 0)
    assert r == pytest.approx(-1.0e-3) and pp == pytest.approx(2.0e-3)
    # edge residue adds to the peak-to-peak, not to the signed ripple
    r, pp = model.ripple(params(edge_pp=0.3e-3), 0)
    assert r == pytest.approx(1.0e-3) and pp == pytest.approx(2.3e-3)


def test_ripple_temperature_worst_end():
    # offset drifts +1 uV/K: at 70 C the residue is +43 uV, at 0 C -27 uV; the worst is 70 C
    p = params(vos_tc=1e-6)
    assert model.trimmed_pp(p, 10) == pytest.approx(2 * 43e-6, rel=1e-9)
    p = params(vos_tc=-1e-6)
    assert model.trimmed_pp(p, 10) == pytest.approx(2 * 43e-6, rel=1e-9)
    # step drift: at 70 C the step is 43% larger
    p = params(step_tc=0.01)
    r70, _ = model.ripple(p, 10, 70.0)
    assert r70 == pytest.approx(1e-3 - 1e-3 * 1.43, rel=1e-9)


def test_offset_referred_to_input():
    p = params(vos=1.03e-3)
    assert model.trim_code(p) == 10
    assert model.offset(p) == pytest.approx(0.03e-3 * 1.01, rel=1e-9)


def test_agreement_both_orders():
    assert model.agreement(6e-3, 4e-3) == pytest.approx(2e-3 / 5e-3)
    assert model.agreement(4e-3, 6e-3) == pytest.approx(2e-3 / 5e-3)
    assert model.agreement(30e-3, 40e-3) == pytest.approx(10e-3 / 10e-3)
    assert model.agreement(40e-3, 30e-3) == pytest.approx(10e-3 / 7.5e-3)


def test_supply_rejection():
    p = params()
    # in band: (2/pi) |H(fc)| = 0.637 mV/V against a gain of 100: 20 log10(100 / 6.37e-4)
    assert model.psrr_db(p, 100.0) == pytest.approx(20 * math.log10(100 / (2 / math.pi * 1e-3)))
    # out of band: the table itself
    assert model.supply_out(p, 1e6) == pytest.approx(1e-2)


def test_missing_or_bad_parameters_fail():
    with pytest.raises(model.ModelError, match="ratio"):
        params(ratio=None)
    with pytest.raises(model.ModelError, match="s_white"):
        params(s_white=float("nan"))
    with pytest.raises(model.ModelError, match="dead"):
        params(step=0.0)
    with pytest.raises(model.ModelError, match="table"):
        model.supply_out(params(h_sup_f=np.zeros(0), h_sup=np.zeros(0)), 100.0)
    with pytest.raises(model.ModelError, match="cover"):
        model.supply_out(params(), 2e7)
    with pytest.raises(model.ModelError):
        model.ripple(params(), 40)
    with pytest.raises(model.ModelError):
        model.agreement(float("nan"), 1e-3)
    with pytest.raises(TypeError):
        model.Params(ratio=100.0)

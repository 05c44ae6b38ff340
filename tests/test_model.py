"""Tests of the model's algebra and fit (model/fit.py) and of its step deck (model/step.py) on synthetic data."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import fit as mf  # noqa: E402
from model import step as ms  # noqa: E402

T = 5e-9
FREF = 200e6


def test_bw_exact_hz_at_the_row_limits():
    # the architecture's figures: 3 MHz at beta 0.090, 18 MHz at 0.424 (200 MHz reference)
    assert mf.bw_mhz(0.090, FREF) == pytest.approx(3.0, abs=0.02)
    assert mf.bw_mhz(0.424, FREF) == pytest.approx(18.0, abs=0.05)


def test_bw_is_the_minus_3db_point_of_h():
    for beta in (0.05, 0.15, 0.265, 0.424, 0.6):
        f = mf.bw_mhz(beta, FREF) * 1e6
        w = 2 * math.pi * f / FREF
        assert mf.h_mag2(beta, w) == pytest.approx(0.5, rel=1e-9)
        assert mf.h_mag2(beta, 0.5 * w) > 0.5 > mf.h_mag2(beta, 1.5 * w)


def test_bw_is_not_the_small_beta_formula():
    # beta f_ref / 2 pi holds only for small beta (design review R7): 0.424 gives 13.5 MHz there, 18 MHz exactly
    assert mf.bw_mhz(0.424, FREF) > 1.3 * 0.424 * FREF / (2 * math.pi) / 1e6


def synthetic(vdd=1.8, cap=1.3e-12):
    """Eight bands with 1/D exactly quadratic in vctrl, a pump with q linear in vctrl, a pi table."""
    v = np.linspace(0.19 * vdd, 0.739 * vdd, 4)
    coef = []
    D = np.zeros((8, 4))
    for b in range(8):
        a, g, c = 1.2e-3 / (1 + 0.3 * b), 3.3e-3 / (1 + 0.3 * b), -2.0e-4 / (1 + 0.3 * b)
        coef.append((a, g, c))
        D[b] = 1.0 / (a + g * v + c * v * v)
    pv = np.linspace(0.19 * vdd, 0.739 * vdd, 3)
    q = 40e-18 + 15e-18 * pv                         # C per ps of error
    slope = q / cap                                  # V a cycle per ps
    pid = 320 + 4.3 * np.arange(16)
    return mf.fit(vdd, v, D, pv, slope, np.full(3, cap), pid), coef


def test_fit_recovers_the_line_and_pump():
    p, coef = synthetic()
    for b in range(8):
        assert p['a'][b] == pytest.approx(coef[b][0], rel=1e-6)
        assert p['g'][b] == pytest.approx(coef[b][1], rel=1e-6)
        assert p['c'][b] == pytest.approx(coef[b][2], rel=1e-4, abs=1e-12)
    assert p['q0'] == pytest.approx(40e-18, rel=1e-6)
    assert p['q1'] == pytest.approx(15e-18, rel=1e-6)
    assert p['q2'] == pytest.approx(0.0, abs=1e-23)
    assert p['cap'] == pytest.approx(1.3e-12)


def test_beta_at_lock_is_k_dl_icp_over_c():
    p, coef = synthetic()
    locks = mf.beta_at_lock(p, T)
    assert locks, "some band holds T"
    for b, (v, beta) in locks.items():
        a, g, c = coef[b]
        assert 12 / (a + g * v + c * v * v) == pytest.approx(T * 1e12, rel=1e-6)
        kdl = (g + 2 * c * v) / (a + g * v + c * v * v) ** 2            # |dD/dv|, ps/V
        assert beta == pytest.approx(12 * kdl * (40e-18 + 15e-18 * v) / 1.3e-12, rel=1e-5)


def test_search_band_rule():
    p, _ = synthetic()
    b = mf.search_band(p, T)
    assert 12 * mf.stage_delay(p, b, p['vhi']) < 6 / 7 * T * 1e12
    if b < 7:
        assert 12 * mf.stage_delay(p, b + 1, p['vhi']) >= 6 / 7 * T * 1e12


def test_beta_from_a_synthetic_step():
    rng = np.random.default_rng(1)
    for beta in (0.09, 0.2, 0.424):
        y = mf.step_response(beta, 20.0, 16) + rng.normal(0, 0.01, 16)
        assert mf.beta_from_step(y, 20.0) == pytest.approx(beta, rel=0.01)


def test_model_step_deck_gives_the_fitted_beta(tmp_path):
    # the Verilog-A line and filter (openvaf, ngspice) on synthetic parameters: the step's beta is the algebra's
    p, _ = synthetic()
    r = ms.step(p, 'synthetic', size=20.0, workdir=str(tmp_path))
    beta = mf.beta_from_step(r['dline'], 20.0)
    assert r['dline'][0] == pytest.approx(0.0, abs=1e-3)
    assert beta == pytest.approx(mf.beta_at_lock(p, T)[r['band']][1], rel=0.02)


def test_model_step_from_lock_with_a_static_error(tmp_path):
    # with the pump's static error e0 the loop rests at 12 D = T + e0: the step starts there, so the edge of the
    # step sees no change and the decay is still (1 - beta)
    p, _ = synthetic()
    p['e0'] = 9.0
    r = ms.step(p, 'synthetic', size=20.0, workdir=str(tmp_path))
    assert 12 * mf.stage_delay(p, r['band'], r['vlock']) == pytest.approx(T * 1e12 + 9.0, rel=1e-6)
    assert r['dline'][0] == pytest.approx(0.0, abs=1e-3)
    assert mf.beta_from_step(r['dline'], 20.0) == pytest.approx(mf.beta_at(p, r['band'], r['vlock']), rel=0.02)

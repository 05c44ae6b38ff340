"""Tests of measure/jitter.py: a source of known spectrum through a known sensitivity gives the known rms (and a
factor of 2 in either is told apart), the loop's transfer factors at their limits, and the reading of .noise
output: tests/cases/jitter_noise_raw.txt (ngspice's ASCII raw of tests/cases/jitter_noise.cir: a kit nfet and a
1 kohm resistor summed into a noiseless 1 ohm) read, and a missing or garbled copy refused.
Tolerances: 1e-3 relative on closed forms (the trapezoid over 2001 log points and a 201-point time window).
"""
import math
import os

import numpy as np
import pytest

from measure import jitter as mj

HERE = os.path.dirname(os.path.abspath(__file__))
RAW = os.path.join(HERE, 'cases', 'jitter_noise_raw.txt')
K_B, TEMP = 1.380649e-23, 300.15
F_REF = 200e6
TOL = 1e-3


def window(gamma, width=100e-12, n=201):
    """A sensitivity gamma (s/C) flat over a window of `width`, zero at its two ends' outside."""
    t = np.linspace(0.0, width, n)
    return t, np.full(n, gamma)


def white_rms(gamma, s_w, width=100e-12):
    """Closed form: per-edge variance s_w/2 gamma^2 width, flat over 0..f_ref/2, integrated 10 kHz..100 MHz."""
    return math.sqrt(gamma ** 2 * s_w * width / F_REF * (mj.F_HI - mj.F_LO))


def flicker_rms(gamma, k_fl, width=100e-12):
    """Closed form: S(f) = k/f coherent over the window: (gamma width)^2 k ln(f_hi / f_lo)."""
    return math.sqrt((gamma * width) ** 2 * k_fl * math.log(mj.F_HI / mj.F_LO))


F = np.logspace(4, 8, 17)


def estimate(gamma, s_w, k_fl):
    t, g = window(gamma)
    fl = np.outer(k_fl / F, np.ones_like(t))
    sf, sw = mj.device_terms(t, g, fl, np.full(len(t), s_w), F_REF)
    return mj.rms(F, sf + sw)


@pytest.mark.parametrize("gamma,s_w,k_fl", [(1e4, 1e-22, 0.0), (2e4, 0.0, 1e-16), (5e3, 3e-23, 4e-17)])
def test_known_source_known_rms(gamma, s_w, k_fl):
    want = math.sqrt(white_rms(gamma, s_w) ** 2 + flicker_rms(gamma, k_fl) ** 2)
    assert estimate(gamma, s_w, k_fl) == pytest.approx(want, rel=TOL)


@pytest.mark.parametrize("gamma,s_w,k_fl", [(1e4, 1e-22, 0.0), (2e4, 0.0, 1e-16), (5e3, 3e-23, 4e-17)])
def test_factor_two_is_caught(gamma, s_w, k_fl):
    """A spectrum or a sensitivity off by 2 lands outside the tolerance of the closed form."""
    want = math.sqrt(white_rms(gamma, s_w) ** 2 + flicker_rms(gamma, k_fl) ** 2)
    for g, s, k in ((2 * gamma, s_w, k_fl), (gamma, 2 * s_w, 2 * k_fl)):
        got = estimate(g, s, k)
        assert abs(got / want - 1) > 100 * TOL


def test_white_spread_over_nyquist():
    """A white source's per-edge variance, integrated over 0..f_ref/2, is the variance."""
    t, g = window(1e4)
    _, sw = mj.device_terms(t, g, np.zeros((1, len(t))), np.full(len(t), 1e-22), F_REF)
    var = 0.5 * 1e-22 * 1e8 * 100e-12
    assert sw * F_REF / 2 == pytest.approx(var, rel=TOL)


def test_loop_factors():
    H0, H1 = np.array([0.0]), np.array([1.0])
    for k in (0, 4, 8):
        r = (k + 1) / 12
        assert mj.factor_stage(k, H0)[0] == pytest.approx(1 + k + (12 - k) * 0)
        assert mj.factor_stage(k, H1)[0] == pytest.approx(1 + k * (1 - r) ** 2 + (12 - k) * r ** 2)
        assert mj.factor_common(k, H0)[0] == pytest.approx((k + 1) ** 2)
        assert mj.factor_common(k, H1)[0] == pytest.approx(0.0)
        assert mj.factor_vctrl(k, H1)[0] == pytest.approx(r ** 2)
    # tap 8 above the bandwidth: the common source nine times in amplitude, a stage's own three (sqrt 9)
    assert math.sqrt(mj.factor_common(8, H0)[0]) == pytest.approx(9.0)
    assert math.sqrt(mj.factor_stage(8, H0)[0]) == pytest.approx(3.0)


def test_h_of_first_order_loop():
    beta = 0.2
    h = np.array([0.0] + [beta * (1 - beta) ** (k - 1) for k in range(1, 400)])
    H = mj.h_of_f(h, [0.0, 1e6], F_REF)
    assert abs(H[0]) == pytest.approx(1.0, rel=1e-9)
    w = 2 * math.pi * 1e6 / F_REF
    want = beta * np.exp(-1j * w) / (1 - (1 - beta) * np.exp(-1j * w))
    assert abs(H[1] - want) < 1e-9


def test_phase_noise_of_known_jitter():
    # 1 ps rms spread flat over 1 MHz at 600 MHz: S_x = 1e-24 / 1e6; L = (2 pi f0)^2 S_x / 2
    L = mj.phase_noise_dbc([1e-30], 600e6)[0]
    assert L == pytest.approx(10 * math.log10((2 * math.pi * 600e6) ** 2 * 1e-30 / 2), abs=1e-9)


def test_read_noise_case():
    raw = mj.read_raw(RAW)
    assert list(raw['frequency']) == [1e4, 1e5, 1e6]
    # the 1 kohm resistor's thermal current: 4 k T / R
    assert raw['onoise_rk'][0] ** 2 == pytest.approx(4 * K_B * TEMP / 1e3, rel=2e-3)
    fl, wh = mj.device_psd(raw, 'xr1')
    assert fl[0] > fl[1] > fl[2] > 0
    assert np.all(wh > 0)
    # total = flicker + white (amplitude densities squared)
    assert fl[0] + wh[0] == pytest.approx(raw['onoise.m.xr1.msky130_fd_pr__nfet_01v8'][0] ** 2, rel=1e-9)


def test_missing_noise_file(tmp_path):
    with pytest.raises(mj.NoiseFileError):
        mj.read_raw(str(tmp_path / 'none.raw'))


def test_truncated_noise_file(tmp_path):
    txt = open(RAW).read()
    p = tmp_path / 'cut.raw'
    p.write_text(txt[:len(txt) * 2 // 3])
    with pytest.raises(mj.NoiseFileError):
        mj.read_raw(str(p))


def test_garbled_noise_file(tmp_path):
    txt = open(RAW).read().splitlines()
    i = next(n for n, ln in enumerate(txt) if ln.startswith('Values:')) + 3
    txt[i] = '\tnot-a-number'
    p = tmp_path / 'bad.raw'
    p.write_text("\n".join(txt) + "\n")
    with pytest.raises(mj.NoiseFileError):
        mj.read_raw(str(p))


def test_noise_file_without_device(tmp_path):
    raw = mj.read_raw(RAW)
    with pytest.raises(mj.NoiseFileError):
        mj.device_psd(raw, 'xr2')


def test_nan_part_is_reported_and_total_kept(tmp_path):
    """ngspice leaves a device's channel part nan at Vds = 0 (-40 C): the file reads, the part is listed, the
    device's finite total is used; a nan total is refused."""
    txt = open(RAW).read().splitlines()
    names = [ln.split()[1] for ln in txt[txt.index('Variables:') + 1:txt.index('Values:')]]
    i_id = names.index('onoise.m.xr1.msky130_fd_pr__nfet_01v8.id')
    v0 = txt.index('Values:') + 1
    txt[v0 + i_id] = '\t-nan'
    p = tmp_path / 'nan.raw'
    p.write_text("\n".join(txt) + "\n")
    raw = mj.read_raw(str(p))
    assert mj.nan_parts(raw) == ['onoise.m.xr1.msky130_fd_pr__nfet_01v8.id']
    fl, wh = mj.device_psd(raw, 'xr1')
    assert np.all(np.isfinite(fl)) and np.all(np.isfinite(wh))
    i_tot = names.index('onoise.m.xr1.msky130_fd_pr__nfet_01v8')
    txt[v0 + i_tot] = '\tnan'
    p.write_text("\n".join(txt) + "\n")
    with pytest.raises(mj.NoiseFileError):
        mj.device_psd(mj.read_raw(str(p)), 'xr1')

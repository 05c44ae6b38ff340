"""Tests of the model's algebra and fit (model/fit.py), its step deck (model/step.py) and its spacing detector (the fit
of benches/model.py's spdet decks, model/spdet.va, model/start.py), on synthetic data."""
import math
import os
import re
import subprocess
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


def first_order_impulse(beta, n, delay=1):
    """h[k] of beta z^-delay / (1 - (1 - beta) z^-1): 0 before delay, then beta (1 - beta)^(k - delay)."""
    return np.array([0.0] * delay + [beta * (1 - beta) ** k for k in range(n - delay)])


def test_bw_from_impulse_of_a_first_order_loop():
    # the DTFT of beta z^-1 / (1 - (1 - beta) z^-1), cut where it has decayed to 1e-4 of its peak, falls 3 dB where
    # the closed form says
    for beta in (0.09, 0.129, 0.189, 0.291, 0.424):
        bw, h0, tail, cut, res = mf.bw_from_impulse(first_order_impulse(beta, 400), FREF)
        assert bw == pytest.approx(mf.bw_mhz(beta, FREF), rel=5e-4)
        assert h0 == pytest.approx(1.0, abs=5e-4)
        assert tail < 1e-3 and cut < 400 and abs(res) < 1e-12


def test_bw_from_impulse_ignores_a_pure_delay():
    # a whole period more of delay changes the phase of H, not its magnitude
    bw, _, _, _, _ = mf.bw_from_impulse(first_order_impulse(0.2, 220, delay=3), FREF)
    assert bw == pytest.approx(mf.bw_mhz(0.2, FREF), rel=5e-4)


def test_bw_from_impulse_of_two_first_order_sections():
    # two equal first-order sections in cascade: |H|^2 = (|H1|^2)^2, so H falls 3 dB where |H1|^2 = 1/sqrt 2
    beta = 0.2
    h1 = first_order_impulse(beta, 400)
    h = np.convolve(h1, h1)[:400]
    bw, _, _, _, _ = mf.bw_from_impulse(h, FREF)
    a = 1 - beta
    # |H1|^2 = beta^2 / (1 - 2 a cos w + a^2) = 1 / sqrt 2
    cw = (1 + a * a - math.sqrt(2) * beta * beta) / (2 * a)
    assert bw == pytest.approx(math.acos(cw) / (2 * math.pi) * FREF / 1e6, rel=5e-4)
    assert bw < mf.bw_mhz(beta, FREF)


def test_bw_from_impulse_refuses_a_response_that_has_not_decayed():
    with pytest.raises(ValueError, match="not decayed"):
        mf.bw_from_impulse(first_order_impulse(0.129, 24), FREF)
    # nor one whose end still moves
    h = first_order_impulse(0.2, 300)
    h[40:] += 1e-6 * np.arange(260)
    with pytest.raises(ValueError, match="not decayed"):
        mf.bw_from_impulse(h, FREF)


def test_bw_from_impulse_takes_off_a_settled_residue():
    # a level left at the end of the run (the simulator's residue) is taken off before the transform; taken off the
    # periods before it appeared too, a level of 2.3e-4 of the peak moves the -3 dB point by 0.3 %
    beta = 0.129
    h = first_order_impulse(beta, 300)
    h[60:] += 3e-5
    bw, _, _, _, res = mf.bw_from_impulse(h, FREF)
    assert res == pytest.approx(3e-5, rel=1e-3)
    assert bw == pytest.approx(mf.bw_mhz(beta, FREF), rel=4e-3)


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


def lagged_loop(beta, tau, n, size, steps=400):
    """The loop's equations, stepped in time: each cycle the pump moves the control by -beta e (in ps of line
    delay), the line follows through two lags tau (in T), and e is the line's delay over the next edge's travel
    (one cycle) less T; the reference's period is longer by size for the cycle of the step."""
    dt, u, x1, x2, e, out = 1.0 / steps, 0.0, 0.0, 0.0, -size, []
    for _ in range(n):
        u -= beta * e
        acc = 0.0
        for _ in range(steps):
            x1 += (u - x1) * dt / tau
            x2 += (x1 - x2) * dt / tau
            acc += x2 * dt
        out.append(acc)
        e = acc
    return np.array(out)


def test_model_step_with_the_bias_lag_follows_the_loop_equations(tmp_path):
    # two lags of T/2 on the line's bias and the travel's mean: the deck's response to a 600 ps step against the
    # equations stepped in time, within 3 % of the peak (the deck's window leaves out the pump window, 6 % of T)
    p, _ = synthetic()
    p['taua'] = p['taub'] = 0.5 * T
    r = ms.step(p, 'synthetic', size=600.0, workdir=str(tmp_path))
    beta = mf.beta_at_lock(p, T)[r['band']][1]
    ref = lagged_loop(beta, 0.5, 12, 600.0)
    assert r['dline'][0] == pytest.approx(0.0, abs=0.05)
    assert np.argmax(r['dline'][1:13]) == np.argmax(ref) == 2
    assert np.max(np.abs(r['dline'][1:13] - ref)) < 0.03 * np.max(ref)


# ---- the spacing detector's fit (benches/model.py, spdet decks) and its model (model/spdet.va, model/start.py)

def ladder_waves(segs_duty, r1=17e3, ron=1.2e3, c1=6e-12, r2=15e3, c2=2e-12, vdd=1.8, m0=1.15, y0=1.16,
                 tend=160e-9, dt=2e-12):
    """An averager as its equations: x = the XOR's rail through ron (high for duty d of each period from its start),
    R1 to m (C1), R2 to y (C2); segs_duty: [(t_from, duty)]. Returns t, x, m, y."""
    n = int(round(tend / dt))
    t = np.arange(n + 1) * dt
    x, m, y = np.zeros(n + 1), np.zeros(n + 1), np.zeros(n + 1)
    m[0], y[0] = m0, y0
    s0 = ron / (r1 + ron)
    per = int(round(T / dt))
    for i in range(n + 1):
        d = [dd for ts, dd in segs_duty if t[i] >= ts][-1]
        rail = vdd if (i % per) < round(d * per) else 0.0
        x[i] = rail * (1 - s0) + s0 * m[i]
        if i < n:
            m[i + 1] = m[i] + dt * ((x[i] - m[i]) / (r1 * c1) - (m[i] - y[i]) / (r2 * c1))
            y[i + 1] = y[i] + dt * (m[i] - y[i]) / (r2 * c2)
    return t, x, m, y


def test_spdet_avg_fit_recovers_the_ladder():
    from benches import model as bm
    T_, e = T, 60.0
    t_up = bm.first_edge_after(bm.SD_T_UP, 2 * T_ / 3)
    base = 2 / 3
    step = 2 * e * 1e-12 / T_
    segs = [(0.0, bm.SD_T_CHOP), (bm.SD_T_CHOP + T_, t_up), (t_up + T_, bm.SD_TEND)]
    waves = [ladder_waves([(0.0, base)], m0=1.17, y0=1.18),
             ladder_waves([(0.0, base), (80e-9, base + step)], m0=1.16, y0=1.19),
             ladder_waves([(0.0, base), (80e-9, base - step)], m0=1.19, y0=1.17)]
    t = waves[0][0]
    k1, k12, k2, S, u, rms = bm.fit_spdet_avg(t, [w[1] for w in waves], [w[2] for w in waves],
                                               [w[3] for w in waves], segs)
    assert S == pytest.approx(1.2e3 / 18.2e3, abs=2e-3)
    assert 1 / k1 == pytest.approx(18.2e3 * 6e-12, rel=0.01)
    assert 1 / k12 == pytest.approx(15e3 * 6e-12, rel=0.01)
    assert 1 / k2 == pytest.approx(15e3 * 2e-12, rel=0.01)
    assert u[0][1] == pytest.approx(1.8 * base, abs=2e-3)
    assert u[1][2] - u[1][1] == pytest.approx(1.8 * step, rel=0.02)
    assert u[2][1] - u[2][2] == pytest.approx(1.8 * step, rel=0.02)
    # the ladder's poles against the characteristic polynomial
    ta, tb = bm.ladder_poles(1 / (18.2e3 * 6e-12), 1 / (15e3 * 6e-12), 1 / (15e3 * 2e-12))
    s_sum = 18.2e3 * 6e-12 + 15e3 * 2e-12 + 18.2e3 * 2e-12
    assert ta + tb == pytest.approx(s_sum, rel=1e-9)
    assert ta * tb == pytest.approx(18.2e3 * 6e-12 * 15e3 * 2e-12, rel=1e-9)


def test_spdet_offsets_invert_the_gain():
    from benches import model as bm
    G = 0.72e-3
    d0 = {k: 0.0 for k in bm.SD_STATES}
    vos = {(0, 0): -3 * G * 2.0, (0, 1): 0.0, (1, 0): 2 * G * 1.5, (1, 1): 0.0}
    off = bm.spdet_offsets(G, d0, vos, 0.5, -0.25)
    assert off[(0, 0)] == pytest.approx(2.5)
    assert off[(0, 1)] == pytest.approx(0.5)
    assert off[(1, 0)] == pytest.approx(1.25)
    assert off[(1, 1)] == pytest.approx(-0.25)


def spdet_op(tmp_path, sel, chop, e4, e8, extra):
    """model/spdet.va at its operating point (the averagers settled): cmpi for a set spacing error."""
    from model import step as mstep
    osdi = [o for o in mstep.compile_va(str(tmp_path)) if o.endswith('spdet.osdi')]
    tps = 5000.0
    deck = "\n".join([
        "* spdet.va at its operating point", ".control", f"pre_osdi {osdi[0]}", ".endc",
        f"vd d 0 {tps / 12}", f"vt tper 0 {tps}", "vc0 c0 0 8", "vc4 c4 0 8", "vc8 c8 0 8",
        f"vs sel 0 {1.8 * sel}", f"vh chop 0 {1.8 * chop}",
        f".model mspd spdet(vdd=1.8 tps={tps} e4={e4} e8={e8} {extra})",
        "nspd d tper c0 c4 c8 sel chop cmpi mspd", ".control", "op", "print v(cmpi)", ".endc", ".end"])
    path = tmp_path / f"spdet_{sel}{chop}_{e4}_{e8}.cir"
    path.write_text(deck + "\n")
    r = subprocess.run(['ngspice', '-b', str(path)], capture_output=True, text=True, cwd=str(tmp_path))
    m = re.search(r'v\(cmpi\)\s*=\s*([-+0-9.eE]+)', r.stdout)
    assert m, r.stdout + r.stderr
    return float(m.group(1)) > 0.9


def test_spdet_model_flips_at_each_states_offset(tmp_path):
    # sel 0 decides on e8 (cmp 1 when p8 is early, chop 0), sel 1 on e4 (cmp 1 when p4 is late, chop 0); chop 1
    # inverts; each state's decision flips at its own offset whatever the gain
    offs = {(0, 0): 2.0, (0, 1): -1.0, (1, 0): 1.5, (1, 1): -2.5}
    extra = "lvl=1.07 " + " ".join(f"off{s}{c}={v}" for (s, c), v in offs.items())
    for (s, c), o in offs.items():
        lo, hi = o - 0.3, o + 0.3
        if s == 0:
            below, above = spdet_op(tmp_path, 0, c, 0.0, lo, extra), spdet_op(tmp_path, 0, c, 0.0, hi, extra)
            assert (below, above) == ((True, False) if c == 0 else (False, True))
        else:
            below, above = spdet_op(tmp_path, 1, c, lo, 0.0, extra), spdet_op(tmp_path, 1, c, hi, 0.0, extra)
            assert (below, above) == ((False, True) if c == 0 else (True, False))


def test_start_deck_passes_the_fitted_detector():
    from model import start as mst
    p, _ = synthetic()
    plain = mst.deck(p, 200e6, 'ctrl.vvp', [], 1e-6)
    assert 'lvl=1.00000 tau1=1.00000e-07 tau2=3.00000e-08' in plain and 'off11=0.0000' in plain
    p.update({'sd_lvl': 0.99, 'sd_tau1': 170e-9, 'sd_tau2': 23e-9, 'sd_off': [0.1, -0.2, 0.3, -0.4]})
    fitted = mst.deck(p, 200e6, 'ctrl.vvp', [], 1e-6)
    assert 'lvl=0.99000 tau1=1.70000e-07 tau2=2.30000e-08 off00=0.1000 off01=-0.2000 off10=0.3000 off11=-0.4000' \
        in fitted


def test_lag_fit_closed_form_is_the_series_least_squares():
    # benches/model.py fit_lag: the grid search's summed square in closed form per series equals numpy's least
    # squares of each series on [1, r]; it finds the two lags a synthetic line was made with, and each series' step
    from benches import model as bm
    rng = np.random.default_rng(3)
    t_s, ta0, tb0 = 11.2e-9, 3.0e-9, 0.8e-9
    stages = []
    for k in range(24):
        tm = np.sort(1e-9 + 2.5e-9 * np.arange(9) + rng.uniform(0, 0.3e-9, 9))
        dl = 300e-12 + (1.5e-12 + 0.05e-12 * k) * bm.lag_response(ta0, tb0, tm - t_s) + rng.normal(0, 0.02e-12, 9)
        stages.append((tm, dl))
    ta, tb, rms, steps = bm.fit_lag(stages, t_s)
    assert (ta, tb) == (pytest.approx(ta0), pytest.approx(tb0))
    assert rms == pytest.approx(0.002e-12, rel=0.3)
    assert steps[5] == pytest.approx(1.75e-12, rel=0.05)
    # the closed form's summed square against lstsq at the found point and at a degenerate one (no lag: r = 1)
    for a_, b_ in ((ta, tb), (0.0, 0.0)):
        sse = 0.0
        for tm, dl in stages:
            a = np.column_stack([np.ones_like(tm), bm.lag_response(a_, b_, tm - t_s)])
            coef, *_ = np.linalg.lstsq(a, dl, rcond=None)
            sse += float(np.sum((a @ coef - dl) ** 2))
        if (a_, b_) == (ta, tb):
            assert rms == pytest.approx(math.sqrt(sse / (24 * 9)), rel=1e-9)
        else:
            assert sse > (rms ** 2) * 24 * 9 * 10


def test_line_and_lag_decks_take_source_stepping():
    # benches/model.py: the line and lag decks carry benches/bands.cir's circuit with its one solver line, an
    # operating point that direct Newton misses going to source stepping (gminsteps=-1), and no other options line
    from benches import model as bm
    vdd = 1.8
    for text in (bm.line_deck('hdr.spice', 'net.spice', vdd, bm.vpoints(vdd, bm.NPTS_LINE)),
                 bm.lag_deck('hdr.spice', 'net.spice', vdd, 3, 0.7)[0]):
        assert [x for x in text.splitlines() if x.lower().startswith('.options')] == \
            ['.options method=trap klu gminsteps=-1']
        assert '.include hdr.spice' in text and '.include net.spice' in text
        assert 'xln  ref t0 t1' in text

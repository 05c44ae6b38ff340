"""Tests of measure/lock.py (the loop bench's lock verdict, line error, phase step) on synthetic lines.

Each case of tests/cases/lock_cases.json gives the line error of every reference period; the test builds the
tap0, tap6 and tap12 rising edges and the corrected samples of taps 1..11 (tap k is tap0 delayed by k D/12)
and runs the measurement on them. Tolerances: line errors 1e-6 ps (float rounding of ns-scale times);
beta from an exact geometric decay 1e-9; phase duty 1e-9.
"""

import json
import os

import numpy as np
import pytest

from measure import MeasureError
from measure import lock as lk

HERE = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(HERE, "cases", "lock_cases.json")) as fh:
    CASES = json.load(fh)

PS = 1e-12
T = CASES["T_ps"] * PS
T_OFF = 1e-9


def errors(c):
    n = np.arange(c["periods"])
    e = c["e_static_ps"] + c["a0_ps"] * (1 - c["beta"]) ** n + c["ripple_ps"] * (-1.0) ** n
    return e * PS


def tap0_level(t, duty=0.5):
    return ((t - T_OFF) % T) < duty * T


def synthetic_line(e):
    """tap0, tap6, tap12 rising edges of a line of delay D_n = T + e_n, and per period the corrected taps
    1..11 sampled just after tap0 rising and just after tap0 falling."""
    n = len(e)
    t0 = T_OFF + np.arange(n) * T
    D = T + np.asarray(e)
    t6, t12 = t0 + D / 2, t0 + D
    rb, fb = [], []
    for ta, d in zip(t0, D):
        for s, out in ((ta + 1 * PS, rb), (ta + T / 2 + 1 * PS, fb)):
            out.append([int(tap0_level(s - k * d / 12)) for k in range(1, 12)])
    return t0, t6, t12, rb, fb


@pytest.mark.parametrize("c", CASES["lock_cases"], ids=lambda c: c["name"])
def test_lock_verdict(c):
    e = errors(c)
    t0, t6, t12, rb, fb = synthetic_line(e)
    tn, em = lk.line_errors(t0, t6, t12, T)
    m = len(em)
    if c["e_static_ps"] < T / PS:           # an unambiguous line: the measured errors are the case's
        assert m >= len(e) - 1
        assert np.allclose(em, e[:m], atol=1e-6 * PS, rtol=0)
    i, states = lk.judge(em, [c["vctrl"]] * m, rb[:m], fb[:m], c["v_lo"], c["v_hi"])
    assert int(i is not None) == c["expect_locked"], states[-1]
    if "expect_index" in c:
        assert i == c["expect_index"]


def test_locked_at_2T_fails_on_taps_only():
    """At 2T the edges of earlier periods alias: tap0 -> tap12 reads a small error that is settled, and only the
    tap check tells."""
    c = next(x for x in CASES["lock_cases"] if x["name"] == "locked_at_2T")
    t0, t6, t12, rb, fb = synthetic_line(errors(c))
    tn, em = lk.line_errors(t0, t6, t12, T)
    i, states = lk.judge(em, [c["vctrl"]] * len(em), rb[:len(em)], fb[:len(em)], c["v_lo"], c["v_hi"])
    assert i is None
    settled, v_ok, taps_ok = states[-1]
    assert settled and v_ok and not taps_ok


def test_pinned_clamp_fails_on_vctrl_only():
    c = next(x for x in CASES["lock_cases"] if x["name"] == "pinned_at_v_hi_clamp")
    t0, t6, t12, rb, fb = synthetic_line(errors(c))
    tn, em = lk.line_errors(t0, t6, t12, T)
    i, states = lk.judge(em, [c["vctrl"]] * len(em), rb[:len(em)], fb[:len(em)], c["v_lo"], c["v_hi"])
    assert i is None and states[-1] == (True, False, True)


def test_tap_check_patterns():
    assert lk.tap_check([0] * 5 + [1] + [1] * 5, [1] * 5 + [0] + [0] * 5)
    assert lk.tap_check([0] * 5 + [0] + [1] * 5, [1] * 5 + [1] + [0] * 5)     # tap 6 is not read
    assert not lk.tap_check([0] * 11, [1] * 11)                             # a line far shorter than T
    assert not lk.tap_check([0] * 5 + [1] * 6, [0] * 11)                    # falling samples stuck
    with pytest.raises(MeasureError):
        lk.tap_check([0] * 10, [1] * 11)


def test_error_sign():
    assert lk.error_sign(3 * PS) == 1 and lk.error_sign(-3 * PS) == -1


@pytest.mark.parametrize("c", CASES["step_cases"], ids=lambda c: c["name"])
def test_step_beta(c):
    b, step = c["beta"], c["step_ps"] * PS
    es = c.get("e_static_ps", 0.0) * PS
    nb, na = c["periods_before"], c["periods_after"]
    t = T_OFF + np.arange(nb + na) * T
    t[nb:] += step
    D = np.full(nb + na, T + es)
    D[nb:] += b * step * (1 - b) ** np.arange(na)
    dD, ipk = lk.step_response(t, D, T_OFF + (nb - 0.5) * T + step)
    assert ipk == 0
    assert abs(dD[0] - b * step) < 1e-6 * PS
    assert abs(lk.beta_from_decay(dD, ipk) - b) < 1e-9


def test_step_needs_periods():
    t = T_OFF + np.arange(6) * T
    with pytest.raises(MeasureError):
        lk.step_response(t, np.full(6, T), T_OFF + 2.5 * T)


@pytest.mark.parametrize("c", CASES["duty_cases"], ids=lambda c: c["name"])
def test_phase_duty(c):
    r = T_OFF + np.arange(8) * T
    f = r + c["duty"] * T
    assert abs(lk.phase_duty(r, f, T) - c["duty"]) < 1e-9


def _line_taps(t, edges, stage_delay, swallow_at=None):
    """Taps 0..12 of a line of inverting stages fed the reference's rising edges at `edges` (tap0 falls on each,
    held low half a period): tap k switches stage_delay * k after tap0; with swallow_at = j the first pulse dies
    at stage j (taps j..12 miss it)."""
    taps = []
    for k in range(13):
        v = np.ones_like(t)
        for i, e in enumerate(edges):
            if swallow_at is not None and i == 0 and k >= swallow_at:
                continue
            a = e + k * stage_delay
            v[(t >= a) & (t < a + 0.5 * T)] = 0.0
        taps.append(v if k % 2 == 0 else 1.0 - v)
    return taps


def test_longest_stage_carried_and_swallowed():
    t = np.arange(0.0, 4.5 * T, T / 2000)
    edges = [T_OFF + i * T for i in range(4)]
    d = 2.0 * T / 12                      # a line of 2 T: each stage T/6
    carried = lk.longest_stage(t, _line_taps(t, edges, d), 0.5, t[-1])
    assert abs(carried - d) < T / 1000
    # the first pulse dies at stage 7: tap 7's first edge is the second pulse's, a period and a stage later
    swallowed = lk.longest_stage(t, _line_taps(t, edges, d, swallow_at=7), 0.5, t[-1])
    assert abs(swallowed - (T + d)) < T / 1000
    # one pulse, swallowed at stage 7: tap 7 never switches within the run, and the rest of the run counts
    cut = lk.longest_stage(t, _line_taps(t, edges[:1], d, swallow_at=7), 0.5, t[-1])
    assert abs(cut - (t[-1] - (T_OFF + 6 * d))) < T / 1000

"""Tests of the trim functions of measure/spur.py on synthetic three-phase edges (tests/cases/spur_trim_cases.json).

A line of delay D = T + static gives taps 0, 4, 8 (rising at nT, nT + D/3 + tap_e4, nT + 2D/3 + tap_e8, 50 %
duty); each pi delays its tap by base + the steps of its code's set bits (or, inverting, its opposite edge).
The expected spacing errors are written in the cases from their formula (the tap's error plus pi k's delay
less pi 0's, plus static/3 or 2 static/3); pi_delay, code_table, spacing_at_codes and spacing_errors on the
edges must agree with them, and the spur of the XOR of the edges
with the exact closed form. Tolerances: delays and errors 1e-6 ps (float rounding of ns-scale times), spur
1e-6 dB.
"""

import json
import os

import numpy as np
import pytest

import measure as m
from measure import MeasureError
from measure import spur as msp

HERE = os.path.dirname(os.path.abspath(__file__))
with open(os.path.join(HERE, "cases", "spur_trim_cases.json")) as fh:
    CASES = json.load(fh)

PS = 1e-12
T = CASES["T_ps"] * PS
N = 8


def pi_ps(case, k, code):
    return case["base_ps"][k] + sum(case["bit_ps"][k][b] for b in range(4) if (code >> b) & 1)


def taps(case):
    D = T + case["static_ps"] * PS
    n = np.arange(-2, N + 2)
    off = [0.0, D / 3 + case["tap_e4_ps"] * PS, 2 * D / 3 + case["tap_e8_ps"] * PS]
    return [(n * T + o, n * T + o + T / 2) for o in off]


def phases(case, codes):
    out = []
    for k, (r, f) in enumerate(taps(case)):
        d = pi_ps(case, k, codes[k]) * PS
        out.append((f + d, r + d) if case["invert"] else (r + d, f + d))
    return out


def xor_edges(ph, t_lo, t_hi):
    ev = sorted([(t, k, 1) for k, (r, f) in enumerate(ph) for t in r] +
                [(t, k, 0) for k, (r, f) in enumerate(ph) for t in f])
    state = [0 if min(r) < min(f) else 1 for r, f in ph]
    y = state[0] ^ state[1] ^ state[2]
    rises, falls = [], []
    for t, k, lev in ev:
        state[k] = lev
        yn = state[0] ^ state[1] ^ state[2]
        if t_lo <= t < t_hi:
            (rises if yn > y else falls).append(t)
        y = yn
    return np.array(rises), np.array(falls)


def table_of(case):
    """code_table from the delays at codes 0, 1, 2, 4, 8 only, as the spur bench measures them."""
    return {k: msp.code_table({c: pi_ps(case, i, c) * PS for c in (0, 1, 2, 4, 8)})
            for i, k in enumerate((0, 4, 8))}


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda c: c["name"])
def test_pi_delay_from_edges(case):
    tp, ph = taps(case), phases(case, case["codes"])
    for k in range(3):
        for ei in (0, 1):
            t_from = tp[0][0][3] + k * T / 3 - 0.25 * T
            got = msp.pi_delay(tp[k], ph[k][ei], t_from, T)
            assert got == pytest.approx(pi_ps(case, k, case["codes"][k]) * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda c: c["name"])
def test_code_table_is_the_bit_sum(case):
    tab = table_of(case)
    for i, k in enumerate((0, 4, 8)):
        for c in range(16):
            assert tab[k][c] == pytest.approx(pi_ps(case, i, c) * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda c: c["name"])
def test_spacing_at_codes_against_hand_and_edges(case):
    tab = table_of(case)
    e4, e8 = msp.spacing_at_codes(case["tap_e4_ps"] * PS, case["tap_e8_ps"] * PS, tab, case["codes"],
                                  case["static_ps"] * PS)
    assert e4 == pytest.approx(case["e4_ps"] * PS, abs=1e-6 * PS)
    assert e8 == pytest.approx(case["e8_ps"] * PS, abs=1e-6 * PS)
    ph = phases(case, case["codes"])
    for ei in (0, 1):
        sp = m.spacing_errors(ph[0][ei][2:N], ph[1][ei], ph[2][ei], T)
        assert sp.e4_mean == pytest.approx(e4, abs=1e-6 * PS)
        assert sp.e8_mean == pytest.approx(e8, abs=1e-6 * PS)


@pytest.mark.parametrize("case", CASES["cases"], ids=lambda c: c["name"])
def test_spur_of_the_trimmed_edges(case):
    ph = phases(case, case["codes"])
    r, f = xor_edges(ph, 0.0, (N + 1) * T)
    got = m.spur_from_edges(r, f, T, n_periods=N - 2, t_start=T)
    want = m.spur_closed_form(T, [0.0, case["e4_ps"] * PS, case["e8_ps"] * PS], duty=CASES["duty"])
    if want < -200:                       # no error: both are rounding noise
        assert got < -200
    else:
        assert got == pytest.approx(want, abs=1e-6)


@pytest.mark.parametrize("case", CASES["reach_cases"], ids=lambda c: c["name"])
def test_trim_reach(case):
    # each pi: monotonic, code 0 at lo and code 15 at hi against code 8
    c = np.arange(16)
    v = np.where(c < 8, (8 - c) / 8.0 * case["lo_ps"], (c - 8) / 7.0 * case["hi_ps"]) * PS
    tab = {k: v for k in (0, 4, 8)}
    assert msp.trim_reach(case["e4_ps"] * PS, case["e8_ps"] * PS, tab, use_pi0=False) == case["pi48"]
    assert msp.trim_reach(case["e4_ps"] * PS, case["e8_ps"] * PS, tab, use_pi0=True) == case["all"]


def test_error_paths():
    with pytest.raises(MeasureError):
        msp.pi_delay(([0.0], [2.5e-9]), [], 0.0, T)
    with pytest.raises(MeasureError):
        msp.pi_delay(([1e-9], [3.5e-9]), [0.5e-9], 0.0, T)          # no tap crossing before the edge
    with pytest.raises(MeasureError):
        msp.pi_delay(([0.0], [10e-9]), [3e-9], 1e-9, T)             # delay beyond T/2
    with pytest.raises(MeasureError):
        msp.code_table({0: 0.0, 1: 1.0, 2: 2.0, 8: 8.0})

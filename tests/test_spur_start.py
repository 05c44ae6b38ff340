"""Tests of the spur bench's start functions in measure/spur.py on synthetic input: line_delay_rising (the line's
delay from rising edges only), next_vctrl (the Newton/secant step of vctrl towards D = T), search_band (the
controller's band search on measured line delays) and guess_vctrl (the first probe's vctrl from a band's trials).

The line is a made-up delay against vctrl, D(v) = T + a (v0 - v) + b (v0 - v)^2, whose zero and slopes are
known in closed form; the edges are built from it. Tolerances: delays 1e-6 ps (float rounding of ns-scale
times), vctrl 1e-9 V.
"""

import numpy as np
import pytest

from measure import MeasureError
from measure import spur as msp

PS = 1e-12
T = 5e-9


def taps(D, n=4, t0=4e-9, missing_t12=False):
    """Rising edges of tap0, tap6, tap12 for a line of delay D, period T, from t0."""
    k = np.arange(n)
    r0 = t0 + k * T
    r6 = r0 + D / 2
    r12 = r0 + D
    if missing_t12:
        r12 = r12[r12 < t0 + T + D - 1e-12]      # the record stops before period 1's tap12 edge
    return r0, r6, r12


@pytest.mark.parametrize("dd_ps", [-375.0, -40.0, 0.0, 3.2, 40.0, 375.0])
def test_line_delay_rising_reads_period_one(dd_ps):
    D = T + dd_ps * PS
    r0, r6, r12 = taps(D)
    got = msp.line_delay_rising(r0, r6, r12, 4e-9 + T, T)
    assert abs(got - D) < 1e-6 * PS


def test_line_delay_rising_missing_tap12_fails():
    r0, r6, r12 = taps(T + 375 * PS, n=2, missing_t12=True)
    with pytest.raises(MeasureError, match="no tap12 rising edge"):
        msp.line_delay_rising(r0, r6, r12, 4e-9 + T, T)


@pytest.mark.parametrize("dd_ps", [-100.0, -62.0, 0.0, 30.0])
def test_line_delay_rising_reads_a_record_cut_after_the_last_tap12_rise(dd_ps):
    """The spur bench's codes run ends 1.1 T after tap0's rising edge of the period it reads after the vctrl
    step (period 10): the line there, within 30 ps of T before the step and shorter after it, still reads in
    full, with none of that period's falling edges in the record."""
    D = T + dd_ps * PS
    r0, r6, r12 = taps(D, n=11)
    t_end = 4e-9 + 10 * T + 1.1 * T
    got = msp.line_delay_rising(r0, r6, r12[r12 < t_end], 4e-9 + 10 * T, T)
    assert abs(got - D) < 1e-6 * PS


def test_line_delay_rising_no_tap0_near_reference_fails():
    r0, r6, r12 = taps(T)
    with pytest.raises(MeasureError, match="0 tap0 rising edges"):
        msp.line_delay_rising(r0, r6, r12, 4e-9 + T / 2, T)


def line(v, a=3.4e-9, b=2.0e-9, v0=0.97):
    return T + a * (v0 - v) + b * (v0 - v) ** 2


def test_next_vctrl_first_step_uses_nominal_gain():
    v = 0.95
    d = line(v)
    got = msp.next_vctrl([(v, d)], T, -3.4e-9)
    assert abs(got - (v + (T - d) / -3.4e-9)) < 1e-9


def test_next_vctrl_secant_converges_on_curved_line():
    hist = [(0.90, line(0.90))]
    for _ in range(4):
        v = msp.next_vctrl(hist, T, -3.0e-9)
        hist.append((v, line(v)))
    assert abs(hist[-1][1] - T) < 0.01 * PS
    assert abs(hist[-1][0] - 0.97) < 1e-6


def test_next_vctrl_secant_value():
    h = [(0.90, 5.2e-9), (0.95, 5.03e-9)]
    k = (5.03e-9 - 5.2e-9) / 0.05
    assert abs(msp.next_vctrl(h, T, -3.4e-9) - (0.95 + (T - 5.03e-9) / k)) < 1e-9


def test_next_vctrl_positive_secant_falls_back_to_nominal():
    h = [(0.90, 5.00e-9), (0.95, 5.02e-9)]
    assert abs(msp.next_vctrl(h, T, -3.4e-9) - (0.95 + (T - 5.02e-9) / -3.4e-9)) < 1e-9


def test_next_vctrl_step_clipped():
    assert abs(msp.next_vctrl([(0.95, T + 2000 * PS)], T, -3.4e-9) - 1.10) < 1e-9
    assert abs(msp.next_vctrl([(0.95, T - 2000 * PS)], T, -3.4e-9) - 0.80) < 1e-9


def test_next_vctrl_bad_input():
    with pytest.raises(MeasureError):
        msp.next_vctrl([], T, -3.4e-9)
    with pytest.raises(MeasureError):
        msp.next_vctrl([(0.95, T)], T, 3.4e-9)


def test_next_vctrl_first_step_short_line_uses_short_gain():
    v = 0.975
    d = T - 200 * PS
    got = msp.next_vctrl([(v, d)], T, -3.35e-9, k_short=-3.12e-9)
    assert abs(got - (v + (T - d) / -3.12e-9)) < 1e-9
    d = T + 200 * PS
    got = msp.next_vctrl([(v, d)], T, -3.35e-9, k_short=-3.12e-9)
    assert abs(got - (v + (T - d) / -3.35e-9)) < 1e-9


def test_next_vctrl_short_gain_only_on_first_step():
    h = [(0.975, T - 200 * PS), (0.91, T - 10 * PS)]
    k = (h[1][1] - h[0][1]) / (h[1][0] - h[0][0])
    got = msp.next_vctrl(h, T, -3.35e-9, k_short=-3.12e-9)
    assert abs(got - (0.91 + 10 * PS / k)) < 1e-9


# ---- the band search (search_band) and the first probe's vctrl (guess_vctrl) on made-up line delays

def bands(d7, step=0.06):
    """Line delay at V_hi of bands 0..7, band 7 the slowest (d7), each band `step` of T faster."""
    return {b: (d7 - (7 - b) * step) * T for b in range(8)}


def test_search_band_slowest_passing_band():
    hi = bands(0.95)                     # band 7 0.95 T, band 6 0.89 T, band 5 0.83 T < 6/7 T
    lo = {5: 1.4 * T}
    assert msp.search_band(hi, lo, T) == (5, hi[5], lo[5])


def test_search_band_long_end_moves_up():
    hi = bands(0.80)                     # band 7 passes at once
    assert msp.search_band(hi, {7: 1.2 * T}, T)[0] == 7
    hi = bands(0.89)                     # band 6 (0.83 T) passes
    got = msp.search_band(hi, {6: 0.98 * T, 7: 1.05 * T}, T)
    assert got == (7, hi[7], 1.05 * T)


def test_search_band_long_end_past_the_run_counts_as_long():
    hi = bands(0.89)
    assert msp.search_band(hi, {6: None}, T) == (6, hi[6], None)


def test_search_band_none_passes_takes_band_0_and_band_7_short_fails():
    hi = {b: None for b in range(8)}     # every V_hi trial past its run
    assert msp.search_band(hi, {0: 1.1 * T}, T)[0] == 0
    lo = {b: 0.9 * T for b in range(8)}
    assert msp.search_band(bands(0.80), {7: 0.9 * T}, T) == (None, None, None)
    assert msp.search_band(bands(0.50), lo, T) == (None, None, None)


def test_search_band_missing_trial_fails():
    hi = bands(0.95)
    del hi[6]
    with pytest.raises(MeasureError, match="band 6's trial at V_hi"):
        msp.search_band(hi, {5: 1.4 * T}, T)
    with pytest.raises(MeasureError, match="band 5's trial at V_lo"):
        msp.search_band(bands(0.95), {}, T)


def test_guess_vctrl_inverse_delay_linear():
    # 1/D = a + g v exactly: the guess is the exact vctrl of D = T
    a, g = 0.1e9, 0.12e9
    v_hi, v_lo = 1.33, 0.342
    d_hi, d_lo = 1 / (a + g * v_hi), 1 / (a + g * v_lo)
    v = msp.guess_vctrl(v_hi, d_hi, v_lo, d_lo, T, 1e8, 0.975)
    assert abs(1 / (a + g * v) - T) < 1e-6 * PS
    # d_lo past its run: the same line's slope g gives the same vctrl
    v1 = msp.guess_vctrl(v_hi, d_hi, v_lo, None, T, g, 0.975)
    assert abs(v1 - v) < 1e-9


def test_guess_vctrl_fallbacks():
    assert msp.guess_vctrl(1.33, None, 0.342, None, T, 1.15e8, 0.975) == 0.975
    got = msp.guess_vctrl(1.33, 4e-9, 0.342, None, T, 1e8, 0.975)
    assert abs(got - (1.33 + (2e8 - 2.5e8) / 1e8)) < 1e-9

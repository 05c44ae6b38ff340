"""Tests of the spur bench's start functions in measure/spur.py on synthetic input: line_delay_rising (the line's
delay from rising edges only) and next_vctrl (the Newton/secant step of vctrl towards D = T).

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

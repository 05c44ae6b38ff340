"""Tests of benches/gap.py's reference with missing pulses and the edge finder it reads its pins with."""
import numpy as np

from benches import gap
from benches.top import T, T_REF0


def _levels(pwl):
    v = [float(x) for x in pwl[len("PWL("):-1].split()]
    return np.array(v[0::2]), np.array(v[1::2])


def test_missing_pulses_leave_the_reference_low_for_the_gap():
    t, v = _levels(gap.gap_pwl(1.8, 0.5, T_REF0 + 20 * T, 8, 3))
    t_gap, t_back = T_REF0 + 8 * T, T_REF0 + 11 * T
    assert not np.any(v[(t > t_gap - 0.4 * T) & (t < t_back)] > 0.9)
    # the pulse before the gap and the one after it are there, in phase
    assert np.any((t >= t_gap - T) & (t < t_gap - 0.5 * T) & (v > 0.9))
    assert np.any((t >= t_back) & (t < t_back + 0.5 * T) & (v > 0.9))
    rises = t[1:][(v[1:] > 0.9) & (v[:-1] < 0.9)]
    k = (rises - T_REF0 - gap.TR) / T
    assert np.allclose(k, np.round(k), atol=1e-6)


def test_one_missing_pulse_drops_one_rising_edge():
    n = lambda k: np.sum(np.diff((_levels(gap.gap_pwl(1.8, 0.5, T_REF0 + 12 * T, 5, k))[1] > 0.9).astype(int)) == 1)
    assert n(0) - n(1) == 1
    assert n(0) - n(4) == 4


def test_edges_after_a_time():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 6e-9), 1.8, 0.0)
    assert np.allclose(gap.edges(t, v, 0.9, 'fall', 1e-9), [6e-9], atol=2e-11)
    assert gap.edges(t, v, 0.9, 'rise', 3e-9).size == 0

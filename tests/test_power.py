"""Tests of the power bench's measurement functions: the period average of a supply current and the split of the
top into a supply a block."""
import os

import numpy as np
import pytest

from benches.power import SUPPLIES, period_mean, split_top
from measure.edges import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 4e-9


def pulses(t, q, width, t0=0.5e-9):
    """A current of one triangular pulse of charge q a period T, base width `width`, starting at t0 + k T."""
    ph = np.mod(t - t0, T)
    return np.where(ph < width, (2 * q / width) * (1 - np.abs(2 * ph / width - 1)), 0.0)


def test_period_mean_of_pulses_is_charge_over_period():
    # 20 fC a period on a nonuniform grid (fine around the pulses, as a simulator's steps): mean q/T
    coarse = np.linspace(0, 12 * T, 241)
    fine = np.concatenate([np.linspace(0.5e-9 + k * T, 0.5e-9 + k * T + 60e-12, 61) for k in range(12)])
    t = np.unique(np.concatenate([coarse, fine]))
    i = pulses(t, 20e-15, 60e-12)
    assert period_mean(t, i, 2 * T, 10 * T) == pytest.approx(20e-15 / T, rel=1e-3)


def test_period_mean_interpolates_the_window_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 2.0, 3.0])
    assert period_mean(t, y, 0.5, 2.5) == pytest.approx(1.5)
    assert period_mean(t, y, 0.25, 0.75) == pytest.approx(0.5)


def test_period_mean_outside_the_waveform_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        period_mean(t, t, 0.5, 1.5)


def test_split_puts_each_block_on_its_own_supply():
    text, count = split_top(open(os.path.join(ROOT, 'spice', 'tripler.spice')).read())
    assert count['pi'] == 3 and count['sampler'] == 24 and count['tbuf'] == 13 and count['line'] == 1
    assert all(count[s] >= 1 for s in SUPPLIES)
    body = [ln for ln in text.splitlines() if not ln.startswith('*')]
    head = body[[i for i, ln in enumerate(body) if ln.startswith('.subckt')][0]].split()
    assert head[1] == 'tripler_pwr' and head[-len(SUPPLIES):] == [f'vdd_{s}' for s in SUPPLIES]
    # no element inside the copy is left on the common vdd
    assert not any('vdd' in ln.split() for ln in body if not ln.startswith('.subckt'))
    assert 'xxor p0 p4 p8 x3 vdd_xor3 vss xor3' in body


def test_split_refuses_a_cell_without_a_supply():
    top = ".subckt tripler a vdd vss\nxnew a b vdd vss newcell\n.ends tripler\n"
    with pytest.raises(MeasureError):
        split_top(top)


def test_split_refuses_vdd_outside_an_instance():
    top = ".subckt tripler a vdd vss\nrleak vdd vss 1meg\n.ends tripler\n"
    with pytest.raises(MeasureError):
        split_top(top)

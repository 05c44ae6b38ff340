"""Tests of measure/lock.py's band search rule, the controller's lock pin verdict and its state file."""
import os

import numpy as np
import pytest

from measure import lock as lk
from measure.edges import MeasureError

T = 5e-9


def test_search_takes_slowest_short_band_then_trial_passes():
    # D at V_hi rises with the band; bands 0..5 are below 6T/7
    d_hi = [0.40 * T, 0.48 * T, 0.56 * T, 0.64 * T, 0.72 * T, 0.80 * T, 0.88 * T, 0.96 * T]
    d_lo = [0.9 * T, 1.1 * T, 1.3 * T, 1.5 * T, 1.7 * T, 1.9 * T, 2.1 * T, None]
    band, found, log = lk.search_band(d_hi, d_lo, T)
    assert (band, found) == (5, 5)
    assert "trial: band 5 reaches past T" in log[-1]


def test_trial_failure_moves_to_the_next_slower_band():
    d_hi = [0.40 * T, 0.48 * T, 0.56 * T, 0.64 * T, 0.72 * T, 0.80 * T, 0.88 * T, 0.96 * T]
    d_lo = [0.5 * T] * 6 + [1.2 * T, 1.4 * T]
    band, found, _ = lk.search_band(d_hi, d_lo, T)
    assert (band, found) == (6, 5)


def test_trial_failing_up_to_the_bound_picks_none():
    d_hi = [0.4 * T] * 8
    d_lo = [0.9 * T] * 8
    band, found, _ = lk.search_band(d_hi, d_lo, T, ub=7)
    assert band is None and found == 7


def test_no_short_band():
    band, found, _ = lk.search_band([0.9 * T] * 8, [2 * T] * 8, T)
    assert band is None and found is None


def test_search_needs_eight_bands():
    with pytest.raises(MeasureError):
        lk.search_band([0.5 * T] * 7, [2 * T] * 7, T)


def _pins(t_rise=None, t_fall=None, lol_at=None):
    t = np.linspace(0, 100e-9, 1001)
    lock = np.zeros_like(t)
    if t_rise is not None:
        lock[t >= t_rise] = 1.8
    if t_fall is not None:
        lock[t >= t_fall] = 0.0
    lol = np.zeros_like(t)
    if lol_at is not None:
        lol[t >= lol_at] = 1.8
    return t, lock, lol


def test_lock_pin_rises_and_holds():
    t, lock, lol = _pins(t_rise=40.05e-9)
    tr, ok = lk.pin_lock(t, lock, lol, 0.9, 5e-9, 90e-9)
    assert ok == 1 and abs(tr - 40.05e-9) < 0.1e-9


def test_lock_pin_never_rises():
    t, lock, lol = _pins()
    assert lk.pin_lock(t, lock, lol, 0.9, 5e-9, 90e-9) == (None, 0)


def test_lock_pin_falls_again():
    t, lock, lol = _pins(t_rise=40e-9, t_fall=60e-9)
    tr, ok = lk.pin_lock(t, lock, lol, 0.9, 5e-9, 90e-9)
    assert tr is not None and ok == 0


def test_lol_voids_lock():
    t, lock, lol = _pins(t_rise=40e-9, lol_at=70e-9)
    assert lk.pin_lock(t, lock, lol, 0.9, 5e-9, 90e-9)[1] == 0


def test_lol_after_the_window_does_not_count():
    t, lock, lol = _pins(t_rise=40e-9, lol_at=95e-9)
    assert lk.pin_lock(t, lock, lol, 0.9, 5e-9, 90e-9)[1] == 1


def test_read_states(tmp_path):
    p = tmp_path / "ctrl_states.txt"
    p.write_text("5.100 4\n105.000 5\n149.000 7\n")
    assert lk.read_states(str(p)) == [(5.1e-9, 4), (105e-9, 5), (149e-9, 7)]
    assert lk.STATE_NAMES[7] == 'LOCK'


def test_read_states_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        lk.read_states(os.path.join(str(tmp_path), "none.txt"))

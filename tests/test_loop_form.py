"""Tests of the loop bench's reference and its two-run form (benches/loop.py REF_MHZ, TWO_RUN, run_times) and of
the bench duty_range (benches/pi.sh duty_range, its row in signoff/tripler.toml), without a simulator.

The two-run form reads the duty and skew and runs the reference step inside the controller's check window; the
window takes each tap as the majority of 8 samples (rtl/tc_sample.sv). test_step_turns_one_rising_sample builds a
line at lock from its reference edges (tap k on tap0's rising edge shows the reference k D/12 before it) and
counts the periods whose tap pattern the step turns: one, so one sample of the window at most. Times exact to
1e-15 s (float rounding of ns-scale sums)."""

import os
import subprocess
import tomllib

import numpy as np
import pytest

from benches import loop
from benches.top import T_REF0, T_RST

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def lock_time(T, t_acq):
    """lock's latest rise as the bench computes it: clk_div's first edge, ACQ's wait, the window and two."""
    return T_RST + (1 + t_acq + 12) * 4 * T


def test_rows_run_at_200_mhz_everywhere():
    assert loop.REF_MHZ == {'tt': 200.0, 'ss': 200.0, 'ff': 200.0}


def test_two_run_form_at_every_corner():
    assert loop.TWO_RUN == ('tt', 'ss', 'ff')


@pytest.mark.parametrize("mhz", [160.0, 200.0, 250.0])
def test_two_run_loose_part_ends_before_the_reads(mhz):
    # the first part's loose trtol ends N_ACCURATE periods before the reads, after the reference's first edge
    T = 1e-6 / mhz
    _, t_read, _ = loop.run_times(T, lock_time(T, 0), acquire=False, two=True)
    assert loop.XTRTOL_LOOSE > max(loop.XTRTOL.values())
    for n_acc in loop.N_ACCURATE.values():
        t_switch = t_read - n_acc * T
        assert T_REF0 < t_switch <= t_read - 6 * T


@pytest.mark.parametrize("mhz", [160.0, 200.0, 250.0])
def test_two_run_timeline(mhz):
    T = 1e-6 / mhz
    t_lock = lock_time(T, 0)
    t_step, t_read, t_stop = loop.run_times(T, t_lock, acquire=False, two=True)
    # the step's periods end before lock's latest rise; the reads are the N_READ periods before the step
    assert t_step + (loop.N_DECAY + 0.5) * T <= t_lock + 1e-15
    assert t_step - t_read == pytest.approx(loop.N_READ * T, abs=1e-15)
    assert t_read > T_RST + 8 * T
    # the run ends LOCK_SEEN periods past lock's latest rise, so the pin is seen high with lol low
    assert t_stop - t_lock >= loop.LOCK_SEEN * T - T
    assert t_stop > t_lock + 0.5 * T
    # the step sits on a reference edge
    assert ((t_step - T_REF0) / T) == pytest.approx(round((t_step - T_REF0) / T), abs=1e-9)


@pytest.mark.parametrize("mhz", [160.0, 200.0, 250.0])
def test_two_run_shorter_than_single(mhz):
    T = 1e-6 / mhz
    single = loop.run_times(T, lock_time(T, loop.T_ACQ_NEAR), acquire=False, two=False)
    two = loop.run_times(T, lock_time(T, 0), acquire=False, two=True)
    assert single[1] is None
    assert (single[2] - two[2]) / T >= 15
    # the single run keeps its timeline: the step N_AFTER_LOCK periods past lock, N_DECAY + 0.5 after it
    assert single[2] - single[0] == pytest.approx((loop.N_DECAY + 0.5) * T, abs=1e-15)


def tap_samples(T, duty, D, t_step, step, n):
    """Per reference period n: the corrected taps 1..11 on tap0 rising, for a line of delay D on a reference of
    period T and duty that steps by step at t_step (tap k at tap0's edge holds the reference k D/12 earlier)."""
    rises = T_REF0 + np.arange(n + 2) * T
    rises = np.where(rises >= t_step, rises + step, rises)
    falls = rises + duty * T

    def ref(t):
        i = np.searchsorted(rises, t, side='right') - 1
        return int(i >= 0 and t < falls[i])
    return [[ref(r - k * D / 12 - 1e-15) for k in range(1, 12)] for r in rises[1:n + 1]]


@pytest.mark.parametrize("duty", [0.49, 0.51])
def test_step_turns_one_rising_sample(duty):
    T = 5e-9
    t_step = T_REF0 + 20 * T
    good = [0] * 5 + [None] + [1] * 5
    bad = 0
    for row in tap_samples(T, duty, T, t_step, loop.STEP_T * T, 30):
        if any(g is not None and b != g for b, g in zip(row, good)):
            bad += 1
    assert bad == 1
    # without the step every period reads the locked pattern
    for row in tap_samples(T, duty, T, t_step, 0.0, 30):
        assert all(g is None or b == g for b, g in zip(row, good))


def duty_row_and_bench(row_name, bench_name):
    """The row of that name (its figure the bench's worst cycle, 44-56 %, every corner) and its one bench."""
    cfg = tomllib.load(open(os.path.join(ROOT, 'signoff', 'tripler.toml'), 'rb'))
    row = [s for s in cfg['spec'] if s['name'] == row_name]
    assert len(row) == 1
    row = row[0]
    assert row['figure'] == f'{bench_name}.{bench_name}_worst_pct'
    assert (row['min'], row['max']) == (44, 56)
    assert 'corners' not in row                   # every corner (tt, ss and ff, each with its own passives)
    bench = [b for b in cfg['bench'] if b['name'] == bench_name]
    assert len(bench) == 1 and bench[0]['command'] == f'bash benches/pi.sh {bench_name}'
    return row


def test_duty_range_row_and_bench():
    duty_row_and_bench('duty_range', 'duty_range')


def test_duty_crossings_row_and_bench():
    row = duty_row_and_bench('duty_crossings', 'duty_cross')
    assert sorted(row['at']['vdd']) == [1.71, 1.89] and sorted(row['at']['temp']) == [-40, 125]


def test_duty_range_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith('SIGNOFF_')}
    env['SIGNOFF_DIR'] = str(tmp_path)
    r = subprocess.run(['bash', os.path.join(ROOT, 'benches', 'pi.sh'), 'duty_range'], env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert 'duty_range_worst_pct' not in r.stdout


def test_duty_decks_load_the_phases_with_the_spacing_detector():
    """The phases, duty_range and duty_cross deck loads p0, p4 and p8 as the top does: xor3 and the spacing
    detector (spice/spdet.spice, resting), whose cells the three benches carry."""
    text = open(os.path.join(ROOT, 'benches', 'pi.sh')).read()
    assert '/spice/spdet.spice' in text
    inst = [l for l in text.splitlines() if ' spdet"' in l]
    assert len(inst) == 1 and '"xsd p0 p4 p8 lo lo lo lo ' in inst[0]
    top = open(os.path.join(ROOT, 'spice', 'tripler.spice')).read()
    assert 'xspdet p0 p4 p8 ' in top                # the top's own detector on the same three phases
    cfg = tomllib.load(open(os.path.join(ROOT, 'signoff', 'tripler.toml'), 'rb'))
    for name in ('phases', 'duty_range', 'duty_cross'):
        bench = [b for b in cfg['bench'] if b['name'] == name]
        assert len(bench) == 1 and {'avg', 'scmp', 'pi', 'xor3', 'obuf'} <= set(bench[0]['cell'])

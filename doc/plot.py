#!/usr/bin/env python3
"""Plots for the datasheet, from the folders of a signoff run (generator of doc/plots/*.png).

  python3 doc/plot.py tuning RUN_NAME BANDS_DIR [BANDS_DIR ...]   one folder a corner (bands.dat)
  python3 doc/plot.py lock RUN_NAME LOOP_DIR                      make acquire's run folder: lock_acquire.png
  python3 doc/plot.py step RUN_NAME LOOP_DIR [LOOP_DIR ...]       loop runs' logs: model against transistors

RUN_NAME is written in the title, so each picture names the run that made it. Writes doc/plots/.
"""
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as ms  # noqa: E402
from measure import lock as lk  # noqa: E402

OUT = os.path.join(ROOT, 'doc', 'plots')


def tuning(run, dirs):
    fig, axes = plt.subplots(1, len(dirs), figsize=(4 * len(dirs), 3.4), sharey=True, squeeze=False)
    for ax, d in zip(axes[0], dirs):
        corner = os.path.basename(os.path.normpath(d))
        allrows = np.loadtxt(os.path.join(d, 'bands.dat'), ndmin=2)   # b v D_ps Is_uA duty_pct
        for b in range(8):
            rows = allrows[allrows[:, 0] == b]
            v, dps = rows[:, 1], rows[:, 2]
            ax.plot(v, 1e6 / (4 * dps), marker='.', label=f'band {b}')
        ax.axhspan(480, 750, color='0.9', zorder=0)
        ax.set_title(corner)
        ax.set_xlabel('vctrl (V)')
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel('f_out = 1/(4 D) (MHz)')
    axes[0][-1].legend(fontsize=6, ncol=2)
    fig.suptitle(f'Output frequency against vctrl, 8 bands (bench bands, {run}); shaded: 480-750 MHz', fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, 'tuning.png'), dpi=90)


def lock(run, d):
    """A loop run (make acquire): vctrl and the line error (tap0 -> tap12 less T, per reference period) against
    time, the controller's states from its ctrl_states.txt and the rise of its lock pin."""
    w = ms.read_wrdata(os.path.join(d, 'lock.dat'))
    states = lk.read_states(os.path.join(d, 'ctrl_states.txt'))
    t = w['time']
    vth = 0.5 * float(np.max(w["v(en)"]))
    cr = lambda n: ms.crossings(t, w[n], vth, 'rise')
    tref = cr('v(ref)')
    tper = float(np.median(np.diff(tref)))
    tn, err = lk.line_errors(cr('v(xtop.tap0)'), cr('v(xtop.tap6)'), cr('v(xtop.tap12)'), tper)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    a1.plot(t * 1e6, w['v(vctrl)'], lw=0.8)
    a1.set_ylabel('vctrl (V)')
    a2.plot(tn * 1e6, err * 1e12, '.-', ms=2, lw=0.6)
    a2.set_ylabel('line error D - T (ps)')
    a2.set_xlabel('time (us)')
    lo, hi = np.percentile(err * 1e12, [1, 99])
    a2.set_ylim(min(lo, -20) * 1.1, max(hi, 20) * 1.1)
    tl = ms.crossings(t, w['v(lock)'], vth, 'rise')
    for ax in (a1, a2):
        ax.grid(True, lw=0.3)
        for ts, st in states:
            ax.axvline(ts * 1e6, color='0.6', lw=0.6, ls='--')
        if tl.size:
            ax.axvline(tl[0] * 1e6, color='r', lw=1.0)
    for ts, st in states:
        a1.text(ts * 1e6, a1.get_ylim()[1], ' ' + lk.STATE_NAMES[st], fontsize=6, va='top', rotation=90)
    if tl.size:
        a1.text(tl[0] * 1e6, a1.get_ylim()[0], ' lock', fontsize=7, color='r', va='bottom')
    a1.set_title(f'Acquisition of the transistor loop at {1e-6 / tper:.0f} MHz: the controller (RTL) from ACQH, '
                 f'vctrl at V_hi, to its lock pin\n(bench loop, {run})', fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, 'lock_acquire.png'), dpi=90)


def log_series(path, head):
    """The numbers after 'ps:' on the comment line of a loop run's log that starts with head."""
    for line in open(path):
        if line.startswith(head):
            return np.array([float(x) for x in line.split('ps:')[1].split()])
    sys.exit(f"plot: {path} has no line starting '{head}'")


def step(run, dirs):
    fig, axes = plt.subplots(1, len(dirs), figsize=(3.2 * len(dirs), 3), sharey=True, squeeze=False)
    for ax, d in zip(axes[0], dirs):
        log = os.path.join(d, 'command.log')
        tr = log_series(log, '# step: ')
        mo = log_series(log, '# model step: ')[:len(tr)]
        k = np.arange(1, len(tr) + 1)
        ax.plot(k, tr, 'o-', ms=3, lw=0.8, label='transistors')
        ax.plot(k, mo, 's--', ms=3, lw=0.8, label='model')
        ax.set_title(os.path.basename(os.path.normpath(d)), fontsize=8)
        ax.set_xlabel('period after the step')
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel('tap0-to-tap12 delay change (ps)')
    axes[0][-1].legend(fontsize=7)
    fig.suptitle(f'Reference phase step of 0.12 T: the model against the transistor loop (bench loop, {run})',
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, 'step.png'), dpi=90)


if __name__ == '__main__':
    if len(sys.argv) < 4 or sys.argv[1] not in ('tuning', 'lock', 'step'):
        sys.exit(__doc__)
    os.makedirs(OUT, exist_ok=True)
    if sys.argv[1] == 'tuning':
        tuning(sys.argv[2], sys.argv[3:])
    elif sys.argv[1] == 'step':
        step(sys.argv[2], sys.argv[3:])
    else:
        lock(sys.argv[2], sys.argv[3])

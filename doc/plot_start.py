#!/usr/bin/env python3
"""The model's cold start (doc/plots/start_model.png), from the waveforms a model bench run writes.

  python3 doc/plot_start.py RUN_NAME MODEL_DIR    MODEL_DIR: the model bench's folder of one corner (start_200/start.dat)

Plots vctrl and the line's delay 12 D over the reference period against time from reset, with the controller's
sequencer states (read from its RTL in the run: reset, band search, long-end trial, acquisition held at V_hi and
released, false-lock check, trim) shaded and named, lock's rise marked (the run stops there), and the band and trim
codes below. RUN_NAME is
written in the title, so the picture names the run that made it.
"""
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, 'doc', 'plots')
T_RST = 100e-9                     # model/start.py: rst_n rises at 100 ns
FREF = 200e6
STATES = {0: 'reset', 1: 'search', 2: 'trial', 3: 'hold', 4: 'acq', 5: 'check', 6: 'trim', 7: 'lock', 8: 'monitor',
          9: 'fail'}
COLOURS = {'reset': '0.85', 'search': '#fde0c5', 'trial': '#f6c6c6', 'hold': '#b9d4ef', 'acq': '#cfe3f7', 'check': '#d9f0d3',
           'trim': '#e8dcf2', 'lock': '#c7ecc0', 'monitor': '#c7ecc0', 'fail': '#f4a6a6'}


def main(run, d):
    path = os.path.join(d, 'start_200', 'start.dat')
    with open(path) as f:
        names = f.readline().split()
    w = np.loadtxt(path, skiprows=1)
    # linearize fills its grid to the run's tstop with zeros after the run stopped at lock (and puts the last point at
    # tstop): keep what comes before the first zero of the line's stage delay, which is never 0 in a run
    locked = w[-1, names.index('v(locka)')] > 0.5 * np.max(w[:, names.index('v(hold)')])
    z = np.nonzero(w[:, names.index('v(d)')] <= 0)[0]
    if z.size:
        w = w[:int(z[0])]
    col = {n: w[:, i] for i, n in enumerate(names)}
    t = (col['time'] - T_RST) * 1e6
    vdd = float(np.max(col['v(hold)'])) or 1.8
    st = np.rint(col['v(stv)']).astype(int)
    band = 4 * (col['v(b2)'] > vdd / 2) + 2 * (col['v(b1)'] > vdd / 2) + (col['v(b0)'] > vdd / 2)
    line = 12 * col['v(d)'] * 1e-12 * FREF                    # the line's delay over the reference period
    fig, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True, gridspec_kw={'height_ratios': [2, 2, 1.2]})
    # the sequencer's states, shaded on every panel and named on the first
    edges = np.concatenate([[0], np.nonzero(np.diff(st))[0] + 1, [len(st) - 1]])
    for a, b in zip(edges[:-1], edges[1:]):
        name = STATES.get(st[a], str(st[a]))
        for ax in axes:
            ax.axvspan(t[a], t[b], color=COLOURS.get(name, '0.95'), lw=0, zorder=0)
        if t[b] - t[a] > 0.1:
            axes[0].text(0.5 * (t[a] + t[b]), 1.02, name, transform=axes[0].get_xaxis_transform(), ha='center',
                         fontsize=7)
    if locked:                                                # the run stops as lock rises
        for ax in axes:
            ax.axvline(t[-1], color='g', lw=1.0)
        axes[0].text(t[-1], 1.02, f'lock {t[-1]:.2f} us', transform=axes[0].get_xaxis_transform(), ha='right',
                     fontsize=7, color='g')
    axes[0].plot(t, col['v(vctrl)'], lw=0.8)
    axes[0].set_ylabel('vctrl (V)')
    axes[1].plot(t, line, lw=0.8)
    axes[1].axhline(1.0, color='k', lw=0.4, ls='--')
    axes[1].set_ylim(0, max(2.2, float(np.max(line[t > 0])) * 1.05) if np.any(t > 0) else 2.2)
    axes[1].set_ylabel('12 D / T')
    axes[2].step(t, band, where='post', lw=0.8, label='band')
    for k, c in (('0', 'v(c0v)'), ('4', 'v(c4v)'), ('8', 'v(c8v)')):
        axes[2].step(t, col[c], where='post', lw=0.8, label=f'code {k}')
    axes[2].set_ylabel('band, codes')
    axes[2].legend(fontsize=6, ncol=4, loc='upper left')
    axes[2].set_xlabel('time from reset (us)')
    for ax in axes:
        ax.grid(True, lw=0.3)
        ax.set_xlim(min(t[0], 0), t[-1])
    fig.suptitle(f"Model cold start at 200 MHz with the controller's RTL ({run}, {os.path.basename(os.path.normpath(d))})",
                 fontsize=9)
    fig.tight_layout()
    os.makedirs(OUT, exist_ok=True)
    fig.savefig(os.path.join(OUT, 'start_model.png'), dpi=90)


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])

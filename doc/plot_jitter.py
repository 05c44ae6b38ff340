#!/usr/bin/env python3
"""Phase noise at 600 MHz out by source (generator of doc/plots/phase_noise.png), from the jitter bench's psd.json.

  python3 doc/plot_jitter.py RUN_NAME JITTER_DIR [JITTER_DIR ...]    one folder a corner (tt first, then the worst)

RUN_NAME is written in the title, so the picture names the run that made it.
"""
import json
import os
import sys

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, 'doc', 'plots', 'phase_noise.png')
SOURCES = ('line', 'lctl', 'pump', 'biasgen', 'pi', 'xor3', 'obuf')


def main(run, dirs):
    fig, axes = plt.subplots(1, len(dirs), figsize=(4.2 * len(dirs), 3.4), sharey=True, squeeze=False)
    for ax, d in zip(axes[0], dirs):
        corner = os.path.basename(os.path.normpath(d))
        p = json.load(open(os.path.join(d, 'psd.json')))
        f = [x / 1e6 for x in p['f_hz']]
        ax.semilogx(f, p['l_dbc']['total'], 'k', lw=2, label='total')
        for s in SOURCES:
            ax.semilogx(f, p['l_dbc'][s], lw=1, label=s)
        ax.set_title(f"{corner}: rj {p['rj_ps']:.2f} ps ({p['edges']} edges)", fontsize=9)
        ax.set_xlabel('offset (MHz)')
        ax.grid(True, which='both', lw=0.3)
        ax.set_ylim(-170, -80)
    axes[0][0].set_ylabel('L(f) at 600 MHz (dBc/Hz)')
    axes[0][-1].legend(fontsize=7, loc='lower left')
    fig.suptitle(f"Phase noise by source, estimate (jitter bench, {run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(OUT, dpi=90)
    print(f"wrote {OUT}")


if __name__ == '__main__':
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])

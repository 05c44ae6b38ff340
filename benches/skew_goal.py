#!/usr/bin/env python3
"""Stands in for the goal on loop.tbuf_skew_ps (second review, case S3) after `signoff run`.

signoff's goals read only the figures of the specification's rows (spec.*), and tbuf_skew_ps is a figure of
the loop bench that no row takes, so signoff leaves that goal open (signoff/pending, a 'tool:' row). This
reads the bound from the [[goal]] in signoff/tripler.toml and every loop run of the last signoff run
(build/signoff/tripler/spec/loop/<corner>_ref_duty_<d>/command.log), and fails when a corner's run is missing,
printed no tbuf_skew_ps, or printed more than the bound.
"""
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = 'loop.tbuf_skew_ps'


def main():
    with open(os.path.join(ROOT, 'signoff', 'tripler.toml'), 'rb') as f:
        conf = tomllib.load(f)
    goals = [g for g in conf.get('goal', []) if g.get('figure') == FIGURE]
    if len(goals) != 1 or 'max' not in goals[0]:
        sys.exit(f"skew_goal: signoff/tripler.toml has no single [[goal]] with figure {FIGURE} and a max")
    bound = float(goals[0]['max'])
    with open(os.path.join(ROOT, 'signoff', 'tripler.limits.toml'), 'rb') as f:
        corners = [c['name'] for c in tomllib.load(f)['corner']]
    runs = sorted(glob.glob(os.path.join(ROOT, 'build', 'signoff', 'tripler', 'spec', 'loop', '*', 'command.log')))
    bad = []
    for c in corners:
        mine = [r for r in runs if os.path.basename(os.path.dirname(r)).startswith(c + '_')]
        if not mine:
            bad.append(f"{c}: no loop run")
        for r in mine:
            name = os.path.basename(os.path.dirname(r))
            m = re.search(r'^tbuf_skew_ps = ([-0-9.eE+]+)$', open(r).read(), re.M)
            if not m:
                bad.append(f"{name}: no tbuf_skew_ps printed")
                continue
            v = float(m.group(1))
            print(f"{FIGURE} {name}: {v:.2f} ps (max {bound:g})")
            if not abs(v) <= bound:
                bad.append(f"{name}: {v:.2f} ps over {bound:g}")
    if bad:
        sys.exit("skew_goal: FAIL: " + "; ".join(bad))
    print(f"skew_goal: {FIGURE} within {bound:g} ps in every loop run")


if __name__ == '__main__':
    main()

#!/usr/bin/env python3
"""Bench `spdet`: the spacing detector (spice/spdet.spice) on three 200 MHz phases with set spacing errors.

Env: SIGNOFF_HEADER, SIGNOFF_NETLIST (cells avg, scmp, biasgen, xor3, obuf), SIGNOFF_DIR, SIGNOFF_VDD.
Deck (benches/spdet_offset.py's deck, with the edge combiner and output buffer into 150 fF on the phases):
p0 p4 p8 from PWL edges through kit inverter pairs; segments of 0.4 us: nominal, e8 = +10 ps, e8 = -10 ps
(0.7 us), e4 = +10 ps (0.7 us), e4 = -10 ps (0.7 us; e8: p8 late; e4: p4 late; each settles to
under 1 ps in 0.6 us), then 60 ns with spdet_en low. At the end of
each segment the comparator is strobed four times, 25 ns apart: sel 0 chop 0, sel 0 chop 1, sel 1 chop 0,
sel 1 chop 1 (select and chop change 12 ns before each strobe), as the logic does.
Figures:
- spdet_gain_mv_per_ps: each averager's output change per ps of its own phase difference (mean of the six
  changes, ideal 0.72 at 200 MHz); spdet_gain_a04/a48/a80_*; spdet_gain_sel0_mv_per_ps (2 A80 - A04 - A48
  per ps of e8, ideal 2.16) and spdet_gain_sel1_mv_per_ps (A04 - A48 per ps of e4, ideal 1.44);
- spdet_decisions_ok: the number of the 8 decisions that bear on the set error (sel 0 in the e8 segments, sel 1
  in the e4 segments, both chop states) that match the controller's sign (chop 0: sel 0 cmp = 1 when p8
  early, sel 1 cmp = 1 when p4 late; chop 1 inverted), of spdet_decisions_of;
- spdet_settle_us: after the e8 step of -20 ps, the time until 2 A80 - A04 - A48 stays within 1 ps (2.16 mV
  at ideal gain) of its value at the segment's end;
- spdet_power_uw (supply of spdet, nominal segment, no strobe), spdet_power_off_uw (spdet_en low, last 30 ns);
- spdet_offset_ps and the offset deck's figures (benches/spdet_offset.py, no mismatch at this corner).
Prints `# cpu_s: N`. Exits non-zero when a run or a measurement fails.
"""
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import spdet_offset as so  # noqa: E402

SEG = [('nom', 0.4e-6, 0, 0), ('e8p', 0.4e-6, 0, 10), ('e8n', 0.7e-6, 0, -10), ('e4p', 0.7e-6, 10, 0),
       ('e4n', 0.7e-6, -10, 0)]
T_OFF = 60e-9


def main():
    hdr, net, d = (os.path.realpath(so.env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'))
    os.makedirs(d, exist_ok=True)
    vdd = so.vdd_of(hdr)
    edges, t = [], 0.0
    for name, dur, e4, e8 in SEG:
        edges.append((name, t, t + dur, e4, e8))
        t += dur
    tend = t + T_OFF

    def ef(which):
        def f(tt):
            for name, a, b, e4, e8 in edges:
                if a <= tt < b:
                    return e4 if which == 4 else e8
            return 0.0
        return f

    strobes, sel, chop = [], [(0.0, 0)], [(0.0, 0)]
    stamps = []
    for name, a, b, e4, e8 in edges:
        for k, (s, c) in enumerate(so.STATES):
            ts = b - 100e-9 + k * 25e-9
            sel.append((ts - 12e-9, s))
            chop.append((ts - 12e-9, c))
            strobes.append((ts, ts + so.STROBE))
            stamps.append((name, s, c, ts))
    strobes_win = [(ts, ts + 1.01 * so.STROBE) for ts, _ in strobes]
    en = [(0.0, 1), (tend - T_OFF, 0)]
    text = so.deck(hdr, net, vdd, ef(4), ef(8), sel, chop, en, strobes_win, tend, so.ic_nominal(vdd), loads=True)
    dat = os.path.join(d, 'spdet.dat')
    meas = []
    for name, a, b, e4, e8 in edges:
        for k in ('a04', 'a48', 'a80'):
            meas.append(f'meas tran {k}_{name} avg v(xdet.{k}) from={b - 130e-9} to={b - 105e-9}')
    a0, b0 = edges[0][1], edges[0][2]
    meas.append(f'meas tran ion avg i(Vds) from={b0 - 250e-9} to={b0 - 110e-9}')
    meas.append(f'meas tran ioff avg i(Vds) from={tend - 30e-9} to={tend}')
    ctl = 'run\n' + '\n'.join(meas) + f'\nlinearize v(xdet.a04) v(xdet.a48) v(xdet.a80) v(cmp)\nwrdata {dat} ' \
        'v(xdet.a04) v(xdet.a48) v(xdet.a80) v(cmp)'
    m = so.run(d, 'spdet', text, ctl)
    need = [f'{k}_{s[0]}' for s in SEG for k in ('a04', 'a48', 'a80')] + ['ion', 'ioff']
    for k in need:
        if k not in m:
            sys.exit(f'spdet: measure {k} failed')
    out = {}
    # gains (mV per ps): e8 moves A48 (+) and A80 (-); e4 moves A04 (+) and A48 (-)
    g = {'a48_e8': (m['a48_e8p'] - m['a48_e8n']) / 20, 'a80_e8': -(m['a80_e8p'] - m['a80_e8n']) / 20,
         'a04_e4': (m['a04_e4p'] - m['a04_e4n']) / 20, 'a48_e4': -(m['a48_e4p'] - m['a48_e4n']) / 20}
    for k, v in g.items():
        out[f'spdet_gain_{k}_mv_per_ps'] = v * 1e3
    out['spdet_gain_mv_per_ps'] = float(np.mean(list(g.values()))) * 1e3
    d0 = {n: 2 * m[f'a80_{n}'] - m[f'a04_{n}'] - m[f'a48_{n}'] for n in ('e8p', 'e8n')}
    d1 = {n: m[f'a04_{n}'] - m[f'a48_{n}'] for n in ('e4p', 'e4n')}
    out['spdet_gain_sel0_mv_per_ps'] = -(d0['e8p'] - d0['e8n']) / 20 * 1e3
    out['spdet_gain_sel1_mv_per_ps'] = (d1['e4p'] - d1['e4n']) / 20 * 1e3
    # decisions
    w = np.loadtxt(dat)
    tt, a04, a48, a80, q = w[:, 0], w[:, 1], w[:, 3], w[:, 5], w[:, 7] / vdd
    ok = 0
    n = 0
    for name, s, c, ts in stamps:
        if name == 'nom':
            continue
        dec = 1 if np.interp(ts + so.STROBE + 5e-9, tt, q) > 0.5 else 0
        if s == 0:
            want = 1 if name == 'e8n' else 0 if name == 'e8p' else None
        else:
            want = 1 if name == 'e4p' else 0 if name == 'e4n' else None
        if want is None:
            continue
        want = want ^ c
        n += 1
        ok += dec == want
        out[f'spdet_cmp_{name}_sel{s}_chop{c}'] = dec
    out['spdet_decisions_ok'] = ok
    out['spdet_decisions_of'] = n
    # settling of 2 A80 - A04 - A48 after the -20 ps e8 step
    name, a, b, _, _ = edges[2]
    k = (tt >= a) & (tt <= b - 110e-9)
    dd = 2 * a80[k] - a04[k] - a48[k]
    fin = dd[-1]
    tol = 6 * vdd / so.T * 1e-12
    off = np.nonzero(np.abs(dd - fin) > tol)[0]
    if len(off) == 0 or off[-1] == len(dd) - 1:
        sys.exit('spdet: the e8 step did not settle within its segment')
    out['spdet_settle_us'] = (tt[k][off[-1]] - a) * 1e6
    out['spdet_power_uw'] = -m['ion'] * vdd * 1e6
    out['spdet_power_off_uw'] = -m['ioff'] * vdd * 1e6
    for k2, v in out.items():
        print(f'{k2} = {v:.4g}')
    sys.stdout.flush()
    off_out = so.measure(d, hdr, net, vdd)
    for k2, v in off_out.items():
        print(f'{k2} = {v:.4g}')
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    print(f'# cpu_s: {c.ru_utime + c.ru_stime + s.ru_utime + s.ru_stime:.0f}')


if __name__ == '__main__':
    main()

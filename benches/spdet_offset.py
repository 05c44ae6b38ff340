#!/usr/bin/env python3
"""Spacing detector offset deck: the detector's input-referred offset in ps, per chop state and decision.

Run once per mismatch sample (the header carries the sample's mismatch), by the spur bench or on its own
(bench spdet_offset). Inputs (environment): SIGNOFF_HEADER, SIGNOFF_NETLIST (cells avg, scmp, biasgen; the
spdet bench adds xor3 and obuf), SIGNOFF_DIR (work folder), SIGNOFF_VDD (else the header's vdd). Optional SPDET_TAG names the files.
Deck: three 200 MHz phases p0 p4 p8 from PWL edges through kit inverter pairs (1/2 then 2/4), each loaded by
20 fF for the edge combiner's input and by spdet (spice/spdet.spice); cmp_clk, cmp_sel, chop and spdet_en through
kit inverter pairs. 0-80 ns: nominal spacing, chop 1 for 40 ns then chop 0 (chop also swaps each averager's two
inputs, so the averagers' own offset differs between the chop states); the averagers start from .ic at their
level, each first node at its ripple's value (ic_nominal); D0 per chop state, the averagers' and XORs' own
offset, from the XOR outputs' and first nodes' averages over the last 7 periods of each half (the steady level of
an averager is where its XOR's average equals m, so they need not be settled). Then four states (sel 0 chop 0,
sel 0 chop 1, sel 1 chop 0, sel 1 chop 1), 120 ns each: the spacing error (e8 for sel 0, e4 for sel 1) is
+E_PS, -E_PS, +E_PS for a quarter, a half, a quarter (1.5 E_PS for e4) while the comparator is strobed every
7 ns; just before each strobe the comparator's differential input D (sel 0: 2 A80 - A04 - A48; sel 1: A04 - A48)
is read at the averager outputs. The comparator's offset Vos in a state is the threshold on D that best
separates its decisions (at least two on each side, the first strobe of a state unused).
Pass 2, only where a state's sweep left fewer than two decisions on a side (a comparator offset of 20-25 mV
of D, or the averagers still drifting to their level, puts the threshold outside a sweep of about 50 mV): that
state runs again alone in a deck with the same instances (so the same mismatch sample), a constant spacing
error moving D's centre 0.4 sweep widths beyond the side it missed, the averagers started at that level, at
most MAX_SHIFTS times (about 15 s each). The drivers' skew is measured at p0 p4 p8 (rising and falling 50 %
points) and removed; g is the ideal gain times the averagers' measured level (spdet_level, about 0.98).
Offset in ps = the true spacing error at which the decision flips:
  sel 0: e8 = t8 - t0 - 2T/3 (p8 late > 0) = skew8 + (Vos - D0(chop)) / g0
  sel 1: e4 = t4 - (t0 + t8)/2 (p4 late > 0) = skew4 + (Vos - D0(chop)) / g1
Prints spdet_offset_sel{0,1}_chop{0,1}_ps, spdet_offset_sel{0,1}_ps (the midpoint of the two chop states,
what the chopped trim reaches), spdet_offset_ps (the larger midpoint magnitude), spdet_cmp_vos_mv_sel*_chop*
(comparator offset in mV), spdet_misorder_sel*_chop* (decisions on the wrong side of it),
spdet_reruns_sel*_chop* (pass-2 runs of the state), spdet_avg_offset_sel{0,1}_chop{0,1}_ps and
spdet_avg_offset_sel{0,1}_ps (averagers and XORs alone, per chop state and their midpoint), spdet_level, the
drivers' skews, and `# cpu_s: N`. Exits non-zero if a run or a measurement fails, or a state finds no threshold
after MAX_SHIFTS moved sweeps. The strobes come every 7 ns (the logic strobes every 0.4 us), so each
decision's kick still sits on the averagers at the next: a state shows 0-3 decisions out of order, a scatter of
about +-4 mV (+-2 ps) of D; the same sample measured with a 120 ns and an 80 ns nominal start differed by up
to 0.8 ps (tt, seed 1, 2026-12-20).
CPU: 49-83 s at tt, median 62 (bench spdet_offset, 30 mismatch samples, 2026-12-20, one pass-2 run in all).
"""
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 5e-9            # 200 MHz reference
TR = 100e-12        # source edges (0-100 %) before the kit drivers
T_SET = 80e-9       # nominal spacing: chop 1 then chop 0, 40 ns each, the XOR outputs' averages over the last
                    # 7 periods of each (D0 per chop state)
T_STATE = 120e-9    # one sel/chop state: the spacing error is +E for a quarter, -E for a half, +E for a quarter, so
                    # its integral (what the averagers follow) swings about zero from the first strobe
E_PS = 120.0        # e8 (sel 0): D swings about +-50 mV, about 2.3 mV/ns (a triangle of 200 ps at two periods a
                    # state swung +-10 mV, 80 ps +-35 mV: both left a mismatch sample outside, tt)
E4_SCALE = 1.5      # e4 is 1.5 x E_PS (sel 1 has 2/3 of sel 0's gain)
STROBE = 7e-9       # comparator strobe period (high half of it): 16 decisions a state (the first, 3 ns after
                    # select and chop change, is not used)
XLEVEL = 0.972      # the averagers' level against ideal XOR levels (tt run of this deck, 2026-12-20)
TAU_M = 102e-9      # R1 C1 of an averager (17 kohm, 6 pF)
S_RON = 0.06        # an XOR's on-resistance (about 1 kohm) against R1 + it (17 kohm + 1 kohm)
STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]
T_PRE = 20e-9      # a state run alone: from its levels' .ic, the first strobes 14 ns before its sweep
MAX_SHIFTS = 3     # a state run alone at most three times, each sweep moved beyond the last


def env(n):
    v = os.environ.get(n)
    if not v:
        sys.exit(f"spdet_offset: {n} is not set (run through signoff)")
    return v


def vdd_of(hdr):
    v = os.environ.get('SIGNOFF_VDD')
    if v:
        return float(v)
    for line in open(hdr):
        m = re.match(r'\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)', line, re.I)
        if m:
            return float(m.group(1))
    sys.exit('spdet_offset: no vdd in the header')


def tri(t, t0, dur, r):
    """0 -> +r -> -r -> 0 over dur starting at t0 (0 outside)."""
    x = (t - t0) / dur
    if x <= 0 or x >= 1:
        return 0.0
    if x < 0.25:
        return 4 * r * x
    if x < 0.75:
        return r * (2 - 4 * x)
    return r * (4 * x - 4)


def phase_pwl(vdd, base, efun, tend):
    """PWL points of one phase: rising edges at k T + base + e(t), falling T/2 later (+ e), 50 % at the edge; the
    pattern is the steady one from t = 0 (the level at 0 is the level the running phase has there), so the three
    averagers start alike."""
    hi0 = ((0.0 - base) % T) < T / 2
    pts = [(0.0, vdd if hi0 else 0.0)]
    k = -1
    while True:
        for half, (lo, hi) in ((0.0, (0.0, vdd)), (T / 2, (vdd, 0.0))):
            tc = k * T + base + half
            tc += efun(tc) * 1e-12
            if tc - TR / 2 < 0.2e-9:
                continue
            if tc + TR > tend:
                return ' '.join(f'{t:.5e} {v:.4g}' for t, v in pts)
            pts += [(tc - TR / 2, lo), (tc + TR / 2, hi)]
        k += 1


def step_pwl(vdd, changes, tend):
    """Logic level through time: changes = [(t, level)], 100 ps edges."""
    pts = [(0.0, vdd * changes[0][1])]
    for t, lv in changes[1:]:
        pts += [(t, pts[-1][1]), (t + 100e-12, vdd * lv)]
    pts.append((tend, pts[-1][1]))
    return ' '.join(f'{t:.5e} {v:.4g}' for t, v in pts)


DRIVERS = """* a kit inverter pair as the driver of a phase or a control line (1/2 then 2/4)
.subckt drv a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drv
* the logic's input on cmp: one inverter 0.42/0.84
.subckt lin a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lin
"""


def deck(hdr, net, vdd, e4f, e8f, sel_ch, chop_ch, en_ch, strobes, tend, ic, extra='', loads=True):
    """The detector deck: phases with spacing errors e4f(t), e8f(t) (ps); control changes; strobe windows
    [(t_from, t_to)] at STROBE; ic: {node: volts}."""
    s0 = phase_pwl(vdd, 0.0, lambda t: 0.0, tend)
    s4 = phase_pwl(vdd, T / 3, e4f, tend)
    s8 = phase_pwl(vdd, 2 * T / 3, e8f, tend)
    clk = [(0.0, 0)]
    for a, b in strobes:
        t = a
        while t + STROBE <= b:
            clk += [(t, 1), (t + STROBE / 2, 0)]
            t += STROBE
    ics = ' '.join(f'v({k})={v:.4f}' for k, v in ic.items())
    return f"""* spacing detector deck (benches/spdet_offset.py)
.include {hdr}
.include {net}
.include {ROOT}/spice/spdet.spice
{DRIVERS}
Vdd vdd 0 {vdd}
Vds vds 0 {vdd}
vs0 s0 0 PWL({s0})
vs4 s4 0 PWL({s4})
vs8 s8 0 PWL({s8})
xd0 s0 p0 vdd 0 drv
xd4 s4 p4 vdd 0 drv
xd8 s8 p8 vdd 0 drv
{COMBINER if loads else LOADCAPS}
* bias: biasgen, ib2 to the detector; the other outputs drawn from vdd
xb vdd ib1 ib2 ib3 ib4 vdd 0 biasgen
rb1 ib1 vdd 1e5
rb3 ib3 vdd 1e5
rb4 ib4 vdd 1e5
* controls through kit drivers
vclk sclk 0 PWL({step_pwl(vdd, clk, tend)})
vsel ssel 0 PWL({step_pwl(vdd, sel_ch, tend)})
vchop schop 0 PWL({step_pwl(vdd, chop_ch, tend)})
ven sen 0 PWL({step_pwl(vdd, en_ch, tend)})
xdc sclk cclk vdd 0 drv
xds ssel csel vdd 0 drv
xdh schop cchop vdd 0 drv
xde sen cen vdd 0 drv
xdet p0 p4 p8 cclk csel cchop cen ib2 cmp vds 0 spdet
xl cmp vdd 0 lin
{extra}
.ic {ics}
.options method=trap
.tran 1n {tend:.4e}
"""


COMBINER = """* the phases' other consumer: the edge combiner and the output buffer into the ADC's 150 fF
xx p0 p4 p8 x3 vdd 0 xor3
xo x3 clk_out vdd 0 obuf
cl clk_out 0 150f"""
LOADCAPS = """* the phases' other consumer, the edge combiner, as its input capacitance (about 20 fF a phase): the driver
* skew is measured at p0 p4 p8, so the load only sets the edges
cx0 p0 0 20f
cx4 p4 0 20f
cx8 p8 0 20f"""


def ic_nominal(vdd, e4=0.0, e8=0.0):
    """.ic of the averagers: each output at its level for spacing errors e4, e8 (ps), each first node m at its level plus the ripple it has at
    t = 0 in the steady pattern (about 10 mV peak to peak: starting the three alike left a 10 mV difference
    that decays with the 145 ns pole, tt)."""
    lvl = vdd * XLEVEL
    base = {0: 0.0, 4: T / 3 + e4 * 1e-12, 8: 2 * T / 3 + e8 * 1e-12}
    tt = np.linspace(0, T / 2, 2001)[:-1]

    def ph(k):
        return ((tt - base[k]) % T) < T / 2

    ic = {}
    for name, (ka, kb) in (('a04', (0, 4)), ('a48', (4, 8)), ('a80', (8, 0))):
        x = (ph(ka) ^ ph(kb)).astype(float)
        a = float(np.mean(x))
        rip = np.cumsum(x - a) * (tt[1] - tt[0]) * vdd / TAU_M     # ripple of m over one period from t = 0
        rip -= np.mean(rip)
        ic[f'xdet.x{name}.m'] = a * lvl + rip[0]
        ic[f'xdet.{name}'] = a * lvl
    return ic


def run(d, name, text, control):
    path = os.path.join(d, name + '.cir')
    with open(path, 'w') as f:
        f.write(text + '.control\nset num_threads=1\n' + control + '\n.endc\n.end\n')
    r = subprocess.run(['ngspice', '-b', path], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, name + '.log'), 'w') as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or 'error' in (r.stdout + r.stderr).lower().replace('errors: 0', ''):
        for line in (r.stdout + r.stderr).splitlines():
            if 'error' in line.lower():
                print('spdet_offset: ' + line, file=sys.stderr)
        sys.exit(f'spdet_offset: ngspice failed on {name}, see {path[:-4]}.log')
    meas = {}
    for line in r.stdout.splitlines():
        m = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', line.strip())
        if m:
            meas[m.group(1).lower()] = float(m.group(2))
    return meas


def skew_meas(vdd, n=4):
    """meas lines: driver delays source -> phase, rising and falling, at edge n."""
    out = []
    for k in (0, 4, 8):
        for e in ('rise', 'fall'):
            out.append(f'meas tran dl{k}{e[0]} trig v(s{k}) val={vdd / 2} {e}={n} targ v(p{k}) val={vdd / 2} {e}={n}')
    return '\n'.join(out)


def skews(m):
    try:
        d = {k: (m[f'dl{k}r'] + m[f'dl{k}f']) / 2 for k in (0, 4, 8)}
    except KeyError as e:
        sys.exit(f'spdet_offset: driver delay measure {e} failed')
    return (d[8] - d[0]) * 1e12, (d[4] - (d[0] + d[8]) / 2) * 1e12


def flips(t, dv, q, tstrobe, sign):
    """Decisions at each strobe (q read just before the next strobe), D at the strobe; returns the D at each
    flip (mean of the two strobes around it) and the flips' directions."""
    out = []
    prev = None
    for ts in tstrobe:
        qi = np.interp(ts + STROBE - 1e-9, t, q)
        di = np.interp(ts + STROBE / 4, t, dv)
        dec = 1 if qi > 0.5 else 0
        if prev is not None and dec != prev[0]:
            out.append(((di + prev[1]) / 2, dec))
        prev = (dec, di)
    return out


def d_of(s, a04, a48, a80):
    return 2 * a80 - a04 - a48 if s == 0 else a04 - a48


def sweep_pts(t, dv, q, a, b):
    """(D just before each strobe, decision) over a state's strobes from a + STROBE to b (the first unused)."""
    pts = []
    tt = a + STROBE
    while tt + STROBE <= b + 1e-12:
        qi = np.interp(tt + STROBE - 0.5e-9, t, q)
        di = np.interp(tt - 0.3e-9, t, dv)   # D just before the strobe: the input, not its kick
        pts.append((di, 1 if qi > 0.5 else 0))
        tt += STROBE
    return pts


def sq(t, t0, amp):
    """+amp for a quarter of a state, -amp for a half, +amp for a quarter (0 outside [t0, t0 + T_STATE])."""
    x = (t - t0) / T_STATE
    if x <= 0 or x >= 1:
        return 0.0
    return amp if (x < 0.25 or x >= 0.75) else -amp


def measure(d, hdr, net, vdd, tag=''):
    """Pass 1: D0 in both chop states and the four states' sweeps in one run; pass 2: each state whose sweep
    left fewer than two decisions on a side runs again alone, its sweep centred beyond the side it missed."""
    tend = T_SET + 4 * T_STATE

    def e8f(t):
        return sq(t, T_SET, E_PS) + sq(t, T_SET + T_STATE, E_PS)

    def e4f(t):
        return (sq(t, T_SET + 2 * T_STATE, E_PS) + sq(t, T_SET + 3 * T_STATE, E_PS)) * E4_SCALE

    # nominal spacing: chop 1 for the first half of T_SET, chop 0 for the second, a 7-period window of the XOR
    # outputs' averages over 7 periods in each (the averagers need not be settled for it, see below)
    sel = [(0.0, 0), (T_SET + 2 * T_STATE - 3e-9, 1)]
    chop = [(0.0, 1), (T_SET / 2, 0), (T_SET + T_STATE - 3e-9, 1), (T_SET + 2 * T_STATE - 3e-9, 0),
            (T_SET + 3 * T_STATE - 3e-9, 1)]
    strobes = [(T_SET + k * T_STATE, T_SET + (k + 1) * T_STATE) for k in range(4)]
    text = deck(hdr, net, vdd, e4f, e8f, sel, chop, [(0.0, 1)], strobes, tend, ic_nominal(vdd), loads=False)
    dat = os.path.join(d, f'spdet_offset{tag}.dat')
    win = {1: (T_SET / 2 - 7 * T, T_SET / 2), 0: (T_SET - 7 * T, T_SET)}
    avgx = '\n'.join(f'meas tran x{k}c{c} avg v(xdet.x{k}.x) from={win[c][0]} to={win[c][1]}\n'
                     f'meas tran m{k}c{c} avg v(xdet.x{k}.m) from={win[c][0]} to={win[c][1]}'
                     for k in ('a04', 'a48', 'a80') for c in (0, 1))
    ctl = f"""run
{skew_meas(vdd)}
{avgx}
linearize v(xdet.a04) v(xdet.a48) v(xdet.a80) v(cmp)
wrdata {dat} v(xdet.a04) v(xdet.a48) v(xdet.a80) v(cmp)"""
    m = run(d, f'spdet_offset{tag}', text, ctl)
    sk8, sk4 = skews(m)
    for k in ('a04', 'a48', 'a80'):
        for c in (0, 1):
            for n in (f'x{k}c{c}', f'm{k}c{c}'):
                if n not in m:
                    sys.exit(f'spdet_offset: measure {n} failed')
    # steady level of each averager in each chop state: the XOR output's average is a + S_RON m (its
    # on-resistance against R1), and in the steady state it equals m; so A* = (avg x - S_RON avg m) / (1 - S_RON),
    # from one window whatever m's start
    st = {(k, c): (m[f'x{k}c{c}'] - S_RON * m[f'm{k}c{c}']) / (1 - S_RON) for k in ('a04', 'a48', 'a80') for c in (0, 1)}
    # D0: the averagers' and XORs' own offset in D at nominal spacing, per chop state (the swap ahead of the
    # averagers' gates changes its sign)
    d0 = {(s, c): d_of(s, st[('a04', c)], st[('a48', c)], st[('a80', c)]) for s in (0, 1) for c in (0, 1)}
    # gain, V per ps (sel 0: of e8, sel 1: of e4): the ideal XOR levels times the averagers' measured level
    xl = sum(st[(k, c)] for k in ('a04', 'a48', 'a80') for c in (0, 1)) / 6 / (2 / 3 * vdd)
    g = {0: -6 * vdd / T * 1e-12 * xl, 1: 4 * vdd / T * 1e-12 * xl}
    w = np.loadtxt(dat)
    t, a04, a48, a80, q = w[:, 0], w[:, 1], w[:, 3], w[:, 5], w[:, 7] / vdd
    out = {}
    info = {}
    for i, (s, c) in enumerate(STATES):
        a, b = strobes[i]
        pts = sweep_pts(t, d_of(s, a04, a48, a80), q, a, b)
        vos, errs, span, side = threshold(pts, c)
        tries = 0
        while vos is None:
            # pass 2: the state alone, its sweep moved by a constant spacing error beyond the side it missed
            tries += 1
            if tries > MAX_SHIFTS:
                sys.exit(f'spdet_offset: state sel {s} chop {c}: no threshold within {tries - 1} moved sweeps, the '
                         f'last over D = {span[0] * 1e3:.1f}..{span[1] * 1e3:.1f} mV (offset beyond the sweep)')
            width = span[1] - span[0]
            target = span[0] - 0.4 * width if side < 0 else span[1] + 0.4 * width
            bias = (target - d0[(s, c)]) / g[s]          # ps of e8 (sel 0) or e4 (sel 1) that puts D there
            info[(s, c)] = (tries, bias)
            pts = single_state(d, hdr, net, vdd, s, c, bias, f'{tag}_s{s}c{c}_{tries}')
            vos, errs, span, side = threshold(pts, c)
        sk = sk8 if s == 0 else sk4
        out[f'spdet_offset_sel{s}_chop{c}_ps'] = sk + (vos - d0[(s, c)]) / g[s]
        out[f'spdet_cmp_vos_mv_sel{s}_chop{c}'] = vos * 1e3
        out[f'spdet_misorder_sel{s}_chop{c}'] = errs
        out[f'spdet_reruns_sel{s}_chop{c}'] = info.get((s, c), (0, 0))[0]
    for s in (0, 1):
        sk = sk8 if s == 0 else sk4
        for c in (0, 1):
            out[f'spdet_avg_offset_sel{s}_chop{c}_ps'] = sk - d0[(s, c)] / g[s]
        out[f'spdet_avg_offset_sel{s}_ps'] = sk - (d0[(s, 0)] + d0[(s, 1)]) / 2 / g[s]
        out[f'spdet_offset_sel{s}_ps'] = (out[f'spdet_offset_sel{s}_chop0_ps'] + out[f'spdet_offset_sel{s}_chop1_ps']) / 2
    out['spdet_offset_ps'] = max(abs(out['spdet_offset_sel0_ps']), abs(out['spdet_offset_sel1_ps']))
    out['spdet_driver_skew8_ps'] = sk8
    out['spdet_driver_skew4_ps'] = sk4
    out['spdet_level'] = xl
    return out


def single_state(d, hdr, net, vdd, s, c, bias, tag):
    """One sel/chop state alone (the same instances, so the same mismatch sample): a constant spacing error
    bias (ps of e8 for sel 0, of e4 for sel 1) from t = 0, the averagers started at its levels, T_PRE to settle
    the strobes' kick pattern, then the state's square sweep about it. Returns (D, decision) pairs."""
    t0 = T_PRE
    tend = t0 + T_STATE
    amp = E_PS * (E4_SCALE if s == 1 else 1)

    def ef(t):
        return bias + sq(t, t0, amp)

    def zero(t):
        return 0.0
    e4f, e8f = (ef, zero) if s == 1 else (zero, ef)
    ic = ic_nominal(vdd, bias if s == 1 else 0.0, bias if s == 0 else 0.0)
    text = deck(hdr, net, vdd, e4f, e8f, [(0.0, s)], [(0.0, c)], [(0.0, 1)], [(t0 - 2 * STROBE, tend)], tend, ic,
                loads=False)
    dat = os.path.join(d, f'spdet_offset{tag}.dat')
    ctl = f"""run
linearize v(xdet.a04) v(xdet.a48) v(xdet.a80) v(cmp)
wrdata {dat} v(xdet.a04) v(xdet.a48) v(xdet.a80) v(cmp)"""
    run(d, f'spdet_offset{tag}', text, ctl)
    w = np.loadtxt(dat)
    t, a04, a48, a80, q = w[:, 0], w[:, 1], w[:, 3], w[:, 5], w[:, 7] / vdd
    return sweep_pts(t, d_of(s, a04, a48, a80), q, t0, tend)


def threshold(pts, chop):
    """The comparator's offset from (D, decision) pairs: the threshold on D that misorders the fewest decisions
    (chop 0: decision 1 above it; chop 1: below it), the middle of the gap around it. None unless at least
    two decisions fall on each side; then side says where the threshold lies (-1 below the sweep, +1 above)."""
    pts = sorted(pts)
    ds = [p[0] for p in pts]
    want = [(1 - p[1]) if chop == 0 else p[1] for p in pts]   # 1 where the point should lie below the threshold
    if sum(want) < 2:
        return None, None, (ds[0], ds[-1]), -1
    if len(want) - sum(want) < 2:
        return None, None, (ds[0], ds[-1]), 1
    best = None
    for k in range(1, len(pts)):
        errs = sum(1 for w in want[:k] if w == 0) + sum(1 for w in want[k:] if w == 1)
        if best is None or errs < best[0]:
            best = (errs, (ds[k - 1] + ds[k]) / 2)
    return best[1], best[0], (ds[0], ds[-1]), 0


def main():
    hdr, net, d = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST', 'SIGNOFF_DIR'))
    os.makedirs(d, exist_ok=True)
    vdd = vdd_of(hdr)
    out = measure(d, hdr, net, vdd, os.environ.get('SPDET_TAG', ''))
    for k, v in out.items():
        print(f'{k} = {v:.4g}')
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    print(f'# cpu_s: {c.ru_utime + c.ru_stime + s.ru_utime + s.ru_stime:.0f}')


if __name__ == '__main__':
    main()

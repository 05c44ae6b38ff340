#!/usr/bin/env python3
"""Bench `jitter`: the added random jitter at 600 MHz out (200 MHz reference), 10 kHz to 100 MHz, an estimate.

1. The band the controller's search picks and the lock point (12 D = T) on the loop bench's line deck (its search
   and line_delays); the model fitted there (the loop bench's model_at_corner) and its step response, read as the
   loop's tracking transfer H per reference period.
2. Deck `bias_noise`: line, lctl and biasgen at the lock point, the line static (reference low): .noise of v(vbn),
   v(vbp) and their sum, each device's part; deck `bias_sens`: the line with vbn or vbp moved 5 mV, the stage delay
   per volt (both edges). Their product gives each lctl and biasgen device's per-stage delay noise, correlated
   through vbn and vbp as the devices drive them.
3. Deck `kicks`: one transient of the line with every tap's real load, the three pis at code 8, xor3, obuf into the
   ADC's 150 fF, the PFD and pump on taps 0 and 12 (vctrl held at the lock point): after N_WARM periods one
   reference period, then 0.1 fC charge kicks (10 ps triangles), one per observed edge and period, on the nodes of
   stages d1..d11 (each stage's own shift: its tap's shift less the tap before), ibuf's output, the pis' nodes,
   xor3's and obuf's nodes (each against the edge that drives it). A shift over the kick is the sensitivity Gamma.
4. Deck `dev_noise`: a copy of every device of those blocks at each kick time with its terminals held at the
   reference period's voltages, their drain currents summed into a noiseless 1 ohm: .noise gives each device's
   current PSD (flicker and white) at each bias point of the cycle. The pump's devices, at bias points over its
   up and dn pulses, act as a reference-phase error of charge over the pump current.
measure/jitter.py combines them (its head gives the form). Prints rj_ps (an estimate), each source's share
(line stages with ibuf, lctl, pump, biasgen, pi, xor3, obuf), the dominant source, and `# cpu_s: N`; writes
psd.json (phase noise by source) in the run folder for doc/plot_jitter.py. Exits non-zero when a deck or a
measure fails.
"""
import json
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as ms  # noqa: E402
from measure import jitter as mj  # noqa: E402
from benches import loop as bl  # noqa: E402
from benches.model import Decks  # noqa: E402
from benches.top import T_REF0, env, run  # noqa: E402
from model import fit as mf  # noqa: E402
from model import step as mstep  # noqa: E402

F_REF = 200e6                  # the row's reference: 600 MHz out
T = 1 / F_REF
F_OUT = 3 * F_REF
Q_KICK = 0.4e-15               # a kick's charge: shifts of 0.5-6 ps (about 25 mV on a 15 fF node)
W_KICK = 10e-12                # its triangle's base
N_WARM = 3                     # periods before the reference period: the line carries its first wave by then
KICKED_STAGES = (3, 5, 7, 9, 11)   # stages kicked in one wave (one settling stage between them)
N_LINE = 7                     # kicked periods of the line stages (5 stages x 2 edges a period)
N_OFF_LINE = 11                # kick offsets per stage node and edge direction
N_OFF_LOGIC = 5                # and per node of the pis, xor3 and obuf
U_LINE = (-1.4, 1.0)           # offset span about a stage output's crossing, in its 10-90 % transition times
U_LOGIC = (-1.5, 1.5)          # and about a logic node's own crossing
STAGE_NODES = ('out', 'np', 'nn')          # per stage d_j: its output (tap j), the starving devices' drains
PI_NODES = ('n1a', 'n1b', 'n2', 'n2b', 'n3', 'y')
XO_NODES = ('xx.m', 'xx.x', 'x3', 'xo.m', 'out')   # xor3's majority node, inner output and output, obuf's inner node
                                                 # and the pin: each switches on every output edge
STAGE_REP = 6                  # the stage whose devices are evaluated (every stage is the same cell and load)
F_GRID = np.logspace(4, 8, 17)  # .noise frequencies: the row's band, 4 a decade
DV_SENS = 5e-3                 # vbn / vbp move of the sensitivity deck (V)
TMAX = T / 200                 # the transient's step limit: 200 a cycle for jitter
BLOCKS = {'dcell': f'xln.xd{STAGE_REP}', 'ibuf': 'xln.xib', 'pi': ('xpi0', 'xpi4', 'xpi8'), 'xor3': 'xx',
          'obuf': 'xo', 'cp': 'xcp'}
PUMP_DEVS = ('xmps', 'xmpup', 'xmns', 'xmndn')   # the pump's current sources and switches into vctrl
# the transient decks' solver line: each operating point goes to gmin stepping at once, as it does anyway after 100
# failed direct Newton iterations (every corner's ref, kicks, bias_sens and bias_noise logs, run S, 2026-12-22)
OPTIONS = ".options method=trap klu noopiter"


def fail(msg):
    sys.exit(f"jitter: {msg}")


def ngrun(name, text):
    return run(name, text, bl.NG_DEFINES)


# ------------------------------------------------------------------------------------------------ 1. lock and H
def lock_and_loop(vdd, corner):
    net = bl.line_deck(vdd, 0.5, T)
    v_hi, v_lo, band = bl.search(net, vdd, T)
    m = 0.05
    vps = [v_lo + m, 0.5 * (v_lo + v_hi), v_hi - m]
    _, Ds, _ = bl.line_delays('points', net, vdd, [(band, v, T_REF0 + 2.5 * T) for v in vps])
    if not all(np.isfinite(Ds)) or not Ds[0] > T > Ds[2]:
        fail(f"band {band} does not hold T between {vps[0]:.3f} and {vps[2]:.3f} V")
    p = mf.fit_line(vdd, vps, np.tile(np.array(Ds) / 12 * 1e12, (8, 1)), vlo=v_lo, vhi=v_hi)
    v0 = mf.lock_point(p, band, T)
    if v0 is None:
        fail(f"no lock point in band {band}")
    # the model's step over 120 periods, read as the tracking transfer's impulse response (as the model bench reads it)
    n_after = mstep.N_AFTER
    mstep.N_AFTER = 120
    try:
        dline, beta, _ = bl.model_at_corner(vdd, band, list(zip(vps, Ds)), v_lo, v_hi, corner, bl.STEP_T * T, T)
    finally:
        mstep.N_AFTER = n_after
    h = np.asarray(dline, float) / (bl.STEP_T * T * 1e12)
    try:
        bw, h0, tail, cut, resid = mf.bw_from_impulse(h, F_REF, tail_max=1e-3, decay=1e-4)
    except ValueError as e:
        fail(f"the model's step gives no transfer: {e}")
    return band, v0, h[:cut] - resid, bw, beta


# ------------------------------------------------------------------------------------------------ circuit
def circuit(vdd, band, vc, title):
    """The line with every tap's real load, pis at code 8, xor3, obuf on 150 fF + wire, PFD and pump on taps 0, 12
    into vctrl held by a source, lctl and biasgen; reference 200 MHz through 50 ohm, 100 ps edges."""
    bits = [vdd * ((band >> s) & 1) for s in (2, 1, 0)]
    L = [f"* jitter bench, {title}", f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
         f".include {ROOT}/spice/line.spice", f"Vdd vdd 0 {vdd}", f"Vc vctrl 0 {vc:.5f}",
         f"Vb2 b2 0 {bits[0]}", f"Vb1 b1 0 {bits[1]}", f"Vb0 b0 0 {bits[2]}", f"Ven en 0 {vdd}",
         f"Vhi hi 0 {vdd}", "Vlo lo 0 0",
         f"Vref refs 0 PULSE(0 {vdd} {T_REF0:.3e} 100p 100p {T / 2 - 100e-12:.5e} {T:.5e})", "Rref refs ref 50",
         "xbg en ibf nb2 nb3 nb4 vdd 0 biasgen", "Vb234 vdd nb2 0", "Rnb3 nb3 nb2 1", "Rnb4 nb4 nb2 1",
         "xlc vctrl ibf vbn vbp is vdd 0 lctl",
         "xln ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vbn vbp b2 b1 b0 vdd 0 line",
         "xpi0 t0 t2 hi lo lo lo p0 vdd 0 pi", "xpi4 t4 t6 hi lo lo lo p4 vdd 0 pi", "xpi8 t8 t10 hi lo lo lo p8 vdd 0 pi",
         "* pi outputs to xor3 (15 um), xor3 to obuf (5 um), obuf to the ADC's pin (150 um) and its 150 fF",
         "cwp0 p0 0 2f", "cwp4 p4 0 2f", "cwp8 p8 0 2f", "xx p0 p4 p8 x3 vdd 0 xor3", "cwx3 x3 0 1f",
         "xo x3 out vdd 0 obuf", "cout out 0 168f",
         "xpfd t0 t12 en vdd up upb dn dnb vdd 0 pfd", "xcp up upb dn dnb lo lo is vctrl vdd 0 cp"]
    L += [f"xdpi{k} t{k} vdd 0 dpi" for k in (1, 3, 5, 7, 9, 11, 12)]
    for k in range(13):
        L += [f"xtb{k} t{k} tbo{k} tbb{k} vdd 0 tbuf", f"ctbo{k} tbo{k} 0 4f", f"ctbb{k} tbb{k} 0 4f"]
        if k not in (0, 12):
            L.append(f"xdpfd{k} t{k} vdd 0 dpfd")
    return "\n".join(L)


# ------------------------------------------------------------------------------------------------ 2. bias noise
def bias_noise(vdd, band, vc, d):
    """lctl and biasgen devices: per-stage delay noise (s^2/Hz on F_GRID) of each, and the sensitivities."""
    bits = [vdd * ((band >> s) & 1) for s in (2, 1, 0)]
    # the loop bench's line deck (line, every tap's consumer inputs, lctl, biasgen): its reference source is low at
    # the operating point, so the line sits in one static state
    net = bl.line_deck(vdd, 0.5, T).replace(f"Vc   vctrl 0 {0.5 * vdd:.4f}", f"Vc   vctrl 0 DC {vc:.5f} AC 1")
    for n, v in zip(('Vb2  b2 0 0', 'Vb1  b1 0 0', 'Vb0  b0 0 0'), bits):
        net = net.replace(n, n[:-1] + f"{v}")
    # KLU breaks .noise: the sparse solver. noopiter: the direct Newton misses this deck's operating point (and the
    # sensitivity deck's, the reference and kick runs') at tt, ss and ff; gmin stepping finds it (OPTIONS)
    net = net.replace(".options method=trap klu", ".options method=trap noopiter")
    if f"Vc   vctrl 0 DC {vc:.5f} AC 1" not in net or "klu" in net:
        fail("the loop bench's line deck has no line 'Vc   vctrl 0 ...': the bias noise deck cannot be built")
    f0, f1, npd = F_GRID[0], F_GRID[-1], 4
    ctl = ["set num_threads=1", "set filetype=ascii", "op", 'echo "BIAS $&v(vbn) $&v(vbp)"']
    outs = {'n': "v(vbn)", 'p': "v(vbp)", 's': "v(vbn)+v(vbp)"}
    k = 1
    for tag in outs:
        ctl += [f"noise v(e_{tag}) Vc dec {npd} {f0:.0e} {f1:.0e} 1", f"setplot noise{k}",
                f"write {os.path.join(d, f'bias_{tag}.raw')}", "setplot const"]
        k += 2
    text = (net + "\nE_n e_n 0 vbn 0 1\nE_p e_p 0 vbp 0 1\nE_s e_s 0 POLY(2) vbn 0 vbp 0 0 1 1\n"
            + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    log = ngrun('bias_noise', text)
    mb = re.search(r'^BIAS (\S+) (\S+)', log, re.M)
    if not mb:
        fail("bias_noise: no operating point of vbn, vbp")
    vbn, vbp = float(mb.group(1)), float(mb.group(2))
    raws = {t: mj.read_raw(os.path.join(d, f'bias_{t}.raw')) for t in outs}
    # stage delay against vbn and vbp: the line deck with both forced
    net2 = bl.line_deck(vdd, 0.5, T).replace(".options method=trap klu", OPTIONS) + \
        f"Vfn vbn 0 {vbn:.6f}\nVfp vbp 0 {vbp:.6f}\n"
    if OPTIONS not in net2:
        fail("the loop bench's line deck has no line '.options method=trap klu': the sensitivity deck cannot be built")
    tstop = T_REF0 + 2.2 * T
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"alter Vb2 dc = {bits[0]}",
           f"alter Vb1 dc = {bits[1]}", f"alter Vb0 dc = {bits[2]}", f"alter Vc dc = {vc:.5f}"]
    for i, (dn, dp) in enumerate(((0, 0), (DV_SENS, 0), (0, DV_SENS))):
        ctl += [f"alter Vfn dc = {vbn + dn:.6f}", f"alter Vfp dc = {vbp + dp:.6f}", f"tran 5p {tstop:.4e} 0 {TMAX:.4e}",
                f"wrdata {os.path.join(d, f'sens{i}.dat')} v(t0) v(t12)", "destroy all"]
    ngrun('bias_sens', net2 + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    dd = []
    for i in range(3):
        w = ms.read_wrdata(os.path.join(d, f'sens{i}.dat'))
        per = []
        for e in ('fall', 'rise'):
            a = ms.crossings(w['time'], w['v(t0)'], vdd / 2, e)
            b = ms.crossings(w['time'], w['v(t12)'], vdd / 2, e, min_count=0)
            b = b[b > a[0]]
            if not b.size:
                fail(f"bias_sens: no tap12 {e} edge in run {i}")
            per.append((b[0] - a[0]) / 12)
        dd.append(np.array(per))
    a_s = (dd[1] - dd[0]) / DV_SENS          # s/V per stage, (fall, rise) at tap0
    b_s = (dd[2] - dd[0]) / DV_SENS
    a, b = float(np.mean(a_s)), float(np.mean(b_s))
    print(f"# bias lines: vbn {vbn:.4f} V, vbp {vbp:.4f} V; stage delay {dd[0].mean() * 1e12:.2f} ps, "
          f"{a * 1e12 * 1e-3:.3f} ps/mV on vbn, {b * 1e12 * 1e-3:.3f} ps/mV on vbp (mean of both edges)")
    fr = raws['n']['frequency']
    out = {}
    for name in raws['n']:
        mm = re.match(r'^onoise(?:\.m\.(x(?:lc|bg)\.[^.]+)\.[^.]+|_r\.(x(?:lc|bg)\.[^.]+)\.rend\d)$', name)
        if not mm:
            continue
        dev = mm.group(1) or mm.group(2)
        X, Y, Z = (raws[t][name] ** 2 for t in ('n', 'p', 's'))
        if not all(np.all(np.isfinite(q)) for q in (X, Y, Z)):
            fail(f"bias_noise: non-finite noise of {dev}")
        s = a * a * X + b * b * Y + a * b * (Z - X - Y)
        grp = 'lctl' if dev.startswith('xlc') else 'biasgen'
        out.setdefault((grp, dev), np.zeros_like(fr))
        out[(grp, dev)] = out[(grp, dev)] + np.maximum(s, 0.0)
    if not out:
        fail("bias_noise: no lctl or biasgen device in the .noise output")
    tot = sum(out.values())
    print("# bias lines' devices, share of the per-stage delay noise 10 kHz..100 MHz: " + ", ".join(
        f"{dv} {100 * mj.rms(fr, v) ** 2 / mj.rms(fr, tot) ** 2:.1f} %"
        for (g, dv), v in sorted(out.items(), key=lambda x: -mj.rms(fr, x[1]))[:6]))
    return fr, out


# ------------------------------------------------------------------------------------------------ 3. kicks
def tri(t0):
    """A kick of Q_KICK at t0: a triangle of base W_KICK."""
    pk = 2 * Q_KICK / W_KICK
    return [(t0 - W_KICK / 2, 0.0), (t0, pk), (t0 + W_KICK / 2, 0.0)]


def transition(t, v, tc, vdd):
    """10-90 % transition time of the crossing at tc (from the 20 % and 80 % crossings nearest it)."""
    xs = []
    for lvl in (0.2 * vdd, 0.8 * vdd):
        c = ms.crossings(t, v, lvl, 'both', min_count=0)
        c = c[np.abs(c - tc) < T / 4]
        if not c.size:
            return None
        xs.append(c[np.argmin(np.abs(c - tc))])
    return abs(xs[1] - xs[0]) / 0.6 * 0.8


def nearest(c, t0, lo, hi):
    c = c[(c >= t0 - lo) & (c <= t0 + hi)]
    return None if not c.size else float(c[np.argmin(np.abs(c - t0))])


def pi_frame(tm, w, vdd, k, X, tp):
    """The frame (crossing, transition time) of pi k's node X for its output edge at tp: the node's own crossing
    when it switches within 0.6 ns before the edge (the chain tap k -> n1a -> n2 -> n3 -> y); the tap k+2 branch
    (n1b, n2b) switches after the edge at code 8 and holds while n2 moves, so it takes n2's frame."""
    full = f'p{k}' if X == 'y' else f'xpi{k}.{X}'
    tx = nearest(ms.crossings(tm, w[f'v({full})'], vdd / 2, 'both', min_count=0), tp - 0.25e-9, 0.35e-9, 0.3e-9)
    if tx is None:
        full = f'xpi{k}.n2'
        tx = nearest(ms.crossings(tm, w[f'v({full})'], vdd / 2, 'both', min_count=0), tp - 0.25e-9, 0.35e-9, 0.3e-9)
        if tx is None:
            fail(f"kicks: pi {k}'s n2 does not switch before its edge at {tp * 1e9:.3f} ns")
    return tx, (transition(tm, w[f'v({full})'], tx, vdd) or 30e-12)


def xo_frame(tm, w, vdd, X, to):
    """The frame of xor3's or obuf's node X for the output edge at to: its crossing within T/8 before it."""
    tx = nearest(ms.crossings(tm, w[f'v({X})'], vdd / 2, 'both', min_count=0), to - 0.1e-9, T / 8, 0.15e-9)
    if tx is None:
        fail(f"kicks: {X} does not switch before the output edge at {to * 1e9:.3f} ns")
    return tx, (transition(tm, w[f'v({X})'], tx, vdd) or 30e-12)


def kick_plan(w, vdd, t_ref):
    """From the noiseless reference run w: the observed edges of the reference period and the kicks. Returns a
    list of kicks (node, time, label, observed signal, its reference time, cause signal, cause reference time)."""
    tm = w['time']
    cr = {}
    def cross(sig, pol):
        key = (sig, pol)
        if key not in cr:
            cr[key] = ms.crossings(tm, w[f'v({sig})'], vdd / 2, pol, min_count=0)
        return cr[key]
    def in_ref(sig, pol):
        c = cross(sig, pol)
        c = c[(c >= t_ref) & (c < t_ref + T)]
        if c.size != 1:
            fail(f"kicks: {c.size} {pol} edges of {sig} in the reference period")
        return float(c[0])
    kicks = []
    opp = {'rise': 'fall', 'fall': 'rise'}
    # the line: stages 3, 5, 7, 9, 11 kicked in the same wave, each read as the shift it leaves one stage on (tap
    # j+1, where the kicked edge's shape has settled into a time shift) less the shift the wave carried into it (tap
    # j-1, one stage after the kicked stage before)
    ulin = np.linspace(*U_LINE, N_OFF_LINE)
    for m in range(1, N_LINE + 1):
        for n, j in enumerate(KICKED_STAGES):
            for pol in ('rise', 'fall'):
                te = in_ref(f't{j}', pol)
                t_next = nearest(cross(f't{j + 1}', opp[pol]), te + T / 12, T / 24, T / 12)
                t_prev = nearest(cross(f't{j - 1}', opp[pol]), te - T / 12, T / 12, T / 24)
                if t_next is None or t_prev is None:
                    fail(f"kicks: no edges of taps {j - 1} and {j + 1} about tap {j}'s {pol}")
                wtr = transition(tm, w[f'v(t{j})'], te, vdd)
                idx = (m - 1) * len(KICKED_STAGES) + n
                if idx >= 3 * N_OFF_LINE:
                    continue
                node_t, off = STAGE_NODES[idx // N_OFF_LINE], idx % N_OFF_LINE
                node = f't{j}' if node_t == 'out' else f'xln.xd{j}.{node_t}'
                kicks.append(dict(node=node, t=te + ulin[off] * wtr + m * T, grp='stage', key=(node_t, pol),
                                  u=ulin[off], tref=te, w=wtr, obs=(f't{j + 1}', opp[pol], t_next + m * T),
                                  cause=(f't{j - 1}', opp[pol], t_prev + m * T)))
    n_per = N_LINE + int(np.ceil((len(PI_NODES) + len(XO_NODES)) * N_OFF_LOGIC / 3))
    # ibuf's output, read at tap 2 (two stages on, nothing kicked between): both edges of every other period; the
    # periods between give the baseline that the slow settling of the bias lines leaves on tap 2
    n_ib = (n_per + 1) // 2
    uib = np.linspace(*U_LOGIC, n_ib)
    for m in range(1, n_per + 1):
        for pol in ('rise', 'fall'):
            te = in_ref('t0', pol)
            t2 = nearest(cross('t2', pol), te + T / 6, T / 12, T / 12)
            if m % 2 == 0:
                kicks.append(dict(node=None, grp='base', key=('t2', pol), m=m, obs=('t2', pol, t2 + m * T), cause=None))
                continue
            tn = nearest(cross('xln.n_in', opp[pol]), te - T / 12, T / 4, T / 12)
            wtr = transition(tm, w['v(xln.n_in)'], tn, vdd)
            u = uib[((m - 1) // 2 + (pol == 'fall') * (n_ib // 2)) % n_ib]
            kicks.append(dict(node='xln.n_in', t=tn + u * wtr + m * T, grp='ibuf', key=('n_in', pol), u=u, m=m,
                              tref=tn, w=wtr, obs=('t2', pol, t2 + m * T), cause=None))
    # the pis and xor3/obuf: six out edges a period, each caused by one phase edge
    slots = []
    for k in (0, 4, 8):
        for ppol in ('rise', 'fall'):
            tp = in_ref(f'p{k}', ppol)
            to = nearest(cross('out', 'both'), tp + 0.15e-9, 0.2e-9, 0.6e-9)
            if to is None:
                fail(f"kicks: no out edge after p{k}'s {ppol}")
            opol = 'rise' if w['v(out)'][np.searchsorted(tm, to + 50e-12)] > vdd / 2 else 'fall'
            tt_ = nearest(cross(f't{k}', ppol), tp - 0.3e-9, T / 4, 0.3e-9)
            if k == 0:                  # tap 0 is one stage after ibuf: its wave's settled shift is read at tap 2
                tc, kc = nearest(cross('t2', ppol), tt_ + T / 6, T / 12, T / 12), 2
            else:
                tc, kc = tt_, k
            slots.append(dict(k=k, ppol=ppol, tp=tp, to=to, opol=opol, ttap=tt_, tcause=tc, kcause=kc))
    pooled = {pol: [('pi', n, i) for i in range(N_OFF_LOGIC) for n in PI_NODES] +
              [('xo', n, i) for i in range(N_OFF_LOGIC) for n in XO_NODES] for pol in ('rise', 'fall')}
    ulog = np.linspace(*U_LOGIC, N_OFF_LOGIC)
    for m in range(N_LINE + 1, n_per + 1):
        for s in slots:
            pol = s['ppol']
            if pooled[pol]:
                task = pooled[pol].pop(0)
            else:
                continue
            kind, node, i = task
            k = s['k']
            if kind == 'pi':
                full = f'p{k}' if node == 'y' else f'xpi{k}.{node}'
                tx, wtr = pi_frame(tm, w, vdd, k, node, s['tp'])
                key = (node, pol)
            else:
                full = node
                tx, wtr = xo_frame(tm, w, vdd, full, s['to'])
                key = (node, s['opol'])
            # every kick of these blocks is read on the output pin's edge, less the wave's shift at its tap
            obs, cause = ('out', s['opol'], s['to'] + m * T), (f"t{s['kcause']}", pol, s['tcause'] + m * T)
            kicks.append(dict(node=full, t=tx + ulog[i] * wtr + m * T, grp=kind, key=key, u=ulog[i], tref=tx, w=wtr,
                              obs=obs, cause=cause, k=k))
    left = sum(len(v) for v in pooled.values())
    if left:
        fail(f"kicks: {left} kicks found no slot")
    return kicks, n_per, slots


def save_nodes(devs):
    nodes = {'t0', 't1', 't2', 't4', 't6', 't8', 't10', 't11', 'p0', 'p4', 'p8', 'x3', 'out', 'up', 'dn', 'upb', 'dnb',
             'xln.n_in', 'xx.m', 'xx.x', 'xo.m', 'vbn', 'vbp'}
    nodes |= {f't{j}' for j in range(13)}
    for dv in devs:
        nodes |= {n for n in dv['nodes'] if n not in ('0', 'vdd') and not n.startswith('b')}
    return sorted(nodes)


# ------------------------------------------------------------------------------------------------ 4. devices
def subckt_devices(net, name):
    """Device lines of .subckt name in the netlist: [(inst, [d, g, s, b], model, params)] and its ports."""
    txt = open(net).read().replace('\n+', ' ')
    m = re.search(rf'^\.subckt {name} ([^\n]*)\n(.*?)^\.ends', txt, re.M | re.S | re.I)
    if not m:
        fail(f"no .subckt {name} in the netlist")
    ports = m.group(1).split()
    out = []
    for ln in m.group(2).splitlines():
        tk = ln.split()
        if len(tk) >= 6 and tk[0][0] in 'Xx' and re.match(r'sky130_fd_pr__[np]fet', tk[5]):
            out.append((tk[0].lower(), [x.lower() for x in tk[1:5]], tk[5], " ".join(tk[6:])))
    return ports, out


def devices(net, vdd):
    """The devices whose noise the budget takes, with their nodes as top-level names."""
    line_ports = {'ref': 'ref', **{f'tap{k}': f't{k}' for k in range(13)}, 'vbn': 'vbn', 'vbp': 'vbp', 'vdd': 'vdd',
                  'vss': '0'}
    inst = {  # instance path -> (subckt, {port: top net})
        f'xln.xd{STAGE_REP}': ('dcell', dict(zip(['in', 'out', 'vbn', 'vbp', 'b2', 'b1', 'b0', 'vdd', 'vss'],
                                                  [f't{STAGE_REP - 1}', f't{STAGE_REP}', 'vbn', 'vbp', 'b2', 'b1', 'b0',
                                                   'vdd', '0']))),
        'xln.xib': ('ibuf', dict(zip(['in', 'out', 'vdd', 'vss'], ['ref', 'xln.n_in', 'vdd', '0']))),
        'xx': ('xor3', dict(zip(['a', 'b', 'c', 'y', 'vdd', 'vss'], ['p0', 'p4', 'p8', 'x3', 'vdd', '0']))),
        'xo': ('obuf', dict(zip(['in', 'out', 'vdd', 'vss'], ['x3', 'out', 'vdd', '0']))),
        'xcp': ('cp', dict(zip(['up', 'upb', 'dn', 'dnb', 'hold', 'hlo', 'is', 'vctrl', 'vdd', 'vss'],
                               ['up', 'upb', 'dn', 'dnb', '0', '0', 'is', 'vctrl', 'vdd', '0'])))}
    for k in (0, 4, 8):
        inst[f'xpi{k}'] = ('pi', dict(zip(['a', 'b', 'c3', 'c2', 'c1', 'c0', 'y', 'vdd', 'vss'],
                                         [f't{k}', f't{k + 2}', 'vdd', '0', '0', '0', f'p{k}', 'vdd', '0'])))
    del line_ports
    out = []
    for path, (sub, pm) in inst.items():
        ports, devs = subckt_devices(net, sub)
        pm = {p.lower(): v for p, v in pm.items()}
        for name, nodes, model, par in devs:
            if sub == 'cp' and name not in PUMP_DEVS:
                continue
            top = [pm.get(n, f'{path}.{n}') for n in nodes]
            if top[0] == top[2]:
                continue                        # a MOS capacitor: no channel current between distinct nodes
            out.append(dict(path=path, name=name, sub=sub, nodes=top, model=model, par=par))
    return out


def volt(w, node, t, vdd):
    if node == '0':
        return 0.0
    if node == 'vdd':
        return vdd
    return float(np.interp(t, w['time'], w[f'v({node})']))


def dev_noise(devs_t, w, vdd, d, want_id=()):
    """One .noise over copies of the devices at their times: devs_t [(dev, t)] -> (freq, [(fl[f], white[f])]),
    and each copy's drain current (A)."""
    L = ["* jitter bench: the devices' drain-current noise at the cycle's bias points",
         f".include {env('SIGNOFF_HEADER')}"]
    for i, (dv, t) in enumerate(devs_t):
        v = [volt(w, n, t, vdd) for n in dv['nodes']]
        L += [f"Vd{i} d{i} 0 DC {v[0]:.5f}" + (" AC 1" if i == 0 else ""), f"Vg{i} g{i} 0 {v[1]:.5f}",
              f"Vs{i} s{i} 0 {v[2]:.5f}", f"Vb{i} b{i} 0 {v[3]:.5f}",
              f"Xr{i} d{i} g{i} s{i} b{i} {dv['model']} {dv['par']}", f"F{i} nsum 0 Vd{i} 1"]
    L += ["Rsum nsum 0 1 noisy=0", ".control", "set num_threads=1", "set filetype=ascii", "op",
          "print " + " ".join(f"i(Vd{i})" for i in want_id) + " > " + os.path.join(d, 'dev_id.txt'),
          f"noise v(nsum) Vd0 dec 4 {F_GRID[0]:.0e} {F_GRID[-1]:.0e} 1", "setplot noise1",
          f"write {os.path.join(d, 'dev_noise.raw')}", ".endc", ".end"]
    ngrun('dev_noise', "\n".join(L) + "\n")
    raw = mj.read_raw(os.path.join(d, 'dev_noise.raw'))
    nan = mj.nan_parts(raw)
    if nan:
        print(f"# dev_noise: {len(nan)} device parts nan in ngspice, left out of their totals: "
              + ", ".join(n.replace('onoise.m.', '') for n in nan[:4]) + (" ..." if len(nan) > 4 else ""))
    ids = {}
    for m in re.finditer(r'i\(vd(\d+)\)\s*=\s*(\S+)', open(os.path.join(d, 'dev_id.txt')).read(), re.I):
        ids[int(m.group(1))] = float(m.group(2))
    res = []
    for i, (dv, _) in enumerate(devs_t):
        res.append(mj.device_psd(raw, f'xr{i}'))
    return raw['frequency'], res, ids


def run_kicks(vdd, band, vc, d, devs):
    """The reference run (N_WARM + 1 periods) and the kick run; each kicked node's Gamma against offset."""
    nodes = save_nodes(devs)
    t_ref = T_REF0 + N_WARM * T
    w0_text = circuit(vdd, band, vc, "reference period")
    tstop0 = t_ref + 1.2 * T
    dat0 = os.path.join(d, 'ref.dat')
    ngrun('ref', w0_text + f"\n{OPTIONS}\n.control\nset num_threads=1\nset wr_singlescale\n"
          f"set wr_vecnames\ntran 5p {tstop0:.5e} 0 {TMAX:.4e}\nwrdata {dat0} " + " ".join(f"v({n})" for n in nodes)
          + "\n.endc\n.end\n")
    w = ms.read_wrdata(dat0)
    kicks, n_per, slots = kick_plan(w, vdd, t_ref)
    src = {}
    for kk in kicks:
        if kk['node'] is not None:
            src.setdefault(kk['node'], []).extend(tri(kk['t']))
    L = []
    for i, (node, pts) in enumerate(sorted(src.items())):
        pts = sorted(pts)
        L.append(f"Ik{i} 0 {node} PWL(0 0 " + " ".join(f"{a:.6e} {b:.4e}" for a, b in pts) + ")")
    tstop = t_ref + (n_per + 1.3) * T
    obs = sorted({f'v({n})' for n in ['t0', 't1', 't2', 't3', 't4', 't5', 't6', 't7', 't8', 't9', 't10', 't11', 't12',
                                      'p0', 'p4', 'p8', 'out']})
    dat1 = os.path.join(d, 'kicks.dat')
    ngrun('kicks', circuit(vdd, band, vc, f"{len(kicks)} charge kicks of {Q_KICK * 1e15:.1f} fC") + "\n"
          + "\n".join(L) + f"\n{OPTIONS}\n.control\nset num_threads=1\nset wr_singlescale\n"
          f"set wr_vecnames\ntran 5p {tstop:.5e} 0 {TMAX:.4e}\nwrdata {dat1} " + " ".join(obs) + "\n.endc\n.end\n")
    wk = ms.read_wrdata(dat1)
    crk = {}
    def shift(sig, pol, t0):
        key = (sig, pol)
        if key not in crk:
            crk[key] = ms.crossings(wk['time'], wk[f'v({sig})'], vdd / 2, pol, min_count=0)
        c = crk[key]
        j = np.argmin(np.abs(c - t0)) if c.size else None
        if j is None or abs(c[j] - t0) > 0.2 * T / 12 + 30e-12:
            fail(f"kicks: the {pol} edge of {sig} near {t0 * 1e9:.3f} ns is missing")
        return float(c[j] - t0)
    # the floor: edges of the reference period's copies that no kick reaches (tap 12 and p8 in the line periods
    # move with the stage kicks; tap 12 in the pi periods carries only ibuf's)
    base = {}
    for kk in kicks:
        if kk['grp'] == 'base':
            base.setdefault(kk['key'][1], []).append((kk['m'], shift(*kk['obs'])))
    for pol in base:
        b = np.array(sorted(base[pol]))
        print(f"# baseline of tap 2 ({pol}) over the unkicked periods: {b[0, 1] * 1e12:+.3f} .. {b[-1, 1] * 1e12:+.3f} ps")
        base[pol] = b
    gam = {}
    for kk in kicks:
        if kk['grp'] == 'base':
            continue
        s = shift(*kk['obs'])
        if kk['cause'] is not None:
            s -= shift(*kk['cause'])
        else:
            b = base[kk['key'][1]]
            s -= float(np.interp(kk['m'], b[:, 0], b[:, 1]))
        gam.setdefault((kk['grp'], kk['key']), []).append((kk['u'], s / Q_KICK))
    for key in gam:
        gam[key] = np.array(sorted(gam[key]))
    for key, g in sorted(gam.items()):
        pk = np.max(np.abs(g[:, 1]))
        print(f"# gamma {key[0]} {key[1][0]} {key[1][1]}: peak {pk * 1e-3:.2f} ps/fC, window ends "
              f"{g[0, 1] / pk:+.2f} / {g[-1, 1] / pk:+.2f} of it ({len(g)} kicks)")
    print(f"# kicks: {sum(k['grp'] != 'base' for k in kicks)} in {n_per} periods")
    return w, kicks, gam, slots, t_ref


# ------------------------------------------------------------------------------------------------ 5. budget
def gamma_at(t, frame, g):
    """Gamma (s/C) of a node at times t from its kicks: g[:, 0] the offsets in transition times about its crossing
    (frame: crossing time, transition time), g[:, 1] the sensitivity; zero outside the kicked window."""
    tx, wx = frame
    return np.interp((np.asarray(t) - tx) / wx, g[:, 0], g[:, 1], left=0.0, right=0.0)


def contexts(w, vdd, t_ref, kicks, gam, slots, devs):
    """Each context: (name, devices, {node: (frame, gamma samples)}). One per stage edge, ibuf edge, pi edge and out
    edge."""
    tm = w['time']
    def ref_edge(sig, pol):
        c = ms.crossings(tm, w[f'v({sig})'], vdd / 2, pol, min_count=0)
        return float(c[(c >= t_ref) & (c < t_ref + T)][0])
    def frame(full, t0, lo, hi):
        tx = nearest(ms.crossings(tm, w[f'v({full})'], vdd / 2, 'both', min_count=0), t0, lo, hi)
        if tx is None:
            fail(f"budget: {full} does not switch near {t0 * 1e9:.3f} ns")
        return tx, (transition(tm, w[f'v({full})'], tx, vdd) or 30e-12)
    opp = {'rise': 'fall', 'fall': 'rise'}
    by = lambda sub, path=None: [dv for dv in devs if dv['sub'] == sub and (path is None or dv['path'] == path)]
    ctx = []
    j = STAGE_REP
    stage_devs = [dv for dv in by('dcell') if dv['name'] in ('xmps', 'xmpi', 'xmni', 'xmns')]
    for pol in ('rise', 'fall'):
        te = ref_edge(f't{j}', pol)
        fr = (te, transition(tm, w[f'v(t{j})'], te, vdd))
        nm = {f't{j}': (fr, gam[('stage', ('out', pol))]), f'xln.xd{j}.np': (fr, gam[('stage', ('np', pol))]),
              f'xln.xd{j}.nn': (fr, gam[('stage', ('nn', pol))])}
        ctx.append((('stage', pol), stage_devs, nm))
        te0 = ref_edge('t0', pol)
        fr = frame('xln.n_in', te0 - T / 12, T / 4, T / 12)
        ctx.append((('ibuf', pol), by('ibuf'), {'xln.n_in': (fr, gam[('ibuf', ('n_in', pol))])}))
    for si, sl in enumerate(slots):
        k, ppol = sl['k'], sl['ppol']
        nm = {}
        for X in PI_NODES:
            full = f'p{k}' if X == 'y' else f'xpi{k}.{X}'
            nm[full] = (pi_frame(tm, w, vdd, k, X, sl['tp']), gam[('pi', (X, ppol))])
        ctx.append((('pi', k, ppol), by('pi', f'xpi{k}'), nm))
        nm = {n: (xo_frame(tm, w, vdd, n, sl['to']), gam[('xo', (n, sl['opol']))]) for n in XO_NODES}
        ctx.append((('xor3', si), by('xor3'), nm))
        ctx.append((('obuf', si), by('obuf'), nm))
    return ctx


def pump_windows(w, vdd, t_ref):
    """The up and dn pulses of the reference period (start, end) at vdd/2."""
    out = {}
    for sig in ('up', 'dn'):
        r = ms.crossings(w['time'], w[f'v({sig})'], vdd / 2, 'rise', min_count=0)
        r = r[(r >= t_ref) & (r < t_ref + T)]
        if r.size != 1:
            fail(f"budget: {r.size} {sig} pulses in the reference period")
        f = ms.crossings(w['time'], w[f'v({sig})'], vdd / 2, 'fall', min_count=0)
        f = f[f > r[0]]
        if not f.size:
            fail(f"budget: the {sig} pulse does not end")
        out[sig] = (float(r[0]), float(f[0]))
    return out


def budget(h, bias, fr_b, devs, w, vdd, t_ref, kicks, gam, slots, d):
    ctx = contexts(w, vdd, t_ref, kicks, gam, slots, devs)
    reps, plan = [], []          # replicas (dev, t); per context and device: (context index, dev, times, gammas)
    for ci, (name, dl, nm) in enumerate(ctx):
        for dv in dl:
            dn, sn = dv['nodes'][0], dv['nodes'][2]
            if dn not in nm and sn not in nm:
                continue
            ts = np.unique(np.concatenate([nm[n][0][0] + nm[n][1][:, 0] * nm[n][0][1] for n in (dn, sn) if n in nm]))
            g = sum((1 if n == dn else -1) * gamma_at(ts, *nm[n]) for n in (dn, sn) if n in nm)
            if not np.any(g):
                continue
            plan.append((ci, dv, ts, g, len(reps)))
            reps += [(dv, t) for t in ts]
    win = pump_windows(w, vdd, t_ref)
    pump = []
    for dv in devs:
        if dv['sub'] != 'cp':
            continue
        a, b = win['up' if dv['name'] in ('xmps', 'xmpup') else 'dn']
        ts = np.linspace(a - 20e-12, b + 20e-12, 12)
        pump.append((dv, ts, len(reps)))
        reps += [(dv, t) for t in ts]
    print(f"# device noise: {len(reps)} bias points of {len(plan) + len(pump)} device windows")
    i_mid = [i0 + len(ts) // 2 for dv, ts, i0 in pump if dv['name'] == 'xmps']
    fr, psd, ids = dev_noise(reps, w, vdd, d, i_mid)
    if np.max(np.abs(np.log(fr / F_GRID))) > 1e-6:
        fail("dev_noise: the .noise grid is not the bench's")
    S, per_dev = {}, {}
    for ci, dv, ts, g, i0 in plan:
        fl = np.array([psd[i0 + n][0] for n in range(len(ts))]).T
        wh = np.array([psd[i0 + n][1][0] for n in range(len(ts))])
        sf, sw = mj.device_terms(ts, g, fl, wh, F_REF)
        S[ctx[ci][0]] = S.get(ctx[ci][0], 0.0) + sf + sw
        if ctx[ci][0][0] == 'stage':
            a = per_dev.get(dv['name'], (0.0, 0.0))
            per_dev[dv['name']] = (a[0] + 0.5 * sf, a[1] + 0.5 * sw)
    # the pump: charge over the up current is a reference-phase error
    dv0, ts0, i0 = next(p for p in pump if p[0]['name'] == 'xmps')
    i_p = abs(ids.get(i0 + len(ts0) // 2, 0.0))
    if not i_p > 1e-7:
        fail(f"budget: the pump's up current reads {i_p:.3g} A")
    print(f"# pump: up {(win['up'][1] - win['up'][0]) * 1e12:.0f} ps, dn {(win['dn'][1] - win['dn'][0]) * 1e12:.0f} ps "
          f"a period at lock, up current {i_p * 1e6:.1f} uA")
    s_pump = 0.0
    for dv, ts, i0 in pump:
        fl = np.array([psd[i0 + n][0] for n in range(len(ts))]).T
        wh = np.array([psd[i0 + n][1][0] for n in range(len(ts))])
        sf, sw = mj.device_terms(ts, np.full(len(ts), 1 / i_p), fl, wh, F_REF)
        s_pump = s_pump + sf + sw
    H = mj.h_of_f(h, F_GRID, F_REF)
    s_lctl = sum(v for (g, _), v in bias.items() if g == 'lctl')
    s_bg = sum(v for (g, _), v in bias.items() if g == 'biasgen')
    s_stage = 0.5 * (S[('stage', 'rise')] + S[('stage', 'fall')])
    edges = []
    for si, sl in enumerate(slots):
        k = sl['k']
        src = {'line': s_stage * mj.factor_stage(k, H) + S[('ibuf', sl['ppol'])],
               'lctl': s_lctl * mj.factor_common(k, H), 'pump': s_pump * mj.factor_vctrl(k, H),
               'biasgen': s_bg * mj.factor_common(k, H), 'pi': S.get(('pi', k, sl['ppol']), 0.0 * F_GRID),
               'xor3': S.get(('xor3', si), 0.0 * F_GRID), 'obuf': S.get(('obuf', si), 0.0 * F_GRID)}
        edges.append((sl, {n: np.broadcast_to(v, F_GRID.shape).astype(float) for n, v in src.items()}))
    res = {}
    for opol in ('rise', 'fall'):
        es = [src for sl, src in edges if sl['opol'] == opol]
        if len(es) != 3:
            fail(f"budget: {len(es)} {opol} output edges, not 3")
        mean = {n: sum(e[n] for e in es) / 3 for n in es[0]}
        var = {n: mj.rms(F_GRID, v) ** 2 for n, v in mean.items()}
        res[opol] = (mean, var)
        print(f"# output {opol} edges: rj {np.sqrt(sum(var.values())) * 1e12:.3f} ps; per edge (tap, ps): "
              + ", ".join(f"{sl['k']} {np.sqrt(sum(mj.rms(F_GRID, v) ** 2 for v in src.values())) * 1e12:.3f}"
                          for sl, src in edges if sl['opol'] == opol))
    worst = max(res, key=lambda o: sum(res[o][1].values()))
    mean, var = res[worst]
    tot = sum(var.values())
    print(f"# estimate, the worse direction ({worst} edges of the output):")
    for n in ('line', 'lctl', 'pump', 'biasgen', 'pi', 'xor3', 'obuf'):
        print(f"rj_{n}_ps = {np.sqrt(var[n]) * 1e12:.4f}")
        print(f"share_{n}_pct = {100 * var[n] / tot:.2f}")
    # the line's part by device of a stage, flicker and white apart, at tap 8 (its loop factor)
    fk = mj.factor_stage(8, H)
    print("# line stage devices at tap 8 (rms ps, flicker / white): " + ", ".join(
        f"{n} {mj.rms(F_GRID, sf * fk) * 1e12:.3f} / {mj.rms(F_GRID, sw * fk) * 1e12:.3f}"
        for n, (sf, sw) in sorted(per_dev.items())))
    top = max(var, key=var.get)
    print(f"# dominant source: {top} ({100 * var[top] / tot:.1f} % of the variance)")
    print(f"rj_ps = {np.sqrt(tot) * 1e12:.4f}")
    L = {n: mj.phase_noise_dbc(v, F_OUT).tolist() for n, v in mean.items()}
    L['total'] = mj.phase_noise_dbc(sum(mean.values()), F_OUT).tolist()
    with open(os.path.join(d, 'psd.json'), 'w') as f:
        json.dump({'f_hz': F_GRID.tolist(), 'f_out_hz': F_OUT, 'edges': worst, 'l_dbc': L,
                   'rj_ps': float(np.sqrt(tot) * 1e12)}, f, indent=1)


# ------------------------------------------------------------------------------------------------ main
def main():
    t_cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = float(env('SIGNOFF_VDD'))
    corner = env('SIGNOFF_CORNER')
    d = os.path.realpath(env('SIGNOFF_DIR'))
    net = os.path.realpath(env('SIGNOFF_NETLIST'))
    print(f"ref_mhz = {F_REF / 1e6:.1f}")

    cpu = Decks()
    band, vc, h, bw, beta = lock_and_loop(vdd, corner)
    cpu.done('search, lock point and model')
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vc:.4f}")
    print(f"loop_bw_mhz = {bw:.3f}")

    fr_b, bias = bias_noise(vdd, band, vc, d)
    cpu.done('bias lines')

    devs = devices(net, vdd)
    w, kicks, gam, slots, t_ref = run_kicks(vdd, band, vc, d, devs)
    cpu.done('kicks')
    budget(h, bias, fr_b, devs, w, vdd, t_ref, kicks, gam, slots, d)
    cpu.done('device noise')
    print(cpu.line())
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {c.ru_utime + c.ru_stime - t_cpu0.ru_utime - t_cpu0.ru_stime:.0f}")


if __name__ == '__main__':
    main()

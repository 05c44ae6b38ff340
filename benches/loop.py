#!/usr/bin/env python3
"""Bench `loop`: the whole transistor tripler at 200 MHz and the corner of the run with its controller's RTL, codes 8.

Run by signoff as a command (env SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_REF_DUTY,
SIGNOFF_CORNER). The band search belongs to the logic and the model; this bench starts the transistor loop
near lock, from a band given per corner and a vctrl found at the corner:
1. Preset (a line deck: the line with lctl, biasgen and every tap's consumer inputs, as in the bands bench,
   plus two pumps on their own nodes): the clamp levels V_hi and V_lo of cp at the operating point (hold,
   hlo on); D(vctrl) at the window's ends, 50 mV inside the clamps, which must straddle T (the band holds T
   there), and midway; the vctrl at which the line deck's line is PRESET_PS shorter than T, from a parabola
   through the three points of 1/D. The top's line error at its first period is printed (start_error_ps)
   and must be negative: the loop starts with D below T, as acquisition does.
2. The whole top from that vctrl (.ic; refdet's timer empty), with the controller's RTL in d_cosim (Icarus,
   benches/loop_ctrl.sv around rtl/) driving every logic pin (the band, hold, hlo, en, the codes, the detector's
   pins) through dac_bridges and kit inverters, and reading the samplers, tog, vw_lo, vw_hi, cmp, ref_lost and
   clk_div through adc_bridges (bridges' delays in benches/top.py). The controller starts preset in
   acquisition (band given, PFD enabled when rst_n rises; the PFD itself arms on a tap0 rising edge); it must
   not raise hold or lol during the run. After N_LOCK periods the reference's phase steps by STEP_T x T (its
   PWL source, through its 50 ohms); the run ends N_DECAY periods later. The reference and rst_n reach the top
   through real drivers (benches/top.py).
3. Figures (measure/lock.py): per reference period the line error e = D - T (tap0 -> tap12), vctrl and the
   corrected taps; locked = 1 at the first period ending a window of 10 periods with e within 2 ps of the
   window's mean, vctrl 50 mV inside both clamps and the tap check passing, before the step. After lock,
   up to the step: duty_pct (worst of the three output cycles, R8), the phases' own duty (p0, p4, p8),
   tbuf_skew_ps, and the detectors' flags to the logic (vw_lo, vw_hi, ref_lost: each must read 0; the spacing
   detector is off, spdet_en and cmp_clk low). The step: tap0 -> tap12 delay change per period, its peak and beta_step from its decay.
4. The model's response to the same step (model/step.py), fitted at the corner to block benches for this run's
   band: the line from the preset's three points, the pump's charge per ps, its static error and the capacitance
   on vctrl from the model bench's pump deck at the lock point, the bias lag from its lag deck there.
   model_error_pct: the largest gap between the model's and the transistors' tap0-to-tap12 delay change, period
   by period after the step, over the transistors' peak change (second review S1).
Prints `name = number` lines and `# cpu_s: N`; exits non-zero when a simulation or a measurement fails.
"""
import os
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as ms  # noqa: E402
from measure import lock as lk  # noqa: E402
from benches.top import T, T_REF0, deck as top_deck, env, ref_pwl, run  # noqa: E402
from benches import model as bmodel  # noqa: E402
from model import fit as mf  # noqa: E402
from model import step as mstep  # noqa: E402

# the band per corner: an input (the band search is shown by the model and the logic bench); the bench checks
# that it holds T with vctrl 50 mV inside both clamps. At ss band 7 reaches only 0.99 T at V_hi - 50 mV (this
# bench, ss, 2026-12-20), where the search keeps a band below 6T/7: band 6 there
BAND = {'tt': 7, 'ss': 6, 'ff': 7}
# the line deck's line is this much shorter than T at the preset; the top's real consumers make its line longer
# than the line deck's (by 5-9 ps at tt, -4..-1 at ss, 9-22 at ff: runs of this bench, 2026-12-20 and -21), so
# the top starts 3-20 ps below T, short of the loop's rest (T + 4..12 ps, its static error), as acquisition
# leaves it
PRESET_PS = {'tt': 15.0, 'ss': 12.0, 'ff': 30.0}
PRESET_PS_DEFAULT = 30.0
# en rises at the controller's first clk_div edge after its reset (benches/loop_ctrl.sv: it leaves ACQH there),
# about T_EN; the analysis takes the time from the waveform
T_EN = T_REF0 + 1.5 * T
# the controller's RTL (rtl/, in the wrapper benches/loop_ctrl.sv) in d_cosim under Icarus
RTL = ['benches/loop_ctrl.sv', 'rtl/tc_sync.sv', 'rtl/tc_sample.sv', 'rtl/tc_trim.sv', 'rtl/tc_regs.sv',
       'rtl/tripler_ctrl.sv']
# reference periods from en to the phase step: lock (10 settled periods) came 19 (tt, from -25 ps), 20 (ss, from
# -12 ps, read off a run from -64 ps) and 15 periods (ff, from -38 ps) after en (runs of this bench, 2026-12-20
# and -21); then at least 3 periods after lock for the duty, and 2 to spare. The budget of 15 CPU-minutes a run
# sets the counts: the top costs about 27 CPU-s a period at tt
N_LOCK = {'tt': 21, 'ss': 26, 'ff': 18}
N_LOCK_DEFAULT = 26
STEP_T = 0.12                    # the reference phase step, x T (600 ps: the line's delay moves 50 ps or more)
# reference periods after the step: the peak comes in the second (ff) or third (tt, ss), then the decay; the
# model's comparison takes every period run
N_DECAY = {'tt': 6, 'ss': 7, 'ff': 5}
N_DECAY_DEFAULT = 7
# largest time step of the top run. The loop settles where the pump's net charge a period is zero, 0.1-1 fC of
# about 20 fC switched; at T/100 ngspice's charge error (about 0.45 fC, by where its steps fall around the pump
# pulses) kicked the loop each period and the line error wandered 11.6-20.5 ps (tt, 51 %). The same deck, 37
# periods (tt, 51 %, 2026-12-20): at T/400 it settles to +11.5 ps, steady within 0.1 ps, in 534 CPU-s, about
# 16 % more than T/100; with reltol 1e-4 and chgtol 1e-16 at T/100 it had not finished after 1285 CPU-s
MAX_STEP = T / 400
TAPS = range(1, 12)
# the detectors' flags to the logic: each must read 0 at lock (vctrl inside its window, the reference present)
FLAGS = ('vw_lo', 'vw_hi', 'ref_lost')


def line_deck(vdd, duty_frac, band):
    """The preset deck's netlist: line, lctl, biasgen, each tap's consumer inputs (bands bench); two pumps
    with hold and hlo on for the clamp levels; vctrl from source vc."""
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    taps = []
    for k in range(13):
        taps.append(f"xdpi{k} t{k} vdd 0 dpi\nxdpfd{k} t{k} vdd 0 dpfd\nxtb{k} t{k} tbo{k} tbb{k} vdd 0 tbuf\n"
                    f"ctbo{k} tbo{k} 0 4f\nctbb{k} tbb{k} 0 4f")
    taps = "\n".join(taps)
    return f"""* loop bench, preset: the line in band {band} against vctrl, and the pump's clamp levels
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/line.spice
Vdd  vdd 0 {vdd}
Vc   vctrl 0 {0.5 * vdd:.4f}
Vb2  b2 0 {vdd * bits[0]}
Vb1  b1 0 {vdd * bits[1]}
Vb0  b0 0 {vdd * bits[2]}
Ven  en 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} {T_REF0:.3e} 100p 100p {duty_frac * T - 100e-12:.5e} {T:.5e})
Rref ref_src ref 50
Vis  vdd is 0
xbg  en ibf nb2 nb3 nb4 vdd 0 biasgen
Vb234 vdd nb2 0
Rnb3 nb3 nb2 1
Rnb4 nb4 nb2 1
xlc  vctrl ibf vbn vbp is vdd 0 lctl
xln  ref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 vbn vbp b2 b1 b0 vdd 0 line
{taps}
* clamp levels: pumps idle (up, dn low), hold on / hlo on, their is diodes fed the line's current
xcph 0 vdd 0 vdd vdd 0 ish vclh vdd 0 cp
xcpl 0 vdd 0 vdd 0 vdd isl vcll vdd 0 cp
iish ish 0 100u
iisl isl 0 100u
.options method=trap klu
"""


def line_points(vdd, vpts, with_ends):
    """The preset deck's control lines: (with_ends: the clamp levels at the operating point, then D at
    V_lo + 50 mV, midway and V_hi - 50 mV) then D at each vctrl of vpts. Echoes CLAMP and POINT lines."""
    vth, m = vdd / 2, lk.MARGIN
    ctl = ["set num_threads=1"]
    pts = []
    if with_ends:
        ctl += ["op", 'echo "CLAMP $&v(vclh) $&v(vcll)"', "let h = v(vclh)", "let l = v(vcll)", "setplot const",
                f"let p0 = op1.l + {m}", "let p1 = (op1.l + op1.h) / 2", f"let p2 = op1.h - {m}", "destroy all"]
        pts = ["$&const.p0", "$&const.p1", "$&const.p2"]
    pts += [f"{v:.5f}" for v in vpts]
    for v in pts:
        # tap0 and tap12 (even taps) fall first on the reference's first rising edge: the same edge
        ctl += [f"alter Vc dc = {v}",
                f"tran 40p {T_REF0 + 2.3 * T:.4e} 0 100p",
                f"meas tran ta when v(t0)={vth} fall=1",
                f"meas tran tb when v(t12)={vth} fall=1",
                f'echo "POINT {v} $&ta $&tb"', "destroy all"]
    return "\n".join(ctl)


def model_at_corner(vdd, band, ends, v_lo, v_hi, corner, step):
    """The model fitted for this run's band at the corner and its response to the reference step (ps per edge,
    element 1 the first edge launched after the pump saw the step)."""
    hdr, net = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST'))
    dm = os.path.join(os.path.realpath(env('SIGNOFF_DIR')), 'model')
    os.makedirs(dm, exist_ok=True)
    vpts = [v for v, _ in ends]
    dst = np.array([(T + e) / 12 * 1e12 for _, e in ends])
    p = mf.fit_line(vdd, vpts, np.tile(dst, (8, 1)), vlo=v_lo, vhi=v_hi)
    v0 = mf.lock_point(p, band, T)
    if v0 is None:
        sys.exit(f"loop: the model's line in band {band} cannot hold T inside {v_lo:.3f}..{v_hi:.3f} V")
    _, slope, cap, err0 = bmodel.measure_pump(dm, hdr, net, vdd, [v0], name='pump')
    p['cap'] = float(cap[0])
    p['q0'], p['q1'], p['q2'] = float(slope[0] * cap[0]), 0.0, 0.0
    p['e0'] = float(err0[0])
    ta, tb, rms, _ = bmodel.measure_lag(dm, hdr, net, vdd, band, v0)
    p['taua'], p['taub'] = ta, tb
    beta = mf.beta_at(p, band, v0)
    print(f"# model (band {band}): line 1/D = {p['a'][band]:.5e} + {p['g'][band]:.5e} v + {p['c'][band]:.5e} v^2 "
          f"(preset's three points); pump {p['q0'] * 1e18:.2f} aC/ps, C {p['cap'] * 1e12:.4f} pF, static error "
          f"{p['e0']:.1f} ps at {v0:.3f} V (pump deck); lags {ta * 1e9:.2f} and {tb * 1e9:.2f} ns (lag deck, rms "
          f"{rms * 1e12:.2f} ps); beta {beta:.4f}")
    print(f"model_beta = {beta:.4f}")
    try:
        res = mstep.step(p, corner, size=step * 1e12, band=band, workdir=dm)
    except RuntimeError as e:
        sys.exit(f"loop: {e}")
    return res['dline']


def main():
    t_cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = float(env('SIGNOFF_VDD'))
    duty_pct = float(os.environ.get('SIGNOFF_REF_DUTY', '50'))
    corner = env('SIGNOFF_CORNER')
    # the corner's own entry, else its process's (a crossing such as ff at 125 C counts as ff)
    per = lambda tab, dflt: tab.get(corner, tab.get(os.environ.get('SIGNOFF_PROCESS', ''), dflt))
    band = per(BAND, 7)
    dfrac = duty_pct / 100.0
    d = env('SIGNOFF_DIR')
    print(f"band = {band}")
    print(f"ref_duty_pct = {duty_pct:.1f}")

    # 1. preset: clamp levels, the band holds T, vctrl for D = T - PRESET_PS
    net = line_deck(vdd, dfrac, band)

    def line_run(name, vpts, with_ends):
        log = run(name, net + ".control\n" + line_points(vdd, vpts, with_ends) + "\n.endc\n.end\n")
        clamp, pts = None, []
        for line in log.splitlines():
            if line.startswith('CLAMP'):
                clamp = [float(x) for x in line.split()[1:3]]
            elif line.startswith('POINT'):
                v, ta, tb = (float(x) for x in line.split()[1:4])
                pts.append((v, (tb - ta) - T))      # line error e = D - T at this vctrl
        if len(pts) != len(vpts) + 3 * with_ends or (with_ends and clamp is None):
            sys.exit(f"loop: preset {name}: {len(pts)} line points measured, not {len(vpts) + 3 * with_ends}")
        return clamp, pts

    # clamp levels at the operating point, then the line at the window's ends (50 mV inside) and midway
    (v_hi, v_lo), ends = line_run('preset_ends', [], True)
    print(f"v_hi_clamp_v = {v_hi:.4f}")
    print(f"v_lo_clamp_v = {v_lo:.4f}")
    for v, e in ends:
        print(f"# preset, band {band}: vctrl {v:.3f} V -> line error {e * 1e12:+.1f} ps (line deck)")
    (va, ea), (vm, em), (vb, eb) = ends
    print(f"# search: the line at V_hi - 50 mV is {(T + eb) / T:.3f} T (the search keeps a band below 6T/7 = 0.857 T)")
    if not (ea > 0 > eb):
        sys.exit(f"loop: band {band} does not hold T with vctrl 50 mV inside the clamps: line error "
                 f"{ea * 1e12:+.0f} ps at {va:.3f} V, {eb * 1e12:+.0f} ps at {vb:.3f} V")
    # the line's speed 1/D is nearly linear in vctrl (Is = G (vctrl - Vt)): a parabola through the three
    # points of 1/D, solved for D = T - PRESET_PS. The error the top starts with is measured in the top run
    # (start_error_ps): the top's tap loads are the real consumers, the line deck's their replicas
    target = -per(PRESET_PS, PRESET_PS_DEFAULT) * 1e-12
    c = np.polyfit([va, vm, vb], [1 / (T + ea), 1 / (T + em), 1 / (T + eb)], 2)
    roots = [r.real for r in np.roots(c - np.array([0, 0, 1 / (T + target)])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if va <= r <= vb]
    if len(roots) != 1:
        sys.exit(f"loop: preset: no single vctrl for D = T - {-target * 1e12:.0f} ps in {va:.3f}..{vb:.3f} V")
    v_pre = roots[0]
    print(f"vctrl_preset_v = {v_pre:.4f}")

    # the model at the corner and its step, before the transistor run
    m_dline = model_at_corner(vdd, band, ends, v_lo, v_hi, corner, STEP_T * T)
    print("# model step: tap0-to-tap12 delay change per edge from the step, ps: "
          + " ".join(f"{x:.1f}" for x in m_dline[1:13]))

    # 2. the whole top from the preset, the controller's RTL driving its logic pins
    d_abs = os.path.realpath(d)
    r = subprocess.run(['iverilog', '-g2012', '-s', 'loop_ctrl', f'-Ploop_ctrl.BAND={band}', '-o',
                        os.path.join(d_abs, 'ctrl.vvp')] + [os.path.join(ROOT, f) for f in RTL],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"loop: iverilog failed on the controller: {(r.stdout + r.stderr)[-600:]}")
    t_step = T_REF0 + (int((T_EN - T_REF0) / T) + 1 + per(N_LOCK, N_LOCK_DEFAULT)) * T
    t_stop = t_step + (per(N_DECAY, N_DECAY_DEFAULT) + 0.5) * T
    step = STEP_T * T
    pins = {}                        # every logic pin but rst_n and bias_en comes from the controller
    rise_names = [f'v(s_r{k})' for k in TAPS]
    fall_names = [f'v(s_f{k})' for k in TAPS]
    vec = ['v(en)', 'v(hold)', 'v(lock)', 'v(lol)', 'v(vctrl)', 'v(xtop.tap0)', 'v(xtop.tap4)', 'v(xtop.tap6)', 'v(xtop.tap12)', 'v(clk_out)', 'v(ref)',
           'v(xtop.p0)', 'v(xtop.p4)', 'v(xtop.p8)', 'v(xtop.clkr)', 'v(xtop.dt4)'] + rise_names + fall_names \
        + [f'v({n})' for n in FLAGS]
    out = os.path.join(d, 'lock.dat')
    # only these vectors are kept (the whole top has thousands of nodes)
    control = f"""save {' '.join(vec)}
tran 2p {t_stop:.4e} 0 {MAX_STEP:.4e}
wrdata {out} {' '.join(vec)}"""
    # the preset: vctrl, and refdet's timer empty, as in a running loop (at the operating point, with no clk_div
    # edge yet, the timer sits charged and ref_lost high, which resets the controller)
    extra = f".ic v(vctrl)={v_pre:.5f} v(xtop.xrefdet.vc)=0"
    run('loop', top_deck("loop bench: tripler at 200 MHz from a preset vctrl, lock, then a reference phase step",
                         vdd, ref_pwl(vdd, dfrac, t_stop, t_step, step), pins, extra, control,
                         ctrl='ctrl.vvp'))
    dD, locked = analyse(out, vdd, dfrac, v_lo, v_hi, t_step, step)
    # 4. the model against the transistors, period by period after the step
    n = min(len(dD), len(m_dline) - 1)
    gap = np.abs(m_dline[1:1 + n] - np.asarray(dD[:n]) * 1e12)
    peak = float(np.max(np.abs(dD[:n]))) * 1e12
    print("# model minus transistors per period, ps: "
          + " ".join(f"{m - x * 1e12:+.1f}" for m, x in zip(m_dline[1:1 + n], dD[:n])))
    fig = print if locked else (lambda x: print("# not locked: " + x))
    fig(f"model_error_pct = {100 * float(np.max(gap)) / peak:.2f}")
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {c.ru_utime + c.ru_stime - t_cpu0.ru_utime - t_cpu0.ru_stime:.0f}")


def tbuf_skew(w, vdd, t_from, t_to):
    """Largest |(tap0 -> clkr) - (tap4 -> dt4)| of the mean delays, rising and falling taps: the clock tbuf
    against a data tbuf. Each delay pairs a tap edge with the first output crossing after it."""
    t = w['time']
    worst = 0.0
    for edge in ('rise', 'fall'):
        dl = []
        for tap, o in (('v(xtop.tap0)', 'v(xtop.clkr)'), ('v(xtop.tap4)', 'v(xtop.dt4)')):
            ti = ms.crossings(t, w[tap], vdd / 2, edge)
            to = ms.crossings(t, w[o], vdd / 2, 'both')
            ti = ti[(ti > t_from) & (ti < t_to)]
            dl.append(np.mean([to[to > x][0] - x for x in ti]))
        worst = max(worst, abs(dl[0] - dl[1]))
    return worst


def analyse(out, vdd, dfrac, v_lo, v_hi, t_step, step):
    rise_names = [f'v(s_r{k})' for k in TAPS]
    fall_names = [f'v(s_f{k})' for k in TAPS]
    w = ms.read_wrdata(out)
    t = w['time']
    vth = vdd / 2
    cr = lambda n, e='rise': ms.crossings(t, w[n], vth, e)
    tn, err = lk.line_errors(cr('v(xtop.tap0)'), cr('v(xtop.tap6)'), cr('v(xtop.tap12)'), T)
    # the controller: en rises when it leaves ACQH; hold must stay low and lol too
    t_en = cr('v(en)')
    if not t_en.size:
        sys.exit("loop: the controller never enabled the PFD (en stayed low)")
    t_en = float(t_en[0])
    print(f"ctrl_en_ns = {t_en * 1e9:.3f}")
    print(f"# controller: hold {float(np.max(w['v(hold)'])):.3f} V at most; lol {float(np.max(w['v(lol)'])):.3f} V "
          f"at most")
    if np.max(w['v(hold)']) > vth or np.max(w['v(lol)']) > vth:
        sys.exit("loop: the controller raised hold or lol during the run")
    # the periods after the PFD's release and before the step, whose samples (read 0.9 T after tap0 rising,
    # after both samplers) lie inside the run
    sel = (tn > t_en) & (tn + 0.9 * T < t_step)
    tl, el = tn[sel], err[sel]
    idx = np.minimum(np.searchsorted(t, tl + 0.9 * T), len(t) - 1)
    bits = lambda names: [[int(w[nm][i] > vth) for nm in names] for i in idx]
    rb, fb = bits(rise_names), bits(fall_names)
    vc = [float(np.mean(w['v(vctrl)'][(t >= a) & (t < a + T)])) for a in tl]
    print(f"# line error per period from release, ps: " + " ".join(f"{x * 1e12:.1f}" for x in el))
    print(f"# vctrl per period from release, V: " + " ".join(f"{x:.3f}" for x in vc))
    i_lock, states = lk.judge(el, vc, rb, fb, v_lo, v_hi)
    locked = int(i_lock is not None)
    print(f"locked = {locked}")
    print(f"start_error_ps = {el[0] * 1e12:.2f}")
    if el[0] >= 0:
        sys.exit(f"loop: the top started with D above T ({el[0] * 1e12:+.1f} ps), not below it as acquisition does")
    if not locked:
        s = states[-1]
        print(f"# not locked before the step: last window settled {s[0]}, vctrl inside {s[1]}, taps {s[2]}")
        r, f = rb[-1], fb[-1]
        print(f"# last taps 1..11 corrected, tap0 rising {''.join(map(str, r))}, falling {''.join(map(str, f))}")
    t_lock = tl[i_lock] + T if locked else t_step
    if locked:
        print(f"lock_time_us = {(t_lock - t_en) * 1e6:.4f}")
        r, f = rb[i_lock], fb[i_lock]
        print(f"# taps 1..11 at lock, corrected: tap0 rising {''.join(map(str, r))}, falling {''.join(map(str, f))}")
    # without lock the figures below have no meaning: printed as comments, so their rows read not measured
    fig = print if locked else (lambda x: print("# not locked: " + x))
    # figures after lock, before the step (at least 3 periods; without lock, the last 3 before the step)
    t_a = min(t_lock, t_step - 3 * T)
    win = (t > t_a) & (t < t_step)
    n_per = int((t_step - t_a) / T)
    print(f"# after lock: {n_per} reference periods, {t_a * 1e9:.1f}-{t_step * 1e9:.1f} ns")
    e_win = el[tl > t_a - T]
    e_end = float(np.mean(e_win))
    fig(f"vctrl_end_v = {float(np.mean(w['v(vctrl)'][win])):.4f}")
    fig(f"line_error_ps = {abs(e_end) * 1e12:.2f}")
    fig(f"line_error_sign = {lk.error_sign(e_end)}")
    fig(f"tbuf_skew_ps = {tbuf_skew(w, vdd, t_a, t_step) * 1e12:.2f}")
    for n in FLAGS:
        v = w[f'v({n})'][win]
        print(f"# {n} after lock: {float(np.min(v)):.3f}..{float(np.max(v)):.3f} V")
        fig(f"{n} = {int(np.max(v) > vth)}")
    co_r = ms.crossings(t[win], w['v(clk_out)'][win], vth, 'rise')
    co_f = ms.crossings(t[win], w['v(clk_out)'][win], vth, 'fall')
    tref = ms.crossings(t[win], w['v(ref)'][win], vth, 'rise')
    res = ms.output_duty(co_r, co_f, ref_rises=tref)
    fig(f"duty_pct = {res.worst * 100:.3f}")
    for k, m in enumerate(res.position_mean):
        fig(f"duty_cycle{k}_pct = {m * 100:.3f}")
    for p in ('p0', 'p4', 'p8'):
        pr = ms.crossings(t[win], w[f'v(xtop.{p})'][win], vth, 'rise')
        pf = ms.crossings(t[win], w[f'v(xtop.{p})'][win], vth, 'fall')
        fig(f"{p}_duty_pct = {lk.phase_duty(pr, pf, T) * 100:.3f}")

    # 3. the phase step: D per period (tap0 -> tap12), its change against the periods before the step
    # tap0 rises on the reference's falling edge: the last edge before the step rises about T/2 before t_step
    # plus the line's input delay (under T/10), the first one after it about T/2 + step after t_step
    dD, ipk = lk.step_response(tn, err + T, t_step)
    fig(f"step_ps = {step * 1e12:.1f}")
    print("# step: tap0-to-tap12 delay change per period from the step, ps: "
          + " ".join(f"{x * 1e12:.1f}" for x in dD))
    fig(f"step_peak_ps = {abs(dD[ipk]) * 1e12:.2f}")
    fig(f"beta_peak = {abs(dD[ipk]) / step:.4f}")
    fig(f"beta_step = {lk.beta_from_decay(dD, ipk):.4f}")
    if abs(dD[ipk]) < 50e-12:
        print(f"# the step moved the line's delay by less than 50 ps")
    return dD, locked


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        sys.exit(f"loop: a measurement failed: {e}")

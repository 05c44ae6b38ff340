#!/usr/bin/env python3
"""Bench `loop`: the whole transistor tripler with its controller's RTL (d_cosim), trim off, codes 8, at one reference
(SIGNOFF_REF_MHZ, else the corner's sign-off reference REF_MHZ) and corner. On the bench's line deck it takes the
band the search rule picks; it fits the model in that band and runs the model's step at the same reference; the top
then runs with the controller started in ACQ near lock (or, LOOP_START=acquire, in ACQH at V_hi) through its check
of the transistor taps to its lock pin; after lock the output's and phases' duty, tbuf skew and line error, then a
reference phase step. At a corner in TWO_RUN (every corner) the run takes the two-run form: the top starts at the
model's lock point, its controller's check window opening at once, its first part at a loose trtol, with the reads
and the step inside the window (before the check has passed, so with the PFD as it is before lock) and the lock pin
read at its end. Prints `name = number` lines (locked: the RTL's lock pin; settled: measure/lock.py's
settling beside it; beta_step beside model_beta; model_error_pct) and `# cpu_s: N`; exits non-zero when a
simulation or measurement fails or a band preset (LOOP_BAND) disagrees with the search.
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
from benches.top import T_REF0, T_RST, deck as top_deck, env, ref_pwl, run  # noqa: E402
from benches import model as bmodel  # noqa: E402
from model import fit as mf  # noqa: E402
from model import step as mstep  # noqa: E402

# the sign-off's reference at each corner: 200 MHz, as the rows' text names it (duty at 600 MHz out, model_step and
# the bandwidth at a 200 MHz reference); the 480 and 750 MHz duty is the row duty_range (bench duty_range), and make
# loop-range runs the loop at 160, 200 and 250 MHz
REF_MHZ = {'tt': 200.0, 'ss': 200.0, 'ff': 200.0}
REF_RANGE = (160.0, 250.0)       # the specification's reference range
# the line deck's line is this much shorter than T at the preset (x T): the top starts below T, as acquisition
# leaves it, and its real consumers make its line a few ps longer than the line deck's
PRESET_FRAC = 0.004
# the controller's acquisition wait (clk_div cycles) in the run from near lock; the controller's own 64 in the run
# from the clamp (LOOP_START=acquire), unless LOOP_T_ACQ sets it. The check's window takes 10 cycles and lock
# rises 13 cycles after ACQ ends
T_ACQ_NEAR = 1
T_ACQH = 2                       # cycles left of the ACQH clamp wait in the run from the clamp (vctrl set at V_hi)
N_AFTER_LOCK = 4                 # reference periods from lock's expected rise to the phase step (duty, skew)
STEP_T = 0.12                    # the reference phase step, x T
N_DECAY = 8                      # reference periods after the step: the peak comes in the 2nd to 4th
CARRY = 0.5                      # a stage delay past this (x T) marks an edge the line swallowed
LOW_STEP = 0.05                  # the low preset point's step up (V) when the line swallows its first pulse
N_AFTER_ACQ = 6                  # the run from the clamp: reference periods after lock's expected rise
# largest time step of the top: 50 a cycle of the output (3 f_ref), the least for its frequency
STEPS_PER_OUT = 50
# the top's trtol by process corner: ngspice sets it to 1 in any deck with an XSPICE device (the controller's d_cosim
# and bridges; the same deck with its pins held runs at the default 7 on half the time points). At 3, tt and ss
# (49 and 51 %) against 1: line error within 1.3 ps (steady period to period), tbuf skew within 1.2 ps, duty per
# cycle within 0.2 %, phases' duty within 0.04 %, beta_step within 6 %, the same lock; 929-942 CPU-s a run at tt and
# 732-750 at ss against 2257-2389 and 1898-1969 in run N, whose machine took 1.5x as long on ff's unchanged run. At ff
# 3 left the line error jittering 0.8 ps a period and 3 ps off and 2 jittering 1-2 ps for 15 % less CPU, and 7 moved
# it 3.7 ps at tt: ff keeps 1 (loop bench, 250 MHz, 2026-12-21); in the two-run form at 200 MHz 2 moved ff's
# model_error_pct 1.34 points (failures.md, 2026-12-22)
XTRTOL = {'tt': 3, 'ss': 3, 'ff': 1}
# The two-run form's first part at trtol XTRTOL_LOOSE without the step limit, then the corner's XTRTOL (stop, set
# xtrtol, resume) from N_ACCURATE reference periods before the reads (LOOP_N_ACCURATE), for the line error and vctrl
# to forget the loose part before the duty, skew and step are read: at 200 MHz 26 of the run's 54.7 periods (32 at ff).
# LOOP_XTRTOL_LOOSE=N sets it (0 off); the single form keeps it off unless set (there at tt 51 % the line error stayed
# 1.6 ps off, failures.md), and the run from the clamp keeps XTRTOL
XTRTOL_LOOSE = 7
# the corners whose loose part also runs without the step limit: at ff (-40 C) a time point of it cost 114 ms against
# 40 ms at trtol 1 with the limit (Newton's iterations), 762 CPU-s for its 131 ns (ff, 49 %, 2026-12-22): ff keeps it
LOOSE_FREE = ('tt', 'ss')
# periods at the corner's trtol before the reads, by process corner: ff, the costliest at trtol 1 (beta 0.29, a line
# error down to 0.13 of itself in 6 periods), takes 6
N_ACCURATE = {'tt': 12, 'ss': 12, 'ff': 6}
# The two-run form, at every corner (CI's cost: the single run took 15-20 CPU-minutes at tt and ss and over 30 at ff
# at 200 MHz; failures.md): the model, fitted in this bench, carries the settling from acquisition to its lock point,
# and the transistor deck starts there (vctrl at the model's lock point, the controller in ACQ with no wait, so its
# check's window opens at its first clk edge on the transistor taps). The duty and skew are read over N_READ periods
# and the reference step decays over N_DECAY periods inside the check's window, ending before lock's latest rise; the
# run ends LOCK_SEEN periods after it. The window takes each tap as the majority of 8 samples, 4 periods apart: the
# step turns tap 7's sample on tap0 rising for one period only (0.12 T more low time ahead of the edge), one sample
# at most. locked is still the lock pin after the check, held to the run's end with lol low. The reads come before
# the check has passed: a PFD whose arming the controller turns on only after the check would be read unarmed here.
# LOOP_FORM=single|two overrides the corner's form.
TWO_RUN = ('tt', 'ss', 'ff')
N_READ = 6
LOCK_SEEN = 1.5
# ngspice's variable skywaterpdk (its shortcut when reading the SkyWater kit): the top's setup takes about 30 CPU-s
# against 85, a line deck's run 6.4 against 9.2, with the same operating point and waveforms to the last digit
NG_DEFINES = ('skywaterpdk',)
RTL = ['benches/loop_ctrl.sv', 'rtl/tc_sync.sv', 'rtl/tc_sample.sv', 'rtl/tc_trim.sv', 'rtl/tc_regs.sv',
       'rtl/tripler_ctrl.sv']
TAPS = range(1, 12)
FLAGS = ('vw_lo', 'vw_hi', 'ref_lost')   # the detectors' flags to the logic: each must read 0 at lock


def line_deck(vdd, duty_frac, tper):
    """The line deck: line, lctl, biasgen, each tap's consumer inputs (bands bench); two pumps with hold and
    hlo on for the clamp levels; vctrl from source vc, the band from sources vb2, vb1, vb0."""
    taps = "\n".join(f"xdpi{k} t{k} vdd 0 dpi\nxdpfd{k} t{k} vdd 0 dpfd\nxtb{k} t{k} tbo{k} tbb{k} vdd 0 tbuf\n"
                     f"ctbo{k} tbo{k} 0 4f\nctbb{k} tbb{k} 0 4f" for k in range(13))
    return f"""* loop bench, line deck: the line against band and vctrl, and the pump's clamp levels
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/line.spice
Vdd  vdd 0 {vdd}
Vc   vctrl 0 {0.5 * vdd:.4f}
Vb2  b2 0 0
Vb1  b1 0 0
Vb0  b0 0 0
Ven  en 0 {vdd}
Vref ref_src 0 PULSE(0 {vdd} {T_REF0:.3e} 100p 100p {duty_frac * tper - 100e-12:.5e} {tper:.5e})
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


def line_control(vdd, points, d, with_clamps):
    """Control lines: (with_clamps: the clamp levels at the operating point, as const.h and const.l) then per point
    (band, vctrl or an expression such as $&const.h, tstop) a transient over the reference's first edge, taps 0 to
    12 written to d/pt<i>.dat."""
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if with_clamps:
        ctl += ["op", 'echo "CLAMP $&v(vclh) $&v(vcll)"', "let h = v(vclh)", "let l = v(vcll)", "setplot const",
                "let h = op1.h", "let l = op1.l", "destroy all"]
    for i, (band, v, tstop) in enumerate(points):
        bits = [vdd * ((band >> k) & 1) for k in (2, 1, 0)]
        ctl += [f"alter Vb2 dc = {bits[0]}", f"alter Vb1 dc = {bits[1]}", f"alter Vb0 dc = {bits[2]}",
                f"alter Vc dc = {v if isinstance(v, str) else f'{v:.5f}'}", f"tran 20p {tstop:.4e} 0 40p",
                f"wrdata {os.path.join(d, f'pt{i}.dat')} " + " ".join(f"v(t{k})" for k in range(13)),
                "destroy all"]
    return "\n".join(ctl)


def line_delays(name, net, vdd, points, with_clamps=False):
    """Runs the line deck over points (band, vctrl, tstop); returns (clamps (V_hi, V_lo) or None, [D], [longest
    stage delay]): D the delay of the reference's first edge from tap0 to tap12 (both fall on it), inf when tap12
    has not fallen by tstop; the longest stage delay of that edge (measure/lock.py's longest_stage)."""
    d = os.path.realpath(env('SIGNOFF_DIR'))
    for f in os.listdir(d):
        if f.startswith('pt') and f.endswith('.dat'):
            os.remove(os.path.join(d, f))
    log = run(name, net + ".control\n" + line_control(vdd, points, d, with_clamps) + "\n.endc\n.end\n", NG_DEFINES)
    clamp = None
    for line in log.splitlines():
        if line.startswith('CLAMP'):
            clamp = [float(x) for x in line.split()[1:3]]
    if with_clamps and clamp is None:
        sys.exit(f"loop: line deck {name}: no clamp levels printed")
    out, stage = [], []
    for i, (_, _, tstop) in enumerate(points):
        w = ms.read_wrdata(os.path.join(d, f'pt{i}.dat'))
        ta = ms.crossings(w['time'], w['v(t0)'], vdd / 2, 'fall')
        tb = ms.crossings(w['time'], w['v(t12)'], vdd / 2, 'fall', min_count=0)
        if not ta.size:
            sys.exit(f"loop: line deck {name}: tap0 never fell at point {i}")
        out.append(float(tb[0] - ta[0]) if tb.size else np.inf)
        stage.append(lk.longest_stage(w['time'], [w[f'v(t{k})'] for k in range(13)], vdd / 2, tstop))
    return clamp, out, stage


def search(net, vdd, T):
    """The controller's search on the line deck: MSB first, keep a band whose D(V_hi) < 6T/7 (the slowest such
    band), then the long-end trial D(V_lo) > T, moving to the next slower band on a failure. Returns (V_hi, V_lo,
    band)."""
    t_hi, t_lo = T_REF0 + 1.25 * T, T_REF0 + 1.4 * T   # D read up to about 1.1 T and 1.25 T: enough to decide
    band, clamps = 0, None
    for bit in (4, 2, 1):
        cand = band + bit
        if clamps is None:
            clamps, (dh,), _ = line_delays(f'search{cand}', net, vdd, [(cand, '$&const.h', t_hi)], True)
        else:
            dh = line_delays(f'search{cand}', net, vdd, [(cand, clamps[0], t_hi)])[1][0]
        ok = dh < lk.SEARCH_FRAC * T
        print(f"# search: band {cand}, D(V_hi) {'%.3f T' % (dh / T) if np.isfinite(dh) else '> 1.1 T'}: "
              f"{'kept' if ok else 'too slow'}")
        if ok:
            band = cand
    v_hi, v_lo = clamps
    b = band
    while True:
        dl = line_delays(f'trial{b}', net, vdd, [(b, v_lo, t_lo)])[1][0]
        ok = dl > T
        print(f"# trial: band {b}, D(V_lo) {'%.3f T' % (dl / T) if np.isfinite(dl) else '> 1.25 T'}: "
              f"{'reaches past T' if ok else 'short of T'}")
        if ok:
            return v_hi, v_lo, b
        if b >= 7:
            sys.exit("loop: the long-end trial fails up to band 7: the search picks no band")
        b += 1


def model_at_corner(vdd, band, ends, v_lo, v_hi, corner, step, tper):
    """The model fitted for this run's band at the corner (the line from the line deck's three points; the model
    bench's pump deck and lag deck at the lock point) and its response to the reference step at period tper
    (ps per edge, element 1 the first edge launched after the pump saw the step); and its beta."""
    hdr, net = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST'))
    dm = os.path.join(os.path.realpath(env('SIGNOFF_DIR')), 'model')
    os.makedirs(dm, exist_ok=True)
    vpts = [v for v, _ in ends]
    dst = np.array([D / 12 * 1e12 for _, D in ends])
    p = mf.fit_line(vdd, vpts, np.tile(dst, (8, 1)), vlo=v_lo, vhi=v_hi)
    v0 = mf.lock_point(p, band, tper)
    if v0 is None:
        sys.exit(f"loop: the model's line in band {band} cannot hold T inside {v_lo:.3f}..{v_hi:.3f} V")
    # the pump's charge per ps and its static error, and the bias lags, do not depend on the reference period
    # to first order: the model bench's decks (at 200 MHz) at this band's lock point
    _, slope, cap, err0 = bmodel.measure_pump(dm, hdr, net, vdd, [v0], name='pump')
    p['cap'] = float(cap[0])
    p['q0'], p['q1'], p['q2'] = float(slope[0] * cap[0]), 0.0, 0.0
    p['e0'] = float(err0[0])
    ta, tb, rms, _ = bmodel.measure_lag(dm, hdr, net, vdd, band, v0)
    p['taua'], p['taub'] = ta, tb
    beta = mf.beta_at(p, band, v0)
    print(f"# model (band {band}): line 1/D = {p['a'][band]:.5e} + {p['g'][band]:.5e} v + {p['c'][band]:.5e} v^2 "
          f"(line deck's three points); pump {p['q0'] * 1e18:.2f} aC/ps, C {p['cap'] * 1e12:.4f} pF, static error "
          f"{p['e0']:.1f} ps at {v0:.3f} V (pump deck); lags {ta * 1e9:.2f} and {tb * 1e9:.2f} ns (lag deck, rms "
          f"{rms * 1e12:.2f} ps)")
    print(f"model_beta = {beta:.4f}")
    try:
        res = mstep.step(p, corner, size=step * 1e12, band=band, workdir=dm, tper=tper)
    except RuntimeError as e:
        sys.exit(f"loop: {e}")
    print(f"# model lock point: vctrl {res['vlock']:.4f} V (12 D = T + static error)")
    return res['dline'], beta, res['vlock']


def main():
    t_cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = float(env('SIGNOFF_VDD'))
    duty_pct = float(os.environ.get('SIGNOFF_REF_DUTY', '50'))
    corner = env('SIGNOFF_CORNER')
    process = os.environ.get('SIGNOFF_PROCESS', corner)
    f_ref = float(os.environ.get('SIGNOFF_REF_MHZ') or REF_MHZ.get(corner, REF_MHZ.get(process, 200.0)))
    if not REF_RANGE[0] <= f_ref <= REF_RANGE[1]:
        sys.exit(f"loop: reference {f_ref} MHz is outside {REF_RANGE[0]:.0f}-{REF_RANGE[1]:.0f} MHz")
    T = 1e-6 / f_ref
    acquire = os.environ.get('LOOP_START', 'near') == 'acquire'
    form = os.environ.get('LOOP_FORM') or ('two' if process in TWO_RUN else 'single')
    if form not in ('single', 'two'):
        sys.exit(f"loop: LOOP_FORM {form} is neither single nor two")
    two = form == 'two' and not acquire
    dfrac = duty_pct / 100.0
    d = env('SIGNOFF_DIR')
    print(f"ref_mhz = {f_ref:.1f}")
    print(f"ref_duty_pct = {duty_pct:.1f}")
    print(f"# start: {'ACQH, vctrl at V_hi (acquisition)' if acquire else 'ACQ, vctrl near lock'}"
          + ("; two-run form: the model's settling, the transistors from its lock point" if two else ""))
    print(f"loop_two_run = {int(two)}")

    # 1. the band search on the line deck (the clamp levels at its operating point)
    net = line_deck(vdd, dfrac, T)
    v_hi, v_lo, band = search(net, vdd, T)
    print(f"v_hi_clamp_v = {v_hi:.4f}")
    print(f"v_lo_clamp_v = {v_lo:.4f}")
    print(f"band = {band}")
    preset = os.environ.get('LOOP_BAND')
    if preset not in (None, '') and int(preset) != band:
        sys.exit(f"loop: the band preset {preset} disagrees with the search's band {band}")

    # the line in that band 50 mV inside both clamps and midway: it must hold T there; the model's three points
    m = lk.MARGIN
    vm = 0.5 * (v_lo + v_hi)
    # the low point's run reads D up to about 2.9 T: the long end of a band reaches about 2 T at 250 MHz (ff, band
    # 6); the other two read up to about 1.9 T (run N: 0.85-1.14 T at 250 MHz, every corner)
    t_pre = [T_REF0 + 3.5 * T, T_REF0 + 2.5 * T, T_REF0 + 2.5 * T]
    vps = [v_lo + m, vm, v_hi - m]
    _, Ds, stage = line_delays('preset', net, vdd, [(band, v, t) for v, t in zip(vps, t_pre)])
    # the points must lie where the line carries the reference's first pulse through its twelve stages: a line
    # near 2 T swallows a pulse of half a period (ff, band 6, 49 % duty) and tap12's first edge is then the next
    # pulse's, a period late. The low point moves up in LOW_STEP steps until the pulse comes through
    n = 0
    while not stage[0] < CARRY * T:
        print(f"# line deck, band {band}: vctrl {vps[0]:.3f} V: a stage holds the first edge {stage[0] / T:.2f} T "
              f"(the pulse does not come through); the low point moves {LOW_STEP * 1e3:.0f} mV up")
        n += 1
        vps[0] = v_lo + m + n * LOW_STEP
        if vps[0] > vm - LOW_STEP:
            sys.exit(f"loop: the line in band {band} carries no first pulse up to {vps[0] - LOW_STEP:.3f} V")
        _, (Ds[0],), (stage[0],) = line_delays(f'preset_lo{n}', net, vdd, [(band, vps[0], t_pre[0])])
    if not all(x < CARRY * T for x in stage[1:]):
        sys.exit(f"loop: the line in band {band} swallows the first pulse at a preset point above its low one")
    print(f"# line deck, band {band}: longest stage delay of the first edge at the three points, x T: "
          + " ".join(f"{x / T:.3f}" for x in stage))
    ends = list(zip(vps, Ds))
    for v, D in ends:
        print(f"# line deck, band {band}: vctrl {v:.3f} V -> line error {(D - T) * 1e12:+.1f} ps")
    if not all(np.isfinite(D) for _, D in ends):
        sys.exit(f"loop: the line deck's tap12 edge came after its run at a preset point (band {band})")
    (va, Da), (vm, Dm), (vb, Db) = ends
    if not (Da > T > Db):
        sys.exit(f"loop: band {band} does not hold T with vctrl 50 mV inside the clamps")
    # 1/D is nearly linear in vctrl: a parabola through the three points, solved for the preset's D
    c = np.polyfit([va, vm, vb], [1 / Da, 1 / Dm, 1 / Db], 2)
    target = (1 - PRESET_FRAC) * T
    roots = [r.real for r in np.roots(c - np.array([0, 0, 1 / target])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if va <= r <= vb]
    if len(roots) != 1:
        sys.exit(f"loop: no single vctrl for D = {target * 1e12:.0f} ps in {va:.3f}..{vb:.3f} V")
    v_pre = roots[0]
    print(f"vctrl_preset_v = {v_pre:.4f}")

    # 2. the model at the corner and its step, at this reference
    step = STEP_T * T
    if not acquire:
        m_dline, m_beta, m_vlock = model_at_corner(vdd, band, ends, v_lo, v_hi, corner, step, T)
        if two and not v_lo < m_vlock < v_hi:
            sys.exit(f"loop: the model's lock point {m_vlock:.4f} V lies outside the clamps")
        print("# model step: tap0-to-tap12 delay change per edge from the step, ps: "
              + " ".join(f"{x:.1f}" for x in m_dline[1:13]))

    # 3. the top, the controller's RTL driving its logic pins
    d_abs = os.path.realpath(d)
    t_acq = int(os.environ.get('LOOP_T_ACQ') or (64 if acquire else (0 if two else T_ACQ_NEAR)))
    print(f"# controller: T_ACQ {t_acq} clk_div cycles" + (f", {T_ACQH} left of ACQH's wait" if acquire else ""))
    r = subprocess.run(['iverilog', '-g2012', '-s', 'loop_ctrl', f'-Ploop_ctrl.BAND={band}',
                        f'-Ploop_ctrl.T_ACQ={t_acq}', f'-Ploop_ctrl.T_ACQH={T_ACQH}',
                        f'-Ploop_ctrl.START={int(acquire)}', '-o', os.path.join(d_abs, 'ctrl.vvp')]
                       + [os.path.join(ROOT, f) for f in RTL], capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"loop: iverilog failed on the controller: {(r.stdout + r.stderr)[-600:]}")
    # lock's latest rise: clk_div's first edge after rst_n (within 4T), ACQH's rest (T_ACQH + 1 edges), ACQ's wait
    # (T_ACQ edges), CHECK's start, the window (10 edges) and two for its result and lock's flop
    cycles = 1 + (T_ACQH + 1 if acquire else 0) + t_acq + 12
    t_lock_x = T_RST + cycles * 4 * T
    t_step, t_read, t_stop = run_times(T, t_lock_x, acquire, two)
    print(f"# run: {t_stop * 1e9:.1f} ns; lock expected at {t_lock_x * 1e9:.1f} ns"
          + ("" if acquire else f", the step at {t_step * 1e9:.1f} ns")
          + (f", duty and skew read from {t_read * 1e9:.1f} ns" if two else ""))
    rise_names = [f'v(s_r{k})' for k in TAPS]
    fall_names = [f'v(s_f{k})' for k in TAPS]
    vec = ['v(en)', 'v(hold)', 'v(lock)', 'v(lol)', 'v(vctrl)', 'v(xtop.tap0)', 'v(xtop.tap4)', 'v(xtop.tap6)',
           'v(xtop.tap12)', 'v(clk_out)', 'v(ref)', 'v(xtop.p0)', 'v(xtop.p4)', 'v(xtop.p8)', 'v(xtop.clkr)',
           'v(xtop.dt4)'] + rise_names + fall_names + [f'v({n})' for n in FLAGS]
    out = os.path.join(d_abs, 'lock.dat')
    xtrtol = int(os.environ.get('LOOP_XTRTOL') or XTRTOL.get(process, 1))
    loose = 0 if acquire else int(os.environ.get('LOOP_XTRTOL_LOOSE') or (XTRTOL_LOOSE if two else 0))
    # the switch's first part without the step limit (ngspice's nostepsizelimit) at a corner in LOOSE_FREE:
    # LOOP_LOOSE_TMAX=0 keeps the limit, 1 lifts it
    n_acc = int(os.environ.get('LOOP_N_ACCURATE') or N_ACCURATE.get(process, 12))
    # before lock's expected rise, or in the two-run form before the reads
    t_switch = (t_read if two else t_lock_x) - n_acc * T
    loose_tmax = os.environ.get('LOOP_LOOSE_TMAX', '1' if process in LOOSE_FREE else '0') == '1'
    if loose == xtrtol:
        loose = 0
    if loose:
        if t_switch <= T_REF0:
            sys.exit(f"loop: the switch to trtol {xtrtol} at {t_switch * 1e9:.1f} ns comes before the reference")
        what = 'the reads' if two else "lock's expected rise"
        print(f"# top: trtol {loose} to {t_switch * 1e9:.1f} ns ({n_acc} periods before {what}), then {xtrtol}")
    else:
        t_switch = None
        print(f"# top: trtol {xtrtol}")
    control = top_control(vec, out, T, t_stop, xtrtol, loose, t_switch, loose_tmax)
    # vctrl preset (near lock, or at V_hi under hold) and refdet's timer empty, as in a running loop (at the
    # operating point, with no clk_div edge yet, the timer sits charged and ref_lost high, which resets the
    # controller)
    extra = f".ic v(vctrl)={(v_hi if acquire else (m_vlock if two else v_pre)):.5f} v(xtop.xrefdet.vc)=0"
    title = (f"loop bench: tripler at {f_ref:.0f} MHz, the controller from "
             + ("ACQH at V_hi, acquisition to lock" if acquire else "ACQ near lock, then a reference phase step"))
    log = run('loop', top_deck(title, vdd, ref_pwl(vdd, dfrac, t_stop, t_step, step if t_step else 0.0, tper=T),
                               {}, extra, control, ctrl='ctrl.vvp'), NG_DEFINES)
    if t_switch is not None:
        t_sw = top_switch(log, t_switch, T)
        print(f"# top: trtol {xtrtol} from {t_sw * 1e9:.2f} ns")
    else:
        t_sw = None
    res = analyse(out, vdd, T, v_lo, v_hi, t_step, t_stop, step, acquire, d_abs, t_sw, t_read)
    if not acquire:
        dD, locked, beta_t = res
        n = min(len(dD), len(m_dline) - 1)
        gap = np.abs(m_dline[1:1 + n] - np.asarray(dD[:n]) * 1e12)
        peak = float(np.max(np.abs(dD[:n]))) * 1e12
        print("# model minus transistors per period, ps: "
              + " ".join(f"{mm - x * 1e12:+.1f}" for mm, x in zip(m_dline[1:1 + n], dD[:n])))
        fig = print if locked else (lambda x: print("# not locked: " + x))
        print(f"# beta in band {band}: transistors {beta_t:.4f} (the step's decay), model {m_beta:.4f}")
        fig(f"model_error_pct = {100 * float(np.max(gap)) / peak:.2f}")
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {c.ru_utime + c.ru_stime - t_cpu0.ru_utime - t_cpu0.ru_stime:.0f}")


def run_times(T, t_lock_x, acquire, two):
    """The top's timeline from lock's latest rise t_lock_x: (t_step or None, t_read or None, t_stop). Single run:
    the step N_AFTER_LOCK periods after lock's rise, N_DECAY + 0.5 periods after it to the end. Two-run form: the
    step's decay ends half a period before lock's latest rise, the reads take the N_READ periods before the step,
    and the run ends LOCK_SEEN periods after lock's rise. From the clamp: N_AFTER_ACQ periods after lock."""
    n_ref = int(np.ceil((t_lock_x - T_REF0) / T))
    if acquire:
        return None, None, T_REF0 + (n_ref + N_AFTER_ACQ + 0.5) * T
    if two:
        t_step = T_REF0 + (n_ref - N_DECAY - 1) * T
        t_read = t_step - N_READ * T
        if t_read < T_RST + 8 * T:
            sys.exit(f"loop: the two-run form's reads would start {t_read * 1e9:.1f} ns, within 8 periods of reset")
        return t_step, t_read, T_REF0 + (n_ref + LOCK_SEEN) * T
    t_step = T_REF0 + (n_ref + N_AFTER_LOCK) * T
    return t_step, None, t_step + (N_DECAY + 0.5) * T


def top_control(vec, out, T, t_stop, xtrtol, loose=0, t_switch=None, loose_tmax=True):
    """The top's control lines: save vec, the transient to t_stop, vec written to out, ngspice's rusage. Largest
    time step T/3/STEPS_PER_OUT. With loose (a trtol) and t_switch: trtol loose up to the first time point past
    t_switch (a stop, the first debug entry, so `delete 1` takes it), rusage, then trtol xtrtol (and the largest
    step back, resume re-reads both) to t_stop. loose_tmax: the first part's largest step is ngspice's t_stop/50
    (nostepsizelimit; the tran line's step, which is the largest without a tmax, from the switch on)."""
    wr = [f"wrdata {out} {' '.join(vec)}", "rusage all"]
    tmax = T / 3 / STEPS_PER_OUT
    if not loose:
        return "\n".join([f"save {' '.join(vec)}", f"set xtrtol={xtrtol}",
                          f"tran {T / 500:.4e} {t_stop:.4e} 0 {tmax:.4e}"] + wr)
    tran = ["set nostepsizelimit", f"tran {tmax:.4e} {t_stop:.4e}"] if loose_tmax else \
        [f"tran {T / 500:.4e} {t_stop:.4e} 0 {tmax:.4e}"]
    return "\n".join([f"stop when time > {t_switch:.5e}", f"save {' '.join(vec)}", f"set xtrtol={loose}"] + tran
                     + ['let t_sw = time[length(time) - 1]', 'echo "SWITCH $&t_sw"', "rusage all", "delete 1",
                        "unset nostepsizelimit", f"set xtrtol={xtrtol}", "resume"] + wr)


def top_switch(log, t_switch, T):
    """The top's log with the trtol switch: the time its first part stopped (SWITCH line) and each part's time
    points and analysis seconds (ngspice's rusage, cumulative at the switch and at the end), printed as comments.
    Stops the bench when the first part did not stop within a period after t_switch."""
    sw = [float(ln.split()[1]) for ln in log.splitlines() if ln.startswith('SWITCH ')]
    if len(sw) != 1 or not t_switch <= sw[0] < t_switch + T:
        sys.exit(f"loop: the top's first part did not stop once just after {t_switch * 1e9:.1f} ns (SWITCH {sw})")
    stat = {}
    for key in ('Transient timepoints', 'Accepted timepoints', 'Rejected timepoints', 'Transient analysis time'):
        stat[key] = [float(ln.split('=')[1]) for ln in log.splitlines() if ln.strip().startswith(key + ' =')]
        if len(stat[key]) != 2:
            sys.exit(f"loop: the top's log has not two rusage lines '{key}'")
    for i, part in enumerate(('first part', 'second part')):
        a = [v[i] - (v[0] if i else 0.0) for v in stat.values()]
        print(f"# top, {part}: {a[0]:.0f} time points ({a[1]:.0f} accepted, {a[2]:.0f} rejected), {a[3]:.0f} s")
    return sw[0]


def tbuf_skew(w, vdd, t_from, t_to):
    """Largest |(tap0 -> clkr) - (tap4 -> dt4)| of the mean delays, rising and falling taps: the clock tbuf
    against a data tbuf. Each delay pairs a tap edge with the first output crossing after it (a tap edge at the run's
    end without one is left out)."""
    t = w['time']
    worst = 0.0
    for edge in ('rise', 'fall'):
        dl = []
        for tap, o in (('v(xtop.tap0)', 'v(xtop.clkr)'), ('v(xtop.tap4)', 'v(xtop.dt4)')):
            ti = ms.crossings(t, w[tap], vdd / 2, edge)
            to = ms.crossings(t, w[o], vdd / 2, 'both')
            ti = ti[(ti > t_from) & (ti < t_to)]
            dl.append(np.mean([to[to > x][0] - x for x in ti if np.any(to > x)]))
        worst = max(worst, abs(dl[0] - dl[1]))
    return worst


def analyse(out, vdd, T, v_lo, v_hi, t_step, t_stop, step, acquire, d, t_switch=None, t_read=None):
    """The run's figures. Single run: lock judged up to the step (or the run's end), the figures read from lock's
    rise to it. Two-run form (t_read given): lock judged to the run's end, the figures read from t_read to the step,
    inside the check's window."""
    w = ms.read_wrdata(out)
    t = w['time']
    vth = vdd / 2
    cr = lambda n, e='rise': ms.crossings(t, w[n], vth, e)
    tn, err = lk.line_errors(cr('v(xtop.tap0)'), cr('v(xtop.tap6)'), cr('v(xtop.tap12)'), T)
    states = lk.read_states(os.path.join(d, 'ctrl_states.txt'))
    print("# controller states: " + ", ".join(f"{lk.STATE_NAMES[s] if s < len(lk.STATE_NAMES) else s} "
                                               f"{ts * 1e9:.1f} ns" for ts, s in states))
    t_en = cr('v(en)')
    if not t_en.size:
        sys.exit("loop: the controller never enabled the PFD (en stayed low)")
    t_en = float(t_en[0])
    print(f"ctrl_en_ns = {t_en * 1e9:.3f}")
    after_en = t > t_en + 0.5e-9
    print(f"# controller after en: hold {float(np.max(w['v(hold)'][after_en])):.3f} V at most; lol "
          f"{float(np.max(w['v(lol)'])):.3f} V at most")
    if np.max(w['v(hold)'][after_en]) > vth:
        sys.exit("loop: the controller raised hold after enabling the PFD")
    # the RTL's lock pin: it must rise, with room after it for the figures, and stay high; lol must stay low
    t_end = t_step if t_step is not None else t_stop
    if t_read is None:
        t_rise, locked = lk.pin_lock(t, w['v(lock)'], w['v(lol)'], vth, T_RST, t_end)
        if t_rise is not None and t_rise > t_end - 3 * T:
            print(f"# lock rose at {t_rise * 1e9:.1f} ns, less than 3 periods before {t_end * 1e9:.1f} ns")
            locked = 0
    else:
        t_rise, locked = lk.pin_lock(t, w['v(lock)'], w['v(lol)'], vth, T_RST, t_stop)
        if t_rise is not None and t_rise > t_stop - 0.5 * T:
            print(f"# lock rose at {t_rise * 1e9:.1f} ns, less than half a period before the run's end")
            locked = 0
    print(f"locked = {locked}")
    if t_rise is not None:
        print(f"lock_rise_us = {t_rise * 1e6:.4f}")
        print(f"lock_after_en_us = {(t_rise - t_en) * 1e6:.4f}")
    # the periods after the PFD's release, up to the step (or the run's end): line error, vctrl, taps
    sel = (tn > t_en) & (tn + 0.9 * T < t_end)
    tl, el = tn[sel], err[sel]
    idx = np.minimum(np.searchsorted(t, tl + 0.9 * T), len(t) - 1)
    bits = lambda names: [[int(w[nm][i] > vth) for nm in names] for i in idx]
    rb, fb = bits([f'v(s_r{k})' for k in TAPS]), bits([f'v(s_f{k})' for k in TAPS])
    vc = [float(np.mean(w['v(vctrl)'][(t >= a) & (t < a + T)])) for a in tl]
    print(f"# line error per period from release, ps: " + " ".join(f"{x * 1e12:.1f}" for x in el))
    print(f"# vctrl per period from release, V: " + " ".join(f"{x:.3f}" for x in vc))
    if t_switch is not None:
        print(f"# trtol switch in period {int(np.sum(tl < t_switch))} of the lines above (from 1)")
    print(f"start_error_ps = {el[0] * 1e12:.2f}")
    # measure/lock.py's settling judgement (10 periods within 2 ps, vctrl inside, taps): a figure beside lock
    i_set, sts = lk.judge(el, vc, rb, fb, v_lo, v_hi)
    print(f"settled = {int(i_set is not None)}")
    if i_set is not None:
        print(f"settle_after_en_us = {(tl[i_set] + T - t_en) * 1e6:.4f}")
    else:
        s = sts[-1]
        print(f"# not settled: last window settled {s[0]}, vctrl inside {s[1]}, taps {s[2]}")
    if not locked:
        print(f"# last taps 1..11 corrected, tap0 rising {''.join(map(str, rb[-1]))}, "
              f"falling {''.join(map(str, fb[-1]))}")
    # without lock the figures below have no meaning: printed as comments, so their rows read not measured
    fig = print if locked else (lambda x: print("# not locked: " + x))
    t_a = t_read if t_read is not None else (t_rise if locked else t_end - 3 * T)
    win = (t > t_a) & (t < t_end)
    print(f"# {'read' if t_read is not None else 'after lock'}: {(t_end - t_a) / T:.1f} reference periods, "
          f"{t_a * 1e9:.1f}-{t_end * 1e9:.1f} ns")
    e_end = float(np.mean(el[tl > t_a - T]))
    fig(f"vctrl_end_v = {float(np.mean(w['v(vctrl)'][win])):.4f}")
    fig(f"line_error_ps = {abs(e_end) * 1e12:.2f}")
    fig(f"line_error_sign = {lk.error_sign(e_end)}")
    fig(f"tbuf_skew_ps = {tbuf_skew(w, vdd, t_a, t_end) * 1e12:.2f}")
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
    if acquire:
        return None, locked, None
    # the phase step: D per period (tap0 -> tap12), its change against the periods before the step
    ks = tn < t_step + (N_DECAY + 0.5) * T        # the step's periods (the two-run form runs on to lock)
    dD, ipk = lk.step_response(tn[ks], err[ks] + T, t_step)
    fig(f"step_ps = {step * 1e12:.1f}")
    print("# step: tap0-to-tap12 delay change per period from the step, ps: "
          + " ".join(f"{x * 1e12:.1f}" for x in dD))
    fig(f"step_peak_ps = {abs(dD[ipk]) * 1e12:.2f}")
    fig(f"beta_peak = {abs(dD[ipk]) / step:.4f}")
    try:
        beta_t = lk.beta_from_decay(dD, ipk)
        fig(f"beta_step = {beta_t:.4f}")
    except ms.MeasureError as e:
        beta_t = float('nan')
        print(f"# beta_step not measured: {e}")
    return dD, locked, beta_t


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        sys.exit(f"loop: a measurement failed: {e}")

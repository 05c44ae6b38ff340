#!/usr/bin/env python3
"""Bench `gap`: the whole transistor tripler at 200 MHz with missing reference pulses after the controller's lock.

Run by signoff as a command (env SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER;
SIGNOFF_GAP_PULSES the number of missing pulses, 1 if unset; SIGNOFF_REF_DUTY, 50 if unset). A design bench: no
row takes it; `make gap` runs 1 and 10 missing pulses at tt and ss.
1. The loop bench's line deck and band search (benches/loop.py) pick the band and the clamp levels V_lo, V_hi;
   vctrl is preset where the line deck's line is the loop bench's PRESET_FRAC shorter than T.
2. The whole top (benches/top.py's deck) from that vctrl, with the controller's RTL in d_cosim started as the loop
   bench starts it (benches/loop_ctrl.sv, START 0: in ACQ with T_ACQ 1, then its check to its lock pin). The
   reference (50 ohm, 100 ps edges) drops GAP_PULSES high pulses in a row N_REST periods after lock's expected
   rise: it stays low for the gap, then runs on in phase. The run ends N_AFTER periods after the gap, past the end
   of the controller's check after the gap (lock falls; the check runs T_ACQ cycles later).
3. Figures per reference period (measure/lock.py): the line error e = D - T (tap0 -> tap12 on the same edge),
   vctrl and the corrected taps. rest_error_ps: the mean error of the last N_REST periods before the gap (each
   within 2 ps of it, else the bench stops: not settled), not counting the last edge, which travels the line
   while the reference stays low (last_edge_error_ps); after the gap: vctrl's lowest and highest point
   (vctrl_min_v, vctrl_max_v), the longest line period over T (line_max_t), the first error and its largest
   departure from the rest (gap_error_max_ps), and relocked = 1 when, from some period on, every period to the
   end has its error within 2 ps of the rest and the taps' check pattern (relock_periods: periods from the
   reference's return to the first of those). The controller: lock_before (the lock pin high at the first
   missing edge), lock_fall_periods and lol_rise_periods (from the first missing edge), lock_end (lock high at the
   end), gs_flip_periods (gapdet's first change after the gap), and when lock fell ctrl_relocked (high again at
   the end) with lock_return_periods; restart (hold rose after the gap) and the controller's states after the gap.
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
from benches.top import T, T_REF0, T_RST, TR, deck as top_deck, env, run  # noqa: E402
from benches.loop import (PRESET_FRAC, RTL, STEPS_PER_OUT, T_ACQ_NEAR, T_ACQH, line_deck,  # noqa: E402
                          line_delays, search)

# reference periods of rest between lock's expected rise and the first missing pulse: their mean is the rest error
N_REST = 4
# periods after the reference's return: lock falls up to about 3.5 clk_div cycles after the first missing edge (the
# taps' samplers and synchroniser; at once when vctrl leaves the window), and its check runs T_ACQ cycles later: the
# window's start, its 10 cycles and the judgement. Lock came back 69.3 periods after the first missing edge with one
# missing pulse (tt, 2026-12-21, in a run that ended at 69.5): 80 periods leave three cycles of room
N_AFTER = 4 * (T_ACQ_NEAR + 19)
TOL = 2e-12                      # relocked: error within 2 ps of the rest (the loop bench's settling window)
MAX_STEP = T / 3 / STEPS_PER_OUT  # the loop bench's time step limit: 50 a cycle of the output
TAPS = range(1, 12)


def gap_pwl(vdd, duty_frac, t_stop, k_gap, n_gap):
    """The reference: rising edges at T_REF0 + k T, high for duty T, TR edges; the high pulses k_gap ..
    k_gap + n_gap - 1 are missing (the source stays low)."""
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        t0 = T_REF0 + k * T
        if t0 > t_stop:
            break
        if not k_gap <= k < k_gap + n_gap:
            t1 = t0 + duty_frac * T
            pts += [(t0, 0.0), (t0 + TR, vdd), (t1, vdd), (t1 + TR, 0.0)]
        k += 1
    return "PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in pts) + ")"


def preset(net, vdd, band, v_lo, v_hi):
    """The loop bench's preset: the line deck's D in the band 50 mV inside both clamps and midway, and the vctrl
    where a parabola in 1/D through them gives D = (1 - PRESET_FRAC) T."""
    m = lk.MARGIN
    vps = [v_lo + m, 0.5 * (v_lo + v_hi), v_hi - m]
    ends = list(zip(vps, line_delays('preset', net, vdd, [(band, v, T_REF0 + 3.5 * T) for v in vps])[1]))
    for v, D in ends:
        print(f"# line deck, band {band}: vctrl {v:.3f} V -> line error {(D - T) * 1e12:+.1f} ps")
    if not all(np.isfinite(D) for _, D in ends):
        sys.exit(f"gap: the line deck's tap12 edge came after its run at a preset point (band {band})")
    (va, Da), (vm, Dm), (vb, Db) = ends
    if not Da > T > Db:
        sys.exit(f"gap: band {band} does not hold T with vctrl 50 mV inside the clamps")
    c = np.polyfit([va, vm, vb], [1 / Da, 1 / Dm, 1 / Db], 2)
    roots = [r.real for r in np.roots(c - np.array([0, 0, 1 / ((1 - PRESET_FRAC) * T)])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if va <= r <= vb]
    if len(roots) != 1:
        sys.exit(f"gap: no single vctrl for the preset's D in {va:.3f}..{vb:.3f} V")
    return roots[0]


def main():
    t_cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = float(env('SIGNOFF_VDD'))
    duty_pct = float(os.environ.get('SIGNOFF_REF_DUTY', '50'))
    n_gap = int(round(float(os.environ.get('SIGNOFF_GAP_PULSES', '1'))))
    if n_gap < 1:
        sys.exit("gap: SIGNOFF_GAP_PULSES must be 1 or more")
    dfrac = duty_pct / 100.0
    d = env('SIGNOFF_DIR')
    print(f"gap_pulses = {n_gap}")
    print(f"ref_duty_pct = {duty_pct:.1f}")

    # 1. the loop bench's band search on its line deck, then its preset
    net = line_deck(vdd, dfrac, T)
    v_hi, v_lo, band = search(net, vdd, T)
    print(f"v_hi_clamp_v = {v_hi:.4f}")
    print(f"v_lo_clamp_v = {v_lo:.4f}")
    print(f"band = {band}")
    v_pre = preset(net, vdd, band, v_lo, v_hi)
    print(f"vctrl_preset_v = {v_pre:.4f}")

    # 2. the top with the controller started as the loop bench starts it: ACQ, T_ACQ 1, then its check and lock
    d_abs = os.path.realpath(d)
    t_acq = T_ACQ_NEAR
    r = subprocess.run(['iverilog', '-g2012', '-s', 'loop_ctrl', f'-Ploop_ctrl.BAND={band}',
                        f'-Ploop_ctrl.T_ACQ={t_acq}', f'-Ploop_ctrl.T_ACQH={T_ACQH}', '-Ploop_ctrl.START=0',
                        '-o', os.path.join(d_abs, 'ctrl.vvp')] + [os.path.join(ROOT, f) for f in RTL],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"gap: iverilog failed on the controller: {(r.stdout + r.stderr)[-600:]}")
    # lock's latest rise (the loop bench's count): clk_div's first edge after rst_n, ACQ's wait, CHECK's start,
    # the window (10 edges) and two for its result and lock's flop
    t_lock_x = T_RST + (1 + t_acq + 12) * 4 * T
    k_gap = int(np.ceil((t_lock_x - T_REF0) / T)) + N_REST + 1
    t_gap = T_REF0 + k_gap * T                       # the first missing rising edge of the reference
    t_back = t_gap + n_gap * T                       # the reference's first rising edge after the gap
    t_stop = t_back + (N_AFTER + 0.5) * T
    print(f"# controller: START 0 (ACQ), T_ACQ {t_acq} clk_div cycles; lock expected by {t_lock_x * 1e9:.1f} ns; "
          f"first missing edge {t_gap * 1e9:.1f} ns, return {t_back * 1e9:.1f} ns, run {t_stop * 1e9:.1f} ns")
    rise_names = [f'v(s_r{k})' for k in TAPS]
    fall_names = [f'v(s_f{k})' for k in TAPS]
    vec = ['v(en)', 'v(hold)', 'v(lock)', 'v(lol)', 'v(vctrl)', 'v(xtop.tap0)', 'v(xtop.tap6)', 'v(xtop.tap12)',
           'v(ref)', 'v(xtop.up)', 'v(xtop.dn)', 'v(vw_lo)', 'v(vw_hi)', 'v(ref_lost)', 'v(gs)'] + rise_names + fall_names
    out = os.path.join(d_abs, 'gap.dat')
    control = f"""save {' '.join(vec)}
tran {T / 500:.4e} {t_stop:.4e} 0 {MAX_STEP:.4e}
wrdata {out} {' '.join(vec)}"""
    # vctrl preset near lock and refdet's timer empty, as in a running loop (the loop bench's start)
    extra = f".ic v(vctrl)={v_pre:.5f} v(xtop.xrefdet.vc)=0"
    run('gap', top_deck(f"gap bench: tripler at 200 MHz, the controller from ACQ near lock to its lock, then "
                        f"{n_gap} missing reference pulses", vdd, gap_pwl(vdd, dfrac, t_stop, k_gap, n_gap), {},
                        extra, control, ctrl='ctrl.vvp'))
    analyse(out, d_abs, vdd, t_gap, t_back, v_lo, v_hi)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {c.ru_utime + c.ru_stime - t_cpu0.ru_utime - t_cpu0.ru_stime:.0f}")


def edges(t, v, vth, kind, t_from):
    """Times after t_from where v crosses vth (kind 'rise' or 'fall')."""
    x = ms.crossings(t, v, vth, kind, min_count=0)
    return x[x > t_from]


def analyse(out, d, vdd, t_gap, t_back, v_lo, v_hi):
    w = ms.read_wrdata(out)
    t = w['time']
    vth = vdd / 2
    cr = lambda n, e='rise': ms.crossings(t, w[n], vth, e)
    tn, err = lk.line_errors(cr('v(xtop.tap0)'), cr('v(xtop.tap6)'), cr('v(xtop.tap12)'), T)
    t_en = cr('v(en)')
    if not t_en.size:
        sys.exit("gap: the controller never enabled the PFD (en stayed low)")
    t_en = float(t_en[0])
    print(f"ctrl_en_ns = {t_en * 1e9:.3f}")
    states = lk.read_states(os.path.join(d, 'ctrl_states.txt'))
    print("# controller states: " + ", ".join(f"{lk.STATE_NAMES[s] if s < len(lk.STATE_NAMES) else s} "
                                               f"{ts * 1e9:.1f} ns" for ts, s in states))
    # the controller's lock before the gap: it rose after rst_n, before the first missing edge, and lol stayed low
    t_rise, locked = lk.pin_lock(t, w['v(lock)'], w['v(lol)'], vth, T_RST, t_gap)
    print(f"lock_before = {locked}")
    if t_rise is not None:
        print(f"lock_rise_ns = {t_rise * 1e9:.2f}")
    # tap0 rises about T/2 after the reference's rising edge (on its falling edge): a period k is the tap0 edge
    # at tn; the gap's periods have no tap0 edge, so the error list skips them
    sel = (tn > t_en) & (tn + 0.9 * T < t[-1])
    tl, el = tn[sel], err[sel]
    idx = np.minimum(np.searchsorted(t, tl + 0.9 * T), len(t) - 1)
    bits = lambda names: [[int(w[nm][i] > vth) for nm in names] for i in idx]
    rb, fb = bits([f'v(s_r{k})' for k in TAPS]), bits([f'v(s_f{k})' for k in TAPS])
    print("# line error per period from release, ps (tap0 rising at ns): " +
          " ".join(f"{e * 1e12:.1f}@{x * 1e9:.1f}" for x, e in zip(tl, el)))
    # the last edge before the gap travels the line while the reference stays low (no edge behind it): its error
    # is the line's, printed apart; the rest is taken from the periods before it
    last = (tl < t_gap) & (tl > t_gap - T)
    before = tl < t_gap - T
    after = tl > t_back
    if np.any(last):
        print(f"last_edge_error_ps = {el[last][0] * 1e12:.2f}")
    if np.sum(before) < N_REST or np.sum(after) < 3:
        sys.exit(f"gap: too few periods measured ({np.sum(before)} before the gap, {np.sum(after)} after it)")
    e_rest = el[before][-N_REST:]
    rest = float(np.mean(e_rest))
    print(f"rest_error_ps = {rest * 1e12:.2f}")
    if np.max(np.abs(e_rest - rest)) > TOL:
        sys.exit(f"gap: the loop had not settled before the gap (last {N_REST} errors "
                 + " ".join(f"{x * 1e12:.1f}" for x in e_rest) + " ps)")
    taps_before = all(lk.tap_check(r, f) for r, f in zip(np.array(rb)[before][-N_REST:],
                                                        np.array(fb)[before][-N_REST:]))
    print(f"taps_before = {int(taps_before)}")
    # from the last period before the gap to the end
    win = t > t_gap - T
    vc = w['v(vctrl)'][win]
    print(f"vctrl_before_v = {float(np.mean(w['v(vctrl)'][(t > t_gap - 2 * T) & (t < t_gap - T)])):.4f}")
    print(f"vctrl_min_v = {float(np.min(vc)):.4f}")
    print(f"vctrl_max_v = {float(np.max(vc)):.4f}")
    print(f"# clamps V_lo {v_lo:.4f} V, V_hi {v_hi:.4f} V; vctrl per period after the gap, V: " +
          " ".join(f"{float(np.mean(w['v(vctrl)'][(t >= a) & (t < a + T)])):.3f}" for a in tl[tl > t_gap - T]))
    ea, ta = el[after], tl[after]
    print(f"line_max_t = {float(np.max(1 + ea / T)):.4f}")
    print(f"first_error_ps = {ea[0] * 1e12:.2f}")
    print(f"gap_error_max_ps = {float(np.max(np.abs(ea - rest))) * 1e12:.2f}")
    ok = [abs(e - rest) <= TOL and lk.tap_check(r, f)
          for e, r, f in zip(ea, np.array(rb)[after], np.array(fb)[after])]
    first = None
    for i in range(len(ok)):
        if all(ok[i:]):
            first = i
            break
    # the reference's first period after the gap is the tap0 edge after t_back: index 0 of `after`
    print(f"relocked = {int(first is not None)}")
    if first is not None:
        print(f"relock_periods = {first}")
        print(f"relock_ns = {(ta[first] - t_back) * 1e9:.2f}")
    else:
        print(f"# not relocked within {len(ea)} periods after the gap")
    # the pump's pulses in the gap: up, dn high time from the gap to the reference's return (s)
    g = (t > t_gap) & (t < t_back + 0.5 * T)
    for p in ('up', 'dn'):
        hi = np.trapezoid((w[f'v(xtop.{p})'][g] > vth).astype(float), t[g])
        print(f"gap_{p}_ns = {hi * 1e9:.3f}")
    aft = t > t_gap
    for p in ('hold', 'lock', 'lol', 'vw_lo', 'vw_hi', 'ref_lost'):
        print(f"# {p} after the gap: {float(np.min(w[f'v({p})'][aft])):.3f}..{float(np.max(w[f'v({p})'][aft])):.3f} V")
    # the controller's pins after the gap, in reference periods from the first missing edge
    # gapdet's flag: gs's edges after the gap (one level while every pulse arrives; a missing pulse flips it for
    # a period), in reference periods from the first missing edge
    gse = np.sort(np.concatenate([edges(t, w['v(gs)'], vth, e, t_gap - T) for e in ('rise', 'fall')]))
    print("# gs edges after the gap, periods from the first missing edge: " +
          (" ".join(f"{(x - t_gap) / T:+.2f}" for x in gse) or "none"))
    if gse.size:
        print(f"gs_flip_periods = {(gse[0] - t_gap) / T:.2f}")
    lf = edges(t, w['v(lock)'], vth, 'fall', t_gap - T)
    lr = edges(t, w['v(lol)'], vth, 'rise', t_gap - T)
    if lf.size:
        print(f"lock_fall_periods = {(lf[0] - t_gap) / T:.2f}")
    else:
        print("# lock did not fall after the gap")
    if lr.size:
        print(f"lol_rise_periods = {(lr[0] - t_gap) / T:.2f}")
    else:
        print("# lol did not rise after the gap")
    # the controller's relock: lock fell after the gap and is high again at the end (a gap that leaves the loop
    # inside the check's pattern does not drop lock: lock_end alone)
    print(f"lock_end = {int(w['v(lock)'][-1] > vth)}")
    if lf.size:
        back = edges(t, w['v(lock)'], vth, 'rise', lf[0])
        print(f"ctrl_relocked = {int(w['v(lock)'][-1] > vth)}")
        if back.size:
            print(f"lock_return_periods = {(back[0] - t_gap) / T:.2f}")
    print(f"lol_end = {int(w['v(lol)'][-1] > vth)}")
    print("# controller states after the gap: " + ", ".join(
        f"{lk.STATE_NAMES[s] if s < len(lk.STATE_NAMES) else s} at {(ts - t_gap) / T:+.1f} T"
        for ts, s in states if ts > t_gap - T) + f" (run ends at {(t[-1] - t_gap) / T:+.1f} T)")
    print(f"restart = {int(np.max(w['v(hold)'][aft]) > vth)}")
    print(f"ref_lost_after = {int(np.max(w['v(ref_lost)'][aft]) > vth)}")


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        sys.exit(f"gap: a measurement failed: {e}")

#!/usr/bin/env python3
"""Bench `gap`: the whole transistor tripler at 200 MHz with missing reference pulses after lock.

Run by signoff as a command (env SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_CORNER;
SIGNOFF_GAP_PULSES the number of missing pulses, 1 if unset; SIGNOFF_REF_DUTY, 50 if unset). A design bench: no
row takes it; `make gap` runs 1 and 10 missing pulses at tt and ss.
1. Preset, as the loop bench's: a line deck (the line with lctl, biasgen and every tap's consumer inputs, two idle
   pumps with hold and hlo on) gives the clamp levels V_lo, V_hi at the operating point and D at 50 mV inside
   them and midway; vctrl is preset where the line deck's line is PRESET_PS shorter than T (a parabola in 1/D).
2. The whole top (benches/top.py's deck) from that vctrl, with the controller's RTL in d_cosim (benches/loop_ctrl.sv
   around rtl/, preset in acquisition with the band given), as the loop bench runs it. The reference (50 ohm,
   100 ps edges) drops GAP_PULSES high pulses in a row N_LOCK periods after the PFD's release: it stays low for
   the gap, then runs on in phase. The run ends N_AFTER periods after the gap.
3. Figures per reference period (measure/lock.py): the line error e = D - T (tap0 -> tap12 on the same edge),
   vctrl and the corrected taps. rest_error_ps: the mean error of the last N_REST periods before the gap (each
   within 2 ps of it, else the bench stops: not settled), not counting the last edge, which travels the line
   while the reference stays low (last_edge_error_ps); after the gap: vctrl's lowest and highest point
   (vctrl_min_v, vctrl_max_v), the longest line period over T (line_max_t), the first error and its largest
   departure from the rest (gap_error_max_ps), and relocked = 1 when, from some period on, every period to the
   end has its error within 2 ps of the rest and the taps' check pattern (relock_periods: periods from the
   reference's return to the first of those). The controller's hold (a restart clamps vctrl: restart = 1),
   lock and lol pins at their highest after the gap.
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
from benches.top import T, T_REF0, TR, deck as top_deck, env, run  # noqa: E402

# the band per corner (the loop bench's: band 7 holds T inside the window at tt, band 6 at ss, 200 MHz)
BAND = {'tt': 7, 'ss': 6, 'ff': 7}
# the preset's line is this much shorter than T (the loop bench's figures: the top starts 3-20 ps below T)
PRESET_PS = {'tt': 15.0, 'ss': 12.0, 'ff': 30.0}
# reference periods from the PFD's release to the first missing pulse: the loop bench's lock (the last of 10
# periods within 2 ps) came 19 (tt) and 20 (ss) periods after en from these presets (run L), so its error settled
# from about the tenth; N_REST settled periods before the gap give the rest
N_LOCK = {'tt': 16, 'ss': 20, 'ff': 16}
N_REST = 4
# periods after the reference's return: the first edge through the idle line runs about 18 ps short and the loop
# takes it back over several periods with beta about 0.19 (this bench, tt, 1 missing pulse, 2026-12-21)
N_AFTER = 16
TOL = 2e-12                      # relocked: error within 2 ps of the rest (the loop bench's settling window)
MAX_STEP = T / 400               # the loop bench's time step limit (its note on the pump's charge per period)
RTL = ['benches/loop_ctrl.sv', 'rtl/tc_sync.sv', 'rtl/tc_sample.sv', 'rtl/tc_trim.sv', 'rtl/tc_regs.sv',
       'rtl/tripler_ctrl.sv']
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


def line_deck(vdd, duty_frac, band):
    """The preset deck: line, lctl, biasgen, each tap's consumer inputs; two idle pumps with hold and hlo on."""
    bits = [(band >> k) & 1 for k in (2, 1, 0)]
    taps = "\n".join(f"xdpi{k} t{k} vdd 0 dpi\nxdpfd{k} t{k} vdd 0 dpfd\nxtb{k} t{k} tbo{k} tbb{k} vdd 0 tbuf\n"
                     f"ctbo{k} tbo{k} 0 4f\nctbb{k} tbb{k} 0 4f" for k in range(13))
    return f"""* gap bench, preset: the line in band {band} against vctrl, and the pump's clamp levels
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
xcph 0 vdd 0 vdd vdd 0 ish vclh vdd 0 cp
xcpl 0 vdd 0 vdd 0 vdd isl vcll vdd 0 cp
iish ish 0 100u
iisl isl 0 100u
.options method=trap klu
.control
set num_threads=1
op
echo "CLAMP $&v(vclh) $&v(vcll)"
let h = v(vclh)
let l = v(vcll)
setplot const
let p0 = op1.l + {lk.MARGIN}
let p1 = (op1.l + op1.h) / 2
let p2 = op1.h - {lk.MARGIN}
destroy all
""" + "\n".join(f"""alter Vc dc = $&const.{p}
tran 40p {T_REF0 + 2.3 * T:.4e} 0 100p
meas tran ta when v(t0)={vdd / 2} fall=1
meas tran tb when v(t12)={vdd / 2} fall=1
echo "POINT $&const.{p} $&ta $&tb"
destroy all""" for p in ('p0', 'p1', 'p2')) + "\n.endc\n.end\n"


def preset(vdd, dfrac, band, target):
    """Clamp levels and the vctrl where the line deck's line is D = T + target."""
    log = run('gap_preset', line_deck(vdd, dfrac, band))
    clamp, pts = None, []
    for line in log.splitlines():
        if line.startswith('CLAMP'):
            clamp = [float(x) for x in line.split()[1:3]]
        elif line.startswith('POINT'):
            v, ta, tb = (float(x) for x in line.split()[1:4])
            pts.append((v, (tb - ta) - T))
    if clamp is None or len(pts) != 3:
        sys.exit(f"gap: preset: clamp levels or line points not measured ({len(pts)} of 3 points)")
    (va, ea), (vm, em), (vb, eb) = pts
    if not ea > 0 > eb:
        sys.exit(f"gap: band {band} does not hold T 50 mV inside the clamps ({ea * 1e12:+.0f} ps at {va:.3f} V, "
                 f"{eb * 1e12:+.0f} ps at {vb:.3f} V)")
    c = np.polyfit([va, vm, vb], [1 / (T + ea), 1 / (T + em), 1 / (T + eb)], 2)
    roots = [r.real for r in np.roots(c - np.array([0, 0, 1 / (T + target)])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if va <= r <= vb]
    if len(roots) != 1:
        sys.exit(f"gap: preset: no single vctrl for D = T {target * 1e12:+.0f} ps in {va:.3f}..{vb:.3f} V")
    return clamp[0], clamp[1], pts, roots[0]


def main():
    t_cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = float(env('SIGNOFF_VDD'))
    corner = env('SIGNOFF_CORNER')
    duty_pct = float(os.environ.get('SIGNOFF_REF_DUTY', '50'))
    n_gap = int(round(float(os.environ.get('SIGNOFF_GAP_PULSES', '1'))))
    if n_gap < 1:
        sys.exit("gap: SIGNOFF_GAP_PULSES must be 1 or more")
    per = lambda tab: tab.get(corner, tab.get(os.environ.get('SIGNOFF_PROCESS', ''), tab['ss']))
    band, dfrac = per(BAND), duty_pct / 100.0
    d = env('SIGNOFF_DIR')
    print(f"band = {band}")
    print(f"gap_pulses = {n_gap}")
    print(f"ref_duty_pct = {duty_pct:.1f}")

    v_hi, v_lo, pts, v_pre = preset(vdd, dfrac, band, -per(PRESET_PS) * 1e-12)
    print(f"v_hi_clamp_v = {v_hi:.4f}")
    print(f"v_lo_clamp_v = {v_lo:.4f}")
    for v, e in pts:
        print(f"# preset, band {band}: vctrl {v:.3f} V -> line error {e * 1e12:+.1f} ps (line deck)")
    print(f"vctrl_preset_v = {v_pre:.4f}")

    d_abs = os.path.realpath(d)
    r = subprocess.run(['iverilog', '-g2012', '-s', 'loop_ctrl', f'-Ploop_ctrl.BAND={band}', '-o',
                        os.path.join(d_abs, 'ctrl.vvp')] + [os.path.join(ROOT, f) for f in RTL],
                       capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"gap: iverilog failed on the controller: {(r.stdout + r.stderr)[-600:]}")
    # en rises at the controller's first clk_div edge after its reset, about 1.5 T after the first edge
    k_gap = 2 + per(N_LOCK)
    t_gap = T_REF0 + k_gap * T                       # the first missing rising edge of the reference
    t_back = t_gap + n_gap * T                       # the reference's first rising edge after the gap
    t_stop = t_back + (N_AFTER + 0.5) * T
    rise_names = [f'v(s_r{k})' for k in TAPS]
    fall_names = [f'v(s_f{k})' for k in TAPS]
    vec = ['v(en)', 'v(hold)', 'v(lock)', 'v(lol)', 'v(vctrl)', 'v(xtop.tap0)', 'v(xtop.tap6)', 'v(xtop.tap12)',
           'v(ref)', 'v(xtop.up)', 'v(xtop.dn)', 'v(vw_lo)', 'v(vw_hi)', 'v(ref_lost)'] + rise_names + fall_names
    out = os.path.join(d, 'gap.dat')
    control = f"""save {' '.join(vec)}
tran 2p {t_stop:.4e} 0 {MAX_STEP:.4e}
wrdata {out} {' '.join(vec)}"""
    extra = f".ic v(vctrl)={v_pre:.5f} v(xtop.xrefdet.vc)=0"
    run('gap', top_deck(f"gap bench: tripler at 200 MHz from a preset vctrl, lock, then {n_gap} missing "
                        "reference pulses", vdd, gap_pwl(vdd, dfrac, t_stop, k_gap, n_gap), {}, extra, control,
                        ctrl='ctrl.vvp'))
    analyse(out, vdd, t_gap, t_back, n_gap)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {c.ru_utime + c.ru_stime - t_cpu0.ru_utime - t_cpu0.ru_stime:.0f}")


def analyse(out, vdd, t_gap, t_back, n_gap):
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
    taps_before = all(lk.tap_check(r, f) for r, f in zip(np.array(rb)[before][-N_REST:], np.array(fb)[before][-N_REST:]))
    print(f"taps_before = {int(taps_before)}")
    # from the last period before the gap to the end
    win = t > t_gap - T
    vc = w['v(vctrl)'][win]
    print(f"vctrl_before_v = {float(np.mean(w['v(vctrl)'][(t > t_gap - 2 * T) & (t < t_gap - T)])):.4f}")
    print(f"vctrl_min_v = {float(np.min(vc)):.4f}")
    print(f"vctrl_max_v = {float(np.max(vc)):.4f}")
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
        print(f"{p}_after = {int(np.max(w[f'v({p})'][aft]) > vth)}")
    print(f"restart = {int(np.max(w['v(hold)'][aft]) > vth)}")


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        sys.exit(f"gap: a measurement failed: {e}")

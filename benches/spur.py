#!/usr/bin/env python3
"""Bench `spur` (row spur): spur at f_out/3 after trim, one mismatch sample a run (600 MHz out, tt).

Each run is one sample: $SIGNOFF_HEADER carries its mismatch (`.option seed`). The draws follow the whole
netlist text, so the decks of A and E are the same text but for their sources and control, and E checks that it
reproduces A's sample.
 A. The spacing against code, one ngspice session: the analog top (spice/tripler.spice; the 22 samplers and
    div4, which load only tbuf outputs and the reference, become their input capacitance) with vctrl forced,
    the pump idle, band 7, the 200 MHz reference through 50 ohm with 100 ps edges, 150 fF on clk_out. A first
    run at V_GUESS and one step (K_NOM) bring D near T; there each pi's code steps 8, 0, 1, 2, 4, 15, one
    reference period each, changed in that pi's quiet window (a switched-cap DAC: any code's delay is the sum
    of its bits' steps; code 15 checks that); then vctrl steps by DV (the sample's delay gain). Each period
    gives the line's delay D_r (rising edges, which the PFD compares, so a locked loop holds D_r = T + e), the
    taps' spacing against D_r/3 and 2 D_r/3 and each pi's delay from its tap, rising and falling edges.
 B. The static error e: a short pump deck of the sample (pfd + cp + lctl + loopcap + biasgen, tap0 and two tap12
    trains through 50 ohm with 100 ps edges, tap12 at T - 20 and T + 20 ps, vctrl's drift a cycle at A's lock
    point; e is the skew of zero drift, as benches/pump.sh takes it). Its pump is another draw than the top's.
 C. The detector's offsets: benches/spdet_offset.py on this sample (both decisions, both chop states, in ps of
    spacing at which the decision flips).
 D. The trim search: rtl/*.sv (tripler_ctrl) in Icarus with benches/spur_tb.sv, which answers the comparator
    from A's spacing against code, B's e and C's offsets, in the chop state the controller asks for.
 E. The spur, one ngspice session: code 8 at V_GUESS (A's sample again?), then the controller's codes with
    vctrl stepped to D_r = T + e, D_r read two periods in, one Newton step, and the run there: spur at f_out/3
    of clk_out over three periods (measure/spur), the spacing of p0, p4, p8 against T, the line's residual.
A step that cannot run (a missing cell, deck or controller, a failed simulation or measurement) stops the bench
with a message and exit 1, after printing what the steps before it measured; nothing stands in for it.
Prints (ps, dBc): e4_c8_ps, e8_c8_ps (mismatch alone, D_r = T), e4_c8_static_ps, e8_c8_static_ps (with e/3 and
2e/3), pi{0,4,8}_range_lo_ps / _hi_ps (codes 0 and 15 against 8), reach_pi48 and reach_all (1 when pi 4 and pi 8
alone, or with pi 0 moving the other way, can null the spacing at code 8), spur_c8_predicted_dbc, static_error_ps,
the detector's offsets, code0 code4 code8, spur_dbc, e4_trim_ps, e8_trim_ps, line_residual_ps, `# cpu_s: N`.
Env: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD. Design studies (each ends with exit 1 and prints
no spur_dbc): SPUR_STOP_AFTER = A or B stops there; SPUR_STUDY_OFFSETS_PS = "s0c0 s0c1 s1c0 s1c1" gives the
detector's offsets in place of C and prints the spur as study_spur_dbc.
"""
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
import measure as ms  # noqa: E402
from measure import spur as msp  # noqa: E402
from benches.top import known_messages  # noqa: E402

T = 5e-9                # 200 MHz reference, 600 MHz out
TR = 100e-12            # reference edges (0-100 %) behind 50 ohm
T0 = 1e-9               # first reference rising edge
BAND = 7                # the band the search picks at tt, 200 MHz (loop bench, run D)
V_GUESS = 0.90          # vctrl near D = T in band 7 at tt (this bench, samples 1 and 2, 2026-12-20: 0.922, 0.860 V)
K_NOM = -3.4e-9         # dD/dvctrl near lock, s/V (this bench, sample 1, 2026-12-20: -3421 ps/V): the first step
DV = 0.02               # vctrl step for the sample's own delay gain
T_TAP0 = 4.0e-9         # tap0's first rising edge (it follows the reference's falling edge; band 7, tt)
N_LEAD = 2              # periods before the first measured one: the line's first edges
N_SET = 2               # the first period with the bias lines settled: 5 ps short in period 1, within 0.5 ps
                        # from period 2 (spur bench A, sample 2, 2026-12-20)
N_DV = N_LEAD + 6       # vctrl steps by DV before this period (after the six codes); D read two periods later
T_DV = T_TAP0 + N_DV * T - 0.2 * T
CODES_A = [8, 0, 1, 2, 4, 15]
C_SFLOP_IN = 2e-15      # one sflop input (a 0.84/0.42 um, L 0.15 inverter gate), as spice/tripler.spice puts it
C_DIV4_IN = 2e-15       # div4's reference input, the same inverter

def cpu_s():
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return c.ru_utime + c.ru_stime + s.ru_utime + s.ru_stime


def fail(msg):
    print(f"# cpu_s: {cpu_s():.0f}")
    sys.exit(f"spur: {msg}")


def env(name):
    v = os.environ.get(name)
    if not v:
        fail(f"{name} is not set (run it through signoff)")
    return v


def out(name, value, fmt="%.3f"):
    print(f"{name} = {fmt % value}")
    sys.stdout.flush()


# ---------------------------------------------------------------- the analog top of the bench

def top_subckt():
    """spice/tripler.spice as subckt tripler_spur: the samplers and div4 replaced by their input capacitance.

    They load only tbuf outputs (clkr, clkf, dtK) and the reference, not the taps; the tbufs stay, so every tap
    keeps its real load. 22 sflops and div4 are 666 of the top's devices and about half its run time. With div4
    gone its output clk_div would float on refdet's input, which left the operating point singular (gmin and
    source stepping failed; spur bench at tt, 2026-12-20), so 100 kohm holds clk_div low: refdet then sees a
    stopped reference, which changes nothing the spacing sees."""
    text = open(os.path.join(ROOT, 'spice', 'tripler.spice')).read()
    # join continuation lines
    lines = []
    for ln in text.splitlines():
        if ln.startswith('+') and lines:
            lines[-1] += ' ' + ln[1:]
        else:
            lines.append(ln)
    body, ports, n_sflop, n_div = [], None, 0, 0
    for ln in lines:
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == '.subckt' and tok[1] == 'tripler':
            ports = tok[2:]
            body.append('.subckt tripler_spur ' + ' '.join(ports))
        elif tok[0].lower().startswith('x') and tok[-1] == 'sflop':
            d, clk = tok[1], tok[2]
            body.append(f"c{tok[0][1:]}_d {d} vss {C_SFLOP_IN:g}")
            body.append(f"c{tok[0][1:]}_c {clk} vss {C_SFLOP_IN:g}")
            n_sflop += 1
        elif tok[0].lower().startswith('x') and tok[-1] == 'div4':
            body.append(f"c{tok[0][1:]}_ref {tok[1]} vss {C_DIV4_IN:g}")
            body.append(f"r{tok[0][1:]}_out {tok[3]} vss 100k")
            n_div += 1
        elif tok[0].lower() == '.ends':
            body.append('.ends tripler_spur')
        else:
            body.append(ln)
    if ports is None or n_sflop != 22 or n_div != 1:
        fail(f"spice/tripler.spice: expected .subckt tripler with 22 sflop and one div4 ({n_sflop}, {n_div} found)")
    return '\n'.join(body), ports


def pwl(points):
    return 'PWL(' + ' '.join(f"{t:.5e} {v:.4f}" for t, v in points) + ')'


def code_pwl(k, seq, vdd, bit):
    """PWL of bit `bit` of pi k's code: seq[j] from period N_LEAD + j on. Pi k's code changes in its quiet
    window, 0.2 T before its tap's rising edge (1 ns after its last output edge, 1 ns before its next input)."""
    vals = [vdd * ((c >> bit) & 1) for c in seq]
    if len(set(vals)) == 1:
        return f"{vals[0]}"
    pts = [(0.0, vals[0])]
    for j in range(1, len(vals)):
        t = t_tap(k, N_LEAD + j) - 0.2 * T
        pts += [(t - 50e-12, vals[j - 1]), (t, vals[j])]
    return pwl(pts)


def t_tap(k, n):
    """Nominal rising edge of tap k in period n (D = T)."""
    return T_TAP0 + k * T / 12 + n * T


VECTORS = ['tap0', 'tap4', 'tap6', 'tap8', 'tap12', 'p0', 'p4', 'p8']


def deck(title, vdd, vctl, code_src, control):
    """The bench's deck: vctrl = vctl (DC, altered by the control body) + vstp (0, then DV from T_DV on),
    code_src {(k, bit): source value}, the .control body."""
    sub, ports = top_subckt()
    src = [f"vc{k}_{b} c{k}_{b} 0 {code_src[(k, b)]}" for k in (0, 4, 8) for b in range(4)]
    bits = [vdd * ((BAND >> k) & 1) for k in (2, 1, 0)]
    conn = {'ref': 'ref', 'clk_out': 'clk_out', 'vctrl': 'vctrl', 'b2': 'b2', 'b1': 'b1', 'b0': 'b0',
            'hold': 'hold', 'hlo': 'hlo', 'en': 'en', 'rst_n': 'rst_n', 'bias_en': 'bias_en',
            'cmp_clk': 'cmp_clk', 'cmp_sel': 'cmp_sel', 'chop': 'chop', 'spdet_en': 'spdet_en',
            'vdd': 'vdd', 'vss': 'vss'}
    for k in (0, 4, 8):
        for b in range(4):
            conn[f"c{k}_{b}"] = f"c{k}_{b}"
    inst = [conn.get(p, f"nc_{p}") for p in ports]
    return f"""* {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/line.spice
.include {ROOT}/spice/spdet.spice
{sub}
vvdd vdd 0 {vdd}
vvss vss 0 0
* the reference: 50 ohm, 100 ps edges, 50 % duty
vrefs refs 0 PULSE(0 {vdd} {T0:.3e} {TR:.3e} {TR:.3e} {T / 2 - TR:.4e} {T:.4e})
rref refs ref 50
* vctrl forced (the pump idle: hold, hlo, en low), band {BAND}, bias on, controller reset released
vctl vctrl vstp {vctl}
vstp vstp 0 PWL(0 0 {T_DV - 50e-12:.5e} 0 {T_DV:.5e} {DV})
vhold hold 0 0
vhlo hlo 0 0
ven en 0 0
vrst rst_n 0 {vdd}
vben bias_en 0 {vdd}
* the spacing detector off, its comparator clock low
vspden spdet_en 0 0
vcmpclk cmp_clk 0 0
vcmpsel cmp_sel 0 0
vchop chop 0 0
vb2 b2 0 {bits[0]}
vb1 b1 0 {bits[1]}
vb0 b0 0 {bits[2]}
{chr(10).join(src)}
cload clk_out 0 150f
xtop {' '.join(inst)} tripler_spur
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


WR = ' '.join(f"v(xtop.{v})" for v in VECTORS) + ' v(clk_out)'


def run(name, text):
    d = env('SIGNOFF_DIR')
    path = os.path.join(d, name + '.cir')
    with open(path, 'w') as f:
        f.write(text)
    log = os.path.join(d, name + '.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', path], stdout=f, stderr=subprocess.STDOUT, cwd=d)
    txt = open(log).read()
    rest = known_messages(txt)       # the top's xhigh_po message (benches/top.py) alone is no failure
    if r.returncode != 0 or re.search(r'^\s*error', rest, re.I | re.M) or 'fatal' in rest.lower():
        fail(f"ngspice failed on {path}; see {log}")
    return txt


# ---------------------------------------------------------------- measurement of one period

def period_measure(w, vdd, n):
    """From tap0's rising and falling edges of period n (the rising one near t_tap(0, n)): the line's delay
    D_r, D_f (tap0 -> tap6 -> tap12), the taps' spacing errors against D_r/3 and 2 D_r/3 (the PFD compares
    rising edges, so a locked loop holds D_r = T + e for both edges), and each pi's delay from its tap."""
    t = w['time']
    cr = {n_: ms.edges(t, w[f'v(xtop.{n_})'], vdd / 2, name=n_) for n_ in VECTORS}
    res, t0s = {}, {}
    for ei, edge in enumerate(('r', 'f')):
        t_ref = t_tap(0, n) + (0 if edge == 'r' else T / 2)
        c0 = cr['tap0'][ei]
        c0 = c0[np.abs(c0 - t_ref) < 0.3 * T]
        if c0.size != 1:
            fail(f"period {n}: {c0.size} tap0 {edge} edges within 0.3 T of {t_ref * 1e9:.2f} ns")
        t0 = t0s[edge] = float(c0[0])
        t6 = cr['tap6'][ei][cr['tap6'][ei] > t0]
        t12 = cr['tap12'][ei][cr['tap12'][ei] > (t6[0] if t6.size else np.inf)]
        if not t12.size:
            fail(f"period {n}: no tap6 and tap12 {edge} edges after tap0's")
        res['D_' + edge] = float(t12[0] - t0)
    res['D'] = res['D_r']
    for ei, edge in enumerate(('r', 'f')):
        t0 = t0s[edge]
        sp = ms.spacing_errors([t0], cr['tap4'][ei], cr['tap8'][ei], res['D_r'], name='taps')
        res['tap_e4_' + edge] = sp.e4_mean
        res['tap_e8_' + edge] = sp.e8_mean
        for k in (0, 4, 8):
            # the pi's output edge after its tap's edge of this period; p_k follows tap k whether or not it inverts
            t_from = t0 + k * res['D_r'] / 12 - 0.1 * T
            res[f'd{k}_' + edge] = msp.pi_delay(cr[f'tap{k}'], cr[f'p{k}'][ei], t_from, T, name=f'pi{k}')
    for n_ in ('tap_e4', 'tap_e8', 'd0', 'd4', 'd8'):
        res[n_] = 0.5 * (res[n_ + '_r'] + res[n_ + '_f'])
    return res


# ---------------------------------------------------------------- steps

def step_a(vdd):
    """One session: D at V_GUESS, one step (K_NOM) towards D = T; there, codes CODES_A (one period each, after
    N_LEAD periods at the first), then vctrl + DV."""
    d = env('SIGNOFF_DIR')
    src = {(k, b): code_pwl(k, CODES_A, vdd, b) for k in (0, 4, 8) for b in range(4)}
    n_chk = N_LEAD - 1
    t_chk = t_tap(0, n_chk) + 1.6 * T
    t_stop = t_tap(0, N_DV + 2) + 1.6 * T              # D read two periods after the vctrl step, falling edges too
    h = vdd / 2
    wr = os.path.join(d, 'codes.dat')
    ctl = f"""tran 2p {t_chk:.4e} 0 {T / 100:.4e}
wrdata {d}/check_a.dat {WR}
meas tran ta when v(xtop.tap0)={h} rise={n_chk + 1}
meas tran tb when v(xtop.tap6)={h} rise=1 from=$&ta
meas tran tc when v(xtop.tap12)={h} rise=1 from=$&tb
let dd = tc - ta
let va = {V_GUESS} + ({T:.6e} - dd) / ({K_NOM:.6e})
echo "guess_d = $&dd"
echo "step_v = $&va"
alter vctl dc = $&va
tran 2p {t_stop:.4e} 0 {T / 100:.4e}
wrdata {wr} {WR}"""
    log = run('codes', deck('spur bench A: spacing against code', vdd, f"{V_GUESS}", src, ctl))
    va = re.search(r'^step_v = ([-+0-9.eE]+)', log, re.M)
    if not va:
        fail(f"deck A: the first vctrl step printed nothing (see {d}/codes.log)")
    a_check = period_measure(ms.read_wrdata(os.path.join(d, 'check_a.dat')), vdd, n_chk)
    w = ms.read_wrdata(wr)
    per = [period_measure(w, vdd, N_LEAD + j) for j in range(len(CODES_A))]
    return float(va.group(1)), per, a_check, period_measure(w, vdd, N_DV + 2)


def step_b(vdd, v_lock):
    """Short pump deck of the sample: static error at v_lock."""
    d = env('SIGNOFF_DIR')
    txt = f"""* spur bench B: static error of the sample's pump at vctrl = {v_lock:.4f} V
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
vdd vdd 0 {vdd}
* tap0 and two tap12 trains, tap12 at T - 20 ps and T + 20 ps after tap0, through 50 ohm with 100 ps edges
vt0s t0s 0 pulse(0 {vdd} 1n {TR:.3e} {TR:.3e} {T / 2 - TR:.4e} {T:.4e})
rt0 t0s tap0 50
vt1s t1s 0 pulse(0 {vdd} {1e-9 + T - 20e-12:.5e} {TR:.3e} {TR:.3e} {T / 2 - TR:.4e} {T:.4e})
rt1 t1s t12_1 50
vt2s t2s 0 pulse(0 {vdd} {1e-9 + T + 20e-12:.5e} {TR:.3e} {TR:.3e} {T / 2 - TR:.4e} {T:.4e})
rt2 t2s t12_2 50
* en rises at 3.5 ns: the PFD is released by the tap0 edge at 6 ns
ven en 0 pwl(0 0 3.4n 0 3.5n {vdd})
* the loop capacitor sits at its point through a switch until 3 ns (the operating point), then the pump has it
vswc swc 0 pwl(0 1 2.9n 1 3n 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e14
xbias vdd ib1 ib2 ib3 ib4 vdd 0 biasgen
rib3 ib3 vdd 1e9
rib4 ib4 vdd 1e9
"""
    for j in (1, 2):
        txt += f"""xpfd{j} tap0 t12_{j} en up{j} upb{j} dn{j} dnb{j} vdd 0 pfd
xcp{j} up{j} upb{j} dn{j} dnb{j} 0 0 is{j} vc{j} vdd 0 cp
xcap{j} vc{j} 0 loopcap
xlctl{j} vc{j} ib{j} vbn{j} vbp{j} is{j} vdd 0 lctl
vp{j} vp{j} 0 {v_lock:.4f}
sp{j} vp{j} vc{j} swc 0 swpre
"""
    # 4 cycles to settle after the release at 6 ns, 6 measured (vctrl sampled mid-cycle)
    ta, tb = 1e-9 + 5 * T + T / 2, 1e-9 + 11 * T + T / 2
    txt += f""".options method=trap
.tran 10p {tb + 1e-9:.4e}
.control
set num_threads=1
run
meas tran va1 find v(vc1) at={ta:.4e}
meas tran vb1 find v(vc1) at={tb:.4e}
meas tran va2 find v(vc2) at={ta:.4e}
meas tran vb2 find v(vc2) at={tb:.4e}
.endc
.end
"""
    log = run('pump', txt)
    m = {}
    for ln in log.splitlines():
        r = re.match(r'^(v[ab][12])\s*=\s*([-+0-9.eE]+)', ln.strip())
        if r:
            m[r.group(1)] = float(r.group(2))
    if len(m) != 4:
        fail(f"pump deck: measures missing ({sorted(m)})")
    dr1 = (m['vb1'] - m['va1']) / 6
    dr2 = (m['vb2'] - m['va2']) / 6
    slope = (dr2 - dr1) / 40.0
    if not slope > 0:
        fail(f"pump deck: drift does not rise with skew ({dr1 * 1e6:.1f}, {dr2 * 1e6:.1f} uV a cycle)")
    return (-20.0 - dr1 / slope) * 1e-12


def step_c():
    """The detector's offsets of this sample: benches/spdet_offset.py, both decisions, both chop states (ps)."""
    script = os.path.join(ROOT, 'benches', 'spdet_offset.py')
    if not os.path.exists(script):
        fail("benches/spdet_offset.py does not exist: the detector's offset of the sample is not measured")
    d = os.path.join(env('SIGNOFF_DIR'), 'spdet')
    os.makedirs(d, exist_ok=True)
    e = dict(os.environ, SIGNOFF_DIR=d, SPDET_TAG='spur')
    r = subprocess.run([sys.executable, script], cwd=ROOT, env=e, capture_output=True, text=True)
    with open(os.path.join(d, 'spdet_offset.out'), 'w') as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0:
        fail(f"spdet_offset.py failed (exit {r.returncode}): {r.stderr.strip()[-300:]}")
    v = {}
    for ln in r.stdout.splitlines():
        m = re.match(r'^(spdet_offset_sel[01]_chop[01]_ps)\s*=\s*([-+0-9.eE]+)', ln.strip())
        if m:
            v[m.group(1)] = float(m.group(2))
    need = [f'spdet_offset_sel{s}_chop{c}_ps' for s in (0, 1) for c in (0, 1)]
    miss = [n for n in need if n not in v]
    if miss:
        fail(f"spdet_offset.py printed no {' '.join(miss)}")
    return {(s, c): v[f'spdet_offset_sel{s}_chop{c}_ps'] for s in (0, 1) for c in (0, 1)}


def step_d(table, tap_e4, tap_e8, e_s, off):
    """The controller's trim search (rtl/*.sv in Icarus, benches/spur_tb.sv): the codes it picks."""
    d = os.path.join(env('SIGNOFF_DIR'), 'rtl')
    os.makedirs(d, exist_ok=True)
    rtl = sorted(os.path.join(ROOT, 'rtl', f) for f in os.listdir(os.path.join(ROOT, 'rtl')) if f.endswith('.sv'))
    if not rtl:
        fail("rtl/ holds no SystemVerilog: the controller's trim search cannot run")
    lines = ["task automatic load_sample();"]
    for k in (0, 4, 8):
        lines += [f"  d{k}[{c}] = {table[k][c] * 1e12:.4f};" for c in range(16)]
    lines += [f"  tap_e4 = {tap_e4 * 1e12:.4f};", f"  tap_e8 = {tap_e8 * 1e12:.4f};",
              f"  e_static = {e_s * 1e12:.4f};"]
    lines += [f"  off_s{s}c{c} = {off[(s, c)]:.4f};" for s in (0, 1) for c in (0, 1)]
    lines.append("endtask")
    with open(os.path.join(d, 'spur_tb_data.svh'), 'w') as f:
        f.write('\n'.join(lines) + '\n')
    r = subprocess.run(['iverilog', '-g2012', '-o', 'tb.vvp', '-I', d,
                        os.path.join(ROOT, 'benches', 'spur_tb.sv')] + rtl,
                       cwd=d, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed on the controller: {r.stderr.strip()[-400:]}")
    r = subprocess.run(['vvp', '-n', 'tb.vvp'], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, 'tb.log'), 'w') as f:
        f.write(r.stdout + r.stderr)
    m = re.search(r'^codes = (\d+) (\d+) (\d+)$', r.stdout, re.M)
    if r.returncode != 0 or not m:
        why = [ln for ln in r.stdout.splitlines() if 'FAIL' in ln] or [r.stderr.strip()[-300:]]
        fail(f"the controller picked no codes: {why[0]} (see {d}/tb.log)")
    lk = re.search(r'^lock_us = ([-0-9.]+)$', r.stdout, re.M)
    nd = re.search(r'^decisions = (\d+)$', r.stdout, re.M)
    return tuple(int(x) for x in m.groups()), float(lk.group(1)), int(nd.group(1))


def step_e(vdd, codes, v_1, slope, target, a_check):
    """One session: code 8 at V_GUESS (the same sample as A?), then the controller's codes at v_1, D measured,
    one Newton step of vctrl to D = target, and the spur run there."""
    d = env('SIGNOFF_DIR')
    src = {(k, b): f"{vdd * (8 >> b & 1)}" for k in (0, 4, 8) for b in range(4)}
    alters = '\n'.join(f"alter vc{k}_{b} dc = {vdd * ((c >> b) & 1)}"
                       for k, c in zip((0, 4, 8), codes) for b in range(4))
    n_chk = N_LEAD - 1
    t_chk = t_tap(0, n_chk) + 1.6 * T
    t_new = t_tap(0, N_SET) + 1.6 * T
    t_spur = t_tap(0, N_SET) - 0.2 * T + 4 * T
    h = vdd / 2
    ctl = f"""tran 2p {t_chk:.4e} 0 {T / 100:.4e}
wrdata {d}/check.dat {WR}
alter vctl dc = {v_1:.5f}
{alters}
tran 2p {t_new:.4e} 0 {T / 100:.4e}
meas tran ta when v(xtop.tap0)={h} rise={N_SET + 1}
meas tran tb when v(xtop.tap6)={h} rise=1 from=$&ta
meas tran tc when v(xtop.tap12)={h} rise=1 from=$&tb
let dd = tc - ta
let v2 = {v_1:.6f} + ({target:.6e} - dd) / ({slope:.6e})
echo "newton_d = $&dd"
echo "newton_v = $&v2"
alter vctl dc = $&v2
tran 2p {t_spur:.4e} 0 {T / 100:.4e}
wrdata {d}/trimmed.dat {WR}"""
    log = run('trimmed', deck('spur bench E: the codes the controller chose', vdd, f"{V_GUESS}", src, ctl))
    nv = re.search(r'^newton_v = ([-+0-9.eE]+)', log, re.M)
    nd = re.search(r'^newton_d = ([-+0-9.eE]+)', log, re.M)
    if not nv or not nd:
        fail(f"deck E: the Newton step of vctrl printed nothing (see {d}/trimmed.log)")
    wc = ms.read_wrdata(os.path.join(d, 'check.dat'))
    chk = period_measure(wc, vdd, n_chk)
    same = max(abs(chk[n] - a_check[n]) for n in ('D', 'tap_e4', 'tap_e8', 'd0', 'd4', 'd8'))
    out('resample_diff_ps', same * 1e12)
    if same > 0.2e-12:
        fail(f"deck E at code 8 differs from deck A by {same * 1e12:.3f} ps: not the same mismatch sample")
    w = ms.read_wrdata(os.path.join(d, 'trimmed.dat'))
    t = w['time']
    t_from = t[-1] - 3.5 * T                      # three whole periods, inside the output's edges
    r, f = ms.edges(t, w['v(clk_out)'], vdd / 2, name='clk_out')
    spur = ms.spur_from_samples(t, w['v(clk_out)'], T, n_periods=3, t_start=t_from)
    spur_e = ms.spur_from_edges(r, f, T, n_periods=3, t_start=t_from)
    res = {}
    for ei, edge in enumerate(('r', 'f')):
        pe = [ms.edges(t, w[f'v(xtop.p{k})'], vdd / 2, name=f'p{k}')[ei] for k in (0, 4, 8)]
        p0 = pe[0][(pe[0] > t_from - 0.5 * T) & (pe[0] < t[-1] - 0.8 * T)]
        sp = ms.spacing_errors(p0, pe[1], pe[2], T, name='p0 p4 p8')
        res[edge] = (sp.e4_mean, sp.e8_mean)
    last = period_measure(w, vdd, N_SET + 1)
    return spur, spur_e, res, last['D'], float(nv.group(1)), float(nd.group(1))


def main():
    vdd = float(env('SIGNOFF_VDD'))
    d = env('SIGNOFF_DIR')
    os.makedirs(d, exist_ok=True)
    stop = os.environ.get('SPUR_STOP_AFTER', '')

    # ---- A
    v_a, per, a_check, s_dv = step_a(vdd)
    s8 = per[0]
    slope = (s_dv['D'] - s8['D']) / DV                    # dD/dvctrl, s/V (negative)
    if not slope < 0:
        fail(f"delay gain not negative ({slope * 1e12:.1f} ps/V)")
    v_lock = v_a + (T - s8['D']) / slope
    out('line_delay_error_ps_at_guess', (a_check['D'] - T) * 1e12)
    out('line_delay_error_ps', (s8['D'] - T) * 1e12)
    out('line_rise_fall_ps', (s8['D_f'] - s8['D_r']) * 1e12)
    out('kdl_ps_per_v', slope * 1e12, '%.1f')
    out('vctrl_lock_v', v_lock, '%.4f')
    tap_e4 = np.mean([s['tap_e4'] for s in per])
    tap_e8 = np.mean([s['tap_e8'] for s in per])
    out('tap_e4_ps', tap_e4 * 1e12)
    out('tap_e8_ps', tap_e8 * 1e12)
    out('tap_spread_ps', max(np.ptp([s['tap_e4'] for s in per]), np.ptp([s['tap_e8'] for s in per])) * 1e12)
    # pi delays against code: bit steps from codes 0, 1, 2, 4, 8; code 15 checks the sum
    table = {}
    worst_sup = 0.0
    for k in (0, 4, 8):
        dk = {c: s[f'd{k}'] for c, s in zip(CODES_A, per)}
        tab = msp.code_table(dk)
        worst_sup = max(worst_sup, abs(tab[15] - dk[15]))
        tab[15] = dk[15]
        table[k] = tab
        out(f'pi{k}_delay_c8_ps', tab[8] * 1e12)
        out(f'pi{k}_range_lo_ps', (tab[0] - tab[8]) * 1e12)
        out(f'pi{k}_range_hi_ps', (tab[15] - tab[8]) * 1e12)
        out(f'pi{k}_step_max_ps', max(np.diff(tab)) * 1e12)
        out(f'pi{k}_step_min_ps', min(np.diff(tab)) * 1e12)
    out('pi_bit_sum_error_ps', worst_sup * 1e12)
    e4_8, e8_8 = msp.spacing_at_codes(tap_e4, tap_e8, table, (8, 8, 8))
    out('e4_c8_ps', e4_8 * 1e12)
    out('e8_c8_ps', e8_8 * 1e12)
    reach48 = msp.trim_reach(e4_8, e8_8, table, use_pi0=False)
    reach = msp.trim_reach(e4_8, e8_8, table, use_pi0=True)
    out('reach_pi48', int(reach48), '%d')
    out('reach_all', int(reach), '%d')
    np.savetxt(os.path.join(d, 'pi_table_ps.txt'), np.array([table[k] for k in (0, 4, 8)]).T * 1e12,
               fmt='%.3f', header='code rows 0..15; columns pi0 pi4 pi8 delay (ps), this sample')
    if stop == 'A':
        fail("SPUR_STOP_AFTER=A: stopped after the spacing against code (no spur measured)")

    # ---- B
    e_s = step_b(vdd, v_lock)
    out('static_error_signed_ps', e_s * 1e12)
    out('static_error_ps', abs(e_s) * 1e12)
    out('e4_c8_static_ps', (e4_8 + e_s / 3) * 1e12)
    out('e8_c8_static_ps', (e8_8 + 2 * e_s / 3) * 1e12)
    out('reach_all_static', int(msp.trim_reach(e4_8 + e_s / 3, e8_8 + 2 * e_s / 3, table, use_pi0=True)), '%d')
    out('spur_c8_predicted_dbc', msp.spur_phasor(T, [0.0, e4_8 + e_s / 3, e8_8 + 2 * e_s / 3]), '%.2f')
    if stop == 'B':
        fail("SPUR_STOP_AFTER=B: stopped after the static error (no spur measured)")

    # ---- C
    study = os.environ.get('SPUR_STUDY_OFFSETS_PS')
    if study:
        vals = [float(x) for x in study.split()]
        if len(vals) != 4:
            fail("SPUR_STUDY_OFFSETS_PS needs four offsets: sel0/chop0 sel0/chop1 sel1/chop0 sel1/chop1")
        off = {(0, 0): vals[0], (0, 1): vals[1], (1, 0): vals[2], (1, 1): vals[3]}
        print(f"# study: the detector's offsets given ({study} ps), not measured: the figures below are no row's")
    else:
        off = step_c()
    for (sl, c), v in sorted(off.items()):
        out(f'spdet_offset_sel{sl}_chop{c}_ps', v)

    # ---- D
    codes, lock_us, n_dec = step_d(table, tap_e4, tap_e8, e_s, off)
    out('code0', codes[0], '%d')
    out('code4', codes[1], '%d')
    out('code8', codes[2], '%d')
    out('trim_decisions', n_dec, '%d')
    out('trim_lock_us', lock_us)
    p4, p8 = msp.spacing_at_codes(tap_e4, tap_e8, table, codes, e_s)
    out('e4_trim_predicted_ps', p4 * 1e12)
    out('e8_trim_predicted_ps', p8 * 1e12)

    # ---- E
    v_1 = v_a + (T + e_s - s8['D']) / slope
    spur, spur_e, res, D, v_2, d_1 = step_e(vdd, codes, v_1, slope, T + e_s, a_check)
    out('vctrl_trim_v', v_2, '%.4f')
    out('line_newton_error_ps', (d_1 - T - e_s) * 1e12)
    out('line_residual_ps', (D - T - e_s) * 1e12)
    e4 = 0.5 * (res['r'][0] + res['f'][0])
    e8 = 0.5 * (res['r'][1] + res['f'][1])
    out('e4_trim_ps', e4 * 1e12)
    out('e8_trim_ps', e8 * 1e12)
    out('spur_edges_dbc', spur_e, '%.2f')
    if study:
        out('study_spur_dbc', spur, '%.2f')
        fail("SPUR_STUDY_OFFSETS_PS: a design study with given detector offsets (no spur_dbc)")
    out('spur_dbc', spur, '%.2f')
    print(f"# cpu_s: {cpu_s():.0f}")


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        fail(f"a measurement failed: {e}")

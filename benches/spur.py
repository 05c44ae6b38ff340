#!/usr/bin/env python3
"""Bench `spur` (rows spur, spur_stretch): spur at f_out/3 after trim, one mismatch sample a run (600 MHz out, tt).

Each run is one sample: $SIGNOFF_HEADER carries its mismatch (`.option seed`). The draws follow the whole
netlist text, so the decks of A and E are the same text but for their sources and control, and E checks that its
operating point is A's (the same sample).
The decks of A and E hold what the spacing sees (top_subckt): spice/tripler.spice's line with every tap's load
(each tbuf as its input replica, the PFD as its input replica dpfd on taps 0 and 12), lctl and biasgen, the
three pis, xor3 and obuf into 150 fF; spdet as its load on p0 p4 p8, the pump as its is diode; the samplers,
toggle flops, div4, refdet, vwin and the loop capacitor, which sit behind tbufs, on the held clk_div or on
the forced vctrl, are not simulated. vctrl forced, the pump idle, band 7, the 200 MHz reference through 50 ohm
with 100 ps edges.
 A. One ngspice run. The operating point at V_GUESS and code 8 (the sample's fingerprint). The start from
    the sample's own line: probes of D from rising edges of period 1 (falling edges may not have come through
    when D is far off), Newton steps of vctrl (K_NOM or K_SHORT, then the secant) until |D - T| < 5 ps, at most
    three;
    each probe is the codes run stopped at T_PROBE, and the converged one is resumed. Then each pi's code
    steps 8, 0, 1, 2, 4, 15, one reference period each, changed in that pi's quiet window (a switched-cap DAC:
    any code's delay is the sum of its bits' steps; code 15 checks that); then vctrl steps by DV (the
    sample's delay gain). Each period gives the line's delay D_r (rising edges, which the PFD compares, so a
    locked loop holds D_r = T + e), the taps' spacing against D_r/3 and 2 D_r/3 and each pi's delay from its
    tap, rising and falling edges. The bench measures the probes again and re-derives each step.
 B. The static error e: a short pump deck of the sample (pfd + cp + lctl + loopcap + biasgen, tap0 and two tap12
    trains through 50 ohm with 100 ps edges, tap12 at T - 20 and T + 20 ps, vctrl's drift a cycle at A's lock
    point; e is the skew of zero drift, as benches/pump.sh takes it). Its pump is another draw than the top's.
    Two cycles settle and four are measured (see step_b; a 20 ps time step limit in place of 10 ps moved e by
    0.46 ps, so the limit stays).
 C. The detector's offsets: benches/spdet_offset.py on this sample (both decisions, both chop states, in ps of
    spacing at which the decision flips).
 D. The trim search: rtl/*.sv (tripler_ctrl) in Icarus with benches/spur_tb.sv, which answers the comparator
    from A's spacing against code, B's e and C's offsets, in the chop state the controller asks for.
 E. One ngspice run: the operating point at V_GUESS and code 8, compared with A's; then the controller's
    codes with vctrl at D_r = T + e by A's delay gain (from A's settled periods), and the run there: spur at
    f_out/3 of clk_out over three periods (measure/spur), the spacing of p0, p4, p8 against T, and the line's
    residual D_r - T - e in period 3. E's former Newton step of vctrl is gone: with it the residual was 0.86 ps
    (spur_mc, sample 1, 2026-12-20); without it, D taken from A's period 2, 0.38-3.17 ps (tt, 2026-12-21), as
    period 2 is 0.7-1.1 ps short of the settled line; from A's settled periods, -0.23 to +2.25 ps (the run below).
Check of the reduced top against the whole one (SPUR_FULL_TOP=1), tt without mismatch, 2026-12-21 (a mismatch
sample is no common ground: the two texts draw differently; on samples 1 and 2 the taps' spacing, drawn first,
agreed within 0.13 ps, the pis' delays not): pi delays at code 8 459.95, 456.49, 459.75 ps against 460.14,
456.71, 458.75; e4_c8 -3.58 against -3.29 ps, e8_c8 -1.83 against -2.46 ps; the whole top itself moved e4_c8 by
0.36 ps between two of its runs (a fresh against a resumed transient), and one run's taps spread 0.9-1.1 ps
from period to period (tap_spread_ps). At the same codes (8 8 6) deck E gave -41.50 dBc (e4 2.59, e8 -3.21 ps)
on the reduced top and -43.26 dBc (2.91, -1.98 ps) on the whole one; the same reduced deck with its time step
limit T/101 and T/200 in place of T/100 gave -42.16 and -40.79 dBc (e4 1.11 and 2.12, e8 -3.91 and -5.40 ps).
So the figures move by 1-2 ps and about 1 dB with the time step alone: the bench resolves neither 0.1 ps nor
0.5 dB, and the two tops differ by no more than that.
CPU a sample, which moves with the machine's load: 99-161 s, median 141, 69 CPU-minutes for the 30 samples of
the run below (load 3-9); 137-201 s in a first run of the same top at load 8-13 (its sample 2: A 56 s, B 21 s,
C 80 s, E 22 s); a probe that misses costs about 10 s. C,
benches/spdet_offset.py (560 ns of the detector with 64 strobes), is now the largest part. The whole top took
367-403 s a sample with each Newton step its own ngspice run.
Run of 30 samples (signoff sim signoff/tripler.toml spur --corner tt --samples 30 -j 2, 2026-12-21): spur_dbc
-62.35 to -33.75 dBc (sample 14), median -42.2; -34.97, -34.30 and -33.75 miss the -35 dBc stretch; 25 samples
started in two probes, 5 in three (D - T at V_GUESS -277 to +353 ps); line residual -0.23 to +2.25 ps. (The
run before it, with one first-step gain, -3.4 ps/mV: -63.54 to -33.75 dBc, 10 samples in three probes.)
A step that cannot run (a missing cell, deck or controller, a failed simulation or measurement) stops the bench
with a message and exit 1, after printing what the steps before it measured; nothing stands in for it.
Prints (ps, dBc): start_probes, line_delay_error_ps_at_guess / _at_start, e4_c8_ps, e8_c8_ps (mismatch alone,
D_r = T), e4_c8_static_ps, e8_c8_static_ps (with e/3 and 2e/3), pi{0,4,8}_range_lo_ps / _hi_ps (codes 0 and 15
against 8), reach_pi48 and reach_all (1 when pi 4 and pi 8 alone, or with pi 0 moving the other way, can null
the spacing at code 8), spur_c8_predicted_dbc, static_error_ps, the detector's offsets, code0 code4 code8,
spur_dbc, e4_trim_ps, e8_trim_ps, line_residual_ps, `# cpu_s: N`, and `# ngspice` comment lines with each
run's transient time, iterations and time points.
Env: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD. Design studies (each ends with exit 1 and prints
no spur_dbc): SPUR_STOP_AFTER = A or B stops there; SPUR_STUDY_OFFSETS_PS = "s0c0 s0c1 s1c0 s1c1" gives the
detector's offsets in place of C; SPUR_FULL_TOP=1 keeps the whole top; both print the spur as study_spur_dbc.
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
from benches.top import ngspice  # noqa: E402

T = 5e-9                # 200 MHz reference, 600 MHz out
TR = 100e-12            # reference edges (0-100 %) behind 50 ohm
T0 = 1e-9               # first reference rising edge
BAND = 7                # the band the search picks at tt, 200 MHz (loop bench, run D)
V_GUESS = 0.975         # the first probe's vctrl: D - T at 0.95 V ran from -205 to +372 ps, mean +79 ps, on this
                        # bench's samples 1-20 (tt, 2026-12-21; 79 ps is about 25 mV); only the number of
                        # probes depends on it
K_NOM = -3.35e-9        # the first step's delay gain, s/V, for a line long at V_GUESS (vctrl goes up), and
K_SHORT = -3.12e-9      # for a line short at V_GUESS (vctrl goes down): the gain over the first step was 3.21-3.44
                        # ps/mV upwards and 3.09-3.17 downwards (this bench's 30 samples, tt, 2026-12-21, whose
                        # -3.4 ps/mV missed 5 ps on 10 samples, 8 of them short)
START_TOL = 5e-12       # the probes stop when the line is within this of T (period 1, rising edges)
START_STEPS = 3         # Newton steps at most after the first probe
FULL_TOP = os.environ.get('SPUR_FULL_TOP') == '1'   # design study: the whole top (see top_subckt)
DV = 0.02               # vctrl step for the sample's own delay gain
T_TAP0 = 4.0e-9         # tap0's first rising edge (it follows the reference's falling edge; band 7, tt)
N_LEAD = 2              # periods before the first measured one: the line's first edges
N_SET = 2               # the first period with the bias lines settled: 5 ps short in period 1, within 0.5 ps
                        # from period 2 (spur bench A, sample 2, 2026-12-20)
N_DV = N_LEAD + 6       # vctrl steps by DV before this period (after the six codes); D read two periods later
T_DV = T_TAP0 + N_DV * T - 0.2 * T
T_PROBE = T_TAP0 + 2.25 * T  # a probe ends here: tap12's rising edge of period 1 for D up to 1.25 T
CODES_A = [8, 0, 1, 2, 4, 15]
N_PUMP = 4              # step B's measured cycles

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

# The parts of the top that load the taps, the p-nodes or the tbuf outputs only through gates, or hang on the
# forced vctrl, are not simulated in the bench's decks A and E; what they put on the nodes the spacing sees
# stays (top_subckt). The samplers and div4 were already out before this (their input capacitance below).
C_SFLOP_IN = 2e-15      # one sflop input (a 0.84/0.42 um, L 0.15 inverter gate), as spice/tripler.spice puts it
C_DIV4_IN = 2e-15       # div4's reference input, the same inverter
C_TBUF_STAGE3 = 4e-15   # tbuf's third-stage inverters (XM7 XM8 on b, XM9 XM10 on a2: 1.68/0.84 um, L 0.15), twice
                        # the 0.84/0.42 gate of C_SFLOP_IN
C_SPDET_IN = 21.8e-15   # spdet's gates on each phase, spdet_en low as in decks A and E, as the pis' delay sees them:
                        # the value that gives the whole top's pi delay at code 8 at tt nominal (this bench, 2026-12-21:
                        # 14 fF gave 22 ps less, 25.4 fF 10 ps more, linear between); spdet alone draws 67.4 fC a
                        # 1.8 V, 100 ps edge (25.4 fF besides its wire), but its junctions and NAND are not linear
C_SPDET_WIRE = 12e-15
C_CP_IS = 0.2e-12       # the pump's mirror gates on is (XMPS 60/0.5, XMPTP and XMPBN 5/0.5 um): 70 x 0.5 um2 of
                        # gate at about 8.5 fF/um2, two thirds of it in saturation
R_IB = 100e3            # biasgen's outputs ib2..ib4 held from vdd, as benches/spdet_offset.py holds them, once their
                        # consumers (spdet, vwin, refdet) are gone
GATE_LOADS = ('spdet', 'vwin', 'refdet', 'pfd', 'tflop', 'cp', 'loopcap', 'sflop', 'tbuf', 'tbufc')


def join_lines(text):
    lines = []
    for ln in text.splitlines():
        if ln.startswith('+') and lines:
            lines[-1] += ' ' + ln[1:]
        else:
            lines.append(ln)
    return lines


def cell_lines(cell):
    """The device lines of a leaf cell's subckt in $SIGNOFF_NETLIST (continuations joined)."""
    lines = join_lines(open(env('SIGNOFF_NETLIST')).read())
    out, inside = [], False
    for ln in lines:
        tok = ln.split()
        if tok[:2] == ['.subckt', cell]:
            inside = True
        elif inside and tok and tok[0].lower() == '.ends':
            return out
        elif inside and tok and not tok[0].startswith('*'):
            out.append(ln)
    fail(f"$SIGNOFF_NETLIST holds no subckt {cell}")


def replicas():
    """Input replicas of tbuf and tbufc (their input inverter XM1 XM2, the only load a tap sees from a tbuf,
    with what loads its output: the second inverter XM3 XM4 and the pass gate XM5 XM6, and the third stage's
    gates as C_TBUF_STAGE3 on b and a2), and of the pump on is (its diode XMPIS and C_CP_IS); device lines taken
    from the cells' own netlists, so the sizes and junction areas are the cells'."""
    text = []
    for cell in ('tbuf', 'tbufc'):
        dev = [ln for ln in cell_lines(cell) if ln.split()[0].upper() in ('XM1', 'XM2', 'XM3', 'XM4', 'XM5', 'XM6')]
        if len(dev) != 6:
            fail(f"cell {cell}: expected devices XM1..XM6 ({len(dev)} found)")
        text += [f".subckt {cell}_in in vdd vss"] + dev + [f"cb b vss {C_TBUF_STAGE3:g}",
                                                             f"ca2 a2 vss {C_TBUF_STAGE3:g}", f".ends {cell}_in"]
    dev = [ln for ln in cell_lines('cp') if ln.split()[0].upper() == 'XMPIS']
    if len(dev) != 1:
        fail("cell cp: expected its is diode XMPIS")
    text += [".subckt cp_is is vdd vss"] + dev + [f"cg is vss {C_CP_IS:g}", ".ends cp_is"]
    return text


def top_subckt(full=False):
    """spice/tripler.spice as subckt tripler_spur, the parts the spacing sees: the line with every tap's load,
    lctl and biasgen, the pis, xor3 and obuf. Always replaced: the 22 samplers and div4 by their input
    capacitance (clk_div then held low by 100 kohm, so no node floats). Unless full (a design study, which keeps
    everything else): each tbuf by its input replica (replicas()), so the samplers, the toggle flops and the
    wires behind the tbufs go; spdet by its load on p0 p4 p8; the PFD by its input replica dpfd on taps 0 and 12
    (as the other taps carry); the pump by its is diode (replicas()); vwin and the loop capacitor, on the forced
    vctrl, and refdet, on the held clk_div, dropped with the wires to their outputs; biasgen's ib2..ib4 held by
    R_IB."""
    lines = join_lines(open(os.path.join(ROOT, 'spice', 'tripler.spice')).read())
    body, ports, seen = [], None, []
    behind = set()                       # tbuf outputs and the nets of the consumers that go
    if not full:
        behind = {'vw_lo', 'vw_hi', 'ref_lost', 'tog', 'togd'}
        for ln in lines:
            tok = ln.split()
            if tok and tok[0].lower().startswith('x') and tok[-1] in ('tbuf', 'tbufc'):
                behind |= {tok[2], tok[3]}
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith('*'):
            continue
        name, cell = tok[0].lower(), tok[-1]
        if name == '.subckt' and tok[1] == 'tripler':
            ports = tok[2:]
            if not full:
                body += replicas()
            body.append('.subckt tripler_spur ' + ' '.join(ports))
            continue
        if name == '.ends':
            body.append('.ends tripler_spur')
            continue
        if name.startswith('x') and cell in GATE_LOADS:
            seen.append(cell)
        x = tok[0][1:]
        if name.startswith('x') and cell == 'sflop':
            if full:
                body.append(f"c{x}_d {tok[1]} vss {C_SFLOP_IN:g}")
                body.append(f"c{x}_c {tok[2]} vss {C_SFLOP_IN:g}")
        elif name.startswith('x') and cell == 'div4':
            body.append(f"c{x}_ref {tok[1]} vss {C_DIV4_IN:g}")
            body.append(f"r{x}_out {tok[3]} vss 100k")
        elif full or not name.startswith('x') or cell not in GATE_LOADS:
            if not full and name[0] in 'cr' and any(n in behind for n in tok[1:3]):
                continue                 # a wire or load behind a tbuf or on a dropped output
            body.append(ln)
        elif cell in ('tbuf', 'tbufc'):
            body.append(f"{tok[0]} {tok[1]} {tok[4]} {tok[5]} {cell}_in")
        elif cell == 'spdet':
            body += [f"c{x}_{p} {p} vss {C_SPDET_IN + C_SPDET_WIRE:g}" for p in tok[1:4]]
            body.append(f"r{x}_ib {tok[8]} vdd {R_IB:g}")
        elif cell in ('vwin', 'refdet'):
            body.append(f"r{x}_ib {tok[2]} vdd {R_IB:g}")
        elif cell == 'pfd':
            body.append(f"{tok[0]}0 {tok[1]} vdd vss dpfd")
            body.append(f"{tok[0]}12 {tok[2]} vdd vss dpfd")
        elif cell == 'cp':
            body.append(f"{tok[0]} {tok[7]} vdd vss cp_is")
        # tflop (on clkr, clkf behind tap0's tbuf) and loopcap (on the forced vctrl): nothing
    want = {'sflop': 22, 'tbuf': 12, 'tbufc': 1, 'tflop': 2, 'spdet': 1, 'vwin': 1, 'refdet': 1, 'pfd': 1,
            'cp': 1, 'loopcap': 1}
    got = {c: seen.count(c) for c in want}
    if ports is None or got != want:
        fail(f"spice/tripler.spice: expected .subckt tripler with {want} (found {got})")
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
    sub, ports = top_subckt(FULL_TOP)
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
rusage trantime traniter tranpoints
.endc
.end
"""


WR = ' '.join(f"v(xtop.{v})" for v in VECTORS) + ' v(clk_out)'


def run(name, text):
    code, txt, rest, path, log = ngspice(env('SIGNOFF_DIR'), name, text)   # the top's xhigh_po message is no failure
    if code != 0 or re.search(r'^\s*error', rest, re.I | re.M) or 'fatal' in rest.lower():
        fail(f"ngspice failed on {path}; see {log}")
    # where the time goes: ngspice's own count for the run's transients (cumulative over its tran commands)
    tt = re.findall(r'^Transient analysis time = ([0-9.eE+-]+)', txt, re.M)
    it = re.findall(r'^Transient iterations = (\d+)', txt, re.M)
    tp = re.findall(r'^Transient timepoints = (\d+)', txt, re.M)
    if tt:
        print(f"# ngspice {name}: tran {float(tt[-1]):.1f} s, {it[-1] if it else '?'} iterations, "
              f"{tp[-1] if tp else '?'} time points")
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

OPV = 'i(vvdd) v(xtop.vbn) v(xtop.vbp) v(xtop.is) v(xtop.ib1) v(xtop.ib2)'


def op_values(path):
    """The operating point's supply current and bias nodes (OPV), written by wrdata after `op`."""
    w = ms.read_wrdata(path)
    return np.array([float(np.ravel(w[n])[0]) for n in OPV.split()])


def start_control(vdd, t_stop):
    """ngspice control lines of the start, in the ngspice run of the codes (one set-up of the deck, not one a
    probe): up to START_STEPS + 1 probes, each the codes run (to t_stop) stopped at
    T_PROBE (the codes are 8 and vstp 0 until well after it), D from rising edges of period 1 by `meas`, then a Newton
    step of vctrl (K_NOM, or K_SHORT for a short line, then the secant of the last two probes when it is negative;
    steps clipped to 0.15 V)
    until |D - T| < START_TOL. The state lives in `set` variables (vectors belong to each run's plot). Each probe
    writes its taps; the bench measures them again and re-derives every step (check_start)."""
    h = vdd / 2
    c = [f"set vv = {V_GUESS}", "set ok = 0"]
    for i in range(START_STEPS + 1):
        c += [f"if $ok = 0",
              f"alter vctl dc = $vv",
              "delete all",
              f"stop when time > {T_PROBE:.4e}",
              f"tran 2p {t_stop:.4e} 0 {T / 100:.4e}",
              f"wrdata {env('SIGNOFF_DIR')}/probe{i}.dat v(xtop.tap0) v(xtop.tap6) v(xtop.tap12)",
              "let ta = -1", "let tb = -1", "let tc = -1",
              f"meas tran ta when v(xtop.tap0)={h} rise=2",
              f"meas tran tb when v(xtop.tap6)={h} rise=1 from=$&ta",
              f"meas tran tc when v(xtop.tap12)={h} rise=1 from=$&tb",
              "let dd = tc - ta",
              "let vc = $vv",
              f'echo "probe{i} = $vv $&dd"',
              "if tc < 0",
              "set ok = 2",
              "else",
              f"if abs(dd - {T:.6e}) < {START_TOL:.3e}",
              "set ok = 1",
              "else",
              f"let k = {K_NOM:.6e}"]
        if i == 0:
            c += [f"if dd < {T:.6e}", f"let k = {K_SHORT:.6e}", "end"]
        if i > 0:
            c += ["let ks = (dd - $dp) / (vc - $vp)",
                  "if ks < 0", "let k = ks", "end"]
        c += [f"let st = ({T:.6e} - dd) / k",
              "if st > 0.15", "let st = 0.15", "end",
              "if st < -0.15", "let st = -0.15", "end",
              "let vn = vc + st",
              "set vp = $vv", "set dp = $&dd", "set vv = $&vn",
              "end", "end", "end"]
    c += ['echo "start_ok = $ok"', 'echo "start_v = $vv"']
    return '\n'.join(c)


def check_start(vdd, log):
    """The start's probes from the log (vctrl, ngspice's D) and their waveforms: D measured again from rising
    edges (measure/spur.line_delay_rising) and each next vctrl re-derived (measure/spur.next_vctrl). Returns the
    history [(vctrl, D)] and the start vctrl; stops the bench when the start did not converge or the two
    disagree (0.1 ps in D: ngspice prints D to five digits, 0.05 ps; 0.1 mV in vctrl)."""
    d = env('SIGNOFF_DIR')
    pr = re.findall(r'^probe(\d+) = ([-+0-9.eE]+) ([-+0-9.eE]+)', log, re.M)
    ok = re.search(r'^start_ok = (\d)', log, re.M)
    sv = re.search(r'^start_v = ([-+0-9.eE]+)', log, re.M)
    if not pr or not ok or not sv:
        fail(f"deck A: the start printed no probes (see {d}/codes.log)")
    hist = []
    for i, (n, v, dd) in enumerate(pr):
        w = ms.read_wrdata(os.path.join(d, f'probe{n}.dat'))
        t = w['time']
        r = [ms.edges(t, w[f'v(xtop.{x})'], vdd / 2, name=x)[0] for x in ('tap0', 'tap6', 'tap12')]
        dm = msp.line_delay_rising(*r, t_tap(0, 1), T, name=f'probe {n} at vctrl {float(v):.4f} V')
        if abs(dm - float(dd)) > 0.1e-12:
            fail(f"probe {n}: ngspice's D {float(dd) * 1e12:.3f} ps - T and the bench's {dm * 1e12:.3f} ps disagree")
        if hist:
            vn = msp.next_vctrl(hist, T, K_NOM, k_short=K_SHORT)
            if abs(vn - float(v)) > 1e-4:
                fail(f"probe {n}: ngspice stepped vctrl to {float(v):.5f} V, the bench's step gives {vn:.5f} V")
        hist.append((float(v), dm))
    if ok.group(1) == '2':
        fail("a probe of the start found no tap12 rising edge (see the probes' waveforms)")
    if ok.group(1) != '1':
        fail("the line's start did not converge in {} steps: ".format(START_STEPS) +
             ', '.join(f"vctrl {v:.4f} V: D - T {(x - T) * 1e12:+.1f} ps" for v, x in hist))
    return hist, float(sv.group(1))


def step_a(vdd):
    """One ngspice run: the operating point at V_GUESS and code 8 (the sample's fingerprint for E), the start
    (start_control), and the run of its last probe resumed at its vctrl v_a: the codes CODES_A (one period each,
    after N_LEAD periods at the first), then vctrl + DV. The start's converged probe is the codes run's own first
    T_PROBE, so no period is simulated twice."""
    d = env('SIGNOFF_DIR')
    src = {(k, b): code_pwl(k, CODES_A, vdd, b) for k in (0, 4, 8) for b in range(4)}
    t_stop = t_tap(0, N_DV + 2) + 1.6 * T              # D read two periods after the vctrl step, falling edges too
    wr = os.path.join(d, 'codes.dat')
    ctl = f"""op
wrdata {d}/op_a.dat {OPV}
{start_control(vdd, t_stop)}
if $ok = 1
delete all
resume
wrdata {wr} {WR}
end"""
    log = run('codes', deck('spur bench A: start, spacing against code', vdd, f"{V_GUESS}", src, ctl))
    hist, v_a = check_start(vdd, log)
    if abs(v_a - hist[-1][0]) > 1e-6:
        fail(f"deck A: the codes ran at {v_a} V, the last probe at {hist[-1][0]} V")
    w = ms.read_wrdata(wr)
    per = [period_measure(w, vdd, N_LEAD + j) for j in range(len(CODES_A))]
    return hist, v_a, per, period_measure(w, vdd, N_DV + 2), op_values(os.path.join(d, 'op_a.dat'))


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
    # 2 cycles to settle after the release at 6 ns, N_PUMP measured (vctrl sampled mid-cycle); 4 settled and 6
    # measured gave e 11.750 ps, 2 and 4 11.785 ps, 4 and 4 11.769 ps (this deck, tt nominal, 2026-12-21; a 20 ps
    # time step limit moved it 0.46 ps)
    ta, tb = 1e-9 + 3 * T + T / 2, 1e-9 + (3 + N_PUMP) * T + T / 2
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
    dr1 = (m['vb1'] - m['va1']) / N_PUMP
    dr2 = (m['vb2'] - m['va2']) / N_PUMP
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


def step_e(vdd, codes, v_1, op_a):
    """One ngspice run: the operating point at V_GUESS and code 8, compared with A's (the same mismatch sample), then
    the run at the controller's codes and v_1 (D = T + e by A's delay gain): spur at f_out/3 of clk_out over
    three periods, the spacing of p0 p4 p8 against T, and the line's residual."""
    d = env('SIGNOFF_DIR')
    src = {(k, b): f"{vdd * (8 >> b & 1)}" for k in (0, 4, 8) for b in range(4)}
    alters = '\n'.join(f"alter vc{k}_{b} dc = {vdd * ((c >> b) & 1)}"
                       for k, c in zip((0, 4, 8), codes) for b in range(4))
    t_spur = t_tap(0, N_SET) - 0.2 * T + 4 * T
    ctl = f"""op
wrdata {d}/op_e.dat {OPV}
alter vctl dc = {v_1:.6f}
{alters}
tran 2p {t_spur:.4e} 0 {T / 100:.4e}
wrdata {d}/trimmed.dat {WR}"""
    run('trimmed', deck('spur bench E: the codes the controller chose', vdd, f"{V_GUESS}", src, ctl))
    op_e = op_values(os.path.join(d, 'op_e.dat'))
    same = float(np.max(np.abs(op_e - op_a) / np.maximum(np.abs(op_a), 1e-9)))
    out('resample_op_rel_diff', same, '%.2e')
    if same > 1e-6:
        fail(f"deck E's operating point differs from deck A's by {same:.2e} (relative): not the same mismatch sample")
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
    return spur, spur_e, res, last['D']


def main():
    vdd = float(env('SIGNOFF_VDD'))
    d = env('SIGNOFF_DIR')
    os.makedirs(d, exist_ok=True)
    stop = os.environ.get('SPUR_STOP_AFTER', '')

    # ---- A
    hist, v_a, per, s_dv, op_a = step_a(vdd)
    out('start_probes', len(hist), '%d')
    out('line_delay_error_ps_at_guess', (hist[0][1] - T) * 1e12)
    out('line_delay_error_ps_at_start', (hist[-1][1] - T) * 1e12)
    out('vctrl_start_v', v_a, '%.4f')
    s8 = per[0]
    # the line's delay at v_a: the mean over the code periods after the first (all three pis at 0, 1, 2, 4, 15),
    # since period 2 is still 0.7-1.1 ps short of the settled line (samples 1, 2, 6, 8 of this bench, tt,
    # 2026-12-21), which left E's line 0.6-2.0 ps long; the delay gain from the code-15 period before the step
    d_set = float(np.mean([s['D'] for s in per[1:]]))
    slope = (s_dv['D'] - per[-1]['D']) / DV              # dD/dvctrl, s/V (negative)
    if not slope < 0:
        fail(f"delay gain not negative ({slope * 1e12:.1f} ps/V)")
    v_lock = v_a + (T - d_set) / slope
    out('line_delay_error_ps', (d_set - T) * 1e12)
    out('line_settle_ps', (d_set - s8['D']) * 1e12)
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
    v_1 = v_a + (T + e_s - d_set) / slope
    spur, spur_e, res, D = step_e(vdd, codes, v_1, op_a)
    out('vctrl_trim_v', v_1, '%.4f')
    out('line_residual_ps', (D - T - e_s) * 1e12)
    e4 = 0.5 * (res['r'][0] + res['f'][0])
    e8 = 0.5 * (res['r'][1] + res['f'][1])
    out('e4_trim_ps', e4 * 1e12)
    out('e8_trim_ps', e8 * 1e12)
    out('spur_edges_dbc', spur_e, '%.2f')
    if study or FULL_TOP:
        out('study_spur_dbc', spur, '%.2f')
        fail("a design study (SPUR_STUDY_OFFSETS_PS or SPUR_FULL_TOP): no spur_dbc")
    out('spur_dbc', spur, '%.2f')
    print(f"# cpu_s: {cpu_s():.0f}")


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        fail(f"a measurement failed: {e}")

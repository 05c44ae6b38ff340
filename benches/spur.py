#!/usr/bin/env python3
"""Bench `spur` (rows spur, spur_stretch, start_time_dies): one mismatch sample a run at tt, at the reference of
argv[1] or $SPUR_REF_MHZ in MHz (200 by default, 600 MHz out; bench spur750 runs 250). Every deck includes
$SIGNOFF_HEADER (the sample's mismatch) and $SIGNOFF_NETLIST; a step that cannot run stops the bench with exit 1.
 A  the spacing top (top_subckt: the line with every tap's load, lctl, biasgen, the three pis, xor3, obuf into
    150 fF), one ngspice run: the band the controller's search picks on this line (12 D(V_hi) < 6T/7 from band 7
    down, then the long-end trial D(V_lo) > T), vctrl probes until D is within 30 ps of T, then each pi at codes
    8 0 1 2 4 15: the taps' spacing, the pis' delay against code, the line's delay gain.
 B  the sample's pump (pfd, cp, lctl, loopcap; one instance, run with tap12 20 ps early and 20 ps late in one
    ngspice process, so both runs hold the die's draws) at A's lock point: the static error e.
 C  the sample's detector in the model bench's decks spdet_avg and spdet_cmp (reltol 1e-4): the averagers' gain,
    poles and levels per chop state, the comparator's threshold per decision and chop state.
 D  the controller's RTL in Icarus (benches/spur_tb.sv) from reset release to lock at 160, 200 and 250 MHz at
    its register reset values, its comparator answered by the averagers' response over the waits the RTL waits.
 E  the spacing top at the codes the controller picks at this run's reference, vctrl at D = T + e: the spur at
    f_out/3 of clk_out.
At the two references other than its own, D takes the sample's figures as derived: the taps' errors times T_f / T
(a stage's mismatch is a share of its delay, T/12 at lock), the pis' delays, e and the detector's drivers' skew in
ps as measured, the detector's levels, thresholds and poles as measured, its gain (2 vdd lvl / T per ps) times
T / T_f; the search's band at those references is not simulated: the sample's band shifted as the tt line's
(BAND_TT; the controller's waits come from the band). Checked on one sample each against its own decks there (tt, 2026-12-21):
at 160 MHz (sample 2, band 7 for 6) the spacing at code 8 came out 2.9 / 4.9 ps (e4 / e8) off the derived, the
static error 2.1 ps, the detector's offsets up to 1.5 ps; at 250 MHz (sample 1, band 3) 2.4 / 2.6 ps, 0.2 ps
and 0.4 ps; the codes differed by one or two steps, the pi 0 moves and the start times not. Prints band,
start_us_{160,200,250}, start_worst_us, spur_dbc and each step's figures (ps, mV, dBc, us), `# cpu_s step X` and
`# cpu_s`. Design studies: SPUR_STOP_AFTER = A or B stops
there (exit 1); SPUR_FULL_TOP=1 keeps the whole top and prints study_spur_dbc in place of spur_dbc;
SPUR_STATIC_GROUPS=1 runs step B again with the mismatch of one device group at a time (STATIC_GROUPS) and prints
static_error_nominal_ps and each group's part, static_error_part_GROUP_ps.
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

REF_MHZ = float(sys.argv[1] if len(sys.argv) > 1 else os.environ.get('SPUR_REF_MHZ', '200'))
T = 1e-6 / REF_MHZ      # the reference period of the run (200 MHz: the spur row's 600 MHz out)
FREFS_MHZ = (160.0, 200.0, 250.0)   # the controller's start at these references (step D)
# the band the search keeps at each of them on the tt line (12 D(V_hi) < 6T/7, D(V_hi) < T/14: bands bench, tt,
# D(V_hi) 340.0 / 361.6 ps in bands 5 / 6 against 357.1 at 200 MHz, 275.2 / 296.5 in bands 2 / 3 against 285.7 at
# 250, 383.8 in band 7 against 446.4 at 160; design run of 1264f5c, the PFD's input inverters at 1/2, 2026-12-22):
# at another reference the sample's band is its own one shifted by the same steps, since the controller's waits come
# from the band (DWAIT.AUTO)
BAND_TT = {160.0: 7, 200.0: 5, 250.0: 2}
TR = 100e-12            # reference edges (0-100 %) behind 50 ohm
T0 = 1e-9               # first reference rising edge
VLO_F, VHI_F = 0.19, 0.739   # the pump's clamps hlo and hold, fractions of vdd (as benches/model.py takes them)
SEARCH_FRAC = 6.0 / 7.0      # the search keeps a band when 12 D(V_hi) < 6T/7 (rtl/tripler_ctrl.sv, BAND)
BAND_OP = 7             # the band of every deck's operating point (the sample's fingerprint, the same in A and E)
V_GUESS = 0.975         # vctrl of that operating point
K_NOM = -3.35e-9        # the first Newton step's delay gain, s/V, for a line long at the first probe, and
K_SHORT = -3.12e-9      # for a short one (vctrl goes down): 3.21-3.44 and 3.09-3.17 ps/mV on 30 samples at
                        # 200 MHz, band 7 (tt, 2026-12-21); later steps take the secant
G_INV = 1.15e8          # the first probe: 1/D linear in vctrl from V_hi with this slope, 1/(s V): (1/T - 1/D(V_hi)) /
                        # (v_lock - V_hi) was 1.13e8 and 1.18e8 on samples 1, 2 at 200 MHz, band 6 (tt, 2026-12-21)
START_TOL = 30e-12      # the probes stop when the line is within this of T (period 1, rising edges): 0.6 % of T, at
                        # which the taps' spacing (a share of D) and the pis' delays move by under 0.1 ps; E's vctrl
                        # steps from there by the measured delay gain
START_STEPS = 3         # Newton steps at most after the first probe
FULL_TOP = os.environ.get('SPUR_FULL_TOP') == '1'   # design study: the whole top (see top_subckt)
DV = 0.02               # vctrl step for the sample's own delay gain
T_TAP0 = T0 + T / 2 + T / 12 + 0.083e-9   # tap0's first rising edge at lock: the reference's falling edge, ibuf and
                        # one stage (4.0 ns at 200 MHz, band 7, tt)
N_LEAD = 2              # periods before the first measured one: the line's first edges
N_SET = 2               # the first period with the bias lines settled: 5 ps short in period 1, within 0.5 ps
                        # from period 2 (spur bench A, sample 2, 2026-12-20)
CODES_A = [8, 0, 1, 2, 4, 15]
N_DV = N_LEAD + len(CODES_A)   # vctrl steps by DV before this period (after the codes); D read two periods later
T_DV = T_TAP0 + N_DV * T - 0.2 * T
T_PROBE = T_TAP0 + 2.25 * T    # a probe ends here: tap12's rising edge of period 1 for D up to 1.25 T
T_TRIAL = T_TAP0 + 1.2 * T    # a band trial reads D on period 0 (tap12's edge inside the run for D up to 1.15 T); at
                               # V_hi within TRIAL_MARGIN of 6T/7 it goes on to period 1, as a probe reads D
T_TRIAL_1 = T_TAP0 + 2.2 * T
TRIAL_MARGIN = 25e-12   # period 0 reads the line 12 ps shorter than period 1 (band 7 at V_hi, sample 1, 2026-12-21)
N_PUMP = 4              # step B's measured cycles
STEP_CPU = {}           # CPU seconds of each step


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
GATE_LOADS = ('spdet', 'vwin', 'refdet', 'pfd', 'tflop', 'gapdet', 'cp', 'loopcap', 'sflop', 'tbuf', 'tbufc')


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
        behind = {'vw_lo', 'vw_hi', 'ref_lost', 'tog', 'gs'}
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
        # tflop and gapdet (on clkr, clkf, dt12, behind the tbufs) and loopcap (on the forced vctrl): nothing
    want = {'sflop': 22, 'tbuf': 12, 'tbufc': 1, 'tflop': 1, 'gapdet': 1, 'spdet': 1, 'vwin': 1, 'refdet': 1, 'pfd': 1,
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
    bits = [vdd * ((BAND_OP >> k) & 1) for k in (2, 1, 0)]
    conn = {'ref': 'ref', 'clk_out': 'clk_out', 'vctrl': 'vctrl', 'b2': 'b2', 'b1': 'b1', 'b0': 'b0',
            'hold': 'hold', 'hlo': 'hlo', 'en': 'en', 'arm': 'vdd', 'rst_n': 'rst_n', 'bias_en': 'bias_en',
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
* vctrl forced (the pump idle: hold, hlo, en low), band {BAND_OP} (altered after the operating point), bias on,
* controller reset released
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
* noopiter: each operating point goes to gmin stepping at once; the direct Newton (100 iterations) had failed on
* 131 of the 157 points of deck A and 51 of the 60 of deck E over 30 samples at tt, and gmin stepping starts from
* zero either way, so those points are the same to ten digits (2026-12-21)
.options method=trap klu noopiter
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
    # a band trial's or probe's edge past its run: its `meas` fails and leaves -1, which the search and the start
    # judge (the bench measures every trial and probe again from its waveforms)
    rest = re.sub(r'^Error: measure\s+t[abc]\s+when\(WHEN\) : out of interval\s*$', '', rest, flags=re.M)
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


def bits_alter(vdd, band):
    return [f"alter vb{k} dc = {vdd * ((band >> k) & 1)}" for k in (2, 1, 0)]


def trial_lines(vdd, kind, band, v):
    """One band trial: band and vctrl v, the run to T_TRIAL, D from rising edges of period 0 (tap0, then tap6,
    then tap12; -1 - tap0's time when tap12's edge is not inside the run); at V_hi within TRIAL_MARGIN of 6T/7 the
    run goes on to T_TRIAL_1 and reads period 1. Echoed as `trial_KIND_BAND = D period`."""
    h = vdd / 2

    def meas(n):
        return ["let ta = -1", "let tb = -1", "let tc = -1",
                f"meas tran ta when v(xtop.tap0)={h} rise={n}",
                f"meas tran tb when v(xtop.tap6)={h} rise=1 from=$&ta",
                f"meas tran tc when v(xtop.tap12)={h} rise=1 from=$&tb",
                "let dd = tc - ta"]
    c = bits_alter(vdd, band) + [f"alter vctl dc = {v:.4f}", "delete all", f"stop when time > {T_TRIAL:.4e}",
                                  f"tran 2p {T_TRIAL_1:.4e} 0 {T / 100:.4e}"] + meas(1) + ["let pp = 0"]
    if kind == 'hi':
        c += ["if tc > 0", f"if abs(dd - {SEARCH_FRAC * T:.6e}) < {TRIAL_MARGIN:.3e}", "delete all", "resume"] + \
             meas(2) + ["let pp = 1", "end", "end"]
    return c + [f"wrdata {env('SIGNOFF_DIR')}/trial_{kind}{band}.dat v(xtop.tap0) v(xtop.tap6) v(xtop.tap12)",
                f'echo "trial_{kind}{band} = $&dd $&pp"']


def search_control(vdd):
    """ngspice control lines of the band search on this line, as the controller runs it: from band 7 down, the
    first band with D(V_hi) < 6T/7 (none: band 0); then the long-end trial, D(V_lo) > T (tap12's edge past the
    run counts as long), at that band and, while it fails, the next slower one (band 7 failing: no band). Sets
    $bk (the band) and $lk (1: the long end passed), and $gv, the first probe's vctrl: from V_hi by G_INV, or 1/D
    linear in vctrl through the band's two trials when D(V_lo) is inside its run; within V_lo..V_hi."""
    vhi, vlo = VHI_F * vdd, VLO_F * vdd
    c = ["set bk = -1"]
    for b in range(7, -1, -1):
        c += ["if $bk < 0"] + trial_lines(vdd, 'hi', b, vhi) + [
              "set dhi" + str(b) + " = $&dd",
              "if tc > 0", f"if dd < {SEARCH_FRAC * T:.6e}", f"set bk = {b}", "end", "end", "end"]
    c += ["if $bk < 0", "set bk = 0", "end", "set lk = 0"]
    for b in range(8):
        c += ["if $lk = 0", f"if $bk = {b}"] + trial_lines(vdd, 'lo', b, vlo) + [
              "set dlo" + str(b) + " = $&dd",
              "if tc < 0", "set lk = 1", "else", f"if dd > {T:.6e}", "set lk = 1", "else",
              f"set bk = {b + 1}" if b < 7 else "set lk = 2", "end", "end", "end", "end"]
    c += [f"let gv = {V_GUESS}"]
    for b in range(8):
        c += ["if $lk = 1", f"if $bk = {b}", f"if $dhi{b} > 0",
              f"let gv = {vhi:.6f} + (1 / {T:.6e} - 1 / $dhi{b}) / {G_INV:.6e}",
              f"if $dlo{b} > 0",
              f"let gv = {vhi:.6f} + (1 / {T:.6e} - 1 / $dhi{b}) * ({vlo - vhi:.6f}) / (1 / $dlo{b} - 1 / $dhi{b})",
              "end", "end", "end", "end"]
    c += [f"if gv > {vhi - 0.01:.4f}", f"let gv = {vhi - 0.01:.4f}", "end",
          f"if gv < {vlo + 0.01:.4f}", f"let gv = {vlo + 0.01:.4f}", "end",
          'echo "search_band = $bk"', 'echo "search_long = $lk"', 'echo "search_guess = $&gv"',
          "set vv = $&gv"]
    for b in range(8):
        c += [f"if $bk = {b}"] + bits_alter(vdd, b) + ["end"]
    return c


def check_search(vdd, log):
    """The band search from the log and the trials' waveforms: each trial's D measured again
    (measure/spur.line_delay_rising, period 0), the band and the first probe's vctrl derived again
    (measure/spur.search_band, guess_vctrl); stops the bench when the search found no band whose long end
    reaches T, or the two disagree (0.1 ps, 0.1 mV)."""
    d = env('SIGNOFF_DIR')
    vhi, vlo = VHI_F * vdd, VLO_F * vdd
    got = {}
    for kind in ('hi', 'lo'):
        got[kind] = {}
        for b, dd, pp in re.findall(rf'^trial_{kind}(\d) = ([-+0-9.eE]+) ([01])', log, re.M):
            w = ms.read_wrdata(os.path.join(d, f'trial_{kind}{b}.dat'))
            t = w['time']
            r = [ms.edges(t, w['v(xtop.tap0)'], vdd / 2, name='tap0')[0]]
            try:
                r += [ms.edges(t, w[f'v(xtop.{x})'], vdd / 2, name=x)[0] for x in ('tap6', 'tap12')]
                dm = msp.line_delay_rising(*r, T_TAP0 + int(pp) * T, T, name=f'band {b} trial at {kind}')
            except ms.MeasureError as e:
                if not re.search(r'tap12|tap6', str(e)):
                    raise
                dm = None                     # the edge is past the run: D > T_TRIAL - tap0's edge
            if (dm is None) != (float(dd) < 0) or (dm is not None and abs(dm - float(dd)) > 0.1e-12):
                fail(f"band {b} trial at V_{kind}: ngspice's D {float(dd) * 1e12:.2f} ps and the bench's "
                     f"{'none' if dm is None else f'{dm * 1e12:.2f} ps'} disagree")
            got[kind][int(b)] = dm
    bk = re.search(r'^search_band = (\d)', log, re.M)
    lk = re.search(r'^search_long = (\d)', log, re.M)
    gv = re.search(r'^search_guess = ([-+0-9.eE]+)', log, re.M)
    if not (bk and lk and gv):
        fail("deck A: the band search printed no result (see codes.log)")
    band, dhi, dlo = msp.search_band(got['hi'], got['lo'], T, SEARCH_FRAC)
    if band is None:
        fail("no band's long end reaches T (band search on this line: " +
             ', '.join(f"band {b} D(V_lo) {'past the run' if x is None else f'{x * 1e12:.1f} ps'}"
                       for b, x in sorted(got['lo'].items())) + ")")
    if band != int(bk.group(1)) or lk.group(1) != '1':
        fail(f"the band search: ngspice picked band {bk.group(1)} (long end {lk.group(1)}), the bench {band}")
    g = msp.guess_vctrl(vhi, dhi, vlo, dlo, T, G_INV, V_GUESS)
    g = min(max(g, vlo + 0.01), vhi - 0.01)
    if abs(g - float(gv.group(1))) > 1e-4:
        fail(f"the first probe: ngspice's vctrl {float(gv.group(1)):.5f} V, the bench's {g:.5f} V")
    return band, got, g


def start_control(vdd, t_full, t_short):
    """ngspice control lines of the start, in the ngspice run of the codes (one set-up of the deck, not one a
    probe): up to START_STEPS + 1 probes, each the codes run (to t_full for the first, with the vctrl step for
    the delay gain; to t_short for a later one, whose gain is the secant of the last two probes) stopped at
    T_PROBE (the codes are 8 and vstp 0 until well after it), D from rising edges of period 1 by `meas`, then a Newton
    step of vctrl (K_NOM, or K_SHORT for a short line, then the secant of the last two probes when it is negative;
    steps clipped to 0.15 V)
    until |D - T| < START_TOL. The state lives in `set` variables (vectors belong to each run's plot). Each probe
    writes its taps; the bench measures them again and re-derives every step (check_start)."""
    h = vdd / 2
    c = search_control(vdd) + ["set ok = 0"]
    for i in range(START_STEPS + 1):
        c += [f"if $ok = 0",
              f"alter vctl dc = $vv",
              "delete all",
              f"stop when time > {T_PROBE:.4e}",
              f"tran 2p {t_full if i == 0 else t_short:.4e} 0 {T / 100:.4e}",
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


def check_start(vdd, log, guess):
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
        if not hist and abs(guess - float(v)) > 1e-4:
            fail(f"probe {n}: ngspice's first vctrl {float(v):.5f} V, the band search's guess {guess:.5f} V")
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
    """One ngspice run: the operating point at V_GUESS, band BAND_OP and code 8 (the sample's fingerprint for E),
    the band search (search_control), the start (start_control), and the run of its last probe resumed at its
    vctrl v_a: the codes CODES_A (one period each, after N_LEAD periods at the first), then vctrl + DV. The
    start's converged probe is the codes run's own first T_PROBE, so no period is simulated twice."""
    d = env('SIGNOFF_DIR')
    src = {(k, b): code_pwl(k, CODES_A, vdd, b) for k in (0, 4, 8) for b in range(4)}
    t_full = t_tap(0, N_DV + 2) + 1.1 * T              # D read two periods after the vctrl step (rising edges)
    t_short = t_tap(0, N_DV - 1) + 1.6 * T             # the last code's period, falling edges too
    wr = os.path.join(d, 'codes.dat')
    ctl = f"""op
wrdata {d}/op_a.dat {OPV}
{start_control(vdd, t_full, t_short)}
if $ok = 1
delete all
resume
wrdata {wr} {WR}
end"""
    log = run('codes', deck('spur bench A: band search, start, spacing against code', vdd, f"{V_GUESS}", src, ctl))
    band, trials, guess = check_search(vdd, log)
    hist, v_a = check_start(vdd, log, guess)
    if abs(v_a - hist[-1][0]) > 1e-6:
        fail(f"deck A: the codes ran at {v_a} V, the last probe at {hist[-1][0]} V")
    w = ms.read_wrdata(wr)
    per = [period_measure(w, vdd, N_LEAD + j) for j in range(len(CODES_A))]
    s_dv = None
    if len(hist) == 1:                                 # the line's delay after the vctrl step, rising edges only
        r = [ms.edges(w['time'], w[f'v(xtop.{x})'], vdd / 2, name=x)[0] for x in ('tap0', 'tap6', 'tap12')]
        s_dv = {'D': msp.line_delay_rising(*r, t_tap(0, N_DV + 2), T, name='the line after the vctrl step')}
    return band, trials, hist, v_a, per, s_dv, op_values(os.path.join(d, 'op_a.dat'))


PUMP_SKEW = 20e-12      # tap12 this much early, then late, against T in step B's two runs
# Step B's static error over 30 samples at tt, 200 MHz (design run of 0f6e911, 2026-12-22, SPUR_STOP_AFTER=B):
# static_error_signed_ps mean 14.76, sigma 12.91, worst 43.14 (sample 17), least -19.47 (sample 8); with no
# mismatch 12.04 +- 0.35 ps over the samples' lock points. Its parts by device group (pump decks of the same 30
# samples with one group's mismatch left on, the mechanism of STATIC_GROUPS): the PFD without its four slow
# switch drivers sigma 8.81 ps (47 % of the variance), the slow drivers MPO2u MPO3u MNO2d MNO3d 6.21 ps (23 %),
# the rest (pump switches, replica amplifier, mirrors, lctl, clamps) 5.95 ps; on samples 1-5 the switches
# 2.9 and the amplifier 2.2 ps, mirrors, lctl, biasgen, clamps and loop capacitor under 0.2 ps. In sample 17 the
# PFD's input inverters (the tap load, matched by dpfd) give +10.4 ps, its clock buffers +1.6, its flops +5.1.


# Design study SPUR_STATIC_GROUPS=1: step B again with the kit's mismatch left on one device group at a time. The kit
# uses a device's `mult` only in its mismatch terms (the draw over sqrt(l w mult)), so the deck's copies of the cells
# (named CELL_mm) carry mult x 1e12 on every device outside the group: the group keeps its draws, the rest are
# nominal, and every draw stays in its place (all groups on gives the bench's figure to the last digit, sample 1,
# 39.112 ps; the parts add to the whole within 0.4 ps: sample 1 nominal 11.333, slow drivers +12.483, flops +3.255,
# input inverters and clock buffers +3.371, pump switches +2.829, amplifier +2.220; step B then costs about 150
# CPU-s a sample; design run of 0f6e911, tt, 2026-12-22). Groups: PFD parts (name patterns in pfd), the pump's
# switches, mirrors and replica amplifier, lctl with biasgen, and the rest (the pump's clamps, the loop capacitor).
STATIC_GROUPS = (
    ('pfd_in', 'pfd', r'M[PN]I(0|12)|M[PN]C[UDEX]'),              # input inverters, clock buffers
    ('pfd_flop', 'pfd', r'M[PN]\d[ud]|M[PN]Q[ud]|M[PN]\de1|M[PN][QK]e1|M[PN]EN'),   # flops u, d, the enable flop
    ('pfd_reset', 'pfd', r'M[PN][AB](UD|RU|RD)'),                  # the AND and the reset gates
    ('pfd_drvw', 'pfd', r'MPO2u|MPO3u|MNO2d|MNO3d'),                # the switch drivers' slow halves
    ('pfd_out', 'pfd', r'M[PN]O\d[ud]|M[NP]TO[ud]'),               # the rest of the output chains
    ('pfd_arm', 'pfd', r'M[PN]W.*|M[PN][UD]a\d|M[PN][UD]c'),       # the arming: t_w chains, arming stacks, quc/qdc
    ('cp_sw', 'cp', r'M(PUP|PUD|NDN|NDD)'),                        # the pump's switches
    ('cp_mir', 'cp', r'M(PIS|PS|NS)'),                             # the is diode, the UP and DN sources
    ('cp_amp', 'cp', r'M(PTP|PBN|NBN|NTN|N1|N2|PA1|PA2|PO1|PO2|NB1|NO1|P5|P6|NC1|NC2|NO2|NO3|PD1|PO3)|CR|CC'),
    ('lctl', 'lctl', r'.*'), ('lctl', 'biasgen', r'.*'),
    ('rest', 'cp', r'.*'), ('rest', 'loopcap', r'.*'))
STATIC_CELLS = ('pfd', 'cp', 'lctl', 'biasgen', 'loopcap')


def static_group_cells():
    """The deck's copies of the pump's cells, CELL_mm, each device's mult times {mm_GROUP} (STATIC_GROUPS, the first
    pattern that matches the device's name in its cell)."""
    text = []
    for cell in STATIC_CELLS:
        lines = join_lines(open(env('SIGNOFF_NETLIST')).read())
        head = [ln for ln in lines if ln.split()[:2] == ['.subckt', cell]]
        text.append(head[0].replace(f'.subckt {cell} ', f'.subckt {cell}_mm ', 1))
        for ln in cell_lines(cell):
            tok = ln.split()
            g = next((g for g, c, rx in STATIC_GROUPS if c == cell and re.fullmatch(rx, tok[0][1:])), None)
            if g is None or 'sky130_fd_pr__' not in ln:
                fail(f"static groups: device {tok[0]} of {cell} in no group")
            m = re.search(r' mult=(\S+)', ln)
            ln = ln.replace(m.group(0), f" mult={{{m.group(1)}*mm_{g}}}", 1) if m else ln + f" mult={{mm_{g}}}"
            text.append(ln)
        text.append(f'.ends {cell}_mm')
    return '\n'.join(text)


def step_b(vdd, v_lock, group=None):
    """The sample's pump deck: one PFD+pump instance (one die's pfd, cp, lctl, loopcap) at v_lock, run twice in one
    ngspice process with tap12 20 ps early, then (alterparam, reset) 20 ps late, so both runs keep the sample's
    mismatch draws; the static error is where the drift a cycle crosses zero on the line through the two. With
    group (the study SPUR_STATIC_GROUPS): the cells' copies with the mismatch of that group alone ('none': of none)."""
    sfx, groups = '', ''
    if group is not None:
        sfx = '_mm'
        names = sorted({g for g, c, rx in STATIC_GROUPS})
        groups = static_group_cells() + '\n' + '\n'.join(
            f".param mm_{g}={1 if g == group else 1e12}" for g in names) + '\n'
    txt = f"""* spur bench B: static error of the sample's pump at vctrl = {v_lock:.4f} V, tap12 at T - 20 ps, then T + 20 ps
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
{groups}.param skew={-PUMP_SKEW:.0e}
vdd vdd 0 {vdd}
* tap0 and tap12 (T + skew after tap0) through 50 ohm with 100 ps edges
vt0s t0s 0 pulse(0 {vdd} 1n {TR:.3e} {TR:.3e} {T / 2 - TR:.4e} {T:.4e})
rt0 t0s tap0 50
vt1s t1s 0 pulse(0 {vdd} {{{1e-9 + T:.5e} + skew}} {TR:.3e} {TR:.3e} {T / 2 - TR:.4e} {T:.4e})
rt1 t1s t12 50
* en rises at 3.5 ns: the PFD is released by the tap0 edge at 6 ns
ven en 0 pwl(0 0 3.4n 0 3.5n {vdd})
* the loop capacitor sits at its point through a switch until 3 ns (the operating point), then the pump has it
vswc swc 0 pwl(0 1 2.9n 1 3n 0)
.model swpre sw vt=0.5 vh=0.1 ron=10 roff=1e14
* biasgen's ib1 feeds lctl as in the top; the others held from vdd
xbias vdd ib1 ib2 ib3 ib4 vdd 0 biasgen{sfx}
rib2 ib2 vdd 1e9
rib3 ib3 vdd 1e9
rib4 ib4 vdd 1e9
xpfd tap0 t12 en vdd up upb dn dnb vdd 0 pfd{sfx}
xcp up upb dn dnb 0 0 is vc vdd 0 cp{sfx}
xcap vc 0 loopcap{sfx}
xlctl vc ib1 vbn vbp is vdd 0 lctl{sfx}
vp vp 0 {v_lock:.4f}
sp vp vc swc 0 swpre
"""
    # 2 cycles to settle after the release at 6 ns, N_PUMP measured (vctrl sampled mid-cycle); 4 settled and 6
    # measured gave e 11.750 ps, 2 and 4 11.785 ps, 4 and 4 11.769 ps (the deck of two instances, tt nominal,
    # 2026-12-21; a 20 ps time step limit moved it 0.46 ps). Each run ends 0.1 ns after the last sample. The
    # parameter's reset re-reads the deck: the same draws as a deck of its own at that skew (sample 7 at tt, the
    # drift to 7 digits, 2026-12-22); vbn and is at 2 ns, before any edge, check it in every run.
    ta, tb = 1e-9 + 3 * T + T / 2, 1e-9 + (3 + N_PUMP) * T + T / 2
    runs = ''
    for j, skew in ((1, -PUMP_SKEW), (2, PUMP_SKEW)):
        if j > 1:
            runs += f"alterparam skew={skew:.0e}\nreset\n"
        runs += f"""run
meas tran va{j} find v(vc) at={ta:.4e}
meas tran vb{j} find v(vc) at={tb:.4e}
meas tran vbn{j} find v(vbn) at=2n
meas tran vis{j} find v(is) at=2n
"""
    txt += f""".options method=trap noopiter
.tran 10p {tb + 0.1e-9:.4e}
.control
set num_threads=1
{runs}.endc
.end
"""
    log = run('pump' if group is None else f'pump_{group}', txt)
    m = {}
    for ln in log.splitlines():
        r = re.match(r'^((?:va|vb|vbn|vis)[12])\s*=\s*([-+0-9.eE]+)', ln.strip())
        if r:
            m[r.group(1)] = float(r.group(2))
    if len(m) != 8:
        fail(f"pump deck: measures missing ({sorted(m)})")
    for x in ('vbn', 'vis'):
        if abs(m[f'{x}1'] - m[f'{x}2']) > 1e-6:
            fail(f"pump deck: the two runs' {x} before any edge differ ({m[f'{x}1']:.6f}, {m[f'{x}2']:.6f} V): "
                 f"not the same draws")
    dr1 = (m['vb1'] - m['va1']) / N_PUMP
    dr2 = (m['vb2'] - m['va2']) / N_PUMP
    slope = (dr2 - dr1) / (2 * PUMP_SKEW * 1e12)
    if not slope > 0:
        fail(f"pump deck: drift does not rise with skew ({dr1 * 1e6:.1f}, {dr2 * 1e6:.1f} uV a cycle)")
    print(f"# pump deck: drift {dr1 * 1e6:.1f} uV a cycle at -20 ps, {dr2 * 1e6:.1f} at +20 ps")
    return (-PUMP_SKEW * 1e12 - dr1 / slope) * 1e-12


CMP_N = (8, 12)         # strobes a comparator sweep in step C's two passes (model bench: 24 in one of +-5 mV)
CMP_W = (0.032, 0.008)  # their half sweeps of D (V): the first finds a mismatch sample's threshold within +-32 mV
                        # (15 ps of e8, 22 ps of e4) to 9 mV, the second to 1.5 mV (0.7 ps of e8, 1.0 ps of e4)
CMP_RERUNS = 2          # a state whose threshold lies outside a sweep runs again alone beyond it, at most twice


def cmp_thresholds(mb, so, d, hdr, net, vdd, level):
    """The comparator's threshold Vos (V of D) per (sel, chop): the model bench's deck spdet_cmp in two passes
    (CMP_N strobes a state, half sweeps CMP_W), the second centred on the first's threshold; a state left without
    two decisions on each side runs again alone with a sweep of the first pass's width moved beyond the side it
    missed (on a mismatch sample at 250 MHz the second pass missed one state twice with its own width)."""
    def sweep(states, tag):
        mb.SD_CMP_N = CMP_N[0] if tag.startswith('_1') else CMP_N[1]
        dat = os.path.join(d, f'spdet_cmp{tag}.dat')
        text, spans = mb.spdet_cmp_deck(hdr, net, vdd, states, level, dat)
        mb.ngspice(d, f'spdet_cmp{tag}', text)
        w = np.loadtxt(dat)
        t, a04, a48, a80, q = w[:, 0], w[:, 1], w[:, 3], w[:, 5], w[:, 7] / vdd
        return [so.sweep_pts(t, so.d_of(s, a04, a48, a80), q, a, b) for s, c, a, b in spans]

    def settle(s, c, pts, width, tag):
        vos, errs, span, side = so.threshold(pts, c)
        tries = 0
        while vos is None:
            tries += 1
            if tries > CMP_RERUNS:
                fail(f"the detector's comparator, sel {s} chop {c}: no threshold within {tries - 1} moved sweeps, "
                     f"the last over D = {span[0] * 1e3:.1f}..{span[1] * 1e3:.1f} mV")
            centre = span[0] - 0.4 * (span[1] - span[0]) if side < 0 else span[1] + 0.4 * (span[1] - span[0])
            # one decision on the short side: the threshold lies inside the sweep, next to it (moving the sweep
            # beyond that side left one decision on the other side, on sample 12 at 200 MHz, tt, 2026-12-21)
            pp = sorted(pts)
            want = [(1 - q) if c == 0 else q for _, q in pp]    # 1 where the point should lie below it
            if 0 < sum(want) < len(want):
                k = sum(want) if side > 0 else len(want) - sum(want)
                centre = 0.5 * (pp[k - 1][0] + pp[k][0]) if side > 0 else 0.5 * (pp[-k - 1][0] + pp[-k][0])
            pts = sweep([(s, c, centre, width)], f'{tag}_s{s}c{c}_{tries}')[0]
            vos, errs, span, side = so.threshold(pts, c)
        return vos, errs, tries

    coarse = {}
    for (s, c), pts in zip(mb.SD_STATES, sweep([(s, c, 0.0, CMP_W[0]) for s, c in mb.SD_STATES], '_1')):
        coarse[(s, c)] = settle(s, c, pts, CMP_W[0], '_1')
    out = {}
    fine = sweep([(s, c, coarse[(s, c)][0], CMP_W[1]) for s, c in mb.SD_STATES], '_2')
    for (s, c), pts in zip(mb.SD_STATES, fine):
        vos, errs, tries = settle(s, c, pts, CMP_W[0], '_2')   # a miss moves a sweep of the first pass's width
        out[(s, c)] = (vos, errs, tries + coarse[(s, c)][2])
    return out


def step_c(vdd):
    """The sample's spacing detector: the model bench's decks spdet_avg (the averagers' gain, poles and levels per
    chop state, the drivers' skew) and spdet_cmp (the comparator's threshold per decision and chop state, two
    passes, cmp_thresholds), at this bench's reference. Returns the detector for step D: G (V/ps), tau1, tau2
    (s), u[averager][chop] (V), vos {(sel, chop): V}, skew {sel: ps}, and off {(sel, chop): ps}, the spacing error
    at which each settled decision flips (the model's definition)."""
    from benches import model as mb
    from benches import spdet_offset as so
    d = os.path.join(env('SIGNOFF_DIR'), 'spdet')
    os.makedirs(d, exist_ok=True)
    hdr, net = (os.path.realpath(env(n)) for n in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST'))
    saved = (mb.T, so.T, mb.SD_CMP_N)
    mb.T = so.T = T                      # the decks' phases at this bench's reference
    try:
        mb.spdet_netlist_check(net)
        a = mb.measure_spdet_avg(d, hdr, net, vdd)
        vos = cmp_thresholds(mb, so, d, hdr, net, vdd, float(np.mean(a['u'][:, 1])))
    except SystemExit as e:
        fail(f"the detector's decks failed: {e}")
    finally:
        mb.T, so.T, mb.SD_CMP_N = saved
    off = mb.spdet_offsets(a['G'], a['d0'], {k: v[0] for k, v in vos.items()}, a['skew8'], a['skew4'])
    out('spdet_gain_mv_per_ps', a['G'] * 1e3, '%.4f')
    out('spdet_tau1_ns', a['tau_a'] * 1e9, '%.2f')
    out('spdet_tau2_ns', a['tau_b'] * 1e9, '%.2f')
    for s_, c in mb.SD_STATES:
        out(f'spdet_cmp_vos_mv_sel{s_}_chop{c}', vos[(s_, c)][0] * 1e3)
        out(f'spdet_cmp_misorder_sel{s_}_chop{c}', vos[(s_, c)][1], '%d')
        out(f'spdet_cmp_reruns_sel{s_}_chop{c}', vos[(s_, c)][2], '%d')
        out(f'spdet_offset_sel{s_}_chop{c}_ps', off[(s_, c)])
    for s_ in (0, 1):
        out(f'spdet_offset_sel{s_}_ps', 0.5 * (off[(s_, 0)] + off[(s_, 1)]))
    out('spdet_driver_skew8_ps', a['skew8'])
    out('spdet_driver_skew4_ps', a['skew4'])
    return {'G': a['G'], 'tau1': a['tau_a'], 'tau2': a['tau_b'],
            'u': {(k, c): float(a['u'][k][1 - c]) for k in range(3) for c in (0, 1)},
            'vos': {k: v[0] for k, v in vos.items()}, 'skew': {0: a['skew8'], 1: a['skew4']}, 'off': off}


def tb_data(f_mhz, band, table, tap_e4, tap_e8, e_s, det):
    """spur_tb.sv's task load_sample for a start at f_mhz: this run's figures at its own reference, else derived
    (the file head): taps' errors times T_f / T, the detector's gain times T / T_f, the rest as measured. The
    threshold on D: the settled D at the spacing error off(sel, chop), g_s skew_s + Vos."""
    tf = 1e-6 / f_mhz
    k = tf / T
    g = det['G'] / k
    gs = {0: -3.0 * g, 1: 2.0 * g}
    th = {(s_, c): gs[s_] * det['skew'][s_] + det['vos'][(s_, c)] for s_ in (0, 1) for c in (0, 1)}
    L = ["task automatic load_sample();", f"  T_NS = {tf * 1e9:.6f};", f"  BAND_PICK = {band};"]
    for kk in (0, 4, 8):
        L += [f"  d{kk}[{c}] = {table[kk][c] * 1e12:.4f};" for c in range(16)]
    L += [f"  tap_e4 = {tap_e4 * k * 1e12:.4f};", f"  tap_e8 = {tap_e8 * k * 1e12:.4f};",
          f"  e_static = {e_s * 1e12:.4f};", f"  G = {g:.6e};",
          f"  TAU1 = {det['tau1'] * 1e9:.4f};", f"  TAU2 = {det['tau2'] * 1e9:.4f};"]
    for j, n in enumerate(('U04', 'U48', 'U80')):
        L += [f"  {n}[{c}] = {det['u'][(j, c)]:.6f};" for c in (0, 1)]
    L += [f"  TH[{2 * s_ + c}] = {th[(s_, c)]:.6e};" for s_ in (0, 1) for c in (0, 1)]
    L.append("endtask")
    return '\n'.join(L) + '\n'


def step_d(f_mhz, data):
    """The controller (rtl/*.sv in Icarus, benches/spur_tb.sv) from reset release to lock at f_mhz: its figures."""
    d = os.path.join(env('SIGNOFF_DIR'), f'rtl_{f_mhz:.0f}')
    os.makedirs(d, exist_ok=True)
    rtl = sorted(os.path.join(ROOT, 'rtl', f) for f in os.listdir(os.path.join(ROOT, 'rtl')) if f.endswith('.sv'))
    if not rtl:
        fail("rtl/ holds no SystemVerilog: the controller's trim search cannot run")
    with open(os.path.join(d, 'spur_tb_data.svh'), 'w') as f:
        f.write(data)
    r = subprocess.run(['iverilog', '-g2012', '-o', 'tb.vvp', '-I', d,
                        os.path.join(ROOT, 'benches', 'spur_tb.sv')] + rtl,
                       cwd=d, capture_output=True, text=True)
    if r.returncode != 0:
        fail(f"iverilog failed on the controller: {r.stderr.strip()[-400:]}")
    r = subprocess.run(['vvp', '-n', 'tb.vvp'], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, 'tb.log'), 'w') as f:
        f.write(r.stdout + r.stderr)
    res = {}
    for key in ('start_us', 'band', 'codes', 'status_codes', 'moves', 'trim_fail', 'decisions',
                'settle_err_max_ps', 'settle_flips'):
        m = re.search(rf'^{key} = ([-0-9. ]+)$', r.stdout, re.M)
        if not m:
            why = [ln for ln in r.stdout.splitlines() if 'FAIL' in ln] or [r.stderr.strip()[-300:]]
            fail(f"the controller at {f_mhz:.0f} MHz printed no {key}: {why[0]} (see {d}/tb.log)")
        res[key] = [float(x) for x in m.group(1).split()]
    if res['codes'] != res['status_codes']:
        fail(f"at {f_mhz:.0f} MHz the codes on the ports ({res['codes']}) and in STATUS ({res['status_codes']}) differ")
    return res


def step_e(vdd, band, codes, v_1, op_a):
    """One ngspice run: the operating point at V_GUESS, band BAND_OP and code 8, compared with A's (the same
    mismatch sample), then the run in `band` at the controller's codes and v_1 (D = T + e by A's delay gain): spur at f_out/3 of clk_out over
    three periods, the spacing of p0 p4 p8 against T, and the line's residual."""
    d = env('SIGNOFF_DIR')
    src = {(k, b): f"{vdd * (8 >> b & 1)}" for k in (0, 4, 8) for b in range(4)}
    alters = '\n'.join(f"alter vc{k}_{b} dc = {vdd * ((c >> b) & 1)}"
                       for k, c in zip((0, 4, 8), codes) for b in range(4))
    t_spur = t_tap(0, N_SET) - 0.2 * T + 4 * T
    ctl = f"""op
wrdata {d}/op_e.dat {OPV}
alter vctl dc = {v_1:.6f}
{chr(10).join(bits_alter(vdd, band))}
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


def step_done(name, since):
    STEP_CPU[name] = cpu_s() - since
    print(f"# cpu_s step {name}: {STEP_CPU[name]:.0f}")
    return cpu_s()


def main():
    vdd = float(env('SIGNOFF_VDD'))
    d = env('SIGNOFF_DIR')
    os.makedirs(d, exist_ok=True)
    stop = os.environ.get('SPUR_STOP_AFTER', '')
    out('ref_mhz', REF_MHZ, '%.1f')
    c0 = cpu_s()

    # ---- A
    band, trials, hist, v_a, per, s_dv, op_a = step_a(vdd)
    for kind in ('hi', 'lo'):
        for b, x in sorted(trials[kind].items(), reverse=True):
            if x is not None:
                out(f'line_delay_v{kind}_ps_b{b}', x * 1e12)
    out('search_threshold_ps', SEARCH_FRAC * T * 1e12)
    out('band', band, '%d')
    out('start_probes', len(hist), '%d')
    out('line_delay_error_ps_at_guess', (hist[0][1] - T) * 1e12)
    out('line_delay_error_ps_at_start', (hist[-1][1] - T) * 1e12)
    out('vctrl_start_v', v_a, '%.4f')
    s8 = per[0]
    # the line's delay at v_a: the mean over the code periods after the first (all three pis at 0, 1, 2, 4, 15),
    # since period 2 is still 0.7-1.1 ps short of the settled line
    d_set = float(np.mean([s['D'] for s in per[1:]]))
    if s_dv is not None:                                 # dD/dvctrl, s/V (negative): the vctrl step, or
        slope = (s_dv['D'] - per[-1]['D']) / DV
    else:                                                # the secant of the last two probes (period 1)
        slope = (hist[-1][1] - hist[-2][1]) / (hist[-1][0] - hist[-2][0])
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
    out('reach_pi48', int(msp.trim_reach(e4_8, e8_8, table, use_pi0=False)), '%d')
    out('reach_all', int(msp.trim_reach(e4_8, e8_8, table, use_pi0=True)), '%d')
    np.savetxt(os.path.join(d, 'pi_table_ps.txt'), np.array([table[k] for k in (0, 4, 8)]).T * 1e12,
               fmt='%.3f', header='code rows 0..15; columns pi0 pi4 pi8 delay (ps), this sample')
    c0 = step_done('A', c0)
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
    if os.environ.get('SPUR_STATIC_GROUPS') == '1':
        e_n = step_b(vdd, v_lock, 'none')
        out('static_error_nominal_ps', e_n * 1e12)
        for g in sorted({g for g, c, rx in STATIC_GROUPS}):
            out(f'static_error_part_{g}_ps', (step_b(vdd, v_lock, g) - e_n) * 1e12)
    c0 = step_done('B', c0)
    if stop == 'B':
        fail("SPUR_STOP_AFTER=B: stopped after the static error (no spur measured)")

    # ---- C
    det = step_c(vdd)
    c0 = step_done('C', c0)

    # ---- D: the controller's start at each reference; the codes of this run's own
    starts, own = {}, None
    for f in FREFS_MHZ:
        b_f = min(7, max(0, band + BAND_TT[f] - BAND_TT[REF_MHZ]))
        print(f"# band at {f:.0f} MHz (derived): {b_f}")
        r = step_d(f, tb_data(f, b_f, table, tap_e4, tap_e8, e_s, det))
        tag = f"{f:.0f}"
        out(f'start_us_{tag}', r['start_us'][0], '%.3f')
        out(f'trim_moves_{tag}', r['moves'][0], '%d')
        out(f'trim_fail_{tag}', r['trim_fail'][0], '%d')
        out(f'trim_decisions_{tag}', r['decisions'][0], '%d')
        out(f'settle_err_max_ps_{tag}', r['settle_err_max_ps'][0])
        out(f'settle_flips_{tag}', r['settle_flips'][0], '%d')
        print(f"# codes at {tag} MHz: {' '.join(str(int(x)) for x in r['codes'])}")
        starts[f] = r['start_us'][0]
        if abs(f - REF_MHZ) < 1e-6:
            own = r
    out('start_worst_us', max(starts.values()), '%.3f')
    if own is None:
        fail(f"the reference {REF_MHZ} MHz is none of {FREFS_MHZ}: no codes for step E")
    codes = tuple(int(x) for x in own['codes'])
    out('code0', codes[0], '%d')
    out('code4', codes[1], '%d')
    out('code8', codes[2], '%d')
    p4, p8 = msp.spacing_at_codes(tap_e4, tap_e8, table, codes, e_s)
    out('e4_trim_predicted_ps', p4 * 1e12)
    out('e8_trim_predicted_ps', p8 * 1e12)
    c0 = step_done('D', c0)

    # ---- E
    v_1 = v_a + (T + e_s - d_set) / slope
    spur, spur_e, res, D = step_e(vdd, band, codes, v_1, op_a)
    out('vctrl_trim_v', v_1, '%.4f')
    out('line_residual_ps', (D - T - e_s) * 1e12)
    e4 = 0.5 * (res['r'][0] + res['f'][0])
    e8 = 0.5 * (res['r'][1] + res['f'][1])
    out('e4_trim_ps', e4 * 1e12)
    out('e8_trim_ps', e8 * 1e12)
    out('spur_edges_dbc', spur_e, '%.2f')
    c0 = step_done('E', c0)
    if FULL_TOP:
        out('study_spur_dbc', spur, '%.2f')
        fail("a design study (SPUR_FULL_TOP): no spur_dbc")
    out('spur_dbc', spur, '%.2f')
    print(f"# cpu_s: {cpu_s():.0f}")


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        fail(f"a measurement failed: {e}")

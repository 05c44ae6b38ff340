#!/usr/bin/env python3
"""Bench `power`: the whole transistor tripler locked at a 250 MHz reference (750 MHz out) into the ADC's 150 fF, its
supply current averaged over whole reference periods, each block's share, and the logic's share (an estimate from
its synthesised netlist).

1. The band the search rule picks and the clamp levels, on the loop bench's line deck (benches/loop.py's search);
   vctrl where that deck's line is T (a parabola in 1/D through three points of the band, as the loop bench's preset).
2. The top (benches/top.py's deck, the controller's RTL in d_cosim through the same bridges) with one supply a block:
   the bench's copy of spice/tripler.spice (subckt tripler_pwr, written to the run folder) puts each instance's vdd
   pin on a net of its block's own, each fed by a source of its own at vdd whose current is saved. The controller
   (benches/power_ctrl.sv) starts in LOCK as after a passing check with codes 8 and the band override: pfd_en 1,
   hold 0, spdet off (after trim), lock high; from the next clk edge it runs on its own, and its fast check (every
   clk cycle) drops lock and raises lol if the transistor taps or vwin disagree. vctrl starts at the preset (.ic);
   after N_SETTLE reference periods each supply's current is averaged over N_AVG whole periods (rising edges of
   the reference at the IP's input). Locked means: the line error (tap0 to tap12 on one edge, minus T) within
   LINE_TOL of its mean in each averaged period and that mean (the loop's static error) within STATIC_MAX, vctrl's
   drift per period within DRIFT_TOL, the samplers' tap pattern right in each of those periods, and the RTL's lock
   pin high and lol low from its start to the window's end. The bench's logic drivers and input gates stay on vdd,
   outside the IP's sum.
3. The logic: rtl/ synthesised by Yosys to sky130_fd_sc_hd (tt, 25 C, 1.8 V Liberty); the netlist runs in Icarus
   (benches/power_logic_tb.sv) to lock at 62.5 MHz and its switching in LOCK and MON goes to a VCD; OpenSTA's
   report_power takes the cells' internal, switching and leakage power from the Liberty at that activity. The
   clock nets' sinks (the flops' clock pins on clk and on pclk, which the run ties to clk as the loop bench's
   wrapper does; charged once a cycle) are added; the clock tree's buffers and wires are not, until the flow
   gives them.
Prints each block's share in mW, ip_mw, logic_mw, total_mw (IP plus logic), locked, and `# cpu_s: N`; the figures
are comments when the loop is not locked. Exits non-zero when a simulation, the synthesis or a measurement fails.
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
from measure import lock as lk  # noqa: E402
from benches.top import T_REF0, T_RST, deck as top_deck, env, ref_pwl, run  # noqa: E402
from benches.loop import (CARRY, LOW_STEP, NG_DEFINES, RTL, XTRTOL, line_deck, line_delays, search,  # noqa: E402
                          top_control)

F_REF_MHZ = 250.0                # the specification's power point: 750 MHz out
N_SETTLE = 16                    # reference periods from the start before the average: the controller starts in LOCK
                                 # at the preset (the line deck's line at T); the top's line first runs about 18 ps
                                 # long (-3.8, 12.9, 17.9, 18.2 ps at tt) and the loop then walks it to its own static
                                 # error, a few ps with the PFD's centred clock buffers, shrinking about 0.78 a period
                                 # (5.7 ps in period 11): from period 16 the line is within 1 ps of it
N_AVG = 8                        # whole reference periods averaged: a multiple of 4, as clk_div = ref/4
# locked: the line error D - T in each averaged period within LINE_TOL of its mean over them (measure/lock.py's
# settling window), the mean being the loop's static error, which the specification bounds by STATIC_MAX
LINE_TOL = lk.TOL
STATIC_MAX = 80e-12
DRIFT_TOL = 0.3e-3               # locked: vctrl's drift per period over the averaged periods (V)
TAPS = range(1, 12)
# each leaf (the cell an instance of tripler's subckt names) to its supply: one 0 V source a supply
SUPPLY = {'line': 'line', 'lctl': 'lctl', 'biasgen': 'biasgen', 'pfd': 'pfd', 'cp': 'cp', 'pi': 'pi', 'dpi': 'dpi',
          'dpfd': 'dpfd', 'xor3': 'xor3', 'obuf': 'obuf', 'tbufc': 'tbuf', 'tbuf': 'tbuf', 'sflop': 'sampler',
          'tflop': 'sampler', 'gapdet': 'sampler', 'spdet': 'spdet', 'vwin': 'vwin', 'refdet': 'refdet', 'div4': 'div4'}
SUPPLIES = list(dict.fromkeys(SUPPLY.values()))
# the shares printed, as the architecture lists the blocks: (figure, supplies, what)
SHARES = [('line_mw', ('line',), 'line: ibuf, d0..d12, dummy d13'),
          ('lctl_bias_mw', ('lctl', 'biasgen'), 'lctl and biasgen'),
          ('pfd_cp_mw', ('pfd', 'cp'), 'PFD and pump'),
          ('pi_mw', ('pi',), 'pis 0, 4, 8'),
          ('xor3_mw', ('xor3',), 'xor3'),
          ('obuf_mw', ('obuf',), 'obuf into 150 fF and its route'),
          ('sampler_tbuf_mw', ('sampler', 'tbuf'), 'samplers (22 sflop, 2 tflop) and tap buffers (tbufc, 12 tbuf)'),
          ('spdet_mw', ('spdet',), 'spacing detector (off)'),
          ('vwin_mw', ('vwin',), 'vwin'),
          ('refdet_mw', ('refdet',), 'refdet'),
          ('div4_mw', ('div4',), 'div4'),
          ('replica_mw', ('dpi', 'dpfd'), 'tap-load replicas: 7 dpi, 11 dpfd')]
LIB = 'sky130_fd_sc_hd__tt_025C_1v80.lib'
F_CLK = F_REF_MHZ * 1e6 / 4      # clk_div, the logic's clock


def split_top(text, supply=SUPPLY):
    """The bench's copy of spice/tripler.spice: subckt tripler_pwr, the same ports then vdd_S for each supply S in
    SUPPLIES, each instance's vdd pin on vdd_S of its cell's supply. Returns (the copy's text, {S: instances}).
    Raises MeasureError when an instance with a vdd pin names a cell without a supply, or vdd is left elsewhere."""
    logical = []
    for ln in text.splitlines():
        if ln.startswith('+') and logical:
            logical[-1] += ' ' + ln[1:].strip()
        else:
            logical.append(ln)
    out, count, found = [], {s: 0 for s in SUPPLIES}, False
    for ln in logical:
        tok = ln.split()
        if tok[:2] == ['.subckt', 'tripler']:
            out.append(' '.join(['.subckt', 'tripler_pwr'] + tok[2:] + [f'vdd_{s}' for s in SUPPLIES]))
            found = True
        elif tok[:1] == ['.ends']:
            out.append('.ends tripler_pwr')
        elif tok and tok[0][0] in 'xX' and 'vdd' in tok[1:-1]:
            if tok[-1] not in supply:
                raise ms.MeasureError(f"split_top: instance {tok[0]} of cell {tok[-1]} has no supply")
            s = supply[tok[-1]]
            count[s] += 1
            out.append(' '.join([tok[0]] + [f'vdd_{s}' if x == 'vdd' else x for x in tok[1:]]))
        elif not ln.lstrip().startswith('*') and 'vdd' in tok:
            raise ms.MeasureError(f"split_top: vdd outside an instance's pins: {ln}")
        else:
            out.append(ln)
    if not found:
        raise ms.MeasureError("split_top: no .subckt tripler")
    return '\n'.join(out) + '\n', count


def period_mean(t, y, a, b):
    """Mean of the waveform y(t) over [a, b] (trapezoids on the simulator's points, y interpolated at a and b)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not t[0] <= a < b <= t[-1]:
        raise ms.MeasureError(f"period_mean: [{a:.4e}, {b:.4e}] outside the waveform's {t[0]:.4e}..{t[-1]:.4e}")
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (b - a))


def preset(net, vdd, band, v_lo, v_hi, T):
    """vctrl where the line deck's line is T in the band: its D 50 mV inside both clamps (the low point moved up
    until the line carries the first pulse) and midway, a parabola in 1/D through them (the loop bench's preset
    with no offset)."""
    m = lk.MARGIN
    vps = [v_lo + m, 0.5 * (v_lo + v_hi), v_hi - m]
    t_pre = [T_REF0 + 3.5 * T, T_REF0 + 2.5 * T, T_REF0 + 2.5 * T]
    _, Ds, stage = line_delays('preset', net, vdd, [(band, v, tp) for v, tp in zip(vps, t_pre)])
    # as in the loop bench: the low point moves up until the line carries the reference's first pulse through
    n = 0
    while not stage[0] < CARRY * T:
        n += 1
        vps[0] = v_lo + m + n * LOW_STEP
        if vps[0] > vps[1] - LOW_STEP:
            sys.exit(f"power: the line in band {band} carries no first pulse up to {vps[0] - LOW_STEP:.3f} V")
        _, (Ds[0],), (stage[0],) = line_delays(f'preset_lo{n}', net, vdd, [(band, vps[0], t_pre[0])])
    for v, D in zip(vps, Ds):
        print(f"# line deck, band {band}: vctrl {v:.3f} V -> line error {(D - T) * 1e12:+.1f} ps")
    if not (np.all(np.isfinite(Ds)) and Ds[0] > T > Ds[2]):
        sys.exit(f"power: band {band} does not hold T with vctrl 50 mV inside the clamps")
    c = np.polyfit(vps, [1 / D for D in Ds], 2)
    roots = [r.real for r in np.roots(c - np.array([0, 0, 1 / T]))
             if abs(r.imag) < 1e-9 and vps[0] <= r.real <= vps[2]]
    if len(roots) != 1:
        sys.exit(f"power: no single vctrl for D = T in {vps[0]:.3f}..{vps[2]:.3f} V")
    return roots[0]


def logic_share(d, band, vdd):
    """The logic's power (W) at clk_div from its synthesised netlist: (cells' internal + switching + leakage from
    OpenSTA's report_power at the VCD's activity, the clock net's sinks' C vdd^2 f, the number of cells, flops)."""
    lib = os.path.join(env('PDK_ROOT'), 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'lib', LIB)
    vlib = os.path.join(env('PDK_ROOT'), 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'verilog')
    if not os.path.isfile(lib):
        sys.exit(f"power: the Liberty {lib} is missing")
    dl = os.path.join(d, 'logic')
    os.makedirs(dl, exist_ok=True)
    rtl = ' '.join(os.path.join(ROOT, f) for f in RTL if f.startswith('rtl/'))
    ys = (f"read_liberty -lib {lib}; read_slang {rtl} --top tripler_ctrl; synth -top tripler_ctrl -flatten; "
          f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; setundef -zero; "
          f"hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; "
          f"opt_clean -purge; check -assert; write_verilog -noattr -noexpr net.v; "
          f"tee -q -o stat.txt stat -liberty {lib}")
    steps = [('yosys', ['yosys', '-q', '-l', 'yosys.log', '-p', ys]),
             ('iverilog', ['iverilog', '-g2012', '-DFUNCTIONAL', '-DUNIT_DELAY=#1', '-s', 'power_logic_tb',
                           f'-Ppower_logic_tb.BAND={band}', '-o', 'tb.vvp',
                           os.path.join(ROOT, 'benches', 'power_logic_tb.sv'), 'net.v',
                           os.path.join(vlib, 'primitives.v'), os.path.join(vlib, 'sky130_fd_sc_hd.v')]),
             ('vvp', ['vvp', '-n', 'tb.vvp'])]
    logs = {}
    for name, cmd in steps:
        r = subprocess.run(cmd, cwd=dl, capture_output=True, text=True)
        logs[name] = r.stdout + r.stderr
        if r.returncode != 0:
            sys.exit(f"power: {name} failed on the logic: {logs[name][-600:]}")
    if 'power_logic_tb:' in logs['vvp'] or 'vcd_ns' not in logs['vvp']:
        sys.exit(f"power: the logic's locked run failed: {logs['vvp'][-400:]}")
    for ln in logs['vvp'].splitlines():
        if ln.startswith(('lock_ns', 'vcd_ns')):
            print(f"# logic netlist in Icarus: {ln}")
    with open(os.path.join(dl, 'power.tcl'), 'w') as f:
        f.write(f"read_liberty {lib}\nread_verilog net.v\nlink_design tripler_ctrl\n"
                f"create_clock -name clk -period {1e9 / F_CLK:.4f} [get_ports clk]\n"
                f"read_vcd -scope power_logic_tb/dut power.vcd\nreport_power -digits 6\nreport_net -digits 6 clk\n"
                f"report_net -digits 6 pclk\n")
    r = subprocess.run(['sta', '-no_init', '-exit', 'power.tcl'], cwd=dl, capture_output=True, text=True)
    rep = r.stdout + r.stderr
    open(os.path.join(dl, 'sta.log'), 'w').write(rep)
    tot = re.search(r'^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)', rep, re.M)
    ann = re.search(r'Annotated (\d+) pin activities', rep)
    if r.returncode != 0 or not tot or not ann or 'Error' in rep:
        sys.exit(f"power: OpenSTA's report_power failed (see {os.path.join(dl, 'sta.log')})")
    internal, switching, leakage, total = (float(x) for x in tot.groups())
    # the flops' clock pins on clk and pclk (the register block's clock, clk here as in the loop bench's wrapper)
    caps = [float(m.group(1)) for m in re.finditer(r'/CLK(?:_N)? input \(\S+\) \S+-(\S+)', rep)]
    if not caps:
        sys.exit("power: OpenSTA listed no clock pin on the nets clk and pclk")
    c_clk = sum(caps) * 1e-12           # the Liberty's capacitance unit is pF
    p_clk = c_clk * vdd ** 2 * F_CLK
    st = open(os.path.join(dl, 'stat.txt')).read()
    ncell = re.search(r'^\s*(\d+)\s+\S+\s+cells\s*$', st, re.M)
    print(f"# logic: {ncell.group(1) if ncell else '?'} cells, {len(caps)} flops; {ann.group(1)} pin activities "
          f"annotated; report_power (W): internal {internal:.4e}, switching {switching:.4e}, leakage {leakage:.3e}; "
          f"clock sinks {c_clk * 1e12:.3f} pF -> {p_clk * 1e3:.4f} mW at {F_CLK / 1e6:.1f} MHz")
    return total + p_clk


def analyse(out, d, vdd, T):
    """Lock and the averages from the top's run (out: its wrdata file; d: the folder of ctrl_states.txt): prints
    the lock evidence, each supply and each share; returns (locked 0/1, the IP's power in W)."""
    w = ms.read_wrdata(out)
    t = w['time']
    vth = vdd / 2
    cr = lambda n, e='rise': ms.crossings(t, w[n], vth, e)
    tref = cr('v(ref)')
    if len(tref) < N_SETTLE + N_AVG + 1:
        sys.exit(f"power: {len(tref)} reference edges, {N_SETTLE + N_AVG + 1} needed")
    a, b = float(tref[N_SETTLE]), float(tref[N_SETTLE + N_AVG])
    print(f"# average over reference edges {N_SETTLE}..{N_SETTLE + N_AVG}: {a * 1e9:.3f}-{b * 1e9:.3f} ns, "
          f"{(b - a) / T:.4f} T")
    tn, err = lk.line_errors(cr('v(xtop.tap0)'), cr('v(xtop.tap6)'), cr('v(xtop.tap12)'), T)
    print("# line error per period from the start, ps: " + " ".join(f"{e * 1e12:.1f}" for e in err))
    sel = (tn >= a) & (tn < b)
    el, tl = err[sel], tn[sel]
    vc = np.array([period_mean(t, w['v(vctrl)'], float(x), float(y)) for x, y in zip(tref[:-1], tref[1:])
                   if y <= t[-1]])
    print("# vctrl per reference period from the start, V: " + " ".join(f"{x:.4f}" for x in vc))
    vcw = vc[N_SETTLE:N_SETTLE + N_AVG]
    drift = float(np.polyfit(np.arange(len(vcw)), vcw, 1)[0])
    idx = np.minimum(np.searchsorted(t, tl + 0.9 * T), len(t) - 1)
    taps_ok = all(lk.tap_check([int(w[f'v(s_r{k})'][i] > vth) for k in TAPS],
                               [int(w[f'v(s_f{k})'][i] > vth) for k in TAPS]) for i in idx)
    t_rise, pin = lk.pin_lock(t, w['v(lock)'], w['v(lol)'], vth, T_RST, b)
    states = lk.read_states(os.path.join(d, 'ctrl_states.txt'))
    print("# controller states: " + ", ".join(f"{lk.STATE_NAMES[s] if s < len(lk.STATE_NAMES) else s} "
                                               f"{ts * 1e9:.1f} ns" for ts, s in states))
    if not el.size:
        raise ms.MeasureError("no tap0 edge followed through the line in the averaged periods")
    e_mean = float(np.mean(el))
    worst_e = float(np.max(np.abs(el - e_mean)))
    print(f"line_error_ps = {e_mean * 1e12:.2f}")
    print(f"line_error_spread_ps = {worst_e * 1e12:.2f}")
    print(f"vctrl_v = {float(np.mean(vcw)):.4f}")
    print(f"vctrl_drift_mv_per_period = {abs(drift) * 1e3:.4f}")
    print(f"taps_ok = {int(taps_ok)}")
    print(f"lock_pin = {int(pin)}")
    for n in ('hold', 'spdet_en', 'lol'):
        print(f"# {n} in the window: {float(np.max(w[f'v({n})'][(t >= a) & (t <= b)])):.3f} V at most")
    locked = int(el.size >= N_AVG - 1 and worst_e <= LINE_TOL and abs(e_mean) <= STATIC_MAX
                 and abs(drift) <= DRIFT_TOL and taps_ok and pin)
    print(f"# locked: the line error within {LINE_TOL * 1e12:.0f} ps of its mean in {el.size} periods of the window "
          f"and the mean (the static error) within {STATIC_MAX * 1e12:.0f} ps, vctrl drift "
          f"within {DRIFT_TOL * 1e3:.1f} mV a period, the samplers' tap pattern, the RTL's lock pin (its fast "
          f"check every clk cycle) high and lol low")
    print(f"locked = {locked}")
    fig = print if locked else (lambda x: print("# not locked: " + x))

    p = {s: -vdd * period_mean(t, w[f'i(vs_{s})'], a, b) for s in SUPPLIES}
    ip = sum(p.values())
    rest = -vdd * period_mean(t, w['i(vvdd)'], a, b)
    for s in SUPPLIES:
        print(f"# supply {s}: {p[s] * 1e3:.4f} mW")
    for name, ss, what in SHARES:
        print(f"# {name}: {what}")
        fig(f"{name} = {sum(p[s] for s in ss) * 1e3:.4f}")
    per = [-sum(vdd * period_mean(t, w[f'i(vs_{s})'], float(x), float(y)) for s in SUPPLIES) * 1e3
           for x, y in zip(tref[:N_SETTLE + N_AVG], tref[1:N_SETTLE + N_AVG + 1])]
    print("# IP power per reference period from the start, mW: " + " ".join(f"{x:.3f}" for x in per))
    print(f"# the deck's vdd beside the IP (the logic's drivers and input gates of the bench): "
          f"{rest * 1e3:.4f} mW")
    fig(f"ip_mw = {ip * 1e3:.4f}")

    return locked, ip


def main():
    t_cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    vdd = float(env('SIGNOFF_VDD'))
    duty_pct = float(os.environ.get('SIGNOFF_REF_DUTY', '50'))
    corner = env('SIGNOFF_CORNER')
    process = os.environ.get('SIGNOFF_PROCESS', corner)
    T = 1e-6 / F_REF_MHZ
    dfrac = duty_pct / 100.0
    d = os.path.realpath(env('SIGNOFF_DIR'))
    print(f"ref_mhz = {F_REF_MHZ:.1f}")
    print(f"ref_duty_pct = {duty_pct:.1f}")

    # 1. band and clamps (the loop bench's search on its line deck), vctrl's preset
    net = line_deck(vdd, dfrac, T)
    v_hi, v_lo, band = search(net, vdd, T)
    print(f"band = {band}")
    v_pre = preset(net, vdd, band, v_lo, v_hi, T)
    print(f"vctrl_preset_v = {v_pre:.4f}")

    # 2. the top with a supply a block, the controller in LOCK
    try:
        copy, count = split_top(open(os.path.join(ROOT, 'spice', 'tripler.spice')).read())
    except ms.MeasureError as e:
        sys.exit(f"power: {e}")
    with open(os.path.join(d, 'tripler_pwr.spice'), 'w') as f:
        f.write("* the power bench's copy of spice/tripler.spice: each block's vdd on its own net\n" + copy)
    print("# supplies (instances): " + ", ".join(f"{s} {n}" for s, n in count.items()))
    r = subprocess.run(['iverilog', '-g2012', '-s', 'power_ctrl', f'-Ppower_ctrl.BAND={band}', '-o',
                        os.path.join(d, 'ctrl.vvp'), os.path.join(ROOT, 'benches', 'power_ctrl.sv')]
                       + [os.path.join(ROOT, f) for f in RTL if f.startswith('rtl/')], capture_output=True, text=True)
    if r.returncode != 0:
        sys.exit(f"power: iverilog failed on the controller: {(r.stdout + r.stderr)[-600:]}")
    t_stop = T_REF0 + (N_SETTLE + N_AVG + 0.75) * T
    cur = [f'i(vs_{s})' for s in SUPPLIES]
    vec = ['v(ref)', 'v(vctrl)', 'v(lock)', 'v(lol)', 'v(en)', 'v(hold)', 'v(spdet_en)', 'v(xtop.tap0)',
           'v(xtop.tap6)', 'v(xtop.tap12)', 'i(vvdd)'] + [f'v(s_r{k})' for k in TAPS] + \
        [f'v(s_f{k})' for k in TAPS] + cur
    out = os.path.join(d, 'power.dat')
    xtrtol = int(os.environ.get('LOOP_XTRTOL') or XTRTOL.get(process, 1))
    print(f"# top: {t_stop * 1e9:.1f} ns, trtol {xtrtol}; the controller in LOCK from rst_n's rise at "
          f"{T_RST * 1e9:.1f} ns")
    extra = "\n".join([f".include {os.path.join(d, 'tripler_pwr.spice')}",
                       "* a supply source a block, at vdd (0 V sources from vdd stopped the first time step under"
                       "* the sign-off's .spiceinit: doc/failures.md)"] + [f"vs_{s} vdd_{s} 0 {vdd}" for s in SUPPLIES]
                      + [f".ic v(vctrl)={v_pre:.5f} v(xtop.xrefdet.vc)=0"])
    text = top_deck(f"power bench: tripler locked at {F_REF_MHZ:.0f} MHz, a supply a block", vdd,
                    ref_pwl(vdd, dfrac, t_stop, tper=T), {}, extra, top_control(vec, out, T, t_stop, xtrtol),
                    ctrl='ctrl.vvp')
    old = "ref_lost tog gs vdd vss tripler\n"
    if text.count(old) != 1:
        sys.exit("power: the top's instance line in benches/top.py's deck is not where the bench expects it")
    text = text.replace(old, "ref_lost tog gs vdd vss\n+ " + " ".join(f"vdd_{s}" for s in SUPPLIES)
                        + " tripler_pwr\n")
    run('power', text, NG_DEFINES)

    locked, ip = analyse(out, d, vdd, T)
    fig = print if locked else (lambda x: print("# not locked: " + x))

    # 4. the logic's share (an estimate from its synthesised netlist)
    pl = logic_share(d, band, vdd)
    print("# logic_mw: an estimate from the synthesised netlist (sky130_fd_sc_hd, tt 25 C 1.8 V), no clock tree")
    print(f"logic_mw = {pl * 1e3:.4f}")
    fig(f"total_mw = {(ip + pl) * 1e3:.4f}")
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {c.ru_utime + c.ru_stime - t_cpu0.ru_utime - t_cpu0.ru_stime:.0f}")


if __name__ == '__main__':
    try:
        main()
    except ms.MeasureError as e:
        sys.exit(f"power: a measurement failed: {e}")

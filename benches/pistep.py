#!/usr/bin/env python3
"""pistep: the drawn phase trim's delay against its 16 codes at 200 MHz (rows pi_step and pi_monotonic).

Run by signoff on signoff/pi.toml (cell pi, extracted): SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR,
SIGNOFF_VDD. One deck, 16 pis, one a code (codes as logic levels, as the controller's register holds them).
Each pi has its own taps: a and b come from a 200 MHz PULSE with 100 ps edges through 50 ohm, a kit inverter
pair that sharpens it, and a long-channel kit inverter that gives the line's slow tap edge (about 300 ps 20-80 %
at tt, printed as tap_edge_ps) into the tap's wire (5 fF, about 40 um) and its other inputs (next dcell, tbuf,
PFD or replica: 10 fF); b lags a by two stages (T/6). Each pi drives its next stages as at the top: the
pi-to-xor3 route (2 fF, about 15 um) and one input of an xor3 (its schematic, build/cells/xor3.spice; the other
two inputs low), whose output carries the xor3-to-obuf wire (1 fF) and an obuf into the ADC's 150 fF, and a
resting spacing detector (spice/spdet.spice, its p0 on the pi, p4 and p8 low), whose two averager inputs and their
wire load the phase as each of p0, p4 and p8 is loaded at the top.
The delay of code k is the mean of the rising and falling delays from the pi's input a to its output y, in
the first period. Prints delay_cK_ps, step_max_ps and step_min_ps (between adjacent codes), range_lo_ps and
range_hi_ps (codes 0 and 15 against 8), duty_err_pct (the pi's own duty change, fall minus rise delay in % of
T, largest magnitude over the codes; duty_err_c8_pct at code 8), tap_edge_ps, and `# cpu_s: N`.
"""
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from top import env, ngspice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F = 200e6
T = 1 / F
TD = 0.2e-9                     # first edge of a (the sources hold their DC state before it)
# The first period is measured, from the DC state: its steps between codes agree with the second period's within
# 0.005 ps and its delays within 0.5 ps (extracted pi, tt ss ff, 2026-12-21), in about half the CPU. The run
# ends 1.5 ns after a's falling edge, once y and the tap's edge have crossed.
MEAS = 1
T_STOP = TD + (MEAS - 0.5) * T + 1.5e-9
# Largest time step 4 ps: the same steps within 0.003 ps as a 2 ps step (schematic, tt, 2026-12-21)
TMAX = 4e-12


def deck(hdr, net, vdd):
    L = [f"* pistep: pi delay against code, 16 pis at {F / 1e6:.0f} MHz",
         f".include {hdr}", f".include {net}", f".include {ROOT}/build/cells/xor3.spice",
         f".include {ROOT}/build/cells/obuf.spice", f".include {ROOT}/build/cells/avg.spice",
         f".include {ROOT}/build/cells/scmp.spice", f".include {ROOT}/spice/spdet.spice",
         f".param vdd={vdd}",
         ".subckt tapdrv src tap vdd vss",
         "* sharpening pair: 1/2 then 2/4 um",
         "xn1 s1 src vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
         "xp1 s1 src vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
         "xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58",
         "xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58",
         "* the line's slow tap edge: a long-channel inverter (0.42/0.5 and 1.26/0.5 um)",
         "xn3 tap s2 vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42",
         "xp3 tap s2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=1.26 ad=0.37 as=0.37 pd=3.1 ps=3.1",
         "* the tap's wire (about 40 um, 5 fF) and its other inputs (next dcell, tbuf, PFD or replica: 10 fF)",
         "cw tap vss 15f",
         ".ends tapdrv",
         "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
         # the sources are inverted twice by the sharpening pair and once by the tap inverter: a rises when
         # the source falls
         f"Vsa sas 0 pulse({{vdd}} 0 {TD:.4e} 100p 100p {T / 2 - 100e-12:.4e} {T:.4e})", "Rsa sas sa 50",
         f"Vsb sbs 0 pulse({{vdd}} 0 {TD + T / 6:.4e} 100p 100p {T / 2 - 100e-12:.4e} {T:.4e})", "Rsb sbs sb 50"]
    for k in range(16):
        bits = ["hi" if (k >> b) & 1 else "lo" for b in (3, 2, 1, 0)]
        L += [f"xa{k} sa a{k} vdd vss tapdrv", f"xb{k} sb b{k} vdd vss tapdrv",
              f"xpi{k} a{k} b{k} {' '.join(bits)} y{k} vdd vss pi",
              f"cwy{k} y{k} vss 2f", f"xx{k} y{k} lo lo x{k} vdd vss xor3", f"cwx{k} x{k} vss 1f",
              f"xo{k} x{k} o{k} vdd vss obuf", f"co{k} o{k} vss 150f",
              f"xsd{k} y{k} lo lo lo lo lo lo vdd cmp{k} vdd vss spdet"]
    # KLU: the operating point of the 16 pis takes 1 CPU-s in place of 24 with ngspice's default solver here, and the
    # transient 0.6 of its CPU, with the same delays to 0.001 ps (tt, 2026-12-21)
    L += [".options method=trap klu", ".control", "set num_threads=1", f"tran 1p {T_STOP:.4e} 0 {TMAX:.1e}"]
    half = f"{vdd / 2:.4f}"
    for k in range(16):
        L += [f"meas tran dr{k} trig v(a{k}) val={half} rise={MEAS} targ v(y{k}) val={half} rise={MEAS}",
              f"meas tran df{k} trig v(a{k}) val={half} fall={MEAS} targ v(y{k}) val={half} fall={MEAS}"]
    lo, hi = f"{0.2 * vdd:.4f}", f"{0.8 * vdd:.4f}"
    L += [f"meas tran tap_r trig v(a8) val={lo} rise={MEAS} targ v(a8) val={hi} rise={MEAS}",
          f"meas tran tap_f trig v(a8) val={hi} fall={MEAS} targ v(a8) val={lo} fall={MEAS}",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def main():
    hdr, net, d = env('SIGNOFF_HEADER'), env('SIGNOFF_NETLIST'), env('SIGNOFF_DIR')
    os.makedirs(d, exist_ok=True)
    vdd = float(os.environ.get('SIGNOFF_VDD', '1.8'))
    code, txt, rest, path, log = ngspice(d, 'pistep', deck(os.path.abspath(hdr), os.path.abspath(net), vdd))
    if code != 0 or 'Error' in rest or 'error:' in rest.lower():
        sys.exit(f"pistep: ngspice failed on {path}; see {log}")
    v = {}
    for line in txt.splitlines():
        m = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', line.strip())
        if m:
            v[m.group(1)] = float(m.group(2))
    need = [f'd{e}{k}' for k in range(16) for e in 'rf'] + ['tap_r', 'tap_f']
    miss = [k for k in need if k not in v]
    if miss:
        sys.exit(f"pistep: measure failed: {' '.join(miss)} (see {log})")
    dly = [0.5 * (v[f'dr{k}'] + v[f'df{k}']) for k in range(16)]
    st = [dly[k + 1] - dly[k] for k in range(15)]
    for k in range(16):
        print(f"delay_c{k}_ps = {dly[k] * 1e12:.3f}")
    for k in range(15):
        print(f"# step c{k}->c{k + 1}: {st[k] * 1e12:.3f} ps")
    print(f"step_max_ps = {max(st) * 1e12:.3f}")
    print(f"step_min_ps = {min(st) * 1e12:.3f}")
    print(f"range_lo_ps = {(dly[8] - dly[0]) * 1e12:.2f}")
    print(f"range_hi_ps = {(dly[15] - dly[8]) * 1e12:.2f}")
    dd = [(v[f'df{k}'] - v[f'dr{k}']) / T * 100 for k in range(16)]
    print(f"duty_err_pct = {max(abs(x) for x in dd):.3f}")
    print(f"duty_err_c8_pct = {abs(dd[8]):.3f}")
    print(f"# duty change at code 8 (fall minus rise delay, % of T): {dd[8]:+.3f}")
    print(f"tap_edge_ps = {0.5 * (v['tap_r'] + v['tap_f']) * 1e12:.1f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s: {ru.ru_utime + ru.ru_stime:.0f}")


if __name__ == '__main__':
    main()

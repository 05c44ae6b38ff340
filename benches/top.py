"""The whole transistor top (spice/tripler.spice) as an ngspice deck, shared by the benches loop and spacing.

deck(): the top with its supply, the reference (ref_pwl: 200 MHz unless given another period) through 50 ohms with
100 ps edges (optionally with a phase step), every logic pin (hold, hlo, en, arm, rst_n, bias_en, band, codes 8,
the spacing detector's cmp_clk, cmp_sel, chop, spdet_en) driven by a kit inverter as the controller's gates would drive
it (from a PWL, or from the controller's RTL in d_cosim through dac_bridges), a kit inverter's input on each output
to the logic (cmp, vw_lo, vw_hi, ref_lost, tog, gs), 150 fF on clk_out, and the bench's own extra lines; run(): one
ngspice session in $SIGNOFF_DIR, which stops the bench when ngspice fails.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 5e-9                         # 200 MHz reference
TR = 100e-12                     # its edges, 0-100 %
R_SRC = 50                       # its source impedance (ohm)
T_REF0 = 1e-9                    # its first rising edge starts here
TR_LOGIC = 100e-12               # edges of the logic drivers' inputs
RECEIVED = ('cmp', 'vw_lo', 'vw_hi', 'ref_lost', 'tog', 'gs')   # the top's outputs to the logic


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"{os.path.basename(sys.argv[0])}: the environment variable {name} is not set (run it through signoff)")
    return v


def ref_pwl(vdd, duty_frac, t_stop, t_step=None, step=0.0, tper=T):
    """PWL of the reference of period tper: rising edges at T_REF0 + k tper (+ step from t_step on), high for
    duty tper, TR edges."""
    pts = [(0.0, 0.0)]
    k = 0
    while True:
        t0 = T_REF0 + k * tper
        if t_step is not None and t0 >= t_step:
            t0 += step
        if t0 > t_stop:
            break
        t1 = t0 + duty_frac * tper
        pts += [(t0, 0.0), (t0 + TR, vdd), (t1, vdd), (t1 + TR, 0.0)]
        k += 1
    return "PWL(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in pts) + ")"


def logic_pwl(vdd, points):
    """PWL of a driver inverter's input for the pin levels [(t, 0|1), ...] (first at t = 0): the inverse."""
    lvl = lambda b: 0.0 if b else vdd
    out = [(0.0, lvl(points[0][1]))]
    for (t, b), (_, b_prev) in zip(points[1:], points[:-1]):
        if b != b_prev:
            out += [(t, lvl(b_prev)), (t + TR_LOGIC, lvl(b))]
    if len(out) == 1:
        return f"DC {out[0][1]:.4g}"
    return "PWL(" + " ".join(f"{a:.6e} {v:.4g}" for a, v in out) + ")"


# the controller's pins on the top, in the order of its d_cosim output vector (benches/loop_ctrl.sv's dout)
CTRL_OUT = ['cmp_clk', 'cmp_sel', 'chop', 'spdet_en', 'b2', 'b1', 'b0', 'hold', 'hlo', 'en', 'arm'] + \
    [f"c{k}_{b}" for k in (0, 4, 8) for b in (3, 2, 1, 0)] + ['lock', 'lol']
CTRL_IN = ['clk_div', 'rst_n_c', 'ref_lost'] + [f"s_r{k}" for k in range(11, 0, -1)] + \
    [f"s_f{k}" for k in range(11, 0, -1)] + ['tog', 'vw_lo', 'vw_hi', 'cmp', 'gs']
T_RST = 5e-9                     # rst_n rises (the top's and the controller's)
BRIDGE_IN_PS = 20                # adc_bridge delay into the controller: an input gate and its wire
BRIDGE_OUT_PS = 100              # dac_bridge edge into the output gate's input (as TR_LOGIC)


def ctrl_lines(vdd, vvp):
    """The controller (its compiled wrapper vvp, named relative to the run folder) in d_cosim: adc_bridges from
    the top's outputs to the logic, dac_bridges (inverted levels) into the kit inverters that drive its pins."""
    L = [f".model ctlin adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={BRIDGE_IN_PS}e-12 "
         f"fall_delay={BRIDGE_IN_PS}e-12)",
         f".model ctlout dac_bridge(out_low={vdd} out_high=0 t_rise={BRIDGE_OUT_PS}e-12 t_fall={BRIDGE_OUT_PS}e-12)",
         f".model mctl d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
         f"vrst_c rst_n_c 0 PWL(0 0 {T_RST:.3e} 0 {T_RST + TR_LOGIC:.3e} {vdd})",
         "actlin [" + " ".join(CTRL_IN) + "] [" + " ".join(f"d_{n}" for n in CTRL_IN) + "] ctlin",
         "actl [" + " ".join(f"d_{n}" for n in CTRL_IN) + "] [" + " ".join(f"q_{n}" for n in CTRL_OUT) + "] mctl",
         "actlout [" + " ".join(f"q_{n}" for n in CTRL_OUT) + "] [" + " ".join(f"in_{n}" for n in CTRL_OUT)
         + "] ctlout"]
    L += [f"xdrv_{p} in_{p} {p} vdd vss logic_inv" for p in CTRL_OUT]
    # lock and lol leave the IP: the system's input gate on each (inv_1) is their next stage
    L += [f"xsys_{p} {p} sys_{p} vdd vss logic_inv" for p in ('lock', 'lol')]
    return "\n".join(L)


def deck(title, vdd, ref_src, pins, extra, control, ctrl=None, options="method=trap klu"):
    """ref_src: the reference source's waveform (ref_pwl); pins: {pin: [(t, level)]} for hold, hlo, en, arm,
    rst_n, b2, b1, b0 (each driven by a kit inverter; bias_en is on, the codes at 8, arm high unless given); extra: other lines (vctrl
    forcing, .ic); control: the .control body. ctrl: the controller's compiled wrapper (benches/loop_ctrl.sv),
    which then drives every logic pin but rst_n and bias_en through d_cosim (pins are not used). options: the
    deck's .options line."""
    levels = dict(hlo=[(0, 0)], arm=[(0, 1)], rst_n=[(0, 0), (T_RST, 1)], bias_en=[(0, 1)], chi=[(0, 1)],
                  clo=[(0, 0)], cmp_clk=[(0, 0)], cmp_sel=[(0, 0)], chop=[(0, 0)], spdet_en=[(0, 0)])
    levels.update(pins)
    if ctrl:
        levels = {p: lv for p, lv in levels.items() if p in ('rst_n', 'bias_en')}
    drv = "\n".join(f"vin_{p} in_{p} 0 {logic_pwl(vdd, lv)}\nxdrv_{p} in_{p} {p} vdd vss logic_inv"
                    for p, lv in levels.items())
    if ctrl:
        drv += "\n" + ctrl_lines(vdd, ctrl)
    codes = " ".join(f"c{k}_{b}" for k in (0, 4, 8) for b in (3, 2, 1, 0)) if ctrl else \
        "chi clo clo clo chi clo clo clo chi clo clo clo"
    rcv = "\n".join(f"xrcv_{p} {p} rcv_{p} vdd vss logic_inv" for p in RECEIVED)
    return f"""* {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/line.spice
.include {ROOT}/spice/spdet.spice
.include {ROOT}/spice/tripler.spice
* a logic gate's output stage, as the controller drives the pins (sky130_fd_sc_hd inv_1 sizes)
.subckt logic_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends logic_inv
vvdd vdd 0 {vdd}
vvss vss 0 0
* the reference through its source impedance: 50 ohms, 100 ps edges
vref ref_src 0 {ref_src}
rref ref_src ref {R_SRC}
{drv}
* the logic's input gates on the detectors' outputs (inv_1)
{rcv}
{extra}
cload clk_out 0 150f
xtop ref clk_out vctrl b2 b1 b0 hold hlo en arm rst_n bias_en {codes}
+ clk_div s_r1 s_r2 s_r3 s_r4 s_r5 s_r6 s_r7 s_r8 s_r9 s_r10 s_r11
+ s_f1 s_f2 s_f3 s_f4 s_f5 s_f6 s_f7 s_f8 s_f9 s_f10 s_f11
+ cmp_clk cmp_sel chop spdet_en cmp vw_lo vw_hi ref_lost tog gs vdd vss tripler
.options {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


# the kit's xhigh_po resistor body (cell avg) reports a value out of range (inf, or 1e158 squared) on the first
# Newton iteration of the operating point, which then converges (loop bench, tt, ss, ff, 2026-12-20): that
# message alone is not a failure
KNOWN = re.compile(r"Error: [^\n]* out of range for \S+\n\s+in line b\.\S+\.brbody\n")


def known_messages(txt):
    """Print the known resistor-body messages as comments and return the log without them."""
    for m in KNOWN.finditer(txt):
        print("# ngspice: " + " ".join(m.group(0).split()))
    return KNOWN.sub("", txt)


def ngspice(d, name, text, defines=()):
    """Write d/name.cir and run `ngspice -b` on it in d, each of defines set as an ngspice variable before the deck
    is read (-D). Returns (exit code, the log, the log without the kit's known resistor-body messages, which are
    printed as comments, the deck's path, the log's path); the bench judges the run."""
    path = os.path.join(d, name + '.cir')
    with open(path, 'w') as f:
        f.write(text)
    log = os.path.join(d, name + '.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice'] + [a for v in defines for a in ('-D', v)] + ['-b', path], stdout=f,
                           stderr=subprocess.STDOUT, cwd=d)
    txt = open(log).read()
    return r.returncode, txt, known_messages(txt), path, log


def run(name, text, defines=()):
    """Write DIR/name.cir, run ngspice on it in DIR (defines as in ngspice()), return its log; stop the bench if
    ngspice failed."""
    code, txt, rest, path, log = ngspice(env('SIGNOFF_DIR'), name, text, defines)
    if code != 0 or 'Error' in rest or 'error:' in rest.lower():
        sys.exit(f"{os.path.basename(sys.argv[0])}: ngspice failed on {path}; see {log}")
    return txt

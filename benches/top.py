"""The whole transistor top (spice/tripler.spice) as an ngspice deck, shared by the benches loop and spacing.

deck(): the top at 200 MHz with its supply, reference (duty as given), codes 8 (trim off), 150 fF on clk_out
and the bench's own sources for vctrl, hold, en and the band; run(): one ngspice session in $SIGNOFF_DIR,
which stops the bench when ngspice fails.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T = 5e-9                         # 200 MHz reference
TR = 60e-12                      # its edges


def env(name):
    v = os.environ.get(name)
    if v is None:
        sys.exit(f"{os.path.basename(sys.argv[0])}: the environment variable {name} is not set (run it through signoff)")
    return v


def deck(title, vdd, duty_frac, sources, control):
    """sources: the lines that drive vctrl (or not), hold, en and b2 b1 b0; control: the .control body."""
    return f"""* {title}
.include {env('SIGNOFF_HEADER')}
.include {env('SIGNOFF_NETLIST')}
.include {ROOT}/spice/line.spice
.include {ROOT}/spice/tripler.spice
vvdd vdd 0 {vdd}
vvss vss 0 0
vref ref 0 PULSE(0 {vdd} 1n {TR} {TR} {duty_frac * T - TR:.5e} {T:.5e})
vhlo hlo 0 0
vrst rst_n 0 PWL(0 0 20n 0 20.1n {vdd})
vben bias_en 0 {vdd}
{sources}
* codes 8 (trim off): c3 = 1
vc3 chi 0 {vdd}
vc0 clo 0 0
cload clk_out 0 150f
xtop ref clk_out vctrl b2 b1 b0 hold hlo en rst_n bias_en chi clo clo clo chi clo clo clo chi clo clo clo
+ clk_div s_r1 s_r2 s_r3 s_r4 s_r5 s_r6 s_r7 s_r8 s_r9 s_r10 s_r11
+ s_f1 s_f2 s_f3 s_f4 s_f5 s_f6 s_f7 s_f8 s_f9 s_f10 s_f11 vdd vss tripler
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def run(name, text):
    """Write DIR/name.cir, run ngspice on it in DIR, return its log; stop the bench if ngspice failed."""
    d = env('SIGNOFF_DIR')
    path = os.path.join(d, name + '.cir')
    with open(path, 'w') as f:
        f.write(text)
    log = os.path.join(d, name + '.log')
    with open(log, 'w') as f:
        r = subprocess.run(['ngspice', '-b', path], stdout=f, stderr=subprocess.STDOUT, cwd=d)
    txt = open(log).read()
    if r.returncode != 0 or 'Error' in txt or 'error:' in txt.lower():
        sys.exit(f"{os.path.basename(sys.argv[0])}: ngspice failed on {path}; see {log}")
    return txt

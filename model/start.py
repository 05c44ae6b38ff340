"""The model's cold start with the controller's RTL: start(params, corner, fref, workdir) -> lock time and state.

The deck: the model's loop (model/loop.cir: line and filter), its taps as the samplers see them (model/taps.va),
the spacing detector (model/spdet.va: pis from the pi bench's table; the averagers' gain and poles and the offset per
decision and chop state from the model bench's spdet decks when params holds them, sd_lvl, sd_tau1, sd_tau2 and
sd_off, else the architecture's ideal gain, 100 and 30 ns and no offset),
the window comparators (adc_bridge on vctrl at V_lo - 50 mV and V_hi + 50 mV), XSPICE flops for clk_div = ref/4,
the samplers' toggle flop and the comparator's latch, and the controller (model/ctrl_cosim.sv around
rtl/tripler_ctrl.sv) in d_cosim under Icarus. Every XSPICE bridge and gate has 1 ps delays. The loop capacitor
starts empty (vctrl 0 V); rst_n rises at 100 ns; the start time is lock's rise less that.
"""
import os
import re
import subprocess

from model import step as mstep

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
T_RST = 100e-9
# the detector without the model bench's spdet decks: ideal gain, the architecture's poles, no offset (sel, chop:
# 00, 01, 10, 11)
SD_DEFAULT = {'sd_lvl': 1.0, 'sd_tau1': 100e-9, 'sd_tau2': 30e-9, 'sd_off': (0.0, 0.0, 0.0, 0.0)}
RTL = ['model/ctrl_cosim.sv', 'rtl/tc_sync.sv', 'rtl/tc_sample.sv', 'rtl/tc_trim.sv', 'rtl/tc_regs.sv',
       'rtl/tripler_ctrl.sv']


def compile_rtl(workdir):
    """Icarus: the controller and its wrapper into workdir/ctrl.vvp."""
    missing = [f for f in RTL if not os.path.exists(os.path.join(ROOT, f))]
    if missing:
        raise FileNotFoundError("the controller's RTL is missing: " + " ".join(missing))
    vvp = os.path.join(workdir, 'ctrl.vvp')
    r = subprocess.run(['iverilog', '-g2012', '-s', 'ctrl_cosim', '-o', vvp] + [os.path.join(ROOT, f) for f in RTL],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("iverilog failed: " + r.stdout[-600:] + r.stderr[-600:])
    return vvp


def deck(p, fref, vvp, osdi, tstop, duty=0.5, vos=0.0, e4=0.0, e8=0.0, wave=None):
    T = 1.0 / fref
    vdd = p['vdd']
    tps = T * 1e12
    pd = " ".join(f"pd{k}={x:.4f}" for k, x in enumerate(p['pid']))
    s_r = " ".join(f"s_r{k}" for k in range(11, 0, -1))
    s_f = " ".join(f"s_f{k}" for k in range(11, 0, -1))
    codes = " ".join(f"c{n}_{b}" for n in (0, 4, 8) for b in (3, 2, 1, 0))
    sd = {k: p.get(k, v) for k, v in SD_DEFAULT.items()}
    sdp = (f"lvl={sd['sd_lvl']:.5f} tau1={sd['sd_tau1']:.5e} tau2={sd['sd_tau2']:.5e} "
           + " ".join(f"off{s}{c}={x:.4f}" for (s, c), x in zip(((0, 0), (0, 1), (1, 0), (1, 1)), sd['sd_off'])))
    L = [f"* model start ({fref / 1e6:.0f} MHz): the model's loop, taps and spacing detector with the controller's RTL",
         ".control", *[f"pre_osdi {o}" for o in osdi], ".endc",
         mstep.loop_text(p, T),
         "* the reference (its rising edge at 0, T, 2T, ...) and the reference period as a voltage (ps)",
         f"vref refa 0 pulse(0 {vdd} 0 1p 1p {duty * T - 1e-12:.6e} {T:.6e})",
         f"vtper tper 0 {tps:.3f}",
         f"vrst rsta 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + 1e-10:.4e} {vdd})",
         f".model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
         ".model cmpb adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)",
         f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)",
         ".model dac1 dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
         ".model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
         ".model tff d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
         ".model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
         ".model dpu d_pullup",
         "aref [refa rsta] [refd rst_n] adcb",
         "ainv rst_n rst dinv",
         "apu one dpu",
         "* clk_div = ref/4 (div4: two toggle flops, reset by rst_n); the samplers' toggle flop on tap0",
         "adiv1 one refd null rst q1 q1b tff",
         "adiv2 one q1 null rst clkd clkdb tff",
         "atog one refd null null tog togb tff",
         "* the line's taps as the samplers read them, polarity-corrected",
         f".model mtaps taps(vdd={vdd} duty={duty} tps={tps:.3f})",
         "ntaps d tper " + " ".join(f"sr{k}" for k in range(1, 12)) + " " + " ".join(f"sf{k}" for k in range(1, 12))
         + " mtaps",
         "asr [" + " ".join(f"sr{k}" for k in range(11, 0, -1)) + "] [" + s_r + "] adcb",
         "asf [" + " ".join(f"sf{k}" for k in range(11, 0, -1)) + "] [" + s_f + "] adcb",
         "* vwin: vctrl below V_lo - 50 mV, above V_hi + 50 mV",
         f"vwl vwl 0 {p['vlo'] - 0.05:.4f}",
         f"vwh vwh 0 {p['vhi'] + 0.05:.4f}",
         "avwlo [%vd(vwl vctrl)] [vw_lo] cmpb",
         "avwhi [%vd(vctrl vwh)] [vw_hi] cmpb",
         "* spdet: averagers and comparator; the comparator's answer latched on cmp_clk rising",
         f".model mspd spdet(vdd={vdd} tps={tps:.3f} vos={vos} e4={e4} e8={e8} {sdp}",
         f"+ {pd})",
         "nspd d tper c0v c4v c8v selv chopv cmpi mspd",
         "acmpi [cmpi] [cmpd] adcb",
         "acmp cmpd cmp_clk null null cmp cmpn dff",
         "* the controller",
         f".model mctl d_cosim simulation=\"ivlng\" sim_args=[\"{os.path.basename(vvp)}\"]",
         f"actl [clkd rst_n {s_r} {s_f} tog vw_lo vw_hi cmp] "
         f"[cmp_clk cmp_sel chop spdet_en band2 band1 band0 hold_d hlo_d pfd_en {codes} lock lol st3 st2 st1 st0] mctl",
         "* its outputs: band, clamps, PFD enable (released on a reference rising edge), codes, select, chop, flags",
         "apen pfd_en refd null null pen_d pen_n dff",
         "adac [band2 band1 band0 hold_d hlo_d pen_d cmp_sel chop lock lol spdet_en] "
         "[b2 b1 b0 hold hlo pen selv chopv locka lola spdeta] dacb",
         "adc1 [" + codes + "] [" + " ".join(f"{c}a" for c in codes.split()) + "] dac1",
         *[f"bc{n}v c{n}v 0 v=8*v(c{n}_3a)+4*v(c{n}_2a)+2*v(c{n}_1a)+v(c{n}_0a)" for n in (0, 4, 8)],
         "* the sequencer's state as a number (for the waveforms only)",
         "adst [st3 st2 st1 st0] [st3a st2a st1a st0a] dac1",
         "bstv stv 0 v=8*v(st3a)+4*v(st2a)+2*v(st1a)+v(st0a)",
         ".ic v(vctrl)=0",
         # only the vectors read below are kept: a start holds about 450 000 time points (model bench, tt, 200 MHz)
         ".save v(vctrl) v(d) v(stv) v(b2) v(b1) v(b0) v(hold) v(hlo) v(pen) v(spdeta) v(c0v) v(c4v) v(c8v) v(locka) "
         "v(lola)",
         ".options method=trap",
         ".control", "set num_threads=1",
         # the run stops when lock rises (or at tstop); the state is read at its last point
         f"stop when v(locka) > {vdd / 2}",
         f"tran {T / 20:.4e} {tstop:.4e} 0 {T / 10:.4e}",
         f"meas tran tlock when v(locka)={vdd / 2} rise=1",
         f"meas tran tacq when v(pen)={vdd / 2} rise=1",
         f"meas tran ttrim when v(spdeta)={vdd / 2} rise=1",
         # the band the search and the long-end trial leave, read when the PFD is first enabled
         *[f"meas tran {k}a find v({k}) when v(pen)={vdd / 2} rise=1" for k in ('b2', 'b1', 'b0')],
         "let nl = length(time) - 1",
         *[f"let {k} = {e}[nl]" for k, e in (('vc_end', 'v(vctrl)'), ('b2e', 'v(b2)'), ('b1e', 'v(b1)'),
                                               ('b0e', 'v(b0)'), ('c0e', 'v(c0v)'), ('c4e', 'v(c4v)'),
                                               ('c8e', 'v(c8v)'), ('lole', 'v(lola)'), ('de', 'v(d)'),
                                               ('tend', 'time'))],
         *[f'echo "{k} = $&{k}"' for k in ('vc_end', 'b2e', 'b1e', 'b0e', 'c0e', 'c4e', 'c8e', 'lole', 'de', 'tend')],
         # the waveforms on the run's print step (T/20), last: linearize makes a new current plot
         *(["set wr_singlescale", "set wr_vecnames",
            "linearize v(vctrl) v(d) v(stv) v(b2) v(b1) v(b0) v(hold) v(hlo) v(pen) v(spdeta) v(c0v) v(c4v) v(c8v) "
            "v(locka) v(lola)",
            f"wrdata {wave} v(vctrl) v(d) v(stv) v(b2) v(b1) v(b0) v(hold) v(hlo) v(pen) v(spdeta) v(c0v) v(c4v) "
            "v(c8v) v(locka) v(lola)"] if wave else []),
         ".endc", ".end"]
    return "\n".join(L) + "\n"


def start(p, corner, fref, workdir, tstop=30e-6, duty=0.5, vos=0.0, e4=0.0, e8=0.0, wave=False, osdi=None):
    """Run the cold start at reference fref; returns {'start_us': lock's rise after reset (us) or None, 'acq_us' and
    'trim_us' (pfd_en's and spdet_en's first rise), 'band_acq' (the band when the PFD is first enabled, or None), and
    at the end 'band', 'codes', 'vctrl', 'lol', 'd_ps'}. wave: write the waveforms to start.dat in the run's folder
    on a T/20 grid (vctrl, the line's stage delay d, the sequencer's state, band, clamps, PFD enable, spdet_en, codes,
    lock, lol). osdi: the models compiled once (model/step.py compile_va) for several starts, else compiled here."""
    wd = os.path.join(workdir, f"start_{fref / 1e6:.0f}")
    os.makedirs(wd, exist_ok=True)
    osdi = osdi or mstep.compile_va(wd)
    vvp = compile_rtl(wd)
    path = os.path.join(wd, 'start.cir')
    open(path, 'w').write(deck(p, fref, vvp, osdi, tstop, duty, vos, e4, e8,
                               os.path.join(wd, 'start.dat') if wave else None))
    r = subprocess.run(['ngspice', '-b', path], capture_output=True, text=True, cwd=wd)
    log = r.stdout + r.stderr
    open(os.path.join(wd, 'start.log'), 'w').write(log)
    if r.returncode != 0 or re.search(r'^\s*error|error:', log, re.I | re.M):
        raise RuntimeError(f"model.start: ngspice failed at {fref / 1e6:.0f} MHz; see {wd}/start.log")
    m = {}
    for line in log.splitlines():
        g = re.match(r'^(\w+)\s*=\s*([-+0-9.eE]+)', line.strip())
        if g:
            m[g.group(1).lower()] = float(g.group(2))
    need = ['vc_end', 'b2e', 'b1e', 'b0e', 'c0e', 'c4e', 'c8e', 'lole', 'de']
    if any(k not in m for k in need):
        raise RuntimeError(f"model.start: a measure failed at {fref / 1e6:.0f} MHz; see {wd}/start.log")
    vdd = p['vdd']
    band = 4 * (m['b2e'] > vdd / 2) + 2 * (m['b1e'] > vdd / 2) + (m['b0e'] > vdd / 2)
    since = (lambda k: None if k not in m else (m[k] - T_RST) * 1e6)
    acq = None
    if all(f'{k}a' in m for k in ('b2', 'b1', 'b0')) and 'tacq' in m:
        acq = int(4 * (m['b2a'] > vdd / 2) + 2 * (m['b1a'] > vdd / 2) + (m['b0a'] > vdd / 2))
    return {'start_us': since('tlock'), 'acq_us': since('tacq'), 'trim_us': since('ttrim'), 'band': int(band),
            'band_acq': acq,
            'codes': [int(round(m[f'c{n}e'])) for n in (0, 4, 8)], 'vctrl': m['vc_end'],
            'lol': int(m['lole'] > vdd / 2), 'd_ps': m['de']}


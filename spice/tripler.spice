* aleph-tripler: the analog top. Hand-written SPICE over the xschem leaves (cells/) and the line (line.spice).
*
* ref -> line (ibuf, d0..d12, dummy d13) -> taps 0..12. Every tap carries the same load (R6): the next dcell,
* one pi input (real at taps 0, 2, 4, 6, 8, 10; a replica of the pi's input inverter, cell dpi, elsewhere),
* one tbuf input (tap0: the samplers' clocks; taps 1..11: that tap's data to its two samplers, so clock and
* data pass through equal buffers; tap12: a dummy) and one PFD input (the real PFD at taps 0 and 12; a
* replica of its input inverter, cell dpfd, elsewhere).
* pi0 (taps 0, 2), pi4 (4, 6), pi8 (8, 10) -> p0 p4 p8 -> xor3 -> obuf -> clk_out (3 f_ref).
* pfd (tap0 against tap12) -> cp (currents k x Is, replica-matched; hold clamps vctrl to V_hi, hlo to V_lo)
* -> loopcap -> vctrl -> lctl (Is = G (vctrl - Vt) + floor from biasgen) -> vbn/vbp of every dcell, and the
* copy of Is that sets the pump current.
* Samplers: 11 sflops on tap0 rising (clk tbuf out), 11 on tap0 falling (tbuf outb); odd taps are inverted in
* the line, so their corrected sample is qb (R1). s_rK / s_fK: corrected tap K sampled on tap0 rising / falling.
* tog: the samplers' toggle flop on clkr (the false-lock check reads it). gs: gapdet, a toggle flop on tap12's dummy
* tbuf output against tog, their XOR sampled on clkf (tap0 falling): it changes level for one period after a missing
* reference pulse (the logic flags that); its sampler on clkf balances tog's flop on clkr.
* Until the logic drives them, band, codes, hold, hlo, en, arm (the PFD's arming, high once the controller finds
* the loop locked), rst_n and the detectors' pins are ports.

.subckt tripler ref clk_out vctrl b2 b1 b0 hold hlo en arm rst_n bias_en
+ c0_3 c0_2 c0_1 c0_0 c4_3 c4_2 c4_1 c4_0 c8_3 c8_2 c8_1 c8_0
+ clk_div s_r1 s_r2 s_r3 s_r4 s_r5 s_r6 s_r7 s_r8 s_r9 s_r10 s_r11
+ s_f1 s_f2 s_f3 s_f4 s_f5 s_f6 s_f7 s_f8 s_f9 s_f10 s_f11
+ cmp_clk cmp_sel chop spdet_en cmp vw_lo vw_hi ref_lost tog gs vdd vss

* delay line and its control
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vbn vbp b2 b1 b0 vdd vss line
xbias bias_en ib1 ib2 ib3 ib4 vdd vss biasgen
xlctl vctrl ib1 vbn vbp is vdd vss lctl

* spacing detector (spice/spdet.spice), vctrl's window comparators, reference detector; biased by ib2..ib4
xspdet p0 p4 p8 cmp_clk cmp_sel chop spdet_en ib2 cmp vdd vss spdet
xvwin vctrl ib3 vw_lo vw_hi vdd vss vwin
xrefdet clk_div ib4 ref_lost vdd vss refdet

* phase detector, pump, loop capacitor
xpfd tap0 tap12 en arm up upb dn dnb vdd vss pfd
xcp up upb dn dnb hold hlo is vctrl vdd vss cp
xcap vctrl vss loopcap

* phase interpolators at taps 0, 4, 8 (blending taps k and k+2); every other tap gets a pi input replica
xpi0 tap0 tap2 c0_3 c0_2 c0_1 c0_0 p0 vdd vss pi
xpi4 tap4 tap6 c4_3 c4_2 c4_1 c4_0 p4 vdd vss pi
xpi8 tap8 tap10 c8_3 c8_2 c8_1 c8_0 p8 vdd vss pi
xdpi1 tap1 vdd vss dpi
xdpi3 tap3 vdd vss dpi
xdpi5 tap5 vdd vss dpi
xdpi7 tap7 vdd vss dpi
xdpi9 tap9 vdd vss dpi
xdpi11 tap11 vdd vss dpi
xdpi12 tap12 vdd vss dpi

* edge combiner and output buffer
xxor p0 p4 p8 x3 vdd vss xor3
xobuf x3 clk_out vdd vss obuf

* a PFD input replica on each of taps 1..11 (the real PFD's inputs are on taps 0 and 12)
xdpfd1 tap1 vdd vss dpfd
xdpfd2 tap2 vdd vss dpfd
xdpfd3 tap3 vdd vss dpfd
xdpfd4 tap4 vdd vss dpfd
xdpfd5 tap5 vdd vss dpfd
xdpfd6 tap6 vdd vss dpfd
xdpfd7 tap7 vdd vss dpfd
xdpfd8 tap8 vdd vss dpfd
xdpfd9 tap9 vdd vss dpfd
xdpfd10 tap10 vdd vss dpfd
xdpfd11 tap11 vdd vss dpfd

* tap buffers: tap0's (tbufc: tbuf's input stage, output stages for the samplers' clock load) clocks the
* samplers; taps 1..11 carry data; tap12's is a dummy
xtb0 tap0 clkr clkf vdd vss tbufc
xtb1 tap1 dt1 dtb1 vdd vss tbuf
xtb2 tap2 dt2 dtb2 vdd vss tbuf
xtb3 tap3 dt3 dtb3 vdd vss tbuf
xtb4 tap4 dt4 dtb4 vdd vss tbuf
xtb5 tap5 dt5 dtb5 vdd vss tbuf
xtb6 tap6 dt6 dtb6 vdd vss tbuf
xtb7 tap7 dt7 dtb7 vdd vss tbuf
xtb8 tap8 dt8 dtb8 vdd vss tbuf
xtb9 tap9 dt9 dtb9 vdd vss tbuf
xtb10 tap10 dt10 dtb10 vdd vss tbuf
xtb11 tap11 dt11 dtb11 vdd vss tbuf
xtb12 tap12 dt12 dtb12 vdd vss tbuf
* each data tbuf's outb carries what tap0's would per sampler input: two 0.42/0.84 inverter gates, about
* 4 fF (sampler bench, tbuf delay table), so data and clock tbufs are the same circuit under the same load
cdtb1 dtb1 vss 4f
cdtb2 dtb2 vss 4f
cdtb3 dtb3 vss 4f
cdtb4 dtb4 vss 4f
cdtb5 dtb5 vss 4f
cdtb6 dtb6 vss 4f
cdtb7 dtb7 vss 4f
cdtb8 dtb8 vss 4f
cdtb9 dtb9 vss 4f
cdtb10 dtb10 vss 4f
cdtb11 dtb11 vss 4f
* the tbuf on tap12 drives what a data tbuf drives: on out gapdet's toggle flop clock input (one sampler input,
* about 2 fF) and 2 fF for the second, 4 fF on outb. An open output is a net with no wire, which no layout has (in
* the line deck at ff, open tbuf outputs also took 2.6 times the Newton iterations a time point)
cdt12 dt12 vss 2f
cdtb12 dtb12 vss 4f

* samplers: even taps give q, odd taps qb (the corrected sample)
xsr1 dt1 clkr sr1q s_r1 vdd vss sflop
xsf1 dt1 clkf sf1q s_f1 vdd vss sflop
xsr2 dt2 clkr s_r2 sr2b vdd vss sflop
xsf2 dt2 clkf s_f2 sf2b vdd vss sflop
xsr3 dt3 clkr sr3q s_r3 vdd vss sflop
xsf3 dt3 clkf sf3q s_f3 vdd vss sflop
xsr4 dt4 clkr s_r4 sr4b vdd vss sflop
xsf4 dt4 clkf s_f4 sf4b vdd vss sflop
xsr5 dt5 clkr sr5q s_r5 vdd vss sflop
xsf5 dt5 clkf sf5q s_f5 vdd vss sflop
xsr6 dt6 clkr s_r6 sr6b vdd vss sflop
xsf6 dt6 clkf s_f6 sf6b vdd vss sflop
xsr7 dt7 clkr sr7q s_r7 vdd vss sflop
xsf7 dt7 clkf sf7q s_f7 vdd vss sflop
xsr8 dt8 clkr s_r8 sr8b vdd vss sflop
xsf8 dt8 clkf s_f8 sf8b vdd vss sflop
xsr9 dt9 clkr sr9q s_r9 vdd vss sflop
xsf9 dt9 clkf sf9q s_f9 vdd vss sflop
xsr10 dt10 clkr s_r10 sr10b vdd vss sflop
xsf10 dt10 clkf s_f10 sf10b vdd vss sflop
xsr11 dt11 clkr sr11q s_r11 vdd vss sflop
xsf11 dt11 clkf sf11q s_f11 vdd vss sflop

* the samplers' toggle flop (clkr) and the gap flag (gapdet: tap12's toggle flop, the XOR with tog, sampled on
* clkf): each clock carries 11 sflops and one flop clock input of the same circuit
xtflop clkr tog vdd vss tflop
xgap dt12 tog clkf gs vdd vss gapdet

* the logic's clock
xdiv ref rst_n clk_div vdd vss div4

* estimated wire loads (no layout yet; met1/met2 about 0.12 fF/um with fringe and vias, as in line.spice):
* vctrl runs cp -> loopcap -> lctl and on to the window comparators, about 150 um: 18 fF
cw_vctrl vctrl vss 18f
* the samplers' clocks run from tap0's tbuf along the bank of 22 sflops and the toggle flop, about 200 um each
cw_clkr clkr vss 24f
cw_clkf clkf vss 24f
* each sampler data net, from its tap's tbuf beside the line to its two sflops in the bank: about 35 um
cw_dt1 dt1 vss 4f
cw_dt2 dt2 vss 4f
cw_dt3 dt3 vss 4f
cw_dt4 dt4 vss 4f
cw_dt5 dt5 vss 4f
cw_dt6 dt6 vss 4f
cw_dt7 dt7 vss 4f
cw_dt8 dt8 vss 4f
cw_dt9 dt9 vss 4f
cw_dt10 dt10 vss 4f
cw_dt11 dt11 vss 4f
* pi outputs to xor3: the three pis stand in one column abutting xor3's west side (5.3 um a pi, 15.9 um in all;
* layout/pi.tcl, layout/xor3.tcl), each route matched to about 15 um, the longest one's length: 2 fF. The
* wiring inside pi and xor3 is drawn and extracted; these routes between the blocks stay estimates until the top
* is drawn.
cw_p0 p0 vss 2f
cw_p4 p4 vss 2f
cw_p8 p8 vss 2f
* xor3 to obuf, which abuts its east side: about 5 um
cw_x3 x3 vss 1f
* the detectors' outputs to the logic, about 200 um each (cmp's wire is in spdet.spice)
cw_vwlo vw_lo vss 24f
cw_vwhi vw_hi vss 24f
cw_rlost ref_lost vss 24f
cw_tog tog vss 24f
cw_gs gs vss 24f
* obuf to the ADC's clock pin, about 150 um (the ADC's own 150 fF is the bench's)
cw_out clk_out vss 18f
.ends tripler

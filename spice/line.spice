* line: reference buffer and the thirteen current-starved stages of the DLL, with the dummy load.
* ref -> ibuf -> n_in -> d0 -> tap0 -> d1 -> tap1 ... d12 -> tap12 -> d13 (dummy) -> n_dum -> d14 (dummy).
* The dcells invert: tap k has polarity (-1)^k of tap0; tap0 -> tap12 spans the 12 stages d1..d12.
* Every tap 0..12 sees the next dcell's input here; the consumers (pi, tbuf/sflop, pfd inputs) are hung on
* the taps at the top level. n_dum gets the same load a tap gets: d14's input and one input of each consumer
* (the dpi and dpfd replicas and a tbuf), so d13 loads tap12 as d_{k+1} loads tap k.
* vbn, vbp come from lctl; b2 b1 b0 select the band (0 = fastest).
.subckt line ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 vbn vbp b2 b1 b0 vdd vss
xib  ref   n_in  vdd vss ibuf
xd0  n_in  tap0  vbn vbp b2 b1 b0 vdd vss dcell
xd1  tap0  tap1  vbn vbp b2 b1 b0 vdd vss dcell
xd2  tap1  tap2  vbn vbp b2 b1 b0 vdd vss dcell
xd3  tap2  tap3  vbn vbp b2 b1 b0 vdd vss dcell
xd4  tap3  tap4  vbn vbp b2 b1 b0 vdd vss dcell
xd5  tap4  tap5  vbn vbp b2 b1 b0 vdd vss dcell
xd6  tap5  tap6  vbn vbp b2 b1 b0 vdd vss dcell
xd7  tap6  tap7  vbn vbp b2 b1 b0 vdd vss dcell
xd8  tap7  tap8  vbn vbp b2 b1 b0 vdd vss dcell
xd9  tap8  tap9  vbn vbp b2 b1 b0 vdd vss dcell
xd10 tap9  tap10 vbn vbp b2 b1 b0 vdd vss dcell
xd11 tap10 tap11 vbn vbp b2 b1 b0 vdd vss dcell
xd12 tap11 tap12 vbn vbp b2 b1 b0 vdd vss dcell
* dummies: d13 loads tap12 exactly as d_{k+1} loads tap k; d14 and the consumer inputs load d13 as a tap is loaded
xd13 tap12 n_dum  vbn vbp b2 b1 b0 vdd vss dcell
xd14 n_dum n_dum2 vbn vbp b2 b1 b0 vdd vss dcell
xdum_pi n_dum vdd vss dpi
xdum_pfd n_dum vdd vss dpfd
xdum_tb n_dum n_dumt n_dumtb vdd vss tbuf
* and its outputs carry a data tbuf's loads (two sampler inputs, about 4 fF each side), as at the top
cdumt n_dumt vss 4f
cdumtb n_dumtb vss 4f
* estimated wire loads (no layout yet): each tap runs about 40 um on met1/met2 to its four inputs (next dcell,
* pi or its replica, tbuf, PFD or its replica), about 0.12 fF/um with fringe and vias: 5 fF a tap; n_in about
* 15 um from ibuf to d0: 2 fF; the dummy tap the same 5 fF as a real one
cw_in n_in vss 2f
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_tap6 tap6 vss 5f
cw_tap7 tap7 vss 5f
cw_tap8 tap8 vss 5f
cw_tap9 tap9 vss 5f
cw_tap10 tap10 vss 5f
cw_tap11 tap11 vss 5f
cw_tap12 tap12 vss 5f
cw_dum n_dum vss 5f
* vbn and vbp run the length of the line and on to lctl, about 180 um of met2 each: 20 fF
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
.ends line

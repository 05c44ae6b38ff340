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
.ends line

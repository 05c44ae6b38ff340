* spdet: the spacing detector. Three averagers (cell avg) of p0^p4, p4^p8, p8^p0 and the clocked comparator
* (cell scmp) behind its decision select and chopping swap.
*   cmp_sel 0: cmp = 1 when 2 A80 > A04 + A48 (t8 - t0 < 2T/3: p8 early); cmp_sel 1: cmp = 1 when A04 > A48
*   (t4 - t0 > t8 - t4: p4 late); chop 1 swaps the comparator's inputs, so the same spacing gives the inverted answer,
*   and swaps each averager's two inputs ahead of its gates (the XOR is symmetric: same average, but the input
*   gates' and XOR branches' mismatch changes sign), so the chopped midpoint removes the averagers' offset as
*   well as the comparator's. The averagers then settle for a few tau1 after each chop change, as after a code.
* Each phase drives two averager inputs (through a swap, one NAND gate 2/2 and two transmission gates' drains
* each): 25.4 fF a phase by charge with spdet_en low (a 1.8 V, 100 ps edge draws 67.4 fC with the wire), about
* 21.8 fF as the pi's delay sees it (spur bench check, tt, 2026-12-21); the same on p0, p4, p8.
* spdet_en low: the averagers' gates stop and the comparator rests with its bias cut: no current.
* ib: 10 uA sunk by biasgen (ib2) from the comparator's bias diode.
* Estimated wire loads (not extracted): each averager input about 50 um of met1 (6 fF) from the phase's trunk, so
* 12 fF on each phase; each averager output to the comparator about 100 um of met1 (12 fF, beside 0.6 pF); the
* comparator's strobe, select, chop and enable about 100 um each (12 fF); cmp to the logic about 200 um (24 fF).

.subckt spdet p0 p4 p8 cmp_clk cmp_sel chop spdet_en ib cmp vdd vss
xa04 p0 p4 spdet_en chop a04 vdd vss avg
xa48 p4 p8 spdet_en chop a48 vdd vss avg
xa80 p8 p0 spdet_en chop a80 vdd vss avg
xcmp a04 a48 a80 cmp_sel chop cmp_clk spdet_en ib cmp vdd vss scmp
* estimated wire loads
cw_p0 p0 vss 12f
cw_p4 p4 vss 12f
cw_p8 p8 vss 12f
cw_a04 a04 vss 12f
cw_a48 a48 vss 12f
cw_a80 a80 vss 12f
cw_clk cmp_clk vss 12f
cw_sel cmp_sel vss 12f
cw_chop chop vss 12f
cw_en spdet_en vss 12f
cw_cmp cmp vss 24f
.ends spdet

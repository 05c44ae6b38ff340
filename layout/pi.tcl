# pi: the phase trim (cells/pi.sch), drawn by Magic in batch from the kit's device generators.
#
# Floorplan and ports. One CMOS row 5.3 um high: vss on met1 along the bottom edge and vdd on met1 along
# the top edge, both across the whole width, so pi cells stack in a column and abut rail to rail (every
# other one mirrored, so that vdd meets vdd and vss meets vss). Taps a and b enter on met2 at the WEST
# edge; the code bits c3..c0 enter on met3 at the SOUTH edge (the logic lies south); y leaves on met2 at
# the EAST edge toward xor3. West to east: I2B I1B | I1A I2A, n2's DAC units, I3, n3's DAC units, I4, then
# the code drivers (C, D and E of each bit), bit 0 first.
#
# Orientation and diffusion. Every device has vertical gates, nMOS below a 1.2 um channel and pMOS above
# it; the n and p fingers of a column share one poly gate across the channel, which carries the gate
# contacts and short met1 straps. Fingers of one device share their source and drain diffusions (the
# generator's pitch, 0.48 um); wide pMOS are folded into equal fingers (3.2 = 4 x 0.8, 1.8 = 2 x 0.9), the
# nMOS partner lying under one of them; I4 is 4 x 1.0 um of pMOS over 2 x 0.84 um of nMOS.
#
# Matching. b's path (I1B, I2B) is the mirror image of a's (I1A, I2A) about the gap between I1B and I1A,
# where both gate contacts sit; a and b come from the west edge on met2 runs that differ by 0.6 um
# (1.90 and 1.89 fF of wiring: signoff run signoff/pi.toml, pex, 2026-12-21). The DAC units of n2 and
# of n3 are two translated copies of one array: bit k is 2^k unit gates (0.42/0.15) on one n strip,
# whose sources and drains are all cd_k, and one p strip, all ce_k, so every unit has the same
# orientation and neighbours as its twin on the other node. Each node's units sit between its driver
# and its load (I2A..I3 for n2, I3..I4 for n3), so n2 and n3 are short (about 10 um each, on li1
# strapped by met1), never run side by side (0.15 fF between them, same run) and carry no other wire.
# The three pi instances of the top are this one cell.
#
# Guard rings: none around single devices: a continuous p tap under vss and n tap under vdd along the whole
# row (as in the kit's standard cells) keep every device within 2 um of its tap; one nwell for all pMOS.
# Wires: minimum width for signals (li1 0.17, met1 0.23 over contacts, met2 0.14, met3 0.3 for the code
# entries), met1 rails 0.48 um wide, which hold a row of tap contacts under them and carry the row's
# switching current with a wide margin.

proc f {v} { return [format %.3f $v] }
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# li1 to met1 contact (mcon), with met1 0.03 over it at the sides, 0.06 at the ends
proc mcon {x y} {
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
}
# met1 to met2 via (Magic draws the via area 0.26 with both metals); both metals 0.03 more along x
proc via1 {x y} {
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}
# poly contact with its li1 pad, and an mcon on it
proc pcon {x y} {
    rect poly [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect pc [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect li [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    mcon $x $y
}
# A port label on the shape just drawn, numbered in the schematic's order (a b c3 c2 c1 c0 y vdd vss)
proc pin {name side layer} {
    label $name $side $layer
    port make [expr {[lsearch {a b c3 c2 c1 c0 y vdd vss} $name] + 1}]
}
proc track {y x1 x2} {
    rect m2 [expr {min($x1,$x2)-0.16}] [expr {$y-0.07}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.07}]
}
proc vm1 {x y1 y2} { rect m1 [expr {$x-0.115}] [expr {min($y1,$y2)}] [expr {$x+0.115}] [expr {max($y1,$y2)}] }
proc hm1 {y x1 x2} {
    rect m1 [expr {min($x1,$x2)-0.115}] [expr {$y-0.115}] [expr {max($x1,$x2)+0.115}] [expr {$y+0.115}]
}

# Row geometry (um)
set P 0.48            ;# finger pitch of the generator at L = 0.15 (contact between every two gates)
set NTOP 2.0          ;# nMOS diffusion tops, aligned
set PBOT 3.2          ;# pMOS diffusion bottoms, aligned; channel 1.2 um between
set H 5.3             ;# cell height: rails at 0..0.48 and 4.82..5.3
set NPAD [expr {$NTOP+0.275}]   ;# row of the unit gates' contacts in the channel (0.19 from the nMOS)
set TN {0.80 1.15 1.50 1.85}    ;# met2 tracks of cd0..cd3 (under the nMOS)
set TP {3.45 3.80 4.15 4.50}    ;# met2 tracks of ce0..ce3 (over the pMOS)
set YCB 2.25          ;# met2: cb_k from the code inverter to its E buffer
set YY 3.05           ;# met2: y to the east edge

set cells [dict create]
# Place a generated device with its centre at (x, y): returns nothing; the cell is made once per size.
proc dev {inst type w nf x y args} {
    global cells
    set key "$type $w $nf $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l 0.15 m 1 nf $nf \
            guard 0 full_metal 0 viasrc 0 viadrn 0 viagate 0 {*}$args]
    }
    load pi
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    getcell [dict get $cells $key] child 0 0 parent [f $x]um [f $y]um
    identify $inst
    select clear
    # Magic reports a failed placement without raising an error: check that the device is there
    if {[instance list celldef $inst] ne [dict get $cells $key]} { error "device $inst was not placed" }
}
# Source/drain contact x of a device whose first gate is at g0: nf = 1 puts them 0.22 from the gate
proc sdx {g0 nf i} {
    if {$nf == 1} { return [expr {$g0 + ($i == 0 ? -0.22 : 0.22)}] }
    return [expr {$g0 - 0.24 + $i*0.48}]
}

# A group: pMOS of nfp fingers (wp) from gate g0, nMOS of nfn fingers (wn) from gate g0 + j*P.
# Returns a dict with the S/D contact points, so the caller wires them.
proc group {name g0 nfp wp nfn wn j} {
    global P NTOP PBOT
    set yp [expr {$PBOT + $wp/2.0}]
    set yn [expr {$NTOP - $wn/2.0}]
    set gn [expr {$g0 + $j*$P}]
    # No gate contacts from the generator (it would put them above and below alternate fingers, half of
    # them outside the channel): the gates are joined and contacted in the channel by the caller.
    dev MP$name pfet $wp $nfp [expr {$g0 + ($nfp-1)*$P/2.0}] $yp topc 0 botc 0 min_allc 0
    dev MN$name nfet $wn $nfn [expr {$gn + ($nfn-1)*$P/2.0}] $yn topc 0 botc 0 min_allc 0
    set ps {}; set ns {}
    for {set i 0} {$i <= $nfp} {incr i} { lappend ps [sdx $g0 $nfp $i] }
    for {set i 0} {$i <= $nfn} {incr i} { lappend ns [sdx $gn $nfn $i] }
    return [dict create g0 $g0 gl [expr {$g0 + ($nfp-1)*$P}] yp $yp yn $yn ps $ps ns $ns \
        first [expr {min([lindex $ps 0],[lindex $ns 0])}] last [expr {max([lindex $ps end],[lindex $ns end])}]]
}
# Rails: a source contact strapped on met1 to its rail
proc tovss {x y} { mcon $x $y; vm1 $x 0.3 $y }
proc tovdd {x y} { global H; mcon $x $y; vm1 $x $y [expr {$H-0.3}] }
# One gate for the whole group: poly over the channel from the first to the last finger, out to the tab at xt
proc plate {grp xt} {
    global NTOP PBOT P
    for {set gx [dict get $grp g0]} {$gx < [dict get $grp gl]+0.01} {set gx [expr {$gx+$P}]} {
        rect poly [expr {$gx-0.075}] [expr {$NTOP+0.11}] [expr {$gx+0.075}] [expr {$PBOT-0.05}]
    }
    set x1 [expr {min([dict get $grp g0]-0.165, $xt-0.165)}]
    set x2 [expr {max([dict get $grp gl]+0.165, $xt+0.165)}]
    rect poly $x1 [expr {$NTOP+0.11}] $x2 [expr {$PBOT-0.155}]
}

# The DAC units of one node (n2 or n3): bit k is 2^k unit gates on one n strip (sources and drains all cd_k)
# and one p strip (all ce_k). A poly bar in the channel joins the gates, with a contact over every finger,
# strapped by li1 and met1. Returns the x where the next group may start.
proc units {node x} {
    global P NTOP PBOT NPAD TN TP
    foreach k {0 1 2 3} {
        set u [expr {1 << $k}]
        set g [group U${node}_$k [expr {$x + ($u == 1 ? 0.22 : 0.24)}] $u 0.42 $u 0.42 0]
        set ps [dict get $g ps]; set ns [dict get $g ns]; set yp [dict get $g yp]; set yn [dict get $g yn]
        for {set i 0} {$i < $u} {incr i} {
            set gx [expr {[dict get $g g0] + $i*$P}]
            rect poly [expr {$gx-0.075}] [expr {$NTOP+0.11}] [expr {$gx+0.075}] [expr {$PBOT-0.05}]
            pcon $gx $NPAD
        }
        if {$k == 0} { set gfirst [dict get $g g0] }
        foreach xs $ns { mcon $xs $yn }
        foreach xs $ps { mcon $xs $yp }
        hm1 $yn [lindex $ns 0] [lindex $ns end]
        hm1 $yp [lindex $ps 0] [lindex $ps end]
        set xm [lindex $ns [expr {$u/2}]]
        rect m1 [expr {$xm-0.16}] [lindex $TN $k] [expr {$xm+0.16}] $yn; via1 $xm [lindex $TN $k]
        rect m1 [expr {$xm-0.16}] $yp [expr {$xm+0.16}] [lindex $TP $k]; via1 $xm [lindex $TP $k]
        global unitx
        lappend unitx($k) $xm
        set x [expr {[dict get $g last]+0.6}]
    }
    set glast [dict get $g gl]
    rect poly [expr {$gfirst-0.165}] [expr {$NPAD-0.165}] [expr {$glast+0.165}] [expr {$NPAD+0.165}]
    rect li [expr {$gfirst-0.165}] [expr {$NPAD-0.085}] [expr {$glast+0.165}] [expr {$NPAD+0.085}]
    return $x
}

# An inverter of two p fingers and one n finger under p finger j (I2A, I2B, I3, I4): sources to the rails,
# the drain strapped across the channel on met1. Returns the group, with the drain's x as xd.
proc inv {name g0 wp wn j} {
    set g [group $name $g0 2 $wp 1 $wn $j]
    set ns [dict get $g ns]; set ps [dict get $g ps]; set yn [dict get $g yn]; set yp [dict get $g yp]
    tovss [lindex $ns $j] $yn
    tovdd [lindex $ps 0] $yp
    tovdd [lindex $ps 2] $yp
    set xd [lindex $ns [expr {1-$j}]]; set xdp [lindex $ps 1]
    mcon $xd $yn; mcon $xdp $yp
    rect m1 [expr {min($xd,$xdp)-0.115}] $yn [expr {max($xd,$xdp)+0.115}] $yp
    return [dict set g xd $xdp]
}

# An inverter of nfp p fingers (wp) over nfn n fingers (wn), both even, the n fingers under the first nfn p
# fingers (I4): even contacts are sources to the rails, odd ones drains; a drain over an n drain joins it
# across the channel on met1, the other p drains come down to a met1 strap at 2.65 in the channel. Returns
# the group, with the first drain's x as xd.
proc invw {name g0 nfp wp nfn wn} {
    set g [group $name $g0 $nfp $wp $nfn $wn 0]
    set ns [dict get $g ns]; set ps [dict get $g ps]; set yn [dict get $g yn]; set yp [dict get $g yp]
    for {set i 0} {$i <= $nfp} {incr i} {
        set xs [lindex $ps $i]
        if {$i % 2 == 0} {
            tovdd $xs $yp
            if {$i <= $nfn} { tovss [lindex $ns $i] $yn }
            continue
        }
        mcon $xs $yp
        if {$i <= $nfn} {
            mcon [lindex $ns $i] $yn
            vm1 $xs [expr {$yn-0.145}] [expr {$yp+0.145}]
        } else {
            vm1 $xs 2.65 [expr {$yp+0.145}]
        }
    }
    if {$nfp > 2} { hm1 2.65 [lindex $ps 1] [lindex $ps [expr {$nfp-1}]] }
    return [dict set g xd [lindex $ps 1]]
}

proc draw {} {
    global P NTOP PBOT H NPAD TN TP YCB YY unitx
    # start from nothing: a pi.mag left by an earlier run would be read back
    file delete -force pi.mag
    load pi -force
    # The first device sets the 5 nm grid.
    set x 0.6
    # ---- I2B: copy of I2A on the dummy tap b (n1b -> n2b); its gate tab on its east end
    set g [inv I2B [expr {$x+0.24}] 0.9 0.75 0]
    set t2b [expr {[dict get $g last]+0.42}]
    plate $g $t2b; pcon $t2b 2.65
    # ---- I1B: tap b's inverter, 4 p fingers; tab on its east end, beside I1A's
    set x [expr {$t2b+0.42}]
    set g [group I1B [expr {$x+0.24}] 4 0.8 1 0.42 0]
    set ps [dict get $g ps]; set yp [dict get $g yp]; set yn [dict get $g yn]
    tovss [lindex [dict get $g ns] 0] $yn
    foreach i {0 2 4} { tovdd [lindex $ps $i] $yp }
    mcon [lindex [dict get $g ns] 1] $yn
    foreach i {1 3} { mcon [lindex $ps $i] $yp; vm1 [lindex $ps $i] 2.65 $yp }
    vm1 [lindex [dict get $g ns] 1] $yn 2.65
    hm1 2.65 $t2b [lindex $ps 3]                                 ;# n1b to I2B's gate
    set tb [expr {[dict get $g last]+0.42}]
    set ta [expr {$tb+0.6}]
    plate $g $tb; pcon $tb 2.65; via1 $tb 2.65
    # ---- I1A: tap a's inverter, the mirror image of I1B
    set x [expr {$ta+0.42}]
    set g [group I1A [expr {$x+0.24}] 4 0.8 1 0.42 3]
    set ps [dict get $g ps]; set yp [dict get $g yp]; set yn [dict get $g yn]
    tovss [lindex [dict get $g ns] 1] $yn
    foreach i {0 2 4} { tovdd [lindex $ps $i] $yp }
    mcon [lindex [dict get $g ns] 0] $yn
    foreach i {1 3} { mcon [lindex $ps $i] $yp; vm1 [lindex $ps $i] 2.65 $yp }
    vm1 [lindex [dict get $g ns] 0] $yn 2.65
    plate $g $ta; pcon $ta 2.65; via1 $ta 2.65
    set t2a [expr {[dict get $g last]+0.42}]
    hm1 2.65 [lindex $ps 1] $t2a                                 ;# n1a to I2A's gate
    # a and b: equal met2 runs from the west edge to the two middle tabs
    track $YY 0.16 $tb; rect m2 [expr {$tb-0.07}] 2.65 [expr {$tb+0.07}] $YY
    track $YCB 0.16 $ta; rect m2 [expr {$ta-0.07}] $YCB [expr {$ta+0.07}] 2.65
    rect m2 0 [expr {$YY-0.07}] 0.3 [expr {$YY+0.07}];   pin b w metal2
    rect m2 0 [expr {$YCB-0.07}] 0.3 [expr {$YCB+0.07}]; pin a w metal2
    # ---- I2A: the DAC's driver (n1a -> n2); tab on its west end
    set x [expr {$t2a+0.42}]
    set g [inv I2A [expr {$x+0.24}] 0.9 0.75 1]
    plate $g $t2a; pcon $t2a 2.65
    set n2west [dict get $g xd]
    # ---- n2's DAC units (bits 0..3), I3, n3's DAC units (a translated copy), I4
    set x [expr {[dict get $g last]+0.6}]
    set x [units 2 $x]
    set t3 [expr {$x-0.6+0.42}]
    hm1 $NPAD $n2west $t3                                        ;# n2: I2A's drain, the units, I3's gate
    set x [expr {$t3+0.42}]
    set g [inv I3 [expr {$x+0.24}] 0.9 0.75 0]
    plate $g $t3; pcon $t3 $NPAD
    set x [units 3 [expr {[dict get $g last]+0.6}]]
    set t4 [expr {$x-0.6+0.42}]
    hm1 $NPAD [dict get $g xd] $t4                               ;# n3: I3's drain, the units, I4's gate
    # ---- I4: output (n3 -> y); gate tab on its west end on the n3 row
    set x [expr {$t4+0.42}]
    set g [invw I4 [expr {$x+0.24}] 4 1.0 2 0.84]
    plate $g $t4; pcon $t4 $NPAD
    via1 [dict get $g xd] $YY
    set ywest [dict get $g xd]
    # ---- code drivers of bit k, bit 0 first: C_k (c_k -> cb_k), D_k (c_k -> cd_k) on one gate with C_k,
    # E_k (cb_k -> ce_k). They are static, so D and E of 2^k minimum units are drawn as 2^(k-1) fingers of
    # 0.84 um (bit 0: one of 0.42): the same width in fewer devices for every simulation of the extracted cell.
    set tc [expr {[dict get $g last]+0.42}]
    foreach k {0 1 2 3} {
        set u [expr {1 << $k}]
        set nd [expr {$u == 1 ? 1 : $u/2}]; set wd [expr {$u == 1 ? 0.42 : 0.84}]
        set gc [group C$k [expr {$tc+0.42+0.22}] 1 0.42 1 0.42 0]
        tovss [lindex [dict get $gc ns] 1] [dict get $gc yn]; tovdd [lindex [dict get $gc ps] 1] [dict get $gc yp]
        set cbx [lindex [dict get $gc ns] 0]
        mcon $cbx [dict get $gc yn]; mcon $cbx [dict get $gc yp]
        vm1 $cbx [dict get $gc yn] [dict get $gc yp]; via1 $cbx $YCB              ;# cb_k
        set x [expr {[dict get $gc last]+0.6}]
        set g [group D$k [expr {$x + ($nd == 1 ? 0.22 : 0.24)}] $nd $wd $nd $wd 0]
        set ps [dict get $g ps]; set ns [dict get $g ns]; set yp [dict get $g yp]; set yn [dict get $g yn]
        for {set i 0} {$i <= $nd} {incr i} {
            set xs [lindex $ns $i]
            if {$i % 2} { tovss $xs $yn; tovdd [lindex $ps $i] $yp; continue }
            mcon $xs $yn; mcon [lindex $ps $i] $yp
            vm1 $xs [expr {min([lindex $TN $k], $yn)}] $yp; via1 $xs [lindex $TN $k]   ;# cd_k
            set cdx $xs
        }
        plate $gc $tc; plate $g [dict get $gc g0]
        pcon $tc 2.65; via1 $tc 2.65; via2 $tc 2.65
        rect m3 [expr {$tc-0.15}] 0 [expr {$tc+0.15}] 2.65
        rect m3 [expr {$tc-0.15}] 0 [expr {$tc+0.15}] 0.3
        pin c$k s metal3
        track [lindex $TN $k] [lindex $unitx($k) 0] $cdx
        set x [expr {[dict get $g last]+0.6}]
        set g [group E$k [expr {$x + ($nd == 1 ? 0.22 : 0.24)}] $nd $wd $nd $wd 0]
        set ps [dict get $g ps]; set ns [dict get $g ns]; set yp [dict get $g yp]; set yn [dict get $g yn]
        for {set i 0} {$i <= $nd} {incr i} {
            set xs [lindex $ns $i]
            if {$i % 2} { tovss $xs $yn; tovdd [lindex $ps $i] $yp; continue }
            mcon $xs $yn; mcon [lindex $ps $i] $yp
            vm1 $xs $yn [expr {max([lindex $TP $k], $yp)}]; via1 $xs [lindex $TP $k]   ;# ce_k
            set cex $xs
        }
        set te [expr {[dict get $g last]+0.42}]
        plate $g $te; pcon $te 2.3; via1 $te 2.3
        track $YCB $cbx $te
        track [lindex $TP $k] [lindex $unitx($k) 0] $cex
        set tc [expr {$te+0.6}]
    }
    set W [expr {$te+0.6}]
    track $YY $ywest [expr {$W-0.16}]
    rect m2 [expr {$W-0.3}] [expr {$YY-0.07}] $W [expr {$YY+0.07}]; pin y e metal2
    # ---- rails, taps under them, one nwell
    rect m1 0 0 $W 0.48
    rect psd 0.3 0.125 [expr {$W-0.3}] 0.415
    rect psc 0.42 0.185 [expr {$W-0.42}] 0.355
    rect li 0.34 0.185 [expr {$W-0.34}] 0.355
    rect mcon 0.42 0.185 [expr {$W-0.42}] 0.355
    rect m1 0 [expr {$H-0.48}] $W $H
    rect nwell 0 [expr {$PBOT-0.5}] $W $H
    rect nsd 0.3 [expr {$H-0.47}] [expr {$W-0.3}] [expr {$H-0.18}]
    rect nsc 0.42 [expr {$H-0.41}] [expr {$W-0.42}] [expr {$H-0.24}]
    rect li 0.34 [expr {$H-0.41}] [expr {$W-0.34}] [expr {$H-0.24}]
    rect mcon 0.42 [expr {$H-0.41}] [expr {$W-0.42}] [expr {$H-0.24}]
    box values 0um 0um [f $W]um 0.48um;            pin vss s metal1
    box values 0um [f [expr {$H-0.48}]]um [f $W]um [f $H]um; pin vdd n metal1
    return $W
}

if {[catch {
    draw
    select top cell
    catch {cellname delete (UNNAMED)}
    writeall force
    file delete -force pi.gds
    gds write pi
    if {![file exists pi.gds]} { error "no pi.gds was written" }
} err]} {
    puts stderr "pi.tcl: $err"
    exit 1
}
quit -noprompt

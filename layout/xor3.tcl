# xor3: the drawn three-input XOR (cells/xor3.sch), Magic Tcl, run in build/layout by `make layout`.
#
# Floorplan note. Supply rails vdd (top) and vss (bottom) run east-west on met1 across the whole cell width, so
# the cell abuts in a row with obuf. a, b and c enter on the WEST side (met2, from the pi column), y leaves on
# the EAST side (met1, toward obuf). From west to east: a dummy slice end, slice A, slice B, slice C, a dummy
# gate, the output inverter. 19.55 x 12.05 um.
#
# Matching. The three slices are one drawing placed three times, every device in the same orientation (R0,
# gates vertical, no mirror). A slice holds its input's inverter, its pull-down and pull-up branch and its two
# holder stacks; the rotation of the schematic (a->b->c) is done only in which trunk each gate column taps.
# Six trunks (a, b, c, ab, bb, cb), all of the same length, cross the three slices on met2 in a channel between
# the nmos and pmos rows; every gate column is one vertical poly line from its nmos to its pmos, of the same
# length everywhere, crossing every trunk, and taps its own trunk there (poly - licon - li - mcon - met1 -
# via1). So each input has the same wire, the same crossings and the same number and kind of gate taps.
# Still unequal, and kept small: (1) where on the trunk each tap sits (slice A, B or C), which matters only
# through the trunk's resistance (met2, about 17 ohm over the cell, against ~20 fF: < 0.3 ps, and the "c"
# extraction has no wire resistance); (2) the position of x's column in each slice relative to the output
# inverter at the east end, same remark; (3) inner and outer trunks would couple differently to their
# neighbours (a complement that switches the other way doubles a coupling): every trunk, x included, runs
# between two grounded met2 shields, so each sees shield - trunk - shield, and trunks couple to one another
# only through the crossing columns, which every trunk crosses alike; (4) slice A sits at the cell's west
# edge and slice C next to the output inverter: a dummy slice end west of A and a dummy gate east of C give
# the end slices the neighbours (met1 columns, poly line) that the middle one has; only the diffusion
# surroundings still differ, which the extraction does not see. Signoff pex of this drawing (2026-12-21): a, b,
# c carry 9.096, 9.076, 9.074 fF and ab, bb, cb 7.568, 7.570, 7.580 fF; benches/xor3.sh at tt, 200 MHz, on the
# extraction gives 0.07 ps of skew, as on the schematic.
#
# Devices come from the kit's generator (sky130::sky130_fd_pr__{n,p}fet_01v8, nf 1, no guard ring, no gate
# or diffusion contacts of their own metal); this script places and wires them.

proc fail {msg} { puts stderr "xor3.tcl: $msg"; exit 1 }

if {[catch {

set cell xor3
file delete -force $cell.mag $cell.gds
drc off
cellname create $cell
load $cell
box 0 0 0 0

# ---- procedures (all lengths in um; every figure below is a multiple of the 5 nm grid) ----
proc um {v} { return [format %.3fum $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
# A generated device definition (built once, placed by getcell).
proc devdef {kind w} {
    set tmp tmp_[string map {. p} $kind$w]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $tmp w $w l 0.15 nf 1 m 1 guard 0 \
        topc 0 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0
    set def [instance list celldef $tmp]
    if {$def eq ""} { error "the generator made no $kind w=$w" }
    select cell $tmp
    delete
    select clear
    return $def
}
# Place a device with its gate centred at (x, yc); the device is symmetric about its centre.
proc place {def name x yc} {
    box [um $x] [um $yc] [um $x] [um $yc]
    getcell $def child 0 0 parent [um $x] [um $yc]
    identify $name
    select clear
}

# ---- rules in use (sky130, um) ----
set CP   0.44   ;# contacted gate pitch of a shared-diffusion strip: a device's drain column is its neighbour's source
set DX   0.22   ;# gate centre to diffusion contact column centre
set RAIL 0.48   ;# met1 rails, 3.4x minimum width: ~40 squares end to end, 5 ohm, a few mV at the ~1 mA edge peak

# ---- device definitions: sizes are the schematic's ----
set dN07 [devdef nfet 0.7]
set dN12 [devdef nfet 1.2]
set dP17 [devdef pfet 1.7]
set dN15 [devdef nfet 1.5]
set dP37 [devdef pfet 3.7]
set dN04 [devdef nfet 0.42]
set dP04 [devdef pfet 0.42]

# ---- rows (y, um) ----
# nmos diffusions are top-aligned at yN, pmos bottom-aligned at yP, so every gate column's poly line crosses
# the channel with the same length whatever the device's width.
set yN   2.30           ;# top of every nmos diffusion (widest, the 1.5 pull-down, starts 0.39 above the tap)
set y0   2.85           ;# first trunk
set TP   0.70           ;# trunk pitch: 0.26 via1 landing, 0.15 to a 0.14 shield, 0.15 to the next landing
set nets {a b c ab bb cb x}
set i 0
foreach n $nets { set ty($n) [expr {$y0 + $i * $TP}]; incr i }
set yP   [expr {$ty(x) + 0.55}]            ;# bottom of every pmos diffusion
set yPt  [expr {$yP + 3.7}]                 ;# top of the widest pmos (3.7 pull-up)
set H    [expr {$yPt + 0.75}]               ;# cell height

# ---- columns (x, um) ----
# A slice, west to east: the inverter [ib | i | vss], the branch [vss | kb | n2 | j | n1 | ib | x] and the
# holders [x | i | h1 | j | h2 | k | vss], each a strip of shared diffusion; the pmos row above repeats it with
# vdd, gate for gate. Series devices share diffusion (the stack's inner nodes n1, n2 are one contacted column
# each, so the least junction on them); strips of different widths are kept apart (Magic will not let two
# generated cells overlap unequal contacts). x's met1 column runs in the gap between branch and holders, the
# inverter output's west of the inverter.
set G0A  2.10                   ;# slice A's inverter gate (west of it: the end columns a slice before it would have)
set IG   1.00                   ;# inverter gate to the branch's first gate: 0.27 of field between the strips
set XG   1.04                   ;# last pull-down gate to first holder gate: x's column between them
set EG   1.30                   ;# last holder gate to the next slice's inverter gate: a vss shield, then the ab column
set SP   [expr {$IG + 2*$CP + $XG + 2*$CP + $EG}]   ;# slice pitch (5.10)
set slices {A {a b c} B {b c a} C {c a b}}
set pD  [expr {$G0A + 3*$SP}]   ;# east dummy gate, where a fourth slice's inverter gate would be
set o0  [expr {$pD + 0.80}]     ;# output inverter's gate
set xT0  0.25                   ;# west end of the six trunks (the pins a, b, c run on from 0)
set xTe  [expr {$pD - $EG + 0.30}]       ;# east end of the six trunks, just past slice C's last gate
set xS   [expr {$o0 + 0.85}]              ;# the shields' strap to vss
set W    [expr {$o0 + 1.35}]              ;# cell width

# ---- rails, taps, well ----
# No guard ring: the cell lives in a row, and a ring would break the abutment; instead a tap row runs under
# each rail along the whole width (every device within 4.2 um of a tap), tying the substrate to vss and the
# n-well to vdd, like a standard-cell row. One vss: the substrate and the sources share it.
rect metal1 0 0 $W $RAIL
rect metal1 0 [expr {$H - $RAIL}] $W $H
# taps 0.26 high, centred 0.31 in from the cell edge, so the n-well (ending at the cell edge) still encloses
# its tap by 0.18
foreach {y1 y2 dt ct} [list 0.18 0.44 psd psc [expr {$H - 0.44}] [expr {$H - 0.18}] nsd nsc] {
    rect $dt 0.20 $y1 [expr {$W - 0.20}] $y2
    rect $ct 0.32 [expr {$y1 + 0.045}] [expr {$W - 0.32}] [expr {$y2 - 0.045}]
    rect li 0.24 [expr {$y1 + 0.045}] [expr {$W - 0.24}] [expr {$y2 - 0.045}]
    rect mcon 0.32 [expr {$y1 + 0.045}] [expr {$W - 0.32}] [expr {$y2 - 0.045}]
}
rect nwell 0 [expr {$yP - 0.35}] $W $H

# ---- wiring procedures ----
# Gate column at x: poly from the nmos to the pmos (same length for every column), tapped at its trunk.
proc gatecol {x net} {
    global yN yP ty
    rect poly [expr {$x - 0.075}] [expr {$yN + 0.05}] [expr {$x + 0.075}] [expr {$yP - 0.05}]
    set y $ty($net)
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1pad $x $y
}
# via1 from a met1 column at x onto the met2 trunk at y (met2 landing 0.32 along the trunk).
proc via1pad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# Drain columns (nmos and pmos contact columns at xn) joined by li straps to a met1 column at xm that crosses
# the channel; tapped onto its trunk if net is given. Met1 columns are 0.26 wide, the via1 landing, so that a
# column is one straight rectangle.
proc draincol {xn xm net} {
    global yN yP ty
    set lo [expr {min($xn, $xm)}]; set hi [expr {max($xn, $xm)}]
    rect li [expr {$lo - 0.085}] [expr {$yN - 0.36}] [expr {$hi + 0.085}] [expr {$yN - 0.06}]
    rect li [expr {$lo - 0.085}] [expr {$yP + 0.06}] [expr {$hi + 0.085}] [expr {$yP + 0.36}]
    rect mcon [expr {$xm - 0.085}] [expr {$yN - 0.295}] [expr {$xm + 0.085}] [expr {$yN - 0.125}]
    rect mcon [expr {$xm - 0.085}] [expr {$yP + 0.125}] [expr {$xm + 0.085}] [expr {$yP + 0.295}]
    rect metal1 [expr {$xm - 0.13}] [expr {$yN - 0.355}] [expr {$xm + 0.13}] [expr {$yP + 0.355}]
    if {$net ne ""} { via1pad $xm $ty($net) }
}
# Source column at x to a rail: li from the contact column to the tap row, met1 over it for low resistance.
proc railcol {x side} {
    global yN yP H
    if {$side eq "vss"} {
        set ytop [expr {$yN - 0.06}]
        rect li [expr {$x - 0.085}] 0.225 [expr {$x + 0.085}] $ytop
        rect mcon [expr {$x - 0.085}] [expr {$ytop - 0.235}] [expr {$x + 0.085}] [expr {$ytop - 0.065}]
        rect metal1 [expr {$x - 0.115}] 0.2 [expr {$x + 0.115}] [expr {$ytop - 0.005}]
    } else {
        set ybot [expr {$yP + 0.06}]
        rect li [expr {$x - 0.085}] $ybot [expr {$x + 0.085}] [expr {$H - 0.225}]
        rect mcon [expr {$x - 0.085}] [expr {$ybot + 0.065}] [expr {$x + 0.085}] [expr {$ybot + 0.235}]
        rect metal1 [expr {$x - 0.115}] [expr {$ybot + 0.005}] [expr {$x + 0.115}] [expr {$H - 0.2}]
    }
}

# A slice's east end, after its last holder gate at h2: the holders' rail columns, and a vss met1 shield from
# the vss rail across the channel, between this slice's x column and the next slice's ib column. Without the
# shield Magic couples those two 5.6 um columns across the holders (0.10 fF); only slices A and B have a next
# slice, so ab-x was 0.31 fF against 0.41 for bb-x and cb-x, and input a came out 1.1 ps early (benches/xor3.sh
# at tt on the extraction, 2026-12-21).
# A gate-less poly line tied to vss (poly contact below the channel, li to a vss column at xv), as long as a
# gate column: east of slice C and west of slice A, so that the first inverter gate (a) and the last holder
# gate (b) have a poly neighbour 1.30 um away like every other slice's end, and b's does not face the output
# inverter's x gate (b-x 0.33 fF against 0.26 for a-x and c-x without it).
proc dummygate {x xv} {
    global yN yP
    rect poly [expr {$x - 0.075}] [expr {$yN - 0.20}] [expr {$x + 0.075}] [expr {$yP - 0.05}]
    rect poly [expr {$x - 0.135}] [expr {$yN - 0.365}] [expr {$x + 0.135}] [expr {$yN - 0.035}]
    rect pc   [expr {$x - 0.085}] [expr {$yN - 0.285}] [expr {$x + 0.085}] [expr {$yN - 0.115}]
    rect li   [expr {$x - 0.085}] [expr {$yN - 0.365}] [expr {$xv + 0.085}] [expr {$yN - 0.035}]
}
proc slice_end {h2} {
    global DX yN yP
    railcol [expr {$h2 + $DX}] vss
    railcol [expr {$h2 + $DX}] vdd
    rect metal1 [expr {$h2 + 0.305}] [expr {$yN - 0.30}] [expr {$h2 + 0.445}] [expr {$yP - 0.08}]
    rect metal1 [expr {$h2 + 0.105}] [expr {$yN - 0.30}] [expr {$h2 + 0.445}] [expr {$yN - 0.065}]
}

# ---- the three slices ----
foreach {s in} $slices {
    lassign $in i j k
    set g0 [expr {$G0A + ([lsearch {A B C} $s]) * $SP}]
    set g1 [expr {$g0 + $IG}]; set g2 [expr {$g1 + $CP}]; set g3 [expr {$g2 + $CP}]
    set h0 [expr {$g3 + $XG}]; set h1 [expr {$h0 + $CP}]; set h2 [expr {$h1 + $CP}]
    set yNc07 [expr {$yN - 0.35}]; set yNc15 [expr {$yN - 0.75}]; set yNc04 [expr {$yN - 0.21}]
    set yPc17 [expr {$yP + 0.85}]; set yPc37 [expr {$yP + 1.85}]; set yPc04 [expr {$yP + 0.21}]
    # input inverter, then the 3-stacks: the device that switches first (gate i's complement) next to x
    place $dN07 MNI$s $g0 $yNc07
    place $dP17 MPI$s $g0 $yPc17
    place $dN15 MND${s}2 $g1 $yNc15
    place $dN15 MND${s}1 $g2 $yNc15
    place $dN15 MND${s}0 $g3 $yNc15
    place $dP37 MPU${s}2 $g1 $yPc37
    place $dP37 MPU${s}1 $g2 $yPc37
    place $dP37 MPU${s}0 $g3 $yPc37
    place $dN04 MNH${s}0 $h0 $yNc04
    place $dN04 MNH${s}1 $h1 $yNc04
    place $dN04 MNH${s}2 $h2 $yNc04
    place $dP04 MPL${s}0 $h0 $yPc04
    place $dP04 MPL${s}1 $h1 $yPc04
    place $dP04 MPL${s}2 $h2 $yPc04
    # gate columns and the trunk each taps (the rotation lives here only)
    gatecol $g0 $i
    gatecol $g1 ${k}b
    gatecol $g2 $j
    gatecol $g3 ${i}b
    gatecol $h0 $i
    gatecol $h1 $j
    gatecol $h2 $k
    # inverter output ib on its own met1 column west of the slice; x between the two strips
    draincol [expr {$g0 - $DX}] [expr {$g0 - 0.55}] ${i}b
    draincol [expr {$g3 + $DX}] [expr {$g3 + $XG / 2}] x
    rect li [expr {$g3 + $DX}] [expr {$yN - 0.36}] [expr {$h0 - $DX}] [expr {$yN - 0.06}]
    rect li [expr {$g3 + $DX}] [expr {$yP + 0.06}] [expr {$h0 - $DX}] [expr {$yP + 0.36}]
    # sources to the rails: inverter, branch and holders
    foreach xr [list [expr {$g0 + $DX}] [expr {$g1 - $DX}]] {
        railcol $xr vss
        railcol $xr vdd
    }
    slice_end $h2
}

# West of slice A, the end of a slice before it (rail columns and shield, no devices): slices B and C have
# one beside their ib column, so slice A's ab column gets the same neighbours (without it ab had 0.19 fF,
# 2.7 %, less than bb and cb: signoff pex, 2026-12-21).
slice_end [expr {$G0A - $EG}]
dummygate [expr {$G0A - $EG}] [expr {$G0A - $EG + $DX}]

# ---- output inverter y = not x, east end: [vss | x | y] ----
place $dN12 MNO $o0 [expr {$yN - 0.60}]
place $dP17 MPO $o0 [expr {$yP + 0.85}]
gatecol $o0 x
dummygate $pD [expr {$o0 - $DX}]
railcol [expr {$o0 - $DX}] vss
railcol [expr {$o0 - $DX}] vdd
draincol [expr {$o0 + $DX}] [expr {$o0 + 0.50}] ""

# ---- trunks and shields (met2) ----
# min-width (0.14) trunks: each carries only gate charge; a wider one adds area capacitance to every input.
foreach n {a b c ab bb cb} {
    rect metal2 $xT0 [expr {$ty($n) - 0.07}] $xTe [expr {$ty($n) + 0.07}]
}
rect metal2 $xT0 [expr {$ty(x) - 0.07}] [expr {$o0 + 0.16}] [expr {$ty(x) + 0.07}]
foreach n {a b c} {
    rect metal2 0 [expr {$ty($n) - 0.07}] $xT0 [expr {$ty($n) + 0.07}]
}
for {set s 0} {$s <= [llength $nets]} {incr s} {
    set ys [expr {$y0 - $TP / 2 + $s * $TP}]
    rect metal2 0.10 [expr {$ys - 0.07}] [expr {$xS + 0.15}] [expr {$ys + 0.07}]
}
# the shields' strap drops to the vss rail east of the output inverter
set ysb [expr {$y0 - $TP / 2}]
rect metal2 [expr {$xS - 0.16}] 0.11 [expr {$xS + 0.16}] [expr {$ysb + [llength $nets] * $TP + 0.07}]
rect via1 [expr {$xS - 0.13}] 0.11 [expr {$xS + 0.13}] 0.37
# y leaves east on met1, under the strap
rect metal1 [expr {$o0 + 0.37}] [expr {$ty(ab) - 0.13}] $W [expr {$ty(ab) + 0.13}]

# ---- ports, in the schematic's order: a b c y vdd vss ----
set pins [list \
    a metal2 [list 0 [expr {$ty(a) - 0.07}] 0.10 [expr {$ty(a) + 0.07}]] \
    b metal2 [list 0 [expr {$ty(b) - 0.07}] 0.10 [expr {$ty(b) + 0.07}]] \
    c metal2 [list 0 [expr {$ty(c) - 0.07}] 0.10 [expr {$ty(c) + 0.07}]] \
    y metal1 [list [expr {$W - 0.10}] [expr {$ty(ab) - 0.13}] $W [expr {$ty(ab) + 0.13}]] \
    vdd metal1 [list 0 [expr {$H - $RAIL}] $W $H] \
    vss metal1 [list 0 0 $W $RAIL]]
set idx 1
foreach {name layer r} $pins {
    box [um [lindex $r 0]] [um [lindex $r 1]] [um [lindex $r 2]] [um [lindex $r 3]]
    label $name c $layer
    port make $idx
    incr idx
}

# ---- check, save, write ----
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set errs [drc list count total]
if {$errs != 0} {
    foreach e [drc listall why] { puts stderr "xor3 drc: $e" }
    error "Magic finds $errs drc errors"
}
save $cell
writeall force $cell $dN07 $dP17 $dN15 $dP37 $dN04 $dP04
gds write $cell
puts "xor3: [format %.2f $W] x [format %.2f $H] um"

} err]} { fail $err }
quit -noprompt

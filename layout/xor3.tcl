# xor3: the drawn three-input XOR (cells/xor3.sch), Magic Tcl, run in build/layout by `make layout`.
#
# Floorplan note. Supply rails vdd (top) and vss (bottom) run east-west on met1 across the whole cell width, so
# the cell abuts in a row with obuf. a, b and c enter on the WEST side (met2, from the pi column), y leaves on
# the EAST side (met1, toward obuf). From west to east: a dummy slice end, slice A, slice B, slice C, a dummy
# strip end, the sum gate's m pair (MNS, MPS), the output inverter.
#
# Matching. The three slices are one drawing placed three times, every device in the same orientation (R0,
# gates vertical, no mirror). Slice X (X, Y, Z = a, b, c rotated) holds, west to east, three strips of shared
# diffusion, each in the nmos row and again in the pmos row with the same gates: the sum gate's group device
# [rail | X | sg], the majority stack [rail | Y | inner | X | m] and the holder stack [rail | Z | h2 | Y | h1 | X |
# x]. Each strip's signal contact (sg and sgp, m, x) sits on its east side and its rail contact on the west, so
# every gap between strips holds one signal column and one rail column, and each input's gate columns have the
# same neighbours in every slice; the rotation of the schematic lives only in which trunk each gate column taps.
# Seven trunks (sg, a, b, c, m, x, sgp), all of the same length, cross the three slices on met2 in a channel
# between the nmos and pmos rows, each between two grounded met2 shields; every gate column is one vertical poly
# line from its nmos to its pmos, of the same length everywhere, crossing every trunk, and taps its own trunk
# there (poly - licon - li - mcon - met1 - via1). So each input has the same wire, the same crossings and the
# same number and kind of gate taps (six: group, majority top and bottom, the three holder places). Still
# unequal, and kept small: where on the trunk each tap sits (slice A, B or C), which matters only through the
# trunk's resistance (the "c" extraction has none); slice A sits at the cell's west edge and slice C next to the
# east end: a dummy slice end west of A (a vss column where x's would be, a vss poly line where the last holder
# gate would be) and a dummy strip end east of C (a vss poly line and rail column where a fourth slice's group
# device would be) give the end slices the neighbours that the middle one has.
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
    if {[catch {getcell $def child 0 0 parent [um $x] [um $yc]} e]} { error "placing $name: $e" }
    identify $name
    select clear
}

# ---- rules in use (sky130, um) ----
set CP   0.44   ;# contacted gate pitch of a shared-diffusion strip: a device's drain column is its neighbour's source
set DX   0.22   ;# gate centre to diffusion contact column centre
set RAIL 0.48   ;# met1 rails, 3.4x minimum width: ~40 squares end to end, 5 ohm, a few mV at the ~1 mA edge peak

# ---- device definitions: sizes are the schematic's ----
set dN10 [devdef nfet 1.0]
set dN105 [devdef nfet 1.05]
set dN12 [devdef nfet 1.2]
set dN04 [devdef nfet 0.42]
set dP24 [devdef pfet 2.4]
set dP135 [devdef pfet 1.35]
set dP30 [devdef pfet 3.0]
set dP155 [devdef pfet 1.55]
set dP04 [devdef pfet 0.42]

# ---- rows (y, um) ----
# nmos diffusions are top-aligned at yN, pmos bottom-aligned at yP, so every gate column's poly line crosses
# the channel with the same length whatever the device's width.
set yN   2.05           ;# top of every nmos diffusion (widest, the output inverter's 1.2, starts 0.41 above the tap)
set y0   [expr {$yN + 0.55}]   ;# first trunk
set TP   0.70           ;# trunk pitch: 0.26 via1 landing, 0.15 to a 0.14 shield, 0.15 to the next landing
set nets {sg a b c m x sgp}
set i 0
foreach n $nets { set ty($n) [expr {$y0 + $i * $TP}]; incr i }
set yP   [expr {$ty(sgp) + 0.55}]          ;# bottom of every pmos diffusion
set yPt  [expr {$yP + 3.0}]                 ;# top of the widest pmos (MPS, 3.0)
set H    [expr {$yPt + 0.75}]               ;# cell height

# ---- columns (x, um) ----
# A slice, west to east: the group strip [rail | X | sg], the majority strip [rail | Y | inner | X | m], the
# holder strip [rail | Z | h2 | Y | h1 | X | x]; GAP from a strip's last gate to the next strip's first: its signal
# contact, the signal's met1 column 0.30 east of it, then the next strip's rail column and contact.
set GAP  1.20
set S0A  1.80                   ;# slice A's group gate (west of it: the end columns a slice before it would have)
set SP   [expr {3 * $GAP + 3 * $CP}]        ;# slice pitch (4.92)
set slices {A {a b c} B {b c a} C {c a b}}
set gD  [expr {$S0A + 3 * $SP}] ;# east dummy gate, where a fourth slice's group gate would be
set gS  [expr {$gD + $GAP}]     ;# the sum gate's m pair
set gO  [expr {$gS + $GAP}]     ;# output inverter's gate
set xT0  0.25                   ;# west end of the seven trunks (the pins a, b, c run on from 0)
set xTe  [expr {$gO + 0.16}]    ;# east end of the trunks, at the output inverter's gate tap
set xS   [expr {$gO + 0.95}]    ;# the shields' strap to vss
set W    [expr {$gO + 1.45}]    ;# cell width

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
# li strap from the nmos (row n) or pmos (row p) contact column at xn to a met1 column at xm, with its mcon.
proc strap {row xn xm} {
    global yN yP
    set lo [expr {min($xn, $xm)}]; set hi [expr {max($xn, $xm)}]
    if {$row eq "n"} { set y1 [expr {$yN - 0.36}]; set y2 [expr {$yN - 0.06}] } \
    else             { set y1 [expr {$yP + 0.06}]; set y2 [expr {$yP + 0.36}] }
    rect li [expr {$lo - 0.085}] $y1 [expr {$hi + 0.085}] $y2
    rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.065}] [expr {$xm + 0.085}] [expr {$y2 - 0.065}]
}
# Drain columns (nmos and pmos contact columns at xn) joined by li straps to a met1 column at xm that crosses
# the channel; tapped onto its trunk if net is given. Met1 columns are 0.26 wide, the via1 landing, so that a
# column is one straight rectangle.
proc draincol {xn xm net} {
    global yN yP ty
    strap n $xn $xm
    strap p $xn $xm
    rect metal1 [expr {$xm - 0.13}] [expr {$yN - 0.355}] [expr {$xm + 0.13}] [expr {$yP + 0.355}]
    if {$net ne ""} { via1pad $xm $ty($net) }
}
# The sum gate's group node: the nmos contact at xn to the sg trunk and the pmos contact to the sgp trunk, each
# on a met1 column at xm that stops at its own trunk (sg is the lowest trunk, sgp the highest).
proc groupcol {xn xm} {
    global yN yP ty
    strap n $xn $xm
    strap p $xn $xm
    rect metal1 [expr {$xm - 0.13}] [expr {$yN - 0.355}] [expr {$xm + 0.13}] [expr {$ty(sg) + 0.16}]
    rect metal1 [expr {$xm - 0.13}] [expr {$ty(sgp) - 0.16}] [expr {$xm + 0.13}] [expr {$yP + 0.355}]
    via1pad $xm $ty(sg)
    via1pad $xm $ty(sgp)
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
proc rails {x} { railcol $x vss; railcol $x vdd }
# A gate-less poly line tied to vss (poly contact below the channel, li to the vss column at xv), as long as a
# gate column: the neighbour that a strip's gate would be at the ends of the slice row.
proc dummygate {x xv} {
    global yN yP
    rect poly [expr {$x - 0.075}] [expr {$yN - 0.20}] [expr {$x + 0.075}] [expr {$yP - 0.05}]
    rect poly [expr {$x - 0.135}] [expr {$yN - 0.365}] [expr {$x + 0.135}] [expr {$yN - 0.035}]
    rect pc   [expr {$x - 0.085}] [expr {$yN - 0.285}] [expr {$x + 0.085}] [expr {$yN - 0.115}]
    rect li   [expr {[expr {min($x, $xv)}] - 0.085}] [expr {$yN - 0.365}] [expr {[expr {max($x, $xv)}] + 0.085}] [expr {$yN - 0.035}]
}

# ---- the three slices ----
set yN10 [expr {$yN - 0.50}];  set yN105 [expr {$yN - 0.525}]; set yN04 [expr {$yN - 0.21}]
set yP24 [expr {$yP + 1.20}];  set yP135 [expr {$yP + 0.675}]; set yP04 [expr {$yP + 0.21}]
# A strip of shared diffusion: devices MN<name> and MP<name> at gates g0, g0 + CP, ..., each gate column tapping
# its net; the rail column west of the first gate, the signal column 0.30 east of the last gate's east contact
# (sig: the sum gate's group node, or the trunk the drain column taps).
proc strip {g0 dn yn dp yp names nets sig} {
    global CP DX
    set g $g0
    foreach nm $names net $nets {
        place $dn MN$nm $g $yn
        place $dp MP$nm $g $yp
        gatecol $g $net
        set g [expr {$g + $CP}]
    }
    rails [expr {$g0 - $DX}]
    set xc [expr {$g - $CP + $DX}]
    if {$sig eq "sg"} { groupcol $xc [expr {$xc + 0.30}] } else { draincol $xc [expr {$xc + 0.30}] $sig }
}
foreach {s in} $slices {
    lassign $in X Y Z
    set s0 [expr {$S0A + ([lsearch {A B C} $s]) * $SP}]
    set m1 [expr {$s0 + $GAP}]
    set h1 [expr {$m1 + $CP + $GAP}]
    # the sum gate's group device on X: [rail | X | sg]
    strip $s0 $dN105 $yN105 $dP135 $yP135 G$s [list $X] sg
    # the majority stack X over Y: [rail | Y | inner | X | m], X (the device next to m) at m's side
    strip $m1 $dN10 $yN10 $dP24 $yP24 [list M${s}2 M${s}1] [list $Y $X] m
    # the holder stack x - X - Y - Z - rail: [rail | Z | h2 | Y | h1 | X | x]
    strip $h1 $dN04 $yN04 $dP04 $yP04 [list H${s}3 H${s}2 H${s}1] [list $Z $Y $X] x
}

# West of slice A, the end of a slice before it (no devices): slices B and C have the previous slice's last
# holder gate and its x column west of their group strip, so slice A gets a vss poly line there and a vss met1
# column where x's would be (tied down at the vss rail).
set hW [expr {$S0A - $GAP}]
dummygate $hW [expr {$hW + $DX + 0.30}]
rect metal1 [expr {$hW + $DX + 0.30 - 0.13}] 0.2 [expr {$hW + $DX + 0.30 + 0.13}] [expr {$yP + 0.355}]
rect mcon [expr {$hW + $DX + 0.30 - 0.085}] [expr {$yN - 0.285}] [expr {$hW + $DX + 0.30 + 0.085}] [expr {$yN - 0.115}]

# ---- east end: a dummy group gate, the sum gate's m pair [sg | m | x], the output inverter [vss | x | y] ----
# East of slice C the rail column and a vss poly line where a fourth slice's group strip would start, so that
# slice C's x column has the same neighbours as slices A's and B's.
rails [expr {$gD - $DX}]
dummygate $gD [expr {$gD - $DX}]
place $dN10 MNS $gS $yN10
place $dP30 MPS $gS [expr {$yP + 1.50}]
gatecol $gS m
groupcol [expr {$gS - $DX}] [expr {$gS - $DX - 0.30}]
draincol [expr {$gS + $DX}] [expr {$gS + $DX + 0.30}] x
place $dN12 MNO $gO [expr {$yN - 0.60}]
place $dP155 MPO $gO [expr {$yP + 0.775}]
gatecol $gO x
rails [expr {$gO - $DX}]
draincol [expr {$gO + $DX}] [expr {$gO + 0.52}] ""

# ---- trunks and shields (met2) ----
# min-width (0.14) trunks: each carries mostly gate charge; a wider one adds area capacitance to every input.
foreach n $nets {
    rect metal2 $xT0 [expr {$ty($n) - 0.07}] $xTe [expr {$ty($n) + 0.07}]
}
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
set yY $ty(b)
rect metal1 [expr {$gO + 0.39}] [expr {$yY - 0.13}] $W [expr {$yY + 0.13}]

# ---- ports, in the schematic's order: a b c y vdd vss ----
set pins [list \
    a metal2 [list 0 [expr {$ty(a) - 0.07}] 0.10 [expr {$ty(a) + 0.07}]] \
    b metal2 [list 0 [expr {$ty(b) - 0.07}] 0.10 [expr {$ty(b) + 0.07}]] \
    c metal2 [list 0 [expr {$ty(c) - 0.07}] 0.10 [expr {$ty(c) + 0.07}]] \
    y metal1 [list [expr {$W - 0.10}] [expr {$yY - 0.13}] $W [expr {$yY + 0.13}]] \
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
writeall force $cell $dN10 $dN105 $dN12 $dN04 $dP24 $dP135 $dP30 $dP155 $dP04
gds write $cell
puts "xor3: [format %.2f $W] x [format %.2f $H] um"

} err]} { fail $err }
quit -noprompt

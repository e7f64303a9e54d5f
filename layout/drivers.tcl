# Driver row of the taffeta core, drawn in Magic: one latch-driver cell, placed under each switch
# pair of the switch row at the pair's x (read from the switches cell that layout/array.tcl
# wrote), element order B0 B1 B2 B3 U1 .. U15
#
# The cell is 6.0 um wide, the switch row's pitch, and runs from the D pin at its bottom edge to
# the GP and GN pins at its top edge, which faces the switch row. From the bottom up:
#   VSS rail, latch NMOS, latch PMOS       (clock inverter, pass gate, latch inverter, keeper)
#   VDDL rail in the VDDL n-well
#   VDDD rail in the VDDD n-well
#   NOR PMOS, NOR NMOS                     (the hold NORs that make drvp and drvn)
#   VSS rail
#   output NMOS, output PMOS, VSWH rail    (the cross-coupled stage, in its own n-well at VSWH)
# Each supply has its own n-well. The VDDL and VDDD wells are 1.8 um apart (NW.b1), the VDDD and
# VSWH wells 5.6 um. Each NMOS row is next to a VSS rail whose substrate ties run the row's
# length. The supplies run on metal 1 and CLKL and HOLD on metal 3 along the row; metal 2
# carries the cell's vertical nets and its pins.
#
# Gates run in y, so a device's width is its diffusion's height. Diffusion terminals are on a
# 0.51 um pitch (gate, 0.11, contact, 0.11, gate); metal 1 tracks between each row pair's PMOS and
# NMOS carry the gate contacts.

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

source $here/common.tcl

set elements {B0 B1 B2 B3 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15}
set cell_width 6.0
set cell_height 20.5
set gate_length 0.13
set endcap 0.18

# metal 1 pad over a diffusion contact: 0.26 x 0.36 keeps an island above 0.09 um2 (M1.d)
proc dcontact {type x y} {
    rect $type [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# gate contact on a poly pad
proc gcontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via 1 with pads on both metals
proc v1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    via via1 $x $y
}

# via 1 and via 2 stacked, with a metal 2 pad of at least 0.144 um2 (M2.d)
proc v12 {x y} {
    v1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via2 $x $y
}

# wires 0.26 um wide, given by their centre lines
proc hwire {layer x1 x2 y} {
    set a [expr {min($x1, $x2) - 0.13}]
    set b [expr {max($x1, $x2) + 0.13}]
    rect $layer $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
}
proc vwire {layer x y1 y2} {
    set a [expr {min($y1, $y2)}]
    set b [expr {max($y1, $y2)}]
    rect $layer [expr {$x - 0.13}] $a [expr {$x + 0.13}] $b
}

# a gate of poly from y1 to y2
proc gate {x y1 y2} {
    global gate_length
    set h [expr {$gate_length / 2}]
    rect poly [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# supply rail on metal 1 over a row of substrate or well ties, across the cell
proc rail {tie contact y1 y2} {
    global cell_width
    set left [expr {-$cell_width / 2}]
    set right [expr {$cell_width / 2}]
    rect $tie $left [expr {$y1 + 0.05}] $right [expr {$y2 - 0.05}]
    rect $contact [expr {$left + 0.15}] [expr {$y1 + 0.17}] [expr {$right - 0.15}] [expr {$y2 - 0.17}]
    rect m1 $left $y1 $right $y2
}

# rails (y ranges) and rows
set vss_a {0.4 1.0}
set vddl_rail {5.9 6.5}
set vddd_rail {8.9 9.5}
set vss_b {14.3 14.9}
set vswh_rail {19.1 19.7}

# latch: NMOS tops at 1.9, PMOS bottoms at 4.7, contacts next to the gap
set ln_top 1.9
set lp_bottom 4.7
set ln_contact 1.75
set lp_contact 4.85
# gap tracks, from the NMOS up: latb, lat, clkb (low), CLKL, clkb (high)
set tl {2.3 2.8 3.3 3.8 4.3}

# NOR: PMOS 9.95 to 11.15 above the VDDD rail, NMOS 13.45 to 13.75
set np_bottom 9.95
set np_top 11.15
set nn_bottom 13.45
set nn_top 13.75
set np_contact 11.0
set nn_contact 13.6
# gap tracks, from the PMOS up: HOLD, lat, latb, drvp and drvn
set tn {11.55 12.05 12.55 13.05}

# output stage: NMOS 15.4 to 15.7, PMOS from 17.5
set on_bottom 15.4
set on_top 15.7
set op_bottom 17.5
set on_contact 15.55
set op_contact 17.65
# gap tracks, from the NMOS up: drvp and drvn, GP, GN
set to {16.1 16.6 17.1}

# x of the latch's terminals and gates
# group A, the two inverters on one supply terminal: latb (lat) VDDL (CLKL) clkb
set a0 -2.4
set a1 -1.89
set a2 -1.38
set ag1 -2.145
set ag2 -1.635
# group B, keeper and pass gate: VDDL (latb) keep (clkb | CLKL) lat (CLKL | clkb) D
# the 0.15 um keeper strip widens to 0.3 um at the contacted ends, 0.085 um from the gates
set b0 -0.7
set bg1 -0.4
set bg3 0.05
set b2 0.35
set bg4 0.605
set b3 0.86

# x of the NOR's terminals (pitch 0.8, so that drvp and drvn pass outside the output stage)
set n {-1.6 -0.8 0.0 0.8 1.6}
set h {-1.2 -0.4 0.4 1.2}

# x of the output stage's terminals and gates
set t {-1.02 -0.51 0.0 0.51 1.02}
set o {-0.765 -0.255 0.255 0.765}

cellname rename (UNNAMED) latchdrv
load latchdrv

# n-wells (y ranges): latch PMOS on VDDL, NOR PMOS on VDDD, output PMOS on VSWH
set wells [list \
    [expr {$lp_bottom - 0.35}] [expr {[lindex $vddl_rail 1] + 0.3}] \
    [expr {[lindex $vddd_rail 0] - 0.3}] [expr {$np_top + 0.35}] \
    [expr {$op_bottom - 0.4}] [expr {[lindex $vswh_rail 1] + 0.3}]]

# supplies
rail psd psc {*}$vss_a
rail nsd nsc {*}$vddl_rail
rail nsd nsc {*}$vddd_rail
rail psd psc {*}$vss_b
rail nsd nsc {*}$vswh_rail
set half [expr {$cell_width / 2}]
foreach {a b} $wells { rect nwell -$half $a $half $b }

# ---- latch ----
# diffusions
set ln_bottom [expr {$ln_top - 0.3}]
set lp_top_a [expr {$lp_bottom + 0.6}]
set lp_top_b [expr {$lp_bottom + 0.3}]
set keep_n [expr {$ln_top - 0.15}]
set keep_p [expr {$lp_bottom + 0.15}]
rect ndiff [expr {$a0 - 0.15}] $ln_bottom [expr {$a2 + 0.15}] $ln_top
rect pdiff [expr {$a0 - 0.15}] $lp_bottom [expr {$a2 + 0.15}] $lp_top_a
rect ndiff [expr {$b0 - 0.15}] $ln_bottom [expr {$b0 + 0.15}] $ln_top
rect ndiff [expr {$b0 - 0.15}] $keep_n [expr {$b3 + 0.15}] $ln_top
rect ndiff [expr {$b2 - 0.15}] $ln_bottom [expr {$b3 + 0.15}] $ln_top
rect pdiff [expr {$b0 - 0.15}] $lp_bottom [expr {$b0 + 0.15}] $lp_top_b
rect pdiff [expr {$b0 - 0.15}] $lp_bottom [expr {$b3 + 0.15}] $keep_p
rect pdiff [expr {$b2 - 0.15}] $lp_bottom [expr {$b3 + 0.15}] $lp_top_b

# gates: whole ones cross both rows; bg3 and bg4 are cut between their two contacts
set l_low [expr {$ln_bottom - $endcap}]
set l_high_a [expr {$lp_top_a + $endcap}]
set l_high_b [expr {$lp_top_b + $endcap}]
gate $ag1 $l_low $l_high_a
gate $ag2 $l_low $l_high_a
gate $bg1 $l_low $l_high_b
gate $bg3 $l_low [expr {[lindex $tl 3] + 0.15}]
gate $bg3 [expr {[lindex $tl 4] - 0.15}] $l_high_b
gate $bg4 $l_low [expr {[lindex $tl 2] + 0.15}]
gate $bg4 [expr {[lindex $tl 3] - 0.15}] $l_high_b

# contacts
foreach x [list $a0 $a1 $a2 $b0 $b2 $b3] {
    dcontact ndc $x $ln_contact
    dcontact pdc $x $lp_contact
}
# supplies: VSS down, VDDL up
foreach x [list $a1 $b0] {
    vwire m1 $x [lindex $vss_a 1] $ln_contact
    vwire m1 $x $lp_contact [lindex $vddl_rail 0]
}

# nets that join the PMOS and NMOS terminals on metal 2: latb (a0), clkb (a2), lat (b2), D (b3)
foreach x [list $a0 $a2 $b2 $b3] {
    v1 $x $ln_contact
    v1 $x $lp_contact
}
lassign $tl tl_latb tl_lat tl_clkb_low tl_clkl tl_clkb_high
vwire m2 $a2 $ln_contact $lp_contact
vwire m2 $b3 0 $lp_contact

# latb: a0 to the keeper gate bg1, and on up to the NOR
v1 $a0 $tl_latb
hwire m1 $a0 $bg1 $tl_latb
gcontact $bg1 $tl_latb
vwire m2 $a0 $ln_contact [lindex $tn 2]

# lat: b2 to the inverter gate ag1, and on up to the NOR
v1 $b2 $tl_lat
hwire m1 $ag1 $b2 $tl_lat
gcontact $ag1 $tl_lat
vwire m2 $b2 $ln_contact [lindex $tn 1]

# clkb: a2 to the keeper's PMOS gate (bg3, upper) and the pass gate's NMOS gate (bg4, lower)
v1 $a2 $tl_clkb_low
v1 $a2 $tl_clkb_high
hwire m1 $a2 $bg4 $tl_clkb_low
gcontact $bg4 $tl_clkb_low
hwire m1 $a2 $bg3 $tl_clkb_high
gcontact $bg3 $tl_clkb_high

# CLKL: the clock inverter ag2, the keeper's NMOS gate (bg3, lower), the pass gate's PMOS gate
# (bg4, upper), up to the CLKL rail on metal 3
hwire m1 $ag2 $bg4 $tl_clkl
gcontact $ag2 $tl_clkl
gcontact $bg3 $tl_clkl
gcontact $bg4 $tl_clkl
v12 $b0 $tl_clkl

# ---- NOR gates ----
lassign $n n0 n1 n2 n3 n4
lassign $h h1 h2 h3 h4
lassign $tn tn_hold tn_lat tn_latb tn_drv
rect pdiff [expr {$n0 - 0.15}] $np_bottom [expr {$n4 + 0.15}] $np_top
rect ndiff [expr {$n0 - 0.15}] $nn_bottom [expr {$n4 + 0.15}] $nn_top
foreach x $h { gate $x [expr {$np_bottom - $endcap}] [expr {$nn_top + $endcap}] }
# PMOS: drvp (lat) ngp (HOLD) VDDD (HOLD) nhp (latb) drvn
# NMOS: VSS (lat) drvp (HOLD) VSS (HOLD) drvn (latb) VSS
foreach x [list $n0 $n2 $n4] { dcontact pdc $x $np_contact }
foreach x $n { dcontact ndc $x $nn_contact }
vwire m1 $n2 [lindex $vddd_rail 1] $np_contact
foreach x [list $n0 $n2 $n4] { vwire m1 $x $nn_contact [lindex $vss_b 0] }

# HOLD on both middle gates, to the HOLD rail on metal 3
gcontact $h2 $tn_hold
gcontact $h3 $tn_hold
hwire m1 $n1 $h3 $tn_hold
v12 $n1 $tn_hold
# lat and latb from the latch
v1 $b2 $tn_lat
hwire m1 $h1 $b2 $tn_lat
gcontact $h1 $tn_lat
v1 $a0 $tn_latb
hwire m1 $a0 $h4 $tn_latb
gcontact $h4 $tn_latb
# drvp: PMOS n0 and NMOS n1; drvn: PMOS n4 and NMOS n3; both on up to the output stage
foreach {p q} [list $n0 $n1 $n4 $n3] {
    v1 $p $np_contact
    v1 $p $tn_drv
    hwire m1 $p $q $tn_drv
    vwire m1 $q $tn_drv $nn_contact
    vwire m2 $p $np_contact [lindex $to 0]
}

# ---- output stage ----
lassign $t t0 t1 t2 t3 t4
lassign $o o1 o2 o3 o4
lassign $to to_drv to_gp to_gn
rect ndiff [expr {$t0 - 0.15}] $on_bottom [expr {$t4 + 0.15}] $on_top
# PMOS: VSWH (drvp) GP (GN) VSWH (GP) GN (drvn) VSWH; MPA and MQA 1 um, MPB and MQB 0.5 um
# the wide parts reach 0.24 um past the outer gates (Act.c), 0.15 um short of the inner ones
rect pdiff [expr {$t0 - 0.15}] $op_bottom [expr {$t1 + 0.05}] [expr {$op_bottom + 1.0}]
rect pdiff $t1 $op_bottom $t3 [expr {$op_bottom + 0.5}]
rect pdiff [expr {$t3 - 0.05}] $op_bottom [expr {$t4 + 0.15}] [expr {$op_bottom + 1.0}]
foreach x $o { gate $x [expr {$on_bottom - $endcap}] [expr {$op_bottom + 1.0 + $endcap}] }
# NMOS: GP (drvp) stackp (GN) VSS (GP) stackn (drvn) GN
foreach x [list $t0 $t2 $t4] { dcontact ndc $x $on_contact }
foreach x $t { dcontact pdc $x $op_contact }
vwire m1 $t2 $on_contact [lindex $vss_b 1]
foreach x [list $t0 $t2 $t4] { vwire m1 $x $op_contact [lindex $vswh_rail 0] }

# drvp and drvn to the outer gates
foreach {p q} [list $n0 $o1 $n4 $o4] {
    v1 $p $to_drv
    hwire m1 $p $q $to_drv
    gcontact $q $to_drv
}
# GP: NMOS t0, PMOS t1, the gate o3 and the pin; GN: NMOS t4, PMOS t3, the gate o2 and the pin
foreach {down up g track} [list $t0 $t1 $o3 $to_gp $t4 $t3 $o2 $to_gn] {
    v1 $down $on_contact
    v1 $down $track
    vwire m2 $down $on_contact $track
    v1 $up $op_contact
    v1 $up $track
    vwire m2 $up $track $cell_height
    hwire m1 $down $g $track
    gcontact $g $track
}
save latchdrv

# ---- the row ----
load switches
foreach element $elements {
    # findlabel needs the box in place, which each call takes away
    box values 0 0 0 0
    findlabel $element
    lassign [box values] x1 y1 x2 y2
    set switch_x($element) [expr {($x1 + $x2) / 2}]
}

cellname create drivers
load drivers
set k 0
foreach element $elements {
    set x $switch_x($element)
    box values [f $x] 0 [f $x] 0
    getcell latchdrv child 0 0 parent [f $x] 0
    pin D$k m2 [expr {$x + $b3 - 0.13}] 0 [expr {$x + $b3 + 0.13}] 0.3
    pin GP$k m2 [expr {$x + $t1 - 0.13}] [expr {$cell_height - 0.3}] [expr {$x + $t1 + 0.13}] $cell_height
    pin GN$k m2 [expr {$x + $t3 - 0.13}] [expr {$cell_height - 0.3}] [expr {$x + $t3 + 0.13}] $cell_height
    incr k
}

# the rails are continuous from cell to cell; CLKL and HOLD on metal 3 along the row
set left [expr {$switch_x(B0) - $half}]
set right [expr {$switch_x(U15) + $half}]
# the n-wells run on past the row's ends, so that they enclose the end ties (NW.e)
foreach {a b} $wells { rect nwell [expr {$left - 0.3}] $a [expr {$right + 0.3}] $b }
rect m3 $left [expr {$tl_clkl - 0.2}] $right [expr {$tl_clkl + 0.2}]
rect m3 $left [expr {$tn_hold - 0.2}] $right [expr {$tn_hold + 0.2}]
pin CLKL m3 $left [expr {$tl_clkl - 0.2}] [expr {$left + 0.4}] [expr {$tl_clkl + 0.2}]
pin HOLD m3 $left [expr {$tn_hold - 0.2}] [expr {$left + 0.4}] [expr {$tn_hold + 0.2}]
# the two VSS rails join on metal 1 beyond each end of the row, where the other rails stop
foreach {a b} [list [expr {$left - 1.0}] $left $right [expr {$right + 1.0}]] {
    rect m1 $a [lindex $vss_a 0] $b [lindex $vss_a 1]
    rect m1 $a [lindex $vss_b 0] $b [lindex $vss_b 1]
}
rect m1 [expr {$left - 1.0}] [lindex $vss_a 0] [expr {$left - 0.4}] [lindex $vss_b 1]
rect m1 [expr {$right + 0.4}] [lindex $vss_a 0] [expr {$right + 1.0}] [lindex $vss_b 1]
pin VSS m1 [expr {$left - 1.0}] [lindex $vss_a 0] [expr {$left - 0.4}] [lindex $vss_b 1]
pin VDDL m1 $left [lindex $vddl_rail 0] [expr {$left + 0.6}] [lindex $vddl_rail 1]
pin VDDD m1 $left [lindex $vddd_rail 0] [expr {$left + 0.6}] [lindex $vddd_rail 1]
pin VSWH m1 $left [lindex $vswh_rail 0] [expr {$left + 0.6}] [lindex $vswh_rail 1]
save drivers

select top cell
gds write drivers.gds
quit -noprompt

# Loads and VSWH segments of the taffeta core, drawn in Magic: one row of nine equal rppd strips
# and a tied-off dummy strip at each end
#
# The two loads sit in the middle, with four segments on one side and three on the other:
#   dummy RB3 RB2 RB1 RB0 RP RN RB4 RB5 RB6 dummy
# Any order with the loads in the middle and four segments on one side puts the segments' centroid
# 0.64 pitch from the loads' (4.86 against 5.5 strips from the left dummy), so this one is chosen
# for its wiring: RB0, RP and RN, the three strips that start at VDDA, stand together and share
# one bar of metal 1, the chain's other joins are bars between neighbours, and only RB3 to RB4
# crosses the loads, on metal 2.
#
# Magic writes rppd without EXTBlock (111/0); the Makefile adds it to the GDS (layout/extblock.py).

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

source $here/common.tcl

# strip sizes (um), the same as the rload schematic; the head is the kit generator's
set res_width 0.5
set res_length 39.1
set head 0.43
set contact_from_body 0.20
set pitch 1.5
set order {DUMMY RB3 RB2 RB1 RB0 RP RN RB4 RB5 RB6 DUMMY}

# y of the contact rows: the bottom head below the body, the top head above it
set bottom_contact [expr {-$contact_from_body - 0.08}]
set top_contact [expr {$res_length + $contact_from_body + 0.08}]

proc strip_x {k} { global pitch; expr {$k * $pitch} }

# one strip: poly heads, rppd body, a contact and a metal 1 pad on each head
proc strip {k} {
    global res_width res_length head bottom_contact top_contact
    set x [strip_x $k]
    rect pres $x 0 [expr {$x + $res_width}] $res_length
    rect poly $x -$head [expr {$x + $res_width}] 0
    rect poly $x $res_length [expr {$x + $res_width}] [expr {$res_length + $head}]
    foreach y [list $bottom_contact $top_contact] {
        rect pc [expr {$x + 0.07}] [expr {$y - 0.08}] [expr {$x + $res_width - 0.07}] [expr {$y + 0.08}]
        rect m1 [expr {$x + 0.02}] [expr {$y - 0.145}] [expr {$x + $res_width - 0.02}] [expr {$y + 0.145}]
    }
}

# a metal 1 bar joining the pads of strips k1 to k2 at one end
proc bar {k1 k2 y} {
    global res_width
    rect m1 [expr {[strip_x $k1] + 0.02}] [expr {$y - 0.145}] [expr {[strip_x $k2] + $res_width - 0.02}] [expr {$y + 0.145}]
}

proc middle {k} { global res_width; expr {[strip_x $k] + $res_width / 2} }

cellname rename (UNNAMED) rload
load rload

set last [expr {[llength $order] - 1}]
for {set k 0} {$k <= $last} {incr k} { strip $k }
foreach name $order { if {$name ne "DUMMY"} { incr count($name) } }
foreach name {RP RN RB0 RB1 RB2 RB3 RB4 RB5 RB6} {
    if {$count($name) != 1} { error "order needs $name once" }
}
proc at {name} { global order; lsearch $order $name }

# guard ring on VSS, 0.6 um from the heads and the outer strips (the kit generator keeps 0.48 um)
set ring_left [expr {[strip_x 0] - 1.2}]
set ring_right [expr {[strip_x $last] + $res_width + 1.2}]
set ring_bottom [expr {-$head - 1.2}]
set ring_top [expr {$res_length + $head + 2.0}]
guard_ring $ring_left $ring_bottom $ring_right $ring_top

# dummies: both heads and the ring on one strap, so LVS drops them
foreach k [list 0 $last] {
    set x [strip_x $k]
    rect m1 [expr {$x + 0.02}] [expr {$bottom_contact - 0.145}] [expr {$x + $res_width - 0.02}] [expr {$top_contact + 0.145}]
    set side [expr {$k == 0 ? $ring_left : $ring_right}]
    foreach y [list $bottom_contact $top_contact] {
        set a [expr {min($side, $x + 0.02)}]
        set b [expr {max($side, $x + $res_width - 0.02)}]
        rect m1 $a [expr {$y - 0.145}] $b [expr {$y + 0.145}]
    }
}

# the chain VDDA RB0 ... RB6 VSWH and the loads from VDDA
bar [at RB0] [at RN] $top_contact
bar [at RB1] [at RB0] $bottom_contact
bar [at RB2] [at RB1] $top_contact
bar [at RB3] [at RB2] $bottom_contact
bar [at RB4] [at RB5] $bottom_contact
bar [at RB5] [at RB6] $top_contact

# RB3 to RB4 over the loads' heads on metal 2
set bridge_y [expr {$top_contact + 0.9}]
foreach name {RB3 RB4} {
    set x [middle [at $name]]
    via via1 $x $top_contact
    rect m2 [expr {$x - 0.15}] [expr {$top_contact - 0.15}] [expr {$x + 0.15}] [expr {$bridge_y + 0.15}]
}
rect m2 [expr {[middle [at RB3]] - 0.15}] [expr {$bridge_y - 0.15}] [expr {[middle [at RB4]] + 0.15}] [expr {$bridge_y + 0.15}]

# pins: the outputs and VSWH on metal 2 below the ring, VDDA on metal 3 above it
set edge_bottom [expr {$ring_bottom - 1.0}]
set edge_top [expr {$ring_top + 1.0}]
foreach {name net} {RP OUTP RN OUTN RB6 VSWH} {
    set x [middle [at $name]]
    via via1 $x $bottom_contact
    rect m2 [expr {$x - 0.15}] $edge_bottom [expr {$x + 0.15}] [expr {$bottom_contact + 0.15}]
    pin $net m2 [expr {$x - 0.15}] $edge_bottom [expr {$x + 0.15}] [expr {$edge_bottom + 0.3}]
}
set x [middle [at RP]]
via via1 $x $top_contact
# a metal 2 pad of at least 0.144 um2 (M2.d)
rect m2 [expr {$x - 0.15}] [expr {$top_contact - 0.15}] [expr {$x + 0.15}] [expr {$top_contact + 0.35}]
via via2 $x $top_contact
rect m3 [expr {$x - 0.15}] [expr {$top_contact - 0.15}] [expr {$x + 0.15}] $edge_top
pin VDDA m3 [expr {$x - 0.15}] [expr {$edge_top - 0.3}] [expr {$x + 0.15}] $edge_top
pin VSS m1 $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
save rload

select top cell
gds write rload_magic.gds
quit -noprompt

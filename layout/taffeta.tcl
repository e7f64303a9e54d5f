# The taffeta macro, assembled in Magic from the drawn leaves and the routed logic

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set flow [file normalize [expr {[info exists env(FLOW_OUT)] ? $env(FLOW_OUT) : "build/flow"}]]
set leaves [file normalize $out]
set partial [expr {[info exists env(PARTIAL)] && $env(PARTIAL)}]
if {$partial} { set out $out/partial }
file mkdir $out
cd $out

source $here/common.tcl

set elements {B0 B1 B2 B3 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15}

# the box of a pin label in a leaf, in the leaf's own frame
proc pin_box {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    set found [box values]
    if {[lindex $found 0] == 0 && [lindex $found 2] == 0} { error "$cell has no pin $name" }
    return $found
}

proc pin_x {cell name} {
    lassign [pin_box $cell $name] x1 y1 x2 y2
    expr {($x1 + $x2) / 2}
}

# wires by their centre lines
proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# a stack of vias from metal a up to metal b, with a pad of 0.4 um on every metal; a narrow
# stack keeps its lowest pad to 0.26 um across, the width of a vertical wire
proc stack {x y a b {lowest 0.4}} {
    for {set m $a} {$m <= $b} {incr m} {
        set h [expr {$m == $a ? $lowest / 2 : 0.2}]
        rect m$m [expr {$x - $h}] [expr {$y - 0.25}] [expr {$x + $h}] [expr {$y + 0.25}]
    }
    for {set m $a} {$m < $b} {incr m} { via via$m $x $y }
}

# an IP pin: metal at the macro's edge with its label, made a port for the LEF
proc edge_pin {name layer x1 y1 x2 y2 use direction} {
    pin $name $layer $x1 $y1 $x2 $y2
    port make
    port use $use
    port class $direction
}

# a via 1 onto a metal 1 rail of the driver row, which starts 0.05 um to the right of it
proc rail_tap {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    via via1 $x $y
}

# the blocks' pins in die coordinates: signal pins by name, and the y of the metal 1 rails that
# reach the left die edge, by net
proc read_pins {path} {
    global block_pin block_rails block_height
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^# (\w+) die ([0-9.]+) x ([0-9.]+)} $line -> block width height]} {
            set block_height($block) $height
        }
        if {[string match "#*" $line] || [llength $line] != 7 || [lindex $line 0] eq "block"} continue
        lassign $line block name layer x y width height
        set name [string map {[ "" ] ""} $name]
        if {$name in {VDDL VSS}} {
            if {$layer eq "Metal1" && $x < 0.5} { lappend block_rails($block,$name) $y }
        } else {
            set block_pin($block,$name) [list $x $y]
        }
    }
    close $file
    foreach block {register_decoder sequencer} {
        foreach net {VDDL VSS} {
            if {![info exists block_rails($block,$net)]} { error "$path has no $net rail for $block" }
        }
        if {![info exists block_height($block)]} { error "$path gives no die size for $block" }
    }
}

# ---- leaves, and the logic blocks with their pin table ----
gds readonly true
foreach leaf {steering drivers bias rload domain} {
    gds read $leaves/$leaf.gds
}
set blocks {register_decoder sequencer}
if {!$partial} {
    foreach block $blocks {
        if {![file exists $flow/$block/6_final.gds]} { error "no routed block $flow/$block/6_final.gds" }
        gds read $flow/$block/6_final.gds
    }
    read_pins $flow/pins.txt
}

# pin positions read from the leaves before they are placed
foreach element $elements k [lsort -integer [lsearch -all $elements *]] {
    set switch_gp($k) [pin_x switches GP$k]
    set switch_gn($k) [pin_x switches GN$k]
    set driver_gp($k) [pin_x drivers GP$k]
    set driver_gn($k) [pin_x drivers GN$k]
    set driver_d($k) [pin_x drivers D$k]
}
lassign [pin_box switches GP0] - gate_bottom
lassign [pin_box switches OUTP] outp_x1 outp_y1 - outp_y2
lassign [pin_box switches OUTN] outn_x1 outn_y1 - outn_y2
lassign [pin_box switches VSS] switch_vss_x1 - switch_vss_x2
lassign [pin_box array VSS] array_vss_x1 - array_vss_x2 array_vss_y2
lassign [pin_box array VBC] vbc_strap_x1 vbc_strap_y1 - vbc_strap_y2
lassign [pin_box array VBN] vbn_strap_x1 vbn_strap_y1 - vbn_strap_y2
set vbc_strap [expr {($vbc_strap_y1 + $vbc_strap_y2) / 2}]
set vbn_strap [expr {($vbn_strap_y1 + $vbn_strap_y2) / 2}]
foreach net {CLKL HOLD VSS VDDL VDDD VSWH} { set driver_pin($net) [pin_box drivers $net] }
foreach net {VSWH VBC VBN IREF PD VDDD VDDA VSS} { set bias_pin($net) [pin_box bias $net] }
foreach net {OUTP OUTN VSWH VDDA VSS} { set rload_pin($net) [pin_box rload $net] }
foreach net {VSS VDDD VDDL PD PD_N CLK HOLD RST_N SEQRST_N BUSYL BUSY} { set domain_pin($net) [pin_box domain $net] }
load drivers
select top cell
lassign [box values] driver_left - - driver_height
load steering
select top cell
lassign [box values] array_left

cellname create taffeta
load taffeta

# ---- floorplan, in the frame of the array ----
# The driver row sits under the switch row with a 2.5 um channel for the gate jogs, the bias
# under the array's left part and the loads beside it. A channel between the array and the bias
# carries OUTP and OUTN between VSS shields and VSWH on metal 4 below them.
set channel 2.5               ;# two metal 2 jogs a pair, 0.3 um wide, with room above and below
set driver_y [expr {$gate_bottom - $channel - $driver_height}]
set bias_top -43.0            ;# 5.8 um under the array for the channel and the VBN and VBC risers
load bias
select top cell
lassign [box values] bias_x1 bias_y1 bias_x2 bias_y2
load taffeta
set bias_dx [expr {$array_left - $bias_x1}]
set bias_dy [expr {$bias_top - $bias_y2}]
set rload_dx 152.0            ;# right of the bias, its outputs under their channel
set rload_dy -41.8
set domain_dx 311.0           ;# flipped, its rails facing the supply verticals at x 312 to 315.5
set domain_dy -119.0
set left -8.0                 ;# room for the 2 um VSS spine left of the array's ring
set bottom -165.0             ;# under the bias's buses, until the logic blocks set it

# The register block sits under the driver row, the sequencer under the register block; the
# gaps hold the jogs onto the driver row's inputs and the straight runs between the blocks. The
# flow draws the register block's TopMetal1 stripes 0.63 um past its bottom edge, so that gap is
# 3 um, which keeps them 1.64 um (TM1.b) from the sequencer's stripes below.
set register_x 316.0
set sequencer_x [expr {$register_x + 36.0}]
set register_y 0
set sequencer_y -160.0
if {!$partial} {
    set register_y [expr {$driver_y - 2.0 - $block_height(register_decoder)}]
    set sequencer_y [expr {$register_y - 3.0 - $block_height(sequencer)}]
    set bottom [expr {$sequencer_y - 3.7}]
}
set register_height [expr {$partial ? 0 : $block_height(register_decoder)}]
set sequencer_height [expr {$partial ? 0 : $block_height(sequencer)}]

proc place {cell orientation dx dy} {
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent [f $dx] [f $dy]
}
place steering {} 0 0
place drivers {} 0 $driver_y
place bias {} $bias_dx $bias_dy
place rload v $rload_dx $rload_dy
place domain h $domain_dx $domain_dy
if {!$partial} {
    place register_decoder {} $register_x $register_y
    place sequencer {} $sequencer_x $sequencer_y
}

# a leaf pin's centre in the macro, for the orientations used here
proc at {table net dx dy {flip {}}} {
    upvar #0 $table pins
    lassign $pins($net) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    if {$flip eq "v"} { set y [expr {-$y}] }
    if {$flip eq "h"} { set x [expr {-$x}] }
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

# ---- gate jogs, switch row to driver row, all on metal 2 ----
set driver_top [expr {$driver_y + $driver_height}]
set jog_y [expr {($gate_bottom + $driver_top) / 2}]
for {set k 0} {$k < 19} {incr k} {
    foreach {from to} [list $switch_gp($k) $driver_gp($k) $switch_gn($k) $driver_gn($k)] {
        vwire m2 $from $gate_bottom $jog_y 0.3
        hwire m2 $from $to $jog_y 0.3
        vwire m2 $to $jog_y $driver_top 0.3
    }
}

# ---- analog channel under the array ----
# OUTP and OUTN leave the switch row on metal 3 to the left edge, each with a VSS shield on its
# far side; VSWH runs on metal 4 below the lower shield.
set outn_y [expr {($outn_y1 + $outn_y2) / 2}]
set outp_y [expr {($outp_y1 + $outp_y2) / 2}]
set shield_high [expr {$outn_y + 1.1}]
set shield_low [expr {$outp_y - 1.1}]
set vswh_y [expr {$shield_low - 1.5}]
set channel_end [expr {$outp_x1 - 0.5}]
rect m3 $left [expr {$outn_y - 0.25}] [expr {$outp_x1 + 1.0}] [expr {$outn_y + 0.25}]
rect m3 $left [expr {$outp_y - 0.25}] [expr {$outp_x1 + 1.0}] [expr {$outp_y + 0.25}]
hwire m3 [expr {$left + 1.0}] $channel_end $shield_high 0.4
hwire m3 [expr {$left + 1.0}] $channel_end $shield_low 0.4
edge_pin OUTN m3 $left [expr {$outn_y - 0.25}] [expr {$left + 1.0}] [expr {$outn_y + 0.25}] signal output
edge_pin OUTP m3 $left [expr {$outp_y - 0.25}] [expr {$left + 1.0}] [expr {$outp_y + 0.25}] signal output

# ---- VSS at the left edge: a metal 4 spine that is also the pin ----
# The supplies carry tens of uA between clock edges, whose charge comes from the decap and the
# MIM, so a 0.3 um bus is ample for VDDA; the spines are 0.5 to 2 um for low resistance.
set spine_x [expr {$left + 1.0}]
lassign [at bias_pin VSS $bias_dx $bias_dy] - bias_vss_y
lassign [at bias_pin IREF $bias_dx $bias_dy] - iref_y
lassign [at bias_pin VDDA $bias_dx $bias_dy] - vdda_y
lassign [at bias_pin VDDD $bias_dx $bias_dy] - bias_vddd_y
lassign [at bias_pin PD $bias_dx $bias_dy] - bias_pd_y
set bias_left [expr {$bias_x1 + $bias_dx}]
set bias_right [expr {$bias_x2 + $bias_dx}]
set array_vss_y [expr {$array_vss_y2 - 2.0}]
rect m4 $left [expr {$bias_vss_y - 1.0}] [expr {$left + 2.0}] [expr {$array_vss_y + 1.0}]
edge_pin VSS m4 $left [expr {$bias_vss_y - 1.0}] [expr {$left + 2.0}] [expr {$bias_vss_y + 1.0}] ground inout
# the array's ring, both shields and the bias's VSS bus
hwire m1 $spine_x [expr {($array_vss_x1 + $array_vss_x2) / 2}] $array_vss_y 0.4
stack $spine_x $array_vss_y 1 4
stack $spine_x $shield_high 3 4
stack $spine_x $shield_low 3 4
hwire m3 $spine_x $bias_left $bias_vss_y 0.3
stack $spine_x $bias_vss_y 3 4

# IREF and VDDA from the bias's buses
rect m3 $left [expr {$iref_y - 0.15}] $bias_left [expr {$iref_y + 0.15}]
rect m3 $left [expr {$vdda_y - 0.15}] $bias_left [expr {$vdda_y + 0.15}]
edge_pin IREF m3 $left [expr {$iref_y - 0.15}] [expr {$left + 1.0}] [expr {$iref_y + 0.15}] signal input
edge_pin VDDA m3 $left [expr {$vdda_y - 0.15}] [expr {$left + 1.0}] [expr {$vdda_y + 0.15}] power inout

# ---- VBN and VBC: metal 5 over the array, from the bias's top edge to the straps ----
lassign [at bias_pin VBC $bias_dx $bias_dy] vbc_x vbc_pin_y
lassign [at bias_pin VBN $bias_dx $bias_dy] vbn_x vbn_pin_y
set riser_y [expr {$bias_top + 1.0}]
vwire m3 $vbc_x $vbc_pin_y $riser_y 0.3
stack $vbc_x $riser_y 3 5
vwire m2 $vbn_x $vbn_pin_y $riser_y 0.3
stack $vbn_x $riser_y 2 5
vwire m5 $vbc_x $riser_y $vbc_strap 0.4
vwire m5 $vbn_x $riser_y $vbn_strap 0.4
stack $vbc_x $vbc_strap 2 5
stack $vbn_x $vbn_strap 2 5

# ---- VSWH: bias, loads and the driver row's VSWH rail ----
lassign [at bias_pin VSWH $bias_dx $bias_dy] bias_vswh_x bias_vswh_y
lassign [at rload_pin VSWH $rload_dx $rload_dy v] rload_vswh_x rload_top
set vswh_drop [expr {$outp_x1 + 1.2}]
set driver_vswh_y [expr {[lindex $driver_pin(VSWH) 1] + 0.3 + $driver_y}]
set rail_x [expr {$driver_left + 1.05}]
vwire m4 $bias_vswh_x $bias_vswh_y $vswh_y 0.4
hwire m4 $bias_vswh_x $vswh_drop $vswh_y 0.6
vwire m4 $vswh_drop $vswh_y $driver_vswh_y 0.6
stack $vswh_drop $driver_vswh_y 2 4
hwire m2 $vswh_drop $rail_x $driver_vswh_y 0.3
rail_tap $rail_x $driver_vswh_y
vwire m2 $rload_vswh_x $rload_top $vswh_y 0.3
stack $rload_vswh_x $vswh_y 2 4

# ---- the loads: outputs up into the channel, VDDA down to the bias's VDDA bus, VSS to the shield ----
foreach {net y} [list OUTP $outp_y OUTN $outn_y] {
    lassign [at rload_pin $net $rload_dx $rload_dy v] x
    vwire m2 $x $rload_top $y 0.3
    stack $x $y 2 3
}
lassign [at rload_pin VDDA $rload_dx $rload_dy v] rload_vdda_x rload_vdda_y
set vdda_join [expr {$bias_right + 1.5}]
hwire m3 $bias_right $vdda_join $vdda_y 0.3
stack $vdda_join $vdda_y 2 3
stack $rload_vdda_x $rload_vdda_y 2 3
vwire m2 $rload_vdda_x $rload_vdda_y $vdda_y 0.3
hwire m2 $vdda_join $rload_vdda_x $vdda_y 0.3
lassign [at rload_pin VSS $rload_dx $rload_dy v] rload_vss_x rload_vss_y
vwire m1 $rload_vss_x $rload_vss_y $shield_low 0.4
stack $rload_vss_x $shield_low 1 3

# ---- supplies of the driver row, the switch row and the domain ----
# Beside the logic, left of x = 315.5: HOLD on metal 3, VSS, VDDL and VDDD on metal 4. Each
# joins the driver row at the row's left end.
set hold_x 311.9
set vss_x 312.6
set vddl_x 313.9
set vddd_x 315.0
set driver_rail_y [dict create]
foreach net {VDDL VDDD} {
    lassign $driver_pin($net) - y1 - y2
    dict set driver_rail_y $net [expr {($y1 + $y2) / 2 + $driver_y}]
}
lassign [at domain_pin VSS $domain_dx $domain_dy h] domain_edge domain_vss_y
lassign [at domain_pin VDDD $domain_dx $domain_dy h] - domain_vddd_y
lassign [at domain_pin VDDL $domain_dx $domain_dy h] - domain_vddl_y
set domain_edge [expr {$domain_edge - 0.3}]

# VSS: the spine from the bias's VSS bus up to the switch row's ring
set switch_vss_y -45.0
set driver_vss_y [expr {$driver_y + 8.0}]
rect m4 [expr {$vss_x - 0.4}] [expr {($partial ? $bias_vss_y : $sequencer_y) - 0.3}] [expr {$vss_x + 0.4}] [expr {$switch_vss_y + 0.3}]
hwire m3 $bias_right $vss_x $bias_vss_y 0.3
stack $vss_x $bias_vss_y 3 4
foreach {y x} [list $switch_vss_y [expr {($switch_vss_x1 + $switch_vss_x2) / 2}] \
                   $driver_vss_y [expr {$driver_left + 0.3}] $domain_vss_y $domain_edge] {
    hwire m1 $vss_x $x $y 0.4
    stack $vss_x $y 1 4
}

# VDDD: bias bus, domain, driver row, and down to its pin
hwire m3 $bias_right $vddd_x $bias_vddd_y 0.3
rect m4 [expr {$vddd_x - 0.5}] $bottom [expr {$vddd_x + 0.5}] [dict get $driver_rail_y VDDD]
hwire m1 $domain_edge $vddd_x $domain_vddd_y 0.4
stack $vddd_x $domain_vddd_y 1 4
stack $vddd_x $bias_vddd_y 3 4
edge_pin VDDD m4 [expr {$vddd_x - 0.5}] $bottom [expr {$vddd_x + 0.5}] [expr {$bottom + 1.0}] power inout

# VDDL: domain to the driver row
vwire m4 $vddl_x [expr {$partial ? $domain_vddl_y : $sequencer_y}] [dict get $driver_rail_y VDDL] 0.5
hwire m1 $domain_edge $vddl_x $domain_vddl_y 0.4
stack $vddl_x $domain_vddl_y 1 4
foreach {net x} [list VDDL $vddl_x VDDD $vddd_x] {
    set y [dict get $driver_rail_y $net]
    stack $x $y 2 4
    hwire m2 $x $rail_x $y 0.3
    rail_tap $rail_x $y
}

# HOLD: domain to the driver row's HOLD rail
lassign [at domain_pin HOLD $domain_dx $domain_dy h] hold_pin_x domain_pin_y
lassign $driver_pin(HOLD) hold_x1 hold_y1 - hold_y2
set hold_y [expr {($hold_y1 + $hold_y2) / 2 + $driver_y}]
set hold_run [expr {$domain_pin_y - 3.0}]
vwire m2 $hold_pin_x $domain_pin_y $hold_run 0.26
stack $hold_pin_x $hold_run 2 3
hwire m3 $hold_pin_x $hold_x $hold_run 0.3
vwire m3 $hold_x $hold_run $hold_y 0.3
hwire m3 $hold_x [expr {$hold_x1 + 0.2}] $hold_y 0.3

# PD: the bias's PD bus to the domain and down to its pin
lassign [at domain_pin PD $domain_dx $domain_dy h] pd_x
hwire m3 $bias_right $pd_x $bias_pd_y 0.3
stack $pd_x $bias_pd_y 2 3
rect m2 [expr {$pd_x - 0.13}] $bottom [expr {$pd_x + 0.13}] $domain_pin_y
edge_pin PD m2 [expr {$pd_x - 0.13}] $bottom [expr {$pd_x + 0.13}] [expr {$bottom + 0.5}] signal input

# CLK, RST_N and BUSY straight down from the domain to their pins
foreach {net direction} {CLK input RST_N input BUSY output} {
    lassign [at domain_pin $net $domain_dx $domain_dy h] x
    rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $domain_pin_y
    edge_pin $net m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}] signal $direction
}


if {!$partial} {
    proc block_x {block name} {
        global block_pin register_x sequencer_x
        if {![info exists block_pin($block,$name)]} { error "the pin table has no $name of $block" }
        expr {[lindex $block_pin($block,$name) 0] + ($block eq "sequencer" ? $sequencer_x : $register_x)}
    }
    set register_top [expr {$register_y + $register_height}]
    set sequencer_top [expr {$sequencer_y + $sequencer_height}]

    # element inputs and CLKL: up from the register block, jogging onto the driver row's pins
    set jog_y [expr {($register_top + $driver_y) / 2}]
    # An offset under 0.5 um is taken by one wider wire, since a jog that short leaves notches
    # under the 0.21 um of M2.b.
    foreach element $elements k [lsort -integer [lsearch -all $elements *]] {
        set from [block_x register_decoder $element]
        set to $driver_d($k)
        rect m2 [expr {$from - 0.1}] [expr {$register_top - 0.8}] [expr {$from + 0.1}] [expr {$register_top + 0.5}]
        if {abs($from - $to) < 0.5} {
            rect m2 [expr {min($from, $to) - 0.13}] [expr {$register_top + 0.2}] [expr {max($from, $to) + 0.13}] [expr {$driver_y + 0.3}]
        } else {
            vwire m2 $from [expr {$register_top + 0.3}] $jog_y 0.26
            hwire m2 $from $to $jog_y 0.26
            vwire m2 $to $jog_y [expr {$driver_y + 0.15}] 0.26
        }
    }
    lassign $driver_pin(CLKL) clkl_x1 clkl_y1 clkl_x2 clkl_y2
    set clkl_x [expr {($clkl_x1 + $clkl_x2) / 2}]
    set from [block_x register_decoder CLKL]
    rect m2 [expr {$from - 0.1}] [expr {$register_top - 0.8}] [expr {$from + 0.1}] [expr {$register_top + 0.5}]
    vwire m2 $from [expr {$register_top + 0.3}] $jog_y 0.26
    hwire m2 $from $clkl_x $jog_y 0.26
    stack $clkl_x $jog_y 2 3
    vwire m3 $clkl_x $jog_y [expr {($clkl_y1 + $clkl_y2) / 2 + $driver_y}] 0.3

    # the sequencer's nets, straight down to it
    foreach {name port} {T0 T0 T1 T1 T2 T2 T3 T3 T4 T4 T5 T5 T6 T6 T7 T7 TSEL TSEL ONEHOT ONEHOT CLKG CLK} {
        set x [block_x register_decoder $name]
        if {abs($x - [block_x sequencer $port]) > 0.001} { error "$name of the register block is not above the sequencer's $port" }
        vwire m2 $x [expr {$register_y + 0.4}] [expr {$sequencer_top - 0.4}] 0.2
    }

    # D0 to D7 straight down to their pins
    foreach bit {0 1 2 3 4 5 6 7} {
        set x [block_x register_decoder D$bit]
        rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$register_y + 0.4}]
        edge_pin D$bit m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}] signal input
    }

    # PD_N and CLK from the domain to the register block, on metal 3 below the domain
    set tracks [dict create]
    foreach {net y} [list PD_N [expr {$domain_pin_y - 4.0}] CLK [expr {$domain_pin_y - 5.0}]] {
        lassign [at domain_pin $net $domain_dx $domain_dy h] x
        set to [block_x register_decoder $net]
        dict set tracks $net $y
        vwire m2 $x $domain_pin_y $y 0.26
        stack $x $y 2 3 0.26
        hwire m3 $x $to $y 0.3
        stack $to $y 2 3 0.26
        vwire m2 $to $y [expr {$register_y + 0.4}] 0.26
    }

    # SEQRST_N and BUSYL between the domain and the sequencer's bottom edge, TEST to its pin
    foreach {net port y} [list SEQRST_N RST_N [expr {$sequencer_y - 1.2}] BUSYL BUSY [expr {$sequencer_y - 2.2}]] {
        lassign [at domain_pin $net $domain_dx $domain_dy h] x
        set to [block_x sequencer $port]
        vwire m2 $x $domain_pin_y $y 0.26
        stack $x $y 2 3 0.26
        hwire m3 $x $to $y 0.3
        stack $to $y 2 3 0.26
        vwire m2 $to $y [expr {$sequencer_y + 0.4}] 0.26
    }
    set x [block_x sequencer TEST]
    rect m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$sequencer_y + 0.4}]
    edge_pin TEST m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + 0.5}] signal input

    # VDDL and VSS: metal 1 from the verticals into each rail at the blocks' left edges, where
    # no track of metal 3 and no other stub passes the stack
    set busy [concat [dict values $tracks] [list $domain_vss_y $domain_vddd_y $domain_vddl_y $bias_vddd_y $bias_vss_y]]
    foreach {block x0 y0} [list register_decoder $register_x $register_y sequencer $sequencer_x $sequencer_y] {
        foreach {net x} [list VDDL $vddl_x VSS $vss_x] {
            foreach rail $block_rails($block,$net) {
                set y [expr {$y0 + $rail}]
                set clear 1
                foreach taken $busy { if {abs($y - $taken) < 1.0} { set clear 0 } }
                if {!$clear} continue
                rect m1 $x [expr {$y - 0.22}] [expr {$x0 + 0.16}] [expr {$y + 0.22}]
                stack $x $y 1 4
            }
        }
    }
}

if {$partial} {
    # the ends that the logic blocks take, labelled for the partial check
    for {set k 0} {$k < 19} {incr k} {
        set x $driver_d($k)
        pin D$k m2 [expr {$x - 0.13}] $driver_y [expr {$x + 0.13}] [expr {$driver_y + 0.3}]
        port make
    }
    lassign $driver_pin(CLKL) x1 y1 x2 y2
    pin CLKL m3 $x1 [expr {$y1 + $driver_y}] $x2 [expr {$y2 + $driver_y}]
    port make
    foreach net {PD_N SEQRST_N BUSYL} {
        lassign [at domain_pin $net $domain_dx $domain_dy h] x
        pin $net m2 [expr {$x - 0.13}] [expr {$domain_pin_y - 0.2}] [expr {$x + 0.13}] [expr {$domain_pin_y + 0.2}]
        port make
    }
    box values [f $rail_x] [f [dict get $driver_rail_y VDDL]] [f $rail_x] [f [dict get $driver_rail_y VDDL]]
    label VDDL c m1
    port make
}

save taffeta
select top cell
puts "taffeta: [box values]"
gds write taffeta.gds
lef write taffeta.lef -hide
quit -noprompt

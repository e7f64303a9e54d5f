# Bias block of the taffeta core, drawn in Magic

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set netlist [file normalize [expr {[info exists env(BIAS_NETLIST)] ? $env(BIAS_NETLIST) : "build/spice/bias.spice"}]]
file mkdir $out
cd $out

source $here/common.tcl

# devices from the built netlist
# Every size below comes from here, so a change to the schematic redraws the block.
set devices [dict create]
set counts [dict create]
dict for {name device} [read_devices $netlist] {
    set params [dict get $device params]
    dict set devices $name [dict create model [dict get $device model] nets [dict get $device nets] \
        w [microns [dict get $params w]] l [microns [dict get $params l]]]
    dict incr counts [regsub {_[0-9]+_$} $name {}]
}

proc size {name key} {
    global devices
    if {![dict exists $devices $name]} { error "the bias netlist has no $name" }
    dict get $devices $name $key
}

proc count {base} {
    global counts
    if {![dict exists $counts $base]} { error "the bias netlist has no $base" }
    dict get $counts $base
}

# long units: the array's unit, so reference, replica and mirror see the array's devices
set unit_width [size MRC_0_ w]
set cascode_length [size MRC_0_ l]
set sink_length [size MRS_0_ l]
foreach {cascode sink} {MSC_0_ MSS_0_ MCDUMMY_0_ MSDUMMY_0_} {
    if {[size $cascode w] != $unit_width || [size $cascode l] != $cascode_length
        || [size $sink w] != $unit_width || [size $sink l] != $sink_length} {
        error "$cascode or $sink differs from the reference's unit"
    }
}
set reference_units [count MRC]
set replica_units [count MSC]

# the mirror as unit sinks, whether the netlist holds it as units or as one wide device
set mirror_width 0
dict for {name device} $devices {
    if {![regexp {^MMIRROR(_[0-9]+_)?$} $name]} continue
    if {[dict get $device l] != $sink_length} { error "$name's length differs from the unit sink's" }
    set mirror_width [expr {$mirror_width + [dict get $device w]}]
}
set mirror_units [expr {int(round($mirror_width / $unit_width))}]
if {!$mirror_units || abs($mirror_units * $unit_width - $mirror_width) > 1e-6} {
    error "the mirror is no whole number of units"
}

set end_length 0.40
set tail_length 0.40
set unit_length [expr {2 * $end_length + $cascode_length + $tail_length + $sink_length}]
set cascode_start $end_length
set tail_middle [expr {$end_length + $cascode_length + $tail_length / 2}]
set sink_start [expr {$end_length + $cascode_length + $tail_length}]
set sink_end [expr {$sink_start + $sink_length}]
set row_pitch 2.0
set stub_offset 0.7
set tie_gap 0.40
set tie_width 0.40
set column_pitch [expr {$unit_length + 3 * $tie_gap + $tie_width}]
set track_pitch 1.0
set bus_pitch 1.5

# substrate ties between the rows, under the middle of the sink sheet
# The rows are too many for the ring to reach the middle of a 40 um channel within 20 um (LU.b), so
# every gap between rows holds a tie island in a hole of the sheet. The island's pSD keeps 0.30 um
# from the gates on either side (pSD.j), which sets its height, and the hole keeps poly 0.08 um from it.
set island_height 0.34
set island_width 1.84
set hole_margin 0.08
set notch [expr {$island_height / 2 + $hole_margin}]
set sink_middle [expr {($sink_start + $sink_end) / 2}]

# unit cell, as in the array: one strip, source | sink | tail | cascode | drain along x
# Its sink poly has a notch at both edges, half of the holes that the rows around it share.
cellname rename (UNNAMED) bias_unit
set half [expr {($row_pitch - $unit_width) / 2}]
set top_edge [expr {$unit_width + $half}]
proc local {d} { global unit_length; expr {$unit_length - $d} }

proc cut {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    erase $layer
}

# the hole's x span around an island centred at x
proc hole_span {x} {
    global island_width hole_margin
    list [expr {$x - $island_width / 2 - $hole_margin}] [expr {$x + $island_width / 2 + $hole_margin}]
}

proc tie_notches {} {
    global sink_middle notch half top_edge
    lassign [hole_span [local $sink_middle]] a b
    cut poly $a -$half $b [expr {-$half + $notch}]
    cut poly $a [expr {$top_edge - $notch}] $b $top_edge
}
rect ndiff 0 0 $unit_length $unit_width
rect poly [local [expr {$cascode_start + $cascode_length}]] -$half [local $cascode_start] $top_edge
rect poly [local $sink_end] -$half [local $sink_start] $top_edge
rect ndc [local 0.27] 0.07 [local 0.07] [expr {$unit_width - 0.07}]
rect m1 [local 0.32] 0.07 [local 0.02] [expr {$unit_width - 0.07}]
rect ndc [local [expr {$tail_middle + 0.08}]] 0.1 [local [expr {$tail_middle - 0.08}]] 0.26
rect m1 [local [expr {$tail_middle + 0.15}]] 0.03 [local [expr {$tail_middle - 0.15}]] 0.35
rect ndc 0.07 0.07 0.27 [expr {$unit_width - 0.07}]
rect m1 0.02 0.07 0.32 [expr {$unit_width - 0.07}]
tie_notches
save bias_unit

# mirror unit: the same strip cut short after the tail, whose contact is then its drain
# The cascode sheet crosses the row on a narrow bridge at the drain end, clear of the strip, so
# the row carries the sink alone and the sheet stays in one piece.
cellname create bias_sink
load bias_sink
set strip_end [expr {$tail_middle - 0.15}]
rect ndiff 0 0 [local $strip_end] $unit_width
rect poly [local [expr {$cascode_start + 0.6}]] -$half [local $cascode_start] $top_edge
rect poly [local $sink_end] -$half [local $sink_start] $top_edge
rect ndc [local [expr {$tail_middle + 0.08}]] 0.1 [local [expr {$tail_middle - 0.08}]] 0.26
rect m1 [local [expr {$tail_middle + 0.15}]] 0.03 [local [expr {$tail_middle - 0.15}]] 0.35
rect ndc 0.07 0.07 0.27 [expr {$unit_width - 0.07}]
rect m1 0.02 0.07 0.32 [expr {$unit_width - 0.07}]
tie_notches
save bias_sink

# row order
# Two columns, each a palindrome from a dummy at each end, so a linear gradient along y moves the
# three branches alike; the second column swaps reference and replica, which cancels one along x.
set columns 2
foreach {kind total} [list R $reference_units S $replica_units M $mirror_units] {
    if {$total % (2 * $columns)} { error "$total $kind units do not split over $columns palindromic columns" }
}
if {[count MCDUMMY] != 2 * $columns || [count MSDUMMY] != 2 * $columns} {
    error "the netlist needs [expr {2 * $columns}] dummy units, one at each end of each column"
}
if {$reference_units != $replica_units} { error "reference and replica need equal unit counts to alternate" }
set half_rows [expr {($reference_units + $replica_units + $mirror_units) / (2 * $columns)}]
set mirrors_per_half [expr {$mirror_units / (2 * $columns)}]
set mirror_slots {}
for {set k 0} {$k < $mirrors_per_half} {incr k} {
    lappend mirror_slots [expr {int(($k + 0.5) * $half_rows / $mirrors_per_half)}]
}
set half_order {}
set next R
for {set slot 0} {$slot < $half_rows} {incr slot} {
    if {$slot in $mirror_slots} {
        lappend half_order M
    } else {
        lappend half_order $next
        set next [expr {$next eq "R" ? "S" : "R"}]
    }
}
set first [concat DUMMY $half_order [lreverse $half_order] DUMMY]
set order [list $first [string map {R S S R} $first]]
set rows [llength $first]

proc column_x {column} {
    global column_pitch tie_gap tie_width
    expr {$column * $column_pitch + 2 * $tie_gap + $tie_width}
}

proc from_drain {column d} {
    global unit_length
    expr {[column_x $column] + $unit_length - $d}
}

proc span {column d1 d2} {
    set a [from_drain $column $d1]
    set b [from_drain $column $d2]
    expr {$a < $b ? [list $a $b] : [list $b $a]}
}

cellname create bias
load bias
set top_row [expr {($rows - 1) * $row_pitch + $unit_width}]
set right [from_drain [expr {$columns - 1}] 0]

for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [f [column_x $column]]
        set y [f [expr {$row * $row_pitch - $half}]]
        box values $x $y $x $y
        getcell [expr {[lindex $order $column $row] eq "M" ? "bias_sink" : "bias_unit"}]
    }
}

# gate sheets up to the bias straps
set cascode_strap [expr {$top_row + 1.0}]
set sink_strap [expr {$cascode_strap + 1.2}]
for {set column 0} {$column < $columns} {incr column} {
    foreach {start length strap} [list $cascode_start $cascode_length $cascode_strap $sink_start $sink_length $sink_strap] {
        lassign [span $column $start [expr {$start + $length}]] a b
        rect poly $a [expr {$top_row + $half}] $b [expr {$strap + 0.4}]
        rect pc [expr {$a + 0.2}] [expr {$strap - 0.2}] [expr {$b - 0.2}] [expr {$strap + 0.2}]
        rect m1 [expr {$a + 0.15}] [expr {$strap - 0.2}] [expr {$b - 0.15}] [expr {$strap + 0.2}]
        rect via1 [expr {$a + 0.3}] [expr {$strap - 0.1}] [expr {$b - 0.3}] [expr {$strap + 0.1}]
    }
}

# dummy poly frame and guard ring, as in the array
set neighbour [expr {$column_pitch - $unit_length + 2 * $end_length}]
set frame_left [expr {[column_x 0] + $end_length - $neighbour - 1.0}]
set frame_right [expr {$right - $end_length + $neighbour + 1.0}]
set frame_bottom [expr {-$half - 1.2}]
set frame_top [expr {$sink_strap + 1.6}]
rect poly $frame_left $frame_bottom $frame_right [expr {$frame_bottom + 1.0}]
rect poly $frame_left [expr {$frame_top - 1.0}] $frame_right $frame_top
rect poly $frame_left $frame_bottom [expr {$frame_left + 1.0}] $frame_top
rect poly [expr {$frame_right - 1.0}] $frame_bottom $frame_right $frame_top
set ring_left [expr {$frame_left - 1.1}]
set ring_right [expr {$frame_right + 1.1}]
set ring_bottom [expr {$frame_bottom - 1.1}]
set ring_top [expr {$frame_top + 1.1}]
guard_ring $ring_left $ring_bottom $ring_right $ring_top
set middle [expr {$top_row / 2}]
rect pc [expr {$frame_left + 0.3}] [expr {$middle - 0.2}] [expr {$frame_left + 0.7}] [expr {$middle + 0.2}]
rect m1 $ring_left [expr {$middle - 0.2}] [expr {$frame_left + 0.75}] [expr {$middle + 0.2}]

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {[column_x $column] - $tie_gap - $tie_width}]
    rect psd $x [expr {-$half + 0.2}] [expr {$x + $tie_width}] [expr {$top_row + $half - 0.2}]
    rect psc [expr {$x + 0.07}] [expr {-$half + 0.27}] [expr {$x + $tie_width - 0.07}] [expr {$top_row + $half - 0.27}]
    rect m1 [expr {$x - 0.05}] $ring_bottom [expr {[column_x $column] + 0.32}] $ring_top
}

# tie islands in the gaps, joined by a metal 1 line from the ring to the top dummy's VSS stub
# The outermost notches face no other row, so they are filled again.
for {set column 0} {$column < $columns} {incr column} {
    set x [from_drain $column $sink_middle]
    lassign [hole_span $x] a b
    rect poly $a -$half $b [expr {-$half + $notch}]
    rect poly $a [expr {$top_row + $half - $notch}] $b [expr {$top_row + $half}]
    for {set row 0} {$row < $rows - 1} {incr row} {
        set y [expr {$row * $row_pitch + $unit_width + $half}]
        rect psd [expr {$x - $island_width / 2}] [expr {$y - $island_height / 2}] \
            [expr {$x + $island_width / 2}] [expr {$y + $island_height / 2}]
        rect psc [expr {$x - 0.7}] [expr {$y - 0.1}] [expr {$x + 0.7}] [expr {$y + 0.1}]
        rect m1 [expr {$x - 0.75}] [expr {$y - 0.1}] [expr {$x + 0.75}] [expr {$y + 0.1}]
    }
    set stub_top [expr {($rows - 1) * $row_pitch + $stub_offset + 0.15}]
    rect m1 [expr {$x - 0.15}] $ring_bottom [expr {$x + 0.15}] $stub_top
}

# buses on metal 3 below the ring, top first
set buses {IREF VSWH MIRROR VBC VBN PD_N PD VDDD VDDA VSS}
set bus_top [expr {$ring_bottom - 1.2}]
for {set k 0} {$k < [llength $buses]} {incr k} {
    set bus_y([lindex $buses $k]) [expr {$bus_top - $k * $bus_pitch}]
}
set lowest_bus $bus_y(VSS)
set block_left [expr {$ring_left - 3.0}]

# drains to the column tracks over the sink sheet, one track per branch
set track_of {R 0 S 1 M 2}
set net_of {R IREF S VSWH M MIRROR}
set blocked {}
for {set column 0} {$column < $columns} {incr column} {
    set names [lindex $order $column]
    foreach kind {R S M} {
        set d [expr {$sink_start + 0.3 + [dict get $track_of $kind] * $track_pitch}]
        set x [from_drain $column $d]
        set net [dict get $net_of $kind]
        set highest $bus_y($net)
        for {set row 0} {$row < $rows} {incr row} {
            if {[lindex $names $row] ne $kind} continue
            set y [expr {$row * $row_pitch + $stub_offset}]
            lassign [span $column [expr {$kind eq "M" ? $tail_middle : 0.32}] [expr {$d + 0.15}]] a b
            rect m1 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
            via via1 $x $y
            if {$kind eq "M"} {
                set t [from_drain $column $tail_middle]
                rect m1 [expr {$t - 0.15}] [expr {$row * $row_pitch + 0.03}] [expr {$t + 0.15}] [expr {$y + 0.15}]
            }
            set highest $y
        }
        rect m2 [expr {$x - 0.13}] [expr {$bus_y($net) - 0.15}] [expr {$x + 0.13}] [expr {$highest + 0.15}]
        via via2 $x $bus_y($net)
        lappend blocked $x
    }

    # dummies: drain, tail and source on VSS
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex $names $row] ne "DUMMY"} continue
        set y [expr {$row * $row_pitch + $stub_offset}]
        lassign [span $column 0.02 [expr {$unit_length - 0.02}]] a b
        rect m1 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
        set t [from_drain $column $tail_middle]
        rect m1 [expr {$t - 0.15}] [expr {$row * $row_pitch + 0.03}] [expr {$t + 0.15}] [expr {$y + 0.15}]
    }
}

# straps on metal 2, dropping to their buses left of the ring
set vbc_drop [expr {$ring_left - 1.0}]
set vbn_drop [expr {$ring_left - 2.0}]
rect m2 [expr {$vbc_drop - 0.3}] [expr {$cascode_strap - 0.3}] $frame_right [expr {$cascode_strap + 0.3}]
rect m2 [expr {$vbn_drop - 0.3}] [expr {$sink_strap - 0.3}] $frame_right [expr {$sink_strap + 0.3}]
foreach {net x strap} [list VBC $vbc_drop $cascode_strap VBN $vbn_drop $sink_strap] {
    rect m2 [expr {$x - 0.15}] [expr {$bus_y($net) - 0.15}] [expr {$x + 0.15}] $strap
    via via2 $x $bus_y($net)
    lappend blocked $x
}

# small devices in one row below the buses, source left, drain right, gate contact above
# Each terminal rises on metal 2 to its bus. The ends are longer than the units' so that the
# risers of the shortest devices keep their spacing from the gate contact.
set small {MPDP MPDN MOFFIREF MOFFVBN MVBCDROP MVBCUP MLINK MVBCEN MVBC MPDIODE MPOUT}
set small_end 0.75
set widest 0
foreach name $small { set widest [expr {max($widest, [size $name w])}] }
set device_y [expr {$lowest_bus - 1.0 - $widest - 1.05}]
set tap_y [expr {$device_y - 2.6}]
set vss_drop [expr {$ring_left + 0.3}]
lappend blocked $vss_drop

proc clear {xs} {
    global blocked
    foreach x $xs {
        foreach b $blocked { if {abs($x - $b) < 0.7} { return 0 } }
    }
    return 1
}

proc riser {net x y} {
    global bus_y
    if {![info exists bus_y($net)]} { error "net $net has no bus" }
    via via1 $x $y
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$bus_y($net) + 0.15}]
    via via2 $x $bus_y($net)
}

# one horizontal device; returns its terminals' x, their riser height and its length
proc small_device {name x} {
    global small_end device_y
    set w [size $name w]
    set l [size $name l]
    set p [string match *pmos [size $name model]]
    set diffusion [expr {$p ? "pdiff" : "ndiff"}]
    set contact [expr {$p ? "pdc" : "ndc"}]
    set length [expr {2 * $small_end + $l}]
    set y $device_y
    set top [expr {$y + $w}]
    rect $diffusion $x $y [expr {$x + $length}] $top
    foreach c [list [expr {$x + 0.07}] [expr {$x + $length - 0.27}]] {
        rect $contact $c [expr {$y + 0.07}] [expr {$c + 0.2}] [expr {$top - 0.07}]
        rect m1 [expr {$c - 0.05}] [expr {$y + 0.07}] [expr {$c + 0.25}] [expr {$top + 1.05}]
    }
    set gate [expr {$x + $small_end + $l / 2}]
    rect poly [expr {$x + $small_end}] [expr {$y - 0.18}] [expr {$x + $small_end + $l}] [expr {$top + 0.18}]
    rect poly [expr {$gate - 0.2}] [expr {$top + 0.1}] [expr {$gate + 0.2}] [expr {$top + 0.75}]
    rect pc [expr {$gate - 0.13}] [expr {$top + 0.42}] [expr {$gate + 0.13}] [expr {$top + 0.68}]
    rect m1 [expr {$gate - 0.15}] [expr {$top + 0.37}] [expr {$gate + 0.15}] [expr {$top + 1.05}]
    return [list [expr {$x + 0.17}] $gate [expr {$x + $length - 0.17}] [expr {$top + 0.9}] $length]
}

set x [expr {$ring_left + 1.5}]
set well {}
set previous {}
set wells {}
foreach name $small {
    lassign [size $name nets] drain gate source body
    set p [string match *pmos [size $name model]]
    set length [expr {2 * $small_end + [size $name l]}]

    # a new well, or leaving one, takes room for its edge and tap
    set wanted [expr {$p ? $body : ""}]
    set new_well 0
    if {$wanted ne $well} {
        if {$well ne ""} { lset wells end 2 [expr {$x - 1.0 + 0.6}] }
        set x [expr {$x + ($well ne "" ? 1.0 : 0) + ($wanted ne "" ? 1.8 : 0)}]
        set new_well [expr {$wanted ne ""}]
        set well $wanted
    }

    # step right until no riser meets a track coming down from above
    while 1 {
        set xs [list [expr {$x + 0.17}] [expr {$x + $small_end + [size $name l] / 2}] [expr {$x + $length - 0.17}]]
        if {$new_well} { lappend xs [expr {$x - 0.6}] }
        if {[clear $xs]} break
        set x [expr {$x + 0.5}]
    }
    if {$new_well} { lappend wells [list $well [expr {$x - 1.2}] 0] }
    lassign [small_device $name $x] source_x gate_x drain_x height

    # a source on the body goes down to its tap strip; a net without a bus must be the next
    # device's source (the VBC diode's foot)
    if {$source eq $body} {
        set rail [expr {$p ? $tap_y + 1.9 : $tap_y + 0.4}]
        rect m1 [expr {$source_x - 0.15}] $rail [expr {$source_x + 0.15}] [expr {$device_y + 0.1}]
    } elseif {[info exists bus_y($source)]} {
        riser $source $source_x $height
    } elseif {[lindex $previous 0] eq $source} {
        set y [expr {min($height, [lindex $previous 2]) - 0.15}]
        rect m1 [lindex $previous 1] [expr {$y - 0.15}] $source_x [expr {$y + 0.15}]
    } else {
        error "$name: source net $source has no bus and is not the previous device's drain"
    }
    # a diode on a net without a bus joins its gate to its drain on metal 1
    if {$gate eq $drain && ![info exists bus_y($gate)]} {
        rect m1 [expr {$gate_x - 0.15}] [expr {$height - 0.15}] [expr {$drain_x + 0.15}] [expr {$height + 0.15}]
    } else {
        riser $gate $gate_x $height
    }
    if {[info exists bus_y($drain)]} {
        riser $drain $drain_x $height
        set previous {}
    } else {
        set previous [list $drain $drain_x $height]
    }
    set x [expr {$x + $length + 1.0}]
}
if {[llength $previous]} { error "drain net [lindex $previous 0] goes nowhere" }
if {$well ne ""} { lset wells end 2 [expr {$x - 1.0 + 0.6}] }
set row_right [expr {$x + 1.0}]

# wells with their tap strips, and the substrate strip under the row
foreach item $wells {
    lassign $item net a b
    rect nwell $a [expr {$tap_y + 1.1}] $b [expr {$device_y + $widest + 0.6}]
    rect nsd [expr {$a + 0.4}] [expr {$tap_y + 1.5}] [expr {$b - 0.4}] [expr {$tap_y + 1.9}]
    rect nsc [expr {$a + 0.47}] [expr {$tap_y + 1.57}] [expr {$b - 0.47}] [expr {$tap_y + 1.83}]
    rect m1 [expr {$a + 0.4}] [expr {$tap_y + 1.5}] [expr {$b - 0.4}] [expr {$tap_y + 1.9}]
    riser $net [expr {$a + 0.6}] [expr {$tap_y + 1.7}]
}
rect psd [expr {$vss_drop - 0.3}] $tap_y $row_right [expr {$tap_y + 0.4}]
rect psc [expr {$vss_drop - 0.23}] [expr {$tap_y + 0.07}] [expr {$row_right - 0.07}] [expr {$tap_y + 0.33}]
rect m1 [expr {$vss_drop - 0.3}] $tap_y $row_right [expr {$tap_y + 0.4}]

# the ring and the substrate strip share one drop through the VSS bus
via via1 $vss_drop [expr {$ring_bottom + 0.3}]
via via1 $vss_drop [expr {$tap_y + 0.2}]
rect m2 [expr {$vss_drop - 0.13}] $tap_y [expr {$vss_drop + 0.13}] [expr {$ring_bottom + 0.45}]
via via2 $vss_drop $bus_y(VSS)

# MIM capacitors over the devices, on Metal5 and TopMetal1 only
# Bottom plates are Metal5 0.6 around each MIM; top plates are Vmim and TopMetal1 0.2 inside it.
# Each plate reaches the metal 4 risers through a tab outside every MIM.
set plate_margin 0.6
# the gaps hold the bottom plates' Via4, which keeps 0.81 um from every MIM
set cap_gap 2.0
proc mim {x y w l} {
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    rect m6 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
}

proc m4_riser {net x y} {
    global bus_y
    rect m4 [expr {$x - 0.2}] [expr {min($y, $bus_y($net)) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $bus_y($net)) + 0.2}]
    via via3 $x $bus_y($net)
}

# Metal5 island under a TopMetal1 tab, down to metal 4
proc island {x y} {
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 2.0}]
    rect via5 [expr {$x - 0.4}] [expr {$y + 0.7}] [expr {$x + 0.4}] [expr {$y + 1.5}]
    via via4 $x [expr {$y - 0.5}]
}

# VSWH: CSW, two columns, from VSWH (top) to VDDA (bottom)
set switch_caps [count CSW]
set switch_w [size CSW_0_ w]
set switch_l [size CSW_0_ l]
set switch_rows [expr {($switch_caps + 1) / 2}]
set cap_left $block_left
set cap_bottom [expr {$tap_y - 1.0}]
set mim_x0 [expr {$cap_left + $plate_margin}]
set mim_y0 [expr {$cap_bottom + $plate_margin}]
for {set k 0} {$k < $switch_caps} {incr k} {
    set x [expr {$mim_x0 + ($k % 2) * ($switch_w + $cap_gap)}]
    set y [expr {$mim_y0 + ($k / 2) * ($switch_l + $cap_gap)}]
    mim $x $y $switch_w $switch_l
}
set switch_right [expr {$mim_x0 + ($switch_caps > 1 ? 2 : 1) * $switch_w + ($switch_caps > 1 ? $cap_gap : 0) + $plate_margin}]
set switch_top [expr {$mim_y0 + $switch_rows * $switch_l + ($switch_rows - 1) * $cap_gap + $plate_margin}]
rect m5 $cap_left $cap_bottom $switch_right $switch_top

# top plates joined by TopMetal1 bridges across the gaps
for {set k 0} {$k < $switch_caps} {incr k} {
    set x [expr {$mim_x0 + ($k % 2) * ($switch_w + $cap_gap) + $switch_w / 2}]
    set y [expr {$mim_y0 + ($k / 2) * ($switch_l + $cap_gap) + $switch_l / 2}]
    if {$k % 2 == 0 && $k + 1 < $switch_caps} {
        rect m6 $x [expr {$y - 2.0}] [expr {$x + $switch_w + $cap_gap}] [expr {$y + 2.0}]
    }
    if {$k + 2 < $switch_caps} {
        rect m6 [expr {$x - 2.0}] $y [expr {$x + 2.0}] [expr {$y + $switch_l + $cap_gap}]
    }
}

# VSWH tab above the last row, a riser down to the bus and up to the pin
set top_mim [expr {$mim_y0 + ($switch_rows - 1) * ($switch_l + $cap_gap)}]
set vswh_x [expr {$mim_x0 + 4.0}]
set island_y [expr {$switch_top + 1.6}]
rect m6 [expr {$vswh_x - 1.5}] [expr {$top_mim + $switch_l - 0.2}] [expr {$vswh_x + 1.5}] [expr {$island_y + 2.3}]
island $vswh_x $island_y
set block_top [expr {$island_y + 2.5}]
m4_riser VSWH $vswh_x $block_top
pin VSWH m4 [expr {$vswh_x - 0.2}] [expr {$block_top - 0.4}] [expr {$vswh_x + 0.2}] $block_top

# VDDA: vias from the bottom plate in the gap between the rows, or beside the caps
if {$switch_rows > 1} {
    set vdda_y [expr {$mim_y0 + $switch_l + $cap_gap / 2}]
} else {
    set vdda_y [expr {$cap_bottom + 0.3}]
}
set vdda_x [expr {$mim_x0 + 12.0}]
foreach dx {-1.0 -0.5 0 0.5 1.0} { via via4 [expr {$vdda_x + $dx}] $vdda_y }
rect m4 [expr {$vdda_x - 1.2}] [expr {$vdda_y - 0.2}] [expr {$vdda_x + 1.2}] [expr {$vdda_y + 0.2}]
m4_riser VDDA $vdda_x $vdda_y

# VBN and VBC: CVBN below CVBC on one VSS plate, right of the VSWH caps
set vbn_w [size CVBN w]
set vbn_l [size CVBN l]
set vbc_w [size CVBC w]
set vbc_l [size CVBC l]
set hold_left [expr {$switch_right + $cap_gap}]
set hold_x [expr {$hold_left + $plate_margin}]
set vbn_y [expr {$cap_bottom + $plate_margin}]
set vbc_y [expr {$vbn_y + $vbn_l + $cap_gap}]
mim $hold_x $vbn_y $vbn_w $vbn_l
mim $hold_x $vbc_y $vbc_w $vbc_l
set hold_right [expr {$hold_x + max($vbn_w, $vbc_w) + $plate_margin}]
rect m5 $hold_left $cap_bottom $hold_right [expr {$vbc_y + $vbc_l + $plate_margin}]

set vss_x [expr {$hold_x + min($vbn_w, $vbc_w) / 2}]
set vss_y [expr {$vbc_y - $cap_gap / 2}]
foreach dx {-1.0 -0.5 0 0.5 1.0} { via via4 [expr {$vss_x + $dx}] $vss_y }
rect m4 [expr {$vss_x - 1.2}] [expr {$vss_y - 0.2}] [expr {$vss_x + 1.2}] [expr {$vss_y + 0.2}]
m4_riser VSS $vss_x $vss_y

# top-plate tabs to the right, VBN's island inside VBC's so that VBC's riser passes it
foreach {net y w l offset} [list VBN $vbn_y $vbn_w $vbn_l 1.6 VBC $vbc_y $vbc_w $vbc_l 4.2] {
    set x [expr {$hold_right + $offset}]
    set middle [expr {$y + $l / 2}]
    rect m6 [expr {$hold_x + $w - 0.2}] [expr {$middle - 1.5}] [expr {$x + 1.3}] [expr {$middle + 1.5}]
    island $x [expr {$middle - 1.1}]
    m4_riser $net $x [expr {$middle - 1.6}]
}
set block_right [expr {$hold_right + 5.8}]

# buses across the block, pins at the left edge or, for the array's nets, the top edge
foreach net $buses {
    set y $bus_y($net)
    rect m3 $block_left [expr {$y - 0.15}] $block_right [expr {$y + 0.15}]
}
foreach net {IREF VDDA VSS VDDD PD} {
    set y $bus_y($net)
    pin $net m3 $block_left [expr {$y - 0.15}] [expr {$block_left + 0.6}] [expr {$y + 0.15}]
}
set vbn_pin [expr {$frame_right - 0.6}]
rect m2 [expr {$vbn_pin - 0.15}] $sink_strap [expr {$vbn_pin + 0.15}] $block_top
pin VBN m2 [expr {$vbn_pin - 0.15}] [expr {$block_top - 0.4}] [expr {$vbn_pin + 0.15}] $block_top
set vbc_pin [expr {$frame_right - 1.6}]
via via2 $vbc_pin $cascode_strap
rect m3 [expr {$vbc_pin - 0.15}] [expr {$cascode_strap - 0.15}] [expr {$vbc_pin + 0.15}] $block_top
pin VBC m3 [expr {$vbc_pin - 0.15}] [expr {$block_top - 0.4}] [expr {$vbc_pin + 0.15}] $block_top
save bias

load bias
select top cell
gds write bias.gds
quit -noprompt

# Current-source array and switch row of the taffeta core, drawn in Magic

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out

set elements {B0 B1 B2 B3 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15}

# switch sizes (um), the same as the switches schematic
set switch_sizes {
    B0 {0.3 10} B1 {0.3 5} B2 {0.3 2.5} B3 {0.5 1.25}
    U1 {1.0 1.0} U2 {1.0 1.0} U3 {1.0 1.0} U4 {1.0 1.0} U5 {1.0 1.0}
    U6 {1.0 1.0} U7 {1.0 1.0} U8 {1.0 1.0} U9 {1.0 1.0} U10 {1.0 1.0}
    U11 {1.0 1.0} U12 {1.0 1.0} U13 {1.0 1.0} U14 {1.0 1.0} U15 {1.0 1.0}
}

# unit: one diffusion strip, source | sink | tail | cascode | drain along x
# Lengths along the strip are taken from the drain end.
set unit_width 1.0
set cascode_length 4.0
set sink_length 40.0
set end_length 0.40
set tail_length 0.40
set unit_length [expr {2 * $end_length + $cascode_length + $tail_length + $sink_length}]
set cascode_start $end_length
set tail_middle [expr {$end_length + $cascode_length + $tail_length / 2}]
set sink_start [expr {$end_length + $cascode_length + $tail_length}]
set sink_end [expr {$sink_start + $sink_length}]
set row_pitch 2.0
set stub_offset 0.7

# every column the same way round, source on the left; a substrate tie runs left of each source
set tie_gap 0.40
set tie_width 0.40
set column_pitch [expr {$unit_length + 3 * $tie_gap + $tie_width}]
set track_pitch 1.0
set bus_pitch 1.5
set switch_pitch 6.0

source $here/common.tcl

# unit cell
# Its poly spans the whole row pitch, so the units of a column join into one gate sheet
# for the sinks and one for the cascodes.
cellname rename (UNNAMED) unit
set half [expr {($row_pitch - $unit_width) / 2}]
set top_edge [expr {$unit_width + $half}]
proc local {d} { global unit_length; expr {$unit_length - $d} }
rect ndiff 0 0 $unit_length $unit_width
rect poly [local [expr {$cascode_start + $cascode_length}]] -$half [local $cascode_start] $top_edge
rect poly [local $sink_end] -$half [local $sink_start] $top_edge
rect ndc [local 0.27] 0.07 [local 0.07] [expr {$unit_width - 0.07}]
rect m1 [local 0.32] 0.07 [local 0.02] [expr {$unit_width - 0.07}]
rect ndc [local [expr {$tail_middle + 0.08}]] 0.1 [local [expr {$tail_middle - 0.08}]] 0.26
rect m1 [local [expr {$tail_middle + 0.15}]] 0.03 [local [expr {$tail_middle - 0.15}]] 0.35
rect ndc 0.07 0.07 0.27 [expr {$unit_width - 0.07}]
rect m1 0.02 0.07 0.32 [expr {$unit_width - 0.07}]
save unit

# placement table: first line is the top row
set table {}
set file [open $here/placement.txt]
foreach line [split [read $file] "\n"] {
    if {[llength $line]} { set table [linsert $table 0 $line] }
}
close $file
if {[llength $table] != 16} { error "placement.txt needs 16 rows" }

# column geometry, from each column's drain end: Magic names the right-hand diffusion of a
# horizontal device its drain, so drains on the right keep the schematic's drain and source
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

proc tail_label {name column row} {
    global tail_middle row_pitch
    set x [from_drain $column $tail_middle]
    set y [expr {$row * $row_pitch + 0.19}]
    box values [f [expr {$x - 0.05}]] [f [expr {$y - 0.05}]] [f [expr {$x + 0.05}]] [f [expr {$y + 0.05}]]
    label $name c m1
}

cellname create array
load array
set columns 16
set rows 16
set top_row [expr {($rows - 1) * $row_pitch + $unit_width}]
set right [from_drain 15 0]

# units
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        set x [f [column_x $column]]
        set y [f [expr {$row * $row_pitch - $half}]]
        box values $x $y $x $y
        getcell unit
    }
}

# gate sheets up to the bias straps
set cascode_strap [expr {$top_row + 1.0}]
set sink_strap [expr {$cascode_strap + 1.2}]
for {set column 0} {$column < $columns} {incr column} {
    lassign [span $column $cascode_start [expr {$cascode_start + $cascode_length}]] a b
    rect poly $a [expr {$top_row + $half}] $b [expr {$cascode_strap + 0.4}]
    rect pc [expr {$a + 0.2}] [expr {$cascode_strap - 0.2}] [expr {$b - 0.2}] [expr {$cascode_strap + 0.2}]
    rect m1 [expr {$a + 0.15}] [expr {$cascode_strap - 0.2}] [expr {$b - 0.15}] [expr {$cascode_strap + 0.2}]
    rect via1 [expr {$a + 0.3}] [expr {$cascode_strap - 0.1}] [expr {$b - 0.3}] [expr {$cascode_strap + 0.1}]
    lassign [span $column $sink_start $sink_end] a b
    rect poly $a [expr {$top_row + $half}] $b [expr {$sink_strap + 0.4}]
    rect pc [expr {$a + 0.2}] [expr {$sink_strap - 0.2}] [expr {$b - 0.2}] [expr {$sink_strap + 0.2}]
    rect m1 [expr {$a + 0.15}] [expr {$sink_strap - 0.2}] [expr {$b - 0.15}] [expr {$sink_strap + 0.2}]
    rect via1 [expr {$a + 0.3}] [expr {$sink_strap - 0.1}] [expr {$b - 0.3}] [expr {$sink_strap + 0.1}]
}

# dummy poly frame, as far from the outer gates as the gates of neighbouring columns are
set neighbour [expr {$column_pitch - $unit_length + 2 * $end_length}]
set frame_left [expr {[column_x 0] + $end_length - $neighbour - 1.0}]
set frame_right [expr {$right - $end_length + $neighbour + 1.0}]
set frame_bottom [expr {-$half - 1.2}]
set frame_top [expr {$sink_strap + 1.6}]
rect poly $frame_left $frame_bottom $frame_right [expr {$frame_bottom + 1.0}]
rect poly $frame_left [expr {$frame_top - 1.0}] $frame_right $frame_top
rect poly $frame_left $frame_bottom [expr {$frame_left + 1.0}] $frame_top
rect poly [expr {$frame_right - 1.0}] $frame_bottom $frame_right $frame_top

# guard ring, and the frame tied to it
set ring_left [expr {$frame_left - 1.1}]
set ring_right [expr {$frame_right + 1.1}]
set ring_bottom [expr {$frame_bottom - 1.1}]
set ring_top [expr {$frame_top + 1.1}]
guard_ring $ring_left $ring_bottom $ring_right $ring_top
set middle [expr {$top_row / 2}]
rect pc [expr {$frame_left + 0.3}] [expr {$middle - 0.2}] [expr {$frame_left + 0.7}] [expr {$middle + 0.2}]
rect m1 $ring_left [expr {$middle - 0.2}] [expr {$frame_left + 0.75}] [expr {$middle + 0.2}]

# substrate ties and VSS rails at the sources
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {[column_x $column] - $tie_gap - $tie_width}]
    rect psd $x [expr {-$half + 0.2}] [expr {$x + $tie_width}] [expr {$top_row + $half - 0.2}]
    rect psc [expr {$x + 0.07}] [expr {-$half + 0.27}] [expr {$x + $tie_width - 0.07}] [expr {$top_row + $half - 0.27}]
    rect m1 [expr {$x - 0.05}] $ring_bottom [expr {[column_x $column] + 0.32}] $ring_top
}

# bias straps on metal 2
pin VBC m2 [expr {$ring_left - 1.0}] [expr {$cascode_strap - 0.3}] $frame_right [expr {$cascode_strap + 0.3}]
pin VBN m2 [expr {$ring_left - 1.0}] [expr {$sink_strap - 0.3}] $frame_right [expr {$sink_strap + 0.3}]
pin VSS m1 $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top

# element lines: a metal 2 track over the sink sheet for each element of a column,
# dropping to a metal 3 bus below the ring
set bus_top [expr {$ring_bottom - 1.2}]
set lowest [expr {$bus_top - 18 * $bus_pitch}]
foreach element $elements { set reach($element) {} }
set center_x [expr {([column_x 0] + $right) / 2}]
for {set k 0} {$k < 19} {incr k} {
    set switch_x([lindex $elements $k]) [expr {$center_x + ($k - 9) * $switch_pitch}]
}

for {set column 0} {$column < $columns} {incr column} {
    set names {}
    for {set row 0} {$row < $rows} {incr row} { lappend names [lindex $table $row $column] }
    set track 0
    foreach name $elements {
        if {$name ni $names} continue
        set d [expr {$sink_start + 0.3 + $track * $track_pitch}]
        set x [from_drain $column $d]
        set bus_y [expr {$bus_top - [lsearch $elements $name] * $bus_pitch}]
        set highest $bus_y
        for {set row 0} {$row < $rows} {incr row} {
            if {[lindex $names $row] ne $name} continue
            set y [expr {$row * $row_pitch + $stub_offset}]
            lassign [span $column 0.32 [expr {$d + 0.15}]] a b
            rect m1 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
            via via1 $x $y
            set highest $y
        }
        rect m2 [expr {$x - 0.13}] [expr {$bus_y - 0.15}] [expr {$x + 0.13}] [expr {$highest + 0.15}]
        via via2 $x $bus_y
        lappend reach($name) $x
        incr track
    }
}

# tail labels give the extracted netlist the schematic's names; unit k of the schematic
# drains into the k-th place of the list B0, 2 B1, 4 B2, 8 B3, 16 U1 ... 16 U15
set unit 0
foreach name $elements {
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[lindex $table $row $column] eq $name} {
                tail_label TAIL_${unit}_ $column $row
                incr unit
            }
        }
    }
}
if {$unit != 255} { error "placement.txt holds $unit units, not 255" }

# the dummy's drain goes to its own source, on VSS
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        if {[lindex $table $row $column] ne "DUMMY"} continue
        tail_label TAIL_DUMMY $column $row
        set y [expr {$row * $row_pitch + $stub_offset}]
        lassign [span $column 0.02 [expr {$unit_length - 0.02}]] a b
        rect m1 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
    }
}

# bus, and a metal 4 drop from each bus track to its switch pair below
# Metal 4 passes over the metal 2 drops of the columns, which cross the bus at any x.
set edge [expr {$lowest - 1.6}]
for {set k 0} {$k < 19} {incr k} {
    set name [lindex $elements $k]
    set y [expr {$bus_top - $k * $bus_pitch}]
    set x $switch_x($name)
    set xs [concat $reach($name) $x]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    via via3 $x $y
    set foot [expr {$lowest - 0.8}]
    rect m4 [expr {$x - 0.15}] [expr {$foot - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via via3 $x $foot
    rect m3 [expr {$x - 0.2}] [expr {$foot - 0.2}] [expr {$x + 0.2}] [expr {$foot + 0.2}]
    via via2 $x $foot
    rect m2 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$foot + 0.2}]
    pin $name m2 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + 0.3}]
}
save array

# switch row: per element an NMOS pair, drains up to OUTP and OUTN, sources down to the line
# Drains on top keep the schematic's drain and source, and the gate leads leave downwards
# without crossing the outputs.
cellname create switches
load switches
set ring_top [expr {$edge - 0.4}]
set outn_y [expr {$ring_top - 1.4}]
set outp_y [expr {$outn_y - 1.0}]
set top [expr {$outp_y - 1.2}]
set longest 0
foreach {name size} $switch_sizes { set longest [expr {max($longest, [lindex $size 1])}] }
set ring_bottom [expr {$top - $longest - 2.1}]
set gate_end [expr {$ring_bottom - 1.2}]

proc switch_device {x width length side rail gate_name} {
    global top gate_end
    set gate_top [expr {$top - 0.40}]
    set gate_bottom [expr {$gate_top - $length}]
    set bottom [expr {$gate_bottom - 0.40}]
    rect ndiff $x $bottom [expr {$x + $width}] $top
    rect poly [expr {$x - 0.18}] $gate_bottom [expr {$x + $width + 0.18}] $gate_top
    rect ndc [expr {$x + 0.07}] [expr {$top - 0.27}] [expr {$x + $width - 0.07}] [expr {$top - 0.07}]
    rect ndc [expr {$x + 0.07}] [expr {$bottom + 0.07}] [expr {$x + $width - 0.07}] [expr {$bottom + 0.27}]

    # drain pad above the diffusion, stub up to the rail
    set middle [expr {$x + 0.5 * $width}]
    rect m1 [expr {$x + 0.02}] [expr {$top - 0.27}] [expr {$x + $width - 0.02}] [expr {$top + 0.45}]
    rect m1 [expr {$middle - 0.15}] [expr {$top + 0.05}] [expr {$middle + 0.15}] [expr {$top + 0.45}]
    via via1 $middle [expr {$top + 0.25}]
    rect m2 [expr {$middle - 0.15}] [expr {$top + 0.1}] [expr {$middle + 0.15}] [expr {$rail + 0.25}]
    via via2 $middle $rail

    # gate contact on the outer side at the source end, lead down to the row's edge
    set pad [expr {$side < 0 ? $x - 0.18 : $x + $width + 0.18}]
    set outer [expr {$pad + $side * 0.6}]
    set a [expr {min($pad, $outer)}]
    set b [expr {max($pad, $outer)}]
    set lead [expr {($a + $b) / 2}]
    rect poly $a $gate_bottom $b [expr {$gate_bottom + 0.4}]
    rect pc [expr {$a + 0.07}] [expr {$gate_bottom + 0.07}] [expr {$b - 0.07}] [expr {$gate_bottom + 0.33}]
    rect m1 [expr {$a + 0.02}] [expr {$gate_bottom + 0.07}] [expr {$b - 0.02}] [expr {$gate_bottom + 0.33}]
    via via1 $lead [expr {$gate_bottom + 0.2}]
    rect m2 [expr {$lead - 0.15}] $gate_end [expr {$lead + 0.15}] [expr {$gate_bottom + 0.35}]
    pin $gate_name m2 [expr {$lead - 0.15}] $gate_end [expr {$lead + 0.15}] [expr {$gate_end + 0.3}]
    return $bottom
}

# the pair's sources are strapped below the diffusions; the line comes down between them
for {set k 0} {$k < 19} {incr k} {
    set name [lindex $elements $k]
    lassign [dict get $switch_sizes $name] width length
    set x $switch_x($name)
    switch_device [expr {$x - 0.5 - $width}] $width $length -1 $outp_y GP$k
    set bottom [switch_device [expr {$x + 0.5}] $width $length 1 $outn_y GN$k]
    rect m1 [expr {$x - 0.48 - $width}] [expr {$bottom + 0.07}] [expr {$x + 0.48 + $width}] [expr {$bottom + 0.27}]
    rect m1 [expr {$x - 0.15}] [expr {$bottom - 0.3}] [expr {$x + 0.15}] [expr {$bottom + 0.27}]
    via via1 $x [expr {$bottom - 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$bottom - 0.25}] [expr {$x + 0.15}] [expr {$edge + 0.3}]
    pin $name m2 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + 0.3}]
}

# substrate ties between the pairs keep every switch within reach of a tap
set first_x [expr {$switch_x(B0) - 0.5 * $switch_pitch}]
set last_x [expr {$switch_x(U15) + 0.5 * $switch_pitch}]
for {set k 0} {$k <= 19} {incr k} {
    set x [expr {$first_x + $k * $switch_pitch}]
    rect psd [expr {$x - 0.2}] [expr {$ring_bottom + 0.3}] [expr {$x + 0.2}] [expr {$ring_top - 0.3}]
    rect psc [expr {$x - 0.13}] [expr {$ring_bottom + 0.37}] [expr {$x + 0.13}] [expr {$ring_top - 0.37}]
    rect m1 [expr {$x - 0.2}] [expr {$ring_bottom + 0.3}] [expr {$x + 0.2}] [expr {$ring_top - 0.3}]
}
pin OUTP m3 [expr {$first_x - 3.0}] [expr {$outp_y - 0.25}] [expr {$last_x + 1.0}] [expr {$outp_y + 0.25}]
pin OUTN m3 [expr {$first_x - 3.0}] [expr {$outn_y - 0.25}] [expr {$last_x + 1.0}] [expr {$outn_y + 0.25}]
guard_ring [expr {$first_x - 1.2}] $ring_bottom [expr {$last_x + 1.2}] $ring_top
pin VSS m1 [expr {$first_x - 1.2}] $ring_bottom [expr {$first_x - 0.6}] $ring_top
save switches

# both together, for the picture and the core
cellname create steering
load steering
getcell array child 0 0 parent 0 0
getcell switches child 0 0 parent 0 0
save steering

foreach cell {array switches steering} {
    load $cell
    select top cell
    gds write $cell.gds
}
quit -noprompt

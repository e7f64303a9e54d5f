# Switched-supply leaf of the taffeta core (header, decap, always-on cells), drawn in Magic

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
set netlist [file normalize [expr {[info exists env(DOMAIN_NETLIST)] ? $env(DOMAIN_NETLIST) : "build/spice/domain.spice"}]]
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
file mkdir $out
cd $out

source $here/common.tcl

# devices from the built netlist
set devices [read_devices $netlist]

proc device {name key} {
    global devices
    if {![dict exists $devices $name]} { error "the domain netlist has no $name" }
    dict get $devices $name $key
}

proc size {name key} {
    set params [device $name params]
    if {![dict exists $params $key]} { error "$name has no $key" }
    set value [dict get $params $key]
    expr {$key eq "ng" ? $value : [microns $value]}
}

set header_fingers [size MHEADER ng]
set finger_width [expr {[size MHEADER w] / $header_fingers}]
set header_length [size MHEADER l]
if {[device MHEADER nets] ne {VDDL sleep VDDD VDDD}} { error "MHEADER is not wired as the header" }

set decaps [lsort -dictionary [lsearch -all -inline -glob [dict keys $devices] MDECAP*]]
set decap_width [size [lindex $decaps 0] w]
set decap_length [size [lindex $decaps 0] l]
foreach name $decaps {
    if {[size $name w] != $decap_width || [size $name l] != $decap_length} { error "$name differs from the other decaps" }
    if {[device $name nets] ne {VDDL VSS VDDL VDDL}} { error "$name is not wired as a decap" }
}
set per_row 10
if {[llength $decaps] % $per_row} { error "[llength $decaps] decaps do not fill rows of $per_row" }
set decap_rows [expr {[llength $decaps] / $per_row}]

# the always-on row, left to right, with each cell's pins (x, y from its origin) as the kit's LEF
# gives them; a via sits where the pin's metal 1 covers it
set row {
    PDIN sg13g2_inv_1 1.44 {Y {0.97 2.0} A {0.47 1.69}}
    SLEEP sg13g2_inv_2 1.92 {Y {1.35 1.69} A {0.45 1.69}}
    TIE sg13g2_tiehi 1.92 {L_HI {1.44 2.5}}
    HOLD1 sg13g2_dfrbp_1 13.92 {Q {13.35 2.6} Q_N {11.53 1.26} CLK {6.72 1.68} D {0.43 1.48} RESET_B {2.45 1.74}}
    HOLD2 sg13g2_dfrbp_1 13.92 {Q {13.35 2.6} Q_N {11.53 1.26} CLK {6.72 1.68} D {0.43 1.48} RESET_B {2.45 1.74}}
    SEQRST sg13g2_and2_1 2.4 {X {2.03 2.65} A {0.44 0.68} B {0.98 1.65}}
    BUSY sg13g2_and2_1 2.4 {X {2.03 2.65} A {0.44 0.68} B {0.98 1.65}}
}
set pin_order(sg13g2_inv_1) {Y A}
set pin_order(sg13g2_inv_2) {Y A}
set pin_order(sg13g2_tiehi) {L_HI}
set pin_order(sg13g2_dfrbp_1) {Q Q_N CLK D RESET_B}
set pin_order(sg13g2_and2_1) {X A B}

# the kit's cells are read as they are and written back unchanged
gds readonly true
gds read $stdcells
cellname create domain
load domain

set x 0
foreach {name cell width pins} $row {
    if {[device $name model] ne $cell} { error "$name is no $cell in the netlist" }
    set nets [device $name nets]
    box values [f $x] 0 [f $x] 0
    getcell $cell child 0 0 parent [f $x] 0
    foreach pin $pin_order($cell) net [lrange $nets 0 [llength $pin_order($cell)]-1] {
        lassign [dict get $pins $pin] px py
        lappend taps($net) [list [expr {$x + $px}] $py]
    }
    set x [expr {$x + $width}]
}
set row_right $x

# outline: the decap's well over the row
set decap_pitch [expr {$decap_length + 0.38}]
set decap_left 0
set decap_right [expr {$decap_left + $per_row * $decap_pitch + 0.3}]
set block_left [expr {min(0, $decap_left - 0.5)}]
set block_right [expr {max($row_right, $decap_right + 0.5)}]
set block_bottom -1.0

# supply rails across the block; the row's own rails lie inside VSS and VDDD
set vss_rail [list $block_bottom 0.22]
set vddd_rail {3.56 4.5}
foreach rail [list $vss_rail $vddd_rail] {
    rect m1 $block_left [lindex $rail 0] $block_right [lindex $rail 1]
}

# ---- signals over the row ----
# Each pin rises on metal 2 to its net's metal 3 track, or falls to a pin at the bottom edge.
set tracks {PD_N 3.05 CLK 2.5 hold_one 1.05 hold_first 1.05 hold_n 1.05}
set ports {PD PD_N CLK HOLD RST_N SEQRST_N BUSYL BUSY}

proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.2}]
}

foreach {net y} $tracks {
    set xs {}
    foreach tap $taps($net) {
        lassign $tap px py
        via via1 $px $py
        stub $px $py $y
        via via2 $px $y
        rect m3 [expr {$px - 0.2}] [expr {$y - 0.13}] [expr {$px + 0.2}] [expr {$y + 0.13}]
        lappend xs $px
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
}

foreach net $ports {
    lassign [lindex $taps($net) 0] px py
    if {![dict exists $tracks $net]} { via via1 $px $py }
    rect m2 [expr {$px - 0.13}] $block_bottom [expr {$px + 0.13}] [expr {$py + 0.2}]
    pin $net m2 [expr {$px - 0.13}] $block_bottom [expr {$px + 0.13}] [expr {$block_bottom + 0.4}]
}
foreach net [array names taps] {
    if {![dict exists $tracks $net] && $net ni $ports && $net ni {sleep hold_first_n VDDD VSS}} {
        error "net $net of the row is not routed"
    }
}

# ---- header ----
# Fingers run up from the VDDD rail: sources down to it, drains up to VDDL over the gate bar,
# whose contact sits over the first source, above the sleep inverter's output.
lassign [lindex $taps(sleep) 0] sleep_x sleep_y
set finger_pitch [expr {$header_length + 0.38}]
set header_bottom [expr {[lindex $vddd_rail 1] + 0.2}]
set header_top [expr {$header_bottom + $finger_width}]
set bar_bottom [expr {$header_top + 0.25}]
set bar_top [expr {$bar_bottom + 0.3}]
set vddl_bottom [expr {$bar_top + 0.25}]
set last [expr {$sleep_x + $header_fingers * $finger_pitch}]

rect pdiff [expr {$sleep_x - 0.15}] $header_bottom [expr {$last + 0.15}] $header_top
for {set k 0} {$k <= $header_fingers} {incr k} {
    set t [expr {$sleep_x + $k * $finger_pitch}]
    rect pdc [expr {$t - 0.08}] [expr {$header_bottom + 0.07}] [expr {$t + 0.08}] [expr {$header_top - 0.07}]
    if {$k % 2} {
        rect m1 [expr {$t - 0.13}] [expr {$header_bottom + 0.02}] [expr {$t + 0.13}] [expr {$vddl_bottom + 0.1}]
    } else {
        rect m1 [expr {$t - 0.13}] [lindex $vddd_rail 1] [expr {$t + 0.13}] [expr {$header_top - 0.02}]
    }
    if {$k < $header_fingers} {
        set g [expr {$t + $finger_pitch / 2}]
        rect poly [expr {$g - $header_length / 2}] [expr {$header_bottom - 0.18}] [expr {$g + $header_length / 2}] $bar_top
    }
}
rect poly [expr {$sleep_x - 0.15}] $bar_bottom [expr {$last - $finger_pitch / 2 + $header_length / 2}] $bar_top
set bar_y [expr {($bar_bottom + $bar_top) / 2}]
rect pc [expr {$sleep_x - 0.08}] [expr {$bar_y - 0.08}] [expr {$sleep_x + 0.08}] [expr {$bar_y + 0.08}]
rect m1 [expr {$sleep_x - 0.15}] $bar_bottom [expr {$sleep_x + 0.15}] $bar_top
via via1 $sleep_x $sleep_y
via via1 $sleep_x $bar_y
stub $sleep_x $sleep_y $bar_y
set header_well_top [expr {$header_top + 0.5}]
rect nwell [expr {$sleep_x - 0.65}] 3.0 [expr {$last + 0.65}] $header_well_top

# ---- decap ----
# Rows of PMOS with the gate at VSS, in a VDDL well 1.85 um from the VDDD well (NW.b1). The rows
# are mirrored in pairs, so that the gaps alternate between a VDDL tap strap and a VSS gate strap.
set vss_gap 0.9
set tap_gap 1.3
set well_bottom [expr {$header_well_top + 1.85}]
set tap_bottom [expr {$well_bottom + 0.3}]

proc vddl_tap {y} {
    global decap_left decap_right
    rect nsd $decap_left $y $decap_right [expr {$y + 0.5}]
    rect nsc [expr {$decap_left + 0.12}] [expr {$y + 0.12}] [expr {$decap_right - 0.12}] [expr {$y + 0.38}]
    rect m1 [expr {$decap_left - 0.5}] [expr {$y - 0.05}] [expr {$decap_right + 0.5}] [expr {$y + 0.55}]
}

vddl_tap $tap_bottom
set vddl_rail [list $vddl_bottom [expr {$tap_bottom + 0.55}]]
rect m1 $block_left [lindex $vddl_rail 0] $block_right [lindex $vddl_rail 1]

set y [expr {$tap_bottom + 0.9}]
set vss_straps {}
set vddl_straps [list [expr {$tap_bottom + 0.25}]]
for {set r 0} {$r < $decap_rows} {incr r} {
    set bottom $y
    set top [expr {$y + $decap_width}]
    set tap_below [expr {$r % 2 == 0}]
    rect pdiff $decap_left $bottom $decap_right $top
    for {set k 0} {$k <= $per_row} {incr k} {
        set c [expr {$decap_left + 0.15 + $k * $decap_pitch}]
        rect pdc [expr {$c - 0.08}] [expr {$bottom + 0.07}] [expr {$c + 0.08}] [expr {$top - 0.07}]
        if {$tap_below} {
            rect m1 [expr {$c - 0.13}] [expr {$bottom - 0.4}] [expr {$c + 0.13}] [expr {$top - 0.02}]
        } else {
            rect m1 [expr {$c - 0.13}] [expr {$bottom + 0.02}] [expr {$c + 0.13}] [expr {$top + 0.4}]
        }
        rect via1 [expr {$c - 0.1}] [expr {$bottom + 0.1}] [expr {$c + 0.1}] [expr {$top - 0.1}]
        if {$k < $per_row} {
            set a [expr {$c + 0.19}]
            set b [expr {$a + $decap_length}]
            set low [expr {$tap_below ? $bottom - 0.18 : $bottom - $vss_gap / 2}]
            set high [expr {$tap_below ? $top + $vss_gap / 2 : $top + 0.18}]
            rect poly $a $low $b $high
        }
    }
    if {$tap_below} {
        # gate bar and VSS strap in the gap above
        set middle [expr {$top + $vss_gap / 2}]
        set first [expr {$decap_left + 0.34}]
        set end [expr {$decap_right - 0.34}]
        rect poly $first [expr {$top + 0.1}] $end [expr {$top + $vss_gap - 0.1}]
        rect pc [expr {$first + 0.2}] [expr {$middle - 0.08}] [expr {$end - 0.2}] [expr {$middle + 0.08}]
        rect m1 $block_left [expr {$middle - 0.25}] $block_right [expr {$middle + 0.25}]
        lappend vss_straps $middle
        set y [expr {$top + $vss_gap}]
    } else {
        vddl_tap [expr {$top + 0.4}]
        lappend vddl_straps [expr {$top + 0.65}]
        set y [expr {$top + $tap_gap}]
    }
}
if {$decap_rows % 2} {
    set block_top [expr {[lindex $vss_straps end] + 0.5}]
} else {
    set block_top [expr {[lindex $vddl_straps end] + 0.6}]
}
rect nwell [expr {$decap_left - 0.5}] $well_bottom [expr {$decap_right + 0.5}] [expr {$block_top - 0.05}]

# VDDL straps joined on metal 2 over the contact columns, down to the VDDL rail
set strap_top [lindex $vddl_straps end]
for {set k 0} {$k <= $per_row} {incr k} {
    set c [expr {$decap_left + 0.15 + $k * $decap_pitch}]
    rect m2 [expr {$c - 0.5}] [expr {[lindex $vddl_rail 0] + 0.1}] [expr {$c + 0.5}] [expr {$strap_top + 0.25}]
    rect via1 [expr {$c - 0.3}] [expr {[lindex $vddl_rail 0] + 0.2}] [expr {$c + 0.3}] [expr {[lindex $vddl_rail 1] - 0.1}]
    foreach strap [lrange $vddl_straps 1 end] {
        rect via1 [expr {$c - 0.3}] [expr {$strap - 0.15}] [expr {$c + 0.3}] [expr {$strap + 0.15}]
    }
}

# VSS straps down to the VSS rail on metal 2, where they pass clear of the row's stubs and of
# the VDDL straps, one near each third of the block
set stubs {}
foreach net [array names taps] {
    foreach tap $taps($net) { lappend stubs [lindex $tap 0] }
}
set columns {}
for {set k 0} {$k <= $per_row} {incr k} { lappend columns [expr {$decap_left + 0.15 + $k * $decap_pitch}] }
proc free {x} {
    global stubs columns
    foreach s $stubs { if {abs($x - $s) < 0.9} { return 0 } }
    foreach c $columns { if {abs($x - $c) < 1.3} { return 0 } }
    return 1
}
foreach third {1 2} {
    set aim [expr {$decap_left + $third * ($decap_right - $decap_left) / 3}]
    set found ""
    for {set step 0} {$step < 100 && $found eq ""} {incr step} {
        foreach x [list [expr {$aim + $step * 0.1}] [expr {$aim - $step * 0.1}]] {
            set x [expr {round($x * 10) / 10.0}]
            if {$found eq "" && [free $x]} { set found $x }
        }
    }
    if {$found eq ""} { error "no room for a VSS strap near third $third" }
    set a [expr {$found - 0.5}]
    set b [expr {$found + 0.5}]
    rect m2 $a $block_bottom $b [expr {[lindex $vss_straps end] + 0.25}]
    rect via1 [expr {$a + 0.2}] [expr {$block_bottom + 0.2}] [expr {$b - 0.2}] [expr {[lindex $vss_rail 1] - 0.1}]
    foreach strap $vss_straps {
        rect via1 [expr {$a + 0.2}] [expr {$strap - 0.15}] [expr {$b - 0.2}] [expr {$strap + 0.15}]
    }
}

# supply pins at the left edge
foreach {net rail} [list VSS $vss_rail VDDD $vddd_rail VDDL $vddl_rail] {
    pin $net m1 $block_left [lindex $rail 0] [expr {$block_left + 0.6}] [lindex $rail 1]
}
save domain

select top cell
gds write domain.gds
quit -noprompt

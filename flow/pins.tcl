# Edge pins of both logic blocks, in die coordinates
# The register block sits under the driver row, and the sequencer under the register block with
# its left edge at register x = sequencer_left, so the nets between them run straight up.
set sequencer_left 36.0

proc die_top {} {
  return [ord::dbu_to_microns [[[ord::get_db_block] getDieArea] yMax]]
}

proc indices {count} {
  set result {}
  for {set i 0} {$i < $count} {incr i} {
    lappend result $i
  }
  return $result
}

proc edge_pin {name x edge} {
  set y [expr {$edge eq "top" ? [die_top] : 0.0}]
  place_pin -pin_name $name -layer Metal2 -location [list $x $y] -pin_size {0.2 0.8} \
    -force_to_die_boundary
}

# register block's nets to the sequencer, at register x
set sequencer_nets {}
for {set bit 0} {$bit < 8} {incr bit} {
  lappend sequencer_nets T$bit [expr {40.32 + 6.72 * $bit}]
}
lappend sequencer_nets TSEL 94.08 ONEHOT 100.80 CLKG 107.52

if { $::env(DESIGN_NAME) eq "register_decoder" } {
  # elements in driver order, on the driver row's input pitch
  edge_pin CLKL 2.0 top
  set elements {B0 B1 B2 B3}
  for {set unary 1} {$unary <= 15} {incr unary} {
    lappend elements U$unary
  }
  foreach name $elements k [indices 19] {
    edge_pin $name [expr {5.66 + 6.0 * $k}] top
  }

  # inputs from the IP's pins, left of the sequencer
  foreach name {CLK PD_N D0 D1 D2 D3 D4 D5 D6 D7} k [indices 10] {
    edge_pin $name [expr {4.80 + 2.88 * $k}] bottom
  }
  foreach {name x} $sequencer_nets {
    edge_pin $name $x bottom
  }
} elseif { $::env(DESIGN_NAME) eq "sequencer" } {
  foreach {name x} $sequencer_nets {
    regsub {^T([0-7])$} $name {T[\1]} port
    if { $port eq "CLKG" } {
      set port CLK
    }
    edge_pin $port [expr {$x - $sequencer_left}] top
  }
  foreach name {RST_N TEST BUSY} k [indices 3] {
    edge_pin $name [expr {10.08 + 10.08 * $k}] bottom
  }
} else {
  error "no pin plan for $::env(DESIGN_NAME)"
}

# hold the hand-placed delay cell
set instance [get_cells u_hold_delay]
if { [llength $instance] != 1 } {
  error "cell u_hold_delay is missing from the synthesised netlist"
}
set_dont_touch $instance

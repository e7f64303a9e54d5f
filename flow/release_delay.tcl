# Release the delay cell while the power grid is made, because global_connect skips a dont_touch
# instance and would leave its VDD and VSS pins open (ODB-0383).
unset_dont_touch [get_cells u_hold_delay]

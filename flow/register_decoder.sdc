# Register and decoder constraints
# No clock is declared: the block is held as drawn by hand, its timing is simulated on
# transistors, and a clock would have the tree builder rewire CLKL's held net (ODB-0370).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

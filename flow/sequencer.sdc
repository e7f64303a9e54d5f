# Sequencer timing constraints

# 10 MHz is ten times the converter's 1 MS/s and leaves margin over the 8 MHz walk bench.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port electrical
set inputs [get_ports {RST_N TEST}]
set outputs [get_ports {T[*] TSEL ONEHOT BUSY}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK RST_N TEST}]
set_load 0.01 $outputs

# Inputs are launched by the microcontroller on CLK's rising edge and sampled on the falling
# edge, so they have half a period. TEST may also come straight from a tester, and the
# synchroniser absorbs a late edge.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The outputs leave on CLK's falling edge and the input register samples them on the next rising
# edge, half a period later. Its mux and setup take at most 2 ns, and its own clock buffer (CLK to
# CLKL) delays the capture by up to 1 ns, which we take as hold demand.
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min -1.0 $outputs

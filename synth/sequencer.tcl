# Sequencer synthesis to sg13g2 standard cells, run as: yosys -c synth/sequencer.tcl
yosys -import

set pdk_root $::env(PDK_ROOT)
set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "ihp-sg13g2"}]
set out_dir [expr {[info exists ::env(SYNTH_OUT)] ? $::env(SYNTH_OUT) : "build/synth"}]
set liberty $pdk_root/$pdk/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read and elaborate
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/sequencer.sv
hierarchy -check -top sequencer

# Map to cells
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
setundef -zero
insbuf -buf sg13g2_buf_1 A X
check -assert
tee -o $out_dir/sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr $out_dir/sequencer.v

# SPICE through supplied stubs
# The liberty cells have no supply pins, so the mapped netlist is read back against stubs in the
# kit's SPICE port order and the wrapper ties VDD and VSS of every instance.
design -reset
read_verilog -lib $out_dir/sg13g2_stubs.v
read_verilog $out_dir/sequencer.v
hierarchy -top sequencer
write_spice -pos VDDD -neg VSS $out_dir/sequencer_cells.spice

* sequencer reset: the synthesised netlist on transistors, every output at a rail after reset
* seq_outputs_off_rail counts outputs not within 10 % of a rail after reset (0 passes).
* The walk itself runs in the walk bench, where the same netlist runs in Icarus through d_cosim.

Xseq vddd 0 clk rst_n test t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot busy sequencer

* supply and stimulus
Vvddd vddd 0 {vddd}
Vclk clk_source 0 PULSE(0 {vddd} 500n 1n 1n 499n 1u)
Rclk clk_source clk 1k
Vrst rst_n 0 PWL(0 0 1.2u 0 1.201u {vddd})
* TEST held low: the sequencer stays idle after reset
Vtest test 0 0

.control
set num_threads=1
save vddd clk rst_n test t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot busy

* A longer step limit stopped the run at slow with the model's NaN (design notes).
tran 5n 4u 0 5n

* Every result starts at an impossible level, so a failed measure counts as a bad output.
let level = 1e3
meas tran level find v(vddd) at=3.8u

* outputs after reset, TEST low
let off_rail = 0
foreach out t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot busy
  let after_reset = 1e3
  meas tran after_reset find v($out) at=3.8u
  if abs(after_reset) > 0.1 * level & abs(after_reset - level) > 0.1 * level
    let off_rail = off_rail + 1
    echo "off rail after reset: $out"
  end
end
echo "seq_outputs_off_rail = $&off_rail"

.endc

.end

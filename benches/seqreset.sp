* sequencer reset and first walk steps
* seq_outputs_off_rail counts outputs not within 10 % of a rail after reset (0 passes).
* seq_walk_b0 counts outputs at their expected rail in the B0 step (11 passes).

Xseq vddd 0 clk rst_n test t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot busy sequencer

* supply and stimulus
Vvddd vddd 0 {vddd}
Vclk clk_source 0 PULSE(0 {vddd} 500n 1n 1n 499n 1u)
Rclk clk_source clk 1k
Vrst rst_n 0 PWL(0 0 1.2u 0 1.201u {vddd})
Vtest test 0 PWL(0 0 4.2u 0 4.201u {vddd})

.control
set num_threads=1
save vddd clk rst_n test t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot busy

* A longer step limit stopped the run at slow with the model's NaN (design notes).
tran 5n 12.5u 0 5n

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

* B0 step, from 4 to 8 clocks after the walk starts
let b0_pass = 0
foreach out t0 t1 t2 t3 t4 t5 t6 t7 tsel onehot busy
  let expected = 0
  if $out eq t0 | $out eq tsel | $out eq busy
    let expected = level
  end
  let in_b0 = 1e3
  meas tran in_b0 find v($out) at=12u
  if abs(in_b0 - expected) < 0.1 * level
    let b0_pass = b0_pass + 1
  end
end
echo "seq_walk_b0 = $&b0_pass"
.endc

.end

# Hold every cell and net of the register block, so that no repair resizes, removes or buffers them
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  $instance setDoNotTouch 1
}
foreach net [$block getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    $net setDoNotTouch 1
  }
}

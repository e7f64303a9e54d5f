# Release the cells while the power grid is made, because global_connect skips a dont_touch
# instance and would leave its VDD and VSS pins open (ODB-0383).
foreach instance [[ord::get_db_block] getInsts] {
  $instance setDoNotTouch 0
}

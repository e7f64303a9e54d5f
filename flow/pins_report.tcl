# Edge pins of the routed logic blocks, in um and die coordinates: each shape's centre and size
foreach name {PINS_BLOCK PINS_ODB PINS_REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

set report [open $::env(PINS_REPORT) a]
set block_name $::env(PINS_BLOCK)
read_db $::env(PINS_ODB)
set block [ord::get_db_block]
set die [$block getDieArea]
puts $report [format "# %s die %.3f x %.3f" $block_name \
  [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
foreach term [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getBTerms]] {
  foreach pin [$term getBPins] {
    foreach box [$pin getBoxes] {
      puts $report [format "%s %s %s %.3f %.3f %.3f %.3f" $block_name [$term getName] \
        [[$box getTechLayer] getName] \
        [ord::dbu_to_microns [expr {([$box xMin] + [$box xMax]) / 2}]] \
        [ord::dbu_to_microns [expr {([$box yMin] + [$box yMax]) / 2}]] \
        [ord::dbu_to_microns [$box getDX]] [ord::dbu_to_microns [$box getDY]]]
    }
  }
}
close $report

# Routed sequencer at one corner, 5 % derate
foreach name {SEQFLOW_LIB SEQFLOW_ODB SEQFLOW_SDC SEQFLOW_SPEF SEQFLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

read_liberty $::env(SEQFLOW_LIB)
read_db $::env(SEQFLOW_ODB)
read_sdc $::env(SEQFLOW_SDC)
read_spef $::env(SEQFLOW_SPEF)

# every supply pin tied
set open_pins {}
foreach instance [[ord::get_db_block] getInsts] {
  foreach pin [$instance getITerms] {
    if { [$pin getSigType] in {POWER GROUND} && [$pin getNet] eq "NULL" } {
      lappend open_pins "[$instance getName]/[[$pin getMTerm] getName]"
    }
  }
}
if { [llength $open_pins] > 0 } {
  error "supply pins left open: $open_pins"
}

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report [open $::env(SEQFLOW_REPORT) w]
puts $report "liberty [file tail $::env(SEQFLOW_LIB)]"
close $report

report_worst_slack -max -digits 4 >> $::env(SEQFLOW_REPORT)
report_worst_slack -min -digits 4 >> $::env(SEQFLOW_REPORT)
check_setup -verbose >> $::env(SEQFLOW_REPORT)
report_checks -path_delay max -sort_by_slack -group_path_count 4 -fields {slew cap fanout} -digits 3 >> $::env(SEQFLOW_REPORT)
report_checks -path_delay min -sort_by_slack -group_path_count 4 -fields {slew cap fanout} -digits 3 >> $::env(SEQFLOW_REPORT)

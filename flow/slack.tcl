# sourced at the end of the flow's final report, once the routed parasitics are read
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set logic_cells 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { ![$master isFiller] && [$master getType] ne "CORE_WELLTAP" } {
    incr logic_cells
  }
}

set figures [open [file join $::env(REPORTS_DIR) figures.rpt] w]
foreach corner {slow fast} {
  puts $figures "setup_${corner}_ns = [worst_slack -corner $corner -max]"
  puts $figures "hold_${corner}_ns = [worst_slack -corner $corner -min]"
}
puts $figures "antenna_nets = [check_antennas -report_file [file join $::env(REPORTS_DIR) final_antennas.log]]"
puts $figures "cells = $logic_cells"
close $figures

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded
}

# One corner alone, on the routed design and its extracted parasitics. Figures go to stdout
# as "name = number" in ns, and the worst paths to the report folder.
read_liberty $::env(MORKEY_LIBERTY)
read_db $::env(MORKEY_ODB)
read_spef $::env(MORKEY_SPEF)

set ::clock_tree_built 1
read_sdc $::env(MORKEY_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the derate too. It is set again here so that the judgement never rests on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
set report $::env(MORKEY_REPORTS)/timing_$::env(MORKEY_CORNER).rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 >> $report
check_setup -verbose >> $report

# FIGURES
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "cells = $cells"

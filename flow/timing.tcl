# FINAL DATABASE AT ONE CORNER
read_db $::env(NARIX_ODB)
read_liberty $::env(NARIX_LIB)
source $::env(NARIX_RC)

set ::clock_tree_built 1
read_sdc $::env(NARIX_SDC)
read_spef $::env(NARIX_SPEF)

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_clock_latency -clocks clk_div -digits 4
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -digits 3

# COUNTS
# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
puts "flops = [llength [all_registers -edge_triggered]]"
# Fill and tap cells are left out of the cell count.
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP ENDCAP}} {
    incr cells
  }
}
puts "cells = $cells"

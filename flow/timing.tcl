# Worst setup and hold slack of the routed SAR at one corner, with the SDC's derates

read_liberty $::env(SAR_LIB)
read_db $::env(SAR_RESULTS)/6_final.odb
read_spef $::env(SAR_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]

# Slack
puts "corner = $::env(SAR_CORNER)"
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]

# Size
# Fill cells are spacers in the LEF and count neither as cells nor as used area.
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  set type [[$inst getMaster] getType]
  if {$type ne "CORE_SPACER" && $type ne "CORE_WELLTAP" && ![string match ENDCAP* $type]} {
    incr cells
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "core_area_um2 = %.2f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]

# Paths behind the slack
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

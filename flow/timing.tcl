# Timing of the routed engine at one corner, from the flow's own extraction
foreach name {ENGINE_ODB ENGINE_LIB ENGINE_SPEF ENGINE_SDC ENGINE_REPORT} {
  if {![info exists ::env($name)]} { error "$name is not set" }
}

read_db $::env(ENGINE_ODB)
read_liberty $::env(ENGINE_LIB)
read_spef $::env(ENGINE_SPEF)

set ::clock_tree_built 1
source $::env(ENGINE_SDC)

# The loads in the SDC are timed wrongly until the parasitics are read again.
read_spef $::env(ENGINE_SPEF)

set report $::env(ENGINE_REPORT)
puts "timing with [file tail $::env(ENGINE_LIB)]"
check_setup -verbose > $report
report_checks -path_delay max -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# LOAD
read_db $::env(HOIRU_ODB)
read_liberty $::env(HOIRU_LIBERTY)
read_sdc $::env(HOIRU_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HOIRU_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ROUTING
check_antennas
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial]} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted nets $unrouted"

# AREA
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts [format "core area %.3f um2" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]

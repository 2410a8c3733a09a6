# DESIGN AND CORNER
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 $::env(CORNER)
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# DERATE
# Set again after the SDC, so that the check does not rest on the SDC's own lines.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CHECKS
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# UNROUTED NETS
# A signal net that joins two or more pins and carries no wire is open.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

# FIGURES
puts "corner $::env(CORNER)"
# OpenSTA keeps times in seconds
puts "setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
puts "unrouted_nets $unrouted"

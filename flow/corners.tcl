# The routed kbq_tune read back at one corner alone (its Liberty only), with the flow's
# extracted parasitics, the committed constraints with the clock tree built, and a 5 % derate
# on cells and nets, early 0.95 and late 1.05. Writes to $KBQ_REPORT the worst setup and hold
# slack (recovery and removal included), the constraint check, the power and the cell area at
# that corner, and the signal nets of two or more pins that carry no wire.
foreach var {KBQ_CORNER KBQ_LIB KBQ_ODB KBQ_SPEF KBQ_SDC_FILE KBQ_REPORT} {
  if {![info exists ::env($var)]} { error "$var is not set" }
}
read_db $::env(KBQ_ODB)
read_liberty $::env(KBQ_LIB)
set ::clock_tree_built 1
read_sdc $::env(KBQ_SDC_FILE)
read_spef $::env(KBQ_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

set report $::env(KBQ_REPORT)
set out [open $report w]
puts $out "corner $::env(KBQ_CORNER) liberty $::env(KBQ_LIB)"
puts $out "unrouted nets $unrouted"
close $out
sta::redirect_file_append_begin $report
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_power -digits 6
report_design_area
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

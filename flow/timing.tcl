# run by scripts/flow.tcl once for each corner, with its settings in TIMING_*
foreach name {TIMING_ODB TIMING_CORNER TIMING_LIB TIMING_SDC TIMING_RULES TIMING_RC_FACTOR TIMING_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing.tcl: $name is not set" }
}
set corner $::env(TIMING_CORNER)
set factor $::env(TIMING_RC_FACTOR)
set spef [file rootname $::env(TIMING_REPORT)].spef
file delete $::env(TIMING_REPORT)

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)

# the routed wires, extracted afresh and scaled to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $spef
read_spef $spef

# the tree is built, so the SDC sets port budgets at the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# every endpoint constrained, every register clocked, every port timed
puts "== $corner: check_setup"
if {![check_setup -verbose]} {
  error "timing.tcl: check_setup is not clean at $corner"
}
puts "== $corner: setup"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== $corner: hold"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "== $corner: electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
set handle [open $::env(TIMING_REPORT) w]
puts $handle "corner = $corner"
puts $handle "setup_slack_ns = [format %.4f $setup]"
puts $handle "hold_slack_ns = [format %.4f $hold]"
close $handle
puts "== $corner: setup_slack_ns = $setup, hold_slack_ns = $hold"

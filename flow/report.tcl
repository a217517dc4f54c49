# Sign-off figures of the routed sequencer, one Liberty corner a session.
# Environment: GOAVA_LIB, GOAVA_SDC, GOAVA_ODB, GOAVA_SPEF, GOAVA_REPORT, GOAVA_DRC (drc report or empty).
read_liberty $::env(GOAVA_LIB)
read_db $::env(GOAVA_ODB)
set ::clock_tree_built 1
read_sdc $::env(GOAVA_SDC)
read_spef $::env(GOAVA_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(GOAVA_REPORT).setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $::env(GOAVA_REPORT).hold.rpt
report_check_types -max_slew -max_capacitance -violators > $::env(GOAVA_REPORT).drv.rpt

puts "result setup_slack [sta::worst_slack -max]"
puts "result hold_slack [sta::worst_slack -min]"
puts "result setup_endpoints [llength [sta::endpoints]]"

if {$::env(GOAVA_DRC) ne ""} {
  drt::check_drc -output_file $::env(GOAVA_DRC)
  puts "result antenna_nets [check_antennas -report_file $::env(GOAVA_REPORT).antenna.rpt]"
}

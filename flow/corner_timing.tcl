# ----------------------------------------------------------------------------
# corner_timing.tcl   slack of the routed controller at one corner
# ----------------------------------------------------------------------------
foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(CONSTRAINTS)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

# Constraints
puts "---- check_setup"
check_setup -verbose

# Parasitics
# A cell output that drives nothing has no parasitics in the SPEF. Such pins
# are listed so that the bench can set them aside. An unconnected pin's net
# reads NULL.
puts "---- parasitics"
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical * -filter "direction == output"] {
  set net [$pin net]
  if { $net == "NULL" || ([get_pins -quiet -of_objects $net -filter "direction == input"] == ""
                          && [get_ports -quiet -of_objects $net] == "") } {
    puts "unloaded [get_full_name $pin]"
  }
}

# Slack
puts "---- slack"
report_worst_slack -max
report_worst_slack -min

# Paths for the log
puts "---- paths"
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

# Sign-off timing of the routed sequencer at one Liberty corner
foreach name {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "sta.tcl: $name is unset or unreadable"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC, because a load set later is not timed
# until the parasitics are read again.
read_spef $::env(FLOW_SPEF)

if { ![check_setup -verbose] } {
  puts stderr "sta.tcl: the constraints leave paths untimed"
  exit 1
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

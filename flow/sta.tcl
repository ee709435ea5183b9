# The routed block at one library corner alone: openroad -exit flow/sta.tcl, with
#   STA_LIB   the corner's Liberty        STA_ODB  the routed design (6_final.odb)
#   STA_SPEF  OpenRCX's extraction        STA_SDC  flow/constraint.sdc
# Prints the constraint check, Liberty's slew, capacitance and fanout violators, the parasitics'
# annotation, the worst paths, the worst setup and hold slack (with recovery and removal) and the
# power (leakage at this corner).
foreach var {STA_LIB STA_ODB STA_SPEF STA_SDC} {
  if {![info exists ::env($var)] || ![file readable $::env($var)]} {
    error "sta.tcl: $var is not set or not readable"
  }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
# set_load in the SDC is timed only once the SPEF is read again.
read_spef $::env(STA_SPEF)

puts "== check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "== parasitics"
report_parasitic_annotation
puts "== worst paths"
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 4
puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "== power"
report_power -digits 6
puts "== end"

# Worst slacks of the routed logic at one corner, on its extracted parasitics. One corner a session,
# since a session with both mixes their latencies on the derived paths.

foreach name {FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_CORNER FLOW_LIBS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "timing: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)

foreach lib $::env(FLOW_LIBS) { read_liberty $lib }
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

puts "timing corner = $corner"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 1
report_checks -path_delay min -digits 1
# check_setup returns 1 when it finds nothing
if {[check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks -multiple_clock]} {
  puts "timing check_setup = clean"
} else {
  puts "timing check_setup = unclean"
}

set cells 0
set flip_flops 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} { continue }
  incr cells
  if {[$master isSequential]} { incr flip_flops }
}
set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
puts "timing cells = $cells"
puts "timing flip_flops = $flip_flops"
puts [format "timing core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]

define_corners slow fast
foreach library $::env(SISLOK_SLOW_LIBS) {
  read_liberty -corner slow $library
}
foreach library $::env(SISLOK_FAST_LIBS) {
  read_liberty -corner fast $library
}

read_db $::env(SISLOK_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SISLOK_SDC)
read_spef $::env(SISLOK_RESULTS)/6_final.spef

# constraints as read
with_output_to_variable setup_report {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
puts $setup_report
puts "figure unconstrained = [regexp -all -line {^Warning} $setup_report]"
write_sdc -no_timestamp $::env(SISLOK_WRITTEN_SDC)

# slack at each corner
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -group_path_count 3 -fields {slew cap fanout}
  report_checks -path_delay min -corner $corner -group_path_count 3 -fields {slew cap fanout}
  puts "figure setup_slack_${corner}_ps = [worst_slack -corner $corner -max]"
  puts "figure hold_slack_${corner}_ps = [worst_slack -corner $corner -min]"
}

# size
set block [ord::get_db_block]
set logic 0
set area 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE" && ![$master isFiller]} {
    incr logic
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set core [$block getCoreArea]
puts "figure cells = $logic"
puts "figure utilisation_pct = [format %.1f [expr {100.0 * $area / ([$core dx] * [$core dy])}]]"

# antennas of the routed wires
puts "figure antenna_violations = [check_antennas]"

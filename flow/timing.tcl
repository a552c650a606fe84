# Routed sequencer at one Liberty corner, with the parasitics that the flow extracted

read_db $::env(OLESIG_ODB)
read_liberty $::env(OLESIG_LIB)
read_sdc $::env(OLESIG_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(OLESIG_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# Signal nets with more than one pin and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

puts "timing_setup_clean = [check_setup -verbose]"
puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "unrouted_nets = $unrouted"

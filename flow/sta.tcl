read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# REPORTS
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -violators

# UNCONSTRAINED ENDPOINTS
# check_setup prints a count line only when there are any.
with_output_to_variable text { check_setup -verbose -unconstrained_endpoints }
puts $text
if {[regexp {There (?:are|is) (\d+) unconstrained endpoint} $text -> unconstrained]} {
} elseif {[string trim $text] eq ""} {
  set unconstrained 0
} else {
  error "check_setup printed something other than its unconstrained endpoint count"
}

# FANOUT
# Counted from the database against the SDC's limit, because max_fanout_violation_count
# crashes in this OpenROAD.
set fanout_violations 0
set largest_fanout 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  set loads 0
  foreach iterm [$net getITerms] { if {[$iterm isInputSignal]} { incr loads } }
  foreach bterm [$net getBTerms] { if {[$bterm getIoType] eq "OUTPUT"} { incr loads } }
  if {$loads > $max_fanout} { incr fanout_violations; puts "fanout $loads on [$net getName]" }
  if {$loads > $largest_fanout} { set largest_fanout $loads }
}

# FIGURES
puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"
puts "unconstrained_endpoints $unconstrained"
puts "slew_violations [sta::max_slew_violation_count]"
puts "cap_violations [sta::max_capacitance_violation_count]"
puts "fanout_violations $fanout_violations"
puts "largest_fanout $largest_fanout"

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# REPORTS
check_setup -verbose
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
puts "setup_slack_ns [worst_slack -max]"
puts "hold_slack_ns [worst_slack -min]"

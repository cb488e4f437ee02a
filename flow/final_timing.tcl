# ------------------------------------------------------------------------------
# final_timing.tcl    routed logic timed at one corner
# ------------------------------------------------------------------------------

# Run as: openroad -no_init -exit -threads 1 flow/final_timing.tcl, with
# LIBERTY, ODB, SPEF and SDC set in the environment.

# ------------------------------------------------------------------------------
# Design and parasitics
# ------------------------------------------------------------------------------

read_liberty $::env(LIBERTY)
read_db      $::env(ODB)

# A pattern that matches no port is only a warning in OpenSTA, so the caller
# takes any line printed here as a failure.
puts "---- constraints"
read_sdc $::env(SDC)
puts "---- parasitics"
read_spef $::env(SPEF)
puts "---- end parasitics"
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

puts "---- check_setup"
check_setup -verbose
puts "---- end check_setup"

puts "---- setup paths"
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
puts "---- fb4 count into clk"
report_checks -path_delay max -from [get_clocks fb4] -to [get_clocks clk] -digits 3 -fields {slew cap fanout}
puts "---- hold paths"
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}
puts "---- design rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

puts "---- slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

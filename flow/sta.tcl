# One library corner of the routed vco_cal, in a session of its own
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
source $::env(TIMING_SDC)

# The figures are defined at a 5% derate each way, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC's set_load came after the parasitics, which then time the outputs
# wrongly until they are read again.
read_spef $::env(TIMING_SPEF)

check_setup -verbose
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

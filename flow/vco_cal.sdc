# vco_cal: clk reference and div prescaler domains
source /opt/signoff/sdc.tcl

set reference_period 25.0
set port_fraction 0.2

# clocks
create_clock -name clk -period $reference_period [get_ports clk]
# div: 3.0 GHz / 8, rounded down
create_clock -name div -period 2.666 [get_ports div]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The two clocks are unrelated, and no path between them is timed. Every
# crossing is safe by design: window enters the div domain through two flops,
# the div flops load the values they already hold when clear releases them,
# and edges is read into count, code and fault only after two static clk
# cycles.
set_clock_groups -asynchronous -group clk -group div

# rst_n is asynchronous. Until cal_en's synchroniser sees an edge every
# register's next state is its reset value, so the release needs no recovery
# or removal check in either domain.
set_false_path -from [get_ports rst_n]

# limits and derates
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set inputs [all_inputs -no_clocks]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$port_fraction * $reference_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$port_fraction * $reference_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

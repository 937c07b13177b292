# gc_cal timing constraints

source /opt/signoff/sdc.tcl

# define the clocks
create_clock -name clk -period 62.5 [get_ports clk]

# A combinational generated clock on the gate's output keeps OpenSTA from also tracing clk
# through the enable latch, which gives the gated registers a false fall-to-rise latency.
set gate [get_pins -of_objects [get_nets gclk] -filter "direction == output"]
create_generated_clock -name gclk -combinational -source [get_ports clk] -divide_by 1 $gate

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# set drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budget the ports
set outside [at_mean_arrival gclk]
set_input_delay {*}$outside -max 2.0 [get_ports cmp]
set_input_delay {*}$outside -min 0.1 [get_ports cmp]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EN and READY clear the synchroniser asynchronously and are released through its two stages.
# They keep a bound on the way in and have no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {en ready}]
set_false_path -hold -from [get_ports {en ready}]

# Calibration logic, 1 MHz clock
current_design biquad_cal

# The platform reads the period for synthesis from this line, so it is
# written as a number.
create_clock -name clk -period 1000.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Kit buffers around the logic
# Every input comes from a sg13g2_buf_1. Each output drives at most two
# sg13g2_buf_1 inputs (2.3 fF each), one in the core and one at the pin,
# plus about 10 fF of wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# Port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set async_inputs [get_ports {rst_n cmp}]
set outputs [all_outputs]

# Asynchronous inputs
# rst_n is released through reset_meta and reset_n, and cmp is sampled by
# cmp_meta and cmp_sync, so neither has a setup or hold relation to clk. We
# keep a 5 ns bound on the wire to the first stage and drop the hold check.
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 5.0
set_false_path -hold -from $async_inputs

# Outputs
# The analog switches sample nothing, so the outputs need only settle early
# in the cycle.
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

current_design megring_dsp

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The sampled taps and counter bits come straight from the samplers' sg13g2_dfrbpq_1. The outputs
# drive a few gates of the on-chip reader and its wiring, taken as 10 fF.
set samples [get_ports {qp[*] qn[*] ap[*] bp[*] an[*] bn[*]}]
set inputs  [get_ports {rst_n qp[*] qn[*] ap[*] bp[*] an[*] bn[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_dfrbpq_1 -from_pin CLK -pin Q $samples
set_load 0.010 $outputs

# PORT BUDGETS
# The samplers share this clock and launch on its rising edge, so the input delay is their clock-to-Q
# (0.14 ns fast, 0.33 ns slow) with some margin for the wiring. The reset is taken to come from a
# register on the same clock. The reader registers the outputs on the next rising edge, and 2 ns is
# kept for its own wiring and setup.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.5 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

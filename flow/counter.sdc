# ----------------------------------------------------------------------
# counter.sdc  Clocks and ports of the test-mode counter
# ----------------------------------------------------------------------

current_design ttd_counter

# ======================================================================
# Clocks
# ======================================================================

set clk_period  10.0
set ring_period 3.2

create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name ring -period $ring_period [get_ports ring]

# The counter crosses between the two clocks only through its gate and
# reset synchronisers and the Gray-coded count, so no path between them
# is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ring]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Sign-off derate, so that the flow repairs against the margins that the
# routed design is judged by
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ======================================================================
# Ports
# ======================================================================

set inputs      [get_ports {rst_n start}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs
set_max_fanout 8 [current_design]

# Tester in the clk domain
set_input_delay  -clock clk -max 2.0 $inputs
set_input_delay  -clock clk -min 0.2 $inputs
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# ----------------------------------------------------------------------
# io.tcl  Pin edges of the counter
# ----------------------------------------------------------------------

# Pins stay off the left and right edges, where the Metal1 rails climb
# to the core ring through stacked vias. A Metal3 pin between two of
# them held one spacing violation for about twenty detailed-route passes.
set_io_pin_constraint -pin_names {clk ring rst_n start} -region bottom:*
set_io_pin_constraint -pin_names {sdo frame busy}       -region top:*

# ----------------------------------------------------------------------------
# free_clock_cts.tcl    no clock tree on the free reference
# ----------------------------------------------------------------------------
# The gated tree behind clock_gate is still built.
set_cts_config -skip_nets [get_nets free_clk]

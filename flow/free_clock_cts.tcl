# ----------------------------------------------------------------------------
# free_clock_cts.tcl    no clock tree on the free reference
# ----------------------------------------------------------------------------
# The gated tree behind clock_gate is still built.
set_cts_config -skip_nets [get_nets free_clk]

# The tree moves ref_buffer's input onto a leaf, which a kept cell refuses.
# flow/ref_buffer_cts.tcl keeps it again after the tree.
unset_dont_touch [get_cells ref_buffer]

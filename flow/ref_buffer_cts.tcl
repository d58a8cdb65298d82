# ----------------------------------------------------------------------------
# ref_buffer_cts.tcl    keep the detector's reference driver
# ----------------------------------------------------------------------------
set_dont_touch [get_cells ref_buffer]

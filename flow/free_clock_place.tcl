# ----------------------------------------------------------------------------
# free_clock_place.tcl    keep the instantiated clock buffers
# ----------------------------------------------------------------------------
# Buffer removal and repair would otherwise drop or resize them, and port
# buffering would put a delay cell behind ref_buffer.
set_dont_touch [get_cells {free_buffer ref_buffer}]

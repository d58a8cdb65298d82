# ----------------------------------------------------------------------------
# free_clock_place.tcl    keep the free reference buffer
# ----------------------------------------------------------------------------
# Buffer removal and repair would otherwise drop or resize it.
set_dont_touch [get_cells free_buffer]

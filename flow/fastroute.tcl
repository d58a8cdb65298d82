# ----------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity derating
# ----------------------------------------------------------------------------
# Pin access takes the middle met1 tracks of every row and met2 above them,
# which the global router does not count. Derating met1 and met2 harder than
# the 0.2 of the sky130hd platform moves longer runs to met3 and met4, and the
# detailed router starts from fewer met1 crossings at the pins.
set_global_routing_layer_adjustment met1      0.6
set_global_routing_layer_adjustment met2      0.45
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock  met3-met5
set_routing_layers -signal met1-met5

# ----------------------------------------------------------------------------
# wrap_ctrl.sdc    wrap_ctrl timing constraints
# ----------------------------------------------------------------------------
set period     10.0
set port_delay [expr {0.2 * $period}]

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name ref_clk -period $period [get_ports ref_clk]
create_clock -name fb      -period $period [get_ports fb]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Register port and analog controls
# ----------------------------------------------------------------------------
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set controls [get_ports {reg_rdata[*] band[*] trim[*] tap[*] force_tap offp offn \
                         hold en_bias en_vco en_buf en_cp en_pfd div_rst \
                         cal_valid cal_fail lock loss}]

set_input_delay  $port_delay -clock ref_clk $register_inputs
set_output_delay $port_delay -clock ref_clk $controls

# ----------------------------------------------------------------------------
# Asynchronous inputs and the fb crossing
# ----------------------------------------------------------------------------
# rst_n and standby enter through two-flop synchronisers, and the fb count
# crosses in Gray code. Each keeps a 5 ns bound, well inside one fb cycle,
# so that the Gray bits land in order, and no hold check.
set_input_delay 0 -clock ref_clk [get_ports {rst_n standby}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n standby}]
set_false_path -hold -from [get_ports {rst_n standby}]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# ----------------------------------------------------------------------------
# power.tcl    routed wrap_ctrl power at tt while locked
# ----------------------------------------------------------------------------
set results $::env(RESULTS_DIR)

read_liberty $::env(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

# Locked activity: ref_clk and fb run at 100 MHz, the gate is open, and every
# other input toggles 0.1 times a cycle, OpenSTA's default.
set_power_activity -input -activity 0.1
report_power -digits 6 > power.rpt

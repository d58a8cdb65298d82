.. ----------------------------------------------------------------------------
.. crossings.rst    block benches at crossings of the corners
.. ----------------------------------------------------------------------------

========================
WRAP crossing corners
========================

The locked corners pair slow transistors with heat and fast transistors with
cold, and move the res_high_po and cap_mim_m3_1 skew with the transistors.
Several blocks lean on that pairing. The beta-multiplier bias partly cancels
process against temperature, and the pump current follows R1. The crossings
take the specification's supply and temperature ranges the other way round,
and skew the passives against the transistors, so that a block which only
works because its corners cancel shows it here. Each block's shortest bench
was run once at each crossing, outside CI, on the schematic.

1. Crossings
============

The four crossings are given in the following table. Crossings A and B take
the res and cap skew of the locked corner of the same process, as the
project's --temp and --vdd options do. Crossings C and D keep the supply and
temperature of ss_hot and ff_cold and turn the passives over.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Run folder
     - Process
     - Supply (V)
     - Temperature (C)
     - res, cap
   * - A
     - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - B
     - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - C
     - ss_hot_rc_low
     - ss
     - 1.71
     - 125
     - low
   * - D
     - ff_cold_rc_high
     - ff
     - 1.89
     - -40
     - high

``python -m design.crossings`` made every run. It writes the crossing's
header (``kit.crossing_row`` and ``kit.header_text``) and the bench's cells
into build/crossings/FOLDER/BENCH/, a fresh folder for each run with the
kit's simulator settings. A command bench reads that header and netlist
through SIGNOFF_HEADER and SIGNOFF_NETLIST, which is how every bench takes a
corner that no named corner holds. A deck bench is run by ngspice with the
header and cells included in place of its own includes, and div32_reset's
post script then reads its data. The rows marked make vco-design are runs of
that target's script (python -m design.vco_design), which takes iref and vvar
from the bias block. At most three cores were used at a time, and all runs
took 59 minutes of CPU.

2. Results
==========

Every value below is from the schematic (kit devices, junction areas and the
wire loads estimated in circuits/), from one run of the row's bench at the
column's crossing, in build/crossings/FOLDER/BENCH/. Rows that name a limit
are the project's sign-off rows, held here to the same limit. Figures with no
row are given where a miss below depends on them or where a block's spread
shows.

.. list-table::
   :header-rows: 1
   :widths: 14 20 14 10 10 10 10 12

   * - Bench
     - Figure
     - Limit (row)
     - A
     - B
     - C
     - D
     - Result
   * - vco
     - f_low_ghz
     - at most 3.12 (output_low)
     - 2.753
     - 3.051
     - 3.062
     - 2.737
     - met
   * - vco
     - f_high_ghz
     - at least 3.28 (output_high)
     - 3.366
     - 3.690
     - 3.695
     - 3.368
     - met
   * - vco
     - overlap_min_pct
     - at least 30 (band_overlap)
     - 60.6
     - 72.1
     - 72.2
     - 65.3
     - met
   * - vco_design, 100 uA into iref
     - tail_over_hopf
     - at least 2 (tail_margin)
     - 5.03
     - 4.02
     - 4.22
     - 6.06
     - met
   * - vco_design, 100 uA into iref
     - freq_error_pct, worst band
     - at most 1 (kbm_frequency)
     - 0.98
     - 0.62
     - 0.95
     - 0.49
     - met
   * - vco_design, 100 uA into iref
     - amp_error_pct, worst band
     - at most 15 (kbm_amplitude)
     - 22.3
     - 7.7
     - 10.3
     - 8.9
     - missed at A (3.4)
   * - make vco-design, bias block
     - ivco (uA)
     - no row
     - 64.1
     - 171.3
     - 199.1
     - 56.3
     - see 3.5
   * - make vco-design, bias block
     - tail current (mA)
     - no row
     - 2.56
     - 6.69
     - 7.68
     - 2.32
     - see 3.5
   * - make vco-design, bias block
     - tail over Hopf
     - at least 2 (tail_margin)
     - 3.27
     - 6.74
     - not reached
     - 3.48
     - met where run, stopped at C (3.5)
   * - make vco-design, bias block
     - frequency error, worst band (%)
     - at most 1 (kbm_frequency)
     - 0.40
     - 0.29
     - not reached
     - 0.17
     - met where run
   * - make vco-design, bias block
     - amplitude error, worst band (%)
     - at most 15 (kbm_amplitude)
     - 25.1, unsettled
     - 4.0
     - not reached
     - 10.7
     - missed at A (3.4)
   * - make vco-design, bias block
     - largest differential amplitude, peak (V)
     - no row
     - 0.955
     - 2.044
     - 2.342 (averaging)
     - 0.704
     - see 3.5
   * - div_first_stage
     - f_max_ghz
     - at least 3.6 (divider_speed)
     - 4.05
     - 7.15
     - 4.90
     - 8.35
     - met
   * - div32_reset
     - first_edge_cycles
     - exactly 32 (divider_first_edge)
     - 32
     - 32
     - 32
     - 32
     - met
   * - buf_enable
     - ck_high_pct
     - at most 10 (buffer_clamp_ck)
     - 0.0001
     - 0.011
     - 0.0003
     - 0.0000
     - met
   * - buf_enable
     - ckb_low_pct
     - at least 90 (buffer_clamp_ckb)
     - 99.9999
     - 99.9992
     - 99.9997
     - 99.9998
     - met
   * - cp_codes
     - trim_ratio
     - at least 3.5 (pump_trim_ratio)
     - 3.70 (log)
     - 3.72
     - 3.70
     - 3.71
     - met
   * - cp_codes
     - trim_max_step_pct
     - at most 12.5 (pump_trim_step)
     - 12.22 (log)
     - 12.26
     - 12.22
     - 12.25
     - met
   * - cp_codes
     - range_low_v
     - at most 0.35 (pump_range_low)
     - 0.261 (log)
     - 0.351
     - 0.297
     - 0.270
     - missed at B (3.2)
   * - cp_codes
     - range_high_v
     - at least 1.35 (pump_range_high)
     - 1.293 (log)
     - 1.423
     - 1.401
     - 1.465
     - missed at A (3.1)
   * - cp_codes
     - up and dn mismatch at 0.8 V, worst code (%)
     - no row
     - -3.4 (log)
     - 0.6
     - -0.9
     - -1.5
     - see 3.1, 3.2
   * - cp_codes
     - force_settle_plus_us
     - no row
     - not settled in 7.5 us
     - 2.17
     - 2.88
     - 3.90
     - bench stopped at A (3.3)
   * - cp_codes
     - force_settle_minus_us
     - no row
     - 2.71 (log)
     - 2.11
     - 2.32
     - 2.52
     - no row
   * - pump_offset
     - offset_worst_ps
     - within 15 (pump_lock_offset)
     - 57.9
     - -14.7
     - -10.2
     - -9.0
     - missed at A (3.1)
   * - pump_offset
     - gain_ua_per_rad
     - no row
     - 181
     - 204
     - 178
     - 176
     - no row
   * - trim_drift
     - iunit_r1_drift_pct
     - within 5 (pump_temperature_drift)
     - -1.60
     - -3.53
     - -1.54
     - -3.43
     - met
   * - vvar_settle
     - vvar_settle_us
     - at most 327 (vvar_settle)
     - 199
     - 139
     - 130
     - 217
     - met
   * - bias_dc
     - icp_ua
     - no row
     - 78.9
     - 86.4
     - 98.5
     - 66.6
     - no row
   * - bias_dc
     - standby_ua
     - no row (standby_current is held at tt)
     - 9.9
     - 25.0
     - 22.8
     - 9.5
     - no row
   * - bias_dc
     - startup_cold_us, startup_hot_us
     - no row
     - 88.6, 89.3
     - 89.9, 93.5
     - 93.2, 96.9
     - 83.2, 82.8
     - no row
   * - pfd_gain
     - dead_zone_ps
     - no row
     - 0
     - 0
     - 0
     - 0
     - no row
   * - pfd_gain
     - min_pulse_ps
     - no row
     - 450
     - 284
     - 422
     - 242
     - no row
   * - pfd_gain
     - skew_ps
     - no row
     - 25.4
     - 49.8
     - 35.9
     - 28.2
     - no row
   * - filter_ac
     - r1_kohm, c1_pf
     - no row
     - 2.968, 178.7
     - 2.447, 142.1
     - 2.421, 142.1
     - 3.001, 178.7
     - no row
   * - filter_ac
     - fz_khz, fp2_mhz, fp3_mhz
     - no row
     - 300, 8.70, 59.4
     - 458, 13.3, 88.0
     - 463, 13.5, 89.0
     - 297, 8.61, 58.7
     - no row

The rows of vco and of vco_design with 100 uA into iref are the benches that
CI runs. Both drive iref from an ideal 100 uA source, so they do not see the
bias block's spread. The make vco-design rows take iref and vvar from the
bias block, as the make target does.

cp_codes stopped at crossing A in its force settling run (3.3). The values
marked (log) were computed from the currents, ladder and settling logs of that
run with the bench's own functions in design/pump.py. Its hold and lock-pulse
runs were not reached at A.

trim_drift and bias_dc sweep temperature themselves, so at A and B they differ
from ss_hot and ff_cold only by the supply. At 2 MHz of crossover the three
time constants of filter_ac give a phase margin of 66.5 to 67.3 degrees at
the four crossings (computed from the bench's figures, not a loop run).

3. Misses
=========

3.1 Pump up and dn currents part at ss and -40 C
-------------------------------------------------

At crossing A the up current at code 8 and 0.8 V is 3.4 % below the dn current
(1.283 mA against 1.328 mA), against 1.5 % or less at the other crossings. The
up current then falls by 1.2 % and the dn current rises by 0.7 % toward
1.35 V, so the pair leaves the 5 % window at 1.293 V. Each current on its own
stays within 1.2 % of its mid value from 0.8 V to 1.35 V, so the top of the
range is lost to matching, not to headroom. In lock, a 3.4 % mismatch over the
450 ps reset pulse at A is 15 ps of offset on its own. pump_offset at A gives
29.3 ps at 0.6 V, 28.3 ps at 0.85 V and 57.9 ps at 1.1 V, where the up side is
weakest, against 15 ps. The reset skew that centres the offset at the locked
corners (the qb_u load) does not follow this crossing.

This is a real design fault. The PMOS up units take their bias from a PMOS
diode fed by an NMOS copy, so the ratio of up to dn rests on NMOS and PMOS
tracking, which fails at slow and cold. In the force run at A (3.3) pbias sits
at 0.45 V, so the NMOS copy (xmpc) works at 0.45 V of drain voltage while its
reference diode sits at 0.77 V, which is one likely share of the error. The
mend is a replica loop that sets the up unit current equal to the dn unit
current at the output voltage (a replica branch of the switched pair and an
amplifier on pbias), which also flattens the mismatch over the output range. A
shorter reset pulse would cut the offset per percent of mismatch. pump_offset
and cp_codes at A must then be run again.

3.2 Pump range low edge at ff, 125 C and 1.71 V
-----------------------------------------------

At crossing B the dn current falls by 4.2 % from 0.8 V to 0.35 V, as the sink
loses headroom when hot, while the up current is 0.6 % above dn at 0.8 V. The
pair reaches the 5 % window at 0.351 V, 1 mV short of the row. pump_offset at
B gives -14.7 ps at 0.6 V, inside 15 ps by 0.3 ps.

This is a real fault, though a marginal one, and it has the same root as 3.1:
nothing holds up equal to dn, so the mismatch at 0.8 V moves with the crossing
(-3.4 % at A, +0.6 % at B) and eats the window from either end. The replica
loop of 3.1 mends both. Without it, more headroom for the dn sink (a wider
sink segment at the same current) would recover the low end at B but not A.

3.3 Force switch nearly off at ss and -40 C
--------------------------------------------

At crossing A the force settling run of cp_codes did not come within 2 mV of
the DC forced level (1.032 V, tap 7 plus the offset) in the 7.5 us window, so
the bench stopped. A rerun of the same deck with the amplifier's nodes written
out (build/crossings/diag_ss_cold_force) shows the amplifier output (dum) at
1.030 V within 0.15 us, while out creeps from 0.84 V to 0.93 V over 7.5 us.
The drop across the force switch (xnfrc 4/0.15 and xpfrc 8/0.15 between dum
and out) is 0.17 V at 2 us with about 3 uA flowing, so the switch is near
60 kOhm. Near 1 V both devices are close to threshold at ss, -40 C and 1.71 V,
once their body effect is counted. The negative step (0.568 V) settles in
2.71 us, where the NMOS is on. At the other crossings both steps settle in
2.1 us to 3.9 us.

This is a real design fault. Band search and pump trim force the control node
through this switch, and a node that lags by 0.1 V for several microseconds
moves the oscillator by about 12 MHz at 120 MHz/V, about eight counts of a
2048-cycle window, at the start of each measurement. The mend is an lvt
transmission gate (or a wider one with a boosted gate) between dum and out,
checked by cp_codes at A with force_settle_plus_us near the other crossings'
figures.

3.4 Averaged amplitude at ss and -40 C
---------------------------------------

With 100 uA into iref (the CI bench) the averaging predicts 0.72 V to 1.11 V
of differential amplitude at crossing A, where the transients settle at 0.87 V
to 1.41 V, 18 % to 22 % low against 15 %. The frequency error is 0.98 % at
worst, inside 1 %. The mean tail current in the transients is 4.41 mA to
4.65 mA against 3.94 mA at DC, 12 % to 18 % more, while the averaging holds
the tail at its DC law. With the bias block (64 uA of ivco) the error is 25 %,
and those transients were still falling at the end of the 40 ns run (tail
3.17 mA falling to 3.09 mA in band 0 against 2.56 mA at DC), so the model and
the transient both move there.

This is a fault of the averaging model and not of the oscillator, which swings
more than predicted and so has more start-up margin, not less. The mend is in
the tail law of design/vco_design.py: take the tail current under oscillation
(its rectified rise as the common-source node swings at twice the carrier)
rather than the DC law, and run the transients with the bias block until the
tail current has settled. The core need not change for it.

3.5 Oscillator tail follows the bias spread
-------------------------------------------

The tail is a fixed multiple of ivco, and ivco from the beta multiplier runs
from 56.3 uA (D) to 199.1 uA (C), against 97.8 uA to 107.1 uA at the locked
corners, where process and temperature cancel (bias_dc at tt, ss_hot and
ff_cold, in the failure notes). The tail runs from 2.32 mA to 7.68 mA. The
tail over Hopf stays above 3.2 where it was run, so start-up is safe at every
crossing. At crossing B the transients reach 2.04 V of differential peak
amplitude at 1.71 V. Each drain then swings about 1 V either side of vdd, and
the gate to drain voltage of the cross-coupled pair reaches 2.0 V, more than
the 1.8 V devices of the pair, the bank switches and the varactors should see.
At crossing C the averaging predicts 2.342 V, just outside the plus and minus
2.337 V over which design/vco_design.py sweeps the capacitance law, so make
vco-design stopped there before its transients. The ideal 100 uA benches that
CI runs cannot see this.

This is a real design fault with no row yet. The mend is a tail reference with
less spread, or an amplitude loop that sets the tail from the measured swing,
sized so that the tail stays at least twice the Hopf current at the lowest
ivco (the ratio is 3.27 at A and 3.48 at D) and the swing stays near its tt
value at B and C. The oscillator benches should then take iref from the bias
block at the crossings.

4. Not run
==========

The loop bench, the model fit and the sf and fs processes were not run at the
crossings, and each crossing was run once, without mismatch samples. At
crossing A the cp_codes hold and lock-pulse runs were not reached, and at
crossing C make vco-design stopped before its transients (3.5).

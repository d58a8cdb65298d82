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

Every figure below comes from the circuits of commit c431ec8, which hold the
detector's input buffers and fb_buf, the pump's switches in 10 um fingers with
their helper cells, the bias block's ivco filter and the pump's lvt force
gates with the two-stage force amplifier (circuits/ last changed in 0e1c76f).
Every bench of the results table was rerun on them at all four crossings.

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
from the bias block. At most two cores were used at a time, and the 52
runs took 102 minutes of CPU (build/crossings/runs.txt).

2. Results
==========

Every value below is from the schematic (kit devices, junction areas and the
wire loads estimated in circuits/), from one run of the row's bench at the
column's crossing, in build/crossings/FOLDER/BENCH/. Rows that name a limit
are the project's sign-off rows, held here to the same limit. Figures with no
row are given where a miss below depends on them or where a block's spread
shows. The results are listed in the following table.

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
     - 2.791
     - 3.069
     - 3.079
     - 2.774
     - met
   * - vco
     - f_high_ghz
     - at least 3.28 (output_high)
     - 3.487
     - 3.853
     - 3.855
     - 3.487
     - met
   * - vco
     - overlap_min_pct
     - at least 30 (band_overlap)
     - 53.9
     - 69.7
     - 69.4
     - 58.4
     - met
   * - vco
     - overlap_lock_min_pct
     - at least 30 (band_overlap_lock)
     - 49.9
     - 67.4
     - 67.0
     - 54.8
     - met
   * - vco_design, 100 uA into iref
     - tail_over_hopf
     - at least 2 (tail_margin)
     - 6.56
     - 2.76
     - 2.93
     - 7.82
     - met
   * - vco_design, 100 uA into iref
     - freq_error_pct, worst band
     - at most 1 (kbm_frequency)
     - 0.66
     - 0.23
     - 0.24
     - 0.30
     - met
   * - vco_design, 100 uA into iref
     - amp_error_pct, worst band
     - at most 15 (kbm_amplitude)
     - 22.2
     - 7.6
     - 9.9
     - 8.8
     - missed at A (3.3)
   * - make vco-design, bias block
     - ivco (uA)
     - no row
     - 64.1
     - 171.3
     - 199.1
     - 56.3
     - see 3.4
   * - make vco-design, bias block
     - tail current (mA)
     - no row
     - 2.56
     - 6.69
     - 7.68
     - 2.32
     - see 3.4
   * - make vco-design, bias block
     - tail over Hopf
     - at least 2 (tail_margin)
     - 4.27
     - 4.63
     - 5.63
     - 4.49
     - met
   * - make vco-design, bias block
     - frequency error, worst band (%)
     - at most 1 (kbm_frequency)
     - 0.56
     - 0.24
     - 0.31
     - 0.29
     - met
   * - make vco-design, bias block
     - amplitude error, worst band (%)
     - at most 15 (kbm_amplitude)
     - 20.8
     - 5.0
     - 8.2
     - 14.6
     - missed at A (3.3)
   * - make vco-design, bias block
     - largest differential amplitude, peak (V)
     - no row
     - 1.269
     - 1.700
     - 1.978
     - 1.039
     - see 3.4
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
     - 3.70
     - 3.72
     - 3.70
     - 3.71
     - met
   * - cp_codes
     - trim_max_step_pct
     - at most 12.5 (pump_trim_step)
     - 12.22
     - 12.27
     - 12.22
     - 12.25
     - met
   * - cp_codes
     - range_low_v
     - at most 0.35 (pump_range_low)
     - 0.261
     - 0.373
     - 0.297
     - 0.270
     - missed at B (3.2)
   * - cp_codes
     - range_high_v
     - at least 1.35 (pump_range_high)
     - 1.293
     - 1.427
     - 1.401
     - 1.465
     - missed at A (3.1)
   * - cp_codes
     - up and dn mismatch at 0.8 V, worst code (%)
     - no row
     - -3.4
     - 0.9
     - -0.9
     - -1.5
     - see 3.1
   * - cp_codes
     - force_settle_plus_us
     - no row
     - 1.73
     - 0.97
     - 1.18
     - 1.17
     - no row
   * - cp_codes
     - force_settle_minus_us
     - no row
     - 1.03
     - 0.74
     - 0.86
     - 0.83
     - no row
   * - cp_codes
     - hold_settle_us
     - no row
     - 195.8
     - 69.1
     - 78.8
     - 99.2
     - no row
   * - pump_offset
     - offset_worst_ps
     - within 15 (pump_lock_offset)
     - 59.2
     - -11.5
     - -11.0
     - 14.9
     - missed at A (3.1)
   * - pump_offset
     - gain_ua_per_rad
     - no row
     - 165
     - 185
     - 212
     - 144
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
     - 222
     - 155
     - 145
     - 242
     - met
   * - bias_dc
     - ivco_ua, icp_ua
     - no row
     - 64.1, 78.9
     - 171.3, 86.4
     - 199.1, 98.5
     - 56.3, 66.6
     - no row
   * - bias_dc
     - standby_ua
     - no row (standby_current is held at tt)
     - 6.4
     - 19.9
     - 17.6
     - 5.9
     - no row
   * - bias_dc
     - startup_cold_us, startup_hot_us
     - no row
     - 108.8, 93.3
     - 92.7, 95.5
     - 95.4, 98.7
     - 99.4, 86.2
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
     - 449
     - 280
     - 417
     - 240
     - no row
   * - pfd_gain
     - skew_ps
     - no row
     - 25.2
     - 49.8
     - 35.9
     - 28.1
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
CI runs, here on the schematic core. Both drive iref from an ideal 100 uA
source, so they do not see the bias block's spread. The make vco-design rows
take iref and vvar from the bias block, as the make target does.

cp_codes now runs to its end at every crossing. The force settling that
stopped it at crossing A on the standard-threshold force gate (4/0.15 and
8/0.15) takes 1.73 us for the plus step and 1.03 us for the minus step on the
lvt gates, against 0.97 us to 1.18 us and 0.74 us to 0.86 us at the other
crossings.

pump_offset at crossing D gives -3.7 ps at 0.6 V, 4.8 ps at 0.85 V and
14.9 ps at 1.1 V, so it holds the 15 ps row by 0.1 ps. The earlier run gave
-9.0 ps there. At 1.89 V and -40 C the pump gets 66.6 uA from the bias block,
the lowest of the four crossings, and its gain is 144 uA/rad. No mend is made
for a row that holds, but this is the crossing to watch after any change of
the detector or pump.

trim_drift and bias_dc sweep temperature themselves, so at A and B they differ
from ss_hot and ff_cold only by the supply. At 2 MHz of crossover the three
time constants of filter_ac give a phase margin of 66.5 to 67.3 degrees at the
four crossings (computed from the bench's figures, not a loop run).

3. Misses
=========

3.1 Pump up and dn currents part at ss and -40 C
-------------------------------------------------

At crossing A the up current at code 8 and 0.8 V is 3.4 % below the dn current
(1.283 mA against 1.328 mA), against 1.5 % or less at the other crossings. The
up current then falls by 1.2 % and the dn current rises by 0.7 % toward
1.35 V, so the pair leaves the 5 % window at 1.293 V. Each current on its own
stays within 1.3 % of its mid value from 0.8 V to 1.35 V, so the top of the
range is lost to matching, not to headroom. In lock, a 3.4 % mismatch over the
449 ps reset pulse at A is 15 ps of offset on its own. pump_offset at A gives
32.8 ps at 0.6 V, 31.1 ps at 0.85 V and 59.2 ps at 1.1 V, where the up side is
weakest, against 15 ps. The reset skew that centres the offset at the locked
corners (the qb_u load) does not follow this crossing. The currents per code
at A are those of the earlier run to four digits, and the offset moved from
57.9 ps to 59.2 ps.

This is a real design fault. The PMOS up units take their bias from a PMOS
diode fed by an NMOS copy, so the ratio of up to dn rests on NMOS and PMOS
tracking, which fails at slow and cold. An operating point of the pump at
code 8 with up on and out at 0.8 V (build/crossings/diag_ss_cold_pbias) puts
pbias at 0.446 V at A, so the NMOS copy (xmpc) works at 0.45 V of drain
voltage while its reference diode sits at 0.771 V. The PMOS diode then sits
at 1.26 V of source to drain, and the up sources at 0.63 V (ps at 1.077 V). At
B the same point gives pbias at 0.705 V against 0.680 V on the reference. The
mend is a replica loop that sets the up unit current equal to the dn unit
current at the output voltage (a replica branch of the switched pair and an
amplifier on pbias), which also flattens the mismatch over the output range. A
shorter reset pulse would cut the offset per percent of mismatch. pump_offset
and cp_codes at A must then be run again.

An operating point with xmpc's drain held at its reference by an ideal source
(build/helper/diag_ideal) cuts the mismatch at A and 0.8 V only from -3.35 %
to -0.79 %, because the PMOS diode also works at twice the sources' source to
drain voltage, and a real cascode cannot hold that drain, since pbias is below
nbias at A. A replica loop was therefore built and run on the schematic
(branch commits 757cd79 to 0fff6a5). A four-unit source and sink meet at a
replica node through on-state switch copies, and NMOS and PMOS pairs trim the
PMOS diode until that node meets out. The results are given in the following
table. The DC figures and the offsets marked plain come from the loop without
input filter and without ratio set, and the offsets marked final from the loop
with a 100 ns RC on the pairs' input and up set 0.9 % under dn.

.. list-table::
   :header-rows: 1

   * - Figure
     - A
     - B
     - tt
     - ss_hot
     - ff_cold
   * - up and dn mismatch at 0.8 V, worst code (%)
     - -0.14
     - 1.78
     - -0.10
     - not read
     - not run
   * - range_low_v
     - 0.261
     - 0.319
     - 0.267
     - 0.297
     - not run
   * - range_high_v
     - 1.495
     - 1.468
     - 1.576
     - 1.445 (1.437 final)
     - not run
   * - pump_offset plain, 0.6 / 0.85 / 1.1 V (ps)
     - 0.1 / -12.4 / -10.6
     - -9.6 / -18.2 / -37.2
     - -2.0 / -12.7 / -21.2
     - not run
     - not run
   * - pump_offset final, 0.6 / 0.85 / 1.1 V (ps)
     - 21.0 / 2.8 / 6.1
     - 4.8 / -8.6 / -22.9
     - 15.2 / -1.2 / -13.7
     - 11.6 / -4.9 / -14.1
     - 1.1 / -13.0 / -28.9

The run folders are build/helper/r8_crossings (A and B), r7_cp_codes_tt,
r8_cp_codes_ss_hot, r8_pump_offset_tt and r10_pump_offset_* and
r10_crossings. The loop kept the wake at 482 ns at tt (491 ns before) and the
standby current at 9.0 nA. Once up tracks dn, the zero-charge phase falls by
15 to 30 ps from 0.6 V to 1.1 V at every corner and crossing run, where the old mismatch, which grew the
other way, had hidden that slope under the detector's reset skew. The loop
was therefore taken out again, and the misses of 3.1 and 3.2 stand on the
present circuits. It can return once the detector's reset timing is set for
matched currents.

3.2 Pump range low edge at ff, 125 C and 1.71 V
-----------------------------------------------

At crossing B the dn current falls by 4.3 % from 0.8 V to 0.35 V (1.312 mA to
1.256 mA), as the sink loses headroom when hot, while the up current is 0.7 %
above dn at 0.8 V and stays within 0.4 % of that value down to 0.35 V. The
pair reaches the 5 % window at 0.373 V, 22 mV short of the row. The earlier
run, on the pump before its present switches, reached it at 0.351 V. Near
the edge the mismatch changes by only about 0.2 points in 10 mV, so a small
change of either current moves the edge far. pump_offset at B gives
-11.5 ps at 0.6 V, -6.4 ps at 0.85 V and 0.7 ps at 1.1 V, inside 15 ps.

This is a real fault, though a marginal one, and it has the same root as 3.1:
nothing holds up equal to dn, so the mismatch at 0.8 V moves with the crossing
(-3.4 % at A and +0.9 % at B at the worst code) and eats the window from
either end. The replica loop of 3.1 mends both. Without it, more headroom for
the dn sink (a wider sink segment at the same current) would recover the low
end at B but not A.

3.3 Averaged amplitude at ss and -40 C
---------------------------------------

With 100 uA into iref (the CI bench) the averaging predicts 0.92 V to 1.52 V
of differential amplitude at crossing A, where the transients settle at 1.18 V
to 1.80 V, 15.6 % to 22.2 % low against 15 %. The frequency error is 0.66 % at
worst, inside 1 %. The mean tail current in the transients is 4.43 mA to
4.74 mA against 3.94 mA at DC, 12 % to 20 % more, while the averaging holds
the tail at its DC law. With the bias block (64.1 uA of ivco, 2.56 mA of tail)
the error is 11.8 % to 20.8 % over the bands. Those transients were run to
120 ns, where the two halves of each run differ in amplitude by 0.73 % at
most, and the mean tail in them is 2.68 mA to 2.86 mA, 5 % to 12 % over its DC
value. At the other crossings the error is 9.9 % at most with the ideal
source, and with the bias block it is 8.2 % at most at B and C and 14.6 % at
D, close to the row.

This is a fault of the averaging model and not of the oscillator, which swings
more than predicted and so has more start-up margin, not less. The mend is in
the tail law of design/vco_design.py: take the tail current under oscillation
(its rectified rise as the common-source node swings at twice the carrier)
rather than the DC law. The core need not change for it.

3.4 Oscillator tail follows the bias spread
-------------------------------------------

The tail is a fixed multiple of ivco, and ivco from the beta multiplier runs
from 56.3 uA (D) to 199.1 uA (C), against 97.8 uA to 107.1 uA at the locked
corners, where process and temperature cancel (bias_dc at tt, ss_hot and
ff_cold, in the failure notes). The tail runs from 2.32 mA to 7.68 mA. The
tail over Hopf stays at 4.27 or more with the bias block, so start-up is safe
at every crossing. With the ideal 100 uA the ratio falls to 2.76 at B and 2.93
at C (4.02 and 4.22 in the earlier run), because the coil now follows its own
temperature model and loses more at 125 C (a parallel tank resistance of 253
to 390 ohm at 125 C against 358 to 598 ohm at -40 C). The bias block's rise
with temperature covers that loss here, so the spread helps the hot
crossings.

At crossing C the transients reach 1.978 V of differential peak amplitude
at 1.71 V, and at B 1.700 V. Each drain then swings about 1 V either side of
vdd at C, and the gate to drain voltage of the cross-coupled pair nearly
reaches 2.0 V, more than the 1.8 V devices of the pair, the bank switches and
the varactors should see. make vco-design now reaches its transients at C,
where the earlier run's averaging predicted 2.342 V and stopped outside the
capacitance-law sweep. The ideal 100 uA benches that CI runs cannot see this.

This is a real design fault with no row yet. The mend is a tail reference with
less spread, or an amplitude loop that sets the tail from the measured swing,
sized so that the tail stays at least twice the Hopf current at the lowest
ivco (the ratio is 4.27 at A and 4.49 at D with the bias block) and the swing
stays near its tt value at B and C. The oscillator benches should then take
iref from the bias block at the crossings.

4. Not run
==========

The loop bench, the model fit and the sf and fs processes were not run at the
crossings, and each crossing was run once, without mismatch samples. The
oscillator rows are from the schematic core, not the extracted one that CI
simulates.

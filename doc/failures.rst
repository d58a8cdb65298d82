.. ----------------------------------------------------------------------------
.. failures.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=====================
WRAP design failures
=====================

Each entry is a design failure met while the blocks were built: a value of the architecture that did not work, a bench that showed a fault, or an attempt at a hard figure. It gives the cause, the fix and the run that gave its figures, which come from the schematic unless the run says otherwise. Runs made before the fix of entry 1.1 used ngspice's default mode, so their absolute figures differ slightly from what signoff sees. An entry marked open is not fixed.

1. Simulator and top level
==========================

1.1 Own decks ran without the kit's simulator settings
------------------------------------------------------

:Cause: signoff runs every deck with the kit's ngbehavior=hsa and ng_nomodcheck, but the project's own runs had no .spiceinit, so ngspice binned multi-finger devices by total width. The bias read icp 83 uA in an own run and 68 uA under signoff, and the 1920 um pump devices loaded in one mode only.
:Fix: design/spice.py writes the kit's settings into every run folder that signoff has not prepared (tests/test_kit_spice.py), and the bias was re-centred in that mode (entry 10.1).
:Run: trim_drift at tt and the loop bench's swap deck at tt.

1.2 Parallel runs lost the simulator settings
---------------------------------------------

:Cause: design/spice.py rewrote the run folder's .spiceinit before every run, so of two runs started together one could read an empty file and run in ngspice's own mode. The held pushing then read -144.7 MHz/V where the kit's mode gives -91.2 MHz/V.
:Fix: The file is written only when it differs, through a rename, and a run whose log shows no compatibility mode fails (tests/test_kit_spice.py).
:Run: make pushing at tt, extracted core.

1.3 Divider clocked from the loaded buffer output
-------------------------------------------------

:Cause: div32 was characterised from ckb, which rests high in standby so that every stage holds reset without current. The first top level drove it from ck, which also carries clk_out.
:Fix: div32 runs from ckb, and clk_out alone loads ck.
:Run: loop bench at tt, which locked the same way after the change.

2. Oscillator core
==================

2.1 Kit varactor carries almost no capacitance in transient
-----------------------------------------------------------

:Cause: sky130_fd_pr__cap_var_lvt does not follow its charge expression in a transient. Every tt transient of the first core stopped on "out of range for cosh", and one varactor driven at 3.2 GHz carried 1.05 fF where AC gives 21.5 fF.
:Fix: Each slice is an nfet_01v8_lvt inversion-mode varactor (w=32, l=0.5, nf=8) with source and drain on vtune, whose transient capacitance agrees with its charge model.
:Run: single-varactor deck at tt.

2.2 No fixed tank capacitance in the first sizing
-------------------------------------------------

:Cause: The pair, bank switches, coil shunt and buffer load came to about 0.25 pF a side, while 2 nH needs 1.24 pF across the tank at 3.2 GHz, so the first transient with fixed capacitors ran at 8.2 GHz.
:Fix: A 0.79 pF cap_mim_m3_1 is placed across the tank.
:Run: core transient at tt.

2.3 Off bank switches over-stressed
-----------------------------------

:Cause: The plates of an off bank switch were pulled to vdd, where the 0.73 V single-ended amplitude of band 0 at ff_cold would take them to 2.6 V against a gate at 0 V. At tap t2 they still swung from 0.52 to 1.83 V.
:Fix: The plates are held at t1 (0.81 V at tt) and swing from 0.24 to 1.54 V, so the oxide stays under 1.8 V and the junctions reverse biased.
:Run: core transient at ff_cold, band 0.

2.4 Varactor taps above vvar
----------------------------

:Cause: The first ladder ran from vvar with taps at fractions of it, which needs vvar at 1.37 V, while the bias block's follower gives vdd/2.
:Fix: The ladder runs from vdd to vss with vvar on its vdd/2 node, and the taps sit at 0.756, 0.6 and 0.45 of vdd.
:Run: not recorded beyond the corner (tt).

2.5 Gain and band width
-----------------------

:Cause: The slope of every tuning curve falls above 1.1 V of vtune, so band width and gain at lock trade against each other. Of six varactor and tap choices the widest band was 119 MHz.
:Fix: Varactors of w=32 with taps at 0.81, 1.08 and 1.36 V are kept. The band nearest 3.2 GHz has 128 to 139 MHz/V at 0.85 V and is 108 to 113 MHz wide, so the 120 MHz width target stays unmet. K_vco spans 93 to 186 MHz/V over all bands, because the gain scales with the cube of the frequency.
:Run: vco bench at each corner, schematic.

2.6 Low edge at ff_cold
-----------------------

:Cause: With w=32 varactors and the first taps, f_low at ff_cold was 3.105 GHz against at most 3.12 GHz.
:Fix: The tap change of the previous entry and a larger fixed capacitance moved it to 3.054 GHz. The high edge at ss_hot is 3.358 GHz against at least 3.28 GHz.
:Run: vco bench at ff_cold and ss_hot.

2.7 Tail margin at ss_hot
-------------------------

:Cause: With a 36 um pair, band 15 at ss_hot died from a 20 mV kick at a 1.71 mA tail and grew at 2.50 mA, so the 4.06 mA tail was only about 1.9 times the critical current (a transient bracket, not a bifurcation analysis).
:Fix: The pair is 72 um (nf=16), with the fixed capacitor trimmed from 0.82 to 0.79 pF to keep the band plan. The tail is then 2.3 to 3.1 times the critical current.
:Run: 30 ns transients of band 15 at ss_hot, tail set through iref.

2.8 Supply steps started against the nominal common mode
--------------------------------------------------------

:Cause: The pushing bench kicked the tank from the nominal supply in every run, also with the supply 30 mV off, so the varactors' coupling plates charged to the nominal common mode and settled back through 50 kohm over about 40 ns. Read over 14 to 30 ns the steps gave -137 MHz/V.
:Fix: The kick sits on the run's own supply. The difference of the two steps then settles at -84.2 MHz/V within 0.5 % from 40 ns on, so the steps are read over 40 to 60 ns.
:Run: benches/pushing.py at tt, extracted core.

2.9 Measurement window too short
--------------------------------

:Cause: A 3 ns window after 6 ns of settling held 8 rising crossings in the lowest band, and the bench failed as it should.
:Fix: The window is 4 ns after 5.5 ns of settling, which holds at least 10 cycles at 2.73 GHz.
:Run: vco bench, lowest band.

2.10 High edge with the drawn core's wiring
-------------------------------------------

:Cause: Wiring, most of it on the bank plate nodes, took 137 to 166 MHz off the high edge at ss_hot in the first extraction of the drawn core, and two resizings still missed output_high on the extracted core or left under 25 MHz of margin.
:Fix: Fixed capacitor halves of 13.3 um (0.71 pF across) and bank plates 6.0 um long give 3.3303 GHz at ss_hot on the extracted core, 50 MHz over output_high, and 3.0922 GHz at ff_cold on the schematic, 28 MHz under output_low. The vco bench runs the extracted core, so its figures must be rerun on each revision of the drawing.
:Run: vco bench, own runs, extractions by signoff extract in a copy of the project.

2.11 Coil resistance at the res corner
--------------------------------------

:Cause: coil_pi's winding follows met5's temperature coefficient but not the kit's res corner, which puts it 18 % higher at ss_hot and 21 % lower at ff_cold. tail_over_hopf then falls to 1.638 at ss_hot. A 4 um mirror diode (tail 50 times the reference) restored 2.114, but took kbm_frequency at tt to 1.062 %, and the model's cold start at tt stalled at 468.55 us.
:Fix: Not made. The winding keeps its own temperature model and the 5 um diode, and coil_res_corner stays in signoff/pending. A tail that follows the tank loss, or an amplitude loop, would hold the margin without the large swing at ff_cold.
:Run: signoff sim of vco_design, extracted core, 100 uA into iref.

2.12 Averaged frequency on the extracted core
---------------------------------------------

:Cause: On the extracted core vco_design at tt gave kbm_frequency 1.347 % in five bands, with the averaged frequency high in every band. In oscillation band 0 carries 1044 fF at the fundamental against 1021 fF from the ramp law, because the outputs' common mode moves by 0.21 V at twice the frequency on the coil's centre tap and the single-ended varactor and bank capacitances turn that into fundamental current.
:Fix: vco_design drives the core and coil with a floating differential sinusoid at the averaged amplitude and frequency and averages again with the core's first-harmonic capacitance from that drive. kbm_frequency is 0.247 % at tt, 0.086 % at ss_hot and 0.278 % at ff_cold, and the ramp-only 1.347 % is the failing case the row catches.
:Run: signoff sim of vco_design at each corner, extracted core.

2.13 Planted pump replica fault at ff_cold
------------------------------------------

:Cause: With R_rep planted at half length (rrep_half_length) calibration at ff_cold ended with cal_fail at band 11, and the model bench stopped on "no rising edge" without a bandwidth, which signoff counts as undecided, so the faults check of the CI run of a3a29d5 failed.
:Fix: The model bench decides how a bounded cold start ended (model_measure.cold_outcome): locked, or failed with cal_fail high and the detector off. Any other ending fails the bench. After a failed calibration the loop is open, so the bench prints bandwidth 0 MHz with cal_fail 1. No row, gate or fault changed.
:Run: signoff sim of the model bench at ff_cold on the faulted copy (bandwidth 0 MHz, a miss).

3. Oscillator tank model and averaging
======================================

3.1 Start-up by initial condition across the coil
-------------------------------------------------

:Cause: An .ic of plus and minus 0.15 V on outp and outn holds that voltage across the coil in the operating point, about 75 mA in each winding half, and the run diverged within a few nanoseconds.
:Fix: The transient starts from the symmetric operating point with a 2 mA, 100 ps current pulse between outp and outn, which ends 20 ns before the measured window. The settling check stays under 0.7 % at every corner.
:Run: draft core with cap_var_lvt varactors, before circuits/vco_core.sp existed.

3.2 Time step too small in one transient
----------------------------------------

:Cause: One transient of the draft core stopped at 14.55 ns on "timestep too small" at iref in both runs. It passed with reltol 1e-4, with xmu 0.45 or with a 2.5 ps step.
:Fix: Every deck of the analysis runs at reltol 1e-4 with trap integration.
:Run: draft core at tt.

3.3 Averaged frequency, attempt 1: slow capacitance ramp (miss)
---------------------------------------------------------------

:Cause: C_t(v) was taken from plus and minus 2.6 V ramps with 2 ns legs, and all 21 cases at tt missed the 1 % limit, 1.2 to 2.2 % low. Each varactor gate recharges through 50 kohm against its 600 fF coupling capacitor in about 37 ns, so the slow ramp read part of that capacitance as tank capacitance.
:Fix: The legs are 0.2 ns. The ramp's capacitance at zero then agrees with AC within 1.5 fF, and the worst error at tt fell to 0.20 %.
:Run: vco_design at tt, schematic.

3.4 Averaged frequency, attempt 2: local coil fit (met)
-------------------------------------------------------

:Cause: One fit of omega C - 1/(omega L) over 2.2 to 4.8 GHz leaves a susceptance error worth up to 0.25 % of frequency, because the pi model's winding resistance does not follow that law.
:Fix: The coil is fitted over plus and minus 12 % of each band's frequency, which reproduces it exactly. The errors at tt are 0.05 to 0.28 %.
:Run: vco_design at tt, schematic.

3.5 Averaged amplitude is low by 4 to 10 %
------------------------------------------

:Cause: The pair's DC current law saturates at half the tail, while in oscillation the common source node's capacitance adds current, so the averaged amplitude reads 4 to 10 % low (9.8 % worst at ff_cold, against 15 %).
:Fix: The DC law is kept as a conservative estimate of the swing.
:Run: vco_design at every corner, schematic.

3.6 Tail margin at ss_hot, tank analysis
----------------------------------------

:Cause: An early tank analysis at ss_hot gave a 4.07 mA tail against a worst Hopf current of 2.01 mA (band 15), 2.03 against the 2 required.
:Fix: No circuit change. The pair's measured law later gave 3.183 (3.98 mA against 1.25 mA) at nearly the same tank loss, with the coil's loss still fixed over temperature (next entry).
:Run: signoff sim of vco_design at ss_hot, schematic, 100 uA into iref.

3.7 Coil loss at 125 C
----------------------

:Cause: coil_pi's winding resistance was 4.02 ohm at every temperature, while a top-metal winding gains about a third by 125 C.
:Fix: The winding follows the kit's met5 coefficients (5.39 ohm at 125 C, 3.05 ohm at -40 C), and R_t of band 15 at ss_hot fell from 264 to 206 ohm. The tail was not re-sized, because tail_over_hopf still holds 2.16 with 100 uA into iref.
:Run: make vco-design at ss_hot, schematic.

3.8 Hopf current at mid-tune only
---------------------------------

:Cause: vco_design took each band's Hopf current at 0.47 of vdd alone. The lowest tuning point gives the lowest frequency and R_t, and band 15 at 0.35 V needs 1.839 mA against 1.772 mA at mid-tune.
:Fix: Every band is analysed at five tuning points from 0.35 to 1.35 V, and the worst of the 80 Hopf currents sets tail_over_hopf. A transient whose amplitude moves by more than 1 % runs again to 120 ns and fails the bench if it still moves.
:Run: make vco-design at ss_hot, schematic.

4. Drawn core layout
====================

4.1 Gate pads under the metal 1 minimum
---------------------------------------

:Cause: The kit generator's 0.29 by 0.23 um gate pad is under the 0.083 um2 metal 1 minimum (53 errors in the KLayout deck, 159 in Magic).
:Fix: The script straps the top and bottom pads of every finger, except on the 0.5 um varactor gates, whose pads are large enough alone.
:Run: DRC of the drawn core.

4.2 Via 1 on narrow drain and source strips
-------------------------------------------

:Cause: Via 1 on the 0.23 um drain and source strips broke Magic's enclosure rules (816 errors).
:Fix: Metal 1 is widened to the via and 0.06 um past it along each strip.
:Run: DRC of the drawn core in Magic.

4.3 Output wiring of the first drawing
--------------------------------------

:Cause: With the generator's full top-plate contact on every MIM and the output bus on metal 5 over the plates, outp extracted 229 fF and band 0 fell 6.5 % at tt.
:Fix: Each top plate is contacted along a 2 um outer strip, and the output bus is a metal 4 column built from those contacts, about 90 fF.
:Run: extraction of the drawn core and the core bench at tt.

4.4 MIM width limit
-------------------

:Cause: The generator refuses a MIM wider than 30 um, and its stacking option left a floating metal 4 spine.
:Fix: The wide bank capacitors are units no wider than 17.3 um with their bottom plates joined on metal 3, which LVS merges.
:Run: LVS of the drawn core.

4.5 Half-length drain and source strips
---------------------------------------

:Cause: Drain and source metal on half of each switch finger gained 20 MHz at the high edge, but left the other half on local interconnect, about 3 ohm more a side on XSb3, which a capacitance-only extraction cannot see.
:Fix: Reverted. The straps run along the finger ends instead, which gains 6 MHz with no added resistance.
:Run: extracted core bench at ss_hot, and LVS, which caught swapped anchor signs and open drains in the first try.

4.6 Spacing and shorts while drawing
------------------------------------

:Cause: Two metal spacing errors (a crossing line next to a via 4 pad, a plate line inside a three-unit plate) and a short of f3 to the bank inverters from XRg3 routed on metal 4.
:Fix: The lines were moved apart and the XRg3 change reverted.
:Run: DRC and LVS of the drawn core.

4.7 Core bench bottom level not settled
---------------------------------------

:Cause: The core bench held 0.35 V for 9.5 ns after a 1 V step, and the control's mean was still 10 mV high, because the filter resistance and the varactor channels give a time constant near 3 ns.
:Fix: The top level comes first, from the operating point, and the bottom level is held for 28 ns.
:Run: core bench at tt.

4.8 Runs on a layout being redrawn
----------------------------------

:Cause: An ss_hot run found no oscillation while the layout was redrawn in the same tree, and two make layout runs removed each other's run folders.
:Fix: Figures of the drawn core come from runs on a fixed revision of the script, each in its own folder.
:Run: core bench at ss_hot.

5. Divider and buffer
=====================

Figures are from the schematic with estimated wire loads, with a 0.4 V differential peak sine through 200 ohm each side, 50 fF of clk_out load on ck and div32 on ckb. f_max is the highest input frequency at which both tspc_div2 stages divide by two over a 32-cycle window (benches/div_first_stage.py).

5.1 Latch held the buffer against the input
-------------------------------------------

:Cause: The first buffer had a latch at a quarter of the input inverters (p 1 um, n 0.5 um). With 0.2 V at each input the input inverters could not flip it, so ck toggled on some input cycles only.
:Fix: The latch devices were cut to 0.42 um and later lengthened to 0.6 um.
:Run: div_first_stage at tt, f_max 3.225 GHz before the fix.

5.2 ck driver too weak for clk_out at ss_hot
--------------------------------------------

:Cause: Three inverters with an 8/4 um driver could not pull 55 fF on ck rail to rail in 139 ps (0.47 to 1.62 V at 3.6 GHz), and with a fourth stage the input stage dropped edges above 3.6 GHz.
:Fix: The buffer's first stage is 8/4 um, the coupling capacitors 128 fF and the latch 0.6 um long, and tspc_div2's pull-ups, evaluate devices and q inverter were enlarged. f_max became 4.675 GHz at ss_hot, 6.225 GHz at tt and 7.4 GHz at ff_cold.
:Run: div_first_stage at each corner.

5.3 Buffer stuck at ss and -40 C
--------------------------------

:Cause: At ss, -40 C and 1.71 V each inverter's gain at 3.2 GHz fell to about 1.3, the rectified swing moved the third stage's mean 0.3 V below its trip point, and ck stuck between 1.69 and 1.73 V, so div32 never counted.
:Fix: Every buffer inverter and the latch use lvt NMOS, and a switched 19 kohm feedback resistor around the second and third stages holds each mean at its trip point. f_max is 6.9 GHz at tt, 5.0 GHz at ss_hot, 8.175 GHz at ff_cold and 4.05 GHz at ss and -40 C, and the first stage is now the limit.
:Run: div32_reset at ss, -40 C, 1.71 V, then div_first_stage at each corner.

5.4 Reset release next to a clock edge
--------------------------------------

:Cause: The reset bench released rst 3 ps after a ck edge. The reset devices turn off before rst reaches mid supply, so the chain took that edge as its first and first_edge_cycles read 31, for releases up to 27 ps after an edge at tt.
:Fix: The bench releases rst 164 ps after a ck edge at tt (260 ps at ss_hot). The design is unchanged, because an asynchronous release always leaves a window of one edge.
:Run: div32_reset at tt and ss_hot, release swept over one ck period.

6. Detector, loop filter and bias
=================================

6.1 Bias stuck at 3.5 uA at ss and -40 C
----------------------------------------

:Cause: The first start-up injector, an NMOS from the PMOS diode node p2 to the NMOS diode node n1, clamped p2 to n1 at about 0.64 V, below the sense device's threshold. The core held a second operating point with ivco at 3.5 uA instead of 55 uA.
:Fix: The injector pulls p2 to vss, so the PMOS mirror turns fully on and n1 rises past the sense threshold. ivco_min_ua is 54.5, with no hysteresis between upward and downward supply sweeps.
:Run: bias_dc at ss_hot, supply sweep at -40 C.

6.2 Kit model bin with a negative Pclm
--------------------------------------

:Cause: PMOS and NMOS of 0.42 by 20 um (the start-up pull-up and the vvar sink) fall in a bin of the ss models whose Pclm is negative, and ngspice stops with a fatal parameter error. Only ss_hot showed it.
:Fix: Both devices are 0.6 um wide, outside that bin.
:Run: bias_dc at ss_hot.

6.3 Reset delay of 150 ps
-------------------------

:Cause: The budget asks for a reset delay of about 150 ps, but the flip-flop reset and the AND alone exceed it (288 ps with one inverter in the path).
:Fix: No delay element is used. The pulses in lock are 337 ps at tt, 439 ps at ss_hot and 253 ps at ff_cold, and the pump noise and spur estimates must use them.
:Run: pfd_gain at each corner.

6.4 Gain near zero phase
------------------------

:Cause: The reset AND loads each latch output with a Miller capacitance that depends on the other side's state, so the later flip-flop is up to 10 ps slower and the transfer steepens near zero (1.190 against 1.028 with a NAND2 on the latch outputs).
:Fix: A NOR2 (1.5/4 um) on dedicated 0.5/1 um taps gives 1.069 against 1.005 at tt and a 337 ps pulse. The remaining steepening is under 1.6 ps at 50 ps of phase error, so the model fits the gain near zero rather than take it as 1.
:Run: pfd_gain at each corner.

6.5 Detector load of 10 fF a line
---------------------------------

:Cause: The detector was sized for 10 fF of pump input a line, while the pump's switch gates are about 0.25 pF a line.
:Fix: The drivers are 8/16 um behind an isolating inverter, and the bench loads every line with the pump's switch sizes. The up to upb skew is 0.7 ps at tt, 7 ps at ss_hot and up to 21 ps at ss and -40 C, because the pass gate and the inverter do not track.
:Run: pfd_gain at each corner.

6.6 Varactor bias loaded by the oscillator's ladder
---------------------------------------------------

:Cause: vvar was a 450 over 450 kohm divider of vdd, and the oscillator's ladder of about 330 kohm to vss would have pulled it from 0.9 V to about 0.54 V.
:Fix: The divider is 1 over 1 Mohm, buffered by an lvt NMOS amplifier and an NMOS follower that sources the ladder current. vvar reads 0.888 V at tt, and a 1 uA load step moves it by 10 mV and recovers within 1 us without ringing.
:Run: bias_dc at tt.

6.7 Varactor taps after the split
---------------------------------

:Cause: Once the ladder left vco_core, each 1.5 Mohm tap filter also sees the ladder's own resistance. The taps' time constant rose from 27.6 to 31.6 us and vvar_settle from 168 to 188 us at tt (218 to 243 us at ss_hot).
:Fix: None needed, because the settling stays under the 327 us wait. The tap nets in wrap_top are named var_f1 to var_t1, because wrap_top already has a port t1 that a tap net of that name would short.
:Run: vvar_settle at tt and ss_hot.

6.8 Bias currents over temperature
----------------------------------

:Cause: The beta multiplier holds gm constant, so its current rises as mobility falls, and ivco spans 54.5 to 198 uA over the process, supply and temperature ranges, though only 94.4 to 112 uA at the named corners.
:Fix: The outputs are not trimmed, and the oscillator tail scales with them. The pump's unit current has its own reference (entry 9.1).
:Run: bias_dc at each corner with its supply and temperature sweeps.

6.9 Filter resistors over temperature
-------------------------------------

:Cause: The loop budget takes R at plus and minus 14 %, but R1 reads +19.5 % at ss_hot and -16.6 % at ff_cold, moving the zero to 276 and 497 kHz.
:Fix: The phase margin from the measured time constants, with the crossover trimmed to 2 MHz, stays at 66 to 67 degrees (calculated, no loop simulation). The model takes R1 from this bench.
:Run: benches/filter_ac.sp at each corner.

6.10 Bias outputs slow after wake
---------------------------------

:Cause: The outputs are switched at their drains in standby, and when en rises the drains kick the core's PMOS gate through their gate-drain capacitance. ivco overshot by 35 % and took up to 0.79 us to come within 5 %.
:Fix: A 40 fF plate from the core node to an inverted copy of en cancels most of the kick, and the core node's 1.9 pF filter plate is removed. Wake to within 5 % takes at most 242 ns over the corners and temperatures, so the bias must be enabled at least 0.25 us before the oscillator tail.
:Run: bias_dc wake step at each corner.

6.11 Reset skew for the pump offset
-----------------------------------

:Cause: With the source-coupled up switch pair the pump still needed an up pulse 7 to 21 ps longer than dn for zero net charge.
:Fix: A 3 um dn reset pull-up (XQBDpa) and a 1/0.4 um gate load on qb_u (XQBUc) moved the zero-charge phase by about 11 ps at tt. A 1/0.6 um load centred tt but gave -14.2 ps at ss_hot and -16.6 ps at ff_cold. Both trims were removed again with the input buffers (entry 8.2).
:Run: pump_offset at every corner, 0.6 to 1.1 V.

7. Charge pump
==============

Figures are from benches/cp_codes.py on the schematic, with a stand-in filter of kit devices before circuits/loop_filter.sp existed.

7.1 PMOS unit too weak for the up current
-----------------------------------------

:Cause: The first PMOS unit (60/1) needed 1.19 V of source-gate voltage at 83 uA and left too little drain headroom, so the up current at code 8 was 1.07 mA against 1.33 mA for dn at tt.
:Fix: The PMOS unit is 240/2, near 0.25 V of Vsd,sat. Up and dn agree within 1.2 % at mid range at every corner.
:Run: cp_codes at each corner.

7.2 Series enable switch in the bias copy
-----------------------------------------

:Cause: The NMOS copy feeding the PMOS diode had a series enable switch, whose 12 mV drop cut the copy from 83 to 61 uA at tt, because the 20/1 unit sat near weak inversion.
:Fix: Every copy and segment is gate switched (a transmission gate to the bias line, and a pull-down or pull-up when off), and the NMOS unit is 40/2.
:Run: cp_codes at tt.

7.3 Forced output loaded by the pump sources
--------------------------------------------

:Cause: With the sources on under force their output conductance held the amplifier's gain near 10, so the offset was 0.107 V against I_unit x R_rep = 0.224 V.
:Fix: The sources are off while forced, each offset current has a return copy on the amplifier output, and each input pair has two units of tail. The offset is 0.215 V at tt.
:Run: cp_codes at tt.

7.4 Output range at ss_hot (three attempts)
-------------------------------------------

:Cause: The range at code 8 (up and dn within 5 % of their value at 0.8 V and of each other) must span 0.35 to 1.35 V at ss_hot. Sources at L = 1 gave 0.417 to 1.278 V and at L = 2 gave 0.322 to 1.346 V.
:Fix: The dn switches are lone lvt NMOS, which saturate near the top and cascode the sink. The range is 0.298 to 1.423 V at ss_hot.
:Run: cp_codes at ss_hot.

7.5 Trim step on the 12.5 % limit
---------------------------------

:Cause: With exact unit segments the 8 to 9 unit step is nominally 12.5 %, and it measured 12.502 % at ff_cold.
:Fix: The binary segments are 0.98 of a unit, so the step is 12.25 % nominal. Code 8 is unchanged, and the span is 3.71 : 1 at tt.
:Run: cp_codes at ff_cold and tt.

7.6 Charge imbalance of lock pulses (open)
------------------------------------------

:Cause: Equal 150 ps up and dn pulses every 10 ns left a net charge a cycle (lock_offset_v80_ps), -29 fC (-22 ps) at tt with an lvt up NMOS and half-size compensation devices. The dummy node and the switch types did not move it, the phases' gate loads did. Alone, the up side delivered 141.6 fC a pulse against 199.6 fC for dn, because the up NMOS turns off as soon as up falls below out plus its threshold.
:Fix: The up switch was replaced later (entry 8.1). The equal-pulse figures use stand-in drivers that load the two sides unequally and no longer predict the offset in lock, which pump_offset measures.
:Run: cp_codes pulse deck at tt and ss_hot.

7.7 Source device past the model bins
-------------------------------------

:Cause: The 8-unit PMOS segments (xspa0, xspb0) were single 1920 um devices in 32 fingers. The kit's pfet_01v8 bins end at 1000 um of total width whatever the finger count, so every deck without the kit's settings stopped. cp_codes wrote those settings itself and never saw it.
:Fix: Each segment is two instances of 960 um in 16 fingers, the same device.
:Run: loop bench swap decks at tt with circuits/cp.sp.

7.8 Up and dn apart at ss and -40 C (open)
------------------------------------------

:Cause: The PMOS diode takes its current from an NMOS copy (xmpc) whose drain sits at pbias, 0.45 V at ss, 1.71 V, -40 C against 0.77 V on its reference diode, so up is 3.4 % under dn at 0.8 V and 5.2 % at 1.35 V. A cascode cannot hold that drain at 0.77 V, because pbias is the lower of the two. Held there by an ideal source, the mismatch at 0.8 V fell only to -0.8 %, because the diode also works at twice the sources' source to drain voltage. A cascode with a source follower from the diode's drain to pbias gave +0.04 % at ss, -40 C but +1.6 % at ff, 125 C, where the follower's drop does not track.
:Fix: Not kept. A replica loop was built. A four-unit source and sink met at rep through on-state switch copies, and NMOS and PMOS pairs with mirror loads, rep against out, trimmed the PMOS diode. It held up within 0.14 % of dn at 0.8 V at ss, -40 C, met the range at both crossings (0.261 to 1.495 V and 0.319 to 1.468 V) and every cp_codes row at tt and ss_hot, and kept the wake at 482 ns at tt (491 ns before). pump_offset gave 0.1 to -12.4 ps at ss, -40 C, but -2.0 to -21.2 ps at tt and -9.6 to -37.2 ps at ff, 125 C, partly because the pairs, fed straight from out, moved pbias within each pulse. With a 100 ns RC on their input and up set 0.9 % under dn it gave 15.2 to -13.7 ps at tt, 11.6 to -14.1 ps at ss_hot, 1.1 to -28.9 ps at ff_cold, 21.0 to 2.8 ps at ss, -40 C and 4.8 to -22.9 ps at ff, 125 C, over 0.6 to 1.1 V. Once up tracks dn the offset falls with the control voltage, and the old mismatch, which fell the other way, hid that slope under the detector's reset skew. The loop can return once the detector's reset timing is set for matched currents.
:Run: cp_codes and pump_offset at ss_cold and ff_hot_low crossings, signoff cp_codes, cp_wake and pump_offset at tt, ss_hot and ff_cold, in build/helper (diag_ideal, diag_follower, r7 to r10) on the branch commits 757cd79 to 0fff6a5.

8. Detector and pump offset in lock
===================================

Figures are from benches/pump_offset.py on the schematics of pfd, cp and loop_filter. The offset is the phase error at the detector pins that gives zero net charge (positive when fb must be late), and the gain is the average current per radian, ideally 1.33 mA / 2 pi = 212 uA/rad. Until entry 8.2 the bench drove both inputs from kit-inverter buffers into 20 fF and the pump from an ideal unit current.

8.1 Zero-charge offset of 55 ps to 111 ps
-----------------------------------------

:Cause: The up switch was an lvt NMOS with its source on out beside a PMOS with its source about 30 mV above out, so the NMOS turned off early and the PMOS conducted late, while the dn pair is source coupled. Zero charge needed fb late by 55 to 111 ps, with 120 to 141 uA/rad against the ideal 212.
:Fix: The up side is a source-coupled lvt PMOS pair (80/0.35 um) like the dn pair, and each compensation device has a copy on dum, so both phases of a pair carry one gate load. With the reset skew of entry 6.11 the worst offset became 9.2 ps at tt, -7.4 ps at ss_hot and -10.5 ps at ff_cold, at 167 to 176 uA/rad, because the switch transitions still take part of the added pulse time.
:Run: pump_offset at every corner with the first bench drive.

8.2 Slow reference edge in the offset bench
-------------------------------------------

:Cause: The loop bench at tt gave a zero-charge phase of -50.7 ps where pump_offset gave -3.9 ps, because the offset bench drove ref with a 158 ps edge against the loop's 36 ps and the detector's input buffers delay an edge with its edge time. With the loop's drive pump_offset gave -35.5 ps worst at tt.
:Fix: The offset bench drives ref as the loop does, with fb from div32 and icp from the bias. The detector's input buffers are 5/2 um into 2.5/1 um (0.13 ps of delay a ps of edge at tt), and the trims of entry 6.11 are removed. pump_offset at tt gave -8.3 to -0.5 ps.
:Run: pump_offset and the loop bench at tt.

8.3 Offset at ss_hot after the buffer change
--------------------------------------------

:Cause: With those buffers pump_offset gave -19.1 ps worst at ss_hot, a miss of the 15 ps row, because the buffers' delay grows faster with the input edge time at ss_hot (0.19 ps a ps against 0.13 at tt).
:Fix: A 1/0.4 um gate load on qb_d ends dn later. The worst offsets are 7.2 ps at tt, -14.3 ps at ss_hot and 6.7 ps at ff_cold, so ss_hot holds by 0.7 ps. The loop bench at tt then read settle 24.3 ps against 25 ps, because the settling run's fitted near-sine fb edge meets the buffers.
:Run: pump_offset at every corner and the loop bench at tt.

8.4 Stretch bandwidth at tt after the buffer change
---------------------------------------------------

:Cause: The model bench at tt gave 2.363 MHz, a miss of the stretch row (1.8 to 2.2 MHz). The fitted gain, a least-squares slope over -40 to 40 ps, rose from 177 to 212 uA/rad, because the charge law is steeper with fb 20 to 40 ps early than near zero, while trim_target still carried the earlier gain.
:Fix: fb_buf removed the steep law (entry 8.9), and the fit takes the gain through the three sweep points nearest zero charge, the phase errors the loop sees in lock. trim_target is unchanged. The model bench gave 2.080, 1.680 and 2.162 MHz at tt, ss_hot and ff_cold with 63.9, 63.4 and 64.5 deg, so the stretch row still misses at ss_hot.
:Run: signoff sim of the model bench at every corner, outside CI, on the circuits with fb_buf and before cp's helper cells.

8.5 Divider clock placed against the reference source
-----------------------------------------------------

:Cause: The first run with fb from div32 placed the divider clock against the reference source rather than the ref pin, so every pin phase sat 132 ps early and the zero crossing (23.9 ps) was read far outside the sweep.
:Fix: The delay is taken as fb at its pin less ref at its pin in a warm-up run, and the bench fails unless the three warm-up delays agree within 5 ps.
:Run: pump_offset at tt.

8.6 Pump switches in single fingers
-----------------------------------

:Cause: The steering switches were single 80 um fingers and the charge-return devices single 40 um fingers. The kit's models have no gate resistance, so the simulation switched faster than an 80 um finger of about 26 kohm against 140 fF can.
:Fix: Every steering and charge-return device is drawn in 10 um fingers with the drains on the inner strips, so that out and dum carry the same junction area.
:Run: cp_codes and cp_wake at tt, which stayed within their rows.

8.7 Static phase error with the divider's fb edge
-------------------------------------------------

:Cause: pump_mismatch takes fb from the divider's last stage with the kit's mismatch on. fb's edge was far slower than ref's, and the detector's first gates see each edge at their own thresholds, so with mismatch off the bench gave -22.4 ps at tt. Over 30 seeds the mean was -19.1, -38.3 and -18.6 ps and sigma 6.0, 7.2 and 4.4 ps at tt, ss_hot and ff_cold, a miss at every corner. The pump's currents are not the cause of the spread.
:Fix: Identical input buffers in pfd and fb_buf (entry 8.9). Over 30 seeds the row then reads -10.9 to 21.5 ps at tt (sigma 5.41 ps), -27.2 to 13.4 ps at ss_hot (sigma 6.77 ps) and -18.2 to 8.6 ps at ff_cold (sigma 4.47 ps), met at tt and ff_cold and missed at ss_hot by 2.2 ps. The mean moves by 12 ps between tt and ss_hot, and three sigma is over the 15 ps budget at tt and ss_hot, so centring alone cannot hold both. The detector's latches and reset gates, 0.5 to 2 um wide at minimum length, are the first candidates to grow (static_phase_error_corners in signoff/pending).
:Run: pump_mismatch at each corner, 30 seeds, outside CI on the circuits with fb_buf and before cp's helper cells; signoff judges tt only.

8.8 Settling run fb edge
------------------------

:Cause: The loop bench's settling run drove fb from the fitted divider through the bench's fast inverter pair, while the transistor divider's fb had a 210 ps edge. With the buffered detector the run settled 19 ps late at tt, so settle read 24.3 ps against 25 ps.
:Fix: The settling run takes fb through fb_buf, the divider's own fb driver. Settle then read 3.99, 2.9 and 6.66 ps at tt, ss_hot and ff_cold, with the settled phase within 5 ps of pump_offset's at the same control voltage.
:Run: the loop bench at every corner, outside CI, on the circuits with fb_buf and before cp's helper cells.

8.9 Charge law bent by fb's slow edge
-------------------------------------

:Cause: With identical input buffers in pfd, fb from the last divider stage (a 210 ps edge from its 1.5/0.75 um output) and ref from the reference path (40 ps), the charge law was not straight: 2.3 fC/ps with fb 20 to 40 ps early against 1.0 fC/ps near zero at tt, and the same bend around the zero crossing at ss_hot. The fitted gain reached 1.40 of Icp / 2 pi at ss_hot against 0.78 at tt, and the model's bandwidth read 2.679 and 2.430 MHz at ss_hot and ff_cold, a miss of the 2.4 MHz row. The qb_d load of entry 8.3 had been set against that slow edge.
:Fix: fb_buf, a pair of inverters with the reference path's sizes (2/1 into 6/3 um), now drives fb from the divider, so both detector inputs arrive with the same edge, and the law is straight within about 10 % over -40 to 40 ps. With equal edges dn outweighed up at zero phase (14.2 ps at 0.85 V and tt without a load), so the trim load moved from qb_d to qb_u. pump_offset then gave 10.8, -9.8 and -8.7 ps worst at tt, ss_hot and ff_cold.
:Run: pump_offset and the model bench at every corner, outside CI.

8.10 Detector latches and drivers at minimum size
-------------------------------------------------

:Cause: On the circuits of c431ec8 pump_mismatch at ss_hot read -32.7 to 17.5 ps over 30 seeds (mean -7.6 ps, sigma 8.36 ps), a miss by 7.7 ps. These samples differ from those of entry 8.7, because the seeds follow the device names and cp had gained helper cells in between. Runs with the kit's mismatch on in one group of devices at a time put most of the spread in the detector. The table below gives sigma over the first 8 seeds at ss_hot for each group.
:Fix: The output latches are three times wider (4.5 um set NAND, 3 um reset NAND). The set gates, isolating inverters, first driver inverters and pass gates are twice as wide, the second stage of the input buffers and the reset gates grow to drive them, and the last driver stages, which meet the pump's gates, are unchanged. The qb_u trim load is 5/0.4 um, which puts the offset without mismatch at 5.4 ps at tt and 0.3 ps at ss_hot. Over the same 30 seeds ss_hot reads -19.4 to 15.9 ps (mean -1.8 ps, sigma 5.88 ps) and tt reads -11.5 to 20.8 ps (mean 4.6 ps, sigma 5.39 ps), so tt holds by 4.2 ps and ss_hot by 5.6 ps. ff_cold reads -16.9 to 13.8 ps (sigma 5.12 ps). pump_offset gives 13.9 ps worst at tt (at 1.1 V) and 12.2 ps at ss_hot, and the reference spur at tt is -79.0 dBc. In pfd_gain at tt the detector's delays fall by about 43 ps on both sides, the reset pulse from 329 to 315 ps, and its supply current rises from 195 to 252 uA. The pump gain without mismatch falls from 183.7 to 167.5 uA/rad at tt and from 161.8 to 155.3 uA/rad at ss_hot, and the model bench gives 2.130 MHz with 63.8 deg at tt and 1.664 MHz with 63.5 deg at ss_hot, against 2.080 and 1.680 MHz before. At ff_cold it gives 2.388 MHz with 64.4 deg against 2.162 MHz before, because the fitted gain near zero charge there rose to 0.963 of Icp / 2 pi and calibration chose trim 11, so the bandwidth row holds by only 0.012 MHz and the bandwidth stretch now misses at ff_cold as well as at ss_hot. The loop bench at ss_hot locks and settles to 0.61 ps (2.9 ps before) with 3.36 % of model agreement.
:Run: pump_mismatch with mismatch on by group at ss_hot, devices outside the group at mult=1e12 (in the kit's models mult only divides the mismatch term, so the draws stay the same). signoff sim of pump_mismatch at ss_hot, tt and ff_cold (30 seeds), of pump_offset at tt and ss_hot, of pump at tt and of the model bench at every corner and of the loop bench at ss_hot, and pfd_gain at tt, outside CI on the circuits of f3df501.

The split by group was run with these sigmas (ss_hot, seeds 1 to 8, offset without mismatch -4.1 ps).

========================================  ==========
Devices with mismatch on                  Sigma (ps)
========================================  ==========
pfd output latches (XQ)                   6.59
pfd first driver inverters (XIU1, XID1)   3.40
pfd isolating inverters (XB)              3.07
pfd pass gates (XT)                       1.94
pfd set gates (XS)                        1.76
pfd last driver stages                    1.16
pfd input buffers                         0.76
pfd reset taps and gates                  0.44
pfd arming latches                        0.10
cp                                        4.57
bias                                      0.71
fb_buf and the divider stage              0.14
========================================  ==========

8.11 Reference edge from the routed logic
-----------------------------------------

:Cause: The flow's port buffering put a delay cell (sky130_fd_sc_hd__clkdlybuf4s15_1) on ref_pfd behind a leaf of the gated tree. Its edge at the detector was 158, 187 and 146 ps (20 to 80 %) at tt, ss_hot and ff_cold, against 47, 57 and 39 ps on fb, and the detector's input stages delay a slower edge more, so the loop settles with fb that much behind ref. With ref through the routed path, pump_mismatch read 34.3, 41.4 and 19.6 ps without mismatch, a miss of static_phase_error at every corner. No row saw it, because every detector bench drove ref from its own two-inverter driver, which has fb_buf's sizes.
:Fix: pump_mismatch drives ref from ref_clk (200 ps edges, 50 ohm) through the routed netlist's own cells between ref_clk and ref_pfd, with the other inputs on those nets as their Liberty pin capacitance, and static_phase_error_corners samples ss_hot and ff_cold. wrap_ctrl instantiates a clkbuf_16 (ref_buffer) on ref_pfd. The flow keeps it from floorplan on, so that port buffering leaves ref_pfd alone, releases it for clock tree synthesis, which moves its input onto a leaf and refuses a kept cell, and keeps it again after. ref's edge at the detector is then 23, 32 and 19 ps, and pump_mismatch reads 2.5, -3.7 and -1.1 ps without mismatch. Over 30 seeds at ss_hot it reads -16.8 to 10.2 ps with a sigma of 6.24 ps, so the three-sigma bound of -22.1 ps holds by 2.9 ps. The routed netlist has 5009 cells in place of 5081, standby reads 23.866 uA at tt and the routed logic in lock 2.863 mW at tt. The new placement left 9 nets over the antenna rule after detailed routing, so the flow inserts diodes and routes again, and takes 1390 s of CPU where it took 741 s.
:Run: pump_mismatch without mismatch at each corner on the routed netlists before and after, and signoff sim of pump_mismatch at ss_hot (30 seeds), of the flow and of standby at tt, and the loop bench's locked logic part at tt, outside CI on the circuits of 015b330. Lumping the side loads as pin capacitance moved the tt figure from 34.42 to 34.28 ps against every side cell on transistors.

9. Pump reference drift
=======================

9.1 I_unit x R1 rising 52% over temperature
-------------------------------------------

:Cause: The pump's unit current came from the beta multiplier, which rises as mobility falls, while R1 also rises with temperature. Trim is set once, so a loop trimmed cold and run hot drifts out of its bandwidth window, which no corner row shows. I_unit x R1 rose 51 to 54 % from -40 to 125 C, enough to take 2 MHz trimmed cold to about 4.5 MHz hot.
:Fix: icp has its own current-mode bandgap (vbe / R2 plus vt ln(8) / RP, every resistor a 2 um res_high_po like R1), so icp follows 1 / R1. The drift is within 3.6 % at every corner and crossing (entry 10.1).
:Run: trim_drift at each corner and at ss and ff with 1.71 V.

9.2 Standby budget
------------------

:Cause: The old bias drew 14.55 uA in standby at tt against 15 uA, most of it in the beta core (8.6 uA) and the vvar follower (3.06 uA), which left no room for the bandgap.
:Fix: The start-up pull-up and the vvar sink are series stacks of 20 um devices and the vvar divider is 2 over 2 Mohm, which save about 1.3 uA, as much as the bandgap adds. standby_ua is 14.48 at tt and vvar still reads 0.889 V.
:Run: bias_dc at tt.

9.3 Bandgap amplifier out of range or unstable
----------------------------------------------

:Cause: Four amplifiers failed: one could not drive pg high enough at 125 C, one broke the standby budget, one ran a slow relaxation cycle at -40 C, and one slewed the 5 pF output gate so slowly that icp overshot to 220 uA after wake.
:Fix: An lvt NMOS pair with its tail from the beta core has 3 pF on pg as the dominant pole. A 0.2 uA copy stays on into n_mid, and a switched stage drives the p_mid diode that carries the icp output gate, so no switch at wake touches pg. icp settles within 5 % in at most 455 ns, so the bias must be enabled at least 0.5 us before the pump.
:Run: trim_drift and bias_dc at every corner.

9.4 Mirror ratios that drift with temperature
---------------------------------------------

:Cause: With icp mirrored straight from pg, the 1 um branch device against 5 um output fingers gave a ratio that rose about 20 % over temperature, and through the intermediate stage an L = 2 NMOS mirror moved from 35.3 to 30.4, because its drain follows p_mid while its diode does not.
:Fix: The intermediate NMOS stage is at L = 4 (3 %), every mirror pairs equal finger widths, and R2 = 18000 um over RP = 1600 um gives the flattest icp x R1.
:Run: trim_drift at tt.

9.5 Trap ringing in the wake check
----------------------------------

:Cause: After wake the sensed icp alternated between 81.8 and 73.9 uA from one 5 ns point to the next while every node matched its value before standby, and the settle check read a failed wake. It is trap integration's point-to-point error in a branch current, not an oscillation.
:Fix: bias_dc judges start-up and wake on a 20 ns running mean on a 5 ns grid, and holds icp to its own DC value as well as ivco.
:Run: bias_dc at tt, 125 C.

10. Bias off centre in HSPICE-compatible mode
=============================================

10.1 Multi-finger devices binned by finger width
------------------------------------------------

:Cause: In signoff's mode a device with nf > 1 is binned by its finger width, so at tt the bias gave ivco 147.6 uA (target 100), icp 68.2 uA (83), ibuf 73.1 uA (50) and 18.2 uA in standby. XMN2 (nf=4) raised the core current by 48 %, and XMI3 (nf=30) cut icp by 18 %.
:Fix: XMN2 is four single-finger copies of XMN1 and XRS is 122.2 um long, which returns the core to 4 uA. The icp output has 40 fingers of 5 um, and bias_dc loads icp with the pump's own 40/2 diode.
:Run: bias_dc and trim_drift in the kit's mode at every corner and at ss, -40 C and ff, 125 C, 1.71 V.

The re-centred bias gives the figures in the following table. The standby limit applies at tt only, and at ff and 125 C one drain switch leaks 3.1 uA into its output.

===================  ======  ======  =======  ==========  =============
Figure               tt      ss_hot  ff_cold  ss, -40 C   ff, 125 C
===================  ======  ======  =======  ==========  =============
ivco_ua              100.1   107.1   97.8     64.1        171.2
icp_ua               82.4    74.4    89.2     78.9        86.4
ibuf_ua              49.5    53.0    48.3     31.6        84.6
vvar_v               0.889   0.845   0.932    0.840       0.846
standby_ua           13.78   13.54   14.76    9.86        25.05
iunit_r1_drift_pct   -2.46   -1.60   -3.32    -1.60       -3.53
===================  ======  ======  =======  ==========  =============

11. Loop, top level and lock bench
==================================

The transistor deck was built from the behavioural loop by swapping one block at a time (loop bench at tt, fb started 50 ps late). Swap runs made before entry 1.1's fix, or with point-sampled charge, are indicative only.

11.1 OpenVAF analysis() does not separate the operating point
-------------------------------------------------------------

:Cause: In ngspice 45 with OSDI, analysis("static") and analysis("ic") were false during the operating point and analysis("tran") was true in both, so the first phase integrator started its node at 500 V in a test deck.
:Fix: The model holds the node with a unit conductance while $abstime is zero and integrates once it is positive. The test deck then read the exact integral of the frequency offset (5 V after 100 ns of 0.1 GHz).
:Run: phase integrator test deck.

11.2 Phase node held against the carrier
----------------------------------------

:Cause: A phase node that counts every cycle reaches 16,000 V in a 5 us run, where the solver's relative tolerance is worth several cycles.
:Fix: The node holds the excess phase against f0 in cycles, and the carrier phase f0 x t is added in closed form. In lock the node stays within a fraction of a cycle.
:Run: behavioural loop at tt.

11.3 fb edge coincident with a counted oscillator edge
------------------------------------------------------

:Cause: The model's fb rose exactly where an output rising edge was counted, so the cycle count between fb edges depended on interpolation error.
:Fix: fb is delayed by half an oscillator cycle (parameter lag).
:Run: behavioural loop at tt.

11.4 Static phase error of the behavioural loop
-----------------------------------------------

:Cause: The all-behavioural loop at tt settles to -4.46 ps where the linear loop predicts -0.06 ps, because the smooth detector fires a few ps earlier on the faster tanh-shaped fb edge (32 ps) than on the 50 ps test edges.
:Fix: None, because it is a property of the model's input shaping and well inside the 10 ps target. It enters the model's agreement with the transistors.
:Run: behavioural loop at tt, and an open-loop deck of the behavioural detector and pump.

11.5 Behavioural oscillator left its bias port floating
-------------------------------------------------------

:Cause: With the behavioural oscillator the bias's ivco output had no load, the operating point failed with a singular matrix at xtop.ivco, and vtune started at 0 V, so the phase error grew by 300 ps a cycle.
:Fix: The swap deck loads ivco with 5 kohm to vss in place of the core's diode.
:Run: loop bench swap deck at tt.

11.6 Varactor bias too low for the budgeted gain
------------------------------------------------

:Cause: With circuits/bias.sp as first saved vvar sat at 0.549 V at tt, the core tuned at 7.2 MHz/V in band 9, and no band reached 3.2 GHz, so the tuning run stopped without saying why.
:Fix: The bias was fixed (entry 6.6), and the bench stops with the band's range in its message when the target is more than 0.3 V from the centre tap.
:Run: loop bench at tt.

11.7 Circuit file saved between the two passes
----------------------------------------------

:Cause: The lock bench runs its deck twice, the second time with the reference placed 50 ps ahead of the first fb edge. At ss_hot the oscillator ran at 3.2006 GHz in the first pass and 3.1701 GHz in the second, and the phase error grew from 27 to 547 ps, because the core had been saved in between.
:Fix: The bench copies every circuit into its run folder before the tuning run, and every deck of the run includes the copies.
:Run: loop bench at ss_hot.

11.8 Quadratic fit read outside its points
------------------------------------------

:Cause: The three-point tuning fit gave a lock voltage of 0.587 V in a band measured from 0.696 to 0.996 V. The oscillator was about 3 MHz off, and the phase error fell by 10 ps a cycle from that alone.
:Fix: The bench measures the fitted voltage and takes secant steps until the frequency is within 0.3 MHz of 3.2 GHz.
:Run: loop bench at tt.

11.9 Carrier ripple in the charge
---------------------------------

:Cause: vtune carries a carrier ripple of 5 mV at tt and 25 mV at ss_hot, up to 50 fC on 2 pF, so charge from point samples at the window's ends was off by 0.2 to 0.8 pC.
:Fix: Each node voltage is averaged over four whole oscillator cycles at both ends of the window. A test case with the ripple in opposite phase at the two ends reads 0.0845 pC (0.0846 pC expected) where point samples read 0.008 pC.
:Run: loop bench at tt and ss_hot, and tests/test_lock.py.

11.10 Detector and pump offset on transistors
---------------------------------------------

:Cause: The loop corrects its 49 ps start only where detector and pump have little offset. In the final swap runs the zero-charge lag was about 28 ps at tt, -18 ps at ss_hot and 71 ps at ff_cold, where the pump still took charge out with fb late and lock_ok was 0. Note that lock_ok checks only the sign of the charge.
:Fix: The offset is mended on the detector and pump benches at every corner (section 8).
:Run: loop bench at each corner, final swap files.

12. Pump wake and force
=======================

Figures are from signoff sim of benches/cp_wake.py or benches/cp_codes.py on the schematic of circuits/cp.sp.

12.1 Probe pulses moved the pump output
---------------------------------------

:Cause: The first wake deck read the currents with 1 ns pulses every 10 ns. While the up side lagged the output fell from 0.84 to 0.15 V (tt, code 8), far from the lock voltage.
:Fix: The pump is measured idle, as during the real wait with the detector disabled, and each side's current is read from its two steering switches.
:Run: cp_wake at tt.

12.2 Up side starved after en or force release
----------------------------------------------

:Cause: One 83 uA unit charged about 120 pF of source gate from vdd through 1/2 um gate switches, and the dn side waited on dum, so the worst wake was 1.14, 1.33 and 1.04 us at tt, ss_hot and ff_cold.
:Fix: The NMOS copy and the PMOS diode are eight units each and the gate switches grow with their segment. The worst wake is 0.50, 0.57 and 0.44 us, under the 720 ns of pump_wake, at 0.58 mA more while running and nothing more in standby.
:Run: cp_wake and cp_codes at each corner.

12.3 Forced offset short of I_unit x R_rep
------------------------------------------

:Cause: The single-stage dummy-branch amplifier (gain near 30) and plain unit copies for the offset currents left the forced offset 7.4 to 11.4 % short. One two-stage amplifier for lock and force held 2.3 %, but holding dum at out in lock moved the zero-charge phase at 1.1 V from 9.9 to -38.6 ps.
:Fix: A separate two-stage force amplifier (gain above 450) meets dum through its own lvt switch, and the offset generator's unit copy has its drain held at the diode's voltage, with wide-swing cascode mirrors. The lock amplifier is unchanged and off while forced. The offset is within 0.71 % at every tap, code and corner.
:Run: cp_wake at each corner.

12.4 Standard-threshold force switches
--------------------------------------

:Cause: Both devices of the force transmission gate (4/0.15 and 8/0.15) sat near threshold around 1.07 V. The plus step took 2.99 us to reach 99 % at tt, and at ss, 1.71 V, -40 C the forced node crept from 0.84 to 0.93 V over 7.5 us (doc/crossings.rst).
:Fix: lvt devices of 16/0.15 and 32/0.35 in 8 um fingers. The plus step settles in 1.16 us at tt, and in 1.73 us at ss, 1.71 V, -40 C (doc/crossings.rst).
:Run: cp_codes at tt, and at the crossings outside CI on the circuits of c431ec8.

12.5 Detector started with dn high in the offset bench
------------------------------------------------------

:Cause: The offset bench's operating point started the detector with dn high, and the filter was pulled down before the first measured block, so the fitted gain rose from 180 to 205 uA/rad and the model's bandwidth read 2.57 MHz.
:Fix: The bench starts both flip-flops reset by initial condition. The gain is 180.1 uA/rad at tt again.
:Run: pump_offset and the model bench at tt.

12.6 Floating force amplifier in lock
-------------------------------------

:Cause: With its tails off in lock and standby every inner node of the force amplifier and offset generator floated, the ff_cold loop's operating point failed every stepping method, and the loop bench timed out.
:Fix: Small clamps hold the mirror gates and cascode biases at their off rail while force is low. fmid is left to the mirrors, because a clamp on it opens a path through one input pair (18 uA in standby at tt).
:Run: loop bench at ff_cold in the CI run of a8a6b53.

13. Fitted model
================

Figures are from make model-fit and the model bench (signoff sim signoff/wrap.toml model).

13.1 Single-point AC vectors
----------------------------

:Cause: In ngspice 45 ac lin 2 1e6 1e7 gave one data row, and a single-point AC vector is a scalar, so indexing it failed in the filter fit.
:Fix: One ac lin 1 f f run for each frequency, read without an index.
:Run: make model-fit at tt.

13.2 Smooth behavioural detector lost charge
--------------------------------------------

:Cause: The first model detector held each flip-flop on a 5 ps state node driven by B-sources. At time steps of 20 ps to 1 ns it lost 10 to 20 % of the charge, and one case read a 100 ps error as 2.28 ns of dn.
:Fix: The oscillator model computes the detector's phase error itself, and the pump delivers the mean charge a cycle from it with the fitted gain, zero-charge phase, range and wake. The reset pulse is not modelled.
:Run: model deck tests at tt.

13.3 Reference and fb edges set the time step
---------------------------------------------

:Cause: An analog reference pulse with 1 ps edges cost about 60 time points a cycle, 20 fF on fb behind 50 ohm rang under trap, and an adc_bridge on fb arrived 45 to 77 ps late on average.
:Fix: The reference is a digital d_osc clock, and fb has no wire capacitance and is only counted by the logic. A cold start takes about 5 points a cycle.
:Run: model bench cold start at tt.

13.4 Logic thresholds divided by the supply
-------------------------------------------

:Cause: Thresholds written as V / V(vdd) divided by zero at the first Newton iteration and gave nan.
:Fix: Thresholds are written as V - vdd / 2 with a slope.
:Run: model deck at tt.

13.5 Co-simulation stalls
-------------------------

:Cause: Digital and analog nodes of one name gave unknown states at reset release, ngspice's Verilator shim read output bits above 30 wrongly, tracked nodes hung the ff_cold runs, and logic outputs falling inside an analog step cut the step back until ss_hot hung at 445.5 us.
:Fix: Digital nodes carry the suffix _d, the output vector is 26 bits, and wrap_ctrl's outputs arrive 4.5 ns after the clock, above every time step, which the deck writer enforces. wrdata writes 15 digits, because the default repeated time stamps after 0.33 ms.
:Run: model bench at ff_cold and ss_hot.

13.6 Bandwidth high with the placeholder trim target
----------------------------------------------------

:Cause: trim_target (2574) assumed a dynamic gain of 0.8, and trim measures the secant slope over the forced span (130.6 MHz/V at tt) where the loop runs at the local slope at lock (144.5 MHz/V). The model bench gave 2.565 MHz at tt.
:Fix: trim_target is 2406, from the gain of 0.856 fitted at tt (doc/wrap_ctrl.rst). The model bench gives 2.047 MHz at tt and 1.880 MHz at ff_cold.
:Run: model bench at tt and ff_cold.

13.7 Bias ratio counted twice in the pump gain
----------------------------------------------

:Cause: The fit set pump_offset's charge slope, which runs on the bias block, against Icp at code 8 from cp_codes' deck on an ideal 83 uA reference, and the model then multiplied the gain by iunit, which is taken on the bias block. The block's current ratio (Icp on the block over Icp on 83 uA at code 8 and 0.8 V) is 0.993 at tt, 0.898 at ss_hot and 1.074 at ff_cold in the fit of the whole run of fd9ee20, so the model's loop gain was about 10 % low at ss_hot and 7 % high at ff_cold. The noise bench built its loop the same way.
:Fix: The fit and the noise bench set the charge slope against Icp of the same pump on the bias block (model/fit.py, pump_terms). A test holds the gain unchanged when the block's current is scaled by 0.898, 1.073 and 0.5. In the whole run of fd9ee20 the bandwidth reads 2.079, 1.808 and 2.061 MHz at tt, ss_hot and ff_cold (was 2.065, 1.640 and 2.199 MHz), so bandwidth_stretch is met at ss_hot by 0.008 MHz, the phase margin is 62.8 deg at worst and relock 2.31 us at worst.
:Run: tests/test_fit_bands.py, and the whole `.ci/run` of fd9ee20 in a fresh clone. No bench was run for this change alone.

14. Lock measurement and settling run
=====================================

Figures are from benches/loop.py under signoff sim at tt unless a corner is named.

14.1 Whole oscillator edges between reference edges
---------------------------------------------------

:Cause: Counting oscillator rising edges between reference edges gave 33 in a settling run whenever an oscillator edge crossed a reference edge.
:Fix: Cycles are counted as whole turns of oscillator phase from the start edge (tests/test_lock.py).
:Run: loop bench settling run at tt.

14.2 Settling run pumped the filter to 0.05 V
---------------------------------------------

:Cause: The fitted fb runs from the start of the deck, so the release cycle's fb edge came after the detector was enabled.
:Fix: The detector is enabled half a cycle after that edge.
:Run: loop bench settling run at tt.

14.3 fb timing at the default tolerance
---------------------------------------

:Cause: At ngspice's default tolerance the solver stepped 0.5 ns through the fb driver's edge, and fb moved by up to 230 ps from cycle to cycle.
:Fix: reltol 1e-4, as signoff uses, holds fb within 3 ps. The model's detector pins are tied low in the settling run, because their state doubled the Newton iterations.
:Run: loop bench settling run at tt.

14.4 Reference edges on a 10 ps grid
------------------------------------

:Cause: The settling run wrote the reference corners with six significant digits, which puts them on a 10 ps grid past 1 us, so the reference edges jumped by up to 10 ps from cycle to cycle and the false jitter sat in the settled phase and the step.
:Fix: The corners are written to 1 fs by one function that the loop and pump benches share, and the pump bench's test reads them back past 1 us. settle fell from 6.6 to 1.88 ps and model_agreement from 9.8 to 3.45 %.
:Run: signoff sim of the loop bench at tt, extracted core.

15. Control logic
=================

Figures are from the logic bench (benches/logic.py, model with wrap_ctrl in d_cosim), the Icarus reset test and the sequence bench in rtl/tb.

15.1 Register writes dropped in co-simulation
---------------------------------------------

:Cause: reg_rdata followed reg_addr without a register, so an input change moved an output at once. d_cosim then cut the analog step back and dropped the queued inputs, and register writes were lost.
:Fix: Read data is registered. Apart from ref_pfd, which is the gated reference itself, no input reaches an output without a flip-flop.
:Run: logic bench at tt.

15.2 First lock window three edges short
----------------------------------------

:Cause: The first lock window after the divider's release opened while the count synchroniser still held the stopped fb count, so it read three edges short and always failed.
:Fix: The first lock window opens four cycles after release, and five since the sequencer registers the window difference (entry 16.1).
:Run: logic bench at tt.

15.3 Multipliers in the trim searches
-------------------------------------

:Cause: The first cut compared level x difference against trim_target with 32-bit multipliers, the longest paths of the logic.
:Fix: The nearest-code searches step one code a cycle through an accumulator.
:Run: synthesis in yosys.

15.4 Model time step at the second release after wake
-----------------------------------------------------

:Cause: In 4 of 15 standby cases the model's time step fell below 1 ps at the divider's second release after wake, and which cases stalled depended on exact timing.
:Fix: The model deck delays wrap_ctrl's outputs by 4.5 ns, and a stalled run is run once more at a 2 ns time step. The next logic bench run needed that in three of 29 cases and ended with no failure.
:Run: logic bench under signoff sim at tt.

15.5 Asynchronous reset with a stopped clock in simulation
----------------------------------------------------------

:Cause: With rst_n low from time 0 and fb not running, the fb counter's flip-flops never left X in RTL simulation, so band ended X in the first sequence run. Icarus 13 also failed on a case statement over a string in a testbench.
:Fix: The testbenches drive rst_n high and then low, and the string case is an if chain. The hardware is not affected.
:Run: sequence bench in Icarus.

15.6 Settling window too short at ss_hot
----------------------------------------

:Cause: The settling run compared 200 reference cycles before the step, and at ss_hot the phase was still on the slow tail of the R1 C1 zero, so settle read 25.5 ps against 25 ps.
:Fix: The run compares 350 cycles before the step, which gives 19.7 ps at ss_hot. The loop bench's time-out is 60 minutes for the longer run.
:Run: signoff sim of the loop bench at ss_hot.

16. Logic flow
==============

16.1 Sequencer arithmetic at the slow corner
--------------------------------------------

:Cause: The first flow run missed setup by 8.086 ns at the slow corner (ss, 1.60 V, 100 C), every miss in the sequencer, which decided each step within one 10 ns cycle.
:Fix: Every decision reads registers alone: step_done is compared a cycle ahead, the neighbour decision takes four cycles, and the tap and trim searches form a 20-cycle pipeline. The flow met setup by 0.747 ns and hold by 0.194 ns, and the logic bench passed all 29 cases, with calibration 11 cycles longer.
:Run: signoff sim of the flow bench at commit bd7bb2c, then the logic bench at tt.

16.2 Free reference clock tree in standby
-----------------------------------------

:Cause: The standby bench gave 196.7 uA against 50 uA, of which 179.6 uA was in the cells on the free reference. Clock tree synthesis balanced the four synchroniser flops on the free reference against the gated tree, so ref_clk passed 20 clkbuf_16 that toggle at 100 MHz while the clock gate is closed.
:Fix: flow/config.mk passes -no_insertion_delay to clock tree synthesis through CTS_ARGS, so the free reference drives three clkbuf_16 ahead of the flops and the gate. Setup and hold still hold (0.706 ns at slow, 0.187 ns at fast), and the standby bench gives 48.43 uA with 31.42 uA in the logic. The logic exceeded its 8 uA share without wire capacitance, which section 16.3 fixed.
:Run: signoff sim of the standby bench at tt with the routed logic netlist.

16.3 Strong buffers on the free reference
-----------------------------------------

:Cause: After the fix of 16.2 the logic still drew 31.42 uA in standby against its 8 uA share. Clock tree synthesis takes clkbuf_16 for the root, the leaves and its characterisation of every tree, so the five sinks of ref_clk (the four synchroniser flops and the clock gate) got three clkbuf_16 and a clkinv_1 dummy load, and these four cells toggle at 100 MHz with the gate closed.
:Fix: wrap_ctrl.sv drives the four flops and the gate from one instantiated kit clkbuf_2 (free_buffer on the net free_clk). flow/free_clock_place.tcl sets dont_touch on it before the floorplan, and flow/free_clock_cts.tcl hands free_clk to set_cts_config -skip_nets, so clock tree synthesis still builds the gated tree behind clock_gate. Skipping ref_clk itself left the gated tree unbuilt in a probe run, because every net below a skipped root is skipped with it. The flow met setup by 0.873 ns (slow) and hold by 0.193 ns (fast) with no violation, after 6 hold buffers on nets that rest in standby. The standby bench (extracted core, the other analog blocks from their schematics, the routed logic on the kit's cells) gives 23.86 uA, of which 6.86 uA is in the logic, and 6 cells move with the reference. The logic bench passed all 29 cases with 0 unknown bits in the reset test. The flow's parasitics put 3.6 fF of wire on free_clk, about 0.65 uA at 100 MHz and 1.8 V, which the bench leaves out, so the logic stays inside its share with it. standby_logic_share is taken off signoff/pending.
:Run: flow/wrap_flow.py --write-netlist in build/helper/flow (FLOW_CORES=2, the probe to clock tree synthesis in build/helper/flow_probe), then signoff sim of the standby bench at tt (build/helper/standby_tt) and of the logic bench (build/helper/logic). signoff sim of the flow bench (build/helper/flow_signoff) gave the same figures and the same routed netlist.


17. Trim across temperature
===========================

Figures are from ``make trim-temperature`` on the model fitted to the extracted core and the other blocks' schematics (README section 2.1).

17.1 Bandwidth after a move from 125 C to -40 C (open)
------------------------------------------------------

:Cause: First run, detector without fb_buf: tt trimmed at 125 C (band 5, trim 6, lock at 0.756 V) locks at 0.578 V at -40 C, where K_vco is 16 % lower, and the fitted R1 is 8 % lower with the pump current unchanged, so the bandwidth fell to 1.572 MHz. Second run, with fb_buf and the gain near zero charge: tt holds both ways (1.765 MHz cold), but ss trimmed at 125 C reads 1.286 MHz at -40 C, because at ss, 1.71 V and -40 C zero charge sits at +31.1 ps and the fitted gain near it is 0.68 of Icp / 2 pi (0.82 at 125 C). Third run, ss only, with the resized detector (entry 8.10): zero charge at -40 C moves to +23.9 ps but the gain stays at 0.678 (0.813 at 125 C). Trimmed at 125 C (band 2, trim 6) the loop reads 1.664 MHz there and 1.279 MHz at -40 C. Trimmed at -40 C (trim 9) it reads 1.611 MHz there and 2.086 MHz at 125 C, within the rows.
:Fix: Not made. From 125 C to -40 C the pump's gain near zero charge falls by 17 %, K_vco at the lock point by 7 % and R1 by 8 %, while I_unit rises 4 %, so the bandwidth falls to 0.77 of its trimmed value. That fits the window (0.67) only with the trimmed bandwidth near 2.2 MHz, but calibration puts ss at 1.61 to 1.66 MHz and ff_cold already reads 2.388 MHz, because band search and trim measure K_vco x I_ref x R_rep and not the pump's dynamic gain, which runs from 0.68 of Icp / 2 pi at ss, -40 C to 0.96 at ff_cold. A pump whose gain near zero charge holds over temperature, or a calibration step that measures the loop's own gain, is needed; the replica loop of the crossings (crossing_pump_offset_ss_cold) addresses the offset, not the gain.
:Run: make trim-temperature TRIM_PROCESSES="tt ss" on the detector without fb_buf and on the circuits with fb_buf before cp's helper cells; make trim-temperature TRIM_PROCESSES=ss on the resized detector (build/trim-temperature, fits ss_-40 and ss_125, extracted core).

17.2 Tuning input at ff, 125 C (open)
-------------------------------------

:Cause: The fit at ff, 1.89 V, 125 C stops at its tuning-input check: 0.542 pF at 1 MHz against 0.515 pF at 10 MHz, 5.3 % apart where the fit accepts 5 % (4.0 % at tt, 125 C and 4.2 % at ff, -40 C).
:Fix: Not made and the check is not eased. Taking the input at the loop's unity-gain frequency would move the sign-off fits too. The ff pair of the trim runs is not run.
:Run: make trim-temperature, fit ff 125.

18. Phase noise
===============

Figures are from benches/noise.py, estimates from simulated sensitivities and device noise (impulse sensitivity from charge kicks on the extracted core, device noise from .noise), not from a noisy transient.

18.1 Slow tail noise from the impulse sensitivity
-------------------------------------------------

:Cause: The first bench took the tail and bias noise through the impulse sensitivity's c0 term, a small difference of large numbers that changed 10000-fold between tt and ss_hot while direct tail runs changed 2.9-fold. It gave 0.663, 0.603 and 0.892 ps.
:Fix: Slow tail current noise goes through the oscillator's frequency gain to tail current, measured with plus and minus 1 uA into ivco, and the c0 term is no longer used for it.
:Run: noise at every corner.

18.2 Bias noise through the tail mirror
---------------------------------------

:Cause: The core's tail is a 40 times copy of ivco, which is itself a 25 times copy of the beta multiplier's 4 uA branch, with no filter between. The core devices of the beta multiplier (MN1, MP1 and MP2) lead the tail's noise from 100 kHz to 10 MHz, and the oscillator moves -10.9 MHz/mA with tail current at tt. Jitter read 1.597 ps at tt (bias share 1.479 ps), and 2.342 ps at ff_cold before fb_buf.
:Fix: A filter on the core's tail gate (1 Mohm, 20 pF) gave 0.475 ps at tt in one run on a copy, but needed a wake bypass and a redrawn core, so the filter went into the bias block instead: ivco's mirror takes p2 through 400 kohm of res_xhigh_po and 5 pF (80 kHz, far under the 2 MHz loop). p2 runs through standby, so the filter stays charged. Without its own cancel plate the drain kick at wake left ivco 6.8 % high for microseconds, so a 3.57 um plate from the filtered node to the buffered en takes that charge back, and the plate on p2 shrinks to the ibuf share. Jitter then reads 0.736, 0.659 and 0.947 ps at tt, ss_hot and ff_cold (bias share 0.42 to 0.48 ps), and ivco_wake 0.28, 0.35 and 0.16 %.
:Run: noise at every corner (estimates from simulated sensitivities and device noise) and bias_wake at every corner, outside CI on the branch that added the filter; bias_wake without the cancel plate at tt (6.84 %).

18.3 Edge start on the divider's dynamic nodes
----------------------------------------------

:Cause: The first edge runs started each edge 5 % into its swing, measured from the node's own extremes. The divider's dynamic d nodes rise to 1.89 V by coupling and droop to 1.75 V before they fall, so the start level lay 2.3 ns before the crossing, and the bench stopped at its check that an edge crosses within one oscillator cycle. The extremes of the last two cycles stopped it the same way (473 ps).
:Fix: A start from the supply held at tt, but at ss_hot the d node of the fifth stage droops below 5 % of the swing while it rests and the bench stopped again (1788 ps). A logic node's edge now starts from its own level 100 ps before the crossing, and only the buffer's nodes, which never rest, start from their extremes. A start at 5 % gives about 7 % more sigma than one at 10 %, and the bench uses 5 %.
:Run: the edge runs of the noise bench at tt and ss_hot on the schematic core, outside the bench, and noise at ss_hot.

19. Logic power in lock
=======================

Figures are from design/locked_logic.py, the routed wrap_ctrl netlist in lock on the kit's standard-cell SPICE, which benches/loop.py adds to the analog blocks' power.

19.1 Locked logic deck out of memory
------------------------------------

:Cause: The first deck held every cell that moves in lock, 1079 of the 5144, as routed. Each kit device is a subcircuit with its own copy of the model cards, so the deck took 13 GB before its operating point and was stopped. 542 of those cells are flops whose clock is their only moving pin.
:Fix: The 537 other moving cells stay as routed. The only-clocked flops leave on the clock tree the two devices that their clock pin drives, and one flop of each of their 7 groups runs from a bench clock on its own ammeter and is counted as often as it occurs. The deck takes 5.8 GB and about 12 minutes of one core at tt.
:Run: the logic part of the loop bench at tt.

19.2 Held flop outputs left floating
------------------------------------

:Cause: In the first run of the split deck the gates that read a held flop's output were wired to a net that no cell drove any more. The operating point failed, ngspice's transient start lost the flops' initial conditions, and 37 flops differed from Icarus, which the check against Icarus before each reference edge caught.
:Fix: Only the cells that run as routed drive nets, so an input from a held flop is tied at its level like one from a resting cell. The check also covers the start of the run, and tests/cases holds a small netlist with such a gate.
:Run: the logic part of the loop bench at tt.

20. Sign-off run time
=====================

Figures are CPU seconds from each bench's own clock (design/bench_clock.py) in `signoff sim` runs of one bench at one corner, on a machine shared with other runs, so wall times are high.

20.1 CI near its time limit
---------------------------

:Cause: A fresh clone's `.ci/run` took 90 minutes (make test 5404 s) and later 71 minutes against a 120-minute limit. The loop bench ran its ten transistor cycles, the routed logic's locked power at tt, the model fit and the 450-cycle settling run in series, 36 minutes at tt (2496 s of CPU), and the pump swap fault ran that whole bench again at tt. Every fit ran the 9-level stair of all 16 bands (651 s at tt), and it runs in the model, loop and logic benches.
:Fix: The loop bench runs its three parts as separate processes side by side (22.9 minutes at tt under load, the same figures to the last digit). The fit runs the full stair only on the bands that calibration reads and their neighbours, and a two-level stair on the others (392 s at tt, the same model figures at tt, ss_hot and ff_cold). The pump swap now sits in cp's port list and fails pump_charge_gain on pump_offset at every corner (the charge gain reads -0.82 to -0.98 against 0.82 to 0.84 clean). The vco_design bench runs its ramp only in the cases that need it, at 2 ps (873 to 567 s at ss_hot), the logic bench's cases end at their last checked event (549 to 433 s), the flow pads each cell by one site and runs on two threads (1762 to 1187 s), and make test runs pytest and both configurations side by side. In the fresh-clone run of fef6cd4 make test still took 54 minutes against the 50 aimed at, with 324 core-minutes of command benches in the spec check. Every transient deck then went to KLU where it was faster (stairs, tuning, loop, settling, locked logic, pump, pump_offset, pump_mismatch, cp_codes, vco_design's drives and transients, noise's tap runs), the flow's global routing derates met1 and met2 (section 20.4) and the model decks lift the code models' input step limit (section 20.5). In the fresh-clone run of 3e6acf9 make test took 37.9 minutes, and in that of b82b36c 35.4 minutes, with the spec check at 28.2 minutes on 211 core-minutes and the faults at 7.1 minutes (doc/ci_times.rst). The settling run's figures moved with KLU within its own step noise (settle 3.95 to 3.74 ps at tt), vco_design's amp_error_pct by at most 0.003 and the reference spur by at most 0.05 dB. Every other figure is the same as before to its printed digits.
:Run: each bench before and after, one bench at one corner at a time, with single decks on both solvers, and the whole `.ci/run` in a fresh clone of fef6cd4, 3e6acf9 and b82b36c.

20.2 Step noise in the detector benches
---------------------------------------

:Cause: pump_mismatch and pump_offset ran at a fixed 20 ps maximum step. A step of 21 ps moved a sample's static phase error by up to 1.25 ps and an offset by 1.9 ps, and the 20 ps runs were up to 2.4 ps from runs at 10 ps.
:Fix: Both benches let the truncation error set the step at trtol = 1 under a 250 ps cap, which agrees with the 10 ps runs to about 0.2 ps (one offset at ff_cold to 1.2 ps). The 30 samples at tt read -11.6 to 19.7 ps (was -11.5 to 20.8) in 632 s of CPU (was 834 s). The fit reads pump_offset's slope through the three points nearest zero charge, so the model's bandwidth moved with it, to 2.065, 1.640 and 2.199 MHz at tt, ss_hot and ff_cold (was 2.130, 1.664 and 2.388 MHz).
:Run: pump_mismatch at tt with 30 samples, and pump_offset at tt, ss_hot and ff_cold, each at 20 ps, 10 ps and the new setting. The bandwidths are from the whole run of fef6cd4.

20.3 Make targets simulated the schematic core
----------------------------------------------

:Cause: `make loop`, `make model-fit`, `make wake` and `make vco-design` built their netlist from circuits/, so vco_core ran without its extraction, and `make loop` at tt chose band 9 where the sign-off run chose band 6.
:Fix: Targets at a named corner run the sign-off bench through `signoff sim` on signoff/wrap.toml, and the others extract the drawn core first and simulate build/extracted/vco_core.spice through kit.setup(core=...). Each target prints which. tests/test_make_targets.py holds this. `make model-fit CORNER=tt` now puts 3.2 GHz in band 6 at 0.835 V.
:Run: `make model-fit CORNER=tt` once, and `make -n` of the other targets.

20.4 Detailed routing of the logic
----------------------------------

:Cause: Detailed routing took 1040 of the flow's 1273 s of CPU. It started from 2522 violations, most of them met1 shorts and spacing between signal nets on the middle tracks of a row where the cell pins are reached, and needed a 443 s final pass for its last 6. The platform derates every layer by only 0.2 in global routing, which does not count the met1 and met2 tracks that pin access takes, so global routing saw met1 at 47 % and met3 at 4 % use.
:Fix: flow/fastroute.tcl derates met1 by 0.6 and met2 by 0.45, so global routing moves longer runs to met3 and met4. Detailed routing starts from 1255 violations and is clean after four iterations. The flow takes 741 s of CPU and 7.1 minutes, with 0.685 ns of setup slack at the slow corner, 0.197 ns of hold slack at the fast corner and 5081 cells, and standby current at tt is 23.867 uA (was 23.8674).
:Run: the flow bench at 0.5/0.4 and 0.6/0.45 on two threads, global and detailed routing alone from the clock-tree result at three settings, and the standby bench at tt with each netlist.

20.5 Newton iterations at every fb edge of the model decks
----------------------------------------------------------

:Cause: The logic cases and the model bench's cold start and relock took about nine Newton iterations a time point. ngspice lets a code model's analog input move by at most 0.1 V an iteration, so each fb edge into the logic's adc_bridge took about ten more, and each iteration evaluates the fitted pump's B-sources again.
:Fix: model/deck.py sets convabsstep above any node voltage in the decks that hold the logic. The logic cases take 157 s of CPU in place of 447 s and the model bench's runs after its fit 38 s in place of 89 s, with the same 319 checks and the same model figures at tt, ss_hot and ff_cold. A test holds the iterations per time point below 3.5.
:Run: the logic bench and the model bench at tt, and the model bench's runs after the fit at ss_hot and ff_cold.

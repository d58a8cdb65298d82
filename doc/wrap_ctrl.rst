.. ----------------------------------------------------------------------------
.. wrap_ctrl.rst    control logic datasheet page
.. ----------------------------------------------------------------------------

=======================
WRAP control logic
=======================

1. Design
=========

wrap_ctrl is the synthesisable SystemVerilog logic that starts WRAP, calibrates its band and pump current, closes the loop, reports lock and parks the analog blocks in standby. It is held in rtl/ as one module a file.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Contents
   * - wrap_ctrl
     - Top level, reset and wake synchronisers, the clock gate, count decoding and the override of the codes
   * - wrap_regs
     - Register block
   * - wrap_seq
     - Sequencer for start-up, band search, pump trim, loop closure, lock detection, standby and wake
   * - fb_counter
     - Gray-coded fb edge counter in the fb domain
   * - sync2
     - Two-flop synchroniser, also used for the reset release

The logic has three clock domains. The free 100 MHz reference clocks only the reset synchroniser, the two-flop wake synchroniser on standby and the enable of one kit clock gate (sky130_fd_sc_hd__dlclkp_1), all through one instantiated kit buffer (free_buffer, sky130_fd_sc_hd__clkbuf_2) on the net free_clk. The gate's output is the logic's own clock and, through a second instantiated kit buffer (ref_buffer, sky130_fd_sc_hd__clkbuf_16) on a leaf of the gated tree, the detector's reference ref_pfd, so standby stops both at one cell. ref_buffer gives ref an edge of 23 ps (20 to 80 %) at the detector at tt, because the detector turns a slower ref edge than fb's into static phase error (doc/failures.rst, reference edge from the routed logic). The registers, the sequencer and the count synchroniser run on the gated clock. The fb counter runs on fb.

Three signals cross between domains and no others do. rst_n is asserted at once and released through two flops of the free reference. standby passes two flops of the free reference, and the gate opens again as soon as the synchronised request falls. The fb count is an 18-bit Gray code that changes by one bit an edge, so it is sampled through a two-flop synchroniser at any time and decoded to binary in the logic's domain. A window count is the difference between the decoded values sampled at the window's two ends, which carry the same delay of four cycles, three in the synchroniser and decoder and one in the sequencer. The fb counter's reset is released while div32 holds fb still, because div_rst resets high.

Every output is a flip-flop output or a multiplexer of flip-flops, and reset sets each one. Apart from ref_pfd, which is the gated reference through ref_buffer, no path runs from an input port to an output port, because in d_cosim an output that followed an input at once (reg_rdata from reg_addr in the first cut) made ngspice drop register writes. The gate is the only latch. Window lengths are read from the registers while they run, so that a write shortens a wait that has already started. The nearest-code searches of pump trim step one code a cycle through an accumulator, so the logic has no multiplier. Every decision of the sequencer reads registers alone, with about one adder or comparison between two flip-flops, so that the logic meets a 10 ns cycle at the slow corner (section 8). The window difference is registered on every edge, the end of each wait is compared one cycle ahead, and the neighbour decision and the two searches are pipelined over a few cycles.

Generic synthesis in yosys 0.69 (read_slang and synth, the gate and the two kit buffers as black boxes, no Liberty) gave 580 flip-flops, one clock gate and no latch. tests/test_rtl_synth.py repeats that run.

2. Ports
========

The ports are listed in the following table. Every length is in reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Port
     - Dir.
     - Function
   * - ref_clk
     - in
     - Free-running 100 MHz reference
   * - fb
     - in
     - div32 output
   * - rst_n
     - in
     - Asynchronous reset, low active
   * - standby
     - in
     - Asynchronous standby request, high active
   * - reg_we, reg_addr[3:0], reg_wdata[15:0]
     - in
     - Register write, sampled on the logic's clock. Writes during standby are lost.
   * - reg_rdata[15:0]
     - out
     - Register read, registered on the logic's clock from the reg_addr of the cycle before
   * - ref_pfd
     - out
     - Gated reference to pfd, the gate's output through ref_buffer
   * - band[3:0]
     - out
     - Oscillator bank code (vco_core b0 to b3). Code 0 is the highest frequency, and each step adds bank capacitance.
   * - trim[3:0]
     - out
     - Pump trim (cp t0 to t3), Icp = I_unit x (8 + t[2:0]) x (1 + t[3])
   * - tap[3:0]
     - out
     - Preset tap (cp p0 to p3) at (8 + p)/32 of vdd. Tap 7 is the centre tap.
   * - force_tap, offp, offn
     - out
     - Force the control node to the tap, or to the tap plus or minus I_ref x R_rep
   * - hold
     - out
     - Hold the control node weakly on the tap in standby
   * - en_bias, en_vco, en_buf, en_cp, en_pfd
     - out
     - Enables of the bias outputs, oscillator tail, buffer, pump and detector
   * - div_rst
     - out
     - div32 reset, high active
   * - cal_valid, cal_fail, lock, loss
     - out
     - Calibration and lock flags, also in the status register

3. Registers
============

The registers are listed in the following table. Reset sets every register to its default and clears cal_valid.

.. list-table::
   :header-rows: 1
   :widths: 7 16 10 67

   * - Addr.
     - Name
     - Default
     - Use
   * - 0
     - control
     - 0
     - Bit 0 override puts the codes register on band, trim and tap. Bit 1 valid_set, written together with bit 0, copies the codes into the kept codes, sets cal_valid and closes the loop on them as a finished calibration would. Bit 2 recal starts calibration again from the vvar wait. Bits 1 and 2 act on the write and read back as 0.
   * - 1
     - vvar_wait
     - 32768
     - Bias enable to oscillator start
   * - 2
     - pump_wait
     - 96
     - Pump enable and force release to detector enable. The pump_wake row holds the pump's wake to 75 % of it.
   * - 3
     - search_window
     - 2048
     - Count window of each band search step and of lock detection, and the reference count of both
   * - 4
     - trim_window
     - 8192
     - Count window of each fine trim measurement
   * - 5
     - trim_target
     - 2406
     - Level times count difference that gives fc = 2.0 MHz (section 4.3)
   * - 6
     - lock_windows
     - 16
     - Windows in a row within one count before lock is reported
   * - 7
     - codes
     - 0
     - [3:0] band, [7:4] trim, [11:8] tap, used with override
   * - 8
     - status
     - read only
     - [0] cal_valid, [1] cal_fail, [2] lock, [3] loss, [7:4] band, [11:8] trim, [15:12] tap as driven

Other addresses read 0 and ignore writes. A window or wait of 0 or 1 lasts two cycles.

4. Start-up and calibration
===========================

After reset, after recal and after a wake with cal_valid clear the sequencer runs the steps in the following table. Settle is 256 cycles (2.56 us, about six times R1 x C1), the parameter SETTLE, and precedes every count.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Step
     - Outputs
     - Length
   * - Bias
     - en_bias on, all else off, div_rst high, tap 7
     - vvar_wait
   * - Oscillator
     - en_vco, en_buf and force_tap on, tap 7, div_rst high
     - settle, then div_rst falls
   * - Band search
     - one count a step at bands 8, then 4 or 12, down to the last bit
     - 4 x (settle + search_window)
   * - Neighbours
     - counts of bands b and b + 1, then the decision
     - 2 x (settle + search_window) + 4 cycles
   * - Coarse trim
     - tap 7 with offp, then with offn
     - 2 x (settle + search_window)
   * - Tap prediction
     - tap moved to the predicted lock tap
     - 20 cycles
   * - Fine trim
     - that tap with offp, then with offn
     - 2 x (settle + trim_window)
   * - Trim selection
     - trim set, cal_valid set
     - 20 cycles
   * - Closure
     - force_tap alone on the final tap, div_rst high
     - settle
   * - Pump start
     - force_tap off and en_cp on on the same edge, en_pfd off, div_rst high
     - pump_wait
   * - Tracking
     - div_rst off and en_pfd on on the same edge
     - until standby or recal

At the defaults a calibration takes about 36,000 cycles (360 us) after the vvar wait.

4.1 Band search
---------------

A count is the number of fb edges in a window of W reference cycles. With the oscillator on target it equals W, so one count over 2048 cycles is 1.5625 MHz of oscillator frequency. The search is a successive approximation that finds the highest band b whose count is at least the reference count with the control node forced to the centre tap (15/32 of vdd, 0.844 V at 1.8 V). Band b then runs fast and band b + 1 slow. Both are counted again, and the step between them is the band step in counts.

The neighbour comparison keeps the band whose lock voltage leaves the trim span below the tuning knee near 1.1 V. A band step is about 38 MHz, or 0.29 V of lock voltage at a K_vco of 130 MHz/V, and trim forces lock plus and minus 0.225 V. Lock at 0.95 V or below keeps the span's top near the knee, which is 0.106 V above the centre tap and 3/8 of a band step. Band b + 1 is therefore kept while 8 x (W - count(b + 1)) <= 3 x step, and band b otherwise, so that lock lands in 0.66 to 0.95 V. The share is the parameter pair NEIGHBOUR_NUM and NEIGHBOUR_DEN, and in counts it needs no K_vco. The end bands take the same rule. Band 0 is kept while slow only if 8 x (W - count(0)) <= 3 x step, and band 15 is kept while fast only if 8 x (count(15) - W) <= 5 x step.

The residual W - count of the kept band is stored for the tap prediction.

4.2 Pump trim
-------------

The coarse trim counts tap 7 with offp and with offn over search_window. Their difference D_c spans 8 tap steps, because I_ref x R_rep is 4 tap steps of vdd/32 (0.225 V at 1.8 V, the parameter OFFSET_TAPS). The predicted lock tap p minimises the magnitude of 8 x residual - (p - 7) x D_c, and the preset tap moves there.

The fine trim counts tap p with offp and with offn over trim_window, and D is their difference. The trim code t is the one whose level(t) x D is nearest trim_target, where level(t) = (8 + t[2:0]) x (1 + t[3]) runs 8 to 15 and then 16 to 30 in steps of 2.

4.3 Trim target
---------------

Between the filter's zero (368 kHz) and its pole (10 MHz) the impedance of the third-order filter with C1 >> C2 is close to R1. From the filter values it is 0.965 R1 at 2 MHz. The crossover is then

   fc = g x I_unit x level x R1 x K_vco / (2 pi x N)

where g is the dynamic gain of detector and pump against the ideal Icp/(2 pi), K_vco is in Hz/V and N = 32. The forced offsets move the oscillator by 2 x I_ref x R_rep x K_vco, which gives D = 2 x I_ref x R_rep x K_vco x W / (N x f_ref) over W = trim_window cycles. Eliminating K_vco gives

   fc = g x level x D x f_ref x (I_unit / I_ref) x (R1 / R_rep) / (4 pi x W)

I_ref is a copy of the pump's unit current and R_rep is a res_high_po replica of R1, so both ratios are 1 and trim_target = level x D = 4 pi x W x fc / (g x f_ref). At W = 8192, fc = 2.0 MHz and f_ref = 100 MHz this is 2059 / g. The model fitted at tt in the logic bench's run under signoff sim gave g = 0.856, so the default is 2406. Until then it was 2574, a placeholder for g = 0.8. The bandwidth row of the model bench measures the crossing that this target gives. A bench that shortens trim_window must scale trim_target by the same factor.

4.4 Loop closure and lock detection
-----------------------------------

After trim the force moves to the final tap alone and settles, then the force is released and the pump enabled on one edge, with the detector off and div32 in reset. pump_wait cycles later div32 is released and the detector enabled on the same reference edge, so the first fb edge comes 32 oscillator cycles after the release.

Lock detection counts over search_window windows against the reference count. The first window opens five cycles after the release, once fb has passed the synchroniser and the sequencer's count register, because an earlier start counts short. A window within one count (1.5625 MHz at 2048 cycles) adds to a run, and lock is reported after lock_windows windows in a row. An error of 2 counts or more ends the run, and while lock is reported it clears lock and sets loss. loss stays set until the loop is closed again by a calibration, a wake or valid_set.

4.5 Calibration failure
-----------------------

Calibration stops with cal_fail set in the cases of the following table. The codes are held, force_tap stays on the last tap with div32 in reset, and pump and detector stay off until recal, reset, or standby and wake.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Rule
   * - Target outside the end band
     - band 0 slow or band 15 fast by more than the rule of section 4.1
   * - Count far from any band
     - step between the neighbours 0 or less, or over W/16 (6 % of the frequency)
   * - Coarse difference outside the ladder
     - D_c of 0 or less, or the predicted tap off the ladder by over half a tap
   * - Fine difference outside the trim range
     - D of 0 or less, or the nearest code more than trim_target/16 from the target

A calibration that ends without cal_fail sets cal_valid. Reset, recal and the start of calibration clear it, and valid_set sets it.

5. Standby and wake
===================

The synchronised standby request parks the analog blocks from any step in two cycles. The first turns en_pfd and en_cp off, releases force_tap and its offsets and turns hold on. The second takes en_buf low, div_rst high and en_vco and en_bias low. The gate then closes, and ref_pfd and the logic's clock stop. The tap output keeps the kept tap, which hold presets on the control node.

Wake with cal_valid set runs the steps in the following table. The relock time counts from wake, so it includes the pump wait.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Step
     - Outputs
     - Length
   * - Pump start
     - en_bias, en_vco, en_buf and en_cp on, hold still on, div_rst high
     - pump_wait, at least 16 for the oscillator's amplitude
   * - Release
     - div_rst off and en_pfd on on the same edge
     - 1 cycle
   * - Tracking
     - hold off, lock detection as in section 4.4
     - until standby

5.1 Calibration state
---------------------

cal_valid is kept with the codes over standby. Where it is clear at wake, the whole start-up runs again from the vvar wait, because the kept codes may belong to an unfinished band search or pump trim. An oscillator left four bands from its target is about 150 MHz away, which the pump's output range cannot reach.

6. Varactor bias settling
=========================

The varactor slice gates of vco_core take their bias from varactor_bias, a res_high_po ladder from vdd with taps at 0.756, 0.6 and 0.45 of vdd, each filtered by 1.5 Mohm and 16 pF (6.6 kHz). Band search must not start before the filtered taps are within 3 mV of their final values. The three taps move the oscillator by -12.9, -40.2 and -55.3 MHz/V (make model-fit CORNER=tt, band 8 at 0.85 V, schematic), so 3 mV short on each is 0.33 MHz, a fifth of a count. benches/vvar_settle.sp shows the taps within 3 mV of their final values 188 us after the supply comes up at tt, 243 us at ss_hot and 144 us at ff_cold (schematic, signoff sim of the vvar_settle bench). vvar_wait therefore defaults to 32768 cycles (328 us), and the row vvar_settle holds the circuit to that wait. The ladder runs from vdd and stays on in standby, so the filters stay charged. The model carries the taps' settling as a fraction of their settled values, so that a shorter wait shows in the cold-start row. The logic bench starts the taps settled, because with vvar_wait cut to 2048 cycles the taps are at about 53 % of their final values (the same tt fit) and calibration can end a band or more off.

7. Verification
===============

The reset test (rtl/tb/reset_tb.sv) runs wrap_ctrl in Icarus with the kit's functional model of the clock gate, read from the PDK in place. It samples every output bit eight times a cycle for 17 cycles in reset and 17 cycles after, while reg_addr steps through every address one a cycle, and prints reset_unknowns, the number of bits that were X or Z. The run of tests/test_rtl_reset.py gave 0. The same test on a copy with the trim code left out of reset (tests/faults/wrap_ctrl_trim_unreset.patch) gave 8, trim and its four status bits.

The sequence bench (rtl/tb/ctrl_tb.sv) closes the loops around a behavioural oscillator in the testbench, with bands 38 MHz apart, 130 MHz/V to a knee at 1.1 V and 40 MHz/V above, and a closed loop taken as locked. It is not the fitted model. The cases are listed in the following table. The run of tests/test_rtl_sequences.py in Icarus 13 gave 0 failed checks in each of the 25 cases, and the startup and locked-standby cases also passed in Verilator 5.046.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Checks
   * - startup
     - bias first, vvar_wait to the oscillator on the forced centre tap, settle to the divider's release, then calibration and closure
   * - search_middle, search_band0, search_band15
     - target between bands 7 and 8 (codes 0x487), in the band 0 region (0x880) and in the band 15 region (0x58f). Band as the rule of section 4.1, lock voltage in 0.64 to 0.97 V, tap within 0.06 V of lock, trim nearest the target within one count.
   * - lock, lock_one_count
     - closure order and pump_wait, lock after five cycles and lock_windows windows, no loss while the fb phase crosses the reference edge or with 1.25 MHz of error, loss after 3.4 MHz
   * - registers
     - defaults, write and read-back of every register, read-only status, override, valid_set closing the loop, recal
   * - fail_slow, fail_fast, fail_no_fb
     - band 0 four band steps slow, band 15 five band steps fast, and no fb. cal_fail set, cal_valid clear, codes and outputs held for 20,000 cycles.
   * - standby (15 cases)
     - standby in the vvar wait, oscillator start, each band search step and neighbour count, each coarse and fine trim count, closure, pump start and lock. Outputs parked, ref_pfd stopped, hold on the kept tap. Wake with cal_valid clear reruns start-up and ends on the codes of the uninterrupted case, and wake with cal_valid set follows section 5 and locks.

The same run of the sequence bench on a copy with the band search comparison inverted (tests/faults/wrap_ctrl_band_compare.patch) failed every case that it ran.

The logic bench (benches/logic.py, signoff bench logic) runs the reset test, fits the model at tt from the block benches, and closes the loops around that model in ngspice with wrap_ctrl in d_cosim through Verilator and the kit's gate model. The taps start settled and register writes after reset shorten the lengths to vvar_wait 64, search_window 512, trim_window 2048 with trim_target scaled by the same factor (644 from 2574 in the runs below), and lock_windows 4. The expected codes come from design/calibration.py, which repeats the sequencer's arithmetic on the fitted table, so band must match exactly and tap and trim within one code. It prints failures, cases and reset_unknowns. The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Checks
   * - startup
     - vvar wait, oscillator on the forced centre tap, divider release, closure order and pump_wait, lock within 40 windows, codes, lock voltage in 0.60 to 1.00 V
   * - band0, band15
     - the same with the table scaled so that band 0 or band 15 reaches 3.2 GHz at 0.80 V
   * - trim
     - trim_target raised by half moves the trim code up, as predicted
   * - fb offsets (7 cases)
     - loop closed on the calibrated codes by valid_set, lock held for eight windows with the locked fb edge 300, 60 and 15 ps before, on, and 15, 60 and 300 ps after the logic's reference edge
   * - loss_jump
     - the logic's reference stepped by 3.2 counts a window against the loop's, lock cleared and loss set
   * - registers
     - override on the outputs, valid_set closing the loop on the codes, codes kept with override cleared, recal rerunning start-up to the calibrated codes
   * - fail
     - table 3 % below band 0 at the top of the range. cal_fail set, codes held, loop never closed.
   * - standby (15 cases)
     - standby in the vvar wait, oscillator start, each band search step and neighbour count, each coarse and fine trim count, closure, pump start and lock, with the checks of the sequence bench except the stopped ref_pfd, which stays inside the d_cosim wrapper

The bench was run once under signoff sim (signoff sim signoff/wrap.toml logic, model fitted at tt in that run, trim_target 644 from 2574). It printed failures = 4, cases = 29 and reset_unknowns = 0, with 259 checks in 2444 s of CPU and 1253 s of wall time on two cores, the fit included. The four failures are the standby cases in search 1, pair high, coarse up and trim down, which could not run. In each the model's time step collapsed to below 1 ps at the divider's second release after wake, and the run passed its guard of 120 s plus 8 ms a reference cycle, against about 40 s of CPU for a finished case. Every other check passed. An earlier run outside signoff, with the fit read from tests/cases/loop_fit_tt.json, stalled in the same four cases and passed the rest. After that run the model deck moved wrap_ctrl's outputs to 4.5 ns after the clock, and the bench now runs a stalled case once more at a 2 ns time step, as the model bench does. A second run under signoff sim then printed failures = 0, cases = 29 and reset_unknowns = 0, with 319 checks in 1940 s of CPU and 1111 s of wall time, the fit included. After the sequencer's arithmetic was split over cycles (section 8), a run at commit bd7bb2c under signoff sim printed failures = 0, cases = 29 and reset_unknowns = 0 again, with 319 checks in 1206 s of CPU and 706 s of wall time, the fit included. Its expected codes were band 6, trim 8 and tap 7, and the calibrating cases passed their checks of band 6 exactly and of tap and trim within one code. With the band search comparison inverted, the bench (outside signoff, same fit file, three cases) failed 12 checks in the startup and band0 cases, and band15 could not run for the same collapse.

Each case now ends at its last checked event. standby_lock and registers stop at the first lock after wake or recal, loss_jump once loss is set after the jump, and fail 9,100 cycles after cal_fail, where it ran 29,600 before. The cases start longest first, and WRAP_JOBS sets the number of workers (two by default). Outside signoff, with the tt fit of a signoff run read from file, the bench printed failures = 0, cases = 29 and reset_unknowns = 0 with 319 checks, in 433 s of CPU and 248 s of wall time on two workers, against 549 s and 348 s before. With the band search comparison inverted (a patched copy, same fit file) it printed failures = 107 over 21 cases, with no case that could not run.

8. Physical flow
================

flow/wrap_flow.py takes wrap_ctrl from the RTL to a routed and filled sky130hd layout with the stock OpenROAD-flow-scripts of the design machine ($FLOW_HOME), read in place. flow/config.mk holds the design settings and flow/wrap_ctrl.sdc the constraints, and every run starts afresh in build/flow/run. The flow repairs and times two corners in one session from the kit's own Liberty views: slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C). The kit has no view at 1.71 V and 125 C, so the slow view is taken at the next lower supply. The SDC derates every cell and net delay by 5 %, early and late. OR_SEED is fixed at 7, and NUM_CORES is the machine's core count unless FLOW_CORES sets it. The script fails unless the routed netlist holds exactly one clock gate, the instantiated clock_gate of the kit's sky130_fd_sc_hd__dlclkp cell. flow/free_clock_place.tcl sets dont_touch on free_buffer and ref_buffer before the floorplan, so that neither is removed or resized and port buffering leaves ref_pfd alone. flow/free_clock_cts.tcl leaves free_clk out of clock tree synthesis, which still builds the gated tree behind clock_gate, and releases ref_buffer, whose input the tree moves onto a leaf. flow/ref_buffer_cts.tcl keeps it again after the tree. The free branch then toggles one clkbuf_2 in standby instead of a tree of clkbuf_16 (doc/failures.rst, free reference clock tree in standby).

The constraints are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Ports or paths
     - Constraint
   * - ref_clk, fb
     - Clocks of 10 ns
   * - reg_we, reg_addr, reg_wdata
     - Input delay 2 ns after ref_clk
   * - Every output but ref_pfd
     - Output delay 2 ns before ref_clk
   * - rst_n, standby, and the fb count into the logic's domain
     - At most 5 ns, clock latency ignored, no hold check. The Gray bits then land well inside one fb cycle of each other.
   * - ref_pfd
     - The gated clock through ref_buffer, not constrained

The bench flow prints violations, the sum of the router's last DRC count, the nets that break the antenna rule at its last check, and the final max slew, capacitance and fanout violations. It also prints setup_slack_ns and hold_slack_ns, each the worst path over both corners on the flow's extracted parasitics, and power_mw. power_mw comes from openroad's report_power on the routed netlist with the platform's typical view (tt, 1.80 V, 25 C) and the same parasitics, with both clocks at 100 MHz, the gate open and every other input toggling 0.1 times a cycle, OpenSTA's default activity, which OpenSTA propagates through the logic. Every figure fails if its report or line is missing or unreadable, and tests/test_flow.py holds the readers to report excerpts in tests/cases/.

The results of one run of the bench (``signoff sim signoff/wrap.toml flow`` run as `python3 flow/wrap_flow.py` on the flow settings of commit 015b330, two cores on an idle machine, which wrote the committed routed netlist) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Limit
   * - violations
     - 0
     - 0
   * - setup_slack_ns
     - 0.7385 (slow), 4.498 at fast
     - at least 0
   * - hold_slack_ns
     - 0.1926 (fast), 0.642 at slow
     - at least 0
   * - power_mw
     - 7.38
     -
   * - Cells, flip-flops, clock gate
     - 5009, 580, 1
     -
   * - Design area
     - 48,458 um2, 46 % of the core
     -
   * - CPU and wall time
     - 1390 s, 13.1 minutes
     -

The worst setup path at the slow corner runs inside the neighbour decision, from the registered branch flag both_slow through the operand multiplexer and one adder to the zero and sign test that sets over. An earlier run (commit 3aee777) did all of the sequencer's arithmetic in one cycle and missed setup at the slow corner by 8.086 ns, with 1608 repair buffers and 7.4 minutes of repair. The sequencer now reads registers alone in every decision, with about one adder or comparison between flip-flops (section 1). This costs 109 flip-flops and adds a few cycles to the calibration, which runs for about 36,000 cycles (section 4). It removed most of the repair buffers, so the cell area is smaller than before.

The power figure is a bound from the default activity, because the register port and most of the datapath are idle while locked. With every input other than the clocks held, the netlist of commit 3aee777 gave 3.8 mW, the clock tree and the flip-flops' clock pins alone. That figure was not taken again for the present netlist. The loop bench's locked power adds the routed netlist's own supply current in lock, simulated on the kit's cells.

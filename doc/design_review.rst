.. ----------------------------------------------------------------------------
.. design_review.rst    faults found in the architecture, and their cover
.. ----------------------------------------------------------------------------

=====================
WRAP design review
=====================

1. Findings on the architecture
===============================

The architecture was worked through by hand before any circuit existed: headroom, range, stability and start-up at the worst corner, the logic's sequences and the CPU time of the longest run. Each fault below came with a failing case. The architecture was fixed for each, and no limit was eased. The last column names the test or run that covers the fault, or the later work that will, and says plainly where that cover is not built yet.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The logic's flip-flops clocked at 100 MHz in standby cost about 2.6 uA each, near 200 uA in all against 50 uA.
     - High
     - One kit clock gate stops the reference into wrap_ctrl and the pfd in standby. Only a two-flop wake synchroniser runs.
     - standby_current row (standby bench with the routed logic on the kit's cells), met at tt.
   * - 2
     - With the oscillator off, cml2cmos would sit at its trip point and draw current, or leave ck at mid-rail into div32.
     - High
     - en low opens every self-bias loop and clamps ck low and ckb high.
     - benches/buf_enable (ck and ckb at the rails, supply current). standby_current row.
   * - 3
     - The control node is unheld in standby, drifts with leakage, and C1 recovers at wake only through R1 x C1, so relock at ss_hot takes 2.9 to 3.1 us.
     - High
     - In standby the preset tap holds the control node through the ladder (hold), about 5 uA.
     - cp hold path in benches/cp_codes. The standby_hold command at ss_hot (outside CI) and the relock row (model).
   * - 4
     - Correcting 1 ns at a 2 MHz crossover with 80 MHz/V takes the pump node past its range, so relock is not linear and takes 3.2 to 3.5 us.
     - High
     - K_vco 120 MHz/V, Icp 1.33 mA, preset at the predicted lock voltage, pump range 0.35 to 1.35 V at ss_hot, and the model carries the fitted range.
     - Pump range in benches/cp_codes. relock (model) and settle (loop bench) rows.
   * - 5
     - The first TSPC stage is too slow at ss_hot (half a period at 3.28 GHz is 152 ps), and a divider that drops cycles misleads band search.
     - High
     - The first stage has lvt devices and its own sizing and must toggle at 3.6 GHz at ss_hot with the real buffer edge and stage 2 as load.
     - benches/div_first_stage at tt, ss_hot and ff_cold. lock_corners row.
   * - 6
     - With coarse counts and low K_vco, lock lands at 1.33 V at ff_cold and 0.397 V at ss_hot.
     - Medium
     - 2048-cycle counts with a final neighbour comparison, centre tap at 0.47 of vdd, K_vco at least 90 MHz/V.
     - K_vco per band in the vco bench. cold_start_vctrl row (model).
   * - 7
     - Trim at mid-rail measures a secant slope while lock can sit 0.36 V away, so fc falls to 1.28 to 1.46 MHz.
     - Medium
     - Trim in two steps, the second centred on the predicted lock voltage. Varactor slices at staggered bias.
     - bandwidth row (model).
   * - 8
     - An exact-count lock detector almost never sees 16 exact windows because the fb skew drifts across the sampling edge.
     - Medium
     - Lock on an error of at most one count, loss of lock at two or more, Gray-coded counter handed over after the window.
     - Logic bench cases with fb at a sweep of offsets from the sampling edge (fb_*ps).
   * - 9
     - Four binary trim bits cannot give both 3.5 : 1 and steps under 13 %.
     - Medium
     - Icp = I_unit x (8 + t[2:0]) x (1 + t3), 3.75 : 1 with steps of at most 12.5 %.
     - benches/cp_codes prints each code's current. tests/test_pump.py checks the ladder is monotonic, spans 3.5 : 1 and steps by at most 12.5 %.
   * - 10
     - A divider reset with its outputs low gives fb about 1 ns after release, so the detector corrects a 9 ns lead instead of a 1 ns lag.
     - Low
     - div32's reset state puts the first fb edge 32 input cycles after release, and the detector is enabled on the release edge.
     - benches/div32_reset prints the cycles to the first fb edge. The loop bench starts this way.
   * - 11
     - With MIM 11.5 % high and a narrowed band, adjacent bands overlap by only 29.3 %.
     - Low
     - Band width at least 3 band steps (K_vco 120 MHz/V).
     - band_overlap row (vco bench) at every corner.

Noise on the varactor bias vvar enters at the full K_vco (100 nV/sqrt(Hz) costs about 0.4 ps). It was raised without a failing row. vvar is filtered below 10 kHz, and the noise bench lists vvar's share (0.045 to 0.067 ps, an estimate from simulated sensitivities and device noise).

2. Cases from the second review
===============================

A second reading of the architecture raised three more cases, and all three held. The first two were shown by the shortest simulation that could show them. The third concerns the logic, which is not written yet, and was worked through by reading the sequence. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The varactor bias filter (time constant at least 16 us) is still charging when band search starts 0.64 us after the bias, so the first decisions can be a band or more off. In standby a decaying vvar would move the oscillator after wake.
     - High
     - The varactor taps hang on a ladder from the supply that stays on in standby, and the bias keeps vvar driven in standby. The taps settle in 168 us at tt and 218 us at ss_hot (benches/vvar_settle.sp), so the sequencer waits 32768 reference cycles (328 us) before band search.
     - vvar_settle row (schematic). The sequencer's 32768-cycle wait in wrap_ctrl and the model's vvar state (tap_tau in the fit).
   * - 13
     - The pump current came from the beta multiplier, so I_unit x R1 rose by 52 % from -40 C to 125 C (benches/trim_drift.py on the first bias). A loop trimmed cold and run hot would reach about 3.4 MHz against 2.4 MHz.
     - High
     - The pump's unit current comes from a small bandgap forced across res_high_po of R1's width, so it follows 1/R1. The drift is now -2.5 % at tt and within 3.3 % at every corner.
     - pump_temperature_drift row (schematic, within plus and minus 5 %). make trim-temperature (model, outside CI): tt holds both ways, ss trimmed hot misses cold (trim_temperature_model in signoff/pending).
   * - 14
     - Standby during band search or pump trim keeps unfinished codes, and wake goes straight to closing the loop, which cannot lock from four bands away.
     - High
     - A calibration-valid flag, cleared by reset and at the start of calibration and set only on success. Wake with the flag clear runs the whole start-up sequence (doc/wrap_ctrl.rst).
     - Logic bench cases with standby at each calibration step (standby_*).

3. Review of the first loop
===========================

The first transistor loop was read whole (netlists, benches and their measurements) with a few short pump runs and one loop rerun at tt, and the architecture was revised and read again. The findings continue the numbering above and are listed in the following table. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - lock_ok counted oscillator edges between fb edges, which is 32 for any working divider, and checked only the sign of the charge. Runs with the oscillator 40 MHz slow, 12.8 MHz slow or the tuning cut all passed.
     - High
     - Oscillator cycles are counted between reference edges, the magnitude of the phase error must fall over the ten cycles, and the net charge must reach half of Icp times the summed phase error.
     - tests/test_lock.py (the three failing runs give 0, a settling run gives 1). lock_typical and lock_corners rows.
   * - 16
     - After en or force release the pump's up side took 0.61 to 1.04 us to come within 5 %, so an enabled detector met 16 to 22 MHz of error.
     - High
     - The sources stay off in standby and force. The PMOS bias has an eight-unit diode and wider segment switches, so the worst wake is 0.44 to 0.57 us. The detector is enabled pump_wait (96 cycles) after the pump, and relock counts that wait.
     - cp_wake bench and the pump_wake row (at most 720 ns, every corner). relock row (model).
   * - 17
     - Trim cannot see the detector and pump's dynamic gain, 17 to 21 % below Icp, so fc landed at 1.58 to 1.65 MHz.
     - High
     - The model fit measures the gain at each corner (0.81 to 0.87 of Icp / 2 pi). trim_target (2406) carries the tt value, derived once in doc/wrap_ctrl.rst.
     - bandwidth row (model, fitted gain).
   * - 18
     - The charge a cycle in the tt loop run falls to zero near -29 ps, while pump_lock_offset reported -10.5 ps. The offset bench drove fb from two small inverters and icp from an ideal source.
     - High
     - The loop bench prints its fitted zero-charge phase (zero_charge_ps). pfd buffers ref and fb through a pair of 5/2 um inverters each, and fb_buf drives fb from the divider with 2/1 and 6/3 um inverters. The offset bench takes fb from the last two div32 stages and fb_buf, icp from bias and ref through the loop bench's reference driver (doc/failures.rst, charge law bent by fb's slow edge).
     - pump_lock_offset row (10.8, -9.8 and -8.7 ps worst at tt, ss_hot and ff_cold, schematic, outside CI). The settling run's settled phase, 3.7 ps at tt against 6.2 ps from pump_offset at the same control voltage. static_phase_error row (tt, 30 seeds).
   * - 19
     - The pump switches are single 80 um fingers with about 1 ns of gate time constant against 340 ps pulses.
     - Medium
     - Every steering and charge-return device in 10 um fingers, drains on the inner strips, so out and dum carry the same junction area.
     - pump_lock_offset, cp_codes and cp_wake rows. static_phase_error row.
   * - 20
     - coil_pi's winding resistance does not follow temperature, which takes the tail margin at ss_hot to about 1.7.
     - Medium
     - The winding resistance follows the top metal's temperature coefficient. The kit's res corner on the winding is pending (coil_res_corner).
     - tail_margin row at ss_hot (extracted core; 2.032 in the CI run of a3a29d5).
   * - 21
     - vco_design takes the Hopf current at mid-tune only and accepts unsettled transients.
     - Medium
     - The worst Hopf current over all 16 bands and five tuning points (band 15 at 0.35 V at ss_hot, 4 % over mid-tune). A transient whose amplitude still moves by more than 1 % is run to 120 ns, and fails the bench if it still moves.
     - tail_margin and kbm_amplitude rows. tests/test_vco_design.py.
   * - 22
     - Sources left on in force halve the forced offset, and trim runs out of range.
     - Medium
     - Sources off in force. A two-stage force amplifier and a cascoded offset current generator hold the offset within 0.71 % of I_unit x R_rep at taps 0, 7 and 15.
     - cp_wake bench, pump_force_offset (within 2 %) and pump_force_sources_off rows at every corner.
   * - 23
     - With lock at 1.096 V the trim forces up to 1.35 V, past the tuning knee, and fc lands at 2.34 to 2.60 MHz.
     - Medium
     - The neighbour comparison in band search keeps the band whose lock leaves the trim span below the knee. The model tabulates each band's tuning curve.
     - bandwidth row (model). The model bench's bandwidth_top_mhz figure with lock forced to the top of the window.
   * - 24
     - Override codes cannot set cal_valid, so wake reruns the 328 us start-up, and a relock after a full cold start carries thousands of cycles on the model's phase node.
     - Medium
     - A test bit (valid_set) sets cal_valid with the override codes. Relock runs as its own short deck from the override codes and settled taps.
     - relock row (model). Logic bench register case.
   * - 25
     - With vvar_wait shortened the taps are at 57 % of their final value, so a bench that compares codes with an uninterrupted calibration fails on correct logic.
     - Medium
     - A model parameter starts the taps settled. Only cold start starts them from zero with the full wait.
     - Logic bench standby cases in each calibration state. cold_start_vctrl row.
   * - 26
     - vco_core has no wire loads inside, and the high edge at ss_hot has about 120 fF a side of margin.
     - Medium
     - The core is drawn and extracted (about 90 fF on each output, 22 fF on a varactor gate and up to 41 fF on the largest bank plate, `signoff extract` at 1e2b88a), and every bench that holds vco_core simulates the extraction. Smaller fixed capacitor halves and longer bank plates keep the high edge over 3.28 GHz at ss_hot.
     - output_high, output_low and band_overlap on the extracted core. core_high in the drawn core's configuration.
   * - 27
     - One fb count over 2048 cycles is 1.5625 MHz, not 0.78 MHz.
     - Low
     - The logic's thresholds use 1.5625 MHz a count.
     - Logic bench lock and loss cases.
   * - 28
     - Band overlap is computed over 0.35 to 1.35 V while lock is held to 0.4 to 1.3 V.
     - Low
     - The vco bench prints the overlap over 0.4 to 1.3 V.
     - band_overlap_lock row (at least 30 %).
   * - 29
     - Supply pushing is not measured, and the taps and the tank's centre tap follow vdd (about 110 MHz/V, estimate).
     - Low
     - benches/pushing.py (`make pushing`) on the extracted core at the lock point, with the supply held 30 mV either side and with a 30 mV ripple at 100 MHz. The held figure is -70.7 to -83.7 MHz/V and the figure at 100 MHz -111.7 to -155.2 MHz/V over the corners, so 12.9 mV of ripple at 100 MHz gives a -40 dBc spur at ff_cold.
     - `make pushing` at each corner, outside CI (2.9 to 4.0 core-minutes a corner), figures in the README. tests/test_pushing.py.

4. Review after the whole specification's first pass
=====================================================

The design that first passed sign-off with every row was read whole, with a fresh clone's CI run. The findings on the sign-off run's time, on the make targets and on the detector's reference edge are listed in the following table. The others of that review are open in signoff/pending or in later work, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - A fresh clone's CI took 90 minutes against a 120-minute limit. The loop bench ran 52 minutes at tt, and the pump swap fault ran it again at tt.
     - High
     - The loop bench runs its ten cycles, its fit with the settling run and at tt the locked logic as three processes side by side. The pump swap fails pump_charge_gain on pump_offset at every corner. Transient decks run on KLU where it is faster, the flow's global routing derates met1 and met2, and the model decks lift the code models' input step limit. make test runs pytest and both configurations side by side.
     - doc/ci_times.rst from the fresh-clone run of b82b36c: make test 35.4 minutes, spec check 28.2, faults 7.1 (54 minutes in the run of fef6cd4 before the solver changes).
   * - 49
     - The plan's CI budget did not add up against the measured loop bench.
     - High
     - Every command bench writes its own CPU and wall time, and design/ci_times.py tabulates a run folder.
     - doc/ci_times.rst (211 core-minutes of command benches in the spec check, loop 64). tests/test_ci_times.py.
   * - 50
     - `make loop CORNER=tt` simulated the hand-written core without its extraction and chose band 9 where CI chose band 6.
     - Medium
     - Targets at a named corner run `signoff sim` on signoff/wrap.toml, and the others simulate build/extracted/vco_core.spice, each printing its route.
     - tests/test_make_targets.py. `make model-fit CORNER=tt` chose band 6.
   * - 51
     - ref_pfd left the logic through a delay cell. Its 158 ps edge put static phase error at 34 ps without mismatch at tt.
     - High
     - A kept clkbuf_16 drives ref_pfd.
     - static_phase_error rows with ref through the routed path, at every corner.

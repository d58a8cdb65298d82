# WRAP

WRAP is a 3.2 GHz clock-generator PLL, delivered as hard IP for systems on chip in SKY130 at 1.8 V. It multiplies a 100 MHz reference by 32 with a 2 MHz loop bandwidth, calibrates its own band and pump current, and has a standby state that parks the oscillator, pump and divider while it keeps its band and trim codes.

The oscillator is a tail-fed NMOS cross-coupled LC core with MOS varactors and a 4-bit MIM band bank. Its tail current is chosen from an Andronov-Hopf bifurcation analysis of the nonlinear tank model (L_t, R_t, -R_NL, C_t(v_t)), and its amplitude and tuning curves are predicted by Krylov-Bogoliubov-Mitropolsky averaging. Both are computed again from transistor benches at every corner and compared with transients, so the tail margin is a measured figure.

## 1. Block diagram

The signal path is shown below. Every block is one SPICE subcircuit in circuits/.

```
 ref 100 MHz ──►┌─────┐ up/dn ┌──────────┐ cpout ┌─────────────┐ vtune ┌──────────┐ outp/outn ┌──────────┐ ck ──► clk_out 3.2 GHz
                │ pfd ├──────►│ cp       ├──────►│ loop_filter ├──────►│ vco_core ├──────────►│ cml2cmos │
 fb ───────────►└─────┘       │ trim[3:0]│       └─────────────┘       │ band[3:0]│  coil_pi  │          ├─ ckb ─┐
  ▲                           │ p[3:0]   │                             └──────────┘           └──────────┘       │
  │                           └──────────┘                                                                       │
  └───────────────────── div32: five tspc_div2 stages ◄───────────────────────────────────────────────────────────┘
 bias (beta multiplier and a bandgap for the pump current) feeds vco_core, cp and cml2cmos
 varactor_bias (a ladder from vdd with filtered taps) sets the varactor gates of vco_core
```

## 2. Results

<!-- results: written by design/datasheet.py from a sign-off run; run it again in place of editing -->

The results of this section come from one whole run of `signoff run signoff/wrap.toml` at commit fd9ee20 (2026-12-24), which finished at 2026-12-24 12:22 UTC with SIGNOFF PASS and caught 4 of its 4 planted faults. The run of signoff/vco_core.toml beside it, at the same commit, ended with SIGNOFF PASS and caught 1 of its 1 planted fault. The source column names the netlists that a row was measured on. model is the loop model fitted at the same corner to the block benches, schematic means the blocks' SPICE netlists, extracted means the drawn vco_core with its capacitance-only extraction, and routed logic is the flow's routed wrap_ctrl. Each worst figure is followed by the worst figure at each other corner, or by the range of a row measured at one corner.

The rows of the specification are listed in the following table.

| Row | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| output_low | at most 3.12 GHz | 3.02 GHz (2.8598 at tt, 2.6917 at ss_hot) | ff_cold | schematic, vco_core extracted | vco |
| output_high | at least 3.28 GHz | 3.3302 GHz (3.4885 at tt, 3.6398 at ff_cold) | ss_hot | schematic, vco_core extracted | vco |
| band_overlap | at least 30 % | 59.045 % (64.761 at tt, 66.999 at ff_cold) | ss_hot | schematic, vco_core extracted | vco |
| tail_margin | at least 2 | 2.0322 (4.3637 at tt, 9.7208 at ff_cold) | ss_hot | schematic, vco_core extracted | vco_design |
| kbm_frequency | at most 1 % | 0.2677 % (0.2326 at tt, 0.0743 at ss_hot) | ff_cold | schematic, vco_core extracted | vco_design |
| kbm_amplitude | at most 15 % | 11.912 % (11.472 at ss_hot, 9.7633 at ff_cold) | tt | schematic, vco_core extracted | vco_design |
| bandwidth | at least 1.6, at most 2.4 MHz | 1.8084 MHz (2.0786 at tt, 2.0608 at ff_cold) | ss_hot | model | model |
| bandwidth_stretch | at least 1.8, at most 2.2 MHz | 1.8084 MHz (2.0786 at tt, 2.0608 at ff_cold) | ss_hot | model | model |
| phase_margin | at least 55 deg | 62.848 deg (63.92 at tt, 64.467 at ff_cold) | ss_hot | model | model |
| cold_start_vctrl | at least 0.4, at most 1.3 V | 0.96386 V (0.83587 at tt, 0.88404 at ss_hot) | ff_cold | model | model |
| relock | at most 3 us | 2.3095 us (2.2785 at ss_hot, 2.0895 at ff_cold) | tt | model | model |
| lock_typical | at least 1 | 1 | tt | schematic, vco_core extracted | loop |
| lock_corners | at least 1 | 1 (1 at ss_hot, 1 at ff_cold) | tt | schematic, vco_core extracted | loop |
| settle | at most 25 ps | 3.74 ps (0.54 at ss_hot, 1.7 at ff_cold) | tt | schematic, vco_core extracted | loop |
| model_agreement | at most 20 % | 2.67 % (2.54 at tt, 2.6 at ff_cold) | ss_hot | schematic, vco_core extracted | loop |
| locked_power | at most 36 mW | 18.796 mW | tt | schematic, vco_core extracted | loop |
| standby_current | at most 50 uA | 23.866 uA | tt | schematic, vco_core extracted | standby |
| reference_spur | at most -40 dBc | -77.948 dBc (-78.981 at tt, -81.239 at ss_hot) | ff_cold | schematic, vco_core extracted | pump |
| static_phase_error | at least -25, at most 25 ps | 18.637 ps (-12.305 to 18.637) | tt, 3sigma of 30 samples | schematic | pump_mismatch |
| jitter | at most 1.5 ps | 0.98251 ps (0.73413 at tt, 0.62406 at ss_hot) | ff_cold | schematic, vco_core extracted | noise |
| jitter_stretch | at most 1.2 ps | 0.98251 ps (0.73413 at tt, 0.62406 at ss_hot) | ff_cold | schematic, vco_core extracted | noise |
| logic_bench | at most 0 | 0 | tt | model | logic |
| logic_cases | at least 7 | 29 | tt | model | logic |
| logic_reset | at most 0 | 0 | tt | model | logic |
| flow_violations | at most 0 | 0 | tt | routed logic | flow |
| flow_setup | at least 0 ns | 0.7385 ns | tt | routed logic | flow |
| flow_hold | at least 0 ns | 0.1926 ns | tt | routed logic | flow |

The stretch rows gate nothing. bandwidth_stretch (at least 1.8, at most 2.2 MHz) is met with 1.8084 MHz at ss_hot, and jitter_stretch (at most 1.2 ps) is met with 0.98251 ps at ff_cold. Every row that gates the run is met.

The project's own rows guard single blocks. They are listed in the following table, from the same run.

| Row | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| divider_speed | at least 3.6 GHz | 5 GHz (6.875 at tt, 8.375 at ff_cold) | ss_hot | schematic | div_first_stage |
| divider_first_edge | at least 32, at most 32 | 32 (32 at ss_hot, 32 at ff_cold) | tt | schematic | div32_reset |
| buffer_clamp_ck | at most 10 % | 0.00031673 % (4.7576e-05 at tt, 2.211e-05 at ff_cold) | ss_hot | schematic | buf_enable |
| buffer_clamp_ckb | at least 90 % | 99.999 % (99.999 at tt, 100 at ss_hot) | ff_cold | schematic | buf_enable |
| pump_trim_ratio | at least 3.5 | 3.6985 (3.7041 at tt, 3.7076 at ff_cold) | ss_hot | schematic | cp_codes |
| pump_trim_step | at most 12.5 % | 12.247 % (12.234 at tt, 12.218 at ss_hot) | ff_cold | schematic | cp_codes |
| pump_range_low | at most 0.35 V | 0.29686 V (0.26744 at tt, 0.27036 at ff_cold) | ss_hot | schematic | cp_codes |
| pump_range_high | at least 1.35 V | 1.4009 V (1.4997 at tt, 1.4647 at ff_cold) | ss_hot | schematic | cp_codes |
| pump_temperature_drift | at least -5, at most 5 % | -3.3241 % (-2.457 at tt, -1.5958 at ss_hot) | ff_cold | schematic | trim_drift |
| ivco_wake | at most 1 % | 0.35175 % (0.28009 at tt, 0.16114 at ff_cold) | ss_hot | schematic | bias_wake |
| vvar_settle | at most 327 us | 243.7 us (188.48 at tt, 144.84 at ff_cold) | ss_hot | schematic | vvar_settle |
| static_phase_error_corners | at least -25, at most 25 ps | -22.069 ps (-13.349 at ff_cold) | ss_hot, 3sigma of 30 samples | schematic | pump_mismatch |
| pump_lock_offset | at least -15, at most 15 ps | 12.958 ps (-10.918 at ss_hot, -9.6857 at ff_cold) | tt | schematic | pump_offset |
| pump_charge_gain | at least 0.5 | 0.82007 (0.84133 at ss_hot, 0.82644 at ff_cold) | tt | schematic | pump_offset |
| band_overlap_lock | at least 30 % | 55.769 % (61.991 at tt, 64.506 at ff_cold) | ss_hot | schematic, vco_core extracted | vco |
| pump_wake | at most 720 ns | 561.77 ns (490.99 at tt, 428.18 at ff_cold) | ss_hot | schematic | cp_wake |
| pump_force_offset | at least -2, at most 2 % | -0.70613 % (-0.4649 at tt, -0.36964 at ff_cold) | ss_hot | schematic | cp_wake |
| pump_force_sources_off | at most 100 nA | 16.032 nA (0.11449 at tt, 0.15892 at ff_cold) | ss_hot | schematic | cp_wake |

The figures of the command benches that the text below quotes are listed in the following table, each from its bench's log in the same run.

| Figure | Unit | Bench | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Band chosen by calibration from a cold start | none | model | 6 | 2 | 11 |
| Pump trim chosen by calibration | none | model | 8 | 6 | 11 |
| Preset tap | none | model | 7 | 8 | 9 |
| Control voltage at lock | V | model | 0.83587 | 0.88404 | 0.96386 |
| Oscillator gain at lock | MHz/V | model | 143.93 | 131.54 | 119.39 |
| Bandwidth with lock forced to the window's top | MHz | model | 1.2689 | 1.2619 | 1.3289 |
| Analog supply power over ten locked cycles | mW | loop | 15.933 | 14.884 | 17.355 |
| Settled phase of the settling run | ps | loop | 3.48 | 0.45 | -1.18 |
| Settled phase of the model | ps | loop | 4.5 | -1.1 | -1.27 |
| Zero-charge phase of the ten transistor cycles | ps | loop | -4.83 | -5.2 | -23.47 |
| Control voltage ripple at the reference frequency | mV | pump | 0.15626 | 0.13184 | 0.21216 |
| Phase in lock after 60 reference cycles | ps | pump | 0.85664 | -2.9941 | -3.8971 |
| Routed logic power at default activity | mW | flow | 7.3817 | not run | not run |
| Impulse sensitivity, first harmonic (c1) | none | noise | 0.98148 | 0.9855 | 1.0913 |
| Impulse sensitivity, mean (c0) | none | noise | -0.051477 | -0.062662 | -0.045449 |
| Impulse sensitivity, rms (Gamma_rms) | none | noise | 0.69496 | 0.69829 | 0.77254 |

The noise bench's shares of the jitter from 10 kHz to 50 MHz are listed in the following table against their budgets. They are estimates from simulated sensitivities and device noise (schematic, vco_core extracted), and the reference's own noise is not included.

| Source | Budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| oscillator (pair, coil, bank and tail mirror) | 0.6 ps | 0.540 ps | 0.227 ps | 0.849 ps |
| pump and detector | 0.5 ps | 0.254 ps | 0.345 ps | 0.173 ps |
| filter resistors | 0.25 ps | 0.051 ps | 0.063 ps | 0.035 ps |
| bias block and varactor taps | 0.3 ps | 0.419 ps | 0.457 ps | 0.454 ps |
| divider and buffer | 0.2 ps | 0.065 ps | 0.077 ps | 0.087 ps |
| total | 0.9 ps | 0.734 ps | 0.624 ps | 0.983 ps |

In the standby bench at tt the routed wrap_ctrl (5009 cells, 580 flops) is parked with band 7, trim 8 and tap 7. Its 6 cells that the free reference moves run as routed, and the others are solved in 413 groups. The current is averaged over 16 reference cycles after 4. Its shares are listed in the following table against their budgets.

| Share | Figure | Budget |
|---|---|---|
| bias (core and bandgap) | 9.491 uA | 14 uA |
| pump with the preset ladder on hold | 5.003 uA | 5 uA |
| varactor ladder | 2.499 uA | 2.5 uA |
| logic | 6.856 uA | 8 uA |
| other analog leakage | 0.018 uA | 10 uA |
| total | 23.866 uA | 39.5 uA |

<!-- end of results -->

The static_phase_error row is sampled over 30 seeds at tt by its locked copy and at ss_hot and ff_cold by static_phase_error_corners. In pump_mismatch ref comes from ref_clk (200 ps edges, 50 ohm) through the routed wrap_ctrl's own cells up to ref_pfd (free_buffer, clock_gate, the gated tree and ref_buffer), with the other inputs on those nets as their Liberty pin capacitance. The seeds follow the device names, so the samples change whenever a device is renamed.

The flow bench runs the kit's stock OpenROAD flow on wrap_ctrl at the kit's slow (ss, 1.60 V, 100 C) and fast views with a 5 % derate, with each cell padded by one site in placement. Clock tree synthesis is told not to balance the free reference against the gated tree (doc/failures.rst, free reference clock tree in standby). The sequencer's arithmetic is split so that each cycle holds about one adder or comparison (doc/wrap_ctrl.rst section 8). The flow's own power figure at default activity (flow.power_mw) is an upper bound that locked_power does not use.

The locked_power row judges the sum of the analog blocks and the routed logic in lock, which the loop bench prints at tt as power_analog_mw, power_logic_mw and power_mw. The analog part is the transistor deck's supply over ten locked reference cycles. The logic part (design/locked_logic.py) first runs the routed wrap_ctrl netlist in Icarus from reset through calibration with codes band 7, trim 8, tap 7 until lock is set, with fb following ref_pfd by 0.1 ns, and prints every pin at both reference phases over ten cycles. A flop whose clock is its only moving pin is grouped with the others of the same cell and pin levels, and one flop of each group runs from a bench clock on its own ammeter and is counted as often as it occurs. The other moving cells run as routed on the kit's SPICE netlists with ref_clk at 100 MHz, and the resting cells are solved at their operating points in groups. The run fails unless every routed flop matches Icarus before each reference edge and every held flop keeps its level. The routed netlist carries no wire capacitance, so the logic's share is low, but the row would still hold with the flow's power figure in its place. The logic part is the loop bench's longest, so it runs at tt alone, the row's only corner.

The model bench calibrates from a cold start with the production registers, and wrap_ctrl in d_cosim picks the bands and trims of the bench figures table. The fitted pump gain is the slope of pump_offset's charge through the three sweep points nearest zero charge, the phase errors that the loop sees in lock. With lock forced to the top of the window the bandwidth falls well under the row's 1.6 MHz (bandwidth_top_mhz), which is why band search keeps lock below the tuning knee. The planted pump replica fault (R_rep at half length) fails bandwidth, and at ff_cold its calibration ends in cal_fail with the detector off, which the model bench reports as an open loop of 0 MHz (doc/failures.rst, planted pump replica fault at ff_cold). The tail margin at ss_hot is measured with the coil's winding on its own temperature model. At the kit's res high corner it would fall under 2 (coil_res_corner in signoff/pending).

The loop bench's ten transistor cycles start about 49 ps off lock, and its settling run starts 1 ns off on the codes that calibration chooses. The settling run takes fb from the fitted divider through fb_buf, the divider's own fb driver, so that the detector sees the product's fb edge (doc/failures.rst, settling run fb edge). It settles within 5 ps of pump_offset's zero-charge phase at the same control voltage. The loop's zero_charge_ps is a line through the ten cycles, extrapolated to zero charge, and reads lower than both.

The detector buffers ref and fb through one identical inverter pair each, whose delay grows with the edge time of its input. ref reaches it from ref_buffer, a clkbuf_16 that wrap_ctrl instantiates and the flow keeps, and fb from fb_buf, a 2/1 and 6/3 um inverter pair after the last divider stage. Their edges at the detector are 23 and 47 ps (20 to 80 %) at tt, 32 and 57 ps at ss_hot and 19 and 39 ps at ff_cold, in pump_mismatch without mismatch on the circuits of 015b330 (doc/failures.rst, reference edge from the routed logic). pump_lock_offset is measured with ref through the loop bench's reference driver, fb from the last two divider stages and fb_buf, and icp from the bias block.

The pump bench runs the core's stair deck for the four bands that band search visits, applies the logic's calibration rule to those curves and gets the codes of the model bench's cold start. The transistor detector, pump, filter and bias then run in lock with the fitted oscillator on the lock band's curve. After 60 reference cycles the phase must be steady, and the control voltage's ripple over the next 20 whole cycles gives each harmonic's spur as 20 log10(K_vco V_n / (2 n f_ref)), the narrow-band FM sideband. The ripple comes from the detector and pump without device mismatch or leakage on the control node.

The noise bench (benches/noise.py, with its equations in design/noise.py) runs at every corner. ngspice has no periodic noise analysis, so every figure of this bench is an estimate from simulated sensitivities and device noise. The bench first sets the loop as the pump bench does, with the fit's own runs for the pump's unit current, dynamic gain and reset pulse, the filter's values and each varactor tap's frequency weight. It then measures four paths on the extracted core at the lock band and voltage, and the edges of the detector, divider and buffer.

1. Oscillator. 32 differential charge kicks of 20 fC, eight cycles apart and a 1/32 cycle later each time, in one transient at 200 steps a cycle (trap), against a run with the same source at zero charge. Each kick's phase shift is read from the rising zero crossings 4 to 8 cycles after it. The impulse sensitivity is close to a cosine about the rising crossing (isf_c1, isf_c0 and isf_rms). .noise with outp and outn held at 16 points of the last cycle gives each device's current into the tank at f0 and its flicker at 10 kHz and 1 MHz, and the white and flicker terms follow Hajimiri's formulas with the cyclostationary density folded into Gamma.
2. Tail. Two runs with 1 uA out of and into ivco give the oscillator's frequency gain per ampere of tail current, and .noise with outp and outn held together gives the tail current's noise from the bias block and from the core's own mirror (doc/failures.rst, slow tail noise from the impulse sensitivity).
3. Pump. .noise with both pump sources on at the trimmed code and the output held at the lock voltage, scaled by the reset pulse's share of the reference period (its square for flicker), with the bias block feeding icp.
4. Control node. .noise of the filter with the pump open and the tuning input as its load, and of the varactor taps with the slices' gate resistors, each tap weighted by its measured frequency gain.

Reference-side paths are shaped by N H(s) and the others by 1 - H(s), from the loop at the calibrated codes, and the sum is integrated from 10 kHz to 50 MHz at 3.2 GHz. The budgets of the noise table are those of the architecture.

The core's tail is a 40 times copy of ivco, and ivco a 25 times copy of the beta multiplier's 4 uA branch, so the bias block's noise reaches the tank through the tail. ivco's mirror takes p2 through a 400 kohm, 5 pF low-pass (80 kHz) with its own wake cancel plate, and the ivco_wake row holds ivco within 1 % from 720 ns after wake (doc/failures.rst, bias noise through the tail mirror). Part of the bias share reaches the loop through icp into the pump. doc/plots/phase_noise.png shows each source at tt from the run named in its title.

The standby_current row comes from the standby bench with the extracted core, the other analog blocks from their schematics and the routed wrap_ctrl netlist on the kit's standard-cell SPICE netlists. The routed netlist is first parked in Icarus (cal_valid set, then standby), which gives every flop's state and every pin's level with ref_clk high and low. The cells whose pins move with the free reference run as routed beside wrap_top with ref_clk at 100 MHz. The other cells fall into groups of cell and pin levels, and one of each group is solved at its operating point and counted as many times as it occurs. Wire capacitance of the routed nets is not in the bench, so the logic's share is a low estimate. The planted fault standby_bias_on (tests/faults/standby_bias_on.patch, the bias enable left on in hold) is caught by this row.

The control node's hold was run at ss_hot with `python3 benches/standby_hold.py ss_hot` (run folder build/standby_hold_ss_hot, schematic with the parked logic's output levels as sources) before fb_buf and the ivco filter. Started on tap 7 (0.8016 V), it moved to 1.86 mV below the tap within 0.3 ms and stayed there to 1 ms, against half a tap step of 26.7 mV. Over that run ck stayed at 4 uV and ckb at 1.71 V, and the pump's output carried 1.7 nA. The command fails unless the node stays within half a tap step, ck under 10 % and ckb over 90 % of vdd and the pump's output under 100 nA. No failing case has been run through it yet.

Of the project's rows, only band_overlap_lock comes from a bench that holds vco_core. pump_wait is 96 reference cycles, and the pump_wake row holds the pump's wake to that wait less 25 %. The ivco_wake row holds the core's tail reference to 1 % (about 0.4 MHz of oscillator) before the pump runs. Everything not yet built or met is in signoff/pending, which CI prints. The block benches were also run once outside CI at four crossings of supply, temperature and passives, before fb_buf and the ivco filter, and doc/crossings.rst lists their results and misses.

### 2.1 Pump trim across temperature

Calibration sets band and trim at whatever temperature the part starts, and the codes are then held while the die moves to the other end of the range, in lock or in standby. `make trim-temperature` checks this on the model. It fits the model at -40 C and at 125 C for each process at its own corner supply and passives (tt at 1.8 V, ss at 1.71 V with res and cap high, ff at 1.89 V with res and cap low), with the extracted core and the other blocks from their schematics. In each run wrap_ctrl calibrates from a cold start at one end by its own band search and trim rule. The codes are then held at the other end, where lock is placed at the control voltage that brings the band's tabulated curve to 3.2 GHz, and bandwidth and phase margin are taken from that end's fit at that point. A relock from standby on the held codes is also run on that end's model, to show that the loop takes lock there and settles at the same control voltage. Both directions are run, because the trim lands on a grid of about 12.5 % at the trim end and the move then adds to it or takes from it. The runs are judged on the bandwidth, phase_margin and cold_start_vctrl rows, and the command fails on a miss.

The runs are given in the following table (model, run folder build/trim-temperature/runs, fits in build/trim-temperature/PROCESS_TEMP). The ss rows are from `make trim-temperature TRIM_PROCESSES=ss` on the resized detector (doc/failures.rst, detector latches and drivers at minimum size) and the present pump, bias and fitting code. The tt rows are from `make trim-temperature TRIM_PROCESSES="tt ss"` on the circuits with fb_buf before cp's helper cells and the detector's resize, and have not been run again since. Each pair of figures is at the trim end and then at the run end.

| Process and supply | Trim at | Run at | Band | Trim | Tap | vctrl at lock | K_vco | Bandwidth | Phase margin | Relock at run end |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V | -40 C | 125 C | 6 | 9 | 7 | 0.832, 1.011 V | 129.3, 115.8 MHz/V | 2.216, 1.921 MHz | 63.8, 63.9 deg | 2.30 us |
| tt, 1.8 V | 125 C | -40 C | 5 | 6 | 5 | 0.756, 0.578 V | 154.3, 129.7 MHz/V | 1.983, 1.765 MHz | 63.7, 64.7 deg | 2.55 us |
| ss, 1.71 V | -40 C | 125 C | 2 | 9 | 7 | 0.785, 0.881 V | 122.1, 131.5 MHz/V | 1.611, 2.086 MHz | 64.4, 61.3 deg | 2.13 us |
| ss, 1.71 V | 125 C | -40 C | 2 | 6 | 8 | 0.884, 0.781 V | 131.5, 122.1 MHz/V | 1.664, 1.279 MHz | 63.5, 64.8 deg | 2.85 us |

ss at 125 C is the ss_hot corner, and its trim end repeats the model bench there (band 2, trim 6, 0.884 V, 1.664 MHz). Both tt directions hold every row. The ss part trimmed at 125 C misses the bandwidth row at -40 C with 1.279 MHz. From 125 C to -40 C the fitted pump gain near zero charge falls from 0.813 to 0.678 of Icp / 2 pi, K_vco at the lock point falls 7 % and R1 8 %, and I_unit rises 4 %, so the bandwidth falls to 0.77 of its trimmed value. The window allows 0.67, but only with the trimmed bandwidth near 2.2 MHz, and calibration leaves ss at 1.61 to 1.66 MHz, because it measures K_vco x I_ref x R_rep and not the pump's dynamic gain (trim_temperature_model in signoff/pending, doc/failures.rst, bandwidth after a move from 125 C to -40 C). The resized detector moved the zero-charge phase at ss, -40 C from +31.1 to +23.9 ps without raising that gain. Every other figure is within its row, the control voltage stays between 0.578 and 1.011 V, and every relock settles within 1 mV of the table's lock point. The relock times at the run end (2.13 to 2.85 us) are given for information, and the relock row itself is judged at the trimmed corner.

Two earlier runs gave 1.572 MHz for tt trimmed at 125 C and run at -40 C (detector without fb_buf, a miss) and 1.286 MHz for the ss part (before the detector's resize). The ff pair has not been run. The fit at ff, 1.89 V, 125 C stops at its tuning-input check, which reads 0.542 pF at 1 MHz against 0.515 pF at 10 MHz, 5.3 % apart where the fit accepts 5 % (4.2 % at ff, -40 C). The ss miss and the ff pair keep trim_temperature_model in signoff/pending.

Each fit takes 10 to 12 core-minutes (589 and 530 s of CPU for ss at -40 and 125 C in the last run), and each run about 1.1 core-minutes. The model bench already exceeds its CI budget, so these runs stay a make target outside the sign-off configuration, and their results are recorded here. A fit is redone only when the drawn core, a circuit or a bench that it runs changes.

## 3. Drawn core

vco_core is the one block that WRAP draws. layout/vco_core.tcl places the kit's devices with Magic's own generators and wires them with straight metal written in the script, with the outp and outn halves mirrored about the tank's axis, and layout/vco_core.py checks its sizes against circuits/vco_core.sp before it draws. The pair sits at the top of the axis with the tail under its common source, the band switches and varactors follow down the axis, and the band, coupling and fixed capacitors form two mirrored columns joined by a metal 4 bus on each output. Each capacitor's top plate is contacted along a 2 um strip only, because a full contact put up to 27 fF of plate coupling on the outputs. `make layout` writes build/layout/vco_core.gds, extracts it with `signoff extract` (capacitance only) and prints the wiring capacitance and each band's shift at tt. signoff/vco_core.toml signs the core off with DRC in the kit's KLayout deck and Magic's full rules, LVS against the hand-written netlist, a planted layout fault, and the core_high row. signoff/wrap.toml gives vco_core its layout, so every bench that holds the core simulates the extraction.

The drawn core's figures are listed in the following table. Frequencies are of the extracted core with coil_pi and the cml2cmos input as load.

| Figure | Value | Run |
|---|---|---|
| Size | 87.0 x 169.2 um, 14,720 um2 | `signoff run signoff/vco_core.toml --only drc,lvs,faults` at this revision (vco_core.area_um2) |
| DRC, LVS, layout fault | no errors, match, fault caught | the same run |
| Wiring capacitance, all nets | 798 fF | `signoff extract` at this revision |
| Wiring on outp and outn | 90.2 and 89.8 fF, 20.1 fF of it between them | `signoff extract` at this revision |
| Wiring on a varactor gate, on the largest bank plate | 22.3 fF, 39.6 to 41.0 fF | `signoff extract` at this revision |
| core_high (at least 3.28 GHz) | 3.489 GHz at tt, 3.331 at ss_hot, 3.643 at ff_cold | `signoff run signoff/vco_core.toml` in the CI run of commit b76f489 |
| Shift from schematic at tt | -4.9 % at the top of band 0, -2.2 % at the bottom of band 15 | `make layout` at commit 7895c59 |

The supply pushing of the extracted core is measured at its lock point by `make pushing` (benches/pushing.py). The bench finds the band and control voltage that give 3.2 GHz at the corner and holds that control voltage against ground. It then runs the supply 30 mV either side of the corner's value, read over 40 to 60 ns, and in a third run puts a 30 mV sine at 100 MHz on the supply. The bias block runs from the same supply, so the tail and buffer currents move with vdd as they do in the product. With ideal 100 uA and 50 uA sources in its place the tt figures were -77.0 MHz/V held and -139.4 MHz/V at 100 MHz, so the bias adds about 6 MHz/V. The held figure is smaller in magnitude because at low rates the varactor gates sit at fixed fractions of vdd from their filtered taps, while above a few MHz they follow the tank's centre tap, which is vdd, through their coupling plates. The ripple column is the supply ripple at 100 MHz that gives a -40 dBc reference spur through the figure at 100 MHz (narrow-band FM). Against the -55 dBc budget of the reference spur the same figure allows 2.3 mV at ff_cold. A 15 mV ripple at tt gave -145.4 MHz/V, so the figure is linear at these levels. The bench costs 2.9 to 4.0 core-minutes a corner and is not part of the sign-off run.

The figures are listed in the following table. They come from the `make pushing` runs of commit 7b27ea2 in build/pushing/CORNER, on the extracted core with the other blocks from their netlists.

| Corner | Lock band, control voltage | Pushing, held | Pushing at 100 MHz | Ripple for -40 dBc |
|---|---|---|---|---|
| tt | 6, 0.868 V | -83.7 MHz/V | -145.1 MHz/V | 13.8 mV |
| ss_hot | 2, 0.892 V | -70.7 MHz/V | -111.7 MHz/V | 17.9 mV |
| ff_cold | 11, 0.981 V | -82.3 MHz/V | -155.2 MHz/V | 12.9 mV |

The ports are listed in the following table.

| Port | Use |
|---|---|
| outp, outn | tank outputs, to coil_pi and cml2cmos |
| vtune | control voltage from loop_filter |
| f1, f2, f3 | filtered varactor gate taps from varactor_bias |
| t1 | bank off-plate tap from varactor_bias |
| b0 to b3 | band code, b0 the least bit |
| iref | 100 uA tail reference from bias (tail 40 times it) |
| en | oscillator enable |
| vdd, vss | supply |

The layout is shown in doc/plots/vco_core_layout.png.

## 4. Use

Two commands run the design on a fresh machine. Each builds its own Python environment under build/ on first use.

Every target that simulates the oscillator uses the drawn core, so its figures match the sign-off run. A sign-off bench at a named corner (tt, ss_hot or ff_cold) runs through `signoff sim` on signoff/wrap.toml, which extracts build/layout/vco_core.gds itself. Every other run extracts the core first with `signoff extract signoff/vco_core.toml vco_core` and simulates build/extracted/vco_core.spice with the other cells from circuits/. A run stops with an error when that extraction is missing or holds no wiring capacitance. Each target prints one line that names its route before it starts, and each depends on the drawn GDS.

The two commands are listed in the following table.

| Command | What it runs | vco_core |
|---|---|---|
| `make loop CORNER=tt` | the main job: `signoff sim` of bench loop in build/loop/CORNER, with three parts side by side: the whole transistor deck for ten reference cycles from lock, the model fit with the settling run and the step against the model, and at tt the routed logic's locked power | extracted by signoff |
| `make test` | the pytest suite and `signoff run` on every configuration in signoff/, side by side with a log each in build/test, then the pending list | extracted by signoff |

The other targets are listed in the following table.

| Command | What it runs | vco_core |
|---|---|---|
| `make vco-design CORNER=ss TEMP=125` | design/vco_design.py: Hopf current, averaging results and their comparison with transients for all 16 bands. At a named corner without TEMP it is `signoff sim` of bench vco_design in build/vco_design/CORNER, and the same table is printed from that run. | build/extracted, or extracted by signoff at a named corner |
| `make model-fit CORNER=ff` | model/fit.py: the model fit from the block benches at a corner, each value beside the block figure that it came from | build/extracted |
| `make wake CORNER=tt` | benches/wake.py: standby and relock on the model fitted at the corner, with doc/plots/relock.png | build/extracted |
| `make trim-temperature` | model fits at -40 and 125 C for tt, ss and ff (or the processes in TRIM_PROCESSES), then calibration at each end with the codes held at the other, judged on the bandwidth, phase margin and lock window rows | build/extracted |
| `make noise CORNER=tt` | `signoff sim` of bench noise in build/noise/CORNER, then doc/plots/phase_noise.png from that run. It exits with signoff's status, so a missed jitter row fails it after the plot is drawn. | extracted by signoff |
| `make pushing CORNER=tt` | benches/pushing.py: supply pushing at the lock point, held and at 100 MHz, in build/pushing/CORNER | build/extracted |
| `make layout` | draws vco_core, extracts it and prints its wiring capacitance and each band's shift from schematic to extraction at tt | schematic and extraction, compared |
| `make plots` | doc/plots/ from the tt benches of the last sign-off run, and the layout plot from the drawn core | extracted by signoff |
| `make flow` | the OpenROAD flow of wrap_ctrl on sky130hd at the slow and fast corners in build/flow/run, then its violations, worst slacks and power | none |
| `make datasheet` | doc/datasheet.rst from the last whole run of `signoff run signoff/wrap.toml` in build/signoff/wrap (spec/table.md, spec/values.csv and report.json), named by its commit. Without that run it stops and names the missing file, and does not start the run, which takes about an hour. | none |
| `python3 flow/wrap_flow.py --report-only --write-netlist` | the figures of the last flow run, and flow/wrap_ctrl_routed.v written from its routed netlist for the standby bench | none |
| `python3 benches/standby_hold.py ss_hot` | the control node held on the preset tap over 1 ms of standby, with ck, ckb and the pump's output current | schematic (circuits/vco_core.sp) |

The logic's own runs are `signoff sim signoff/wrap.toml logic` (the logic bench around the model fitted at tt on the extracted core) and the pytest files tests/test_rtl_*.py (reset test, sequence bench in Icarus and Verilator, synthesis in yosys). Run directly, `python3 benches/logic.py` fits the model on the schematic core.

The project needs the sign-off command `signoff`, which is installed on the design machines with ngspice 45, OpenVAF, Icarus Verilog, Verilator, yosys, Magic, Netgen, KLayout and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

### 4.1 Run time

doc/ci_times.rst gives each bench's time at each corner and each fault's rerun from the fresh-clone CI run of fd9ee20, written by design/ci_times.py from the run folder (`python3 design/ci_times.py build/signoff/wrap`). Every command bench writes its CPU and wall time into its run folder. In that run make test took 98.7 minutes (5922 s) on an 8-core machine, against a target of 50, so the run time is open (ci_time in signoff/pending). The command benches took 618 core-minutes, where the run of b82b36c took 211, because every bench took about 2.5 times its earlier CPU on the machine that day and pump_mismatch, with the routed reference path and its two sampled corners, took 115. Every transient deck runs on KLU except where a deck runs .noise or where KLU was slower (doc/failures.rst section 20).

## 5. Layout of the project

The project is arranged in the following folders.

| Folder | Contents |
|---|---|
| circuits/ | one block a file, with the parents div32 and wrap_top |
| model/ | the fitted model: the OpenVAF oscillator with its divider, the fitted pump, the deck writer with wrap_ctrl in d_cosim, and the fit; the first-cut behavioural blocks that benches/loop.py --model still uses |
| rtl/ | wrap_ctrl in SystemVerilog, with its benches in tb/ |
| layout/ | the script that draws vco_core in Magic, and its size check against the netlist |
| design/ | Python for the oscillator design, measurements, corner headers, crossing runs, the trim runs across temperature and plots |
| benches/ | ngspice decks and command benches of the blocks, most of them run by signoff |
| signoff/ | the configurations of WRAP and of the drawn core, the locked limits and the pending list |
| tests/ | pytest, with cases/ (inputs written here) and faults/ (planted bugs) |
| doc/ | design review, wrap_ctrl datasheet, failure notes, crossing results and plots, and datasheet.rst once `make datasheet` has written it |
| .ci/ | the CI script, run |

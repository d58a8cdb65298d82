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

The figures below come from one whole run of `signoff run signoff/wrap.toml` by `.ci/run` in a fresh clone of commit b76f489 (2026-12-22 and 23, 64 minutes for make test), at tt, ss_hot and ff_cold (spec/table.md and spec/values.csv of that run; doc/datasheet.rst is generated from the same files). In that run every bench that holds vco_core simulates its extraction (capacitance only) with the other blocks from their SPICE netlists; signoff's table labels such rows "on the schematic" because the other cells are. Each figure says whether it comes from the extracted core, the schematic, or the model fitted at the same corner to those block benches. Each worst value is given with the corner where it fell. The run ended with SIGNOFF OPEN for wrap: every built row was met, the two that failed (static_phase_error and jitter) stand in signoff/pending, and all four planted faults were caught. vco_core ended with SIGNOFF PASS.

The specification's rows are listed in the following table.

| Row | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| output_low | at most 3.12 GHz | 3.020 GHz (2.860 at tt, 2.692 at ss_hot) | ff_cold | extracted core | vco |
| output_high | at least 3.28 GHz | 3.330 GHz (3.489 at tt, 3.640 at ff_cold) | ss_hot | extracted core | vco |
| band_overlap | at least 30 % | 59.0 % (64.8 at tt, 67.0 at ff_cold) | ss_hot | extracted core | vco |
| tail_margin | at least 2 | 2.032 (4.364 at tt, 9.721 at ff_cold) | ss_hot | extracted core and tank model | vco_design |
| kbm_frequency | at most 1 % | 0.278 % | ff_cold | extracted core and tank model | vco_design |
| kbm_amplitude | at most 15 % | 11.9 % | tt | extracted core and tank model | vco_design |
| bandwidth | 1.6 to 2.4 MHz | 1.765 MHz (2.037 at tt, 2.049 at ff_cold) | ss_hot | model | model |
| phase_margin | at least 55 deg | 63.1 deg (64.0 at tt, 64.5 at ff_cold) | ss_hot | model | model |
| cold_start_vctrl | 0.4 to 1.3 V | 0.964 V (0.836 at tt, 0.884 at ss_hot) | ff_cold | model | model |
| relock | at most 3 us | 2.31 us (2.30 at ss_hot, 2.09 at ff_cold) | tt | model | model |
| lock_typical, lock_corners | 1 | 1 at every corner | all | extracted core, other blocks schematic | loop |
| settle | at most 25 ps | 10.5 ps (1.9 at tt, 9.6 at ss_hot) | ff_cold | transistor detector, pump and filter with fitted oscillator | loop |
| model_agreement | at most 20 % | 3.45 % (1.76 at ss_hot, 2.0 at ff_cold) | tt | model against the settling run | loop |
| locked_power | at most 36 mW | 15.83 mW (analog blocks only) | tt | extracted core, other blocks schematic | loop |
| logic_bench, logic_cases, logic_reset | 0, at least 7, 0 | 0 failures in 29 cases, 0 unknowns | tt | RTL around the model | logic |
| reference_spur | at most -40 dBc | -73.9 dBc (-77.1 at tt, -77.6 at ss_hot) | ff_cold | transistor detector, pump, filter and bias with fitted oscillator | pump |
| static_phase_error | -25 to 25 ps, mean plus and minus 3 sigma of 30 seeds | -37.1 ps at tt, missed (mean plus 3 sigma -1.1 ps) | tt | schematic | pump_mismatch |
| standby_current | at most 50 uA | 48.43 uA | tt | schematic analog blocks, extracted core, routed logic netlist on the kit's cells | standby |
| jitter | at most 1.5 ps | not built | | | noise |
| flow_violations, flow_hold | 0, at least 0 ns | 0 violations, hold 0.187 ns at fast | fast | routed logic | flow |
| flow_setup | at least 0 ns | 0.706 ns at slow | slow | routed logic | flow |

The flow bench runs the kit's stock OpenROAD flow on wrap_ctrl at the kit's slow (ss, 1.60 V, 100 C) and fast views with a 5 % derate. Clock tree synthesis is told not to balance the free reference against the gated tree (doc/failures.rst, free reference clock tree in standby). The sequencer's arithmetic is split so that each cycle holds about one adder or comparison (doc/wrap_ctrl.rst section 8); before that split it missed setup at the slow corner by 8.086 ns. In that run the routed logic took 6.886 mW at default activity (flow.power_mw), which is not yet in locked_power (locked_power_logic in signoff/pending).

The planted pump replica fault (R_rep at half length) now fails bandwidth at every corner: at ff_cold its calibration ends in cal_fail with the detector off, and the model bench reports that open loop as bandwidth 0 MHz (doc/failures.rst, planted pump replica fault at ff_cold). The stretch bandwidth row (1.8 to 2.2 MHz) is missed at ss_hot with 1.765 MHz. The tail margin at ss_hot holds with 1.6 % to spare, with the coil's winding on its own temperature model; at the kit's res high corner it would fall under 2 (coil_res_corner in signoff/pending). The averaged frequency takes the core's first-harmonic capacitance from a drive that leaves the outputs' common mode free on the coil (doc/failures.rst, averaged frequency on the extracted core).

The model bench calibrates from a cold start with the production registers: wrap_ctrl in d_cosim picks band 6, trim 8 at tt, band 2, trim 6 at ss_hot and band 11, trim 11 at ff_cold. With lock forced to the top of the window the bandwidth falls to 1.23 to 1.32 MHz (bandwidth_top_mhz), which is why band search keeps lock below the tuning knee. The loop bench's ten transistor cycles run from a 49 ps start, and its settling run starts 1 ns off on the codes that calibration chooses. The settling run compares 350 reference cycles before the step, because at ss_hot the phase is still on the slow tail of the R1 C1 zero after 200 (25.5 ps then). The settling run's reference corners are now written to 1 fs; on a 10 ps grid they had jittered the reference edges past 1 us, which had held settle at 6.6 to 15.9 ps and model_agreement near 10 % in earlier runs (doc/failures.rst, reference edges on a 10 ps grid).

The pump bench runs the core's stair deck for the four bands that band search visits, applies the logic's calibration rule to those curves and gets the codes of the model bench's cold start (band 6, trim 8 at tt, band 2, trim 6 at ss_hot, band 11, trim 11 at ff_cold). The transistor detector, pump, filter and bias then run in lock with the fitted oscillator on the lock band's curve, started at its lock voltage with fb on the reference edge. After 60 reference cycles the phase is steady within 0.6 ps, and the control voltage's ripple over the next 20 whole cycles gives each harmonic's spur as 20 log10(K_vco V_n / (2 n f_ref)), the narrow-band FM sideband. The first harmonic is the largest at every corner, with 0.20 mV of ripple at tt and ss_hot and 0.34 mV at ff_cold, so the row holds the -55 dBc budget with about 19 dB to spare. The ripple comes from the detector and pump without device mismatch or leakage on the control node. A 50 kohm leak planted on the pump output in a copy (about 17 uA) gave -49.9 dBc at tt, and the bench failed that run because its phase was still moving after 60 cycles. The bench takes 3.1 to 3.9 core-minutes a corner, of which the core's stair runs are 1.8 to 2.2.

signoff judges the static phase error row at tt, where the CI run gave -37.1 to -1.1 ps. The bench was also run outside CI with `signoff sim signoff/wrap.toml pump_mismatch -j 2` at commit 690325c on the schematics, at tt and at ss_hot and ff_cold. Each sample seeds the kit's device mismatch from its own seed, and the 27 seeds that finished in an earlier tt run (build/mm_tt1) repeated there to the last digit. The bench takes fb from the divider's last stage and icp from bias, and finds the phase error of zero net charge at 0.85 V. Its figures are given in the following table.

| Corner | Mean | Sigma | Mean minus 3 sigma | Mean plus 3 sigma | Seeds, least and greatest |
|---|---|---|---|---|---|
| tt | -19.1 ps | 6.0 ps | -37.1 ps | -1.1 ps | -30.0 to -6.6 ps |
| ss_hot | -38.3 ps | 7.2 ps | -59.8 ps | -16.7 ps | -51.7 to -22.9 ps |
| ff_cold | -18.6 ps | 4.4 ps | -31.7 ps | -5.5 ps | -26.6 to -10.1 ps |

The row is missed at every corner. Most of the mean comes from fb's slow edge, which the detector's input buffers (not built yet) are meant to remove, and the spread alone exceeds the 15 ps budget at tt and ss_hot (doc/failures.rst, static phase error with the divider's fb edge). The same samples put the bias's icp at 80 uA with a sigma of 8.3 uA at tt, which trim absorbs.

The standby_current row comes from the standby bench in that CI run (the same 48.43 uA as its first run with these flow settings at commit 263c289), with the extracted core, the other analog blocks from their schematics and the routed wrap_ctrl netlist on the kit's standard-cell SPICE netlists. The routed netlist is first parked in Icarus (codes band 7, trim 8, tap 7 with cal_valid, then standby), which gives every flop's state and every pin's level with ref_clk high and low. The 9 cells whose pins move with the free reference run as routed beside wrap_top, with ref_clk at 100 MHz, and the current is averaged over 16 reference cycles after 4. The other cells of the 5144 fall into 457 groups of cell and pin levels, and one of each group is solved at its operating point and counted as many times as it occurs. A flat deck of the whole netlist was tried first and took over 18 GB in nine minutes, so it was stopped. The shares are given in the following table against the standby budget.

| Share | Figure | Budget |
|---|---|---|
| bias (core and bandgap) | 9.49 uA | 14 uA |
| pump with the preset ladder on hold | 5.00 uA | 5 uA |
| varactor ladder | 2.50 uA | 2.5 uA |
| logic | 31.42 uA (0.06 uA of it in resting cells) | 8 uA |
| other analog leakage | 0.014 uA | 10 uA |
| total | 48.43 uA | about 40 uA |

The analog blocks meet their budget with 17.0 uA. The row holds with 1.6 uA to spare, and the logic takes four times its share. Clock tree synthesis no longer balances the four synchroniser flops against the gated tree, so the free reference passes three clkbuf_16 (a root and two leaves, one leaf also driving the clock gate) in place of 20 (doc/failures.rst, free reference clock tree in standby), and these still toggle at 100 MHz with the gate closed. Wire capacitance of the routed nets is not in the bench, so the logic's figure is a low estimate and the margin may not survive it (standby_logic_share in signoff/pending). With the bias enable planted on hold in a copy (tests/faults/standby_bias_on.patch, a fault of the sign-off configuration) the bench at commit 031fd13 gave 286.6 uA, with 247.7 uA in the bias (`signoff sim` of the standby bench at tt in a patched copy); on the earlier netlist it gave 434.8 uA. A pump enable planted on hold alone moved nothing (17.01 uA for the analog blocks in an operating point), because the pump's mirrors take their current from the bias, which is off. The bench takes about 2.5 minutes on two cores.

The control node's hold was run at ss_hot with `python3 benches/standby_hold.py ss_hot` (run folder build/standby_hold_ss_hot, schematic with the parked logic's output levels as sources). Started on tap 7 (0.8016 V), it moved to 1.86 mV below the tap within 0.3 ms and stayed there to 1 ms, against half a tap step of 26.7 mV. Over that run ck stayed at 4 uV and ckb at 1.71 V, the pump's output carried 1.7 nA and the supply drew 16.3 uA. The command fails unless the node stays within half a tap step, ck under 10 % and ckb over 90 % of vdd and the pump's output under 100 nA, the bound of pump_force_sources_off. No failing case has been run through it yet.

The project's own rows guard the blocks that the design reviews named. They are listed in the following table, from the same run; none of these benches holds vco_core except band_overlap_lock.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| divider_speed | at least 3.6 GHz | 5.0 GHz | ss_hot | div_first_stage |
| divider_first_edge | exactly 32 cycles | 32 | every corner | div32_reset |
| buffer_clamp_ck, buffer_clamp_ckb | ck under 10 %, ckb over 90 % of vdd | 0.0003 %, 99.999 % | ss_hot, ff_cold | buf_enable |
| pump_trim_ratio | at least 3.5 | 3.70 | ss_hot | cp_codes |
| pump_trim_step | at most 12.5 % | 12.25 % | ff_cold | cp_codes |
| pump_range_low, pump_range_high | 0.35 V or lower, 1.35 V or higher | 0.297 V, 1.401 V | ss_hot | cp_codes |
| pump_temperature_drift | within 5 % | -3.3 % | ff_cold | trim_drift |
| vvar_settle | at most 327 us | 244 us | ss_hot | vvar_settle |
| pump_lock_offset | within 15 ps | -10.2 ps | ff_cold | pump_offset |
| pump_wake | at most 720 ns | 562 ns | ss_hot | cp_wake |
| pump_force_offset | within 2 % | -0.70 % | ss_hot | cp_wake |
| pump_force_sources_off | at most 100 nA | 16.9 nA | ss_hot | cp_wake |
| band_overlap_lock | at least 30 % | 55.8 % | ss_hot | vco (extracted core) |

pump_wait is 96 reference cycles, and the pump_wake row holds the pump's wake to that wait less 25 %. pump_lock_offset is measured with ref from two small inverters (a 158 ps edge); with the loop bench's 36 ps reference edge the same detector gives -33.7 ps at tt in a run outside signoff, so that row holds only for the slow edge (pump_offset_reference_edge in signoff/pending). Everything not yet built or met is in signoff/pending, which CI prints. The block benches were also run once outside CI at four crossings of supply, temperature and passives, and doc/crossings.rst lists their results and misses.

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

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | the main job: the whole transistor deck for ten reference cycles from lock, then the model fit, the settling run and the step against the model |
| `make test` | the pytest suite, then `signoff run` on every configuration in signoff/, then the pending list |

The other targets are listed in the following table.

| Command | What it runs |
|---|---|
| `make vco-design CORNER=ss TEMP=125` | Hopf current, averaging results and their comparison with transients for all 16 bands |
| `make model-fit CORNER=ff` | the model fit from the block benches at a corner, each value beside the block figure that it came from |
| `make wake CORNER=tt` | standby and relock on the model, with doc/plots/relock.png |
| `make pushing CORNER=tt` | supply pushing of the extracted core at its lock point, held and at 100 MHz, in build/pushing/CORNER |
| `make layout` | draws vco_core, extracts it and prints its wiring capacitance and each band's shift from schematic to extraction at tt |
| `make plots` | doc/plots/ from the last tt runs, and the layout plot from the drawn core |
| `make flow` | the OpenROAD flow of wrap_ctrl on sky130hd at the slow and fast corners in build/flow/run, then its violations, worst slacks and power |
| `make datasheet` | doc/datasheet.rst from the last whole run of `signoff run signoff/wrap.toml` in build/signoff/wrap (spec/table.md, spec/values.csv and report.json), named by its commit. Without that run it stops and names the missing file, and does not start the run, which takes about an hour. |
| `python3 flow/wrap_flow.py --report-only --write-netlist` | the figures of the last flow run, and flow/wrap_ctrl_routed.v written from its routed netlist for the standby bench |
| `python3 benches/standby_hold.py ss_hot` | the control node held on the preset tap over 1 ms of standby, with ck, ckb and the pump's output current |

The logic's own runs are `python3 benches/logic.py` (the logic bench around the model) and the pytest files tests/test_rtl_*.py (reset test, sequence bench in Icarus and Verilator, synthesis in yosys). The target noise is not built yet and fails when called.

The project needs the sign-off command `signoff`, which is installed on the design machines with ngspice 45, OpenVAF, Icarus Verilog, Verilator, yosys, Magic, Netgen, KLayout and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

## 5. Layout of the project

The project is arranged in the following folders.

| Folder | Contents |
|---|---|
| circuits/ | one block a file, with the parents div32 and wrap_top |
| model/ | the fitted model: the OpenVAF oscillator with its divider, the fitted pump, the deck writer with wrap_ctrl in d_cosim, and the fit; the first-cut behavioural blocks that benches/loop.py --model still uses |
| rtl/ | wrap_ctrl in SystemVerilog, with its benches in tb/ |
| layout/ | the script that draws vco_core in Magic, and its size check against the netlist |
| design/ | Python for the oscillator design, measurements, corner headers, crossing runs and plots |
| benches/ | ngspice decks and command benches of the blocks, most of them run by signoff |
| signoff/ | the configurations of WRAP and of the drawn core, the locked limits and the pending list |
| tests/ | pytest, with cases/ (inputs written here) and faults/ (planted bugs) |
| doc/ | design review, wrap_ctrl datasheet, failure notes, crossing results and plots, and datasheet.rst once `make datasheet` has written it |
| .ci/ | the CI script, run |

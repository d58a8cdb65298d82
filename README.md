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
 bias (beta multiplier and a bandgap for the pump current) feeds vco_core, cp and cml2cmos, and sets vvar
```

## 2. Results

The figures below are from one whole run of `signoff run signoff/wrap.toml` by `.ci/run` in a fresh clone, at tt, ss_hot and ff_cold (spec/table.md of that run). Every figure comes from the schematic, with kit devices, junction areas and estimated wire loads. Nothing is extracted yet, and the model rows are not built. Each worst value is given with the corner where it fell.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| output_low | at most 3.12 GHz | 3.054 GHz | ff_cold | vco |
| output_high | at least 3.28 GHz | 3.361 GHz | ss_hot | vco |
| band_overlap | at least 30 % | 63.6 % | ss_hot | vco |
| tail_margin | at least 2 | 3.18 | ss_hot | vco_design |
| kbm_frequency | at most 1 % | 0.80 % | ff_cold | vco_design |
| kbm_amplitude | at most 15 % | 10.2 % | ss_hot | vco_design |
| lock_typical | 1 | 1 | tt | loop |
| lock_corners | 1 | 1 at every corner | all | loop |
| locked_power | at most 36 mW | 14.75 mW (analog blocks only) | tt | loop |
| bandwidth, phase_margin, cold_start_vctrl, relock | see limits | not built (model) | | model |
| settle, model_agreement | see limits | not built (settling run) | | loop |
| standby_current, reference_spur, static_phase_error, jitter | see limits | not built | | standby, pump, pump_mismatch, noise |
| logic and flow rows | see limits | not built (wrap_ctrl) | | logic, flow |

The project's own rows guard the blocks that the design reviews named. They are listed in the following table.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| divider_speed | at least 3.6 GHz | 5.0 GHz | ss_hot | div_first_stage |
| divider_first_edge | exactly 32 cycles | 32 | every corner | div32_reset |
| buffer_clamp_ck, buffer_clamp_ckb | ck under 10 %, ckb over 90 % of vdd | 0.0003 %, 99.999 % | ss_hot, ff_cold | buf_enable |
| pump_trim_ratio | at least 3.5 | 3.70 | ss_hot | cp_codes |
| pump_trim_step | at most 12.5 % | 12.25 % | ff_cold | cp_codes |
| pump_range_low, pump_range_high | 0.35 V or lower, 1.35 V or higher | 0.297 V, 1.398 V | ss_hot | cp_codes |
| pump_temperature_drift | within 5 % | -3.3 % | ff_cold | trim_drift |
| vvar_settle | at most 327 us | 218 us | ss_hot | vvar_settle |
| pump_lock_offset | within 15 ps | -10.5 ps | ff_cold | pump_offset |

In the loop bench the reference edge is placed 49 ps ahead of fb when the detector is enabled. In the same run the transistor loop brought this to 4.5 ps in ten reference cycles at tt (doc/plots/lock.png), to -30.3 ps at ss_hot and to 19.5 ps at ff_cold. The spread is that of the untrimmed loop gain at trim code 8, which pump trim is there to remove. Everything not yet built or met is in signoff/pending.

## 3. Use

Two commands run the design on a fresh machine. Each builds its own Python environment under build/ on first use.

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | the main job: the whole transistor deck for ten reference cycles from lock, with its lock figures |
| `make test` | the pytest suite of the design code, then `signoff run` on every configuration in signoff/, then the pending list |

`make vco-design CORNER=ss TEMP=125` prints the Hopf current, the averaging results and their comparison with transients for all 16 bands at a corner. `make plots` redraws doc/plots/ from the last tt runs. The targets model-fit, noise, layout, wake and datasheet are not built yet and fail when called.

The project needs the sign-off command `signoff`, which is installed on the design machines with ngspice 45, OpenVAF and the sky130A PDK under $PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints.

## 4. Layout of the project

The project is arranged in the following folders.

| Folder | Contents |
|---|---|
| circuits/ | one block a file, with the parents div32 and wrap_top |
| model/ | the OpenVAF oscillator with its divider, the behavioural detector, pump, filter and bias, and the model fit |
| rtl/ | wrap_ctrl in SystemVerilog, with its benches in tb/ |
| design/ | Python for the oscillator design, measurements, corner headers, crossing runs and plots |
| benches/ | ngspice decks and command benches of the blocks, most of them run by signoff |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, with cases/ (inputs written here) and faults/ (planted bugs) |
| doc/ | design review, wrap_ctrl datasheet, failure notes, crossing results and plots |
| .ci/ | the CI script, run |

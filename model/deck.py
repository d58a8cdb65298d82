# ----------------------------------------------------------------------------
# deck.py    model decks from a fit and a scenario
# ----------------------------------------------------------------------------
"""Model decks of WRAP from a fit dict and a scenario.

The deck holds the tabulated oscillator with its divider and the detector's
phase error (model/vco_div.va), the fitted pump (model/cp_fitted.sp), the
filter at the fit's values and, with logic, wrap_ctrl through d_cosim and
Verilator. Without logic the codes are fixed and the enables come from
sources, which is the form the loop bench's step comparison uses.

Times are in seconds. Reference edges are at REF_START + k / FREF, and the
detector sees them LOGIC_DELAY later, after the logic's clock gate; div_rst
and en_pfd are driven with that same delay in both forms, so a zero phase
error means fb's edge at the detector's reference edge.
"""
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
FREF        = 100e6
PERIOD      = 1 / FREF
NDIV        = 32
REF_START   = 5e-9          # first reference rising edge, d_osc's half period
BRIDGE_IN   = 1e-12         # adc_bridge delay, the least it takes
COSIM_DELAY = 4.5e-9        # wrap_ctrl clock to output, above any time step
BRIDGE_RISE = 50e-12        # dac_bridge ramp of every logic output
LOGIC_DELAY = BRIDGE_IN + COSIM_DELAY + BRIDGE_RISE / 2
WIRE        = 20e-15        # wire load on cpout and vtune, as in wrap_top
FB_SHARP    = 10            # fb edges of about 350 ps, counted only
INPUT_STEP  = 10            # V, code-model input step an iteration, above any node

# Bits of the logic's input and output vectors, most significant first. The
# outputs' digital nodes take the suffix _d and their bridged analog nodes
# the bare name.
INPUTS  = (["ref_d", "fb_d", "rst_n", "standby", "reg_we"]
           + [f"addr{bit}" for bit in range(3, -1, -1)]
           + [f"wdata{bit}" for bit in range(15, -1, -1)])
OUTPUTS = ([f"band{bit}" for bit in range(3, -1, -1)]
           + [f"trim{bit}" for bit in range(3, -1, -1)]
           + [f"tap{bit}" for bit in range(3, -1, -1)]
           + ["force_tap", "offp", "offn", "hold", "en_bias", "en_vco", "en_buf",
              "en_cp", "en_pfd", "div_rst", "cal_valid", "cal_fail", "lock", "loss"])
STIMULUS = ["rst_n", "standby", "reg_we"] + INPUTS[5:]

# Outputs taken into the analog deck
ANALOG = [name for name in OUTPUTS if name != "en_buf"]

SAVE = ["v(fb)", "v(perr)", "v(cpout)", "v(vtune)"]
LOGIC_SAVE = ["v(en_pfd)", "v(lock)", "v(cal_valid)", "v(cal_fail)"]

WRAPPER = """\
// ----------------------------------------------------------------------------
// wrap_ctrl_top.v    wrap_ctrl with one input and one output vector
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// vlnggen reorders a module's ports, so d_cosim gets two vectors only.
// reg_rdata stays inside, because the co-simulation shim tests output bits
// with a 32-bit shift and reads bits 31 and up wrongly. ref_pfd stays inside
// too: the detector's reference is in the oscillator model, and each of its
// edges would cut the analog time step.
module wrap_ctrl_top (
    input  wire [24:0] i,
    output wire [25:0] o
);
    wire [15:0] rdata;
    wire        ref_pfd;

    wrap_ctrl core (
        .ref_clk(i[24]), .fb(i[23]), .rst_n(i[22]), .standby(i[21]),
        .reg_we(i[20]), .reg_addr(i[19:16]), .reg_wdata(i[15:0]),
        .reg_rdata(rdata), .ref_pfd(ref_pfd), .band(o[25:22]),
        .trim(o[21:18]), .tap(o[17:14]), .force_tap(o[13]), .offp(o[12]),
        .offn(o[11]), .hold(o[10]), .en_bias(o[9]), .en_vco(o[8]),
        .en_buf(o[7]), .en_cp(o[6]), .en_pfd(o[5]), .div_rst(o[4]),
        .cal_valid(o[3]), .cal_fail(o[2]), .lock(o[1]), .loss(o[0]));
endmodule
"""


class DeckError(RuntimeError):
    pass


@dataclass
class Scenario:
    """One model run.

    name          run name; the deck is NAME.sp and its data NAME.dat
    stop          end of the transient, s
    logic         True: wrap_ctrl in d_cosim sets codes and enables.
                  False: fixed codes, oscillator and pump on from the start,
                  divider released and detector enabled at release
    band, trim, tap
                  fixed codes (logic False)
    release       reference cycle whose edge releases div_rst and enables
                  the detector (logic False)
    writes        register writes (cycle, address, data), logic True; each
                  is set up at the falling edge before the reference edge of
                  its cycle
    reset_cycles  rst_n low for this many reference cycles from the start
    standby       windows (enter cycle, wake cycle) of the standby input
    vctrl         initial control voltage on cpout, the filter's C1 and
                  vtune, V; None starts them at 0 V
    taps_settled  True starts the varactor taps at their final value; False
                  starts them at the fitted fraction still missing after
                  the supply comes up
    phase_error   fb's delay against the reference, s, applied from release
    ref_step      reference delay step, s, taken at step_cycle's edge
                  (logic False)
    step_cycle    reference cycle of the step
    save          vectors written to NAME.dat, time first
    max_step      largest time step, s; under fb's shortest half period, so
                  that the logic sees every fb edge, and under COSIM_DELAY
    stop_when     condition that ends the run early, for example
                  "v(lock) > 0.9"; stop still bounds the run
    """
    name: str
    stop: float
    logic: bool = True
    band: int = 7
    trim: int = 8
    tap: int = 7
    release: int = 2
    writes: list = field(default_factory=list)
    reset_cycles: int = 3
    standby: list = field(default_factory=list)
    vctrl: float = None
    taps_settled: bool = True
    phase_error: float = 0.0
    ref_step: float = 0.0
    step_cycle: int = 0
    save: list = None
    max_step: float = 4e-9
    stop_when: str = None


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------
def build_osdi(workdir):
    """Compile the oscillator model into workdir; return the .osdi path."""
    target = Path(workdir) / "vco_div.osdi"
    target.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["openvaf", str(ROOT / "model" / "vco_div.va"), "-o", str(target)],
                              capture_output=True, text=True, timeout=300)
    except FileNotFoundError as exc:
        raise DeckError("openvaf is not installed") from exc
    if done.returncode != 0 or not target.is_file():
        raise DeckError("openvaf failed: " + (done.stdout + done.stderr)[-400:])
    return target


def kit_verilog():
    """Functional Verilog of the kit's standard cells, for the clock gate."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" \
        / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise DeckError("kit Verilog not found: " + ", ".join(missing))
    return files


def build_logic(workdir, rtl=ROOT / "rtl"):
    """Build wrap_ctrl for d_cosim into workdir; return the library path.

    The library is named after the wrapper, the first .v file given to
    vlnggen.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "wrap_ctrl.sv" for path in sources):
        raise DeckError(f"no wrap_ctrl.sv in {rtl}")
    (workdir / "wrap_ctrl_top.v").write_text(WRAPPER)
    if shutil.which("verilator") is None:
        raise DeckError("verilator is not installed")
    arguments = ["ngspice", "vlnggen", "--", "-DFUNCTIONAL", "-DUNIT_DELAY=",
                 "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "wrap_ctrl_top",
                 "wrap_ctrl_top.v"] + [str(path) for path in kit_verilog()] \
        + [str(path) for path in sources]
    done = subprocess.run(arguments, cwd=workdir, capture_output=True, text=True, timeout=1200)
    (workdir / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = workdir / "wrap_ctrl_top.so"
    if done.returncode != 0 or not library.is_file():
        raise DeckError(f"vlnggen failed; see {workdir / 'vlnggen.log'}: "
                        + (done.stdout + done.stderr)[-400:])
    return library


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------
def _check(fit):
    keys = ["vdd", "levels", "bands", "cin", "tap_sensitivity", "tap_tau", "tap_deficit0",
            "iunit", "pump_gain", "zero_charge", "vmin", "vmax", "force_offset", "wake",
            "r1", "c1", "c2", "r3", "c3"]
    missing = [key for key in keys if key not in fit]
    if missing:
        raise DeckError("fit lacks " + ", ".join(missing))
    if not 0 < fit["tap_deficit0"] <= 1.5:
        raise DeckError(f"tap_deficit0 {fit['tap_deficit0']!r} is not a fraction of the settled taps")
    levels = list(fit["levels"])
    if len(levels) != 9:
        raise DeckError(f"fit has {len(levels)} tuning levels, the model takes 9")
    steps = [b - a for a, b in zip(levels, levels[1:])]
    if min(steps) <= 0 or max(steps) - min(steps) > 1e-6:
        raise DeckError("tuning levels must be evenly spaced and rising")
    bands = {int(band): row for band, row in fit["bands"].items()}
    if sorted(bands) != list(range(16)):
        raise DeckError(f"fit has bands {sorted(bands)}, the model takes 0 to 15")
    for band, row in bands.items():
        if len(row) != 9 or min(row) <= 0:
            raise DeckError(f"band {band}: tuning row must hold 9 positive frequencies")
    return levels, bands


def ref_edge(cycle):
    """Time of reference edge number cycle at the source, s."""
    return REF_START + cycle * PERIOD


def oscillator_card(fit, name="wrap_osc", taps_settled=True, phase_error=0.0,
                    ref_step=0.0, step_time=0.0, sharp=FB_SHARP):
    """.model line of the oscillator and divider (model/vco_div.va).

    The instance takes the nodes fb perr vtune en en_bias rst en_pfd b0 b1 b2
    b3 vdd vss. perr is the detector's phase error in ns against reference
    edges LOGIC_DELAY after the source's, for model/cp_fitted.sp. sharp sets
    fb's edges (about 3.5 ns / sharp from 10 to 90 %); a deck whose detector
    is drawn from transistors wants sharp edges (100), the model deck counts
    fb only and runs faster with soft ones.
    """
    levels, bands = _check(fit)
    values = [f"fnom={FREF * NDIV:.6g}", f"ndiv={NDIV}", f"fref={FREF:.6g}",
              f"ref_edge={REF_START + LOGIC_DELAY:.6g}",
              f"phase_error={phase_error:.6g}",
              f"level0={levels[0]:.6g}", f"step={levels[1] - levels[0]:.6g}",
              f"cin={fit['cin']:.6g}",
              f"tap_sensitivity={fit['tap_sensitivity']:.6g}",
              f"tap_tau={fit['tap_tau']:.6g}",
              f"tap_deficit={0 if taps_settled else fit['tap_deficit0']:.6g}",
              f"ref_step={ref_step:.6g}", f"step_time={step_time:.6g}",
              f"sharp={sharp:.6g}"]
    for band in range(16):
        values += [f"f{band}_{j}={frequency:.10g}" for j, frequency in enumerate(bands[band])]
    lines = [f".model {name} vco_div"]
    for start in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[start:start + 6]))
    return "\n".join(lines)


def pump_parameters(fit):
    """Parameters of model/cp_fitted.sp from the fit."""
    return (f"iunit={fit['iunit']:.6g} gain={fit['pump_gain']:.6g} zero={fit['zero_charge']:.6g} "
            f"fref={FREF:.6g} vmin={fit['vmin']:.6g} vmax={fit['vmax']:.6g} "
            f"voff={fit['force_offset']:.6g} wake={fit['wake']:.6g}")


def filter_parameters(fit):
    """Parameters of model/loop_filter_behavioural.sp from the fit."""
    return " ".join(f"{key}={fit[key]:.6g}" for key in ("r1", "c1", "c2", "r3", "c3"))


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def stimulus_rows(scenario):
    """Rows (time, {signal: level}) of the logic's inputs, in time order."""
    events = {}

    def put(cycle, signal, level):
        time = max(ref_edge(cycle) - PERIOD / 2, 0.0)
        events.setdefault(time, {})[signal] = level

    put(0, "rst_n", 0)
    put(scenario.reset_cycles, "rst_n", 1)
    for enter, wake in scenario.standby:
        if wake <= enter:
            raise DeckError(f"standby window {enter} to {wake} ends before it starts")
        put(enter, "standby", 1)
        put(wake, "standby", 0)
    for cycle, address, data in scenario.writes:
        if not (0 <= address < 16 and 0 <= data < 65536):
            raise DeckError(f"register write {address}, {data} out of range")
        if cycle <= scenario.reset_cycles + 2:
            raise DeckError(f"register write in cycle {cycle} comes before reset is over")
        put(cycle, "reg_we", 1)
        for bit in range(4):
            put(cycle, f"addr{bit}", (address >> bit) & 1)
        for bit in range(16):
            put(cycle, f"wdata{bit}", (data >> bit) & 1)
        put(cycle + 1, "reg_we", 0)
    level = {signal: 0 for signal in STIMULUS}
    rows = []
    for time in sorted(events):
        level.update(events[time])
        rows.append((time, dict(level)))
    return rows


def stimulus_text(scenario):
    lines = ["* time " + " ".join(STIMULUS)]
    for time, level in stimulus_rows(scenario):
        lines.append(f"{time:.6e} " + " ".join(f"{level[signal]}s" for signal in STIMULUS))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def _ramp(name, node, time, rising=True, high="{vdd}"):
    start, end = ("0", high) if rising else (high, "0")
    return (f"{name} {node} 0 pwl(0 {start} {time - BRIDGE_RISE / 2:.6g} {start} "
            f"{time + BRIDGE_RISE / 2:.6g} {end})")


def write(fit, scenario, workdir, osdi=None, library=None):
    """Write the deck (and the logic's stimulus) into workdir; return its path.

    osdi and library are the built oscillator model and logic library; they
    are built into workdir when not given.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    _check(fit)
    if scenario.stop <= 0 or scenario.max_step <= 0:
        raise DeckError("stop and max_step must be positive")
    # d_cosim cuts back an analog step that ends more than its delay after
    # a logic output. The cut has hung whole runs (ss_hot and ff_cold cold
    # starts, with a 200 ps delay), so the delay is kept above every step.
    if scenario.logic and scenario.max_step >= COSIM_DELAY:
        raise DeckError(f"max_step must stay below the logic's {COSIM_DELAY * 1e9:g} ns delay")
    osdi = Path(osdi).resolve() if osdi else build_osdi(workdir)
    vdd = float(fit["vdd"])
    step_time = ref_edge(scenario.step_cycle) + LOGIC_DELAY if scenario.ref_step else 0.0
    save = scenario.save or (SAVE + (LOGIC_SAVE if scenario.logic else []))

    lines = [f"* WRAP model, {scenario.name}",
             f".include {ROOT / 'model' / 'cp_fitted.sp'}",
             f".include {ROOT / 'model' / 'loop_filter_behavioural.sp'}",
             f".param vdd={vdd:.6g}",
             "",
             "* supply",
             "Vdd     vdd  0 {vdd}",
             ""]

    if scenario.logic:
        library = Path(library).resolve() if library else build_logic(workdir / "logic")
        (workdir / f"{scenario.name}.stim").write_text(stimulus_text(scenario))
        lines += [
            "* wrap_ctrl, with every bridge delay set",
            f".model bridge_in adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
            f"rise_delay={BRIDGE_IN:.3g} fall_delay={BRIDGE_IN:.3g})",
            f".model bridge_out dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
            f"t_rise={BRIDGE_RISE:.3g} t_fall={BRIDGE_RISE:.3g})",
            f".model stimulus d_source(input_file=\"{scenario.name}.stim\")",
            f".model wrap_ctrl d_cosim(simulation=\"{library}\" delay={COSIM_DELAY:.3g})",
            "* The reference is a digital clock, so that its edges set no analog",
            "* breakpoints; the detector's reference is inside the oscillator model.",
            f".model ref_clock d_osc(cntl_array=[-1 1] freq_array=[{FREF:.6g} {FREF:.6g}] "
            f"duty_cycle=0.5 init_phase=0 rise_delay={BRIDGE_IN:.3g} fall_delay={BRIDGE_IN:.3g})",
            "Vcntl   ref_cntl 0 0",
            # XSPICE limits a code model's analog input to 0.1 V of change an
            # iteration by default, so each fb edge at the bridge took about
            # ten extra Newton iterations. The limit is lifted above the
            # supply. The logic bench's startup case and the model bench's
            # cold start at tt gave the same codes, events and lock voltage.
            f".options convabsstep={INPUT_STEP:g}",
            "Aref    ref_cntl ref_d ref_clock",
            "Afb     [fb] [fb_d] bridge_in",
            "Astim   [" + " ".join(STIMULUS) + "] stimulus",
            "Actrl   [" + " ".join(INPUTS) + "]",
            "+       [" + " ".join(name + "_d" for name in OUTPUTS) + "] wrap_ctrl",
            "Aout    [" + " ".join(name + "_d" for name in ANALOG) + "]",
            "+       [" + " ".join(ANALOG) + "] bridge_out",
            ""]
        node = {name: name for name in ANALOG}
    else:
        release = ref_edge(scenario.release) + LOGIC_DELAY
        node = {"en_vco": "vdd", "en_bias": "vdd", "en_cp": "vdd", "force_tap": "0",
                "offp": "0", "offn": "0", "hold": "0", "div_rst": "div_rst",
                "en_pfd": "en_pfd"}
        for name, code in (("band", scenario.band), ("trim", scenario.trim),
                           ("tap", scenario.tap)):
            if not 0 <= code < 16:
                raise DeckError(f"{name} code {code} out of range")
            for bit in range(4):
                node[f"{name}{bit}"] = "vdd" if (code >> bit) & 1 else "0"
        lines += ["* fixed codes; release and detector enable on one reference edge",
                  _ramp("Vrst", "div_rst", release, rising=False),
                  _ramp("Vpfd", "en_pfd", release),
                  ""]

    lines += [
        "* oscillator and divider",
        oscillator_card(fit, taps_settled=scenario.taps_settled,
                        phase_error=scenario.phase_error, ref_step=scenario.ref_step,
                        step_time=step_time),
        "Nosc    fb perr vtune {en_vco} {en_bias} {div_rst} {en_pfd} "
        "{band0} {band1} {band2} {band3} vdd 0 wrap_osc".format(**node),
        "",
        "* detector, pump and filter",
        "Xcp     perr {en_pfd} {trim0} {trim1} {trim2} {trim3} {tap0} {tap1} {tap2} {tap3}".format(**node),
        "+       {force_tap} {offp} {offn} {hold} {en_cp} cpout vdd 0 cp_fitted ".format(**node)
        + pump_parameters(fit),
        "Xlf     cpout vtune 0 loop_filter " + filter_parameters(fit),
        f"Cw_cp   cpout 0 {WIRE:.3g}",
        f"Cw_vt   vtune 0 {WIRE:.3g}",
        ""]
    vctrl = scenario.vctrl if scenario.vctrl is not None else 0.0
    lines.append(f".ic v(cpout)={vctrl:.5f} v(xlf.zero)={vctrl:.5f} v(vtune)={vctrl:.5f}")
    lines += ["",
              ".control",
              f"pre_osdi {osdi}",
              "set num_threads=1",
              "set wr_singlescale",
              "set numdgt=15",
              "option method=trap"]
    if scenario.stop_when:
        lines.append(f"stop when {scenario.stop_when}")
    lines += [f"tran {scenario.max_step / 10:.4g} {scenario.stop:.6g} 0 {scenario.max_step:.4g}",
              f"wrdata {scenario.name}.dat " + " ".join(save),
              "rusage totcputime",
              ".endc",
              ".end",
              ""]
    path = workdir / f"{scenario.name}.sp"
    path.write_text("\n".join(lines))
    return path

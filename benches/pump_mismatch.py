#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_mismatch.py    zero-charge phase of one mismatch sample
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import cp_wake, kit, pump, spice           # noqa: E402
from design import pfd_measure, ref_path, standby      # noqa: E402

PERIOD    = 10e-9
EDGE      = 50e-12
REF_EDGE  = 200e-12
REF_OHMS  = 50
START     = 7e-9
RESET_END = 1e-9
ENABLE_AT = START - 2.5e-9
WARMUP    = 2
HOLD      = 2
PHASES_PS = [-30, -10, 10, 30]
CONTROL   = 0.85
WINDOW    = 0.2 * PERIOD
MAX_STEP  = 250e-12
TRTOL     = 1
WIRE      = 20e-15
I_UNIT    = 83e-6
CELLS     = ["tspc_div2", "fb_buf", "pfd", "cp", "loop_filter", "bias"]
PUMP_PINS = ["t0", "t1", "t2", "t3", "p0", "p1", "p2", "p3", "force", "offp", "offn",
             "hold", "en"]


# ----------------------------------------------------------------------------
# Drivers
# ----------------------------------------------------------------------------
# ref comes from the routed logic's own cells between ref_clk and ref_pfd,
# with every other cell on those nets as its load. fb is the divider's last
# stage, clocked by a copy of stage 4's output buffer with stage 4's 5 fF of
# wire, so that fb has the edge and drive of div32.
DRIVERS = [
    *kit.DRIVE,
    ".subckt stage4 in out vdd vss",
    "XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
    "XPQ out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
    "XNQ out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 "
    "pd=2.08 ps=2.08",
    ".ends stage4",
]


def pwl(transitions, stop, start_level, edge=EDGE):
    """Piecewise-linear source from (mid-edge time, new level) pairs."""
    level = start_level
    points = [(0.0, level)]
    for when, new in sorted(transitions):
        if when - edge / 2 <= points[-1][0]:
            raise pump.PumpError(f"edge at {when:g} s overlaps the one before")
        points += [(when - edge / 2, level), (when + edge / 2, new)]
        level = new
    points.append((stop, level))
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def schedule(phases_ps):
    """Reference rises, the source phase of each, and the measured edge of
    each block."""
    rises, offsets, measured = [], [], []
    t = START
    for phase in [0.0] * WARMUP:
        rises.append(t)
        offsets.append(phase * 1e-12)
        t += PERIOD
    for phase in phases_ps:
        for _ in range(HOLD):
            rises.append(t)
            offsets.append(phase * 1e-12)
            t += PERIOD
        measured.append(t - PERIOD)
    return rises, offsets, measured, t


def clock_sources(vdd, rises, offsets, stop, skew):
    """ref and stage-4 sources. skew is the fb delay less the ref delay from
    source to detector pin, so that the pins differ by the offsets."""
    ref, q4 = [], []
    for rise, offset in zip(rises, offsets):
        ref += [(rise, vdd), (rise + PERIOD / 2, 0.0)]
        fb = rise + offset - skew
        q4 += [(fb - PERIOD / 2, vdd), (fb - PERIOD / 4, 0.0), (fb, vdd), (fb + PERIOD / 4, 0.0)]
    return [f"Vref ref_src 0 {pwl(ref, stop, 0.0, REF_EDGE)}",
            f"Vq4 q4_src 0 {pwl(q4, stop, 0.0)}",
            f"Vrst rst 0 {pwl([(RESET_END, 0.0)], stop, vdd)}",
            f"Ven en_src 0 {pwl([(ENABLE_AT, vdd)], stop, 0.0)}"]


def reference(workdir, routed=standby.ROUTED):
    """The kit cell file and deck lines of the routed reference path."""
    cells_file, path_lines = ref_path.routed(workdir, routed)
    return cells_file, [f"Rref ref_src ref_clk {REF_OHMS:g}", *path_lines("ref_clk", "ref")]


def front_end(reference_lines):
    """Reference path, divider stage and detector, enabled at ENABLE_AT."""
    return [*reference_lines, "Cw_ref ref 0 5f",
            "Xq4 q4_src q4 vdd 0 stage4", "Cw_q4 q4 0 5f",
            "Xdiv q4 q5 rst vdd 0 tspc_div2", "Cw_q5 q5 0 2f",
            "Xfb q5 fb vdd 0 fb_buf", f"Cw_fb fb 0 {WIRE:g}",
            "Xen en_src en_pfd vdd 0 drive",
            "Xpfd ref fb up upb dn dnb en_pfd vdd 0 pfd"] + \
           [f"Cw_{pin} {pin} 0 5f" for pin in ("up", "upb", "dn", "dnb")]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def step_control(stop):
    # The step follows the truncation error at trtol=1, with only a loose
    # cap. A fixed 20 ps cap left about 1 ps of step noise in the zero-charge
    # phase and spent most of its points between edges. KLU gave the same
    # waveform to the last written digit on seed 1 at tt, in 17 % less CPU.
    return [f"option trtol={TRTOL:g} klu", f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e}"]


def delay_deck(header, netlist, vdd, ref):
    """Detector inputs alone, to find the source-to-pin delays of ref and fb."""
    rises, offsets, _, _ = schedule([])
    stop = rises[-1] + PERIOD
    lines = ["pump_mismatch: ref and fb delays", f".include {header}", f".include {netlist}",
             f".include {ref[0]}", *DRIVERS, f"Vdd vdd 0 {vdd:g}"]
    lines += clock_sources(vdd, rises, offsets, stop, 0.0)
    lines += front_end(ref[1])
    lines += [".control", "set num_threads=1", "set wr_singlescale", *step_control(stop),
              "wrdata delay_wave.txt v(ref) v(fb)", ".endc", ".end"]
    return "\n".join(lines) + "\n", rises


def charge_deck(header, netlist, vdd, ref, skew):
    rises, offsets, _, stop = schedule(PHASES_PS)
    lines = [f"pump_mismatch: detector and pump at {CONTROL:g} V",
             f".include {header}", f".include {netlist}", f".include {ref[0]}", *DRIVERS,
             f"Vdd vdd 0 {vdd:g}"]
    lines += clock_sources(vdd, rises, offsets, stop, skew)
    lines += front_end(ref[1])

    # bias, icp read through a 0 V source
    lines += ["Xbias vdd ivco icp ibuf vdd 0 bias", "Vsense_icp icp iref 0",
              f"Cw_iref iref 0 {WIRE:g}"]
    for port, (w, l) in cp_wake.LOADS.items():
        lines += [f"Cw_{port} {port} 0 {WIRE:g}",
                  f"Xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} "
                  f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} "
                  f"ps={2 * (w + 0.29):.4g}"]

    # pump at code 8, charge read through a 0 V source into the filter
    lines += ["Vlow low 0 0", f"Vhigh high 0 {vdd:g}"]
    for pin in PUMP_PINS:
        level = "high" if pin in ("t3", "en") else "low"
        lines += [f"Rs_{pin} {level} {pin} 1k", f"Cw_{pin} {pin} 0 5f"]
    lines += ["Xcp up upb dn dnb " + " ".join(PUMP_PINS[:12]) + " iref en out vdd 0 cp",
              "Vsense out out_f 0", f"Cw_out out_f 0 {WIRE:g}",
              "Xlf out_f vtune 0 loop_filter", f"Cw_vtune vtune 0 {WIRE:g}",
              ".ic " + " ".join(f"v({node})={CONTROL:g}" for node in ("out", "out_f", "vtune"))]

    lines += [".control", "set num_threads=1", "set wr_singlescale", *step_control(stop),
              "wrdata charge_wave.txt v(ref) v(fb) i(vsense) i(vsense_icp)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def read_wave(path, columns):
    time, wave = spice.read_wrdata(path, columns)
    # ngspice repeats a time point at some breakpoints, so keep the later one
    if np.any(np.diff(time) < 0):
        raise pump.PumpError("time runs backwards in the waveform")
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], {key: trace[keep] for key, trace in wave.items()}


def pin_lags(time, wave, vdd, edges):
    ref = pfd_measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    fb = pfd_measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    return ref, fb, pump.edge_lags(ref, fb, edges, PERIOD / 4)


def measure_skew(header, netlist, vdd, workdir, ref):
    """fb source-to-pin delay less ref's, from the detector inputs alone."""
    deck, rises = delay_deck(header, netlist, vdd, ref)
    spice.run(deck, workdir / "delay", "delay")
    time, wave = read_wave(workdir / "delay" / "delay_wave.txt", ["v(ref)", "v(fb)"])
    ref, _, lags = pin_lags(time, wave, vdd, rises)
    return float(lags[-1]), float(ref[-1] - rises[-1])


def measure(header, netlist, vdd, workdir):
    ref = reference(workdir)
    skew, _ = measure_skew(header, netlist, vdd, workdir, ref)
    spice.run(charge_deck(header, netlist, vdd, ref, skew), workdir / "charge", "charge")
    time, wave = read_wave(workdir / "charge" / "charge_wave.txt",
                           ["v(ref)", "v(fb)", "i(vsense)", "i(vsense_icp)"])
    _, _, measured, _ = schedule(PHASES_PS)
    _, _, phases = pin_lags(time, wave, vdd, measured)
    charges = pump.window_charges(time, wave["i(vsense)"], [e - WINDOW for e in measured], PERIOD)
    icp = float(np.mean(wave["i(vsense_icp)"]))
    with open(workdir / "charge.csv", "w") as table:
        table.write("source_phase_ps,pin_phase_ps,charge_fc\n")
        for source, phase, q in zip(PHASES_PS, phases, charges):
            table.write(f"{source},{phase * 1e12:.3f},{q * 1e15:.4f}\n")
    return phases, charges, icp, skew


def arguments():
    parser = kit.bench_arguments("zero-charge phase of one mismatch sample")
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed outside signoff")
    parser.add_argument("--nominal", action="store_true",
                        help="mismatch off, for the systematic part alone (never under signoff)")
    return parser.parse_args()


def main():
    args = arguments()
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if args.nominal and signoff:
        raise pump.PumpError("--nominal is for own runs, never a sample")
    tag = "nominal" if args.nominal else f"seed{args.seed}"
    header, netlist, row, workdir = kit.bench_corner(args, "pump_mismatch", CELLS, tag=tag,
                                                     seed=None if args.nominal else args.seed)
    vdd = float(row["vdd"])

    # a sample whose header has mismatch off, or another seed, fails here
    if signoff or not args.nominal:
        seed = pump.mismatch_seed(Path(header).read_text())
        wanted = os.environ.get("SIGNOFF_SEED", "") if signoff else str(args.seed)
        if str(seed) != wanted:
            raise pump.PumpError(f"header seed {seed} is not the sample's seed {wanted}")

    phases, charges, icp, skew = measure(header, netlist, vdd, workdir)
    if not 0.5 * I_UNIT < icp < 1.5 * I_UNIT:
        raise pump.PumpError(f"bias gives icp of {icp * 1e6:.1f} uA")
    figures = {"static_phase_error_ps": pump.zero_crossing(phases, charges) * 1e12,
               "gain_ua_per_rad": pump.phase_gain(phases, charges) * 1e6,
               "icp_ua": icp * 1e6,
               "fb_skew_ps": skew * 1e12}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, pump.PumpError, pfd_measure.MeasureError,
            ref_path.PathError, standby.StandbyError) as error:
        print(f"pump_mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_offset.py    detector and pump charge against phase error
# ----------------------------------------------------------------------------
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import cp_wake, kit, pump, spice           # noqa: E402
from design import pfd_measure                         # noqa: E402

PERIOD     = 10e-9
EDGE       = 50e-12
START      = 10e-9
WARMUP     = 3
HOLD       = 3
SETTLE     = 1
PHASES_PS  = [-40, -20, -10, 0, 10, 20, 40]
CONTROLS   = [0.6, 0.85, 1.1]
GAIN_AT    = 0.85
WIRE       = 20e-15
DIV_WIRE   = 5e-15
DIV_CLOCK  = PERIOD / 4
DIV_EDGES  = 4
DELAY      = 0.3e-9
RELEASE    = 1e-9
ICP_MIN    = 40e-6
CAL_CHARGE = 1e-12
MAX_STEP   = 250e-12
TRTOL      = 1
CELLS      = ["pfd", "cp", "loop_filter", "bias", "tspc_div2", "fb_buf"]
PUMP_PINS  = ["t0", "t1", "t2", "t3", "p0", "p1", "p2", "p3", "force", "offp", "offn",
              "hold", "en"]
PLATE      = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$",
                        re.IGNORECASE)
PINS       = {"in": "out", "out": "vtune", "vss": "0"}


# ----------------------------------------------------------------------------
# Filter plates
# ----------------------------------------------------------------------------

def filter_plates(netlist_text):
    """MIM plates of the loop_filter subcircuit as (name, node, w, l)."""
    plates, inside = [], False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "loop_filter"]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if not inside:
            continue
        match = PLATE.match(line)
        if match:
            name, top, bottom, rest = match.groups()
            size = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", rest))
            if bottom.lower() != "vss" or "w" not in size or "l" not in size:
                raise pump.PumpError(f"loop_filter plate {name} is not a plate to vss")
            node = PINS.get(top.lower(), f"xlf.{top.lower()}")
            plates.append((name.lower(), node, float(size["w"]), float(size["l"])))
    if not inside:
        raise pump.PumpError("netlist holds no loop_filter subcircuit")
    if not plates:
        raise pump.PumpError("loop_filter holds no MIM plate")
    return plates


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def schedule(phases=PHASES_PS):
    """Reference and fb rising edges, and the first measured window of each phase."""
    ref, fb, windows = [], [], []
    t = START
    for phase in [0] * WARMUP:
        ref.append(t)
        fb.append(t + phase * 1e-12)
        t += PERIOD
    for phase in phases:
        windows.append(t + (SETTLE - 0.5) * PERIOD)
        for _ in range(HOLD):
            ref.append(t)
            fb.append(t + phase * 1e-12)
            t += PERIOD
    return ref, fb, windows, t


def clock_pwl(rises, stop, vdd, period=PERIOD, start=()):
    points = list(start) or [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd),
                   (rise + period / 2, vdd), (rise + period / 2 + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def divider_clock(fb_rises, delay):
    """Clock edges of the last two divider stages that give fb rises near
    fb_rises. Out of reset both q are high, so fb rises on every fourth edge."""
    rises = []
    for fb in fb_rises:
        last = fb - delay
        rises += [last - k * DIV_CLOCK for k in range(DIV_EDGES - 1, -1, -1)]
    if rises[0] <= RELEASE + 4 * EDGE:
        raise pump.PumpError("divider clock starts before its reset is released")
    return rises


def inverter(name, a, y, wn):
    lines = []
    for kind, w, rail in (("p", 2 * wn, "vdd"), ("n", wn, "0")):
        lines.append(f"Xinv_{name}{kind} {y} {a} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 "
                     f"w={w:g} l=0.15 ad={0.29 * w:.4g} as={0.29 * w:.4g} "
                     f"pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
    return lines


def bias_lines():
    lines = ["Xbias vdd ivco icp ibuf vdd 0 bias",
             "Vsense_icp icp iref 0", f"Cw_iref iref 0 {WIRE:g}"]
    for port, (w, l) in cp_wake.LOADS.items():
        lines += [f"Cw_{port} {port} 0 {WIRE:g}",
                  f"Xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} "
                  f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} "
                  f"ps={2 * (w + 0.29):.4g}"]
    return lines


def pump_lines():
    lines = ["Vlow low 0 0", "Vhigh high 0 {vdd}"]
    for pin in PUMP_PINS:
        level = "high" if pin in ("t3", "en") else "low"
        lines += [f"Rs_{pin} {level} {pin} 1k", f"Cw_{pin} {pin} 0 5f"]
    lines += ["Xcp up upb dn dnb " + " ".join(PUMP_PINS[:12]) + " iref en out vdd 0 cp",
              f"Cw_out out 0 {WIRE:g}"]
    return lines


def build_deck(header, netlist, vdd, volts, plates, probes=(), delay=DELAY, phases=PHASES_PS):
    ref, fb, _, stop = schedule(phases)
    lines = [f"pump_offset: detector and pump at {volts:g} V",
             f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}",
             f"Vref ref_src 0 pwl {clock_pwl(ref, stop, vdd)}"]

    # The reference reaches the detector through a kit inverter pair with a
    # 40 ps edge, as in the loop bench. A slower edge here moved the zero-
    # charge phase by 30 ps, so it must stay that of the reference path.
    lines += inverter("ref1", "ref_src", "ref_mid", 1)
    lines += inverter("ref2", "ref_mid", "ref", 3)
    lines += ["Cw_ref ref 0 5f"]

    # fb from the last two div32 stages with their wire loads. q3 rests high
    # in reset, as it does in div32, and falls once reset is released.
    rest = [(0.0, vdd), (RELEASE + 2 * EDGE, vdd), (RELEASE + 3 * EDGE, 0.0)]
    lines += [f"Vck q3 0 pwl {clock_pwl(divider_clock(fb, delay), stop, vdd, DIV_CLOCK, rest)}",
              f"Vrst div_rst 0 pwl(0 {vdd:g} {RELEASE:.6e} {vdd:g} {RELEASE + EDGE:.6e} 0)",
              "X4 q3 q4 div_rst vdd 0 tspc_div2",
              "X5 q4 q5 div_rst vdd 0 tspc_div2",
              "Xfb q5 fb vdd 0 fb_buf",
              f"Cw_q4 q4 0 {DIV_WIRE:g}", "Cw_q5 q5 0 2f", f"Cw_fb fb 0 {WIRE:g}"]

    # pump current from the bias block, other outputs on their own loads
    lines += bias_lines()
    lines.append(f".meas tran icp_mean avg i(Vsense_icp) from={START / 2:.6e} to={START:.6e}")

    # detector and pump at code 8
    lines += ["Xpfd ref fb up upb dn dnb vdd vdd 0 pfd"]
    lines += [f"Cw_{pin} {pin} 0 5f" for pin in ("up", "upb", "dn", "dnb")]
    lines += pump_lines()

    # filter, started at the control voltage
    lines += ["Xlf out vtune 0 loop_filter", f"Cw_vtune vtune 0 {WIRE:g}"]
    start = {"out", "vtune", "xcp.dum"} | {node for _, node, _, _ in plates}
    lines.append(".ic " + " ".join(f"v({node})={volts:g}" for node in sorted(start)))

    # Both flip-flops start reset. Left to the operating point the detector
    # can start with dn high, which pulls the filter down before the first
    # measured block and biases the gain.
    reset = {"xpfd.q_u": 0, "xpfd.q_d": 0, "xpfd.qb_u": vdd, "xpfd.qb_d": vdd,
             "up": 0, "dn": 0, "upb": vdd, "dnb": vdd}
    lines.append(".ic " + " ".join(f"v({node})={level:g}" for node, level in reset.items()))

    # plate copies charged by 1 pC, to read each capacitance at this corner
    for name, _, w, l in plates:
        lines += [f"Xcal_{name} cal_{name} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}",
                  f"Ical_{name} 0 cal_{name} pwl(0 0 0.1n 1m 1n 1m 1.1n 0)",
                  f".meas tran cal_{name} find v(cal_{name}) at=1.5n"]
    lines.append(".ic " + " ".join(f"v(cal_{name})=0" for name, _, _, _ in plates))

    traces = sorted({node for _, node, _, _ in plates} | {"out", "vtune", "ref", "fb"}
                    | set(probes))
    # The step follows the truncation error at trtol=1, with only a loose
    # cap. A fixed 20 ps cap left up to 2 ps of step noise in the offsets.
    # KLU gave the same waveform to the last written digit at 0.85 V, tt,
    # in 17 % less CPU.
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"option trtol={TRTOL:g} klu", f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
              "wrdata offset_wave.txt " + " ".join(f"v({node})" for node in traces),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", traces


def current_deck(header, netlist, vdd, volts):
    """The same bias and pump at code 8 with one side steered to out at a
    time, out held at volts."""
    lines = [f"pump_offset: pump current at {volts:g} V",
             f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}"]
    lines += bias_lines()
    lines += [f"Vpin_{pin} {pin} 0 0" for pin in ("up", "upb", "dn", "dnb")]
    lines += pump_lines()
    lines += [f"Vout out 0 {volts:g}", ".control", "set num_threads=1"]
    for side, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
        for pin, high in (("up", up), ("upb", not up), ("dn", dn), ("dnb", not dn)):
            lines.append(f"alter Vpin_{pin} dc = {vdd if high else 0:g}")
        lines += ["op",
                  "let value = i(Vout)", f"echo i_{side} = $&value",
                  "let value = i(Vsense_icp)", f"echo iref_{side} = $&value"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def pin_phases(time, ref, fb, level, windows):
    """Phase error at the detector pins, fb rise less ref rise, per block."""
    ref_rise = pfd_measure.crossings(time, ref, level, "rise")
    fb_rise = pfd_measure.crossings(time, fb, level, "rise")
    if fb_rise.size == 0:
        raise pump.PumpError("fb never rises")
    phases = []
    for first in windows:
        edges = ref_rise[(ref_rise > first) & (ref_rise < first + (HOLD - SETTLE) * PERIOD)]
        if edges.size != HOLD - SETTLE:
            raise pump.PumpError(f"{edges.size} reference edges in the block at {first:g} s")
        lags = [fb_rise[np.argmin(np.abs(fb_rise - edge))] - edge for edge in edges]
        if max(abs(lag) for lag in lags) > PERIOD / 4:
            raise pump.PumpError(f"no fb edge near the reference edge at {first:g} s")
        phases.append(float(np.mean(lags)))
    return np.array(phases)


def divider_delay(header, netlist, vdd, volts, plates, workdir):
    """Time from the last divider clock edge to the fb rise at the pin, less
    the reference buffer's delay, from the warm-up cycles alone. Placing the
    divider clock that much ahead puts fb at the intended pin phase."""
    deck, traces = build_deck(header, netlist, vdd, volts, plates, delay=0.0, phases=[])
    names = [f"cal_{name}" for name, _, _, _ in plates]
    spice.run(deck, workdir / "divider", "pump_offset", expect=names)
    time, wave = spice.read_wrdata(workdir / "divider" / "offset_wave.txt",
                                   [f"v({node})" for node in traces])
    fb = pfd_measure.crossings(time, wave["v(fb)"], vdd / 2, "rise")
    ref = pfd_measure.crossings(time, wave["v(ref)"], vdd / 2, "rise")
    if fb.size != WARMUP or ref.size != WARMUP:
        raise pump.PumpError(f"{fb.size} fb and {ref.size} reference rises in "
                             f"{WARMUP} warm-up cycles")
    lags = fb - ref
    if np.ptp(lags) > 5e-12 or not 0 < np.median(lags) < DIV_CLOCK:
        raise pump.PumpError("divider delay " + ", ".join(f"{lag * 1e12:.1f}" for lag in lags)
                             + " ps is not one steady delay")
    return float(np.median(lags))


def measure(header, netlist, vdd, volts, plates, workdir, probes=(), delay=None):
    """Phase errors, net charges a cycle and total filter capacitance at one
    control voltage. Nodes in probes are added to the written waveform."""
    if delay is None:
        delay = divider_delay(header, netlist, vdd, volts, plates, workdir)
    deck, traces = build_deck(header, netlist, vdd, volts, plates, probes, delay)
    tag = f"v{volts * 100:.0f}"
    names = [f"cal_{name}" for name, _, _, _ in plates] + ["icp_mean"]
    values, _ = spice.run(deck, workdir / tag, "pump_offset", expect=names)
    if values["icp_mean"] < ICP_MIN:
        raise pump.PumpError(f"bias gives the pump {values['icp_mean'] * 1e6:.1f} uA")
    farads = {}
    for name, node, _, _ in plates:
        if values[f"cal_{name}"] <= 0:
            raise pump.PumpError(f"plate {name} did not charge")
        farads[name] = CAL_CHARGE / values[f"cal_{name}"]
    time, wave = spice.read_wrdata(workdir / tag / "offset_wave.txt",
                                   [f"v({node})" for node in traces])
    # ngspice repeats a time point at some breakpoints, so keep the later one
    if np.any(np.diff(time) < 0):
        raise pump.PumpError("time runs backwards in the waveform")
    keep = np.append(np.diff(time) > 0, True)
    time = time[keep]
    wave = {key: trace[keep] for key, trace in wave.items()}
    voltages = {name: wave[f"v({node})"] for name, node, _, _ in plates}
    voltages |= {"cw_out": wave["v(out)"], "cw_vtune": wave["v(vtune)"]}
    farads |= {"cw_out": WIRE, "cw_vtune": WIRE}
    charge = pump.stored_charge(voltages, farads)
    _, _, windows, _ = schedule()
    cycles = HOLD - SETTLE - 1
    charges = [pump.net_charge(time, charge, first, cycles, PERIOD) for first in windows]
    phases = pin_phases(time, wave["v(ref)"], wave["v(fb)"], vdd / 2, windows)
    with open(workdir / f"charge_{tag}.csv", "w") as table:
        table.write("source_phase_ps,pin_phase_ps,charge_fc\n")
        for source, phase, q in zip(PHASES_PS, phases, charges):
            table.write(f"{source},{phase * 1e12:.3f},{q * 1e15:.4f}\n")
    return phases, np.array(charges), sum(farads.values()), values["icp_mean"]


def measure_icp(header, netlist, vdd, volts, workdir):
    """Icp at code 8 from the bias block's icp, out held at volts."""
    names = ["i_up", "i_dn", "iref_up", "iref_dn"]
    values, _ = spice.run(current_deck(header, netlist, vdd, volts), workdir / "icp",
                          "pump_offset", expect=names)
    # A bias core left in its zero-current state would give a tiny Icp and
    # a large gain, which the row's lower bound alone would pass.
    for side in ("up", "dn"):
        if values[f"iref_{side}"] < ICP_MIN:
            raise pump.PumpError(f"bias gives the pump {values[f'iref_{side}'] * 1e6:.1f} uA "
                                 f"with {side} steered to out")
    return pump.pump_current(values)


def sweep_figures(sweeps, icp):
    """Charge gain at GAIN_AT and the zero-charge phases, from the sweeps
    by control voltage.

    A charge law that falls with phase error has no zero-charge phase that
    the loop could hold. Its offsets are left out with a note on stderr and
    the run still ends normally, so that the charge gain is judged and the
    offset rows fail for want of a figure.
    """
    if GAIN_AT not in sweeps:
        raise pump.PumpError(f"no charge sweep at {GAIN_AT:g} V")
    figures = {"charge_gain": pump.charge_gain(*sweeps[GAIN_AT], icp)}
    falling = [volts for volts, sweep in sweeps.items() if pump.charge_slope(*sweep) <= 0]
    if falling:
        print("pump_offset: net charge falls with phase error at "
              + ", ".join(f"{volts:g}" for volts in falling)
              + " V, so no zero-charge phase is given", file=sys.stderr)
        return figures
    offsets = []
    for volts, (phases, charges) in sweeps.items():
        offsets.append(pump.zero_crossing(phases, charges))
        figures[f"offset_ps_v{volts * 100:.0f}"] = offsets[-1] * 1e12
    figures["offset_worst_ps"] = pump.worst_offset(offsets) * 1e12
    return figures


def main():
    header, netlist, row, workdir = kit.bench_setup(
        "pump_offset", "detector and pump charge against phase error", CELLS)
    vdd = float(row["vdd"])
    plates = filter_plates(Path(netlist).read_text())
    figures, sweeps = {}, {}
    delay = divider_delay(header, netlist, vdd, GAIN_AT, plates, workdir)
    figures["divider_delay_ps"] = delay * 1e12

    # charge sweeps and Icp, side by side
    with ThreadPoolExecutor(max_workers=spice.job_count()) as pool:
        runs = [pool.submit(measure, header, netlist, vdd, volts, plates, workdir, delay=delay)
                for volts in CONTROLS]
        current = pool.submit(measure_icp, header, netlist, vdd, GAIN_AT, workdir)
        results = [run.result() for run in runs]
        icp = current.result()
    for volts, (phases, charges, total, iref) in zip(CONTROLS, results):
        sweeps[volts] = (phases, charges)
        if volts == GAIN_AT:
            figures["gain_ua_per_rad"] = pump.phase_gain(phases, charges) * 1e6
            figures["filter_capacitance_pf"] = total * 1e12
            figures["icp_ua"] = iref * 1e6

    # charge gain and offsets
    figures["pump_current_ma"] = icp * 1e3
    figures |= sweep_figures(sweeps, icp)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, pump.PumpError, pfd_measure.MeasureError) as error:
        print(f"pump_offset failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_offset.py    detector and pump charge against phase error
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import kit, pump, spice                    # noqa: E402
from design import pfd_measure                         # noqa: E402

PERIOD     = 10e-9
EDGE       = 50e-12
START      = 2e-9
WARMUP     = 3
HOLD       = 3
SETTLE     = 1
PHASES_PS  = [-40, -20, -10, 0, 10, 20, 40]
CONTROLS   = [0.6, 0.85, 1.1]
GAIN_AT    = 0.85
I_UNIT     = 83e-6
WIRE       = 20e-15
CAL_CHARGE = 1e-12
MAX_STEP   = 20e-12
CELLS      = ["pfd", "cp", "loop_filter"]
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

def schedule():
    """Reference and fb rising edges, and the first measured window of each phase."""
    ref, fb, windows = [], [], []
    t = START
    for phase in [0] * WARMUP:
        ref.append(t)
        fb.append(t + phase * 1e-12)
        t += PERIOD
    for phase in PHASES_PS:
        windows.append(t + (SETTLE - 0.5) * PERIOD)
        for _ in range(HOLD):
            ref.append(t)
            fb.append(t + phase * 1e-12)
            t += PERIOD
    return ref, fb, windows, t


def clock_pwl(rises, stop, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd),
                   (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def inverter(name, a, y, wn):
    lines = []
    for kind, w, rail in (("p", 2 * wn, "vdd"), ("n", wn, "0")):
        lines.append(f"Xinv_{name}{kind} {y} {a} {rail} {rail} sky130_fd_pr__{kind}fet_01v8 "
                     f"w={w:g} l=0.15 ad={0.29 * w:.4g} as={0.29 * w:.4g} "
                     f"pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
    return lines


def build_deck(header, netlist, vdd, volts, plates, probes=()):
    ref, fb, _, stop = schedule()
    lines = [f"pump_offset: detector and pump at {volts:g} V",
             f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}",
             f"Vref ref_src 0 pwl {clock_pwl(ref, stop, vdd)}",
             f"Vfb fb_src 0 pwl {clock_pwl(fb, stop, vdd)}"]

    # clock buffers, reference input and divider output stage
    for name in ("ref", "fb"):
        lines += inverter(f"{name}1", f"{name}_src", f"{name}_mid", 1)
        lines += inverter(f"{name}2", f"{name}_mid", name, 1)
    lines += ["Cw_ref ref 0 20f", "Cw_fb fb 0 20f"]

    # detector and pump at code 8
    lines += ["Xpfd ref fb up upb dn dnb vdd vdd 0 pfd"]
    lines += [f"Cw_{pin} {pin} 0 5f" for pin in ("up", "upb", "dn", "dnb")]
    lines += ["Vbias vbias 0 {vdd}", f"Iicp vbias iref {I_UNIT:g}", "Cw_iref iref 0 20f",
              "Vlow low 0 0", "Vhigh high 0 {vdd}"]
    for pin in PUMP_PINS:
        level = "high" if pin in ("t3", "en") else "low"
        lines += [f"Rs_{pin} {level} {pin} 1k", f"Cw_{pin} {pin} 0 5f"]
    lines += ["Xcp up upb dn dnb " + " ".join(PUMP_PINS[:12]) + " iref en out vdd 0 cp",
              f"Cw_out out 0 {WIRE:g}"]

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
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
              "wrdata offset_wave.txt " + " ".join(f"v({node})" for node in traces),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", traces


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


def measure(header, netlist, vdd, volts, plates, workdir, probes=()):
    """Phase errors, net charges a cycle and total filter capacitance at one
    control voltage. Nodes in probes are added to the written waveform."""
    deck, traces = build_deck(header, netlist, vdd, volts, plates, probes)
    tag = f"v{volts * 100:.0f}"
    names = [f"cal_{name}" for name, _, _, _ in plates]
    values, _ = spice.run(deck, workdir / tag, "pump_offset", expect=names)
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
    return phases, np.array(charges), sum(farads.values())


def main():
    corner = os.environ.get("SIGNOFF_CORNER") or (sys.argv[1] if len(sys.argv) > 1 else "tt")
    default = ROOT / "build" / "pump_offset" / corner
    workdir = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[2] if len(sys.argv) > 2 else default))
    header, netlist, row = kit.setup(workdir, corner=corner, cells=CELLS)
    vdd = float(row["vdd"])
    plates = filter_plates(Path(netlist).read_text())
    figures, offsets = {}, []
    for volts in CONTROLS:
        phases, charges, total = measure(header, netlist, vdd, volts, plates, workdir)
        offset = pump.zero_crossing(phases, charges)
        offsets.append(offset)
        figures[f"offset_ps_v{volts * 100:.0f}"] = offset * 1e12
        if volts == GAIN_AT:
            figures["gain_ua_per_rad"] = pump.phase_gain(phases, charges) * 1e6
            figures["filter_capacitance_pf"] = total * 1e12
    figures["offset_worst_ps"] = pump.worst_offset(offsets) * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, pump.PumpError, pfd_measure.MeasureError) as error:
        print(f"pump_offset failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    jitter estimate from sensitivities and device noise
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import cp_wake, fitting, kit, spice  # noqa: E402
from design import noise  # noqa: E402
from model import deck as model_deck  # noqa: E402
from model import fit as model_fit  # noqa: E402

pump_bench = model_fit.load_bench("pump")
model_bench = model_fit.load_bench("model")
codes_bench = model_fit.load_bench("cp_codes")
gain_bench = model_fit.load_bench("pfd_gain")

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
FREF        = 100e6
NDIV        = 32
F0          = FREF * NDIV
STEPS       = 200            # time steps an oscillator cycle
START       = 15e-9          # s, start-up before the first kick
KICKS       = 32
SPACING     = 8              # oscillator cycles from one kick to the next
READ        = (4, 8)         # cycles after a kick whose crossings give its phase shift
KICK_CHARGE = 20e-15         # C, about 1 % of the tank's charge swing
KICK_STEPS  = 4              # time steps across each triangular kick
PHASES      = 16             # bias points of the cycle for .noise
FLICKER_AT  = (1e4, 1e6)     # Hz, where flicker densities are read
COIL        = 2e-9           # H, coil_pi from p to n
SENSE       = 1.0            # ohm, noiseless resistors that read the held nodes
POINTS      = "dec 10 1e4 1e8"
TAIL_STEP   = 1e-6           # A into ivco, about 1 % of the tail through the mirror
TAIL_STOP   = 60e-9          # s, tail sensitivity runs, read from 30 ns
TAIL_FROM   = 30e-9
TAIL_STEPS  = 100            # time steps an oscillator cycle

EDGE_STEPS   = 200          # time steps an oscillator cycle in the edge run
EDGE_POINTS  = 5            # bias points from the start of each edge to its crossing
EDGE_START   = 0.05         # share of the swing where an edge starts
EDGE_MARGIN  = 30e-12       # s, an edge may cross before the one that drives it
EDGE_REST    = 100e-12      # s, before a crossing, where a logic node still rests
EDGE_RELEASE = 2e-9         # s, div32 leaves reset
EDGE_ENABLE  = 0.5e-9       # s, detector leaves reset
EDGE_IBUF    = 50e-6        # A, the bias block's ibuf (12.5 times its 4 uA branch)

# KLU solves the transients here faster than the default solver. The .noise
# decks keep the default, because KLU breaks .noise.
TRAN_OPTIONS = "option method=trap klu"

# The held oscillator's operating point fails plain Newton at every bias point
# of the three corners and is then found by gmin stepping from zero, so the
# held deck starts there. Its densities agree with the full search to 1e-13.
HELD_OPTIONS = "option noopiter"

ESTIMATE = "estimate from simulated sensitivities and device noise"
SLOTS    = ("white", "flicker_low", "flicker_high")
GROUPS   = ["oscillator", "pump", "filter", "bias", "vvar", "buffer", "detector", "divider"]

# ----------------------------------------------------------------------------
# Edge chains
# ----------------------------------------------------------------------------
# Each chain lists the nodes an edge passes, with the direction it crosses
# them, and the cell and instance that hold the node in the edge run. Chains
# that end in the same event (up and upb) are alternatives, and the louder
# one counts. The reset edge is common to up and dn and is left out.
def detector_chain(side, output):
    first = "ref" if side == "u" else "fb"
    nodes = [(f"{first}_m", "fall"), (f"{first}_i", "rise"), (f"setb_{side}", "fall"),
             (f"q_{side}", "rise"), (f"buf_{side}", "fall")]
    if output.endswith("b"):
        nodes += [(f"drive_{side}", "rise"), (output, "fall")]
    else:
        nodes += [(f"pass_{side}", "fall"), (output, "rise")]
    return [("pfd", "xpfd", node, edge) for node, edge in nodes]


def divider_chain():
    nodes = []
    for stage in range(1, 6):
        nodes += [("tspc_div2", f"xdiv.x{stage}", "d", "fall"),
                  ("tspc_div2", f"xdiv.x{stage}", "q", "rise")]
    return nodes + [("fb_buf", "xdiv.xfb", "mid", "fall"), ("fb_buf", "xdiv.xfb", "out", "rise")]


def buffer_chain(side, output):
    nodes = [(f"y{side}", "fall"), (f"z{side}", "rise"), (f"w{side}", "fall"), (output, "rise")]
    return [("cml2cmos", "xbuf", node, edge) for node, edge in nodes]


EDGE_CHAINS = {
    "up":  detector_chain("u", "up"),
    "upb": detector_chain("u", "upb"),
    "dn":  detector_chain("d", "dn"),
    "dnb": detector_chain("d", "dnb"),
    "fb":  divider_chain(),
    "ck":  buffer_chain("p", "ck"),
    "ckb": buffer_chain("n", "ckb"),
}

# internal nodes that the held copies bring out as ports
EXPOSED = {
    "pfd": ["ref_m", "ref_i", "arm_u", "rstb", "setb_u", "q_u", "qb_u", "buf_u", "pass_u",
            "drive_u", "fb_m", "fb_i", "arm_d", "setb_d", "q_d", "qb_d", "buf_d", "pass_d",
            "drive_d"],
    "tspc_div2": ["y", "d"],
    "fb_buf": ["mid"],
    "cml2cmos": ["xp", "xn", "yp", "yn", "zp", "zn", "wp", "wn"],
}


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Loop at the corner
# ----------------------------------------------------------------------------
def pump_values(runs):
    """Trimmed pump's unit current, dynamic gain and reset pulse, from the
    fit's own runs."""
    charge = model_fit.charge_run(runs)
    unit = model_fit.pump_unit(runs)
    gain, _ = model_fit.pump_terms(charge, unit)
    return {"iunit": unit["icp"] / cp_wake.units(model_fit.TRIM_CODE), "pump_gain": gain,
            "reset_pulse": fitting.reset_pulse(charge["widths"])}


def tap_weights(runs):
    cases = model_fit.sensitivity_cases()
    short = {name: model_fit.short_run(runs, name, extra, nodes)
             for name, (extra, nodes) in cases.items()}
    weights, taps = model_fit.tap_fit(short)
    return list(weights), taps


def loop_parameters(header, netlist, vdd, workdir, log):
    runs = model_fit.Runs(workdir / "fit", header, netlist, vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        oscillator = pool.submit(pump_bench.oscillator_fit, header, netlist, vdd, workdir, log)
        pump = pool.submit(lambda: (pump_values(runs), model_fit.filter_values(runs)[0],
                                    tap_weights(runs)))
        codes, row, vlock, cin = oscillator.result()
        values, elements, (weights, taps) = pump.result()

    fit = {"levels": model_fit.LEVELS, "bands": {str(codes.band): row}, "cin": cin,
           **values, **elements}
    fc, margin, kvco, icp = model_bench.loop_at(fit, codes.band, codes.trim, vlock)
    filter_values = (fit["r1"], fit["c1"], fit["c2"] + model_deck.WIRE, fit["r3"],
                     fit["c3"] + model_deck.WIRE + cin)
    log.write(f"loop: band {codes.band}, trim {codes.trim}, lock at {vlock:.4f} V, K_vco "
              f"{kvco / 1e6:.1f} MHz/V, Icp x gain {icp * 1e3:.4f} mA, fc {fc / 1e6:.3f} MHz, "
              f"margin {margin:.1f} deg, reset pulse {values['reset_pulse'] * 1e12:.0f} ps, "
              f"tap weights {', '.join(f'{w / 1e6:.1f}' for w in weights)} MHz/V\n")
    return {"band": codes.band, "trim": codes.trim, "vlock": vlock, "kvco": kvco, "icp": icp,
            "fc": fc, "margin": margin, "filter": filter_values, "cin": cin,
            "reset_pulse": values["reset_pulse"], "weights": weights, "vdd": vdd}


# ----------------------------------------------------------------------------
# Oscillator decks
# ----------------------------------------------------------------------------
def oscillator_lines(header, netlist, band, vlock):
    """Core, coil, buffer, taps and bias block at the lock band and voltage.
    Bench resistors are noiseless, so that .noise lists the IP alone."""
    lines = [f".include {header}", f".include {netlist}",
             "Vdd      vdd   0      {vdd}",
             "Ven      ensrc 0      {vdd}",
             "Ren      ensrc en     1k noisy=0"]
    for bit in range(4):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"Vb{bit}      bsrc{bit} 0 {level}", f"Rb{bit}      bsrc{bit} b{bit} 1k noisy=0"]
    lines += ["Xbias    en    ivco   icp   ibuf vdd 0 bias",
              "Xload    icp   icp    0     0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 "
              "ad=1.45 as=1.45 pd=10.58 ps=10.58",
              "Xvbias   f1    f2     f3    t1   vdd 0 varactor_bias",
              f"Vtune    vtsrc 0      {vlock:.5f}",
              "Rtune    vtsrc vtune  1.3k noisy=0",
              "Ctune    vtune 0      1.4p",
              "Xcoil    outp  outn   vdd   coil_pi",
              "Xvco     outp  outn   vtune f1 f2 f3 t1 b0 b1 b2 b3 ivco en vdd 0 vco_core",
              "Xbuf     outp  outn   ck    ckb  ibuf en vdd 0 cml2cmos",
              "Cload_ck  ck   0      50f",
              "Cload_ckb ckb  0      50f"]
    lines += [f"Cw_{node} {node} 0 {load}" for node, load in
              (("outp", "10f"), ("outn", "10f"), ("vtune", "20f"), ("f1", "20f"), ("f2", "20f"),
               ("f3", "20f"), ("t1", "20f"), ("ivco", "20f"), ("ibuf", "20f"), ("icp", "20f"))]
    return lines


def kick_times(period):
    """Centre of each kick, SPACING cycles apart and a 1/KICKS cycle later
    each time, so that the kicks walk once around the cycle."""
    return np.array([START + (k * SPACING + k / KICKS) * period for k in range(KICKS)])


def kick_pwl(times, charge, step):
    width = KICK_STEPS * step
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for centre in times:
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {i:.6e}" for t, i in points) + ")"


def kick_deck(header, netlist, band, vlock, vdd, charge, data):
    """One transient with the kicks. The reference run carries the same
    source at zero charge, so that both runs take the same breakpoints."""
    period = 1 / F0
    step = period / STEPS
    stop = START + (KICKS + 1) * SPACING * period
    lines = ["* WRAP noise, oscillator kicked at the lock point"]
    lines += oscillator_lines(header, netlist, band, vlock)
    lines += [f"Ikick    outn  outp   {kick_pwl(kick_times(period), charge, step)}",
              ".ic v(outp)={vdd+0.02} v(outn)={vdd-0.02}",
              ".control", "set num_threads=1", "set wr_singlescale",
              TRAN_OPTIONS,
              "save v(outp) v(outn)",
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              f"wrdata {data} v(outp) v(outn)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def noise_lines(output, source, prefix):
    """White at f0 into PREFIX_white.raw and both flicker points into
    PREFIX_flicker.raw, one .noise each."""
    sweeps = (("white", f"lin 1 {F0:.6g} {F0:.6g}"),
              ("flicker", f"lin 2 {FLICKER_AT[0]:.6g} {FLICKER_AT[1]:.6g}"))
    lines = []
    for name, sweep in sweeps:
        lines += [f"noise {output} {source} {sweep} 1", "setplot noise1",
                  f"write {prefix}_{name}.raw all", "destroy all"]
    return lines


def held_spectra(folder, prefix):
    """Density of each generator at one bias point, by slot: the total at f0
    and the flicker part at each FLICKER_AT."""
    white = noise.device_densities(noise.read_noise_raw(folder / f"{prefix}_white.raw", [F0]))
    flicker = noise.device_densities(noise.read_noise_raw(folder / f"{prefix}_flicker.raw",
                                                          list(FLICKER_AT)))
    if set(white) != set(flicker):
        raise BenchError(f"{prefix}: white and flicker spectra list other generators")
    return {"white": {device: total[0] for device, (total, _) in white.items()},
            "flicker_low": {device: part[0] for device, (_, part) in flicker.items()},
            "flicker_high": {device: part[1] for device, (_, part) in flicker.items()}}


def held_deck(header, netlist, band, vlock, points, prefix):
    """The oscillator with outp and outn held at each bias point of the
    cycle; .noise reads the current into the held nodes, flicker at
    FLICKER_AT and white at f0. Each spectrum is written and its plots
    destroyed, so that the next one is noise1 again."""
    lines = ["* WRAP noise, oscillator held at bias points of the cycle"]
    lines += oscillator_lines(header, netlist, band, vlock)
    lines += [f"Vhp      hp    0      {points[0][0]:.5f} ac 1",
              f"Rsp      hp    outp   {SENSE:g} noisy=0",
              f"Vhn      hn    0      {points[0][1]:.5f}",
              f"Rsn      hn    outn   {SENSE:g} noisy=0",
              ".control", "set num_threads=1", "set filetype=ascii", HELD_OPTIONS]
    for index, (vp, vn) in enumerate(points):
        lines += [f"alter vhp dc = {vp:.6f}", f"alter vhn dc = {vn:.6f}"]
        lines += noise_lines("v(outp,outn)", "vhp", f"{prefix}_{index:02d}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tail_deck(header, netlist, band, vlock, shift, data):
    """The oscillator with a small current added into ivco, which the mirror
    copies into the tail; the supply current and the frequency show how the
    tail current moves the frequency."""
    period = 1 / F0
    step = period / TAIL_STEPS
    lines = ["* WRAP noise, oscillator with the tail moved"]
    lines += oscillator_lines(header, netlist, band, vlock)
    lines += [f"Ishift   vdd   ivco   dc {shift:.6g}",
              ".ic v(outp)={vdd+0.02} v(outn)={vdd-0.02}",
              ".control", "set num_threads=1", "set wr_singlescale",
              TRAN_OPTIONS,
              "save v(outp) v(outn) i(vdd)",
              f"tran {step:.6e} {TAIL_STOP:.6e} 0 {step:.6e}",
              f"wrdata {data} v(outp) v(outn)",
              f"meas tran ivdd avg i(vdd) from={TAIL_FROM:g} to={TAIL_STOP:g}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def tail_sensitivity(header, netlist, loop, folder, log):
    """Frequency change per ampere of tail current, Hz/A, from two runs
    with TAIL_STEP out of and into ivco."""
    def one(shift):
        name = "tail_up" if shift > 0 else "tail_down"
        values, _ = spice.run(tail_deck(header, netlist, loop["band"], loop["vlock"], shift,
                                        f"{name}.dat"), folder, name, expect=["ivdd"],
                              timeout=1800)
        t, columns = spice.read_wrdata(folder / f"{name}.dat", ["outp", "outn"])
        edges = noise.rising_crossings(t, columns["outp"] - columns["outn"])
        edges = edges[edges > TAIL_FROM]
        if edges.size < 20:
            raise BenchError(f"{name}: {edges.size} oscillator cycles after {TAIL_FROM:g} s")
        # the supply also carries the added current
        return (edges.size - 1) / (edges[-1] - edges[0]), -values["ivdd"] - shift

    with ThreadPoolExecutor(max_workers=2) as pool:
        (f_down, i_down), (f_up, i_up) = pool.map(one, (-TAIL_STEP, TAIL_STEP))
    tail = i_up - i_down
    if not 20 < tail / (2 * TAIL_STEP) < 60:
        raise BenchError(f"tail moved by {tail * 1e6:.2f} uA for {2 * TAIL_STEP * 1e6:g} uA into "
                         f"ivco, not the mirror's 40 times")
    gain = (f_up - f_down) / tail
    log.write(f"tail: {tail * 1e6:.2f} uA more tail current moves the oscillator by "
              f"{(f_up - f_down) / 1e3:.1f} kHz, {gain * 1e-9:.3f} MHz/mA\n")
    return gain


def tail_noise(header, netlist, loop, common, folder):
    """Tail current noise at the lock point: bias block and core with outp
    and outn held together at their common level, so that the sum of the
    currents into the held nodes is the tail current."""
    lines = ["* WRAP noise, tail current"]
    lines += oscillator_lines(header, netlist, loop["band"], loop["vlock"])
    lines = [line for line in lines if not line.startswith("Xcoil")]
    lines += [f"Vhp      hp    0      {common:.5f} ac 1",
              f"Rsp      hp    outp   {SENSE:g} noisy=0",
              f"Vhn      hn    0      {common:.5f}",
              f"Rsn      hn    outn   {SENSE:g} noisy=0",
              "Btail    tail  0      v = v(hp) - v(outp) + v(hn) - v(outn)"]
    spectra = run_noise(folder, "tail", lines, "v(tail)", "vhp")
    groups = {}
    for device, (total, _) in spectra.items():
        group, _ = group_of(device)
        groups[group] = groups.get(group, 0.0) + total / SENSE ** 2
    return groups


def tail_devices(netlist):
    """Names of vco_core's tail mirror devices, whose gate is iref or gtail,
    read from the netlist that the run simulates (drawn or schematic)."""
    names, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "vco_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and len(words) > 5 \
                and "fet" in " ".join(words[5:6]) and words[2] in ("gtail", "iref"):
            names.add(words[0])
    if not names:
        raise BenchError("no tail mirror device (gate iref or gtail) found in vco_core")
    return names


def group_of(device, tails=()):
    """Source group of a .noise generator by its instance path, and whether
    its current reaches the tank with the sign of the pair's state."""
    parts = device.split(".")
    top = parts[1] if len(parts) > 1 else parts[0]
    if top == "xvco":
        return "oscillator", len(parts) > 2 and parts[2] in tails
    if top == "xcoil":
        return "oscillator", False
    if top in ("xbias", "xload"):
        return "bias", True
    if top == "xvbias":
        return "vvar", False
    if top == "xbuf":
        return "buffer", False
    raise BenchError(f"noise generator {device!r} belongs to no block of the IP")


def oscillator_noise(header, netlist, loop, workdir, log):
    """Impulse sensitivity from the kicks, device noise at the bias points,
    and the free-running phase noise of each group."""
    folder = workdir / "oscillator"
    folder.mkdir(parents=True, exist_ok=True)
    band, vlock, vdd = loop["band"], loop["vlock"], loop["vdd"]

    def transient(name, charge):
        data = folder / f"{name}.dat"
        spice.run(kick_deck(header, netlist, band, vlock, vdd, charge, data.name), folder, name,
                  timeout=3600)
        t, columns = spice.read_wrdata(data, ["outp", "outn"])
        keep = np.concatenate(([True], np.diff(t) > 0))
        return t[keep], columns["outp"][keep], columns["outn"][keep]

    with ThreadPoolExecutor(max_workers=2) as pool:
        reference, kicked = pool.map(lambda case: transient(*case),
                                     (("reference", 0.0), ("kicked", KICK_CHARGE)))
    t, outp, outn = reference
    ref_edges = noise.rising_crossings(t, outp - outn)
    kick_edges = noise.rising_crossings(kicked[0], kicked[1] - kicked[2])
    period = float(np.mean(np.diff(ref_edges[-SPACING * 4:])))
    centres = kick_times(1 / F0)
    phases, shifts = noise.kick_shifts(ref_edges, kick_edges, centres, READ)
    late = t > t[-1] - 4 * period
    amplitude = 0.5 * float(np.ptp((outp - outn)[late]))
    charge_max = noise.q_max(1 / period, COIL, amplitude)
    gamma = noise.isf_from_kicks(shifts, KICK_CHARGE, charge_max)
    c, rms = noise.isf_coefficients(phases, gamma)
    log.write(f"oscillator: {1e-9 / period:.5f} GHz, {amplitude:.3f} V differential peak, "
              f"q_max {charge_max * 1e12:.3f} pC; ISF c0 {c[0]:.4f}, c1 {c[1]:.4f}, c2 {c[2]:.4f}, "
              f"c3 {c[3]:.4f}, rms {rms:.4f} from {len(gamma)} kicks\n")
    log.write("ISF phase (deg) and Gamma: " + " ".join(
        f"{math.degrees(x):.0f}:{g:.3f}" for x, g in zip(phases, gamma)) + "\n")

    # bias points of the last whole cycle
    last = ref_edges[-2]
    bias_phases = 2 * math.pi * np.arange(PHASES) / PHASES
    times = last + bias_phases / (2 * math.pi) * period
    points = [(float(np.interp(x, t, outp)), float(np.interp(x, t, outn))) for x in times]
    spice.run(held_deck(header, netlist, band, vlock, points, "held"), folder, "held",
              timeout=1800)
    tails = tail_devices(netlist)
    gamma_at = noise.isf_series(phases, gamma)(bias_phases)
    sign = np.sign([p - n for p, n in points])
    scale = 1 / (2 * SENSE) ** 2            # differential current of the held pair
    stores = {slot: {} for slot in SLOTS}
    for index in range(PHASES):
        for slot, densities in held_spectra(folder, f"held_{index:02d}").items():
            for device, value in densities.items():
                stores[slot].setdefault(device, np.zeros(PHASES))[index] = value * scale

    # Gamma_rms^2 S_w, then c0^2 S_f at each flicker frequency
    weights = {group: [0.0, 0.0, 0.0] for group in GROUPS}
    for device in stores["white"]:
        group, signed = group_of(device, tails)
        weights[group][0] += noise.white_weight(gamma_at, stores["white"][device])
        # Slow tail and bias noise moves the frequency through the amplitude
        # and the varactors long after a kick has died away, so it is taken
        # from the tail runs instead of the upconverted flicker here.
        if signed:
            continue
        for slot, name in ((1, "flicker_low"), (2, "flicker_high")):
            weights[group][slot] += noise.flicker_weight(gamma_at, stores[name][device])
    for group, (w, low, high) in weights.items():
        if w or low or high:
            log.write(f"oscillator deck, {group}: Gamma_rms^2 S_w {w:.4g} A^2/Hz, c0^2 S_f "
                      f"{low:.4g} and {high:.4g} A^2/Hz at {FLICKER_AT[0] / 1e3:g} and "
                      f"{FLICKER_AT[1] / 1e3:g} kHz\n")
    return {"charge_max": charge_max, "weights": weights, "c": c, "rms": rms,
            "frequency": 1 / period, "amplitude": amplitude,
            "common": float(np.mean((outp + outn)[late]) / 2)}


# ----------------------------------------------------------------------------
# Pump, filter and taps
# ----------------------------------------------------------------------------
def run_noise(folder, name, lines, output, source):
    deck = lines + [".control", "set num_threads=1", "set filetype=ascii",
                    f"noise {output} {source} {POINTS} 1", "setplot noise1",
                    f"write {name}.raw all", ".endc", ".end", ""]
    spice.run("\n".join(deck), folder, name, timeout=1800)
    return noise.device_densities(noise.read_noise_raw(folder / f"{name}.raw"))


def pump_noise(header, netlist, loop, folder):
    """Both pump sources on at the trimmed code, the output held at the lock
    voltage; current into the held output, by group."""
    vdd = loop["vdd"]
    levels = {"en": vdd, "up": vdd, "dn": vdd}
    levels |= {f"t{bit}": vdd for bit in range(4) if loop["trim"] >> bit & 1}
    lines = model_fit.with_bias(codes_bench.deck_head(header, netlist, levels))
    lines = [line + " noisy=0" if line.startswith("rs_") else line for line in lines]
    lines += [f"vout hold 0 {loop['vlock']:.5f} ac 1", f"rsense hold out {SENSE:g} noisy=0"]
    spectra = run_noise(folder, "pump", lines, "v(out,hold)", "vout")
    groups = {}
    for device, (total, one_over_f) in spectra.items():
        group = "bias" if ".xbias." in f".{device}." or "xload_" in device else "pump"
        white, flicker = groups.setdefault(group, [0.0, 0.0])
        groups[group] = [white + (total - one_over_f) / SENSE ** 2, flicker + one_over_f / SENSE ** 2]
    return groups


def filter_noise(header, netlist, loop, folder):
    """Filter alone with the pump open, its control node loaded by the
    oscillator's tuning input."""
    lines = ["* WRAP noise, loop filter", f".include {header}", f".include {netlist}",
             f"Vdc   hold 0 {loop['vlock']:.5f} ac 1", "Rdc   hold in 1e12 noisy=0",
             "Xlf   in vt 0 loop_filter",
             f"Cw_in in 0 {model_deck.WIRE:.3g}", f"Cw_vt vt 0 {model_deck.WIRE:.3g}",
             f"Ccin  vt 0 {loop['cin']:.5g}"]
    spectra = run_noise(folder, "filter", lines, "v(vt)", "vdc")
    return sum(total for total, _ in spectra.values())


def tap_noise(header, netlist, loop, folder):
    """Frequency noise from the varactor taps and the slices' gate resistors,
    each tap weighted by its measured frequency sensitivity. The gate
    resistors and coupling plates copy vco_core's schematic."""
    weights = loop["weights"]
    lines = ["* WRAP noise, varactor taps", f".include {header}", f".include {netlist}",
             "Vdd   vdd 0 {vdd} ac 1", "Xvbias f1 f2 f3 t1 vdd 0 varactor_bias"]
    for tap in (1, 2, 3):
        lines.append(f"Cw_f{tap} f{tap} 0 20f")
        for side in ("p", "n"):
            lines += [f"XRg{tap}{side} g{tap}{side} f{tap} 0 sky130_fd_pr__res_high_po w=0.35 l=50",
                      f"XCc{tap}{side} g{tap}{side} 0 sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3"]
    terms = " + ".join(f"{w / 2:.6g} * (v(g{tap}p) + v(g{tap}n))"
                       for tap, w in zip((1, 2, 3), weights))
    lines.append(f"Bfm   fm 0 v = {terms}")
    spectra = run_noise(folder, "taps", lines, "v(fm)", "vdd")
    return sum(total for total, _ in spectra.values())


# ----------------------------------------------------------------------------
# Switching edges
# ----------------------------------------------------------------------------
RAILS = {"vdd": "vdd", "vss": "0", "en": "vdd"}


def port_nets(cell, instance, ports):
    """Net of the edge run on each port of an instance; rails and enables
    are the supply itself."""
    if cell == "tspc_div2":
        stage = int(instance.rsplit("x", 1)[1])
        named = {"ck": "ckb" if stage == 1 else f"xdiv.q{stage - 1}", "q": f"xdiv.q{stage}",
                 "rst": "div_rst"}
    elif cell == "fb_buf":
        named = {"in": "xdiv.q5", "out": "fb"}
    elif cell == "cml2cmos":
        named = {"inp": "outp", "inn": "outn", "ck": "ck", "ckb": "ckb", "iref": "ibuf"}
    elif cell == "pfd":
        named = {port: port for port in ("ref", "fb", "up", "upb", "dn", "dnb")}
    else:
        raise BenchError(f"no edge nets for cell {cell}")
    nets = {}
    for port in ports:
        if port in RAILS:
            nets[port] = RAILS[port]
        elif port in named:
            nets[port] = named[port]
        else:
            raise BenchError(f"{cell} port {port} has no net in the edge run")
    nets |= {node: f"{instance}.{node}" for node in EXPOSED[cell]}
    return nets


def subckt_text(netlist, cell):
    """Header ports and body lines of one subcircuit of the netlist."""
    lines, body, ports = Path(netlist).read_text().splitlines(), None, None
    for line in lines:
        words = line.split()
        if body is None:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell:
                ports, body = [word.lower() for word in words[2:]], []
            continue
        if words and words[0].startswith("+") and not body:
            ports += [word.lower() for word in " ".join(words)[1:].split()]
        elif words and words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(line)
    raise BenchError(f"subcircuit {cell} not found in {netlist}")


def opened_cell(netlist, cell):
    """The cell as cell_open, with its EXPOSED internal nodes as ports."""
    ports, body = subckt_text(netlist, cell)
    return ports, [f".subckt {cell}_open {' '.join(ports + EXPOSED[cell])}"] + body \
        + [f".ends {cell}_open"]


def edge_deck(header, netlist, vdd, common, amplitude, ref_edge, stop, nets, data):
    """Buffer from a sine at the core's swing, div32 from ckb, and the
    detector from fb and the bench's reference driver into the pump's switch
    gates, as in the product."""
    step = 1 / F0 / EDGE_STEPS
    lines = ["* WRAP noise, edges of the buffer, divider and detector",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'div32.sp'}"] + kit.DRIVE
    lines += ["Vdd   vdd   0 {vdd}",
              f"Vinp  outp  0 sin({common:.5f} {amplitude / 2:.5f} {F0:.6g} 0 0 0)",
              f"Vinn  outn  0 sin({common:.5f} {amplitude / 2:.5f} {F0:.6g} 0 0 180)",
              f"Ibuf  vdd   ibuf dc {EDGE_IBUF:g}",
              "Xbuf  outp  outn ck ckb ibuf vdd vdd 0 cml2cmos",
              "Cload ck    0 50f",
              "Cw_ck ck    0 5f",
              "Cw_ckb ckb  0 5f",
              f"Vrst  rsts  0 pwl(0 {{vdd}} {EDGE_RELEASE - 25e-12:.6g} {{vdd}} "
              f"{EDGE_RELEASE + 25e-12:.6g} 0)",
              "Xrst  rsts  div_rst vdd 0 drive",
              "Xdiv  ckb   fb div_rst vdd 0 div32",
              "Cw_fb fb    0 20f",
              f"Vref  refs  0 pwl(0 0 {ref_edge - 25e-12:.6g} 0 {ref_edge + 25e-12:.6g} {{vdd}})",
              "Xref  refs  ref vdd 0 drive",
              "Cw_ref ref  0 5f",
              f"Ven   en    0 pwl(0 0 {EDGE_ENABLE:.6g} 0 {EDGE_ENABLE + 50e-12:.6g} {{vdd}})",
              "Xpfd  ref   fb up upb dn dnb en vdd 0 pfd"]
    lines += [f"Cw_{pin} {pin} 0 5f" for pin in ("up", "upb", "dn", "dnb")]
    lines += gain_bench.switch_load(vdd)
    probes = " ".join(f"v({net})" for net in nets)
    lines += [".control", "set num_threads=1", "set wr_singlescale", TRAN_OPTIONS,
              f"save {probes}", f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
              f"wrdata {data} {probes}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def edge_times(t, waves, vdd):
    """Crossing, slew and bias times of every node of every chain. Each
    chain is found backward from its last edge, so that a ripple stage
    takes the edge that drove the next one."""
    def level(net):
        return 0.5 * vdd if not net.startswith("xbuf.") else \
            0.5 * (np.max(waves[net][t > t[-1] / 2]) + np.min(waves[net][t > t[-1] / 2]))

    def backward(chain, last):
        found = {}
        when = last
        for cell, instance, node, edge in reversed(EDGE_CHAINS[chain]):
            net = port_nets(cell, instance, [] if node in EXPOSED[cell] else [node])[node]
            mid = level(net)
            crossing, slew = noise.edge_crossing(t, waves[net], mid, edge, before=when + EDGE_MARGIN)
            # Dynamic divider nodes overshoot and droop while they rest, so
            # the edge starts from the level EDGE_REST before the crossing.
            # The buffer's nodes never rest and start from their extreme.
            if net.startswith("xbuf."):
                before = (t > crossing - 2 / F0) & (t <= crossing)
                rail = np.min(waves[net][before]) if edge == "rise" else np.max(waves[net][before])
            else:
                rail = float(np.interp(crossing - EDGE_REST, t, waves[net]))
            start_level = rail + EDGE_START * 2 * (mid - rail)
            start, _ = noise.edge_crossing(t, waves[net], start_level, edge, before=crossing)
            if crossing - start > 1 / F0:
                raise BenchError(f"{chain}: {net} takes {(crossing - start) * 1e12:.0f} ps to cross")
            found[(cell, instance, node)] = {"net": net, "crossing": crossing, "slew": slew,
                                             "times": np.linspace(start, crossing, EDGE_POINTS)}
            when = crossing
        return found, when

    result = {}
    fb_rise, _ = noise.edge_crossing(t, waves["fb"], 0.5 * vdd, "rise", after=EDGE_RELEASE + 20 / F0)
    result["fb"], first = backward("fb", fb_rise)
    ckb_rise, _ = noise.edge_crossing(t, waves["ckb"], level("ckb"), "rise", before=first)
    result["ckb"], _ = backward("ckb", ckb_rise)
    ck_rise, _ = noise.edge_crossing(t, waves["ck"], level("ck"), "rise", before=ckb_rise)
    result["ck"], _ = backward("ck", ck_rise)
    for chain, pin in (("up", "up"), ("upb", "upb"), ("dn", "dn"), ("dnb", "dnb")):
        edge = EDGE_CHAINS[chain][-1][3]
        anchor = EDGE_ENABLE + 1e-9 if chain.startswith("up") else fb_rise - EDGE_MARGIN
        last, _ = noise.edge_crossing(t, waves[pin], 0.5 * vdd, edge, after=anchor)
        result[chain], _ = backward(chain, last)
    return result, fb_rise


def held_edge_deck(header, netlist, cells, copies, prefix):
    """Every node of the chains in its own copy of its cell, with the node
    held through a noiseless sense resistor and every other port and brought
    out node held, all at the edge run's values at each bias point; .noise
    reads the current into each held node, white at f0 and flicker at
    FLICKER_AT."""
    lines = ["* WRAP noise, edge nodes held along their edges",
             f".include {header}", f".include {netlist}"]
    for cell in sorted({copy["cell"] for copy in copies}):
        lines += cells[cell][1]
    lines += ["Vdd   vdd 0 {vdd}", "Vac   acin 0 0 ac 1", "Rac   acin 0 1k noisy=0"]
    terms = []
    for index, copy in enumerate(copies):
        pins = []
        for port, net in copy["nets"].items():
            name = f"c{index}_{port}"
            if port == copy["node"]:
                lines += [f"Vh{index} c{index}_hold 0 {copy['values'][net][0]:.6f}",
                          f"Rs{index} c{index}_hold {name} {SENSE:g} noisy=0"]
                terms.append(f"v(c{index}_hold, {name})")
                pins.append(name)
            elif net in ("vdd", "0"):
                pins.append(net)
            else:
                lines.append(f"V{name} {name} 0 {copy['values'][net][0]:.6f}")
                pins.append(name)
        lines.append(f"Xc{index} {' '.join(pins)} {copy['cell']}_open")
    lines.append("Bsum  sum 0 v = " + " + ".join(terms))
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for point in range(EDGE_POINTS):
        for index, copy in enumerate(copies):
            for port, net in copy["nets"].items():
                if net in ("vdd", "0"):
                    continue
                source = f"vh{index}" if port == copy["node"] else f"vc{index}_{port}"
                lines.append(f"alter {source} dc = {copy['values'][net][point]:.6f}")
        # Only the crossing's held current is read, for the node's capacitance.
        if point == EDGE_POINTS - 1:
            lines.append("op")
            lines += [f"let cur_{point}_{index} = i(vh{index})" for index in range(len(copies))]
            lines += [f"print cur_{point}_{index}" for index in range(len(copies))]
            lines.append("destroy all")
        lines += noise_lines("v(sum)", "vac", f"{prefix}_{point:02d}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def edge_noise(header, netlist, loop, oscillator, workdir, log):
    """Timing error of every edge chain: white sigma per edge (s rms) and
    the slow part's one-sided density at FLICKER_AT (s^2/Hz)."""
    folder = workdir / "edges"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = loop["vdd"]
    cells = {cell: opened_cell(netlist, cell) for cell in EXPOSED}
    nets = {}
    for chain in EDGE_CHAINS.values():
        for cell, instance, node, _ in chain:
            nets |= {net: None for net in port_nets(cell, instance, cells[cell][0]).values()}
    nets = [net for net in nets if net not in ("vdd", "0")]
    nets += [net for net in ("ck", "ckb", "fb", "up", "upb", "dn", "dnb") if net not in nets]

    ref_edge = EDGE_RELEASE + NDIV / F0 + 0.8e-9
    stop = ref_edge + 1.5e-9
    spice.run(edge_deck(header, netlist, vdd, oscillator["common"], oscillator["amplitude"],
                        ref_edge, stop, nets, "edges.dat"), folder, "edges", timeout=1800)
    t, waves = spice.read_wrdata(folder / "edges.dat", nets)
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, waves = t[keep], {net: wave[keep] for net, wave in waves.items()}
    found, fb_rise = edge_times(t, waves, vdd)
    log.write(f"edges: fb rises at {fb_rise * 1e9:.4f} ns, ref at {ref_edge * 1e9:.4f} ns\n")

    copies, seen = [], {}
    for chain, nodes in found.items():
        for (cell, instance, node), edge in nodes.items():
            if (instance, node) in seen:
                continue
            seen[(instance, node)] = len(copies)
            port_map = port_nets(cell, instance, cells[cell][0])
            values = {net: np.interp(edge["times"], t, waves[net])
                      for net in port_map.values() if net not in ("vdd", "0")}
            copies.append({"cell": cell, "instance": instance, "node": node, "nets": port_map,
                           "values": values, **edge})
    detector = [copy for copy in copies if copy["cell"] == "pfd"]
    others = [copy for copy in copies if copy["cell"] != "pfd"]

    def held(case):
        name, group = case
        text = spice.run(held_edge_deck(header, netlist, cells, group, name), folder, name,
                         timeout=1800)[1]
        return name, group, spice.parse_measures(text)

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(held, (("held_pfd", detector), ("held_other", others))))

    sigmas = {}
    for name, group, currents in runs:
        densities = {slot: np.zeros((len(group), EDGE_POINTS)) for slot in SLOTS}
        for point in range(EDGE_POINTS):
            for slot, values in held_spectra(folder, f"{name}_{point:02d}").items():
                for device, value in values.items():
                    parts = device.split(".")
                    top = parts[1] if len(parts) > 1 else parts[0]
                    if not top.startswith("xc") or not top[2:].isdigit() \
                            or int(top[2:]) >= len(group):
                        raise BenchError(f"{name}: noise generator {device!r} is in no held copy")
                    densities[slot][int(top[2:]), point] += value / SENSE ** 2
        for index, copy in enumerate(group):
            key = f"cur_{EDGE_POINTS - 1}_{index}"
            if key not in currents:
                raise BenchError(f"{name}: no held current for {copy['instance']}.{copy['node']}")
            capacitance = abs(currents[key]) / copy["slew"]
            if not 1e-16 < capacitance < 5e-12:
                raise BenchError(f"{copy['instance']}.{copy['node']}: {capacitance * 1e15:.3g} fF "
                                 "from its held current and slew")
            args = (capacitance, copy["slew"])
            sigma = noise.edge_sigma(copy["times"], densities["white"][index], *args)
            low = noise.edge_flicker(copy["times"], densities["flicker_low"][index], *args)
            high = noise.edge_flicker(copy["times"], densities["flicker_high"][index], *args)
            sigmas[(copy["instance"], copy["node"])] = (sigma, low, high)
            log.write(f"edge {copy['instance']}.{copy['node']}: slew "
                      f"{copy['slew'] * 1e-9:.2f} V/ns, {capacitance * 1e15:.1f} fF, "
                      f"{(copy['crossing'] - copy['times'][0]) * 1e12:.1f} ps from "
                      f"{EDGE_START:.0%} of the swing, sigma {sigma * 1e15:.2f} fs\n")

    chains = {}
    for chain, nodes in EDGE_CHAINS.items():
        values = [sigmas[(instance, node)] for _, instance, node, _ in nodes]
        chains[chain] = [[v[slot] for v in values] for slot in range(3)]
        log.write(f"edge chain {chain}: sigma {noise.root_sum_square(chains[chain][0]) * 1e15:.2f} "
                  f"fs over {len(nodes)} nodes\n")
    return chains


# edge path: its group, and whether the loop sees it as reference phase
EDGE_PATHS = {"detector": ("detector", True), "divider": ("divider", True),
              "buffer_loop": ("buffer", True), "buffer_output": ("buffer", False)}


def edge_paths(chains):
    """Sigma per edge and slow timing densities of each edge path, from the
    chains: the detector's louder up and dn chains together, the divider
    with fb_buf, and the buffer's ckb side (clocks the divider) and ck side
    (the output)."""
    def path(*alternatives):
        sigma2, low, high = 0.0, 0.0, 0.0
        for names in alternatives:
            name, sigma = noise.worst_chain({n: chains[n][0] for n in names})
            sigma2 += sigma ** 2
            low += sum(chains[name][1])
            high += sum(chains[name][2])
        return [math.sqrt(sigma2), low, high]
    return {"detector": path(("up", "upb"), ("dn", "dnb")), "divider": path(("fb",)),
            "buffer_loop": path(("ckb",)), "buffer_output": path(("ck",))}


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
def budget(inputs, offset, paths=None):
    """Output phase noise of each group on the offsets (1/Hz), from the
    bench's recorded inputs; paths, when given, gets each group's share
    by the path it takes (oscillator, pump, tail, edges)."""
    paths = {} if paths is None else paths
    loop, oscillator = inputs["loop"], inputs["oscillator"]
    frequency = np.asarray(inputs["frequency"])
    shape = (loop["icp"], loop["kvco"], NDIV, loop["filter"])
    high = np.abs(noise.high_pass(offset, *shape)) ** 2
    result = {group: np.zeros_like(offset) for group in GROUPS}
    for group, (white, flicker_low, flicker_high) in oscillator["weights"].items():
        flicker = noise.power_law(offset, ((FLICKER_AT[0], flicker_low),
                                           (FLICKER_AT[1], flicker_high)))
        free = noise.oscillator_white(offset, white, oscillator["charge_max"]) \
            + noise.oscillator_flicker(offset, flicker, oscillator["charge_max"])
        if white or flicker_low or flicker_high:
            paths[f"{group} through the oscillator"] = free * high
        result[group] += free * high
    for group, (white, flicker) in inputs["pump"].items():
        density = noise.pump_duty_density(np.interp(offset, frequency, white),
                                          np.interp(offset, frequency, flicker),
                                          loop["reset_pulse"], 1 / FREF)
        paths[f"{group} through the pump"] = noise.pump_phase_noise(offset, density, *shape)
        result[group] += paths[f"{group} through the pump"]
    for group, density in inputs["tail"].items():
        free = noise.frequency_noise(offset, inputs["tail_gain"] ** 2
                                     * np.interp(offset, frequency, density))
        paths[f"{group} through the tail"] = free * high
        result[group] += free * high
    low = np.abs(noise.low_pass(offset, *shape)) ** 2
    edges = inputs.get("edges")
    for path, (group, inside) in EDGE_PATHS.items():
        entry = edges.get(path) if isinstance(edges, dict) else None
        if not isinstance(entry, list) or len(entry) != 3:
            raise noise.NoiseError(f"edge path {path} is not recorded as sigma and two flicker "
                                   "densities")
        sigma, flicker_low, flicker_high = noise._finite(f"edge path {path}", entry)
        slow = noise.power_law(offset, ((FLICKER_AT[0], flicker_low), (FLICKER_AT[1], flicker_high)))
        value = noise.edge_phase_noise(offset, sigma, FREF if inside else F0, F0, slow)
        value = value * low if inside else value
        paths[f"{group} edges {'through the loop' if inside else 'at the output'}"] = value
        result[group] += value
    result["filter"] += noise.control_phase_noise(
        offset, np.interp(offset, frequency, inputs["filter"]), *shape)
    result["vvar"] += noise.frequency_noise(
        offset, np.interp(offset, frequency, inputs["taps"])) * high
    return result


def jitter(inputs):
    """Total rms jitter and each group's share (s), with the phase noise."""
    offset = noise.offsets()
    paths = {}
    result = budget(inputs, offset, paths)
    shares = {group: noise.rms_jitter(offset, values, F0) for group, values in result.items()}
    shares |= {path: noise.rms_jitter(offset, values, F0) for path, values in paths.items()}
    return noise.rms_jitter(offset, sum(result.values()), F0), shares, offset, result


def as_lists(value):
    if isinstance(value, dict):
        return {key: as_lists(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [as_lists(item) for item in value]
    return float(value) if isinstance(value, (np.floating, float)) else value


def run(corner, workdir, log):
    header, netlist, row = kit.setup(workdir, corner=corner)
    vdd = float(row["vdd"])

    started = spice.cpu_seconds()
    loop = loop_parameters(header, netlist, vdd, workdir, log)
    fit_cpu = spice.cpu_seconds() - started

    started = spice.cpu_seconds()
    folder = workdir / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    pump = pump_noise(header, netlist, loop, folder)
    filter_density = filter_noise(header, netlist, loop, folder)
    tap_density = tap_noise(header, netlist, loop, folder)
    oscillator = oscillator_noise(header, netlist, loop, workdir, log)
    tail = tail_noise(header, netlist, loop, oscillator["common"], folder)
    tail_gain = tail_sensitivity(header, netlist, loop, folder, log)
    edges_started = spice.cpu_seconds()
    chains = edge_noise(header, netlist, loop, oscillator, workdir, log)
    log.write(f"edges: cpu {spice.cpu_seconds() - edges_started:.0f} s\n")
    noise_cpu = spice.cpu_seconds() - started

    inputs = {"corner": corner, "note": ESTIMATE, "loop": loop,
              "oscillator": {key: oscillator[key] for key in ("charge_max", "weights")},
              "frequency": noise.read_noise_raw(folder / "filter.raw")["frequency"],
              "pump": pump, "filter": filter_density, "taps": tap_density,
              "tail": tail, "tail_gain": tail_gain, "edges": edge_paths(chains),
              "edge_chains": chains}
    total, shares, offset, result = jitter(inputs)
    inputs["jitter_rms_ps"] = total * 1e12
    (workdir / "budget.json").write_text(json.dumps(as_lists(inputs), indent=1) + "\n")
    with open(workdir / "phase_noise.csv", "w") as handle:
        handle.write(f"# WRAP phase noise by source, dBc/Hz, {ESTIMATE}, corner {corner}\n")
        handle.write("offset_hz," + ",".join(GROUPS) + ",total\n")
        for index, f in enumerate(offset):
            values = [result[group][index] for group in GROUPS] \
                + [sum(result[group][index] for group in GROUPS)]
            handle.write(f"{f:.6g}," + ",".join(f"{v:.3f}" for v in noise.dbc(values)) + "\n")
    for path in sorted(name for name in shares if name not in GROUPS):
        log.write(f"{path}: {shares[path] * 1e12:.4f} ps\n")
    for first, second, limit in (("pump", "detector", 0.5), ("divider", "buffer", 0.2)):
        log.write(f"{first} and {second}: {math.hypot(shares[first], shares[second]) * 1e12:.4f} ps "
                  f"against {limit} ps\n")
    for at in (1e5, 1e6, 1e7):
        index = int(np.argmin(np.abs(offset - at)))
        log.write(f"L({at / 1e6:g} MHz) = {noise.dbc(sum(result.values())[index]):.1f} dBc/Hz\n")
    figures = {"jitter_rms_ps": total * 1e12}
    figures |= {f"jitter_{group}_ps": shares[group] * 1e12 for group in GROUPS}
    figures |= {"isf_c0": oscillator["c"][0], "isf_c1": oscillator["c"][1],
                "isf_rms": oscillator["rms"], "loop_fc_mhz": loop["fc"] / 1e6,
                "kvco_mhz_per_v": loop["kvco"] / 1e6}
    return figures, fit_cpu, noise_cpu


def main():
    parser = argparse.ArgumentParser(description="WRAP jitter estimate")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--workdir", default=None)
    args = parser.parse_args()
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR")
                   or ROOT / "build" / "noise" / args.corner).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    with open(workdir / "bench.log", "w", buffering=1) as log:
        log.write(f"noise at {args.corner}: {ESTIMATE}\n")
        try:
            figures, fit_cpu, noise_cpu = run(args.corner, workdir, log)
        except Exception as exc:
            log.write(f"failed: {type(exc).__name__}: {exc}\n")
            print(f"noise: {type(exc).__name__}: {exc}", file=sys.stderr)
            return 1
        log.write(f"cpu {fit_cpu:.0f} s loop values, {noise_cpu:.0f} s noise runs, wall "
                  f"{time.time() - started:.0f} s\n")
    print(f"noise: {ESTIMATE}; the reference's own noise is outside the IP and left out")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"noise: cpu {fit_cpu:.0f} s loop values, {noise_cpu:.0f} s noise runs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

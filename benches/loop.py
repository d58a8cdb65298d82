#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    loop on transistors, settling run and step comparison
# ----------------------------------------------------------------------------
import argparse
import contextlib
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import bench_clock, kit, lock, locked_logic, spice, tuning  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
FREF         = 100e6
NDIV         = 32
F_TARGET     = FREF * NDIV
CYCLES       = 10
OFFSET       = 50e-12        # first fb edge after its reference edge
SETTLE       = 20e-9         # oscillator start with the divider in reset
EDGE         = 50e-12
ENABLE_DELAY = 150e-12       # logic clock-to-output after the reference edge
STEPS        = 50            # time steps an oscillator cycle
TRIM_CODE    = 8             # Icp = 16 units = 1.33 mA
LOCK_TOLERANCE = 0.3e6       # Hz at the lock voltage
ICP          = lock.ICP      # design unit current at trim code 8

# settling run and step
RELEASE_CYCLE = 2            # reference edge that releases div32 and the detector
SETTLE_CYCLES = 350          # compared reference cycles before the step; 200 left ss_hot on its R1 C1 tail
STEP_CYCLES   = 100          # compared reference cycles from the step on
START_ERROR   = 1e-9         # fb late at the first compared edge
REF_STEP      = 100e-12      # reference delay from the step on
REF_START     = 5e-9         # first reference edge of the settling run
SETTLE_TMAX   = 0.5e-9       # largest time step of the settling run
SETTLED_SPAN  = 0.2          # of the step, largest error swing before it
FB_EDGE_DELAY = 110e-12      # model's fb to its pin, less the reference driver, tt
FB_SHARPNESS  = 2            # model's fb edge, near a sine
SETTLE_RELTOL = 1e-4
MODEL_TMAX    = 0.1e-9       # model run's largest step, to place its reference step
MODEL_SAMPLE  = 0.2e-9       # model's phase output read this long after each edge
POWER_CORNER  = "tt"          # the locked power row's only corner

# filter and wire capacitance on each node whose charge is counted
CHARGE_NODES = {"cpout": 5.7e-12 + 20e-15,
                "zero":  160e-12,
                "vtune": 1.7e-12 + 20e-15}

# Outside signoff the run folder gets the ngspice settings that signoff uses,
# because without ngbehavior=hsa the kit bins a multi-finger device by its
# total width and finds no model above 1000 um.
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

BLOCKS = ["vco", "div", "pfd", "cp", "loop_filter", "bias"]
MODEL_FILES = {"pfd": "pfd_behavioural.sp", "cp": "cp_behavioural.sp",
               "loop_filter": "loop_filter_behavioural.sp", "bias": "bias_behavioural.sp"}
COLUMNS = ["ref", "fb", "osc", "ck", "cpout", "zero", "vtune", "ivdd"]


# bench drivers
DRIVER = ["", "* bench drivers, two kit inverters each", *kit.DRIVE, ""]


class BenchError(RuntimeError):
    pass


def bits(code, count=4):
    return [(code >> bit) & 1 for bit in range(count)]


def rail(level):
    return "vdd" if level else "0"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def osdi_path(workdir):
    """Compile the oscillator model into the run folder."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    target = Path(workdir) / "wrap_vco.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "wrap_vco.va"), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError("openvaf failed: " + (done.stdout + done.stderr)[-400:])
    return target


def top_text(model, circuits=ROOT / "circuits"):
    """wrap_top as drawn, or with the blocks in model made behavioural."""
    text = (circuits / "wrap_top.sp").read_text()
    if "vco" not in model:
        return text
    lines = []
    for line in text.splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in ("xvco", "xcoil") or (name == "xdiv" and "div" in model):
            continue
        lines.append(line)
        if name == "xbuf":
            fb = "fb" if "div" in model else "fb_model"
            lines.append(f"Nvco    outp outn {fb} vtune vdd vss                   wrap_vco_model")
            lines.append("Rivco   ivco vss 5k")
    return "\n".join(lines) + "\n"


def model_card():
    return (".model wrap_vco_model wrap_vco f0=3.2e9 v0=0.85 kvco=120e6 kvco2=0 "
            f"ndiv={NDIV} amp=1.0 sharp=4 sharp_fb=100 cin=0.3p")


def snapshot(workdir):
    """Copy the circuits into the run folder, so that a file saved during
    the run cannot make the two passes differ."""
    folder = Path(workdir) / "circuits"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in kit.CELLS + kit.PARENTS:
        source = ROOT / "circuits" / f"{cell}.sp"
        if not source.is_file():
            raise BenchError(f"missing circuit {source}")
        (folder / source.name).write_text(source.read_text())
    return folder


def cell_includes(model, netlist, circuits):
    """Include lines for the leaf cells, the parents and any behavioural blocks."""
    if not model:
        return [f".include {netlist}",
                f".include {circuits / 'div32.sp'}",
                f".include {circuits / 'wrap_top.sp'}"]
    lines = []
    cells = [cell for cell in kit.CELLS
             if not (cell in MODEL_FILES and cell in model)
             and not (cell in ("vco_core", "coil_pi") and "vco" in model)
             and not (cell in ("tspc_div2", "fb_buf") and "div" in model)]
    for cell in cells:
        lines.append(f".include {circuits / (cell + '.sp')}")
    for block, name in MODEL_FILES.items():
        if block in model:
            lines.append(f".include {ROOT / 'model' / name}")
    if "div" not in model:
        lines.append(f".include {circuits / 'div32.sp'}")
    return lines


# Element letters of controlled sources, switches, XSPICE and OSDI
# instances, none of which may stand in the transistor deck.
BEHAVIOURAL = set("abefghnsw")


def behavioural_lines(deck, skip=()):
    """Lines of a deck, and of every file that it includes except those in
    skip, that bring a behavioural element or a compiled model into it.

    Bench sources (V and I) are allowed at the deck's top level only.
    """
    skip = {Path(path).resolve() for path in skip}
    found, seen = [], set()

    def scan(path, top):
        path = Path(path).resolve()
        if path in skip or path in seen:
            return
        seen.add(path)
        if not path.is_file():
            found.append(f"{path}: included file is missing")
            return
        depth, control = 0, False
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            if not words or words[0][0] in "*+$;":
                continue
            word = words[0].lower()
            where = f"{path.name}:{number}: {line.strip()}"
            if word in (".control", ".endc"):
                control = word == ".control"
            elif control:
                if word in ("pre_osdi", "osdi") or ".osdi" in line.lower():
                    found.append(where)
            elif word in (".include", ".inc", ".lib") and len(words) > 1:
                target = Path(words[1].strip("'\""))
                if "model" in target.parts or target.suffix == ".osdi":
                    found.append(where)
                scan(target if target.is_absolute() else path.parent / target, False)
            elif word == ".subckt":
                depth += 1
            elif word == ".ends":
                depth -= 1
            elif word in ("pre_osdi", "osdi") or ".osdi" in line.lower():
                found.append(where)
            elif word[0] in BEHAVIOURAL or (word[0] in "vi" and (depth or not top)):
                found.append(where)

    scan(deck, True)
    return found


# ----------------------------------------------------------------------------
# Tuning run
# ----------------------------------------------------------------------------
def tuning_deck(header, netlist, circuits, band, vtune, vdd):
    lines = [f"* loop tuning point, band {band}, vtune {vtune:.4f} V",
             f".include {header}",
             f".include {netlist}",
             f".include {circuits / 'div32.sp'}",
             "Vdd  vdd 0 {vdd}",
             "Vtun cpout 0 " + f"{vtune:.6g}"]
    lines += [f"Vb{bit} b{bit} 0 {'{vdd}' if level else '0'}"
              for bit, level in enumerate(bits(band))]
    lines += ["Xbias vdd ivco icp ibuf vdd 0 bias",
              "Xvbias f1 f2 f3 t1 vdd 0 varactor_bias",
              "Xvco  outp outn vtune f1 f2 f3 t1 b0 b1 b2 b3 ivco vdd vdd 0 vco_core",
              "Xcoil outp outn vdd coil_pi",
              "Xbuf  outp outn ck ckb ibuf vdd vdd 0 cml2cmos",
              "Xdiv  ck fb vdd vdd 0 div32",
              "Xlf   cpout vtune 0 loop_filter",
              "Rcp   icp 0 5k",
              "Cw_outp outp 0 10f", "Cw_outn outn 0 10f", "Cw_ck ck 0 5f", "Cw_ckb ckb 0 5f",
              "Cload ck 0 50f", "Cw_fb fb 0 20f", "Cw_vtune vtune 0 20f",
              "Cw_ivco ivco 0 20f", "Cw_icp icp 0 20f", "Cw_ibuf ibuf 0 20f",
              "Cw_f1 f1 0 20f", "Cw_f2 f2 0 20f", "Cw_f3 f3 0 20f", "Cw_t1 t1 0 20f",
              f".ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}",
              # KLU gave the same three measures to all printed digits as the
              # default solver on the tt deck of band 6, at 18 % less CPU.
              ".option klu",
              ".control", "set num_threads=1", "option method=trap",
              f"tran {1 / (STEPS * F_TARGET):.4g} 18n 0 {1 / (STEPS * F_TARGET):.4g}",
              "let vd = v(outp) - v(outn)",
              "meas tran t_first when vd=0 rise=1 td=12n",
              "meas tran t_last when vd=0 rise=17 td=12n",
              "meas tran amp pp vd from=14n to=18n",
              ".endc", ".end", ""]
    return "\n".join(lines)


def tuning_point(workdir, header, netlist, circuits, band, vtune, vdd):
    name = f"tune_b{band}_v{int(round(vtune * 1000))}"
    measures, _ = spice.run(tuning_deck(header, netlist, circuits, band, vtune, vdd), workdir, name,
                            expect=["t_first", "t_last", "amp"])
    if measures["amp"] < 0.4:
        raise BenchError(f"{name}: oscillator swing {measures['amp']:.3f} V pp")
    return 16 / (measures["t_last"] - measures["t_first"])


def lock_point(workdir, header, netlist, circuits, vdd, log):
    """Band and control voltage for 3.2 GHz by band search and a quadratic fit."""
    def frequency(band, vtune):
        return tuning_point(workdir, header, netlist, circuits, band, vtune, vdd)

    band, vlock, slope = tuning.lock_point(frequency, vdd, target=F_TARGET,
                                           log=lambda line: log.write(line + "\n"), workers=2)
    log.write(f"lock point: band {band}, vtune {vlock:.4f} V, K_vco {slope / 1e6:.1f} MHz/V\n")
    return band, vlock, slope


# ----------------------------------------------------------------------------
# Loop run
# ----------------------------------------------------------------------------
def loop_deck(header, includes, model, osdi, band, vlock, vdd, ref_edge, release, stop, data,
              enable=None):
    step = 1 / (STEPS * F_TARGET)
    enable = ref_edge + ENABLE_DELAY if enable is None else enable
    low = FREF ** -1 / 2 - EDGE
    lines = ["* WRAP loop, ten reference cycles from lock",
             f".include {header}"] + includes
    lines += DRIVER + [
        "Vip   vdd  0 {vdd}",
        "Vbn   vddb 0 {vdd}",
        f"Vref  refs 0 pulse(0 {{vdd}} {ref_edge - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} "
        f"{low:.6g} {1 / FREF:.6g})",
        "Xref  refs ref vddb 0 drive",
        f"Vrst  rsts 0 pwl(0 {{vdd}} {release - EDGE / 2:.6g} {{vdd}} {release + EDGE / 2:.6g} 0)",
        "Xrst  rsts div_rst vddb 0 drive",
        f"Ven   ens  0 pwl(0 0 {enable - EDGE / 2:.6g} 0 {enable + EDGE / 2:.6g} {{vdd}})",
        "Xen   ens  en_pfd vddb 0 drive",
        "Cw_ref     ref     0 5f",
        "Cload      clk_out 0 50f",
    ]
    codes = " ".join(rail(b) for b in bits(band)) + " " + " ".join(rail(b) for b in bits(TRIM_CODE))
    lines += [f"Xtop  ref clk_out fb {codes} 0 0 0 0 0 0 0 0 vdd vdd vdd en_pfd vdd div_rst "
              "vdd 0 wrap_top"]
    if "vco" in model:
        lines.append(model_card())
    kick = [f"v(xtop.outp)={vdd + 0.05:.4f}", f"v(xtop.outn)={vdd - 0.05:.4f}"] \
        if "vco" not in model else []
    lines += [".ic " + " ".join([f"v(xtop.cpout)={vlock:.5f}", f"v(xtop.vtune)={vlock:.5f}",
                                 f"v(xtop.xlf.zero)={vlock:.5f}"] + kick)]
    # KLU gave the ten-cycle decks' figures at tt and ss_hot to within 1e-7
    # of the default solver.
    control = [".option klu", ".control"]
    if "vco" in model:
        control.append(f"pre_osdi {osdi}")
    control += ["set num_threads=1", "set wr_singlescale", "option method=trap",
                f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                f"wrdata {data} v(ref) v(fb) v(xtop.outp,xtop.outn) v(clk_out) v(xtop.cpout) "
                "v(xtop.xlf.zero) v(xtop.vtune) i(vip)",
                f"wrdata {Path(data).with_name(Path(data).stem + '_pump.dat')} "
                "v(xtop.up) v(xtop.dn)",
                ".endc", ".end", ""]
    return "\n".join(lines + control)


def first_fb(workdir, name, after):
    data = Path(workdir) / f"{name}.dat"
    t, columns = lock.load(data, COLUMNS)
    edges = lock.rising_edges(t, columns["fb"], 0.5 * np.max(columns["fb"]))
    edges = edges[edges > after]
    if edges.size == 0:
        raise BenchError(f"{name}: no fb edge after {after * 1e9:.2f} ns")
    return float(edges[0])


def run_checked(deck, workdir, name, header, model):
    """Run a loop deck; a deck meant for transistors must hold no behavioural block."""
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    if not model:
        found = behavioural_lines(path, skip=[header])
        if found:
            raise BenchError(f"{name}: behavioural lines in the transistor deck: "
                             + "; ".join(found[:3]))
    spice.run(deck, workdir, name)


def run(model, workdir, header, netlist, circuits, vdd, log):
    osdi = osdi_path(workdir) if "vco" in model else None
    includes = cell_includes(model, netlist, circuits)
    if model:
        top = Path(workdir) / "wrap_top_model.sp"
        top.write_text(top_text(model, circuits))
        includes.append(f".include {top}")

    # lock point
    if "vco" in model:
        band, vlock, slope = 0, 0.85, 120e6
    else:
        tune_netlist = netlist
        if "bias" in model:
            tune_netlist = Path(workdir) / "tune_cells.spice"
            parts = [(circuits / f"{c}.sp").read_text() for c in kit.CELLS if c != "bias"]
            tune_netlist.write_text("\n".join(parts) + "\n"
                                    + (ROOT / "model" / MODEL_FILES["bias"]).read_text())
        band, vlock, slope = lock_point(workdir, header, tune_netlist, circuits, vdd, log)

    # pass 1 finds the first fb edge after release and the reference
    # buffer delay, with the detector held off. The tuning bench drives the
    # filter from a source, so the lock voltage is trimmed here on the
    # oscillator's free-running frequency before release.
    release = SETTLE
    probe_stop = release + 1.3 / FREF
    probe_edge = 1e-9
    for attempt in range(3):
        deck = loop_deck(header, includes, model, osdi, band, vlock, vdd,
                         ref_edge=probe_edge, release=release, stop=probe_stop,
                         data=Path(workdir) / "loop_probe.dat", enable=2 * probe_stop)
        run_checked(deck, workdir, "loop_probe", header, model)
        t, columns = lock.load(Path(workdir) / "loop_probe.dat", COLUMNS)
        edges = lock.rising_edges(t, columns["osc"], 0.0)
        edges = edges[(edges > release - 8e-9) & (edges < release)]
        if edges.size < 10:
            raise BenchError("loop_probe: the oscillator is not running before release")
        free = (edges.size - 1) / (edges[-1] - edges[0])
        log.write(f"free-running {free / 1e9:.5f} GHz at vtune {vlock:.4f} V\n")
        if abs(free - F_TARGET) < LOCK_TOLERANCE or "vco" in model:
            break
        vlock -= (free - F_TARGET) / slope
    else:
        raise BenchError(f"free-running frequency {free / 1e9:.5f} GHz after three trims")
    fb_first = first_fb(workdir, "loop_probe", release + 0.5 / FREF)
    buffer_delay = lock.rising_edges(t, columns["ref"], 0.5 * vdd)[0] - probe_edge
    log.write(f"reference buffer delay {buffer_delay * 1e12:.1f} ps\n")

    # pass 2 places the reference so that fb comes OFFSET late; the
    # oscillator and divider see the same stimulus as in pass 1
    ref_edge = fb_first - OFFSET - 1 / FREF - buffer_delay
    stop = ref_edge + (CYCLES + 1.7) / FREF
    data = Path(workdir) / "loop.dat"
    deck = loop_deck(header, includes, model, osdi, band, vlock, vdd,
                     ref_edge=ref_edge, release=release, stop=stop, data=data)
    run_checked(deck, workdir, "loop", header, model)
    log.write(f"release {release * 1e9:.3f} ns, first fb {fb_first * 1e9:.3f} ns, "
              f"release edge {ref_edge * 1e9:.3f} ns\n")

    t, columns = lock.load(data, COLUMNS)
    charges = [(capacitance, columns[node]) for node, capacitance in CHARGE_NODES.items()]
    result = lock.measure(t, columns["ref"], columns["fb"], columns["osc"], charges, vdd,
                          start=ref_edge + 0.5 / FREF, cycles=CYCLES, ndiv=NDIV,
                          gain_sign=1, icp=ICP)
    begin, end = result.window
    inside = (t >= begin) & (t <= end)
    power = -np.trapezoid(columns["ivdd"][inside], t[inside]) / (end - begin) * vdd

    log.write(f"band {band}, vlock {vlock:.4f} V, K_vco {slope / 1e6:.1f} MHz/V\n")
    log.write("cycles " + " ".join(str(c) for c in result.cycles) + "\n")
    log.write("fb per cycle " + " ".join(str(c) for c in result.fb_per_cycle) + "\n")
    log.write("phase error ps " + " ".join(f"{e:.1f}" for e in result.phase_error_ps) + "\n")
    log.write("charge fC " + " ".join(f"{q * 1e3:.1f}" for q in result.charge_per_cycle_pc)
              + "\n")
    log.write(f"net charge {result.net_charge_pc:.4f} pC against {result.predicted_charge_pc:.4f} "
              f"pC predicted at Icp {ICP * 1e3:.3f} mA, |error| slope "
              f"{result.error_slope_ps:.2f} ps a cycle\n")
    log.write(f"cpu {spice.cpu_seconds():.1f} s for the tuning and loop runs\n")
    return result, power * 1e3


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
def settle_top_text(circuits):
    """wrap_top with the fitted oscillator and divider in place of vco_core,
    coil_pi, cml2cmos and div32. fb reaches the detector through the bench
    driver, and the bias outputs keep the mirror inputs they feed."""
    removed = ("xvco", "xcoil", "xbuf", "xdiv", "cw_outp", "cw_outn", "cw_ckb", "cw_clk_out")
    lines, skip = [], False
    for line in (Path(circuits) / "wrap_top.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            if not skip:
                lines.append(line)
            continue
        name = words[0].lower() if words else ""
        skip = name in removed
        if skip:
            continue
        if name in (".subckt", ".ends"):
            line = line.replace("wrap_top", "wrap_top_settle", 1)
        if name == ".ends":
            lines += [
                "* Fitted oscillator and divider, fb only. Its en_pfd pin gates only the",
                "* model's own phase-error output, which is unused here, so it is tied",
                "* low and the model's detector state stays out of the run. Its reset is",
                "* tied low too, and fb runs from the start at the phase the card sets.",
                "Nosc    fb_osc perr vtune en_vco en_bias vss vss b0 b1 b2 b3 vdd vss"
                " wrap_osc",
                "* fb reaches the detector through the divider's own fb driver",
                "Xfbbuf  fb_osc fb vdd vss                              fb_buf",
                "* The model's fb is an algebraic node whose edge the time step would",
                "* quantise. The card gives it a near-sine shape, and this capacitor",
                "* behind the model's 50 ohm gives the step control a charge to follow.",
                "Cfbosc  fb_osc vss 1p",
                "* mirror inputs of vco_core and cml2cmos",
                "XLivco  ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3",
                "XLibuf  ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 "
                "ad=0.58 as=0.58 pd=4.58 ps=4.58",
                ""]
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "Nosc" not in text or ".subckt wrap_top_settle" not in text:
        raise BenchError("wrap_top could not be given the fitted oscillator")
    return text


def reference_edges(cycles, step_cycle=None, step=0.0):
    """Reference source edges, delayed by step from step_cycle on."""
    edges = REF_START + np.arange(cycles) / FREF
    if step_cycle is not None:
        edges[step_cycle:] += step
    return edges


def reference_pwl(edges, vdd):
    """Reference source with its corners written to 1 fs. Six significant
    digits would put them on a 10 ps grid past 1 us and jitter the edges."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - EDGE / 2:.15g} 0", f"{edge + EDGE / 2:.15g} {vdd:g}",
                   f"{edge + 0.5 / FREF - EDGE / 2:.15g} {vdd:g}",
                   f"{edge + 0.5 / FREF + EDGE / 2:.15g} 0"]
    return "pwl(" + " ".join(points) + ")"


# Only these are kept, because ngspice otherwise holds every node of the
# 450 cycles in memory (1.2 GB at tt).
SETTLE_SAVED = "v(ref) v(fb) v(xtop.cpout) v(xtop.xlf.zero) v(xtop.vtune)"


def settle_deck(header, netlist, top, card, osdi, codes, vdd, edges, release, stop, data):
    """Transistor detector, pump, filter and bias with the fitted oscillator,
    from the preset tap and a phase error."""
    band, trim, tap = codes
    preset = (8 + tap) / 32 * vdd

    # At the default reltol the step control takes 0.5 ns steps through the
    # drivers' edges and times fb by up to 0.3 ns; at 1e-4 the fb driver's
    # delay holds within 3 ps from cycle to cycle.
    # KLU takes other time points than the default solver and moved the tt
    # run's settle error from 3.95 to 3.74 ps and its step difference from
    # 2.27 to 2.61 %. A print step of 6.26 ps in place of 6.25 ps on the
    # default solver moves the phase errors as much (0.35 ps rms), so that is
    # the run's own step noise, and KLU saves about a quarter of its CPU.
    step = 1 / (STEPS * F_TARGET)
    lines = ["* WRAP settling run, transistor detector, pump, filter and bias with the "
             "fitted oscillator",
             f".include {header}",
             f".include {netlist}",
             f".include {top}",
             ] + DRIVER + [
             "Vip   vdd  0 {vdd}",
             "Vbn   vddb 0 {vdd}",
             "Vref  refs 0 " + reference_pwl(edges, vdd),
             "Xref  refs ref vddb 0 drive",
             f"Ven   ens  0 pwl(0 0 {release - EDGE / 2:.6g} 0 {release + EDGE / 2:.6g} {vdd:g})",
             "Xen   ens  en_pfd vddb 0 drive",
             "Cw_ref     ref     0 5f",
             "Rclk       clk_out 0 1meg",
             "",
             card,
             " ".join(["Xtop  ref clk_out fb"] + [rail(b) for b in bits(band)]
                      + [rail(b) for b in bits(trim)] + [rail(b) for b in bits(tap)]
                      + ["0 0 0 0 vdd vdd vdd en_pfd vdd 0 vdd 0 wrap_top_settle"]),
             ".ic " + " ".join(f"v(xtop.{node})={preset:.5f}" for node in ("cpout", "vtune",
                                                                           "xlf.zero")),
             ".option klu",
             ".control",
             f"pre_osdi {osdi}",
             "set num_threads=1", "set wr_singlescale",
             f"save {SETTLE_SAVED}",
             f"option method=trap reltol={SETTLE_RELTOL:g}",
             f"tran {step:.4g} {stop:.6g} 0 {SETTLE_TMAX:.4g}",
             f"wrdata {data} {SETTLE_SAVED}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def judged(name, errors, step_index, log):
    """Checks that make a run's step response worth comparing: the start
    error, a settled phase before the step and the step itself."""
    errors = np.asarray(errors, dtype=float)
    log.write(f"{name}: phase error ps " + " ".join(f"{e:.1f}" for e in errors[:12]) + " ... "
              + " ".join(f"{e:.1f}" for e in errors[step_index - 10:step_index + 12]) + "\n")
    if not np.all(np.isfinite(errors)):
        raise BenchError(f"{name}: phase errors hold nan or inf")
    if abs(errors[0] * 1e-12 - START_ERROR) > 0.1 * START_ERROR:
        raise BenchError(f"{name}: first phase error {errors[0]:.1f} ps, "
                         f"not {START_ERROR * 1e12:.0f} ps")
    before = errors[step_index - 10:step_index]
    if np.ptp(before) > SETTLED_SPAN * REF_STEP * 1e12:
        raise BenchError(f"{name}: not settled before the step, phase error moves "
                         f"{np.ptp(before):.1f} ps over the last ten cycles")
    jump = errors[step_index] - errors[step_index - 1]
    if abs(jump + REF_STEP * 1e12) > 0.2 * REF_STEP * 1e12:
        raise BenchError(f"{name}: phase error steps by {jump:.1f} ps at the step, "
                         f"not {-REF_STEP * 1e12:.0f} ps")
    return errors


def model_errors(time_axis, fb, perr, edges, vdd):
    """Phase errors of the model run in ps, read from its detector's phase
    output just after each reference edge, once its smoothed reference step
    has passed, after a check that fb has exactly one edge a cycle. fb's
    edges are too coarse to time at the model's reference-rate step."""
    period = 1 / FREF
    fb_edges = lock.rising_edges(time_axis, fb, 0.5 * vdd)
    inside = fb_edges[(fb_edges > edges[0] - 0.5 * period) & (fb_edges < edges[-1] + 0.5 * period)]
    if inside.size != edges.size:
        raise BenchError(f"model: {inside.size} fb edges in {edges.size} reference cycles")
    if edges[-1] > time_axis[-1]:
        raise BenchError("model: run ends before the last reference edge")
    return np.interp(edges + MODEL_SAMPLE, time_axis, perr) * 1e3


def settle_and_step(header, netlist, circuits, vdd, workdir, log):
    """Fit, calibration codes, settling run and the model's step; returns
    (settle_error_ps, step_difference_pct, details)."""
    from design import calibration
    from model import deck as model_deck
    from model import fit as model_fit

    workdir = Path(workdir)
    started = spice.cpu_seconds()
    fitted = model_fit.fit(workdir / "fit", header, netlist, vdd,
                           log=lambda text: log.write(f"{text}\n"), bands=range(16))
    fit_cpu = spice.cpu_seconds() - started
    codes = calibration.calibrate(fitted)
    if codes.failed:
        raise BenchError(f"calibration on the fitted table fails: {codes.failed}")
    lock_voltage = calibration.lock_voltage(fitted, codes.band)
    log.write(f"calibration: band {codes.band}, trim {codes.trim}, tap {codes.tap} "
              f"({codes.tap_voltage:.4f} V), lock at {lock_voltage:.4f} V, counts {codes.counts}\n")

    # settling run
    step_index = SETTLE_CYCLES
    first = RELEASE_CYCLE + 1
    cycles = first + SETTLE_CYCLES + STEP_CYCLES
    edges = reference_edges(cycles, first + step_index, REF_STEP)
    # fb runs from the start, so the detector is enabled half a cycle after
    # the edge before the first compared one, once that edge's fb has passed
    release = edges[RELEASE_CYCLE] + 0.5 / FREF
    stop = edges[-1] + 0.6 / FREF
    osdi = model_deck.build_osdi(workdir / "run")
    card = model_deck.oscillator_card(fitted, name="wrap_osc", taps_settled=True,
                                      phase_error=REF_START + START_ERROR - FB_EDGE_DELAY)
    card = card.replace(".model wrap_osc vco_div", f".model wrap_osc vco_div sharp={FB_SHARPNESS}", 1)
    if f"sharp={FB_SHARPNESS}" not in card:
        raise BenchError("oscillator card has no model line to take the fb shape")
    top = workdir / "run" / "wrap_top_settle.sp"
    top.write_text(settle_top_text(circuits))
    data = workdir / "run" / "settle.dat"
    deck = settle_deck(header, netlist, top, card, osdi, (codes.band, codes.trim, codes.tap),
                       vdd, edges, release, stop, data)
    path = workdir / "run" / "settle.sp"
    path.write_text(deck)
    extra = [line for line in behavioural_lines(path, skip=[header])
             if "Nosc" not in line and "pre_osdi" not in line]
    if extra:
        raise BenchError("settle: behavioural lines besides the oscillator: " + "; ".join(extra[:3]))
    started = spice.cpu_seconds()
    spice.run(deck, workdir / "run", "settle", timeout=3600)
    settle_cpu = spice.cpu_seconds() - started
    t, columns = lock.load(data, ["ref", "fb", "cpout", "zero", "vtune"])

    # ngspice writes a breakpoint that falls on a time point twice
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, columns = t[keep], {name: values[keep] for name, values in columns.items()}
    ref_edges = lock.rising_edges(t, columns["ref"], 0.5 * vdd)
    compared = ref_edges[ref_edges > release + 0.5 / FREF]
    if compared.size < SETTLE_CYCLES + STEP_CYCLES:
        raise BenchError(f"settle: {compared.size} reference edges after release, "
                         f"need {SETTLE_CYCLES + STEP_CYCLES}")
    compared = compared[:SETTLE_CYCLES + STEP_CYCLES]
    try:
        settled = lock.edge_errors(compared, lock.rising_edges(t, columns["fb"], 0.5 * vdd),
                                   1 / FREF)
    except lock.LockError as exc:
        raise BenchError(f"settle: {exc}") from exc
    settled = judged("settle", settled, step_index, log)

    # the model's step from the same codes and start
    scenario = model_deck.Scenario(name="model_step", stop=stop, logic=False, band=codes.band,
                                   trim=codes.trim, tap=codes.tap, release=RELEASE_CYCLE,
                                   vctrl=codes.tap_voltage, taps_settled=True,
                                   phase_error=START_ERROR, ref_step=REF_STEP,
                                   step_cycle=first + step_index, max_step=MODEL_TMAX,
                                   save=["v(fb)", "v(perr)", "v(vtune)"])
    model_path = model_deck.write(fitted, scenario, workdir / "model", osdi=osdi)
    started = spice.cpu_seconds()
    spice.run(model_path.read_text(), workdir / "model", "model_step", timeout=1800)
    model_cpu = spice.cpu_seconds() - started
    t, columns = lock.load(workdir / "model" / "model_step.dat", ["fb", "perr", "vtune"])
    model_edges = np.array([model_deck.ref_edge(c) + model_deck.LOGIC_DELAY
                            for c in range(first, first + SETTLE_CYCLES + STEP_CYCLES)])
    model_edges[step_index:] += REF_STEP
    modelled = judged("model", model_errors(t, columns["fb"], columns["perr"], model_edges, vdd),
                      step_index, log)

    np.savetxt(workdir / "phase_errors.txt",
               np.column_stack((np.arange(settled.size) - step_index, settled, modelled)),
               fmt=["%d", "%.3f", "%.3f"],
               header="cycle from the step, settling run ps, model ps (fb minus reference)")
    settle_error = lock.settle_error(settled, step_index)
    difference = lock.step_difference(lock.step_response(settled, step_index, STEP_CYCLES),
                                      lock.step_response(modelled, step_index, STEP_CYCLES),
                                      REF_STEP * 1e12)
    details = {"band": codes.band, "trim": codes.trim, "tap": codes.tap,
               "settled_ps": float(np.mean(settled[step_index - 10:step_index])),
               "model_settled_ps": float(np.mean(modelled[step_index - 10:step_index])),
               "fit_cpu": fit_cpu, "settle_cpu": settle_cpu, "model_cpu": model_cpu}
    log.write(f"settle_error {settle_error:.2f} ps, step difference {difference:.2f} %, {details}\n")
    return settle_error, difference, details


def behavioural(workdir):
    """Settling of model/loop_behavioural.sp from 1 ns, against the linear loop."""
    osdi = osdi_path(workdir)
    deck = (ROOT / "model" / "loop_behavioural.sp").read_text()
    deck = deck.replace(".include model/", f".include {ROOT / 'model'}/")
    deck = deck.replace("build/model/wrap_vco.osdi", str(osdi))
    data = Path(workdir) / "loop_behavioural.dat"
    deck = deck.replace("build/loop_behavioural.dat", str(data))
    started = spice.cpu_seconds()
    spice.run(deck, workdir, "loop_behavioural")
    cpu = spice.cpu_seconds() - started

    t, columns = lock.load(data, ["ref", "fb", "osc", "cpout", "zero", "vtune"])
    edges, errors = lock.phase_errors(t, columns["ref"], columns["fb"], 1.8)
    late = np.nonzero(np.abs(errors) >= 10)[0]
    settled = edges[late[-1] + 1] - edges[0] if late.size else 0.0
    filter_values = (2.7e3, 160e-12, 5.7e-12 + 20e-15, 1.3e3, 1.7e-12 + 20e-15 + 0.3e-12)
    gain, fc, margin = lock.fit_loop_gain(edges - edges[0], errors, 1.333e-3, 120e6, NDIV,
                                          filter_values)
    plan_fc, plan_margin = lock.crossover(1.333e-3, 120e6, NDIV, filter_values)
    print(f"start error        {errors[0]:9.2f} ps")
    print(f"last ten cycles    {np.max(np.abs(errors[-10:])):9.2f} ps at most")
    print(f"under 10 ps after  {settled * 1e6:9.3f} us")
    print(f"control at end     {columns['vtune'][-1]:9.4f} V")
    print(f"fitted loop gain   {gain:9.3f} of the nominal loop")
    print(f"fitted crossover   {fc / 1e6:9.3f} MHz, margin {margin:.1f} deg")
    print(f"nominal crossover  {plan_fc / 1e6:9.3f} MHz, margin {plan_margin:.1f} deg")
    print(f"cpu                {cpu:9.1f} s")
    return 0


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------
# figure                    part      printed as
FIGURES = [
    ("lock_ok",                "cycles", "{:.0f}"),
    ("zero_charge_ps",         "cycles", "{:.2f}"),
    ("charge_gain",            "cycles", "{:.4f}"),
    ("cycles_min",             "cycles", "{:.0f}"),
    ("cycles_max",             "cycles", "{:.0f}"),
    ("fb_edges",               "cycles", "{:.0f}"),
    ("net_charge_pc",          "cycles", "{:.4f}"),
    ("start_offset_ps",        "cycles", "{:.2f}"),
    ("power_analog_mw",        "cycles", "{:.3f}"),
    ("power_logic_mw",         "logic",  "{:.3f}"),
    ("power_mw",               None,     "{:.3f}"),
    ("settle_error_ps",        "settle", "{:.2f}"),
    ("step_difference_pct",    "settle", "{:.2f}"),
    ("settled_phase_ps",       "settle", "{:.2f}"),
    ("model_settled_phase_ps", "settle", "{:.2f}"),
    ("settle_band",            "settle", "{:.0f}"),
    ("settle_trim",            "settle", "{:.0f}"),
    ("settle_tap",             "settle", "{:.0f}"),
]
PARTS      = ["cycles", "settle", "logic"]
PART_GUARD = 7200               # s, against a hung solver only
POLL       = 1.0                # s


def part_figures(part):
    return [name for name, owner, _ in FIGURES if owner == part]


def part_inputs(folder, corner, circuits=None):
    """Header, netlist, circuits and supply of one part. The parent's
    snapshot is used when given, so that every part sees the same circuits."""
    header, netlist, row = kit.setup(folder, corner=corner)
    circuits = Path(circuits) if circuits else snapshot(folder)
    if not circuits.is_dir():
        raise BenchError(f"missing circuits snapshot {circuits}")
    if not os.environ.get("SIGNOFF_NETLIST"):
        netlist.write_text("\n".join((circuits / f"{c}.sp").read_text() for c in kit.CELLS))
    return header, netlist, circuits, float(row["vdd"])


def cycles_part(corner, model, folder, circuits, log):
    header, netlist, circuits, vdd = part_inputs(folder, corner, circuits)
    result, power = run(model, folder, header, netlist, circuits, vdd, log)
    zero, gain = result.zero_charge
    if not result.lock_ok:
        print("loop: the loop does not lock on transistors", file=sys.stderr)
    return {"lock_ok": result.lock_ok, "zero_charge_ps": zero, "charge_gain": gain,
            "cycles_min": result.cycles_min, "cycles_max": result.cycles_max,
            "fb_edges": result.fb_edges, "net_charge_pc": result.net_charge_pc,
            "start_offset_ps": result.start_offset_ps, "power_analog_mw": power}


def settle_part(corner, model, folder, circuits, log):
    header, netlist, circuits, vdd = part_inputs(folder, corner, circuits)
    settle_error, difference, details = settle_and_step(header, netlist, circuits, vdd,
                                                        folder, log)
    print(f"loop: fit {details['fit_cpu']:.0f} s, settling run {details['settle_cpu']:.0f} s, "
          f"model {details['model_cpu']:.0f} s of cpu", file=sys.stderr)
    return {"settle_error_ps": settle_error, "step_difference_pct": difference,
            "settled_phase_ps": details["settled_ps"],
            "model_settled_phase_ps": details["model_settled_ps"],
            "settle_band": details["band"], "settle_trim": details["trim"],
            "settle_tap": details["tap"]}


def logic_part(corner, model, folder, circuits, log):
    header, _, row = kit.setup(folder, corner=corner)
    logic = locked_logic.logic_power(folder, header, float(row["vdd"]), jobs=1)
    log.write(f"logic: {logic}\n")
    return {"power_logic_mw": logic["power"] * 1e3}


PART_RUNS = {"cycles": cycles_part, "settle": settle_part, "logic": logic_part}


def run_part(part, corner, model, folder, circuits):
    """One part in its own folder; its figures go to stdout at full precision."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SIGNOFF_HEADER"):
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    started = time.time()
    with open(folder / "bench.log", "w", buffering=1) as log:
        try:
            figures = PART_RUNS[part](corner, model, folder, circuits, log)
            lines = [f"{name} = {float(figures[name])!r}" for name in part_figures(part)]
        except Exception as exc:
            log.write(f"failed: {type(exc).__name__}: {exc}\n")
            print(f"loop: {part}: {type(exc).__name__}: {exc}", file=sys.stderr)
            return 1
        log.write(f"cpu {bench_clock.cpu_seconds():.0f} s, wall {time.time() - started:.0f} s\n")
    print("\n".join(lines))
    return 0


def part_command(part, corner, model, workdir, circuits):
    command = [sys.executable, str(Path(__file__).resolve()), "--part", part,
               "--corner", corner, "--workdir", str(Path(workdir) / part),
               "--circuits", str(circuits)]
    return command + (["--model", ",".join(sorted(model))] if model else [])


def read_figures(text, names, part):
    """{name: value} of a part's printed figures. An unreadable line, a
    missing, repeated or unknown figure and a value that is not finite fail."""
    figures = {}
    for line in text.splitlines():
        words = line.split(" = ")
        if not line.strip():
            continue
        try:
            name, value = words[0].strip(), float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"{part}: unreadable line {line!r}") from None
        if len(words) != 2 or name not in names or name in figures or not np.isfinite(value):
            raise BenchError(f"{part}: bad figure line {line!r}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{part}: no value for {', '.join(missing)}")
    return figures


def descendants(pid):
    """Every process below pid, read from /proc."""
    children = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            parent = int((entry / "stat").read_text().rsplit(")", 1)[1].split()[1])
        except (OSError, IndexError, ValueError):
            continue
        children.setdefault(parent, []).append(int(entry.name))
    found, queue = [], [pid]
    while queue:
        for child in children.get(queue.pop(), []):
            found.append(child)
            queue.append(child)
    return found


def stop(process):
    """Kill a part with its ngspice runs. The part is frozen first, so that
    it starts no run between the look-up and the kill."""
    with contextlib.suppress(ProcessLookupError):
        os.kill(process.pid, signal.SIGSTOP)
    for pid in [process.pid] + descendants(process.pid):
        with contextlib.suppress(ProcessLookupError):
            os.kill(pid, signal.SIGKILL)
    process.wait()


def run_parts(commands, workdir, log, figures, guard=PART_GUARD):
    """Start every part at once and wait for all of them. Returns
    {part: {figure: value}} and {part: (cpu s, wall s)}. The first part to
    fail stops the others, and the bench fails with every reason found."""
    workdir = Path(workdir)
    running, started, failures, clocks = {}, time.time(), [], {}
    for part, command in commands.items():
        folder = workdir / part
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / "part.out", "w") as out, open(folder / "part.err", "w") as err:
            running[part] = subprocess.Popen(command, stdout=out, stderr=err,
                                             stdin=subprocess.DEVNULL)
        log.write(f"{part}: started, pid {running[part].pid}\n")

    # os.wait4 gives each part's own CPU, with that of the runs it waited for
    waiting = dict(running)
    while waiting:
        for part, process in list(waiting.items()):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            process.returncode = os.waitstatus_to_exitcode(status)
            clocks[part] = (usage.ru_utime + usage.ru_stime, time.time() - started)
            log.write(f"{part}: exit {process.returncode}, cpu {clocks[part][0]:.0f} s, "
                      f"wall {clocks[part][1]:.0f} s\n")
            del waiting[part]
            if process.returncode != 0:
                failures.append(f"{part} exited with {process.returncode}")
        if waiting and (failures or time.time() - started > guard):
            if not failures:
                failures.append(f"{', '.join(waiting)} still running after {guard:.0f} s")
            for part, process in waiting.items():
                stop(process)
                log.write(f"{part}: stopped\n")
            waiting = {}
        if waiting:
            time.sleep(POLL)

    results = {}
    for part in commands:
        for line in (workdir / part / "part.err").read_text().splitlines():
            print(f"loop: {part}: {line.removeprefix('loop: ')}", file=sys.stderr)
        if failures:
            continue
        try:
            results[part] = read_figures((workdir / part / "part.out").read_text(),
                                         figures[part], part)
        except BenchError as exc:
            failures.append(str(exc))
    if failures:
        raise BenchError("; ".join(failures))
    return results, clocks


def report(results):
    """The bench's printed lines from the parts' figures. With the logic
    part, the locked power row's figure is the sum of both parts' power."""
    values = {name: value for figures in results.values() for name, value in figures.items()}
    if "logic" in results:
        values |= locked_logic.power_figures(values["power_analog_mw"],
                                             {"power": values["power_logic_mw"] / 1e3})
    return [f"{name} = {form.format(values[name])}" for name, form in
            ((name, form) for name, _, form in FIGURES) if name in values]


def main():
    parser = argparse.ArgumentParser(description="WRAP loop on transistors, settling run and step")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--model", default="",
                        help="comma-separated blocks kept behavioural: " + ", ".join(BLOCKS))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--behavioural", action="store_true",
                        help="run the all-behavioural settling deck instead")
    parser.add_argument("--cycles-only", action="store_true",
                        help="stop after the ten transistor cycles")
    parser.add_argument("--part", choices=PARTS, help="run one part in the given folder")
    parser.add_argument("--circuits", default=None,
                        help="circuits snapshot of the parent run, for --part")
    args = parser.parse_args()
    if args.behavioural:
        workdir = Path(args.workdir or ROOT / "build" / "loop" / "behavioural")
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        try:
            return behavioural(workdir)
        except (spice.SpiceError, lock.LockError, BenchError) as exc:
            print(f"loop: {exc}", file=sys.stderr)
            return 1
    model = {name for name in args.model.split(",") if name}
    unknown = model - set(BLOCKS)
    if unknown or ("div" in model and "vco" not in model):
        parser.error(f"bad --model {args.model!r}; div needs vco")
    if model and os.environ.get("SIGNOFF_HEADER"):
        parser.error("behavioural blocks are not allowed in a signoff run")

    default = ROOT / "build" / "loop" / (args.corner + ("-" + "-".join(sorted(model)) if model else ""))
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or default).resolve()
    if args.part:
        return run_part(args.part, args.corner, model, workdir, args.circuits)

    # The settling part no longer waits for lock_ok. A loop that does not
    # lock prints lock_ok = 0 and the bench exits cleanly, with the settling
    # figures from their own run on the fitted oscillator. The locked power
    # row is set at tt alone, so the logic part runs only there.
    parts = ["cycles"]
    if not (model or args.cycles_only):
        parts.append("settle")
    if args.corner == POWER_CORNER:
        parts.append("logic")
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    with open(workdir / "bench.log", "w", buffering=1) as log:
        try:
            circuits = snapshot(workdir)
            commands = {part: part_command(part, args.corner, model, workdir, circuits)
                        for part in parts}
            results, clocks = run_parts(commands, workdir, log,
                                        {part: part_figures(part) for part in parts})
            lines = report(results)
        except (BenchError, locked_logic.LockedError) as exc:
            log.write(f"failed: {exc}\n")
            print(f"loop: {exc}", file=sys.stderr)
            return 1
        for line in lines:
            print(line)
        for part, (cpu, wall) in clocks.items():
            print(f"loop: {part} part, cpu {cpu:.0f} s, wall {wall:.0f} s", file=sys.stderr)
        log.write(f"cpu {bench_clock.cpu_seconds():.0f} s in all, "
                  f"wall {time.time() - started:.0f} s\n")
    print(f"loop: waveforms in {workdir / 'cycles' / 'loop.dat'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    ten reference cycles of the loop on transistors
# ----------------------------------------------------------------------------
import argparse
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import kit, lock, spice  # noqa: E402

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
CENTRE_TAP   = 0.47          # of vdd
KVCO_STEP    = 0.15          # V either side of the centre tap
TRIM_CODE    = 8             # Icp = 16 units = 1.33 mA
LOCK_TOLERANCE = 0.3e6       # Hz at the lock voltage
ICP          = lock.ICP      # design unit current at trim code 8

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
             and not (cell == "tspc_div2" and "div" in model)]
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
    lines += ["Xbias vdd ivco icp ibuf vvar vdd 0 bias",
              "Xvco  outp outn vtune vvar b0 b1 b2 b3 ivco vdd vdd 0 vco_core",
              "Xcoil outp outn vdd coil_pi",
              "Xbuf  outp outn ck ckb ibuf vdd vdd 0 cml2cmos",
              "Xdiv  ck fb vdd vdd 0 div32",
              "Xlf   cpout vtune 0 loop_filter",
              "Rcp   icp 0 5k",
              "Cw_outp outp 0 10f", "Cw_outn outn 0 10f", "Cw_ck ck 0 5f", "Cw_ckb ckb 0 5f",
              "Cload ck 0 50f", "Cw_fb fb 0 20f", "Cw_vtune vtune 0 20f",
              "Cw_ivco ivco 0 20f", "Cw_icp icp 0 20f", "Cw_ibuf ibuf 0 20f", "Cw_vvar vvar 0 20f",
              f".ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}",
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
    centre = CENTRE_TAP * vdd
    cache = {}

    def frequency(band, vtune):
        key = (band, round(vtune, 4))
        if key not in cache:
            cache[key] = tuning_point(workdir, header, netlist, circuits, band, vtune, vdd)
            log.write(f"tuning band {band:2d} vtune {vtune:.3f} V: {cache[key] / 1e9:.4f} GHz\n")
        return cache[key]

    # binary search for the highest code still above the target
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency(band | bit, centre) >= F_TARGET:
            band |= bit
    if band < 15 and frequency(band, centre) >= F_TARGET:
        if abs(frequency(band + 1, centre) - F_TARGET) < abs(frequency(band, centre) - F_TARGET):
            band += 1

    # tuning curve; a band whose range misses the target hands over to its
    # neighbour, because the search compares only the centre tap
    volts = [centre - KVCO_STEP, centre, centre + KVCO_STEP]
    tried = set()
    while True:
        tried.add(band)
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(lambda v: frequency(band, v), volts[::2]))
        freqs = [frequency(band, v) for v in volts]
        slope = (freqs[2] - freqs[0]) / (volts[2] - volts[0])
        if slope <= 0:
            raise BenchError(f"band {band}: frequency falls with vtune "
                             f"({slope / 1e6:.1f} MHz/V)")
        log.write(f"band {band}: K_vco {slope / 1e6:.1f} MHz/V at the centre tap\n")
        if freqs[0] > F_TARGET and band < 15 and band + 1 not in tried:
            band += 1
        elif freqs[2] < F_TARGET and band > 0 and band - 1 not in tried:
            band -= 1
        else:
            break

    quad = np.polyfit(np.array(volts) - centre, freqs, 2)
    roots = np.roots(quad - np.array([0, 0, F_TARGET]))
    real = [r.real + centre for r in roots
            if abs(r.imag) < 1e-9 and abs(r.real) <= 2 * KVCO_STEP]
    if not real:
        raise BenchError(f"band {band}: 3.2 GHz is not within {2 * KVCO_STEP:.2f} V "
                         f"of the centre tap ({freqs[0] / 1e9:.4f} to {freqs[2] / 1e9:.4f} GHz)")
    vlock = min(real, key=lambda v: abs(v - centre))

    # secant steps on the measured curve, because the fit is read away from
    # its points and an error of 1 MHz walks 3 ps a reference cycle
    for _ in range(3):
        error = frequency(band, vlock) - F_TARGET
        if abs(error) < LOCK_TOLERANCE:
            break
        vlock -= error / slope
    else:
        raise BenchError(f"band {band}: lock voltage did not converge "
                         f"({error / 1e6:.2f} MHz at {vlock:.4f} V)")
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
    lines += [
        "",
        "* bench drivers, two kit inverters each",
        ".subckt drive in out vdd vss",
        "XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58",
        "XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
        ".ends drive",
        "",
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
    control = [".control"]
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


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(corner, model, workdir, log):
    header, netlist, row = kit.setup(workdir, corner=corner)
    vdd = float(row["vdd"])
    osdi = osdi_path(workdir) if "vco" in model else None
    circuits = snapshot(workdir)
    if not os.environ.get("SIGNOFF_NETLIST"):
        netlist.write_text("\n".join((circuits / f"{c}.sp").read_text() for c in kit.CELLS))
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
    cpu = cpu_seconds()
    log.write(f"cpu {cpu:.1f} s for the tuning and loop runs\n")
    return result, power * 1e3, cpu


def behavioural(workdir):
    """Settling of model/loop_behavioural.sp from 1 ns, against the linear loop."""
    osdi = osdi_path(workdir)
    deck = (ROOT / "model" / "loop_behavioural.sp").read_text()
    deck = deck.replace(".include model/", f".include {ROOT / 'model'}/")
    deck = deck.replace("build/model/wrap_vco.osdi", str(osdi))
    data = Path(workdir) / "loop_behavioural.dat"
    deck = deck.replace("build/loop_behavioural.dat", str(data))
    started = cpu_seconds()
    spice.run(deck, workdir, "loop_behavioural")
    cpu = cpu_seconds() - started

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
    print(f"fitted loop gain   {gain:9.3f} of the plan")
    print(f"fitted crossover   {fc / 1e6:9.3f} MHz, margin {margin:.1f} deg")
    print(f"plan crossover     {plan_fc / 1e6:9.3f} MHz, margin {plan_margin:.1f} deg")
    print(f"cpu                {cpu:9.1f} s")
    return 0


def main():
    parser = argparse.ArgumentParser(description="ten reference cycles of the WRAP loop")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--model", default="",
                        help="comma-separated blocks kept behavioural: " + ", ".join(BLOCKS))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--behavioural", action="store_true",
                        help="run the all-behavioural settling deck instead")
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
    workdir = Path(args.workdir or os.environ.get("SIGNOFF_DIR") or default)
    workdir.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SIGNOFF_HEADER"):
        (workdir / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    started = time.time()
    with open(workdir / "bench.log", "w", buffering=1) as log:
        try:
            result, power, cpu = run(args.corner, model, workdir, log)
        except (kit.KitError, spice.SpiceError, lock.LockError, BenchError) as exc:
            log.write(f"failed: {exc}\n")
            print(f"loop: {exc}", file=sys.stderr)
            return 1
        log.write(f"wall {time.time() - started:.0f} s\n")

    try:
        zero, gain = result.zero_charge
    except lock.LockError as exc:
        print(f"lock_ok = {result.lock_ok}")
        print(f"loop: no zero-charge phase: {exc}", file=sys.stderr)
        return 1
    print(f"lock_ok = {result.lock_ok}")
    print(f"zero_charge_ps = {zero:.2f}")
    print(f"charge_gain = {gain:.4f}")
    print(f"cycles_min = {result.cycles_min}")
    print(f"cycles_max = {result.cycles_max}")
    print(f"fb_edges = {result.fb_edges}")
    print(f"net_charge_pc = {result.net_charge_pc:.4f}")
    print(f"start_offset_ps = {result.start_offset_ps:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"loop: waveforms in {workdir / 'loop.dat'}, cpu {cpu:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_dc.py    bias currents, standby and start-up
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import kit, spice                          # noqa: E402
from design import bias_measure as measure             # noqa: E402

OUTPUTS   = ("ivco", "icp", "ibuf")
# far-end diode of each block, width and length in um and fingers
LOADS     = {"ivco": (5.0, 0.3, 1), "icp": (40.0, 2.0, 2), "ibuf": (2.0, 0.5, 1)}
SUPPLIES  = (1.71, 1.89)
TEMPS     = (-40, 125)
RAMP      = 100e-6
HOLD      = 10e-6
STANDBY   = 5e-6
WAKE      = 5e-6
# largest time step, and the mean that removes trap's point-to-point ringing
STEP      = 5e-9
WINDOW    = 20e-9


def junctions(w, fingers):
    """Shared-diffusion areas and perimeters, sources on the outside."""
    finger = w / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return (f"ad={0.29 * finger * drains:.4g} as={0.29 * finger * sources:.4g} "
            f"pd={2 * (finger + 0.29) * drains:.4g} ps={2 * (finger + 0.29) * sources:.4g}")


def load_lines(vdd_node):
    lines = []
    for port in OUTPUTS:
        w, l, fingers = LOADS[port]
        lines += [f"Cw_{port} {port} 0 20f",
                  f"Vsense_{port} {port} {port}_load 0",
                  f"Xload_{port} {port}_load {port}_load 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} "
                  f"nf={fingers} {junctions(w, fingers)}"]
    lines.append(f"Xbias en ivco icp ibuf {vdd_node} 0 bias")
    return lines


def dc_deck(header, netlist, vdd, temp):
    currents = " ".join(f"i(vsense_{p})" for p in OUTPUTS)
    sweep = []
    for t in TEMPS:
        sweep += [f"option temp={t:g}", f"dc vdd {SUPPLIES[0]:g} {SUPPLIES[1]:g} 0.01",
                  f"wrdata sweep_{'cold' if t < 0 else 'hot'}.txt {currents}"]
    lines = ["bias_dc: bias currents", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}", f"Ven en 0 {vdd:g}"] + load_lines("vdd") + [
        ".control", "set num_threads=1", "set wr_singlescale",
        "op",
        f"print {currents} i(vdd) > op_on.txt",
        "alter ven dc=0",
        "op",
        "print i(vdd) " + currents + " > op_standby.txt",
        "alter ven dc=" + f"{vdd:g}"] + sweep + [f"option temp={temp:g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(header, netlist, vdd, temp):
    """Slow supply ramp with en high, then standby and wake."""
    sleep, wake = RAMP + HOLD, RAMP + HOLD + STANDBY
    stop = wake + WAKE
    en = (f"pwl 0 0 {RAMP:.3e} {vdd:g} {sleep:.4e} {vdd:g} {sleep + 1e-9:.4e} 0 "
          f"{wake:.4e} 0 {wake + 1e-9:.4e} {vdd:g}")
    runs = []
    for t in TEMPS:
        runs += [f"option temp={t:g}", f"tran 1n {stop:.4e} 0 {STEP:g}",
                 f"wrdata startup_{'cold' if t < 0 else 'hot'}.txt v(vdd) "
                 + " ".join(f"i(vsense_{p})" for p in OUTPUTS)]
    lines = ["bias_startup: slow supply ramp", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 pwl 0 0 {RAMP:.3e} {vdd:g}", f"Ven en 0 {en}"
             ] + load_lines("vdd") + [
        ".control", "set num_threads=1", "set wr_singlescale"] + runs + [
        f"option temp={temp:g}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, row, workdir = kit.bench_setup("bias_dc", "bias currents, standby and start-up", ["bias"])
    vdd, temp = float(row["vdd"]), float(row["temp"])
    results = {}

    spice.run(dc_deck(header, netlist, vdd, temp), workdir, "bias_dc")
    on = measure.read_print(workdir / "op_on.txt",
                            [f"i(vsense_{p})" for p in OUTPUTS] + ["i(vdd)"])
    standby = measure.read_print(workdir / "op_standby.txt",
                                 ["i(vdd)"] + [f"i(vsense_{p})" for p in OUTPUTS])
    for p in OUTPUTS:
        results[f"{p}_ua"] = 1e6 * on[f"i(vsense_{p})"]
    results["supply_ua"] = -1e6 * on["i(vdd)"]
    results["standby_ua"] = -1e6 * standby["i(vdd)"]
    results["standby_output_na"] = 1e9 * measure.spread([[abs(standby[f"i(vsense_{p})"])]
                                                         for p in OUTPUTS])[1]

    # supply sweeps at both ends of the temperature range
    columns = [f"i(vsense_{p})" for p in OUTPUTS]
    sweeps = {name: spice.read_wrdata(workdir / f"sweep_{name}.txt", columns)
              for name in ("cold", "hot")}
    for p in OUTPUTS:
        currents = [wave[f"i(vsense_{p})"] for _, wave in sweeps.values()]
        low, high = measure.spread(currents)
        results[f"{p}_min_ua"], results[f"{p}_max_ua"] = 1e6 * low, 1e6 * high
        results[f"{p}_supply_pct"] = measure.worst_supply_change(currents)

    # start-up from a slow ramp, held against the DC value at the same temperature
    spice.run(startup_deck(header, netlist, vdd, temp), workdir, "bias_startup")
    # icp has its own bandgap core, so it is held to its own DC value too
    for name, (supply, wave) in sweeps.items():
        t, ramp = spice.read_wrdata(workdir / f"startup_{name}.txt",
                                    ["v(vdd)"] + [f"i(vsense_{p})" for p in OUTPUTS])
        before = t < RAMP + HOLD
        wake = t >= RAMP + HOLD + STANDBY
        for port, label in (("ivco", ""), ("icp", "icp_")):
            final = float(np.interp(vdd, supply, wave[f"i(vsense_{port})"]))
            current = ramp[f"i(vsense_{port})"]
            times, mean = measure.window_mean(t[before], current[before], WINDOW, STEP)
            results[f"startup_{label}{name}_us"] = 1e6 * measure.settle_time(times, mean, final, 0.05)
            times, mean = measure.window_mean(t[wake], current[wake], WINDOW, STEP)
            results[f"wake_{label}{name}_ns"] = 1e9 * (measure.settle_time(times, mean, final, 0.05)
                                                       - (RAMP + HOLD + STANDBY))

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, measure.MeasureError) as error:
        print(f"bias_dc failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfd_gain.py    detector transfer, pulse width and frequency response
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import kit, spice                          # noqa: E402
from design import pfd_measure as measure              # noqa: E402

PERIOD     = 10e-9
EDGE       = 50e-12
START      = 3e-9
WARMUP     = 2
PHASES_PS  = [-500, -300, -200, -100, -50, -20, -10, -5, -2, 0,
              2, 5, 10, 20, 50, 100, 200, 300, 500]
FAST_FB    = 110e6
SLOW_FB    = 90e6
SEGMENT    = 6
STANDBY    = 3
STANDBY_PS = 1000
# pump gate on each line, a switch and its half-size compensation device
SWITCH_UP  = ("p", "pfet_01v8_lvt", 120.0, 0.35)
SWITCH_DN  = ("n", "nfet_01v8_lvt", 120.0, 0.15)
MAX_STEP   = 10e-12


def clock_pwl(rises, highs, stop, vdd):
    """PWL text of a clock with rising edges at rises and their high times."""
    points = [(0.0, 0.0)]
    for r, h in zip(rises, highs):
        points += [(r, 0.0), (r + EDGE, vdd), (r + h, vdd), (r + h + EDGE, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def schedule():
    """Edges of the whole run: warm-up, phase sweep, fast fb, slow fb, en low.

    Returns a dict of reference edges, fb edges with their high times, the
    windows of each part and the time at which en falls.
    """
    ref, fb, fb_high = [], [], []
    t = START
    for p in [0] * WARMUP + PHASES_PS:
        ref.append(t)
        fb.append(t + p * 1e-12)
        fb_high.append(PERIOD / 2)
        t += PERIOD
    sweep = ref[WARMUP:]
    windows = {}
    # fb of another frequency from zero phase, with one idle cycle after it
    for name, frequency in (("fast", FAST_FB), ("slow", SLOW_FB)):
        begin = t
        windows[name] = (begin, begin + SEGMENT * PERIOD)
        for k in range(SEGMENT + 1):
            ref.append(t)
            t += PERIOD
        j = 0
        while begin + j / frequency < begin + SEGMENT * PERIOD:
            fb.append(begin + j / frequency)
            fb_high.append(0.5 / frequency)
            j += 1
    en_off = t - PERIOD / 2
    for k in range(STANDBY):
        ref.append(t)
        fb.append(t + STANDBY_PS * 1e-12)
        fb_high.append(PERIOD / 2)
        t += PERIOD
    return {"ref": ref, "fb": fb, "fb_high": fb_high, "sweep": sweep,
            "windows": windows, "en_off": en_off, "stop": t}


def driver(name, source, pin):
    """Two kit inverters, as the reference buffer or the divider's last stage."""
    lines = []
    for stage, (a, y) in enumerate(((source, f"{name}_m"), (f"{name}_m", pin))):
        for kind, w, rail in (("p", 2.0, "vdd"), ("n", 1.0, "0")):
            model = f"sky130_fd_pr__{kind}fet_01v8"
            lines.append(f"Xdrv_{name}{stage}{kind} {y} {a} {rail} {rail} {model} w={w:g} l=0.15 "
                         f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
    return lines


def switch_load(vdd):
    """Each line drives the pump's switch gate of its own side.

    The channels sit at mid-rail, where the pump's output is in lock.
    """
    lines = [f"Vmid mid 0 {vdd / 2:g}"]
    for pin in ("up", "upb", "dn", "dnb"):
        kind, model, w, l = SWITCH_UP if pin.startswith("up") else SWITCH_DN
        body = "vdd" if kind == "p" else "0"
        lines.append(f"Xsw_{pin} mid {pin} mid {body} sky130_fd_pr__{model} w={w:g} l={l:g} "
                     f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
    return lines


def build_deck(header, netlist, vdd):
    """Detector with real input edges, loaded by the pump's switch gates."""
    plan = schedule()
    stop = plan["stop"]
    lines = ["pfd_gain: detector transfer", f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}",
             f"Ven en 0 pwl 0 {vdd:g} {plan['en_off']:.6e} {vdd:g} {plan['en_off'] + EDGE:.6e} 0",
             f"Vref ref_src 0 pwl {clock_pwl(plan['ref'], [PERIOD / 2] * len(plan['ref']), stop, vdd)}",
             f"Vfb fb_src 0 pwl {clock_pwl(plan['fb'], plan['fb_high'], stop, vdd)}"]
    lines += driver("ref", "ref_src", "ref") + driver("fb", "fb_src", "fb")
    lines += ["Cw_ref ref 0 20f", "Cw_fb fb 0 20f",
              "Xpfd ref fb up upb dn dnb en vdd 0 pfd"]
    lines += [f"Cw_{pin} {pin} 0 5f" for pin in ("up", "upb", "dn", "dnb")]
    lines += switch_load(vdd)
    signals = ["ref", "fb", "up", "upb", "dn", "dnb"]
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1p {stop:.6e} 0 {MAX_STEP:.1e}",
              "wrdata pfd_wave.txt " + " ".join(f"v({s})" for s in signals) + " i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", signals


def after(times, t0):
    later = times[times > t0]
    if later.size == 0:
        raise measure.MeasureError(f"no edge after {t0:g}")
    return later[0]


def analyse(t, wave, vdd):
    level = vdd / 2
    plan = schedule()
    sweep = plan["sweep"]
    results = {}

    # transfer over the phase sweep
    deltas = measure.transfer(t, wave["up"], wave["dn"], level, sweep,
                              before=0.3 * PERIOD, after=0.7 * PERIOD)
    phases = np.array(PHASES_PS, dtype=float) * 1e-12
    results["gain"], _ = measure.fit_gain(phases, deltas, 500e-12)
    results["gain_near_zero"], _ = measure.fit_gain(phases, deltas, 10e-12)
    results["dead_zone_ps"] = measure.dead_zone(phases, deltas) * 1e12
    results["offset_ps"] = deltas[PHASES_PS.index(0)] * 1e12

    # pulses in lock
    lock = sweep[PHASES_PS.index(0)]
    inside = (t >= lock - 0.3 * PERIOD) & (t <= lock + 0.7 * PERIOD)
    up_w = measure.pulse_widths(t[inside], wave["up"][inside], level)
    dn_w = measure.pulse_widths(t[inside], wave["dn"][inside], level)
    results["min_pulse_ps"] = measure.narrowest(up_w, dn_w) * 1e12
    peak = min(wave["up"][inside].max(), wave["dn"][inside].max())
    results["pulse_peak_pct"] = 100 * peak / vdd

    # delays at plus and minus 500 ps
    ref_pin = measure.crossings(t, wave["ref"], level, "rise")
    fb_pin = measure.crossings(t, wave["fb"], level, "rise")
    up_rise = measure.crossings(t, wave["up"], level, "rise")
    up_fall = measure.crossings(t, wave["up"], level, "fall")
    dn_rise = measure.crossings(t, wave["dn"], level, "rise")
    r = after(ref_pin, sweep[PHASES_PS.index(500)] - 0.2 * PERIOD)
    results["ref_to_up_ps"] = (after(up_rise, r) - r) * 1e12
    f = after(fb_pin, r)
    results["reset_ps"] = (after(up_fall, f) - after(dn_rise, f)) * 1e12
    f = after(fb_pin, sweep[PHASES_PS.index(-500)] - 0.2 * PERIOD)
    results["fb_to_dn_ps"] = (after(dn_rise, f) - f) * 1e12

    # complementary skew over the sweep
    skews = []
    for a, b in (("up", "upb"), ("dn", "dnb")):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            ta = measure.crossings(t, wave[a], level, edge)
            tb = measure.crossings(t, wave[b], level, other)
            if tb.size == 0:
                raise measure.MeasureError(f"{b} never switches")
            for x in ta[ta < plan["en_off"]]:
                skews.append(abs(tb[np.argmin(np.abs(tb - x))] - x))
    if not skews:
        raise measure.MeasureError("no complementary edges found")
    results["skew_ps"] = max(skews) * 1e12

    # frequency error
    results["dn_share_fast_fb"] = measure.down_share(t, wave["up"], wave["dn"], level,
                                                     *plan["windows"]["fast"])
    results["up_share_slow_fb"] = 1 - measure.down_share(t, wave["up"], wave["dn"], level,
                                                         *plan["windows"]["slow"])

    # supply in lock over the warm-up cycles, with the pump gate load
    results["supply_ua"] = 1e6 * measure.average(t, wave["supply"], plan["ref"][0], plan["ref"][WARMUP])

    # en low, with a 1 ns phase error at the inputs
    held = t > plan["en_off"] + 1e-9
    results["en_low_peak_mv"] = 1e3 * max(wave["up"][held].max(), wave["dn"][held].max())
    return results, phases, deltas


def main():
    header, netlist, row, workdir = kit.bench_setup(
        "pfd_gain", "detector transfer, pulse width and frequency response", ["pfd"])
    vdd = float(row["vdd"])
    deck, signals = build_deck(header, netlist, vdd)
    spice.run(deck, workdir, "pfd_gain")
    t, wave = spice.read_wrdata(workdir / "pfd_wave.txt", [f"v({s})" for s in signals] + ["i(vdd)"])
    wave = {s: wave[f"v({s})"] for s in signals} | {"supply": -wave["i(vdd)"]}
    results, phases, deltas = analyse(t, wave, vdd)
    with open(workdir / "pfd_transfer.csv", "w") as table:
        table.write("phase_ps,up_minus_dn_ps\n")
        for p, d in zip(phases, deltas):
            table.write(f"{p * 1e12:g},{d * 1e12:.3f}\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, measure.MeasureError) as error:
        print(f"pfd_gain failed: {error}", file=sys.stderr)
        sys.exit(1)

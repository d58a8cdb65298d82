# ----------------------------------------------------------------------------
# cp_wake.py    pump wake time and forced offsets
# ----------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from design import spice
from design.waveform import checked

CYCLE      = 10e-9
EDGE       = 30e-12
EVENT_AT   = 100e-9
RECORD     = 2.5e-6
TAIL       = 10
BAND       = 0.05
STEADY     = 0.002
WAKE_TAP   = 7
REP_VOLTS  = 0.2
WIRE       = 20e-15
EVENTS     = ("enable", "release")
SIDES      = ("up", "down")
PINS       = ["up", "upb", "dn", "dnb", "t0", "t1", "t2", "t3", "p0", "p1", "p2", "p3",
              "force", "offp", "offn", "hold"]
# far-end diodes of the oscillator and buffer, width and length in um
LOADS      = {"ivco": (5.0, 0.3), "ibuf": (2.0, 0.5)}
SWITCHES   = {"up": ("xsup", "xsud"), "down": ("xsdn", "xsdd")}


class WakeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Settling of sampled currents
# ----------------------------------------------------------------------------

def final_value(values, tail=TAIL, steady=STEADY):
    """Mean of the last tail samples, which must agree with the tail before."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 * tail:
        raise WakeError(f"need at least {2 * tail} samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise WakeError("samples hold nan or inf")
    last = float(np.mean(values[-tail:]))
    before = float(np.mean(values[-2 * tail:-tail]))
    if last == 0 or abs(before / last - 1) > steady:
        raise WakeError(f"not settled at the end of the record ({before:.4g} then {last:.4g})")
    return last


def settle_time(times, values, final, band=BAND):
    """Time at which the samples enter band (relative) about final and stay.

    The crossing is interpolated between the last sample outside and the
    next. Samples inside from the first one give the first sample's time.
    """
    times, (values,) = checked(times, values, error=WakeError)
    if final == 0 or not math.isfinite(final):
        raise WakeError("final value must be finite and non-zero")
    error = np.abs(values / final - 1) - band
    if error[-1] > 0:
        raise WakeError("samples end outside the band")
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return float(times[0])
    index = outside[-1]
    e0, e1 = error[index], error[index + 1]
    return float(times[index] + (times[index + 1] - times[index]) * e0 / (e0 - e1))


def cycle_samples(time, value, event_at=EVENT_AT, cycle=CYCLE):
    """Value at every reference cycle after the event, up to the record's end."""
    time, (value,) = checked(time, value, error=WakeError)
    if not time[0] <= event_at < time[-1]:
        raise WakeError("event lies outside the record")
    cycles = int(math.floor((time[-1] - event_at) / cycle + 1e-9))
    if cycles < 2 * TAIL:
        raise WakeError(f"record holds {cycles} cycles after the event")
    offsets = np.arange(1, cycles + 1) * cycle
    return offsets, np.interp(event_at + offsets, time, value)


def wake_of_record(time, up, down, event_at=EVENT_AT, expected=None):
    """Wake times of the up and down source currents after the event.

    Both currents are taken positive when they flow the way their side
    drives the output. With expected (A), each final current must lie within
    25 % of it.
    """
    result = {}
    for side, current in (("up", up), ("down", down)):
        offsets, samples = cycle_samples(time, current, event_at)
        final = final_value(samples)
        if final <= 0:
            raise WakeError(f"{side} current flows the wrong way ({final:.3g} A)")
        if expected is not None and abs(final / expected - 1) > 0.25:
            raise WakeError(f"{side} current {final:.4g} A against {expected:.4g} A expected")
        result[side] = {"time": settle_time(offsets, samples, final), "current": final}
    return result


def worst(values):
    """Largest of a mapping's values with its key."""
    if not values:
        raise WakeError("nothing to pick from")
    items = list(values.items())
    for key, value in items:
        if not math.isfinite(value):
            raise WakeError(f"{key} is not finite")
    return max(items, key=lambda item: item[1])


def worst_signed(values):
    """Value of largest magnitude with its key."""
    if not values:
        raise WakeError("nothing to pick from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise WakeError(f"{key} is not finite")
    return max(values.items(), key=lambda item: abs(item[1]))


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def units(code):
    """Pump current of a trim code in unit currents."""
    return (8 + 0.98 * (code & 7)) * (1 + (code >> 3))


def levels(vdd, code, tap, **high):
    """Static control levels, V, by pin name."""
    values = {name: 0.0 for name in PINS}
    values.update(upb=vdd, dnb=vdd)
    for bit in range(4):
        values[f"t{bit}"] = vdd * (code >> bit & 1)
        values[f"p{bit}"] = vdd * (tap >> bit & 1)
    for name, on in high.items():
        values[name] = vdd if on else 0.0
    return values


def inverter(name, a, y, wn, rail="vdd"):
    lines = []
    for kind, w, supply in (("p", 2 * wn, rail), ("n", wn, "0")):
        lines.append(f"xinv_{name}{kind} {y} {a} {supply} {supply} sky130_fd_pr__{kind}fet_01v8 "
                     f"w={w:g} l=0.15 ad={0.29 * w:.4g} as={0.29 * w:.4g} "
                     f"pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}")
    return lines


def deck_head(title, header, netlist, vdd):
    lines = [title, f".include {header}", f".include {netlist}",
             f"vdd vdd 0 {vdd:g}",
             "* pump on its own supply, so that i(vdd_cp) is the pump alone",
             f"vdd_cp vdd_cp 0 {vdd:g}",
             "xbias en_bias ivco icp ibuf vdd 0 bias",
             "vsense_icp icp iref 0",
             f"cw_iref iref 0 {WIRE:g}"]

    # other bias outputs on their own loads
    for port, (w, l) in LOADS.items():
        lines += [f"cw_{port} {port} 0 {WIRE:g}",
                  f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} "
                  f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"]

    # pump and filter, 0.3 pF of oscillator tuning input on vtune
    lines += ["xcp " + " ".join(PINS) + " iref en pump vdd_cp 0 cp",
              "vsense pump out 0",
              f"cw_out out 0 {WIRE:g}",
              "xlf out vtune 0 loop_filter",
              "xcvt vtune 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25"]
    return lines


def controls(values, skip=()):
    """Logic-driven pins through 1 kohm with a wire load."""
    lines = []
    for name, volts in values.items():
        if name in skip:
            continue
        lines += [f"vc_{name} s_{name} 0 {volts:g}", f"rs_{name} s_{name} {name} 1k",
                  f"cw_{name} {name} 0 5f"]
    return lines


# ----------------------------------------------------------------------------
# Wake deck
# ----------------------------------------------------------------------------

def wake_deck(header, netlist, vdd, code, event, record=RECORD):
    """Pump wake after en rises (hold on, as at wake from standby) or after
    force is released at the wake tap (en on, as after trim)."""
    if event not in EVENTS:
        raise WakeError(f"unknown event {event!r}")
    step = f"{EVENT_AT:.4e} {{}} {EVENT_AT + EDGE:.4e} {{}}"
    if event == "enable":
        en, force = f"pwl(0 0 {step.format(0, f'{vdd:g}')})", "0"
    else:
        en, force = f"{vdd:g}", f"pwl(0 {vdd:g} {step.format(f'{vdd:g}', 0)})"
    values = levels(vdd, code, WAKE_TAP, hold=event == "enable")
    lines = deck_head(f"cp_wake: {event} at code {code}", header, netlist, vdd)
    lines += controls(values, skip=("up", "upb", "dn", "dnb", "force"))
    lines += [f"vc_en s_en 0 {en}", "rs_en s_en en 1k", "cw_en en 0 5f",
              "ren s_en en_bias 1k", "cw_en_bias en_bias 0 5f",
              f"vc_force s_force 0 {force}", "rs_force s_force force 1k", "cw_force force 0 5f"]

    # The detector stays disabled through the wait, so up and dn rest at
    # their idle levels, each from its own source through the detector's
    # buffer chain, which drives about 0.3 pF of switch gate. Each side's
    # source current is read as the sum of its two steering switches. Probe
    # pulses on the output moved it from 0.84 V to 0.15 V while the up side
    # lagged, far outside the range that the loop holds.
    for name, idle in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd)):
        lines.append(f"vc_{name} s_{name} 0 {idle:g}")
        lines += inverter(f"{name}1", f"s_{name}", f"{name}_x", 2)
        lines += inverter(f"{name}2", f"{name}_x", name, 16)

    stop = EVENT_AT + record
    probes = source_probes()
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save all " + " ".join(probe for _, probe in probes),
              f"tran 1n {stop:.4e} 0 5n",
              "let up = " + " + ".join(p for s, p in probes if s == "up"),
              "let down = " + " + ".join(p for s, p in probes if s == "down"),
              "wrdata wake.txt up down v(out) i(vsense_icp)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_record(path):
    """Time axis and traces (up, down, v, iunit) of a wake run's wrdata file."""
    try:
        return spice.read_wrdata(path, ["up", "down", "v", "iunit"])
    except (spice.SpiceError, ValueError) as error:
        raise WakeError(f"unreadable wake record {path}: {error}") from error


def run_wake(workdir, header, netlist, vdd, code, event, record=RECORD):
    folder = Path(workdir).resolve() / f"wake_{event}_c{code}"
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    spice.run(wake_deck(header, netlist, vdd, code, event, record), folder, "wake")
    time, traces = read_record(folder / "wake.txt")
    iunit = float(np.mean(traces["iunit"][time > time[-1] - TAIL * CYCLE]))
    sides = wake_of_record(time, traces["up"], traces["down"],
                           expected=units(code) * iunit)
    return {"sides": sides, "iunit": iunit,
            "vout_start": float(np.interp(EVENT_AT, time, traces["v"])),
            "vout_end": float(traces["v"][-1])}


def measure_wake(workdir, header, netlist, vdd, codes=(0, 8, 15), jobs=1, record=RECORD):
    """Wake times in s by event, side and code, with the worst of each side.

    Keys read EVENT_SIDE_cCODE (enable_up_c8). Returns a JSON-able dict:
    times (s) and currents (A, final) by key, out_start and out_end (V) by
    EVENT_cCODE, wake_up, wake_down and wake (s), and worst_up and
    worst_down (the keys where they fell).
    """
    cases = [(code, event) for code in codes for event in EVENTS]
    if not cases:
        raise WakeError("no codes given")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(lambda case: run_wake(workdir, header, netlist, vdd, *case,
                                                   record=record), cases))
    result = {"times": {}, "currents": {}, "out_start": {}, "out_end": {}}
    for (code, event), run in zip(cases, runs):
        for side in SIDES:
            key = f"{event}_{side}_c{code}"
            result["times"][key] = run["sides"][side]["time"]
            result["currents"][key] = run["sides"][side]["current"]
        result["out_start"][f"{event}_c{code}"] = run["vout_start"]
        result["out_end"][f"{event}_c{code}"] = run["vout_end"]
    for side in SIDES:
        key, value = worst({k: v for k, v in result["times"].items()
                            if k.split("_")[1] == side})
        result[f"wake_{side}"] = value
        result[f"worst_{side}"] = key
    result["wake"] = max(result["wake_up"], result["wake_down"])
    return result


# ----------------------------------------------------------------------------
# Force deck
# ----------------------------------------------------------------------------

def replica(netlist_text):
    """Width and length of the pump's R_rep (xrrep), read from the netlist."""
    inside = False
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "cp"]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            break
        if inside and words[:1] == ["xrrep"]:
            if "sky130_fd_pr__res_high_po" not in words:
                raise WakeError(f"R_rep is not a res_high_po: {line.strip()}")
            params = dict(word.split("=", 1) for word in words if "=" in word)
            return float(params["w"]), float(params["l"])
    raise WakeError("netlist holds no xrrep in cp")


def source_probes():
    names = []
    for side, devices in SWITCHES.items():
        kind = "pfet" if side == "up" else "nfet"
        for device in devices:
            names.append((side, f"@m.xcp.{device}.msky130_fd_pr__{kind}_01v8_lvt[id]"))
    return names


def force_deck(header, netlist, vdd, codes, taps, rep):
    lines = deck_head("cp_wake: forced offsets", header, netlist, vdd)
    lines += controls(levels(vdd, 0, 0, force=True))
    lines += [f"vc_en s_en 0 {vdd:g}", "rs_en s_en en 1k", "cw_en en 0 5f",
              "ren s_en en_bias 1k", "cw_en_bias en_bias 0 5f"]
    lines += ["vrep_bottom rep_bottom 0 0.8", f"vrep rep_top rep_bottom {REP_VOLTS:g}",
              f"xrep_copy rep_top rep_bottom 0 sky130_fd_pr__res_high_po w={rep[0]:g} l={rep[1]:g}"]
    probes = source_probes()
    control = [".control", "set num_threads=1",
               "save all " + " ".join(probe for _, probe in probes)]

    def alter(name, on):
        return f"alter vc_{name} dc = {vdd if on else 0:g}"

    for code in codes:
        for bit in range(4):
            control.append(alter(f"t{bit}", code >> bit & 1))
        for tap in taps:
            for bit in range(4):
                control.append(alter(f"p{bit}", tap >> bit & 1))
            control.append(f"alter vrep_bottom dc = {(8 + tap) / 32 * vdd:g}")
            for name, offp, offn in (("plain", 0, 0), ("plus", 1, 0), ("minus", 0, 1)):
                tag = f"c{code}_p{tap}_{name}"
                control += [alter("offp", offp), alter("offn", offn), "op",
                            "let value = v(out)", f"echo out_{tag} = $&value",
                            "let value = i(vsense_icp)", f"echo iunit_{tag} = $&value"]
                for index, (_, probe) in enumerate(probes):
                    control += [f"let value = {probe}", f"echo src{index}_{tag} = $&value"]
                if name == "plain":
                    control += ["let value = i(vrep)", f"echo rep_{tag} = $&value"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def measure_force(workdir, header, netlist, vdd, codes=(0, 8, 15), taps=(0, 7, 15)):
    """Forced offsets in V against I_unit x R_rep, by sign, code and tap.

    Keys read SIGN_cCODE_pTAP (plus_c8_p7) for offsets (V) and errors
    (fraction), and cCODE_pTAP for iunit (A) and rrep (ohm). Also returns
    error (worst signed fraction), worst (its key) and source_max (A, the
    largest source current in force). The dict is JSON-able.
    """
    if not codes or not taps:
        raise WakeError("no codes or taps given")
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    rep = replica(netlist.read_text())
    probes = source_probes()
    names = []
    for code in codes:
        for tap in taps:
            for name in ("plain", "plus", "minus"):
                tag = f"c{code}_p{tap}_{name}"
                names += [f"out_{tag}", f"iunit_{tag}"]
                names += [f"src{index}_{tag}" for index in range(len(probes))]
            names.append(f"rep_c{code}_p{tap}_plain")
    values, _ = spice.run(force_deck(header, netlist, vdd, codes, taps, rep),
                          Path(workdir).resolve() / "force", "force", expect=names)
    return force_of_values(values, codes, taps, len(probes))


def force_of_values(values, codes, taps, probes):
    """Offsets, their errors against I_unit x R_rep and the source check
    from the force deck's printed values."""
    missing = [f"{kind}_c{code}_p{tap}_{name}" for code in codes for tap in taps
               for name in ("plain", "plus", "minus") for kind in ("out", "iunit")
               if f"{kind}_c{code}_p{tap}_{name}" not in values]
    missing += [f"rep_c{code}_p{tap}_plain" for code in codes for tap in taps
                if f"rep_c{code}_p{tap}_plain" not in values]
    missing += [f"src{index}_c{code}_p{tap}_{name}" for code in codes for tap in taps
                for name in ("plain", "plus", "minus") for index in range(probes)
                if f"src{index}_c{code}_p{tap}_{name}" not in values]
    if missing or not probes:
        raise WakeError(f"force values missing: {', '.join(missing[:4]) or 'source probes'}")
    offsets, iunit, rrep, errors, sources = {}, {}, {}, {}, {}
    for code in codes:
        for tap in taps:
            tag = f"c{code}_p{tap}"
            plain = values[f"out_{tag}_plain"]
            current = values[f"iunit_{tag}_plain"]
            through = -values[f"rep_{tag}_plain"]
            if current <= 0 or through <= 0:
                raise WakeError(f"{tag}: unit current {current:.3g} A or replica current "
                                f"{through:.3g} A is not positive")
            resistance = REP_VOLTS / through
            iunit[tag] = current
            rrep[tag] = resistance
            expected = current * resistance
            offsets[f"plus_{tag}"] = values[f"out_{tag}_plus"] - plain
            offsets[f"minus_{tag}"] = values[f"out_{tag}_minus"] - plain
            errors[f"plus_{tag}"] = offsets[f"plus_{tag}"] / expected - 1
            errors[f"minus_{tag}"] = -offsets[f"minus_{tag}"] / expected - 1
            for name in ("plain", "plus", "minus"):
                for index in range(probes):
                    sources[f"src{index}_{tag}_{name}"] = abs(values[f"src{index}_{tag}_{name}"])
    key, error = worst_signed(errors)
    return {"offsets": offsets, "iunit": iunit, "rrep": rrep, "errors": errors,
            "error": error, "worst": key, "source_max": worst(sources)[1]}


# ----------------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------------

def standby_deck(header, netlist, vdd):
    lines = deck_head("cp_wake: standby current", header, netlist, vdd)
    lines += controls(levels(vdd, 8, WAKE_TAP, hold=True))
    lines += ["vc_en s_en 0 0", "rs_en s_en en 1k", "cw_en en 0 5f",
              "ren s_en en_bias 1k", "cw_en_bias en_bias 0 5f",
              ".control", "set num_threads=1", "op",
              "let value = -i(vdd_cp)", "echo standby_hold = $&value",
              "alter vc_hold dc = 0", "op",
              "let value = -i(vdd_cp)", "echo standby_open = $&value",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_standby(workdir, header, netlist, vdd):
    """Pump supply current with en low, with hold high and with hold low (A)."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    values, _ = spice.run(standby_deck(header, netlist, vdd), Path(workdir).resolve() / "standby",
                          "standby", expect=["standby_hold", "standby_open"])
    return {"hold": values["standby_hold"], "open": values["standby_open"]}

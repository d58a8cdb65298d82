#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cp_codes.py    charge pump currents, range, ladder and force
# ----------------------------------------------------------------------------
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from design import kit, pump, spice  # noqa: E402

I_UNIT = 83e-6
MID = 0.8
ENDS = (0.35, 1.35)
TOLERANCE = 0.05
FORCE_TAPS = (3, 7, 12)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# KLU on the transients alone. It gave the same pulse measures to the last
# printed digit at tt in 18 % less CPU, but slowed the operating-point decks.
TRAN_OPTION = "option klu"

# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

CONTROLS = ["up", "upb", "dn", "dnb", "t0", "t1", "t2", "t3", "p0", "p1", "p2", "p3",
            "force", "offp", "offn", "hold", "en"]

def deck_head(header, netlist, levels):
    lines = ["* cp_codes bench", f".include {header}", f".include {netlist}"]
    lines += ["vdd vdd 0 {vdd}",
              "vss vss 0 0",
              "* bias block stand-in on its own supply, so that i(vdd) is the pump alone",
              "vbias vbias 0 {vdd}",
              f"iicp vbias iref {I_UNIT:g}",
              "cw_iref iref 0 20f"]
    for name in CONTROLS:
        lines.append(f"vc_{name} s_{name} 0 {levels.get(name, 0)}")
        lines.append(f"rs_{name} s_{name} {name} 1k")
        lines.append(f"cw_{name} {name} 0 5f")
    lines.append("xcp " + " ".join(CONTROLS[:16]) + " iref en out vdd vss cp")
    lines.append("cw_out out 0 20f")
    return lines


def alter(name, high, vdd):
    return f"alter vc_{name} dc = {vdd if high else 0}"


def bits(prefix, code, vdd):
    return [alter(f"{prefix}{bit}", code >> bit & 1, vdd) for bit in range(4)]


def steer(state, vdd):
    up, dn = state
    return [alter("up", up, vdd), alter("upb", not up, vdd),
            alter("dn", dn, vdd), alter("dnb", not dn, vdd)]


# ----------------------------------------------------------------------------
# Currents per code and output range
# ----------------------------------------------------------------------------

def currents_deck(header, netlist, vdd):
    lines = deck_head(header, netlist, {"en": vdd, "upb": vdd, "dnb": vdd})
    lines += ["vout out 0 0.8", ".control", "set num_threads=1", "set wr_singlescale"]
    points = (MID,) + ENDS
    for code in range(16):
        lines += bits("t", code, vdd)
        for index, volts in enumerate(points):
            lines.append(f"alter vout dc = {volts}")
            for side, state in (("up", (1, 0)), ("dn", (0, 1))):
                lines += steer(state, vdd)
                lines += ["op", "let value = i(vout)",
                          f"echo i_{side}_c{code}_v{index} = $&value"]
    lines += bits("t", 8, vdd)
    lines.append("alter vout dc = 0.8")
    for name, state in (("idle", (0, 0)), ("both", (1, 1))):
        lines += steer(state, vdd)
        lines += ["op", "let value = i(vdd)", f"echo supply_{name} = $&value",
                  "let value = i(vout)", f"echo i_net_{name} = $&value"]
    for side, state in (("up", (1, 0)), ("dn", (0, 1))):
        lines += steer(state, vdd)
        lines += ["dc vout 0.1 1.7 0.01", f"wrdata sweep_{side}.txt i(vout)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Ladder taps, force and hold
# ----------------------------------------------------------------------------

def ladder_deck(header, netlist, vdd):
    lines = deck_head(header, netlist, {"upb": vdd, "dnb": vdd, "hold": vdd})
    lines += [f"xlf out vtune vss loop_filter", "cw_vtune vtune 0 20f",
              ".control", "set num_threads=1"]
    for tap in range(16):
        lines += bits("p", tap, vdd)
        lines += ["op", "let value = v(out)", f"echo tap{tap} = $&value"]
        if tap == 7:
            lines += ["let value = i(vdd)", "echo supply_hold = $&value"]
    lines += [alter("hold", 0, vdd), alter("en", 1, vdd), alter("force", 1, vdd)]
    for tap in FORCE_TAPS:
        lines += bits("p", tap, vdd)
        for name, offp, offn in (("plain", 0, 0), ("plus", 1, 0), ("minus", 0, 1)):
            lines += [alter("offp", offp, vdd), alter("offn", offn, vdd),
                      "op", "let value = v(out)", f"echo force_{name}_tap{tap} = $&value"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header, netlist, vdd, start_volts):
    lines = deck_head(header, netlist, {"upb": vdd, "dnb": vdd, "en": vdd,
                                                     "p0": vdd, "p1": vdd, "p2": vdd})
    for name in ("force", "offp", "offn"):
        lines.remove(f"vc_{name} s_{name} 0 0")
    edge = "50p"
    lines += [f"vc_force s_force 0 pwl(0 0 0.5u 0 {{0.5u+{edge}}} {vdd})",
              f"vc_offp s_offp 0 pwl(0 0 0.5u 0 {{0.5u+{edge}}} {vdd} 8u {vdd} {{8u+{edge}}} 0)",
              f"vc_offn s_offn 0 pwl(0 0 8u 0 {{8u+{edge}}} {vdd})",
              f"xlf out vtune vss loop_filter", "cw_vtune vtune 0 20f",
              f".ic v(out)={start_volts} v(vtune)={start_volts} v(xlf.zero)={start_volts}",
              ".control", "set num_threads=1", "set wr_singlescale", TRAN_OPTION,
              "tran 2n 16u uic", "wrdata force_settle.txt v(out)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_deck(header, netlist, vdd, start_volts):
    lines = deck_head(header, netlist, {"upb": vdd, "dnb": vdd,
                                                     "p0": vdd, "p1": vdd, "p2": vdd})
    lines.remove("vc_hold s_hold 0 0")
    lines += [f"vc_hold s_hold 0 pwl(0 0 1u 0 {{1u+50p}} {vdd})",
              f"xlf out vtune vss loop_filter", "cw_vtune vtune 0 20f",
              f".ic v(out)={start_volts} v(vtune)={start_volts} v(xlf.zero)={start_volts}",
              ".control", "set num_threads=1", "set wr_singlescale", TRAN_OPTION,
              "tran 20n 200u uic", "wrdata hold_settle.txt v(out)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Lock-like pulses
# ----------------------------------------------------------------------------

def pulse_deck(header, netlist, vdd, volts):
    lines = deck_head(header, netlist, {"en": vdd, "t3": vdd})
    for name in ("up", "upb", "dn", "dnb"):
        lines.remove(f"vc_{name} s_{name} 0 0")
        lines.remove(f"rs_{name} s_{name} {name} 1k")
    # Detector stand-in. Each phase has its own source and an equal buffer
    # chain, so that the complementary phases cross together as the detector's
    # matched outputs must. The last stage drives about 0.3 pF of switch gate.
    high, low = f"pulse(0 {vdd} 2n 30p 30p 150p 10n)", f"pulse({vdd} 0 2n 30p 30p 150p 10n)"
    lines += [f"vc_up s_up 0 {high}", f"vc_upb s_upb 0 {low}",
              f"vc_dn s_dn 0 {high}", f"vc_dnb s_dnb 0 {low}"]
    for name in ("up", "upb", "dn", "dnb"):
        for stage, (node_in, node_out, wn) in enumerate(((f"s_{name}", f"{name}_x", 2),
                                                         (f"{name}_x", name, 16))):
            lines += [f"xdp{name}{stage} {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 "
                      f"w={2 * wn} l=0.15 ad={0.58 * wn:g} as={0.58 * wn:g} "
                      f"pd={2 * (2 * wn + 0.29):g} ps={2 * (2 * wn + 0.29):g}",
                      f"xdn{name}{stage} {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 "
                      f"w={wn} l=0.15 ad={0.29 * wn:g} as={0.29 * wn:g} "
                      f"pd={2 * (wn + 0.29):g} ps={2 * (wn + 0.29):g}"]
    lines.remove("xcp " + " ".join(CONTROLS[:16]) + " iref en out vdd vss cp")
    lines += ["xcp " + " ".join(CONTROLS[:16]) + " iref en pump vdd vss cp",
              "vsense pump out 0",
              f"xlf out vtune vss loop_filter", "cw_vtune vtune 0 20f",
              f".ic v(out)={volts} v(pump)={volts} v(vtune)={volts} v(xlf.zero)={volts} "
              f"v(xcp.dum)={volts}",
              ".meas tran q_cycle integ i(vsense) from=21n to=31n",
              ".meas tran v_peak max v(out) from=21n to=31n",
              ".meas tran v_dip min v(out) from=21n to=31n",
              ".meas tran v_start find v(out) at=21n",
              ".control", "set num_threads=1", TRAN_OPTION, "tran 2p 32n 0 2p", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    header, netlist, row, workdir = kit.bench_setup("cp_codes", "charge pump code bench",
                                                    ["cp", "loop_filter"])
    (workdir / ".spiceinit").write_text(SPICEINIT)
    vdd = row["vdd"]
    with ThreadPoolExecutor(max_workers=spice.job_count()) as pool:
        return figures_of_runs(pool, header, netlist, vdd, workdir)


def figures_of_runs(pool, header, netlist, vdd, workdir):
    figures = {}

    # Every deck is queued at once but settle and hold, which start from the
    # ladder's tap and so wait for it.
    names = [f"i_{side}_c{code}_v{index}" for code in range(16) for index in range(3)
             for side in ("up", "dn")]
    names += ["supply_idle", "supply_both", "i_net_idle", "i_net_both"]
    currents = pool.submit(spice.run, currents_deck(header, netlist, vdd), workdir, "currents",
                           expect=names)
    ladder_names = [f"tap{t}" for t in range(16)] + ["supply_hold"]
    ladder_names += [f"force_{n}_tap{t}" for t in FORCE_TAPS for n in ("plain", "plus", "minus")]
    ladder = pool.submit(spice.run, ladder_deck(header, netlist, vdd), workdir, "ladder",
                         expect=ladder_names)
    pulses = {}
    for volts in (MID,) + ENDS:
        tag = f"{volts * 100:.0f}"
        pulses[tag] = pool.submit(spice.run, pulse_deck(header, netlist, vdd, volts), workdir,
                                  f"pulse{tag}", expect=["q_cycle", "v_peak", "v_dip", "v_start"])
    taps, _ = ladder.result()
    settle = pool.submit(spice.run, settle_deck(header, netlist, vdd, taps["tap7"]), workdir,
                         "settle")
    hold = pool.submit(spice.run, hold_deck(header, netlist, vdd, taps["tap7"] - 0.2), workdir,
                       "hold")

    # currents per code
    values, _ = currents.result()
    up = np.array([[values[f"i_up_c{c}_v{i}"] for i in range(3)] for c in range(16)])
    dn = np.array([[-values[f"i_dn_c{c}_v{i}"] for i in range(3)] for c in range(16)])
    for code in range(16):
        figures[f"icp_code{code}_ma"] = 0.5 * (up[code, 0] + dn[code, 0]) * 1e3
    for code in range(16):
        figures[f"iup_code{code}_ma"] = up[code, 0] * 1e3
        figures[f"idn_code{code}_ma"] = dn[code, 0] * 1e3
    ladder = pump.trim_ladder([figures[f"icp_code{c}_ma"] for c in range(16)])
    figures["trim_ratio"] = ladder["ratio"]
    figures["trim_max_step_pct"] = ladder["max_step"] * 100
    figures["trim_monotonic"] = float(ladder["monotonic"])
    figures["mismatch_mid_worst_pct"] = pump.worst_mismatch(up[:, 0], dn[:, 0]) * 100
    figures["mismatch_ends_worst_pct"] = pump.worst_mismatch(up[:, 1:].ravel(),
                                                             dn[:, 1:].ravel()) * 100
    drift = np.concatenate([up[:, 1:] / up[:, :1] - 1, dn[:, 1:] / dn[:, :1] - 1]).ravel()
    figures["drift_ends_worst_pct"] = float(drift[np.argmax(np.abs(drift))]) * 100
    figures["supply_idle_ma"] = -values["supply_idle"] * 1e3
    figures["supply_both_ma"] = -values["supply_both"] * 1e3
    figures["net_both_ua"] = values["i_net_both"] * 1e6

    # range at code 8
    volts, up_sweep = spice.read_wrdata(workdir / "sweep_up.txt", ["i"])
    _, dn_sweep = spice.read_wrdata(workdir / "sweep_dn.txt", ["i"])
    up_i, dn_i = up_sweep["i"], -dn_sweep["i"]
    low, high = pump.output_range(volts, up_i, dn_i, MID, TOLERANCE)
    figures["range_low_v"] = low
    figures["range_high_v"] = high
    slope_up = np.gradient(up_i, volts)[np.argmin(np.abs(volts - MID))]
    slope_dn = np.gradient(dn_i, volts)[np.argmin(np.abs(volts - MID))]
    figures["rout_up_kohm"] = 1e-3 / abs(slope_up)
    figures["rout_dn_kohm"] = 1e-3 / abs(slope_dn)

    # ladder and force
    for tap in range(16):
        figures[f"tap{tap}_v"] = taps[f"tap{tap}"]
    figures["hold_supply_ua"] = -taps["supply_hold"] * 1e6
    offsets, amp = [], []
    for tap in FORCE_TAPS:
        for name in ("plain", "plus", "minus"):
            figures[f"force_{name}_tap{tap}_v"] = taps[f"force_{name}_tap{tap}"]
        offsets.append(0.5 * (taps[f"force_plus_tap{tap}"] - taps[f"force_minus_tap{tap}"]))
        amp.append(taps[f"force_plain_tap{tap}"] - taps[f"tap{tap}"])
        figures[f"offset_tap{tap}_v"] = offsets[-1]
    figures["offset_v"] = offsets[FORCE_TAPS.index(7)]
    figures["amp_offset_worst_mv"] = float(amp[int(np.argmax(np.abs(amp)))]) * 1e3

    # force settling into the filter
    settle.result()
    time, trace = spice.read_wrdata(workdir / "force_settle.txt", ["v"])
    plus = taps["force_plus_tap7"]
    minus = taps["force_minus_tap7"]
    figures["force_settle_plus_us"] = pump.settling_time(
        time[time < 8e-6], trace["v"][time < 8e-6], plus, 2e-3, 0.5e-6) * 1e6
    figures["force_settle_minus_us"] = pump.settling_time(time, trace["v"], minus, 2e-3, 8e-6) * 1e6

    # hold from 0.2 V below the tap
    hold.result()
    time, trace = spice.read_wrdata(workdir / "hold_settle.txt", ["v"])
    figures["hold_settle_us"] = pump.settling_time(time, trace["v"], taps["tap7"], 2e-3, 1e-6) * 1e6

    # equal up and dn pulses as in lock, at mid and at the range ends
    for tag, pulse in pulses.items():
        values, _ = pulse.result()
        icp = figures["icp_code8_ma"] * 1e-3
        figures[f"lock_offset_v{tag}_ps"] = values["q_cycle"] / icp * 1e12
        figures[f"lock_ripple_v{tag}_mv"] = (values["v_peak"] - values["v_dip"]) * 1e3
    return figures


if __name__ == "__main__":
    try:
        for name, value in main().items():
            print(f"{name} = {value:.6g}")
    except (spice.SpiceError, pump.PumpError, kit.KitError) as exc:
        print(f"cp_codes: {exc}", file=sys.stderr)
        sys.exit(1)

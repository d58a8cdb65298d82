#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    fitted model: cold start, loop gain and relock
# ----------------------------------------------------------------------------
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import kit, model_measure as measure, spice  # noqa: E402
from model import deck  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
REGISTERS      = ROOT / "rtl" / "wrap_regs.sv"
LOCK_TOP       = 1.3         # V, top of the lock window
PHASE_ERROR    = 1e-9        # s, relock start
TOLERANCE      = 10e-12      # s, relock end
SETTLED_SPAN   = 1e-6        # s, relock run's settled tail
RELOCK_AFTER   = 600         # reference cycles from wake to the end of the relock run
STANDBY_AT     = 14          # reference cycle of the standby request
WAKE_AT        = 40          # reference cycle of wake
CODES_AT       = 8           # register writes of the relock run
COLD_MARGIN    = 8192        # reference cycles past the longest calibration

# Wall-time guards against a hung solver only; the runs are bounded by their
# cycle counts and take about 30 s and 1 s.
COLD_TIMEOUT   = 600
RELOCK_TIMEOUT = 120
COSIM_FAULTS   = r"event is in the past|impossible delay|queue overflow|requested output in the past"

# register addresses
CONTROL, CODES = 0, 7
OVERRIDE, VALID_SET = 1, 2

COLD_SAVE = (["v(vtune)", "v(cpout)", "v(perr)", "v(lock)", "v(cal_valid)", "v(cal_fail)",
              "v(en_pfd)"] + [f"v({name}{bit})" for name in ("band", "trim", "tap")
                              for bit in range(4)])
RELOCK_SAVE = ["v(perr)", "v(vtune)", "v(en_pfd)", "v(lock)"]


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Production register defaults
# ----------------------------------------------------------------------------
def register_defaults(path=REGISTERS):
    """Reset values of the length registers, read from the logic's source."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    pattern = re.compile(r"localparam\s+logic\s*\[15:0\]\s*([A-Z_]+)_DEFAULT\s*=\s*16'd(\d+)\s*;")
    values = {name.lower(): int(value) for name, value in pattern.findall(path.read_text())}
    names = ["vvar_wait", "pump_wait", "search_window", "trim_window", "trim_target",
             "lock_windows"]
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path.name}: no default for {', '.join(missing)}")
    return {name: values[name] for name in names}


def cold_cycles(registers):
    """Reference cycles that bound a whole calibration and lock detection:
    the vvar wait, up to 12 search-window measurements (band search, pair,
    coarse trim) with their settling, two trim windows, pump_wait, and
    lock_windows plus two windows."""
    search, trim = registers["search_window"], registers["trim_window"]
    return (registers["vvar_wait"] + 12 * (search + 256) + 2 * (trim + 256)
            + registers["pump_wait"] + (registers["lock_windows"] + 2) * search + COLD_MARGIN)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(fit, scenario, workdir, osdi, library, columns, timeout):
    path = deck.write(fit, scenario, workdir, osdi=osdi, library=library)
    _, text = spice.run(path.read_text(), workdir, scenario.name, timeout=timeout)

    # The logic can run ahead of a time step that the analog solver then
    # shortens. That is harmless while no logic input falls in the gap,
    # which d_cosim reports as an event in the past.
    lines = text.splitlines()
    broken = [line for line in lines if re.search(COSIM_FAULTS, line, re.IGNORECASE)]
    if broken:
        raise BenchError(f"{scenario.name}: logic and analog time fell out of step: {broken[0]}; "
                         f"see {workdir / (scenario.name + '.log')}")
    behind = sum("behind vtime" in line for line in lines)
    return spice.read_wrdata(workdir / f"{scenario.name}.dat", columns), behind


def cold_start(fit, registers, workdir, osdi, library, log):
    vdd = float(fit["vdd"])
    cycles = cold_cycles(registers)
    scenario = deck.Scenario(name="cold_start", stop=deck.ref_edge(cycles), logic=True,
                             taps_settled=False, vctrl=0.0, save=COLD_SAVE,
                             stop_when=f"v(lock) > {vdd * 0.6:.3f}")
    names = [name[2:-1] for name in COLD_SAVE]
    (t, columns), behind = simulate(fit, scenario, workdir, osdi, library, names, COLD_TIMEOUT)
    outcome = measure.cold_outcome(t, columns["lock"], columns["cal_fail"], columns["en_pfd"], vdd)
    if outcome == "locked":
        when, vctrl = measure.lock_point(t, columns["lock"], columns["vtune"], vdd)
    else:
        # A failed calibration holds its codes and leaves the detector off.
        when, vctrl = t[-1], None
    codes = {name: measure.code_at(t, [columns[f"{name}{bit}"] for bit in range(4)], when, vdd)
             for name in ("band", "trim", "tap")}
    fail = measure.level_at(t, columns["cal_fail"], when, vdd)
    valid = measure.level_at(t, columns["cal_valid"], when, vdd)
    ending = (f"lock at {when * 1e6:.2f} us, vtune {vctrl:.4f} V" if vctrl is not None else
              f"no lock by {when * 1e6:.2f} us, detector off")
    log.write(f"cold start: run bounded at {cycles} cycles, {ending}, band {codes['band']}, "
              f"trim {codes['trim']}, tap {codes['tap']}, cal_valid {valid}, cal_fail {fail}; "
              f"analog steps shortened behind the logic {behind} times\n")
    return {"outcome": outcome, "lock_us": when * 1e6, "vctrl": vctrl, "valid": valid,
            "fail": fail, **codes}


def relock(fit, codes, workdir, osdi, library, log):
    vdd = float(fit["vdd"])
    word = codes["band"] | codes["trim"] << 4 | codes["tap"] << 8
    scenario = deck.Scenario(
        name="relock", stop=deck.ref_edge(WAKE_AT + RELOCK_AFTER), logic=True,
        writes=[(CODES_AT, CODES, word), (CODES_AT + 1, CONTROL, OVERRIDE | VALID_SET)],
        standby=[(STANDBY_AT, WAKE_AT)], vctrl=vdd * (8 + codes["tap"]) / 32,
        taps_settled=True, phase_error=PHASE_ERROR, save=RELOCK_SAVE)
    names = [name[2:-1] for name in RELOCK_SAVE]
    (t, columns), behind = simulate(fit, scenario, workdir, osdi, library, names, RELOCK_TIMEOUT)
    wake = deck.stimulus_rows(scenario)
    wake = [time for time, level in wake if level["standby"] == 0 and time > 0][-1]
    enable = measure.rising_edge(t, columns["en_pfd"], vdd, after=wake)
    seconds, settled = measure.relock_time(t, columns["perr"], enable, wake,
                                           tolerance=TOLERANCE, settled_span=SETTLED_SPAN)
    log.write(f"relock: wake {wake * 1e6:.3f} us, detector on {enable * 1e6:.3f} us, settled "
              f"phase {settled * 1e12:.2f} ps, within {TOLERANCE * 1e12:g} ps "
              f"{seconds * 1e6:.3f} us after wake; analog steps shortened behind the logic {behind} "
              f"times\n")
    return seconds * 1e6


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def loop_at(fit, band, trim, vlock):
    """Bandwidth (Hz) and phase margin of the model's loop at a lock point."""
    row = fit["bands"][str(band)]
    kvco = measure.local_gain(fit["levels"], row, vlock)
    icp = fit["pump_gain"] * fit["iunit"] * measure.level(trim)
    return measure.open_loop(icp, kvco, fit["r1"], fit["c1"], fit["c2"] + deck.WIRE,
                             fit["r3"], fit["c3"] + deck.WIRE + fit["cin"]) + (kvco, icp)


def top_of_window(fit, band, registers, log):
    """Bandwidth with lock forced to the top of the lock window: the band's
    curve is moved so that it reaches 3.2 GHz at LOCK_TOP, the preset tap is
    the ladder tap nearest that, and trim is the logic's rule applied to the
    counts the model gives there."""
    vdd = float(fit["vdd"])
    levels, row = fit["levels"], np.array(fit["bands"][str(band)], dtype=float)
    shifted = row - measure.tuning(levels, row, LOCK_TOP) + deck.FREF * deck.NDIV
    tap = min(range(16), key=lambda p: abs(vdd * (8 + p) / 32 - LOCK_TOP))
    difference = measure.trim_counts(levels, shifted, vdd * (8 + tap) / 32, fit["force_offset"],
                                     registers["trim_window"])
    trim = measure.trim_code(difference, registers["trim_target"])
    kvco = measure.local_gain(levels, shifted, LOCK_TOP)
    icp = fit["pump_gain"] * fit["iunit"] * measure.level(trim)
    fc, margin = measure.open_loop(icp, kvco, fit["r1"], fit["c1"], fit["c2"] + deck.WIRE,
                                   fit["r3"], fit["c3"] + deck.WIRE + fit["cin"])
    log.write(f"top of window: band {band} moved to lock at {LOCK_TOP} V, tap {tap}, count "
              f"difference {difference:.1f}, trim {trim}, K_vco {kvco / 1e6:.1f} MHz/V, "
              f"fc {fc / 1e6:.3f} MHz, margin {margin:.1f} deg\n")
    return fc


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(header, netlist, vdd, workdir, log, fit_file=None):
    started, cpu = time.time(), spice.cpu_seconds()
    if fit_file:
        fit = json.loads(Path(fit_file).read_text())
        log.write(f"fit read from {fit_file}\n")
    else:
        from model.fit import fit as fit_corner
        fit = fit_corner(workdir / "fit", header, netlist, vdd,
                         log=lambda line: log.write(line + "\n"))
    log.write(f"fit: {spice.cpu_seconds() - cpu:.0f} s cpu\n")

    registers = register_defaults()
    osdi = deck.build_osdi(workdir)
    library = deck.build_logic(workdir / "logic")

    cold = cold_start(fit, registers, workdir, osdi, library, log)
    if cold["outcome"] == "failed":
        # The logic stopped calibration and never enabled the detector, so
        # the loop stays open: its gain is zero at every frequency and it has
        # no unity-gain frequency above 0 Hz. The rows that need a lock
        # (cold start voltage, margin, relock) get no value and fail.
        cpu = spice.cpu_seconds() - cpu
        log.write("loop: calibration failed and the detector stays disabled; the loop is "
                  "open, bandwidth 0 MHz\n")
        log.write(f"cpu {cpu:.0f} s, wall {time.time() - started:.0f} s\n")
        return {"band": cold["band"], "trim": cold["trim"], "tap": cold["tap"],
                "cal_fail": cold["fail"], "bandwidth_mhz": 0.0, "cpu_s": cpu}
    if cold["fail"] or not cold["valid"]:
        raise BenchError(f"calibration ended with cal_fail {cold['fail']}, "
                         f"cal_valid {cold['valid']}")
    fc, margin, kvco, icp = loop_at(fit, cold["band"], cold["trim"], cold["vctrl"])
    log.write(f"loop at lock: K_vco {kvco / 1e6:.1f} MHz/V, Icp x gain {icp * 1e3:.4f} mA, "
              f"fc {fc / 1e6:.3f} MHz, margin {margin:.1f} deg\n")
    relock_us = relock(fit, cold, workdir / "relock", osdi, library, log)
    top = top_of_window(fit, cold["band"], registers, log)
    cpu = spice.cpu_seconds() - cpu
    log.write(f"cpu {cpu:.0f} s, wall {time.time() - started:.0f} s\n")
    return {"lock_vctrl_v": cold["vctrl"], "band": cold["band"], "trim": cold["trim"],
            "tap": cold["tap"], "cal_fail": cold["fail"], "lock_us": cold["lock_us"],
            "bandwidth_mhz": fc / 1e6, "phase_margin_deg": margin,
            "kvco_mhz_per_v": kvco / 1e6, "relock_us": relock_us,
            "bandwidth_top_mhz": top / 1e6, "cpu_s": cpu}


def main():
    parser = kit.bench_arguments("fitted model of WRAP at a corner")
    parser.add_argument("--fit", help="fit.json to use in place of running the fit (development)")
    args = parser.parse_args()
    if args.fit and os.environ.get("SIGNOFF_HEADER"):
        parser.error("a signoff run fits its own corner")
    header, netlist, row, workdir = kit.bench_corner(args, "model")
    with open(workdir / "bench.log", "w", buffering=1) as log:
        try:
            figures = run(header, netlist, float(row["vdd"]), workdir, log, args.fit)
        except Exception as exc:
            log.write(f"failed: {exc}\n")
            print(f"model: {exc}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

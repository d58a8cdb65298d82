#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py    reference spur in lock with the fitted oscillator gain
# ----------------------------------------------------------------------------
import sys
import time
from collections.abc import Mapping
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import calibration, kit, lock, model_measure, spice, spur  # noqa: E402
from model import deck as model_deck  # noqa: E402
from model import fit as model_fit  # noqa: E402


loop = model_fit.load_bench("loop")
model_bench = model_fit.load_bench("model")

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
FREF          = 100e6
NDIV          = 32
RELEASE_CYCLE = 2            # reference edge before the detector is enabled
PROBE_CYCLES  = 3            # detector off, for fb's delay
SETTLE_CYCLES = 60           # discarded after the detector is enabled
WINDOW_CYCLES = 20           # whole reference periods of the Fourier sums
HARMONICS     = 5
MAX_STEP      = 0.25e-9      # largest time step, 8 a period of harmonic 5
RELTOL        = 1e-4         # as the loop bench's settling run
STEADY_PS     = 3.0          # largest phase error swing over the window
STEADY_MV     = 0.5          # largest drift of the cycle mean of vtune over the window
FB_SHARPNESS  = 2            # the loop bench's fb edge, near a sine


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Oscillator fit
# ----------------------------------------------------------------------------
class Bands(Mapping):
    """Tuning rows of the bands that calibration reads, each measured on the
    core by the model fit's own stair run when first asked for."""

    def __init__(self, runs, log):
        self.runs, self.log, self.rows = runs, log, {}

    def __contains__(self, key):
        return str(key) in {str(band) for band in range(16)}

    def __getitem__(self, key):
        if key not in self:
            raise KeyError(key)
        key = str(key)
        if key not in self.rows:
            started = spice.cpu_seconds()
            self.rows[key] = model_fit.band_table(self.runs, int(key))["table"]
            self.log.write(f"band {key}: " + " ".join(f"{f / 1e9:.4f}" for f in self.rows[key])
                           + f" GHz, {spice.cpu_seconds() - started:.0f} s cpu\n")
        return self.rows[key]

    def __iter__(self):
        return iter(sorted(self.rows, key=int))

    def __len__(self):
        return len(self.rows)


def oscillator_fit(header, netlist, vdd, workdir, log):
    """Codes that calibration picks, the lock band's tuning row and the
    core's tuning input, from the fit's own runs at this corner."""
    runs = model_fit.Runs(workdir / "fit", header, netlist, vdd)
    registers = model_bench.register_defaults()
    offset = model_fit.forced_offset(runs)
    cin = model_fit.tuning_input(runs)
    fit = {"vdd": vdd, "levels": model_fit.LEVELS, "force_offset": offset["plus"],
           "bands": Bands(runs, log)}
    codes = calibration.calibrate(fit, trim_target=registers["trim_target"],
                                  search_window=registers["search_window"],
                                  trim_window=registers["trim_window"])
    log.write(f"force offset {offset['plus'] * 1e3:.2f} mV (minus {offset['minus'] * 1e3:.2f}), "
              f"tuning input {cin * 1e12:.4f} pF\n")
    log.write(f"calibration: band {codes.band}, trim {codes.trim}, tap {codes.tap} "
              f"({codes.tap_voltage:.4f} V), bands visited {sorted(set(codes.visited))}, "
              f"counts {codes.counts}\n")
    if codes.failed:
        raise BenchError(f"calibration on the fitted curves fails: {codes.failed}")
    row = fit["bands"][codes.band]
    vlock = calibration.lock_voltage(fit, codes.band)
    return codes, row, vlock, cin


def oscillator_card(row, cin, phase_error):
    """vco_div card with the lock band's row. The band pins are tied to the
    calibrated code, so the other bands repeat that row and are never read."""
    levels = model_fit.LEVELS
    values = [f"fnom={FREF * NDIV:.6g}", f"ndiv={NDIV}", f"fref={FREF:.6g}",
              f"phase_error={phase_error:.6g}", f"level0={levels[0]:.6g}",
              f"step={levels[1] - levels[0]:.6g}", f"cin={cin:.6g}", "tap_sensitivity=0",
              "tap_deficit=0", f"sharp={FB_SHARPNESS}"]
    for band in range(16):
        values += [f"f{band}_{j}={frequency:.10g}" for j, frequency in enumerate(row)]
    lines = [".model wrap_osc vco_div"]
    for start in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[start:start + 6]))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Lock run
# ----------------------------------------------------------------------------
def lock_deck(header, netlist, top, card, osdi, codes, vlock, vdd, edges, release, stop, data):
    """Transistor detector, pump, filter and bias with the fitted oscillator,
    started at the lock voltage with fb on its reference edge."""
    band, trim, tap = codes
    step = 1 / (50 * FREF * NDIV)
    lines = ["* WRAP pump, transistor detector, pump, filter and bias in lock",
             f".include {header}",
             f".include {netlist}",
             f".include {top}",
             ] + loop.DRIVER + [
             "Vip   vdd  0 {vdd}",
             "Vbn   vddb 0 {vdd}",
             "Vref  refs 0 " + loop.reference_pwl(edges, vdd),
             "Xref  refs ref vddb 0 drive",
             f"Ven   ens  0 pwl(0 0 {release - loop.EDGE / 2:.6g} 0 "
             f"{release + loop.EDGE / 2:.6g} {vdd:g})",
             "Xen   ens  en_pfd vddb 0 drive",
             "Cw_ref     ref     0 5f",
             "Rclk       clk_out 0 1meg",
             "",
             card,
             " ".join(["Xtop  ref clk_out fb"] + [loop.rail(b) for b in loop.bits(band)]
                      + [loop.rail(b) for b in loop.bits(trim)]
                      + [loop.rail(b) for b in loop.bits(tap)]
                      + ["0 0 0 0 vdd vdd vdd en_pfd vdd 0 vdd 0 wrap_top_settle"]),
             ".ic " + " ".join(f"v(xtop.{node})={vlock:.5f}"
                               for node in ("cpout", "vtune", "xlf.zero")),
             ".control",
             f"pre_osdi {osdi}",
             "set num_threads=1", "set wr_singlescale",
             f"option method=trap reltol={RELTOL:g} klu",
             f"tran {step:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
             f"wrdata {data} v(ref) v(fb) v(xtop.cpout) v(xtop.vtune)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def steady(t, vtune, fb, ref_edges, vdd, log):
    """Phase errors and cycle means of vtune over the window; a loop still
    moving fails, because its ripple is not that of lock."""
    fb_edges = lock.rising_edges(t, fb, 0.5 * vdd)
    try:
        errors = lock.edge_errors(ref_edges[:-1], fb_edges, 1 / FREF)
    except lock.LockError as exc:
        raise BenchError(f"lock run: {exc}") from exc
    means = np.array([np.mean(np.interp(np.linspace(a, b, 64, endpoint=False), t, vtune))
                      for a, b in zip(ref_edges[:-1], ref_edges[1:])])
    log.write("phase error ps " + " ".join(f"{e:.1f}" for e in errors) + "\n")
    log.write("vtune cycle mean mV " + " ".join(f"{m * 1e3:.2f}" for m in means) + "\n")
    if np.ptp(errors) > STEADY_PS:
        raise BenchError(f"not in steady lock: phase error moves {np.ptp(errors):.1f} ps "
                         f"over the window")
    if np.ptp(means) > STEADY_MV * 1e-3:
        raise BenchError(f"not in steady lock: vtune moves {np.ptp(means) * 1e3:.2f} mV "
                         f"over the window")
    return float(np.mean(errors)), float(np.mean(means))


def simulate(name, context, phase_error, cycles, release):
    """One run of the lock deck; returns the time axis, the columns and the
    reference edges at the detector."""
    folder = context["workdir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    edges = loop.reference_edges(cycles)
    stop = edges[-1] + 0.2 / FREF
    card = oscillator_card(context["row"], context["cin"], phase_error)
    data = folder / f"{name}.dat"
    text = lock_deck(context["header"], context["netlist"], context["top"], card,
                     context["osdi"], context["codes"], context["vlock"], context["vdd"],
                     edges, release, stop, data)
    path = folder / f"{name}.sp"
    path.write_text(text)
    extra = [line for line in loop.behavioural_lines(path, skip=[context["header"]])
             if "Nosc" not in line and "pre_osdi" not in line]
    if extra:
        raise BenchError(f"{name}: behavioural lines besides the oscillator: "
                         + "; ".join(extra[:3]))
    spice.run(text, folder, name, timeout=3600)

    # ngspice writes a breakpoint that falls on a time point twice
    t, columns = lock.load(data, ["ref", "fb", "cpout", "vtune"])
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, columns = t[keep], {key: values[keep] for key, values in columns.items()}
    ref_edges = lock.rising_edges(t, columns["ref"], 0.5 * context["vdd"])
    return t, columns, ref_edges


def run(header, netlist, row, workdir, log):
    vdd = float(row["vdd"])
    circuits = loop.snapshot(workdir)

    started = spice.cpu_seconds()
    codes, tuning_row, vlock, cin = oscillator_fit(header, netlist, vdd, workdir, log)
    fit_cpu = spice.cpu_seconds() - started

    started = spice.cpu_seconds()
    osdi = model_deck.build_osdi(workdir / "lock")
    top = workdir / "lock" / "wrap_top_settle.sp"
    top.write_text(loop.settle_top_text(circuits))
    context = {"workdir": workdir, "header": header, "netlist": netlist, "top": top,
               "osdi": osdi, "codes": (codes.band, codes.trim, codes.tap), "vlock": vlock,
               "vdd": vdd, "row": tuning_row, "cin": cin}

    # probe with the detector off, for fb's delay to the detector, so that
    # the lock run starts with fb on the reference edge and needs no long
    # settling. Only the first fb edge is used, because the control node
    # is not held while the loop is open and a leak on it moves fb.
    t, columns, ref_edges = simulate("probe", context, loop.REF_START, PROBE_CYCLES, 1.0)
    try:
        offsets = lock.edge_errors(ref_edges[1:], lock.rising_edges(t, columns["fb"], 0.5 * vdd),
                                   1 / FREF)
    except lock.LockError as exc:
        raise BenchError(f"probe: {exc}") from exc
    delay = float(offsets[0]) * 1e-12
    log.write("probe: fb after the reference at the detector by "
              + " ".join(f"{offset:.1f}" for offset in offsets) + " ps\n")

    # lock run
    cycles = RELEASE_CYCLE + 1 + SETTLE_CYCLES + WINDOW_CYCLES + 1
    release = loop.reference_edges(cycles)[RELEASE_CYCLE] + 0.5 / FREF
    t, columns, ref_edges = simulate("lock", context, loop.REF_START - delay, cycles, release)
    lock_cpu = spice.cpu_seconds() - started
    ref_edges = ref_edges[ref_edges > release]
    first = SETTLE_CYCLES
    if ref_edges.size < first + WINDOW_CYCLES + 1:
        raise BenchError(f"lock run: {ref_edges.size} reference edges after enable, "
                         f"need {first + WINDOW_CYCLES + 1}")
    window = ref_edges[first:first + WINDOW_CYCLES + 1]
    phase_ps, vmean = steady(t, columns["vtune"], columns["fb"], window, vdd, log)

    # spur of each harmonic
    period = (window[-1] - window[0]) / WINDOW_CYCLES
    if abs(period * FREF - 1) > 1e-4:
        raise BenchError(f"reference period {period * 1e9:.4f} ns in the window")
    amplitudes = spur.harmonics(t, columns["vtune"], window[0], 1 / FREF, WINDOW_CYCLES,
                                HARMONICS)
    kvco = model_measure.local_gain(model_fit.LEVELS, tuning_row, vmean)
    values = spur.spurs(kvco, amplitudes, FREF)
    harmonic, worst = spur.worst(values)
    cpout = spur.harmonics(t, columns["cpout"], window[0], 1 / FREF, WINDOW_CYCLES, HARMONICS)
    for n, (amplitude, value, at_pump) in enumerate(zip(amplitudes, values, cpout), 1):
        log.write(f"harmonic {n}: vtune {amplitude * 1e3:.4f} mV peak (cpout "
                  f"{at_pump * 1e3:.4f} mV), spur {value:.2f} dBc\n")
    log.write(f"lock at vtune {vmean:.4f} V (fitted curve {vlock:.4f} V), K_vco "
              f"{kvco / 1e6:.1f} MHz/V, phase error {phase_ps:.2f} ps; worst spur "
              f"{worst:.2f} dBc at harmonic {harmonic}\n")
    return {"ref_spur_dbc": worst, "spur_harmonic": harmonic,
            "ripple_1_mv": amplitudes[0] * 1e3, "kvco_mhz_per_v": kvco / 1e6,
            "lock_vtune_v": vmean, "lock_phase_ps": phase_ps, "band": codes.band,
            "trim": codes.trim, "tap": codes.tap}, fit_cpu, lock_cpu


def main():
    args = kit.bench_arguments("WRAP reference spur in lock").parse_args()
    header, netlist, row, workdir = kit.bench_corner(args, "pump")
    started = time.time()
    with open(workdir / "bench.log", "w", buffering=1) as log:
        try:
            figures, fit_cpu, lock_cpu = run(header, netlist, row, workdir, log)
        except Exception as exc:
            log.write(f"failed: {type(exc).__name__}: {exc}\n")
            print(f"pump: {type(exc).__name__}: {exc}", file=sys.stderr)
            return 1
        log.write(f"cpu {fit_cpu:.0f} s fit, {lock_cpu:.0f} s lock run, wall "
                  f"{time.time() - started:.0f} s\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"pump: cpu {fit_cpu:.0f} s fit, {lock_cpu:.0f} s lock run", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

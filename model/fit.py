# ----------------------------------------------------------------------------
# fit.py    model parameters from the block benches at a corner
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import json
import math
import resource
import shutil
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import calibration, cp_wake, fitting, kit, pfd_measure, pump, spice, tuning  # noqa: E402
from design.fitting import FitError  # noqa: E402


def load_bench(name):
    """A bench script of benches/ as a module."""
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco = load_bench("vco")
offset_bench = load_bench("pump_offset")
codes_bench = load_bench("cp_codes")
drift_bench = load_bench("trim_drift")

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
LEVELS       = [round(0.35 + 0.125 * k, 4) for k in range(9)]   # V, table levels
MID_BAND     = 8
MID_LEVEL    = 0.85              # V
TARGET       = 3.2e9             # Hz
LOCK_WINDOW  = (0.4, 1.3)        # V
SHORT_STOP   = 30e-9             # s, sensitivity runs
SHORT_FROM   = 10e-9             # s, after start-up
TAP_CURRENT  = 5e-9              # A, into one filtered tap, about 8 mV
TAPS         = ("f1", "f2", "f3")
TRIM_CODE    = 8
FORCE_TAP    = 7
WAKE_CODES   = (0, 8, 15)

# The coarse stair measures only the two ends that every row must reach. Its
# single 1 V step settles 3.5 ns longer than a step of the full stair, so that
# vtune comes within about 10 mV of the top level. Its first window ends at
# 8 ns in place of 14 ns, which read the bottom level 0.2 MHz low at tt.
COARSE       = vco.Stair(levels=(LEVELS[0], LEVELS[-1]), first=8e-9, hold=13e-9, settle=9e-9)

# CPU seconds of each run at tt, for the order of the queue
COST = {
    "band":        32,
    "coarse band":  7,
    "pump_offset": 80,
    "pump_dc":     18,
    "tap":         10,
    "wake code":    6,
    "force":        5,
    "vvar_settle":  1,
    "pump_unit":    1,
    "filter_ac":    1,
    "cin":          1,
}
PATH_STAIRS  = 5                 # full stairs that follow one another on the search path

KEYS = ["vdd", "levels", "bands", "cin", "tap_sensitivity", "tap_tau", "tap_deficit0",
        "iunit", "pump_gain", "zero_charge", "reset_pulse", "vmin", "vmax",
        "force_offset", "wake", "r1", "c1", "c2", "r3", "c3"]


class Runs:
    """Absolute corner files and one run folder a job under workdir."""

    def __init__(self, workdir, header, netlist, vdd):
        self.workdir = Path(workdir).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FitError(f"missing corner file {path}")
        self.vdd = float(vdd)
        if not 1.0 < self.vdd < 2.5:
            raise FitError(f"supply {vdd!r} V is not a 1.8 V supply corner")

    def folder(self, *parts):
        """An emptied folder for one run, so that nothing of an earlier fit is read."""
        path = self.workdir.joinpath(*parts)
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
        return path


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def band_table(runs, band, shape=vco.FULL):
    rows, _ = vco.run_band(band, runs.header, runs.netlist, "", runs.folder("vco", f"band{band:02d}"),
                           shape)
    vtune = [row[1] for row in rows]
    freq = [row[2] * 1e9 for row in rows]
    return {"table": fitting.tuning_table(vtune, freq, LEVELS).tolist(),
            "vtune": vtune, "freq": freq}


def short_run(runs, name, extra, nodes):
    """Frequency and node averages of a short run at the middle band and level."""
    folder = runs.folder("tap_sensitivity", name)
    measures = [f".meas tran {node.replace('.', '_')}_avg avg v({node}) "
                f"from={SHORT_FROM:g} to={SHORT_STOP:g}" for node in nodes]
    deck = vco.deck(MID_BAND, runs.header, runs.netlist, "\n".join(extra + measures), "tune.dat",
                    points=[(0.0, MID_LEVEL), (SHORT_STOP, MID_LEVEL)], probes=nodes)
    names = [f"{node.replace('.', '_')}_avg" for node in nodes]
    values, _ = spice.run(deck, folder, "tune", expect=names)
    t, columns = spice.read_wrdata(folder / "tune.dat", ["vdiff", "vtune"])
    freq = tuning.frequency(t, columns["vdiff"], SHORT_FROM, SHORT_STOP)
    return {"freq": freq, **{node: values[key] for node, key in zip(nodes, names)}}


def sensitivity_cases():
    cases = {"base": []}
    for tap in TAPS:
        cases[tap] = [f"Ishift 0 {tap} dc {TAP_CURRENT:g}"]
    return {name: (extra, list(TAPS)) for name, extra in cases.items()}


def tap_fit(results):
    """Frequency weight of each filtered tap, and the taps of the base run."""
    base = results["base"]
    shifts = [[results[tap][other] - base[other] for other in TAPS] for tap in TAPS]
    weights = fitting.tap_weights(shifts, [results[tap]["freq"] - base["freq"] for tap in TAPS])
    return weights, [base[tap] for tap in TAPS]


def settle_deck(runs):
    """The vvar_settle bench on the corner files, with the taps written out."""
    text = (ROOT / "benches" / "vvar_settle.sp").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    lines[1:1] = [f".include {runs.header}", f".include {runs.netlist}"]
    tran = [k for k, line in enumerate(lines) if line.lower().startswith("tran ")]
    if len(tran) != 1:
        raise FitError("vvar_settle.sp holds no single tran line")
    lines[tran[0] + 1:tran[0] + 1] = [
        "set wr_singlescale",
        "wrdata taps.txt " + " ".join(f"v({tap})" for tap in TAPS)]
    return "\n".join(lines) + "\n"


def tap_settling(runs):
    folder = runs.folder("vvar_settle")
    values, _ = spice.run(settle_deck(runs), folder, "vvar_settle",
                          expect=["vvar_settle_us"] + [f"{tap}_end" for tap in TAPS])
    t, columns = spice.read_wrdata(folder / "taps.txt", [f"v({tap})" for tap in TAPS])
    deficits = [values[f"{tap}_end"] - columns[f"v({tap})"] for tap in TAPS]
    return {"time": t, "deficits": np.array(deficits), "settle_us": values["vvar_settle_us"],
            "finals": [values[f"{tap}_end"] for tap in TAPS]}


def cin_deck(runs):
    """The vco bench deck at the middle band with vtune driven directly for AC."""
    text = vco.deck(MID_BAND, runs.header, runs.netlist, "", "unused.dat",
                    points=[(0.0, MID_LEVEL), (1e-9, MID_LEVEL)])
    lines, dropped = [], set()
    for line in text.splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name == ".control":
            break
        if name in ("vtune", "rtune", "ctune", "cw_vtune"):
            dropped.add(name)
            continue
        lines.append(line)
    if dropped != {"vtune", "rtune", "ctune", "cw_vtune"}:
        raise FitError(f"vco deck has changed its control input: found {sorted(dropped)}")
    lines += [f"Vtune vtune 0 dc {MID_LEVEL:g} ac 1",
              ".control", "set num_threads=1", "op"]
    for name, frequency in (("cin_1mhz", 1e6), ("cin_10mhz", 1e7)):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let {name} = -imag(vtune#branch) / (2 * pi * {frequency:g})",
                  f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tuning_input(runs):
    values, _ = spice.run(cin_deck(runs), runs.folder("cin"), "cin", expect=["cin_1mhz", "cin_10mhz"])
    low, high = values["cin_1mhz"], values["cin_10mhz"]
    if not (low > 0 and high > 0) or abs(low / high - 1) > 0.05:
        raise FitError(f"tuning input is not a capacitor: {low:.3g} F at 1 MHz, {high:.3g} F at 10 MHz")
    return high


# ----------------------------------------------------------------------------
# Detector and pump
# ----------------------------------------------------------------------------

def charge_run(runs):
    """pump_offset at its gain voltage, with up and dn written out."""
    folder = runs.folder("pump_offset")
    plates = offset_bench.filter_plates(runs.netlist.read_text())
    volts = offset_bench.GAIN_AT
    phases, charges, _, _ = offset_bench.measure(runs.header, runs.netlist, runs.vdd, volts, plates,
                                              folder, probes=("up", "dn"))
    _, traces = offset_bench.build_deck(runs.header, runs.netlist, runs.vdd, volts, plates,
                                        ("up", "dn"))
    t, wave = spice.read_wrdata(folder / f"v{volts * 100:.0f}" / "offset_wave.txt",
                                [f"v({node})" for node in traces])
    keep = np.append(np.diff(t) > 0, True)
    ref, _, _, _ = offset_bench.schedule()
    widths = fitting.overlaps(t[keep], wave["v(up)"][keep], wave["v(dn)"][keep], runs.vdd / 2,
                              after=ref[offset_bench.WARMUP] - offset_bench.PERIOD / 4)
    return {"phases": phases, "charges": charges, "volts": volts, "widths": widths}


def pump_dc_deck(runs):
    """cp_codes' current and range measurement at code 8 alone."""
    vdd = runs.vdd
    lines = codes_bench.deck_head(runs.header, runs.netlist, {"en": vdd, "upb": vdd, "dnb": vdd})
    lines += [f"vout out 0 {codes_bench.MID}", ".control", "set num_threads=1", "set wr_singlescale"]
    lines += codes_bench.bits("t", TRIM_CODE, vdd)
    for side, state in (("up", (1, 0)), ("dn", (0, 1))):
        lines += codes_bench.steer(state, vdd)
        lines += ["op", "let value = i(vout)", f"echo i_{side} = $&value",
                  "dc vout 0.1 1.7 0.01", f"wrdata sweep_{side}.txt i(vout)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_dc(runs):
    folder = runs.folder("pump_dc")
    values, _ = spice.run(pump_dc_deck(runs), folder, "pump_dc", expect=["i_up", "i_dn"])
    volts, up = spice.read_wrdata(folder / "sweep_up.txt", ["i"])
    _, dn = spice.read_wrdata(folder / "sweep_dn.txt", ["i"])
    low, high = pump.output_range(volts, up["i"], -dn["i"], codes_bench.MID, codes_bench.TOLERANCE)
    icp = 0.5 * (values["i_up"] - values["i_dn"])
    return {"icp": icp, "vmin": low, "vmax": high}


def with_bias(lines):
    """cp_codes deck lines with the bias block in place of its ideal iref."""
    stand_in = ["vbias vbias 0 {vdd}", f"iicp vbias iref {codes_bench.I_UNIT:g}"]
    for line in stand_in:
        if line not in lines:
            raise FitError(f"cp_codes deck has no line {line!r}")
        lines.remove(line)
    lines += ["xbias vdd ivco iref_bias ibuf vdd 0 bias",
              "vsense_icp iref_bias iref 0"]
    for port, (w, l) in drift_bench.LOADS.items():
        lines += [f"cw_{port} {port} 0 20f",
                  f"xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} "
                  f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"]
    return lines


def unit_deck(runs):
    vdd = runs.vdd
    lines = with_bias(codes_bench.deck_head(runs.header, runs.netlist,
                                            {"en": vdd, "upb": vdd, "dnb": vdd}))
    lines += [f"vout out 0 {codes_bench.MID}", ".control", "set num_threads=1"]
    lines += codes_bench.bits("t", TRIM_CODE, vdd)
    for side, state in (("up", (1, 0)), ("dn", (0, 1))):
        lines += codes_bench.steer(state, vdd)
        lines += ["op", "let value = i(vout)", f"echo i_{side} = $&value",
                  "let value = i(vsense_icp)", f"echo iref_{side} = $&value"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_unit(runs):
    values, _ = spice.run(unit_deck(runs), runs.folder("pump_unit"), "pump_unit",
                          expect=["i_up", "i_dn", "iref_up", "iref_dn"])
    return {"icp": 0.5 * (values["i_up"] - values["i_dn"]),
            "iref": 0.5 * (values["iref_up"] + values["iref_dn"])}


def pump_terms(charge, unit):
    """Dynamic gain against Icp / (2 pi), and the phase of zero net charge.

    pump_offset runs on the bias block, so its charge is set against Icp on
    the same block. The model multiplies the gain by iunit, also taken on the
    block, and so counts the block's current ratio once."""
    return fitting.charge_line(charge["phases"], charge["charges"], unit["icp"])


def wake_of_code(runs, code):
    return cp_wake.measure_wake(runs.folder("cp_wake", f"code{code}"), runs.header, runs.netlist,
                                runs.vdd, codes=(code,), jobs=1)


def forced_offset(runs):
    force = cp_wake.measure_force(runs.folder("cp_wake", "force"), runs.header, runs.netlist, runs.vdd,
                                  codes=(TRIM_CODE,), taps=(FORCE_TAP,))
    tag = f"c{TRIM_CODE}_p{FORCE_TAP}"
    return {"plus": force["offsets"][f"plus_{tag}"], "minus": force["offsets"][f"minus_{tag}"],
            "error": force["error"]}


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

FILTER_PRINTS = {
    "f_low": "real(ac1.frequency)", "y_low_re": "-real(ac1.vdrive_in#branch)",
    "y_low_im": "-imag(ac1.vdrive_in#branch)", "f_fit": "real(frequency)",
    "y_shunt_re": "-real(vdrive_in#branch)", "y_shunt_im": "-imag(vdrive_in#branch)",
    "y_series_re": "-real(vdrive_out#branch)", "y_series_im": "-imag(vdrive_out#branch)"}


def filter_deck(runs):
    """filter_ac on the corner files, with the admittances it solves printed."""
    text = (ROOT / "benches" / "filter_ac.sp").read_text()
    for name, path in (("header.spice", runs.header), ("cells.spice", runs.netlist)):
        if f".include {name}" not in text:
            raise FitError(f"filter_ac.sp has no .include {name}")
        text = text.replace(f".include {name}", f".include {path}")
    if text.count(".endc") != 1:
        raise FitError("filter_ac.sp holds no single .endc")
    prints = []
    for name, expression in FILTER_PRINTS.items():
        prints += [f"let fit_{name} = {expression}", f'echo "fit_{name} = $&fit_{name}"']
    return text.replace(".endc", "\n".join(prints) + "\n.endc")


def filter_values(runs):
    names = [f"fit_{name}" for name in FILTER_PRINTS]
    figures = ["r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf"]
    values, _ = spice.run(filter_deck(runs), runs.folder("filter_ac"), "filter_ac",
                          expect=names + figures)
    elements = fitting.filter_elements(
        2 * math.pi * values["fit_f_low"], complex(values["fit_y_low_re"], values["fit_y_low_im"]),
        2 * math.pi * values["fit_f_fit"],
        complex(values["fit_y_shunt_re"], values["fit_y_shunt_im"]),
        complex(values["fit_y_series_re"], values["fit_y_series_im"]))
    return elements, {name: values[name] for name in figures}, values["fit_f_fit"]


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def job_count():
    """Workers of the fit from WRAP_JOBS, each running one single-threaded ngspice."""
    try:
        return spice.job_count()
    except ValueError as exc:
        raise FitError(str(exc)) from None


def run_jobs(jobs, workers, follow=lambda name, done: {}, note=lambda name, seconds: None):
    """Results of named jobs, run at most workers at a time.

    jobs maps a name to (cost, call), and the waiting job of the highest cost
    starts first. follow(name, done) is called as each job ends, with the
    results so far, and returns further jobs for the queue. note(name,
    seconds) is called with each job's wall time as it ends.
    """
    waiting, done, running, begun = dict(jobs), {}, {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while waiting or running:
            order = sorted(waiting, key=lambda name: -waiting[name][0])
            for name in order[:workers - len(running)]:
                running[pool.submit(waiting.pop(name)[1])] = name
                begun[name] = time.time()
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in sorted(finished, key=lambda future: running[future]):
                name = running.pop(future)
                done[name] = future.result()
                note(name, time.time() - begun[name])
                for new, job in follow(name, done).items():
                    if new in done or new in waiting or new in running.values():
                        raise FitError(f"job {new!r} queued twice")
                    waiting[new] = job
    return done


def band_list(bands):
    """Band codes as runs, such as 0 to 3, 9 to 15."""
    bands, parts = sorted(bands), []
    for band in bands:
        if parts and band == parts[-1][1] + 1:
            parts[-1][1] = band
        else:
            parts.append([band, band])
    return ", ".join(f"{low}" if low == high else f"{low}, {high}" if high == low + 1
                     else f"{low} to {high}" for low, high in parts) or "none"


class BandPlan:
    """Full stairs on the bands that calibration reads, in the order that it
    reads them, and on the neighbours of the band it ends on. Every other
    band gets the coarse stair once that set is known."""

    def __init__(self, runs, vdd, note):
        self.runs, self.vdd, self.note = runs, vdd, note
        self.asked, self.codes = set(), None

    def full_job(self, band):
        self.asked.add(band)
        # A full stair on the search path stands for the rest of that path,
        # so it goes ahead of the pump runs.
        return f"band {band}", (PATH_STAIRS * COST["band"], lambda: band_table(self.runs, band))

    def coarse_job(self, band):
        return f"coarse band {band}", (COST["coarse band"],
                                       lambda: band_table(self.runs, band, COARSE))

    def follow(self, name, done):
        if self.codes is not None or "force" not in done:
            return {}
        if name != "force" and not name.startswith("band "):
            return {}
        rows = {band: done[f"band {band}"]["table"] for band in fitting.BAND_CODES
                if f"band {band}" in done}
        base = {"vdd": self.vdd, "levels": LEVELS, "force_offset": done["force"]["plus"]}
        wanted, codes = fitting.next_band(base, rows)
        if wanted is not None:
            return {} if wanted in self.asked else dict([self.full_job(wanted)])
        self.codes = codes
        full = fitting.full_bands(codes)
        self.note(f"fit: calibration reads bands {band_list(set(codes.visited))} and ends on "
                  f"band {codes.band}, full stair on bands {band_list(full)}")
        jobs = dict(self.full_job(band) for band in full if band not in self.asked)
        jobs |= dict(self.coarse_job(band) for band in fitting.BAND_CODES if band not in full)
        return jobs


def stairs_source(measured, full, corner=None):
    """Source text of the tuning table. With corner (vdd and force_offset),
    calibration on the finished table must read full stairs alone."""
    spans = {band: max(abs(vtune - level) for vtune, level in
                       zip(measured[band]["vtune"], (vco.FULL if band in full else COARSE).levels))
             for band in measured}
    coarse = sorted(set(measured) - set(full))
    text = (f"vco bench stair deck, frequency of each window at its measured vtune interpolated "
            f"onto the levels: the full stair of {len(LEVELS)} levels on bands {band_list(full)}")
    if corner is not None:
        fit = {**corner, "levels": LEVELS,
               "bands": {str(band): row["table"] for band, row in measured.items()}}
        try:
            codes = calibration.calibrate(fit)
        except calibration.CalibrationError as exc:
            raise FitError(f"calibration on the finished table: {exc}") from exc
        unread = sorted(set(fitting.full_bands(codes)) - set(full))
        if unread:
            raise FitError(f"calibration reads bands {band_list(unread)} of the coarse stair")
        text += (f" (calibration reads bands {band_list(set(codes.visited))} and ends on band "
                 f"{codes.band})")
    if coarse:
        text += (f", a coarse stair at {', '.join(f'{level:g}' for level in COARSE.levels)} V "
                 f"on bands {band_list(coarse)}")
    text += f"; measured vtune within {1e3 * max(spans[band] for band in full):.1f} mV of its level"
    if coarse:
        text += f" ({1e3 * max(spans[band] for band in coarse):.1f} mV on the coarse stair)"
    return text


def fit(workdir, header, netlist, vdd, log=None, bands=range(16), coarse=True):
    """Model parameters at the corner of header and netlist, also written to
    workdir/fit.json. log, when given, is called with one line a finished run.
    With coarse set and all 16 bands, the bands that calibration never reads
    get the coarse stair; otherwise every band gets the full one."""
    runs = Runs(workdir, header, netlist, vdd)
    bands = list(bands)
    if not bands or any(not 0 <= band < 16 for band in bands):
        raise FitError(f"bands {bands} must be codes 0 to 15")
    workers = job_count()
    note = log or (lambda line: None)
    started, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)

    # independent runs; the pump's DC sweep falls back to gmin stepping at
    # every point at ff_cold and takes about a minute there
    jobs = {"pump_offset": (COST["pump_offset"], lambda: charge_run(runs)),
            "pump_dc":     (COST["pump_dc"], lambda: pump_dc(runs))}
    for name, (extra, nodes) in sensitivity_cases().items():
        jobs[f"tap {name}"] = (COST["tap"], lambda name=name, extra=extra, nodes=nodes:
                               short_run(runs, name, extra, nodes))
    for code in WAKE_CODES:
        jobs[f"wake code {code}"] = (COST["wake code"], lambda code=code: wake_of_code(runs, code))
    jobs |= {"vvar_settle": (COST["vvar_settle"], lambda: tap_settling(runs)),
             "pump_unit":   (COST["pump_unit"], lambda: pump_unit(runs)),
             "force":       (COST["force"], lambda: forced_offset(runs)),
             "filter_ac":   (COST["filter_ac"], lambda: filter_values(runs)),
             "cin":         (COST["cin"], lambda: tuning_input(runs))}

    # band stairs
    plan = None
    if coarse and sorted(bands) == list(fitting.BAND_CODES):
        plan = BandPlan(runs, runs.vdd, note)
        # Band search waits for the forced offset, so that run goes first.
        jobs["force"] = (PATH_STAIRS * COST["band"] + 1, jobs["force"][1])
    else:
        jobs |= {f"band {band}": (COST["band"], lambda band=band: band_table(runs, band))
                 for band in bands}

    def finished(name, seconds):
        note(f"fit: {name} done at {time.time() - started:.0f} s, {seconds:.0f} s wall")

    follow = plan.follow if plan else (lambda name, done: {})
    done = run_jobs(jobs, workers, follow, finished)

    result, source = {"vdd": runs.vdd, "levels": LEVELS}, {}
    source["vdd"] = "corner supply of the header"
    source["levels"] = "vco bench stair, 9 levels from 0.35 to 1.35 V"

    # tuning table
    full = [band for band in bands if f"band {band}" in done]
    measured = {band: done[f"band {band}" if band in full else f"coarse band {band}"]
                for band in bands}
    result["bands"] = {str(band): measured[band]["table"] for band in bands}
    result["measured_bands"] = {str(band): {key: measured[band][key] for key in ("vtune", "freq")}
                                for band in bands}
    result["stairs"] = {"full": full, "coarse": [band for band in bands if band not in full]}
    corner = {"vdd": runs.vdd, "force_offset": done["force"]["plus"]} if plan else None
    source["bands"] = stairs_source(measured, full, corner)

    # varactor taps, as fractions of their settled values
    short = {name: done[f"tap {name}"] for name in sensitivity_cases()}
    weights, taps = tap_fit(short)
    settle = done["vvar_settle"]
    fraction = fitting.fraction_deficit(settle["deficits"], weights, settle["finals"])
    deficit0, tau = fitting.single_pole(settle["time"], fraction)
    result["tap_sensitivity"] = fitting.fraction_sensitivity(weights, taps)
    source["tap_sensitivity"] = (
        f"vco bench deck, band {MID_BAND} at {MID_LEVEL:g} V for {SHORT_STOP * 1e9:g} ns, "
        f"{TAP_CURRENT * 1e9:g} nA into each filtered tap: weights "
        f"{', '.join(f'{w / 1e6:.1f}' for w in weights)} MHz/V at taps "
        f"{', '.join(f'{v:.4f}' for v in taps)} V (base {short['base']['freq'] / 1e9:.6f} GHz)")
    result["tap_tau"] = tau
    result["tap_deficit0"] = deficit0
    source["tap_tau"] = source["tap_deficit0"] = (
        f"vvar_settle bench (vvar_settle_us = {settle['settle_us']:.1f}): single pole fitted to "
        f"the missing fraction of the settled taps ("
        f"{', '.join(f'{v:.4f}' for v in settle['finals'])} V), weighted by each tap's "
        f"frequency weight")

    # detector and pump
    charge, dc, unit = done["pump_offset"], done["pump_dc"], done["pump_unit"]
    gain, zero = pump_terms(charge, unit)
    units = cp_wake.units(TRIM_CODE)
    result["iunit"] = unit["icp"] / units
    source["iunit"] = (f"cp at code 8 on the bias block's icp ({unit['iref'] * 1e6:.2f} uA), "
                       f"up and dn into {codes_bench.MID:g} V: Icp {unit['icp'] * 1e3:.4f} mA over "
                       f"{units:g} units")
    result["pump_gain"] = gain
    source["pump_gain"] = (f"pump_offset at {charge['volts']:g} V: gain_ua_per_rad = "
                           f"{gain * unit['icp'] / (2 * math.pi) * 1e6:.2f} against Icp/(2 pi) from "
                           f"cp at code 8 on the bias block's icp, Icp {unit['icp'] * 1e3:.4f} mA")
    result["zero_charge"] = zero
    source["zero_charge"] = (f"pump_offset at {charge['volts']:g} V: offset_ps_v"
                             f"{charge['volts'] * 100:.0f} = {zero * 1e12:.2f}")
    result["reset_pulse"] = fitting.reset_pulse(charge["widths"])
    source["reset_pulse"] = (f"pump_offset at {charge['volts']:g} V: up and dn both above vdd/2, "
                             f"mean of {len(charge['widths'])} cycles, "
                             f"{charge['widths'].min() * 1e12:.1f} to {charge['widths'].max() * 1e12:.1f} ps")
    result["vmin"], result["vmax"] = dc["vmin"], dc["vmax"]
    source["vmin"] = (f"cp_codes range_low_v at code 8 = {dc['vmin']:.4f}, on "
                      f"{codes_bench.I_UNIT * 1e6:g} uA with Icp {dc['icp'] * 1e3:.4f} mA")
    source["vmax"] = f"cp_codes range_high_v at code 8 = {dc['vmax']:.4f}"
    force = done["force"]
    result["force_offset"] = force["plus"]
    source["force_offset"] = (f"cp_wake force_plus_c{TRIM_CODE}_p{FORCE_TAP}_mv = "
                              f"{force['plus'] * 1e3:.2f} (minus {force['minus'] * 1e3:.2f}, "
                              f"worst error against I_unit x R_rep {force['error'] * 100:.1f} %)")
    wakes = {}
    for code in WAKE_CODES:
        wake = done[f"wake code {code}"]
        for side in ("up", "down"):
            wakes[str(wake[f"worst_{side}"])] = wake[f"wake_{side}"]
    result["wake"], worst = fitting.worst(wakes)
    source["wake"] = (f"cp_wake wake_ns = {result['wake'] * 1e9:.1f} at {worst} "
                      f"(codes {', '.join(str(code) for code in WAKE_CODES)}, en rise and force "
                      f"release, up and down)")

    # filter and tuning input
    elements, figures, frequency = done["filter_ac"]
    result |= elements
    for key in elements:
        unit_name = "kohm" if key.startswith("r") else "pf"
        source[key] = (f"filter_ac at {frequency / 1e6:g} MHz: {key}_{unit_name} = "
                       f"{figures[f'{key}_{unit_name}']:.4f}")
    result["cin"] = done["cin"]
    source["cin"] = (f"AC of vco_core's vtune at band {MID_BAND}, {MID_LEVEL:g} V, "
                     f"operating point with the tail on, 10 MHz")

    missing = [key for key in KEYS if key not in result]
    if missing:
        raise FitError(f"fit has no value for {missing}")
    result["source"] = source
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_s"] = (used.ru_utime + used.ru_stime) - (cpu.ru_utime + cpu.ru_stime)
    result["wall_s"] = time.time() - started
    (runs.workdir / "fit.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
UNITS = {"vdd": ("V", 1), "cin": ("pF", 1e12), "tap_sensitivity": ("MHz", 1e-6),
         "tap_tau": ("us", 1e6), "tap_deficit0": ("", 1), "iunit": ("uA", 1e6),
         "pump_gain": ("", 1), "zero_charge": ("ps", 1e12), "reset_pulse": ("ps", 1e12),
         "vmin": ("V", 1), "vmax": ("V", 1), "force_offset": ("mV", 1e3), "wake": ("us", 1e6),
         "r1": ("kohm", 1e-3), "c1": ("pF", 1e12), "c2": ("pF", 1e12), "r3": ("kohm", 1e-3),
         "c3": ("pF", 1e12)}


def lock_point(levels, freq):
    """Control voltage and local gain where a band reaches the target."""
    lock = fitting.crossing_level(levels, freq, TARGET)
    if lock is None or not LOCK_WINDOW[0] <= lock <= LOCK_WINDOW[1]:
        return f"{TARGET / 1e9:g} GHz outside {LOCK_WINDOW[0]:g} to {LOCK_WINDOW[1]:g} V"
    kvco = tuning.kvco(levels, freq, lock, half_span=0.05)
    return f"{TARGET / 1e9:g} GHz at {lock:.3f} V, K_vco there {kvco / 1e6:.0f} MHz/V"


def table(result):
    """Fitted values beside the bench figures they came from."""
    rows = []
    for key, (unit, scale) in UNITS.items():
        rows.append((key, f"{result[key] * scale:.4g}", unit, result["source"][key]))
    for band, freq in result["bands"].items():
        measured = result["measured_bands"][band]
        fitted = tuning.kvco(result["levels"], freq, MID_LEVEL) / 1e6
        if len(measured["vtune"]) < 3:
            bench = "coarse stair"
        else:
            bench = (f"vco kvco_b{band}_mhz_per_v = "
                     f"{tuning.kvco(measured['vtune'], measured['freq'], MID_LEVEL) / 1e6:.1f}")
        rows.append((f"band {band}", f"{freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f}", "GHz",
                     f"K_vco {fitted:.1f} MHz/V at {MID_LEVEL:g} V ({bench}); "
                     f"{lock_point(result['levels'], freq)}"))
    width = [max(len(row[k]) for row in rows) for k in range(3)]
    lines = [f"{'value':<{width[0]}}  {'fitted':>{width[1]}}  {'unit':<{width[2]}}  source"]
    lines += [f"{a:<{width[0]}}  {b:>{width[1]}}  {c:<{width[2]}}  {d}" for a, b, c, d in rows]
    lines.append(f"levels {', '.join(f'{v:g}' for v in result['levels'])} V; "
                 f"bands from {result['source']['bands']}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="fit the model to a corner's block benches")
    parser.add_argument("corner", help="tt, ss_hot, ff_cold, or a process with --temp")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--bands", help="comma-separated band codes, all 16 by default")
    parser.add_argument("--core", type=Path, default=kit.EXTRACTED,
                        help="extracted vco_core netlist, build/extracted/vco_core.spice by default")
    args = parser.parse_args()
    try:
        bands = [int(band) for band in args.bands.split(",")] if args.bands else range(16)
    except ValueError:
        parser.error(f"--bands {args.bands!r} is not a list of band codes")
    named = args.corner in kit.corners()
    label = "_".join([args.corner] + [f"{v:g}" for v in (args.temp, args.vdd) if v is not None])
    workdir = ROOT / "build" / "model-fit" / label
    header, netlist, row = kit.setup(workdir, corner=args.corner if named else None,
                                     process=None if named else args.corner,
                                     temp=args.temp, vdd=args.vdd, core=args.core)
    result = fit(workdir, header, netlist, row["vdd"], log=print, bands=bands)
    print(f"corner {label}: {row['process']}, {row['vdd']:g} V, {row['temp']:g} C, "
          f"res {row['res']}, cap {row['cap']} "
          f"(vco_core from {args.core}, other blocks from circuits/, run folder {workdir})")
    print(table(result))
    print(f"fit CPU time {result['cpu_s']:.0f} s, wall {result['wall_s']:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (FitError, kit.KitError, spice.SpiceError, tuning.TuningError,
            pump.PumpError, pfd_measure.MeasureError, cp_wake.WakeError) as exc:
        print(f"model fit failed: {exc}", file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
# vco_design.py    oscillator Hopf point, averaging and transients
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

import numpy as np

from design import kit, spice, tank, waveform

# ----------------------------------------------------------------------------
# Operating point and limits
# ----------------------------------------------------------------------------

BANDS           = 16
IREF            = 100e-6           # ivco from bias
IBUF            = 50e-6            # ibuf from bias
VTUNE_MID       = 0.47             # centre tap, share of vdd
TUNE_RANGE      = (0.35, 1.35)     # pump output range at ss_hot, V
TUNE_BAND       = 8                # band whose transients cover the tuning points
TUNE_POINTS     = 5                # tuning points of every band for the Hopf current
SWEEP_V         = 2.6              # largest differential voltage of the laws, V
RAMP_SLEW       = 13e9             # V/s of the ramp, see ramp_legs
RAMP_LEG        = SWEEP_V / RAMP_SLEW  # one ramp leg, s
RAMP_STEP       = 2e-12            # 100 steps a leg
AC_START        = 2.2e9
AC_STOP         = 4.8e9
AC_POINTS       = 53
COIL_SPAN       = 0.12             # local coil fit, share of frequency
RESONANCE_STEPS = 20
IREF_SWEEP      = (2e-6, 200e-6, 2e-6)
SLOPE_STEP      = 0.01             # V either side of zero for the pair slope
TRAN_STEP       = 5e-12            # 50 steps a cycle up to 4 GHz
TRAN_STOP       = 40e-9
TRAN_KEEP       = 20e-9            # measured span at the end of every run
TRAN_LONG       = 120e-9           # rerun of an unsettled transient
KICK            = 2e-3             # start-up current pulse, A
DRIVE_STEP      = 2e-12            # about 150 steps a cycle, see deck_drive
DRIVE_STOP      = 3e-9
DRIVE_KEEP      = 2e-9             # measured span at the end of every drive
DRIVE_PASSES    = 2                # the second drive runs at the first one's frequency
FREQ_LIMIT_PCT  = 1.0
AMP_LIMIT_PCT   = 15.0
SETTLE_PCT      = 1.0

WIRE_OUT        = "10f"
WIRE_LOCAL      = "5f"
WIRE_LONG       = "20f"


@dataclass
class Setup:
    header: Path
    netlist: Path
    row: dict
    workdir: Path
    jobs: int
    buffer: bool = False
    divider: bool = False
    bias: bool = False
    iref: float = IREF
    ibuf: float = IBUF
    source: str = "schematic"

    @property
    def vdd(self):
        return float(self.row["vdd"])


@dataclass
class Case:
    band: int
    vtune: float
    conductance: float = 0.0
    coil_conductance: float = 0.0
    core_loss: float = 0.0
    cap_small: float = 0.0
    cap_ramp0: float = 0.0
    cap_ramp_eff: float = 0.0
    cap_drive: float = 0.0
    cap_effective: float = 0.0
    f_average: float = 0.0
    hopf: float = 0.0
    inductance: float = 0.0
    f0: float = 0.0
    amp_model: float = 0.0
    f_model: float = 0.0
    grosz_ppm: float = 0.0
    f_sim: float = None
    amp_sim: float = None
    settle_pct: float = None
    tail_sim: float = None
    transient: bool = True
    notes: list = field(default_factory=list)

    def freq_error_pct(self):
        return 100.0 * (self.f_model - self.f_sim) / self.f_sim

    def amp_error_pct(self):
        return 100.0 * (self.amp_model - self.amp_sim) / self.amp_sim


class DesignError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Waveform measurement
# ----------------------------------------------------------------------------

def rising_crossings(t, v):
    return waveform.mid_crossings(t, v, error=DesignError)


def first_harmonic(t, x, freq, start, stop, per_cycle=64):
    """(2 / T) times the integral of x exp(-j w (t - start)) from start to stop.

    The span holds whole cycles of freq, sampled per_cycle times a cycle.
    """
    grid = np.linspace(start, stop, per_cycle * int(round((stop - start) * freq)) + 1)
    turn = np.exp(-2j * np.pi * freq * (grid - start))
    return complex(2 * np.trapezoid(np.interp(grid, t, x) * turn, grid) / (stop - start))


def measure_oscillation(t, v, min_cycles=8):
    """Frequency, fundamental amplitude and settling of a periodic waveform.

    The fundamental is projected over the whole cycles between the first and
    last rising crossing. Settling compares the fundamental of the first and
    second half of those cycles, in percent.
    """
    edges = rising_crossings(t, v)
    if edges.size < min_cycles + 1:
        raise DesignError(f"waveform: {max(edges.size - 1, 0)} cycles, "
                          f"at least {min_cycles} needed")
    cycles = edges.size - 1
    freq = cycles / (edges[-1] - edges[0])

    def fundamental(start, stop):
        return abs(first_harmonic(t, v, freq, start, stop))

    half = cycles // 2
    amplitude = fundamental(edges[0], edges[-1])
    first = fundamental(edges[0], edges[half])
    second = fundamental(edges[half], edges[2 * half])
    settle = 100.0 * abs(second - first) / amplitude
    return float(freq), amplitude, settle


def drive_admittance(t, v, i, freq, min_cycles=4):
    """First-harmonic admittance I_1 / V_1 of a drive at freq, complex.

    Both signals are projected on exp(-j w t) over the whole cycles that end
    at the last sample, so a current C dv/dt gives j w C and one in phase
    with v gives a positive real part.
    """
    t, (v, i) = waveform.checked(t, v, i, error=DesignError)
    if not freq > 0:
        raise DesignError("drive: no positive frequency")
    cycles = int(np.floor((t[-1] - t[0]) * freq * (1 + 1e-9)))
    if cycles < min_cycles:
        raise DesignError(f"drive: {cycles} cycles, at least {min_cycles} needed")
    start = t[-1] - cycles / freq
    volts = first_harmonic(t, v, freq, start, t[-1], per_cycle=256)
    if abs(volts) < 1e-6:
        raise DesignError("drive: no voltage at the drive frequency")
    return first_harmonic(t, i, freq, start, t[-1], per_cycle=256) / volts


def ramp_capacitance(t, v, i, legs, trim=0.05, points=261):
    """C(v) and the resistive current from a falling and a rising ramp.

    legs gives (start, stop) times of the falling and then the rising leg,
    both of the same speed. i = C dv/dt + i_dc on each leg, so the half
    difference over the slope is C and the mean is i_dc.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise DesignError("ramp: NaN or infinite samples")
    curves = []
    for start, stop in legs:
        span = stop - start
        keep = (t >= start + trim * span) & (t <= stop - trim * span)
        if np.count_nonzero(keep) < 20:
            raise DesignError(f"ramp: too few samples in {start:.3g} to {stop:.3g} s")
        leg_v, leg_i = v[keep], i[keep]
        slope = np.polyfit(t[keep], leg_v, 1)[0]
        order = np.argsort(leg_v)
        curves.append((leg_v[order], leg_i[order], slope))
    (down_v, down_i, down_slope), (up_v, up_i, up_slope) = curves
    if down_slope >= 0 or up_slope <= 0:
        raise DesignError("ramp: legs are not falling then rising")
    if abs(up_slope + down_slope) > 0.02 * up_slope:
        raise DesignError("ramp: legs differ in speed")
    low = max(down_v[0], up_v[0])
    high = min(down_v[-1], up_v[-1])
    reach = min(-low, high)
    if reach <= 0:
        raise DesignError("ramp: legs do not span zero")
    grid = np.linspace(-reach, reach, points)
    falling = np.interp(grid, down_v, down_i)
    rising = np.interp(grid, up_v, up_i)
    capacitance = (rising - falling) / (up_slope - down_slope)
    return grid, capacitance, 0.5 * (rising + falling)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def band_bits(band):
    if not 0 <= band < BANDS:
        raise DesignError(f"band {band} outside 0 to {BANDS - 1}")
    return [(band >> bit) & 1 for bit in range(4)]


def _preamble(setup, title, options=""):
    # The default reltol let one transient of a cap_var_lvt draft core stop
    # with a time step too small, so every deck runs at 1e-4.
    return [f"* {title}",
            f".include {setup.header}",
            f".include {setup.netlist}",
            f".options method=trap reltol=1e-4{' ' + options if options else ''}"]


def _core(setup, band, vtune, iref=None, biased=False):
    lines = ["Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             f"Cw_iref iref 0 {WIRE_LONG}",
             f"Vtune vtune 0 {vtune:.6g}",
             f"Cw_vtune vtune 0 {WIRE_LONG}",
             "Xvbias f1 f2 f3 t1 vdd 0 varactor_bias"]

    # bias block, or ideal sources at its currents for the model sweeps
    if biased:
        lines += ["Xbias en ivco icp ibuf vdd 0 bias",
                  "Vsense ivco iref 0",
                  f"Cw_ivco ivco 0 {WIRE_LONG}",
                  "Vsbuf ibuf ibuf_in 0",
                  f"Cw_ibuf ibuf 0 {WIRE_LONG}",
                  f"Cw_icp icp 0 {WIRE_LONG}",
                  "XMicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 "
                  "ad=1.45 as=1.45 pd=10.58 ps=10.58"]
        if not setup.buffer:
            lines += ["XMibuf ibuf_in ibuf_in 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 "
                      "ad=1.45 as=1.45 pd=10.58 ps=10.58"]
    else:
        lines += [f"Iref vdd iref {setup.iref if iref is None else iref:.6g}",
                  f"Ibuf vdd ibuf_in {setup.ibuf:.6g}"]
        if not setup.buffer:
            lines += ["Rbuf ibuf_in 0 1k"]

    for bit, level in enumerate(band_bits(band)):
        lines.append(f"Vb{bit} b{bit} 0 {'{vdd}' if level else '0'}")
    lines += ["Xcore outp outn vtune f1 f2 f3 t1 b0 b1 b2 b3 iref en vdd 0 vco_core",
              f"Cw_outp outp 0 {WIRE_OUT}",
              f"Cw_outn outn 0 {WIRE_OUT}"]

    # buffer and first divider as load
    if setup.buffer:
        lines += ["Xbuf outp outn ck ckb ibuf_in en vdd 0 cml2cmos",
                  f"Cw_ck ck 0 {WIRE_LOCAL}",
                  f"Cw_ckb ckb 0 {WIRE_LOCAL}"]
        if setup.divider:
            lines += ["Vrst rst 0 0",
                      "Xdiv ck q rst vdd 0 tspc_div2",
                      f"Cw_q q 0 {WIRE_LOCAL}"]
    return lines


def deck_bias(setup):
    lines = _preamble(setup, "vco_design bias operating point")
    lines += _core(setup, 0, VTUNE_MID * setup.vdd, biased=True)
    lines += ["Vct ct 0 {vdd}", "Xcoil outp outn ct coil_pi"]
    lines += _control(["op",
                       "let ivco = i(vsense)", "let ibuf = i(vsbuf)",
                       "let tail = -i(vct)",
                       "print ivco", "print ibuf", "print tail"])
    return "\n".join(lines)


def _control(body):
    return [".control", "set num_threads=1", "set wr_singlescale"] + body + [".endc", ".end", ""]


# At -40 C plain Newton fails at every point of the DC sweeps before gmin
# stepping finds it. Below 0 C the sweeps therefore go straight to gmin
# stepping (noopiter), which took a third off the CPU of the ff_cold pair
# sweeps with the same values. At 27 C the same option cost 60 % more.
COLD_DC_OPTIONS = "noopiter"

# KLU gave the same drive capacitance as the default solver to 1e-10 at
# ff_cold, for 11 % less CPU. In the oscillator transients it saved 13 to 17 %
# and moved the measured amplitude by up to 3e-5 of its value and the frequency
# by up to 2e-6, so amp_error_pct can differ by 0.003 from a default-solver
# run. It stays off the AC and ramp decks, where it saved nothing.
TRAN_OPTIONS = "klu"


def _dc_options(setup):
    return COLD_DC_OPTIONS if float(setup.row.get("temp", 27)) < 0 else ""


def deck_tail(setup):
    start, stop, step = IREF_SWEEP
    lines = _preamble(setup, "vco_design tail current against iref", _dc_options(setup))
    lines += _core(setup, 0, VTUNE_MID * setup.vdd)
    lines += ["Vct ct 0 {vdd}", "Xcoil outp outn ct coil_pi"]
    lines += _control([f"dc Iref {start:.6g} {stop:.6g} {step:.6g}",
                       "let tail = -i(vct)",
                       "wrdata tail.dat tail v(outp) v(outn)"])
    return "\n".join(lines)


PAIR_PARTS = ("law", "plus", "minus")


def deck_pair(setup, vcm, part):
    """One of the pair's three sweeps, run as separate decks side by side."""
    start, stop, step = IREF_SWEEP
    control = {"law": 0, "plus": SLOPE_STEP, "minus": -SLOPE_STEP}[part]
    lines = _preamble(setup, f"vco_design pair current law, {part}", _dc_options(setup))
    lines += _core(setup, 0, VTUNE_MID * setup.vdd)
    lines += [f"Vctl ctl 0 {control:.6g}",
              f"Bp outp 0 V = {vcm:.6g} + v(ctl)/2",
              f"Bn outn 0 V = {vcm:.6g} - v(ctl)/2"]
    if part == "law":
        sweep = f"dc Vctl {-SWEEP_V:.6g} {SWEEP_V:.6g} 0.01"
    else:
        sweep = f"dc Iref {start:.6g} {stop:.6g} {step:.6g}"
    lines += _control([sweep,
                       "let id = (i(bn) - i(bp))/2",
                       f"wrdata pair_{part}.dat id"])
    return "\n".join(lines)


def deck_coil(setup):
    lines = _preamble(setup, "vco_design coil admittance")
    lines += ["Vct ct 0 {vdd}",
              "Xcoil outp outn ct coil_pi",
              "Vp outp 0 dc {vdd} ac 0.5",
              "Vn outn 0 dc {vdd} ac 0.5 180"]
    lines += _control([f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
                       "let y = (i(vn) - i(vp))/2",
                       "let yr = real(y)", "let yi = imag(y)",
                       "wrdata coil.dat yr yi"])
    return "\n".join(lines)


def ramp_legs():
    # Legs of about 0.2 ns are needed because the varactor gates recharge
    # through their 50 kOhm bias resistors in tens of ns, and a slower ramp
    # reads part of the coupling capacitance as tank capacitance. The slew
    # stays at 13 V/ns whatever the sweep, so a wider sweep reads the same
    # law inside the narrower one.
    return ((RAMP_LEG, 3 * RAMP_LEG), (3 * RAMP_LEG, 5 * RAMP_LEG))


def deck_core(setup, band, vtune, vcm, tag, ramp=True):
    """Small-signal admittance at the operating point, then the ramp if asked."""
    return deck_band(setup, band, [(vtune, tag, ramp)], vcm)


def deck_band(setup, band, points, vcm):
    """deck_core for every (vtune, tag, ramp) of one band in one deck.

    Loading the kit's devices costs more than an AC sweep, so the tuning
    points of a band share one deck and step vtune with alter. Every analysis
    still starts from its own operating point.
    """
    leg = RAMP_LEG
    times = [0, leg, 3 * leg, 5 * leg]
    levels = [0, SWEEP_V, -SWEEP_V, SWEEP_V]
    pwl_p = " ".join(f"{t:.6g} {vcm + x / 2:.6g}" for t, x in zip(times, levels))
    pwl_n = " ".join(f"{t:.6g} {vcm - x / 2:.6g}" for t, x in zip(times, levels))
    tags = ", ".join(tag for _, tag, _ in points)
    ramps = any(ramp for _, _, ramp in points)
    lines = _preamble(setup, f"vco_design core admittance{' and ramp' if ramps else ''}, {tags}")
    lines += _core(setup, band, points[0][0])
    lines += [f"Vp outp 0 dc {vcm:.6g} ac 0.5 pwl({pwl_p})",
              f"Vn outn 0 dc {vcm:.6g} ac 0.5 180 pwl({pwl_n})"]
    body = []
    for index, (vtune, tag, ramp) in enumerate(points):
        if index:
            body.append(f"alter vtune dc = {vtune:.6g}")
        body += [f"ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
                 "let y = (i(vn) - i(vp))/2",
                 "let yr = real(y)", "let yi = imag(y)",
                 f"wrdata core_{tag}.dat yr yi"]
        if ramp:
            body += [f"tran {RAMP_STEP:.6g} {5 * leg:.6g} 0 {RAMP_STEP:.6g}",
                     "let vd = v(outp) - v(outn)",
                     "let id = (i(vn) - i(vp))/2",
                     f"wrdata ramp_{tag}.dat vd id"]
    lines += _control(body)
    return "\n".join(lines)


def deck_drive(setup, band, vtune, amplitude, freq, tag):
    """The core and coil driven across the tank at the averaged point."""
    return deck_drives(setup, [(band, vtune, amplitude, freq, tag)])


def deck_drives(setup, drives):
    """deck_drive for every (band, vtune, amplitude, freq, tag), one after another.

    The drive is a floating differential sinusoid, so the outputs' common mode
    stays free on the coil's centre tap and moves at twice the frequency as it
    does in oscillation (about 0.2 V at band 0, tt). The single-ended varactor
    and bank capacitances turn that motion into fundamental current, which the
    ramp, with its common mode held, cannot see. Sense sources give the coil's
    own current, which is taken out, so what remains is the core's.

    Trap integration reads the capacitance slightly high at a long step. A
    3 ps step moved C1d of band 0 at ss_hot up by 0.5 fF against 0.2 fF at
    2 ps (both from 1 ps), so the step stays at 2 ps.

    The drives share one deck to load the kit's devices once. Every drive
    after the first sets the band bits, vtune and the sinusoid with alter,
    and its transient starts from its own operating point.
    """
    band, vtune, amplitude, freq, _ = drives[0]
    tags = ", ".join(tag for *_, tag in drives)
    lines = _preamble(setup, f"vco_design drive at the averaged point, {tags}", TRAN_OPTIONS)
    lines += _core(setup, band, vtune)
    lines += ["Vct ct 0 {vdd}", "Xcoil cp cn ct coil_pi",
              "Vsp outp cp 0", "Vsn outn cn 0",
              f"Vdrive outp outn sin(0 {amplitude:.6g} {freq:.6g})",
              ".save v(outp) v(outn) i(vdrive) i(vsp) i(vsn)"]
    body = []
    for index, (band, vtune, amplitude, freq, tag) in enumerate(drives):
        if index:
            body += [f"alter vb{bit} dc = {setup.vdd * level:.6g}"
                     for bit, level in enumerate(band_bits(band))]
            body += [f"alter vtune dc = {vtune:.6g}",
                     f"alter @vdrive[sin] = [ 0 {amplitude:.6g} {freq:.6g} ]"]
        body += [f"tran {DRIVE_STEP:.6g} {DRIVE_STOP:.6g} {DRIVE_STOP - DRIVE_KEEP:.6g} "
                 f"{DRIVE_STEP:.6g}",
                 "let vd = v(outp) - v(outn)",
                 "let id = -i(vdrive)",
                 "let ic = (i(vsp) - i(vsn))/2",
                 f"wrdata drive_{tag}.dat vd id ic"]
    lines += _control(body)
    return "\n".join(lines)


def deck_transient(setup, band, vtune, vcm, tag, stop=TRAN_STOP):
    lines = _preamble(setup, f"vco_design oscillator transient, {tag}", TRAN_OPTIONS)
    lines += _core(setup, band, vtune, biased=setup.bias)
    # A short current pulse starts the oscillation. An .ic across the coil
    # would set a large inductor current at the operating point instead.
    lines += ["Vct ct 0 {vdd}", "Xcoil outp outn ct coil_pi",
              f"Ikick outn outp pulse(0 {KICK:.6g} 0 20p 20p 100p 1)",
              ".save v(outp) v(outn) i(vct)"]
    lines += _control([f"tran {TRAN_STEP:.6g} {stop:.6g} {stop - TRAN_KEEP:.6g} {TRAN_STEP:.6g}",
                       "let vd = v(outp) - v(outn)",
                       "let tail = -i(vct)",
                       f"wrdata tran_{tag}.dat vd tail"])
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run(setup, deck, name):
    spice.run(deck, setup.workdir, name)


def _parallel(setup, jobs):
    with ThreadPoolExecutor(max_workers=setup.jobs) as pool:
        for future in [pool.submit(_run, setup, deck, name) for deck, name in jobs]:
            future.result()


def _read(setup, name, columns):
    return spice.read_wrdata(setup.workdir / name, columns)


def tag_of(band, vtune):
    return f"b{band:02d}_v{int(round(vtune * 1000)):04d}"


def tuning_points(vdd):
    mid = VTUNE_MID * vdd
    points = np.linspace(*TUNE_RANGE, TUNE_POINTS)
    points[np.argmin(np.abs(points - mid))] = mid
    return [float(vtune) for vtune in points]


def cases(setup):
    """Every band at every tuning point; transients at mid-tune and along TUNE_BAND."""
    mid = VTUNE_MID * setup.vdd
    return [Case(band, vtune, transient=vtune == mid or band == TUNE_BAND)
            for band in range(BANDS) for vtune in tuning_points(setup.vdd)]


def transients(setup, runs, vcm):
    """Run and measure the transients; an unsettled one is run again, longer.

    A case still unsettled after TRAN_LONG keeps its settle figure above
    SETTLE_PCT, which misses() reports and the bench counts as a failure.
    """
    def measure(cases, suffix, stop):
        _parallel(setup, [(deck_transient(setup, c.band, c.vtune, vcm,
                                          tag_of(c.band, c.vtune) + suffix, stop),
                           f"tran_{tag_of(c.band, c.vtune)}{suffix}") for c in cases])
        for case in cases:
            t, wave = _read(setup, f"tran_{tag_of(case.band, case.vtune)}{suffix}.dat",
                            ["vd", "tail"])
            case.f_sim, case.amp_sim, case.settle_pct = measure_oscillation(t, wave["vd"])
            case.tail_sim = float(np.mean(wave["tail"]))

    measure(runs, "", TRAN_STOP)
    unsettled = [c for c in runs if c.settle_pct > SETTLE_PCT]
    if unsettled:
        measure(unsettled, "_long", TRAN_LONG)
        for case in unsettled:
            case.notes.append(f"run to {TRAN_LONG * 1e9:g} ns")


def resonance(admittance, coil_at, tag):
    """Frequency where the local coil fit resonates with the core's AC capacitance.

    Returns the frequency and the core capacitance there. The iteration starts
    at the middle of the AC sweep and must settle to 1e-9 within
    RESONANCE_STEPS steps.
    """
    freq = np.sqrt(AC_START * AC_STOP)
    for _ in range(RESONANCE_STEPS):
        _, _, core_c = admittance(freq)
        local_l, local_c = coil_at(freq)
        if not core_c + local_c > 0:
            raise DesignError(f"core {tag}: no positive capacitance at {freq / 1e9:.4g} GHz")
        found = 1 / (2 * np.pi * np.sqrt(local_l * (core_c + local_c)))
        if abs(found - freq) <= 1e-9 * found:
            return float(found), float(admittance(found)[2])
        freq = found
    raise DesignError(f"core {tag}: resonance did not settle in {RESONANCE_STEPS} steps")


def average(case, admittance, coil_at, law_v, law_i, freq, core_capacitance):
    """Averaged amplitude and frequency of one case, with the Groszkowski shift.

    core_capacitance(A) is the core's first-harmonic capacitance at amplitude
    A; the conductance is taken at the averaged frequency, so both are
    iterated together.
    """
    for _ in range(4):
        coil_g, core_g, _ = admittance(freq)
        conductance = coil_g + core_g
        amplitude = tank.averaged_amplitude(law_v, law_i, conductance)
        local_l, local_c = coil_at(freq)
        capacitance = core_capacitance(amplitude) + local_c
        if not capacitance > 0:
            raise DesignError(f"band {case.band} at {case.vtune:.3f} V: no positive capacitance")
        freq = 1 / (2 * np.pi * np.sqrt(local_l * capacitance))
    shift = tank.groszkowski_shift(law_v, law_i, amplitude, 2 * np.pi * freq, capacitance)
    case.inductance = local_l
    case.cap_effective = capacitance - local_c
    case.conductance = conductance
    case.amp_model = amplitude
    case.f_average = freq
    case.grosz_ppm = 1e6 * shift
    case.f_model = freq * (1 + shift)


def analyse(setup, with_transients=True):
    """Build the tank model at the corner, predict, and run the transients."""
    bias_tail = None
    if setup.bias:
        found, _ = spice.run(deck_bias(setup), setup.workdir, "bias",
                             expect=["ivco", "ibuf", "tail"])
        if not 0.2 * IREF < found["ivco"] < 5 * IREF:
            raise DesignError(f"bias gives {found['ivco'] * 1e6:.3g} uA of ivco")
        setup.iref, setup.ibuf = found["ivco"], found["ibuf"]
        bias_tail = found["tail"]

    _parallel(setup, [(deck_tail(setup), "tail"), (deck_coil(setup), "coil")])

    # operating point
    iref_axis, tail_data = _read(setup, "tail.dat", ["tail", "outp", "outn"])
    tails = tail_data["tail"]
    tail_nominal = float(np.interp(setup.iref, iref_axis, tails))
    vcm = float(np.interp(setup.iref, iref_axis, 0.5 * (tail_data["outp"] + tail_data["outn"])))
    if tail_nominal <= 0 or not np.all(np.isfinite(tails)):
        raise DesignError("tail sweep: no tail current")

    # coil
    coil_freq, coil = _read(setup, "coil.dat", ["yr", "yi"])
    coil_y = coil["yr"] + 1j * coil["yi"]
    inductance, coil_cap = tank.fit_coil(coil_freq, coil_y)

    # pair law and slope against tail
    _parallel(setup, [(deck_pair(setup, vcm, part), f"pair_{part}") for part in PAIR_PARTS])
    law_v, law = _read(setup, "pair_law.dat", ["id"])
    law_v, law_i = tank.check_curve(law_v, law["id"], "pair current law", min_points=50)
    slope_nominal = tank.slope_at_origin(law_v, law_i)
    sweep_axis, plus = _read(setup, "pair_plus.dat", ["id"])
    _, minus = _read(setup, "pair_minus.dat", ["id"])
    slopes = (plus["id"] - minus["id"]) / (2 * SLOPE_STEP)
    slope_tails = np.interp(sweep_axis, iref_axis, tails)

    # core admittance, and the capacitance law where a transient follows
    chosen = cases(setup)
    _parallel(setup, [(deck_band(setup, band,
                                 [(c.vtune, tag_of(c.band, c.vtune), c.transient)
                                  for c in chosen if c.band == band], vcm),
                       f"core_b{band:02d}") for band in range(BANDS)])

    def coil_at(freq):
        near = np.abs(coil_freq - freq) <= COIL_SPAN * freq
        return tank.fit_coil(coil_freq[near], coil_y[near])

    small_signal = {}
    for case in chosen:
        tag = tag_of(case.band, case.vtune)
        core_freq, core = _read(setup, f"core_{tag}.dat", ["yr", "yi"])

        # The core's AC conductance holds the pair's own slope, which the
        # current law already carries, so it is taken out of the tank loss.
        def admittance(freq, core_freq=core_freq, core=core):
            omega = 2 * np.pi * freq
            coil_g = tank.interpolate(coil_freq, coil_y.real, freq)
            core_g = tank.interpolate(core_freq, core["yr"], freq) - slope_nominal
            core_c = tank.interpolate(core_freq, core["yi"], freq) / omega
            return coil_g, core_g, core_c
        small_signal[tag] = admittance

        # Hopf point at the small-signal resonance
        case.f0, case.cap_small = resonance(admittance, coil_at, tag)
        coil_g, core_g, _ = admittance(case.f0)
        case.coil_conductance, case.core_loss = coil_g, core_g
        case.conductance = coil_g + core_g
        case.hopf = tank.hopf_current(slope_tails, slopes, case.conductance)

        # Only the cases with a transient are averaged. The others set no
        # printed figure beyond their Hopf current, so they run no ramp.
        if not case.transient:
            continue
        t, ramp = _read(setup, f"ramp_{tag}.dat", ["vd", "id"])
        cap_v, cap, _ = ramp_capacitance(t, ramp["vd"], ramp["id"], ramp_legs())
        cap_v, cap = tank.check_curve(cap_v, cap, f"capacitance law {tag}", min_points=50)
        case.cap_ramp0 = float(np.interp(0.0, cap_v, cap))
        average(case, admittance, coil_at, law_v, law_i, case.f0,
                lambda amplitude, v=cap_v, c=cap: tank.effective_capacitance(v, c, amplitude))
        case.cap_ramp_eff = case.cap_drive = case.cap_effective
        if case.amp_model == 0:
            case.notes.append("below Hopf")

    # The ramp holds the common mode, so the frequency is averaged again with
    # the first-harmonic capacitance of a drive that leaves it free.
    driven = [c for c in chosen if c.transient and c.amp_model > 0]
    for step in range(DRIVE_PASSES):
        groups = [driven[first::setup.jobs] for first in range(setup.jobs)]
        _parallel(setup, [(deck_drives(setup, [(c.band, c.vtune, c.amp_model, c.f_average,
                                                tag_of(c.band, c.vtune) + f"_d{step}")
                                               for c in group]),
                           f"drive_d{step}_{index}") for index, group in enumerate(groups) if group])
        for case in driven:
            tag = tag_of(case.band, case.vtune)
            t, wave = _read(setup, f"drive_{tag}_d{step}.dat", ["vd", "id", "ic"])
            core_y = drive_admittance(t, wave["vd"], wave["id"] - wave["ic"], case.f_average)
            case.cap_drive = core_y.imag / (2 * np.pi * case.f_average)
            if not case.cap_drive > 0:
                raise DesignError(f"drive {tag}: no positive core capacitance")
            average(case, small_signal[tag], coil_at, law_v, law_i, case.f_average,
                    lambda amplitude, c=case.cap_drive: c)

    # transients
    if with_transients:
        transients(setup, driven, vcm)

    return {"corner": setup.row, "vcm": vcm, "inductance": inductance,
            "coil_cap": coil_cap, "tail": tail_nominal, "slope": slope_nominal,
            "cases": chosen, "buffer": setup.buffer, "divider": setup.divider,
            "tail_design": float(np.interp(IREF, iref_axis, tails)),
            "bias": setup.bias, "iref": setup.iref, "bias_tail": bias_tail,
            "source": setup.source}


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def worst_hopf(result):
    """Case of the highest Hopf current over every band and tuning point."""
    if not result["cases"]:
        raise DesignError("no cases")
    found = {(c.band, round(c.vtune, 6)) for c in result["cases"]}
    points = tuning_points(float(result["corner"]["vdd"]))
    absent = [(band, vtune) for band in range(BANDS) for vtune in points
              if (band, round(vtune, 6)) not in found]
    if absent:
        raise DesignError(f"no Hopf current for {len(absent)} of {BANDS * len(points)} "
                          f"band and tuning points, first band {absent[0][0]} "
                          f"at {absent[0][1]:.3f} V")
    worst = max(result["cases"], key=lambda c: c.hopf)
    if not worst.hopf > 0:
        raise DesignError("no positive Hopf current")
    return worst


def misses(case):
    marks = []
    if case.f_sim is None:
        marks.append("no transient")
        return marks
    if abs(case.freq_error_pct()) > FREQ_LIMIT_PCT:
        marks.append("FREQ MISS")
    if abs(case.amp_error_pct()) > AMP_LIMIT_PCT:
        marks.append("AMP MISS")
    if case.settle_pct is None or not case.settle_pct <= SETTLE_PCT:
        marks.append("NOT SETTLED")
    return marks


def _span(values, scale):
    values = [v * scale for v in values if v is not None]
    return f"{min(values):8.3f} to {max(values):.3f}" if values else "       -"


def report(result):
    row = result["corner"]
    worst = worst_hopf(result)
    ratio = result["tail"] / worst.hopf
    nan = float("nan")
    lines = [f"Corner {row['name']} (process {row['process']}, {float(row['vdd']):g} V, "
             f"{float(row['temp']):g} C), {result['source']}",
             "",
             f"  L_t over the sweep   {result['inductance'] * 1e9:8.4f} nH",
             f"  coil capacitance     {result['coil_cap'] * 1e15:8.2f} fF",
             f"  output common mode   {result['vcm']:8.4f} V",
             f"  pair slope at 0      {result['slope'] * 1e3:8.3f} mS",
             f"  ivco into iref       {result['iref'] * 1e6:8.2f} uA "
             f"({'bias block' if result['bias'] else 'ideal source'})",
             f"  tail current         {result['tail'] * 1e3:8.3f} mA",
             f"  tail at bias op      "
             f"{'       -' if result['bias_tail'] is None else format(result['bias_tail'] * 1e3, '8.3f')} mA",
             f"  Hopf current         {worst.hopf * 1e3:8.3f} mA (worst, band {worst.band} "
             f"at {worst.vtune:.3f} V)",
             f"  tail over Hopf       {ratio:8.3f}",
             f"  same at 100 uA ivco  {result['tail_design'] / worst.hopf:8.3f}",
             f"  mean tail in runs    {_span([c.tail_sim for c in result['cases']], 1e3)} mA",
             f"  buffer load          {'cml2cmos' if result['buffer'] else 'absent'}"
             f"{' with tspc_div2' if result['divider'] else ''}",
             ""]
    lines.append(f"{'band':>4} {'vtune':>6} {'L_t nH':>7} {'R_t ohm':>7} {'C0 fF':>7} "
                 f"{'C0r fF':>7} {'C1r fF':>7} {'C1d fF':>7} {'f0 GHz':>7} {'hopf mA':>7} {'f_kbm GHz':>9} "
                 f"{'f_sim GHz':>9} {'err %':>6} {'A_kbm V':>7} {'A_sim V':>7} "
                 f"{'err %':>6} {'settle %':>8}  notes")
    for c in [c for c in result["cases"] if c.transient]:
        sim = c.f_sim is not None
        lines.append(
            f"{c.band:>4} {c.vtune:6.3f} {c.inductance * 1e9:7.4f} {1 / c.conductance:7.1f} "
            f"{c.cap_small * 1e15:7.1f} {c.cap_ramp0 * 1e15:7.1f} {c.cap_ramp_eff * 1e15:7.1f} "
            f"{c.cap_drive * 1e15:7.1f} {c.f0 / 1e9:7.4f} "
            f"{c.hopf * 1e3:7.3f} {c.f_model / 1e9:9.4f} "
            f"{(c.f_sim / 1e9 if sim else nan):9.4f} "
            f"{(c.freq_error_pct() if sim else nan):6.2f} "
            f"{c.amp_model:7.3f} {(c.amp_sim if sim else nan):7.3f} "
            f"{(c.amp_error_pct() if sim else nan):6.2f} "
            f"{(c.settle_pct if sim else nan):8.2f}  "
            + " ".join(misses(c) + c.notes))
    lines.append("")
    points = sorted({c.vtune for c in result["cases"]})
    lines.append("Hopf current in mA, every band and tuning point")
    lines.append("  band " + " ".join(f"{v:7.3f}" for v in points))
    for band in range(BANDS):
        hopf = {c.vtune: c.hopf for c in result["cases"] if c.band == band}
        lines.append(f"  {band:4d} " + " ".join(f"{hopf[v] * 1e3:7.3f}" if v in hopf
                                                 else "      -" for v in points))
    lines.append("")
    tuning = sorted([c for c in result["cases"] if c.band == TUNE_BAND], key=lambda c: c.vtune)
    lines.append(f"Tuning curve of band {TUNE_BAND}")
    for c in tuning:
        sim = f"{c.f_sim / 1e9:.4f}" if c.f_sim else "-"
        lines.append(f"  vtune {c.vtune:5.3f} V   f_kbm {c.f_model / 1e9:.4f} GHz   "
                     f"f_sim {sim} GHz")
    lines += ["",
              "C0 is the core capacitance from AC at the operating point and C0r from the ramp.",
              "C1r is the first-harmonic capacitance at A_kbm from the ramp law, with the common",
              "mode held; C1d the same from a drive that leaves the common mode free on the coil,",
              "which f_kbm uses.",
              "Amplitudes are the fundamental of v(outp) - v(outn), peak.",
              f"Limits: {FREQ_LIMIT_PCT:g} % frequency, {AMP_LIMIT_PCT:g} % amplitude, "
              "tail over Hopf at least 2 at ss_hot."]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------

def _has_subckt(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def make_setup(workdir, corner=None, process=None, temp=None, netlist=None, jobs=None, vdd=None,
               core=None):
    workdir = Path(workdir)
    cells = ["coil_pi", "varactor_bias", "vco_core"] + [name for name in ("cml2cmos", "tspc_div2", "bias")
                                       if (kit.ROOT / "circuits" / f"{name}.sp").is_file()]
    header, cells_file, row = kit.setup(workdir, corner=corner, process=process, temp=temp,
                                        vdd=vdd, cells=cells, core=core)
    if netlist is not None:
        cells_file = Path(netlist).resolve()
        if not cells_file.is_file():
            raise DesignError(f"missing netlist {cells_file}")
    text = Path(cells_file).read_text()
    for name in ("coil_pi", "varactor_bias", "vco_core"):
        if not _has_subckt(text, name):
            raise DesignError(f"netlist {cells_file} has no subcircuit {name}")
    vdd = float(row["vdd"])
    jobs = jobs or int(os.environ.get("WRAP_JOBS", "2"))
    return Setup(header=Path(header).resolve(), netlist=Path(cells_file).resolve(), row=row,
                 workdir=workdir, jobs=max(1, jobs),
                 buffer=_has_subckt(text, "cml2cmos"), bias=_has_subckt(text, "bias"),
                 divider=_has_subckt(text, "cml2cmos") and _has_subckt(text, "tspc_div2"),
                 source=("vco_core extracted" if re.search(r"^\*\s*vco_core, extracted", text,
                                                         re.IGNORECASE | re.MULTILINE)
                         else "schematic"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hopf point and averaging of the oscillator")
    parser.add_argument("--corner", help="tt, ss_hot or ff_cold")
    parser.add_argument("--process", help="process with --temp, for example ss")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--netlist", help="cell netlist to use in place of circuits/")
    parser.add_argument("--core", help="extracted vco_core to use in place of its schematic")
    parser.add_argument("--workdir", help="run folder")
    parser.add_argument("--no-transient", action="store_true")
    args = parser.parse_args(argv)
    if args.corner is None and args.process is None:
        args.corner = "tt"
    name = args.corner or args.process + ("" if args.temp is None else f"_{args.temp:g}")
    workdir = Path(args.workdir or ROOT / "build" / "vco_design" / name)
    try:
        setup = make_setup(workdir, corner=args.corner, process=args.process, temp=args.temp,
                           netlist=args.netlist, core=args.core)
        result = analyse(setup, with_transients=not args.no_transient)
    except (kit.KitError, spice.SpiceError, tank.ModelError, DesignError) as exc:
        print(f"vco_design: {exc}", file=sys.stderr)
        return 1
    text = report(result)
    (workdir / "vco_design.txt").write_text(text)
    print(text, end="")
    runs = [c for c in result["cases"] if c.transient]
    failed = [c for c in runs if misses(c)]
    if failed:
        print(f"{len(failed)} of {len(runs)} transient cases miss the averaging limits.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

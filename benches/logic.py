#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    wrap_ctrl closed around the fitted model
# ----------------------------------------------------------------------------
import argparse
import copy
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import calibration, kit, logic, spice  # noqa: E402
from model import deck  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------
# Windows are shortened by register writes; trim_target scales with the trim
# window. The taps start settled, so a short vvar wait calibrates as the
# full one does.
VVAR_WAIT     = 64
PUMP_WAIT     = 96
SEARCH_WINDOW = 512
TRIM_WINDOW   = 2048
TRIM_TARGET   = round(logic.register_default("trim_target") * TRIM_WINDOW
                      / logic.register_default("trim_window"))
LOCK_WINDOWS  = 4
SETTLE        = 256
WAKE_MIN      = 16
DECIDE        = 4            # cycles of the neighbour decision
NEAREST       = 20           # cycles of each nearest-code search
FIRST_WINDOW  = 5            # cycles from the divider's release to the first lock window
RESET_CYCLES  = 3
FIRST_WRITE   = RESET_CYCLES + 3
STANDBY_SPAN  = 300
LOCK_TIMEOUT  = 40           # lock windows allowed for acquisition
JUMP          = 3.2          # counts a window of the reference frequency jump
OFFSETS_PS    = [-300, -60, -15, 0, 15, 60, 300]   # locked fb edge after the logic's reference edge
LOCK_LOW      = 0.60         # V, lock voltage after calibration, with the
LOCK_HIGH     = 1.00         # rule's 0.66 to 0.95 V and the count rounding
# A finished run takes about 0.3 ms of CPU a reference cycle. The guard stops
# a run whose time step has collapsed; every run is bounded by its cycles.
GUARD_BASE    = 120          # s
GUARD_CYCLE   = 8e-3         # s a reference cycle
JOBS          = 2            # parallel cases unless WRAP_JOBS sets them
RETRY_STEP    = 2e-9         # s, largest time step of a run tried again
COSIM_FAULTS  = r"event is in the past|impossible delay|queue overflow|requested output in the past"

# register addresses and control bits
CONTROL, VVAR, PUMP, SEARCH, TRIM, TARGET, LOCK, CODES = 0, 1, 2, 3, 4, 5, 6, 7
OVERRIDE, VALID_SET, RECAL = 1, 2, 4

SIGNALS = (["vtune", "lock", "loss", "cal_valid", "cal_fail", "en_pfd", "en_cp", "en_vco",
            "en_bias", "hold", "force_tap", "offp", "offn", "div_rst"]
           + [f"{name}{bit}" for name in ("band", "trim", "tap") for bit in range(4)])


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def setup_writes(target=TRIM_TARGET):
    registers = [(VVAR, VVAR_WAIT), (SEARCH, SEARCH_WINDOW), (TRIM, TRIM_WINDOW),
                 (TARGET, target), (LOCK, LOCK_WINDOWS), (PUMP, PUMP_WAIT)]
    return [(FIRST_WRITE + 2 * k, address, data) for k, (address, data) in enumerate(registers)]


def steps():
    """(name, first cycle, cycles) of each calibration step after reset.

    The sequencer starts the vvar wait on the fifth reference edge: rst_n
    rises before edge 3 and its synchroniser releases the logic after edge 4.
    """
    lengths = ([("vvar wait", VVAR_WAIT), ("oscillator start", SETTLE)]
               + [(f"search {mask}", SETTLE + SEARCH_WINDOW) for mask in (8, 4, 2, 1)]
               + [("pair low", SETTLE + SEARCH_WINDOW), ("pair high", SETTLE + SEARCH_WINDOW),
                  ("decide", DECIDE), ("coarse up", SETTLE + SEARCH_WINDOW),
                  ("coarse down", SETTLE + SEARCH_WINDOW), ("predict", NEAREST),
                  ("trim up", SETTLE + TRIM_WINDOW), ("trim down", SETTLE + TRIM_WINDOW),
                  ("select", NEAREST), ("closure", SETTLE), ("pump start", PUMP_WAIT)])
    table, start = [], RESET_CYCLES + 2
    for name, length in lengths:
        table.append((name, start, length))
        start += length
    table.append(("lock", start, (LOCK_WINDOWS + 1) * SEARCH_WINDOW + FIRST_WINDOW))
    return table


def locked_cycle():
    """End of the lock step, where a calibration that locks has lock set."""
    name, start, length = steps()[-1]
    return start + length


def calibration_cycles():
    return locked_cycle() + LOCK_TIMEOUT * SEARCH_WINDOW


def lock_after(cycle):
    """Stop condition: lock set after the reference edge of cycle.

    ngspice stops when every condition of a stop line holds, so a case in
    which lock was set before cycle runs on until the logic sets it again.
    """
    return f"v(lock) > 0.9 when time > {deck.ref_edge(cycle):.6e}"


# ----------------------------------------------------------------------------
# Fitted tables moved so that the target falls where a case needs it
# ----------------------------------------------------------------------------
def scaled(fit, factor):
    moved = copy.deepcopy(fit)
    moved["bands"] = {band: [f * factor for f in row] for band, row in fit["bands"].items()}
    return moved


def target_in_band(fit, band, volts=0.80):
    """Table scaled so that band reaches 3.2 GHz at volts."""
    return scaled(fit, calibration.NDIV * calibration.FREF
                  / calibration.frequency(fit, band, volts))


def outside_every_band(fit):
    """Table scaled so that band 0 at the top of the range is 3 % slow."""
    top = max(fit["levels"])
    return scaled(fit, 0.97 * calibration.NDIV * calibration.FREF
                  / calibration.frequency(fit, 0, top))


def expected(fit, target=TRIM_TARGET):
    return calibration.calibrate(fit, trim_target=target, search_window=SEARCH_WINDOW,
                                 trim_window=TRIM_WINDOW)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def edit(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"deck edit matched {count} times: {pattern}")
    return changed


def simulate(fit, scenario, workdir, osdi, library, skew=0.0, jump_cycle=None):
    """Run one scenario; return (time, {signal: wave}).

    skew moves the detector's reference inside the oscillator model against
    the logic's reference clock, so that the locked fb edge lands that much
    after the logic's sampling edge. jump_cycle steps the logic's reference
    frequency by JUMP counts a search window at that cycle, while the loop
    stays locked to the model's own reference, so that the lock detector sees
    a frequency error.
    """
    scenario.save = [f"v({name})" for name in SIGNALS]
    workdir.mkdir(parents=True, exist_ok=True)
    path = deck.write(fit, scenario, workdir, osdi=osdi, library=library)
    text = path.read_text()
    if skew:
        edge = deck.REF_START + deck.LOGIC_DELAY + skew
        text = edit(text, r"ref_edge=\S+", f"ref_edge={edge:.6g}")
    if jump_cycle is not None:
        high = deck.FREF * (1 + JUMP / SEARCH_WINDOW)
        at = deck.ref_edge(jump_cycle) - deck.PERIOD / 2
        text = edit(text, r"cntl_array=\[[^\]]*\] freq_array=\[[^\]]*\]",
                    f"cntl_array=[0 1] freq_array=[{deck.FREF:.6g} {high:.9g}]")
        text = edit(text, r"^Vcntl\s+ref_cntl\s+0\s+0\s*$",
                    f"Vcntl   ref_cntl 0 pwl(0 0 {at:.6e} 0 {at + 1e-9:.6e} 1)")
    guard = GUARD_BASE + GUARD_CYCLE * scenario.stop / deck.PERIOD
    try:
        _, log = spice.run(text, workdir, scenario.name, timeout=guard)
    except spice.SpiceError as exc:
        # A co-simulation run that stops making progress at one time step
        # can pass at a shorter one, as in the model bench.
        if "ran past" not in str(exc) or scenario.max_step <= RETRY_STEP:
            raise
        scenario.max_step = RETRY_STEP
        return simulate(fit, scenario, workdir, osdi, library, skew, jump_cycle)
    broken = [line for line in log.splitlines() if re.search(COSIM_FAULTS, line, re.IGNORECASE)]
    if broken:
        raise BenchError(f"{scenario.name}: logic and analog time fell out of step: {broken[0]}")
    return spice.read_wrdata(workdir / f"{scenario.name}.dat", scenario.save)


# ----------------------------------------------------------------------------
# Waveform reading
# ----------------------------------------------------------------------------
class Run:
    def __init__(self, time, waves, vdd):
        self.time = time
        self.waves = {name[2:-1]: wave for name, wave in waves.items()}
        self.vdd = vdd

    def cycle(self, t):
        return (t - deck.REF_START) / deck.PERIOD

    def at(self, name, cycle):
        return logic.level_at(self.time, self.waves[name], deck.ref_edge(cycle) + 1e-9, self.vdd)

    def code(self, name, cycle):
        return sum(self.at(f"{name}{bit}", cycle) << bit for bit in range(4))

    def codes(self, cycle):
        return tuple(self.code(name, cycle) for name in ("band", "trim", "tap"))

    def rises(self, name, after=0.0):
        return [self.cycle(t) for t in logic.edges(self.time, self.waves[name], self.vdd)
                if self.cycle(t) > after]

    def falls(self, name, after=0.0):
        return [self.cycle(t) for t in logic.edges(self.time, self.waves[name], self.vdd, rising=False)
                if self.cycle(t) > after]

    def last(self):
        # the cycle whose level at() reads from the run's final point
        return self.cycle(self.time[-1] - 1.001e-9)


class Checks:
    def __init__(self, case):
        self.case = case
        self.failed = []
        self.count = 0

    def __call__(self, ok, what):
        self.count += 1
        if not ok:
            self.failed.append(f"{self.case}: {what}")

    def near(self, value, target, tolerance, what):
        self(value is not None and abs(value - target) <= tolerance,
             f"{what}: {value if value is None else round(value, 1)} against {target}")


def first(values):
    return values[0] if values else None


def check_calibrated(check, run, result, end=None):
    end = run.last() if end is None else end
    band, trim, tap = run.codes(end)
    check(run.at("cal_valid", end) and not run.at("cal_fail", end), "calibration did not end valid")
    check(band == result.band, f"band {band}, expected {result.band}")
    check(abs(tap - result.tap) <= 1, f"tap {tap}, expected {result.tap}")
    check(abs(trim - result.trim) <= 1, f"trim {trim}, expected {result.trim}")
    check(run.at("lock", end) and not run.at("loss", end), "no lock at the end")
    vtune = float(run.waves["vtune"][-1])
    check(LOCK_LOW <= vtune <= LOCK_HIGH, f"lock at {vtune:.3f} V")


def check_start(check, run, after=0.0):
    """Start-up and closure order from the first bias enable after a cycle."""
    bias = first(run.rises("en_bias", after))
    if bias is None and run.at("en_bias", after + 4):
        # recal keeps the bias on and restarts the wait as en_vco falls
        bias = first(run.falls("en_vco", after))
    vco = first(run.rises("en_vco", after))
    check(bias is not None and vco is not None, "bias or oscillator never enabled")
    if bias is None or vco is None:
        return
    check.near(vco - bias, VVAR_WAIT, 1, "vvar wait")
    check(run.at("force_tap", vco + 1) and run.code("tap", vco + 1) == calibration.CENTRE_TAP
          and run.at("div_rst", vco + 1), "oscillator not started on the forced centre tap")
    check.near(first(run.falls("div_rst", vco)), vco + SETTLE, 1, "divider release")
    released = first(run.falls("force_tap", vco))
    pump = first(run.rises("en_cp", vco))
    check.near(pump, released if released is not None else -1, 0.5, "pump enabled as force is released")
    if pump is None:
        return
    pfd = first(run.rises("en_pfd", pump))
    check.near(pfd, pump + PUMP_WAIT, 1, "pump wait")
    check.near(first(run.falls("div_rst", pump)), pfd if pfd is not None else -1, 0.5,
               "divider release on the detector's edge")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def calibrate_case(name, fit, workdir, build, region=None, target=TRIM_TARGET):
    result = expected(fit, target)
    if result.failed:
        raise BenchError(f"{name}: the moved table cannot be calibrated ({result.failed})")
    if region is not None and result.band != region:
        raise BenchError(f"{name}: the moved table puts the target in band {result.band}")
    scenario = deck.Scenario(name=name, stop=deck.ref_edge(calibration_cycles()),
                             writes=setup_writes(target), reset_cycles=RESET_CYCLES,
                             vctrl=calibration.tap_voltage(calibration.CENTRE_TAP, fit["vdd"]),
                             stop_when="v(lock) > 0.9")
    run = Run(*simulate(fit, scenario, workdir / name, *build), fit["vdd"])
    check = Checks(name)
    check_start(check, run)
    locked = first(run.rises("lock"))
    pfd = first(run.rises("en_pfd"))
    check(locked is not None and pfd is not None and
          locked - pfd <= FIRST_WINDOW + LOCK_TIMEOUT * SEARCH_WINDOW,
          "no lock after the detector's enable")
    check_calibrated(check, run, result)
    return check, result


def trim_case(fit, workdir, build, middle):
    # a target 1.5 times higher must move the trim code up
    target = round(1.5 * TRIM_TARGET)
    check, result = calibrate_case("trim", fit, workdir, build, target=target)
    check(result.trim > middle.trim, f"trim {result.trim} at the raised target, "
                                     f"{middle.trim} at the default")
    return check


def closed_cycles():
    """(lock check, stop) cycles of a loop closed by valid_set."""
    lock_by = FIRST_WRITE + 20 + SETTLE + PUMP_WAIT + (LOCK_TIMEOUT // 2) * SEARCH_WINDOW
    return lock_by, lock_by + 8 * SEARCH_WINDOW


def closed_case(name, fit, middle, workdir, build, skew=0.0, jump=False):
    """Loop closed on the middle codes by valid_set, then lock held or lost."""
    band, trim, tap = middle.band, middle.trim, middle.tap
    writes = setup_writes() + [(FIRST_WRITE + 14, CODES, band | trim << 4 | tap << 8),
                               (FIRST_WRITE + 16, CONTROL, OVERRIDE | VALID_SET)]
    lock_by, stop = closed_cycles()
    jump_cycle = lock_by if jump else None
    # loss is held until the loop is closed again, so the jump case ends on it
    stop_when = f"v(loss) > 0.9 when time > {deck.ref_edge(lock_by + 1):.6e}" if jump else None
    scenario = deck.Scenario(name=name, stop=deck.ref_edge(stop), writes=writes,
                             reset_cycles=RESET_CYCLES,
                             vctrl=calibration.lock_voltage(fit, band), stop_when=stop_when)
    run = Run(*simulate(fit, scenario, workdir / name, *build, skew=skew * 1e-12,
                        jump_cycle=jump_cycle), fit["vdd"])
    check = Checks(name)
    check(run.codes(FIRST_WRITE + 20) == (band, trim, tap) and run.at("cal_valid", FIRST_WRITE + 20),
          "valid_set did not take the override codes")
    check(run.at("lock", lock_by) and not run.at("loss", lock_by), "no lock before the check")
    if jump:
        end = min(run.last(), stop - 1)
        check(not run.at("lock", end) and run.at("loss", end),
              "no loss after the reference frequency jump")
    else:
        check(run.at("lock", stop - 1) and not run.at("loss", stop - 1),
              f"lock lost with fb {skew + deck.LOGIC_DELAY * 1e12:.0f} ps after the sampling edge")
    return check


def register_cycles():
    """(override, valid_set, recal) write cycles of the registers case."""
    overridden = FIRST_WRITE + 14
    valid = overridden + 20
    return overridden, valid, valid + SETTLE + PUMP_WAIT + 12 * SEARCH_WINDOW


def registers_case(fit, middle, workdir, build):
    """Override, valid_set closing the loop, then recal to the calibrated codes."""
    codes = (3, 11, 5)
    overridden, valid, recal = register_cycles()
    writes = setup_writes() + [(overridden, CODES, codes[0] | codes[1] << 4 | codes[2] << 8),
                               (overridden + 2, CONTROL, OVERRIDE),
                               (valid, CONTROL, OVERRIDE | VALID_SET),
                               (valid + 10, CONTROL, 0),
                               (recal, CONTROL, RECAL)]
    scenario = deck.Scenario(name="registers", stop=deck.ref_edge(recal + calibration_cycles()),
                             writes=writes, reset_cycles=RESET_CYCLES,
                             vctrl=calibration.tap_voltage(calibration.CENTRE_TAP, fit["vdd"]),
                             stop_when=lock_after(recal + 4))
    run = Run(*simulate(fit, scenario, workdir / "registers", *build), fit["vdd"])
    check = Checks("registers")
    check(run.codes(overridden + 6) == codes and not run.at("cal_valid", overridden + 6),
          "override codes not on the outputs")
    check(run.at("cal_valid", valid + 4) and run.at("force_tap", valid + 4)
          and run.codes(valid + 4) == codes, "valid_set did not close the loop on the codes")
    check(run.codes(valid + 14) == codes, "codes lost when override was cleared")
    check(first(run.rises("en_pfd", valid)) is not None, "loop not closed after valid_set")
    check(not run.at("cal_valid", recal + 4) and not run.at("en_vco", recal + 4)
          and run.at("en_bias", recal + 4), "recal did not restart from the vvar wait")
    check_start(check, run, after=recal)
    check_calibrated(check, run, middle)
    return check


def fail_case(fit, workdir, build):
    moved = outside_every_band(fit)
    result = expected(moved)
    if not result.failed:
        raise BenchError("the table moved outside every band still calibrates")
    # The run ends where a calibration that locks would have locked. The lock
    # timeout is left out, because a failed sequencer never starts tracking.
    scenario = deck.Scenario(name="fail", stop=deck.ref_edge(locked_cycle()),
                             writes=setup_writes(), reset_cycles=RESET_CYCLES,
                             vctrl=calibration.tap_voltage(calibration.CENTRE_TAP, fit["vdd"]))
    run = Run(*simulate(moved, scenario, workdir / "fail", *build), fit["vdd"])
    check = Checks("fail")
    failed = first(run.rises("cal_fail"))
    end = run.last()
    check(failed is not None and not run.at("cal_valid", end), "calibration did not fail")
    if failed is not None:
        check(run.codes(failed + 1) == run.codes(end), "codes moved after the failure")
        check(run.code("band", end) <= 1, f"band {run.code('band', end)} held, expected 0 or 1")
    check(not run.rises("en_pfd") and run.at("force_tap", end) and run.at("div_rst", end),
          "loop closed after the failure")
    return check


def standby_window(step):
    """(enter, wake) cycles of a standby in one calibration step."""
    name, start, length = step
    enter = start + min(length // 2, 40 if name == "vvar wait" else length // 2)
    if name == "lock":
        enter = start + length + 2 * SEARCH_WINDOW
    return enter, enter + STANDBY_SPAN


def standby_case(step, fit, middle, workdir, build):
    name = step[0]
    enter, wake = standby_window(step)
    label = "standby_" + name.replace(" ", "_")
    # standby clears lock, so every case ends at the first lock after wake
    scenario = deck.Scenario(name=label, stop=deck.ref_edge(wake + calibration_cycles()),
                             writes=setup_writes(), reset_cycles=RESET_CYCLES,
                             standby=[(enter, wake)],
                             vctrl=calibration.tap_voltage(calibration.CENTRE_TAP, fit["vdd"]),
                             stop_when=lock_after(wake))
    run = Run(*simulate(fit, scenario, workdir / label, *build), fit["vdd"])
    check = Checks(label)
    valid = run.at("cal_valid", enter)
    kept = run.codes(enter)
    parked = enter + 8
    check(not any(run.at(signal, parked) for signal in ("en_vco", "en_bias", "en_cp", "en_pfd",
                                                        "force_tap"))
          and run.at("hold", parked) and run.at("div_rst", parked), "outputs not parked")
    check(run.code("tap", parked) == kept[2], "hold not on the kept tap")
    if valid:
        # pump trim has ended, so wake closes the loop on the kept codes
        check(name != "lock" or run.at("lock", enter), "not locked before standby")
        woken = first(run.rises("en_vco", wake))
        check(woken is not None and run.at("en_cp", woken + 0.5) and run.at("en_bias", woken + 0.5)
              and run.at("hold", woken + 0.5), "wake did not start the pump under hold")
        if woken is not None:
            pfd = first(run.rises("en_pfd", woken))
            check.near(pfd, woken + max(PUMP_WAIT, WAKE_MIN), 1, "wake pump wait")
            if pfd is not None:
                check.near(first(run.falls("hold", woken)), pfd + 1, 0.5, "hold release")
        check(run.codes(run.last()) == kept, "codes changed over standby")
        check(run.at("lock", run.last()), "no lock after wake")
    else:
        check(name not in ("closure", "pump start"), f"cal_valid clear in {name}")
        check_start(check, run, after=wake)
        check_calibrated(check, run, middle)
    return check


# ----------------------------------------------------------------------------
# Scheduling
# ----------------------------------------------------------------------------
def workers(environ=os.environ):
    try:
        return spice.job_count(environ, JOBS)
    except ValueError as exc:
        raise BenchError(str(exc)) from None


def standby_cycles(step):
    """Expected end of a standby case, for the run order only."""
    wake = standby_window(step)[1]
    if step[0] in ("closure", "pump start", "lock"):
        # wake closes the loop on the kept codes
        return wake + PUMP_WAIT + steps()[-1][2]
    return wake + locked_cycle()


def case_cycles():
    """Expected simulated cycles of every case, for the run order only."""
    lock_by, closed_stop = closed_cycles()
    cycles = {"startup": locked_cycle(), "band0": locked_cycle(), "band15": locked_cycle(),
              "trim": locked_cycle(), "loss_jump": closed_stop,
              "registers": register_cycles()[2] + locked_cycle(), "fail": locked_cycle()}
    for offset in OFFSETS_PS:
        cycles[f"fb_{offset}ps".replace("-", "m")] = closed_stop
    for step in steps():
        if step[0] not in ("decide", "predict", "select"):
            cycles["standby_" + step[0].replace(" ", "_")] = standby_cycles(step)
    return cycles


def longest_first(names, cycles):
    """Names in the order to start them, longest expected case first."""
    return sorted(names, key=lambda name: -cycles[name])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def run(header, netlist, vdd, workdir, log, fit_file=None, only=None):
    started, cpu = time.time(), spice.cpu_seconds()
    jobs = workers()
    unknowns, named = logic.reset_unknowns(workdir / "reset")
    log.write(f"reset test: {unknowns} unknown output bits {named}\n")

    if fit_file:
        fit = json.loads(Path(fit_file).read_text())
        log.write(f"fit read from {fit_file}\n")
    else:
        from model.fit import fit as fit_corner
        fit_cpu = spice.cpu_seconds()
        fit = fit_corner(workdir / "fit", header, netlist, vdd,
                         log=lambda line: log.write(line + "\n"))
        log.write(f"fit: {spice.cpu_seconds() - fit_cpu:.0f} s cpu\n")
    build = (deck.build_osdi(workdir), deck.build_logic(workdir / "logic"))
    middle = expected(fit)
    log.write(f"expected codes: band {middle.band} trim {middle.trim} tap {middle.tap}\n")

    cases = {
        "startup": lambda: calibrate_case("startup", fit, workdir, build)[0],
        "band0": lambda: calibrate_case("band0", target_in_band(fit, 0), workdir, build, region=0)[0],
        "band15": lambda: calibrate_case("band15", target_in_band(fit, 15), workdir, build,
                                         region=15)[0],
        "trim": lambda: trim_case(fit, workdir, build, middle),
        "loss_jump": lambda: closed_case("loss_jump", fit, middle, workdir, build, jump=True),
        "registers": lambda: registers_case(fit, middle, workdir, build),
        "fail": lambda: fail_case(fit, workdir, build),
    }
    for offset in OFFSETS_PS:
        name = f"fb_{offset}ps".replace("-", "m")
        cases[name] = (lambda name=name, offset=offset: closed_case(
            name, fit, middle, workdir, build, skew=offset - deck.LOGIC_DELAY * 1e12))
    for step in steps():
        if step[0] in ("decide", "predict", "select"):
            continue
        cases["standby_" + step[0].replace(" ", "_")] = (
            lambda step=step: standby_case(step, fit, middle, workdir, build))
    cycles = case_cycles()
    if sorted(cycles) != sorted(cases):
        raise BenchError("the run order does not cover the cases")
    if only:
        unknown = sorted(set(only) - set(cases))
        if unknown:
            raise BenchError(f"no case {', '.join(unknown)}")
        cases = {name: case for name, case in cases.items() if name in only}

    def attempt(name):
        # a case that cannot run counts as a failed check
        try:
            return cases[name]()
        except Exception as exc:
            check = Checks(name)
            check(False, f"could not run: {exc}")
            return check

    log.write(f"{len(cases)} cases on {jobs} workers\n")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        running = {name: pool.submit(attempt, name) for name in longest_first(cases, cycles)}
        checks = [running[name].result() for name in cases]
    failures = [line for check in checks for line in check.failed]
    for line in failures:
        log.write(f"FAIL {line}\n")
        print(f"FAIL {line}", file=sys.stderr)
    log.write(f"{sum(check.count for check in checks)} checks in {len(checks)} cases, "
              f"cpu {spice.cpu_seconds() - cpu:.0f} s, wall {time.time() - started:.0f} s\n")
    return {"failures": len(failures), "cases": len(checks), "reset_unknowns": unknowns}


def main():
    parser = argparse.ArgumentParser(description="wrap_ctrl closed around the fitted model")
    parser.add_argument("workdir", nargs="?")
    parser.add_argument("--fit", help="fit.json to use in place of running the fit (development)")
    parser.add_argument("--only", nargs="*", help="cases to run (development)")
    args = parser.parse_args()
    if (args.fit or args.only) and os.environ.get("SIGNOFF_HEADER"):
        parser.error("a signoff run fits its own corner and runs every case")
    workdir = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or ROOT / "build" / "logic")
    header, netlist, row = kit.setup(workdir, corner="tt")
    with open(workdir / "bench.log", "w", buffering=1) as log:
        try:
            figures = run(header, netlist, float(row["vdd"]), workdir, log, args.fit, args.only)
        except Exception as exc:
            log.write(f"failed: {exc}\n")
            print(f"logic: {exc}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

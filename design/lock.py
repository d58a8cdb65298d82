# ----------------------------------------------------------------------------
# lock.py    cycle counts, phase error and charge of a loop run
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from design import waveform


class LockError(ValueError):
    pass


IUNIT = 83.33e-6             # pump unit current, A
ICP   = 16 * IUNIT           # trim code 8
FALL  = 0.1                  # least fitted fall of |error| over the window, of the first


@dataclass
class LockResult:
    """Figures of a loop run judged by lock_ok.

    lock_ok is 1 only where three things hold. Every reference cycle holds
    exactly ndiv oscillator cycles, counted between successive reference
    edges. The magnitude of the phase error falls: a line fitted to |error|
    against cycle falls by at least FALL of the first |error| over the run,
    and the last |error| is smaller than the first. The net charge has the
    sign and at least half the size of the predicted charge, which is Icp
    times the sum of the phase errors over the same edges, with the
    oscillator gain's sign.
    """
    cycles: list
    fb_per_cycle: list
    phase_error_ps: list
    start_offset_ps: float
    net_charge_pc: float
    ndiv: int
    icp: float = ICP
    charge_per_cycle_pc: list = field(default_factory=list)
    window: tuple = field(default=(0.0, 0.0))

    @property
    def cycles_min(self):
        return min(self.cycles)

    @property
    def cycles_max(self):
        return max(self.cycles)

    @property
    def fb_edges(self):
        return sum(self.fb_per_cycle[1:])

    @property
    def counts_ok(self):
        return (all(count == self.ndiv for count in self.cycles)
                and all(edges == 1 for edges in self.fb_per_cycle))

    @property
    def error_slope_ps(self):
        """Slope of the line fitted to |phase error| against cycle, ps a cycle."""
        magnitude = np.abs(np.asarray(self.phase_error_ps, dtype=float))
        if magnitude.size < 3 or not np.all(np.isfinite(magnitude)):
            return float("nan")
        return float(np.polyfit(np.arange(magnitude.size), magnitude, 1)[0])

    @property
    def error_falls(self):
        magnitude = np.abs(np.asarray(self.phase_error_ps, dtype=float))
        slope = self.error_slope_ps
        if not np.isfinite(slope):
            return False
        fall = -slope * (magnitude.size - 1)
        return bool(fall >= FALL * magnitude[0] and fall > 0 and magnitude[-1] < magnitude[0])

    @property
    def predicted_charge_pc(self):
        errors = np.asarray(self.phase_error_ps, dtype=float)
        return float(self.icp * np.sum(errors)) if np.all(np.isfinite(errors)) else float("nan")

    @property
    def charge_ratio(self):
        """Net charge over the predicted charge; 1 is an ideal pump."""
        predicted = self.predicted_charge_pc
        if not np.isfinite(predicted) or predicted == 0:
            return float("nan")
        return self.net_charge_pc / predicted

    @property
    def charge_ok(self):
        ratio = self.charge_ratio
        return bool(np.isfinite(ratio) and ratio >= 0.5)

    @property
    def lock_ok(self):
        return int(self.counts_ok and self.error_falls and self.charge_ok)

    @property
    def zero_charge(self):
        """(phase error in ps where the fitted charge a cycle is zero, charge gain)."""
        zero, slope = zero_charge(self.phase_error_ps, self.charge_per_cycle_pc)
        return zero, slope / self.icp


# ----------------------------------------------------------------------------
# Waveform checks
# ----------------------------------------------------------------------------
def _checked(time, *signals):
    return waveform.checked(time, *signals, error=LockError)


def rising_edges(time, signal, threshold):
    return waveform.crossings(time, signal, threshold, "rise", error=LockError)


def value_at(time, signal, when):
    return waveform.value_at(time, signal, when, error=LockError)


def cycle_mean(time, signal, cycle_edges, when, cycles=4):
    """Mean of signal over whole oscillator cycles centred on when."""
    index = int(np.searchsorted(cycle_edges, when))
    first, last = index - cycles // 2, index + cycles - cycles // 2
    if first < 0 or last >= cycle_edges.size:
        raise LockError(f"no whole oscillator cycles around {when:.4g} s")
    inside = cycle_edges[first:last + 1]
    grid = np.linspace(inside[0], inside[-1], 64 * (inside.size - 1) + 1)
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (grid[-1] - grid[0]))


# ----------------------------------------------------------------------------
# Lock measurement
# ----------------------------------------------------------------------------
def measure(time, ref, fb, osc, charges, vdd, start=0.0, cycles=10, ndiv=32,
            osc_threshold=0.0, gain_sign=1, icp=ICP):
    """Measure `cycles` reference cycles that follow the first reference edge
    after `start`, and judge them as LockResult describes.

    That first edge is the start edge. Each later reference edge owns the
    fb edges within half a reference period of it. charges is a list of
    (capacitance, voltage) pairs of the filter nodes. gain_sign is the sign
    of the oscillator gain, so a late fb must be met by charge of that sign,
    and icp is the pump current in A.

    Oscillator cycles are whole turns of the oscillator's phase between
    reference edges, with the phase read from its own rising edges and
    counted from the start edge. An oscillator edge lying close to a
    reference edge then cannot add or drop a count as the phase settles,
    while a drift of half an oscillator cycle from the start shows.
    Node voltages are averaged over four oscillator cycles at each boundary,
    because the control node carries the oscillator's ripple.
    """
    time, (ref, fb, osc) = _checked(time, ref, fb, osc)
    if not charges:
        raise LockError("no filter nodes given for the charge")
    if not np.isfinite(icp) or icp <= 0:
        raise LockError(f"bad pump current {icp!r}")
    nodes = []
    for capacitance, voltage in charges:
        if not np.isfinite(capacitance) or capacitance <= 0:
            raise LockError(f"bad filter capacitance {capacitance!r}")
        nodes.append((capacitance, _checked(time, voltage)[1][0]))

    ref_edges = rising_edges(time, ref, 0.5 * vdd)
    ref_edges = ref_edges[ref_edges > start]
    if ref_edges.size < cycles + 1:
        raise LockError(f"{ref_edges.size} reference edges after start, "
                        f"need {cycles + 1}")
    period = float(np.median(np.diff(ref_edges)))
    edges = ref_edges[:cycles + 1]
    if edges[-1] + 0.5 * period > time[-1]:
        raise LockError("run ends inside the last reference cycle")

    # fb edges owned by each reference edge
    fb_edges = rising_edges(time, fb, 0.5 * vdd)
    owned = [fb_edges[(fb_edges >= edge - 0.5 * period) & (fb_edges < edge + 0.5 * period)]
             for edge in edges]
    fb_per_cycle = [int(group.size) for group in owned]
    if fb_per_cycle[0] != 1:
        raise LockError(f"{fb_per_cycle[0]} fb edges at the start edge, need exactly 1")
    errors = [float(group[0] - edge) * 1e12 if group.size else float("nan")
              for group, edge in zip(owned, edges)]

    # oscillator cycles between successive reference edges
    osc_edges = rising_edges(time, osc, osc_threshold)
    if osc_edges.size < 2 or osc_edges[0] >= edges[0] or osc_edges[-1] <= edges[-1]:
        raise LockError("oscillator edges do not cover the reference cycles")
    phase = np.interp(edges, osc_edges, np.arange(osc_edges.size, dtype=float))
    turns = np.rint(phase - phase[0]).astype(int)
    counts = [int(count) for count in np.diff(turns)]

    # charge on the filter capacitors, cycle by cycle between the midpoints
    # of reference edges
    begin = edges[0] - 0.5 * period
    end = edges[-1] + 0.5 * period
    if begin < time[0]:
        raise LockError("run starts inside the first reference cycle")
    bounds = np.concatenate(([begin], 0.5 * (edges[:-1] + edges[1:]), [end]))
    stored = [sum(capacitance * cycle_mean(time, voltage, osc_edges, when)
                  for capacitance, voltage in nodes) for when in bounds]
    per_cycle = [gain_sign * float(b - a) * 1e12 for a, b in zip(stored[:-1], stored[1:])]

    return LockResult(cycles=counts, fb_per_cycle=fb_per_cycle, phase_error_ps=errors,
                      start_offset_ps=errors[0],
                      net_charge_pc=gain_sign * float(stored[-1] - stored[0]) * 1e12,
                      ndiv=ndiv, icp=icp, charge_per_cycle_pc=per_cycle,
                      window=(begin, end))


def zero_charge(errors_ps, charges_pc):
    """Phase error (ps) where a line fitted to charge a cycle against phase
    error crosses zero, and the line's slope (pC a ps)."""
    errors = np.asarray(errors_ps, dtype=float)
    charges = np.asarray(charges_pc, dtype=float)
    if errors.size < 3 or errors.shape != charges.shape:
        raise LockError(f"{errors.size} phase errors against {charges.size} charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise LockError("phase errors or charges hold nan or inf")
    if np.ptp(errors) < 1.0:
        raise LockError(f"phase errors span {np.ptp(errors):.3f} ps, too little to fit")
    slope, offset = np.polyfit(errors, charges, 1)
    if slope == 0:
        raise LockError("charge does not depend on phase error")
    return float(-offset / slope), float(slope)


def phase_errors(time, ref, fb, vdd, start=0.0):
    """Phase error of fb against every reference edge after start, in ps."""
    time, (ref, fb) = _checked(time, ref, fb)
    ref_edges = rising_edges(time, ref, 0.5 * vdd)
    ref_edges = ref_edges[ref_edges > start]
    fb_edges = rising_edges(time, fb, 0.5 * vdd)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise LockError("too few edges for a phase error")
    period = float(np.median(np.diff(ref_edges)))
    times, errors = [], []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < 0.5 * period]
        if near.size == 1:
            times.append(edge)
            errors.append((near[0] - edge) * 1e12)
    return np.array(times), np.array(errors)


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------
def filter_impedance(freq, r1, c1, c2, r3, c3):
    """Transimpedance from pump current to control voltage."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    branch = r1 + 1 / (s * c1)
    z_in = 1 / (s * c2 + 1 / branch + 1 / (r3 + 1 / (s * c3)))
    return z_in / (1 + s * r3 * c3)


def open_loop(freq, icp, kvco, ndiv, filter_values):
    """Open-loop gain with icp in A, kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp / (2 * np.pi) * filter_impedance(freq, *filter_values) * 2 * np.pi * kvco / (s * ndiv)


def crossover(icp, kvco, ndiv, filter_values, low=1e4, high=1e9):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    from scipy.optimize import brentq
    magnitude = lambda f: np.log(np.abs(open_loop(f, icp, kvco, ndiv, filter_values)))
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise LockError("no unity-gain crossing in range")
    fc = brentq(magnitude, low, high, xtol=1.0)
    margin = 180 + np.degrees(np.angle(open_loop(fc, icp, kvco, ndiv, filter_values)))
    return fc, float(margin)


def load(path, columns):
    """Read a wrdata file; a missing or garbled file raises LockError."""
    from design import spice
    try:
        return spice.read_wrdata(path, columns)
    except (spice.SpiceError, ValueError) as exc:
        raise LockError(f"unreadable run data {path}: {exc}") from exc


def error_response(times, icp, kvco, ndiv, filter_values):
    """Phase error after a unit phase step at time 0, linear loop."""
    from scipy import signal
    r1, c1, c2, r3, c3 = filter_values
    zero = np.array([r1 * c1, 1.0])
    pole = np.array([r3 * c3, 1.0])
    p = np.polyadd(np.polymul([c2, 0.0], np.polymul(zero, pole)),
                   np.polyadd(np.polymul([c1, 0.0], pole), np.polymul([c3, 0.0], zero)))
    gain = icp * kvco / ndiv
    denominator = np.polyadd(np.polymul([1.0, 0.0], p), gain * zero)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or np.min(times) < 0:
        raise LockError("response times must start at or after the step")
    grid = np.linspace(0, max(float(np.max(times)), 1e-9), 4001)
    _, response = signal.impulse((p, denominator), T=grid)
    return np.interp(times, grid, response)


def fit_loop_gain(times, errors, icp, kvco, ndiv, filter_values):
    """Scale of icp x kvco that best fits a settling run, and its crossover.

    times start at the step and errors are in any unit, the first one being
    the step size.
    """
    from scipy.optimize import minimize_scalar
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < 5 or times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise LockError("too few or bad phase errors to fit")
    if errors[0] == 0:
        raise LockError("no starting phase error to fit")
    scaled = errors / errors[0]

    def cost(log_gain):
        model = error_response(times, icp * np.exp(log_gain), kvco, ndiv, filter_values)
        return float(np.sum((model - scaled) ** 2))

    best = minimize_scalar(cost, bounds=(np.log(0.1), np.log(10)), method="bounded",
                           options={"xatol": 1e-4})
    gain = float(np.exp(best.x))
    fc, margin = crossover(icp * gain, kvco, ndiv, filter_values)
    return gain, fc, margin


# ----------------------------------------------------------------------------
# Settling run and step response
# ----------------------------------------------------------------------------
def edge_errors(ref_edges, fb_edges, period):
    """fb minus reference at each reference edge, in ps; every reference edge
    must own exactly one fb edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or not np.all(np.isfinite(ref_edges)) \
            or not np.all(np.isfinite(fb_edges)):
        raise LockError("no reference edges, or edges that are not finite")
    errors = []
    for edge in ref_edges:
        near = fb_edges[np.abs(fb_edges - edge) < 0.5 * period]
        if near.size != 1:
            raise LockError(f"{near.size} fb edges at the reference edge at {edge * 1e9:.3f} ns")
        errors.append((near[0] - edge) * 1e12)
    return np.array(errors)


def settle_error(errors_ps, step_index, cycles=10):
    """Largest |phase error| over the cycles before the step."""
    errors = np.asarray(errors_ps, dtype=float)
    if step_index < cycles or step_index > errors.size or not np.all(np.isfinite(errors)):
        raise LockError(f"need {cycles} finite phase errors before the step at {step_index}")
    return float(np.max(np.abs(errors[step_index - cycles:step_index])))


def step_response(errors_ps, step_index, after, before=10):
    """Phase error from the step on, less its mean over the cycles before."""
    errors = np.asarray(errors_ps, dtype=float)
    if step_index < before or step_index + after > errors.size:
        raise LockError(f"{errors.size} phase errors do not hold {before} cycles before "
                        f"and {after} after the step at {step_index}")
    if not np.all(np.isfinite(errors[step_index - before:step_index + after])):
        raise LockError("phase errors hold nan or inf")
    return errors[step_index:step_index + after] - np.mean(errors[step_index - before:step_index])


def step_difference(response, reference, step_ps):
    """Largest difference of two step responses, in % of the step."""
    response = np.asarray(response, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if response.size == 0 or response.shape != reference.shape:
        raise LockError(f"responses of {response.size} and {reference.size} cycles")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(reference))):
        raise LockError("responses hold nan or inf")
    if not np.isfinite(step_ps) or step_ps == 0:
        raise LockError(f"bad step {step_ps!r}")
    return float(np.max(np.abs(response - reference)) / abs(step_ps) * 100)

# ----------------------------------------------------------------------------
# lock.py    cycle counts, phase error and charge of a loop run
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from design import waveform


class LockError(ValueError):
    pass


@dataclass
class LockResult:
    cycles: list
    fb_per_cycle: list
    phase_error_ps: list
    start_offset_ps: float
    net_charge_pc: float
    ndiv: int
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
    def lock_ok(self):
        counts = all(count == self.ndiv for count in self.cycles)
        single = all(edges == 1 for edges in self.fb_per_cycle)
        opposes = self.start_offset_ps * self.net_charge_pc > 0
        return int(counts and single and opposes)


# ----------------------------------------------------------------------------
# Waveform checks
# ----------------------------------------------------------------------------
def _checked(time, *signals):
    return waveform.checked(time, *signals, error=LockError)


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold going up, linearly interpolated."""
    time, (signal,) = _checked(time, signal)
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (threshold - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def value_at(time, signal, when):
    time, (signal,) = _checked(time, signal)
    if when < time[0] or when > time[-1]:
        raise LockError(f"{when:.4g} s is outside the run")
    return float(np.interp(when, time, signal))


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
            osc_threshold=0.0, gain_sign=1):
    """Measure `cycles` reference cycles that follow the first reference edge
    after `start`.

    That first edge is the start edge. Each later reference edge owns the
    fb edges within half a reference period of it. charges is a list of
    (capacitance, voltage) pairs of the filter nodes. gain_sign is the sign
    of the oscillator gain, so a late fb must be met by charge of that sign.
    Node voltages are averaged over four oscillator cycles at each end of
    the window, because the control node carries the oscillator's ripple.
    """
    time, (ref, fb, osc) = _checked(time, ref, fb, osc)
    if not charges:
        raise LockError("no filter nodes given for the charge")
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

    # oscillator cycles between successive fb edges
    osc_edges = rising_edges(time, osc, osc_threshold)
    counts = []
    for k in range(1, cycles + 1):
        if fb_per_cycle[k] == 0 or fb_per_cycle[k - 1] == 0:
            counts.append(0)
            continue
        first, last = owned[k - 1][-1], owned[k][0]
        counts.append(int(np.count_nonzero((osc_edges > first) & (osc_edges <= last))))

    # charge on the filter capacitors
    begin = edges[0] - 0.5 * period
    end = edges[-1] + 0.5 * period
    if begin < time[0]:
        raise LockError("run starts inside the first reference cycle")
    charge = sum(capacitance * (cycle_mean(time, voltage, osc_edges, end)
                                - cycle_mean(time, voltage, osc_edges, begin))
                 for capacitance, voltage in nodes)

    return LockResult(cycles=counts, fb_per_cycle=fb_per_cycle, phase_error_ps=errors,
                      start_offset_ps=errors[0],
                      net_charge_pc=gain_sign * charge * 1e12, ndiv=ndiv,
                      window=(begin, end))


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

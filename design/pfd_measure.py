# ----------------------------------------------------------------------------
# pfd_measure.py    detector pulse timing from transient waveforms
# ----------------------------------------------------------------------------
import numpy as np

from design import waveform


class MeasureError(ValueError):
    pass


def _check(t, *signals):
    return waveform.checked(t, *signals, error=MeasureError)


def crossings(t, v, level, edge):
    return waveform.crossings(t, v, level, edge, error=MeasureError)


def high_time(t, v, level, start, stop):
    """Time that v spends above level between start and stop."""
    t, (v,) = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v) - level
    total = 0.0
    for i in range(grid.size - 1):
        a, b = values[i], values[i + 1]
        step = grid[i + 1] - grid[i]
        if a >= 0 and b >= 0:
            total += step
        elif a > 0 or b > 0:
            total += step * max(a, b) / abs(b - a)
    return total


def transfer(t, up, dn, level, edges, before, after):
    """Pump-on time of up minus dn in a window around each reference edge."""
    if len(edges) == 0:
        raise MeasureError("no reference edges given")
    return np.array([high_time(t, up, level, e - before, e + after)
                     - high_time(t, dn, level, e - before, e + after) for e in edges])


def fit_gain(phases, deltas, span):
    """Slope and offset of the transfer over phases within plus and minus span."""
    phases, deltas = np.asarray(phases, float), np.asarray(deltas, float)
    if phases.shape != deltas.shape or not np.all(np.isfinite(deltas)):
        raise MeasureError("phases and deltas must match and be finite")
    inside = np.abs(phases) <= span
    if np.count_nonzero(inside) < 3 or np.ptp(phases[inside]) == 0:
        raise MeasureError(f"fewer than 3 distinct phases within {span:g}")
    slope, offset = np.polyfit(phases[inside], deltas[inside], 1)
    return float(slope), float(offset)


def dead_zone(phases, deltas):
    """Largest phase error whose response is under half of that phase.

    The response is taken from the transfer at zero phase, so a static offset
    does not count. Returns 0 when every sampled phase gets at least half.
    """
    phases, deltas = np.asarray(phases, float), np.asarray(deltas, float)
    if phases.shape != deltas.shape or not np.all(np.isfinite(deltas)):
        raise MeasureError("phases and deltas must match and be finite")
    zero = np.nonzero(phases == 0)[0]
    if zero.size == 0:
        raise MeasureError("the sweep must hold a zero phase point")
    if np.count_nonzero(phases > 0) == 0 or np.count_nonzero(phases < 0) == 0:
        raise MeasureError("the sweep must hold phases of both signs")
    response = (deltas - deltas[zero[0]]) * np.sign(phases)
    short = (phases != 0) & (response < 0.5 * np.abs(phases))
    return float(np.max(np.abs(phases[short]))) if np.any(short) else 0.0


def pulse_widths(t, v, level):
    """Widths of complete high pulses of v at level."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    widths = []
    for r in rises:
        later = falls[falls > r]
        if later.size:
            widths.append(later[0] - r)
    return np.array(widths)


def narrowest(*widths):
    """Smallest width over several pulse trains; every train needs a pulse."""
    if not widths:
        raise MeasureError("no pulse trains given")
    for w in widths:
        if len(w) == 0:
            raise MeasureError("a pulse train has no complete pulse")
    return float(min(np.min(w) for w in widths))


def down_share(t, up, dn, level, start, stop):
    """Share of the pump-on time that is dn over a window."""
    up_time = high_time(t, up, level, start, stop)
    dn_time = high_time(t, dn, level, start, stop)
    if up_time + dn_time <= 0:
        raise MeasureError("neither output is ever high in the window")
    return dn_time / (up_time + dn_time)


def average(t, v, start, stop):
    """Mean of v between start and stop, by the trapezoid rule."""
    t, (v,) = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the waveform")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    values = np.interp(grid, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))

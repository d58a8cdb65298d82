# ----------------------------------------------------------------------------
# waveform.py    edges and checks of transient waveforms
# ----------------------------------------------------------------------------
import numpy as np

EDGES = ("rise", "fall")


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def checked(time, *signals, error=ValueError, minimum=3):
    """Time axis and signals as float arrays; raise error on anything unusable."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < minimum:
        raise error(f"time axis is missing or shorter than {minimum} points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise error("time axis is not finite and strictly increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise error(f"signal and time axis differ in length ({signal.size} against {time.size} points)")
        if not np.all(np.isfinite(signal)):
            raise error("signal holds nan or inf")
        out.append(signal)
    return time, out


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def _crossing_index(signal, level, edge, error):
    if edge not in EDGES:
        raise error(f"edge must be rise or fall, not {edge!r}")
    above = signal >= level
    if edge == "rise":
        return np.nonzero(~above[:-1] & above[1:])[0]
    return np.nonzero(above[:-1] & ~above[1:])[0]


def _interpolated(time, signal, level, index):
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0)


def crossings(time, signal, level, edge="rise", error=ValueError):
    """Times at which signal crosses level on the given edge, interpolated.

    A sample exactly at level counts as above it.
    """
    time, (signal,) = checked(time, signal, error=error)
    index = _crossing_index(signal, level, edge, error)
    return _interpolated(time, signal, level, index)


def first_crossing(time, signal, level, after=0.0, edge="rise", error=ValueError):
    """First crossing whose sample interval ends after the given time."""
    time, (signal,) = checked(time, signal, error=error)
    index = _crossing_index(signal, level, edge, error)
    index = index[time[index + 1] > after]
    if index.size == 0:
        raise error(f"no {edge} through {level:g} after {after:g} s")
    return float(_interpolated(time, signal, level, index[:1])[0])


def mid_crossings(time, signal, error=ValueError):
    """Rising crossings of the level halfway between the signal's extremes."""
    time, (signal,) = checked(time, signal, error=error)
    return crossings(time, signal, 0.5 * (np.max(signal) + np.min(signal)), "rise", error)


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
def value_at(time, signal, when, error=ValueError):
    """Signal at a time inside the run, linearly interpolated."""
    time, (signal,) = checked(time, signal, error=error)
    if not time[0] <= when <= time[-1]:
        raise error(f"time {when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, signal))

# ----------------------------------------------------------------------------
# model_measure.py    loop figures of the model runs
# ----------------------------------------------------------------------------
import math

import numpy as np

from design import waveform

NDIV = 32
FREF = 100e6
BITS = 4


class MeasureError(ValueError):
    pass


def _series(t, *signals):
    return waveform.checked(t, *signals, error=MeasureError)


# ----------------------------------------------------------------------------
# Logic levels
# ----------------------------------------------------------------------------
def rising_edge(t, signal, vdd, after=0.0):
    """First rise through vdd/2 whose sample interval ends after `after`."""
    return waveform.first_crossing(t, signal, vdd / 2, after, "rise", error=MeasureError)


def level_at(t, signal, time, vdd):
    """Logic level (0 or 1) of signal at time; a level between the rails fails."""
    value = waveform.value_at(t, signal, time, error=MeasureError)
    if value < 0.2 * vdd:
        return 0
    if value > 0.8 * vdd:
        return 1
    raise MeasureError(f"level {value:.3f} V is neither low nor high")


def code_at(t, bits, time, vdd):
    """Code of the bit signals (least significant first) at time."""
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} bits, expected {BITS}")
    return sum(level_at(t, bit, time, vdd) << index for index, bit in enumerate(bits))


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------
def lock_point(t, lock, vtune, vdd, average=1e-6):
    """Time lock first rises and the mean control voltage over the `average`
    seconds before it."""
    t, (lock, vtune) = _series(t, lock, vtune)
    when = rising_edge(t, lock, vdd)
    if when - average < t[0]:
        raise MeasureError("lock comes before a whole averaging window")
    window = (t >= when - average) & (t <= when)
    if np.count_nonzero(window) < 2:
        raise MeasureError("too few samples before lock")
    mean = np.trapezoid(vtune[window], t[window]) / (t[window][-1] - t[window][0])
    return when, float(mean)


def cold_outcome(t, lock, cal_fail, en_pfd, vdd):
    """How a bounded cold start ended: 'locked' once lock has risen, or
    'failed' when lock never rose and the run ends with cal_fail high and the
    detector disabled, which leaves the loop open. Any other ending (no lock,
    no failure, or a failure with the detector still on) is undecided and
    fails."""
    t, (lock, cal_fail, en_pfd) = _series(t, lock, cal_fail, en_pfd)
    if np.any(lock >= vdd / 2):
        if level_at(t, cal_fail, t[-1], vdd):
            raise MeasureError("lock with cal_fail set")
        rising_edge(t, lock, vdd)
        return "locked"
    if not level_at(t, cal_fail, t[-1], vdd):
        raise MeasureError("the run ended with neither lock nor cal_fail")
    if level_at(t, en_pfd, t[-1], vdd):
        raise MeasureError("cal_fail with the detector still enabled")
    return "failed"


# ----------------------------------------------------------------------------
# Relock
# ----------------------------------------------------------------------------
def relock_time(t, perr_ns, enable, wake, tolerance=10e-12, settled_span=1e-6):
    """Time from wake until the detector's phase error stays within
    tolerance of its settled value, s.

    perr_ns is the phase error in ns, which holds only once the detector is
    enabled (enable, s). The settled value is the mean over the last
    settled_span of the run, which must itself stay within the tolerance.
    """
    t, (perr,) = _series(t, np.asarray(perr_ns, dtype=float) * 1e-9)
    if not t[0] <= wake <= enable < t[-1]:
        raise MeasureError("wake and detector enable must fall inside the run, wake first")
    if t[-1] - settled_span <= enable:
        raise MeasureError("the run ends before a settled span after enable")
    tail = t >= t[-1] - settled_span
    settled = float(np.mean(perr[tail]))
    if np.max(np.abs(perr[tail] - settled)) > tolerance:
        raise MeasureError("the phase error has not settled by the end of the run")
    running = t >= enable
    outside = np.nonzero(running & (np.abs(perr - settled) > tolerance))[0]
    if outside.size == 0:
        return enable - wake, settled
    last = outside[-1]
    return float(t[last + 1] - wake), settled


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------
def level(code):
    """Pump current of a trim code in units, (8 + t[2:0]) x (1 + t3)."""
    if not 0 <= code < 16:
        raise MeasureError(f"trim code {code} out of range")
    return (8 + (code & 7)) * (1 + (code >> 3))


def tuning(levels, row, vtune):
    """Frequency of a band's tabulated curve at vtune, Hz (piecewise linear,
    extrapolated from the end segments as in the model)."""
    levels = np.asarray(levels, dtype=float)
    row = np.asarray(row, dtype=float)
    if levels.size != row.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("tuning table must have rising levels and one frequency each")
    if vtune <= levels[0]:
        return float(row[0] + (row[1] - row[0]) / (levels[1] - levels[0]) * (vtune - levels[0]))
    if vtune >= levels[-1]:
        return float(row[-1] + (row[-1] - row[-2]) / (levels[-1] - levels[-2]) * (vtune - levels[-1]))
    return float(np.interp(vtune, levels, row))


def local_gain(levels, row, vtune):
    """K_vco of the tabulated curve at vtune, Hz/V: the slope of the segment
    that holds vtune, or the mean of both where vtune sits on a level."""
    levels = np.asarray(levels, dtype=float)
    row = np.asarray(row, dtype=float)
    slopes = np.diff(row) / np.diff(levels)
    index = np.searchsorted(levels, vtune)
    if index < levels.size and math.isclose(levels[index], vtune, abs_tol=1e-9):
        sides = [slopes[i] for i in (index - 1, index) if 0 <= i < slopes.size]
        return float(np.mean(sides))
    return float(slopes[min(max(index - 1, 0), slopes.size - 1)])


def open_loop(icp, kvco, r1, c1, c2, r3, c3, ndiv=NDIV):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the loop with
    the third-order filter, pump current icp (A, the mean current a cycle per
    cycle of phase error) and oscillator gain kvco (Hz/V)."""
    if min(icp, kvco, r1, c1, c2, r3, c3) <= 0:
        raise MeasureError("loop values must be positive")

    def gain(omega):
        s = 1j * omega
        z = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
        return icp * z / (1 + s * r3 * c3) * kvco / (s * ndiv)

    low, high = 2 * math.pi * 1e3, 2 * math.pi * 1e10
    if abs(gain(low)) < 1 or abs(gain(high)) > 1:
        raise MeasureError("no unity-gain crossing between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    omega = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(gain(omega)))
    return omega / (2 * math.pi), float(margin)


# ----------------------------------------------------------------------------
# Pump trim
# ----------------------------------------------------------------------------
def trim_counts(levels, row, tap_volts, offset, window, ndiv=NDIV, fref=FREF):
    """fb count difference over window reference cycles between the forced
    tap plus and minus offset."""
    high = tuning(levels, row, tap_volts + offset)
    low = tuning(levels, row, tap_volts - offset)
    return (high - low) / ndiv * window / fref


def trim_code(difference, target):
    """Trim code whose level times the count difference is nearest target."""
    if difference <= 0:
        raise MeasureError("count difference must be positive")
    return min(range(16), key=lambda code: (abs(level(code) * difference - target), code))

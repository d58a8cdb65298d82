# ----------------------------------------------------------------------------
# spur.py    reference spur from the control voltage's ripple
# ----------------------------------------------------------------------------
import math
import numbers

import numpy as np

from design import waveform

POINTS = 256                 # samples a reference period for the Fourier sums


class SpurError(ValueError):
    pass


def harmonics(t, v, start, period, cycles, count, points=POINTS):
    """Peak amplitudes of harmonics 1 to count of v over exactly `cycles`
    whole periods from start, V.

    The run's own time points must be fine enough for the highest harmonic,
    at least 4 a period of it, because v is read between them linearly.
    """
    t, (v,) = waveform.checked(t, v, error=SpurError)
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise SpurError(f"window of {cycles!r} reference periods is not a whole number")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise SpurError(f"harmonic count {count!r} is not a positive whole number")
    if not (math.isfinite(period) and period > 0 and math.isfinite(start)):
        raise SpurError(f"bad period {period!r} or start {start!r}")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1]:
        raise SpurError(f"window {start:.4g} to {stop:.4g} s is not inside the run "
                        f"({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t >= start) & (t <= stop)
    steps = np.diff(np.concatenate(([start], t[inside], [stop])))
    if np.max(steps) > period / (4 * count):
        raise SpurError(f"time step of {np.max(steps):.3g} s is too coarse for harmonic {count}")
    samples = cycles * points
    grid = start + np.arange(samples) * (period / points)
    values = np.interp(grid, t, v)
    phase = 2 * np.pi * np.arange(samples) / points
    return np.array([2 / samples * abs(np.sum(values * np.exp(-1j * n * phase)))
                     for n in range(1, count + 1)])


def spur_dbc(kvco, amplitude, n, fref):
    """Sideband of harmonic n of the control voltage, dBc, narrow-band FM:
    beta = kvco x amplitude / (n x fref), sideband beta / 2."""
    if not (kvco > 0 and fref > 0 and n >= 1):
        raise SpurError(f"bad K_vco {kvco!r}, harmonic {n!r} or reference {fref!r}")
    if not (math.isfinite(amplitude) and amplitude >= 0):
        raise SpurError(f"bad ripple amplitude {amplitude!r}")
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(kvco * amplitude / (2 * n * fref))


def spurs(kvco, amplitudes, fref):
    """Spur of each harmonic, dBc, harmonic 1 first."""
    return [spur_dbc(kvco, float(a), n, fref) for n, a in enumerate(amplitudes, 1)]


def worst(values):
    """(harmonic, dBc) of the largest spur; values list harmonic 1 first."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise SpurError("no spur values, or a nan among them")
    index = max(range(len(values)), key=lambda k: values[k])
    return index + 1, values[index]

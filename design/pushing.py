# ----------------------------------------------------------------------------
# pushing.py    oscillator supply pushing and ripple spur
# ----------------------------------------------------------------------------
import math

import numpy as np

from design import tuning, waveform

F_RIPPLE    = 100e6          # Hz, reference rate
SPUR_DBC    = -40.0          # dBc, reference spur limit


class PushingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pushing and spur
# ----------------------------------------------------------------------------
def pushing(freq_low, freq_high, vdd_low, vdd_high):
    """Frequency change over supply change in Hz/V, signed, from two runs."""
    values = [freq_low, freq_high, vdd_low, vdd_high]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PushingError(f"pushing needs four finite numbers, got {values}")
    if freq_low <= 0 or freq_high <= 0:
        raise PushingError("pushing needs positive frequencies")
    if not vdd_high > vdd_low:
        raise PushingError(f"supply steps {vdd_low:g} and {vdd_high:g} V are not in order")
    return (freq_high - freq_low) / (vdd_high - vdd_low)


def pushing_at_rate(in_phase, quadrature, amplitude):
    """Pushing in Hz/V from the deviation of a supply ripple of amplitude A,
    its magnitude with the sign of the part in phase with the supply."""
    values = [in_phase, quadrature, amplitude]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PushingError(f"pushing at rate needs three finite numbers, got {values}")
    if not amplitude > 0:
        raise PushingError(f"ripple amplitude {amplitude!r} V is not positive")
    return math.copysign(math.hypot(in_phase, quadrature), in_phase) / amplitude


def spur_dbc(k_vdd, amplitude, f_m=F_RIPPLE):
    """Sideband of a supply ripple of amplitude A at f_m, narrow-band FM."""
    if not (math.isfinite(k_vdd) and amplitude > 0 and f_m > 0):
        raise PushingError("spur needs a finite gain, a positive ripple and rate")
    if k_vdd == 0:
        return -math.inf
    return 20 * math.log10(abs(k_vdd) * amplitude / (2 * f_m))


def ripple_for_spur(k_vdd, spur=SPUR_DBC, f_m=F_RIPPLE):
    """Supply ripple amplitude in V at f_m that gives the spur through k_vdd."""
    if not (math.isfinite(k_vdd) and k_vdd != 0):
        raise PushingError(f"no ripple limit from a pushing of {k_vdd!r} Hz/V")
    if not (math.isfinite(spur) and spur < 0 and f_m > 0):
        raise PushingError("spur must be negative in dBc and the rate positive")
    return 2 * f_m * 10 ** (spur / 20) / abs(k_vdd)


def fm_tone(time, signal, f_m, start, stop, min_periods=2):
    """Frequency deviation at f_m of an oscillation, as (in phase, quadrature).

    The instantaneous frequency is one over each period between rising zero
    crossings, placed at the period's middle, and a line plus a sine and a
    cosine of (f_m, phase zero at start) are fitted to it over whole periods
    of f_m. The line takes up the slow drift of the varactor gates' bias.
    The in-phase part is the sine's, in Hz.
    """
    time, (signal,) = waveform.checked(time, signal, error=PushingError)
    if not (f_m > 0 and stop > start):
        raise PushingError("fm_tone needs a positive rate and a span")
    periods = int(math.floor((stop - start) * f_m * (1 + 1e-9)))
    if periods < min_periods:
        raise PushingError(f"{periods} periods of {f_m:g} Hz between {start:g} and "
                           f"{stop:g} s, need {min_periods}")
    stop = start + periods / f_m
    window = (time >= start) & (time <= stop)
    edges = tuning.rising_crossings(time[window], signal[window])
    if edges.size < 8 * periods + 1:
        raise PushingError(f"{edges.size} rising crossings in {periods} periods of "
                           f"{f_m:g} Hz, too few to read a tone")
    middle = 0.5 * (edges[1:] + edges[:-1])
    freq = 1 / np.diff(edges)
    phase = 2 * np.pi * f_m * (middle - start)
    basis = np.column_stack([np.ones_like(phase), phase, np.sin(phase), np.cos(phase)])
    (_, _, in_phase, quadrature), *_ = np.linalg.lstsq(basis, freq, rcond=None)
    return float(in_phase), float(quadrature)



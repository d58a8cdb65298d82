# ----------------------------------------------------------------------------
# calibration.py    band and trim codes that wrap_ctrl would choose
# ----------------------------------------------------------------------------
"""Band search and pump trim of wrap_ctrl, run on a fitted tuning table.

The arithmetic follows rtl/wrap_seq.sv step by step, in counts, so that the
codes can be compared with the logic's own. Each count is the number of fb
edges in a window of reference cycles, rounded to the nearest whole edge,
with the control node forced as the sequencer forces it and the varactor
taps settled.
"""
from dataclasses import dataclass, field

import numpy as np

# ----------------------------------------------------------------------------
# Logic constants
# ----------------------------------------------------------------------------
FREF           = 100e6
NDIV           = 32
CENTRE_TAP     = 7
SEARCH_WINDOW  = 2048        # register default, also the count target
TRIM_WINDOW    = 8192        # register default
TRIM_TARGET    = 2406        # register default, from the detector and pump gain fitted at tt
NEIGHBOUR_NUM  = 3           # keep band b + 1 within 3/8 of a band step
NEIGHBOUR_DEN  = 8
OFFSET_TAPS    = 4           # forced offset in tap steps
STEP_LIMIT_SHIFT = 4         # band step above window/16 fails


class CalibrationError(ValueError):
    pass


@dataclass
class Calibration:
    band: int
    trim: int
    tap: int
    tap_voltage: float
    lock_voltage: float
    visited: list
    counts: dict = field(default_factory=dict)
    failed: str = ""


def level(code):
    """Pump current of a trim code in unit currents."""
    return (8 + (code & 7)) * (1 + (code >> 3))


def tap_voltage(tap, vdd):
    return (8 + tap) / 32 * vdd


def frequency(fit, band, vtune):
    """Oscillator frequency from the fitted table, piecewise linear and
    extrapolated from the end segments as the model does."""
    bands = fit.get("bands", {})
    key = str(band)
    if key not in bands:
        raise CalibrationError(f"band {band} is not in the fitted table "
                               f"(bands {', '.join(sorted(bands, key=int))})")
    levels = np.asarray(fit["levels"], dtype=float)
    freqs = np.asarray(bands[key], dtype=float)
    if levels.size < 2 or levels.shape != freqs.shape or not np.all(np.isfinite(freqs)):
        raise CalibrationError(f"band {band}: bad tuning table")
    if np.any(np.diff(levels) <= 0):
        raise CalibrationError("tuning table levels must rise")
    if vtune < levels[0]:
        return float(freqs[0] + (freqs[1] - freqs[0]) * (vtune - levels[0]) / (levels[1] - levels[0]))
    if vtune > levels[-1]:
        return float(freqs[-1] + (freqs[-1] - freqs[-2]) * (vtune - levels[-1])
                     / (levels[-1] - levels[-2]))
    return float(np.interp(vtune, levels, freqs))


def count(fit, band, vtune, window):
    """fb edges in a window of reference cycles."""
    return int(np.floor(frequency(fit, band, vtune) / NDIV / FREF * window + 0.5))


def nearest(candidates):
    """Index of the first smallest value, as the logic's search keeps it."""
    best = 0
    for index, value in enumerate(candidates):
        if value < candidates[best]:
            best = index
    return best


def calibrate(fit, trim_target=TRIM_TARGET, search_window=SEARCH_WINDOW,
              trim_window=TRIM_WINDOW):
    """Codes that calibration ends on for a fit dict (vdd, levels, bands,
    force_offset). A calibration that the logic would fail comes back with
    failed set and the codes it holds."""
    for key in ("vdd", "levels", "bands", "force_offset"):
        if key not in fit:
            raise CalibrationError(f"fit has no {key}")
    vdd = float(fit["vdd"])
    offset = float(fit["force_offset"])
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(offset) and offset > 0):
        raise CalibrationError(f"bad vdd {vdd!r} or force offset {offset!r}")
    target = search_window
    centre = tap_voltage(CENTRE_TAP, vdd)
    counts, visited = {}, []

    def measure(name, band, vtune, window=search_window):
        visited.append(band)
        counts[name] = count(fit, band, vtune, window)
        return counts[name]

    def result(band, trim, tap, lock, failed=""):
        return Calibration(band=band, trim=trim, tap=tap, tap_voltage=tap_voltage(tap, vdd),
                           lock_voltage=lock, visited=visited, counts=counts, failed=failed)

    # binary search at the centre tap, code 0 fastest
    band, mask = 8, 8
    while True:
        keep = measure(f"search_{len(visited)}_b{band}", band, centre) >= target
        if mask == 1:
            band = (14 if band == 15 else band) if keep else band & ~1
            break
        band = (band if keep else band & ~mask) | (mask >> 1)
        mask >>= 1

    # neighbour pair, band b against the slower b + 1
    low = measure("pair_low", band, centre)
    high = measure("pair_high", band + 1, centre)
    step = low - high
    slower = band + 1
    if step <= 0 or step > target >> STEP_LIMIT_SHIFT:
        return result(slower, 0, CENTRE_TAP, centre, f"band step of {step} counts")
    if low < target:
        pick = band
        if NEIGHBOUR_DEN * (target - low) > NEIGHBOUR_NUM * step:
            return result(slower, 0, CENTRE_TAP, centre, "target above the faster band")
    elif high >= target:
        pick = slower
        if NEIGHBOUR_DEN * (high - target) > (NEIGHBOUR_DEN - NEIGHBOUR_NUM) * step:
            return result(slower, 0, CENTRE_TAP, centre, "target below the slower band")
    elif NEIGHBOUR_DEN * (target - high) <= NEIGHBOUR_NUM * step:
        pick = slower
    else:
        pick = band
    band = pick
    residual = target - (high if band == slower else low)
    counts["residual"] = residual

    # coarse gain at the centre tap and the nearest preset tap
    up = measure("coarse_up", band, centre + offset)
    down = measure("coarse_down", band, centre - offset)
    coarse = up - down
    counts["coarse_diff"] = coarse
    span = 2 * OFFSET_TAPS
    errors = [abs(span * residual - (code - CENTRE_TAP) * coarse) for code in range(16)]
    tap = nearest(errors)
    lock = centre + 2 * offset * residual / coarse if coarse > 0 else centre
    if coarse <= 0 or 2 * errors[tap] > coarse:
        return result(band, 0, tap if coarse > 0 else CENTRE_TAP, lock,
                      "lock tap outside the ladder")

    # trim from the count difference about the preset tap
    preset = tap_voltage(tap, vdd)
    up = measure("trim_up", band, preset + offset, trim_window)
    down = measure("trim_down", band, preset - offset, trim_window)
    difference = up - down
    counts["trim_diff"] = difference
    errors = [abs(level(code) * difference - trim_target) for code in range(16)]
    trim = nearest(errors)
    if difference <= 0 or 16 * errors[trim] > trim_target:
        return result(band, trim, tap, lock, "trim target outside the trim range")
    return result(band, trim, tap, lock)


def lock_voltage(fit, band, target=NDIV * FREF):
    """Control voltage where the fitted band reaches the target, by bisection
    on the table."""
    levels = np.asarray(fit["levels"], dtype=float)
    low, high = float(levels[0]), float(levels[-1])
    if not frequency(fit, band, low) <= target <= frequency(fit, band, high):
        raise CalibrationError(f"band {band} does not reach {target / 1e9:g} GHz "
                               f"from {low:g} to {high:g} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if frequency(fit, band, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)

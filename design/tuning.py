# ----------------------------------------------------------------------------
# tuning.py    oscillator tuning-curve measurements
# ----------------------------------------------------------------------------
import csv
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from design import waveform

COLUMNS     = ["band", "vtune_v", "freq_ghz", "amp_v"]
LOCK_WINDOW = (0.4, 1.3)           # V, control voltage held at lock
F_TARGET    = 3.2e9                # Hz, output at lock
CENTRE_TAP  = 0.47                 # of vdd
CURVE_STEP  = 0.15                 # V either side of the centre tap
TOLERANCE   = 0.3e6                # Hz at the lock voltage


class TuningError(ValueError):
    pass


def _checked(t, v):
    t, (v,) = waveform.checked(t, v, error=TuningError)
    return t, v


def rising_crossings(t, v):
    """Times where v crosses zero going up."""
    return waveform.crossings(t, v, 0.0, "rise", error=TuningError)


def frequency(t, v, start, stop, min_cycles=8):
    """Mean frequency in Hz over the whole cycles between start and stop."""
    t, v = _checked(t, v)
    window = (t >= start) & (t <= stop)
    crossings = rising_crossings(t[window], v[window])
    if crossings.size < min_cycles + 1:
        raise TuningError(f"{crossings.size} rising crossings between {start:g} and "
                          f"{stop:g} s, need {min_cycles + 1}")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def amplitude(t, v, start, stop):
    """Half the peak-to-peak value between start and stop."""
    t, v = _checked(t, v)
    window = (t >= start) & (t <= stop)
    if not np.any(window):
        raise TuningError("empty window")
    return 0.5 * (v[window].max() - v[window].min())


def band_range(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise TuningError("a band needs at least two positive frequencies")
    return float(freq.min()), float(freq.max())


def band_range_within(vtune, freq, low, high, reach=0.005):
    """Lowest and highest frequency of one curve with vtune held in low to high.

    The curve is interpolated at both ends of the span. It must reach each end
    within `reach` volts, because the measured control voltage of a level sits
    a few millivolts off its set value. With levels 125 mV apart the chord
    lies under the curve's knee by about 1 MHz.
    """
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.shape != freq.shape or vtune.size < 2:
        raise TuningError("need at least two points of one curve")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise TuningError("non-finite point")
    if not high > low:
        raise TuningError(f"empty span {low:g} to {high:g} V")
    order = np.argsort(vtune)
    vtune, freq = vtune[order], freq[order]
    if np.any(np.diff(vtune) <= 0):
        raise TuningError("repeated control voltage")
    if vtune[0] > low + reach or vtune[-1] < high - reach:
        raise TuningError(f"curve spans {vtune[0]:.4g} to {vtune[-1]:.4g} V, "
                          f"not {low:g} to {high:g} V")
    inside = freq[(vtune > low) & (vtune < high)]
    ends = np.interp([low, high], vtune, freq)
    values = np.concatenate([ends, inside])
    return float(values.min()), float(values.max())


def overlap_pct(first, second):
    """Overlap of two (low, high) ranges as a share of the narrower one."""
    for low, high in (first, second):
        if not high > low:
            raise TuningError(f"empty range {low:g} to {high:g}")
    narrower = min(first[1] - first[0], second[1] - second[0])
    shared = min(first[1], second[1]) - max(first[0], second[0])
    return 100.0 * shared / narrower


def overlap_min_pct(ranges):
    """Least overlap of adjacent bands; ranges are ordered by band code."""
    if len(ranges) < 2:
        raise TuningError("need at least two bands")
    return min(overlap_pct(ranges[k], ranges[k + 1]) for k in range(len(ranges) - 1))


def kvco(vtune, freq, at, half_span=0.125):
    """Slope of freq over vtune at `at`, by a central difference of the curve."""
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.shape != freq.shape or vtune.size < 3:
        raise TuningError("need at least three points of one curve")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise TuningError("non-finite point")
    order = np.argsort(vtune)
    vtune, freq = vtune[order], freq[order]
    if np.any(np.diff(vtune) <= 0):
        raise TuningError("repeated control voltage")
    low, high = at - half_span, at + half_span
    if low < vtune[0] - 1e-9 or high > vtune[-1] + 1e-9:
        raise TuningError(f"{at:g} +- {half_span:g} V is outside the swept range")
    return (np.interp(high, vtune, freq) - np.interp(low, vtune, freq)) / (2 * half_span)


def write_curves(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for band, vtune, freq, amp in rows:
            writer.writerow([band, f"{vtune:.4f}", f"{freq:.6f}", f"{amp:.4f}"])


def read_curves(path):
    """Return {band: (vtune, freq_ghz, amp)} from a curve file."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"missing curve file {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise TuningError(f"{path}: header {header}, expected {COLUMNS}")
        points = {}
        for number, row in enumerate(reader, start=2):
            if len(row) != len(COLUMNS):
                raise TuningError(f"{path}:{number}: {len(row)} fields")
            try:
                band = int(row[0])
                values = [float(field) for field in row[1:]]
            except ValueError as exc:
                raise TuningError(f"{path}:{number}: {exc}") from exc
            if not all(np.isfinite(values)):
                raise TuningError(f"{path}:{number}: non-finite value")
            points.setdefault(band, []).append(values)
    if not points:
        raise TuningError(f"{path}: no points")
    return {band: tuple(np.array(column) for column in zip(*rows))
            for band, rows in sorted(points.items())}


def figures(curves, mid=0.85, lock=LOCK_WINDOW):
    """Bench figures from {band: (vtune, freq_ghz, amp)}, bands 0 upwards."""
    bands = sorted(curves)
    if bands != list(range(len(bands))):
        raise TuningError(f"bands {bands} are not 0 to {len(bands) - 1}")
    ranges = [band_range(curves[band][1]) for band in bands]
    locked = [band_range_within(curves[band][0], curves[band][1], *lock) for band in bands]
    result = {"f_low_ghz": min(low for low, _ in ranges),
              "f_high_ghz": max(high for _, high in ranges),
              "overlap_min_pct": overlap_min_pct(ranges),
              "overlap_lock_min_pct": overlap_min_pct(locked)}
    for band in bands:
        vtune, freq = curves[band][0], curves[band][1]
        result[f"kvco_b{band}_mhz_per_v"] = 1000.0 * kvco(vtune, freq, mid)
    return result


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------
def lock_point(frequency, vdd, target=F_TARGET, log=None, workers=1):
    """Band and control voltage where frequency(band, vtune) meets target.

    Band search as calibration does it at the centre tap, then a quadratic
    through three points of the band's curve and secant steps on the
    measured curve. Returns (band, vtune, slope in Hz/V). With workers > 1
    the two ends of a band's curve run side by side.
    """
    centre = CENTRE_TAP * vdd
    cache = {}

    def measure(band, vtune):
        key = (band, round(vtune, 4))
        if key not in cache:
            cache[key] = frequency(band, vtune)
            if log:
                log(f"band {band:2d} vtune {vtune:.4f} V: {cache[key] / 1e9:.5f} GHz")
        return cache[key]

    # highest code still above the target, then the nearer neighbour
    band = 0
    for bit in (8, 4, 2, 1):
        if measure(band | bit, centre) >= target:
            band |= bit
    if band < 15 and measure(band, centre) >= target:
        if abs(measure(band + 1, centre) - target) < abs(measure(band, centre) - target):
            band += 1

    # A band whose curve misses the target hands over to its neighbour,
    # because the search compares the centre tap only.
    volts = [centre - CURVE_STEP, centre, centre + CURVE_STEP]
    tried = set()
    while True:
        tried.add(band)
        if workers > 1:
            with ThreadPoolExecutor(max_workers=min(workers, 2)) as pool:
                list(pool.map(lambda v: measure(band, v), volts[::2]))
        freqs = [measure(band, v) for v in volts]
        slope = (freqs[2] - freqs[0]) / (volts[2] - volts[0])
        if slope <= 0:
            raise TuningError(f"band {band}: frequency falls with vtune "
                               f"({slope / 1e6:.1f} MHz/V)")
        if freqs[0] > target and band < 15 and band + 1 not in tried:
            band += 1
        elif freqs[2] < target and band > 0 and band - 1 not in tried:
            band -= 1
        else:
            break

    quad = np.polyfit(np.array(volts) - centre, freqs, 2)
    roots = np.roots(quad - np.array([0, 0, target]))
    real = [root.real + centre for root in roots
            if abs(root.imag) < 1e-9 and abs(root.real) <= 2 * CURVE_STEP]
    if not real:
        raise TuningError(f"band {band}: {target / 1e9:g} GHz is not within "
                           f"{2 * CURVE_STEP:.2f} V of the centre tap")
    vlock = min(real, key=lambda v: abs(v - centre))

    # secant steps on the measured curve, because the fit is read away from
    # its points and an error of 1 MHz walks 3 ps a reference cycle
    for _ in range(3):
        error = measure(band, vlock) - target
        if abs(error) < TOLERANCE:
            return band, vlock, slope
        vlock -= error / slope
    raise TuningError(f"band {band}: lock voltage did not converge "
                       f"({error / 1e6:.2f} MHz at {vlock:.4f} V)")

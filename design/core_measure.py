# ----------------------------------------------------------------------------
# core_measure.py    drawn core frequency at the control range ends
# ----------------------------------------------------------------------------
import numpy as np

from design import spice, tuning

# A window whose mean control voltage is further than this from its level has
# not followed the step, so its frequency belongs to no level.
LEVEL_TOLERANCE = 0.02                                   # V


def band_points(path, band, windows, min_amp):
    """Rows (band, vtune, freq_ghz, amp) of one band's wrdata file, a window each.

    The file holds time, the differential output and the control voltage.
    An amplitude under min_amp is a dead or unsettled core and fails.
    """
    try:
        t, columns = spice.read_wrdata(path, ["vdiff", "vtune"])
    except ValueError as exc:
        raise tuning.TuningError(f"{path}: {exc}") from exc
    rows = []
    for start, stop in windows:
        freq = tuning.frequency(t, columns["vdiff"], start, stop)
        amp = tuning.amplitude(t, columns["vdiff"], start, stop)
        if amp < min_amp:
            raise tuning.TuningError(f"band {band}: amplitude {amp:.3f} V between "
                                     f"{start:g} and {stop:g} s")
        window = (t >= start) & (t <= stop)
        rows.append((band, float(columns["vtune"][window].mean()), freq / 1e9, amp))
    return rows


def at_level(curves, level, bands):
    """Frequency in GHz of every band at one control voltage, {band: freq}."""
    if sorted(curves) != sorted(bands):
        raise tuning.TuningError(f"bands {sorted(curves)}, expected {sorted(bands)}")
    result = {}
    for band in sorted(bands):
        vtune, freq = np.asarray(curves[band][0]), np.asarray(curves[band][1])
        nearest = int(np.argmin(np.abs(vtune - level)))
        if abs(vtune[nearest] - level) > LEVEL_TOLERANCE:
            raise tuning.TuningError(f"band {band}: no point within "
                                     f"{1000 * LEVEL_TOLERANCE:g} mV of {level:g} V")
        result[band] = float(freq[nearest])
    return result


def highest(frequencies):
    """(band, freq) of the highest frequency in {band: freq}."""
    if not frequencies:
        raise tuning.TuningError("no bands")
    band = max(frequencies, key=frequencies.get)
    return band, frequencies[band]


def lowest(frequencies):
    """(band, freq) of the lowest frequency in {band: freq}."""
    if not frequencies:
        raise tuning.TuningError("no bands")
    band = min(frequencies, key=frequencies.get)
    return band, frequencies[band]

# ----------------------------------------------------------------------------
# pump.py    charge pump measurements
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class PumpError(ValueError):
    pass


def _clean(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise PumpError(f"{name}: need a one-dimensional series of at least two points")
    if not np.all(np.isfinite(array)):
        raise PumpError(f"{name}: contains nan or inf")
    if length is not None and array.size != length:
        raise PumpError(f"{name}: {array.size} points, expected {length}")
    return array


def relative_mismatch(up, dn):
    """(up - dn) over their mean, positive when the up current is larger."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    mean = 0.5 * (up + dn)
    if np.any(mean <= 0):
        raise PumpError("pump currents must be positive")
    return (up - dn) / mean


def worst_mismatch(up, dn):
    """Signed mismatch of largest magnitude over paired up and dn currents."""
    up = np.atleast_1d(np.asarray(up, dtype=float))
    dn = np.atleast_1d(np.asarray(dn, dtype=float))
    if up.ndim != 1 or up.size == 0 or up.size != dn.size:
        raise PumpError("up and dn must be paired series of equal length")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise PumpError("pump currents contain nan or inf")
    mismatch = relative_mismatch(up, dn)
    return float(mismatch[np.argmax(np.abs(mismatch))])


def output_range(volts, up, dn, mid=0.8, tolerance=0.05):
    """Output voltages around mid where both currents stay within tolerance.

    Each current is compared with its own value at mid, and up and dn with
    each other. The range is the connected interval that contains mid, with
    its ends interpolated between sweep points.
    """
    volts = _clean("volts", volts)
    up = _clean("up", up, volts.size)
    dn = _clean("dn", dn, volts.size)
    if np.any(np.diff(volts) <= 0):
        raise PumpError("sweep voltages must rise")
    if not volts[0] < mid < volts[-1]:
        raise PumpError(f"mid point {mid} V is outside the sweep")
    up_mid = np.interp(mid, volts, up)
    dn_mid = np.interp(mid, volts, dn)
    if up_mid <= 0 or dn_mid <= 0:
        raise PumpError("pump currents at mid must be positive")
    margin = np.minimum.reduce([
        tolerance - np.abs(up / up_mid - 1),
        tolerance - np.abs(dn / dn_mid - 1),
        tolerance - np.abs(relative_mismatch(np.maximum(up, 1e-30), np.maximum(dn, 1e-30)))])
    centre = int(np.searchsorted(volts, mid))
    if margin[centre] < 0 and margin[max(centre - 1, 0)] < 0:
        raise PumpError("pump is out of tolerance at mid")

    def edge(step):
        index = centre if margin[centre] >= 0 else centre - 1
        while 0 <= index + step < volts.size and margin[index + step] >= 0:
            index += step
        if not 0 <= index + step < volts.size:
            return float(volts[index])
        inside, outside = index, index + step
        fraction = margin[inside] / (margin[inside] - margin[outside])
        return float(volts[inside] + fraction * (volts[outside] - volts[inside]))

    return edge(-1), edge(+1)


def trim_ladder(currents):
    """Span, largest step and monotonicity of the currents of codes 0 to 15."""
    values = _clean("currents", currents, 16)
    if np.any(values <= 0):
        raise PumpError("trim currents must be positive")
    steps = values[1:] / values[:-1] - 1
    return {"ratio": float(values[-1] / values[0]),
            "max_step": float(np.max(np.abs(steps))),
            "monotonic": bool(np.all(steps > 0))}


def settling_time(time, value, final, band, start):
    """Time from start until value enters band about final and stays there."""
    time = _clean("time", time)
    value = _clean("value", value, time.size)
    if band <= 0:
        raise PumpError("band must be positive")
    if not time[0] <= start < time[-1]:
        raise PumpError("start is outside the record")
    after = time >= start
    outside = np.abs(value - final) > band
    if outside[-1]:
        raise PumpError("value has not settled by the end of the record")
    last = np.nonzero(outside & after)[0]
    if last.size == 0:
        return 0.0
    index = last[-1]
    t0, t1 = time[index], time[index + 1]
    e0 = abs(value[index] - final) - band
    e1 = abs(value[index + 1] - final) - band
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def read_figures(path):
    """Figures of a bench output file, one 'name = number' a line."""
    path = Path(path)
    if not path.is_file():
        raise PumpError(f"missing figures file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = FIGURE.match(text)
        if not match:
            raise PumpError(f"{path}:{number}: not a figure line: {text!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise PumpError(f"{path}:{number}: value is not finite")
        figures[match.group(1)] = value
    if not figures:
        raise PumpError(f"{path}: no figures")
    return figures


def code_currents(figures, prefix="icp_code", suffix="_ma"):
    """Currents of codes 0 to 15 from a figures table, in code order."""
    missing = [code for code in range(16) if f"{prefix}{code}{suffix}" not in figures]
    if missing:
        raise PumpError(f"no current for codes {missing}")
    return [figures[f"{prefix}{code}{suffix}"] for code in range(16)]

# ----------------------------------------------------------------------------
# bias_measure.py    bias spread and start-up from simulation output
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from design import waveform


class MeasureError(ValueError):
    pass


def read_print(path, names):
    """Values of an ngspice 'print' of scalars, one 'name = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing print file {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {n: found[n.lower()] for n in names}


def spread(sweeps):
    """Lowest and highest value over several sweeps of one quantity."""
    if len(sweeps) == 0:
        raise MeasureError("no sweeps given")
    values = []
    for sweep in sweeps:
        sweep = np.asarray(sweep, dtype=float)
        if sweep.size == 0 or not np.all(np.isfinite(sweep)):
            raise MeasureError("a sweep is empty or holds a non-finite value")
        values.append(sweep)
    joined = np.concatenate(values)
    return float(joined.min()), float(joined.max())


def worst_supply_change(sweeps):
    """Largest end-to-end change over a supply sweep, in percent of its mean."""
    if len(sweeps) == 0:
        raise MeasureError("no sweeps given")
    worst = None
    for sweep in sweeps:
        sweep = np.asarray(sweep, dtype=float)
        if sweep.size < 2 or not np.all(np.isfinite(sweep)):
            raise MeasureError("a supply sweep needs 2 finite points or more")
        mean = np.mean(sweep)
        if not mean > 0:
            raise MeasureError("a supply sweep has no positive current")
        change = 100 * abs(sweep[-1] - sweep[0]) / mean
        worst = change if worst is None else max(worst, change)
    return float(worst)


def settle_time(t, current, final, tolerance):
    """First time after which current stays within tolerance of final."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.shape != current.shape or t.size < 2:
        raise MeasureError("time and current must match and hold 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("start-up waveform holds a non-finite value")
    if not final > 0:
        raise MeasureError(f"final current must be positive, not {final:g}")
    outside = np.abs(current - final) > tolerance * final
    if outside[-1]:
        raise MeasureError(f"current ends at {current[-1]:g}, not within "
                           f"{100 * tolerance:g}% of {final:g}: no start-up")
    last = np.nonzero(outside)[0]
    return float(t[last[-1] + 1]) if last.size else float(t[0])


def drift_pct(products, reference=27):
    """Signed largest change of a product over temperature, in percent of its reference value.

    products maps temperature in C to the product at that temperature.
    """
    if reference not in products or len(products) < 2:
        raise MeasureError(f"need the {reference:g} C value and one other temperature")
    values = {}
    for temp, value in products.items():
        value = float(value)
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"product at {temp:g} C is {value:g}, not a positive number")
        values[temp] = value
    base = values[reference]
    changes = [100 * (value - base) / base for temp, value in values.items() if temp != reference]
    return float(max(changes, key=abs))


def window_mean(t, value, width, step):
    """Running mean of value over width, on a uniform grid of the given step.

    Trap integration can leave a branch current alternating from one time
    point to the next around its true value, so settling is judged on this
    mean rather than on single points.
    """
    t, (value,) = waveform.checked(t, value, error=MeasureError, minimum=2)
    if not (width > 0 and step > 0 and width >= step):
        raise MeasureError("window and step must be positive, the window at least one step")
    grid = np.arange(t[0], t[-1] + step / 2, step)
    resampled = np.interp(grid, t, value)
    count = max(int(round(width / step)), 1)
    if grid.size < count:
        raise MeasureError("waveform is shorter than the window")
    mean = np.convolve(resampled, np.ones(count) / count, mode="valid")
    return grid[count - 1:], mean

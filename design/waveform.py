# ----------------------------------------------------------------------------
# waveform.py    checks shared by the transient measurements
# ----------------------------------------------------------------------------
import numpy as np


def checked(time, *signals, error=ValueError):
    """Time axis and signals as float arrays; raise error on anything unusable."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 3:
        raise error("time axis is missing or shorter than 3 points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise error("time axis is not finite and strictly increasing")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise error(f"signal of {signal.size} points against {time.size} times")
        if not np.all(np.isfinite(signal)):
            raise error("signal holds nan or inf")
        out.append(signal)
    return time, out

# ----------------------------------------------------------------------------
# divider.py    edge timing and division checks for divider benches
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from design import spice, waveform


class MeasureError(ValueError):
    pass


def crossings(t, v, level, edge="rise"):
    return waveform.crossings(t, v, level, edge, error=MeasureError)


def divides_by(clock_edges, output_edges, ratio, start, stop, min_periods):
    """True when every output period in [start, stop] holds exactly ratio clock edges.

    Output periods are taken between consecutive output rising edges, and
    fewer than min_periods of them in the window counts as a failure.
    """
    if ratio < 1 or min_periods < 1 or stop <= start:
        raise MeasureError("ratio, period count and window must be positive")
    clock = np.sort(np.asarray(clock_edges, dtype=float))
    output = np.asarray(output_edges, dtype=float)
    output = output[(output >= start) & (output <= stop)]
    if output.size < min_periods + 1:
        return False
    counts = np.diff(np.searchsorted(clock, output))
    return bool(np.all(counts == ratio))


def full_swing(t, v, vdd, start, margin=0.1, min_cycles=4):
    """True when every half cycle after start reaches within margin x vdd of its rail.

    Half cycles are split at the mid-supply crossings; fewer than min_cycles
    full cycles counts as a failure.
    """
    if vdd <= 0 or not 0 < margin < 0.5:
        raise MeasureError("supply must be positive and margin below one half")
    t, (v,) = waveform.checked(t, v, error=MeasureError, minimum=2)
    keep = t >= start
    t, v = t[keep], v[keep]
    if t.size < 2:
        raise MeasureError(f"no samples after {start:g} s")
    edges = np.sort(np.concatenate([crossings(t, v, vdd / 2, "rise"),
                                    crossings(t, v, vdd / 2, "fall")]))
    if edges.size < 2 * min_cycles + 1:
        return False
    for begin, end in zip(edges[:-1], edges[1:]):
        part = v[(t > begin) & (t < end)]
        if part.size == 0:
            return False
        if part.mean() > vdd / 2:
            if part.max() < (1 - margin) * vdd:
                return False
        elif part.min() > margin * vdd:
            return False
    return True


def first_edge_cycles(release, clock_edges, stage_edges, fb_edges):
    """Clock cycles from reset release to the clock edge that raises fb.

    stage_edges lists the rising edges of each stage output before fb, first
    stage first. The clock edge is found by tracing fb's first rise back
    through the ripple chain, since the chain delay can exceed a clock
    period. A fb edge that no stage edge explains counts as zero cycles.
    """
    fb = np.asarray(fb_edges, dtype=float)
    fb = fb[fb > release]
    if fb.size == 0:
        raise MeasureError("fb never rose after release")
    when = fb[0]
    chain = [clock_edges] + list(stage_edges)
    for edges in reversed([np.asarray(one, dtype=float) for one in chain]):
        before = edges[(edges > release) & (edges < when)]
        if before.size == 0:
            return 0
        when = before[-1]
    clock = np.asarray(clock_edges, dtype=float)
    return int(np.count_nonzero((clock > release) & (clock <= when)))


def transition_times(t, v, vdd, start, low=0.2, high=0.8):
    """Mean rise and fall times between low and high shares of vdd after start."""
    t, (v,) = waveform.checked(t, v, error=MeasureError, minimum=2)
    if not 0 < low < high < 1:
        raise MeasureError("thresholds must satisfy 0 < low < high < 1")
    times = []
    for edge, first, second in (("rise", low, high), ("fall", high, low)):
        begin = crossings(t, v, first * vdd, edge)
        end = crossings(t, v, second * vdd, edge)
        begin = begin[begin >= start]
        spans = []
        for moment in begin:
            later = end[end > moment]
            if later.size:
                spans.append(later[0] - moment)
        if not spans:
            raise MeasureError(f"no complete {edge} edge after {start:g} s")
        times.append(float(np.mean(spans)))
    return tuple(times)


# ----------------------------------------------------------------------------
# Reset bench results
# ----------------------------------------------------------------------------
RESET_COLUMNS = ["rst", "ck", "q1", "q2", "q3", "q4", "fb"]


def reset_report(path, vdd):
    t, wave = spice.read_wrdata(path, RESET_COLUMNS)
    level = vdd / 2
    falls = crossings(t, wave["rst"], level, "fall")
    if falls.size != 1:
        raise MeasureError(f"expected one reset release, found {falls.size}")
    release = float(falls[0])
    edges = {name: crossings(t, wave[name], level, "rise") for name in RESET_COLUMNS[1:]}
    cycles = first_edge_cycles(release, edges["ck"],
                               [edges[name] for name in ("q1", "q2", "q3", "q4")],
                               edges["fb"])
    return cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description="first fb edge after reset release")
    parser.add_argument("data", nargs="?", help="wrdata file of rst ck q1 q2 q3 q4 fb; "
                        "default div32_reset.dat in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="supply; default $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    data = args.data
    if data is None and os.environ.get("SIGNOFF_DIR"):
        data = Path(os.environ["SIGNOFF_DIR"]) / "div32_reset.dat"
    vdd = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if data is None or vdd is None:
        print("divider: give the data file and the supply", file=sys.stderr)
        return 1
    try:
        cycles = reset_report(data, float(vdd))
    except (MeasureError, spice.SpiceError, OSError, ValueError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    print(f"first_edge_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

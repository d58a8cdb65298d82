#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core.py    drawn core frequency at the control range ends
# ----------------------------------------------------------------------------
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import vco                               # noqa: E402
from design import core_measure, kit, spice, tuning  # noqa: E402

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
# The top level comes first, so the gated point is held from the operating
# point. The bottom level follows a 1 V step through the filter's output
# impedance and the varactor channels (about 3 ns), so it is held twice as
# long as start-up.
BANDS  = range(16)
TOP    = vco.LEVELS[-1]                              # V, the pump's top
BOTTOM = vco.LEVELS[0]                               # V, the pump's bottom
WINDOW = vco.HOLD - vco.SETTLE                       # s, measured span a level
LOWER  = 2 * vco.FIRST                               # s, bottom level's hold
BLOCKS = ["coil_pi", "cml2cmos", "varactor_bias"]    # schematic around the core


def control():
    """PWL points of the control voltage: top, then bottom."""
    step_at = vco.FIRST
    stop = step_at + vco.RAMP + LOWER
    return [(0.0, TOP), (step_at, TOP), (step_at + vco.RAMP, BOTTOM), (stop, BOTTOM)]


def windows():
    """Measured spans of the two levels, each after its settling time."""
    step_at = vco.FIRST
    stop = step_at + vco.RAMP + LOWER
    return [(step_at - WINDOW, step_at), (stop - WINDOW, stop)]


def deck(band, header, netlist, blocks, data):
    """The oscillator bench's deck with the blocks around the core and the two levels."""
    return vco.deck(band, header, netlist, f".include {blocks}", data, control())


def run_band(band, header, netlist, blocks, workdir):
    name = f"band{band:02d}"
    data = workdir / f"{name}.dat"
    spice.run(deck(band, header, netlist, blocks, data.name), workdir, name)
    return core_measure.band_points(data, band, windows(), vco.MIN_AMP)


def main():
    parser = kit.bench_arguments("drawn core frequency over every band")
    parser.add_argument("--netlist", type=Path,
                        help="vco_core netlist in place of the corner's (an extraction)")
    args = parser.parse_args()

    header, netlist, _, workdir = kit.bench_corner(args, "core", ["vco_core"],
                                                   tag=time.strftime("%Y%m%d-%H%M%S"))
    if any(workdir.glob("band*.dat")):
        raise kit.KitError(f"{workdir} holds an earlier run; give a new folder")
    if args.netlist:
        netlist = args.netlist.resolve()
        if not netlist.is_file():
            raise kit.KitError(f"missing netlist {netlist}")
    blocks = workdir / "blocks.spice"
    blocks.write_text(kit.netlist_text(BLOCKS))
    jobs = max(1, int(os.environ.get("WRAP_JOBS", "2")))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda band: run_band(band, header, netlist, blocks,
                                                      workdir), BANDS))
    tuning.write_curves(workdir / "core.csv", [row for rows in results for row in rows])

    curves = tuning.read_curves(workdir / "core.csv")
    high_band, f_high = core_measure.highest(core_measure.at_level(curves, TOP, BANDS))
    low_band, f_low = core_measure.lowest(core_measure.at_level(curves, BOTTOM, BANDS))
    print(f"f_high_ghz = {f_high:.4f}")
    print(f"f_high_band = {high_band}")
    print(f"f_low_ghz = {f_low:.4f}")
    print(f"f_low_band = {low_band}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, spice.SpiceError, tuning.TuningError) as exc:
        print(f"core bench failed: {exc}", file=sys.stderr)
        sys.exit(1)

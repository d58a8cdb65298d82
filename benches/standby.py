#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standby.py    standby supply current with the routed logic
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import kit, spice, standby                 # noqa: E402

PERIOD = 10e-9
SETTLE = 4
CYCLES = 16
BATCH  = 150
JOBS   = 2


def main():
    header, netlist, row, workdir = kit.bench_setup(
        "standby", "standby supply current with the routed logic", kit.CELLS)
    workdir = Path(workdir).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    vdd = row["vdd"]

    # routed netlist parked in standby (Icarus), every pin at both ref phases
    ports, cells = standby.read_routed()
    state, outputs, pins = standby.standby_state(workdir / "icarus")
    pin_order = standby.kit_pins({cell for cell, _, _ in cells})
    cell_outputs = standby.kit_outputs({cell for cell, _, _ in cells})
    moving, resting = standby.split_cells(cells, pins)
    library = workdir / "kit_cells.spice"
    library.write_text(standby.cell_library(cells))

    # resting cells: one of each cell and input state at its operating point
    resting_current, group_count = standby.resting_total(
        header, library, cells, pins, resting, vdd, pin_order, cell_outputs,
        workdir / "resting", BATCH, JOBS)

    # wrap_top and the reference's cells over whole reference cycles
    top, blocks = standby.split_top((ROOT / "circuits" / "wrap_top.sp").read_text())
    files = {"top": workdir / "wrap_top_split.sp", "cells": library,
             "data": workdir / "standby.dat", "blocks": blocks}
    files["top"].write_text(top)
    text, columns = standby.moving_deck(header, netlist, files, vdd, cells, pins, moving,
                                        outputs, pin_order, cell_outputs, SETTLE, CYCLES, PERIOD)
    spice.run(text, workdir, "standby", timeout=3600)
    time, data = spice.read_wrdata(files["data"], columns)
    start = SETTLE * PERIOD
    standby.parked(outputs, data["gclk"][time >= start], vdd)
    result = standby.shares(time, data, PERIOD, start, CYCLES, resting_current)

    print(f"standby: {len(cells)} cells ({len(moving)} moved by the reference, {group_count} "
          f"resting groups), {len(state)} flops, codes band {outputs['band']} trim "
          f"{outputs['trim']} tap {outputs['tap']}, window {CYCLES} reference cycles after "
          f"{SETTLE}", file=sys.stderr)
    for share, budget in standby.BUDGET_UA.items():
        print(f"standby: {share:24s} {result[share] * 1e6:9.3f} uA   budget {budget:5.1f} uA",
              file=sys.stderr)
    print(f"standby: resting logic {resting_current * 1e6:.3f} uA of the logic's "
          f"{result['logic'] * 1e6:.3f} uA", file=sys.stderr)
    for share in standby.BUDGET_UA:
        print(f"{share}_ua = {result[share] * 1e6:.6g}")
    print(f"current_ua = {result['total'] * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, standby.StandbyError) as error:
        print(f"standby failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cp_wake.py    pump wake time, forced offsets and standby current
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import cp_wake, kit, spice                 # noqa: E402

CODES = (0, 8, 15)
TAPS  = (0, 7, 15)
JOBS  = 2


def main():
    header, netlist, row, workdir = kit.bench_setup(
        "cp_wake", "pump wake time, forced offsets and standby current",
        ["bias", "cp", "loop_filter"])
    vdd = row["vdd"]
    figures = {}

    # wake after en and after force release
    wake = cp_wake.measure_wake(workdir, header, netlist, vdd, CODES, jobs=JOBS)
    for key, value in wake["times"].items():
        figures[f"wake_{key}_ns"] = value * 1e9
    for key, value in wake["currents"].items():
        figures[f"i_{key}_ma"] = value * 1e3
    for key, start in wake["out_start"].items():
        figures[f"out_move_{key}_mv"] = (wake["out_end"][key] - start) * 1e3
    figures["wake_up_ns"] = wake["wake_up"] * 1e9
    figures["wake_down_ns"] = wake["wake_down"] * 1e9
    figures["wake_ns"] = wake["wake"] * 1e9

    # forced offsets against I_unit x R_rep
    force = cp_wake.measure_force(workdir, header, netlist, vdd, CODES, TAPS)
    for key, value in force["offsets"].items():
        figures[f"force_{key}_mv"] = value * 1e3
    for key, value in force["errors"].items():
        figures[f"force_error_{key}_pct"] = value * 100
    figures["iunit_ua"] = force["iunit"][f"c{CODES[0]}_p{TAPS[0]}"] * 1e6
    for tap in TAPS:
        figures[f"rrep_p{tap}_kohm"] = force["rrep"][f"c{CODES[0]}_p{tap}"] * 1e-3
    figures["force_offset_error_pct"] = force["error"] * 100
    figures["force_source_max_na"] = force["source_max"] * 1e9

    # standby with the ladder on hold, and with hold open
    standby = cp_wake.measure_standby(workdir, header, netlist, vdd)
    figures["standby_hold_ua"] = standby["hold"] * 1e6
    figures["standby_open_na"] = standby["open"] * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, cp_wake.WakeError) as error:
        print(f"cp_wake failed: {error}", file=sys.stderr)
        sys.exit(1)

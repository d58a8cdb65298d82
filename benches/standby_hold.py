#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standby_hold.py    control node held over 1 ms of standby
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import kit, spice, standby                 # noqa: E402

DURATION = 1e-3
POINTS   = 2000
PUMP_NA  = 100      # the pump_force_sources_off row's bound for a source that is off


def main():
    header, netlist, row, workdir = kit.bench_setup(
        "standby_hold", "control node held over 1 ms of standby", kit.CELLS)
    workdir = Path(workdir).resolve()
    vdd = row["vdd"]

    # parked levels from the routed netlist in Icarus
    _, outputs, _ = standby.standby_state(workdir / "icarus")
    top, blocks = standby.split_top((ROOT / "circuits" / "wrap_top.sp").read_text())
    files = {"top": workdir / "wrap_top_split.sp", "data": workdir / "hold.dat",
             "blocks": blocks}
    files["top"].write_text(top)

    text, columns = standby.hold_deck(Path(header).resolve(), Path(netlist).resolve(), files,
                                      vdd, outputs, DURATION, POINTS)
    spice.run(text, workdir, "hold", timeout=3600)
    time, data = spice.read_wrdata(files["data"], columns)
    if abs(time[-1] - DURATION) > 1e-3 * DURATION:
        raise standby.StandbyError(f"hold run ended at {time[-1]:.4g} s")
    figures = standby.hold_figures(time, data, vdd, outputs["tap"])
    print(f"standby_hold: tap {outputs['tap']} at {standby.tap_voltage(outputs['tap'], vdd):.4f} V, "
          f"half a tap step {vdd / 64 * 1e3:.1f} mV", file=sys.stderr)
    figures["tolerance_mv"] = vdd / 64 * 1e3
    figures["held"] = int(abs(figures["vtune_error_mv"]) <= figures["tolerance_mv"]
                          and figures["ck_high_v"] < 0.1 * vdd
                          and figures["ckb_low_v"] > 0.9 * vdd
                          and abs(figures["pump_out_na"]) < PUMP_NA)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not figures["held"]:
        raise standby.StandbyError("control node, ck, ckb or pump current out of standby bounds")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, standby.StandbyError) as error:
        print(f"standby_hold failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_drift.py    pump unit current times R1 over temperature
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from design import kit, spice                          # noqa: E402
from design import bias_measure as measure             # noqa: E402

TEMPS     = (-40, 27, 125)
NAMES     = {-40: "cold", 27: "room", 125: "hot"}
# far-end diodes of the oscillator and buffer, width and length in um
LOADS     = {"ivco": (5.0, 0.3), "ibuf": (2.0, 0.5)}
R1_VOLTS  = 0.1


def filter_r1(path=ROOT / "circuits" / "loop_filter.sp"):
    """Width and length of the loop filter's R1, read from its netlist."""
    path = Path(path)
    if not path.is_file():
        raise kit.KitError(f"missing circuit {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() == "XR1":
            if "sky130_fd_pr__res_high_po" not in words:
                raise kit.KitError(f"R1 is not a res_high_po: {line.strip()}")
            params = dict(w.split("=") for w in words if "=" in w)
            return float(params["w"]), float(params["l"])
    raise kit.KitError(f"no XR1 in {path}")


def deck(header, netlist, temp):
    r1_w, r1_l = filter_r1()
    lines = ["trim_drift: pump unit current and filter R1", f".include {header}",
             f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}",
             "Xbias en ivco icp ibuf vdd 0 bias"]

    # pump input, the same diode as the pump's iref device
    lines += ["Cw_icp icp 0 20f",
              "Vsense_icp icp icp_load 0",
              "Xload_icp icp_load icp_load 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=2 "
              "ad=5.8 as=11.6 pd=40.58 ps=81.16"]

    # other outputs on their own loads
    for port, (w, l) in LOADS.items():
        lines += [f"Cw_{port} {port} 0 20f",
                  f"Xload_{port} {port} {port} 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} "
                  f"ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} ps={2 * (w + 0.29):.4g}"]

    # filter R1 copy at the filter's own sizes
    lines += [f"Vr1 r1_top 0 {R1_VOLTS:g}",
              f"Xr1 r1_top 0 0 sky130_fd_pr__res_high_po w={r1_w:g} l={r1_l:g}"]

    control = [".control", "set num_threads=1"]
    for t in TEMPS:
        control += [f"option temp={t:g}", "op",
                    f"print i(vsense_icp) i(vr1) > op_{NAMES[t]}.txt"]
    control += [f"option temp={temp:g}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def main():
    header, netlist, row, workdir = kit.bench_setup("trim_drift", "pump unit current times R1 over temperature", ["bias"])

    spice.run(deck(header, netlist, float(row["temp"])), workdir, "trim_drift")
    products, results = {}, {}
    for t in TEMPS:
        values = measure.read_print(workdir / f"op_{NAMES[t]}.txt", ["i(vsense_icp)", "i(vr1)"])
        current = values["i(vsense_icp)"]
        resistance = R1_VOLTS / -values["i(vr1)"]
        products[t] = current * resistance
        results[f"icp_{NAMES[t]}_ua"] = 1e6 * current
        results[f"r1_{NAMES[t]}_ohm"] = resistance
        results[f"iunit_r1_{NAMES[t]}_mv"] = 1e3 * current * resistance
    results["iunit_r1_drift_pct"] = measure.drift_pct(products)

    # bandwidth after trim at one end of the range, from this product alone
    results["bw_cold_trim_hot_mhz"] = 2.0 * products[125] / products[-40]
    results["bw_hot_trim_cold_mhz"] = 2.0 * products[-40] / products[125]

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, kit.KitError, measure.MeasureError) as error:
        print(f"trim_drift failed: {error}", file=sys.stderr)
        sys.exit(1)

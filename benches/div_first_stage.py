#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# div_first_stage.py    first divider stage speed behind cml2cmos
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import divider, kit, spice  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and sweep
# ----------------------------------------------------------------------------
AMPLITUDE   = 0.2      # V peak on each side, 0.4 V differential
SOURCE_OHM  = 200      # tank resistance at resonance, each side
CYCLES      = 48
SETTLE      = 16       # input cycles before the check window
STEPS       = 50       # time steps a cycle
F_START     = 2.0e9
F_COARSE    = 0.4e9
F_FINE      = 25e6
F_LIMIT     = 10e9
F_NOMINAL   = 3.2e9
F_TARGET    = 3.6e9

CELLS = ["cml2cmos", "tspc_div2"]

DECK = """div_first_stage f={freq:.6g}
.include {header}
.include {netlist}

* supplies
Vbuf   vdd_buf   0 {{vdd}}
Vdiv1  vdd_div1  0 {{vdd}}
Vdiv2  vdd_div2  0 {{vdd}}
Ven    en        0 {{vdd}}
Vrst   rst       0 0
Iref   vdd_buf   iref 50u

* tank-like differential source
Vsp    sp        0 sin({{vdd}} {amp} {freq:.6g} 0 0 0)
Vsn    sn        0 sin({{vdd}} {amp} {freq:.6g} 0 0 180)
Rsp    sp        inp {ohm}
Rsn    sn        inn {ohm}
Cw_inp inp       0 10f
Cw_inn inn       0 10f

* buffer, first stage, second stage as load
Xbuf   inp inn ck ckb iref en vdd_buf 0 cml2cmos
Cclk_out ck      0 50f
Cw_ck  ck        0 5f
Cw_ckb ckb       0 5f
Xdiv1  ckb q1 rst vdd_div1 0 tspc_div2
Cw_q1  q1        0 5f
Xdiv2  q1 q2 rst vdd_div2 0 tspc_div2
Cw_q2  q2        0 5f

.control
set num_threads=1
option method=trap
tran {step:.6g} {stop:.6g} 0 {step:.6g}
meas tran i_buf  avg i(Vbuf)  from={settle:.6g} to={stop:.6g}
meas tran i_div1 avg i(Vdiv1) from={settle:.6g} to={stop:.6g}
meas tran i_div2 avg i(Vdiv2) from={settle:.6g} to={stop:.6g}
set wr_singlescale
wrdata {data} v(ck) v(ckb) v(q1) v(q2)
.endc
.end
"""

INPUT_DECK = """div_first_stage input capacitance
.include {header}
.include {netlist}
Vbuf   vdd_buf   0 {{vdd}}
Ven    en        0 {{vdd}}
Iref   vdd_buf   iref 50u
Vin    inp       0 dc {{vdd}} ac 1
Vref   inn       0 dc {{vdd}}
Xbuf   inp inn ck ckb iref en vdd_buf 0 cml2cmos
Cclk_out ck      0 50f
Cw_ck  ck        0 5f
Cw_ckb ckb       0 5f
.control
set num_threads=1
ac lin 1 {freq:.6g} {freq:.6g}
let y = -i(Vin)
let c_in = imag(y) / (2 * pi * {freq:.6g})
let g_in = real(y)
print c_in g_in
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def run_frequency(freq, header, netlist, workdir, vdd):
    period = 1 / freq
    name = f"f{freq / 1e6:.0f}"
    data = f"{name}.dat"
    deck = DECK.format(freq=freq, header=header, netlist=netlist, amp=AMPLITUDE,
                       ohm=SOURCE_OHM, step=period / STEPS, stop=CYCLES * period,
                       settle=SETTLE * period, data=data)
    measures, _ = spice.run(deck, workdir, name, expect=["i_buf", "i_div1", "i_div2"])
    t, wave = spice.read_wrdata(Path(workdir) / data, ["ck", "ckb", "q1", "q2"])
    level = vdd / 2
    start, stop = SETTLE * period, CYCLES * period
    clock = divider.crossings(t, wave["ckb"], level, "rise")
    first = divider.crossings(t, wave["q1"], level, "rise")
    second = divider.crossings(t, wave["q2"], level, "rise")
    ok = (divider.divides_by(clock, first, 2, start, stop, 8)
          and divider.divides_by(first, second, 2, start, stop, 4)
          and divider.full_swing(t, wave["q1"], vdd, start))
    swing = (divider.full_swing(t, wave["ck"], vdd, start)
             and divider.full_swing(t, wave["ckb"], vdd, start))
    return {"ok": ok, "swing": swing, "measures": measures, "t": t, "wave": wave,
            "start": start}


def sweep(header, netlist, workdir, vdd, log):
    def passes(freq):
        result = run_frequency(freq, header, netlist, workdir, vdd)
        log.write(f"{freq / 1e9:.4f} GHz divides={result['ok']} swing={result['swing']}\n")
        return result["ok"]

    freq, good = F_START, None
    while freq <= F_LIMIT:
        if not passes(freq):
            break
        good, freq = freq, freq + F_COARSE
    if good is None:
        return 0.0
    if freq > F_LIMIT:
        return good
    bad = freq
    while bad - good > F_FINE:
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good


def main(argv=None):
    args = kit.bench_arguments("first divider stage speed").parse_args(argv)
    try:
        header, netlist, row, workdir = kit.bench_corner(args, "div_first_stage", CELLS)
        vdd = float(row["vdd"])
        with open(workdir / "sweep.log", "w") as log:
            f_max = sweep(header, netlist, workdir, vdd, log)
            nominal = run_frequency(F_NOMINAL, header, netlist, workdir, vdd)
            target = run_frequency(F_TARGET, header, netlist, workdir, vdd)
            rise, fall = divider.transition_times(nominal["t"], nominal["wave"]["ck"], vdd,
                                                  nominal["start"])
            input_deck = INPUT_DECK.format(header=header, netlist=netlist, freq=F_NOMINAL)
            _, text = spice.run(input_deck, workdir, "input")
            values = {}
            for line in text.splitlines():
                words = line.replace("=", " ").split()
                if len(words) == 2 and words[0] in ("c_in", "g_in"):
                    values[words[0]] = float(words[1])
            if set(values) != {"c_in", "g_in"} or values["g_in"] <= 0:
                raise BenchError("input admittance not printed")
    except (spice.SpiceError, kit.KitError, divider.MeasureError, BenchError, OSError) as error:
        print(f"div_first_stage: {error}", file=sys.stderr)
        return 1

    measures = nominal["measures"]
    figures = {
        "f_max_ghz":         f_max / 1e9,
        "divides_3p6":       int(target["ok"]),
        "ck_full_swing_3p6": int(target["swing"]),
        "i_buf_ma":          -measures["i_buf"] * 1e3,
        "i_div1_ma":         -measures["i_div1"] * 1e3,
        "i_div2_ma":         -measures["i_div2"] * 1e3,
        "ck_rise_ps":        rise * 1e12,
        "ck_fall_ps":        fall * 1e12,
        "cin_ff":            values["c_in"] * 1e15,
        "rin_kohm":          1e-3 / values["g_in"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

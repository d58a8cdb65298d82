#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py    oscillator tuning curves over every band
# ----------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import kit, spice, tuning  # noqa: E402

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
BANDS     = range(16)
LEVELS    = [0.35 + 0.125 * k for k in range(9)]     # V, the pump's output range
FIRST     = 14e-9                                    # s, start-up plus first level
HOLD      = 9.5e-9                                   # s, each later level
SETTLE    = 5.5e-9                                   # s, skipped after each step
RAMP      = 0.2e-9                                   # s, edge between levels
STEP      = 5e-12                                    # s, 55 steps a cycle at 3.6 GHz
MIN_AMP   = 0.2                                      # V, differential peak

DECK = """* vco band {band}
.include {header}
.include {netlist}
{extra}

* supply and controls
Vdd      vdd   0      {{vdd}}
Ven      ensrc 0      {{vdd}}
Ren      ensrc en     1k
{bits}
* iref and ibuf from kit mirrors, as bias drives them
Iset     pgate 0      150u
XPset    pgate pgate  vdd   vdd sky130_fd_pr__pfet_01v8 w=15 l=1 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XPvco    iref  pgate  vdd   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XPbuf    ibuf  pgate  vdd   vdd sky130_fd_pr__pfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* varactor taps and control voltage through the filter's output impedance
Xvbias   f1    f2     f3    t1   vdd 0 varactor_bias
Vtune    vtsrc 0      pwl({pwl})
Rtune    vtsrc vtune  1.3k
Ctune    vtune 0      1.4p

* oscillator, coil and buffer
Xcoil    outp  outn   vdd   coil_pi
Xvco     outp  outn   vtune f1 f2 f3 t1 b0 b1 b2 b3 iref en vdd 0 vco_core
Xbuf     outp  outn   ck    ckb  ibuf en vdd 0 cml2cmos
Cload_ck  ck   0      50f
Cload_ckb ckb  0      50f

* wire loads
Cw_outp  outp  0      10f
Cw_outn  outn  0      10f
Cw_vtune vtune 0      20f
Cw_f1    f1    0      20f
Cw_f2    f2    0      20f
Cw_f3    f3    0      20f
Cw_t1    t1    0      20f
Cw_iref  iref  0      20f
Cw_ibuf  ibuf  0      20f
Cw_en    en    0      5f
Cw_b0    b0    0      5f
Cw_b1    b1    0      5f
Cw_b2    b2    0      5f
Cw_b3    b3    0      5f

* A 40 mV kick sets the start-up direction, and its growth shows the loop gain.
.ic v(outp)={{vdd+0.02}} v(outn)={{vdd-0.02}}

* KLU gave the stair, tap and input capacitance figures of the default solver
* at tt, within 1e-11 GHz and 1e-10 V, at 10 to 14 % less CPU. Keep it out of
* any deck that runs .noise, where KLU fails.
.option klu

.control
set num_threads=1
save {saved}
tran {step} {stop} 0 {step}
set wr_singlescale
wrdata {data} v(outp)-v(outn) v(vtune)
meas tran ivdd avg i(vdd) from={tail_from} to={stop}
.endc
.end
"""


class Stair(NamedTuple):
    levels: tuple
    first: float = FIRST
    hold: float = HOLD
    settle: float = SETTLE


FULL = Stair(tuple(LEVELS))


def stair(shape=FULL):
    points, time = [], 0.0
    for k, level in enumerate(shape.levels):
        if k:
            time += RAMP
        points.append((time, level))
        time += shape.first if k == 0 else shape.hold
        points.append((time, level))
    return points


def windows(shape=FULL):
    result, start = [], 0.0
    for k in range(len(shape.levels)):
        length = shape.first if k == 0 else shape.hold
        end = start + (RAMP if k else 0.0) + length
        result.append((end - length + shape.settle if k else shape.first - 4e-9, end))
        start = end
    return result


def deck(band, header, netlist, extra, data, points=None, probes=()):
    """Deck of one band; points is the control voltage's PWL, the stair by default.
    Only the written and measured nodes are saved, with those of probes."""
    bits = "\n".join(f"Vb{k}      bsrc{k} 0      {'{vdd}' if band >> k & 1 else 0}\n"
                     f"Rb{k}      bsrc{k} b{k}     1k" for k in range(4))
    points = points or stair()
    stop = points[-1][0]
    return DECK.format(band=band, header=header, netlist=netlist, extra=extra,
                       bits=bits,
                       pwl=" ".join(f"{t:.4g} {v:.4f}" for t, v in points),
                       saved=" ".join(["outp", "outn", "vtune", "vdd#branch", *probes]),
                       step=f"{STEP:g}", stop=f"{stop:.4g}",
                       tail_from=f"{stop - 2e-9:.4g}", data=data)


def run_band(band, header, netlist, extra, workdir, shape=FULL):
    name = f"band{band:02d}"
    data = workdir / f"{name}.dat"
    measures, _ = spice.run(deck(band, header, netlist, extra, data.name, points=stair(shape)),
                            workdir, name, expect=["ivdd"])
    t, columns = spice.read_wrdata(data, ["vdiff", "vtune"])
    rows = []
    for start, stop in windows(shape):
        try:
            freq = tuning.frequency(t, columns["vdiff"], start, stop)
            amp = tuning.amplitude(t, columns["vdiff"], start, stop)
        except tuning.TuningError as exc:
            raise tuning.TuningError(f"{name}: {exc}") from exc
        if amp < MIN_AMP:
            raise tuning.TuningError(f"{name}: amplitude {amp:.3f} V at {start:g} s")
        window = (t >= start) & (t <= stop)
        rows.append((band, float(columns["vtune"][window].mean()), freq / 1e9, amp))
    return rows, -measures["ivdd"]


def main():
    parser = kit.bench_arguments("tuning curves of vco_core")
    parser.add_argument("--buffer", type=Path,
                        help="buffer netlist in place of circuits/cml2cmos.sp")
    parser.add_argument("--core", type=Path,
                        help="core netlist in place of circuits/vco_core.sp, such as the extracted core")
    args = parser.parse_args()

    cells = ["coil_pi", "varactor_bias"] + ([] if args.core else ["vco_core"]) \
        + ([] if args.buffer else ["cml2cmos"])
    header, netlist, _, workdir = kit.bench_corner(args, "vco", cells)
    extra = "\n".join(f".include {path.resolve()}" for path in (args.core, args.buffer)
                      if path)
    jobs = max(1, int(os.environ.get("WRAP_JOBS", "2")))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda band: run_band(band, header, netlist, extra,
                                                      workdir), BANDS))
    rows = [point for points, _ in results for point in points]
    tuning.write_curves(workdir / "tuning.csv", rows)
    with open(workdir / "supply.txt", "w") as handle:
        for band, (_, current) in zip(BANDS, results):
            handle.write(f"band {band:2d}  supply {1000 * current:.3f} mA\n")

    result = tuning.figures(tuning.read_curves(workdir / "tuning.csv"))
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (kit.KitError, spice.SpiceError, tuning.TuningError) as exc:
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)

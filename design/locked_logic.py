# ----------------------------------------------------------------------------
# locked_logic.py    routed logic's supply current while locked
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from design import kit, spice, standby
from design.standby import StandbyError

PERIOD     = 10e-9
SETTLE     = 2
CYCLES     = 8
LONG       = 2048          # reference cycles of the long-run toggle count
LOCK_LIMIT = 40000         # reference cycles allowed from reset to lock
FB_DELAY   = 0.1           # ns, fb after ref_pfd in the Icarus run
QUIET      = 0.9           # least window toggle rate, as a share of the long run
RESOLVE    = 0.5           # share of vdd that a probe must clear at each sample

# ref_pfd drives the detector's reference input and its wire
REF_PFD_LOAD = 20e-15


class LockedError(StandbyError):
    pass


# ----------------------------------------------------------------------------
# Logic state while locked
# ----------------------------------------------------------------------------
def testbench(cells, flops, settle=SETTLE, cycles=CYCLES, long=LONG):
    """Icarus testbench that locks the routed netlist and prints every pin at
    both reference phases over settle + cycles reference cycles.

    fb follows ref_pfd by FB_DELAY once div32 is released, as the loop holds
    it in lock. Flop toggles are counted over long cycles and then through
    the printed window.
    """
    counts = "\n".join(f"  always @(dut.{name} .Q) toggles = toggles + 1;" for name in flops)
    phase = ('    $display("phase %0d", phase);\n'
             '    $display("toggles %0d", toggles);\n'
             + standby.pin_prints(cells) + "\n"
             "    phase = phase + 1;")
    watchers = f"  always @(ref_pfd) fb <= #{FB_DELAY} ref_pfd && !div_rst;\n{counts}"
    return standby.harness("locked_tb", "toggles = 0, phase = 0, waited = 0", watchers) + f"""
  task sample;
    begin
{phase}
    end
  endtask

  initial begin
{standby.CALIBRATE}
    while (!lock && waited < {LOCK_LIMIT}) begin
      @(negedge ref_clk);
      waited = waited + 1;
    end
    repeat (8) @(negedge ref_clk);
    toggles = 0;
    repeat ({long}) @(negedge ref_clk);
    $display("long %0d %0d", toggles, {long});
    $display("outputs band=%b trim=%b tap=%b force_tap=%b offp=%b offn=%b hold=%b en_bias=%b en_vco=%b en_buf=%b en_cp=%b en_pfd=%b div_rst=%b cal_valid=%b cal_fail=%b lock=%b loss=%b",
             band, trim, tap, force_tap, offp, offn, hold, en_bias, en_vco, en_buf,
             en_cp, en_pfd, div_rst, cal_valid, cal_fail, lock, loss);
    #2.5 toggles = 0;
    sample;
    repeat ({settle + cycles}) begin
      @(posedge ref_clk) #2;
      sample;
      @(negedge ref_clk) #2;
      sample;
    end
    $finish;
  end
endmodule
"""


def phases(settle=SETTLE, cycles=CYCLES):
    """Phase labels: even before a reference edge, odd after it."""
    return tuple(str(number) for number in range(2 * (settle + cycles) + 1))


def parse_locked(text, settle=SETTLE, cycles=CYCLES):
    """(outputs, long-run toggles a cycle, window toggles a cycle) from the
    testbench's print."""
    outputs = re.findall(r"^outputs (.*)$", text, re.M)
    long = re.findall(r"^long (\d+) (\d+)$", text, re.M)
    if len(outputs) != 1 or len(long) != 1:
        raise LockedError("testbench printed no outputs or long-run toggle count")
    try:
        values = dict(item.split("=") for item in outputs[0].split())
    except ValueError as error:
        raise LockedError(f"unreadable outputs: {outputs[0]}") from error
    if any(not value or set(value) - {"0", "1"} for value in values.values()):
        raise LockedError(f"unknown output while locked: {outputs[0]}")
    values = {key: int(value, 2) for key, value in values.items()}

    toggles = [int(count) for count in re.findall(r"^toggles (\d+)$", text, re.M)]
    if len(toggles) != len(phases(settle, cycles)):
        raise LockedError(f"{len(toggles)} toggle counts, expected {len(phases(settle, cycles))}")
    long_rate = int(long[0][0]) / int(long[0][1])
    window_rate = (toggles[2 * (settle + cycles)] - toggles[2 * settle]) / cycles
    return values, long_rate, window_rate


def locked(outputs, long_rate, window_rate):
    """Raise unless the sequencer tracks with lock set, the pump and detector
    on, and the printed window as busy as the long run."""
    expected = {"lock": 1, "loss": 0, "cal_valid": 1, "cal_fail": 0, "en_bias": 1,
                "en_vco": 1, "en_buf": 1, "en_cp": 1, "en_pfd": 1, "div_rst": 0,
                "hold": 0, "force_tap": 0, "offp": 0, "offn": 0}
    for name, level in expected.items():
        if outputs.get(name) != level:
            raise LockedError(f"{name} is {outputs.get(name)} in the locked state, not {level}")
    if long_rate <= 0:
        raise LockedError("no flop toggles in the long run, so the logic is not clocked")
    if window_rate < QUIET * long_rate:
        raise LockedError(f"window toggles {window_rate:.2f} flops a cycle against "
                          f"{long_rate:.2f} in the long run")


def locked_state(workdir, routed=standby.ROUTED, settle=SETTLE, cycles=CYCLES):
    """Outputs, toggle rates and every pin at every phase of the routed
    netlist in lock (Icarus)."""
    _, cells = standby.read_routed(routed)
    flops = [instance for cell, instance, _ in cells if cell in standby.STORAGE]
    text = standby.icarus(workdir, "locked_tb", testbench(cells, flops, settle, cycles), routed)
    outputs, long_rate, window_rate = parse_locked(text, settle, cycles)
    locked(outputs, long_rate, window_rate)
    return outputs, long_rate, window_rate, standby.parse_pins(text, cells, phases(settle, cycles))


# ----------------------------------------------------------------------------
# Split of the moving cells
# ----------------------------------------------------------------------------
def clocked_only(cells, pins, moving):
    """Moving flops whose clock is their only pin that changes."""
    return [index for index in moving if cells[index][0] in standby.STORAGE
            and all(len(set(levels)) == 1 for pin, levels in pins[index].items() if pin != "CLK")]


def clocked_groups(cells, pins, held):
    """{(cell, static pin levels): count} of the flops that are only clocked."""
    groups = {}
    for index in held:
        key = (cells[index][0], tuple(sorted((pin, levels[0]) for pin, levels in pins[index].items()
                                             if pin != "CLK")))
        groups[key] = groups.get(key, 0) + 1
    return groups


def clock_loads(kinds, library=None):
    """For each flop kind, a subcircuit CLK VGND VPWR holding the devices
    whose gate is the cell's CLK pin, as the load that the clock tree sees."""
    library = Path(library or standby.KIT_SC / "spice" / "sky130_fd_sc_hd.spice")
    text, found = [], set()
    cell = None
    for line in library.read_text().splitlines():
        words = line.split()
        if line.lower().startswith(".subckt "):
            cell = words[1] if words[1] in kinds else None
            if cell:
                text.append(f".subckt {cell}_clk_load CLK VGND VPWR")
        elif cell and line.lower().startswith(".ends"):
            text.append(".ends")
            cell = None
        elif cell and words and words[0][0] in "Xx" and len(words) > 5 and words[2] == "CLK":
            nodes = [{"VNB": "VGND", "VPB": "VPWR"}.get(word, word) for word in words[1:5]]
            text.append(" ".join([words[0]] + nodes + words[5:]))
            found.add(cell)
    missing = sorted(set(kinds) - found)
    if missing:
        raise LockedError(f"no clock pin devices found for {', '.join(missing)}")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def probes(cells, moving, cell_outputs):
    """(cell index, node) of the Q output of every moving flop in the deck."""
    found = []
    for index in moving:
        cell, _, connections = cells[index]
        if cell in standby.STORAGE and "Q" in connections and "Q" in cell_outputs[cell]:
            found.append((index, "l_" + standby.node(connections["Q"])))
    return found


def deck(header, library, data, vdd, cells, pins, moving, held, pin_order, cell_outputs,
         probed, settle=SETTLE, cycles=CYCLES, period=PERIOD):
    """The cells that move in lock on their own supply, with ref running and
    fb following ref_pfd through the bench driver. Returns the text and the
    data columns.

    Flops in held are only clocked. Each keeps its clock pin's devices on
    the clock tree as its load there, and one flop of each held group runs
    from a bench clock on its own ammeter, to be weighed by its count.
    """
    full = [index for index in moving if index not in set(held)]
    driven = standby.driven_nets(cells, full, cell_outputs, ("ref_clk", "fb"))
    if "ref_pfd" not in driven:
        raise LockedError("ref_pfd is not driven by a moving cell")
    gate_net = standby.gate_node(cells, full)
    groups = clocked_groups(cells, pins, held)
    lines = ["* locked logic: the routed cells that move in lock",
             f".include {header}", f".include {library}", "",
             *kit.DRIVE, "",
             f"vsupply vdd 0 {vdd:g}", "vlogic_supply vdd vdd_logic 0",
             f"vbench vdd_bench 0 {vdd:g}",
             f"vref l_ref_clk 0 {standby.reference_source(vdd, period)}",
             "xfb l_ref_pfd l_fb vdd_bench 0 drive",
             f"cref_pfd l_ref_pfd 0 {REF_PFD_LOAD:g}"]
    lines += standby.cell_lines(cells, pins, full, pin_order, cell_outputs, vdd, driven)

    # clock pin loads of the held flops, their own current in the groups
    for index in held:
        cell, _, connections = cells[index]
        lines.append(f"xk{index} l_{standby.node(connections['CLK'])} 0 vdd_bench {cell}_clk_load")

    lines += ["xgroup_clock l_ref_clk group_clock vdd_bench 0 drive"]
    for number, (cell, levels) in enumerate(groups):
        levels = dict(levels)
        nodes = []
        for pin in pin_order[cell]:
            if pin in standby.POWER:
                nodes.append(f"vdd_group{number}" if standby.POWER[pin] == "vdd" else "0")
            elif pin == "CLK":
                nodes.append("group_clock")
            elif pin in cell_outputs[cell] or pin not in levels:
                nodes.append(f"group{number}_{pin.lower()}")
            else:
                nodes.append("vdd" if levels[pin] else "0")
        lines += [f"vgroup{number}_supply vdd vdd_group{number} 0",
                  f"xgroup{number} {' '.join(nodes)} {cell}"]
        for storage, same in standby.STORAGE[cell]:
            level = vdd if bool(levels["Q"]) == same else 0.0
            lines.append(f".ic v(xgroup{number}.{storage})={level:g}")

    stop = (settle + cycles) * period
    currents = ["vlogic_supply"] + [f"vgroup{number}_supply" for number in range(len(groups))]
    nodes = [gate_net, "l_fb"] + [name for _, name in probed]
    nodes += [f"group{number}_q" for number in range(len(groups))]
    columns = ["logic"] + [f"group{number}" for number in range(len(groups))]
    columns += ["gclk", "fb"] + [f"q{index}" for index, _ in probed]
    columns += [f"group{number}_q" for number in range(len(groups))]
    # KLU gave the tt deck's currents to within 1e-8 of the default solver,
    # and the logic part took 475 s of CPU in place of 1023 s.
    lines += ["", ".option klu", ".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(f"{name}#branch" for name in currents) + " " + " ".join(nodes),
              f"tran 10p {stop:g} 0 50p",
              f"wrdata {data} " + " ".join(f"i({name})" for name in currents) + " "
              + " ".join(f"v({name})" for name in nodes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", columns, groups


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def rising_edges(time, voltage, vdd):
    """Times at which voltage rises through half of vdd."""
    above = np.asarray(voltage) > 0.5 * vdd
    return np.asarray(time)[1:][above[1:] & ~above[:-1]]


def follows(time, columns, pins, probed, groups, vdd, settle=SETTLE, cycles=CYCLES,
            period=PERIOD):
    """Raise unless the gated clock and fb rise once a cycle, every probed
    flop holds its Icarus level just before each reference edge, and each
    held flop keeps its level throughout."""
    for name in ("gclk", "fb"):
        edges = rising_edges(time, columns[name], vdd)
        if edges.size != settle + cycles:
            raise LockedError(f"{name} rises {edges.size} times in {settle + cycles} cycles")
    misses = []
    for edge in range(settle + cycles + 1):
        for index, _ in probed:
            when = max((edge - 0.05) * period, 0.0)
            level = float(np.interp(when, time, columns[f"q{index}"]))
            expected = pins[index]["Q"][2 * edge]
            if abs(level - expected * vdd) > RESOLVE * vdd:
                misses.append(f"cell {index} before edge {edge} at {level:.3f} V, "
                              f"expected {expected}")
    for number, (_, levels) in enumerate(groups):
        trace = columns[f"group{number}_q"]
        expected = dict(levels)["Q"] * vdd
        if np.max(np.abs(trace - expected)) > RESOLVE * vdd:
            misses.append(f"held group {number} leaves {expected:g} V")
    if misses:
        raise LockedError(f"{len(misses)} flop levels differ from Icarus, first {misses[0]}")


def total_current(time, columns, groups, resting, period, start, cycles):
    """(whole logic current, deck share, held groups' share) in A: the deck's
    logic supply, each held group's flop times its count, and the resting
    cells."""
    missing = [name for name in ["logic"] + [f"group{number}" for number in range(len(groups))]
               if name not in columns]
    if missing:
        raise LockedError(f"no current for {', '.join(missing)}")
    deck = standby.average_current(time, columns["logic"], period, start, cycles)
    held = sum(count * standby.average_current(time, columns[f"group{number}"], period, start,
                                               cycles)
               for number, count in enumerate(groups.values()))
    return deck + held + resting, deck, held


def power_figures(analog_mw, logic):
    """The bench's power figures in mW: the analog blocks, the logic and
    their sum, which the locked power row judges."""
    logic_mw = logic["power"] * 1e3
    if not (np.isfinite(analog_mw) and np.isfinite(logic_mw)) or analog_mw <= 0 or logic_mw <= 0:
        raise LockedError(f"power parts {analog_mw} and {logic_mw} mW are not both positive")
    return {"power_analog_mw": analog_mw, "power_logic_mw": logic_mw,
            "power_mw": analog_mw + logic_mw}


def logic_power(workdir, header, vdd, jobs=2, routed=standby.ROUTED, settle=SETTLE,
                cycles=CYCLES, period=PERIOD):
    """The routed logic's supply current and power in lock, as a dict, with
    a summary in workdir/locked.txt."""
    try:
        return measure(Path(workdir).resolve(), Path(header).resolve(), vdd, jobs, routed,
                       settle, cycles, period)
    except LockedError:
        raise
    except (StandbyError, spice.SpiceError) as error:
        raise LockedError(f"locked logic: {error}") from error


def measure(workdir, header, vdd, jobs, routed, settle, cycles, period):
    """Icarus state, resting groups and the locked deck, run in workdir."""
    workdir.mkdir(parents=True, exist_ok=True)
    _, cells = standby.read_routed(routed)
    outputs, long_rate, window_rate, pins = locked_state(workdir / "icarus", routed,
                                                         settle, cycles)
    kinds = {cell for cell, _, _ in cells}
    pin_order = standby.kit_pins(kinds)
    cell_outputs = standby.kit_outputs(kinds)
    moving, resting = standby.split_cells(cells, pins)
    held = clocked_only(cells, pins, moving)
    library = workdir / "kit_cells.spice"
    library.write_text(standby.cell_library(cells)
                       + clock_loads({cells[index][0] for index in held}))

    resting_current, resting_groups = standby.resting_total(
        header, library, cells, pins, resting, vdd, pin_order, cell_outputs,
        workdir / "resting", jobs=jobs)

    full = [index for index in moving if index not in set(held)]
    probed = probes(cells, full, cell_outputs)
    data = workdir / "locked.dat"
    text, columns, groups = deck(header, library, data, vdd, cells, pins, moving, held,
                                 pin_order, cell_outputs, probed, settle, cycles, period)
    spice.run(text, workdir, "locked", timeout=7200)
    time, values = spice.read_wrdata(data, columns)
    follows(time, values, pins, probed, groups, vdd, settle, cycles, period)
    current, in_deck, in_groups = total_current(time, values, groups, resting_current, period,
                                                settle * period, cycles)

    result = {"current": current, "power": current * vdd, "deck_current": in_deck,
              "held_current": in_groups, "resting_current": resting_current,
              "cells": len(cells), "moving": len(moving), "held": len(held),
              "held_groups": len(groups), "resting_groups": resting_groups,
              "probes": len(probed), "long_rate": long_rate, "window_rate": window_rate}
    summary = [f"{name:16s} {value:.6g}" for name, value in result.items()]
    summary.append(f"window           {cycles} reference cycles after {settle}")
    (workdir / "locked.txt").write_text("\n".join(summary) + "\n")
    return result

# ----------------------------------------------------------------------------
# standby.py    routed logic on kit cells and standby current
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from design import spice, waveform

ROOT    = Path(__file__).resolve().parent.parent
ROUTED  = ROOT / "flow" / "wrap_ctrl_routed.v"
KIT_SC  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
POWER   = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
GATE    = "sky130_fd_sc_hd__dlclkp_1"

# Storage nodes of the kit flip-flops, as (node, same sense as Q). The slave
# latch holds while the gated clock rests low, so these set the state.
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": (("a_1108_47#", True), ("a_1283_21#", False)),
    "sky130_fd_sc_hd__dfrtp_2": (("a_1108_47#", True), ("a_1283_21#", False)),
    "sky130_fd_sc_hd__dfrtp_4": (("a_1108_47#", True), ("a_1283_21#", False)),
    "sky130_fd_sc_hd__dfstp_1": (("a_1032_413#", True), ("a_1602_47#", False)),
    "sky130_fd_sc_hd__dfstp_2": (("a_1028_413#", True), ("a_1602_47#", False)),
}

# Register writes before standby: codes band 7, trim 8, tap 7, then the
# test bit that loads them and sets cal_valid, then override off again.
CODES = 0x787


class StandbyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------
def read_routed(path=ROUTED):
    """(ports, cells) of the routed netlist.

    ports is [(name, direction, width)] in module order, cells is
    [(cell, instance, {pin: net})].
    """
    path = Path(path)
    if not path.is_file():
        raise StandbyError(f"missing routed netlist {path}")
    text = path.read_text()
    header = re.search(r"^module wrap_ctrl \((.*?)\);", text, re.M | re.S)
    if not header or not text.rstrip().endswith("endmodule"):
        raise StandbyError(f"{path}: no complete module wrap_ctrl")
    names = [name.strip() for name in header.group(1).split(",")]
    declared = {}
    for direction, msb, name in re.findall(
            r"^\s*(input|output)\s+(?:\[(\d+):0\]\s+)?(\w+);", text, re.M):
        declared[name] = (direction, int(msb) + 1 if msb else 1)
    if sorted(declared) != sorted(names):
        raise StandbyError(f"{path}: port list and declarations differ")
    ports = [(name, *declared[name]) for name in names]

    cells = []
    body = [line for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith(("//", "module", "input",
                                                              "output", "endmodule"))]
    line_form = re.compile(r"^\s*(sky130_fd_sc_hd__\w+) (\\\S+|\w+) \((.*)\);$")
    for line in body:
        found = line_form.match(line)
        if not found:
            raise StandbyError(f"{path}: unreadable line: {line.strip()[:80]}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", found.group(3)):
            net = net.strip()
            if not net:
                raise StandbyError(f"{path}: empty pin {pin} on {found.group(2)}")
            pins[pin] = net
        cells.append((found.group(1), found.group(2), pins))
    if not cells:
        raise StandbyError(f"{path}: no cells")
    return ports, cells


def kit_pins(cells, library=None):
    """{cell: [pins in subcircuit order]} from the kit's cell netlists."""
    library = Path(library or KIT_SC / "spice" / "sky130_fd_sc_hd.spice")
    if not library.is_file():
        raise StandbyError(f"missing kit cell netlist {library}")
    wanted = set(cells)
    pins = {}
    for line in library.read_text().splitlines():
        if line.lower().startswith(".subckt "):
            words = line.split()
            if words[1] in wanted:
                pins[words[1]] = words[2:]
    missing = sorted(wanted - set(pins))
    if missing:
        raise StandbyError(f"kit has no netlist for {', '.join(missing)}")
    return pins


def node(net):
    """SPICE node for a Verilog net: bus bits as name_index, escapes dropped."""
    net = net.strip().lstrip("\\")
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bit:
        return f"{bit.group(1)}_{bit.group(2)}"
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net) if not re.fullmatch(r"\w+", net) else net


def cell_library(cells, library=None):
    """The kit's cell subcircuits that the netlist uses, as one text."""
    library = Path(library or KIT_SC / "spice" / "sky130_fd_sc_hd.spice")
    wanted = {cell for cell, _, _ in cells}
    kept, keep = [], False
    for line in library.read_text().splitlines():
        if line.lower().startswith(".subckt "):
            keep = line.split()[1] in wanted
        if keep:
            kept.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    return "\n".join(kept) + "\n"


# ----------------------------------------------------------------------------
# Logic state in standby
# ----------------------------------------------------------------------------
def pin_prints(cells):
    """Testbench lines that print every connected pin of every cell."""
    return "\n".join(f'    $display("pin {index} {pin} %b", dut.{instance} .{pin});'
                     for index, (_, instance, connections) in enumerate(cells)
                     for pin in connections)


def harness(module, integers, watchers):
    """Icarus testbench head around the routed wrap_ctrl: its ports, a
    100 MHz ref_clk, the given integer declarations and always blocks, and a
    register write task."""
    return f"""`timescale 1ns/1ps
module {module};
  reg ref_clk = 0, fb = 0, rst_n = 0, standby = 0, reg_we = 0;
  reg [3:0] reg_addr = 0;
  reg [15:0] reg_wdata = 0;
  wire [15:0] reg_rdata;
  wire [3:0] band, trim, tap;
  wire ref_pfd, force_tap, offp, offn, hold, en_bias, en_vco, en_buf, en_cp,
       en_pfd, div_rst, cal_valid, cal_fail, lock, loss;
  integer {integers};

  wrap_ctrl dut (.*);

  always #5 ref_clk = ~ref_clk;
{watchers}

  task write(input [3:0] address, input [15:0] data);
    begin
      @(negedge ref_clk) begin reg_we = 1; reg_addr = address; reg_wdata = data; end
      @(negedge ref_clk) reg_we = 0;
    end
  endtask
"""


# reset release, then the codes written and calibration started and released
CALIBRATE = f"""    #22 rst_n = 1;
    repeat (4) @(negedge ref_clk);
    write(7, 16'h{CODES:03x});
    write(0, 16'h3);
    write(0, 16'h0);"""


def testbench(flops, cells=()):
    """Icarus testbench that parks the routed netlist and prints every flop,
    then every connected pin once with ref_clk high and once with it low."""
    dumps = "\n".join(f'    $display("flop {index} %b", dut.{name} .Q);'
                      for index, name in enumerate(flops))
    pins = pin_prints(cells)
    return harness("standby_tb", "edges = 0",
                   "  always @(posedge ref_pfd) edges = edges + 1;") + f"""
  initial begin
{CALIBRATE}
    repeat (8) @(negedge ref_clk);
    #3.3 standby = 1;
    repeat (12) @(negedge ref_clk);
    edges = 0;
    repeat (8) @(negedge ref_clk);
    $display("gated_edges %0d", edges);
    $display("outputs band=%b trim=%b tap=%b force_tap=%b offp=%b offn=%b hold=%b en_bias=%b en_vco=%b en_buf=%b en_cp=%b en_pfd=%b div_rst=%b cal_valid=%b",
             band, trim, tap, force_tap, offp, offn, hold, en_bias, en_vco, en_buf,
             en_cp, en_pfd, div_rst, cal_valid);
{dumps}
    @(posedge ref_clk) #2;
    $display("phase high");
{pins}
    @(negedge ref_clk) #2;
    $display("phase low");
{pins}
    $finish;
  end
endmodule
"""


def parse_state(text, flops):
    """(flop states, output values) from the testbench's print."""
    state = {}
    for index, value in re.findall(r"^flop (\d+) (\S+)$", text, re.M):
        if int(index) >= len(flops) or flops[int(index)] in state:
            raise StandbyError(f"flop {index} printed twice or unknown")
        if value not in ("0", "1"):
            raise StandbyError(f"flop {flops[int(index)]} is {value} in standby")
        state[flops[int(index)]] = int(value)
    missing = [name for name in flops if name not in state]
    if missing:
        raise StandbyError(f"{len(missing)} flops not printed, first {missing[0]}")
    edges = re.findall(r"^gated_edges (\d+)$", text, re.M)
    outputs = re.findall(r"^outputs (.*)$", text, re.M)
    if len(edges) != 1 or len(outputs) != 1:
        raise StandbyError("testbench printed no gated edge count or outputs")
    values = dict(item.split("=") for item in outputs[0].split())
    if any(set(value) - {"0", "1"} for value in values.values()):
        raise StandbyError(f"unknown output in standby: {outputs[0]}")
    values["gated_edges"] = edges[0]
    return state, {key: int(value, 2) for key, value in values.items()}


def parse_pins(text, cells, phases=("high", "low")):
    """[{pin: (value at each phase)}] for every cell, the phases in print order."""
    parts = re.split(r"^phase (\S+)$", text, flags=re.M)
    if tuple(parts[1::2]) != tuple(phases):
        raise StandbyError(f"testbench printed phases {parts[1::2][:4]}, not {list(phases)[:4]}")
    seen = []
    for body in parts[2::2]:
        values = {}
        for index, pin, value in re.findall(r"^pin (\d+) (\w+) (\S+)$", body, re.M):
            if value not in ("0", "1"):
                raise StandbyError(f"pin {pin} of {cells[int(index)][1]} is {value}")
            values[(int(index), pin)] = int(value)
        seen.append(values)
    result = []
    for index, (_, instance, connections) in enumerate(cells):
        pins = {}
        for pin in connections:
            if any((index, pin) not in values for values in seen):
                raise StandbyError(f"pin {pin} of {instance} not printed")
            pins[pin] = tuple(values[(index, pin)] for values in seen)
        result.append(pins)
    return result


def icarus(workdir, name, text, routed=ROUTED):
    """Compile and run a testbench of the routed netlist on the kit's cell
    models; returns what it printed."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise StandbyError(f"{tool} is not installed")
    models = KIT_SC / "verilog"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.v").write_text(text)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", "-o", f"{name}.vvp",
         f"{name}.v", str(Path(routed).resolve()), str(models / "primitives.v"),
         str(models / "sky130_fd_sc_hd.v")],
        cwd=workdir, capture_output=True, text=True, timeout=600)
    if compile_run.returncode != 0:
        raise StandbyError(f"iverilog failed: {compile_run.stderr[-2000:]}")
    sim = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=workdir,
                         capture_output=True, text=True, timeout=1800)
    (workdir / f"{name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise StandbyError(f"vvp failed: {sim.stderr[-2000:]}")
    return sim.stdout


def standby_state(workdir, routed=ROUTED):
    """Flop states and outputs of the routed netlist parked in standby (Icarus)."""
    _, cells = read_routed(routed)
    flops = [instance for cell, instance, _ in cells if cell in STORAGE]
    text = icarus(workdir, "standby_tb", testbench(flops, cells), routed)
    state, outputs = parse_state(text, flops)
    return state, outputs, parse_pins(text, cells)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------
def average_current(time, current, period, start, cycles):
    """Mean of current over exactly cycles periods from start (trapezoids).

    The window must be a whole, positive number of cycles and lie inside the
    samples, so that a short or broken run never reads as a low current.
    """
    time, (current,) = waveform.checked(time, current, error=StandbyError, minimum=2)
    if not float(cycles).is_integer() or cycles < 1:
        raise StandbyError(f"window of {cycles} cycles is not a whole number of cycles")
    if period <= 0:
        raise StandbyError("period must be positive")
    stop = start + int(cycles) * period
    tolerance = 1e-6 * period
    if start < time[0] - tolerance or stop > time[-1] + tolerance:
        raise StandbyError(f"window {start:.4g} to {stop:.4g} s lies outside the samples "
                           f"{time[0]:.4g} to {time[-1]:.4g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Shares of the standby budget, by wrap_top instance
SHARES = {"bias": ["xbias"], "varactor_ladder": ["xvbias"], "pump_and_preset_ladder": ["xcp"],
          "analog_leakage": ["xvco", "xcoil", "xbuf", "xdiv", "xpfd"]}
BUDGET_UA = {"bias": 14.0, "varactor_ladder": 2.5, "pump_and_preset_ladder": 5.0,
             "logic": 8.0, "analog_leakage": 10.0}


def split_top(text):
    """wrap_top with each instance on its own supply port, as wrap_top_split.

    Each instance's vdd becomes a port vdd_<instance> after vss, which the
    deck feeds from vdd through a zero volt source, so the circuit is the same
    with one ammeter a block. The pump's output comes out on cpout_pump and
    the filter's input on cpout, for an ammeter between them. Returns the
    text and the instance names.
    """
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    instances = [line.split()[0].lower() for line in joined
                 if line.split() and line.split()[0][0].lower() == "x"
                 and "vdd" in line.split()[1:-1]]
    known = {name for names in SHARES.values() for name in names}
    if sorted(instances) != sorted(known):
        raise StandbyError(f"wrap_top instances {sorted(instances)} differ from the shares")
    out = []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != "wrap_top":
                raise StandbyError(f"wrap_top: unexpected subcircuit {words[1]}")
            out.append(" ".join([words[0], "wrap_top_split"] + words[2:]
                                + [f"vdd_{name}" for name in instances] + ["cpout_pump", "cpout"]))
        elif words and words[0].lower() == ".ends":
            out.append(".ends wrap_top_split")
        elif words and words[0].lower() in instances:
            name = words[0].lower()
            words = [words[0]] + [f"vdd_{name}" if word == "vdd" else word for word in words[1:]]
            if name == "xcp":
                if words[-4] != "cpout":
                    raise StandbyError("wrap_top: the pump output is not cpout")
                words[-4] = "cpout_pump"
            out.append(" ".join(words))
        else:
            out.append(line)
    return "\n".join(out) + "\n", instances


def kit_outputs(cells, library=None):
    """{cell: set of output pins} from the kit's Verilog models."""
    library = Path(library or KIT_SC / "verilog" / "sky130_fd_sc_hd.v")
    if not library.is_file():
        raise StandbyError(f"missing kit cell models {library}")
    text = library.read_text()
    outputs = {}
    for cell in set(cells):
        found = re.search(rf"^module {cell} \((.*?)\);(.*?)^endmodule", text, re.M | re.S)
        if not found:
            raise StandbyError(f"kit has no model for {cell}")
        outputs[cell] = set(re.findall(r"^\s*output\s+(\w+)\s*;", found.group(2), re.M))
        if not outputs[cell]:
            raise StandbyError(f"kit model of {cell} has no output")
    return outputs


def split_cells(cells, pins):
    """Indices of the cells with a pin that changes between the printed
    phases, and of the rest."""
    moving = [index for index, values in enumerate(pins)
              if any(len(set(levels)) > 1 for levels in values.values())]
    resting = [index for index in range(len(cells)) if index not in set(moving)]
    return moving, resting


def resting_groups(cells, pins, resting):
    """{(cell, pin values): count} of the cells that rest in standby."""
    groups = {}
    for index in resting:
        key = (cells[index][0], tuple(sorted((pin, value[0]) for pin, value in pins[index].items())))
        groups[key] = groups.get(key, 0) + 1
    return groups


def resting_deck(header, library, groups, vdd, pin_order, outputs):
    """One instance of each resting group at its standby pin values, each on
    its own supply ammeter, solved at the operating point. Nodesets steer
    each flop's latches to its state, and the outputs are checked after."""
    lines = ["* standby: resting cells of the routed logic at their standby inputs",
             f".include {header}", f".include {library}", "", f"vsupply vdd 0 {vdd:g}"]
    control = [".control", "set num_threads=1", "op"]
    for index, (cell, values) in enumerate(groups):
        values = dict(values)
        nodes = []
        for pin in pin_order[cell]:
            if pin in POWER:
                nodes.append(f"p{index}" if POWER[pin] == "vdd" else "0")
            elif pin in outputs[cell] or pin not in values:
                nodes.append(f"o{index}_{pin.lower()}")
            else:
                nodes.append("vdd" if values[pin] else "0")
        lines += [f"vp{index} vdd p{index} 0", f"xc{index} {' '.join(nodes)} {cell}"]
        for storage, same in STORAGE.get(cell, ()):
            level = vdd if bool(values["Q"]) == same else 0.0
            lines.append(f".nodeset v(xc{index}.{storage})={level:g}")
        control += [f"let value = i(vp{index})", f"echo leak{index} = $&value"]
        for pin in sorted(outputs[cell] & set(values)):
            control += [f"let value = v(o{index}_{pin.lower()})",
                        f"echo out{index}_{pin.lower()} = $&value"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def resting_total(header, library, cells, pins, resting, vdd, pin_order, cell_outputs,
                  workdir, batch=150, jobs=2):
    """Supply current of the resting cells, from one operating point a group
    in decks of batch groups, and the number of groups."""
    groups = resting_groups(cells, pins, resting)
    keys = list(groups)
    batches = [keys[first:first + batch] for first in range(0, len(keys), batch)]

    def run_batch(number):
        chosen = batches[number]
        text = resting_deck(header, library, chosen, vdd, pin_order, cell_outputs)
        measures, _ = spice.run(text, Path(workdir), f"resting{number}",
                                expect=[f"leak{index}" for index in range(len(chosen))])
        return resting_current(measures, {key: groups[key] for key in chosen}, vdd, cell_outputs)

    with ThreadPoolExecutor(jobs) as pool:
        return sum(pool.map(run_batch, range(len(batches)))), len(groups)


def reference_source(vdd, period):
    """Reference pulse from low, its first rising edge a quarter period in."""
    return f"pulse(0 {vdd:g} {period / 4:g} 100p 100p {period / 2 - 100e-12:g} {period:g})"


def resting_current(measures, groups, vdd, outputs):
    """Sum of count times current over the groups, after checking that each
    cell's outputs came out at the levels that Icarus gave."""
    total = 0.0
    for index, ((cell, values), count) in enumerate(groups.items()):
        key = f"leak{index}"
        if key not in measures:
            raise StandbyError(f"no current for {cell} group {index}")
        for pin, value in values:
            if pin in outputs[cell]:
                level = measures.get(f"out{index}_{pin.lower()}")
                if level is None or abs(level - value * vdd) > 0.1 * vdd:
                    raise StandbyError(f"{cell} group {index} output {pin} at {level} V, "
                                       f"expected {value}")
        total += count * measures[key]
    return total


def driven_nets(cells, moving, cell_outputs, inputs=("ref_clk",)):
    """Nets that move: the given inputs and every output of a moving cell."""
    driven = set(inputs)
    for index in moving:
        cell, _, connections = cells[index]
        driven |= {net.strip() for pin, net in connections.items() if pin in cell_outputs[cell]}
    return driven


def cell_lines(cells, pins, moving, pin_order, cell_outputs, vdd, driven, supply="vdd_logic"):
    """Instances of the moving cells on supply, with their nets as nodes l_*,
    inputs from resting cells tied at their first printed level, and each
    flop's storage nodes started at its first printed Q."""
    lines = []
    for index in moving:
        cell, _, connections = cells[index]
        nodes = []
        for pin in pin_order[cell]:
            if pin in POWER:
                nodes.append(supply if POWER[pin] == "vdd" else "0")
            elif pin not in connections:
                nodes.append(f"open_{index}_{pin.lower()}")
            elif pin in cell_outputs[cell] or connections[pin].strip() in driven:
                nodes.append("l_" + node(connections[pin]))
            else:
                nodes.append("vdd" if pins[index][pin][0] else "0")
        lines.append(f"xg{index} {' '.join(nodes)} {cell}")
        for storage, same in STORAGE.get(cell, ()):
            level = vdd if bool(pins[index]["Q"][0]) == same else 0.0
            lines.append(f".ic v(xg{index}.{storage})={level:g}")
    return lines


def gate_node(cells, moving):
    """Node of the clock gate's output, which must be among the moving cells."""
    for index in moving:
        cell, _, connections = cells[index]
        if cell == GATE:
            return "l_" + node(connections["GCLK"])
    raise StandbyError("the clock gate is not among the cells that the reference moves")


def moving_deck(header, netlist, files, vdd, cells, pins, moving, outputs, pin_order,
                cell_outputs, settle, cycles, period=10e-9):
    """wrap_top parked and the cells that the free reference moves, with ref
    running. Static inputs of those cells are tied at their standby levels."""
    driven = driven_nets(cells, moving, cell_outputs)
    gate_net = gate_node(cells, moving)
    lines = ["* standby: wrap_top parked with the reference's share of the logic",
             f".include {header}", f".include {netlist}",
             f".include {ROOT / 'circuits' / 'div32.sp'}",
             f".include {files['top']}", f".include {files['cells']}", "",
             f"vsupply vdd 0 {vdd:g}", "vlogic_supply vdd vdd_logic 0",
             f"vref l_ref_clk 0 {reference_source(vdd, period)}"]
    lines += [f"v{name}_supply vdd vdd_{name} 0" for name in files["blocks"]]
    lines += cell_lines(cells, pins, moving, pin_order, cell_outputs, vdd, driven)

    levels = {name: outputs[name] for name in
              ("force_tap", "offp", "offn", "hold", "en_bias", "en_vco", "en_buf", "en_pfd",
               "en_cp", "div_rst")}
    for name in ("band", "trim", "tap"):
        for bit in range(4):
            levels[f"{name}_{bit}"] = outputs[name] >> bit & 1
    lines += [f"vc_{name} {name} 0 {vdd * level:g}" for name, level in levels.items()]
    band = " ".join(f"band_{bit}" for bit in range(4))
    trim = " ".join(f"trim_{bit}" for bit in range(4))
    tap = " ".join(f"tap_{bit}" for bit in range(4))
    lines += [f"xtop {gate_net} clk_out fb {band} {trim} {tap} force_tap offp offn hold",
              "+ en_bias en_vco en_buf en_pfd en_cp div_rst vdd 0",
              "+ " + " ".join(f"vdd_{name}" for name in files["blocks"])
              + " cpout_pump cpout wrap_top_split",
              "vpump_out cpout_pump cpout 0"]

    stop = (settle + cycles) * period
    saves = ["vsupply#branch", "vlogic_supply#branch"]
    saves += [f"v{name}_supply#branch" for name in files["blocks"]]
    saves += [gate_net, "xtop.vtune"]
    columns = ["total", "logic"] + list(files["blocks"]) + ["gclk", "vtune"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(saves),
              f"tran 10p {stop:g} 0 50p",
              # A leading minus inside a vector list reads as a subtraction.
              "let total = -i(vsupply)",
              f"wrdata {files['data']} total i(vlogic_supply) "
              + " ".join(f"i(v{name}_supply)" for name in files["blocks"])
              + f" v({gate_net}) v(xtop.vtune)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def shares(time, columns, period, start, cycles, resting=0.0):
    """{share: mean current in A} over the window, and the total, with the
    resting cells' current added to the logic."""
    result = {"total": average_current(time, columns["total"], period, start, cycles) + resting,
              "logic": average_current(time, columns["logic"], period, start, cycles) + resting}
    for share, names in SHARES.items():
        result[share] = sum(average_current(time, columns[name], period, start, cycles)
                            for name in names)
    parts = sum(value for key, value in result.items() if key != "total")
    if abs(parts - result["total"]) > 1e-3 * abs(result["total"]) + 1e-9:
        raise StandbyError(f"block currents add to {parts:.4g} A against {result['total']:.4g} A")
    return result


def parked(outputs, gclk, vdd):
    """Raise unless the logic's outputs rest as in standby and the gated
    clock stays low."""
    for name in ("en_cp", "en_pfd", "en_vco", "en_bias", "en_buf", "force_tap", "offp", "offn"):
        if outputs[name]:
            raise StandbyError(f"{name} is high in standby")
    for name in ("hold", "div_rst"):
        if not outputs[name]:
            raise StandbyError(f"{name} is low in standby")
    if outputs["gated_edges"]:
        raise StandbyError(f"{outputs['gated_edges']} gated clock edges in standby")
    if np.max(gclk) > 0.1 * vdd:
        raise StandbyError(f"gated clock rises to {np.max(gclk):.3g} V in standby")


# ----------------------------------------------------------------------------
# Held control node
# ----------------------------------------------------------------------------
def tap_voltage(tap, vdd):
    return (8 + tap) / 32 * vdd


def hold_deck(header, netlist, files, vdd, outputs, duration=1e-3, points=2000):
    """Analog standby over duration with the controls at the parked logic's levels.

    The logic only holds its outputs in standby, so sources at its levels
    stand in for it here and the run takes large steps.
    """
    levels = {"force_tap": outputs["force_tap"], "offp": outputs["offp"],
              "offn": outputs["offn"], "hold": outputs["hold"], "en_bias": outputs["en_bias"],
              "en_vco": outputs["en_vco"], "en_buf": outputs["en_buf"],
              "en_pfd": outputs["en_pfd"], "en_cp": outputs["en_cp"],
              "div_rst": outputs["div_rst"]}
    for name in ("band", "trim", "tap"):
        for bit in range(4):
            levels[f"{name}_{bit}"] = outputs[name] >> bit & 1
    lines = ["* standby_hold: control node held through the preset tap",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'circuits' / 'div32.sp'}",
             f".include {files['top']}",
             "",
             f"vsupply vdd 0 {vdd:g}",
             "vref ref_pfd 0 0"]
    lines += [f"v{name}_supply vdd vdd_{name} 0" for name in files["blocks"]]
    lines += [f"vc_{name} {name} 0 {vdd * level:g}" for name, level in levels.items()]
    band = " ".join(f"band_{bit}" for bit in range(4))
    trim = " ".join(f"trim_{bit}" for bit in range(4))
    tap = " ".join(f"tap_{bit}" for bit in range(4))
    saves = ["xtop.vtune", "clk_out", "xtop.ckb", "vpump_out#branch", "vsupply#branch"]
    preset = tap_voltage(outputs["tap"], vdd)
    lines += [f"xtop ref_pfd clk_out fb {band} {trim} {tap} force_tap offp offn hold",
              "+ en_bias en_vco en_buf en_pfd en_cp div_rst vdd 0",
              "+ " + " ".join(f"vdd_{name}" for name in files["blocks"])
              + " cpout_pump cpout wrap_top_split",
              "vpump_out cpout_pump cpout 0",
              "",
              "* filter starts on the tap, as the relock run assumes after wake",
              ".ic " + " ".join(f"v({node})={preset:.5f}" for node in
                                ("cpout", "xtop.vtune", "xtop.xlf.zero")),
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "save " + " ".join(saves),
              f"tran {duration / points:g} {duration:g} 0 {duration / points:g}",
              # A leading minus inside a vector list reads as a subtraction.
              "let supply = -i(vsupply)",
              f"wrdata {files['data']} v(xtop.vtune) v(clk_out) v(xtop.ckb) "
              "i(vpump_out) supply",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", ["vtune", "ck", "ckb", "pump", "supply"]


def hold_figures(time, columns, vdd, tap, tail=0.1):
    """Largest control node error from the tap, ck and ckb extremes, and the
    pump output's mean current over the last tail of the run."""
    if time.size < 10 or not np.all(np.isfinite(columns["vtune"])):
        raise StandbyError("hold run has too few or broken samples")
    late = time >= time[-1] * (1 - tail)
    error = columns["vtune"] - tap_voltage(tap, vdd)
    worst = error[np.argmax(np.abs(error))]
    return {"vtune_error_mv": worst * 1e3,
            "ck_high_v": float(np.max(columns["ck"])),
            "ckb_low_v": float(np.min(columns["ckb"])),
            "pump_out_na": float(np.mean(columns["pump"][late])) * 1e9,
            "supply_ua": float(np.mean(columns["supply"][late])) * 1e6}

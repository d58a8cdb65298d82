# ----------------------------------------------------------------------------
# ref_path.py    routed reference path from ref_clk to ref_pfd
# ----------------------------------------------------------------------------
import re
from pathlib import Path

from design import standby

SOURCE = "ref_clk"
OUTPUT = "ref_pfd"

# The input that carries the reference through each cell kind. Any other
# cell on the path must have exactly one input.
THROUGH = {standby.GATE: "CLK"}

# Side inputs of path cells held high: the gate's enable, which is on in
# lock, and asynchronous controls, which are released.
HELD_HIGH = {"GATE", "RESET_B", "SET_B"}
LIMIT     = 32

# Inputs off the path load it as their Liberty pin capacitance. The typical
# view serves every corner, as gate capacitance moves little with them.
LIBERTY   = "sky130_fd_sc_hd__tt_025C_1v80.lib"


class PathError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Path
# ----------------------------------------------------------------------------
def trace(cells, outputs, source=SOURCE, output=OUTPUT):
    """[(cell index, through input)] from source to output, in signal order."""
    drivers = {}
    for index, (cell, name, pins) in enumerate(cells):
        for pin, net in pins.items():
            if pin in outputs[cell]:
                if net in drivers:
                    raise PathError(f"net {net} has two drivers")
                drivers[net] = index
    path, net = [], output
    while net != source:
        if net not in drivers:
            raise PathError(f"no cell drives {net} on the way back to {source}")
        index = drivers[net]
        if index in (step for step, _ in path) or len(path) >= LIMIT:
            raise PathError(f"no path from {source} to {output} within {LIMIT} cells")
        cell, name, pins = cells[index]
        inputs = [pin for pin in pins if pin not in outputs[cell]]
        if cell in THROUGH:
            pin = THROUGH[cell]
        elif len(inputs) == 1:
            pin = inputs[0]
        else:
            raise PathError(f"{name} ({cell}) has inputs {inputs}, not one through input")
        if pin not in pins:
            raise PathError(f"{name} ({cell}) has no pin {pin}")
        path.append((index, pin))
        net = pins[pin]
    return path[::-1]


def path_nets(cells, path, output=OUTPUT):
    """Nets that the path moves, from its source to output."""
    return [cells[index][2][pin] for index, pin in path] + [output]


# ----------------------------------------------------------------------------
# Side loads
# ----------------------------------------------------------------------------
def liberty_path(library=None):
    return Path(library or standby.KIT_SC / "lib" / LIBERTY)


def pin_capacitance(wanted, library=None):
    """{(cell, pin): input capacitance in F} from the kit's Liberty view."""
    path = liberty_path(library)
    if not path.is_file():
        raise PathError(f"missing kit Liberty view {path}")
    text = path.read_text()
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*"?(\w+)"?\s*\)', text)
    if not unit or unit.group(2).lower() != "pf":
        raise PathError(f"{path}: no capacitive_load_unit in pF")
    scale = float(unit.group(1)) * 1e-12
    starts = {match.group(1): match.start()
              for match in re.finditer(r'^\s*cell \("(\w+)"\)', text, re.M)}
    ordered = sorted(starts.values()) + [len(text)]
    values = {}
    for cell, pin in sorted(set(wanted)):
        if cell not in starts:
            raise PathError(f"{path}: no cell {cell}")
        begin = starts[cell]
        body = text[begin:ordered[ordered.index(begin) + 1]]
        found = re.search(rf'^\s*pin \("{pin}"\) \{{(.*?)^\s*\}}', body, re.M | re.S)
        cap = found and re.search(r"^\s*capacitance : ([0-9.eE+-]+);", found.group(1), re.M)
        if not cap:
            raise PathError(f"{path}: no capacitance for {cell} pin {pin}")
        values[(cell, pin)] = float(cap.group(1)) * scale
    return values


def side_loads(cells, path, outputs):
    """{net: [(cell, pin)]} of the inputs on path nets outside the path."""
    nets = path_nets(cells, path)
    on_path = dict(path)
    loads = {net: [] for net in nets}
    for index, (cell, _, pins) in enumerate(cells):
        for pin, net in pins.items():
            if net in loads and pin not in outputs[cell] and on_path.get(index) != pin:
                loads[net].append((cell, pin))
    return loads


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------
def lines(cells, path, outputs, pin_order, capacitance, source_node, output_node,
          supply="vdd"):
    """Instances of the path cells, and the other inputs on each path net as
    one capacitor. Path nets become nodes r_*, the source net source_node and
    the output net output_node."""
    nets = path_nets(cells, path)
    if nets[0] != SOURCE:
        raise PathError(f"path starts at {nets[0]}, not {SOURCE}")
    names = {net: "r_" + standby.node(net) for net in nets}
    names[SOURCE], names[OUTPUT] = source_node, output_node
    deck = []
    for index, through in path:
        cell, _, pins = cells[index]
        nodes = []
        for pin in pin_order[cell]:
            if pin in standby.POWER:
                nodes.append(supply if standby.POWER[pin] == "vdd" else "0")
            elif pin in pins and pins[pin] in names:
                nodes.append(names[pins[pin]])
            elif pin in outputs[cell]:
                raise PathError(f"{cells[index][1]} output {pin} is not on the path")
            else:
                nodes.append(supply if pin in HELD_HIGH else "0")
        deck.append(f"xr{index} {' '.join(nodes)} {cell}")
    for net, loads in side_loads(cells, path, outputs).items():
        if loads:
            total = sum(capacitance[load] for load in loads)
            deck.append(f"cr_{names[net]} {names[net]} 0 {total * 1e15:.4g}f")
    return deck


def routed(workdir, routed_path=standby.ROUTED, library=None, liberty=None):
    """Deck pieces of the routed reference path: the kit cell file that a
    deck includes, written to workdir, and its lines from source_node to
    output_node as a function of those two nodes."""
    _, cells = standby.read_routed(routed_path)
    outputs = standby.kit_outputs({cell for cell, _, _ in cells})
    path = trace(cells, outputs)
    kinds = {cells[index][0] for index, _ in path}
    pin_order = standby.kit_pins(kinds, library)
    loads = side_loads(cells, path, outputs)
    capacitance = pin_capacitance([load for group in loads.values() for load in group], liberty)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit_cells = workdir / "ref_path_cells.spice"
    kit_cells.write_text(standby.cell_library([cells[index] for index, _ in path], library))

    def deck_lines(source_node, output_node):
        return lines(cells, path, outputs, pin_order, capacitance, source_node, output_node)
    return kit_cells, deck_lines

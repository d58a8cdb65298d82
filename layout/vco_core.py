# ----------------------------------------------------------------------------
# vco_core.py    draws vco_core in Magic and plots it
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "layout/vco_core.tcl"
NETLIST = ROOT / "circuits/vco_core.sp"
GDS     = ROOT / "build/layout/vco_core.gds"
PLOT    = ROOT / "doc/plots/vco_core_layout.png"

# GDS layer, colour and stipple: diffusion and poly, then the metals upwards
LAYERS = [
    ((65, 20), 0x3cb371, 1), ((65, 44), 0x2e8b57, 1), ((66, 20), 0xd62728, 1),
    ((67, 20), 0xc8a2c8, 5), ((68, 20), 0x1f77b4, 5), ((69, 20), 0xe377c2, 5),
    ((70, 20), 0x17becf, 5), ((89, 44), 0x8c564b, 1), ((71, 20), 0xff7f0e, 5),
    ((72, 20), 0x7f7f7f, 9),
]

# size fields by device kind, in the order of the script's constants
FIELDS = {"fet": ("w", "l", "nf"), "cap": ("w", "l"), "res": ("w", "l")}


class SizeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sizes of the script against the schematic
# ----------------------------------------------------------------------------
def layout_sizes(path=SCRIPT):
    """The script's size constants, name to list of numbers."""
    text = Path(path).read_text()
    block = re.search(r"array set size \{(.*?)\n\}", text, re.S)
    if not block:
        raise SizeError(f"{path}: no size constants")
    sizes = {}
    for line in block.group(1).strip().splitlines():
        match = re.fullmatch(r"\s*(X\w+)\s+\{([-+.\d\s]+)\}\s*", line)
        if not match:
            raise SizeError(f"{path}: unreadable size line {line.strip()!r}")
        sizes[match.group(1)] = [float(v) for v in match.group(2).split()]
    return sizes


def schematic_sizes(path=NETLIST):
    """Each device instance of the netlist, name to (kind, {field: value})."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    devices = {}
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise SizeError(f"{path}: no kit model in {line!r}")
        kind = "fet" if "fet" in model else "cap" if "cap_mim" in model else \
               "res" if "res_" in model else None
        if kind is None:
            raise SizeError(f"{path}: unknown device {model}")
        params = {}
        for word in words:
            if "=" in word:
                key, text = word.split("=", 1)
                try:
                    params[key] = float(text)
                except ValueError:
                    raise SizeError(f"{path}: {words[0]}: unreadable {word}") from None
        if "w" not in params or "l" not in params:
            raise SizeError(f"{path}: {words[0]} lacks w or l")
        values = {f: params.get(f, 1.0) for f in FIELDS[kind]}
        devices[words[0]] = (kind, values)
    if not devices:
        raise SizeError(f"{path}: no devices")
    return devices


def constant_for(name, sizes):
    """The constant that sizes an instance: its own, or the one its halves
    or bits share (XCb2p from XCb2, XMb2p from XMbp, XRg3n from XRg)."""
    plain = re.sub(r"\d", "", name)
    for key in (name, name[:-1], plain, plain[:-1]):
        if key in sizes:
            return key
    return None


def mismatches(script=SCRIPT, netlist=NETLIST):
    """Every difference between the script's sizes and the netlist's."""
    sizes = layout_sizes(script)
    found, used = [], set()
    for name, (kind, values) in schematic_sizes(netlist).items():
        key = constant_for(name, sizes)
        if key is None:
            found.append(f"{name}: no size constant in the script")
            continue
        used.add(key)
        want = [values[f] for f in FIELDS[kind]]
        if len(sizes[key]) != len(want) or any(
                abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip(sizes[key], want)):
            found.append(f"{name}: script {key} {sizes[key]}, schematic {want}")
    found += [f"{key}: sizes no instance" for key in sorted(set(sizes) - used)]
    return found


# ----------------------------------------------------------------------------
# Drawing and plot
# ----------------------------------------------------------------------------
def draw():
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    GDS.unlink(missing_ok=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                          str(SCRIPT.relative_to(ROOT))],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not GDS.is_file():
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise SystemExit(f"{SCRIPT}: Magic wrote no GDS")


def plot(width=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.box()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOT), width, int(width * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description="Draw vco_core.")
    parser.add_argument("--plot", action="store_true", help=f"also write {PLOT}")
    args = parser.parse_args()
    os.chdir(ROOT)

    # a size that moved in the schematic must move in the script first
    found = mismatches()
    if found:
        raise SystemExit("layout sizes differ from the schematic:\n  " + "\n  ".join(found))
    draw()
    if args.plot:
        plot()


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# vco_core.py    draws vco_core in Magic and plots it
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("build/layout/vco_core.gds")
PLOT = Path("doc/plots/vco_core_layout.png")

# GDS layer, colour and stipple: diffusion and poly, then the metals upwards
LAYERS = [
    ((65, 20), 0x3cb371, 1), ((65, 44), 0x2e8b57, 1), ((66, 20), 0xd62728, 1),
    ((67, 20), 0xc8a2c8, 5), ((68, 20), 0x1f77b4, 5), ((69, 20), 0xe377c2, 5),
    ((70, 20), 0x17becf, 5), ((89, 44), 0x8c564b, 1), ((71, 20), 0xff7f0e, 5),
    ((72, 20), 0x7f7f7f, 9),
]


def draw():
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    GDS.unlink(missing_ok=True)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc),
                          "layout/vco_core.tcl"],
                         capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or not GDS.is_file():
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise SystemExit("vco_core.tcl: Magic wrote no GDS")


def plot(width=900):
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
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOT), width, height)


if __name__ == "__main__":
    os.chdir(ROOT)
    draw()
    plot()

# ----------------------------------------------------------------------------
# plot_noise.py    generates doc/plots/phase_noise.png from a noise run
# ----------------------------------------------------------------------------
import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LABELS = {"oscillator": "oscillator", "pump": "pump", "filter": "filter resistors",
          "bias": "bias", "vvar": "varactor taps", "buffer": "buffer load and edges",
          "detector": "detector edges", "divider": "divider and fb_buf edges", "total": "total"}


class PlotError(RuntimeError):
    pass


def read_phase_noise(path):
    """Offsets (Hz) and each source's phase noise (dBc/Hz) of a noise run's
    phase_noise.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}; run make noise first")
    with open(path) as handle:
        rows = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
    if len(rows) < 3 or rows[0][0] != "offset_hz" or "total" not in rows[0]:
        raise PlotError(f"{path}: no header with offset_hz and total")
    try:
        values = np.array(rows[1:], dtype=float)
    except ValueError as exc:
        raise PlotError(f"{path}: {exc}") from exc
    if values.shape[1] != len(rows[0]) or not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: rows do not match the header")
    return values[:, 0], {name: values[:, k] for k, name in enumerate(rows[0]) if k}


def read_budget(path):
    """Corner and total rms jitter (ps) that the run recorded."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}; run make noise first")
    try:
        budget = json.loads(path.read_text())
        return str(budget["corner"]), float(budget["jitter_rms_ps"])
    except (ValueError, KeyError, TypeError) as exc:
        raise PlotError(f"{path}: {exc}") from exc


def main():
    parser = argparse.ArgumentParser(description="phase noise by source of a noise run")
    parser.add_argument("run", help="bench folder that holds phase_noise.csv and budget.json")
    parser.add_argument("--name", required=True, help="run named in the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "phase_noise.png"))
    args = parser.parse_args()

    offsets, sources = read_phase_noise(Path(args.run) / "phase_noise.csv")
    corner, jitter = read_budget(Path(args.run) / "budget.json")
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, values in sources.items():
        style = {"color": "black", "lw": 1.6} if name == "total" else {"lw": 0.9}
        axis.semilogx(offsets, values, label=LABELS.get(name, name), **style)
    top = float(np.max(sources["total"]))
    axis.set_ylim(top - 80, top + 5)
    axis.set_xlabel("offset from 3.2 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source at {corner}, {jitter:.3f} ps rms (10 kHz to 50 MHz)\n"
                   f"estimate from simulated sensitivities and device noise\n{args.name}",
                   fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower left", fontsize=7, ncol=2)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except PlotError as exc:
        print(f"plot_noise: {exc}", file=sys.stderr)
        sys.exit(1)

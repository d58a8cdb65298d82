#!/usr/bin/env python3
# Generates doc/plots/tuning.png from the curve file of a tt run of benches/vco.py.
# ----------------------------------------------------------------------------
# plot_tuning.py    tuning curves of every band
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import tuning  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="plot the oscillator tuning curves")
    parser.add_argument("curves", nargs="?", type=Path,
                        default=ROOT / "build" / "vco" / "tt" / "tuning.csv")
    parser.add_argument("--name", required=True, help="run and core named in the title")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "tuning.png")
    args = parser.parse_args()

    curves = tuning.read_curves(args.curves)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    colours = plt.cm.viridis
    for band, (vtune, freq, _) in curves.items():
        axes.plot(vtune, freq, color=colours(band / max(len(curves) - 1, 1)),
                  linewidth=1, marker=".", markersize=3, label=f"b{band}")

    axes.axhspan(3.12, 3.28, color="0.85", zorder=0, label="required output")
    for edge, label in zip(tuning.LOCK_WINDOW, ("lock window", None)):
        axes.axvline(edge, color="0.4", linestyle="--", linewidth=0.8, label=label)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco_core tuning curves, tt, {args.name}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=5, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()

    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except tuning.TuningError as exc:
        print(f"plot failed: {exc}", file=sys.stderr)
        sys.exit(1)

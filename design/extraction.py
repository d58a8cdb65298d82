# ----------------------------------------------------------------------------
# extraction.py    extracted core wiring and band shift
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from design import core_measure, tuning

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)
SCALE  = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NETS   = ["outp", "outn", "vtune", "f1", "f2", "f3", "t1", "iref"]


class ExtractionError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Wiring capacitance
# ----------------------------------------------------------------------------
def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"unreadable value {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def wiring(path, cell="vco_core"):
    """Parasitic capacitors (name, net, net, farads) of one extracted cell.

    Kit capacitors are subcircuit instances and are left out, so only the
    plain C elements that the extraction added remain.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"missing netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, capacitors = False, False, []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise ExtractionError(f"{path}: short capacitor line {line!r}")
            farads = value(fields[3])
            if farads < 0:
                raise ExtractionError(f"{path}: negative capacitor {line!r}")
            capacitors.append((fields[0], fields[1], fields[2], farads))
    if not found:
        raise ExtractionError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise ExtractionError(f"{path}: no wiring capacitance in {cell}")
    return capacitors


def total_ff(capacitors):
    return 1e15 * sum(farads for *_, farads in capacitors)


def net_ff(capacitors, net):
    """Capacitance on one net to every other net, coupling included."""
    return 1e15 * sum(farads for _, first, second, farads in capacitors
                      if net in (first, second) and first != second)


def coupling_ff(capacitors, first, second):
    return 1e15 * sum(farads for _, one, other, farads in capacitors
                      if {one, other} == {first, second})


# ----------------------------------------------------------------------------
# Band shift
# ----------------------------------------------------------------------------
def band_shift(schematic, extracted, levels, bands):
    """Rows (band, level, schematic GHz, extracted GHz, shift %) of two sweeps."""
    rows = []
    for level in levels:
        before = core_measure.at_level(schematic, level, bands)
        after = core_measure.at_level(extracted, level, bands)
        for band in sorted(bands):
            shift = 100.0 * (after[band] - before[band]) / before[band]
            rows.append((band, level, before[band], after[band], shift))
    return rows


def report(netlist, schematic_csv, extracted_csv, levels, bands):
    capacitors = wiring(netlist)
    rows = band_shift(tuning.read_curves(schematic_csv), tuning.read_curves(extracted_csv),
                      levels, bands)
    lines = [f"wiring_ff = {total_ff(capacitors):.2f}"]
    lines += [f"wiring_{net}_ff = {net_ff(capacitors, net):.2f}" for net in NETS]
    lines.append(f"coupling_outp_outn_ff = {coupling_ff(capacitors, 'outp', 'outn'):.2f}")
    lines.append("")
    lines.append("band" + "".join(f"   {'at ' + format(level, 'g') + ' V: schematic':>22} "
                                  f"{'extracted':>9} {'shift %':>7}" for level in levels))
    by_band = {}
    for band, _, before, after, shift in rows:
        by_band.setdefault(band, []).append(f"   {before:22.4f} {after:9.4f} {shift:7.2f}")
    lines += [f"{band:4d}" + "".join(cells) for band, cells in sorted(by_band.items())]
    worst = min(rows, key=lambda row: row[4])
    lines.append("")
    lines.append(f"shift_worst_pct = {worst[4]:.2f}")
    lines.append(f"shift_worst_band = {worst[0]}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="extracted wiring and band shift of vco_core")
    parser.add_argument("netlist", type=Path, help="extracted vco_core netlist")
    parser.add_argument("schematic", type=Path, help="core bench curves on the schematic")
    parser.add_argument("extracted", type=Path, help="core bench curves on the extraction")
    parser.add_argument("--levels", type=float, nargs="+", default=[1.35, 0.35])
    parser.add_argument("--bands", type=int, default=16)
    args = parser.parse_args()
    print(report(args.netlist, args.schematic, args.extracted, args.levels,
                 range(args.bands)))


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, tuning.TuningError) as exc:
        print(f"extraction report failed: {exc}", file=sys.stderr)
        sys.exit(1)

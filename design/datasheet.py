# ----------------------------------------------------------------------------
# datasheet.py    WRAP datasheet from the last sign-off run
# ----------------------------------------------------------------------------
import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/wrap.toml"
RUN    = "build/signoff/wrap"
OUTPUT = "doc/datasheet.rst"
README = "README.md"

# the README's results sit between these two lines
BEGIN = "<!-- results: written by design/datasheet.py from a sign-off run; run it again in place of editing -->"
END   = "<!-- end of results -->"

TABLE_COLUMNS  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# benches whose figures are measured on the fitted model, not on a netlist
MODEL_BENCHES = {"model", "logic"}

# wrap_top's ports, in groups, with direction and use
PORTS = [
    (["ref"], "in", "100 MHz reference, to pfd"),
    (["clk_out"], "out", "3.2 GHz clock from cml2cmos, for at most 60 fF of load"),
    (["fb"], "out", "div32 output, to pfd and to the logic's fb counter"),
    (["b0", "b1", "b2", "b3"], "in", "Band code of vco_core, b0 the least bit. Code 0 is the highest frequency."),
    (["t0", "t1", "t2", "t3"], "in", "Pump trim, Icp = I_unit x (8 + t[2:0]) x (1 + t3)"),
    (["p0", "p1", "p2", "p3"], "in", "Preset tap of the pump's ladder at (8 + p)/32 of vdd"),
    (["force"], "in", "Forces the control node to the preset tap"),
    (["offp", "offn"], "in", "Move the forced voltage up or down by I_ref x R_rep"),
    (["hold"], "in", "Holds the control node weakly on the preset tap in standby"),
    (["en_bias", "en_vco", "en_buf", "en_pfd", "en_cp"], "in",
     "Enables of the bias outputs, oscillator tail, buffer, detector and pump"),
    (["div_rst"], "in", "div32 reset, high active"),
    (["vdd", "vss"], "supply", "1.8 V supply and ground"),
]

# committed plots, with what each shows and the run that made it
PLOTS = {
    "tuning.png": "Tuning curves of the 16 bands at tt on the extracted core, from the vco bench of the "
                  "sign-off run named in the plot's title, drawn by design/plot_tuning.py",
    "lock.png": "Control voltage and fb phase error over ten reference cycles from lock at tt, from the whole "
                "transistor deck of the loop bench (extracted core, other blocks schematic) in the sign-off "
                "run named in the plot's title, drawn by design/plot_lock.py",
    "relock.png": "Relock from standby at tt on the fitted model, from make wake (benches/wake.py)",
    "vco_core_layout.png": "Layout of vco_core as drawn by layout/vco_core.py, from make plots",
    "phase_noise.png": "Phase noise by source at tt, an estimate from simulated sensitivities and device "
                       "noise (the noise bench on the extracted core, other blocks schematic, in the run "
                       "named in the plot's title), drawn by design/plot_noise.py",
}


class DatasheetError(ValueError):
    pass


@dataclass
class Value:
    row: str
    where: str
    text: str
    number: float
    unit: str
    netlist: str


@dataclass
class Result:
    spec: dict
    least: Value | None
    greatest: Value | None
    worst: Value | None
    source: str
    status: str
    limit: str
    unit: str
    values: list = field(default_factory=list)


def require(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    return path


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def read_config(root, config=CONFIG):
    """Corners, rows in order, benches and drawn cells of a configuration and its includes."""
    root = Path(root)
    path = require(root / config)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from exc
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in read_config(root, include).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def bench_cells(config):
    return {bench["name"]: set(bench.get("cell", [])) for bench in config["bench"]}


def drawn_cells(config):
    return {cell["name"] for cell in config["cell"] if "layout" in cell}


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------
def read_values(path, specs, corners):
    """Every figure of values.csv by row name; a line that does not parse fails."""
    path = require(path)
    names = {spec["name"] for spec in specs}
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise DatasheetError(f"{path}: header {header} is not {VALUES_COLUMNS}")
        for fields in reader:
            line = f"{path}:{reader.line_num}"
            if len(fields) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{line}: {len(fields)} fields in {fields}")
            row, where, text, unit, netlist = (field.strip() for field in fields)
            if row not in names:
                raise DatasheetError(f"{line}: row {row!r} is not in the configuration")
            # a sampled row reads "tt, 3sigma of 30 samples"
            if not where or where.split(",")[0].strip() not in corners:
                raise DatasheetError(f"{line}: {where!r} names no corner of the configuration")
            try:
                number = float(text)
            except ValueError:
                raise DatasheetError(f"{line}: value {text!r} is not a number") from None
            if not math.isfinite(number):
                raise DatasheetError(f"{line}: value {text!r} is not finite")
            # "configured" marks a command bench with no cells, such as the flow
            if netlist not in ("schematic", "layout", "configured"):
                raise DatasheetError(f"{line}: unknown netlist {netlist!r}")
            values.setdefault(row, []).append(Value(row, where, text, number, unit, netlist))
    return values


def read_table(path):
    """Rows of table.md as dictionaries keyed by its columns."""
    path = require(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_COLUMNS or set("".join(cells[1])) - set("-:"):
        raise DatasheetError(f"{path}: no table with the columns {', '.join(TABLE_COLUMNS)}")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if not lines[number - 1].startswith("|") or len(row) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: unreadable row {lines[number - 1]!r}")
        rows.append(dict(zip(TABLE_COLUMNS, row)))
    return rows


def match_rows(table, specs):
    """Pair each table row with its configuration row by its about text, in order."""
    waiting = list(specs)
    paired = []
    for row in table:
        spec = next((spec for spec in waiting if spec.get("about", spec["name"]) == row["Row"]), None)
        if spec is None:
            raise DatasheetError(f"table row {row['Row']!r} matches no row of the configuration")
        waiting.remove(spec)
        paired.append((spec, row))
    if waiting:
        raise DatasheetError("rows missing from the run's table: "
                             + ", ".join(spec["name"] for spec in waiting))
    return paired


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------
def margin(spec, number):
    """Distance inside the nearest bound, negative when the bound is missed."""
    margins = []
    if "min" in spec:
        margins.append(number - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - number)
    if not margins:
        raise DatasheetError(f"row {spec['name']} has no bound")
    return min(margins)


def worst(spec, values):
    """The value nearest to or furthest past the row's bound; the first of equals."""
    if not values:
        raise DatasheetError(f"row {spec['name']} has no value")
    return min(values, key=lambda value: margin(spec, value.number))


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def agrees(number, text):
    try:
        other = float(text)
    except ValueError:
        return False
    return math.isclose(number, other, rel_tol=1e-3, abs_tol=1e-9)


def source(spec, values, config):
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    netlists = {value.netlist for value in values}
    if netlists == {"layout"}:
        return "extracted"
    if netlists == {"configured"}:
        return "routed logic"
    drawn = sorted(bench_cells(config).get(bench, set()) & drawn_cells(config))
    if netlists == {"schematic"}:
        return f"schematic, {' and '.join(drawn)} extracted" if drawn else "schematic"
    return "schematic and extracted"


def results(table_path, values_path, config):
    """One result a row, checked against the run's own table."""
    specs = config["spec"]
    corners = {corner["name"] for corner in config["corner"]}
    table = read_table(table_path)
    values = read_values(values_path, specs, corners)
    found = []
    for spec, row in match_rows(table, specs):
        name = spec["name"]
        if row["Limit"] != limit_text(spec):
            raise DatasheetError(f"{name}: the run's limit {row['Limit']!r} is not the "
                                 f"configuration's {limit_text(spec)!r}")
        figures = values.get(name, [])
        if not figures:
            if not row["Status"].startswith("not measured") or row["Worst"]:
                raise DatasheetError(f"{name}: table.md gives {row['Worst']!r} ({row['Status']}) "
                                     "but values.csv holds no value")
            found.append(Result(spec, None, None, None, "none", row["Status"], row["Limit"],
                                row["Unit"]))
            continue
        least = min(figures, key=lambda value: value.number)
        greatest = max(figures, key=lambda value: value.number)
        worst_value = worst(spec, figures)
        tied = {value.where for value in figures if value.number == worst_value.number}
        checks = [(least.number, row["Least"]), (greatest.number, row["Greatest"]),
                  (worst_value.number, row["Worst"])]
        if not all(agrees(number, text) for number, text in checks) or row["Where"] not in tied:
            raise DatasheetError(f"{name}: values.csv gives least {least.text}, greatest "
                                 f"{greatest.text}, worst {worst_value.text} at {worst_value.where}, "
                                 f"table.md {row['Least']}, {row['Greatest']}, {row['Worst']} at "
                                 f"{row['Where']}")
        # figures are shown as the run's table rounds them
        least, greatest, worst_value = (
            Value(name, value.where, row[column], value.number, value.unit, value.netlist)
            for value, column in ((least, "Least"), (greatest, "Greatest"), (worst_value, "Worst")))
        worst_value.where = row["Where"]
        found.append(Result(spec, least, greatest, worst_value, source(spec, figures, config),
                            row["Status"], row["Limit"], row["Unit"], figures))
    return found


# ----------------------------------------------------------------------------
# Naming the run
# ----------------------------------------------------------------------------
def git(root, *args, text=True, data=None):
    try:
        done = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=text,
                              input=data, check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise DatasheetError(f"git {' '.join(args)} in {root} failed: {exc}") from exc
    return done.stdout


def utc(seconds):
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc)


def name_run(run, root):
    """Commit, finish time and verdict of a run, from its report and the commit before its start.

    Each input that the report hashes and git tracks must equal that
    commit's copy, so a run made on changed files is never named after a
    commit.
    """
    run, root = Path(run), Path(root)
    report_path = require(run / "report.json")
    start_path = require(run / ".signoff")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{report_path}: {exc}") from exc
    for key in ("name", "verdict", "inputs", "checks"):
        if key not in report:
            raise DatasheetError(f"{report_path}: no {key}")
    started = utc(start_path.stat().st_mtime)
    finished = utc(report_path.stat().st_mtime)
    commit = git(root, "rev-list", "-1", f"--before={started.isoformat()}", "HEAD").strip()
    if not commit:
        raise DatasheetError(f"no commit in {root} before the run's start {started:%Y-%m-%d %H:%M} UTC")

    tracked = set(git(root, "ls-tree", "-r", "--name-only", commit).splitlines())
    paths = [path for path in report["inputs"] if path in tracked]
    if paths:
        blobs = git(root, "cat-file", "--batch", text=False,
                    data="".join(f"{commit}:{path}\n" for path in paths).encode())
        changed = []
        for path in paths:
            header, _, blobs = blobs.partition(b"\n")
            size = int(header.split()[2])
            digest = hashlib.sha256(blobs[:size]).hexdigest()
            blobs = blobs[size + 1:]
            if digest != report["inputs"][path]:
                changed.append(path)
        if changed:
            raise DatasheetError(f"the run's inputs differ from commit {commit[:7]}: "
                                 + ", ".join(changed))
    date = git(root, "show", "-s", "--format=%cs", commit).strip()
    return {"commit": commit[:7], "date": date, "finished": finished, "verdict": report["verdict"],
            "name": report["name"], "checks": report["checks"], "not_run": report.get("not_run", [])}


def failed_items(checks):
    """Check, item, status and text of every item that neither passed nor was not applicable."""
    items = []
    for check, entry in checks.items():
        if entry.get("status") in ("pass", "n/a"):
            continue
        failing = [item for item in entry.get("items", []) if item.get("status") not in ("pass", "n/a")]
        items += [(check, item["name"], item.get("status", ""), item.get("text", "")) for item in failing]
        if not failing:
            items.append((check, "", entry.get("status", ""), "; ".join(entry.get("notes", []))))
    return items


# ----------------------------------------------------------------------------
# Project sources
# ----------------------------------------------------------------------------
def readme_parts(path):
    """The description paragraphs and the block diagram of the README."""
    text = require(path).read_text()
    description = text.split("\n## ", 1)[0].split("\n", 1)[1].strip()
    diagram = re.search(r"^## 1\. Block diagram\n.*?^```\n(.*?)^```", text, re.M | re.S)
    if not description or not diagram:
        raise DatasheetError(f"{path}: no description or no block diagram")
    return [re.sub(r"`([^`]+)`", r"``\1``", part) for part in description.split("\n\n")], \
        diagram.group(1).rstrip("\n")


def subckt_ports(path, name):
    text = require(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return match.group(1).split()


def port_rows(path):
    ports = subckt_ports(path, "wrap_top")
    described = [port for group, _, _ in PORTS for port in group]
    if sorted(described) != sorted(ports):
        raise DatasheetError(f"{path}: wrap_top has ports {' '.join(ports)}, the datasheet describes "
                             f"{' '.join(described)}")
    groups = sorted(PORTS, key=lambda group: ports.index(group[0][0]))
    rows = []
    for group, direction, use in groups:
        names = group[0] if len(group) == 1 else ", ".join(group)
        if len(group) > 3 and all(re.fullmatch(rf"{group[0][:-1]}\d", port) for port in group):
            names = f"{group[0]} to {group[-1]}"
        rows.append([names, direction, use])
    return rows


def list_table(text, first):
    """Rows of the reStructuredText list-table whose header starts with first."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.fullmatch(rf"\s*\* - {re.escape(first)}", line)), None)
    if start is None:
        raise DatasheetError(f"no table headed {first!r}")
    rows = []
    for line in lines[start:]:
        cell = re.fullmatch(r"\s*(\*)?\s+- (.*)", line)
        if cell and cell.group(1):
            rows.append([cell.group(2).strip()])
        elif cell:
            rows[-1].append(cell.group(2).strip())
        elif line.strip():
            break
    return rows[1:]


def register_rows(rtl_path, doc_path):
    """Registers of the logic's page, with address and defaults checked against the RTL."""
    rtl = require(rtl_path).read_text()
    addresses = {name.lower(): int(value) for name, value in
                 re.findall(r"localparam\s+logic\s*\[3:0\]\s*([A-Z_]+)\s*=\s*4'd(\d+)\s*;", rtl)}
    defaults = {name.lower(): value for name, value in
                re.findall(r"localparam\s+logic\s*\[15:0\]\s*([A-Z_]+)_DEFAULT\s*=\s*16'd(\d+)\s*;", rtl)}
    doc = require(doc_path).read_text()
    title = re.search(r"^=+\n(.+)\n=+$", doc, re.M)
    if not title:
        raise DatasheetError(f"{doc_path}: no title")
    rows = list_table(doc, "Addr.")
    if not addresses or sorted(row[1] for row in rows) != sorted(addresses):
        raise DatasheetError(f"{rtl_path} has the registers {sorted(addresses)}, {doc_path} "
                             f"{sorted(row[1] for row in rows)}")
    for address, name, default, _ in rows:
        if int(address) != addresses[name] or (name in defaults and default != defaults[name]):
            raise DatasheetError(f"{doc_path}: register {name} at {address} with default {default}, "
                                 f"{rtl_path} gives {addresses[name]} and {defaults.get(name, default)}")
    return [[address, name, default,
             re.sub(r"\(section ([\d.]+)\)", rf"(see {title.group(1).strip()}, section \1)", use)]
            for address, name, default, use in rows]


def pending_rows(path):
    """Items of the pending list with their group title and reason."""
    rows, group = [], ""
    lines = require(path).read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            title = line.lstrip("#").strip()
            ruled = [lines[index].startswith("# ---") for index in (number - 2, number)
                     if 0 <= index < len(lines)]
            if ruled == [True, True] and not title.startswith("-"):
                group = title
            continue
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{number}: {key} has no reason")
        rows.append([group, key, reason.strip()])
    return rows


def listed(name, check, item, keys):
    """Whether a failed item stands on the pending list (NAME:CHECK or NAME:CHECK:ITEM)."""
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(name, parts[0]) or parts[1] != check:
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(item, ":".join(parts[2:])):
            return True
    return False


def plot_rows(root):
    rows = []
    for path in sorted((Path(root) / "doc" / "plots").glob("*.png")):
        if path.name not in PLOTS:
            raise DatasheetError(f"{path} has no caption in design/datasheet.py")
        relative = path.relative_to(root).as_posix()
        if git(root, "status", "--porcelain", "--", relative).strip():
            raise DatasheetError(f"{relative} is not committed, so its run cannot be named")
        made = git(root, "log", "-1", "--format=%h %cs", "--", relative).split()
        rows.append((path.name, f"{PLOTS[path.name]}. Image of commit {made[0]} ({made[1]})."))
    return rows


# ----------------------------------------------------------------------------
# Bench logs
# ----------------------------------------------------------------------------
# jitter budgets of the architecture, by group of the noise bench's sources
JITTER_BUDGETS = [
    ("oscillator (pair, coil, bank and tail mirror)", ["oscillator"],            0.6),
    ("pump and detector",                             ["pump", "detector"],      0.5),
    ("filter resistors",                              ["filter"],                0.25),
    ("bias block and varactor taps",                  ["bias", "vvar"],          0.3),
    ("divider and buffer",                            ["divider", "buffer"],     0.2),
]
JITTER_TOTAL = 0.9

STANDBY_SHARES = {
    "bias":                   "bias (core and bandgap)",
    "pump_and_preset_ladder": "pump with the preset ladder on hold",
    "varactor_ladder":        "varactor ladder",
    "logic":                  "logic",
    "analog_leakage":         "other analog leakage",
}

# command bench figures quoted in the README, by bench
BENCH_FIGURES = [
    ("model", "band",                 "Band chosen by calibration from a cold start",      ""),
    ("model", "trim",                 "Pump trim chosen by calibration",                   ""),
    ("model", "tap",                  "Preset tap",                                        ""),
    ("model", "lock_vctrl_v",         "Control voltage at lock",                           "V"),
    ("model", "kvco_mhz_per_v",       "Oscillator gain at lock",                           "MHz/V"),
    ("model", "bandwidth_top_mhz",    "Bandwidth with lock forced to the window's top",    "MHz"),
    ("loop",  "power_analog_mw",      "Analog supply power over ten locked cycles",        "mW"),
    ("loop",  "settled_phase_ps",     "Settled phase of the settling run",                 "ps"),
    ("loop",  "model_settled_phase_ps", "Settled phase of the model",                      "ps"),
    ("loop",  "zero_charge_ps",       "Zero-charge phase of the ten transistor cycles",    "ps"),
    ("pump",  "ripple_1_mv",          "Control voltage ripple at the reference frequency", "mV"),
    ("pump",  "lock_phase_ps",        "Phase in lock after 60 reference cycles",           "ps"),
    ("flow",  "power_mw",             "Routed logic power at default activity",            "mW"),
    ("noise", "isf_c1",               "Impulse sensitivity, first harmonic (c1)",          ""),
    ("noise", "isf_c0",               "Impulse sensitivity, mean (c0)",                    ""),
    ("noise", "isf_rms",              "Impulse sensitivity, rms (Gamma_rms)",              ""),
]

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def log_figures(path):
    """The key = value figures of a command bench's log."""
    path = require(path)
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if " = " not in line or ":" in line.split(" = ")[0]:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{number}: unreadable figure {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(figures[match.group(1)]):
            raise DatasheetError(f"{path}:{number}: {match.group(2)!r} is not finite")
    return figures


def need(figures, key, path):
    if key not in figures:
        raise DatasheetError(f"{path}: no {key}")
    return figures[key]


def bench_corners(found, bench, config):
    """Corners, in the configuration's order, at which the bench's rows hold a value."""
    held = {value.where.split(",")[0] for result in found if result.spec["figure"].split(".")[0] == bench
            for value in result.values}
    return [corner["name"] for corner in config["corner"] if corner["name"] in held]


def row_values(found, name, corner):
    return [value for result in found if result.spec["name"] == name
            for value in result.values if value.where.split(",")[0] == corner]


def noise_shares(run_dir, corners, found):
    """Jitter of each budget group, and the total, at each corner (ps)."""
    shares = {}
    for corner in corners:
        folder = Path(run_dir) / "spec" / "noise" / corner
        figures = log_figures(folder / "command.log")
        groups = {group: need(figures, f"jitter_{group}_ps", folder / "command.log")
                  for _, members, _ in JITTER_BUDGETS for group in members}
        total = need(figures, "jitter_rms_ps", folder / "command.log")
        if not math.isclose(math.sqrt(sum(value ** 2 for value in groups.values())), total, rel_tol=2e-3):
            raise DatasheetError(f"{folder / 'command.log'}: the shares do not add up to jitter_rms_ps {total}")
        recorded = row_values(found, "jitter", corner)
        if recorded and not any(agrees(total, value.text) for value in recorded):
            raise DatasheetError(f"{folder / 'command.log'}: jitter_rms_ps {total} is not the jitter row's "
                                 f"{recorded[0].text} at {corner}")
        log = require(folder / "bench.log").read_text()
        row = {}
        for title, members, budget in JITTER_BUDGETS:
            row[title] = math.sqrt(sum(groups[member] ** 2 for member in members))
            # the bench prints these two budgets itself
            if members not in (["pump", "detector"], ["divider", "buffer"]):
                continue
            match = re.search(rf"^{members[0]} and {members[1]}: (\S+) ps against (\S+) ps$", log, re.M)
            if not match:
                raise DatasheetError(f"{folder / 'bench.log'}: no line for {members[0]} and {members[1]}")
            if not agrees(row[title], match.group(1)) and abs(row[title] - float(match.group(1))) > 1e-4:
                raise DatasheetError(f"{folder / 'bench.log'}: {members[0]} and {members[1]} give "
                                     f"{match.group(1)} ps, command.log {row[title]:.4f} ps")
            if not agrees(budget, match.group(2)):
                raise DatasheetError(f"{folder / 'bench.log'}: budget {match.group(2)} ps for {members[0]} "
                                     f"and {members[1]}, not {budget:g} ps")
        row["total"] = total
        shares[corner] = row
    return shares


STANDBY_LINE = re.compile(r"^standby: (\w+)\s+([-\d.]+) uA\s+budget\s+([\d.]+) uA$")
STANDBY_HEAD = re.compile(r"^standby: (\d+) cells \((\d+) moved by the reference, (\d+) resting groups\), "
                          r"(\d+) flops, codes band (\d+) trim (\d+) tap (\d+), window (\d+) reference "
                          r"cycles after (\d+)$")


def standby_shares(run_dir, corner, found):
    """Each share of the standby current with its budget (uA), and the bench's setup."""
    path = Path(run_dir) / "spec" / "standby" / corner / "command.log"
    text = require(path).read_text()
    head = next((STANDBY_HEAD.match(line) for line in text.splitlines() if STANDBY_HEAD.match(line)), None)
    if head is None:
        raise DatasheetError(f"{path}: no line with the cells, codes and window")
    shares = {}
    for line in text.splitlines():
        match = STANDBY_LINE.match(line.strip())
        if match:
            shares[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if sorted(shares) != sorted(STANDBY_SHARES):
        raise DatasheetError(f"{path}: shares {sorted(shares)}, expected {sorted(STANDBY_SHARES)}")
    total = need(log_figures(path), "current_ua", path)
    if not math.isclose(sum(share for share, _ in shares.values()), total, rel_tol=1e-3):
        raise DatasheetError(f"{path}: the shares do not add up to current_ua {total}")
    recorded = row_values(found, "standby_current", corner)
    if recorded and not any(agrees(total, value.text) for value in recorded):
        raise DatasheetError(f"{path}: current_ua {total} is not the standby_current row's "
                             f"{recorded[0].text} at {corner}")
    setup = dict(zip(["cells", "moving", "groups", "flops", "band", "trim", "tap", "window", "after"],
                     map(int, head.groups())))
    return shares, total, setup


def bench_figure_rows(run_dir, found, config):
    """Rows of the command bench figures, one column a corner; benches without values are left out."""
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for bench, key, label, unit in BENCH_FIGURES:
        held = bench_corners(found, bench, config)
        if not held:
            continue
        cells = []
        for corner in corners:
            if corner not in held:
                cells.append("not run")
                continue
            path = Path(run_dir) / "spec" / bench / corner / "command.log"
            cells.append(f"{need(log_figures(path), key, path):.5g}")
        rows.append([label, unit or "none", bench, *cells])
    return rows


# ----------------------------------------------------------------------------
# README results
# ----------------------------------------------------------------------------
def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header) or not all(str(cell).strip() for cell in row):
            raise DatasheetError(f"table {header[0]}: blank or missing cell in {row}")
        lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    return lines + [""]


def corner_of(value):
    return value.where.split(",")[0].strip()


def worst_text(result, config):
    """The worst figure with the worst figure of each other corner, or the range of a one-corner row."""
    if result.worst is None:
        return "not measured"
    text = figure_text(result.worst, result.unit)
    by_corner = {}
    for value in result.values:
        by_corner.setdefault(corner_of(value), []).append(value)
    others = [f"{worst(result.spec, by_corner[corner['name']]).number:.5g} at {corner['name']}"
              for corner in config["corner"]
              if corner["name"] in by_corner and corner["name"] != corner_of(result.worst)]
    if others:
        return f"{text} ({', '.join(others)})"
    if len(result.values) > 1 and result.least.text != result.greatest.text:
        return f"{text} ({result.least.text} to {result.greatest.text})"
    return text


def result_rows(results, config):
    rows = []
    for result in results:
        limit = f"{result.limit} {result.unit}".strip()
        corner = result.worst.where if result.worst else "none"
        rows.append([result.spec["name"], limit, worst_text(result, config), corner, result.source,
                     result.spec["figure"].split(".")[0]])
    return rows


def specification_names(root, config_path=CONFIG):
    """Rows of the included limits files, which hold the specification."""
    data = tomllib.loads(require(Path(root) / config_path).read_text())
    includes = data.get("include", [])
    names = set()
    for include in [includes] if isinstance(includes, str) else includes:
        names |= {spec["name"] for spec in read_config(root, include)["spec"]}
    return names


def faults_text(faults):
    caught = sum(item.get("status") == "pass" for item in faults)
    return f"caught {caught} of its {len(faults)} planted fault{'s' if len(faults) != 1 else ''}"


def run_sentence(run, core):
    text = (f"The results of this section come from one whole run of `signoff run {CONFIG}` at commit "
            f"{run['commit']} ({run['date']}), which finished at {run['finished']:%Y-%m-%d %H:%M} UTC "
            f"with SIGNOFF {run['verdict']} and "
            f"{faults_text(run['checks'].get('faults', {}).get('items', []))}.")
    if core:
        at = "the same commit" if core["commit"] == run["commit"] else f"commit {core['commit']}"
        text += (f" The run of signoff/vco_core.toml beside it, at {at}, ended with SIGNOFF "
                 f"{core['verdict']} and {faults_text(core['checks'].get('faults', {}).get('items', []))}.")
    return text


def render_readme(run, core, found, config, run_dir, root):
    """The README's results block, markers included."""
    lines = [BEGIN, "", run_sentence(run, core) + " The source column names the netlists that a row was "
             "measured on. model is the loop model fitted at the same corner to the block benches, "
             "schematic means the blocks' SPICE netlists, extracted means the drawn vco_core with its "
             "capacitance-only extraction, and routed logic is the flow's routed wrap_ctrl. Each worst "
             "figure is followed by the worst figure at each other corner, or by the range of a row "
             "measured at one corner.", ""]

    names = specification_names(root)
    specification = [result for result in found if result.spec["name"] in names]
    project = [result for result in found if result.spec["name"] not in names]
    header = ["Row", "Limit", "Worst", "Corner", "Source", "Bench"]
    lines += ["The rows of the specification are listed in the following table.", ""]
    lines += markdown_table(header, result_rows(specification, config))

    stretch = [result for result in found if result.status.endswith("(stretch)")]
    missed = [result for result in found if result not in stretch and not result.status.startswith("met")]
    sentences = []
    for result in stretch:
        limit = f"{result.limit} {result.unit}".strip()
        if result.worst is None:
            sentences.append(f"{result.spec['name']} ({limit}) is not measured")
        else:
            verb = "met" if result.status.startswith("met") else "missed"
            sentences.append(f"{result.spec['name']} ({limit}) is {verb} with "
                             f"{figure_text(result.worst, result.unit)} at {result.worst.where}")
    closing = "Every row that gates the run is met."
    if missed:
        closing = ("The rows " + ", ".join(f"{result.spec['name']} ({result.status})" for result in missed)
                   + " are not met in this run.")
    if stretch:
        closing = "The stretch rows gate nothing. " + ", and ".join(sentences) + ". " + closing
    lines += [closing, ""]

    lines += ["The project's own rows guard single blocks. They are listed in the following table, from "
              "the same run.", ""]
    lines += markdown_table(header, result_rows(project, config))

    figures = bench_figure_rows(run_dir, found, config)
    if figures:
        corners = [corner["name"] for corner in config["corner"]]
        lines += ["The figures of the command benches that the text below quotes are listed in the "
                  "following table, each from its bench's log in the same run.", ""]
        lines += markdown_table(["Figure", "Unit", "Bench", *corners], figures)

    noise_corners = bench_corners(found, "noise", config)
    if noise_corners:
        shares = noise_shares(run_dir, noise_corners, found)
        jitter = next(result for result in found if result.spec["figure"].split(".")[0] == "noise")
        rows = [[title, f"{budget:g} ps", *(f"{shares[corner][title]:.3f} ps" for corner in noise_corners)]
                for title, _, budget in JITTER_BUDGETS]
        rows.append(["total", f"{JITTER_TOTAL:g} ps",
                     *(f"{shares[corner]['total']:.3f} ps" for corner in noise_corners)])
        lines += ["The noise bench's shares of the jitter from 10 kHz to 50 MHz are listed in the following "
                  "table against their budgets. They are estimates from simulated sensitivities and device "
                  f"noise ({jitter.source}), and the reference's own noise is not included.", ""]
        lines += markdown_table(["Source", "Budget", *noise_corners], rows)

    for corner in bench_corners(found, "standby", config):
        shares, total, setup = standby_shares(run_dir, corner, found)
        rows = [[label, f"{shares[key][0]:.3f} uA", f"{shares[key][1]:g} uA"]
                for key, label in STANDBY_SHARES.items()]
        rows.append(["total", f"{total:.3f} uA", f"{sum(budget for _, budget in shares.values()):g} uA"])
        lines += [f"In the standby bench at {corner} the routed wrap_ctrl ({setup['cells']} cells, "
                  f"{setup['flops']} flops) is parked with band {setup['band']}, trim {setup['trim']} and tap "
                  f"{setup['tap']}. Its {setup['moving']} cells that the free reference moves run as routed, "
                  f"and the others are solved in {setup['groups']} groups. The current is averaged over "
                  f"{setup['window']} reference cycles after {setup['after']}. Its shares are listed in the "
                  "following table against their budgets.", ""]
        lines += markdown_table(["Share", "Figure", "Budget"], rows)
    return "\n".join(lines).rstrip("\n") + "\n\n" + END


def replace_block(text, block, path):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{path}: no single pair of result markers ({BEGIN} ... {END})")
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    return text[:start] + block + text[stop:]



# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def heading(title, mark="="):
    return [title, mark * len(title), ""]


def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        if len(row) != len(header) or not all(str(cell).strip() for cell in row):
            raise DatasheetError(f"table {header[0]}: blank or missing cell in {row}")
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines + [""]


def figure_text(value, unit):
    return f"{value.text} {unit}".strip()


def corner_rows(config):
    rows = []
    for corner in config["corner"]:
        extract = corner.get("res", "typical"), corner.get("cap", "typical")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     extract[0], extract[1]])
    return rows


def render(run, found, config, root):
    description, diagram = readme_parts(root / "README.md")
    lines = [".. " + "-" * 76,
             ".. datasheet.rst    WRAP datasheet",
             ".. " + "-" * 76,
             ".. Generated by make datasheet (design/datasheet.py) from the run of",
             f".. signoff run {CONFIG} at commit {run['commit']} ({run['date']}), finished",
             f".. {run['finished']:%Y-%m-%d %H:%M} UTC. Edit the generator, not this file.",
             "", "=" * 14, "WRAP datasheet", "=" * 14, ""]

    lines += heading("1. Description") + [line for part in description for line in (part, "")]

    lines += heading("2. Block diagram")
    lines += ["The signal path is shown below. Every block is one SPICE subcircuit in circuits/.", "",
              "::", ""] + ["   " + line for line in diagram.splitlines()] + [""]

    lines += heading("3. Ports")
    lines += ["The ports of wrap_top, the analog top level in circuits/wrap_top.sp, are listed in the "
              "following table. The codes and enables come from the control logic.", ""]
    lines += table(["Port", "Dir.", "Function"], port_rows(root / "circuits" / "wrap_top.sp"), [22, 10, 68])

    lines += heading("4. Registers")
    lines += ["The registers of the control logic are listed in the following table. Addresses and "
              "defaults are those of rtl/wrap_regs.sv, and reset sets every register to its default.", ""]
    lines += table(["Addr.", "Name", "Default", "Use"],
                   register_rows(root / "rtl" / "wrap_regs.sv", root / "doc" / "wrap_ctrl.rst"),
                   [7, 16, 10, 67])

    lines += heading("5. Operating conditions")
    lines += ["Every row of section 6 must hold at each corner of the following table, unless the row "
              "names fewer. Resistors and capacitors follow the kit's corners of the same name.", ""]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
                   corner_rows(config), [16, 14, 14, 18, 18, 20])

    lines += heading("6. Results")
    lines += [f"The results come from one whole run of ``signoff run {CONFIG}`` at commit "
              f"{run['commit']} ({run['date']}), finished {run['finished']:%Y-%m-%d %H:%M} UTC, "
              f"which ended with SIGNOFF {run['verdict']}. The Run column names that run by its commit. "
              "Each row gives the "
              "least and greatest figure over its corners, and the worst figure against the limit "
              "with the corner where it fell. The source is the netlist that the row was measured on. "
              "A model row is measured on the model fitted at the same corner to the block benches, "
              "schematic means the blocks' SPICE netlists, and extracted means the drawn layout "
              "with its capacitance-only extraction. A stretch row gates nothing.", ""]
    rows = []
    for result in found:
        spec = result.spec
        if result.worst is None:
            figures = ["not measured", "not measured", "not measured", "none"]
        else:
            figures = [figure_text(result.least, result.unit), figure_text(result.greatest, result.unit),
                       figure_text(result.worst, result.unit), result.worst.where]
        limit = f"{result.limit} {result.unit}".strip()
        rows.append([f"{spec['name']}: {spec.get('about', '')}", limit, *figures, result.source,
                     run["commit"], result.status])
    lines += ["The rows of the specification and of the project are listed in the following table.", ""]
    lines += table(["Row", "Limit", "Least", "Greatest", "Worst", "Corner", "Source", "Run", "Status"],
                   rows, [30, 10, 8, 8, 8, 8, 10, 7, 11])
    pending = pending_rows(root / "signoff" / "pending")
    failed = failed_items(run["checks"])
    if failed:
        keys = [key for _, key, _ in pending]
        rows = [[check, item or "whole check", status or "unknown", text or "no text",
                 "yes" if listed(run["name"], check, item, keys) else "no"]
                for check, item, status, text in failed]
        lines += ["The items that failed or could not run in that run are listed in the following "
                  "table, each with whether signoff/pending lists it.", ""]
        lines += table(["Check", "Item", "Status", "Result", "Pending"], rows, [9, 18, 8, 55, 10])
    if run["not_run"]:
        lines += [f"The run left out the checks {', '.join(run['not_run'])}.", ""]

    lines += heading("7. Plots")
    plots = plot_rows(root)
    lines += ["Each plot below names the run that made it and the commit that last changed it.", ""]
    for file_name, caption in plots:
        lines += [f".. figure:: plots/{file_name}", "", f"   {caption}", ""]

    lines += heading("8. Open items")
    lines += ["Every item of signoff/pending is listed in the following table with its reason. A row "
              "item (NAME:spec:ROW) is still run and printed, and the others are the project's own.", ""]
    lines += table(["Group", "Item", "Reason"], pending, [20, 25, 55])
    return "\n".join(lines).rstrip("\n") + "\n"


def build(run_dir, output, root=ROOT, readme=None):
    """Check every input, then write the datasheet and the README's results."""
    run_dir, root = Path(run_dir), Path(root)
    readme = Path(readme) if readme else root / README
    run_root = run_dir.resolve().parent.parent.parent
    for path in (run_dir / "spec" / "table.md", run_dir / "spec" / "values.csv",
                 run_dir / "report.json", run_dir / ".signoff"):
        if not path.is_file():
            raise DatasheetError(f"missing {path}; the datasheet needs a whole run of "
                                 f"signoff run {CONFIG} (about an hour)")
    config = read_config(run_root)
    found = results(run_dir / "spec" / "table.md", run_dir / "spec" / "values.csv", config)
    run = name_run(run_dir, run_root)
    if run["name"] != Path(CONFIG).stem:
        raise DatasheetError(f"{run_dir / 'report.json'} is a run of {run['name']}")
    core = None
    if (run_dir.parent / "vco_core").is_dir():
        core = name_run(run_dir.parent / "vco_core", run_root)
        if core["name"] != "vco_core":
            raise DatasheetError(f"{run_dir.parent / 'vco_core' / 'report.json'} is a run of {core['name']}")
    text = render(run, found, config, root)
    readme_text = replace_block(require(readme).read_text(),
                                render_readme(run, core, found, config, run_dir, run_root), readme)
    Path(output).write_text(text)
    readme.write_text(readme_text)
    return run


def main():
    parser = argparse.ArgumentParser(description="WRAP datasheet from the last sign-off run")
    parser.add_argument("--run", type=Path, default=ROOT / RUN, help="run folder of signoff/wrap.toml")
    parser.add_argument("--out", type=Path, default=ROOT / OUTPUT)
    parser.add_argument("--readme", type=Path, default=ROOT / README)
    args = parser.parse_args()
    run = build(args.run, args.out, readme=args.readme)
    print(f"{args.out} and {args.readme}: from the run of commit {run['commit']}, SIGNOFF {run['verdict']}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as exc:
        print(f"make datasheet: {exc}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wrap_flow.py    ORFS run of wrap_ctrl and its figures
# ----------------------------------------------------------------------------
import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
sys.path.insert(0, str(FLOW_DIR.parent))
from design import bench_clock  # noqa: E402

# under signoff the run records its CPU and wall time in its run folder
bench_clock.start()

CONFIG   = FLOW_DIR / "config.mk"
POWER    = FLOW_DIR / "power.tcl"
DESIGN   = "wrap_ctrl"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")
SEED     = 7
THREADS  = 2
GATE     = re.compile(r"^\s*(sky130_fd_sc_hd__dlclkp_\d+)\s+clock_gate\b", re.M)
NUMBER   = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
ROUTED   = FLOW_DIR / "wrap_ctrl_routed.v"
STAMP    = "sources.sha256"
SOURCES  = [FLOW_DIR.parent / "rtl" / name for name in
            ("sync2.sv", "fb_counter.sv", "wrap_regs.sv", "wrap_seq.sv", "wrap_ctrl.sv")]
SOURCES += [CONFIG, FLOW_DIR / "wrap_ctrl.sdc", FLOW_DIR / "free_clock_place.tcl",
            FLOW_DIR / "free_clock_cts.tcl", FLOW_DIR / "ref_buffer_cts.tcl",
            FLOW_DIR / "fastroute.tcl"]
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", re.M | re.S)
ELAPSED  = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                      r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ", re.M)


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Sources of a run
# ----------------------------------------------------------------------------
def sources_digest(paths=None):
    """One SHA-256 over the logic and flow sources that make the netlist."""
    digest = hashlib.sha256()
    for path in paths or SOURCES:
        path = Path(path)
        if not path.is_file():
            raise FlowError(f"missing source {path}")
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def run_digest(work):
    """The sources' digest that a run wrote when it started."""
    path = Path(work) / STAMP
    if not path.is_file():
        raise FlowError(f"{path} is missing: the run did not record its sources")
    text = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{64}", text):
        raise FlowError(f"{path}: not a SHA-256 digest")
    return text


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def route_drc(path):
    """Violations in the detailed router's last DRC report (empty when clean)."""
    text = read(path)
    types = len(re.findall(r"^violation type:", text, re.M))
    boxes = len(re.findall(rf"^\s*bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) "
                           r"on Layer \S+", text, re.M))
    if types != boxes:
        raise FlowError(f"{path}: {types} violations but {boxes} readable boxes")
    if not types and text.strip():
        raise FlowError(f"{path}: text without a readable violation")
    return types


def antennas(path):
    """Nets that break the antenna rule at the router's last check_antennas.

    The report file is empty when the design is clean, so the count comes
    from the route log, whose last check is the one after antenna repair.
    """
    lines = [line for line in read(path).splitlines() if "ANT-0002" in line]
    if not lines:
        raise FlowError(f"{path}: no antenna check")
    found = re.fullmatch(r"\[INFO ANT-0002\] Found (\d+) net violations\.", lines[-1].strip())
    if not found:
        raise FlowError(f"{path}: unreadable antenna count: {lines[-1].strip()}")
    return int(found.group(1))


def design_rules(path):
    """Max slew, capacitance and fanout violations of the final report."""
    text = read(path)
    counts = {}
    for name in ("slew", "cap", "fanout"):
        found = re.findall(rf"^max {name} violation count (\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"{path}: max {name} violation count missing or unreadable")
        counts[name] = int(found[0])
    return counts


def corner_slacks(path, corners=CORNERS):
    """{(corner, 'max' or 'min'): worst slack in ns over the path groups}."""
    text = read(path)
    sections = re.split(r"^==== corner (\S+) path_delay (max|min)\s*$", text, flags=re.M)
    slacks = {}
    for corner, delay, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        lines = [line for line in body.splitlines() if "slack (" in line]
        found = [re.fullmatch(rf"\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)\s*", line)
                 for line in lines]
        if not lines or not all(found):
            raise FlowError(f"{path}: {corner} {delay} has no slack or an unreadable one")
        if (corner, delay) in slacks:
            raise FlowError(f"{path}: {corner} {delay} reported twice")
        slacks[(corner, delay)] = min(float(match.group(1)) for match in found)
    for corner in corners:
        for delay in ("max", "min"):
            if (corner, delay) not in slacks:
                raise FlowError(f"{path}: no {delay} path at corner {corner}")
    return slacks


def worst(slacks, delay):
    return min(value for (_, kind), value in slacks.items() if kind == delay)


def total_power(path):
    """Total power in W from report_power's Total row."""
    text = read(path)
    found = re.findall(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%\s*$",
                       text, re.M)
    if len(found) != 1:
        raise FlowError(f"{path}: {len(found)} readable Total rows, expected 1")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise FlowError(f"{path}: Total row does not add up")
    return total


def figures(work):
    """The bench's figures from a finished run in work."""
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"
    rules = design_rules(reports / "6_finish.rpt")
    slacks = corner_slacks(reports / "6_corners.rpt")
    result = {
        "violations": (route_drc(reports / "5_route_drc.rpt")
                       + antennas(logs / "5_2_route.log")
                       + sum(rules.values())),
        "setup_slack_ns": worst(slacks, "max"),
        "hold_slack_ns": worst(slacks, "min"),
    }
    return result, slacks, rules


def step_times(logs):
    """[(step, wall s, CPU s)] of every ORFS step log in logs, in flow order."""
    paths = sorted(Path(logs).glob("*.log"))
    if not paths:
        raise FlowError(f"no step logs in {logs}")
    steps = []
    for path in paths:
        found = ELAPSED.findall(read(path))
        if len(found) != 1:
            raise FlowError(f"{path}: {len(found)} readable elapsed times, expected 1")
        hours, minutes, seconds, user, system = found[0]
        wall = int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        steps.append((path.stem, wall, float(user) + float(system)))
    return steps


def kept_gate(netlist):
    gates = GATE.findall(read(netlist))
    if len(gates) != 1 or len(re.findall(r"sky130_fd_sc_hd__dlclkp_", read(netlist))) != 1:
        raise FlowError(f"{netlist}: the one kit clock gate clock_gate is not kept")
    return gates[0]


def routed_text(netlist, digest):
    """The routed netlist, one cell a line, without its wire declarations.

    Nets are implicit wires, so the file stays small enough to keep beside
    the flow and to reach the standby bench without a flow run.
    """
    text = read(netlist)
    module = re.search(r"^module wrap_ctrl \((.*?)\);", text, re.M | re.S)
    if not module or text.count("endmodule") != 1:
        raise FlowError(f"{netlist}: not one module wrap_ctrl")
    ports = [name.strip() for name in module.group(1).split(",")]
    declarations = re.findall(r"^\s*((?:input|output)\s+(?:\[\d+:\d+\]\s+)?\w+);", text, re.M)
    if len(declarations) != len(ports):
        raise FlowError(f"{netlist}: {len(ports)} ports but {len(declarations)} declarations")
    if re.search(r"^\s*assign\b", text, re.M):
        raise FlowError(f"{netlist}: assign statements are not carried over")
    cells = INSTANCE.findall(text)
    if len(cells) != len(re.findall(r"^\s*sky130_\w+\s", text, re.M)):
        raise FlowError(f"{netlist}: unreadable cell instance")
    lines = ["// " + "-" * 76,
             "// wrap_ctrl_routed.v    routed wrap_ctrl netlist, generated",
             "// " + "-" * 76,
             "// Written by flow/wrap_flow.py from the flow's 6_final.v. Do not edit.",
             f"// Sources sha256 {digest}",
             f"module wrap_ctrl ({', '.join(ports)});"]
    lines += [f"  {declaration};" for declaration in declarations]
    for cell, name, pins in cells:
        pins = " ".join(pins.split())
        lines.append(f"  {cell} {name.strip()} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def tool(command, work, env, log):
    with open(work / log, "w") as stream:
        done = subprocess.run(command, cwd=work, env=env, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (work / log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} failed (exit {done.returncode}), "
                        f"{work / log}:\n" + "\n".join(tail))


def run(work, cores):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for name in ("make", "openroad", "yosys"):
        if not shutil.which(name):
            raise FlowError(f"{name} is not installed")

    # every run starts empty, so that no report of an older run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / STAMP).write_text(sources_digest() + "\n")

    # yosys-abc hangs with a long TMPDIR
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=str(work),
               NUM_CORES=str(cores), OR_SEED=str(SEED))
    start = time.monotonic()
    tool(["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"],
         work, env, "make.log")
    tool(["openroad", "-no_init", "-no_splash", "-exit", str(POWER)], work,
         dict(env, PLATFORM_DIR=str(Path(home) / "platforms" / PLATFORM),
              RESULTS_DIR=str(work / "results" / PLATFORM / DESIGN / "base")),
         "power.log")
    return time.monotonic() - start


def main():
    parser = argparse.ArgumentParser(description="ORFS run of wrap_ctrl and its figures")
    parser.add_argument("--work", default="build/flow/run")
    # Two threads by default, because the flow shares the cores with the other
    # benches. On two threads pin access took 1.2 times the CPU time of one
    # thread and 0.6 times its wall time.
    parser.add_argument("--cores", type=int,
                        default=int(os.environ.get("FLOW_CORES",
                                                   min(THREADS, len(os.sched_getaffinity(0))))))
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of the last run without running it")
    parser.add_argument("--write-netlist", action="store_true",
                        help=f"write the routed netlist to {ROUTED.relative_to(FLOW_DIR.parent)}")
    args = parser.parse_args()
    work = Path(args.work).resolve()

    if not args.report_only:
        seconds = run(work, max(1, args.cores))
        print(f"flow: {work} in {seconds / 60:.1f} min on {args.cores} cores", file=sys.stderr)

    final = work / "results" / PLATFORM / DESIGN / "base" / "6_final.v"
    gate = kept_gate(final)
    if args.write_netlist:
        digest = run_digest(work)
        if digest != sources_digest():
            raise FlowError(f"{work} was routed from other sources than rtl/ and flow/ hold now")
        ROUTED.write_text(routed_text(final, digest))
    result, slacks, rules = figures(work)
    steps = step_times(work / "logs" / PLATFORM / DESIGN / "base")
    for step, wall, cpu in steps + [("total", sum(step[1] for step in steps),
                                     sum(step[2] for step in steps))]:
        print(f"flow: {step:<24} {wall:8.1f} s wall {cpu:8.1f} s CPU", file=sys.stderr)
    for (corner, delay), slack in sorted(slacks.items()):
        print(f"flow: {corner} {'setup' if delay == 'max' else 'hold'} slack {slack:.4f} ns",
              file=sys.stderr)
    print(f"flow: max slew, cap, fanout violations {rules['slew']}, {rules['cap']}, "
          f"{rules['fanout']}; clock gate {gate}", file=sys.stderr)

    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"power_mw = {total_power(work / 'power.rpt') * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)

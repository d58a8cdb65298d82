#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    block benches at crossings of the corners
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import kit, spice  # noqa: E402

BUILD = ROOT / "build" / "crossings"

# process, supply, temperature, res, cap
CROSSINGS = {
    "ss_cold":         ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low":      ("ff", 1.71, 125, "low", "low"),
    "ss_hot_rc_low":   ("ss", 1.71, 125, "low", "low"),
    "ff_cold_rc_high": ("ff", 1.89, -40, "high", "high"),
}

# command benches: arguments after python, cells, cores
COMMANDS = {
    "vco":              (["benches/vco.py"],
                         ["coil_pi", "varactor_bias", "vco_core", "cml2cmos"], 2),
    # the make vco-design script, with the bias block
    "vco_design":       (["-m", "design.vco_design", "--workdir", "{folder}"],
                         ["coil_pi", "varactor_bias", "vco_core", "cml2cmos", "tspc_div2",
                          "bias"], 2),
    # the signoff bench, with 100 uA into iref in place of the bias block
    "vco_design_bench": (["benches/vco_design.py"],
                         ["coil_pi", "varactor_bias", "vco_core", "cml2cmos"], 2),
    "div_first_stage":  (["benches/div_first_stage.py"], ["cml2cmos", "tspc_div2"], 1),
    "cp_codes":         (["benches/cp_codes.py"], ["cp", "loop_filter"], 1),
    "pump_offset":      (["benches/pump_offset.py"],
                         ["tspc_div2", "fb_buf", "pfd", "cp", "loop_filter", "bias"], 1),
    "trim_drift":       (["benches/trim_drift.py"], ["bias", "loop_filter"], 1),
    "bias_dc":          (["benches/bias_dc.py"], ["bias"], 1),
    "pfd_gain":         (["benches/pfd_gain.py"], ["pfd"], 1),
}

# deck benches and the script that reads each run's data
DECKS = {
    "div32_reset": "benches/div32_reset.sp",
    "buf_enable":  "benches/buf_enable.sp",
    "filter_ac":   "benches/filter_ac.sp",
    "vvar_settle": "benches/vvar_settle.sp",
}
POST = {"div32_reset": ["-m", "design.divider", "div32_reset.dat", "--vdd", "{vdd}"]}

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


class CrossingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def prepare(crossing, bench):
    """Run folder with the crossing's header and the bench's cells."""
    process, vdd, temp, res, cap = CROSSINGS[crossing]
    row = kit.crossing_row(process, vdd, temp, res, cap)
    folder = BUILD / crossing / bench
    if folder.exists() and any(folder.iterdir()):
        raise CrossingError(f"{folder} is not empty; every run gets a fresh folder")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(kit.header_text(row))
    cells = COMMANDS[bench][1] if bench in COMMANDS else kit.CELLS
    (folder / "cells.spice").write_text(kit.netlist_text(cells))
    return row, folder


def deck_text(path, header, netlist):
    """The bench deck with the crossing's header and cells in place of its own.

    Leaf cells and corner files come from the header and netlist, as signoff
    supplies them; parents stay included, from circuits/.
    """
    lines = Path(path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        name = Path(match.group(1)).stem
        if name in kit.PARENTS:
            body.append(f".include {kit.ROOT / 'circuits' / (name + '.sp')}")
        elif name not in kit.CELLS and name not in ("header", "cells"):
            raise CrossingError(f"{path}: unexpected include {match.group(1)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(bench, folder, vdd):
    """One deck run in its folder; prints its figures as name = value."""
    folder = Path(folder)
    text = deck_text(ROOT / DECKS[bench], folder / "header.spice", folder / "cells.spice")
    measures, _ = spice.run(text, folder, bench)
    for name, value in measures.items():
        print(f"{name} = {value:.6g}")
    if bench in POST:
        arguments = [part.format(vdd=vdd) for part in POST[bench]]
        done = subprocess.run([sys.executable] + arguments, cwd=folder, capture_output=True,
                              text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
        sys.stderr.write(done.stderr)
        if done.returncode != 0:
            raise CrossingError(f"{bench}: post script failed (exit {done.returncode})")
        print(done.stdout, end="")


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def job(crossing, bench):
    row, folder = prepare(crossing, bench)
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    if bench in COMMANDS:
        arguments, _, cores = COMMANDS[bench]
        command = [sys.executable] + [part.format(folder=folder) for part in arguments]
        # Benches take a corner that no named corner holds only through the
        # header and netlist variables that signoff also sets.
        environment.update({
            "SIGNOFF_HEADER":  str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR":     str(folder),
            "SIGNOFF_CORNER":  row["name"],
            "SIGNOFF_PROCESS": row["process"],
            "SIGNOFF_VDD":     f"{row['vdd']:g}",
            "SIGNOFF_TEMP":    f"{row['temp']:g}",
            "SIGNOFF_RES":     row["res"],
            "SIGNOFF_CAP":     row["cap"],
            "WRAP_JOBS":       str(cores)})
    else:
        cores = 1
        command = [sys.executable, "-m", "design.crossings", "--deck", bench,
                   "--folder", str(folder), "--vdd", f"{row['vdd']:g}"]
    return {"crossing": crossing, "bench": bench, "folder": folder, "cores": cores,
            "command": command, "environment": environment}


def execute(task, log, lock):
    """Run one job; record exit, CPU time of the whole process tree and wall time."""
    folder = task["folder"]
    start = time.time()
    with open(folder / "figures.txt", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen(task["command"], cwd=ROOT, env=task["environment"],
                                   stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    line = (f"{task['crossing']:16s} {task['bench']:16s} exit {process.returncode:3d}  "
            f"cpu {cpu:8.1f} s  wall {time.time() - start:8.1f} s\n")
    with lock:
        log.write(line)
        log.flush()
        sys.stdout.write(line)
        sys.stdout.flush()


def schedule(tasks, budget):
    """Start each job once its cores are free, the first that fits first."""
    lock = threading.Lock()
    free = threading.Condition(lock)
    state = {"cores": budget}
    threads = []
    BUILD.mkdir(parents=True, exist_ok=True)
    log = open(BUILD / "runs.txt", "a")

    def worker(task):
        try:
            execute(task, log, lock)
        finally:
            with free:
                state["cores"] += task["cores"]
                free.notify_all()

    pending = list(tasks)
    with free:
        while pending:
            fits = [task for task in pending if task["cores"] <= state["cores"]]
            if not fits:
                free.wait()
                continue
            task = fits[0]
            pending.remove(task)
            state["cores"] -= task["cores"]
            thread = threading.Thread(target=worker, args=(task,))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    log.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at crossings of the corners")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=sorted(COMMANDS) + sorted(DECKS))
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--deck", choices=sorted(DECKS), help=argparse.SUPPRESS)
    parser.add_argument("--folder", help=argparse.SUPPRESS)
    parser.add_argument("--vdd", type=float, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    if args.deck:
        try:
            run_deck(args.deck, args.folder, args.vdd)
        except (spice.SpiceError, kit.KitError, CrossingError, OSError) as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        return 0

    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or list(COMMANDS) + list(DECKS)
    # the long oscillator runs first, so that short ones fill the spare core
    benches.sort(key=lambda name: -(COMMANDS[name][2] if name in COMMANDS else 1))
    try:
        tasks = [job(crossing, bench) for bench in benches for crossing in crossings]
    except (kit.KitError, CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if any(task["cores"] > args.cores for task in tasks):
        print("crossings: a bench needs more cores than allowed", file=sys.stderr)
        return 1
    schedule(tasks, args.cores)
    return 0


if __name__ == "__main__":
    sys.exit(main())

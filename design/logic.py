# ----------------------------------------------------------------------------
# logic.py    wrap_ctrl simulation runs in Icarus and Verilator
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SOURCES = ["sync2.sv", "fb_counter.sv", "wrap_regs.sv", "wrap_seq.sv", "wrap_ctrl.sv"]
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
RESULT = re.compile(r"^(\w+) = (-?\d+)$")


class LogicError(RuntimeError):
    pass


def kit_verilog():
    """The kit's cell models, read in place and never copied into the project."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise LogicError(f"missing kit model {path}")
    return files


def sources(rtl=RTL):
    rtl = Path(rtl)
    files = [rtl / name for name in SOURCES]
    for path in files:
        if not path.is_file():
            raise LogicError(f"missing source {path}")
    return files


def tool(command, workdir, timeout):
    try:
        done = subprocess.run([str(word) for word in command], cwd=workdir,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise LogicError(f"{command[0]} is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise LogicError(f"{command[0]} ran past {timeout} s") from exc
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise LogicError(f"{command[0]} failed (exit {done.returncode}): {text[-2000:]}")
    return text


def results(text, names):
    """Values printed as 'name = integer', each expected exactly once."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            if match.group(1) in found:
                raise LogicError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no value for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def icarus(top, testbench, workdir, rtl=RTL, options=(), plusargs=(), timeout=600):
    """Compile rtl with one testbench and the kit's clock gate model, and run it."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    tool(["iverilog", "-g2012", *DEFINES, *options, "-s", top, "-o", image,
          *kit_verilog(), *sources(rtl), testbench], workdir, timeout)
    text = tool(["vvp", "-n", image, *plusargs], workdir, timeout)
    (workdir / f"{top}.log").write_text(text)
    if "$finish" not in text:
        raise LogicError(f"{top} did not finish")
    return text


def reset_unknowns(workdir, rtl=RTL):
    """Output bits of wrap_ctrl that are X or Z during and after reset."""
    text = icarus("reset_tb", Path(rtl) / "tb" / "reset_tb.sv", workdir, rtl=rtl)
    count = results(text, ["reset_unknowns"])["reset_unknowns"]
    named = [line.split(None, 1)[1] for line in text.splitlines()
             if line.startswith("unknown ")]
    if len(named) != count:
        raise LogicError(f"reset test lists {len(named)} unknown bits against a count of {count}")
    return count, named


# ----------------------------------------------------------------------------
# Sequence cases around the behavioural oscillator of rtl/tb/ctrl_tb.sv
# ----------------------------------------------------------------------------
# (name, plusargs); standby cases get the codes of the middle search
SEQUENCES = [
    ("startup",         ["+case=startup"]),
    ("search_middle",   ["+case=search", "+position=7.5"]),
    ("search_band0",    ["+case=search", "+position=-0.2"]),
    ("search_band15",   ["+case=search", "+position=15.3"]),
    ("lock",            ["+case=lock"]),
    ("lock_one_count",  ["+case=lock_edge"]),
    ("registers",       ["+case=registers"]),
    ("fail_slow",       ["+case=fail", "+position=-4"]),
    ("fail_fast",       ["+case=fail", "+position=20"]),
    ("fail_no_fb",      ["+case=dead"]),
]
STANDBY = [("BIAS_WAIT", 0), ("OSC_START", 0), ("SEARCH", 8), ("SEARCH", 4), ("SEARCH", 2),
           ("SEARCH", 1), ("PAIR_LOW", 0), ("PAIR_HIGH", 0), ("COARSE_UP", 0),
           ("COARSE_DOWN", 0), ("TRIM_UP", 0), ("TRIM_DOWN", 0), ("CLOSE_FORCE", 0),
           ("CLOSE_PUMP", 0), ("TRACK", 0)]
CODES = re.compile(r"^codes = ([0-9a-fA-F]{3})$", re.MULTILINE)


def standby_cases(codes):
    return [(f"standby_{state.lower()}{'_' + str(mask) if mask else ''}",
             ["+case=standby", f"+at={state}", f"+mask={mask}", f"+codes={codes}"])
            for state, mask in STANDBY]


def compile_sequences(workdir, rtl=RTL, timeout=600):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "ctrl_tb.vvp"
    tool(["iverilog", "-g2012", *DEFINES, "-s", "ctrl_tb", "-o", image,
          *kit_verilog(), *sources(rtl), Path(rtl) / "tb" / "ctrl_tb.sv"], workdir, timeout)
    return image


def run_sequence(image, name, plusargs, workdir, timeout=600):
    """One case; returns (failures, log text)."""
    text = tool(["vvp", "-n", image, *plusargs], workdir, timeout)
    (Path(workdir) / f"{name}.log").write_text(text)
    if "$finish" not in text:
        raise LogicError(f"{name} did not finish")
    return results(text, ["failures"])["failures"], text


def sequences(workdir, rtl=RTL, names=None, jobs=2):
    """Run the sequence cases (all, or those named) on two cores at most.

    Returns {case: failures}. The middle search runs first, because every
    standby case compares its codes with that uninterrupted calibration.
    """
    from concurrent.futures import ThreadPoolExecutor

    workdir = Path(workdir).resolve()
    image = compile_sequences(workdir, rtl)
    failures = {}
    first, text = run_sequence(image, "search_middle", SEQUENCES[1][1], workdir)
    failures["search_middle"] = first
    match = CODES.search(text)
    if not match:
        raise LogicError("the middle search printed no codes")
    cases = [case for case in SEQUENCES + standby_cases(match.group(1))
             if case[0] != "search_middle" and (names is None or case[0] in names)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = pool.map(lambda case: run_sequence(image, case[0], case[1], workdir)[0], cases)
        for (name, _), count in zip(cases, done):
            failures[name] = count
    return failures


# ----------------------------------------------------------------------------
# Synthesis check
# ----------------------------------------------------------------------------
GATE_STUB = """\
(* blackbox *)
module sky130_fd_sc_hd__dlclkp_1 (output GCLK, input GATE, input CLK);
endmodule
(* blackbox *)
module sky130_fd_sc_hd__clkbuf_2 (output X, input A);
endmodule
(* blackbox *)
module sky130_fd_sc_hd__clkbuf_16 (output X, input A);
endmodule
"""
CELL_LINE = re.compile(r"^\s+(\d+)\s+(\S+)$")


def synthesise(workdir, rtl=RTL, timeout=600):
    """Generic yosys synthesis with the kit's clock cells as black boxes.

    Returns {cell type: count} of the flattened netlist, and fails on any
    error or on a problem that yosys's check pass reports.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    stub = workdir / "dlclkp_stub.v"
    stub.write_text(GATE_STUB)
    files = " ".join(str(path) for path in [*sources(rtl), stub])
    script = (f"read_slang {files} --top wrap_ctrl; synth -flatten -top wrap_ctrl; "
              "check -assert; stat")
    text = tool(["yosys", "-p", script], workdir, timeout)
    (workdir / "yosys.log").write_text(text)
    table = text[text.rfind("Printing statistics"):]
    cells = {}
    for line in table.splitlines():
        match = CELL_LINE.match(line)
        if match and (match.group(2).startswith("$_") or match.group(2).startswith("sky130")):
            cells[match.group(2)] = int(match.group(1))
    if not cells:
        raise LogicError("yosys printed no cell statistics")
    return cells


# ----------------------------------------------------------------------------
# Logic levels of bridged outputs
# ----------------------------------------------------------------------------
def edges(time, wave, vdd, rising=True):
    """Times at which wave crosses half of vdd in one direction."""
    from design import waveform

    edge = "rise" if rising else "fall"
    return list(waveform.crossings(time, wave, vdd / 2, edge, error=LogicError))


def level_at(time, wave, t, vdd):
    """Logic level of wave at time t."""
    from design import waveform

    return waveform.value_at(time, wave, t, error=LogicError) > vdd / 2


def register_default(name, path=RTL / "wrap_regs.sv"):
    """Reset value of a length register, read from the register block's source."""
    pattern = re.compile(rf"localparam\s+logic\s*\[15:0\]\s*{name.upper()}_DEFAULT\s*=\s*16'd(\d+)\s*;")
    path = Path(path)
    match = pattern.search(path.read_text()) if path.is_file() else None
    if not match:
        raise LogicError(f"{path.name}: no default for {name}")
    return int(match.group(1))

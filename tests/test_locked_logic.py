# ----------------------------------------------------------------------------
# test_locked_logic.py    routed logic's power while locked
# ----------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from design import kit, locked_logic, spice, standby
from design.locked_logic import LockedError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
SMALL  = CASES / "locked_routed_small.v"
PERIOD = 10e-9
VDD    = 1.8

# ----------------------------------------------------------------------------
# Testbench print
# ----------------------------------------------------------------------------
OUTPUTS = ("outputs band=0111 trim=1000 tap=0111 force_tap=0 offp=0 offn=0 hold=0 en_bias=1 "
           "en_vco=1 en_buf=1 en_cp=1 en_pfd=1 div_rst=0 cal_valid=1 cal_fail=0 lock=1 loss=0")


def locked_print(toggles, long="long 26000 2048", outputs=OUTPUTS):
    lines = [long, outputs]
    for number, count in enumerate(toggles):
        lines += [f"phase {number}", f"toggles {count}"]
    return "\n".join(lines) + "\n"


# settle 1, cycles 2: phases 0 to 6, window from phase 2 to phase 6
STEADY = [0, 7, 13, 26, 39, 52, 65]


def test_locked_print_reads_back():
    outputs, long_rate, window_rate = locked_logic.parse_locked(locked_print(STEADY), 1, 2)
    assert outputs["lock"] == 1 and outputs["div_rst"] == 0 and outputs["band"] == 7
    assert long_rate == pytest.approx(26000 / 2048)
    assert window_rate == pytest.approx((65 - 13) / 2)


@pytest.mark.parametrize("text", [
    locked_print(STEADY, long=""),
    locked_print(STEADY, outputs=""),
    locked_print(STEADY[:-1]),
    locked_print(STEADY, outputs=OUTPUTS.replace("lock=1", "lock=x")),
    locked_print(STEADY, outputs=OUTPUTS.replace("lock=1", "lock")),
    locked_print(STEADY, long="long 26000"),
    ""])
def test_garbled_locked_print_fails(text):
    with pytest.raises(LockedError):
        locked_logic.parse_locked(text, 1, 2)


def locked_outputs(**changes):
    outputs, _, _ = locked_logic.parse_locked(locked_print(STEADY), 1, 2)
    outputs.update(changes)
    return outputs


def test_locked_state_passes():
    locked_logic.locked(locked_outputs(), 12.7, 13.0)


@pytest.mark.parametrize("name, level", [("lock", 0), ("loss", 1), ("en_pfd", 0), ("en_cp", 0),
                                         ("div_rst", 1), ("hold", 1), ("force_tap", 1),
                                         ("cal_valid", 0)])
def test_a_state_out_of_lock_fails(name, level):
    with pytest.raises(LockedError, match=name):
        locked_logic.locked(locked_outputs(**{name: level}), 12.7, 13.0)


@pytest.mark.parametrize("long_rate, window_rate", [(12.7, 6.0), (0.0, 0.0), (13.0, 11.6)])
def test_a_quiet_window_fails(long_rate, window_rate):
    with pytest.raises(LockedError):
        locked_logic.locked(locked_outputs(), long_rate, window_rate)


def test_phase_labels_count_both_edges_and_the_start():
    assert locked_logic.phases(1, 2) == ("0", "1", "2", "3", "4", "5", "6")


def test_pin_print_reads_numbered_phases():
    text = "".join(f"phase {number}\npin 0 A {number % 2}\npin 0 Y {1 - number % 2}\n"
                   for number in range(3))
    cells = [("sky130_fd_sc_hd__inv_1", "_1_", {"A": "ref", "Y": "refb"})]
    pins = standby.parse_pins(text, cells, ("0", "1", "2"))
    assert pins == [{"A": (0, 1, 0), "Y": (1, 0, 1)}]
    with pytest.raises(standby.StandbyError):
        standby.parse_pins(text, cells, ("0", "1", "2", "3"))


# ----------------------------------------------------------------------------
# Moving, held and resting cells of the small case
# ----------------------------------------------------------------------------
CLOCK  = (0, 1, 0, 1, 0, 1, 0)
TOGGLE = (0, 1, 1, 0, 0, 1, 1)


def inverse(levels):
    return tuple(1 - level for level in levels)


SMALL_PINS = [
    {"GATE": (1,) * 7, "CLK": CLOCK, "GCLK": CLOCK},
    {"A": CLOCK, "X": CLOCK},
    {"D": inverse(TOGGLE), "Q": TOGGLE, "RESET_B": (1,) * 7, "CLK": CLOCK},
    {"A": TOGGLE, "Y": inverse(TOGGLE)},
    {"D": (0,) * 7, "Q": (0,) * 7, "RESET_B": (1,) * 7, "CLK": CLOCK},
    {"D": inverse(TOGGLE), "Q": TOGGLE, "RESET_B": (1,) * 7, "CLK": CLOCK},
    {"A": TOGGLE, "Y": inverse(TOGGLE)},
    {"A": (0,) * 7, "B": (1,) * 7, "Y": (1,) * 7},
    {"A": (0,) * 7, "B": TOGGLE, "Y": (1,) * 7},
]


def small():
    _, cells = standby.read_routed(SMALL)
    kinds = {cell for cell, _, _ in cells}
    return cells, standby.kit_pins(kinds), standby.kit_outputs(kinds)


def test_split_picks_the_toggling_and_the_only_clocked_cells():
    cells, _, _ = small()
    moving, resting = standby.split_cells(cells, SMALL_PINS)
    assert moving == [0, 1, 2, 3, 4, 5, 6, 8] and resting == [7]
    assert locked_logic.clocked_only(cells, SMALL_PINS, moving) == [4]
    groups = locked_logic.clocked_groups(cells, SMALL_PINS, [4, 4])
    assert groups == {("sky130_fd_sc_hd__dfrtp_1", (("D", 0), ("Q", 0), ("RESET_B", 1))): 2}


def test_clock_loads_hold_the_clock_pin_devices_only():
    text = locked_logic.clock_loads({"sky130_fd_sc_hd__dfrtp_1"})
    lines = text.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__dfrtp_1_clk_load CLK VGND VPWR"
    assert lines[-1] == ".ends" and len(lines) == 4
    assert "X17 a_27_47# CLK VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u" in lines
    assert "X18 a_27_47# CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u" in lines


def test_clock_loads_of_a_cell_without_a_clock_fail():
    with pytest.raises(LockedError):
        locked_logic.clock_loads({"sky130_fd_sc_hd__inv_1"})


def small_deck(tmp_path, header="header.spice"):
    cells, pin_order, cell_outputs = small()
    moving, _ = standby.split_cells(cells, SMALL_PINS)
    held = locked_logic.clocked_only(cells, SMALL_PINS, moving)
    full = [index for index in moving if index not in held]
    probed = locked_logic.probes(cells, full, cell_outputs)
    text, columns, groups = locked_logic.deck(header, tmp_path / "cells.spice",
                                              tmp_path / "locked.dat", VDD, cells, SMALL_PINS,
                                              moving, held, pin_order, cell_outputs, probed, 1, 2)
    return cells, held, probed, text, columns, groups


def test_deck_holds_the_clocked_flop_apart(tmp_path):
    _, _, probed, text, columns, groups = small_deck(tmp_path)
    lines = text.splitlines()
    # CLK D RESET_B VGND VNB VPB VPWR Q
    assert "xg2 l_gclk l_qn vdd 0 0 vdd_logic vdd_logic l_q sky130_fd_sc_hd__dfrtp_1" in lines
    assert "xg5 l_fb l_cn vdd 0 0 vdd_logic vdd_logic l_c sky130_fd_sc_hd__dfrtp_1" in lines
    assert not any(line.startswith("xg4 ") or line.startswith("xg7 ") for line in lines)
    assert "xk4 l_gclk 0 vdd_bench sky130_fd_sc_hd__dfrtp_1_clk_load" in lines
    # the held flop's output rests, so the gate that reads it is tied there
    assert "xg8 0 l_q 0 0 vdd_logic vdd_logic l_mixed sky130_fd_sc_hd__nand2_1" in lines
    assert ("xgroup0 group_clock 0 vdd 0 0 vdd_group0 vdd_group0 group0_q "
            "sky130_fd_sc_hd__dfrtp_1") in lines
    assert "vgroup0_supply vdd vdd_group0 0" in lines
    assert "xfb l_ref_pfd l_fb vdd_bench 0 drive" in lines
    assert "tran 10p 3e-08 0 50p" in lines
    assert lines.index(".option klu") < lines.index(".control")
    assert [index for index, _ in probed] == [2, 5]
    assert columns == ["logic", "group0", "gclk", "fb", "q2", "q5", "group0_q"]
    assert list(groups.values()) == [1]


def test_deck_without_ref_pfd_fails(tmp_path):
    cells, pin_order, cell_outputs = small()
    with pytest.raises(LockedError, match="ref_pfd"):
        locked_logic.deck("h", "c", "d", VDD, cells, SMALL_PINS, [0, 2, 3], [], pin_order,
                          cell_outputs, [], 1, 2)


# ----------------------------------------------------------------------------
# Run checks and arithmetic
# ----------------------------------------------------------------------------
def clock(time, delay, vdd=VDD):
    phase = np.mod(time - delay, PERIOD)
    return np.where((time >= delay) & (phase < PERIOD / 2), vdd, 0.0)


def run_columns(step=0.05e-9, cycles=3):
    """Waveforms of a good small run: edges 0.3 ns after each reference edge."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    gclk = clock(time, PERIOD / 4 + 0.3e-9)
    toggle = TOGGLE[::2]
    flop = np.zeros_like(time)
    for edge in range(cycles + 1):
        start = (edge - 1 + 0.25) * PERIOD + 0.6e-9 if edge else 0.0
        flop[time >= start] = toggle[edge] * VDD
    return time, {"logic": np.full_like(time, 1e-3), "group0": np.full_like(time, 2e-6),
                  "gclk": gclk, "fb": clock(time, PERIOD / 4 + 0.4e-9), "q2": flop,
                  "q5": flop.copy(), "group0_q": np.zeros_like(time)}


GROUPS = {("sky130_fd_sc_hd__dfrtp_1", (("D", 0), ("Q", 0), ("RESET_B", 1))): 1}


def test_a_run_that_follows_icarus_passes():
    time, columns = run_columns()
    locked_logic.follows(time, columns, SMALL_PINS, [(2, "l_q"), (5, "l_c")], GROUPS, VDD, 1, 2)


@pytest.mark.parametrize("damage", ["probe", "start", "group", "gclk", "fb"])
def test_a_run_that_leaves_icarus_fails(damage):
    time, columns = run_columns()
    if damage == "probe":
        columns["q5"] = VDD - columns["q5"]
    elif damage == "start":
        columns["q2"][time < 0.25 * PERIOD] = VDD
    elif damage == "group":
        columns["group0_q"][time > 2.1 * PERIOD] = VDD
    else:
        columns[damage][time > 1.5 * PERIOD] = 0.0
    with pytest.raises(LockedError):
        locked_logic.follows(time, columns, SMALL_PINS, [(2, "l_q"), (5, "l_c")], GROUPS,
                             VDD, 1, 2)


def test_total_current_weighs_each_held_group_by_its_count():
    time = np.linspace(0, 3 * PERIOD, 301)
    columns = {"logic": np.full_like(time, 1e-3), "group0": np.full_like(time, 10e-6),
               "group1": np.full_like(time, 30e-6)}
    first = {("a", ()): 477, ("b", ()): 44}
    second = {("a", ()): 44, ("b", ()): 477}
    total, deck, held = locked_logic.total_current(time, columns, first, 5e-6, PERIOD,
                                                   PERIOD, 2)
    assert deck == pytest.approx(1e-3) and held == pytest.approx(477 * 10e-6 + 44 * 30e-6)
    assert total == pytest.approx(1e-3 + 6.09e-3 + 5e-6)
    swapped, _, _ = locked_logic.total_current(time, columns, second, 5e-6, PERIOD, PERIOD, 2)
    assert swapped == pytest.approx(1e-3 + 44 * 10e-6 + 477 * 30e-6 + 5e-6)


def test_a_pulsed_logic_current_averages_to_its_power():
    time = np.arange(0, 3 * PERIOD + 1e-12, 0.01e-9)
    pulse = np.where(np.mod(time, PERIOD) < 1e-9, 5e-3, 0.1e-3)
    total, _, _ = locked_logic.total_current(time, {"logic": pulse}, {}, 0.0, PERIOD, PERIOD, 2)
    figures = locked_logic.power_figures(15.0, {"power": total * VDD})
    assert total == pytest.approx(0.1e-3 + 0.1 * 4.9e-3, rel=0.01)
    assert figures["power_logic_mw"] == pytest.approx(1.062, rel=0.01)
    assert figures["power_mw"] == pytest.approx(16.062, rel=0.01)
    assert figures["power_analog_mw"] == 15.0


@pytest.mark.parametrize("analog, logic", [(15.0, -1e-3), (15.0, float("nan")), (0.0, 1e-3),
                                           (float("inf"), 1e-3)])
def test_power_parts_that_are_not_positive_fail(analog, logic):
    with pytest.raises(LockedError):
        locked_logic.power_figures(analog, {"power": logic})


def test_a_missing_current_column_fails():
    time = np.linspace(0, 3 * PERIOD, 301)
    with pytest.raises(LockedError):
        locked_logic.total_current(time, {"logic": np.ones_like(time)}, GROUPS, 0.0, PERIOD,
                                   PERIOD, 2)


def test_a_broken_current_fails():
    time = np.linspace(0, 3 * PERIOD, 301)
    current = np.full_like(time, 1e-3)
    current[100] = np.nan
    with pytest.raises(standby.StandbyError):
        locked_logic.total_current(time, {"logic": current}, {}, 0.0, PERIOD, PERIOD, 2)


# ----------------------------------------------------------------------------
# Routed netlist in lock (Icarus)
# ----------------------------------------------------------------------------
def test_routed_netlist_locks_with_its_clock_open(tmp_path):
    outputs, long_rate, window_rate, pins = locked_logic.locked_state(tmp_path)
    _, cells = standby.read_routed()
    moving, _ = standby.split_cells(cells, pins)
    names = [name for _, name, _ in cells]
    gate = names.index("clock_gate")
    assert gate in moving and set(pins[gate]["GATE"]) == {1}
    assert pins[gate]["GCLK"] == (0,) + (1, 0) * (locked_logic.SETTLE + locked_logic.CYCLES)
    assert (outputs["band"], outputs["trim"], outputs["tap"]) == (7, 8, 7)
    assert 8 < long_rate < 20 and window_rate >= locked_logic.QUIET * long_rate
    held = set(locked_logic.clocked_only(cells, pins, moving))
    flops = [index for index, (cell, _, _) in enumerate(cells) if cell in standby.STORAGE]
    assert set(flops) <= set(moving)
    assert 0 < len(set(flops) - held) < len(held)


def test_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(standby.StandbyError):
        locked_logic.locked_state(tmp_path, tmp_path / "none.v")


def test_logic_power_reports_a_missing_netlist_as_its_own_error(tmp_path):
    with pytest.raises(LockedError):
        locked_logic.logic_power(tmp_path, tmp_path / "header.spice", VDD,
                                 routed=tmp_path / "none.v")


# ----------------------------------------------------------------------------
# Small deck on transistors, clean and with a planted supply leak
# ----------------------------------------------------------------------------
def planted_module(tmp_path, patch):
    copy = tmp_path / "planted"
    shutil.copytree(ROOT / "design", copy / "design")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    spec = importlib.util.spec_from_file_location("planted_locked_logic",
                                                  copy / "design" / "locked_logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def small_power(module, workdir):
    header, _, row = kit.setup(workdir, corner="tt")
    cells, pin_order, cell_outputs = small()
    moving, _ = standby.split_cells(cells, SMALL_PINS)
    held = module.clocked_only(cells, SMALL_PINS, moving)
    full = [index for index in moving if index not in held]
    probed = module.probes(cells, full, cell_outputs)
    library = workdir / "cells.spice"
    library.write_text(standby.cell_library(cells) + module.clock_loads({cells[4][0]}))
    text, columns, groups = module.deck(Path(header).resolve(), library, workdir / "locked.dat",
                                        row["vdd"], cells, SMALL_PINS, moving, held, pin_order,
                                        cell_outputs, probed, 1, 2)
    spice.run(text, workdir, "locked", timeout=600)
    time, values = spice.read_wrdata(workdir / "locked.dat", columns)
    module.follows(time, values, SMALL_PINS, probed, groups, row["vdd"], 1, 2)
    total, _, _ = module.total_current(time, values, groups, 0.0, PERIOD, PERIOD, 2)
    return total * row["vdd"]


def locked_power_limit():
    with open(ROOT / "signoff" / "wrap.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "locked_power")


def test_a_large_logic_current_pushes_the_sum_over_its_limit(tmp_path):
    clean = small_power(locked_logic, tmp_path / "clean")
    planted = small_power(planted_module(tmp_path, "locked_logic_supply_leak.patch"),
                          tmp_path / "leak")
    limit = locked_power_limit()
    analog = 15.83
    assert 1e-6 < clean < 1e-3
    assert planted - clean == pytest.approx(VDD ** 2 / 100, rel=0.02)
    assert locked_logic.power_figures(analog, {"power": clean})["power_mw"] < limit
    assert locked_logic.power_figures(analog, {"power": planted})["power_mw"] > limit

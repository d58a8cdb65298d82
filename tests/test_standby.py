# ----------------------------------------------------------------------------
# test_standby.py    standby current, routed netlist and logic state
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from design import standby
from design.standby import StandbyError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "standby_routed_small.v"

spec = importlib.util.spec_from_file_location("wrap_flow", ROOT / "flow" / "wrap_flow.py")
wrap_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wrap_flow)

PERIOD = 10e-9


def pulse_train(cycles, base, peak, width, step=0.1e-9):
    """Supply current of base with a peak of width at the start of each cycle."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    phase = np.mod(time + 1e-15, PERIOD)
    return time, np.where(phase < width, peak, base)


# ----------------------------------------------------------------------------
# Window average
# ----------------------------------------------------------------------------
def test_average_of_a_known_pulse_train():
    time, current = pulse_train(12, 20e-6, 1e-3, 1e-9)
    value = standby.average_current(time, current, PERIOD, 4 * PERIOD, 8)
    assert value == pytest.approx(20e-6 + 0.1 * (1e-3 - 20e-6), rel=0.02)


def test_average_is_the_same_from_mid_cycle():
    time, current = pulse_train(12, 20e-6, 1e-3, 1e-9)
    whole = standby.average_current(time, current, PERIOD, 2 * PERIOD, 8)
    shifted = standby.average_current(time, current, PERIOD, 2.35 * PERIOD, 8)
    assert shifted == pytest.approx(whole, rel=0.02)


def test_average_tells_a_high_from_a_low_current():
    time = np.linspace(0, 10 * PERIOD, 1001)
    low = standby.average_current(time, np.full_like(time, 40e-6), PERIOD, 0, 10)
    high = standby.average_current(time, np.full_like(time, 80e-6), PERIOD, 0, 10)
    assert low == pytest.approx(40e-6, rel=1e-9)
    assert high == pytest.approx(80e-6, rel=1e-9)


@pytest.mark.parametrize("cycles", [2.5, 0, -3])
def test_window_that_is_not_whole_fails(cycles):
    time, current = pulse_train(12, 20e-6, 1e-3, 1e-9)
    with pytest.raises(StandbyError):
        standby.average_current(time, current, PERIOD, 0, cycles)


def test_window_past_the_data_fails():
    time, current = pulse_train(8, 20e-6, 1e-3, 1e-9)
    with pytest.raises(StandbyError, match="outside"):
        standby.average_current(time, current, PERIOD, 4 * PERIOD, 8)


@pytest.mark.parametrize("damage", ["nan", "empty", "short_column", "backwards"])
def test_broken_waveform_fails(damage):
    time, current = pulse_train(12, 20e-6, 1e-3, 1e-9)
    if damage == "nan":
        current[50] = np.nan
    elif damage == "empty":
        time, current = time[:0], current[:0]
    elif damage == "short_column":
        current = current[:-1]
    else:
        time[60], time[61] = time[61], time[60]
    with pytest.raises(StandbyError):
        standby.average_current(time, current, PERIOD, 0, 4)


def columns_for(total, parts):
    time = np.linspace(0, 12 * PERIOD, 241)
    columns = {"total": np.full_like(time, total)}
    for name, value in parts.items():
        columns[name] = np.full_like(time, value)
    return time, columns


def block_currents(logic=8e-6):
    parts = {"logic": logic, "xbias": 14e-6, "xvbias": 2.5e-6, "xcp": 5e-6}
    for name in standby.SHARES["analog_leakage"]:
        parts[name] = 2e-6
    return parts


def test_shares_add_up_to_the_total():
    parts = block_currents()
    time, columns = columns_for(sum(parts.values()), parts)
    result = standby.shares(time, columns, PERIOD, 4 * PERIOD, 8)
    assert result["bias"] == pytest.approx(14e-6)
    assert result["analog_leakage"] == pytest.approx(2e-6 * len(standby.SHARES["analog_leakage"]))
    assert result["total"] == pytest.approx(sum(parts.values()))


def test_shares_that_miss_a_current_fail():
    parts = block_currents()
    time, columns = columns_for(sum(parts.values()) + 5e-6, parts)
    with pytest.raises(StandbyError, match="add to"):
        standby.shares(time, columns, PERIOD, 4 * PERIOD, 8)


# ----------------------------------------------------------------------------
# Parked controls
# ----------------------------------------------------------------------------
PARKED = {"en_cp": 0, "en_pfd": 0, "en_vco": 0, "en_bias": 0, "en_buf": 0, "force_tap": 0,
          "offp": 0, "offn": 0, "hold": 1, "div_rst": 1, "gated_edges": 0}


def test_parked_controls_pass():
    standby.parked(dict(PARKED), np.zeros(50), 1.8)


@pytest.mark.parametrize("name, level", [("en_cp", 1), ("en_bias", 1), ("hold", 0),
                                         ("div_rst", 0), ("gated_edges", 3)])
def test_a_control_out_of_standby_fails(name, level):
    with pytest.raises(StandbyError, match=name.split("_")[0]):
        standby.parked(dict(PARKED, **{name: level}), np.zeros(50), 1.8)


def test_a_gated_clock_that_moves_fails():
    gclk = np.zeros(50)
    gclk[20] = 0.9
    with pytest.raises(StandbyError, match="gated clock"):
        standby.parked(dict(PARKED), gclk, 1.8)


# ----------------------------------------------------------------------------
# Cells moved by the reference and resting cells
# ----------------------------------------------------------------------------
SMALL_PINS = [{"GATE": (0, 0), "GCLK": (0, 0), "CLK": (1, 0)},
              {"D": (1, 1), "Q": (0, 0), "RESET_B": (1, 1), "CLK": (0, 0)},
              {"D": (0, 0), "Q": (1, 1), "SET_B": (1, 1), "CLK": (0, 0)},
              {"A": (0, 0), "B": (1, 1), "SUM": (1, 1)},
              {"A": (1, 1), "Y": (0, 0)}]


def test_cells_split_by_the_reference():
    _, cells = standby.read_routed(SMALL)
    moving, resting = standby.split_cells(cells, SMALL_PINS)
    assert moving == [0]
    assert resting == [1, 2, 3, 4]
    groups = standby.resting_groups(cells + [cells[4]], SMALL_PINS + [dict(SMALL_PINS[4])],
                                    [1, 2, 3, 4, 5])
    assert groups[("sky130_fd_sc_hd__inv_1", (("A", 1), ("Y", 0)))] == 2
    assert len(groups) == 4


def test_resting_current_weighs_each_group_by_its_count():
    groups = {("sky130_fd_sc_hd__inv_1", (("A", 1), ("Y", 0))): 3,
              ("sky130_fd_sc_hd__inv_1", (("A", 0), ("Y", 1))): 1}
    outputs = {"sky130_fd_sc_hd__inv_1": {"Y"}}
    measures = {"leak0": 2e-12, "out0_y": 0.001, "leak1": 5e-12, "out1_y": 1.799}
    assert standby.resting_current(measures, groups, 1.8, outputs) == pytest.approx(11e-12)
    swapped = dict(measures, out0_y=1.799, out1_y=0.001)
    with pytest.raises(StandbyError, match="output Y"):
        standby.resting_current(swapped, groups, 1.8, outputs)
    with pytest.raises(StandbyError, match="no current"):
        standby.resting_current({"out0_y": 0.0}, groups, 1.8, outputs)


def test_kit_outputs_name_each_cell_output():
    outputs = standby.kit_outputs({"sky130_fd_sc_hd__ha_1", "sky130_fd_sc_hd__dlclkp_1"})
    assert outputs["sky130_fd_sc_hd__ha_1"] == {"SUM", "COUT"}
    assert outputs["sky130_fd_sc_hd__dlclkp_1"] == {"GCLK"}
    with pytest.raises(StandbyError):
        standby.kit_outputs({"nokit_inv_1"})


# ----------------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------------
def rtl_ports():
    """(name, direction, width) of wrap_ctrl from its SystemVerilog source."""
    text = (ROOT / "rtl" / "wrap_ctrl.sv").read_text()
    header = re.search(r"module wrap_ctrl \((.*?)\);", text, re.S).group(1)
    ports = []
    for line in header.splitlines():
        found = re.match(r"\s*(input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(.*?),?\s*$", line)
        if found:
            width = int(found.group(2)) + 1 if found.group(2) else 1
            for name in found.group(3).split(","):
                ports.append((name.strip(), found.group(1), width))
    return sorted(ports)


def test_routed_netlist_matches_the_rtl_ports():
    ports, _ = standby.read_routed()
    assert sorted(ports) == rtl_ports()
    assert len(rtl_ports()) == 26


def test_routed_netlist_holds_the_one_clock_gate_on_ref_clk():
    _, cells = standby.read_routed()
    gates = [(name, pins) for cell, name, pins in cells if "dlclkp" in cell]
    assert len(gates) == 1
    name, pins = gates[0]
    assert name == "clock_gate"
    assert any(cell == "sky130_fd_sc_hd__dlclkp_1" for cell, _, _ in cells)

    # ref_clk reaches the gate through free_buffer alone
    drivers = [(cell, name, connections) for cell, name, connections in cells
               if connections.get("X") == pins["CLK"]]
    assert [(cell, name) for cell, name, _ in drivers] == [("sky130_fd_sc_hd__clkbuf_2", "free_buffer")]
    assert drivers[0][2]["A"] == "ref_clk"


def test_routed_free_reference_drives_only_the_synchronisers_and_the_gate():
    _, cells = standby.read_routed()
    loads = sorted(name for _, name, connections in cells
                   for pin, net in connections.items() if net == "free_clk" and pin != "X")
    assert loads == ["\\reset_sync.meta$_DFF_PN0_", "\\reset_sync.q$_DFF_PN0_",
                     "\\wake_sync.meta$_DFF_PN0_", "\\wake_sync.q$_DFF_PN0_", "clock_gate"]
    assert [name for _, name, connections in cells if "ref_clk" in connections.values()] \
        == ["free_buffer"]


def test_routed_netlist_flops_all_have_storage_nodes():
    _, cells = standby.read_routed()
    sequential = {cell for cell, _, _ in cells if re.search(r"__(df|dlclk|dlx|dlr|edf|sdf)", cell)}
    assert sequential - set(standby.STORAGE) == {standby.GATE}
    assert sum(cell in standby.STORAGE for cell, _, _ in cells) > 400


def test_flow_writes_a_netlist_that_reads_back(tmp_path):
    final = tmp_path / "6_final.v"
    body = SMALL.read_text().split("module", 1)[1]
    final.write_text("module" + body.replace(" input", "\n input").replace("); ", ");\n"))
    written = tmp_path / "routed.v"
    written.write_text(wrap_flow.routed_text(final, "0" * 64))
    ports, cells = standby.read_routed(written)
    assert ports == [("clk_in", "input", 1), ("q", "output", 1), ("bits", "output", 2)]
    assert [name for _, name, _ in cells][:2] == ["clock_gate", "\\state[0]$_DFF_PN0_"]
    assert wrap_flow.kept_gate(final) == "sky130_fd_sc_hd__dlclkp_1"


def test_routed_netlist_comes_from_the_present_sources():
    # a logic or constraint change must be followed by a flow run and a new netlist
    stamped = re.search(r"^// Sources sha256 ([0-9a-f]{64})$", wrap_flow.ROUTED.read_text(), re.M)
    assert stamped, "the routed netlist does not name its sources"
    assert stamped.group(1) == wrap_flow.sources_digest()


def test_sources_digest_follows_every_source(tmp_path):
    first, second = tmp_path / "a.sv", tmp_path / "b.sv"
    first.write_text("module a; endmodule\n")
    second.write_text("module b; endmodule\n")
    digest = wrap_flow.sources_digest([first, second])
    assert digest != wrap_flow.sources_digest([second, first])
    second.write_text("module b;  endmodule\n")
    assert digest != wrap_flow.sources_digest([first, second])
    with pytest.raises(wrap_flow.FlowError, match="missing"):
        wrap_flow.sources_digest([first, tmp_path / "none.sv"])


def test_run_without_its_sources_stamp_fails(tmp_path):
    with pytest.raises(wrap_flow.FlowError, match="missing"):
        wrap_flow.run_digest(tmp_path)
    (tmp_path / wrap_flow.STAMP).write_text("not a digest\n")
    with pytest.raises(wrap_flow.FlowError, match="SHA-256"):
        wrap_flow.run_digest(tmp_path)


@pytest.mark.parametrize("damage", ["cut", "garbled", "empty_pin", "ports"])
def test_damaged_routed_netlist_fails(tmp_path, damage):
    text = SMALL.read_text()
    if damage == "cut":
        text = text.replace("endmodule", "")
    elif damage == "garbled":
        text = text.replace("sky130_fd_sc_hd__inv_1 _13_", "sky130_fd_sc_hd__inv_1 _13_ junk")
    elif damage == "empty_pin":
        text = text.replace(".Y(bits[0])", ".Y()")
    else:
        text = text.replace("  output q;\n", "")
    path = tmp_path / "routed.v"
    path.write_text(text)
    with pytest.raises(StandbyError):
        standby.read_routed(path)


def test_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(StandbyError, match="missing"):
        standby.read_routed(tmp_path / "none.v")


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
def test_moving_cells_follow_the_kit_pin_order(tmp_path):
    _, cells = standby.read_routed(SMALL)
    names = {cell for cell, _, _ in cells}
    files = {"top": tmp_path / "top.sp", "cells": tmp_path / "cells.spice",
             "data": tmp_path / "standby.dat", "blocks": ["xbias"]}
    outputs = dict(PARKED, band=7, trim=8, tap=7)
    text, columns = standby.moving_deck("header.spice", "cells.spice", files, 1.8, cells,
                                        SMALL_PINS, [0, 1], outputs, standby.kit_pins(names),
                                        standby.kit_outputs(names), 4, 16)
    lines = text.splitlines()
    # CLK GATE VGND VNB VPB VPWR GCLK; clk_in is not ref_clk, so it is tied
    # at its level with ref_clk high, and the resting GATE low
    assert "xg0 vdd 0 0 0 vdd_logic vdd_logic l_gclk sky130_fd_sc_hd__dlclkp_1" in lines
    # CLK D RESET_B VGND VNB VPB VPWR Q, clocked from the gate's output
    assert ("xg1 l_gclk vdd vdd 0 0 vdd_logic vdd_logic l_state_0 sky130_fd_sc_hd__dfrtp_1"
            in lines)
    assert ".ic v(xg1.a_1108_47#)=0" in lines and ".ic v(xg1.a_1283_21#)=1.8" in lines
    assert any(line.startswith("xtop l_gclk clk_out fb ") for line in lines)
    assert "tran 10p 2e-07 0 50p" in lines
    assert columns == ["total", "logic", "xbias", "gclk", "vtune"]


def test_deck_without_the_clock_gate_fails(tmp_path):
    _, cells = standby.read_routed(SMALL)
    names = {cell for cell, _, _ in cells}
    files = {"top": tmp_path / "top.sp", "cells": tmp_path / "cells.spice",
             "data": tmp_path / "standby.dat", "blocks": ["xbias"]}
    with pytest.raises(StandbyError, match="clock gate"):
        standby.moving_deck("h", "n", files, 1.8, cells, SMALL_PINS, [1],
                            dict(PARKED, band=7, trim=8, tap=7), standby.kit_pins(names),
                            standby.kit_outputs(names), 4, 16)


def test_unknown_cell_fails(tmp_path):
    path = tmp_path / "routed.v"
    path.write_text(SMALL.read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1"))
    _, cells = standby.read_routed(path)
    with pytest.raises(StandbyError):
        standby.kit_pins({cell for cell, _, _ in cells})


# ----------------------------------------------------------------------------
# Logic state from Icarus
# ----------------------------------------------------------------------------
OUTPUTS = ("outputs band=0111 trim=1000 tap=0111 force_tap=0 offp=0 offn=0 hold=1 en_bias=0 "
           "en_vco=0 en_buf=0 en_cp=0 en_pfd=0 div_rst=1 cal_valid=1")


def test_state_print_reads_back():
    flops = ["a", "b"]
    state, outputs = standby.parse_state(f"flop 0 1\nflop 1 0\ngated_edges 0\n{OUTPUTS}\n", flops)
    assert state == {"a": 1, "b": 0}
    assert outputs["band"] == 7 and outputs["trim"] == 8 and outputs["hold"] == 1


@pytest.mark.parametrize("text", [
    "flop 0 1\ngated_edges 0\n" + OUTPUTS,
    "flop 0 x\nflop 1 0\ngated_edges 0\n" + OUTPUTS,
    "flop 0 1\nflop 1 0\n" + OUTPUTS,
    "flop 0 1\nflop 1 0\ngated_edges 0\n" + OUTPUTS.replace("hold=1", "hold=z"),
    "flop 0 1\nflop 0 0\nflop 1 0\ngated_edges 0\n" + OUTPUTS])
def test_garbled_state_print_fails(text):
    with pytest.raises(StandbyError):
        standby.parse_state(text, ["a", "b"])


PIN_TEXT = "phase high\npin 0 A 1\npin 0 Y 0\nphase low\npin 0 A 0\npin 0 Y 1\n"
PIN_CELLS = [("sky130_fd_sc_hd__inv_1", "_1_", {"A": "ref", "Y": "refb"})]


def test_pin_print_reads_both_phases():
    assert standby.parse_pins(PIN_TEXT, PIN_CELLS) == [{"A": (1, 0), "Y": (0, 1)}]


@pytest.mark.parametrize("text", [PIN_TEXT.replace("phase low\n", ""),
                                  PIN_TEXT.replace("pin 0 Y 1", "pin 0 Y x"),
                                  PIN_TEXT.replace("pin 0 Y 1\n", ""),
                                  PIN_TEXT.replace("phase high", "phase hi")])
def test_garbled_pin_print_fails(text):
    with pytest.raises(StandbyError):
        standby.parse_pins(text, PIN_CELLS)


def test_routed_netlist_parks_with_its_clock_gated(tmp_path):
    state, outputs, pins = standby.standby_state(tmp_path)
    _, cells = standby.read_routed()
    moving, _ = standby.split_cells(cells, pins)
    gate = [name for _, name, _ in cells].index("clock_gate")
    assert gate in moving and pins[gate]["GATE"] == (0, 0) and pins[gate]["GCLK"] == (0, 0)
    assert outputs["gated_edges"] == 0
    assert (outputs["band"], outputs["trim"], outputs["tap"]) == (7, 8, 7)
    assert outputs["hold"] == 1 and outputs["div_rst"] == 1 and outputs["cal_valid"] == 1
    assert not any(outputs[name] for name in ("en_bias", "en_vco", "en_buf", "en_cp",
                                              "en_pfd", "force_tap", "offp", "offn"))
    assert state["\\sequencer.parked$_DFFE_PN0P_"] == 1
    assert state["\\wake_sync.q$_DFF_PN0_"] == 1


# ----------------------------------------------------------------------------
# Split top level
# ----------------------------------------------------------------------------
def test_split_top_puts_each_supplied_block_on_an_ammeter():
    text, _ = standby.split_top((ROOT / "circuits" / "wrap_top.sp").read_text())
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    for names in standby.SHARES.values():
        for name in names:
            assert header.endswith(f" vdd_{name}") or f" vdd_{name} " in header
    assert header.startswith(".subckt wrap_top_split ref clk_out fb ")
    body = [line for line in text.splitlines() if line.lower().startswith("x")]
    assert not any(" vdd " in f" {line} " for line in body)
    assert any(line.lower().startswith("xlf ") for line in body)


def test_split_top_with_an_unknown_block_fails():
    text = (ROOT / "circuits" / "wrap_top.sp").read_text()
    text = text.replace(".ends wrap_top", "Xextra a b vdd vss extra\n.ends wrap_top")
    with pytest.raises(StandbyError, match="differ"):
        standby.split_top(text)


# ----------------------------------------------------------------------------
# Held control node
# ----------------------------------------------------------------------------
def hold_columns(offsets):
    time = np.linspace(0, 1e-3, len(offsets))
    tap = standby.tap_voltage(7, 1.71)
    return time, {"vtune": tap + np.asarray(offsets), "ck": np.zeros(len(offsets)),
                  "ckb": np.full(len(offsets), 1.71), "pump": np.full(len(offsets), 2e-9),
                  "supply": np.full(len(offsets), 16e-6)}


def test_tap_voltage_is_eight_plus_tap_over_32():
    assert standby.tap_voltage(7, 1.8) == pytest.approx(0.84375)
    assert standby.tap_voltage(0, 1.8) == pytest.approx(0.45)


@pytest.mark.parametrize("offsets, worst", [([0, -1e-3, -5e-3, -2e-3] * 5, -5.0),
                                            ([0, 1e-3, 4e-3, -2e-3] * 5, 4.0),
                                            ([0, -4e-3, 4.5e-3, -2e-3] * 5, 4.5)])
def test_hold_takes_the_signed_worst_error(offsets, worst):
    time, columns = hold_columns(offsets)
    figures = standby.hold_figures(time, columns, 1.71, 7)
    assert figures["vtune_error_mv"] == pytest.approx(worst)
    assert figures["pump_out_na"] == pytest.approx(2.0)
    assert figures["supply_ua"] == pytest.approx(16.0)


def test_broken_hold_run_fails():
    time, columns = hold_columns([0, 1e-3] * 10)
    columns["vtune"][3] = np.nan
    with pytest.raises(StandbyError):
        standby.hold_figures(time, columns, 1.71, 7)
    with pytest.raises(StandbyError):
        standby.hold_figures(time[:4], {key: value[:4] for key, value in columns.items()}, 1.71, 7)

# ----------------------------------------------------------------------------
# test_ref_path.py    routed reference path from ref_clk to ref_pfd
# ----------------------------------------------------------------------------
import pytest

from design import ref_path, standby

HD = "sky130_fd_sc_hd__"
OUTPUTS = {HD + "clkbuf_2": {"X"}, HD + "clkbuf_16": {"X"}, HD + "dlclkp_1": {"GCLK"},
           HD + "dfrtp_1": {"Q"}, HD + "and2_1": {"X"}}
PIN_ORDER = {HD + "clkbuf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
             HD + "clkbuf_16": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
             HD + "dlclkp_1": ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]}


def small_netlist():
    return [(HD + "dfrtp_1", "flop", {"CLK": "leaf", "D": "d", "RESET_B": "rst", "Q": "q"}),
            (HD + "clkbuf_16", "out_buffer", {"A": "leaf", "X": "ref_pfd"}),
            (HD + "clkbuf_2", "free_buffer", {"A": "ref_clk", "X": "free_clk"}),
            (HD + "clkbuf_16", "root", {"A": "gclk", "X": "leaf"}),
            (HD + "dfrtp_1", "sync", {"CLK": "free_clk", "D": "d", "RESET_B": "rst", "Q": "s"}),
            (HD + "dlclkp_1", "clock_gate", {"CLK": "free_clk", "GATE": "on", "GCLK": "gclk"})]


# ----------------------------------------------------------------------------
# Path
# ----------------------------------------------------------------------------

def test_trace_of_a_small_netlist_runs_from_the_source():
    cells = small_netlist()
    path = ref_path.trace(cells, OUTPUTS)
    assert [cells[index][1] for index, _ in path] == ["free_buffer", "clock_gate", "root",
                                                      "out_buffer"]
    assert [pin for _, pin in path] == ["A", "CLK", "A", "A"]
    assert ref_path.path_nets(cells, path) == ["ref_clk", "free_clk", "gclk", "leaf", "ref_pfd"]


def test_trace_does_not_follow_netlist_order():
    cells = small_netlist()[::-1]
    path = ref_path.trace(cells, OUTPUTS)
    assert [cells[index][1] for index, _ in path][0] == "free_buffer"
    assert [cells[index][1] for index, _ in path][-1] == "out_buffer"


@pytest.mark.parametrize("case", ["undriven", "loop", "two_inputs", "two_drivers"])
def test_trace_of_a_broken_netlist_fails(case):
    cells = small_netlist()
    if case == "undriven":
        cells = [entry for entry in cells if entry[1] != "root"]
    elif case == "loop":
        cells[3] = (HD + "clkbuf_16", "root", {"A": "leaf", "X": "leaf"})
    elif case == "two_inputs":
        cells[3] = (HD + "and2_1", "root", {"A": "gclk", "B": "on", "X": "leaf"})
    else:
        cells.append((HD + "clkbuf_16", "twin", {"A": "gclk", "X": "leaf"}))
    with pytest.raises(ref_path.PathError):
        ref_path.trace(cells, OUTPUTS)


def test_side_loads_leave_out_the_path_inputs():
    cells = small_netlist()
    loads = ref_path.side_loads(cells, ref_path.trace(cells, OUTPUTS), OUTPUTS)
    assert loads == {"ref_clk": [], "free_clk": [(HD + "dfrtp_1", "CLK")], "gclk": [],
                     "leaf": [(HD + "dfrtp_1", "CLK")], "ref_pfd": []}


# ----------------------------------------------------------------------------
# Liberty capacitance
# ----------------------------------------------------------------------------

def test_kit_pin_capacitance():
    values = ref_path.pin_capacitance([(HD + "clkbuf_16", "A"), (HD + "dfrtp_1", "CLK")])
    assert values[(HD + "clkbuf_16", "A")] == pytest.approx(7.397e-15)
    assert values[(HD + "dfrtp_1", "CLK")] == pytest.approx(1.788e-15)


LIBERTY = """library (small) {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("a_cell") {
        pin ("A") {
            capacitance : 0.0020000000;
        }
        pin ("B") {
            direction : "input";
        }
    }
    cell ("b_cell") {
        pin ("A") {
            capacitance : 0.0050000000;
        }
    }
}
"""


def test_pin_capacitance_reads_each_cell_alone(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY)
    values = ref_path.pin_capacitance([("b_cell", "A"), ("a_cell", "A")], path)
    assert values == {("a_cell", "A"): pytest.approx(2e-15), ("b_cell", "A"): pytest.approx(5e-15)}


@pytest.mark.parametrize("case", ["missing_file", "no_unit", "ff_unit", "no_cell", "no_cap",
                                  "no_pin"])
def test_garbled_liberty_fails(tmp_path, case):
    path = tmp_path / "small.lib"
    text = LIBERTY
    wanted = [("a_cell", "A")]
    if case == "no_unit":
        text = text.replace('capacitive_load_unit(1.0000000000, "pf");', "")
    elif case == "ff_unit":
        text = text.replace('"pf"', '"ff"')
    elif case == "no_cell":
        wanted = [("c_cell", "A")]
    elif case == "no_cap":
        wanted = [("a_cell", "B")]
    elif case == "no_pin":
        wanted = [("a_cell", "C")]
    if case != "missing_file":
        path.write_text(text)
    with pytest.raises(ref_path.PathError):
        ref_path.pin_capacitance(wanted, path)


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------

def test_lines_wire_the_path_and_lump_its_loads():
    cells = small_netlist()
    path = ref_path.trace(cells, OUTPUTS)
    capacitance = {(HD + "dfrtp_1", "CLK"): 1.5e-15}
    lines = ref_path.lines(cells, path, OUTPUTS, PIN_ORDER, capacitance, "src", "pin")
    assert lines[:4] == ["xr2 src 0 0 vdd vdd r_free_clk " + HD + "clkbuf_2",
                         "xr5 r_free_clk vdd 0 0 vdd vdd r_gclk " + HD + "dlclkp_1",
                         "xr3 r_gclk 0 0 vdd vdd r_leaf " + HD + "clkbuf_16",
                         "xr1 r_leaf 0 0 vdd vdd pin " + HD + "clkbuf_16"]
    assert sorted(lines[4:]) == ["cr_r_free_clk r_free_clk 0 1.5f", "cr_r_leaf r_leaf 0 1.5f"]


def test_routed_path_of_the_shipped_logic(tmp_path):
    cells_file, deck_lines = ref_path.routed(tmp_path)
    lines = deck_lines("ref_clk", "ref")
    instances = [line for line in lines if line.startswith("xr")]
    assert instances[0].startswith("xr") and instances[0].split()[1] == "ref_clk"
    assert instances[0].endswith(HD + "clkbuf_2")
    assert sum(line.endswith(standby.GATE) for line in instances) == 1
    assert instances[-1].split()[-2] == "ref"
    text = cells_file.read_text()
    for line in instances:
        assert f".subckt {line.split()[-1]} " in text

# ----------------------------------------------------------------------------
# test_loop_deck.py    decks written by the loop bench
# ----------------------------------------------------------------------------
import importlib.util
import io
import json
from pathlib import Path

import numpy as np
import pytest

from design import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "loop_header_stub.spice"


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written_deck(bench, folder, model=frozenset(), cells=None):
    """The pass-2 deck as the bench writes it, with the circuits snapshot
    and cell netlist of its run folder; nothing is simulated."""
    circuits = bench.snapshot(folder)
    netlist = folder / "cells.spice"
    netlist.write_text(kit.netlist_text(cells))
    includes = bench.cell_includes(set(model), netlist, circuits)
    if model:
        top = folder / "wrap_top_model.sp"
        top.write_text(bench.top_text(set(model), circuits))
        includes.append(f".include {top}")
    deck = bench.loop_deck(HEADER, includes, set(model), folder / "wrap_vco.osdi", 7, 0.8135,
                           1.8, ref_edge=20.2e-9, release=20e-9, stop=137e-9,
                           data=folder / "loop.dat")
    path = folder / "loop.sp"
    path.write_text(deck)
    return path, netlist


def instances(path):
    return {line.split()[0].lower() for line in path.read_text().splitlines()
            if line[:1] in ("X", "N", "x", "n")}


# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------
def test_transistor_deck_holds_no_behavioural_block(tmp_path):
    bench = loop_bench()
    deck, _ = written_deck(bench, tmp_path)
    assert bench.behavioural_lines(deck, skip=[HEADER]) == []
    assert "xtop" in instances(deck)
    top = instances(tmp_path / "circuits" / "wrap_top.sp")
    assert {"xvco", "xcoil", "xbuf", "xdiv", "xpfd", "xcp", "xlf", "xbias"} <= top
    assert ".option klu" in deck.read_text().splitlines()


def test_pump_data_goes_to_its_own_file(tmp_path):
    bench = loop_bench()
    deck, _ = written_deck(bench, tmp_path)
    text = deck.read_text()
    assert f"wrdata {tmp_path / 'loop_pump.dat'} v(xtop.up) v(xtop.dn)" in text


# ----------------------------------------------------------------------------
# Behavioural blocks are found
# ----------------------------------------------------------------------------
def test_behavioural_oscillator_deck_is_caught(tmp_path):
    bench = loop_bench()
    deck, _ = written_deck(bench, tmp_path, model={"vco"})
    found = " ".join(bench.behavioural_lines(deck, skip=[HEADER]))
    assert "Nvco" in found and "pre_osdi" in found


def test_behavioural_pump_include_is_caught(tmp_path):
    bench = loop_bench()
    deck, _ = written_deck(bench, tmp_path, model={"cp"})
    found = bench.behavioural_lines(deck, skip=[HEADER])
    assert any("cp_behavioural.sp" in line for line in found)


def test_behavioural_element_in_a_cell_is_caught(tmp_path):
    bench = loop_bench()
    deck, netlist = written_deck(bench, tmp_path)
    netlist.write_text(netlist.read_text().replace(
        (ROOT / "circuits" / "loop_filter.sp").read_text(),
        (CASES / "loop_filter_behavioural.sp").read_text()))
    found = bench.behavioural_lines(deck, skip=[HEADER])
    assert len(found) == 1 and "Bc1" in found[0]


def test_source_inside_a_subcircuit_is_caught(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.subckt amp in out\nE1 out 0 in 0 100\n.ends amp\n"
                    ".subckt hold in out\nVx in out 0\n.ends hold\nVdd vdd 0 1.8\n"
                    ".control\nset num_threads=1\n.endc\n.end\n")
    found = loop_bench().behavioural_lines(deck)
    assert [line.split(": ")[1].split()[0] for line in found] == ["E1", "Vx"]


def test_missing_include_is_caught(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.include {tmp_path / 'gone.sp'}\n.end\n")
    assert len(loop_bench().behavioural_lines(deck)) == 1


def test_code_bits_are_lsb_first():
    bench = loop_bench()
    assert bench.bits(8) == [0, 0, 0, 1]
    assert bench.bits(3) == [1, 1, 0, 0]


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
def test_settling_top_keeps_the_transistor_loop(tmp_path):
    bench = loop_bench()
    circuits = bench.snapshot(tmp_path)
    text = bench.settle_top_text(circuits)
    path = tmp_path / "wrap_top_settle.sp"
    path.write_text(text)
    names = instances(path)
    assert {"xpfd", "xcp", "xlf", "xbias", "nosc", "xfbbuf"} <= names
    assert not {"xvco", "xcoil", "xbuf", "xdiv"} & names
    # the pump's continuation line stays with it
    assert "+       icp en_cp cpout vdd vss" in text
    nosc = next(line for line in text.splitlines() if line.startswith("Nosc"))
    assert nosc.split()[1:8] == ["fb_osc", "perr", "vtune", "en_vco", "en_bias", "vss", "vss"]
    assert ".subckt wrap_top_settle" in text and ".ends wrap_top_settle" in text


def test_settling_deck_holds_only_the_oscillator_behavioural(tmp_path):
    bench = loop_bench()
    from model import deck as model_deck
    circuits = bench.snapshot(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(kit.netlist_text())
    top = tmp_path / "wrap_top_settle.sp"
    top.write_text(bench.settle_top_text(circuits))
    fit = json.loads((CASES / "loop_fit_tt.json").read_text())
    card = model_deck.oscillator_card(fit, name="wrap_osc", phase_error=5.8e-9)
    edges = bench.reference_edges(12, 8, 100e-12)
    deck = tmp_path / "settle.sp"
    deck.write_text(bench.settle_deck(HEADER, netlist, top, card, tmp_path / "vco_div.osdi",
                                      (7, 9, 7), 1.8, edges, edges[2] + 5e-9, 130e-9,
                                      tmp_path / "settle.dat"))
    found = bench.behavioural_lines(deck, skip=[HEADER])
    assert found and all("Nosc" in line or "pre_osdi" in line for line in found)
    text = deck.read_text()
    assert ".ic v(xtop.cpout)=0.84375 v(xtop.vtune)=0.84375 v(xtop.xlf.zero)=0.84375" in text
    assert "reltol=0.0001" in text
    assert ".option klu" in text.splitlines()
    lines = text.splitlines()
    saved = next(index for index, line in enumerate(lines) if line.startswith("save "))
    written = next(index for index, line in enumerate(lines) if line.startswith("wrdata "))
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert saved < tran and lines[saved].split()[1:] == lines[written].split()[2:]


def test_reference_edges_step_from_the_given_cycle():
    bench = loop_bench()
    edges = bench.reference_edges(6, 3, 100e-12)
    assert np.diff(edges) * 1e9 == pytest.approx([10, 10, 10.1, 10, 10])
    assert edges[0] == pytest.approx(bench.REF_START)


# ----------------------------------------------------------------------------
# Judging the runs
# ----------------------------------------------------------------------------
def settling_errors(start=1000.0, final=-20.0, cycles=60, step_index=40, step=100.0, tau=5.0):
    k = np.arange(cycles)
    errors = final + (start - final) * np.exp(-k / tau)
    errors[step_index:] -= step * np.exp(-(k[step_index:] - step_index) / 8.0)
    return errors


def test_good_run_is_judged_good():
    bench = loop_bench()
    errors = settling_errors()
    assert bench.judged("run", errors, 40, io.StringIO()) == pytest.approx(errors)


@pytest.mark.parametrize("errors", [
    settling_errors(start=700),                     # wrong start
    settling_errors(tau=15.0),                      # not settled before the step
    settling_errors(step=0),                        # no step
    settling_errors(step=-100),                     # step of the wrong sign
])
def test_bad_runs_fail(errors):
    bench = loop_bench()
    with pytest.raises(bench.BenchError):
        bench.judged("run", errors, 40, io.StringIO())


def test_model_errors_read_the_phase_output():
    bench = loop_bench()
    time_axis = np.linspace(0, 100e-9, 20001)
    edges = 5e-9 + 10e-9 * np.arange(9)
    fb = 1.8 * ((((time_axis - 5.5e-9) % 10e-9) < 5e-9) & (time_axis > 5e-9))
    perr = 0.5 - 0.004 * time_axis * 1e9
    errors = bench.model_errors(time_axis, fb, perr, edges, 1.8)
    assert errors == pytest.approx(500 - 4 * (edges + bench.MODEL_SAMPLE) * 1e9, abs=1e-6)
    with pytest.raises(bench.BenchError):
        bench.model_errors(time_axis, np.where(time_axis > 50e-9, 0, fb), perr, edges, 1.8)

# ----------------------------------------------------------------------------
# test_loop_deck.py    decks written by the loop bench
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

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

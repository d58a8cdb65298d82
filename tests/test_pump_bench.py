# ----------------------------------------------------------------------------
# test_pump_bench.py    decks written by the pump bench
# ----------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import numpy as np

from design import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "loop_header_stub.spice"
ROW = [3.1341e9, 3.1487e9, 3.1657e9, 3.1841e9, 3.2021e9, 3.2180e9, 3.2306e9, 3.2396e9,
       3.2452e9]


def pump_bench():
    spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written_deck(bench, folder):
    circuits = bench.loop.snapshot(folder)
    netlist = folder / "cells.spice"
    netlist.write_text(kit.netlist_text())
    top = folder / "wrap_top_settle.sp"
    top.write_text(bench.loop.settle_top_text(circuits))
    card = bench.oscillator_card(ROW, 0.42e-12, 4.8e-9)
    edges = bench.loop.reference_edges(300)
    path = folder / "lock.sp"
    path.write_text(bench.lock_deck(HEADER, netlist, top, card, folder / "vco_div.osdi",
                                    (6, 8, 7), 0.8352, 1.8, edges, edges[2] + 5e-9,
                                    edges[-1] + 2e-9, folder / "lock.dat"))
    return path


def test_lock_deck_holds_only_the_oscillator_behavioural(tmp_path):
    bench = pump_bench()
    path = written_deck(bench, tmp_path)
    found = bench.loop.behavioural_lines(path, skip=[HEADER])
    assert found and all("Nosc" in line or "pre_osdi" in line for line in found)
    text = path.read_text()
    assert ".ic v(xtop.cpout)=0.83520 v(xtop.vtune)=0.83520 v(xtop.xlf.zero)=0.83520" in text
    assert "option method=trap reltol=0.0001 klu" in text
    # band 6, trim 8 and tap 7, least bit first
    assert "Xtop  ref clk_out fb 0 vdd vdd 0 0 0 0 vdd vdd vdd vdd 0 " in text


def test_reference_corners_stay_exact_past_one_microsecond(tmp_path):
    # six significant digits would put these corners on a 10 ps grid
    bench = pump_bench()
    text = written_deck(bench, tmp_path).read_text()
    line = next(line for line in text.splitlines() if line.startswith("Vref"))
    times = np.array([float(pair.split()[0]) for pair in
                      re.findall(r"([-+0-9.e]+ [-+0-9.e]+)", line[line.index("pwl(") + 4:])])
    corners = times[1:].reshape(-1, 4)
    late = corners[corners[:, 0] > 2e-6]
    assert late.shape[0] > 40
    assert np.allclose(late[:, 1] - late[:, 0], 50e-12, rtol=0, atol=1e-16)
    assert np.allclose(np.diff(late[:, 0]), 10e-9, rtol=0, atol=1e-16)


def test_card_repeats_the_lock_band_in_every_band():
    bench = pump_bench()
    card = bench.oscillator_card(ROW, 0.42e-12, 4.8e-9)
    for band in range(16):
        assert f"f{band}_4=3202100000" in card
    assert "tap_deficit=0" in card and "cin=4.2e-13" in card

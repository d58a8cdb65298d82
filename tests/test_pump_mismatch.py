# ----------------------------------------------------------------------------
# test_pump_mismatch.py    mismatch samples of the zero-charge phase
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from design import kit, pump, spice

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9


def bench():
    spec = importlib.util.spec_from_file_location("pump_mismatch",
                                                  ROOT / "benches" / "pump_mismatch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Seed of the header
# ----------------------------------------------------------------------------

def test_seed_of_a_sample_header():
    text = ".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=17 \n.temp 27\n"
    assert pump.mismatch_seed(text) == 17


def test_kit_header_with_a_seed_has_mismatch_on():
    row = kit.corner_row("tt")
    assert pump.mismatch_seed(kit.header_text(row, seed=23)) == 23
    with pytest.raises(pump.PumpError, match="mismatch is off"):
        pump.mismatch_seed(kit.header_text(row))


@pytest.mark.parametrize("text", [
    ".param MC_MM_SWITCH=0\n.option seed=3\n",
    ".option seed=3\n",
    ".param MC_MM_SWITCH=1\n",
    ".param MC_MM_SWITCH=1\n.option seed=3\n.option seed=4\n",
    ".param MC_MM_SWITCH=1\n.param MC_MM_SWITCH=1\n.option seed=3\n",
    ".param MC_MM_SWITCH=1\n.option seed=x3\n",
])
def test_seed_of_a_garbled_header_fails(text):
    with pytest.raises(pump.PumpError):
        pump.mismatch_seed(text)


# ----------------------------------------------------------------------------
# Charge of a cycle from the pump current
# ----------------------------------------------------------------------------

def pulses(amps, width=300e-12, cycles=4, points=2000):
    """Current of a pump that gives a rectangular pulse at each edge k * PERIOD."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    current = np.zeros_like(time)
    for k in range(cycles):
        current[(time >= k * PERIOD) & (time < k * PERIOD + width)] = amps[k]
    return time, current


def test_window_charges_of_known_pulses():
    time, current = pulses([1e-3, -0.5e-3, 2e-3, 0.0])
    starts = [k * PERIOD - 0.2 * PERIOD for k in (1, 2, 3)]
    charges = pump.window_charges(time, current, starts, PERIOD)
    assert charges == pytest.approx([-150e-15, 600e-15, 0.0], abs=2e-15)


def test_window_charges_follow_the_sign_and_size():
    time, current = pulses([0.0, 1.33e-3, 0.0, 0.0])
    up = pump.window_charges(time, current, [0.8 * PERIOD], PERIOD)[0]
    down = pump.window_charges(time, -2 * current, [0.8 * PERIOD], PERIOD)[0]
    assert up == pytest.approx(399e-15, rel=0.01)
    assert down == pytest.approx(-2 * up)


@pytest.mark.parametrize("case", ["outside", "nan", "short", "backwards"])
def test_window_charges_reject_bad_input(case):
    time, current = pulses([1e-3] * 4)
    starts = [0.8 * PERIOD]
    if case == "outside":
        starts = [3.5 * PERIOD]
    elif case == "nan":
        current[100] = np.nan
    elif case == "short":
        current = current[:-1]
    else:
        time = time[::-1]
    with pytest.raises(pump.PumpError):
        pump.window_charges(time, current, starts, PERIOD)


def solver_grid(edges, stop, fine=1e-12, coarse=250e-12):
    """Time points of a run whose step is fine across each edge and coarse
    between edges."""
    points = [np.arange(0.0, stop, coarse), [stop]]
    points += [np.arange(edge - 50e-12, edge + 400e-12, fine) for edge in edges]
    return np.unique(np.concatenate(points))


def test_window_charges_on_a_solver_grid():
    amps = [1e-3, -0.5e-3, 2e-3, 0.0]
    time = solver_grid(np.arange(4) * PERIOD, 4 * PERIOD)
    current = np.zeros_like(time)
    for k, amp in enumerate(amps):
        current[(time >= k * PERIOD - 0.1e-12) & (time < k * PERIOD + 300e-12 - 0.1e-12)] = amp
    starts = [k * PERIOD - 0.2 * PERIOD for k in (1, 2, 3)]
    charges = pump.window_charges(time, current, starts, PERIOD)
    assert charges == pytest.approx([-150e-15, 600e-15, 0.0], abs=2e-15)


# ----------------------------------------------------------------------------
# Phase at the detector pins
# ----------------------------------------------------------------------------

def test_edge_lags_of_known_pairs():
    edges = np.array([1, 2, 3]) * PERIOD
    ref = edges + 70e-12
    fb = ref + np.array([-12e-12, 0.0, 25e-12])
    assert pump.edge_lags(ref, fb, edges, PERIOD / 4) == pytest.approx([-12e-12, 0.0, 25e-12])
    assert pump.edge_lags(fb, ref, edges, PERIOD / 4) == pytest.approx([12e-12, 0.0, -25e-12])


def test_edge_lags_missing_fb_edge_fails():
    edges = np.array([1, 2, 3]) * PERIOD
    with pytest.raises(pump.PumpError):
        pump.edge_lags(edges, edges[:2], edges, PERIOD / 4)
    with pytest.raises(pump.PumpError):
        pump.edge_lags(edges, [], edges, PERIOD / 4)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_stage_four_clock_puts_fb_at_the_offset():
    module = bench()
    rises, offsets, measured, stop = module.schedule(module.PHASES_PS)
    assert len(measured) == len(module.PHASES_PS)
    assert offsets[rises.index(measured[0])] == pytest.approx(module.PHASES_PS[0] * 1e-12)
    lines = module.clock_sources(1.8, rises, offsets, stop, 150e-12)
    q4 = lines[1].split("pwl(")[1].rstrip(")").split()
    times = np.array(q4[0::2], dtype=float)
    levels = np.array(q4[1::2], dtype=float)
    rising = times[1:][(levels[1:] > levels[:-1])] - module.EDGE / 2
    # two stage-4 rises a reference cycle, the second one fb's
    assert rising.size == 2 * len(rises)
    expected = np.array(rises) + np.array(offsets) - 150e-12
    assert rising[1::2] == pytest.approx(expected, abs=1e-15)


def test_overlapping_source_edges_fail():
    with pytest.raises(pump.PumpError):
        bench().pwl([(1e-9, 1.8), (1.02e-9, 0.0)], 5e-9, 0.0)


REF = ("ref_path_cells.spice", ["xr1 ref_clk 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_16"])


def test_charge_deck_takes_fb_from_the_divider_and_icp_from_bias():
    deck = bench().charge_deck("header.spice", "cells.spice", 1.8, REF, 150e-12)
    assert "Xdiv q4 q5 rst vdd 0 tspc_div2" in deck and "Xfb q5 fb vdd 0 fb_buf" in deck
    assert "Xbias vdd ivco icp ibuf vdd 0 bias" in deck and "Vsense_icp icp iref 0" in deck
    assert " iref en out vdd 0 cp" in deck
    assert "Iicp" not in deck


@pytest.mark.parametrize("deck", ["delay", "charge"])
def test_decks_tighten_the_truncation_error_under_a_loose_cap(deck):
    module = bench()
    if deck == "delay":
        text, _ = module.delay_deck("header.spice", "cells.spice", 1.8, REF)
    else:
        text = module.charge_deck("header.spice", "cells.spice", 1.8, REF, 150e-12)
    lines = text.splitlines()
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(tran) == 1
    assert lines[tran[0] - 1] == "option trtol=1 klu"
    assert float(lines[tran[0]].split()[-1]) == pytest.approx(250e-12)


@pytest.mark.parametrize("deck", ["delay", "charge"])
def test_decks_take_ref_from_the_routed_logic(tmp_path, deck):
    module = bench()
    ref = module.reference(tmp_path)
    if deck == "delay":
        text, _ = module.delay_deck("header.spice", "cells.spice", 1.8, ref)
    else:
        text = module.charge_deck("header.spice", "cells.spice", 1.8, ref, 150e-12)
    lines = text.splitlines()
    assert f".include {ref[0]}" in lines
    assert "Rref ref_src ref_clk 50" in lines
    drivers = [line for line in lines if line.startswith("xr") and line.split()[-2] == "ref"]
    assert len(drivers) == 1
    assert not any(line.split()[:3] == ["Xref", "ref_src", "ref"] for line in lines)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "charge_wave.txt"
    path.write_text("0 0 0\n1e-9 1 1\n")
    with pytest.raises(spice.SpiceError):
        bench().read_wave(path, ["v(ref)", "v(fb)", "i(vsense)"])
    path.write_text("0 0 0\n2e-9 1 1\n1e-9 1 1\n")
    with pytest.raises(pump.PumpError):
        bench().read_wave(path, ["v(ref)", "v(fb)"])


# ----------------------------------------------------------------------------
# Mismatch is on
# ----------------------------------------------------------------------------

def test_seed_sets_the_detector_input_skew(tmp_path):
    """The bench's delay deck with mismatch: seeds 1 and 2 differ, and seed 1
    run again repeats to the last digit."""
    module = bench()
    skews = []
    for run, seed in enumerate([1, 2, 1]):
        folder = tmp_path / f"run{run}"
        header, netlist, row = kit.setup(folder, corner="tt", cells=["tspc_div2", "fb_buf", "pfd"],
                                         seed=seed)
        skews.append(module.measure_skew(header, netlist, float(row["vdd"]), folder,
                                         module.reference(folder))[0])
    assert -1.5e-9 < skews[0] < -0.2e-9
    assert abs(skews[0] - skews[1]) > 0.5e-12
    assert skews[2] == skews[0]

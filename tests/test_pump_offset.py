# ----------------------------------------------------------------------------
# test_pump_offset.py    lock charge, zero crossing and gain
# ----------------------------------------------------------------------------
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from design import pump, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 10e-9
ICP = 1.33e-3
PHASES = np.array([-40, -20, -10, -5, 0, 5, 10, 20, 40]) * 1e-12


def bench():
    spec = importlib.util.spec_from_file_location("pump_offset", ROOT / "benches" / "pump_offset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def staircase(steps, cycles=6, points=400):
    """Charge record of a pump that delivers steps[k] a cycle at each edge,
    with ripple that settles inside the cycle."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    charge = np.zeros_like(time)
    for k in range(1, cycles):
        edge = k * PERIOD
        after = time >= edge
        charge[after] += steps * (1 - np.exp(-(time[after] - edge) / 0.3e-9))
        charge[after] += 50e-15 * np.exp(-(time[after] - edge) / 0.1e-9)
    return time, charge


# ----------------------------------------------------------------------------
# Known charge laws
# ----------------------------------------------------------------------------

def test_linear_law_gives_its_zero_crossing():
    charges = ICP * (PHASES - 7e-12)
    assert pump.zero_crossing(PHASES, charges) == pytest.approx(7e-12, abs=1e-15)
    assert pump.phase_gain(PHASES, charges) == pytest.approx(ICP / (2 * math.pi))


def test_gain_catches_a_factor_of_two():
    full = pump.phase_gain(PHASES, ICP * PHASES)
    half = pump.phase_gain(PHASES, 0.5 * ICP * PHASES)
    assert half == pytest.approx(0.5 * full)
    assert full == pytest.approx(211.7e-6, rel=1e-3)


def test_zero_crossing_sign_follows_the_offset():
    late = pump.zero_crossing(PHASES, ICP * (PHASES - 12e-12))
    early = pump.zero_crossing(PHASES, ICP * (PHASES + 12e-12))
    assert late == pytest.approx(12e-12)
    assert early == pytest.approx(-12e-12)


def test_zero_crossing_outside_the_sweep_is_extrapolated():
    assert pump.zero_crossing(PHASES, ICP * (PHASES - 71e-12)) == pytest.approx(71e-12)


def test_falling_law_fails():
    with pytest.raises(pump.PumpError):
        pump.zero_crossing(PHASES, -ICP * PHASES)


def test_zero_crossing_of_a_bent_law_is_local():
    charges = ICP * (PHASES - 3e-12) + 0.2 * ICP * np.abs(PHASES)
    crossing = pump.zero_crossing(PHASES, charges)
    assert crossing == pytest.approx(3e-12 / 1.2, abs=0.1e-12)


# ----------------------------------------------------------------------------
# Cycle charge from the record
# ----------------------------------------------------------------------------

def test_net_charge_of_a_staircase():
    time, charge = staircase(20e-15)
    assert pump.net_charge(time, charge, 1.5 * PERIOD, 3, PERIOD) == pytest.approx(20e-15, rel=1e-3)
    time, charge = staircase(-20e-15)
    assert pump.net_charge(time, charge, 1.5 * PERIOD, 3, PERIOD) == pytest.approx(-20e-15, rel=1e-3)


def test_net_charge_on_a_solver_grid():
    time, charge = staircase(20e-15, points=4000)
    edges = np.arange(1, 6) * PERIOD
    near = np.any([(time >= edge) & (time < edge + 1.5e-9) for edge in edges], axis=0)
    keep = near | (np.arange(time.size) % 100 == 0)
    keep[-1] = True
    coarse = pump.net_charge(time[keep], charge[keep], 1.5 * PERIOD, 3, PERIOD)
    assert np.sum(keep) < time.size / 4
    assert coarse == pytest.approx(20e-15, rel=1e-3)
    coarse = pump.net_charge(time[keep], -charge[keep], 1.5 * PERIOD, 3, PERIOD)
    assert coarse == pytest.approx(-20e-15, rel=1e-3)


def test_stored_charge_sums_c_times_v():
    volts = {"c1": [0.8, 0.9], "c2": [0.8, 1.0]}
    farads = {"c1": 160e-12, "c2": 5.7e-12}
    total = pump.stored_charge(volts, farads)
    assert total[1] - total[0] == pytest.approx(160e-12 * 0.1 + 5.7e-12 * 0.2)


def test_net_charge_window_outside_the_record_fails():
    time, charge = staircase(20e-15)
    with pytest.raises(pump.PumpError):
        pump.net_charge(time, charge, 4.5 * PERIOD, 3, PERIOD)


@pytest.mark.parametrize("volts, farads", [
    ({"c1": [0.8, 0.9]}, {"c1": 1e-12, "c2": 1e-12}),
    ({"c1": [0.8, float("nan")]}, {"c1": 1e-12}),
    ({"c1": [0.8, 0.9]}, {"c1": -1e-12}),
    ({"c1": [0.8, 0.9], "c2": [0.8, 0.9, 1.0]}, {"c1": 1e-12, "c2": 1e-12}),
    ({}, {}),
])
def test_stored_charge_rejects_bad_input(volts, farads):
    with pytest.raises(pump.PumpError):
        pump.stored_charge(volts, farads)


@pytest.mark.parametrize("phases, charges", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 3.0]),
    ([0.0, 1.0], [1.0, 2.0, 3.0]),
    ([1.0, 0.0, 2.0], [0.0, -1.0, 1.0]),
])
def test_zero_crossing_rejects_garbled_data(phases, charges):
    with pytest.raises(pump.PumpError):
        pump.zero_crossing(phases, charges)


def test_double_crossing_fails():
    with pytest.raises(pump.PumpError):
        pump.zero_crossing([-2.0, -1.0, 0.0, 1.0, 2.0], [-1.0, 1.0, -0.5, 0.5, 1.0])


# ----------------------------------------------------------------------------
# Worst offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offsets", [[2e-12, -6e-12, 4e-12], [4e-12, -6e-12, 2e-12],
                                     [-6e-12, 4e-12, 2e-12]])
def test_worst_offset_in_any_order(offsets):
    assert pump.worst_offset(offsets) == pytest.approx(-6e-12)


@pytest.mark.parametrize("offsets", [[], [1e-12, float("inf")]])
def test_worst_offset_rejects_bad_input(offsets):
    with pytest.raises(pump.PumpError):
        pump.worst_offset(offsets)


# ----------------------------------------------------------------------------
# Filter plates read from the netlist
# ----------------------------------------------------------------------------

def test_filter_plates_of_the_project_filter():
    text = (ROOT / "circuits" / "loop_filter.sp").read_text()
    plates = bench().filter_plates(text)
    area = sum(w * l for _, _, w, l in plates)
    assert 2e-15 * area == pytest.approx(167e-12, rel=0.05)
    assert {node for _, node, _, _ in plates} == {"out", "vtune", "xlf.zero"}


def test_filter_plates_missing_subcircuit_fails():
    with pytest.raises(pump.PumpError):
        bench().filter_plates(".subckt cp out vss\n.ends cp\n")


def test_filter_plates_garbled_plate_fails():
    text = ".subckt loop_filter in out vss\nXC1 in vss sky130_fd_pr__cap_mim_m3_1 w=10\n.ends\n"
    with pytest.raises(pump.PumpError):
        bench().filter_plates(text)


# ----------------------------------------------------------------------------
# Phase error at the detector pins
# ----------------------------------------------------------------------------

def clocks(lags, vdd=1.8, points=4000):
    module = bench()
    ref, fb, windows, stop = module.schedule()
    blocks = [0.0 if j < module.WARMUP else lags[(j - module.WARMUP) // module.HOLD]
              for j in range(len(ref))]
    time = np.linspace(0, stop, int(stop / PERIOD) * points)

    def wave(rises):
        value = np.zeros_like(time)
        for rise in rises:
            value += np.clip((time - rise) / 50e-12, 0, 1) - np.clip((time - rise - PERIOD / 2) / 50e-12, 0, 1)
        return vdd * value

    fb_rises = [edge + lag for edge, lag in zip(ref, blocks)]
    return module, time, wave(ref), wave(fb_rises), windows


def test_pin_phases_of_known_lags():
    lags = list(np.linspace(-45e-12, 35e-12, 7))
    module, time, ref, fb, windows = clocks(lags)
    phases = module.pin_phases(time, ref, fb, 0.9, windows)
    assert phases == pytest.approx(lags, abs=0.5e-12)


def test_pin_phases_sign_of_a_late_fb():
    module, time, ref, fb, windows = clocks([30e-12] * 7)
    assert np.all(module.pin_phases(time, ref, fb, 0.9, windows) > 25e-12)
    assert np.all(module.pin_phases(time, fb, ref, 0.9, windows) < -25e-12)


def test_pin_phases_on_a_solver_grid():
    lags = list(np.linspace(-45e-12, 35e-12, 7))
    module, time, ref, fb, windows = clocks(lags)
    moving = np.abs(np.gradient(ref, time)) + np.abs(np.gradient(fb, time)) > 1e6
    keep = moving | (np.arange(time.size) % 100 == 0)
    keep = keep | np.roll(keep, 1) | np.roll(keep, -1)
    assert np.sum(keep) < time.size / 4
    phases = module.pin_phases(time[keep], ref[keep], fb[keep], 0.9, windows)
    assert phases == pytest.approx(lags, abs=0.5e-12)


def test_pin_phases_missing_edges_fail():
    module, time, ref, fb, windows = clocks([0.0] * 7)
    with pytest.raises(pump.PumpError):
        module.pin_phases(time, ref, np.zeros_like(fb), 0.9, windows)


# ----------------------------------------------------------------------------
# Divider clock placement
# ----------------------------------------------------------------------------

def test_divider_clock_leads_each_fb_rise_by_the_delay():
    module = bench()
    _, fb, _, _ = module.schedule()
    rises = module.divider_clock(fb, 130e-12)
    assert len(rises) == 4 * len(fb)
    last = np.array(rises[3::4])
    assert last == pytest.approx(np.array(fb) - 130e-12, abs=1e-15)
    assert np.diff(rises[:4]) == pytest.approx([module.PERIOD / 4] * 3)


def test_divider_clock_follows_a_late_fb():
    module = bench()
    early = module.divider_clock([20e-9], 100e-12)
    late = module.divider_clock([20e-9 + 40e-12], 100e-12)
    assert np.array(late) - np.array(early) == pytest.approx([40e-12] * 4, abs=1e-15)


def test_divider_clock_inside_reset_fails():
    module = bench()
    with pytest.raises(pump.PumpError):
        module.divider_clock([module.RELEASE + 2e-9], 100e-12)


def test_warm_up_schedule_alone():
    module = bench()
    ref, fb, windows, stop = module.schedule(phases=[])
    assert len(ref) == len(fb) == module.WARMUP and windows == []
    assert stop == pytest.approx(module.START + module.WARMUP * module.PERIOD)


# ----------------------------------------------------------------------------
# Charge gain against Icp
# ----------------------------------------------------------------------------

def test_charge_gain_of_a_known_line():
    charges = 0.9 * ICP * (PHASES - 5e-12)
    assert pump.charge_gain(PHASES, charges, ICP) == pytest.approx(0.9)


def test_charge_gain_catches_a_factor_of_two():
    half_charge = pump.charge_gain(PHASES, 0.45 * ICP * PHASES, ICP)
    double_icp = pump.charge_gain(PHASES, 0.9 * ICP * PHASES, 2 * ICP)
    assert half_charge == pytest.approx(0.45)
    assert double_icp == pytest.approx(0.45)


def test_charge_gain_of_a_reversed_pump_is_negative():
    assert pump.charge_gain(PHASES, -0.9 * ICP * PHASES, ICP) == pytest.approx(-0.9)


@pytest.mark.parametrize("icp", [None, 0.0, -ICP, float("nan"), float("inf")])
def test_charge_gain_without_a_pump_current_fails(icp):
    with pytest.raises(pump.PumpError):
        pump.charge_gain(PHASES, ICP * PHASES, icp)


@pytest.mark.parametrize("up, dn", [(1.30e-3, -1.34e-3), (1.34e-3, -1.30e-3)])
def test_pump_current_is_the_mean_magnitude(up, dn):
    assert pump.pump_current({"i_up": up, "i_dn": dn}) == pytest.approx(1.32e-3)


def test_pump_current_of_swapped_sides_keeps_its_size():
    assert pump.pump_current({"i_up": -1.34e-3, "i_dn": 1.30e-3}) == pytest.approx(1.32e-3)


@pytest.mark.parametrize("measures", [
    {"i_up": 1.3e-3},
    {"i_dn": -1.3e-3},
    {"i_up": float("nan"), "i_dn": -1.3e-3},
    {"i_up": 1.3e-3, "i_dn": 0.0},
])
def test_pump_current_missing_or_garbled_fails(measures):
    with pytest.raises(pump.PumpError):
        pump.pump_current(measures)


def test_pump_current_of_a_tt_log():
    text = (CASES / "pump_offset_icp_tt.log").read_text()
    icp = pump.pump_current(spice.parse_measures(text))
    assert icp == pytest.approx(1.3145e-3, rel=1e-3)


def test_pump_current_of_a_truncated_log_fails():
    text = (CASES / "pump_offset_icp_truncated.log").read_text()
    with pytest.raises(pump.PumpError):
        pump.pump_current(spice.parse_measures(text))


def test_sweep_deck_tightens_the_truncation_error_under_a_loose_cap():
    module = bench()
    plates = [("xc1", "xlf.top", 10.0, 10.0)]
    deck, _ = module.build_deck("header.spice", "cells.spice", 1.8, 0.85, plates)
    lines = deck.splitlines()
    tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(tran) == 1
    assert lines[tran[0] - 1] == "option trtol=1 klu"
    assert float(lines[tran[0]].split()[-1]) == pytest.approx(250e-12)


# ----------------------------------------------------------------------------
# Pump current deck
# ----------------------------------------------------------------------------

def steering(deck):
    """Pin levels set before each op of the current deck, and the figure
    echoed from i(Vout) after it."""
    states, levels, current = [], {}, None
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == ["alter"]:
            levels[words[1].removeprefix("Vpin_")] = float(words[-1])
        elif words == ["op"]:
            current = dict(levels)
        elif line.startswith("let value = i(Vout)"):
            states.append([current, None])
        elif words[:1] == ["echo"] and states and states[-1][1] is None:
            states[-1][1] = words[1]
    return states


def test_current_deck_steers_one_side_at_a_time():
    deck = bench().current_deck("header.spice", "cells.spice", 1.8, 0.85)
    assert steering(deck) == [
        [{"up": 1.8, "upb": 0.0, "dn": 0.0, "dnb": 1.8}, "i_up"],
        [{"up": 0.0, "upb": 1.8, "dn": 1.8, "dnb": 0.0}, "i_dn"],
    ]
    assert "Vout out 0 0.85" in deck.splitlines()


def test_current_deck_holds_the_sweep_pump():
    module = bench()
    deck = module.current_deck("header.spice", "cells.spice", 1.8, 0.85)
    sweep, _ = module.build_deck("header.spice", "cells.spice", 1.8, 0.85,
                                 [("xc1", "out", 10, 10)])
    for line in module.pump_lines() + module.bias_lines():
        assert line in deck.splitlines()
        assert line in sweep.splitlines()


def measured_icp(monkeypatch, values):
    module = bench()
    calls = []

    def run(deck, workdir, name="run", timeout=1800, expect=()):
        calls.append(list(expect))
        return dict(values), ""

    monkeypatch.setattr(module.spice, "run", run)
    icp = module.measure_icp("header.spice", "cells.spice", 1.8, 0.85, Path("unused"))
    return icp, calls


def test_measure_icp_asks_for_both_sides(monkeypatch):
    icp, calls = measured_icp(monkeypatch, {"i_up": 1.30e-3, "i_dn": -1.34e-3,
                                            "iref_up": 82e-6, "iref_dn": 82e-6})
    assert icp == pytest.approx(1.32e-3)
    assert {"i_up", "i_dn", "iref_up", "iref_dn"} <= set(calls[0])


@pytest.mark.parametrize("values", [
    {"i_up": 1.30e-3, "iref_up": 82e-6, "iref_dn": 82e-6},
    {"i_up": 1.0e-9, "i_dn": -1.0e-9, "iref_up": 1e-9, "iref_dn": 1e-9},
])
def test_measure_icp_without_a_pump_current_fails(monkeypatch, values):
    with pytest.raises(pump.PumpError):
        measured_icp(monkeypatch, values)


# ----------------------------------------------------------------------------
# Figures of the sweeps
# ----------------------------------------------------------------------------

def sweeps(sign):
    return {volts: (PHASES, sign * 0.9 * ICP * (PHASES - offset))
            for volts, offset in ((0.6, -3e-12), (0.85, 5e-12), (1.1, 12e-12))}


def test_sweep_figures_of_a_healthy_pump():
    figures = bench().sweep_figures(sweeps(+1), ICP)
    assert figures["charge_gain"] == pytest.approx(0.9)
    assert figures["offset_ps_v60"] == pytest.approx(-3)
    assert figures["offset_ps_v85"] == pytest.approx(5)
    assert figures["offset_worst_ps"] == pytest.approx(12)


def test_sweep_figures_of_a_reversed_pump_leave_out_the_offsets(capsys):
    figures = bench().sweep_figures(sweeps(-1), ICP)
    assert figures == {"charge_gain": pytest.approx(-0.9)}
    assert "falls with phase error at 0.6, 0.85, 1.1 V" in capsys.readouterr().err


def test_sweep_figures_with_one_falling_law_leave_out_every_offset():
    mixed = sweeps(+1)
    mixed[1.1] = sweeps(-1)[1.1]
    figures = bench().sweep_figures(mixed, ICP)
    assert set(figures) == {"charge_gain"}
    assert figures["charge_gain"] == pytest.approx(0.9)


def test_sweep_figures_without_the_gain_point_fail():
    partial = sweeps(+1)
    del partial[0.85]
    with pytest.raises(pump.PumpError):
        bench().sweep_figures(partial, ICP)


def test_current_deck_keeps_the_default_solver():
    deck = bench().current_deck("header.spice", "cells.spice", 1.8, 0.85)
    assert "klu" not in deck.lower()
    assert deck.count("\nop\n") == 2

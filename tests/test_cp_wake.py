# ----------------------------------------------------------------------------
# test_cp_wake.py    pump wake time and forced offset measurements
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from design import cp_wake
from design.cp_wake import WakeError

CASES = Path(__file__).resolve().parent / "cases"
EVENT = cp_wake.EVENT_AT
ICP = 1.33e-3


def settling(tau, final=ICP, delay=0.0, stop=2.6e-6, step=1e-9):
    """Current that starts delay after the event and settles with tau."""
    time = np.arange(0, stop, step)
    after = np.clip(time - EVENT - delay, 0, None)
    return time, final * (1 - np.exp(-after / tau))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [100e-9, 200e-9, 300e-9])
def test_single_pole_gives_three_time_constants(tau):
    time, up = settling(tau)
    _, down = settling(tau / 2)
    result = cp_wake.wake_of_record(time, up, down, expected=ICP)
    assert result["up"]["time"] == pytest.approx(tau * math.log(20), rel=0.01)
    assert result["down"]["time"] == pytest.approx(tau / 2 * math.log(20), rel=0.01)
    assert result["up"]["current"] == pytest.approx(ICP, rel=1e-3)


def test_delay_adds_to_the_wake_time():
    time, up = settling(100e-9, delay=250e-9)
    result = cp_wake.wake_of_record(time, up, up)
    assert result["up"]["time"] == pytest.approx(250e-9 + 100e-9 * math.log(20), rel=0.01)


def test_overshoot_counts_until_it_returns():
    time, up = settling(50e-9)
    after = np.clip(time - EVENT, 0, None)
    up = up + 0.2 * ICP * np.exp(-after / 200e-9) * (after > 0)
    result = cp_wake.wake_of_record(time, up, up)
    fine = np.linspace(1e-9, 1e-6, 100000)
    error = np.abs(0.2 * np.exp(-fine / 200e-9) - np.exp(-fine / 50e-9))
    assert result["up"]["time"] == pytest.approx(fine[np.nonzero(error > 0.05)[0][-1]], rel=0.02)
    assert result["up"]["time"] > 200e-9


def test_settled_from_the_first_cycle_gives_one_cycle():
    time = np.arange(0, 2.6e-6, 1e-9)
    flat = np.full_like(time, ICP)
    result = cp_wake.wake_of_record(time, flat, flat)
    assert result["up"]["time"] == pytest.approx(cp_wake.CYCLE)


def test_settle_time_interpolates_between_samples():
    times = np.array([1.0, 2.0, 3.0, 4.0])
    values = np.array([0.5, 0.9, 1.0, 1.0])
    # error 0.1 - 0.05 at 2 and 0 - 0.05 at 3 crosses at 2.5
    assert cp_wake.settle_time(times, values, 1.0) == pytest.approx(2.5)


# ----------------------------------------------------------------------------
# Wrong signs, edges and sizes
# ----------------------------------------------------------------------------

def test_current_of_the_wrong_sign_fails():
    time, up = settling(100e-9)
    with pytest.raises(WakeError, match="wrong way"):
        cp_wake.wake_of_record(time, -up, up)
    with pytest.raises(WakeError, match="wrong way"):
        cp_wake.wake_of_record(time, up, -up)


def test_falling_edge_fails():
    time = np.arange(0, 2.6e-6, 1e-9)
    after = np.clip(time - EVENT, 0, None)
    falling = ICP * np.exp(-after / 300e-9)
    with pytest.raises(WakeError):
        cp_wake.wake_of_record(time, falling, falling)


def test_current_still_moving_at_the_end_fails():
    time, up = settling(1e-6)
    with pytest.raises(WakeError, match="not settled"):
        cp_wake.wake_of_record(time, up, up)


def test_factor_of_two_against_the_expected_current_fails():
    time, up = settling(100e-9, final=2 * ICP)
    with pytest.raises(WakeError, match="expected"):
        cp_wake.wake_of_record(time, up, up, expected=ICP)


def test_units_of_the_trim_codes():
    assert cp_wake.units(0) == pytest.approx(8)
    assert cp_wake.units(8) == pytest.approx(16)
    assert cp_wake.units(15) == pytest.approx(2 * (8 + 7 * 0.98))


# ----------------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------------

def test_record_shorter_than_the_tail_fails():
    time, up = settling(100e-9, stop=EVENT + 150e-9)
    with pytest.raises(WakeError):
        cp_wake.wake_of_record(time, up, up)


def test_nan_in_the_record_fails():
    time, up = settling(100e-9)
    up[500] = np.nan
    with pytest.raises(WakeError):
        cp_wake.wake_of_record(time, up, up)


def test_event_outside_the_record_fails():
    time, up = settling(100e-9)
    with pytest.raises(WakeError):
        cp_wake.wake_of_record(time, up, up, event_at=time[-1] + 1e-9)


@pytest.mark.parametrize("name", ["cp_wake_garbled.txt", "cp_wake_short_row.txt",
                                  "cp_wake_missing.txt"])
def test_bad_record_files_fail(name):
    with pytest.raises(WakeError):
        cp_wake.read_record(CASES / name)


def test_record_of_the_first_cut_at_tt():
    time, traces = cp_wake.read_record(CASES / "cp_wake_enable_c8_tt.txt")
    result = cp_wake.wake_of_record(time, traces["up"], traces["down"],
                                    expected=16 * traces["iunit"][-1])
    assert 0.7e-6 < result["up"]["time"] < 0.9e-6
    assert 0.7e-6 < result["down"]["time"] < 0.9e-6


# ----------------------------------------------------------------------------
# Worst picks
# ----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert cp_wake.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert cp_wake.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert cp_wake.worst_signed({"a": 0.01, "b": -0.03}) == ("b", -0.03)
    assert cp_wake.worst_signed({"b": -0.03, "a": 0.01}) == ("b", -0.03)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": 1.0, "b": float("inf")}])
def test_worst_of_nothing_or_nan_fails(values):
    with pytest.raises(WakeError):
        cp_wake.worst(values)
    with pytest.raises(WakeError):
        cp_wake.worst_signed(values)


# ----------------------------------------------------------------------------
# Forced offsets
# ----------------------------------------------------------------------------

def force_values(plus_scale=1.0, minus_scale=1.0, source=1e-12, iunit=83e-6, rrep=2.7e3,
                 codes=(0, 8), taps=(0, 7)):
    """Printed values of a force deck whose offsets are scaled I_unit x R_rep."""
    values = {}
    offset = iunit * rrep
    for code in codes:
        for tap in taps:
            tag = f"c{code}_p{tap}"
            plain = (8 + tap) / 32 * 1.8
            values[f"out_{tag}_plain"] = plain
            values[f"out_{tag}_plus"] = plain + plus_scale * offset
            values[f"out_{tag}_minus"] = plain - minus_scale * offset
            values[f"rep_{tag}_plain"] = -cp_wake.REP_VOLTS / rrep
            for name in ("plain", "plus", "minus"):
                values[f"iunit_{tag}_{name}"] = iunit
                for index in range(4):
                    values[f"src{index}_{tag}_{name}"] = source
    return values


def test_force_known_answer():
    result = cp_wake.force_of_values(force_values(1.01, 0.985), (0, 8), (0, 7), 4)
    assert result["error"] == pytest.approx(-0.015)
    assert result["worst"].startswith("minus")
    assert result["offsets"]["plus_c8_p7"] == pytest.approx(1.01 * 83e-6 * 2.7e3)
    assert result["rrep"]["c0_p0"] == pytest.approx(2.7e3)
    assert result["source_max"] == pytest.approx(1e-12)


def test_force_worst_in_both_orders():
    first = cp_wake.force_of_values(force_values(1.03, 0.99), (0, 8), (0, 7), 4)
    second = cp_wake.force_of_values(force_values(0.99, 1.03), (0, 8), (0, 7), 4)
    assert first["error"] == pytest.approx(0.03)
    assert second["error"] == pytest.approx(0.03)
    assert first["worst"].startswith("plus") and second["worst"].startswith("minus")


def test_force_swapped_offsets_fail_far_outside():
    result = cp_wake.force_of_values(force_values(-1.0, -1.0), (0, 8), (0, 7), 4)
    assert result["error"] == pytest.approx(-2.0)


def test_force_halved_offset_shows():
    result = cp_wake.force_of_values(force_values(0.5, 0.5), (0, 8), (0, 7), 4)
    assert result["error"] == pytest.approx(-0.5)


def test_force_sources_left_on_show():
    result = cp_wake.force_of_values(force_values(source=1.3e-3), (0, 8), (0, 7), 4)
    assert result["source_max"] == pytest.approx(1.3e-3)


def test_force_missing_value_fails():
    values = force_values()
    del values["out_c8_p7_minus"]
    with pytest.raises(WakeError, match="missing"):
        cp_wake.force_of_values(values, (0, 8), (0, 7), 4)


def test_force_negative_unit_current_fails():
    with pytest.raises(WakeError):
        cp_wake.force_of_values(force_values(iunit=-83e-6), (0, 8), (0, 7), 4)


def test_replica_size_read_from_the_pump():
    netlist = ".subckt cp a b\nxrrep dum sns vss sky130_fd_pr__res_high_po w=2 l=14.3\n.ends cp\n"
    assert cp_wake.replica(netlist) == (2.0, 14.3)
    with pytest.raises(WakeError):
        cp_wake.replica(".subckt cp a b\n.ends cp\n")
    with pytest.raises(WakeError):
        cp_wake.replica(".subckt cp a b\nxrrep dum sns 2.7k\n.ends cp\n")

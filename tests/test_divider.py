# ----------------------------------------------------------------------------
# test_divider.py    divider bench measurements
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from design import divider, spice

CASES = Path(__file__).resolve().parent / "cases"


def square(t, period, delay=0.0, vdd=1.8):
    phase = ((t - delay) / period) % 1.0
    return np.where(phase < 0.5, vdd, 0.0)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(divider.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(divider.crossings(t, v, 0.25, "fall"), [1.75])


def test_crossings_reject_garbled_traces():
    with pytest.raises(divider.MeasureError):
        divider.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(divider.MeasureError):
        divider.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(divider.MeasureError):
        divider.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(divider.MeasureError):
        divider.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# ----------------------------------------------------------------------------
# Division
# ----------------------------------------------------------------------------
def test_divide_by_two_passes_and_other_ratios_fail():
    clock = np.arange(40) * 1.0
    half = np.arange(20) * 2.0 + 0.3
    assert divider.divides_by(clock, half, 2, 4.0, 39.0, 8)
    assert not divider.divides_by(clock, half, 4, 4.0, 39.0, 8)
    quarter = np.arange(10) * 4.0 + 0.3
    assert not divider.divides_by(clock, quarter, 2, 4.0, 39.0, 4)


def test_one_dropped_cycle_fails():
    clock = np.arange(40) * 1.0
    output = np.concatenate([np.arange(8) * 2.0, np.arange(9, 20) * 2.0 + 1.0]) + 0.3
    assert not divider.divides_by(clock, output, 2, 4.0, 39.0, 8)


def test_too_few_periods_fail():
    clock = np.arange(40) * 1.0
    assert not divider.divides_by(clock, [10.3, 12.3], 2, 4.0, 39.0, 8)
    assert not divider.divides_by(clock, [], 2, 4.0, 39.0, 8)
    with pytest.raises(divider.MeasureError):
        divider.divides_by(clock, [10.3], 2, 5.0, 4.0, 8)


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------
def test_full_swing_catches_one_weak_cycle():
    t = np.linspace(0, 20, 4001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * t)
    assert divider.full_swing(t, v, 1.8, 2.0)
    v_weak = v.copy()
    weak = (t > 10.5) & (t < 11.0)
    v_weak[weak] = 0.9 + 0.5 * (v[weak] - 0.9)
    assert not divider.full_swing(t, v_weak, 1.8, 2.0)
    assert not divider.full_swing(t, 0.9 + 0.5 * np.sin(2 * np.pi * t), 1.8, 2.0)


def test_full_swing_needs_cycles_and_a_supply():
    t = np.linspace(0, 1, 101)
    assert not divider.full_swing(t, np.full_like(t, 1.8), 1.8, 0.0)
    with pytest.raises(divider.MeasureError):
        divider.full_swing(t, t, 0.0, 0.0)
    with pytest.raises(divider.MeasureError):
        divider.full_swing(t, t, 1.8, 5.0)


# ----------------------------------------------------------------------------
# Transition times
# ----------------------------------------------------------------------------
def test_unequal_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 40, 40001)
    period = 10.0
    phase = t % period
    v = np.clip(np.where(phase < 5, phase / 1.0, 1.0 - (phase - 5) / 3.0), 0, 1) * 1.8
    rise, fall = divider.transition_times(t, v, 1.8, 0.0)
    assert rise == pytest.approx(0.6, rel=0.02)
    assert fall == pytest.approx(1.8, rel=0.02)
    rise, fall = divider.transition_times(t, 1.8 - v, 1.8, 0.0)
    assert rise == pytest.approx(1.8, rel=0.02)
    assert fall == pytest.approx(0.6, rel=0.02)


def test_transition_times_need_an_edge():
    t = np.linspace(0, 1, 11)
    with pytest.raises(divider.MeasureError):
        divider.transition_times(t, np.zeros_like(t), 1.8, 0.0)


# ----------------------------------------------------------------------------
# First edge after reset
# ----------------------------------------------------------------------------
def ripple_chain(release, period, stages, delay, reset_high=True):
    """Edges of an ideal ripple divider whose outputs all start high."""
    clock = release + 0.4 * period + np.arange(200) * period
    outputs, source = [], clock
    for _ in range(stages):
        edges, state = [], reset_high
        for moment in source:
            state = not state
            if state:
                edges.append(moment + delay)
        if not reset_high:
            edges = [source[0] + delay] + edges
        outputs.append(np.array(edges))
        source = outputs[-1]
    return clock, outputs


def test_first_edge_on_the_32nd_cycle():
    clock, outputs = ripple_chain(5.0, 0.3125, 5, 0.09)
    cycles = divider.first_edge_cycles(5.0, clock, outputs[:4], outputs[4])
    assert cycles == 32


def test_long_ripple_delay_does_not_shift_the_count():
    clock, outputs = ripple_chain(5.0, 0.3125, 5, 0.2)
    assert outputs[4][0] - clock[31] > 0.3125
    assert divider.first_edge_cycles(5.0, clock, outputs[:4], outputs[4]) == 32


def test_a_chain_reset_low_gives_an_early_edge():
    clock, outputs = ripple_chain(5.0, 0.3125, 5, 0.09, reset_high=False)
    assert divider.first_edge_cycles(5.0, clock, outputs[:4], outputs[4]) == 1


def test_an_unclocked_fb_edge_counts_zero_and_no_edge_fails():
    clock, outputs = ripple_chain(5.0, 0.3125, 5, 0.09)
    assert divider.first_edge_cycles(5.0, clock, outputs[:4], [5.01]) == 0
    with pytest.raises(divider.MeasureError):
        divider.first_edge_cycles(5.0, clock, outputs[:4], [1.0])


# ----------------------------------------------------------------------------
# Reset bench data file
# ----------------------------------------------------------------------------
def test_reset_report_from_a_written_case():
    assert divider.reset_report(CASES / "div32_reset_ideal.dat", 1.8) == 32


def test_reset_report_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(spice.SpiceError):
        divider.reset_report(tmp_path / "absent.dat", 1.8)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(spice.SpiceError):
        divider.reset_report(bad, 1.8)
    assert divider.main([str(bad), "--vdd", "1.8"]) == 1


def test_reset_command_reads_the_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert divider.main([]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert divider.main([str(CASES / "div32_reset_ideal.dat")]) == 0
    assert capsys.readouterr().out == "first_edge_cycles = 32\n"


def test_a_four_stage_chain_counts_sixteen():
    clock, outputs = ripple_chain(5.0, 0.3125, 4, 0.09)
    assert divider.first_edge_cycles(5.0, clock, outputs[:3], outputs[3]) == 16

# ----------------------------------------------------------------------------
# test_waveform.py    edges and checks of transient waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from design import waveform


class Own(ValueError):
    pass


def trapezoid(rise=2.0, fall=5.0, edge=0.5, stop=10.0, points=101):
    """Pulse from 0 to 1 with linear edges centred on rise and fall."""
    time = np.linspace(0.0, stop, points)
    wave = np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return time, wave


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def test_checks_raise_the_callers_error():
    time, (signal,) = waveform.checked([0, 1, 2], [1, 2, 3], error=Own)
    assert list(signal) == [1, 2, 3]
    for bad in (([0, 1], [1, 2]), ([0, 2, 1], [1, 2, 3]), ([0, 1, 2], [1, float("nan"), 3]),
                ([0, 1, 2], [1, 2]), ([0, 1, 1], [1, 2, 3]), ([0, float("inf"), 2], [1, 2, 3])):
        with pytest.raises(Own):
            waveform.checked(*bad, error=Own)


def test_minimum_length_is_the_callers():
    waveform.checked([0, 1], [1, 2], error=Own, minimum=2)
    with pytest.raises(Own):
        waveform.checked([0], [1], error=Own, minimum=2)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------
def test_rise_and_fall_of_a_known_pulse():
    time, wave = trapezoid()
    assert waveform.crossings(time, wave, 0.5, "rise") == pytest.approx([2.0], abs=1e-9)
    assert waveform.crossings(time, wave, 0.5, "fall") == pytest.approx([5.0], abs=1e-9)


def test_level_moves_the_crossing_along_the_edge():
    time, wave = trapezoid()
    assert waveform.crossings(time, wave, 0.25, "rise") == pytest.approx([1.875], abs=1e-9)
    assert waveform.crossings(time, wave, 0.25, "fall") == pytest.approx([5.125], abs=1e-9)


def test_inverted_pulse_swaps_the_edges():
    time, wave = trapezoid()
    assert waveform.crossings(time, 1 - wave, 0.5, "rise") == pytest.approx([5.0], abs=1e-9)
    assert waveform.crossings(time, 1 - wave, 0.5, "fall") == pytest.approx([2.0], abs=1e-9)


def test_crossing_between_samples_is_interpolated():
    assert waveform.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0], 0.25, "rise") == \
        pytest.approx([0.25, 2.25])
    assert waveform.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0], 0.25, "fall") == \
        pytest.approx([1.75])


def test_flat_signal_has_no_edges():
    assert waveform.crossings([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.5).size == 0


def test_unknown_edge_fails():
    time, wave = trapezoid()
    with pytest.raises(Own, match="rise or fall"):
        waveform.crossings(time, wave, 0.5, "both", error=Own)


def test_garbled_waveform_has_no_edges():
    time, wave = trapezoid()
    for bad_time, bad_wave in ((time, wave[:-1]), (time[::-1], wave),
                               (time, np.where(time > 4, np.nan, wave))):
        with pytest.raises(Own):
            waveform.crossings(bad_time, bad_wave, 0.5, error=Own)


def test_first_crossing_after_a_time():
    time, wave = trapezoid(stop=20.0, points=201)
    wave = wave + np.roll(wave, 100)
    assert waveform.crossings(time, wave, 0.5) == pytest.approx([2.0, 12.0], abs=1e-9)
    assert waveform.first_crossing(time, wave, 0.5, after=0.0) == pytest.approx(2.0, abs=1e-9)
    assert waveform.first_crossing(time, wave, 0.5, after=6.0) == pytest.approx(12.0, abs=1e-9)
    assert waveform.first_crossing(time, wave, 0.5, after=3.0, edge="fall") == pytest.approx(5.0, abs=1e-9)
    with pytest.raises(Own, match="no rise"):
        waveform.first_crossing(time, wave, 0.5, after=13.0, error=Own)


def test_mid_crossings_follow_the_swing():
    time = np.linspace(0.0, 4.0, 4001)
    wave = 1.2 + 0.3 * np.sin(2 * np.pi * time)
    assert waveform.mid_crossings(time, wave) == pytest.approx([1.0, 2.0, 3.0], abs=1e-6)
    assert waveform.mid_crossings(time, -wave) == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=1e-6)


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
def test_value_between_samples():
    assert waveform.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.25) == pytest.approx(0.5)
    assert waveform.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 1.5) == pytest.approx(1.0)


def test_value_outside_the_run_fails():
    with pytest.raises(Own, match="outside the run"):
        waveform.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 2.5, error=Own)
    with pytest.raises(Own, match="outside the run"):
        waveform.value_at([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], -0.1, error=Own)

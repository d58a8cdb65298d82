# ----------------------------------------------------------------------------
# test_fit.py    model fit from block bench results
# ----------------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from design import fitting, spice
from design.fitting import FitError

CASES = Path(__file__).resolve().parent / "cases"
ICP = 1.33e-3
PHASES = np.array([-40, -20, -10, 0, 10, 20, 40]) * 1e-12
LEVELS = [0.35 + 0.125 * k for k in range(9)]


# ----------------------------------------------------------------------------
# Single pole
# ----------------------------------------------------------------------------

def decay(amplitude, tau, stop=500e-6, points=1001):
    time = np.linspace(0, stop, points)
    return time, amplitude * np.exp(-time / tau)


def test_single_pole_known_answer():
    time, deficit = decay(0.9, 30e-6)
    amplitude, tau = fitting.single_pole(time, deficit)
    assert amplitude == pytest.approx(0.9, rel=1e-6)
    assert tau == pytest.approx(30e-6, rel=1e-6)


def test_single_pole_catches_a_factor_of_two():
    time, deficit = decay(0.9, 60e-6)
    assert fitting.single_pole(time, deficit)[1] == pytest.approx(60e-6, rel=1e-6)


def test_single_pole_skips_a_start_up_rise():
    time, deficit = decay(1.2, 25e-6)
    rise = time < 2e-6
    deficit[rise] = 0.5 * time[rise] / 2e-6
    amplitude, tau = fitting.single_pole(time, deficit)
    assert tau == pytest.approx(25e-6, rel=1e-3)
    assert amplitude == pytest.approx(1.2, rel=1e-3)


def test_single_pole_swapped_sign_fails():
    time, deficit = decay(0.9, 30e-6)
    with pytest.raises(FitError, match="never positive"):
        fitting.single_pole(time, -deficit)


def test_single_pole_growing_deficit_fails():
    time, deficit = decay(0.9, 30e-6)
    with pytest.raises(FitError):
        fitting.single_pole(time, deficit[::-1])


def test_single_pole_unsettled_record_fails():
    time, deficit = decay(0.9, 300e-6)
    with pytest.raises(FitError, match="not decayed"):
        fitting.single_pole(time, deficit)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_single_pole_garbled_input_fails(damage):
    time, deficit = decay(0.9, 30e-6)
    if damage == "nan":
        deficit[10] = np.nan
    elif damage == "short":
        time, deficit = time[:2], deficit[:2]
    else:
        time = time[::-1]
    with pytest.raises(FitError):
        fitting.single_pole(time, deficit)


# ----------------------------------------------------------------------------
# Varactor taps
# ----------------------------------------------------------------------------

def test_tap_weights_known_answer():
    weights = np.array([-13e6, -41e6, -55e6])
    shifts = np.array([[7.7e-3, 0.1e-3, 0.0], [0.0, 7.8e-3, 0.2e-3], [0.0, 0.2e-3, 7.9e-3]])
    assert fitting.tap_weights(shifts, shifts @ weights) == pytest.approx(weights)


def test_tap_weights_that_cannot_separate_fail():
    shifts = np.array([[7.7e-3, 0.1e-3, 0.0]] * 3)
    with pytest.raises(FitError, match="separate"):
        fitting.tap_weights(shifts, [1e5, 1e5, 1e5])


def test_tap_weights_missing_run_fails():
    with pytest.raises(FitError):
        fitting.tap_weights([[1e-3, 0, 0], [0, 1e-3, 0]], [1e5, 1e5, 1e5])


FINALS = np.array([0.808, 1.079, 1.360])
WEIGHTS = np.array([-13e6, -41e6, -55e6])


def test_fraction_sensitivity_known_answer():
    expected = -13e6 * 0.808 - 41e6 * 1.079 - 55e6 * 1.360
    assert fitting.fraction_sensitivity(WEIGHTS, FINALS) == pytest.approx(expected)
    assert fitting.fraction_sensitivity(WEIGHTS, 2 * FINALS) == pytest.approx(2 * expected)


@pytest.mark.parametrize("taps", [[0.808, 1.079], [0.808, -1.079, 1.360], [0.808, np.nan, 1.360]])
def test_fraction_sensitivity_of_bad_taps_fails(taps):
    with pytest.raises(FitError):
        fitting.fraction_sensitivity(WEIGHTS, taps)


def test_fraction_sensitivity_without_weight_fails():
    with pytest.raises(FitError, match="too small"):
        fitting.fraction_sensitivity([0.0, 0.0, 0.0], FINALS)


def test_fraction_deficit_of_a_proportional_move_is_that_fraction():
    deficits = np.outer(FINALS, [1.0, 0.3, 0.1, 0.0])
    assert fitting.fraction_deficit(deficits, WEIGHTS, FINALS) == pytest.approx([1.0, 0.3, 0.1, 0.0])


def test_fraction_deficit_weighs_each_tap():
    # 10 mV missing on f1 alone, then on f3 alone; f3 carries the larger weight
    total = WEIGHTS @ FINALS
    deficits = np.array([[0.01, 0.0], [0.0, 0.0], [0.0, 0.01]])
    first, third = fitting.fraction_deficit(deficits, WEIGHTS, FINALS)
    assert first == pytest.approx(-13e6 * 0.01 / total)
    assert third == pytest.approx(-55e6 * 0.01 / total)
    assert third > 4 * first > 0


def test_fraction_deficit_with_a_missing_tap_fails():
    with pytest.raises(FitError):
        fitting.fraction_deficit(np.ones((2, 4)), WEIGHTS, FINALS)
    with pytest.raises(FitError):
        fitting.fraction_deficit(np.full((3, 4), np.nan), WEIGHTS, FINALS)


def test_tap_record_of_tt_run_gives_a_single_pole():
    # weights typed in from the same tt fit run
    weights = np.array([-12.9e6, -40.2e6, -55.3e6])
    time, columns = spice.read_wrdata(CASES / "fit_taps_tt.dat", ["f1", "f2", "f3"])
    taps = np.array([columns[name] for name in ("f1", "f2", "f3")])
    deficits = taps[:, -1:] - taps
    fraction = fitting.fraction_deficit(deficits, weights, taps[:, -1])
    assert fraction[0] == pytest.approx(1.0, abs=1e-6)
    amplitude, tau = fitting.single_pole(time, fraction)
    # the fit run printed 31.58 us and 0.8939
    assert tau == pytest.approx(31.58e-6, rel=0.02)
    assert amplitude == pytest.approx(0.894, rel=0.02)


def test_tap_cases_drive_the_filtered_taps_of_the_vco_deck():
    from model import fit
    cases = fit.sensitivity_cases()
    assert sorted(cases) == ["base", "f1", "f2", "f3"]
    for tap in ("f1", "f2", "f3"):
        assert cases[tap] == ([f"Ishift 0 {tap} dc 5e-09"], ["f1", "f2", "f3"])
    text = fit.vco.deck(fit.MID_BAND, "header.spice", "cells.spice", "", "tune.dat")
    instances = [line.split() for line in text.splitlines()
                 if line.split() and line.split()[-1] == "varactor_bias"]
    assert len(instances) == 1 and instances[0][1:4] == ["f1", "f2", "f3"]


def test_tap_fit_known_answer():
    from model import fit
    base = {"freq": 3.17e9, "f1": 0.808, "f2": 1.079, "f3": 1.360}
    results = {"base": base}
    for k, tap in enumerate(("f1", "f2", "f3")):
        shift = np.full(3, 1e-3)
        shift[k] = 8e-3
        results[tap] = {"freq": base["freq"] + shift @ WEIGHTS,
                        **{name: base[name] + shift[j] for j, name in enumerate(("f1", "f2", "f3"))}}
    weights, taps = fit.tap_fit(results)
    assert weights == pytest.approx(WEIGHTS)
    assert taps == pytest.approx([0.808, 1.079, 1.360])


def test_garbled_tap_record_fails():
    with pytest.raises((spice.SpiceError, ValueError)):
        spice.read_wrdata(CASES / "fit_taps_garbled.dat", ["f1", "f2", "f3"])


def test_missing_tap_record_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "fit_taps_missing.dat", ["f1", "f2", "f3"])


# ----------------------------------------------------------------------------
# Detector and pump
# ----------------------------------------------------------------------------

def test_charge_line_known_answer():
    charges = 0.8 * ICP * (PHASES - 7e-12)
    gain, zero = fitting.charge_line(PHASES, charges, ICP)
    assert gain == pytest.approx(0.8)
    assert zero == pytest.approx(7e-12, abs=1e-15)


def test_charge_line_takes_the_gain_near_zero_charge():
    # steeper by 2.5 with fb more than 15 ps early, zero charge at +4 ps
    phases = np.array([-40, -20, -10, 0, 10, 20, 40]) * 1e-12
    law = np.where(phases < -15e-12, 2.5 * (phases + 15e-12) - 19e-12, phases - 4e-12)
    gain, zero = fitting.charge_line(phases, 0.8 * ICP * law, ICP)
    assert zero == pytest.approx(4e-12, abs=1e-15)
    assert gain == pytest.approx(0.8)


def test_charge_line_follows_a_zero_on_the_steep_side():
    # twice as steep below zero phase, zero charge at -12 ps
    phases = np.array([-40, -20, -10, 0, 10, 20, 40]) * 1e-12
    law = np.where(phases < 0, 2.0 * phases, phases) + 24e-12
    gain, zero = fitting.charge_line(phases, 0.8 * ICP * law, ICP)
    assert zero == pytest.approx(-12e-12, abs=1e-15)
    assert gain == pytest.approx(1.6)


def test_charge_line_with_too_few_points_fails():
    with pytest.raises(FitError, match="needed near zero"):
        fitting.charge_line(PHASES[:2], 0.8 * ICP * PHASES[:2], ICP)


def test_charge_line_catches_a_factor_of_two():
    gain, _ = fitting.charge_line(PHASES, 0.8 * ICP * PHASES, ICP / 2)
    assert gain == pytest.approx(1.6)


def test_charge_line_zero_follows_the_sign_of_the_offset():
    early = fitting.charge_line(PHASES, 0.8 * ICP * (PHASES + 12e-12), ICP)[1]
    late = fitting.charge_line(PHASES, 0.8 * ICP * (PHASES - 12e-12), ICP)[1]
    assert early == pytest.approx(-12e-12)
    assert late == pytest.approx(12e-12)


def test_charge_line_swapped_sign_fails():
    with pytest.raises(FitError, match="does not rise"):
        fitting.charge_line(PHASES, -0.8 * ICP * PHASES, ICP)


@pytest.mark.parametrize("icp", [0.0, -ICP, math.nan])
def test_charge_line_without_pump_current_fails(icp):
    with pytest.raises(FitError):
        fitting.charge_line(PHASES, 0.8 * ICP * PHASES, icp)


def test_charge_line_garbled_charges_fail():
    charges = 0.8 * ICP * PHASES
    charges[3] = np.nan
    with pytest.raises(FitError):
        fitting.charge_line(PHASES, charges, ICP)


def pulses(up_delay, width, count=5, period=10e-9, step=1e-12, edge=20e-12):
    """up rises up_delay after dn (negative: before), both fall together
    width after the later rise."""
    time = np.arange(0, count * period, step)
    up, dn = np.zeros_like(time), np.zeros_like(time)
    for k in range(count):
        start = k * period + 2e-9
        dn_rise = start + max(-up_delay, 0)
        up_rise = start + max(up_delay, 0)
        fall = max(dn_rise, up_rise) + width
        for wave, rise in ((up, up_rise), (dn, dn_rise)):
            wave += np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((fall - time) / edge + 0.5, 0, 1)
    return time, 1.8 * up, 1.8 * dn


@pytest.mark.parametrize("delay", [-40e-12, 0.0, 40e-12])
def test_reset_pulse_known_answer_whichever_side_leads(delay):
    time, up, dn = pulses(delay, 150e-12)
    widths = fitting.overlaps(time, up, dn, 0.9)
    assert widths.size == 5
    assert fitting.reset_pulse(widths) == pytest.approx(150e-12, abs=0.5e-12)


def test_reset_pulse_counts_only_after_the_start():
    time, up, dn = pulses(0.0, 150e-12)
    assert fitting.overlaps(time, up, dn, 0.9, after=21e-9).size == 3


def test_reset_pulse_without_overlap_fails():
    time, up, _ = pulses(0.0, 150e-12)
    with pytest.raises(FitError, match="never overlap"):
        fitting.overlaps(time, up, np.zeros_like(up), 0.9)


def test_reset_pulse_of_uneven_widths_fails():
    with pytest.raises(FitError, match="differ"):
        fitting.reset_pulse([150e-12, 150e-12, 300e-12])


# ----------------------------------------------------------------------------
# Worst of up and down
# ----------------------------------------------------------------------------

def test_worst_picks_the_larger_in_both_orders():
    assert fitting.worst({"up": 0.71e-6, "dn": 0.16e-6}) == (0.71e-6, "up")
    assert fitting.worst({"dn": 0.16e-6, "up": 0.71e-6}) == (0.71e-6, "up")
    assert fitting.worst({"up": 0.16e-6, "dn": 0.71e-6}) == (0.71e-6, "dn")


@pytest.mark.parametrize("values", [{}, {"up": -1e-6, "dn": 0.1e-6}, {"up": math.nan}])
def test_worst_of_missing_or_bad_times_fails(values):
    with pytest.raises(FitError):
        fitting.worst(values)


# ----------------------------------------------------------------------------
# Loop filter
# ----------------------------------------------------------------------------

def admittances(r1, c1, c2, r3, c3, low=1e3, high=2e6):
    def shunt(f):
        s = 2j * math.pi * f
        return s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / r3
    series = 1 / r3 + 2j * math.pi * high * c3
    return 2 * math.pi * low, shunt(low), 2 * math.pi * high, shunt(high), series


def test_filter_elements_known_answer():
    elements = fitting.filter_elements(*admittances(2.7e3, 160e-12, 5.7e-12, 1.3e3, 1.4e-12))
    assert elements == pytest.approx({"r1": 2.7e3, "c1": 160e-12, "c2": 5.7e-12,
                                      "r3": 1.3e3, "c3": 1.4e-12}, rel=1e-4)


def test_filter_elements_catch_a_factor_of_two():
    elements = fitting.filter_elements(*admittances(5.4e3, 80e-12, 11.4e-12, 1.3e3, 1.4e-12))
    assert elements["r1"] == pytest.approx(5.4e3, rel=1e-4)
    assert elements["c1"] == pytest.approx(80e-12, rel=1e-4)
    assert elements["c2"] == pytest.approx(11.4e-12, rel=1e-4)


def test_filter_elements_swapped_sign_fails():
    low, y_low, high, y_shunt, y_series = admittances(2.7e3, 160e-12, 5.7e-12, 1.3e3, 1.4e-12)
    with pytest.raises(FitError):
        fitting.filter_elements(low, y_low, high, y_shunt, -y_series)
    with pytest.raises(FitError):
        fitting.filter_elements(low, -y_low, high, y_shunt, y_series)


def test_filter_elements_garbled_input_fails():
    low, y_low, high, y_shunt, y_series = admittances(2.7e3, 160e-12, 5.7e-12, 1.3e3, 1.4e-12)
    with pytest.raises(FitError):
        fitting.filter_elements(low, y_low, high, complex(math.nan, 0), y_series)
    with pytest.raises(FitError, match="far below"):
        fitting.filter_elements(high, y_shunt, high, y_shunt, y_series)


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------

def line(v):
    return 3.1e9 + 120e6 * (np.asarray(v) - 0.35)


def test_tuning_table_of_lagging_points_lands_on_the_levels():
    measured = np.array(LEVELS) - 8e-3
    measured[0] = LEVELS[0]
    table = fitting.tuning_table(measured, line(measured), LEVELS)
    assert table == pytest.approx(line(LEVELS), rel=1e-9)


def test_tuning_table_beyond_reach_fails():
    measured = np.array(LEVELS[:-1])
    with pytest.raises(FitError, match="beyond"):
        fitting.tuning_table(measured, line(measured), LEVELS)


@pytest.mark.parametrize("damage", ["order", "nan", "negative", "length"])
def test_tuning_table_garbled_input_fails(damage):
    measured, freq = np.array(LEVELS), line(LEVELS)
    if damage == "order":
        measured = measured[::-1]
    elif damage == "nan":
        freq[2] = np.nan
    elif damage == "negative":
        freq = -freq
    else:
        freq = freq[:-1]
    with pytest.raises(FitError):
        fitting.tuning_table(measured, freq, LEVELS)


def test_crossing_of_a_table():
    table = line(LEVELS)
    assert fitting.crossing_level(LEVELS, table, 3.16e9) == pytest.approx(0.85)
    assert fitting.crossing_level(LEVELS, table, 3.3e9) is None


def test_crossing_of_a_falling_table_fails():
    with pytest.raises(FitError, match="rise"):
        fitting.crossing_level(LEVELS, line(LEVELS)[::-1], 3.16e9)


# ----------------------------------------------------------------------------
# Fit entry and result
# ----------------------------------------------------------------------------

def test_fit_without_corner_files_fails(tmp_path):
    from model import fit
    with pytest.raises(FitError, match="missing corner file"):
        fit.fit(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)


def test_fit_with_bad_bands_fails(tmp_path):
    from model import fit
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    with pytest.raises(FitError, match="bands"):
        fit.fit(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, bands=[16])


def test_fit_result_of_tt_run_is_complete():
    from model import fit
    result = json.loads((CASES / "fit_tt.json").read_text())
    assert [key for key in fit.KEYS if key not in result] == []
    assert [key for key in fit.KEYS if key not in result["source"]] == []
    assert sorted(result["bands"], key=int) == [str(band) for band in range(16)]
    assert all(len(freq) == len(result["levels"]) for freq in result["bands"].values())
    text = fit.table(result)
    assert all(key in text for key in fit.UNITS)

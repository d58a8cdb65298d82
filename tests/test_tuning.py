# ----------------------------------------------------------------------------
# test_tuning.py    tuning-curve measurements
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from design import tuning

CASES = Path(__file__).resolve().parent / "cases"


def sine(freq, stop=10e-9, points=4000, phase=0.0, seed=1):
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, stop, points))
    return t, 0.6 * np.sin(2 * np.pi * freq * t + phase)


# ----------------------------------------------------------------------------
# Frequency from crossings
# ----------------------------------------------------------------------------
def test_known_sine_on_an_uneven_grid():
    t, v = sine(3.2e9)
    assert tuning.frequency(t, v, 1e-9, 9e-9) == pytest.approx(3.2e9, rel=1e-4)


def test_half_frequency_is_not_read_as_double():
    t, v = sine(1.6e9)
    assert tuning.frequency(t, v, 1e-9, 9e-9) == pytest.approx(1.6e9, rel=1e-4)


def test_crossings_are_rising_edges():
    t = np.linspace(0, 1e-9, 2001)
    v = np.sin(2 * np.pi * 2e9 * t + 0.5 * np.pi)
    rising = tuning.rising_crossings(t, v)
    assert rising[0] == pytest.approx(0.375e-9, abs=1e-13)
    falling = tuning.rising_crossings(t, -v)
    assert falling[0] == pytest.approx(0.125e-9, abs=1e-13)


def test_window_limits_are_kept():
    t = np.linspace(0, 10e-9, 20001)
    v = np.where(t < 5e-9, np.sin(2 * np.pi * 3e9 * t), np.sin(2 * np.pi * 3.5e9 * t))
    assert tuning.frequency(t, v, 0.5e-9, 4.5e-9) == pytest.approx(3e9, rel=1e-3)
    assert tuning.frequency(t, v, 5.5e-9, 9.5e-9) == pytest.approx(3.5e9, rel=1e-3)


def test_amplitude_is_half_peak_to_peak():
    t, v = sine(3.2e9)
    assert tuning.amplitude(t, v, 1e-9, 9e-9) == pytest.approx(0.6, rel=1e-3)


def test_too_few_cycles_fail():
    t, v = sine(3.2e9)
    with pytest.raises(tuning.TuningError):
        tuning.frequency(t, v, 1e-9, 2e-9)


def test_flat_signal_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(tuning.TuningError):
        tuning.frequency(t, np.zeros_like(t), 0, 10e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_garbled_waveform_fails(garble):
    t, v = sine(3.2e9)
    if garble == "nan":
        v[100] = np.nan
    elif garble == "short":
        v = v[:-1]
    else:
        t = t[::-1]
    with pytest.raises(tuning.TuningError):
        tuning.frequency(t, v, 1e-9, 9e-9)


# ----------------------------------------------------------------------------
# Overlap and gain
# ----------------------------------------------------------------------------
def test_overlap_of_known_ranges():
    assert tuning.overlap_pct((3.0, 3.2), (3.1, 3.4)) == pytest.approx(50.0)
    assert tuning.overlap_pct((3.1, 3.4), (3.0, 3.2)) == pytest.approx(50.0)


def test_gap_gives_negative_overlap():
    assert tuning.overlap_pct((3.0, 3.1), (3.2, 3.3)) == pytest.approx(-100.0)


def test_least_overlap_in_either_order():
    ranges = [(3.30, 3.40), (3.26, 3.34), (3.22, 3.32)]
    assert tuning.overlap_min_pct(ranges) == pytest.approx(50.0)
    assert tuning.overlap_min_pct(ranges[::-1]) == pytest.approx(50.0)
    swapped = [(3.30, 3.40), (3.28, 3.38), (3.20, 3.34)]
    assert tuning.overlap_min_pct(swapped) == pytest.approx(60.0)
    assert tuning.overlap_min_pct(swapped[::-1]) == pytest.approx(60.0)


def test_empty_range_fails():
    with pytest.raises(tuning.TuningError):
        tuning.overlap_pct((3.2, 3.2), (3.1, 3.3))
    with pytest.raises(tuning.TuningError):
        tuning.overlap_min_pct([(3.1, 3.3)])


def test_kvco_of_a_line_and_its_sign():
    vtune = np.linspace(0.35, 1.35, 9)
    assert tuning.kvco(vtune, 3.2 + 0.12 * vtune, 0.85) == pytest.approx(0.12)
    assert tuning.kvco(vtune, 3.2 - 0.12 * vtune, 0.85) == pytest.approx(-0.12)
    assert tuning.kvco(vtune[::-1], (3.2 + 0.12 * vtune)[::-1], 0.85) == pytest.approx(0.12)


def test_kvco_of_a_curve_is_the_local_slope():
    vtune = np.linspace(0.35, 1.35, 41)
    freq = 3.2 + 0.1 * (vtune - 0.85) ** 2 + 0.2 * vtune
    assert tuning.kvco(vtune, freq, 0.85) == pytest.approx(0.2, rel=1e-3)


def test_kvco_outside_the_sweep_fails():
    vtune = np.linspace(0.35, 1.35, 9)
    with pytest.raises(tuning.TuningError):
        tuning.kvco(vtune, vtune, 1.3)
    with pytest.raises(tuning.TuningError):
        tuning.kvco(vtune[:2], vtune[:2], 0.4)


# ----------------------------------------------------------------------------
# Curve files and figures
# ----------------------------------------------------------------------------
def test_figures_of_the_three_band_case():
    result = tuning.figures(tuning.read_curves(CASES / "tuning_three_bands.csv"))
    assert result["f_low_ghz"] == pytest.approx(3.22)
    assert result["f_high_ghz"] == pytest.approx(3.40)
    assert result["overlap_min_pct"] == pytest.approx(25.0)
    # 0.4 to 1.3 V: bands 1 and 2 share 3 of band 2's 36 MHz
    assert result["overlap_lock_min_pct"] == pytest.approx(100 * 3 / 36)
    assert result["kvco_b0_mhz_per_v"] == pytest.approx(100.0)
    assert result["kvco_b2_mhz_per_v"] == pytest.approx(40.0)


def test_lock_window_overlap_under_30_pct_while_full_range_passes():
    # steep ends: 50 % over 0.35 to 1.35 V, but 10 MHz of 100 inside 0.4 to 1.3 V
    result = tuning.figures(tuning.read_curves(CASES / "tuning_lock_window.csv"))
    assert result["overlap_min_pct"] == pytest.approx(50.0)
    assert result["overlap_lock_min_pct"] == pytest.approx(10.0)
    assert result["overlap_lock_min_pct"] < 30


def test_band_range_within_interpolates_the_ends():
    vtune = np.array([0.35, 0.85, 1.35])
    assert tuning.band_range_within(vtune, 3.3 + 0.1 * vtune, 0.4, 1.3) == pytest.approx(
        (3.34, 3.43))
    assert tuning.band_range_within(vtune[::-1], (3.3 - 0.1 * vtune)[::-1], 0.4, 1.3) == \
        pytest.approx((3.17, 3.26))


def test_band_range_within_keeps_an_inner_extreme():
    vtune = np.array([0.35, 0.6, 0.85, 1.1, 1.35])
    freq = np.array([3.30, 3.31, 3.45, 3.32, 3.31])
    assert tuning.band_range_within(vtune, freq, 0.4, 1.3) == pytest.approx((3.302, 3.45))


@pytest.mark.parametrize("order", [1, -1])
def test_lock_window_overlap_picks_the_worst_pair(order, tmp_path):
    # 100 MHz bands in the lock window, 40 and 20 % overlap in either order
    lows = [3.40, 3.34, 3.26] if order == 1 else [3.40, 3.32, 3.26]
    rows = []
    for band, low in enumerate(lows):
        for vtune in (0.4, 0.85, 1.3):
            rows.append((band, vtune, low + 0.1 * (vtune - 0.4) / 0.9, 0.6))
    tuning.write_curves(tmp_path / "curves.csv", rows)
    result = tuning.figures(tuning.read_curves(tmp_path / "curves.csv"))
    assert result["overlap_lock_min_pct"] == pytest.approx(20.0, abs=0.01)


def test_curve_short_of_the_lock_window_fails():
    vtune = np.array([0.35, 0.85, 1.25])
    with pytest.raises(tuning.TuningError):
        tuning.band_range_within(vtune, 3.3 + 0.1 * vtune, 0.4, 1.3)
    with pytest.raises(tuning.TuningError):
        tuning.band_range_within(vtune[1:], (3.3 + 0.1 * vtune)[1:], 0.4, 1.3)
    with pytest.raises(tuning.TuningError):
        tuning.band_range_within([0.35, 1.35], [3.3, np.nan], 0.4, 1.3)


def test_curve_file_round_trip(tmp_path):
    rows = [(0, 0.35, 3.3, 0.6), (0, 1.35, 3.4, 0.6), (1, 0.35, 3.25, 0.6),
            (1, 1.35, 3.35, 0.6)]
    tuning.write_curves(tmp_path / "curves.csv", rows)
    curves = tuning.read_curves(tmp_path / "curves.csv")
    assert list(curves) == [0, 1]
    assert curves[1][1] == pytest.approx([3.25, 3.35])


def test_garbled_curve_file_fails():
    with pytest.raises(tuning.TuningError):
        tuning.read_curves(CASES / "tuning_garbled.csv")


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.read_curves(tmp_path / "absent.csv")


def test_missing_band_fails(tmp_path):
    rows = [(0, 0.35, 3.3, 0.6), (0, 1.35, 3.4, 0.6), (2, 0.35, 3.25, 0.6),
            (2, 1.35, 3.35, 0.6)]
    tuning.write_curves(tmp_path / "curves.csv", rows)
    with pytest.raises(tuning.TuningError):
        tuning.figures(tuning.read_curves(tmp_path / "curves.csv"))


# ----------------------------------------------------------------------------
# Lock point
# ----------------------------------------------------------------------------
def curve(band, vtune):
    """Bands 40 MHz apart, falling with the code, 150 MHz/V."""
    return 3.5e9 - 40e6 * band + 150e6 * (vtune - 0.846)


def test_lock_point_of_known_curves():
    band, vtune, slope = tuning.lock_point(curve, 1.8)
    # band 8 is 3.18 GHz at the centre tap, band 7 is 3.22 GHz
    assert band in (7, 8)
    assert curve(band, vtune) == pytest.approx(3.2e9, abs=tuning.TOLERANCE)
    assert slope == pytest.approx(150e6, rel=1e-6)


def test_lock_point_refuses_a_falling_curve():
    with pytest.raises(tuning.TuningError):
        tuning.lock_point(lambda band, vtune: 3.5e9 - 40e6 * band - 150e6 * vtune, 1.8)


def test_lock_point_out_of_reach_fails():
    with pytest.raises(tuning.TuningError):
        tuning.lock_point(lambda band, vtune: 2.5e9 + 150e6 * vtune, 1.8)

# ----------------------------------------------------------------------------
# test_spur.py    reference spur from known control voltage ripples
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import spur  # noqa: E402

FREF   = 100e6
PERIOD = 1 / FREF
KVCO   = 120e6
START  = 100e-9


def ripple(amplitudes, cycles=60, points=200, jitter=False, dc=0.85):
    """Control voltage with the given peak amplitude at harmonics 1, 2, ..."""
    t = np.arange(cycles * points + 1) * (PERIOD / points)
    if jitter:
        # uneven time points, as an adaptive step gives
        t = t + np.random.default_rng(7).uniform(-0.3, 0.3, t.size) * (PERIOD / points)
        t[0], t[-1] = 0.0, cycles * PERIOD
    v = np.full(t.size, dc)
    for n, amplitude in enumerate(amplitudes, 1):
        v += amplitude * np.cos(2 * np.pi * n * FREF * t + 0.4 * n)
    return t, v


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_sine_of_1_mv_gives_its_narrow_band_fm_sideband():
    # beta = 120 MHz/V x 1 mV / 100 MHz = 1.2e-3, sideband beta / 2
    t, v = ripple([1e-3])
    amplitudes = spur.harmonics(t, v, START, PERIOD, 40, 3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[1] < 1e-6
    value = spur.spur_dbc(KVCO, amplitudes[0], 1, FREF)
    assert value == pytest.approx(20 * math.log10(6e-4), abs=0.02)
    assert value == pytest.approx(-64.44, abs=0.02)


def test_second_harmonic_is_divided_by_two():
    t, v = ripple([0, 1e-3], jitter=True)
    amplitudes = spur.harmonics(t, v, START + 0.37 * PERIOD, PERIOD, 40, 2)
    assert amplitudes[1] == pytest.approx(1e-3, rel=2e-3)
    assert spur.spur_dbc(KVCO, amplitudes[1], 2, FREF) == pytest.approx(-70.46, abs=0.03)


def test_spur_rises_20_db_with_ten_times_the_ripple():
    low = spur.spur_dbc(KVCO, 1e-3, 1, FREF)
    assert spur.spur_dbc(KVCO, 1e-2, 1, FREF) - low == pytest.approx(20, abs=1e-9)
    assert spur.spur_dbc(2 * KVCO, 1e-3, 1, FREF) - low == pytest.approx(6.02, abs=0.01)


def test_ripple_30_db_over_a_met_case_misses_minus_40_dbc():
    met = spur.worst(spur.spurs(KVCO, spur.harmonics(*ripple([2e-3]), START, PERIOD, 40, 3),
                                FREF))[1]
    assert met < -55
    missed = spur.worst(spur.spurs(KVCO, spur.harmonics(*ripple([2e-3 * 10 ** 1.5]), START,
                                                        PERIOD, 40, 3), FREF))[1]
    assert missed == pytest.approx(met + 30, abs=0.05)
    assert missed > -40


# ----------------------------------------------------------------------------
# Worst harmonic
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("amplitudes, harmonic", [([1e-3, 3e-3], 2), ([3e-3, 1e-3], 1)])
def test_worst_harmonic_in_both_orders(amplitudes, harmonic):
    t, v = ripple(amplitudes)
    values = spur.spurs(KVCO, spur.harmonics(t, v, START, PERIOD, 40, 4), FREF)
    found, value = spur.worst(values)
    assert found == harmonic
    assert value == pytest.approx(20 * math.log10(KVCO * 3e-3 / (2 * harmonic * FREF)), abs=0.03)


def test_equal_ripple_makes_the_first_harmonic_worst():
    t, v = ripple([1e-3, 1e-3, 1e-3])
    assert spur.worst(spur.spurs(KVCO, spur.harmonics(t, v, START, PERIOD, 40, 3), FREF))[0] == 1


# ----------------------------------------------------------------------------
# Bad windows and data
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cycles", [40.5, 40.0, 0, -3, True, "40"])
def test_window_must_be_a_whole_number_of_periods(cycles):
    t, v = ripple([1e-3])
    with pytest.raises(spur.SpurError):
        spur.harmonics(t, v, START, PERIOD, cycles, 3)


def test_window_past_the_run_fails():
    t, v = ripple([1e-3], cycles=30)
    with pytest.raises(spur.SpurError):
        spur.harmonics(t, v, START, PERIOD, 25, 3)


def test_nan_in_the_ripple_fails():
    t, v = ripple([1e-3])
    v[1000] = np.nan
    with pytest.raises(spur.SpurError):
        spur.harmonics(t, v, START, PERIOD, 40, 3)


def test_time_going_back_fails():
    t, v = ripple([1e-3])
    t[500], t[501] = t[501], t[500]
    with pytest.raises(spur.SpurError):
        spur.harmonics(t, v, START, PERIOD, 40, 3)


def test_missing_samples_fail():
    t, v = ripple([1e-3])
    keep = np.ones(t.size, dtype=bool)
    keep[5000:5300] = False
    with pytest.raises(spur.SpurError):
        spur.harmonics(t[keep], v[keep], START, PERIOD, 40, 3)
    with pytest.raises(spur.SpurError):
        spur.harmonics([], [], START, PERIOD, 40, 3)


def test_samples_too_coarse_for_the_highest_harmonic_fail():
    t, v = ripple([1e-3], points=8)
    with pytest.raises(spur.SpurError):
        spur.harmonics(t, v, START, PERIOD, 40, 5)


@pytest.mark.parametrize("kvco, amplitude, n", [(0, 1e-3, 1), (KVCO, float("nan"), 1),
                                                (KVCO, -1e-3, 1), (KVCO, 1e-3, 0)])
def test_bad_spur_inputs_fail(kvco, amplitude, n):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(kvco, amplitude, n, FREF)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(spur.SpurError):
        spur.worst([])
    with pytest.raises(spur.SpurError):
        spur.worst([-60.0, float("nan")])


# ----------------------------------------------------------------------------
# Recorded lock at tt
# ----------------------------------------------------------------------------
def recorded():
    data = np.loadtxt(ROOT / "tests" / "cases" / "pump_vtune_tt.dat")
    return data[:, 0] * 1e-9, data[:, 1]


def test_recorded_lock_reads_its_bench_figure():
    t, v = recorded()
    values = spur.spurs(143.93e6, spur.harmonics(t, v, 0.0, PERIOD, 20, 5), FREF)
    assert spur.worst(values)[0] == 1
    assert spur.worst(values)[1] == pytest.approx(-77.05, abs=0.1)


def test_recorded_ripple_40_db_larger_misses_the_row():
    t, v = recorded()
    larger = np.mean(v) + 100 * (v - np.mean(v))
    values = spur.spurs(143.93e6, spur.harmonics(t, larger, 0.0, PERIOD, 20, 5), FREF)
    assert spur.worst(values)[1] == pytest.approx(-37.05, abs=0.1)
    assert spur.worst(values)[1] > -40


def test_recorded_lock_cut_short_fails():
    t, v = recorded()
    with pytest.raises(spur.SpurError):
        spur.harmonics(t[:-200], v[:-200], 0.0, PERIOD, 20, 5)

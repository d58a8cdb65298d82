# ----------------------------------------------------------------------------
# test_pushing.py    supply pushing, ripple spur and lock point
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from benches import pushing as bench
from design import pushing, spice

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Pushing from two supply steps
# ----------------------------------------------------------------------------
def test_pushing_of_known_steps():
    # 3.2040 GHz at 1.77 V and 3.1980 GHz at 1.83 V is -100 MHz/V
    k = pushing.pushing(3.2040e9, 3.1980e9, 1.77, 1.83)
    assert k == pytest.approx(-100e6, rel=1e-9)


def test_pushing_sign_follows_the_frequency():
    assert pushing.pushing(3.198e9, 3.204e9, 1.77, 1.83) == pytest.approx(100e6, rel=1e-9)


def test_pushing_divides_by_the_whole_span():
    # steps of 30 mV either side span 60 mV, not 30
    assert pushing.pushing(3.2e9, 3.2003e9, 1.77, 1.83) == pytest.approx(5e6, rel=1e-9)


@pytest.mark.parametrize("values", [
    (3.2e9, 3.2e9, 1.83, 1.77),
    (3.2e9, 3.2e9, 1.8, 1.8),
    (3.2e9, float("nan"), 1.77, 1.83),
    (0.0, 3.2e9, 1.77, 1.83),
    (3.2e9, None, 1.77, 1.83),
    (3.2e9, "3.2e9", 1.77, 1.83),
])
def test_pushing_refuses_bad_input(values):
    with pytest.raises(pushing.PushingError):
        pushing.pushing(*values)


def test_pushing_at_rate_of_a_known_deviation():
    # 4.35 MHz against the supply's sine of 30 mV is -145 MHz/V
    assert pushing.pushing_at_rate(-4.35e6, 0.0, 0.03) == pytest.approx(-145e6, rel=1e-9)
    assert pushing.pushing_at_rate(3e6, 4e6, 0.05) == pytest.approx(100e6, rel=1e-9)
    assert pushing.pushing_at_rate(-3e6, 4e6, 0.05) == pytest.approx(-100e6, rel=1e-9)


@pytest.mark.parametrize("values", [(1e6, 0.0, 0.0), (1e6, 0.0, -0.03),
                                    (float("nan"), 0.0, 0.03), (1e6, None, 0.03)])
def test_pushing_at_rate_refuses_bad_input(values):
    with pytest.raises(pushing.PushingError):
        pushing.pushing_at_rate(*values)


# ----------------------------------------------------------------------------
# Ripple for a spur
# ----------------------------------------------------------------------------
def test_ripple_of_known_pushing():
    # 2 x 100 MHz x 0.01 / 100 MHz/V = 20 mV
    assert pushing.ripple_for_spur(100e6) == pytest.approx(0.020, rel=1e-12)
    assert pushing.ripple_for_spur(-100e6) == pytest.approx(0.020, rel=1e-12)


def test_ripple_and_spur_agree():
    for k in (50e6, -143e6, 400e6):
        ripple = pushing.ripple_for_spur(k)
        assert pushing.spur_dbc(k, ripple) == pytest.approx(-40.0, abs=1e-9)


def test_spur_of_known_ripple():
    # 100 MHz/V x 20 mV / (2 x 100 MHz) = 0.01, -40 dBc; twice the ripple is 6 dB up
    assert pushing.spur_dbc(100e6, 0.020) == pytest.approx(-40.0, abs=1e-9)
    assert pushing.spur_dbc(100e6, 0.040) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)


def test_ripple_halves_with_double_pushing():
    assert pushing.ripple_for_spur(200e6) == pytest.approx(0.5 * pushing.ripple_for_spur(100e6))


@pytest.mark.parametrize("k", [0.0, float("nan"), float("inf")])
def test_ripple_refuses_bad_pushing(k):
    with pytest.raises(pushing.PushingError):
        pushing.ripple_for_spur(k)


def test_ripple_refuses_a_positive_spur():
    with pytest.raises(pushing.PushingError):
        pushing.ripple_for_spur(100e6, spur=40.0)


# ----------------------------------------------------------------------------
# Frequency deviation at the ripple rate
# ----------------------------------------------------------------------------
def fm_wave(deviation, phase=0.0, carrier=3.2e9, rate=100e6, stop=40e-9, step=4e-12,
            drift=0.0):
    """Oscillation whose frequency is carrier + deviation sin(2 pi rate t + phase)."""
    t = np.arange(0, stop, step)
    freq = carrier + deviation * np.sin(2 * np.pi * rate * t + phase) + drift * t
    angle = 2 * np.pi * np.cumsum(freq) * step
    return t, 0.8 * np.sin(angle)


def test_tone_in_phase():
    t, v = fm_wave(4e6)
    in_phase, quadrature = pushing.fm_tone(t, v, 100e6, 10e-9, 40e-9)
    assert in_phase == pytest.approx(4e6, rel=0.02)
    assert abs(quadrature) < 0.05e6


def test_tone_keeps_its_sign():
    t, v = fm_wave(-4e6)
    in_phase, _ = pushing.fm_tone(t, v, 100e6, 10e-9, 40e-9)
    assert in_phase == pytest.approx(-4e6, rel=0.02)


def test_tone_in_quadrature():
    t, v = fm_wave(2e6, phase=0.5 * np.pi)
    in_phase, quadrature = pushing.fm_tone(t, v, 100e6, 10e-9, 40e-9)
    assert quadrature == pytest.approx(2e6, rel=0.02)
    assert abs(in_phase) < 0.05e6


def test_tone_ignores_a_drift():
    t, v = fm_wave(4e6, drift=0.5e6 / 30e-9)
    in_phase, _ = pushing.fm_tone(t, v, 100e6, 10e-9, 40e-9)
    assert in_phase == pytest.approx(4e6, rel=0.02)


def test_tone_needs_whole_periods():
    t, v = fm_wave(4e6)
    with pytest.raises(pushing.PushingError):
        pushing.fm_tone(t, v, 100e6, 30e-9, 40e-9)


def test_tone_refuses_a_flat_signal():
    t = np.arange(0, 40e-9, 4e-12)
    with pytest.raises(pushing.PushingError):
        pushing.fm_tone(t, np.zeros_like(t) + 0.1, 100e6, 10e-9, 40e-9)


def test_tone_refuses_nan():
    t, v = fm_wave(4e6)
    v[5000] = np.nan
    with pytest.raises(pushing.PushingError):
        pushing.fm_tone(t, v, 100e6, 10e-9, 40e-9)


# ----------------------------------------------------------------------------
# Bench data files
# ----------------------------------------------------------------------------
def write_run(path, t, v, vdd):
    np.savetxt(path, np.column_stack([t, v, vdd]))
    return path


def test_held_frequency_of_a_known_run(tmp_path):
    t, v = fm_wave(0.0, carrier=3.2e9)
    path = write_run(tmp_path / "held.dat", t, v, np.full_like(t, 1.8))
    assert bench.held_frequency(path, 10e-9, 40e-9) == pytest.approx(3.2e9, rel=1e-5)


def test_held_run_without_swing_fails(tmp_path):
    t, v = fm_wave(0.0)
    path = write_run(tmp_path / "held.dat", t, 0.1 * v, np.full_like(t, 1.8))
    with pytest.raises(bench.BenchError):
        bench.held_frequency(path, 10e-9, 40e-9)


def test_ripple_tone_of_a_known_run(tmp_path):
    t, v = fm_wave(-4e6, phase=-2 * np.pi * 100e6 * 10e-9)
    vdd = 1.8 + bench.RIPPLE * np.sin(2 * np.pi * 100e6 * (t - 10e-9))
    path = write_run(tmp_path / "ripple.dat", t, v, vdd)
    in_phase, quadrature = bench.ripple_tone(path, 10e-9, 40e-9)
    assert in_phase == pytest.approx(-4e6, rel=0.02)
    assert abs(quadrature) < 0.05e6


def test_ripple_run_with_the_wrong_supply_fails(tmp_path):
    t, v = fm_wave(-4e6)
    vdd = 1.8 + 0.5 * bench.RIPPLE * np.sin(2 * np.pi * 100e6 * (t - 10e-9))
    path = write_run(tmp_path / "ripple.dat", t, v, vdd)
    with pytest.raises(bench.BenchError):
        bench.ripple_tone(path, 10e-9, 40e-9)


def test_missing_run_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        bench.held_frequency(tmp_path / "absent.dat", 10e-9, 40e-9)


def test_garbled_run_fails():
    with pytest.raises(ValueError):
        bench.held_frequency(CASES / "pushing_garbled.dat", 1.4e-8, 1.5e-8)


def test_missing_core_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.main(["tt", str(tmp_path), "--core", str(tmp_path / "absent.spice")])

# ----------------------------------------------------------------------------
# test_model_measure.py    model bench measurements on known waveforms
# ----------------------------------------------------------------------------
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design import model_measure as measure  # noqa: E402

# benches/model.py shares its name with the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
VDD = 1.8


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------
def second_order(icp, kvco, r1, c1, ndiv=32):
    a = icp * kvco / ndiv
    omega2 = (a ** 2 * r1 ** 2 + math.sqrt(a ** 4 * r1 ** 4 + 4 * a ** 2 / c1 ** 2)) / 2
    omega = math.sqrt(omega2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r1 * c1))


def test_open_loop_matches_second_order_closed_form():
    fc, margin = measure.open_loop(1.0e-3, 130e6, 2700, 160e-12, 1e-18, 1e-3, 1e-18)
    want_fc, want_margin = second_order(1.0e-3, 130e6, 2700, 160e-12)
    assert fc == pytest.approx(want_fc, rel=1e-4)
    assert margin == pytest.approx(want_margin, abs=0.05)


def test_open_loop_follows_pump_current():
    low, _ = measure.open_loop(0.5e-3, 130e6, 2700, 160e-12, 5.7e-12, 1300, 1.7e-12)
    high, _ = measure.open_loop(1.0e-3, 130e6, 2700, 160e-12, 5.7e-12, 1300, 1.7e-12)
    assert 1.7 < high / low < 2.1


def test_open_loop_of_the_plan():
    # Icp 1.33 mA at code 8 and 120 MHz/V give 2.0 MHz and about 63 degrees;
    # a dynamic gain of 0.8 takes fc to about 1.6 MHz
    fc, margin = measure.open_loop(1.333e-3, 120e6, 2700, 160e-12, 5.72e-12, 1300, 1.72e-12)
    assert 1.95e6 < fc < 2.1e6
    assert 62 < margin < 66
    fc, _ = measure.open_loop(1.333e-3 * 0.8, 120e6, 2700, 160e-12, 5.72e-12, 1300, 1.72e-12)
    assert 1.58e6 < fc < 1.7e6


def test_open_loop_rejects_a_missing_value():
    with pytest.raises(measure.MeasureError):
        measure.open_loop(1e-3, 0, 2700, 160e-12, 5.7e-12, 1300, 1.7e-12)


# ----------------------------------------------------------------------------
# Tuning table
# ----------------------------------------------------------------------------
LEVELS = [0.35, 0.475, 0.6, 0.725, 0.85, 0.975, 1.1, 1.225, 1.35]
ROW = [3.0e9 + 100e6 * min(v - 0.35, 0.75) + 20e6 * max(v - 1.1, 0) for v in LEVELS]


def test_local_gain_reads_the_segment():
    assert measure.local_gain(LEVELS, ROW, 0.8) == pytest.approx(100e6)
    assert measure.local_gain(LEVELS, ROW, 1.2) == pytest.approx(20e6)
    assert measure.local_gain(LEVELS, ROW, 1.1) == pytest.approx(60e6)


def test_tuning_interpolates_and_extrapolates():
    assert measure.tuning(LEVELS, ROW, 0.6) == pytest.approx(3.025e9)
    assert measure.tuning(LEVELS, ROW, 0.30) == pytest.approx(2.995e9)
    with pytest.raises(measure.MeasureError):
        measure.tuning(LEVELS[::-1], ROW, 0.6)


def test_level_of_trim_codes():
    assert [measure.level(c) for c in (0, 7, 8, 15)] == [8, 15, 16, 30]
    with pytest.raises(measure.MeasureError):
        measure.level(16)


def test_trim_code_is_nearest_target():
    # 2574 / 160 = 16.1 units: code 8
    assert measure.trim_code(160.0, 2574) == 8
    # twice the difference wants half the current
    assert measure.trim_code(320.0, 2574) == 0
    # 25.7 units: code 13 (26) rather than code 12 (24)
    assert measure.trim_code(100.0, 2574) == 13
    with pytest.raises(measure.MeasureError):
        measure.trim_code(-5.0, 2574)


def test_trim_counts_of_a_straight_curve():
    # 100 MHz/V over 0.45 V is 45 MHz, 1.40625 MHz of fb for 8192 cycles
    counts = measure.trim_counts(LEVELS, ROW, 0.7, 0.225, 8192)
    assert counts == pytest.approx(45e6 / 32 * 8192 / 100e6)


# ----------------------------------------------------------------------------
# Logic levels and lock
# ----------------------------------------------------------------------------
def test_code_at_reads_bits_least_significant_first():
    t = np.linspace(0, 1e-6, 101)
    one = np.full_like(t, VDD)
    zero = np.zeros_like(t)
    assert measure.code_at(t, [one, zero, zero, zero], 0.5e-6, VDD) == 1
    assert measure.code_at(t, [zero, zero, zero, one], 0.5e-6, VDD) == 8
    with pytest.raises(measure.MeasureError):
        measure.code_at(t, [one * 0.5, zero, zero, zero], 0.5e-6, VDD)
    with pytest.raises(measure.MeasureError):
        measure.code_at(t, [one, zero, zero], 0.5e-6, VDD)


def test_lock_point_time_and_voltage():
    t = np.linspace(0, 10e-6, 10001)
    lock = np.where(t >= 6e-6, VDD, 0.0)
    vtune = 0.8 + 0.01 * (t / 1e-6)
    when, vctrl = measure.lock_point(t, lock, vtune, VDD, average=1e-6)
    assert when == pytest.approx(6e-6, abs=2e-9)
    assert vctrl == pytest.approx(0.855, abs=1e-4)


def test_lock_point_without_lock_fails():
    t = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.lock_point(t, np.zeros_like(t), np.full_like(t, 0.8), VDD)


def test_lock_point_rejects_garbled_samples():
    t = np.linspace(0, 10e-6, 1001)
    lock = np.where(t >= 6e-6, VDD, 0.0)
    vtune = np.full_like(t, 0.8)
    vtune[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lock_point(t, lock, vtune, VDD)


def cold_run(lock_at=None, fail_at=None, pfd_off_at=None, stop=10e-6):
    t = np.linspace(0, stop, 1001)
    def step(at, before, after):
        return np.where(t >= at, after, before) if at is not None else np.full_like(t, before)
    return (t, step(lock_at, 0.0, VDD), step(fail_at, 0.0, VDD),
            step(pfd_off_at, VDD, 0.0))


def test_cold_outcome_locked():
    assert measure.cold_outcome(*cold_run(lock_at=6e-6), VDD) == "locked"


def test_cold_outcome_failed_calibration_with_detector_off():
    assert measure.cold_outcome(*cold_run(fail_at=4e-6, pfd_off_at=4e-6), VDD) == "failed"


def test_cold_outcome_undecided_endings_fail():
    # no lock and no failure: the bound was too short or the logic hung
    with pytest.raises(measure.MeasureError):
        measure.cold_outcome(*cold_run(), VDD)
    # a failure that leaves the detector running is not an open loop
    with pytest.raises(measure.MeasureError):
        measure.cold_outcome(*cold_run(fail_at=4e-6), VDD)
    # lock and cal_fail together contradict each other
    with pytest.raises(measure.MeasureError):
        measure.cold_outcome(*cold_run(lock_at=6e-6, fail_at=8e-6), VDD)
    # cal_fail between the rails at the end
    t, lock, fail, pfd = cold_run(fail_at=4e-6, pfd_off_at=4e-6)
    with pytest.raises(measure.MeasureError):
        measure.cold_outcome(t, lock, fail * 0.5, pfd, VDD)


def test_cold_outcome_rejects_garbled_samples():
    t, lock, fail, pfd = cold_run(fail_at=4e-6, pfd_off_at=4e-6)
    fail[300] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cold_outcome(t, lock, fail, pfd, VDD)
    with pytest.raises(measure.MeasureError):
        measure.cold_outcome(t[:-1], lock, fail, pfd, VDD)


# ----------------------------------------------------------------------------
# Relock
# ----------------------------------------------------------------------------
def decay(settled=-10e-12, start=1e-9, tau=0.4e-6, enable=1.3e-6, stop=8e-6):
    t = np.linspace(0, stop, 80001)
    perr = np.where(t < enable, 0.0, settled + (start - settled) * np.exp(-(t - enable) / tau))
    return t, perr * 1e9


def test_relock_time_of_an_exponential():
    t, perr = decay()
    seconds, settled = measure.relock_time(t, perr, 1.3e-6, 0.3e-6)
    # |1 ns + 10 ps| e^(-x / 0.4 us) = 10 ps
    want = 1.0e-6 + 0.4e-6 * math.log(1.01e-9 / 10e-12)
    assert seconds == pytest.approx(want, abs=2e-9)
    assert settled == pytest.approx(-10e-12, abs=0.1e-12)


def test_relock_time_counts_a_late_excursion():
    t, perr = decay()
    perr[(t > 5.0e-6) & (t < 5.1e-6)] += 0.05
    seconds, _ = measure.relock_time(t, perr, 1.3e-6, 0.3e-6)
    assert seconds == pytest.approx(5.1e-6 - 0.3e-6, abs=2e-9)


def test_relock_time_fails_when_unsettled_or_events_missing():
    t, perr = decay(tau=3e-6)
    with pytest.raises(measure.MeasureError):
        measure.relock_time(t, perr, 1.3e-6, 0.3e-6)
    t, perr = decay()
    with pytest.raises(measure.MeasureError):
        measure.relock_time(t, perr, 0.2e-6, 0.3e-6)
    with pytest.raises(measure.MeasureError):
        measure.relock_time(t, perr, 9e-6, 0.3e-6)


# ----------------------------------------------------------------------------
# Register defaults
# ----------------------------------------------------------------------------
def test_register_defaults_of_the_logic():
    values = bench.register_defaults()
    assert values["vvar_wait"] == 32768
    assert values["search_window"] == 2048
    assert values["trim_window"] == 8192


def test_register_defaults_garbled_fails():
    with pytest.raises(bench.BenchError):
        bench.register_defaults(CASES / "wrap_regs_garbled.sv")
    with pytest.raises(bench.BenchError):
        bench.register_defaults(CASES / "no_such_file.sv")


def test_cold_cycles_cover_the_waits():
    values = bench.register_defaults()
    cycles = bench.cold_cycles(values)
    assert cycles > values["vvar_wait"] + (values["lock_windows"] + 2) * values["search_window"]
    longer = dict(values, vvar_wait=2 * values["vvar_wait"])
    assert bench.cold_cycles(longer) - cycles == values["vvar_wait"]


# ----------------------------------------------------------------------------
# Bench loop figures
# ----------------------------------------------------------------------------
def straight_fit(kvco=130e6):
    fit = json.loads((CASES / "fit_test_tt.json").read_text())
    fit["bands"] = {str(band): [3.1e9 + kvco * (v - 0.35) for v in fit["levels"]]
                    for band in range(16)}
    return fit


class Log:
    def write(self, text):
        pass


def test_top_of_window_equals_lock_anywhere_on_a_straight_curve():
    fit = straight_fit()
    registers = {"trim_window": 8192, "trim_target": 2574}
    top = bench.top_of_window(fit, 7, registers, Log())
    difference = measure.trim_counts(fit["levels"], fit["bands"]["7"], 0.8, fit["force_offset"], 8192)
    trim = measure.trim_code(difference, 2574)
    fc, _, kvco, _ = bench.loop_at(fit, 7, trim, 0.8)
    assert kvco == pytest.approx(130e6)
    assert top == pytest.approx(fc, rel=1e-6)


def test_top_of_window_is_lower_past_the_knee():
    fit = json.loads((CASES / "fit_test_tt.json").read_text())
    registers = {"trim_window": 8192, "trim_target": 2574}
    top = bench.top_of_window(fit, 7, registers, Log())
    fc, _, _, _ = bench.loop_at(fit, 7, 8, 0.85)
    assert top < 0.8 * fc

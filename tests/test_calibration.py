# ----------------------------------------------------------------------------
# test_calibration.py    band and trim codes from a fitted table
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import numpy as np
import pytest

from design import calibration

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [0.35 + 0.125 * k for k in range(9)]
KVCO = 130e6
BAND_STEP = 38e6


def linear_fit(top=3.4725e9, kvco=KVCO, offset=0.225, bands=range(16)):
    """Bands 38 MHz apart with a straight 130 MHz/V curve; band 7 reaches
    3.2 GHz at 0.80 V with the default top."""
    return {"vdd": 1.8, "levels": LEVELS, "force_offset": offset,
            "bands": {str(b): [top - b * BAND_STEP + kvco * (v - 0.85) for v in LEVELS]
                      for b in bands}}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_linear_table_by_hand():
    # centre tap 0.84375 V: band 7 counts 2052, band 8 2027, so band 7 stays
    # (8 x 21 > 3 x 25); residual -4 against a coarse difference of 37 puts
    # the tap one step down (6, 0.7875 V); the trim difference there is 150
    # and 16 x 150 = 2400 is nearest 2406, code 8
    result = calibration.calibrate(linear_fit())
    assert result.failed == ""
    assert result.visited[:4] == [8, 4, 6, 7]
    assert result.counts["pair_low"] == 2052 and result.counts["pair_high"] == 2027
    assert result.counts["residual"] == -4
    assert result.counts["coarse_diff"] == 37
    assert result.counts["trim_diff"] == 150
    assert (result.band, result.tap, result.trim) == (7, 6, 8)
    assert result.tap_voltage == pytest.approx(0.7875)
    assert calibration.lock_voltage(linear_fit(), 7) == pytest.approx(0.80, abs=1e-6)


def test_slower_neighbour_kept_when_lock_sits_just_above_the_centre():
    # band 8 reaches 3.2 GHz 20 mV above the centre tap, 0.07 of a band step
    top = 3.2e9 + 8 * BAND_STEP - KVCO * (0.84375 + 0.02 - 0.85)
    result = calibration.calibrate(linear_fit(top=top))
    assert result.band == 8 and result.tap == 7 and result.failed == ""


def test_faster_band_kept_when_the_slower_locks_high():
    # band 8 would lock 0.2 V above the centre, past 3/8 of a band step
    top = 3.2e9 + 8 * BAND_STEP - KVCO * (0.84375 + 0.2 - 0.85)
    result = calibration.calibrate(linear_fit(top=top))
    assert result.band == 7 and result.tap < 7


def test_trim_follows_the_gain():
    # a lower oscillator gain gives a smaller count difference and a higher
    # level, whose product stays within a level step of the target
    levels = []
    for scale in (1.0, 0.75, 0.6):
        result = calibration.calibrate(linear_fit(kvco=KVCO * scale))
        level, difference = calibration.level(result.trim), result.counts["trim_diff"]
        assert difference == pytest.approx(150 * scale, abs=1.5)
        step = 2 * difference if result.trim >= 8 else difference
        assert abs(level * difference - calibration.TRIM_TARGET) <= step / 2
        levels.append(level)
    assert levels == sorted(levels) and levels[-1] > levels[0]


def test_fit_of_the_tt_run():
    fit = json.loads((CASES / "loop_fit_tt.json").read_text())
    result = calibration.calibrate(fit)
    assert (result.band, result.trim, result.tap) == (7, 8, 7)
    assert calibration.lock_voltage(fit, 7) == pytest.approx(0.828, abs=0.002)


def test_levels_of_the_trim_codes():
    assert [calibration.level(code) for code in (0, 7, 8, 9, 15)] == [8, 15, 16, 18, 30]


@pytest.mark.parametrize("values, index", [([3, 1, 2], 1), ([2, 1, 3], 1), ([1, 2, 1], 0)])
def test_nearest_keeps_the_first_smallest(values, index):
    assert calibration.nearest(values) == index


# ----------------------------------------------------------------------------
# Failures the logic flags
# ----------------------------------------------------------------------------
def test_target_above_every_band_fails():
    result = calibration.calibrate(linear_fit(top=3.0e9))
    assert result.failed and result.band == 1


def test_target_below_every_band_fails():
    result = calibration.calibrate(linear_fit(top=3.2e9 + 16 * BAND_STEP + 0.2e9))
    assert result.failed


def test_trim_out_of_range_fails():
    assert calibration.calibrate(linear_fit(kvco=KVCO / 8)).failed


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
def test_missing_band_raises():
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(linear_fit(bands=[0, 1, 2, 3]))


@pytest.mark.parametrize("key", ["vdd", "levels", "bands", "force_offset"])
def test_missing_key_raises(key):
    fit = linear_fit()
    del fit[key]
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(fit)


def test_garbled_table_raises():
    fit = linear_fit()
    fit["bands"]["8"][3] = float("nan")
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(fit)
    fit = linear_fit()
    fit["bands"]["8"] = fit["bands"]["8"][:5]
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(fit)
    with pytest.raises(calibration.CalibrationError):
        calibration.calibrate(linear_fit(offset=-0.2))


def test_lock_outside_the_table_raises():
    with pytest.raises(calibration.CalibrationError):
        calibration.lock_voltage(linear_fit(), 0)


# ----------------------------------------------------------------------------
# Constants of the logic
# ----------------------------------------------------------------------------
def test_constants_match_the_logic():
    regs = (ROOT / "rtl" / "wrap_regs.sv").read_text()
    seq = (ROOT / "rtl" / "wrap_seq.sv").read_text()

    def value(text, name):
        match = re.search(rf"\b{name}\s*=\s*(?:16'd)?(\d+)", text)
        assert match, f"{name} not found"
        return int(match.group(1))

    assert value(regs, "SEARCH_WINDOW_DEFAULT") == calibration.SEARCH_WINDOW
    assert value(regs, "TRIM_WINDOW_DEFAULT") == calibration.TRIM_WINDOW
    assert value(regs, "TRIM_TARGET_DEFAULT") == calibration.TRIM_TARGET
    assert value(seq, "NEIGHBOUR_NUM") == calibration.NEIGHBOUR_NUM
    assert value(seq, "NEIGHBOUR_DEN") == calibration.NEIGHBOUR_DEN
    assert value(seq, "OFFSET_TAPS") == calibration.OFFSET_TAPS
    assert value(seq, "STEP_LIMIT_SHIFT") == calibration.STEP_LIMIT_SHIFT
    assert re.search(r"CENTRE_TAP\s*=\s*4'd7", seq)

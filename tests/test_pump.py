# ----------------------------------------------------------------------------
# test_pump.py    pump measurements and the committed trim ladder
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from design import pump

CASES = Path(__file__).resolve().parent / "cases"
TT_RESULT = CASES / "cp_codes_tt.txt"


# ----------------------------------------------------------------------------
# Trim ladder at tt
# ----------------------------------------------------------------------------

def test_trim_ladder_of_tt_run():
    currents = pump.code_currents(pump.read_figures(TT_RESULT))
    ladder = pump.trim_ladder(currents)
    assert ladder["monotonic"]
    assert ladder["ratio"] >= 3.5
    assert ladder["max_step"] <= 0.125
    assert 1.33 * 0.95 <= currents[8] <= 1.33 * 1.05


def test_trim_ladder_known_answer():
    ideal = [(8 + (code & 7)) * (1 + (code >> 3)) for code in range(16)]
    ladder = pump.trim_ladder(ideal)
    assert ladder["ratio"] == pytest.approx(3.75)
    assert ladder["max_step"] == pytest.approx(0.125)
    assert ladder["monotonic"]


def test_trim_ladder_plain_binary_fails_the_span():
    ladder = pump.trim_ladder(range(1, 17))
    assert ladder["ratio"] == pytest.approx(16)
    assert ladder["max_step"] == pytest.approx(1.0)


def test_trim_ladder_catches_a_swapped_pair():
    ideal = [(8 + (code & 7)) * (1 + (code >> 3)) for code in range(16)]
    ideal[7], ideal[8] = ideal[8], ideal[7]
    assert not pump.trim_ladder(ideal)["monotonic"]


@pytest.mark.parametrize("values", [list(range(1, 16)), [1.0] * 15 + [float("nan")],
                                    [0.0] + list(range(1, 16))])
def test_trim_ladder_rejects_bad_input(values):
    with pytest.raises(pump.PumpError):
        pump.trim_ladder(values)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def test_mismatch_sign_and_size():
    assert pump.worst_mismatch([1.1], [0.9]) == pytest.approx(0.2)
    assert pump.worst_mismatch([0.9], [1.1]) == pytest.approx(-0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_picks_the_worst_in_either_order(order):
    up = [1.00, 1.02, 0.94][::order]
    dn = [1.00, 1.00, 1.00][::order]
    assert pump.worst_mismatch(up, dn) == pytest.approx(-0.06 / 0.97)


def test_mismatch_rejects_unequal_lengths():
    with pytest.raises(pump.PumpError):
        pump.worst_mismatch([1.0, 1.0, 1.0], [1.0, 1.0])


# ----------------------------------------------------------------------------
# Output range
# ----------------------------------------------------------------------------

def linear_pump(volts, slope_up, slope_dn):
    return 1e-3 * (1 + slope_up * (volts - 0.8)), 1e-3 * (1 + slope_dn * (volts - 0.8))


def test_range_known_answer_drift():
    volts = np.linspace(0.1, 1.7, 161)
    up, dn = linear_pump(volts, -0.1, 0.0)
    low, high = pump.output_range(volts, up, dn, 0.8, 0.05)
    # drift sets the low end, mismatch over the mean the high end
    assert low == pytest.approx(0.3, abs=2e-3)
    assert high == pytest.approx(0.8 + 0.05 / 0.1025, abs=2e-3)


def test_range_known_answer_mismatch():
    volts = np.linspace(0.1, 1.7, 161)
    up, dn = linear_pump(volts, -0.06, 0.06)
    low, high = pump.output_range(volts, up, dn, 0.8, 0.05)
    assert low == pytest.approx(0.8 - 0.05 / 0.12, abs=2e-3)
    assert high == pytest.approx(0.8 + 0.05 / 0.12, abs=2e-3)


@pytest.mark.parametrize("slopes", [(-0.2, 0.0), (0.0, -0.2)])
def test_range_either_side_limits(slopes):
    volts = np.linspace(0.1, 1.7, 161)
    up, dn = linear_pump(volts, *slopes)
    low, high = pump.output_range(volts, up, dn, 0.8, 0.05)
    assert 0.54 < low < 0.56 and 1.04 < high < 1.06


def test_range_catches_a_collapse_at_the_rail():
    volts = np.linspace(0.1, 1.7, 161)
    up, dn = linear_pump(volts, 0.0, 0.0)
    up = np.where(volts > 1.2, 0.5e-3, up)
    low, high = pump.output_range(volts, up, dn, 0.8, 0.05)
    assert low == pytest.approx(0.1) and 1.19 <= high <= 1.21


def test_range_rejects_garbled_sweep():
    volts = np.linspace(0.1, 1.7, 161)
    up, dn = linear_pump(volts, 0.0, 0.0)
    with pytest.raises(pump.PumpError):
        pump.output_range(volts[::-1], up, dn)
    with pytest.raises(pump.PumpError):
        pump.output_range(volts, up[:-1], dn)
    with pytest.raises(pump.PumpError):
        pump.output_range(volts, up, dn, mid=1.9)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def test_settling_of_an_exponential():
    time = np.linspace(0, 10e-6, 20001)
    tau = 1e-6
    value = np.where(time < 1e-6, 0.0, 0.2 * (1 - np.exp(-(time - 1e-6) / tau)))
    settled = pump.settling_time(time, value, 0.2, 2e-3, 1e-6)
    assert settled == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settling_of_a_falling_step():
    time = np.linspace(0, 10e-6, 20001)
    value = 0.5 - 0.3 * (1 - np.exp(-time / 0.5e-6))
    settled = pump.settling_time(time, value, 0.2, 3e-3, 0.0)
    assert settled == pytest.approx(0.5e-6 * np.log(100), rel=1e-3)


def test_settling_fails_when_unsettled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(pump.PumpError):
        pump.settling_time(time, time * 1e6, 0.2, 1e-3, 0.0)


# ----------------------------------------------------------------------------
# Figure files
# ----------------------------------------------------------------------------

def test_figures_read(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("# generated\nicp_code0_ma = 0.66\nrange_low_v = 3.5e-01\n")
    assert pump.read_figures(path) == {"icp_code0_ma": 0.66, "range_low_v": 0.35}


@pytest.mark.parametrize("text", ["icp_code0_ma = 0.6.6\n", "icp_code0_ma 0.66\n",
                                  "icp_code0_ma = nan\n", "# only a comment\n"])
def test_figures_garbled_fail(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(pump.PumpError):
        pump.read_figures(path)


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.read_figures(tmp_path / "absent.txt")


def test_code_currents_missing_code_fails():
    figures = {f"icp_code{code}_ma": 1.0 for code in range(15)}
    with pytest.raises(pump.PumpError):
        pump.code_currents(figures)

# ----------------------------------------------------------------------------
# test_trim_temperature.py    trim held across the temperature range
# ----------------------------------------------------------------------------
import copy
import io
import json
from pathlib import Path

import numpy as np
import pytest

from design import trim_temperature as trim
from design.fitting import FitError

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [round(0.35 + 0.125 * k, 4) for k in range(9)]
BOUNDS = {"bandwidth": (1.6, 2.4), "phase_margin": (55, None), "cold_start_vctrl": (0.4, 1.3)}


def straight_fit(lock, slope=130e6, vmin=0.3, vmax=1.4):
    """Fit whose band 5 reaches 3.2 GHz at lock with the given K_vco."""
    row = [3.2e9 + slope * (level - lock) for level in LEVELS]
    return {"levels": LEVELS, "bands": {"5": row}, "vmin": vmin, "vmax": vmax}


def good_run(**changes):
    run = {"name": "ss_-40_to_125", "outcome": "locked", "band": 2, "trim": 6, "tap": 7,
           "vctrl_before": 0.85, "vctrl_after": 0.95, "bandwidth_mhz_before": 2.0,
           "bandwidth_mhz_after": 1.9, "phase_margin_deg_before": 63.0,
           "phase_margin_deg_after": 62.0, "relock_us": 2.4, "vctrl_relock": 0.951}
    return run | changes


# ----------------------------------------------------------------------------
# Lock point at the run end
# ----------------------------------------------------------------------------
def test_held_lock_known_answer():
    assert trim.held_lock(straight_fit(0.85), 5) == pytest.approx(0.85, abs=1e-9)
    assert trim.held_lock(straight_fit(1.1), 5) == pytest.approx(1.1, abs=1e-9)


def test_held_lock_follows_the_band_down_in_frequency():
    slower = straight_fit(0.85)
    slower["bands"]["5"] = [f - 26e6 for f in slower["bands"]["5"]]
    assert trim.held_lock(slower, 5) == pytest.approx(0.85 + 26e6 / 130e6, abs=1e-9)


def test_held_lock_outside_the_table_or_pump_range_is_none():
    assert trim.held_lock(straight_fit(1.5), 5) is None
    assert trim.held_lock(straight_fit(0.2), 5) is None
    assert trim.held_lock(straight_fit(1.2, vmax=1.15), 5) is None
    assert trim.held_lock(straight_fit(0.5, vmin=0.55), 5) is None


def test_held_lock_missing_band_fails():
    with pytest.raises(trim.TrimError, match="no band 6"):
        trim.held_lock(straight_fit(0.85), 6)


def test_held_lock_garbled_band_fails():
    falling = straight_fit(0.85)
    falling["bands"]["5"] = falling["bands"]["5"][::-1]
    with pytest.raises(FitError):
        trim.held_lock(falling, 5)
    broken = straight_fit(0.85)
    broken["bands"]["5"][3] = float("nan")
    with pytest.raises(FitError):
        trim.held_lock(broken, 5)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def test_limits_from_the_locked_rows():
    assert trim.limits() == BOUNDS


def test_limits_missing_file_or_row_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.limits(tmp_path / "wrap.limits.toml")
    path = tmp_path / "short.limits.toml"
    path.write_text('[[spec]]\nname = "bandwidth"\nmin = 1.6\nmax = 2.4\n')
    with pytest.raises(trim.TrimError, match="phase_margin"):
        trim.limits(path)


def test_verdict_passes_a_run_within_the_rows():
    assert trim.verdict(good_run(), BOUNDS) == []


@pytest.mark.parametrize("changes, words", [
    ({"bandwidth_mhz_after": 2.45}, "bandwidth 2.450 MHz after"),
    ({"bandwidth_mhz_after": 1.55}, "bandwidth 1.550 MHz after"),
    ({"bandwidth_mhz_before": 1.2}, "bandwidth 1.200 MHz before"),
    ({"phase_margin_deg_after": 54.9}, "phase_margin 54.900 deg after"),
    ({"phase_margin_deg_before": 50.0}, "phase_margin 50.000 deg before"),
    ({"vctrl_before": 1.35}, "trim end outside the lock window"),
    ({"vctrl_after": None}, "no longer reaches"),
    ({"relock_us": None}, "did not settle"),
    ({"outcome": "failed"}, "did not lock"),
    ({"vctrl_relock": 0.97}, "relock settles at 0.970 V"),
    ({"vctrl_relock": 0.93}, "relock settles at 0.930 V"),
    ({"vctrl_relock": None}, "relock settles at - V"),
])
def test_verdict_misses(changes, words):
    misses = trim.verdict(good_run(**changes), BOUNDS)
    assert any(words in miss for miss in misses), misses


def test_verdict_missing_figure_fails():
    run = good_run()
    del run["phase_margin_deg_after"]
    assert trim.verdict(run, BOUNDS)


def test_verdict_holds_lock_outside_the_window_when_relock_settles():
    assert trim.verdict(good_run(vctrl_after=1.34, vctrl_relock=1.342), BOUNDS) == []
    assert trim.verdict(good_run(vctrl_after=1.34, relock_us=None), BOUNDS)


def test_worst_in_both_orders():
    runs = [good_run(name="a", bandwidth_mhz_after=1.7), good_run(name="b", bandwidth_mhz_after=2.3)]
    for order in (runs, runs[::-1]):
        assert trim.worst(order, "bandwidth_mhz_after") == ((1.7, "a"), (2.3, "b"))


def test_worst_without_figures_fails():
    with pytest.raises(trim.TrimError):
        trim.worst([good_run(bandwidth_mhz_after=None)], "bandwidth_mhz_after")


# ----------------------------------------------------------------------------
# Settled control voltage
# ----------------------------------------------------------------------------
def test_settled_mean_known_answer():
    t = np.linspace(0, 6e-6, 601)
    vtune = np.where(t < 5e-6, 0.6, 0.9)
    assert trim.settled_mean(t, vtune, 1e-6) == pytest.approx(0.9, abs=1e-9)
    assert trim.settled_mean(t, 0.5 + 1e5 * t, 2e-6) == pytest.approx(0.5 + 1e5 * 5e-6, abs=2e-3)


def test_settled_mean_garbled_fails():
    t = np.linspace(0, 6e-6, 601)
    vtune = np.full_like(t, 0.9)
    vtune[-3] = np.nan
    with pytest.raises(trim.TrimError):
        trim.settled_mean(t, vtune, 1e-6)
    with pytest.raises(trim.TrimError):
        trim.settled_mean(t[:50], vtune[:50], 1e-6)
    with pytest.raises(trim.TrimError):
        trim.settled_mean(t[::-1], np.full_like(t, 0.9), 1e-6)


# ----------------------------------------------------------------------------
# One run, with the simulations replaced
# ----------------------------------------------------------------------------
@pytest.fixture
def ends():
    cold = json.loads((CASES / "fit_tt.json").read_text())
    hot = copy.deepcopy(cold)
    hot["iunit"] *= 1.2
    hot["bands"] = {band: [f - 30e6 for f in row] for band, row in hot["bands"].items()}
    return cold, hot


def test_cross_takes_codes_from_the_trim_end_and_gain_from_the_run_end(ends, tmp_path, monkeypatch):
    cold, hot = ends
    lock = trim.held_lock(cold, 6)

    def cold_start(fit, registers, folder, osdi, library, log):
        assert fit is cold
        return {"outcome": "locked", "band": 6, "trim": 8, "tap": 7, "vctrl": lock}

    def relock(fit, codes, folder, osdi, library, log):
        assert fit is hot and codes["trim"] == 8
        raise trim.model_bench.BenchError("the phase error has not settled")

    monkeypatch.setattr(trim.model_bench, "cold_start", cold_start)
    monkeypatch.setattr(trim.model_bench, "relock", relock)
    run = trim.cross(cold, hot, "tt_-40_to_125", tmp_path, {}, None, None, io.StringIO())

    moved = trim.held_lock(hot, 6)
    assert moved > lock
    assert run["vctrl_before"] == lock and run["vctrl_after"] == moved
    fc, margin, kvco, icp = trim.model_bench.loop_at(hot, 6, 8, moved)
    assert run["bandwidth_mhz_after"] == pytest.approx(fc / 1e6)
    assert run["phase_margin_deg_after"] == pytest.approx(margin)
    assert run["icp_ua_after"] == pytest.approx(1.2 * run["icp_ua_before"])
    fc, margin, kvco, icp = trim.model_bench.loop_at(cold, 6, 8, lock)
    assert run["bandwidth_mhz_before"] == pytest.approx(fc / 1e6)
    assert run["relock_us"] is None
    assert any("did not settle" in miss for miss in trim.verdict(run, BOUNDS))


def test_cross_failed_calibration_is_a_miss(ends, tmp_path, monkeypatch):
    cold, hot = ends
    monkeypatch.setattr(trim.model_bench, "cold_start",
                        lambda *args: {"outcome": "failed", "band": 0, "trim": 8, "tap": 7,
                                       "vctrl": None})
    run = trim.cross(cold, hot, "ff_-40_to_125", tmp_path, {}, None, None, io.StringIO())
    assert trim.verdict(run, BOUNDS) == ["calibration at the trim end did not lock"]


def test_read_fit_missing_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="missing fit"):
        trim.read_fit("ss", -40, tmp_path)

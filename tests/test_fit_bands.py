# ----------------------------------------------------------------------------
# test_fit_bands.py    full and coarse band stairs of the model fit
# ----------------------------------------------------------------------------
import json
import re
from pathlib import Path

import numpy as np
import pytest

from design import calibration, fitting, spice, tuning
from design.fitting import FitError
from model import fit

LEVELS = fit.LEVELS
KVCO = 130e6
BAND_STEP = 38e6
CORNER = {"vdd": 1.8, "levels": LEVELS, "force_offset": 0.225}
CASES = Path(__file__).resolve().parent / "cases"


def linear_table(top=3.4725e9):
    """Bands 38 MHz apart on a straight 130 MHz/V curve; band 7 reaches
    3.2 GHz at 0.80 V with the default top."""
    return {band: [top - band * BAND_STEP + KVCO * (level - 0.85) for level in LEVELS]
            for band in range(16)}


def top_for(band, volts):
    """Top of the linear table at which band reaches 3.2 GHz at volts."""
    return 3.2e9 + band * BAND_STEP - KVCO * (volts - 0.85)


def measure_in_order(table):
    """Bands in the order that the plan asks for their full stair, and the
    codes that calibration ends on."""
    rows, asked = {}, []
    while True:
        wanted, codes = fitting.next_band(CORNER, rows)
        if wanted is None:
            return asked, codes
        assert wanted not in rows
        asked.append(wanted)
        rows[wanted] = table[wanted]


# ----------------------------------------------------------------------------
# Bands that calibration reads
# ----------------------------------------------------------------------------

def test_search_path_of_the_linear_table():
    # band 8 counts 2027 at the centre tap, below the 2048 target, so the
    # search goes down to 4, up to 6 and 7, and pairs 7 with 8
    asked, codes = measure_in_order(linear_table())
    assert asked == [8, 4, 6, 7]
    assert codes.band == 7 and codes.failed == ""
    assert fitting.full_bands(codes) == [4, 6, 7, 8]


def test_search_path_above_the_middle_band():
    # band 11 locks at the centre tap, so band 8 is fast enough and the
    # search goes up
    asked, codes = measure_in_order(linear_table(top_for(11, 0.84375)))
    assert asked == [8, 12, 10, 11]
    assert codes.band == 11
    assert fitting.full_bands(codes) == [8, 10, 11, 12]


@pytest.mark.parametrize("lock, band, full", [
    (0.84375 + 0.02, 8, [4, 6, 7, 8, 9]),       # slower band of the pair kept
    (0.84375 + 0.20, 7, [4, 6, 7, 8]),          # faster band of the pair kept
])
def test_neighbours_of_either_band_of_the_pair(lock, band, full):
    asked, codes = measure_in_order(linear_table(top_for(8, lock)))
    assert codes.band == band and codes.failed == ""
    assert fitting.full_bands(codes) == full
    assert set(asked) <= set(full)


@pytest.mark.parametrize("band, full", [(0, [0, 1]), (15, [12, 14, 15])])
def test_neighbours_stop_at_the_end_bands(band, full):
    asked, codes = measure_in_order(linear_table(top_for(band, 0.80)))
    assert codes.band == band and codes.failed == ""
    assert fitting.full_bands(codes) == sorted(set(asked) | set(full))
    assert -1 not in fitting.full_bands(codes) and 16 not in fitting.full_bands(codes)


@pytest.mark.parametrize("shift", np.linspace(-0.6e9, 0.6e9, 41))
def test_plan_reads_what_calibration_reads_on_the_whole_table(shift):
    table = linear_table(3.4725e9 + shift)
    asked, codes = measure_in_order(table)
    whole = calibration.calibrate({**CORNER, "bands": {str(b): row for b, row in table.items()}})
    assert set(asked) == set(whole.visited)
    assert (codes.band, codes.trim, codes.tap, codes.failed) == \
        (whole.band, whole.trim, whole.tap, whole.failed)


def test_plan_of_a_table_outside_every_band_still_ends():
    asked, codes = measure_in_order(linear_table(top_for(0, 1.8)))
    assert codes.failed
    assert set(asked) <= set(fitting.full_bands(codes))


@pytest.mark.parametrize("damage", ["nan", "short", "code"])
def test_garbled_band_row_fails(damage):
    rows = {8: linear_table()[8]}
    if damage == "nan":
        rows[8] = rows[8][:4] + [np.nan] + rows[8][5:]
    elif damage == "short":
        rows[8] = rows[8][:-1]
    else:
        rows[16] = rows.pop(8)
    with pytest.raises(FitError):
        fitting.next_band(CORNER, rows)


def test_calibration_error_that_is_not_a_missing_band_fails():
    with pytest.raises(FitError, match="measured bands"):
        fitting.next_band({**CORNER, "force_offset": -0.2}, {8: linear_table()[8]})


# ----------------------------------------------------------------------------
# Plan of the fit's jobs
# ----------------------------------------------------------------------------

def test_band_plan_queues_the_search_path_then_the_rest():
    table, lines = linear_table(), []
    plan = fit.BandPlan(runs=None, vdd=1.8, note=lines.append)
    done = {}
    assert plan.follow("pump_dc", done) == {}
    done["force"] = {"plus": 0.225}
    queued = []
    more = plan.follow("force", done)
    while not any(name.startswith("coarse") for name in more):
        assert len(more) == 1
        (name, (cost, _)), = more.items()
        assert cost > max(fit.COST.values())
        queued.append(name)
        band = int(name.split()[-1])
        done[name] = {"table": table[band]}
        more = plan.follow(name, done)
    assert queued == ["band 8", "band 4", "band 6", "band 7"]
    assert sorted(more) == sorted(f"coarse band {band}" for band in range(16)
                                  if band not in (4, 6, 7, 8))
    assert plan.follow("coarse band 0", done) == {}
    assert lines == ["fit: calibration reads bands 4, 6 to 8 and ends on band 7, "
                     "full stair on bands 4, 6 to 8"]


def test_band_plan_adds_the_neighbour_that_calibration_never_read():
    table = linear_table(top_for(8, 0.84375 + 0.02))
    plan = fit.BandPlan(runs=None, vdd=1.8, note=lambda line: None)
    done = {"force": {"plus": 0.225}}
    more = plan.follow("force", done)
    while "band 9" not in more:
        name, = more
        done[name] = {"table": table[int(name.split()[-1])]}
        more = plan.follow(name, done)
    assert "coarse band 9" not in more and "coarse band 5" in more


def measured(table, full):
    rows = {}
    for band, row in table.items():
        points = range(9) if band in full else (0, 8)
        rows[band] = {"table": row, "vtune": [LEVELS[k] - 0.005 for k in points],
                      "freq": [row[k] for k in points]}
    return rows


def test_source_names_the_full_and_coarse_bands():
    text = fit.stairs_source(measured(linear_table(), [4, 6, 7, 8]), [4, 6, 7, 8],
                             {"vdd": 1.8, "force_offset": 0.225})
    assert "full stair of 9 levels on bands 4, 6 to 8" in text
    assert "calibration reads bands 4, 6 to 8 and ends on band 7" in text
    assert "coarse stair at 0.35, 1.35 V on bands 0 to 3, 5, 9 to 15" in text
    assert "within 5.0 mV" in text


def test_source_of_a_table_that_calibration_reads_coarse_fails():
    with pytest.raises(FitError, match="coarse stair"):
        fit.stairs_source(measured(linear_table(), [4, 6, 7]), [4, 6, 7],
                          {"vdd": 1.8, "force_offset": 0.225})


@pytest.mark.parametrize("bands, text", [
    ([0, 1, 2, 3, 9, 10, 11, 12, 13, 14, 15], "0 to 3, 9 to 15"),
    ([8, 4, 6, 7], "4, 6 to 8"), ([5, 6], "5, 6"), ([15], "15"), ([], "none")])
def test_band_list(bands, text):
    assert fit.band_list(bands) == text


# ----------------------------------------------------------------------------
# Job queue
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("names", [("short", "long", "middle"), ("middle", "long", "short"),
                                   ("long", "short", "middle")])
def test_queue_starts_the_costliest_first(names):
    order = []

    def job(name):
        return lambda: order.append(name) or name

    costs = {"short": 1, "long": 30, "middle": 5}
    jobs = {name: (costs[name], job(name)) for name in names}
    done = fit.run_jobs(jobs, 1)
    assert order == ["long", "middle", "short"]
    assert done == {"short": "short", "long": "long", "middle": "middle"}


def test_queue_takes_follow_up_jobs_ahead_of_cheaper_ones():
    order = []

    def follow(name, done):
        return {"next": (50, lambda: order.append("next"))} if name == "long" else {}

    jobs = {"short": (1, lambda: order.append("short")), "long": (30, lambda: order.append("long"))}
    fit.run_jobs(jobs, 1, follow)
    assert order == ["long", "next", "short"]


def test_queue_refuses_a_job_twice():
    with pytest.raises(FitError, match="twice"):
        fit.run_jobs({"a": (1, lambda: 1)}, 2, lambda name, done: {"a": (1, lambda: 1)})


def test_failed_job_fails_the_queue():
    def broken():
        raise spice.SpiceError("band08: ngspice failed")

    with pytest.raises(spice.SpiceError, match="band08"):
        fit.run_jobs({"band 8": (1, broken), "cin": (1, lambda: 1.0)}, 2)


@pytest.mark.parametrize("text, count", [(None, 2), ("4", 4), ("1", 1)])
def test_job_count_from_the_environment(monkeypatch, text, count):
    if text is None:
        monkeypatch.delenv("WRAP_JOBS", raising=False)
    else:
        monkeypatch.setenv("WRAP_JOBS", text)
    assert fit.job_count() == count


@pytest.mark.parametrize("text", ["0", "-2", "two", "", "2.5"])
def test_garbled_job_count_fails(monkeypatch, text):
    monkeypatch.setenv("WRAP_JOBS", text)
    with pytest.raises(FitError, match="WRAP_JOBS"):
        fit.job_count()


# ----------------------------------------------------------------------------
# Coarse stair
# ----------------------------------------------------------------------------

def test_full_stair_is_the_vco_bench_stair():
    assert fit.vco.stair() == fit.vco.stair(fit.vco.FULL)
    windows = fit.vco.windows()
    assert len(windows) == 9
    assert windows[0] == pytest.approx((10e-9, 14e-9))
    assert windows[1] == pytest.approx((19.7e-9, 23.7e-9))
    assert windows[-1][1] == pytest.approx(91.6e-9)


def test_coarse_windows_sit_at_the_end_of_each_level():
    assert fit.COARSE.levels == (0.35, 1.35)
    windows = fit.vco.windows(fit.COARSE)
    assert np.ravel(windows) == pytest.approx([4e-9, 8e-9, 17.2e-9, 21.2e-9])
    points = fit.vco.stair(fit.COARSE)
    for (start, stop), level in zip(windows, fit.COARSE.levels):
        flat = [t for t, v in points if v == level]
        assert flat[0] <= start and stop == pytest.approx(flat[1])


def line(volts):
    return 3.1e9 + 120e6 * (np.asarray(volts) - 0.35)


def fake_run(stop_fraction=1.0, amplitude=0.5, write=True):
    """Stand-in for ngspice that writes the stair deck's wrdata file: a sine
    whose frequency follows the deck's own vtune PWL on line()."""

    def run(deck, workdir, name, expect=()):
        values = [float(x) for x in re.search(r"pwl\(([^)]*)\)", deck).group(1).split()]
        times, volts = np.array(values[0::2]), np.array(values[1::2])
        t = np.arange(0.0, times[-1] * stop_fraction, 2e-12)
        vtune = np.interp(t, times, volts)
        phase = 2 * np.pi * np.cumsum(line(vtune)) * 2e-12
        data = re.search(r"wrdata (\S+)", deck).group(1)
        if write:
            np.savetxt(workdir / data, np.column_stack([t, amplitude * np.sin(phase), vtune]))
        return {"ivdd": -6e-3}, ""
    return run


def runs_in(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    return fit.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)


@pytest.mark.parametrize("shape, points", [(fit.COARSE, 2), (fit.vco.FULL, 9)])
def test_band_table_of_a_known_line(monkeypatch, tmp_path, shape, points):
    monkeypatch.setattr(spice, "run", fake_run())
    result = fit.band_table(runs_in(tmp_path), 3, shape)
    assert len(result["vtune"]) == points
    assert result["vtune"] == pytest.approx(list(shape.levels), abs=1e-9)
    assert result["table"] == pytest.approx(line(LEVELS), rel=2e-5)


@pytest.mark.parametrize("damage, error", [
    ({"stop_fraction": 0.8}, tuning.TuningError),
    ({"amplitude": 0.05}, tuning.TuningError),
    ({"write": False}, spice.SpiceError)])
def test_missing_or_garbled_band_result_fails(monkeypatch, tmp_path, damage, error):
    monkeypatch.setattr(spice, "run", fake_run(**damage))
    with pytest.raises(error):
        fit.band_table(runs_in(tmp_path), 3, fit.COARSE)


def test_table_marks_the_coarse_bands():
    result = json.loads((CASES / "fit_tt.json").read_text())
    for band in ("0", "15"):
        points = result["measured_bands"][band]
        points["vtune"], points["freq"] = points["vtune"][::8], points["freq"][::8]
    text = fit.table(result)
    assert text.count("(coarse stair)") == 2
    assert text.count("vco kvco_b") == 14


# ----------------------------------------------------------------------------
# Pump gain from one reference
# ----------------------------------------------------------------------------

PUMP_PHASES = np.array([-30, -10, 10, 30]) * 1e-12


def pump_runs(scale):
    """pump_offset's charges and cp's Icp on the bias block, with the bias
    block's current scaled."""
    icp = 1.33e-3 * scale
    charge = {"phases": PUMP_PHASES, "charges": 0.8 * icp * (PUMP_PHASES - 4e-12)}
    return charge, {"icp": icp, "iref": 83e-6 * scale}


def test_pump_gain_known_answer():
    gain, zero = fit.pump_terms(*pump_runs(1.0))
    assert gain == pytest.approx(0.8)
    assert zero == pytest.approx(4e-12)


@pytest.mark.parametrize("scale", [0.898, 1.073, 0.5])
def test_pump_gain_does_not_follow_the_reference_current(scale):
    gain, zero = fit.pump_terms(*pump_runs(scale))
    assert gain == pytest.approx(fit.pump_terms(*pump_runs(1.0))[0], rel=1e-9)
    assert zero == pytest.approx(4e-12)


def test_pump_gain_follows_the_charge_alone():
    charge, unit = pump_runs(1.0)
    charge["charges"] = 2 * charge["charges"]
    assert fit.pump_terms(charge, unit)[0] == pytest.approx(1.6)

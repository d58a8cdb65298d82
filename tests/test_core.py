# ----------------------------------------------------------------------------
# test_core.py    drawn core bench measurements
# ----------------------------------------------------------------------------
import importlib
from pathlib import Path

import numpy as np
import pytest

from design import core_measure, spice, tuning

CASES = Path(__file__).resolve().parent / "cases"
WINDOWS = [(10e-9, 14e-9), (24.2e-9, 28.2e-9)]
BANDS = range(3)


def write_sweep(path, top_ghz, bottom_ghz, amp=0.6, top=1.35, bottom=0.35):
    """wrdata file of one band: top_ghz at the top level, then bottom_ghz."""
    t = np.arange(0.0, 28.2e-9, 5e-12)
    phase = np.where(t < 14.1e-9, 2 * np.pi * top_ghz * 1e9 * t,
                     2 * np.pi * top_ghz * 1e9 * 14.1e-9
                     + 2 * np.pi * bottom_ghz * 1e9 * (t - 14.1e-9))
    vtune = np.where(t < 14.1e-9, top, bottom)
    np.savetxt(path, np.column_stack([t, amp * np.sin(phase), vtune]))
    return path


def curves(top_by_band, bottom=2.9):
    return {band: (np.array([1.35, 0.35]), np.array([freq, bottom]), np.array([0.6, 0.6]))
            for band, freq in top_by_band.items()}


# ----------------------------------------------------------------------------
# One band's file
# ----------------------------------------------------------------------------
def test_known_sine_gives_its_frequency(tmp_path):
    rows = core_measure.band_points(write_sweep(tmp_path / "b.dat", 3.4, 3.0), 5,
                                    WINDOWS, 0.2)
    assert [row[0] for row in rows] == [5, 5]
    assert rows[0][2] == pytest.approx(3.4, rel=1e-3)
    assert rows[1][2] == pytest.approx(3.0, rel=1e-3)


def test_levels_keep_their_order(tmp_path):
    rows = core_measure.band_points(write_sweep(tmp_path / "b.dat", 3.0, 3.4), 0,
                                    WINDOWS, 0.2)
    assert rows[0][1] == pytest.approx(1.35) and rows[0][2] == pytest.approx(3.0, rel=1e-3)
    assert rows[1][1] == pytest.approx(0.35) and rows[1][2] == pytest.approx(3.4, rel=1e-3)


def test_double_frequency_is_read_as_double(tmp_path):
    rows = core_measure.band_points(write_sweep(tmp_path / "b.dat", 6.8, 6.0), 0,
                                    WINDOWS, 0.2)
    assert rows[0][2] == pytest.approx(6.8, rel=1e-3)
    assert rows[1][2] == pytest.approx(6.0, rel=1e-3)


def test_small_amplitude_fails(tmp_path):
    path = write_sweep(tmp_path / "b.dat", 3.4, 3.0, amp=0.1)
    with pytest.raises(tuning.TuningError, match="amplitude"):
        core_measure.band_points(path, 0, WINDOWS, 0.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        core_measure.band_points(tmp_path / "none.dat", 0, WINDOWS, 0.2)


def test_garbled_file_fails():
    with pytest.raises(tuning.TuningError):
        core_measure.band_points(CASES / "core_band_garbled.dat", 0, WINDOWS, 0.2)


def test_file_without_control_column_fails(tmp_path):
    path = tmp_path / "b.dat"
    t = np.arange(0.0, 28.2e-9, 5e-12)
    np.savetxt(path, np.column_stack([t, np.sin(2 * np.pi * 3.4e9 * t)]))
    with pytest.raises(spice.SpiceError, match="columns"):
        core_measure.band_points(path, 0, WINDOWS, 0.2)


def test_stopped_oscillation_fails(tmp_path):
    path = write_sweep(tmp_path / "b.dat", 3.4, 3.0)
    data = np.loadtxt(path)
    data[data[:, 0] > 20e-9, 1] = 0.0
    np.savetxt(path, data)
    with pytest.raises(tuning.TuningError):
        core_measure.band_points(path, 0, WINDOWS, 0.2)


# ----------------------------------------------------------------------------
# Highest and lowest over bands
# ----------------------------------------------------------------------------
def test_highest_picks_the_highest_band_in_either_order():
    rising = core_measure.at_level(curves({0: 3.30, 1: 3.41, 2: 3.35}), 1.35, BANDS)
    falling = core_measure.at_level(curves({0: 3.41, 1: 3.30, 2: 3.35}), 1.35, BANDS)
    assert core_measure.highest(rising) == (1, pytest.approx(3.41))
    assert core_measure.highest(falling) == (0, pytest.approx(3.41))


def test_lowest_picks_the_lowest_band_in_either_order():
    assert core_measure.lowest({0: 2.95, 1: 2.90, 2: 3.00}) == (1, 2.90)
    assert core_measure.lowest({0: 2.90, 1: 2.95, 2: 3.00}) == (0, 2.90)


def test_level_takes_the_point_at_that_voltage():
    table = curves({0: 3.5, 1: 3.4, 2: 3.3}, bottom=2.9)
    assert core_measure.at_level(table, 1.35, BANDS) == {0: 3.5, 1: 3.4, 2: 3.3}
    assert core_measure.at_level(table, 0.35, BANDS) == {0: 2.9, 1: 2.9, 2: 2.9}


def test_control_away_from_its_level_fails():
    table = curves({0: 3.5, 1: 3.4, 2: 3.3})
    table[1] = (np.array([1.30, 0.35]),) + table[1][1:]
    with pytest.raises(tuning.TuningError, match="band 1"):
        core_measure.at_level(table, 1.35, BANDS)


def test_missing_band_fails():
    with pytest.raises(tuning.TuningError, match="bands"):
        core_measure.at_level(curves({0: 3.5, 2: 3.3}), 1.35, BANDS)


def test_no_bands_fail():
    with pytest.raises(tuning.TuningError):
        core_measure.highest({})


# ----------------------------------------------------------------------------
# Bench timing
# ----------------------------------------------------------------------------
def test_windows_sit_at_the_end_of_each_level():
    core = importlib.import_module("benches.core")
    points = core.control()
    (top_start, top_stop), (bottom_start, bottom_stop) = core.windows()
    assert points[0][1] == pytest.approx(1.35) and points[-1][1] == pytest.approx(0.35)
    assert top_stop == pytest.approx(points[1][0])
    assert bottom_stop == pytest.approx(points[-1][0])
    assert top_start > 0 and bottom_start > points[2][0]


# ----------------------------------------------------------------------------
# Bench failures
# ----------------------------------------------------------------------------
def run_bench(monkeypatch, tmp_path, netlist):
    core = importlib.import_module("benches.core")
    monkeypatch.setattr(core, "BANDS", range(1))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr("sys.argv", ["core.py", "tt", str(tmp_path / "run"),
                                     "--netlist", str(netlist)])
    core.main()


def test_netlist_without_the_core_stops_the_bench(monkeypatch, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nR1 a b 1k\n.ends other\n")
    with pytest.raises(spice.SpiceError):
        run_bench(monkeypatch, tmp_path, netlist)


def test_missing_netlist_stops_the_bench(monkeypatch, tmp_path):
    kit = importlib.import_module("design.kit")
    with pytest.raises(kit.KitError, match="missing netlist"):
        run_bench(monkeypatch, tmp_path, tmp_path / "none.spice")


def test_earlier_run_folder_is_refused(monkeypatch, tmp_path):
    kit = importlib.import_module("design.kit")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "band00.dat").write_text("0 0 0\n")
    with pytest.raises(kit.KitError, match="earlier run"):
        run_bench(monkeypatch, tmp_path, tmp_path / "none.spice")

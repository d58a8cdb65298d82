# ----------------------------------------------------------------------------
# test_trim_drift.py    R1 sizes read by the drift bench
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from design import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("trim_drift", ROOT / "benches" / "trim_drift.py")
trim_drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_drift)


def test_r1_sizes_come_from_the_filter():
    assert trim_drift.filter_r1() == (2.0, 15.37)


def test_filter_without_r1_or_with_another_resistor_fails():
    with pytest.raises(kit.KitError):
        trim_drift.filter_r1(CASES / "loop_filter_no_r1.sp")
    with pytest.raises(kit.KitError):
        trim_drift.filter_r1(CASES / "loop_filter_r1_poly.sp")
    with pytest.raises(kit.KitError):
        trim_drift.filter_r1(CASES / "no_such_filter.sp")


def test_deck_runs_every_temperature_and_loads_icp_like_the_pump(tmp_path):
    deck = trim_drift.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 27)
    for temp in (-40, 27, 125):
        assert f"option temp={temp}" in deck
    assert "w=40 l=2 nf=2" in deck
    assert "w=2 l=15.37" in deck
    assert "set num_threads=1" in deck

# ----------------------------------------------------------------------------
# test_rtl_sequences.py    wrap_ctrl sequences in Icarus and Verilator
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

from design import logic

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def planted_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return copy / "rtl"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return logic.sequences(tmp_path_factory.mktemp("sequences"))


def test_every_case_runs_and_passes(clean):
    assert len(clean) == len(logic.SEQUENCES) + len(logic.STANDBY)
    assert {name: count for name, count in clean.items() if count} == {}


def test_inverted_band_compare_is_caught(tmp_path):
    rtl = planted_copy(tmp_path, "wrap_ctrl_band_compare.patch")
    names = ["search_band0", "search_band15", "startup"]
    failures = logic.sequences(tmp_path / "run", rtl=rtl, names=names)
    assert failures["search_middle"] > 0
    assert all(failures[name] > 0 for name in names)


def test_unknown_case_fails(tmp_path):
    image = logic.compile_sequences(tmp_path)
    count, text = logic.run_sequence(image, "nothing", ["+case=nothing"], tmp_path)
    assert count == 1
    assert "unknown case nothing" in text


def test_case_without_a_count_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no value for failures"):
        logic.results("codes = 497\n", ["failures"])


def test_verilator_runs_the_kit_clock_gate(tmp_path):
    """The same bench under Verilator, with the kit's functional gate model."""
    build = tmp_path / "obj"
    logic.tool(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                *logic.DEFINES, "--top-module", "ctrl_tb", "-j", "2", "--Mdir", build,
                *logic.kit_verilog(), *logic.sources(), ROOT / "rtl" / "tb" / "ctrl_tb.sv"],
               tmp_path, 600)
    for plusargs in (["+case=startup"], ["+case=standby", "+at=TRACK"]):
        text = logic.tool([build / "Vctrl_tb", *plusargs], tmp_path, 120)
        assert logic.results(text, ["failures"])["failures"] == 0, text

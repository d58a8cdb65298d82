# ----------------------------------------------------------------------------
# test_rtl_reset.py    Icarus reset test of wrap_ctrl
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


def test_clean_logic_has_no_unknown_output(tmp_path):
    count, named = logic.reset_unknowns(tmp_path)
    assert (count, named) == (0, [])


def test_trim_left_out_of_reset_is_counted(tmp_path):
    rtl = planted_copy(tmp_path, "wrap_ctrl_trim_unreset.patch")
    count, named = logic.reset_unknowns(tmp_path / "run", rtl=rtl)
    assert count == 8
    assert set(named) == {f"trim[{b}]" for b in range(4)} | {f"reg_rdata[{b}]" for b in range(8, 12)}


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.LogicError, match="missing kit model"):
        logic.reset_unknowns(tmp_path)


def test_missing_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "wrap_seq.sv").unlink()
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.reset_unknowns(tmp_path / "run", rtl=rtl)


def test_broken_source_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "wrap_regs.sv"
    path.write_text(path.read_text().replace("endmodule", ""))
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.reset_unknowns(tmp_path / "run", rtl=rtl)


@pytest.mark.parametrize("text", ["reset_unknowns = \n$finish", "reset_unknowns: 0\n",
                                  "reset_unknowns = 1\nreset_unknowns = 0\n"])
def test_garbled_result_fails(text):
    with pytest.raises(logic.LogicError):
        logic.results(text, ["reset_unknowns"])

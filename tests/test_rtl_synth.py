# ----------------------------------------------------------------------------
# test_rtl_synth.py    wrap_ctrl synthesis check
# ----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from design import logic

ROOT = Path(__file__).resolve().parent.parent


def flops(cells):
    return sum(count for name, count in cells.items() if "DFF" in name)


def test_logic_synthesises_with_one_gate_and_no_latch(tmp_path):
    cells = logic.synthesise(tmp_path)
    assert cells.get("sky130_fd_sc_hd__dlclkp_1") == 1
    assert not [name for name in cells if "LATCH" in name.upper()]
    assert 300 < flops(cells) < 600


def test_a_latch_in_the_logic_is_seen(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "wrap_ctrl.sv"
    original = path.read_text()
    text = original.replace(
        "    sky130_fd_sc_hd__clkbuf_16 ref_buffer (\n        .A(clk), .X(ref_pfd));",
        "    logic held, buffered;\n"
        "    sky130_fd_sc_hd__clkbuf_16 ref_buffer (\n        .A(clk), .X(buffered));\n"
        "    always_latch if (ref_clk) held = standby;\n"
        "    assign ref_pfd = buffered & held;")
    assert text != original
    path.write_text(text)
    cells = logic.synthesise(tmp_path / "run", rtl=rtl)
    assert [name for name in cells if "LATCH" in name.upper()]


def test_syntax_error_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "wrap_seq.sv"
    path.write_text(path.read_text().replace("endcase", "", 1))
    with pytest.raises(logic.LogicError, match="yosys failed"):
        logic.synthesise(tmp_path / "run", rtl=rtl)

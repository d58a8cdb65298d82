# ----------------------------------------------------------------------------
# test_layout.py    layout script sizes against the schematic
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from layout import vco_core

CASES = Path(__file__).resolve().parent / "cases"


def test_script_sizes_equal_the_schematic():
    assert vco_core.mismatches() == []


def test_every_shared_constant_finds_its_instances():
    sizes = vco_core.layout_sizes()
    assert vco_core.constant_for("XCb2n", sizes) == "XCb2"
    assert vco_core.constant_for("XMb3p", sizes) == "XMbp"
    assert vco_core.constant_for("XRg1n", sizes) == "XRg"
    assert vco_core.constant_for("XCfixn", sizes) == "XCfixn"


def test_resized_devices_are_named():
    found = vco_core.mismatches(netlist=CASES / "vco_core_sizes_moved.sp")
    moved = [line for line in found if not line.endswith("sizes no instance")]
    assert len(moved) == 2
    assert moved[0].startswith("XSb2:") and "[24.0, 0.15, 8.0]" in moved[0]
    assert moved[1].startswith("XCb1p:") and "[5.4, 10.8]" in moved[1]


def test_a_constant_without_instance_is_named():
    found = vco_core.mismatches(netlist=CASES / "vco_core_sizes_moved.sp")
    assert "XMtail: sizes no instance" in found
    assert not any(line.startswith("XM1") for line in found)


def test_garbled_netlist_fails():
    with pytest.raises(vco_core.SizeError):
        vco_core.schematic_sizes(CASES / "vco_core_garbled.sp")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        vco_core.mismatches(netlist=CASES / "no_such_core.sp")


def test_garbled_script_constant_fails(tmp_path):
    script = tmp_path / "vco_core.tcl"
    script.write_text(vco_core.SCRIPT.read_text().replace("XSb2    {48  0.15 8}", "XSb2    {48  0.15 8"))
    with pytest.raises(vco_core.SizeError):
        vco_core.layout_sizes(script)

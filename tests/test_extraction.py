# ----------------------------------------------------------------------------
# test_extraction.py    extracted wiring and band shift
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from design import extraction, tuning

CASES = Path(__file__).resolve().parent / "cases"
BANDS = range(2)


def curves(top, bottom):
    return {band: (np.array([1.35, 0.35]), np.array([top[band], bottom[band]]),
                   np.array([0.6, 0.6])) for band in BANDS}


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
def test_wiring_sums_the_plain_capacitors():
    capacitors = extraction.wiring(CASES / "core_extracted.spice")
    assert [name for name, *_ in capacitors] == ["Cw0", "Cw1", "Cw2", "Cw3", "Cw4"]
    assert extraction.total_ff(capacitors) == pytest.approx(49.0)


def test_each_net_carries_its_coupling():
    capacitors = extraction.wiring(CASES / "core_extracted.spice")
    assert extraction.net_ff(capacitors, "outp") == pytest.approx(25.0)
    assert extraction.net_ff(capacitors, "outn") == pytest.approx(26.5)
    assert extraction.coupling_ff(capacitors, "outn", "outp") == pytest.approx(4.0)
    assert extraction.net_ff(capacitors, "b0") == 0.0


@pytest.mark.parametrize("text, farads", [("2.5f", 2.5e-15), ("2.5e-15", 2.5e-15),
                                          ("1.2p", 1.2e-12), ("3MEG", 3e6), ("40", 40.0)])
def test_values_take_their_suffix(text, farads):
    assert extraction.value(text) == pytest.approx(farads)


def test_garbled_value_fails():
    with pytest.raises(extraction.ExtractionError, match="twenty"):
        extraction.wiring(CASES / "core_extracted_garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="missing"):
        extraction.wiring(tmp_path / "vco_core.spice")


def test_other_cell_fails():
    with pytest.raises(extraction.ExtractionError, match="no subcircuit"):
        extraction.wiring(CASES / "core_extracted.spice", cell="cml2cmos")


def test_netlist_without_wiring_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text(".subckt vco_core outp outn\nX0 outp outn sky130_fd_pr__cap_mim_m3_1 "
                    "l=5 w=5\n.ends vco_core\n")
    with pytest.raises(extraction.ExtractionError, match="no wiring"):
        extraction.wiring(path)


# ----------------------------------------------------------------------------
# Band shift
# ----------------------------------------------------------------------------
def test_lower_extracted_frequency_is_a_negative_shift():
    rows = extraction.band_shift(curves([3.50, 3.40], [2.90, 2.80]),
                                 curves([3.43, 3.36], [2.87, 2.80]), [1.35, 0.35], BANDS)
    shifts = {(band, level): shift for band, level, _, _, shift in rows}
    assert shifts[0, 1.35] == pytest.approx(-2.0)
    assert shifts[1, 1.35] == pytest.approx(-1.1765, abs=1e-3)
    assert shifts[0, 0.35] == pytest.approx(-1.0345, abs=1e-3)
    assert shifts[1, 0.35] == pytest.approx(0.0)


def test_swapped_sweeps_change_the_sign():
    rows = extraction.band_shift(curves([3.43, 3.36], [2.87, 2.80]),
                                 curves([3.50, 3.40], [2.90, 2.80]), [1.35], BANDS)
    assert [row[4] for row in rows] == pytest.approx([2.0408, 1.1905], abs=1e-3)


@pytest.mark.parametrize("top, worst", [([3.43, 3.36], 0), ([3.47, 3.30], 1)])
def test_report_names_the_largest_drop_in_either_order(tmp_path, top, worst):
    schematic, extracted = tmp_path / "schematic.csv", tmp_path / "extracted.csv"
    for path, table in ((schematic, curves([3.50, 3.40], [2.90, 2.80])),
                        (extracted, curves(top, [2.90, 2.80]))):
        tuning.write_curves(path, [(band, vtune, freq, amp) for band, (v, f, a)
                                   in table.items() for vtune, freq, amp in zip(v, f, a)])
    text = extraction.report(CASES / "core_extracted.spice", schematic, extracted,
                             [1.35, 0.35], BANDS)
    assert "wiring_ff = 49.00" in text
    assert "wiring_outp_ff = 25.00" in text
    assert f"shift_worst_band = {worst}" in text


def test_missing_band_in_the_extraction_fails():
    extracted = curves([3.43, 3.36], [2.87, 2.80])
    del extracted[1]
    with pytest.raises(tuning.TuningError, match="bands"):
        extraction.band_shift(curves([3.50, 3.40], [2.90, 2.80]), extracted, [1.35], BANDS)

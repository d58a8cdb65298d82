# ----------------------------------------------------------------------------
# test_bias_wake.py    ivco wake measure of the bias_wake deck
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from design import kit, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias_wake.sp"


def run_with_source(tmp_path, current):
    """The bias_wake deck with the bias block replaced by a current of known
    shape into ivco; returns the printed figures."""
    header, _, _ = kit.setup(tmp_path / "kit", corner="tt", cells=[])
    text = DECK.read_text()
    text = text.replace(".include ../circuits/bias.sp", f".include {header}\n.param vdd = 1.8")
    text, count = re.subn(r"^Xbias .*$", f"Bivco vdd ivco i = {current}", text, flags=re.M)
    assert count == 1
    values, _ = spice.run(text, tmp_path / "run", "bias_wake",
                          expect=["ivco_error_pct", "ivco_ua"])
    return values


def settling(step):
    """100 uA, plus step decaying over 1 us from en at 30 us."""
    return f"100u + {step} * exp(-max(time - 30u, 0) / 1u) * (time > 30u ? 1 : 0)"


def test_known_decay_reads_its_error_at_720_ns(tmp_path):
    values = run_with_source(tmp_path, settling("3u"))
    assert values["ivco_ua"] == pytest.approx(100.0, rel=1e-3)
    assert values["ivco_error_pct"] == pytest.approx(3 * math.exp(-0.72), rel=0.02)


def test_a_dip_reads_the_same_as_a_rise(tmp_path):
    values = run_with_source(tmp_path, settling("-3u"))
    assert values["ivco_error_pct"] == pytest.approx(3 * math.exp(-0.72), rel=0.02)


def test_settled_current_reads_near_zero(tmp_path):
    values = run_with_source(tmp_path, "100u")
    assert values["ivco_error_pct"] < 0.01


def test_deck_without_the_bias_fails(tmp_path):
    header, _, _ = kit.setup(tmp_path / "kit", corner="tt", cells=[])
    text = DECK.read_text().replace(".include ../circuits/bias.sp",
                                    f".include {header}\n.param vdd = 1.8")
    with pytest.raises(spice.SpiceError):
        spice.run(text, tmp_path / "run", "bias_wake", expect=["ivco_error_pct"])

# ----------------------------------------------------------------------------
# test_vco_deck.py    saved nodes of the oscillator stair decks
# ----------------------------------------------------------------------------
import re

import pytest

from benches import core
from design import spice
from model import fit

vco = fit.vco


def saved_and_read(deck):
    """Nodes of the deck's save line, and those its wrdata and meas lines read."""
    lines = deck.splitlines()
    saves = [line.split()[1:] for line in lines if line.split()[:1] == ["save"]]
    if len(saves) != 1:
        raise AssertionError(f"{len(saves)} save lines")
    read = set()
    for line in lines:
        if re.match(r"\s*(wrdata|\.?meas)\s", line, re.IGNORECASE):
            read |= set(re.findall(r"\bv\(([^)]+)\)", line))
            read |= {f"{name}#branch" for name in re.findall(r"\bi\(([^)]+)\)", line)}
    return set(saves[0]), read


def tap_deck(monkeypatch, tmp_path):
    """The deck that the fit's tap run hands to ngspice."""
    decks = []

    def capture(deck, workdir, name, expect=()):
        decks.append(deck)
        raise spice.SpiceError("captured")

    monkeypatch.setattr(spice, "run", capture)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    runs = fit.Runs(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    with pytest.raises(spice.SpiceError, match="captured"):
        fit.short_run(runs, "f2", *fit.sensitivity_cases()["f2"])
    return decks[0]


# ----------------------------------------------------------------------------
# Saved nodes
# ----------------------------------------------------------------------------

def test_stair_deck_saves_what_it_writes_and_measures():
    deck = vco.deck(8, "header.spice", "cells.spice", "", "band08.dat")
    saved, read = saved_and_read(deck)
    assert read == {"outp", "outn", "vtune", "vdd#branch"}
    assert read <= saved
    lines = [line.split()[0] for line in deck.splitlines() if line.split()]
    assert lines.index("save") < lines.index("tran")


def test_tap_deck_saves_every_measured_tap(monkeypatch, tmp_path):
    saved, read = saved_and_read(tap_deck(monkeypatch, tmp_path))
    assert set(fit.TAPS) <= read
    assert read <= saved


def test_measures_without_their_probes_are_caught():
    measures = "\n".join(f".meas tran {tap}_avg avg v({tap}) from=10n to=30n" for tap in fit.TAPS)
    saved, read = saved_and_read(vco.deck(8, "header.spice", "cells.spice", measures, "tune.dat"))
    assert read - saved == set(fit.TAPS)


def test_core_deck_saves_what_it_writes():
    saved, read = saved_and_read(core.deck(3, "header.spice", "cells.spice", "blocks.spice",
                                           "band03.dat"))
    assert read <= saved


def test_deck_without_a_save_line_fails():
    deck = vco.deck(8, "header.spice", "cells.spice", "", "band08.dat")
    with pytest.raises(AssertionError, match="0 save lines"):
        saved_and_read("\n".join(line for line in deck.splitlines()
                                 if not line.startswith("save")))


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

def test_stair_deck_runs_klu_and_no_noise_analysis():
    deck = vco.deck(8, "header.spice", "cells.spice", "", "band08.dat").lower()
    assert ".option klu" in deck
    assert not re.search(r"^\s*\.?noise\b", deck, re.MULTILINE)

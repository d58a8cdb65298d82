# ----------------------------------------------------------------------------
# test_cp_codes.py    solver choice of the pump code decks
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("cp_codes", ROOT / "benches" / "cp_codes.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def control(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def test_transient_decks_take_klu_before_their_run():
    module = bench()
    decks = [module.settle_deck("h.spice", "n.spice", 1.8, 0.84),
             module.hold_deck("h.spice", "n.spice", 1.8, 0.64)]
    decks += [module.pulse_deck("h.spice", "n.spice", 1.8, volts) for volts in (0.35, 0.8, 1.35)]
    for deck in decks:
        lines = control(deck)
        tran = [k for k, line in enumerate(lines) if line.startswith("tran ")]
        assert len(tran) == 1
        assert "option klu" in lines[:tran[0]]


def test_operating_point_decks_keep_the_default_solver():
    module = bench()
    for deck in (module.currents_deck("h.spice", "n.spice", 1.8),
                 module.ladder_deck("h.spice", "n.spice", 1.8)):
        assert "klu" not in deck.lower()
        assert "op" in control(deck)

# ----------------------------------------------------------------------------
# test_instances.py    block instances against their subcircuit ports
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from design import cp_wake

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def cards(text):
    """Element cards with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" or words[0].startswith("+"):
            if joined:
                joined[-1] += [word for word in [words[0][1:]] + words[1:] if word]
            continue
        joined.append(words)
    return joined


def subcircuit_ports():
    ports = {}
    for path in CIRCUITS.glob("*.sp"):
        for words in cards(path.read_text()):
            if words[0].lower() == ".subckt":
                ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


PORTS = subcircuit_ports()


def project_instances(text):
    """(name, cell, nodes) of every instance of a project subcircuit."""
    found = []
    for words in cards(text):
        if words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1] in PORTS:
            found.append((words[0], nodes[-1], nodes[:-1]))
    return found


def mismatched(text):
    return [f"{name} {cell}: {len(nodes)} nodes, {len(PORTS[cell])} ports"
            for name, cell, nodes in project_instances(text) if len(nodes) != len(PORTS[cell])]


# ----------------------------------------------------------------------------
# Helper
# ----------------------------------------------------------------------------
def test_a_short_instance_is_found():
    text = "Xvco outp outn vtune vvar b0 b1 b2 b3 iref en vdd 0 vco_core\n"
    assert mismatched(text) == ["Xvco vco_core: 12 nodes, 15 ports"]


def test_a_continued_instance_is_joined():
    text = "Xvco outp outn vtune f1 f2 f3 t1 b0 b1\n+ b2 b3 iref en vdd 0 vco_core\n"
    assert mismatched(text) == []
    assert project_instances(text)[0][2][-1] == "0"


def test_split_cells_have_their_ports():
    assert PORTS["varactor_bias"] == ["f1", "f2", "f3", "t1", "vdd", "vss"]
    assert "vvar" not in PORTS["bias"] and "vvar" not in PORTS["vco_core"]
    assert PORTS["vco_core"][3:7] == ["f1", "f2", "f3", "t1"]


# ----------------------------------------------------------------------------
# Decks and parents
# ----------------------------------------------------------------------------
def loop_tuning_deck():
    return bench("loop").tuning_deck("header.spice", "cells.spice", CIRCUITS, 7, 0.85, 1.8)


def texts():
    return {
        "wrap_top": (CIRCUITS / "wrap_top.sp").read_text(),
        "vvar_settle": (ROOT / "benches" / "vvar_settle.sp").read_text(),
        "loop_tuning": loop_tuning_deck(),
        "trim_drift": bench("trim_drift").deck("header.spice", "cells.spice", 27),
        "bias_dc": bench("bias_dc").dc_deck("header.spice", "cells.spice", 1.8, 27),
        "cp_wake": "\n".join(cp_wake.deck_head("cp_wake", "header.spice", "cells.spice", 1.8)),
    }


@pytest.mark.parametrize("name", sorted(texts()))
def test_every_instance_has_its_ports(name):
    text = texts()[name]
    assert project_instances(text)
    assert mismatched(text) == []


@pytest.mark.parametrize("name", ["wrap_top", "vvar_settle", "loop_tuning"])
def test_core_taps_come_from_varactor_bias(name):
    found = project_instances(texts()[name])
    cores = [nodes for _, cell, nodes in found if cell == "vco_core"]
    ladders = [nodes for _, cell, nodes in found if cell == "varactor_bias"]
    assert len(cores) == 1 and len(ladders) == 1
    assert cores[0][3:7] == ladders[0][:4]

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NODE = re.compile(r"v\(([^)]+)\)\s*=", re.I)


def cards(path, keyword):
    """Node names set by every card of one kind (.ic or .nodeset) in a deck, lower case."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    nodes = set()
    for line in joined:
        if line.lower().startswith(keyword + " "):
            nodes.update(name.lower() for name in NODE.findall(line))
    return nodes


def internal_nets(path, cell):
    """Nets of a subcircuit that are not its ports, lower case."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, nets, inside = None, set(), False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == cell:
            ports, inside = {word.lower() for word in words[2:]}, True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            pins = [word for word in words[1:] if "=" not in word][:-1]
            nets.update(pin.lower() for pin in pins)
    return nets - ports


# ZERO STATE
def test_zero_state_sets_every_node_of_the_reference():
    nets = internal_nets(ROOT / "cells" / "bias_iref.spice", "bias_iref")
    assert len(nets) > 50
    set_nodes = cards(BENCHES / "zero_state.spice", ".ic")
    missing = sorted(net for net in nets if f"xdut.xiref.{net}" not in set_nodes)
    assert not missing


@pytest.mark.parametrize("deck, nodesets", [
    ("zero_state.spice", "zero_state.spice"),
    ("startup.inc", "op_start.inc"),
    ("idd.spice", "op_start.inc"),
])
def test_every_nodeset_has_an_initial_condition(deck, nodesets):
    # under uic ngspice starts a node with a nodeset from that value unless it has an .ic
    assert cards(BENCHES / nodesets, ".nodeset") <= cards(BENCHES / deck, ".ic")


def test_reader_sees_a_node_left_out(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(".nodeset v(xdut.a)=1 v(b)={vdd-normal*0.5}\n+ V(C)=0\n.ic v(xdut.a)=0\n+ v(b)=0\n* .ic v(c)=0\n")
    assert cards(deck, ".nodeset") == {"xdut.a", "b", "c"}
    assert cards(deck, ".ic") == {"xdut.a", "b"}
    assert not cards(deck, ".nodeset") <= cards(deck, ".ic")

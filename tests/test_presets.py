import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PREFIX = "xnotch.xsequencer."


def flops(netlist):
    return {line.split()[0] for line in netlist.splitlines() if line.startswith("xff_")}


def preset_nodes(deck):
    # join continuation lines, then read every node of every .ic card
    cards = re.sub(r"\n\+", " ", deck).splitlines()
    nodes = set()
    for card in cards:
        if card.lower().startswith(".ic"):
            nodes.update(re.findall(r"v\(([^)]+)\)", card))
    return nodes


def unset_latches(netlist, deck):
    nodes = preset_nodes(deck)
    wanted = {f"{PREFIX}{flop}.{latch}" for flop in flops(netlist) for latch in ("net5", "net6")}
    stray = {node for node in nodes if node.startswith(PREFIX)} - wanted
    return sorted(wanted - nodes), sorted(stray)


def test_every_flop_of_the_sequencer_is_preset_in_the_whole_circuit_deck():
    netlist = (ROOT / "build" / "sequencer.spice").read_text()
    assert len(flops(netlist)) > 10
    missing, stray = unset_latches(netlist, (ROOT / "benches" / "whole.sp").read_text())
    assert missing == []
    assert stray == []


def test_a_flop_left_out_or_misnamed_is_reported():
    netlist = "xff_ph ph ck n1 rst vdd vss sg13g2_dfrbpq_1\nxff_en en ck n2 rst vdd vss sg13g2_dfrbpq_1\n"
    deck = (".ic v(xnotch.xsequencer.xff_ph.net5)=0\n+ v(xnotch.xsequencer.xff_ph.net6)={vdd}\n"
            ".ic v(xnotch.xsequencer.xff_mode_q.net5)=0\n")
    missing, stray = unset_latches(netlist, deck)
    assert missing == [f"{PREFIX}xff_en.net5", f"{PREFIX}xff_en.net6"]
    assert stray == [f"{PREFIX}xff_mode_q.net5"]

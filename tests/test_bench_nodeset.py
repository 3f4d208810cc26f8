"""Operating-point start tests"""
import pytest

from bench import nodeset, spice
from bench.spice import SimulationError

OP_LOG = """Circuit: loop filter, pump and detector buffers
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
vctrla = 3.2992400000e-01
xcpa.gu0 = 1.2500000000e-01
xcpa.nm1#di = 3.1000000000e-01
vdd#branch = -1.2000000000e-05
"""


def test_node_voltages_keep_nodes_and_leave_out_branches():
    voltages = nodeset.node_voltages(OP_LOG)
    assert voltages == {"vctrla": pytest.approx(0.329924), "xcpa.gu0": pytest.approx(0.125)}


def test_node_voltages_fail_on_a_log_without_an_operating_point():
    with pytest.raises(SimulationError):
        nodeset.node_voltages("Circuit: loop filter\nNote: no convergence\n")


def test_nodeset_goes_ahead_of_the_control_section():
    deck = "* deck\nR1 a 0 1k\n.control\nnoise v(a) V1 dec 10 1e4 1e8 1\n.endc\n.end\n"
    voltages = {f"n{k}": 0.1 * k for k in range(10)}
    text = nodeset.with_nodeset(deck, voltages)
    head, control = text.split(".control")
    lines = [line for line in head.splitlines() if line.startswith(".nodeset")]
    assert len(lines) == 2
    entries = " ".join(lines).split()[1:]
    assert "v(n7)=0.7" in entries and len([e for e in entries if e.startswith("v(")]) == 10
    assert "noise v(a)" in control and text.count(".nodeset") == 2


def test_nodeset_needs_a_control_section_and_voltages():
    with pytest.raises(SimulationError):
        nodeset.with_nodeset("* deck\nR1 a 0 1k\n.end\n", {"a": 0.1})
    with pytest.raises(SimulationError):
        nodeset.with_nodeset("* deck\n.control\n.endc\n", {})


def test_operating_point_runs_the_circuit_with_only_op(monkeypatch, tmp_path):
    decks = {}

    def run_deck(text, name, folder, **kwargs):
        decks[name] = text
        return OP_LOG

    monkeypatch.setattr(spice, "run_deck", run_deck)
    deck = "* deck\nR1 a 0 1k\n.control\nnoise v(a) V1 dec 10 1e4 1e8 1\n.endc\n.end\n"
    voltages = nodeset.operating_point(deck, "lock_op", tmp_path)
    assert decks["lock_op"] == "* deck\nR1 a 0 1k\n.control\nop\nprint all\n.endc\n.end\n"
    assert voltages["vctrla"] == pytest.approx(0.329924)

"""Operating-point start tests"""
import pathlib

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


# nodeset lines

def test_first_point_runs_one_step_and_writes_every_node():
    deck = "* deck\nR1 a 0 1k\n.ic v(a)=0.2\n.tran 1p 5n\n.control\nrun\nwrdata x v(a)\n.endc\n.end\n"
    text = nodeset.first_point(deck, "ring_start", "0.5p")
    assert text == ("* deck\nR1 a 0 1k\n.ic v(a)=0.2\n.tran 1p 5n\n.control\nset filetype=ascii\n"
                    "tran 0.5p 0.5p 0 0.5p\nwrite ring_start.raw all\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        nodeset.first_point("* deck\nR1 a 0 1k\n.end\n", "ring_start", "0.5p")


def test_nodeset_lines_leave_out_the_driven_nodes_and_keep_nine_digits():
    voltages = {"vdd": 0.7, "op": 0.66, "vctrl": 0.351234567891, "xvco.x": 0.3916}
    assert nodeset.nodeset_lines(voltages, {"vdd", "op"}) == [".nodeset v(vctrl)=0.351234568 v(xvco.x)=0.3916"]
    assert nodeset.nodeset_lines(voltages, set(voltages)) == []


def test_nodeset_lines_round_to_the_digits_asked():
    voltages = {"vctrl": 0.351234567891, "xbuf.g": 1.75309876e-06}
    assert nodeset.nodeset_lines(voltages, digits=6) == [".nodeset v(vctrl)=0.351235 v(xbuf.g)=1.7531e-06"]


def test_nodeset_lines_hold_eight_nodes_a_line_in_name_order():
    voltages = {f"n{k:02d}": 0.01 * k for k in range(17)}
    lines = nodeset.nodeset_lines(voltages)
    print(lines)
    assert [len(line.split()) - 1 for line in lines] == [8, 8, 1]
    assert lines[0].startswith(".nodeset v(n00)=0 v(n01)=0.01 ") and lines[-1] == ".nodeset v(n16)=0.16"


def test_with_nodeset_leaves_out_the_driven_nodes():
    deck = "* deck\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    text = nodeset.with_nodeset(deck, {"a": 0.1, "vdd": 0.7}, driven={"vdd"})
    assert ".nodeset v(a)=0.1\n\n.control" in text and "v(vdd)" not in text
    with pytest.raises(SimulationError):
        nodeset.with_nodeset(deck, {"vdd": 0.7}, driven={"vdd"})


# first point of a raw file

def test_read_initial_state_takes_the_node_voltages_of_the_first_point(cases):
    state = nodeset.read_initial_state(cases / "vco_reference_raw.txt")
    print(state)
    assert state == {"vctrl": pytest.approx(0.35), "xvco.nfix": pytest.approx(0.3915), "vdd": pytest.approx(0.7)}


def test_read_initial_state_fails_on_a_missing_or_garbled_file(cases, tmp_path):
    with pytest.raises(SimulationError):
        nodeset.read_initial_state(tmp_path / "none.raw")
    text = (cases / "vco_reference_raw.txt").read_text()
    for garbled in (text.replace("Values:", "Data:"), text.replace("3.915000000000000e-01", "nan"),
                    text.split("Values:")[0] + "Values:\n 0\t0.0\n"):
        (tmp_path / "bad.raw").write_text(garbled)
        with pytest.raises(SimulationError):
            nodeset.read_initial_state(tmp_path / "bad.raw")


def test_raw_file_to_nodeset_lines(cases):
    lines = nodeset.nodeset_lines(nodeset.read_initial_state(cases / "vco_reference_raw.txt"), {"vdd"})
    assert lines == [".nodeset v(vctrl)=0.35 v(xvco.nfix)=0.3915"]


# runs started again from a solved point

FAILED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vctrl"
"""
RING_DECK = """* ring
Vdd vdd 0 0.7
Vc vc 0 0.35
Rc vc vctrl 10k
Xvco vdd 0 vctrl op on vco $ ring
Cl op 0 1f
.ic v(op)=0.66 v(on)=0.42
.control
run
.endc
.end
"""
START = {"vdd": 0.7, "vctrl": 0.351, "op": 0.66, "xvco.x": 0.3916, "xdiv8.ck": 0.0, "fb": 0.7}


def fake_ngspice(monkeypatch, logs):
    """Stand-in for ngspice that writes each log in turn and fails as the real runner does on an error."""
    decks = []

    def run_deck(text, name, folder, **kwargs):
        decks.append(text)
        log = logs[len(decks) - 1]
        (folder / f"{name}.log").write_text(log)
        if "Error" in log:
            raise SimulationError(f"{name}: ngspice exited with 1")
        return log

    monkeypatch.setattr(spice, "run_deck", run_deck)
    return decks


def test_failed_operating_point_reads_the_log(tmp_path):
    (tmp_path / "ring.log").write_text(FAILED_LOG)
    (tmp_path / "late.log").write_text("Error: Timestep too small at 1.2 ns\n")
    assert nodeset.failed_operating_point(tmp_path, "ring")
    assert not nodeset.failed_operating_point(tmp_path, "late")
    assert not nodeset.failed_operating_point(tmp_path, "none")


def test_in_deck_keeps_the_deck_nodes_and_those_inside_its_instances():
    assert nodeset.in_deck(START, RING_DECK) == {"vdd": 0.7, "vctrl": 0.351, "op": 0.66, "xvco.x": 0.3916}


def test_in_deck_fails_when_the_deck_holds_none_of_the_nodes():
    with pytest.raises(SimulationError):
        nodeset.in_deck({"xdiv8.ck": 0.0, "fb": 0.7}, RING_DECK)


def test_run_from_start_runs_again_from_the_start_when_the_operating_point_fails(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, [FAILED_LOG, "No. of Data Rows : 417\n"])
    calls = []
    log = nodeset.run_from_start(RING_DECK, "ring", tmp_path, lambda: calls.append(1) or START, {"vdd", "op"})
    print(decks[1])
    assert log == "No. of Data Rows : 417\n" and calls == [1]
    assert decks[0] == RING_DECK
    assert ".nodeset v(vctrl)=0.351 v(xvco.x)=0.3916\n\n.control" in decks[1]
    assert decks[1].replace(".nodeset v(vctrl)=0.351 v(xvco.x)=0.3916\n\n", "") == RING_DECK


def test_run_from_start_leaves_a_run_that_solves_alone(monkeypatch, tmp_path):
    decks = fake_ngspice(monkeypatch, ["No. of Data Rows : 417\n"])
    nodeset.run_from_start(RING_DECK, "ring", tmp_path, lambda: pytest.fail("start asked for"))
    assert decks == [RING_DECK]


@pytest.mark.parametrize("logs", [["Error: Timestep too small at 1.2 ns\n"],
                                  [FAILED_LOG, FAILED_LOG]])
def test_run_from_start_fails_on_any_other_error_or_a_second_failure(monkeypatch, tmp_path, logs):
    decks = fake_ngspice(monkeypatch, logs)
    with pytest.raises(SimulationError):
        nodeset.run_from_start(RING_DECK, "ring", tmp_path, lambda: START)
    assert len(decks) == len(logs)


def test_start_solves_once():
    calls = []
    start = nodeset.Start(lambda: calls.append(1) or {"vctrl": 0.35})
    assert start() == start() == {"vctrl": 0.35}
    assert calls == [1]


def fake_runs(monkeypatch, failures):
    """spice.run_deck that fails the given deck texts, writing the log text that goes with each failure."""
    ran = []

    def run_deck(text, name, folder, **kwargs):
        ran.append(text)
        if text in failures:
            (pathlib.Path(folder) / f"{name}.log").write_text(failures[text])
            raise spice.SimulationError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    return ran


def test_run_starts_moves_on_only_past_a_failed_operating_point(tmp_path, monkeypatch):
    ran = fake_runs(monkeypatch, {"first": "Error: The operating point could not be simulated successfully."})
    assert nodeset.run_starts(["first", "second", "third"], "deck", tmp_path) == 1
    assert ran == ["first", "second"]


def test_run_starts_gives_zero_when_the_first_solves(tmp_path, monkeypatch):
    ran = fake_runs(monkeypatch, {})
    assert nodeset.run_starts(["first", "second"], "deck", tmp_path) == 0
    assert ran == ["first"]


def test_run_starts_stops_at_another_failure(tmp_path, monkeypatch):
    ran = fake_runs(monkeypatch, {"first": "Error: timestep too small"})
    with pytest.raises(spice.SimulationError):
        nodeset.run_starts(["first", "second"], "deck", tmp_path)
    assert ran == ["first"]


def test_run_starts_fails_when_every_start_fails(tmp_path, monkeypatch):
    failed = "Error: The operating point could not be simulated successfully."
    ran = fake_runs(monkeypatch, {"first": failed, "second": failed})
    with pytest.raises(spice.SimulationError):
        nodeset.run_starts(["first", "second"], "deck", tmp_path)
    assert ran == ["first", "second"]


def test_run_starts_without_a_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no deck"):
        nodeset.run_starts([], "deck", tmp_path)

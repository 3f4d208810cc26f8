"""Ring oscillator bench measurement tests"""
import csv
import math
import pathlib
import re
import shutil
import subprocess
import time

import numpy as np
import pytest

from bench import codes, measure, plots, spice, vco
from bench.measure import MeasurementError
from bench.nodeset import nodeset_lines
from bench.spice import SimulationError
from model import linear

VDD = 0.7
VLO, VMID, VHI = 0.25, 0.35, 0.45
PARAMS = {"vwin_lo": VLO, "vwin_hi": VHI, "vwin_mid": VMID, "vtrack_lo": 0.20, "vtrack_hi": 0.50,
          "r_nom": 10e3, "c1_nom": 12.7e-12, "c2_nom": 0.18e-12, "i_unit": 2e-6}
ENV = {"corner": "tt", "vdd": VDD, "header": "/h.sp", "netlist": "/n.sp", "res_scale": 1.0, "cap_scale": 1.0}


STOP_NS = 1.6
RUN_NS = 2.5


def ring_clock(ghz, step=0.5e-12, stop_ns=STOP_NS, envelope=None):
    """ck and the ring's ports at a frequency, the ports' swing shaped by envelope(time)."""
    time = np.arange(0, stop_ns * 1e-9, step)
    phase = np.sin(2 * np.pi * ghz * 1e9 * time)
    swing = 0.075 * (np.ones_like(time) if envelope is None else envelope(time))
    return {"time": time, "ck": VDD / 2 + 0.35 * phase, "op": VDD - 0.16 + swing * phase,
            "on": VDD - 0.16 - swing * phase}


class LineRing:
    """Bands 150 MHz apart with 2.5 GHz/V, the hot end shifted by a fixed step, frequencies in Hz."""

    def __init__(self, shift=-0.1e9, gain=2.5e9):
        self.shift, self.gain = shift, gain
        self.asked = []

    def frequency(self, code, temp, level):
        self.asked.append((code, temp, vco.key(level)))
        f = 3.0e9 + 0.15e9 * code + self.gain * (level - VMID)
        return f + (self.shift if temp == vco.HOT else 0.0)

    def run_band(self, env, code, temp, levels):
        return code, temp, [self.frequency(code, temp, level) for level in levels]

    def table(self, levels=vco.SWEEP):
        return {temp: {code: {vco.key(v): self.frequency(code, temp, v) for v in levels} for code in vco.CODES}
                for temp in vco.TEMPERATURES}


# the deck

def band_levels(lines, band):
    """Levels that the deck's thermometer lines give at a band, by unit: True for the supply."""
    levels = {}
    for line in lines:
        match = re.fullmatch(r"Vc(\d+) c(\d+) 0 \{band < (\d+) \? vdd : 0\}", line)
        if match:
            assert match.group(1) == match.group(2) == match.group(3)
            levels[int(match.group(1))] = band < int(match.group(3))
    return levels


def test_deck_sets_the_temperature_after_the_header_and_loads_every_stage():
    text = vco.deck(ENV, 9, vco.COLD, (0.25, 0.45))
    lines = spice.expand(text).splitlines()
    print("\n".join(lines[:8]))
    assert lines[0].startswith("* Ring and converter at one band")
    assert lines.index(".param celsius = -40.0") > lines.index(".include /h.sp")
    assert lines.index(".param celsius = -40.0") > lines.index(".include /n.sp")
    assert lines.index(".temp {celsius}") > lines.index(".param celsius = -40.0")
    assert ".param band = 9" in lines and ".param level = 0.25" in lines
    for stage in ("Xd2s vdd 0 op on cen id2s ck d2s", "Xdiv2 vdd 0 ck rstn ck2 div2", "Xdiv8 vdd 0 ck2 rstn fb div8",
                  "Xbuf vdd 0 ck en clk_out outbuf", "Cout clk_out 0 20f", "Vc vc 0 {level}"):
        assert stage in lines
    assert band_levels(lines, 9) == {unit: unit > 9 for unit in range(1, 16)}
    assert "set run = vco_b9_cold_v250" in lines and "set levels = ( 0.25 0.45 )" in lines
    loop = lines[lines.index("foreach level $levels"):lines.index(".endc")]
    assert loop[1] == "  alter Vc dc=$level"
    assert loop[-2:] == ["  wrdata {$run}_{$level}.txt v(ck) v(op) v(on)", "end"]
    assert ".param stop = 1e-08" in lines and ".tran 0.5p {stop} 0 4p" in lines
    assert {"set settle = 0.8n", "set edges = 7", "set shortest = 1.608n", "set longest = 10n"} <= set(lines)
    assert vco.wave_name("vco_b9_cold_v250", 0.45) == "vco_b9_cold_v250_0.45.txt"
    assert " uic" not in text
    assert ".ic v(op)={vdd-0.04} v(on)={vdd-0.28}" in lines


def test_deck_runs_hot_in_its_own_deck():
    lines = vco.deck(ENV, 0, vco.HOT, (0.3,)).splitlines()
    assert ".param celsius = 85.0" in lines and ".param celsius = -40.0" not in lines


def test_deck_starts_from_the_reference_state_before_the_control_section():
    nodeset = [".nodeset v(xvco.nfix)=0.3915", ".nodeset v(vctrl)=0.35"]
    lines = spice.expand(vco.deck(ENV, 9, vco.COLD, (0.25, 0.45), nodeset)).splitlines()
    assert lines.index(nodeset[0]) < lines.index(".control")
    assert lines.index(nodeset[1]) < lines.index(".tran 0.5p {stop} 0 4p")
    assert ".nodeset" not in vco.deck(ENV, 9, vco.COLD, (0.25,))


def test_reference_deck_writes_the_first_point_of_the_middle_band():
    lines = spice.expand(vco.reference_deck(ENV, vco.HOT, 0.35)).splitlines()
    assert lines[0].startswith("* Ring and converter at the reference band")
    assert f".param band = {vco.REFERENCE_BAND}" in lines
    assert ".param celsius = 85.0" in lines and ".param level = 0.35" in lines and "Vc vc 0 {level}" in lines
    assert ".ic v(op)={vdd-0.04} v(on)={vdd-0.28}" in lines
    assert lines[lines.index(".control") + 1:lines.index(".endc")] == [
        "set run = vco_reference_hot", "set level = 0.35", "set filetype=ascii", "alter Vc dc=$level", "run",
        "write {$run}.raw all"]


def test_nodeset_leaves_out_the_sources_and_the_ports_that_ic_sets():
    state = {"vdd": 0.7, "c3": 0.7, "vc": 0.35, "op": 0.66, "on": 0.42, "vctrl": 0.35, "xvco.x": 0.3916}
    assert nodeset_lines(state, vco.DRIVEN) == [".nodeset v(vctrl)=0.35 v(xvco.x)=0.3916"]


# one band on stand-in waves

def test_run_band_reads_each_level(monkeypatch, tmp_path):
    levels = (0.25, 0.35, 0.45)
    run = vco.run_name(5, vco.COLD, levels)
    waves = {vco.wave_name(run, level): ring_clock(ghz, stop_ns=RUN_NS + 0.4)
             for level, ghz in zip(levels, (4.1, 4.4, 4.65))}

    # a slower start before SETTLE_NS, which the reading must leave out
    start = waves[vco.wave_name(run, 0.25)]
    early = start["time"] < vco.SETTLE_NS * 1e-9 - 0.1e-9
    start["ck"][early] = VDD / 2 + 0.35 * np.sin(2 * np.pi * 2e9 * start["time"][early])
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: waves[path.name])
    code, temp, results = vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.COLD, levels)
    assert (code, temp) == (5, vco.COLD)
    assert results == pytest.approx([4.1e9, 4.4e9, 4.65e9], rel=1e-4)


def test_run_band_fails_when_the_ring_stops(monkeypatch, tmp_path):
    alive = ring_clock(4.4, stop_ns=RUN_NS)
    dead = ring_clock(4.4, stop_ns=RUN_NS)
    dead["ck"][dead["time"] > 1e-9] = 0.0
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata",
                        lambda path, names: alive if path.name.endswith("_0.25.txt") else dead)
    with pytest.raises(SimulationError):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.25, 0.45))


def test_run_band_fails_when_the_ring_decays_while_ck_still_toggles(monkeypatch, tmp_path):
    # the ports lose 30% of their swing from 0.8 ns to the end, and ck keeps its full swing
    fading = ring_clock(6.0, stop_ns=RUN_NS, envelope=lambda t: np.exp(-t / 5e-9))
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: fading)
    with pytest.raises(SimulationError, match="moves from"):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.45,))


@pytest.mark.parametrize("ghz", [2.2, 9.0])
def test_run_band_finds_a_ring_that_loses_four_percent_a_cycle_at_any_speed(ghz, monkeypatch, tmp_path):
    # the run ends where the deck pauses it, after the seventh rising edge past 0.8 ns and past 1.608 ns
    stop_ns = max(vco.SHORTEST_NS + 0.004, vco.SETTLE_NS + 7 / ghz)
    fading = ring_clock(ghz, stop_ns=stop_ns, envelope=lambda t: 0.96 ** (ghz * 1e9 * t))
    steady = ring_clock(ghz, stop_ns=stop_ns)
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: steady)
    assert vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.45,))[2] == pytest.approx([ghz * 1e9],
                                                                                               rel=1e-4)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: fading)
    with pytest.raises(SimulationError, match="moves from"):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.45,))


def test_run_band_runs_each_deck_once_and_lets_its_pauses_pass(monkeypatch, tmp_path):
    runs = []

    def run_deck(text, name, folder, allowed=(), finished=()):
        runs.append(name)
        log = "1 : condition met: stop  when time > 1.608e-09\ndoAnalyses: pause requested\n"
        spice.check_log(log, allowed)
        assert any(re.search(pattern, log) for pattern in finished)
        return log

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: ring_clock(3.0, step=1e-12, stop_ns=3.1))
    code, temp, results = vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.25, 0.45))
    assert runs == ["vco_b5_hot_v250"]
    assert results == pytest.approx([3.0e9, 3.0e9], rel=1e-3)


def test_run_band_fails_when_the_run_ends_before_the_swing_can_be_judged(monkeypatch, tmp_path):
    # 3 GHz gives its seventh rising edge after 0.8 ns at 3.0 ns, and the run stops at 2.9 ns
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: ring_clock(3.0, step=1e-12, stop_ns=2.9))
    with pytest.raises(SimulationError, match="3 at each end"):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.25,))


def test_run_band_fails_when_the_run_ends_inside_the_read_window(monkeypatch, tmp_path):
    # 9 GHz holds its seven edges by 1.55 ns, but the run must reach past the read window
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: ring_clock(9.0, stop_ns=1.58))
    with pytest.raises(SimulationError, match="before 1.608 ns"):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.25,))


# the deck's pauses, on stand-in ports

def pause_deck(ports, level=0.3):
    """The vco deck's analysis and control section around sources that stand in for the ring."""
    body = (spice.DECKS / "vco.sp").read_text().splitlines()
    tran = next(line for line in body if line.startswith(".tran"))
    control = body[body.index(".control") + 1:body.index(".endc")]
    settings = re.findall(r"^set (\w+) = (.*)$", vco.deck(ENV, 5, vco.HOT, (level,), name="paused"), re.M)
    return "\n".join(["* stand-in ring", *ports, "Vc vc 0 0", "Rc vc 0 1k", f".param stop = {vco.LONGEST_NS}n",
                      tran, ".control", *(f"set {name} = {value}" for name, value in settings), *control,
                      ".endc", ".end"]) + "\n"


def sine_ports(ghz, swing=0.075):
    return [f"Vop op 0 sin(0.54 {swing} {ghz}g)", f"Von on 0 sin(0.54 {-swing} {ghz}g)",
            f"Vck ck 0 sin(0.35 0.35 {ghz}g)"]


def run_paused(tmp_path, ports, level=0.3):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "paused.sp").write_text(pause_deck(ports, level))
    proc = subprocess.run(["ngspice", "-b", "paused.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = proc.stdout + proc.stderr
    print("\n".join(line for line in log.splitlines() if "condition met" in line or line.startswith("level")))
    assert proc.returncode == 0
    spice.check_log(log, (vco.PAUSE_NOTE,))
    assert any(re.search(pattern, log) for pattern in vco.PAUSED)
    return spice.read_wrdata(tmp_path / vco.wave_name("paused", level), ["ck", "op", "on"])


def test_deck_pauses_just_past_the_seventh_rising_edge_after_settling(tmp_path):
    # 3 GHz rises at 1.0 ns and every 1/3 ns on, so its seventh rising edge after 0.8 ns falls at 3.0 ns
    wave = run_paused(tmp_path, sine_ports(3.0))
    edges = measure.crossings(wave["time"], wave["op"] - wave["on"], 0.0)
    edges = edges[edges >= vco.SETTLE_NS * 1e-9]
    assert edges.size == 7 and edges[-1] == pytest.approx(3.0e-9, abs=1e-13)
    assert 3.0e-9 < wave["time"][-1] < 3.0e-9 + 0.5e-9 / 3.0
    assert vco.settled_frequency(wave["time"], wave["ck"], VDD / 2, vco.READ_STOP_NS * 1e-9) == \
        pytest.approx(3.0e9, rel=1e-5)
    first, last = measure.swing_holds(wave["time"], wave["op"] - wave["on"], 0.0, start=vco.SETTLE_NS * 1e-9)
    assert first == pytest.approx(0.3, rel=1e-3) and last == pytest.approx(0.3, rel=1e-3)


def test_deck_stops_a_fast_ring_just_past_the_read_window(tmp_path):
    # 9 GHz gives its seven rising edges after 0.8 ns from 8/9 to 14/9 ns
    wave = run_paused(tmp_path, sine_ports(9.0))
    assert vco.SHORTEST_NS * 1e-9 < wave["time"][-1] < vco.SHORTEST_NS * 1e-9 + 4.1e-12
    edges = measure.crossings(wave["time"], wave["op"] - wave["on"], 0.0)
    assert edges[edges >= vco.SETTLE_NS * 1e-9].size == 7


def test_deck_keeps_the_time_points_of_a_run_without_pauses_up_to_the_pause(tmp_path):
    paused = run_paused(tmp_path, sine_ports(3.0))
    text = pause_deck(sine_ports(3.0)).replace("stop when time > $shortest", "*").replace("resume", "*")
    (tmp_path / "whole.sp").write_text(text.replace("while rounds < 40", "while rounds < 0"))
    subprocess.run(["ngspice", "-b", "whole.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    whole = spice.read_wrdata(tmp_path / vco.wave_name("paused", 0.3), ["ck", "op", "on"])
    assert whole["time"][-1] == pytest.approx(vco.LONGEST_NS * 1e-9)
    count = np.count_nonzero(paused["time"] <= vco.SHORTEST_NS * 1e-9 - 1e-15)
    assert count > 350
    assert np.array_equal(paused["time"][:count], whole["time"][:count])
    assert np.array_equal(paused["ck"][:count], whole["ck"][:count])


def test_deck_runs_a_ring_without_edges_to_its_end_and_the_band_fails(tmp_path, monkeypatch):
    wave = run_paused(tmp_path, ["Vop op 0 0.6", "Von on 0 0.5", "Vck ck 0 0.7"])
    assert wave["time"][-1] == pytest.approx(vco.LONGEST_NS * 1e-9)
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)
    with pytest.raises(SimulationError, match="does not oscillate"):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.3,))


def test_run_band_fails_on_a_missing_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(SimulationError):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, vco.HOT, (0.25,))


def test_settled_frequency_reads_a_slow_band_on_its_last_edges():
    # 1.5 GHz gives one rising edge after SETTLE_NS, so the reading takes the last two after EARLIEST_NS
    wave = ring_clock(1.5)
    assert vco.settled_frequency(wave["time"], wave["ck"], VDD / 2) == pytest.approx(1.5e9, rel=1e-4)
    wave = ring_clock(1.2)
    with pytest.raises(MeasurementError):
        vco.settled_frequency(wave["time"], wave["ck"], VDD / 2)


def test_simulate_stops_starting_decks_after_a_failure(monkeypatch):
    started = []

    def run_band(env, code, temp, levels):
        started.append(code)
        if code == 0:
            raise SimulationError("band 0 does not oscillate")
        time.sleep(0.05)
        return code, temp, [4e9] * len(levels)

    monkeypatch.setattr(vco, "run_band", run_band)
    with pytest.raises(SimulationError):
        vco.simulate(ENV, [(code, vco.COLD, 0.25) for code in vco.CODES], {})
    print(f"decks started: {sorted(started)}")
    assert len(started) <= 4


def test_simulate_runs_one_deck_a_band_and_temperature(monkeypatch):
    ring = LineRing()
    decks = []

    def run_band(env, code, temp, levels):
        decks.append((code, temp, tuple(levels)))
        return ring.run_band(env, code, temp, levels)

    monkeypatch.setattr(vco, "run_band", run_band)
    table = {}
    vco.simulate(ENV, [(3, vco.HOT, 0.45), (3, vco.HOT, 0.25), (3, vco.COLD, 0.25), (4, vco.HOT, 0.25)], table)
    assert sorted(decks) == [(3, vco.COLD, (0.25,)), (3, vco.HOT, (0.25, 0.45)), (4, vco.HOT, (0.25,))]
    assert table[vco.HOT][3][0.45] == pytest.approx(ring.frequency(3, vco.HOT, 0.45))
    assert table[vco.COLD][3] == {0.25: pytest.approx(ring.frequency(3, vco.COLD, 0.25))}


# range, overlap, gain and drift over both ends

def window_table(cold_shift=0.0, hot_shift=-0.1e9, gain=2.5e9):
    """Bands 150 MHz apart, each 500 MHz across the window, with each end shifted."""
    table = {}
    for temp, shift in ((vco.COLD, cold_shift), (vco.HOT, hot_shift)):
        table[temp] = {code: {vco.key(v): 3.0e9 + 0.15e9 * code + gain * (v - VMID) + shift
                              for v in (VLO, VMID, VHI)} for code in vco.CODES}
    return table


def test_window_figures_of_even_bands():
    figures = vco.window_figures(window_table(), VLO, VHI)

    # 500 MHz bands 150 MHz apart share 350 MHz, and the hot end sits 100 MHz, a fifth of a band, lower
    assert figures["f_low"] == pytest.approx(2.75e9)
    assert figures["f_high"] == pytest.approx(3.0e9 + 0.15e9 * 15 + 0.25e9 - 0.1e9)
    assert figures["overlap"] == pytest.approx(0.7)
    assert figures["drift"] == pytest.approx(0.2)
    assert all(gain == pytest.approx(2.5e9) for gain in figures["gains"].values())


@pytest.mark.parametrize("hot_shift", [-0.1e9, 0.1e9])
def test_window_figures_take_the_worse_end_of_the_range_either_way(hot_shift):
    figures = vco.window_figures(window_table(hot_shift=hot_shift), VLO, VHI)
    print(f"hot end shifted {hot_shift / 1e9:+.1f} GHz: {figures['f_low'] / 1e9:.3f} to "
          f"{figures['f_high'] / 1e9:.3f} GHz")

    # the larger lowest frequency and the smaller highest frequency of the two ends
    assert figures["f_low"] == pytest.approx(2.75e9 + max(hot_shift, 0.0))
    assert figures["f_high"] == pytest.approx(5.5e9 + min(hot_shift, 0.0))
    assert figures["drift"] == pytest.approx(0.2)


@pytest.mark.parametrize("temp", [vco.COLD, vco.HOT])
def test_window_figures_take_the_least_overlap_of_either_end(temp):
    # shift the bands above 6 up by 0.4 GHz at one end only, which leaves a gap of 50 MHz there
    table = window_table()
    for code in range(7, 16):
        table[temp][code] = {v: f + 0.4e9 for v, f in table[temp][code].items()}
    figures = vco.window_figures(table, VLO, VHI)
    assert figures["overlap"] == pytest.approx(-0.05 / 0.5)
    assert figures["overlaps"][vco.HOT if temp == vco.COLD else vco.COLD] == pytest.approx(0.7)


@pytest.mark.parametrize("narrow", [vco.COLD, vco.HOT])
def test_drift_is_counted_in_spans_of_the_narrower_end(narrow):
    # band 9 moves 120 MHz at the window's top, and one end's band 9 spans only 400 MHz
    table = window_table(hot_shift=0.0)
    table[vco.HOT][9][VHI] += 0.12e9
    if narrow == vco.COLD:
        table[vco.COLD][9][VHI] -= 0.1e9
        moved = 0.22e9
    else:
        table[vco.HOT][9][VLO] += 0.22e9
        moved = 0.22e9
    figures = vco.window_figures(table, VLO, VHI)
    print(f"narrow end {narrow:g} C: drift {figures['drift']:.3f} band at {figures['drift_at']}")
    assert figures["drift_at"] == ((9, VHI) if narrow == vco.COLD else (9, VLO))
    expected_span = 0.4e9 if narrow == vco.COLD else 0.5e9 - 0.22e9 + 0.12e9
    assert figures["drift"] == pytest.approx(moved / expected_span)


def test_drift_takes_the_window_ends_only():
    table = window_table(hot_shift=0.0)
    table[vco.HOT][4][VMID] += 0.3e9
    assert vco.window_figures(table, VLO, VHI)["drift"] == pytest.approx(0.0)


def test_window_figures_keep_the_sign_of_a_falling_band():
    table = window_table()
    table[vco.HOT][7][VLO], table[vco.HOT][7][VHI] = table[vco.HOT][7][VHI], table[vco.HOT][7][VLO]
    figures = vco.window_figures(table, VLO, VHI)
    assert figures["gains"][(7, vco.HOT)] == pytest.approx(-2.5e9)
    assert figures["gains"][(7, vco.COLD)] == pytest.approx(2.5e9)


def test_window_figures_fail_on_a_missing_or_garbled_point():
    table = window_table()
    del table[vco.COLD][3][VHI]
    with pytest.raises(MeasurementError):
        vco.window_figures(table, VLO, VHI)
    table = window_table()
    table[vco.HOT][3][VLO] = math.nan
    with pytest.raises(MeasurementError):
        vco.window_figures(table, VLO, VHI)


# the sweep at the other end

def line(gain=2.5e9, at_mid=4.0e9):
    return lambda level: at_mid + gain * (level - VMID)


@pytest.mark.parametrize("known, target, expected", [
    ((0.25, 0.45), 4.05e9, [0.35, 0.4]),        # bracketed, and a straight line puts it at 0.37 V
    ((0.25, 0.45), 3.8e9, [0.3]),               # 0.27 V, next to the known 0.25 V
    ((0.25, 0.35, 0.45), 4.4e9, [0.5, 0.55]),   # past the top known point, at 0.51 V
    ((0.25, 0.45), 3.45e9, [0.15]),             # 0.13 V, below the sweep, so its end
    ((0.25, 0.45), 5.0e9, [0.55]),              # 0.75 V, above the sweep, so its end
])
def test_next_sweep_levels_bracket_the_target(known, target, expected):
    f = line()
    assert vco.next_sweep_levels({v: f(v) for v in known}, target) == pytest.approx(expected)


def test_next_sweep_levels_stop_once_bracketed_or_at_the_end():
    f = line()
    assert vco.next_sweep_levels({v: f(v) for v in (0.25, 0.35, 0.4, 0.45)}, 4.05e9) == []
    assert vco.next_sweep_levels({v: f(v) for v in (0.45, 0.5, 0.55)}, 5.0e9) == []
    assert vco.next_sweep_levels({v: f(v) for v in (0.15, 0.2, 0.25)}, 3.0e9) == []


@pytest.mark.parametrize("gain", [2.5e9, -2.5e9])
def test_sweep_rounds_reach_an_adjacent_bracket(gain):
    f = line(gain)
    points = {0.25: f(0.25), 0.45: f(0.45)}
    target = 4.0e9 + gain * (0.215 - VMID)
    for _ in range(9):
        levels = vco.next_sweep_levels(points, target)
        if not levels:
            break
        assert not set(levels) & set(points)
        points.update({level: f(level) for level in levels})
    else:
        pytest.fail("the sweep did not settle")
    assert {0.2, 0.25} <= set(points)
    assert len(points) <= 5


def test_next_sweep_levels_fail_with_fewer_than_two_points():
    with pytest.raises(MeasurementError):
        vco.next_sweep_levels({0.25: 4e9}, 4.1e9)


@pytest.mark.parametrize("target, vctrl, reached", [
    (4.05e9, 0.37, True),
    (3.9e9, 0.31, True),
    (4.6e9, 0.55, False),
    (3.4e9, 0.15, False),
])
def test_lock_point_interpolates_and_never_extrapolates(target, vctrl, reached):
    f = line()
    found, gain, hit = vco.lock_point({v: f(v) for v in vco.SWEEP}, target)
    assert found == pytest.approx(vctrl)
    assert gain == pytest.approx(2.5e9)
    assert hit is reached


def test_lock_point_gives_the_local_gain():
    # a curve that steepens: the gain is that of the 50 mV step around the lock point
    points = {v: 3.5e9 + 4e9 * (v - 0.15) ** 2 / 0.4 for v in vco.SWEEP}
    vctrl, gain, reached = vco.lock_point(points, points[0.4] + 0.5 * (points[0.45] - points[0.4]))
    assert reached and vctrl == pytest.approx(0.425)
    assert gain == pytest.approx((points[0.45] - points[0.4]) / 0.05)


def test_lock_point_fails_on_garbled_points():
    with pytest.raises(MeasurementError):
        vco.lock_point({0.3: 4e9}, 4e9)
    with pytest.raises(MeasurementError):
        vco.lock_point({0.3: 4e9, 0.35: math.inf}, 4e9)


# hold: codes from one end, lock at the other

def collect(monkeypatch, ring):
    monkeypatch.setattr(vco, "run_band", ring.run_band)
    table = {}
    cases = vco.collect(ENV, PARAMS, table)
    return table, cases


def test_collect_picks_the_bands_as_the_search_does(monkeypatch):
    ring = LineRing()
    table, cases = collect(monkeypatch, ring)

    # cold bands at vmid: 7 gives 4.05, 13 gives 4.95 GHz; hot ones sit 100 MHz lower, so 14 lands on 5.0
    picks = {(c["target"], c["cal"]): c["band"] for c in cases}
    assert picks == {(4.0e9, vco.COLD): 7, (4.0e9, vco.HOT): 7, (5.0e9, vco.COLD): 13, (5.0e9, vco.HOT): 14}

    # every point once, and the middle only for the bands that the search tried
    assert len(ring.asked) == len(set(ring.asked))
    middles = {(code, temp) for code, temp, level in ring.asked if level == VMID}
    assert (0, vco.COLD) not in middles and (8, vco.COLD) in middles and (8, vco.HOT) in middles
    assert len(ring.asked) < 100


def middle_ring(table, temp):
    return vco.TableRing(table, temp)


@pytest.mark.parametrize("target", [2.6e9 + 0.05e9 * k for k in range(60)])
def test_search_band_picks_what_the_loop_search_picks(target):
    # the loop's search on every point, against the bounded search on the window ends and the middles it asks for
    from bench import loop
    full = LineRing(gain=2.5e9).table((VLO, VMID, VHI))
    expected = loop.search_band(middle_ring(full, vco.COLD), target, VMID)
    table = {vco.COLD: {code: {VLO: points[VLO], VHI: points[VHI]} for code, points in full[vco.COLD].items()}}
    asked = []
    for _ in range(10):
        try:
            band = vco.search_band(middle_ring(table, vco.COLD), target, VMID, (VLO, VHI))
            break
        except vco.MissingPoint as exc:
            code, temp, level = exc.point
            asked.append(code)
            table[temp][code][level] = full[temp][code][level]
    assert band == expected
    assert len(asked) <= 3


def test_search_band_asks_for_the_middle_of_a_falling_band():
    table = LineRing().table((VLO, VHI))
    table[vco.COLD][8] = {VLO: 4.3e9, VHI: 4.1e9}
    with pytest.raises(vco.MissingPoint) as caught:
        vco.search_band(middle_ring(table, vco.COLD), 5.0e9, VMID, (VLO, VHI))
    assert caught.value.point == (8, vco.COLD, VMID)


def hold_figures(ring, monkeypatch, env=ENV):
    table, cases = collect(monkeypatch, ring)
    return [vco.hold_figure(table, case, PARAMS, env) for case in cases]


def test_hold_finds_the_lock_point_at_the_other_end(monkeypatch):
    holds = hold_figures(LineRing(), monkeypatch)
    found = {(h["target"], h["cal"]): h["vctrl"] for h in holds}
    print(found)

    # band 7 meets 4.0 GHz at 0.33 V cold and 0.37 V hot; band 13 meets 5.0 GHz at 0.41 V hot; band 14 at 0.31 V cold
    assert found[(4.0e9, vco.COLD)] == pytest.approx(0.37)
    assert found[(4.0e9, vco.HOT)] == pytest.approx(0.33)
    assert found[(5.0e9, vco.COLD)] == pytest.approx(0.41)
    assert found[(5.0e9, vco.HOT)] == pytest.approx(0.31)
    assert all(h["reached"] for h in holds)
    assert all(h["kvco"] == pytest.approx(2.5e9) and h["gain"] == pytest.approx(2.5e9) for h in holds)


def test_hold_bandwidth_uses_the_corner_passives(monkeypatch):
    env = dict(ENV, res_scale=1.2, cap_scale=0.8)
    hold = hold_figures(LineRing(), monkeypatch, env)[0]

    # the codes come from nominal parts, the loop from the corner's R, C and unit current
    rs_code, icp_code, _ = codes.pick_codes(2.5e9, 250e6, 10e3, 12.7e-12, 0.2e-12, 2e-6)
    assert (hold["rs_code"], hold["icp_code"]) == (rs_code, icp_code)
    r = codes.R_FACTORS[rs_code] * 12e3
    expected = linear.unity_gain_frequency(icp_code * 2e-6 / 1.2, r, 12.7e-12 * 0.8, 0.18e-12 * 0.8 + 0.02e-12,
                                           2.5e9, 16, 250e6)
    print(f"codes rs {rs_code} icp {icp_code}: fc {hold['fc'] / 1e6:.3f} MHz")
    assert hold["fc"] == pytest.approx(expected, rel=1e-6)
    assert 7.5e6 < hold["fc"] < 12.5e6


@pytest.mark.parametrize("res_scale", [0.8, 1.2])
def test_hold_bandwidth_holds_the_pump_and_resistor_product(monkeypatch, res_scale):
    # the unit current goes as 1/res_scale, so Icp*R, and with it the bandwidth, stays put
    nominal = hold_figures(LineRing(), monkeypatch)[0]["fc"]
    spread = hold_figures(LineRing(), monkeypatch, dict(ENV, res_scale=res_scale))[0]["fc"]
    print(f"res_scale {res_scale}: fc {spread / 1e6:.3f} MHz against {nominal / 1e6:.3f} MHz")
    assert spread == pytest.approx(nominal, rel=0.01)


def test_hold_reports_a_missed_target_at_the_sweep_end(monkeypatch):
    # hot bands 600 MHz lower: 4.0 GHz from band 7 cold needs 0.57 V hot, past the sweep
    holds = hold_figures(LineRing(shift=-0.6e9), monkeypatch)
    hold = next(h for h in holds if h["target"] == 4.0e9 and h["cal"] == vco.COLD)
    assert hold["vctrl"] == pytest.approx(0.55)
    assert not hold["reached"]


def test_hold_fails_when_the_other_end_falls(monkeypatch):
    ring = LineRing()
    table, cases = collect(monkeypatch, ring)
    case = next(c for c in cases if c["cal"] == vco.COLD)
    points = table[vco.HOT][case["band"]]
    for level in points:
        points[level] = 2 * ring.frequency(case["band"], vco.HOT, 0.35) - points[level]
    with pytest.raises(MeasurementError):
        vco.hold_figure(table, case, PARAMS, ENV)


# the whole bench on a stand-in ring

def run_main(monkeypatch, capsys, tmp_path, ring):
    monkeypatch.setattr(spice, "corner_from_env", lambda: dict(ENV, dir=str(tmp_path), fref_mhz=312.5))
    monkeypatch.setattr(vco, "run_band", ring.run_band)
    monkeypatch.setattr(vco, "reference_states", lambda env, level: {})
    try:
        vco.main()
    finally:
        output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("shift", [-0.1e9, 0.1e9])
def test_main_prints_the_worst_of_each_figure(monkeypatch, capsys, tmp_path, shift):
    figures = run_main(monkeypatch, capsys, tmp_path, LineRing(shift=shift))
    print({k: v for k, v in figures.items() if not k.startswith("kvco_b")})
    assert figures["f_low_ghz"] == pytest.approx(2.75 + max(shift, 0) / 1e9)
    assert figures["f_high_ghz"] == pytest.approx(5.5 + min(shift, 0) / 1e9)
    assert figures["overlap_min"] == pytest.approx(0.7)
    assert figures["drift_band"] == pytest.approx(0.2)
    assert figures["kvco_b3_cold_ghz_per_v"] == pytest.approx(2.5)
    assert figures["kvco_b3_hot_ghz_per_v"] == pytest.approx(2.5)

    # hot slower: calibrated cold, the loop runs higher hot; hot faster: the other way round
    low, high = (0.31, 0.41) if shift < 0 else (0.29, 0.39)
    assert figures["hold_vctrl_min_v"] == pytest.approx(low, abs=1e-4)
    assert figures["hold_vctrl_max_v"] == pytest.approx(high, abs=1e-4)
    assert 7.5 < figures["hold_bw_min_mhz"] <= figures["hold_bw_max_mhz"] < 12.5


def test_main_writes_the_table(monkeypatch, capsys, tmp_path):
    ring = LineRing()
    run_main(monkeypatch, capsys, tmp_path, ring)
    with open(tmp_path / "vco_table.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(set(ring.asked))
    row = next(r for r in rows if r["band"] == "9" and r["temp_c"] == "85" and float(r["v"]) == VHI)
    assert float(row["f_ghz"]) == pytest.approx(ring.frequency(9, vco.HOT, VHI) / 1e9)


def test_main_fails_when_no_codes_fit(monkeypatch, capsys, tmp_path):
    # a gain of 0.2 GHz/V asks for a pump code past 31 at every resistor code
    with pytest.raises(MeasurementError):
        run_main(monkeypatch, capsys, tmp_path, LineRing(gain=0.2e9))


# the tuning plot

def test_tuning_curves_draw_both_ends(tmp_path):
    path = tmp_path / "vco_table.csv"
    vco.write_table(path, LineRing().table((VLO, VMID, VHI)))
    output = tmp_path / "tuning.png"
    plots.tuning_curves(path, output, "tt")
    assert output.stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "band,v,f_ghz\n3,0.25,4.1\n"])
def test_tuning_curves_fail_on_an_empty_or_old_table(tmp_path, text):
    path = tmp_path / "vco_table.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.tuning_curves(path, tmp_path / "tuning.png", "tt")


def test_reference_states_give_nodeset_lines_at_each_temperature(cases, tmp_path, monkeypatch):
    # stand in for ngspice: each reference run leaves the hand-written raw file
    def run_deck(text, name, folder, **kwargs):
        (pathlib.Path(folder) / f"{name}.raw").write_text((cases / "vco_reference_raw.txt").read_text())
        return ""

    monkeypatch.setattr(vco.spice, "run_deck", run_deck)
    states = vco.reference_states({**ENV, "dir": str(tmp_path)}, 0.35)
    assert set(states) == set(vco.TEMPERATURES)
    for lines in states.values():
        assert lines == [".nodeset v(vctrl)=0.35 v(xvco.nfix)=0.3915"]


def reference_runs(cases, monkeypatch, failing):
    """Stand-in for ngspice whose reference runs at the temperatures in failing find no operating point
    unless they start from a nodeset, and leave the hand-written raw file otherwise."""
    decks = {}

    def run_deck(text, name, folder, **kwargs):
        decks.setdefault(name, []).append(text)
        folder = pathlib.Path(folder)
        if any(name == vco.reference_name(temp) for temp in failing) and ".nodeset" not in text:
            (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise SimulationError(f"{name}: ngspice exited with 1")
        (folder / f"{name}.raw").write_text((cases / "vco_reference_raw.txt").read_text())
        return ""

    monkeypatch.setattr(vco.spice, "run_deck", run_deck)
    return decks


def test_a_reference_without_an_operating_point_starts_from_the_other_temperature(cases, tmp_path, monkeypatch):
    decks = reference_runs(cases, monkeypatch, [vco.COLD])
    states = vco.reference_states({**ENV, "dir": str(tmp_path)}, 0.35)
    cold = decks[vco.reference_name(vco.COLD)]
    assert len(cold) == 2 and ".nodeset" not in cold[0]
    assert ".nodeset v(vctrl)=0.35 v(xvco.nfix)=0.3915" in cold[1].splitlines()
    assert decks[vco.reference_name(vco.HOT)] == [cold[0].replace("-40.0", "85.0").replace("_cold", "_hot")]
    assert states[vco.COLD] == states[vco.HOT] == [".nodeset v(vctrl)=0.35 v(xvco.nfix)=0.3915"]


def test_references_fail_without_an_operating_point_at_either_temperature(cases, tmp_path, monkeypatch):
    reference_runs(cases, monkeypatch, vco.TEMPERATURES)
    with pytest.raises(SimulationError, match="either temperature"):
        vco.reference_states({**ENV, "dir": str(tmp_path)}, 0.35)


def test_a_reference_that_fails_in_another_way_is_not_run_again(cases, tmp_path, monkeypatch):
    decks = reference_runs(cases, monkeypatch, [])

    def run_deck(text, name, folder, **kwargs):
        decks.setdefault(name, []).append(text)
        (pathlib.Path(folder) / f"{name}.log").write_text("Error: unknown subckt: xvco\n")
        raise SimulationError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(vco.spice, "run_deck", run_deck)
    with pytest.raises(SimulationError, match="exited with 1"):
        vco.reference_states({**ENV, "dir": str(tmp_path)}, 0.35)
    assert all(len(texts) == 1 for texts in decks.values())


def test_reference_state_takes_a_named_run_at_any_temperature(cases, tmp_path, monkeypatch):
    decks = reference_runs(cases, monkeypatch, [])
    state = vco.reference_state({**ENV, "dir": str(tmp_path)}, 25.0, 0.35, "pump_ring_reference")
    lines = decks["pump_ring_reference"][0].splitlines()
    assert ".param celsius = 25.0" in lines and "set run = pump_ring_reference" in lines
    assert state == {"vctrl": pytest.approx(0.35), "xvco.nfix": pytest.approx(0.3915), "vdd": pytest.approx(0.7)}

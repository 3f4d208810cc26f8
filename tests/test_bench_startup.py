"""Start-up bench measurement tests"""
import math
import pathlib
import re

import numpy as np
import pytest

from bench import codes, spice, startup
from bench.measure import MeasurementError

VDD = 0.7
ENV = {"corner": "tt", "vdd": VDD, "dir": "/run", "header": "/run/header.spice", "netlist": "/run/cells.spice"}
WAKE_STOP_US = 8.0


def resolved(text):
    """A run's deck with its fragments in place and its quoted parameters written where they are used."""
    text = spice.expand(text)
    quoted = dict(re.findall(r'^\.param (\w+) = "(.*)"$', text, re.M))
    return re.sub(r"\{(\w+)\}", lambda match: quoted.get(match.group(1), match.group(0)), text)


def charging(time, start, tau, final=10e-6):
    """Current that rises from zero at start toward final with one time constant."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))


def use_waves(monkeypatch, wave):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)


# settling of the bias current

def test_settle_time_of_one_time_constant():
    time = np.arange(0, 300e-9, 10e-12)
    settle, final = startup.settle_time(time, charging(time, 0.0, 20e-9), 0.0, "test")

    # 5 % of the final value is left after ln(20) time constants
    assert settle == pytest.approx(20e-9 * math.log(20), abs=20e-12)
    assert final == pytest.approx(10e-6, rel=1e-6)


def test_settle_time_counts_from_the_start():
    time = np.arange(0, 300e-9, 10e-12)
    settle, _ = startup.settle_time(time, charging(time, 50e-9, 20e-9), 50e-9, "test")
    assert settle == pytest.approx(20e-9 * math.log(20), abs=20e-12)


def test_settle_time_waits_out_an_overshoot():
    # an overshoot to 1.3 times the final value that decays back with 10 ns
    time = np.arange(0, 300e-9, 10e-12)
    current = 10e-6 * (1 + 0.3 * np.exp(-time / 10e-9))
    current[time < 1e-9] = 0.0
    settle, _ = startup.settle_time(time, current, 0.0, "test")
    assert settle == pytest.approx(10e-9 * math.log(0.3 / 0.05), abs=20e-12)


def test_settle_time_fails_while_still_moving():
    time = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(MeasurementError):
        startup.settle_time(time, charging(time, 0.0, 300e-9), 0.0, "test")


def test_settle_time_fails_without_current():
    time = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(MeasurementError):
        startup.settle_time(time, -charging(time, 0.0, 20e-9), 0.0, "test")


def test_settle_time_fails_when_settled_from_the_start():
    time = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(MeasurementError):
        startup.settle_time(time, np.full_like(time, 10e-6), 0.0, "test")


def test_settle_time_fails_on_a_garbled_sample():
    time = np.arange(0, 300e-9, 10e-12)
    current = charging(time, 0.0, 20e-9)
    current[500] = np.nan
    with pytest.raises(MeasurementError):
        startup.settle_time(time, current, 0.0, "test")


# power-down release and supply ramp on stand-in waves

def test_run_pd_counts_from_the_falling_edge(monkeypatch):
    time = np.arange(0, 60e-9, 2e-12)
    pd = np.interp(time, [5e-9, 5.04e-9], [VDD, 0.0])
    use_waves(monkeypatch, {"time": time, "pd": pd, "i": charging(time, 5.1e-9, 2e-9)})
    name, settle_ns = startup.run_pd(ENV)

    # pd crosses vdd/2 at 5.02 ns and the current starts 80 ps later
    assert name == "bias_pd_ns"
    assert settle_ns == pytest.approx(0.08 + 2 * math.log(20), abs=0.003)


def test_run_pd_fails_on_a_second_falling_edge(monkeypatch):
    time = np.arange(0, 60e-9, 2e-12)
    pd = np.interp(time, [5e-9, 5.04e-9, 8e-9, 8.04e-9, 9e-9, 9.04e-9], [VDD, 0.0, 0.0, VDD, VDD, 0.0])
    use_waves(monkeypatch, {"time": time, "pd": pd, "i": charging(time, 5.1e-9, 2e-9)})
    with pytest.raises(MeasurementError):
        startup.run_pd(ENV)


def test_run_ramp_counts_from_time_zero(monkeypatch):
    time = np.arange(0, 300e-9, 100e-12)
    use_waves(monkeypatch, {"time": time, "i": charging(time, 60e-9, 15e-9)})
    name, settle_ns = startup.run_ramp(ENV)
    assert name == "bias_ramp_ns"
    assert settle_ns == pytest.approx(60 + 15 * math.log(20), abs=0.2)


# ring enable on stand-in waves

def ring_start(slow_periods, steady_period=0.4e-9, low_swing=0, step=1e-12, stop_ns=startup.RING_STOP):
    """Enable at 30 ps, then the clock with the given slow periods before the steady ones."""
    time = np.arange(0, stop_ns * 1e-9 + step / 2, step)
    enable = np.interp(time, [0.01e-9, 0.05e-9], [0.0, VDD])
    edges = [0.2e-9]
    for period in slow_periods:
        edges.append(edges[-1] + period)
    while edges[-1] < time[-1]:
        edges.append(edges[-1] + steady_period)

    # draw each cycle as a sine between its rising crossings, the first ones short of full swing
    clock = np.zeros_like(time)
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (time >= start) & (time < stop)
        amplitude = 0.25 if index < low_swing else 0.37
        clock[inside] = VDD / 2 + amplitude * np.sin(2 * np.pi * (time[inside] - start) / (stop - start))
    clock[time < edges[0]] = VDD / 2 - 0.01
    return {"time": time, "en": enable, "ck": clock}, edges


@pytest.mark.parametrize("slow_periods, low_swing, first", [
    ([0.6e-9, 0.5e-9, 0.45e-9], 0, 3),   # three long cycles
    ([0.4e-9, 0.4e-9], 4, 4),           # four cycles short of full swing
    ([], 0, 0),                          # steady from the first edge
])
def test_run_ring_times_the_first_good_cycle(monkeypatch, slow_periods, low_swing, first):
    wave, edges = ring_start(slow_periods, low_swing=low_swing)
    use_waves(monkeypatch, wave)
    name, start_ns = startup.run_ring(ENV, 0.35)
    print(f"slow periods {slow_periods}, {low_swing} low cycles: steady {start_ns:.3f} ns after enable")
    assert name == "ring_en_ns"
    assert start_ns == pytest.approx((edges[first] - 0.03e-9) * 1e9, abs=0.002)


def test_run_ring_judges_each_period_within_one_percent(monkeypatch):
    # a cycle 0.5 % long passes and one 2 % long does not
    wave, edges = ring_start([0.402e-9, 0.408e-9, 0.4e-9])
    use_waves(monkeypatch, wave)
    _, start_ns = startup.run_ring(ENV, 0.35)
    assert start_ns == pytest.approx((edges[2] - 0.03e-9) * 1e9, abs=0.002)


def test_run_ring_fails_when_a_late_cycle_goes_bad(monkeypatch):
    wave, edges = ring_start([])
    time = wave["time"]
    late = (time >= edges[-4]) & (time < edges[-3])
    wave["ck"][late] = VDD / 2 + 0.5 * (wave["ck"][late] - VDD / 2)
    use_waves(monkeypatch, wave)
    with pytest.raises(MeasurementError):
        startup.run_ring(ENV, 0.35)


def test_run_ring_fails_on_a_dead_ring(monkeypatch):
    wave, _ = ring_start([])
    wave["ck"][:] = 0.0
    use_waves(monkeypatch, wave)
    with pytest.raises(MeasurementError):
        startup.run_ring(ENV, 0.35)


def test_run_ring_runs_long_when_the_short_run_never_settles(monkeypatch):
    # the short run shows a clock still slowing down, the long one a start after 8 slow cycles
    short, _ = ring_start([0.5e-9 + 0.05e-9 * k for k in range(12)])
    long, edges = ring_start([0.6e-9] * 8, stop_ns=12.0)
    stops = []

    def run_deck(text, name, folder):
        stops.append(float(re.search(r"^\.tran \S+ (\S+)n", resolved(text), re.M).group(1)))

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: short if len(stops) == 1 else long)
    _, start_ns = startup.run_ring(ENV, 0.35)
    assert stops == [startup.RING_STOP, startup.RING_STOP_LONG]
    assert start_ns == pytest.approx((edges[8] - 0.03e-9) * 1e9, abs=0.002)


# wake from a discharged state

def exponential(time, start_level, final, tau):
    return final + (start_level - final) * np.exp(-time / tau)


def test_line_settle_time_of_a_rising_line():
    # 0.35 V from 0 V with 0.5 us: 1 mV is left after ln(350) time constants
    time = np.linspace(0, 8e-6, 1601)
    settle = startup.line_settle_time(time, exponential(time, 0.0, 0.35, 0.5e-6), 0.35, "vmid")
    assert settle == pytest.approx(0.5e-6 * math.log(350), rel=0.005)


def test_line_settle_time_of_a_falling_line():
    # a line that starts at the supply and falls 0.3 V with 0.4 us
    time = np.linspace(0, 8e-6, 1601)
    settle = startup.line_settle_time(time, exponential(time, 0.7, 0.4, 0.4e-6), 0.4, "vref")
    assert settle == pytest.approx(0.4e-6 * math.log(300), rel=0.005)


def test_line_settle_time_counts_against_the_given_final_value():
    # the run ends 0.5 mV above the operating point, so the line is 1 mV from it at 1.5 mV from its own end
    time = np.linspace(0, 8e-6, 1601)
    value = exponential(time, 0.0, 0.3505, 0.5e-6)
    settle = startup.line_settle_time(time, value, 0.35, "vmid")
    assert settle == pytest.approx(0.5e-6 * math.log(0.3505 / 1.5e-3), rel=0.005)


def test_line_settle_time_fails_on_a_line_that_never_settles():
    time = np.linspace(0, 8e-6, 1601)
    with pytest.raises(MeasurementError):
        startup.line_settle_time(time, exponential(time, 0.0, 0.35, 3e-6), 0.35, "vmid")


def test_line_settle_time_fails_when_the_run_ends_away_from_the_final_value():
    time = np.linspace(0, 8e-6, 1601)
    with pytest.raises(MeasurementError):
        startup.line_settle_time(time, exponential(time, 0.0, 0.3515, 0.2e-6), 0.35, "vmid")


def test_line_settle_time_fails_when_it_settles_near_the_end():
    # within 1 mV only over the last 0.2 us of the run
    time = np.linspace(0, 8e-6, 1601)
    value = 0.35 - 2e-3 * (time < 7.8e-6)
    with pytest.raises(MeasurementError):
        startup.line_settle_time(time, value, 0.35, "vmid")


def test_line_settle_time_fails_when_settled_from_the_start():
    time = np.linspace(0, 8e-6, 1601)
    with pytest.raises(MeasurementError):
        startup.line_settle_time(time, np.full_like(time, 0.35), 0.35, "vmid")


@pytest.mark.parametrize("garble", ["nan", "time"])
def test_line_settle_time_fails_on_a_garbled_waveform(garble):
    time = np.linspace(0, 8e-6, 1601)
    value = exponential(time, 0.0, 0.35, 0.5e-6)
    if garble == "nan":
        value[800] = np.nan
    else:
        time[800] = time[799]
    with pytest.raises(MeasurementError):
        startup.line_settle_time(time, value, 0.35, "vmid")


WAKE_TAUS = {"xvco.vmid": 0.3e-6, "xvco.vmf": 0.32e-6, "xvco.nfd": 0.25e-6, "xvco.nfix": 0.3e-6,
             "xvco.vref": 0.2e-6, "xvco.vrf": 0.22e-6, "xvco.p0": 0.1e-6, "xvco.p0f": 0.12e-6,
             "xlpf.c1": 0.4e-6, "vctrl": 0.38e-6}
WAKE_FINALS = {"xvco.vmid": 0.35, "xvco.vmf": 0.35, "xvco.nfd": 0.40, "xvco.nfix": 0.40, "xvco.vref": 0.40,
               "xvco.vrf": 0.40, "xvco.p0": 0.52, "xvco.p0f": 0.52, "xlpf.c1": 0.35, "vctrl": 0.35}
STARTS = {"xvco.vref": 0.7, "xvco.vrf": 0.7, "xvco.p0": 0.7, "xvco.p0f": 0.7}


CELLS = ["bias", "cp", "lpf", "vco", "d2s", "div2", "outbuf"]
START = {"en": 0.0, "xvco.rep": 0.37, "xvco.an": 0.65, "xvco.ap": 0.66, "xvco.t0": 0.31, "xvco.u0": 0.2,
         "xvco.fm0": 0.1, "xvco.tm0": 0.1, "xvco.enb": VDD}


def final_log(finals):
    return "\n".join(f"final_{node.replace('.', '_')} = {value:.10e}" for node, value in finals.items()) + "\n"


def start_log(start):
    return "\n".join(f"{node} = {value:.10e}" for node, value in start.items()) + "\n"


def use_wake(monkeypatch, tmp_path, taus, finals=WAKE_FINALS, start=START):
    """Stand-in runs: the wake as exponentials from each line's start, the operating points as logs."""
    time = np.linspace(0, WAKE_STOP_US * 1e-6, 2001)
    columns = []
    for node in startup.wake_nodes():
        columns += [time, exponential(time, STARTS.get(node, 0.0), WAKE_FINALS[node], taus[node])]
    np.savetxt(tmp_path / "wake.txt", np.column_stack(columns))
    decks = []

    def run_deck(text, name, folder):
        decks.append(name)
        logs = {"wake_sweep": f"final_en = {VDD}\n" + final_log(finals), "wake_start": start_log(start),
                "wake_final": final_log(finals)}
        return logs.get(name, "")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} vdd vss\n.ends {cell}\n" for cell in CELLS))
    return dict(ENV, dir=str(tmp_path), netlist=str(netlist)), decks


def test_run_wake_takes_the_slowest_line_and_c1_apart(monkeypatch, tmp_path):
    env, decks = use_wake(monkeypatch, tmp_path, WAKE_TAUS)
    figures = startup.run_wake(env)
    assert decks == ["wake", "wake_sweep"]
    assert figures["wake_us"] == pytest.approx(0.32 * math.log(350), rel=0.01)
    assert figures["c1_settle_us"] == pytest.approx(0.4 * math.log(350), rel=0.01)


@pytest.mark.parametrize("slow", ["xvco.vref", "xvco.p0f"])
def test_run_wake_finds_the_slowest_line_wherever_it_is(monkeypatch, tmp_path, slow):
    taus = dict(WAKE_TAUS, **{slow: 0.5e-6})
    env, _ = use_wake(monkeypatch, tmp_path, taus)
    swing = abs(STARTS.get(slow, 0.0) - WAKE_FINALS[slow])
    assert startup.run_wake(env)["wake_us"] == pytest.approx(0.5 * math.log(swing / 1e-3), rel=0.01)


@pytest.mark.parametrize("final_fails", [False, True])
def test_run_wake_solves_from_the_balance_point_when_the_sweep_stops_short(monkeypatch, tmp_path, final_fails):
    env, _ = use_wake(monkeypatch, tmp_path, WAKE_TAUS)
    decks = []

    def run_deck(text, name, folder):
        decks.append(name)
        if name == "wake_final" and final_fails:
            raise spice.SimulationError("wake_final: no operating point")
        logs = {"wake_start": start_log(START), "wake_sweep": "final_en = 0.35\n" + final_log(WAKE_FINALS),
                "wake_final": final_log(WAKE_FINALS)}
        return logs.get(name, "")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    if final_fails:
        with pytest.raises(spice.SimulationError):
            startup.run_wake(env)
    else:
        assert startup.run_wake(env)["wake_us"] == pytest.approx(0.32 * math.log(350), rel=0.01)
    assert decks == ["wake", "wake_sweep", "wake_start", "wake_final"]


def test_run_wake_fails_when_the_netlist_lacks_the_filter(monkeypatch, tmp_path):
    env, decks = use_wake(monkeypatch, tmp_path, WAKE_TAUS)
    pathlib.Path(env["netlist"]).write_text(".subckt bias vdd vss\n.ends bias\n.subckt vco vdd vss\n.ends vco\n")
    with pytest.raises(spice.SimulationError, match="cp, lpf"):
        startup.run_wake(env)
    assert decks == []


def test_run_wake_fails_without_the_replica_level(monkeypatch, tmp_path):
    start = {node: value for node, value in START.items() if node != "xvco.rep"}
    env, _ = use_wake(monkeypatch, tmp_path, WAKE_TAUS, start=start)

    def run_deck(text, name, folder):
        if name == "wake_sweep":
            raise spice.SimulationError("wake_sweep: dc simulation(s) aborted")
        return start_log(start) if name == "wake_start" else ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    with pytest.raises(spice.SimulationError):
        startup.run_wake(env)


def test_run_wake_fails_on_a_missing_final_value(monkeypatch, tmp_path):
    finals = {node: value for node, value in WAKE_FINALS.items() if node != "xvco.vrf"}
    env, _ = use_wake(monkeypatch, tmp_path, WAKE_TAUS, finals=finals)
    with pytest.raises(spice.SimulationError):
        startup.run_wake(env)


@pytest.mark.parametrize("content", [None, "time vmid\n0 0.1\n", "0 0.1 0 0.2\n"])
def test_run_wake_fails_on_a_missing_or_garbled_waveform_file(monkeypatch, tmp_path, content):
    env, _ = use_wake(monkeypatch, tmp_path, WAKE_TAUS)
    if content is None:
        (tmp_path / "wake.txt").unlink()
    else:
        (tmp_path / "wake.txt").write_text(content)
    with pytest.raises(spice.SimulationError):
        startup.run_wake(env)


def test_wake_deck_starts_discharged_and_holds_en_low():
    deck = resolved(startup.wake_deck(ENV))
    assert re.search(r"^\.tran .* uic$", deck, re.MULTILINE)
    assert re.search(r"^Ven en 0 0$", deck, re.MULTILINE)
    assert re.search(r"^Vwake wake 0 \{vdd\}$", deck, re.MULTILINE)
    assert re.search(r"^Vhold hold 0 0$", deck, re.MULTILINE)
    assert not re.search(r"^\.(ic|nodeset)", deck, re.MULTILINE)

    # middle preset, resistor code 1 and the pump's reset code with pen low
    for line in ["Vpre0 pre0 0 0", "Vpre1 pre1 0 {vdd}", "Vrs0 rs0 0 {vdd}", "Vrs1 rs1 0 0", "Vic4 ic4 0 {vdd}",
                 "Vic0 ic0 0 0", "Vpen pen 0 0"]:
        assert re.search(rf"^{re.escape(line)}$", deck, re.MULTILINE), line


def test_final_deck_raises_en_and_starts_the_ring_balanced():
    deck = resolved(startup.final_deck(ENV, startup.balanced_guess(START, VDD)))
    assert re.search(r"^Ven en 0 \{vdd\}$", deck, re.MULTILINE)
    assert re.search(r"^Vwake wake 0 0$", deck, re.MULTILINE)
    assert re.search(r"^Vhold hold 0 0$", deck, re.MULTILINE)
    nodes = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", " ".join(re.findall(r"^\.nodeset (.*)$", deck, re.MULTILINE))))
    for stage in ["xvco.an", "xvco.ap", "xvco.bn", "xvco.bp", "on", "op"]:
        assert float(nodes[stage]) == pytest.approx(0.37)
    assert float(nodes["xvco.t2"]) == pytest.approx(0.31)
    assert float(nodes["en"]) == pytest.approx(VDD)


def test_wake_deck_writes_the_lines_in_the_order_that_the_bench_reads():
    deck = resolved(startup.wake_deck(ENV))
    probes = [f"v({node})" for node in startup.wake_nodes()]
    assert re.search(r"^\.tran 5\.0n 8\.0u 0 10\.0n uic$", deck, re.M)
    assert re.search(r"^\.save (.*)$", deck, re.M).group(1).split() == probes
    assert re.search(r"^wrdata \{\$run\}\.txt (.*)$", deck, re.M).group(1).split() == probes
    assert "set run = wake" in deck


@pytest.mark.parametrize("make", [lambda: startup.start_deck(ENV), lambda: startup.sweep_deck(ENV),
                                  lambda: startup.final_deck(ENV, startup.balanced_guess(START, VDD)),
                                  lambda: startup.wake_deck(ENV), lambda: startup.ring_deck(ENV, 0.35)])
def test_every_ring_deck_holds_the_ring_at_band_8(make):
    deck = resolved(make())
    levels = dict(re.findall(r"^Vc(\d+) c\d+ 0 (\S+)$", deck, re.M))
    logic = re.findall(r"^Vc(\d+) c\d+ 0 \{(\w+)\}$", codes.band_sources(startup.BAND), re.M)
    assert levels == {unit: "0" if level == "0" else "{vdd}" for unit, level in logic}
    assert startup.BAND == 8 and levels["8"] == "0" and levels["9"] == "{vdd}"


def test_sweep_deck_raises_en_to_the_supply_in_twenty_steps():
    deck = resolved(startup.sweep_deck(dict(ENV, vdd=0.63)))
    assert "set en_top = 0.63" in deck and "set en_step = 0.0315" in deck
    assert "dc Ven 0 $en_top $en_step" in deck


@pytest.mark.parametrize("make, lines", [
    (lambda env: startup.ramp_deck(env), ["Vdd vdd 0 PWL(0 0 100.0n 0.63)", ".tran 10p 300.0n 0 100p"]),
    (lambda env: startup.pd_deck(env), ["Vps pds 0 PWL(0 0.63 5.0n 0.63 5.04n 0)", ".tran 1p 60.0n 0 2p"]),
    (lambda env: startup.ring_deck(env, 0.35, 60.0), ["Ven en 0 PWL(0 0 0.01n 0 0.05n 0.63)", "Vc vc 0 0.35",
                                                      ".tran 0.5p 60.0n 0 1p", "Xbuf vdd 0 ck vdd clk_out outbuf"]),
])
def test_bias_and_ring_decks_carry_the_corner_as_written(make, lines):
    deck = resolved(make(dict(ENV, vdd=0.63)))
    for line in lines:
        assert re.search(rf"^{re.escape(line)}$", deck, re.M), line


# the logic's waits

CONTROL = """module pll_ctrl #(
    parameter int WAKE_NS = 3750,             // ring's lines
    parameter int C1_NS = 4000,
    parameter int LOCK_CYCLES = 32
) ();
endmodule
"""


def test_read_wait_ns_finds_both_parameters():
    assert startup.read_wait_ns(CONTROL, "WAKE_NS") == 3750
    assert startup.read_wait_ns(CONTROL, "C1_NS") == 4000


@pytest.mark.parametrize("text", [
    CONTROL.replace("WAKE_NS = 3750", "WAKE_CYCLES = 938"),
    CONTROL.replace("3750", "3.75e3"),
    CONTROL.replace("3750", "WAKE_US * 1000"),
    CONTROL.replace("3750", "-3750"),
    CONTROL.replace("3750", "0"),
    CONTROL + "    parameter int WAKE_NS = 4000,\n",
])
def test_read_wait_ns_fails_on_a_missing_or_garbled_parameter(text):
    with pytest.raises(ValueError):
        startup.read_wait_ns(text, "WAKE_NS")


def test_reference_frequencies_match_the_trim_table():
    from bench import gen_trim
    for code in startup.REFERENCE_CODES:
        assert float(startup.reference_hz(code)) == pytest.approx(gen_trim.REFERENCE_HZ[code], rel=1e-12)


def test_wait_arithmetic_at_codes_0_and_7():
    # 3750 ns is 937.5 cycles at 250 MHz and 1171.875 at 312.5 MHz, both rounded up
    assert startup.wait_cycles(3750, 0) == 938
    assert startup.wait_cycles(3750, 7) == 1172
    assert float(startup.wake_wait_s(3750, 0)) == pytest.approx(3.752e-6, rel=1e-12)
    assert float(startup.wake_wait_s(3750, 7)) == pytest.approx(3.7504e-6, rel=1e-12)

    # C1 adds 250 ns after the trim: 62.5 and 78.125 cycles, rounded up apart from the wake
    assert float(startup.c1_wait_s(3750, 4000, 0)) == pytest.approx((938 + 63) / 250e6, rel=1e-12)
    assert float(startup.c1_wait_s(3750, 4000, 7)) == pytest.approx((1172 + 79) / 312.5e6, rel=1e-12)


def test_wait_cycles_are_exact_at_a_whole_count():
    # 4000 ns is exactly 1000 and 1250 cycles, with no cycle added by rounding
    assert startup.wait_cycles(4000, 0) == 1000
    assert startup.wait_cycles(4000, 7) == 1250


def test_c1_wait_is_the_wake_alone_when_c1_needs_no_more():
    assert startup.c1_wait_s(3750, 3000, 0) == startup.wake_wait_s(3750, 0)


def test_waits_take_the_shortest_code(tmp_path):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(CONTROL)
    wake_us, c1_us = startup.waits(path)
    wake = [math.ceil(3750e-9 * f) / f for f in (250e6 + 62.5e6 * k / 7 for k in range(8))]
    assert wake_us == pytest.approx(min(wake) * 1e6, rel=1e-9)
    assert wake_us < max(wake) * 1e6
    assert c1_us >= 4.0


def test_waits_fail_without_the_file(tmp_path):
    with pytest.raises(OSError):
        startup.waits(tmp_path / "pll_ctrl.sv")


def test_margin_is_wait_over_measured():
    assert startup.margin_pct(4.0, 3.2) == pytest.approx(25.0)
    assert startup.margin_pct(3.0, 4.0) == pytest.approx(-25.0)
    with pytest.raises(MeasurementError):
        startup.margin_pct(4.0, 0.0)

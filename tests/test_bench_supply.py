"""Supply ripple bench measurement tests"""
import concurrent.futures
import math
import pathlib
import re

import numpy as np
import pytest

from bench import codes, measure, spice, supply
from bench.measure import MeasurementError
from bench.spice import SimulationError
from bench.nodeset import nodeset_lines

VDD = 0.7
FM = 100e6
OMEGA = 2 * math.pi * FM
AMPLITUDE = 10e-3
REACH = (0.20, 0.50)


def rippled_edges(f0, gain, phase_deg=0.0, span=100e-9, start=0.0):
    """Edges of a clock whose frequency is f0 + gain * AMPLITUDE * sin(OMEGA t + phase), found exactly.

    Its phase in cycles is f0 t - gain * AMPLITUDE * cos(OMEGA t + phase) / OMEGA, so each edge solves
    that phase equal to an integer. The correction is tiny, so a few fixed-point steps settle it.
    """
    phase = math.radians(phase_deg)
    first = math.ceil(f0 * start - gain * AMPLITUDE * math.cos(OMEGA * start + phase) / OMEGA)
    cycles = np.arange(first, first + int(span * f0) + 1)
    edges = cycles / f0
    for _ in range(20):
        edges = (cycles + gain * AMPLITUDE * np.cos(OMEGA * edges + phase) / OMEGA) / f0
    return edges


def clock_wave(edges, stop, step=1e-12, rail=None, edge=20e-12, falls=None):
    """Rail-to-rail wave whose rising edges cross half the rail at the given times, falling half a period
    later or at the given fall times."""
    time = np.arange(0.0, stop, step)
    corners_t, corners_v = [0.0], [0.0]
    period = float(np.median(np.diff(edges)))
    if falls is None:
        falls = np.asarray(edges) + period / 2
    for mid, fall in zip(edges, falls):
        rise = mid - edge / 2
        corners_t += [rise, rise + edge, fall - edge / 2, fall + edge / 2]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    vdd = np.full_like(time, VDD) if rail is None else rail(time)
    return time, vdd * np.interp(time, corners_t, corners_v), vdd


# time interval error

def test_tie_of_a_sinusoid_with_a_frequency_offset():
    # 4 ps of peak-to-peak TIE on a clock 13 MHz off 5 GHz, over ten ripple periods
    f0 = 5.013e9
    index = np.arange(int(100e-9 * f0) + 1)
    ideal = 0.7e-9 + index / f0
    edges = ideal + 2e-12 * np.cos(OMEGA * ideal + 0.4)
    tie = measure.time_interval_error(edges)
    print(f"TIE {np.ptp(tie) * 1e12:.3f} ps peak to peak")
    assert np.ptp(tie) == pytest.approx(4e-12, rel=0.01)

    # 502 edges are not a whole number of ripple periods, so the line takes up a little of the sinusoid
    assert tie == pytest.approx(edges - ideal, abs=0.2e-12)


def test_tie_removes_a_linear_drift():
    # a clock 0.3% off its nominal period has no TIE against its own mean rate
    edges = 1e-9 + np.arange(500) * 200.6e-12
    assert np.ptp(measure.time_interval_error(edges)) < 1e-18


def test_tie_keeps_a_step_in_phase():
    # a 3 ps late step halfway, less what the line takes up
    edges = np.arange(400) * 200e-12
    edges[200:] += 3e-12
    tie = measure.time_interval_error(edges)
    assert np.ptp(tie) == pytest.approx(3e-12, rel=0.3)
    assert tie[199] < 0 < tie[200]


@pytest.mark.parametrize("edges", [
    [],
    [1e-9, 2e-9],
    [1e-9, 2e-9, float("nan"), 4e-9],
    [1e-9, 3e-9, 2e-9, 4e-9],
    [1e-9, 1e-9, 2e-9, 3e-9],
])
def test_tie_refuses_garbled_edges(edges):
    with pytest.raises(MeasurementError):
        measure.time_interval_error(edges)


# supply sensitivity

@pytest.mark.parametrize("f0, gain, phase", [
    (5.0e9, 0.5e9, 0.0),
    (4.0e9, 1.6e9, 180.0),
    (4.5e9, 0.8e9, -60.0),
])
def test_supply_sensitivity_known_answers(f0, gain, phase):
    edges = rippled_edges(f0, gain, phase, start=5.2e-9)
    found = measure.supply_sensitivity(edges, AMPLITUDE, FM)
    print(f"{f0 / 1e9} GHz: {found['gain'] / 1e9:.4f} GHz/V at {found['phase_deg']:.2f} deg")
    assert found["frequency"] == pytest.approx(f0, rel=1e-6)
    assert found["gain"] == pytest.approx(gain, rel=1e-3)
    assert (found["phase_deg"] - phase + 180) % 360 - 180 == pytest.approx(0, abs=0.2)


def test_supply_sensitivity_agrees_with_the_tie_budget():
    # 0.5 GHz/V and 10 mV at 100 MHz on 5 GHz: df dV / (pi fm f0) = 3.18 ps peak to peak
    edges = rippled_edges(5e9, 0.5e9)
    tie = measure.time_interval_error(edges)
    expected = 0.5e9 * AMPLITUDE / (math.pi * FM * 5e9)
    assert np.ptp(tie) == pytest.approx(expected, rel=0.01)
    assert 2 * measure.supply_sensitivity(edges, AMPLITUDE, FM)["tie_amplitude"] == pytest.approx(expected, rel=1e-3)


def test_supply_sensitivity_tells_the_sign():
    rising = measure.supply_sensitivity(rippled_edges(5e9, 0.5e9, 0.0), AMPLITUDE, FM)
    falling = measure.supply_sensitivity(rippled_edges(5e9, 0.5e9, 180.0), AMPLITUDE, FM)
    assert abs(rising["phase_deg"]) < 1
    assert abs(falling["phase_deg"]) > 179


@pytest.mark.parametrize("edges, amplitude", [
    (np.arange(100) * 200e-12, 0.0),
    (np.arange(20) * 200e-12, AMPLITUDE),
    (np.arange(1000)[::-1] * 200e-12, AMPLITUDE),
    (np.array([1e-9, np.inf, 3e-9]), AMPLITUDE),
])
def test_supply_sensitivity_refuses_bad_input(edges, amplitude):
    with pytest.raises(MeasurementError):
        measure.supply_sensitivity(edges, amplitude, FM)


# edges of a bench wave

def wave_of(edges, stop, rail=None):
    time, clock, vdd = clock_wave(edges, stop, rail=rail)
    return {"time": time, "vdd": vdd, "ck": clock, "out": clock, "vctrl": np.full_like(time, 0.35)}


def test_window_edges_on_a_rippled_rail():
    # Crossings are taken at half the moving rail, so a clean clock reads clean.
    edges = 0.3e-9 + np.arange(60) * 250e-12
    wave = wave_of(edges, 16e-9, rail=lambda t: VDD + AMPLITUDE * np.sin(OMEGA * t))
    found = supply.window_edges(wave, "out", 1e-9, 14e-9)
    assert found == pytest.approx(edges[(edges >= 1e-9) & (edges <= 14e-9)], abs=0.01e-12)


def test_window_edges_refuses_a_missing_cycle():
    edges = np.delete(0.3e-9 + np.arange(60) * 250e-12, 30)
    with pytest.raises(MeasurementError):
        supply.window_edges(wave_of(edges, 16e-9), "out", 1e-9, 14e-9)


def test_window_edges_refuses_a_clock_whose_swing_decays():
    edges = 0.3e-9 + np.arange(60) * 250e-12
    wave = wave_of(edges, 16e-9)
    wave["out"] = 0.5 * wave["vdd"] + (wave["out"] - 0.5 * wave["vdd"]) * np.exp(-wave["time"] / 40e-9)
    with pytest.raises(measure.SwingError, match="moves from"):
        supply.window_edges(wave, "out", 1e-9, 14e-9)
    assert supply.window_edges(wave, "out", 1e-9, 14e-9, guarded=False).size == 52


def test_a_slow_ring_run_is_run_again_long_enough_for_its_swing():
    assert supply.ring_stop(6e9) == supply.RING_STOP
    assert supply.ring_stop(3e9) == pytest.approx(3.3e-9, abs=1e-15)


def known_points(points):
    ring = supply.Ring(ENV, pathlib.Path("."))
    for key, value in points.items():
        future = concurrent.futures.Future()
        if isinstance(value, Exception):
            future.set_exception(value)
        else:
            future.set_result(value)
        ring.points[key] = future
    return ring


def test_ring_run_stops_for_the_nearest_band_at_or_below():
    ring = known_points({(4, 0.35): 3.3e9, (4, 0.30): 3.2e9, (8, 0.35): 4.4e9, (7, 0.35): SimulationError("x")})
    print(f"stops {ring.expected_stop(3) * 1e9:.1f}, {ring.expected_stop(6) * 1e9:.1f} and "
          f"{ring.expected_stop(9) * 1e9:.1f} ns")
    assert ring.expected_stop(3) == supply.RING_STOP
    assert ring.expected_stop(6) == pytest.approx(supply.ring_stop(0.95 * 3.2e9), abs=1e-15)
    assert ring.expected_stop(6) == pytest.approx(3.3e-9, abs=1e-15)
    assert ring.expected_stop(9) == pytest.approx(2.6e-9, abs=1e-15)
    assert known_points({}).expected_stop(9) == supply.RING_STOP


@pytest.mark.parametrize("order", [(4, 6), (6, 4)])
def test_ring_run_long_enough_at_once_reads_the_same_frequency(monkeypatch, tmp_path, order):
    frequencies = {4: 3.3e9, 6: 3.8e9}
    stops = {}

    def run_solving(deck_text, name, folder, *args, **kwargs):
        text = deck_text(supply.SOLVER_SETTINGS[0])
        stops[name] = float(re.search(r'^\.param stop = "(\S+)"$', text, re.M).group(1))

    def read_wrdata(path, names):
        band = int(path.stem.split("_")[1][1:])
        edges = 0.05e-9 + np.arange(40) / frequencies[band]
        stop = stops[path.stem]
        return wave_of(edges[edges < stop - 0.02e-9], stop)

    monkeypatch.setattr(supply, "run_solving", run_solving)
    monkeypatch.setattr(spice, "read_wrdata", read_wrdata)
    monkeypatch.setattr(spice, "deck", lambda name, env, params, variables, lines: f'.param stop = {params["stop"]}')
    ring = supply.Ring(dict(ENV, dir=str(tmp_path)), tmp_path)
    found = {band: ring.frequency(band, 0.35) for band in order}
    print(f"runs {sorted(stops)}")
    assert found == {band: pytest.approx(frequencies[band], rel=1e-3) for band in order}
    first, second = order
    assert stops[f"ring_b{first}_v3500"] == supply.RING_STOP
    assert f"ring_b{first}_v3500_long" in stops
    if first < second:
        assert f"ring_b{second}_v3500_long" not in stops
        assert stops[f"ring_b{second}_v3500"] >= supply.ring_stop(frequencies[second])
    else:
        assert stops[f"ring_b{second}_v3500"] == supply.RING_STOP


def test_window_edges_refuses_a_ring_that_stops():
    edges = 0.3e-9 + np.arange(30) * 250e-12
    with pytest.raises(MeasurementError):
        supply.window_edges(wave_of(edges, 16e-9), "out", 1e-9, 14e-9)


# the bench's figures from stand-in waves

def test_ripple_figures_known_tie():
    start, window = 5.2e-9, 100e-9
    output = rippled_edges(5.0e9, 1.2e9, 170.0, span=window + 2e-9, start=start - 1e-9)
    converter = rippled_edges(5.0e9, 0.6e9, 170.0, span=window + 2e-9, start=start - 1e-9)

    # the output falls on a clean grid, so only its rising edges carry the ripple
    falls = output[0] + 100e-12 + np.arange(output.size) * 200e-12
    time, out, vdd = clock_wave(output, start + window + 0.3e-9, falls=falls)
    _, ck, _ = clock_wave(converter, start + window + 0.3e-9)
    wave = {"time": time, "vdd": vdd, "out": out, "ck": ck, "vctrl": 0.35 + 1e-3 * np.sin(OMEGA * time)}
    figures = supply.ripple_figures(wave, start, window)
    expected = 1.2e9 * AMPLITUDE / (math.pi * FM * 5e9)
    print(f"output {figures['tie_pp_ps']:.3f} ps, converter {figures['tie_pp_ps_ck']:.3f} ps")
    assert figures["tie_pp_ps"] == pytest.approx(expected * 1e12, rel=0.02)
    assert figures["tie_pp_ps_ck"] == pytest.approx(expected * 1e12 / 2, rel=0.02)
    assert figures["tie_ripple_pp_ps"] == pytest.approx(expected * 1e12, rel=0.01)
    assert figures["dfdv_ghz_per_v"] == pytest.approx(1.2, rel=0.01)
    assert figures["dfdv_phase_deg"] == pytest.approx(170, abs=1)
    assert figures["vctrl_pp_mv"] == pytest.approx(2.0, rel=0.01)


def test_ripple_share_apart_from_a_divider_pattern():
    # every other edge 0.2 ps late, as a divider's changing load would make it, on top of the ripple
    start, window = 5.2e-9, 100e-9
    edges = rippled_edges(4.0e9, 0.8e9, 0.0, span=window + 2e-9, start=start - 1e-9)
    edges[::2] += 0.2e-12
    time, clock, vdd = clock_wave(edges, start + window + 0.3e-9)
    wave = {"time": time, "vdd": vdd, "out": clock, "ck": clock, "vctrl": np.full_like(time, 0.35)}
    figures = supply.ripple_figures(wave, start, window)
    ripple = 0.8e9 * AMPLITUDE / (math.pi * FM * 4e9) * 1e12
    print(f"TIE {figures['tie_pp_ps']:.3f} ps, of which {figures['tie_ripple_pp_ps']:.3f} ps from the ripple")
    assert figures["tie_ripple_pp_ps"] == pytest.approx(ripple, rel=0.02)
    assert figures["tie_pp_ps"] == pytest.approx(ripple + 0.2, abs=0.03)


class LineRing:
    """Bands 100 MHz apart with a gain of 3 GHz/V, counting every point it is asked for."""

    def __init__(self, base=3.93e9):
        self.base = base
        self.asked = []

    def frequency(self, band, vctrl):
        self.asked.append((band, vctrl))
        return self.base + band * 0.1e9 + 3e9 * (vctrl - 0.35) + 2e9 * (vctrl - 0.35) ** 2


@pytest.mark.parametrize("target, band", [(4.0e9, 1), (5.0e9, 11)])
def test_search_and_control_voltage_land_on_the_target(target, band):
    ring = LineRing()
    found = supply.search_band(ring, target, 0.35)
    assert found == band
    vctrl, gain = supply.control_voltage(ring, found, target, 0.35, 0.05, REACH)
    assert ring.frequency(found, vctrl) == pytest.approx(target, rel=2e-4)
    assert gain == pytest.approx(3e9, rel=0.05)
    assert len(ring.asked) <= 10


def test_control_voltage_refuses_a_falling_gain():
    class Falling(LineRing):
        def frequency(self, band, vctrl):
            return 4.5e9 - 3e9 * (vctrl - 0.35)

    with pytest.raises(MeasurementError):
        supply.control_voltage(Falling(), 8, 5.0e9, 0.35, 0.05, REACH)


def test_control_voltage_refuses_a_target_out_of_reach():
    # band 15 tops out at 5.93 GHz at 0.5 V, so 6.2 GHz is out of reach and its far point is never run
    ring = LineRing()
    with pytest.raises(supply.OutOfReach):
        supply.control_voltage(ring, 15, 6.2e9, 0.35, 0.05, REACH)
    assert all(REACH[0] - 0.05 <= v <= REACH[1] + 0.05 for _, v in ring.asked)


# the whole script on stand-in simulations

ENV = {"corner": "tt", "vdd": VDD, "temp": 25.0, "header": "/run/header.spice", "netlist": "/run/cells.spice"}


def resolved(text):
    """A run's deck with its fragments in place and its quoted parameters written where they are used."""
    text = spice.expand(text)
    quoted = dict(re.findall(r'^\.param (\w+) = "(.*)"$', text, re.M))
    return re.sub(r"\{(\w+)\}", lambda match: quoted.get(match.group(1), match.group(0)), text)


def band_of(text):
    """Band of a run's ring, from the band lines that its supply_band ties low."""
    ring = re.search(r"^Xvco vdd 0 vctrl ivco (.*) en 0 op on vco$", text, re.M).group(1).split()
    assert len(ring) == 15 and set(ring) <= {"0", "vdd"}
    band = ring.count("0")
    assert [tie == "vdd" for tie in ring] == codes.band_lines(band)
    return band


def fake_simulator(monkeypatch, gains, base=3.93e9):
    """Ring runs follow LineRing, and each ripple run gives a clock with the gain named for its case."""
    ring = LineRing(base)
    decks = {}

    def run_deck(text, name, folder, **kwargs):
        decks[name] = text
        return ""

    def read_wrdata(path, names):
        name = path.stem
        band = band_of(decks[name])
        vctrl = float(re.search(r'^\.param vset = "([0-9.]+)"$', decks[name], re.M).group(1))
        f0 = ring.frequency(band, vctrl)
        stop = float(re.search(r'^\.param stop = "(\S+)"$', decks[name], re.M).group(1))
        gain = gains[name[len("ripple_"):]] if name.startswith("ripple") else 0.0
        edges = rippled_edges(f0, gain, 180.0, span=stop - 0.5e-9, start=0.5e-9)
        return wave_of(edges[edges < stop - 0.05e-9], stop)

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", read_wrdata)
    monkeypatch.setattr(supply, "reference_state", lambda env, vctrl: {})
    monkeypatch.setattr(spice, "corner_from_env", lambda: dict(ENV, dir="."))
    monkeypatch.setattr(spice, "read_params", lambda path: {"vwin_lo": 0.25, "vwin_hi": 0.45, "vwin_mid": 0.35,
                                                               "vtrack_lo": 0.20, "vtrack_hi": 0.50})
    return decks


def figures_of(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("gains", [{"4g0": 1.0e9, "5g0": 0.5e9}, {"4g0": 0.5e9, "5g0": 1.0e9}])
def test_main_prints_the_worst_case_in_either_order(monkeypatch, capsys, gains):
    decks = fake_simulator(monkeypatch, gains)
    supply.main()
    figures = figures_of(capsys.readouterr().out)
    tie = {label: gains[label] * AMPLITUDE / (math.pi * FM * target) * 1e12 for label, target in supply.TARGETS.items()}
    print(f"expected {tie}, printed {figures['tie_pp_ps_4g0']:.3f} and {figures['tie_pp_ps_5g0']:.3f} ps")
    assert figures["tie_pp_ps_4g0"] == pytest.approx(tie["4g0"], rel=0.02)
    assert figures["tie_pp_ps_5g0"] == pytest.approx(tie["5g0"], rel=0.02)
    assert figures["tie_pp_ps"] == pytest.approx(max(tie.values()), rel=0.02)
    assert figures["dfdv_ghz_per_v_5g0"] == pytest.approx(gains["5g0"] / 1e9, rel=0.01)
    assert figures["f_ghz_4g0"] == pytest.approx(4.0, rel=1e-3)
    assert figures["bench_cpu_s"] >= 0

    # the ripple decks start from the operating point with only the filter and the ring's ports set
    ripple = resolved(decks["ripple_5g0"])
    assert " uic" not in ripple
    assert re.search(r"^\.ic v\(vctrl\)=\S+ v\(xtrim\.xlpf\.c1\)=\S+ v\(op\)=\S+ v\(on\)=\S+$", ripple, re.M)
    assert re.search(r"^Vens ens 0 0$", ripple, re.M)
    assert "sin({vdd} 0.01 1e+08)" in ripple


def test_main_fails_when_a_ripple_run_gives_no_wave(monkeypatch):
    fake_simulator(monkeypatch, {"4g0": 0.5e9, "5g0": 0.5e9})
    real_read = spice.read_wrdata

    def lost(path, names):
        if path.stem == "ripple_4g0":
            raise SimulationError(f"waveform file {path} is missing")
        return real_read(path, names)

    monkeypatch.setattr(spice, "read_wrdata", lost)
    with pytest.raises(SimulationError):
        supply.main()


def test_main_fails_when_the_ring_stops(monkeypatch):
    fake_simulator(monkeypatch, {"4g0": 0.5e9, "5g0": 0.5e9})
    real_read = spice.read_wrdata

    def stopped(path, names):
        wave = real_read(path, names)
        if path.stem == "ripple_5g0":
            # the ring stops half-way through the ripple window
            late = wave["time"] > supply.SETTLE + 0.5 * supply.RIPPLE_PERIODS / supply.RIPPLE_HZ
            wave["out"][late] = 0.0
        return wave

    monkeypatch.setattr(spice, "read_wrdata", stopped)
    with pytest.raises(MeasurementError):
        supply.main()


def test_main_fails_when_a_target_is_out_of_reach(monkeypatch, capsys):
    # bands from 2.9 GHz top out at 4.9 GHz at 0.5 V: the 4.0 GHz case runs, 5.0 GHz is out of reach
    decks = fake_simulator(monkeypatch, {"4g0": 0.5e9, "5g0": 0.5e9}, base=2.9e9)
    with pytest.raises(SystemExit) as stop:
        supply.main()
    assert stop.value.code != 0
    figures = figures_of(capsys.readouterr().out)
    assert "tie_pp_ps_4g0" in figures
    assert "tie_pp_ps" not in figures and "tie_pp_ps_5g0" not in figures
    assert "ripple_5g0" not in decks


# solver settings on a failed operating point

def failing_runs(monkeypatch, tmp_path, logs, cases):
    """run_deck that fails with each given log in turn (None passes), then passes, writing a snapshot where asked."""
    seen = []

    def run_deck(text, name, folder, **kwargs):
        solver = re.search(r"^\.options (rshunt=.*)$", text, re.M).group(1)
        seen.append((name, solver, ".nodeset" in text))
        if len(seen) <= len(logs) and logs[len(seen) - 1]:
            (tmp_path / f"{name}.log").write_text(logs[len(seen) - 1])
            raise spice.SimulationError(f"{name}: ngspice exited with 1")
        if name.endswith("_op"):
            (tmp_path / f"{name}.raw").write_text((cases / "vco_reference_raw.txt").read_text())
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    return seen


OP_FAILED = "Error: The operating point could not be simulated successfully.\n"


def test_ripple_run_starts_the_weak_shunts_from_the_point_that_stronger_settings_found(monkeypatch, tmp_path,
                                                                                       cases):
    seen = failing_runs(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED], cases)
    solver = supply.run_ripple(ENV, tmp_path, 10, 0.33, 1, 17, 1e-9, "ripple_5g0")
    print(seen)
    weak, middle, strong = supply.SOLVER_SETTINGS
    assert seen == [("ripple_5g0", weak, False), ("ripple_5g0_op", middle, False), ("ripple_5g0_op", strong, False),
                    ("ripple_5g0_op", supply.SHUNT_LADDER[1], True), ("ripple_5g0_op", supply.SHUNT_LADDER[2], True),
                    ("ripple_5g0", weak, True)]
    assert solver.startswith(weak + " from")


def test_ripple_run_stops_weakening_the_shunts_at_a_failed_step(monkeypatch, tmp_path, cases):
    seen = failing_runs(monkeypatch, tmp_path, [OP_FAILED, OP_FAILED, None, OP_FAILED], cases)
    supply.run_ripple(ENV, tmp_path, 10, 0.33, 1, 17, 1e-9, "ripple_5g0")
    assert [entry[0] for entry in seen] == ["ripple_5g0"] + ["ripple_5g0_op"] * 3 + ["ripple_5g0"]
    assert seen[-1] == ("ripple_5g0", supply.SOLVER_SETTINGS[0], True)


def test_ripple_run_goes_on_under_stronger_settings_when_the_start_fails_too(monkeypatch, tmp_path, cases):
    seen = failing_runs(monkeypatch, tmp_path, [OP_FAILED, None, OP_FAILED], cases)
    solver = supply.run_ripple(ENV, tmp_path, 10, 0.33, 1, 17, 1e-9, "ripple_5g0")
    weak, middle, strong = supply.SOLVER_SETTINGS
    assert solver == middle
    assert seen == [("ripple_5g0", weak, False), ("ripple_5g0_op", middle, False), ("ripple_5g0", weak, True),
                    ("ripple_5g0", middle, False)]


def test_ripple_run_stops_at_another_error(monkeypatch, tmp_path, cases):
    seen = failing_runs(monkeypatch, tmp_path, ["Error: Timestep too small at 40 ns\n"], cases)
    with pytest.raises(spice.SimulationError):
        supply.run_ripple(ENV, tmp_path, 10, 0.33, 1, 17, 1e-9, "ripple_5g0")
    assert seen == [("ripple_5g0", supply.SOLVER_SETTINGS[0], False)]


def test_ripple_run_fails_when_no_settings_serve(monkeypatch, tmp_path, cases):
    seen = failing_runs(monkeypatch, tmp_path, [OP_FAILED] * 10, cases)
    with pytest.raises(spice.SimulationError):
        supply.run_ripple(ENV, tmp_path, 10, 0.33, 1, 17, 1e-9, "ripple_5g0")
    assert [name for name, _, _ in seen] == ["ripple_5g0", "ripple_5g0_op", "ripple_5g0_op"]


# decks and their start

def test_ring_deck_starts_the_ring_running_from_the_reference_state():
    nodeset = [".nodeset v(xband.xvco.nfix)=0.3915"]
    text = resolved(supply.ring_deck(ENV, 10, 0.33, "ring_b10_v3300", nodeset))
    lines = text.splitlines()
    assert band_of(text) == 10
    assert "Vset vset 0 0.33000" in lines
    assert "Vens ens 0 0" in lines and ".ic v(op)={vdd-0.04} v(on)={vdd-0.28}" in lines
    assert f".tran 1p {supply.RING_STOP:.4e} 0 {supply.MAX_STEP:.4e}" in lines
    assert lines.index(nodeset[0]) < lines.index(".control")
    assert "set run = ring_b10_v3300" in lines and "set snapshot = 0" in lines
    assert "  wrdata {$run}.dat v(vdd) v(ck) v(out) v(vctrl)" in lines


def test_reference_deck_writes_the_first_point_of_the_middle_band():
    text = resolved(supply.reference_deck(ENV, 0.35, "ring_reference"))
    lines = text.splitlines()
    assert band_of(text) == supply.REFERENCE_BAND
    assert "Vset vset 0 0.35000" in lines and ".tran 1p 1p 0 1p" in lines
    assert "set run = ring_reference" in lines and "set snapshot = 1" in lines
    assert ".options rshunt=1e10" in lines and ".options method=gear" in lines


@pytest.mark.parametrize("band", [0, 7, 10, 15])
def test_band_ring_ties_the_band_lines_as_the_logic_drives_them(band):
    assert band_of("\n".join(supply.band_ring(band))) == band


@pytest.mark.parametrize("rs_code, icp_code, pump, resistor", [
    (1, 18, "0 vdd 0 0 vdd", "vdd 0"),
    (2, 17, "vdd 0 0 0 vdd", "0 vdd"),
])
def test_trim_ties_the_code_lines_least_bit_first(rs_code, icp_code, pump, resistor):
    lines = supply.trim(rs_code, icp_code)
    assert f"Xcp vdd 0 0 vdd 0 vdd {pump} icp 0 vctrl cp" in lines
    assert f"Xlpf vdd 0 vctrl {resistor} 0 0 0 ipre lpf" in lines


def test_ripple_deck_takes_the_nodeset_and_its_snapshot_writes_the_first_point():
    state = {"vdd": 0.7, "vctrl": 0.35, "xtrim.xlpf.c1": 0.35, "op": 0.66, "on": 0.42, "xband.xvco.x": 0.39}
    nodeset = nodeset_lines(state, supply.RIPPLE_SET)
    assert nodeset == [".nodeset v(xband.xvco.x)=0.39"]
    lines = resolved(supply.ripple_deck(ENV, 10, 0.33, 1, 17, 1e-9, "ripple_5g0", nodeset=nodeset)).splitlines()
    assert lines.index(nodeset[0]) < lines.index(".control")
    assert "Vdd vdd 0 dc {vdd} sin({vdd} 0.01 1e+08)" in lines and ".tran 1p 1.0000e-09 0 4.0000e-12" in lines
    assert "set run = ripple_5g0" in lines and "set snapshot = 0" in lines
    lines = resolved(supply.ripple_deck(ENV, 10, 0.33, 1, 17, 1e-9, "ripple_5g0_op", snapshot=True)).splitlines()
    assert ".tran 1p 1p 0 1p" in lines
    assert "set run = ripple_5g0_op" in lines and "set snapshot = 1" in lines


@pytest.mark.parametrize("name", ["supply_ring", "supply_ripple"])
def test_a_snapshot_writes_every_node_and_a_run_only_the_clocks(name):
    text = spice.deck_path(name).read_text()
    control = text[text.index(".control"):text.index(".endc")].split("\n")
    assert [line.strip() for line in control[1:]] == [
        "if $snapshot", "set filetype=ascii", "run", "write {$run}.raw all",
        "else", "save v(vdd) v(ck) v(out) v(vctrl)", "run", "wrdata {$run}.dat v(vdd) v(ck) v(out) v(vctrl)",
        "end", ""]

"""Pump bench measurement tests"""
import re

import numpy as np
import pytest

from bench import pump, spice
from bench.spice import SimulationError

STEP = 2e-12


def held_currents(up, down, step=STEP):
    """Current into vctrl with up held in UP_WINDOW and down in DN_WINDOW, and a spike between them."""
    time = np.arange(0, pump.STOP * 1e-9 + step / 2, step)
    current = np.zeros_like(time)
    current[(time >= 0.8e-9) & (time <= 1.35e-9)] = up
    current[(time >= 1.5e-9) & (time <= 1.6e-9)] = 50e-6
    current[(time >= 3.0e-9) & (time <= 3.55e-9)] = -down
    return {"time": time, "i": current}


# mean current

def test_mean_current_reads_each_window():
    wave = held_currents(35e-6, 33e-6)
    assert pump.mean_current(wave, pump.UP_WINDOW) == pytest.approx(35.0, rel=1e-9)
    assert pump.mean_current(wave, pump.DN_WINDOW) == pytest.approx(-33.0, rel=1e-9)


def test_mean_current_of_a_ramp_is_its_middle():
    time = np.linspace(0, 2e-9, 1001)
    wave = {"time": time, "i": 10e-6 + 10e-6 * time / 2e-9}
    assert pump.mean_current(wave, (0.5, 1.5)) == pytest.approx(15.0, rel=1e-9)


def test_mean_current_weights_uneven_steps_by_time():
    # a 10 uA half then a 30 uA half, the second sampled ten times as finely
    time = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1.01e-9, 2e-9, 100)])
    current = np.where(time <= 1e-9, 10e-6, 30e-6)
    assert pump.mean_current({"time": time, "i": current}, (0.0, 2.0)) == pytest.approx(20.0, abs=0.2)


@pytest.mark.parametrize("span", [(1.3, 0.9), (5.0, 6.0), (1.0, 1.01)])
def test_mean_current_fails_on_an_empty_window(span):
    with pytest.raises(SimulationError):
        pump.mean_current(held_currents(35e-6, 33e-6), span)


def test_mean_current_fails_on_a_garbled_sample():
    wave = held_currents(35e-6, 33e-6)
    wave["i"][np.argmin(np.abs(wave["time"] - 1.1e-9))] = np.nan
    with pytest.raises(SimulationError):
        pump.mean_current(wave, pump.UP_WINDOW)


# one control level on stand-in waves

def run_level_on(monkeypatch, tmp_path, waves, decks=None):
    decks = {} if decks is None else decks

    def run_deck(text, name, folder, **kwargs):
        decks[name] = text
        return "vctrl = 2.5e-01\nxcp.gu0 = 1.25e-01\nvc#branch = 1e-12\n" if name.endswith("_op") else ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: waves[int(re.search(r"_c(\d+)", path.name)[1])])
    env = {"vdd": 0.7, "dir": str(tmp_path), "header": "h.sp", "netlist": "n.sp"}
    return pump.run_level(env, "lo", 0.25)


def test_run_level_starts_every_code_from_one_operating_point(monkeypatch, tmp_path):
    decks = {}
    run_level_on(monkeypatch, tmp_path, {code: held_currents(34e-6, 33e-6) for code in pump.CODES}, decks)
    assert sorted(decks) == ["pump_lo", "pump_lo_op"]
    assert decks["pump_lo_op"].split(".control")[1] == "\nop\nprint all\n.endc\n.end\n"
    head = decks["pump_lo"].split(".control")[0]
    assert ".nodeset v(vctrl)=0.25 v(xcp.gu0)=0.125" in head and "branch" not in head


def test_run_level_reads_up_and_down_per_code(monkeypatch, tmp_path):
    waves = {1: held_currents(2.1e-6, 1.9e-6), 17: held_currents(34.5e-6, 33.5e-6), 31: held_currents(61e-6, 63e-6)}
    name, results = run_level_on(monkeypatch, tmp_path, waves)
    print(f"level {name}: " + ", ".join(f"code {c} up {u:.2f} down {d:.2f} uA" for c, (u, d) in results.items()))
    assert name == "lo"
    assert results[1] == pytest.approx((2.1, 1.9), rel=1e-9)
    assert results[17] == pytest.approx((34.5, 33.5), rel=1e-9)
    assert results[31] == pytest.approx((61.0, 63.0), rel=1e-9)


@pytest.mark.parametrize("up, down", [(-34e-6, 33e-6), (34e-6, -33e-6), (0.0, 33e-6)])
def test_run_level_fails_on_a_current_of_the_wrong_sign(monkeypatch, tmp_path, up, down):
    waves = {code: held_currents(34e-6, 33e-6) for code in pump.CODES}
    waves[17] = held_currents(up, down)
    with pytest.raises(SimulationError):
        run_level_on(monkeypatch, tmp_path, waves)


# worst mismatch and unit current

LEVELS = ("lo", "hi", "track_lo", "track_hi")
BALANCED = {1: (2.0, 2.0), 17: (34.0, 34.0), 31: (62.0, 62.0)}


def run_main(monkeypatch, capsys, table):
    env = {"corner": "tt", "vdd": 0.7, "dir": "/run"}
    levels = {}
    monkeypatch.setattr(spice, "corner_from_env", lambda: env)

    def run_level(env, name, level):
        levels[name] = level
        return name, table[name]
    monkeypatch.setattr(pump, "run_level", run_level)
    pump.main()
    output = capsys.readouterr().out
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}
    return figures, levels


def balanced_table():
    return {name: dict(BALANCED) for name in LEVELS}


def test_main_runs_the_window_and_tracking_ends(monkeypatch, capsys):
    figures, levels = run_main(monkeypatch, capsys, balanced_table())
    print(f"levels: {levels}")
    assert levels == {"lo": 0.25, "hi": 0.45, "track_lo": 0.20, "track_hi": 0.50}
    assert figures["mismatch_pct"] == pytest.approx(0.0)
    assert figures["mismatch_track_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("level, code, up, down", [
    ("lo", 1, 2.1, 1.9),     # up high at the bottom, smallest code
    ("hi", 31, 59.0, 65.0),  # down high at the top, largest code
])
def test_main_takes_the_worst_window_mismatch_of_either_sign(monkeypatch, capsys, level, code, up, down):
    table = balanced_table()
    table[level][code] = (up, down)

    # add a smaller mismatch of the other sign at the other end
    other = "hi" if level == "lo" else "lo"
    table[other][17] = (33.0, 35.0) if up > down else (35.0, 33.0)
    figures, _ = run_main(monkeypatch, capsys, table)
    expected = abs(up - down) / (0.5 * (up + down)) * 100
    print(f"worst at {level}, code {code}: {figures['mismatch_pct']:.3f} %")
    assert figures["mismatch_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["mismatch_track_pct"] == pytest.approx(0.0)
    assert figures[f"iup_ua_c{code}_{level}"] == pytest.approx(up)
    assert figures[f"idn_ua_c{code}_{level}"] == pytest.approx(down)


@pytest.mark.parametrize("level, code, up, down", [
    ("track_hi", 31, 46.0, 51.0),  # up starved at the top, as at ss
    ("track_lo", 1, 1.70, 1.60),   # down starved at the bottom
])
def test_main_keeps_the_tracking_ends_out_of_the_window_figure(monkeypatch, capsys, level, code, up, down):
    table = balanced_table()
    table[level][code] = (up, down)

    # a smaller mismatch of the other sign at the other tracking end
    other = "track_lo" if level == "track_hi" else "track_hi"
    table[other][17] = (34.5, 33.5) if up < down else (33.5, 34.5)
    table["hi"][17] = (34.3, 33.7)
    figures, _ = run_main(monkeypatch, capsys, table)
    expected = abs(up - down) / (0.5 * (up + down)) * 100
    print(f"worst at {level}, code {code}: {figures['mismatch_track_pct']:.3f} %, window {figures['mismatch_pct']:.3f} %")
    assert figures["mismatch_track_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(0.6 / 34.0 * 100, abs=1e-3)
    assert figures[f"iup_ua_c{code}_{level}"] == pytest.approx(up)


def test_main_unit_current_averages_code_17_over_the_window_ends(monkeypatch, capsys):
    table = balanced_table()
    table["lo"][17] = (35.7, 34.3)
    table["hi"][17] = (33.2, 32.8)
    table["track_hi"][17] = (20.0, 30.0)
    figures, _ = run_main(monkeypatch, capsys, table)

    # (35 + 33) / 2 / 17
    assert figures["unit_ua"] == pytest.approx(2.0, abs=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(4.0, abs=1e-3)
    assert figures["mismatch_track_pct"] == pytest.approx(40.0, abs=1e-3)


def test_main_fails_when_a_tracking_end_is_missing(monkeypatch, capsys):
    table = balanced_table()
    del table["track_lo"]
    with pytest.raises(KeyError):
        run_main(monkeypatch, capsys, table)


# deck

def test_deck_reads_every_code_with_the_held_windows_inside_the_run():
    env = {"vdd": 0.7, "header": "h.sp", "netlist": "n.sp"}
    text = pump.deck(env, "lo", 0.25)
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    assert tran.group(2) == f"{pump.STOP}n" and tran.group(3) == f"{pump.MAX_STEP_PS}p"
    assert max(pump.UP_WINDOW + pump.DN_WINDOW) < pump.STOP
    assert text.count("\nrun\n") == len(pump.CODES)

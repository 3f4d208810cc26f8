"""Output duty bench tests"""
import re

import numpy as np
import pytest

from bench import duty, loads, spice
from bench.spice import SimulationError

VDD = 0.7
PARAMS = {"vwin_lo": 0.25, "vwin_mid": 0.35, "vwin_hi": 0.45}
NETLIST = """* cells
.subckt bias vdd vss pd icp ivco ipre id2s
Nb1 ivco ivco vss vss nmos_lvt nfin=4
.ends bias
.subckt vco vdd vss vctrl ivco op on
Nv1 op vctrl vss vss nmos_lvt nfin=8 $ pair
Nv2 on vctrl vss vss nmos_lvt nfin=8
.ends vco
.subckt d2s vdd vss inp inn en ib out
Nd1 out inp vss vss nmos_lvt nfin=32
.ends d2s
.subckt outbuf vdd vss in en out
No1 out in vss vss nmos_lvt nfin=1
.ends outbuf
"""


def clock(duty_pct, ghz=5.0, stop=3.2e-9, edge=8e-12, step=0.25e-12, first=0.03e-9):
    """clk_out as trapezoids whose half-rail crossings rise every period and fall duty_pct later."""
    period = 1 / (ghz * 1e9)
    times, values = [0.0], [0.0]
    rise = first
    while rise < stop:
        fall = rise + duty_pct / 100 * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
        rise += period
    time = np.arange(0, stop, step)
    wave = np.interp(time, times, values)
    return {"time": time, "ck": wave, "clk_out": wave}


# reading the duty

@pytest.mark.parametrize("expected", [40.0, 50.0, 60.0])
def test_reads_the_duty_of_a_known_clock(expected):
    value, f = duty.read_duty(clock(expected), VDD)
    assert value == pytest.approx(expected, abs=0.01)
    assert f == pytest.approx(5.0e9, rel=1e-4)


def test_an_inverted_clock_reads_the_complement():
    wave = clock(40.0, ghz=4.0)
    wave["clk_out"] = VDD - wave["clk_out"]
    assert duty.read_duty(wave, VDD)[0] == pytest.approx(60.0, abs=0.01)


def test_the_start_before_settling_is_left_out():
    wave = clock(50.0)
    early = wave["time"] < duty.SETTLE_NS * 1e-9
    wave["clk_out"][early] = clock(30.0)["clk_out"][early]
    assert duty.read_duty(wave, VDD)[0] == pytest.approx(50.0, abs=0.01)


def test_too_few_periods_fail():
    # 4 GHz up to 1.6 ns leaves one whole period after the settling time
    with pytest.raises(duty.DutyError, match="1 whole periods"):
        duty.read_duty(clock(50.0, ghz=4.0, stop=1.6e-9), VDD)


@pytest.mark.parametrize("level, start, stop", [(0.0, 1.5e-9, 1.505e-9), (VDD, 1.52e-9, 1.65e-9)])
def test_a_glitch_or_a_missing_edge_fails(level, start, stop):
    # the clock rises at 1.43 and 1.63 ns and falls at 1.53 ns
    wave = clock(50.0)
    wave["clk_out"][(wave["time"] > start) & (wave["time"] < stop)] = level
    with pytest.raises(duty.DutyError, match="missing or doubled"):
        duty.read_duty(wave, VDD)


@pytest.mark.parametrize("ghz", [4.0, 5.0])
def test_a_duty_run_holds_the_judged_periods(ghz):
    stop = duty.duty_stop(ghz * 1e9)
    assert stop == pytest.approx(round(stop, 11), abs=1e-18)
    value, f = duty.read_duty(clock(45.0, ghz=ghz, stop=stop), VDD)
    assert value == pytest.approx(45.0, abs=0.01) and f == pytest.approx(ghz * 1e9, rel=1e-4)


def test_a_stopped_or_small_clock_fails():
    wave = clock(50.0)
    with pytest.raises(duty.DutyError):
        duty.read_duty(dict(wave, clk_out=np.full_like(wave["time"], VDD)), VDD)
    with pytest.raises(duty.DutyError, match="swings only"):
        duty.read_duty(dict(wave, clk_out=0.3 + 0.1 * wave["clk_out"]), VDD)


# the worst sample

@pytest.mark.parametrize("samples, expected", [
    ({"a": 45.0, "b": 56.0}, ("b", 56.0)),
    ({"b": 56.0, "a": 45.0}, ("b", 56.0)),
    ({"a": 44.0, "b": 54.0}, ("a", 44.0)),
    ({"b": 54.0, "a": 44.0}, ("a", 44.0)),
])
def test_worst_is_the_sample_farthest_from_half(samples, expected):
    assert duty.worst(samples) == expected


def test_worst_fails_on_no_sample_or_one_that_is_not_a_number():
    with pytest.raises(duty.DutyError):
        duty.worst({})
    with pytest.raises(duty.DutyError):
        duty.worst({1: 50.2, 2: float("nan")})


# runs

def test_a_garbled_or_missing_wave_fails(monkeypatch, tmp_path):
    env = {"vdd": VDD, "dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp"}
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(SimulationError):
        duty.run_wave(env, 9, 0.4, "duty_5g0_s1", 2.4e-9, duty.DUTY_STEP)
    (tmp_path / "duty_5g0_s1.txt").write_text("0 0.1 0 0.2\n1e-12 0.3 garbled\n")
    with pytest.raises(SimulationError):
        duty.run_wave(env, 9, 0.4, "duty_5g0_s1", 2.4e-9, duty.DUTY_STEP)


def test_a_sample_whose_clock_stops_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    env = {"vdd": VDD, "dir": str(tmp_path), "header": "/h.sp", "netlist": str(netlist)}
    monkeypatch.setattr(duty, "run_wave", lambda *args: clock(50.0, stop=1.1e-9))
    with pytest.raises(duty.DutyError, match="duty_5g0_s3"):
        duty.sample(env, 5.0e9, 9, 0.4, 3)


def test_the_deck_runs_the_loaded_ring_at_its_band_and_control_voltage():
    env = {"header": "/h.sp", "netlist": "/run/duty_cells_s4.spice"}
    text = duty.deck(env, 9, 0.41234, "duty_5g0_s4", duty.duty_stop(5e9), duty.DUTY_STEP)
    lines = spice.expand(text).splitlines()
    assert ".include /run/duty_cells_s4.spice" in lines
    for line in (".param band = 9", ".param vctrl = 0.41234", ".param t_stop = 2.7e-09", ".param t_max = 2e-12", ".param drop = 0.16",
                 "Vc vc 0 {vctrl}", "Xbuf vdd 0 ck en clk_out outbuf", "Cout clk_out 0 20f",
                 ".ic v(op)={vdd-drop+0.005} v(on)={vdd-drop-0.005}", ".tran 0.5p {t_stop} 0 {t_max}",
                 "set run = duty_5g0_s4", "wrdata {$run}.txt v(ck) v(clk_out)"):
        assert line in lines
    assert " uic" not in text


def test_the_loaded_ring_takes_the_divider_input_that_the_loads_module_takes():
    fragment = (spice.DECKS / "ring_loaded.sp").read_text().splitlines()
    assert [line for line in fragment if line.endswith("_l8") or "_l8 " in line] == loads.divider_input("ck2", "l8")


# mismatch

def test_seeded_cells_offset_the_ring_converter_and_buffer_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    env = {"dir": str(tmp_path), "netlist": str(netlist)}
    path, offsets = duty.seed_netlist(env, 7)
    assert path.name == "duty_cells_s7.spice"
    assert set(offsets) == {"vco.Nv1", "vco.Nv2", "d2s.Nd1", "outbuf.No1"}
    text = path.read_text()
    assert re.search(r"^Nb1 ivco ivco vss vss nmos_lvt nfin=4$", text, re.M)
    assert re.search(r"^Nv1 .* delvtrand=\S+ \$ pair$", text, re.M)
    assert duty.seed_netlist(env, 7)[1] == offsets
    assert duty.seed_netlist(env, 8)[1] != offsets


# the tuning runs' frequency

def test_reads_the_frequency_of_ck():
    assert duty.read_frequency(clock(50.0, ghz=4.3, stop=duty.TUNE_STOP), VDD) == pytest.approx(4.3e9, rel=1e-4)


def test_a_tuning_run_too_short_for_the_swing_fails_and_gives_a_longer_stop():
    wave = clock(50.0, ghz=3.2, stop=duty.TUNE_STOP)
    with pytest.raises(duty.measure.ShortWindow):
        duty.read_frequency(wave, VDD)
    f = duty.read_frequency(wave, VDD, guarded=False)
    stop = duty.tune_stop(f)
    print(f, stop)
    assert stop == pytest.approx(2.8e-9, abs=1e-15)
    assert duty.read_frequency(clock(50.0, ghz=3.2, stop=stop), VDD) == pytest.approx(3.2e9, rel=1e-4)


def test_a_ck_whose_swing_decays_fails():
    wave = clock(50.0, ghz=4.3, stop=duty.TUNE_STOP)
    shrinking = dict(wave, ck=VDD / 2 + (wave["ck"] - VDD / 2) * np.exp(-wave["time"] / 3e-9))
    with pytest.raises(duty.measure.SwingError, match="moves from"):
        duty.read_frequency(shrinking, VDD)


def test_a_clk_out_whose_swing_decays_fails():
    wave = clock(50.0)
    shrinking = dict(wave, clk_out=VDD / 2 + (wave["clk_out"] - VDD / 2) * np.exp(-wave["time"] / 8e-9))
    with pytest.raises(duty.DutyError, match="moves from"):
        duty.read_duty(shrinking, VDD)


def test_a_ck_that_stops_or_starts_late_fails():
    wave = clock(50.0, ghz=4.3, stop=1.4e-9)
    stopped = dict(wave, ck=np.where(wave["time"] > 0.9e-9, VDD, wave["ck"]))
    with pytest.raises(duty.DutyError, match="stops"):
        duty.read_frequency(stopped, VDD)
    late = dict(wave, ck=np.where(wave["time"] < 1.3e-9, 0.0, wave["ck"]))
    with pytest.raises(duty.DutyError, match="rising edges"):
        duty.read_frequency(late, VDD)


# the search

def line_ring(gain=2.5e9, step=0.3e9):
    asked = []

    def frequency(band, level):
        asked.append((band, level))
        return 3.0e9 + step * band + gain * (level - 0.35)
    return frequency, asked


@pytest.mark.parametrize("target, expected", [(5.0e9, (6, 0.43)), (4.0e9, (3, 0.39)), (3.2e9, (0, 0.43))])
def test_tune_places_vctrl_in_the_band_the_search_picks(target, expected):
    frequency, _ = line_ring()
    band, vctrl = duty.tune(frequency, PARAMS, target)
    assert (band, vctrl) == (expected[0], pytest.approx(expected[1], abs=1e-5))


def test_tune_takes_the_next_band_up_when_the_target_lies_past_the_top():
    # band 3 reaches 4.8 GHz at the window's top, band 4 gives 4.7 to 5.0 GHz below the middle
    frequency, asked = line_ring(gain=3e9, step=0.5e9)
    band, vctrl = duty.tune(frequency, PARAMS, 4.85e9)
    assert band == 4 and vctrl == pytest.approx(0.30, abs=1e-5)
    assert (4, 0.25) in asked


def test_tune_fails_when_no_band_reaches():
    frequency, _ = line_ring()
    with pytest.raises(duty.DutyError):
        duty.tune(frequency, PARAMS, 9.0e9)
    with pytest.raises(duty.DutyError):
        duty.tune(frequency, PARAMS, 2.0e9)


def test_a_point_that_both_searches_ask_for_is_simulated_once(monkeypatch):
    runs = []
    frequencies = duty.Frequencies({"vdd": VDD})
    monkeypatch.setattr(frequencies, "simulate", lambda band, level: runs.append((band, level)) or 4e9 + band)
    assert frequencies(8, 0.35) == frequencies(8, 0.35) == 4e9 + 8
    assert runs == [(8, 0.35)]


# the figures

def run_main(monkeypatch, capsys, tmp_path, seeded, nominal):
    monkeypatch.setattr(spice, "corner_from_env", lambda: {"corner": "tt", "vdd": VDD, "dir": str(tmp_path)})
    monkeypatch.setattr(duty, "tune", lambda frequency, params, target: (9, 0.4) if target > 4.5e9 else (6, 0.4))
    monkeypatch.setattr(duty, "start_state", lambda env, vctrl: {"xvco.a": 0.5})

    def sample(env, target, band, vctrl, seed, start):
        assert start == {"xvco.a": 0.5}
        assert (band, vctrl) == ((9, 0.4) if target == 5.0e9 else (6, 0.4))
        value = seeded[seed] if seed else nominal[target]
        if value is None:
            raise duty.DutyError(f"seed {seed}: clk_out swings only from 0.700 to 0.700 V")
        return value, target
    monkeypatch.setattr(duty, "sample", sample)
    try:
        duty.main()
    finally:
        output = capsys.readouterr()
        print(output.err)
        figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
        print(figures)
        if any(value is None for value in seeded.values()):
            assert figures["stopped"] == str(sum(value is None for value in seeded.values()))
            assert "seed 17: no duty" in output.err.replace("seed 17: clk", "")
            assert float(figures["duty_pct"]) == pytest.approx(50.2)
    return figures


def test_main_prints_the_worst_seed_and_the_nominal_duty(monkeypatch, capsys, tmp_path):
    seeded = {seed: 50 + 0.05 * seed for seed in duty.SEEDS}
    seeded[13] = 48.2
    figures = run_main(monkeypatch, capsys, tmp_path, seeded, {4.0e9: 49.9, 5.0e9: 50.1})
    assert float(figures["duty_pct"]) == pytest.approx(48.2)
    assert figures["worst_seed"] == "13" and figures["worst_ghz"] == "5.0"
    assert float(figures["nominal_4g0_pct"]) == pytest.approx(49.9)
    assert float(figures["nominal_5g0_pct"]) == pytest.approx(50.1)
    assert float(figures["range_5g0_pct"]) == pytest.approx(51.0 - 48.2, abs=1e-3)
    assert float(figures["sigma_5g0_pct"]) > 0
    assert float(figures["seed_f_min_ghz"]) == float(figures["seed_f_max_ghz"]) == 5.0
    assert figures["stopped"] == "0"


def test_main_takes_every_sample_and_then_fails_when_a_clock_stops(monkeypatch, capsys, tmp_path):
    seeded = {seed: 50.2 for seed in duty.SEEDS}
    seeded[4] = seeded[17] = None
    with pytest.raises(duty.DutyError, match="2 samples give no clock"):
        run_main(monkeypatch, capsys, tmp_path, seeded, {4.0e9: 49.9, 5.0e9: 50.1})


def test_main_reports_a_run_without_mismatch_as_seed_0_when_it_is_the_worst(monkeypatch, capsys, tmp_path):
    seeded = {seed: 50.2 for seed in duty.SEEDS}
    figures = run_main(monkeypatch, capsys, tmp_path, seeded, {4.0e9: 52.5, 5.0e9: 50.1})
    assert float(figures["duty_pct"]) == pytest.approx(52.5)
    assert figures["worst_seed"] == "0" and figures["worst_ghz"] == "4.0"
    assert float(figures["sigma_5g0_pct"]) == 0.0


def test_a_deck_starts_again_at_the_next_drop_when_its_operating_point_fails(tmp_path, monkeypatch):
    drops = []

    def run_deck(text, name, folder, **kwargs):
        drops.append(next(line for line in text.splitlines() if line.startswith(".param drop")))
        if len(drops) == 1:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.")
            raise SimulationError(f"{name}: ngspice exited with 1")
        (tmp_path / f"{name}.txt").write_text("0 0.5 0 0.5\n1e-12 0.5 1e-12 0.5\n")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    env = {"dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp", "vdd": VDD}
    duty.run_wave(env, 8, 0.35, "duty_case", 1e-9, 1e-12)
    assert [line.split("=")[1].strip() for line in drops] == ["0.16", "0.2"]


def test_a_run_solves_from_the_start_and_leaves_out_the_driven_nodes(tmp_path, monkeypatch):
    texts = []

    def run_deck(text, name, folder, **kwargs):
        texts.append(text)
        (tmp_path / f"{name}.txt").write_text("0 0.5 0 0.5\n1e-12 0.5 1e-12 0.5\n")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    env = {"dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp", "vdd": VDD}
    start = {"xvco.tail": 0.123456789, "op": 0.54, "c3": 0.7, "ck": 0.1, "zz.n1": 0.2}
    duty.run_wave(env, 8, 0.35, "duty_case", 1e-9, 1e-12, start)
    assert len(texts) == 1
    nodesets = " ".join(line for line in texts[0].splitlines() if line.startswith(".nodeset"))
    assert nodesets.split()[1:] == ["v(ck)=0.1", "v(xvco.tail)=0.123456789"]
    assert texts[0].index(".nodeset") < texts[0].index(".control")


def test_a_run_whose_start_fails_runs_again_from_the_default_guess(tmp_path, monkeypatch):
    texts = []

    def run_deck(text, name, folder, **kwargs):
        texts.append(text)
        if len(texts) == 1:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.")
            raise SimulationError(f"{name}: ngspice exited with 1")
        (tmp_path / f"{name}.log").write_text("No. of Data Rows : 2")
        (tmp_path / f"{name}.txt").write_text("0 0.5 0 0.5\n1e-12 0.5 1e-12 0.5\n")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    env = {"dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp", "vdd": VDD}
    duty.run_wave(env, 8, 0.35, "duty_case", 1e-9, 1e-12, {"ck": 0.1})
    assert [".nodeset" in text for text in texts] == [True, False]
    assert ".param drop = 0.16" in texts[1]


def failing_run(folder, message, error):
    """A stand-in for spice.run_deck that writes message to the run's log and raises error."""
    def run_deck(text, name, _folder, **kwargs):
        (folder / f"{name}.log").write_text(message)
        raise SimulationError(f"{name}: {error}")
    return run_deck


def test_a_run_that_fails_otherwise_from_the_start_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_deck", failing_run(tmp_path, "Error: Timestep too small",
                                                       "ngspice: Timestep too small"))
    env = {"dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp", "vdd": VDD}
    with pytest.raises(SimulationError, match="Timestep too small"):
        duty.run_wave(env, 8, 0.35, "duty_case", 1e-9, 1e-12, {"ck": 0.1})


def test_the_start_is_the_first_point_of_a_nominal_run_at_the_first_band_searched(tmp_path, monkeypatch):
    texts = []

    def run_deck(text, name, folder, **kwargs):
        texts.append(text)
        (tmp_path / f"{name}.raw").write_text(
            "Title: x\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(ck)\tvoltage\n"
            "\t2\tv(xvco.a)\tvoltage\nValues:\n 0\t0.000000e+00\n\t1.000000e-01\n\t2.500000e-01\n")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    env = {"dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp", "vdd": VDD}
    assert duty.start_state(env, 0.35) == {"ck": 0.1, "xvco.a": 0.25}
    assert ".param band = 8" in texts[0] and ".param vctrl = 0.35" in texts[0]
    assert "tran 0.5p 0.5p 0 0.5p" in texts[0] and "write duty_start.raw all" in texts[0]


def test_a_start_without_an_operating_point_leaves_every_run_to_the_default_guess(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_deck", failing_run(
        tmp_path, "Error: The operating point could not be simulated successfully.", "ngspice exited with 1"))
    env = {"dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp", "vdd": VDD}
    assert duty.start_state(env, 0.35) is None

    monkeypatch.setattr(spice, "run_deck", failing_run(tmp_path, "Error: Timestep too small",
                                                       "ngspice: Timestep too small"))
    with pytest.raises(SimulationError):
        duty.start_state(env, 0.35)

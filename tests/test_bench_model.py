"""Model bench measurement tests"""
import math
import pathlib
import re
import sys

import numpy as np
import pytest

from bench import codes, fit, gen_trim, logic, model, spice
from bench.measure import MeasurementError
from bench.spice import SimulationError

VDD = 0.7
RING = """.subckt vco vdd vss vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on
Nit1 t1 nbr vss vss nmos_lvt nfin=56
Nia1 an on t1 vss nmos_lvt nfin=1280
Nld1a an an vdd vdd pmos_slvt nfin=96
Nlb1a an vbp vdd vdd pmos_slvt nfin=96
Nlb1b ap vbp vdd vdd pmos_slvt nfin=96
Nst an enb vss vss nmos_lvt nfin=1
Nxo vbp xm vdd vdd pmos_lvt nfin=4
C1a0 an x10 5.9f
Nsw10 x10 g0 y10 vss nmos_lvt nfin=6
R1a0 x10 vss 40k
Rsw vdd vref 30k
Cf1a an vss 23f
.ends vco
"""


def pulses(time, starts, width, edge=5e-12):
    corners_t, corners_v = [time[0]], [0.0]
    for start in starts:
        corners_t += [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_t + [time[-1]], corners_v + [0.0])


# detector and edges

def test_pulse_widths_of_known_pulses():
    time = np.arange(0, 10e-9, 1e-12)
    widths = model.pulse_widths(time, pulses(time, [1e-9, 4.2e-9, 7.4e-9], 60e-12), VDD / 2)
    assert widths == pytest.approx([60e-12] * 3, abs=1e-14)


def test_pulse_widths_of_a_pulse_cut_off_by_the_end_fail():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError, match="has not ended"):
        model.pulse_widths(time, pulses(time, [1e-9, 4.97e-9], 60e-12), VDD / 2)


def test_lock_run_holds_the_judged_comparison():
    # The second reference edge comes a period after the first, at half a period, and its pulses and
    # buffer edges are over 0.18 ns later at ss.
    fref = 312.5e6
    edge = 1.5 / fref
    assert model.LOCK_JUDGED_FROM / fref <= edge
    assert edge + 0.18e-9 < model.LOCK_STOP / fref - 0.02e-9
    time = np.arange(0, model.LOCK_STOP / fref, 1e-12)
    later = time > model.LOCK_JUDGED_FROM / fref
    widths = model.pulse_widths(time[later], pulses(time, [0.5 / fref + 60e-12, edge + 60e-12], 60e-12)[later],
                                VDD / 2)
    assert widths == pytest.approx([60e-12], abs=1e-14)


def test_pulse_widths_without_a_pulse_fail():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        model.pulse_widths(time, np.zeros_like(time), VDD / 2)


def test_edge_slope_of_ramps_each_way():
    time = np.arange(0, 1e-9, 1e-12)
    rising = np.clip((time - 0.3e-9) * 50e9, 0, VDD)
    assert model.edge_slope(time, rising, VDD / 2, "rise") == pytest.approx([50e9], rel=1e-6)
    falling = VDD - np.clip((time - 0.3e-9) * 20e9, 0, VDD)
    assert model.edge_slope(time, falling, VDD / 2, "fall") == pytest.approx([20e9], rel=1e-6)
    with pytest.raises(MeasurementError):
        model.edge_slope(time, falling, VDD / 2, "rise")


# frequency against tail current and load bias

def ring_wave(frequency, level, stop=2.5e-9, step=0.5e-12):
    time = np.arange(0, stop, step)
    return {"time": time, "op": np.sin(2 * math.pi * frequency * time), "on": -np.sin(2 * math.pi * frequency * time),
            "tail": np.full(time.size, level)}


def test_mean_level_of_a_known_wave():
    assert model.mean_level(ring_wave(5e9, 600e-6), "tail") == pytest.approx(600e-6)
    with pytest.raises(MeasurementError):
        model.mean_level(ring_wave(5e9, 600e-6, stop=0.9e-9), "tail")


def test_sensitivities_from_two_perturbations():
    # df/f = 0.5 dI/I - 2 dV
    base = (5e9, 600e-6, 0.30)
    own = (5e9 * (1 + 0.5 * 0.02), 612e-6, 0.30)
    shared = (5e9 * (1 + 0.5 * 0.01 - 2 * 0.004), 606e-6, 0.304)
    assert model.frequency_sensitivities(base, [own, shared]) == pytest.approx((0.5, -2.0))
    assert model.frequency_sensitivities(base, [shared, own]) == pytest.approx((0.5, -2.0))


def test_sensitivities_need_independent_perturbations():
    base = (5e9, 600e-6, 0.30)
    with pytest.raises(MeasurementError):
        model.frequency_sensitivities(base, [(5.01e9, 612e-6, 0.302), (5.02e9, 624e-6, 0.304)])
    with pytest.raises(MeasurementError):
        model.frequency_sensitivities(base, [base, (5.02e9, 624e-6, 0.304)])


def test_load_bias_node_is_the_loads_gate():
    assert model.load_bias_node(RING) == "vbp"
    with pytest.raises(SimulationError):
        model.load_bias_node(RING.replace("Nlb1a an vbp", "Nlb1a an vbq") + "")


# devices and states

def test_stage_devices_touch_an_output_or_a_band_node():
    devices = model.stage_devices(RING)
    assert devices == {"n.xvco.nia1", "n.xvco.nld1a", "n.xvco.nlb1a", "n.xvco.nlb1b", "n.xvco.nst", "n.xvco.nsw10",
                       "r.xvco.r1a0"}


def test_states_of_the_cycle_start_at_the_rising_crossing():
    time = np.arange(0, 2e-9, 0.25e-12)
    phase = 2 * math.pi * 5e9 * time
    wave = {"time": time}
    for index, (name, other) in enumerate((("an", "ap"), ("bn", "bp"), ("on", "op"))):
        wave[name] = 0.5 + 0.1 * np.sin(phase - index * 2 * math.pi / 3)
        wave[other] = 0.5 - 0.1 * np.sin(phase - index * 2 * math.pi / 3)
    phases, states = model.states_of_cycle(wave, 4, 0.5e-9)
    assert phases == pytest.approx([0, math.pi / 2, math.pi, 3 * math.pi / 2])
    assert [s["an"] for s in states] == pytest.approx([0.5, 0.6, 0.5, 0.4], abs=1e-4)
    assert states[1]["ap"] == pytest.approx(0.4, abs=1e-4)


def test_states_need_a_whole_period():
    time = np.arange(0, 0.1e-9, 1e-12)
    wave = {"time": time, **{name: np.full(time.size, 0.5) for name in ("an", "ap", "bn", "bp", "on", "op")}}
    with pytest.raises(MeasurementError):
        model.states_of_cycle(wave, 8, 0.0)


def test_plot_needs_its_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.plot_phase_noise(tmp_path / "none.csv", tmp_path / "plot.png")
    empty = tmp_path / "empty.csv"
    empty.write_text("offset_hz,locked\n")
    with pytest.raises(MeasurementError):
        model.plot_phase_noise(empty, tmp_path / "plot.png")


# preset taps, gain count and trim

TAPS_LOG = """Circuit: Filter preset taps with hold set
tap_lower = 3.0051550710e-01
tap_middle = 3.5058438683e-01
tap_upper = 4.0065067812e-01
"""


def test_tap_voltages_from_the_log():
    taps = model.tap_voltages(TAPS_LOG)
    assert taps == pytest.approx({"lower": 0.300516, "middle": 0.350584, "upper": 0.400651}, abs=1e-6)


def test_tap_voltages_missing_or_out_of_order_fail():
    with pytest.raises(MeasurementError):
        model.tap_voltages(TAPS_LOG.replace("tap_middle", "tap_midle"))
    with pytest.raises(MeasurementError):
        model.tap_voltages("")
    swapped = TAPS_LOG.replace("tap_lower", "tap_x").replace("tap_upper", "tap_lower").replace("tap_x", "tap_upper")
    with pytest.raises(MeasurementError):
        model.tap_voltages(swapped)


def test_gain_count_from_known_frequencies():
    # 5 GHz over 16 is 312.5 MHz, so 1024 reference cycles hold 1024 fb edges
    assert model.gain_count(5e9, 312.5e6) == 1024
    assert model.gain_count(4e9, 250e6) == 1024

    # 993.28 and 1054.72 edges at 312.5 MHz, 998.4 and 1049.6 at 250 MHz, each floored
    assert model.count_difference(4.85e9, 5.15e9, 312.5e6) == 61
    assert model.count_difference(3.9e9, 4.1e9, 250e6) == 51
    assert model.count_difference(5.15e9, 4.85e9, 312.5e6) == -61


def test_count_difference_must_fit_the_logic():
    with pytest.raises(MeasurementError):
        model.count_difference(1e9, 1e11, 312.5e6)


def test_reference_codes_of_the_two_ends():
    assert model.reference_code(250e6) == 0
    assert model.reference_code(312.5e6) == 7
    with pytest.raises(ValueError):
        model.reference_code(260e6)


def test_tuning_fit_gives_the_local_gain_not_the_chord():
    # f = 5 GHz + 3 GHz/V (v - 0.35) + 20 GHz/V^2 (v - 0.35)^2, chord 3 GHz/V over 0.30 to 0.40 V
    def tuning(v):
        return 5e9 + 3e9 * (v - 0.35) + 20e9 * (v - 0.35) ** 2

    volts = [0.30, 0.35, 0.40]
    target = 5.09e9
    vlock, gain = model.tuning_fit(volts, [tuning(v) for v in volts], target)
    assert tuning(vlock) == pytest.approx(target, rel=1e-9)
    assert 0.35 < vlock < 0.40
    assert gain == pytest.approx(3e9 + 40e9 * (vlock - 0.35), rel=1e-6)
    assert gain > 3.5e9
    with pytest.raises(MeasurementError):
        model.tuning_fit(volts, [tuning(v) for v in volts], 8e9)


@pytest.fixture(scope="module")
def trim_image(tmp_path_factory):
    return model.build_trim(tmp_path_factory.mktemp("trim"))


@pytest.mark.parametrize("difference, fref", [(30, 312.5e6), (61, 312.5e6), (100, 312.5e6), (51, 250e6),
                                              (90, 250e6), (140, 250e6)])
def test_trim_in_icarus_gives_the_pick_codes(trim_image, difference, fref):
    gain = gen_trim.gain_from_count(difference, fref)
    expected = codes.pick_codes(gain, fref)[:2]
    found = model.run_trim(trim_image, difference, model.reference_code(fref))
    print(f"D {difference} at {fref / 1e6} MHz ({gain / 1e9:.3f} GHz/V): pick {expected}, trim {found}")
    assert found == expected


def test_trim_without_codes_fails(trim_image):
    with pytest.raises(MeasurementError):
        model.run_trim(trim_image, -61, 7)
    with pytest.raises(MeasurementError):
        model.run_trim(trim_image, 0, 0)


def test_trim_output_missing_or_garbled_fails():
    assert model.trim_codes("trim 61 7 1 1 17\n", 61, 7) == (1, 17)
    for text in ("", "DONE\n", "trim 61 7 1 x 17\n", "trim 61 7 1 1\n", "trim 61 7 1 1 17\ntrim 61 7 1 1 17\n"):
        with pytest.raises(MeasurementError):
            model.trim_codes(text, 61, 7)
    with pytest.raises(MeasurementError):
        model.trim_codes("trim 62 7 1 1 17\n", 61, 7)
    with pytest.raises(MeasurementError):
        model.trim_codes("trim 61 0 1 1 17\n", 61, 7)


def test_trim_run_that_fails_is_an_error(tmp_path):
    with pytest.raises(SimulationError):
        model.run_trim(tmp_path / "none.vvp", 61, 7)


def test_trim_build_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda tool: None)
    with pytest.raises(SimulationError):
        model.build_trim(tmp_path)


# worst case over the two ends

def test_worst_loop_in_both_orders():
    high_side = {"4g0": (8.2, 62.0), "5g0": (12.0, 58.0)}
    low_side = {"4g0": (7.6, 64.0), "5g0": (11.0, 57.0)}
    outside = {"4g0": (13.0, 60.0), "5g0": (7.6, 59.0)}
    for results, expected in ((high_side, (12.0, 58.0)), (low_side, (7.6, 57.0)), (outside, (13.0, 59.0))):
        assert model.worst_loop(results) == expected
        reversed_order = dict(reversed(list(results.items())))
        assert model.worst_loop(reversed_order) == expected


def test_worst_loop_needs_finite_cases():
    with pytest.raises(MeasurementError):
        model.worst_loop({})
    with pytest.raises(MeasurementError):
        model.worst_loop({"4g0": (float("nan"), 60.0), "5g0": (10.0, 60.0)})


def resolved(text):
    """A run's deck with its fragments in place, and its control variables and quoted parameters put in as
    their text."""
    text = spice.expand(text)
    variables = {name: value.strip('"') for name, value in re.findall(r"^set (\w+) = (\S+)$", text, re.M)}
    text = re.sub(r"\{\$(\w+)\}|\$(\w+)", lambda match: variables[match.group(1) or match.group(2)], text)
    quoted = dict(re.findall(r'^\.param (\w+) = "(.*)"$', text, re.M))
    return re.sub(r"\{(\w+)\}", lambda match: quoted.get(match.group(1), match.group(0)), text)


def parameters(text):
    """A deck's .param values as numbers, quoted or not."""
    return {name: float(value.strip('"')) for name, value in re.findall(r"^\.param (\w+) = (\S+)$", text, re.M)}


def test_taps_deck_selects_each_tap_with_hold_set(tmp_path):
    env = {"vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck = resolved(model.taps_deck(env))
    assert "Vhold hold 0 {vdd}" in deck and "Vpen pen 0 0" in deck
    levels = [f"{0.7 * (model.preset.CODE >> bit & 1)}" for bit in range(5)]
    assert re.findall(r"^Vic\d ic\d 0 (\S+)$", deck, re.M) == levels and "0.0" in levels
    assert re.findall(r"^Vrs\d rs\d 0 (\S+)$", deck, re.M) == ["{vdd}", "0"]

    # the lower tap is pre0 alone, the middle pre1 alone, the upper both
    steps = deck.split(".control")[1].split("op\n")
    assert "alter Vpre0 dc = 0.7" in steps[0] and "alter Vpre1 dc = 0.0\n" in steps[0]
    assert "alter Vpre0 dc = 0.0\n" in steps[1] and "alter Vpre1 dc = 0.7" in steps[1]
    assert "alter Vpre0 dc = 0.7" in steps[2] and "alter Vpre1 dc = 0.7" in steps[2]
    assert [step.split("let ")[1].split()[0] for step in steps[1:]] == ["tap_lower", "tap_middle", "tap_upper"]


# ring decks

def ring_env(tmp_path):
    return {"vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}


def test_ring_deck_writes_the_run_values(tmp_path):
    deck = model.ring_deck(ring_env(tmp_path), tmp_path / "vco_sensed.sp", 7, 0.323979, 2e-9, "ring_b7_v3240",
                           step=2e-12)
    text = resolved(deck)
    print(deck)
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    assert params == {"band": "7", "vcontrol": '"0.32398"', "stop": '"2.000000e-09"', "step": '"2.0e-12"'}
    assert re.search(r"^Vset vset 0 0\.32398 ac 1$", text, re.M)
    assert re.search(r"^\.tran 0\.5p 2\.000000e-09 0 2\.0e-12$", text, re.M)
    assert f".include {tmp_path / 'vco_sensed.sp'}" in text.splitlines()
    assert re.search(r"^wrdata ring_b7_v3240\.dat v\(op\) v\(on\)$", text, re.M)
    assert not re.search(r"^I(kick|inject)", text, re.M)


def test_ring_deck_kicks_at_the_given_times(tmp_path):
    kicks = [1.2e-9 + k * 0.51e-9 for k in range(model.KICKS)]
    text = resolved(model.ring_deck(ring_env(tmp_path), tmp_path / "vco_sensed.sp", 10, 0.3252, 12e-9, "isf_kicked",
                                    kicks=kicks, saves=model.ISF_SAVES))
    params = parameters(text)
    assert params["kick_peak"] == pytest.approx(2 * model.KICK_CHARGE / model.KICK_WIDTH, rel=1e-6)
    assert [params[f"kick{k}"] for k in range(1, model.KICKS + 1)] == pytest.approx(kicks, abs=1e-15)
    assert params["kick3_end"] - params["kick3_start"] == pytest.approx(model.KICK_WIDTH, abs=1e-15)
    assert text.count(" 1.000000e-03 ") == model.KICKS
    assert re.search(r"^wrdata isf_kicked\.dat .* v\(xvco\.vbp\)$", text, re.M)
    with pytest.raises(SimulationError):
        model.ring_deck(ring_env(tmp_path), tmp_path / "vco_sensed.sp", 10, 0.3252, 12e-9, "isf_kicked",
                        kicks=kicks[1:], saves=model.ISF_SAVES)


def test_ring_deck_injects_into_the_tails_or_the_shared_bias(tmp_path):
    env, sensed = ring_env(tmp_path), tmp_path / "vco_sensed.sp"
    own = resolved(model.ring_deck(env, sensed, 10, 0.3252, 3e-9, "tail_own", saves=model.ISF_SAVES,
                                   inject={"xvco.t3": 1.1e-5, "xvco.t1": 1.1e-5, "xvco.t2": 1.1e-5}))
    assert re.findall(r"^Iinject\d (\S+) 0 dc 1\.100000e-05$", own, re.M) == ["xvco.t1", "xvco.t2", "xvco.t3"]

    # the injected sources come last in the netlist, ahead of the analysis, as the node order needs
    lines = own.splitlines()
    elements = [k for k, line in enumerate(lines) if re.match(r"[A-Z]\w* ", line)]
    assert lines[elements[-1]] == "Iinject2 xvco.t3 0 dc 1.100000e-05"
    analysis = lines.index(".tran 0.5p 3.000000e-09 0 1.0e-12")
    assert elements[-1] < lines.index(".options method=trap rshunt=1e10") < analysis
    shared = resolved(model.ring_deck(env, sensed, 10, 0.3252, 3e-9, "tail_shared", saves=model.ISF_SAVES,
                                      inject={"ivco": 2e-7}))
    assert re.findall(r"^Iinject\d (\S+) 0 dc", shared, re.M) == ["ivco"]

    # no deck for other nodes, unequal currents, another set of vectors or kicks with an injection
    for inject in ({"xvco.t1": 1e-5}, {"xvco.t1": 1e-5, "xvco.t2": 1e-5, "xvco.t3": 2e-5}, {"vctrl": 1e-6}):
        with pytest.raises(SimulationError):
            model.ring_deck(env, sensed, 10, 0.3252, 3e-9, "tail", saves=model.ISF_SAVES, inject=inject)
    with pytest.raises(SimulationError):
        model.ring_deck(env, sensed, 10, 0.3252, 3e-9, "tail", saves=("op", "on", "ck"))
    with pytest.raises(SimulationError):
        model.ring_deck(env, sensed, 10, 0.3252, 3e-9, "tail", saves=model.ISF_SAVES, inject={"ivco": 2e-7},
                        kicks=[1e-9] * model.KICKS)


def test_clamp_deck_holds_each_state_in_turn(tmp_path):
    states = [{node: 0.4 + 0.01 * k + 0.001 * n for n, node in enumerate(("an", "ap", "bn", "bp", "on", "op"))}
              for k in range(model.STATES)]
    text = resolved(model.clamp_deck(ring_env(tmp_path), tmp_path / "vco_sensed.sp", 10, 0.3252, states, "clamp"))
    control = text.split(".control")[1]
    for k, state in enumerate(states):
        block = control.split(f"* state {k}\n")[1].split("setplot const")[0]
        assert f"alter Vholdbp dc = {state['bp']:.6f}\n" in block
        assert f"setplot noise{2 * k + 1}" in block and f"write clamp_{k}.raw all" in block
    assert "Vholdop op 0 dc 0.405000" in text
    with pytest.raises(SimulationError):
        model.clamp_deck(ring_env(tmp_path), tmp_path / "vco_sensed.sp", 10, 0.3252, states[:-1], "clamp")


def test_noise_decks_read_the_load_bias_they_name(tmp_path):
    env, sensed = ring_env(tmp_path), tmp_path / "vco_sensed.sp"
    text = resolved(model.frequency_noise_deck(env, sensed, 10, 0.3252, "vbp", 0.9, -0.5, 600e-6, "frequency"))
    assert "+ 0 5.000000e+02 5.000000e+02 5.000000e+02 -5.000000e-01" in text
    assert "write frequency.raw all" in text
    with pytest.raises(SimulationError):
        model.frequency_noise_deck(env, sensed, 10, 0.3252, "vbq", 0.9, -0.5, 600e-6, "frequency")


def test_lock_decks_carry_the_codes_and_the_lock_point(tmp_path):
    env = ring_env(tmp_path)
    settings = {"fref": 312.5e6, "icp_code": 16, "rs_code": 1, "vctrl": 0.325174}
    lock = resolved(model.lock_deck(env, settings, 1.75 / 312.5e6, "lock"))
    params = parameters(lock)
    assert params["ref_delay"] == pytest.approx(1.6e-9) and params["ref_period"] == pytest.approx(3.2e-9)
    assert params["ref_width"] == pytest.approx(1.56e-9) and params["vlock"] == 0.32517
    assert re.search(r"^wrdata lock\.dat v\(ref\) v\(fb\) v\(up\) v\(dn\) ", lock, re.M)

    noise = resolved(model.lock_noise_deck(env, settings, 0.336681, 20e9, "lock_noise"))
    raws = re.findall(r"^write (\S+) onoise_spectrum$", noise, re.M)
    assert raws == [f"lock_noise_{k}.raw" for k in range(8)]
    tops = re.findall(r"^noise v\(\S+\) Vlock dec 10 1e4 (\S+) 1$", noise, re.M)
    assert [float(top) for top in tops] == [1e8, 1e8] + [20e9] * 6
    assert "Vthr thr 0 0.33668" in noise and ".param icp_code = 16" in noise
    assert "noise v(vctrla) Vlock dec 10 1e4 1.000e+08 1" in noise
    assert "noise v(ck2c) Vlock dec 10 1e4 2.000e+10 1" in noise

    threshold = resolved(model.threshold_deck(env))
    assert "meas dc threshold when v(xpfd.rb1)=0.35000\n" in threshold


# edge model fitted at the corner

def test_ring_points_sort_each_band_and_borrow_for_single_points():
    runs = [(10, 0.40, 5.2e9), (10, 0.30, 4.8e9), (10, 0.35, 5.0e9), (8, 0.35, 4.0e9), (12, 0.35, 6.0e9)]
    bands, borrowed = fit.ring_points(runs)
    assert borrowed == [8, 12]
    assert bands[10] == ([0.30, 0.35, 0.40], [4.8e9, 5.0e9, 5.2e9])

    # the single points take band 10's curve scaled through their own point
    assert bands[8][0] == [0.30, 0.35, 0.40]
    assert bands[8][1] == pytest.approx([3.84e9, 4.0e9, 4.16e9], rel=1e-12)
    assert bands[12][1] == pytest.approx([5.76e9, 6.0e9, 6.24e9], rel=1e-12)


def test_ring_points_borrow_from_the_nearest_band_either_way():
    low = [(4, 0.30, 3.0e9), (4, 0.40, 3.3e9)]
    high = [(10, 0.30, 5.0e9), (10, 0.40, 6.0e9)]
    for runs in (low + high + [(9, 0.35, 5.0e9)], [(9, 0.35, 5.0e9)] + high + low):
        bands, _ = fit.ring_points(runs)
        assert bands[9][1] == pytest.approx([5.0e9 * 5 / 5.5, 6.0e9 * 5 / 5.5], rel=1e-12)
    bands, _ = fit.ring_points(high + low + [(5, 0.35, 3.15e9)])
    assert bands[5][1] == pytest.approx([3.0e9, 3.3e9], rel=1e-12)


def test_ring_points_garbled_fail():
    with pytest.raises(fit.FitError):
        fit.ring_points([(8, 0.35, 4e9), (9, 0.35, 4.3e9)])
    with pytest.raises(fit.FitError):
        fit.ring_points([(8, 0.30, 4e9), (8, 0.40, float("nan"))])
    with pytest.raises(fit.FitError):
        fit.ring_points([(8, 0.30, 4e9), (8, 0.40, -4e9)])
    with pytest.raises(fit.FitError):
        fit.ring_points([])


def test_pump_points_in_amperes_by_ascending_vctrl():
    levels = {0.50: {20: (39.0, 41.0), 16: (31.0, 33.0)}, 0.20: {20: (41.0, 39.5), 16: (33.0, 31.5)},
              0.35: {20: (40.0, 40.2), 16: (32.0, 32.1)}}
    table = fit.pump_points(levels)
    assert sorted(table) == [16, 20]
    volts, up, down = table[20]
    assert volts == [0.20, 0.35, 0.50]
    assert up == pytest.approx([41e-6, 40e-6, 39e-6], abs=1e-12)
    assert down == pytest.approx([39.5e-6, 40.2e-6, 41e-6], abs=1e-12)


def test_pump_points_garbled_fail():
    with pytest.raises(fit.FitError):
        fit.pump_points({0.35: {20: (40.0, 40.0)}})
    with pytest.raises(fit.FitError):
        fit.pump_points({0.20: {20: (40.0, 40.0)}, 0.50: {16: (32.0, 32.0)}})
    with pytest.raises(fit.FitError):
        fit.pump_points({0.20: {20: (40.0, 0.0)}, 0.50: {20: (40.0, 40.0)}})
    with pytest.raises(fit.FitError):
        fit.pump_points({0.20: {}, 0.50: {}})


def fit_file(path):
    ring = {8: ([0.30, 0.40], [4.0e9, 4.4e9]), 10: ([0.30, 0.35, 0.40], [4.8e9, 5.0e9, 5.2e9])}
    pump = {20: ([0.2, 0.5], [41e-6, 39e-6], [39e-6, 41e-6])}
    fit.write_fit(path, "ss", 0.665, ring, [8], pump, [7.0e3, 8.4e3, 10.1e3, 12.1e3], 13.0e-12, 0.21e-12,
                  [0.31, 0.36, 0.41], {312.5e6: {"band": 10, "icp": 20, "rs": 1}})


def test_fit_file_reads_back_with_the_nominal_parameters(tmp_path):
    fit_file(tmp_path / "fit.json")
    parameters, case, document = fit.read_fit(tmp_path / "fit.json", 312.5e6, window=33e-12, leakage=0.6e-12)
    assert case == {"band": 10, "icp": 20, "rs": 1}
    assert document["corner"] == "ss" and document["borrowed"] == [8]
    assert parameters.vdd == 0.665 and parameters.ring.vdd == 0.665
    assert parameters.ring.frequency(10, 0.375) == pytest.approx(5.1e9, rel=1e-12)
    assert parameters.pump.currents(20, 0.35) == pytest.approx((40e-6, 40e-6), abs=1e-12)
    assert parameters.pump.currents(10, 0.2) == pytest.approx((20.5e-6, 19.5e-6), abs=1e-12)
    assert parameters.resistors == (7.0e3, 8.4e3, 10.1e3, 12.1e3)
    assert parameters.c1 == pytest.approx(13.0e-12, abs=1e-18)
    assert parameters.taps == (0.31, 0.36, 0.41)
    assert parameters.window == pytest.approx(33e-12, abs=1e-18)
    assert parameters.leakage == pytest.approx(0.6e-12, abs=1e-18)


def test_fit_file_missing_garbled_or_overridden_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "none.json", 312.5e6)
    fit_file(tmp_path / "fit.json")
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "fit.json", 250e6)
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "fit.json", 312.5e6, c1=1e-12)
    text = (tmp_path / "fit.json").read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "cut.json", 312.5e6)
    (tmp_path / "bad.json").write_text(text.replace("4400000000.0", "-4400000000.0"))
    with pytest.raises(fit.FitError):
        fit.read_fit(tmp_path / "bad.json", 312.5e6)


def test_fitted_figures_take_the_worse_cold_start_in_both_orders():
    for found, worst in (([("coldstart_312_us", 15.1), ("coldstart_250_us", 18.9), ("relock_us", 0.65)], 18.9),
                         ([("relock_us", 0.65), ("coldstart_250_us", 12.0), ("coldstart_312_us", 15.1)], 15.1)):
        figures = model.fitted_figures(found)
        assert figures["coldstart_us"] == worst
        assert figures["relock_us"] == 0.65
        assert model.fitted_figures(list(reversed(found)))["coldstart_us"] == worst


def test_fitted_figures_missing_or_garbled_fail():
    good = [("coldstart_312_us", 15.1), ("coldstart_250_us", 18.9), ("relock_us", 0.65)]
    for found in (good[:2], good + [("relock_us", 0.7)], good[:2] + [("relock_us", float("nan"))],
                  good[:2] + [("relock_us", 0.0)], []):
        with pytest.raises(MeasurementError):
            model.fitted_figures(found)


def test_fitted_cases_hold_both_references_and_the_standby():
    names = logic.case_names(logic.CASES / f"{model.FIT_CASES}.py")
    assert names == ["cold_start_312", "cold_start_250", "cold_start_250_standby", "manual_writes",
                     "reference_glitch", "reference_step"]

    # the model bench runs the standby case, and the loop bench a lone cold start at its reference
    assert set(model.MODEL_CASES) <= set(names)
    assert "cold_start_250" not in model.MODEL_CASES
    assert {selected for selected, _ in model.LOOP_CASES.values()} == {"cold_start_312", "cold_start_250"}
    assert set(model.LOOP_CASES) == set(model.CASES)


def test_run_fitted_logic_refuses_a_case_the_module_lacks(tmp_path):
    with pytest.raises(SimulationError, match="no case"):
        model.run_fitted_logic(tmp_path, tmp_path / "fit.json", ["cold_start_400"])


def test_pump_levels_span_the_tracking_range():
    levels = model.pump_levels({"vtrack_lo": 0.2, "vtrack_hi": 0.5, "vwin_mid": 0.35})
    assert list(levels.values()) == [0.2, 0.35, 0.5]


# lock flag figures of the fitted cases

FLAG_FOUND = [("flag_error_coldstart_312_ps", 11.5), ("flag_error_coldstart_250_ps", 9.0),
              ("flag_error_relock_ps", 14.0), ("flag_error_band_ps", 22.0), ("flag_error_icp_ps", 8.0),
              ("flag_error_rsel_ps", 7.5), ("flag_latency_glitch", 3.0), ("flag_latency_step", 2.0)]


def test_flag_figures_take_the_worst_in_both_orders():
    for found in (FLAG_FOUND, list(reversed(FLAG_FOUND))):
        figures = model.flag_figures(found)
        assert figures["flag_error_ps"] == 22.0
        assert figures["flag_latency"] == 3.0
        assert figures["flag_error_relock_ps"] == 14.0
    swapped = [(name, 44.0 if name == "flag_error_icp_ps" else 4.0 if name == "flag_latency_step" else value)
               for name, value in FLAG_FOUND]
    assert model.flag_figures(swapped)["flag_error_ps"] == 44.0
    assert model.flag_figures(swapped)["flag_latency"] == 4.0


def test_flag_figures_missing_or_garbled_fail():
    for found in (FLAG_FOUND[1:], FLAG_FOUND[:-1], FLAG_FOUND + [("flag_error_band_ps", 1.0)],
                  [(n, float("nan") if n == "flag_error_relock_ps" else v) for n, v in FLAG_FOUND],
                  [(n, -1.0 if n == "flag_error_rsel_ps" else v) for n, v in FLAG_FOUND],
                  [(n, 2.5 if n == "flag_latency_glitch" else v) for n, v in FLAG_FOUND],
                  [(n, 0.0 if n == "flag_latency_step" else v) for n, v in FLAG_FOUND], []):
        with pytest.raises(MeasurementError):
            model.flag_figures(found)


def test_fitted_cases_hold_the_flag_cases():
    names = logic.case_names(logic.CASES / f"{model.FIT_CASES}.py")
    assert {"manual_writes", "reference_glitch", "reference_step", "cold_start_250_standby"} <= set(model.MODEL_CASES)
    assert set(model.MODEL_CASES) <= set(names)


# the logic's waits

PLL_CTRL = """module pll_ctrl #(
    parameter int WAKE_NS = 3000,
    parameter int C1_NS = 5600,
    parameter int PRESET_SETTLE_NS = 51,
    parameter int LOCK_CYCLES = 32
) ();
"""
WAITS = {"WAKE_NS": 3000, "C1_NS": 5600, "PRESET_SETTLE_NS": 51}


def test_waits_read_from_the_logic():
    assert model.rtl_waits(PLL_CTRL) == WAITS


def test_waits_missing_garbled_or_out_of_range_fail():
    for text in (PLL_CTRL.replace("WAKE_NS", "WAKE_CYCLES"), PLL_CTRL.replace("5600", "5.6e3"),
                 PLL_CTRL + "    parameter int C1_NS = 5000,\n", PLL_CTRL.replace("5600", "0"),
                 PLL_CTRL.replace("PRESET_SETTLE_NS", "PRESET_CYCLES"), ""):
        with pytest.raises(MeasurementError):
            model.rtl_waits(text)


def test_wait_cycles_scale_with_the_reference():
    assert model.wait_cycles(3000, 312.5e6) == 938
    assert model.wait_cycles(3000, 250e6) == 750
    assert model.wait_cycles(3200, 250e6) == 800
    with pytest.raises(ValueError):
        model.wait_cycles(3000, 400e6)


def test_waits_checked_against_the_logic():
    # 3000 and 2600 ns are 938 and 813 cycles at 312.5 MHz, 750 and 650 at 250 MHz
    waits = WAITS
    found = [("coldstart_312_wake_cycles", 938.0), ("coldstart_312_precharge_cycles", 813.0),
             ("coldstart_250_wake_cycles", 750.0), ("coldstart_250_precharge_cycles", 651.0)]
    assert model.check_waits(found, waits) == dict(found)
    assert model.check_waits(list(reversed(found[2:])), waits) == dict(found[2:])
    for wrong in ([("coldstart_312_wake_cycles", 469.0), found[1]],
                  [found[2], ("coldstart_250_precharge_cycles", 1300.0)],
                  [("coldstart_312_wake_cycles", 813.0), ("coldstart_312_precharge_cycles", 938.0)],
                  [("coldstart_312_wake_cycles", 750.0), ("coldstart_312_precharge_cycles", 650.0)],
                  found[:1], [("relock_us", 0.6)], []):
        with pytest.raises(MeasurementError):
            model.check_waits(wrong, waits)


def test_wait_after_the_wake_is_the_preset_settling_when_c1_settles_within_the_wake():
    # C1_NS below WAKE_NS leaves the preset's 51 ns: 16 cycles at 312.5 MHz and 13 at 250 MHz
    waits = {"WAKE_NS": 6350, "C1_NS": 4200, "PRESET_SETTLE_NS": 51}
    found = [("coldstart_312_wake_cycles", 1985.0), ("coldstart_312_precharge_cycles", 16.0),
             ("coldstart_250_wake_cycles", 1588.0), ("coldstart_250_precharge_cycles", 13.0)]
    assert model.check_waits(found, waits) == dict(found)
    with pytest.raises(MeasurementError):
        model.check_waits([found[0], ("coldstart_312_precharge_cycles", 0.0)], waits)


# standby figures for the fitted cases

STANDBY = {"droop_mv_per_us": -0.0034, "vctrl_drift_mv_per_us": -0.58, "release_step_mv": -0.016}


def test_standby_figures_set_the_droop_and_the_step(tmp_path, monkeypatch, fitted_cases):
    fit_file(tmp_path / "fit.json")
    model.write_standby(tmp_path / "standby.json", STANDBY)
    monkeypatch.setenv("MODEL_FIT", str(tmp_path / "fit.json"))
    monkeypatch.setenv("MODEL_STANDBY", str(tmp_path / "standby.json"))
    parameters, _, _, figures = fitted_cases.fitted(312.5e6, standby=True)
    assert figures == STANDBY

    # 3.4 mV/ms on 13 pF is 44.2 pA that lowers C1, and the step is in volts
    assert parameters.leakage == pytest.approx(44.2e-12, rel=1e-9)
    assert parameters.release_step == pytest.approx(-16e-6, rel=1e-9)
    assert parameters.c1 == pytest.approx(13.0e-12, abs=1e-18)


def test_standby_figures_taken_from_the_standby_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(model.standby, "figures", lambda env, folder: {**STANDBY, "droop_mv": 0.89})
    assert model.standby_figures({}, tmp_path) == STANDBY
    monkeypatch.setattr(model.standby, "figures", lambda env, folder: {"droop_mv_per_us": -0.0034, "droop_mv": 0.89})
    with pytest.raises(MeasurementError):
        model.standby_figures({}, tmp_path)


def test_standby_figures_missing_or_garbled_fail(tmp_path, monkeypatch, fitted_cases):
    fit_file(tmp_path / "fit.json")
    monkeypatch.setenv("MODEL_FIT", str(tmp_path / "fit.json"))
    monkeypatch.delenv("MODEL_STANDBY", raising=False)
    assert fitted_cases.fitted(312.5e6)[3] is None
    with pytest.raises(fit.FitError):
        fitted_cases.fitted(312.5e6, standby=True)
    for text in ("", '{"droop_mv_per_us": -0.0034}', '{"droop_mv_per_us": "low", "vctrl_drift_mv_per_us": 0, '
                 '"release_step_mv": 0}', '{"droop_mv_per_us": NaN, "vctrl_drift_mv_per_us": 0, "release_step_mv": 0}'):
        (tmp_path / "standby.json").write_text(text)
        monkeypatch.setenv("MODEL_STANDBY", str(tmp_path / "standby.json"))
        with pytest.raises(fit.FitError):
            fitted_cases.fitted(312.5e6)
    monkeypatch.setenv("MODEL_STANDBY", str(tmp_path / "none.json"))
    with pytest.raises(fit.FitError):
        fitted_cases.fitted(312.5e6)
    for figures in ({**STANDBY, "release_step_mv": float("inf")}, {"droop_mv_per_us": -0.0034}):
        with pytest.raises(MeasurementError):
            model.write_standby(tmp_path / "bad.json", figures)


# lock flag against the phase error, from the bridge's records

PERIOD = 3.2e-9


@pytest.fixture
def bridge():
    folder = str(pathlib.Path(__file__).resolve().parent / "cocotb")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    import bridge as module
    return module


@pytest.fixture
def fitted_cases(bridge):
    import fitted_cases as module
    return module


def records(bridge, levels, period=PERIOD):
    """The lock flag's changes, set at each reference edge to the given levels; the simulator's times are
    whole femtoseconds."""
    return [(round(cycle * period / bridge.FEMTO) * bridge.FEMTO, level)
            for cycle, level in enumerate(levels, start=1)]


def edges(count, period=PERIOD):
    return [cycle * period for cycle in range(1, count + 1)]


def test_flag_errors_while_the_flag_is_high(bridge):
    # The flag is high from edge 3 to edge 6, and fb leads by 10 ps but lags by 40 ps at edge 5. The fb edge
    # just before edge 7, where the flag falls, still counts, and the one before edge 3 does not.
    flag = records(bridge, [0, 0, 1, 1, 1, 1, 0, 0])
    refs = edges(8)
    fbs = [edge - 10e-12 for edge in refs]
    fbs[4] = refs[4] + 40e-12
    fbs[7] = refs[7] + 900e-12
    errors = bridge.flag_errors(refs, fbs, flag)
    assert errors == pytest.approx([-10e-12, -10e-12, -10e-12, 40e-12, 40e-12, -10e-12, -10e-12, -10e-12],
                                   abs=1e-18)
    assert bridge.largest_flag_error(refs, fbs, flag) == pytest.approx(40e-12, abs=1e-18)

    # the same in the other order of the edges and records, and a larger lead first
    fbs[2] = refs[2] - 70e-12
    assert bridge.largest_flag_error(list(reversed(refs)), list(reversed(fbs)), list(reversed(flag))) == \
        pytest.approx(70e-12, abs=1e-18)


def test_flag_errors_at_the_flag_edges(bridge):
    # fb leads the edge at which the flag rises, and lags the edge at which it falls
    flag = records(bridge, [0, 1, 0])
    refs = edges(3)
    assert bridge.flag_errors(refs, [refs[0], refs[1] - 20e-12, refs[2] + 30e-12], flag) == \
        pytest.approx([-20e-12], abs=1e-18)
    flag = records(bridge, [0, 0, 1, 0])
    refs = edges(4)
    fbs = [refs[0], refs[1], refs[2] + 5e-12, refs[3] - 25e-12]
    assert bridge.flag_errors(refs, fbs, flag) == pytest.approx([5e-12, 5e-12, -25e-12], abs=1e-18)


def test_flag_errors_catch_a_missing_or_extra_fb_edge(bridge):
    # The divider stops at the edge where the flag falls, which is no error, but an fb edge missing or one
    # extra while the flag is high counts in full.
    refs = edges(8)
    fbs = [edge + 2e-12 for edge in refs[:4]]
    assert bridge.largest_flag_error(refs, fbs, records(bridge, [1, 1, 1, 1, 0, 0, 0, 0])) == \
        pytest.approx(2e-12, abs=1e-18)
    assert bridge.largest_flag_error(refs, fbs, records(bridge, [1, 1, 1, 1, 1, 0, 0, 0])) == \
        pytest.approx(PERIOD - 2e-12, abs=1e-18)
    fbs = [edge + 2e-12 for edge in refs] + [refs[5] + 0.4 * PERIOD]
    assert bridge.largest_flag_error(refs, fbs, records(bridge, [1] * 8)) == pytest.approx(0.4 * PERIOD, abs=1e-18)


def test_flag_errors_leave_out_an_fb_edge_after_the_last_reference(bridge):
    # the run ends with an fb edge 5 ps ahead of a reference edge that has not come
    refs = edges(6)
    fbs = [edge - 3e-12 for edge in refs] + [7 * PERIOD - 5e-12]
    assert bridge.largest_flag_error(refs, fbs, records(bridge, [1] * 6)) == pytest.approx(3e-12, abs=1e-18)
    assert bridge.largest_flag_error(refs[:-1], fbs, records(bridge, [1] * 6)) == pytest.approx(3e-12, abs=1e-18)


def test_flag_errors_within_a_span(bridge):
    flag = records(bridge, [1] * 6)
    refs = edges(6)
    fbs = [edge + (100e-12 if index == 1 else 3e-12) for index, edge in enumerate(refs)]
    assert bridge.largest_flag_error(refs, fbs, flag) == pytest.approx(100e-12, abs=1e-18)
    assert bridge.largest_flag_error(refs, fbs, flag, start=refs[2]) == pytest.approx(3e-12, abs=1e-18)


def test_flag_errors_missing_input_fail(bridge):
    refs = edges(4)
    with pytest.raises(bridge.BridgeError):
        bridge.largest_flag_error(refs, refs, records(bridge, [0, 0, 0, 0]))
    with pytest.raises(bridge.BridgeError):
        bridge.largest_flag_error(refs, [], records(bridge, [1, 1, 1, 1]))
    with pytest.raises(bridge.BridgeError):
        bridge.largest_flag_error(refs, refs, [])


def test_flag_latency_counts_comparisons(bridge):
    # comparisons out of the window from edge 5 on; the flag is first read low at edge 7
    flag = records(bridge, [1, 1, 1, 1, 1, 1, 0, 0])
    refs = edges(8)
    comparisons = [(edge + 2e-12, index < 4) for index, edge in enumerate(refs)]
    assert bridge.flag_latency(refs, comparisons, flag, 0.0) == 3
    assert bridge.flag_latency(refs, list(reversed(comparisons)), list(reversed(flag)), 0.0) == 3

    # a comparison at a reference edge counts in the cycle that the edge starts
    comparisons = [(edge, index < 5) for index, edge in enumerate(refs)]
    assert bridge.flag_latency(refs, comparisons, flag, 0.0) == 2
    flag = records(bridge, [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 0], PERIOD)
    refs = edges(12)
    comparisons = [(edge + 2e-12, index < 4) for index, edge in enumerate(refs)]
    assert bridge.flag_latency(refs, comparisons, flag, 0.0) == 8


def test_flag_latency_from_the_disturbance_on(bridge):
    flag = records(bridge, [1, 1, 1, 1, 1, 1, 0, 0])
    refs = edges(8)
    comparisons = [(edge + 2e-12, index not in (1, 5, 6, 7)) for index, edge in enumerate(refs)]
    assert bridge.flag_latency(refs, comparisons, flag, refs[3]) == 2
    with pytest.raises(bridge.BridgeError, match="already low"):
        bridge.flag_latency(refs, comparisons, records(bridge, [1, 1, 1, 1, 1, 0, 0, 0]), refs[3])


def test_flag_latency_without_a_fall_or_a_bad_comparison_fails(bridge):
    refs = edges(8)
    comparisons = [(edge + 2e-12, index < 4) for index, edge in enumerate(refs)]
    with pytest.raises(bridge.BridgeError, match="did not fall"):
        bridge.flag_latency(refs, comparisons, records(bridge, [1] * 8), 0.0)
    with pytest.raises(bridge.BridgeError, match="no out-of-window"):
        bridge.flag_latency(refs, [(t, True) for t, _ in comparisons], records(bridge, [1] * 6 + [0, 0]), 0.0)
    with pytest.raises(bridge.BridgeError):
        bridge.flag_latency(refs, [], records(bridge, [1] * 6 + [0, 0]), 0.0)


def test_stretch_cycles_count_the_wake_and_the_precharge(bridge, fitted_cases):
    # wake over cycles 3 to 6, precharge over cycles 9 to 11, with the middle preset in both
    base = bridge.Pins(*([0] * len(bridge.PIN_NAMES)), band=8)
    pins = [base._replace(pd=1)] * 2 + [base._replace(wake=1, pre=2)] * 4 + [base._replace(hold=1, pre=3)] * 2 \
        + [base._replace(pre=2, en=1)] * 3 + [base._replace(pen=1, en=1, rstn=1)] * 2
    history = [bridge.Record(cycle, cycle * PERIOD, state, 0) for cycle, state in enumerate(pins, start=1)]
    assert fitted_cases.stretch_cycles(history, fitted_cases.waking, "wake") == 4
    assert fitted_cases.stretch_cycles(history, fitted_cases.precharging, "precharge") == 3
    with pytest.raises(AssertionError, match="did not end"):
        fitted_cases.stretch_cycles(history[:5], fitted_cases.waking, "wake")
    with pytest.raises(AssertionError, match="no precharge"):
        fitted_cases.stretch_cycles(history[:8], fitted_cases.precharging, "precharge")


def test_flag_latency_counts_a_fall_between_edges(bridge):
    # bad from edge 5; the flag falls half a period after edge 6, which is the second comparison
    refs = edges(8)
    comparisons = [(edge + 2e-12, index < 4) for index, edge in enumerate(refs)]
    flag = [(0.0, 0), (refs[0], 1), (refs[5] + PERIOD / 2, 0)]
    assert bridge.flag_latency(refs, comparisons, flag, 0.0) == 2
    assert bridge.flag_latency(refs, comparisons, [(0.0, 0), (refs[0], 1), (refs[6], 0)], 0.0) == 3

    # fb just before the edge that follows the fall is no longer judged
    fbs = [edge + 1e-12 for edge in refs[:6]] + [refs[6] - 300e-12, refs[7] + 1e-12]
    assert bridge.largest_flag_error(refs, fbs, flag) == pytest.approx(1e-12, abs=1e-18)
    assert bridge.largest_flag_error(refs, fbs, [(0.0, 0), (refs[0], 1), (refs[6], 0)]) == \
        pytest.approx(300e-12, abs=1e-18)


def test_flag_garbled_fails(bridge):
    refs = edges(4)
    comparisons = [(edge, False) for edge in refs]
    with pytest.raises(bridge.BridgeError):
        bridge.flag_latency(refs, comparisons, [(0.0, 1), (refs[2], 2)], 0.0)
    with pytest.raises(bridge.BridgeError):
        bridge.largest_flag_error(refs, refs, [(0.0, 1), (refs[2], -1)])
    with pytest.raises(bridge.BridgeError):
        bridge.flag_latency(refs, comparisons, [], 0.0)


# bands the logic's search can reach

class StepRing:
    """Bands a fixed ratio apart at the middle tap, counting every band it is asked for."""

    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.asked = set()

    def frequency(self, band, vctrl):
        self.asked.add(band)
        return self.frequencies[band]


def test_reach_follows_both_branches_of_a_band_within_a_count():
    # band 4 is 0.6% over 5.0 GHz, under one count of 128, so the logic may keep it and go on to 6 and 5
    ring = StepRing([3.70e9, 4.00e9, 4.33e9, 4.67e9, 5.03e9, 5.40e9, 5.80e9, 6.20e9, 6.67e9] + [7e9 + k * 4e8 for k in range(7)])
    model.reach_bands(ring, 5.0e9, 0.35, 2 / 128)
    assert {8, 4, 2, 3, 6, 5} <= ring.asked
    assert ring.asked == {8, 4, 2, 3, 6, 5}


def test_reach_takes_one_path_when_no_band_is_near_the_target():
    ring = StepRing([3.0e9 + k * 0.3e9 for k in range(16)])
    model.reach_bands(ring, 5.15e9, 0.35, 2 / 128)
    # 8 (5.4) is over, 4 (4.2) and 6 (4.8) under, and 7 (5.1) within a count, so 6 or 7 ends the approach
    assert ring.asked == {8, 4, 6, 7}


def test_reach_checks_the_band_above_the_top_of_the_approach():
    ring = StepRing([1.0e9 + k * 0.1e9 for k in range(16)])
    model.reach_bands(ring, 9.0e9, 0.35, 2 / 128)
    assert ring.asked == {8, 12, 14, 15}


def test_band_window_is_the_logics():
    text = (pathlib.Path(__file__).resolve().parent.parent / "rtl/pll_ctrl.sv").read_text()
    assert re.search(r"parameter\s+int\s+BAND_WINDOW\s*=\s*(\d+)", text).group(1) == str(model.BAND_WINDOW)

"""Model bench measurement tests"""
import math

import numpy as np
import pytest

from bench import codes, fit, gen_trim, logic, model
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


def test_taps_deck_selects_each_tap_with_hold_set(tmp_path):
    env = {"vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    deck = model.taps_deck(env)
    assert "Vhold hold 0 {vdd}" in deck and "Vpen pen 0 0" in deck

    # the lower tap is pre0 alone, the middle pre1 alone, the upper both
    steps = deck.split(".control")[1].split("op\n")
    assert "alter Vpre0 dc = 0.7" in steps[0] and "alter Vpre1 dc = 0.0" in steps[0]
    assert "alter Vpre0 dc = 0.0" in steps[1] and "alter Vpre1 dc = 0.7" in steps[1]
    assert "alter Vpre0 dc = 0.7" in steps[2] and "alter Vpre1 dc = 0.7" in steps[2]
    assert [step.split("let ")[1].split()[0] for step in steps[1:]] == ["tap_lower", "tap_middle", "tap_upper"]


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
    assert names == ["cold_start_312", "cold_start_250", "cold_start_250_standby"]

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

"""Model bench measurement tests"""
import math

import numpy as np
import pytest

from bench import model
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

"""Phase noise model tests"""
import math

import numpy as np
import pytest

from model import linear, noise
from model.noise import NoiseError

PERIOD = 200e-12
CHARGE = 1e-15
F_OUT = 5e9


def edge_train(kicks, gamma, settle_glitch=0.0, count=400, start=13e-12):
    """Both edges of an unkicked and a kicked output, and the kicked node's rising crossings.

    Each kick at phase x moves every later edge by -gamma(x) * CHARGE / (2 pi) periods. The first edge
    after a kick carries an extra glitch that the settling window must leave out.
    """
    free = start + np.arange(count) * PERIOD / 2
    kicked = free.copy()
    for time in kicks:
        phase = 2 * math.pi * (((time - start) / PERIOD) % 1.0)
        kicked[free > time] -= gamma(phase) * CHARGE / (2 * math.pi) * PERIOD
        after = np.nonzero(free > time)[0]
        if after.size:
            kicked[after[0]] += settle_glitch
    rises = start + np.arange(count // 2) * PERIOD
    return free, kicked, rises


def sensitivity(phase):
    return 3e13 * math.sin(phase) + 4e12


def kick_times(count=24, spacing=3):
    return 2e-9 + np.arange(count) * (spacing + 1 / count) * PERIOD


# impulse sensitivity

def test_isf_recovers_known_shifts_and_phases():
    kicks = kick_times()
    free, kicked, rises = edge_train(kicks, sensitivity)
    phases, gamma = noise.isf_from_edges(kicks, free, kicked, rises, PERIOD, CHARGE)
    expected_phases = 2 * math.pi * (((kicks - 13e-12) / PERIOD) % 1.0)
    print(f"largest phase error {np.max(np.abs(phases - expected_phases)):.2e} rad")
    assert phases == pytest.approx(expected_phases, abs=1e-9)
    assert gamma == pytest.approx([sensitivity(x) for x in expected_phases], rel=1e-6)


def test_isf_sign_follows_the_edges():
    # a kick that makes later edges early advances the phase, so its sensitivity is positive
    kicks = kick_times(count=6)
    free, kicked, rises = edge_train(kicks, lambda x: 2e13)
    _, gamma = noise.isf_from_edges(kicks, free, kicked, rises, PERIOD, CHARGE)
    assert np.all(gamma > 0)
    _, gamma = noise.isf_from_edges(kicks, free, kicked, rises, PERIOD, -CHARGE)
    assert np.all(gamma < 0)


def test_isf_leaves_out_the_settling_edge():
    kicks = kick_times(count=8)
    free, kicked, rises = edge_train(kicks, sensitivity, settle_glitch=0.3e-12)
    _, gamma = noise.isf_from_edges(kicks, free, kicked, rises, PERIOD, CHARGE, settle=1.0)
    phases = 2 * math.pi * (((kicks - 13e-12) / PERIOD) % 1.0)
    assert gamma == pytest.approx([sensitivity(x) for x in phases], rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "few", "order", "large", "charge", "early"])
def test_isf_rejects_bad_input(garble):
    kicks = kick_times(count=6)
    free, kicked, rises = edge_train(kicks, sensitivity)
    period, charge = PERIOD, CHARGE
    if garble == "nan":
        kicked[5] = np.nan
    elif garble == "few":
        free, kicked = free[:3], kicked[:3]
    elif garble == "order":
        kicks = kicks[::-1]
    elif garble == "large":
        kicked = kicked + 0.3 * PERIOD
    elif garble == "charge":
        charge = 0.0
    elif garble == "early":
        rises = rises[rises > kicks[0]]
    with pytest.raises(NoiseError):
        noise.isf_from_edges(kicks, free, kicked, rises, period, charge)


def test_isf_statistics_of_a_sine_and_offset():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    gamma = 3.0 * np.sin(phases) + 0.5
    rms, dc = noise.isf_statistics(phases, gamma)
    assert rms == pytest.approx(math.sqrt(0.5 ** 2 + 3.0 ** 2 / 2), rel=1e-9)
    assert dc == pytest.approx(0.5, rel=1e-9)


def test_isf_statistics_at_uneven_phases():
    phases = np.sort(np.random.default_rng(1).uniform(0, 2 * math.pi, 200))
    rms, dc = noise.isf_statistics(phases, 2.0 * np.cos(phases) - 1.0)
    assert rms == pytest.approx(math.sqrt(1 + 2), rel=2e-3)
    assert dc == pytest.approx(-1.0, rel=2e-3)


def test_periodic_interp_wraps_around():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    wrapped = noise.periodic_interp(phases, values, [0.0])[0]
    gap = 2 * math.pi - 6.0 + 0.5
    assert wrapped == pytest.approx(4.0 + (1.0 - 4.0) * (2 * math.pi - 6.0) / gap)


# ring phase noise

def test_node_phase_noise_of_a_flat_sensitivity():
    f = np.array([1e5, 1e6, 1e7])
    gamma = np.full(8, 2e13)
    white = np.full(8, 1e-22)
    result = noise.node_phase_noise(f, gamma, white, np.zeros((8, 3)))
    assert result == pytest.approx(6 * 4e26 * 1e-22 / (2 * math.pi * f) ** 2, rel=1e-12)


def test_node_phase_noise_cancels_slow_noise_under_an_odd_sensitivity():
    f = np.array([1e5, 1e6])
    gamma = np.array([1e13, -1e13, 1e13, -1e13])
    excess = np.full((4, 2), 1e-20)
    result = noise.node_phase_noise(f, gamma, np.zeros(4), excess)
    assert result == pytest.approx([0, 0], abs=1e-30)

    # the same noise under a sensitivity of constant sign adds coherently
    result = noise.node_phase_noise(f, np.abs(gamma), np.zeros(4), excess)
    assert result == pytest.approx(6 * 1e26 * 1e-20 / (2 * math.pi * f) ** 2, rel=1e-12)


def test_node_phase_noise_rejects_mismatched_states():
    with pytest.raises(NoiseError):
        noise.node_phase_noise([1e6], np.ones(8), np.ones(7), np.zeros((8, 1)))


def test_frequency_noise_gives_minus_20_db_per_decade():
    f = np.array([1e5, 1e6])
    phase = noise.frequency_noise_to_phase(f, np.full(2, 1e-16), F_OUT)
    assert phase == pytest.approx(F_OUT ** 2 * 1e-16 / f ** 2)
    assert 10 * math.log10(phase[0] / phase[1]) == pytest.approx(20.0)


def test_ssb_is_half_the_phase_noise():
    assert noise.ssb_dbc([2e-9])[0] == pytest.approx(-90.0)


# loop shaping

LOOP = dict(icp=30e-6, r=10e3, c1=12.7e-12, c2=0.2e-12, kvco=3e9, n=16, fref=312.5e6)


def test_ring_noise_is_high_passed_and_reference_low_passed():
    fc = linear.unity_gain_frequency(LOOP["icp"], LOOP["r"], LOOP["c1"], LOOP["c2"], LOOP["kvco"])
    f = np.array([fc / 100, fc * 100])
    shapes = noise.loop_shapes(f, **LOOP)
    print(f"fc {fc / 1e6:.2f} MHz, ring {np.abs(shapes['ring'])}, reference {np.abs(shapes['reference'])}")
    assert abs(shapes["ring"][0]) < 0.02
    assert abs(shapes["ring"][1]) == pytest.approx(1.0, abs=0.01)
    assert abs(shapes["reference"][0]) == pytest.approx(16, rel=0.01)
    assert abs(shapes["reference"][1]) < 0.1


def test_pump_and_control_transfers_at_their_limits():
    shapes = noise.loop_shapes(np.array([1e3, 2e9]), **LOOP)
    assert abs(shapes["pump"][0]) == pytest.approx(2 * math.pi * 16 / 30e-6, rel=0.01)
    assert abs(shapes["control"][1]) == pytest.approx(3e9 / 2e9, rel=0.01)


def test_reference_timing_reaches_the_output_one_for_one_in_band():
    shape = np.array([16.0])
    phase = noise.timing_to_output_phase(np.array([1e4]), np.array([1e-30]), F_OUT, shape)
    assert phase[0] == pytest.approx((2 * math.pi * F_OUT) ** 2 * 1e-30)


def test_sampled_timing_noise():
    timing = noise.sampled_timing_noise(np.array([1e6]), np.array([4e-16]), 1e-6, 2e10, 312.5e6)
    assert timing[0] == pytest.approx(4e-16 / 4e20 + 2 * 1e-6 / 4e20 / 312.5e6)
    with pytest.raises(NoiseError):
        noise.sampled_timing_noise(np.array([1e6]), np.array([4e-16]), 1e-6, 0.0, 312.5e6)


# integration

def test_integral_of_minus_20_db_per_decade():
    f = noise.offsets(1e4, 1e8, 5)
    assert noise.integrate(f, 1e-6 / f ** 2) == pytest.approx(1e-6 * (1 / 1e4 - 1 / 1e8), rel=1e-9)


def test_integral_of_a_flat_and_a_minus_10_db_profile():
    f = noise.offsets(1e4, 1e8, 3)
    assert noise.integrate(f, np.full(f.size, 2e-12)) == pytest.approx(2e-12 * (1e8 - 1e4), rel=1e-9)
    assert noise.integrate(f, 1e-6 / f) == pytest.approx(1e-6 * math.log(1e4), rel=1e-9)


def test_jitter_from_phase_noise():
    f = noise.offsets()
    density = 1e-3 / f ** 2
    expected = math.sqrt(1e-3 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F_OUT)
    assert noise.rms_jitter(f, density, F_OUT) == pytest.approx(expected, rel=1e-9)

    # a 2.5 GHz clock with the same phase noise has twice the jitter
    assert noise.rms_jitter(f, density, F_OUT / 2) == pytest.approx(2 * expected, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "negative", "descending"])
def test_jitter_rejects_bad_input(garble):
    f = noise.offsets()
    density = 1e-3 / f ** 2
    if garble == "short":
        f, density = f[:-5], density[:-5]
    elif garble == "nan":
        density[3] = np.nan
    elif garble == "negative":
        density[3] = -1e-9
    elif garble == "descending":
        f, density = f[::-1], density[::-1]
    with pytest.raises(NoiseError):
        noise.rms_jitter(f, density, F_OUT)

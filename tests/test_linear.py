"""Linear loop model tests"""
import math

import numpy as np
import pytest
from scipy import optimize

from model import linear

NOMINAL = {"icp": 33.5e-6, "r": 10e3, "c1": 12.7e-12, "c2": 0.20e-12, "kvco": 3e9, "n": 16, "fref": 312.5e6}


def loop(**changes):
    return {**NOMINAL, **changes}


# crossover

def test_asymptotic_crossover_of_nominal_loop():
    fc = linear.asymptotic_crossover(33.5e-6, 10e3, 3e9, 16)
    assert fc == pytest.approx(10e6, rel=0.02)
    assert fc == pytest.approx(0.335 * 3e9 / (2 * math.pi * 16), rel=1e-12)


def test_exact_crossover_of_nominal_loop():
    fc = linear.unity_gain_frequency(**NOMINAL)
    print(f"nominal loop: exact fc {fc / 1e6:.3f} MHz")
    assert fc == pytest.approx(10e6, rel=0.02)
    assert abs(linear.open_loop_gain(fc, **NOMINAL)) == pytest.approx(1, rel=1e-9)


def test_crossover_follows_pump_current():
    low = linear.unity_gain_frequency(**loop(icp=20e-6))
    high = linear.unity_gain_frequency(**loop(icp=40e-6))
    assert 1.6 < high / low < 2.0


def test_crossover_rejects_a_gain_that_is_not_positive():
    with pytest.raises(ValueError):
        linear.unity_gain_frequency(**loop(kvco=-3e9))
    with pytest.raises(ValueError):
        linear.unity_gain_frequency(**loop(kvco=0.0))


# filter and open-loop gain

def test_zero_and_pole_sit_near_an_eighth_and_eight_times_fc():
    fc = linear.asymptotic_crossover(33.5e-6, 10e3, 3e9)
    assert linear.zero_frequency(10e3, 12.7e-12) == pytest.approx(fc / 8, rel=0.01)
    assert linear.pole_frequency(10e3, 12.7e-12, 0.20e-12) == pytest.approx(8 * fc, rel=0.02)


def test_filter_impedance_at_its_asymptotes():
    r, c1, c2 = 10e3, 12.7e-12, 0.20e-12

    # Both capacitors act well below the zero and C2 alone well above the pole, with R in between.
    low = 1e3
    assert linear.filter_impedance(low, r, c1, c2) == pytest.approx(1 / (2j * math.pi * low * (c1 + c2)), rel=1e-3)
    high = 1e11
    assert linear.filter_impedance(high, r, c1, c2) == pytest.approx(1 / (2j * math.pi * high * c2), rel=1e-3)
    middle = math.sqrt(linear.zero_frequency(r, c1) * linear.pole_frequency(r, c1, c2))
    assert abs(linear.filter_impedance(middle, r, c1, c2)) == pytest.approx(r * c1 / (c1 + c2), rel=0.15)


def test_open_loop_gain_at_low_frequency_is_a_double_integrator():
    f = 1e3
    expected = 33.5e-6 * 3e9 / (16 * 2j * math.pi * f * 2j * math.pi * f * (12.7e-12 + 0.20e-12))
    assert linear.open_loop_gain(f, **NOMINAL) == pytest.approx(expected, rel=2e-3)


def test_open_loop_gain_carries_the_delay():
    f = 5e6
    plain = linear.open_loop_gain(f, **loop(fref=1e18), block_delay=0.0)
    delayed = linear.open_loop_gain(f, **NOMINAL, block_delay=100e-12)
    assert abs(delayed) == pytest.approx(abs(plain), rel=1e-12)
    lag = np.angle(delayed / plain)
    assert lag == pytest.approx(-2 * math.pi * f * (0.5 / 312.5e6 + 100e-12), rel=1e-9)


# phase margin

def test_phase_margin_of_nominal_loop_against_hand_number():
    # by hand from fc 9.85 MHz, zero 1.2533 MHz, pole 80.83 MHz and 1.7 ns of delay
    hand = math.degrees(math.atan(9.85 / 1.2533) - math.atan(9.85 / 80.83)) - 360 * 9.85e6 * 1.7e-9
    pm = linear.phase_margin(**NOMINAL)
    print(f"nominal loop at 312.5 MHz: phase margin {pm:.2f} deg, by hand {hand:.2f} deg")
    assert hand == pytest.approx(69.8, abs=0.1)
    assert pm == pytest.approx(hand, abs=0.2)


def test_phase_margin_drops_with_the_slower_reference():
    fast = linear.phase_margin(**NOMINAL)
    slow = linear.phase_margin(**loop(fref=250e6))
    fc = linear.unity_gain_frequency(**NOMINAL)

    # Half a period grows by 0.4 ns at 250 MHz.
    assert fast - slow == pytest.approx(360 * fc * 0.4e-9, rel=1e-6)


def test_phase_margin_over_the_trim_span():
    worst = (180.0, None)
    for rc_scale in (0.53, 1.0, 2.07):
        for fc_target in (7.5e6, 10e6, 12.5e6):
            for fref in (250e6, 312.5e6):
                r = 10e3 * rc_scale
                icp = optimize.brentq(
                    lambda i: linear.unity_gain_frequency(**loop(icp=i, r=r, fref=fref)) - fc_target, 1e-7, 1e-3)
                pm = linear.phase_margin(**loop(icp=icp, r=r, fref=fref))
                worst = min(worst, (pm, (rc_scale, fc_target, fref)))
    rc_scale, fc_target, fref = worst[1]
    print(f"worst phase margin {worst[0]:.2f} deg at RC x{rc_scale}, fc {fc_target / 1e6} MHz, "
          f"reference {fref / 1e6} MHz")
    assert worst[0] >= 55


# closed loop

def test_closed_loop_bandwidth_and_peaking_of_nominal_loop():
    bandwidth, peaking = linear.closed_loop_bandwidth_and_peaking(**NOMINAL)
    print(f"nominal loop: closed-loop -3 dB at {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB")
    gain = linear.open_loop_gain(bandwidth, **NOMINAL)
    assert abs(gain / (1 + gain)) == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    fc = linear.unity_gain_frequency(**NOMINAL)
    assert fc < bandwidth < 2 * fc

    # compare the peaking with a dense scan
    grid = np.geomspace(1e5, 1e8, 20001)
    scan = linear.open_loop_gain(grid, **NOMINAL)
    assert peaking == pytest.approx(20 * math.log10(np.max(np.abs(scan / (1 + scan)))), abs=0.01)
    assert 0 < peaking < 1.0


# phase step

def test_phase_step_holds_until_the_loop_delay_has_passed():
    delay = linear.loop_delay(312.5e6, 100e-12)
    times = np.array([0.0, 0.5 * delay, 0.95 * delay, 3 * delay])
    error = linear.phase_step_response(times, 150e-12, **NOMINAL)
    assert error[:3] == pytest.approx([150e-12] * 3, abs=1e-18)
    assert error[3] < 150e-12


def test_phase_step_matches_the_second_order_loop_without_delay():
    # With C2 near zero and no delay the error is step * s / (s^2 + Ka R s + Ka / C1).
    icp, r, c1, kvco, n = 33.5e-6, 10e3, 12.7e-12, 3e9, 16
    ka = icp * kvco / n
    s1, s2 = np.roots([1, ka * r, ka / c1])
    times = np.linspace(0, 400e-9, 81)
    exact = 150e-12 * np.real((s1 * np.exp(s1 * times) - s2 * np.exp(s2 * times)) / (s1 - s2))
    model = linear.phase_step_response(times, 150e-12, icp, r, c1, 1e-17, kvco, n, fref=1e15, block_delay=0.0,
                                       dt=1e-12)
    assert model == pytest.approx(exact, abs=0.3e-12)


def test_phase_step_of_nominal_loop_settles_with_small_overshoot():
    times = np.arange(0, 600e-9, 1 / 312.5e6)
    error = linear.phase_step_response(times, 150e-12, **NOMINAL)
    settle = linear.settling_time(times, error, 10e-12)
    share = linear.overshoot(error, 150e-12)
    print(f"nominal loop, 150 ps step: settles under 10 ps at {settle * 1e9:.1f} ns, overshoot {share:.1%}")
    assert 50e-9 < settle < 250e-9
    assert 0.03 < share < 0.2
    assert abs(error[-1]) < 1e-12


def test_phase_step_is_linear_in_its_sign():
    times = np.linspace(0, 300e-9, 31)
    up = linear.phase_step_response(times, 150e-12, **NOMINAL)
    down = linear.phase_step_response(times, -75e-12, **NOMINAL)
    assert down == pytest.approx(-0.5 * up, abs=1e-18)


def test_phase_step_rejects_times_out_of_order():
    with pytest.raises(ValueError):
        linear.phase_step_response([1e-9, 0.0], 150e-12, **NOMINAL)
    with pytest.raises(ValueError):
        linear.phase_step_response([], 150e-12, **NOMINAL)


def test_settling_time_and_overshoot_of_a_known_sequence():
    times = np.arange(7) * 1.0
    error = np.array([150, 60, -12, 8, -3, 1, 0.5])
    assert linear.settling_time(times, error, 10) == 3.0
    assert linear.overshoot(error, 150) == pytest.approx(0.08)
    assert linear.settling_time(times, -error, 10) == 3.0
    assert linear.overshoot(-error, -150) == pytest.approx(0.08)


def test_settling_time_rejects_an_unsettled_error():
    with pytest.raises(ValueError):
        linear.settling_time(np.arange(3.0), [150, 60, -12], 10)

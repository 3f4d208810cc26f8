"""Linear loop model tests"""
import math

import numpy as np
import pytest
from scipy import integrate

from model import linear

NOMINAL = {"icp": 33.5e-6, "r": 10e3, "c1": 12.7e-12, "c2": 0.20e-12, "kvco": 3e9, "n": 16, "fref": 312.5e6}
DELAY = 0.5 / 312.5e6 + 100e-12


def loop(**changes):
    return {**NOMINAL, **changes}


def crossover_by_cubic(icp, r, c1, c2, kvco, n=16, **_):
    """Unity-gain frequency from |G| = 1 written as a cubic in w^2, which has one positive root."""
    wz = 1 / (r * c1)
    wp = (c1 + c2) / (r * c1 * c2)
    k = icp * kvco / (n * (c1 + c2))
    roots = np.roots([1 / wp**2, 1, -k**2 / wz**2, -k**2])
    positive = [root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0]
    assert len(positive) == 1
    return math.sqrt(positive[0]) / (2 * math.pi)


def margin_by_hand(fc, r, c1, c2, delay):
    """Phase margin in degrees: the zero's lead, less the pole's lag and the delay's."""
    fz = 1 / (2 * math.pi * r * c1)
    fp = (c1 + c2) / (2 * math.pi * r * c1 * c2)
    return math.degrees(math.atan(fc / fz) - math.atan(fc / fp)) - 360 * fc * delay


# crossover

def test_asymptotic_crossover_by_hand():
    # 33.5 uA x 10 kohm x 3 GHz/V / (2 pi 16)
    assert linear.asymptotic_crossover(33.5e-6, 10e3, 3e9, 16) == pytest.approx(9.99692e6, rel=1e-5)
    assert linear.asymptotic_crossover(33.5e-6, 10e3, 3e9, 32) == pytest.approx(4.99846e6, rel=1e-5)


@pytest.mark.parametrize("changes", [{}, {"icp": 20e-6}, {"icp": 62e-6}, {"r": 8.3e3}, {"r": 14.4e3, "c1": 15.2e-12},
                                     {"kvco": 2e9}, {"kvco": 4.5e9, "c2": 0.16e-12}])
def test_exact_crossover_against_the_cubic(changes):
    fc = linear.unity_gain_frequency(**loop(**changes))
    expected = crossover_by_cubic(**loop(**changes))
    print(f"{changes or 'nominal'}: fc {fc / 1e6:.4f} MHz, cubic {expected / 1e6:.4f} MHz")
    assert fc == pytest.approx(expected, rel=1e-9)
    assert abs(linear.open_loop_gain(fc, **loop(**changes))) == pytest.approx(1, rel=1e-9)


def test_exact_crossover_of_nominal_loop():
    # The cubic gives 9.8485 MHz, 1.5% under the asymptote because C2 takes some of the pump's current.
    assert linear.unity_gain_frequency(**NOMINAL) == pytest.approx(9.84846e6, rel=1e-5)


def test_crossover_does_not_depend_on_the_delay():
    fast = linear.unity_gain_frequency(**loop(fref=312.5e6), block_delay=0.0)
    slow = linear.unity_gain_frequency(**loop(fref=250e6), block_delay=300e-12)
    assert fast == pytest.approx(slow, rel=1e-12)


def test_crossover_rejects_a_gain_that_is_not_positive():
    with pytest.raises(ValueError):
        linear.unity_gain_frequency(**loop(kvco=-3e9))
    with pytest.raises(ValueError):
        linear.unity_gain_frequency(**loop(kvco=0.0))
    with pytest.raises(ValueError):
        linear.unity_gain_frequency(**loop(icp=-1e-6))


# filter and open-loop gain

def test_zero_and_pole_by_hand():
    # 1 / (2 pi 10 kohm 12.7 pF), and 12.9 pF / (2 pi 10 kohm 12.7 pF 0.2 pF)
    assert linear.zero_frequency(10e3, 12.7e-12) == pytest.approx(1.253189e6, rel=1e-6)
    assert linear.pole_frequency(10e3, 12.7e-12, 0.20e-12) == pytest.approx(80.83066e6, rel=1e-6)


def test_filter_impedance_at_its_asymptotes():
    r, c1, c2 = 10e3, 12.7e-12, 0.20e-12

    # Both capacitors act well below the zero and C2 alone well above the pole, with R in between.
    low = 1e3
    assert linear.filter_impedance(low, r, c1, c2) == pytest.approx(1 / (2j * math.pi * low * (c1 + c2)), rel=1e-3)
    high = 1e11
    assert linear.filter_impedance(high, r, c1, c2) == pytest.approx(1 / (2j * math.pi * high * c2), rel=1e-3)
    middle = math.sqrt(linear.zero_frequency(r, c1) * linear.pole_frequency(r, c1, c2))
    assert abs(linear.filter_impedance(middle, r, c1, c2)) == pytest.approx(r * c1 / (c1 + c2), rel=0.15)


def test_filter_impedance_at_one_frequency_by_hand():
    # (R + 1/(s C1)) in parallel with 1/(s C2), at 10 MHz
    s = 2j * math.pi * 10e6
    series = 10e3 + 1 / (s * 12.7e-12)
    expected = series * (1 / (s * 0.20e-12)) / (series + 1 / (s * 0.20e-12))
    assert linear.filter_impedance(10e6, 10e3, 12.7e-12, 0.20e-12) == pytest.approx(expected, rel=1e-12)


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
    assert lag == pytest.approx(-2 * math.pi * f * DELAY, rel=1e-9)


# phase margin

def test_phase_margin_of_nominal_loop_by_hand():
    # fc 9.8485 MHz, zero 1.2532 MHz, pole 80.83 MHz and 1.7 ns of delay
    hand = margin_by_hand(9.84846e6, 10e3, 12.7e-12, 0.20e-12, DELAY)
    pm = linear.phase_margin(**NOMINAL)
    print(f"nominal loop at 312.5 MHz: phase margin {pm:.3f} deg, by hand {hand:.3f} deg")
    assert hand == pytest.approx(69.774, abs=0.001)
    assert pm == pytest.approx(hand, abs=0.001)


def test_phase_margin_drops_with_the_slower_reference():
    fast = linear.phase_margin(**NOMINAL)
    slow = linear.phase_margin(**loop(fref=250e6))
    fc = linear.unity_gain_frequency(**NOMINAL)

    # Half a period grows by 0.4 ns at 250 MHz.
    assert fast - slow == pytest.approx(360 * fc * 0.4e-9, rel=1e-6)


def test_phase_margin_past_minus_180_degrees_of_delay():
    # A delay of 40 ns puts the delay's own lag at 142 degrees and the margin below zero.
    fc = crossover_by_cubic(**NOMINAL)
    pm = linear.phase_margin(**NOMINAL, block_delay=40e-9 - 0.5 / 312.5e6)
    assert pm == pytest.approx(margin_by_hand(fc, 10e3, 12.7e-12, 0.20e-12, 40e-9), abs=0.001)
    assert pm < 0


@pytest.mark.parametrize("rc_scale", [0.53, 1.0, 2.07])
@pytest.mark.parametrize("icp", [20e-6, 33.5e-6, 50e-6])
@pytest.mark.parametrize("fref", [250e6, 312.5e6])
def test_phase_margin_over_the_trim_span_by_hand(rc_scale, icp, fref):
    r = 10e3 * rc_scale
    fc = crossover_by_cubic(**loop(icp=icp, r=r))
    pm = linear.phase_margin(**loop(icp=icp, r=r, fref=fref))
    assert pm == pytest.approx(margin_by_hand(fc, r, 12.7e-12, 0.20e-12, 0.5 / fref + 100e-12), abs=0.001)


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


# phase step

def step_by_integration(times, step, icp, r, c1, c2, kvco, n, fref, delay):
    """The same loop solved apart: an adaptive integrator, one delay interval at a time."""

    def slope(t, x, before):
        delayed = before(t - delay) if before is not None else 0.0
        vctrl, held, error = x
        return [(held - vctrl) / (r * c2) + icp * fref * delayed / c2, (vctrl - held) / (r * c1),
                -kvco * vctrl / (n * fref)]

    state, before, start, pieces = [0.0, 0.0, step], None, 0.0, []
    while start < times[-1]:
        stop = start + delay
        solution = integrate.solve_ivp(slope, (start, stop), state, args=(before,), dense_output=True,
                                       rtol=1e-10, atol=1e-18, max_step=delay / 20)
        pieces.append((start, stop, solution.sol))
        before = (lambda piece: lambda t: piece(t)[2])(solution.sol)
        state, start = solution.y[:, -1], stop
    result = []
    for t in times:
        sol = next(piece for begin, end, piece in pieces if begin <= t <= end)
        result.append(sol(t)[2])
    return np.array(result)


def test_phase_step_holds_until_the_loop_delay_has_passed():
    times = np.array([0.0, 0.5 * DELAY, 0.95 * DELAY, 3 * DELAY])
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


def test_phase_step_of_nominal_loop_against_an_integrator():
    times = np.arange(0, 400e-9, 1 / 312.5e6)
    model = linear.phase_step_response(times, 150e-12, **NOMINAL)
    solved = step_by_integration(times, 150e-12, **NOMINAL, delay=DELAY)
    settle = linear.settling_time(times, model, 10e-12)
    print(f"nominal loop, 150 ps step: under 10 ps from {settle * 1e9:.1f} ns, overshoot "
          f"{linear.overshoot(model, 150e-12):.1%}; largest gap to the integrator "
          f"{np.max(np.abs(model - solved)) * 1e12:.3f} ps")
    assert model == pytest.approx(solved, abs=0.1e-12)
    assert linear.settling_time(times, solved, 10e-12) == pytest.approx(settle, abs=1 / 312.5e6)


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

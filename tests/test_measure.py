"""Waveform measurement tests"""
import math

import numpy as np
import pytest

from bench import measure
from bench.measure import MeasurementError


def trapezoid_train(period, high, edge, count, vdd=0.7, start=0.2e-9, step=1e-12):
    """Pulse train with linear edges, rising at start + k * period and high for 'high' seconds."""
    time = np.arange(0, start + count * period, step)
    corners_t, corners_v = [0.0], [0.0]
    for k in range(count):
        rise = start + k * period
        corners_t += [rise, rise + edge, rise + edge + high, rise + 2 * edge + high]
        corners_v += [0.0, vdd, vdd, 0.0]
    return time, np.interp(time, corners_t, corners_v)


# crossings

def test_crossings_rise_and_fall_of_asymmetric_pulse():
    time, value = trapezoid_train(1e-9, 0.3e-9, 40e-12, 3)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")

    # Mid-edge of a 40 ps ramp is 20 ps in. The fall starts one edge and the high time later.
    assert rises == pytest.approx(0.2e-9 + 20e-12 + np.arange(3) * 1e-9, abs=1e-15)
    assert falls == pytest.approx(0.2e-9 + 40e-12 + 0.3e-9 + 20e-12 + np.arange(3) * 1e-9, abs=1e-15)


def test_crossings_interpolate_between_coarse_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_level_sets_the_time():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 1.0])
    assert measure.crossings(time, value, 0.8)[0] == pytest.approx(0.8)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 0.5, 1.0]),
])
def test_crossings_reject_garbled_waveform(time, value):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.5)


def test_crossings_reject_unknown_edge():
    with pytest.raises(MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# frequency and duty cycle

def test_frequency_of_pulse_train():
    time, value = trapezoid_train(0.2e-9, 0.07e-9, 20e-12, 12)
    assert measure.frequency(time, value, 0.35) == pytest.approx(5e9, rel=1e-6)


def test_frequency_of_sine_counts_each_period_once():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.35 + 0.3 * np.sin(2 * math.pi * 1e9 * time)
    assert measure.frequency(time, value, 0.35) == pytest.approx(1e9, rel=1e-6)


def test_frequency_needs_enough_edges():
    time, value = trapezoid_train(1e-9, 0.5e-9, 40e-12, 4)
    with pytest.raises(MeasurementError):
        measure.frequency(time, value, 0.35)


def test_duty_cycle_of_asymmetric_pulse():
    period, high, edge = 1e-9, 0.3e-9, 40e-12
    time, value = trapezoid_train(period, high, edge, 10)

    # Time above mid-level is the flat top and half of each edge.
    assert measure.duty_cycle(time, value, 0.35) == pytest.approx((high + edge) / period, rel=1e-6)


def test_duty_cycle_of_inverted_pulse_is_the_complement():
    period, high, edge = 1e-9, 0.3e-9, 40e-12
    time, value = trapezoid_train(period, high, edge, 10)
    assert measure.duty_cycle(time, 0.7 - value, 0.35) == pytest.approx(1 - (high + edge) / period, rel=1e-6)


def test_duty_cycle_needs_three_periods():
    time, value = trapezoid_train(1e-9, 0.5e-9, 40e-12, 4)
    with pytest.raises(MeasurementError):
        measure.duty_cycle(time, value, 0.35)


# swing over the window

def ring_pair(ghz, stop_ns, envelope, step=1e-12):
    """Differential ring wave about 0 with amplitude 0.15 V times envelope(time)."""
    time = np.arange(0, stop_ns * 1e-9, step)
    return time, 0.15 * envelope(time) * np.sin(2 * math.pi * ghz * 1e9 * time)


def test_swing_of_a_steady_sine_holds():
    time, value = ring_pair(5.0, 3.0, lambda t: np.ones_like(t))
    first, last = measure.swing_holds(time, value, 0.0)
    assert first == pytest.approx(0.3, rel=1e-3) and last == pytest.approx(0.3, rel=1e-3)


def test_swing_of_a_fast_decay_fails():
    time, value = ring_pair(5.0, 3.0, lambda t: np.exp(-t / 1e-9))
    with pytest.raises(measure.SwingError, match="moves from"):
        measure.swing_holds(time, value, 0.0)


def test_swing_that_loses_a_little_more_than_a_tenth_fails():
    # 13% lost from the first three cycles to the last three of a 3 ns window at 5 GHz
    time, value = ring_pair(5.0, 3.0, lambda t: np.exp(-t / 18e-9))
    print(measure.swing_holds(time, value, 0.0, tolerance=0.2))
    with pytest.raises(measure.SwingError):
        measure.swing_holds(time, value, 0.0)


def test_swing_that_loses_a_little_less_than_a_tenth_holds():
    # 8% lost across the same window
    time, value = ring_pair(5.0, 3.0, lambda t: np.exp(-t / 30e-9))
    first, last = measure.swing_holds(time, value, 0.0)
    assert 0.90 < last / first < 0.95


def test_swing_still_growing_from_a_kick_fails_and_its_settled_end_holds():
    time, value = ring_pair(5.0, 5.0, lambda t: 1 - 0.9 * np.exp(-t / 0.6e-9))
    with pytest.raises(measure.SwingError, match="moves from"):
        measure.swing_holds(time, value, 0.0)
    first, last = measure.swing_holds(time, value, 0.0, start=3e-9)
    assert last / first == pytest.approx(1.0, abs=0.01)


def test_swing_of_a_single_ended_clock_about_half_the_rail():
    time, value = ring_pair(4.0, 3.0, lambda t: np.ones_like(t))
    assert measure.swing_holds(time, 0.35 + 2 * value, 0.35)[1] == pytest.approx(0.6, rel=1e-3)
    with pytest.raises(measure.SwingError):
        measure.swing_holds(time, 0.35 + 2 * value * np.exp(-time / 2e-9), 0.35)


@pytest.mark.parametrize("stop_ns, start", [(1.3, None), (3.0, 1.8e-9)])
def test_swing_needs_three_cycles_at_each_end(stop_ns, start):
    time, value = ring_pair(5.0, stop_ns, lambda t: np.ones_like(t))
    with pytest.raises(measure.ShortWindow):
        measure.swing_holds(time, value, 0.0, start=start)


def test_swing_rejects_a_garbled_wave():
    time, value = ring_pair(5.0, 3.0, lambda t: np.ones_like(t))
    value[1500] = math.nan
    with pytest.raises(MeasurementError):
        measure.swing_holds(time, value, 0.0)
    with pytest.raises(MeasurementError):
        measure.swing_holds(time[:-1], value[1:], 0.0)
    with pytest.raises(MeasurementError):
        measure.swing_holds(time, np.zeros_like(time), 0.0)


def test_frequency_and_duty_of_a_decaying_wave_fail():
    time, value = ring_pair(5.0, 3.0, lambda t: np.exp(-t / 1e-9))
    with pytest.raises(measure.SwingError):
        measure.frequency(time, value, 0.0)
    with pytest.raises(measure.SwingError):
        measure.duty_cycle(time, value, 0.0)


def test_frequency_guards_the_swing_of_another_wave():
    # a full-swing clock read while the pair behind it decays
    time, pair = ring_pair(5.0, 3.0, lambda t: np.exp(-t / 2e-9))
    clock = np.where(pair > 0, 0.7, 0.0)
    assert measure.frequency(time, clock, 0.35) == pytest.approx(5e9, rel=1e-3)
    with pytest.raises(measure.SwingError):
        measure.frequency(time, clock, 0.35, swing=(pair, 0.0))
    steady = ring_pair(5.0, 3.0, lambda t: np.ones_like(t))[1]
    assert measure.frequency(time, clock, 0.35, swing=(steady, 0.0)) == pytest.approx(5e9, rel=1e-3)


# phase error and lock

def test_phase_error_positive_when_fb_lags():
    ref = np.arange(10) * 3.2e-9
    errors = measure.phase_errors(ref, ref + 150e-12)
    assert errors == pytest.approx(np.full(10, 150e-12), abs=1e-18)


def test_phase_error_negative_when_fb_leads():
    ref = np.arange(10) * 3.2e-9
    errors = measure.phase_errors(ref, ref - 40e-12)
    assert errors == pytest.approx(np.full(10, -40e-12), abs=1e-18)


def test_phase_error_follows_each_cycle():
    ref = np.arange(6) * 3.2e-9
    shifts = np.array([150, 90, 30, -10, -5, 2]) * 1e-12
    assert measure.phase_errors(ref, ref + shifts) == pytest.approx(shifts, abs=1e-18)


@pytest.mark.parametrize("ref, fb", [([], [0.0, 1.0]), ([0.0, 1.0], []), ([0.0], [0.0, 1.0])])
def test_phase_error_needs_edges(ref, fb):
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, fb)


def test_phase_error_rejects_nan_edge():
    with pytest.raises(MeasurementError):
        measure.phase_errors([0.0, 3.2e-9, 6.4e-9], [0.1e-9, math.nan, 6.5e-9])


def test_lock_error_takes_the_largest_magnitude_either_order():
    tail = [1, -2, 3, -9, 4, 0, 2, -1, 1, 2]
    assert measure.lock_error(tail, 10) == 9
    assert measure.lock_error(tail[::-1], 10) == 9
    positive = [1, 2, 3, 9, 4, 0, 2, 1, 1, 2]
    assert measure.lock_error(positive, 10) == 9
    assert measure.lock_error(positive[::-1], 10) == 9


def test_lock_error_judges_only_the_last_cycles():
    errors = [150, 80, -30] + [1, -2, 3, -4, 2, 1, 0, 1, -1, 2]
    assert measure.lock_error(errors, 10) == 4


def test_lock_error_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        measure.lock_error([1.0] * 9, 10)
    with pytest.raises(MeasurementError):
        measure.lock_error([], 10)


def test_lock_error_rejects_nan():
    with pytest.raises(MeasurementError):
        measure.lock_error([1.0] * 9 + [math.nan], 10)


# power

def test_average_power_of_a_delivering_supply_is_positive():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -2e-3)
    assert measure.average_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(1.4e-3, rel=1e-9)


def test_average_power_of_a_square_current():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time % 1e-9) < 0.25e-9, -4e-3, 0.0)

    # A quarter of the time draws 4 mA from 0.7 V.
    assert measure.average_power(time, current, 0.7, 0.0, 4e-9) == pytest.approx(0.7e-3, rel=1e-2)


def test_average_power_of_a_sinking_supply_is_negative():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    assert measure.average_power(time, current, 0.7, 1e-9, 9e-9) == pytest.approx(-0.7e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_average_power_rejects_window_outside(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.average_power(time, -np.ones_like(time), 0.7, start, stop)


def test_average_power_rejects_window_without_points():
    time = np.array([0.0, 10e-9])
    with pytest.raises(MeasurementError):
        measure.average_power(time, -np.ones_like(time), 0.7, 2e-9, 3e-9)


def test_average_power_rejects_empty_waveform():
    with pytest.raises((MeasurementError, IndexError)):
        measure.average_power([], [], 0.7, 0.0, 1e-9)


def test_average_power_rejects_nan_current():
    time = np.linspace(0, 10e-9, 101)
    current = -np.ones_like(time)
    current[50] = math.nan
    with pytest.raises(MeasurementError):
        measure.average_power(time, current, 0.7, 1e-9, 9e-9)


@pytest.mark.parametrize("points", [100, 150])
def test_average_power_rejects_unequal_arrays(points):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises((MeasurementError, IndexError)):
        measure.average_power(time, -np.ones(points), 0.7, 0.0, 5e-9)


# oscillator gain and bands

def test_kvco_keeps_its_sign():
    assert measure.kvco(4.7e9, 5.3e9, 0.30, 0.40) == pytest.approx(6e9)
    assert measure.kvco(5.3e9, 4.7e9, 0.30, 0.40) == pytest.approx(-6e9)
    assert measure.kvco(5.3e9, 4.7e9, 0.40, 0.30) == pytest.approx(6e9)


def test_kvco_rejects_equal_voltages():
    with pytest.raises(MeasurementError):
        measure.kvco(4.7e9, 5.3e9, 0.35, 0.35)


def test_band_overlap_share_of_the_narrower():
    assert measure.band_overlap((4.0e9, 4.4e9), (4.3e9, 4.9e9)) == pytest.approx(0.25)
    assert measure.band_overlap((4.3e9, 4.9e9), (4.0e9, 4.4e9)) == pytest.approx(0.25)
    assert measure.band_overlap((4.4e9, 4.0e9), (4.9e9, 4.3e9)) == pytest.approx(0.25)


def test_band_overlap_negative_for_a_gap():
    assert measure.band_overlap((4.0e9, 4.4e9), (4.5e9, 4.9e9)) == pytest.approx(-0.25)


def test_band_overlap_rejects_a_band_without_span():
    with pytest.raises(MeasurementError):
        measure.band_overlap((4.0e9, 4.0e9), (4.0e9, 4.5e9))


def test_overlap_min_picks_the_least_either_order():
    bands = [(4.0e9, 4.4e9), (4.3e9, 4.7e9), (4.5e9, 4.9e9)]
    assert measure.overlap_min(bands) == pytest.approx(0.25)
    assert measure.overlap_min(bands[::-1]) == pytest.approx(0.25)
    swapped = [(4.0e9, 4.4e9), (4.2e9, 4.6e9), (4.55e9, 4.95e9)]
    assert measure.overlap_min(swapped) == pytest.approx(0.125)
    assert measure.overlap_min(swapped[::-1]) == pytest.approx(0.125)


def test_overlap_min_sorts_bands_by_frequency():
    bands = [(4.5e9, 4.9e9), (4.0e9, 4.4e9), (4.3e9, 4.7e9)]
    assert measure.overlap_min(bands) == pytest.approx(0.25)


def test_overlap_min_needs_two_bands():
    with pytest.raises(MeasurementError):
        measure.overlap_min([(4.0e9, 4.4e9)])
    with pytest.raises(MeasurementError):
        measure.overlap_min([])


def test_overlap_min_rejects_nan_band():
    with pytest.raises(MeasurementError):
        measure.overlap_min([(4.0e9, 4.4e9), (math.nan, 4.7e9)])

"""Linear phase-domain loop"""
import math

import numpy as np
from scipy import linalg, optimize


def asymptotic_crossover(icp, r, kvco, n=16):
    return icp * r * kvco / (2 * math.pi * n)


def zero_frequency(r, c1):
    return 1 / (2 * math.pi * r * c1)


def pole_frequency(r, c1, c2):
    return 1 / (2 * math.pi * r * c1 * c2 / (c1 + c2))


def loop_delay(fref, block_delay=100e-12):
    # The pump acts once a cycle on a sampled error. Count that as half a reference period of delay.
    return 0.5 / fref + block_delay


def filter_impedance(f, r, c1, c2):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    series = r + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def open_loop_gain(f, icp, r, c1, c2, kvco, n=16, fref=312.5e6, block_delay=100e-12):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    pump = icp / (2 * math.pi)
    oscillator = 2 * math.pi * kvco / s
    delay = np.exp(-s * loop_delay(fref, block_delay))
    return pump * filter_impedance(f, r, c1, c2) * oscillator / n * delay


def unity_gain_frequency(icp, r, c1, c2, kvco, n=16, fref=312.5e6, block_delay=100e-12):
    if icp <= 0 or r <= 0 or kvco <= 0:
        raise ValueError("pump current, resistor and gain must be positive")
    guess = asymptotic_crossover(icp, r, kvco, n)

    # solve |G| = 1 on a log scale
    def excess(log_f):
        return math.log(abs(open_loop_gain(math.exp(log_f), icp, r, c1, c2, kvco, n, fref, block_delay)))

    return math.exp(optimize.brentq(excess, math.log(guess / 100), math.log(guess * 100), xtol=1e-12))


def phase_margin(icp, r, c1, c2, kvco, n=16, fref=312.5e6, block_delay=100e-12):
    fc = unity_gain_frequency(icp, r, c1, c2, kvco, n, fref, block_delay)
    gain = open_loop_gain(fc, icp, r, c1, c2, kvco, n, fref, block_delay)

    # Add the delay's phase apart, so that np.angle cannot wrap it past -180 degrees.
    phase = math.degrees(np.angle(gain / np.exp(-2j * math.pi * fc * loop_delay(fref, block_delay))))
    phase -= 360 * fc * loop_delay(fref, block_delay)
    return 180 + phase


def closed_loop_bandwidth_and_peaking(icp, r, c1, c2, kvco, n=16, fref=312.5e6, block_delay=100e-12):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of the output phase over the reference phase."""
    fc = unity_gain_frequency(icp, r, c1, c2, kvco, n, fref, block_delay)

    def response(f):
        gain = open_loop_gain(f, icp, r, c1, c2, kvco, n, fref, block_delay)
        return np.abs(gain / (1 + gain))

    grid = np.geomspace(fc / 1000, fc * 20, 4000)
    magnitude = response(grid)
    peaking = 20 * math.log10(max(magnitude.max(), 1.0))

    # refine the last -3 dB crossing
    below = np.nonzero(magnitude >= 1 / math.sqrt(2))[0]
    if below.size == 0 or below[-1] + 1 >= grid.size:
        raise ValueError("closed-loop response has no -3 dB crossing on the grid")
    low, high = grid[below[-1]], grid[below[-1] + 1]
    bandwidth = optimize.brentq(lambda f: response(f) - 1 / math.sqrt(2), low, high, xtol=1.0)
    return bandwidth, peaking


def phase_step_response(times, step, icp, r, c1, c2, kvco, n=16, fref=312.5e6, block_delay=100e-12, dt=2e-12):
    """Phase error (s, positive when fb lags) after the reference jumps ahead by step seconds at t = 0."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or np.any(np.diff(times) < 0) or times[0] < 0:
        raise ValueError("times must be ascending and not negative")

    # hold vctrl, C1 and the error as states
    a = np.array([
        [-1 / (r * c2), 1 / (r * c2), 0.0],
        [1 / (r * c1), -1 / (r * c1), 0.0],
        [-kvco / (n * fref), 0.0, 0.0],
    ])

    # The pump's mean current for an error of e seconds is icp * e * fref.
    b = np.array([[icp * fref / c2], [0.0], [0.0]])

    # discretise with the delayed error held
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a * dt
    augmented[:3, 3:] = b * dt
    discrete = linalg.expm(augmented)
    a_step, b_step = discrete[:3, :3], discrete[:3, 3]

    lag = int(round(loop_delay(fref, block_delay) / dt))
    count = int(math.ceil(times[-1] / dt)) + 1
    error = [0.0] * (count + 1)
    error[0] = step

    # Step with plain floats, which run several times faster than small NumPy products.
    (a00, a01, a02), (a10, a11, a12), (a20, a21, a22) = a_step.tolist()
    b0, b1, b2 = b_step.tolist()
    x0, x1, x2 = 0.0, 0.0, step
    for k in range(count):
        delayed = error[k - lag] if k >= lag else 0.0
        x0, x1, x2 = (a00 * x0 + a01 * x1 + a02 * x2 + b0 * delayed,
                      a10 * x0 + a11 * x1 + a12 * x2 + b1 * delayed,
                      a20 * x0 + a21 * x1 + a22 * x2 + b2 * delayed)
        error[k + 1] = x2
    return np.interp(times, dt * np.arange(count + 1), error)


def settling_time(times, error, band):
    """First time after which the error stays inside +-band."""
    outside = np.nonzero(np.abs(np.asarray(error)) >= band)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= len(times):
        raise ValueError("error has not settled inside the band by the last point")
    return float(times[outside[-1] + 1])


def overshoot(error, step):
    """Largest excursion past zero against the sign of the step, as a share of the step."""
    error = np.asarray(error, dtype=float)
    return float(max(0.0, np.max(-np.sign(step) * error)) / abs(step))

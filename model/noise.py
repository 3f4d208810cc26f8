"""Phase noise through the loop"""
import math

import numpy as np

from model import linear


class NoiseError(ValueError):
    pass


def finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} is empty or holds a value that is not finite")
    return array


# impulse sensitivity function

def isf_from_edges(kick_times, free_edges, kicked_edges, node_rises, period, charge, settle=1.5):
    """Phase of each kick and the phase shift it gave per unit charge (rad/C).

    free_edges and kicked_edges are the output crossings of the unkicked and kicked runs, edge for edge.
    The shift left by kick k is read as the mean edge shift in the window from settle periods after it
    up to the next kick, less the shift before it. A positive value means the kick advanced the phase.
    node_rises are the rising crossings of the kicked node in the kicked run, which set the phase origin.
    """
    kicks = finite(kick_times, "kick times")
    free = finite(free_edges, "unkicked edges")
    kicked = finite(kicked_edges, "kicked edges")
    rises = finite(node_rises, "node crossings")
    if not (period > 0 and charge != 0):
        raise NoiseError("period must be positive and the charge not zero")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be ascending")
    count = min(free.size, kicked.size)
    if count < 4:
        raise NoiseError("too few edges to compare the runs")
    free, kicked = free[:count], kicked[:count]
    shift = kicked - free
    if np.max(np.abs(shift)) > 0.25 * period:
        raise NoiseError("the kicked run moved by more than a quarter period: the kicks are not small")

    # mean edge shift after each kick
    windows = []
    for index, time in enumerate(kicks):
        stop = kicks[index + 1] if index + 1 < kicks.size else free[-1] + period
        inside = (free > time + settle * period) & (free < stop)
        if not np.any(inside):
            raise NoiseError(f"no edge settles between kick {index} and the next")
        windows.append(float(np.mean(shift[inside])))
    before = np.mean(shift[free < kicks[0]]) if np.any(free < kicks[0]) else 0.0
    steps = np.diff(np.concatenate([[before], windows]))

    # phase of each kick against the node's last rising crossing
    phases = []
    for time in kicks:
        earlier = rises[rises <= time]
        if earlier.size == 0:
            raise NoiseError("a kick falls before the first crossing of the kicked node")
        phases.append(2 * math.pi * (((time - earlier[-1]) / period) % 1.0))
    gamma = -2 * math.pi * steps / period / charge
    return np.array(phases), gamma


def periodic_mean(phases, values):
    """Mean over one period of samples at unevenly spaced phases, by the trapezoid rule around the circle."""
    phases = finite(phases, "phases")
    values = finite(values, "values")
    if phases.shape != values.shape or phases.size < 3:
        raise NoiseError("need three or more phases, each with a value")
    order = np.argsort(np.mod(phases, 2 * math.pi))
    x = np.mod(phases, 2 * math.pi)[order]
    y = values[order]
    x = np.concatenate([x, [x[0] + 2 * math.pi]])
    y = np.concatenate([y, [y[0]]])
    return float(np.trapezoid(y, x) / (2 * math.pi))


def periodic_interp(phases, values, at):
    """Values at other phases, interpolated linearly around the circle."""
    phases = np.mod(finite(phases, "phases"), 2 * math.pi)
    values = finite(values, "values")
    order = np.argsort(phases)
    return np.interp(np.mod(np.asarray(at, dtype=float), 2 * math.pi), phases[order], values[order],
                     period=2 * math.pi)


def isf_statistics(phases, gamma):
    """Root mean square and mean of the sensitivity over one period."""
    return math.sqrt(periodic_mean(phases, np.square(gamma))), periodic_mean(phases, gamma)


# open-loop ring phase noise

def node_phase_noise(f, gamma_at_states, white_at_states, excess_at_states, nodes=6):
    """Phase noise (rad^2/Hz) from noise currents into the ring's output nodes.

    gamma_at_states is the sensitivity (rad/C) at each of equally spaced cycle states, white_at_states the
    white current noise (A^2/Hz) at each, and excess_at_states[state][k] the noise above white at offset
    f[k]. The white part goes through the mean square of the sensitivity times the noise at each state
    (the noise-modulating function), the excess only through the mean of sensitivity times its amplitude.
    """
    f = finite(f, "offsets")
    gamma = finite(gamma_at_states, "sensitivity at the states")
    white = finite(white_at_states, "white noise at the states")
    excess = np.clip(finite(excess_at_states, "excess noise at the states"), 0.0, None)
    if excess.shape != (gamma.size, f.size) or white.shape != gamma.shape:
        raise NoiseError("noise at the states does not match the states and offsets")
    white_term = np.mean(gamma ** 2 * white)
    slow_term = np.mean(gamma[:, None] * np.sqrt(excess), axis=0) ** 2
    return nodes * (white_term + slow_term) / (2 * math.pi * f) ** 2


def frequency_noise_to_phase(f, relative_frequency_noise, f0):
    """Phase noise (rad^2/Hz) of an oscillator whose relative frequency noise is given (1/Hz)."""
    f = finite(f, "offsets")
    return f0 ** 2 * finite(relative_frequency_noise, "relative frequency noise") / f ** 2


def ssb_dbc(phase_noise):
    """L(f) in dBc/Hz from the single-sided phase noise in rad^2/Hz."""
    return 10 * np.log10(finite(phase_noise, "phase noise") / 2)


# closed loop

def loop_shapes(f, icp, r, c1, c2, kvco, n=16, fref=312.5e6, block_delay=100e-12):
    """Transfers of the locked loop at offsets f: ring, reference timing, pump current and control voltage.

    ring: output phase over the ring's own phase (high-pass). reference: output phase over the
    reference's phase, times n (low-pass). pump: output phase over a current into the filter (rad/A).
    control: output phase over a voltage in series at the control node (rad/V).
    """
    f = finite(f, "offsets")
    gain = linear.open_loop_gain(f, icp, r, c1, c2, kvco, n, fref, block_delay)
    closed = gain / (1 + gain)
    oscillator = kvco / (1j * f)
    return {
        "ring": 1 / (1 + gain),
        "reference": n * closed,
        "pump": 2 * math.pi * n / icp * closed,
        "control": oscillator / (1 + gain),
    }


def timing_to_output_phase(f, timing_noise, f_out, shape_reference, n=16):
    """Output phase noise (rad^2/Hz) from timing noise of the reference edges (s^2/Hz)."""
    reference_phase = (2 * math.pi * f_out / n) ** 2 * finite(timing_noise, "timing noise")
    return reference_phase * np.abs(shape_reference) ** 2


def sampled_timing_noise(f, voltage_noise_offsets, white_voltage_rms2, slope, fref):
    """Timing noise (s^2/Hz) of an edge: voltage noise over the slope, the wideband part sampled once a cycle."""
    f = finite(f, "offsets")
    if not slope > 0 or not fref > 0:
        raise NoiseError("edge slope and reference must be positive")
    offsets = finite(voltage_noise_offsets, "voltage noise")
    if offsets.shape != f.shape:
        raise NoiseError("voltage noise does not match the offsets")
    return offsets / slope ** 2 + 2 * white_voltage_rms2 / slope ** 2 / fref


# integration

def integrate(f, density):
    """Integral of a density over f, exact for a power law between each pair of points."""
    f = finite(f, "offsets")
    s = finite(density, "density")
    if f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0) or np.any(f <= 0):
        raise NoiseError("offsets must be positive and ascending, one density value each")
    if np.any(s < 0):
        raise NoiseError("a density is negative")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(f, phase_noise, f_out, low=10e3, high=100e6):
    """Rms jitter (s) of a clock at f_out from its single-sided phase noise (rad^2/Hz) between low and high."""
    f = finite(f, "offsets")
    s = finite(phase_noise, "phase noise")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"offsets {f[0]:.3g} to {f[-1]:.3g} Hz do not cover {low:.3g} to {high:.3g} Hz")
    keep = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    return math.sqrt(integrate(f[keep], s[keep])) / (2 * math.pi * f_out)


def offsets(low=10e3, high=100e6, per_decade=10):
    """Offset grid, evenly spaced in log, from low to high."""
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.geomspace(low, high, count)

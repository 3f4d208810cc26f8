"""Waveform measurements shared by the benches"""
import numpy as np


class MeasurementError(ValueError):
    pass


def finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} is empty or holds a value that is not finite")
    return array


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly, on rising or falling edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more points")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)):
        raise MeasurementError("waveform holds a value that is not finite")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class SwingError(MeasurementError):
    pass


class ShortWindow(SwingError):
    """Too few cycles to judge the swing, which a longer run can mend."""


def swing_holds(time, value, level, cycles=3, tolerance=0.10, start=None, stop=None):
    """Peak-to-peak swing over the first and the last cycles between start and stop, which must agree.

    Cycles run from one rising crossing of level to the next, so value can be a differential pair's
    difference about 0 or a single-ended clock about half its rail. A swing that falls or grows by more
    than tolerance across the window raises SwingError: a decaying ring still gives edges, and a ring
    still growing from its kick is not yet at its own rate.
    """
    time = finite_array(time, "time")
    value = finite_array(value, "waveform")
    if time.shape != value.shape:
        raise MeasurementError("time and waveform differ in length")
    if not (cycles >= 1 and 0 < tolerance < 1):
        raise MeasurementError(f"{cycles} cycles and tolerance {tolerance} cannot judge a swing")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 * cycles + 1:
        raise ShortWindow(f"{max(edges.size - 1, 0)} whole cycles from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                         f"where {cycles} at each end are needed to judge the swing")

    # swing over the first and the last cycles
    def swing(begin, end):
        span = value[(time >= begin) & (time <= end)]
        return float(np.ptp(span)) if span.size else 0.0

    first = swing(edges[0], edges[cycles])
    last = swing(edges[-1 - cycles], edges[-1])
    if not first > 0:
        raise SwingError("the first cycles have no swing")
    if abs(last / first - 1) > tolerance:
        raise SwingError(f"the swing moves from {first * 1e3:.1f} mV over the first {cycles} cycles to "
                         f"{last * 1e3:.1f} mV over the last {cycles}, more than {tolerance:.0%}")
    return first, last


def guard(time, value, level, edges, swing):
    """Check the swing over the span of the read edges, on the read waveform or on swing = (value, level)."""
    guarded, guarded_level = (value, level) if swing is None else swing
    return swing_holds(time, guarded, guarded_level, start=edges[0], stop=edges[-1])


def frequency(time, value, level, skip=2, minimum_edges=4, swing=None):
    """Mean frequency from the rising crossings, leaving out the first skip edges.

    The swing must hold over the counted edges: of value itself, or of swing = (waveform, level), the
    ring's differential pair say, on the same time points.
    """
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < minimum_edges:
        raise MeasurementError(f"only {edges.size} rising edges after the first {skip}")
    guard(time, value, level, edges, swing)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, skip=2, swing=None):
    """Share of each period spent above level, averaged over whole periods whose swing holds."""
    rises = crossings(time, value, level, "rise")[skip:]
    falls = crossings(time, value, level, "fall")
    if rises.size < 3:
        raise MeasurementError("fewer than three periods")
    guard(time, value, level, rises, swing)
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasurementError("period without exactly one falling edge")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge minus the reference edge (positive: fb lags)."""
    ref_edges = finite_array(ref_edges, "reference edges")
    fb_edges = finite_array(fb_edges, "feedback edges")
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasurementError("need two or more edges of each clock")
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        errors.append(nearest - edge)
    return np.array(errors)


def lock_error(errors, last=10):
    """Largest magnitude of the phase error over the last cycles."""
    errors = finite_array(errors, "phase errors")
    if errors.size < last:
        raise MeasurementError(f"{errors.size} cycles, fewer than the {last} to judge")
    return float(np.max(np.abs(errors[-last:])))


def average_power(time, supply_current, vdd, start, stop):
    """Mean power delivered by a supply source over [start, stop].

    ngspice gives a source's branch current flowing into its positive node, so a supply
    that delivers power shows a negative current.
    """
    time = finite_array(time, "time")
    current = finite_array(supply_current, "supply current")
    if time.shape != current.shape:
        raise MeasurementError("time and current differ in length")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start}..{stop} lies outside the waveform")
    mask = (time >= start) & (time <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasurementError("too few points in the power window")
    energy = np.trapezoid(-current[mask] * vdd, time[mask])
    return float(energy / (time[mask][-1] - time[mask][0]))


def kvco(f_low, f_high, v_low, v_high):
    """Signed gain of the oscillator between two control voltages, in Hz/V."""
    if v_high == v_low:
        raise MeasurementError("control voltages are equal")
    return (f_high - f_low) / (v_high - v_low)


def band_overlap(band_a, band_b):
    """Overlap of two bands (f_low, f_high) as a share of the narrower; negative for a gap."""
    low_a, high_a = sorted(finite_array(band_a, "band"))
    low_b, high_b = sorted(finite_array(band_b, "band"))
    narrower = min(high_a - low_a, high_b - low_b)
    if narrower <= 0:
        raise MeasurementError("a band has no span")
    return (min(high_a, high_b) - max(low_a, low_b)) / narrower


def overlap_min(bands):
    """Least overlap of bands adjacent in frequency, each band given as (f_low, f_high)."""
    if len(bands) < 2:
        raise MeasurementError("need two or more bands")
    ordered = sorted((min(b), max(b)) for b in bands)
    return min(band_overlap(a, b) for a, b in zip(ordered[:-1], ordered[1:]))


def time_interval_error(edges):
    """Edge times less an ideal clock at their mean rate, the least-squares line of time against index."""
    edges = finite_array(edges, "edge times")
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges, fewer than three")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times do not increase")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


def supply_sensitivity(edges, amplitude, ripple_hz):
    """Frequency, and its gain and phase against a supply sine amplitude * sin(2 pi ripple_hz t).

    A frequency deviation g * a * sin(wt + phase) moves the edges by g * a * cos(wt + phase) / (w * f0),
    so a line and that sinusoid are fitted to the edge times together. A phase near 0 means the frequency
    rises with the supply.
    """
    edges = finite_array(edges, "edge times")
    if not (amplitude > 0 and ripple_hz > 0):
        raise MeasurementError("ripple amplitude and frequency must be positive")
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("need three or more increasing edge times")
    omega = 2 * np.pi * ripple_hz
    if omega * (edges[-1] - edges[0]) < 2 * np.pi:
        raise MeasurementError("the edges span less than one ripple period")
    index = np.arange(edges.size)
    basis = np.column_stack([np.ones(edges.size), index, np.cos(omega * edges), np.sin(omega * edges)])
    (offset, period, cosine, sine), *_ = np.linalg.lstsq(basis, edges, rcond=None)
    f0 = 1.0 / period
    swing = np.hypot(cosine, sine)
    return {
        "frequency": f0,
        "gain": swing * omega * f0 / amplitude,
        "phase_deg": float(np.degrees(np.arctan2(-sine, cosine))),
        "tie_amplitude": swing,
    }

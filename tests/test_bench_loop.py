"""Loop bench measurement tests"""
import math
import re
import subprocess
import sys
import types

import numpy as np
import pytest

from bench import fit, loop, model, spice
from bench.measure import MeasurementError, crossings
from bench.spice import SimulationError
from model import edge, linear

VDD = 0.7
FREF = 312.5e6
PERIOD = 1 / FREF
TARGET = 16 * FREF
VMID = 0.35
PS = 1e-12


class LineRing:
    """Bands 100 MHz apart, each with a gain and a curvature, counting every point it is asked for."""

    def __init__(self, base=3.93e9, spacing=0.1e9, gain=3e9, curvature=0.0):
        self.base, self.spacing, self.gain, self.curvature = base, spacing, gain, curvature
        self.asked = []

    def frequency(self, band, vctrl):
        self.asked.append((band, vctrl))
        dv = vctrl - VMID
        return self.base + band * self.spacing + self.gain * dv + self.curvature * dv ** 2


def corners(rises, falls, edge=20e-12):
    """Corners of a logic wave that crosses vdd/2 rising at rises and falling at falls."""
    times, values = [-1e-6], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def logic(time, rises, falls, edge=20e-12):
    return np.interp(time, *corners(rises, falls, edge))


def clock(time, rises, edge=20e-12):
    rises = np.asarray(rises, dtype=float)
    return logic(time, rises, rises + PERIOD / 2, edge)


# band search

@pytest.mark.parametrize("base, expected", [
    (3.93e9, 11),   # band 10 at 4.93 and band 11 at 5.03 GHz: the upper band is nearer
    (3.97e9, 10),   # band 10 at 4.97 and band 11 at 5.07 GHz: the lower band is nearer
    (4.00e9, 10),   # band 10 lands on the target
    (3.60e9, 14),
])
def test_search_band_takes_the_nearest_band(base, expected):
    ring = LineRing(base=base)
    band = loop.search_band(ring, TARGET, VMID)
    print(f"bands from {base / 1e9:.2f} GHz: band {band}")
    assert band == expected
    assert all(v == VMID for _, v in ring.asked)


@pytest.mark.parametrize("base, expected", [(5.2e9, 0), (2.0e9, 15)])
def test_search_band_stops_at_the_ends(base, expected):
    band = loop.search_band(LineRing(base=base), TARGET, VMID)
    print(f"bands from {base / 1e9:.2f} GHz: band {band}")
    assert band == expected


def test_search_band_asks_at_most_six_points():
    ring = LineRing()
    loop.search_band(ring, TARGET, VMID)
    print(f"{len(ring.asked)} points asked")
    assert len(ring.asked) <= 6


# loop figures at the corner

PARAMS = {"r_nom": 10e3, "c1_nom": 12.7e-12, "c2_nom": 0.18e-12, "i_unit": 2e-6}


@pytest.mark.parametrize("res_scale, cap_scale", [(1.2, 1.2), (0.8, 0.8), (1.2, 0.8), (0.8, 1.2)])
def test_corner_loop_uses_the_corner_passives_and_unit_current(res_scale, cap_scale):
    fc, pm = loop.corner_loop(3e9, FREF, 2, 17, PARAMS, res_scale, cap_scale)

    # rs code 2 is 1.2 x r_nom; the unit current follows the bias resistor, so Icp*R holds
    r, icp = 12e3 * res_scale, 17 * 2e-6 / res_scale
    c1, c2 = 12.7e-12 * cap_scale, 0.18e-12 * cap_scale + 0.02e-12
    assert fc == pytest.approx(linear.unity_gain_frequency(icp, r, c1, c2, 3e9, 16, FREF), rel=1e-9)
    assert pm == pytest.approx(linear.phase_margin(icp, r, c1, c2, 3e9, 16, FREF), rel=1e-9)
    print(f"res {res_scale}, cap {cap_scale}: fc {fc / 1e6:.2f} MHz, margin {pm:.1f} deg")


def test_corner_loop_moves_the_margin_with_rc_but_not_the_crossover():
    fc_nominal, pm_nominal = loop.corner_loop(3e9, FREF, 1, 17, PARAMS, 1.0, 1.0)
    fc_slow, pm_slow = loop.corner_loop(3e9, FREF, 1, 17, PARAMS, 1.2, 1.2)
    fc_fast, pm_fast = loop.corner_loop(3e9, FREF, 1, 17, PARAMS, 0.8, 0.8)
    print(f"margin {pm_nominal:.2f} deg nominal, {pm_slow:.2f} slow, {pm_fast:.2f} fast")
    assert fc_slow == pytest.approx(fc_nominal, rel=0.05)
    assert fc_fast == pytest.approx(fc_nominal, rel=0.05)

    # The zero at fc/8 and the pole at 8 fc put the filter's phase peak on fc, so R*C either way loses margin.
    assert pm_slow < pm_nominal - 0.3
    assert pm_fast < pm_nominal - 0.3


# CPU time

def test_cpu_meter_counts_the_simulator_by_step(monkeypatch, tmp_path):
    def burn(text, name, folder, **kwargs):
        subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\n"
                        "while time.process_time() - t < 0.3: pass"], check=True)
        if name == "broken":
            raise SimulationError("aborted")
        return "log"

    monkeypatch.setattr(spice, "run_deck", burn)
    meter = loop.CpuMeter()
    assert meter.run("ring", "", "a", tmp_path) == "log"
    meter.run("ring", "", "b", tmp_path)
    with pytest.raises(SimulationError):
        meter.run("loop", "", "broken", tmp_path)
    print(f"cpu by step: {meter.steps}")
    assert 0.55 < meter.steps["ring"] < 1.5
    assert 0.25 < meter.steps["loop"] < 0.8
    assert meter.total() == pytest.approx(meter.steps["ring"] + meter.steps["loop"])


@pytest.mark.parametrize("text, expected", [
    ("doAnalyses: TRAN:  Timestep too small; time = 8.885e-08, timestep = 5e-24: trouble with node \"ref\"", 88.85e-9),
    ("doAnalyses: TRAN:  Timestep too small; time = 5.8025e-09, timestep = 6.25e-24", 5.8025e-9),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"ref\"", None),
    ("", None),
    ("Timestep too small; time = garbled", None),
])
def test_stop_time_reads_the_simulated_time_of_a_stop(text, expected):
    reached = loop.stop_time(text)
    print(f"{text[:40]!r}: {reached}")
    assert reached == (None if expected is None else pytest.approx(expected, rel=1e-9))


def test_run_stepped_counts_the_cpu_of_the_runs_that_stopped(monkeypatch, tmp_path):
    def burn(text, name, folder, **kwargs):
        subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\n"
                        "while time.process_time() - t < 0.3: pass"], check=True)
        if text != "3":
            (folder / f"{name}.log").write_text(f"Timestep too small; time = {text}e-08, timestep = 1e-23\n")
            raise SimulationError(f"{name}: ngspice exited with 1")
        (folder / f"{name}.log").write_text("No. of Data Rows : 10\n")
        return "log"

    monkeypatch.setattr(spice, "run_deck", burn)
    meter = loop.CpuMeter()
    step = loop.run_stepped(meter, "settle", tmp_path, (5, 4, 3), lambda step: str(step))
    print(f"ran at {step}, cpu {meter.steps}, stopped {meter.stopped}")
    assert step == 3
    assert 0.55 < meter.stopped["settle"] < 1.5
    assert meter.stopped["settle"] < meter.steps["settle"] < 2.2


def test_run_stepped_fails_at_the_last_step_or_on_another_error(monkeypatch, tmp_path):
    def run(text, name, folder, **kwargs):
        (folder / f"{name}.log").write_text("Timestep too small; time = 1e-08\n" if text == "stop" else "error\n")
        raise SimulationError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(spice, "run_deck", run)
    meter = loop.CpuMeter()
    with pytest.raises(SimulationError):
        loop.run_stepped(meter, "settle", tmp_path, (5, 4), lambda step: "stop")
    with pytest.raises(SimulationError):
        loop.run_stepped(meter, "other", tmp_path, (5, 4), lambda step: "crash")
    assert "other" not in meter.stopped


# phase error at each reference edge

REF_EDGES = 1.6e-9 + PERIOD * np.arange(12)


@pytest.mark.parametrize("offset", [7 * PS, -7 * PS, 180 * PS])
def test_cycle_errors_give_the_offset_with_its_sign(offset):
    kept, errors = loop.cycle_errors(REF_EDGES, REF_EDGES + offset, PERIOD)
    print(f"fb {offset / PS:+.0f} ps from ref: errors {errors[0] / PS:+.3f} to {errors[-1] / PS:+.3f} ps")
    assert np.array_equal(kept, REF_EDGES)
    assert errors == pytest.approx(np.full(12, offset), abs=1e-16)


def test_cycle_errors_pair_each_edge_with_its_own():
    fb_edges = REF_EDGES + np.linspace(-20 * PS, 30 * PS, 12)
    _, errors = loop.cycle_errors(REF_EDGES, fb_edges[::-1].copy(), PERIOD)
    print(f"errors {errors[0] / PS:+.1f} to {errors[-1] / PS:+.1f} ps")
    assert errors == pytest.approx(fb_edges - REF_EDGES, abs=1e-16)


@pytest.mark.parametrize("fb_edges", [
    np.delete(REF_EDGES + 5 * PS, 6),               # one reference edge without its fb edge
    REF_EDGES + 0.5 * PERIOD,                        # fb exactly half a period late
    REF_EDGES[:3] + 5 * PS,                          # the divider stopped
], ids=["dropped", "half", "stopped"])
def test_cycle_errors_fail_without_a_partner_in_half_a_period(fb_edges):
    with pytest.raises(MeasurementError) as failure:
        loop.cycle_errors(REF_EDGES, fb_edges, PERIOD)
    print(failure.value)


@pytest.mark.parametrize("ref_edges, fb_edges", [
    ([], REF_EDGES),
    (REF_EDGES, []),
    (np.where(np.arange(12) == 4, np.nan, REF_EDGES), REF_EDGES),
    (REF_EDGES, np.where(np.arange(12) == 4, np.nan, REF_EDGES)),
], ids=["no ref", "no fb", "nan ref", "nan fb"])
def test_cycle_errors_fail_on_empty_or_garbled_edges(ref_edges, fb_edges):
    with pytest.raises(MeasurementError) as failure:
        loop.cycle_errors(ref_edges, fb_edges, PERIOD)
    print(failure.value)


# lock error and drift

def response(before, last, head=(200 * PS, 80 * PS, 30 * PS)):
    """Errors that fall from a preset, then sit at before for ten cycles and at last for the ten after."""
    return np.concatenate([head, np.broadcast_to(before, 10), np.broadcast_to(last, 10)])


def test_settled_gives_no_drift_on_a_settled_response():
    lock_error, drift = loop.settled(response(4 * PS, 4 * PS))
    print(f"settled: lock error {lock_error / PS:.3f} ps, drift {drift / PS:.3f} ps")
    assert drift == 0.0
    assert lock_error == pytest.approx(4 * PS, abs=1e-18)


def test_settled_drift_is_the_step_of_the_mean_in_either_sign():
    errors = response(2 * PS, 5 * PS)
    _, drift = loop.settled(errors)
    _, flipped = loop.settled(-errors)
    _, doubled = loop.settled(2 * errors)
    _, falling = loop.settled(response(5 * PS, 2 * PS))
    print(f"drift {drift / PS:.3f} ps, of the wrong sign {flipped / PS:.3f} ps, doubled {doubled / PS:.3f} ps, "
          f"falling {falling / PS:.3f} ps")
    assert drift == pytest.approx(3 * PS, abs=1e-18)
    assert flipped == pytest.approx(3 * PS, abs=1e-18)
    assert doubled == pytest.approx(6 * PS, abs=1e-18)
    assert falling == pytest.approx(3 * PS, abs=1e-18)


def test_settled_drift_judges_the_mean_not_single_cycles():
    # the last ten alternate about the same mean as the ten before
    errors = response(3 * PS, np.tile([1 * PS, 5 * PS], 5))
    lock_error, drift = loop.settled(errors)
    print(f"alternating: lock error {lock_error / PS:.3f} ps, drift {drift / PS:.3f} ps")
    assert drift == pytest.approx(0.0, abs=1e-18)
    assert lock_error == pytest.approx(5 * PS, abs=1e-18)


@pytest.mark.parametrize("worst", [9 * PS, -9 * PS])
def test_settled_lock_error_finds_the_worst_cycle_first_or_last(worst):
    last = np.full(10, 2 * PS)
    last[0] = worst
    for order, errors in (("first", last), ("last", last[::-1])):
        lock_error, _ = loop.settled(response(3 * PS, errors))
        print(f"worst {worst / PS:+.0f} ps {order}: lock error {lock_error / PS:.3f} ps")
        assert lock_error == pytest.approx(9 * PS, abs=1e-18)

    # a cycle before the last ten is not judged
    lock_error, _ = loop.settled(response(np.where(np.arange(10) == 9, worst, 3 * PS), 2 * PS))
    assert lock_error == pytest.approx(2 * PS, abs=1e-18)


@pytest.mark.parametrize("errors", [np.full(19, 2 * PS), [], np.concatenate([np.full(25, 2 * PS), [np.nan]])],
                         ids=["nineteen", "none", "nan"])
def test_settled_fails_on_short_or_garbled_errors(errors):
    with pytest.raises(edge.ModelError) as failure:
        loop.settled(errors)
    print(failure.value)


# settling time

def test_settling_time_is_the_first_cycle_that_stays_in_the_band():
    # The last ten average 1 ps, and the -1.5 ps overshoot at cycle 4 is the last one 2 ps or more from it.
    errors = np.array([200, 90, 30, 8, -1.5, 0.2, 2.2, 1.5, 1.2, 0.6] + [1.5, 0.5] * 5) * PS
    since = PERIOD * np.arange(errors.size)
    settle = loop.settling_time(since, errors)
    print(f"settled {settle * 1e9:.3f} ns after the first edge")
    assert settle == pytest.approx(5 * PERIOD, rel=1e-12)

    # the other sign settles as fast, and at twice the size cycle 6 is 2.4 ps out
    assert loop.settling_time(since, -errors) == pytest.approx(5 * PERIOD, rel=1e-12)
    assert loop.settling_time(since, 2 * errors) == pytest.approx(7 * PERIOD, rel=1e-12)


def test_settling_time_fails_when_the_last_cycle_is_outside_the_band():
    errors = np.concatenate([[200 * PS, 50 * PS], np.zeros(19), [4 * PS]])
    with pytest.raises(MeasurementError) as failure:
        loop.settling_time(PERIOD * np.arange(errors.size), errors)
    print(failure.value)


# detector timing

DETECTOR_DELAY = 25 * PS
RESET_DELAY = 40 * PS


def detector_waves(ref_edges, fb_edges, detector_delay=DETECTOR_DELAY, reset_delay=RESET_DELAY, step=1 * PS):
    """ref, fb, up and dn of a detector that rises a delay after each input and resets up a reset delay
    after the later output rises, with dn 6 ps behind it."""
    ref_edges, fb_edges = np.asarray(ref_edges), np.asarray(fb_edges)
    time = np.arange(0, ref_edges[-1] + PERIOD / 2, step)
    ends = np.maximum(ref_edges, fb_edges) + detector_delay + reset_delay
    return {"time": time, "ref": clock(time, ref_edges, 40e-12), "fb": clock(time, fb_edges),
            "up": logic(time, ref_edges + detector_delay, ends, 10e-12),
            "dn": logic(time, fb_edges + detector_delay, ends + 6 * PS, 10e-12)}


DETECTOR_ERRORS = np.array([60, -30, 12, -8, 5, -3, 2, 0, -1, 1]) * PS


def test_detector_timing_of_known_delays():
    fb_edges = REF_EDGES[:10] + DETECTOR_ERRORS
    wave = detector_waves(REF_EDGES[:10], fb_edges)
    delay, reset = loop.detector_timing(wave, VDD / 2, REF_EDGES[:10], fb_edges, REF_EDGES[0] - PERIOD / 2)
    print(f"detector delay {delay / PS:.2f} ps, reset delay {reset / PS:.2f} ps")
    assert delay == pytest.approx(DETECTOR_DELAY, abs=0.1 * PS)
    assert reset == pytest.approx(RESET_DELAY, abs=0.1 * PS)


def test_detector_timing_keeps_apart_delay_and_reset():
    fb_edges = REF_EDGES[:10] + DETECTOR_ERRORS
    wave = detector_waves(REF_EDGES[:10], fb_edges, detector_delay=55 * PS, reset_delay=20 * PS)
    delay, reset = loop.detector_timing(wave, VDD / 2, REF_EDGES[:10], fb_edges, REF_EDGES[0] - PERIOD / 2)
    print(f"detector delay {delay / PS:.2f} ps, reset delay {reset / PS:.2f} ps")
    assert delay == pytest.approx(55 * PS, abs=0.1 * PS)
    assert reset == pytest.approx(20 * PS, abs=0.1 * PS)


def test_detector_timing_judges_only_the_cycles_after_since():
    # the first four cycles have a slow detector
    fb_edges = REF_EDGES[:10] + DETECTOR_ERRORS
    early = detector_waves(REF_EDGES[:10], fb_edges, detector_delay=90 * PS, reset_delay=120 * PS)
    wave = detector_waves(REF_EDGES[:10], fb_edges)
    since = REF_EDGES[4] - PERIOD / 2
    for name in ("up", "dn"):
        wave[name] = np.where(wave["time"] < since, early[name], wave[name])
    delay, reset = loop.detector_timing(wave, VDD / 2, REF_EDGES[:10], fb_edges, since)
    print(f"after {since * 1e9:.2f} ns: detector delay {delay / PS:.2f} ps, reset delay {reset / PS:.2f} ps")
    assert delay == pytest.approx(DETECTOR_DELAY, abs=0.1 * PS)
    assert reset == pytest.approx(RESET_DELAY, abs=0.1 * PS)


@pytest.mark.parametrize("name, cycle", [("dn", 4), ("up", 4), ("dn", 0), ("dn", 9), ("up", 9)])
def test_detector_timing_fails_on_an_unpaired_pulse(name, cycle):
    fb_edges = REF_EDGES[:10] + DETECTOR_ERRORS
    wave = detector_waves(REF_EDGES[:10], fb_edges)
    start = REF_EDGES[cycle] - PERIOD / 2
    wave[name][(wave["time"] > start) & (wave["time"] < start + PERIOD)] = 0.0
    with pytest.raises(MeasurementError) as failure:
        loop.detector_timing(wave, VDD / 2, REF_EDGES[:10], fb_edges, REF_EDGES[0] - PERIOD / 2)
    print(f"{name} of cycle {cycle} missing: {failure.value}")


def test_detector_timing_fails_with_too_few_pulses_or_a_stuck_output():
    fb_edges = REF_EDGES[:10] + DETECTOR_ERRORS
    wave = detector_waves(REF_EDGES[:10], fb_edges)
    with pytest.raises(MeasurementError):
        loop.detector_timing(wave, VDD / 2, REF_EDGES[:10], fb_edges, REF_EDGES[9] - PERIOD / 2)
    wave["dn"] = np.zeros_like(wave["dn"])
    with pytest.raises(MeasurementError) as failure:
        loop.detector_timing(wave, VDD / 2, REF_EDGES[:10], fb_edges, REF_EDGES[0] - PERIOD / 2)
    print(failure.value)


# divider timing

RING_PERIOD = 200 * PS
DIVIDER_DELAY = 35 * PS
RELEASE = loop.CORE_RELEASE


def divider_wave(fb_rises, ck_from=0.1e-9, stop=RELEASE + 1.3 * 16 * RING_PERIOD, step=1 * PS):
    time = np.arange(0, stop, step)
    ck_rises = np.arange(ck_from, stop, RING_PERIOD)
    fb_rises = np.asarray(fb_rises, dtype=float)
    return {"time": time, "ck": logic(time, ck_rises, ck_rises + RING_PERIOD / 2),
            "fb": logic(time, fb_rises, fb_rises + 8 * RING_PERIOD)}


def test_divider_timing_of_a_known_latency_and_delay():
    # the ring's edge at 2.5 ns makes the first fb edge
    first = 2.5e-9 + DIVIDER_DELAY
    wave = divider_wave([first, first + 16 * RING_PERIOD])
    latency, delay = loop.divider_timing(wave, VDD / 2, RELEASE)
    print(f"latency {latency * 1e9:.4f} ns, delay {delay / PS:.2f} ps")
    assert latency == pytest.approx(first - RELEASE, abs=0.1 * PS)
    assert delay == pytest.approx(DIVIDER_DELAY, abs=0.1 * PS)


def test_divider_timing_of_one_edge_from_high_in_reset():
    # div8's output is high in reset and first rises on the ring's fifteenth edge after the release
    first = 4.9e-9 + DIVIDER_DELAY
    wave = divider_wave([-0.5e-9, first])
    wave["fb"] = logic(wave["time"], [-0.5e-9, first], [first - 8 * RING_PERIOD, first + 8 * RING_PERIOD])
    latency, delay = loop.divider_timing(wave, VDD / 2, RELEASE)
    print(f"one fb edge: latency {latency * 1e9:.4f} ns, delay {delay / PS:.2f} ps")
    assert latency == pytest.approx(first - RELEASE, abs=0.1 * PS)
    assert delay == pytest.approx(DIVIDER_DELAY, abs=0.1 * PS)


def test_divider_timing_takes_the_first_edge_after_the_release():
    first = 2.9e-9 + DIVIDER_DELAY
    wave = divider_wave([0.9e-9 + DIVIDER_DELAY, first, first + 16 * RING_PERIOD])
    latency, delay = loop.divider_timing(wave, VDD / 2, RELEASE)
    print(f"latency {latency * 1e9:.4f} ns, delay {delay / PS:.2f} ps")
    assert latency == pytest.approx(first - RELEASE, abs=0.1 * PS)
    assert delay == pytest.approx(DIVIDER_DELAY, abs=0.1 * PS)


@pytest.mark.parametrize("fb_rises, ck_from", [
    ([2.535e-9, 5.735e-9], 3.0e-9),            # fb edge before any ring edge
    ([2.535e-9, 5.735e-9], 2.4e-9),            # one ring edge before it
    ([0.2e-9, 1.85e-9], 0.1e-9),               # no fb edge after the release
    ([], 0.1e-9),                              # no fb edge at all
], ids=["before the ring", "one ring edge", "before the release", "none"])
def test_divider_timing_fails_without_a_ring_edge_or_an_fb_edge(fb_rises, ck_from):
    with pytest.raises(MeasurementError) as failure:
        loop.divider_timing(divider_wave(fb_rises, ck_from), VDD / 2, RELEASE)
    print(failure.value)


def test_divider_timing_fails_when_the_ring_stopped_long_before_fb():
    wave = divider_wave([2.535e-9, 5.735e-9])
    wave["ck"][wave["time"] > 1.45e-9] = 0.0
    with pytest.raises(MeasurementError) as failure:
        loop.divider_timing(wave, VDD / 2, RELEASE)
    print(failure.value)


# reference step

STEP_ERRORS = np.array([0.5, 1.5, 2.0, 102, 85, 66, 50, 37, 27, 19, 13, 9, 6]) * PS


def test_step_figures_of_a_known_step_and_correction():
    figures = loop.step_figures(STEP_ERRORS, 10)
    print(f"count miss {figures['count_miss']}, corrected {figures['corrected_pct']:.2f} %")

    # a 100 ps jump from 2 ps, with 96 ps of it gone ten cycles later
    assert figures["count_miss"] == 0
    assert figures["corrected_pct"] == pytest.approx(96.0, rel=1e-9)

    # a step the other way corrects as much
    assert loop.step_figures(-STEP_ERRORS, 10)["corrected_pct"] == pytest.approx(96.0, rel=1e-9)

    # a response that overshot past its start
    overshot = STEP_ERRORS.copy()
    overshot[-1] = -8 * PS
    assert loop.step_figures(overshot, 10)["corrected_pct"] == pytest.approx(110.0, rel=1e-9)


@pytest.mark.parametrize("fb_count, miss", [(9, 1), (12, 2), (0, 10)])
def test_step_figures_count_a_wrong_fb_count(fb_count, miss):
    figures = loop.step_figures(STEP_ERRORS, fb_count)
    print(f"{fb_count} fb edges: miss {figures['count_miss']}")
    assert figures["count_miss"] == miss


@pytest.mark.parametrize("errors", [
    np.full(13, 2 * PS),                                   # the step did not move the error
    np.concatenate([STEP_ERRORS[:3], STEP_ERRORS[3:] - 60 * PS]),
    STEP_ERRORS[:12],
    np.concatenate([STEP_ERRORS, [4 * PS]]),
    np.where(np.arange(13) == 7, np.nan, STEP_ERRORS),
    [],
], ids=["flat", "40 ps jump", "twelve", "fourteen", "nan", "none"])
def test_step_figures_fail_without_a_step_or_with_the_wrong_cycles(errors):
    with pytest.raises(MeasurementError) as failure:
        loop.step_figures(errors, 10)
    print(failure.value)


# ring tuning function

def tuning_points(text):
    pairs = re.fullmatch(r"\.func tuning\(v\) \{pwl\(v, (.*)\)\}", text).group(1).split(", ")
    return [(float(v), float(f)) for v, f in zip(pairs[::2], pairs[1::2])]


def test_tuning_function_holds_the_points_in_ascending_order():
    points = [(0.40, 5.1164e9), (0.30, 4.8164e9), (0.35, 4.9664e9)]
    text = loop.tuning_function(points)
    print(text)
    assert tuning_points(text) == sorted(points)


@pytest.mark.parametrize("points", [
    [(0.35, 5e9)],
    [(0.30, 4.8e9), (0.30, 4.9e9), (0.40, 5.1e9)],
    [(0.30, 4.8e9), (0.40, 0.0)],
    [],
    [(0.30, 4.8e9), (float("nan"), 5.1e9)],
], ids=["one", "repeated", "zero", "none", "nan"])
def test_tuning_function_fails_on_too_few_or_repeated_points(points):
    with pytest.raises(MeasurementError) as failure:
        loop.tuning_function(points)
    print(failure.value)


# behavioural ring's start

@pytest.mark.parametrize("fref", [250e6, 312.5e6])
def test_settle_phase_puts_the_first_fb_edge_where_asked(fref):
    # the divider's drive of bench/behav/ring_divider.sp, with the ring on its ramp
    fnom = 16 * fref
    phase0 = loop.settle_phase(fref, loop.SETTLE_FIRST_EDGE, loop.PRESET_ERROR)
    time = np.arange(0, 2 / fref, 0.1 * PS)
    sharpness = 2 / (loop.FB_EDGE * 2 * np.pi * fnom / 16)
    drive = 0.5 * VDD * (1 + np.tanh(sharpness * np.sin(2 * np.pi * (fnom * time + phase0) / 16)))
    first = crossings(time, drive, VDD / 2, "rise")[0]
    print(f"{fref / 1e6:.1f} MHz: phase {phase0:.4f} cycles, first fb edge {first * 1e9:.4f} ns")
    assert 0 < phase0 < 8 and drive[0] > VDD / 2
    assert first == pytest.approx(loop.SETTLE_FIRST_EDGE + loop.PRESET_ERROR, abs=0.1 * PS)


@pytest.mark.parametrize("fref, first_edge", [(250e6, 1.6e-9), (312.5e6, 0.5e-9), (312.5e6, 3.0e-9)],
                         ids=["low at 250 MHz", "low at 312.5 MHz", "a period late"])
def test_settle_phase_fails_when_fb_would_start_low(fref, first_edge):
    with pytest.raises(MeasurementError) as failure:
        loop.settle_phase(fref, first_edge, loop.PRESET_ERROR)
    print(failure.value)


# reference wave of the transistor run

def pwl_corners(text):
    words = re.fullmatch(r"pwl\((.*)\)", text).group(1).split()
    values = [VDD if word == "{vdd}" else float(word) for word in words]
    return np.array(values[::2]), np.array(values[1::2])


@pytest.mark.parametrize("fref", [250e6, 312.5e6])
def test_reference_wave_steps_after_the_given_cycle(fref):
    period = 1 / fref
    times, values = pwl_corners(loop.reference_wave(2.5e-9, period, 8, 3, 100 * PS))
    rises = crossings(times, values, VDD / 2, "rise")
    falls = crossings(times, values, VDD / 2, "fall")
    expected = 2.5e-9 + period * np.arange(8) - np.where(np.arange(8) >= 3, 100 * PS, 0.0)
    print(f"{fref / 1e6:.1f} MHz: rises at " + ", ".join(f"{t * 1e9:.3f}" for t in rises) + " ns")
    assert np.all(np.diff(times) > 0)
    assert rises == pytest.approx(expected, abs=1e-15)
    assert falls == pytest.approx(expected + period / 2, abs=1e-15)

    # 40 ps edges
    assert np.diff(times)[1] == pytest.approx(40 * PS, abs=1e-16)


# run length from the model

def ramp_run(ramp_cycles):
    """A model run whose error falls 0.5 ps a cycle for ramp_cycles cycles, then holds at zero."""
    def run(parameters, controls, step, cycles):
        run.asked = (step, cycles)
        return types.SimpleNamespace(errors=0.5 * PS * np.maximum(ramp_cycles - np.arange(cycles), 0))
    return run


@pytest.mark.parametrize("ramp_cycles, expected", [
    (150, 175 / FREF),     # drift 1.05 ps after 164 cycles and 0.75 ps after 165, then ten cycles more
    (0, loop.SETTLE_SHORTEST),
    (400, loop.SETTLE_LONGEST),
], ids=["ramp", "settled", "never"])
def test_settle_length_follows_the_model_drift(monkeypatch, ramp_cycles, expected):
    run = ramp_run(ramp_cycles)
    monkeypatch.setattr(edge, "phase_step_run", run)
    length = loop.settle_length(None, None, FREF)
    print(f"ramp over {ramp_cycles} cycles: run of {length * 1e6:.4f} us")
    assert length == pytest.approx(expected, rel=1e-12)
    assert run.asked == (loop.PRESET_ERROR, int(loop.SETTLE_LONGEST * FREF))


# decks

ENV = {"corner": "tt", "vdd": VDD, "temp": 25.0, "fref_mhz": FREF / 1e6, "res_scale": 1.0, "cap_scale": 1.0,
       "header": "/run/header.sp", "netlist": "/run/netlist.sp"}


def resolved(text):
    """A run's deck as ngspice reads it: fragments in place, quoted parameters and the run's variables put
    in as their text, and every other brace expression over the run's parameters and vdd evaluated."""
    text = spice.expand(text)
    quoted = dict(re.findall(r'^\.param (\w+) = "(.*)"$', text, re.M))
    params = {name: float(value) for name, value in re.findall(r'^\.param (\w+) = ([^\s"]+)$', text, re.M)}
    variables = {name: value.strip('"') for name, value in re.findall(r"^set (\w+) = (\S+)$", text, re.M)}
    text = re.sub(r"\{\$(\w+)\}|\$(\w+)", lambda match: variables[match.group(1) or match.group(2)], text)
    text = re.sub(r"\{(\w+)\}", lambda match: quoted.get(match.group(1), match.group(0)), text)

    def evaluate(match):
        expression = match.group(1)
        ternary = re.fullmatch(r"(.+)\?(.+):(.+)", expression)
        if ternary:
            expression = f"({ternary.group(2)}) if ({ternary.group(1)}) else ({ternary.group(3)})"
        try:
            value = eval(expression, {"__builtins__": {}}, {"floor": math.floor, "vdd": VDD, **params})
        except (NameError, SyntaxError, TypeError):
            return match.group(0)
        return spice.number(float(value))

    return re.sub(r"\{([^{}$]*)\}", evaluate, text)


def test_resolved_deck_puts_in_parameters_codes_and_variables():
    text = resolved(loop.latency_deck(ENV, 11, 0.3612, 4e-9, name="latency_lock"))
    print(text)
    assert re.search(r"^Vset vset 0 0\.36120$", text, re.M)
    assert re.search(r"^Vc11 c11 0 0\.0$", text, re.M) and re.search(r"^Vc12 c12 0 0\.7$", text, re.M)
    assert re.search(r"^wrdata latency_lock\.dat v\(ck\) v\(fb\)$", text, re.M)
    assert re.search(r"^Nlp .* asej=\{ja\(1\)\} ", text, re.M)
    codes = resolved(loop.settle_deck(ENV, {"fref": FREF, "icp_code": 22, "rs_code": 2, "vctrl": 0.35}, POINTS,
                                      90e-9))
    levels = dict(re.findall(r"^V(ic\d|rs\d) \S+ 0 (\S+)$", codes, re.M))
    assert levels == {"ic0": "0.0", "ic1": "0.7", "ic2": "0.7", "ic3": "0.0", "ic4": "0.7", "rs0": "0.0",
                      "rs1": "0.7"}


def test_settle_deck_starts_the_ring_on_the_preset_error():
    settings = {"fref": FREF, "band": 11, "icp_code": 17, "rs_code": 1, "vctrl": 0.3612}
    phase0 = float(f"{loop.settle_phase(FREF, loop.SETTLE_FIRST_EDGE, loop.PRESET_ERROR):.6f}")
    text = resolved(loop.settle_deck(ENV, settings, [(0.30, 4.8164e9), (0.40, 5.1164e9)], 90e-9))
    tran = re.search(r"^\.tran .*$", text, re.M).group(0)
    presets = {node: float(value) for node, value in
               re.findall(r"v\(([\w.]+)\)=(\S+)", re.search(r"^\.ic .*$", text, re.M).group(0))}
    print(tran)
    print(presets)
    assert "uic" not in tran.lower() and tran == ".tran 1p 9.00000e-08 0 5.0e-12"
    assert presets == {"vctrl": 0.3612, "xlpf.c1": 0.3612, "xring.lead": phase0}
    assert f"phase0={phase0!r}" in text and "fnom=5000000000.0" in text
    assert re.search(r"^\.include .*ring_divider\.sp$", text, re.M)
    assert re.search(r"^\.options .*\bklu$", text, re.M)

    # the ring is behavioural, so the deck drives no band
    assert not re.search(r"^Vc\d+ ", text, re.M) and re.search(r"^Vic0 ic0 0 0\.7$", text, re.M)

    # the operating point's deck holds the same voltages with sources, under either solver
    for klu in (True, False):
        held = resolved(loop.settle_deck(ENV, settings, [(0.30, 4.8164e9), (0.40, 5.1164e9)], 90e-9, klu=klu,
                                         held=True))
        assert not re.search(r"^\.ic ", held, re.M)
        assert bool(re.search(r"^\.options .*klu", held, re.M)) == klu
        sources = re.findall(r"^Vheld\d (\S+) 0 (\S+)$", held, re.M)
        assert {node: float(value) for node, value in sources} == presets


def test_decks_keep_the_line_order_that_sets_the_node_order():
    settings = {"fref": FREF, "band": 11, "icp_code": 17, "rs_code": 1, "vctrl": 0.3612, "c1": 0.3610,
                "first_edge": 5.1e-9, "stop": 44e-9}
    core = spice.expand(loop.core_deck(ENV, settings)).splitlines()
    names = [line.split()[0] for line in core if re.match(r"[VRCX]\w* ", line)]
    print(names[-8:])
    assert names.index("Vlock") + 1 == names.index("Vref") == names.index("Rref") - 1
    assert sum(line.startswith("Vref ") for line in core) == 1

    # the settling decks hold one options line, KLU on it or not, after the start values
    for held in (False, True):
        for klu in (True, False):
            lines = spice.expand(loop.settle_deck(ENV, settings, POINTS, 90e-9, klu=klu, held=held)).splitlines()
            options = [k for k, line in enumerate(lines) if line.startswith(".options")]
            start = [k for k, line in enumerate(lines) if line.startswith((".ic ", "Vheld2 "))]
            tran = [k for k, line in enumerate(lines) if line.startswith(".tran ")]
            assert len(options) == 1 and start[0] < options[0] < tran[0]
            assert lines[options[0]] == ".options method=gear rshunt=1e10 chgtol=1e-16" + (" klu" if klu else "")


# the two runs on stand-in waves

VECTORS = {"v(ref)": "ref", "v(fb)": "fb", "v(vctrl)": "vctrl", "v(xlpf.c1)": "c1", "v(xcore.xlpf.c1)": "c1",
           "v(up)": "up", "v(dn)": "dn", "v(ck)": "ck", "i(vdd)": "idd"}
BAND, ICP_CODE, RS_CODE = 11, 17, 1

# 5 GHz at 0.3612 V
POINTS = [(0.30, 4.8164e9), (0.35, 4.9664e9), (0.40, 5.1164e9)]

# Settling from 200 ps: the last ten average 1.3 ps with their worst, -5 ps, first, the ten before sit at 4 ps,
# and cycle 17 is the first from which every error stays within 2 ps of 1.3 ps.
SETTLE_CYCLES = 25.25
SETTLE_ERRORS = np.array([200, 120, 60, 25, 10, 5] + [4] * 10 + [-5] + [2] * 9) * PS
LATENCY = 4.9e-9 + DIVIDER_DELAY - RELEASE


def deck_stop(text):
    return float(re.search(r"^\.tran 1p (\S+)", text, re.M).group(1))


def ramp(start, stop, first, last):
    return np.array([start, stop]), np.array([first, last])


class StandIn:
    """The settling, latency and transistor runs as piecewise-linear waves with known edges, written as
    ngspice's wrdata writes them, and the edge model as a given function of the measured response."""

    def __init__(self, model=lambda measured: measured, broken=None, ring_period=None, stops=()):
        self.model = model
        self.stops = set(stops)
        self.ring_period = ring_period or RING_PERIOD
        self.broken = broken or {}
        self.decks = {}
        self.seeded = None

    def run_deck(self, text, name, folder, **kwargs):
        text = resolved(text)
        self.decks[name] = text
        if name in self.stops:
            # the simulator stops once on a step too small, as the ASAP7 decks can
            self.stops.remove(name)
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 2.1e-08\n")
            raise SimulationError(f"{name}: ngspice exited with 1")
        if name == "settle_op":
            return "" if name in self.broken else "vctrl = 3.612000e-01\nxlpf.c1 = 3.612000e-01\n"
        stop = deck_stop(text)
        signals = getattr(self, name)(text, stop)

        # sample every wave on the corners of all, as the simulator's own steps would
        grid = np.unique(np.concatenate([[0.0, stop]] + [t[(t > 0) & (t < stop)] for t, _ in signals.values()]))
        vectors = re.search(r"^wrdata \S+ (.*)$", text, re.M).group(1).split()
        data = np.column_stack([column for vector in vectors
                                for column in (grid, np.interp(grid, *signals[VECTORS[vector]]))])

        # break the file as asked
        kind = self.broken.get(name)
        if kind == "missing":
            return ""
        if kind == "nan":
            data[data.shape[0] // 2, 3] = np.nan
        if kind == "columns":
            data = data[:, :-2]
        if kind == "empty":
            data = data[:0]
        np.savetxt(folder / f"{name}.dat", data, fmt="%.15e")
        return ""

    def settle(self, text, stop):
        words = re.search(r"^Vref refsrc 0 pulse\((.*)\)$", text, re.M).group(1).split()
        delay, rise, fall, width, period = map(float, words[2:])
        starts = delay + period * np.arange(int((stop - delay) / period) + 1)
        ref = (np.concatenate([[0.0]] + [[t, t + rise, t + rise + width, t + rise + width + fall] for t in starts]),
               np.concatenate([[0.0]] + [[0.0, VDD, VDD, 0.0]] * starts.size))
        ref_edges = loop.SETTLE_FIRST_EDGE + PERIOD * np.arange(SETTLE_ERRORS.size)
        fb_edges = ref_edges + SETTLE_ERRORS
        ends = np.maximum(ref_edges, fb_edges) + DETECTOR_DELAY + RESET_DELAY
        return {"ref": ref, "fb": corners(fb_edges, fb_edges + PERIOD / 2),
                "up": corners(ref_edges + DETECTOR_DELAY, ends, 10e-12),
                "dn": corners(fb_edges + DETECTOR_DELAY, ends, 10e-12),
                "vctrl": ramp(0.0, stop, 0.3612, 0.3615), "c1": ramp(0.0, stop, 0.3612, 0.3610)}

    def latency(self, text, stop):
        ck_rises = np.arange(0.1e-9, stop, self.ring_period)
        first = RELEASE + LATENCY
        return {"ck": corners(ck_rises, ck_rises + self.ring_period / 2),
                "fb": corners([-0.5e-9, first], [first - PERIOD / 2, first + PERIOD / 2])}

    def latency_lock(self, text, stop):
        # at the lock voltage the ring runs on target, and fb comes as the transistor run expects it
        ck_rises = np.arange(0.1e-9, stop, RING_PERIOD)
        first = RELEASE + self.latency_at_target()
        return {"ck": corners(ck_rises, ck_rises + RING_PERIOD / 2),
                "fb": corners([-0.5e-9, first], [first - PERIOD / 2, first + PERIOD / 2])}

    def latency_at_target(self):
        # the divider's delay is measured from the last ring edge before fb, which moves with the ring
        fb = RELEASE + LATENCY
        ck_rises = np.arange(0.1e-9, fb, self.ring_period)
        delay = fb - ck_rises[-1]
        return delay + (LATENCY - delay) * RING_PERIOD / self.ring_period

    def transistor(self, text, stop):
        ref = pwl_corners(re.search(r"^Vref refsrc 0 (pwl\(.*\))$", text, re.M).group(1))

        # The deck's reference must step where asked, from the divider's latency with the ring on target. Its
        # corners are written to 7 digits, so fb follows the edges as written.
        first = RELEASE + self.latency_at_target()
        cycles = np.arange(STEP_ERRORS.size)
        expected = first + PERIOD * cycles - np.where(cycles >= loop.LEAD_CYCLES, loop.REFERENCE_STEP, 0.0)
        ref_edges = crossings(*ref, VDD / 2, "rise")
        ref_edges = ref_edges[ref_edges > first - PERIOD / 2][:STEP_ERRORS.size]
        assert ref_edges == pytest.approx(expected, abs=1e-14)
        self.after = ref_edges[loop.LEAD_CYCLES], ref_edges[-1]
        self.seed_time = ref_edges[loop.LEAD_CYCLES - 1] - PERIOD / 2

        # fb high in reset, then an edge for each reference edge
        fb_edges = ref_edges + STEP_ERRORS
        fb = corners(np.concatenate([[-0.5e-9], fb_edges]),
                     np.concatenate([[first - PERIOD / 2], fb_edges + PERIOD / 2]))

        # 2 mA from the first reference edge after the step to the last, 5 mA outside
        window = self.after[0] - PERIOD / 4, self.after[1] + PERIOD / 4
        idd = (np.array([0.0, window[0] - PS, window[0], window[1], window[1] + PS, stop]),
               np.array([-5e-3, -5e-3, -2e-3, -2e-3, -5e-3, -5e-3]))
        # vctrl rising 0.5 mV/ns from 0.3612 V at the seed
        vctrl = ramp(self.seed_time, stop, 0.3612, 0.3612 + 0.5e6 * (stop - self.seed_time))
        return {"ref": ref, "fb": fb, "idd": idd, "vctrl": vctrl, "c1": ramp(0.0, stop, 0.3605, 0.3605)}

    def seeded_step_run(self, parameters, controls, seed, step, cycles):
        self.seeded = types.SimpleNamespace(parameters=parameters, controls=controls, seed=seed, step=step,
                                            cycles=cycles)
        return types.SimpleNamespace(errors=np.asarray(self.model(STEP_ERRORS[loop.LEAD_CYCLES:]), dtype=float))


def two_runs(monkeypatch, tmp_path, stand_in):
    def read_fit(path, fref):
        return edge.Parameters(edge.linear_ring(5e9, 3e9), edge.flat_pump(), fref=fref), {}, {}

    monkeypatch.setattr(spice, "run_deck", stand_in.run_deck)
    monkeypatch.setattr(fit, "read_fit", read_fit)
    monkeypatch.setattr(loop, "settle_length", lambda parameters, controls, fref: loop.SETTLE_FIRST_EDGE
                        + SETTLE_CYCLES / fref)
    monkeypatch.setattr(edge, "seeded_step_run", stand_in.seeded_step_run)
    return loop.two_runs(ENV, tmp_path, PARAMS, tmp_path / "fit.json", FREF, BAND, ICP_CODE, RS_CODE, POINTS)


def test_two_runs_measure_the_stand_in_waves(monkeypatch, tmp_path):
    stand_in = StandIn()
    figures = two_runs(monkeypatch, tmp_path, stand_in)
    print(", ".join(f"{name} {value:.6g}" for name, value in figures.items()))

    # settling run
    assert figures["initial_error_ps"] == pytest.approx(200.0, abs=1e-6)
    assert figures["settle_cycles"] == SETTLE_ERRORS.size
    assert figures["lock_error_ps"] == pytest.approx(5.0, abs=1e-6)
    assert figures["drift_ps"] == pytest.approx(2.7, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(17 * PERIOD * 1e9, abs=1e-6)
    assert figures["detector_delay_ps"] == pytest.approx(DETECTOR_DELAY / PS, abs=0.1)
    assert figures["reset_delay_ps"] == pytest.approx(RESET_DELAY / PS, abs=0.1)
    assert figures["vctrl_lock_v"] == pytest.approx(0.3615, abs=1e-9)
    assert figures["c1_lock_v"] == pytest.approx(0.3610, abs=1e-9)

    # divider
    assert figures["divider_latency_ns"] == pytest.approx(LATENCY * 1e9, abs=1e-4)
    assert figures["divider_delay_ps"] == pytest.approx(DIVIDER_DELAY / PS, abs=0.1)

    # transistor run
    assert figures["first_error_ps"] == pytest.approx(0.5, abs=1e-6)
    assert figures["count_miss"] == 0 and figures["fb_edges"] == 10
    assert figures["corrected_pct"] == pytest.approx(96.0, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-9)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-6)

    # the decks carry the lock voltages on
    assert re.search(r"^Vset vset 0 0\.36120$", stand_in.decks["latency"], re.M)
    assert re.search(r"^Vset vset 0 0\.36150$", stand_in.decks["latency_lock"], re.M)
    assert list(stand_in.decks) == ["latency", "settle_op", "settle", "latency_lock", "transistor"]
    assert figures["ring_run_scale"] == pytest.approx(1.0, abs=1e-9)
    assert re.search(r"^\.ic v\(vctrl\)=0\.36150 v\(xcore\.xlpf\.c1\)=0\.36100 ", stand_in.decks["transistor"], re.M)
    assert re.search(r"^\.ic v\(vctrl\)=0\.361200 v\(xlpf\.c1\)=0\.361200 ", stand_in.decks["settle"], re.M)
    assert re.search(r"^\.nodeset v\(vctrl\)=0\.3612 v\(xlpf\.c1\)=0\.3612$", stand_in.decks["settle"], re.M)


def test_two_runs_seed_the_model_at_the_third_reference_edge(monkeypatch, tmp_path):
    stand_in = StandIn()
    figures = two_runs(monkeypatch, tmp_path, stand_in)
    seeded = stand_in.seeded
    seed = seeded.seed
    print(f"seed at {seed.time * 1e9:.4f} ns, vctrl {seed.vctrl:.5f} V, ring scale {seed.ring_scale:.6f}")

    # the measured block delays and the step as the transistors saw it
    assert seeded.parameters.detector_delay == pytest.approx(DETECTOR_DELAY, abs=0.1 * PS)
    assert seeded.parameters.reset_delay == pytest.approx(RESET_DELAY, abs=0.1 * PS)
    assert seeded.parameters.divider_delay == pytest.approx(DIVIDER_DELAY, abs=0.1 * PS)
    assert (seeded.step, seeded.cycles) == (loop.REFERENCE_STEP, loop.STEP_CYCLES)
    assert (seeded.controls.band, seeded.controls.pump_code, seeded.controls.resistor_code) == (BAND, ICP_CODE,
                                                                                                 RS_CODE)

    # half a period before the third edge, with fb's period there 0.5 ps longer than the reference's
    third = RELEASE + LATENCY + 2 * PERIOD
    assert seed.time == pytest.approx(third - PERIOD / 2, abs=1e-15)
    assert seed.ref_edge == pytest.approx(third, abs=1e-15)
    assert seed.fb_edge == pytest.approx(third + 2 * PS, abs=1e-15)
    assert seed.vctrl == pytest.approx(0.3612, abs=1e-9)
    assert seed.held == pytest.approx(0.3605, abs=1e-9)
    assert seed.ring_scale == pytest.approx(PERIOD / (PERIOD + 0.5 * PS), rel=1e-9)
    assert figures["ring_scale"] == seed.ring_scale


@pytest.mark.parametrize("scale, expected", [
    (1.0, 0.0),
    (2.0, 102.0),      # off by the measured response, whose largest is 102 ps of the 100 ps step
    (-1.0, 204.0),
], ids=["matching", "twice", "wrong sign"])
def test_two_runs_model_error_is_the_largest_miss_over_the_step(monkeypatch, tmp_path, scale, expected):
    figures = two_runs(monkeypatch, tmp_path, StandIn(model=lambda measured: scale * measured))
    print(f"model {scale:+.0f} x the transistors: model error {figures['model_error_pct']:.3f} %")
    assert figures["model_error_pct"] == pytest.approx(expected, abs=1e-6)


# An empty file makes numpy warn before read_wrdata refuses it.
@pytest.mark.filterwarnings("ignore:loadtxt:UserWarning")
@pytest.mark.parametrize("run", ["settle", "latency", "latency_lock", "transistor"])
@pytest.mark.parametrize("kind", ["missing", "nan", "columns", "empty"])
def test_two_runs_fail_on_a_missing_or_garbled_wave(monkeypatch, tmp_path, run, kind):
    stand_in = StandIn(broken={run: kind})
    with pytest.raises(SimulationError) as failure:
        two_runs(monkeypatch, tmp_path, stand_in)
    print(f"{run} {kind}: {failure.value}")
    assert list(stand_in.decks)[-1] == run


def test_two_runs_fail_on_an_operating_point_without_voltages(monkeypatch, tmp_path):
    stand_in = StandIn(broken={"settle_op": "empty"})
    with pytest.raises(SimulationError) as failure:
        two_runs(monkeypatch, tmp_path, stand_in)
    print(failure.value)
    assert list(stand_in.decks) == ["latency", "settle_op"]


@pytest.mark.parametrize("stops", [(), ("settle",), ("transistor",), ("settle", "transistor")])
def test_two_runs_take_a_stopped_run_again_at_a_smaller_step(monkeypatch, tmp_path, stops):
    stand_in = StandIn(stops=stops)
    figures = two_runs(monkeypatch, tmp_path, stand_in)
    print(f"stopped {stops}: settle at {figures['settle_step_ps']:.0f} ps, transistor at "
          f"{figures['transistor_step_ps']:.0f} ps")
    assert figures["settle_step_ps"] == (4.0 if "settle" in stops else 5.0)
    assert figures["transistor_step_ps"] == (3.0 if "transistor" in stops else 4.0)
    step = re.search(r"^\.tran 1p \S+ 0 (\S+)$", stand_in.decks["transistor"], re.M).group(1)
    assert float(step) == pytest.approx(figures["transistor_step_ps"] * 1e-12)


def test_two_runs_scale_the_tuning_curve_to_the_ring_in_the_core(monkeypatch, tmp_path):
    # a ring 1% slow in the core's loads moves the settling run's curve and lock voltage
    stand_in = StandIn(ring_period=1.01 * RING_PERIOD)
    figures = two_runs(monkeypatch, tmp_path, stand_in)
    points = tuning_points(re.search(r"^\.func tuning.*$", stand_in.decks["settle"], re.M).group(0))
    print(f"ring run scale {figures['ring_run_scale']:.6f}, curve {points}")
    assert figures["ring_run_scale"] == pytest.approx(1 / 1.01, rel=1e-6)
    assert [f for _, f in points] == pytest.approx([f / 1.01 for _, f in POINTS], rel=1e-6)
    lock = 0.35 + (5e9 * 1.01 - 4.9664e9) / 3e9
    start = float(re.search(r"^\.ic v\(vctrl\)=(\S+) ", stand_in.decks["settle"], re.M).group(1))
    assert start == float(f"{lock:.6f}")
    assert figures["divider_latency_ns"] == pytest.approx(stand_in.latency_at_target() * 1e9, abs=1e-6)
    assert figures["divider_latency_ns"] < LATENCY * 1e9


# codes that the logic locked on

CODES = [("coldstart_312_us", 15.1), ("coldstart_312_band", 11.0), ("coldstart_312_icp", 17.0),
         ("coldstart_312_rs", 2.0), ("coldstart_250_band", 6.0), ("coldstart_250_icp", 23.0),
         ("coldstart_250_rs", 0.0)]


def test_locked_codes_read_each_prefix():
    for prefix, expected in (("coldstart_312", (11, 17, 2)), ("coldstart_250", (6, 23, 0))):
        found = model.locked_codes(CODES, prefix)
        print(f"{prefix}: band {found[0]}, pump {found[1]}, resistor {found[2]}")
        assert found == expected
        assert all(type(code) is int for code in found)


@pytest.mark.parametrize("band, icp, rs", [(0, 1, 0), (15, 31, 3)])
def test_locked_codes_take_the_ends_of_each_range(band, icp, rs):
    found = [("coldstart_312_band", band), ("coldstart_312_icp", icp), ("coldstart_312_rs", rs)]
    codes = model.locked_codes(found, "coldstart_312")
    print(f"band {codes[0]}, pump {codes[1]}, resistor {codes[2]}")
    assert codes == (band, icp, rs)


@pytest.mark.parametrize("name, value", [
    ("coldstart_312_band", None), ("coldstart_312_icp", None), ("coldstart_312_rs", None),
    ("coldstart_312_band", 16.0), ("coldstart_312_band", -1.0), ("coldstart_312_icp", 0.0),
    ("coldstart_312_icp", 32.0), ("coldstart_312_rs", 4.0), ("coldstart_312_band", 11.5),
    ("coldstart_312_icp", 17.000001), ("coldstart_312_rs", math.nan), ("coldstart_312_band", math.inf),
])
def test_locked_codes_fail_on_a_missing_or_bad_code(name, value):
    found = [(key, value if key == name else code) for key, code in CODES if key != name or value is not None]
    with pytest.raises(MeasurementError) as failure:
        model.locked_codes(found, "coldstart_312")
    print(failure.value)


def test_locked_codes_fail_on_a_code_written_twice():
    with pytest.raises(MeasurementError) as failure:
        model.locked_codes(CODES + [("coldstart_312_band", 11.0)], "coldstart_312")
    print(failure.value)


def test_figure_values_by_name_and_their_faults():
    values = model.figure_values(CODES)
    print(values)
    assert values == dict(CODES)
    for found in (CODES + [("coldstart_250_rs", 0.0)], CODES + [("relock_us", math.nan)],
                  CODES + [("relock_us", -math.inf)]):
        with pytest.raises(MeasurementError):
            model.figure_values(found)

"""Start-up bench measurement tests"""
import math
import re

import numpy as np
import pytest

from bench import spice, startup
from bench.measure import MeasurementError

VDD = 0.7
ENV = {"corner": "tt", "vdd": VDD, "dir": "/run", "header": "h.sp", "netlist": "n.sp"}


def charging(time, start, tau, final=10e-6):
    """Current that rises from zero at start toward final with one time constant."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))


def use_waves(monkeypatch, wave):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)


# settling of the bias current

def test_settle_time_of_one_time_constant():
    time = np.arange(0, 300e-9, 10e-12)
    settle, final = startup.settle_time(time, charging(time, 0.0, 20e-9), 0.0, "test")

    # 5 % of the final value is left after ln(20) time constants
    assert settle == pytest.approx(20e-9 * math.log(20), abs=20e-12)
    assert final == pytest.approx(10e-6, rel=1e-6)


def test_settle_time_counts_from_the_start():
    time = np.arange(0, 300e-9, 10e-12)
    settle, _ = startup.settle_time(time, charging(time, 50e-9, 20e-9), 50e-9, "test")
    assert settle == pytest.approx(20e-9 * math.log(20), abs=20e-12)


def test_settle_time_waits_out_an_overshoot():
    # an overshoot to 1.3 times the final value that decays back with 10 ns
    time = np.arange(0, 300e-9, 10e-12)
    current = 10e-6 * (1 + 0.3 * np.exp(-time / 10e-9))
    current[time < 1e-9] = 0.0
    settle, _ = startup.settle_time(time, current, 0.0, "test")
    assert settle == pytest.approx(10e-9 * math.log(0.3 / 0.05), abs=20e-12)


def test_settle_time_fails_while_still_moving():
    time = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(MeasurementError):
        startup.settle_time(time, charging(time, 0.0, 300e-9), 0.0, "test")


def test_settle_time_fails_without_current():
    time = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(MeasurementError):
        startup.settle_time(time, -charging(time, 0.0, 20e-9), 0.0, "test")


def test_settle_time_fails_when_settled_from_the_start():
    time = np.arange(0, 300e-9, 10e-12)
    with pytest.raises(MeasurementError):
        startup.settle_time(time, np.full_like(time, 10e-6), 0.0, "test")


def test_settle_time_fails_on_a_garbled_sample():
    time = np.arange(0, 300e-9, 10e-12)
    current = charging(time, 0.0, 20e-9)
    current[500] = np.nan
    with pytest.raises(MeasurementError):
        startup.settle_time(time, current, 0.0, "test")


# power-down release and supply ramp on stand-in waves

def test_run_pd_counts_from_the_falling_edge(monkeypatch):
    time = np.arange(0, 60e-9, 2e-12)
    pd = np.interp(time, [5e-9, 5.04e-9], [VDD, 0.0])
    use_waves(monkeypatch, {"time": time, "pd": pd, "i": charging(time, 5.1e-9, 2e-9)})
    name, settle_ns = startup.run_pd(ENV)

    # pd crosses vdd/2 at 5.02 ns and the current starts 80 ps later
    assert name == "bias_pd_ns"
    assert settle_ns == pytest.approx(0.08 + 2 * math.log(20), abs=0.003)


def test_run_pd_fails_on_a_second_falling_edge(monkeypatch):
    time = np.arange(0, 60e-9, 2e-12)
    pd = np.interp(time, [5e-9, 5.04e-9, 8e-9, 8.04e-9, 9e-9, 9.04e-9], [VDD, 0.0, 0.0, VDD, VDD, 0.0])
    use_waves(monkeypatch, {"time": time, "pd": pd, "i": charging(time, 5.1e-9, 2e-9)})
    with pytest.raises(MeasurementError):
        startup.run_pd(ENV)


def test_run_ramp_counts_from_time_zero(monkeypatch):
    time = np.arange(0, 300e-9, 100e-12)
    use_waves(monkeypatch, {"time": time, "i": charging(time, 60e-9, 15e-9)})
    name, settle_ns = startup.run_ramp(ENV)
    assert name == "bias_ramp_ns"
    assert settle_ns == pytest.approx(60 + 15 * math.log(20), abs=0.2)


# ring enable on stand-in waves

def ring_start(slow_periods, steady_period=0.4e-9, low_swing=0, step=1e-12, stop_ns=startup.RING_STOP):
    """Enable at 30 ps, then the clock with the given slow periods before the steady ones."""
    time = np.arange(0, stop_ns * 1e-9 + step / 2, step)
    enable = np.interp(time, [0.01e-9, 0.05e-9], [0.0, VDD])
    edges = [0.2e-9]
    for period in slow_periods:
        edges.append(edges[-1] + period)
    while edges[-1] < time[-1]:
        edges.append(edges[-1] + steady_period)

    # draw each cycle as a sine between its rising crossings, the first ones short of full swing
    clock = np.zeros_like(time)
    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        inside = (time >= start) & (time < stop)
        amplitude = 0.25 if index < low_swing else 0.37
        clock[inside] = VDD / 2 + amplitude * np.sin(2 * np.pi * (time[inside] - start) / (stop - start))
    clock[time < edges[0]] = VDD / 2 - 0.01
    return {"time": time, "en": enable, "ck": clock}, edges


@pytest.mark.parametrize("slow_periods, low_swing, first", [
    ([0.6e-9, 0.5e-9, 0.45e-9], 0, 3),   # three long cycles
    ([0.4e-9, 0.4e-9], 4, 4),           # four cycles short of full swing
    ([], 0, 0),                          # steady from the first edge
])
def test_run_ring_times_the_first_good_cycle(monkeypatch, slow_periods, low_swing, first):
    wave, edges = ring_start(slow_periods, low_swing=low_swing)
    use_waves(monkeypatch, wave)
    name, start_ns = startup.run_ring(ENV, 0.35)
    print(f"slow periods {slow_periods}, {low_swing} low cycles: steady {start_ns:.3f} ns after enable")
    assert name == "ring_en_ns"
    assert start_ns == pytest.approx((edges[first] - 0.03e-9) * 1e9, abs=0.002)


def test_run_ring_judges_each_period_within_one_percent(monkeypatch):
    # a cycle 0.5 % long passes and one 2 % long does not
    wave, edges = ring_start([0.402e-9, 0.408e-9, 0.4e-9])
    use_waves(monkeypatch, wave)
    _, start_ns = startup.run_ring(ENV, 0.35)
    assert start_ns == pytest.approx((edges[2] - 0.03e-9) * 1e9, abs=0.002)


def test_run_ring_fails_when_a_late_cycle_goes_bad(monkeypatch):
    wave, edges = ring_start([])
    time = wave["time"]
    late = (time >= edges[-4]) & (time < edges[-3])
    wave["ck"][late] = VDD / 2 + 0.5 * (wave["ck"][late] - VDD / 2)
    use_waves(monkeypatch, wave)
    with pytest.raises(MeasurementError):
        startup.run_ring(ENV, 0.35)


def test_run_ring_fails_on_a_dead_ring(monkeypatch):
    wave, _ = ring_start([])
    wave["ck"][:] = 0.0
    use_waves(monkeypatch, wave)
    with pytest.raises(MeasurementError):
        startup.run_ring(ENV, 0.35)


def test_run_ring_runs_long_when_the_short_run_never_settles(monkeypatch):
    # the short run shows a clock still slowing down, the long one a start after 8 slow cycles
    short, _ = ring_start([0.5e-9 + 0.05e-9 * k for k in range(12)])
    long, edges = ring_start([0.6e-9] * 8, stop_ns=12.0)
    stops = []

    def run_deck(text, name, folder):
        stops.append(float(re.search(r"\.tran \S+ (\S+)n", text).group(1)))

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: short if len(stops) == 1 else long)
    _, start_ns = startup.run_ring(ENV, 0.35)
    assert stops == [startup.RING_STOP, startup.RING_STOP_LONG]
    assert start_ns == pytest.approx((edges[8] - 0.03e-9) * 1e9, abs=0.002)

"""Filter preset bench measurement tests"""
import math
import re
import threading

import numpy as np
import pytest

from bench import preset, spice
from bench.measure import MeasurementError
from bench.spice import SimulationError

MIDDLE = 0.35
UPPER = 0.40


def step_wave(plan, start, final, tau):
    """Control voltage stepping from start to final with one time constant, on the plan's time grid."""
    time = np.arange(0, plan["stop"] * 1e-9 + 1e-15, plan["step"] * 1e-9)
    return {"time": time, "v": final + (start - final) * np.exp(-time / tau)}


# final value

def test_final_value_averages_the_last_ten_ns():
    # a ramp of 1 mV/ns, whose last 10 ns average to its value at 95 ns
    time = np.linspace(0, 100e-9, 1001)
    value = 1e6 * time
    assert preset.final_value({"time": time, "v": value}) == pytest.approx(0.095, abs=1e-4)


# settling within 2 mV

@pytest.mark.parametrize("start, final", [(0.0, MIDDLE), (0.45, MIDDLE), (MIDDLE, UPPER)])
def test_settle_of_a_step_inside_the_span(start, final):
    wave = step_wave(preset.PLANS["hold"], start, final, 10e-9)
    settle, fitted = preset.settle(wave["time"], wave["v"], final, "test")
    expected = 10e-9 * math.log(abs(final - start) / preset.TOLERANCE)
    print(f"{start} to {final} V: {settle * 1e9:.3f} ns, by hand {expected * 1e9:.3f} ns")
    assert not fitted
    assert settle == pytest.approx(expected, abs=preset.PLANS["hold"]["step"] * 1e-9)


@pytest.mark.parametrize("start, final", [(0.0, MIDDLE), (0.5, MIDDLE)])
def test_settle_extrapolates_a_slow_tail(start, final):
    wave = step_wave(preset.PLANS["open"], start, final, 1000e-9)
    settle, fitted = preset.settle(wave["time"], wave["v"], final, "test")
    expected = 1000e-9 * math.log(abs(final - start) / preset.TOLERANCE)
    print(f"{start} to {final} V: fitted {settle * 1e9:.1f} ns, by hand {expected * 1e9:.1f} ns")
    assert fitted
    assert settle == pytest.approx(expected, rel=1e-6)


def test_settle_fails_when_the_wave_never_leaves_the_band():
    wave = step_wave(preset.PLANS["hold"], MIDDLE + 1e-3, MIDDLE, 10e-9)
    with pytest.raises(MeasurementError):
        preset.settle(wave["time"], wave["v"], MIDDLE, "test")


def test_settle_fails_on_a_growing_tail():
    time = np.arange(0, 4000e-9, 2e-9)
    value = MIDDLE + 3e-3 + 10e-3 * time / time[-1]
    with pytest.raises(MeasurementError):
        preset.settle(time, value, MIDDLE, "test")


def test_settle_fails_on_too_short_a_tail():
    time = np.linspace(0, 4000e-9, 12)
    value = MIDDLE * (1 - np.exp(-time / 1000e-9))
    with pytest.raises(MeasurementError):
        preset.settle(time, value, MIDDLE, "test")


def test_settle_fails_on_a_garbled_sample():
    wave = step_wave(preset.PLANS["hold"], 0.0, MIDDLE, 10e-9)
    wave["v"][wave["v"].size // 2] = np.nan
    with pytest.raises(MeasurementError):
        preset.settle(wave["time"], wave["v"], MIDDLE, "test")


# whole bench on stand-in steps

class Steps:
    """Steps with a time constant for each plan and tap, each ending at its tap, a negative one running away."""

    def __init__(self, taus):
        self.taus = taus
        self.starts = {}
        self.lock = threading.Lock()

    def run_step(self, env, key, tap, start):
        with self.lock:
            self.starts[(key, tap)] = start
        final = {"middle": MIDDLE, "upper": UPPER}[tap]
        return (key, tap), step_wave(preset.PLANS[key], start, final, self.taus[(key, tap)])


def run_main(monkeypatch, capsys, steps):
    monkeypatch.setattr(spice, "corner_from_env", lambda: {"corner": "tt"})
    monkeypatch.setattr(preset, "run_step", steps.run_step)
    preset.main()
    output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("middle_tau, upper_tau", [(8e-9, 6e-9), (4e-9, 7e-9)])
def test_main_reports_the_slower_tap(monkeypatch, capsys, middle_tau, upper_tau):
    steps = Steps({("hold", "middle"): middle_tau, ("hold", "upper"): upper_tau,
                   ("open", "middle"): 300e-9, ("open", "upper"): 100e-9})
    figures = run_main(monkeypatch, capsys, steps)
    middle_ns = middle_tau * 1e9 * math.log(MIDDLE / preset.TOLERANCE)
    upper_ns = upper_tau * 1e9 * math.log((UPPER - MIDDLE) / preset.TOLERANCE)
    print(f"middle {middle_ns:.2f} ns, upper {upper_ns:.2f} ns, reported {figures['settle_hold_ns']:.2f} ns")
    hold_step, open_step = preset.PLANS["hold"]["step"], preset.PLANS["open"]["step"]
    assert figures["settle_hold_ns"] == pytest.approx(max(middle_ns, upper_ns), abs=hold_step + 0.01)
    assert figures["settle_open_ns"] == pytest.approx(300 * math.log(MIDDLE / preset.TOLERANCE),
                                                      abs=open_step + 0.1)


def test_main_steps_the_upper_tap_from_the_settled_middle(monkeypatch, capsys):
    steps = Steps({("hold", "middle"): 6e-9, ("hold", "upper"): 6e-9,
                   ("open", "middle"): 300e-9, ("open", "upper"): 300e-9})
    run_main(monkeypatch, capsys, steps)
    assert steps.starts[("hold", "middle")] == 0.0
    assert steps.starts[("open", "middle")] == 0.0
    assert steps.starts[("hold", "upper")] == pytest.approx(MIDDLE, abs=1e-6)
    assert steps.starts[("open", "upper")] == pytest.approx(MIDDLE, abs=1e-6)


def test_main_turns_a_failed_fit_into_a_simulation_error(monkeypatch, capsys):
    steps = Steps({("hold", "middle"): 10e-9, ("hold", "upper"): 10e-9,
                   ("open", "middle"): 300e-9, ("open", "upper"): -2e-6})
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, steps)


# the deck

def test_deck_holds_the_start_and_sets_the_tap():
    env = {"vdd": 0.7, "header": "/run/h.sp", "netlist": "/run/n.sp"}
    text = spice.expand(preset.deck(env, "preset_hold_upper", preset.PLANS["hold"], "upper", 0.3505))
    assert ".ic v(vctrl)=0.350500 v(xlpf.c1)=0.350500" in text
    assert ".param hold = 0.7" in text and ".param pre0 = 0.7" in text and ".param pre1 = 0.7" in text
    assert ".param stop = 100.0n" in text and ".param max_step = 0.1n" in text
    assert "wrdata {$run}.txt v(vctrl)" in text and "set run = preset_hold_upper" in text

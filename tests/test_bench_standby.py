"""Filter standby bench measurement tests"""
import re

import numpy as np
import pytest

from bench import spice, standby
from bench.measure import MeasurementError
from bench.spice import SimulationError

LOCK = 0.35
C1 = 12.7e-12
C2 = 0.18e-12
RELEASE = standby.PLANS["release"]["release"] * 1e-9


def held_wave(c1_rate, vctrl_rate, residue=0.0):
    """C1 and vctrl ramping from the lock voltage on the droop plan's grid, with an optional ripple."""
    plan = standby.PLANS["droop"]
    time = np.arange(0, plan["stop"] * 1e-9 + 1e-15, plan["step"] * 1e-9)
    ripple = residue * np.sqrt(2) * np.sin(2 * np.pi * time / 170e-9)
    return {"time": time, "c1": LOCK + c1_rate * time + ripple, "vctrl": LOCK + vctrl_rate * time + ripple}


def release_wave(step, offset=0.0, drift_after=0.0, tau=3e-9):
    """Hold released at RELEASE: the shared level jumps by step and drifts on, vctrl settling onto C1.

    offset is how far vctrl sits from C1 before the release.
    """
    plan = standby.PLANS["release"]
    time = np.arange(0, plan["stop"] * 1e-9 + 1e-15, 0.1e-9)
    before = LOCK + C2 / (C1 + C2) * offset
    after = time > RELEASE
    level = np.where(after, before + step + drift_after * (time - RELEASE), before)
    gap = np.where(after, 5e-3 * np.exp(-(time - RELEASE) / tau), 0.0)
    c1 = np.where(after, level - C2 / (C1 + C2) * gap, LOCK)
    vctrl = np.where(after, level + C1 / (C1 + C2) * gap, LOCK + offset)
    return {"time": time, "c1": c1, "vctrl": vctrl}


# drift with hold set

@pytest.mark.parametrize("rate", [-3.4, 3.4, -2 * 3.4, 40.0])
def test_drift_reads_a_ramp_with_its_sign(rate):
    wave = held_wave(rate, 0.0)
    found = standby.drift(wave["time"], wave["c1"], standby.DROOP_FROM * 1e-9, "test")
    print(f"ramp {rate:.4g} V/s, read {found:.4g} V/s")
    assert found == pytest.approx(rate, rel=1e-6, abs=1e-6)


def test_drift_reads_through_a_small_ripple():
    wave = held_wave(-3.4, 0.6e3, residue=1e-9)
    droop = standby.drift(wave["time"], wave["c1"], standby.DROOP_FROM * 1e-9, "test")
    held = standby.drift(wave["time"], wave["vctrl"], standby.DROOP_FROM * 1e-9, "test")
    assert droop == pytest.approx(-3.4, rel=1e-3)
    assert held == pytest.approx(0.6e3, rel=1e-3)


def test_drift_fails_below_the_simulator_noise():
    wave = held_wave(-3.4, 0.0, residue=1e-6)
    with pytest.raises(MeasurementError):
        standby.drift(wave["time"], wave["c1"], standby.DROOP_FROM * 1e-9, "test")


def test_drift_fails_on_a_flat_wave():
    wave = held_wave(0.0, 0.0)
    with pytest.raises(MeasurementError):
        standby.drift(wave["time"], wave["c1"], standby.DROOP_FROM * 1e-9, "test")


def test_drift_fails_on_a_garbled_sample():
    wave = held_wave(-3.4, 0.0)
    wave["c1"][wave["c1"].size // 2] = np.nan
    with pytest.raises(MeasurementError):
        standby.drift(wave["time"], wave["c1"], standby.DROOP_FROM * 1e-9, "test")


def test_drift_fails_on_too_short_a_run():
    wave = held_wave(-3.4, 0.0)
    keep = wave["time"] <= 400e-9
    with pytest.raises(MeasurementError):
        standby.drift(wave["time"][keep], wave["c1"][keep], standby.DROOP_FROM * 1e-9, "test")


# step at hold release

@pytest.mark.parametrize("step", [-16e-6, 16e-6, -32e-6, 0.5e-3])
def test_release_step_with_its_sign(step):
    wave = release_wave(step)
    found = standby.release_step(wave["time"], wave["c1"], wave["vctrl"], RELEASE, C1, C2)
    print(f"step {step * 1e6:.1f} uV, read {found * 1e6:.3f} uV")
    assert found == pytest.approx(step, abs=0.2e-6)


def test_release_step_leaves_out_the_drift_after_the_release():
    wave = release_wave(-16e-6, drift_after=-20.0)
    found = standby.release_step(wave["time"], wave["c1"], wave["vctrl"], RELEASE, C1, C2)
    assert found == pytest.approx(-16e-6, abs=0.2e-6)


@pytest.mark.parametrize("offset", [-5e-3, 5e-3])
def test_release_step_weighs_vctrl_by_its_capacitance(offset):
    wave = release_wave(-16e-6, offset=offset)
    found = standby.release_step(wave["time"], wave["c1"], wave["vctrl"], RELEASE, C1, C2)
    assert found == pytest.approx(-16e-6, abs=0.2e-6)


def test_release_step_fails_before_the_capacitors_agree():
    wave = release_wave(-16e-6, tau=30e-9)
    with pytest.raises(MeasurementError):
        standby.release_step(wave["time"], wave["c1"], wave["vctrl"], RELEASE, C1, C2)


def test_release_step_fails_on_a_short_run():
    wave = release_wave(-16e-6)
    keep = wave["time"] <= 150e-9
    with pytest.raises(MeasurementError):
        standby.release_step(wave["time"][keep], wave["c1"][keep], wave["vctrl"][keep], RELEASE, C1, C2)


def test_release_step_fails_on_a_garbled_sample():
    wave = release_wave(-16e-6)
    wave["vctrl"][-10] = np.inf
    with pytest.raises(MeasurementError):
        standby.release_step(wave["time"], wave["c1"], wave["vctrl"], RELEASE, C1, C2)


# whole bench on stand-in waves

def run_main(monkeypatch, capsys, waves):
    monkeypatch.setattr(spice, "corner_from_env", lambda: {"corner": "tt", "cap_scale": 1.0})
    monkeypatch.setattr(standby, "run_plan", lambda env, key, start: (key, waves[key]))
    standby.main()
    output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


def test_main_prints_each_figure_in_its_unit(monkeypatch, capsys):
    waves = {"droop": held_wave(-3.4, 8.4e3), "release": release_wave(-16e-6)}
    figures = run_main(monkeypatch, capsys, waves)
    print(figures)
    assert figures["droop_mv_per_us"] == pytest.approx(-3.4e-3, rel=1e-5)
    assert figures["vctrl_drift_mv_per_us"] == pytest.approx(8.4, rel=1e-5)
    assert figures["release_step_mv"] == pytest.approx(-16e-3, abs=0.2e-3)


def test_main_turns_a_flat_wave_into_a_simulation_error(monkeypatch, capsys):
    waves = {"droop": held_wave(0.0, 8.4e3), "release": release_wave(-16e-6)}
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, waves)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "standby_droop.txt", ["c1", "vctrl"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "standby_droop.txt"
    path.write_text("0 0.35 0 0.35\n1e-9 0.35 1e-9\n")
    with pytest.raises((SimulationError, ValueError)):
        spice.read_wrdata(path, ["c1", "vctrl"])

"""Filter standby bench measurement tests"""
import re

import numpy as np
import pytest

from bench import spice, standby
from bench.measure import MeasurementError
from bench.spice import SimulationError

ENV = {"vdd": 0.7, "header": "/run/header.spice", "netlist": "/run/cells.spice", "corner": "tt"}


def resolved(text):
    """A run's deck with its fragments in place and its quoted parameters written where they are used."""
    text = spice.expand(text)
    quoted = dict(re.findall(r'^\.param (\w+) = "(.*)"$', text, re.M))
    return re.sub(r"\{(\w+)\}", lambda match: quoted.get(match.group(1), match.group(0)), text)

LOCK = 0.35
C1 = 12.7e-12
C2 = 0.18e-12
RELEASE = standby.PLANS["release"]["release"] * 1e-9


def held_wave(c1_rate, vctrl_rate, residue=0.0):
    """C1 and vctrl ramping from the lock voltage, with an optional ripple, on the droop plan's grid made
    finer over the release run's span."""
    plan = standby.PLANS["droop"]
    coarse = np.arange(0, plan["stop"] * 1e-9 + 1e-15, plan["step"] * 1e-9)
    fine = np.arange(0, standby.PLANS["release"]["stop"] * 1e-9 + 1e-15, 0.5e-9)
    time = np.union1d(coarse, fine)
    ripple = residue * np.sqrt(2) * np.sin(2 * np.pi * time / 170e-9)
    return {"time": time, "c1": LOCK + c1_rate * time + ripple, "vctrl": LOCK + vctrl_rate * time + ripple}


def release_wave(held, step, c2=C2, tau=3e-9):
    """The held run with hold released at RELEASE: the charge-weighted level jumps by step, vctrl settling onto C1."""
    weight = c2 / (C1 + c2)
    time = held["time"]
    after = time > RELEASE
    level = (1 - weight) * held["c1"] + weight * held["vctrl"] + step
    gap = 5e-3 * np.exp(-np.clip(time - RELEASE, 0, None) / tau)
    c1 = np.where(after, level - weight * gap, held["c1"])
    vctrl = np.where(after, level + (1 - weight) * gap, held["vctrl"])
    return {"time": time, "c1": c1, "vctrl": vctrl}


def release_pair(step, c2=C2, tau=3e-9, vctrl_rate=-0.6e3):
    """Held and released runs on a fine grid, C1 drooping and vctrl drifting on its own while held."""
    time = np.arange(0, standby.PLANS["release"]["stop"] * 1e-9 + 1e-15, 0.1e-9)
    held = {"time": time, "c1": LOCK - 3.4 * time, "vctrl": LOCK + vctrl_rate * time - 2e9 * time ** 2}
    return release_wave(held, step, c2, tau), held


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
    released, held = release_pair(step)
    found, weight = standby.release_step(released, held, RELEASE)
    print(f"step {step * 1e6:.1f} uV, read {found * 1e6:.3f} uV")
    assert found == pytest.approx(step, abs=0.1e-6)
    assert weight == pytest.approx(C2 / (C1 + C2), rel=1e-3)


@pytest.mark.parametrize("c2", [0.15e-12, 0.3e-12, 0.6e-12])
def test_release_step_finds_the_weight_of_vctrl(c2):
    released, held = release_pair(-16e-6, c2=c2, vctrl_rate=-8e3)
    found, weight = standby.release_step(released, held, RELEASE)
    assert found == pytest.approx(-16e-6, abs=0.1e-6)
    assert weight / (1 - weight) * C1 == pytest.approx(c2, rel=1e-3)


def test_release_step_fails_before_the_capacitors_agree():
    released, held = release_pair(-16e-6, tau=30e-9)
    with pytest.raises(MeasurementError):
        standby.release_step(released, held, RELEASE)


def test_release_step_fails_when_vctrl_does_not_move():
    released, held = release_pair(-16e-6, vctrl_rate=0.0)
    held["vctrl"] = np.full_like(held["time"], LOCK)
    released, _ = release_pair(-16e-6)
    released = release_wave(held, -16e-6)
    with pytest.raises(MeasurementError):
        standby.release_step(released, held, RELEASE)


def test_release_step_fails_on_a_weight_out_of_range():
    released, held = release_pair(-16e-6, c2=5e-12)
    with pytest.raises(MeasurementError):
        standby.release_step(released, held, RELEASE)


def test_release_step_fails_on_a_short_run():
    released, held = release_pair(-16e-6)
    keep = released["time"] <= 150e-9
    short = {key: value[keep] for key, value in released.items()}
    with pytest.raises(MeasurementError):
        standby.release_step(short, held, RELEASE)


def test_release_step_fails_on_a_garbled_sample():
    released, held = release_pair(-16e-6)
    released["vctrl"][-10] = np.inf
    with pytest.raises(MeasurementError):
        standby.release_step(released, held, RELEASE)


# longest refresh interval

LOGIC_TEXT = """module pll_ctrl #(
    parameter int LOCK_CYCLES = 32,
    parameter int REFRESH_CYCLES = 65536,           // between relocks in standby
    parameter int WATCHDOG_FB_CYCLES = 4
) (
    input logic clk
);
    localparam int REFRESH_BITS = $clog2(REFRESH_CYCLES + 1);
endmodule
"""


def write_logic(tmp_path, text):
    path = tmp_path / "pll_ctrl.sv"
    path.write_text(text)
    return path


def test_refresh_cycles_of_the_logic():
    assert standby.refresh_cycles(standby.LOGIC) > 0


@pytest.mark.parametrize("cycles", [65536, 32768, 131072])
def test_refresh_interval_at_the_slowest_reference(tmp_path, cycles):
    path = write_logic(tmp_path, LOGIC_TEXT.replace("65536", str(cycles)))
    interval = standby.refresh_interval(path)
    print(f"{cycles} cycles: {interval * 1e6:.3f} us")
    assert standby.refresh_cycles(path) == cycles
    assert interval == pytest.approx(cycles / 250e6, rel=1e-12)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("REFRESH_CYCLES = 65536", "REFRESH_NS = 262144"),
    lambda text: text.replace("65536,", "64k,"),
    lambda text: text.replace("65536,", "0,"),
    lambda text: text.replace("65536,", "-65536,"),
    lambda text: text.replace("65536,", "65536.0,"),
    lambda text: text.replace("65536,", ","),
    lambda text: text.replace("    parameter int LOCK_CYCLES = 32,", "    parameter int REFRESH_CYCLES = 1024,"),
    lambda text: "",
])
def test_refresh_cycles_fail_on_a_missing_or_garbled_parameter(tmp_path, garble):
    path = write_logic(tmp_path, garble(LOGIC_TEXT))
    with pytest.raises(SimulationError):
        standby.refresh_cycles(path)


def test_refresh_cycles_fail_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        standby.refresh_interval(tmp_path / "pll_ctrl.sv")


# interval run

INTERVAL = 65536 / 250e6
WEIGHT = C2 / (C1 + C2)


def interval_wave(c1_rate, vctrl_level, release, switch_step, weight=WEIGHT, tau=3e-9, settle=10e-6):
    """C1 ramping and vctrl settling onto vctrl_level while held, then sharing with C1 from release (s)."""
    coarse = np.arange(0, release, 20e-9)
    fine = release + np.arange(0, standby.INTERVAL_TAIL * 1e-9 + 1e-15, 0.1e-9)
    time = np.union1d(coarse, fine)
    c1 = LOCK + c1_rate * np.minimum(time, release)
    vctrl = vctrl_level + (LOCK - vctrl_level) * np.exp(-time / settle)
    after = time > release
    before_c1 = LOCK + c1_rate * release
    before_vctrl = vctrl_level + (LOCK - vctrl_level) * np.exp(-release / settle)
    level = (1 - weight) * before_c1 + weight * before_vctrl + switch_step
    gap = (before_vctrl - before_c1) * np.exp(-np.clip(time - release, 0, None) / tau)
    c1 = np.where(after, level - weight * gap, c1)
    vctrl = np.where(after, level + (1 - weight) * gap, vctrl)
    return {"time": time, "c1": c1, "vctrl": vctrl}


@pytest.mark.parametrize("c1_rate, vctrl_level", [(-3.4, 0.49), (3.4, 0.25), (-6.8, 0.49), (-3.4, 0.10)])
def test_held_interval_reads_the_droop_and_the_step(c1_rate, vctrl_level):
    release = 20e-6
    wave = interval_wave(c1_rate, vctrl_level, release, -16e-6, settle=1e-6)
    droop, vctrl, step = standby.held_interval(wave, release)
    c1 = LOCK + c1_rate * release
    print(f"droop {droop * 1e6:.3f} uV, vctrl {vctrl:.4f} V, step {step * 1e3:.4f} mV")
    assert droop == pytest.approx(abs(c1_rate) * release, rel=1e-6)
    assert vctrl == pytest.approx(vctrl_level, abs=1e-6)
    assert step == pytest.approx(-16e-6 + WEIGHT * (vctrl_level - c1), rel=1e-3)


def test_held_interval_step_follows_the_weight():
    light = standby.held_interval(interval_wave(-3.4, 0.49, 20e-6, 0.0), 20e-6)[2]
    heavy = standby.held_interval(interval_wave(-3.4, 0.49, 20e-6, 0.0, weight=2 * WEIGHT), 20e-6)[2]
    assert heavy == pytest.approx(2 * light, rel=1e-3)


def test_held_interval_fails_before_vctrl_and_c1_agree():
    wave = interval_wave(-3.4, 0.49, 20e-6, -16e-6, tau=30e-9)
    with pytest.raises(MeasurementError):
        standby.held_interval(wave, 20e-6)


def test_held_interval_fails_on_a_run_that_stops_early():
    wave = interval_wave(-3.4, 0.49, 20e-6, -16e-6)
    keep = wave["time"] <= 20e-6 + 30e-9
    with pytest.raises(MeasurementError):
        standby.held_interval({key: value[keep] for key, value in wave.items()}, 20e-6)


def test_held_interval_fails_on_a_garbled_run():
    wave = interval_wave(-3.4, 0.49, 20e-6, -16e-6)
    wave["vctrl"][wave["vctrl"].size // 3] = np.nan
    with pytest.raises(MeasurementError):
        standby.held_interval(wave, 20e-6)
    wave = interval_wave(-3.4, 0.49, 20e-6, -16e-6)
    wave["time"] = wave["time"][::-1].copy()
    with pytest.raises(MeasurementError):
        standby.held_interval(wave, 20e-6)
    wave = interval_wave(-3.4, 0.49, 20e-6, -16e-6)
    wave["c1"] = wave["c1"][:-1]
    with pytest.raises(MeasurementError):
        standby.held_interval(wave, 20e-6)


def test_interval_plan_releases_at_the_interval():
    plan = standby.interval_plan(INTERVAL)
    assert plan["release"] == 262144.0 and plan["stop"] == 262144.0 + standby.INTERVAL_TAIL
    text = resolved(standby.deck(ENV, "standby_interval", plan, {"vctrl": LOCK}))
    assert "pwl(0 0 262144.0n 0 262144.04n {vdd})" in text
    assert f".tran 4.0n {262144.0 + standby.INTERVAL_TAIL}n 0 20.0n" in text


# bound from the drifts times the interval


@pytest.mark.parametrize("droop", [-3.4, 3.4, -6.8])
def test_after_interval_droop_is_the_drift_over_the_interval(droop):
    late = standby.after_interval(droop, -0.58e3, 0.0, WEIGHT, LOCK, 0.7, INTERVAL)
    print(late)
    assert late["droop"] == pytest.approx(abs(droop) * 262.144e-6, rel=1e-9)
    assert late["c1"] == pytest.approx(LOCK + droop * 262.144e-6, abs=1e-12)


@pytest.mark.parametrize("vctrl_drift, switch_step, vctrl", [
    (-0.58e3, 0.0, LOCK - 0.15204352),
    (0.29e3, 0.0, LOCK + 0.07602176),
    (-0.58e3, -16e-6, LOCK - 0.15204352),
    (0.29e3, 16e-6, LOCK + 0.07602176),
])
def test_after_interval_step_shares_vctrl_with_c1(vctrl_drift, switch_step, vctrl):
    late = standby.after_interval(-3.4, vctrl_drift, switch_step, WEIGHT, LOCK, 0.7, INTERVAL)
    c1 = LOCK - 3.4 * 262.144e-6
    print(late)
    assert late["rail"] is None
    assert late["vctrl"] == pytest.approx(vctrl, abs=1e-9)
    assert late["step"] == pytest.approx(switch_step + WEIGHT * (vctrl - c1), abs=1e-9)


def test_after_interval_step_follows_the_weight():
    light = standby.after_interval(0.0, -0.58e3, 0.0, WEIGHT, LOCK, 0.7, INTERVAL)
    heavy = standby.after_interval(0.0, -0.58e3, 0.0, 2 * WEIGHT, LOCK, 0.7, INTERVAL)
    assert light["step"] == pytest.approx(-0.15204352 * WEIGHT, rel=1e-9)
    assert heavy["step"] == pytest.approx(2 * light["step"], rel=1e-9)


@pytest.mark.parametrize("vctrl_drift, rail, vctrl", [(8.0e3, "vdd", 0.665), (-1.4e3, "ground", 0.0),
                                                      (1.3e3, "vdd", 0.665), (-8.0e3, "ground", 0.0)])
def test_after_interval_stops_vctrl_at_a_rail(vctrl_drift, rail, vctrl):
    late = standby.after_interval(-3.4, vctrl_drift, -16e-6, WEIGHT, LOCK, 0.665, INTERVAL)
    c1 = LOCK - 3.4 * 262.144e-6
    print(late)
    assert late["rail"] == rail and late["vctrl"] == vctrl
    assert late["step"] == pytest.approx(-16e-6 + WEIGHT * (vctrl - c1), abs=1e-9)


def test_after_interval_at_ss_moves_the_level_by_millivolts():
    late = standby.after_interval(-5.0, 8.0e3, 0.0, 0.31 / 13.01, LOCK, 0.665, INTERVAL)
    assert 7.0e-3 < late["step"] < 8.0e-3


@pytest.mark.parametrize("inputs", [
    dict(droop=np.nan), dict(vctrl_drift=np.inf), dict(switch_step=np.nan), dict(weight=0.0), dict(weight=0.5),
    dict(interval=0.0), dict(interval=-INTERVAL), dict(start=0.8), dict(vdd=np.nan),
])
def test_after_interval_fails_on_a_bad_input(inputs):
    values = dict(droop=-3.4, vctrl_drift=8e3, switch_step=0.0, weight=WEIGHT, start=LOCK, vdd=0.7,
                  interval=INTERVAL)
    values.update(inputs)
    with pytest.raises(MeasurementError):
        standby.after_interval(**values)


# held state from the reference point

def reference_voltages(c1=LOCK):
    return {"hold": 0.0, "holdn": 0.7, "xlpf.holdb": 0.7, "xlpf.h": 0.3499, "xlpf.a": LOCK,
            "xlpf.buf": 0.3496, "vctrl": LOCK, "xlpf.c1": c1, "xbias.m": 0.138}


def test_held_state_sets_hold_and_the_lock_voltage():
    state = standby.held_state(reference_voltages(0.3499), 0.7, LOCK)
    assert state["hold"] == 0.7 and state["holdn"] == 0.0 and state["xlpf.holdb"] == 0.0
    assert state["xlpf.c1"] == LOCK and state["vctrl"] == LOCK
    assert state["xlpf.h"] == pytest.approx(0.3496, abs=1e-9)
    assert state["xbias.m"] == pytest.approx(0.138, abs=1e-9)


def test_held_state_fails_when_c1_is_off_the_lock_voltage():
    with pytest.raises(SimulationError):
        standby.held_state(reference_voltages(0.06), 0.7, LOCK)


def test_held_state_fails_on_a_missing_node():
    voltages = reference_voltages()
    del voltages["xlpf.buf"]
    with pytest.raises(SimulationError):
        standby.held_state(voltages, 0.7, LOCK)


# whole bench on stand-in waves

def run_main(monkeypatch, capsys, waves, tmp_path):
    monkeypatch.setattr(standby, "LOGIC", write_logic(tmp_path, LOGIC_TEXT))
    monkeypatch.setattr(spice, "corner_from_env",
                        lambda: {"corner": "tt", "cap_scale": 1.0, "vdd": 0.7, "dir": str(tmp_path)})
    monkeypatch.setattr(standby, "reference_point", lambda env, start, name="standby_op": {})
    monkeypatch.setattr(standby, "run_plan", lambda env, key, plan, state: (key, waves[key]))
    standby.main()
    output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


def hold_wave(c1_rate, vctrl_level, start=LOCK, interval=INTERVAL):
    """C1 ramping from start at c1_rate (V/s) and vctrl settling onto vctrl_level, held to the interval's end."""
    time = np.append(np.arange(0, interval, 20e-9), interval)
    return {"time": time, "c1": start + c1_rate * time, "vctrl": vctrl_level + (start - vctrl_level) * np.exp(-time / 10e-6)}


def end_waves(low_rate=1.0, high_rate=-20.0):
    """Held intervals from the tracking range's ends, C1 moving at the given rates (V/s)."""
    return {"hold_lo": hold_wave(low_rate, 0.10, 0.20), "hold_hi": hold_wave(high_rate, 0.49, 0.50)}


@pytest.mark.parametrize("c1_rate", [-20.0, 20.0, -1.0])
def test_held_droop_reads_c1_at_the_interval_end(c1_rate):
    droop, vctrl = standby.held_droop(hold_wave(c1_rate, 0.60, 0.50), INTERVAL)
    assert droop == pytest.approx(abs(c1_rate) * INTERVAL, rel=1e-9)
    assert vctrl == pytest.approx(0.60 - 0.10 * np.exp(-INTERVAL / 10e-6), abs=1e-9)


def test_held_droop_reads_the_interval_not_the_run_end():
    wave = hold_wave(-20.0, 0.49, 0.50, 2 * INTERVAL)
    droop, _ = standby.held_droop(wave, INTERVAL)
    assert droop == pytest.approx(20.0 * INTERVAL, rel=1e-9)


def test_held_droop_fails_on_a_short_or_garbled_run():
    wave = hold_wave(-20.0, 0.49, 0.50, 0.5 * INTERVAL)
    with pytest.raises(MeasurementError):
        standby.held_droop(wave, INTERVAL)
    wave = hold_wave(-20.0, 0.49, 0.50)
    wave["vctrl"][3] = np.inf
    with pytest.raises(MeasurementError):
        standby.held_droop(wave, INTERVAL)
    wave = hold_wave(-20.0, 0.49, 0.50)
    wave["time"] = wave["time"][::-1]
    with pytest.raises(MeasurementError):
        standby.held_droop(wave, INTERVAL)


def test_main_prints_each_figure_in_its_unit(monkeypatch, capsys, tmp_path):
    held = held_wave(-3.4, 8.4e3)
    waves = {"droop": held, "release": release_wave(held, -16e-6),
             "interval": interval_wave(-3.4, 0.49, 65536 / 250e6, -16e-6), **end_waves()}
    figures = run_main(monkeypatch, capsys, waves, tmp_path)
    print(figures)
    assert figures["droop_mv_per_us"] == pytest.approx(-3.4e-3, rel=1e-5)
    assert figures["vctrl_drift_mv_per_us"] == pytest.approx(8.4, rel=1e-5)

    # 65536 cycles at 250 MHz: C1 at 0.35 V less 0.891 mV, vctrl settled at 0.49 V
    assert figures["droop_mid_mv"] == pytest.approx(0.891290, rel=1e-4)
    assert figures["release_step_mv"] == pytest.approx(-0.016 + WEIGHT * (490 - 349.10871), rel=1e-3)
    assert figures["release_step_mv"] == pytest.approx(1.953, abs=0.01)

    # the ends: 1 V/s up from 0.20 V and 20 V/s down from 0.50 V, the latter the worst
    assert figures["droop_lo_mv"] == pytest.approx(0.262144, rel=1e-4)
    assert figures["droop_hi_mv"] == pytest.approx(5.24288, rel=1e-4)
    assert figures["droop_mv"] == figures["droop_hi_mv"]


@pytest.mark.parametrize("low_rate, high_rate, worst", [(1.0, -20.0, "hi"), (-20.0, 1.0, "lo"), (1.0, 2.0, "mid")])
def test_main_takes_the_worst_droop_from_any_point(monkeypatch, capsys, tmp_path, low_rate, high_rate, worst):
    held = held_wave(-3.4, 8.4e3)
    waves = {"droop": held, "release": release_wave(held, -16e-6),
             "interval": interval_wave(-3.4, 0.49, INTERVAL, -16e-6), **end_waves(low_rate, high_rate)}
    figures = run_main(monkeypatch, capsys, waves, tmp_path)
    assert figures["droop_mv"] == figures[f"droop_{worst}_mv"]
    assert figures["droop_mv"] == max(figures["droop_lo_mv"], figures["droop_mid_mv"], figures["droop_hi_mv"])


def test_hold_droops_run_each_point_from_its_own_level(monkeypatch, tmp_path):
    monkeypatch.setattr(standby, "LOGIC", write_logic(tmp_path, LOGIC_TEXT))
    waves = {"hold_mid": hold_wave(-3.4, 0.49), **end_waves(-1.0, 20.0)}
    starts = {}

    def reference(env, start, name):
        starts[name] = start
        return {}

    def run(env, key, plan, state):
        assert plan["release"] is None and plan["stop"] == pytest.approx(INTERVAL * 1e9)
        assert plan["step"] == standby.HOLD_STEP
        return key, waves[key]

    monkeypatch.setattr(standby, "reference_point", reference)
    monkeypatch.setattr(standby, "run_plan", run)
    droops = standby.hold_droops({"corner": "tt", "vdd": 0.7}, tmp_path, list(standby.HOLD_POINTS))
    assert droops == pytest.approx({"lo": 0.262144, "mid": 0.891290, "hi": 5.24288}, rel=1e-4)
    assert starts == pytest.approx({"standby_op_lo": 0.20, "standby_op_mid": 0.35, "standby_op_hi": 0.50}, abs=1e-9)


def test_main_fails_on_a_garbled_end(monkeypatch, capsys, tmp_path):
    held = held_wave(-3.4, 8.4e3)
    waves = {"droop": held, "release": release_wave(held, -16e-6),
             "interval": interval_wave(-3.4, 0.49, INTERVAL, -16e-6), **end_waves()}
    waves["hold_hi"]["c1"][5] = np.nan
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, waves, tmp_path)


def test_main_fails_on_an_end_that_stops_early(monkeypatch, capsys, tmp_path):
    held = held_wave(-3.4, 8.4e3)
    waves = {"droop": held, "release": release_wave(held, -16e-6),
             "interval": interval_wave(-3.4, 0.49, INTERVAL, -16e-6), **end_waves()}
    keep = waves["hold_lo"]["time"] <= 0.9 * INTERVAL
    waves["hold_lo"] = {key: value[keep] for key, value in waves["hold_lo"].items()}
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, waves, tmp_path)


@pytest.mark.parametrize("droops", [{"lo": 1.0, "mid": 2.0}, {"lo": 1.0, "mid": 2.0, "hi": np.nan},
                                    {"lo": 1.0, "mid": -2.0, "hi": 3.0}])
def test_worst_droop_fails_on_a_missing_or_garbled_point(droops):
    with pytest.raises(SimulationError):
        standby.worst_droop(droops)


def test_hold_points_name_the_tracking_range_and_the_window_middle():
    params = spice.read_params(standby.ROOT / "spice/params.sp")
    levels = {key: params[name] for key, name in standby.HOLD_POINTS.items()}
    assert levels == pytest.approx({"lo": 0.20, "mid": 0.35, "hi": 0.50}, abs=1e-9)


def test_main_fails_on_an_interval_run_that_ends_at_the_release(monkeypatch, capsys, tmp_path):
    held = held_wave(-3.4, 8.4e3)
    interval = interval_wave(-3.4, 0.49, 65536 / 250e6, -16e-6)
    keep = interval["time"] <= 65536 / 250e6
    waves = {"droop": held, "release": release_wave(held, -16e-6),
             "interval": {key: value[keep] for key, value in interval.items()}, **end_waves()}
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, waves, tmp_path)


def test_figures_fail_before_any_run_without_the_refresh_interval(monkeypatch, tmp_path):
    logic = tmp_path / "pll_ctrl.sv"
    logic.write_text(LOGIC_TEXT.replace("REFRESH_CYCLES", "REFRESH_NS"))
    monkeypatch.setattr(standby, "LOGIC", logic)
    monkeypatch.setattr(standby, "reference_point", lambda env, start: pytest.fail("ran without an interval"))
    with pytest.raises(SimulationError):
        standby.figures({"corner": "tt", "cap_scale": 1.0, "vdd": 0.7}, tmp_path)


def test_main_turns_a_flat_wave_into_a_simulation_error(monkeypatch, capsys, tmp_path):
    held = held_wave(0.0, 8.4e3)
    waves = {"droop": held, "release": release_wave(held, -16e-6),
             "interval": interval_wave(-3.4, 0.49, 65536 / 250e6, -16e-6), **end_waves()}
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, waves, tmp_path)


# decks and runs

def test_deck_clamps_every_node_and_has_no_shunt():
    state = standby.held_state(reference_voltages(0.3499), 0.7, LOCK)
    text = resolved(standby.deck(ENV, "standby_droop", standby.PLANS["droop"], state))
    clamped = set(re.findall(r"v\(([\w.]+)\)=", "\n".join(line for line in text.splitlines()
                                                         if line.startswith(".ic"))))
    assert clamped == set(state)
    assert ".options method=trap\n" in text and "rshunt=" not in text
    assert "Vholdn holdn 0 0\n" in text


def test_release_deck_opens_hold_at_its_time():
    text = resolved(standby.deck(ENV, "standby_release", standby.PLANS["release"], {"vctrl": LOCK}))
    release = standby.PLANS["release"]["release"]
    assert f"pwl(0 0 {release}n 0 {release + standby.EDGE}n {{vdd}})" in text
    assert ".tran 0.1n 220.0n 0 0.5n" in text
    assert "set run = standby_release" in text and "wrdata {$run}.txt v(xlpf.c1) v(vctrl)" in text


def test_reference_deck_forces_vctrl_with_hold_clear():
    text = resolved(standby.reference_deck(ENV, LOCK))
    assert "Vforce vctrl 0 0.350000" in text
    assert "Vholdn holdn 0 {vdd}" in text
    assert ".options rshunt=1e10" in text


def test_band_lines_sit_at_the_supply_as_the_corner_writes_it():
    # the first eight band lines carry the corner's supply as written, the rest are low
    text = resolved(standby.reference_deck(dict(ENV, vdd=0.63), LOCK))
    levels = dict(re.findall(r"^Vc(\d+) c\d+ 0 (\S+)$", text, re.M))
    assert levels == {str(k): "0.63" if k <= 8 else "0" for k in range(1, 16)}


def test_a_plan_reaches_the_deck_as_written():
    # a number that passes through .param unquoted can move in its last bit, so every one is quoted
    text = standby.deck(ENV, "standby_interval", standby.interval_plan(INTERVAL), {"vctrl": LOCK})
    params = re.findall(r"^\.param (\w+) = (.*)$", text, re.M)
    assert params and all(value.startswith('"') and value.endswith('"') for _, value in params)


def test_run_plan_fails_on_a_missing_waveform(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", lambda text, name, folder: "")
    with pytest.raises(SimulationError):
        standby.run_plan(dict(ENV, dir=str(tmp_path)), "droop", standby.PLANS["droop"], {"vctrl": LOCK})


def test_run_plan_fails_on_a_garbled_waveform(monkeypatch, tmp_path):
    def write_garbled(text, name, folder):
        (tmp_path / f"{name}.txt").write_text("0 0.35 0 0.35\n1e-9 0.35 1e-9\n")
        return ""

    monkeypatch.setattr(spice, "run_deck", write_garbled)
    with pytest.raises((SimulationError, ValueError)):
        standby.run_plan(dict(ENV, dir=str(tmp_path)), "droop", standby.PLANS["droop"], {"vctrl": LOCK})


def test_run_plan_fails_on_a_waveform_that_is_not_finite(monkeypatch, tmp_path):
    def write_nan(text, name, folder):
        (tmp_path / f"{name}.txt").write_text("0 0.35 0 0.35\n1e-9 nan 1e-9 0.35\n")
        return ""

    monkeypatch.setattr(spice, "run_deck", write_nan)
    with pytest.raises(SimulationError):
        standby.run_plan(dict(ENV, dir=str(tmp_path)), "droop", standby.PLANS["droop"], {"vctrl": LOCK})

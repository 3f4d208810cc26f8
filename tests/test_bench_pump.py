"""Pump bench measurement tests"""
import re

import numpy as np
import pytest

from bench import pump, spice
from bench.measure import MeasurementError
from bench.spice import SimulationError

STEP = 2e-12


def held_currents(up, down, step=STEP):
    """Current into vctrl with up held in UP_WINDOW and down in DN_WINDOW, and a spike between them."""
    time = np.arange(0, pump.STOP * 1e-9 + step / 2, step)
    current = np.zeros_like(time)
    current[(time >= 0.8e-9) & (time <= 1.35e-9)] = up
    current[(time >= 1.5e-9) & (time <= 1.6e-9)] = 50e-6
    current[(time >= 3.0e-9) & (time <= 3.55e-9)] = -down
    return {"time": time, "i": current}


# mean current

def test_mean_current_reads_each_window():
    wave = held_currents(35e-6, 33e-6)
    assert pump.mean_current(wave, pump.UP_WINDOW) == pytest.approx(35.0, rel=1e-9)
    assert pump.mean_current(wave, pump.DN_WINDOW) == pytest.approx(-33.0, rel=1e-9)


def test_mean_current_of_a_ramp_is_its_middle():
    time = np.linspace(0, 2e-9, 1001)
    wave = {"time": time, "i": 10e-6 + 10e-6 * time / 2e-9}
    assert pump.mean_current(wave, (0.5, 1.5)) == pytest.approx(15.0, rel=1e-9)


def test_mean_current_weights_uneven_steps_by_time():
    # a 10 uA half then a 30 uA half, the second sampled ten times as finely
    time = np.concatenate([np.linspace(0, 1e-9, 11), np.linspace(1.01e-9, 2e-9, 100)])
    current = np.where(time <= 1e-9, 10e-6, 30e-6)
    assert pump.mean_current({"time": time, "i": current}, (0.0, 2.0)) == pytest.approx(20.0, abs=0.2)


@pytest.mark.parametrize("span", [(1.3, 0.9), (5.0, 6.0), (1.0, 1.01)])
def test_mean_current_fails_on_an_empty_window(span):
    with pytest.raises(SimulationError):
        pump.mean_current(held_currents(35e-6, 33e-6), span)


def test_mean_current_fails_on_a_garbled_sample():
    wave = held_currents(35e-6, 33e-6)
    wave["i"][np.argmin(np.abs(wave["time"] - 1.1e-9))] = np.nan
    with pytest.raises(SimulationError):
        pump.mean_current(wave, pump.UP_WINDOW)


# one control level on stand-in waves

def run_level_on(monkeypatch, tmp_path, waves, decks=None):
    decks = {} if decks is None else decks

    def run_deck(text, name, folder, **kwargs):
        decks[name] = text
        return "vctrl = 2.5e-01\nxcp.gu0 = 1.25e-01\nvc#branch = 1e-12\n" if name.endswith("_op") else ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: waves[int(re.search(r"_c(\d+)", path.name)[1])])
    env = {"vdd": 0.7, "dir": str(tmp_path), "header": "/run/h.sp", "netlist": "/run/n.sp"}
    return pump.run_level(env, "lo", 0.25)


def test_run_level_starts_every_code_from_one_operating_point(monkeypatch, tmp_path):
    decks = {}
    run_level_on(monkeypatch, tmp_path, {code: held_currents(34e-6, 33e-6) for code in pump.CODES}, decks)
    assert sorted(decks) == ["pump_lo", "pump_lo_op"]
    assert decks["pump_lo_op"].split(".control")[1] == "\nop\nprint all\n.endc\n.end\n"
    head = decks["pump_lo"].split(".control")[0]
    assert ".nodeset v(vctrl)=0.25 v(xcp.gu0)=0.125" in head and "branch" not in head


def test_run_level_reads_up_and_down_per_code(monkeypatch, tmp_path):
    waves = {1: held_currents(2.1e-6, 1.9e-6), 17: held_currents(34.5e-6, 33.5e-6), 31: held_currents(61e-6, 63e-6)}
    name, results = run_level_on(monkeypatch, tmp_path, waves)
    print(f"level {name}: " + ", ".join(f"code {c} up {u:.2f} down {d:.2f} uA" for c, (u, d) in results.items()))
    assert name == "lo"
    assert results[1] == pytest.approx((2.1, 1.9), rel=1e-9)
    assert results[17] == pytest.approx((34.5, 33.5), rel=1e-9)
    assert results[31] == pytest.approx((61.0, 63.0), rel=1e-9)


@pytest.mark.parametrize("up, down", [(-34e-6, 33e-6), (34e-6, -33e-6), (0.0, 33e-6)])
def test_run_level_fails_on_a_current_of_the_wrong_sign(monkeypatch, tmp_path, up, down):
    waves = {code: held_currents(34e-6, 33e-6) for code in pump.CODES}
    waves[17] = held_currents(up, down)
    with pytest.raises(SimulationError):
        run_level_on(monkeypatch, tmp_path, waves)


# worst mismatch and unit current

WINDOW = ("lo", "hi")
TRACK = ("track_lo", "track_hi")
LOCKED = {"spur_dbc": -52.3, "spur_kvco_ghz_per_v": 2.1, "spur_trim_gain_ghz_per_v": 2.2, "spur_band": 6,
          "spur_vlock_v": 0.33, "spur_icp_code": 16,
          "spur_rs_code": 1, "spur_a1_uv": 150.0, "spur_offset_ps": 9.1, "spe_ps": 11.2, "spe_seed": 7,
          "spe_seed_offset_ps": -11.2, "spe_screen_ps": -10.5, "spe_nominal_ps": 9.1}
BALANCED = {1: (2.0, 2.0), 17: (34.0, 34.0), 31: (62.0, 62.0)}


def run_main(monkeypatch, capsys, table, argv=()):
    env = {"corner": "tt", "vdd": 0.7, "dir": "/run"}
    levels = {}
    locked = []
    monkeypatch.setattr(spice, "corner_from_env", lambda: env)

    def run_level(env, name, level):
        levels[name] = level
        return name, table[name]

    def lock_figures(env, params):
        locked.append(True)
        return dict(LOCKED)
    monkeypatch.setattr(pump, "run_level", run_level)
    monkeypatch.setattr(pump, "lock_figures", lock_figures)
    pump.main(list(argv))
    output = capsys.readouterr().out
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}
    print(f"levels run: {levels}, lock run: {bool(locked)}")
    return figures, levels, bool(locked)


def balanced_table(names):
    return {name: dict(BALANCED) for name in names}


def test_main_runs_the_window_ends_and_the_lock(monkeypatch, capsys):
    figures, levels, locked = run_main(monkeypatch, capsys, balanced_table(WINDOW))
    assert levels == {"lo": 0.25, "hi": 0.45} and locked
    assert figures["mismatch_pct"] == pytest.approx(0.0)
    assert "mismatch_track_pct" not in figures


def test_track_runs_the_tracking_ends_alone(monkeypatch, capsys):
    figures, levels, locked = run_main(monkeypatch, capsys, balanced_table(TRACK), ["--track"])
    assert levels == {"track_lo": 0.20, "track_hi": 0.50} and not locked
    assert figures["mismatch_track_pct"] == pytest.approx(0.0)
    assert "mismatch_pct" not in figures and "spur_dbc" not in figures and "spe_ps" not in figures


@pytest.mark.parametrize("level, code, up, down", [
    ("lo", 1, 2.1, 1.9),     # up high at the bottom, smallest code
    ("hi", 31, 59.0, 65.0),  # down high at the top, largest code
])
def test_main_takes_the_worst_window_mismatch_of_either_sign(monkeypatch, capsys, level, code, up, down):
    table = balanced_table(WINDOW)
    table[level][code] = (up, down)

    # add a smaller mismatch of the other sign at the other end
    other = "hi" if level == "lo" else "lo"
    table[other][17] = (33.0, 35.0) if up > down else (35.0, 33.0)
    figures, _, _ = run_main(monkeypatch, capsys, table)
    expected = abs(up - down) / (0.5 * (up + down)) * 100
    print(f"worst at {level}, code {code}: {figures['mismatch_pct']:.3f} %")
    assert figures["mismatch_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures[f"iup_ua_c{code}_{level}"] == pytest.approx(up)
    assert figures[f"idn_ua_c{code}_{level}"] == pytest.approx(down)


@pytest.mark.parametrize("level, code, up, down", [
    ("track_hi", 31, 46.0, 51.0),  # up starved at the top, as at ss
    ("track_lo", 1, 1.70, 1.60),   # down starved at the bottom
])
def test_track_takes_the_worst_tracking_mismatch_of_either_sign(monkeypatch, capsys, level, code, up, down):
    table = balanced_table(TRACK)
    table[level][code] = (up, down)

    # a smaller mismatch of the other sign at the other tracking end
    other = "track_lo" if level == "track_hi" else "track_hi"
    table[other][17] = (34.5, 33.5) if up < down else (33.5, 34.5)
    figures, _, _ = run_main(monkeypatch, capsys, table, ["--track"])
    expected = abs(up - down) / (0.5 * (up + down)) * 100
    print(f"worst at {level}, code {code}: {figures['mismatch_track_pct']:.3f} %")
    assert figures["mismatch_track_pct"] == pytest.approx(expected, abs=1e-3)
    assert figures[f"iup_ua_c{code}_{level}"] == pytest.approx(up)
    assert figures[f"idn_ua_c{code}_{level}"] == pytest.approx(down)


def test_main_unit_current_averages_code_17_over_the_window_ends(monkeypatch, capsys):
    table = balanced_table(WINDOW)
    table["lo"][17] = (35.7, 34.3)
    table["hi"][17] = (33.2, 32.8)
    figures, _, _ = run_main(monkeypatch, capsys, table)

    # (35 + 33) / 2 / 17
    assert figures["unit_ua"] == pytest.approx(2.0, abs=1e-4)
    assert figures["mismatch_pct"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("argv, names, missing", [((), WINDOW, "hi"), (["--track"], TRACK, "track_lo")])
def test_main_fails_when_a_level_is_missing(monkeypatch, capsys, argv, names, missing):
    table = balanced_table(names)
    del table[missing]
    with pytest.raises(KeyError):
        run_main(monkeypatch, capsys, table, argv)


def test_main_fails_on_an_unknown_option(monkeypatch, capsys):
    with pytest.raises(SystemExit):
        run_main(monkeypatch, capsys, balanced_table(TRACK), ["--tracking-only"])


# deck

def test_deck_reads_every_code_with_the_held_windows_inside_the_run():
    env = {"vdd": 0.7, "header": "/run/h.sp", "netlist": "/run/n.sp"}
    text = spice.expand(pump.deck(env, "lo", 0.25))
    assert re.search(r"^\.tran 1p \{stop\} 0 \{max_step\}$", text, re.M)
    assert f'.param stop = "{pump.STOP}n"' in text and f'.param max_step = "{pump.MAX_STEP_PS}p"' in text
    assert max(pump.UP_WINDOW + pump.DN_WINDOW) < pump.STOP
    assert "set codes = ( 1 17 31 )" in text and "foreach code $codes" in text
    assert text.count("\n  run\n") == 1 and "wrdata {$run}_c{$code}.txt i(Vc)" in text
    assert "set run = pump_lo" in text and pump.wave_name("lo", 17) == "pump_lo_c17.txt"


def test_deck_places_each_edge_at_its_time():
    env = {"vdd": 0.7, "header": "/run/h.sp", "netlist": "/run/n.sp"}
    text = pump.deck(env, "lo", 0.25)
    assert '.param ref_start = "0.2n"' in text and '.param ref_end = "0.24000000000000002n"' in text
    assert '.param fb_fall_start = "1.9n"' in text and '.param fb_set_start = "2.4n"' in text
    assert "Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp\nVc vctrl 0 0.25\n" in text


def test_main_prints_the_lock_figures(monkeypatch, capsys):
    figures, _, _ = run_main(monkeypatch, capsys, balanced_table(WINDOW))
    assert figures["spur_dbc"] == pytest.approx(-52.3)
    assert figures["spe_ps"] == pytest.approx(11.2) and figures["spe_seed"] == 7
    assert figures["spur_icp_code"] == 16 and figures["spur_rs_code"] == 1


@pytest.mark.parametrize("argv", [[], ["--track"]])
def test_main_prints_the_simulation_cpu(monkeypatch, capsys, argv):
    monkeypatch.setattr(pump, "child_cpu_seconds", lambda: 123.44)
    names = TRACK if argv else WINDOW
    figures, _, _ = run_main(monkeypatch, capsys, balanced_table(names), argv)
    assert figures["cpu_s"] == pytest.approx(123.4)


# spur arithmetic

FREF = 250e6


def ripple(amplitude, frequency=FREF, drift=0.0, cycles=5, phase=0.7):
    """vctrl with a sine of peak amplitude, a slow drift and a spike a cycle, on an uneven time grid."""
    time = np.sort(np.concatenate([np.linspace(0, cycles / FREF, 4001), np.linspace(1e-9, 1.2e-9, 300)]))
    time = np.unique(time)
    value = 0.33 + amplitude * np.sin(2 * np.pi * frequency * time + phase) + drift * time
    return time, value


@pytest.mark.parametrize("amplitude", [50e-6, 400e-6])
def test_fundamental_reads_the_peak_amplitude(amplitude):
    time, value = ripple(amplitude)
    found = pump.fundamental(time, value, FREF, 1 / FREF, 3)
    print(f"{amplitude * 1e6:.1f} uV read as {found * 1e6:.4f} uV")
    assert found == pytest.approx(amplitude, rel=1e-4)


def test_fundamental_takes_out_a_drift():
    time, value = ripple(100e-6, drift=2e3)
    assert pump.fundamental(time, value, FREF, 1 / FREF, 3) == pytest.approx(100e-6, rel=1e-3)


def test_fundamental_leaves_out_the_second_harmonic():
    time, value = ripple(100e-6, frequency=2 * FREF)
    assert pump.fundamental(time, value, FREF, 1 / FREF, 3) < 1e-9


@pytest.mark.parametrize("start, cycles", [(3 / FREF, 3), (0.0, 2.5), (-1e-9, 2), (0.0, 1)])
def test_fundamental_fails_past_the_wave_or_on_part_cycles(start, cycles):
    time, value = ripple(100e-6)
    with pytest.raises(MeasurementError):
        pump.fundamental(time, value, FREF, start, cycles)


def test_fundamental_fails_on_a_garbled_sample():
    time, value = ripple(100e-6)
    value[value.size // 2] = np.nan
    with pytest.raises(MeasurementError):
        pump.fundamental(time, value, FREF, 1 / FREF, 3)


def test_spur_is_half_the_fm_index():
    # 2 GHz/V times 100 uV is 200 kHz of deviation, an index of 8e-4 at 250 MHz: sidebands of 4e-4
    assert pump.spur_dbc(2e9, 100e-6, FREF) == pytest.approx(20 * np.log10(4e-4), abs=1e-9)
    assert pump.spur_dbc(2e9, 100e-6, FREF) == pytest.approx(-67.959, abs=1e-3)


def test_spur_of_a_simulated_ripple():
    time, value = ripple(250e-6)
    amplitude = pump.fundamental(time, value, FREF, 2 / FREF, 3)
    assert pump.spur_dbc(1.5e9, amplitude, FREF) == pytest.approx(20 * np.log10(1.5e9 * 250e-6 / 5e8), abs=1e-3)


@pytest.mark.parametrize("kvco, amplitude", [(-2e9, 1e-4), (2e9, 0.0), (np.nan, 1e-4)])
def test_spur_fails_on_a_gain_or_ripple_that_is_not_positive(kvco, amplitude):
    with pytest.raises(MeasurementError):
        pump.spur_dbc(kvco, amplitude, FREF)


# net charge a cycle and its zero

PERIOD = 1 / FREF


def lock_cycles(delays, up_fc, down_fc, step=1e-12):
    """ref and fb at the period, fb a delay of its own each cycle, up and down charge pulses after each ref edge."""
    cycles = len(delays)
    time = np.arange(0, pump.LOCK_REF_DELAY + cycles * PERIOD, step)
    cycle = np.clip(np.floor((time - pump.LOCK_REF_DELAY + PERIOD / 4) / PERIOD), 0, cycles - 1).astype(int)
    phase = (time - pump.LOCK_REF_DELAY) % PERIOD
    late = (time - pump.LOCK_REF_DELAY - np.asarray(delays)[cycle]) % PERIOD
    started = time >= pump.LOCK_REF_DELAY
    ref = np.where(started & (phase < PERIOD / 2), 0.7, 0.0)
    fb = np.where((time >= pump.LOCK_REF_DELAY + delays[0]) & (late < PERIOD / 2), 0.7, 0.0)
    current = np.where(started & (phase > 50e-12) & (phase <= 150e-12), up_fc * 1e-15 / 100e-12, 0.0)
    current -= np.where(started & (phase > 200e-12) & (phase <= 300e-12), down_fc * 1e-15 / 100e-12, 0.0)

    # a stray charge in the first cycle that the count must leave out
    current[(time > 0.6e-9) & (time < 0.7e-9)] += 1e-5
    return {"time": time, "ref": ref, "fb": fb, "i": current}


@pytest.mark.parametrize("delay, up, down", [(12e-12, 1.3, 1.1), (-7e-12, 0.9, 1.4)])
def test_cycle_charge_reads_the_delay_and_the_net_charge(delay, up, down):
    pin, charge = pump.cycle_charge(lock_cycles([0.0, delay, 30e-12], up, down), 0.7, PERIOD, 1)
    print(f"fb {pin * 1e12:+.2f} ps, {charge * 1e15:+.4f} fC")
    assert pin == pytest.approx(delay, abs=1.1e-12)
    assert charge == pytest.approx((up - down) * 1e-15, abs=2e-18)


def test_cycle_charge_reads_each_cycle_on_its_own():
    wave = lock_cycles([5e-12, -9e-12, 21e-12], 1.0, 1.0)
    pins = [pump.cycle_charge(wave, 0.7, PERIOD, cycle)[0] for cycle in (1, 2)]
    assert pins == pytest.approx([-9e-12, 21e-12], abs=1.1e-12)


def test_cycle_charge_fails_on_a_run_too_short_for_the_cycle():
    wave = lock_cycles([5e-12, 5e-12], 1.0, 1.0)
    with pytest.raises(MeasurementError):
        pump.cycle_charge(wave, 0.7, PERIOD, 2)


def test_cycle_charge_fails_without_fb():
    wave = lock_cycles([5e-12] * 3, 1.0, 1.0)
    wave["fb"][:] = 0.0
    with pytest.raises(MeasurementError):
        pump.cycle_charge(wave, 0.7, PERIOD, 1)


def test_cycle_charge_fails_on_a_garbled_current():
    wave = lock_cycles([5e-12] * 3, 1.0, 1.0)
    wave["i"][wave["i"].size // 2] = np.inf
    with pytest.raises(MeasurementError):
        pump.cycle_charge(wave, 0.7, PERIOD, 1)


@pytest.mark.parametrize("zero, slope", [(6.3, 0.035), (-4.1, 0.052)])
@pytest.mark.parametrize("order", [1, -1])
def test_zero_offset_of_lines_with_unequal_slopes(zero, slope, order):
    points = [(delay, slope * (delay - zero)) for delay in (-12.0, 3.0, 15.0)][::order]
    found, fitted = pump.zero_offset(points)
    assert found == pytest.approx(zero, abs=1e-9)
    assert fitted == pytest.approx(slope, rel=1e-9)


def test_zero_offset_from_two_points_on_one_side():
    found, _ = pump.zero_offset([(2.0, 0.035 * (2.0 - 9.0)), (-6.0, 0.035 * (-6.0 - 9.0))])
    assert found == pytest.approx(9.0, abs=1e-9)


def test_zero_offset_fails_on_a_swapped_sign():
    with pytest.raises(MeasurementError):
        pump.zero_offset([(-10.0, 0.5), (10.0, -0.2)])


@pytest.mark.parametrize("points", [[(1.0, 0.1)], [(2.0, 0.1), (2.0, 0.3)], [(1.0, np.nan), (2.0, 0.1)]])
def test_zero_offset_fails_on_too_few_or_garbled_points(points):
    with pytest.raises(MeasurementError):
        pump.zero_offset(points)


@pytest.mark.parametrize("zero, slope", [(6.3, 0.043), (-11.5, 0.013)])
@pytest.mark.parametrize("delay", [-8.0, 9.8])
def test_slope_zero_reads_the_zero_along_the_slope(zero, slope, delay):
    assert pump.slope_zero((delay, slope * (delay - zero)), slope) == pytest.approx(zero, abs=1e-9)


def test_slope_zero_moves_a_seed_by_its_charge_over_the_nominal_slope():
    low = pump.slope_zero((9.8, -0.30), 0.043)
    high = pump.slope_zero((9.8, -0.60), 0.043)
    assert high - low == pytest.approx(0.30 / 0.043, rel=1e-9)
    assert pump.slope_zero((9.8, 0.1), 0.043) < 9.8 < pump.slope_zero((9.8, -0.1), 0.043)


@pytest.mark.parametrize("point, slope", [
    ((9.8, -0.3), -0.043),
    ((9.8, -0.3), 0.0),
    ((9.8, np.nan), 0.043),
    ((np.inf, -0.3), 0.043),
    ((9.8, -0.3), np.nan),
])
def test_slope_zero_fails_on_a_falling_slope_or_a_garbled_point(point, slope):
    with pytest.raises(MeasurementError):
        pump.slope_zero(point, slope)


# whole-cycle zero around its own delays

SKEW_PS = 16.5


def charge_line(zero, slope=0.07, bend=0.0):
    """A stand-in seed run: pins SKEW_PS after the source, charge rising through zero at zero ps."""
    asked = []

    def run(delays, attempt):
        asked.append((tuple(delays), attempt))
        return [(delay, delay + SKEW_PS, slope * (delay + SKEW_PS - zero) + bend * (delay + SKEW_PS - zero) ** 2)
                for delay in delays]
    return run, asked


def test_bracketed_zero_reads_a_zero_between_the_delays_in_one_run():
    run, asked = charge_line(11.7)
    assert pump.bracketed_zero(run, 9.0 - SKEW_PS) == pytest.approx(11.7, abs=1e-9)
    assert len(asked) == 1


@pytest.mark.parametrize("zero, guess", [(11.7, 27.3), (-10.6, 14.5), (11.7, -2.0)])
def test_bracketed_zero_runs_again_around_an_extrapolated_zero(zero, guess):
    run, asked = charge_line(zero, bend=0.0005)
    found = pump.bracketed_zero(run, guess - SKEW_PS)
    assert found == pytest.approx(zero, abs=0.25)
    assert len(asked) == 2 and [attempt for _, attempt in asked] == [0, 1]

    # the second run lies either side of the zero
    second = [delay + SKEW_PS for delay in asked[1][0]]
    assert second[0] < zero < second[1]


def test_bracketed_zero_fails_when_no_run_holds_the_zero():
    asked = []

    def run(delays, attempt):
        asked.append(attempt)
        return [(delay, delay + SKEW_PS, 0.07 * (delay + SKEW_PS - delays[0] - SKEW_PS + 20.0)) for delay in delays]
    with pytest.raises(MeasurementError):
        pump.bracketed_zero(run, 0.0)
    assert asked == list(range(pump.CONFIRM_RUNS))


def test_bracketed_zero_fails_on_a_swapped_sign():
    run, _ = charge_line(11.7, slope=-0.07)
    with pytest.raises(MeasurementError):
        pump.bracketed_zero(run, 0.0)


# worst seed

@pytest.mark.parametrize("offsets, worst", [
    ({1: 4.0, 2: -7.5, 3: 6.0}, 2),
    ({1: -7.5, 2: 4.0, 3: 6.0}, 1),
    ({1: 6.0, 2: 4.0, 3: -7.5}, 3),
    ({1: -4.0, 2: 7.5}, 2),
    ({1: 7.5, 2: -4.0}, 1),
])
def test_worst_seed_takes_the_largest_offset_either_way(offsets, worst):
    assert pump.worst_seed(offsets) == worst


@pytest.mark.parametrize("offsets", [{}, {1: 3.0, 2: np.nan}])
def test_worst_seed_fails_without_seeds_or_on_a_garbled_offset(offsets):
    with pytest.raises(MeasurementError):
        pump.worst_seed(offsets)


# charge runs on stand-in waves

def test_fb_edges_repeat_the_first_delay_and_hold_the_last():
    times = pump.fb_edges([-4.0, 6.0])
    rises = [times[f"fb_rise{cycle}"] - pump.LOCK_REF_DELAY - cycle * PERIOD for cycle in range(pump.FB_CYCLES)]
    assert rises == pytest.approx([-4e-12, -4e-12, 6e-12, 6e-12], abs=1e-18)
    assert times["fb_low1"] - times["fb_rise1"] == pytest.approx(PERIOD / 2 + pump.LOCK_EDGE)
    with pytest.raises(MeasurementError):
        pump.fb_edges([1.0, 2.0, 3.0, 4.0])


def test_run_charges_reads_each_delay(monkeypatch, tmp_path):
    wave = lock_cycles([-3e-12, -3e-12, 13e-12, 13e-12], 1.4, 1.1)
    decks = {}

    def run_deck(text, name, folder, **kwargs):
        decks[name] = text
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)
    env = {"vdd": 0.7, "dir": str(tmp_path), "header": "/run/h.sp", "netlist": "/run/n.sp"}
    points = pump.run_charges(env, "pump_charge_test", 16, 0.33, (-5.0, 11.0), {"vctrl": 0.33, "up": 0.0})
    assert [delay for delay, _, _ in points] == [-5.0, 11.0]
    assert [pin for _, pin, _ in points] == pytest.approx([-3.0, 13.0], abs=1.1)
    assert points[1][2] == pytest.approx(0.3, abs=5e-3)
    text = spice.expand(decks["pump_charge_test"])
    assert ".nodeset v(up)=0" in text and ".param fb_rise2 = 8.511e-09" in text
    assert ".param icp_bit4 = 1" in text and ".param icp_bit0 = 0" in text


def test_run_charges_fails_on_a_missing_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    env = {"vdd": 0.7, "dir": str(tmp_path), "header": "/run/h.sp", "netlist": "/run/n.sp"}
    with pytest.raises(SimulationError):
        pump.run_charges(env, "pump_charge_test", 16, 0.33, (-5.0, 11.0))


def test_run_charges_fails_on_a_garbled_wave(monkeypatch, tmp_path):
    (tmp_path / "pump_charge_test.txt").write_text("0 0.1 0 0.2 0 x\n")
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    env = {"vdd": 0.7, "dir": str(tmp_path), "header": "/run/h.sp", "netlist": "/run/n.sp"}
    with pytest.raises(SimulationError):
        pump.run_charges(env, "pump_charge_test", 16, 0.33, (-5.0, 11.0))


# a run that stops at an fb edge

def stepped_on(monkeypatch, tmp_path, logs):
    """Run run_stepped on a stand-in ngspice that fails with each log in turn, then runs."""
    asked = []

    def run_deck(text, name, folder, **kwargs):
        asked.append(text)
        if len(asked) <= len(logs):
            (tmp_path / f"{name}.log").write_text(logs[len(asked) - 1])
            raise SimulationError(f"{name}: ngspice exited with 1")
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    delays = pump.run_stepped(lambda delays: " ".join(f"{delay:.2f}" for delay in delays) + "\n.control\n",
                              [-25.0, 3.0], "pump_charge_test", tmp_path)
    return delays, asked


def test_run_stepped_moves_fb_once_when_no_step_is_found(monkeypatch, tmp_path):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 6.475e-09, timestep = 2.5e-24\n"
    delays, asked = stepped_on(monkeypatch, tmp_path, [stop])
    assert delays == pytest.approx([-25.0 + pump.RETRY_SHIFT_PS, 3.0 + pump.RETRY_SHIFT_PS])
    assert asked[0].startswith("-25.00 3.00") and asked[1].startswith("-24.95 3.05")


@pytest.mark.parametrize("logs", [
    ["Error on line 12 : unknown subckt\n"],
    ["Timestep too small; time = 6.475e-09\n", "Timestep too small; time = 6.48e-09\n"],
])
def test_run_stepped_fails_on_any_other_error_or_a_second_stop(monkeypatch, tmp_path, logs):
    with pytest.raises(SimulationError):
        stepped_on(monkeypatch, tmp_path, logs)


# first comparisons at the screen's step

def first_on(monkeypatch, tmp_path, fails):
    """Run run_first on a stand-in ngspice that fails with a log while a deck's step is in fails."""
    asked = []

    def run_deck(text, name, folder, **kwargs):
        step = re.search(r"^\.param max_step = (\S+)$", text, re.M).group(1)
        asked.append(step)
        if step in fails:
            (tmp_path / f"{name}.log").write_text(fails[step])
            raise SimulationError(f"{name}: ngspice exited with 1")
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: lock_cycles([5e-12], 1.3, 1.1))
    env = {"vdd": 0.7, "dir": str(tmp_path), "header": "/run/h.sp", "netlist": "/run/n.sp"}
    return pump.run_first(env, "pump_first_test", 16, 0.33, 5.0), asked


def test_run_first_reads_the_first_comparison_at_the_screen_step(monkeypatch, tmp_path):
    (delay, pin, charge), asked = first_on(monkeypatch, tmp_path, {})
    assert asked == ["5e-12"]
    assert delay == 5.0 and pin == pytest.approx(5.0, abs=1.1)

    # up less down, and the stray charge in the first cycle
    assert charge == pytest.approx(1.3 - 1.1 + 1.0, abs=0.02)


def test_run_first_runs_again_at_the_lock_step_where_no_step_is_found(monkeypatch, tmp_path):
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1.27e-10, timestep = 1.25e-23\n"
    (delay, _, charge), asked = first_on(monkeypatch, tmp_path, {"5e-12": stop})
    assert asked == ["5e-12", "5e-12", "2e-12"]
    assert delay == 5.0 and charge == pytest.approx(1.2, abs=0.02)


def test_run_first_fails_on_any_other_error_or_a_stop_at_both_steps(monkeypatch, tmp_path):
    with pytest.raises(SimulationError):
        first_on(monkeypatch, tmp_path, {"5e-12": "Error on line 12 : unknown subckt\n"})
    stop = "Timestep too small; time = 1.27e-10\n"
    with pytest.raises(SimulationError):
        first_on(monkeypatch, tmp_path, {"5e-12": stop, "2e-12": stop})


def test_spur_deck_starts_in_lock_with_the_chosen_codes():
    env = {"vdd": 0.7, "header": "/run/h.sp", "netlist": "/run/n.sp"}
    text = spice.expand(pump.spur_deck(env, "pump_spur", 14, 3, 0.3224, -14.2))
    assert ".ic v(vctrl)=0.3224 v(xlpf.c1)=0.3224" in text
    assert ".param rs_bit0 = 1" in text and ".param rs_bit1 = 1" in text and ".param icp_bit1 = 1" in text
    assert f".param fb_delay = {pump.LOCK_REF_DELAY - 14.2e-12!r}" in text
    assert "Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf" in text and "Vhold hold 0 0" in text
    assert "Rrs refs ref 50" in text and "wrdata {$run}.txt v(ref) v(fb) v(vctrl)" in text


@pytest.mark.parametrize("order", [1, -1])
def test_zero_offset_interpolates_between_the_points_around_it(order):
    # charges of a nominal run at tt, which bend a little with the delay
    points = [(-5.0, -0.3407), (9.98, 0.1258), (25.0, 0.5654)][::order]
    found, slope = pump.zero_offset(points)
    assert found == pytest.approx(-5.0 + 0.3407 * 14.98 / 0.4665, abs=1e-9)
    assert slope == pytest.approx(0.4665 / 14.98, rel=1e-9)


@pytest.mark.parametrize("offsets, margin, seeds", [
    ({1: 4.0, 2: -13.5, 3: 12.0, 4: -9.0}, 2.5, [2, 3]),
    ({1: 12.0, 2: 4.0, 3: -13.5, 4: -9.0}, 2.5, [3, 1]),
    ({1: -9.0, 2: 14.0, 3: 4.0}, 2.5, [2]),
    ({1: -9.0, 2: 14.0, 3: 4.0}, 5.0, [2, 1]),
])
def test_near_worst_takes_the_seeds_close_to_the_worst_either_way(offsets, margin, seeds):
    assert pump.near_worst(offsets, margin) == seeds


def test_corner_ring_starts_a_run_without_an_operating_point_from_the_reference(monkeypatch, tmp_path):
    env = {"vdd": 0.7, "temp": -40.0, "dir": str(tmp_path), "header": "/h.sp", "netlist": "/n.sp",
           "res_scale": 1.2, "cap_scale": 1.2}
    references, decks = [], []

    def reference_state(run_env, temp, level, name):
        references.append((temp, level, name))
        return {"vctrl": 0.351, "xvco.x": 0.3916, "op": 0.66, "xdiv8.ck": 0.0}

    def run_deck(text, name, folder, **kwargs):
        decks.append(text)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise SimulationError(f"{name}: ngspice exited with 1")
        time = np.arange(0, 1.6e-9, 0.5e-12)
        np.savetxt(folder / f"{name}_0.35.txt", np.column_stack([time, 0.35 + 0.3 * np.sin(2 * np.pi * 4.2e9 * time)]))
        return ""

    monkeypatch.setattr(pump.vco, "reference_state", reference_state)
    monkeypatch.setattr(spice, "run_deck", run_deck)
    ring = pump.CornerRing(env, 0.35)
    assert ring.frequency(10, 0.35) == pytest.approx(4.2e9, rel=1e-3)
    assert references == [(-40.0, 0.35, "pump_ring_reference")]
    assert ".nodeset" not in decks[0] and ".nodeset v(vctrl)=0.351 v(xvco.x)=0.3916\n" in decks[1]

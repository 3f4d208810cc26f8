"""Stopped reference bench measurement tests"""
import re

import numpy as np
import pytest

from bench import refloss, spice
from bench.measure import MeasurementError
from bench.spice import SimulationError

VDD = 0.7
PERIOD = 1 / refloss.FREF
STEP = 5e-12
LAST = refloss.last_rise(PERIOD)
STOP = LAST + refloss.AFTER_PERIODS * PERIOD + refloss.RUN_MARGIN


def square(time, rises, width):
    """Logic wave high for width after each rise, with 20 ps edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.interp(time, [rise - 10e-12, rise + 10e-12, rise + width - 10e-12,
                                                 rise + width + 10e-12], [0, VDD, VDD, 0], left=0, right=0))
    return wave


def stopped(move=5e-3, width=2e-9, held=False, sign=-1.0, drift_before=0.0):
    """Waves of a run in which C1 moves by move while dn is held for width after the stop."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    ref_rises = [PERIOD / 2 + k * PERIOD for k in range(refloss.LOCK_EDGES)]
    fb_rises = list(np.arange(PERIOD / 2, STOP, PERIOD))
    dn_rise = LAST + PERIOD
    dn_width = STOP + PERIOD if held else width
    c1 = 0.35 + drift_before * np.clip(time / LAST, 0, 1)
    c1 = c1 + sign * move * np.clip((time - dn_rise) / width, 0, 1)
    return {"time": time, "ref": square(time, ref_rises, PERIOD / 2), "fb": square(time, fb_rises, PERIOD / 2),
            "dn": square(time, ref_rises, 60e-12) + square(time, [dn_rise], dn_width), "c1": c1}


def write_wave(path, wave):
    """A wrdata file of the wave, time repeated before each vector."""
    columns = []
    for name in ("ref", "fb", "dn", "c1"):
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


# the move of C1 and dn's width

@pytest.mark.parametrize("move", [3e-3, 6e-3, 12e-3])
def test_judge_gives_the_move_of_c1(move):
    found, width, cut = refloss.judge(stopped(move=move), VDD, PERIOD)
    assert found == pytest.approx(move, rel=1e-3)
    assert cut


def test_judge_gives_a_rise_of_c1_as_a_move():
    found, _, _ = refloss.judge(stopped(move=4e-3, sign=+1.0), VDD, PERIOD)
    assert found == pytest.approx(4e-3, rel=1e-3)


def test_judge_counts_from_the_last_reference_edge():
    found, _, _ = refloss.judge(stopped(move=4e-3, drift_before=10e-3), VDD, PERIOD)
    assert found == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("width", [1.0e-9, 2.02e-9])
def test_judge_gives_the_width_of_dn_after_the_stop(width):
    _, found, cut = refloss.judge(stopped(width=width), VDD, PERIOD)
    assert found == pytest.approx(width, abs=1e-12)
    assert cut


def test_judge_reports_dn_held_to_the_end():
    _, found, cut = refloss.judge(stopped(held=True), VDD, PERIOD)
    assert not cut
    assert found == pytest.approx(STOP - (LAST + PERIOD), abs=STEP)


def test_judge_fails_without_a_dn_pulse_after_the_stop():
    wave = stopped()
    wave["dn"] = square(wave["time"], [PERIOD / 2 + k * PERIOD for k in range(refloss.LOCK_EDGES)], 60e-12)
    with pytest.raises(MeasurementError):
        refloss.judge(wave, VDD, PERIOD)


def test_judge_fails_on_an_extra_reference_edge():
    wave = stopped()
    wave["ref"] = np.maximum(wave["ref"], square(wave["time"], [LAST + 2 * PERIOD], PERIOD / 2))
    with pytest.raises(MeasurementError):
        refloss.judge(wave, VDD, PERIOD)


def test_judge_fails_on_a_run_that_ends_early():
    wave = stopped()
    keep = wave["time"] < LAST + 2 * PERIOD
    with pytest.raises(MeasurementError):
        refloss.judge({name: values[keep] for name, values in wave.items()}, VDD, PERIOD)


# the worse of the two stops

@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worse_picks_the_larger_move_in_either_order(order):
    results = {order[0]: (4e-3, 2.0e-9, True), order[1]: (8e-3, 2.1e-9, True)}
    assert refloss.worse(results) == order[1]
    assert refloss.worse(dict(reversed(list(results.items())))) == order[1]


def test_worse_fails_on_a_value_that_is_not_finite():
    with pytest.raises(MeasurementError):
        refloss.worse({"low": (np.nan, 2e-9, True), "high": (4e-3, 2e-9, True)})


def test_worse_fails_without_cases():
    with pytest.raises(MeasurementError):
        refloss.worse({})


# reading the runs

def test_read_case_reads_a_written_run(tmp_path):
    wave = stopped(move=5e-3)
    write_wave(tmp_path / "run.txt", wave)
    found, _, _ = refloss.judge(refloss.read_case(tmp_path / "run.txt"), VDD, PERIOD)
    assert found == pytest.approx(5e-3, rel=1e-3)


def test_read_case_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        refloss.read_case(tmp_path / "none.txt")


def test_read_case_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "run.txt").write_text("time ref fb\n0 0.1 x\n")
    with pytest.raises(SimulationError):
        refloss.read_case(tmp_path / "run.txt")


def test_read_case_fails_on_missing_columns(tmp_path):
    wave = stopped()
    np.savetxt(tmp_path / "run.txt", np.column_stack([wave["time"], wave["ref"], wave["time"], wave["fb"]]))
    with pytest.raises(SimulationError):
        refloss.read_case(tmp_path / "run.txt")


def test_read_case_fails_on_time_that_goes_back(tmp_path):
    wave = stopped()
    wave["time"] = wave["time"][::-1].copy()
    write_wave(tmp_path / "run.txt", wave)
    with pytest.raises(MeasurementError):
        refloss.read_case(tmp_path / "run.txt")


# the decks

@pytest.mark.parametrize("level, final", [("low", "0"), ("high", "{vdd}")])
def test_reference_stops_at_its_level(level, final):
    times, stop_level = refloss.reference_edges(PERIOD, level)
    assert stop_level == final
    rises = sorted(float(times[f"rise{k}"]) for k in range(refloss.LOCK_EDGES))
    assert rises[-1] + refloss.EDGE / 2 == pytest.approx(refloss.last_rise(PERIOD), abs=1e-15)
    assert np.diff(rises) == pytest.approx([PERIOD] * (refloss.LOCK_EDGES - 1), abs=1e-15)
    assert len(times) == 4 * refloss.LOCK_EDGES


def test_reference_source_ends_at_the_stop_level():
    env = {"header": "/run/h.sp", "netlist": "/run/n.sp"}
    text = spice.expand(refloss.deck(env, "high", 16, 1, 0.33, "run"))
    source = re.search(r"^Vrs refs 0 pwl\((.*?)\)$", text.replace("\n+ ", " "), re.M | re.S).group(1).split()
    assert source[-2:] == ["{low3}", "{stop_level}"] and ".param stop_level = {vdd}" in text
    rises = sum(1 for before, after in zip(source[1::2], source[3::2]) if before == "0" and after == "{vdd}")
    assert rises == refloss.LOCK_EDGES


def test_deck_arms_the_detector_after_the_operating_point():
    env = {"header": "/run/h.sp", "netlist": "/run/n.sp"}
    text = spice.expand(refloss.deck(env, "low", 16, 1, 0.33, "run"))
    assert "Xpfd vdd 0 ref fb en up upb dn dnb inwin arm pfd" in text
    assert "Varm arm 0 pwl(0 0 {arm_rise} 0 {arm_top} {vdd})" in text
    assert f".param arm_rise = {refloss.ARM_RISE:.4e}" in text
    assert "Vic4 ic4 0 {vdd*icp_bit4}" in text and ".param icp_bit4 = 1" in text and ".param icp_bit0 = 0" in text
    assert "Vrs0 rs0 0 {vdd*rs_bit0}" in text and ".param rs_bit0 = 1" in text
    assert ".ic v(vctrl)=0.33000 v(xlpf.c1)=0.33000" in text


# the whole bench

def test_main_prints_the_worse_case(monkeypatch, tmp_path, capsys):
    for name, value in {"CORNER": "tt", "VDD": str(VDD), "TEMP": "25", "RES_SCALE": "1", "CAP_SCALE": "1",
                        "FREF_MHZ": "312.5", "HEADER": "h.sp", "NETLIST": "n.sp", "DIR": str(tmp_path)}.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    waves = {"refloss_low": stopped(move=3e-3, width=1.9e-9), "refloss_high": stopped(move=7e-3, width=2.1e-9)}

    def run_deck(text, name, folder, **kwargs):
        write_wave(tmp_path / f"{name}.txt", waves[name])
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    refloss.main()
    out = capsys.readouterr().out
    assert "c1_move_mv = 7.000" in out
    assert "dn_width_ps = 2100.0" in out


def test_main_fails_on_a_missing_run(monkeypatch, tmp_path):
    for name, value in {"CORNER": "tt", "VDD": str(VDD), "TEMP": "25", "RES_SCALE": "1", "CAP_SCALE": "1",
                        "FREF_MHZ": "312.5", "HEADER": "h.sp", "NETLIST": "n.sp", "DIR": str(tmp_path)}.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(SimulationError):
        refloss.main()

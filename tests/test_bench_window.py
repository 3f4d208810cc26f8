"""Detector window bench measurement tests"""
import re
import threading

import numpy as np
import pytest

from bench import measure, spice, window
from bench.measure import MeasurementError
from bench.spice import SimulationError

VDD = 0.7
STEP = 1e-12
ENV = {"corner": "tt", "vdd": VDD, "dir": "/run", "header": "/run/h.sp", "netlist": "/run/n.sp"}


def step_up(time, at, edge=30e-12):
    """Logic step crossing vdd/2 at the given time."""
    return np.interp(time, [at - edge / 2, at + edge / 2], [0.0, VDD])


def comparison(ref_at, fb_at, flag, charge, pulse=(0.4e-9, 0.5e-9)):
    """Pin waves of one comparison, with the charge delivered as a square current pulse."""
    time = np.arange(0, window.STOP * 1e-9 + STEP / 2, STEP)
    current = np.where((time >= pulse[0]) & (time < pulse[1]), charge / (pulse[1] - pulse[0]), 0.0)

    # put a charge before CHARGE_FROM that the sum must leave out
    current[(time >= 0.05e-9) & (time < 0.15e-9)] = 1e-4
    return {"time": time, "ref": step_up(time, ref_at), "fb": step_up(time, fb_at),
            "inwin": np.full_like(time, flag * VDD), "i": current}


def compare_on(monkeypatch, wave):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)
    return window.compare(ENV, "window_test", 0.0, 0.35)


# one comparison

@pytest.mark.parametrize("ref_at, fb_at, pin_ps", [(0.32e-9, 0.337e-9, 17.0), (0.351e-9, 0.32e-9, -31.0)])
def test_compare_times_feedback_after_reference(monkeypatch, ref_at, fb_at, pin_ps):
    pin, inside, charge = compare_on(monkeypatch, comparison(ref_at, fb_at, 1.0, 3e-15))
    assert pin == pytest.approx(pin_ps, abs=1e-6)


@pytest.mark.parametrize("flag, expected", [(0.98, True), (0.03, False)])
def test_compare_reads_the_flag(monkeypatch, flag, expected):
    _, inside, _ = compare_on(monkeypatch, comparison(0.32e-9, 0.33e-9, flag, 1e-15))
    assert inside is expected


@pytest.mark.parametrize("charge", [2.5e-15, -1.25e-15])
def test_compare_sums_the_charge_after_the_edges(monkeypatch, charge):
    _, _, charge_fc = compare_on(monkeypatch, comparison(0.32e-9, 0.33e-9, 1.0, charge))
    assert charge_fc == pytest.approx(charge * 1e15, abs=1e-3)


def test_compare_fails_on_a_flag_between_levels(monkeypatch):
    with pytest.raises(MeasurementError):
        compare_on(monkeypatch, comparison(0.32e-9, 0.33e-9, 0.5, 1e-15))


def test_compare_fails_on_a_second_reference_edge(monkeypatch):
    wave = comparison(0.32e-9, 0.33e-9, 1.0, 1e-15)
    time = wave["time"]
    wave["ref"] = np.minimum(wave["ref"], VDD - step_up(time, 0.6e-9)) + step_up(time, 0.7e-9)
    with pytest.raises(MeasurementError):
        compare_on(monkeypatch, wave)


def test_compare_fails_without_a_feedback_edge(monkeypatch):
    wave = comparison(0.32e-9, 0.33e-9, 1.0, 1e-15)
    wave["fb"][:] = 0.0
    with pytest.raises(MeasurementError):
        compare_on(monkeypatch, wave)


def test_compare_fails_on_a_garbled_wave(monkeypatch):
    wave = comparison(0.32e-9, 0.33e-9, 1.0, 1e-15)
    wave["ref"][500] = np.nan
    with pytest.raises(MeasurementError):
        compare_on(monkeypatch, wave)


def test_compare_starts_from_the_shared_operating_point(monkeypatch):
    texts = []
    monkeypatch.setattr(spice, "run_deck", lambda text, *args, **kwargs: texts.append(text) or "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: comparison(0.3e-9, 0.32e-9, 1.0, 1e-15))
    window.compare(ENV, "window_test", 20.0, 0.35, {"xpfd.a": 0.3125, "vctrl": 0.35})
    window.compare(ENV, "window_test", 20.0, 0.35)
    nodesets = [line for line in texts[0].splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(vctrl)=0.35 v(xpfd.a)=0.3125"]
    assert texts[0].index(".nodeset") < texts[0].index(".control")
    assert ".nodeset" not in texts[1]


# bisection on a stand-in detector

class Detector:
    """Window of lead_ps and lag_ps at the pins, a pin skew, and a charge linear in the pin offset."""

    def __init__(self, lead_ps, lag_ps, skew_ps=0.0, zero_ps=0.0, gain_fc_per_ps=0.034):
        self.lead_ps, self.lag_ps, self.skew_ps = lead_ps, lag_ps, skew_ps
        self.zero_ps, self.gain = zero_ps, gain_fc_per_ps
        self.offsets = []
        self.lock = threading.Lock()

    def compare(self, env, name, offset_ps, level, start=None):
        assert start in (None, {"xpfd.a": 0.3})
        with self.lock:
            self.offsets.append(offset_ps)
        pin_ps = offset_ps + self.skew_ps
        inside = -self.lag_ps <= pin_ps <= self.lead_ps
        return pin_ps, inside, self.gain * (pin_ps - self.zero_ps)


@pytest.mark.parametrize("sign, bound", [(+1, 37.3), (-1, 81.6)])
def test_search_finds_the_edge_of_the_window(monkeypatch, sign, bound):
    detector = Detector(lead_ps=37.3, lag_ps=81.6)
    monkeypatch.setattr(window, "compare", detector.compare)
    points = []
    best = window.search(ENV, sign, 0.35, points)
    print(f"sign {sign:+d}: {best:+.2f} ps after {len(points)} steps")

    # six halvings of 64 ps leave 1 ps, and a window past 64 ps takes 64 ps itself and six more above it
    assert sign * best <= bound
    assert sign * best > bound - window.SPAN_PS / 2 ** window.STEPS
    assert len(points) == (window.STEPS if bound < window.SPAN_PS else 2 * window.STEPS + 1)
    assert all(np.sign(o) == sign for o in detector.offsets)
    assert max(abs(o) for o in detector.offsets) < 2 * window.SPAN_PS


def test_search_fails_when_the_window_outgrows_the_sweep(monkeypatch):
    monkeypatch.setattr(window, "compare", Detector(lead_ps=200.0, lag_ps=200.0).compare)
    with pytest.raises(MeasurementError):
        window.search(ENV, +1, 0.35, [])


@pytest.mark.parametrize("bound", [63.7, 64.4])
def test_search_crosses_into_the_upper_span(monkeypatch, bound):
    monkeypatch.setattr(window, "compare", Detector(lead_ps=bound, lag_ps=bound).compare)
    best = window.search(ENV, +1, 0.35, [])
    print(f"window {bound} ps: found {best:.2f} ps")
    assert bound - 1 < best <= bound


def test_search_gives_none_when_every_step_is_outside(monkeypatch):
    monkeypatch.setattr(window, "compare", Detector(lead_ps=0.5, lag_ps=0.5).compare)
    assert window.search(ENV, +1, 0.35, []) is None


# whole bench on a stand-in detector

def run_main(monkeypatch, capsys, detector):
    monkeypatch.setattr(spice, "corner_from_env", lambda: ENV)
    monkeypatch.setattr(window, "compare", detector.compare)
    monkeypatch.setattr(window, "start_state", lambda env, level: {"xpfd.a": 0.3})
    window.main()
    output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("lead, lag", [(37.3, 81.6), (81.6, 37.3)])
def test_main_reports_each_side_and_the_wider(monkeypatch, capsys, lead, lag):
    figures = run_main(monkeypatch, capsys, Detector(lead, lag))
    print(f"lead {figures['inwin_lead_ps']:.2f} ps, lag {figures['inwin_lag_ps']:.2f} ps")
    assert lead - 1 < figures["inwin_lead_ps"] <= lead
    assert lag - 1 < figures["inwin_lag_ps"] <= lag
    assert figures["inwin_ps"] == pytest.approx(max(figures["inwin_lead_ps"], figures["inwin_lag_ps"]))


def test_main_fits_the_zero_of_the_charge(monkeypatch, capsys):
    figures = run_main(monkeypatch, capsys, Detector(37.3, 81.6, skew_ps=2.5, zero_ps=-4.2))
    assert figures["zero_charge_ps"] == pytest.approx(-4.2, abs=0.01)


def test_main_fails_when_the_charge_falls_with_the_delay(monkeypatch, capsys):
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, Detector(37.3, 81.6, gain_fc_per_ps=-0.034))


def test_main_fails_when_equal_edges_fall_outside(monkeypatch, capsys):
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, Detector(37.3, 81.6, skew_ps=90.0))


def test_main_turns_a_failed_comparison_into_a_simulation_error(monkeypatch, capsys):
    def ambiguous(env, name, offset_ps, level, start=None):
        raise measure.MeasurementError(f"{name}: inwin sits at 0.50 of vdd")

    detector = Detector(37.3, 81.6)
    detector.compare = ambiguous
    with pytest.raises(SimulationError):
        run_main(monkeypatch, capsys, detector)


# the deck

@pytest.mark.parametrize("offset_ps, ref_rise, fb_rise", [(+16.0, "0.30000n", "0.31600n"),
                                                          (-8.0, "0.30800n", "0.30000n")])
def test_deck_delays_the_later_source_by_the_offset(offset_ps, ref_rise, fb_rise):
    text = spice.expand(window.deck(ENV, "window_test", offset_ps, 0.35))
    assert f".param ref_rise = {ref_rise}" in text and f".param fb_rise = {fb_rise}" in text
    assert "Vrs refs 0 PWL(0 0 {ref_rise} 0 {ref_top} {vdd})" in text and "Rrs refs ref 50" in text
    assert ".param vic4 = 0.7" in text and ".param vic1 = 0.0" in text and ".param level = 0.35" in text

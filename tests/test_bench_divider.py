"""Converter and divider bench measurement tests"""
import pathlib
import re

import numpy as np
import pytest

from bench import divider, nodeset, spice
from bench.measure import MeasurementError
from bench.spice import SimulationError

VDD = 0.7
ENV = {"corner": "tt", "vdd": VDD, "dir": "/run", "header": "/h.sp", "netlist": "/n.sp"}


def divided(f_in_ghz, division, first_period=None, count=4, step=1e-12):
    """Divider output rising near 0.5 ns and then every division input periods, the first gap optionally odd."""
    period = division / (f_in_ghz * 1e9)
    edges = [0.5e-9 + (first_period or period)]
    edges += [edges[0] + k * period for k in range(1, count)]
    time = np.arange(0, edges[-1] + period / 2, step)
    corners_t, corners_v = [0.0, 0.5e-9, 0.51e-9], [0.0, 0.0, VDD]
    for mid in edges:
        corners_t += [mid - period / 2 - 5e-12, mid - period / 2 + 5e-12, mid - 5e-12, mid + 5e-12]
        corners_v += [VDD, 0.0, 0.0, VDD]
    return {"time": time, "fb": np.interp(time, corners_t, corners_v)}


def follows_on(monkeypatch, wave, f_in_ghz):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)
    return divider.follows(ENV, pathlib.Path("/run"), f_in_ghz, 0.45, 0.1, 0)


# division of one run

@pytest.mark.parametrize("division, expected", [
    (16.0, True),
    (16.07, True),    # 0.44 % off
    (15.9, False),    # 0.63 % off
    (16.1, False),
    (15.0, False),
    (32.0, False),
])
def test_follows_judges_the_division(monkeypatch, division, expected):
    ok, ratio = follows_on(monkeypatch, divided(7.3, division), 7.3)
    print(f"division {division}: measured {ratio:.4f}, {'follows' if ok else 'fails'}")
    assert ratio == pytest.approx(division, rel=1e-6)
    assert bool(ok) == expected


def test_follows_judges_only_the_last_edges(monkeypatch):
    ok, ratio = follows_on(monkeypatch, divided(7.3, 16.0, first_period=9 / 7.3e9), 7.3)
    assert bool(ok)
    assert ratio == pytest.approx(16.0, rel=1e-6)


def test_follows_without_enough_edges_fails(monkeypatch):
    wave = divided(7.3, 16.0, count=1)
    assert follows_on(monkeypatch, wave, 7.3) == (False, None)


def test_follows_fails_on_a_garbled_wave(monkeypatch):
    wave = divided(7.3, 16.0)
    wave["fb"][100] = np.nan
    with pytest.raises(MeasurementError):
        follows_on(monkeypatch, wave, 7.3)


# ring frequency and swing

def test_ring_fmax_reads_frequency_and_swing(monkeypatch):
    time = np.arange(0, divider.RING_STOP_NS * 1e-9, 0.5e-12)
    phase = 2 * np.pi * 6.2e9 * time
    wave = {"time": time,
            "ck": VDD / 2 + 0.35 * np.sin(phase),
            "op": 0.45 + 0.12 * np.sin(phase),
            "on": 0.45 - 0.12 * np.sin(phase)}

    # swing wider before RING_SETTLE_NS, which the reading must leave out
    early = time < divider.RING_SETTLE_NS * 1e-9 - 0.1e-9
    wave["op"][early] = 0.7
    wave["on"][early] = 0.0
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)
    ghz, common, amplitude = divider.ring_fmax(ENV, pathlib.Path("/run"))
    assert ghz == pytest.approx(6.2, rel=1e-5)
    assert common == pytest.approx(0.45, abs=1e-4)
    assert amplitude == pytest.approx(0.12, abs=1e-4)


def test_ring_fmax_fails_on_a_ring_whose_ports_decay(monkeypatch):
    # ck toggles at full swing while op and on lose half their swing after RING_SETTLE_NS
    time = np.arange(0, divider.RING_STOP_NS * 1e-9, 0.5e-12)
    phase = 2 * np.pi * 6.2e9 * time
    fading = 0.12 * np.exp(-time / 3e-9) * np.sin(phase)
    wave = {"time": time, "ck": VDD / 2 + 0.35 * np.sin(phase), "op": 0.45 + fading, "on": 0.45 - fading}
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)
    with pytest.raises(SimulationError, match="moves from"):
        divider.ring_fmax(ENV, pathlib.Path("/run"))


def test_ring_fmax_fails_on_a_dead_ring(monkeypatch):
    time = np.arange(0, divider.RING_STOP_NS * 1e-9, 0.5e-12)
    flat = np.full_like(time, 0.45)
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: {"time": time, "ck": flat, "op": flat, "on": flat})
    with pytest.raises(SimulationError):
        divider.ring_fmax(ENV, pathlib.Path("/run"))


# bisection on a stand-in divider

def run_main(monkeypatch, capsys, limit_ratio, ring_ghz=6.0):
    tried = []

    def follows(env, folder, f_in, common, amplitude, index, voltages=None):
        assert voltages == {"fb": 0.0}
        tried.append(f_in / ring_ghz)
        ok = f_in <= limit_ratio * ring_ghz
        return ok, 16.0 if ok else 17.0

    monkeypatch.setattr(spice, "corner_from_env", lambda: ENV)
    monkeypatch.setattr(divider, "ring_fmax", lambda env, folder: (ring_ghz, 0.45, 0.1))
    monkeypatch.setattr(divider, "follows", follows)
    monkeypatch.setattr(nodeset, "operating_point", lambda text, name, folder: {"fb": 0.0})
    divider.main()
    output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}, tried


@pytest.mark.parametrize("limit, low, high", [(2.71, 1.0, 4.5), (1.03, 1.0, 4.5), (0.63, 0.0, 1.0),
                                               (4.49, 1.0, 4.5)])
def test_main_bisects_to_the_highest_following_input(monkeypatch, capsys, limit, low, high):
    figures, tried = run_main(monkeypatch, capsys, limit)
    resolution = (high - low) / 2 ** (divider.STEPS - 1)
    print(f"limit {limit}: fmax_ratio {figures['fmax_ratio']:.4f} after {len(tried)} runs, {tried}")
    assert limit - resolution < figures["fmax_ratio"] <= limit
    assert figures["fmax_ghz"] == pytest.approx(6.0 * figures["fmax_ratio"], rel=1e-3)
    assert figures["ring_fmax_ghz"] == pytest.approx(6.0)


@pytest.mark.parametrize("limit", [2.71, 4.49, 1.2])
def test_main_leaves_out_the_bottom_once_a_higher_input_follows(monkeypatch, capsys, limit):
    _, tried = run_main(monkeypatch, capsys, limit)
    assert len(tried) == divider.STEPS - 1
    assert divider.BRACKET[0] not in tried


@pytest.mark.parametrize("limit, runs", [(1.03, 1), (0.63, divider.STEPS)])
def test_main_tries_the_bottom_when_nothing_above_it_follows(monkeypatch, capsys, limit, runs):
    _, tried = run_main(monkeypatch, capsys, limit)
    assert tried[divider.STEPS - 1] == divider.BRACKET[0]
    assert len(tried) == divider.STEPS - 1 + runs
    assert all(ratio < 1.0 for ratio in tried[divider.STEPS:])


def test_main_keeps_the_bisection_grid_of_the_wider_bracket(monkeypatch, capsys):
    # the bracket of 1 to 8 with one more step tried 4.5 first and then the same ratios
    _, tried = run_main(monkeypatch, capsys, 2.2)
    assert tried[:4] == [2.75, 1.875, 2.3125, 2.09375]


def test_main_reports_zero_when_nothing_follows(monkeypatch, capsys):
    figures, _ = run_main(monkeypatch, capsys, 0.0)
    assert figures["fmax_ratio"] == 0.0


# ring deck

def test_ring_deck_drives_band_15_with_vctrl_at_the_supply():
    deck = spice.expand(divider.ring_deck(ENV, "{vdd}"))
    print(deck)
    assert re.search(r"^\.param band = 15$", deck, re.M)
    assert re.search(r"^\.param level = \{vdd\}$", deck, re.M)
    assert re.search(r"^Vc vc 0 \{level\}$", deck, re.M)
    assert re.search(r"^Rc vc vctrl ", deck, re.M)
    assert re.search(r"^wrdata \{\$run\}\.txt v\(ck\) v\(op\) v\(on\)$", deck, re.M)
    bands = re.findall(r"^Vc(\d+) c(\d+) 0 \{band < (\d+) \? vdd : 0\}$", deck, re.M)
    assert sorted(bands, key=lambda band: int(band[0])) == [(str(unit),) * 3 for unit in range(1, 16)]


# chain deck

@pytest.mark.parametrize("f_in", [8.36, 18.4, 37.6])
def test_chain_deck_ends_a_few_periods_after_the_judged_edges(f_in):
    deck = spice.expand(divider.chain_deck(ENV, f_in, 0.56, 0.076, "divider_0"))
    assert re.search(r"^\.tran \{t_step\} \{t_stop\} 0 \{t_max\}$", deck, re.M)
    stop_ns = float(re.search(r"^\.param t_stop = (\S+)$", deck, re.M).group(1)) * 1e9
    periods = (stop_ns - divider.RELEASE_NS) * f_in
    print(f"{f_in} GHz: stop {stop_ns} ns, {periods:.1f} input periods after the release")

    # the first divided edge comes about 16 input periods after the release
    assert 16 * divider.FB_EDGES + 3 < periods < 16 * divider.FB_EDGES + 6


@pytest.mark.parametrize("f_in, t_max_ps", [(8.36, 2.0), (18.4, 2.0), (22.807, 1.75), (37.6, 1.06)])
def test_chain_deck_steps_a_25th_of_the_input_period_up_to_2_ps(f_in, t_max_ps):
    deck = spice.expand(divider.chain_deck(ENV, f_in, 0.56, 0.076, "divider_0"))
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", deck, re.M))
    assert float(params["t_max"]) == pytest.approx(t_max_ps * 1e-12)
    assert float(params["t_step"]) == pytest.approx(t_max_ps * 0.5e-12, rel=1e-3)


def test_chain_deck_drives_the_pair_in_opposite_phase_at_the_input_frequency():
    deck = spice.expand(divider.chain_deck(ENV, 18.4, 0.56472, 0.07638, "divider_3"))
    params = dict(re.findall(r"^\.param (\w+) = (\S+)$", deck, re.M))
    assert float(params["common"]) == 0.5647 and float(params["amplitude"]) == 0.0764
    assert float(params["f_in"]) == 18.4e9
    assert "Vp sp 0 sin({common} {amplitude} {f_in} 0 0 90)" in deck
    assert "Vn sn 0 sin({common} {-amplitude} {f_in} 0 0 90)" in deck
    assert "set run = divider_3" in deck and "wrdata {$run}.txt v(fb)" in deck

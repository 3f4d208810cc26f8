"""Ring sustain bench tests"""
import numpy as np
import pytest

from bench import spice, sustain
from bench.sustain import SustainError

VDD = 0.7
ENV = {"corner": "tt", "vdd": VDD, "temp": 25.0, "res_scale": 1.0, "cap_scale": 1.0, "header": "/h.sp",
       "netlist": "/n.sp"}


def ring_run(ghz, swing, envelope=None, converter_every=1, stop=sustain.STOP, step=2e-12):
    """op, on and ck of a run: the pair swings swing (V, differential), ck rises every converter_every periods."""
    time = np.arange(0, stop + step / 2, step)
    shape = np.ones_like(time) if envelope is None else envelope(time)
    phase = 2 * np.pi * ghz * 1e9 * time
    pair = 0.5 * swing * shape * np.sin(phase)
    cycle = np.floor(phase / (2 * np.pi)).astype(int)
    high = (np.sin(phase) > 0) & (cycle % converter_every == 0)
    return {"time": time, "op": VDD - 0.16 + pair / 2, "on": VDD - 0.16 - pair / 2,
            "ck": np.where(high, VDD, 0.0)}


def reference_text(rows=None, first=sustain.FIRST_LINE):
    rows = rows if rows is not None else [(band, level, 300.0 + band, 5.0) for band, level in sustain.cases()]
    lines = [first, ",".join(sustain.COLUMNS)] + [f"{b},{v:.2f},{s:.3f},{f:.4f}" for b, v, s, f in rows]
    return "\n".join(lines) + "\n"


# the end of a run

def test_a_steady_ring_that_the_converter_follows():
    figures = sustain.last_window(ring_run(5.0, 0.30), VDD)
    assert figures["swing"] == pytest.approx(0.30, rel=1e-3)
    assert figures["frequency"] == pytest.approx(5.0e9, rel=1e-4)
    assert figures["edges_per_period"] == 1.0


def test_a_converter_that_drops_every_other_edge_gives_a_half():
    figures = sustain.last_window(ring_run(6.0, 0.30, converter_every=2), VDD)
    print(figures)
    assert figures["edges_per_period"] == pytest.approx(0.5, abs=0.1)


def test_a_converter_that_stops_gives_none():
    wave = ring_run(5.0, 0.30)
    wave["ck"][:] = VDD
    assert sustain.last_window(wave, VDD)["edges_per_period"] == 0.0


def test_the_swing_is_read_at_the_end_of_a_decaying_ring():
    # the pair loses its swing with a 4 ns time constant, so the last ns holds exp(-11/4) of the start
    figures = sustain.last_window(ring_run(5.0, 0.30, envelope=lambda t: np.exp(-t / 4e-9)), VDD)
    assert figures["swing"] == pytest.approx(0.30 * np.exp(-11 / 4), rel=0.03)


def test_a_slow_ring_is_judged_on_its_last_two_periods():
    figures = sustain.last_window(ring_run(1.5, 0.40), VDD)
    assert figures["frequency"] == pytest.approx(1.5e9, rel=1e-4)
    assert figures["edges_per_period"] == 1.0
    assert 2 / 1.5e9 <= figures["window"] < 3 / 1.5e9


def test_a_dead_ring_gives_no_period_and_no_edges():
    wave = ring_run(5.0, 0.30)
    wave["op"] = wave["on"] = np.full_like(wave["time"], VDD - 0.16)
    figures = sustain.last_window(wave, VDD)
    assert figures["frequency"] is None and figures["edges_per_period"] == 0.0 and figures["swing"] == 0.0


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_a_garbled_or_short_run_fails(garble):
    wave = ring_run(5.0, 0.30)
    if garble == "nan":
        wave["op"][-100] = np.nan
    else:
        wave = {name: values[:1000] for name, values in wave.items()}
    with pytest.raises(SustainError if garble == "short" else sustain.measure.MeasurementError):
        sustain.last_window(wave, VDD)


# the tt reference

def test_the_reference_is_read_per_case(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text(reference_text())
    swings = sustain.read_reference(path)
    assert swings[(15, 0.5)] == pytest.approx(0.315)
    assert swings[(0, 0.2)] == pytest.approx(0.300)
    assert len(swings) == len(sustain.cases())


def test_the_reference_round_trips(tmp_path):
    path = tmp_path / "reference.csv"
    results = {case: {"swing": 0.25 + 0.01 * case[0], "frequency": 4e9} for case in sustain.cases()}
    sustain.write_reference(results, path)
    assert path.read_text().splitlines()[0] == sustain.FIRST_LINE
    assert sustain.read_reference(path)[(10, 0.2)] == pytest.approx(0.35)


def test_the_committed_reference_holds_every_case():
    swings = sustain.read_reference()
    assert set(swings) == {sustain.key(*case) for case in sustain.cases()}


def test_a_missing_reference_fails(tmp_path):
    with pytest.raises(SustainError, match="--reference"):
        sustain.read_reference(tmp_path / "none.csv")


@pytest.mark.parametrize("text", [
    "",
    reference_text(first="band,vctrl_v,swing_mv,f_ghz"),
    reference_text().replace("swing_mv", "swing_v"),
    reference_text().replace("\n15,0.50,", "\n15,0.50,x"),
    reference_text().replace("\n15,0.50,315.000,", "\n15,0.50,-315.000,"),
    reference_text().replace("\n15,0.50,315.000,", "\n15,0.50,nan,"),
    reference_text().replace("\n15,0.50,315.000,5.0000\n", "\n"),
    reference_text().replace("\n7,0.20,", "\n7.5,0.20,"),
    reference_text() + "15,0.50,315.000,5.0000\n",
])
def test_a_garbled_reference_fails(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(SustainError):
        sustain.read_reference(path)


def test_a_reference_needs_a_ring_that_runs(tmp_path):
    results = {case: {"swing": 0.3, "frequency": 5e9} for case in sustain.cases()}
    results[(7, 0.5)] = {"swing": 0.0003, "frequency": None}
    with pytest.raises(SustainError, match="band 7"):
        sustain.write_reference(results, tmp_path / "reference.csv")


@pytest.mark.parametrize("changed", [{"corner": "ss"}, {"res_scale": 0.8}, {"cap_scale": 1.2}])
def test_reference_runs_only_at_nominal(changed):
    assert sustain.nominal(ENV)
    assert not sustain.nominal(dict(ENV, **changed))


def test_main_refuses_a_reference_away_from_nominal(monkeypatch):
    monkeypatch.setattr(spice, "corner_from_env", lambda: dict(ENV, res_scale=0.8))
    with pytest.raises(SustainError, match="--reference needs tt"):
        sustain.main(["--reference"])


# the figures

def results_with(swings, edges=None):
    edges = edges or {}
    return {case: {"swing": swings.get(case, 0.3), "edges_per_period": edges.get(case, 1.0)}
            for case in sustain.cases()}


@pytest.mark.parametrize("low, high", [((7, 0.5), (15, 0.2)), ((15, 0.2), (7, 0.5))])
def test_the_lowest_ratio_and_its_case_either_order(low, high):
    reference = {sustain.key(*case): 0.3 for case in sustain.cases()}
    figures = sustain.sustain_figures(results_with({low: 0.06, high: 0.12}, {high: 0.5, low: 0.0}), reference)
    assert figures["swing_ratio"] == pytest.approx(0.2)
    assert figures["swing_case"] == low
    assert figures["edges_per_period"] == 0.0 and figures["edge_case"] == low


def test_the_ratio_is_taken_against_each_case_own_reference():
    reference = {sustain.key(*case): 0.3 for case in sustain.cases()}
    reference[sustain.key(0, 0.2)] = 0.6
    figures = sustain.sustain_figures(results_with({(0, 0.2): 0.45, (10, 0.5): 0.27}), reference)
    assert figures["swing_ratio"] == pytest.approx(0.75) and figures["swing_case"] == (0, 0.2)


def test_main_prints_the_figures(monkeypatch, capsys, tmp_path):
    reference = tmp_path / "reference.csv"
    reference.write_text(reference_text([(b, v, 300.0, 5.0) for b, v in sustain.cases()]))
    monkeypatch.setattr(sustain, "REFERENCE", reference)
    monkeypatch.setattr(spice, "corner_from_env", lambda: dict(ENV, corner="ss", dir=str(tmp_path)))
    swings = {(10, 0.5): 0.09}
    monkeypatch.setattr(sustain, "run_case",
                        lambda env, band, level: {"swing": swings.get((band, level), 0.3), "frequency": 5e9,
                                                  "edges_per_period": 1.0})
    sustain.main([])
    out = capsys.readouterr().out
    print(out)
    assert "swing_ratio = 0.3000" in out and "swing_band = 10" in out and "swing_vctrl_v = 0.50" in out
    assert "edges_per_period = 1.0000" in out


def test_run_case_tries_another_start_when_the_operating_point_fails(monkeypatch, tmp_path):
    drops = []

    def run_deck(text, name, folder, **kwargs):
        drop = float(next(line for line in text.splitlines() if line.startswith(".param drop")).split()[-1])
        drops.append(drop)
        if len(drops) == 1:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.")
            raise spice.SimulationError("ngspice exited with 1")
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: ring_run(5.0, 0.3))
    figures = sustain.run_case(dict(ENV, dir=str(tmp_path)), 15, 0.5)
    assert drops == list(sustain.DROPS[:2])
    assert figures["edges_per_period"] == 1.0


def test_run_case_does_not_retry_another_failure(monkeypatch, tmp_path):
    def run_deck(text, name, folder, **kwargs):
        (tmp_path / f"{name}.log").write_text("Error: timestep too small")
        raise spice.SimulationError("ngspice exited with 1")

    monkeypatch.setattr(spice, "run_deck", run_deck)
    with pytest.raises(spice.SimulationError):
        sustain.run_case(dict(ENV, dir=str(tmp_path)), 15, 0.5)


def test_the_deck_runs_the_loaded_ring_from_a_small_kick():
    lines = spice.expand(sustain.deck(ENV, 10, 0.2, "sustain_b10_v200", 0.16)).splitlines()
    for line in (".param band = 10", ".param vctrl = 0.2", ".param drop = 0.16", ".param t_stop = 1.2e-08",
                 "Xbias vdd 0 pd vdd ivco vdd id2s bias", "Xd2s vdd 0 op on en id2s ck d2s", "Xdiv2 vdd 0 ck rstn ck2 div2",
                 "Xbuf vdd 0 ck en clk_out outbuf", ".ic v(op)={vdd-drop+0.005} v(on)={vdd-drop-0.005}",
                 "set run = sustain_b10_v200", "wrdata {$run}.txt v(op) v(on) v(ck)"):
        assert line in lines
    assert sum(line.startswith("Xbias ") for line in lines) == 1
    assert sum(line.startswith("Xd2s ") for line in lines) == 1

"""Ring oscillator bench measurement tests"""
import csv
import re

import numpy as np
import pytest

from bench import spice, vco
from bench.spice import SimulationError

VDD = 0.7
LEVELS = (0.25, 0.35, 0.45)
ENV = {"corner": "tt", "vdd": VDD, "header": "h.sp", "netlist": "n.sp"}


def ring_clock(ghz, step=0.5e-12):
    time = np.arange(0, vco.STOP_NS * 1e-9, step)
    return {"time": time, "ck": VDD / 2 + 0.35 * np.sin(2 * np.pi * ghz * 1e9 * time)}


# one band on stand-in waves

def test_run_band_reads_each_level(monkeypatch, tmp_path):
    waves = {vco.wave_name(5, index): ring_clock(ghz) for index, ghz in enumerate((4.1, 4.4, 4.65))}

    # a slower start before SETTLE_NS, which the reading must leave out
    start = waves[vco.wave_name(5, 0)]
    early = start["time"] < 0.7e-9
    start["ck"][early] = VDD / 2 + 0.35 * np.sin(2 * np.pi * 2e9 * start["time"][early])
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: waves[path.name])
    code, results = vco.run_band(dict(ENV, dir=str(tmp_path)), 5, LEVELS)
    assert code == 5
    assert results == pytest.approx([4.1, 4.4, 4.65], rel=1e-4)


def test_run_band_fails_when_the_ring_stops(monkeypatch, tmp_path):
    dead = ring_clock(4.4)
    dead["ck"][dead["time"] > 1e-9] = 0.0
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: ring_clock(4.4) if "_v1" in path.name else dead)
    with pytest.raises(SimulationError):
        vco.run_band(dict(ENV, dir=str(tmp_path)), 5, LEVELS)


# band summary

def even_table(gain=3.0, span_low=3.2, spacing=0.2):
    """Bands 200 MHz apart, each with the given gain in GHz/V across the window."""
    return {code: [span_low + spacing * code + gain * (level - LEVELS[0]) for level in LEVELS] for code in vco.CODES}


def run_main(monkeypatch, capsys, tmp_path, table):
    monkeypatch.setattr(spice, "corner_from_env", lambda: dict(ENV, dir=str(tmp_path)))
    monkeypatch.setattr(vco, "run_band", lambda env, code, levels: (code, table[code]))
    vco.main()
    output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


def test_main_sums_up_even_bands(monkeypatch, capsys, tmp_path):
    figures = run_main(monkeypatch, capsys, tmp_path, even_table())

    # each band spans 600 MHz and the next starts 200 MHz up, so adjacent bands share two thirds
    assert figures["f_low_ghz"] == pytest.approx(3.2)
    assert figures["f_high_ghz"] == pytest.approx(3.2 + 0.2 * 15 + 0.6)
    assert figures["overlap_min"] == pytest.approx(2 / 3, abs=1e-4)
    assert figures["kvco_min_ghz_per_v"] == pytest.approx(3.0)
    assert figures["kvco_max_ghz_per_v"] == pytest.approx(3.0)


@pytest.mark.parametrize("slow, fast", [(3, 12), (12, 3)])
def test_main_picks_the_extreme_gains_in_either_order(monkeypatch, capsys, tmp_path, slow, fast):
    table = even_table()
    table[slow] = [table[slow][0] + 2.1 * (level - LEVELS[0]) for level in LEVELS]
    table[fast] = [table[fast][0] + 4.4 * (level - LEVELS[0]) for level in LEVELS]
    figures = run_main(monkeypatch, capsys, tmp_path, table)
    print(f"slow band {slow}, fast band {fast}: {figures['kvco_min_ghz_per_v']:.3f} to "
          f"{figures['kvco_max_ghz_per_v']:.3f} GHz/V")
    assert figures["kvco_min_ghz_per_v"] == pytest.approx(2.1, abs=1e-4)
    assert figures["kvco_max_ghz_per_v"] == pytest.approx(4.4, abs=1e-4)
    assert figures[f"kvco_b{slow}_ghz_per_v"] == pytest.approx(2.1, abs=1e-4)
    assert figures[f"kvco_b{fast}_ghz_per_v"] == pytest.approx(4.4, abs=1e-4)


def test_main_keeps_the_sign_of_a_falling_band(monkeypatch, capsys, tmp_path):
    table = even_table()
    table[7] = list(reversed(table[7]))
    figures = run_main(monkeypatch, capsys, tmp_path, table)
    assert figures["kvco_min_ghz_per_v"] == pytest.approx(-3.0, abs=1e-4)


@pytest.mark.parametrize("code", [4, 10])
def test_main_reports_a_gap_as_negative_overlap(monkeypatch, capsys, tmp_path, code):
    # shift the bands above code up by 0.5 GHz, which opens 100 MHz past the band below
    table = even_table()
    for upper in range(code + 1, 16):
        table[upper] = [f + 0.5 for f in table[upper]]
    figures = run_main(monkeypatch, capsys, tmp_path, table)
    assert figures["overlap_min"] == pytest.approx(-0.1 / 0.6, abs=1e-4)
    assert figures["f_high_ghz"] == pytest.approx(3.2 + 0.2 * 15 + 0.6 + 0.5)


@pytest.mark.parametrize("code, column", [(0, 0), (15, 2)])
def test_main_takes_the_ends_from_the_window_ends(monkeypatch, capsys, tmp_path, code, column):
    table = even_table()
    table[code][1] = 2.0 if column == 0 else 9.0
    figures = run_main(monkeypatch, capsys, tmp_path, table)
    assert figures["f_low_ghz"] == pytest.approx(3.2)
    assert figures["f_high_ghz"] == pytest.approx(6.8)


def test_main_writes_the_table(monkeypatch, capsys, tmp_path):
    table = even_table()
    run_main(monkeypatch, capsys, tmp_path, table)
    with open(tmp_path / "vco_table.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 48
    row = rows[3 * 9 + 2]
    assert (int(row["band"]), float(row["v"]), float(row["f_ghz"])) == (9, 0.45, pytest.approx(table[9][2]))

"""Corner crossing table tests"""
import json
import pathlib
import subprocess
import sys

import pytest

from bench import crossings
from bench.crossings import CrossingError
from bench.tables import TableError

ROOT = pathlib.Path(__file__).resolve().parent.parent

LIMITS = """
kind = "models"
kit = "asap7"

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 85
params = {res_scale = 1.2, cap_scale = 1.2, fref_mhz = 312.5}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {res_scale = 0.8, cap_scale = 0.8, fref_mhz = 312.5}

[[spec]]
name = "range_high"
figure = "vco.f_high_ghz"
min = 5.0
unit = "GHz"
about = "highest frequency (transistors)"

[[spec]]
name = "band_drift"
figure = "vco.drift_band"
max = 0.25
unit = "band"
about = "drift over temperature (transistors)"

[[spec]]
name = "inwin_window"
figure = "window.inwin_ps"
max = 50
unit = "ps"
about = "detector window (transistors)"

[[spec]]
name = "sustain_resistors_low"
figure = "sustain.swing_ratio"
min = 0.5
at = {res_scale = 0.8, cap_scale = 1.2}
corners = ["ss"]
reason = "slow"
about = "ring swing over its tt value (transistors)"

[[spec]]
name = "spe_stretch"
figure = "window.spe_ps"
max = 10
unit = "ps"
stretch = true
about = "stretch: static phase error (transistors)"
"""

HEADERS = {
    ("ss", "slow_cold"): ".include /kit/7nm_SS.pm\n.temp -40.0\n.param vdd=0.665\n.param res_scale=1.2\n"
                         ".param cap_scale=1.2\n",
    ("ss", "slow_passives_low"): ".include /kit/7nm_SS.pm\n.temp 85.0\n.param vdd=0.665\n.param res_scale=0.8\n"
                                 ".param cap_scale=0.8\n",
    ("ff", "fast_hot_low"): ".include /kit/7nm_FF.pm\n.temp 85.0\n.param vdd=0.665\n.param res_scale=0.8\n"
                            ".param cap_scale=0.8\n",
    ("ss", "slow_resistors_low"): ".include /kit/7nm_SS.pm\n.temp 85.0\n.param vdd=0.665\n.param res_scale=0.8\n"
                                  ".param cap_scale=1.2\n",
}


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    path = tmp_path / "config.toml"
    path.write_text('include = "limits.toml"\n')
    return path


def make_run(runs, bench, crossing, status, values, header=None, cpu=12.5, log=""):
    """A run folder as crossings.run_one leaves it; values None leaves out values.csv."""
    corner = crossings.CROSSINGS[crossing]["corner"]
    folder = crossings.run_folder(runs, bench, crossing)
    where = folder / "spec" / bench / f"{corner}_x"
    where.mkdir(parents=True)
    (where / "header.spice").write_text(header if header is not None else HEADERS[(corner, crossing)])
    if values is not None:
        (folder / "spec/values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (folder / "sim.log").write_text(log)
    (folder / crossings.RECORD).write_text(json.dumps(
        {"bench": bench, "crossing": crossing, "status": status, "cpu_s": cpu, "command": "signoff sim"}))
    return folder


def by_row(out):
    return {(result["row"]["name"], result["crossing"]): result for result in out}


def judge(config, tmp_path, benches, crossing_names):
    return crossings.results(config, tmp_path / "runs", benches, crossing_names, root=tmp_path)


# margins

def test_margin_is_positive_inside_a_min_and_a_max_limit(config, tmp_path):
    make_run(tmp_path / "runs", "vco", "slow_cold", 0,
             "range_high,ss temp=-40.0,5.5,GHz,schematic\nband_drift,ss temp=-40.0,0.2,band,schematic\n")
    out, _ = judge(config, tmp_path, ["vco"], ["slow_cold"])
    results = by_row(out)
    print({key: (value["margin"], value["status"]) for key, value in results.items()})
    assert results[("range_high", "slow_cold")]["margin"] == pytest.approx(0.5)
    assert results[("band_drift", "slow_cold")]["margin"] == pytest.approx(0.05)
    assert all(result["status"] == "met" for result in out)


def test_margin_is_negative_outside_a_min_and_a_max_limit(config, tmp_path):
    make_run(tmp_path / "runs", "vco", "slow_cold", 1,
             "range_high,ss temp=-40.0,4.5,GHz,schematic\nband_drift,ss temp=-40.0,0.5,band,schematic\n")
    out, _ = judge(config, tmp_path, ["vco"], ["slow_cold"])
    results = by_row(out)
    assert results[("range_high", "slow_cold")]["margin"] == pytest.approx(-0.5)
    assert results[("band_drift", "slow_cold")]["margin"] == pytest.approx(-0.25)
    assert all(result["status"] == "missed" for result in out)


@pytest.mark.parametrize("order", [(5.2, 6.0), (6.0, 5.2)])
def test_worst_of_several_values_either_order(config, tmp_path, order):
    lines = "".join(f"range_high,ss temp=-40.0,{value},GHz,schematic\n" for value in order)
    make_run(tmp_path / "runs", "vco", "slow_cold", 0, lines + "band_drift,ss temp=-40.0,0.1,band,schematic\n")
    out, _ = judge(config, tmp_path, ["vco"], ["slow_cold"])
    assert by_row(out)[("range_high", "slow_cold")]["value"] == 5.2


# misses and failures

def test_a_missed_row_and_a_met_one_side_by_side(config, tmp_path):
    make_run(tmp_path / "runs", "window", "fast_hot_low", 1,
             "inwin_window,ff temp=85.0 vdd=0.665,55.0,ps,schematic\n"
             "spe_stretch,ff temp=85.0 vdd=0.665,4,ps,schematic\n")
    out, _ = judge(config, tmp_path, ["window"], ["fast_hot_low"])
    results = by_row(out)
    assert results[("inwin_window", "fast_hot_low")]["status"] == "missed"
    assert results[("spe_stretch", "fast_hot_low")]["status"] == "met (stretch)"


def test_a_failed_run_is_failed_for_every_row(config, tmp_path):
    make_run(tmp_path / "runs", "window", "fast_hot_low", 2, None)
    out, records = judge(config, tmp_path, ["window"], ["fast_hot_low"])
    assert [result["status"] for result in out] == ["failed: signoff sim exited with 2"] * 2
    text = crossings.document(out, records, ["window"], ["fast_hot_low"], config, tmp_path)
    lines = [line for line in text.splitlines() if line.startswith("| inwin_window")]
    print(lines)
    assert len(lines) == 1 and "| none | none |" in lines[0] and "failed" in lines[0]


def test_exit_one_with_nothing_missed_is_a_failed_run(config, tmp_path):
    make_run(tmp_path / "runs", "window", "fast_hot_low", 1, "inwin_window,ff temp=85.0 vdd=0.665,20,ps,schematic\n")
    out, _ = judge(config, tmp_path, ["window"], ["fast_hot_low"])
    assert all(result["status"].startswith("failed") for result in out)


@pytest.mark.parametrize("path", ["/run/runs/command.log", "build/crossings/vco/slow_cold/spec/vco/ss/command.log"])
def test_a_failed_run_names_the_first_error(config, tmp_path, path):
    log = ("vco ss temp=-40.0: the command of bench vco exited with 1: bench.spice.SimulationError: band 4 at -40 C "
           f"and 0.45 V does not oscillate: only 1 rising edges; see {path}\n"
           "row range_high, not measured: 1 of 1 runs gave no value\n")
    make_run(tmp_path / "runs", "vco", "slow_cold", 1, "", log=log)
    out, _ = judge(config, tmp_path, ["vco"], ["slow_cold"])
    assert [result["status"] for result in out] == \
        ["failed: band 4 at -40 C and 0.45 V does not oscillate: only 1 rising edges"] * 2


def test_exit_zero_with_a_row_missed_is_a_failed_run(config, tmp_path):
    make_run(tmp_path / "runs", "window", "fast_hot_low", 0,
             "inwin_window,ff temp=85.0 vdd=0.665,60,ps,schematic\nspe_stretch,ff temp=85.0 vdd=0.665,4,ps,schematic\n")
    out, _ = judge(config, tmp_path, ["window"], ["fast_hot_low"])
    assert all(result["status"].startswith("failed") for result in out)


def test_a_stretch_miss_alone_leaves_exit_zero(config, tmp_path):
    make_run(tmp_path / "runs", "window", "fast_hot_low", 0,
             "inwin_window,ff temp=85.0 vdd=0.665,20,ps,schematic\n"
             "spe_stretch,ff temp=85.0 vdd=0.665,14,ps,schematic\n")
    results = by_row(judge(config, tmp_path, ["window"], ["fast_hot_low"])[0])
    assert results[("inwin_window", "fast_hot_low")]["status"] == "met"
    assert results[("spe_stretch", "fast_hot_low")]["status"] == "missed (stretch)"
    assert results[("spe_stretch", "fast_hot_low")]["margin"] == pytest.approx(-4)


def test_a_row_without_a_value_is_failed(config, tmp_path):
    make_run(tmp_path / "runs", "window", "fast_hot_low", 0, "inwin_window,ff temp=85.0 vdd=0.665,20,ps,schematic\n")
    results = by_row(judge(config, tmp_path, ["window"], ["fast_hot_low"])[0])
    assert results[("inwin_window", "fast_hot_low")]["status"] == "met"
    assert results[("spe_stretch", "fast_hot_low")]["status"] == "failed: the bench printed no value"


def test_a_crossing_not_run_is_failed(config, tmp_path):
    out, records = judge(config, tmp_path, ["window"], ["slow_cold"])
    assert all(result["status"] == "failed: not run" for result in out)
    text = crossings.document(out, records, ["window"], ["slow_cold"], config, tmp_path)
    assert "not run" in text
    assert "| slow_cold | ss | ss devices, 0.665 V, -40 C, resistors and capacitors 1.2 |" in text


def test_a_run_at_the_wrong_temperature_is_failed(config, tmp_path):
    header = HEADERS[("ss", "slow_cold")].replace("-40.0", "85.0")
    make_run(tmp_path / "runs", "vco", "slow_cold", 0,
             "range_high,ss temp=-40.0,5.5,GHz,schematic\nband_drift,ss temp=-40.0,0.2,band,schematic\n", header)
    out, _ = judge(config, tmp_path, ["vco"], ["slow_cold"])
    print(out[0]["status"])
    assert all(result["status"].startswith("failed") and "temp 85" in result["status"] for result in out)


@pytest.mark.parametrize("old, new, name", [
    ("7nm_SS", "7nm_FF", "process"),
    ("vdd=0.665", "vdd=0.735", "vdd"),
    ("res_scale=1.2", "res_scale=0.8", "res_scale"),
    ("cap_scale=1.2", "cap_scale=1.0", "cap_scale"),
    (".temp -40.0\n", "", "temp"),
])
def test_a_run_with_another_condition_is_failed(config, tmp_path, old, new, name):
    header = HEADERS[("ss", "slow_cold")].replace(old, new)
    make_run(tmp_path / "runs", "vco", "slow_cold", 0,
             "range_high,ss temp=-40.0,5.5,GHz,schematic\nband_drift,ss temp=-40.0,0.2,band,schematic\n", header)
    out, _ = judge(config, tmp_path, ["vco"], ["slow_cold"])
    print(out[0]["status"])
    assert all(result["status"].startswith(f"failed: the run got {name} ") for result in out)


# bad input

def test_a_missing_values_file_fails(config, tmp_path):
    make_run(tmp_path / "runs", "vco", "slow_cold", 0, None)
    with pytest.raises(TableError, match="cannot read the values file"):
        judge(config, tmp_path, ["vco"], ["slow_cold"])


@pytest.mark.parametrize("line", [
    "range_high,ss temp=-40.0,fast,GHz,schematic\n",
    "range_high,ss temp=-40.0,5.5,GHz\n",
    "range_high,ss temp=-40.0,5.5,MHz,schematic\n",
    "range_higher,ss temp=-40.0,5.5,GHz,schematic\n",
])
def test_a_garbled_line_fails(config, tmp_path, line):
    make_run(tmp_path / "runs", "vco", "slow_cold", 0, line)
    with pytest.raises(TableError):
        judge(config, tmp_path, ["vco"], ["slow_cold"])


def test_a_garbled_record_fails(config, tmp_path):
    folder = make_run(tmp_path / "runs", "vco", "slow_cold", 0, "range_high,ss temp=-40.0,5.5,GHz,schematic\n")
    (folder / crossings.RECORD).write_text("{status")
    with pytest.raises(CrossingError):
        judge(config, tmp_path, ["vco"], ["slow_cold"])


def test_a_record_of_another_run_fails(config, tmp_path):
    folder = make_run(tmp_path / "runs", "vco", "slow_cold", 0, "range_high,ss temp=-40.0,5.5,GHz,schematic\n")
    (folder / crossings.RECORD).write_text(json.dumps({"bench": "vco", "crossing": "fast_hot_low", "status": 0,
                                                       "cpu_s": 1.0}))
    with pytest.raises(CrossingError):
        judge(config, tmp_path, ["vco"], ["slow_cold"])


def test_values_of_another_bench_fail(config, tmp_path):
    make_run(tmp_path / "runs", "vco", "slow_cold", 0,
             "range_high,ss temp=-40.0,5.5,GHz,schematic\ninwin_window,ss temp=-40.0,20,ps,schematic\n")
    with pytest.raises(CrossingError, match="other benches"):
        judge(config, tmp_path, ["vco"], ["slow_cold"])


def test_values_at_another_corner_fail(config, tmp_path):
    make_run(tmp_path / "runs", "vco", "slow_cold", 0,
             "range_high,ss temp=-40.0,5.5,GHz,schematic\nband_drift,ff,0.1,band,schematic\n")
    with pytest.raises(CrossingError, match="other than ss"):
        judge(config, tmp_path, ["vco"], ["slow_cold"])


# the project's crossings

def test_crossings_of_the_project_configuration():
    meant = {
        "slow_cold": {"process": "ss", "vdd": 0.665, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.2},
        "fast_hot_low": {"process": "ff", "vdd": 0.665, "temp": 85.0, "res_scale": 0.8, "cap_scale": 0.8},
        "fast_passives_high": {"process": "ff", "vdd": 0.735, "temp": -40.0, "res_scale": 1.2, "cap_scale": 1.2},
        "slow_passives_low": {"process": "ss", "vdd": 0.665, "temp": 85.0, "res_scale": 0.8, "cap_scale": 0.8},
        "slow_resistors_low": {"process": "ss", "vdd": 0.665, "temp": 85.0, "res_scale": 0.8, "cap_scale": 1.2},
        "fast_resistors_high": {"process": "ff", "vdd": 0.735, "temp": -40.0, "res_scale": 1.2, "cap_scale": 0.8},
    }
    assert list(crossings.CROSSINGS) == list(meant)
    for name, values in meant.items():
        got = crossings.conditions(ROOT / "signoff/pll.toml", name)
        print(name, got)
        assert got == values


def test_command_sets_every_condition_with_its_own_at():
    words = crossings.command("signoff/pll.toml", "window", "fast_hot_low", "build/run")
    print(" ".join(words))
    assert words[:4] == ["signoff", "sim", "signoff/pll.toml", "window"]
    assert words[words.index("--corner") + 1] == "ff"
    pairs = [words[k + 1] for k, word in enumerate(words) if word == "--at"]
    assert pairs == ["vdd=0.665", "temp=85"]
    assert crossings.command("signoff/pll.toml", "sustain", "slow_passives_low", "build/run")[-4:] == \
        ["--at", "res_scale=0.8", "--at", "cap_scale=0.8"]


def test_the_supply_bench_gets_the_passives_of_every_crossing():
    words = crossings.command("signoff/pll.toml", "supply", "fast_hot_low", "build/run")
    print(" ".join(words))
    pairs = [words[k + 1] for k, word in enumerate(words) if word == "--at"]
    assert pairs == ["vdd=0.665", "temp=85", "res_scale=0.8", "cap_scale=0.8"]
    words = crossings.command("signoff/pll.toml", "supply", "slow_cold", "build/run")
    assert [words[k + 1] for k, word in enumerate(words) if word == "--at"] == \
        ["temp=-40", "res_scale=1.2", "cap_scale=1.2"]


@pytest.mark.parametrize("crossing, pairs", [
    ("slow_cold", ["temp=-40", "res_scale=1.2", "cap_scale=1.2"]),
    ("slow_resistors_low", ["res_scale=0.8", "cap_scale=1.2"]),
    ("fast_hot_low", ["vdd=0.665", "temp=85", "res_scale=0.8", "cap_scale=0.8"]),
])
def test_command_holds_a_bench_with_row_conditions_to_the_crossing(config, tmp_path, crossing, pairs):
    words = crossings.command(config, "sustain", crossing, "build/run", root=tmp_path)
    print(" ".join(words))
    assert [words[k + 1] for k, word in enumerate(words) if word == "--at"] == pairs


def test_a_row_with_its_own_conditions_is_judged_at_the_crossing(config, tmp_path):
    make_run(tmp_path / "runs", "sustain", "slow_resistors_low", 1,
             "sustain_resistors_low,ss cap_scale=1.2 res_scale=0.8,0.0012,,schematic\n")
    out, _ = judge(config, tmp_path, ["sustain"], ["slow_resistors_low"])
    result = by_row(out)[("sustain_resistors_low", "slow_resistors_low")]
    assert result["value"] == pytest.approx(0.0012) and result["status"] == "missed"
    _, records = judge(config, tmp_path, ["sustain"], ["slow_resistors_low"])
    text = crossings.document(out, records, ["sustain"], ["slow_resistors_low"], config, tmp_path)
    assert "| slow_resistors_low | ss | ss devices, 0.665 V, 85 C, resistors 0.8, capacitors 1.2 |" in text


def test_every_bench_has_rows_in_the_project_configuration():
    rows, _ = crossings.tables.read_rows(ROOT / "signoff/pll.toml")
    for bench in crossings.BENCHES:
        assert crossings.bench_rows(rows, bench), bench


def test_an_unknown_bench_or_crossing_fails():
    with pytest.raises(CrossingError):
        crossings.main(["table", "build/nowhere", "--bench", "vcoo"])
    with pytest.raises(CrossingError):
        crossings.main(["table", "build/nowhere", "--crossing", "cold"])


# runs

def test_a_run_that_cannot_start_is_recorded_as_failed(config, tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "command", lambda *args: [str(tmp_path / "no-such-signoff")])
    record = crossings.run_one(config, tmp_path / "runs", "window", "slow_cold")
    assert record["status"] == 127
    out, _ = judge(config, tmp_path, ["window"], ["slow_cold"])
    assert all(result["status"].startswith("failed: signoff sim exited with 127") for result in out)


def test_a_run_that_exits_two_is_recorded_as_failed(config, tmp_path, monkeypatch):
    script = "import sys; print('SIGNOFF ERROR: cannot read the configuration'); sys.exit(2)"
    monkeypatch.setattr(crossings, "command", lambda *args: [sys.executable, "-c", script])
    crossings.run_one(config, tmp_path / "runs", "window", "slow_cold")
    out, _ = judge(config, tmp_path, ["window"], ["slow_cold"])
    assert [result["status"] for result in out] == ["failed: signoff sim exited with 2"] * 2


def test_a_run_that_exits_zero_without_values_fails(config, tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "command", lambda *args: [sys.executable, "-c", "pass"])
    folder = crossings.run_folder(tmp_path / "runs", "window", "slow_cold")
    (folder / "spec/window/ss_x").mkdir(parents=True)
    crossings.run_one(config, tmp_path / "runs", "window", "slow_cold")
    assert not (folder / "spec").exists()
    with pytest.raises(CrossingError, match="0 corner headers"):
        judge(config, tmp_path, ["window"], ["slow_cold"])


def test_runs_apart_start_each_pair_once(tmp_path, monkeypatch):
    started = []

    def fake_run(words, cwd):
        started.append((words[words.index("--bench") + 1], words[words.index("--crossing") + 1]))
        return subprocess.CompletedProcess(words, 0)

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    pairs = [("vco", "slow_cold"), ("pump", "fast_hot_low"), ("vco", "fast_hot_low")]
    crossings.run_apart(ROOT / "signoff/pll.toml", tmp_path, pairs, 2)
    assert sorted(started) == sorted(pairs)


def test_a_run_apart_that_stops_fails_and_names_it(tmp_path, monkeypatch):
    def fake_run(words, cwd):
        crossing = words[words.index("--crossing") + 1]
        return subprocess.CompletedProcess(words, 2 if crossing == "fast_hot_low" else 0)

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    with pytest.raises(CrossingError, match="pump at fast_hot_low"):
        crossings.run_apart(ROOT / "signoff/pll.toml", tmp_path, [("pump", "fast_hot_low"), ("vco", "slow_cold")], 2)


def test_jobs_below_one_fail(tmp_path):
    with pytest.raises(CrossingError, match="--jobs"):
        crossings.main(["run", str(tmp_path), "--jobs", "0"])

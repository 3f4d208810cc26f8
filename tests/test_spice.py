"""Simulation runner tests"""
import os
import pathlib
import shutil
import stat
import subprocess

import numpy as np
import pytest

from bench import spice
from bench.spice import SimulationError

SETTINGS = {
    "CORNER": "ss", "VDD": "0.665", "TEMP": "85", "RES_SCALE": "1.2", "CAP_SCALE": "1.2",
    "FREF_MHZ": "250", "HEADER": "/run/header.sp", "NETLIST": "/run/netlist.sp", "DIR": "/run",
}
SETTINGS_ENV = {"header": "/run/header.sp", "netlist": "/run/netlist.sp"}


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A stand-in kit folder that holds only the model library's file name."""
    osdi = tmp_path / "pdk/asap7/models/osdi/bsimcmg.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return osdi


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a stored log and exits with a chosen code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\n[ -f .spiceinit ] || { echo "Error: no .spiceinit"; exit 3; }\n'
                      'cat "$FAKE_LOG"\nexit "${FAKE_EXIT:-0}"\n')
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(folder) + os.pathsep + os.environ["PATH"])

    def use(log_path, exit_code=0):
        monkeypatch.setenv("FAKE_LOG", str(log_path))
        monkeypatch.setenv("FAKE_EXIT", str(exit_code))

    return use


# corner settings

def test_corner_from_env_reads_numbers(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    env = spice.corner_from_env()
    assert env["corner"] == "ss"
    assert env["vdd"] == pytest.approx(0.665)
    assert env["temp"] == pytest.approx(85)
    assert env["res_scale"] == pytest.approx(1.2)
    assert env["fref_mhz"] == pytest.approx(250)
    assert env["dir"] == "/run"


def test_corner_from_env_names_a_missing_setting(monkeypatch):
    for name, value in SETTINGS.items():
        monkeypatch.setenv("SIGNOFF_" + name, value)
    monkeypatch.delenv("SIGNOFF_CAP_SCALE")
    with pytest.raises(SimulationError, match="SIGNOFF_CAP_SCALE"):
        spice.corner_from_env()


# start-up file

def test_spiceinit_sets_one_thread_and_the_models(tmp_path, kit):
    spice.write_spiceinit(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in text.splitlines()
    assert "osdi " + str(kit) in text.splitlines()


def test_spiceinit_needs_the_model_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(SimulationError, match="BSIM-CMG model library not found"):
        spice.write_spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


@pytest.mark.parametrize("value", [None, ""])
def test_spiceinit_needs_pdk_root(tmp_path, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        spice.write_spiceinit(tmp_path)


def test_model_library_rejects_a_folder_in_place_of_the_file(tmp_path, monkeypatch):
    (tmp_path / "pdk/asap7/models/osdi/bsimcmg.osdi").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(SimulationError, match="not found"):
        spice.model_library()


def test_model_library_follows_pdk_root(kit):
    assert spice.model_library() == kit


# log checks

def test_check_log_passes_a_clean_run(cases):
    spice.check_log((cases / "clean.log").read_text())


def test_check_log_catches_a_failed_measure(cases):
    with pytest.raises(SimulationError, match="tnever"):
        spice.check_log((cases / "failed_measure.log").read_text())


def test_check_log_lets_an_expected_failure_pass(cases):
    spice.check_log((cases / "failed_measure.log").read_text(), allowed=[r"measure\s+tnever"])


def test_check_log_catches_an_unknown_subcircuit(cases):
    with pytest.raises(SimulationError, match="unknown subckt"):
        spice.check_log((cases / "unknown_subckt.log").read_text())


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2345e-08, timestep = 1.25e-22: trouble with node \"vctrl\"",
    "run simulation(s) aborted",
    "Error on line 12 : nmos_lvt nfin=abc",
    "Warning: singular matrix:  check node x1.n3",
])
def test_check_log_catches_an_aborted_run(line):
    with pytest.raises(SimulationError):
        spice.check_log("Circuit: deck\n\n" + line + "\n\nTotal analysis time (seconds) = 0.1\n")


# runs, with a stand-in ngspice

def test_run_deck_returns_the_log(tmp_path, kit, fake_ngspice, cases):
    fake_ngspice(cases / "clean.log")
    log = spice.run_deck("title\n.end\n", "clean", tmp_path / "run")
    assert "tdelay" in log
    assert (tmp_path / "run/clean.sp").read_text() == "title\n.end\n"
    assert (tmp_path / "run/clean.log").read_text() == log


def test_run_deck_fails_on_an_error_line_with_exit_zero(tmp_path, kit, fake_ngspice, cases):
    fake_ngspice(cases / "failed_measure.log", 0)
    with pytest.raises(SimulationError):
        spice.run_deck("title\n.end\n", "failed", tmp_path)


def test_run_deck_fails_on_a_nonzero_exit(tmp_path, kit, fake_ngspice, cases):
    fake_ngspice(cases / "unknown_subckt.log", 1)
    with pytest.raises(SimulationError, match="exited with 1"):
        spice.run_deck("title\n.end\n", "bad", tmp_path)


def test_run_deck_fails_when_no_analysis_finished(tmp_path, kit, fake_ngspice):
    log = tmp_path / "silent.log"
    log.write_text("\nNote: No compatibility mode selected!\n\n\nCircuit: deck\n\n")
    fake_ngspice(log, 0)
    with pytest.raises(SimulationError, match="no analysis finished"):
        spice.run_deck("title\n.end\n", "silent", tmp_path)


def test_run_deck_takes_a_paused_analysis_as_finished_only_when_asked(tmp_path, kit, fake_ngspice):
    log = tmp_path / "paused.log"
    log.write_text("Circuit: deck\n\n1 : condition met: stop  when time > 1.608e-09\n"
                   "doAnalyses: pause requested\n\nrun simulation interrupted\n")
    fake_ngspice(log, 0)
    with pytest.raises(SimulationError, match="doAnalyses"):
        spice.run_deck("title\n.end\n", "paused", tmp_path)
    with pytest.raises(SimulationError, match="no analysis finished"):
        spice.run_deck("title\n.end\n", "paused", tmp_path, allowed=("pause requested",))
    text = spice.run_deck("title\n.end\n", "paused", tmp_path, allowed=("pause requested",),
                          finished=("condition met: stop",))
    assert "interrupted" in text


# measured values

def test_meas_values_reads_each_measure(cases):
    values = spice.meas_values((cases / "clean.log").read_text())
    assert values["tdelay"] == pytest.approx(7.014893e-11)
    assert values["vpeak"] == pytest.approx(6.942285e-01)
    assert "targ" not in values and "total" not in values


def test_meas_values_leaves_out_a_failed_measure(cases):
    values = spice.meas_values((cases / "failed_measure.log").read_text())
    assert "tnever" not in values
    assert values["tdelay"] == pytest.approx(7.014893e-11)


def test_meas_values_keeps_sign_and_exponent():
    values = spice.meas_values("kvco_ghz_per_v = -2.5e+00\nSkew = 4.0E-12\n")
    assert values == {"kvco_ghz_per_v": -2.5, "skew": 4e-12}


# waveform files

def test_read_wrdata_maps_each_column(cases):
    wave = spice.read_wrdata(cases / "two_vectors.txt", ["in", "out"])
    assert set(wave) == {"time", "in", "out"}
    assert wave["time"][0] == 0 and wave["time"][-1] == pytest.approx(600e-12)
    assert np.all(np.diff(wave["time"]) > 0)

    # The source ends high and the RC output ends where the log's max measure put it.
    assert wave["in"][-1] == pytest.approx(0.7)
    assert wave["out"][-1] == pytest.approx(6.942285e-01, rel=1e-6)
    assert np.all(wave["out"] <= wave["in"] + 1e-12)


@pytest.mark.parametrize("names", [["in"], ["in", "out", "extra"]])
def test_read_wrdata_rejects_a_wrong_column_count(cases, names):
    with pytest.raises(SimulationError, match="columns"):
        spice.read_wrdata(cases / "two_vectors.txt", names)


def test_read_wrdata_rejects_an_odd_column_count(tmp_path):
    path = tmp_path / "odd.txt"
    path.write_text(" 0.0 0.1 0.0\n 1e-12 0.2 1e-12\n")
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["a"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_wrdata(tmp_path / "loop.dat", ["ref", "fb"])


def test_read_wrdata_rejects_an_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.warns(UserWarning), pytest.raises(SimulationError):
        spice.read_wrdata(path, ["ref"])


def test_read_wrdata_rejects_a_cut_last_row(tmp_path, cases):
    path = tmp_path / "cut.txt"
    path.write_text((cases / "two_vectors.txt").read_text()[:-30])
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, ["in", "out"])


def test_read_wrdata_rejects_text_in_a_row(tmp_path, cases):
    path = tmp_path / "text.txt"
    lines = (cases / "two_vectors.txt").read_text().splitlines()
    lines[3] = "Error: aborted " + lines[3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError) as failure:
        spice.read_wrdata(path, ["in", "out"])
    print(failure.value)


# numbers and parameters

@pytest.mark.parametrize("text, value", [
    ("312.5meg", 312.5e6), ("3g", 3e9), ("10k", 1e4), ("33.5u", 33.5e-6), ("0.20p", 0.2e-12), ("2f", 2e-15),
    ("5mV", 5e-3), ("1.5e-3", 1.5e-3), ("16", 16.0), ("-40p", -40e-12), (".5n", 0.5e-9),
])
def test_spice_number_reads_suffixes(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [("10K", 1e4), ("312.5MEG", 312.5e6), ("12.7P", 12.7e-12)])
def test_spice_number_reads_upper_case_suffixes(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1..2", "{vdd/2}", "10k ; comment"])
def test_spice_number_rejects_garbled_text(text):
    with pytest.raises(SimulationError):
        spice.spice_number(text)


def test_read_params_of_the_shared_constants():
    params = spice.read_params(pathlib.Path(__file__).resolve().parent.parent / "spice/params.sp")
    assert params["vwin_lo"] == pytest.approx(0.25)
    assert params["vwin_hi"] == pytest.approx(0.45)
    assert params["vwin_mid"] == pytest.approx(0.35)
    assert params["r_nom"] == pytest.approx(10e3)
    assert params["c1_nom"] == pytest.approx(12.7e-12)
    assert params["c2_nom"] == pytest.approx(0.18e-12)
    assert params["i_unit"] == pytest.approx(2e-6)


def test_read_params_evaluates_braces_over_earlier_values(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("title\n.param fref = 250meg\n.PARAM Edge = 40p\n.param share = {edge*fref}\n")
    assert spice.read_params(path) == pytest.approx({"fref": 250e6, "edge": 40e-12, "share": 0.01})


def test_read_params_reads_a_power(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(".param two = 2\n.param eight = {two^3}\n")
    assert spice.read_params(path)["eight"] == pytest.approx(8)


def test_read_params_rejects_garbled_values(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(".param a = 1 b = 2\n")
    with pytest.raises(SimulationError):
        spice.read_params(path)


def test_check_log_passes_a_singular_internal_node_of_gmin_stepping():
    spice.check_log("Warning: singular matrix:  check nodes xbuf.np3#t and xbuf.np3#di\n")


def test_check_log_still_fails_a_singular_circuit_node():
    with pytest.raises(spice.SimulationError):
        spice.check_log("Warning: singular matrix:  check nodes xvco.an and vdd#branch\n")


def test_write_spiceinit_is_whole_under_parallel_writers(tmp_path):
    import concurrent.futures

    def write_and_read(_):
        spice.write_spiceinit(tmp_path)
        return (tmp_path / ".spiceinit").read_text()

    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as pool:
        texts = list(pool.map(write_and_read, range(200)))
    assert all(text.endswith("bsimcmg.osdi\n") and text.startswith("set num_threads=1") for text in texts)
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_check_log_passes_a_singular_node_inside_a_completed_gmin_stepping():
    spice.check_log("Note: Starting dynamic gmin stepping\n"
                    "Warning: singular matrix:  check node xd2s.yn\n"
                    "Note: Dynamic gmin stepping completed\n")


@pytest.mark.parametrize("closing, ahead", [
    ("Warning: Dynamic gmin stepping failed\n", True),
    ("Note: Dynamic gmin stepping completed\n", False),
])
def test_check_log_fails_a_singular_node_the_stepping_does_not_absolve(closing, ahead):
    singular = "Warning: singular matrix:  check node xd2s.yn\n"
    body = singular + closing if ahead else closing + singular
    with pytest.raises(spice.SimulationError, match="xd2s.yn"):
        spice.check_log("Note: Starting dynamic gmin stepping\n" + body)


def test_check_log_fails_a_singular_node_when_the_log_ends_inside_the_stepping():
    with pytest.raises(spice.SimulationError, match="did not complete"):
        spice.check_log("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xvco.an\n")


# plain bench decks

@pytest.fixture
def decks(tmp_path, monkeypatch):
    """A stand-in bench/decks folder with a divider deck and a fragment that it includes."""
    folder = tmp_path / "decks"
    folder.mkdir()
    (folder / "divider.sp").write_text(
        "* resistor divider\nV1 a 0 {vin}\nR1 a b {rtop}\n.include lower.sp\n"
        ".control\nop\nlet vb = v(b)\nprint vb\necho \"run $run\"\n.endc\n")
    (folder / "lower.sp").write_text("* lower resistor\nR2 b 0 1k\n")
    monkeypatch.setattr(spice, "DECKS", folder)
    return folder


def test_deck_writes_parameters_variables_and_fragments(decks):
    text = spice.deck("divider", SETTINGS_ENV, params={"vin": 0.7, "rtop": 3000}, variables={"run": "lo"},
                      lines=[".nodeset v(b)=0.2"])
    lines = text.splitlines()
    assert lines[0] == "* resistor divider"
    assert ".include /run/header.sp" in lines
    assert ".param vin = 0.7" in lines
    assert ".param rtop = 3000" in lines
    assert lines.index(".param rtop = 3000") < lines.index(".nodeset v(b)=0.2") < lines.index("R1 a b {rtop}")
    assert f".include {decks / 'lower.sp'}" in lines
    assert lines.index(".control") + 1 == lines.index("set run = lo")
    assert lines[-1] == ".end"


def test_deck_needs_one_control_section_for_variables(decks):
    (decks / "quiet.sp").write_text("* no control\nR1 a 0 1k\n")
    with pytest.raises(SimulationError, match="control"):
        spice.deck("quiet", SETTINGS_ENV, variables={"run": "x"})
    assert spice.deck("quiet", SETTINGS_ENV).splitlines()[-2] == "R1 a 0 1k"


def test_deck_refuses_its_own_end(decks):
    (decks / "ended.sp").write_text("* ended\nR1 a 0 1k\n.end\n")
    with pytest.raises(SimulationError, match=".end"):
        spice.deck("ended", SETTINGS_ENV)


def test_deck_keeps_every_digit_of_a_float(decks):
    value = 0.1 + 0.2
    text = spice.deck("divider", SETTINGS_ENV, params={"vin": value, "rtop": 1e3})
    assert f".param vin = {value!r}" in text
    assert float(text.split(".param vin = ")[1].split()[0]) == value


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True])
def test_deck_refuses_a_parameter_that_is_not_a_number(decks, value):
    with pytest.raises(SimulationError):
        spice.deck("divider", SETTINGS_ENV, params={"vin": value})


def test_deck_names_a_missing_deck(decks):
    with pytest.raises(SimulationError, match="missing"):
        spice.deck("nodeck", SETTINGS_ENV)


def test_deck_needs_a_title_line(decks):
    (decks / "untitled.sp").write_text("R1 a 0 1k\n")
    with pytest.raises(SimulationError, match="title"):
        spice.deck("untitled", SETTINGS_ENV)


def test_expand_puts_fragments_in_place_and_keeps_corner_includes(decks):
    text = spice.expand(spice.deck("divider", SETTINGS_ENV, params={"vin": 1, "rtop": 1}))
    assert "R2 b 0 1k" in text
    assert "R1 a b {rtop}" in text
    assert ".include /run/netlist.sp" in text


def test_expand_fails_on_a_missing_fragment(decks):
    (decks / "lower.sp").unlink()
    with pytest.raises(SimulationError, match="missing"):
        spice.expand(spice.deck("divider", SETTINGS_ENV))


def test_deck_runs_in_ngspice_with_its_parameters(decks, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    corner = tmp_path / "corner.sp"
    corner.write_text("* empty corner\n")
    text = spice.deck("divider", {"header": corner, "netlist": corner}, params={"vin": 0.9, "rtop": 2000},
                      variables={"run": "lo"})
    text = "\n".join(line for line in text.splitlines() if not line.endswith("params.sp")) + "\n"
    (tmp_path / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = spice.meas_values(proc.stdout)
    assert values["vb"] == pytest.approx(0.3, rel=1e-6)
    assert "run lo" in proc.stdout


def test_written_parameter_goes_in_as_its_text(decks):
    text = spice.deck("divider", SETTINGS_ENV, params={"vin": spice.written("0.7"), "rtop": spice.written("4.0n")})
    assert '.param vin = "0.7"' in text
    assert '.param rtop = "4.0n"' in text


def test_run_lines_go_where_the_deck_marks_them(decks):
    (decks / "marked.sp").write_text("* marked\nR1 a b 1k\n* run lines\nR2 b 0 1k\n")
    lines = spice.deck("marked", SETTINGS_ENV, lines=["Vx a 0 1"]).splitlines()
    assert lines.index("R1 a b 1k") < lines.index("Vx a 0 1") < lines.index("R2 b 0 1k")
    assert "* run lines" not in lines
    (decks / "twice.sp").write_text("* twice\n* run lines\n* run lines\n")
    with pytest.raises(SimulationError, match="more than once"):
        spice.deck("twice", SETTINGS_ENV)

"""Logic bench parsing and counting"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

from bench import codes, logic

NAMES = ["cold_start_312", "cold_start_250", "band_search_fails"]


@pytest.fixture
def files(cases):
    return cases / "logic_bench"


def test_all_cases_pass(files):
    outcome = logic.read_results(files / "results_pass.xml", NAMES)
    print(outcome)
    assert outcome == dict.fromkeys(NAMES, True)
    lines = logic.report(outcome, 0, [])
    assert lines == ["failures = 0", "cases = 4", "reset_unknowns = 0"]


def test_failed_cases_are_counted_and_stay_in(files):
    outcome = logic.read_results(files / "results_some_fail.xml", NAMES)
    print(outcome)
    assert outcome == {"cold_start_312": False, "cold_start_250": True, "band_search_fails": False}
    assert logic.report(outcome, 0, [])[:2] == ["failures = 2", "cases = 4"]


@pytest.mark.parametrize("unknowns, failures", [(0, 0), (3, 1)])
def test_the_reset_test_is_a_case(files, unknowns, failures):
    outcome = logic.read_results(files / "results_pass.xml", NAMES)
    lines = logic.report(outcome, unknowns, [])
    assert lines == [f"failures = {failures}", "cases = 4", f"reset_unknowns = {unknowns}"]


@pytest.mark.parametrize("name, message", [
    ("results_garbled.xml", "cannot read"),
    ("results_one_missing.xml", "no result for band_search_fails"),
    ("results_simulator_stopped.xml", "simulator stopped during band_search_fails"),
    ("results_not_started.xml", "could not start"),
    ("results_absent.xml", "cannot read"),
])
def test_unfinished_or_unreadable_results_fail(files, name, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_results(files / name, NAMES)


def test_results_of_a_case_the_module_does_not_hold_fail(files):
    with pytest.raises(logic.BenchError, match="does not hold"):
        logic.read_results(files / "results_pass.xml", NAMES[:2])


def test_figures_are_read_in_order(files):
    figures = logic.read_figures(files / "figures_good.txt")
    assert figures == [("coldstart_312_us", 15.1104), ("coldstart_250_us", 14.2), ("relock_standby_us", 0.4213)]
    lines = logic.report(dict.fromkeys(NAMES, True), 0, figures)
    assert lines[3:] == ["coldstart_312_us = 15.1104", "coldstart_250_us = 14.2", "relock_standby_us = 0.4213"]


def test_garbled_figures_fail(files):
    with pytest.raises(logic.BenchError, match="coldstart_250_us = fast"):
        logic.read_figures(files / "figures_garbled.txt")


def test_case_names_are_the_cocotb_tests(files):
    assert logic.case_names(files / "cases_module.py") == ["first_case", "second_case"]
    with pytest.raises(logic.BenchError, match="no cocotb test"):
        logic.case_names(files / "figures_good.txt")
    with pytest.raises(logic.BenchError, match="cannot read"):
        logic.case_names(files / "absent.py")


def test_the_bench_module_holds_the_cases_that_the_rows_ask_for():
    names = logic.case_names()
    print(names)
    assert len(names) + 1 >= 7

    # cases of the design review's rows R25 to R29, R33 and R36, beside the earlier ones
    review = ["cold_start_250", "cold_start_312", "reference_glitch", "reference_phase_step", "manual_code_writes",
              "steady_static_error", "reference_pause_in_band_search", "reference_pause_in_gain_count",
              "reference_pause_in_band_search_manual", "reference_pause_in_gain_count_manual",
              "acquisition_timeout_automatic", "acquisition_timeout_manual", "trim_nearest_pair",
              "reference_stuck_high", "reference_stuck_low"]
    assert [name for name in review if name not in names] == []
    assert len(set(names)) == len(names)


# logs

MACHINE_PATH = re.compile(r"(?<![\w.])/(?:work|tmp|home|root|usr|opt|var)/")


def test_committed_logs_hold_no_machine_path(files):
    found = [(path.name, number) for path in sorted(files.iterdir()) if path.is_file()
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
             if MACHINE_PATH.search(line)]
    assert found == []


def test_folders_are_stripped_from_log_lines():
    text = ("/w/main/tests/cases/logic/reset_tb.sv:98: $finish called\n"
            "file /w/main/build/logic/build/sim.vvp, root /w/main, other /w/main2/x and \"/w/main\"\n")
    stripped = logic.strip_folders(text, ["/w/main", "/w/main/build/logic"])
    print(stripped)
    assert stripped == ("tests/cases/logic/reset_tb.sv:98: $finish called\n"
                        "file build/sim.vvp, root ., other /w/main2/x and \".\"\n")

    # the same folders in the other order give the same text
    assert logic.strip_folders(text, ["/w/main/build/logic", "/w/main"]) == stripped
    assert logic.strip_folders("no path here", ["/w/main"]) == "no path here"


def test_reset_unknowns_count_every_bit(files):
    assert logic.unknown_bits((files / "reset_clean.log").read_text().splitlines()) == 0

    # one x in ic after reset, lock x and two z in STATUS after release
    assert logic.unknown_bits((files / "reset_unknown.log").read_text().splitlines()) == 4


def test_a_short_reset_log_fails(files):
    with pytest.raises(logic.BenchError, match="printed outputs"):
        logic.unknown_bits((files / "reset_short.log").read_text().splitlines())
    lines = (files / "reset_clean.log").read_text().splitlines()
    with pytest.raises(logic.BenchError, match="before its end"):
        logic.unknown_bits([line for line in lines if line != "DONE"])


def test_a_bench_that_cannot_read_its_results_exits_non_zero(files, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test", lambda work: 0)
    monkeypatch.setattr(logic, "cocotb_cases",
                        lambda work, selected: (files / "results_garbled.xml", files / "figures_good.txt"))
    monkeypatch.setattr("sys.argv", ["logic.py"])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code != 0
    assert "failures" not in capsys.readouterr().out


def test_a_missing_tool_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["logic.py"])
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert stop.value.code != 0
    assert "iverilog is not on PATH" in capsys.readouterr().err


# bridge between the pins and the model

@pytest.fixture
def bridge():
    folder = str(pathlib.Path(__file__).resolve().parent / "cocotb")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    import bridge as module
    return module


def test_band_lines_decode_as_the_ring_reads_them(bridge):
    # unit k stays in while the band is below k
    for band in range(16):
        lines = sum(1 << (unit - 1) for unit, keep in enumerate(codes.band_lines(band), start=1) if keep)
        assert bridge.band_of(lines) == band
    assert bridge.band_of(0b111111100000000) == 8


@pytest.mark.parametrize("lines", [0b000000000000001, 0b111111100000001, 0b011111111111111])
def test_band_lines_out_of_thermometer_order_fail(bridge, lines):
    with pytest.raises(bridge.BridgeError, match="not a thermometer"):
        bridge.band_of(lines)


def test_nominal_tables_give_the_tt_range_and_overlap(bridge):
    ring = bridge.nominal_parameters(312.5e6).ring

    # 2.252 to 7.46 GHz over the 0.25 to 0.45 V window with 0.31 band overlap (schematic, tt)
    assert ring.frequency(0, 0.25) == pytest.approx(2.252e9, rel=1e-4, abs=0)
    assert ring.frequency(15, 0.45) == pytest.approx(7.46e9, rel=1e-4, abs=0)
    overlaps = [(ring.frequency(band, 0.45) - ring.frequency(band + 1, 0.25))
                / (ring.frequency(band, 0.45) - ring.frequency(band, 0.25)) for band in range(15)]
    print(f"overlap {min(overlaps):.4f} to {max(overlaps):.4f}")
    assert min(overlaps) == pytest.approx(0.3103, abs=1e-3)
    assert all(ring.gain(band, 0.35) > 0 for band in range(16))

    # 5 GHz and 4 GHz fall in bands 10 and 7 at the middle preset
    assert ring.frequency(10, 0.30) < 5e9 < ring.frequency(10, 0.40)
    assert ring.frequency(7, 0.30) < 4e9 < ring.frequency(7, 0.40)

    # code x 2 uA
    pump = bridge.nominal_parameters(312.5e6).pump
    assert pump.currents(20, 0.35) == pytest.approx((40e-6, 40e-6), rel=1e-9, abs=0)


def test_a_slow_ring_reaches_no_band(bridge):
    ring = bridge.nominal_parameters(312.5e6, ring_scale=0.6).ring
    assert max(ring.frequency(band, 0.35) for band in range(16)) < 0.9 * 5e9


def test_the_bench_runs_a_case_with_the_root_on_the_search_path(tmp_path):
    # The root on PYTHONPATH must not let bench/ shadow the model package in the simulator's Python.
    root = pathlib.Path(__file__).resolve().parent.parent
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(root)}
    print("running bench/logic.py band_search_cannot_converge", flush=True)
    result = subprocess.run([sys.executable, "bench/logic.py", "band_search_cannot_converge"], cwd=root,
                            env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr[-3000:]
    assert result.stdout.splitlines() == ["failures = 0", "cases = 2", "reset_unknowns = 0"]

    # the logs name files relative to the folders they were made in
    logs = {path.name: path.read_text(errors="replace") for path in (tmp_path / "logic").iterdir()
            if path.suffix in (".log", ".xml")}
    print(sorted(logs))
    assert {"reset_test.log", "results.xml"} <= set(logs)
    assert "tests/cases/logic/reset_tb.sv:" in logs["reset_test.log"]
    assert [name for name, text in logs.items() if str(root) in text or str(tmp_path) in text] == []
    assert str(root) not in result.stderr

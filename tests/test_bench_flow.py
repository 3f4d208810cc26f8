"""Flow bench report parsing"""
import json
import os
import textwrap

import pytest

from bench import flow

DESIGN = "cells 2412\ncell_area 402.118 um2\ncore_area 1024.550 um2\n"


def timing_report(folder, slow_setup, fast_setup, slow_hold, fast_hold, unit="ps", design=DESIGN):
    path = folder / "6_corner_timing.rpt"
    path.write_text(
        f"corner slow setup_slack {slow_setup} {unit}\n"
        f"corner slow hold_slack {slow_hold} {unit}\n"
        f"corner fast setup_slack {fast_setup} {unit}\n"
        f"corner fast hold_slack {fast_hold} {unit}\n" + design
    )
    return path


def route_files(folder, counts, metric):
    log = folder / "5_2_route.log"
    passes = "".join(f"[INFO DRT-0195] Start optimization iteration.\n[INFO DRT-0199]   Number of violations = {count}.\n"
                     for count in counts)
    log.write_text(passes + "[INFO DRT-0198] Complete detail routing.\n")
    metrics = folder / "5_2_route.json"
    metrics.write_text(json.dumps({flow.ROUTE_METRIC: metric}))
    return log, metrics


def final_sdc(folder, early="0.9500", late="1.0500"):
    path = folder / "6_final.sdc"
    path.write_text(f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n")
    return path


# slacks

def test_worst_slack_of_each_check_is_taken_in_both_orders(tmp_path):
    for slow_setup, fast_setup, slow_hold, fast_hold, setup_corner, hold_corner in [
        (120.5, 310.0, 45.0, -12.5, "slow", "fast"),
        (310.0, 120.5, -12.5, 45.0, "fast", "slow"),
    ]:
        slacks, design = flow.read_timing(timing_report(tmp_path, slow_setup, fast_setup, slow_hold, fast_hold))
        print(slacks)
        assert flow.worst(slacks["setup"]) == (pytest.approx(0.1205, rel=1e-12), setup_corner)
        assert flow.worst(slacks["hold"]) == (pytest.approx(-0.0125, rel=1e-12), hold_corner)
        assert design == {"cells": 2412, "cell_area": 402.118, "core_area": 1024.55}


def test_slack_in_ps_is_read_in_ns(tmp_path):
    in_ps, _ = flow.read_timing(timing_report(tmp_path, 120.5, 310, 45, 60, unit="ps"))
    in_ns, _ = flow.read_timing(timing_report(tmp_path, 0.1205, 0.31, 0.045, 0.06, unit="ns"))
    print(in_ps, in_ns)
    for check in ("setup", "hold"):
        for corner in flow.CORNERS:
            assert in_ps[check][corner] == pytest.approx(in_ns[check][corner], rel=1e-12)
    assert in_ps["setup"]["slow"] == pytest.approx(0.1205, rel=1e-12)


@pytest.mark.parametrize("unit", ["", "us", "PS", "cycles"])
def test_slack_without_a_known_unit_fails(tmp_path, unit):
    with pytest.raises(flow.BenchError):
        flow.read_timing(timing_report(tmp_path, 120.5, 310, 45, 60, unit=unit))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.read_timing(tmp_path / "6_corner_timing.rpt")


def test_missing_corner_fails(tmp_path):
    path = timing_report(tmp_path, 120.5, 310, 45, 60)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "fast hold" not in line))
    with pytest.raises(flow.BenchError, match="no hold slack at fast"):
        flow.read_timing(path)


def test_missing_area_fails(tmp_path):
    path = timing_report(tmp_path, 120.5, 310, 45, 60, design="cells 2412\ncell_area 402.118 um2\n")
    with pytest.raises(flow.BenchError, match="core_area"):
        flow.read_timing(path)


@pytest.mark.parametrize("value", ["12O.5", "nan", "inf", "120.5.3", "--"])
def test_garbled_slack_fails(tmp_path, value):
    with pytest.raises(flow.BenchError):
        flow.read_timing(timing_report(tmp_path, value, 310, 45, 60))


def test_repeated_slack_fails(tmp_path):
    path = timing_report(tmp_path, 120.5, 310, 45, 60)
    path.write_text(path.read_text() + "corner slow setup_slack 500 ps\n")
    with pytest.raises(flow.BenchError, match="twice"):
        flow.read_timing(path)


# derate

def test_final_constraints_carry_the_derate(tmp_path):
    flow.check_derate(final_sdc(tmp_path))


@pytest.mark.parametrize("early, late", [("0.9500", "1.1000"), ("1.0500", "0.9500"), ("0.95", "1.05x")])
def test_wrong_or_missing_derate_fails(tmp_path, early, late):
    with pytest.raises(flow.BenchError, match="derate"):
        flow.check_derate(final_sdc(tmp_path, early, late))


def test_constraints_without_derate_fail(tmp_path):
    path = tmp_path / "6_final.sdc"
    path.write_text("create_clock -name ref_clk -period 3200.0000 [get_ports {ref_clk}]\n")
    with pytest.raises(flow.BenchError, match="not set"):
        flow.check_derate(path)


# route violations

def test_violations_after_the_last_pass_are_read(tmp_path):
    assert flow.read_violations(*route_files(tmp_path, [812, 37, 3], 3)) == 3
    assert flow.read_violations(*route_files(tmp_path, [3, 0], 0)) == 0


def test_violation_count_that_disagrees_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="against"):
        flow.read_violations(*route_files(tmp_path, [812, 0], 812))


@pytest.mark.parametrize("metric", ["0", 0.0, None, True])
def test_garbled_violation_metric_fails(tmp_path, metric):
    with pytest.raises(flow.BenchError):
        flow.read_violations(*route_files(tmp_path, [0], metric))


def test_route_log_without_a_count_fails(tmp_path):
    log, metrics = route_files(tmp_path, [], 0)
    with pytest.raises(flow.BenchError, match="no violation count"):
        flow.read_violations(log, metrics)


def test_missing_route_metrics_fail(tmp_path):
    log, metrics = route_files(tmp_path, [0], 0)
    metrics.write_text(json.dumps({"detailedroute__route__wirelength": 100}))
    with pytest.raises(flow.BenchError, match=flow.ROUTE_METRIC):
        flow.read_violations(log, metrics)
    metrics.unlink()
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.read_violations(log, metrics)


# whole bench

def flow_tree(work):
    folders = {name: work / name / flow.STAGE_FOLDER for name in ("reports", "results", "logs")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    timing_report(folders["reports"], 120.5, 310, 45, -12.5)
    final_sdc(folders["results"])
    route_files(folders["logs"], [12, 0], 0)


def test_figures_of_a_finished_run(tmp_path):
    flow_tree(tmp_path)
    lines = flow.figures(tmp_path)
    print(lines)
    assert lines == ["setup_slack_ns = 0.1205", "hold_slack_ns = -0.0125", "route_violations = 0", "cells = 2412",
                     "cell_area_um2 = 402.118", "core_area_um2 = 1024.55"]


def fake_flow(tmp_path, monkeypatch, body):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/bash\n" + textwrap.dedent(body))
    os.chmod(script, 0o755)
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


@pytest.mark.parametrize("body", ["echo placement failed; exit 2\n", "exit 0\n"], ids=["failed", "no_reports"])
def test_flow_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys, body):
    fake_flow(tmp_path, monkeypatch, body)
    with pytest.raises(SystemExit) as stop:
        flow.main()
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""

"""Flow bench"""
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN_SCRIPT = ROOT / "flow" / "run.sh"
STAGE_FOLDER = pathlib.Path("asap7") / "pll_ctrl" / "base"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^corner (\S+) (setup|hold)_slack ({NUMBER}) (\S+)$")
COUNT_LINE = re.compile(r"^cells (\d+)$")
AREA_LINE = re.compile(rf"^(cell_area|core_area) ({NUMBER}) um2$")
DERATE_LINE = re.compile(rf"^set_timing_derate\s+-(early|late)\s+({NUMBER})\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ROUTE_METRIC = "detailedroute__route__drc_errors"


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"cannot read the {what} {path}: {exc}") from exc


def finite(text, path):
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{path}: {text} is not a number")
    return value


# final timing report

def read_timing(path):
    """Worst setup and hold slack in ns at each corner, the logic cell count and the areas in um2."""
    slacks = {"setup": {}, "hold": {}}
    design = {}
    for number, line in enumerate(read_text(path, "timing report").splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        slack = SLACK_LINE.match(line)
        count = COUNT_LINE.match(line)
        area = AREA_LINE.match(line)
        if slack:
            corner, check, value, unit = slack.groups()
            if unit not in TIME_UNITS:
                raise BenchError(f"{path}:{number}: unknown time unit {unit}")
            if corner in slacks[check]:
                raise BenchError(f"{path}:{number}: {check} slack at {corner} is reported twice")
            slacks[check][corner] = finite(value, path) * TIME_UNITS[unit]
        elif count:
            key, value = "cells", int(count.group(1))
        elif area:
            key, value = area.group(1), finite(area.group(2), path)
        else:
            raise BenchError(f"{path}:{number}: cannot read '{line}'")
        if not slack:
            if key in design:
                raise BenchError(f"{path}:{number}: {key} is reported twice")
            design[key] = value

    for check, by_corner in slacks.items():
        missing = [corner for corner in CORNERS if corner not in by_corner]
        if missing:
            raise BenchError(f"{path}: no {check} slack at {', '.join(missing)}")
    missing = [key for key in ("cells", "cell_area", "core_area") if key not in design]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return slacks, design


def worst(by_corner):
    """Worst slack over the kit's corners, and the corner that gives it."""
    corner = min(CORNERS, key=lambda name: by_corner[name])
    return by_corner[corner], corner


def check_derate(path):
    """The final constraints must carry the 5% derate, or the slacks are not the row's."""
    found = {}
    for line in read_text(path, "final constraints").splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if found != DERATE:
        raise BenchError(f"{path}: timing derate is {found or 'not set'}, not {DERATE}")


# detailed route

def read_violations(log_path, metrics_path):
    """DRC count after the last detailed-route pass, from the log, checked against the stage's metrics."""
    counts = VIOLATIONS_LINE.findall(read_text(log_path, "route log"))
    if not counts:
        raise BenchError(f"{log_path}: the detailed router reports no violation count")
    try:
        metrics = json.loads(read_text(metrics_path, "route metrics"))
        metric = metrics[ROUTE_METRIC]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise BenchError(f"{metrics_path}: no {ROUTE_METRIC}: {exc}") from exc
    if not isinstance(metric, int) or isinstance(metric, bool):
        raise BenchError(f"{metrics_path}: {ROUTE_METRIC} is {metric!r}, not a count")
    if metric != int(counts[-1]):
        raise BenchError(f"{metrics_path}: {metric} violations against {counts[-1]} in {log_path}")
    return metric


def figures(work):
    """Figure lines from a finished flow run in work."""
    reports = work / "reports" / STAGE_FOLDER
    results = work / "results" / STAGE_FOLDER
    logs = work / "logs" / STAGE_FOLDER
    check_derate(results / "6_final.sdc")
    slacks, design = read_timing(reports / "6_corner_timing.rpt")
    violations = read_violations(logs / "5_2_route.log", logs / "5_2_route.json")

    setup, setup_corner = worst(slacks["setup"])
    hold, hold_corner = worst(slacks["hold"])
    log(f"flow bench: worst setup at {setup_corner}, worst hold at {hold_corner}")
    return [
        f"setup_slack_ns = {setup:.6g}",
        f"hold_slack_ns = {hold:.6g}",
        f"route_violations = {violations}",
        f"cells = {design['cells']}",
        f"cell_area_um2 = {design['cell_area']:.6g}",
        f"core_area_um2 = {design['core_area']:.6g}",
    ]


def run_flow(work):
    """Run the stock flow afresh in work, and give its wall and CPU time in seconds."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as output:
        status = subprocess.run([str(RUN_SCRIPT), str(work)], stdout=output, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if status != 0:
        raise BenchError(f"the flow stopped with status {status}, see {work / 'flow.log'}")
    return wall, cpu


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "flow").resolve() / "flow"
    log(f"flow bench: stock OpenROAD flow on rtl/ for asap7 in {work}")
    try:
        wall, cpu = run_flow(work)
        log(f"flow bench: flow took {wall:.0f} s wall and {cpu:.0f} s CPU")
        lines = figures(work)
    except BenchError as exc:
        log(f"flow bench: {exc}")
        sys.exit(1)
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

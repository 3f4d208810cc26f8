"""Corner crossings"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import textwrap

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import tables  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/pll.toml"
OUTPUT = ROOT / "doc/crossings.md"
RECORD = "crossing.json"
FIRST_LINE = "<!-- Written by bench/crossings.py (make crossings); do not edit by hand -->"

# The points between the corners that the specification's ranges allow: each is a corner of
# signoff/pll.limits.toml with some of its conditions moved.
CROSSINGS = {
    "slow_cold": dict(corner="ss", at={"temp": -40.0}),
    "fast_hot_low": dict(corner="ff", at={"vdd": 0.665, "temp": 85.0}),
    "fast_passives_high": dict(corner="ff", at={"res_scale": 1.2, "cap_scale": 1.2}),
    "slow_passives_low": dict(corner="ss", at={"res_scale": 0.8, "cap_scale": 0.8}),
    "slow_resistors_low": dict(corner="ss", at={"res_scale": 0.8, "cap_scale": 1.2}),
    "fast_resistors_high": dict(corner="ff", at={"res_scale": 1.2, "cap_scale": 0.8}),
}

# The shortest bench that judges each block
BENCHES = {
    "preset": "bias, lpf",
    "window": "pfd",
    "pump": "cp",
    "pumptrack": "cp (tracking ends)",
    "vco": "vco",
    "tail": "vco",
    "sustain": "vco, d2s (sustain)",
    "supply": "bias, vco, d2s (supply ripple)",
    "divider": "d2s, div2, div8",
    "duty": "outbuf",
    "standby": "lpf (C1 held)",
}

MODELS = {"tt": "7nm_TT", "ss": "7nm_SS", "ff": "7nm_FF"}


class CrossingError(RuntimeError):
    pass


def log(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


def conditions(config, crossing, root=ROOT):
    """Process, vdd, temp and passives that a crossing must hand to its bench."""
    corners = read_corners(config, root)
    spec = CROSSINGS[crossing]
    if spec["corner"] not in corners:
        raise CrossingError(f"{config} has no corner {spec['corner']}")
    corner = corners[spec["corner"]]
    values = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"]),
              "res_scale": float(corner["params"]["res_scale"]), "cap_scale": float(corner["params"]["cap_scale"])}
    values.update(spec["at"])
    return {"process": corner["process"], **values}


def read_corners(config, root=ROOT):
    try:
        return {corner["name"]: corner for corner in tables.read_config(config, root)[1]}
    except tables.TableError as exc:
        raise CrossingError(str(exc)) from exc


def command(config, bench, crossing, folder, root=ROOT):
    """signoff sim of one bench at one crossing.

    A row's own at would replace the corner's value of a condition that the crossing leaves alone, and
    split the run into one for each row, so every condition that a row of the bench sets is given too.
    """
    spec = CROSSINGS[crossing]
    at = dict(spec["at"])
    values = conditions(config, crossing, root)
    rows, _ = read_rows(config, root)
    for row in bench_rows(rows, bench):
        for name in row.get("at", {}):
            if name in values and name != "process":
                at.setdefault(name, values[name])
    words = ["signoff", "sim", str(config), bench, "--corner", spec["corner"], "--out", str(folder), "-j", "1"]
    for name, value in at.items():
        words += ["--at", f"{name}={value:g}"]
    return words


def read_rows(config, root=ROOT):
    try:
        return tables.read_rows(config, root=root)
    except tables.TableError as exc:
        raise CrossingError(str(exc)) from exc


def run_folder(runs, bench, crossing):
    return pathlib.Path(runs) / bench / crossing


def environment():
    """This environment with the running Python's folder first on PATH, because signoff starts benches as python3."""
    env = dict(os.environ)
    env["PATH"] = os.pathsep.join([str(pathlib.Path(sys.executable).parent), env.get("PATH", "")])
    return env


def run_one(config, runs, bench, crossing):
    """Run one bench at one crossing with signoff sim, and record its exit status and CPU."""
    folder = run_folder(runs, bench, crossing)

    # Remove the last run first, so that none of its files can pass for this run's.
    shutil.rmtree(folder, ignore_errors=True)
    folder.parent.mkdir(parents=True, exist_ok=True)
    words = command(config, bench, crossing, folder)
    log(f"{bench} at {crossing}: " + " ".join(words))

    # Count the CPU of every process below signoff, ngspice included.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, env=environment())
        status, output = done.returncode, done.stdout + done.stderr
    except OSError as exc:
        status, output = 127, f"cannot start signoff: {exc}\n"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(output)
    record = {"bench": bench, "crossing": crossing, "status": status, "cpu_s": round(cpu, 1),
              "command": " ".join(words)}
    (folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    log(f"{bench} at {crossing}: exit {status}, {cpu:.0f} s CPU")
    return record


def read_record(folder, bench, crossing):
    path = pathlib.Path(folder) / RECORD
    try:
        record = json.loads(path.read_text())
    except OSError:
        return None
    except json.JSONDecodeError as exc:
        raise CrossingError(f"{path} is not JSON: {exc}") from exc
    if record.get("bench") != bench or record.get("crossing") != crossing:
        raise CrossingError(f"{path} records {record.get('bench')} at {record.get('crossing')}, "
                            f"not {bench} at {crossing}")
    if not isinstance(record.get("status"), int) or not isinstance(record.get("cpu_s"), (int, float)):
        raise CrossingError(f"{path} holds no exit status or CPU time")
    return record


def read_header(folder, bench):
    """Process, vdd, temp and passives of the corner header that signoff wrote for the bench's run."""
    headers = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*/header.spice"))
    if len(headers) != 1:
        raise CrossingError(f"{folder}: {len(headers)} corner headers for {bench}, where one is expected")
    text = headers[0].read_text()
    found = {}
    for process, model in MODELS.items():
        if re.search(rf"^\.include\s+\S*{model}\.pm\b", text, re.MULTILINE | re.IGNORECASE):
            found.setdefault("process", []).append(process)
    match = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if match:
        found["temp"] = float(match.group(1))
    for name in ("vdd", "res_scale", "cap_scale"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if match:
            found[name] = float(match.group(1))
    if len(found.get("process", [])) == 1:
        found["process"] = found["process"][0]
    return found


def wrong_conditions(meant, got):
    """Each condition that the run did not get, as words."""
    wrong = []
    for name, value in meant.items():
        have = got.get(name)
        if isinstance(value, str):
            ok = have == value
        else:
            ok = isinstance(have, float) and math.isclose(have, value, rel_tol=1e-9, abs_tol=1e-12)
        if not ok:
            wrong.append(f"{name} {'missing' if have is None else have} where {value} was meant")
    return wrong


def first_error(folder):
    """The first error that signoff reported for a run, without its paths, or None."""
    try:
        text = (pathlib.Path(folder) / "sim.log").read_text()
    except OSError:
        return None
    match = re.search(r"exited with \d+: (?:[\w.]+Error: )?(.+)", text)
    if not match:
        return None
    return re.split(r"[;,] see \S*/", match.group(1))[0].strip().replace("|", "/")


def bench_rows(rows, bench):
    return [row for row in rows if tables.bench_of(row) == bench]


def judge(row, value):
    """Margin and status of one figure; the margin is positive inside the limit."""
    margin = tables.margin(row, value)
    word = "met" if margin >= 0 else "missed"
    return margin, word + " (stretch)" * bool(row.get("stretch"))


def read_run(config, root, rows, corners, held, folder, crossing, record):
    """Each held row's worst value in one run, and the reason when the run failed as a whole."""
    if record is None:
        return {}, "not run"
    if record["status"] not in (0, 1):
        error = first_error(folder)
        return {}, f"signoff sim exited with {record['status']}" + (f" ({error})" if error else "")

    # check that the run got the crossing's conditions
    try:
        got = read_header(folder, tables.bench_of(held[0]))
        wrong = wrong_conditions(conditions(config, crossing, root), got)
    except OSError as exc:
        raise CrossingError(f"cannot read the corner header of {folder}: {exc}") from exc
    values, _ = tables.read_values(pathlib.Path(folder) / "spec/values.csv", rows, corners)
    if wrong:
        return {}, "the run got " + ", ".join(wrong)

    # take the worst value of each row at the crossing's corner
    corner = CROSSINGS[crossing]["corner"]
    if stray := sorted(set(values) - {row["name"] for row in held}):
        raise CrossingError(f"{folder}: values for rows of other benches: {', '.join(stray)}")
    if elsewhere := sorted(name for name, by_corner in values.items() if set(by_corner) != {corner}):
        raise CrossingError(f"{folder}: values of {', '.join(elsewhere)} at a corner other than {corner}")
    found = {row["name"]: tables.worst(row, values[row["name"]][corner]) for row in held if row["name"] in values}

    # signoff sim exits with 1 for a missed row or a failed run, and with 0 only when every row holds
    missed = any(judge(row, found[row["name"]])[1] == "missed" for row in held if row["name"] in found)
    if record["status"] == 1 and not missed:
        return {}, first_error(folder) or "signoff sim exited with 1 and no row missed"
    if record["status"] == 0 and missed:
        return {}, "signoff sim exited with 0 where a row is missed"
    return found, None


def results(config, runs, benches, crossings, root=ROOT):
    """A result for each row of each bench at each crossing: value, margin and status, or failed."""
    rows, corners = tables.read_rows(config, root=root)
    out, records = [], []
    for bench in benches:
        held = bench_rows(rows, bench)
        if not held:
            raise CrossingError(f"no row of {config} is measured by the bench {bench}")
        for crossing in crossings:
            folder = run_folder(runs, bench, crossing)
            record = read_record(folder, bench, crossing)
            records.append(record or {"bench": bench, "crossing": crossing, "status": None, "cpu_s": None})
            found, reason = read_run(config, root, rows, corners, held, folder, crossing, record)
            for row in held:
                result = dict(row=row, crossing=crossing, value=None, margin=None)
                if reason:
                    result["status"] = "failed: " + reason
                elif row["name"] not in found:
                    result["status"] = "failed: the bench printed no value"
                else:
                    result["value"] = found[row["name"]]
                    result["margin"], result["status"] = judge(row, result["value"])
                out.append(result)
    return out, records


def number(value):
    return f"{value:.4g}"


def describe(values):
    passives = (f"resistors and capacitors {values['res_scale']:g}" if values["res_scale"] == values["cap_scale"]
                else f"resistors {values['res_scale']:g}, capacitors {values['cap_scale']:g}")
    return f"{values['process']} devices, {values['vdd']:g} V, {values['temp']:g} C, {passives}"


def document(out, records, benches, crossings, config=CONFIG, root=ROOT):
    lines = [FIRST_LINE, "", "# Corner crossings", ""]
    lines += textwrap.wrap(
        "The sign-off corners move process, supply, temperature and passives together. The crossings below move "
        "them apart within the specification's ranges (0.7 V +-5%, -40 to 85 C, resistors and capacitors +-20%), "
        "and each block's shortest bench is run once at each of them, outside CI. Every figure comes from the "
        "block's schematic at that crossing, and a row whose source names the model takes the schematic's "
        "figures into the linear loop model. The vco bench simulates -40 C and 85 C itself at every point, so "
        "a crossing moves only its process, supply and passives. To repeat every run and rewrite this page, "
        "run `make crossings`.", 110) + [""]
    lines += ["| Crossing | Corner | Conditions |", "|---|---|---|"]
    for name in crossings:
        lines.append(f"| {name} | {CROSSINGS[name]['corner']} | {describe(conditions(config, name, root))} |")
    lines += ["", "| Bench | Blocks |", "|---|---|"]
    lines += [f"| {bench} | {BENCHES.get(bench, '')} |" for bench in benches]
    lines += ["", "## Results", "",
              *textwrap.wrap("The margin is the distance inside the nearer limit, in the row's unit, and is negative "
                             "for a miss. A run that failed, or a figure that its bench did not print, is shown as "
                             "failed with the reason, and has no value.", 110),
              "", "| Row | Figure | Crossing | Limit | Value | Margin | Source | Status |", "|---" * 8 + "|"]
    for result in out:
        row = result["row"]
        unit = f" {row['unit']}" if row.get("unit") else ""
        value = "" if result["value"] is None else number(result["value"]) + unit
        margin = "" if result["margin"] is None else number(result["margin"]) + unit
        if result["value"] is None:
            value = margin = "none"
        lines.append(f"| {row['name']} | {row['figure']} | {result['crossing']} | {tables.limit_text(row)}{unit} | "
                     f"{value} | {margin} | {tables.source(row, 'schematic')} | {result['status']} |")
    lines += ["", "## CPU", "", "| Bench | " + " | ".join(crossings) + " | Total |",
              "|---" * (len(crossings) + 2) + "|"]
    total = 0.0
    for bench in benches:
        cells, sum_bench = [], 0.0
        for crossing in crossings:
            record = next(r for r in records if r["bench"] == bench and r["crossing"] == crossing)
            if record["cpu_s"] is None:
                cells.append("not run")
            else:
                cells.append(f"{record['cpu_s']:.0f} s")
                sum_bench += record["cpu_s"]
        total += sum_bench
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum_bench:.0f} s |")
    lines += ["", f"The whole set of runs took {total / 60:.1f} core-minutes."]
    return "\n".join(lines) + "\n"


def run_apart(config, runs, pairs, jobs):
    """Run the pairs, jobs at a time, each in a Python process of its own so that its CPU is counted alone."""
    def run_pair(pair):
        bench, crossing = pair
        words = [sys.executable, str(pathlib.Path(__file__).resolve()), "run", str(runs), "--bench", bench,
                 "--crossing", crossing, "--config", str(config)]
        return pair, subprocess.run(words, cwd=ROOT).returncode

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        broken = [pair for pair, status in pool.map(run_pair, pairs) if status != 0]
    if broken:
        raise CrossingError("the run of " + ", ".join(f"{bench} at {crossing}" for bench, crossing in broken)
                            + " stopped with an error")


def chosen(names, known, what):
    if unknown := [name for name in names if name not in known]:
        raise CrossingError(f"no {what} {', '.join(unknown)}; there are: {', '.join(known)}")
    return names or list(known)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table", "all"],
                        help="run the benches, write the table from their folders, or both")
    parser.add_argument("runs", help="folder that holds a run folder for each bench and crossing")
    parser.add_argument("--bench", action="append", default=[], help="one bench, once for each (default: all)")
    parser.add_argument("--crossing", action="append", default=[], help="one crossing, once for each (default: all)")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at once, one ngspice thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise CrossingError(f"--jobs must be 1 or more, not {args.jobs}")
    benches = chosen(args.bench, list(BENCHES), "bench")
    crossings = chosen(args.crossing, list(CROSSINGS), "crossing")

    # run each bench at each crossing
    if args.action in ("run", "all"):
        pairs = [(bench, crossing) for bench in benches for crossing in crossings]
        if args.jobs == 1:
            for bench, crossing in pairs:
                run_one(args.config, args.runs, bench, crossing)
        else:
            run_apart(args.config, args.runs, pairs, args.jobs)

    # write the table from the run folders
    if args.action in ("table", "all"):
        out, records = results(args.config, args.runs, benches, crossings)
        pathlib.Path(args.output).write_text(document(out, records, benches, crossings, args.config))
        failed = [r for r in out if r["status"].startswith("failed")]
        missed = [r for r in out if r["status"].startswith("missed")]
        log(f"wrote {args.output}: {len(out)} figures, {len(missed)} missed, {len(failed)} failed")
        if failed:
            log("failed: " + ", ".join(f"{r['row']['name']} at {r['crossing']}" for r in failed))
            return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, tables.TableError) as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        sys.exit(2)

"""Logic bench"""
import argparse
import ast
import contextlib
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cocotb"
CASE_MODULE = "loop_cases"
RESET_BENCH = ROOT / "tests" / "cases" / "logic" / "reset_tb.sv"
PACKAGE = "trim_table.sv"
TOP = "pll_ctrl"
OUTPUTS = {"en", "wake", "pen", "oen", "pd", "c", "ic", "rs", "hold", "pre", "rstn", "lock", "reg_rdata"}
RESET_LINE = re.compile(r"^(reset|released) pll_ctrl (\S+) ([01xzXZ]+)$")
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def sources():
    """RTL files with the package first, since Icarus reads a package before its users."""
    files = sorted(RTL.glob("*.sv"))
    if not any(path.name == PACKAGE for path in files):
        raise BenchError(f"rtl/{PACKAGE} is missing")
    return [path for path in files if path.name == PACKAGE] + [path for path in files if path.name != PACKAGE]


def case_names(module=CASES / f"{CASE_MODULE}.py"):
    """Names of the cocotb tests in the case module, in order."""
    try:
        tree = ast.parse(pathlib.Path(module).read_text())
    except (OSError, SyntaxError) as exc:
        raise BenchError(f"cannot read the cases in {module}: {exc}") from exc
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"{module} holds no cocotb test")
    return names


# results

def read_results(path, expected):
    """Passed and failed case names from a cocotb results file; every expected case must be there."""
    path = pathlib.Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as exc:
        raise BenchError(f"cannot read the results {path}: {exc}") from exc
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a testcase has no name")
        if name in outcome:
            raise BenchError(f"{path}: {name} is reported twice")
        if case.find("skipped") is not None:
            raise BenchError(f"{path}: {name} was skipped")
        if case.find("error") is not None:
            raise BenchError(f"{path}: {name} could not start: {case.find('error').get('message')}")
        failure = case.find("failure")
        if failure is not None and (failure.get("type") == "SimFailure"
                                    or "ended prematurely" in (failure.get("message") or "")):
            raise BenchError(f"{path}: the simulator stopped during {name}")
        outcome[name] = failure is None
    missing = [name for name in expected if name not in outcome]
    if missing:
        raise BenchError(f"{path}: no result for {', '.join(missing)}, so the simulation stopped early")
    unknown = [name for name in outcome if name not in expected]
    if unknown:
        raise BenchError(f"{path}: results for cases that the module does not hold: {', '.join(unknown)}")
    return outcome


def read_figures(path):
    """Figures that the cases wrote as 'name = number', in order; a garbled line fails."""
    path = pathlib.Path(path)
    if not path.exists():
        return []
    figures = []
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise BenchError(f"{path}: cannot read the figure line {line!r}")
        figures.append((match.group(1), float(match.group(2))))
    return figures


def unknown_bits(lines):
    """Bits of pll_ctrl's outputs that are neither 0 nor 1, after reset and after release."""
    found = {}
    for line in lines:
        match = RESET_LINE.match(line)
        if match:
            phase, name, bits = match.groups()
            found[phase, name] = sum(bit not in "01" for bit in bits)
    seen = {name.split("@")[0] for _, name in found}
    if seen != OUTPUTS or {phase for phase, _ in found} != {"reset", "released"}:
        raise BenchError(f"the reset test printed outputs {sorted(seen)} in phases "
                         f"{sorted({phase for phase, _ in found})}")
    if "DONE" not in lines:
        raise BenchError("the reset test stopped before its end")
    return sum(found.values())


# logs

def strip_folders(text, folders):
    """Text with each folder's path and its separator removed, the longest first, so that a log names files
    relative to the folder it was made in."""
    for folder in sorted({str(folder) for folder in folders}, key=len, reverse=True):
        text = re.sub(re.escape(folder) + r"(/|(?![\w.-]))", lambda match: "" if match.group(1) else ".", text)
    return text


def strip_file(path, folders):
    path = pathlib.Path(path)
    if path.exists():
        path.write_text(strip_folders(path.read_text(errors="replace"), folders))


@contextlib.contextmanager
def stdout_to_stderr(folders):
    """Send what the simulator writes on stdout to stderr, with the folders stripped, since stdout carries
    the figures alone."""
    sys.stdout.flush()
    saved = os.dup(1)
    reader, writer = os.pipe()
    os.dup2(writer, 1)
    os.close(writer)

    def copy():
        with os.fdopen(reader, errors="replace") as stream:
            for line in stream:
                sys.stderr.write(strip_folders(line, folders))
                sys.stderr.flush()

    thread = threading.Thread(target=copy, daemon=True)
    thread.start()
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)
        thread.join(timeout=60)


# simulations

def need(tool):
    if shutil.which(tool) is None:
        raise BenchError(f"{tool} is not on PATH")


def reset_test(work):
    """Compile the reset testbench with the RTL in Icarus, run it and count the unknown output bits."""
    need("iverilog")
    need("vvp")
    image = work / "reset_tb.vvp"

    # Compile from the root with relative names, which the simulator then prints in its log.
    files = [path.relative_to(ROOT) for path in sources() + [RESET_BENCH]]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-vector", "-s", "reset_tb",
               "-o", str(image)] + [str(path) for path in files]
    log("compiling the reset test")
    build = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=ROOT)
    if build.returncode != 0:
        raise BenchError(f"the reset test does not compile:\n{build.stderr}")
    log("running the reset test")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300, cwd=work)
    output = strip_folders(run.stdout + run.stderr, (ROOT, work))
    (work / "reset_test.log").write_text(output)
    if run.returncode != 0:
        raise BenchError(f"the reset test stopped with code {run.returncode}:\n{output[-2000:]}")
    return unknown_bits(run.stdout.splitlines())


def cocotb_cases(work, selected=None, module=CASE_MODULE, environment=None):
    """Build pll_ctrl for cocotb and run the cases; returns the results file and the figures file."""
    need("iverilog")
    need("vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise BenchError(f"cocotb is not installed: {exc}") from exc
    # Put the project's root ahead of bench/, where the name model would find bench/model.py, since the
    # simulator's Python takes this search path.
    for path in (CASES, ROOT):
        while str(path) in sys.path:
            sys.path.remove(str(path))
        sys.path.insert(0, str(path))
    results = work / "results.xml"
    figures = work / "figures.txt"
    for path in (results, figures):
        path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    log("building pll_ctrl for the cocotb cases")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=work / "build", timescale=("1ps", "1fs"),
                     always=True, log_file=work / "build.log")
        log("running the cocotb cases against the loop model")
        with stdout_to_stderr((ROOT, work)):
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=work / "build", test_dir=work,
                        results_xml=str(results), testcase=selected,
                        extra_env={"LOGIC_FIGURES": str(figures), **(environment or {})})
    except (RuntimeError, OSError, subprocess.SubprocessError) as exc:
        raise BenchError(f"the cocotb simulation failed: {exc}") from exc

    # keep the logs free of the folders they were made in
    for path in (results, work / "build.log"):
        strip_file(path, (ROOT, work))
    return results, figures


def report(outcome, unknowns, figures):
    """Figure lines, with the reset test counted as a case of its own."""
    outcome = {**outcome, "reset": unknowns == 0}
    for name, passed in outcome.items():
        log(f"{name}: {'pass' if passed else 'FAIL'}")
    lines = [f"failures = {sum(not passed for passed in outcome.values())}", f"cases = {len(outcome)}",
             f"reset_unknowns = {unknowns}"]
    return lines + [f"{name} = {value:.6g}" for name, value in figures]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="run these cocotb cases alone")
    args = parser.parse_args()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "logic").resolve() / "logic"
    work.mkdir(parents=True, exist_ok=True)
    log("logic bench: RTL in Icarus against the edge model with nominal tt tables from tests/cases/logic_bench, "
        "not yet fitted at the corner")
    try:
        expected = case_names()
        if args.cases:
            unknown = [name for name in args.cases if name not in expected]
            if unknown:
                raise BenchError(f"no case named {', '.join(unknown)}")
            expected = args.cases
        unknowns = reset_test(work)
        log(f"reset test: {unknowns} unknown output bits")
        results, figures_file = cocotb_cases(work, args.cases or None)
        outcome = read_results(results, expected)
        figures = read_figures(figures_file)
    except BenchError as exc:
        log(f"logic bench: {exc}")
        sys.exit(1)

    for line in report(outcome, unknowns, figures):
        print(line)


if __name__ == "__main__":
    main()

"""Control logic build helpers and synthesis"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "cases" / "logic"
PACKAGE = RTL / "trim_table.sv"


def sources(files=None):
    """Every RTL file, the package first, since Icarus reads a package before its users."""
    files = sorted(RTL.glob("*.sv")) if files is None else list(files)
    package = [path for path in files if path.name == PACKAGE.name]
    if not package:
        pytest.fail(f"{PACKAGE.name} is missing")
    return package + [path for path in files if path.name != PACKAGE.name]


def simulate(tmp_path, bench, top, defines=(), parameters=None, extra=(), include=None, rtl=None, cwd=None):
    """Compile the RTL with one testbench in Icarus, run it and return its printed lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    bench = pathlib.Path(bench)
    if not bench.is_file():
        pytest.fail(f"testbench {bench} is missing")

    # compile
    image = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-Wno-sensitivity-entire-vector",
               "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    if include is not None:
        command += ["-I", str(include)]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    command += [str(path) for path in sources(rtl)] + [str(path) for path in extra] + [str(bench)]
    print(f"compiling {bench.name} as {top}", flush=True)
    build = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stderr

    # run, and fail on any assertion the bench raised
    print(f"running {top}", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600, cwd=cwd)
    assert run.returncode == 0, run.stdout + run.stderr
    text = run.stdout
    errors = [line for line in text.splitlines() if line.startswith(("ERROR", "FATAL"))]
    assert not errors, "\n".join(errors)
    assert "DONE" in text.splitlines(), f"{bench.name} stopped before its end:\n{text[-2000:]}"
    return text.splitlines()


def values(lines, name):
    """Integers printed as 'name = value' by a testbench, in order."""
    pattern = re.compile(rf"^{re.escape(name)} = (-?\d+)$")
    found = [int(match.group(1)) for line in lines if (match := pattern.match(line))]
    if not found:
        pytest.fail(f"the testbench printed no {name}")
    return found


def test_synthesis_leaves_no_latch(tmp_path):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")

    # synthesise the top and assert that no latch is inferred
    files = " ".join(str(path) for path in sources())
    script = (f"read_slang {files}; synth -top pll_ctrl; "
              "check -assert; select -assert-none t:$dlatch t:$_DLATCH_*; select -assert-min 1 t:$_DFF*; stat")
    print("synthesising pll_ctrl in yosys", flush=True)
    result = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    assert result.returncode == 0, result.stdout + result.stderr + log[-3000:]
    assert "0 errors" in log or "ERROR" not in log
    cells = re.search(r"^\s+(\d+) cells$", log, re.MULTILINE)
    assert cells, "yosys printed no cell count"
    print(f"pll_ctrl: {cells.group(1)} cells, no latch", flush=True)


def test_verilator_lint_is_clean():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")

    # every warning class, on the whole top
    print("linting pll_ctrl in Verilator", flush=True)
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "pll_ctrl"]
                            + [str(path) for path in sources()], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr, result.stderr

"""Junction areas on every device"""
import pathlib
import re

import pytest

from bench import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^\s*\"?(N\w+)\s+(\S+\s+){4}[np]mos_\w+\b(.*)$", re.IGNORECASE)
TERMINALS = (("asej", "psej"), ("adej", "pdej"))


def junction_faults(line):
    """What is wrong with the junction parameters of one MOS instance line; empty when none."""
    match = DEVICE.match(line)
    if not match:
        return []
    fins = re.search(r"\bnfin=(\d+)", match.group(3))
    if not fins:
        return [f"{match.group(1)}: no nfin"]
    faults = []
    for area, perimeter in TERMINALS:
        found_area = re.search(rf"\b{area}=\{{+(ja|jas)\((\d+)\)\}}+", line)
        found_perimeter = re.search(rf"\b{perimeter}=\{{+(jp|jps)\((\d+)\)\}}+", line)
        if not found_area or not found_perimeter:
            faults.append(f"{match.group(1)}: {area} or {perimeter} missing")
            continue
        if found_area.group(2) != fins.group(1) or found_perimeter.group(2) != fins.group(1):
            faults.append(f"{match.group(1)}: {area} or {perimeter} taken for another fin count")
        if (found_area.group(1) == "jas") != (found_perimeter.group(1) == "jps"):
            faults.append(f"{match.group(1)}: {area} and {perimeter} disagree on a shared diffusion")
    return faults


def netlist_files():
    files = sorted(ROOT.glob("spice/*.sp")) + sorted(ROOT.glob("bench/**/*.py")) + sorted(ROOT.glob("bench/**/*.sp"))
    return [path for path in files if path.is_file()]


# the checker itself

def test_checker_accepts_a_device_with_its_junctions():
    line = "Nn1 y a vss vss nmos_lvt nfin=4 asej={ja(4)} adej={jas(4)} psej={jp(4)} pdej={jps(4)} ; note"
    assert junction_faults(line) == []


def test_checker_reads_doubled_braces_of_a_format_string():
    line = "Nm y a 0 0 pmos_lvt nfin=2 asej={{ja(2)}} adej={{ja(2)}} psej={{jp(2)}} pdej={{jp(2)}}"
    assert junction_faults(line) == []


def test_checker_finds_a_bare_device():
    assert junction_faults("Nn1 y a vss vss nmos_lvt nfin=4 l=42n") != []


def test_checker_finds_a_missing_perimeter():
    assert junction_faults("Nn1 y a vss vss nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)}") != []


def test_checker_finds_junctions_of_another_fin_count():
    line = "Nn1 y a vss vss nmos_lvt nfin=8 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}"
    assert junction_faults(line) != []


def test_checker_finds_a_half_shared_terminal():
    line = "Nn1 y a vss vss nmos_lvt nfin=4 asej={jas(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}"
    assert junction_faults(line) != []


def test_checker_leaves_other_lines_alone():
    assert junction_faults("R1 a b 10k") == []
    assert junction_faults("* Nn1 is the input device") == []


# the netlists

def test_every_device_of_every_block_and_bench_has_its_junctions():
    faults = []
    count = 0
    for path in netlist_files():
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if DEVICE.match(line):
                count += 1
            faults += [f"{path.relative_to(ROOT)}:{number}: {fault}" for fault in junction_faults(line)]
    assert count > 400, f"only {count} devices found: the pattern no longer matches the netlists"
    assert faults == []


def test_rule_constants_are_the_kits():
    params = spice.read_params(ROOT / "spice/params.sp")
    assert params["fin_pitch"] == pytest.approx(27e-9)
    assert params["gate_pitch"] == pytest.approx(54e-9)
    assert params["gate_width"] == pytest.approx(20e-9)
    assert params["sd_length"] == pytest.approx(34e-9)


def test_rule_gives_a_four_fin_device_its_footprint():
    text = (ROOT / "spice/params.sp").read_text()
    area = re.search(r"^\.func ja\(n\) \{(.+)\}$", text, re.MULTILINE).group(1)
    perimeter = re.search(r"^\.func jp\(n\) \{(.+)\}$", text, re.MULTILINE).group(1)
    names = {"n": 4, "fin_pitch": 27e-9, "sd_length": 34e-9}
    assert eval(area, {"__builtins__": {}}, names) == pytest.approx(3.672e-15)
    assert eval(perimeter, {"__builtins__": {}}, names) == pytest.approx(2.84e-7)

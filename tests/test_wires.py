"""Wire-load sweep table tests"""
import pytest

from bench import wires
from bench.tables import TableError

HEADER = "row,where,value,unit,netlist\n"


def write(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def run(cases, tmp_path, single_lines, double_lines):
    single = write(tmp_path / "single.csv", single_lines)
    double = write(tmp_path / "double.csv", double_lines)
    out = tmp_path / "wires.md"
    wires.main([str(single), str(double), str(out), "--single-run", "run one", "--double-run", "run two",
                "--config", str(cases / "tables/config.toml"), "--root", str(cases)])
    return out.read_text()


def row_line(text, name, corner):
    every = text.split("## Every row")[1]
    return next(line for line in every.splitlines() if line.startswith(f"| {name} (") and f"| {corner} |" in line)


def test_margins_and_moves_against_max_and_min(cases, tmp_path):
    text = run(cases, tmp_path,
               ["pump_window,tt,4,%,schematic", "range_high,tt,5.5,GHz,schematic"],
               ["pump_window,tt,6,%,schematic", "range_high,tt,5.2,GHz,schematic"])
    pump = row_line(text, "pump_window", "tt")
    assert "| 4 | 6 | +2 | 6 | 4 | met |" in pump
    high = row_line(text, "range_high", "tt")
    assert "| 5.5 | 5.2 | -0.3 | 0.5 | 0.2 | met |" in high
    largest = text.split("## Largest moves")[1].split("## Every row")[0]
    assert largest.index("range_high") < largest.index("pump_window")
    assert "+60.0 %" in largest and "+33.3 %" in largest


def test_worst_of_several_values_in_both_orders(cases, tmp_path):
    for order in ([8.0, 12.9], [12.9, 8.0]):
        text = run(cases, tmp_path, [f"bandwidth,tt,{v},MHz,model" for v in order],
                   [f"bandwidth,tt,{v},MHz,model" for v in order])
        assert "| 12.9 | 12.9 |" in row_line(text, "bandwidth", "tt")
        assert "missed (missed with single loads too)" in row_line(text, "bandwidth", "tt")


def test_row_lost_with_double_loads_is_a_failed_run(cases, tmp_path):
    text = run(cases, tmp_path, ["pump_window,tt,4,%,schematic", "pump_window,ss,5,%,schematic"],
               ["pump_window,tt,4.5,%,schematic"])
    assert "failed run" in row_line(text, "pump_window", "ss")


def test_miss_with_double_loads_only(cases, tmp_path):
    text = run(cases, tmp_path, ["pump_window,ff,9,%,schematic"], ["pump_window,ff,11,%,schematic"])
    assert row_line(text, "pump_window", "ff").endswith("| missed |")


def test_missing_or_garbled_values_fail(cases, tmp_path):
    with pytest.raises(TableError):
        run(cases, tmp_path, ["pump_window,tt,four,%,schematic"], ["pump_window,tt,4,%,schematic"])
    with pytest.raises(TableError):
        wires.main([str(tmp_path / "none.csv"), str(tmp_path / "none.csv"), str(tmp_path / "out.md"),
                    "--single-run", "a", "--double-run", "b", "--config", str(cases / "tables/config.toml"), "--root", str(cases)])
    with pytest.raises(TableError):
        run(cases, tmp_path, [], [])


def test_runs_must_be_named(cases, tmp_path):
    single = write(tmp_path / "single.csv", ["pump_window,tt,4,%,schematic"])
    with pytest.raises(TableError):
        wires.main([str(single), str(single), str(tmp_path / "out.md"), "--single-run", " ", "--double-run", "b",
                    "--config", str(cases / "tables/config.toml"), "--root", str(cases)])

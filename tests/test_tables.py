"""Results table generator tests"""
import pathlib
import subprocess
import sys

import pytest

from bench import tables
from bench.tables import TableError

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def config(cases):
    return tables.read_rows(cases / "tables/config.toml", root=cases)


@pytest.fixture
def values(cases, config):
    rows, corners = config
    return tables.read_values(cases / "tables/values.csv", rows, corners)


def table_lines(config, values):
    rows, corners = config
    lines = tables.table(rows, corners, *values)
    return {line.split(" | ")[0].lstrip("| ").split(" (")[0]: line for line in lines[2:]}


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def write_values(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + body)
    return path


# configuration

def test_rows_come_from_the_include_then_the_project(config):
    rows, corners = config
    assert corners == ["tt", "ss", "ff"]
    assert [row["name"] for row in rows] == ["range_high", "pump_window", "bandwidth", "jitter_stretch", "power",
                                             "model_agreement", "logic_bench", "inwin_window"]


def test_rows_of_the_project_configuration():
    rows, corners = tables.read_rows(ROOT / "signoff/pll.toml")
    names = [row["name"] for row in rows]
    print(f"{len(rows)} rows at {corners}")
    assert corners == ["tt", "ss", "ff"]
    assert {"range_low", "bandwidth", "jitter", "lock_corners_low", "flow_violations", "preset_settle"} <= set(names)

    # every row names its source without a value
    for row in rows:
        assert tables.source(row, None) in {"model", "schematic", "model and schematic", "RTL", "routed logic",
                                            *tables.SOURCE_BY_FIGURE.values()}


@pytest.mark.parametrize("about, netlist, expected", [
    ("gain after trim (model fitted at the corner)", "schematic", "model"),
    ("mismatch (transistors, pump bench)", None, "schematic"),
    ("ring on the kit's BSIM-CMG models", "schematic", "schematic"),
    ("difference between the model's and the transistors' response", None, "model and schematic"),
])
def test_source_of_a_row(about, netlist, expected):
    assert tables.source({"name": "row", "figure": "bench.figure", "about": about}, netlist) == expected


@pytest.mark.parametrize("figure, expected", [
    ("loop.lock_error_ps", "settling run"),
    ("loop.drift_ps", "settling run"),
    ("loop.power_mw", "transistor run"),
    ("loop.model_error_pct", "transistor run"),
])
def test_source_of_the_loop_rows_names_the_run(figure, expected):
    # the lock rows' about text says transistors, but their figure comes from the settling run
    found = tables.source({"name": "row", "figure": figure, "about": "largest phase error (transistors)"}, None)
    print(f"{figure}: {found}")
    assert expected in found and found.startswith(("schematic", "model and schematic"))


def test_source_of_a_row_that_names_none_fails():
    with pytest.raises(TableError, match="names neither"):
        tables.source({"name": "row", "figure": "bench.figure", "about": "a figure"}, None)


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "config.toml").write_text('include = "nowhere.toml"\n')
    with pytest.raises(TableError, match="cannot read"):
        tables.read_rows(tmp_path / "config.toml", root=tmp_path)


def test_a_configuration_without_rows_fails(tmp_path):
    (tmp_path / "config.toml").write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(TableError, match="no \\[\\[spec\\]\\] row"):
        tables.read_rows(tmp_path / "config.toml", root=tmp_path)


# worst and status

def test_known_table(config, values):
    lines = table_lines(config, values)
    expected = {
        "range_high": ["range_high (GHz)", "at least 5", "6.63", "5.41", "8.78", "schematic", "met"],
        "pump_window": ["pump_window (%)", "at most 10", "3.3", "12.5", "3", "schematic", "missed at ss"],
        "bandwidth": ["bandwidth (MHz)", "7.5 to 12.5", "12.3", "7.6", "12.45", "model", "met"],
        "jitter_stretch": ["jitter_stretch (ps)", "at most 3.5", "not measured", "not measured", "not measured",
                           "model", "not measured (stretch)"],
        "power": ["power (mW)", "at most 13", "1.69", "", "", "schematic (transistor run)", "met"],
        "model_agreement": ["model_agreement (%)", "at most 20", "not measured", "not measured", "not measured",
                            "model and schematic (transistor run)", "not measured"],
        "logic_bench": ["logic_bench (cases)", "at most 0", "not measured", "", "", "RTL", "not measured"],
        "inwin_window": ["inwin_window (ps)", "at most 50", "33.5", "43.7", "not measured", "schematic",
                         "not measured at ff"],
    }
    for name, row in expected.items():
        print(f"{name}: {lines[name]}")
        assert cells(lines[name]) == row


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_same_in_either_order(tmp_path, config, order):
    rows, corners = config
    body = ["bandwidth,tt,12.3,MHz,schematic", "bandwidth,tt fref_mhz=250.0,7.55,MHz,schematic",
            "bandwidth,tt,9.9,MHz,schematic", "pump_window,tt,3.3,%,schematic", "pump_window,tt,4.1,%,schematic",
            "range_high,tt,5.41,GHz,schematic", "range_high,tt,6.63,GHz,schematic"]
    path = write_values(tmp_path, "\n".join(body[::order]) + "\n")
    lines = table_lines(config, tables.read_values(path, rows, corners))
    assert cells(lines["bandwidth"])[2] == "7.55"
    assert cells(lines["pump_window"])[2] == "4.1"
    assert cells(lines["range_high"])[2] == "5.41"


@pytest.mark.parametrize("numbers, expected", [((7.4, 12.45), 7.4), ((12.6, 7.55), 12.6), ((7.6, 12.3), 7.6)])
def test_worst_of_a_two_sided_limit_is_the_least_margin(config, numbers, expected):
    rows, _ = config
    bandwidth = next(row for row in rows if row["name"] == "bandwidth")
    assert tables.worst(bandwidth, list(numbers)) == expected
    assert tables.worst(bandwidth, list(numbers[::-1])) == expected


def test_margin_sign_of_each_limit(config):
    rows, _ = config
    by_name = {row["name"]: row for row in rows}
    assert tables.margin(by_name["range_high"], 5.41) == pytest.approx(0.41)
    assert tables.margin(by_name["range_high"], 4.8) == pytest.approx(-0.2)
    assert tables.margin(by_name["pump_window"], 12.5) == pytest.approx(-2.5)
    assert tables.margin(by_name["bandwidth"], 12.6) == pytest.approx(-0.1)


def test_a_row_missed_at_one_corner_is_missed_even_if_another_is_unmeasured(tmp_path, config):
    rows, corners = config
    path = write_values(tmp_path, "inwin_window,ss,61,ps,schematic\n")
    lines = table_lines(config, tables.read_values(path, rows, corners))
    assert cells(lines["inwin_window"])[-1] == "missed at ss"


def test_a_row_without_values_is_never_met(tmp_path, config):
    rows, corners = config
    path = write_values(tmp_path, "")
    lines = table_lines(config, tables.read_values(path, rows, corners))
    for line in lines.values():
        assert cells(line)[-1].startswith("not measured")


# garbled or missing values

@pytest.mark.parametrize("body, message", [
    ("range_high,tt,fast,GHz,schematic\n", "not a number"),
    ("range_high,tt,nan,GHz,schematic\n", "not finite"),
    ("range_high,tt,6.6,GHz\n", "4 fields"),
    ("range_high,xx,6.6,GHz,schematic\n", "names no corner"),
    ("range_hi,tt,6.6,GHz,schematic\n", "no row is named"),
    ("range_high,tt,6.6,MHz,schematic\n", "unit"),
])
def test_garbled_values_fail(tmp_path, config, body, message):
    rows, corners = config
    with pytest.raises(TableError, match=message):
        tables.read_values(write_values(tmp_path, body), rows, corners)


@pytest.mark.parametrize("text", ["", "row,value\nrange_high,6.6\n", "range_high,tt,6.6,GHz,schematic\n"])
def test_values_without_their_header_fail(tmp_path, config, text):
    rows, corners = config
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError, match="first line"):
        tables.read_values(path, rows, corners)


def test_missing_values_file_fails(tmp_path, config):
    rows, corners = config
    with pytest.raises(TableError, match="cannot read"):
        tables.read_values(tmp_path / "nowhere.csv", rows, corners)


# documents

def document(text_between=""):
    return f"# Title\n\nBefore.\n\n{tables.BEGIN}\n{text_between}\n{tables.END}\n\nAfter.\n"


def test_block_replaces_only_the_marked_lines():
    text = tables.replace_block(document("old table"), [tables.BEGIN, "new table", tables.END])
    assert text == "# Title\n\nBefore.\n\n" + tables.BEGIN + "\nnew table\n" + tables.END + "\n\nAfter.\n"


@pytest.mark.parametrize("text", ["no markers\n", document() + tables.BEGIN + "\n",
                                  f"{tables.END}\nx\n{tables.BEGIN}\n"])
def test_block_needs_one_pair_of_markers_in_order(text):
    with pytest.raises(TableError):
        tables.replace_block(text, [tables.BEGIN, tables.END])


def run_main(*args):
    return subprocess.run([sys.executable, str(ROOT / "bench/tables.py"), *map(str, args)], capture_output=True,
                          text=True)


def test_main_writes_every_document_and_names_the_run(tmp_path, cases):
    first, second = tmp_path / "README.md", tmp_path / "datasheet.md"
    first.write_text(document())
    second.write_text(document("stale"))
    result = run_main(cases / "tables/values.csv", first, second, "--run", "signoff run at commit 1234abc",
                      "--config", ROOT / "signoff/pll.toml")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    for path in (first, second):
        text = path.read_text()
        assert "Run: signoff run at commit 1234abc." in text
        assert "| range_high (GHz) | at least 5 | 6.63 | 5.41 | 8.78 | schematic | met |" in text
        assert "stale" not in text and text.endswith("After.\n")

    # a second run gives the same text
    before = first.read_text()
    assert run_main(cases / "tables/values.csv", first, "--run", "signoff run at commit 1234abc").returncode == 0
    assert first.read_text() == before


def test_block_names_the_values_without_a_path_of_this_machine(config, values, tmp_path):
    rows, corners = config
    outside = "\n".join(tables.block(rows, corners, *values, "a run", tmp_path / "out/spec/values.csv"))
    assert "`spec/values.csv`" in outside and str(tmp_path) not in outside
    inside = "\n".join(tables.block(rows, corners, *values, "a run", ROOT / "build/signoff/pll/spec/values.csv"))
    assert "`build/signoff/pll/spec/values.csv`" in inside and str(ROOT) not in inside


def test_main_takes_the_order_that_make_tables_gives(tmp_path, cases):
    # values, then --run, then the documents, as the Makefile's tables target writes them
    first = tmp_path / "README.md"
    first.write_text(document())
    result = run_main(cases / "tables/values.csv", "--run", "signoff run at commit 1234abc", first,
                      "--config", ROOT / "signoff/pll.toml")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "Run: signoff run at commit 1234abc." in first.read_text()


def test_main_writes_nothing_when_one_document_lacks_the_markers(tmp_path, cases):
    first, second = tmp_path / "README.md", tmp_path / "datasheet.md"
    first.write_text(document("old"))
    second.write_text("no markers\n")
    result = run_main(cases / "tables/values.csv", first, second, "--run", "a run")
    assert result.returncode == 1
    assert "marker" in result.stderr
    assert first.read_text() == document("old")


@pytest.mark.parametrize("values", ["nowhere.csv", "garbled.csv"])
def test_main_fails_on_a_missing_or_garbled_values_file(tmp_path, values):
    (tmp_path / "garbled.csv").write_text(HEADER + "range_low,tt,\x00,GHz,schematic\n")
    target = tmp_path / "README.md"
    target.write_text(document("old"))
    result = run_main(tmp_path / values, target, "--run", "a run")
    assert result.returncode == 1
    assert result.stderr.startswith("tables: ")
    assert target.read_text() == document("old")


def test_main_needs_a_run_name(tmp_path, cases):
    target = tmp_path / "README.md"
    target.write_text(document())
    assert run_main(cases / "tables/values.csv", target).returncode != 0
    assert run_main(cases / "tables/values.csv", target, "--run", " ").returncode == 1


# missed rows of a run

RUN_CONFIG = ROOT / "tests/cases/tables/run.toml"


@pytest.fixture
def run_config():
    return tables.read_rows(RUN_CONFIG)


def run_missed(values, *args):
    result = run_main("--missed", values, "--config", RUN_CONFIG, "--bench", "vco", "--bench", "loop",
                      "--corner", "tt", *args)
    print(result.stdout, result.stderr)
    return result


def judged(run_config, path, run_corners=("tt",)):
    rows, corners = run_config
    values, _ = tables.read_values(path, rows, corners)
    held, missed, unmeasured = tables.judge_run(rows, corners, values, ["vco", "loop"], list(run_corners))
    return ([row["name"] for row in held], {row["name"]: at for row, at in missed},
            {row["name"]: at for row, at in unmeasured})


def test_a_run_with_a_missed_row_names_it_and_passes(cases):
    result = run_missed(cases / "tables/run_missed.csv")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["missed: lock_corners_low at tt"]


def test_a_run_with_every_row_met_says_so_and_passes(cases):
    result = run_missed(cases / "tables/run_met.csv")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["missed: none of the 5 rows"]


def test_a_run_with_a_row_without_a_value_fails(cases):
    result = run_missed(cases / "tables/run_unmeasured.csv")
    assert result.returncode == 1
    assert result.stdout.splitlines() == ["missed: none of the 5 rows"]
    assert result.stderr.startswith("tables: not measured")
    assert "lock_corners_low at tt" in result.stderr


@pytest.mark.parametrize("text", [None, "", "row,value\nlock_corners,10.6\n",
                                  HEADER + "lock_corners,tt,locked,ps,schematic\n",
                                  HEADER + "lock_corners,tt,10.6,ns,schematic\n"])
def test_a_run_with_a_missing_or_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    result = run_missed(path)
    assert result.returncode == 1
    assert result.stderr.startswith("tables: ")
    assert "missed" not in result.stdout


def test_a_run_holds_only_the_rows_of_its_benches(cases, run_config):
    held, missed, unmeasured = judged(run_config, cases / "tables/run_met.csv")
    assert held == ["range_high", "power", "model_agreement", "lock_corners", "lock_corners_low"]
    assert missed == {} and unmeasured == {}


def test_the_250_mhz_run_counts_at_its_corner(cases, run_config):
    _, missed, unmeasured = judged(run_config, cases / "tables/run_missed.csv")
    assert missed == {"lock_corners_low": ["tt"]}
    assert unmeasured == {}


@pytest.mark.parametrize("order", [1, -1])
def test_a_run_judges_the_worst_in_either_order(tmp_path, cases, run_config, order):
    lines = (cases / "tables/run_met.csv").read_text().splitlines()[1:]
    lines += ["model_agreement,tt fref_mhz=250.0,20.5,%,schematic", "model_agreement,tt,19.9,%,schematic"]
    _, missed, _ = judged(run_config, write_values(tmp_path, "\n".join(lines[::order]) + "\n"))
    assert missed == {"model_agreement": ["tt"]}


def test_a_run_without_corners_holds_each_row_at_its_own(cases, run_config):
    _, missed, unmeasured = judged(run_config, cases / "tables/run_missed.csv", run_corners=())
    assert missed == {"lock_corners_low": ["tt"]}
    assert unmeasured == {name: ["ss", "ff"] for name in ["range_high", "model_agreement", "lock_corners",
                                                           "lock_corners_low"]}


@pytest.mark.parametrize("benches, run_corners, body, message", [
    (["vco", "lop"], ["tt"], "", "no row is measured by the bench lop"),
    (["vco", "loop"], ["typical"], "", "no corner typical"),
    (["vco", "loop"], ["tt"], "pump_window,tt,3.3,%,schematic\n", "not one of the run's"),
    (["vco", "loop"], ["tt"], "lock_corners,ss,10.6,ps,schematic\n", "does not hold it"),
])
def test_a_run_that_disagrees_with_its_values_fails(tmp_path, run_config, benches, run_corners, body, message):
    rows, corners = run_config
    values, _ = tables.read_values(write_values(tmp_path, body), rows, corners)
    with pytest.raises(TableError, match=message):
        tables.judge_run(rows, corners, values, benches, run_corners)


@pytest.mark.parametrize("extra", [["README.md"], ["--run", "a run"]])
def test_missed_takes_no_documents(cases, extra):
    assert run_missed(cases / "tables/run_met.csv", *extra).returncode == 2


def test_missed_needs_the_benches(cases):
    result = run_main("--missed", cases / "tables/run_met.csv", "--config", RUN_CONFIG, "--corner", "tt")
    assert result.returncode == 2
    assert "--bench" in result.stderr

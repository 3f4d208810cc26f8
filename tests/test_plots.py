"""Datasheet plot tests"""
import csv
import pathlib
import shutil
import subprocess
import sys

import pytest

from bench import plots

ROOT = pathlib.Path(__file__).resolve().parent.parent
SETTLE = "settle_errors.csv"
TRANSISTORS = "transistor_errors.csv"


@pytest.fixture
def run_folder(cases, tmp_path):
    folder = tmp_path / "loop/tt"
    shutil.copytree(cases / "plots", folder)
    return folder


def column(folder, name, key):
    with open(folder / name, newline="") as handle:
        return [float(row[key]) if row[key] else None for row in csv.DictReader(handle)]


def rewrite(path, keep):
    """Rewrite a CSV file with only the columns that keep accepts."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    wanted = [index for index, name in enumerate(rows[0]) if keep(name)]
    path.write_text("".join(",".join(row[index] for index in wanted) + "\n" for row in rows))


# the lock transient

def test_lock_transient_draws_both_runs(run_folder, tmp_path):
    output = tmp_path / "lock.png"
    figure = plots.lock_transient(run_folder, output, "tt")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size > 1000
    top, bottom = figure.axes
    titles = [axes.get_title().replace("\n", " ") for axes in (top, bottom)]
    print(titles)

    # settling run on top, with fb - ref as written and the limit shaded
    assert titles[0].startswith("Settling run: ") and titles[0].endswith(", tt")
    assert "ring and dividers behavioural" in titles[0]
    (settling,) = top.lines
    assert list(settling.get_xdata()) == column(run_folder, SETTLE, "t_ref_ns")
    assert list(settling.get_ydata()) == column(run_folder, SETTLE, "error_ps")
    (limit,) = top.patches
    assert (limit.get_y(), limit.get_y() + limit.get_height()) == (-50, 50)

    # transistor run below, its points and the model's line from the step on
    assert titles[1].startswith("Transistor run: every block as transistors") and titles[1].endswith(", tt")
    points, model = bottom.lines
    assert points.get_linestyle() == "None"
    assert list(points.get_ydata()) == column(run_folder, TRANSISTORS, "error_ps")
    assert len(points.get_xdata()) == 13
    assert list(model.get_xdata()) == column(run_folder, TRANSISTORS, "t_ref_ns")[3:]
    assert list(model.get_ydata()) == column(run_folder, TRANSISTORS, "model_error_ps")[3:]
    assert model.get_ydata()[0] == -100.0


@pytest.mark.parametrize("name, missing", [(SETTLE, "t_ref_ns"), (SETTLE, "error_ps"), (TRANSISTORS, "error_ps"),
                                           (TRANSISTORS, "model_error_ps")])
def test_lock_transient_fails_on_a_missing_column(run_folder, tmp_path, name, missing):
    rewrite(run_folder / name, lambda column_name: column_name != missing)
    with pytest.raises(ValueError, match=f"lacks the columns {missing}"):
        plots.lock_transient(run_folder, tmp_path / "lock.png", "tt")
    assert not (tmp_path / "lock.png").exists()


@pytest.mark.parametrize("name", [SETTLE, TRANSISTORS])
@pytest.mark.parametrize("header", [False, True])
def test_lock_transient_fails_on_an_empty_file(run_folder, tmp_path, name, header):
    path = run_folder / name
    path.write_text(path.read_text().splitlines(keepends=True)[0] if header else "")
    with pytest.raises(ValueError, match="holds no rows"):
        plots.lock_transient(run_folder, tmp_path / "lock.png", "tt")


@pytest.mark.parametrize("name", [SETTLE, TRANSISTORS])
def test_lock_transient_fails_on_a_missing_file(run_folder, tmp_path, name):
    (run_folder / name).unlink()
    with pytest.raises(FileNotFoundError):
        plots.lock_transient(run_folder, tmp_path / "lock.png", "tt")


@pytest.mark.parametrize("name, old, new", [
    (SETTLE, "339.2,72.8,", "339.2,,"),
    (SETTLE, "339.2,72.8,", "339.2,nan,"),
    (TRANSISTORS, "16.0,-92.4,", "16.0,,"),
    (TRANSISTORS, "16.0,-92.4,-94.1,", "16.0,-92.4,x,"),
])
def test_lock_transient_fails_on_a_garbled_value(run_folder, tmp_path, name, old, new):
    path = run_folder / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(ValueError, match="line [0-9]+"):
        plots.lock_transient(run_folder, tmp_path / "lock.png", "tt")


def test_lock_transient_fails_without_the_model(run_folder, tmp_path):
    path = run_folder / TRANSISTORS
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [",".join(line.split(",")[:2] + ["", line.split(",")[3]])
                                            for line in lines[1:]]) + "\n")
    with pytest.raises(ValueError, match="no model_error_ps"):
        plots.lock_transient(run_folder, tmp_path / "lock.png", "tt")


def test_plots_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench/plots.py"), str(tmp_path / "nowhere"),
                             str(tmp_path / "plots")], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stderr.startswith("plots: ")
    assert not list((tmp_path / "plots").glob("*.png"))

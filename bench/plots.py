"""Datasheet plots"""
import csv
import math
import pathlib
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LOCK_LIMIT_PS = 50


def read_table(path, columns, optional=()):
    """Rows of a CSV file as numbers by column. Only the optional columns may hold empty cells, read as None."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    if missing := [column for column in columns if column not in reader.fieldnames]:
        raise ValueError(f"{path} lacks the columns " + ", ".join(missing))
    table = []
    for number, row in enumerate(rows, start=2):
        numbers = {}
        for column in columns:
            text = row[column]
            if text == "" and column in optional:
                numbers[column] = None
                continue
            try:
                numbers[column] = float(text)
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {number}: {column} {text!r} is not a number") from None
            if not math.isfinite(numbers[column]):
                raise ValueError(f"{path}, line {number}: {column} {text!r} is not finite")
        table.append(numbers)
    return table


def title(text):
    return "\n".join(textwrap.wrap(text, 70))


def tuning_curves(table, output, corner):
    rows = read_table(table, ["band", "temp_c", "v", "f_ghz"])

    # one curve a band and temperature end
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    styles = {-40.0: ("tab:blue", "-"), 85.0: ("tab:red", "--")}
    temperatures = sorted({float(r["temp_c"]) for r in rows})
    for temp in temperatures:
        color, line = styles.get(temp, ("0.4", ":"))
        bands = sorted({int(r["band"]) for r in rows if float(r["temp_c"]) == temp})
        for band in bands:
            points = sorted((float(r["v"]), float(r["f_ghz"])) for r in rows
                            if int(r["band"]) == band and float(r["temp_c"]) == temp)
            volts, freqs = zip(*points)
            axes.plot(volts, freqs, color=color, linestyle=line, marker=".", markersize=3, linewidth=0.8,
                      label=f"{temp:g} C" if band == bands[0] else None)
    axes.axhspan(4.0, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("output (GHz)")
    ends = " and ".join(f"{t:g}" for t in temperatures)
    axes.set_title(f"Ring tuning by band at {ends} C, schematic, {corner}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")


def lock_transient(run_folder, output, corner):
    # read both runs
    run_folder = pathlib.Path(run_folder)
    settling = read_table(run_folder / "settle_errors.csv", ["t_ref_ns", "error_ps"])
    transistors = read_table(run_folder / "transistor_errors.csv", ["t_ref_ns", "error_ps", "model_error_ps"],
                             optional=["model_error_ps"])
    model = [row for row in transistors if row["model_error_ps"] is not None]
    if not model:
        raise ValueError(f"{run_folder / 'transistor_errors.csv'} holds no model_error_ps after the step")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), dpi=110)

    # settling run against the lock limit
    top.axhspan(-LOCK_LIMIT_PS, LOCK_LIMIT_PS, color="0.9", zorder=0, label=f"lock limit ±{LOCK_LIMIT_PS:g} ps")
    top.plot([row["t_ref_ns"] for row in settling], [row["error_ps"] for row in settling], marker=".",
             markersize=3, linewidth=0.8, label="fb - ref")
    top.set_title(title(f"Settling run: bias, detector, pump and filter as transistors, ring and dividers "
                        f"behavioural, {corner}"), fontsize=8)
    top.legend(fontsize=7, loc="upper right")

    # transistor run and the edge model seeded from it
    bottom.plot([row["t_ref_ns"] for row in transistors], [row["error_ps"] for row in transistors],
                linestyle="none", marker="o", markersize=4, label="transistors (schematic)")
    bottom.plot([row["t_ref_ns"] for row in model], [row["model_error_ps"] for row in model], linewidth=1.0,
                label="edge model")
    bottom.set_title(title(f"Transistor run: every block as transistors, and the edge model seeded from it, "
                           f"{corner}"), fontsize=8)
    bottom.legend(fontsize=7, loc="upper right")

    # label both panels
    for axes in (top, bottom):
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("fb - ref (ps)")
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"wrote {output}")
    return figure


def main():
    run = pathlib.Path(sys.argv[1])
    out = pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(run / "spec/vco/tt/vco_table.csv", out / "vco_tuning_tt.png", "tt")

    # plot the 312.5 MHz run, beside which loop/tt_fref_mhz_250.0 holds the 250 MHz one
    lock_transient(run / "spec/loop/tt", out / "lock_transient_tt.png", "tt")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as exc:
        print(f"plots: {exc}", file=sys.stderr)
        sys.exit(1)

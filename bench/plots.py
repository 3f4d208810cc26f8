"""Datasheet plots"""
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import loop, spice  # noqa: E402


def tuning_curves(table, output, corner):
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{table} holds no rows")
    missing = {"band", "temp_c", "v", "f_ghz"} - set(rows[0])
    if missing:
        raise ValueError(f"{table} lacks the columns " + ", ".join(sorted(missing)))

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
    errors = list(csv.DictReader(open(run_folder / "loop_errors.csv")))
    wave = spice.read_wrdata(run_folder / "loop.dat", loop.WAVES)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot([float(r["t_ref_ns"]) for r in errors], [float(r["error_ps"]) for r in errors], marker=".")
    top.axhspan(-50, 50, color="0.9", zorder=0)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Lock from a preset phase error, schematic, {corner}", fontsize=9)
    top.grid(alpha=0.3)
    step = max(1, wave["time"].size // 4000)
    bottom.plot(wave["time"][::step] * 1e9, wave["vctrl"][::step] * 1e3, linewidth=0.8)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vctrl (mV)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


def main():
    run = pathlib.Path(sys.argv[1])
    out = pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(run / "spec/vco/tt/vco_table.csv", out / "vco_tuning_tt.png", "tt")
    lock_transient(run / "spec/loop/tt", out / "lock_transient_tt.png", "tt")


if __name__ == "__main__":
    main()

"""Ring oscillator bench"""
import concurrent.futures
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(16)
WORKERS = 2
STOP_NS = 3.0
SETTLE_NS = 0.8


def deck(env, code, levels):
    """One band, run at each control voltage in turn."""
    bits = [f"Vb{k} b{k} 0 {{{(code >> k) & 1}*vdd}}" for k in range(4)]
    runs = []
    for index, level in enumerate(levels):
        runs += [f"alter Vc dc={level}", "run", f"wrdata {wave_name(code, index)} v(ck)"]
    lines = [
        f"* ring and converter at band {code}",
        *spice.includes(env),
        "",
        "* supply, enables and band",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vwake wake 0 0",
        "Vcen cen 0 pwl(0 0 20p 0 40p {vdd})",
        "Vpd pd 0 0",
        "Vrst rstn 0 pwl(0 0 60p 0 80p {vdd})",
        *bits,
        "",
        "* control voltage through the filter's resistor",
        f"Vc vc 0 {levels[0]}",
        "Rc vc vctrl {r_nom*res_scale}",
        "",
        "* bias, ring, converter and its loads",
        "Xbias vdd 0 pd vdd ivco vdd bias",
        "Xvco vdd 0 vctrl ivco b0 b1 b2 b3 en wake op on vco",
        "Xd2s vdd 0 op on cen ck d2s",
        "Xdiv2 vdd 0 ck rstn ck2 div2",
        "Xbuf vdd 0 ck en clk_out outbuf",
        "Cout clk_out 0 20f",
        "Cck2 ck2 0 {cw}",
        "",
        "* start the ring unbalanced, the converter off and the divider in reset, so no node floats",
        ".ic v(xvco.an)={vdd-0.28} v(xvco.ap)={vdd-0.04}",
        ".options method=trap",
        f".tran 0.5p {STOP_NS}n 0 1p",
        "",
        ".control",
        *runs,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def wave_name(code, index):
    return f"vco_b{code}_v{index}.txt"


def run_band(env, code, levels):
    folder = pathlib.Path(env["dir"])
    spice.run_deck(deck(env, code, levels), f"vco_b{code}", folder)
    results = []
    for index, level in enumerate(levels):
        wave = spice.read_wrdata(folder / wave_name(code, index), ["ck"])
        keep = wave["time"] >= SETTLE_NS * 1e-9
        try:
            f = measure.frequency(wave["time"][keep], wave["ck"][keep], env["vdd"] / 2, skip=0)
        except measure.MeasurementError as exc:
            raise spice.SimulationError(f"band {code} at {level} V does not oscillate: {exc}") from exc
        results.append(f / 1e9)
    print(f"band {code:2d}: " + ", ".join(f"{f:.3f}" for f in results) + " GHz", file=sys.stderr, flush=True)
    return code, results


def main():
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    levels = (params["vwin_lo"], params["vwin_mid"], params["vwin_hi"])
    print(f"vco bench at {env['corner']}, control {levels[0]:.3f} to {levels[2]:.3f} V", file=sys.stderr, flush=True)

    # run the bands two at a time
    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for code, results in pool.map(lambda c: run_band(env, c, levels), CODES):
            table[code] = results

    # write the table for plots and the loop bench
    path = pathlib.Path(env["dir"]) / "vco_table.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "v", "f_ghz"])
        for code in CODES:
            for level, f in zip(levels, table[code]):
                writer.writerow([code, f"{level:.4f}", f"{f:.6f}"])

    # sum up the bands
    lows = np.array([table[c][0] for c in CODES])
    highs = np.array([table[c][2] for c in CODES])
    gains = [measure.kvco(table[c][0], table[c][2], levels[0], levels[2]) for c in CODES]
    print(f"f_low_ghz = {lows.min():.4f}")
    print(f"f_high_ghz = {highs.max():.4f}")
    print(f"overlap_min = {measure.overlap_min(list(zip(lows, highs))):.4f}")
    print(f"kvco_min_ghz_per_v = {min(gains):.4f}")
    print(f"kvco_max_ghz_per_v = {max(gains):.4f}")
    for code, gain in zip(CODES, gains):
        print(f"kvco_b{code}_ghz_per_v = {gain:.4f}")


if __name__ == "__main__":
    main()

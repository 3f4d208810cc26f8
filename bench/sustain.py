"""Ring sustain bench"""
import argparse
import concurrent.futures
import csv
import math
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, nodeset, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "bench/sustain_reference.csv"
FIRST_LINE = "# Written by bench/sustain.py --reference from its tt run (tt devices, passives 1.0); do not edit by hand"
COLUMNS = ["band", "vctrl_v", "swing_mv", "f_ghz"]
WORKERS = 2

# Bands 0 and 15 are the ring's slowest and fastest. Bands 7 and 10 are those that the band search picks
# for 4.0 and 5.0 GHz when it calibrates at 85 C at tt (vco bench); at -40 C it picks 6 and 9. The higher
# band of each pair is taken, because the ring loses its gain first in the higher bands.
BANDS = (0, 7, 10, 15)
LEVELS = (0.20, 0.50)

# A 12 ns run at a 4 ps step; the last ns is judged, or the last two ring periods, up to LONGEST, where
# the ring is slower than 2 GHz.
STOP = 12e-9
STEP = 4e-12
LAST = 1e-9
LONGEST = 4e-9

# Common-mode drops below vdd at which the run's start holds the ring's ports, tried in turn until
# ngspice finds an operating point. The first is the duty bench's.
DROPS = (0.16, 0.20, 0.12)


class SustainError(measure.MeasurementError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def cases():
    return [(band, level) for band in BANDS for level in LEVELS]


def case_name(band, level):
    return f"sustain_b{band}_v{round(level * 1000)}"


# one run

def deck(env, band, level, name, drop=DROPS[0]):
    return spice.deck("sustain", env, params={"band": band, "vctrl": level, "drop": drop, "t_stop": STOP,
                                              "t_max": STEP},
                      variables={"run": name})


def last_window(wave, vdd, last=LAST, longest=LONGEST):
    """Differential swing, ring frequency and converter edges per ring period at the end of a run.

    Ring periods run between rising crossings of op - on through 0. The window is the last stretch, or
    the last two whole ring periods where the stretch holds fewer, up to longest. A ring with no whole
    period within longest gives no frequency, and 0 converter edges a period.
    """
    time = measure.finite_array(wave["time"], "time")
    difference = measure.finite_array(wave["op"], "op") - measure.finite_array(wave["on"], "on")
    clock = measure.finite_array(wave["ck"], "ck")
    stop = time[-1]
    if stop - time[0] < 2 * longest:
        raise SustainError(f"the run ends at {stop * 1e9:.2f} ns, too short to judge its end")
    if np.count_nonzero(time >= stop - last) < 10:
        raise SustainError(f"fewer than 10 time points in the last {last * 1e9:g} ns")

    # the window: the last stretch, or two whole periods
    ring = measure.crossings(time, difference, 0.0, "rise")
    ring = ring[ring >= stop - longest]
    start = stop - last
    if np.count_nonzero(ring >= start) < 3 and ring.size >= 3:
        start = ring[-3]
    ring = ring[ring >= start]
    keep = time >= start
    swing = float(np.ptp(difference[keep]))
    if ring.size < 2:
        return {"swing": swing, "frequency": None, "edges_per_period": 0.0, "window": stop - start}

    # Count the converter edges over the whole ring periods, with the periods' bounds moved to half a
    # period away from the edges' mean phase, so that the converter's delay puts no edge on a bound.
    periods = ring.size - 1
    period = (ring[-1] - ring[0]) / periods
    converter = measure.crossings(time, clock, vdd / 2, "rise")
    near = converter[(converter >= ring[0] - period) & (converter < ring[-1])]
    counted = 0
    if near.size:
        phase = np.angle(np.mean(np.exp(2j * np.pi * (near - ring[0]) / period))) / (2 * np.pi)
        shift = ((phase + 0.5) % 1.0 - 1.0) * period
        counted = np.count_nonzero((converter >= ring[0] + shift) & (converter < ring[-1] + shift))
    return {"swing": swing, "frequency": 1 / period, "edges_per_period": counted / periods,
            "window": stop - start}


def run_case(env, band, level):
    name = case_name(band, level)
    folder = pathlib.Path(env["dir"])
    used = nodeset.run_starts([deck(env, band, level, name, drop) for drop in DROPS], name, folder)
    for drop in DROPS[:used]:
        log(f"band {band} at {level:.2f} V: no operating point with the ports at vdd - {drop:g} V")
    wave = spice.read_wrdata(folder / f"{name}.txt", ["op", "on", "ck"])
    figures = last_window(wave, env["vdd"])
    shown = "no whole ring period" if figures["frequency"] is None else f"{figures['frequency'] / 1e9:.4f} GHz"
    log(f"band {band:2d} at {level:.2f} V: swing {figures['swing'] * 1e3:.1f} mV, {shown}, "
        f"{figures['edges_per_period']:.3f} converter edges a period over the last "
        f"{figures['window'] * 1e9:.2f} ns")
    return figures


def run_cases(env):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(run_case, env, *case) for case in cases()}
        return {case: future.result() for case, future in futures.items()}


# reference swings at tt

def key(band, level):
    return int(band), round(float(level), 4)


def read_reference(path=REFERENCE):
    """Swing in V of every case at tt, from the file that a --reference run writes."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise SustainError(f"no tt reference at {path}: run the bench at tt with --reference") from exc
    if not lines or lines[0] != FIRST_LINE:
        raise SustainError(f"{path} does not begin with the line that --reference writes")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != COLUMNS:
        raise SustainError(f"{path}: columns {rows[0] if rows else 'missing'}, not {COLUMNS}")
    swings = {}
    for row in rows[1:]:
        try:
            band, level, swing_mv, f_ghz = (float(value) for value in row)
        except ValueError as exc:
            raise SustainError(f"{path}: line {','.join(row)!r} is not four numbers") from exc
        if band != int(band) or not all(math.isfinite(v) for v in (level, swing_mv, f_ghz)) or swing_mv <= 0:
            raise SustainError(f"{path}: line {','.join(row)!r} holds no usable swing")
        if key(band, level) in swings:
            raise SustainError(f"{path}: band {int(band)} at {level} V is given twice")
        swings[key(band, level)] = swing_mv * 1e-3
    missing = [case for case in cases() if key(*case) not in swings]
    if missing:
        raise SustainError(f"{path} has no swing for " + ", ".join(f"band {b} at {v} V" for b, v in missing))
    return swings


def write_reference(results, path=REFERENCE):
    lines = [FIRST_LINE, ",".join(COLUMNS)]
    for band, level in cases():
        figures = results[band, level]
        if figures["frequency"] is None or not figures["swing"] > 0:
            raise SustainError(f"band {band} at {level} V does not oscillate at tt, so it gives no reference")
        lines.append(f"{band},{level:.2f},{figures['swing'] * 1e3:.3f},{figures['frequency'] / 1e9:.4f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def nominal(env):
    """Whether the run has the conditions that the reference stands for: tt devices and passives 1.0."""
    return env["corner"] == "tt" and env["res_scale"] == 1.0 and env["cap_scale"] == 1.0


# figures

def sustain_figures(results, reference):
    """Lowest swing over its tt value and lowest converter edges a ring period, with the cases where they fall."""
    ratios = {case: results[case]["swing"] / reference[key(*case)] for case in cases()}
    edges = {case: results[case]["edges_per_period"] for case in cases()}
    swing_case = min(ratios, key=lambda case: (ratios[case], case))
    edge_case = min(edges, key=lambda case: (edges[case], case))
    return {"swing_ratio": ratios[swing_case], "swing_case": swing_case, "ratios": ratios,
            "edges_per_period": edges[edge_case], "edge_case": edge_case}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reference", action="store_true",
                        help="write the tt swings to bench/sustain_reference.csv (tt, passives 1.0 only)")
    args = parser.parse_args(argv)
    env = spice.corner_from_env()
    if args.reference and not nominal(env):
        raise SustainError(f"--reference needs tt with passives 1.0, not {env['corner']} with resistors "
                           f"{env['res_scale']:g} and capacitors {env['cap_scale']:g}")
    log(f"sustain bench at {env['corner']}, {env['vdd']:g} V, {env['temp']:g} C, resistors {env['res_scale']:g}, "
        f"capacitors {env['cap_scale']:g}: bands {', '.join(map(str, BANDS))} at "
        f"{' and '.join(f'{v:.2f}' for v in LEVELS)} V, {STOP * 1e9:g} ns from a kick")

    # run every case, then judge against tt
    results = run_cases(env)
    if args.reference:
        write_reference(results, REFERENCE)
        log(f"wrote {REFERENCE}")
    figures = sustain_figures(results, read_reference(REFERENCE))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    band, level = figures["swing_case"]
    log(f"lowest swing ratio at band {band}, {level:.2f} V")
    band_e, level_e = figures["edge_case"]
    log(f"fewest converter edges a period at band {band_e}, {level_e:.2f} V; ngspice CPU {cpu:.0f} s")
    print(f"swing_ratio = {figures['swing_ratio']:.4f}")
    print(f"swing_band = {band}")
    print(f"swing_vctrl_v = {level:.2f}")
    print(f"edges_per_period = {figures['edges_per_period']:.4f}")
    for (band, level), ratio in figures["ratios"].items():
        print(f"ratio_b{band}_v{round(level * 1000)} = {ratio:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()

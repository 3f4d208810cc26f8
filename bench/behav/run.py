"""Behavioural loop against the linear model"""
import argparse
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from bench import measure, spice  # noqa: E402
from model import linear  # noqa: E402

DECK = pathlib.Path(__file__).resolve().parent / "loop_behav.sp"
SETTLE_BAND = 10e-12
JUDGED_CYCLES = 10


def log(message):
    print(message, file=sys.stderr, flush=True)


def override(text, settings):
    """Deck text with each 'name=value' setting put in place of that parameter's line."""
    for setting in settings:
        name, _, value = setting.partition("=")
        spice.spice_number(value)
        text, count = re.subn(rf"(?im)^\.param\s+{re.escape(name)}\s*=.*$", f".param {name} = {value}", text)
        if count != 1:
            raise ValueError(f"the deck has no parameter {name!r} to set")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/behav"), help="run folder")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="set a plain-number parameter of the deck, such as icp=26u")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)

    # read the loop numbers from the deck
    text = override(DECK.read_text(), args.param)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK.name).write_text(text)
    p = spice.read_params(folder / DECK.name)
    block_delay = p["t_sense"] + p["t_clock"] + p["t_edge"] / 2
    loop = dict(icp=p["icp"], r=p["r_loop"], c1=p["c1"], c2=p["c2"], kvco=p["kvco"], n=int(p["nratio"]),
                fref=p["fref"])
    log(f"behavioural loop: Kvco {p['kvco'] / 1e9:+.2f} GHz/V, Icp {p['icp'] * 1e6:.1f} uA, "
        f"R {p['r_loop'] / 1e3:.1f} kohm, preset error {p['preset'] * 1e12:.0f} ps")

    # run the deck
    log(f"running {DECK.name} for {p['t_stop'] * 1e9:.0f} ns in {folder}")
    started = time.monotonic()
    spice.run_deck(text, "loop_behav", folder)
    elapsed = time.monotonic() - started
    log(f"ngspice took {elapsed:.1f} s")

    # measure the error at each reference edge
    wave = spice.read_wrdata(folder / "loop_behav.txt", ["ref", "fb", "vctrl"])
    ref_edges = measure.crossings(wave["time"], wave["ref"], p["vdd"] / 2, "rise")
    fb_edges = measure.crossings(wave["time"], wave["fb"], p["vdd"] / 2, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges)
    step = errors[0]
    if abs(step - p["preset"]) > 5e-12:
        raise measure.MeasurementError(f"first error {step * 1e12:.1f} ps, not the preset {p['preset'] * 1e12:.0f} ps")

    # step the linear model, with and without the half period
    log(f"linear model with {block_delay * 1e12:.0f} ps of block delay")
    since = ref_edges - ref_edges[0]
    sampled = linear.phase_step_response(since, step, **loop, block_delay=block_delay)
    impulsive = linear.phase_step_response(since, step, **loop, block_delay=block_delay - 0.5 / p["fref"])

    print(f"{'cycle':>5} {'t_ns':>8} {'behav_ps':>9} {'linear_ps':>10} {'no_half_period_ps':>18}")
    for cycle, (edge, b, s, i) in enumerate(zip(since, errors, sampled, impulsive)):
        print(f"{cycle:5d} {edge * 1e9:8.2f} {b * 1e12:9.2f} {s * 1e12:10.2f} {i * 1e12:18.2f}")

    # report
    figures = {
        "behav_initial_error_ps": step * 1e12,
        "behav_settle_ns": linear.settling_time(since, errors, SETTLE_BAND) * 1e9,
        "behav_overshoot_pct": 100 * linear.overshoot(errors, step),
        "behav_lock_error_ps": measure.lock_error(errors, JUDGED_CYCLES) * 1e12,
        "behav_vctrl_end_v": float(wave["vctrl"][-1]),
        "linear_settle_ns": linear.settling_time(since, sampled, SETTLE_BAND) * 1e9,
        "linear_overshoot_pct": 100 * linear.overshoot(sampled, step),
        "linear_difference_pct": 100 * float(np.max(np.abs(errors - sampled))) / abs(step),
        "no_half_period_settle_ns": linear.settling_time(since, impulsive, SETTLE_BAND) * 1e9,
        "no_half_period_overshoot_pct": 100 * linear.overshoot(impulsive, step),
        "no_half_period_difference_pct": 100 * float(np.max(np.abs(errors - impulsive))) / abs(step),
        "linear_fc_mhz": linear.unity_gain_frequency(**loop, block_delay=block_delay) / 1e6,
        "linear_pm_deg": linear.phase_margin(**loop, block_delay=block_delay),
        "run_seconds": elapsed,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

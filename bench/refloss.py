"""Stopped reference bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, measure, spice  # noqa: E402

WORKERS = 2
FREF = 250e6
EDGE = 40e-12
LOCK_EDGES = 4
AFTER_PERIODS = 4

# A 4 ps step halves the CPU and reads C1's move within 0.03% at tt and ss, but at ff it stopped on a
# reference edge with "timestep too small", so the step stays at 2 ps.
MAX_STEP = 2e-12
RUN_MARGIN = 100e-12
CASES = ("low", "high")

# Pump code, resistor code and lock voltage that the logic's trim gives for 5.0 GHz at 312.5 MHz at each
# corner (model bench calibration). The runs are at 250 MHz, whose long period lets dn run longest before
# the cut.
LOCK_CODES = {
    "tt": (16, 1, 0.3252),
    "ss": (23, 0, 0.3654),
    "ff": (16, 0, 0.3620),
}

# Edge times in s. The enable and arm rise after the operating point, which clears the cut flop.
EN_RISE = 100e-12
ARM_RISE = 150e-12


def reference_edges(period, stop_level):
    """PWL times of the reference's LOCK_EDGES pulses, and the level it stays at after the last fall.

    A reference that stops high keeps its last fall's two points at vdd.
    """
    times = {}
    for k in range(LOCK_EDGES):
        rise = period / 2 + k * period - EDGE / 2
        fall = rise + period / 2
        times.update({f"rise{k}": f"{rise:.6e}", f"top{k}": f"{rise + EDGE:.6e}",
                      f"fall{k}": f"{fall:.6e}", f"low{k}": f"{fall + EDGE:.6e}"})
    return times, {"low": "0", "high": "{vdd}"}[stop_level]


def last_rise(period):
    return period / 2 + (LOCK_EDGES - 1) * period


def deck(env, stop_level, icp_code, rs_code, vlock, name):
    """Bias, detector, pump and filter in lock, the reference stopping while fb runs on."""
    period = 1 / FREF
    stop = last_rise(period) + AFTER_PERIODS * period + RUN_MARGIN
    times, level = reference_edges(period, stop_level)
    params = {
        "en_rise": f"{EN_RISE:.4e}", "en_top": f"{EN_RISE + 20e-12:.4e}",
        "arm_rise": f"{ARM_RISE:.4e}", "arm_top": f"{ARM_RISE + 20e-12:.4e}",
        **{f"icp_bit{k}": icp_code >> k & 1 for k in range(5)},
        **{f"rs_bit{k}": rs_code >> k & 1 for k in range(2)},
        **times, "stop_level": level,
        "fb_delay": f"{period / 2 - EDGE / 2:.4e}", "edge": f"{EDGE:.1e}", "fb_width": f"{period / 2 - EDGE:.4e}",
        "period": f"{period:.4e}",
        "c_ring": f"{codes.RING_INPUT_C:.3e}",
        "stop": f"{stop:.5e}", "max_step": f"{MAX_STEP:.1e}",
    }

    # start from the operating point with C1 and vctrl at the lock voltage
    start = [f".ic v(vctrl)={vlock:.5f} v(xlpf.c1)={vlock:.5f}"]
    return spice.deck("refloss", env, params=params, variables={"run": name}, lines=start)


def read_case(path):
    """Time, ref, fb, dn and C1 of one run; a missing or unreadable file raises."""
    wave = spice.read_wrdata(path, ["ref", "fb", "dn", "c1"])
    if wave["time"].size < 10 or np.any(np.diff(wave["time"]) <= 0):
        raise measure.MeasurementError(f"{path}: time does not rise through ten points or more")
    return wave


def c1_move(time, c1, start, stop):
    """Largest move of C1 from its value at start over start..stop, in V."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise measure.MeasurementError(f"the span {start:.4e} to {stop:.4e} s lies outside the run")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError("too few points after the last reference edge")
    return float(np.max(np.abs(c1[keep] - np.interp(start, time, c1))))


def dn_width(time, dn, level, start):
    """Width of the first dn pulse that rises after start, and whether it fell before the run's end."""
    rises = measure.crossings(time, dn, level, "rise")
    rises = rises[rises > start]
    if rises.size == 0:
        raise measure.MeasurementError("dn never rose after the reference stopped")
    falls = measure.crossings(time, dn, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        return float(time[-1] - rises[0]), False
    return float(falls[0] - rises[0]), True


def judge(wave, vdd, period):
    """C1's move after the last reference edge, in V, dn's width after it, and whether dn was cut."""
    edges = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    if edges.size != LOCK_EDGES:
        raise measure.MeasurementError(f"{edges.size} reference edges, not {LOCK_EDGES}")
    last = float(edges[-1])
    move = c1_move(wave["time"], wave["c1"], last, last + AFTER_PERIODS * period)
    width, cut = dn_width(wave["time"], wave["dn"], vdd / 2, last + period / 4)
    return move, width, cut


def worse(results):
    """The case with the larger move of C1, from a mapping of case to (move, width, cut)."""
    if not results:
        raise measure.MeasurementError("no case to compare")
    for case, (move, _, _) in results.items():
        if not np.isfinite(move) or move < 0:
            raise measure.MeasurementError(f"case {case}: C1 move {move} is not a finite magnitude")
    return max(results, key=lambda case: results[case][0])


def run_case(env, stop_level, settings):
    folder = pathlib.Path(env["dir"])
    name = f"refloss_{stop_level}"
    spice.run_deck(deck(env, stop_level, *settings, name), name, folder)
    wave = read_case(folder / f"{name}.txt")
    move, width, cut = judge(wave, env["vdd"], 1 / FREF)
    held = "" if cut else ", held to the end of the run"
    print(f"reference stopped {stop_level}: C1 moves {move * 1e3:.3f} mV, dn {width * 1e12:.1f} ps{held}",
          file=sys.stderr, flush=True)
    return stop_level, (move, width, cut)


def main():
    env = spice.corner_from_env()
    if env["corner"] not in LOCK_CODES:
        raise spice.SimulationError(f"no lock codes for corner {env['corner']}")
    settings = LOCK_CODES[env["corner"]]
    print(f"stopped reference bench at {env['corner']}, {FREF / 1e6:.0f} MHz, pump code {settings[0]}, "
          f"resistor code {settings[1]}, lock at {settings[2]:.4f} V", file=sys.stderr, flush=True)

    # run both stop levels at once
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = dict(pool.map(lambda level: run_case(env, level, settings), CASES))
        case = worse(results)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    move, width, _ = results[case]
    print(f"c1_move_mv = {move * 1e3:.3f}")
    print(f"dn_width_ps = {width * 1e12:.1f}")
    print(f"cpu_s = {spice.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

"""Filter standby bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKERS = 2
BAND = 8
EDGE = 0.04

# Both runs start from the operating point with C1 and vctrl at the window's middle and hold set. The
# droop run holds for 4 us and fits C1 from DROOP_FROM on. C1 moves by 2 to 4 uV a us at tt and ss, and a
# straight line leaves about 1 nV of residue, so 4 us puts the drift four orders above the simulator's
# noise. Gear integration gave the same droop within 0.1% at tt, and gmin of 1e-15 changed nothing.
# The release run opens hold at RELEASE, lets R and C2 settle for SETTLE_SPAN and fits the shared level
# over READ_SPAN, over which the leakage of vctrl moves it by a few uV. Times in ns.
PLANS = {
    "droop": dict(release=None, stop=4000.0, step=20.0),
    "release": dict(release=20.0, stop=220.0, step=0.5),
}
DROOP_FROM = 200.0
SETTLE_SPAN = 40.0
READ_SPAN = 160.0

# a drift must stand this far above the fit's residue, and above the printed resolution
NOISE_RATIO = 100.0
DRIFT_FLOOR = 1e-7
SHARED_TOLERANCE = 0.1e-3


def circuit(env, title, hold_source):
    """Bias, ring in standby, disabled pump and filter, with hold from a logic inverter."""
    vdd = env["vdd"]
    bands = " ".join(f"c{k}" for k in range(1, 16))
    return [
        f"* {title}",
        *spice.includes(env),
        "",
        "* supply and static codes",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        "Vrs0 rs0 0 {vdd}",
        "Vrs1 rs1 0 0",
        "Vpre0 pre0 0 0",
        "Vpre1 pre1 0 0",
        "Vic0 ic0 0 {vdd}",
        *[f"Vic{k} ic{k} 0 0" for k in range(1, 5)],
        "Ven en 0 0",
        "Vwake wake 0 0",
        "Vpen pen 0 0",
        *[f"Vc{k} c{k} 0 {vdd if k <= BAND else 0}" for k in range(1, 16)],
        "",
        "* idle detector levels",
        "Vup up 0 0",
        "Vupb upb 0 {vdd}",
        "Vdn dn 0 0",
        "Vdnb dnb 0 {vdd}",
        "",
        "* hold from a four-fin logic inverter",
        hold_source,
        "Nhp hold holdn vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "Nhn hold holdn 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "",
        "* bias, pump, filter and the ring with its converter, all in standby",
        "Xbias vdd 0 pd icp ivco ipre bias",
        "Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp pen vctrl cp",
        "Xlpf vdd 0 vctrl rs0 rs1 hold pre0 pre1 ipre lpf",
        f"Xvco vdd 0 vctrl ivco {bands} en wake op on vco",
        "Xd2s vdd 0 op on en ck d2s",
        "",
    ]


def deck(env, name, plan, start):
    """Hold set from the operating point at start volts, released if the plan says so."""
    if plan["release"] is None:
        hold_source = "Vholdn holdn 0 0"
    else:
        release = plan["release"]
        hold_source = f"Vholdn holdn 0 pwl(0 0 {release}n 0 {release + EDGE}n {{vdd}})"
    title = f"filter in standby, {'held' if plan['release'] is None else 'then released'}"
    lines = circuit(env, title, hold_source) + [
        "* Hold both capacitors at the lock voltage in the operating point only.",
        f".ic v(vctrl)={start:.6f} v(xlpf.c1)={start:.6f}",
        "* No rshunt, because 10 Gohm on every node moves C1's drift by several times its own leakage.",
        ".options method=trap",
        f".tran {plan['step'] / 5}n {plan['stop']}n 0 {plan['step']}n",
        "",
        ".control",
        "run",
        f"wrdata {name}.txt v(xlpf.c1) v(vctrl)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_plan(env, key, start):
    folder = pathlib.Path(env["dir"])
    name = f"standby_{key}"
    spice.run_deck(deck(env, name, PLANS[key], start), name, folder)
    print(f"{name}: done", file=sys.stderr, flush=True)
    return key, spice.read_wrdata(folder / f"{name}.txt", ["c1", "vctrl"])


def line_fit(time, value, start, stop, name):
    """Slope, intercept and rms residue of a straight line through value from start to stop (s)."""
    time = measure.finite_array(time, f"{name} time")
    value = measure.finite_array(value, name)
    if time.shape != value.shape:
        raise measure.MeasurementError(f"{name}: time and value differ in length")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 20:
        raise measure.MeasurementError(f"{name}: fewer than 20 points from {start * 1e9:.0f} to "
                                       f"{stop * 1e9:.0f} ns")
    slope, intercept = np.polyfit(time[keep], value[keep], 1)
    residue = float(np.sqrt(np.mean((value[keep] - (slope * time[keep] + intercept)) ** 2)))
    return float(slope), float(intercept), residue


def drift(time, value, start, name):
    """Drift (V/s) of value from start (s) to the end, which must stand well above the fit's residue."""
    stop = float(np.max(measure.finite_array(time, f"{name} time")))
    slope, _, residue = line_fit(time, value, start, stop, name)
    moved = abs(slope) * (stop - start)
    if moved < max(NOISE_RATIO * residue, DRIFT_FLOOR):
        raise measure.MeasurementError(f"{name}: moved {moved * 1e6:.4f} uV against a residue of "
                                       f"{residue * 1e6:.4f} uV, too little to read a drift")
    return slope


def release_step(time, c1, vctrl, release, c1_cap, c2_cap):
    """Step (V) of the shared level at hold release, against the charge-weighted level just before it.

    The level after the release is a line fitted over READ_SPAN once R and C2 have settled, taken back to
    the release time so that the leakage after the release does not count.
    """
    time = measure.finite_array(time, "time")
    c1 = measure.finite_array(c1, "C1 voltage")
    vctrl = measure.finite_array(vctrl, "vctrl")
    if not (time.shape == c1.shape == vctrl.shape):
        raise measure.MeasurementError("time, C1 and vctrl differ in length")
    before = np.nonzero(time <= release)[0]
    if before.size == 0:
        raise measure.MeasurementError("no point before the release")
    weight = c2_cap / (c1_cap + c2_cap)
    level_before = (1 - weight) * c1[before[-1]] + weight * vctrl[before[-1]]

    # read the shared level once the two capacitors agree
    start = release + SETTLE_SPAN * 1e-9
    stop = start + READ_SPAN * 1e-9
    if time[-1] < stop - 1e-12:
        raise measure.MeasurementError(f"the run ends at {time[-1] * 1e9:.1f} ns, before the read ends")
    read = (time >= start) & (time <= stop)
    apart = float(np.max(np.abs(vctrl[read] - c1[read]))) if np.any(read) else np.inf
    if apart > SHARED_TOLERANCE:
        raise measure.MeasurementError(f"vctrl and C1 still {apart * 1e3:.3f} mV apart after "
                                       f"{SETTLE_SPAN:.0f} ns")
    level = (1 - weight) * c1 + weight * vctrl
    slope, intercept, _ = line_fit(time, level, start, stop, "shared level")
    return slope * release + intercept - level_before


def main():
    env = spice.corner_from_env()
    print(f"standby bench at {env['corner']}", file=sys.stderr, flush=True)
    params = spice.read_params(ROOT / "spice/params.sp")
    start = params["vwin_mid"]
    c1_cap = params["c1_nom"] * env["cap_scale"]
    c2_cap = params["c2_nom"] * env["cap_scale"]

    # run both plans from the same lock voltage
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = dict(pool.map(lambda key: run_plan(env, key, start), PLANS))

    # read the drifts with hold set and the step at its release
    try:
        held = waves["droop"]
        droop = drift(held["time"], held["c1"], DROOP_FROM * 1e-9, "C1 held")
        vctrl_drift = drift(held["time"], held["vctrl"], DROOP_FROM * 1e-9, "vctrl held")
        opened = waves["release"]
        step = release_step(opened["time"], opened["c1"], opened["vctrl"], PLANS["release"]["release"] * 1e-9,
                            c1_cap, c2_cap)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    print(f"C1 held over {PLANS['droop']['stop']:.0f} ns: {droop:.4e} V/s, "
          f"{droop * c1_cap * 1e12:.2f} pA into {c1_cap * 1e12:.2f} pF (schematic)", file=sys.stderr, flush=True)
    print(f"droop_mv_per_us = {droop * 1e-3:.6g}")
    print(f"vctrl_drift_mv_per_us = {vctrl_drift * 1e-3:.6g}")
    print(f"release_step_mv = {step * 1e3:.6g}")


if __name__ == "__main__":
    main()

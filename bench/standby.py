"""Filter standby bench"""
import concurrent.futures
import pathlib
import re
import resource
import sys
from time import monotonic

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import gen_trim, measure, nodeset, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKERS = 2
EDGE = 0.04

# Both runs start from the same reference point with C1 and vctrl at the window's middle and hold set.
# The droop run holds for 5 us and fits C1 from DROOP_FROM on. C1 moves by 2 to 6 uV a us, and a straight
# line leaves about 1 nV of residue, so the drift stands four orders above the simulator's noise. Gear
# integration gave the same droop within 0.1% at tt, gmin of 1e-15 changed nothing, and a start from the
# transient's own operating point (which converges at tt and ss only) gave it within 0.1%. The pump's open
# nodes relax from the shunted reference point for about 3 us at ff, so vctrl's drift is fitted from
# VCTRL_FROM on. The release run opens hold at RELEASE, and its difference from the droop run over
# READ_SPAN, after SETTLE_SPAN for R and C2, gives the switch's own step. Times in ns.
PLANS = {
    "droop": dict(release=None, stop=5000.0, step=20.0),
    "release": dict(release=20.0, stop=220.0, step=0.5),
}
DROOP_FROM = 200.0
VCTRL_FROM = 3000.0
SETTLE_SPAN = 40.0
READ_SPAN = 160.0

# a drift must span a microsecond and stand this far above the fit's residue and the printed resolution
NOISE_RATIO = 100.0
DRIFT_SPAN = 1000.0
DRIFT_FLOOR = 1e-7
SHARED_TOLERANCE = 0.1e-3
SPREAD_FLOOR = 20e-6
WEIGHT_MAX = 0.2

# The refresh relocks the loop every REFRESH_CYCLES reference cycles, which is longest at the slowest
# reference. The interval run holds for that long and then opens hold. C1 just before the release gives
# the droop, and C1 once vctrl has shared its charge with it gives the step. vctrl does not keep the
# drift of the droop run: it settles where the pump's leakages balance (0.49 V at ss), so the drifts
# times the interval, with vctrl stopped at a rail, give only a bound, which is printed beside the run's
# figures. Times in ns.
LOGIC = ROOT / "rtl/pll_ctrl.sv"
REFRESH_PATTERN = re.compile(r"^\s*parameter\s+int\s+REFRESH_CYCLES\s*=\s*([^\s,/)]+)", re.M)
INTERVAL_STEP = 20.0
INTERVAL_TAIL = 200.0

# The holds from the range's ends are never released, so they take a longer step. At tt, 50 ns gave the
# droop from 0.50 V to six digits of the 20 ns step's, for half the CPU. The droop from 0.20 V, about 14 uV,
# moved by 0.2%, which is the simulator's noise there (it moved 0.7% at 40 ns). Times in ns.
HOLD_STEP = 50.0

# C1 leaks most at the ends of the tracking range, five times as much at 0.50 V as at the window's middle at
# ff, 0.665 V and 85 C, so the hold is read from both ends and the middle, and the refresh interval is set
# from the worst of them. The keys name the parameters in params.sp.
HOLD_POINTS = {"lo": "vtrack_lo", "mid": "vwin_mid", "hi": "vtrack_hi"}

# nodes that the held state sets, and how near the lock voltage the reference point must put C1
HELD_NODES = ["hold", "holdn", "xlpf.holdb", "xlpf.h", "xlpf.a", "xlpf.buf", "vctrl", "xlpf.c1"]
START_TOLERANCE = 1e-3


def circuit_params(env):
    """Parameters of the shared standby circuit: the level of the band lines that are high."""
    return {"band_high": spice.written(env["vdd"])}


def reference_deck(env, start):
    """Operating point with hold clear and vctrl forced to start volts, so C1 sits at the same voltage."""
    return spice.deck("standby_op", env, params={**circuit_params(env), "start": spice.written(f"{start:.6f}")})


def held_state(voltages, vdd, start):
    """Node voltages of the reference point with hold set and C1 and vctrl at exactly start volts."""
    missing = [node for node in HELD_NODES if node not in voltages]
    if missing:
        raise spice.SimulationError("reference operating point lacks " + ", ".join(missing))
    if abs(voltages["xlpf.c1"] - start) > START_TOLERANCE:
        raise spice.SimulationError(f"C1 sits at {voltages['xlpf.c1']:.6f} V in the reference operating point, "
                                    f"not at {start:.6f} V")
    state = dict(voltages)
    state.update({"hold": vdd, "holdn": 0.0, "xlpf.holdb": 0.0, "xlpf.h": voltages["xlpf.buf"],
                  "xlpf.a": start, "vctrl": start, "xlpf.c1": start})
    return state


def deck(env, name, plan, state):
    """Hold set from the given node voltages, released if the plan says so."""
    params = {**circuit_params(env), "tstep": spice.written(f"{plan['step'] / 5}n"),
              "tstop": spice.written(f"{plan['stop']}n"), "tmax": spice.written(f"{plan['step']}n")}
    if plan["release"] is None:
        deck_name = "standby_held"
    else:
        deck_name = "standby_release"
        params.update(release=spice.written(f"{plan['release']}n"),
                      release_end=spice.written(f"{plan['release'] + EDGE}n"))
    entries = [f"v({node})={value:.9g}" for node, value in sorted(state.items())]
    clamp = [".ic " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8)]
    return spice.deck(deck_name, env, params=params, variables={"run": name}, lines=clamp)


def reference_point(env, start, name="standby_op"):
    folder = pathlib.Path(env["dir"])
    voltages = nodeset.operating_point(reference_deck(env, start), name, folder)
    print(f"{name}: done", file=sys.stderr, flush=True)
    return held_state(voltages, env["vdd"], start)


def interval_plan(interval):
    """Hold for interval (s), then release and run on for INTERVAL_TAIL."""
    release = round(interval * 1e9, 3)
    return dict(release=release, stop=release + INTERVAL_TAIL, step=INTERVAL_STEP)


def run_plan(env, key, plan, state):
    folder = pathlib.Path(env["dir"])
    name = f"standby_{key}"
    spice.run_deck(deck(env, name, plan, state), name, folder)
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
    if stop - start < DRIFT_SPAN * 1e-9:
        raise measure.MeasurementError(f"{name}: the run ends {(stop - start) * 1e9:.0f} ns after the fit starts, "
                                       f"under {DRIFT_SPAN:.0f} ns")
    slope, _, residue = line_fit(time, value, start, stop, name)
    moved = abs(slope) * (stop - start)
    if moved < max(NOISE_RATIO * residue, DRIFT_FLOOR):
        raise measure.MeasurementError(f"{name}: moved {moved * 1e6:.4f} uV against a residue of "
                                       f"{residue * 1e6:.4f} uV, too little to read a drift")
    return slope


def release_step(released, held, release):
    """Step (V) of the charge-weighted level of C1 and vctrl at hold release, and vctrl's weight in it.

    Both runs start from the same point, so after the release their difference in C1's voltage holds
    the step less the weight times their difference in vctrl less C1. A straight fit over READ_SPAN, once
    R and C2 have settled, gives the step and the weight, with the leakage common to both runs taken out.
    """
    for wave, label in [(released, "release run"), (held, "droop run")]:
        for key in ["time", "c1", "vctrl"]:
            measure.finite_array(wave[key], f"{label} {key}")
        if not (wave["time"].shape == wave["c1"].shape == wave["vctrl"].shape):
            raise measure.MeasurementError(f"{label}: time, C1 and vctrl differ in length")

    # read once the two capacitors agree
    time = released["time"]
    start = release + SETTLE_SPAN * 1e-9
    stop = start + READ_SPAN * 1e-9
    if time[-1] < stop - 1e-12 or held["time"][-1] < stop - 1e-12:
        raise measure.MeasurementError(f"a run ends before the read ends at {stop * 1e9:.1f} ns")
    read = (time >= start) & (time <= stop)
    if np.count_nonzero(read) < 20:
        raise measure.MeasurementError("fewer than 20 points in the read")
    apart = float(np.max(np.abs(released["vctrl"][read] - released["c1"][read])))
    if apart > SHARED_TOLERANCE:
        raise measure.MeasurementError(f"vctrl and C1 still {apart * 1e3:.3f} mV apart after "
                                       f"{SETTLE_SPAN:.0f} ns")

    # fit the step and the weight on the two runs' differences
    c1_apart = released["c1"][read] - np.interp(time[read], held["time"], held["c1"])
    vctrl_apart = released["vctrl"][read] - np.interp(time[read], held["time"], held["vctrl"])
    spread = vctrl_apart - c1_apart
    if np.ptp(spread) < SPREAD_FLOOR:
        raise measure.MeasurementError("vctrl of the droop run moves too little over the read to weigh it")
    basis = np.vstack([np.ones(spread.size), -spread]).T
    (step, weight), *_ = np.linalg.lstsq(basis, c1_apart, rcond=None)
    if not 0 < weight < WEIGHT_MAX:
        raise measure.MeasurementError(f"vctrl's weight {weight:.4f} is outside 0 to {WEIGHT_MAX}")
    return float(step), float(weight)


def refresh_cycles(path):
    """REFRESH_CYCLES as the control logic's parameter list sets it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing, so the refresh interval is unknown")
    found = REFRESH_PATTERN.findall(path.read_text())
    if len(found) != 1:
        raise spice.SimulationError(f"{path}: {len(found)} REFRESH_CYCLES parameters, not one")
    if not re.fullmatch(r"[0-9]+", found[0]) or int(found[0]) == 0:
        raise spice.SimulationError(f"{path}: REFRESH_CYCLES = {found[0]} is not a positive integer")
    return int(found[0])


def refresh_interval(path):
    """Longest time (s) between refreshes: REFRESH_CYCLES at the slowest reference."""
    return refresh_cycles(path) / min(gen_trim.REFERENCE_HZ)


def hold_wave(wave, run):
    """Time, C1 and vctrl of a hold run, checked to be finite, of one length and rising from zero."""
    time = measure.finite_array(wave["time"], f"{run} time")
    c1 = measure.finite_array(wave["c1"], f"{run} C1")
    vctrl = measure.finite_array(wave["vctrl"], f"{run} vctrl")
    if not time.shape == c1.shape == vctrl.shape:
        raise measure.MeasurementError(f"{run}: time, C1 and vctrl differ in length")
    if np.any(np.diff(time) < 0) or time[0] != 0:
        raise measure.MeasurementError(f"{run}: time does not rise from zero")
    return time, c1, vctrl


def held_interval(wave, release):
    """C1's movement over a hold that ends at release (s), vctrl just before it, and the step at release (V).

    The step is C1 once vctrl and C1 agree, SETTLE_SPAN after the release, less C1 at the release.
    """
    time, c1, vctrl = hold_wave(wave, "interval run")
    settled = release + SETTLE_SPAN * 1e-9
    if time[-1] < settled - 1e-12:
        raise measure.MeasurementError(f"interval run ends before {settled * 1e9:.0f} ns")
    if np.count_nonzero((time > release) & (time <= settled)) < 10:
        raise measure.MeasurementError("interval run: fewer than 10 points between the release and the read")
    before = float(np.interp(release, time, c1))
    after = float(np.interp(settled, time, c1))
    apart = abs(float(np.interp(settled, time, vctrl)) - after)
    if apart > SHARED_TOLERANCE:
        raise measure.MeasurementError(f"interval run: vctrl and C1 still {apart * 1e3:.3f} mV apart "
                                       f"{SETTLE_SPAN:.0f} ns after the release")
    return abs(before - c1[0]), float(np.interp(release, time, vctrl)), after - before


def after_interval(droop, vctrl_drift, switch_step, weight, start, vdd, interval):
    """C1 and vctrl after interval (s) of hold from start volts, and the step of the held level at release.

    C1 moves at droop and vctrl at vctrl_drift (V/s) until it reaches 0 V or vdd, where it stays. At
    release vctrl shares its charge with C1 in the ratio that the release run measured, and the switch
    adds its own step, so the level that the loop starts from moves from C1's voltage by
    switch_step + weight * (vctrl - C1).
    """
    values = [droop, vctrl_drift, switch_step, weight, start, vdd, interval]
    if not all(np.isfinite(values)):
        raise measure.MeasurementError("an input of the held interval is not finite")
    if not 0 < weight < WEIGHT_MAX:
        raise measure.MeasurementError(f"vctrl's weight {weight:.4f} is outside 0 to {WEIGHT_MAX}")
    if interval <= 0 or not 0 < start < vdd:
        raise measure.MeasurementError(f"no held interval of {interval:.3g} s from {start:.3f} V under {vdd:.3f} V")
    c1 = start + droop * interval
    free = start + vctrl_drift * interval
    vctrl = min(max(free, 0.0), vdd)
    rail = None if vctrl == free else ("vdd" if vctrl == vdd else "ground")
    return {"c1": c1, "vctrl": vctrl, "rail": rail, "droop": abs(droop) * interval,
            "step": switch_step + weight * (vctrl - c1)}


def figures(env, folder):
    """Standby figures at env's corner, run in folder: droop_mv_per_us, vctrl_drift_mv_per_us, droop_mv and
    release_step_mv, all simulated on the schematic, the last two over the longest refresh interval."""
    env = dict(env, dir=str(folder))
    print(f"standby bench at {env['corner']}", file=sys.stderr, flush=True)
    params = spice.read_params(ROOT / "spice/params.sp")
    start = params["vwin_mid"]
    c1_cap = params["c1_nom"] * env["cap_scale"]
    interval = refresh_interval(LOGIC)
    plans = {"interval": interval_plan(interval), **PLANS}

    # run every plan from the same reference point, the longest first
    state = reference_point(env, start)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = dict(pool.map(lambda key: run_plan(env, key, plans[key], state), plans))

    # read the drifts with hold set and the switch's own step at its release
    try:
        held = waves["droop"]
        droop = drift(held["time"], held["c1"], DROOP_FROM * 1e-9, "C1 held")
        vctrl_drift = drift(held["time"], held["vctrl"], VCTRL_FROM * 1e-9, "vctrl held")
        switch_step, weight = release_step(waves["release"], held, PLANS["release"]["release"] * 1e-9)
        droop_held, vctrl_held, step = held_interval(waves["interval"], plans["interval"]["release"] * 1e-9)
        bound = after_interval(droop, vctrl_drift, switch_step, weight, start, env["vdd"], interval)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    print(f"C1 held from {DROOP_FROM:.0f} to {PLANS['droop']['stop']:.0f} ns: {droop:.4e} V/s, "
          f"{droop * c1_cap * 1e12:.2f} pA into {c1_cap * 1e12:.2f} pF (schematic)", file=sys.stderr, flush=True)
    print(f"capacitance on vctrl with hold set: {weight / (1 - weight) * c1_cap * 1e12:.3f} pF, from the "
          f"weight at release against C1 (schematic)", file=sys.stderr, flush=True)
    print(f"switch step at release after {PLANS['release']['release']:.0f} ns of hold: {switch_step * 1e3:.4f} mV "
          "(schematic)", file=sys.stderr, flush=True)
    print(f"held for {interval * 1e6:.2f} us, then released: C1 moved {droop_held * 1e3:.4f} mV, vctrl sat at "
          f"{vctrl_held:.4f} V, and the level stepped {step * 1e3:.4f} mV at release (schematic)",
          file=sys.stderr, flush=True)
    reached = f" ({bound['rail']}, where the drift alone would take it to {start + vctrl_drift * interval:.3f} V)" \
        if bound["rail"] else ""
    print(f"bound from the drifts times the interval: C1 moved {bound['droop'] * 1e3:.4f} mV, vctrl at "
          f"{bound['vctrl']:.4f} V{reached}, step {bound['step'] * 1e3:.4f} mV (computed from the schematic's "
          "drifts, weight and switch step)", file=sys.stderr, flush=True)
    return {"droop_mv_per_us": droop * 1e-3, "vctrl_drift_mv_per_us": vctrl_drift * 1e-3,
            "droop_mv": droop_held * 1e3, "release_step_mv": step * 1e3}


def held_droop(wave, interval):
    """C1's movement (V) over a hold of interval (s) from the run's start, and vctrl at its end."""
    time, c1, vctrl = hold_wave(wave, "held run")
    if time[-1] < interval - 1e-12:
        raise measure.MeasurementError(f"held run ends at {time[-1] * 1e6:.3f} us, before the interval's "
                                       f"{interval * 1e6:.3f} us")
    return abs(float(np.interp(interval, time, c1)) - c1[0]), float(np.interp(interval, time, vctrl))


def hold_droops(env, folder, keys):
    """C1's droop (mV) over the longest refresh interval with hold set, from each named point of HOLD_POINTS."""
    env = dict(env, dir=str(folder))
    params = spice.read_params(ROOT / "spice/params.sp")
    interval = refresh_interval(LOGIC)
    plan = dict(release=None, stop=round(interval * 1e9, 3), step=HOLD_STEP)

    # Start each point from its own reference point and hold it for the whole interval. Hold is not
    # released, because at 0.20 V vctrl and C1 are still 0.1 mV apart 40 ns after it (ff, 0.665 V, 85 C).
    def held(key):
        start = params[HOLD_POINTS[key]]
        state = reference_point(env, start, f"standby_op_{key}")
        _, wave = run_plan(env, f"hold_{key}", plan, state)
        try:
            droop, vctrl = held_droop(wave, interval)
        except measure.MeasurementError as exc:
            raise spice.SimulationError(f"hold from {start:.3f} V: {exc}") from exc
        print(f"held from {start:.3f} V for {interval * 1e6:.2f} us: C1 moved {droop * 1e3:.4f} mV, vctrl sat at "
              f"{vctrl:.4f} V (schematic)", file=sys.stderr, flush=True)
        return key, droop * 1e3

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(held, keys))


def worst_droop(droops):
    """Per-point droop figures and droop_mv, the worst of them, from a droop (mV) at every point of HOLD_POINTS."""
    missing = [key for key in HOLD_POINTS if key not in droops]
    if missing:
        raise spice.SimulationError("no droop at " + ", ".join(missing))
    if not all(np.isfinite(droops[key]) and droops[key] >= 0 for key in HOLD_POINTS):
        raise spice.SimulationError("a droop is not a finite size: " + str(droops))
    found = {f"droop_{key}_mv": float(droops[key]) for key in HOLD_POINTS}
    found["droop_mv"] = max(found.values())
    return found


def main():
    started = monotonic()
    env = spice.corner_from_env()

    # read every figure at the window's middle, then hold from the range's ends
    found = figures(env, env["dir"])
    droops = {"mid": found["droop_mv"], **hold_droops(env, env["dir"], ["lo", "hi"])}
    found.update(worst_droop(droops))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"standby bench took {monotonic() - started:.0f} s, simulator CPU {cpu.ru_utime + cpu.ru_stime:.0f} s",
          file=sys.stderr, flush=True)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()

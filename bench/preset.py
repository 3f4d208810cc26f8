"""Filter preset bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKERS = 2
CODE = 17
TOLERANCE = 2e-3

# Each step starts at time zero from capacitors held at the start voltage in the operating point,
# with the new preset code already applied. Code edges at microsecond time steps stall the
# transient at the fast corner, and a static code has none. With hold clear the slow pole lies
# near a microsecond, so each step gets a bounded 4 us and a tail that has not settled by then is
# fitted. With hold set the voltage moves by under 0.05 mV from 100 to 200 ns, so 100 ns gives the
# target. Times in ns.
PLANS = {
    "hold": dict(hold=1, stop=100.0, step=0.1),
    "open": dict(hold=0, stop=4000.0, step=4.0),
}
TAPS = {"middle": (0, 1), "upper": (1, 1)}
FINAL_SPAN = 10.0
SETTLED_BY = 0.9
FIT_FROM = 0.5
FIT_FLOOR = 0.2e-3


def deck(env, name, plan, tap, start):
    """Bias, disabled pump and filter, stepping from start volts to a preset tap."""
    vdd = env["vdd"]
    pre0, pre1 = TAPS[tap]
    params = {"hold": plan["hold"] * vdd, "pre0": pre0 * vdd, "pre1": pre1 * vdd,
              **{f"vic{k}": vdd * ((CODE >> k) & 1) for k in range(5)},
              "step": f"{plan['step'] / 5}n", "stop": f"{plan['stop']}n", "max_step": f"{plan['step']}n"}
    held = [f".ic v(vctrl)={start:.6f} v(xlpf.c1)={start:.6f}"]
    return spice.deck("preset", env, params=params, variables={"run": name}, lines=held)


def run_step(env, key, tap, start):
    folder = pathlib.Path(env["dir"])
    name = f"preset_{key}_{tap}"
    spice.run_deck(deck(env, name, PLANS[key], tap, start), name, folder)
    print(f"{name}: done", file=sys.stderr, flush=True)
    return (key, tap), spice.read_wrdata(folder / f"{name}.txt", ["v"])


def final_value(wave):
    """Mean control voltage over the last FINAL_SPAN ns."""
    keep = wave["time"] >= wave["time"][-1] - FINAL_SPAN * 1e-9
    return float(np.mean(wave["v"][keep]))


def settle(time, value, final, name):
    """Time until value stays within TOLERANCE of final, fitted on the tail if needed."""
    time = measure.finite_array(time, "time")
    value = measure.finite_array(value, f"{name} vctrl")
    error = np.abs(value - final)
    outside = np.nonzero(error > TOLERANCE)[0]
    if outside.size == 0:
        raise measure.MeasurementError(f"{name}: never left the {TOLERANCE * 1e3:.0f} mV band")
    if time[outside[-1]] < SETTLED_BY * time[-1]:
        return float(time[outside[-1] + 1]), False

    # Fit the tail as one exponential and extrapolate it to the band.
    tail = (time >= FIT_FROM * time[-1]) & (error > FIT_FLOOR)
    if np.count_nonzero(tail) < 10:
        raise measure.MeasurementError(f"{name}: too few points on the tail to fit")
    slope, intercept = np.polyfit(time[tail], np.log(error[tail]), 1)
    if slope >= 0:
        raise measure.MeasurementError(f"{name}: the tail does not decay")
    print(f"{name}: not settled in {time[-1] * 1e9:.0f} ns, tail fitted with a time constant of "
          f"{-1e9 / slope:.0f} ns", file=sys.stderr, flush=True)
    return float((np.log(TOLERANCE) - intercept) / slope), True


def main():
    env = spice.corner_from_env()
    print(f"preset bench at {env['corner']}", file=sys.stderr, flush=True)

    # step from 0 V to the middle tap, then from the settled middle tap to the upper tap
    waves = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves.update(pool.map(lambda key: run_step(env, key, "middle", 0.0), PLANS))
        middle = final_value(waves[("hold", "middle")])
        waves.update(pool.map(lambda key: run_step(env, key, "upper", middle), PLANS))

    # take the targets from the hold runs, which settle well inside their span
    finals = {tap: final_value(waves[("hold", tap)]) for tap in TAPS}
    print(f"targets: middle tap {finals['middle']:.4f} V, upper tap {finals['upper']:.4f} V",
          file=sys.stderr, flush=True)

    # time each step of each run
    results = {}
    try:
        for key, plan in PLANS.items():
            times = []
            for tap in TAPS:
                name = f"hold {'set' if plan['hold'] else 'clear'}, to the {tap} tap"
                wave = waves[(key, tap)]
                settle_s, fitted = settle(wave["time"], wave["v"], finals[tap], name)
                times.append(settle_s * 1e9)
                note = " (fitted)" if fitted else ""
                print(f"{name}: {settle_s * 1e9:.1f} ns{note}", file=sys.stderr, flush=True)
            results[key] = max(times)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    print(f"settle_hold_ns = {results['hold']:.2f}")
    print(f"settle_open_ns = {results['open']:.1f}")
    print(f"cpu_s = {spice.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

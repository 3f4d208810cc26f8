"""Detector window bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, nodeset, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKERS = 2
CODE = 17
STEPS = 6
SPAN_PS = 64.0

# Edge times in ns. The detector starts disabled, because its latches have a balance point that the
# operating point can settle on, and each run makes a single comparison after en rises. The enable
# gates only switches, so the flag and the pump's leakage are steady 50 ps after it.
EN_RISE = 0.1
FIRST_EDGE = 0.3
CHARGE_FROM = 0.2
STOP = 0.9
SAMPLE = (0.8, 0.9)
EDGE = 0.04


def edge_times(rise):
    """Start and top of a linear edge of EDGE ns that starts at rise ns, as the deck's PWL points."""
    return f"{rise:.5f}n", f"{rise + EDGE:.5f}n"


def deck(env, name, offset_ps, level):
    """Bias, detector and pump, with the feedback source edge offset_ps after the reference's."""
    vdd = env["vdd"]
    ref_edge = FIRST_EDGE + max(0.0, -offset_ps) * 1e-3
    fb_edge = FIRST_EDGE + max(0.0, offset_ps) * 1e-3
    params = {"level": level, "stop": f"{STOP}n"}
    params.update({f"vic{k}": vdd * ((CODE >> k) & 1) for k in range(5)})
    for key, rise in (("en", EN_RISE), ("ref", ref_edge), ("fb", fb_edge)):
        params[f"{key}_rise"], params[f"{key}_top"] = edge_times(rise)
    return spice.deck("window", env, params=params, variables={"run": name})


def start_state(env, level):
    """Operating point of every comparison, which holds both sources and en low whatever the offset."""
    return nodeset.operating_point(deck(env, "window_op", 0.0, level), "window_op", pathlib.Path(env["dir"]))


def compare(env, name, offset_ps, level, start=None):
    """One comparison: the offset at the detector's pins, the window flag and the charge into vctrl.

    The operating point is solved from start's node voltages if given.
    """
    folder = pathlib.Path(env["dir"])
    text = deck(env, name, offset_ps, level)
    spice.run_deck(nodeset.with_nodeset(text, start) if start else text, name, folder)
    wave = spice.read_wrdata(folder / f"{name}.txt", ["ref", "fb", "inwin", "i"])
    time, vdd = wave["time"], env["vdd"]

    # time both edges at the pins
    ref_edges = measure.crossings(time, wave["ref"], vdd / 2, "rise")
    fb_edges = measure.crossings(time, wave["fb"], vdd / 2, "rise")
    if ref_edges.size != 1 or fb_edges.size != 1:
        raise measure.MeasurementError(f"{name}: {ref_edges.size} reference and {fb_edges.size} feedback edges")
    pin_ps = (fb_edges[0] - ref_edges[0]) * 1e12

    # read the flag once it has settled
    keep = (time >= SAMPLE[0] * 1e-9) & (time <= SAMPLE[1] * 1e-9)
    flag = float(np.mean(wave["inwin"][keep])) / vdd
    if 0.2 < flag < 0.8:
        raise measure.MeasurementError(f"{name}: inwin sits at {flag:.2f} of vdd")

    # Sum the charge into vctrl. ngspice gives the held source's current flowing into its positive
    # node, which the up current feeds.
    keep = time >= CHARGE_FROM * 1e-9
    charge_fc = float(np.trapezoid(wave["i"][keep], time[keep])) * 1e15
    inside = flag > 0.5
    print(f"{name}: fb {pin_ps:+7.2f} ps after ref at the pins, inwin {int(inside)}, charge {charge_fc:+.3f} fC",
          file=sys.stderr, flush=True)
    return pin_ps, inside, charge_fc


def search(env, sign, level, points, start=None):
    """Bisect the source offset in one direction and return the largest pin offset found in the window.

    Only when every step below SPAN_PS lands inside are SPAN_PS itself and the span above it tried,
    which repeats the steps of one bisection over twice the span.
    """
    side = "lead" if sign > 0 else "lag"
    results = []

    def inside_at(offset_ps):
        name = f"window_{side}_{len(results)}"
        pin_ps, inside, charge_fc = compare(env, name, sign * offset_ps, level, start)
        points.append((pin_ps, charge_fc))
        results.append((pin_ps, inside))
        return inside

    def bisect(low, high):
        for _ in range(STEPS):
            middle = 0.5 * (low + high)
            if inside_at(middle):
                low = middle
            else:
                high = middle

    bisect(0.0, SPAN_PS)
    if all(inside for _, inside in results) and inside_at(SPAN_PS):
        bisect(SPAN_PS, 2 * SPAN_PS)
    if all(inside for _, inside in results):
        raise measure.MeasurementError(f"the window reaches the sweep's end of {2 * SPAN_PS:.0f} ps")

    # the last step inside is the largest offset inside
    inside_pins = [pin for pin, inside in results if inside]
    return inside_pins[-1] if inside_pins else None


def main():
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    level = params["vwin_mid"]
    print(f"window bench at {env['corner']}, code {CODE}, vctrl {level:.3f} V", file=sys.stderr, flush=True)

    # Solve the shared operating point once, then run the zero offset and both searches, two
    # simulations at a time. Each comparison took about 1 s of gmin stepping from the default guess.
    start = start_state(env, level)
    points = []
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            zero = pool.submit(compare, env, "window_zero", 0.0, level, start)
            lead = pool.submit(search, env, +1, level, points, start)
            lag = pool.submit(search, env, -1, level, points, start)
            zero_pin, zero_inside, zero_charge = zero.result()
            lead_pin, lag_pin = lead.result(), lag.result()
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    if not zero_inside:
        raise spice.SimulationError("equal source edges fall outside the window")
    points.append((zero_pin, zero_charge))

    # Fall back on the zero run when no step of a search landed inside, which leaves the pin skew
    # as that side's bound.
    lead_ps = lead_pin if lead_pin is not None else zero_pin
    lag_ps = -(lag_pin if lag_pin is not None else zero_pin)
    print(f"inwin_lead_ps = {lead_ps:.2f}")
    print(f"inwin_lag_ps = {lag_ps:.2f}")
    print(f"inwin_ps = {max(lead_ps, lag_ps):.2f}")

    # Fit the charge against the pin offset and take its zero. Every comparison ends with both
    # outputs pulsed for the reset delay, so the charge stays linear in the offset.
    offsets, charges = np.array(points).T
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise spice.SimulationError(f"charge falls with the feedback delay ({slope:.4f} fC/ps)")
    print(f"zero_charge_ps = {-intercept / slope:.2f}")
    print(f"cpu_s = {spice.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

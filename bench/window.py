"""Detector window bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, spice  # noqa: E402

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


def pulse(rises, vdd):
    """Piecewise-linear logic wave with linear edges of EDGE ns."""
    points = ["0 0"]
    for t in sorted(rises):
        points += [f"{t:.5f}n 0", f"{t + EDGE:.5f}n {vdd}"]
    return "PWL(" + " ".join(points) + ")"


def fb_stage():
    """A copy of the divider's output stage from the source node fbs to fb, and the controller's input on fb."""
    return [
        "Nf1p q2 fbs vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Nf1n q2 fbs 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}",
        "Nf2p fb q2 vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "Nf2n fb q2 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "Cq2 q2 0 {cw}",
        "Cfb fb 0 {cw}",
        "",
        "* the controller's input on fb",
        "Nlp fbl fb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}",
        "Nln fbl fb 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}",
        "Cfbl fbl 0 {cw}",
    ]


def deck(env, name, offset_ps, level):
    """Bias, detector and pump, with the feedback source edge offset_ps after the reference's."""
    vdd = env["vdd"]
    ref_edge = FIRST_EDGE + max(0.0, -offset_ps) * 1e-3
    fb_edge = FIRST_EDGE + max(0.0, offset_ps) * 1e-3
    bits = [f"Vic{k} ic{k} 0 {vdd * ((CODE >> k) & 1)}" for k in range(5)]
    lines = [
        f"* detector window, feedback source {offset_ps:+.2f} ps from the reference",
        *spice.includes(env),
        "",
        "* supply, enable and code",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        f"Ven en 0 {pulse([EN_RISE], vdd)}",
        *bits,
        "",
        "* reference through 50 ohm",
        f"Vrs refs 0 {pulse([ref_edge], vdd)}",
        "Rrs refs ref 50",
        "",
        "* feedback through a copy of the divider's output stage",
        f"Vfs fbs 0 {pulse([fb_edge], vdd)}",
        *fb_stage(),
        "",
        "* bias, detector and pump into a held control voltage",
        "Xbias vdd 0 pd icp ivco ipre bias",
        f"Varm arm 0 {pulse([EN_RISE], vdd)}",
        "Xpfd vdd 0 ref fb en up upb dn dnb inwin arm pfd",
        "Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp",
        f"Vc vctrl 0 {level}",
        "",
        "* load the unused bias outputs as their receivers would",
        "Nlv ivco ivco vdd vdd pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "Nlr ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}",
        "",
        "* Shunt every node with 10 Gohm, because the fast models at -40 C leave open switch nodes",
        "* without a defined operating point.",
        ".options method=trap rshunt=1e10",
        f".tran 1p {STOP}n 0 1p",
        "",
        ".control",
        "run",
        f"wrdata {name}.txt v(ref) v(fb) v(inwin) i(Vc)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def compare(env, name, offset_ps, level):
    """One comparison: the offset at the detector's pins, the window flag and the charge into vctrl."""
    folder = pathlib.Path(env["dir"])
    spice.run_deck(deck(env, name, offset_ps, level), name, folder)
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


def search(env, sign, level, points):
    """Bisect the source offset in one direction and return the largest pin offset found in the window.

    Only when every step below SPAN_PS lands inside are SPAN_PS itself and the span above it tried,
    which repeats the steps of one bisection over twice the span.
    """
    side = "lead" if sign > 0 else "lag"
    results = []

    def inside_at(offset_ps):
        name = f"window_{side}_{len(results)}"
        pin_ps, inside, charge_fc = compare(env, name, sign * offset_ps, level)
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

    # run the zero offset and both searches, two simulations at a time
    points = []
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            zero = pool.submit(compare, env, "window_zero", 0.0, level)
            lead = pool.submit(search, env, +1, level, points)
            lag = pool.submit(search, env, -1, level, points)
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


if __name__ == "__main__":
    main()

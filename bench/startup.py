"""Start-up bench"""
import argparse
import concurrent.futures
import fractions
import math
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, nodeset, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKERS = 2
BAND = 8

# bias settling, in ns
FINAL_SPAN = 40.0
SETTLED = 0.05

# ring enable, in ns
RING_STOP = 4.0
RING_STOP_LONG = 60.0
STEADY_SPAN = 1.5
FREQUENCY_TOLERANCE = 0.01
SWING = 0.9

# wake from a discharged state
LINE_TOLERANCE = 1e-3
END_DRIFT = 0.1e-3
SETTLED_SPAN_US = 0.5
RING_LINES = ["vmid", "vmf", "nfd", "nfix", "vref", "vrf", "p0", "p0f"]
C1_NODE = "xlpf.c1"
EN_SWEEP_STEPS = 20
BALANCED_NODES = {
    **{node: "xvco.rep" for node in ["xvco.an", "xvco.ap", "xvco.bn", "xvco.bp", "on", "op"]},
    **{f"xvco.{kind}{stage}": f"xvco.{kind}0" for kind in ["t", "u", "fm", "tm"] for stage in range(1, 4)},
}

# logic's wake timing (rtl/pll_ctrl.sv)
RING_WAKE_NS = 51.2
REFERENCE_CODES = range(8)
CONTROL_RTL = ROOT / "rtl/pll_ctrl.sv"


def ramp_deck(env):
    return spice.deck("startup_ramp", env, params={"vhigh": spice.written(env["vdd"])},
                      variables={"run": "bias_ramp"})


def pd_deck(env):
    return spice.deck("startup_pd", env, params={"vhigh": spice.written(env["vdd"])}, variables={"run": "bias_pd"})


def ring_deck(env, level, stop=RING_STOP):
    params = {"vhigh": spice.written(env["vdd"]), "level": spice.written(level), "stop": spice.written(f"{stop}n")}
    return spice.deck("startup_ring", env, params=params, variables={"run": "ring_en"})


def wake_nodes():
    return [f"xvco.{line}" for line in RING_LINES] + [C1_NODE, "vctrl"]


def wake_deck(env):
    """The wake with en low, from every capacitor at 0 V."""
    return spice.deck("startup_wake", env, variables={"run": "wake"})


def start_deck(env):
    """Operating point with en low and wake low, the start for the one with en high."""
    return spice.deck("startup_wake_start", env)


def balanced_guess(voltages, vdd):
    """Node voltages with en high and every ring stage at the replica's levels, its balance point."""
    guess = dict(voltages)
    for node, source in BALANCED_NODES.items():
        if source not in voltages:
            raise spice.SimulationError(f"operating point with en low lacks {source}")
        guess[node] = voltages[source]
    guess.update({"en": vdd, "xvco.enb": 0.0})
    return guess


def final_deck(env, guess):
    """Operating point after the wake: en high, wake and hold low, the ring at its balance point."""
    return nodeset.with_nodeset(spice.deck("startup_wake_final", env), guess)


def sweep_deck(env):
    """The same operating point reached by raising en in steps from en low, each step starting from the last."""
    variables = {"en_top": f"{env['vdd']}", "en_step": f"{env['vdd'] / EN_SWEEP_STEPS:.6g}"}
    return spice.deck("startup_wake_sweep", env, variables=variables)


def line_settle_time(time, value, final, name, tolerance=LINE_TOLERANCE, span=SETTLED_SPAN_US * 1e-6):
    """Time at which value enters the band of tolerance around final for good.

    The band must hold over the last span of the run, and the value must start outside it.
    """
    time = measure.finite_array(time, "time")
    value = measure.finite_array(value, f"{name} waveform")
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError(f"{name}: time and waveform are not one rising sweep")
    if not math.isfinite(final):
        raise measure.MeasurementError(f"{name}: final value is not finite")
    error = np.abs(value - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        raise measure.MeasurementError(f"{name}: within {tolerance * 1e3:.1f} mV of its final value from the start")
    index = outside[-1]
    if index == time.size - 1:
        raise measure.MeasurementError(f"{name}: still {error[-1] * 1e3:.2f} mV from its final value at the end")

    # interpolate the entry into the band
    fraction = (error[index] - tolerance) / (error[index] - error[index + 1])
    settle = float(time[index] + fraction * (time[index + 1] - time[index]))
    if time[-1] - settle < span:
        raise measure.MeasurementError(f"{name}: settles at {settle * 1e6:.3f} us, under {span * 1e6:.2f} us "
                                       "before the run ends")
    return settle


def end_value(time, value, name, span=SETTLED_SPAN_US * 1e-6, drift=END_DRIFT):
    """A line's value at the run's end, which must have moved by under drift over the last span."""
    time = measure.finite_array(time, "time")
    value = measure.finite_array(value, f"{name} waveform")
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasurementError(f"{name}: time and waveform do not match")
    last = time >= time[-1] - span
    moved = float(np.ptp(value[last]))
    if moved > drift:
        raise measure.MeasurementError(f"{name}: still moving by {moved * 1e3:.3f} mV over the run's last "
                                       f"{span * 1e6:.2f} us")
    return float(value[-1])


def run_wake(env):
    """Settling of the ring's lines and C1 from a discharged state to the level that the wake holds them at.

    The operating point after the wake (en high, wake low) is printed beside each line. The fixed tails'
    line sits below its diode there by the leakage through Rfix, which the wake's short removes, and the
    swing reference repeats that drop about five times. The line relaxes to it through Rfix and Cfix (about
    64 us), long after the band search, so the search and gain counts see the level that the wake set.
    """
    folder = pathlib.Path(env["dir"])
    check_cells(env["netlist"], ["bias", "cp", "lpf", "vco", "d2s", "div2", "outbuf"])
    spice.run_deck(wake_deck(env), "wake", folder)
    wave = spice.read_wrdata(folder / "wake.txt", wake_nodes())
    operating = final_values(env, folder)

    # time every line before judging any
    times, failures = {}, []
    for node in wake_nodes()[:-1]:
        try:
            final = end_value(wave["time"], wave[node], node)
            times[node] = line_settle_time(wave["time"], wave[node], final, node)
        except measure.MeasurementError as exc:
            failures.append(str(exc))
            print(str(exc), file=sys.stderr, flush=True)
            continue
        offset = (operating[node] - final) * 1e3
        print(f"{node}: {times[node] * 1e6:.3f} us to within {LINE_TOLERANCE * 1e3:.0f} mV of "
              f"{final:.5f} V; the operating point after the wake is {offset:+.3f} mV from it",
              file=sys.stderr, flush=True)
    if failures:
        raise measure.MeasurementError("; ".join(failures))
    lines = {node: times[node] for node in times if node != C1_NODE}
    slowest = max(lines, key=lines.get)
    print(f"slowest ring line: {slowest}", file=sys.stderr, flush=True)
    return {"wake_us": lines[slowest] * 1e6, "c1_settle_us": times[C1_NODE] * 1e6}


def check_cells(netlist, cells):
    """Fail unless the corner's netlist holds every cell that the wake run instantiates."""
    text = pathlib.Path(netlist).read_text()
    missing = [cell for cell in cells if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE)]
    if missing:
        raise spice.SimulationError(f"{netlist} lacks " + ", ".join(missing)
                                    + ", so the bench's cell list must name them")


def final_values(env, folder):
    """Final value of each line.

    Neither operating point is found from scratch without the 10 Gohm shunts (as in the standby bench),
    and the one with en high is reached by sweeping en up from en low, each step starting from the last.
    Where the sweep stops short, the point is solved with the ring's nodes set at its balance point. The
    shunts bias the filtered lines: at tt, against a sweep without them, nfix reads 0.13 mV low and vref
    0.58 mV high.
    """
    try:
        values = spice.meas_values(spice.run_deck(sweep_deck(env), "wake_sweep", folder))
        if abs(values.get("final_en", math.nan) - env["vdd"]) > 1e-6:
            raise spice.SimulationError("the sweep of en stopped short of the supply")
    except spice.SimulationError as exc:
        print(f"{exc}, so solving from the ring's balance point instead", file=sys.stderr, flush=True)
        start = nodeset.node_voltages(spice.run_deck(start_deck(env), "wake_start", folder))
        values = spice.meas_values(spice.run_deck(final_deck(env, balanced_guess(start, env["vdd"])),
                                                  "wake_final", folder))
    finals = {}
    for node in wake_nodes():
        name = "final_" + node.replace(".", "_")
        if name not in values:
            raise spice.SimulationError(f"operating point after the wake printed no {name}")
        finals[node] = values[name]
    return finals


def read_wait_ns(text, name):
    """An integer parameter in ns, written as `parameter int NAME = N`."""
    matches = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*([^,;)\s]+)", text)
    if len(matches) != 1:
        raise ValueError(f"{name}: {len(matches)} declarations as `parameter int {name} = N`, not one")
    if not re.fullmatch(r"[0-9]+", matches[0]) or int(matches[0]) <= 0:
        raise ValueError(f"{name} = {matches[0]} is not a positive integer")
    return int(matches[0])


def reference_hz(code):
    """Reference frequency of CTRL's field, exactly."""
    if code not in REFERENCE_CODES:
        raise ValueError(f"reference code {code} is outside 0..7")
    return fractions.Fraction(250_000_000) + fractions.Fraction(62_500_000 * code, 7)


def wait_cycles(ns, code):
    """Reference cycles that the logic counts for a wait of ns."""
    if ns < 0:
        raise ValueError(f"a wait of {ns} ns is negative")
    return math.ceil(fractions.Fraction(ns, 1_000_000_000) * reference_hz(code))


def wake_wait_s(wake_ns, code):
    return wait_cycles(wake_ns, code) / reference_hz(code)


def c1_wait_s(wake_ns, c1_ns, code):
    """Time that C1 charges with hold clear: the wake, then the wait after the trim."""
    cycles = wait_cycles(wake_ns, code) + wait_cycles(max(c1_ns - wake_ns, 0), code)
    return cycles / reference_hz(code)


def waits(path):
    """Shortest wake and C1 waits over the reference codes, in us."""
    text = pathlib.Path(path).read_text()
    wake_ns, c1_ns = read_wait_ns(text, "WAKE_NS"), read_wait_ns(text, "C1_NS")
    wake = min(wake_wait_s(wake_ns, code) for code in REFERENCE_CODES)
    c1 = min(c1_wait_s(wake_ns, c1_ns, code) for code in REFERENCE_CODES)
    print(f"{path}: WAKE_NS = {wake_ns}, C1_NS = {c1_ns}", file=sys.stderr, flush=True)
    return float(wake) * 1e6, float(c1) * 1e6


def margin_pct(wait_us, measured_us):
    if not measured_us > 0:
        raise measure.MeasurementError(f"measured time {measured_us} us is not positive")
    return (wait_us / measured_us - 1) * 100


def settle_time(time, current, start, name):
    """Time from start until the current stays within SETTLED of its final value."""
    time = measure.finite_array(time, "time")
    current = measure.finite_array(current, f"{name} current")
    final_keep = time >= time[-1] - FINAL_SPAN * 1e-9
    final = float(np.mean(current[final_keep]))
    if final <= 0:
        raise measure.MeasurementError(f"{name}: no current at the end ({final * 1e6:.3f} uA)")
    spread = float(np.ptp(current[final_keep])) / final
    if spread > SETTLED:
        raise measure.MeasurementError(f"{name}: still moving by {spread:.1%} over the last {FINAL_SPAN:.0f} ns")
    outside = np.nonzero(np.abs(current - final) > SETTLED * final)[0]
    if outside.size == 0:
        raise measure.MeasurementError(f"{name}: within {SETTLED:.0%} from the start")
    index = outside[-1]
    print(f"{name}: final {final * 1e6:.3f} uA", file=sys.stderr, flush=True)
    return float(time[min(index + 1, time.size - 1)] - start), final


def run_ramp(env):
    folder = pathlib.Path(env["dir"])
    spice.run_deck(ramp_deck(env), "bias_ramp", folder)
    wave = spice.read_wrdata(folder / "bias_ramp.txt", ["i"])
    settle, _ = settle_time(wave["time"], wave["i"], 0.0, "supply ramp")
    return "bias_ramp_ns", settle * 1e9


def run_pd(env):
    folder = pathlib.Path(env["dir"])
    spice.run_deck(pd_deck(env), "bias_pd", folder)
    wave = spice.read_wrdata(folder / "bias_pd.txt", ["pd", "i"])
    falls = measure.crossings(wave["time"], wave["pd"], env["vdd"] / 2, "fall")
    if falls.size != 1:
        raise measure.MeasurementError(f"power-down: {falls.size} falling edges")
    settle, _ = settle_time(wave["time"], wave["i"], falls[0], "power-down release")
    return "bias_pd_ns", settle * 1e9


def run_ring(env, level):
    """Start time of the ring from en; a start too slow for the short run gets one long run."""
    folder = pathlib.Path(env["dir"])
    try:
        return ring_start(env, level, folder, RING_STOP)
    except measure.MeasurementError as exc:
        print(f"{exc}, so running to {RING_STOP_LONG:.0f} ns", file=sys.stderr, flush=True)
    return ring_start(env, level, folder, RING_STOP_LONG)


def ring_start(env, level, folder, stop_ns):
    spice.run_deck(ring_deck(env, level, stop_ns), "ring_en", folder)
    wave = spice.read_wrdata(folder / "ring_en.txt", ["en", "ck"])
    time, clock, vdd = wave["time"], wave["ck"], env["vdd"]
    enable = measure.crossings(time, wave["en"], vdd / 2, "rise")[0]

    # take the steady period from the last cycles
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    steady_edges = rises[rises >= time[-1] - STEADY_SPAN * 1e-9]
    if steady_edges.size < 4:
        raise measure.MeasurementError(f"ring enable: {steady_edges.size} edges in the last {STEADY_SPAN} ns")
    period = (steady_edges[-1] - steady_edges[0]) / (steady_edges.size - 1)

    # judge each cycle by its period and its swing
    good = []
    for start, stop in zip(rises[:-1], rises[1:]):
        keep = (time >= start) & (time <= stop)
        full = clock[keep].max() >= SWING * vdd and clock[keep].min() <= (1 - SWING) * vdd
        good.append(full and abs((stop - start) / period - 1) <= FREQUENCY_TOLERANCE)
    good = np.array(good)
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if bad.size else 0
    if first >= good.size or rises[first] >= steady_edges[0]:
        raise measure.MeasurementError("ring enable: the clock is not steady before the last cycles")
    print(f"ring enable: {1e-9 / period:.3f} GHz steady, {first} cycles before it", file=sys.stderr, flush=True)
    return "ring_en_ns", (rises[first] - enable) * 1e9


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ctrl", default=str(CONTROL_RTL), help="logic source that holds WAKE_NS and C1_NS")
    args = parser.parse_args()
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    level = params["vwin_mid"]
    print(f"start-up bench at {env['corner']}, band {BAND}, vctrl {level:.3f} V", file=sys.stderr, flush=True)

    # run the start-ups two at a time, the wake first
    jobs = [lambda: run_wake(env), lambda: dict([run_ring(env, level)]), lambda: dict([run_ramp(env)]),
            lambda: dict([run_pd(env)])]
    results = {}
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            for figures in pool.map(lambda job: job(), jobs):
                results.update(figures)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulations took {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU", file=sys.stderr, flush=True)
    for name in ["bias_ramp_ns", "bias_pd_ns", "ring_en_ns", "wake_us", "c1_settle_us"]:
        print(f"{name} = {results[name]:.3f}")

    # compare with the logic's waits
    wake_wait, c1_wait = waits(args.ctrl)
    en_rise = wake_wait - RING_WAKE_NS * 1e-3
    if results["wake_us"] > en_rise:
        print(f"the ring's lines settle after en rises at {en_rise:.3f} us, while the run holds en low",
              file=sys.stderr, flush=True)
    print(f"wake_wait_us = {wake_wait:.3f}")
    print(f"c1_wait_us = {c1_wait:.3f}")
    print(f"wake_margin_pct = {margin_pct(wake_wait, results['wake_us']):.1f}")
    print(f"c1_margin_pct = {margin_pct(c1_wait, results['c1_settle_us']):.1f}")
    print(f"cpu_s = {spice.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

"""Supply ripple bench"""
import concurrent.futures
import math
import pathlib
import resource
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, measure, spice  # noqa: E402
from bench.loop import search_band  # noqa: E402
from bench.nodeset import nodeset_lines, read_initial_state  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DIVIDE = 16
TARGETS = {"4g0": 4.0e9, "5g0": 5.0e9}
RIPPLE = 10e-3
RIPPLE_HZ = 100e6

# Five ripple periods give the TIE within 1.6% of ten at every corner, at half the CPU.
RIPPLE_PERIODS = 5
SETTLE = 5.2e-9
MAX_STEP = 4e-12
WORKERS = 2
WAVES = ["vdd", "ck", "out", "vctrl"]

# The search's ring runs start running from the operating point, as the ripple runs do, so that both
# see the same ring. They count the edges from 0.8 to 1.6 ns, as the oscillator bench does, and run on to
# RING_STOP, or longer for a slow band, so that the swing of ck can be judged over three cycles at each
# end after 0.8 ns.
RING_STOP = 2.4e-9
RING_READ = 1.6e-9
RING_FROM = 0.8e-9
RING_EDGES = 2
SWING_CYCLES = 3
REFERENCE_BAND = 8

# A ring run is stopped for the slowest frequency that the points already run allow, which is that of the
# nearest band at or below its own less the few percent that the control voltage moves it within a band.
# The steps up to RING_READ do not depend on the stop, so the frequency reads the same. A run still
# found too short for the swing is run again.
GUESS_SHARE = 0.95

# Nodes that a source drives, or that .ic sets, take no nodeset.
RING_DRIVEN = {"vdd", "ens", "vset", "op", "on"}
RIPPLE_SET = {"vdd", "ens", "vctrl", "xtrim.xlpf.c1", "op", "on"}

# Keep the ring runs' starts at six digits. Nine move the ring's frequency in its sixth digit and the gain
# in its fifth, within the simulator's tolerance but off the published figures.
NODESET_DIGITS = 6

# The operating point of the running ring converges under some of these settings and not others, and
# which one serves moves with the corner and the band (10 Gohm served tt and ff, only 100 Mohm with more
# iterations and finer gmin steps served ss at 5.0 GHz). They are tried in turn on a failed operating
# point only. The shunts draw under 4 nA from vctrl, which moves it by under 0.1 mV over the run.
SOLVER_SETTINGS = ("rshunt=1e10", "rshunt=1e10 itl1=1000 gminsteps=50", "rshunt=1e8 itl1=1000 gminsteps=50")
SHUNT_LADDER = ("rshunt=1e8 itl1=1000 gminsteps=50", "rshunt=1e9 itl1=1000 gminsteps=50",
                "rshunt=1e10 itl1=1000 gminsteps=50")
OPERATING_POINT_FAILED = "operating point could not be simulated"


class OutOfReach(measure.MeasurementError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def rail(value, bit):
    return "vdd" if value >> bit & 1 else "0"


def band_ring(band):
    """Definition of supply_band: the ring with its band lines tied to the rails as the logic drives them.

    ngspice cannot pick a node by parameter, so the run defines the ring with its ties and the deck places
    it where the ring stands, which keeps the order in which ngspice numbers the nodes.
    """
    bands = " ".join("vdd" if level else "0" for level in codes.band_lines(band))
    return [".subckt supply_band vdd vctrl ivco en op on", f"Xvco vdd 0 vctrl ivco {bands} en 0 op on vco",
            ".ends supply_band"]


def trim(rs_code, icp_code):
    """Definition of supply_trim: the idle pump and the filter with their code lines tied to the rails."""
    pump = " ".join(rail(icp_code, bit) for bit in range(5))
    resistor = " ".join(rail(rs_code, bit) for bit in range(2))
    return [".subckt supply_trim vdd icp ipre vctrl", f"Xcp vdd 0 0 vdd 0 vdd {pump} icp 0 vctrl cp",
            f"Xlpf vdd 0 vctrl {resistor} 0 0 0 ipre lpf", ".ends supply_trim"]


def solver_line(solver):
    """The run's solver settings as an .options line of its own.

    An .options line that takes them from a parameter loses gminsteps in ngspice, so the run writes them.
    """
    return f".options {solver or SOLVER_SETTINGS[0]}"


def analysis(snapshot, stop=RING_STOP):
    """Stop and step of a run, or of a one-point snapshot that writes every node."""
    if snapshot:
        return {"stop": spice.written("1p"), "max_step": spice.written("1p")}
    return {"stop": spice.written(f"{stop:.4e}"), "max_step": spice.written(f"{MAX_STEP:.4e}")}


def ring_deck(env, band, vctrl, name, nodeset=(), solver=None, snapshot=False, stop=RING_STOP):
    """Short run of the ring and its converter at a band and control voltage, no ripple."""
    params = {"vset": spice.written(f"{vctrl:.5f}"), **analysis(snapshot, stop)}
    lines = [*band_ring(band), solver_line(solver), *nodeset]
    return spice.deck("supply_ring", env, params=params, variables={"run": name, "snapshot": int(snapshot)},
                      lines=lines)


def reference_deck(env, vctrl, name, solver=None):
    """First time point of the middle band, whose node voltages start the other operating points."""
    return ring_deck(env, REFERENCE_BAND, vctrl, name, solver=solver, snapshot=True)


def reference_state(env, vctrl):
    """Node voltages at the operating point of the reference band, read from its first time point.

    Started from them, the ring runs' operating points take a few Newton iterations instead of
    gmin stepping.
    """
    folder = pathlib.Path(env["dir"])
    name = "ring_reference"
    run_solving(lambda solver: reference_deck(env, vctrl, name, solver), name, folder)
    state = read_initial_state(folder / f"{name}.raw")
    log(f"reference operating point of band {REFERENCE_BAND} at {vctrl:.4f} V: {len(state)} nodes")
    return state


def ripple_deck(env, band, vctrl, rs_code, icp_code, stop, name, solver=None, nodeset=(), snapshot=False):
    """Bias, ring, converter, div2 and buffer on one rippled rail, vctrl held by the idle pump and filter."""
    params = {"ripple": spice.written(f"{RIPPLE:.4g}"), "ripple_hz": spice.written(f"{RIPPLE_HZ:.4g}"),
              "vset": spice.written(f"{vctrl:.5f}"), **analysis(snapshot, stop)}
    lines = [*band_ring(band), *trim(rs_code, icp_code), solver_line(solver), *nodeset]
    return spice.deck("supply_ripple", env, params=params, variables={"run": name, "snapshot": int(snapshot)},
                      lines=lines)


def rising_edges(wave, name, start):
    """Rising crossings of a clock at half the rail that it runs on, after start."""
    edges = measure.crossings(wave["time"], wave[name] - 0.5 * wave["vdd"], 0.0, "rise")
    return edges[edges >= start]


def swing_holds(wave, name, start, stop):
    """The swing of a clock on the rail's half over three cycles at each end of [start, stop] must hold."""
    return measure.swing_holds(wave["time"], wave[name] - 0.5 * wave["vdd"], 0.0, SWING_CYCLES, start=start,
                               stop=stop)


def ring_stop(frequency):
    """Stop time of a ring run that holds three cycles at each end after RING_FROM, rounded up to 0.1 ns."""
    tenths = math.ceil(round(1e10 * (RING_FROM + (2 * SWING_CYCLES + 1.5) / frequency), 6))
    return max(RING_STOP, float(f"{tenths / 10:.1f}e-9"))


def window_edges(wave, name, start, stop, minimum=5, guarded=True):
    """Rising edges within [start, stop], which must cover the window with no cycle missing.

    Unless guarded is False, the clock's swing must hold across the window.
    """
    edges = rising_edges(wave, name, start)
    edges = edges[edges <= stop]
    if edges.size < minimum:
        raise measure.MeasurementError(f"{name}: {edges.size} rising edges in the window")
    periods = np.diff(edges)
    typical = float(np.median(periods))
    if periods.max() > 1.5 * typical or periods.min() < typical / 1.5:
        raise measure.MeasurementError(f"{name}: periods of {periods.min() * 1e12:.1f} to "
                                       f"{periods.max() * 1e12:.1f} ps, not one clock")
    if edges[0] - start > 1.5 * typical or stop - edges[-1] > 1.5 * typical:
        raise measure.MeasurementError(f"{name}: the edges do not cover the window")
    if guarded:
        swing_holds(wave, name, start, stop)
    return edges


class Ring:
    """Frequency of the ring at a band and control voltage, each point simulated once for both cases."""

    def __init__(self, env, folder, state=None):
        self.env = env
        self.folder = folder
        self.nodeset = nodeset_lines(state or {}, RING_DRIVEN, NODESET_DIGITS)
        self.points = {}
        self.lock = threading.Lock()

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 4))
        with self.lock:
            point = self.points.get(key)
            owner = point is None
            if owner:
                point = self.points[key] = concurrent.futures.Future()
        if owner:
            try:
                point.set_result(self.simulate(band, key[1]))
            except Exception as exc:
                point.set_exception(exc)
        return point.result()

    def expected_stop(self, band):
        """Stop time of a new ring run on a band, from the points already run."""
        with self.lock:
            known = [(b, point.result()) for (b, _), point in self.points.items()
                     if b <= band and point.done() and point.exception() is None]
        if not known:
            return RING_STOP
        nearest = max(b for b, _ in known)
        return ring_stop(GUESS_SHARE * min(f for b, f in known if b == nearest))

    def simulate(self, band, vctrl):
        name = f"ring_b{band}_v{round(vctrl * 1e4)}"
        stop = self.expected_stop(band)
        run_solving(lambda solver: ring_deck(self.env, band, vctrl, name, self.nodeset, solver, stop=stop), name,
                    self.folder)
        wave = spice.read_wrdata(self.folder / f"{name}.dat", WAVES)
        try:
            edges = window_edges(wave, "ck", RING_FROM, RING_READ, RING_EDGES, guarded=False)
            frequency = (edges.size - 1) / (edges[-1] - edges[0])
            try:
                swing_holds(wave, "ck", RING_FROM, wave["time"][-1])
            except measure.ShortWindow:
                # run a slow band again, long enough to judge its swing
                longer, stop = f"{name}_long", ring_stop(frequency)
                log(f"  band {band:2d} at {vctrl:.4f} V run again to {stop * 1e9:.1f} ns for the swing")
                run_solving(lambda solver: ring_deck(self.env, band, vctrl, longer, self.nodeset, solver,
                                                     stop=stop), longer, self.folder)
                long_wave = spice.read_wrdata(self.folder / f"{longer}.dat", WAVES)
                swing_holds(long_wave, "ck", RING_FROM, long_wave["time"][-1])
        except measure.MeasurementError as exc:
            raise spice.SimulationError(f"{name}: the ring does not run: {exc}") from exc
        log(f"  band {band:2d} at {vctrl:.4f} V: {frequency / 1e9:.4f} GHz")
        return frequency


def control_voltage(ring, band, target, vmid, quarter, reach):
    """Control voltage for the target by two secant steps from the middle preset, and the band's gain.

    A target that needs a control voltage outside reach, the loop's tracking range, is out of reach.
    """
    def check(vctrl, margin):
        if not reach[0] - margin <= vctrl <= reach[1] + margin:
            raise OutOfReach(f"{target / 1e9:.2f} GHz needs {vctrl:.3f} V on band {band}, outside the "
                             f"tracking range of {reach[0]:.2f} to {reach[1]:.2f} V")

    f_mid = ring.frequency(band, vmid)
    v_side = vmid + (quarter if target > f_mid else -quarter)
    f_side = ring.frequency(band, v_side)
    gain = (f_side - f_mid) / (v_side - vmid)
    if not gain > 0:
        raise measure.MeasurementError(f"band {band}: gain {gain / 1e9:.3f} GHz/V is not positive")
    first = vmid + (target - f_mid) / gain
    check(first, quarter)
    f_first = ring.frequency(band, first)
    v_near, f_near = (vmid, f_mid) if abs(f_mid - target) <= abs(f_side - target) else (v_side, f_side)
    if abs(first - v_near) < 1e-4 or f_first == f_near:
        second = first
    else:
        second = first + (target - f_first) * (first - v_near) / (f_first - f_near)
    check(second, 0.0)
    return second, gain


def ripple_figures(wave, start, window):
    """TIE and supply sensitivity at the output and at the converter, over the ripple window."""
    figures = {}
    for node, tag in (("out", ""), ("ck", "_ck")):
        edges = window_edges(wave, node, start, start + window)
        tie = measure.time_interval_error(edges)
        sensitivity = measure.supply_sensitivity(edges, RIPPLE, RIPPLE_HZ)
        figures[f"tie_pp_ps{tag}"] = float(np.ptp(tie)) * 1e12
        figures[f"tie_ripple_pp_ps{tag}"] = 2 * sensitivity["tie_amplitude"] * 1e12
        figures[f"f_ghz{tag}"] = sensitivity["frequency"] / 1e9
        figures[f"dfdv_ghz_per_v{tag}"] = sensitivity["gain"] / 1e9
        figures[f"dfdv_phase_deg{tag}"] = sensitivity["phase_deg"]
    inside = (wave["time"] >= start) & (wave["time"] <= start + window)
    figures["vctrl_pp_mv"] = float(np.ptp(wave["vctrl"][inside])) * 1e3
    return figures


def run_ripple(env, folder, band, vctrl, rs_code, icp_code, stop, name):
    """Run the ripple deck under the weakest node shunts, its operating point found as it must be.

    The stronger shunts of the later settings draw enough from the filter to move vctrl over the run,
    which the TIE counts. So a failed operating point is first solved under them in a one-point
    snapshot deck, the shunts are then weakened a decade at a time from the last point found, and the
    run starts from the last point (.nodeset) under the weakest shunts again. Only when that fails too
    does the run go on under the stronger settings. Gives the settings that the run used.
    """
    def deck(solver, nodeset=(), snapshot=False):
        deck_name = f"{name}_op" if snapshot else name
        return ripple_deck(env, band, vctrl, rs_code, icp_code, stop, deck_name, solver, nodeset, snapshot)

    try:
        spice.run_deck(deck(SOLVER_SETTINGS[0]), name, folder, timeout=7200)
        return SOLVER_SETTINGS[0]
    except spice.SimulationError:
        if not failed_operating_point(folder, name):
            raise
    log(f"{name}: no operating point with {SOLVER_SETTINGS[0]}, solving it under the stronger settings")
    snapshot = f"{name}_op"
    solver = run_solving(lambda solver: deck(solver, snapshot=True), snapshot, folder, SOLVER_SETTINGS[1:])
    state = read_initial_state(pathlib.Path(folder) / f"{snapshot}.raw")

    # weaken the shunts a decade at a time, each step starting from the last point
    for weaker in SHUNT_LADDER[SHUNT_LADDER.index(solver) + 1:] if solver in SHUNT_LADDER else ():
        try:
            start = nodeset_lines(state, RIPPLE_SET, NODESET_DIGITS)
            spice.run_deck(deck(weaker, start, snapshot=True), snapshot, folder)
        except spice.SimulationError:
            if not failed_operating_point(folder, snapshot):
                raise
            log(f"{name}: no operating point with {weaker} from the point with {solver}")
            break
        state, solver = read_initial_state(pathlib.Path(folder) / f"{snapshot}.raw"), weaker
    try:
        start = nodeset_lines(state, RIPPLE_SET, NODESET_DIGITS)
        spice.run_deck(deck(SOLVER_SETTINGS[0], start), name, folder, timeout=7200)
        return f"{SOLVER_SETTINGS[0]} from the point found with {solver}"
    except spice.SimulationError:
        if not failed_operating_point(folder, name):
            raise
    log(f"{name}: no operating point with {SOLVER_SETTINGS[0]} from that point either, running under the stronger "
        "settings")
    return run_solving(deck, name, folder, SOLVER_SETTINGS[1:], timeout=7200)


def failed_operating_point(folder, name):
    log_path = pathlib.Path(folder) / f"{name}.log"
    return log_path.exists() and OPERATING_POINT_FAILED in log_path.read_text()


def run_solving(deck_text, name, folder, settings=SOLVER_SETTINGS, timeout=3600):
    """Run a deck, trying the next solver settings only when the operating point fails; give the one that served."""
    for index, solver in enumerate(settings):
        try:
            spice.run_deck(deck_text(solver), name, folder, timeout=timeout)
            return solver
        except spice.SimulationError:
            if not failed_operating_point(folder, name) or index + 1 == len(settings):
                raise
            log(f"{name}: no operating point with {solver}, trying {settings[index + 1]}")


def run_case(env, ring, label, target, params):
    folder = pathlib.Path(env["dir"])
    vmid = params["vwin_mid"]
    quarter = 0.25 * (params["vwin_hi"] - params["vwin_lo"])

    # find the band, the control voltage and the codes as the logic would
    band = search_band(ring, target, vmid)
    reach = (params["vtrack_lo"], params["vtrack_hi"])
    vctrl, gain = control_voltage(ring, band, target, vmid, quarter, reach)
    rs_code, icp_code, _ = codes.pick_codes(gain, target / DIVIDE)
    log(f"{label}: band {band}, Kvco {gain / 1e9:.3f} GHz/V, vctrl {vctrl:.4f} V, "
        f"resistor code {rs_code}, pump code {icp_code}")

    # ripple run, settled and then whole ripple periods
    window = RIPPLE_PERIODS / RIPPLE_HZ
    start = SETTLE
    name = f"ripple_{label}"
    clock = time.monotonic()
    solver = run_ripple(env, folder, band, vctrl, rs_code, icp_code, start + window + 0.3e-9, name)
    log(f"{label}: ripple run under {solver} took {time.monotonic() - clock:.0f} s")

    wave = spice.read_wrdata(folder / f"{name}.dat", WAVES)
    figures = {"band": band, "vctrl_v": vctrl, "kvco_ghz_per_v": gain / 1e9}
    figures.update(ripple_figures(wave, start, window))
    return label, figures


def main():
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    log(f"supply bench at {env['corner']}: {env['vdd']} V, {env['temp']} C, "
        f"{RIPPLE * 1e3:.0f} mV peak at {RIPPLE_HZ / 1e6:.0f} MHz on vdd")

    # run both cases side by side
    # A case that no band reaches is not run, and the bench then fails with the other case printed.
    def attempt(item):
        try:
            return run_case(env, ring, item[0], item[1], params)
        except OutOfReach as exc:
            return item[0], exc

    started = time.monotonic()
    ring = Ring(env, pathlib.Path(env["dir"]), reference_state(env, params["vwin_mid"]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(attempt, TARGETS.items()))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"supply bench took {time.monotonic() - started:.0f} s, simulator CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")

    # report each case, then the worst
    for label in TARGETS:
        if isinstance(results[label], Exception):
            continue
        for key, value in results[label].items():
            print(f"{key}_{label} = {value:.6g}")
    missing = [label for label in TARGETS if isinstance(results[label], Exception)]
    for label in missing:
        log(f"{label} not measured: {results[label]}")
    if missing:
        sys.exit(1)
    worst = max(TARGETS, key=lambda label: results[label]["tie_pp_ps"])
    print(f"tie_pp_ps = {results[worst]['tie_pp_ps']:.4g}")
    print(f"bench_cpu_s = {cpu.ru_utime + cpu.ru_stime:.6g}")
    log(f"worst case {worst}. These are schematic figures from a noiseless transient: "
        "deterministic TIE from the supply ripple, not random jitter.")


if __name__ == "__main__":
    main()

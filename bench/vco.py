"""Ring oscillator bench"""
import concurrent.futures
import csv
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, measure, spice  # noqa: E402
from bench.nodeset import failed_operating_point, nodeset_lines, read_initial_state  # noqa: E402
from model import linear  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = range(16)
COLD = -40.0
HOT = 85.0
TEMPERATURES = (COLD, HOT)
WORKERS = 2
DIVIDE = 16

# The frequency is read from the edges up to 1.6 ns (bench/decks/vco.sp). The top bands at 85 C still
# drift by about 0.5% over the counted edges, so a later window would read them lower. The ring's swing is
# judged from SETTLE_NS to the end of the run, which must hold SWING_CYCLES cycles at each end and reach
# SHORTEST_NS, two 4 ps steps past the read window. Each run pauses there, goes on to the edge that
# completes the cycles if they are not yet complete, and stops at LONGEST_NS, a 0.65 GHz ring's need, at
# the latest. A ring that loses its swing loses a share of it each cycle, so SWING_CYCLES, rather than a
# time, sets how small a loss the check finds, and a fast band needs no longer run than a slow one.
SETTLE_NS = 0.8
EARLIEST_NS = 0.4
READ_STOP_NS = 1.6
SHORTEST_NS = READ_STOP_NS + 2 * 0.004
LONGEST_NS = 10.0
SWING_CYCLES = 3
MINIMUM_EDGES = 2
REFERENCE_BAND = 8
SWEEP = tuple(round(0.15 + 0.05 * k, 4) for k in range(9))
TARGETS = ((4.0e9, 250e6), (5.0e9, 312.5e6))


def log(message):
    print(message, file=sys.stderr, flush=True)


def key(level):
    return round(float(level), 4)


def temperature_name(temp):
    return {COLD: "cold", HOT: "hot"}[temp]


class MissingPoint(measure.MeasurementError):
    """A band, temperature and control voltage that has not been simulated yet."""

    def __init__(self, band, temp, level):
        super().__init__(f"no point for band {band} at {temp:g} C and {level} V")
        self.point = (band, temp, key(level))


# decks and their runs

def deck(env, code, temp, levels, nodeset=None, name=None):
    """One band at one temperature, run from the operating point at each control voltage in turn."""
    params = {"band": code, "level": levels[0], "celsius": temp, "stop": LONGEST_NS * 1e-9}
    return spice.deck("vco", env, params=params,
                      variables={"run": name or run_name(code, temp, levels), "levels": level_list(levels),
                                 "settle": nanoseconds(SETTLE_NS), "edges": 2 * SWING_CYCLES + 1,
                                 "shortest": nanoseconds(SHORTEST_NS), "longest": nanoseconds(LONGEST_NS)},
                      lines=nodeset or ())


def nanoseconds(value):
    return f"{round(value, 6):g}n"


def reference_deck(env, temp, level, name=None, lines=()):
    """The first time point of the middle band, whose node voltages start every other operating point."""
    # Set vctrl in the control section, as the band runs do: a value that passes through .param can come
    # out one bit off the literal, and the operating point then moves in its sixth digit.
    return spice.deck("vco_reference", env, params={"band": REFERENCE_BAND, "level": level, "celsius": temp},
                      variables={"run": name or reference_name(temp), "level": level}, lines=lines)


def level_list(levels):
    return "( " + " ".join(spice.number(level) for level in levels) + " )"


def reference_name(temp):
    return f"vco_reference_{temperature_name(temp)}"


# Nodes that a source drives, and the ring's ports that .ic sets, take no nodeset. The starts keep six
# digits, the precision that the tuning table was taken with.
DRIVEN = {"vdd", "en", "wake", "cen", "pd", "rstn", "vc", "op", "on", *codes.BAND_PORTS.split()}
NODESET_DIGITS = 6


def reference_state(env, temp, level, name=None, start=None):
    """Node voltages at the first time point of the reference band, started from start's voltages if given."""
    folder = pathlib.Path(env["dir"])
    name = name or reference_name(temp)
    lines = nodeset_lines(start, DRIVEN, NODESET_DIGITS) if start else ()
    spice.run_deck(reference_deck(env, temp, level, name, lines), name, folder)
    return read_initial_state(folder / f"{name}.raw")


def reference_states(env, level):
    """Nodeset lines at each temperature, from the operating point of the reference band.

    Without them every run spends about as long on its operating point (gmin stepping from the
    default guess) as on 1.2 ns of transient. Started from the reference state, Newton converges in
    under ten iterations at any band and control voltage, to the same point.
    """
    folder = pathlib.Path(env["dir"])

    def one(temp):
        try:
            return temp, reference_state(env, temp, level)
        except spice.SimulationError:
            if not failed_operating_point(folder, reference_name(temp)):
                raise
            return temp, None

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        states = dict(pool.map(one, TEMPERATURES))

    # Start a reference that has no operating point from the default guess from the other temperature's.
    # At ff, 0.665 V and -40 C gmin and source stepping both failed on an earlier ring.
    solved = {temp: state for temp, state in states.items() if state is not None}
    if not solved:
        raise spice.SimulationError(f"the reference band has no operating point at {level} V at either temperature")
    for temp in TEMPERATURES:
        if temp not in solved:
            other = next(iter(solved))
            log(f"reference at {temp:g} C: no operating point from the default guess, started from {other:g} C's")
            states[temp] = reference_state(env, temp, level, start=solved[other])
    log(f"reference operating points of band {REFERENCE_BAND} at {level} V: "
        + ", ".join(f"{len(set(state) - DRIVEN)} nodes at {temp:g} C" for temp, state in states.items()))
    return {temp: nodeset_lines(state, DRIVEN, NODESET_DIGITS) for temp, state in states.items()}


def run_name(code, temp, levels):
    return f"vco_b{code}_{temperature_name(temp)}_v{round(levels[0] * 1000)}"


def wave_name(run, level):
    return f"{run}_{spice.number(level)}.txt"


def settled_frequency(time, value, level, read_stop=None):
    """Mean frequency from the rising edges after SETTLE_NS and up to read_stop, of a clock that runs to the end.

    A slow band that gives fewer than MINIMUM_EDGES there is measured on its last MINIMUM_EDGES
    edges after EARLIEST_NS instead, which reads it a little further from its settled value.
    """
    every = measure.crossings(time, value, level, "rise")
    edges = every if read_stop is None else every[every <= read_stop]
    late = edges[edges >= SETTLE_NS * 1e-9]
    if late.size < MINIMUM_EDGES:
        late = edges[edges >= EARLIEST_NS * 1e-9][-MINIMUM_EDGES:]
    if late.size < MINIMUM_EDGES:
        raise measure.MeasurementError(f"only {late.size} rising edges after {EARLIEST_NS} ns")
    period = (late[-1] - late[0]) / (late.size - 1)
    if time[-1] - every[-1] > 1.5 * period:
        raise measure.MeasurementError(f"no rising edge in the last {(time[-1] - every[-1]) * 1e12:.0f} ps")
    return 1 / period


def read_band(folder, name, code, temp, levels, vdd):
    """Frequency of each level up to READ_STOP_NS, once the ports' swing holds from SETTLE_NS to the run's end,
    and the end of each level's run."""
    results, ends = [], []
    for level in levels:
        wave = spice.read_wrdata(folder / wave_name(name, level), ["ck", "op", "on"])
        ends.append(wave["time"][-1])
        try:
            if wave["time"][-1] < SHORTEST_NS * 1e-9:
                raise measure.MeasurementError(f"the run ends at {wave['time'][-1] * 1e9:.3f} ns, before "
                                               f"{SHORTEST_NS} ns")
            f = settled_frequency(wave["time"], wave["ck"], vdd / 2, READ_STOP_NS * 1e-9)
            measure.swing_holds(wave["time"], wave["op"] - wave["on"], 0.0, cycles=SWING_CYCLES,
                                start=SETTLE_NS * 1e-9)
        except measure.MeasurementError as exc:
            raise spice.SimulationError(f"band {code} at {temp:g} C and {level} V does not oscillate: {exc}") \
                from exc
        results.append(f)
    return results, ends


# The deck's pauses stop the analysis short of its end, so that ngspice reports the stop condition
# instead of the rows of a finished run, and a pause is logged as a requested one.
PAUSED = (r"condition met: stop\s+when time >", r"No\. of Data Rows")
PAUSE_NOTE = r"doAnalyses: pause requested"


def run_band(env, code, temp, levels):
    """Frequencies in Hz of one band at one temperature, in the order of levels."""
    folder = pathlib.Path(env["dir"])
    name = run_name(code, temp, levels)
    nodeset = env.get("states", {}).get(temp)
    spice.run_deck(deck(env, code, temp, levels, nodeset), name, folder, allowed=(PAUSE_NOTE,), finished=PAUSED)
    results, ends = read_band(folder, name, code, temp, levels, env["vdd"])
    log(f"band {code:2d} at {temp:3g} C: " + ", ".join(f"{level:.3f} V {f / 1e9:.4f}" for level, f in
                                                     zip(levels, results)) + " GHz, runs to "
        + ", ".join(f"{end * 1e9:.2f}" for end in ends) + " ns")
    return code, temp, results


def simulate(env, points, table):
    """Simulate (band, temperature, level) points, one deck a band and temperature, two decks at a time."""
    groups = {}
    for band, temp, level in sorted(set(points)):
        groups.setdefault((band, temp), []).append(level)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = [pool.submit(run_band, env, band, temp, levels) for (band, temp), levels in groups.items()]
        for future, levels in zip(futures, groups.values()):
            code, temp, results = future.result()
            band_points = table.setdefault(temp, {}).setdefault(code, {})
            for level, f in zip(levels, results):
                band_points[key(level)] = f
    finally:
        # drop the decks not yet started once one has failed
        pool.shutdown(wait=True, cancel_futures=True)


# reading the table

class TableRing:
    """Frequency of a band at one temperature, read from simulated points only."""

    def __init__(self, table, temp):
        self.table = table
        self.temp = temp

    def frequency(self, band, vctrl):
        f = self.table.get(self.temp, {}).get(band, {}).get(key(vctrl))
        if f is None:
            raise MissingPoint(band, self.temp, vctrl)
        if not (math.isfinite(f) and f > 0):
            raise measure.MeasurementError(f"band {band} at {self.temp:g} C and {vctrl} V reads {f}")
        return f


def window_figures(table, vlo, vhi):
    """Range, overlap, gains and drift over both temperature ends, frequencies in Hz."""
    lows, highs, overlaps, gains = {}, {}, {}, {}
    for temp in TEMPERATURES:
        ring = TableRing(table, temp)
        bands = [(ring.frequency(c, vlo), ring.frequency(c, vhi)) for c in CODES]
        lows[temp] = min(min(band) for band in bands)
        highs[temp] = max(max(band) for band in bands)
        overlaps[temp] = measure.overlap_min(bands)
        for code, (f_lo, f_hi) in zip(CODES, bands):
            gains[(code, temp)] = measure.kvco(f_lo, f_hi, vlo, vhi)

    # Drift is counted in spans of the narrower of the two ends, which is the harder case.
    cold, hot = TableRing(table, COLD), TableRing(table, HOT)
    drift, worst = 0.0, None
    for code in CODES:
        span = min(abs(ring.frequency(code, vhi) - ring.frequency(code, vlo)) for ring in (cold, hot))
        if span <= 0:
            raise measure.MeasurementError(f"band {code} has no span across the window")
        for level in (vlo, vhi):
            share = abs(hot.frequency(code, level) - cold.frequency(code, level)) / span
            if worst is None or share > drift:
                drift, worst = share, (code, level)
    return {
        "f_low": max(lows.values()),
        "f_high": min(highs.values()),
        "overlap": min(overlaps.values()),
        "lows": lows,
        "highs": highs,
        "overlaps": overlaps,
        "gains": gains,
        "drift": drift,
        "drift_at": worst,
    }


# hold: codes from one temperature end, lock at the other

def quarter_presets(params):
    quarter = (params["vwin_hi"] - params["vwin_lo"]) / 4
    return key(params["vwin_mid"] - quarter), key(params["vwin_mid"] + quarter)


def hold_cases():
    cases = []
    for target, fref in TARGETS:
        for cal in TEMPERATURES:
            other = HOT if cal == COLD else COLD
            cases.append({"target": target, "fref": fref, "cal": cal, "other": other})
    return cases


def search_bands(table, cases, vmid, window):
    """Band that the search picks at each calibrating end, or the points that it still needs."""
    missing = set()
    for case in cases:
        try:
            case["band"] = search_band(TableRing(table, case["cal"]), case["target"], vmid, window)
        except MissingPoint as exc:
            missing.add(exc.point)
    return missing


def search_band(ring, target, vmid, window):
    """The band that loop.search_band picks, simulating only the middle points that decide it.

    A band whose frequency rises across the window lies between its ends at the middle preset, so a
    target outside the ends decides the comparison without the middle point.
    """
    def span(band):
        try:
            return (ring.frequency(band, vmid),) * 2
        except MissingPoint:
            low, high = (ring.frequency(band, level) for level in window)
            if not low < high:
                raise
            return low, high

    def distance(band):
        low, high = span(band)
        if low <= target <= high:
            return 0.0, max(target - low, high - target)
        return min(abs(low - target), abs(high - target)), max(abs(low - target), abs(high - target))

    def exact(band):
        return ring.frequency(band, vmid)

    # successive approximation as the logic does it
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        low, high = span(trial)
        if high <= target or (low <= target < high and exact(trial) <= target):
            band = trial

    # take the next band up when it comes nearer
    if band < 15:
        upper, lower = distance(band + 1), distance(band)
        if upper[1] < lower[0]:
            band += 1
        elif upper[0] < lower[1] and abs(exact(band + 1) - target) < abs(exact(band) - target):
            band += 1
    return band


def next_sweep_levels(points, target):
    """Sweep levels still to simulate before the target is bracketed by adjacent sweep levels.

    points holds the band's simulated levels on the sweep. Each round takes the two sweep levels
    around a straight line through the nearest known points, so a target beyond the known points
    is approached from the side it lies on, and one already bracketed is narrowed to one step.
    """
    done = sorted(level for level in points if level in SWEEP)
    if len(done) < 2:
        raise measure.MeasurementError("need two swept levels to start from")
    freqs = [points[level] for level in done]

    # narrow every bracket that spans more than one step
    bracketed, levels = False, set()
    for k in range(len(done) - 1):
        f0, f1 = freqs[k], freqs[k + 1]
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            bracketed = True
            if SWEEP.index(done[k + 1]) - SWEEP.index(done[k]) > 1:
                guess = done[k] + (target - f0) * (done[k + 1] - done[k]) / (f1 - f0)
                levels.update(around(guess, done[k], done[k + 1]))
    if bracketed:
        return sorted(levels)

    # step out beyond the end that comes nearer the target
    low_side = abs(freqs[0] - target) < abs(freqs[-1] - target)
    k = 0 if low_side else len(done) - 2
    end = done[0] if low_side else done[-1]
    if end in (SWEEP[0], SWEEP[-1]):
        return []
    slope = (freqs[k + 1] - freqs[k]) / (done[k + 1] - done[k])
    guess = end + (target - points[end]) / slope if slope else end
    if low_side:
        return around(min(guess, end), SWEEP[0] - 1, end)
    return around(max(guess, end), end, SWEEP[-1] + 1)


def around(guess, low, high):
    """The sweep levels either side of a guess, strictly between low and high."""
    inside = [level for level in SWEEP if low < level < high]
    below = [level for level in inside if level <= guess]
    above = [level for level in inside if level > guess]
    return sorted(set(([below[-1]] if below else []) + ([above[0]] if above else [])))


def hold_points(table, cases, params):
    """Points still needed: the quarter presets at each calibrating end, and the sweep at the other."""
    missing = set()
    for case in cases:
        band = case["band"]
        for level in quarter_presets(params):
            if not known(table, (band, case["cal"], level)):
                missing.add((band, case["cal"], key(level)))
        points = table.get(case["other"], {}).get(band, {})
        missing.update((band, case["other"], level) for level in next_sweep_levels(points, case["target"]))
    return missing


def lock_point(points, target):
    """Control voltage at which a swept band meets the target, its local gain, and whether it was reached.

    Between two adjacent points the curve is taken as straight. A target beyond every point gives the
    end nearest to it, with reached False, and the gain of the segment at that end.
    """
    volts = sorted(points)
    if len(volts) < 2:
        raise measure.MeasurementError("need two or more swept points")
    freqs = [points[v] for v in volts]
    if not all(math.isfinite(f) and f > 0 for f in freqs):
        raise measure.MeasurementError(f"swept frequencies hold a value that is not usable: {freqs}")

    # take the bracketing segment nearest the middle of the sweep
    middle = 0.5 * (volts[0] + volts[-1])
    found = []
    for k in range(len(volts) - 1):
        f0, f1 = freqs[k], freqs[k + 1]
        if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
            v = volts[k] + (target - f0) * (volts[k + 1] - volts[k]) / (f1 - f0)
            found.append((abs(v - middle), v, (f1 - f0) / (volts[k + 1] - volts[k])))
    if found:
        _, v, gain = min(found)
        return v, gain, True

    # report the end that comes nearest
    low_side = abs(freqs[0] - target) < abs(freqs[-1] - target)
    k = 0 if low_side else len(volts) - 2
    end = volts[0] if low_side else volts[-1]
    return end, (freqs[k + 1] - freqs[k]) / (volts[k + 1] - volts[k]), False


def corner_loop(params, env):
    """R, C1, C2 and the pump's unit current at the corner."""
    return {
        "r": params["r_nom"] * env["res_scale"],
        "c1": params["c1_nom"] * env["cap_scale"],
        "c2": params["c2_nom"] * env["cap_scale"] + codes.RING_INPUT_C,
        "i_unit": params["i_unit"] / env["res_scale"],
    }


def hold_figure(table, case, params, env):
    """Codes from the calibrating end, then the lock point and bandwidth at the other end."""
    band, target, fref = case["band"], case["target"], case["fref"]
    v_lo, v_hi = quarter_presets(params)
    ring = TableRing(table, case["cal"])
    gain = measure.kvco(ring.frequency(band, v_lo), ring.frequency(band, v_hi), v_lo, v_hi)

    # pick the codes as the trim does, from nominal R and C
    try:
        rs_code, icp_code, _ = codes.pick_codes(gain, fref, params["r_nom"], params["c1_nom"],
                                                params["c2_nom"] + codes.RING_INPUT_C, params["i_unit"])
    except ValueError as exc:
        raise measure.MeasurementError(f"no codes at {case['cal']:g} C for band {band}: {exc}") from exc

    # lock at the other end with the corner's passives
    other = TableRing(table, case["other"])
    swept = {level: other.frequency(band, level) for level in SWEEP if level in table[case["other"]][band]}
    vctrl, kvco, reached = lock_point(swept, target)
    if not reached and vctrl not in (SWEEP[0], SWEEP[-1]):
        raise measure.MeasurementError(f"band {band} at {case['other']:g} C misses the target inside the "
                                       f"simulated points, whose end {vctrl} V is not the sweep's end")
    if kvco <= 0:
        raise measure.MeasurementError(f"band {band} at {case['other']:g} C falls with vctrl near {vctrl:.3f} V "
                                       f"({kvco / 1e9:+.3f} GHz/V), so the loop cannot lock")
    passives = corner_loop(params, env)
    r = codes.R_FACTORS[rs_code] * passives["r"]
    fc = linear.unity_gain_frequency(icp_code * passives["i_unit"], r, passives["c1"], passives["c2"], kvco,
                                     DIVIDE, fref)
    return dict(case, gain=gain, rs_code=rs_code, icp_code=icp_code, vctrl=vctrl, kvco=kvco, reached=reached,
                fc=fc)


def write_table(path, table):
    with pathlib.Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "temp_c", "v", "f_ghz"])
        for temp in sorted(table):
            for code in sorted(table[temp]):
                for level in sorted(table[temp][code]):
                    writer.writerow([code, f"{temp:g}", f"{level:.4f}", f"{table[temp][code][level] / 1e9:.6f}"])


def known(table, point):
    band, temp, level = point
    return key(level) in table.get(temp, {}).get(band, {})


def collect(env, params, table):
    """Simulate in rounds until the window, the band search and the hold sweep have every point they need."""
    window = (key(params["vwin_lo"]), key(params["vwin_hi"]))
    wanted = {(code, temp, level) for temp in TEMPERATURES for code in CODES for level in window}
    cases = hold_cases()
    for round_number in range(1, 20):
        missing = {point for point in wanted if not known(table, point)}
        if not missing:
            missing = search_bands(table, cases, params["vwin_mid"], window)
        if not missing:
            missing = hold_points(table, cases, params)
        if not missing:
            return cases
        log(f"round {round_number}: {len(missing)} points")
        simulate(env, missing, table)
    raise measure.MeasurementError("the band search and the hold sweep did not settle in 20 rounds")


def main():
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    vlo, vhi = key(params["vwin_lo"]), key(params["vwin_hi"])
    if not (SWEEP[0] < params["vtrack_lo"] and SWEEP[-1] > params["vtrack_hi"]):
        raise measure.MeasurementError("the hold sweep must reach past the tracking range on both sides")
    if not {vlo, vhi, key(params["vwin_mid"]), *quarter_presets(params)} <= set(SWEEP):
        raise measure.MeasurementError("the window's ends, middle and quarter presets must lie on the sweep")
    log(f"vco bench, {env['corner']} process at {COLD:g} and {HOT:g} C, window {vlo:.3f} to {vhi:.3f} V")

    # start every operating point from the reference band's, then simulate what the window, the
    # search and the hold need
    env["states"] = reference_states(env, key(params["vwin_mid"]))
    table = {}
    cases = collect(env, params, table)
    write_table(pathlib.Path(env["dir"]) / "vco_table.csv", table)

    # sum up the bands
    figures = window_figures(table, vlo, vhi)
    for temp in TEMPERATURES:
        log(f"{temp:g} C: {figures['lows'][temp] / 1e9:.4f} to {figures['highs'][temp] / 1e9:.4f} GHz, "
            f"least overlap {figures['overlaps'][temp]:.4f}")
    code, level = figures["drift_at"]
    log(f"largest drift: band {code} at {level:.3f} V")
    gains = figures["gains"]
    print(f"f_low_ghz = {figures['f_low'] / 1e9:.4f}")
    print(f"f_high_ghz = {figures['f_high'] / 1e9:.4f}")
    print(f"overlap_min = {figures['overlap']:.4f}")
    print(f"kvco_min_ghz_per_v = {min(gains.values()) / 1e9:.4f}")
    print(f"kvco_max_ghz_per_v = {max(gains.values()) / 1e9:.4f}")
    for (code, temp), gain in sorted(gains.items()):
        print(f"kvco_b{code}_{temperature_name(temp)}_ghz_per_v = {gain / 1e9:.4f}")
    print(f"drift_band = {figures['drift']:.4f}")

    # hold the codes of one end at the other
    holds, failures = [], []
    for case in cases:
        try:
            hold = hold_figure(table, case, params, env)
        except measure.MeasurementError as exc:
            failures.append(str(exc))
            log(f"hold at {case['target'] / 1e9:.1f} GHz from {case['cal']:g} C fails: {exc}")
            continue
        holds.append(hold)
        note = "" if hold["reached"] else ", target not reached, sweep end given"
        log(f"hold at {hold['target'] / 1e9:.1f} GHz from {hold['cal']:g} C: band {hold['band']}, "
            f"gain {hold['gain'] / 1e9:+.3f} GHz/V, codes rs {hold['rs_code']} icp {hold['icp_code']}; "
            f"at {hold['other']:g} C vctrl {hold['vctrl']:.4f} V, {hold['kvco'] / 1e9:+.3f} GHz/V, "
            f"fc {hold['fc'] / 1e6:.2f} MHz{note}")
    if holds:
        print(f"hold_vctrl_min_v = {min(h['vctrl'] for h in holds):.4f}")
        print(f"hold_vctrl_max_v = {max(h['vctrl'] for h in holds):.4f}")
        print(f"hold_bw_min_mhz = {min(h['fc'] for h in holds) / 1e6:.3f}")
        print(f"hold_bw_max_mhz = {max(h['fc'] for h in holds) / 1e6:.3f}")
    print(f"cpu_s = {spice.child_cpu_seconds():.1f}")
    if failures:
        raise measure.MeasurementError("the hold figure could not be taken: " + "; ".join(failures))


if __name__ == "__main__":
    main()

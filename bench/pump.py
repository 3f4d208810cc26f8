"""Pump current bench"""
import argparse
import concurrent.futures
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, loop, measure, mismatch as threshold, nodeset, spice, vco  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = (1, 17, 31)
WORKERS = 2

# Edge times in ns. The detector holds up after a lone reference edge and dn after a lone feedback
# edge, so each current is read while the other input stays still.
EN_RISE = 0.05
REF_RISE = 0.2
FB_RESET = 1.4
FB_FALL = 1.9
FB_SET = 2.4
STOP = 3.6
UP_WINDOW = (0.9, 1.3)
DN_WINDOW = (3.1, 3.5)
EDGE = 0.04

# The held currents read the same to 0.002% at 2, 4 and 8 ps, but 8 ps stops at ff and -40 C with
# "timestep too small" on ref and fb1 (pump decks at tt and ff).
MAX_STEP_PS = 4


def wave_name(level_name, code):
    return f"pump_{level_name}_c{code}.txt"


def edge(time):
    """Start and end of a linear edge of EDGE ns from time ns, as the deck's PWL points."""
    return f"{time}n", f"{time + EDGE}n"


def deck(env, level_name, level, codes=CODES):
    """Bias, detector and pump at one control voltage, each code in turn."""
    params = {"stop": f"{STOP}n", "max_step": f"{MAX_STEP_PS}p"}
    for name, time in (("en", EN_RISE), ("ref", REF_RISE), ("fb_reset", FB_RESET), ("fb_fall", FB_FALL),
                       ("fb_set", FB_SET)):
        params[f"{name}_start"], params[f"{name}_end"] = edge(time)
    params = {name: spice.written(value) for name, value in params.items()}
    variables = {"run": f"pump_{level_name}", "vdd": env["vdd"],
                 "codes": "( " + " ".join(str(code) for code in codes) + " )"}

    # Write the held voltage as a number in its place. Through a parameter it reads one unit in the last
    # place off, which moves the operating point of the open pump nodes and the currents at 0.2 V in the
    # fourth decimal.
    held = [f"Vc vctrl 0 {level}"]
    return spice.deck("pump", env, params=params, variables=variables, lines=held)


def mean_current(wave, span):
    """Mean current into vctrl over a span in ns, in uA."""
    time, current = wave["time"], wave["i"]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise spice.SimulationError("pump current wave holds a value that is not finite")
    keep = (time >= span[0] * 1e-9) & (time <= span[1] * 1e-9)
    if np.count_nonzero(keep) < 10:
        raise spice.SimulationError(f"too few points between {span[0]} and {span[1]} ns")
    return float(np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0]) * 1e6)


def run_level(env, level_name, level, codes=CODES):
    folder = pathlib.Path(env["dir"])

    # Solve the operating point once and start each code's run from it, because every run otherwise
    # repeats 650 iterations of gmin stepping.
    text = deck(env, level_name, level, codes)
    voltages = nodeset.operating_point(text, f"pump_{level_name}_op", folder)
    spice.run_deck(nodeset.with_nodeset(text, voltages), f"pump_{level_name}", folder)
    results = {}
    for code in codes:
        wave = spice.read_wrdata(folder / wave_name(level_name, code), ["i"])

        # Average each held current
        up = mean_current(wave, UP_WINDOW)
        down = -mean_current(wave, DN_WINDOW)
        if up <= 0 or down <= 0:
            raise spice.SimulationError(f"code {code} at {level} V: up {up:.3f} uA, down {down:.3f} uA")
        results[code] = (up, down)
        print(f"vctrl {level} V, code {code:2d}: up {up:.3f} uA, down {down:.3f} uA", file=sys.stderr, flush=True)
    return level_name, results


def mismatch(up, down):
    """Up/down mismatch in percent of their mean."""
    return abs(up - down) / (0.5 * (up + down)) * 100


def child_cpu_seconds():
    return spice.child_cpu_seconds()


def log(message):
    print(message, file=sys.stderr, flush=True)


# Lock at 250 MHz for the spur and the static phase error

LOCK_FREF = 250e6
LOCK_TARGET = 4.0e9
LOCK_EDGE = 40e-12
LOCK_REF_DELAY = 0.5e-9
LOCK_EN_RISE = 0.1e-9
LOCK_MAX_STEP = 2e-12
GAIN_SPAN_V = 0.01
SWEEP_STEP_V = 0.05

# Each cycle's charge is summed over one period from a quarter period before its reference edge. The
# second cycle reads the same as the third to sixth to 2 aC, about 0.06 ps of delay (charge decks at tt).
FB_CYCLES = 4
NOMINAL_DELAYS_PS = (-23.0, -8.0, 7.0)
SEED_SPAN_PS = 8.0
CHARGE_MARGIN = 0.1e-9
RETRY_SHIFT_PS = 0.05

# The first comparison's charge is read from a quarter of a nanosecond before the reference edge to
# 1.25 ns after it, which holds all but about 0.02 fC of its tail (charge decks at tt). Each seed takes
# one first comparison, at the later of the nominal's two delays, and its zero is read through the
# nominal slope and moved by the nominal difference to a cycle in lock. That put the confirmed seeds
# within 1.4 ps of their whole cycles at tt and ss, where a line through two points of each seed was up
# to 4.5 ps off (charge decks of the e619490 run). Every seed within CONFIRM_MARGIN_PS of the worst is
# run again over whole cycles.
#
# At ff the first comparison's charge rises a fifth as fast with the delay as a cycle's in lock, so its
# screen ranks the seeds poorly there with either reading.
FIRST_SPAN = (0.25e-9, 1.25e-9)
SEED_INDEX = 1
CONFIRM_MARGIN_PS = 4.0
CONFIRM_SPAN_PS = 5.0

# The first comparisons only rank the seeds, so they run at a coarser step, and a run that finds no step
# there runs again at the lock step. At 5 ps the screens of the seeds that tt confirms moved by at most
# 0.45 ps against 2 ps, in the same order, and each run took half the time (first decks at tt).
SCREEN_MAX_STEP = 5e-12

# A seed's zero that falls outside the two delays of its run is extrapolated, which read seed 13 at ff as
# -10.6 ps where a run around its zero reads +8.3 ps, so the seed runs again centred on that zero.
CONFIRM_RUNS = 3

# The ripple is read over the last SPUR_CYCLES whole cycles of SPUR_RUN_CYCLES. The third and fourth
# cycles read 0.06 dB under the fourth and fifth of a longer run, and the second and third 0.3 dB over
# them (ripple decks at tt).
SPUR_RUN_CYCLES = 4
SPUR_CYCLES = 2
SPUR_POINTS_PER_CYCLE = 2000

# Threshold mismatch goes on the detector and the pump, which set the up and down pulses and currents.
# The bias is left out, because it feeds up and down from one line and moves both together. The sigma of
# 15 mV / sqrt(nfin) is the specification's 15 mV for a one-fin device (bench/mismatch.py).
MISMATCH_CELLS = ("pfd", "cp")
SEEDS = tuple(range(1, 21))


class CornerRing:
    """Frequency of the ring at a band and control voltage at the corner's temperature, each point run once."""

    def __init__(self, env, level):
        self.env = env
        self.points = {}

        # start a ring deck whose operating point fails from the oscillator bench's reference point
        self.start = nodeset.Start(lambda: vco.reference_state(env, env["temp"], level, "pump_ring_reference"))

    def run(self, band, levels):
        levels = [vco.key(level) for level in levels if (band, vco.key(level)) not in self.points]
        if not levels:
            return
        folder = pathlib.Path(self.env["dir"])
        name = f"pump_ring_b{band}_v{round(levels[0] * 1000)}"
        text = spice.deck("pump_ring", self.env, params={"band": band, "level": levels[0]},
                          variables={"run": name, "levels": vco.level_list(levels)})
        nodeset.run_from_start(text, name, folder, self.start, vco.DRIVEN)
        for level in levels:
            wave = spice.read_wrdata(folder / vco.wave_name(name, level), ["ck"])
            try:
                self.points[(band, level)] = vco.settled_frequency(wave["time"], wave["ck"], self.env["vdd"] / 2)
            except measure.MeasurementError as exc:
                raise spice.SimulationError(f"band {band} at {level} V does not oscillate: {exc}") from exc
            log(f"  band {band:2d} at {level:.4f} V: {self.points[(band, level)] / 1e9:.4f} GHz")

    def frequency(self, band, vctrl):
        self.run(band, [vctrl])
        return self.points[(band, vco.key(vctrl))]

    def band_points(self, band):
        return {level: f for (b, level), f in self.points.items() if b == band}


def lock_gain(ring, band, presets, low, high, target):
    """Lock voltage of a band for the target and its local gain in Hz/V, from runs around the lock."""
    ring.run(band, presets)
    while True:
        vlock, _, reached = vco.lock_point(ring.band_points(band), target)
        if reached:
            break
        step = -SWEEP_STEP_V if vlock <= min(presets) else SWEEP_STEP_V
        if not low <= vlock + step <= high:
            raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:.2f} GHz between {low} and "
                                           f"{high} V")
        ring.run(band, [vlock + step])

    # take the gain over a short span around the lock
    around = [vco.key(vlock - GAIN_SPAN_V), vco.key(vlock + GAIN_SPAN_V)]
    ring.run(band, around)
    kvco = measure.kvco(ring.frequency(band, around[0]), ring.frequency(band, around[1]), *around)
    if kvco <= 0:
        raise measure.MeasurementError(f"band {band} falls with vctrl at {vlock:.4f} V ({kvco / 1e9:+.3f} GHz/V)")
    return vlock, kvco


def trim_codes(ring, band, presets, fref):
    """Resistor and pump codes that the trim gives for the band's gain between the quarter presets."""
    low, high = presets
    gain = measure.kvco(ring.frequency(band, low), ring.frequency(band, high), low, high)
    try:
        rs_code, icp_code, _ = codes.pick_codes(gain, fref)
    except ValueError as exc:
        raise measure.MeasurementError(f"no codes for band {band}: {exc}") from exc
    return gain, rs_code, icp_code


def lock_params(icp_code, vlock, max_step=LOCK_MAX_STEP):
    """Deck parameters shared by the charge and ripple runs."""
    period = 1 / LOCK_FREF
    return {
        "en_rise": LOCK_EN_RISE, "en_top": LOCK_EN_RISE + 20e-12,
        **{f"icp_bit{k}": icp_code >> k & 1 for k in range(5)},
        "ref_delay": LOCK_REF_DELAY, "edge": LOCK_EDGE, "width": period / 2 - LOCK_EDGE, "period": period,
        "vlock": vlock, "max_step": max_step,
    }


def fb_edges(delays, cycles=FB_CYCLES):
    """PWL times of fb's pulses, the first cycle's delay repeated before the others and the last after them."""
    period = 1 / LOCK_FREF
    delays = [delays[0], *delays]
    delays += [delays[-1]] * (cycles - len(delays))
    if len(delays) > cycles:
        raise measure.MeasurementError(f"{len(delays) - 1} fb delays do not fit {cycles} cycles")
    times = {}
    for cycle, delay in enumerate(delays):
        rise = LOCK_REF_DELAY + cycle * period + delay * 1e-12
        times.update({f"fb_rise{cycle}": rise, f"fb_top{cycle}": rise + LOCK_EDGE,
                      f"fb_fall{cycle}": rise + period / 2, f"fb_low{cycle}": rise + period / 2 + LOCK_EDGE})
    return times


def charge_deck(env, name, icp_code, vlock, delays_ps, stop=None, max_step=LOCK_MAX_STEP):
    """Bias, detector and pump at the lock voltage, fb delays_ps after the reference in the cycles after the first.

    The first comparison after the enable carries about 0.15 fC more down charge than the later ones
    (charge decks at tt), so the first cycle repeats the first delay and only the cycles after it are read.
    """
    period = 1 / LOCK_FREF
    params = lock_params(icp_code, vlock, max_step)
    params.update(fb_edges(delays_ps))
    params["stop"] = stop or LOCK_REF_DELAY + (len(delays_ps) + 0.75) * period + CHARGE_MARGIN
    return spice.deck("pump_charge", env, params=params, variables={"run": name})


def cycle_charge(wave, vdd, period, cycle, span=None):
    """fb's delay after the reference at the detector's pins and the net charge into vctrl over one cycle.

    The cycle runs from a quarter period before the reference's rising edge to three quarters after it,
    or over span, the times before and after that edge.
    """
    time = measure.finite_array(wave["time"], "time")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("time does not rise")
    refs = measure.crossings(time, measure.finite_array(wave["ref"], "ref"), vdd / 2, "rise")
    fbs = measure.crossings(time, measure.finite_array(wave["fb"], "fb"), vdd / 2, "rise")
    current = measure.finite_array(wave["i"], "current")
    if refs.size <= cycle:
        raise measure.MeasurementError(f"{refs.size} reference edges, cycle {cycle} needs {cycle + 1}")
    edge = refs[cycle]
    before, after = span or (period / 4, 0.75 * period)
    start, stop = edge - before, edge + after
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise measure.MeasurementError("the cycle lies outside the run")
    near = fbs[(fbs > start) & (fbs < stop)]
    if near.size != 1:
        raise measure.MeasurementError(f"{near.size} fb edges in the cycle")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    charge = float(np.trapezoid(np.interp(grid, time, current), grid))
    return float(near[0] - edge), charge


def zero_offset(points):
    """Delay at which the net charge crosses zero, from (delay, charge) points that rise with the delay.

    A later fb widens up, so the charge must rise with the delay: a line through the points that falls
    means a swapped sign. The zero is interpolated between the two points around it, or taken from the
    line when every point lies on one side.
    """
    if len(points) < 2:
        raise measure.MeasurementError("the zero of the charge needs two points or more")
    delays, charges = (measure.finite_array(column, "charge points") for column in zip(*sorted(points)))
    if np.any(np.diff(delays) <= 0):
        raise measure.MeasurementError("two charge points share one delay")
    slope, intercept = np.polyfit(delays, charges, 1)
    if slope <= 0:
        raise measure.MeasurementError(f"the charge falls as fb comes later ({slope:.4g} a unit of delay)")
    for k in range(len(delays) - 1):
        if charges[k] <= 0 <= charges[k + 1] and charges[k + 1] > charges[k]:
            local = (charges[k + 1] - charges[k]) / (delays[k + 1] - delays[k])
            return float(delays[k] - charges[k] / local), float(local)
    return float(-intercept / slope), float(slope)


def run_stepped(make_deck, delays_ps, name, folder, start=None, driven=()):
    """Run a deck made for fb delays, moved by RETRY_SHIFT_PS once if ngspice finds no step at an edge.

    ngspice can stop with "timestep too small" at an fb edge that a step lands on within about 1e-24 s
    (charge deck at tt with fb 25 ps early), and moving fb a little clears it. The pins are timed in
    every run, so the move does not enter the figures.
    """
    for attempt in range(2):
        text = make_deck(delays_ps)
        if start:
            text = nodeset.with_nodeset(text, start, driven)
        try:
            spice.run_deck(text, name, folder)
            return delays_ps
        except spice.SimulationError:
            log_path = pathlib.Path(folder) / f"{name}.log"
            if attempt or not log_path.is_file() or "timestep too small" not in log_path.read_text().lower():
                raise
            log(f"{name}: no time step at an fb edge, moving fb by {RETRY_SHIFT_PS} ps")
            delays_ps = [delay + RETRY_SHIFT_PS for delay in delays_ps]
    raise spice.SimulationError(f"{name} did not run")


def run_charges(env, name, icp_code, vlock, delays_ps, start=None):
    """Source delay, pin delay in ps and net charge in fC of each cycle after the first, one delay a cycle."""
    folder = pathlib.Path(env["dir"])
    delays_ps = run_stepped(lambda delays: charge_deck(env, name, icp_code, vlock, delays), delays_ps, name, folder,
                            start)
    wave = spice.read_wrdata(folder / f"{name}.txt", ["ref", "fb", "i"])
    points = []
    for cycle, delay in enumerate(delays_ps, 1):
        try:
            pin, charge = cycle_charge(wave, env["vdd"], 1 / LOCK_FREF, cycle)
        except measure.MeasurementError as exc:
            raise spice.SimulationError(f"{name}, cycle {cycle}: {exc}") from exc
        points.append((delay, pin * 1e12, charge * 1e15))
    return points


def run_first(env, name, icp_code, vlock, delay_ps, start=None):
    """Source delay, pin delay in ps and charge in fC of the first comparison, over FIRST_SPAN around it."""
    folder = pathlib.Path(env["dir"])
    stop = LOCK_REF_DELAY + LOCK_EDGE / 2 + FIRST_SPAN[1] + CHARGE_MARGIN

    # run at the screen's step, and at the lock step where ngspice finds no step
    try:
        delays = run_stepped(lambda delays: charge_deck(env, name, icp_code, vlock, delays, stop, SCREEN_MAX_STEP),
                             [delay_ps], name, folder, start)
    except spice.SimulationError:
        log_path = folder / f"{name}.log"
        if not log_path.is_file() or "timestep too small" not in log_path.read_text().lower():
            raise
        log(f"{name}: no time step at {SCREEN_MAX_STEP * 1e12:g} ps, running again at {LOCK_MAX_STEP * 1e12:g} ps")
        delays = run_stepped(lambda delays: charge_deck(env, name, icp_code, vlock, delays, stop), [delay_ps], name,
                             folder, start)
    wave = spice.read_wrdata(folder / f"{name}.txt", ["ref", "fb", "i"])
    try:
        pin, charge = cycle_charge(wave, env["vdd"], 1 / LOCK_FREF, 0, FIRST_SPAN)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(f"{name}: {exc}") from exc
    return delays[0], pin * 1e12, charge * 1e15


def spur_deck(env, name, icp_code, rs_code, vlock, delay_ps):
    """Bias, detector, pump and filter in lock, fb delay_ps after the reference at its source."""
    period = 1 / LOCK_FREF
    params = lock_params(icp_code, vlock)
    params.update({f"rs_bit{k}": rs_code >> k & 1 for k in range(2)})
    params.update(fb_delay=LOCK_REF_DELAY + delay_ps * 1e-12, c_ring=codes.RING_INPUT_C,
                  stop=LOCK_REF_DELAY + SPUR_RUN_CYCLES * period)
    held = [f".ic v(vctrl)={spice.number(vlock)} v(xlpf.c1)={spice.number(vlock)}"]
    return spice.deck("pump_spur", env, params=params, variables={"run": name}, lines=held)


def fundamental(time, value, frequency, start, cycles, points=SPUR_POINTS_PER_CYCLE):
    """Peak amplitude at frequency over whole cycles from start, less a straight drift.

    The wave is put on an even grid. The drift is the change of the cycle means from the first cycle to
    the last, which leaves every harmonic of a periodic wave in place, and the amplitude is the discrete
    Fourier term at frequency of what remains.
    """
    time = measure.finite_array(time, "time")
    value = measure.finite_array(value, "vctrl")
    if time.size != value.size or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("time does not rise with one value a point")
    if not (frequency > 0 and cycles >= 2 and int(cycles) == cycles):
        raise measure.MeasurementError(f"need a positive frequency and two whole cycles or more, not "
                                       f"{frequency}, {cycles}")
    cycles = int(cycles)
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise measure.MeasurementError(f"{cycles} cycles from {start:.4e} s run past the wave")
    grid = start + np.arange(cycles * points) / (points * frequency)
    even = np.interp(grid, time, value)
    means = even.reshape(cycles, points).mean(axis=1)
    drift = (means[-1] - means[0]) / (cycles - 1) * frequency
    even = even - drift * (grid - start)
    phase = 2 * math.pi * frequency * (grid - start)
    term = 2 * np.mean(even * np.exp(-1j * phase))
    return float(abs(term))


def spur_dbc(kvco, amplitude, fref):
    """Reference sideband of narrow-band FM: a ripple of peak amplitude at fref through the ring's gain."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise measure.MeasurementError(f"gain {kvco}, ripple {amplitude} and fref {fref} must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def slope_zero(point, slope):
    """Delay at which the charge of a (delay, charge) point crosses zero along a line of the given slope."""
    delay, charge = (float(value) for value in point)
    if not (math.isfinite(delay) and math.isfinite(charge)):
        raise measure.MeasurementError(f"charge point {point} is not finite")
    if not (math.isfinite(slope) and slope > 0):
        raise measure.MeasurementError(f"the charge must rise with the delay, not by {slope} a unit of delay")
    return delay - charge / slope


def worst_seed(offsets):
    """The seed whose offset lies farthest from zero, either way."""
    if not offsets:
        raise measure.MeasurementError("no seed to compare")
    for seed, offset in offsets.items():
        if not math.isfinite(offset):
            raise measure.MeasurementError(f"seed {seed}: offset {offset} is not finite")
    return max(offsets, key=lambda seed: abs(offsets[seed]))


def bracketed_zero(run, guess, span=CONFIRM_SPAN_PS, runs=CONFIRM_RUNS):
    """Zero of the charge from runs at two source delays span either side of guess, moved onto the last zero
    until that zero lies between the two delays at the pins.

    run(delays, attempt) gives (source delay, pin delay, charge) for each delay.
    """
    for attempt in range(runs):
        points = run((guess - span, guess + span), attempt)
        pins = [pin for _, pin, _ in points]
        offset, _ = zero_offset([(pin, charge) for _, pin, charge in points])
        if min(pins) <= offset <= max(pins):
            return offset
        guess = offset - float(np.mean([pin - delay for delay, pin, _ in points]))
        log(f"zero at {offset:+.3f} ps lies outside {min(pins):+.3f} to {max(pins):+.3f} ps at the pins")
    raise measure.MeasurementError(f"the zero lies outside the delays of each of {runs} runs")


def near_worst(offsets, margin):
    """Seeds whose offset lies within margin of the largest offset either way, the worst first."""
    worst = abs(offsets[worst_seed(offsets)])
    return sorted((seed for seed, offset in offsets.items() if abs(offset) >= worst - margin),
                  key=lambda seed: -abs(offsets[seed]))


def lock_figures(env, params):
    """Reference spur and static phase error in lock at 250 MHz, with the codes the trim gives there."""
    folder = pathlib.Path(env["dir"])
    vmid = params["vwin_mid"]

    # Find the band for 4.0 GHz at the window's middle, its lock and local gain, and the codes that the
    # trim takes from the gain between the quarter presets, which it counts there.
    ring = CornerRing(env, vco.key(vmid))
    band = loop.search_band(ring, LOCK_TARGET, vmid)
    presets = vco.quarter_presets(params)
    vlock, kvco = lock_gain(ring, band, presets, params["vtrack_lo"], params["vtrack_hi"], LOCK_TARGET)
    trim_gain, rs_code, icp_code = trim_codes(ring, band, presets, LOCK_FREF)
    log(f"{LOCK_TARGET / 1e9:.1f} GHz: band {band}, lock at {vlock:.4f} V, local gain {kvco / 1e9:.3f} GHz/V; "
        f"{trim_gain / 1e9:.3f} GHz/V between the quarter presets gives pump code {icp_code}, resistor code "
        f"{rs_code} at {LOCK_FREF / 1e6:.0f} MHz")

    # Solve the operating point once and start every charge run from it.
    text = charge_deck(env, "pump_charge_op", icp_code, vlock, NOMINAL_DELAYS_PS)
    start = nodeset.operating_point(text, "pump_charge_op", folder)

    # find the zero of the charge without mismatch
    points = run_charges(env, "pump_charge_nominal", icp_code, vlock, NOMINAL_DELAYS_PS, start)
    for delay, pin, charge in points:
        log(f"nominal: fb source {delay:+.2f} ps, pins {pin:+.2f} ps, {charge:+.4f} fC a cycle")
    nominal_pin, slope = zero_offset([(pin, charge) for _, pin, charge in points])
    skew = float(np.mean([pin - delay for delay, pin, _ in points]))
    nominal_delay = nominal_pin - skew
    log(f"nominal zero at {nominal_pin:+.3f} ps at the pins ({slope:.4f} fC/ps)")

    # Time the first comparison after the enable at two delays around the zero without mismatch, and at
    # the later one for each seed. It carries more charge than a cycle in lock does, so each seed's zero
    # is moved by the nominal difference between the two.
    cells_text = pathlib.Path(env["netlist"]).read_text()
    envs = {None: env}
    for seed in SEEDS:
        shifted, _ = threshold.apply(cells_text, MISMATCH_CELLS, seed)
        path = folder / f"pump_cells_seed{seed}.sp"
        path.write_text(shifted)
        envs[seed] = dict(env, netlist=str(path))
    delays = (nominal_delay - SEED_SPAN_PS, nominal_delay + SEED_SPAN_PS)

    def first_point(item):
        seed, index = item
        tag = "nominal" if seed is None else f"seed{seed}"
        return item, run_first(envs[seed], f"pump_first_{tag}_{index}", icp_code, vlock, delays[index], start)

    items = [(None, index) for index in range(len(delays))] + [(seed, SEED_INDEX) for seed in SEEDS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        firsts = dict(pool.map(first_point, items))

    first_nominal, first_slope = zero_offset([firsts[(None, index)][1:] for index in range(len(delays))])
    correction = nominal_pin - first_nominal
    log(f"first comparison: zero at {first_nominal:+.3f} ps at the pins ({first_slope:.4f} fC/ps), "
        f"{correction:+.3f} ps from a cycle in lock")
    screened = {}
    for seed in SEEDS:
        screened[seed] = slope_zero(firsts[(seed, SEED_INDEX)][1:], first_slope) + correction
        log(f"seed {seed:2d}: zero at {screened[seed]:+.3f} ps at the pins from the first comparison")

    # Rerun over whole cycles the seeds that the first comparison puts near the worst, and take the figure
    # from those runs.
    def whole_cycles(seed):
        def run(delays, attempt):
            name = f"pump_charge_seed{seed}" + (f"_{attempt}" if attempt else "")
            return run_charges(envs[seed], name, icp_code, vlock, delays, start)

        offset = bracketed_zero(run, screened[seed] - skew)
        log(f"seed {seed:2d}: zero at {offset:+.3f} ps at the pins over whole cycles")
        return seed, offset

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        offsets = dict(pool.map(whole_cycles, near_worst(screened, CONFIRM_MARGIN_PS)))
    seed = worst_seed(offsets)

    # run the filter in lock with fb at the nominal zero and read the ripple's fundamental
    name = "pump_spur"
    run_stepped(lambda delays: spur_deck(env, name, icp_code, rs_code, vlock, delays[0]), [nominal_delay], name,
                folder, start, driven={"vctrl"})
    wave = spice.read_wrdata(folder / f"{name}.txt", ["ref", "fb", "vctrl"])
    period = 1 / LOCK_FREF
    first = LOCK_REF_DELAY + (SPUR_RUN_CYCLES - SPUR_CYCLES) * period
    try:
        amplitude = fundamental(wave["time"], wave["vctrl"], LOCK_FREF, first, SPUR_CYCLES)
        spur = spur_dbc(kvco, amplitude, LOCK_FREF)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(f"{name}: {exc}") from exc
    return {
        "spur_dbc": spur, "spur_kvco_ghz_per_v": kvco / 1e9,
        "spur_trim_gain_ghz_per_v": trim_gain / 1e9, "spur_band": band, "spur_vlock_v": vlock,
        "spur_icp_code": icp_code, "spur_rs_code": rs_code, "spur_a1_uv": amplitude * 1e6,
        "spur_offset_ps": nominal_pin, "spe_ps": abs(offsets[seed]), "spe_seed": seed,
        "spe_seed_offset_ps": offsets[seed], "spe_screen_ps": screened[seed], "spe_nominal_ps": nominal_pin,
    }


LOCK_FIGURES = {"spur_dbc": 2, "spur_kvco_ghz_per_v": 4, "spur_trim_gain_ghz_per_v": 4, "spur_band": 0,
                "spur_vlock_v": 4, "spur_icp_code": 0, "spur_rs_code": 0, "spur_a1_uv": 3, "spur_offset_ps": 3,
                "spe_ps": 3, "spe_seed": 0, "spe_seed_offset_ps": 3, "spe_screen_ps": 3, "spe_nominal_ps": 3}


def run_levels(env, levels):
    """Up and down currents of each code at each named control voltage, two levels at a time."""
    table = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for level_name, results in pool.map(lambda item: run_level(env, *item), levels.items()):
            table[level_name] = results
    for level_name in levels:
        for code in CODES:
            up, down = table[level_name][code]
            print(f"iup_ua_c{code}_{level_name} = {up:.4f}")
            print(f"idn_ua_c{code}_{level_name} = {down:.4f}")
    return table


def worst_mismatch(table, names):
    """Largest up/down mismatch in percent over every code at the named levels."""
    return max(mismatch(*table[name][code]) for name in names for code in CODES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump bench")
    parser.add_argument("--track", action="store_true",
                        help="run only the tracking ends, with no lock, spur or seed runs")
    args = parser.parse_args(argv)
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")

    # take the tracking ends alone
    if args.track:
        track = {"track_lo": params["vtrack_lo"], "track_hi": params["vtrack_hi"]}
        log(f"pump tracking bench at {env['corner']}, vctrl {track['track_lo']} and {track['track_hi']} V")
        table = run_levels(env, track)
        print(f"mismatch_track_pct = {worst_mismatch(table, track):.3f}", flush=True)
        print(f"cpu_s = {child_cpu_seconds():.1f}")
        return

    # run the window ends and report the unit current and the worst mismatch
    window = {"lo": params["vwin_lo"], "hi": params["vwin_hi"]}
    log(f"pump bench at {env['corner']}, vctrl {window['lo']} and {window['hi']} V in the window")
    table = run_levels(env, window)
    unit = np.mean([sum(table[name][17]) / 2 / 17 for name in window])
    print(f"unit_ua = {unit:.4f}")
    print(f"mismatch_pct = {worst_mismatch(table, window):.3f}", flush=True)

    # take the spur and the static phase error in lock at 250 MHz
    try:
        figures = lock_figures(env, params)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    for name, digits in LOCK_FIGURES.items():
        print(f"{name} = {figures[name]:.{digits}f}")
    print(f"cpu_s = {child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

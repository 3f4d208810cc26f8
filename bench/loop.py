"""Loop settling and transistor runs"""
import csv
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, fit, measure, nodeset, spice  # noqa: E402
from model import edge, linear  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DIVIDE = 16
JUDGED_CYCLES = 10
EDGE = 40e-12
EN_RISE = 100e-12

# settling run
# A run that stops with "timestep too small" is taken again at the next step.
PRESET_ERROR = 200e-12
PRESET_TOLERANCE = 30e-12
SETTLE_STEPS = (5e-12, 4e-12, 3e-12)
SETTLE_FIRST_EDGE = 2.4e-9
SETTLE_SHORTEST = 0.3e-6
SETTLE_LONGEST = 0.9e-6
SETTLED_DRIFT = 2e-12
PREDICTED_DRIFT = 1e-12
FB_EDGE = 20e-12

# transistor run: three cycles, a reference step, then ten cycles
# At ff a 4 ps step can stop with "timestep too small" on the reference node, at an instant that moves
# with the run's timing, so a stopped run is taken again at 3 ps.
CORE_STEP = 4e-12
CORE_STEPS = (4e-12, 3e-12)
SCALE_SPAN = 2e-9
CORE_RELEASE = 2e-9
LEAD_CYCLES = 3
REFERENCE_STEP = 100e-12
STEP_CYCLES = 10
WAVES = ["ref", "fb", "vctrl", "c1", "idd"]


def log(message):
    print(message, file=sys.stderr, flush=True)


class CpuMeter:
    """CPU seconds of the simulations that each step of the bench runs."""

    def __init__(self):
        self.steps = {}
        self.stopped = {}

    def run(self, step, text, name, folder, **kwargs):
        before = spice.child_cpu_seconds()
        try:
            return spice.run_deck(text, name, folder, **kwargs)
        finally:
            self.steps[step] = self.steps.get(step, 0.0) + spice.child_cpu_seconds() - before

    def total(self):
        return sum(self.steps.values())


def search_band(ring, target, vmid):
    """Successive approximation at the middle preset, the frequency rising with the code."""
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if ring.frequency(trial, vmid) <= target:
            band = trial
    if band < 15 and abs(ring.frequency(band + 1, vmid) - target) < abs(ring.frequency(band, vmid) - target):
        band += 1
    return band


def corner_loop(gain, fref, rs_code, icp_code, params, res_scale, cap_scale):
    """Unity-gain frequency and phase margin of the chosen codes with the corner's R, C and unit current."""
    r = params["r_nom"] * codes.R_FACTORS[rs_code] * res_scale
    c1 = params["c1_nom"] * cap_scale
    c2 = params["c2_nom"] * cap_scale + codes.RING_INPUT_C
    icp = icp_code * params["i_unit"] / res_scale
    fc = linear.unity_gain_frequency(icp, r, c1, c2, gain, DIVIDE, fref)
    pm = linear.phase_margin(icp, r, c1, c2, gain, DIVIDE, fref)
    return fc, pm


# decks

def written(value, form):
    """A deck parameter that ngspice reads as the text that a format writes.

    A braced number is rewritten by ngspice as %.15e text and can come back one bit away from the same
    number written in a line, which moves the loop's figures in their fifth digit. Times and levels are
    therefore cut to fixed digits and passed as text.
    """
    return spice.written(format(value, form))


def tuning_function(points):
    """The ring's fitted tuning curve as a SPICE function of vctrl, held at its ends beyond them."""
    if len(points) < 2 or not np.all(np.isfinite(np.asarray(points, dtype=float))):
        raise measure.MeasurementError(f"a tuning curve needs two or more finite points: {points}")
    volts, hertz = zip(*sorted(points))
    if np.any(np.diff(volts) <= 0) or min(hertz) <= 0:
        raise measure.MeasurementError(f"a tuning curve needs two or more ascending points: {points}")
    pairs = ", ".join(f"{v:.5f}, {f:.6e}" for v, f in zip(volts, hertz))
    return f".func tuning(v) {{pwl(v, {pairs})}}"


def settle_phase(fref, first_edge, error):
    """The behavioural ring's lead over its ramp at the start, so that the first fb edge lags the first
    reference edge by error (before the copy of the divider's output stage).

    fb must start high, because the operating point of the detector with both inputs low fails to
    converge at 250 MHz, so the first fb edge must come in the second half of its first period.
    """
    phase = DIVIDE - DIVIDE * fref * (first_edge + error)
    if not 0 < phase < DIVIDE / 2:
        raise measure.MeasurementError(f"the first fb edge at {(first_edge + error) * 1e9:.3f} ns does not "
                                       f"start fb high at {fref / 1e6:.1f} MHz")
    return phase


def settle_deck(env, settings, points, stop, name="settle", klu=True, step=SETTLE_STEPS[0], held=False):
    """Bias, detector, pump and filter as transistors around the behavioural ring and divider."""
    fref = settings["fref"]
    period = 1 / fref
    phase = settle_phase(fref, SETTLE_FIRST_EDGE, PRESET_ERROR)
    params = {
        "icp_code": settings["icp_code"], "rs_code": settings["rs_code"],
        "en_start": written(EN_RISE, ".4e"), "en_end": written(EN_RISE + 20e-12, ".4e"),
        "ref_delay": written(SETTLE_FIRST_EDGE - EDGE / 2, ".4e"), "edge": written(EDGE, ".1e"),
        "ref_width": written(period / 2 - EDGE, ".4e"), "ref_period": written(period, ".4e"),
        "start_phase": written(phase, ".6f"), "vstart": written(settings["vctrl"], ".6f"),
        "stop": written(stop, ".5e"), "step": written(step, ".1e"),
    }

    # The ring's subcircuit takes its parameters as numbers, so they go in unquoted, cut to the same digits.
    params.update({
        "ring_nominal": format(DIVIDE * fref, ".6e"), "divide": DIVIDE, "ring_phase": format(phase, ".6f"),
        "fb_edge": format(FB_EDGE, ".1e"), "ring_input": format(codes.RING_INPUT_C, ".3e"),
    })

    # The tuning curve's points are the run's own, and KLU is left out where its operating point fails.
    # chgtol is cut from 1e-14 C, some thirty times the charge a detector node swings, so that the step
    # control shortens the step at the detector's switching. Without it every fb edge is taken at the full
    # step, and at ff a 5 ps step across one can leave NaN in the iterate, from which no smaller step recovers.
    lines = [tuning_function(points), ".options method=gear rshunt=1e10 chgtol=1e-16" + (" klu" if klu else "")]
    return spice.deck("loop_settle_op" if held else "loop_settle", env, params, {"run": name}, lines=lines)


def reference_wave(first_edge, period, count, step_after, step):
    """Reference source with 40 ps edges, its rising edges crossing half-way at first_edge plus whole
    periods, and every edge after the first step_after coming step earlier."""
    points = ["0 0"]
    for k in range(count):
        rise = first_edge + k * period - (step if k >= step_after else 0.0) - EDGE / 2
        fall = rise + period / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def core_deck(env, settings, name="transistor", step=CORE_STEP):
    """Whole transistor core from the codes and the settling run's lock voltages, with a reference step."""
    period = 1 / settings["fref"]
    first = settings["first_edge"]
    earlier = math.floor((first - 0.5e-9) / period)
    count = earlier + LEAD_CYCLES + STEP_CYCLES + 1
    wave = reference_wave(first - earlier * period, period, count, earlier + LEAD_CYCLES, REFERENCE_STEP)
    pump_on = first - period / 2
    params = {
        "icp_code": settings["icp_code"], "rs_code": settings["rs_code"], "band": settings["band"],
        "release": written(CORE_RELEASE, ".4e"), "release_end": written(CORE_RELEASE + 20e-12, ".4e"),
        "pump_on": written(pump_on, ".4e"), "pump_on_end": written(pump_on + 20e-12, ".4e"),
        "vstart": written(settings["vctrl"], ".5f"), "c1_start": written(settings["c1"], ".5f"),
        "stop": written(settings["stop"], ".5e"), "step": written(step, ".1e"),
    }
    return spice.deck("loop_core", env, params, {"run": name}, extra=("spice/pll_core.sp",),
                      lines=[f"Vref refsrc 0 {wave}"])


def latency_deck(env, band, vctrl, stop, name="latency"):
    """Ring, converter, dividers and buffer started as in the transistor run, the divider released alone."""
    params = {"band": band, "vcontrol": written(vctrl, ".5f"), "release": written(CORE_RELEASE, ".4e"),
              "release_end": written(CORE_RELEASE + 20e-12, ".4e"), "stop": written(stop, ".5e"),
              "step": written(CORE_STEP, ".1e")}
    return spice.deck("loop_latency", env, params, {"run": name})


def ring_frequency(wave, level, start, minimum_edges=5):
    """Mean frequency of the ring's clock ck from its rising edges after start."""
    edges = measure.crossings(wave["time"], wave["ck"], level, "rise")
    edges = edges[edges > start]
    if edges.size < minimum_edges:
        raise measure.MeasurementError(f"{edges.size} ring edges after {start * 1e9:.2f} ns, fewer than "
                                       f"{minimum_edges}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def divider_timing(wave, level, release):
    """Latency from the divider's release to its first fb edge, and the delay from the ring's edge that
    makes an fb edge to that edge."""
    fb_edges = measure.crossings(wave["time"], wave["fb"], level, "rise")
    fb_edges = fb_edges[fb_edges > release]
    ck_edges = measure.crossings(wave["time"], wave["ck"], level, "rise")
    if fb_edges.size < 1:
        raise measure.MeasurementError("the divider gave no fb edge after its release")
    before = ck_edges[ck_edges < fb_edges[0]]
    if before.size < 2:
        raise measure.MeasurementError("no ring edge before the first fb edge")
    delay = fb_edges[0] - before[-1]
    if not 0 < delay < before[-1] - before[-2]:
        raise measure.MeasurementError(f"divider delay {delay * 1e12:.1f} ps is not within a ring period")
    return fb_edges[0] - release, delay


def stopped(log_path):
    """Whether a run's log shows the simulator stopped on a step too small."""
    return log_path.exists() and "Timestep too small" in log_path.read_text()


def stop_time(log_text):
    """Simulated time at which the simulator stopped on a step too small, or None where the log gives none."""
    found = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", log_text)
    return float(found.group(1)) if found else None


def run_stepped(meter, name, folder, steps, deck):
    """Run deck(step) at the first of steps, and again at the next wherever the simulator stops on a step
    too small; returns the step that ran through."""
    for step in steps:
        before = spice.child_cpu_seconds()
        try:
            meter.run(name, deck(step), name, folder, timeout=7200)
            return step
        except spice.SimulationError as exc:
            log_path = pathlib.Path(folder) / f"{name}.log"
            if not stopped(log_path) or step == steps[-1]:
                raise
            lost = spice.child_cpu_seconds() - before
            meter.stopped[name] = meter.stopped.get(name, 0.0) + lost
            reached = stop_time(log_path.read_text())
            where = "at its start" if reached is None else f"at {reached * 1e9:.2f} ns"
            log(f"{name} run stopped at a {step * 1e12:.0f} ps step {where}, after {lost:.0f} s of CPU ({exc}), "
                "taken again at a smaller step")


# measurements

def rising_edges(wave, name, level):
    edges = measure.crossings(wave["time"], wave[name], level, "rise")
    if edges.size < 2:
        raise measure.MeasurementError(f"{name} has {edges.size} rising edges")
    return edges


def cycle_errors(ref_edges, fb_edges, period):
    """fb - ref at each reference edge with an fb edge within half a period of it; positive when fb lags.

    Returns the reference edges kept and their errors. A reference edge with no partner fails, since
    a loop in lock gives one.
    """
    ref_edges = measure.finite_array(ref_edges, "reference edges")
    fb_edges = measure.finite_array(fb_edges, "feedback edges")
    errors = []
    for edge_time in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge_time))]
        if abs(nearest - edge_time) >= period / 2:
            raise measure.MeasurementError(f"no fb edge within half a period of the reference edge at "
                                           f"{edge_time * 1e9:.3f} ns")
        errors.append(nearest - edge_time)
    return ref_edges, np.array(errors)


def settled(errors, last=JUDGED_CYCLES):
    """Lock error (largest over the last cycles) and drift (change of the mean from the cycles before)."""
    return edge.lock_error(errors, last), edge.drift(errors, last)


def settling_time(since, errors, band=SETTLED_DRIFT, last=JUDGED_CYCLES):
    """First time after which the error stays within band of the last cycles' mean."""
    errors = np.asarray(errors, dtype=float)
    final = float(np.mean(errors[-last:]))
    try:
        return linear.settling_time(since, errors - final, band)
    except ValueError as exc:
        raise measure.MeasurementError(f"the error has not settled within {band * 1e12:.1f} ps: {exc}") from exc


def pulse_widths(time, value, level):
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append((rise, later[0] - rise))
    return widths


def detector_timing(wave, level, ref_edges, fb_edges, since):
    """Detector delay from an input edge to its output's rise, and the reset delay that ends both
    outputs, over the cycles after since."""
    later = wave["time"] >= since
    time = wave["time"][later]
    delays, resets = [], []
    ups = pulse_widths(time, wave["up"][later], level)
    downs = pulse_widths(time, wave["dn"][later], level)
    for pulses, edges in ((ups, ref_edges), (downs, fb_edges)):
        for rise, _ in pulses:
            before = edges[edges <= rise]
            if before.size:
                delays.append(rise - before[-1])
    if len(ups) != len(downs):
        raise measure.MeasurementError(f"{len(ups)} up pulses and {len(downs)} dn pulses after "
                                       f"{since * 1e9:.1f} ns")
    for (up_rise, up_width), (down_rise, down_width) in zip(ups, downs):
        if abs(up_rise - down_rise) > 1e-9:
            raise measure.MeasurementError("the detector's up and dn pulses do not pair")
        resets.append(min(up_rise + up_width, down_rise + down_width) - max(up_rise, down_rise))
    if len(delays) < 4 or len(resets) < 2:
        raise measure.MeasurementError(f"{len(delays)} detector edges and {len(resets)} pulse pairs after "
                                       f"{since * 1e9:.1f} ns")
    detector_delay, reset_delay = float(np.median(delays)), float(np.median(resets))
    if not (0 < detector_delay < 200e-12 and 0 < reset_delay < 300e-12):
        raise measure.MeasurementError(f"detector delay {detector_delay * 1e12:.1f} ps or reset delay "
                                       f"{reset_delay * 1e12:.1f} ps is out of reach")
    return detector_delay, reset_delay


def settle_length(parameters, controls, fref):
    """Run length from the 200 ps step until the model's drift is under PREDICTED_DRIFT, plus ten cycles,
    from the edge model fitted at the corner."""
    cycles = int(SETTLE_LONGEST * fref)
    run = edge.phase_step_run(parameters, controls, PRESET_ERROR, cycles)
    errors = run.errors
    for k in range(2 * JUDGED_CYCLES, cycles):
        if edge.drift(errors[:k], JUDGED_CYCLES) <= PREDICTED_DRIFT:
            return min(max((k + JUDGED_CYCLES) / fref, SETTLE_SHORTEST), SETTLE_LONGEST)
    return SETTLE_LONGEST


def step_figures(errors, fb_count):
    """Count miss and the share of the step corrected over the ten cycles after it.

    errors holds the phase error at the reference edges from the first on; the step comes after
    LEAD_CYCLES of them.
    """
    errors = measure.finite_array(errors, "phase errors")
    if errors.size != LEAD_CYCLES + STEP_CYCLES:
        raise measure.MeasurementError(f"{errors.size} phase errors, not {LEAD_CYCLES + STEP_CYCLES}")
    before, first, last = errors[LEAD_CYCLES - 1], errors[LEAD_CYCLES], errors[-1]
    jump = first - before
    if abs(jump) < 0.5 * REFERENCE_STEP:
        raise measure.MeasurementError(f"the error moved {jump * 1e12:.1f} ps at the reference step")
    return {"count_miss": abs(fb_count - STEP_CYCLES), "corrected_pct": 100 * (first - last) / jump}


def write_table(path, rows, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


# the two runs

def two_runs(env, folder, params, fit_path, fref, band, icp_code, rs_code, points):
    """Settling run, transistor run and the model's agreement; returns the figures."""
    vdd = env["vdd"]
    period = 1 / fref
    meter = CpuMeter()
    figures = {}

    # model fitted at the corner, with the chosen band's tuning curve
    parameters, _, _ = fit.read_fit(fit_path, fref)
    volts, hertz = zip(*points)
    table_lock = edge.RingTable({band: (volts, hertz)}, parameters.ring.vdd).lock_voltage(band, DIVIDE * fref)

    # run the ring and dividers as in the core at that voltage
    # The ring runs are 2 ns long and read the ring 0.4 to 1.2% fast, because it is still slowing after its
    # start, so the tuning curve is scaled to the frequency that this run reads after the divider's release.
    meter.run("latency", latency_deck(env, band, table_lock, CORE_RELEASE + SCALE_SPAN), "latency", folder)
    running = ring_frequency(spice.read_wrdata(folder / "latency.dat", ["ck", "fb"]), vdd / 2, CORE_RELEASE)
    scale = running / (DIVIDE * fref)
    hertz = [f * scale for f in hertz]
    points = list(zip(volts, hertz))
    log(f"ring and dividers at {table_lock:.4f} V: {running / 1e9:.4f} GHz, {(scale - 1) * 100:+.2f}% from the "
        "ring runs")
    figures["ring_run_scale"] = scale

    ring = edge.RingTable({band: (volts, hertz)}, parameters.ring.vdd)
    parameters = dataclasses.replace(parameters, ring=ring)
    controls = edge.Controls(band=band, pump_code=icp_code, resistor_code=rs_code)
    vlock = ring.lock_voltage(band, DIVIDE * fref)
    stop = settle_length(parameters, controls, fref)
    cycles = math.floor((stop - SETTLE_FIRST_EDGE) * fref)
    stop = SETTLE_FIRST_EDGE + (cycles + 0.5) * period
    log(f"settling run: band {band}, pump code {icp_code}, resistor code {rs_code}, lock at {vlock:.4f} V, "
        f"{cycles} reference cycles ({stop * 1e9:.0f} ns) from the model's settling at the corner")

    # settling run
    settings = {"fref": fref, "band": band, "icp_code": icp_code, "rs_code": rs_code, "vctrl": vlock}

    # Solve the operating point and hand it over as a nodeset. KLU takes a third off the transient's CPU,
    # but its operating point can fail on a change of vctrl in the fifth digit, so it is solved again
    # without KLU when it does.
    before = spice.child_cpu_seconds()
    try:
        voltages = nodeset.operating_point(settle_deck(env, settings, points, stop, held=True), "settle_op", folder)
    except spice.SimulationError as exc:
        log(f"settling run's operating point failed under KLU ({exc}), solved again without it")
        voltages = nodeset.operating_point(settle_deck(env, settings, points, stop, klu=False, held=True),
                                           "settle_op", folder)
    meter.steps["settle"] = spice.child_cpu_seconds() - before

    # run it, at a smaller step where the simulator stops
    figures["settle_step_ps"] = run_stepped(
        meter, "settle", folder, SETTLE_STEPS,
        lambda step: nodeset.with_nodeset(settle_deck(env, settings, points, stop, step=step), voltages)) * 1e12
    rate = meter.steps["settle"] / (stop * 1e9)
    log(f"settling run took {meter.steps['settle']:.0f} s of CPU, {rate:.2f} s a simulated ns, "
        f"{meter.stopped.get('settle', 0.0):.0f} s of it in runs that stopped")
    wave = spice.read_wrdata(folder / "settle.dat", ["ref", "fb", "vctrl", "c1", "up", "dn"])
    ref_edges = rising_edges(wave, "ref", vdd / 2)
    fb_edges = rising_edges(wave, "fb", vdd / 2)
    ref_edges = ref_edges[ref_edges < wave["time"][-1] - period / 4]
    ref_edges, errors = cycle_errors(ref_edges, fb_edges, period)
    if abs(errors[0] - PRESET_ERROR) > PRESET_TOLERANCE:
        raise measure.MeasurementError(f"the settling run starts {errors[0] * 1e12:.1f} ps from lock, "
                                       f"not {PRESET_ERROR * 1e12:.0f} ps")
    lock_error, drift = settled(errors)
    since = ref_edges - ref_edges[0]
    detector_delay, reset_delay = detector_timing(wave, vdd / 2, ref_edges, fb_edges,
                                                  ref_edges[-JUDGED_CYCLES] - period / 2)
    write_table(folder / "settle_errors.csv",
                [(f"{t * 1e9:.4f}", f"{e * 1e12:.3f}", f"{np.interp(t, wave['time'], wave['vctrl']):.5f}")
                 for t, e in zip(ref_edges, errors)], ["t_ref_ns", "error_ps", "vctrl_v"])
    figures.update({
        "lock_error_ps": lock_error * 1e12,
        "drift_ps": drift * 1e12,
        "settle_ns": settling_time(since, errors) * 1e9,
        "initial_error_ps": errors[0] * 1e12,
        "settle_cycles": errors.size,
        "vctrl_lock_v": float(wave["vctrl"][-1]),
        "c1_lock_v": float(wave["c1"][-1]),
        "detector_delay_ps": detector_delay * 1e12,
        "reset_delay_ps": reset_delay * 1e12,
        "settle_cpu_s": meter.steps["settle"],
        "settle_cpu_s_per_ns": rate,
    })
    log(f"settled: lock error {lock_error * 1e12:.2f} ps, drift {drift * 1e12:.2f} ps over the last "
        f"{JUDGED_CYCLES} cycles against the {JUDGED_CYCLES} before; detector delay {detector_delay * 1e12:.1f} ps, "
        f"reset delay {reset_delay * 1e12:.1f} ps")

    # time the divider again at the lock voltage, since its first edge can move by two ring periods with
    # the ring's phase at the release
    name = "latency_lock"
    meter.run("latency", latency_deck(env, band, figures["vctrl_lock_v"], CORE_RELEASE + 1.3 / fref, name), name,
              folder)
    latency, divider_delay = divider_timing(spice.read_wrdata(folder / f"{name}.dat", ["ck", "fb"]), vdd / 2,
                                            CORE_RELEASE)
    log(f"divider at the lock voltage: fb {latency * 1e9:.3f} ns after its release, {divider_delay * 1e12:.1f} ps "
        "after the ring's edge")
    figures.update({"divider_latency_ns": latency * 1e9, "divider_delay_ps": divider_delay * 1e12})

    # transistor run
    first = CORE_RELEASE + latency
    last = first + (LEAD_CYCLES + STEP_CYCLES - 1) * period - REFERENCE_STEP
    core = dict(settings, first_edge=first, stop=last + period / 4, vctrl=figures["vctrl_lock_v"],
                c1=figures["c1_lock_v"])
    log(f"transistor run: {LEAD_CYCLES} cycles, a {REFERENCE_STEP * 1e12:.0f} ps reference step, then "
        f"{STEP_CYCLES} cycles, {core['stop'] * 1e9:.1f} ns")
    figures["transistor_step_ps"] = run_stepped(meter, "transistor", folder, CORE_STEPS,
                                                lambda step: core_deck(env, core, step=step)) * 1e12
    log(f"transistor run took {meter.steps['transistor']:.0f} s of CPU")
    wave = spice.read_wrdata(folder / "transistor.dat", WAVES)
    ref_edges = rising_edges(wave, "ref", vdd / 2)
    ref_edges = ref_edges[(ref_edges > first - period / 2) & (ref_edges < last + period / 4)]
    if ref_edges.size != LEAD_CYCLES + STEP_CYCLES:
        raise measure.MeasurementError(f"{ref_edges.size} reference edges in the transistor run, not "
                                       f"{LEAD_CYCLES + STEP_CYCLES}")
    fb_edges = rising_edges(wave, "fb", vdd / 2)
    ref_edges, errors = cycle_errors(ref_edges, fb_edges, period)
    after = ref_edges[LEAD_CYCLES:]
    fb_count = int(np.count_nonzero((fb_edges > after[0] - period / 2) & (fb_edges < after[-1] + period / 2)))
    figures.update(step_figures(errors, fb_count))
    figures["fb_edges"] = fb_count
    figures["power_mw"] = measure.average_power(wave["time"], wave["idd"], vdd, after[0], after[-1]) * 1e3

    # model seeded at the third reference edge, stepped as the transistors were
    parameters = dataclasses.replace(parameters, detector_delay=detector_delay, reset_delay=reset_delay,
                                     divider_delay=divider_delay)
    seed_time = ref_edges[LEAD_CYCLES - 1] - period / 2
    seed_vctrl = float(np.interp(seed_time, wave["time"], wave["vctrl"]))
    fb_pair = ref_edges[LEAD_CYCLES - 2:LEAD_CYCLES] + errors[LEAD_CYCLES - 2:LEAD_CYCLES]
    seed = edge.Seed(time=seed_time, vctrl=seed_vctrl,
                     held=float(np.interp(seed_time, wave["time"], wave["c1"])),
                     ref_edge=ref_edges[LEAD_CYCLES - 1], fb_edge=fb_pair[1],
                     ring_scale=DIVIDE / (fb_pair[1] - fb_pair[0]) / ring.frequency(band, seed_vctrl))
    run = edge.seeded_step_run(parameters, controls, seed, REFERENCE_STEP, STEP_CYCLES)
    measured = errors[LEAD_CYCLES:]
    figures["model_error_pct"] = 100 * edge.agreement(run.errors, measured, REFERENCE_STEP)
    figures["ring_scale"] = seed.ring_scale
    write_table(folder / "transistor_errors.csv",
                [(f"{t * 1e9:.4f}", f"{e * 1e12:.3f}",
                  "" if k < LEAD_CYCLES else f"{run.errors[k - LEAD_CYCLES] * 1e12:.3f}",
                  f"{np.interp(t, wave['time'], wave['vctrl']):.5f}")
                 for k, (t, e) in enumerate(zip(ref_edges, errors))],
                ["t_ref_ns", "error_ps", "model_error_ps", "vctrl_v"])
    log("cycle  transistor_ps  model_ps")
    for k, (e, m) in enumerate(zip(measured, run.errors)):
        log(f"{k + 1:5d}  {e * 1e12:13.2f}  {m * 1e12:8.2f}")
    figures.update({
        "first_error_ps": errors[0] * 1e12,
        "latency_cpu_s": meter.steps["latency"],
        "transistor_cpu_s": meter.steps["transistor"],
        "stopped_cpu_s": sum(meter.stopped.values()),
    })
    if not all(math.isfinite(value) for value in figures.values()):
        raise measure.MeasurementError(f"a figure is not finite: {figures}")
    return figures

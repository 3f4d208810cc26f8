"""Output duty bench"""
import concurrent.futures
import math
import pathlib
import resource
import sys
import threading

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, measure, mismatch, nodeset, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGETS = (4.0e9, 5.0e9)
WORKERS = 2

# The seeds run at 5.0 GHz, where a given skew between the edges is the largest share of a period. The
# other end of the range is taken without mismatch.
SEEDS = tuple(range(1, 21))
SEEDED_TARGET = 5.0e9

# Common-mode drops below vdd at which a run's start holds the ring's ports, tried in turn while the
# operating point fails
DROPS = (0.16, 0.20, 0.12)

# Every run solves its operating point from the first time point of one nominal run, the first band that
# the search tries. From the default guess half the runs at tt took gmin and then source stepping, about
# as long as 1 ns of transient. Nodes that a source or .ic drives take no nodeset.
START_BAND = 8
DRIVEN = {"vdd", "en", "wake", "pd", "rstn", "vc", "op", "on", *codes.BAND_PORTS.split()}

# Each transistor of the ring, converter and buffer gets delvtrand, sigma 15 mV / sqrt(nfin). The bias
# gets none, because it sets the current that every stage shares, which moves the frequency and not the
# balance of the edges.
CELLS = ("vco", "d2s", "outbuf")

# Tuning runs read the frequency from the whole periods of ck after TUNE_SETTLE_NS and up to TUNE_READ_STOP,
# when the ring already runs at its settled rate. Duty runs judge PERIODS whole periods of clk_out after
# SETTLE_NS. div2 loads ck unequally on alternate cycles, so the count is even. A 2 ps step reads the duty
# within 0.01% of a 1 ps step at 5 GHz for half the CPU (tt, band 9). Both runs go on until the swing of
# the read clock can be judged over SWING_CYCLES at each end after the settling time.
TUNE_READ_STOP = 1.0e-9
TUNE_STOP = 2.4e-9
TUNE_SETTLE_NS = 0.4
TUNE_STEP = 4e-12
DUTY_STEP = 2e-12
SETTLE_NS = 1.2
PERIODS = 2
SWING_CYCLES = 3


class DutyError(measure.MeasurementError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def target_name(target):
    return f"{target / 1e9:.1f}".replace(".", "g")


# decks and their runs

def deck(env, band, vctrl, name, stop, step, drop=DROPS[0]):
    return spice.deck("duty", env, params={"band": band, "vctrl": vctrl, "t_stop": stop, "t_max": step,
                                           "drop": drop},
                      variables={"run": name})


def start_state(env, vctrl):
    """Node voltages at the first time point of a nominal run at START_BAND and vctrl.

    None when its operating point fails at every drop, so that each run solves its own from the default guess.
    """
    folder = pathlib.Path(env["dir"])
    name = "duty_start"
    texts = [nodeset.first_point(deck(env, START_BAND, vctrl, name, TUNE_STOP, TUNE_STEP, drop), name, "0.5p")
             for drop in DROPS]
    try:
        nodeset.run_starts(texts, name, folder)
    except spice.SimulationError:
        if not nodeset.failed_operating_point(folder, name):
            raise
        log(f"{name}: no operating point at any drop, so every run starts from the default guess")
        return None
    return nodeset.read_initial_state(folder / f"{name}.raw")


def run_wave(env, band, vctrl, name, stop, step, start=None):
    """ck and clk_out of one run, whose operating point is solved from start's node voltages if given.

    A run whose operating point fails from start is run again from the default guess, at each drop in turn.
    """
    folder = pathlib.Path(env["dir"])
    texts = [deck(env, band, vctrl, name, stop, step, drop) for drop in DROPS]
    if start:
        if nodeset.solved_from(texts[0], start, name, folder, DRIVEN):
            return spice.read_wrdata(folder / f"{name}.txt", ["ck", "clk_out"])
        log(f"{name}: no operating point from the start, run again from the default guess")
    used = nodeset.run_starts(texts, name, folder)
    if used:
        log(f"{name}: no operating point with the ports at vdd - {DROPS[0]:g} V, started at vdd - {DROPS[used]:g} V")
    return spice.read_wrdata(folder / f"{name}.txt", ["ck", "clk_out"])


def swing_periods():
    """Periods after the settling time that a run needs, for the duty and for judging the swing."""
    return max(PERIODS, 2 * SWING_CYCLES) + 1.5


def duty_stop(target):
    """Stop time of a duty run: the settling time and swing_periods() periods, rounded up to 10 ps."""
    picoseconds = round(SETTLE_NS * 1e3 + swing_periods() * 1e12 / target, 6)
    return float(f"{10 * math.ceil(picoseconds / 10)}e-12")


def tune_stop(frequency):
    """Stop time of a tuning run long enough to judge the swing of ck at this frequency, rounded up to 0.1 ns."""
    tenths = math.ceil(round(10 * (TUNE_SETTLE_NS + 1e9 * swing_periods() / frequency), 6))
    return max(TUNE_STOP, float(f"{tenths / 10:.1f}e-9"))


def read_frequency(wave, vdd, settle=TUNE_SETTLE_NS * 1e-9, read_stop=TUNE_READ_STOP, guarded=True):
    """Frequency of ck over its whole periods from settle to read_stop, of a clock that runs to the end.

    The swing of ck must hold from settle to the end of the run, and a run too short to judge it raises
    measure.ShortWindow.
    """
    every = measure.crossings(wave["time"], wave["ck"], vdd / 2, "rise")
    rises = every[(every >= settle) & (every <= read_stop)]
    if rises.size < 2:
        raise DutyError(f"{rises.size} rising edges of ck from {settle * 1e9:.2f} to {read_stop * 1e9:.2f} ns")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    if wave["time"][-1] - every[-1] > 1.5 * period:
        raise DutyError(f"ck stops {(wave['time'][-1] - every[-1]) * 1e12:.0f} ps before the end")
    if guarded:
        measure.swing_holds(wave["time"], wave["ck"], vdd / 2, SWING_CYCLES, start=settle)
    return 1 / period


def read_duty(wave, vdd, settle=SETTLE_NS * 1e-9, periods=PERIODS):
    """Duty in % of clk_out over the first whole periods after settle, and their frequency."""
    keep = wave["time"] >= settle
    time, value = wave["time"][keep], wave["clk_out"][keep]
    if time.size < 2:
        raise DutyError(f"the wave ends before {settle * 1e9:.2f} ns")
    if value.max() < 0.9 * vdd or value.min() > 0.1 * vdd:
        raise DutyError(f"clk_out swings only from {value.min():.3f} to {value.max():.3f} V")
    rises = measure.crossings(time, value, vdd / 2, "rise")
    falls = measure.crossings(time, value, vdd / 2, "fall")
    if rises.size < periods + 1:
        raise DutyError(f"{max(rises.size - 1, 0)} whole periods after {settle * 1e9:.2f} ns, {periods} needed")

    # equal periods with one falling edge in each
    lengths = np.diff(rises[:periods + 1])
    if np.any(np.abs(lengths / np.median(lengths) - 1) > 0.2):
        raise DutyError("periods of " + ", ".join(f"{length * 1e12:.1f}" for length in lengths)
                        + " ps differ by more than 20%: an edge is missing or doubled")
    highs = []
    for start, stop in zip(rises[:periods], rises[1:periods + 1]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise DutyError(f"{inside.size} falling edges in the period from {start * 1e9:.4f} ns")
        highs.append(inside[0] - start)
    span = rises[periods] - rises[0]

    # the swing of clk_out over the whole run after settle
    try:
        measure.swing_holds(time, value, vdd / 2, SWING_CYCLES)
    except measure.MeasurementError as exc:
        raise DutyError(f"clk_out: {exc}") from exc
    return 100 * sum(highs) / span, periods / span


def worst(samples):
    """The key and value of the sample farthest from 50%; the first one met wins a tie."""
    if not samples:
        raise DutyError("no duty samples")
    key = None
    for name, value in samples.items():
        if not np.isfinite(value):
            raise DutyError(f"sample {name} reads {value}")
        if key is None or abs(value - 50) > abs(samples[key] - 50):
            key = name
    return key, samples[key]


# band and control voltage for each output frequency

class Frequencies:
    """Nominal frequencies of (band, vctrl) points, each simulated once even when two searches ask for it."""

    def __init__(self, env, start=None):
        self.env = env
        self.start = start
        self.lock = threading.Lock()
        self.points = {}

    def __call__(self, band, level):
        with self.lock:
            future = self.points.get((band, level))
            owner = future is None
            if owner:
                future = self.points[band, level] = concurrent.futures.Future()
        if owner:
            try:
                future.set_result(self.simulate(band, level))
            except Exception as exc:
                future.set_exception(exc)
        return future.result()

    def simulate(self, band, level):
        name = f"duty_tune_b{band}_v{round(level * 1000)}"
        wave = run_wave(self.env, band, level, name, TUNE_STOP, TUNE_STEP, self.start)
        try:
            try:
                f = read_frequency(wave, self.env["vdd"])
            except measure.ShortWindow:
                # run a slow band again, long enough to judge its swing
                stop = tune_stop(read_frequency(wave, self.env["vdd"], guarded=False))
                log(f"band {band:2d} at {level:.3f} V run again to {stop * 1e9:.1f} ns for the swing")
                wave = run_wave(self.env, band, level, f"{name}_long", stop, TUNE_STEP, self.start)
                f = read_frequency(wave, self.env["vdd"])
        except measure.MeasurementError as exc:
            raise spice.SimulationError(f"band {band} at {level} V does not oscillate: {exc}") from exc
        log(f"band {band:2d} at {level:.3f} V: {f / 1e9:.4f} GHz")
        return f


def tune(frequency, params, target):
    """Band and vctrl that give the target at the corner, from short nominal runs.

    The search picks bands as the logic does, by successive approximation at the window's middle. It
    then places vctrl on a straight line between two simulated points of the band that bracket the target.
    """
    vlo, vmid, vhi = params["vwin_lo"], params["vwin_mid"], params["vwin_hi"]

    # successive approximation at the middle
    band = 0
    for bit in (3, 2, 1, 0):
        if frequency(band | (1 << bit), vmid) <= target:
            band |= 1 << bit
    if frequency(band, vmid) > target:
        levels = (vlo, vmid)
    elif band < 15 and frequency(band, vhi) < target:
        band += 1
        levels = (vlo, vmid)
    else:
        levels = (vmid, vhi)

    # straight line between the bracketing points
    f0, f1 = (frequency(band, level) for level in levels)
    if not min(f0, f1) <= target <= max(f0, f1) or f0 == f1:
        raise DutyError(f"no band reaches {target / 1e9:.1f} GHz inside the window: band {band} gives "
                        f"{f0 / 1e9:.4f} to {f1 / 1e9:.4f} GHz")
    vctrl = levels[0] + (target - f0) * (levels[1] - levels[0]) / (f1 - f0)
    return band, float(f"{vctrl:.5f}")


# mismatch samples

def seed_netlist(env, seed):
    """The corner's cells with a fixed-seed delvtrand on every transistor of CELLS, written to the run folder."""
    text, offsets = mismatch.apply(pathlib.Path(env["netlist"]).read_text(), CELLS, seed)
    path = pathlib.Path(env["dir"]) / f"duty_cells_s{seed}.spice"
    path.write_text(text)
    return path, offsets


def sample(env, target, band, vctrl, seed, start=None):
    """Duty and frequency at one output frequency, without mismatch (seed 0) or with one seed's.

    A clock that stops or loses an edge raises DutyError, and a run that fails raises SimulationError.
    """
    run_env = dict(env)
    name = f"duty_{target_name(target)}_nominal"
    if seed:
        run_env["netlist"] = str(seed_netlist(env, seed)[0])
        name = f"duty_{target_name(target)}_s{seed}"
    wave = run_wave(run_env, band, vctrl, name, duty_stop(target), DUTY_STEP, start)
    try:
        return read_duty(wave, env["vdd"])
    except measure.MeasurementError as exc:
        raise DutyError(f"{name}: {exc}") from exc


def run_samples(env, settings, start=None):
    """Duty at each target without mismatch, and at SEEDED_TARGET for each seed, two decks at a time.

    Every sample is taken even when the clock of one stops, so that the log lists them all. The
    results map (target, seed) to (duty, frequency), and the failures to their reasons.
    """
    jobs = [(target, 0) for target in settings] + [(SEEDED_TARGET, seed) for seed in SEEDS]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        futures = {job: pool.submit(sample, env, job[0], *settings[job[0]], job[1], start) for job in jobs}
        results, failures = {}, {}
        for (target, seed), future in futures.items():
            shown = f"{target / 1e9:.1f} GHz " + (f"seed {seed:2d}" if seed else "nominal")
            try:
                results[target, seed] = future.result()
            except DutyError as exc:
                failures[target, seed] = str(exc)
                log(f"{shown}: no duty, {exc}")
                continue
            log(f"{shown}: duty {results[target, seed][0]:.3f} % at {results[target, seed][1] / 1e9:.4f} GHz")
        return results, failures
    finally:
        # drop the decks not yet started once one has failed
        pool.shutdown(wait=True, cancel_futures=True)


def main():
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    log(f"duty bench at {env['corner']}: seeds {SEEDS[0]} to {SEEDS[-1]} on {', '.join(CELLS)}, "
        f"sigma {mismatch.SIGMA_ONE_FIN_V * 1e3:g} mV / sqrt(nfin)")

    # solve the start, then find the band and vctrl of each output frequency
    start = start_state(env, params["vwin_mid"])
    frequency = Frequencies(env, start)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {target: pool.submit(tune, frequency, params, target) for target in TARGETS}
        settings = {target: future.result() for target, future in futures.items()}
    for target, (band, vctrl) in settings.items():
        log(f"{target / 1e9:.1f} GHz: band {band} at vctrl {vctrl:.5f} V")

    # take the duty without and with mismatch, and the worst over every run
    results, failures = run_samples(env, settings, start)
    (worst_target, worst_seed), worst_duty = worst({job: duty for job, (duty, _) in results.items()})
    seeded = np.array([results[job][0] for job in results if job[1]])
    seeded_f = np.array([results[job][1] for job in results if job[1]])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    log(f"worst sample: {f'seed {worst_seed}' if worst_seed else 'no mismatch'} at {worst_target / 1e9:.1f} GHz; "
        f"ngspice CPU {cpu:.0f} s")

    print(f"duty_pct = {worst_duty:.3f}")
    print(f"worst_seed = {worst_seed}")
    print(f"worst_ghz = {worst_target / 1e9:.1f}")
    for target in TARGETS:
        if (target, 0) in results:
            print(f"nominal_{target_name(target)}_pct = {results[target, 0][0]:.3f}")
    if seeded.size > 1:
        print(f"sigma_{target_name(SEEDED_TARGET)}_pct = {np.std(seeded, ddof=1):.3f}")
        print(f"range_{target_name(SEEDED_TARGET)}_pct = {seeded.max() - seeded.min():.3f}")
        print(f"seed_f_min_ghz = {seeded_f.min() / 1e9:.4f}")
        print(f"seed_f_max_ghz = {seeded_f.max() / 1e9:.4f}")
    print(f"stopped = {len(failures)}")
    print(f"cpu_s = {cpu:.1f}")

    # A sample whose clock stops has no duty, so the bench fails rather than judge the others alone.
    if failures:
        raise DutyError(f"{len(failures)} samples give no clock: " + "; ".join(failures.values()))


if __name__ == "__main__":
    main()

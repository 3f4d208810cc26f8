"""Model bench"""
import argparse
import concurrent.futures
import csv
import json
import math
import pathlib
import re
import shutil
import subprocess
import sys
import threading

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import (codes, fit, gen_trim, logic, loop, measure, nodeset, preset, pump, spice, standby,  # noqa: E402
                   tail)
from bench.loop import corner_loop, search_band, written  # noqa: E402
from model import noise  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DIVIDE = 16
WORKERS = 2
MAX_STEP = 1e-12
SEARCH_STEP = 2e-12
SETTLE = 0.8e-9
SHORT_RUN = 2.0e-9

# The logic's band search counts fb over BAND_WINDOW reference cycles (rtl/pll_ctrl.sv), so a band within a
# count or two of the target can fall on either side of it.
BAND_WINDOW = 128
REACH_COUNTS = 2

# The band capacitors' far nodes settle over a few ns after the start, so the tail perturbations are
# compared late in a longer run.
PERTURBED_RUN = 3.0e-9
PERTURBED_FROM = 1.8e-9

# kicks for the impulse sensitivity function
KICKS = 20
KICK_SPACING = 2.5
KICK_START = 1.2e-9
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
KICK_TAIL = 6

# vectors of the ring runs, and the ring's load bias node, which the noise deck reads
RING_SAVES = ("op", "on")
LOAD_BIAS = "vbp"
ISF_SAVES = ("op", "on", "xvco.an", "xvco.ap", "xvco.bn", "xvco.bp", "ck", "ck2", "i(v.xvco.vsense1)",
             f"xvco.{LOAD_BIAS}")

# cycle states for the stage devices' noise, and the tail perturbation for the frequency's sensitivity
STATES = 8
PERTURBATION = 0.02

# detector and pump in lock
# The first comparison after en is 2 ps short, and the one after it repeats to 0.01 ps, so the run
# ends once the second has finished. Its last edge falls 0.06 periods after the reference edge at ss
# (312.5 MHz), and a pulse cut off by the end fails the run. Times in reference periods.
LOCK_JUDGED_FROM = 1.5
LOCK_STOP = 1.625
EDGE = 40e-12
SLOW_NOISE_SHARE = 1e-4
WIDEBAND_TOP = 20e9

# ends of the output range, each at its own reference; the jitter is taken at the last
CASES = {"4g0": (4.0e9, 250e6), "5g0": (5.0e9, 312.5e6)}
JITTER_CASE = "5g0"

# the bandwidth that the trim aims at, midway between the row's limits
TRIM_TARGET_MHZ = 10.0

# preset codes (pre0, pre1) of the filter's taps, as the logic drives them
TAP_CODES = {"lower": (1, 0), "middle": (0, 1), "upper": (1, 1)}

# The ring loads vctrl only through its tuning input, which is the same on every band.
TAPS_BAND = 8

# the logic in cocotb against the model fitted here, for this bench and for the loop bench at each reference
FIT_CASES = "fitted_cases"
FIT_FIGURES = ("coldstart_312_us", "coldstart_250_us", "relock_us")
MODEL_CASES = ("cold_start_312", "cold_start_250_standby", "manual_writes", "reference_glitch", "reference_step")

# lock flag figures of the fitted cases: the flag's truth over cold start, relock and code writes, and the
# comparisons to its fall after a reference glitch and a phase step
FLAG_ERRORS = ("flag_error_coldstart_312_ps", "flag_error_coldstart_250_ps", "flag_error_relock_ps",
               "flag_error_band_ps", "flag_error_icp_ps", "flag_error_rsel_ps")
FLAG_LATENCIES = ("flag_latency_glitch", "flag_latency_step")

# the logic's waits, in ns, and the cold starts' counts that must follow them
WAITS = ("WAKE_NS", "C1_NS", "PRESET_SETTLE_NS")
WAIT_REFERENCES = {"coldstart_312": 312.5e6, "coldstart_250": 250e6}

# standby bench figures that the fitted cases take
STANDBY_FIGURES = ("droop_mv_per_us", "vctrl_drift_mv_per_us", "release_step_mv")
LOOP_CASES = {"5g0": ("cold_start_312", "coldstart_312"), "4g0": ("cold_start_250", "coldstart_250")}


def log(message):
    print(message, file=sys.stderr, flush=True)


# ring transients

def ring_deck(env, sensed, band, vctrl, stop, name, kicks=(), inject=None, saves=RING_SAVES, step=MAX_STEP):
    """Ring with its bias, converter, divider and buffer, started from its operating point."""
    params = {"band": band, "vcontrol": written(vctrl, ".5f"), "stop": written(stop, ".6e"),
              "step": written(step, ".1e")}
    saves, inject = tuple(saves), dict(inject or {})
    if saves == RING_SAVES and not kicks and not inject:
        return spice.deck("ring_run", env, params, {"run": name}, extra=(sensed,))
    if saves != ISF_SAVES or (kicks and inject):
        raise spice.SimulationError(f"no ring deck saves {saves} with {len(kicks)} kicks and {len(inject)} "
                                    "injected currents")

    # choose the deck by its extra sources
    if kicks:
        if len(kicks) != KICKS:
            raise spice.SimulationError(f"the kicked ring deck holds {KICKS} kicks, not {len(kicks)}")
        params["kick_peak"] = written(2 * KICK_CHARGE / KICK_WIDTH, ".6e")
        for index, time in enumerate(kicks, start=1):
            params[f"kick{index}_start"] = written(time - KICK_WIDTH / 2, ".6e")
            params[f"kick{index}"] = written(time, ".6e")
            params[f"kick{index}_end"] = written(time + KICK_WIDTH / 2, ".6e")
        return spice.deck("ring_kicked", env, params, {"run": name}, extra=(sensed,))
    if inject:
        decks = {tuple(f"xvco.{node}" for node in tail.TAILS): "ring_tails", ("ivco",): "ring_shared"}
        chosen = decks.get(tuple(sorted(inject)))
        if chosen is None or len(set(inject.values())) != 1:
            raise spice.SimulationError(f"no ring deck injects {inject}")
        params["inject"] = written(next(iter(inject.values())), ".6e")
        return spice.deck(chosen, env, params, {"run": name}, extra=(sensed,))
    return spice.deck("ring_isf", env, params, {"run": name}, extra=(sensed,))


def output_edges(wave, start=SETTLE):
    edges = measure.crossings(wave["time"], wave["op"] - wave["on"], 0.0, "rise")
    return edges[edges > start]


def run_ring(env, folder, sensed, band, vctrl, stop, name, saves=RING_SAVES, **options):
    spice.run_deck(ring_deck(env, sensed, band, vctrl, stop, name, saves=saves, **options), name, folder)
    return spice.read_wrdata(pathlib.Path(folder) / f"{name}.dat", [s.replace("(", "").replace(")", "")
                                                                     for s in saves])


class Ring:
    """Frequency of the ring at a band and control voltage from short runs, each point run once."""

    def __init__(self, env, folder, sensed):
        self.env, self.folder, self.sensed = env, folder, sensed
        self.points = {}
        self.locks = {}
        self.guard = threading.Lock()

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 4))

        # Two searches can ask for one point at once, and its files must be written once.
        with self.guard:
            lock = self.locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.points:
                name = f"ring_b{band}_v{round(vctrl * 10000)}"
                wave = run_ring(self.env, self.folder, self.sensed, band, vctrl, SHORT_RUN, name, step=SEARCH_STEP)
                edges = output_edges(wave)
                if edges.size < 4:
                    raise spice.SimulationError(f"{name}: the ring gave {edges.size} edges")
                self.points[key] = (edges.size - 1) / (edges[-1] - edges[0])
                log(f"  band {band:2d} at {vctrl:.4f} V: {self.points[key] / 1e9:.4f} GHz")
        return self.points[key]


def mean_level(wave, name, start=SETTLE):
    """Mean of a waveform over whole periods of the ring after start."""
    edges = output_edges(wave, start)
    if edges.size < 4:
        raise measure.MeasurementError("too few ring edges for a mean")
    window = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
    return float(np.trapezoid(wave[name][window], wave["time"][window]) / (edges[-1] - edges[0]))


def frequency_sensitivities(base, perturbed):
    """Relative frequency change per relative tail current and per volt of load bias.

    Each run is (frequency, tail current, load bias). The stage delay depends only on its tail current
    and its load bias, so two perturbations that move them in different proportions fix both terms.
    """
    rows, changes = [], []
    for run in perturbed:
        rows.append([run[1] / base[1] - 1, run[2] - base[2]])
        changes.append(run[0] / base[0] - 1)
    rows = np.array(rows)
    norms = np.linalg.norm(rows, axis=1)
    if np.any(norms == 0) or abs(np.linalg.det(rows)) < 0.01 * norms[0] * norms[1]:
        raise measure.MeasurementError("the perturbations moved tail current and load bias in one proportion")
    per_current, per_volt = np.linalg.solve(rows, np.array(changes))
    return float(per_current), float(per_volt)


def load_bias_node(netlist_text):
    """Gate node of the ring's loads from the supply that are not diodes: the node that sets the swing."""
    nodes = set()
    for line in tail.subckt_lines(netlist_text, "vco")[1:-1]:
        words = line.split()
        if words and words[0][0] in "nNmM" and len(words) >= 5:
            drain, gate, source = (w.lower() for w in words[1:4])
            if drain in tail.OUTPUTS and source == "vdd" and gate not in tail.OUTPUTS and gate != drain:
                nodes.add(gate)
    if len(nodes) != 1:
        raise spice.SimulationError(f"ring loads are biased from {sorted(nodes)}, not from one node")
    return nodes.pop()


def frequency_noise_deck(env, sensed, band, vctrl, bias_node, per_current, per_volt, current, name):
    """Relative frequency noise of the ring at its balanced point, from its tails and its load bias."""
    if bias_node != LOAD_BIAS:
        raise spice.SimulationError(f"the noise deck reads the load bias at xvco.{LOAD_BIAS}, not xvco.{bias_node}")
    params = {"band": band, "vcontrol": written(vctrl, ".5f"), "weight": written(per_current / 3 / current, ".6e"),
              "per_volt": written(per_volt, ".6e")}
    return spice.deck("ring_noise", env, params, {"run": name}, extra=(sensed,))


# noise of the stage devices at states of the cycle

def clamp_deck(env, sensed, band, vctrl, states, name):
    """Ring with its six outputs held at each state in turn, and the noise current into the first output."""
    if len(states) != STATES:
        raise spice.SimulationError(f"the clamp deck holds {STATES} states, not {len(states)}")
    params = {"band": band, "vcontrol": written(vctrl, ".5f")}
    params.update({f"hold_{node}": written(states[0][node], ".6f") for node in tail.OUTPUTS})
    # A numeric control variable comes back in %G form, so the levels are quoted to keep their digits.
    variables = {"run": name}
    for index, state in enumerate(states):
        variables.update({f"{node}{index}": spice.written(f"{state[node]:.6f}") for node in tail.OUTPUTS})
    return spice.deck("ring_clamp", env, params, variables, extra=(sensed,))


# detector, pump and filter in lock

def lock_deck(env, settings, stop, name):
    """Detector, pump and filter at the lock point, with aligned reference and feedback edges."""
    period = 1 / settings["fref"]
    params = {"icp_code": settings["icp_code"], "rs_code": settings["rs_code"],
              "ref_delay": written(period / 2, ".4e"), "edge": written(EDGE, ".1e"),
              "ref_width": written(period / 2 - EDGE, ".4e"), "ref_period": written(period, ".4e"),
              "vlock": written(settings["vctrl"], ".5f"), "stop": written(stop, ".4e")}
    return spice.deck("model_lock", env, params, {"run": name})


def lock_noise_deck(env, settings, threshold, grid_top, name):
    """Filter noise with the pump off, the pump's current noise with both sources on, and edge noise.

    The spectra go to NAME_0.raw to NAME_7.raw: the filter, the pump, the detector buffers' rb1, fb1, rb2
    and fb2, the converter and the divide-by-2.
    """
    params = {"icp_code": settings["icp_code"], "rs_code": settings["rs_code"],
              "vlock": written(settings["vctrl"], ".5f"), "threshold": written(threshold, ".5f")}
    return spice.deck("model_lock_noise", env, params, {"run": name, "top": spice.written(f"{grid_top:.3e}")})


def threshold_deck(env):
    return spice.deck("model_threshold", env, variables={"half": spice.written(f"{env['vdd'] / 2:.5f}")})


def pulse_widths(time, value, level):
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            raise measure.MeasurementError(f"the pulse from {rise * 1e9:.4f} ns has not ended by the run's end")
        widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasurementError("no complete pulse")
    return np.array(widths)


def edge_slope(time, value, level, edge):
    """Slope (V/s) of each crossing, from the neighbouring points."""
    time = np.asarray(time)
    value = np.asarray(value)
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:])[0] if edge == "rise" else np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise measure.MeasurementError(f"no {edge} crossing")
    return np.abs((value[index + 1] - value[index]) / (time[index + 1] - time[index]))


def total_power(devices, names=None):
    chosen = [devices[d] for d in devices if names is None or d in names]
    if not chosen:
        raise measure.MeasurementError("no device noise to add")
    return np.sum(chosen, axis=0)


# the netlist's ring devices that the stage noise counts

def stage_devices(netlist_text, instance="xvco"):
    """Ring devices with a terminal on a stage output or on a band capacitor's far node, flattened."""
    lines = tail.subckt_lines(netlist_text, "vco")[1:-1]
    outputs = set(tail.OUTPUTS)
    band_nodes = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 3:
            a, b = words[1].lower(), words[2].lower()
            if a in outputs and b not in ("vss", "vdd"):
                band_nodes.add(b)
            if b in outputs and a not in ("vss", "vdd"):
                band_nodes.add(a)
    touched = outputs | band_nodes
    devices = set()
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "nNrRmM":
            continue
        terminals = words[1:5] if words[0][0] in "nNmM" else words[1:3]
        if touched & {t.lower() for t in terminals}:
            devices.add(f"{words[0][0].lower()}.{instance}.{words[0].lower()}")
    return devices


def states_of_cycle(wave, count, start):
    """Output voltages at equally spaced phases of one period, from the node's rising crossing."""
    rises = measure.crossings(wave["time"], wave["an"] - wave["ap"], 0.0, "rise")
    rises = rises[rises > start]
    if rises.size < 2:
        raise measure.MeasurementError("no full period for the cycle states")
    first, period = rises[-2], rises[-1] - rises[-2]
    states = []
    for k in range(count):
        at = first + period * k / count
        states.append({name: float(np.interp(at, wave["time"], wave[name])) for name in tail.OUTPUTS})
    return np.arange(count) * 2 * math.pi / count, states


# preset taps, gain count and the logic's trim

def taps_deck(env):
    """Bias, disabled pump and filter with hold set, the ring on vctrl, at each preset tap in turn."""
    vdd = env["vdd"]

    # Levels go in as the logic's bits times the supply, written as Python writes them.
    params = {"band": TAPS_BAND}
    params.update({f"ic{bit}": spice.written(f"{vdd * (preset.CODE >> bit & 1)}") for bit in range(5)})
    levels = {"high": spice.written(f"{vdd}"), "low": spice.written(f"{0 * vdd}")}
    return spice.deck("model_taps", env, params, levels)


def tap_voltages(log_text):
    """Control voltage at each preset tap from the taps deck's log."""
    values = spice.meas_values(log_text)
    missing = [tap for tap in TAP_CODES if f"tap_{tap}" not in values]
    if missing:
        raise measure.MeasurementError(f"the taps deck printed no voltage for the {', '.join(missing)} tap")
    taps = {tap: values[f"tap_{tap}"] for tap in TAP_CODES}
    if not taps["lower"] < taps["middle"] < taps["upper"]:
        raise measure.MeasurementError(f"the preset taps are out of order: {taps}")
    return taps


def gain_count(frequency, fref, window=gen_trim.GAIN_WINDOW):
    """fb edges that the logic counts over its window at a ring frequency.

    A window holds the floor or the ceiling of f T by the phase of fb; the floor is taken at both presets.
    """
    return math.floor(frequency / DIVIDE * window / fref)


def count_difference(f_lower, f_upper, fref):
    """Difference D of the gain counts at the upper and the lower preset."""
    difference = gain_count(f_upper, fref) - gain_count(f_lower, fref)
    if abs(difference) > gen_trim.DIFFERENCE_MAX:
        raise measure.MeasurementError(f"count difference {difference} does not fit the logic's "
                                       f"{gen_trim.DIFFERENCE_BITS} bits")
    return difference


def reference_code(fref):
    """The logic's reference-frequency code of a reference."""
    for code, value in enumerate(gen_trim.REFERENCE_HZ):
        if abs(value - fref) <= 1e-6 * fref:
            return code
    raise ValueError(f"{fref / 1e6:.3f} MHz has no reference-frequency code")


def tuning_fit(volts, freqs, target):
    """Lock voltage of a band and its local gain there, from a quadratic through three points."""
    poly = np.polyfit(volts, freqs, 2)
    shifted = poly.copy()
    shifted[-1] -= target
    roots = [r.real for r in np.roots(shifted)
             if abs(r.imag) < 1e-9 and volts[0] - 0.1 <= r.real <= volts[-1] + 0.1]
    if not roots:
        raise measure.MeasurementError(f"the band does not reach {target / 1e9:.3f} GHz near the window")
    vlock = min(roots, key=lambda r: abs(r - volts[1]))
    return float(vlock), float(np.polyval(np.polyder(poly), vlock))


TRIM_BENCH = """// Trim at one count difference

module trim_case;

    import trim_table::*;

    logic signed [DIFFERENCE_BITS-1:0] difference;
    logic [2:0]                        fref_code;
    logic                              valid;
    logic [1:0]                        rs;
    logic [4:0]                        icp;
    int                                difference_arg;
    int                                fref_arg;

    trim dut (.difference(difference), .fref_code(fref_code), .valid(valid), .rs(rs), .icp(icp));

    initial begin
        if (!$value$plusargs("difference=%d", difference_arg) || !$value$plusargs("fref_code=%d", fref_arg))
            $fatal(1, "difference and fref_code must be given");
        difference = DIFFERENCE_BITS'(difference_arg);
        fref_code = 3'(fref_arg);
        #1 $display("trim %0d %0d %0d %0d %0d", difference, fref_code, valid, rs, icp);
        $finish;
    end

endmodule
"""


def build_trim(folder):
    """Compile the logic's trim and its table with a one-case testbench in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise spice.SimulationError(f"{tool} is not on PATH")
    folder = pathlib.Path(folder)
    source = folder / "trim_case.sv"
    source.write_text(TRIM_BENCH)
    image = folder / "trim_case.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "trim_case", "-o", str(image),
               str(ROOT / "rtl" / "trim_table.sv"), str(ROOT / "rtl" / "trim.sv"), str(source)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on the trim: {result.stderr.strip()}")
    return image


def run_trim(image, difference, fref_code):
    """Resistor and pump codes that the logic's trim gives for a count difference."""
    result = subprocess.run(["vvp", "-n", str(image), f"+difference={difference}", f"+fref_code={fref_code}"],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise spice.SimulationError(f"the trim run exited with {result.returncode}: {result.stderr.strip()}")
    return trim_codes(result.stdout, difference, fref_code)


def trim_codes(text, difference, fref_code):
    """Codes from the trim run's output line, which must echo the case and hold valid codes."""
    lines = [line.split() for line in text.splitlines() if line.startswith("trim ")]
    if len(lines) != 1 or len(lines[0]) != 6 or not all(word.lstrip("-").isdigit() for word in lines[0][1:]):
        raise measure.MeasurementError(f"the trim run printed no single line of codes:\n{text}")
    echoed, code, valid, rs_code, icp_code = map(int, lines[0][1:])
    if (echoed, code) != (difference, fref_code):
        raise measure.MeasurementError(f"the trim ran at D {echoed}, code {code}, not D {difference}, "
                                       f"code {fref_code}")
    if not valid:
        raise measure.MeasurementError(f"the trim found no codes for D {difference} at reference code {fref_code}")
    return rs_code, icp_code


def worst_loop(results, target=TRIM_TARGET_MHZ):
    """Bandwidth of the case farthest from the trim's target, and the smallest phase margin.

    results maps each case to its bandwidth in MHz and phase margin in degrees.
    """
    if not results:
        raise measure.MeasurementError("no case to judge")
    values = list(results.values())
    if not all(math.isfinite(bw) and math.isfinite(pm) for bw, pm in values):
        raise measure.MeasurementError(f"a loop figure is not finite: {results}")
    bw = max((bw for bw, _ in values), key=lambda f: abs(f - target))
    return bw, min(pm for _, pm in values)


# the edge model fitted at the corner, and the logic against it

def pump_levels(params):
    """Control voltages of the pump table: the tracking range's ends and the window's middle."""
    return {"fit_lo": params["vtrack_lo"], "fit_mid": params["vwin_mid"], "fit_hi": params["vtrack_hi"]}


def run_fitted_logic(folder, fit_path, selected, environment=None):
    """Build pll_ctrl and run the selected fitted cases in cocotb; returns the figures that they wrote."""
    known = logic.case_names(logic.CASES / f"{FIT_CASES}.py")
    unknown = [name for name in selected if name not in known]
    if unknown:
        raise spice.SimulationError(f"{FIT_CASES} holds no case {', '.join(unknown)}")
    expected = list(selected)
    work = pathlib.Path(folder) / "logic"
    work.mkdir(parents=True, exist_ok=True)
    try:
        results, figures = logic.cocotb_cases(work, selected=expected, module=FIT_CASES,
                                              environment={"MODEL_FIT": str(pathlib.Path(fit_path).resolve()),
                                                           **(environment or {})})
        outcome = logic.read_results(results, expected)
        found = logic.read_figures(figures)
    except logic.BenchError as exc:
        raise spice.SimulationError(f"the fitted cases failed to run: {exc}") from exc
    failed = [name for name, passed in outcome.items() if not passed]
    if failed:
        raise spice.SimulationError(f"fitted cases failed: {', '.join(failed)}")
    return found


def figure_values(found):
    """The fitted cases' figures by name; each must be written once and be finite."""
    values = {}
    for name, value in found:
        if name in values:
            raise measure.MeasurementError(f"{name} was written twice")
        if not math.isfinite(value):
            raise measure.MeasurementError(f"{name} = {value} is not finite")
        values[name] = value
    return values


def fitted_figures(found):
    """coldstart_us, the worse of the two references, and relock_us from the fitted cases' figures."""
    values = figure_values(found)
    for name in FIT_FIGURES:
        if name in values and not values[name] > 0:
            raise measure.MeasurementError(f"{name} = {values[name]} is not a positive time")
    missing = [name for name in FIT_FIGURES if name not in values]
    if missing:
        raise measure.MeasurementError(f"the fitted cases wrote no {', '.join(missing)}")
    return {"coldstart_us": max(values["coldstart_250_us"], values["coldstart_312_us"]),
            "coldstart_250_us": values["coldstart_250_us"], "coldstart_312_us": values["coldstart_312_us"],
            "relock_us": values["relock_us"]}


def locked_codes(found, prefix):
    """Band, pump and resistor codes that a fitted cold start locked on, from its figures."""
    values = figure_values(found)
    fields = [f"{prefix}_{field}" for field in ("band", "icp", "rs")]
    missing = [name for name in fields if name not in values]
    if missing:
        raise measure.MeasurementError(f"the fitted cold start wrote no {', '.join(missing)}")
    band, icp, rs = (values[name] for name in fields)
    if any(code != int(code) for code in (band, icp, rs)) or not (0 <= band <= 15 and 1 <= icp <= 31
                                                                    and 0 <= rs < len(codes.R_FACTORS)):
        raise measure.MeasurementError(f"the fitted cold start locked on codes out of range: band {band}, "
                                       f"pump {icp}, resistor {rs}")
    return int(band), int(icp), int(rs)


def flag_figures(found):
    """flag_error_ps, the largest of the fitted cases' flag errors, and flag_latency, the worse of the two
    disturbances, with each case's figure."""
    values = figure_values(found)
    missing = [name for name in FLAG_ERRORS + FLAG_LATENCIES if name not in values]
    if missing:
        raise measure.MeasurementError(f"the fitted cases wrote no {', '.join(missing)}")
    for name in FLAG_ERRORS:
        if values[name] < 0:
            raise measure.MeasurementError(f"{name} = {values[name]} is negative")
    for name in FLAG_LATENCIES:
        if values[name] < 1 or values[name] != int(values[name]):
            raise measure.MeasurementError(f"{name} = {values[name]} is not a count of comparisons")
    cases = {name: values[name] for name in FLAG_ERRORS + FLAG_LATENCIES}
    return {"flag_error_ps": max(values[name] for name in FLAG_ERRORS),
            "flag_latency": max(values[name] for name in FLAG_LATENCIES), **cases}


def rtl_waits(text):
    """The logic's waits in ns (WAKE_NS, C1_NS) from the text of rtl/pll_ctrl.sv."""
    waits = {}
    for name in WAITS:
        found = re.findall(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)\s*,", text, re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasurementError(f"pll_ctrl sets {name} {len(found)} times, not once as an integer")
        waits[name] = int(found[0])
    if not all(waits[name] > 0 for name in WAITS):
        raise measure.MeasurementError(f"the waits {waits} are not all positive")
    return waits


def wait_cycles(nanoseconds, fref):
    """Reference cycles that the logic counts for a wait, as it scales its waits with the reference code."""
    # A wait of a whole number of cycles must not round up past it through the float product.
    return math.ceil(nanoseconds * 1e-9 * gen_trim.REFERENCE_HZ[reference_code(fref)] - 1e-9)


def check_waits(found, waits):
    """Each fitted cold start's wake and C1 precharge against the logic's WAKE_NS and C1_NS at its
    reference, within a cycle; the precharge is what is left of C1_NS after the wake, and at least the
    preset's settling (PRESET_SETTLE_NS)."""
    values = figure_values(found)
    counts = {}
    for prefix, fref in WAIT_REFERENCES.items():
        expected = {f"{prefix}_wake_cycles": wait_cycles(waits["WAKE_NS"], fref),
                    f"{prefix}_precharge_cycles": max(wait_cycles(max(waits["C1_NS"] - waits["WAKE_NS"], 0), fref),
                                                      wait_cycles(waits["PRESET_SETTLE_NS"], fref))}
        present = [name for name in expected if name in values]
        if not present:
            continue
        if len(present) < len(expected):
            raise measure.MeasurementError(f"the fitted cold start at {fref / 1e6:.1f} MHz wrote {present} alone")
        for name, cycles in expected.items():
            if abs(values[name] - cycles) > 1:
                raise measure.MeasurementError(f"{name} = {values[name]:g}, where WAKE_NS {waits['WAKE_NS']} and "
                                               f"C1_NS {waits['C1_NS']} give {cycles} at {fref / 1e6:.1f} MHz")
            counts[name] = values[name]
    if not counts:
        raise measure.MeasurementError("the fitted cases wrote no wait counts")
    return counts


def standby_figures(env, folder):
    """C1's droop and vctrl's drift with hold set, and the step of the held level at release after the longest
    refresh interval, from the standby bench's runs at the corner (schematic)."""
    found = standby.figures(env, folder)
    missing = [name for name in STANDBY_FIGURES if name not in found]
    if missing:
        raise measure.MeasurementError(f"the standby bench gave no {', '.join(missing)}")
    return {name: found[name] for name in STANDBY_FIGURES}


def write_standby(path, figures):
    """The standby figures as JSON for the fitted cases; each must be finite."""
    if set(figures) != set(STANDBY_FIGURES) or not all(math.isfinite(figures[name]) for name in STANDBY_FIGURES):
        raise measure.MeasurementError(f"the standby figures are not {', '.join(STANDBY_FIGURES)}, each finite: "
                                       f"{figures}")
    pathlib.Path(path).write_text(json.dumps({name: float(figures[name]) for name in STANDBY_FIGURES}, indent=1))


def fit_model(env, folder, ring, cases, taps, params, lean=False):
    """Fit the edge model from this bench's own runs at the corner; returns the fit file and its CPU.

    A lean fit, for the loop bench, leaves out the ring at the lock point, which lies between two taps,
    and the pump at the window's middle, which lies between the tracking ends.
    """
    res_scale, cap_scale = env["res_scale"], env["cap_scale"]
    before = spice.child_cpu_seconds()

    # ring at each chosen band's lock point and tracking ends, beside the taps and the search's points
    # The first up pulse of an acquisition lasts about a reference period on C2 alone and takes vctrl far
    # past the upper tap, so the table reaches the tracking ends, beyond which the model holds the end values.
    log("fit: ring at each chosen band's " + ("" if lean else "lock point and ") + "tracking ends")
    levels_v = (params["vtrack_lo"], params["vtrack_hi"]) if lean else (None, params["vtrack_lo"], params["vtrack_hi"])
    points = [(state["band"], state["vlock"] if vctrl is None else vctrl) for state in cases.values()
              for vctrl in levels_v]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda point: ring.frequency(*point), points))
    ring_table, borrowed = fit.ring_points([(band, vctrl, f) for (band, vctrl), f in ring.points.items()])

    # pump up and down currents at the trim's codes
    pump_codes = tuple(sorted({state["icp_code"] for state in cases.values()}))
    levels = pump_levels(params)
    if lean:
        levels.pop("fit_mid")
    log(f"fit: pump codes {pump_codes} at " + ", ".join(f"{v:.3f}" for v in levels.values()) + " V")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = dict(pool.map(lambda item: pump.run_level(env, item[0], item[1], pump_codes), levels.items()))
    pump_table = fit.pump_points({levels[name]: currents for name, currents in runs.items()})

    # passives at the corner, and the file the cases read
    resistors = [params["r_nom"] * factor * res_scale for factor in codes.R_FACTORS]
    c1 = params["c1_nom"] * cap_scale
    c2 = params["c2_nom"] * cap_scale + codes.RING_INPUT_C
    fit_path = folder / "fit.json"
    fit.write_fit(fit_path, env["corner"], env["vdd"], ring_table, borrowed, pump_table, resistors, c1, c2,
                  [taps["lower"], taps["middle"], taps["upper"]],
                  {state["fref"]: {"band": state["band"], "icp": state["icp_code"], "rs": state["rs_code"]}
                   for state in cases.values()})
    spice_cpu = spice.child_cpu_seconds() - before
    log(f"fitted at {env['corner']}: ring bands {sorted(ring_table)} from transistor runs "
        f"(bands {borrowed} measured at the middle tap alone, with the nearest full band's curve), pump codes "
        f"{pump_codes} at three vctrl from pump decks, R, C1 and C2 from the corner's scales, preset taps from "
        "the taps deck. Nominal and not fitted: the detector window (tt's inwin_window), the tap resistance, "
        "the block delays and the ring's supply gain")
    return fit_path, spice_cpu


def fit_and_run_logic(env, folder, ring, cases, taps, params):
    """Fit the edge model from this bench's own runs at the corner, and run the logic against it."""
    before = spice.child_cpu_seconds()
    waits = rtl_waits((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    fit_path, spice_cpu = fit_model(env, folder, ring, cases, taps, params)

    # read C1's droop, vctrl's drift and the release step from the standby bench's runs
    log("fit: filter in standby from the standby bench's decks")
    try:
        held = standby_figures(env, folder)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(f"the standby runs gave no figures: {exc}") from exc
    standby_path = folder / "standby.json"
    write_standby(standby_path, held)
    spice_cpu = spice.child_cpu_seconds() - before
    log(f"fit: C1 droops {held['droop_mv_per_us'] * 1e3:+.3f} mV/ms and vctrl drifts "
        f"{held['vctrl_drift_mv_per_us']:+.3f} mV/us with hold set, and the held level steps "
        f"{held['release_step_mv']:+.4f} mV at release after the longest refresh interval (standby decks, "
        "schematic)")

    # the logic in cocotb against the fitted model
    log("fit: pll_ctrl in cocotb against the fitted model: cold start at 250 and 312.5 MHz, a standby with one "
        "refresh, a write of BAND, ICP and RSEL in lock in manual mode, and in lock a reference edge a quarter "
        "period early and a reference step of 300 ps")
    found = run_fitted_logic(folder, fit_path, MODEL_CASES, {"MODEL_STANDBY": str(standby_path.resolve())})
    figures = fitted_figures(found)
    counts = check_waits(found, waits)
    flags = flag_figures(found)
    log(f"cold start and relock run on pll_ctrl's own waits: WAKE_NS {waits['WAKE_NS']} and C1_NS "
        f"{waits['C1_NS']}, " + ", ".join(f"{name} {value:g}" for name, value in counts.items()))
    log("coldstart_us and relock_us come from the model with the logic's RTL. Measured at the corner: the ring "
        "and pump tables, R, C1, C2 and the taps (model bench decks), C1's droop and the step at hold release "
        "after the longest refresh interval, vctrl's drift included (standby decks). The model applies that "
        "step at every release of hold, which overstates it after a short hold. Nominal: the detector window, "
        "the tap resistance, the block delays and the ring's supply gain")
    log("flag errors (model with the logic's RTL), the largest phase error at a reference or fb edge while the "
        "lock flag was high: " + ", ".join(f"{name} {flags[name]:.2f}" for name in FLAG_ERRORS))
    log("flag latency (model with the logic's RTL), reference cycles from the first out-of-window comparison, "
        "as 1, to the first with the lock output low: "
        + ", ".join(f"{name} {flags[name]:g}" for name in FLAG_LATENCIES))
    figures.update(flags)
    figures.update({"wake_ns": waits["WAKE_NS"], "c1_ns": waits["C1_NS"], **counts})
    figures["fit_spice_cpu_s"] = spice_cpu
    figures["fit_logic_cpu_s"] = spice.child_cpu_seconds() - before - spice_cpu
    log(f"fit: {spice_cpu:.0f} s of ngspice CPU and {figures['fit_logic_cpu_s']:.0f} s of cocotb CPU")
    return figures


def reach_bands(ring, target, vmid, margin, band=0, bits=(3, 2, 1, 0)):
    """Run the middle point of every band that the logic's search can visit.

    Where a trial band is within margin (relative) of the target, its count can land on either side, so
    both branches of the approach are followed. At the end the search counts its band and the band above.
    """
    if not bits:
        ring.frequency(band, vmid)
        if band < 15:
            ring.frequency(band + 1, vmid)
        return
    trial = band | (1 << bits[0])
    relative = ring.frequency(trial, vmid) / target - 1
    if relative <= margin:
        reach_bands(ring, target, vmid, margin, trial, bits[1:])
    if relative > -margin:
        reach_bands(ring, target, vmid, margin, band, bits[1:])


def calibrate(env, folder, params, names):
    """Preset taps, band search, gain counts and the logic's trim at the corner for the named cases."""
    res_scale, cap_scale = env["res_scale"], env["cap_scale"]
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    sensed = folder / "vco_sensed.sp"
    sensed.write_text(tail.sensed_ring(netlist_text))

    # solve the preset taps at the corner
    taps = tap_voltages(spice.run_deck(taps_deck(env), "taps", folder))
    volts = [taps["lower"], taps["middle"], taps["upper"]]
    log("preset taps with hold set: " + ", ".join(f"{tap} {value:.4f} V" for tap, value in taps.items()))

    # search the band at the middle tap and run the ring at the quarter taps, both ends at once
    ring = Ring(env, folder, sensed)

    def tune(case):
        f_out, fref = CASES[case]
        band = search_band(ring, f_out, taps["middle"])
        reach_bands(ring, f_out, taps["middle"], REACH_COUNTS / BAND_WINDOW)
        freqs = [ring.frequency(band, v) for v in volts]
        vlock, gain = tuning_fit(volts, freqs, f_out)
        return case, {"f_out": f_out, "fref": fref, "band": band, "freqs": freqs, "vlock": vlock, "gain": gain,
                      "difference": count_difference(freqs[0], freqs[2], fref)}

    log("band search at the middle tap and gain counts at the quarter taps")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cases = dict(pool.map(tune, names))

    # take the codes from the logic's trim, and the loop from the linear model at the corner
    image = build_trim(folder)
    for case, state in cases.items():
        state["fref_code"] = reference_code(state["fref"])
        state["rs_code"], state["icp_code"] = run_trim(image, state["difference"], state["fref_code"])
        state["bw"], state["pm"] = corner_loop(state["gain"], state["fref"], state["rs_code"], state["icp_code"],
                                               params, res_scale, cap_scale)
        log(f"{state['f_out'] / 1e9:.1f} GHz at {state['fref'] / 1e6:.1f} MHz: band {state['band']}, "
            f"D {state['difference']}, trim resistor {state['rs_code']}, pump {state['icp_code']}; "
            f"lock at {state['vlock']:.4f} V, local gain {state['gain'] / 1e9:.3f} GHz/V; "
            f"bw {state['bw'] / 1e6:.2f} MHz, phase margin {state['pm']:.1f} deg")
    return taps, ring, cases, sensed


def loop_main(env, folder, params):
    """The loop bench: calibrate at the bench's reference, fit the model, then the two loop runs."""
    fref = env["fref_mhz"] * 1e6
    matching = [case for case, (_, case_fref) in CASES.items() if abs(case_fref - fref) <= 1e-6 * fref]
    if len(matching) != 1:
        raise spice.SimulationError(f"no output case runs at a {fref / 1e6:.3f} MHz reference")
    case = matching[0]
    log(f"loop bench at {env['corner']}: {env['vdd']} V, {env['temp']} C, reference {fref / 1e6:.1f} MHz")
    before = spice.child_cpu_seconds()
    taps, ring, cases, _ = calibrate(env, folder, params, [case])
    fit_path, _ = fit_model(env, folder, ring, cases, taps, params, lean=True)

    # take the codes that the logic locks on against the fitted model
    selected, prefix = LOOP_CASES[case]
    log(f"fit: pll_ctrl in cocotb against the fitted model, {selected}")
    band, icp_code, rs_code = locked_codes(run_fitted_logic(folder, fit_path, [selected]), prefix)
    state = cases[case]

    # run the ring at the band that the logic chose, where the bench's search left too few points
    points = sorted((v, f) for (b, v), f in ring.points.items() if b == band)
    if len(points) < 3:
        for vctrl in (state["vlock"], params["vtrack_lo"], params["vtrack_hi"], taps["lower"], taps["upper"]):
            ring.frequency(band, vctrl)
        points = sorted((v, f) for (b, v), f in ring.points.items() if b == band)
    log(f"the logic locked on band {band}, pump code {icp_code}, resistor code {rs_code}; the bench's search "
        f"and trim gave band {state['band']}, pump code {state['icp_code']}, resistor code {state['rs_code']}")
    setup_cpu = spice.child_cpu_seconds() - before

    figures = loop.two_runs(env, folder, params, fit_path, fref, band, icp_code, rs_code, points)
    figures.update({"band": band, "icp_code": icp_code, "rs_code": rs_code, "setup_cpu_s": setup_cpu,
                    "bench_cpu_s": spice.child_cpu_seconds() - before})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="model bench")
    parser.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"), help="plot phase noise by source from a run")
    parser.add_argument("--loop", action="store_true", help="go on to the loop's settling and transistor runs")
    args = parser.parse_args()
    if args.plot:
        plot_phase_noise(*args.plot)
        return

    env = spice.corner_from_env()
    folder = pathlib.Path(env["dir"])
    params = spice.read_params(ROOT / "spice/params.sp")
    if args.loop:
        loop_main(env, folder, params)
        return
    res_scale, cap_scale = env["res_scale"], env["cap_scale"]
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    log(f"model bench at {env['corner']}: {env['vdd']} V, {env['temp']} C")
    taps, ring, cases, sensed = calibrate(env, folder, params, list(CASES))
    bw_worst, pm_worst = worst_loop({case: (s["bw"] / 1e6, s["pm"]) for case, s in cases.items()})
    log("bw and pm come from the linear model (model/linear.py) on the schematic's local ring gain at lock, "
        "with the logic's trim codes (rtl/trim.sv in Icarus) and the corner's R, C and pump unit current")

    # fit the edge model and run the logic against it
    logic_figures = fit_and_run_logic(env, folder, ring, cases, taps, params)

    # carry the jitter case's band, codes and gain into the noise estimate
    jitter_from = spice.child_cpu_seconds()
    jitter_case = cases[JITTER_CASE]
    f_out, fref = jitter_case["f_out"], jitter_case["fref"]
    band, vlock, kvco = jitter_case["band"], jitter_case["vlock"], jitter_case["gain"]
    rs_code, icp_code = jitter_case["rs_code"], jitter_case["icp_code"]
    r = params["r_nom"] * codes.R_FACTORS[rs_code] * res_scale
    c1 = params["c1_nom"] * cap_scale
    c2 = params["c2_nom"] * cap_scale + codes.RING_INPUT_C
    icp = icp_code * params["i_unit"] / res_scale
    log(f"jitter at {f_out / 1e9:.1f} GHz and {fref / 1e6:.1f} MHz")

    # take the tail current's noise at the balanced point
    grid = noise.offsets()
    f_grid, first, _, currents = tail.run_tail_noise(env, folder, band, vlock, (grid[0], grid[-1], 10),
                                                     name="tail")
    i_tail = currents[0]
    stage = stage_devices(netlist_text)

    # run the kicked and unkicked ring, and the ring with its tails perturbed
    period_guess = 1 / f_out
    kicks = [KICK_START + k * (KICK_SPACING + 1 / KICKS) * period_guess for k in range(KICKS)]
    stop = kicks[-1] + KICK_TAIL * period_guess
    bias_node = load_bias_node(netlist_text)
    if bias_node != LOAD_BIAS:
        raise spice.SimulationError(f"the ring decks read the load bias at xvco.{LOAD_BIAS}, not xvco.{bias_node}")
    saves = ISF_SAVES
    names = ["op", "on", "an", "ap", "bn", "bp", "ck", "ck2", "tail", "bias"]
    runs = {
        "isf_free": dict(stop=stop),
        "isf_kicked": dict(stop=stop, kicks=kicks),
        "tail_own": dict(stop=PERTURBED_RUN, inject={t: PERTURBATION * i_tail for t in
                                                     ("xvco.t1", "xvco.t2", "xvco.t3")}),
        "tail_shared": dict(stop=PERTURBED_RUN, inject={"ivco": PERTURBATION * params["i_bias"]}),
    }
    log(f"ring at the lock point: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC against an unkicked run, "
        "and the tail perturbed")

    def run(name):
        spice.run_deck(ring_deck(env, sensed, band, vlock, name=name, saves=saves, **runs[name]), name, folder)
        return name, spice.read_wrdata(folder / f"{name}.dat", names)

    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = dict(pool.map(run, runs))
    free, kicked = waves["isf_free"], waves["isf_kicked"]

    # extract the impulse sensitivity from the edge shifts
    def both_edges(wave):
        difference = wave["op"] - wave["on"]
        return np.sort(np.concatenate([measure.crossings(wave["time"], difference, 0.0, "rise"),
                                       measure.crossings(wave["time"], difference, 0.0, "fall")]))

    free_edges = both_edges(free)
    rises = measure.crossings(free["time"], free["an"] - free["ap"], 0.0, "rise")
    period = float(np.median(np.diff(rises[rises > SETTLE])))
    f0 = 1 / period
    node_rises = measure.crossings(kicked["time"], kicked["an"] - kicked["ap"], 0.0, "rise")
    phases, gamma = noise.isf_from_edges(kicks, free_edges, both_edges(kicked), node_rises, period, KICK_CHARGE)
    gamma_rms, gamma_dc = noise.isf_statistics(phases, gamma)
    log(f"ring at {f0 / 1e9:.4f} GHz; sensitivity rms {gamma_rms * 1e-15:.4f}, "
        f"mean {gamma_dc * 1e-15:+.4f} rad/fC")

    # solve the frequency's sensitivity to tail current and load bias
    def operating(wave):
        edges = output_edges(wave, PERTURBED_FROM)
        return ((edges.size - 1) / (edges[-1] - edges[0]), mean_level(wave, "tail", PERTURBED_FROM),
                mean_level(wave, "bias", PERTURBED_FROM))

    early = {k: v[free["time"] <= PERTURBED_RUN] for k, v in free.items()}
    base = operating(early)
    per_current, per_volt = frequency_sensitivities(base, [operating(waves["tail_own"]),
                                                           operating(waves["tail_shared"])])
    log(f"tail {base[1] * 1e6:.1f} uA and load bias {base[2]:.4f} V in the cycle; df/f is {per_current:+.3f} "
        f"of dI/I and {per_volt:+.3f} per volt of {bias_node}")

    # carry the tail and bias path through the ring's frequency at the balanced point
    # This noise varies slowly against the cycle, so .noise of the relative frequency, formed from the
    # three tail currents and the load bias with the sensitivities above, gives it with every
    # correlation. A device whose share is under SLOW_NOISE_SHARE at the lowest offset is left to the
    # node currents below, and the stage devices are counted there alone, so no device counts twice.
    spice.run_deck(frequency_noise_deck(env, sensed, band, vlock, bias_node, per_current, per_volt, i_tail,
                                        "frequency"), "frequency", folder)
    frequency_vectors = tail.read_noise_raw(folder / "frequency.raw")
    by_device = tail.device_noise(frequency_vectors)
    low_total = total_power(by_device)[0]
    slow = {d: p for d, p in by_device.items()
            if d not in stage and d.rsplit(".", 1)[-1] != "rset" and p[0] >= SLOW_NOISE_SHARE * low_total}
    frequency_noise = np.interp(grid, frequency_vectors["frequency"], total_power(slow))
    phase_tail = noise.frequency_noise_to_phase(grid, frequency_noise, f_out)

    # weigh the stage devices' noise at states of the cycle by the impulse sensitivity
    # The six outputs are held at the unkicked run's voltages at each state, and the noise current into
    # one output is read from .noise. Nodes are added in power, so correlation between nodes is left out.
    state_phases, states = states_of_cycle(free, STATES, SETTLE)
    raws = [f"clamp_{k}.raw" for k in range(STATES)]
    spice.run_deck(clamp_deck(env, sensed, band, vlock, states, "clamp"), "clamp", folder)
    white, excess = [], []
    for raw in raws:
        vectors = tail.read_noise_raw(folder / raw)
        devices = tail.device_noise(vectors)
        f_clamp = vectors["frequency"]
        ring_part = total_power(devices, [d for d in devices if d not in slow and d.rsplit(".", 1)[-1] != "rset"])
        white.append(float(tail.interpolate_log(f0, f_clamp, ring_part)))
        floor = float(tail.interpolate_log(grid[-1], f_clamp, ring_part))
        excess.append(np.clip(tail.interpolate_log(grid, f_clamp, ring_part) - floor, 0, None))
    gamma_states = noise.periodic_interp(phases, gamma, state_phases)
    phase_ring = noise.node_phase_noise(grid, gamma_states, np.array(white), np.array(excess))

    # measure the detector's threshold, the pump's on-time and the edge slopes in lock
    log("detector, pump and filter in lock")
    threshold_log = spice.run_deck(threshold_deck(env), "threshold", folder)
    threshold = spice.meas_values(threshold_log).get("threshold")
    if threshold is None:
        raise measure.MeasurementError("the detector buffer's threshold was not found")
    settings = {"fref": fref, "icp_code": icp_code, "rs_code": rs_code, "vctrl": vlock}
    spice.run_deck(lock_deck(env, settings, LOCK_STOP / fref, "lock"), "lock", folder)
    wave = spice.read_wrdata(folder / "lock.dat", ["ref", "fb", "up", "dn", "rb1", "rb2", "fb1", "fb2"])
    later = wave["time"] > LOCK_JUDGED_FROM / fref
    half = env["vdd"] / 2
    on_time = float(np.mean(np.concatenate([pulse_widths(wave["time"][later], wave["up"][later], half),
                                            pulse_widths(wave["time"][later], wave["dn"][later], half)])))
    slopes = {node: float(np.mean(edge_slope(wave["time"][later], wave[node][later], half, edge)))
              for node, edge in (("rb1", "fall"), ("rb2", "rise"), ("fb1", "fall"), ("fb2", "rise"))}
    log(f"pump on {on_time * 1e12:.1f} ps a cycle in lock; buffer slopes "
        + ", ".join(f"{n} {s * 1e-9:.1f}" for n, s in slopes.items()) + " V/ns")

    # take the filter, pump and edge noise
    # The pump's noise is weighted by its on-time, which holds for white noise and overstates slow noise.
    # Edge noise is the buffer's voltage noise over its slope, with the wideband part sampled once a cycle.
    slopes["ck"] = float(np.mean(edge_slope(free["time"], free["ck"], half, "rise")[4:]))
    slopes["ck2"] = float(np.mean(edge_slope(free["time"], free["ck2"], half, "rise")[2:]))
    lock_raws = [f"lock_noise_{k}.raw" for k in range(8)]
    # Each noise analysis solves its own operating point, which takes about 600 iterations of gmin
    # stepping from scratch, so the deck starts every one from the solution of a single op run.
    noise_text = lock_noise_deck(env, settings, threshold, WIDEBAND_TOP, "lock_noise")
    voltages = nodeset.operating_point(noise_text, "lock_op", folder)
    spice.run_deck(nodeset.with_nodeset(noise_text, voltages), "lock_noise", folder)
    filter_vectors = tail.read_noise_raw(folder / lock_raws[0])
    pump_vectors = tail.read_noise_raw(folder / lock_raws[1])
    s_filter = np.interp(grid, filter_vectors["frequency"], filter_vectors["onoise_spectrum"] ** 2)
    s_pump = on_time * fref * np.interp(grid, pump_vectors["frequency"], pump_vectors["onoise_spectrum"] ** 2)
    timing = np.zeros_like(grid)
    for raw, node in zip(lock_raws[2:], ("rb1", "fb1", "rb2", "fb2", "ck", "ck2")):
        vectors = tail.read_noise_raw(folder / raw)
        f_edge, density = vectors["frequency"], vectors["onoise_spectrum"] ** 2
        wide = f_edge >= grid[-1]
        timing += noise.sampled_timing_noise(grid, tail.interpolate_log(grid, f_edge, density),
                                             noise.integrate(f_edge[wide], density[wide]), slopes[node], fref)

    # shape every source by the loop and integrate
    shapes = noise.loop_shapes(grid, icp, r, c1, c2, kvco, DIVIDE, fref)
    ring_gain = np.abs(shapes["ring"]) ** 2
    sources = {
        "ring": phase_ring * ring_gain,
        "tail": phase_tail * ring_gain,
        "filter": s_filter * np.abs(shapes["control"]) ** 2,
        "pump": s_pump * np.abs(shapes["pump"]) ** 2,
        "ref": noise.timing_to_output_phase(grid, timing, f_out, shapes["reference"], DIVIDE),
    }
    locked = sum(sources.values())
    free_ring = phase_ring + phase_tail
    jitter = {name: noise.rms_jitter(grid, density, f_out) for name, density in sources.items()}
    total = noise.rms_jitter(grid, locked, f_out)

    # write the table for the plot
    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", "locked", "free_ring", *sources])
        for k, f in enumerate(grid):
            writer.writerow([f"{f:.6e}", f"{locked[k]:.6e}", f"{free_ring[k]:.6e}",
                             *(f"{sources[name][k]:.6e}" for name in sources)])

    # report
    log("rj is an estimate from simulated sensitivities (ring impulse sensitivity, tail perturbations) and "
        ".noise device noise at operating points, not a measured or transient-noise jitter")
    figures = {
        "rj_ps": total * 1e12,
        **{f"rj_{name}_ps": value * 1e12 for name, value in jitter.items()},
        "pn_1mhz_dbc": float(noise.ssb_dbc(np.interp(1e6, grid, locked))),
        "pn_free_1mhz_dbc": float(noise.ssb_dbc(np.interp(1e6, grid, free_ring))),
        "pn_free_ring_1mhz_dbc": float(noise.ssb_dbc(np.interp(1e6, grid, phase_ring))),
        "pn_free_tail_1mhz_dbc": float(noise.ssb_dbc(np.interp(1e6, grid, phase_tail))),
        "isf_rms_rad_per_fc": gamma_rms * 1e-15,
        "isf_dc_rad_per_fc": gamma_dc * 1e-15,
        "tail_rel_1mhz": math.sqrt(float(tail.interpolate_log(1e6, f_grid, total_power(first)))) / i_tail,
        "df_per_tail": per_current,
        "df_per_bias_v": per_volt,
        "pump_on_ps": on_time * 1e12,
    }
    for case, state in cases.items():
        figures.update({
            f"band_{case}": state["band"],
            f"vctrl_lock_v_{case}": state["vlock"],
            f"kvco_local_ghz_per_v_{case}": state["gain"] / 1e9,
            f"count_difference_{case}": state["difference"],
            f"rs_code_{case}": state["rs_code"],
            f"icp_code_{case}": state["icp_code"],
            f"bw_mhz_{case}": state["bw"] / 1e6,
            f"pm_deg_{case}": state["pm"],
        })
    figures.update({f"tap_{tap}_v": value for tap, value in taps.items()})
    figures["bw_mhz"] = bw_worst
    figures["pm_deg"] = pm_worst
    figures.update(logic_figures)
    figures["jitter_cpu_s"] = spice.child_cpu_seconds() - jitter_from
    figures["bench_cpu_s"] = spice.child_cpu_seconds()
    log(f"model bench: {figures['bench_cpu_s']:.0f} s of simulator CPU, of which {figures['jitter_cpu_s']:.0f} s "
        "in the jitter decks")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def plot_phase_noise(table, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise measure.MeasurementError(f"{table} holds no rows")
    f = np.array([float(row["offset_hz"]) for row in rows])
    labels = {"locked": "locked output", "free_ring": "free ring", "ring": "ring stages", "tail": "tail and bias",
              "filter": "loop filter", "pump": "pump and bias", "ref": "buffers and divider"}
    styles = {"locked": {"color": "black", "linewidth": 2}, "free_ring": {"linestyle": "--"}}
    figure, axes = plt.subplots(figsize=(6, 4))
    for key, label in labels.items():
        values = noise.ssb_dbc(np.array([float(row[key]) for row in rows]))
        axes.semilogx(f, values, label=label, **styles.get(key, {}))
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at 5.0 GHz, tt\nmodel estimate from schematic .noise and ISF", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


if __name__ == "__main__":
    main()

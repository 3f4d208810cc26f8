"""Closed-loop lock bench"""
import csv
import math
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, loads, measure, spice  # noqa: E402
from model import linear  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DIVIDE = 16
# The closed run is a phase step of 100 ns after release at either reference (31 cycles at 312.5 MHz,
# 25 at 250 MHz), since the trim holds the loop's bandwidth and so its settling time, and the last ten
# cycles are judged.
STEP_RESPONSE = 100e-9
JUDGED_CYCLES = 10
PRESET_ERROR = 200e-12
OPEN_PASSES = 3
OPEN_TOLERANCE = 5e-4
MINIMUM_PRESET_ERROR = 100e-12
MAX_STEP = 4e-12
RING_RELEASE = 100e-12
EDGE = 20e-12
RING_SETTLE = 3e-9
RING_PAIRS = 2
RING_STOP = 5.0e-9

# The ring runs from its operating point, so the divider and detector are released 2 ns in. The open
# pass ends after the divider's first edge, which comes about a reference period after the release.
CORE_RELEASE = 2e-9
OPEN_SPAN = 1.3
WAVES = ["ref", "fb", "vctrl", "idd", "out"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class CpuMeter:
    """CPU seconds of the simulations that each step of the bench runs."""

    def __init__(self):
        self.steps = {}

    def run(self, step, text, name, folder, **kwargs):
        before = child_cpu_seconds()
        try:
            return spice.run_deck(text, name, folder, **kwargs)
        finally:
            self.steps[step] = self.steps.get(step, 0.0) + child_cpu_seconds() - before

    def total(self):
        return sum(self.steps.values())


def ring_deck(env, band, vctrl, stop, name, step):
    bits = codes.band_sources(band)
    return f"""Ring at band {band} and vctrl {vctrl:.4f} V
{chr(10).join(spice.includes(env))}

* supply and controls
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vwake wake 0 0
Vpd pd 0 0
Vrstn rstn 0 pwl(0 0 {RING_RELEASE:.4e} 0 {RING_RELEASE + EDGE:.4e} {{vdd}})
{bits}
Vset vset 0 {vctrl}
Rset vset vctrl 10k

* bias with the pump and filter mirrors as loads
Xbias vdd 0 pd icp ivco ipre bias
Nmcp icp icp vdd vdd pmos_lvt nfin=2 asej={{ja(2)}} adej={{ja(2)}} psej={{jp(2)}} pdej={{jp(2)}}
Nmpre ipre ipre vdd vdd pmos_lvt nfin=2 asej={{ja(2)}} adej={{ja(2)}} psej={{jp(2)}} pdej={{jp(2)}}

* ring, converter and its loads, div2 loaded by div8's clock input (bench/loads.py)
Xvco vdd 0 vctrl ivco {codes.BAND_PORTS} en wake op on vco
Xd2s vdd 0 op on en ck d2s
Xdiv2 vdd 0 ck rstn ck2 div2
{chr(10).join(loads.divider_input("ck2", "l8"))}
Xbuf vdd 0 ck en clk_out outbuf
Cload clk_out 0 20f

* Start from the operating point with the ring unbalanced at its ports and the divider in reset. A ring
* woken by en slows by 0.2% over the next 40 ns while its swing reference (60 ns at tt) recovers, which
* a running ring in lock never sees. The shunts let the operating point converge at ff.
.ic v(op)={{vdd-0.04}} v(on)={{vdd-0.28}}
.options method=gear rshunt=1e10
.tran 1p {stop:.4e} 0 {step:.4e}
.control
save v(ck)
run
wrdata {name}.dat v(ck)
.endc
.end
"""


class Ring:
    """Frequency of the ring at a band and control voltage, each point simulated once."""

    def __init__(self, env, folder, step, meter=None):
        self.env = env
        self.folder = folder
        self.step = step
        self.meter = meter or CpuMeter()
        self.points = {}

    def frequency(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.points:
            name = f"ring_b{band}_v{round(vctrl * 1000)}"
            self.meter.run("ring", ring_deck(self.env, band, vctrl, RING_STOP, name, self.step), name, self.folder)
            wave = spice.read_wrdata(pathlib.Path(self.folder) / f"{name}.dat", ["ck"])
            self.points[key] = ring_frequency(wave["time"], wave["ck"], self.env["vdd"] / 2)
            log(f"  band {band:2d} at {vctrl:.3f} V: {self.points[key] / 1e9:.4f} GHz")
        return self.points[key]


def ring_frequency(time, clock, level):
    """Mean frequency over whole pairs of periods once the ring has woken, since the divider's load makes
    alternate periods differ."""
    edges = measure.crossings(time, clock, level, "rise")
    edges = edges[edges > RING_SETTLE]
    pairs = (edges.size - 1) // 2
    if pairs < RING_PAIRS:
        raise measure.MeasurementError(f"{edges.size} rising edges after {RING_SETTLE * 1e9:.1f} ns, "
                                       f"fewer than {2 * RING_PAIRS + 1}")
    return 2 * pairs / (edges[2 * pairs] - edges[0])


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


def preset_voltage(ring, band, target, volts):
    """Control voltage at which the band meets the target, from a quadratic through three points."""
    freqs = [ring.frequency(band, v) for v in volts]
    poly = np.polyfit(volts, freqs, 2)
    poly[-1] -= target
    roots = [r.real for r in np.roots(poly) if abs(r.imag) < 1e-9 and volts[0] - 0.1 <= r.real <= volts[-1] + 0.1]
    if not roots:
        raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:.3f} GHz near the window")
    return min(roots, key=lambda r: abs(r - volts[1]))


def corner_loop(gain, fref, rs_code, icp_code, params, res_scale, cap_scale):
    """Unity-gain frequency and phase margin of the chosen codes with the corner's R, C and unit current."""
    r = params["r_nom"] * codes.R_FACTORS[rs_code] * res_scale
    c1 = params["c1_nom"] * cap_scale
    c2 = params["c2_nom"] * cap_scale + codes.RING_INPUT_C
    icp = icp_code * params["i_unit"] / res_scale
    fc = linear.unity_gain_frequency(icp, r, c1, c2, gain, DIVIDE, fref)
    pm = linear.phase_margin(icp, r, c1, c2, gain, DIVIDE, fref)
    return fc, pm


def core_deck(env, settings, stop, ref_delay, release, closed):
    """Whole transistor core from preset codes and control voltage, with the loop closed or held open."""
    period = 1.0 / settings["fref"]
    levels = {"en": 1, "wake": 0, "oen": 1, "pd": 0, "hold": 0, "pre0": 0, "pre1": 0}
    ramps = {"rstn": release}
    if closed:
        ramps["pen"] = release
    else:
        levels["pen"] = 0
    for unit, level in enumerate(codes.band_lines(settings["band"]), start=1):
        levels[f"c{unit}"] = level
    for bit in range(5):
        levels[f"ic{bit}"] = settings["icp_code"] >> bit & 1
    for bit in range(2):
        levels[f"rs{bit}"] = settings["rs_code"] >> bit & 1
    sources = "\n".join(f"V{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items())
    releases = "\n".join(f"V{name} {name} 0 pwl(0 0 {at:.4e} 0 {at + EDGE:.4e} {{vdd}})"
                         for name, at in ramps.items())
    vctrl = settings["vctrl"]
    name = "loop" if closed else "open"
    return f"""Core with the loop {'closed' if closed else 'open'} from preset codes and control voltage
{chr(10).join(spice.includes(env, "spice/pll_core.sp"))}

* supply
Vdd vdd 0 {{vdd}}

* reference through 50 ohm with 40 ps edges, into its route to the detector
Vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.4e} 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
Rref refsrc ref 50
Cref ref 0 10f

* codes from the trim, the ring running, and the divider and detector released together
{sources}
{releases}

* core into the output load
Xcore vdd 0 ref en wake pen oen pd ic0 ic1 ic2 ic3 ic4 rs0 rs1 hold pre0 pre1 rstn {codes.BAND_PORTS}
+ vctrl clk_out fb inwin pll_core
Cout clk_out 0 20f

* Start from the operating point with only the filter preset and the ring unbalanced at its ports, so
* the bias and the pump's gate lines are settled before the first pulse and the ring runs as in lock.
.ic v(vctrl)={vctrl:.4f} v(xcore.xlpf.c1)={vctrl:.4f} v(xcore.op)={{vdd-0.04}} v(xcore.on)={{vdd-0.28}}

.options method=gear rshunt=1e10
.tran 1p {stop:.4e} 0 {settings["step"]:.4e}
.control
save v(ref) v(fb) v(vctrl) i(vdd) v(clk_out)
run
wrdata {name}.dat v(ref) v(fb) v(vctrl) i(vdd) v(clk_out)
.endc
.end
"""


def open_core(env, settings, stop, release, folder, meter, step):
    """Run the core with the loop held open and return its wave."""
    period = 1.0 / settings["fref"]
    meter.run(step, core_deck(env, settings, stop, period / 2, release, False), "open", folder, timeout=3600)
    return spice.read_wrdata(pathlib.Path(folder) / "open.dat", WAVES)


def reference_delay(release, latency, period):
    """Delay of the first reference edge that leads the divider's first edge by the preset error."""
    delay = release + latency - PRESET_ERROR
    while delay - period > release:
        delay -= period
    return delay


def main():
    env = spice.corner_from_env()
    folder = pathlib.Path(env["dir"])
    params = spice.read_params(ROOT / "spice/params.sp")
    fref = env["fref_mhz"] * 1e6
    target = DIVIDE * fref
    vdd = env["vdd"]
    meter = CpuMeter()

    # One maximum step for every deck and both references: at ff and -40 C a 5 ps step stopped a ring
    # deck at 250 MHz with the step cut to 6e-24 s, where 4 ps ran through.
    step = MAX_STEP
    log(f"loop bench at {env['corner']}: {vdd} V, {env['temp']} C, reference {fref / 1e6:.1f} MHz")
    log(f"maximum time step {step * 1e12:.1f} ps, gear integration")

    # find the band and the gain as the trim would
    log("band search and gain at the middle and quarter presets")
    ring = Ring(env, folder, step, meter)
    vmid = params["vwin_mid"]
    quarter = 0.25 * (params["vwin_hi"] - params["vwin_lo"])
    volts = [vmid - quarter, vmid, vmid + quarter]
    band = search_band(ring, target, vmid)
    gain = measure.kvco(ring.frequency(band, volts[0]), ring.frequency(band, volts[2]), volts[0], volts[2])
    vctrl = preset_voltage(ring, band, target, volts)
    log(f"band {band}, Kvco {gain / 1e9:+.3f} GHz/V, preset vctrl {vctrl:.4f} V")

    # pick the codes as the trim would, then predict the loop with the corner's passives and unit current
    rs_code, icp_code, _ = codes.pick_codes(gain, fref, params["r_nom"], params["c1_nom"],
                                            params["c2_nom"] + codes.RING_INPUT_C, params["i_unit"])
    fc, pm = corner_loop(gain, fref, rs_code, icp_code, params, env["res_scale"], env["cap_scale"])
    log(f"codes: resistor {rs_code}, pump {icp_code}; at the corner fc {fc / 1e6:.2f} MHz, "
        f"phase margin {pm:.1f} deg")

    # hold the loop open through the divider's first edge, correcting the preset until the core is on target
    # The closed run starts exactly as the last pass, so the divider latency it gives holds there too. The
    # divider's first edge follows the ring's phase at release, which moves with the preset.
    period = 1.0 / fref
    release = CORE_RELEASE
    settings = {"fref": fref, "band": band, "icp_code": icp_code, "rs_code": rs_code, "vctrl": vctrl, "step": step}
    for passes in range(1, OPEN_PASSES + 1):
        log(f"core with the loop open at {vctrl:.4f} V, pass {passes}")
        wave = open_core(env, settings, release + OPEN_SPAN * period, release, folder, meter, "open")
        f_open = ring_frequency(wave["time"], wave["out"], vdd / 2)
        log(f"open core: {f_open / 1e9:.4f} GHz")
        if abs(f_open - target) <= OPEN_TOLERANCE * target:
            break
        vctrl += (target - f_open) / gain
        settings["vctrl"] = vctrl
    else:
        raise measure.MeasurementError(f"the open core stays {(f_open / target - 1) * 100:+.3f}% off target "
                                       f"after {OPEN_PASSES} passes")
    fb_edges = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size < 1:
        raise measure.MeasurementError("the divider gave no edge with the loop open")
    latency = fb_edges[0] - release
    log(f"divider latency {latency * 1e9:.3f} ns")

    # close the loop from a preset phase error
    ref_delay = reference_delay(release, latency, period)
    stop = release + round(STEP_RESPONSE / period) * period
    log(f"closed loop on transistors for {stop * 1e9:.1f} ns")
    meter.run("loop", core_deck(env, settings, stop, ref_delay, release, True), "loop", folder, timeout=7200)
    log(f"closed loop took {meter.steps['loop']:.0f} s of CPU")

    # measure the phase error cycle by cycle
    wave = spice.read_wrdata(folder / "loop.dat", WAVES)
    fb_edges = measure.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > release]
    ref_edges = measure.crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    if fb_edges.size < JUDGED_CYCLES + 2:
        raise measure.MeasurementError(f"only {fb_edges.size} divider edges: the loop did not run")
    ref_edges = ref_edges[(ref_edges > fb_edges[0] - period / 2) & (ref_edges < fb_edges[-1] + period / 2)]
    errors = measure.phase_errors(ref_edges, fb_edges)
    power = measure.average_power(wave["time"], wave["idd"], vdd, ref_edges[-JUDGED_CYCLES - 1], ref_edges[-1])
    with open(folder / "loop_errors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ref_ns", "error_ps"])
        for edge, error in zip(ref_edges, errors):
            writer.writerow([f"{edge * 1e9:.4f}", f"{error * 1e12:.3f}"])

    # report
    figures = {
        "lock_error_ps": measure.lock_error(errors, JUDGED_CYCLES) * 1e12,
        "power_mw": power * 1e3,
        "initial_error_ps": errors[0] * 1e12,
        "band": band,
        "kvco_ghz_per_v": gain / 1e9,
        "icp_code": icp_code,
        "rs_code": rs_code,
        "fc_mhz": fc / 1e6,
        "pm_deg": pm,
        "f_open_ghz": f_open / 1e9,
        "open_passes": passes,
        "vctrl_preset_v": vctrl,
        "vctrl_end_v": float(wave["vctrl"][-1]),
        "ring_cpu_s": meter.steps.get("ring", 0.0),
        "open_cpu_s": meter.steps.get("open", 0.0),
        "loop_cpu_s": meter.steps["loop"],
        "bench_cpu_s": meter.total(),
    }
    if not all(math.isfinite(value) for value in figures.values()):
        raise measure.MeasurementError("a figure is not finite")
    if abs(figures["initial_error_ps"]) < MINIMUM_PRESET_ERROR * 1e12:
        raise measure.MeasurementError(f"preset phase error {figures['initial_error_ps']:.0f} ps is under "
                                       f"{MINIMUM_PRESET_ERROR * 1e12:.0f} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

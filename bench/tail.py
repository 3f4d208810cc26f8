"""Ring tail noise bench"""
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TAILS = ("t1", "t2", "t3")
OUTPUTS = ("an", "ap", "bn", "bp", "on", "op")
NOISE_PARTS = {"1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal", "shot",
               "flicker"}

# The band only switches capacitors on the ring's nodes, which carry no current at the balanced
# operating point, so the tail's noise does not depend on it.
BAND = 8
OFFSET = 1e6


def log(message):
    print(message, file=sys.stderr, flush=True)


def subckt_lines(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    start = [i for i, line in enumerate(joined) if re.match(rf"^\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise spice.SimulationError(f"netlist holds {len(start)} definitions of subcircuit {name}")
    for stop in range(start[0] + 1, len(joined)):
        if re.match(r"^\.ends\b", joined[stop], re.IGNORECASE):
            return joined[start[0]:stop + 1]
    raise spice.SimulationError(f"subcircuit {name} has no .ends")


def sensed_ring(netlist_text):
    """The ring's subcircuit as vco_sensed, with a meter between each input pair and its tail.

    Ports sense1 to sense3 carry each tail's current as a voltage (1 V per A). The pair is every device
    whose source is a tail node and whose drain is a stage output.
    """
    lines = subckt_lines(netlist_text, "vco")
    header = lines[0].split()
    out = [" ".join(["vco_sensed", *header[2:], "sense1", "sense2", "sense3"]).join([".subckt ", ""])]
    found = {tail: 0 for tail in TAILS}
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "nNmM" and len(words) >= 5:
            drain, source = words[1].lower(), words[3].lower()
            if source in TAILS and drain in OUTPUTS:
                words[3] = source + "_pair"
                found[source] += 1
                line = " ".join(words)
        out.append(line)
    for index, tail in enumerate(TAILS, start=1):
        if found[tail] != 2:
            raise spice.SimulationError(f"ring tail {tail} feeds {found[tail]} pair devices, not 2")
        out.append(f"Vsense{index} {tail}_pair {tail} 0")
        out.append(f"Hsense{index} sense{index} vss Vsense{index} 1")
    out.append(".ends vco_sensed")
    return "\n".join(out) + "\n"


def read_noise_raw(path):
    """Vectors of an ASCII raw file from ngspice's write, by name (the first of repeated names)."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError(f"noise output {path} is missing")
    lines = path.read_text().splitlines()
    if not any(line.startswith("Plotname: Noise Spectral Density") for line in lines):
        raise spice.SimulationError(f"{path}: not the spectrum of a noise run")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + k].split()[1] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError) as exc:
        raise spice.SimulationError(f"{path}: not an ASCII raw file") from exc
    if len(tokens) != points * (count + 1):
        raise spice.SimulationError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    values = np.array([float(t) for t in tokens]).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name.lower(), values[:, index])
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in vectors:
            raise spice.SimulationError(f"{path}: no {needed} vector")
    return vectors


def device_noise(vectors):
    """Output noise power (per hertz) of each device, from the per-device densities of a noise run."""
    devices = {}
    for name, density in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if device.rsplit("_", 1)[-1] in NOISE_PARTS:
            continue
        devices[device] = density ** 2
    if not devices:
        raise spice.SimulationError("the noise run gave no per-device noise")
    total = vectors.get("onoise_spectrum")
    if total is None:
        raise spice.SimulationError("the noise run gave no output spectrum")
    summed = np.sum(list(devices.values()), axis=0)
    if not np.allclose(summed, total ** 2, rtol=1e-3, atol=0):
        raise spice.SimulationError("the per-device noise does not add up to the output noise")
    return devices


def interpolate_log(f, grid, density):
    """Density at f, interpolated in log-log over the grid."""
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(density, 1e-300))))


def ring_setup(band, vctrl, ring="vco_sensed"):
    """Supply, controls, bias and ring at a band and control voltage, the control through r_nom."""
    bits = codes.band_sources(band)
    ports = " sense1 sense2 sense3" if ring == "vco_sensed" else ""
    return f"""* supply and controls
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vwake wake 0 0
Vpd pd 0 0
{bits}
Vset vset 0 {vctrl:.5f} ac 1
Rset vset vctrl {{r_nom*res_scale}}

* bias with the pump and filter mirrors as loads
Xbias vdd 0 pd icp ivco ipre vdd bias
Nmcp icp icp vdd vdd pmos_lvt nfin=2 asej={{ja(2)}} adej={{ja(2)}} psej={{jp(2)}} pdej={{jp(2)}}
Nmpre ipre ipre vdd vdd pmos_lvt nfin=2 asej={{ja(2)}} adej={{ja(2)}} psej={{jp(2)}} pdej={{jp(2)}}

* ring
Xvco vdd 0 vctrl ivco {codes.BAND_PORTS} en wake op on{ports} {ring}
"""


def tail_noise_deck(env, sensed_path, band, vctrl, grid, name):
    """Noise of the first two tails' currents at the ring's balanced operating point."""
    low, high, per_decade = grid
    return spice.deck("tail", env, params={"band": band, "vctrl": float(f"{vctrl:.5f}")},
                      variables={"run": name, "vctrl": f"{vctrl:.5f}", "per_decade": per_decade,
                                 "low": f"{low:.6e}", "high": f"{high:.6e}"},
                      extra=(sensed_path,))


def tail_currents(log_text):
    values = spice.meas_values(log_text)
    currents = [values.get(f"tail{k}") for k in (1, 2, 3)]
    if any(c is None for c in currents):
        raise spice.SimulationError("the operating point did not print the three tail currents")
    if min(currents) <= 0:
        raise spice.SimulationError(f"tail currents {currents} are not all positive")
    return currents


def split_tail_noise(first, second, stage_devices, left_out=("rset",)):
    """Split the first tail's noise power into sources shared by every tail and the tail's own.

    A device whose share in the second tail is under a quarter of its share in the first belongs to
    the first tail alone. Devices in stage_devices and left_out are dropped: they are counted elsewhere.
    """
    shared, own = {}, {}
    for device, power in first.items():
        if device in stage_devices or device.rsplit(".", 1)[-1] in left_out:
            continue
        other = second.get(device)
        if other is None:
            raise spice.SimulationError(f"device {device} is missing from the second tail's noise")
        if np.all(other < 0.25 * np.maximum(power, 1e-300)):
            own[device] = power
        else:
            shared[device] = power
    return shared, own


def run_tail_noise(env, folder, band, vctrl, grid, name="tail"):
    """Per-device noise power of the first and second tails' currents, and the tail currents."""
    folder = pathlib.Path(folder)
    sensed = folder / "vco_sensed.sp"
    sensed.write_text(sensed_ring(pathlib.Path(env["netlist"]).read_text()))
    raws = (f"{name}_1.raw", f"{name}_2.raw")
    log_text = spice.run_deck(tail_noise_deck(env, sensed, band, vctrl, grid, name), name, folder)
    currents = tail_currents(log_text)
    first = read_noise_raw(folder / raws[0])
    second = read_noise_raw(folder / raws[1])
    return first["frequency"], device_noise(first), device_noise(second), currents


def main():
    env = spice.corner_from_env()
    folder = pathlib.Path(env["dir"])
    params = spice.read_params(ROOT / "spice/params.sp")
    vctrl = params["vwin_mid"]
    log(f"tail bench at {env['corner']}: band {BAND}, vctrl {vctrl:.3f} V, .noise of one tail's current")

    # take the first tail's noise at the balanced point
    grid = (OFFSET / 10, OFFSET * 10, 10)
    f, first, second, currents = run_tail_noise(env, folder, BAND, vctrl, grid)
    log("tail currents " + ", ".join(f"{c * 1e6:.1f}" for c in currents) + " uA")
    total = np.sum(list(first.values()), axis=0)
    at_offset = math.sqrt(float(interpolate_log(OFFSET, f, total)))
    shared, own = split_tail_noise(first, second, set())
    shared_total = math.sqrt(float(interpolate_log(OFFSET, f, np.sum(list(shared.values()), axis=0))))
    own_total = math.sqrt(float(interpolate_log(OFFSET, f, np.sum(list(own.values()), axis=0)))) if own else 0.0

    # list the largest sources
    ranked = sorted(first, key=lambda d: -float(interpolate_log(OFFSET, f, first[d])))[:5]
    for device in ranked:
        share = math.sqrt(float(interpolate_log(OFFSET, f, first[device])))
        log(f"  {device}: {share * 1e12:.2f} pA/rtHz at 1 MHz")

    print(f"rel_noise_1mhz = {at_offset / currents[0]:.6g}")
    print(f"current_ua = {currents[0] * 1e6:.6g}")
    print(f"noise_pa_rthz = {at_offset * 1e12:.6g}")
    print(f"shared_rel_1mhz = {shared_total / currents[0]:.6g}")
    print(f"own_rel_1mhz = {own_total / currents[0]:.6g}")
    print(f"cpu_s = {spice.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

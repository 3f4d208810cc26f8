"""Pump current bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import nodeset, spice  # noqa: E402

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


def pulse(rises, falls, vdd):
    """Piecewise-linear logic wave with linear edges of EDGE ns."""
    events = sorted([(t, 0.0, vdd) for t in rises] + [(t, vdd, 0.0) for t in falls])
    points = ["0 0"]
    for t, start, stop in events:
        points += [f"{t}n {start}", f"{t + EDGE}n {stop}"]
    return "PWL(" + " ".join(points) + ")"


def wave_name(level_name, code):
    return f"pump_{level_name}_c{code}.txt"


def deck(env, level_name, level, codes=CODES):
    """Bias, detector and pump at one control voltage, each code in turn."""
    vdd = env["vdd"]
    runs = []
    for code in codes:
        runs += [f"alter Vic{k} dc={vdd * ((code >> k) & 1)}" for k in range(5)]
        runs += ["run", f"wrdata {wave_name(level_name, code)} i(Vc)"]
    lines = [
        f"* pump currents at vctrl = {level} V",
        *spice.includes(env),
        "",
        "* supply, enable and codes",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        f"Ven en 0 {pulse([EN_RISE], [], vdd)}",
        *[f"Vic{k} ic{k} 0 0" for k in range(5)],
        "",
        "* reference through 50 ohm",
        f"Vrs refs 0 {pulse([REF_RISE], [], vdd)}",
        "Rrs refs ref 50",
        "",
        "* feedback through a two-inverter driver",
        f"Vfs fbs 0 {pulse([FB_RESET, FB_SET], [FB_FALL], vdd)}",
        "Nf1p fb1 fbs vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Nf1n fb1 fbs 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Nf2p fb fb1 vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Nf2n fb fb1 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Cfb1 fb1 0 {cw}",
        "Cfb fb 0 {cw}",
        "",
        "* bias, detector and pump into a held control voltage",
        "Xbias vdd 0 pd icp ivco ipre bias",
        f"Varm arm 0 {pulse([EN_RISE], [], vdd)}",
        "Xpfd vdd 0 ref fb en up upb dn dnb inwin arm pfd",
        "Xcp vdd 0 up upb dn dnb ic0 ic1 ic2 ic3 ic4 icp en vctrl cp",
        f"Vc vctrl 0 {level}",
        "",
        "* load the unused bias outputs as their receivers would",
        "Nlv ivco ivco vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}",
        "Nlp ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}",
        "",
        "* Shunt every node with 10 Gohm, because the fast models at -40 C leave open switch nodes",
        "* without a defined operating point. The shunt adds under 0.1 nA to vctrl.",
        ".options method=trap rshunt=1e10",
        f".tran 1p {STOP}n 0 {MAX_STEP_PS}p",
        "",
        ".control",
        *runs,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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


def main():
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    window = {"lo": params["vwin_lo"], "hi": params["vwin_hi"]}
    track = {"track_lo": params["vtrack_lo"], "track_hi": params["vtrack_hi"]}
    print(f"pump bench at {env['corner']}, vctrl {window['lo']} and {window['hi']} V in the window, "
          f"{track['track_lo']} and {track['track_hi']} V at the tracking ends", file=sys.stderr, flush=True)

    # run the window ends and the tracking ends, two at a time
    table = {}
    levels = {**window, **track}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for level_name, results in pool.map(lambda item: run_level(env, *item), levels.items()):
            table[level_name] = results

    # report each current and the worst mismatch of each range
    for level_name in levels:
        for code in CODES:
            up, down = table[level_name][code]
            print(f"iup_ua_c{code}_{level_name} = {up:.4f}")
            print(f"idn_ua_c{code}_{level_name} = {down:.4f}")
    unit = np.mean([sum(table[name][17]) / 2 / 17 for name in window])
    worst_window = max(mismatch(*table[name][code]) for name in window for code in CODES)
    worst_track = max(mismatch(*table[name][code]) for name in track for code in CODES)
    print(f"unit_ua = {unit:.4f}")
    print(f"mismatch_pct = {worst_window:.3f}")
    print(f"mismatch_track_pct = {worst_track:.3f}")


if __name__ == "__main__":
    main()

"""Start-up bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, measure, spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORKERS = 2
BAND = 8
EDGE = 0.04

# supply ramp and power-down release, in ns
RAMP = 100.0
RAMP_STOP = 300.0
PD_FALL = 5.0
PD_STOP = 60.0
FINAL_SPAN = 40.0
SETTLED = 0.05

# ring enable, in ns
EN_RISE = 0.01
RING_STOP = 4.0
RING_STOP_LONG = 60.0
STEADY_SPAN = 1.5
FREQUENCY_TOLERANCE = 0.01
SWING = 0.9


def header(env, title):
    return [
        f"* {title}",
        *spice.includes(env),
        "",
    ]


def bias_loads():
    """Diodes like the receiving blocks', the ring's behind an ammeter."""
    return [
        "* receivers' diodes, the ring's behind an ammeter",
        "Vmv vdd sv 0",
        "Nlv ivco ivco sv sv pmos_lvt nfin=4 l=42n asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "Nlc icp icp vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}",
        "Nlr ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}",
        "Xbias vdd 0 pd icp ivco ipre bias",
        "",
    ]


def ramp_deck(env):
    lines = header(env, "bias start-up on a supply ramp") + [
        "* supply ramp with power-down low",
        f"Vdd vdd 0 PWL(0 0 {RAMP}n {env['vdd']})",
        "Vpd pd 0 0",
        "",
        *bias_loads(),
        ".options method=trap rshunt=1e10",
        f".tran 10p {RAMP_STOP}n 0 100p",
        "",
        ".control",
        "run",
        "wrdata bias_ramp.txt i(Vmv)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pd_deck(env):
    vdd = env["vdd"]
    lines = header(env, "bias start-up on power-down release") + [
        "* supply, and power-down through two inverters",
        "Vdd vdd 0 {vdd}",
        f"Vps pds 0 PWL(0 {vdd} {PD_FALL}n {vdd} {PD_FALL + EDGE}n 0)",
        "Np1p pdb pds vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Np1n pdb pds 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Np2p pd pdb vdd vdd pmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Np2n pd pdb 0 0 nmos_lvt nfin=2 asej={ja(2)} adej={ja(2)} psej={jp(2)} pdej={jp(2)}",
        "Cpdb pdb 0 {cw}",
        "Cpd pd 0 {cw}",
        "",
        *bias_loads(),
        ".options method=trap rshunt=1e10",
        f".tran 1p {PD_STOP}n 0 2p",
        "",
        ".control",
        "run",
        "wrdata bias_pd.txt v(pd) i(Vmv)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_deck(env, level, stop=RING_STOP):
    vdd = env["vdd"]
    lines = header(env, f"ring enable at band {BAND}") + [
        "* supply, enable and band",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        f"Ven en 0 PWL(0 0 {EN_RISE}n 0 {EN_RISE + EDGE}n {vdd})",
        "Vwake wake 0 0",
        "Vrst rstn 0 PWL(0 0 60p 0 80p {vdd})",
        codes.band_sources(BAND),
        "",
        "* control voltage through the filter's resistor",
        f"Vc vc 0 {level}",
        "Rc vc vctrl {r_nom*res_scale}",
        "",
        "* bias, ring, converter and its loads",
        "Xbias vdd 0 pd icp ivco ipre bias",
        "Nlc icp icp vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}",
        "Nlr ipre ipre vdd vdd pmos_lvt nfin=10 l=42n asej={ja(10)} adej={ja(10)} psej={jp(10)} pdej={jp(10)}",
        f"Xvco vdd 0 vctrl ivco {codes.BAND_PORTS} en wake op on vco",
        "Xd2s vdd 0 op on en ck d2s",
        "Xdiv2 vdd 0 ck rstn ck2 div2",
        "Xbuf vdd 0 ck vdd clk_out outbuf",
        "Cout clk_out 0 20f",
        "Cck2 ck2 0 {cw}",
        "",
        "* Start from the operating point with en low and no node set, since the ring must start",
        "* from en alone.",
        ".options method=trap",
        f".tran 0.5p {stop}n 0 1p",
        "",
        ".control",
        "run",
        "wrdata ring_en.txt v(en) v(ck)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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
    env = spice.corner_from_env()
    params = spice.read_params(ROOT / "spice/params.sp")
    level = params["vwin_mid"]
    print(f"start-up bench at {env['corner']}, band {BAND}, vctrl {level:.3f} V", file=sys.stderr, flush=True)

    # run the three start-ups two at a time
    jobs = [lambda: run_ring(env, level), lambda: run_ramp(env), lambda: run_pd(env)]
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = dict(pool.map(lambda job: job(), jobs))
    except measure.MeasurementError as exc:
        raise spice.SimulationError(str(exc)) from exc
    for name in ["bias_ramp_ns", "bias_pd_ns", "ring_en_ns"]:
        print(f"{name} = {results[name]:.3f}")


if __name__ == "__main__":
    main()

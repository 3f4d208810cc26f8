"""Converter and divider speed bench"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes, measure, nodeset, spice  # noqa: E402

RING_STOP_NS = 3.0
RING_SETTLE_NS = 2.0
SOURCE_OHM = 500
BRACKET = (1.0, 4.5)
STEPS = 7
RELEASE_NS = 0.3
FB_EDGES = 3
TOLERANCE = 0.005

# Allow 500 operating-point iterations, because the whole chain at ff can need more than the
# default 100 to converge, and put 10 Gohm on every node, because the ring's operating point at
# ff and -40 C with vctrl at the supply fails without it.
OPTIONS = ".options method=trap itl1=500 rshunt=1e10"


def loads():
    """Next stages of the converter and of div8."""
    return [
        "* output buffer into its load",
        "Xbuf vdd 0 ck en clk_out outbuf",
        "Cout clk_out 0 20f",
        "",
        "* detector gate and a logic input on fb",
        "Nfn fbl fb 0 0 nmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "Nfp fbl fb vdd vdd pmos_lvt nfin=4 asej={ja(4)} adej={ja(4)} psej={jp(4)} pdej={jp(4)}",
        "Nln fll fb 0 0 nmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}",
        "Nlp fll fb vdd vdd pmos_lvt nfin=1 asej={ja(1)} adej={ja(1)} psej={jp(1)} pdej={jp(1)}",
        "Cfl fbl 0 {cw}",
        "Cll fll 0 {cw}",
    ]


def ring_deck(env, vctrl):
    """Ring at its fastest band and the given control voltage, with the converter and dividers."""
    lines = [
        "* ring at band 15 and its highest control voltage",
        *spice.includes(env),
        "",
        "* supply, enables and band",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 pwl(0 0 20p 0 40p {vdd})",
        "Vwake wake 0 0",
        f"Vrst rstn 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.02}n {{vdd}})",
        "Vpd pd 0 0",
        codes.band_sources(15),
        "",
        "* control voltage through the filter's resistor",
        f"Vc vc 0 {vctrl}",
        "Rc vc vctrl {r_nom*res_scale}",
        "",
        "* bias, ring, converter and dividers",
        "Xbias vdd 0 pd vdd ivco vdd bias",
        f"Xvco vdd 0 vctrl ivco {codes.BAND_PORTS} en wake op on vco",
        "Xd2s vdd 0 op on en ck d2s",
        "Xdiv2 vdd 0 ck rstn ck2 div2",
        "Xdiv8 vdd 0 ck2 rstn fb div8",
        "",
        *loads(),
        "",
        OPTIONS,
        f".tran 0.5p {RING_STOP_NS}n 0 1p",
        "",
        ".control",
        "run",
        "wrdata ring.txt v(ck) v(op) v(on)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def chain_deck(env, f_in, common, amplitude, name):
    """Converter and dividers fed through resistors by a sine pair of the ring's swing."""
    period_ns = 1 / f_in

    # End the run a few periods after the FB_EDGES-th divided edge, since the first edge after the
    # reset release already lies 16 input periods before the second. Round the stop time and step,
    # because ngspice can end a run whose stop time is not rounded with 'timestep too small'.
    stop_ns = math.ceil(100 * (RELEASE_NS + (16 * FB_EDGES + 4) * period_ns)) / 100
    step_ps = math.floor(100 * min(1.0, 1000 * period_ns / 50)) / 100
    lines = [
        f"* converter and dividers at {f_in:.4f} GHz",
        *spice.includes(env),
        "",
        "* supply, enable and divider reset",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        f"Vrst rstn 0 pwl(0 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.02}n {{vdd}})",
        "",
        "* the ring's swing through its load resistance",
        f"Vp sp 0 sin({common:.4f} {amplitude:.4f} {f_in:.6f}g 0 0 90)",
        f"Vn sn 0 sin({common:.4f} {-amplitude:.4f} {f_in:.6f}g 0 0 90)",
        f"Rp sp op {SOURCE_OHM}",
        f"Rn sn on {SOURCE_OHM}",
        "",
        "* converter and dividers",
        "Xd2s vdd 0 op on en ck d2s",
        "Xdiv2 vdd 0 ck rstn ck2 div2",
        "Xdiv8 vdd 0 ck2 rstn fb div8",
        "",
        *loads(),
        "",
        OPTIONS,
        f".tran {step_ps / 2:.3f}p {stop_ns:.2f}n 0 {step_ps:.2f}p",
        "",
        ".control",
        "run",
        f"wrdata {name}.txt v(fb)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ring_fmax(env, folder):
    """Frequency at the converter output, and the swing of op."""

    # Take the ring with vctrl at the supply, the most that the pump can drive it to, because a
    # divider that drops edges there turns acquisition into a runaway.
    spice.run_deck(ring_deck(env, "{vdd}"), "divider_ring", folder)
    wave = spice.read_wrdata(folder / "ring.txt", ["ck", "op", "on"])

    # Leave out the first 2 ns, because the ring starts from en out of its operating point and its
    # period still moves by 10% over the first ns at ss.
    keep = wave["time"] >= RING_SETTLE_NS * 1e-9
    try:
        f = measure.frequency(wave["time"][keep], wave["ck"][keep], env["vdd"] / 2, skip=0)
    except measure.MeasurementError as exc:
        raise spice.SimulationError(f"ring at band 15 does not oscillate: {exc}") from exc
    high = 0.5 * (wave["op"][keep].max() + wave["on"][keep].max())
    low = 0.5 * (wave["op"][keep].min() + wave["on"][keep].min())
    return f / 1e9, 0.5 * (high + low), 0.5 * (high - low)


def follows(env, folder, f_in, common, amplitude, index, voltages=None):
    """Whether div8 out runs at exactly f_in/16, and the division it shows, started from given node voltages."""
    name = f"divider_{index}"
    text = chain_deck(env, f_in, common, amplitude, name)
    spice.run_deck(nodeset.with_nodeset(text, voltages) if voltages else text, name, folder)
    wave = spice.read_wrdata(folder / f"{name}.txt", ["fb"])
    edges = measure.crossings(wave["time"], wave["fb"], env["vdd"] / 2, "rise")
    if edges.size < FB_EDGES:
        return False, None
    edges = edges[-FB_EDGES:]
    ratio = f_in * 1e9 * (edges[-1] - edges[0]) / (edges.size - 1)
    return abs(ratio / 16 - 1) <= TOLERANCE, ratio


def main():
    env = spice.corner_from_env()
    folder = pathlib.Path(env["dir"])
    print(f"divider bench at {env['corner']}", file=sys.stderr, flush=True)

    # measure the ring's highest frequency and swing
    ring_ghz, common, amplitude = ring_fmax(env, folder)
    print(f"ring at band 15 and vctrl at vdd: {ring_ghz:.3f} GHz, op and on at {common:.3f} +- {amplitude:.3f} V",
          file=sys.stderr, flush=True)

    # Solve the chain's operating point once, since every input frequency starts from the same one and
    # each run otherwise repeats 800 iterations of gmin stepping.
    voltages = nodeset.operating_point(chain_deck(env, ring_ghz, common, amplitude, "divider_op"), "divider_op",
                                       folder)

    # try one input frequency, given as a multiple of the ring's
    def trial(index, ratio):
        ok, division = follows(env, folder, ratio * ring_ghz, common, amplitude, index, voltages)
        shown = "no output" if division is None else f"division {division:.3f}"
        print(f"step {index + 1}: {ratio * ring_ghz:.3f} GHz, {shown}, " + ("follows" if ok else "fails"),
              file=sys.stderr, flush=True)
        return ok

    # halve a span of ratios STEPS - 1 times
    def bisect(low, high, first):
        for index in range(first, first + STEPS - 1):
            ratio = 0.5 * (low + high)
            if trial(index, ratio):
                low = ratio
            else:
                high = ratio
        return low, high

    # Try the bracket's bottom only when nothing above it follows, because a divider that follows
    # higher up leaves that run nothing to decide.
    low, high = bisect(*BRACKET, 0)
    if low == BRACKET[0] and not trial(STEPS - 1, low):
        low, high = bisect(0.0, low, STEPS)
    if high == BRACKET[1] and low > 0:
        print(f"note: still follows near the top of the bracket, {BRACKET[1]} x the ring", file=sys.stderr)

    print(f"fmax_ratio = {low:.4f}")
    print(f"fmax_ghz = {low * ring_ghz:.4f}")
    print(f"ring_fmax_ghz = {ring_ghz:.4f}")


if __name__ == "__main__":
    main()

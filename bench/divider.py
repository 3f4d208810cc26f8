"""Converter and divider speed bench"""
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import measure, nodeset, spice  # noqa: E402

# The ring deck runs for 4 ns, and both decks release the divider reset at 0.3 ns.
RING_STOP_NS = 4.0
RING_SETTLE_NS = 2.0
BRACKET = (1.0, 4.5)
STEPS = 7
RELEASE_NS = 0.3
FB_EDGES = 3
TOLERANCE = 0.005

# A step of a 25th of the input period, against a 50th, gave the same verdict at every step of the
# search at tt, ss and ff for about a third less CPU.
STEPS_PER_PERIOD = 25
MAX_STEP_PS = 2.0


def ring_deck(env, vctrl):
    """Ring at its fastest band and the given control voltage, with the converter and dividers."""
    return spice.deck("divider_ring", env, params={"band": 15, "level": vctrl}, variables={"run": "divider_ring"})


def chain_deck(env, f_in, common, amplitude, name):
    """Converter and dividers fed through resistors by a sine pair of the ring's swing."""
    period_ns = 1 / f_in

    # End the run a few periods after the FB_EDGES-th divided edge, since the first edge after the
    # reset release already lies 16 input periods before the second. Round the stop time and step,
    # because ngspice can end a run whose stop time is not rounded with 'timestep too small'.
    stop_ns = math.ceil(100 * (RELEASE_NS + (16 * FB_EDGES + 4) * period_ns)) / 100
    step_ps = math.floor(100 * min(MAX_STEP_PS, 1000 * period_ns / STEPS_PER_PERIOD)) / 100
    params = {
        "common": float(f"{common:.4f}"),
        "amplitude": float(f"{amplitude:.4f}"),
        "f_in": float(f"{f_in:.6f}e9"),
        "t_step": float(f"{step_ps / 2:.3f}e-12"),
        "t_stop": float(f"{stop_ns:.2f}e-9"),
        "t_max": float(f"{step_ps:.2f}e-12"),
    }
    return spice.deck("divider_chain", env, params=params, variables={"run": name})


def ring_fmax(env, folder):
    """Frequency at the converter output, and the swing of op."""

    # Take the ring with vctrl at the supply, the most that the pump can drive it to, because a
    # divider that drops edges there turns acquisition into a runaway.
    spice.run_deck(ring_deck(env, "{vdd}"), "divider_ring", folder)
    wave = spice.read_wrdata(folder / "divider_ring.txt", ["ck", "op", "on"])

    # Leave out the first 2 ns, because the ring starts from en out of its operating point and its
    # period still moves by 10% over the first ns at ss. The 2 ns after that hold three cycles at each end
    # for the swing of op and on down to 3.75 GHz.
    keep = wave["time"] >= RING_SETTLE_NS * 1e-9
    try:
        f = measure.frequency(wave["time"][keep], wave["ck"][keep], env["vdd"] / 2, skip=0,
                              swing=(wave["op"][keep] - wave["on"][keep], 0.0))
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
    print(f"cpu_s = {spice.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

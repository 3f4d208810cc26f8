"""Trim table for the logic"""
import argparse
import collections
import inspect
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import codes  # noqa: E402
from model import linear  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "rtl" / "trim_table.sv"

# CTRL's reference-frequency field: eight codes in equal steps from 250 to 312.5 MHz
REFERENCE_HZ = tuple(250e6 + 62.5e6 * code / 7 for code in range(8))

# The quarter presets sit at 0.30 and 0.40 V of the 0.25 to 0.45 V window.
PRESET_STEP_V = 0.10
GAIN_WINDOW = 1024
DIVIDE = 16

# D is signed, one bit wider than the 12-bit fb counts
DIFFERENCE_BITS = 13
DIFFERENCE_MAX = 2 ** (DIFFERENCE_BITS - 1) - 1

PUMP_CODES = range(codes.PUMP_CODE_MIN, codes.PUMP_CODE_MAX + 1)
RESISTOR_CODES = range(len(codes.R_FACTORS))

Run = collections.namedtuple("Run", "first last rs_code icp_code")


def gain_from_count(difference, fref, window=GAIN_WINDOW, step=PRESET_STEP_V, divide=DIVIDE):
    """Oscillator gain in Hz/V from the fb count difference between the quarter presets."""
    return difference * divide * fref / (window * step)


def loop_defaults():
    """The filter, pump and target that pick_codes assumes."""
    parameters = inspect.signature(codes.pick_codes).parameters
    return {name: parameters[name].default for name in
            ("r_nominal", "c1", "c2", "i_unit", "target", "n", "block_delay")}


def pump_code(difference, fref, rs_code, loop):
    """Pump code for one resistor code, before the 10..31 bound."""
    r = loop["r_nominal"] * codes.R_FACTORS[rs_code]
    code, _ = codes.pump_code_for_crossover(gain_from_count(difference, fref), fref, r, loop["c1"], loop["c2"],
                                            loop["i_unit"], loop["target"], loop["n"], loop["block_delay"])
    return code


def first_below(level, fref, rs_code, loop):
    """Smallest D whose pump code lies below level; the code falls as D rises."""
    low, high = 1, DIFFERENCE_MAX + 1
    if pump_code(low, fref, rs_code, loop) < level:
        return low
    if pump_code(DIFFERENCE_MAX, fref, rs_code, loop) >= level:
        raise ValueError(f"pump code stays at {level} or more up to D = {DIFFERENCE_MAX}")

    # code(low) >= level > code(high)
    while high - low > 1:
        middle = (low + high) // 2
        if pump_code(middle, fref, rs_code, loop) < level:
            high = middle
        else:
            low = middle
    return high


def reach(fref, loop):
    """First and last D at which some resistor code's own pump code lies in 10..31."""
    spans = sorted((first_below(codes.PUMP_CODE_MAX + 1, fref, rs_code, loop),
                    first_below(codes.PUMP_CODE_MIN, fref, rs_code, loop) - 1) for rs_code in RESISTOR_CODES)

    # The table holds one span of D, so the resistor codes' spans must overlap or touch.
    first, last = spans[0]
    for low, high in spans[1:]:
        if low > last + 1:
            raise ValueError(f"no resistor code reaches D {last + 1} to {low - 1} at {fref / 1e6:.3f} MHz")
        last = max(last, high)
    return first, last


def bandwidth(difference, fref, rs_code, icp_code, loop):
    """Unity-gain frequency of the loop with a pair of codes, for the gain that D gives."""
    r = loop["r_nominal"] * codes.R_FACTORS[rs_code]
    return linear.unity_gain_frequency(icp_code * loop["i_unit"], r, loop["c1"], loop["c2"],
                                       gain_from_count(difference, fref), loop["n"], fref, loop["block_delay"])


def closest(pairs, bandwidth_of, target):
    """Pair whose bandwidth lies nearest the target, and its relative error; the earlier pair wins a tie."""
    best = None
    for pair in pairs:
        error = bandwidth_of(*pair) / target - 1
        if not math.isfinite(error):
            raise ValueError(f"bandwidth of codes {pair} is not finite")
        if best is None or abs(error) < abs(best[1]):
            best = (pair, error)
    if best is None:
        raise ValueError("no pair of codes to choose from")
    return best


def nearest_pair(difference, fref, loop):
    """Resistor and pump codes whose bandwidth lies nearest the target at D, with the relative error."""
    gain = gain_from_count(difference, fref)
    if not gain > 0:
        raise ValueError(f"count difference {difference} gives no positive gain")

    # The bandwidth rises with the pump current, so for each resistor code only the two codes around the
    # current that lands on the target, held to 10..31, can be nearest.
    pairs = []
    for rs_code in RESISTOR_CODES:
        r = loop["r_nominal"] * codes.R_FACTORS[rs_code]
        unit_gain = abs(linear.open_loop_gain(loop["target"], loop["i_unit"], r, loop["c1"], loop["c2"], gain,
                                              loop["n"], fref, loop["block_delay"]))
        ideal = 1 / unit_gain
        around = {min(max(code, PUMP_CODES[0]), PUMP_CODES[-1]) for code in (math.floor(ideal), math.ceil(ideal))}
        pairs += [(rs_code, icp_code) for icp_code in sorted(around)]

    return closest(pairs, lambda rs_code, icp_code: bandwidth(difference, fref, rs_code, icp_code, loop),
                   loop["target"])


def runs(choices):
    """Runs of consecutive D with the same pair, from (D, pair) in ascending and unbroken D."""
    found = []
    for difference, (rs_code, icp_code) in choices:
        if found and difference != found[-1].last + 1:
            raise ValueError(f"D {difference} does not follow D {found[-1].last}")
        if found and (found[-1].rs_code, found[-1].icp_code) == (rs_code, icp_code):
            found[-1] = found[-1]._replace(last=difference)
        else:
            found.append(Run(difference, difference, rs_code, icp_code))
    if not found:
        raise ValueError("no D to make runs of")
    return found


def worst(errors):
    """Largest error by size, with its sign."""
    errors = list(errors)
    if not errors:
        raise ValueError("no error to judge")
    return max(errors, key=abs)


def table():
    """Runs of D with their nearest pair, and the worst bandwidth error, by reference code."""
    loop = loop_defaults()
    rows = {}
    for fref_code, fref in enumerate(REFERENCE_HZ):
        first, last = reach(fref, loop)
        choices, errors = [], []
        for difference in range(first, last + 1):
            pair, error = nearest_pair(difference, fref, loop)
            choices.append((difference, pair))
            errors.append(error)
        rows[fref_code] = (runs(choices), worst(errors))
        print(f"reference code {fref_code}: {fref / 1e6:.3f} MHz, D {first} to {last}, "
              f"{len(rows[fref_code][0])} runs, worst bandwidth error {100 * rows[fref_code][1]:+.2f}%",
              file=sys.stderr, flush=True)
    return rows


def index_bits(rows):
    """Bits of D that the table reads; the logic treats every wider D as out of reach."""
    last = max(found[-1].last for found, _ in rows.values())
    if last >= 2 ** (DIFFERENCE_BITS - 1):
        raise ValueError(f"D {last} does not fit {DIFFERENCE_BITS} signed bits")
    return last.bit_length()


def case_items(run, bits, width=8):
    """Case items of one run, a few values of D a line."""
    values = [f"{bits}'d{difference}" for difference in range(run.first, run.last + 1)]
    return [", ".join(values[start:start + width]) for start in range(0, len(values), width)]


def render(rows):
    bits = index_bits(rows)
    nominal = f"{{1'b0, 2'd{codes.NOMINAL_R_CODE}, 5'd{codes.PUMP_CODE_MIN}}}"
    lines = [
        "// Trim table",
        "// Generated by bench/gen_trim.py from bench/codes.py and model/linear.py. Do not edit.",
        "",
        "package trim_table;",
        "",
        f"    localparam int GAIN_WINDOW = {GAIN_WINDOW};",
        f"    localparam int DIFFERENCE_BITS = {DIFFERENCE_BITS};",
        f"    localparam int INDEX_BITS = {bits};",
        f"    localparam int PUMP_CODE_MIN = {codes.PUMP_CODE_MIN};",
        f"    localparam logic [1:0] NOMINAL_R_CODE = 2'd{codes.NOMINAL_R_CODE};",
        "",
        "    typedef struct packed {",
        "        logic       valid;",
        "        logic [1:0] rs;",
        "        logic [4:0] icp;",
        "    } trim_codes_t;",
        "",
        "    // resistor and pump codes whose bandwidth lies nearest 10 MHz",
        "    function automatic trim_codes_t nearest_codes(input logic [2:0]            fref_code,",
        "                                                  input logic [INDEX_BITS-1:0] difference);",
        "        case (fref_code)",
    ]
    for fref_code, (found, error) in rows.items():
        lines += [
            f"            3'd{fref_code}: // {REFERENCE_HZ[fref_code] / 1e6:.3f} MHz, D {found[0].first} to "
            f"{found[-1].last}, worst bandwidth error {100 * error:+.2f}%",
            "                case (difference)",
        ]
        for run in found:
            items = case_items(run, bits)
            for item in items[:-1]:
                lines.append(f"                    {item},")
            lines.append(f"                    {items[-1]}: return {{1'b1, 2'd{run.rs_code}, 5'd{run.icp_code}}};")
        lines += [
            f"                    default: return {nominal};",
            "                endcase",
        ]
    lines += [
        f"            default: return {nominal};",
        "        endcase",
        "    endfunction",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true", help="fail if the file differs from a fresh table")
    args = parser.parse_args()
    text = render(table())
    if args.check:
        if not args.output.is_file() or args.output.read_text() != text:
            sys.exit(f"{args.output} is not the table that bench/gen_trim.py writes")
        print(f"{args.output} is up to date")
        return
    args.output.write_text(text)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()

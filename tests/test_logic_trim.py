"""Trim against a direct search of the nearest pair"""
import subprocess
import sys

import pytest
from scipy import optimize

from bench import codes, gen_trim
from model import linear
from test_logic_rtl import BENCHES, ROOT, simulate

# every 13-bit count difference
FIRST, LAST = -2 ** (gen_trim.DIFFERENCE_BITS - 1), 2 ** (gen_trim.DIFFERENCE_BITS - 1) - 1
SWEPT_CODES = (0, 7)
LOOP = gen_trim.loop_defaults()
TARGET = LOOP["target"]


@pytest.fixture(scope="module")
def rtl_codes(tmp_path_factory):
    """Resistor and pump codes of the RTL trim by reference code and difference; None where it fails."""
    lines = simulate(tmp_path_factory.mktemp("trim"), BENCHES / "trim_tb.sv", "trim_tb",
                     parameters={"FIRST": FIRST, "LAST": LAST})
    table = {}
    for line in lines:
        if line.startswith("trim "):
            fref_code, difference, valid, rs_code, icp_code = map(int, line.split()[1:])
            table[fref_code, difference] = (rs_code, icp_code) if valid else None
    assert len(table) == 8 * (LAST - FIRST + 1)
    return table


def reaches(difference, fref):
    """Whether some resistor code's own nearest pump code lies in 10..31, as pick_codes requires."""
    try:
        codes.pick_codes(gen_trim.gain_from_count(difference, fref), fref)
    except ValueError:
        return False
    return True


def bandwidth(difference, fref, rs_code, icp_code):
    r = LOOP["r_nominal"] * codes.R_FACTORS[rs_code]
    return linear.unity_gain_frequency(icp_code * LOOP["i_unit"], r, LOOP["c1"], LOOP["c2"],
                                       gen_trim.gain_from_count(difference, fref), LOOP["n"], fref,
                                       LOOP["block_delay"])


def direct_pair(difference, fref):
    """Nearest pair over every resistor code and every pump code 10..31, or None out of reach."""
    if difference <= 0 or not reaches(difference, fref):
        return None
    pairs = [(rs_code, icp_code) for rs_code in range(len(codes.R_FACTORS))
             for icp_code in range(codes.PUMP_CODE_MIN, codes.PUMP_CODE_MAX + 1)]
    return min(pairs, key=lambda pair: abs(bandwidth(difference, fref, *pair) - TARGET))


def error(difference, fref, pair):
    return bandwidth(difference, fref, *pair) / TARGET - 1


@pytest.fixture(scope="module")
def code_step_half():
    """Half the bandwidth step from pump code 9 to 10 where the two straddle the target.

    The reach ends where code 10 is just nearer the target than code 9, so no D in reach can leave a
    wider miss.
    """
    fref = gen_trim.REFERENCE_HZ[7]
    straddle = optimize.brentq(lambda d: bandwidth(d, fref, 0, 9) + bandwidth(d, fref, 0, 10) - 2 * TARGET, 50, 500)
    half = bandwidth(straddle, fref, 0, 10) / TARGET - 1
    print(f"code step's half: {100 * half:.2f}% (model)")

    # a bandwidth in proportion to Icp would give 1/19
    assert 1 / 21 < half <= 1 / 19
    return half


@pytest.fixture(scope="module")
def direct_codes():
    """The direct search at the swept reference codes, over every D that any code reaches."""
    table = {}
    for fref_code in SWEPT_CODES:
        fref = gen_trim.REFERENCE_HZ[fref_code]
        print(f"searching every pair at {fref / 1e6:.3f} MHz", flush=True)
        for difference in range(FIRST, LAST + 1):
            table[fref_code, difference] = direct_pair(difference, fref)
    return table


def test_gain_from_count_reads_like_its_equation():
    # 3 GHz/V at 312.5 MHz over 1024 cycles and 0.1 V: D = 3e9 * 0.1 * 1024 / (16 * 312.5e6) = 61.44
    assert gen_trim.gain_from_count(61.44, 312.5e6) == pytest.approx(3e9, rel=1e-12)
    assert gen_trim.gain_from_count(61.44, 250e6) == pytest.approx(2.4e9, rel=1e-12)
    assert gen_trim.REFERENCE_HZ[0] == 250e6 and gen_trim.REFERENCE_HZ[7] == pytest.approx(312.5e6)
    assert gen_trim.PRESET_STEP_V == pytest.approx(0.40 - 0.30)


@pytest.mark.parametrize("fref_code", SWEPT_CODES)
def test_rtl_trim_is_the_nearest_pair_at_every_difference(rtl_codes, direct_codes, code_step_half, fref_code):
    fref = gen_trim.REFERENCE_HZ[fref_code]
    mismatches = [(difference, direct_codes[fref_code, difference], rtl_codes[fref_code, difference])
                  for difference in range(FIRST, LAST + 1)
                  if rtl_codes[fref_code, difference] != direct_codes[fref_code, difference]]
    assert not mismatches, mismatches[:10]

    # worst miss of the trim, and of the nearest-nominal pick for comparison
    reached = [difference for difference in range(FIRST, LAST + 1) if direct_codes[fref_code, difference]]
    errors = {difference: error(difference, fref, rtl_codes[fref_code, difference]) for difference in reached}
    worst = max(errors, key=lambda difference: abs(errors[difference]))
    nominal = {difference: error(difference, fref,
                                 codes.pick_codes(gen_trim.gain_from_count(difference, fref), fref)[:2])
               for difference in reached}
    nominal_worst = max(nominal, key=lambda difference: abs(nominal[difference]))
    print(f"{fref / 1e6:.3f} MHz, D {reached[0]} to {reached[-1]}: worst bandwidth error "
          f"{100 * errors[worst]:+.2f}% at D {worst} {rtl_codes[fref_code, worst]}; nearest nominal "
          f"{100 * nominal[nominal_worst]:+.2f}% at D {nominal_worst} (model)")
    assert abs(errors[worst]) <= code_step_half
    assert all(abs(errors[difference]) <= abs(nominal[difference]) + 1e-12 for difference in reached)

    # the sweep reaches every resistor code
    assert {rtl_codes[fref_code, difference][0] for difference in reached} == {0, 1, 2, 3}


@pytest.mark.parametrize("fref_code", range(8))
def test_rtl_trim_matches_the_generator_at_every_code(rtl_codes, fref_code):
    fref = gen_trim.REFERENCE_HZ[fref_code]
    first, last = gen_trim.reach(fref, LOOP)
    print(f"{fref / 1e6:.3f} MHz: D {first} to {last}", flush=True)
    for difference in range(FIRST, LAST + 1):
        expected = gen_trim.nearest_pair(difference, fref, LOOP)[0] if first <= difference <= last else None
        assert rtl_codes[fref_code, difference] == expected, difference

    # the reach is the one pick_codes has
    assert reaches(first, fref) and reaches(last, fref)
    assert not reaches(first - 1, fref) and not reaches(last + 1, fref)


def test_top_of_gain_range_stays_inside_the_code_step_budget(rtl_codes):
    # 312.5 MHz, D 110: the nominal resistor with pump code 10 gives 10.51 MHz
    fref = gen_trim.REFERENCE_HZ[7]
    pair = rtl_codes[7, 110]
    miss = error(110, fref, pair)
    nominal = (1, 10)
    print(f"D 110 at 312.5 MHz: codes {pair}, {100 * miss:+.2f}%; nominal resistor {nominal}, "
          f"{100 * error(110, fref, nominal):+.2f}% (model)")
    assert error(110, fref, nominal) > 0.05
    assert pair == codes.pick_codes(gen_trim.gain_from_count(110, fref), fref)[:2]
    assert abs(miss) < 0.05


@pytest.mark.parametrize("fref_code", range(8))
def test_difference_out_of_reach_fails_the_trim(rtl_codes, fref_code):
    fref = gen_trim.REFERENCE_HZ[fref_code]
    first, last = gen_trim.reach(fref, LOOP)
    assert rtl_codes[fref_code, first] is not None and rtl_codes[fref_code, last] is not None

    # just below and above, no positive gain, and the widest D
    for difference in (first - 1, last + 1, 0, -1, -first, FIRST, LAST):
        assert rtl_codes[fref_code, difference] is None, difference

    # a D that matches a reached one in its low bits
    for difference in (first, last):
        for wide in [difference + 2 ** bits for bits in range(8, gen_trim.DIFFERENCE_BITS - 1)] + [
                difference - 2 ** (gen_trim.DIFFERENCE_BITS - 1)]:
            assert rtl_codes[fref_code, wide] is None, wide


@pytest.mark.parametrize("fref", [250e6, 312.5e6])
@pytest.mark.parametrize("kvco", [1.5e9, 2e9, 3e9, 4e9, 6e9])
def test_rtl_trim_at_ring_gains(rtl_codes, code_step_half, kvco, fref):
    # the count a ring of this gain gives, rounded both ways
    fref_code = gen_trim.REFERENCE_HZ.index(fref) if fref in gen_trim.REFERENCE_HZ else 7
    exact = kvco * gen_trim.GAIN_WINDOW * gen_trim.PRESET_STEP_V / (gen_trim.DIVIDE * fref)
    for difference in (int(exact), int(exact) + 1):
        expected = direct_pair(difference, gen_trim.REFERENCE_HZ[fref_code])
        print(f"{kvco / 1e9} GHz/V at {fref / 1e6} MHz: D {difference}, nearest {expected}, "
              f"RTL {rtl_codes[fref_code, difference]}")
        assert expected is not None
        assert rtl_codes[fref_code, difference] == expected

        # the count's rounding adds at most one count's share of the gain to the miss
        r = LOOP["r_nominal"] * codes.R_FACTORS[expected[0]]
        actual = linear.unity_gain_frequency(expected[1] * LOOP["i_unit"], r, LOOP["c1"], LOOP["c2"], kvco,
                                             LOOP["n"], fref, LOOP["block_delay"])
        assert abs(actual / TARGET - 1) <= code_step_half + 1 / int(exact)


def test_committed_table_is_the_generated_one():
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "gen_trim.py"), "--check"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr

"""Trim against the Python code pick"""
import subprocess
import sys

import pytest

from bench import codes, gen_trim
from test_logic_rtl import BENCHES, ROOT, simulate

FIRST, LAST = -4, 400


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


def python_codes(difference, fref):
    if difference <= 0:
        return None
    try:
        rs_code, icp_code, _ = codes.pick_codes(gen_trim.gain_from_count(difference, fref), fref)
    except ValueError:
        return None
    return rs_code, icp_code


def test_gain_from_count_reads_like_its_equation():
    # 3 GHz/V at 312.5 MHz over 1024 cycles and 0.1 V: D = 3e9 * 0.1 * 1024 / (16 * 312.5e6) = 61.44
    assert gen_trim.gain_from_count(61.44, 312.5e6) == pytest.approx(3e9, rel=1e-12)
    assert gen_trim.gain_from_count(61.44, 250e6) == pytest.approx(2.4e9, rel=1e-12)
    assert gen_trim.REFERENCE_HZ[0] == 250e6 and gen_trim.REFERENCE_HZ[7] == pytest.approx(312.5e6)
    assert gen_trim.PRESET_STEP_V == pytest.approx(0.40 - 0.30)


@pytest.mark.parametrize("fref_code", range(8))
def test_rtl_trim_matches_pick_codes_at_every_difference(rtl_codes, fref_code):
    fref = gen_trim.REFERENCE_HZ[fref_code]
    mismatches = []
    chosen = {}
    for difference in range(FIRST, LAST + 1):
        expected = python_codes(difference, fref)
        found = rtl_codes[fref_code, difference]
        if found != expected:
            mismatches.append((difference, expected, found))
        if expected:
            chosen.setdefault(expected[0], []).append(difference)
    print(f"{fref / 1e6:.3f} MHz: D by resistor code " +
          ", ".join(f"rs {code}: {min(values)}..{max(values)}" for code, values in sorted(chosen.items())))
    assert not mismatches, mismatches[:10]

    # the sweep reaches every resistor code, so each is checked against the pick's order
    assert set(chosen) == {0, 1, 2, 3}


@pytest.mark.parametrize("fref", [250e6, 312.5e6])
@pytest.mark.parametrize("kvco", [1.5e9, 2e9, 3e9, 4e9, 6e9])
def test_rtl_trim_at_ring_gains(rtl_codes, kvco, fref):
    # the count a ring of this gain gives, rounded both ways
    fref_code = gen_trim.REFERENCE_HZ.index(fref) if fref in gen_trim.REFERENCE_HZ else 7
    exact = kvco * gen_trim.GAIN_WINDOW * gen_trim.PRESET_STEP_V / (gen_trim.DIVIDE * fref)
    for difference in (int(exact), int(exact) + 1):
        expected = python_codes(difference, fref)
        print(f"{kvco / 1e9} GHz/V at {fref / 1e6} MHz: D {difference}, pick {expected}, "
              f"RTL {rtl_codes[fref_code, difference]}")
        assert rtl_codes[fref_code, difference] == expected
        assert expected is not None

    # the count's rounding moves the pump code by one at most
    direct = codes.pick_codes(kvco, fref)[:2]
    assert direct[0] == rtl_codes[fref_code, int(exact)][0]
    assert abs(direct[1] - rtl_codes[fref_code, int(exact)][1]) <= 1


def test_no_positive_gain_fails_the_trim(rtl_codes):
    for fref_code in range(8):
        for difference in range(FIRST, 1):
            assert rtl_codes[fref_code, difference] is None


def test_committed_table_is_the_generated_one():
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "gen_trim.py"), "--check"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr

"""Trim code pick tests"""
import math

import numpy as np
import pytest

from bench import codes

C1, C2, I_UNIT, R_NOMINAL = 12.7e-12, 0.20e-12, 2e-6, 10e3
R_FACTORS = (0.83, 1.0, 1.2, 1.44)


def crossover_by_cubic(icp, r, kvco, n=16):
    """Unity-gain frequency from |G| = 1 written as a cubic in w^2, which has one positive root."""
    wz = 1 / (r * C1)
    wp = (C1 + C2) / (r * C1 * C2)
    k = icp * kvco / (n * (C1 + C2))
    roots = np.roots([1 / wp**2, 1, -k**2 / wz**2, -k**2])
    positive = [root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0]
    assert len(positive) == 1
    return math.sqrt(positive[0]) / (2 * math.pi)


def margin_by_hand(fc, r, fref):
    fz = 1 / (2 * math.pi * r * C1)
    fp = (C1 + C2) / (2 * math.pi * r * C1 * C2)
    return math.degrees(math.atan(fc / fz) - math.atan(fc / fp)) - 360 * fc * (0.5 / fref + 100e-12)


def pick_by_scan(kvco, target=10e6):
    """The trim's rule, applied by scanning every pair: the resistor and pump codes (10..31) whose crossover
    lies nearest the target, the lower resistor code first on a tie, within the reach where some resistor
    code's own nearest pump code lies in 10..31."""
    reached = False
    best = None
    for rs_code in range(4):
        r = R_NOMINAL * R_FACTORS[rs_code]
        miss = {code: abs(crossover_by_cubic(code * I_UNIT, r, kvco) - target) for code in range(1, 64)}
        reached = reached or 10 <= min(miss, key=miss.get) <= 31
        for code in range(10, 32):
            if best is None or miss[code] < best[2]:
                best = (rs_code, code, miss[code])
    return best[:2] if reached else None


def test_resistor_factors_are_the_filter_codes():
    assert codes.R_FACTORS == R_FACTORS
    assert codes.NOMINAL_R_CODE == 1
    assert (codes.PUMP_CODE_MIN, codes.PUMP_CODE_MAX) == (10, 31)


@pytest.mark.parametrize("fref", [250e6, 312.5e6])
@pytest.mark.parametrize("kvco", [2e9, 3e9, 4e9])
def test_pick_at_the_ring_gain_range(kvco, fref):
    rs_code, icp_code, details = codes.pick_codes(kvco, fref)
    r = R_NOMINAL * R_FACTORS[rs_code]
    fc = crossover_by_cubic(icp_code * I_UNIT, r, kvco)
    print(f"Kvco {kvco / 1e9:.0f} GHz/V at {fref / 1e6} MHz: rs {rs_code}, pump {icp_code}, "
          f"fc {details['fc'] / 1e6:.3f} MHz (cubic {fc / 1e6:.3f}), PM {details['pm_deg']:.2f} deg")
    assert (rs_code, icp_code) == pick_by_scan(kvco)
    assert details["icp"] == pytest.approx(icp_code * I_UNIT, rel=1e-12)
    assert details["r"] == pytest.approx(r, rel=1e-12)
    assert details["fc"] == pytest.approx(fc, rel=1e-9)
    assert details["fc_asymptotic"] == pytest.approx(icp_code * I_UNIT * r * kvco / (2 * math.pi * 16), rel=1e-12)
    assert details["pm_deg"] == pytest.approx(margin_by_hand(fc, r, fref), abs=0.001)


@pytest.mark.parametrize("fref", [250e6, 312.5e6])
def test_pick_follows_the_rule_over_the_gain_range(fref):
    for tenths in range(12, 61, 3):
        kvco = tenths * 1e8
        rs_code, icp_code, _ = codes.pick_codes(kvco, fref)
        assert (rs_code, icp_code) == pick_by_scan(kvco), f"{kvco / 1e9:.1f} GHz/V"


@pytest.mark.parametrize("kvco", [2e9, 2.2e9, 3e9, 3.7e9, 4e9])
def test_pump_code_has_the_nearest_exact_crossover(kvco):
    rs_code, icp_code, _ = codes.pick_codes(kvco, 312.5e6)
    r = R_NOMINAL * R_FACTORS[rs_code]
    miss = {code: abs(crossover_by_cubic(code * I_UNIT, r, kvco) - 10e6) for code in (icp_code - 1, icp_code,
                                                                                     icp_code + 1)}
    assert miss[icp_code] == min(miss.values())


def test_nearest_pair_beats_the_nominal_resistor_at_the_top_of_the_gain():
    # 312.5 MHz and a count difference of 110: the nominal resistor with pump code 10 gives 10.51 MHz,
    # 5.1% off; another pair lands under 5%.
    kvco = 110 * 16 * 312.5e6 / (1024 * 0.10)
    nominal = crossover_by_cubic(10 * I_UNIT, R_NOMINAL, kvco)
    assert nominal / 10e6 - 1 == pytest.approx(0.051, abs=0.002)
    rs_code, icp_code, details = codes.pick_codes(kvco, 312.5e6)
    assert (rs_code, icp_code) != (1, 10)
    assert abs(details["fc"] / 10e6 - 1) < 0.05


def test_pick_uses_the_exact_crossover_not_the_asymptote():
    # At 2 GHz/V the asymptote asks for code 25.13 and would round to 25. The exact crossover of code 25
    # is 9.801 MHz and that of code 26 is 10.181 MHz, so 26 lands nearer.
    asymptotic = 10e6 * 2 * math.pi * 16 / (R_NOMINAL * 2e9) / I_UNIT
    assert asymptotic == pytest.approx(25.13, abs=0.01)
    assert crossover_by_cubic(25 * I_UNIT, R_NOMINAL, 2e9) == pytest.approx(9.801e6, rel=1e-4)
    assert crossover_by_cubic(26 * I_UNIT, R_NOMINAL, 2e9) == pytest.approx(10.181e6, rel=1e-4)
    assert codes.pump_code_for_crossover(2e9, 312.5e6, R_NOMINAL, C1, C2, I_UNIT, 10e6, 16, 100e-12)[0] == 26


def test_ideal_pump_code_lands_on_the_target():
    # The ideal code's current, which need not be an integer, crosses over at exactly 10 MHz.
    for kvco in (2e9, 3e9, 4e9):
        rs_code, _, details = codes.pick_codes(kvco, 312.5e6)
        r = R_NOMINAL * R_FACTORS[rs_code]
        assert crossover_by_cubic(details["ideal_pump_code"] * I_UNIT, r, kvco) == pytest.approx(10e6, rel=1e-6)


@pytest.mark.parametrize("kvco", [0.0, -3e9, math.nan, math.inf])
def test_pick_rejects_a_gain_that_is_not_positive(kvco):
    with pytest.raises(ValueError):
        codes.pick_codes(kvco, 312.5e6)


@pytest.mark.parametrize("fref", [0.0, -312.5e6])
def test_pick_rejects_a_reference_that_is_not_positive(fref):
    with pytest.raises(ValueError):
        codes.pick_codes(3e9, fref)


@pytest.mark.parametrize("kvco", [8e9, 0.8e9])
def test_pick_rejects_a_gain_no_code_fits(kvco):
    assert pick_by_scan(kvco) is None
    with pytest.raises(ValueError, match="no resistor code"):
        codes.pick_codes(kvco, 312.5e6)


# band thermometer

def test_band_lines_keep_every_unit_at_band_0_and_none_at_band_15():
    assert codes.band_lines(0) == [True] * 15
    assert codes.band_lines(15) == [False] * 15


def test_band_lines_drop_the_units_up_to_the_band():
    assert codes.band_lines(9) == [False] * 9 + [True] * 6
    assert codes.band_lines(1) == [False] + [True] * 14


def test_band_sources_name_each_line_once():
    lines = codes.band_sources(5).splitlines()
    assert lines[0] == "Vc1 c1 0 {0}" and lines[4] == "Vc5 c5 0 {0}" and lines[5] == "Vc6 c6 0 {vdd}"
    assert len(lines) == 15


@pytest.mark.parametrize("band", [-1, 16])
def test_band_lines_reject_a_band_outside_four_bits(band):
    with pytest.raises(ValueError):
        codes.band_lines(band)

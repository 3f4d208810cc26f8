"""Trim code pick tests"""
import math

import pytest

from bench import codes
from model import linear

C1, C2, I_UNIT = 12.7e-12, 0.20e-12, 2e-6


def crossover(kvco, fref, rs_code, icp_code):
    return linear.unity_gain_frequency(icp_code * I_UNIT, 10e3 * codes.R_FACTORS[rs_code], C1, C2, kvco, 16, fref)


@pytest.mark.parametrize("fref", [250e6, 312.5e6])
@pytest.mark.parametrize("kvco, expected_icp", [(2e9, 26), (3e9, 17), (4e9, 13)])
def test_pick_at_the_ring_gain_range(kvco, expected_icp, fref):
    rs_code, icp_code, details = codes.pick_codes(kvco, fref)
    print(f"Kvco {kvco / 1e9:.0f} GHz/V at {fref / 1e6} MHz: rs {rs_code}, pump {icp_code}, "
          f"fc {details['fc'] / 1e6:.2f} MHz, PM {details['pm_deg']:.1f} deg")
    assert (rs_code, icp_code) == (1, expected_icp)
    assert details["fc"] == pytest.approx(crossover(kvco, fref, rs_code, icp_code), rel=1e-9)
    assert details["fc"] == pytest.approx(10e6, rel=0.03)
    assert details["pm_deg"] >= 55


@pytest.mark.parametrize("kvco", [2e9, 3e9, 4e9, 2.2e9, 3.7e9])
def test_pump_code_has_the_nearest_exact_crossover(kvco):
    rs_code, icp_code, _ = codes.pick_codes(kvco, 312.5e6)
    miss = {code: abs(crossover(kvco, 312.5e6, rs_code, code) - 10e6) for code in (icp_code - 1, icp_code,
                                                                                  icp_code + 1)}
    assert miss[icp_code] == min(miss.values())


def test_pick_uses_the_exact_crossover_not_the_asymptote():
    # At 2 GHz/V the asymptote asks for code 25.1. The exact crossover needs 25.5 and lands nearer at 26.
    asymptotic = 10e6 * 2 * math.pi * 16 / (10e3 * 2e9) / I_UNIT
    assert round(asymptotic) == 25
    _, icp_code, details = codes.pick_codes(2e9, 312.5e6)
    assert icp_code == 26
    assert details["ideal_pump_code"] == pytest.approx(25.5, abs=0.1)


@pytest.mark.parametrize("kvco, expected", [(6e9, (0, 10)), (1.5e9, (2, 29)), (1.2e9, (3, 30))])
def test_pick_moves_off_nominal_resistor_only_when_needed(kvco, expected):
    rs_code, icp_code, _ = codes.pick_codes(kvco, 312.5e6)
    assert (rs_code, icp_code) == expected


def test_pick_keeps_pump_code_in_range_across_gains():
    for tenths in range(12, 61):
        rs_code, icp_code, details = codes.pick_codes(tenths * 1e8, 250e6)
        assert codes.PUMP_CODE_MIN <= icp_code <= codes.PUMP_CODE_MAX
        assert details["fc"] == pytest.approx(10e6, rel=0.06)


@pytest.mark.parametrize("kvco", [0.0, -3e9, math.nan, math.inf])
def test_pick_rejects_a_gain_that_is_not_positive(kvco):
    with pytest.raises(ValueError):
        codes.pick_codes(kvco, 312.5e6)


@pytest.mark.parametrize("kvco", [8e9, 0.8e9])
def test_pick_rejects_a_gain_no_code_fits(kvco):
    with pytest.raises(ValueError, match="no resistor code"):
        codes.pick_codes(kvco, 312.5e6)

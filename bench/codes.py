"""Trim codes from a measured gain"""
import math

from model import linear

R_FACTORS = (0.83, 1.0, 1.2, 1.44)
NOMINAL_R_CODE = 1
RING_INPUT_C = 0.02e-12
PUMP_CODE_MIN = 10
PUMP_CODE_MAX = 31


def pump_code_for_crossover(kvco, fref, r, c1, c2, i_unit, target, n, block_delay):
    """Integer pump code whose exact unity-gain frequency lies nearest the target, with no upper bound."""

    # |G| grows in proportion to Icp, so one unit's gain at the target gives the code that lands on it.
    unit_gain = abs(linear.open_loop_gain(target, i_unit, r, c1, c2, kvco, n, fref, block_delay))
    ideal = 1 / unit_gain

    # compare the two codes around it
    candidates = [code for code in (math.floor(ideal), math.ceil(ideal)) if code >= 1] or [1]

    def miss(code):
        return abs(linear.unity_gain_frequency(code * i_unit, r, c1, c2, kvco, n, fref, block_delay) - target)

    return min(candidates, key=miss), ideal


def pick_codes(kvco_hz_per_v, fref, r_nominal=10e3, c1=12.7e-12, c2=0.18e-12 + RING_INPUT_C, i_unit=2e-6,
               target=10e6, n=16, block_delay=100e-12):
    """Resistor code, pump code and the loop they give, for a gain measured in Hz/V."""
    if not (kvco_hz_per_v > 0 and math.isfinite(kvco_hz_per_v)):
        raise ValueError(f"oscillator gain {kvco_hz_per_v} Hz/V is not positive, so the loop sign is wrong")
    if not fref > 0:
        raise ValueError(f"reference frequency {fref} Hz is not positive")

    # Each resistor code offers the two pump codes around its ideal one, held to the pump's range. The pair
    # whose bandwidth lies nearest the target wins, and the lower resistor code wins a tie.
    tried = []
    reached = False
    best = None
    for rs_code in range(len(R_FACTORS)):
        r = r_nominal * R_FACTORS[rs_code]
        icp_code, ideal = pump_code_for_crossover(kvco_hz_per_v, fref, r, c1, c2, i_unit, target, n,
                                                  block_delay)
        tried.append(f"rs {rs_code}: pump code {icp_code} ({ideal:.2f})")
        reached = reached or PUMP_CODE_MIN <= icp_code <= PUMP_CODE_MAX
        around = sorted({min(max(code, PUMP_CODE_MIN), PUMP_CODE_MAX) for code in (math.floor(ideal),
                                                                                     math.ceil(ideal))})
        for code in around:
            fc = linear.unity_gain_frequency(code * i_unit, r, c1, c2, kvco_hz_per_v, n, fref, block_delay)
            if not math.isfinite(fc):
                raise ValueError(f"bandwidth of rs {rs_code}, pump code {code} is not finite")
            if best is None or abs(fc - target) < abs(best[3] - target):
                best = (rs_code, code, ideal, fc, r)

    # the reach stays where some resistor code's own nearest pump code fits
    if not reached:
        raise ValueError(f"no resistor code puts the pump code in {PUMP_CODE_MIN}..{PUMP_CODE_MAX} at "
                         f"{kvco_hz_per_v / 1e9:.3g} GHz/V: " + "; ".join(tried))
    rs_code, icp_code, ideal, fc, r = best
    icp = icp_code * i_unit
    details = {
        "r": r,
        "icp": icp,
        "ideal_pump_code": ideal,
        "fc_asymptotic": linear.asymptotic_crossover(icp, r, kvco_hz_per_v, n),
        "fc": fc,
        "pm_deg": linear.phase_margin(icp, r, c1, c2, kvco_hz_per_v, n, fref, block_delay),
    }
    return rs_code, icp_code, details


BAND_UNITS = 15
BAND_PORTS = " ".join(f"c{unit}" for unit in range(1, BAND_UNITS + 1))


def band_lines(band):
    """Thermometer lines c1 to c15 of a 4-bit band: unit k stays in while the band is below k."""
    if not 0 <= band <= BAND_UNITS:
        raise ValueError(f"band {band} is outside 0..{BAND_UNITS}")
    return [band < unit for unit in range(1, BAND_UNITS + 1)]


def band_sources(band):
    """Source lines that hold c1 to c15 at the logic's levels for a band."""
    return "\n".join(f"Vc{unit} c{unit} 0 {{{'vdd' if level else 0}}}"
                     for unit, level in enumerate(band_lines(band), start=1))

"""Gray fb counter and its crossing"""
import pytest

from test_logic_rtl import BENCHES, simulate, values

CYCLES = 8000


def run(tmp_path, **parameters):
    parameters.setdefault("CYCLES", CYCLES)
    lines = simulate(tmp_path, BENCHES / "count_tb.sv", "count_tb", parameters=parameters)
    return {name: values(lines, name)[-1] for name in
            ("fb_edges", "gray_steps", "gray_bad_steps", "checked", "delta_checked", "count_misses", "unit_deltas", "final_count")}


@pytest.mark.parametrize("fb_period", [2030.0, 2900.0, 4700.0])
def test_count_follows_every_fb_edge_through_the_wrap(tmp_path, fb_period):
    result = run(tmp_path, FB_PERIOD=fb_period)
    print(f"fb period {fb_period} ps: {result}")

    # more edges than the 12-bit count holds, so it wraps at least once
    assert result["fb_edges"] > 4096
    assert result["gray_steps"] == result["fb_edges"]
    assert result["gray_bad_steps"] == 0
    assert result["checked"] >= CYCLES - 5
    assert result["count_misses"] == 0


def test_a_locked_fb_reads_one_edge_a_cycle(tmp_path):
    # fb 20 ps after each rising reference edge, as in lock
    result = run(tmp_path, FB_DELAY=20.0)
    print(f"tracking fb: {result}")
    assert result["count_misses"] == 0
    assert result["delta_checked"] >= CYCLES - 5
    assert result["unit_deltas"] == result["delta_checked"]


def test_a_slow_fb_does_not_read_one_edge_a_cycle(tmp_path):
    # fb at 0.9 of the reference must miss a count about one cycle in ten
    result = run(tmp_path, FB_PERIOD=3200.0 / 0.9)
    print(f"slow fb: {result}")
    assert result["count_misses"] == 0
    assert result["delta_checked"] - result["unit_deltas"] == pytest.approx(0.1 * result["delta_checked"], rel=0.05)

"""Reference watchdog in the fb domain"""
import pytest

from test_logic_rtl import BENCHES, simulate, values

NAMES = ("false_alarms", "missing_running", "fb_edges_to_missing", "reference_level", "missing_after_return",
         "missing_after_clear", "missing_rearmed")


def run(tmp_path, **parameters):
    lines = simulate(tmp_path, BENCHES / "watchdog_tb.sv", "watchdog_tb", parameters=parameters)
    return {name: values(lines, name)[-1] for name in NAMES}


@pytest.mark.parametrize("stop_high", [1, 0])
@pytest.mark.parametrize("ratio", [0.3, 0.5, 0.55, 0.8, 1.0, 1.6, 2.5])
def test_a_stopped_reference_is_flagged_within_four_fb_cycles_and_its_sync(tmp_path, ratio, stop_high):
    result = run(tmp_path, RATIO=ratio, STOP_HIGH=stop_high)
    print(f"fb at {ratio} x reference, stopped {'high' if stop_high else 'low'}: {result}")

    # quiet while the reference runs, with fb from 0.3 to 2.5 times the reference
    assert result["false_alarms"] == 0
    assert result["missing_running"] == 0

    # four fb cycles with no mark, after the two to four fb edges that carry the last mark across
    assert result["reference_level"] == stop_high
    assert 6 <= result["fb_edges_to_missing"] <= 8

    # the flag holds until the reference domain clears it
    assert result["missing_after_return"] == 1
    assert result["missing_after_clear"] == 0
    assert result["missing_rearmed"] == 0

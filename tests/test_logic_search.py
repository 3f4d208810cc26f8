"""Band search by frequency counting"""
import random
import shutil
import subprocess

import pytest

from test_logic_rtl import BENCHES, ROOT, RTL, simulate, values

WINDOW = 512
MISS_LIMIT = 16


def search(tmp_path, ratios, rtl=None):
    """Run the search against fb at these ratios to the reference, one a band."""
    assert len(ratios) == 16 and all(later > earlier for earlier, later in zip(ratios, ratios[1:]))
    cases = "\n".join(f"        {band}: band_ratio = {ratio!r};" for band, ratio in enumerate(ratios))
    (tmp_path / "band_table.svh").write_text(
        "function automatic real band_ratio(input logic [3:0] band);\n"
        "    case (band)\n" + cases + "\n        default: band_ratio = 1.0;\n    endcase\nendfunction\n")
    lines = simulate(tmp_path, BENCHES / "search_tb.sv", "search_tb", include=tmp_path,
                     parameters={"WINDOW": WINDOW, "MISS_LIMIT": MISS_LIMIT}, rtl=rtl)
    counted = []
    for line in lines:
        if line.startswith("measured"):
            print(line)
            counted.append(int(line.split()[2]))
    result = {name: values(lines, name)[-1] for name in ("band", "fail", "done", "measurements")}
    assert len(counted) == result["measurements"]

    # the decision reuses the counts of the approach, so no band is counted twice
    assert len(set(counted)) == len(counted), f"a band was counted twice: {counted}"
    return result


def nearest(ratios):
    """Band whose count lies nearest the window, and whether it misses by more than the limit."""
    misses = [abs(ratio - 1) * WINDOW for ratio in ratios]
    band = min(range(16), key=lambda code: misses[code])
    return band, misses[band] > MISS_LIMIT


def even_bands(first, step=0.03):
    return [first + step * band for band in range(16)]


@pytest.mark.parametrize("first, expected", [
    (0.81, 6),     # band 6 at 0.99 beats band 7 at 1.02
    (0.795, 7),    # band 7 at 1.005 beats band 6 at 0.975
    (0.70, 10),    # exactly on band 10
    (0.55, 15),    # top band at 1.0
    (1.0, 0),      # bottom band at 1.0
])
def test_search_ends_on_the_nearest_band(tmp_path, first, expected):
    ratios = even_bands(first)
    assert nearest(ratios) == (expected, False)
    result = search(tmp_path, ratios)
    print(f"bands from {first}: {result}")

    # four steps, and a fifth only for the bottom band, which the approach never counts
    measurements = 5 if expected == 0 else 4
    assert result == {"band": expected, "fail": 0, "done": 1, "measurements": measurements}


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_search_on_uneven_bands(tmp_path, seed):
    # spans of 8 to 15 %, keeping the nearer neighbour at least 2 % closer than the farther one
    generator = random.Random(seed)
    while True:
        ratios = [generator.uniform(0.5, 0.7)]
        for _ in range(15):
            ratios.append(ratios[-1] * (1 + generator.uniform(0.03, 0.06)))
        misses = sorted(abs(ratio - 1) for ratio in ratios)
        if ratios[0] < 0.97 and ratios[-1] > 1.03 and misses[1] - misses[0] > 0.02:
            break
    expected, _ = nearest(ratios)
    result = search(tmp_path, ratios)
    print(f"seed {seed}: expected band {expected}, {result}")
    assert result["band"] == expected
    assert result["fail"] == 0


@pytest.mark.parametrize("first, expected", [
    (1.08, 0),     # every band too fast
    (0.40, 15),    # every band too slow, top at 0.85
])
def test_search_that_cannot_reach_the_target_fails_on_the_nearest_band(tmp_path, first, expected):
    ratios = even_bands(first)
    assert nearest(ratios) == (expected, True)
    result = search(tmp_path, ratios)
    print(f"bands from {first}: {result}")
    assert result["band"] == expected
    assert result["fail"] == 1
    assert result["done"] == 1
    assert result["measurements"] == (5 if expected == 0 else 4)


def test_the_planted_half_fault_still_applies_and_is_caught(tmp_path):
    # copy the RTL, apply the fault and search on even bands
    patch = ROOT / "tests" / "faults" / "logic_band_half.patch"
    copy = tmp_path / "copy"
    shutil.copytree(RTL, copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    faulty = sorted((copy / "rtl").glob("*.sv"))
    result = search(tmp_path, even_bands(0.81), rtl=faulty)
    print(f"with the fault: {result}")
    assert result["band"] != 6

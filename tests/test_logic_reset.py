"""Known outputs after reset"""
import re

from test_logic_rtl import BENCHES, simulate, values

LINE = re.compile(r"^(reset|released) (\w+) (\S+) ([01xzXZ]+)$")
OUTPUTS = {"en", "wake", "pen", "oen", "pd", "c", "ic", "rs", "hold", "pre", "rstn", "lock"}


def unknown_bits(lines, module):
    """Bits of a module's outputs that are neither 0 nor 1, by phase and output."""
    found = {}
    seen = set()
    for line in lines:
        match = LINE.match(line)
        if not match or match.group(2) != module:
            continue
        phase, _, name, bits = match.groups()
        seen.add(name.split("@")[0])
        found[phase, name] = sum(bit not in "01" for bit in bits)
    return found, seen


def test_every_output_is_known_after_reset(tmp_path):
    lines = simulate(tmp_path, BENCHES / "reset_tb.sv", "reset_tb")

    # every port of pll_ctrl, bit by bit, in reset and after release
    found, seen = unknown_bits(lines, "pll_ctrl")
    assert seen == OUTPUTS | {"reg_rdata"}, f"outputs printed: {sorted(seen)}"
    assert {phase for phase, _ in found} == {"reset", "released"}
    total = sum(found.values())
    print(f"reset_unknowns = {total}")
    assert total == 0, {key: count for key, count in found.items() if count}


def test_the_check_counts_an_unreset_and_an_undriven_output(tmp_path):
    lines = simulate(tmp_path, BENCHES / "reset_tb.sv", "reset_tb")

    # two unreset bits of count and the floating spare
    found, _ = unknown_bits(lines, "floating_output")
    print(f"floating_output unknown bits: {found}")
    assert found["reset", "count"] == 2
    assert found["reset", "spare"] == 1
    assert found["released", "spare"] == 1


def test_reset_acts_without_a_clock_edge_and_releases_on_the_second(tmp_path):
    lines = simulate(tmp_path, BENCHES / "reset_tb.sv", "reset_tb")

    # awake before the reset, back to power-down 10 ps after it with no reference edge between
    woken = next(line for line in lines if line.startswith("woken "))
    asserted = next(line for line in lines if line.startswith("asserted "))
    print(woken)
    print(asserted)
    assert woken.split()[1:] == ["en=0", "wake=1", "pd=0", "hold=0", "pre=10"]
    assert asserted.split()[1:] == ["en=0", "wake=0", "pd=1", "hold=0", "pre=00"]
    assert values(lines, "release_edges") == [2]

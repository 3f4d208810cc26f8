"""Lock and loss-of-lock detector"""
from test_logic_rtl import BENCHES, simulate

GOOD = (1, 1, 1)        # enabled, one fb edge, in window
OUT = (1, 1, 0)
SLIP = (1, 0, 1)
EXTRA = (1, 2, 1)
OFF = (0, 1, 1)


def run(tmp_path, entries):
    """Flags after each cycle of (enable, fb edges, inwin) entries."""
    (tmp_path / "pattern.hex").write_text(
        "".join(f"{enable << 3 | edges << 1 | inwin:x}\n" for enable, edges, inwin in entries))
    lines = simulate(tmp_path, BENCHES / "lock_tb.sv", "lock_tb", parameters={"CYCLES": len(entries)},
                     cwd=tmp_path)
    flags = [tuple(int(word) for word in line.split()[3::2]) for line in lines if line.startswith("cycle ")]
    assert len(flags) == len(entries)
    return flags


def first(flags, which, value=1):
    index = {"lock": 0, "loss": 1}[which]
    return next((cycle for cycle, flag in enumerate(flags) if flag[index] == value), None)


def test_lock_after_exactly_32_good_cycles(tmp_path):
    flags = run(tmp_path, [GOOD] * 40)
    print(f"lock from cycle {first(flags, 'lock')}")
    assert first(flags, "lock") == 31


def test_a_break_in_acquisition_restarts_the_count(tmp_path):
    # 31 good cycles, then one out of the window, one slip or one extra edge
    for breaking in (OUT, SLIP, EXTRA):
        flags = run(tmp_path, [GOOD] * 31 + [breaking] + [GOOD] * 40)
        print(f"{breaking}: lock from cycle {first(flags, 'lock')}")
        assert first(flags, "lock") == 31 + 32


def test_a_count_miss_of_one_loses_lock_at_once(tmp_path):
    for breaking in (SLIP, EXTRA):
        flags = run(tmp_path, [GOOD] * 40 + [breaking] + [GOOD] * 5)
        print(f"{breaking}: loss at cycle {first(flags, 'loss')}")
        assert first(flags, "loss") == 40
        assert flags[40] == (0, 1)
        assert all(flag == (0, 0) for flag in flags[41:])


def test_four_cycles_out_of_the_window_lose_lock_and_three_do_not(tmp_path):
    flags = run(tmp_path, [GOOD] * 40 + [OUT] * 3 + [GOOD] + [OUT] * 3 + [GOOD] * 5 + [OUT] * 4 + [GOOD] * 3)
    print(f"loss at cycle {first(flags, 'loss')}")
    assert all(flag == (1, 0) for flag in flags[31:52])
    assert first(flags, "loss") == 55
    assert flags[55] == (0, 1)


def test_disable_clears_lock(tmp_path):
    flags = run(tmp_path, [GOOD] * 40 + [OFF] + [GOOD] * 3)
    assert flags[39] == (1, 0)
    assert flags[40] == (0, 0)
    assert first(flags, "loss") is None

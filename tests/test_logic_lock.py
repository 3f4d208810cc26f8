"""Lock, loss-of-lock and lock flag detector"""
from test_logic_rtl import BENCHES, simulate

GOOD = (1, 1, 1)        # enabled, one fb edge, in window
OUT = (1, 1, 0)
SLIP = (1, 0, 1)
EXTRA = (1, 2, 1)
OFF = (0, 1, 1)
WRITE = (1, 1, 1, 1)    # a good cycle with an accepted code write


def run(tmp_path, entries):
    """(lock, loss, flag) after each cycle of (enable, fb edges, inwin[, code write]) entries."""
    words = []
    for entry in entries:
        enable, edges, inwin, write = (*entry, 0)[:4]
        words.append(f"{write << 4 | enable << 3 | edges << 1 | inwin:x}\n")
    (tmp_path / "pattern.hex").write_text("".join(words))
    lines = simulate(tmp_path, BENCHES / "lock_tb.sv", "lock_tb", parameters={"CYCLES": len(entries)},
                     cwd=tmp_path)
    flags = [tuple(int(word) for word in line.split()[3::2]) for line in lines if line.startswith("cycle ")]
    assert len(flags) == len(entries)
    return flags


def first(flags, which, value=1):
    index = {"lock": 0, "loss": 1, "flag": 2}[which]
    return next((cycle for cycle, flag in enumerate(flags) if flag[index] == value), None)


def test_lock_after_exactly_32_good_cycles(tmp_path):
    flags = run(tmp_path, [GOOD] * 40)
    print(f"lock from cycle {first(flags, 'lock')}, flag from cycle {first(flags, 'flag')}")
    assert first(flags, "lock") == 31

    # the flag follows half a cycle after the 33rd
    assert first(flags, "flag") == 33


def test_a_break_in_acquisition_restarts_the_count(tmp_path):
    # 31 good cycles, then one out of the window, one slip or one extra edge
    for breaking in (OUT, SLIP, EXTRA):
        flags = run(tmp_path, [GOOD] * 31 + [breaking] + [GOOD] * 40)
        print(f"{breaking}: lock from cycle {first(flags, 'lock')}")
        assert first(flags, "lock") == 31 + 32


def test_a_count_miss_of_one_loses_lock_at_once(tmp_path):
    for breaking in (SLIP, EXTRA):
        flags = run(tmp_path, [GOOD] * 40 + [breaking] + [GOOD] * 5)
        print(f"{breaking}: loss at cycle {first(flags, 'loss')}, flags {flags[39:43]}")
        assert first(flags, "loss") == 40
        assert flags[40][:2] == (0, 1)
        assert all(flag[:2] == (0, 0) for flag in flags[41:])

        # the flag falls with lock
        assert flags[40][2] == 1 and flags[41][2] == 0
        assert all(flag[2] == 0 for flag in flags[41:])


def test_four_cycles_out_of_the_window_lose_lock_and_three_do_not(tmp_path):
    flags = run(tmp_path, [GOOD] * 40 + [OUT] * 3 + [GOOD] + [OUT] * 3 + [GOOD] * 5 + [OUT] * 4 + [GOOD] * 3)
    print(f"loss at cycle {first(flags, 'loss')}")
    assert all(flag[:2] == (1, 0) for flag in flags[31:52])
    assert first(flags, "loss") == 55
    assert flags[55][:2] == (0, 1)


def test_the_flag_falls_at_the_second_out_of_window_comparison(tmp_path):
    flags = run(tmp_path, [GOOD] * 40 + [OUT] + [GOOD] * 40 + [OUT] * 2 + [GOOD] * 40)

    # a single one keeps the flag
    single = [flag[2] for flag in flags[38:44]]
    print(f"flag around the single one: {single}")
    assert all(flag[2] == 1 for flag in flags[33:81])

    # the second of two drops it as that comparison is read, lock stays
    pair = [flag[2] for flag in flags[79:85]]
    print(f"flag around the pair: {pair}")
    assert flags[81][2] == 1 and flags[82][2] == 0
    assert all(flag[:2] == (1, 0) for flag in flags[31:])

    # and it rises again after 32 good cycles
    assert first(flags[83:], "flag") == 32


def test_a_code_write_drops_the_flag_but_keeps_lock(tmp_path):
    flags = run(tmp_path, [GOOD] * 40 + [WRITE] + [GOOD] * 40)
    print(f"flags around the write: {flags[39:43]}")

    # cleared on the write's edge, seen half a cycle later
    assert flags[40][2] == 1 and flags[41][2] == 0
    assert all(flag[:2] == (1, 0) for flag in flags[31:])
    assert first(flags[41:], "flag") == 32


def test_disable_clears_lock(tmp_path):
    flags = run(tmp_path, [GOOD] * 40 + [OFF] + [GOOD] * 3)
    assert flags[39][:2] == (1, 0)
    assert flags[40][:2] == (0, 0)
    assert flags[41][2] == 0
    assert first(flags, "loss") is None

"""Sequencer of pll_ctrl against a behavioural core"""
import re

import pytest

from bench import codes, gen_trim
from test_logic_rtl import BENCHES, simulate, values

PINS = re.compile(r"^pins (\d+) (\d+) (.*)$")
WAKE_CYCLES = 64
RING_WAKE_CYCLES = 16
GAIN_WINDOW = 1024
C1_WAIT_CYCLES = 1536
REFRESH_CYCLES = 600
LOCK, LOL, CAL_DONE, CAL_FAIL, REF_LOST, WR_REFUSED = (1 << bit for bit in range(6))


def even_bands(first=0.80, step=0.03):
    return [first + step * band for band in range(16)]


def run(tmp_path, scenario, ratios=None, **parameters):
    """Run one scenario; return the pin records and the printed figures."""
    ratios = ratios or even_bands()
    cases = "\n".join(f"        {band}: band_ratio = {ratio!r};" for band, ratio in enumerate(ratios))
    (tmp_path / "band_table.svh").write_text(
        "function automatic real band_ratio(input logic [3:0] band);\n"
        "    case (band)\n" + cases + "\n        default: band_ratio = 1.0;\n    endcase\nendfunction\n")
    parameters = {"SCENARIO": scenario, "REFRESH_CYCLES": REFRESH_CYCLES, **parameters}
    lines = simulate(tmp_path, BENCHES / "system_tb.sv", "system_tb", include=tmp_path, parameters=parameters,
                     extra=[BENCHES / "core_model.sv"])

    # keep one record a time step, the last one
    records = {}
    for line in lines:
        match = PINS.match(line)
        if match:
            pins = dict(item.split("=") for item in match.group(3).split())
            if "x" in pins.values():
                continue
            records[int(match.group(1))] = (int(match.group(2)), {key: int(value) for key, value in pins.items()})
    pins = [(time, cycle, state) for time, (cycle, state) in sorted(records.items())]
    figures = {}
    for line in lines:
        match = re.match(r"^(\w+) = (-?\d+)$", line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    return pins, figures


def spans(pins, **wanted):
    """(first cycle, last cycle) of each stretch in which the pins hold the wanted values."""
    found = []
    start = None
    for index, (_, cycle, state) in enumerate(pins):
        holds = all(state[key] == value for key, value in wanted.items())
        if holds and start is None:
            start = cycle
        if not holds and start is not None:
            found.append((start, cycle))
            start = None
    if start is not None:
        found.append((start, None))
    return found


def between(pins, first, last=None):
    return [record for record in pins if record[1] >= first and (last is None or record[1] < last)]


def on_rising_edge(time, period):
    return time % period == period // 2


@pytest.mark.parametrize("fref_code, period, ratio_per_volt", [
    (7, 3200, 0.6),     # 3 GHz/V at 312.5 MHz
    (7, 3200, 1.0),     # 5 GHz/V at 312.5 MHz
    (0, 4000, 0.5),     # 2 GHz/V at 250 MHz
    (0, 4000, 0.3),     # 1.2 GHz/V at 250 MHz, beyond the nominal resistor
    (0, 4000, 1.4),     # 5.6 GHz/V at 250 MHz, below the nominal resistor
])
def test_cold_start_calibrates_and_locks(tmp_path, fref_code, period, ratio_per_volt):
    pins, figures = run(tmp_path, 1, FREF_CODE=fref_code, REF_PERIOD=float(period),
                        RATIO_PER_VOLT=ratio_per_volt)
    fref = 1e12 / period

    # bias and ring wake together, with the tail filter shorted for the wake count
    wake = spans(pins, en=1, wake=1, pd=0, pen=0, oen=0)
    assert len(wake) == 1
    assert wake[0][1] - wake[0][0] == WAKE_CYCLES
    print(f"wake: cycles {wake[0]}")

    # band search at the middle preset with hold set, from the middle band to the nearest
    search = spans(pins, pre=2, hold=1, rstn=1, pen=0)
    assert len(search) == 1 and search[0][0] == wake[0][1]
    bands = [state["band"] for _, _, state in between(pins, *search[0])]
    print(f"bands searched: {bands}")
    assert bands[0] == 8 and bands[-1] == 7

    # gain counts at the quarter presets with hold set
    lower = spans(pins, pre=1, hold=1, rstn=1)
    upper = spans(pins, pre=3, hold=1, rstn=1)
    assert len(lower) == 1 and len(upper) == 1
    assert lower[0][0] == search[0][1] and upper[0][0] == lower[0][1]
    for first, last in (lower[0], upper[0]):
        assert GAIN_WINDOW < last - first <= GAIN_WINDOW + 32

    # C1 follows the middle preset with hold clear before the preset is released
    precharge = spans(pins, pre=2, hold=0, pen=0)
    assert len(precharge) == 1
    assert precharge[0][1] - precharge[0][0] >= C1_WAIT_CYCLES

    # divider restart on a reference edge, then the pump
    restart = [time for time, cycle, state in pins if cycle >= precharge[0][1] and state["rstn"] == 1][0]
    assert on_rising_edge(restart, period)
    acquire = [state for _, cycle, state in pins if cycle >= precharge[0][1] and state["rstn"] == 1][0]
    assert acquire["pen"] == 1 and acquire["pre"] == 0 and acquire["hold"] == 0

    # the output stays off until lock
    first_lock = figures["start_lock_cycle"]
    assert all(state["oen"] == 0 for _, cycle, state in pins if cycle < first_lock)
    assert pins[-1][2]["oen"] == 1 and pins[-1][2]["lock"] == 1
    assert first_lock - precharge[0][1] >= 32

    # codes against the Python pick at the counted difference
    difference = figures["gain_difference"]
    expected_difference = ratio_per_volt * gen_trim.PRESET_STEP_V * GAIN_WINDOW
    rs_code, icp_code, _ = codes.pick_codes(gen_trim.gain_from_count(difference, gen_trim.REFERENCE_HZ[fref_code]),
                                            gen_trim.REFERENCE_HZ[fref_code])
    print(f"D {difference} (ring {expected_difference:.2f}), codes rs {figures['locked_rsel']} "
          f"icp {figures['locked_icp']}, pick rs {rs_code} icp {icp_code}")
    # each count is off by under one edge, so the difference by under two
    assert abs(difference - expected_difference) < 2
    assert (figures["locked_rsel"], figures["locked_icp"]) == (rs_code, icp_code)
    assert figures["locked_band"] == 7
    assert figures["locked_status"] == LOCK | CAL_DONE
    assert fref == pytest.approx(gen_trim.REFERENCE_HZ[fref_code])


@pytest.mark.parametrize("ratios, ratio_per_volt, band", [
    (even_bands(1.10), 0.6, 0),      # every band too fast
    (even_bands(0.40), 0.6, 15),     # every band too slow
    (even_bands(), -0.6, 7),         # gain of the wrong sign
])
def test_failed_calibration_keeps_the_nearest_band_and_never_locks(tmp_path, ratios, ratio_per_volt, band):
    pins, figures = run(tmp_path, 8, ratios=ratios, RATIO_PER_VOLT=ratio_per_volt)
    print(f"status {figures['failed_status']}, band {figures['failed_band']}")
    assert figures["failed_status"] == CAL_FAIL
    assert figures["failed_band"] == band
    assert figures["lock_seen"] == 0
    assert all(state["oen"] == 0 and state["pen"] == 0 for _, _, state in pins)


@pytest.mark.parametrize("gate", [0, 1])
def test_loss_of_lock_keeps_the_codes_and_reacquires_without_a_band_search(tmp_path, gate):
    pins, figures = run(tmp_path, 2, GATE=gate)
    codes_locked = (figures["locked_band"], figures["locked_icp"], figures["locked_rsel"])
    first_lock = figures["start_lock_cycle"]

    # a count miss of one sets lol and keeps every code
    assert figures["after_miss_status"] == LOL | CAL_DONE
    assert (figures["after_miss_band"], figures["after_miss_icp"], figures["after_miss_rsel"]) == codes_locked

    # three cycles out of the window keep lock, four lose it
    assert figures["after_three_out_status"] == LOCK | CAL_DONE
    assert figures["after_four_out_status"] == LOL | CAL_DONE
    assert figures["relocked_status"] == LOCK | CAL_DONE

    # standby-exit path: the divider restarts, the preset and the band stay put
    after = between(pins, first_lock)
    assert all(state["pre"] == 0 and state["wake"] == 0 and state["en"] == 1 for _, _, state in after)
    assert {(state["band"], state["ic"], state["rs"]) for _, _, state in after} == {codes_locked}
    restarts = spans(after, rstn=0)
    assert len(restarts) == 2
    for first, last in restarts:
        assert last - first >= RING_WAKE_CYCLES

    # the output drops during lol only with the gate bit
    off = spans(after, oen=0)
    print(f"gate {gate}: oen off {off}, restarts {restarts}")
    if gate:
        assert len(off) == 2
        for (off_first, off_last), (restart_first, _) in zip(off, restarts):
            assert off_first == restart_first
    else:
        assert off == []


@pytest.mark.parametrize("stop_high", [1, 0])
def test_stopped_reference_turns_the_pump_off_at_once_and_returns_by_standby_exit(tmp_path, stop_high):
    pins, figures = run(tmp_path, 3, STOP_HIGH=stop_high)
    stop = figures["stop_time"]

    # pen off, hold on and lock off within a few fb cycles, with no reference edge
    reaction = [(time, state) for time, _, state in pins if time > stop and state["pen"] == 0][0]
    print(f"stopped {'high' if stop_high else 'low'}: pump off {reaction[0] - stop} ps after the stop")
    assert reaction[0] - stop < 9 * 3200
    assert reaction[1]["hold"] == 1 and reaction[1]["lock"] == 0
    assert figures["stopped_pen"] == 0 and figures["stopped_hold"] == 1 and figures["stopped_lock"] == 0

    # ref_lost is set, the codes kept, and no band search runs
    assert figures["returned_status"] == REF_LOST | CAL_DONE
    after = between(pins, figures["start_lock_cycle"])
    assert all(state["pre"] == 0 for _, _, state in after)
    assert (figures["relocked_band"], figures["relocked_icp"]) == (figures["locked_band"], figures["locked_icp"])
    assert figures["relocked_status"] == LOCK | REF_LOST | CAL_DONE


def test_reference_pause_during_the_band_search_restarts_calibration(tmp_path):
    pins, figures = run(tmp_path, 4)

    # the search starts over from the middle band
    after = between(pins, figures["return_cycle"])
    searched = [state["band"] for _, _, state in after if state["pre"] == 2 and state["hold"] == 1]
    print(f"bands after the pause: {searched}")
    assert searched[0] in (6, 8) and 8 in searched and searched[-1] == 7
    assert spans(after, pre=1, hold=1) and spans(after, pre=3, hold=1)
    assert figures["relocked_status"] == LOCK | REF_LOST | CAL_DONE
    assert figures["relocked_band"] == 7


def test_standby_keeps_the_codes_and_refreshes_with_the_output_off(tmp_path):
    pins, figures = run(tmp_path, 5)
    locked = (figures["locked_band"], figures["locked_icp"], figures["locked_rsel"])
    entry = figures["standby_cycle"]
    leave = figures["exit_cycle"]

    # standby: ring, pump and dividers off, bias on, hold set
    during = between(pins, entry + 1, leave)
    idle = spans(during, en=0, pen=0, rstn=0, hold=1, pd=0, oen=0)
    assert len(idle) >= 3
    assert all(state["oen"] == 0 and state["pd"] == 0 for _, _, state in during)
    assert {(state["band"], state["ic"], state["rs"]) for _, _, state in during} == {locked}

    # each refresh wakes the ring and relocks, one refresh interval apart
    wakes = spans(during, en=1, wake=1)
    print(f"refresh wakes: {wakes}")
    assert len(wakes) == 2
    assert all(last - first == RING_WAKE_CYCLES for first, last in wakes)
    assert wakes[1][0] - wakes[0][0] > REFRESH_CYCLES
    assert all(state["lock"] == 0 for _, _, state in during)

    # cal_start in standby changes nothing and sets wr_refused
    assert figures["standby_status"] == CAL_DONE
    assert figures["refused_status"] == WR_REFUSED | CAL_DONE
    assert (figures["refused_band"], figures["refused_icp"], figures["refused_rsel"]) == locked

    # exit: ring wake, hold clear, divider restart on a reference edge
    back = between(pins, leave)
    exit_wake = spans(back, en=1, wake=1, hold=1, rstn=0)
    assert len(exit_wake) == 1 and exit_wake[0][1] - exit_wake[0][0] == RING_WAKE_CYCLES
    restart = [time for time, cycle, state in back if cycle > exit_wake[0][1] and state["rstn"] == 1][0]
    assert on_rising_edge(restart, 3200)
    assert figures["resumed_status"] == LOCK | CAL_DONE
    assert pins[-1][2]["oen"] == 1


def test_conflicting_writes_are_refused(tmp_path):
    pins, figures = run(tmp_path, 6)

    # a code write in automatic mode
    assert figures["code_in_automatic_status"] == WR_REFUSED | LOCK | CAL_DONE
    assert figures["code_in_automatic_band"] == figures["locked_band"]

    # cleared by writing it back
    assert figures["cleared_status"] == LOCK | CAL_DONE

    # manual writes are taken
    assert (figures["manual_band"], figures["manual_icp"], figures["manual_rsel"]) == (4, 21, 2)
    assert figures["manual_status"] & WR_REFUSED == 0

    # cal_start together with standby
    assert figures["cal_start_with_standby_status"] & WR_REFUSED
    assert (figures["cal_start_with_standby_band"], figures["cal_start_with_standby_icp"]) == (4, 21)
    assert pins[-1][2]["en"] == 1 and pins[-1][2]["pen"] == 1


def test_manual_codes_then_calibration_on_cal_start(tmp_path):
    pins, figures = run(tmp_path, 7)

    # manual mode skips the band search
    assert figures["before_manual_status"] & WR_REFUSED
    assert (figures["manual_band"], figures["manual_icp"], figures["manual_rsel"]) == (7, 20, 1)
    assert figures["manual_status"] & LOCK
    assert not spans(between(pins, 0, figures["manual_lock_cycle"]), pre=2, hold=1, rstn=1)

    # cal_start runs a calibration with the output off until lock
    start = figures["cal_start_cycle"]
    during = between(pins, start + 4, figures["calibrated_lock_cycle"])
    assert spans(during, pre=2, hold=1, rstn=1)
    assert all(state["oen"] == 0 for _, _, state in during)
    assert figures["calibrating_status"] & (LOCK | CAL_DONE) == 0
    assert figures["calibrated_status"] & (LOCK | CAL_DONE) == LOCK | CAL_DONE
    assert (figures["calibrated_band"], figures["calibrated_icp"], figures["calibrated_rsel"]) == (7, 17, 1)


def test_short_counts_and_waits_for_tests(tmp_path):
    small = {"WAKE_CYCLES": 8, "RING_WAKE_CYCLES": 4, "BAND_WINDOW": 256, "BAND_MISS": 16,
             "GAIN_COUNT_WINDOW": 256, "C1_WAIT_CYCLES": 40}
    pins, figures = run(tmp_path, 2, **small)

    # each wait and window takes its parameter
    wake = spans(pins, en=1, wake=1)
    assert wake[0][1] - wake[0][0] == 8
    lower = spans(pins, pre=1, hold=1)
    assert 256 < lower[0][1] - lower[0][0] <= 256 + 32
    precharge = spans(pins, pre=2, hold=0)
    assert 40 <= precharge[0][1] - precharge[0][0] < 44
    restarts = spans(between(pins, figures["start_lock_cycle"]), rstn=0)
    assert all(4 <= last - first < 8 for first, last in restarts)

    # a quarter of the gain window, scaled up for the trim table
    difference = figures["gain_difference"]
    print(f"D {difference} from a 256-cycle count, codes {figures['locked_icp']} {figures['locked_rsel']}")
    assert difference % 4 == 0 and abs(difference - 61.44) < 8
    rs_code, icp_code, _ = codes.pick_codes(gen_trim.gain_from_count(difference, gen_trim.REFERENCE_HZ[7]),
                                            gen_trim.REFERENCE_HZ[7])
    assert (figures["locked_rsel"], figures["locked_icp"]) == (rs_code, icp_code)
    assert figures["relocked_status"] == LOCK | CAL_DONE

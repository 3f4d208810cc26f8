"""Sequencer of pll_ctrl against a behavioural core"""
import fractions
import math
import re

import pytest

from bench import codes, gen_trim
from test_logic_rtl import BENCHES, simulate

PINS = re.compile(r"^pins (\d+) (\d+) (.*)$")
COUNTED = re.compile(r"^counted band (\d+) at (\d+)$")
WAKE_NS = 3750
C1_NS = 5750
RING_WAKE_NS = 51
PRESET_SETTLE_NS = 51
BAND_WINDOW = 128
GAIN_WINDOW = 1024
ACQUIRE_TIMEOUT_CYCLES = 4096
REFRESH_CYCLES = 600
COLD_START_BUDGET_S = 17.6e-6
LOCK, LOL, CAL_DONE, CAL_FAIL, REF_LOST, WR_REFUSED, ACQ_FAIL = (1 << bit for bit in range(7))


def cycles(nanoseconds, fref_code):
    """A wait in reference cycles, rounded up, at the reference of this code."""
    fref = fractions.Fraction(250_000_000) + fractions.Fraction(62_500_000) * fref_code / 7
    assert float(fref) == pytest.approx(gen_trim.REFERENCE_HZ[fref_code])
    return math.ceil(nanoseconds * fref / 1_000_000_000)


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
    counted = []
    for line in lines:
        match = COUNTED.match(line)
        if match:
            counted.append((int(match.group(1)), int(match.group(2))))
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
    figures["counted"] = counted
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


@pytest.mark.parametrize("wake_ns, c1_ns, ring_ns, preset_ns", [
    (WAKE_NS, C1_NS, RING_WAKE_NS, PRESET_SETTLE_NS),
    (2999, 3001, 77, 40),       # the rest of C1 shorter than the preset's settling
    (1, 100000, 1, 1),          # one cycle at least, and a long rest
    (6350, 4200, 51, 51),       # C1 settled within the wake, so only the preset's settling follows
])
def test_every_wait_is_rounded_up_at_every_reference_code(tmp_path, wake_ns, c1_ns, ring_ns, preset_ns):
    lines = simulate(tmp_path, BENCHES / "waits_tb.sv", "waits_tb",
                     parameters={"WAKE_NS": wake_ns, "C1_NS": c1_ns, "RING_WAKE_NS": ring_ns,
                                 "PRESET_SETTLE_NS": preset_ns})
    found = {int(words[1]): tuple(int(word) for word in words[2:])
             for words in (line.split() for line in lines if line.startswith("waits "))}
    assert sorted(found) == list(range(8))
    for code, waits in found.items():
        preset = cycles(preset_ns, code)
        expected = (cycles(wake_ns, code), cycles(ring_ns, code), preset,
                    max(cycles(max(c1_ns - wake_ns, 0), code), preset))
        print(f"code {code}: wake, ring, preset, rest of C1 {waits}")
        assert waits == expected


def test_a_wait_beyond_the_timer_does_not_build(tmp_path):
    # 300 us is 93750 cycles at 312.5 MHz, beyond the 16-bit timer
    with pytest.raises(AssertionError, match="overflows the wait timer"):
        simulate(tmp_path, BENCHES / "waits_tb.sv", "waits_tb", parameters={"C1_NS": 300000})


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
    enabled = figures["enable_cycle"]
    preset = cycles(PRESET_SETTLE_NS, fref_code)

    # bias wake with C1 charging at the middle preset, the ring only for its last part
    wake = spans(pins, wake=1, pd=0, pen=0, oen=0, rstn=0, hold=0, pre=2)
    assert len(wake) == 1
    assert wake[0][1] - wake[0][0] == cycles(WAKE_NS, fref_code)
    ring = spans(pins, wake=1, en=1)
    assert len(ring) == 1 and ring[0][1] == wake[0][1]
    assert ring[0][1] - ring[0][0] == cycles(RING_WAKE_NS, fref_code)
    assert spans(pins, wake=1, en=0)[0] == (wake[0][0], ring[0][0])
    print(f"wake: cycles {wake[0]}, ring from {ring[0][0]}")

    # band search at the middle preset with hold set, from the middle band to the nearest
    search = spans(pins, pre=2, hold=1, rstn=1, pen=0)
    assert len(search) == 1 and search[0][0] == wake[0][1]
    bands = [state["band"] for _, _, state in between(pins, *search[0])]
    print(f"bands searched: {bands}, counted {figures['counted']}")
    assert bands[0] == 8 and bands[-1] == 7

    # four counts, none of a band already counted
    counted = [band for band, _ in figures["counted"]]
    assert counted == [8, 4, 6, 7]
    assert 4 * (BAND_WINDOW + preset) < search[0][1] - search[0][0] <= 4 * (BAND_WINDOW + preset + 5)

    # gain counts at the quarter presets with hold set
    lower = spans(pins, pre=1, hold=1, rstn=1)
    upper = spans(pins, pre=3, hold=1, rstn=1)
    assert len(lower) == 1 and len(upper) == 1
    assert lower[0][0] == search[0][1] and upper[0][0] == lower[0][1]
    for first, last in (lower[0], upper[0]):
        assert GAIN_WINDOW + preset < last - first <= GAIN_WINDOW + preset + 4

    # C1 follows the middle preset with hold clear for the rest of its settling
    precharge = spans(pins, pre=2, hold=0, pen=0, wake=0)
    assert len(precharge) == 1 and precharge[0][0] == upper[0][1]
    assert precharge[0][1] - precharge[0][0] == cycles(C1_NS - WAKE_NS, fref_code)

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

    # the whole cold start, from the enable write to the flag
    cold = first_lock - enabled
    print(f"cold start at code {fref_code}: {cold} cycles, {cold / fref * 1e6:.2f} us")
    assert cold / fref < COLD_START_BUDGET_S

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
        assert last - first >= cycles(RING_WAKE_NS, 7)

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


@pytest.mark.parametrize("manual", [0, 1])
@pytest.mark.parametrize("pause_step", [0, 1])
def test_reference_pause_during_calibration_restarts_it_from_the_band_search(tmp_path, manual, pause_step):
    pins, figures = run(tmp_path, 4, MANUAL_MODE=manual, PAUSE_STEP=pause_step)
    where = ("band search", "gain count")[pause_step]
    mode = ("automatic", "manual")[manual]

    # the search starts over from the middle band, and the gain is counted again
    after = between(pins, figures["return_cycle"])
    searched = [state["band"] for _, _, state in after if state["pre"] == 2 and state["hold"] == 1]
    print(f"{mode}, pause in the {where}: bands after the pause {searched}")
    assert 8 in searched and searched[-1] == 7
    assert [band for band, cycle in figures["counted"] if cycle > figures["return_cycle"]][0] == 8
    assert spans(after, pre=1, hold=1) and spans(after, pre=3, hold=1)

    # no output and no calibration result until the new calibration locks
    assert figures["returned_status"] == REF_LOST
    assert all(state["oen"] == 0 for _, cycle, state in after if cycle < figures["returned_lock_cycle"])
    assert figures["relocked_status"] == LOCK | REF_LOST | CAL_DONE
    assert (figures["relocked_band"], figures["relocked_icp"], figures["relocked_rsel"]) == (7, 17, 1)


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
    assert all(last - first == cycles(RING_WAKE_NS, 7) for first, last in wakes)
    assert wakes[1][0] - wakes[0][0] > REFRESH_CYCLES
    assert all(state["lock"] == 0 for _, _, state in during)

    # cal_start in standby changes nothing and sets wr_refused
    assert figures["standby_status"] == CAL_DONE
    assert figures["refused_status"] == WR_REFUSED | CAL_DONE
    assert (figures["refused_band"], figures["refused_icp"], figures["refused_rsel"]) == locked

    # exit: ring wake, hold clear, divider restart on a reference edge
    back = between(pins, leave)
    exit_wake = spans(back, en=1, wake=1, hold=1, rstn=0)
    assert len(exit_wake) == 1 and exit_wake[0][1] - exit_wake[0][0] == cycles(RING_WAKE_NS, 7)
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


@pytest.mark.parametrize("manual", [0, 1])
def test_a_reacquisition_that_cannot_lock_sets_acq_fail(tmp_path, manual):
    pins, figures = run(tmp_path, 9, MANUAL_MODE=manual)
    mode = ("automatic", "manual")[manual]
    calibrated = CAL_DONE if not manual else 0

    # loss of lock, then the timeout counted from the acquisition's start, which the pins show a cycle late
    blocked = figures["unreachable_cycle"]
    acquiring = [first for first, _ in spans(between(pins, blocked), pen=1, rstn=1)][1] - 1
    timeout = figures["acq_fail_cycle"] - acquiring
    print(f"{mode}: acquisition from cycle {acquiring}, acq_fail after {timeout} cycles, "
          f"status {figures['timed_out_status']:08b}")
    assert timeout == ACQUIRE_TIMEOUT_CYCLES
    blocked_pins = between(pins, blocked + 8, figures["recalibrated_lock_cycle"])
    assert all(state["lock"] == 0 for _, _, state in blocked_pins)

    if manual:
        # the codes and the pump stay, with the output on, until the host starts a calibration
        waiting = between(pins, figures["acq_fail_cycle"], figures["cal_start_cycle"])
        assert figures["timed_out_status"] == LOL | ACQ_FAIL
        assert figures["waiting_status"] == LOL | ACQ_FAIL
        assert (figures["waiting_band"], figures["waiting_icp"], figures["waiting_rsel"]) == (7, 20, 1)
        assert all(state["pen"] == 1 and state["oen"] == 1 and state["hold"] == 0 for _, _, state in waiting)
        assert all(cycle > figures["cal_start_cycle"] for _, cycle in figures["counted"] if cycle > blocked)
    else:
        # the band search follows at once, with the output held off until the new lock
        assert figures["timed_out_status"] == ACQ_FAIL
        research = [cycle for _, cycle in figures["counted"] if cycle > blocked][0]
        assert 0 < research - figures["acq_fail_cycle"] <= 4
        assert all(state["oen"] == 0 for _, _, state in
                   between(pins, figures["acq_fail_cycle"] + 2, figures["recalibrated_lock_cycle"]))

    # acq_fail stays until the host writes it back
    assert figures["recalibrated_status"] == LOCK | CAL_DONE | ACQ_FAIL
    assert (figures["recalibrated_band"], figures["recalibrated_icp"]) == (7, 17)
    assert figures["cleared_status"] == LOCK | CAL_DONE
    assert calibrated == (0 if manual else CAL_DONE)


@pytest.mark.parametrize("out_cycles, falls, lost", [(1, False, False), (2, True, False), (3, True, False),
                                                     (4, True, True)])
def test_the_flag_falls_at_the_second_out_of_window_comparison(tmp_path, out_cycles, falls, lost):
    period = 3200
    pins, figures = run(tmp_path, 10, OUT_CYCLES=out_cycles)

    # comparisons from the first out-of-window one, made on the rising edge before out_time, to the fall
    first_comparison = figures["out_time"] - 200
    if falls:
        latency = (figures["out_fall_ps"] - first_comparison) / period
        print(f"{out_cycles} out of the window: flag falls {latency:.2f} cycles after the first")
        assert 1 < latency < 2

        # and stays low, with no runt, until 32 good cycles have passed
        low = [(first, last) for first, last in spans(pins, lock=0) if first >= figures["out_cycle"]][0]
        print(f"flag low over cycles {low}")
        assert low[1] - low[0] >= 32
    else:
        print(f"{out_cycles} out of the window: no fall")
        assert figures["out_fall_ps"] == 0 or figures["out_fall_ps"] < first_comparison
    expected = (LOL if lost else 0) | (0 if falls else LOCK)
    assert figures["after_out_status"] == expected


def test_the_flag_falls_before_each_code_write_changes_the_code(tmp_path):
    period = 3200
    pins, figures = run(tmp_path, 10, OUT_CYCLES=1)

    # the flag falls on the write's edge, and the code moves one cycle later
    for name in ("band_write", "icp_write", "rsel_write"):
        fall, move = figures[f"{name}_fall_ps"], figures[f"{name}_move_ps"]
        print(f"{name}: flag falls {fall} ps and the code moves {move} ps after the write's edge")
        assert 0 <= fall < move
        assert move == period
        assert figures[f"{name}_status"] & (LOCK | LOL | WR_REFUSED) == 0
    assert (figures["written_band"], figures["written_icp"], figures["written_rsel"]) == (6, 22, 2)
    assert figures["written_status"] == LOCK


def test_short_counts_and_waits_for_tests(tmp_path):
    small = {"WAKE_NS": 40, "RING_WAKE_NS": 13, "BAND_WINDOW": 256, "BAND_MISS": 16, "GAIN_COUNT_WINDOW": 256,
             "C1_NS": 200}
    pins, figures = run(tmp_path, 2, **small)

    # each wait and window takes its parameter
    wake = spans(pins, wake=1, pd=0)
    assert wake[0][1] - wake[0][0] == cycles(40, 7) == 13
    lower = spans(pins, pre=1, hold=1)
    assert 256 < lower[0][1] - lower[0][0] <= 256 + 32
    precharge = spans(pins, pre=2, hold=0, wake=0)
    assert precharge[0][1] - precharge[0][0] == cycles(160, 7) == 50
    restarts = spans(between(pins, figures["start_lock_cycle"]), rstn=0)
    assert all(cycles(13, 7) <= last - first < cycles(13, 7) + 4 for first, last in restarts)

    # a quarter of the gain window, scaled up for the trim table
    difference = figures["gain_difference"]
    print(f"D {difference} from a 256-cycle count, codes {figures['locked_icp']} {figures['locked_rsel']}")
    assert difference % 4 == 0 and abs(difference - 61.44) < 8
    rs_code, icp_code, _ = codes.pick_codes(gen_trim.gain_from_count(difference, gen_trim.REFERENCE_HZ[7]),
                                            gen_trim.REFERENCE_HZ[7])
    assert (figures["locked_rsel"], figures["locked_icp"]) == (rs_code, icp_code)
    assert figures["relocked_status"] == LOCK | CAL_DONE

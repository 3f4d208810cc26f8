"""Logic against the loop model"""
import dataclasses
import fractions
import functools
import math
import pathlib
import re

import cocotb
import numpy as np
from cocotb.triggers import Timer

from bench import codes, gen_trim
from bridge import (BAND, CAL_DONE, CAL_FAIL, CTRL, ICP, LOCK, LOL, REF_LOST, RSEL, STATUS, WR_REFUSED, Bridge,
                    flag_latency, nominal_parameters, watch_flag)
from model import edge, linear

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
SEQUENCER = ROOT / "rtl" / "pll_ctrl.sv"
TRIM_TABLE = ROOT / "rtl" / "trim_table.sv"

FREF_CODES = {250e6: 0, 312.5e6: 7}
ACQ_FAIL = 1 << 6
COLD_START_LIMIT = 20e-6        # cold_start row
RELOCK_LIMIT = 1e-6             # relock row
C1_SETTLED = 1e-3               # C1 within 1 mV of the middle preset at its release
RING_WAKE_NS = fractions.Fraction("51.2")  # ring_start limit, the end of the wake with en high
FLAG_LATENCY_LIMIT = 3          # flag_latency row, in comparisons
STOP_C1_LIMIT = 20e-3           # C1's move on reference loss
WATCHDOG_FB_CYCLES = 4
REFRESH_CYCLES = 32768
ACQUIRE_TIMEOUT_CYCLES = 4096
COUNT_BITS = 12

# disturbances in lock: one reference edge a quarter period early, and a reference phase step
GLITCH = 0.25
STEP = 300e-12

# steady static error near the window's edge, with white reference jitter of a fixed seed
STATIC_ERROR = 22e-12
RANDOM_ERROR = 3.5e-12
STEADY_CYCLES = 10000
SEED = 36

# At 312.5 MHz the nearest pair errs 0.5 to 1.3 points less than the resistor code nearest nominal from a
# count difference of 96 to 100, the widest such span, so a count one or two off still shows it.
TRIM_DIFFERENCE = 98


def phase(pins):
    """The sequencer's step as the core pins show it."""
    if pins.pd:
        return "off"
    if pins.wake:
        return "wake"
    if not pins.en:
        return "standby"
    if pins.hold and pins.pre == 2 and pins.rstn:
        return "band search"
    if pins.hold and pins.pre == 1:
        return "gain count, lower preset"
    if pins.hold and pins.pre == 3:
        return "gain count, upper preset"
    if pins.pre == 2 and not pins.hold:
        return "C1 precharge"
    if pins.lock:
        return "locked"
    if pins.pen:
        return "acquisition"
    return "held"


async def run_logged(bridge, cycles=None, condition=None, limit=None, what="", each=None):
    """Run cycles, logging every change of step, until condition holds or for a number of cycles; each,
    when given, is called with the bridge after every cycle."""
    count = 0
    step = phase(bridge.pins)
    while True:
        if cycles is not None and count >= cycles:
            return count
        await bridge.cycle()
        count += 1
        if each is not None:
            each(bridge)
        if phase(bridge.pins) != step:
            step = phase(bridge.pins)
            bridge.log.info(f"cycle {bridge.cycles}, {bridge.loop.time * 1e6:.3f} us: {step}, band "
                            f"{bridge.pins.band}, ic {bridge.pins.ic}, rs {bridge.pins.rs}, vctrl "
                            f"{bridge.loop.v:.4f} V")
        if condition is not None and condition(bridge.pins, bridge.status):
            return count
        if limit is not None and count >= limit:
            raise AssertionError(f"{what} did not happen within {limit} reference cycles")


async def reset_against(dut, parameters, note):
    """Reset pll_ctrl with the reference running and an empty filter, against a model; returns the bridge."""
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.fb.value = 0
    dut.inwin.value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = STATUS
    dut.reg_wdata.value = 0
    await Timer(1, "ns")
    bridge = Bridge(dut, parameters)
    bridge.log.info(note)
    await bridge.run(4)
    bridge.at_fall(("rst_n", 1))
    await bridge.run(4)
    return bridge


async def power_up(dut, fref, ring_scale=1.0):
    """Reset pll_ctrl against the model with nominal tt tables; returns the bridge."""
    return await reset_against(dut, nominal_parameters(fref, ring_scale),
                               f"reference {fref / 1e6:.1f} MHz; the model's tables are nominal at tt and not yet "
                               "fitted at the corner")


def control_word(fref, enable=1, standby=0, cal_start=0, manual=0, gate=0):
    return enable | standby << 1 | cal_start << 2 | manual << 3 | gate << 4 | FREF_CODES[fref] << 5


async def enable(bridge, fref, **fields):
    """Enable the logic; returns the time of the edge that took the write."""
    await bridge.write(CTRL, control_word(fref, **fields))
    return bridge.history[-1].time


def expected_codes(parameters, fref):
    """Band and gain count difference that the model's ring asks for."""
    ring = parameters.ring
    target = 16 * fref
    band = min(ring.bands, key=lambda code: abs(ring.frequency(code, 0.35) - target))
    lower, _, upper = parameters.taps
    difference = (ring.frequency(band, upper) - ring.frequency(band, lower)) / 16 * gen_trim.GAIN_WINDOW / fref
    return band, difference


def bandwidth_error(difference, fref, rs_code, icp_code):
    """Relative error from the trim's target of the unity-gain frequency with a pair of codes."""
    loop = gen_trim.loop_defaults()
    r = loop["r_nominal"] * codes.R_FACTORS[rs_code]
    found = linear.unity_gain_frequency(icp_code * loop["i_unit"], r, loop["c1"], loop["c2"],
                                        gen_trim.gain_from_count(difference, fref), loop["n"], fref,
                                        loop["block_delay"])
    return found / loop["target"] - 1


@functools.lru_cache(maxsize=None)
def nearest_pair(difference, fref):
    """Resistor and pump codes with the smallest bandwidth error at a count difference, from every pair."""
    pairs = [(rs_code, icp_code) for rs_code in range(len(codes.R_FACTORS))
             for icp_code in range(codes.PUMP_CODE_MIN, codes.PUMP_CODE_MAX + 1)]
    return min(pairs, key=lambda pair: abs(bandwidth_error(difference, fref, *pair)))


@functools.lru_cache(maxsize=None)
def read_table(path=TRIM_TABLE):
    """Resistor and pump codes of the generated trim table by reference code and count difference."""
    text = pathlib.Path(path).read_text()
    headings = list(re.finditer(r"^\s*3'd(\d):", text, re.MULTILINE))
    entry = re.compile(r"((?:\d+'d\d+\s*,\s*)*\d+'d\d+)\s*:\s*return\s*\{1'b1,\s*2'd(\d),\s*5'd(\d+)\}")
    found = {}
    for heading, following in zip(headings, headings[1:] + [None]):
        block = text[heading.end():following.start() if following else len(text)]
        for match in entry.finditer(block):
            for label in match.group(1).split(","):
                found[int(heading.group(1)), int(label.split("'d")[1])] = (int(match.group(2)), int(match.group(3)))
    if not found:
        raise AssertionError(f"{pathlib.Path(path).name} holds no codes")
    return found


def table_codes(fref_code, difference):
    """Resistor and pump codes of the generated trim table at a reference code and count difference."""
    try:
        return read_table()[fref_code, difference]
    except KeyError:
        raise AssertionError(f"{TRIM_TABLE.name} holds no codes for reference code {fref_code} at difference "
                             f"{difference}") from None


def wait_parameter(name, path=SEQUENCER):
    """A wait parameter of the sequencer, written as 'parameter int NAME = <integer>,'."""
    match = re.search(rf"^\s*parameter int {name} = (\d+),", pathlib.Path(path).read_text(), re.MULTILINE)
    if not match:
        raise AssertionError(f"{path.name} has no parameter {name}")
    return int(match.group(1))


def preset_settle_cycles(fref):
    """The preset's settling in reference cycles, from the sequencer's parameter in ns or in cycles."""
    try:
        return reference_cycles(wait_parameter("PRESET_SETTLE_NS"), fref)
    except AssertionError:
        return wait_parameter("PRESET_SETTLE_CYCLES")


def reference_cycles(nanoseconds, fref):
    """Reference cycles for a wait at CTRL's reference code: ceil(time x f_k), taken exactly."""
    code = FREF_CODES[fref]
    frequency = fractions.Fraction(250_000_000) + fractions.Fraction(62_500_000) * code / 7
    return math.ceil(fractions.Fraction(nanoseconds) / 1_000_000_000 * frequency)


def measured_difference(dut):
    high = int(dut.meter.result.value)
    low = int(dut.low_count.value)
    difference = (high - low) % (1 << COUNT_BITS)
    return difference - (1 << COUNT_BITS) if difference >= 1 << (COUNT_BITS - 1) else difference


def searched(records):
    return any(record.pins.hold and record.pins.pre == 2 and record.pins.rstn for record in records)


def check_codes(bridge, fref):
    """Band against the model's nearest, gain count against the model's, codes against the pair of
    smallest bandwidth error."""
    band, difference = expected_codes(bridge.p, fref)
    counted = measured_difference(bridge.dut)
    rs_code, icp_code = nearest_pair(counted, fref)
    pins = bridge.pins
    bridge.log.info(f"band {pins.band} (model {band}), gain count {counted} (model {difference:.2f}), "
                    f"rs {pins.rs} ic {pins.ic}, nearest pair rs {rs_code} ic {icp_code}")
    assert pins.band == band, f"band {pins.band}, where the model's nearest is {band}"
    assert abs(counted - difference) < 2, f"gain count {counted} against {difference:.2f}"
    assert (pins.rs, pins.ic) == (rs_code, icp_code)
    return counted


def kept(bridge):
    return bridge.pins.band, bridge.pins.ic, bridge.pins.rs


async def calibrate(bridge, fref, name=None):
    """Enable, calibrate and lock, checking the codes and the output; returns the time to lock."""
    start = await enable(bridge, fref)
    first = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=10000, what="lock")
    took = bridge.history[-1].time - start
    if name:
        bridge.figure(f"{name}_us", took * 1e6)
    check_codes(bridge, fref)

    # status and output after lock, and no output before it
    await bridge.run(40)
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:07b}"
    early = [record for record in bridge.history[first:] if record.time < start + took]
    assert not any(record.pins.oen for record in early), "the output was on before lock"
    assert bridge.pins.oen == 1 and bridge.pins.lock == 1
    return took


async def locked(dut, fref):
    bridge = await power_up(dut, fref)
    await calibrate(bridge, fref)
    return bridge


async def relock(bridge, start, name):
    """Run to the lock flag from start; returns the time taken, which the relock row bounds."""
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=3000, what="relock")
    took = bridge.history[-1].time - start
    bridge.figure(f"{name}_us", took * 1e6)
    return took


def no_search(records):
    assert not searched(records), "a band search ran"


async def manual_lock(bridge, fref):
    """Write the model's band and the nearest pair in manual mode and enable, so that the logic locks
    without a calibration; returns the codes."""
    band, difference = expected_codes(bridge.p, fref)
    rs_code, icp_code = nearest_pair(round(difference), fref)
    await bridge.write(CTRL, control_word(fref, enable=0, manual=1))
    for address, code in ((BAND, band), (ICP, icp_code), (RSEL, rs_code)):
        await bridge.write(address, code)
    first = len(bridge.history)
    await enable(bridge, fref, manual=1)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=10000, what="lock in manual mode")
    await bridge.run(40)
    no_search(bridge.history[first:])
    assert kept(bridge) == (band, icp_code, rs_code)
    assert bridge.status == LOCK, f"status {bridge.status:07b}"
    return kept(bridge)


async def run_idle(bridge, cycles):
    """Run cycles, on the simulator's clock wherever the ring is off."""
    count = 0
    while count < cycles:
        count += await bridge.idle(cycles - count) if bridge.can_idle() else await run_logged(bridge, cycles=1)


def step_runs(records, name):
    """Lengths in cycles of the runs of records in a step, in order."""
    runs = []
    for previous, record in zip([None] + records[:-1], records):
        if phase(record.pins) == name:
            if previous is None or phase(previous.pins) != name:
                runs.append(0)
            runs[-1] += 1
    return runs


def check_waits(bridge, records, fref, name):
    """Wake and C1 wait of a cold start against WAKE_NS and C1_NS at the reference code."""
    wake_ns, c1_ns = wait_parameter("WAKE_NS"), wait_parameter("C1_NS")
    wake = [record for record in records if record.pins.wake]
    ring_on = [record for record in wake if record.pins.en]
    precharge = step_runs(records, "C1 precharge")
    expected_wake = reference_cycles(wake_ns, fref)
    expected_ring = reference_cycles(RING_WAKE_NS, fref)
    expected_precharge = max(reference_cycles(c1_ns - wake_ns, fref), preset_settle_cycles(fref))
    bridge.log.info(f"WAKE_NS {wake_ns}, C1_NS {c1_ns}: wake {len(wake)} cycles (expected {expected_wake}) with "
                    f"en high for {len(ring_on)} ({expected_ring}), C1 wait {precharge} ({expected_precharge} "
                    "or the preset's settling)")
    bridge.figure(f"{name}_wake_cycles", len(wake))

    # one wake, C1 charging at the middle preset, the ring's en only at its end
    assert wake and records.index(wake[-1]) - records.index(wake[0]) == len(wake) - 1, "the wake is not one run"
    assert all(not record.pins.pd and not record.pins.hold and record.pins.pre == 2 and not record.pins.pen
               and not record.pins.rstn for record in wake), "a wake pin is wrong"
    assert abs(len(wake) - expected_wake) <= 1, f"wake of {len(wake)} cycles against {expected_wake}"
    assert abs(len(ring_on) - expected_ring) <= 1 and wake[-len(ring_on):] == ring_on, \
        f"en high for the last {len(ring_on)} wake cycles against {expected_ring}"

    # the C1 wait after the trim: what is left of C1_NS, and at least the preset's settling
    assert len(precharge) == 1, f"C1 waits {precharge}"
    assert abs(precharge[0] - expected_precharge) <= 1, f"C1 wait of {precharge[0]} cycles against {expected_precharge}"


async def cold_start(dut, fref, name):
    """Cold start: the wake and C1 wait from the sequencer's times, C1 settled at the release, and lock
    within the cold-start limit."""
    bridge = await power_up(dut, fref)
    first = len(bridge.history)
    released = []

    def c1_at_release(bridge):
        if not released and phase(bridge.history[-2].pins) == "C1 precharge" != phase(bridge.pins):
            released.append(bridge.loop.v1)

    start = await enable(bridge, fref)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=10000, what="lock", each=c1_at_release)
    took = bridge.history[-1].time - start
    bridge.figure(f"{name}_us", took * 1e6)
    check_codes(bridge, fref)
    await bridge.run(40)
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:07b}"
    assert bridge.pins.oen and not any(record.pins.oen for record in bridge.history[first:]
                                       if record.time < start + took), "the output was on before lock"

    middle = bridge.p.taps[1]
    assert released, "C1 was never released from the middle preset"
    bridge.log.info(f"C1 at {released[0]:.5f} V at its release, middle preset {middle} V")
    assert abs(released[0] - middle) < C1_SETTLED, f"C1 {(released[0] - middle) * 1e3:+.2f} mV from the preset"
    check_waits(bridge, bridge.history[first:], fref, name)
    assert took <= COLD_START_LIMIT, f"cold start took {took * 1e6:.2f} us"


# cold start

@cocotb.test()
async def cold_start_312(dut):
    """Cold start at 312.5 MHz, reference code 7"""
    await cold_start(dut, 312.5e6, "coldstart_312")


@cocotb.test()
async def cold_start_250(dut):
    """Cold start at 250 MHz, reference code 0"""
    await cold_start(dut, 250e6, "coldstart_250")


@cocotb.test()
async def band_search_cannot_converge(dut):
    """Ring at 60% of its tt speed, as an extracted ring can run, which no band brings to 5 GHz"""
    fref = 312.5e6
    bridge = await power_up(dut, fref, ring_scale=0.6)
    await enable(bridge, fref)
    first = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: status & CAL_FAIL, limit=4000, what="cal_fail")
    await run_logged(bridge, cycles=2000)

    # nearest band kept, and never a lock, a pump or an output
    records = bridge.history[first:]
    bridge.log.info(f"status {bridge.status:06b}, band {bridge.pins.band}")
    assert bridge.status == CAL_FAIL, f"status {bridge.status:07b}"
    assert bridge.pins.band == 15
    assert not any(record.pins.lock or record.pins.oen or record.pins.pen for record in records)


# reference pauses in calibration

async def paused_calibration(dut, step, level, delay, manual=0):
    """Stop the reference in a step of the calibration, which cal_start starts in manual mode; the calibration
    starts again from the band search."""
    fref = 312.5e6
    bridge = await power_up(dut, fref)
    await enable(bridge, fref, manual=manual, cal_start=manual)
    await run_logged(bridge, condition=lambda pins, status: phase(pins) == step, limit=5000, what=step)
    await bridge.run(delay)
    bridge.log.info(f"reference stopped {'high' if level else 'low'} for 200 ns in the {step}")
    bridge.stop_reference(level, 200e-9)
    await bridge.cycle()
    back = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=6000, what="lock")
    await bridge.run(40)

    # a new search from the middle band, a gain count and the same codes as a cold start
    after = bridge.history[back:]
    bands = [record.pins.band for record in after if phase(record.pins) == "band search"]
    bridge.log.info(f"bands searched after the pause: {sorted(set(bands))}")
    assert 8 in bands
    assert any(phase(record.pins) == "gain count, upper preset" for record in after)
    check_codes(bridge, fref)
    assert bridge.status == LOCK | REF_LOST | CAL_DONE, f"status {bridge.status:07b}"
    assert not any(record.pins.oen for record in after if not record.pins.lock), "the output was on before lock"


@cocotb.test()
async def reference_pause_in_band_search(dut):
    """Reference stopped low during the band search"""
    await paused_calibration(dut, "band search", 0, 150)


@cocotb.test()
async def reference_pause_in_gain_count(dut):
    """Reference stopped high during the gain count"""
    await paused_calibration(dut, "gain count, lower preset", 1, 500)


@cocotb.test()
async def reference_pause_in_band_search_manual(dut):
    """Reference stopped high during the band search of a calibration started by cal_start in manual mode"""
    await paused_calibration(dut, "band search", 1, 150, manual=1)


@cocotb.test()
async def reference_pause_in_gain_count_manual(dut):
    """Reference stopped low during the gain count of a calibration started by cal_start in manual mode"""
    await paused_calibration(dut, "gain count, upper preset", 0, 300, manual=1)


# standby

async def standby(dut, cycles, name):
    """Standby from lock for a number of reference cycles, then relock by the standby exit."""
    fref = 312.5e6
    bridge = await locked(dut, fref)
    codes_locked = kept(bridge)
    await bridge.write(CTRL, control_word(fref, standby=1))
    first = len(bridge.history)
    await run_idle(bridge, cycles)
    during = bridge.history[first + 2:]

    # codes kept, ring and pump off with hold set, and never an output or a lock flag
    assert {(record.pins.band, record.pins.ic, record.pins.rs) for record in during} == {codes_locked}
    assert not any(record.pins.oen or record.pins.lock for record in during)
    idle = [record for record in during if not record.pins.en]
    assert idle and all(record.pins.hold and not record.pins.pen and not record.pins.pd for record in idle)
    refreshes = sum(1 for previous, record in zip(during, during[1:]) if record.pins.en and not previous.pins.en)
    bridge.log.info(f"standby for {cycles} cycles with {refreshes} refreshes, C1 at {bridge.loop.v1:.4f} V")
    assert refreshes == cycles // REFRESH_CYCLES

    # exit and relock with the same codes and no band search
    start = await enable(bridge, fref)
    back = len(bridge.history)
    took = await relock(bridge, start, name)
    await bridge.run(40)
    no_search(bridge.history[back:])
    assert kept(bridge) == codes_locked
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:07b}"
    assert took <= RELOCK_LIMIT, f"relock took {took * 1e6:.3f} us"


@cocotb.test()
async def standby_short(dut):
    """Standby for 2 us"""
    await standby(dut, 625, "relock_short")


@cocotb.test()
async def standby_long(dut):
    """Standby through a refresh, left just before the next one"""
    await standby(dut, 2 * REFRESH_CYCLES - 200, "relock_long")


# loss of lock and of the reference

@cocotb.test()
async def loss_of_lock_frequency_step(dut):
    """Reference 1% fast in lock"""
    fref = 312.5e6
    bridge = await locked(dut, fref)
    codes_locked = kept(bridge)
    bridge.period /= 1.01
    step = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: status & LOL, limit=500, what="lol")
    lost = bridge.history[-1].time
    bridge.log.info(f"lol after {len(bridge.history) - step} cycles")
    await relock(bridge, lost, "relock_lol")
    await bridge.run(40)

    # the same codes, no band search
    no_search(bridge.history[step:])
    assert {(record.pins.band, record.pins.ic, record.pins.rs) for record in bridge.history[step:]} == \
        {codes_locked}
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:07b}"


async def stopped_reference(dut, level):
    """Reference stopped in lock; the watchdog turns the pump off, and the return relocks."""
    fref = 312.5e6
    bridge = await locked(dut, fref)
    codes_locked = kept(bridge)
    vctrl, held = bridge.loop.v, bridge.loop.v1
    bridge.stop_reference(level, 300e-9)
    first = len(bridge.history)
    await bridge.cycle()
    last_edge = bridge.history[first].time
    moved = bridge.loop.v1 - held

    # Pump off, hold set and lock clear by the watchdog: the missed edge, two fb cycles to cross the edge
    # count into the fb domain, one to compare and its quiet fb cycles.
    off = next((record for record in bridge.history[first + 1:] if not record.pins.pen), None)
    assert off is not None, "the pump stayed on"
    latency = off.time - last_edge
    bridge.figure(f"watchdog_{'high' if level else 'low'}_ns", latency * 1e9)
    bridge.figure(f"stop_vctrl_{'high' if level else 'low'}_mv", (bridge.loop.v - vctrl) * 1e3)
    bridge.figure(f"stop_c1_{'high' if level else 'low'}_mv", moved * 1e3)
    assert abs(moved) < STOP_C1_LIMIT, f"C1 moved {moved * 1e3:.1f} mV while the reference was stopped"
    assert off.pins.hold and not off.pins.lock
    assert latency <= bridge.period + (WATCHDOG_FB_CYCLES + 3) * bridge.period, \
        f"pump off {latency * 1e9:.2f} ns after the last edge"
    assert not bridge.pins.pen and bridge.pins.hold

    # ref_lost, then the standby-exit path with the same codes
    back = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=3000, what="relock")
    await bridge.run(40)
    no_search(bridge.history[back:])
    assert kept(bridge) == codes_locked
    assert bridge.status == LOCK | REF_LOST | CAL_DONE, f"status {bridge.status:07b}"


@cocotb.test()
async def reference_stuck_high(dut):
    """Reference stuck high in lock"""
    await stopped_reference(dut, 1)


@cocotb.test()
async def reference_stuck_low(dut):
    """Reference stuck low in lock"""
    await stopped_reference(dut, 0)


# host

@cocotb.test()
async def refused_writes(dut):
    """Code writes in automatic mode and cal_start with standby are refused"""
    fref = 312.5e6
    bridge = await locked(dut, fref)
    codes_locked = kept(bridge)

    # a band write in automatic mode
    await bridge.write(BAND, 3)
    await bridge.run(2)
    assert bridge.status == LOCK | CAL_DONE | WR_REFUSED, f"status {bridge.status:07b}"
    assert kept(bridge) == codes_locked

    # cleared by writing its bit
    await bridge.write(STATUS, WR_REFUSED)
    await bridge.run(2)
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:07b}"

    # cal_start together with standby changes nothing
    await bridge.write(CTRL, control_word(fref, standby=1, cal_start=1))
    await bridge.run(40)
    assert bridge.status == LOCK | CAL_DONE | WR_REFUSED, f"status {bridge.status:07b}"
    assert kept(bridge) == codes_locked and bridge.pins.en and bridge.pins.lock


@cocotb.test()
async def reset_in_calibration(dut):
    """Reset asserted between edges during the gain count, then a new cold start"""
    fref = 312.5e6
    bridge = await power_up(dut, fref)
    await enable(bridge, fref)
    await run_logged(bridge, condition=lambda pins, status: phase(pins) == "gain count, upper preset",
                     limit=5000, what="gain count")
    await bridge.run(300)
    bridge.at_fall(("rst_n", 0))
    first = len(bridge.history)
    await bridge.run(2)

    # every pin at its reset level at the falling edge, with no rising edge between
    changed = bridge.history[first + 1]
    bridge.log.info(f"reset at {changed.time * 1e9:.3f} ns: {changed.pins}")
    assert abs(changed.time - bridge.history[first].time - bridge.period / 2) < 2e-15
    assert changed.pins == changed.pins._replace(en=0, wake=0, pen=0, oen=0, pd=1, c=0b111111100000000, ic=16,
                                                 rs=1, hold=0, pre=0, rstn=0, lock=0, band=8)
    assert bridge.pins == changed.pins

    # release, and a cold start as from power-up
    await bridge.run(4)
    bridge.at_fall(("rst_n", 1))
    await bridge.run(4)
    await calibrate(bridge, fref)


# lock flag in lock

def phase_errors(ref_edges, fb_edges):
    """fb less the reference at each reference edge, from the nearest fb edge."""
    references, fbs = np.asarray(ref_edges), np.asarray(fb_edges)
    after = np.clip(np.searchsorted(fbs, references), 1, fbs.size - 1)
    before = after - 1
    nearest = np.where(np.abs(fbs[after] - references) < np.abs(fbs[before] - references), after, before)
    return fbs[nearest] - references


async def manual_locked(dut, fref=312.5e6, parameters=None):
    """A bridge locked in manual mode on the model's codes, with nominal tables unless parameters are given."""
    if parameters is None:
        bridge = await power_up(dut, fref)
    else:
        bridge = await reset_against(dut, parameters, f"reference {fref / 1e6:.1f} MHz; nominal tt tables with "
                                     f"C1 leaking {parameters.leakage * 1e9:.1f} nA")
    await manual_lock(bridge, fref)
    return bridge


async def run_periods(bridge, periods):
    """Run reference cycles of the given lengths in nominal periods; return the time of the first edge."""
    since = bridge.loop.next_ref
    nominal = bridge.period
    for length in periods:
        bridge.period = length * nominal
        await bridge.cycle()
    bridge.period = nominal
    return since


async def disturbed(dut, periods, name):
    """Lock, run reference cycles of the given lengths in periods, and count the comparisons to the flag's
    fall; the loop then locks again on the same codes."""
    fref = 312.5e6
    bridge = await manual_locked(dut, fref)
    codes_locked = kept(bridge)
    changes = []
    cocotb.start_soon(watch_flag(bridge.handles["lock"], changes))
    since = await run_periods(bridge, periods)
    await run_logged(bridge, condition=lambda pins, status: not pins.lock, limit=50, what="flag fall")
    latency = flag_latency(bridge.loop.ref_edges, bridge.loop.comparisons, changes, since)
    bridge.figure(f"flag_latency_{name}", latency)
    assert latency <= FLAG_LATENCY_LIMIT, f"the flag fell {latency} comparisons after the first bad one"

    back = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=3000, what="lock again")
    no_search(bridge.history[back:])
    assert kept(bridge) == codes_locked


@cocotb.test()
async def reference_glitch(dut):
    """One reference edge a quarter period early in lock"""
    await disturbed(dut, (1 - GLITCH, 1 + GLITCH), "glitch")


@cocotb.test()
async def reference_phase_step(dut):
    """Reference phase step of 300 ps in lock, edges early"""
    await disturbed(dut, (1 - STEP * 312.5e6,), "step")


def neighbour_band(bridge, fref):
    """The band next to the present one whose lock voltage lies nearest the middle preset."""
    ring = bridge.p.ring
    reached = {}
    for band in (bridge.pins.band - 1, bridge.pins.band + 1):
        try:
            reached[band] = ring.lock_voltage(band, 16 * fref)
        except edge.ModelError:
            continue
    if not reached:
        raise AssertionError(f"no band next to {bridge.pins.band} reaches the output frequency")
    return min(reached, key=lambda band: abs(reached[band] - bridge.p.taps[1]))


@cocotb.test()
async def manual_code_writes(dut):
    """Writes of BAND, ICP and RSEL in lock in manual mode: the flag is low no later than the code change"""
    fref = 312.5e6
    bridge = await manual_locked(dut, fref)
    _, icp_code, rs_code = kept(bridge)
    writes = (("band", BAND, 0, neighbour_band(bridge, fref)),
              ("icp", ICP, 1, icp_code + 1 if icp_code < 31 else icp_code - 1),
              ("rsel", RSEL, 2, rs_code + 1 if rs_code < 3 else rs_code - 1))
    for name, address, field, code in writes:
        assert bridge.pins.lock, f"no lock before the {name} write"
        first = len(bridge.history)
        bridge.log.info(f"{name} written to {code} in lock")
        await bridge.write(address, code)
        await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=3000, what=f"lock after {name}")
        await bridge.run(40)

        # the first edge that shows the new code must show the flag low
        records = bridge.history[first:]
        changed = next((record for record in records
                        if (record.pins.band, record.pins.ic, record.pins.rs)[field] == code), None)
        assert changed is not None, f"{name} never took {code}"
        bridge.log.info(f"{name} changed at cycle {changed.cycle} with the flag {changed.pins.lock}")
        assert not changed.pins.lock, f"the flag was high at the edge that changed {name}"
        assert kept(bridge)[field] == code and bridge.pins.lock
        assert not bridge.status & WR_REFUSED, f"the {name} write was refused"
        no_search(records)


@cocotb.test()
async def steady_static_error(dut):
    """Static error near the window's edge with random reference jitter: no flag fall in 10,000 cycles"""
    fref = 312.5e6
    parameters = nominal_parameters(fref)

    # C1's leakage that the pump must make up each period sets the static error: I_leak T = I_up e
    band, difference = expected_codes(parameters, fref)
    _, icp_code = nearest_pair(round(difference), fref)
    up, _ = parameters.pump.currents(icp_code, parameters.ring.lock_voltage(band, 16 * fref))
    parameters = dataclasses.replace(parameters, leakage=STATIC_ERROR * up * fref)
    bridge = await manual_locked(dut, fref, parameters)

    # white jitter on every reference edge from a fixed seed
    jitter = np.random.default_rng(SEED).normal(0, RANDOM_ERROR, STEADY_CYCLES + 1)
    first = len(bridge.history)
    compared = len(bridge.loop.comparisons)
    for index in range(STEADY_CYCLES):
        bridge.period = 1 / fref + jitter[index + 1] - jitter[index]
        await bridge.cycle()
    bridge.period = 1 / fref

    # the error sits near the window's edge, and single comparisons fall outside it
    inwin = [inside for _, inside in bridge.loop.comparisons[compared:]]
    singles = sum(not inside for inside in inwin)
    pairs = sum(not first_inside and not second_inside for first_inside, second_inside in zip(inwin, inwin[1:]))
    static = float(np.mean(phase_errors(bridge.loop.ref_edges[-STEADY_CYCLES:], bridge.loop.fb_edges)))
    bridge.figure("static_error_ps", static * 1e12)
    bridge.figure("single_out_of_window", singles)
    bridge.log.info(f"static error {static * 1e12:.2f} ps with {RANDOM_ERROR * 1e12:.1f} ps rms on the reference, "
                    f"window {bridge.p.window * 1e12:.2f} ps: {singles} comparisons out of the window, {pairs} "
                    "of them consecutive")
    assert abs(abs(static) - STATIC_ERROR) < 3e-12, f"static error {static * 1e12:.2f} ps"
    assert singles > 0, "no comparison fell outside the window, so the case shows nothing"
    assert pairs == 0, "two consecutive comparisons fell outside the window, which may drop the flag"

    # no flag fall
    low = [record for record in bridge.history[first:] if not record.pins.lock]
    assert not low, f"the flag fell at cycle {low[0].cycle}"
    assert bridge.status == LOCK, f"status {bridge.status:07b}"


# acquisition timeout

def moved_ring(ring, band, fref):
    """The ring slowed until the band's top reaches 2% short of the output frequency, as drift can move it."""
    volts, hertz = ring.points(band)
    scale = 0.98 * 16 * fref / hertz[-1]
    return edge.RingTable({code: (points, frequencies * scale) for code, (points, frequencies) in ring.bands.items()},
                          ring.vdd, ring.supply_gain), scale


async def out_of_reach(bridge, fref):
    """Move the ring out of the locked band's reach; returns the cycles from lol to acq_fail."""
    bridge.p.ring, scale = moved_ring(bridge.p.ring, bridge.pins.band, fref)
    bridge.log.info(f"ring moved to {scale:.4f} of its frequency, out of band {bridge.pins.band}'s reach")
    await run_logged(bridge, condition=lambda pins, status: status & LOL, limit=500, what="lol")
    lost = bridge.cycles
    await run_logged(bridge, condition=lambda pins, status: status & ACQ_FAIL,
                     limit=ACQUIRE_TIMEOUT_CYCLES + 500, what="acq_fail")
    waited = bridge.cycles - lost
    bridge.log.info(f"acq_fail {waited} cycles after lol")
    assert ACQUIRE_TIMEOUT_CYCLES <= waited <= ACQUIRE_TIMEOUT_CYCLES + 40, f"acq_fail {waited} cycles after lol"
    return waited


@cocotb.test()
async def acquisition_timeout_automatic(dut):
    """Ring moved out of its band's reach in automatic mode: acq_fail, then a calibration with the output off"""
    fref = 312.5e6
    bridge = await locked(dut, fref)
    band = bridge.pins.band
    waited = await out_of_reach(bridge, fref)
    bridge.figure("acq_fail_cycles", waited)

    # a new calibration from the band search, with the output off until the flag
    failed = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=10000, what="lock after acq_fail")
    await bridge.run(40)
    after = bridge.history[failed:]
    assert searched(after), "no band search after acq_fail"
    assert not any(record.pins.oen for record in after if not record.pins.lock), "the output was on before lock"
    check_codes(bridge, fref)
    assert bridge.pins.band != band
    assert bridge.status & (LOCK | CAL_DONE) == LOCK | CAL_DONE, f"status {bridge.status:07b}"


@cocotb.test()
async def acquisition_timeout_manual(dut):
    """Ring moved out of its band's reach in manual mode: acq_fail, then the logic waits for the host"""
    fref = 312.5e6
    bridge = await manual_locked(dut, fref)
    codes_locked = kept(bridge)
    await out_of_reach(bridge, fref)

    # no calibration, no lock, the codes kept
    failed = len(bridge.history)
    await run_logged(bridge, cycles=500)
    after = bridge.history[failed:]
    no_search(after)
    assert not any(record.pins.lock for record in after)
    assert {(record.pins.band, record.pins.ic, record.pins.rs) for record in after} == {codes_locked}
    assert bridge.status & ACQ_FAIL, f"status {bridge.status:07b}"


# trim

def nearest_resistor(difference, fref):
    """Resistor code nearest nominal whose own pump code fits, with that pump code, or None."""
    loop = gen_trim.loop_defaults()
    for rs_code in sorted(range(len(codes.R_FACTORS)), key=lambda code: abs(code - codes.NOMINAL_R_CODE)):
        icp_code, _ = codes.pump_code_for_crossover(
            gen_trim.gain_from_count(difference, fref), fref, loop["r_nominal"] * codes.R_FACTORS[rs_code],
            loop["c1"], loop["c2"], loop["i_unit"], loop["target"], loop["n"], loop["block_delay"])
        if codes.PUMP_CODE_MIN <= icp_code <= codes.PUMP_CODE_MAX:
            return rs_code, icp_code
    return None


def pair_gain(difference, fref):
    """How much smaller the nearest pair's bandwidth error is than that of the resistor code nearest nominal,
    or None where the table or that rule holds no codes."""
    try:
        table_codes(FREF_CODES[fref], difference)
    except AssertionError:
        return None
    plain = nearest_resistor(difference, fref)
    if plain is None:
        return None
    return abs(bandwidth_error(difference, fref, *plain)) - abs(bandwidth_error(difference, fref,
                                                                                *nearest_pair(difference, fref)))


@cocotb.test()
async def trim_nearest_pair(dut):
    """Calibration at a ring gain where the pair of smallest bandwidth error is not the nearest resistor's"""
    fref = 312.5e6
    parameters = nominal_parameters(fref)
    ring = parameters.ring
    _, nominal = expected_codes(parameters, fref)

    chosen = TRIM_DIFFERENCE
    gains = [pair_gain(difference, fref) for difference in range(chosen - 2, chosen + 3)]
    shown = ", ".join(f"{100 * gain:.2f}" if gain is not None else "none" for gain in gains)
    assert all(gain is not None and gain > 0 for gain in gains), \
        f"the nearest pair gains {shown} points around D {chosen}, so the case shows nothing"

    # scale the gain of every band about the middle preset
    scale = chosen / nominal
    bands = {}
    for code, (volts, hertz) in ring.bands.items():
        middle = np.interp(0.35, volts, hertz)
        bands[code] = (volts, middle + scale * (hertz - middle))
    parameters = dataclasses.replace(parameters, ring=edge.RingTable(bands, ring.vdd, ring.supply_gain))
    bridge = await reset_against(dut, parameters, f"reference {fref / 1e6:.1f} MHz; nominal tt tables with the "
                                 f"ring's gain scaled by {scale:.3f} for a count difference of {chosen}")
    await calibrate(bridge, fref)

    # the chosen codes against the generated table and a search of every pair
    counted = check_codes(bridge, fref)
    table = table_codes(FREF_CODES[fref], counted)
    nearest = nearest_pair(counted, fref)
    rs_code, icp_code = nearest_resistor(counted, fref)
    error = bandwidth_error(counted, fref, bridge.pins.rs, bridge.pins.ic)
    bridge.figure("trim_pair_error_pct", error * 100)
    bridge.log.info(f"count {counted}: chose rs {bridge.pins.rs} ic {bridge.pins.ic} ({100 * error:+.2f}%), table "
                    f"{table}, every pair {nearest}, nearest resistor rs {rs_code} ic {icp_code} "
                    f"({100 * bandwidth_error(counted, fref, rs_code, icp_code):+.2f}%)")
    assert (bridge.pins.rs, bridge.pins.ic) == table == nearest
    assert nearest != (rs_code, icp_code)

"""Logic against the loop model"""
import cocotb
from cocotb.triggers import Timer

from bench import codes, gen_trim
from bridge import (BAND, CAL_DONE, CAL_FAIL, CTRL, LOCK, LOL, REF_LOST, STATUS, WR_REFUSED, Bridge,
                    nominal_parameters)

FREF_CODES = {250e6: 0, 312.5e6: 7}
COLD_START_LIMIT = 20e-6        # cold_start row
RELOCK_LIMIT = 1e-6             # relock row
WATCHDOG_FB_CYCLES = 4
REFRESH_CYCLES = 65536
COUNT_BITS = 12


def phase(pins):
    """The sequencer's step as the core pins show it."""
    if pins.pd:
        return "off"
    if not pins.en:
        return "standby"
    if pins.wake:
        return "wake"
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


async def run_logged(bridge, cycles=None, condition=None, limit=None, what=""):
    """Run cycles, logging every change of step, until condition holds or for a number of cycles."""
    count = 0
    step = phase(bridge.pins)
    while True:
        if cycles is not None and count >= cycles:
            return count
        await bridge.cycle()
        count += 1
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


async def enable(bridge, fref):
    """Enable the logic; returns the time of the edge that took the write."""
    await bridge.write(CTRL, control_word(fref))
    return bridge.history[-1].time


def expected_codes(bridge, fref):
    """Band, gain count difference, resistor and pump codes that the model's ring asks for."""
    ring = bridge.p.ring
    target = 16 * fref
    band = min(ring.bands, key=lambda code: abs(ring.frequency(code, 0.35) - target))
    lower, _, upper = bridge.p.taps
    difference = (ring.frequency(band, upper) - ring.frequency(band, lower)) / 16 * gen_trim.GAIN_WINDOW / fref
    return band, difference


def measured_difference(dut):
    high = int(dut.meter.result.value)
    low = int(dut.low_count.value)
    difference = (high - low) % (1 << COUNT_BITS)
    return difference - (1 << COUNT_BITS) if difference >= 1 << (COUNT_BITS - 1) else difference


def searched(records):
    return any(record.pins.hold and record.pins.pre == 2 and record.pins.rstn for record in records)


def check_codes(bridge, fref):
    """Band against the model's nearest, gain count against the model's, codes against pick_codes."""
    band, difference = expected_codes(bridge, fref)
    counted = measured_difference(bridge.dut)
    rs_code, icp_code, _ = codes.pick_codes(gen_trim.gain_from_count(counted, fref), fref)
    pins = bridge.pins
    bridge.log.info(f"band {pins.band} (model {band}), gain count {counted} (model {difference:.2f}), "
                    f"rs {pins.rs} ic {pins.ic}, pick_codes rs {rs_code} ic {icp_code}")
    assert pins.band == band, f"band {pins.band}, where the model's nearest is {band}"
    assert abs(counted - difference) < 2, f"gain count {counted} against {difference:.2f}"
    assert (pins.rs, pins.ic) == (rs_code, icp_code)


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
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:06b}"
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


# cold start

@cocotb.test()
async def cold_start_312(dut):
    """Cold start at 312.5 MHz"""
    bridge = await power_up(dut, 312.5e6)
    took = await calibrate(bridge, 312.5e6, "coldstart_312")
    assert took <= COLD_START_LIMIT, f"cold start took {took * 1e6:.2f} us"


@cocotb.test()
async def cold_start_250(dut):
    """Cold start at 250 MHz"""
    bridge = await power_up(dut, 250e6)
    took = await calibrate(bridge, 250e6, "coldstart_250")
    assert took <= COLD_START_LIMIT, f"cold start took {took * 1e6:.2f} us"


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
    assert bridge.status == CAL_FAIL, f"status {bridge.status:06b}"
    assert bridge.pins.band == 15
    assert not any(record.pins.lock or record.pins.oen or record.pins.pen for record in records)


# reference pauses in calibration

async def paused_calibration(dut, step, level, delay):
    """Stop the reference in a step of the calibration; the calibration starts again from the band search."""
    fref = 312.5e6
    bridge = await power_up(dut, fref)
    await enable(bridge, fref)
    await run_logged(bridge, condition=lambda pins, status: phase(pins) == step, limit=5000, what=step)
    await bridge.run(delay)
    bridge.log.info(f"reference stopped {'high' if level else 'low'} for 200 ns in the {step}")
    bridge.stop_reference(level, 200e-9)
    await bridge.cycle()
    back = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=10000, what="lock")
    await bridge.run(40)

    # a new search from the middle band, a gain count and the same codes as a cold start
    after = bridge.history[back:]
    bands = [record.pins.band for record in after if phase(record.pins) == "band search"]
    bridge.log.info(f"bands searched after the pause: {sorted(set(bands))}")
    assert 8 in bands
    assert any(phase(record.pins) == "gain count, upper preset" for record in after)
    check_codes(bridge, fref)
    assert bridge.status == LOCK | REF_LOST | CAL_DONE, f"status {bridge.status:06b}"


@cocotb.test()
async def reference_pause_in_band_search(dut):
    """Reference stopped low during the band search"""
    await paused_calibration(dut, "band search", 0, 150)


@cocotb.test()
async def reference_pause_in_gain_count(dut):
    """Reference stopped high during the gain count"""
    await paused_calibration(dut, "gain count, lower preset", 1, 500)


# standby

async def standby(dut, cycles, name):
    """Standby from lock for a number of reference cycles, then relock by the standby exit."""
    fref = 312.5e6
    bridge = await locked(dut, fref)
    codes_locked = kept(bridge)
    await bridge.write(CTRL, control_word(fref, standby=1))
    first = len(bridge.history)
    await run_logged(bridge, cycles=cycles)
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
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:06b}"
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
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:06b}"


async def stopped_reference(dut, level):
    """Reference stopped in lock; the watchdog turns the pump off, and the return relocks."""
    fref = 312.5e6
    bridge = await locked(dut, fref)
    codes_locked = kept(bridge)
    vctrl = bridge.loop.v
    bridge.stop_reference(level, 300e-9)
    first = len(bridge.history)
    await bridge.cycle()
    last_edge = bridge.history[first].time

    # Pump off, hold set and lock clear by the watchdog: the missed edge, two fb cycles to cross the edge
    # count into the fb domain, one to compare and its quiet fb cycles.
    off = next((record for record in bridge.history[first + 1:] if not record.pins.pen), None)
    assert off is not None, "the pump stayed on"
    latency = off.time - last_edge
    bridge.figure(f"watchdog_{'high' if level else 'low'}_ns", latency * 1e9)
    bridge.figure(f"stop_vctrl_{'high' if level else 'low'}_mv", (bridge.loop.v - vctrl) * 1e3)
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
    assert bridge.status == LOCK | REF_LOST | CAL_DONE, f"status {bridge.status:06b}"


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
    assert bridge.status == LOCK | CAL_DONE | WR_REFUSED, f"status {bridge.status:06b}"
    assert kept(bridge) == codes_locked

    # cleared by writing its bit
    await bridge.write(STATUS, WR_REFUSED)
    await bridge.run(2)
    assert bridge.status == LOCK | CAL_DONE, f"status {bridge.status:06b}"

    # cal_start together with standby changes nothing
    await bridge.write(CTRL, control_word(fref, standby=1, cal_start=1))
    await bridge.run(40)
    assert bridge.status == LOCK | CAL_DONE | WR_REFUSED, f"status {bridge.status:06b}"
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

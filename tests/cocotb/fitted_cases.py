"""Logic against the model fitted at the corner"""
import dataclasses
import json
import math
import os
import pathlib

import cocotb

from bench import fit
from bridge import BAND, CTRL, ICP, LEAKAGE, LOCK, RSEL, WINDOW, flag_latency, largest_flag_error, watch_flag
from loop_cases import (GLITCH, REFRESH_CYCLES, STEP, control_word, enable, kept, phase, reset_against, run_idle,
                        run_logged, run_periods)

# Lock must come within these many reference cycles, or the case fails without a figure.
LOCK_LIMIT = 10000
RELOCK_LIMIT = 3000

# The flag's truth is judged over this many cycles after the flag rises, over three R C1 at every corner.
LOCKED_CYCLES = 400

# a code write may take a reacquisition and its timeout
WRITE_LIMIT = 8000

# the flag must fall within these many cycles of a disturbance in lock
FALL_LIMIT = 50

STANDBY_FIGURES = ("droop_mv_per_us", "vctrl_drift_mv_per_us", "release_step_mv")


def standby_figures():
    """The standby bench's figures at the corner from the file that MODEL_STANDBY names, or None."""
    path = os.environ.get("MODEL_STANDBY")
    if not path:
        return None
    try:
        document = json.loads(pathlib.Path(path).read_text())
        figures = {name: float(document[name]) for name in STANDBY_FIGURES}
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise fit.FitError(f"cannot read the standby figures {path}: {exc!r}") from exc
    if not all(math.isfinite(value) for value in figures.values()):
        raise fit.FitError(f"a standby figure in {path} is not finite: {figures}")
    return figures


def fitted(fref, standby=False):
    """Model parameters at a reference from the bench's fit file, with the logic bench's window.

    C1's droop and the step at hold release come from the standby bench's figures when MODEL_STANDBY
    names them, and they must for a case with a standby. Returns the parameters, the bench's case, the
    fit document and the standby figures.
    """
    path = os.environ.get("MODEL_FIT")
    if not path:
        raise fit.FitError("MODEL_FIT names no fit file")
    parameters, case, document = fit.read_fit(path, fref, window=WINDOW, leakage=LEAKAGE)
    figures = standby_figures()
    if figures is None:
        if standby:
            raise fit.FitError("MODEL_STANDBY names no standby figures")
        return parameters, case, document, None
    parameters = dataclasses.replace(parameters, leakage=-figures["droop_mv_per_us"] * 1e3 * parameters.c1,
                                     release_step=figures["release_step_mv"] * 1e-3)
    return parameters, case, document, figures


async def power_up(dut, fref, standby=False):
    """Reset pll_ctrl with the reference running and an empty filter; returns the bridge, the bench's case,
    the standby figures and the lock flag's changes, which a watcher keeps from here on."""
    parameters, case, document, figures = fitted(fref, standby)
    droop = ("C1's droop and the release step from the standby bench" if figures else
             "C1's droop nominal, no release step")
    bridge = await reset_against(dut, parameters,
                                 f"reference {fref / 1e6:.1f} MHz; model fitted at {document['corner']}, bands "
                                 f"{sorted(parameters.ring.bands)}, pump codes {sorted(parameters.pump.codes)}; "
                                 f"{droop}")
    flag = []
    cocotb.start_soon(watch_flag(dut.lock, flag))
    return bridge, case, figures, flag


async def lock_from_cold(bridge, fref):
    """Enable and run to the lock flag; returns the time from the enabling edge."""
    start = await enable(bridge, fref)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=LOCK_LIMIT, what="lock")
    return bridge.history[-1].time - start


def stretch_cycles(records, test, what):
    """Reference cycles of the first stretch of records whose pins pass a test."""
    first = next((index for index, record in enumerate(records) if test(record.pins)), None)
    if first is None:
        raise AssertionError(f"no {what}")
    last = next((index for index in range(first, len(records)) if not test(records[index].pins)), None)
    if last is None:
        raise AssertionError(f"the {what} did not end")
    return records[last].cycle - records[first].cycle


def waking(pins):
    return bool(pins.wake and not pins.pd)


def precharging(pins):
    # the wake also charges C1 at the middle preset, so the precharge is told apart by the wake pin
    return pins.pre == 2 and not pins.hold and not pins.wake and not pins.pd


async def cold_start(bridge, flag, case, fref, name):
    """Cold start to the lock flag, then the flag's truth over the cycles in lock after it."""
    first = len(bridge.history)
    took = await lock_from_cold(bridge, fref)
    bridge.figure(f"{name}_us", took * 1e6)
    bridge.figure(f"{name}_wake_cycles", stretch_cycles(bridge.history[first:], waking, "wake"))
    bridge.figure(f"{name}_precharge_cycles", stretch_cycles(bridge.history[first:], precharging, "C1 precharge"))
    await run_logged(bridge, cycles=LOCKED_CYCLES)
    band, icp, rs = kept(bridge)
    for field, code in (("band", band), ("icp", icp), ("rs", rs)):
        bridge.figure(f"{name}_{field}", code)
    bridge.log.info(f"locked on band {band}, pump code {icp}, resistor code {rs}, vctrl {bridge.loop.v:.4f} V; "
                    f"the bench's search and trim gave band {case['band']}, pump code {case['icp']}, resistor "
                    f"code {case['rs']}")
    assert bridge.status & LOCK and bridge.pins.lock, f"status {bridge.status:06b} after lock"
    error = largest_flag_error(bridge.loop.ref_edges, bridge.loop.fb_edges, flag)
    bridge.figure(f"flag_error_{name}_ps", error * 1e12)
    return took


async def locked_for(bridge, cycles, limit, what):
    """Run until the lock flag has stayed high for a number of cycles."""
    high = [0]

    def held(pins, status):
        high[0] = high[0] + 1 if pins.lock else 0
        return high[0] >= cycles

    await run_logged(bridge, condition=held, limit=limit, what=what)


@cocotb.test()
async def cold_start_312(dut):
    """Cold start at 312.5 MHz"""
    fref = 312.5e6
    bridge, case, _, flag = await power_up(dut, fref)
    await cold_start(bridge, flag, case, fref, "coldstart_312")


@cocotb.test()
async def cold_start_250(dut):
    """Cold start at 250 MHz alone, for the loop bench's codes"""
    fref = 250e6
    bridge, case, _, flag = await power_up(dut, fref)
    await cold_start(bridge, flag, case, fref, "coldstart_250")


@cocotb.test()
async def cold_start_250_standby(dut):
    """Cold start at 250 MHz, then standby through one refresh, left just before the next"""
    fref = 250e6
    bridge, case, figures, flag = await power_up(dut, fref, standby=True)
    await cold_start(bridge, flag, case, fref, "coldstart_250")
    codes_locked = kept(bridge)

    # standby through one refresh
    # The model keeps vctrl still with hold set. vctrl's drift over the interval enters through the release
    # step, which the standby bench gives after the longest interval.
    await bridge.write(CTRL, control_word(fref, standby=1))
    first = len(bridge.history)
    await run_idle(bridge, 2 * REFRESH_CYCLES - 200)
    during = bridge.history[first + 2:]
    refreshes = sum(1 for previous, record in zip(during, during[1:]) if record.pins.en and not previous.pins.en)
    bridge.log.info(f"standby with {refreshes} refresh, C1 at {bridge.loop.v1:.4f} V at the exit; vctrl drifts "
                    f"{figures['vctrl_drift_mv_per_us']:+.3f} mV/us with hold set, and the held level steps "
                    f"{figures['release_step_mv']:+.3f} mV at each release")
    assert refreshes == 1, f"{refreshes} refreshes"

    # exit and relock on the same codes
    start = await enable(bridge, fref)
    back = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=RELOCK_LIMIT, what="relock")
    took = bridge.history[-1].time - start
    bridge.figure("relock_us", took * 1e6)
    await run_logged(bridge, cycles=LOCKED_CYCLES)
    assert not any(phase(record.pins) == "band search" for record in bridge.history[back:]), "a band search ran"
    assert kept(bridge) == codes_locked
    error = largest_flag_error(bridge.loop.ref_edges, bridge.loop.fb_edges, flag, start=start)
    bridge.figure("flag_error_relock_ps", error * 1e12)


def next_band(bridge, fref):
    """The neighbouring band that the fitted ring brings to the output frequency nearest the middle tap."""
    ring = bridge.p.ring
    middle = bridge.p.taps[1]
    reached = {}
    for band in (bridge.pins.band - 1, bridge.pins.band + 1):
        if band in ring.bands:
            try:
                reached[band] = ring.lock_voltage(band, bridge.p.divide * fref)
            except ValueError:
                continue
    if not reached:
        raise AssertionError(f"no band next to {bridge.pins.band} reaches the output in the fitted ring")
    return min(reached, key=lambda band: abs(reached[band] - middle))


@cocotb.test()
async def manual_writes(dut):
    """A write of one code step to BAND, ICP and RSEL in turn, each in lock in manual mode"""
    fref = 312.5e6
    bridge, _, _, flag = await power_up(dut, fref)
    await lock_from_cold(bridge, fref)
    await bridge.write(CTRL, control_word(fref, manual=1))
    await locked_for(bridge, LOCKED_CYCLES, WRITE_LIMIT, "lock in manual mode")

    band, icp, rs = kept(bridge)
    writes = (("band", BAND, next_band(bridge, fref)), ("icp", ICP, icp + 1 if icp < 31 else icp - 1),
              ("rsel", RSEL, rs + 1 if rs < 3 else rs - 1))
    for name, address, code in writes:
        start = bridge.history[-1].time
        bridge.log.info(f"{name} written to {code} in lock")
        await bridge.write(address, code)
        await locked_for(bridge, LOCKED_CYCLES, WRITE_LIMIT, f"lock after the {name} write")
        assert kept(bridge)[("band", "icp", "rsel").index(name)] == code, f"{name} did not take {code}"
        error = largest_flag_error(bridge.loop.ref_edges, bridge.loop.fb_edges, flag, start=start)
        bridge.figure(f"flag_error_{name}_ps", error * 1e12)


async def disturbed(dut, periods, name):
    """Lock, then run reference cycles of the given lengths in periods and count the flag's latency."""
    fref = 312.5e6
    bridge, _, _, flag = await power_up(dut, fref)
    await lock_from_cold(bridge, fref)
    await run_logged(bridge, cycles=LOCKED_CYCLES)
    assert bridge.pins.lock, "no lock before the disturbance"
    since = await run_periods(bridge, periods)
    await run_logged(bridge, condition=lambda pins, status: not pins.lock, limit=FALL_LIMIT, what="flag fall")
    latency = flag_latency(bridge.loop.ref_edges, bridge.loop.comparisons, flag, since)
    bad = next(time for time, inwin in bridge.loop.comparisons if time >= since and not inwin)
    low = next(time for time, level in flag if time > bad and not level)
    bridge.log.info(f"first comparison out of the window at {bad * 1e9:.3f} ns, lock flag low at {low * 1e9:.3f} ns")
    bridge.figure(f"flag_latency_{name}", latency)


@cocotb.test()
async def reference_glitch(dut):
    """One reference edge a quarter period early in lock"""
    await disturbed(dut, (1 - GLITCH, 1 + GLITCH), "glitch")


@cocotb.test()
async def reference_step(dut):
    """Reference phase step of 300 ps, edges early, in lock"""
    await disturbed(dut, (1 - STEP * 312.5e6,), "step")

"""Logic against the model fitted at the corner"""
import os

import cocotb

from bench import fit
from bridge import CTRL, LOCK, WINDOW, LEAKAGE
from loop_cases import REFRESH_CYCLES, control_word, enable, kept, phase, reset_against, run_logged

# Lock must come within these many reference cycles, or the case fails without a figure.
LOCK_LIMIT = 10000
RELOCK_LIMIT = 3000


def fitted(fref):
    """Model parameters at a reference from the bench's fit file, with the logic bench's window and droop."""
    path = os.environ.get("MODEL_FIT")
    if not path:
        raise fit.FitError("MODEL_FIT names no fit file")
    return fit.read_fit(path, fref, window=WINDOW, leakage=LEAKAGE)


async def power_up(dut, fref):
    """Reset pll_ctrl with the reference running and an empty filter; returns the bridge and the bench's case."""
    parameters, case, document = fitted(fref)
    bridge = await reset_against(dut, parameters,
                                 f"reference {fref / 1e6:.1f} MHz; model fitted at {document['corner']}, bands "
                                 f"{sorted(parameters.ring.bands)}, pump codes {sorted(parameters.pump.codes)}")
    return bridge, case


async def cold_start(bridge, case, fref, name):
    """Enable and run to the lock flag; the time from the enabling edge is the cold start."""
    start = await enable(bridge, fref)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=LOCK_LIMIT, what="lock")
    took = bridge.history[-1].time - start
    bridge.figure(f"{name}_us", took * 1e6)
    await bridge.run(40)
    band, icp, rs = kept(bridge)
    for field, code in (("band", band), ("icp", icp), ("rs", rs)):
        bridge.figure(f"{name}_{field}", code)
    bridge.log.info(f"locked on band {band}, pump code {icp}, resistor code {rs}, vctrl {bridge.loop.v:.4f} V; "
                    f"the bench's search and trim gave band {case['band']}, pump code {case['icp']}, resistor "
                    f"code {case['rs']}")
    assert bridge.status & LOCK and bridge.pins.lock, f"status {bridge.status:06b} after lock"
    return took


@cocotb.test()
async def cold_start_312(dut):
    """Cold start at 312.5 MHz"""
    fref = 312.5e6
    bridge, case = await power_up(dut, fref)
    await cold_start(bridge, case, fref, "coldstart_312")


@cocotb.test()
async def cold_start_250(dut):
    """Cold start at 250 MHz alone, for the loop bench's codes"""
    fref = 250e6
    bridge, case = await power_up(dut, fref)
    await cold_start(bridge, case, fref, "coldstart_250")


@cocotb.test()
async def cold_start_250_standby(dut):
    """Cold start at 250 MHz, then standby through one refresh, left just before the next"""
    fref = 250e6
    bridge, case = await power_up(dut, fref)
    await cold_start(bridge, case, fref, "coldstart_250")
    codes_locked = kept(bridge)

    # standby through one refresh
    await bridge.write(CTRL, control_word(fref, standby=1))
    first = len(bridge.history)
    await run_logged(bridge, cycles=2 * REFRESH_CYCLES - 200)
    during = bridge.history[first + 2:]
    refreshes = sum(1 for previous, record in zip(during, during[1:]) if record.pins.en and not previous.pins.en)
    bridge.log.info(f"standby with {refreshes} refresh, C1 at {bridge.loop.v1:.4f} V at the exit")
    assert refreshes == 1, f"{refreshes} refreshes"

    # exit and relock on the same codes
    start = await enable(bridge, fref)
    back = len(bridge.history)
    await run_logged(bridge, condition=lambda pins, status: pins.lock, limit=RELOCK_LIMIT, what="relock")
    took = bridge.history[-1].time - start
    bridge.figure("relock_us", took * 1e6)
    assert not any(phase(record.pins) == "band search" for record in bridge.history[back:]), "a band search ran"
    assert kept(bridge) == codes_locked

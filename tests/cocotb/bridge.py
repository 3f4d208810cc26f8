"""Loop model on the logic's pins"""
import bisect
import collections
import copy
import heapq
import math
import os
import pathlib

from cocotb.clock import Clock
from cocotb.triggers import First, ReadOnly, Timer, ValueChange
from cocotb.utils import get_sim_time

from model import edge

TABLES = pathlib.Path(__file__).resolve().parent.parent / "cases" / "logic_bench"
FEMTO = 1e-15

# nominal loop at tt beside the tables, not fitted
C1 = 12.7e-12
C2 = 0.20e-12               # 0.18 pF and the ring's input
WINDOW = 33.42e-12          # inwin_window at tt in the signoff run of 816fda5
# C1's nominal leakage, 5 mV over the 105 us refresh interval at 312.5 MHz. The fitted cases take the standby
# bench's droop instead.
LEAKAGE = 0.6e-12

# registers
CTRL, BAND, ICP, RSEL, STATUS = range(5)
LOCK, LOL, CAL_DONE, CAL_FAIL, REF_LOST, WR_REFUSED = (1 << bit for bit in range(6))

PIN_NAMES = ("en", "wake", "pen", "oen", "pd", "c", "ic", "rs", "hold", "pre", "rstn", "lock")
WATCHDOG_PINS = ("pen", "hold", "lock")
DRIVEN = ("ref_clk", "rst_n", "fb", "inwin", "reg_wr", "reg_addr", "reg_wdata")
Pins = collections.namedtuple("Pins", PIN_NAMES + ("band",))
Record = collections.namedtuple("Record", "cycle time pins status")


class BridgeError(RuntimeError):
    pass


def nominal_parameters(fref, ring_scale=1.0):
    """The model at tt from the tables in tests/cases/logic_bench, with its ring scaled when asked."""
    ring = edge.read_ring_table(TABLES / "ring_tt.csv", vdd=0.7)
    if ring_scale != 1.0:
        ring = edge.RingTable({band: (volts, hertz * ring_scale) for band, (volts, hertz) in ring.bands.items()},
                              ring.vdd)
    pump = edge.read_pump_table(TABLES / "pump_tt.csv")
    return edge.Parameters(ring, pump, fref=fref, c1=C1, c2=C2, window=WINDOW, leakage=LEAKAGE)


def band_of(lines):
    """Band from c15..c1 as one integer (bit k-1 is c<k>, high while the band is below k)."""
    band = 15 - bin(lines).count("1")
    if lines != sum(1 << (unit - 1) for unit in range(band + 1, 16)):
        raise BridgeError(f"band lines {lines:015b} are not a thermometer code")
    return band


def femtoseconds(seconds):
    return int(round(seconds / FEMTO))


class Bridge:
    """pll_ctrl in the simulator and the edge model, stepped together one reference edge at a time.

    The bridge drives ref_clk, fb and inwin and reads the core pins at every rising reference edge. The
    logic's pins change only on rising edges, except through the asynchronous reset and the watchdog. The
    reset is taken by rerunning the cycle from its falling edge, and the watchdog acts only on fb edges,
    which the bridge steps one at a time while the reference is stopped.
    """

    def __init__(self, dut, parameters, vctrl=0.0, held=0.0, log=None):
        self.dut = dut
        self.handles = {name: getattr(dut, name) for name in PIN_NAMES + DRIVEN + ("reg_rdata",)}
        self.inwin = None
        self.p = parameters
        self.period = 1 / parameters.fref
        self.log = log or dut._log
        self.events = []
        self.sequence = 0
        self.fall_queue = collections.deque()
        self.pause = None
        self.saved = None
        self.history = []
        self.cycles = 0
        self.status = None
        self.pins = self.read_pins()
        first = (get_sim_time("fs") + femtoseconds(self.period)) * FEMTO
        self.loop = edge.Loop(parameters, self.controls(), vctrl=vctrl, held=held, time=first)

    # pins

    def value(self, name):
        text = str(self.handles[name].value)
        if text.strip("01"):
            raise BridgeError(f"{name} is {text}, an unknown level")
        return int(text, 2)

    def read_pins(self):
        values = {name: self.value(name) for name in PIN_NAMES}
        return Pins(**values, band=band_of(values["c"]))

    def controls(self, pins=None):
        """Model controls from the pins. A preset with hold clear also charges C1, which precharge() adds."""
        pins = pins or self.pins
        return edge.Controls(band=pins.band, pump_code=pins.ic, resistor_code=pins.rs,
                             hold=bool(pins.hold or pins.pre), preset=pins.pre, pen=bool(pins.pen),
                             en=bool(pins.en and not pins.pd), rstn=bool(pins.rstn), arm=bool(pins.lock))

    def precharge(self, length):
        # The model takes a tap only with hold set, so C1 is moved here towards the tap through R and the
        # tap's own resistance.
        pins = self.pins
        if pins.pre and not pins.hold:
            tap = self.p.taps[pins.pre - 1]
            tau = (self.p.tap_resistance + self.p.resistors[pins.rs]) * self.p.c1
            self.loop.v1 = tap + (self.loop.v1 - tap) * math.exp(-length / tau)

    # events

    def schedule(self, time, name, value, origin=None):
        now = get_sim_time("fs")
        self.sequence += 1
        heapq.heappush(self.events, (max(femtoseconds(time), now + 1), self.sequence, name, value, origin))

    def schedule_model(self, fb_from, compare_from, after=None):
        """fb and inwin events of the model from the given list positions, those after a time alone."""
        for edge_time in self.loop.fb_edges[fb_from:]:
            if after is not None and edge_time <= after:
                continue
            half = 8 / self.p.ring.frequency(self.pins.band, self.loop.v, self.loop.vdd)
            self.schedule(edge_time, "fb", 1, self.cycles)
            self.schedule(edge_time + half, "fb", 0, self.cycles)
        for compare_time, inwin in self.loop.comparisons[compare_from:]:
            if after is None or compare_time > after:
                # A comparison that leaves inwin at its level needs no event, which saves one a cycle in lock.
                if int(inwin) == self.inwin and not any(event[2] == "inwin" for event in self.events):
                    continue
                self.schedule(compare_time, "inwin", int(inwin), self.cycles)

    def inwin_low(self, time):
        # The detector holds inwin low while it is disabled.
        if self.inwin != 0:
            self.schedule(time, "inwin", 0, self.cycles)

    async def wait_until(self, when):
        now = get_sim_time("fs")
        if when > now:
            await Timer(when - now, "fs")

    async def drive_until(self, time):
        """Drive every event up to time, then wait for it."""
        target = femtoseconds(time)
        while self.events and self.events[0][0] <= target:
            when = self.events[0][0]
            await self.wait_until(when)
            actions = []
            while self.events and self.events[0][0] == when:
                actions.append(heapq.heappop(self.events))
            for _, _, name, value, _ in actions:
                self.handles[name].value = value
                if name == "inwin":
                    self.inwin = value
            if any(name == "ref_clk" and value == 0 for _, _, name, value, _ in actions):
                await self.falling_edge(when)
        await self.wait_until(target)

    async def falling_edge(self, when):
        """Host writes and the reset, driven on the falling edge; a reset reruns the cycle from here."""
        # Only the watchdog's pins can move between edges without a reset, so only they are read here.
        if any(getattr(self.pins, name) != self.value(name) for name in WATCHDOG_PINS):
            raise BridgeError("the logic's pins changed between reference edges")
        if self.saved is None:
            return
        for name, value in self.fall_queue.popleft():
            self.handles[name].value = value
        await ReadOnly()
        pins = self.read_pins()
        if pins == self.pins:
            self.saved = None
            return

        # Rerun the model's cycle with the new pins from the falling edge. The model takes them half its own
        # period after the rising edge, so the bench's period must be the nominal one.
        if not math.isclose(self.period * self.p.fref, 1.0, rel_tol=1e-12):
            raise BridgeError("pins that change on a falling edge need the nominal reference period")
        self.loop, self.saved = self.saved, None
        fb_from, compare_from = len(self.loop.fb_edges), len(self.loop.comparisons)
        self.loop.advance(self.controls(), falling=self.controls(pins))
        self.pins = pins
        self.history.append(Record(self.cycles, when * FEMTO, pins, self.status))
        self.events = [event for event in self.events if event[4] != self.cycles or event[0] <= when]
        heapq.heapify(self.events)
        self.schedule_model(fb_from, compare_from, after=when * FEMTO)
        if not (pins.pen and pins.en):
            self.inwin_low(when * FEMTO)

    # cycles

    async def cycle(self):
        """Run from the present time through the next rising reference edge and the model's cycle after it."""
        rise = self.loop.next_ref
        await self.drive_until(rise)
        self.handles["ref_clk"].value = 1
        await ReadOnly()
        await self.after_rise(rise)

    async def after_rise(self, rise):
        """Read the pins at a rising edge in its read-only phase, then run the model's cycle after it."""
        self.pins = self.read_pins()
        reading_status = self.value("reg_addr") == STATUS and not self.value("reg_wr")
        if reading_status:
            self.status = self.value("reg_rdata")
        self.cycles += 1
        self.history.append(Record(self.cycles, rise, self.pins, self.status))

        # the model's cycle, with the reference period of the bench
        self.loop.step_reference(1 / self.p.fref - self.period)

        # Writes queued for the falling edge wait for a cycle that starts with a copy of the model to rerun.
        self.saved = copy.deepcopy(self.loop, {id(self.p): self.p}) if self.fall_queue else None
        fb_from, compare_from = len(self.loop.fb_edges), len(self.loop.comparisons)
        self.loop.advance(self.controls())
        self.precharge(self.period)
        self.schedule_model(fb_from, compare_from)
        if not (self.pins.pen and self.pins.en):
            self.inwin_low(rise)

        # the falling edge, or a stopped reference
        if self.pause is None:
            self.schedule(rise + self.period / 2, "ref_clk", 0, self.cycles)
            return
        level, length = self.pause
        self.pause = None
        back = rise + self.period + length
        self.schedule(back - self.period / 2 if level else rise + self.period / 2, "ref_clk", 0, self.cycles)
        await self.coast(back)

    async def coast(self, back):
        """Run the model with the reference stopped up to its return, reading the pins after each fb edge."""
        await self.drive_until(self.loop.time)
        await ReadOnly()
        if self.read_pins() != self.pins:
            raise BridgeError("the logic's pins changed within a reference period of the last edge")
        # stop short of the return, so that the rising edge is driven outside the read-only phase
        end = back - 2 * FEMTO
        while self.loop.time < end:
            saved = copy.deepcopy(self.loop, {id(self.p): self.p})
            fb_from, compare_from = len(self.loop.fb_edges), len(self.loop.comparisons)
            self.loop.run_until(min(self.loop.time + self.period, end))
            new = self.loop.fb_edges[fb_from:]
            if new:
                # stop just after the first fb edge, since the watchdog may act on it
                self.loop = saved
                self.loop.run_until(min(new[0] + 2 * FEMTO, end))
            self.schedule_model(fb_from, compare_from)
            await self.drive_until(self.loop.time)
            await ReadOnly()
            pins = self.read_pins()
            if pins != self.pins:
                self.pins = pins
                self.loop.apply(self.controls())
                self.history.append(Record(self.cycles, self.loop.time, pins, self.status))
                if not (pins.pen and pins.en):
                    self.inwin_low(self.loop.time)
        self.loop.next_ref = back

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    def can_idle(self):
        """Whether the next cycles may run on the simulator's clock: ring off, no preset charging C1, no host
        write or pause waiting, and the nominal period."""
        pins = self.pins
        return (not pins.en and not (pins.pre and not pins.hold) and not self.fall_queue and self.pause is None
                and math.isclose(self.period * self.p.fref, 1.0, rel_tol=1e-12))

    async def idle(self, cycles):
        """Run up to cycles reference cycles while can_idle() holds, stopping at the first rising edge that
        changes a pin or the read-back; returns the cycles run.

        The reference runs on the simulator's own clock meanwhile, and the model skips the cycles in one
        step, since with the ring off no edge reaches its detector. This is what keeps a long standby cheap.
        """
        if cycles < 2 or not self.can_idle():
            await self.cycle()
            return 1
        rise = self.loop.next_ref
        await self.drive_until(rise)
        if self.events:
            self.handles["ref_clk"].value = 1
            await ReadOnly()
            await self.after_rise(rise)
            return 1

        # the reference on the simulator's clock until a pin changes
        period = femtoseconds(self.period)
        clock = Clock(self.handles["ref_clk"], period, "fs", impl="gpi")
        clock.start(start_high=True)
        watched = [ValueChange(self.handles[name]) for name in PIN_NAMES + ("reg_rdata",)]
        await First(Timer((cycles - 1) * period, "fs"), *watched)
        await ReadOnly()
        clock.stop()
        skipped, rest = divmod(int(get_sim_time("fs")) - femtoseconds(rise), period)
        if rest:
            raise BridgeError("a pin changed between reference edges while the reference ran on its clock")

        # the model over the skipped cycles, then the edge that ended the run as any other
        if skipped:
            self.cycles += 1
            self.history.append(Record(self.cycles, rise, self.pins, self.status))
            self.cycles += skipped - 1
            self.loop.skip(skipped)
        await self.after_rise(rise + skipped * self.period)
        return skipped + 1

    # host

    def at_fall(self, *writes):
        self.fall_queue.append(list(writes))

    async def write(self, address, data):
        """Register write, driven on a falling edge and taken on the rising edge after it."""
        self.at_fall(("reg_wr", 1), ("reg_addr", address), ("reg_wdata", data))
        self.at_fall(("reg_wr", 0), ("reg_addr", STATUS))
        await self.run(2)

    def stop_reference(self, level, length):
        """Stop the reference after the next rising edge, high or low, so that the next rising edge comes
        length seconds late."""
        self.pause = (level, length)

    # figures

    def figure(self, name, value):
        self.log.info(f"{name} = {value:.6g}")
        path = os.environ.get("LOGIC_FIGURES")
        if path:
            with open(path, "a") as handle:
                handle.write(f"{name} = {value:.6g}\n")


# lock flag against the phase error

# Edges and flag changes closer than this are one event, as the simulator keeps time in femtoseconds.
SAME_TIME = 2 * FEMTO


async def watch_flag(handle, changes):
    """Append (time, level) of the lock output to changes at its present level and at every change."""
    changes.append((get_sim_time("fs") * FEMTO, int(str(handle.value), 2)))
    while True:
        await ValueChange(handle)
        changes.append((get_sim_time("fs") * FEMTO, int(str(handle.value), 2)))


def flag_level(changes, time):
    """Lock flag in force just after time, from its changes; low before the first."""
    times = [change for change, _ in changes]
    index = bisect.bisect_right(times, time + SAME_TIME)
    return bool(index and changes[index - 1][1])


def flag_changes(changes):
    changes = sorted(changes)
    if not changes:
        raise BridgeError("no record of the lock flag")
    if any(level not in (0, 1) for _, level in changes):
        raise BridgeError(f"the lock flag took a level other than 0 or 1: {changes}")
    return changes


def nearest(edges, time):
    index = bisect.bisect_left(edges, time)
    return min(edges[max(index - 1, 0):index + 1], key=lambda edge: abs(edge - time))


def flag_errors(ref_edges, fb_edges, changes, start=-math.inf, stop=math.inf):
    """Phase error (fb less reference, s) at each reference and fb edge from start to stop at which the lock
    flag was high, against the nearest edge of the other kind, in order of time.

    changes holds the flag's (time, level) at each change. An fb edge after the last reference edge is left
    out, since the reference edge that it leads has not come.
    """
    ref_edges = sorted(ref_edges)
    fb_edges = sorted(fb_edges)
    changes = flag_changes(changes)
    last = ref_edges[-1] if ref_edges else math.inf
    judged = []
    for time, kind in sorted([(edge, "ref") for edge in ref_edges] + [(edge, "fb") for edge in fb_edges]):
        if not (start <= time <= stop and flag_level(changes, time)) or (kind == "fb" and time > last):
            continue
        other = fb_edges if kind == "ref" else ref_edges
        if not other:
            raise BridgeError(f"no {'fb' if kind == 'ref' else 'reference'} edge to pair with")
        judged.append(nearest(fb_edges, time) - time if kind == "ref" else time - nearest(ref_edges, time))
    return judged


def largest_flag_error(ref_edges, fb_edges, changes, start=-math.inf, stop=math.inf):
    """Largest phase error magnitude (s) while the lock flag was high; the flag must have been high."""
    errors = flag_errors(ref_edges, fb_edges, changes, start, stop)
    if not errors:
        raise BridgeError("the lock flag was never high in the span judged")
    return max(abs(error) for error in errors)


def flag_latency(ref_edges, comparisons, changes, since):
    """Comparisons from the first out-of-window one after since, counted as 1, to the first reference cycle
    in which the lock output is low, low for part of a cycle included."""
    ref_edges = sorted(ref_edges)
    changes = flag_changes(changes)
    bad = next((time for time, inwin in sorted(comparisons) if time >= since and not inwin), None)
    if bad is None:
        raise BridgeError("no out-of-window comparison after the disturbance")
    if not flag_level(changes, bad):
        raise BridgeError("the lock flag was already low at the first out-of-window comparison")
    low = next((time for time, level in changes if time > bad + SAME_TIME and not level), None)
    if low is None:
        raise BridgeError("the lock flag did not fall")
    return bisect.bisect_right(ref_edges, low + SAME_TIME) - bisect.bisect_right(ref_edges, bad + SAME_TIME) + 1

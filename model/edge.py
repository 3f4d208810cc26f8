"""Edge-by-edge loop"""
import bisect
import csv
import dataclasses
import math
import pathlib

import numpy as np
from scipy import optimize

# Root finding on edge times is done to a femtosecond, far below any figure the model reports.
TIME_TOLERANCE = 1e-15

# The pump current is held over an interval at its value for the vctrl at the interval's start, so a long
# pulse is cut into pieces this long to follow the tables as vctrl moves.
PUMP_REFRESH = 100e-12


class ModelError(ValueError):
    pass


# filter between events

@dataclasses.dataclass(frozen=True)
class Trajectory:
    """A node voltage over one interval: offset + slope * t + decay * exp(-t / tau), t from the interval's start.

    tau is math.inf when the node has no exponential part, and decay is then zero.
    """
    offset: float
    slope: float
    decay: float
    tau: float

    def value(self, t):
        if math.isinf(self.tau):
            return self.offset + self.slope * t
        return self.offset + self.slope * t + self.decay * math.exp(-t / self.tau)

    def integral(self, t):
        """Integral of the voltage from 0 to t."""
        if math.isinf(self.tau):
            return self.offset * t + 0.5 * self.slope * t * t
        return self.offset * t + 0.5 * self.slope * t * t + self.decay * self.tau * -math.expm1(-t / self.tau)

    def turning_time(self):
        """Time of the one extremum, or None; the voltage is monotonic on either side of it."""
        if math.isinf(self.tau) or self.decay == 0 or self.slope == 0:
            return None
        ratio = self.slope * self.tau / self.decay
        if not 0 < ratio < 1:
            return None
        return -self.tau * math.log(ratio)


def filter_trajectories(v, v1, current, r, c1, c2, leakage=0.0):
    """vctrl and C1 voltage for a constant pump current into vctrl, C1 through R, and C1 leaking to vss.

    C2 dv/dt = I - (v - v1)/R and C1 dv1/dt = (v - v1)/R - Ileak. The charge Q = C1 v1 + C2 v ramps at
    I - Ileak, and the difference d = v - v1 relaxes with tau = R C1 C2 / (C1 + C2) towards
    tau (I/C2 + Ileak/C1).
    """
    total = c1 + c2
    tau = r * c1 * c2 / total
    charge = c1 * v1 + c2 * v
    difference = v - v1
    final = tau * (current / c2 + leakage / c1)
    slope = (current - leakage) / total
    vctrl = Trajectory((charge + c1 * final) / total, slope, c1 * (difference - final) / total, tau)
    held = Trajectory((charge - c2 * final) / total, slope, -c2 * (difference - final) / total, tau)
    return vctrl, held


def hold_trajectories(v, v1, current, c1, c2, leakage=0.0, tap=None, tap_resistance=None):
    """vctrl and C1 voltage with C1 isolated: C1 droops by its leakage, and vctrl sees only C2, the pump
    and, when a preset is selected, the tap through its resistance."""
    held = Trajectory(v1, -leakage / c1, 0.0, math.inf)
    if tap is None:
        return Trajectory(v, current / c2, 0.0, math.inf), held
    tau = tap_resistance * c2
    final = tap + current * tap_resistance
    return Trajectory(final, 0.0, v - final, tau), held


# ring

@dataclasses.dataclass(frozen=True)
class RingTable:
    """Ring frequency (Hz) against vctrl (V) for each band at supply vdd, with df/dvdd (Hz/V).

    Between points the frequency is linear in vctrl. Outside a band's span the frequency is held at the
    end value, as the tuning current saturates, and the loop counts the time spent there.
    """
    bands: dict
    vdd: float
    supply_gain: float = 0.0

    def __post_init__(self):
        if not self.bands:
            raise ModelError("ring table holds no band")
        checked = {}
        for band, (volts, hertz) in self.bands.items():
            volts = np.asarray(volts, dtype=float)
            hertz = np.asarray(hertz, dtype=float)
            if volts.ndim != 1 or volts.shape != hertz.shape or volts.size < 2:
                raise ModelError(f"ring band {band}: needs two or more vctrl and frequency points of equal count")
            if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(hertz))):
                raise ModelError(f"ring band {band}: a point is not finite")
            if np.any(np.diff(volts) <= 0):
                raise ModelError(f"ring band {band}: vctrl points must ascend")
            if np.any(hertz <= 0):
                raise ModelError(f"ring band {band}: a frequency is not positive")
            checked[int(band)] = (volts, hertz)
        if not (math.isfinite(self.vdd) and self.vdd > 0 and math.isfinite(self.supply_gain)):
            raise ModelError("ring table supply or supply gain is not a positive finite number")
        object.__setattr__(self, "bands", checked)

    def points(self, band):
        if band not in self.bands:
            raise ModelError(f"ring table has no band {band}")
        return self.bands[band]

    def frequency(self, band, v, vdd=None):
        volts, hertz = self.points(band)
        shift = 0.0 if vdd is None else self.supply_gain * (vdd - self.vdd)
        return float(np.interp(v, volts, hertz)) + shift

    def gain(self, band, v):
        """Slope df/dvctrl of the segment holding v, zero outside the span."""
        volts, hertz = self.points(band)
        if v < volts[0] or v > volts[-1]:
            return 0.0
        j = min(max(int(np.searchsorted(volts, v, side="right")) - 1, 0), volts.size - 2)
        return float((hertz[j + 1] - hertz[j]) / (volts[j + 1] - volts[j]))

    def lock_voltage(self, band, target, vdd=None):
        """Lowest vctrl at which the band runs at target Hz."""
        volts, hertz = self.points(band)
        excess = hertz + (0.0 if vdd is None else self.supply_gain * (vdd - self.vdd)) - target
        for j in range(volts.size - 1):
            if excess[j] == 0:
                return float(volts[j])
            if excess[j] * excess[j + 1] < 0:
                return float(volts[j] - excess[j] * (volts[j + 1] - volts[j]) / (excess[j + 1] - excess[j]))
        if excess[-1] == 0:
            return float(volts[-1])
        raise ModelError(f"band {band} does not reach {target / 1e9:.4g} GHz inside its table")


class RingSegment:
    """Ring cycles counted over one interval of a vctrl trajectory, exact for a piecewise-linear table."""

    def __init__(self, table, band, trajectory, length, vdd):
        self.trajectory = trajectory
        volts, hertz = table.points(band)
        shift = table.supply_gain * (vdd - table.vdd)

        # split where the trajectory turns or crosses a table point
        bounds = [0.0, length]
        turn = trajectory.turning_time()
        if turn is not None and 0 < turn < length:
            bounds.append(turn)
        bounds.sort()
        splits = set(bounds)
        for start, stop in zip(bounds[:-1], bounds[1:]):
            low, high = trajectory.value(start), trajectory.value(stop)
            for level in volts:
                if (low - level) * (high - level) < 0:
                    splits.add(optimize.brentq(lambda t: trajectory.value(t) - level, start, stop,
                                               xtol=TIME_TOLERANCE, rtol=4 * np.finfo(float).eps))
        self.starts = sorted(splits)

        # frequency = intercept + gain * v on each piece, and whether the piece lies outside the span
        self.pieces = []
        for start, stop in zip(self.starts[:-1], self.starts[1:]):
            middle = trajectory.value(0.5 * (start + stop))
            if middle <= volts[0]:
                self.pieces.append((start, stop, hertz[0] + shift, 0.0, middle < volts[0]))
            elif middle >= volts[-1]:
                self.pieces.append((start, stop, hertz[-1] + shift, 0.0, middle > volts[-1]))
            else:
                j = int(np.searchsorted(volts, middle)) - 1
                gain = (hertz[j + 1] - hertz[j]) / (volts[j + 1] - volts[j])
                self.pieces.append((start, stop, hertz[j] + shift - gain * volts[j], gain, False))
        self.length = length

    def cycles(self, t):
        """Ring cycles from the interval's start to t."""
        total = 0.0
        for start, stop, intercept, gain, _ in self.pieces:
            end = min(stop, t)
            if end <= start:
                break
            total += intercept * (end - start)
            total += gain * (self.trajectory.integral(end) - self.trajectory.integral(start))
        return total

    def outside(self, t):
        """Time from the interval's start to t that vctrl spent outside the table's span."""
        return sum(max(0.0, min(stop, t) - start) for start, stop, _, _, beyond in self.pieces if beyond)

    def time_of(self, count):
        """Time at which count ring cycles have passed, or None if not within the interval."""
        if count <= 0:
            return 0.0
        if self.cycles(self.length) < count:
            return None
        return optimize.brentq(lambda t: self.cycles(t) - count, 0.0, self.length,
                               xtol=TIME_TOLERANCE, rtol=4 * np.finfo(float).eps)


# pump

@dataclasses.dataclass(frozen=True)
class PumpTable:
    """Up and down currents (A, both positive) against vctrl (V) for one or more pump codes.

    A code that is not in the table takes the nearest code's currents scaled by the code ratio, since the
    pump is binary weighted. Outside the vctrl span the end values hold.
    """
    codes: dict

    def __post_init__(self):
        if not self.codes:
            raise ModelError("pump table holds no code")
        checked = {}
        for code, (volts, up, down) in self.codes.items():
            volts, up, down = (np.asarray(column, dtype=float) for column in (volts, up, down))
            if not 1 <= int(code) <= 31:
                raise ModelError(f"pump code {code} is outside 1..31")
            if volts.ndim != 1 or volts.size < 2 or up.shape != volts.shape or down.shape != volts.shape:
                raise ModelError(f"pump code {code}: needs two or more points of vctrl, up and down")
            if not all(np.all(np.isfinite(column)) for column in (volts, up, down)):
                raise ModelError(f"pump code {code}: a point is not finite")
            if np.any(np.diff(volts) <= 0):
                raise ModelError(f"pump code {code}: vctrl points must ascend")
            if np.any(up < 0) or np.any(down < 0):
                raise ModelError(f"pump code {code}: a current is negative")
            checked[int(code)] = (volts, up, down)
        object.__setattr__(self, "codes", checked)

    def currents(self, code, v):
        """Up and down current at a pump code and vctrl; code 0 leaves every source off."""
        if not 0 <= code <= 31:
            raise ModelError(f"pump code {code} is outside 0..31")
        if code == 0:
            return 0.0, 0.0
        nearest = min(self.codes, key=lambda known: (abs(known - code), known))
        volts, up, down = self.codes[nearest]
        scale = code / nearest
        return scale * float(np.interp(v, volts, up)), scale * float(np.interp(v, volts, down))


def flat_pump(unit=2e-6, mismatch=0.0, span=(0.0, 0.7)):
    """Pump whose currents are code x unit at every vctrl, with up = (1 + mismatch/2) and
    down = (1 - mismatch/2) times that."""
    volts = list(span)
    return PumpTable({1: (volts, [unit * (1 + mismatch / 2)] * 2, [unit * (1 - mismatch / 2)] * 2)})


def linear_ring(f_middle, kvco, v_middle=0.35, span=(0.0, 0.7), band=0, vdd=0.7):
    """Ring table of one band with a constant gain, for checks against the linear loop."""
    volts = np.array(span, dtype=float)
    return RingTable({band: (volts, f_middle + kvco * (volts - v_middle))}, vdd)


# table files

def read_rows(path, columns):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ModelError(f"cannot read the table {path}: {exc}") from exc
    lines = [line for line in csv.reader(text.splitlines()) if line and not line[0].startswith("#")]
    if not lines or [field.strip() for field in lines[0]] != columns:
        raise ModelError(f"{path}: the first line must be {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise ModelError(f"{path}, row {number}: {len(line)} fields where there are {len(columns)}")
        try:
            values = [float(field) for field in line]
        except ValueError as exc:
            raise ModelError(f"{path}, row {number}: {exc}") from exc
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}, row {number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


def whole(value, path, name):
    if value != int(value):
        raise ModelError(f"{path}: {name} {value} is not a whole number")
    return int(value)


def read_ring_table(path, vdd, supply_gain=0.0):
    """Ring table from a CSV with columns band, vctrl_v, frequency_hz."""
    grouped = {}
    for band, v, f in read_rows(path, ["band", "vctrl_v", "frequency_hz"]):
        grouped.setdefault(whole(band, path, "band"), []).append((v, f))
    return RingTable({band: ([v for v, _ in points], [f for _, f in points]) for band, points in grouped.items()},
                     vdd, supply_gain)


def read_pump_table(path):
    """Pump table from a CSV with columns code, vctrl_v, up_a, down_a."""
    grouped = {}
    for code, v, up, down in read_rows(path, ["code", "vctrl_v", "up_a", "down_a"]):
        grouped.setdefault(whole(code, path, "code"), []).append((v, up, down))
    return PumpTable({code: tuple(list(column) for column in zip(*points)) for code, points in grouped.items()})


# loop parameters and controls

@dataclasses.dataclass
class Parameters:
    """Everything the model takes from the block benches at one corner (SI units)."""
    ring: RingTable
    pump: PumpTable
    fref: float = 312.5e6
    divide: int = 16
    vdd: float = 0.7
    c1: float = 12.7e-12
    c2: float = 0.20e-12
    resistors: tuple = (8.3e3, 10e3, 12e3, 14.4e3)
    reset_delay: float = 40e-12
    window: float = 33e-12
    detector_delay: float = 0.0
    divider_delay: float = 0.0
    restart_delay: float = 0.0
    leakage: float = 0.0
    release_step: float = 0.0
    taps: tuple = (0.30, 0.35, 0.40)
    tap_resistance: float = 10e3

    def __post_init__(self):
        for name in ("fref", "vdd", "c1", "c2", "tap_resistance"):
            if not (math.isfinite(getattr(self, name)) and getattr(self, name) > 0):
                raise ModelError(f"{name} must be positive")
        for name in ("reset_delay", "window", "detector_delay", "divider_delay", "restart_delay"):
            if not (math.isfinite(getattr(self, name)) and getattr(self, name) >= 0):
                raise ModelError(f"{name} must not be negative")
        if len(self.resistors) != 4 or any(not r > 0 for r in self.resistors):
            raise ModelError("resistors must hold four positive values")
        if len(self.taps) != 3:
            raise ModelError("taps must hold three voltages")
        if self.divide < 1:
            raise ModelError("divide ratio must be one or more")
        if not (math.isfinite(self.leakage) and math.isfinite(self.release_step)):
            raise ModelError("leakage and release step must be finite")


@dataclasses.dataclass
class Controls:
    """Inputs of the analog core as the logic drives them; preset 0 is off and 1 to 3 pick a tap.

    arm is the logic's lock output, which arms the detector's pump cut.
    """
    band: int = 0
    pump_code: int = 17
    resistor_code: int = 1
    hold: bool = False
    preset: int = 0
    pen: bool = True
    en: bool = True
    rstn: bool = True
    arm: bool = False


@dataclasses.dataclass
class Cycle:
    """What one reference cycle showed, from its reference edge up to the next.

    In lock an fb edge lies close to a reference edge and can fall in either cycle, so a count taken at the
    rising edge can read 0 or 2; the logic reads its counts on the falling edge for this reason.
    """
    ref_edge: float
    fb_edges: list
    inwin: list
    vctrl: float

    @property
    def fb_count(self):
        return len(self.fb_edges)

    @property
    def in_window(self):
        """inwin as the detector leaves it: that of the last comparison, low when none was made."""
        return bool(self.inwin and self.inwin[-1])


# loop

class Loop:
    """The loop stepped from reference edge to reference edge, with its controls set before each."""

    def __init__(self, parameters, controls=None, vctrl=0.35, held=None, time=0.0):
        self.p = parameters
        self.controls = controls or Controls()
        self.check(self.controls)
        self.time = time
        self.v = vctrl
        self.v1 = vctrl if held is None else held
        self.next_ref = time
        self.ref_shift = 0.0
        self.count = 0.0
        self.target = float(parameters.divide)
        self.counting_from = time if self.controls.en and self.controls.rstn else None
        self.up = self.down = False
        self.up_start = self.down_start = None
        self.reset_at = None
        self.pending = []
        # pump cut: dn still high at fb's falling edge, while armed
        self.watch_fall = False
        self.cut = False
        self.cuts = []
        # supply seen by the ring, which a bench may step between cycles
        self.vdd = parameters.vdd
        self.outside_time = 0.0
        self.rail_hits = 0
        self.fb_edges = []
        self.ref_edges = []
        self.comparisons = []

    # reference

    def step_reference(self, advance):
        """The reference jumps ahead by advance seconds: every edge after the present one comes that much
        earlier."""
        self.ref_shift += advance

    def align(self, band=None):
        """Place vctrl and C1 at the band's lock voltage and the divider so that fb meets the next
        reference edge, as in lock."""
        band = self.controls.band if band is None else band
        target = self.p.divide * self.p.fref
        self.v = self.v1 = self.p.ring.lock_voltage(band, target, self.vdd)
        if self.p.divider_delay >= 1 / self.p.fref:
            raise ModelError("the divider delay is a reference period or longer")

        # The ring crossed its count divider_delay before this edge, so that fb arrives with it.
        self.count = target * self.p.divider_delay
        self.counting_from = self.time
        self.fb_edges.append(self.next_ref)
        bisect.insort(self.pending, (self.next_ref, "fb"))

    def place_fb(self, edge):
        """Set the divider so that its next fb edge, divider delay included, comes at edge, with the ring
        held at its present frequency until then."""
        if not edge > self.time:
            raise ModelError("the fb edge to place is not after the present time")
        frequency = self.p.ring.frequency(self.controls.band, self.v, self.vdd)
        crossing = edge - self.p.divider_delay

        # count still to run, or an edge already in the divider's delay
        if crossing > self.time:
            count = self.target - frequency * (crossing - self.time)
        else:
            count = frequency * (self.time - crossing)
            self.fb_edges.append(edge)
            bisect.insort(self.pending, (edge, "fb"))
        if not 0 <= count < self.target:
            raise ModelError(f"the ring cannot reach an fb edge {(edge - self.time) * 1e12:.1f} ps ahead "
                             f"in one count of {self.p.divide}")
        self.count = count
        self.counting_from = self.time

    # pump and filter

    def pump_current(self):
        c = self.controls
        if not (c.en and c.pen) or not (self.up or self.down):
            return 0.0
        up, down = self.p.pump.currents(c.pump_code, self.v)
        return (up if self.up else 0.0) - (down if self.down and not self.cut else 0.0)

    def trajectories(self, current):
        c = self.controls
        if c.hold:
            tap = self.p.taps[c.preset - 1] if c.preset else None
            return hold_trajectories(self.v, self.v1, current, self.p.c1, self.p.c2, self.p.leakage,
                                     tap, self.p.tap_resistance)
        if c.preset:
            raise ModelError("a preset tap drives C2 only with hold set")
        r = self.p.resistors[c.resistor_code]
        return filter_trajectories(self.v, self.v1, current, r, self.p.c1, self.p.c2, self.p.leakage)

    def ring_running(self):
        return self.controls.en and self.counting_from is not None and self.time >= self.counting_from

    # events

    def run_until(self, stop):
        """Advance to time stop, handling every detector and divider event before it."""
        while True:
            current = self.pump_current()
            vctrl, held = self.trajectories(current)

            # next event other than the fb crossing
            candidates = [stop]
            if self.pending:
                candidates.append(self.pending[0][0] + self.p.detector_delay)
            if self.reset_at is not None:
                candidates.append(self.reset_at)
            if current != 0.0:
                # refresh the pump current as vctrl moves during a long pulse
                candidates.append(self.time + PUMP_REFRESH)
            if self.controls.en and self.counting_from is not None and self.counting_from > self.time:
                candidates.append(self.counting_from)
            event = min(candidates)
            length = event - self.time

            # fb's rising edge inside the interval, and its falling edge while the cut watches dn
            crossing = None
            segment = None
            if self.ring_running() and length > 0:
                segment = RingSegment(self.p.ring, self.controls.band, vctrl, length, self.vdd)
                for name, count in (("fb", self.target), ("fb_fall", self.target / 2)):
                    if name == "fb_fall" and not self.watch_fall:
                        continue
                    found = segment.time_of(count - self.count)
                    if found is not None and found <= length:
                        length, crossing = found, (name, count)
                if length < event - self.time:
                    event = self.time + length

            # move the state to the event
            if segment is not None:
                self.count = crossing[1] if crossing else self.count + segment.cycles(length)
                self.outside_time += segment.outside(length)
            self.v, self.v1 = vctrl.value(length), held.value(length)
            self.time = event
            self.clip_to_rails()

            # handle it
            if crossing is not None:
                name = crossing[0]
                if name == "fb":
                    self.count -= self.target
                    self.fb_edges.append(self.time + self.p.divider_delay)
                else:
                    self.watch_fall = False
                bisect.insort(self.pending, (self.time + self.p.divider_delay, name))
                continue
            if self.pending and math.isclose(self.time, self.pending[0][0] + self.p.detector_delay,
                                             rel_tol=0, abs_tol=0) and self.time < stop:
                _, kind = self.pending.pop(0)
                self.detector_edge(kind)
                continue
            if self.reset_at is not None and self.time == self.reset_at and self.time < stop:
                self.up = self.down = self.watch_fall = False
                self.reset_at = None
                continue
            if self.time >= stop:
                return

    def clip_to_rails(self):
        # The pump runs out of headroom at the rails, which the model takes as a hard stop at each event.
        if not 0.0 <= self.v <= self.vdd:
            self.rail_hits += 1
            self.v = min(max(self.v, 0.0), self.vdd)
            self.v1 = min(max(self.v1, 0.0), self.vdd)

    def detector_edge(self, kind):
        c = self.controls
        if not (c.en and c.pen):
            return

        # The armed detector cuts dn for good when it outlasts fb's high half.
        if kind == "fb_fall":
            if c.arm and self.down and self.reset_at is None and not self.cut:
                self.cut = True
                self.cuts.append(self.time)
            return

        if kind == "ref" and not self.up and self.reset_at is None:
            self.up, self.up_start = True, self.time
        elif kind == "fb" and not self.down and self.reset_at is None:
            self.down, self.down_start = True, self.time
            if c.arm and not self.cut:
                self.watch_fall = True
                if self.count >= self.target / 2:
                    raise ModelError("the divider and detector delays reach half an fb period, so the pump "
                                     "cut cannot see fb fall")
        else:
            return
        if self.up and self.down:
            self.reset_at = self.time + self.p.reset_delay
            self.comparisons.append((self.time, abs(self.up_start - self.down_start) < self.p.window))

    # cycle interface

    def check(self, controls):
        self.p.ring.points(controls.band)
        if not 0 <= controls.pump_code <= 31:
            raise ModelError(f"pump code {controls.pump_code} is outside 0..31")
        if not 0 <= controls.resistor_code < len(self.p.resistors):
            raise ModelError(f"resistor code {controls.resistor_code} is outside 0..{len(self.p.resistors) - 1}")
        if not 0 <= controls.preset <= len(self.p.taps):
            raise ModelError(f"preset {controls.preset} is outside 0..{len(self.p.taps)}")
        if controls.preset and not controls.hold:
            raise ModelError("a preset tap drives C2 only with hold set")

    def apply(self, controls):
        """Take new controls at the present time, with the steps that their changes cause."""
        self.check(controls)
        old, new = self.controls, controls
        if old.hold and not new.hold:
            # The switch's charge lands on vctrl and shares with C1 through R.
            self.v += self.p.release_step * (self.p.c1 + self.p.c2) / self.p.c2
        if not new.rstn or not new.en:
            self.count = 0.0
            self.counting_from = None
            self.pending = [item for item in self.pending if item[1] == "ref"]
        elif self.counting_from is None:
            self.count = 0.0
            self.counting_from = self.time + self.p.restart_delay
        if not (new.en and new.pen):
            self.up = self.down = False
            self.reset_at = None
        if not (new.en and new.pen and new.arm):
            self.watch_fall = self.cut = False
        self.controls = dataclasses.replace(new)

    def skip(self, cycles):
        """Run whole reference cycles at once with the ring off, as in standby, where no edge reaches the
        detector."""
        if self.controls.en or self.ref_shift:
            raise ModelError("reference cycles can be skipped only with the ring off and a steady reference")
        start = self.next_ref
        if self.time > start:
            raise ModelError("the loop has run past its reference edge")
        self.ref_edges += [start + index / self.p.fref for index in range(cycles)]
        self.next_ref = start + cycles / self.p.fref
        self.run_until(self.next_ref)

    def advance(self, controls=None, falling=None):
        """Set the controls at the present reference edge and run to the next; returns that cycle.

        falling, when given, holds the controls that the logic sets on the falling reference edge half a
        period later.
        """
        if controls is not None:
            self.apply(controls)
        start = self.next_ref
        if self.time > start:
            raise ModelError("the loop has run past its reference edge")
        self.run_until(start)
        self.ref_edges.append(start)
        bisect.insort(self.pending, (start, "ref"))
        fb_before = len(self.fb_edges)
        comparisons_before = len(self.comparisons)
        self.next_ref = start + 1 / self.p.fref - self.ref_shift
        self.ref_shift = 0.0

        # controls from the falling edge
        if falling is not None:
            self.run_until(min(start + 0.5 / self.p.fref, self.next_ref))
            self.apply(falling)
        self.run_until(self.next_ref)
        return Cycle(start, self.fb_edges[fb_before:],
                     [inwin for _, inwin in self.comparisons[comparisons_before:]], self.v)


# phase step

@dataclasses.dataclass
class StepRun:
    ref_edges: np.ndarray
    fb_edges: np.ndarray
    errors: np.ndarray
    vctrl: np.ndarray
    outside_time: float
    rail_hits: int


def stepped_run(loop, step, cycles):
    """Compare at the loop's next reference edge, step the reference, and run the cycles after it.

    The error of cycle k is the k-th fb edge less the k-th reference edge after the step (positive when fb
    lags), so slipped cycles add up rather than wrap.
    """
    if cycles < 1:
        raise ModelError("a step run needs one cycle or more")
    loop.step_reference(step)
    loop.advance()
    refs, vctrl = [], []
    for _ in range(cycles):
        cycle = loop.advance()
        refs.append(cycle.ref_edge)
        vctrl.append(cycle.vctrl)
    refs = np.array(refs)

    # pair from the fb edge that met the first reference edge after the step
    fbs = np.array(loop.fb_edges)
    fbs = fbs[fbs > refs[0] - 0.5 / loop.p.fref]
    count = min(refs.size, fbs.size)
    errors = np.full(refs.size, np.nan)
    errors[:count] = fbs[:count] - refs[:count]
    return StepRun(refs, fbs, errors, np.array(vctrl), loop.outside_time, loop.rail_hits)


def phase_step_run(parameters, controls, step, cycles):
    """Reference phase step from lock."""
    loop = Loop(parameters, controls)
    loop.align()
    return stepped_run(loop, step, cycles)


@dataclasses.dataclass(frozen=True)
class Seed:
    """Loop state read from a transistor run, half a reference period before a reference edge.

    At time no pump pulse runs. fb_edge is the fb edge that pairs with ref_edge and can fall on either side
    of it. ring_scale is the measured ring frequency over the table's at vctrl.
    """
    time: float
    vctrl: float
    held: float
    ref_edge: float
    fb_edge: float
    ring_scale: float

    def __post_init__(self):
        if not all(math.isfinite(value) for value in dataclasses.astuple(self)):
            raise ModelError("a seed value is not finite")
        if not (self.time < self.ref_edge and self.time < self.fb_edge):
            raise ModelError("the seed's reference and fb edges must both come after its time")
        if not self.ring_scale > 0:
            raise ModelError("the seed's ring scale must be positive")


def seeded_step_run(parameters, controls, seed, step, cycles):
    """Reference phase step from a loop state measured on the transistor loop."""
    if not (controls.en and controls.rstn):
        raise ModelError("a seeded run needs the divider running (en and rstn high)")

    # Scale the supply term with the band, so that the ring keeps the measured ratio at any vdd.
    volts, hertz = parameters.ring.points(controls.band)
    ring = RingTable({controls.band: (volts, hertz * seed.ring_scale)}, parameters.ring.vdd,
                     parameters.ring.supply_gain * seed.ring_scale)

    # start from the seed
    loop = Loop(dataclasses.replace(parameters, ring=ring), controls, seed.vctrl, seed.held, seed.time)
    loop.next_ref = seed.ref_edge
    loop.place_fb(seed.fb_edge)
    return stepped_run(loop, step, cycles)


# settling figures

def judged(errors, cycles):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < cycles or not np.all(np.isfinite(errors[-cycles:])):
        raise ModelError(f"need {cycles} finite phase errors or more, have {errors.size}")
    return errors


def lock_error(errors, last=10):
    """Largest magnitude of the phase error over the last cycles (s)."""
    errors = judged(errors, last)
    return float(np.max(np.abs(errors[-last:])))


def drift(errors, last=10):
    """Size of the change in mean phase error from the ten cycles before the last ten to the last ten (s).

    The magnitude is returned, so that an error still falling cannot pass by its sign.
    """
    errors = judged(errors, 2 * last)
    return float(abs(np.mean(errors[-last:]) - np.mean(errors[-2 * last:-last])))


def agreement(model_errors, measured_errors, step):
    """Largest difference between the model's and the measured phase errors, as a share of the step."""
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != measured_errors.shape:
        raise ModelError(f"model and measured errors differ in shape: {model_errors.shape} "
                         f"and {measured_errors.shape}")
    if model_errors.size == 0:
        raise ModelError("no phase errors to compare")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured_errors))):
        raise ModelError("a phase error is not finite")
    if not (math.isfinite(step) and step != 0):
        raise ModelError(f"step {step} is zero or not finite")
    return float(np.max(np.abs(model_errors - measured_errors)) / abs(step))

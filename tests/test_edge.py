"""Edge-by-edge loop model tests"""
import dataclasses
import math
import pathlib

import numpy as np
import pytest
from scipy import integrate

from model import edge, linear


def approx(expected, rel=None, abs=None):
    """pytest.approx with only the tolerances given, or rel 1e-6 when none is.

    Times here are a few ps and charges 1e-16 C, far under pytest.approx's default absolute tolerance
    of 1e-12, so that default is never taken. An abs given alone stays alone, because pytest.approx would
    add rel 1e-6 to it once rel is passed, which is 0.4 uV on a 0.4 V node.
    """
    if rel is None and abs is None:
        rel = 1e-6
    return pytest.approx(expected, rel=0.0 if rel is None else rel, abs=0.0 if abs is None else abs)


CASES = pathlib.Path(__file__).resolve().parent / "cases" / "edge"
FREF = 312.5e6
PERIOD = 1 / FREF
R, C1, C2 = 10e3, 12.7e-12, 0.20e-12
CODE = 17
ICP = CODE * 2e-6
KVCO = 3e9


def nominal(**changes):
    parameters = edge.Parameters(edge.linear_ring(5e9, KVCO), edge.flat_pump(), fref=FREF, c1=C1, c2=C2)
    return dataclasses.replace(parameters, **changes)


CONTROLS = edge.Controls(band=0, pump_code=CODE, resistor_code=1)


# filter

@pytest.mark.parametrize("current", [0.0, 34e-6, -21e-6])
def test_filter_matches_integration(current):
    v0, v10, leakage = 0.38, 0.33, 2e-9

    # integrate the node equations finely
    def slope(t, x):
        v, v1 = x
        return [(current - (v - v1) / R) / C2, ((v - v1) / R - leakage) / C1]

    times = np.array([0.0, 0.1e-9, 0.7e-9, 2.5e-9, 20e-9])
    fine = integrate.solve_ivp(slope, (0, times[-1]), [v0, v10], t_eval=times, method="Radau",
                               rtol=1e-11, atol=1e-14)
    vctrl, held = edge.filter_trajectories(v0, v10, current, R, C1, C2, leakage)
    print(f"filter at {current * 1e6:.0f} uA: vctrl {vctrl.value(times[-1]):.6f} V")
    assert [vctrl.value(t) for t in times] == approx(fine.y[0], abs=1e-9)
    assert [held.value(t) for t in times] == approx(fine.y[1], abs=1e-9)


def test_filter_charge_ramps_with_the_net_current():
    # 34 uA for 30 ns into 12.9 pF ramps both nodes by 79.1 mV, and vctrl sits I R C1/(C1 + C2) higher
    vctrl, held = edge.filter_trajectories(0.3, 0.3, 34e-6, R, C1, C2)
    ramp = 0.3 + 34e-6 * 30e-9 / (C1 + C2)
    across = 34e-6 * R * C1 / (C1 + C2)
    assert held.value(30e-9) == approx(ramp - across * C2 / (C1 + C2), rel=1e-6)
    assert vctrl.value(30e-9) == approx(ramp + across * C1 / (C1 + C2), rel=1e-6)


def test_hold_and_preset_match_integration():
    v0, v10, current, leakage, tap, tap_r = 0.30, 0.36, 5e-6, 1e-9, 0.40, 25e3

    def slope(t, x):
        v, v1 = x
        return [(current + (tap - v) / tap_r) / C2, -leakage / C1]

    fine = integrate.solve_ivp(slope, (0, 30e-9), [v0, v10], t_eval=[1e-9, 5e-9, 30e-9], method="Radau",
                               rtol=1e-11, atol=1e-14)
    vctrl, held = edge.hold_trajectories(v0, v10, current, C1, C2, leakage, tap, tap_r)
    assert [vctrl.value(t) for t in fine.t] == approx(fine.y[0], abs=1e-9)
    assert [held.value(t) for t in fine.t] == approx(fine.y[1], abs=1e-12)

    # without a tap vctrl ramps on C2 alone
    vctrl, _ = edge.hold_trajectories(v0, v10, current, C1, C2)
    assert vctrl.value(1e-9) == approx(v0 + current * 1e-9 / C2)


def test_trajectory_integral_and_turning_point():
    path = edge.Trajectory(0.3, 2e6, 0.05, 1e-9)
    fine = integrate.quad(path.value, 0, 4e-9, epsabs=1e-22, epsrel=1e-13)[0]
    assert path.integral(4e-9) == approx(fine, rel=1e-10)
    turn = path.turning_time()
    assert turn == approx(-1e-9 * math.log(2e6 * 1e-9 / 0.05))
    assert path.value(turn) < path.value(turn * 0.9) and path.value(turn) < path.value(turn * 1.1)
    assert edge.Trajectory(0.3, -2e6, 0.05, 1e-9).turning_time() is None


# ring

def test_constant_ring_gives_fb_edges_every_sixteen_cycles():
    ring = edge.RingTable({0: ([0.0, 0.7], [4.8e9, 4.8e9])}, 0.7)
    parameters = nominal(ring=ring, pump=edge.flat_pump(0.0), divider_delay=37e-12)
    loop = edge.Loop(parameters, dataclasses.replace(CONTROLS, pen=False))
    edges = []
    for _ in range(6):
        edges += loop.advance().fb_edges

    # 16 cycles of 4.8 GHz from the restart at 0, plus the divider delay
    expected = 37e-12 + 16 / 4.8e9 * np.arange(1, len(edges) + 1)
    print(f"constant ring: {len(edges)} fb edges, first at {edges[0] * 1e12:.3f} ps")
    assert len(edges) == 5
    assert edges == approx(expected, abs=1e-15)


def test_ring_cycles_across_table_points_match_quadrature():
    table = edge.RingTable({2: ([0.20, 0.30, 0.40], [4.4e9, 4.9e9, 5.0e9])}, 0.7, supply_gain=0.5e9)

    # a trajectory that rises through 0.30 V, turns at 1.61 ns and falls back through it, and one that
    # leaves the span at 1.67 ns
    turning = edge.Trajectory(0.36, -2e7, -0.1, 1e-9)
    leaving = edge.Trajectory(0.35, 3e7, 0.0, math.inf)
    assert turning.value(0) < 0.30 < turning.value(turning.turning_time()) and turning.value(3e-9) < 0.30
    for path, outside in ((turning, 0.0), (leaving, 3e-9 - (0.40 - 0.35) / 3e7)):
        segment = edge.RingSegment(table, 2, path, 3e-9, 0.72)
        fine = integrate.quad(lambda t: table.frequency(2, path.value(t), 0.72), 0, 3e-9, limit=200,
                              points=segment.starts[1:-1], epsabs=1e-9, epsrel=1e-13)[0]
        assert segment.cycles(3e-9) == approx(fine, rel=1e-10)
        count = 0.6 * fine
        assert segment.cycles(segment.time_of(count)) == approx(count, abs=5e9 * edge.TIME_TOLERANCE)
        assert segment.outside(3e-9) == approx(outside, rel=1e-9)


def test_ring_table_gain_sign_and_lock_voltage():
    table = edge.read_ring_table(CASES / "ring.csv", 0.7)
    assert table.gain(3, 0.30) == approx(3e9)
    assert table.gain(4, 0.45) == approx((5.15e9 - 4.8e9) / 0.15)
    assert table.lock_voltage(3, 5.0e9) == approx(0.35)
    assert table.lock_voltage(4, 5.0e9) == approx(0.35 + 0.2e9 / (0.35e9 / 0.15))
    falling = edge.RingTable({0: ([0.2, 0.5], [5.2e9, 4.9e9])}, 0.7)
    assert falling.gain(0, 0.3) == approx(-1e9)
    with pytest.raises(edge.ModelError):
        table.lock_voltage(3, 6e9)
    with pytest.raises(edge.ModelError):
        table.frequency(7, 0.3)


# loop against the linear view

def test_small_step_settles_as_the_linear_loop():
    step = 20e-12
    run = edge.phase_step_run(nominal(), CONTROLS, step, 300)
    times = np.arange(300) * PERIOD
    view = linear.phase_step_response(times, step, ICP, R, C1, C2, KVCO, 16, FREF, block_delay=0)

    # slow pole, which sets the settling, from the decay between cycles 100 and 250
    def decay_rate(errors):
        return math.log(errors[100] / errors[250]) / (150 * PERIOD)

    rate, expected = decay_rate(run.errors), decay_rate(view)
    print(f"step: decay rate {rate:.4g}/s against {expected:.4g}/s, "
          f"undershoot {run.errors.min() * 1e12:.2f} ps against {view.min() * 1e12:.2f} ps")
    assert rate == approx(expected, rel=0.02)

    # The linear view counts half a reference period of sampling delay, which a pulse at the start of the
    # cycle does not quite have, so the undershoot and the first cycles differ by several percent.
    assert run.errors.min() == approx(view.min(), rel=0.08)
    assert abs(int(np.argmin(run.errors)) - int(np.argmin(view))) <= 3
    assert np.max(np.abs(run.errors[5:] - view[5:])) < 0.08 * step
    assert run.errors[0] == approx(step, rel=0.02)


def test_step_response_is_odd_in_the_step():
    ahead = edge.phase_step_run(nominal(), CONTROLS, 10e-12, 60)
    behind = edge.phase_step_run(nominal(), CONTROLS, -10e-12, 60)
    assert ahead.errors[0] > 0 > behind.errors[0]
    assert ahead.errors == approx(-behind.errors, abs=0.02 * 10e-12)
    with pytest.raises(edge.ModelError):
        edge.phase_step_run(nominal(), CONTROLS, 10e-12, 0)


@pytest.mark.parametrize("mismatch, leakage, expected", [
    (-0.1, 0.0, 0.1 * 40e-12 / 0.95),
    (0.1, 0.0, -0.1 * 40e-12 / 0.95),
    (0.0, 100e-9, 100e-9 * PERIOD / ICP),
    (0.0, -100e-9, -100e-9 * PERIOD / ICP),
])
def test_static_phase_error_from_mismatch_and_leakage(mismatch, leakage, expected):
    # In lock the net charge of a cycle is zero: Iup (e + treset) = Idn treset + Ileak T when the
    # reference leads (e > 0), and Iup treset = Idn (treset - e) + Ileak T when fb leads.
    parameters = nominal(pump=edge.flat_pump(2e-6, mismatch), leakage=leakage, reset_delay=40e-12)
    run = edge.phase_step_run(parameters, CONTROLS, 0.0, 600)
    print(f"static error at mismatch {mismatch}, leakage {leakage * 1e9:.0f} nA: {run.errors[-1] * 1e12:.3f} ps")
    assert run.errors[-1] == approx(expected, rel=0.01)


def test_pump_at_a_third_settles_visibly_slower():
    # three R C1 after a 200 ps step the nominal loop is settled and the weak pump is not
    cycles = int(round(3 * R * C1 / PERIOD))
    nominal_run = edge.phase_step_run(nominal(), CONTROLS, 200e-12, cycles)
    weak_run = edge.phase_step_run(nominal(pump=edge.flat_pump(2e-6 / 3)), CONTROLS, 200e-12, cycles)
    settled, weak = edge.drift(nominal_run.errors), edge.drift(weak_run.errors)
    print(f"drift after {cycles} cycles: nominal {settled * 1e12:.2f} ps, a third of the pump {weak * 1e12:.2f} ps")
    assert settled < 2e-12 < weak

    # both drifts follow the linear loop at their own pump current
    times = np.arange(cycles) * PERIOD
    for run, current in ((nominal_run, ICP), (weak_run, ICP / 3)):
        view = linear.phase_step_response(times, 200e-12, current, R, C1, C2, KVCO, 16, FREF, block_delay=0)
        assert edge.drift(run.errors) == approx(edge.drift(view), rel=0.05)


def test_negative_gain_diverges():
    parameters = nominal(ring=edge.linear_ring(5e9, -KVCO))
    run = edge.phase_step_run(parameters, CONTROLS, 20e-12, 200)
    print(f"negative gain: vctrl {run.vctrl[-1]:.3f} V, error {np.nanmax(np.abs(run.errors)) * 1e9:.1f} ns")
    assert np.nanmax(np.abs(run.errors)) > 50 * 20e-12
    assert run.rail_hits > 0 and run.outside_time > 0


# detector

@pytest.mark.parametrize("offset, expected", [(-30e-12, True), (30e-12, True), (-36e-12, False), (36e-12, False)])
def test_inwin_on_both_sides_of_the_window(offset, expected):
    # With no pump current the offset stays, and a positive offset makes the reference lead.
    parameters = nominal(pump=edge.flat_pump(0.0), window=33e-12)
    loop = edge.Loop(parameters, CONTROLS)
    loop.align()
    loop.step_reference(offset)
    loop.advance()
    cycles = [loop.advance() for _ in range(3)]
    assert all(cycle.inwin == [expected] for cycle in cycles)
    assert all(cycle.fb_count == 1 for cycle in cycles)


def test_reset_delay_sets_the_minimum_pulse():
    # matched currents and no error: the pulses of both sides cancel, and vctrl keeps its value
    loop = edge.Loop(nominal(reset_delay=45e-12), CONTROLS)
    loop.align()
    start = loop.v
    for _ in range(20):
        loop.advance()
    assert loop.v == approx(start, abs=1e-9)

    # A 10% stronger up pump during both 45 ps pulses leaves their difference on the capacitors. That
    # charge speeds the ring, so fb leads the next reference edge and the down pump runs until it.
    loop = edge.Loop(nominal(reset_delay=45e-12, pump=edge.flat_pump(2e-6, 0.1)), CONTROLS)
    loop.align()
    cycle = loop.advance()
    charge = C1 * (loop.v1 - start) + C2 * (loop.v - start)
    lead = PERIOD - cycle.fb_edges[0]
    print(f"10% up mismatch: fb leads by {lead * 1e12:.4f} ps, charge {charge * 1e15:.5f} fC")
    assert cycle.fb_count == 1
    assert charge == approx(ICP * 0.1 * 45e-12 - ICP * 0.95 * lead, rel=1e-6)

    # fb edge from 16 cycles of 5 GHz + KVCO (vctrl - start), on the filter's closed form
    pulse, pulse_held = edge.filter_trajectories(start, start, ICP * 0.1, R, C1, C2)
    after, _ = edge.filter_trajectories(pulse.value(45e-12), pulse_held.value(45e-12), 0.0, R, C1, C2)

    def area(t):
        return pulse.integral(45e-12) + after.integral(t - 45e-12) - start * t

    fb = PERIOD
    for _ in range(4):
        fb = (16 - KVCO * area(fb)) / 5e9
    assert cycle.fb_edges[0] == approx(fb, abs=edge.TIME_TOLERANCE)


# pump cut

def stopped_in_lock(arm, cycles=10, divider_delay=0.0, detector_delay=0.0):
    """Lock at 0.6 V on a ring of 0.1 GHz/V, then stop the reference for a number of periods."""
    parameters = nominal(ring=edge.linear_ring(5e9, 0.1e9, v_middle=0.6), divider_delay=divider_delay,
                         detector_delay=detector_delay)
    loop = edge.Loop(parameters, dataclasses.replace(CONTROLS, arm=arm))
    loop.align()
    for _ in range(5):
        loop.advance()
    held, last = loop.v1, loop.ref_edges[-1]
    loop.run_until(loop.next_ref + cycles * PERIOD)
    fb = [time for time in loop.fb_edges if time > last + PERIOD / 2][0]
    return loop, held, fb


@pytest.mark.parametrize("divider_delay, detector_delay", [(0.0, 0.0), (60e-12, 25e-12)])
def test_armed_cut_ends_dn_at_fb_falling_edge(divider_delay, detector_delay):
    loop, held, fb = stopped_in_lock(True, divider_delay=divider_delay, detector_delay=detector_delay)

    # fb falls 8 ring cycles after it rose; the ring slows by under 0.5% as vctrl falls
    assert loop.cuts == [approx(fb + detector_delay + 8 / 5e9, rel=0.005)]
    assert loop.cut and loop.down

    # the charge of one 34 uA pulse of 1.6 ns, shared by C1 and C2 after 30 ns
    move = loop.v1 - held
    print(f"armed: dn cut {(loop.cuts[0] - fb) * 1e12:.1f} ps after fb, C1 moves {move * 1e3:.3f} mV")
    assert move == approx(-ICP * 8 / 5e9 / (C1 + C2), rel=0.01)
    assert loop.v == approx(loop.v1, abs=1e-6)


def test_unarmed_dn_runs_on():
    loop, held, fb = stopped_in_lock(False)
    assert loop.cuts == [] and not loop.cut and loop.down

    # C1 C2 and R share the charge of dn from fb to the end, with I R C1/(C1 + C2) left across R
    length = loop.time - fb
    expected = (-ICP * length + C2 * ICP * R * C1 / (C1 + C2)) / (C1 + C2)
    move = loop.v1 - held
    print(f"unarmed: C1 moves {move * 1e3:.2f} mV in {length * 1e9:.2f} ns")
    assert move == approx(expected, rel=0.01)
    assert loop.rail_hits == 0


def test_cut_lasts_until_the_arm_falls():
    loop, held, _ = stopped_in_lock(True)
    cut_at = loop.v1
    loop.apply(dataclasses.replace(loop.controls, arm=False))
    loop.run_until(loop.time + 5 * PERIOD)
    assert not loop.cut and loop.down
    expected = (-ICP * 5 * PERIOD + C2 * ICP * R * C1 / (C1 + C2)) / (C1 + C2)
    assert loop.v1 - cut_at == approx(expected, rel=0.01)

    # armed again, the held dn is not cut a second time, since no fb edge raises it
    loop.apply(dataclasses.replace(loop.controls, arm=True))
    before = loop.v1
    loop.run_until(loop.time + 5 * PERIOD)
    assert loop.cuts == [approx(loop.cuts[0])] and loop.v1 < before


def test_armed_lock_is_not_cut():
    # 10% weak dn: fb leads by 4 ps in lock, and its dn pulses stay far below half an fb period
    parameters = nominal(pump=edge.flat_pump(2e-6, 0.1))
    runs = []
    for arm in (False, True):
        loop = edge.Loop(parameters, dataclasses.replace(CONTROLS, arm=arm))
        loop.align()
        loop.step_reference(-200e-12)
        runs.append([loop.advance() for _ in range(300)])
        assert loop.cuts == [] and not loop.cut
    assert [cycle.fb_edges for cycle in runs[0]] == [cycle.fb_edges for cycle in runs[1]]


def test_arm_with_a_delay_over_half_an_fb_period_fails():
    with pytest.raises(edge.ModelError, match="half an fb period"):
        stopped_in_lock(True, divider_delay=1.7e-9)


# hold, presets, standby and restart

def test_standby_keeps_the_codes_and_droops_c1():
    parameters = nominal(leakage=1e-9)
    loop = edge.Loop(parameters, CONTROLS)
    loop.align()
    held_at = loop.v1
    standby = dataclasses.replace(CONTROLS, en=False, pen=False, hold=True, rstn=False)
    cycles = [loop.advance(standby) for _ in range(100)]
    assert all(cycle.fb_count == 0 and cycle.inwin == [] for cycle in cycles)

    # 1 nA out of 12.7 pF for 100 cycles
    assert loop.v1 == approx(held_at - 1e-9 * 100 * PERIOD / C1, rel=1e-6)
    assert loop.v == approx(held_at, abs=1e-12)


def test_skipped_standby_cycles_match_stepped_ones():
    standby = dataclasses.replace(CONTROLS, en=False, pen=False, hold=True, rstn=False)
    loops = []
    for _ in range(2):
        loop = edge.Loop(nominal(leakage=1e-9), CONTROLS)
        loop.align()
        loop.advance(standby)
        loops.append(loop)
    for _ in range(300):
        loops[0].advance()
    loops[1].skip(300)

    # the same droop, edges and next edge, and no edge at the detector
    assert loops[1].v1 == approx(loops[0].v1, abs=1e-12) and loops[1].v == approx(loops[0].v, abs=1e-12)
    assert loops[1].ref_edges == approx(loops[0].ref_edges, abs=1e-15)
    assert loops[1].next_ref == approx(loops[0].next_ref, abs=1e-15)
    assert loops[1].comparisons == loops[0].comparisons == []
    cycle = loops[1].advance(CONTROLS)
    assert cycle.ref_edge == approx(loops[0].next_ref, abs=1e-15)

    # with the ring on, or a reference step waiting, nothing is skipped
    with pytest.raises(edge.ModelError, match="ring off"):
        loops[1].skip(3)
    loops[0].step_reference(1e-12)
    with pytest.raises(edge.ModelError, match="steady reference"):
        loops[0].skip(3)


def test_hold_release_step():
    loop = edge.Loop(nominal(release_step=3e-3), dataclasses.replace(CONTROLS, hold=True, pen=False))
    loop.align()
    before = loop.v
    loop.advance()
    for _ in range(60):
        cycle = loop.advance(dataclasses.replace(CONTROLS, pen=False))

    # the charge shares between C1 and C2, leaving the stated step
    assert cycle.vctrl - before == approx(3e-3, rel=1e-3)


def test_preset_drives_c2_to_its_tap():
    parameters = nominal(taps=(0.30, 0.35, 0.40), tap_resistance=20e3)
    loop = edge.Loop(parameters, dataclasses.replace(CONTROLS, pen=False), vctrl=0.31)
    preset = dataclasses.replace(CONTROLS, pen=False, hold=True, preset=3)
    cycle = loop.advance(preset)
    assert cycle.vctrl == approx(0.40 - 0.09 * math.exp(-PERIOD / (20e3 * C2)), abs=1e-9)
    assert loop.v1 == approx(0.31)
    with pytest.raises(edge.ModelError):
        loop.advance(dataclasses.replace(preset, hold=False))


def test_divider_restart_latency():
    ring = edge.RingTable({0: ([0.0, 0.7], [5.0e9, 5.0e9])}, 0.7)
    parameters = nominal(ring=ring, pump=edge.flat_pump(0.0), restart_delay=60e-12, divider_delay=25e-12)
    loop = edge.Loop(parameters, dataclasses.replace(CONTROLS, rstn=False, en=False))
    loop.advance()
    release = loop.next_ref
    cycle = loop.advance(CONTROLS)
    later = loop.advance()
    assert cycle.fb_edges == [] or cycle.fb_edges[0] > release
    first = (cycle.fb_edges + later.fb_edges)[0]
    assert first == approx(release + 60e-12 + 16 / 5e9 + 25e-12, abs=1e-15)


def test_acquires_from_a_preset_and_relocks_after_standby():
    # start at the lower quarter tap, 150 MHz below the target, with the divider restarted on the edge
    loop = edge.Loop(nominal(taps=(0.30, 0.35, 0.40), leakage=50e-12), CONTROLS, vctrl=0.30)
    cycles = [loop.advance() for _ in range(400)]
    print(f"acquired: vctrl {cycles[-1].vctrl:.4f} V, inwin over the last 32 cycles "
          f"{sum(cycle.in_window for cycle in cycles[-32:])}")
    assert all(cycle.in_window and cycle.fb_count == 1 for cycle in cycles[-32:])
    assert cycles[-1].vctrl == approx(0.35, abs=1e-3)

    # standby for 2 us keeps vctrl on C2 and lets C1 droop, then the exit path relocks
    standby = dataclasses.replace(CONTROLS, en=False, pen=False, hold=True, rstn=False)
    held_at = loop.v1
    for _ in range(625):
        assert loop.advance(standby).fb_count == 0
    assert loop.v1 == approx(held_at - 50e-12 * 2e-6 / C1)
    # Restart the divider and release hold one edge before the detector is enabled, so that its first
    # comparison pairs the first fb edge with the reference edge it belongs to.
    loop.advance(dataclasses.replace(CONTROLS, hold=True, pen=False, rstn=False))
    loop.advance(dataclasses.replace(CONTROLS, pen=False))
    cycles = [loop.advance(CONTROLS) for _ in range(150)]
    first_in_window = next(index for index, cycle in enumerate(cycles)
                           if all(later.in_window for later in cycles[index:]))
    print(f"relock: in window from cycle {first_in_window}")
    assert first_in_window <= 5


def restart_after_standby(enable_on_falling_edge):
    """Locked loop through standby and a restart of the divider, with the detector enabled either on the
    next rising reference edge or on the falling edge after the restart."""
    loop = edge.Loop(nominal(release_step=1e-3), CONTROLS)
    loop.align()
    for _ in range(5):
        loop.advance()
    standby = dataclasses.replace(CONTROLS, en=False, pen=False, hold=True, rstn=False)
    for _ in range(10):
        loop.advance(standby)
    loop.advance(dataclasses.replace(CONTROLS, hold=True, pen=False, rstn=False))
    restart = dataclasses.replace(CONTROLS, pen=False)
    if enable_on_falling_edge:
        cycles = [loop.advance(restart, falling=CONTROLS)]
    else:
        cycles = [loop.advance(restart)]
    cycles += [loop.advance(CONTROLS) for _ in range(40)]
    return cycles


def test_detector_enable_after_a_divider_restart():
    # The release step speeds the ring, so the first fb edge comes just before the next reference edge.
    early = restart_after_standby(enable_on_falling_edge=True)
    assert early[0].fb_edges and early[0].fb_edges[0] < early[1].ref_edge
    assert all(cycle.fb_count == 1 for cycle in early[1:12])
    assert max(cycle.vctrl for cycle in early) < 0.40
    assert all(cycle.in_window for cycle in early[-10:])

    # Enabled on the rising edge, the detector misses that fb edge and drives up for most of a cycle.
    late = restart_after_standby(enable_on_falling_edge=False)
    assert max(cycle.vctrl for cycle in late) > 0.50
    assert not all(cycle.in_window for cycle in late[1:13])


def test_supply_step_moves_fb_the_right_way():
    ring = edge.RingTable({0: ([0.0, 0.7], [4.65e9, 5.35e9])}, 0.7, supply_gain=0.5e9)
    loop = edge.Loop(nominal(ring=ring, pump=edge.flat_pump(0.0)), CONTROLS)
    loop.align()
    loop.advance()
    loop.vdd = 0.71
    cycle = loop.advance()

    # 5 MHz faster for one fb period of 16 cycles brings fb 16 / 5 GHz x 5 MHz / 5 GHz earlier
    assert cycle.fb_edges[0] - (cycle.ref_edge + PERIOD) == approx(-PERIOD * 5e6 / 5.005e9, rel=1e-6)


def test_pump_code_scales_the_currents():
    pump = edge.read_pump_table(CASES / "pump.csv")
    up, down = pump.currents(17, 0.35)
    assert (up, down) == approx((34e-6, 34e-6))
    up, down = pump.currents(10, 0.20)
    assert (up, down) == approx((34.6e-6 * 10 / 17, 33.1e-6 * 10 / 17))
    assert pump.currents(0, 0.3) == (0.0, 0.0)
    for code in (32, -1):
        with pytest.raises(edge.ModelError):
            pump.currents(code, 0.3)


@pytest.mark.parametrize("change", [{"band": 5}, {"pump_code": 32}, {"pump_code": -1}, {"resistor_code": 4},
                                    {"resistor_code": -1}, {"preset": 4}, {"preset": -1},
                                    {"preset": 1, "hold": False}])
def test_controls_out_of_range_fail(change):
    with pytest.raises(edge.ModelError):
        edge.Loop(nominal(), dataclasses.replace(CONTROLS, **change))
    loop = edge.Loop(nominal(), CONTROLS)
    with pytest.raises(edge.ModelError):
        loop.advance(dataclasses.replace(CONTROLS, **change))


# seeded step

def aligned_seed(parameters, lead=PERIOD / 2):
    """Seed read from a locked loop whose reference and fb edges meet lead after the seed's time."""
    loop = edge.Loop(parameters, CONTROLS, time=lead)
    loop.align()
    return edge.Seed(time=0.0, vctrl=loop.v, held=loop.v1, ref_edge=loop.next_ref, fb_edge=loop.fb_edges[-1],
                     ring_scale=1.0)


@pytest.mark.parametrize("divider_delay, lead", [(0.0, PERIOD / 2), (37e-12, PERIOD / 2), (37e-12, 20e-12)])
def test_seed_from_lock_matches_the_step_from_lock(divider_delay, lead):
    # The last case places the seed inside the divider delay, so its fb edge is already on its way.
    parameters = nominal(divider_delay=divider_delay)
    seed = aligned_seed(parameters, lead)
    seeded = edge.seeded_step_run(parameters, CONTROLS, seed, 100e-12, 30)
    locked = edge.phase_step_run(parameters, CONTROLS, 100e-12, 30)
    worst = np.max(np.abs(seeded.errors - locked.errors))
    print(f"seeded from lock, divider delay {divider_delay * 1e12:.0f} ps: worst difference {worst * 1e15:.3f} fs")
    assert seeded.ref_edges == approx(locked.ref_edges + lead, abs=1e-15)
    assert seeded.errors == approx(locked.errors, abs=0.01e-12)


def excess_area(start, pulses, t):
    """Integral of vctrl less start from time 0 to t, with the net pump current of each (on, off, current)."""
    bounds = sorted({0.0, t} | {time for on, off, _ in pulses for time in (on, off) if 0 < time < t})
    v = v1 = start
    total = 0.0
    for begin, end in zip(bounds[:-1], bounds[1:]):
        current = sum(amps for on, off, amps in pulses if on <= begin < off)
        vctrl, held = edge.filter_trajectories(v, v1, current, R, C1, C2)
        total += vctrl.integral(end - begin) - start * (end - begin)
        v, v1 = vctrl.value(end - begin), held.value(end - begin)
    return total


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_seed_with_an_offset_fb_edge(offset):
    parameters = nominal()
    lock = aligned_seed(parameters)
    step = 100e-12
    ref, seeded = lock.ref_edge, lock.ref_edge + offset
    run = edge.seeded_step_run(parameters, CONTROLS, dataclasses.replace(lock, fb_edge=seeded), step, 10)

    # A late fb edge comes a little early, pulled in by the up pulse that runs until it.
    first = seeded
    for _ in range(4):
        pulses = [(ref, first, ICP)] if offset > 0 else [(first, ref, -ICP)]
        first = seeded - KVCO * excess_area(lock.vctrl, pulses, first) / 5e9

    # The next fb edge is 16 cycles of 5 GHz + KVCO (vctrl - lock) on, with the stepped reference edge's
    # up pulse running before it.
    fb = seeded + PERIOD
    for _ in range(6):
        fb = seeded + PERIOD - KVCO * excess_area(lock.vctrl, pulses + [(ref + PERIOD - step, fb, ICP)], fb) / 5e9
    expected = fb - (ref + PERIOD - step)
    correction = offset + step - expected
    print(f"fb {offset * 1e12:+.0f} ps from the reference: first error {run.errors[0] * 1e12:.3f} ps, "
          f"expected {expected * 1e12:.3f} ps after a {correction * 1e12:+.3f} ps correction")
    assert run.fb_edges[0] == approx(fb, abs=0.01e-12)
    assert run.errors[0] == approx(expected, abs=0.01e-12)

    # a lag seeds an error above the step, and the comparison moves fb towards the reference by a few ps
    assert (run.errors[0] - step) * offset > 0
    assert 1e-12 < correction * np.sign(offset) < 10e-12


def test_ring_scale_brings_fb_earlier_with_the_pump_off():
    parameters = nominal()
    frequency = parameters.ring.frequency(0, 0.35)
    idle = dataclasses.replace(CONTROLS, pen=False)
    step, scale = 100e-12, 1.002
    seed = aligned_seed(parameters)
    plain = edge.seeded_step_run(parameters, idle, seed, step, 10)
    faster = edge.seeded_step_run(parameters, idle, dataclasses.replace(seed, ring_scale=scale), step, 10)

    # fb periods of 16 / (f scale) against reference periods of 16 / f
    gain = 16 / frequency - 16 / (frequency * scale)
    print(f"ring scale {scale}: fb gains {gain * 1e12:.3f} ps a cycle, "
          f"error {faster.errors[0] * 1e12:.3f} to {faster.errors[-1] * 1e12:.3f} ps")
    assert plain.errors == approx(np.full(10, step), abs=1e-15)
    assert faster.errors == approx(step - gain * np.arange(1, 11), abs=1e-15)
    assert parameters.ring.frequency(0, 0.35) == frequency


@pytest.mark.parametrize("change", [{"fb_edge": -1e-12}, {"fb_edge": 0.0}, {"ref_edge": 0.0}, {"ring_scale": 0.0},
                                    {"ring_scale": -1.0}, {"vctrl": math.nan}, {"fb_edge": math.nan},
                                    {"ring_scale": math.inf}])
def test_bad_seeds_fail(change):
    values = {"time": 0.0, "vctrl": 0.35, "held": 0.35, "ref_edge": PERIOD / 2, "fb_edge": PERIOD / 2,
              "ring_scale": 1.0}
    edge.Seed(**values)
    with pytest.raises(edge.ModelError):
        edge.Seed(**{**values, **change})


# settling figures

def test_drift_and_lock_error_by_hand():
    errors = np.concatenate([np.full(10, 9e-12), np.full(9, 5e-12), [7e-12], np.full(9, 2e-12), [-6e-12]])
    # the ten before the last ten average 5.2 ps and the last ten 1.2 ps
    assert edge.drift(errors) == approx(4e-12)
    assert edge.drift(errors[::-1][:20][::-1]) == approx(4e-12)
    assert edge.drift(-errors) == approx(4e-12)
    assert edge.drift(np.concatenate([errors[:10], errors[20:], errors[10:20]])) == approx(4e-12)
    assert edge.lock_error(errors) == approx(6e-12)
    assert edge.lock_error(-errors) == approx(6e-12)
    assert edge.lock_error(np.concatenate([errors[:20], errors[20:][::-1]])) == approx(6e-12)
    assert edge.lock_error(np.concatenate([errors, [3e-12]])) == approx(6e-12)
    assert edge.lock_error(np.concatenate([errors, [8e-12]])) == approx(8e-12)

    # short or not finite where judged
    for short in (errors[:19], np.concatenate([errors[:29], [np.nan]]), []):
        with pytest.raises(edge.ModelError):
            edge.drift(short)
    for short in (errors[:9], [1e-12, np.nan] * 5, [1e-12, math.inf] * 5):
        with pytest.raises(edge.ModelError):
            edge.lock_error(short)


def test_agreement_by_hand():
    step = 100e-12
    measured = np.array([95e-12, 60e-12, 31e-12, 12e-12, 2e-12, -4e-12, -5e-12, -3e-12, -1e-12, 0.0])
    assert edge.agreement(measured, measured, step) == 0.0
    assert edge.agreement(2 * measured, measured, step) == approx(0.95)
    assert edge.agreement(-measured, measured, -step) == approx(1.9)

    # the worst cycle first, then last
    model = measured + np.array([7e-12, 1e-12, 0, 0, 0, 0, 0, 0, 0, -3e-12])
    assert edge.agreement(model, measured, step) == approx(0.07)
    assert edge.agreement(model[::-1], measured[::-1], step) == approx(0.07)
    model = measured + np.array([3e-12, 1e-12, 0, 0, 0, 0, 0, 0, 0, -7e-12])
    assert edge.agreement(model, measured, step) == approx(0.07)
    assert edge.agreement(measured, model, step) == approx(0.07)

    # unequal, empty, not finite or no step
    for model, observed, size in ((measured[:9], measured, step), (measured, measured[:9], step), ([], [], step),
                                  (np.where(measured == 0, np.nan, measured), measured, step),
                                  (measured, np.where(measured == 0, math.inf, measured), step),
                                  (measured, measured, 0.0), (measured, measured, math.nan)):
        with pytest.raises(edge.ModelError):
            edge.agreement(model, observed, size)


# tables

def test_tables_read():
    ring = edge.read_ring_table(CASES / "ring.csv", 0.7, supply_gain=0.5e9)
    assert sorted(ring.bands) == [3, 4]
    assert ring.frequency(3, 0.275) == approx(4.775e9)
    assert ring.frequency(3, 0.35, vdd=0.72) == approx(5.01e9)
    assert ring.frequency(4, 0.1) == approx(4.40e9)
    assert ring.frequency(4, 0.6) == approx(5.15e9)


@pytest.mark.parametrize("name", ["ring_garbled.csv", "ring_descending.csv", "ring_short_row.csv",
                                  "pump.csv", "missing.csv"])
def test_bad_ring_tables_fail(name):
    with pytest.raises(edge.ModelError):
        edge.read_ring_table(CASES / name, 0.7)


@pytest.mark.parametrize("name", ["pump_header.csv", "pump_negative.csv", "ring.csv", "missing.csv"])
def test_bad_pump_tables_fail(name):
    with pytest.raises(edge.ModelError):
        edge.read_pump_table(CASES / name)


@pytest.mark.parametrize("change", [{"c1": 0.0}, {"c2": -0.2e-12}, {"fref": math.nan}, {"reset_delay": -1e-12},
                                    {"window": math.inf}, {"resistors": (10e3,) * 3},
                                    {"resistors": (8.3e3, 10e3, -12e3, 14.4e3)}, {"taps": (0.30, 0.35)},
                                    {"divide": 0}, {"leakage": math.nan}])
def test_bad_parameters_fail(change):
    with pytest.raises(edge.ModelError):
        nominal(**change)


@pytest.mark.parametrize("bands", [{}, {0: ([0.2], [5e9])}, {0: ([0.2, 0.3], [5e9, -1.0])},
                                   {0: ([0.2, 0.3], [5e9, math.nan])}])
def test_bad_ring_points_fail(bands):
    with pytest.raises(edge.ModelError):
        edge.RingTable(bands, 0.7)

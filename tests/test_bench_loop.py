"""Lock bench measurement tests"""
import re
import subprocess
import sys

import numpy as np
import pytest

from bench import loop, spice
from bench.measure import MeasurementError
from bench.spice import SimulationError
from model import linear

VDD = 0.7
FREF = 312.5e6
PERIOD = 1 / FREF
TARGET = 16 * FREF
VMID = 0.35
STEP = 2e-12


class LineRing:
    """Bands 100 MHz apart, each with a gain and a curvature, counting every point it is asked for."""

    def __init__(self, base=3.93e9, spacing=0.1e9, gain=3e9, curvature=0.0):
        self.base, self.spacing, self.gain, self.curvature = base, spacing, gain, curvature
        self.asked = []

    def frequency(self, band, vctrl):
        self.asked.append((band, vctrl))
        dv = vctrl - VMID
        return self.base + band * self.spacing + self.gain * dv + self.curvature * dv ** 2


def clock(time, edges, high=0.4e-9, edge=20e-12):
    """Logic wave whose rising edges cross vdd/2 at the given times."""
    corners_t, corners_v = [time[0]], [0.0]
    for mid in edges:
        rise = mid - edge / 2
        corners_t += [rise, rise + edge, rise + edge + high, rise + 2 * edge + high]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_t, corners_v)


# band search

@pytest.mark.parametrize("base, expected", [
    (3.93e9, 11),   # band 10 at 4.93 and band 11 at 5.03 GHz: the upper band is nearer
    (3.97e9, 10),   # band 10 at 4.97 and band 11 at 5.07 GHz: the lower band is nearer
    (4.00e9, 10),   # band 10 lands on the target
    (3.60e9, 14),
])
def test_search_band_takes_the_nearest_band(base, expected):
    ring = LineRing(base=base)
    band = loop.search_band(ring, TARGET, VMID)
    print(f"bands from {base / 1e9:.2f} GHz: band {band}")
    assert band == expected
    assert all(v == VMID for _, v in ring.asked)


@pytest.mark.parametrize("base, expected", [(5.2e9, 0), (2.0e9, 15)])
def test_search_band_stops_at_the_ends(base, expected):
    assert loop.search_band(LineRing(base=base), TARGET, VMID) == expected


def test_search_band_asks_at_most_six_points():
    ring = LineRing()
    loop.search_band(ring, TARGET, VMID)
    assert len(ring.asked) <= 6


# preset voltage

def test_preset_voltage_solves_a_line():
    ring = LineRing(base=3.93e9)
    volts = [0.3, 0.35, 0.4]
    vctrl = loop.preset_voltage(ring, 10, TARGET, volts)

    # band 10 sits 70 MHz low at the middle, so 3 GHz/V asks for 23.3 mV more
    assert vctrl == pytest.approx(VMID + 0.07e9 / 3e9, abs=1e-9)


def test_preset_voltage_solves_a_curve():
    ring = LineRing(base=3.93e9, curvature=-8e9)
    vctrl = loop.preset_voltage(ring, 10, TARGET, [0.3, 0.35, 0.4])
    assert ring.frequency(10, vctrl) == pytest.approx(TARGET, rel=1e-9)
    assert 0.35 < vctrl < 0.4


def test_preset_voltage_follows_a_falling_gain():
    ring = LineRing(base=3.93e9, gain=-3e9)
    assert loop.preset_voltage(ring, 10, TARGET, [0.3, 0.35, 0.4]) == pytest.approx(VMID - 0.07e9 / 3e9, abs=1e-9)


def test_preset_voltage_takes_the_root_nearer_the_middle():
    # check each parabola with its nearer root on either side
    ring = LineRing()
    ring.frequency = lambda band, v: TARGET + 1e11 * (v - 0.28) * (v - 0.37)
    assert loop.preset_voltage(ring, 10, TARGET, [0.3, 0.35, 0.4]) == pytest.approx(0.37, abs=1e-9)
    ring.frequency = lambda band, v: TARGET + 1e11 * (v - 0.33) * (v - 0.42)
    assert loop.preset_voltage(ring, 10, TARGET, [0.3, 0.35, 0.4]) == pytest.approx(0.33, abs=1e-9)


def test_preset_voltage_fails_out_of_reach():
    ring = LineRing(base=3.93e9)
    with pytest.raises(MeasurementError):
        loop.preset_voltage(ring, 0, TARGET, [0.3, 0.35, 0.4])


# ring frequency from the edge times

def test_ring_frequency_averages_whole_pairs_after_the_wake():
    # wake edges every 300 ps up to 3 ns, then periods alternating 198 and 202 ps: 5 GHz over each pair
    wake = list(np.arange(0.5e-9, loop.RING_SETTLE, 300e-12))
    steady = [wake[-1] + 150e-12]
    while steady[-1] < 5.3e-9:
        steady.append(steady[-1] + (198e-12 if len(steady) % 2 else 202e-12))
    time = np.arange(0, 5.5e-9, 1e-12)
    frequency = loop.ring_frequency(time, clock(time, wake + steady, high=80e-12, edge=10e-12), VDD / 2)
    print(f"ring frequency {frequency / 1e9:.5f} GHz")
    assert frequency == pytest.approx(5e9, rel=2e-4)


def test_ring_frequency_fails_with_too_few_edges():
    time = np.arange(0, 5.5e-9, 1e-12)
    edges = [1e-9, 3.2e-9, 3.6e-9, 4.0e-9, 4.4e-9]
    with pytest.raises(MeasurementError):
        loop.ring_frequency(time, clock(time, edges, high=100e-12), VDD / 2)


def test_ring_runs_each_point_once(monkeypatch, tmp_path):
    runs = []
    time = np.arange(0, 5.5e-9, 1e-12)
    edges = 0.3e-9 + 250e-12 * np.arange(21)

    def run_deck(text, name, folder, **kwargs):
        assert f"wrdata {name}.dat v(ck)" in text
        runs.append(name)
        return ""

    monkeypatch.setattr(spice, "run_deck", run_deck)
    wave = {"time": time, "ck": clock(time, edges, high=100e-12)}
    monkeypatch.setattr(spice, "read_wrdata", lambda path, names: wave)
    monkeypatch.setattr(loop, "ring_deck", lambda env, band, vctrl, stop, name, step: f"wrdata {name}.dat v(ck)")
    ring = loop.Ring({"vdd": VDD}, tmp_path, 4e-12)
    assert ring.frequency(9, 0.35) == pytest.approx(4e9)
    assert ring.frequency(9, 0.35000001) == pytest.approx(4e9)
    assert runs == ["ring_b9_v350"]


def test_ring_fails_on_a_missing_wave(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run_deck", lambda *args, **kwargs: "")
    with pytest.raises(SimulationError):
        loop.Ring({"vdd": VDD, "header": "h.sp", "netlist": "n.sp"}, tmp_path, 4e-12).frequency(9, 0.35)


# decks start from the operating point

ENV = {"corner": "tt", "vdd": VDD, "temp": 25.0, "fref_mhz": FREF / 1e6, "res_scale": 1.0, "cap_scale": 1.0,
       "header": "/run/header.sp", "netlist": "/run/netlist.sp"}
SETTINGS = {"fref": FREF, "band": 11, "icp_code": 17, "rs_code": 1, "vctrl": 0.3712, "step": 4e-12}


@pytest.mark.parametrize("closed", [False, True])
def test_core_deck_starts_from_the_operating_point(closed):
    text = loop.core_deck(ENV, SETTINGS, 20e-9, 9e-9, 2 * PERIOD, closed)
    tran = re.search(r"^\.tran .*$", text, re.M).group(0)
    assert "uic" not in tran.lower() and tran.endswith(" 4.0000e-12")

    # only the filter is preset, and the ring's ports are unbalanced
    presets = re.findall(r"v\(([\w.]+)\)=([^ ]+)", re.search(r"^\.ic .*$", text, re.M).group(0))
    assert presets == [("vctrl", "0.3712"), ("xcore.xlpf.c1", "0.3712"), ("xcore.op", "{vdd-0.04}"),
                       ("xcore.on", "{vdd-0.28}")]

    # the ring runs from the operating point, and the divider and detector wait for the release
    assert re.search(r"^Ven en 0 \{vdd\}$", text, re.M)
    assert re.search(r"^Vrstn rstn 0 pwl\(0 0 6\.4000e-09 0", text, re.M)
    pen = re.search(r"^Vpen pen 0 (.*)$", text, re.M).group(1)
    assert pen.startswith("pwl(0 0 6.4000e-09") if closed else pen == "{0}"


def test_ring_deck_starts_the_running_ring_from_the_operating_point():
    text = loop.ring_deck(ENV, 5, 0.35, 5e-9, "ring_b5_v350", 4e-12)
    tran = re.search(r"^\.tran .*$", text, re.M).group(0)
    assert "uic" not in tran.lower() and tran.endswith(" 4.0000e-12")
    assert re.search(r"^\.ic v\(op\)=\{vdd-0.04\} v\(on\)=\{vdd-0.28\}$", text, re.M)
    assert re.search(r"^Ven en 0 \{vdd\}$", text, re.M)
    assert re.search(r"^Vrstn rstn 0 pwl\(0 0 ", text, re.M)
    assert "Vc5 c5 0 {0}" in text and "Vc6 c6 0 {vdd}" in text and "Vc15 c15 0 {vdd}" in text
    assert "Vc1 c1 0 {0}" in text and "Vc4 c4 0 {0}" in text


# loop figures at the corner

PARAMS = {"r_nom": 10e3, "c1_nom": 12.7e-12, "c2_nom": 0.18e-12, "i_unit": 2e-6}


@pytest.mark.parametrize("res_scale, cap_scale", [(1.2, 1.2), (0.8, 0.8), (1.2, 0.8), (0.8, 1.2)])
def test_corner_loop_uses_the_corner_passives_and_unit_current(res_scale, cap_scale):
    fc, pm = loop.corner_loop(3e9, FREF, 2, 17, PARAMS, res_scale, cap_scale)

    # rs code 2 is 1.2 x r_nom; the unit current follows the bias resistor, so Icp*R holds
    r, icp = 12e3 * res_scale, 17 * 2e-6 / res_scale
    c1, c2 = 12.7e-12 * cap_scale, 0.18e-12 * cap_scale + 0.02e-12
    assert fc == pytest.approx(linear.unity_gain_frequency(icp, r, c1, c2, 3e9, 16, FREF), rel=1e-9)
    assert pm == pytest.approx(linear.phase_margin(icp, r, c1, c2, 3e9, 16, FREF), rel=1e-9)
    print(f"res {res_scale}, cap {cap_scale}: fc {fc / 1e6:.2f} MHz, margin {pm:.1f} deg")


def test_corner_loop_moves_the_margin_with_rc_but_not_the_crossover():
    fc_nominal, pm_nominal = loop.corner_loop(3e9, FREF, 1, 17, PARAMS, 1.0, 1.0)
    fc_slow, pm_slow = loop.corner_loop(3e9, FREF, 1, 17, PARAMS, 1.2, 1.2)
    fc_fast, pm_fast = loop.corner_loop(3e9, FREF, 1, 17, PARAMS, 0.8, 0.8)
    assert fc_slow == pytest.approx(fc_nominal, rel=0.05)
    assert fc_fast == pytest.approx(fc_nominal, rel=0.05)

    # The zero at fc/8 and the pole at 8 fc put the filter's phase peak on fc, so R*C either way loses margin.
    assert pm_slow < pm_nominal - 0.3
    assert pm_fast < pm_nominal - 0.3


# time step, preset phase error and CPU time


@pytest.mark.parametrize("latency, expected", [(3.0e-9, 9.2e-9), (4.1e-9, 7.1e-9), (0.25e-9, 6.45e-9)])
def test_reference_delay_leads_the_first_divider_edge(latency, expected):
    delay = loop.reference_delay(2 * PERIOD, latency, PERIOD)
    assert delay == pytest.approx(expected, abs=1e-15)
    assert delay > 2 * PERIOD


def test_cpu_meter_counts_the_simulator_by_step(monkeypatch, tmp_path):
    def burn(text, name, folder, **kwargs):
        subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\n"
                        "while time.process_time() - t < 0.3: pass"], check=True)
        if name == "broken":
            raise SimulationError("aborted")
        return "log"

    monkeypatch.setattr(spice, "run_deck", burn)
    meter = loop.CpuMeter()
    assert meter.run("ring", "", "a", tmp_path) == "log"
    meter.run("ring", "", "b", tmp_path)
    with pytest.raises(SimulationError):
        meter.run("loop", "", "broken", tmp_path)
    print(f"cpu by step: {meter.steps}")
    assert 0.55 < meter.steps["ring"] < 1.5
    assert 0.25 < meter.steps["loop"] < 0.8
    assert meter.total() == pytest.approx(meter.steps["ring"] + meter.steps["loop"])


# whole bench on stand-in waves

class FakeCore:
    """Stand-in for the core runs: reads the deck's preset and answers with edges that follow it."""

    def __init__(self, latency, core_gain=3e9, v_true=0.36, lock_offset=2e-12, settle_tau=4.0, margin=0.5e-9,
                 offset=0.0):
        self.latency = latency
        self.offset = offset
        self.runs = []
        self.margin = margin
        self.core_gain = core_gain
        self.v_true = v_true
        self.lock_offset = lock_offset
        self.settle_tau = settle_tau
        self.decks = {}
        self.expected = {}

    def run_deck(self, text, name, folder, **kwargs):
        self.decks[name] = text
        self.runs.append(name)
        return ""

    def read_wrdata(self, path, names):
        text = self.decks[path.stem]
        stop = float(re.search(r"^\.tran 1p (\S+)", text, re.M).group(1))
        vctrl = float(re.search(r"\.ic v\(vctrl\)=(\S+)", text).group(1))
        ref_delay = float(re.search(r"pulse\(0 \{vdd\} (\S+) 40p", text).group(1))
        release = loop.CORE_RELEASE
        time = np.arange(0, stop + STEP / 2, STEP)

        # place the edges
        fb = release + self.latency + PERIOD * np.arange(60)
        ref = ref_delay + 20e-12 + PERIOD * np.arange(60)
        if path.stem == "loop":
            start_error = fb[0] - ref[0] if fb[0] - ref[0] < PERIOD / 2 else fb[0] - ref[1]
            decay = np.exp(-np.arange(60) / self.settle_tau)
            fb = fb - (start_error - self.lock_offset) * (1 - decay)
        fb = fb[fb < stop - self.margin]
        ref = ref[ref < stop - self.margin]

        # run the output at the open core's frequency
        f_open = TARGET * (1 + self.offset) + self.core_gain * (vctrl - self.v_true)
        out = 0.35 + 0.35 * np.sin(2 * np.pi * f_open * (time - release))

        # draw 5 mA outside the ten judged cycles and a ramp from 1 to 3 mA across them
        idd = np.full_like(time, -5e-3)
        if path.stem == "loop":
            kept = ref[ref > fb[0] - PERIOD / 2]
            start, end = kept[-11], kept[-1]
            inside = (time >= start) & (time <= end)
            idd[inside] = -1e-3 - 2e-3 * (time[inside] - start) / (end - start)
            pairs = [fb[np.argmin(np.abs(fb - edge))] - edge for edge in kept]
            self.expected = {"initial": pairs[0], "lock": max(abs(e) for e in pairs[-10:])}
        return {"time": time, "ref": clock(time, ref), "fb": clock(time, fb), "vctrl": np.full_like(time, vctrl),
                "idd": idd, "out": out}


def run_main(monkeypatch, capsys, tmp_path, core):
    env = {"corner": "tt", "vdd": VDD, "temp": 25.0, "fref_mhz": FREF / 1e6, "res_scale": 1.0, "cap_scale": 1.0,
           "dir": str(tmp_path), "header": "/run/header.sp", "netlist": "/run/netlist.sp"}
    monkeypatch.setattr(spice, "corner_from_env", lambda: env)
    monkeypatch.setattr(spice, "run_deck", core.run_deck)
    monkeypatch.setattr(spice, "read_wrdata", core.read_wrdata)
    monkeypatch.setattr(loop, "Ring", lambda env, folder, step, meter: LineRing(base=3.93e9))
    loop.main()
    output = capsys.readouterr().out
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


@pytest.mark.parametrize("latency", [1.3e-9, 3.5e-9])
def test_main_pairs_edges_from_the_preset_error(monkeypatch, capsys, tmp_path, latency):
    core = FakeCore(latency)
    figures = run_main(monkeypatch, capsys, tmp_path, core)
    print(f"latency {latency * 1e9:.1f} ns: initial {figures['initial_error_ps']:.1f} ps, "
          f"lock {figures['lock_error_ps']:.2f} ps")

    # The reference crosses 20 ps into its 40 ps edge, so 200 ps of preset leaves 180 ps at the pins.
    assert figures["initial_error_ps"] == pytest.approx(180, abs=0.5)
    assert figures["initial_error_ps"] == pytest.approx(core.expected["initial"] * 1e12, abs=0.01)
    assert figures["lock_error_ps"] == pytest.approx(core.expected["lock"] * 1e12, abs=0.01)
    assert 2 < figures["lock_error_ps"] < 10
    assert figures["band"] == 11


def test_main_measures_power_over_the_judged_cycles(monkeypatch, capsys, tmp_path):
    figures = run_main(monkeypatch, capsys, tmp_path, FakeCore(1.3e-9))

    # a mean of 2 mA from 0.7 V
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-4)


def test_main_corrects_the_preset_from_the_open_core(monkeypatch, capsys, tmp_path):
    core = FakeCore(1.3e-9, core_gain=3e9, v_true=0.3712)
    figures = run_main(monkeypatch, capsys, tmp_path, core)

    # The ring's preset is 0.340 V. The open core at the same gain runs 94 MHz slow there, so one
    # correction lands on its own 0.3712 V.
    assert figures["vctrl_preset_v"] == pytest.approx(0.3712, abs=1e-4)
    assert figures["kvco_ghz_per_v"] == pytest.approx(3.0, rel=1e-6)


def test_main_takes_one_open_pass_when_the_core_is_on_target(monkeypatch, capsys, tmp_path):
    # LineRing puts band 11 at 5.03 GHz at 0.35 V, so its preset is 0.34 V; the core agrees there
    core = FakeCore(1.3e-9, v_true=0.34)
    figures = run_main(monkeypatch, capsys, tmp_path, core)
    assert core.runs == ["open", "loop"]
    assert figures["open_passes"] == 1
    assert figures["vctrl_preset_v"] == pytest.approx(0.34, abs=1e-6)


@pytest.mark.parametrize("v_true", [0.3712, 0.3088])
def test_main_corrects_the_preset_either_way(monkeypatch, capsys, tmp_path, v_true):
    core = FakeCore(1.3e-9, v_true=v_true)
    figures = run_main(monkeypatch, capsys, tmp_path, core)
    assert core.runs == ["open", "open", "loop"]
    assert figures["vctrl_preset_v"] == pytest.approx(v_true, abs=1e-4)
    assert figures["f_open_ghz"] == pytest.approx(TARGET / 1e9, rel=1e-4)


def test_main_ends_the_open_pass_after_the_first_divider_edge(monkeypatch, capsys, tmp_path):
    core = FakeCore(1.3e-9, v_true=0.34)
    run_main(monkeypatch, capsys, tmp_path, core)
    stop = float(re.search(r"^\.tran 1p (\S+)", core.decks["open"], re.M).group(1))
    print(f"open pass to {stop * 1e9:.3f} ns")
    assert stop == pytest.approx(loop.CORE_RELEASE + loop.OPEN_SPAN * PERIOD, rel=1e-3)


def test_main_fails_when_the_divider_is_later_than_the_open_pass(monkeypatch, capsys, tmp_path):
    core = FakeCore(loop.OPEN_SPAN * PERIOD + 0.1e-9, v_true=0.34, margin=0.0)
    with pytest.raises(MeasurementError):
        run_main(monkeypatch, capsys, tmp_path, core)
    assert core.runs == ["open"]


def test_main_fails_when_the_open_core_stays_off_target(monkeypatch, capsys, tmp_path):
    # a core that does not follow vctrl at all, 1% fast
    core = FakeCore(1.3e-9, core_gain=0.0, offset=0.01)
    with pytest.raises(MeasurementError):
        run_main(monkeypatch, capsys, tmp_path, core)
    assert core.runs == ["open"] * loop.OPEN_PASSES


def test_main_ignores_a_reference_edge_without_a_feedback_partner(monkeypatch, capsys, tmp_path):
    # The latency puts the last reference crossing 5 ps before the stop time and, 8 ps behind it at
    # lock, its feedback crossing 3 ps after the stop.
    core = FakeCore(PERIOD + 175e-12, lock_offset=8e-12, margin=0.0)
    figures = run_main(monkeypatch, capsys, tmp_path, core)
    print(f"lock error {figures['lock_error_ps']:.1f} ps")
    assert figures["lock_error_ps"] < 20


def fails_with_loop_wave(monkeypatch, capsys, tmp_path, change):
    """Run main with the closed loop's wave changed, and expect it to refuse."""
    core = FakeCore(1.3e-9)
    read = core.read_wrdata

    def read_changed(path, names):
        wave = read(path, names)
        if path.stem == "loop":
            change(wave)
        return wave

    core.read_wrdata = read_changed
    with pytest.raises(MeasurementError):
        run_main(monkeypatch, capsys, tmp_path, core)


def test_main_fails_without_a_preset_error(monkeypatch, capsys, tmp_path):
    def lock_exactly(wave):
        wave["fb"] = wave["ref"].copy()

    fails_with_loop_wave(monkeypatch, capsys, tmp_path, lock_exactly)


def test_main_fails_on_a_garbled_feedback_wave(monkeypatch, capsys, tmp_path):
    def garble(wave):
        wave["fb"][wave["fb"].size // 2] = np.nan

    fails_with_loop_wave(monkeypatch, capsys, tmp_path, garble)


def test_main_fails_when_the_divider_stops(monkeypatch, capsys, tmp_path):
    def stop_divider(wave):
        wave["fb"][wave["time"] > 20e-9] = 0.0

    fails_with_loop_wave(monkeypatch, capsys, tmp_path, stop_divider)

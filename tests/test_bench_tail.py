"""Tail noise bench tests"""
import numpy as np
import pytest

from bench import spice, tail
from bench.spice import SimulationError

RING = """* cells
.subckt other vdd vss a
R1 a vss 1k
.ends other
.subckt vco vdd vss vctrl ivco c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 en wake op on
Nit1 t1 nbr vss vss nmos_lvt nfin=56
Nia1 an on t1 vss nmos_lvt nfin=1280
Nib1 ap op t1 vss nmos_lvt nfin=1280
Nit2 t2 nbr vss vss nmos_lvt nfin=56
Nia2 bn ap t2 vss nmos_lvt nfin=1280
Nib2 bp an
+ t2 vss nmos_lvt nfin=1280
Nit3 t3 nbr vss vss nmos_lvt nfin=56
Nia3 on bp t3 vss nmos_lvt nfin=1280
Nib3 op bn t3 vss nmos_lvt nfin=1280
Cwt1 t1 vss {cw}
.ends vco
"""


# the sensed ring

def test_sensed_ring_puts_a_meter_under_each_pair():
    text = tail.sensed_ring(RING)
    print(text)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "vco_sensed"]
    assert lines[0].split()[-3:] == ["sense1", "sense2", "sense3"]
    assert "Nia1 an on t1_pair vss nmos_lvt nfin=1280" in lines
    assert "Nib2 bp an t2_pair vss nmos_lvt nfin=1280" in lines
    assert "Nit1 t1 nbr vss vss nmos_lvt nfin=56" in lines
    assert "Vsense3 t3_pair t3 0" in lines
    assert "Hsense1 sense1 vss Vsense1 1" in lines
    assert lines[-1] == ".ends vco_sensed"


def test_sensed_ring_needs_two_pair_devices_a_tail():
    with pytest.raises(SimulationError):
        tail.sensed_ring(RING.replace("Nib3 op bn t3", "Nib3 op bn t2"))


@pytest.mark.parametrize("text", ["* nothing\n", RING + RING.split("* cells")[1], RING.replace(".ends vco", "")])
def test_sensed_ring_needs_one_whole_ring(text):
    with pytest.raises(SimulationError):
        tail.sensed_ring(text)


# noise output

def test_read_noise_raw(cases):
    vectors = tail.read_noise_raw(cases / "noise_small.txt")
    assert vectors["frequency"] == pytest.approx([1e4, 1e6])
    assert vectors["onoise_r.xbias.rdeg"] == pytest.approx([4e-9, 8e-10])


def test_device_noise_adds_up_to_the_output(cases):
    devices = tail.device_noise(tail.read_noise_raw(cases / "noise_small.txt"))
    assert sorted(devices) == ["n.xvco.nit1", "r.xbias.rdeg"]
    assert devices["n.xvco.nit1"] == pytest.approx([9e-18, 3.6e-19])


def test_device_noise_that_does_not_add_up_fails(cases):
    vectors = tail.read_noise_raw(cases / "noise_small.txt")
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(SimulationError):
        tail.device_noise(vectors)
    with pytest.raises(SimulationError):
        tail.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_truncated_or_missing_noise_output_fails(cases, tmp_path):
    text = (cases / "noise_small.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text[:-20])
    with pytest.raises(SimulationError):
        tail.read_noise_raw(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("No. Points: 2", "Points: 2"))
    with pytest.raises(SimulationError):
        tail.read_noise_raw(garbled)
    with pytest.raises(SimulationError):
        tail.read_noise_raw(tmp_path / "none.raw")

    # a failed noise run leaves another plot, such as the constants, to be written
    constants = tmp_path / "constants.raw"
    constants.write_text(text.replace("Noise Spectral Density Curves", "constants"))
    with pytest.raises(SimulationError):
        tail.read_noise_raw(constants)
    spectrumless = tmp_path / "spectrumless.raw"
    spectrumless.write_text(text.replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(SimulationError):
        tail.read_noise_raw(spectrumless)


def test_interpolation_is_exact_on_a_power_law():
    grid = np.array([1e4, 1e6])
    assert tail.interpolate_log(1e5, grid, 1e-10 / grid)[()] == pytest.approx(1e-15)


# split of the sources

def test_split_tail_noise_by_the_second_tail():
    first = {"n.xbias.nnref": np.array([4.0]), "n.xvco.nit1": np.array([2.0]), "n.xvco.nia1": np.array([1.0]),
             "r.rset": np.array([5.0])}
    second = {"n.xbias.nnref": np.array([4.0]), "n.xvco.nit1": np.array([0.1]), "n.xvco.nia1": np.array([0.0]),
              "r.rset": np.array([5.0])}
    shared, own = tail.split_tail_noise(first, second, {"n.xvco.nia1"})
    assert list(shared) == ["n.xbias.nnref"]
    assert list(own) == ["n.xvco.nit1"]


def test_split_tail_noise_needs_every_device_in_both():
    with pytest.raises(SimulationError):
        tail.split_tail_noise({"n.a": np.array([1.0])}, {}, set())


def test_tail_currents_from_the_log():
    assert tail.tail_currents("tail1 = 5.8e-04\ntail2 = 5.7e-04\ntail3 = 5.9e-04\n") == pytest.approx(
        [5.8e-4, 5.7e-4, 5.9e-4])
    with pytest.raises(SimulationError):
        tail.tail_currents("tail1 = 5.8e-04\ntail2 = 5.7e-04\n")
    with pytest.raises(SimulationError):
        tail.tail_currents("tail1 = 5.8e-04\ntail2 = -5.7e-04\ntail3 = 5.9e-04\n")


def test_tail_deck_meters_the_ring_at_its_band_and_control_voltage():
    env = {"header": "/h.sp", "netlist": "/n.sp"}
    deck = spice.expand(tail.tail_noise_deck(env, "/run/vco_sensed.sp", 8, 0.350004, (1e5, 1e7, 10), "tail"))
    lines = deck.splitlines()
    assert lines.index(".include /run/vco_sensed.sp") > lines.index(".include /n.sp")
    assert ".param band = 8" in lines and ".param vctrl = 0.35" in lines
    assert "Vset vset 0 {vctrl} ac 1" in lines
    assert "Vc9 c9 0 {band < 9 ? vdd : 0}" in lines
    assert any(line.startswith("Xvco ") and line.endswith(" sense1 sense2 sense3 vco_sensed") for line in lines)
    for setting in ("set run = tail", "set vctrl = 0.35000", "set per_decade = 10", "set low = 1.000000e+05",
                    "set high = 1.000000e+07"):
        assert setting in lines
    assert lines.index("alter Vset dc=$vctrl") < lines.index("op")
    assert lines.count("noise v(sense1) Vset dec $per_decade $low $high 1") == 1
    assert "write {$run}_1.raw all" in lines and "write {$run}_2.raw all" in lines

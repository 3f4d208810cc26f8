"""Mismatch draw tests"""
import numpy as np
import pytest

from bench import mismatch
from bench.mismatch import MismatchError

NETLIST = """* two cells
.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt nfin=4 asej={ja(4)} $ pull-up
Nn y a vss vss nmos_lvt nfin=1
.ends
.subckt other vdd vss a y
Nq y a vss vss nmos_lvt nfin=2
.ends
"""


def offsets_of(text):
    return [float(part.split("=")[1].split()[0]) for part in text.split("delvtrand")[1:]]


def test_each_transistor_of_the_cell_gets_an_offset():
    text, offsets = mismatch.apply(NETLIST, ["inv"], seed=3)
    assert set(offsets) == {"inv.Np", "inv.Nn"}
    assert "Nq y a vss vss nmos_lvt nfin=2\n" in text
    assert "$ pull-up" in text.splitlines()[2]
    assert offsets_of(text) == [offsets["inv.Np"], offsets["inv.Nn"]]


def test_same_seed_same_offsets_and_other_seed_others():
    first = mismatch.apply(NETLIST, ["inv", "other"], seed=7)[1]
    again = mismatch.apply(NETLIST, ["inv", "other"], seed=7)[1]
    other = mismatch.apply(NETLIST, ["inv", "other"], seed=8)[1]
    assert first == again
    assert first != other


def test_sigma_scales_with_inverse_root_of_fins():
    assert mismatch.sigma(1) == pytest.approx(0.015)
    assert mismatch.sigma(4) == pytest.approx(0.0075)
    lines = ["* many", ".subckt big vdd vss"]
    lines += [f"N{k} d g s b nmos_lvt nfin=1" for k in range(2000)]
    lines += [f"M{k} d g s b nmos_lvt nfin=4" for k in range(3)]
    lines += [f"Nw{k} d g s b nmos_lvt nfin=4" for k in range(2000)]
    lines += [".ends"]
    offsets = mismatch.apply("\n".join(lines), ["big"], seed=1)[1]
    one = np.array([v for k, v in offsets.items() if not k.startswith("big.Nw")])
    four = np.array([v for k, v in offsets.items() if k.startswith("big.Nw")])
    assert np.std(one) == pytest.approx(0.015, rel=0.06)
    assert np.std(four) == pytest.approx(0.0075, rel=0.06)
    assert abs(np.mean(one)) < 0.002


@pytest.mark.parametrize("netlist, cells, message", [
    (NETLIST, ["nocell"], "no cell"),
    (NETLIST.replace("nfin=1", "nfin={k}"), ["inv"], "nfin"),
    (NETLIST.replace("nfin=1", "nfin=1 delvtrand=0.01"), ["inv"], "already"),
    (NETLIST.replace("nfin=1\n", "\n+ nfin=1\n"), ["inv"], "continues"),
    (".subckt empty a\nR1 a 0 1k\n.ends\n", ["empty"], "no transistor"),
])
def test_garbled_netlist_fails(netlist, cells, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.apply(netlist, cells, seed=1)


@pytest.mark.parametrize("seed", [None, -1, 1.5])
def test_bad_seed_fails(seed):
    with pytest.raises(MismatchError):
        mismatch.apply(NETLIST, ["inv"], seed=seed)

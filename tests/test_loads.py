"""The divider's clock input that benches put on div2 in place of the whole div8"""
import pytest

from bench import loads, spice

NETLIST = """* divider
.subckt div8 vdd vss clk rstn out
Nnc1 ckb clk vss vss nmos_lvt nfin=2 asej={ja(2)} $ first inverter
Npc1 ckb clk vdd vdd pmos_lvt nfin=5 asej={ja(5)} $ unequal on purpose, so a swap shows
Nnc2 ck ckb vss vss nmos_lvt nfin=3
Npc2 ck ckb vdd vdd pmos_lvt nfin=4 $ second inverter
Nm0a m0 ckb s0 vss nmos_lvt nfin=2
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "div8.sp"
    path.write_text(text)
    return path


def test_takes_both_clock_inverters_with_their_sizes(tmp_path):
    lines = loads.divider_input("ck2", "l8", write(tmp_path, NETLIST))
    assert lines == [
        "Nnc1_l8 l8b ck2 0 0 nmos_lvt nfin=2 asej={ja(2)}",
        "Npc1_l8 l8b ck2 vdd vdd pmos_lvt nfin=5 asej={ja(5)}",
        "Nnc2_l8 l8 l8b 0 0 nmos_lvt nfin=3",
        "Npc2_l8 l8 l8b vdd vdd pmos_lvt nfin=4",
    ]


def test_the_product_divider_gives_four_devices_on_the_clock():
    lines = loads.divider_input("ck2", "l8")
    assert [line.split()[0] for line in lines] == ["Nnc1_l8", "Npc1_l8", "Nnc2_l8", "Npc2_l8"]
    assert all(line.split()[2] == "ck2" for line in lines[:2])
    assert all(line.split()[2] == "l8b" for line in lines[2:])


def test_a_missing_inverter_fails(tmp_path):
    text = NETLIST.replace("Nnc2 ck ckb", "Nxx2 ck ckb")
    with pytest.raises(ValueError, match="Nnc2"):
        loads.divider_input("ck2", "l8", write(tmp_path, text))


def test_an_inverter_on_another_node_fails(tmp_path):
    text = NETLIST.replace("Npc1 ckb clk vdd", "Npc1 ckb rstn vdd")
    with pytest.raises(ValueError, match="rstn"):
        loads.divider_input("ck2", "l8", write(tmp_path, text))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        loads.divider_input("ck2", "l8", tmp_path / "none.sp")


def test_the_supply_decks_load_div2_with_the_product_inverters():
    text = spice.deck_path("supply_loads").read_text()
    lines = [line for line in text.splitlines() if line.split()[:1] and line.split()[0].endswith("_l8")]
    assert lines == loads.divider_input("ck2", "l8")

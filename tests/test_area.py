"""Area estimate tests"""
import pytest

from bench import area
from bench.area import AreaError


def test_device_area_from_fins_and_length():
    one = area.device_area_um2("Nn y a 0 0 nmos_lvt nfin=2")
    assert one == pytest.approx(4 * 0.027 * (0.020 + 0.054) * 2)
    longer = area.device_area_um2("Nn y a 0 0 nmos_lvt nfin=2 l=42n")
    assert longer == pytest.approx(4 * 0.027 * (0.042 + 0.054) * 2)
    assert area.device_area_um2("Nn y a 0 0 nmos_lvt nfin=6") == pytest.approx(2 * one)


def test_capacitors_by_name_number_and_wire_load():
    params = {"c1_nom": 12.7e-12}
    assert area.capacitance("{c1_nom*cap_scale}", params) == pytest.approx(12.7e-12)
    assert area.capacitance("{54f*cap_scale}", params) == pytest.approx(54e-15)
    assert area.capacitance("2p", params) == pytest.approx(2e-12)
    assert area.capacitance("{cw}", params) is None
    with pytest.raises(AreaError):
        area.capacitance("{c9_nom*2}", params)


def test_cell_area_sums_devices_and_capacitors(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=2\nNn y a vss vss nmos_lvt nfin=1\n"
                    "C1 y vss {2p*cap_scale}\nCw a vss {cw}\nR1 a y 1k\n.ends\n")
    result = area.cell_area(cell, {})
    assert result["devices"] == 2 and result["fins"] == 3
    assert result["farads"] == pytest.approx(2e-12)
    assert result["cap_um2"] == pytest.approx(1000)


def test_cell_without_transistors_or_fins_fails(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a\nR1 a 0 1k\n.ends\n")
    with pytest.raises(AreaError):
        area.cell_area(cell, {})
    cell.write_text(".subckt cell a\nNn a a 0 0 nmos_lvt\n.ends\n")
    with pytest.raises(AreaError):
        area.cell_area(cell, {})


def test_document_needs_its_markers(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("no markers\n")
    with pytest.raises(AreaError):
        area.main([str(document)])
    document.write_text(f"# Area\n{area.BEGIN}\nold\n{area.END}\ntail\n")
    area.main([str(document)])
    text = document.read_text()
    assert "old" not in text and "| analog total |" in text and text.endswith("tail\n")

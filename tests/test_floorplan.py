"""Floorplan checks: outline, cells, edges and the document's table"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import floorplan  # noqa: E402

RAILS = {"vdd", "vss"}
MIN_GAP = 4.0


def boxes():
    return {name: (x, y, x + width, y + height) for name, (x, y, width, height) in floorplan.CELLS.items()}


def subckt_ports(name):
    text = (ROOT / "netlist" / f"{name}.spice").read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name}")


def test_macro_area_and_aspect():
    width, height = floorplan.MACRO
    assert width * height <= 60000
    assert max(width, height) / min(width, height) <= 1.5


def test_cells_inside_the_ring():
    width, height = floorplan.MACRO
    band = floorplan.RING_BAND
    for name, (x1, y1, x2, y2) in boxes().items():
        assert x1 >= band and y1 >= band, name
        assert x2 <= width - band and y2 <= height - band, name


def test_cells_apart():
    items = list(boxes().items())
    for index, (name, (ax1, ay1, ax2, ay2)) in enumerate(items):
        for other, (bx1, by1, bx2, by2) in items[index + 1:]:
            gap_x = max(bx1 - ax2, ax1 - bx2)
            gap_y = max(by1 - ay2, ay1 - by2)
            assert max(gap_x, gap_y) >= MIN_GAP, f"{name} and {other}"


def test_charge_cell_size():
    _, _, width, height = floorplan.CELLS["vfc_cdc"]
    assert width <= 130
    assert width * height <= 24000


@pytest.mark.parametrize("name", sorted(floorplan.CELLS))
def test_every_port_has_an_edge(name):
    placed = {port for names in floorplan.EDGES[name].values() for port in names}
    missing = set(subckt_ports(name)) - RAILS - placed
    assert not missing, f"{name}: {sorted(missing)}"


def test_trim_bus_keeps_its_order():
    trim = floorplan.EDGES["vfc_trim"]["east"]
    charge = [port for port in floorplan.EDGES["vfc_cdc"]["west"] if port.startswith("tp")]
    assert trim == charge
    script = (ROOT / "layout" / "vfc_cdc.py").read_text()
    order = re.search(r"^TRIM_ORDER = \(([\d, ]+)\)", script, re.MULTILINE).group(1)
    assert trim == [f"tp{bit.strip()}" for bit in order.split(",")]


def test_document_table_matches():
    text = (ROOT / "doc" / "floorplan.rst").read_text()
    for name, (x, y, width, height) in floorplan.CELLS.items():
        row = re.search(rf"\* - {name}\n\s+- ([\d.]+), ([\d.]+)\n\s+- ([\d.]+) x ([\d.]+)\n\s+- ([\d,]+)",
                        text)
        assert row, name
        assert [float(value) for value in row.groups()[:4]] == [x, y, width, height], name
        assert int(row.group(5).replace(",", "")) == round(width * height), name
    width, height = floorplan.MACRO
    assert f"{width:g} x {height:g} um ({width * height:,.0f} um²" in text

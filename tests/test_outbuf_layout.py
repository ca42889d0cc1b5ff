# Output buffer drawing rules
from pathlib import Path

import klayout.db as db
import pytest
from gds_ports import port_edges

GDS = Path("build/layout/outbuf.gds")
POLY_RES = (128, 0)
WIRES = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
LABELS = (50, 25)
EDGES = {"left": ["vlog", "fb", "fbsense"], "right": ["vout", "vtest", "vdda", "vss"],
         "top": ["vcm", "ib", "test", "testb", "flat", "flatb"] + [f"st{bit}{b}" for bit in range(5) for b in ("", "b")]}


def top_cell(layout):
    cells = layout.top_cells()
    assert len(cells) == 1, f"{len(cells)} top cells"
    return cells[0]


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def wires_over_bodies(layout, cell):
    """Wire area over resistor bodies, by layer name"""
    bodies = region(layout, cell, POLY_RES)
    return {name: (region(layout, cell, layer) & bodies).area() for name, layer in WIRES.items()}


@pytest.fixture(scope="module")
def drawn():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make layout-outbuf")
    layout = db.Layout()
    layout.read(str(GDS))
    return layout, top_cell(layout)


def test_no_wire_over_resistor_bodies(drawn):
    layout, cell = drawn
    print(f"outbuf: {region(layout, cell, POLY_RES).merged().count()} resistor bodies")
    assert region(layout, cell, POLY_RES).count() > 100
    over = {name: area for name, area in wires_over_bodies(layout, cell).items() if area}
    assert not over, f"wires over resistor bodies: {over}"


def test_ports_on_their_edges(drawn):
    layout, cell = drawn
    edges = port_edges(cell, layout.layer(*LABELS))
    for edge, ports in EDGES.items():
        print(f"outbuf: {edge} edge, {len(ports)} ports")
        for port in ports:
            assert edges.get(port) == edge, f"{port} is on the {edges.get(port)} edge, expected {edge}"


def test_wire_over_body_is_found():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(*POLY_RES)).insert(db.DBox(0, 0, 10, 1))
    cell.shapes(layout.layer(*WIRES["Metal3"])).insert(db.DBox(4, -2, 4.3, 3))
    cell.shapes(layout.layer(*WIRES["Metal2"])).insert(db.DBox(11, -2, 11.2, 3))
    over = wires_over_bodies(layout, cell)
    assert over["Metal3"] == 300 * 1000 and over["Metal2"] == 0


def test_port_edge_is_nearest():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 100, 50))
    cell.shapes(layout.layer(*LABELS)).insert(db.DText("east", 99, 10))
    cell.shapes(layout.layer(*LABELS)).insert(db.DText("north", 10, 49))
    assert port_edges(cell, layout.layer(*LABELS)) == {"east": "right", "north": "top"}


def test_missing_layout_fails(tmp_path):
    layout = db.Layout()
    with pytest.raises(RuntimeError):
        layout.read(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        layout.read(str(garbled))

# Bias core drawing rules
import re
from pathlib import Path

import klayout.db as db
import pytest
from gds_ports import port_edges

GDS = Path("build/layout/bias.gds")
SCHEMATIC = Path("cells/bias.spice")
LABELS = (50, 25)
TRIM = ["up1", "up2", "up3", "up1b", "up2b", "up3b", "dn1", "dn2", "dn3", "dn4", "dn1b", "dn2b", "dn3b", "dn4b"]
EDGES = {"top": TRIM, "left": ["idac"], "right": ["vdda", "vss"],
         "bottom": ["iref", "iauxp", "iauxn", "ib1", "ib2", "ib3", "vcm", "vcmsense"]}
# 20 npn13G2 in the circuit and 24 shorted dummies (the ring of the 3x6 array and two beside the vcm diodes)
NPN_DRAWN = 44


@pytest.fixture(scope="module")
def drawn():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make layout-bias")
    layout = db.Layout()
    layout.read(str(GDS))
    cells = layout.top_cells()
    assert len(cells) == 1, f"{len(cells)} top cells"
    return layout, cells[0]


def test_ports_on_their_edges(drawn):
    layout, cell = drawn
    edges = port_edges(cell, layout.layer(*LABELS))
    for edge, ports in EDGES.items():
        print(f"bias: {edge} edge, {len(ports)} ports")
        for port in ports:
            assert edges.get(port) == edge, f"{port} is on the {edges.get(port)} edge, expected {edge}"
    extra = set(edges) - {port for ports in EDGES.values() for port in ports}
    assert not extra, f"labels that are no port: {sorted(extra)}"


def test_npn_count(drawn):
    layout, cell = drawn
    npn = sum(1 for item in cell.each_inst() if item.cell.basic_name() == "npn13G2")
    print(f"bias: {npn} npn13G2 drawn")
    assert npn == NPN_DRAWN


def test_kick_capacitor_bottom_plate_on_vdda():
    kick = re.search(r"^xskick\s+(\S+)\s+(\S+)\s+cap_cmim", SCHEMATIC.read_text(), re.M)
    assert kick, "no xskick in the schematic"
    print(f"bias: xskick top plate on {kick.group(1)}, bottom plate on {kick.group(2)}")
    assert kick.groups() == ("start", "vdda")


def test_no_wire_loads():
    loads = [line for line in SCHEMATIC.read_text().splitlines() if "cparasitic" in line and not line.startswith("*")]
    print(f"bias: {len(loads)} estimated wire loads")
    assert not loads

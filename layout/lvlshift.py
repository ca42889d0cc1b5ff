# Twilog level shifter bank layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
from rows import LABEL, M4, M5, V4, draw, layout, pya, rect, square  # noqa: E402

RAIL_LABEL = layout.layer(67, 25)
rows.GATE_PAST_STRIPS = True

OUT = "build/layout/lvlshift.gds"
LINES = 21
SHARED = ["vss", "vdda", "vddd", "rst", "rstb"]
RAIL = 0.6
RAIL_PITCH = 1.5
UNIT_GAP = 2.0

# size the devices
# One shifter, drawn once and placed 21 times. The input inverter is thin-oxide on vddd, in rows of its own.
SHIFTER = {
    "xin": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}, "inb in vss"),
    "xip": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}, "inb in vddd"),
    "xln": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, "xb in ne"),
    "xle": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, "ne rstb vss"),
    "xrn": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, "x inb vss"),
    "xsn": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, "x rst vss"),
    "xon": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, "out xb vss"),
    "xbn": ("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, "outb x vss"),
    "xlp": ("pmosHV", {"w": "0.3u", "l": "1.5u", "ng": 1}, "xb x vdda"),
    "xrp": ("pmosHV", {"w": "0.3u", "l": "1.5u", "ng": 1}, "x xb vdda"),
    "xop": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, "out xb vdda"),
    "xbp": ("pmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, "outb x vdda"),
}
SHIFTER_ROWS = [
    "ptap 1 xin 1 ptap",
    "ntap:vddd 1 xip 1 ntap:vddd",
    "ptap 1 xln xle 1 xrn xsn 1 xon xbn 1 ptap",
    "ntap:vdda 1 xlp xrp 1 xop xbp 1 ntap:vdda",
]
SHIFTER_PORTS = {"in": "top", "out": "bottom", "outb": "bottom", **{net: "top" for net in SHARED}}

DETECTOR = {
    "xds": ("nmosHV", {"w": "3u", "l": "2u", "ng": 1}, "det vddd vss"),
    "xd1n": ("nmosHV", {"w": "0.3u", "l": "0.45u", "ng": 1}, "detb det vss"),
    "xd2n": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, "rst detb vss"),
    "xd3n": ("nmosHV", {"w": "1u", "l": "0.45u", "ng": 1}, "rstb rst vss"),
    "xdl1": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}, "dl1 vss vdda"),
    "xdl2": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}, "dl2 vss dl1"),
    "xdl3": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}, "dl3 vss dl2"),
    "xdl4": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}, "det vss dl3"),
    "xd1p": ("pmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, "detb det vdda"),
    "xd2p": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, "rst detb vdda"),
    "xd3p": ("pmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, "rstb rst vdda"),
}
DETECTOR_ROWS = [
    "ptap 1 xds 1 xd1n xd2n xd3n 1 ptap",
    "ntap:vdda 1 xdl1 1 ntap:vdda 1 xdl2 1 ntap:vdda 1 xdl3 1 ntap:vdda 1 xdl4 1 ntap:vdda",
    "ntap:vdda 1 xd1p xd2p xd3p 1 ntap:vdda",
]

# draw the detector and one shifter
detector = draw("lvlshift_detector", DETECTOR, DETECTOR_ROWS, {net: "top" for net in SHARED}, labels=False, write=False)
shifter = draw("lvlshift_unit", SHIFTER, SHIFTER_ROWS, SHIFTER_PORTS, labels=False, write=False)
top = layout.create_cell("lvlshift")

# place the detector at the left end and the shifters in a row after it
parts, x = [], 0.0
for part in [detector] + [shifter] * LINES:
    offset = x - part.left
    top.insert(pya.DCellInstArray(part.cell.cell_index(), pya.DTrans(offset, 0)))
    parts.append((part, offset))
    x = offset + part.right + UNIT_GAP
height = max(part.height for part, _ in parts)

# join the shared nets on Metal5 rails above the parts
# Each spine rises on Metal4 to its rail. The inputs rise past every rail to the top edge.
rail_y = {net: height + 2 + RAIL_PITCH * index for index, net in enumerate(SHARED)}
block_top = height + 2 + RAIL_PITCH * len(SHARED) + 1
for net, y in rail_y.items():
    xs = [offset + part.spines[net] for part, offset in parts]
    top.shapes(M5).insert(rect(min(xs) - 0.5, y - RAIL / 2, max(xs) + 0.5, y + RAIL / 2))
    for part, offset in parts:
        spine_x = offset + part.spines[net]
        top.shapes(M4).insert(rect(spine_x - 0.15, part.height - 0.3, spine_x + 0.15, y + 0.3))
        top.shapes(V4).insert(square(spine_x, y, 0.19))
    if net in ("vss", "vdda", "vddd"):
        top.shapes(RAIL_LABEL).insert(pya.DText(net, max(xs) + 0.2, y))

# label each shifter's input on the top edge and its outputs on the bottom edge
for line, (part, offset) in enumerate(parts[1:]):
    spine_x = offset + part.spines["in"]
    top.shapes(M4).insert(rect(spine_x - 0.15, part.height - 0.3, spine_x + 0.15, block_top))
    top.shapes(LABEL).insert(pya.DText(f"in{line}", spine_x, block_top - 0.3))
    for net in ("out", "outb"):
        top.shapes(LABEL).insert(pya.DText(f"{net}{line}", offset + part.spines[net], 0.3))

# write the GDS
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"lvlshift: {LINES} shifters and the detector placed, {x:.1f} um by {block_top:.1f} um, {OUT}")

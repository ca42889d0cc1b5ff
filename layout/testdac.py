# Twilog test DAC layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
from rows import draw, pcell  # noqa: E402

PORTS = {net: "top" for net in "b0 b1 b2 b3 b4 b0b b1b b2b b3b b4b low lowb high highb testb".split()}
PORTS |= {"iref": "right", "vdda": "right", "vss": "right", "sum": "bottom"}

# unit array, 7 columns by 9 rows inside a ring of dummies
# R is a reference diode on rx, P the high-range diode on pg, 0 to 4 a unit of that output group.
# Each row mirrors its partner through the centre cell, so every group is symmetric about the LSB unit.
# The rows hold three drain nets each, so every channel has the same tracks and the rows keep one pitch.
LOWER = ["R42R24R", "4RR3RR4", "R4R3R4R", "3R4R4R3"]
GRID = LOWER + ["R1P0R1R"] + [row[::-1] for row in reversed(LOWER)]
UNIT = {"w": "2u", "l": "22.5u", "ng": 1}
DRAIN = {"R": "rx", "P": "pg", **{str(bit): f"g{bit}" for bit in range(5)}}

DEVICES = {"xdu": ("pmosHV", UNIT, "vdda vdda vdda")}
names = {}
for row, text in enumerate(GRID):
    for column, key in enumerate(text):
        name = f"x{row}_{column}"
        names[row, column] = name
        DEVICES[name] = ("pmosHV", UNIT, f"{DRAIN[key]} pg vdda")


def array_row(cells):
    return "ntap:vdda " + " ntap:vdda ".join(cells) + " ntap:vdda"


RING = array_row(["xdu"] * 9)
ARRAY = [RING] + [array_row(["xdu"] + [names[row, column] for column in range(7)] + ["xdu"])
                  for row in range(len(GRID))] + [RING]

# size the switches, the mirror and its cascodes
# The 25:8 mirror is five parts of five fingers against four of two, interleaved I O I over three rows
# (O I O in the middle one) so that both sides share the centre row; the cascodes interleave in one row.
# A substrate tie stands beside every part, because a part whose active lies over 20 um from a tie fails LU.b.
# Every mirror part then has the same edges, a tie on each side, so the mirror rows need no dummies and stay
# as wide as the array.
SWITCH = {"w": "1u", "l": "0.45u", "ng": 1}
MIRROR_IN, MIRROR_OUT = {"w": "5u", "l": "20u", "ng": 5}, {"w": "2u", "l": "20u", "ng": 2}
CASCODE_IN, CASCODE_OUT = {"w": "5u", "l": "4u", "ng": 5}, {"w": "2u", "l": "4u", "ng": 2}
DEVICES |= {
    "xt2": ("pmosHV", SWITCH, "sum testb mid"),
    "xt1": ("pmosHV", SWITCH, "mid testb dac"),
    "xtn": ("nmosHV", SWITCH, "mid testb vss"),
    **{f"xso{bit}": ("pmosHV", SWITCH, f"dac b{bit}b g{bit}") for bit in range(5)},
    **{f"xsd{bit}": ("pmosHV", SWITCH, f"vss b{bit} g{bit}") for bit in range(5)},
    "xpu1": ("pmosHV", SWITCH, "pu low vdda"),
    "xpu2": ("pmosHV", SWITCH, "pg high pu"),
    "xsl": ("pmosHV", SWITCH, "pg lowb rx"),
    "xel": ("nmosHV", SWITCH, "iref low ncas"),
    "xeh": ("nmosHV", SWITCH, "iref high ncas"),
    "xnd1": ("nmosHV", SWITCH, "nin lowb nd"),
    "xnd2": ("nmosHV", SWITCH, "nd highb vss"),
    "xni": ("nmosHV", MIRROR_IN, "nin nin vss"),
    "xno": ("nmosHV", MIRROR_OUT, "no nin vss"),
    "xci": ("nmosHV", CASCODE_IN, "ncas ncas nin"),
    "xco": ("nmosHV", CASCODE_OUT, "pg ncas no"),
    "xdc": ("nmosHV", {"w": "1u", "l": "4u", "ng": 1}, "vss vss vss"),
}

# centre the middle mirror row, and push the switch rows to the right edge
def row_width(text):
    words = text.split()
    kinds = {"ptap": ("ptap1", {}), "ntap:vdda": ("ntap1", {"w": "1u", "l": "1u"})}
    parts = [pcell(*(kinds.get(word) or DEVICES[word][:2])).dbbox().width() + rows.GAP for word in words if word != "|"]
    return sum(parts) + rows.WELL_GAP * words.count("|")


def flush_right(text):
    return f"{row_width(ARRAY[0]) - row_width(text):.3f} {text}"


offset = (row_width("xni") - row_width("xno")) / 2

# list the rows, bottom up
# The T-switch sits at the bottom right next to the spines, so that sum leaves on one short track.
ROWS = [
    flush_right("ntap:vdda xt2 xt1 ntap:vdda | ptap xtn ptap"),
    flush_right("ntap:vdda xso0 xsd0 xso1 xsd1 xso2 xsd2 xso3 xsd3 xso4 xsd4 ntap:vdda"),
    *ARRAY,
    "ntap:vdda xpu1 xpu2 xsl ntap:vdda",
    "ptap xdc ptap xci ptap xco ptap xci ptap xco ptap xci ptap xco ptap xci ptap xco ptap xci ptap xdc ptap",
    "ptap xni ptap xno ptap xni ptap",
    f"ptap {offset:.3f} xno ptap xni ptap xno ptap",
    "ptap xni ptap xno ptap xni ptap",
    "ptap xel xeh xnd1 xnd2 ptap",
]

# keep the unit gate pg clear of the group drains, with vdda between them in every channel, and sum off testb
# A group's drain swings about 0.4 V when it is steered, and a track beside pg couples a kick of about
# 25 mV into it, which the single high-range diode takes microseconds to remove.
rows.TRACK_RANK |= {"sum": -1, "vdda": 1, "pg": 2}

drawn = draw("testdac", DEVICES, ROWS, PORTS, write=False)
top = drawn.cell

# label each unit's drain on Metal1, which names its group in the GDS
unit = pcell("pmosHV", UNIT)
drain = rows.shapes_of(unit, 8)[1].center()
placed = sorted((instance.dcplx_trans.disp for instance in top.each_inst() if instance.cell_index == unit.cell_index()),
                key=lambda point: (round(point.y, 3), point.x))
label = rows.layout.layer(8, 25)
for index, corner in enumerate(placed):
    row, column = divmod(index, 9)
    if 1 <= row <= len(GRID) and 1 <= column <= 7:
        top.shapes(label).insert(rows.pya.DText(DRAIN[GRID[row - 1][column - 1]], corner.x + drain.x, corner.y + drain.y))

# cover every row with one thick-oxide layer
# The rows' own layers leave gaps under 0.86 um where two rows nearly meet (TGO.e).
devices = rows.pya.DBox()
for instance in top.each_inst():
    devices += instance.dbbox()
top.shapes(rows.TGO).insert(devices.enlarged(rows.WELL_MARGIN + 0.5, rows.WELL_MARGIN + 0.5))

# bring out test, which no device in the block uses, as a labelled stub on the top edge
box = top.dbbox()
x = box.right + rows.SPINE
top.shapes(rows.M4).insert(rows.rect(x - 0.15, box.top - 2, x + 0.15, box.top))
top.shapes(rows.LABEL).insert(rows.pya.DText("test", x, box.top - 0.3))
os.makedirs("build/layout", exist_ok=True)
rows.layout.write("build/layout/testdac.gds")
print(f"testdac: {len(placed)} array units labelled, test stub added, build/layout/testdac.gds")

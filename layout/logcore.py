# Twilog log core layout
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = "build/layout/logcore.gds"
PORTS = "sum sense vcm vlog ref ib iauxp iauxn up1 up2 up3 dn1b dn2b dn3b dn4b vdda vss".split()

# size the devices
# Nets follow the schematic's order (drain, gate, source for MOS), with a MIM's top plate first.
# xm1, xm2 and xm7 are drawn as two halves each, xmov as more fingers and each Rs segment as two or four parts
# in series, which LVS merges back. The kit's PCell draws every part at the full l, so each asks for its share.
# xm7 is split so that no part of it lies over 20 um from a well tie (LU.a).
NPN = {"Nx": 1}
# xmfb is drawn as two halves on either side of xmfa, between dummies, as A1's pair is.
# Q1 and Q2 alternate in pairs (A B B A) four times, so both transdiodes share the row's centroid.
TRANSDIODES = [f"xq{side}{letter}" for pair in ("ab", "cd", "ef", "gh") for side, letter in
               (("1", pair[0]), ("2", pair[0]), ("2", pair[1]), ("1", pair[1]))]
DEVICES = {
    "dq1": ("npn13G2", NPN, "vss vss vss"),
    **{name: ("npn13G2", NPN, "sum vcm ve" if name[2] == "1" else "ref vlog ve") for name in TRANSDIODES},
    "dq2": ("npn13G2", NPN, "vss vss vss"),
    "xqra": ("npn13G2", NPN, "vcm vcm xclamp"),
    "xqrb": ("npn13G2", NPN, "vcm vcm xclamp"),
    "dm1": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "tail tail tail"),
    "xm1a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "x vcm tail"),
    "xm2a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "d sense tail"),
    "xm2b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "d sense tail"),
    "xm1b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "x vcm tail"),
    "dm2": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "tail tail tail"),
    "xmb": ("pmosHV", {"w": "10u", "l": "1u", "ng": 5}, "ib ib vdda"),
    "xm5": ("pmosHV", {"w": "16u", "l": "1u", "ng": 8}, "tail ib vdda"),
    "xm7a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "a1out ib vdda"),
    "xm7b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "a1out ib vdda"),
    "xmhp": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}, "holdb vss vdda"),
    "xmh": ("pmosHV", {"w": "0.5u", "l": "4u", "ng": 1}, "sum holdb vcm"),
    "xmr": ("pmosHV", {"w": "50u", "l": "1u", "ng": 5}, "iauxn iauxn xclamp"),
    "xmc": ("pmosHV", {"w": "5u", "l": "1u", "ng": 1}, "cmp iauxn vs"),
    "xm3": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "d d vss"),
    "xm4": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "x d vss"),
    "xm6": ("nmosHV", {"w": "120u", "l": "1u", "ng": 12}, "a1out x vss"),
    "xmg": ("nmosHV", {"w": "1u", "l": "4u", "ng": 1}, "iauxp iauxp vss"),
    "xmov": ("nmosHV", {"w": "34u", "l": "0.5u", "ng": 4}, "ve iauxp a1out"),
    "xms": ("nmosHV", {"w": "2u", "l": "4u", "ng": 1}, "vs iauxp vss"),
    "xmrep": ("nmosHV", {"w": "1u", "l": "0.5u", "ng": 1}, "replica iauxp a1out"),
    "xmkd": ("nmosHV", {"w": "0.5u", "l": "30u", "ng": 1}, "sinkgate sinkgate vss"),
    "xmsink": ("nmosHV", {"w": "31u", "l": "1u", "ng": 4}, "ve sinkgate vss"),
    "xmpd": ("pmosHV", {"w": "1u", "l": "4u", "ng": 1}, "replica replica vdda"),
    "xmpm": ("pmosHV", {"w": "1u", "l": "4u", "ng": 1}, "sinkgate replica vdda"),
    "xmln": ("nmosHV", {"w": "0.5u", "l": "40u", "ng": 1}, "sinkgate iauxp vss"),
    "xmlp": ("pmosHV", {"w": "0.5u", "l": "25u", "ng": 1}, "replica ib vdda"),
    "xmrel": ("nmosHV", {"w": "10u", "l": "1u", "ng": 1}, "sinkgate a1out release"),
    "xmlim": ("nmosHV", {"w": "4.5u", "l": "2u", "ng": 1}, "release iauxp vss"),
    "xmtrip": ("nmosHV", {"w": "10u", "l": "1u", "ng": 1}, "sinkgate trip release"),
    "xmtl": ("nmosHV", {"w": "0.5u", "l": "20u", "ng": 1}, "trip iauxp vss"),
    "xmsat": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "trip sum vcm"),
    "xmi": ("nmosHV", {"w": "0.5u", "l": "20u", "ng": 1}, "cmp iauxp vss"),
    "xmo": ("nmosHV", {"w": "60u", "l": "0.5u", "ng": 6}, "a1out cmp vss"),
    "xmft": ("pmosHV", {"w": "20u", "l": "1u", "ng": 10}, "ftail ib vdda"),
    "xmfba": ("pmosHV", {"w": "20u", "l": "1u", "ng": 4}, "vss sum ftail"),
    "xmfa": ("pmosHV", {"w": "20u", "l": "1u", "ng": 4}, "fgate vcm ftail"),
    "xmfbb": ("pmosHV", {"w": "20u", "l": "1u", "ng": 4}, "vss sum ftail"),
    "dmf1": ("pmosHV", {"w": "5u", "l": "1u", "ng": 1}, "ftail ftail ftail"),
    "dmf2": ("pmosHV", {"w": "5u", "l": "1u", "ng": 1}, "ftail ftail ftail"),
    "xmfth": ("nmosHV", {"w": "5u", "l": "4u", "ng": 1}, "fgate iauxp vss"),
    "xmfd": ("nmosHV", {"w": "1u", "l": "0.5u", "ng": 1}, "fgate fgate vss"),
    "xmfast": ("nmosHV", {"w": "60u", "l": "0.5u", "ng": 6}, "ve fgate vss"),
    "xmhn": ("nmosHV", {"w": "20u", "l": "0.5u", "ng": 2}, "holdb cmp vss"),
    **{name: ("nmosHV", {"w": "10u", "l": "0.45u", "ng": 1}, f"{tap} {gate} vs") for name, tap, gate in (
        ("xssu3", "rs3", "up3"), ("xssu2", "rs2", "up2"), ("xssu1", "rs1", "up1"), ("xssd0", "rs0", "dn1b"),
        ("xssd1", "rsd1", "dn2b"), ("xssd2", "rsd2", "dn3b"), ("xssd3", "rsd3", "dn4b"))},
    "xre": ("rppd", {"w": "1u", "l": "96u", "b": 0}, "a1out ve"),
    "xrz": ("rppd", {"w": "1u", "l": "15u", "b": 0}, "x comp"),
    "xrsb": ("rppd", {"w": "0.5u", "l": "49.79u", "b": 0, "NumberOfSegments": 4, "SegmentConnection": "Serial"}, "ve rs3"),
    **{name: ("rppd", {"w": "0.5u", "l": length, "b": 0, "NumberOfSegments": 2, "SegmentConnection": "Serial"}, nets)
       for name, length, nets in (
        ("xrsu3", "15.33u", "rs3 rs2"), ("xrsu2", "17.74u", "rs2 rs1"), ("xrsu1", "20.515u", "rs1 rs0"),
        ("xrsd1", "23.73u", "rs0 rsd1"), ("xrsd2", "27.435u", "rsd1 rsd2"), ("xrsd3", "31.72u", "rsd2 rsd3"),
        ("xrsd4", "37.055u", "rsd3 vs"))},
    **{f"xcf{n}": ("cmim", {"w": "44.7u", "l": "44.7u"}, "sum a1out") for n in range(1, 5)},
    "xcc": ("cmim", {"w": "57.7u", "l": "57.7u"}, "comp a1out"),
    "xcd": ("cmim", {"w": "10u", "l": "10u"}, "cmp vss"),
    **{f"xcs{n}": ("cmim", {"w": "57.7u", "l": "57.7u"}, "sinkgate vss") for n in range(1, 4)},
}

# list the rows, bottom up
# A number is a gap in um, ptap a substrate tie, ntap:NET a well tie and | a break before the next well.
ROWS = [
    "ptap 1 dq1 " + " ".join(TRANSDIODES) + " dq2 1 xqra xqrb 1 ptap",
    "ptap 1 xm3 xm4 1 ptap 1 xm6 1 ptap 1 xmov xmo 1 ptap 1 xmfd xmfast 1 ptap 1 xmfth 1 ptap 1 xmg 1 ptap 1 xms xmi xmhn 1 ptap | "
    "ntap:xclamp 1 xmr 1 ntap:xclamp | ntap:vs 1 xmc 1 ntap:vs | ntap:ftail 1 dmf1 xmfba xmfa xmfbb dmf2 1 ntap:ftail",
    "ntap:tail 1 dm1 xm1a xm2a xm2b xm1b dm2 1 ntap:tail | ntap:vdda 1 xmb xm5 1 ntap:vdda 1 xmft 1 ntap:vdda 1 xm7a 1 ntap:vdda 1 xm7b 1 ntap:vdda "
    "1 xmhp 1 ntap:vdda | ntap:vcm 1 xmh 1 ntap:vcm",
    "ptap 2 xre 4 xrz 4 xrsb 2 ptap",
    "ptap 2 xrsu3 2 xrsu2 2 xrsu1 2 xrsd1 2 xrsd2 2 xrsd3 2 xrsd4 2 ptap",
    "ptap 1 xssu3 xssu2 xssu1 xssd0 xssd1 xssd2 xssd3 1 ptap",
    "xcf1 xcf2 xcf3 xcf4",
    "xcc xcd",
    "ptap 1 xmrep 1 ptap 1 xmkd 1 ptap 1 xmln 1 ptap 1 xmrel xmlim 1 ptap 1 xmtrip 1 ptap 1 xmtl 1 ptap 1 xmsink 1 ptap | ntap:vdda 1 xmpd xmpm 1 ntap:vdda 1 xmlp 1 ntap:vdda | "
    "ntap:vcm 1 xmsat 1 ntap:vcm",
    "xcs1 xcs2 xcs3",
]
GAP = 1.0
MARGIN = 1.5
TRACK = 0.6
SPINE = 0.8
WELL_GAP = 6.0
# The well reaches 1.3 um past each tie, so that the tie's buried layer lies inside the one the deck derives.
WELL_MARGIN = 1.1

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("logcore")
POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1, NWELL, TGO = (
    layout.layer(number, 0) for number in (5, 6, 8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 31, 44))
LABEL = layout.layer(50, 25)


def shapes_of(cell, number):
    return sorted((item.bbox().to_dtype(layout.dbu) for item in pya.Region(cell.begin_shapes_rec(layout.layer(number, 0))).each()),
                  key=lambda b: (b.left, b.bottom))


def rect(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, side):
    return pya.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


# build each PCell once per size
cells = {}


def pcell(kind, params):
    key = (kind, repr(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", params)
    return cells[key]


class Item:
    """A PCell in a row: its local shapes drawn here and its pins (net, x, y, way, first metal)."""

    def __init__(self, word):
        self.shapes, self.pins, self.turn = [], [], pya.DTrans()
        if word == "ptap" or word.startswith("ntap"):
            self.kind = "ptap1" if word == "ptap" else "ntap1"
            self.cell = pcell(self.kind, {"w": "1u", "l": "1u"} if self.kind == "ntap1" else {})
            self.net = "vss" if word == "ptap" else word.split(":")[1]
            center = shapes_of(self.cell, 8)[0].center()
            self.pins = [(self.net, center.x, center.y, "up", M1)]
        else:
            self.kind, params, nets = DEVICES[word]
            self.cell = pcell(self.kind, params)
            draw = {"pmosHV": self.mos, "nmosHV": self.mos, "npn13G2": self.npn, "rppd": self.rppd, "cmim": self.cmim}
            draw[self.kind](nets.split())
        self.box = self.turn * self.cell.dbbox()
        for _, shape in self.shapes:
            self.box += shape

    def mos(self, nets):
        # strap the gates above the channel, one contact per finger
        drain, gate, source = nets
        strips, fingers = shapes_of(self.cell, 8), shapes_of(self.cell, 5)
        height = strips[0].top
        self.pins = [(drain if index % 2 else source, strip.center().x, height / 2, "up", M1) for index, strip in enumerate(strips)]
        self.pins.append((gate, fingers[0].center().x, height + 0.4, "up", M1))
        self.shapes += [(POLY, rect(fingers[0].left, height + 0.1, fingers[-1].right, height + 0.7)),
                        (M1, rect(fingers[0].left, height + 0.25, fingers[-1].right, height + 0.55))]
        self.shapes += [(CONT, square(finger.center().x, height + 0.4, 0.16)) for finger in fingers]

    def npn(self, nets):
        # lead the emitter out on Metal2 to the right, between the collector and base straps
        metal = sorted(shapes_of(self.cell, 8), key=lambda b: b.bottom)
        collector, base, emitter = metal[-1], metal[0], shapes_of(self.cell, 10)[0]
        middle, exit_x = collector.center().x, emitter.right + 0.6
        self.pins = [(nets[0], middle, collector.center().y, "up", M1), (nets[1], middle, base.center().y - 0.01, "down", M1),
                     (nets[2], exit_x, 0, "up", M2)]
        self.shapes.append((M2, rect(emitter.right - 0.3, -0.15, exit_x + 0.1, 0.15)))

    def rppd(self, nets):
        # lay the resistor along the row, its segments stacked downwards
        # The end pads are the pins, and the one on the bottom segment leads down so that it crosses no other segment.
        self.turn = pya.DTrans(pya.DTrans.R270)
        metal = shapes_of(self.cell, 8)
        straps = [box for box in metal if box.width() > 1]
        ends = [self.turn * box for box in metal if not any(strap.contains(box.center()) for strap in straps)]
        top_edge = (self.turn * self.cell.dbbox()).top
        ends.sort(key=lambda b: (b.left, -b.top))
        self.pins = [(net, pad.center().x, pad.center().y, "up" if pad.top > top_edge - 1 else "down", M1)
                     for net, pad in zip(nets, ends)]

    def cmim(self, nets):
        # bring both plates out below: Metal5 for the bottom, TopMetal1 down to a Metal5 pad for the top
        # The kit's TopMetal1 stops 0.5 um inside a large MIM, so the top tab reaches into the plate.
        mim, plate = shapes_of(self.cell, 36)[0], shapes_of(self.cell, 126)[0]
        low = mim.bottom - 3.5
        top_x, bottom_x = mim.right - 2, mim.left + 2
        self.shapes += [(M5, rect(bottom_x - 1, low - 1, bottom_x + 1, mim.bottom - 0.5)),
                        (M5, rect(top_x - 1, low - 1, top_x + 1, low + 1)),
                        (TM1, rect(top_x - 1, low - 1, top_x + 1, plate.bottom + 1)),
                        (TV1, square(top_x, low + 0.3, 0.42))]
        self.pins = [(nets[0], top_x, low - 0.4, "down", M5), (nets[1], bottom_x, low - 0.4, "down", M5)]


# place the rows left to right
rows = []
for text in ROWS:
    row, cursor = [], 0.0
    for word in text.split():
        if word[0].isdigit():
            cursor += float(word)
            continue
        if word == "|":
            row[-1].last = True
            cursor += WELL_GAP
            continue
        item = Item(word)
        item.x = cursor - item.box.left
        cursor = item.x + item.box.right + GAP
        row.append(item)
    rows.append(row)
    print(f"logcore: row {len(rows)}, {len(row)} cells, {cursor:.1f} um wide")


def nets(row, way):
    return sorted({pin[0] for item in row for pin in item.pins if pin[3] == way})


# stack channels and rows: each channel holds the tracks of the row below it, then those of the row above
tracks, y = {}, 0.0
for index, row in enumerate(rows + [[]]):
    y += MARGIN
    for way, source in (("up", rows[index - 1] if index else []), ("down", row)):
        for net in nets(source, way):
            tracks[index, way, net] = y
            y += TRACK
    y += MARGIN
    if row:
        bottom = min(item.box.bottom for item in row)
        for item in row:
            item.y = y - bottom
        y += max(item.box.top for item in row) - bottom

right = max(item.x + item.box.right for row in rows for item in row)
spines = {net: right + 3 + SPINE * index for index, net in enumerate(sorted({key[2] for key in tracks}))}


def cut(layer, x, y):
    top.shapes(layer).insert(square(x, y, 0.19))


def via1(x, y):
    cut(V1, x, y)
    top.shapes(M1).insert(rect(x - 0.18, y - 0.145, x + 0.18, y + 0.145))
    top.shapes(M2).insert(rect(x - 0.1, y - 0.145, x + 0.1, y + 0.145))


# draw the devices and a straight stub from each pin to its track
reach = {}
for index, row in enumerate(rows):
    for item in row:
        place = pya.DTrans(item.x, item.y)
        top.insert(pya.DCellInstArray(item.cell.cell_index(), place * item.turn))
        for layer, shape in item.shapes:
            top.shapes(layer).insert(place * shape)
        for net, px, py, way, metal in item.pins:
            x, y = item.x + px, item.y + py
            key = (index + (1 if way == "up" else 0), way, net)
            ty = tracks[key]
            reach.setdefault(key, []).append(x)
            if metal == M5:
                cut(V4, x, y)
                cut(V3, x, ty)
                top.shapes(M4).insert(rect(x - 0.15, y + 0.15, x + 0.15, ty - 0.15))
                continue
            if metal == M1:
                via1(x, y)
            cut(V2, x, ty)
            top.shapes(M2).insert(rect(x - 0.1, y, x + 0.1, ty + (0.145 if ty > y else -0.145)))

# draw the tracks and a spine for each net, labelled where it is a port
for (channel, way, net), xs in reach.items():
    ty = tracks[channel, way, net]
    top.shapes(M3).insert(rect(min(xs) - 0.3, ty - 0.15, spines[net] + 0.3, ty + 0.15))
    cut(V3, spines[net], ty)
for net, x in spines.items():
    heights = [tracks[key] for key in reach if key[2] == net]
    top.shapes(M4).insert(rect(x - 0.15, min(heights) - 0.3, x + 0.15, max(heights) + 0.3))
    if net in PORTS:
        top.shapes(LABEL).insert(pya.DText(net, x, (min(heights) + max(heights)) / 2))

def extent(items, margin):
    return rect(min(i.x + i.box.left for i in items) - margin, min(i.y + i.box.bottom for i in items) - margin,
                max(i.x + i.box.right for i in items) + margin, max(i.y + i.box.top for i in items) + margin)


# draw a well around each group of ties, and thick oxide over the MOS rows
for row in rows:
    group = []
    for item in row:
        group.append(item)
        if item is row[-1] or getattr(item, "last", False):
            if any(i.kind == "ntap1" for i in group):
                top.shapes(NWELL).insert(extent(group, WELL_MARGIN))
            group = []
    if any(item.kind in ("pmosHV", "nmosHV") for item in row):
        top.shapes(TGO).insert(extent(row, WELL_MARGIN + 0.5))

# write the GDS
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"logcore: {len(layout.top_cells())} top cell, {sum(len(row) for row in rows)} cells placed, {OUT}")

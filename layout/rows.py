# Rows, stubs, tracks and spines
import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

GAP = 1.0
MARGIN = 1.5
TRACK = 0.6
SPINE = 0.8
WELL_GAP = 6.0
# The well reaches 1.3 um past each tie, so that the tie's buried layer lies inside the one the deck derives.
WELL_MARGIN = 1.1
EDGES = ("right", "left", "top", "bottom")

layout = pya.Layout()
layout.technology_name = "sg13g2"
POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1, NWELL, TGO = (
    layout.layer(number, 0) for number in (5, 6, 8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 31, 44))
LABEL = layout.layer(50, 25)
HIGH_VOLTAGE = ("pmosHV", "nmosHV")
# A block that sets this leads each gate shorter than 0.45 um out past its device's last strip, because a gate stub
# between two strips of such a device is 0.19 um from theirs (M2.b).
GATE_PAST_STRIPS = False
# A block can rank nets within each channel (lowest first, unranked nets at 0, then by name), to keep a quiet
# track between a sensitive net and a switching one.
TRACK_RANK = {}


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

    def __init__(self, word, devices):
        self.shapes, self.pins, self.turn, self.last = [], [], pya.DTrans(), False
        if word == "ptap" or word.startswith(("ntap", "tie:")):
            kind, _, value = word.partition(":")
            self.kind = "ntap1" if kind == "ntap" else "ptap1"
            self.cell = pcell(self.kind, {"ntap": {"w": "1u", "l": "1u"}, "tie": {"w": f"{value}u"}}.get(kind, {}))
            self.net = value if kind == "ntap" else "vss"
            center = shapes_of(self.cell, 8)[0].center()
            self.pins = [(self.net, center.x, center.y, "up", M1)]
        else:
            self.kind, params, nets = devices[word]
            self.cell = pcell(self.kind, params)
            draw = {"pmosHV": self.mos, "nmosHV": self.mos, "pmos": self.mos, "nmos": self.mos, "npn13G2": self.npn,
                    "rppd": self.resistor, "rhigh": self.resistor, "rsil": self.resistor, "cmim": self.cmim}
            draw[self.kind](nets.split())
        self.box = self.turn * self.cell.dbbox()
        for _, shape in self.shapes:
            self.box += shape

    def mos(self, nets):
        # strap the gates above the channel, one contact per finger
        # The thin-oxide PCells draw each strip and finger twice, so repeats are dropped.
        drain, gate, source = nets
        strips, fingers = (list(dict.fromkeys(shapes_of(self.cell, number))) for number in (8, 5))
        height = strips[0].top
        self.pins = [(drain if index % 2 else source, strip.center().x, height / 2, "up", M1) for index, strip in enumerate(strips)]
        gate_x, strap_right = fingers[0].center().x, fingers[-1].right
        if GATE_PAST_STRIPS and gate_x - strips[0].center().x < 0.41:
            gate_x = strips[-1].center().x + 0.6
            strap_right = gate_x + 0.18
        self.pins.append((gate, gate_x, height + 0.4, "up", M1))

        # widen the strap over a thin-oxide finger to enclose its contact, and stand its vias upright
        # Strips 0.51 um apart leave 0.15 um between two flat via pads (M1.b).
        left, right = min(fingers[0].left, fingers[0].center().x - 0.15), max(fingers[-1].right, fingers[-1].center().x + 0.15)
        self.upright = min((b.center().x - a.center().x for a, b in zip(strips, strips[1:])), default=1) < 0.6
        self.shapes += [(POLY, rect(left, height + 0.1, right, height + 0.7)),
                        (M1, rect(left, height + 0.25, max(strap_right, right), height + 0.55))]
        self.shapes += [(CONT, square(finger.center().x, height + 0.4, 0.16)) for finger in fingers]

    def npn(self, nets):
        # lead the emitter out on Metal2 to the right, between the collector and base straps
        metal = sorted(shapes_of(self.cell, 8), key=lambda b: b.bottom)
        collector, base, emitter = metal[-1], metal[0], shapes_of(self.cell, 10)[0]
        middle, exit_x = collector.center().x, emitter.right + 0.6
        self.pins = [(nets[0], middle, collector.center().y, "up", M1), (nets[1], middle, base.center().y - 0.01, "down", M1),
                     (nets[2], exit_x, 0, "up", M2)]
        self.shapes.append((M2, rect(emitter.right - 0.3, -0.15, exit_x + 0.1, 0.15)))

    def resistor(self, nets):
        # lay the resistor along the row, its segments stacked downwards
        # The end pads are the pins, and the one on the bottom segment leads down so that it crosses no other segment.
        self.turn = pya.DTrans(pya.DTrans.R270)
        metal = shapes_of(self.cell, 8)
        # A strap joins two segments' pads, so it covers their centres. A wide resistor's own pad covers only its own.
        straps = [box for box in metal if sum(box.contains(other.center()) for other in metal) > 1]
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


def place_rows(name, texts, devices):
    """Place each row's items left to right.

    A number is a gap in um, ptap a substrate tie, tie:LENGTH a substrate tie strip that long in um, ntap:NET a
    well tie and | a break before the next well.
    """
    rows = []
    for text in texts:
        row, cursor = [], 0.0
        for word in text.split():
            if word[0].isdigit():
                cursor += float(word)
                continue
            if word == "|":
                row[-1].last = True
                cursor += WELL_GAP
                continue
            item = Item(word, devices)
            item.x = cursor - item.box.left
            cursor = item.x + item.box.right + GAP
            row.append(item)
        rows.append(row)
        print(f"{name}: row {len(rows)}, {len(row)} cells, {cursor:.1f} um wide")
    return rows


def nets_of(row, way):
    return sorted({pin[0] for item in row for pin in item.pins if pin[3] == way}, key=lambda net: (TRACK_RANK.get(net, 0), net))


def stack(rows):
    """Stack channels and rows bottom up: each channel holds the tracks of the row below it, then those of the row above."""
    tracks, y = {}, 0.0
    for index, row in enumerate(rows + [[]]):
        y += MARGIN
        for way, source in (("up", rows[index - 1] if index else []), ("down", row)):
            for net in nets_of(source, way):
                tracks[index, way, net] = y
                y += TRACK
        y += MARGIN
        if row:
            bottom = min(item.box.bottom for item in row)
            for item in row:
                item.y = y - bottom
            y += max(item.box.top for item in row) - bottom
    return tracks, y


def extent(items, margin):
    return rect(min(i.x + i.box.left for i in items) - margin, min(i.y + i.box.bottom for i in items) - margin,
                max(i.x + i.box.right for i in items) + margin, max(i.y + i.box.top for i in items) + margin)


class Drawn:
    """A drawn block or part: its cell, the x of each net's spine and its extent in x and y."""

    def __init__(self, cell, spines, left, right, height):
        self.cell, self.spines, self.left, self.right, self.height = cell, spines, left, right, height


def draw(name, devices, texts, ports, out=None, labels=True, write=True):
    """Draw a block from its devices and rows, label its ports on their edges and write its GDS.

    ports maps each port to the edge (right, left, top or bottom) where its spine meets the block's boundary.
    Spines of left ports stand left of the rows, every other spine right of them. A part that a larger block
    repeats is drawn with labels and write off, and the block joins and labels its spines (Drawn).
    """
    unknown = {edge for edge in ports.values() if edge not in EDGES}
    if unknown:
        sys.exit(f"{name}: no edge {', '.join(sorted(unknown))}")
    top = layout.create_cell(name)
    rows = place_rows(name, texts, devices)
    tracks, height = stack(rows)

    left = min(item.x + item.box.left for row in rows for item in row)
    right = max(item.x + item.box.right for row in rows for item in row)
    names = sorted({key[2] for key in tracks})
    lefts = [net for net in names if ports.get(net) == "left"]
    rights = [net for net in names if net not in lefts]
    spines = {net: right + 3 + SPINE * index for index, net in enumerate(rights)}
    spines |= {net: left - 3 - SPINE * index for index, net in enumerate(lefts)}
    missing = sorted(set(ports) - set(spines))
    if missing:
        sys.exit(f"{name}: ports {' '.join(missing)} reach no pin")

    def cut(layer, x, y):
        top.shapes(layer).insert(square(x, y, 0.19))

    def via1(x, y, upright=False):
        cut(V1, x, y)
        if upright:
            top.shapes(M1).insert(rect(x - 0.145, y - 0.18, x + 0.145, y + 0.18))
        else:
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
                    via1(x, y, getattr(item, "upright", False))
                cut(V2, x, ty)
                top.shapes(M2).insert(rect(x - 0.1, y, x + 0.1, ty + (0.145 if ty > y else -0.145)))

    # draw the tracks and a spine for each net
    for (channel, way, net), xs in reach.items():
        ty = tracks[channel, way, net]
        top.shapes(M3).insert(rect(min(xs + [spines[net]]) - 0.3, ty - 0.15, max(xs + [spines[net]]) + 0.3, ty + 0.15))
        cut(V3, spines[net], ty)
    for net, x in spines.items():
        heights = [tracks[key] for key in reach if key[2] == net]
        low, high = min(heights) - 0.3, max(heights) + 0.3
        edge = ports.get(net)
        if edge == "top":
            high = height
        elif edge == "bottom":
            low = 0.0
        top.shapes(M4).insert(rect(x - 0.15, low, x + 0.15, high))
        if edge and labels:
            spot = {"top": high - 0.3, "bottom": low + 0.3}.get(edge, (low + high) / 2)
            top.shapes(LABEL).insert(pya.DText(net, x, spot))

    # draw a well around each group of ties, and thick oxide over the high-voltage MOS
    for row in rows:
        group = []
        for item in row:
            group.append(item)
            if item is row[-1] or item.last:
                if any(i.kind == "ntap1" for i in group):
                    top.shapes(NWELL).insert(extent(group, WELL_MARGIN))
                group = []
        if any(item.kind in HIGH_VOLTAGE for item in row):
            top.shapes(TGO).insert(extent(row, WELL_MARGIN + 0.5))

    drawn = Drawn(top, spines, left - 3 - SPINE * len(lefts), right + 3 + SPINE * len(rights), height)
    if not write:
        return drawn

    # write the GDS
    out = out or f"build/layout/{name}.gds"
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    print(f"{name}: {len(layout.top_cells())} top cell, {sum(len(row) for row in rows)} cells placed, {out}")
    return drawn

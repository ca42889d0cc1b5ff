"""Test DAC array centroids, read from the drawn GDS."""

import struct
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

GDS = Path(__file__).resolve().parents[1] / "build" / "layout" / "testdac.gds"
LABEL_LAYER = (8, 25)
GROUPS = {"rx": "reference", "pg": "reference", "g0": "g0", "g1": "g1", "g2": "g2", "g3": "g3", "g4": "g4"}
COUNTS = {"reference": 32, "g0": 1, "g1": 2, "g2": 4, "g3": 8, "g4": 16, "dummy": 36}
TOLERANCE_UM = 5e-4

HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB, BGNSTR, STRNAME, ENDSTR = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, LAYER, DATATYPE, XY, ENDEL, SNAME = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D, 0x0E, 0x10, 0x11, 0x12
TEXTTYPE, STRING, STRANS, MAG, ANGLE, BOX, BOXTYPE = 0x16, 0x19, 0x1A, 0x1B, 0x1C, 0x2D, 0x2E


def real8(data):
    """GDSII eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa."""
    sign = -1.0 if data[0] & 0x80 else 1.0
    mantissa = int.from_bytes(data[1:8], "big") / 2.0**56
    return sign * mantissa * 16.0 ** ((data[0] & 0x7F) - 64)


def records(blob):
    """Yield (type, payload) for each record, and refuse a stream that is cut short or malformed."""
    position = 0
    while position < len(blob):
        if position + 4 > len(blob):
            raise ValueError(f"GDS record header cut short at byte {position}")
        length, kind = struct.unpack(">HB", blob[position:position + 3])
        if length < 4 or length % 2 or position + length > len(blob):
            raise ValueError(f"GDS record of {length} bytes at byte {position} is malformed")
        yield kind, blob[position + 4:position + length]
        position += length
        if kind == ENDLIB:
            return
    raise ValueError("GDS stream ends without ENDLIB")


def read_gds(path):
    """Structures of a GDS file: each with its boundaries' boxes, references and texts, in um."""
    blob = Path(path).read_bytes()
    structures, scale, current, element = {}, None, None, None
    stream = records(blob)
    first = next(stream, (None, b""))
    if first[0] != HEADER:
        raise ValueError(f"{path} does not start with a GDS header")
    for kind, payload in stream:
        if kind == UNITS:
            scale = real8(payload[8:16]) * 1e6
        elif kind == BGNSTR:
            current = {"boxes": [], "refs": [], "texts": []}
        elif kind == STRNAME:
            structures[payload.rstrip(b"\0").decode()] = current
        elif kind in (BOUNDARY, BOX, SREF, AREF, TEXT, PATH):
            element = {"kind": kind, "angle": 0.0, "flip": False}
        elif kind in (LAYER, DATATYPE, TEXTTYPE, BOXTYPE):
            element["layer" if kind == LAYER else "type"] = struct.unpack(">h", payload[:2])[0]
        elif kind == SNAME:
            element["name"] = payload.rstrip(b"\0").decode()
        elif kind == STRING:
            element["text"] = payload.rstrip(b"\0").decode()
        elif kind == STRANS:
            element["flip"] = bool(payload[0] & 0x80)
        elif kind == ANGLE:
            element["angle"] = real8(payload)
        elif kind == MAG and element["kind"] == SREF:
            raise ValueError("magnified references are not expected in a drawn block")
        elif kind == XY:
            element["xy"] = np.frombuffer(payload, dtype=">i4").reshape(-1, 2).astype(float)
        elif kind == ENDEL:
            if scale is None or current is None or "xy" not in element:
                raise ValueError("GDS element outside a structure, or before the units")
            points = element["xy"] * scale
            if element["kind"] in (BOUNDARY, BOX):
                current["boxes"].append(np.concatenate([points.min(axis=0), points.max(axis=0)]))
            elif element["kind"] == SREF:
                current["refs"].append((element["name"], points[0], element["angle"], element["flip"]))
            elif element["kind"] == AREF:
                raise ValueError("arrayed references are not expected in a drawn block")
            elif element["kind"] == TEXT:
                current["texts"].append(((element["layer"], element["type"]), element["text"], points[0]))
            element = None
    if not structures:
        raise ValueError(f"{path} holds no structure")
    return structures


def place(points, origin, angle, flip):
    """Points of a referenced structure, placed by its reference."""
    points = np.array(points, dtype=float)
    if flip:
        points[:, 1] = -points[:, 1]
    turn = np.radians(angle)
    rotation = np.array([[np.cos(turn), -np.sin(turn)], [np.sin(turn), np.cos(turn)]])
    return np.rint((points @ rotation.T + origin) * 1e4) / 1e4


def extent(structures, name):
    """Bounding box (x1, y1, x2, y2) of a structure and everything it references."""
    structure = structures[name]
    corners = [box.reshape(2, 2) for box in structure["boxes"]]
    for child, origin, angle, flip in structure["refs"]:
        x1, y1, x2, y2 = extent(structures, child)
        corners.append(place([[x1, y1], [x2, y1], [x1, y2], [x2, y2]], origin, angle, flip))
    if not corners:
        raise ValueError(f"structure {name} is empty")
    points = np.vstack(corners)
    return (*points.min(axis=0), *points.max(axis=0))


def array_groups(structures):
    """Centre of every array unit in the top structure, by group, with the unit's drain label naming its group."""
    # KLayout keeps its PCells' parameters in a structure of its own, which nothing references
    children = {child for structure in structures.values() for child, *_ in structure["refs"]}
    tops = [name for name in structures if name not in children and not name.startswith("$$$")]
    if len(tops) != 1:
        raise ValueError(f"expected one top structure, found {tops}")
    top = structures[tops[0]]
    labels = [(GROUPS[text], point) for layer, text, point in top["texts"] if layer == LABEL_LAYER and text in GROUPS]

    # find the group label that lies on each placed device
    devices = []
    for child, origin, angle, flip in top["refs"]:
        x1, y1, x2, y2 = extent(structures, child)
        box = place([[x1, y1], [x2, y2]], origin, angle, flip)
        low, high = box.min(axis=0), box.max(axis=0)
        inside = {group for group, point in labels if np.all(point >= low) and np.all(point <= high)}
        if len(inside) > 1:
            raise ValueError(f"device {child} at {origin} carries labels of {sorted(inside)}")
        devices.append((child, (low + high) / 2, inside.pop() if inside else "dummy"))

    # take the unit as the device that carries most group labels
    labelled = Counter(child for child, _, group in devices if group != "dummy")
    if not labelled:
        raise ValueError("no array unit carries a group label")
    unit = labelled.most_common(1)[0][0]
    groups = {}
    for child, centre, group in devices:
        if child == unit:
            groups.setdefault(group, []).append(centre)
    return {group: np.array(centres) for group, centres in groups.items()}


def centroid_offsets(groups):
    """Distance in um from each group's centroid to the centre of the units inside the ring of dummies.

    The ring's bottom row sits closer than its top row, because the channel above it holds vdda alone,
    so the centre is taken from the units that the ring encloses.
    """
    counts = {group: len(centres) for group, centres in groups.items()}
    if counts != COUNTS:
        raise ValueError(f"array holds {counts}, expected {COUNTS}")
    units = np.vstack([centres for group, centres in groups.items() if group != "dummy"])
    low, high = units.min(axis=0), units.max(axis=0)
    ring = groups["dummy"]
    if not (np.all(ring.min(axis=0) < low) and np.all(ring.max(axis=0) > high)):
        raise ValueError("the dummies do not enclose the units")
    centre = (low + high) / 2
    return {group: float(np.hypot(*(centres.mean(axis=0) - centre))) for group, centres in groups.items() if group != "dummy"}


# synthetic GDS for the checks of the reader itself

def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def encode_real8(value):
    exponent = 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while 0 < value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([exponent]) + int(round(value * 2**56)).to_bytes(7, "big")


def name_record(kind, name):
    return record(kind, 6, name.encode() + (b"\0" if len(name) % 2 else b""))


def xy_record(*points):
    return record(XY, 3, struct.pack(f">{2 * len(points)}i", *(int(round(1000 * value)) for point in points for value in point)))


def short_record(kind, value):
    return record(kind, 2, struct.pack(">h", value))


def synthetic_gds(shift=None):
    """A 9 x 11 array of one unit cell as the layout script places it, with one group moved by shift (net, um)."""
    grid = ["R42R24R", "4RR3RR4", "R4R3R4R", "3R4R4R3"]
    grid = grid + ["R1P0R1R"] + [row[::-1] for row in reversed(grid)]
    nets = {"R": "rx", "P": "pg", **{str(bit): f"g{bit}" for bit in range(5)}}
    blob = short_record(HEADER, 600) + record(BGNLIB, 2, bytes(24)) + name_record(LIBNAME, "lib")
    blob += record(UNITS, 5, encode_real8(1e-3) + encode_real8(1e-9))

    # write the unit, one 24 x 3 um box
    blob += record(BGNSTR, 2, bytes(24)) + name_record(STRNAME, "unit")
    blob += record(BOUNDARY, 0) + short_record(LAYER, 1) + short_record(DATATYPE, 0)
    blob += xy_record((0, 0), (24, 0), (24, 3), (0, 3), (0, 0)) + record(ENDEL, 0) + record(ENDSTR, 0)

    # place the units and label each drain
    blob += record(BGNSTR, 2, bytes(24)) + name_record(STRNAME, "array")
    for row in range(11):
        for column in range(9):
            x, y = 26.0 * column, 9.3 * row
            key = grid[row - 1][column - 1] if 1 <= row <= 9 and 1 <= column <= 7 else None
            if shift and key and nets[key] == shift[0]:
                x += shift[1]
            blob += record(SREF, 0) + name_record(SNAME, "unit") + xy_record((x, y)) + record(ENDEL, 0)
            if key:
                blob += record(TEXT, 0) + short_record(LAYER, 8) + short_record(TEXTTYPE, 25)
                blob += xy_record((x + 22, y + 1.5)) + name_record(STRING, nets[key]) + record(ENDEL, 0)
    return blob + record(ENDSTR, 0) + record(ENDLIB, 0)


def test_drawn_groups_share_the_centre():
    assert GDS.exists(), f"{GDS} is missing: draw it with make layout-testdac"
    print(f"testdac layout: reading {GDS}")
    groups = array_groups(read_gds(GDS))
    offsets = centroid_offsets(groups)
    for group, offset in offsets.items():
        print(f"testdac layout: {group}, {len(groups[group])} units, centroid {1e3 * offset:.2f} nm from the centre")
    assert all(offset <= TOLERANCE_UM for offset in offsets.values()), offsets


def test_synthetic_array_is_centred(tmp_path):
    path = tmp_path / "array.gds"
    path.write_bytes(synthetic_gds())
    offsets = centroid_offsets(array_groups(read_gds(path)))
    print(f"testdac layout: synthetic array, largest offset {max(offsets.values()):.6f} um")
    assert max(offsets.values()) <= TOLERANCE_UM


@pytest.mark.parametrize("group", ["g0", "g3", "reference"])
def test_moved_group_is_caught(tmp_path, group):
    path = tmp_path / "moved.gds"
    path.write_bytes(synthetic_gds(shift=("pg" if group == "reference" else group, 0.05)))
    offsets = centroid_offsets(array_groups(read_gds(path)))
    print(f"testdac layout: {group} moved 50 nm, its centroid {1e3 * offsets[group]:.2f} nm off")
    assert offsets[group] > TOLERANCE_UM


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_gds(tmp_path / "absent.gds")


@pytest.mark.parametrize("cut", [3, 100, -20])
def test_cut_file_fails(tmp_path, cut):
    path = tmp_path / "cut.gds"
    path.write_bytes(synthetic_gds()[:cut])
    with pytest.raises(ValueError):
        array_groups(read_gds(path))


def test_foreign_file_fails(tmp_path):
    path = tmp_path / "foreign.gds"
    path.write_bytes(b"* not a layout\n" * 8)
    with pytest.raises(ValueError):
        read_gds(path)


def test_missing_unit_fails(tmp_path):
    blob = synthetic_gds()
    path = tmp_path / "relabelled.gds"
    path.write_bytes(blob.replace(name_record(STRING, "g0"), name_record(STRING, "g1"), 1))
    with pytest.raises(ValueError):
        centroid_offsets(array_groups(read_gds(path)))

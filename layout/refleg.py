# Twilog reference leg layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw  # noqa: E402

PORTS = {"ref": "left", "vlog": "bottom", "vcm": "top", "ib": "top", "vdda": "right", "vss": "right"}

# size the devices
# A2 is drawn as A1 in the log core: its pair cross-coupled (A B B A) between dummies, xm7 in two halves.
# Nets follow the schematic's order (drain, gate, source for MOS), with a MIM's top plate first.
DEVICES = {
    "dm1": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "tail tail tail"),
    "xm1a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "x ref tail"),
    "xm2a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "d vcm tail"),
    "xm2b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "d vcm tail"),
    "xm1b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "x ref tail"),
    "dm2": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "tail tail tail"),
    "xmb": ("pmosHV", {"w": "10u", "l": "1u", "ng": 5}, "ib ib vdda"),
    "xm5": ("pmosHV", {"w": "16u", "l": "1u", "ng": 8}, "tail ib vdda"),
    "xm7a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "vlog ib vdda"),
    "xm7b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "vlog ib vdda"),
    "xm3": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "d d vss"),
    "xm4": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "x d vss"),
    "xm6": ("nmosHV", {"w": "120u", "l": "1u", "ng": 12}, "vlog x vss"),
    "xrz": ("rppd", {"w": "1u", "l": "15u", "b": 0}, "x comp"),
    "xrc": ("rppd", {"w": "1u", "l": "114u", "b": 0}, "ref rc"),
    "xcc": ("cmim", {"w": "57.7u", "l": "57.7u"}, "comp vlog"),
    **{f"xcz{n}": ("cmim", {"w": "73u", "l": "73u"}, "rc vcm") for n in range(1, 6)},
}

# list the rows, bottom up
ROWS = [
    "ptap 1 xm3 xm4 1 ptap 1 xm6 1 ptap",
    "ntap:tail 1 dm1 xm1a xm2a xm2b xm1b dm2 1 ntap:tail | ntap:vdda 1 xmb xm5 1 ntap:vdda 1 xm7a 1 ntap:vdda 1 xm7b 1 ntap:vdda",
    "ptap 2 xrz 4 xrc 2 ptap",
    "xcc xcz1 xcz2",
    "xcz3 xcz4 xcz5",
]

draw("refleg", DEVICES, ROWS, PORTS)

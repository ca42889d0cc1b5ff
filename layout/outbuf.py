# Twilog output buffer layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
from rows import draw  # noqa: E402

# lead the 0.4 um PMOS gates out past their strips
rows.GATE_PAST_STRIPS = True

CONTROLS = "test testb flat flatb st0 st1 st2 st3 st4 st0b st1b st2b st3b st4b"
PORTS = {"vlog": "left", "fb": "left", "fbsense": "left", "vout": "right", "vtest": "right", "vdda": "right",
         "vss": "right", "vcm": "top", "ib": "top", **{net: "top" for net in CONTROLS.split()}}

# size the devices
# Nets follow the schematic's order (drain, gate, source for MOS), with a MIM's top plate first.
# A3 is drawn as A1 is: the pair as halves A B B A between dummies, xm7 in two halves, the mirror beside.
HALF = {"w": "1u", "l": "24u", "b": 0, "NumberOfSegments": 4, "SegmentConnection": "Serial"}
LEG = {"w": "1u", "l": "100.38u", "b": 0, "NumberOfSegments": 10, "SegmentConnection": "Serial"}
SWITCH_N = {"w": "40u", "l": "0.45u", "ng": 4}
SWITCH_P = {"w": "80u", "l": "0.4u", "ng": 8}
DEVICES = {
    "dm1": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "tail tail tail"),
    "xm1a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "x vlog tail"),
    "xm2a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "d fbsense tail"),
    "xm2b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "d fbsense tail"),
    "xm1b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "x vlog tail"),
    "dm2": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "tail tail tail"),
    "xmb": ("pmosHV", {"w": "10u", "l": "1u", "ng": 5}, "ib ib vdda"),
    "xm5": ("pmosHV", {"w": "16u", "l": "1u", "ng": 8}, "tail ib vdda"),
    "xm7a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "vout ib vdda"),
    "xm7b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "vout ib vdda"),
    "xm3": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "d d vss"),
    "xm4": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "x d vss"),
    "xm6": ("nmosHV", {"w": "120u", "l": "1u", "ng": 12}, "vout x vss"),
    "xrz": ("rppd", {"w": "1u", "l": "15u", "b": 0}, "x comp"),
    "xcc": ("cmim", {"w": "57.7u", "l": "57.7u"}, "comp vout"),
    "xclead": ("cmim", {"w": "25.8u", "l": "25.8u"}, "fbf ftop"),

    # plain network, halves of the 50 kOhm units
    "xdr1": ("rppd", HALF, "vss vss"),
    "xrf1a": ("rppd", HALF, "vout f1a"),
    "xrf1b": ("rppd", HALF, "f1a f1"),
    "xrga": ("rppd", HALF, "fbp ga"),
    "xrf2a": ("rppd", HALF, "f1 f2a"),
    "xrf2b": ("rppd", HALF, "f2a f2"),
    "xrgb": ("rppd", HALF, "ga vcm"),
    "xrf3a": ("rppd", HALF, "f2 f3a"),
    "xrf3b": ("rppd", HALF, "f3a fbp"),
    "xdr2": ("rppd", HALF, "vss vss"),

    # tap select, trim bypass, top switch and test-pin gate
    "xmtap_pn": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, "fbp flatb fb"),
    "xmtap_fn": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": 1}, "fbf flat fb"),
    "xmtap_pp": ("pmosHV", {"w": "4u", "l": "0.4u", "ng": 1}, "fbp flat fb"),
    "xmtap_fp": ("pmosHV", {"w": "4u", "l": "0.4u", "ng": 1}, "fbf flatb fb"),
    "xms0n": ("nmosHV", SWITCH_N, "t0 st0b fbf"),
    "xms1n": ("nmosHV", SWITCH_N, "t1 st1b t0"),
    "xms2n": ("nmosHV", SWITCH_N, "t2 st2b t1"),
    "xms3n": ("nmosHV", SWITCH_N, "t3 st3b t2"),
    "xms4n": ("nmosHV", SWITCH_N, "t4 st4 t3"),
    "xms0p": ("pmosHV", SWITCH_P, "t0 st0 fbf"),
    "xms1p": ("pmosHV", SWITCH_P, "t1 st1 t0"),
    "xms2p": ("pmosHV", SWITCH_P, "t2 st2 t1"),
    "xms3p": ("pmosHV", SWITCH_P, "t3 st3 t2"),
    "xms4p": ("pmosHV", SWITCH_P, "t4 st4b t3"),
    "xmtn": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, "vout test vtest"),
    "xmtp": ("pmosHV", {"w": "8u", "l": "0.4u", "ng": 1}, "vout testb vtest"),
    "xmtop_n": ("nmosHV", {"w": "60u", "l": "0.45u", "ng": 6}, "vout flat ftop"),
    "xmtop_p": ("pmosHV", {"w": "120u", "l": "0.4u", "ng": 12}, "vout flatb ftop"),
}

# list the flat network's Rf' pairs (rhigh, rppd) from its low end at fbf up to ftop
Q = ({"w": "5u", "l": "26u", "b": 0}, {"w": "5u", "l": "53.75u", "b": 0})
QT = ({"w": "5u", "l": "27u", "b": 0}, {"w": "5u", "l": "55.82u", "b": 0})
SHORT = ({"w": "5u", "l": "22u", "b": 0}, {"w": "5u", "l": "45.48u", "b": 0})
PAIRS = [(f"0{n}", QT, "t0", "fbf") for n in range(1, 5)]
PAIRS += [(f"1{n}", QT, "t1", "t0") for n in range(1, 3)]
PAIRS += [("21", QT, "t2", "t1")]
PAIRS += [("31", QT, "t3", "p31"), ("32", QT, "p31", "t2")]
PAIRS += [("41", QT, "t4", "p41"), ("42", QT, "p41", "p42"), ("43", QT, "p42", "p43"), ("44", QT, "p43", "t3")]
PAIRS += [("b12", SHORT, "pb11", "t4")]
PAIRS += [(f"b{n}", Q, f"pb{n - 1}" if n > 1 else "ftop", f"pb{n}") for n in range(11, 0, -1)]
for suffix, (high, poly), upper, lower in PAIRS:
    DEVICES[f"xh{suffix}"] = ("rhigh", high, f"{upper} h{suffix}")
    DEVICES[f"xp{suffix}"] = ("rppd", poly, f"h{suffix} {lower}")
PAIRS_PER_ROW = 3
FLAT_ROWS = ["ptap 2 " + " ".join(f"xh{pair[0]} xp{pair[0]}" for pair in PAIRS[start:start + PAIRS_PER_ROW]) + " 2 ptap"
             for start in range(0, len(PAIRS), PAIRS_PER_ROW)]

# list Rg' in groups of ten straight rsil legs
ENDS = ["fbf"] + [f"g{n}" for n in range(1, 8)] + ["vcm"]
for group in range(8):
    DEVICES[f"xg{group + 1}"] = ("rsil", LEG, f"{ENDS[group]} {ENDS[group + 1]}")
LEG_ROWS = [f"ptap 2 xg{group} 2 xg{group + 1} 2 ptap" for group in (1, 3, 5, 7)]

# list the rows, bottom up
ROWS = [
    "ptap 1 xm3 xm4 1 ptap 1 xm6 1 ptap",
    "ntap:tail 1 dm1 xm1a xm2a xm2b xm1b dm2 1 ntap:tail | ntap:vdda 1 xmb xm5 1 ntap:vdda 1 xm7a 1 ntap:vdda 1 xm7b 1 ntap:vdda",
    "ptap 2 xrz 4 xcc 4 xclead",
    "ptap 2 xdr1 xrf1a xrf1b xrga xrf2a xrf2b xrgb xrf3a xrf3b xdr2 2 ptap",
    *LEG_ROWS,
    "ptap 1 xmtap_pn xmtap_fn 1 ptap 1 xms0n xms1n 1 ptap 1 xms2n xms3n 1 ptap 1 xms4n 1 ptap 1 xmtn 1 ptap 1 xmtop_n 1 ptap",
    "ntap:vdda 1 xmtap_pp xmtap_fp 1 ntap:vdda 1 xms0p xms1p 1 ntap:vdda 1 xms2p xms3p 1 ntap:vdda 1 xms4p 1 ntap:vdda "
    "1 xmtp 1 ntap:vdda 1 xmtop_p 1 ntap:vdda",
    *FLAT_ROWS,
]

drawn = draw("outbuf", DEVICES, ROWS, PORTS, write=False)

# name the plain network's inner taps on their spines
# Series merging leaves f1 and f2 unnamed in the extraction, and ngspice stops on a guess written as an
# expression ({vdd-...}, as the slow corner's guesses for these two are) for a node that is missing.
for net in ("f1", "f2"):
    x = drawn.spines[net]
    spine = next(shape.dbox for shape in drawn.cell.shapes(rows.M4).each() if abs(shape.dbox.center().x - x) < 0.01)
    drawn.cell.shapes(rows.LABEL).insert(rows.pya.DText(net, x, spine.center().y))

# write the GDS
os.makedirs("build/layout", exist_ok=True)
rows.layout.write("build/layout/outbuf.gds")
print("outbuf: build/layout/outbuf.gds")

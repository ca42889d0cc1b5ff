# Twilog bias core layout
import contextlib
import io
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
from rows import GAP, Item, draw, place_rows  # noqa: E402

# The complementary trim lines that the core does not use still reach the top edge, as short labelled stubs.
UNUSED = "up1b up2b up3b dn1 dn2 dn3 dn4".split()
PORTS = {
    **{net: "top" for net in "up1 up2 up3 dn1b dn2b dn3b dn4b".split()},
    "idac": "left",
    **{net: "bottom" for net in "iref iauxp iauxn ib1 ib2 ib3 vcm vcmsense".split()},
    "vdda": "right", "vss": "right",
}

# size the devices
# Nets follow the schematic's order (drain, gate, source for MOS; collector, base, emitter for npn), with a
# MIM's top plate first. Dummies have every terminal on one net, so LVS drops them.
NPN = {"Nx": 1}
MIRROR = {"w": "10u", "l": "4u", "ng": 1}
CASCODE = {"w": "8u", "l": "1u", "ng": 1}
SINK = {"w": "30u", "l": "8u", "ng": 5}
SINK_CASCODE = {"w": "10u", "l": "1u", "ng": 5}
SWITCH = {"w": "10u", "l": "0.45u", "ng": 1}
CHAIN = {"w": "0.3u", "l": "25u", "ng": 1}


def string_piece(length, segments):
    return {"w": "1u", "l": f"{length}u", "b": 0, "NumberOfSegments": segments, "SegmentConnection": "Serial"}


# Q1 the middle two of the 3x6 array, Q2 the sixteen around them, a ring of dummies outside
Q2 = [f"xq2{letter}" for letter in "abcdefghijklmnop"]
ARRAY = [Q2[0:6], Q2[6:8] + ["xq1a", "xq1b"] + Q2[8:10], Q2[10:16]]

# PTAT string from q2e down, each piece with the switch that grounds its lower tap
# The schematic lists each segment, whose length already carries its extra heads.
STRING = [("xrb", 34.265, 4, "q2e ru3", None), ("xru3", 10.475, 2, "ru3 ru2", "xsu3"), ("xru2", 12.145, 2, "ru2 ru1", "xsu2"),
          ("xru1", 14.065, 2, "ru1 rd0", "xsu1"), ("xrd1", 16.29, 2, "rd0 rd1", "xsd0"), ("xrd2", 18.855, 2, "rd1 rd2", "xsd1"),
          ("xrd3", 21.82, 2, "rd2 rd3", "xsd2"), ("xrd4", 25.515, 2, "rd3 vss", "xsd3")]
SWITCHES = {"xsu3": "ru3 up3", "xsu2": "ru2 up2", "xsu1": "ru1 up1", "xsd0": "rd0 dn1b", "xsd1": "rd1 dn2b",
            "xsd2": "rd2 dn3b", "xsd3": "rd3 dn4b"}

DEVICES = {
    # npn array and vcm diodes
    "dq": ("npn13G2", NPN, "vss vss vss"),
    "xq1a": ("npn13G2", NPN, "q1c q1c vss"),
    "xq1b": ("npn13G2", NPN, "q1c q1c vss"),
    **{name: ("npn13G2", NPN, "q2c q1c q2e") for name in Q2},
    "xqv2": ("npn13G2", NPN, "vcm_raw vcm_raw qvm"),
    "xqv1": ("npn13G2", NPN, "qvm qvm vss"),

    # PMOS mirror row at L 4u and its cascodes at L 1u
    "dpm": ("pmosHV", MIRROR, "vdda vdda vdda"),
    "xpm1": ("pmosHV", MIRROR, "pm1 pg vdda"),
    "xpm2": ("pmosHV", MIRROR, "pg pg vdda"),
    "xpmn": ("pmosHV", MIRROR, "pmn pg vdda"),
    "xpmr": ("pmosHV", MIRROR, "pmr pg vdda"),
    "xpma": ("pmosHV", MIRROR, "pma pg vdda"),
    "xpmd": ("pmosHV", MIRROR, "pmd pg vdda"),
    **{f"xpmv{part}": ("pmosHV", MIRROR, "pmv pg vdda") for part in "abcd"},
    "dpc": ("pmosHV", CASCODE, "vdda vdda vdda"),
    "xpc1": ("pmosHV", CASCODE, "na pcg pm1"),
    "xpc2": ("pmosHV", CASCODE, "pcg pcg pg"),
    "xpcn": ("pmosHV", CASCODE, "ncg pcg pmn"),
    "xpcr": ("pmosHV", CASCODE, "iref pcg pmr"),
    "xpca": ("pmosHV", CASCODE, "iauxp pcg pma"),
    "xpcd": ("pmosHV", CASCODE, "idac pcg pmd"),
    "xpcv": ("pmosHV", {"w": "32u", "l": "1u", "ng": 4}, "vcm_raw pcg pmv"),

    # NMOS cascodes of the core, mirror and sinks
    "xn1": ("nmosHV", {"w": "5u", "l": "2u", "ng": 1}, "na na q1c"),
    "xn2": ("nmosHV", {"w": "5u", "l": "2u", "ng": 1}, "pcg na q2c"),
    "dnm": ("nmosHV", {"w": "6u", "l": "8u", "ng": 1}, "vss vss vss"),
    "xnmr": ("nmosHV", {"w": "6u", "l": "8u", "ng": 1}, "nmg nmg vss"),
    "xnma": ("nmosHV", {"w": "6u", "l": "8u", "ng": 1}, "iauxn nmg vss"),
    "xsdet": ("nmosHV", {"w": "6u", "l": "8u", "ng": 1}, "start nmg vss"),
    "xncr": ("nmosHV", {"w": "2u", "l": "1u", "ng": 1}, "ncg ncg nmg"),
    **{f"xnm{n}": ("nmosHV", SINK, f"nm{n} nmg vss") for n in range(1, 5)},
    **{f"xnc{n}": ("nmosHV", SINK_CASCODE, f"ib{n} ncg nm{n}") for n in range(1, 5)},

    # PTAT string and trim switches
    **{name: ("rppd", string_piece(length, segments), nets) for name, length, segments, nets, _ in STRING},
    **{name: ("nmosHV", SWITCH, f"{nets} vss") for name, nets in SWITCHES.items()},

    # start-up
    **{f"xsp{n}a": ("pmosHV", CHAIN, f"sp{n}h vss {'vdda' if n == 1 else f'sp{n - 1}'}") for n in range(1, 7)},
    **{f"xsp{n}b": ("pmosHV", CHAIN, f"{'start' if n == 6 else f'sp{n}'} vss sp{n}h") for n in range(1, 7)},
    "xsinj": ("nmosHV", {"w": "1u", "l": "2u", "ng": 1}, "pcg start vss"),
    "xskick": ("cmim", {"w": "7u", "l": "7u"}, "start vdda"),

    # A4, drawn as A1 is: cross-coupled pair between dummies, mirror beside
    "dm": ("pmosHV", {"w": "10u", "l": "1u", "ng": 1}, "a4tail a4tail a4tail"),
    "xm1a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "a4x vcm_raw a4tail"),
    "xm2a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "a4d vcmsense a4tail"),
    "xm2b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "a4d vcmsense a4tail"),
    "xm1b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 3}, "a4x vcm_raw a4tail"),
    "xmb": ("pmosHV", {"w": "10u", "l": "1u", "ng": 5}, "ib4 ib4 vdda"),
    "xm5": ("pmosHV", {"w": "16u", "l": "1u", "ng": 8}, "a4tail ib4 vdda"),
    "xm7a": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "vcm ib4 vdda"),
    "xm7b": ("pmosHV", {"w": "30u", "l": "1u", "ng": 15}, "vcm ib4 vdda"),
    "xm3": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "a4d a4d vss"),
    "xm4": ("nmosHV", {"w": "10u", "l": "2u", "ng": 2}, "a4x a4d vss"),
    "xm6": ("nmosHV", {"w": "120u", "l": "1u", "ng": 12}, "vcm a4x vss"),
    "xrz": ("rppd", {"w": "1u", "l": "15u", "b": 0}, "a4x a4comp"),
    "xcc": ("cmim", {"w": "57.7u", "l": "57.7u"}, "a4comp vcm"),
}


# centre each trim switch on the lower tap of its string piece, a substrate tie on its left
def under_taps(string_row):
    words = [word for word in string_row.split() if not word[0].isdigit()]
    with contextlib.redirect_stdout(io.StringIO()):
        placed = dict(zip(words, place_rows("bias", [string_row], DEVICES)[0]))
    tie = Item("ptap", DEVICES).box.width() + GAP + 1
    text, cursor = [], 0.0
    for name, *_, switch in STRING:
        if switch:
            piece, width = placed[name], Item(switch, DEVICES).box.width()
            gap = max(0.0, piece.x + piece.box.right + 1 - width / 2 - tie - cursor)
            text += [f"{gap:.2f}", "ptap", "1", switch]
            cursor += gap + tie + width + GAP
    return " ".join(text + ["1", "ptap"])


# list the rows, bottom up
# The sinks' 45 um wide mirrors reach over 20 um from their row's end ties, so a tie strip runs between the two
# NMOS rows and keeps every part of their N+ Activ within 20 um of a substrate tie (LU.b).
STRING_ROW = "ptap 2 " + " 2 ".join(name for name, *_ in STRING) + " 2 ptap"
ROWS = [
    "ptap 1 dnm xnm1 1 ptap 1 xnm2 1 ptap 1 xnmr xnma xsdet 1 ptap 1 xnm3 dnm 1 ptap",
    "tie:198.5",
    "ptap 1 xnm4 1 ptap 1 xnc1 xnc2 1 ptap 1 xncr xn1 xn2 xsinj 1 ptap 1 xnc3 xnc4 1 ptap 1 xm3 xm4 1 ptap 1 xm6 1 ptap",
    "ptap 1 " + " ".join(["dq"] * 8) + " 1 ptap",
    *("ptap 1 dq " + " ".join(line) + " dq 1 ptap" for line in ARRAY),
    "ptap 1 " + " ".join(["dq"] * 8) + " 1 ptap 4 ptap 1 dq xqv2 xqv1 dq 1 ptap",
    STRING_ROW,
    under_taps(STRING_ROW),
    "ntap:vdda 1 dpm xpmva xpmr xpma xpmvb 1 ntap:vdda 1 xpm1 xpm2 xpmvc 1 ntap:vdda 1 xpmd xpmn xpmvd dpm 1 ntap:vdda",
    "ntap:vdda 1 dpc xpcr xpca xpc1 xpc2 xpcd xpcn dpc 1 ntap:vdda 1 xpcv 1 ntap:vdda | "
    "ntap:a4tail 1 dm xm1a xm2a xm2b xm1b dm 1 ntap:a4tail | ntap:vdda 1 xmb xm5 1 ntap:vdda 1 xm7a 1 ntap:vdda 1 xm7b 1 ntap:vdda",
    "ntap:vdda 1 " + " 1 ntap:vdda 1 ".join(f"xsp{n}{half}" for n in (1, 2, 3) for half in "ab") + " 1 ntap:vdda",
    "ntap:vdda 1 " + " 1 ntap:vdda 1 ".join(f"xsp{n}{half}" for n in (4, 5, 6) for half in "ab") + " 1 ntap:vdda",
    "xcc 4 xskick 4 ptap 2 xrz 2 ptap",
]
drawn = draw("bias", DEVICES, ROWS, PORTS, write=False)

# stub the unused trim lines at the top edge and write the GDS
for index, net in enumerate(UNUSED):
    x = drawn.left + 2 * rows.SPINE * (index + 1)
    drawn.cell.shapes(rows.M4).insert(rows.rect(x - 0.15, drawn.height - 1.5, x + 0.15, drawn.height))
    drawn.cell.shapes(rows.LABEL).insert(rows.pya.DText(net, x, drawn.height - 0.3))
os.makedirs("build/layout", exist_ok=True)
rows.layout.write("build/layout/bias.gds")
print(f"bias: {len(UNUSED)} unused trim lines stubbed at the top edge, build/layout/bias.gds")

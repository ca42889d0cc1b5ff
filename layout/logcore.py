# Twilog log core layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rows import draw  # noqa: E402

PORTS = {net: "right" for net in "sum sense vcm vlog ref ib iauxp iauxn up1 up2 up3 dn1b dn2b dn3b dn4b vdda vss".split()}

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
    "xmcd": ("nmosHV", {"w": "0.5u", "l": "20u", "ng": 1}, "cmp cmp vss"),
    "xcm": ("cmim", {"w": "11.5u", "l": "11.5u"}, "cmp a1out"),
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
    **{f"xcs{n}": ("cmim", {"w": "57.7u", "l": "57.7u"}, "sinkgate vss") for n in range(1, 4)},
    "xqda": ("npn13G2", NPN, "rref rref rmid"),
    "xqdb": ("npn13G2", NPN, "rmid rmid vss"),
    "xmra": ("pmosHV", {"w": "2u", "l": "1u", "ng": 1}, "rref ib vdda"),
    "xmrt": ("pmosHV", {"w": "12u", "l": "1u", "ng": 2}, "rtail ib vdda"),
    "xmrd": ("pmosHV", {"w": "2u", "l": "2u", "ng": 1}, "ready rref rtail"),
    "xmrla": ("nmosHV", {"w": "0.5u", "l": "40u", "ng": 1}, "ready vdda rleak"),
    "xmrlb": ("nmosHV", {"w": "0.5u", "l": "40u", "ng": 1}, "rleak vdda vss"),
    "xmip": ("pmosHV", {"w": "1u", "l": "1u", "ng": 1}, "notready ready vdda"),
    "xmin": ("nmosHV", {"w": "1u", "l": "1u", "ng": 1}, "notready ready rdelay"),
    "xmid": ("nmosHV", {"w": "0.5u", "l": "20u", "ng": 1}, "rdelay iauxp vss"),
    "xcn": ("cmim", {"w": "30u", "l": "30u"}, "notready vdda"),
    "xmcpa": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}, "nocore vss rcore"),
    "xmcpb": ("pmosHV", {"w": "0.3u", "l": "20u", "ng": 1}, "rcore vss vdda"),
    "xmcn": ("nmosHV", {"w": "4u", "l": "1u", "ng": 1}, "nocore iauxp vss"),
    "xmps": ("pmosHV", {"w": "2u", "l": "0.5u", "ng": 1}, "sum ready vss"),
    "xmns": ("nmosHV", {"w": "20u", "l": "1u", "ng": 2}, "sum notready ve"),
    "xmnv": ("nmosHV", {"w": "2u", "l": "1u", "ng": 1}, "sum nocore vss"),
    "xmpr": ("pmosHV", {"w": "0.5u", "l": "4u", "ng": 1}, "ref ready vcm"),
}

# list the rows, bottom up
# The 40 um long NMOS (xmln, xmrla, xmrlb) reach over 20 um from their row's end ties, so a tie strip runs under
# each of their rows and keeps every part of their N+ Activ within 20 um of a substrate tie (LU.b).
ROWS = [
    "ptap 1 dq1 " + " ".join(TRANSDIODES) + " dq2 1 xqra xqrb 1 xqda xqdb 1 ptap",
    "ptap 1 xm3 xm4 1 ptap 1 xm6 1 ptap 1 xmov xmo 1 ptap 1 xmfd xmfast 1 ptap 1 xmfth 1 ptap 1 xmg 1 ptap 1 xms xmi xmhn 1 ptap | "
    "ntap:xclamp 1 xmr 1 ntap:xclamp | ntap:vs 1 xmc 1 ntap:vs | ntap:ftail 1 dmf1 xmfba xmfa xmfbb dmf2 1 ntap:ftail",
    "ntap:tail 1 dm1 xm1a xm2a xm2b xm1b dm2 1 ntap:tail | ntap:vdda 1 xmb xm5 1 ntap:vdda 1 xmft 1 ntap:vdda 1 xm7a 1 ntap:vdda 1 xm7b 1 ntap:vdda "
    "1 xmhp 1 ntap:vdda | ntap:vcm 1 xmh 1 ntap:vcm",
    "ptap 2 xre 4 xrz 4 xrsb 2 ptap",
    "ptap 2 xrsu3 2 xrsu2 2 xrsu1 2 xrsd1 2 xrsd2 2 xrsd3 2 xrsd4 2 ptap",
    "ptap 1 xssu3 xssu2 xssu1 xssd0 xssd1 xssd2 xssd3 1 ptap",
    "xcf1 xcf2 xcf3 xcf4",
    "xcc",
    "tie:145.1",
    "ptap 1 xmrep 1 ptap 1 xmkd 1 ptap 1 xmln 1 ptap 1 xmrel xmlim 1 ptap 1 xmtrip 1 ptap 1 xmtl 1 ptap 1 xmsink 1 ptap | ntap:vdda 1 xmpd xmpm 1 ntap:vdda 1 xmlp 1 ntap:vdda | "
    "ntap:vcm 1 xmsat 1 ntap:vcm",
    "xcs1 xcs2 xcs3",
    "tie:170.8",
    "ptap 1 xmrla 1 ptap 1 xmrlb 1 ptap 1 xmin xmid 1 ptap 1 xmcn 1 ptap 1 xmns 1 ptap 1 xmnv 1 ptap 1 xmcd 1 ptap",
    "ntap:vdda 1 xmra xmrt xmrd 1 ntap:vdda 1 xmip 1 ntap:vdda 1 xmcpa 1 ntap:vdda 1 xmcpb 1 ntap:vdda 1 xmps xmpr 1 ntap:vdda | "
    "xcn xcm",
]

draw("logcore", DEVICES, ROWS, PORTS)

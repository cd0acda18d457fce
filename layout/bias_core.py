# ---------------------------------------------------------------------
# bias_core.py  drawn bias core, written with klayout.db
# ---------------------------------------------------------------------

"""Writes build/gds/bias_core.gds.

Usage: python3 layout/bias_core.py [OUTPUT]

Every block is drawn by its own function from a table that follows its
netlist in ip/.
"""

import sys
from pathlib import Path

from devices import (Row, assemble, dummy, fets, mims, namer, res_generic_nd,
                     resistors, tap_column, write_gds)

PORTS = ["VDD", "VSS", "PD", "VCTRL", "IREF", "VP", "VOFF", "IBIAS"]


# =========================== exp_gen =================================

EXP_PAIR = [
    dummy("nfet_01v8", 30, 2, 2),
    ("MA1", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    ("MB1", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MB2", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MA2", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    ("MA3", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    ("MB3", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MB4", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MA4", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    ("MA5", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    ("MB5", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MB6", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MA6", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    ("MA7", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    ("MB7", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MB8", "nfet_01v8", "DB", "G2", "S", 60, 2, 4),
    ("MA8", "nfet_01v8", "DA", "G1", "S", 60, 2, 4),
    dummy("nfet_01v8", 30, 2, 2),
]

EXP_CASCODE = [
    ("MC1", "nfet_01v8_lvt", "D1", "D1", "DA", 30, 1, 2),
    ("MC2", "nfet_01v8_lvt", "D2", "D1", "DB", 30, 1, 2),
]

EXP_TAIL = [
    ("MT", "nfet_01v8", "S",  "D1", "VSS", 2,   2,   1),
    ("MQ", "nfet_01v8", "D1", "PD", "VSS", 0.5, 0.5, 1),
]
EXP_TAIL_CAP = [("XCD", "D1", "VSS", 32, 32)]

EXP_R2 = [
    ("XR2A1", "IMAIN", "RA", 1, 48.84),
    ("XR2A2", "RA",    "CT", 1, 48.84),
    ("XR2B1", "IREP",  "RB", 1, 48.84),
    ("XR2B2", "RB",    "CT", 1, 48.84),
]
EXP_R2_ORDER = ["XR2A1", "XR2B1", "XR2B2", "XR2A2"]
EXP_R2_DIODE = [("MCT", "nfet_01v8", "CT", "CT", "VSS", 10, 1, 1)]


def exp_gen(rows):
    pair = namer("xexp.xpair", {"G1": "IREP", "G2": "IMAIN", "S": "xexp.S",
                                "D1": "IP", "D2": "IEXP"})
    tail = namer("xexp.xtail", {"D1": "IP", "S": "xexp.S", "PD": "PD"})
    r2 = namer("xexp.xr2", {"IMAIN": "IMAIN", "IREP": "IREP"})

    # cascodes turn their drains up so that DA and DB stay below
    fets(rows["pair"], EXP_PAIR, pair)
    fets(rows["exp"], EXP_CASCODE, pair, up=("MC1", "MC2"))
    fets(rows["exp"], EXP_TAIL, tail)
    fets(rows["exp"], EXP_R2_DIODE, r2)

    # R2 segments A B B A between substrate taps, joined at the top
    passive = rows["passive"]
    segments = {device: (a, b, w, l) for device, a, b, w, l in EXP_R2}
    joins = {a for a, b, w, l in segments.values()} & {b for a, b, w, l in segments.values()}
    height = max(l for a, b, w, l in segments.values()) + 1.03
    passive.skip(1.0)
    passive.place(tap_column, height)
    for device in EXP_R2_ORDER:
        a, b, w, l = segments[device]
        top, bottom = (a, b) if a in joins else (b, a)
        passive.place(res_generic_nd, w, l, r2(top), r2(bottom))
    passive.place(tap_column, height)
    mims(passive, EXP_TAIL_CAP, tail)


# =========================== vi_stage ================================

VI_AMP_P = [
    ("MT1", "pfet_01v8_lvt", "TAIL", "VBP", "VDD",  4,  4, 1),
    ("MT2", "pfet_01v8_lvt", "TAIL", "VBP", "VDD",  4,  4, 1),
    ("MP1", "pfet_01v8_lvt", "N0",   "INN", "TAIL", 20, 2, 1),
    ("MP2", "pfet_01v8_lvt", "N1",   "INP", "TAIL", 20, 2, 1),
    ("ML1", "pfet_01v8_lvt", "OUT",  "VBP", "VDD",  4,  4, 1),
    ("ML2", "pfet_01v8_lvt", "OUT",  "VBP", "VDD",  4,  4, 1),
]
VI_AMP_N = [
    ("MN1", "nfet_01v8_lvt", "N0",  "N0", "VSS", 4,   2,   1),
    ("MN2", "nfet_01v8_lvt", "N1",  "N0", "VSS", 4,   2,   1),
    ("MN3", "nfet_01v8_lvt", "OUT", "N1", "VSS", 8,   2,   1),
    ("MQ1", "nfet_01v8",     "N1",  "PD", "VSS", 0.5, 0.5, 1),
    ("MQ2", "nfet_01v8",     "OUT", "PD", "VSS", 0.5, 0.5, 1),
]
VI_AMP_RZ = [("XRZ", "OUT", "ZC", 1, 60)]
VI_AMP_CC = [("XCC", "ZC", "N1", 17, 17)]

VI_CELL_DIVIDER = [
    ("XRD1", "VIN",  "RD12", 0.5, 150),
    ("XRD2", "RD12", "TAP",  0.5, 150),
    ("XRD3", "TAP",  "FOOT", 0.5, 150),
]
VI_CELL_R1 = [("XR1", "X", "VSS", 1, 150)]
VI_CELL_N = [
    ("MF", "nfet_01v8", "D",    "GATE", "X",    10, 1,   1),
    ("MS", "nfet_01v8", "FOOT", "PDB",  "VOFF", 1,  0.5, 1),
]
VI_DECODE_P = [("MIP", "pfet_01v8", "PDB", "PD", "VDD", 1,   0.5, 1)]
VI_DECODE_N = [("MIN", "nfet_01v8", "PDB", "PD", "VSS", 0.5, 0.5, 1)]
VI_CELL_P = [
    ("MD1", "pfet_01v8_lvt", "D",    "D", "VDD", 4, 4, 1),
    ("MD2", "pfet_01v8_lvt", "D",    "D", "VDD", 4, 4, 1),
    ("MD3", "pfet_01v8_lvt", "D",    "D", "VDD", 4, 4, 1),
    ("MD4", "pfet_01v8_lvt", "D",    "D", "VDD", 4, 4, 1),
    ("MO1", "pfet_01v8_lvt", "IOUT", "D", "VDD", 4, 4, 1),
    ("MO2", "pfet_01v8_lvt", "IOUT", "D", "VDD", 4, 4, 1),
    ("MO3", "pfet_01v8_lvt", "IOUT", "D", "VDD", 4, 4, 1),
    ("MO4", "pfet_01v8_lvt", "IOUT", "D", "VDD", 4, 4, 1),
]


def vi_stage(rows):
    decode = namer("xvi", {"PD": "PD"})
    fets(rows["vi_p"], VI_DECODE_P, decode)
    fets(rows["vi_n"], VI_DECODE_N, decode)

    sides = {}
    for side, vin, iout in (("m", "VCTRL", "IMAIN"), ("r", "VP", "IREP")):
        tap, gate, x = f"xvi.TAP{side.upper()}", f"xvi.GATE{side.upper()}", f"xvi.X{side.upper()}"
        cell = namer(f"xvi.xc{side}", {"VIN": vin, "VOFF": "VOFF", "TAP": tap, "PDB": "xvi.PDB",
                                       "GATE": gate, "X": x, "IOUT": iout})
        amp = namer(f"xvi.xa{side}", {"VBP": "VBP", "PD": "PD", "INP": tap,
                                      "INN": x, "OUT": gate})
        sides[side] = (cell, amp)
        fets(rows["vi_p"], VI_AMP_P, amp)
        fets(rows["vi_p"], VI_CELL_P, cell)
        fets(rows["vi_n"], VI_AMP_N, amp)
        fets(rows["vi_n"], VI_CELL_N, cell)

    # dividers and R1 of the two cells interleaved in one bank
    main, replica = sides["m"][0], sides["r"][0]
    bank = [(0.5, 150, "VSS", "VSS")]
    for device, a, b, w, l in VI_CELL_DIVIDER:
        bank += [(w, l, main(a), main(b)), (w, l, replica(a), replica(b))]
    for device, a, b, w, l in VI_CELL_R1:
        bank += [(w, l, "VSS", "VSS"), (w, l, main(a), main(b)),
                 (w, l, replica(a), replica(b)), (w, l, "VSS", "VSS")]
    passive = rows["passive"]
    passive.skip(1.0)
    passive.poly_bank(bank)
    passive.poly_bank([(w, l, sides[side][1](a), sides[side][1](b))
                       for side in ("m", "r") for device, a, b, w, l in VI_AMP_RZ])
    for side in ("m", "r"):
        mims(passive, VI_AMP_CC, sides[side][1])


# =========================== bias_mirrors ============================

BANK_P = [
    ("MIP",   "pfet_01v8",     "PDB",  "PD",  "VDD", 1, 0.5, 1),
    ("MPU",   "pfet_01v8",     "VBP",  "PDB", "VDD", 1, 1,   1),
    ("MD1",   "pfet_01v8_lvt", "VBP",  "VBP", "VDD", 4, 4,   1),
    ("MD2",   "pfet_01v8_lvt", "VBP",  "VBP", "VDD", 4, 4,   1),
    ("MD3",   "pfet_01v8_lvt", "VBP",  "VBP", "VDD", 4, 4,   1),
    ("MD4",   "pfet_01v8_lvt", "VBP",  "VBP", "VDD", 4, 4,   1),
    dummy("pfet_01v8_lvt", 4, 4),
    ("MPA1",  "pfet_01v8_lvt", "IP",   "VBP", "VDD", 4, 4,   1),
    ("MMB1",  "pfet_01v8_lvt", "IMAX", "VBP", "VDD", 4, 4,   1),
    ("MMB2",  "pfet_01v8_lvt", "IMAX", "VBP", "VDD", 4, 4,   1),
    ("MPA2",  "pfet_01v8_lvt", "IP",   "VBP", "VDD", 4, 4,   1),
    ("MPA3",  "pfet_01v8_lvt", "IP",   "VBP", "VDD", 4, 4,   1),
    ("MMB3",  "pfet_01v8_lvt", "IMAX", "VBP", "VDD", 4, 4,   1),
    ("MMB4",  "pfet_01v8_lvt", "IMAX", "VBP", "VDD", 4, 4,   1),
    ("MPA4",  "pfet_01v8_lvt", "IP",   "VBP", "VDD", 4, 4,   1),
    dummy("pfet_01v8_lvt", 4, 4),
    ("MMIN",  "pfet_01v8_lvt", "IMIN", "VBP", "VDD", 4, 4,   1),
]
BANK_N = [
    ("MIN", "nfet_01v8", "PDB",  "PD",   "VSS",  0.5, 0.5, 1),
    ("MR1", "nfet_01v8", "IREF", "IREF", "VSS",  2,   4,   1),
    ("MR2", "nfet_01v8", "IREF", "IREF", "VSS",  2,   4,   1),
    ("MR3", "nfet_01v8", "IREF", "IREF", "VSS",  2,   4,   1),
    ("MR4", "nfet_01v8", "IREF", "IREF", "VSS",  2,   4,   1),
    ("MC1", "nfet_01v8", "FEED", "IREF", "VSS",  2,   4,   1),
    ("MC2", "nfet_01v8", "FEED", "IREF", "VSS",  2,   4,   1),
    ("MC3", "nfet_01v8", "FEED", "IREF", "VSS",  2,   4,   1),
    ("MC4", "nfet_01v8", "FEED", "IREF", "VSS",  2,   4,   1),
    ("MS",  "nfet_01v8", "VBP",  "PDB",  "FEED", 4,   0.5, 1),
]


def bias_mirrors(rows):
    name = namer("xbank", {"PD": "PD", "IREF": "IREF", "VBP": "VBP", "IP": "IP",
                           "IMAX": "IMAX", "IMIN": "IBIAS"})
    fets(rows["bank_p"], BANK_P, name)
    fets(rows["bank_n"], BANK_N, name, up=("MS",))


# =========================== clamp ===================================

CLAMP_P = [
    ("MIP", "pfet_01v8",     "PDB",  "PD",   "VDD", 1,   0.5, 1),
    ("MQP", "pfet_01v8",     "P",    "PDB",  "VDD", 1,   1,   1),
    ("MQS", "pfet_01v8",     "IMAX", "PDB",  "VDD", 1,   1,   1),
    ("ME1", "pfet_01v8_lvt", "IEXP", "IEXP", "VDD", 8,   4,   1),
    ("ME2", "pfet_01v8_lvt", "IEXP", "IEXP", "VDD", 8,   4,   1),
    ("MC1", "pfet_01v8_lvt", "N",    "IEXP", "VDD", 8,   4,   1),
    ("MC2", "pfet_01v8_lvt", "N",    "IEXP", "VDD", 8,   4,   1),
    ("MLN", "pfet_01v8_lvt", "VCN",  "VBP",  "VDD", 4,   4,   1),
    ("MP1", "pfet_01v8_lvt", "P",    "P",    "VDD", 4,   1,   1),
    ("MP2", "pfet_01v8_lvt", "P",    "P",    "VDD", 4,   1,   1),
    ("MP3", "pfet_01v8_lvt", "P",    "P",    "VDD", 4,   1,   1),
    ("MP4", "pfet_01v8_lvt", "P",    "P",    "VDD", 4,   1,   1),
    ("MPO", "pfet_01v8_lvt", "IBIAS", "P",   "VDD", 237.18, 1, 59),
    ("MIM", "pfet_01v8_lvt", "IBIAS", "VBP", "VDD", 2,   4,   1),
]
CLAMP_N = [
    ("MIN",  "nfet_01v8", "PDB",  "PD",  "VSS", 0.5, 0.5, 1),
    ("MB",   "nfet_01v8", "N",    "VB",  "VSS", 4,   0.5, 1),
    ("MCN",  "nfet_01v8", "VCN",  "VCN", "VSS", 0.75, 12, 1),
    ("MO1",  "nfet_01v8", "XO",   "N",   "VSS", 1,   4,   1),
    ("MO2",  "nfet_01v8", "XO",   "N",   "VSS", 1,   4,   1),
    ("MOC",  "nfet_01v8", "N",    "VCN", "XO",  4,   0.5, 1),
    ("MQN",  "nfet_01v8", "N",    "PD",  "XO",  0.5, 0.5, 1),
    ("MS1",  "nfet_01v8", "XS",   "N",   "VSS", 1,   4,   1),
    ("MS2",  "nfet_01v8", "XS",   "N",   "VSS", 1,   4,   1),
    ("MSC",  "nfet_01v8", "IMAX", "VCN", "XS",  4,   0.5, 1),
    ("MG1",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG2",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG3",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG4",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG5",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG6",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG7",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG8",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG9",  "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG10", "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG11", "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG12", "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG13", "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG14", "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG15", "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MG16", "nfet_01v8", "XG",   "N",   "VSS", 1,   4,   1),
    ("MGC",  "nfet_01v8", "P",    "VCN", "XG",  32,  0.5, 1),
]
CLAMP_AMP_P = [("MA", "pfet_01v8_lvt", "VB", "Q", "SA", 4, 4, 1)]
CLAMP_AMP_N = [
    ("MD",  "nfet_01v8", "VB", "VB", "VSS", 4,   0.5, 1),
    ("MQ1", "nfet_01v8", "VB", "PD", "VSS", 0.5, 0.5, 1),
]
CLAMP_AMP_RS = [("XRS", "VDD", "SA", 1, 125)]
CLAMP_AMP_CQ = [("XCQ", "Q", "VSS", 8, 8)]


def clamp(rows):
    core = namer("xclmp.xcore", {"PD": "PD", "VBP": "VBP", "IEXP": "IEXP", "IMAX": "IMAX",
                                 "VB": "xclmp.VB", "IBIAS": "IBIAS"})
    amp = namer("xclmp.xamp", {"PD": "PD", "Q": "IMAX", "VB": "xclmp.VB"})
    fets(rows["clamp_p"], CLAMP_P, core)
    fets(rows["clamp_p"], CLAMP_AMP_P, amp)
    fets(rows["clamp_n"], CLAMP_N, core)
    fets(rows["clamp_n"], CLAMP_AMP_N, amp)
    passive = rows["passive"]
    passive.skip(1.0)
    resistors(passive, CLAMP_AMP_RS, amp)
    mims(passive, CLAMP_AMP_CQ, amp)


# =========================== core ====================================

ROWS = [
    ("clamp_n", "n"), ("clamp_p", "p"),
    ("bank_n", "n"), ("bank_p", "p"), ("vi_n", "n"), ("vi_p", "p"),
    ("exp", "n"), ("pair", "n"), ("passive", "r"),
]

# least likely to change first
BLOCKS = [exp_gen, vi_stage, bias_mirrors, clamp]


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/bias_core.gds")
    rows = {name: Row(name, kind) for name, kind in ROWS}
    for block in BLOCKS:
        block(rows)
    shapes = assemble([rows[name] for name, kind in ROWS], PORTS)
    box = write_gds(shapes, "bias_core", output)
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

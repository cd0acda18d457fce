# ---------------------------------------------------------------------
# ref.py  drawn bandgap reference, written with klayout.db
# ---------------------------------------------------------------------

"""Writes build/gds/ref.gds.

Usage: python3 layout/ref.py [OUTPUT]

The tables follow ip/ref.spice. Transistors stand in rows as in the bias
core. The resistor segments, the PNP array and the MIM capacitor stand
in passive rows and join their own segments and units locally.
"""

import os
import sys
from pathlib import Path

from devices import (TRACK, TRACK_SPACE, Pin, Row, array, assemble, cut, dummy, fets, mims,
                     namer, res_high_po, snap, write_gds)

PORTS = ["VDD", "VSS", "PD", "VP", "VOFF"]


def top_level(net):
    """Names of a table that is written in the reference's own nets."""
    return net


# =========================== resistor array ==========================

SEGMENT_W = 1.0
SEGMENT_L = 9.45
SEGMENT_PITCH = SEGMENT_W + 0.5
HEAD_END = 0.6     # head metal beyond the poly, as res_high_po draws it
HEAD_METAL = SEGMENT_W - 0.1


def local_tracks(spans):
    """Greedy tracks for joins; spans on one track keep a segment apart."""
    tracks = []
    placed = {}
    for lo, hi in sorted(spans):
        for index, last in enumerate(tracks):
            if lo > last + SEGMENT_PITCH / 2:
                tracks[index] = hi
                placed[(lo, hi)] = index
                break
        else:
            placed[(lo, hi)] = len(tracks)
            tracks.append(hi)
    return placed, len(tracks)


def resistor_array(shapes, x0, order, strings):
    """Equal res_high_po segments side by side, joined into series strings.

    order names the owner of each position ("D" for a dummy). strings
    maps an owner to its first net, last net and the side where the first
    segment starts. Joins run on local metal2 tracks above and below the
    heads, and only the ends of each string leave as pins.
    """
    total = SEGMENT_L + 2 * 2.08
    centres = []
    for position in range(len(order)):
        x = x0 + position * SEGMENT_PITCH
        res_high_po(shapes, x, SEGMENT_W, SEGMENT_L, None, None)
        centres.append(x + SEGMENT_W / 2)
    end = x0 + (len(order) - 1) * SEGMENT_PITCH + SEGMENT_W
    for layer in ("rpm", "psdm", "npc"):
        shapes.box(layer, x0 - 0.3, -0.2, end + 0.3, total + 0.2)

    # walk each string, joining alternately at the top and the bottom
    ends = {"bottom": -HEAD_END, "top": total + HEAD_END}
    other = {"bottom": "top", "top": "bottom"}
    joins = {"bottom": [], "top": []}
    pins = []
    for position, owner in enumerate(order):
        if owner == "D":
            for side in ("bottom", "top"):
                pins.append(Pin("VSS", centres[position], ends[side], side, width=HEAD_METAL))
    for owner, (first, last, side) in strings.items():
        positions = [p for p, o in enumerate(order) if o == owner]
        pins.append(Pin(first, centres[positions[0]], ends[side], side, width=HEAD_METAL))
        for here, there in zip(positions, positions[1:]):
            side = other[side]
            joins[side].append((centres[here], centres[there]))
        side = other[side]
        pins.append(Pin(last, centres[positions[-1]], ends[side], side, width=HEAD_METAL))

    # joins on local tracks
    reach = {"bottom": -HEAD_END, "top": total + HEAD_END}
    for side, spans in joins.items():
        placed, count = local_tracks(spans)
        step = TRACK + TRACK_SPACE
        for (lo, hi), index in placed.items():
            if side == "bottom":
                y = -HEAD_END - TRACK_SPACE - TRACK / 2 - index * step
            else:
                y = total + HEAD_END + TRACK_SPACE + TRACK / 2 + index * step
            for x in (lo, hi):
                shapes.box("met1", x - HEAD_METAL / 2, ends[side], x + HEAD_METAL / 2, y)
                cut(shapes, "via1", x, y, 0.15)
                shapes.box("met1", x - HEAD_METAL / 2, y - 0.25, x + HEAD_METAL / 2, y + 0.25)
            shapes.box("met2", lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)
        depth = count * step + 0.3
        reach[side] = ends[side] - depth if side == "bottom" else ends[side] + depth
    return end - x0, reach["top"], pins, reach["bottom"]


def place_resistors(row, order, strings):
    width, height, pins, bottom = resistor_array(row.shapes, row.x, order, strings)
    row.pins += pins
    row.height = max(row.height, height)
    row.bottom = min(row.bottom, bottom)
    row.x += width + row.gap


def alternate(first, second, count):
    """count segments of first and second in turn, beginning with first."""
    return [first if index % 2 == 0 else second for index in range(count)]


# R1A and R1B alternate through two rows, 51 A and 50 B in the lower and
# 52 A and 49 B in the upper, whose two extra A stand at its ends. Each
# string crosses from one row to the other through the spine.
R1_LOWER = ["D"] + alternate("R1A", "R1B", 101) + ["D"]
R1_UPPER = ["D", "R1A+"] + alternate("R1A+", "R1B+", 99) + ["R1A+", "D"]

# R0 in the middle, R_O and R_B in halves about it
CORE_RESISTORS = (["D"] + ["RB"] * 10 + ["RO"] * 15 + ["R0"] * 15 + ["RO"] * 14 + ["RB"] * 10
                  + ["D"])


def resistors(rows):
    lower = {"R1A": ("na", "xcore.r1a_mid", "bottom"),
             "R1B": ("nb", "xcore.r1b_mid", "bottom")}
    upper = {"R1A+": ("xcore.r1a_mid", "VSS", "bottom"),
             "R1B+": ("xcore.r1b_mid", "VSS", "bottom")}
    core = {"RB": ("xfol.nrb", "VSS", "bottom"),
            "RO": ("VP", "VSS", "bottom"),
            "R0": ("nb", "xcore.ne2", "bottom")}
    place_resistors(rows["r1_lower"], R1_LOWER, lower)
    place_resistors(rows["r1_upper"], R1_UPPER, upper)
    place_resistors(rows["passive"], CORE_RESISTORS, core)


# =========================== PNP array ===============================

PNP_CELL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_GDS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
           / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp" / f"{PNP_CELL}.gds")
PNP_SIZE = 6.7
PNP_PITCH = 7.1                          # the cells' outer PSDM keeps 0.38 um apart
EMITTER = (1.825, 4.875)                 # metal1 square of the emitter
BASE_RING = (0.945, 1.305)               # li, inner side of the cell
COLLECTOR_RING = (0.13, 0.625)           # li, outer side of the cell
PNP_COUNT = 5


def pnp_array(shapes, x0, centre_net, outer_net, ground="VSS"):
    """5 by 5 PNP cells, the centre one apart; bases and collectors grounded."""
    span = (PNP_COUNT - 1) * PNP_PITCH + PNP_SIZE
    middle = PNP_COUNT // 2
    for column in range(PNP_COUNT):
        for row in range(PNP_COUNT):
            shapes.cell(PNP_GDS, PNP_CELL, x0 + column * PNP_PITCH, row * PNP_PITCH)
    pins = []

    # ground stripes on metal1 over the rings between columns
    edges = [x0 + column * PNP_PITCH for column in range(PNP_COUNT)]
    stripes = [(edges[0] + COLLECTOR_RING[0], edges[0] + BASE_RING[1])]
    for left, right in zip(edges, edges[1:]):
        stripes.append((left + PNP_SIZE - BASE_RING[1], right + BASE_RING[1]))
    stripes.append((edges[-1] + PNP_SIZE - BASE_RING[1], edges[-1] + PNP_SIZE - COLLECTOR_RING[0]))
    rings = []
    for edge in edges:
        for lo, hi in (COLLECTOR_RING, BASE_RING):
            rings += [snap(edge + (lo + hi) / 2), snap(edge + PNP_SIZE - (lo + hi) / 2)]
    for lo, hi in stripes:
        shapes.box("met1", lo, -0.6, hi, span)
        for x in rings:
            if lo < x < hi:
                for row in range(PNP_COUNT):
                    base = row * PNP_PITCH
                    for y in array(base + 1.6, base + PNP_SIZE - 1.6, 0.17, 0.5):
                        cut(shapes, "mcon", x, y, 0.17)
        pins.append(Pin(ground, snap((lo + hi) / 2), -0.6, "bottom", width=1.0))

    # emitters: one metal2 strip a row, the centre unit left out
    low, high = EMITTER
    for row in range(PNP_COUNT):
        y0 = row * PNP_PITCH
        for column in range(PNP_COUNT):
            x = edges[column]
            for cx in array(x + low + 0.3, x + high - 0.3, 0.15, 0.6):
                for cy in array(y0 + low + 0.3, y0 + high - 0.3, 0.15, 0.6):
                    cut(shapes, "via1", cx, cy, 0.15)
            shapes.box("met2", x + low, y0 + low, x + high, y0 + high)
        parts = [(0, PNP_COUNT - 1)] if row != middle else [(0, middle - 1), (middle + 1, PNP_COUNT - 1)]
        for first, last in parts:
            shapes.box("met2", edges[first] + low, y0 + low + 0.8, edges[last] + high, y0 + high - 0.8)

    # outer units join on two metal3 trunks, which cross every strip
    trunks = [(edges[0] + PNP_SIZE + edges[1]) / 2, (edges[-2] + PNP_SIZE + edges[-1]) / 2]
    for x in trunks:
        shapes.box("met3", x - 0.5, -0.6, x + 0.5, span - 1.0)
        for row in range(PNP_COUNT):
            y = row * PNP_PITCH + (low + high) / 2
            for cy in array(y - 0.6, y + 0.6, 0.2, 0.4):
                cut(shapes, "via2", x, cy, 0.2)
            shapes.box("met2", x - 0.5, y - 0.725, x + 0.5, y + 0.725)
        pins.append(Pin(outer_net, x, -0.6, "bottom", "met3", 1.0))

    # centre emitter leaves upward on metal3
    cx = edges[middle] + (low + high) / 2
    cy = middle * PNP_PITCH + (low + high) / 2
    for x in array(cx - 0.8, cx + 0.8, 0.2, 0.4):
        for y in array(cy - 0.8, cy + 0.8, 0.2, 0.4):
            cut(shapes, "via2", x, y, 0.2)
    shapes.box("met3", cx - 1.0, cy - 1.0, cx + 1.0, cy + 1.0)
    shapes.box("met3", cx - 0.5, cy, cx + 0.5, span + 0.6)
    pins.append(Pin(centre_net, cx, span + 0.6, "top", "met3", 1.0))
    return span, span + 0.6, pins


def bipolar_core(rows):
    passive = rows["passive"]
    passive.skip(2.0)
    passive.place(pnp_array, "na", "xcore.ne2")


# =========================== transistors =============================

# One interleaved bank of the lvt units on PG, common-centroid about MB1
MIRROR_BANK = [
    dummy("pfet_01v8_lvt", 10, 10),
    ("MO1", "pfet_01v8_lvt", "VP",       "pg", "VDD", 10, 10, 1),
    ("MF4", "pfet_01v8_lvt", "xfol.vin", "pg", "VDD", 5,  10, 1),
    ("MC1", "pfet_01v8_lvt", "na",       "pg", "VDD", 10, 10, 1),
    ("MO2", "pfet_01v8_lvt", "VP",       "pg", "VDD", 10, 10, 1),
    ("MB1", "pfet_01v8_lvt", "nbias",    "pg", "VDD", 5,  10, 1),
    ("MO3", "pfet_01v8_lvt", "VP",       "pg", "VDD", 10, 10, 1),
    ("MC2", "pfet_01v8_lvt", "nb",       "pg", "VDD", 10, 10, 1),
    ("MF5", "pfet_01v8_lvt", "ng",       "pg", "VDD", 5,  10, 1),
    ("MO4", "pfet_01v8_lvt", "VP",       "pg", "VDD", 10, 10, 1),
    dummy("pfet_01v8_lvt", 10, 10),
]

AMP_LOAD = [
    ("MP1", "pfet_01v8", "mir", "mir", "VDD", 11.2, 2.8, 1),
    ("MP2", "pfet_01v8", "OUT", "mir", "VDD", 11.2, 2.8, 1),
]

# the pair in halves, A B B A between dummies
AMP_PAIR = [
    dummy("nfet_01v8", 14, 2.8),
    ("MN1", "nfet_01v8", "OUT", "INN", "tail", 14, 2.8, 1),
    ("MN2", "nfet_01v8", "mir", "INP", "tail", 14, 2.8, 1),
    ("MN2", "nfet_01v8", "mir", "INP", "tail", 14, 2.8, 1),
    ("MN1", "nfet_01v8", "OUT", "INN", "tail", 14, 2.8, 1),
    dummy("nfet_01v8", 14, 2.8),
]
AMP_TAIL = [
    ("MT1", "nfet_01v8", "tail",  "NBIAS", "VSS", 8, 2, 1),
    ("MB2", "nfet_01v8", "NBIAS", "NBIAS", "VSS", 8, 2, 1),
    ("MT2", "nfet_01v8", "tail",  "NBIAS", "VSS", 8, 2, 1),
]

CORE_P = [
    ("MPD1", "pfet_01v8", "pdb",  "PD",  "VDD",  1,    0.5, 1),
    ("MPU1", "pfet_01v8", "PG",   "pdb", "VDD",  1,    0.5, 1),
    ("MPU2", "pfet_01v8", "st",   "pdb", "VDD",  1,    0.5, 1),
    ("MS1",  "pfet_01v8", "nsu",  "PD",  "VDD",  1,    0.5, 1),
    ("MS2",  "pfet_01v8", "nsu2", "VSS", "nsu",  0.42, 20,  1),
    ("MS5",  "pfet_01v8", "st",   "VSS", "nsu2", 0.42, 20,  1),
]
CORE_N = [
    ("MPD2", "nfet_01v8", "pdb",   "PD", "VSS", 1, 0.5, 1),
    ("MS3",  "nfet_01v8", "st",    "NA", "VSS", 8, 1,   1),
    ("MS4",  "nfet_01v8", "PG",    "st", "su",  1, 3,   1),
    ("MS6",  "nfet_01v8", "su",    "pdb", "VSS", 1, 0.5, 1),
    ("MPN1", "nfet_01v8", "NBIAS", "PD", "VSS", 1, 0.5, 1),
    ("MPN3", "nfet_01v8", "VP",    "PD", "VSS", 1, 0.5, 1),
]

FOLLOWER_N = [
    ("MF3",  "nfet_01v8", "vin",  "vin",  "nrb",  4, 2,   1),
    ("MF1",  "nfet_01v8", "NG",   "vin",  "VOFF", 4, 2,   1),
    ("MF2",  "nfet_01v8", "VOFF", "GATE", "VSS",  4, 1,   1),
    ("MPN4", "nfet_01v8", "VOFF", "PD",   "VSS",  1, 0.5, 1),
    ("MPN5", "nfet_01v8", "NG",   "PD",   "VSS",  1, 0.5, 1),
    ("MPN6", "nfet_01v8", "vin",  "PD",   "VSS",  1, 0.5, 1),
]
FOLLOWER_CF = [("XCF", "NG", "VSS", 16, 16)]


def amplifier(rows):
    name = namer("xamp", {"INP": "nb", "INN": "na", "OUT": "pg", "NBIAS": "nbias"})

    # MP1 turns its drain up so that mir stays in the upper channel
    fets(rows["amp_p"], AMP_LOAD, name, up=("MP1",))
    fets(rows["n"], AMP_PAIR, name)
    fets(rows["n"], AMP_TAIL, name)


def core(rows):
    name = namer("xcore", {"PD": "PD", "VP": "VP", "PG": "pg", "NA": "na", "NB": "nb",
                           "NBIAS": "nbias"})
    fets(rows["mirror"], MIRROR_BANK, top_level)

    # MS1 and MS5 turn their drains up so that nsu and nsu2 each stay in one channel
    fets(rows["amp_p"], CORE_P, name, up=("MS1", "MS5"))
    fets(rows["n"], CORE_N, name)


def follower(rows):
    name = namer("xfol", {"PD": "PD", "PG": "pg", "VOFF": "VOFF", "NG": "ng", "GATE": "ng"})
    fets(rows["n"], FOLLOWER_N, name)
    rows["passive"].skip(1.0)
    mims(rows["passive"], FOLLOWER_CF, name)


# =========================== reference ===============================

# R0 and R_O between the two rows of R1, so that all three share a centroid
ROWS = [
    ("r1_lower", "r"), ("passive", "r"), ("r1_upper", "r"),
    ("n", "n"), ("amp_p", "p"), ("mirror", "p"),
]

# the passive row holds CF, the core resistors and the PNP array in turn
BLOCKS = [follower, resistors, bipolar_core, amplifier, core]


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/ref.gds")
    rows = {name: Row(name, kind) for name, kind in ROWS}
    for block in BLOCKS:
        block(rows)
    shapes = assemble([rows[name] for name, kind in ROWS], PORTS)
    box = write_gds(shapes, "ref", output)
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

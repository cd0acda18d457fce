# ---------------------------------------------------------------------
# rf_stage.py  drawn RF stage and mirror, written with klayout.db
# ---------------------------------------------------------------------

"""Writes build/gds/rf_stage.gds and prints the source-bus drop.

Usage: python3 layout/rf_stage.py [OUTPUT]
"""

import sys
from pathlib import Path

from devices import (ROOM, SD, SIDE, Row, Shapes, assemble, cap_mim, diffusion_length, fets,
                     mos_strapped,
                     res_generic_po, resistors, snap, tap_bar, via_field, write_gds)

PORTS = ["VDD", "VSS", "PD", "RANGE", "IBIAS", "RFIN", "RFOUT", "LX"]

# kit sheet resistances (ohm/sq) and via resistance (ohm), technology LEF
SHEET = {"met2": 0.125, "met3": 0.047}
VIA2_OHM = 3.41

# currents at IMAX in the high range
I_STAGE = 10e-3
I_REFERENCE = 1.2e-3


# =========================== switches and divider ====================

SWITCH_N = [
    ("MIN",  "nfet_01v8", "RANGEB", "RANGE",  "VSS", 1,  0.5,  1),
    ("MTN",  "nfet_01v8", "VCAS",   "RANGEB", "CGS", 2,  0.15, 1),
    ("MOFF", "nfet_01v8", "CGS",    "RANGE",  "VSS", 1,  0.15, 1),
    ("MDB",  "nfet_01v8", "IBIAS",  "PD",     "VSS", 10, 0.15, 1),
    ("MDC",  "nfet_01v8", "VCAS",   "PD",     "VSS", 2,  0.15, 1),
]
SWITCH_P = [
    ("MIP", "pfet_01v8", "RANGEB", "RANGE", "VDD", 1, 0.5,  1),
    ("MTP", "pfet_01v8", "VCAS",   "RANGE", "CGS", 2, 0.15, 1),
    ("MPD", "pfet_01v8", "TOP",    "PD",    "VDD", 4, 0.35, 1),
]

# The divider's lower resistor is drawn as two straight halves, which LVS
# adds back up. The extra head (590 ohm in the kit's model) lifts VCAS by
# 0.15%.
PASSIVE = [
    ("XRT",  "TOP",   "VCAS", 0.35, 13.3),
    ("XRBA", "VCAS",  "HALF", 0.35, 28.9),
    ("XRBB", "HALF",  "VSS",  0.35, 28.9),
    ("XRB",  "IBIAS", "G",    0.35, 9),
]

# ports on the control rows' spine, and the nets it hands to the core
SPINE_PORTS = ["VDD", "VSS", "PD", "RANGE", "IBIAS"]
CORE_NETS = ["VCAS", "CGS", "G"]


def own(net):
    return net


def control():
    """The rf_mirror's range switch, power-down clamps and divider."""
    rows = [Row("switch_n", "n"), Row("switch_p", "p"), Row("passive", "r")]
    fets(rows[0], SWITCH_N, own)
    fets(rows[1], SWITCH_P, own)
    rows[2].skip(1.0)
    resistors(rows[2], PASSIVE, own)

    # assemble labels every net it is given; the core nets' labels only
    # mark their spine lines and are taken out again
    shapes = assemble(rows, SPINE_PORTS + CORE_NETS)
    spine = {}
    for layer, x, y, text in shapes.labels:
        pin = next(box for box in shapes.boxes
                   if box[0] == "met3pin" and box[1] < x < box[3] and box[2] < y < box[4])
        spine[text] = (x, pin[3] - pin[1], pin[2])
    shapes.labels = [item for item in shapes.labels if item[3] not in CORE_NETS]
    shapes.boxes = [box for box in shapes.boxes if box[0] != "met3pin"
                    or not any(box[1] < spine[net][0] < box[3] for net in CORE_NETS)]
    return shapes, spine


# =========================== RF core =================================

FINGER = 10.0          # common source and cascode
RF_L, RF_NF = 0.18, 75
CASCODE_L, CASCODE_NF = 0.15, 25
UNIT_FINGER = 10.3     # mirror units, 3% wider by design
UNIT_NF = 9            # reference unit fingers
UNIT_CASCODE_NF = 3    # unit cascode fingers
PITCH = 8.4            # mirror unit pitch in both rows
ROW_B = 0.0            # cascode row
ROW_A = 14.5           # common-source row
CORE_X = 2.0

# unit 1, always on, stands next to the common source
BANK = [4, 2, 3, 1]

# metal3 lines across the core (bottom, top)
LINES = {
    "VBN_TOP":    (28.0, 28.6),
    "G":          (29.2, 31.2),
    "VSS":        (31.8, 35.8),
    "VBN_BOTTOM": (-3.7, -3.1),
    "CGS":        (-4.6, -4.0),
    "LX":         (-9.6, -5.6),
    "VCAS":       (-11.2, -10.2),
}
STRIPS = {"bottom": -2.41, "middle": 12.2, "top": 26.9}
TAP = 0.41
CAP_PADS = -12.0       # top of every capacitor's metal3 pad
VSS_BOTTOM = (-51.0, -49.0)


def shift(box, dy):
    x1, y1, x2, y2 = box
    return (x1, y1 + dy, x2, y2 + dy)


def device(top, y, x0, *args, **options):
    shapes = Shapes()
    width, parts = mos_strapped(shapes, x0, "n", *args, **options)
    top.extend(shapes, 0, y)
    return width, {name: shift(box, y) for name, box in parts.items()}


def tie_to_strip(top, plate, strip_y):
    """Dummy plate down or up to a tap strip, on metal2 with vias."""
    x1, y1, x2, y2 = plate
    low, high = strip_y - 0.05, strip_y + TAP + 0.05
    top.box("met2", x1, min(y1, low), x2, max(y2, high))
    via_field(top, "via1", x1, low, x2, high)


def stub(top, x, y, line):
    """Metal2 stub from a metal1 strap or column at y to a metal3 line."""
    low, high = LINES[line]
    top.box("met2", x - 0.3, min(y, low) - 0.25, x + 0.3, max(y, high) + 0.25)
    top.box("met1", x - 0.3, y - 0.25, x + 0.3, y + 0.25)
    via_field(top, "via1", x - 0.3, y - 0.25, x + 0.3, y + 0.25)
    via_field(top, "via2", x - 0.3, low, x + 0.3, high)


def core(top):
    """Both transistor rows, their tap ring and the wiring between them."""
    at = {}

    # reference row: dummies, the unit bank, dummies, common source
    x = CORE_X + 1.0
    width, at["dummy_ref_left"] = device(top, ROW_A, x, UNIT_FINGER, 0.18, 2, "VSS", "VSS", "VSS",
                                         room=(0.5, 0.5))
    bank_x = x + width + 0.5
    unit_room = (PITCH - diffusion_length(UNIT_NF, 0.18)) / 2
    for slot, unit in enumerate(BANK):
        width, at[f"MR{unit}"] = device(top, ROW_A, bank_x + slot * PITCH, UNIT_FINGER, 0.18, UNIT_NF,
                                        f"N{unit}", "VBN", "VSS", room=(unit_room, unit_room))
    x = bank_x + len(BANK) * PITCH + 0.5
    width, at["dummy_ref_right"] = device(top, ROW_A, x, UNIT_FINGER, 0.18, 2, "VSS", "VSS", "VSS",
                                          room=(0.5, 0.5))
    x += width + 1.0
    width, at["dummy_rf_left"] = device(top, ROW_A, x, FINGER, RF_L, 2, "VSS", "VSS", "VSS",
                                        room=(0.5, 0.5))
    x += width + 0.5
    width, at["M1"] = device(top, ROW_A, x, FINGER, RF_L, RF_NF, "X", "G", "VSS", sides=(True, True))
    x += width + 0.5
    width, at["dummy_rf_right"] = device(top, ROW_A, x, FINGER, RF_L, 2, "VSS", "VSS", "VSS",
                                         room=(0.5, 0.5))
    right = x + width + 1.0

    # cascode row, each unit under its reference and the cascode under M1
    cascode_length = diffusion_length(UNIT_CASCODE_NF, 0.15)
    cascode_room = (PITCH - cascode_length) / 2
    width, at["dummy_cas_left"] = device(top, ROW_B, CORE_X + 1.0, UNIT_FINGER, 0.15, 2,
                                         "VSS", "VSS", "VSS", room=(0.5, 0.5))
    for slot, unit in enumerate(BANK):
        gate = "VCAS" if unit == 1 else "CGS"
        room = (cascode_room - 0.3, cascode_room) if unit == 1 else (cascode_room, cascode_room)
        x0 = bank_x + (slot + 0.5) * PITCH - cascode_length / 2 - room[0]
        width, at[f"MC{unit}"] = device(top, ROW_B, x0, UNIT_FINGER, 0.15, UNIT_CASCODE_NF, "VBN", gate, f"N{unit}",
                                        room=room)
    width, at["dummy_cas_right"] = device(top, ROW_B, at["dummy_ref_right"]["diff"][0] - 0.5, UNIT_FINGER,
                                          0.15, 2, "VSS", "VSS", "VSS", room=(0.5, 0.5))
    m1 = at["M1"]["diff"]
    centre = (m1[0] + m1[2]) / 2
    length = diffusion_length(CASCODE_NF, CASCODE_L)
    width, at["M2"] = device(top, ROW_B, centre - length / 2 - ROOM, FINGER, CASCODE_L, CASCODE_NF,
                             "LX", "VCAS", "X", sides=(True, True))

    # tap ring with a strip between the rows
    bottom, top_strip = STRIPS["bottom"], STRIPS["top"] + TAP
    for y in STRIPS.values():
        tap_bar(top, CORE_X, y, right + TAP, y + TAP)
    tap_bar(top, CORE_X, bottom, CORE_X + TAP, top_strip)
    tap_bar(top, right, bottom, right + TAP, top_strip)
    for name in ("dummy_ref_left", "dummy_ref_right", "dummy_rf_left", "dummy_rf_right"):
        tie_to_strip(top, at[name]["plate"], STRIPS["top"])
    for name in ("dummy_cas_left", "dummy_cas_right"):
        tie_to_strip(top, at[name]["plate"], STRIPS["bottom"])

    # unit drains down to their cascodes, and the X node
    for unit in BANK:
        x1, y1, x2, y2 = at[f"MC{unit}"]["source"]
        top.box("met2", x1, y1, x2, at[f"MR{unit}"]["drain"][3])
    x1, y1, x2, y2 = at["M2"]["source"]
    top.box("met2", x1, y1, x2, at["M1"]["drain"][3])

    # one source bus for the reference bank
    first, last = at[f"MR{BANK[0]}"]["source"], at[f"MR{BANK[-1]}"]["source"]
    top.box("met2", first[0], first[1], last[2], first[3])

    # gates: the bank's from above, the cascodes' from below, M1 at both ends
    strap = at[f"MR{BANK[0]}"]["top"]
    stub(top, strap[0] + 0.6, (strap[1] + strap[3]) / 2, "VBN_TOP")
    strap = at[f"MC{BANK[0]}"]["bottom"]
    stub(top, strap[0] + 0.6, (strap[1] + strap[3]) / 2, "CGS")
    strap = at["MC1"]["bottom"]
    stub(top, strap[2] - 0.6, (strap[1] + strap[3]) / 2, "VCAS")
    column = at["M2"]["left"]
    stub(top, column[0] + SIDE / 2, column[1] + 0.5, "VCAS")
    for side in ("left", "right"):
        column = at["M1"][side]
        stub(top, column[0] + SIDE / 2, column[3] - 0.5, "G")

    # cascode drains down to VBN, the stage's drain down to LX
    for unit in BANK:
        x1, y1, x2, y2 = at[f"MC{unit}"]["drain"]
        low, high = LINES["VBN_BOTTOM"]
        top.box("met2", x1, low, x2, y1 + 0.5)
        via_field(top, "via2", x1, low, x2, high)
    x1, y1, x2, y2 = at["M2"]["drain"]
    low, high = LINES["LX"]
    top.box("met2", x1, low, x2, y1)
    via_field(top, "via2", x1, low, x2, high)

    # the stage's source bus drains up to VSS at its centre
    x1, y1, x2, y2 = at["M1"]["source"]
    low, high = LINES["VSS"]
    exit_box = (centre - 4.0, y1, centre + 4.0, high)
    top.box("met2", *exit_box)
    via_field(top, "via2", exit_box[0], low, exit_box[2], high)

    # ring to VSS at its top left corner
    low, high = LINES["VSS"]
    top.box("met2", CORE_X, STRIPS["top"] - 0.05, CORE_X + 1.0, high)
    via_field(top, "via1", CORE_X, STRIPS["top"] - 0.05, CORE_X + 1.0, STRIPS["top"] + TAP + 0.05)
    via_field(top, "via2", CORE_X, low, CORE_X + 1.0, high)

    at["right"] = right + TAP
    at["centre"] = centre
    at["exit"] = exit_box
    return at


# =========================== Kelvin tap and source-bus drop ==========

def source_drop(at, tap_x, stage, reference):
    """Bus potentials of the stage's source stripes, 1-D along the bus.

    Returns the stripe potentials with their currents and the potential
    at tap_x, where the reference current joins the bus. The exit to VSS
    is the zero.
    """
    x1, y1, x2, y2 = at["M1"]["source"]
    ohm_per_um = SHEET["met2"] / (y2 - y1)
    stripes = [(x1 + SD / 2 + 2 * k * (RF_L + SD), stage / RF_NF * (1 if k == 0 else 2))
               for k in range(RF_NF // 2 + 1)]
    loads = stripes + [(tap_x, reference)]
    left, right = at["exit"][0], at["exit"][2]

    def potential(x):
        if left <= x <= right:
            return 0.0
        edge = left if x < left else right
        points = sorted({x, edge} | {p for p, c in loads if min(x, edge) < p < max(x, edge)})
        total = 0.0
        for a, b in zip(points, points[1:]):
            middle = (a + b) / 2
            flow = sum(c for p, c in loads if (p < middle if x < left else p > middle))
            total += ohm_per_um * flow * (b - a)
        return total

    return [(potential(x), c) for x, c in stripes], potential(tap_x)


def cuts(width, height):
    return (int((width - 0.37) / 0.4) + 1) * (int((height - 0.37) / 0.4) + 1)


def tap_wire(at, tap_x):
    """Metal3 and via2 resistance from MR1's source bus to the tap."""
    unit = at["MR1"]["source"]
    height = unit[3] - unit[1] - 0.55
    length = tap_x - (unit[0] + unit[2]) / 2
    return (SHEET["met3"] * length / height
            + VIA2_OHM / cuts(unit[2] - unit[0], height) + VIA2_OHM / cuts(2.0, height))


def offset(at, tap_x, stage, reference):
    """Reference sources against the current-weighted mean of the stripes."""
    values, at_tap = source_drop(at, tap_x, stage, reference)
    mean = sum(v * c for v, c in values) / stage
    return at_tap + reference * tap_wire(at, tap_x) - mean, values, mean


def kelvin(top, at):
    """The bank's sources join the stage's bus where the offset is nil at IMAX."""
    exit_x = at["exit"][0]
    low, high = at["M1"]["source"][0], exit_x
    for _ in range(40):
        middle = (low + high) / 2
        error, values, mean = offset(at, middle, I_STAGE, I_REFERENCE)
        low, high = (middle, high) if error > 0 else (low, middle)
    tap_x = round(low / 0.005) * 0.005

    unit = at["MR1"]["source"]
    y1, y2 = unit[1] + 0.25, unit[3] - 0.3
    top.box("met3", unit[0], y1, tap_x + 1.0, y2)
    via_field(top, "via2", unit[0], y1, unit[2], y2)
    via_field(top, "via2", tap_x - 1.0, y1, tap_x + 1.0, y2)

    # the drop and the offset left at both ranges
    error, values, mean = offset(at, tap_x, I_STAGE, I_REFERENCE)
    low_range, _, _ = offset(at, tap_x, I_STAGE / len(BANK), I_REFERENCE)
    print(f"source bus at 10 mA: far end {max(v for v, c in values) * 1e3:.3f} mV, "
          f"stripe mean {mean * 1e3:.3f} mV above its exit")
    print(f"Kelvin tap {exit_x - tap_x:.2f} um from the exit, tap wire {tap_wire(at, tap_x):.3f} ohm; "
          f"reference sources against the stripe mean {error * 1e6:+.1f} uV at IMAX, "
          f"{low_range * 1e6:+.1f} uV in the low range")


# =========================== capacitors and gate input ===============

# name, top, bottom, w, l (um)
BYPASS = [("XCC", "VCAS", "VSS", 32.0, 32.0)] * 4
TANK = [("XCT", "LX", "VSS", 24.2, 24.2), ("XCM", "LX", "RFOUT", 18.5, 18.5)]
INPUT = ("XCIN", "RFIN", "GA", 44.0, 44.0)
GATE = ("XRG", "GA", "G", 4.0, 1.66)


def capacitor(top, x0, w, l, pad_top):
    """A MIM capacitor whose top pad ends at pad_top; returns its pins."""
    shapes = Shapes()
    width, height, pins = cap_mim(shapes, x0, w, l, "top", "bottom")
    y0 = pad_top - height
    top.extend(shapes, 0, y0)
    return width, {pin.net: (pin.x, pin.y + y0) for pin in pins}


def label(top, text, x1, y1, x2, y2):
    top.box("met3", x1, y1, x2, y2)
    top.box("met3pin", x1, y1, x2, y2)
    top.label("met3txt", (x1 + x2) / 2, (y1 + y2) / 2, text)


def capacitors(top, at):
    ends = {}

    # bypass row under the bank, pads up to VCAS
    x = CORE_X
    low, high = VSS_BOTTOM
    for name, net, ground, w, l in BYPASS:
        width, pins = capacitor(top, x, w, l, CAP_PADS)
        cx, y = pins["top"]
        top.box("met3", cx - 1.0, CAP_PADS - 0.5, cx + 1.0, LINES["VCAS"][0] + 0.5)
        cx, y = pins["bottom"]
        top.box("met3", cx - 1.0, low, cx + 1.0, y + 0.5)
        x += width + 1.5
    ends["VCAS"] = x - 1.5

    # tank capacitor and output match beside it, pads up to LX
    x += 2.0
    width, pins = capacitor(top, x, *TANK[0][3:], CAP_PADS)
    cx, y = pins["top"]
    top.box("met3", cx - 1.0, CAP_PADS - 0.5, cx + 1.0, LINES["LX"][0] + 0.5)
    cx, y = pins["bottom"]
    top.box("met3", cx - 1.0, low, cx + 1.0, y + 0.5)
    ends["VSS_BOTTOM"] = cx + 1.0
    x += width + 1.5
    width, pins = capacitor(top, x, *TANK[1][3:], CAP_PADS)
    cx, y = pins["top"]
    top.box("met3", cx - 1.0, CAP_PADS - 0.5, cx + 1.0, LINES["LX"][0] + 0.5)
    cx, y = pins["bottom"]
    label(top, "RFOUT", cx - 1.0, low, cx + 1.0, y + 0.5)
    ends["LX"] = max(x + width, at["right"]) + 1.0
    return ends


def gate_input(top, at):
    """XRG above the VSS line, XCIN above it with RFIN at the top."""
    name, a, b, w, l = GATE
    x0 = at["centre"] - 14.0
    shapes = Shapes()
    width, height, pins = res_generic_po(shapes, x0, w, l, a, b)
    y0 = LINES["VSS"][1] + 1.2
    top.extend(shapes, 0, y0)
    cx = x0 + w / 2

    # G down across VSS to the gate line
    low, high = LINES["G"]
    top.box("met2", x0, y0 - 0.6, x0 + w, y0)
    top.box("met2", cx - 1.0, low, cx + 1.0, y0)
    via_field(top, "via1", x0, y0 - 0.6, x0 + w, y0 - 0.05)
    via_field(top, "via2", cx - 1.0, low, cx + 1.0, high)

    # GA up into the input capacitor's bottom plate
    head = y0 + height
    name, net, ground, w, l = INPUT
    left = cx - w / 2 - 0.2
    shapes = Shapes()
    width, cap_height, pins = cap_mim(shapes, left, w, l, net, ground)
    cap_y = head + 1.0
    top.extend(shapes, 0, cap_y)
    top.box("met2", cx - 1.0, head - 0.6, cx + 1.0, cap_y)
    top.box("met3", cx - 1.0, head - 0.6, cx + 1.0, cap_y)
    via_field(top, "via1", cx - 1.0, head - 0.6, cx + 1.0, head)
    via_field(top, "via2", cx - 1.0, head - 0.6, cx + 1.0, cap_y)
    pad = cap_y + cap_height
    label(top, "RFIN", cx - 1.0, pad - 1.8, cx + 1.0, pad)
    return left


# =========================== lines and spine =========================

def lines(top, at, ends, spine):
    """Metal3 lines across the core, fed from the spine on metal2."""
    entry = 0.5
    reach = {
        "VBN_TOP":    at[f"MR{BANK[0]}"]["top"][0] + 1.0,
        "G":          at["M1"]["right"][2],
        "VSS":        at["exit"][2],
        "VBN_BOTTOM": at[f"MC{BANK[-1]}"]["drain"][2],
        "CGS":        at[f"MC{BANK[0]}"]["bottom"][0] + 1.0,
        "VCAS":       ends["VCAS"],
    }
    feeds = {"VBN_TOP": "IBIAS", "VBN_BOTTOM": "IBIAS", "G": "G", "VSS": "VSS",
             "CGS": "CGS", "VCAS": "VCAS"}
    lowest = {}
    for line, (low, high) in LINES.items():
        if line == "LX":
            continue
        top.box("met3", entry - 1.2, low, reach[line], high)
        net = feeds[line]
        sx, sw, span = spine[net]
        top.box("met2", sx - sw / 2, low, entry + 1.2, high)
        via_field(top, "via2", entry - 1.2, low, entry + 1.2, high)
        via_field(top, "via2", sx - sw / 2, low, sx + sw / 2, high)
        lowest[net] = min(lowest.get(net, span), low)

    # the VSS line of the capacitors' bottom plates
    low, high = VSS_BOTTOM
    sx, sw, span = spine["VSS"]
    top.box("met3", sx - sw / 2, low, ends["VSS_BOTTOM"], high)
    lowest["VSS"] = min(lowest["VSS"], low)

    # spine lines carried down to their lowest line
    for net, low in lowest.items():
        sx, sw, span = spine[net]
        top.box("met3", sx - sw / 2, low, sx + sw / 2, span)

    # LX from the cascode drain out to the coil, past the tank
    low, high = LINES["LX"]
    start = at["M2"]["drain"][0]
    top.box("met3", start, low, ends["LX"] - 2.0, high)
    label(top, "LX", ends["LX"] - 2.0, low, ends["LX"], high)


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/rf_stage.gds")
    top = Shapes()
    at = core(top)
    kelvin(top, at)
    ends = capacitors(top, at)
    input_left = gate_input(top, at)

    # control rows at the top left, clear of the VSS line and the input
    rows, spine = control()
    lowest = min(min(y1, y2) for layer, x1, y1, x2, y2 in rows.boxes)
    widest = max(max(x1, x2) for layer, x1, y1, x2, y2 in rows.boxes)
    if widest > input_left - 1.0:
        raise SystemExit(f"control rows reach {widest:.1f} um, past the input capacitor at {input_left:.1f} um")
    dy = snap(LINES["VSS"][1] + 1.5 - lowest)
    top.extend(rows, 0, dy)
    spine = {net: (x, width, span + dy) for net, (x, width, span) in spine.items()}
    lines(top, at, ends, spine)

    box = write_gds(top, "rf_stage", output)
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

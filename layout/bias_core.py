# ---------------------------------------------------------------------
# bias_core.py  drawn bias core, written with klayout.db
# ---------------------------------------------------------------------

"""Writes build/gds/bias_core.gds.

Usage: python3 layout/bias_core.py [OUTPUT]

Every block is drawn by its own function from a table that follows its
netlist in ip/. Devices stand in rows. Each row has a routing channel
below and above it, with one metal2 track for each net that reaches the
channel. Drains, sources, gates and resistor heads rise on metal1 to
their track, and nets that reach more than one channel, or leave the
core, join on a metal3 spine at the left edge, where the ports are
labelled.
"""

import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

# =========================== layers ==================================

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "npc":     (95, 20),
    "rpm":     (86, 20),
    "polyres": (66, 13),
    "diffres": (65, 13),
    "capm":    (89, 44),
    "met3txt": (70, 5),
    "met3pin": (70, 16),
}

SUPPLIES = ("VDD", "VSS")
PORTS = ["VDD", "VSS", "PD", "VCTRL", "IREF", "VP", "VOFF", "IBIAS"]


def snap(value):
    return round(value / GRID) * GRID


class Shapes:
    """Boxes in um, kept apart until a row knows where it stands."""

    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def extend(self, other, dx=0.0, dy=0.0):
        for layer, x1, y1, x2, y2 in other.boxes:
            self.boxes.append((layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy))
        for layer, x, y, text in other.labels:
            self.labels.append((layer, x + dx, y + dy, text))


class Pin:
    """A terminal wire that leaves its device at its top or bottom edge."""

    def __init__(self, net, x, y, side, layer="met1", width=0.29):
        self.net, self.x, self.y, self.side = net, x, y, side
        self.layer, self.width = layer, width


def array(start, stop, size, pitch):
    """Centres of as many cuts of a size as fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [first + i * pitch for i in range(count)]


def cut(shapes, layer, cx, cy, size):
    shapes.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# =========================== devices =================================

SD = 0.46          # source and drain stripe
GATE_ROOM = 0.80   # gate contact column left of the diffusion
BAR_GAP = 0.30     # diffusion to gate bar
BAR = 0.33         # gate bar height
METAL = 0.29       # metal1 stripe width


def mos(shapes, x0, kind, w, l, nf, d, g, s, lvt=False, gate="top", flip=False):
    """One transistor of nf fingers, each w wide. Returns width and pins."""
    length = nf * l + (nf + 1) * SD
    dx = x0 + GATE_ROOM
    shapes.box("diff", dx, 0, dx + length, w)
    shapes.box("nsdm" if kind == "n" else "psdm", dx - 0.125, -0.125, dx + length + 0.125, w + 0.125)
    if lvt:
        shapes.box("lvtn", dx - 0.18, -0.18, dx + length + 0.18, w + 0.18)

    # fingers and gate bar
    ybar = w + BAR_GAP
    centres = []
    for i in range(nf):
        gx = dx + SD + i * (l + SD)
        shapes.box("poly", gx, -0.15, gx + l, ybar + BAR)
        centres.append(gx + l / 2)
    bar_left = min(dx + SD, centres[0] - 0.165)
    bar_right = max(dx + length - SD, centres[-1] + 0.165)
    shapes.box("poly", bar_left, ybar, bar_right, ybar + BAR)
    for cx in centres:
        cut(shapes, "licon", cx, ybar + BAR / 2, 0.17)
    gmx = dx - 0.45
    shapes.box("li", gmx - 0.165, ybar, bar_right - 0.0, ybar + BAR)
    shapes.box("npc", bar_left - 0.1, ybar - 0.02, bar_right + 0.1, ybar + BAR + 0.02)
    cut(shapes, "mcon", gmx, ybar + BAR / 2, 0.17)
    shapes.box("met1", gmx - METAL / 2, ybar + BAR / 2 - 0.145, gmx + METAL / 2, ybar + BAR / 2 + 0.145)

    top = ybar + BAR + 0.30
    bottom = -0.50
    pins = []

    # source and drain stripes
    licons = array(0.06, w - 0.06, 0.17, 0.34)
    mcons = array(0.06, w - 0.06, 0.17, 0.36)
    for i in range(nf + 1):
        cx = dx + SD / 2 + i * (l + SD)
        for cy in licons:
            cut(shapes, "licon", cx, cy, 0.17)
        shapes.box("li", cx - 0.115, min(licons[0], mcons[0]) - 0.165,
                   cx + 0.115, max(licons[-1], mcons[-1]) + 0.165)
        for cy in mcons:
            cut(shapes, "mcon", cx, cy, 0.17)
        net = s if i % 2 == 0 else d
        up = (i % 2 == 0) != flip
        if up:
            shapes.box("met1", cx - METAL / 2, mcons[0] - 0.145, cx + METAL / 2, top)
            pins.append(Pin(net, cx, top, "top"))
        else:
            shapes.box("met1", cx - METAL / 2, bottom, cx + METAL / 2, mcons[-1] + 0.145)
            pins.append(Pin(net, cx, bottom, "bottom"))

    # gate column
    yc = ybar + BAR / 2
    if gate == "top":
        shapes.box("met1", gmx - METAL / 2, yc - 0.145, gmx + METAL / 2, top)
        pins.append(Pin(g, gmx, top, "top"))
    else:
        shapes.box("met1", gmx - METAL / 2, bottom, gmx + METAL / 2, yc + 0.145)
        pins.append(Pin(g, gmx, bottom, "bottom"))
    return dx + length + 0.20 - x0, top, pins


def res_high_po(shapes, x0, w, l, a, b):
    """P+ poly resistor standing upright, head a at the top."""
    head = 2.08
    cx = x0 + w / 2
    total = l + 2 * head
    shapes.box("poly", x0, 0, x0 + w, total)
    shapes.box("polyres", x0, head, x0 + w, head + l)
    metal = max(METAL, w - 0.1)
    pins = []
    for net, side in ((b, "bottom"), (a, "top")):
        if side == "bottom":
            shapes.box("licon", cx - 0.095, 0.08, cx + 0.095, head)
            lo, hi = 0, head + 0.08
        else:
            shapes.box("licon", cx - 0.095, head + l, cx + 0.095, total - 0.08)
            lo, hi = head + l - 0.08, total
        shapes.box("li", x0, lo, x0 + w, hi)
        for cy in array(lo + 0.05, hi - 0.05, 0.17, 0.36):
            cut(shapes, "mcon", cx, cy, 0.17)
        if side == "bottom":
            shapes.box("met1", cx - metal / 2, -0.6, cx + metal / 2, hi - 0.03)
            pins.append(Pin(net, cx, -0.6, "bottom", width=metal))
        else:
            shapes.box("met1", cx - metal / 2, lo + 0.03, cx + metal / 2, total + 0.6)
            pins.append(Pin(net, cx, total + 0.6, "top", width=metal))
    return w, total + 0.6, pins


def res_generic_nd(shapes, x0, w, l, a, b):
    """N+ diffusion resistor standing upright, head a at the top."""
    head = 0.515
    cx = x0 + w / 2
    total = l + 2 * head
    shapes.box("diff", x0, 0, x0 + w, total)
    shapes.box("nsdm", x0 - 0.125, -0.125, x0 + w + 0.125, total + 0.125)
    shapes.box("diffres", x0, head, x0 + w, head + l)
    pins = []
    for net, side in ((b, "bottom"), (a, "top")):
        yc = head - 0.37 if side == "bottom" else head + l + 0.37
        for x in array(x0 + 0.06, x0 + w - 0.06, 0.17, 0.34):
            cut(shapes, "licon", x, yc, 0.17)
        shapes.box("li", x0, yc - 0.165, x0 + w, yc + 0.165)
        for x in array(x0 + 0.06, x0 + w - 0.06, 0.17, 0.36):
            cut(shapes, "mcon", x, yc, 0.17)
        if side == "bottom":
            shapes.box("met1", x0, -0.6, x0 + w, yc + 0.145)
            pins.append(Pin(net, cx, -0.6, "bottom", width=w))
        else:
            shapes.box("met1", x0, yc - 0.145, x0 + w, total + 0.6)
            pins.append(Pin(net, cx, total + 0.6, "top", width=w))
    return w, total + 0.6, pins


def tap_column(shapes, x0, height, net="VSS"):
    """Upright substrate tap beside a diffusion resistor."""
    shapes.box("tap", x0, 0, x0 + 0.41, height)
    shapes.box("psdm", x0 - 0.125, -0.125, x0 + 0.535, height + 0.125)
    for y in array(0.12, height - 0.12, 0.17, 0.5):
        cut(shapes, "licon", x0 + 0.205, y, 0.17)
    shapes.box("li", x0 + 0.04, 0.0, x0 + 0.37, height)
    for y in array(0.12, height - 0.12, 0.17, 2.0):
        cut(shapes, "mcon", x0 + 0.205, y, 0.17)
    shapes.box("met1", x0 + 0.06, -0.6, x0 + 0.35, height)
    return 0.41, height, [Pin(net, x0 + 0.205, -0.6, "bottom")]


def cap_mim(shapes, x0, w, l, top, bottom):
    """MIM capacitor on metal3; the top plate leaves upward on metal4."""
    plate = 0.20
    shapes.box("met3", x0, 0, x0 + w + 2 * plate, l + 2 * plate)
    shapes.box("capm", x0 + plate, plate, x0 + plate + w, plate + l)
    shapes.box("met4", x0 + plate + 0.2, plate + 0.2, x0 + plate + w - 0.2, plate + l - 0.2)
    for x in array(x0 + plate + 0.4, x0 + plate + w - 0.4, 0.2, 1.0):
        for y in array(plate + 0.4, plate + l - 0.4, 0.2, 1.0):
            cut(shapes, "via3", x, y, 0.2)

    # top plate lead, metal4 over the plate's edge down to a metal3 pad
    cx = x0 + plate + w / 2
    lead = 1.0
    pad = l + 2 * plate + 1.4
    shapes.box("met4", cx - lead, plate + l - 0.5, cx + lead, pad + 1.2)
    for x in array(cx - lead + 0.1, cx + lead - 0.1, 0.2, 0.4):
        for y in array(pad + 0.1, pad + 1.1, 0.2, 0.4):
            cut(shapes, "via3", x, y, 0.2)
    shapes.box("met3", cx - lead, pad, cx + lead, pad + 1.8)
    shapes.box("met3", cx - lead, -0.6, cx + lead, 0.2)
    pins = [Pin(top, cx, pad + 1.8, "top", "met3", 2 * lead),
            Pin(bottom, cx, -0.6, "bottom", "met3", 2 * lead)]
    return w + 2 * plate, pad + 1.8, pins


# =========================== rows ====================================

TRACK = 0.34       # signal track width on metal2
POWER = 1.00       # supply track width
TRACK_SPACE = 0.46
SPINE_PITCH = 1.40
TALL = 12.0        # rows taller than this get a second tap strip


class Row:
    """Devices side by side, with a tap strip and two routing channels."""

    def __init__(self, name, kind):
        self.name, self.kind = name, kind
        self.shapes = Shapes()
        self.pins = []
        self.x = 0.0
        self.height = 0.0
        self.bottom = -0.6
        self.gap = 0.6 if kind in "np" else 1.0

    def place(self, draw, *args, **options):
        width, height, pins = draw(self.shapes, self.x, *args, **options)
        self.pins += pins
        self.height = max(self.height, height)
        self.x += width + self.gap

    def poly_bank(self, items):
        """res_high_po bodies side by side under one implant."""
        start = self.x
        gap, self.gap = self.gap, 0.5
        tallest = 0.0
        for w, l, a, b in items:
            self.place(res_high_po, w, l, a, b)
            tallest = max(tallest, l + 4.16)
        self.gap = gap
        end = self.x - 0.5
        for layer in ("rpm", "psdm", "npc"):
            self.shapes.box(layer, start - 0.3, -0.2, end + 0.3, tallest + 0.2)
        self.x = end + gap + 0.6

    def skip(self, space):
        self.x += space

    @property
    def width(self):
        return self.x - self.gap

    def channel_nets(self, side):
        nets = []
        for pin in self.pins:
            if pin.side == side and pin.net not in nets:
                nets.append(pin.net)
        supply = {"n": "VSS", "p": "VDD"}.get(self.kind)
        if side == "bottom" and supply and supply not in nets:
            nets.append(supply)
        return nets


def track_width(net):
    return POWER if net in SUPPLIES else TRACK


def channel(nets, start):
    """Track centres of a channel that begins at y = start."""
    centres = {}
    y = start + TRACK_SPACE
    for net in nets:
        width = track_width(net)
        centres[net] = y + width / 2
        y += width + TRACK_SPACE
    return centres, y


def via_stack(shapes, layer, x, y, width):
    """Via from a vertical pin wire on layer onto the metal2 track at y."""
    if layer == "met1":
        cut(shapes, "via1", x, y, 0.15)
        shapes.box("met1", x - width / 2, y - 0.25, x + width / 2, y + 0.25)
    else:
        cut(shapes, "via2", x, y, 0.2)
        shapes.box("met3", x - width / 2, y - 0.3, x + width / 2, y + 0.3)


def tap_strip(shapes, kind, x1, x2, y, net_y):
    """Substrate or well tap along the row, joined to its supply track."""
    shapes.box("tap", x1, y, x2, y + 0.41)
    shapes.box("psdm" if kind == "n" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    for x in array(x1 + 0.12, x2 - 0.12, 0.17, 0.5):
        cut(shapes, "licon", x, y + 0.205, 0.17)
    shapes.box("li", x1, y + 0.04, x2, y + 0.37)
    stub = x1 + 0.3
    cut(shapes, "mcon", stub, y + 0.205, 0.17)
    shapes.box("met1", stub - METAL / 2, net_y, stub + METAL / 2, y + 0.35)
    cut(shapes, "via1", stub, net_y, 0.15)
    shapes.box("met1", stub - METAL / 2, net_y - 0.25, stub + METAL / 2, net_y + 0.25)


def assemble(rows, x_spine_right=-3.0, x_rows=2.0):
    """Stacks the rows, draws channels, taps and the spine."""

    # spine, supplies and ports outermost
    top = Shapes()
    seen = {}
    for row in rows:
        for side in ("bottom", "top"):
            for net in row.channel_nets(side):
                seen.setdefault(net, set()).add((row.name, side))
    spine_nets = [net for net in seen if len(seen[net]) > 1 or net in PORTS]
    spine_nets = sorted(spine_nets, key=lambda net: (net not in SUPPLIES, net not in PORTS, net))
    spine_x = {}
    x = x_spine_right
    for net in reversed(spine_nets):
        width = 2.0 if net in SUPPLIES else 0.6
        spine_x[net] = (x - width / 2, width)
        x -= max(SPINE_PITCH, width + 0.8)
    spine_span = {}

    y = 0.0
    for row in rows:
        bottom_nets = row.channel_nets("bottom")
        top_nets = row.channel_nets("top")
        bottom_centres, y_after = channel(bottom_nets, y)
        tap_y = y_after + 0.2
        base = tap_y + 0.41 + 1.2 - row.bottom if row.kind in "np" else y_after + 0.4 - row.bottom
        top_start = base + row.height
        upper_tap = row.kind in "np" and row.height > TALL
        if upper_tap:
            upper_y = top_start + 0.6
            top_start = upper_y + 0.41 + 0.3
        top_centres, y_end = channel(top_nets, top_start)

        # devices and taps
        top.extend(row.shapes, x_rows, base)
        if row.kind in "np":
            supply = "VSS" if row.kind == "n" else "VDD"
            tap_strip(top, row.kind, x_rows - 1.4, x_rows + row.width, tap_y, bottom_centres[supply])
            if upper_tap:
                tap_strip(top, row.kind, x_rows - 1.4, x_rows + row.width, upper_y, bottom_centres[supply])
        if row.kind == "p":
            top.box("nwell", x_rows - 1.8, tap_y - 0.4, x_rows + row.width + 0.6, top_start - 0.2 + 0.4 * upper_tap)

        # pins down or up to their tracks
        reach = {}
        for pin in row.pins:
            centres = bottom_centres if pin.side == "bottom" else top_centres
            ty = centres[pin.net]
            px = x_rows + pin.x
            py = base + pin.y
            top.box(pin.layer, px - pin.width / 2, min(py, ty), px + pin.width / 2, max(py, ty))
            via_stack(top, pin.layer, px, ty, pin.width)
            key = (pin.side, pin.net)
            lo, hi = reach.get(key, (px, px))
            reach[key] = (min(lo, px), max(hi, px))
        tap_key = ("bottom", {"n": "VSS", "p": "VDD"}.get(row.kind))
        if row.kind in "np":
            stub = x_rows - 1.4 + 0.3
            lo, hi = reach.get(tap_key, (stub, stub))
            reach[tap_key] = (min(lo, stub), max(hi, stub))

        # tracks
        for side, centres in (("bottom", bottom_centres), ("top", top_centres)):
            for net, ty in centres.items():
                lo, hi = reach[(side, net)]
                if net in spine_x:
                    sx, sw = spine_x[net]
                    lo = min(lo, sx)
                    cut(top, "via2", sx, ty, 0.2)
                    a, b = spine_span.get(net, (ty, ty))
                    spine_span[net] = (min(a, ty), max(b, ty))
                half = track_width(net) / 2
                top.box("met2", lo - 0.3, ty - half, hi + 0.3, ty + half)
        y = y_end + 1.0

    # spine and port labels
    for net, (sx, sw) in spine_x.items():
        a, b = spine_span[net]
        top.box("met3", sx - sw / 2, a - 0.5, sx + sw / 2, b + 0.5)
        if net in PORTS:
            top.label("met3txt", sx, (a + b) / 2, net)
            top.box("met3pin", sx - sw / 2, a - 0.5, sx + sw / 2, b + 0.5)
    return top


def write_gds(shapes, name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = {key: layout.layer(*value) for key, value in LAYERS.items()}
    regions = {}
    for layer, x1, y1, x2, y2 in shapes.boxes:
        box = db.Box(round(snap(x1) * 1000), round(snap(y1) * 1000), round(snap(x2) * 1000), round(snap(y2) * 1000))
        regions.setdefault(layer, db.Region()).insert(box)
    for layer, region in regions.items():
        cell.shapes(index[layer]).insert(region.merged())
    for layer, x, y, text in shapes.labels:
        cell.shapes(index[layer]).insert(db.Text(text, db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell.dbbox()


# =========================== placement helpers =======================

FINGER_MAX = 15.0  # longer fingers are split, which LVS merges back


def namer(prefix, ports):
    """Maps a block's own net names onto the core's."""
    def name(local):
        if local in ports:
            return ports[local]
        if local in SUPPLIES:
            return local
        return f"{prefix}.{local}"
    return name


def fets(row, table, name, up=()):
    """Places the transistors of a table; names in up turn their drain up."""
    for device, model, d, g, s, w, l, nf in table:
        split = max(1, -int(-(w / nf) // FINGER_MAX))
        fingers = nf * split
        kind = model[0]
        flip = device in up
        nd, ng, ns = name(d), name(g), name(s)
        down_net = ns if flip else nd
        gate = "bottom" if ng == down_net else "top"
        row.place(mos, kind, w / fingers, l, fingers, nd, ng, ns,
                  lvt=model.endswith("_lvt"), gate=gate, flip=flip)


def resistors(row, table, name):
    """A bank of res_high_po in table order."""
    row.poly_bank([(w, l, name(a), name(b)) for device, a, b, w, l in table])


def mims(row, table, name):
    for device, top, bottom, w, l in table:
        row.skip(1.0)
        row.place(cap_mim, w, l, name(top), name(bottom))
        row.skip(1.0)


def dummy(model, w, l, nf=1):
    supply = "VSS" if model.startswith("n") else "VDD"
    return ("DUMMY", model, supply, supply, supply, w, l, nf)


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
    ("XR2A1", "IMAIN", "RA", 1, 44.4),
    ("XR2A2", "RA",    "CT", 1, 44.4),
    ("XR2B1", "IREP",  "RB", 1, 44.4),
    ("XR2B2", "RB",    "CT", 1, 44.4),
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
    ("XRD3", "TAP",  "VOFF", 0.5, 150),
]
VI_CELL_R1 = [("XR1", "X", "VSS", 1, 150)]
VI_CELL_N = [("MF", "nfet_01v8", "D", "GATE", "X", 10, 1, 1)]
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
    sides = {}
    for side, vin, iout in (("m", "VCTRL", "IMAIN"), ("r", "VP", "IREP")):
        tap, gate, x = f"xvi.TAP{side.upper()}", f"xvi.GATE{side.upper()}", f"xvi.X{side.upper()}"
        cell = namer(f"xvi.xc{side}", {"VIN": vin, "VOFF": "VOFF", "TAP": tap,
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
    ("MPO", "pfet_01v8_lvt", "IBIAS", "P",    "VDD", 158.1, 1, 39),
]
CLAMP_N = [
    ("MIN", "nfet_01v8", "PDB",  "PD",  "VSS", 0.5, 0.5, 1),
    ("MB",  "nfet_01v8", "N",    "VB",  "VSS", 4,   0.5, 1),
    ("MCN", "nfet_01v8", "VCN",  "VCN", "VSS", 1,   12,  1),
    ("MO1", "nfet_01v8", "XO",   "N",   "VSS", 2,   2,   1),
    ("MO2", "nfet_01v8", "XO",   "N",   "VSS", 2,   2,   1),
    ("MOC", "nfet_01v8", "N",    "VCN", "XO",  4,   0.5, 1),
    ("MQN", "nfet_01v8", "N",    "PD",  "XO",  0.5, 0.5, 1),
    ("MS1", "nfet_01v8", "XS",   "N",   "VSS", 2,   2,   1),
    ("MS2", "nfet_01v8", "XS",   "N",   "VSS", 2,   2,   1),
    ("MSC", "nfet_01v8", "IMAX", "VCN", "XS",  4,   0.5, 1),
    ("MG1", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MG2", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MG3", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MG4", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MG5", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MG6", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MG7", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MG8", "nfet_01v8", "XG",   "N",   "VSS", 2,   2,   1),
    ("MGC", "nfet_01v8", "P",    "VCN", "XG",  16,  0.5, 1),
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
    shapes = assemble([rows[name] for name, kind in ROWS])
    box = write_gds(shapes, "bias_core", output)
    print(f"wrote {output}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()

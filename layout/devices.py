# ---------------------------------------------------------------------
# devices.py  device and assembly functions for the layout scripts
# ---------------------------------------------------------------------

"""Devices, rows, channels and the spine, shared by the block scripts.

Devices stand in rows. Each row has a routing channel below and above
it, with one metal2 track for each net that reaches the channel. Drains,
sources, gates and resistor heads rise on metal1 to their track, and
nets that reach more than one channel, or leave the block, join on a
metal3 spine at the left edge, where the ports are labelled.
"""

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


def snap(value):
    return round(value / GRID) * GRID


class Shapes:
    """Boxes in um, kept apart until a row knows where it stands."""

    def __init__(self):
        self.boxes = []
        self.labels = []
        self.cells = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, x, y, text):
        self.labels.append((layer, x, y, text))

    def cell(self, source, name, x, y):
        """An instance of a fixed cell read from a GDS file, origin at x, y."""
        self.cells.append((source, name, x, y))

    def extend(self, other, dx=0.0, dy=0.0):
        for layer, x1, y1, x2, y2 in other.boxes:
            self.boxes.append((layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy))
        for layer, x, y, text in other.labels:
            self.labels.append((layer, x + dx, y + dy, text))
        for source, name, x, y in other.cells:
            self.cells.append((source, name, x + dx, y + dy))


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


def diffusion_length(nf, l):
    """Length of the diffusion of nf gates of length l with their stripes."""
    return nf * l + (nf + 1) * SD


def mos(shapes, x0, kind, w, l, nf, d, g, s, lvt=False, gate="top", flip=False):
    """One transistor of nf fingers, each w wide. Returns width and pins."""
    length = diffusion_length(nf, l)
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


def assemble(rows, ports, x_spine_right=-3.0, x_rows=2.0):
    """Stacks the rows, draws channels, taps and the spine; labels the ports."""

    # spine, supplies and ports outermost
    top = Shapes()
    seen = {}
    for row in rows:
        for side in ("bottom", "top"):
            for net in row.channel_nets(side):
                seen.setdefault(net, set()).add((row.name, side))
    spine_nets = [net for net in seen if len(seen[net]) > 1 or net in ports]
    spine_nets = sorted(spine_nets, key=lambda net: (net not in SUPPLIES, net not in ports, net))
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
        if net in ports:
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

    # fixed cells, copied once each from their own GDS
    fixed = {}
    for source, name, x, y in shapes.cells:
        if name not in fixed:
            library = db.Layout()
            library.read(str(source))
            fixed[name] = layout.create_cell(name)
            fixed[name].copy_tree(library.cell(name))
        place = db.Trans(round(snap(x) * 1000), round(snap(y) * 1000))
        cell.insert(db.CellInstArray(fixed[name].cell_index(), place))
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


# =========================== large-current parts =====================

STRAP = 1.00       # metal1 gate strap over each bar of a strapped device
SIDE = 0.60        # metal1 column joining the two gate straps
ROOM = 1.50        # room for a side column and its metal2 stub

# cut size, pitch and the enclosure kept by the metals above and below
VIAS = {
    "mcon": (0.17, 0.36, 0.06),
    "via1": (0.15, 0.32, 0.085),
    "via2": (0.20, 0.40, 0.085),
    "via3": (0.20, 0.40, 0.09),
}


def via_field(shapes, layer, x1, y1, x2, y2):
    """Fills a rectangle with cuts; the caller draws the metals."""
    size, pitch, margin = VIAS[layer]
    for x in array(min(x1, x2) + margin, max(x1, x2) - margin, size, pitch):
        for y in array(min(y1, y2) + margin, max(y1, y2) - margin, size, pitch):
            cut(shapes, layer, snap(x), snap(y), size)


def mos_strapped(shapes, x0, kind, w, l, nf, d, g, s, room=(ROOM, ROOM), sides=(False, False)):
    """Transistor for large currents, its diffusion from y = 0 to w.

    Every finger is contacted at both ends and both gate bars are strapped
    on metal1, joined by side columns where asked. Sources rise to a metal2
    bus over the upper half of the fingers and drains to one over the lower
    half. A dummy (d, g and s alike) gets one plate over the whole device,
    straps included. Returns the width and a dict of boxes: diff, source,
    drain or plate, top and bottom (the straps), left and right (the side
    columns).
    """
    left, right = room
    length = diffusion_length(nf, l)
    dx = x0 + left
    end = dx + length + right
    shapes.box("diff", dx, 0, dx + length, w)
    shapes.box("nsdm" if kind == "n" else "psdm", dx - 0.125, -0.125, dx + length + 0.125, w + 0.125)

    # fingers between two contacted bars
    bars = (-BAR_GAP - BAR, w + BAR_GAP)
    centres = []
    for i in range(nf):
        gx = dx + SD + i * (l + SD)
        shapes.box("poly", gx, bars[0], gx + l, bars[1] + BAR)
        centres.append(gx + l / 2)
    bar_left = min(dx + SD, centres[0] - 0.165)
    bar_right = max(dx + length - SD, centres[-1] + 0.165)
    for yb in bars:
        shapes.box("poly", bar_left, yb, bar_right, yb + BAR)
        shapes.box("li", bar_left, yb, bar_right, yb + BAR)
        shapes.box("npc", bar_left - 0.1, yb - 0.02, bar_right + 0.1, yb + BAR + 0.02)
        for cx in centres:
            cut(shapes, "licon", snap(cx), snap(yb + BAR / 2), 0.17)
            cut(shapes, "mcon", snap(cx), snap(yb + BAR / 2), 0.17)
    parts = {
        "diff": (dx, 0, dx + length, w),
        "top": (x0, bars[1], end, bars[1] + STRAP),
        "bottom": (x0, bars[0] + BAR - STRAP, end, bars[0] + BAR),
    }
    shapes.box("met1", *parts["top"])
    shapes.box("met1", *parts["bottom"])
    for name, on, x in (("left", sides[0], x0), ("right", sides[1], end - SIDE)):
        if on:
            parts[name] = (x, parts["bottom"][1], x + SIDE, parts["top"][3])
            shapes.box("met1", *parts[name])

    # source and drain stripes, each with its vias to one bus
    licons = array(0.06, w - 0.06, 0.17, 0.34)
    mcons = array(0.06, w - 0.06, 0.17, 0.36)
    low, high = mcons[0] - 0.145, mcons[-1] + 0.145
    middle = w / 2
    dummy = d == g == s
    for i in range(nf + 1):
        cx = dx + SD / 2 + i * (l + SD)
        for cy in licons:
            cut(shapes, "licon", snap(cx), snap(cy), 0.17)
        shapes.box("li", cx - 0.115, min(licons[0], mcons[0]) - 0.165,
                   cx + 0.115, max(licons[-1], mcons[-1]) + 0.165)
        for cy in mcons:
            cut(shapes, "mcon", snap(cx), snap(cy), 0.17)
        shapes.box("met1", cx - METAL / 2, low, cx + METAL / 2, high)
        if dummy:
            span = (low, high)
        elif i % 2 == 0:
            span = (middle + 0.2, high)
        else:
            span = (low, middle - 0.2)
        for cy in array(span[0] + 0.085, span[1] - 0.085, 0.15, 0.32):
            cut(shapes, "via1", snap(cx), snap(cy), 0.15)

    # buses, kept off the straps, or one plate tied to them
    if dummy:
        parts["plate"] = (dx, parts["bottom"][1], dx + length, parts["top"][3])
        shapes.box("met2", *parts["plate"])
        for strap in (parts["top"], parts["bottom"]):
            for cx in centres:
                cut(shapes, "via1", snap(cx), snap((strap[1] + strap[3]) / 2), 0.15)
    else:
        parts["source"] = (dx, middle + 0.2, dx + length, w)
        parts["drain"] = (dx, 0, dx + length, middle - 0.2)
        shapes.box("met2", *parts["source"])
        shapes.box("met2", *parts["drain"])
    return end - x0, parts


def tap_bar(shapes, x1, y1, x2, y2):
    """Substrate tap, lying or upright, under metal1 along its length."""
    shapes.box("tap", x1, y1, x2, y2)
    shapes.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    shapes.box("li", x1, y1, x2, y2)
    shapes.box("met1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    lying = x2 - x1 > y2 - y1
    # the ends stay free of cuts, where bars cross in a ring
    if lying:
        xs, ys = array(x1 + 0.6, x2 - 0.6, 0.17, 0.5), [(y1 + y2) / 2]
    else:
        xs, ys = [(x1 + x2) / 2], array(y1 + 0.6, y2 - 0.6, 0.17, 0.5)
    for x in xs:
        for y in ys:
            cut(shapes, "licon", snap(x), snap(y), 0.17)
            cut(shapes, "mcon", snap(x), snap(y), 0.17)


def res_generic_po(shapes, x0, w, l, a, b):
    """N+ poly resistor standing upright, head a at the top."""
    head = 0.70
    cx = x0 + w / 2
    total = l + 2 * head
    shapes.box("poly", x0, 0, x0 + w, total)
    shapes.box("polyres", x0, head, x0 + w, head + l)
    pins = []
    for net, side in ((b, "bottom"), (a, "top")):
        yc = head - 0.35 if side == "bottom" else head + l + 0.35
        for x in array(x0 + 0.08, x0 + w - 0.08, 0.17, 0.34):
            cut(shapes, "licon", snap(x), snap(yc), 0.17)
        shapes.box("li", x0, yc - 0.165, x0 + w, yc + 0.165)
        shapes.box("npc", x0 - 0.1, yc - 0.185, x0 + w + 0.1, yc + 0.185)
        for x in array(x0 + 0.06, x0 + w - 0.06, 0.17, 0.36):
            cut(shapes, "mcon", snap(x), snap(yc), 0.17)
        if side == "bottom":
            shapes.box("met1", x0, -0.6, x0 + w, yc + 0.145)
            pins.append(Pin(net, cx, -0.6, "bottom", width=w))
        else:
            shapes.box("met1", x0, yc - 0.145, x0 + w, total + 0.6)
            pins.append(Pin(net, cx, total + 0.6, "top", width=w))
    return w, total + 0.6, pins

"""Device drawing on SKY130 with klayout.db: MOSFET rows, taps, vias, MIM capacitors and poly resistors.

Lengths are in um. Each function draws into a Drawing and returns the places a script routes to.
"""

import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "boundary": (235, 4),
}
PURPOSE_PIN, PURPOSE_LABEL = 16, 5

# cut size, cut spacing, enclosure by the lower layer (all sides, one direction), by the upper layer (same)
CUTS = {
    "mcon": ("li", "m1", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via1": ("m1", "m2", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": ("m2", "m3", 0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": ("m3", "m4", 0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    "via4": ("m4", "m5", 0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
CUT_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
MIN_WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}

LICON, LICON_SPACE = 0.17, 0.17
CONTACTED = 0.29  # source or drain length with one licon column and its gate spacing
GATE_EXTENSION = 0.155  # keeps the poly licons 0.235 from p+ diffusion
IMPLANT_ENCLOSURE = 0.125
LVTN_ENCLOSURE = 0.18
NWELL_ENCLOSURE = 0.18


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        key = (number, purpose if purpose is not None else datatype)
        if key not in self._index:
            self._index[key] = self.layout.layer(*key)
        return self._index[key]

    def box(self, name, x0, y0, x1, y1, purpose=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layer(name, purpose)).insert(db.DBox(x0, y0, x1, y1))
        return x0, y0, x1, y1

    def pin(self, name, net, x0, y0, x1, y1):
        """A port: metal, its pin shape and its label."""
        self.box(name, x0, y0, x1, y1)
        self.box(name, x0, y0, x1, y1, PURPOSE_PIN)
        text = db.DText(net, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        self.cell.shapes(self.layer(name, PURPOSE_LABEL)).insert(text)

    def bbox(self):
        box = self.cell.dbbox()
        return box.left, box.bottom, box.right, box.top

    def write(self, path):
        x0, y0, x1, y1 = self.bbox()
        self.box("boundary", x0, y0, x1, y1)
        self.layout.write(str(path))


def cut_array(drawing, cut, x0, y0, x1, y1):
    """As many cuts of one kind as fit in the rectangle, centred; returns their count."""
    _, _, size, space, _, _ = CUTS[cut] if cut in CUTS else (None, None, LICON, LICON_SPACE, None, None)
    columns = max(int((x1 - x0 - size + 1e-6) // (size + space)) + 1, 0)
    rows = max(int((y1 - y0 - size + 1e-6) // (size + space)) + 1, 0)
    if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
        raise ValueError(f"{cut}: no room in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    left = snap(x0 + (x1 - x0 - columns * size - (columns - 1) * space) / 2)
    bottom = snap(y0 + (y1 - y0 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            drawing.box(cut, x, y, x + size, y + size)
    return columns * rows


def via(drawing, lower, upper, x0, y0, x1, y1):
    """Every cut and landing between two layers of the stack over a rectangle that both layers cover.

    The rectangle is grown where a landing needs more than it, so it can be the size of the wire."""
    start, stop = STACK.index(lower), STACK.index(upper)
    for level in range(start, stop):
        cut = CUT_ABOVE[STACK[level]]
        below, above, size, _, enclose_below, enclose_above = CUTS[cut]
        margin = max(enclose_below[1], enclose_above[1])
        grow_x = max(0.0, (size + 2 * margin - (x1 - x0)) / 2)
        grow_y = max(0.0, (size + 2 * margin - (y1 - y0)) / 2)
        bx0, by0, bx1, by1 = x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y
        for name in (below, above):
            width = MIN_WIDTH[name]
            drawing.box(name, bx0 - max(0, (width - (bx1 - bx0)) / 2), by0 - max(0, (width - (by1 - by0)) / 2),
                        bx1 + max(0, (width - (bx1 - bx0)) / 2), by1 + max(0, (width - (by1 - by0)) / 2))
        cut_array(drawing, cut, bx0 + margin, by0 + margin, bx1 - margin, by1 - margin)


def _gate_bar(drawing, first, last, bar0):
    """The contacted poly bar over first..last with its bottom at bar0; returns its m1."""
    bar = 2 * 0.08 + LICON
    # a bar over one short finger is widened to hold its licon, and its li and m1 to their minimum areas
    poly_grow = max(0.0, (bar - (last - first)) / 2)
    metal_grow = max(0.0, (0.37 - (last - first)) / 2)
    drawing.box("poly", first - poly_grow, bar0, last + poly_grow, bar0 + bar)
    licon_y = bar0 + 0.08
    drawing.box("npc", first - poly_grow - 0.02, licon_y - 0.1, last + poly_grow + 0.02, licon_y + LICON + 0.1)
    cut_array(drawing, "licon", first - poly_grow + 0.08, licon_y, last + poly_grow - 0.08, licon_y + LICON)
    drawing.box("li", first - metal_grow, licon_y, last + metal_grow, licon_y + LICON)
    gate_m1 = drawing.box("m1", first - metal_grow, licon_y - 0.03, last + metal_grow, licon_y + LICON + 0.03)
    cut_array(drawing, "mcon", first - poly_grow + 0.06, licon_y, last + poly_grow - 0.06, licon_y + LICON)
    return gate_m1


class Mos:
    """Terminal places of a drawn MOSFET row: strips[i] is the (x0, y0, x1, y1) of the m1 on the i-th source or
    drain, from the left; even strips are one terminal and odd strips the other. gate is the m1 gate bar."""

    def __init__(self, strips, gate, diff):
        self.strips, self.gate, self.diff = strips, gate, diff

    def terminal(self, parity):
        return self.strips[parity::2]


def row_length(fingers, l):
    """Diffusion length of a row of fingers with a contacted strip at each end and between every two."""
    return fingers * l + (fingers + 1) * CONTACTED


def mos(drawing, x, y, w, l, fingers, kind="n", lvt=False, gate_side="top"):
    """A row of gate fingers on one diffusion, lower left corner of the diffusion at (x, y). w is per finger.

    Implants and lvtn are drawn; the well and the taps belong to the script, because neighbours share them."""
    length = row_length(fingers, l)
    diff = drawing.box("diff", x, y, x + length, y + w)
    drawing.box("nsdm" if kind == "n" else "psdm", x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
                x + length + IMPLANT_ENCLOSURE, y + w + IMPLANT_ENCLOSURE)

    # gates joined by a contacted poly bar on one side
    bar = 2 * 0.08 + LICON
    if gate_side == "top":
        bar0 = y + w + GATE_EXTENSION
        far = y - GATE_EXTENSION
    else:
        bar0 = y - GATE_EXTENSION - bar
        far = y + w + GATE_EXTENSION
    first = x + CONTACTED
    last = x + length - CONTACTED
    for finger in range(fingers):
        gx = first + finger * (l + CONTACTED)
        drawing.box("poly", gx, far, gx + l, bar0 if gate_side == "top" else bar0 + bar)
    gate_m1 = _gate_bar(drawing, first, last, bar0)

    if lvt:
        drawing.box("lvtn", first - LVTN_ENCLOSURE, y - LVTN_ENCLOSURE, last + LVTN_ENCLOSURE, y + w + LVTN_ENCLOSURE)

    # source and drain strips
    strips = []
    for strip in range(fingers + 1):
        sx = x + strip * (l + CONTACTED)
        centre = sx + CONTACTED / 2
        cut_array(drawing, "licon", centre - LICON / 2, y + 0.1, centre + LICON / 2, y + w - 0.1)
        drawing.box("li", centre - LICON / 2, y + 0.02, centre + LICON / 2, y + w - 0.02)
        cut_array(drawing, "mcon", centre - LICON / 2, y + 0.08, centre + LICON / 2, y + w - 0.08)
        strips.append(drawing.box("m1", centre - 0.13, y + 0.02, centre + 0.13, y + w - 0.02))
    return Mos(strips, gate_m1, diff)


def mos_split(drawing, x, y, w, l, gates, kind="n", lvt=False, bare=False):
    """A row like mos whose fingers need not share one gate: gates names each finger from the left, "t" for a bar
    above the diffusion, "b" for a bar below it and "d" for a dummy with a contact of its own above it.

    Returns a Mos whose gate is the top bar's m1 (None without "t"), with lower for the bottom bar's m1 and pads
    for the li of each dummy contact. The dummies' contacts are left for the script to tie. A bare row keeps its
    sources and drains on li, which are then its strips, for a script that puts m1 only where it connects."""
    fingers = len(gates)
    length = row_length(fingers, l)
    diff = drawing.box("diff", x, y, x + length, y + w)
    drawing.box("nsdm" if kind == "n" else "psdm", x - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
                x + length + IMPLANT_ENCLOSURE, y + w + IMPLANT_ENCLOSURE)

    # each bar clears the ends of the fingers that do not reach it by the poly spacing
    bar = 2 * 0.08 + LICON
    top0 = y + w + GATE_EXTENSION + (0.21 if "b" in gates else 0)
    bottom0 = y - GATE_EXTENSION - bar - (0.21 if set(gates) - {"b"} else 0)
    places = [x + CONTACTED + finger * (l + CONTACTED) for finger in range(fingers)]
    for gx, side in zip(places, gates):
        if side == "b":
            drawing.box("poly", gx, bottom0, gx + l, y + w + GATE_EXTENSION)
        else:
            drawing.box("poly", gx, y - GATE_EXTENSION, gx + l, top0 + (bar if side == "t" else 0))
    bars = {}
    for side, bar0 in (("t", top0), ("b", bottom0)):
        spots = [gx for gx, name in zip(places, gates) if name == side]
        bars[side] = _gate_bar(drawing, spots[0], spots[-1] + l, bar0) if spots else None

    pads = []
    for gx, side in zip(places, gates):
        if side != "d":
            continue
        centre = gx + l / 2
        half = max(l, bar) / 2
        drawing.box("poly", centre - half, top0, centre + half, top0 + bar)
        drawing.box("npc", centre - LICON / 2 - 0.1, top0 - 0.02, centre + LICON / 2 + 0.1, top0 + bar + 0.02)
        drawing.box("licon", centre - LICON / 2, top0 + 0.08, centre + LICON / 2, top0 + 0.08 + LICON)
        pads.append(drawing.box("li", centre - LICON / 2, top0, centre + LICON / 2, top0 + bar))
    if pads:
        # one npc over the top bar and the dummy contacts, which sit closer than the npc spacing
        spots = [gx for gx, name in zip(places, gates) if name in "td"]
        drawing.box("npc", spots[0] + l / 2 - max(l, bar) / 2 - 0.02, top0 - 0.02,
                    spots[-1] + l / 2 + max(l, bar) / 2 + 0.02, top0 + bar + 0.02)

    if lvt:
        drawing.box("lvtn", places[0] - LVTN_ENCLOSURE, y - LVTN_ENCLOSURE, places[-1] + l + LVTN_ENCLOSURE,
                    y + w + LVTN_ENCLOSURE)

    strips = []
    for strip in range(fingers + 1):
        centre = x + strip * (l + CONTACTED) + CONTACTED / 2
        cut_array(drawing, "licon", centre - LICON / 2, y + 0.1, centre + LICON / 2, y + w - 0.1)
        li = drawing.box("li", centre - LICON / 2, y + 0.02, centre + LICON / 2, y + w - 0.02)
        if bare:
            strips.append(li)
            continue
        cut_array(drawing, "mcon", centre - LICON / 2, y + 0.08, centre + LICON / 2, y + w - 0.08)
        strips.append(drawing.box("m1", centre - 0.13, y + 0.02, centre + 0.13, y + w - 0.02))
    row = Mos(strips, bars["t"], diff)
    row.lower, row.pads = bars["b"], pads
    return row


def tap(drawing, x0, y0, x1, y1, kind="p"):
    """A substrate (p) or well (n) tap contacted to m1 over its whole length; returns the m1 rectangle."""
    drawing.box("tap", x0, y0, x1, y1)
    drawing.box("psdm" if kind == "p" else "nsdm", x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE,
                x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        cut_array(drawing, "licon", x0 + 0.12, y0, x1 - 0.12, y1)
        drawing.box("li", x0 + 0.04, y0, x1 - 0.04, y1)
        cut_array(drawing, "mcon", x0 + 0.12, y0, x1 - 0.12, y1)
        return drawing.box("m1", x0 + 0.06, y0 - 0.03, x1 - 0.06, y1 + 0.03)
    cut_array(drawing, "licon", x0, y0 + 0.12, x1, y1 - 0.12)
    drawing.box("li", x0, y0 + 0.04, x1, y1 - 0.04)
    cut_array(drawing, "mcon", x0, y0 + 0.12, x1, y1 - 0.12)
    return drawing.box("m1", x0 - 0.03, y0 + 0.06, x1 + 0.03, y1 - 0.06)


def tap_ring(drawing, x0, y0, x1, y1, kind="p", width=0.29):
    """A closed tap ring whose outer edge is the rectangle; returns the four m1 sides."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0 + width, x0 + width, y1 - width),
             (x1 - width, y0 + width, x1, y1 - width)]
    for side in sides:
        tap(drawing, *side, kind)
    # li and m1 closed at the corners
    m1 = []
    for sx0, sy0, sx1, sy1, gx, gy in [(x0, y0, x1, y0 + width, 0, 0.03), (x0, y1 - width, x1, y1, 0, 0.03),
                                       (x0, y0, x0 + width, y1, 0.03, 0), (x1 - width, y0, x1, y1, 0.03, 0)]:
        drawing.box("li", sx0, sy0, sx1, sy1)
        m1.append(drawing.box("m1", sx0 - 0.03, sy0 - 0.03, sx1 + 0.03, sy1 + 0.03))
    return m1


def nwell(drawing, x0, y0, x1, y1):
    return drawing.box("nwell", x0, y0, x1, y1)


def mim(drawing, x, y, w, l):
    """cap_mim_m3_1 of w x l with its top plate at (x, y): bottom plate on m3 around it, top plate on m4.

    Returns (bottom m3, top m4) rectangles."""
    bottom = drawing.box("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    drawing.box("capm", x, y, x + w, y + l)
    cut_array(drawing, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    top = drawing.box("m4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
    return bottom, top


HEAD = 2.08


def poly_resistor(drawing, x, y, w, l):
    """res_high_po of body w x l, running up from (x, y); the p+ implant, marker and contact heads are drawn.

    Returns the m1 rectangles of the bottom and top heads."""
    drawing.box("poly", x, y, x + w, y + l + 2 * HEAD)
    drawing.box("polyres", x, y + HEAD, x + w, y + HEAD + l)
    drawing.box("rpm", x - 0.2, y - 0.2, x + w + 0.2, y + l + 2 * HEAD + 0.2)
    drawing.box("psdm", x - 0.2, y - 0.2, x + w + 0.2, y + l + 2 * HEAD + 0.2)
    drawing.box("npc", x - 0.095, y - 0.095, x + w + 0.095, y + l + 2 * HEAD + 0.095)
    heads = []
    for head0 in (y, y + HEAD + l):
        cut_array(drawing, "licon", x + 0.08, head0 + 0.08, x + w - 0.08, head0 + HEAD - 0.16)
        drawing.box("li", x, head0, x + w, head0 + HEAD - 0.08)
        cut_array(drawing, "mcon", x + 0.08, head0 + 0.1, x + w - 0.08, head0 + HEAD - 0.18)
        heads.append(drawing.box("m1", x + 0.05, head0 + 0.03, x + w - 0.05, head0 + HEAD - 0.11))
    return heads


def fingers_for(width, per_finger_max):
    return max(1, math.ceil(width / per_finger_max - 1e-9))

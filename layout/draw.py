# ============================================================================
# draw.py    shapes, vias, MOS fingers, rings and MIM squares on SKY130 layers
# ============================================================================
# Shared by the block scripts in this folder. Each script calls begin() with
# its cell's name, draws in um, and calls write() with the GDS path.

import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "res": (66, 13),
    "capm": (89, 44), "met2_pin": (69, 16), "met2_label": (69, 5),
    "met3_pin": (70, 16), "met3_label": (70, 5), "met4_pin": (71, 16), "met4_label": (71, 5),
    "hvi": (75, 20), "hvntm": (125, 20), "lvid": (81, 60),
}

SD = 0.45          # source/drain strip between fingers
TRACK = 0.7        # metal 2 track pitch
STUB = 0.26        # metal 1 stub width

layout = db.Layout()
layout.dbu = 0.001
top = None


def begin(name):
    """Start the one cell that the script draws."""
    global top
    top = layout.create_cell(name)
    return top


def write(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(value * 200) / 200


# ----------------------------------------------------------------------------
# Vias and wires
# ----------------------------------------------------------------------------

def via1(x, y):
    square("via", x, y, 0.15)
    square("met1", x, y, 0.32)
    square("met2", x, y, 0.32)


def via2(x, y):
    square("via2", x, y, 0.2)
    square("met2", x, y, 0.37)
    square("met3", x, y, 0.4)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.4)
    square("met4", x, y, 0.4)


def track(y, x1, x2):
    box("met2", x1 - 0.16, y - 0.15, x2 + 0.16, y + 0.15)


def riser(x, y1, y2):
    box("met3", x - 0.2, y1 - 0.2, x + 0.2, y2 + 0.2)


def tapped_riser(x, *taps):
    """A metal-3 riser through every tap, with a via2 down at each."""
    riser(x, min(taps), max(taps))
    for y in taps:
        via2(x, y)


def stub(x, y_from, target):
    y_to, with_via = target
    box("met1", x - STUB / 2, y_from, x + STUB / 2, y_to)
    if with_via:
        via1(x, y_to)


def pin(name, x1, y1, x2, y2, metal="met2"):
    box(metal, x1, y1, x2, y2)
    box(f"{metal}_pin", x1, y1, x2, y2)
    label = db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
    top.shapes(layout.layer(*LAYERS[f"{metal}_label"])).insert(label)


# ----------------------------------------------------------------------------
# Multi-finger MOS
# ----------------------------------------------------------------------------

def contact_strip(x, y1, y2, metal=None):
    """Licons over y1..y2; metal 1 over the span metal, or all of it."""
    box("li", x - 0.085, y1 + 0.06, x + 0.085, y2 - 0.06)
    y = y1 + 0.14
    while y + 0.17 <= y2 - 0.14 + 1e-6:
        square("licon", x, y + 0.085, 0.17)
        y += 0.34
    m1, m2 = metal or (y1, y2)
    y = m1 + 0.14
    while y + 0.17 <= m2 - 0.14 + 1e-6:
        square("mcon", x, y + 0.085, 0.17)
        y += 0.36
    box("met1", x - STUB / 2, m1 + 0.08, x + STUB / 2, m2 - 0.08)


def mos(x0, y0, kind, w, l, gates, columns, gate_side, reach, lvt=False, light=(), native=False):
    """Fingers left to right; reach maps a net to (y, via) for its stubs.

    Gates are contacted on gate_side ("top" or "bottom"), or with "track"
    each on the side of its own track. Columns of the nets in light carry
    metal 1 only over the last 1.5 um towards their stub, which keeps their
    coupling to the neighbours low. A native device (nfet_03v3_nvt) sits in
    thick oxide with the native marker and lvtn over it.
    """
    pitch = l + SD
    x1 = x0 + len(gates) * pitch + SD
    y1 = y0 + w
    box("diff", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt or native:
        box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if native:
        box("lvid", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        box("hvntm", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)
        box("hvi", x0 - 0.3, y0 - 0.7, x1 + 0.3, y1 + 0.7)

    for index, net in enumerate(gates):
        left = x0 + SD + index * pitch
        centre = left + l / 2
        if gate_side == "top" or (gate_side == "track" and reach[net][0] > y1):
            box("poly", left, y0 - 0.13, left + l, y1 + 0.485)
            gate_y = y1 + 0.32
        else:
            box("poly", left, y0 - 0.485, left + l, y1 + 0.13)
            gate_y = y0 - 0.32
        square("licon", centre, gate_y, 0.17)
        square("npc", centre, gate_y, 0.37)
        square("li", centre, gate_y, 0.33)
        square("mcon", centre, gate_y, 0.17)
        square("met1", centre, gate_y, 0.32)
        stub(centre, gate_y, reach[net])

    for index, net in enumerate(columns):
        centre = x0 + SD / 2 + index * pitch
        metal = None
        if net in light:
            metal = (y1 - 1.5, y1) if reach[net][0] > y1 else (y0, y0 + 1.5)
        contact_strip(centre, y0, y1, metal)
        if reach.get(net) is not None:
            start = (y0 + y1) / 2 if metal is None else sum(metal) / 2
            stub(centre, start, reach[net])
    return x1


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def ring(x1, y1, x2, y2, kind):
    """Tap ring on the centre line x1..x2, y1..y2."""
    half = 0.145
    sides = [(x1 - half, y1 - half, x2 + half, y1 + half),
             (x1 - half, y2 - half, x2 + half, y2 + half),
             (x1 - half, y1 - half, x1 + half, y2 + half),
             (x2 - half, y1 - half, x2 + half, y2 + half)]
    implant = "nsdm" if kind == "n" else "psdm"
    for sx1, sy1, sx2, sy2 in sides:
        box("tap", sx1, sy1, sx2, sy2)
        box(implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
    for width, layer in ((0.17, "li"), (0.4, "met1")):
        half = width / 2
        box(layer, x1 - half, y1 - half, x2 + half, y1 + half)
        box(layer, x1 - half, y2 - half, x2 + half, y2 + half)
        box(layer, x1 - half, y1 - half, x1 + half, y2 + half)
        box(layer, x2 - half, y1 - half, x2 + half, y2 + half)
    for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
        for along_y, fixed, start, stop in ((False, y1, x1, x2), (False, y2, x1, x2),
                                            (True, x1, y1, y2), (True, x2, y1, y2)):
            count = int((stop - start - 0.6) / pitch)
            first = snap((start + stop) / 2 - count * pitch / 2)
            for step in range(count + 1):
                position = first + step * pitch
                if along_y:
                    square(cut, fixed, position, 0.17)
                else:
                    square(cut, position, fixed, 0.17)
    if kind == "n":
        edge = 0.145 + 0.18
        box("nwell", x1 - edge, y1 - edge, x2 + edge, y2 + edge)


# ----------------------------------------------------------------------------
# MIM square
# ----------------------------------------------------------------------------

def mim(x0, y0, width, height=None):
    """cap_mim_m3_1 of width by height um, lower left corner at x0, y0.

    The top plate (capm, the model's first terminal) is contacted by a full
    via3 array from a metal 4 plate inset 0.195 um. The metal 3 bottom plate
    encloses capm by 0.2 um; a caller that joins it to a riser extends it,
    keeping other metal 3 1.34 um from capm (Magic's rule). Returns the
    metal 4 plate's box.
    """
    height = width if height is None else height
    x1, y1 = x0 + width, y0 + height
    box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box("capm", x0, y0, x1, y1)
    box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
    for row in range(int((height - 0.76) / 0.4) + 1):
        for column in range(int((width - 0.76) / 0.4) + 1):
            square("via3", x0 + 0.4 + column * 0.4, y0 + 0.4 + row * 0.4, 0.2)
    return (x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)

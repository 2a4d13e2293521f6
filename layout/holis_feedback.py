# ============================================================================
# holis_feedback.py    drawn layout of the switched feedback network
# ============================================================================

import sys

from draw import (SD, STUB, TRACK, begin, box, mim, mos, pin, ring, riser, tapped_riser, track,
                  via1, via2, via3, write)

begin("holis_feedback")

# ----------------------------------------------------------------------------
# Poly resistor, tap strip and gate pads
# ----------------------------------------------------------------------------

HEAD = 2.08                        # marker edge to the end of the poly head
SLOT = 2.0                         # licon slot of a poly resistor head


def poly_resistor(x, y0, width, length):
    """res_high_po along y, centred on x, marker from y0 to y0 + length.

    Magic reports the marker length as l, because its resistor layer stops
    0.08 um short of each head. The caller draws rpm, psdm and npc over the
    resistor. Returns the centres of the bottom and top heads.
    """
    box("res", x - width / 2, y0, x + width / 2, y0 + length)
    box("poly", x - width / 2, y0 - HEAD, x + width / 2, y0 + length + HEAD)
    heads = []
    for start in (y0 - SLOT, y0 + length):
        box("licon", x - 0.095, start, x + 0.095, start + SLOT)
        box("li", x - 0.095, start - 0.08, x + 0.095, start + SLOT + 0.08)
        count = int((SLOT - 0.37) / 0.36) + 1
        first = start + SLOT / 2 - (count - 1) * 0.18
        for index in range(count):
            y = first + index * 0.36
            box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("met1", x - 0.145, first - 0.145, x + 0.145, y + 0.145)
        heads.append(start + SLOT / 2)
    return heads


def resistor_implants(x1, y1, x2, y2):
    for layer in ("rpm", "psdm", "npc"):
        box(layer, x1, y1, x2, y2)


def tap_strip(x1, x2, y, kind):
    """Horizontal tap row on the centre line y, metal 1 over its length."""
    box("tap", x1, y - 0.145, x2, y + 0.145)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y - 0.27, x2 + 0.125, y + 0.27)
    box("li", x1, y - 0.085, x2, y + 0.085)
    box("met1", x1, y - 0.2, x2, y + 0.2)
    for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
        x = x1 + 0.3
        while x + 0.3 <= x2:
            box(cut, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            x += pitch


def gate_pads(x0, y0, w, l, fingers, gate_side):
    """Poly pads under the contacts of 0.15 um gates, one npc bar over all.

    Separate npc squares of neighbouring fingers would be closer than the
    npc spacing rule allows, so the bar merges them.
    """
    gate_y = y0 + w + 0.32 if gate_side == "top" else y0 - 0.32
    first = x0 + SD + l / 2
    last = first + (fingers - 1) * (l + SD)
    if l < 0.27:
        for index in range(fingers):
            centre = first + index * (l + SD)
            box("poly", centre - 0.175, gate_y - 0.185, centre + 0.175, gate_y + 0.185)
    box("npc", first - 0.185, gate_y - 0.185, last + 0.185, gate_y + 0.185)


def width_of(fingers, l):
    return fingers * (l + SD) + SD


def columns_at(x0, l, columns):
    return [(x0 + SD / 2 + index * (l + SD), net) for index, net in enumerate(columns)]


def gates_at(x0, l, gates):
    return [(x0 + SD + index * (l + SD) + l / 2, net) for index, net in enumerate(gates)]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

C_HIGH  = (12.10, 12.10)
C_LOW   = (21.06, 21.06)
C_DELAY = (7.0, 7.0)

UNIT_WIDTH, UNIT_LENGTH   = 0.69, 41.35
DELAY_WIDTH, DELAY_LENGTH = 0.35, 50.0
UNIT_PITCH = 1.5

BOTTOM     = 0.0
VSS_Y      = 2.0
LOGIC_X    = 3.0                   # left end of the tap strips
DELAY_X    = 1.0                   # delay resistor, along the left edge
SLOW_X     = 2.2                   # range_slow riser beside it
CD_VSS_X   = 4.4                   # vss riser to the delay capacitor
DECODER_X  = 5.2
GAP        = 1.2                   # between decoder groups, a riser in each
SWITCH_GAP = 1.0
RAIL_X     = 20.0                  # vss and vdd pins

# ----------------------------------------------------------------------------
# Range decoder
# ----------------------------------------------------------------------------
# Each group is an NMOS below the channel and a PMOS above it with the same
# gates, so every gate line reaches one channel track from both sides.

HIGH_SELECT_GATES = ["range_buffered", "range_delayed"]
LOW_SELECT_GATES  = ["range_buffered", "range_delayed"]

# gates, NMOS columns, PMOS columns, NMOS width, PMOS width, output
GROUPS = [
    (["en"],                       ["vss", "en_bar"],                        ["vdd", "en_bar"],                    1, 2, "en_bar"),
    (["range"],                    ["vss", "range_bar"],                     ["vdd", "range_bar"],                 1, 2, "range_bar"),
    (["range_bar"],                ["vss", "range_buffered"],                ["vdd", "range_buffered"],            1, 2, "range_buffered"),
    (["range_slow"],               ["vss", "range_slow_bar"],                ["vdd", "range_slow_bar"],            1, 2, "range_slow_bar"),
    (["range_slow_bar"],           ["vss", "range_delayed"],                 ["vdd", "range_delayed"],             1, 2, "range_delayed"),
    (HIGH_SELECT_GATES,            ["high_select", "nand_mid", "vss"],       ["vdd", "high_select", "vdd"],        2, 2, "high_select"),
    (LOW_SELECT_GATES,             ["vss", "low_select_bar", "vss"],         ["vdd", "nor_mid", "low_select_bar"], 1, 4, "low_select_bar"),
    (["high_select", "en"],        ["high_gate_p", "high_en_mid", "vss"],    ["vdd", "high_gate_p", "vdd"],        2, 2, "high_gate_p"),
    (["high_gate_p"],              ["vss", "high_gate_n"],                   ["vdd", "high_gate_n"],               1, 2, "high_gate_n"),
    (["low_select_bar", "en_bar"], ["vss", "low_gate_n", "vss"],             ["low_gate_n", "low_en_mid", "vdd"],  1, 4, "low_gate_n"),
    (["low_gate_n"],               ["vss", "low_gate_p"],                    ["vdd", "low_gate_p"],                2, 4, "low_gate_p"),
]
NO_TRACK = {"vss", "vdd", "nand_mid", "nor_mid", "high_en_mid", "low_en_mid"}

# ----------------------------------------------------------------------------
# Range switches
# ----------------------------------------------------------------------------

# finger width, length, gates, columns
NMOS_SWITCHES = [
    (2, 0.15, ["high_gate_n"],     ["sense", "fh"]),
    (3, 0.15, ["high_gate_n"],     ["core_out", "fh"]),
    (5, 0.15, ["low_gate_n"] * 4,  ["fl", "core_out", "fl", "core_out", "fl"]),
    (2, 0.15, ["low_gate_n"],      ["sense", "fl"]),
]

# In the 200 kOhm range fl is the idle branch and follows IIN through
# R_low, so whatever VDD couples into fl flows into IIN. fl therefore takes
# only inner, shared strips of the PMOS switches, whose junctions sit in the
# VDD well. The low sense switch is split in two fingers for that, and the
# PMOS row closes up before it so that the risers and pins stay in place.
PMOS_SWITCHES = [
    (4, 0.35, ["high_gate_p"],     ["sense", "fh"]),
    (3, 0.35, ["high_gate_p"] * 2, ["fh", "core_out", "fh"]),
    (5, 0.35, ["low_gate_p"] * 8,  ["core_out"] + ["fl", "core_out"] * 4),
    (2, 0.35, ["low_gate_p"] * 2,  ["sense", "fl", "sense"]),
]
SWITCH_GAPS = {"n": [SWITCH_GAP] * 3, "p": [1.0, 0.9, 0.3]}
SWITCH_NETS = ["core_out", "sense", "fh", "fl"]

# ----------------------------------------------------------------------------
# Track levels
# ----------------------------------------------------------------------------
# Side levels count away from the devices, and a decoder net that is not
# listed takes level 0. Channel levels count up from the NMOS row. The
# switches' NMOS gate nets are lowest and their PMOS gate nets highest,
# because gate stubs of different nets share an x there. On the PMOS side
# fl is nearest the devices and core_out next to the VDD strip, which keeps
# fl's stubs short over the well.

N_LEVELS = {"core_out": 0, "sense": 1, "fh": 2, "fl": 3, "high_select": 1, "high_gate_p": 1}
P_LEVELS = {"fl": 0, "fh": 1, "sense": 2, "core_out": 3, "low_gate_n": 1}
CHANNEL_LEVELS = {
    "high_gate_n":    0,
    "low_gate_n":     1,
    "en":             2,
    "range":          3,
    "range_slow_bar": 3,
    "range_delayed":  3,
    "low_select_bar": 3,
    "range_slow":     4,
    "high_select":    4,
    "range_buffered": 5,
    "range_bar":      6,
    "en_bar":         7,
    "high_gate_p":    8,
    "low_gate_p":     9,
}

# ----------------------------------------------------------------------------
# Horizontal placement
# ----------------------------------------------------------------------------

risers = {"range_slow": SLOW_X}
bottom_spans, top_spans, channel_spans = {}, {}, {}


def extend(spans, net, x):
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


# decoder groups
group_x = []
x = DECODER_X
for gates, n_columns, p_columns, n_width, p_width, output in GROUPS:
    group_x.append(x)
    for centre, net in gates_at(x, 0.15, gates):
        extend(channel_spans, net, centre)
    for spans, columns in ((bottom_spans, n_columns), (top_spans, p_columns)):
        for centre, net in columns_at(x, 0.15, columns):
            if net not in NO_TRACK:
                extend(spans, net, centre)
    x += width_of(len(gates), 0.15)
    risers[output] = x + GAP / 2
    x += GAP

# switches
switch_x0 = x - GAP + 2.0
n_switch_x, p_switch_x = [], []
for switches, gaps, places, spans in ((NMOS_SWITCHES, SWITCH_GAPS["n"], n_switch_x, bottom_spans),
                                      (PMOS_SWITCHES, SWITCH_GAPS["p"], p_switch_x, top_spans)):
    x = switch_x0
    for (w, l, gates, columns), gap in zip(switches, gaps + [0]):
        places.append(x)
        for centre, net in gates_at(x, l, gates):
            extend(channel_spans, net, centre)
        for centre, net in columns_at(x, l, columns):
            extend(spans, net, centre)
        x += width_of(len(gates), l) + gap
switch_end = max(n_switch_x[-1] + width_of(len(NMOS_SWITCHES[-1][2]), 0.15),
                 p_switch_x[-1] + width_of(len(PMOS_SWITCHES[-1][2]), 0.35))
for index, net in enumerate(SWITCH_NETS):
    risers[net] = switch_end + 1.0 + index * 0.8

# tracks reach their riser, and en and range the left edge
for spans in (bottom_spans, top_spans, channel_spans):
    for net in spans:
        if net in risers:
            extend(spans, net, risers[net])
for net in ("en", "range"):
    extend(channel_spans, net, 0.3)

# ----------------------------------------------------------------------------
# Vertical placement
# ----------------------------------------------------------------------------

bottom_base = VSS_Y + 1.2 + TRACK * max(N_LEVELS.values())
bottom_y = {net: bottom_base - TRACK * N_LEVELS.get(net, 0) for net in bottom_spans}
n_top = bottom_base + 0.9 + 5.0
channel_y = {net: n_top + 1.1 + TRACK * level for net, level in CHANNEL_LEVELS.items()}
p_bottom = max(channel_y.values()) + 1.1
top_base = p_bottom + 5.0 + 0.9
top_y = {net: top_base + TRACK * P_LEVELS.get(net, 0) for net in top_spans}
VDD_Y = max(top_y.values()) + 1.2


def reach(gates, columns, rail, side_y):
    """Gates to the channel and columns to their own side of it."""
    targets = {net: (channel_y[net], True) for net in gates}
    targets.update({net: (side_y[net], True) for net in columns if net in side_y})
    targets[rail[0]] = (rail[1], False)
    return targets


# ----------------------------------------------------------------------------
# Decoder and switch devices
# ----------------------------------------------------------------------------

for x0, (gates, n_columns, p_columns, n_width, p_width, output) in zip(group_x, GROUPS):
    mos(x0, n_top - n_width, "n", n_width, 0.15, gates, n_columns, "top",
        reach(gates, n_columns, ("vss", VSS_Y), bottom_y))
    gate_pads(x0, n_top - n_width, n_width, 0.15, len(gates), "top")
    mos(x0, p_bottom, "p", p_width, 0.15, gates, p_columns, "bottom",
        reach(gates, p_columns, ("vdd", VDD_Y), top_y))
    gate_pads(x0, p_bottom, p_width, 0.15, len(gates), "bottom")

for x0, (w, l, gates, columns) in zip(n_switch_x, NMOS_SWITCHES):
    mos(x0, n_top - w, "n", w, l, gates, columns, "top",
        reach(gates, columns, ("vss", VSS_Y), bottom_y), lvt=True)
    gate_pads(x0, n_top - w, w, l, len(gates), "top")

for x0, (w, l, gates, columns) in zip(p_switch_x, PMOS_SWITCHES):
    mos(x0, p_bottom, "p", w, l, gates, columns, "bottom",
        reach(gates, columns, ("vdd", VDD_Y), top_y), lvt=True)
    gate_pads(x0, p_bottom, w, l, len(gates), "bottom")

# implants joined across the 0.3 um gap before the low sense switch
sense_width = PMOS_SWITCHES[-1][0]
for layer, margin in (("psdm", 0.125), ("lvtn", 0.18)):
    box(layer, p_switch_x[-1] - 0.5, p_bottom - margin, p_switch_x[-1] + 0.1, p_bottom + sense_width + margin)

# ----------------------------------------------------------------------------
# Taps, well and tracks
# ----------------------------------------------------------------------------

tap_strip(LOGIC_X, switch_end + 0.5, VSS_Y, "p")
tap_strip(LOGIC_X, switch_end + 0.5, VDD_Y, "n")
box("nwell", LOGIC_X - 0.5, p_bottom - 1.0, switch_end + 1.0, VDD_Y + 0.6)

for spans, levels_y in ((bottom_spans, bottom_y), (top_spans, top_y), (channel_spans, channel_y)):
    for net, (low, high) in spans.items():
        track(levels_y[net], low, high)

# ----------------------------------------------------------------------------
# Delay resistor and capacitor
# ----------------------------------------------------------------------------

delay_y0 = 3.0
delay_low, delay_high = poly_resistor(DELAY_X, delay_y0, DELAY_WIDTH, DELAY_LENGTH)
resistor_implants(DELAY_X - 0.7, delay_y0 - HEAD - 0.3, DELAY_X + 0.7, delay_y0 + DELAY_LENGTH + HEAD + 0.3)

# range_buffered below, range_slow above
buffered_y = delay_low - 0.7
slow_y = delay_high + 0.7
via1(DELAY_X, buffered_y)
via1(DELAY_X, slow_y)
track(buffered_y, DELAY_X, risers["range_buffered"])
track(slow_y, DELAY_X, SLOW_X)

# capacitor above the decoder, plate to the vss strip
cd_x0, cd_y0 = 4.0, VDD_Y + 2.5
mim(cd_x0, cd_y0, *C_DELAY)
strap_y = cd_y0 + C_DELAY[1] / 2
via3(SLOW_X, strap_y)
box("met4", SLOW_X - 0.2, strap_y - 0.2, cd_x0 + 1.0, strap_y + 0.2)
via1(CD_VSS_X, VSS_Y)
via2(CD_VSS_X, VSS_Y)
riser(CD_VSS_X, VSS_Y, cd_y0)

# ----------------------------------------------------------------------------
# Feedback resistors
# ----------------------------------------------------------------------------
# Units left to right: dummy, R_high's ten from fh, R_low, dummy. R_high
# runs up and down the row, so fh and iin are both at the top.

ring_x1 = risers["fl"] + 1.5
unit_x = [ring_x1 + 2.0 + index * UNIT_PITCH for index in range(13)]
ring_x2 = unit_x[-1] + 2.0
ring_y2 = 53.5
unit_y0 = 7.0
FH_Y = 52.0

for x in unit_x:
    bottom_head, top_head = poly_resistor(x, unit_y0, UNIT_WIDTH, UNIT_LENGTH)
resistor_implants(unit_x[0] - 0.65, unit_y0 - HEAD - 0.3, unit_x[-1] + 0.65, unit_y0 + UNIT_LENGTH + HEAD + 0.3)
ring(ring_x1, VSS_Y, ring_x2, ring_y2, "p")
box("met1", LOGIC_X, VSS_Y - 0.2, ring_x1, VSS_Y + 0.2)

# taps between units, and iin over R_high's last unit and R_low
for first, y in ((1, bottom_head), (3, bottom_head), (5, bottom_head), (7, bottom_head), (9, bottom_head),
                 (2, top_head), (4, top_head), (6, top_head), (8, top_head), (10, top_head)):
    box("met1", unit_x[first] - 0.145, y - 0.15, unit_x[first + 1] + 0.145, y + 0.15)

# dummies to the ring
for y in (bottom_head, top_head):
    box("met1", ring_x1, y - 0.15, unit_x[0], y + 0.15)
    box("met1", unit_x[-1], y - 0.15, ring_x2, y + 0.15)

# fh and fl heads
box("met1", unit_x[1] - STUB / 2, top_head, unit_x[1] + STUB / 2, FH_Y)
via1(unit_x[1], FH_Y)
fl_y = bottom_y["fl"]
box("met1", unit_x[11] - STUB / 2, fl_y, unit_x[11] + STUB / 2, bottom_head)
via1(unit_x[11], fl_y)

# ----------------------------------------------------------------------------
# Feedback capacitors
# ----------------------------------------------------------------------------
# Both metal 3 bottom plates are iin and are joined. C_low hangs from its
# top edge, so a taller C_low grows out of the bottom of the cell.

cap_x0 = ring_x2 + 2.5
high_y0 = 38.0
low_top = high_y0 - 2.0
mim(cap_x0, high_y0, *C_HIGH)
mim(cap_x0, low_top - C_LOW[1], *C_LOW)
box("met3", cap_x0 - 0.2, low_top, cap_x0 + C_HIGH[0] + 0.2, high_y0)

# iin from the row
via1(unit_x[11], top_head)
via2(unit_x[11] + 0.75, top_head)
box("met2", unit_x[11], top_head - 0.15, unit_x[11] + 0.75, top_head + 0.15)
box("met3", unit_x[11] + 0.55, top_head - 0.2, cap_x0, top_head + 0.2)

# fh to C_high from above
fh_via_x = cap_x0 + 1.0
track(FH_Y, risers["fh"], fh_via_x)
via2(fh_via_x, FH_Y)
via3(fh_via_x, FH_Y)
box("met3", fh_via_x - 0.3, FH_Y - 0.3, fh_via_x + 0.3, FH_Y + 0.3)
box("met4", fh_via_x - 0.2, high_y0 + C_HIGH[1] - 1.0, fh_via_x + 0.2, FH_Y + 0.2)

# fl to C_low from the left, clear of its plate at any height
fl_via_x = ring_x2 + 0.7
fl_strap_y = low_top - 5.0
track(fl_y, risers["fl"], fl_via_x)
via2(fl_via_x, fl_y)
via3(fl_via_x, fl_y)
box("met3", fl_via_x - 0.3, fl_y - 0.3, fl_via_x + 0.3, fl_y + 0.3)
box("met4", fl_via_x - 0.2, fl_y - 0.2, fl_via_x + 0.2, fl_strap_y + 0.2)
box("met4", fl_via_x - 0.2, fl_strap_y - 0.2, cap_x0 + 1.0, fl_strap_y + 0.2)

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------

ends = {"range_buffered": [buffered_y], "range_slow": [slow_y], "fh": [FH_Y],
        "core_out": [BOTTOM + 0.25], "sense": [BOTTOM + 0.25]}
for net, x in risers.items():
    taps = [levels[net] for levels in (bottom_y, top_y, channel_y) if net in levels]
    tapped_riser(x, *taps, *ends.get(net, []))

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

cell_right = cap_x0 + max(C_HIGH[0], C_LOW[0]) + 0.7
cell_top = slow_y + 0.8

for name in ("range", "en"):
    pin(name, 0.0, channel_y[name] - 0.15, 0.5, channel_y[name] + 0.15)
for name in ("core_out", "sense"):
    pin(name, risers[name] - 0.2, BOTTOM, risers[name] + 0.2, BOTTOM + 0.5)

via1(RAIL_X, VSS_Y)
pin("vss", RAIL_X - 0.16, BOTTOM, RAIL_X + 0.16, VSS_Y)
via1(RAIL_X, VDD_Y)
pin("vdd", RAIL_X - 0.16, VDD_Y, RAIL_X + 0.16, cell_top)

iin_y = high_y0 + C_HIGH[1] / 2
box("met3", cap_x0 + C_HIGH[0], iin_y - 0.3, cell_right, iin_y + 0.3)
via2(cell_right - 0.35, iin_y)
pin("iin", cell_right - 0.6, iin_y - 0.16, cell_right, iin_y + 0.16)

write(sys.argv[1])

# ============================================================================
# holis_top.py    HOLIS macro: four leaf blocks and their straps
# ============================================================================

import os
import sys

import klayout.db as db

import draw
from draw import begin, box, layout, nm, pin, via2, via3, write

begin("holis_top")

LEAF_DIR = os.path.dirname(sys.argv[1]) or "."
PIN_LAYER = (69, 16)
LABEL_LAYER = (69, 5)

# ----------------------------------------------------------------------------
# Leaf cells and their ports
# ----------------------------------------------------------------------------


def leaf(name):
    """Read a leaf GDS into the macro's layout; returns the cell and its ports.

    Each port is the metal 2 pin box under the leaf's label of that name,
    in the leaf's own coordinates.
    """
    layout.read(os.path.join(LEAF_DIR, f"{name}.gds"))
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"holis_top: {name}.gds holds no cell {name}")
    boxes = list(cell.shapes(layout.layer(*PIN_LAYER)).each())
    ports = {}
    for text in cell.shapes(layout.layer(*LABEL_LAYER)).each():
        point = text.text_pos
        hits = [shape.bbox() for shape in boxes if shape.bbox().contains(point)]
        if len(hits) != 1:
            sys.exit(f"holis_top: label {text.text_string} of {name} is on {len(hits)} pin boxes")
        ports[text.text_string] = hits[0]
    return cell, ports


def place(name, trans):
    """Place a leaf; returns a function giving a port's box in macro um."""
    cell, ports = leaf(name)
    draw.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def port(net):
        moved = ports[net].transformed(trans)
        return (moved.left / 1000, moved.bottom / 1000, moved.right / 1000, moved.top / 1000)
    return port, cell.bbox().transformed(trans)


def centre(port_box):
    x1, y1, x2, y2 = port_box
    return (x1 + x2) / 2, (y1 + y2) / 2


def wire(layer, points, width=0.3):
    """Manhattan wire through the points, each segment a box."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def stack(x, y, to="met3"):
    """Vias from metal 2 up to metal 3 or metal 4 at one point.

    The metal 3 pad between two vias is stretched to the minimum area.
    """
    via2(x, y)
    if to == "met4":
        via3(x, y)
        box("met3", x - 0.33, y - 0.2, x + 0.33, y + 0.2)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The bias tree sits under the core, so their bias pins face each other.
# The feedback network is mirrored so that its iin faces the core, and the
# buffer follows it. The buffer sets the height; a strip under it carries
# OUT and the bias lines into its bottom pins.

UNDER_BUFFER = 3.4                 # OUT and four bias tracks under the buffer
CORE_FEEDBACK_GAP = 2.0            # CO riser and the IIN via stack
FEEDBACK_BUFFER_GAP = 2.8          # EN, RANGE, SENSE and OUT risers
RIGHT_EDGE = 1.0                   # OUT riser beside the buffer
FEEDBACK_CLEARANCE = 5.0           # iin plates 9 um under the EN strap
BUFFER_SIZE = (105.84, 106.6)
CORE_SIZE = (79.0, 73.6)
FEEDBACK_SIZE = (98.71, 55.5)

height = UNDER_BUFFER + BUFFER_SIZE[1]
en_y = height - 1.2                # EN over the top strips of the leaves
vdd_y = height - 0.45              # via stacks of the VDD strap

core_x, core_y = 0.0, height - CORE_SIZE[1]
feedback_x = core_x + CORE_SIZE[0] + CORE_FEEDBACK_GAP
feedback_y = height - FEEDBACK_CLEARANCE - FEEDBACK_SIZE[1]
feedback_right = feedback_x + FEEDBACK_SIZE[0]
buffer_x = feedback_right + FEEDBACK_BUFFER_GAP
buffer_y = UNDER_BUFFER
width = buffer_x + BUFFER_SIZE[0] + RIGHT_EDGE

bias, bias_box = place("holis_bias", db.Trans(0, 0))
core, _ = place("holis_core", db.Trans(nm(core_x), nm(core_y)))
feedback, _ = place("holis_feedback",
                    db.Trans(db.Trans.M90, nm(feedback_right), nm(feedback_y)))
buffer, _ = place("holis_buffer", db.Trans(nm(buffer_x), nm(buffer_y)))
bias_right = bias_box.right / 1000

# ----------------------------------------------------------------------------
# Bias lines
# ----------------------------------------------------------------------------
# Straight metal 2 from the tree up to the core, metal 3 tracks in the gap
# under the core, metal 2 down beside the buffer and metal 2 tracks under
# it. The track nearest the buffer goes to its leftmost pin, so no two
# lines cross on one metal.

BIAS_LINES = ("bias_p", "bias_pc", "bias_nc", "bias_n")
gap_track = {net: bias(net)[3] + 1.1 + 0.7 * index for index, net in enumerate(BIAS_LINES)}
under_track = {net: UNDER_BUFFER - 0.8 - 0.5 * index for index, net in enumerate(BIAS_LINES)}
drop_x = {net: feedback_right - 0.8 - 0.6 * index for index, net in enumerate(BIAS_LINES)}

for net in BIAS_LINES:
    x, _ = centre(bias(net))
    wire("met2", [(x, bias(net)[1]), (x, core(net)[3])])
    via2(x, gap_track[net])
    wire("met3", [(x, gap_track[net]), (drop_x[net], gap_track[net])])
    via2(drop_x[net], gap_track[net])
    buffer_pin_x, _ = centre(buffer(net))
    wire("met2", [(drop_x[net], gap_track[net]), (drop_x[net], under_track[net]),
                  (buffer_pin_x, under_track[net]), (buffer_pin_x, buffer(net)[1])])

# ----------------------------------------------------------------------------
# IIN and VREF
# ----------------------------------------------------------------------------
# The feedback network's iin riser reaches its edge on metal 3. The strap
# runs on metal 4 over the gap between the core's pair ring and its top
# band, where it couples least to VDD, and lands on the core's upper inn
# track. The pins are the core's own inputs at the macro's left edge.

INN_TRACK = (20.0, 48.1)           # a point on the core's upper inn track
IIN_STRAP_Y = 50.6                 # between the pair ring and the top band
iin_x, iin_y = feedback("iin")[0], centre(feedback("iin"))[1]
land_x, land_y = core_x + INN_TRACK[0], core_y + INN_TRACK[1]
box("met3", iin_x - 0.6, iin_y - 0.2, iin_x + 0.3, iin_y + 0.2)  # joins the network's own riser
via3(iin_x - 0.4, iin_y)
strap_y = core_y + IIN_STRAP_Y
wire("met4", [(iin_x - 0.4, iin_y), (iin_x - 0.4, strap_y), (land_x, strap_y), (land_x, land_y)])
stack(land_x, land_y, to="met4")

for net, port in (("iin", "inn"), ("vref", "inp")):
    _, y1, _, y2 = core(port)
    pin(net, 0.0, y1, 0.5, y2)

# ----------------------------------------------------------------------------
# CO and SENSE
# ----------------------------------------------------------------------------
# Both leave the feedback network's bottom edge. CO comes from the core's
# right edge on metal 3 under the network, SENSE goes on metal 2 under the
# network and rises beside the buffer into its non-inverting input.

co_y = centre(core("out"))[1]
co_riser = core_x + CORE_SIZE[0] + 0.8
co_track = feedback_y - 0.8
feedback_co_x = centre(feedback("core_out"))[0]
wire("met2", [(core("out")[0], co_y), (co_riser, co_y)])
via2(co_riser, co_y)
wire("met3", [(co_riser, co_y), (co_riser, co_track), (feedback_co_x, co_track)])
via2(feedback_co_x, co_track)
wire("met2", [(feedback_co_x, co_track), (feedback_co_x, feedback("core_out")[3])])

sense_x = centre(feedback("sense"))[0]
sense_y = co_track - 0.7
sense_riser = buffer_x - 0.7
wire("met2", [(sense_x, feedback("sense")[3]), (sense_x, sense_y), (sense_riser, sense_y),
              (sense_riser, centre(buffer("inp"))[1]), (buffer("inp")[2], centre(buffer("inp"))[1])])

# ----------------------------------------------------------------------------
# OUT
# ----------------------------------------------------------------------------
# The buffer's out and inn ports are on opposite edges, so OUT runs round
# the buffer's bottom edge.

out_y = centre(buffer("out"))[1]
out_right = buffer_x + BUFFER_SIZE[0] + 0.55
out_left = buffer_x - 0.8
out_track = 0.5
inn_y = centre(buffer("inn"))[1]
wire("met2", [(centre(buffer("out"))[0], out_y), (width - 0.15, out_y)])
via2(out_right, out_y)
wire("met3", [(out_right, out_y), (out_right, out_track)])
via2(out_right, out_track)
wire("met2", [(out_right, out_track), (out_left, out_track)])
via2(out_left, out_track)
wire("met3", [(out_left, out_track), (out_left, inn_y)])
via2(out_left, inn_y)
wire("met2", [(out_left, inn_y), (buffer("inn")[2], inn_y)])
pin("out", width - 0.5, out_y - 0.2, width, out_y + 0.2)

# ----------------------------------------------------------------------------
# RANGE, EN and IBIAS
# ----------------------------------------------------------------------------
# All three enter along the bottom edge, away from IIN. EN rises beside the
# feedback network and crosses to the core and the buffer over their top
# strips. RANGE rises under the network and joins the gap above the OUT
# riser, because RANGE beside OUT put a kick of 2 mV on OUT at each edge.
range_x = feedback_right + 1.3
range_entry_x = drop_x["bias_n"] - 4.0
range_entry_y = gap_track["bias_n"] + 7.0
range_y = centre(feedback("range"))[1]
wire("met2", [(range_entry_x, 0.15), (range_entry_x, range_entry_y), (range_x, range_entry_y)])
via2(range_x, range_entry_y)
wire("met3", [(range_x, range_entry_y), (range_x, range_y)])
via2(range_x, range_y)
wire("met2", [(range_x, range_y), (feedback("range")[0], range_y)])
pin("range", range_entry_x - 0.15, 0.0, range_entry_x + 0.15, 0.5)

en_x = feedback_right + 0.6
core_en_x, buffer_en_x = centre(core("en"))[0], centre(buffer("en"))[0]
wire("met3", [(en_x, 0.15), (en_x, en_y)])
wire("met3", [(core_en_x, en_y), (buffer_en_x, en_y)])
for x in (core_en_x, buffer_en_x):
    via2(x, en_y)
wire("met2", [(buffer_en_x, en_y), (buffer_en_x, buffer("en")[1])])
feedback_en_y = centre(feedback("en"))[1]
via2(en_x, feedback_en_y)
wire("met2", [(en_x, feedback_en_y), (feedback("en")[0], feedback_en_y)])
bias_en_x, bias_en_y = bias_right + 1.7, centre(bias("en"))[1]
wire("met2", [(bias("en")[0], bias_en_y), (bias_en_x, bias_en_y)])
via2(bias_en_x, bias_en_y)
wire("met3", [(bias_en_x, bias_en_y), (en_x, bias_en_y)])
pin("en", en_x - 0.15, 0.0, en_x + 0.15, 0.5, "met3")

ibias_x, ibias_y = bias_right + 0.7, centre(bias("ibias"))[1]
wire("met2", [(bias("ibias")[0], ibias_y), (ibias_x, ibias_y), (ibias_x, 0.15)])
pin("ibias", ibias_x - 0.15, 0.0, ibias_x + 0.15, 0.5)

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
# VDD is a metal 4 strap over the top strips of core, feedback network and
# buffer. VSS is a metal 4 strap along the bottom edge.

buffer_vdd_x = centre(buffer("vdd"))[0]
core_vdd_x = centre(core("vdd"))[0]
box("met4", core_vdd_x - 1.0, vdd_y - 0.45, buffer_vdd_x + 1.0, height)
for port in (core("vdd"), feedback("vdd"), buffer("vdd")):
    x, _ = centre(port)
    wire("met2", [(x, port[1]), (x, vdd_y)])
    stack(x, vdd_y, to="met4")

# The bias tree's VDD runs under the core and the feedback network and rises
# beside the network, so that no VDD strap passes the core's inputs.
vdd_riser_x = feedback_right + 1.0
bias_vdd_x, bias_vdd_y = centre(bias("vdd"))[0], bias("vdd")[3] + 0.4
wire("met2", [(bias_vdd_x, bias("vdd")[1]), (bias_vdd_x, bias_vdd_y)])
stack(bias_vdd_x, bias_vdd_y, to="met4")
wire("met4", [(bias_vdd_x, bias_vdd_y), (vdd_riser_x, bias_vdd_y), (vdd_riser_x, height - 0.5)], width=0.6)
pin("vdd", core_vdd_x, vdd_y - 0.45, core_vdd_x + 10.0, height, "met4")

# VSS from each leaf's bottom pin
vss_y = 0.6
buffer_vss_x = centre(buffer("vss"))[0]
box("met4", 0.0, 0.0, buffer_vss_x + 1.0, 1.2)

bias_vss_x = centre(bias("vss"))[0]
stack(bias_vss_x, vss_y, to="met4")

core_vss_x, core_vss_y = bias_right + 3.0, core_y - 0.8
core_vss_pin_x = centre(core("vss"))[0]
wire("met2", [(core_vss_pin_x, core("vss")[1]), (core_vss_pin_x, core_vss_y),
              (core_vss_x, core_vss_y), (core_vss_x, vss_y)])
stack(core_vss_x, vss_y, to="met4")

# Feedback VSS steps up to metal 3 to pass SENSE, and back to metal 2
# under the bias tracks.
feedback_vss_x = centre(feedback("vss"))[0]
upper, lower = sense_y + 0.9, gap_track["bias_n"] + 1.9
wire("met2", [(feedback_vss_x, feedback("vss")[3]), (feedback_vss_x, upper)])
via2(feedback_vss_x, upper)
wire("met3", [(feedback_vss_x, upper), (feedback_vss_x, lower)])
via2(feedback_vss_x, lower)
wire("met2", [(feedback_vss_x, lower), (feedback_vss_x, vss_y)])
stack(feedback_vss_x, vss_y, to="met4")

buffer_vss_y = 1.3
wire("met2", [(buffer_vss_x, buffer("vss")[1]), (buffer_vss_x, buffer_vss_y)])
stack(buffer_vss_x, buffer_vss_y, to="met4")
pin("vss", 20.0, 0.0, 30.0, 1.2, "met4")

write(sys.argv[1])

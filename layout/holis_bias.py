# ============================================================================
# holis_bias.py    drawn layout of the HOLIS cascode bias tree
# ============================================================================

import sys

from draw import SD, TRACK, begin, box, mos, pin, ring, tapped_riser, track, via1, write

begin("holis_bias")

# ----------------------------------------------------------------------------
# Minimum-length switch
# ----------------------------------------------------------------------------


def switch(x0, y0, kind, w, gate, columns, gate_side, reach):
    """One 0.15 um finger; returns its right edge.

    The gate contact is wider than the gate, so it sits on a poly pad. The
    pad is closer to the columns than metal 1 spacing allows, so the reach
    of every column must lie on the side away from the gate.
    """
    x1 = mos(x0, y0, kind, w, 0.15, [gate], columns, gate_side, reach)
    centre = x0 + SD + 0.075
    pad_y = y0 + w + 0.32 if gate_side == "top" else y0 - 0.32
    box("poly", centre - 0.175, pad_y - 0.185, centre + 0.175, pad_y + 0.185)
    return x1


# ----------------------------------------------------------------------------
# Finger positions
# ----------------------------------------------------------------------------


def column_x(x0, l, index):
    return x0 + SD / 2 + index * (l + SD)


def gate_x(x0, l):
    return x0 + SD + l / 2


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

RING_X = 4.5                       # left ring centre line of both bands
LEFT_BIAS_P, LEFT_BIAS_PC = 0.5, 1.5
LEFT_BIAS_NC, LEFT_BIAS_N = 2.5, 3.5
INSET = 0.745                      # ring centre line to the first diffusion
UNIT_GAP = 1.0
SWITCH_GAP = 0.65
BOTTOM = 0.0
VSS_X, VDD_X = 9.645, 7.645        # supply pins, fixed for the macro

unit_x0 = RING_X + INSET

# ----------------------------------------------------------------------------
# NMOS band: sinks, diodes and the power-down switches
# ----------------------------------------------------------------------------

by1 = BOTTOM + 1.2
n_y = by1 + 2.4
n_top = n_y + 4.0
n_en, n_en_bar = n_y - 1.0, n_y - 1.7
n_nets = ["bias_p", "bias_pc", "bias_nc", "bias_n", "ibias", "ibias_copy", "en_bar"]
n_track = {net: n_top + 1.0 + TRACK * k for k, net in enumerate(n_nets)}
by2 = n_track["en_bar"] + 0.7

# diode_n shares the en_bar track's height left of xnen
n_reach = {net: (y, True) for net, y in n_track.items()}
n_reach["diode_n"] = n_reach["en_bar"]
n_reach["vss"] = (by1, False)

# The long reference and its two copies, two fingers each, grow down
# towards the ring, where no track runs under the units.
LONG_W, LONG_L = 5.5, 5
long_y = n_top - LONG_W

# units, gates above, the reference between the two sinks that copy it
xndnc = unit_x0
x = mos(xndnc, n_top - 1.0, "n", 1, 3, ["bias_nc"], ["bias_nc", "vss"], "top", n_reach)
xnsp = x + UNIT_GAP
x = mos(xnsp, long_y, "n", LONG_W, LONG_L, ["ibias_copy"] * 2, ["vss", "bias_p", "vss"], "top",
        n_reach)
xnref = x + UNIT_GAP
x = mos(xnref, long_y, "n", LONG_W, LONG_L, ["ibias"] * 2, ["vss", "ibias", "vss"], "top", n_reach)
xnspc = x + UNIT_GAP
x = mos(xnspc, long_y, "n", LONG_W, LONG_L, ["ibias_copy"] * 2, ["vss", "bias_pc", "vss"], "top",
        n_reach)

# bias_n diode under its cascode, one diffusion
xncn = x + UNIT_GAP
n_units_end = mos(xncn, n_y, "n", 4, 2, ["bias_nc", "bias_n"], ["bias_n", "diode_n", "vss"],
                  "top", n_reach)

# switches, gates below
switch_x0 = n_units_end + UNIT_GAP
n_switch_reach = dict(n_reach, vss=(by2, False), en=(n_en, True), en_bar=(n_en_bar, True))
xnoffnc = switch_x0
x = switch(xnoffnc, n_y, "n", 1, "en_bar", ["bias_nc", "vss"], "bottom", n_switch_reach)
xnoffn = x + SWITCH_GAP
x = switch(xnoffn, n_y, "n", 1, "en_bar", ["bias_n", "vss"], "bottom", n_switch_reach)
xnoffdn = x + SWITCH_GAP
x = switch(xnoffdn, n_y, "n", 1, "en_bar", ["diode_n", "vss"], "bottom", n_switch_reach)
xnoff = x + SWITCH_GAP
x = switch(xnoff, n_y, "n", 1, "en_bar", ["ibias_copy", "vss"], "bottom", n_switch_reach)
xnpass = x + SWITCH_GAP
x = switch(xnpass, n_y, "n", 1, "en", ["ibias_copy", "ibias"], "bottom", n_switch_reach)
xnen = x + SWITCH_GAP
n_end = switch(xnen, n_y, "n", 1, "en", ["en_bar", "vss"], "bottom",
               dict(n_switch_reach, en_bar=n_reach["en_bar"]))

# ----------------------------------------------------------------------------
# PMOS band: sources, diodes and the power-down switches
# ----------------------------------------------------------------------------

ty1 = by2 + 1.6
p_nets = ["en_bar", "ibias_copy", "ibias", "bias_n", "bias_nc", "bias_pc", "bias_p"]
p_track = {net: ty1 + 0.7 + TRACK * k for k, net in enumerate(p_nets)}
p_y = p_track["bias_p"] + 1.0
p_en, p_en_bar = p_y + 3.0, p_y + 3.7
ty2 = p_y + 8.7

# the cascode sources share the en_bar and ibias_copy heights left of xppass
p_reach = {net: (y, True) for net, y in p_track.items()}
p_reach["diode_p"] = p_reach["en_bar"]
p_reach["source_n"] = p_reach["ibias_copy"]
p_reach["vdd"] = (ty2, False)

# units, gates below, xpdp between the two sources it feeds
xpsnc = unit_x0
x = mos(xpsnc, p_y, "p", 8, 1, ["bias_p"], ["bias_nc", "vdd"], "bottom", p_reach)
xpdp = x + UNIT_GAP
x = mos(xpdp, p_y, "p", 8, 1, ["bias_p"], ["diode_p", "vdd"], "bottom", p_reach)
xpsn = x + UNIT_GAP
x = mos(xpsn, p_y, "p", 8, 1, ["bias_p"], ["source_n", "vdd"], "bottom", p_reach)

# lvt cascodes beside the sources
xpcp = x + UNIT_GAP
x = mos(xpcp, p_y, "p", 8, 1, ["bias_pc"], ["bias_p", "diode_p"], "bottom", p_reach, lvt=True)
xpcn = x + UNIT_GAP
mos(xpcn, p_y, "p", 8, 1, ["bias_pc"], ["bias_n", "source_n"], "bottom", p_reach, lvt=True)

# bias_pc diode over the sink that feeds it
xpdpc = xnspc + 0.5
mos(xpdpc, p_y, "p", 1, 1, ["bias_pc"], ["bias_pc", "vdd"], "bottom", p_reach, lvt=True)

# switches, gates above
p_switch_reach = dict(p_reach, vdd=(ty1, False), en=(p_en, True), en_bar=(p_en_bar, True))
xpoffdp = switch_x0
x = switch(xpoffdp, p_y, "p", 1, "en", ["diode_p", "vdd"], "top", p_switch_reach)
xpoffsn = x + SWITCH_GAP
x = switch(xpoffsn, p_y, "p", 1, "en", ["source_n", "vdd"], "top", p_switch_reach)
xpoffpc = x + SWITCH_GAP
x = switch(xpoffpc, p_y, "p", 1, "en", ["bias_pc", "vdd"], "top", p_switch_reach)
xpoffp = x + SWITCH_GAP
x = switch(xpoffp, p_y, "p", 1, "en", ["bias_p", "vdd"], "top", p_switch_reach)
xppass = x + SWITCH_GAP
x = switch(xppass, p_y, "p", 1, "en_bar", ["ibias_copy", "ibias"], "top", p_switch_reach)
xpen = x + SWITCH_GAP
p_end = switch(xpen, p_y, "p", 2, "en", ["en_bar", "vdd"], "top",
               dict(p_switch_reach, en_bar=p_reach["en_bar"]))

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

ring_x2 = max(n_end, p_end) + INSET
ring(RING_X, by1, ring_x2, by2, "p")
ring(RING_X, ty1, ring_x2, ty2, "n")

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

IBIAS_COPY_X, EN_BAR_X = ring_x2 + 1.0, ring_x2 + 2.0
IBIAS_X, EN_X = ring_x2 + 3.0, ring_x2 + 4.0

# NMOS band
track(n_track["bias_p"], LEFT_BIAS_P, column_x(xnsp, LONG_L, 1))
track(n_track["bias_pc"], LEFT_BIAS_PC, column_x(xnspc, LONG_L, 1))
track(n_track["bias_nc"], LEFT_BIAS_NC, column_x(xnoffnc, 0.15, 0))
track(n_track["bias_n"], LEFT_BIAS_N, column_x(xnoffn, 0.15, 0))
track(n_track["ibias"], gate_x(xnref, LONG_L), IBIAS_X)
track(n_track["ibias_copy"], gate_x(xnsp, LONG_L), IBIAS_COPY_X)
track(n_reach["diode_n"][0], column_x(xncn, 2, 1), column_x(xnoffdn, 0.15, 0))
track(n_track["en_bar"], column_x(xnen, 0.15, 0), EN_BAR_X)
track(n_en, gate_x(xnpass, 0.15), EN_X)
track(n_en_bar, gate_x(xnoffnc, 0.15), EN_BAR_X)

# PMOS band
track(p_track["bias_p"], LEFT_BIAS_P, column_x(xpoffp, 0.15, 0))
track(p_track["bias_pc"], LEFT_BIAS_PC, column_x(xpoffpc, 0.15, 0))
track(p_track["bias_nc"], LEFT_BIAS_NC, column_x(xpsnc, 1, 0))
track(p_track["bias_n"], LEFT_BIAS_N, column_x(xpcn, 1, 0))
track(p_track["ibias"], column_x(xppass, 0.15, 1), IBIAS_X)
track(p_track["ibias_copy"], column_x(xppass, 0.15, 0), IBIAS_COPY_X)
track(p_reach["diode_p"][0], column_x(xpdp, 1, 0), column_x(xpoffdp, 0.15, 0))
track(p_reach["source_n"][0], column_x(xpsn, 1, 0), column_x(xpoffsn, 0.15, 0))
track(p_track["en_bar"], column_x(xpen, 0.15, 0), EN_BAR_X)
track(p_en, gate_x(xpoffdp, 0.15), EN_X)
track(p_en_bar, gate_x(xppass, 0.15), EN_BAR_X)

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------

cell_top = ty2 + 1.2
cell_right = EN_X + 1.0
ibias_pin_y, en_pin_y = by2 + 0.45, by2 + 1.15

# Bias lines leave on the top edge at the x of the core's own bias pins, so
# the block placed under the core joins them with straight wires.
for name, x in (("bias_p", LEFT_BIAS_P), ("bias_pc", LEFT_BIAS_PC),
                ("bias_nc", LEFT_BIAS_NC), ("bias_n", LEFT_BIAS_N)):
    tapped_riser(x, n_track[name], p_track[name], cell_top - 0.3)

# enable and reference nets right of the rings
tapped_riser(IBIAS_COPY_X, n_track["ibias_copy"], p_track["ibias_copy"])
tapped_riser(EN_BAR_X, n_en_bar, n_track["en_bar"], p_track["en_bar"], p_en_bar)
tapped_riser(IBIAS_X, n_track["ibias"], ibias_pin_y, p_track["ibias"])
tapped_riser(EN_X, n_en, en_pin_y, p_en)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

for name, x in (("bias_p", LEFT_BIAS_P), ("bias_pc", LEFT_BIAS_PC),
                ("bias_nc", LEFT_BIAS_NC), ("bias_n", LEFT_BIAS_N)):
    pin(name, x - 0.2, cell_top - 0.5, x + 0.2, cell_top)
via1(VSS_X, by1)
pin("vss", VSS_X - 0.16, BOTTOM, VSS_X + 0.16, by1)
via1(VDD_X, ty2)
pin("vdd", VDD_X - 0.16, ty2, VDD_X + 0.16, cell_top)
pin("ibias", IBIAS_X, ibias_pin_y - 0.16, cell_right, ibias_pin_y + 0.16)
pin("en", EN_X, en_pin_y - 0.16, cell_right, en_pin_y + 0.16)

write(sys.argv[1])

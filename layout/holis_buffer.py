# ============================================================================
# holis_buffer.py    drawn layout of the HOLIS output buffer
# ============================================================================

import sys

from draw import (SD, TRACK, begin, box, mim, mos, pin, ring, riser,
                  square, tapped_riser, track, via1, via2, via3, write)


begin("holis_buffer")


# ----------------------------------------------------------------------------
# High-resistance poly resistor
# ----------------------------------------------------------------------------

def poly_resistor(x, y0, width, length):
    """res_high_po running upwards from y0; returns the two head centres.

    The marker (66/13) is exactly the drawn length. Magic grows each head
    0.08 um into it and adds 0.16 um back, so it reports this length.
    """
    head = 2.2
    half = width / 2
    y1 = y0 + length
    box("poly", x - half, y0 - head, x + half, y1 + head)
    box("res", x - half, y0, x + half, y1)
    box("npc", x - half - 0.1, y0 - head - 0.1, x + half + 0.1, y1 + head + 0.1)
    box("psdm", x - half - 0.2, y0 - head - 0.2, x + half + 0.2, y1 + head + 0.2)
    box("rpm", x - half - 0.2, y0 - head - 0.2, x + half + 0.2, y1 + head + 0.2)

    centres = []
    for start in (y0 - 2.1, y1 + 0.1):
        for offset in (-0.36, 0.36):
            box("licon", x + offset - 0.095, start, x + offset + 0.095, start + 2.0)
        box("li", x - 0.535, start - 0.08, x + 0.535, start + 2.08)
        y = start + 0.15
        while y + 0.17 <= start + 1.85 + 1e-6:
            for offset in (-0.36, 0.36):
                square("mcon", x + offset, y + 0.085, 0.17)
            y += 0.36
        box("met1", x - 0.5, start + 0.05, x + 0.5, start + 1.95)
        centres.append((x, start + 1.0))
    return centres


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

RING_X = 4.5                       # left ring centre line of every band
BIAS_P_X, BIAS_PC_X = 0.5, 1.5
BIAS_NC_X, BIAS_N_X = 2.5, 3.5
INSET = 0.745                      # ring centre line to the first diffusion
GAP = 1.0                          # diffusion to diffusion between devices
BOTTOM = 0.0

# ----------------------------------------------------------------------------
# Bottom band: tail, NMOS mirror and cascodes, output sink, enable logic
# ----------------------------------------------------------------------------

by1 = BOTTOM + 1.2
device_y = by1 + 3.8
bias_n_y, bias_nc_y, en_low, en_bar_low = (device_y - 1.0 - TRACK * k for k in range(4))
band_top = device_y + 8.0
tail_b, sink_left_b, sink_right_b, en_bar_b, mirror_b, stage1_b, out_b = (
    band_top + 0.7 + TRACK * k for k in range(7))
by2 = out_b + 0.7

# A key ending in _top, _gate or _track is the same net reached on another
# side of the row.
bottom_reach = {
    "vss": (by1, False), "vss_top": (by2, False), "bias_n": (bias_n_y, True),
    "bias_nc": (bias_nc_y, True), "en": (en_low, True), "en_bar_gate": (en_bar_low, True),
    "tail": (tail_b, True), "sink_left": (sink_left_b, True), "sink_right": (sink_right_b, True),
    "mirror": (mirror_b, True), "en_bar": (en_bar_b, True), "stage1": (stage1_b, True),
    "out": (out_b, True),
}

# tail
tail_x0 = RING_X + INSET
tail_end = mos(tail_x0, device_y, "n", 8, 2, ["bias_n"] * 2, ["vss", "tail", "vss"], "bottom",
               bottom_reach)
tail_x = tail_x0 + SD / 2 + 2.45

# NMOS mirror ABBA, 4 um fingers, a dummy finger on VSS at each end
lower_x0 = tail_end + GAP
lower_gates = ["vss_top"] + ["mirror"] * 8 + ["vss_top"]
lower_columns = ["vss", "vss", "sink_left", "vss", "sink_right", "vss", "sink_right", "vss",
                 "sink_left", "vss", "vss"]
lower_end = mos(lower_x0, device_y, "n", 4, 2, lower_gates, lower_columns, "top", bottom_reach)

# NMOS cascodes, same orientation
casl_x0 = lower_end + GAP
casl_end = mos(casl_x0, device_y, "n", 8, 1, ["bias_nc"] * 6,
               ["sink_left", "mirror"] * 3 + ["sink_left"], "bottom", bottom_reach)
casr_x0 = casl_end + GAP
casr_end = mos(casr_x0, device_y, "n", 8, 1, ["bias_nc"] * 6,
               ["sink_right", "stage1"] * 3 + ["sink_right"], "bottom", bottom_reach)

# output sink
sink_x0 = casr_end + GAP
sink_end = mos(sink_x0, device_y, "n", 8, 2, ["bias_n"] * 7,
               ["vss", "out", "vss", "out", "vss", "out", "vss", "out"], "bottom", bottom_reach)

# enable inverter pull-down and output pull-down
# Both columns of a 0.15 um device leave upwards, away from the gate
# contact, which sits on a poly pad below the diffusion.
nen_x0 = sink_end + GAP
nen_end = mos(nen_x0, device_y, "n", 1, 0.15, ["en"], ["en_bar", "vss_top"], "bottom", bottom_reach)
noff_x0 = nen_end + GAP
noff_end = mos(noff_x0, device_y, "n", 1, 0.15, ["en_bar_gate"], ["out", "vss_top"], "bottom",
               bottom_reach)
for x0 in (nen_x0, noff_x0):
    gate_x = x0 + SD + 0.075
    box("poly", gate_x - 0.175, device_y - 0.505, gate_x + 0.175, device_y - 0.135)
en_bar_link_x = (nen_end + noff_x0) / 2

bx2 = noff_end + INSET
ring(RING_X, by1, bx2, by2, "p")

# ----------------------------------------------------------------------------
# Middle band: native input pair in its own ring
# ----------------------------------------------------------------------------

py1 = by2 + 1.6
pair_y = py1 + 2.4
pair_top = pair_y + 25.0
inn_y, tail_p = pair_y - 1.0, pair_y - 1.7
inp_y, fold_left_p, fold_right_p = pair_top + 1.0, pair_top + 1.7, pair_top + 2.4
py2 = pair_top + 3.1

# Units of two fingers share a drain, ABBA ABBA, so both sides have one
# centroid. A dummy finger on tail closes each end.
pair_gates, pair_columns = ["tail"], ["tail", "tail"]
for unit in "ABBAABBA":
    pair_gates += ["inn" if unit == "A" else "inp"] * 2
    pair_columns += ["fold_left" if unit == "A" else "fold_right", "tail"]
pair_gates.append("tail")
pair_columns.append("tail")
pair_reach = {"tail": (tail_p, True), "inn": (inn_y, True), "inp": (inp_y, True),
              "fold_left": (fold_left_p, True), "fold_right": (fold_right_p, True)}
pair_x0 = RING_X + INSET
pair_end = mos(pair_x0, pair_y, "n", 25.0, 0.9, pair_gates, pair_columns, "track", pair_reach,
               light=set(pair_columns), native=True)
px2 = pair_end + INSET
ring(RING_X, py1, px2, py2, "p")

# ----------------------------------------------------------------------------
# Corridor
# ----------------------------------------------------------------------------

fold_left_x = px2 + 1.3
fold_right_x = fold_left_x + 1.5
mirror_x = fold_right_x + 1.5
en_bar_x = mirror_x + 1.5
en_x = en_bar_x + 1.5
stage1_x = en_x + 1.5
resistor_x = stage1_x + 2.5
sink_right_x = resistor_x + 2.5

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

# C_c is three squares on one metal 3 plate (out), reached from the sink
# below it and the driver above it. Other metal 3 within 1.34 um of capm is
# an error in Magic's rules, which sets the gaps around the damping
# capacitor and the sink_right strap.
capm_x0 = sink_right_x + 1.8
capm_x1 = capm_x0 + 30.0
cap_y0 = by2 + 2.0
cap_y1 = cap_y0 + 30.0

comp_plates = [mim(capm_x0, cap_y0, 28.0), mim(capm_x1, cap_y0, 28.0), mim(capm_x1, cap_y1, 28.0)]
mim(capm_x0, cap_y1, 22.0)
box("met3", capm_x0 - 0.2, cap_y0 - 0.2, capm_x1 + 28.2, cap_y0 + 28.2)
box("met3", capm_x1 - 0.2, cap_y0 - 0.2, capm_x1 + 28.2, cap_y1 + 28.2)

# sink_right joins the three top plates on metal 4
box("met4", comp_plates[0][2] - 0.2, cap_y0 + 10.0, comp_plates[1][0] + 0.2, cap_y0 + 18.0)
box("met4", capm_x1 + 10.0, comp_plates[1][3] - 0.2, capm_x1 + 18.0, comp_plates[2][1] + 0.2)
sink_right_strap = cap_y0 + 14.0
via3(sink_right_x, sink_right_strap)
box("met4", sink_right_x - 0.2, sink_right_strap - 0.2, capm_x0 + 1.0, sink_right_strap + 0.2)

# A metal 2 shield on sink_right is placed under the out plate, so that the
# plate's area load lands on C_c instead of the substrate. It adds about
# 0.22 pF to C_c and 50 fF from sink_right to VSS.
box("met2", capm_x0 - 0.4, cap_y0 - 0.4, capm_x1 + 28.4, cap_y0 + 28.4)
box("met2", capm_x1 - 0.4, cap_y0 - 0.4, capm_x1 + 28.4, cap_y1 + 28.4)
track(sink_right_strap, sink_right_x, capm_x0)
via2(sink_right_x, sink_right_strap)

# ----------------------------------------------------------------------------
# Damping resistor
# ----------------------------------------------------------------------------

damp_head_y = cap_y1 + 11.0
resistor_y0 = damp_head_y - 1.1 - 30.0
stage1_head, damp_head = poly_resistor(resistor_x, resistor_y0, 1.41, 30.0)

via1(*stage1_head)
track(stage1_head[1], resistor_x, stage1_x)

via1(*damp_head)
via2(*damp_head)
via3(*damp_head)
square("met3", *damp_head, 0.6)
box("met4", resistor_x - 0.2, damp_head_y - 0.2, capm_x0 + 1.0, damp_head_y + 0.2)

# ----------------------------------------------------------------------------
# Top band: folding sources, PMOS cascodes, driver, power-down devices
# ----------------------------------------------------------------------------

ty1 = cap_y1 + 28.0 + 2.5
top_y = ty1 + 5.9
fold_left_t, fold_right_t, mirror_t, stage1_t, out_t, en_bar_t, vdd_t = (
    top_y - 1.0 - TRACK * k for k in range(7))
source_top = top_y + 12.0
cascode_top = top_y + 16.0
bias_p_y = source_top + 1.0
bias_pc_y = cascode_top + 1.0
en_t = bias_pc_y + TRACK
ty2 = en_t + 0.7

top_reach = {
    "vdd": (ty1, False), "vdd_top": (ty2, False), "vdd_track": (vdd_t, True),
    "bias_p": (bias_p_y, True), "bias_pc": (bias_pc_y, True), "en": (en_t, True),
    "fold_left": (fold_left_t, True), "fold_right": (fold_right_t, True),
    "mirror": (mirror_t, True), "stage1": (stage1_t, True), "en_bar": (en_bar_t, True),
    "out": (out_t, True),
}

# folding sources ABBA, 12 um fingers, a dummy finger on VDD at each end
source_x0 = RING_X + INSET
source_gates = ["vdd_top"] + ["bias_p"] * 8 + ["vdd_top"]
source_columns = ["vdd", "vdd", "fold_left", "vdd", "fold_right", "vdd", "fold_right", "vdd",
                  "fold_left", "vdd", "vdd"]
source_end = mos(source_x0, top_y, "p", 12, 1, source_gates, source_columns, "top", top_reach)

# PMOS cascodes side by side
cascl_x0 = source_end + GAP
cascl_end = mos(cascl_x0, top_y, "p", 16, 3, ["bias_pc"] * 6,
                ["fold_left", "mirror"] * 3 + ["fold_left"], "top", top_reach, lvt=True)
cascr_x0 = cascl_end + GAP
cascr_end = mos(cascr_x0, top_y, "p", 16, 3, ["bias_pc"] * 6,
                ["fold_right", "stage1"] * 3 + ["fold_right"], "top", top_reach, lvt=True)

# power-down pull-up and enable inverter pull-up
# As in the bottom band, the columns of a 0.15 um device leave away from
# its gate contact, here downwards, and the VDD columns reach the ring's
# right side on metal 2.
poff_x0 = cascr_end + GAP
poff_end = mos(poff_x0, top_y, "p", 1, 0.15, ["en"], ["stage1", "vdd_track"], "top", top_reach)
pen_x0 = poff_end + GAP
pen_end = mos(pen_x0, top_y, "p", 2, 0.15, ["en"], ["en_bar", "vdd_track"], "top", top_reach)
for x0, width in ((poff_x0, 1.0), (pen_x0, 2.0)):
    gate_x = x0 + SD + 0.075
    box("poly", gate_x - 0.175, top_y + width + 0.135, gate_x + 0.175, top_y + width + 0.505)
poff_vdd_x = poff_x0 + SD + 0.15 + SD / 2

# driver over the top-right square of C_c
drive_x0 = max(pen_end + GAP, capm_x1 + 2.0)
drive_end = mos(drive_x0, top_y, "p", 8, 1, ["stage1"] * 4, ["vdd", "out", "vdd", "out", "vdd"],
                "bottom", top_reach, lvt=True)
drive_out_x = drive_x0 + SD / 2 + 2 * 1.45

tx2 = drive_end + INSET
ring(RING_X, ty1, tx2, ty2, "n")

# The damping capacitor's bottom plate (VDD) runs up to the ring.
box("met3", capm_x0 - 0.2, cap_y1 + 22.0, capm_x0 + 22.2, ty1 + 0.2)
for k in range(8):
    x = capm_x0 + 1.0 + 2.8 * k
    via1(x, ty1)
    via2(x, ty1)

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# bottom band
first_tail = tail_x0 + SD / 2
first_lower = lower_x0 + SD / 2
track(bias_n_y, BIAS_N_X, sink_end)
track(bias_nc_y, BIAS_NC_X, casr_end)
track(en_low, en_x, nen_end)
track(en_bar_low, en_bar_link_x, noff_end)
track(tail_b, first_tail, tail_end)
track(sink_left_b, first_lower, casl_end)
track(sink_right_b, first_lower, casr_end)
track(mirror_b, first_lower, casl_end)
track(en_bar_b, en_bar_x, en_bar_link_x)
track(stage1_b, stage1_x, casr_end)
track(out_b, sink_x0 + SD / 2, noff_end)

# pair
track(inp_y, BOTTOM + 0.16, pair_end)
track(inn_y, BOTTOM + 0.16, pair_end)
track(tail_p, pair_x0, pair_end)
track(fold_left_p, pair_x0, fold_left_x)
track(fold_right_p, pair_x0, fold_right_x)

# top band
first_source = source_x0 + SD / 2
track(bias_p_y, BIAS_P_X, source_end)
track(bias_pc_y, BIAS_PC_X, cascr_end)
track(en_t, en_x, pen_end)
track(fold_left_t, first_source, cascl_end)
track(fold_right_t, first_source, cascr_end)
track(mirror_t, cascl_x0, cascl_end)
track(stage1_t, stage1_x, drive_end)
track(en_bar_t, en_bar_x, pen_end)
track(out_t, drive_x0 + SD / 2, drive_end)
track(vdd_t, poff_vdd_x, tx2)
via1(tx2, vdd_t)

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------

# tail from the bottom band up to the pair
box("met2", tail_x - 0.16, tail_b, tail_x + 0.16, tail_p)

# folding nodes
tapped_riser(fold_left_x, fold_left_p, fold_left_t)
tapped_riser(fold_right_x, fold_right_p, fold_right_t)

# between the outer bands
tapped_riser(mirror_x, mirror_b, mirror_t)
tapped_riser(stage1_x, stage1_b, stage1_head[1], stage1_t)
tapped_riser(en_bar_x, en_bar_b, en_bar_t)

# en_bar from the inverter's drain down to the pull-down's gate
tapped_riser(en_bar_link_x, en_bar_low, en_bar_b)

# out up from the sink's track and down from the driver's onto the plate
sink_out_x = sink_x0 + SD / 2 + 3 * 2.45
riser(sink_out_x, out_b, cap_y0)
via2(sink_out_x, out_b)
riser(drive_out_x, cap_y1 + 28.0, out_t)
via2(drive_out_x, out_t)

# sink_right up to its strap
riser(sink_right_x, sink_right_b, sink_right_strap)
via2(sink_right_x, sink_right_b)

# en from the top edge down to the bottom band
cell_top = ty2 + 1.2
tapped_riser(en_x, en_low, en_t, cell_top - 0.4)

# bias lines from the bottom edge
tapped_riser(BIAS_P_X, BOTTOM + 0.3, bias_p_y)
tapped_riser(BIAS_PC_X, BOTTOM + 0.3, bias_pc_y)
tapped_riser(BIAS_NC_X, BOTTOM + 0.3, bias_nc_y)
tapped_riser(BIAS_N_X, BOTTOM + 0.3, bias_n_y)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

cell_right = capm_x1 + 29.5
for name, x in (("bias_p", BIAS_P_X), ("bias_pc", BIAS_PC_X),
                ("bias_nc", BIAS_NC_X), ("bias_n", BIAS_N_X)):
    pin(name, x - 0.2, BOTTOM, x + 0.2, BOTTOM + 0.5)
via1(RING_X + 10.0, by1)
pin("vss", RING_X + 9.84, BOTTOM, RING_X + 10.16, by1)
via1(RING_X + 10.0, ty2)
pin("vdd", RING_X + 9.84, ty2, RING_X + 10.16, cell_top)
pin("en", en_x - 0.2, cell_top - 0.6, en_x + 0.2, cell_top)
pin("inp", BOTTOM, inp_y - 0.15, BOTTOM + 0.5, inp_y + 0.15)
pin("inn", BOTTOM, inn_y - 0.15, BOTTOM + 0.5, inn_y + 0.15)
out_pin_y = cap_y0 + 14.0
box("met3", capm_x1 + 28.0, out_pin_y - 0.5, cell_right, out_pin_y + 0.5)
via2(cell_right - 0.5, out_pin_y)
pin("out", cell_right - 0.7, out_pin_y - 0.2, cell_right, out_pin_y + 0.2)

write(sys.argv[1])

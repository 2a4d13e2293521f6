# ============================================================================
# holis_core.py    drawn layout of the HOLIS transimpedance core
# ============================================================================

import sys

from draw import (SD, STUB, TRACK, begin, box, mim, mos, pin, ring, tapped_riser, track,
                  via1, via2, via3, write)

begin("holis_core")

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

RING_X = 4.5                       # left ring centre line of every band
LEFT_BIAS_P, LEFT_BIAS_PC = 0.5, 1.5
LEFT_BIAS_NC, LEFT_BIAS_N = 2.5, 3.5
# inn sits next to the ring, away from the bias_pc riser, which follows VDD.
LEFT_INP, LEFT_INN = 2.5, 3.5
INSET = 0.745                      # ring centre line to the first diffusion
BOTTOM = 0.0                       # cell bottom edge

# ----------------------------------------------------------------------------
# Bottom band: folding sinks, folding cascodes, output sink and decoupling
# ----------------------------------------------------------------------------

by1 = BOTTOM + 1.2
device_y = by1 + 2.4
bias_n_y, bias_nc_y = device_y - 1.0, device_y - 1.7
band_top = device_y + 10.0
# a wider pitch than TRACK keeps the folding nodes and x apart
fold_p_b, fold_n_b, x_b, mirror_b, out_b = (band_top + 0.7 + 1.0 * k for k in range(5))
by2 = out_b + 0.7

bottom_reach = {
    "vss": (by1, False), "bias_n": (bias_n_y, True), "bias_nc": (bias_nc_y, True),
    "fold_p": (fold_p_b, True), "fold_n": (fold_n_b, True), "x": (x_b, True),
    "mirror": (mirror_b, True), "out": (out_b, True),
}

# sinks ABBA, 7.5 um fingers, dummies at both ends
sink_x0 = RING_X + INSET
sink_gates = ["vss"] + ["bias_n"] * 8 + ["vss"]
sink_columns = ["vss", "vss", "fold_p", "vss", "fold_n", "vss", "fold_n", "vss", "fold_p", "vss", "vss"]
sink_end = mos(sink_x0, device_y, "n", 7.5, 2, sink_gates, sink_columns, "bottom", bottom_reach,
               light=("fold_p", "fold_n"))

# output sink
sinko_x0 = sink_end + 1.0
sinko_end = mos(sinko_x0, device_y, "n", 10, 2, ["bias_n"] * 4,
                ["vss", "out", "vss", "out", "vss"], "bottom", bottom_reach)

# folding cascodes, same orientation, diffusion break between them, next to
# the corridor so that x and mirror stay short
casnp_x0 = sinko_end + 1.0
casnp_end = mos(casnp_x0, device_y, "n", 10, 0.5, ["bias_nc"], ["fold_p", "x"], "bottom", bottom_reach)
casnn_x0 = casnp_end + 1.0
casnn_end = mos(casnn_x0, device_y, "n", 10, 0.5, ["bias_nc"], ["fold_n", "mirror"], "bottom", bottom_reach)

# bias_nc decoupling, four 10 um by 3 um fingers under the corridor
dec_x0 = casnn_end + 1.0
dec_end = mos(dec_x0, device_y, "n", 10, 3, ["bias_nc"] * 4, ["vss"] * 5, "bottom", bottom_reach)

# ----------------------------------------------------------------------------
# Middle band: input pair
# ----------------------------------------------------------------------------

py1 = by2 + 1.6
row_low = py1 + 2.4
inp_low, inn_low = row_low - 1.0, row_low - 1.7
fold_n_1 = row_low + 10.7
fold_p_1 = fold_n_1 + 1.0
fold_p_2 = fold_p_1 + TRACK
fold_n_2 = fold_p_2 + 1.0
row_high = fold_n_2 + 0.7
inn_high, inp_high = row_high + 11.0, row_high + 11.7
py2 = row_high + 12.4

pair_x0 = RING_X + INSET
units = "ABBA" * 5
high_gates, low_gates = ["tail"], ["tail"]
high_columns, low_columns = ["tail", "tail"], ["tail", "tail"]
for unit, pattern in zip(units, "BAAB" * 5):
    high_gates += ["inp" if unit == "A" else "inn"] * 2
    low_gates += ["inp" if pattern == "A" else "inn"] * 2
    high_columns += ["fold_p" if unit == "A" else "fold_n", "tail"]
    low_columns += ["fold_p" if pattern == "A" else "fold_n", "tail"]
high_gates.append("tail")
low_gates.append("tail")
high_columns.append("tail")
low_columns.append("tail")

high_reach = {"tail": (py2, False), "inn": (inn_high, True), "inp": (inp_high, True),
              "fold_p": (fold_p_2, True), "fold_n": (fold_n_2, True)}
low_reach = {"tail": (py1, False), "inp": (inp_low, True), "inn": (inn_low, True),
             "fold_p": (fold_p_1, True), "fold_n": (fold_n_1, True)}
pair_end = mos(pair_x0, row_high, "p", 10, 0.5, high_gates, high_columns, "top", high_reach,
               lvt=True, light=("fold_p", "fold_n", "tail"))
mos(pair_x0, row_low, "p", 10, 0.5, low_gates, low_columns, "bottom", low_reach,
    lvt=True, light=("fold_p", "fold_n", "tail"))
px2 = pair_end + INSET
ring(RING_X, py1, px2, py2, "n")

# ----------------------------------------------------------------------------
# Corridor between the bands
# ----------------------------------------------------------------------------

fold_p_x = px2 + 1.3
fold_n_x = fold_p_x + 1.5
mirror_x = fold_n_x + 1.5
x_x = mirror_x + 1.5
out_x = x_x + 1.8

# ----------------------------------------------------------------------------
# Top band: tail, mirror load with cascodes, output driver
# ----------------------------------------------------------------------------

ty1 = py2 + 2.2
tail_y = ty1 + 0.7
tail_x0 = RING_X + INSET
tail_dev_y = ty1 + 1.7
bias_p_y = tail_dev_y + 11.0
top_reach = {"vdd": (ty1, False), "tail": (tail_y, True), "bias_p": (bias_p_y, True)}
tail_end = mos(tail_x0, tail_dev_y, "p", 10, 1, ["bias_p"] * 8,
               ["vdd", "tail", "vdd", "tail", "vdd", "tail", "vdd", "tail", "vdd"], "top", top_reach)

stack_x0 = tail_end + 2.0
ISLAND_GAP = 0.65                  # keeps the islands' implant apart
cascode_width = 2 * 1.9 + 2 * 3.35 + 6.25 + 4 * ISLAND_GAP
mirror_x0 = stack_x0 + (cascode_width - 14.95) / 2
mirror_dev_y = ty1 + 2.4
mirror_gate_y = mirror_dev_y - 1.0
# mirror_c sits between the source tracks, away from x_c
src_n_lo, src_p_lo, mirror_c, src_n_hi, src_p_hi, x_c = (mirror_dev_y + 6.0 + TRACK * k for k in range(1, 7))
cascode_y = x_c + 0.7
bias_pc_y = cascode_y + 6.0
ty2 = cascode_y + 7.4

mirror_reach = {"vdd": (ty1, False), "mirror": (mirror_gate_y, True),
                "src_n": (src_n_lo, True), "src_p": (src_p_lo, True)}
mirror_gates = ["vdd"] + ["mirror"] * 8 + ["vdd"]
mirror_columns = ["vdd", "vdd", "src_n", "vdd", "src_p", "vdd", "src_p", "vdd", "src_n", "vdd", "vdd"]
mirror_end = mos(mirror_x0, mirror_dev_y, "p", 6, 1, mirror_gates, mirror_columns, "bottom", mirror_reach, lvt=True)

cascode_reach = {"vdd": (ty2, False), "bias_pc": (bias_pc_y, True),
                 "src_n": (src_n_hi, True), "src_p": (src_p_hi, True),
                 "mirror": (mirror_c, True), "x": (x_c, True)}
islands = [(["vdd"], ["vdd", "vdd"]),
           (["bias_pc"] * 2, ["src_n", "mirror", "src_n"]),
           (["bias_pc"] * 4, ["src_p", "x", "src_p", "x", "src_p"]),
           (["bias_pc"] * 2, ["src_n", "mirror", "src_n"]),
           (["vdd"], ["vdd", "vdd"])]
island_x = stack_x0
for island_gates, island_columns in islands:
    island_x = mos(island_x, cascode_y, "p", 5, 1, island_gates, island_columns, "top",
                   cascode_reach) + ISLAND_GAP
box("lvtn", stack_x0 - 0.18, cascode_y - 0.18, island_x - ISLAND_GAP + 0.18, cascode_y + 5.18)

# source joins and the mirror gate return
src_n_join = mirror_x0 - 0.5
src_p_join = mirror_end + 0.5
mirror_join = mirror_x0 - 1.2
box("met1", src_n_join - STUB / 2, src_n_lo, src_n_join + STUB / 2, src_n_hi)
via1(src_n_join, src_n_lo)
via1(src_n_join, src_n_hi)
box("met1", src_p_join - STUB / 2, src_p_lo, src_p_join + STUB / 2, src_p_hi)
via1(src_p_join, src_p_lo)
via1(src_p_join, src_p_hi)
box("met1", mirror_join - STUB / 2, mirror_gate_y, mirror_join + STUB / 2, mirror_c)
via1(mirror_join, mirror_gate_y)
via1(mirror_join, mirror_c)

# output driver, gates on the x track of the cascodes
drive_x0 = island_x + 1.0
drive_y = x_c - 11.0
drive_out_y = drive_y - 1.0
drive_reach = {"vdd": (ty1, False), "x": (x_c, True), "out": (drive_out_y, True)}
drive_end = mos(drive_x0, drive_y, "p", 10, 1, ["x"] * 4, ["vdd", "out", "vdd", "out", "vdd"],
                "top", drive_reach, lvt=True)

# power-down pull-up above the x track, en up to the top edge
# The 0.15 um gate contact sits closer to the columns than metal 1 spacing
# allows, so both columns leave downwards, and the vdd column reaches the
# ring's right side on metal 2. The gate gets a poly pad under its contact.
poff_x0 = drive_end + 1.0
poff_y = x_c + 1.6
poff_vdd_y = x_c + 0.9
en_y = poff_y + 2.0
poff_reach = {"x": (x_c, True), "vdd": (poff_vdd_y, True), "en": (en_y, True)}
mos(poff_x0, poff_y, "p", 1, 0.15, ["en"], ["x", "vdd"], "top", poff_reach)
en_x = poff_x0 + SD + 0.15 / 2
poff_vdd_x = en_x + 0.15 / 2 + SD / 2
box("poly", en_x - 0.175, poff_y + 1.135, en_x + 0.175, poff_y + 1.505)

# ----------------------------------------------------------------------------
# Rings of the outer bands
# ----------------------------------------------------------------------------

edge_x2 = max(dec_end + INSET, x_x + 1.0)
top_x2 = x_x + 1.0
ring(RING_X, by1, edge_x2, by2, "p")
ring(RING_X, ty1, top_x2, ty2, "n")

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# bottom band
first_sink = sink_x0 + SD / 2
track(bias_n_y, LEFT_BIAS_N, sinko_end)
track(bias_nc_y, LEFT_BIAS_NC, dec_end)
track(fold_p_b, first_sink, fold_p_x)
track(fold_n_b, first_sink, fold_n_x)
track(x_b, casnp_x0, x_x)
track(mirror_b, casnn_x0, mirror_x)

# pair
track(inp_low, LEFT_INP, pair_end)
track(inn_low, LEFT_INN, pair_end)
track(inn_high, LEFT_INN, pair_end)
track(inp_high, LEFT_INP, pair_end)
track(fold_n_1, pair_x0, fold_n_x)
track(fold_p_1, pair_x0, fold_p_x)
track(fold_p_2, pair_x0, fold_p_x)
track(fold_n_2, pair_x0, fold_n_x)

# top band
track(tail_y, tail_x0, tail_end)
track(bias_p_y, LEFT_BIAS_P, tail_end)
track(bias_pc_y, LEFT_BIAS_PC, island_x)
track(mirror_gate_y, mirror_join, mirror_x)
track(src_n_lo, src_n_join, mirror_end)
track(src_p_lo, mirror_x0, src_p_join)
track(src_n_hi, src_n_join, island_x)
track(src_p_hi, stack_x0, src_p_join)
track(mirror_c, mirror_join, island_x)
track(drive_out_y, drive_x0, out_x)
track(poff_vdd_y, poff_vdd_x, top_x2)
via1(top_x2, poff_vdd_y)

# ----------------------------------------------------------------------------
# Compensation capacitor
# ----------------------------------------------------------------------------

# The top plate (capm, first terminal of the kit's model) is fold_p, and the
# metal 3 bottom plate is out, so its substrate load sits on a driven node.
# The plate runs 1.5 um past capm to the out riser, because other metal 3
# within 1.34 um of capm is an error in Magic's rules.
cap_x0 = out_x - 0.2
cap_y0 = py1 + 2.0
box("met3", cap_x0, cap_y0, cap_x0 + 24.1, cap_y0 + 22.4)
capm_x0, capm_y0 = cap_x0 + 1.9, cap_y0 + 0.2
mim(capm_x0, capm_y0, 22.0)

# fold_p strap on metal 4 from its riser, over the corridor, to capm
strap_y = cap_y0 + 4.95
via3(fold_p_x, strap_y)
box("met4", fold_p_x - 0.2, strap_y - 0.2, capm_x0 + 1.0, strap_y + 0.2)

# ----------------------------------------------------------------------------
# Risers
# ----------------------------------------------------------------------------

# inputs
tapped_riser(LEFT_INP, inp_low, inp_high)
tapped_riser(LEFT_INN, inn_low, inn_high)

# folding nodes
tapped_riser(fold_p_x, fold_p_b, fold_p_1, fold_p_2)
tapped_riser(fold_n_x, fold_n_b, fold_n_1, fold_n_2)

# mirror and x between the outer bands
tapped_riser(mirror_x, mirror_b, mirror_gate_y)
track(x_c, stack_x0 + 1.9 + 3.35 + 2 * ISLAND_GAP, x_x)
tapped_riser(x_x, x_b, x_c)

# out, on the bottom plate
tapped_riser(out_x, drive_out_y, out_b)

# bias lines to the bottom edge
tapped_riser(LEFT_BIAS_P, BOTTOM + 0.3, bias_p_y)
tapped_riser(LEFT_BIAS_PC, BOTTOM + 0.3, bias_pc_y)
tapped_riser(LEFT_BIAS_NC, BOTTOM + 0.3, bias_nc_y)
tapped_riser(LEFT_BIAS_N, BOTTOM + 0.3, bias_n_y)

# tail from the top band down to the pair ring
for column in (1, 3, 5, 7):
    x = tail_x0 + SD / 2 + column * 1.45
    box("met2", x - 0.16, py2, x + 0.16, tail_y)
    via1(x, py2)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

cell_right = cap_x0 + 25.1
cell_top = ty2 + 1.2
for name, x in (("bias_p", LEFT_BIAS_P), ("bias_pc", LEFT_BIAS_PC),
                ("bias_nc", LEFT_BIAS_NC), ("bias_n", LEFT_BIAS_N)):
    pin(name, x - 0.2, BOTTOM, x + 0.2, BOTTOM + 0.5)
via1(RING_X + 10.0, by1)
pin("vss", RING_X + 9.84, BOTTOM, RING_X + 10.16, by1)
via1(RING_X + 10.0, ty2)
pin("vdd", RING_X + 9.84, ty2, RING_X + 10.16, cell_top)
pin("en", en_x - 0.16, en_y, en_x + 0.16, cell_top)
pin_y = (fold_p_1 + fold_p_2) / 2
for name, x in (("inp", LEFT_INP), ("inn", LEFT_INN)):
    y = pin_y + (0.5 if name == "inp" else -0.5)
    via2(x, y)
    pin(name, 0.0, y - 0.16, x, y + 0.16)
track(out_b, sinko_x0, cell_right)
pin("out", cell_right - 0.5, out_b - 0.15, cell_right, out_b + 0.15)

write(sys.argv[1])

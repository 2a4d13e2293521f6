============
HOLIS layout
============

The four leaf blocks of HOLIS are drawn by short klayout.db scripts in
layout/, one for each block, which write build/gds/CELL.gds from the kit's
layers. The shapes that every block uses (vias, tracks, risers, MOS
fingers, tap rings and MIM squares) are in layout/draw.py. The macro,
holis_top, is drawn by layout/holis_top.py, which places the four leaf
GDS files as cell instances and joins them with straight straps (section
6). ``make gds`` runs the five scripts, and CI builds the GDS from source
before sign-off. Every bench of the whole circuit simulates the four
extracted leaves together with the macro's extracted top-level wiring.

1. Cells
========

The cells, their sizes and their own sign-off are listed in the following
table. Each configuration requires zero errors in the kit's KLayout deck
and in Magic's rules, an LVS match against the circuit file and the
extracted netlist, and holds one row on the block alone (two for the bias
tree). Every one of them ended SIGNOFF PASS in the runs ``signoff run
signoff/CELL.toml`` of 2026-12-25 recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 18 20 14 48

   * - Cell
     - Size (um)
     - Area (um2)
     - Row of its own configuration
   * - holis_core
     - 79.0 by 73.6
     - 5,814
     - core_gain, open-loop DC gain at least 70 dB
   * - holis_feedback
     - 98.7 by 55.5
     - 5,478
     - force_high_switch, high-range force switch at most 9 kOhm
   * - holis_buffer
     - 105.8 by 106.6
     - 11,283
     - buffer_phase_margin, unity-gain margin into 2 pF at least 55 deg
   * - holis_bias
     - 68.5 by 30.9
     - 2,118
     - bias_sink and bias_source, unit sink and unit source each copying
       9.7 uA to 10.3 uA of the 10 uA IBIAS
   * - holis_top
     - 289.35 by 110.0
     - 31,828
     - macro_bandwidth_low, 20 kOhm bandwidth of the whole extracted
       macro at least 5 MHz

Every split device keeps the total width and length of its circuit file,
so LVS merges the fingers and compares the sums. A dummy finger has its
gate, source and drain on one net, and a dummy resistor has both heads on
VSS, and LVS drops both. Every port is labelled on metal 2 in the top
cell. The pictures are generated from the GDS by ``make layout-png``.

The wiring capacitance of every block is read with ``make layout-caps``,
which extracts each block with ``signoff extract`` and sums every
capacitor that touches a net. Coupling between the two plates of a MIM
capacitor, which Magic extracts at the plate edge, belongs to the
capacitor and is left out of the sums, up to the plate edge's 0.48 fF per
um of perimeter measured on the core; anything between the two plate nets
beyond that is wiring and counts. The tool prints what it left out on its
own line. The figures in sections 2.4, 3.3, 4.3 and 5.2 are from the run
of ``make layout-caps`` of 2026-12-25 on the layouts described here. The
limits are those of the plan (HOLIS architecture, sections 10 and 12) and
gate nothing.

2. Core
=======

The core (holis_core) is drawn by layout/holis_core.py.

.. image:: holis_core_layout.png

2.1 Floorplan
-------------

The cell is three bands, each inside its own guard ring, with a routing
corridor and the compensation capacitor C_c on the right. The bands are listed
in the following table from the top.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Band
     - Ring
     - Devices
   * - Top
     - n-tap on VDD, VDD n-well
     - xtail (eight 10 um fingers), the mirror row xmirn and xmirp with
       their cascodes xcaspn and xcaspp in the row above, the output
       driver xdrive, and the power-down pull-up xpoff above the x track
   * - Middle
     - n-tap on tail, own n-well
     - input pair xinp and xinn, two rows of 42 fingers of 10 um by 0.5 um
   * - Bottom
     - p-tap on VSS
     - folding sinks xsinkp and xsinkn, output sink xsinko, folding
       cascodes xcasnp and xcasnn beside the corridor, and the bias_nc
       decoupling xdec (four 10 um by 3 um fingers) under the corridor

Within a band, device stubs run on metal 1 to horizontal metal 2 tracks,
and metal 3 risers join the bands. The corridor between the pair's ring and
the capacitor carries fold_p, fold_n, mirror and x. The capacitor's metal 3
bottom plate is out and runs 1.5 um past capm to the out riser, which joins
the driver's and the sink's out tracks. The top plate (capm, the first
terminal of the kit's model) is fold_p, reached by via3 and a metal 4 strap
from the fold_p riser. The gate of xpoff is too close to its columns for a
metal 1 gate stub, so both columns leave downwards, the VDD column reaches
the ring on metal 2, and the gate has a poly pad under its contact.

2.2 Matching
------------

Every split device keeps the total width and length of the schematic, so
LVS merges the fingers and compares the sums. The arrangements are listed
in the following table. A dummy finger has its gate, source and drain on
one net, and LVS drops it.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Devices
     - Arrangement
   * - xinp, xinn
     - Units of two fingers sharing a drain, ABBA five times in the upper
       row over BAAB five times in the lower row, a dummy finger on tail
       at each row end. Upper gates are contacted above and lower gates
       below, each side on one near and one far track.
   * - xsinkp, xsinkn
     - Four units of two 7.5 um fingers in ABBA, a dummy finger on VSS at
       each end
   * - xmirn, xmirp
     - Four units of two 6 um fingers in ABBA, a dummy finger on VDD at
       each end
   * - xcaspn, xcaspp
     - Islands A, BB, A of 5 um fingers in the row above the mirror,
       diffusion breaks between them and a dummy island on VDD at each end
   * - xcasnp, xcasnn
     - Side by side in the same orientation, a diffusion break between
       them

2.3 Ports
---------

Every port is labelled on metal 2 at the cell edge, as listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
   * - inp, inn
     - left, at the height of the pair
   * - out
     - right, on the bottom band's out track
   * - bias_p, bias_pc, bias_nc, bias_n
     - bottom, at the left
   * - vss
     - bottom, from the p-tap ring
   * - vdd
     - top, from the VDD ring
   * - en
     - top, from the gate of xpoff

2.4 Extracted capacitance
-------------------------

The wiring capacitance of each net, summed over every extracted capacitor
that touches it, is compared in the following table with the budget of the
plan (HOLIS architecture, section 10). Magic extracts 42.8 fF between
the two plates of C_c. The plate edge's 42.2 fF of it belongs to the
capacitor, whose fitted value in the model includes it, and is left out,
and the other 0.5 fF counts on fold_p and out. The schematic has no wiring inside the core, so all of it is
added.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 54

   * - Net
     - Budget (fF)
     - Extracted (fF)
     - Largest parts
   * - inp, inn
     - 10
     - 53.4, 52.4
     - Over. 27 fF to tail from the gate fingers beside the source
       strips, 9 fF to 10 fF to their own folding node, 12 fF between
       the two inputs. Matched within 1.0 fF.
   * - x
     - 15
     - 20.4
     - Over. 5.7 fF to VDD, the riser from the top band to xcasnp and the
       driver's gate track
   * - mirror
     - 15
     - 26.1
     - Over. 8.6 fF to VDD in the mirror row, the riser to xcasnn
   * - fold_p, fold_n
     - 25
     - 52.7, 50.9
     - Over. 20.9 fF to tail in the pair rows, 10.7 fF between the two
       nodes, 7.4 fF of fold_p to VSS from its metal 4 strap. Matched
       within 1.8 fF.
   * - src_p, src_n
     - 25
     - 12.9, 14.0
     - Within
   * - tail
     - 200
     - 251.8
     - The pair's n-well to the substrate is most of it, within the 0.2 pF
       that the well is budgeted. The rest is the pair's gate and drain
       fingers.
   * - out
     - 30
     - 29.3
     - Within. 16.4 fF to VSS

The capacitance on fold_p sits inside the core's local loop through C_c and
the folding cascode. With 2 um folding cascodes
that loop oscillated at 70 MHz in the 20 kOhm range on the extracted core
although the schematic showed nothing, as HOLIS design failures,
section 6.3, records. The 0.5 um cascodes and the bias_nc decoupling keep
the core output's rise with frequency at 0.12 dB at most (row
core_peaking).

3. Feedback network
===================

The feedback network (holis_feedback) is drawn by layout/holis_feedback.py.

.. image:: holis_feedback_layout.png

3.1 Floorplan
-------------

The range decoder and the eight lvt switches share one NMOS row over a VSS
tap strip and one PMOS row under a VDD tap strip in the n-well, with the
decoder on the left and the switches on the right. Each decoder gate is an
NMOS and a PMOS on the same gate net, one on each side of the channel
between the rows, which carries the gate tracks. The delay resistor xrd
runs up the left edge beside the range_slow riser, and the delay capacitor
xcd sits above the decoder with its bottom plate on VSS. The resistor row
stands on the right of the switches in a p-tap ring on VSS, and C_high and
C_low are stacked to the right of the ring with their metal 3 bottom
plates joined as IIN. C_low hangs from its top edge, so a taller C_low
grows out of the bottom of the cell without reaching another net. The IIN
pin is on the right edge, RANGE and EN on the left, CORE_OUT, SENSE and
VSS on the bottom, and VDD on the top.

In the 200 kOhm range fl is the idle branch and follows IIN through R_low,
so any current that VDD couples into fl reaches IIN and costs supply
rejection (HOLIS design failures, section 7.6). fl therefore takes only
inner strips of the low-range PMOS switches, each shared by two fingers:
the four inner strips of xpfl, whose outer strips are CORE_OUT, and the
middle strip of xpsl, drawn as two 2 um fingers with SENSE outside. The
PMOS row closes up to a 0.3 um gap before xpsl, with psdm and lvtn joined
across it, so that the risers and pins stay where they were. Above the PMOS
row fl takes the track nearest the devices and CORE_OUT the one beside the
VDD strip, which keeps fl's stubs short over the well.

3.2 Matching
------------

The thirteen res_high_po units of 0.69 um by 41.35 um stand in one row at
a pitch of 1.5 um, all in the same orientation. From left to right they
are a dummy, R_high's ten units from fh, R_low's unit xrl, and a dummy, so
xrl sits at the IIN end beside R_high's last unit. R_high runs up and down
the row, so fh and IIN are both at the top. Each unit's resistor marker
(66/13) is drawn exactly as long as its circuit file's l, because Magic
reports the marker's length, and each head carries one 0.19 um by 2.0 um
contact slot. The extracted netlist reads l=41.35 for all eleven units and
l=50 for xrd. LVS compares each resistor's width and length after series
units are merged. Two plants on copies of the script were refused, a unit
drawn 0.35 um wide and a unit whose marker was 5 um short ("W=0.69
L=41.35 in the schematic and W=0.69 L=36.35 in the layout"), so the
sign-off tool's note that resistor bodies are not compared does not cover
their size. The feedback_switch bench measures R_high at 200.01 kOhm and
R_low at 20.001 kOhm at tt on the extracted layout, as on the schematic.
C_high and C_low are each one MIM square, and no junction of a switch
touches IIN.

3.3 Extracted capacitance
-------------------------

The wiring capacitance of the nets that the plan limits is compared in the
following table with the limits.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Net
     - Limit (fF)
     - Extracted (fF)
     - Largest parts
   * - IIN
     - 40
     - 15.3
     - Within. 15.1 fF to VSS, the joined bottom plates' edges and the
       pin track
   * - any decoder or gate-drive net to IIN
     - 0.5
     - 0
     - Within. Magic extracted no capacitor between them.
   * - fh
     - 100
     - 23.0
     - Within. 8.0 fF to VSS, 5.9 fF to SENSE, 4.7 fF to fl
   * - fl
     - 100
     - 27.8
     - Within. 8.0 fF to CORE_OUT, 4.7 fF to fh, 1.3 fF to low_gate_p,
       0.8 fF to VDD

Left out as plate-edge coupling are 13.3 fF between fh and IIN and
38.7 fF between fl and IIN, which add to C_high and C_low. Both are under
the 23 fF and 40 fF that the core's 0.48 fF per um of perimeter allows,
so nothing between those plate nets counts as wiring. The model bench
fits C_F of 323 fF and 952 fF at tt (HOLIS datasheet, section 7), against
295 fF and 900 fF from the schematic. The 8.0 fF from CORE_OUT to fl is
the one coupling that the schematic has no counterpart for: in the
200 kOhm range fl is the idle branch and follows IIN, so it carries a path
from CORE_OUT straight to IIN that the model bench had to allow for (HOLIS
design failures, section 7.2).

4. Buffer
=========

The buffer (holis_buffer) is drawn by layout/holis_buffer.py.

.. image:: holis_buffer_layout.png

4.1 Floorplan
-------------

The cell is three bands like the core. The bottom band, in a p-tap ring on
VSS, holds xtail, the NMOS mirror xsnl and xsnr, the cascodes xcnl and
xcnr, the output sink xsink, and the enable inverter's NMOS with xnoff. The
middle band holds the native input pair in its own VSS ring on the left, a
corridor of metal 3 risers (fold_left, fold_right, mirror, en_bar, en and
stage1) with the vertical damping resistor and the sink_right riser in the
middle, and the capacitors as a two by two grid on the right. The damping
capacitor takes the top left place, and C_c's three squares take the other
three on one merged metal 3 plate, which is OUT. The top band, in an n-tap
ring on VDD, holds the folding sources, the PMOS cascodes, xpoff, the
enable inverter's PMOS and the driver. The driver sits above one C_c square
and the sink below another, so OUT drops straight onto the plate with no
long riser. INP and INN leave on the left edge and OUT on the right edge
of the plate, and the bias pins, VSS, VDD and EN follow the core's scheme.

A metal 2 shield on sink_right is drawn under the OUT plate. It turns the
plate's area capacitance to the substrate into capacitance to sink_right,
which is in parallel with C_c, and it gives the buffer 2.4 deg more phase
margin at ff_cold. Section 4.3 gives its cost.

4.2 Matching
------------

The arrangements are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Devices
     - Arrangement
   * - xinp1, xinp2, xinn1, xinn2
     - Sixteen nfet_03v3_nvt fingers of 25 um by 0.9 um, eight a side,
       as units of two fingers sharing a drain in ABBA ABBA, a dummy
       finger on tail at each end, in their own guard ring. The row
       carries thick oxide (75/20), the native marker (81/60), and lvtn
       with the tip implant (125/20) over the gates, as Magic writes for
       this device. INP's gates are contacted above the row and INN's
       below.
   * - xsrcl, xsrcr
     - ABBA of 12 um fingers, a dummy finger on VDD at each end
   * - xsnl, xsnr
     - ABBA of 4 um fingers, a dummy finger on VSS at each end
   * - xcpl, xcpr and xcnl, xcnr
     - Side by side in the same orientation
   * - xdampr
     - One res_high_po of 1.41 um by 30 um, two contact slots at each
       head, extracted as l=30 under the 1p41 model

4.3 Extracted capacitance
-------------------------

The wiring capacitance of the limited nets and of the nets inside the
buffer's loops is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Net
     - Limit (fF)
     - Extracted (fF)
     - Largest parts
   * - inp (SENSE)
     - 20
     - 18.9
     - Within. 6.6 fF to fold_right, 6.0 fF to tail, 3.4 fF to VSS
   * - out
     - 40
     - 293.8
     - Over. 266.5 fF to sink_right beyond C_c's plate edges, most of it
       the shield, 14.6 fF to VSS. 105.9 fF without the shield.
   * - stage1
     - none
     - 39.6
     -
   * - sink_right
     - none
     - 345.7
     - 266.5 fF of it to OUT, and about 50 fF the shield to VSS
   * - fold_left, fold_right
     - none
     - 45.2, 49.0
     -

Magic extracts 427.8 fF between OUT and sink_right. The edges of C_c's
three squares account for 161.3 fF of it at the core's 0.48 fF per um of
perimeter, which is left out; the rest counts on OUT. The shield adds
about 220 fF of that rest, in parallel with C_c (about 4.6 % more C_c),
and takes about 32 fF from OUT to VSS. OUT is over its 40 fF limit with
the shield (293.8 fF) and without it (105.9 fF, a copy of the layout with
the shield deleted, extracted the same way). The limit gates nothing, and
the shield stays for the phase margin: it raised the extracted buffer's
margin at ff_cold from 59.0 deg to 61.4 deg and lowered its unity-gain
frequency by about 4 %, in block runs on the layouts with and without
it.

5. Bias tree
============

The bias tree (holis_bias) is drawn by layout/holis_bias.py.

.. image:: holis_bias_layout.png

5.1 Floorplan and matching
--------------------------

The NMOS band lies at the bottom in a p-tap ring on VSS, and the PMOS band
above it in an n-well with an n-tap ring on VDD. In each band the unit
devices stand on the left with their drains on the left and sources on the
right and every gate contacted on the same side, and the 0.15 um
power-down switches stand on the right. The NMOS row is xndnc, xnsp,
xnref, xnspc, then the bias_n cascode xncn and its diode xndn in one
diffusion, so the reference diode sits between the two sinks that copy it.
Each of the three long devices has two 5.5 um by 5 um fingers about its
drain and reaches down towards the ring, where no track runs under the
units. The PMOS row is xpsnc, xpdp, xpsn, then the lvt cascodes xpcp and
xpcn, so the bias_p diode sits between the two sources it feeds. The
cascode diode xpdpc stands over xnspc, which feeds it, and xndnc under
xpsnc. The cascode sources diode_n, diode_p and source_n reach their
power-down switches on metal 2 at the heights of the en_bar and
ibias_copy tracks, which run only right of the switches. The four bias
lines leave on the top edge at x = 0.5 um, 1.5 um, 2.5 um and 3.5 um, the
positions of the core's own bias pins on its bottom edge, so a top level
can join them with straight wires. VSS and VDD keep their pins at
x = 9.645 um and 7.645 um. IBIAS and EN leave on the right edge at
y = 13.95 um and 14.65 um.

5.2 Extracted capacitance
-------------------------

No row sees the bias tree's wiring, so it has no limit. The lines carry
19.9 fF (bias_p), 22.4 fF (bias_pc), 18.4 fF (bias_nc) and 18.2 fF
(bias_n), and IBIAS 16.0 fF (``make layout-caps``, 2026-12-25). The
macro's top-level wiring adds 32 fF to 45 fF to each line (section 6.2). The long
devices and the cascodes, with the wider cell, added 4 fF to 10 fF to
each line.

6. Macro
========

The macro (holis_top) is drawn by layout/holis_top.py in 289.35 um by
110.0 um (31,828 um2), 28.9 % more than the 24,693 um2 of the four leaves'
bounding boxes. The script reads each leaf's ports from the labels of its
GDS, so a leaf that moves a port moves the strap with it.

.. image:: holis_top_layout.png

6.1 Floorplan
-------------

The leaves stand in one row, as listed in the following table from the
left. The buffer sets the macro's height. The core's inn port is on its
left edge and the feedback network's iin port on its right edge, so the
network is mirrored to turn iin towards the core (HOLIS design review,
DR-20). The bias tree sits under the core, where its four bias pins face
the core's own.

.. list-table::
   :header-rows: 1
   :widths: 20 34 46

   * - Leaf
     - Orientation
     - Lower left corner of the cell (um)
   * - holis_bias
     - as drawn
     - 0, 0 (under the core)
   * - holis_core
     - as drawn
     - 0, 36.4 (top edge on the macro's)
   * - holis_feedback
     - mirrored about its vertical axis
     - 81.0, 49.5 (its right edge, iin, now at x = 81.0)
   * - holis_buffer
     - as drawn
     - 182.51, 3.4

IIN runs on metal 4 from the network's iin riser, crosses to the core
over the gap between the core's pair ring and its top band, and lands on
the core's upper inn track beside the input pair. The gap is the height
at which the strap couples least to VDD (HOLIS design failures, section
8.1). The IIN and VREF pins are the core's own input ports at the macro's
left edge, so the IIN pin-to-core strap has no length. CO leaves the
core's right edge and runs on metal 3 under the network to its core_out
port, and SENSE runs on metal 2 under the network and rises beside the
buffer into its non-inverting input. OUT runs round the buffer's bottom
edge, because the buffer's out and inn ports are on opposite edges. The
bias lines run straight up from the tree into the core, and on metal 3
tracks in the gap under the core and the network to the buffer's bottom
pins. RANGE, EN and IBIAS enter along the bottom edge, away from IIN.
RANGE rises under the network and joins the gap beside it above the OUT
riser. EN rises in that gap and crosses to the core and the buffer over
their top strips, 9 um above the network's IIN plates. VDD is a metal 4
strap over the top strips of core, network and buffer. The bias tree's
VDD runs on metal 4 under the core and the network and rises beside the
network, so that no VDD strap passes the core's inputs. VSS is a metal 4
strap along the bottom edge.

6.2 Wiring estimate and extracted wiring
----------------------------------------

Each strap's capacitance was estimated from its length at 0.1 fF per um
for metal 2 or metal 3 over bare field and 0.16 fF per um for a
minimum-width metal 4 strap over a leaf's metal (HOLIS design review,
DR-20), and is compared in the following table with the limit of the plan
(HOLIS architecture, section 13) and with the top-level wiring that
``make layout-caps`` reads from the extracted macro, less the four
leaves' own extracted netlists. The extracted figures are from the run of
``make layout-caps`` of 2026-12-25. The limits gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 28 12 12 10 18

   * - Net
     - Strap
     - Length (um)
     - Estimate (fF)
     - Limit (fF)
     - Extracted (fF)
   * - IIN
     - metal 4 over the core
     - 69.7
     - 11.1
     - 20
     - 5.84
   * - IIN to RANGE, EN, OUT
     - nearest approach 9 um
     - 
     - 0
     - 0.2 each
     - 0.000 each
   * - CO
     - metal 3 under the network
     - 60.1
     - 6.0
     - 20
     - 5.38
   * - SENSE
     - metal 2 under the network
     - 58.6
     - 5.9
     - 20
     - 5.03
   * - OUT
     - metal 2 and 3 round the buffer
     - 171.9
     - 17.2
     - 30
     - 14.82
   * - bias_p, bias_pc, bias_nc, bias_n
     - metal 2 and 3, 0.7 um pitch
     - 219 to 224
     - 22 each
     - 50 each
     - 37.3, 44.5, 43.1, 31.9

Every strap is within its limit. Of IIN's 5.84 fF, 4.56 fF is to ground
or to nets inside the core, 0.54 fF to VDD, 0.47 fF to CO and 0.28 fF to
VREF. The bias lines are above their estimate because each couples about
20 fF to its neighbour along the tracks under the core and the network,
and bias_p a further 6.3 fF to the bias tree's VDD strap beside it. IIN's
coupling to VDD decides the supply rejection at 1 MHz, about 0.4 dB for
each femtofarad in the 200 kOhm range, so the floorplan was set by it
(HOLIS design failures, section 8.1).

6.3 Views
---------

``make lef`` writes build/lef/holis_top.lef from the GDS with Magic
(layout/lef.tcl). Each label of the macro's top cell becomes a pin on its
own metal, numbered in the subcircuit's order, and the rest of the macro
is obstruction. ``make top-wiring`` writes the generated subcircuit
holis_top_wiring (benches/holis_top_wiring.spice) from the extracted
macro less its leaves, and the benches add it to the four extracted
leaves. signoff/holis_top.toml requires zero DRC errors in both decks, an
LVS match of the flattened macro against circuits/holis_top.spice, a LEF
that passes the lef check, the committed wiring file equal to the one just
built, and the row macro_bandwidth_low on the whole extracted macro.

7. Layout faults
================

Each drawn block's configuration may plant a fault in its layout script,
rebuilt by ``make gds`` and caught by LVS. The three faults are listed in
the following table. The circuit faults of signoff/holis.toml that fall in a
drawn block (range_decoder and c_low in the feedback network, standby_sink
in the bias tree) patch the circuit file and the layout script together,
so that LVS still matches and the row must catch the change (HOLIS design
review, DR-13).

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Fault
     - Configuration
     - Change
   * - core_layout
     - holis_core.toml
     - C_c's metal 4 strap on the x riser instead of fold_p
   * - feedback_layout
     - holis_feedback.toml
     - xnfh's gate on the low_gate_n track instead of high_gate_n
   * - top_layout
     - holis_top.toml
     - the SENSE strap rising beside the buffer to its inn port instead of
       inp, so that it lands on OUT

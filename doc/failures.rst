=====================
HOLIS design failures
=====================

Each failure met while building HOLIS is kept here with its cause and fix,
and each limit still missed is kept with every attempt made on it. The
figures of sections 1 to 3 come from the schematic, in a ``signoff sim`` run
of the bench and corner named beside it, or in ``make crossings`` for the
crossing corners. Those of section 4 come from the extracted core, with the
other blocks on the schematic, in the runs named there, and those of
section 5 from the Verilog-A model beside the same transistors in the model
bench. Section 6 covers the power-down mode and supply rejection, with the
runs named in each entry, and section 7 the drawing of the feedback
network, the buffer and the bias tree, with all four blocks extracted.
Section 8 covers the macro, and section 9 HOLIS-C in transistors.

1. Bias tree
============

1.1 bias_n left floating
------------------------

The first bias tree took bias_n from the reference diode at the IBIAS pin,
but a subcircuit cannot join two of its ports without an element, so the
bias_n port was left unconnected and the bias bench stopped on a missing
node. The tree now regenerates bias_n in a second diode fed from bias_p,
which is the fourth 10 uA branch of the plan.

2. Core and buffer
==================

2.1 Low-range phase margin and overshoot at the hot crossings
-------------------------------------------------------------

The first run of the crossing corners missed two rows. With fast
transistors at 125 C and 1.62 V (ff_hot), loop_margin_low read 46.5 deg and
overshoot_low 14.7 %, and with slow transistors, 125 C and low passives it
read 48.9 deg and 10.0 %. The core's output stage ran at 60 uA, so g_m2 was
0.51 mS and its pole sat near the low range's crossover. The overshoot fell
mostly on the falling edge, 5.3 % at the core output against 9.4 % at OUT,
because the buffer rang at 0.5 V input, where its own margin was 62 deg.

The core's output sink was raised from 60 uA to 100 uA (g_m2 0.70 mS at tt)
and the buffer's from 100 uA to 140 uA. At ff_hot the low range then reads
53.7 deg and 3.8 %, and supply power at tt rose from 0.81 mW to 0.96 mW.

2.2 Core mirror node in triode at ss_cold
-----------------------------------------

With pfet_01v8 lower devices in the core's mirror load, the diode put the
mirror node near 0.33 V at 1.62 V and -40 C, which left the NMOS cascode
under it in triode. The lower devices are now pfet_01v8_lvt, sized to stay
saturated at the V_SD that bias_pc sets.

2.3 Core cascode headroom under a wide output device
----------------------------------------------------

A 120 um output device would have raised g_m2, but its small V_SG lifted X
until the PMOS cascode above it had -65 mV of margin at ss_hot. The device
was kept at 40 um and its current was raised instead (section 2.1).

2.4 Zero-nulling resistors at 1/g_m2
------------------------------------

With R_z near 1/g_m2, the core's low-range loop margin was 40 deg and the
buffer's own margin 41 deg to 50 deg at tt. Both resistors were raised (core
5.7 kOhm, buffer 3.5 kOhm) to put the zero in the left half plane near the
output pole.

2.5 Native pair refused by the model bins
-----------------------------------------

A native input device of W = 200 um in four fingers stopped ngspice with
"could not find a valid modelname", because the width limit of the
nfet_03v3_nvt bins is checked against the total width. Each side of the
buffer pair is now two instances of 100 um.

3. Benches
==========

3.1 Step input lost after a reset
---------------------------------

The step bench read its input current as a source parameter, which came
back as zeros in the second run after ``reset``, so the low-range edges
could not be found and the post script failed the run. The current is now
read through a 0 V source in series with the input.

3.2 Device parameters lost after a reset
----------------------------------------

The transfer bench saved the output devices' V_DS and V_DSsat once, and the
second sweep after ``reset`` returned nothing for them. The save lines are
now repeated after the reset.

4. Core layout
==============

4.1 Metal 3 beside the Miller capacitor
---------------------------------------

The first drawing had the corridor's x riser 1.0 um from the capacitor's
bottom plate, and the out riser left the plate next to capm. The kit's
deck asks for 1.2 um between the bottom plate and other metal 3
(capm.2b_a), and Magic's rules for 1.34 um between capm and metal 3 that is
not the plate (capm.11). The plate now runs 1.5 um past capm to the out
riser, and the corridor keeps 1.2 um or more from it.

4.2 Implant gap between the cascode islands
-------------------------------------------

With 0.6 um of diffusion gap between the islands of xcaspn and xcaspp, their
p+ implants were 0.35 um apart against 0.38 um (psdm.1). The gap is now
0.65 um.

4.3 Small metal 3 pad under the zero strap
------------------------------------------

The via2 and via3 stack on R_z's zero head had a 0.4 um metal 3 pad, under
the 0.24 um2 minimum area (met3.6). The pad is now 0.5 um square.

4.4 Low-range loop margin at ff_hot on the extracted core
---------------------------------------------------------

The schematic gave loop_margin_low 53.7 deg at ff_hot, the tightest corner.
Each attempt below was a ``signoff sim signoff/holis.toml loop --corner
ff_hot`` run on a scratch copy of the project with the core's layout key,
on 2026-12-25. The cost of each group of nets was found by deleting its
capacitors from the extracted netlist and giving that netlist to the same
run through the cell's extracted key.

1. First drawing: 49.2 deg, under the 50 deg limit. Deleting the wiring of
   the folding nodes gave 2.5 deg back, x and mirror together 1.9 deg and
   the inputs 0.9 deg. The folding nodes carried 75 fF each, 41 fF of it to
   tail, and 16 fF of that went with the full-length metal 1 of the pair's
   drain strips.
2. Metal 1 of the pair's drain and source strips was kept to the 1.5 um
   next to their stubs, the pitch of the tracks that carry different
   folding nodes was widened to 1.0 um and of the corridor risers to
   1.5 um, and R_z was moved into the corridor so that x no longer crosses
   to the far side of the capacitor: 50.1 deg. The folding nodes fell to
   50 fF to 52 fF.
3. The folding cascodes were moved beside the corridor, mirror was taken
   to the corridor from the mirror row's gate track, and mirror_c was put
   between the source tracks, away from x_c: 50.5 deg. By deletion the
   folding nodes still cost 1.8 deg, mirror 1.2 deg, x 1.0 deg, the inputs
   0.7 deg and tail 0.65 deg. Most of what is left is the fringe of the
   pair's own gate fingers and contact strips.
4. The compensation was changed. On scratch copies with the schematic
   changed to match, a 23 um and a 24 um C_c gave 52.7 deg and 54.5 deg but
   lowered the crossover by 6 % and 11 %, and R_z of 13 um and 15 um gave
   54.7 deg and 58.6 deg. R_z is now 13 um. The whole run
   ``signoff run signoff/holis.toml`` then met every transistor row at the
   five corners, with loop_margin_low 54.7 deg at ff_hot.

4.5 Limit of the core's own row
-------------------------------

The open-loop gain row of signoff/holis_core.toml was first written at
80 dB with no derivation, and ``signoff run signoff/holis_core.toml`` read
75.8 dB at ff_hot. The limit was then derived from what the loop needs.
At 70 dB the sense node moves less than 0.2 mV over the 0.6 V output
swing, under a third of the 0.1 % linearity limit, and the row is met at
the five corners (75.8 dB at ff_hot, 93.0 dB at tt).

5. Model
========

5.1 Low-range bandwidth of the first fit
----------------------------------------

The first model fitted the buffer as two poles, A / (1 + b1 s + b2 s^2),
from the band above 1 MHz where its gain stayed above one half, with each
sample weighed by its frequency. ``signoff sim signoff/holis.toml model
--corner tt`` then read 3.46 MHz against 3.37 MHz in the 200 kOhm range
(2.8 %) and 11.07 MHz against 9.17 MHz in the 20 kOhm range (20.8 %,
against the 10 % limit). Both ranges' transistor responses fell below the
model's like one extra pole near 18 MHz. The cause was the buffer: its
unity-gain response falls 1 dB by 10 MHz and then flattens (a pole near
16 MHz with a zero near 24 MHz, as the zero-nulling resistor and the
folded mirror leave it), and the weighting had fitted only the resonance
near 100 MHz. A fit of b2 alone per decade gave a negative b2. The buffer
is now fitted as A (1 + a1 s) / (1 + b1 s + b2 s^2) from 1 MHz to 40 MHz,
with every decade weighed the same, and the same run read 0.43 % and 2.9 %.

5.2 Fits that failed at the corners
-----------------------------------

Three fits stopped on their own checks before the model bench met its rows
at the five corners:

1. The node capacitance of each feedback branch was first split from the
   capacitance at CO with CO driven, where the branch node follows CO
   within 0.5 % and the split is the small difference of two large
   currents. It read -92 fF at tt. The node is now read with IIN driven,
   where R_F || C_F and the node's own load form a divider near ground.
2. The sense switch was first read as the resistance into SENSE less the
   force switch in parallel with R_F. At ss_cold it came out at -4.2 kOhm,
   because the force switch carries the input current and its resistance
   seen from the branch node (about 3.5 kOhm) is not the 14.6 kOhm seen from
   CO. It is now the drop across the sense switch itself.
3. At ff_hot the buffer's zero lies in the right half plane (a1 of
   -1.4 ns), which the fit first refused. Only the two poles must now be
   stable.

5.3 Offset of the model's buffer
--------------------------------

The first records on the model (``make records``) read OUT 25 uV above
VREF at zero input in both ranges, which put a 12 % error on the 10 nA
segment of the 20 kOhm range in the coulomb-counting record. The buffer's
fitted gain of 1.00007, taken at half scale, was applied to the whole SENSE
voltage, so 0.5 V of VREF became 35 uV of offset. The gain now acts on
SENSE above VREF, and OUT sits 10 uV below VREF, the input error that the
finite loop gain leaves.

5.4 Noise analysis lost after the block AC runs
-----------------------------------------------

The core deck of the model bench first ran its .noise after the three AC
runs and the input-capacitance run, which alter the probe sources and the
AC short on OUT. In a run at tt the noise analysis stopped near 1.4 kHz
without an error line, and the next command failed on the missing noise1
plot. Run alone after the operating point, the same analysis completed. The
.noise now runs straight after the operating point, before any alter.

6. Power-down and supply rejection
==================================

6.1 Supply bench figures lost after a reset
-------------------------------------------

The first supply bench measured the 200 kOhm range, ran ``reset`` and the
20 kOhm range, and then compared the two ranges' measures. ngspice stopped
with "RHS invalid" on every line that named a 200 kOhm measure, because a
measure belongs to the plot of its analysis and the second analysis made a
new current plot. The worse-of-two lines now read the first range's
measures through the name of its plot.

6.2 Power-down gating of the model's buffer
-------------------------------------------

The first model with EN gated the buffer's drive as the enable factor times
A (u + a1 du/dt). In a scratch deck on the fitted tt card, with an ideal
1 uA source on IIN, the time step fell to about 1e-16 s some 2.7 us after
EN rose, and the run was stopped after 200 s with 190,000 points in
0.1 us. OpenVAF compiles a derivative multiplied by a varying factor into
an implicit equation, which rang from step to step under trapezoidal
integration. The gate now acts inside the derivative, A (e u + a1 d(e u)/dt),
and the same deck finished in 3.4 s.

6.3 Core: the sense node followed VDD at 1 MHz
----------------------------------------------

With the Miller capacitor and R_z from X to CO, the sense node of the
200 kOhm range followed VDD at -26.3 dB at 1 MHz at ss_hot (supply bench
with the buffer's input taken from the sense node, schematic), because
C_c held the driver's gate to CO and a VDD ripple changed its V_SG. C_c
now returns from CO to fold_p, the source of the folding cascode under X,
and R_z is gone. In ``signoff sim signoff/holis.toml supply --corner
ss_hot --schematic`` the sense node then followed at -62.4 dB, and OUT at
-24.6 dB in the 20 kOhm range, which left the buffer as the cause of the
1 MHz figure (section 6.4).

The same change shortened the folding cascodes from 2 um to 0.5 um and
decoupled bias_nc with a 0.9 pF NMOS capacitor. On the schematic both
looked idle: with 2 um cascodes and no decoupling, the low range's loop
margin at ff_hot read 69.8 deg against 59.4 deg, and the supply, ac and
step benches moved little (``signoff sim`` of loop, supply, ac and step,
``--schematic``). Both were taken out, and the next ``signoff run
signoff/holis.toml``, with the core extracted, failed range_settling at
three corners and offset_low at ss_cold (26.9 mV, 6 of 30 samples
outside). OUT oscillated at 70 MHz with 34 mV peak to peak in the 20 kOhm
range at tt. The local loop from CO through C_c, fold_p, the cascode, X and
the driver closes far above the outer loop's crossover, and the slow 2 um
cascode with the 52 fF that the layout adds on fold_p left it without
margin, while the loop bench, which breaks the outer loop only, still read
80.6 deg. The 0.5 um cascodes and the decoupling went back in, and the
peaking bench with the rows core_peaking and buffer_peaking now watches
both local loops up to 500 MHz. On a scratch copy with 2 um cascodes and no
decoupling, a first version of that bench swept to 3 GHz read a rise of
5.8 dB to 25.3 dB at the core output at the five corners, with the core
extracted. With 2 um cascodes and the decoupling it read 7.2 dB to 11.6 dB
(tt, ss_hot, ff_cold), and with 0.5 um cascodes and no decoupling 0.4 dB
to 1.1 dB, against at most 0.12 dB with both.

6.4 Buffer: supply_rejection_10k, supply_rejection_1m and supply_gain_peak
--------------------------------------------------------------------------

Before any change the buffer set all three rows at ss_hot: 58.8 dB at
10 kHz, 20.2 dB at 1 MHz, and +5.8 dB at the highest point at ss_cold
(schematic). At 10 kHz the rejection equals the first stage's gain (the
design review's DR-12). Four attempts were run, each with
``signoff sim signoff/holis.toml BENCH --corner C --schematic``.

1. Longer and wider folded cascode, with 40 uA in each cascode branch
   (PMOS cascodes 96/3, sources 48/1, NMOS cascodes 48/1, mirror 16/2),
   C_c of 3.2 pF returned from OUT to sink_right, the source of the NMOS
   cascode under stage1, no nulling resistor, and 35 kOhm with 1 pF from
   stage1 to VDD. The supply rows were met at tt (70.0 dB, 34.7 dB,
   -16.3 dB) and at ss_hot (65.5 dB, 32.6 dB, -15.9 dB), but buffer_margin
   read 47.3 deg at tt, 39.7 deg at ff_hot and 35.1 deg at ff_cold.
2. The same devices under the old compensation (Miller capacitor and
   nulling resistor on stage1): 65.9 dB at 10 kHz at ss_cold, but 24.9 dB
   at 1 MHz at ss_hot, a highest point of +11.9 dB at ss_cold, and
   39.6 deg of buffer margin at ff_cold.
3. C_c of 4.8 pF on sink_right, without the branch to VDD. Every supply
   row and buffer_margin (69.6 deg at ff_cold) was met at the five
   corners, but the model bench could not fit the buffer (b2 below zero at
   every corner). The buffer alone in unity gain into 2 pF, in a scratch
   deck swept to 3 GHz, peaked +8.5 dB near 106 MHz at tt, +10.7 dB at
   ss_cold and +9.5 dB at ff_cold, and the peaking bench, added after
   section 6.3, later read a rise of the buffer's gain of 8.7 dB, 11.9 dB
   and 7.7 dB at those corners with the core extracted. Above g_m/C_c of
   the NMOS cascode the local loop from OUT through C_c, the cascode,
   stage1 and the driver falls as two integrators, and it crosses unity
   near 100 MHz.
4. A resistor and 1 pF from stage1 to VDD damp that loop, since above
   about 3 MHz stage1 then sees the resistor. With 7 kOhm the peak moved
   to 45 MHz (+7.1 dB at tt, +11.6 dB at ff_cold), with 14 kOhm it read
   +2.2 dB at tt and +5.9 dB at ff_cold, with 35 kOhm it was gone but
   buffer_margin read 58.1 deg at ff_cold, and with 57 kOhm it was gone
   at the five corners with 61.4 deg at ff_cold, all in the scratch deck.
   In the peaking bench, with the core extracted, 57 kOhm still let the
   buffer's gain rise 0.88 dB at ss_cold, 48 kOhm 0.23 dB, and 42 kOhm
   (l=30) not at all at ss_cold and ss_hot, with 59.4 deg at ff_cold.
   42 kOhm stands.

The figures of the design as it stands are in the datasheet, section 4.

6.5 Model: the core fit read a negative C_1
-------------------------------------------

With C_c returned to fold_p, the model bench stopped at every corner with
"core: c1 = -5.61326e-13 is negative" (ff_cold). The fit took
Y11 + Y12 as X's own admittance, which holds for a Miller branch between
X and CO, but the cascode now carries C_c's current into X one way and X
drives nothing back, so Y12 no longer appears in Y11. The fit now reads
X's admittance from Y11 alone and g_m2 from Y21, and the model returns C_c
to a node of its own held at R_fold, whose current it copies into X.

6.6 Model: the buffer fit read a negative b2 at ss_cold
-------------------------------------------------------

With the damped buffer of section 6.4 the buffer fit gave b1 = 7.39 ns and
b2 = -2.96e-18 s2 at ss_cold and stopped. Between 1 MHz and 40 MHz the
buffer is one pole with a little excess phase, and the least-squares
solve put a small negative b2 on it. Where b2 comes out at or below zero
but under a tenth of b1^2 (here 0.054), so that its term is worth under a
tenth of the b1 term at 1/b1, the fit now solves for one pole and the zero
alone, with b2 = 0. A first cut took any negative b2 for one pole. Run on a
copy without the damping branch, it then fitted the resonant buffer of
section 6.4, attempt 3, without a word, where the old fit had stopped (b2
of -0.24 b1^2 at tt and -0.70 b1^2 at ss_cold); with the bound it stops
there again.

7. Drawn blocks
===============

7.1 Buffer: the damping resistor was a sixth of its stated value
----------------------------------------------------------------

Extracting the drawn buffer showed xdampr (res_high_po, 1.41 um by 30 um)
at 7.19 kOhm at tt in a direct ngspice run of the kit's model, against the
42 kOhm of its comment. The values in the circuit file and in section 6.4
had been worked out at 2 kOhm per square, the sheet resistance of
res_xhigh_po, where res_high_po has about 325 Ohm per square. Every bench
had always simulated the kit's device, so the measured figures of section
6.4 stand, but each resistance quoted there reads about 5.8 times too
high. The comments now give 7.2 kOhm and a corner of the branch near
22 MHz, and state the other trials as ratios to it.

7.2 Model: the network fit read a negative C_CO
-----------------------------------------------

With the feedback network drawn, the model bench stopped at every corner
with "network: cco = -2.28359e-12 is not positive" (tt, 200 kOhm range).
The fit took F's capacitance to ground from the divider that R_F || C_F
makes with the switch when IIN is driven, which multiplies any error in
the branch admittance by R_F / R_sw, about 335. The drawn network couples
CORE_OUT to fl by 8.1 fF, and in the 200 kOhm range fl is the idle branch,
which follows IIN through R_low, so 8 fF flow straight from CORE_OUT to
IIN. Read as part of C_F, that current put 2.4 pF on F and left C_CO
negative. A two-port view cannot separate F's capacitance from a direct
path once the switch, which carries DC current, is not reciprocal. R_sw C
is under 0.1 ns, so the fit now takes the capacitance of F and CO to ground
as one, at CO, and keeps the direct path in C_F (323 fF against 295 fF at
tt). A known-answer test adds 8 fF from CO to IIN and fails under the old
fit.

7.3 Noise bench: the feedback resistor's share was lost
-------------------------------------------------------

The noise bench's post step found the 200 kOhm resistor's noise by the
instance names xrh1 to xrh10. Extraction renumbers the instances, and
netgen merges the series units, so the taps between them keep Magic's own
names (net_66_105_48_27), and the step stopped with "found 0 units". It
now walks the chain of res_high_po instances from fh to IIN in the run's
own netlist, and fails unless it finds ten units with nothing else joined
at a tap. The figure is unchanged: 0.288 nA of the 0.392 nA input noise at
tt.

7.4 Buffer: OUT's wiring over its limit
---------------------------------------

1. First drawing, with C_c's three squares on one merged metal 3 plate
   and the driver and sink beside it: ``make layout-caps`` read OUT at
   59.9 fF, over its 40 fF limit, most of it the plate's area to the
   substrate. No placement of the plate brings that under 40 fF.
2. A metal 2 shield on sink_right under the plate: OUT read 27.3 fF, and
   about 220 fF now runs from OUT to sink_right in parallel with C_c
   (4.6 % more C_c). The buffer's margin at ff_cold rose from 59.0 deg to
   61.4 deg, and its unity-gain frequency fell by about 4 %.
3. The 27.3 fF was a fault of the count, not of the layout. layout/net_caps.py
   left out every capacitor between the two plate nets of a MIM, so the
   shield's 220 fF, which is wiring, passed as plate coupling. The count
   now leaves out no more than the plate edge's 0.48 fF per um of
   perimeter (161.3 fF for C_c's three squares) and counts the rest, with
   known-answer tests. OUT then reads 293.8 fF with the shield, and
   105.9 fF on a copy with the shield deleted, where the old count gave
   59.9 fF. The core's figures moved by 0.5 fF.

OUT stays over its limit, which the plan records and does not gate. The
shield stays, because it gives the buffer_margin row 2.4 deg at ff_cold
and no row needs OUT's wiring lower. HOLIS layout, section 4.3, records
both figures.

7.5 Bias tree: copies of IBIAS
------------------------------

The drawn bias tree copied IBIAS 4.4 % to 9.8 % low into the unit sink
and the unit source of its bench, each under its cascode, while the
bias_sink row then asked only for 9 uA to 11 uA. Every diode ran at
V_DS = V_GS, 0.6 V to 1.3 V, and every copy at the 0.23 V to 0.36 V that
its cascode leaves, so channel-length modulation set the error. A unit
sink read 5.0 % below its diode at 0.25 V, 2.1 % at 0.5 V and 0.6 % at
0.7 V, and a unit source 4.8 %, 2.2 % to 2.7 % and 1.8 %. On top of that
xnsp, at V(bias_p) of 0.33 V at ss_cold against 0.80 V on xnref, lost
3.7 %, and xpsn, at 0.83 V against 1.29 V on the bias_p diode, lost more.
Raising bias_nc and bias_pc would have given the copies more V_DS, but
the core's x cascode keeps only 0.248 V of margin at ff_hot (``make
headroom``), so the diodes were brought down to the copies instead. Two
attempts were run.

1. Each diode was given the V_DS of the copies it feeds, and the
   reference was made long:

   - xndn runs under a unit NMOS cascode at bias_nc, whose drain is
     bias_n, and xpdp under a unit lvt PMOS cascode at bias_pc, whose
     drain is bias_p. Each diode then sits at the V_DS of every copy in
     the core and the buffer. xpsn, the source of the bias_n branch, gets
     the same PMOS cascode, so it copies xpdp at the same V_SD.
   - xnspc takes its gate from the reference instead of bias_n. With
     bias_n fed through a cascode at bias_pc, bias_pc taken from bias_n
     would close a loop with a zero-current state. bias_p and bias_pc now
     hang off IBIAS alone, and bias_n and bias_nc off bias_p.
   - xnref and its two copies xnsp and xnspc were 5.5 um by 6 um instead
     of the 4/2 unit. Swept alone at ss_cold in a scratch deck, a copy at
     0.33 V read 1.9 % below its diode against 3.7 % for the unit.
   - The three cascode sources (diode_n, diode_p and source_n) get
     minimum switches to their rails, since both devices beside each of
     them are off in power-down.

   The copies came within 2.0 % of IBIAS at every corner (9.801 uA at
   ss_cold), but ``signoff run signoff/holis.toml -j 2`` read
   supply_rejection_1m at ss_cold at 30.07 dB against 32.1 dB before,
   0.07 dB inside its limit. Swapping parts back one at a time in the
   supply bench at ss_cold, with the tree on its schematic, put the loss
   on the reference's W/L of 0.9. The 4/2 reference with every cascode
   kept read 32.03 dB, the 5.5/6 reference with every cascode removed
   30.53 dB,
   a 5.5/3 reference 32.15 dB and an 11/6 one in two fingers 31.77 dB.
   Lowering xnsp's width by 8 % to mimic the old copies recovered only
   0.3 dB. Three two-finger 11/6 devices would not fit the cell's 72 um.
2. xnref, xnsp and xnspc became two 5.5 um by 5 um fingers each (W/L
   2.2). supply_rejection_1m read 31.94 dB at ss_cold on the extracted
   tree (``signoff sim signoff/holis.toml supply --corner ss_cold``), and
   the copies stayed within 2.1 % of IBIAS. This design stands.

No zero-current state is left. xnsp and xnspc take their gates from the
reference, so they sink a copy of IBIAS whatever the lines do, bias_p
falls until xpdp carries it, and bias_n rises until xndn carries xpsn's
copy. A transient on the schematic tree with both unit loads (a
scratch deck run by ``signoff sim`` at ss_cold and ff_hot, 2026-12-25)
started from zero on every node, with VDD and IBIAS ramped over 1 us and
EN high. The unit sink passed 9.5 uA at 1.22 us (ss_cold) and 0.83 us
(ff_hot) and was within 0.2 % of its operating point at 5.9 us. With EN
then low for 24 us, bias_p, bias_pc, diode_p and source_n sat within
0.2 mV of VDD and bias_n, bias_nc, diode_n and ibias_copy within 0.05 mV
of VSS, and VDD carried IBIAS and at most 0.04 uA of leakage (ff_hot).
After EN rose again the sink was back within 0.2 % in 5.9 us.

The copies before and after are listed in the following table, from
``signoff sim signoff/holis_bias.toml bias --corner C`` on the first
drawing and from ``signoff run signoff/holis_bias.toml -j 2`` on the
second attempt, both on the extracted layout (2026-12-25). V_DS and V_SD
are those of the copies under their cascodes after the change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink before (uA)
     - Sink after (uA)
     - Source before (uA)
     - Source after (uA)
     - Sink V_DS (V)
     - Source V_SD (V)
   * - tt
     - 9.463
     - 9.968
     - 9.524
     - 9.968
     - 0.287
     - 0.307
   * - ss_hot
     - 9.520
     - 9.949
     - 9.552
     - 9.950
     - 0.360
     - 0.358
   * - ss_cold
     - 9.022
     - 9.796
     - 9.174
     - 9.803
     - 0.253
     - 0.262
   * - ff_cold
     - 9.427
     - 10.009
     - 9.521
     - 10.004
     - 0.235
     - 0.271
   * - ff_hot
     - 9.494
     - 9.938
     - 9.557
     - 9.926
     - 0.325
     - 0.357

bias_sink now asks for 9.7 uA to 10.3 uA, and bias_source, the unit
source under its cascode, for the same. The worst copy is 2.0 % low at
ss_cold, where xnsp still runs at 0.33 V. The tree grew from 39.0 um to
68.5 um wide for the long devices and the cascodes.

In ``signoff run signoff/holis.toml -j 2`` of 2026-12-25 on the second
attempt, which ended SIGNOFF PASS with standby_sink still caught, the core
and the buffer carry their full currents. Supply power at tt rose from
1.023 mW to 1.071 mW and buffer_margin fell by 0.6 deg to 1.0 deg
(60.3 deg at ff_cold). supply_rejection_10k read 64.0 dB at ss_hot
against 64.9 dB and wake-up took 0.96 us at ss_cold against 0.90 us. The
worse end of the offset moved from -7.40 mV to -8.07 mV at ff_hot, which
was not traced to a device. ``make headroom``, on the schematics, read
the core's x cascode at 0.257 V of margin at ff_hot, and the core's
output device at OUT = 1.25 V at 2.5 mV of margin there, down from
9.6 mV.

7.6 Supply rejection at 1 MHz lost in drawing
---------------------------------------------

With the core alone drawn, supply_rejection_1m read 32.5 dB at ss_hot, and
with all four blocks drawn 30.9 dB, 0.9 dB inside its limit. The 200 kOhm
range sets the row at every corner, and the 20 kOhm range read at least
44.8 dB in every run below. The rejection figures come from
``signoff sim`` runs of the supply bench of 2026-12-25 on scratch copies of
signoff/holis.toml, at ss_hot unless a corner is named, and the
capacitances from ``signoff extract`` of the network.

Simulating one block at a time from its schematic, with the other three
extracted, gave 32.74 dB for the feedback network, 31.32 dB for the core,
30.73 dB for the buffer and 30.99 dB for the bias tree, against 30.94 dB
with all four extracted. The drawn feedback network therefore cost 1.8 dB.
A copy of the bench that printed the gain from VDD to inner nets at 1 MHz
showed CORE_OUT, fh and SENSE 1.2 dB to 1.5 dB higher with the network
drawn, and IIN 0.5 dB higher. The core's folding nodes and cascode sources,
the buffer's stage1 and the four bias lines moved by 0.1 dB or less. That
is the pattern of a current entering at IIN, which the loop turns into a
voltage across R_F || C_F.

The current enters through fl. In the 200 kOhm range fl is the idle
branch, which follows IIN through R_low, so whatever VDD couples into fl
flows into IIN. VDD reaches fl through the junctions of xpfl and xpsl in
their VDD well, through wiring to the well and the VDD strip, and through
wiring to low_gate_p, which the decoder holds at VDD in that range. The
capacitors removed from a scratch copy of the extracted netlist are listed
in the following table with the rejection that remained.

.. list-table::
   :header-rows: 1
   :widths: 56 16 28

   * - Removed from the extracted network
     - fF
     - rejection_1m (dB)
   * - nothing
     -
     - 30.94
   * - fl to VDD
     - 1.96
     - 31.77
   * - fl to low_gate_p
     - 1.14
     - 31.42
   * - both of them
     - 3.10
     - 32.30
   * - fh, SENSE or CORE_OUT to VDD, or SENSE or CORE_OUT to low_gate_p,
       one at a time
     - 0.5 to 1.3
     - 30.93 to 30.94
   * - every wiring capacitor, with 300 fF from VDD to VSS to keep the
       netlist valid
     - 289.5
     - 32.12

The rest of the loss is in the devices. The first drawing put fl on both
outer strips of xpfl and on one side of the single-finger xpsl, 13.05 um2
and 63.4 um of junction against 12.76 um2 and 49.2 um in the schematic. An
operating point of the schematic with those areas gave 16.1 fF of junction
from fl to the well at ss_hot, against 14.8 fF.

The same capacitances were then added to a scratch copy of the network's
schematic, first the 3.10 fF of wiring and then the drawn junction areas
as well. The rejection of those copies is compared at each corner in the
following table with the extracted network before and after the change
below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Feedback network (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - schematic
     - 34.70
     - 32.74
     - 33.79
     - 37.07
     - 35.39
   * - schematic and 3.10 fF of wiring
     - 33.09
     - 31.28
     - 32.27
     - 35.27
     - 33.76
   * - schematic, wiring and drawn junctions
     - 32.56
     - 30.75
     - 31.73
     - 34.74
     - 33.24
   * - extracted, first drawing
     - 32.68
     - 30.94
     - 32.08
     - 34.82
     - 33.32
   * - extracted, 3.10 fF removed
     - 34.19
     - 32.30
     - 33.53
     - 36.50
     - 34.85
   * - extracted, redrawn
     - 34.53
     - 32.79
     - 33.94
     - 36.68
     - 35.18

The wiring costs 1.5 dB to 1.8 dB and the junctions another 0.5 dB at each
corner. Together they account for the whole loss: the schematic with both
reads 0.1 dB to 0.35 dB below the first drawing. The schematic itself
loses rejection the same way. With the fl-side junctions of xpfl and xpsl
set to zero, its network read 38.29 dB. Taking that back would need a
change to the low-range switches in the circuit, which was not made.

The layout script was changed in steps, each checked for DRC and LVS on a
scratch configuration and simulated extracted:

1. fl on the PMOS-side track nearest the devices and CORE_OUT on the one
   beside the VDD strip: fl to VDD fell to 1.34 fF, and the row read
   31.13 dB.
2. xpfl's columns exchanged, so that fl takes its four inner strips, each
   shared by two fingers, and CORE_OUT the outer ones: 32.12 dB.
3. Steps 1 and 2 together: 32.32 dB.
4. Step 3 with the n-well cut back from under the switch tracks: Magic
   reported LU.3 (p-diffusion more than 15 um from an n-tap) at three
   places. With a well bridge at the right end it passed and read
   32.40 dB. The 0.08 dB was not worth the notch, and it was not kept.
5. Step 3 with xpsl split into two 2 um fingers that share fl in the
   middle. To keep the risers and pins in place the PMOS row closes up to a
   0.3 um gap before xpsl, which failed psdm.1 (0.38 um spacing) until
   psdm and lvtn were joined across it. It read 32.79 dB and was kept.

fl now has 9.9 um2 and 48.5 um of junction in the well (13.0 fF at ss_hot),
0.82 fF to VDD and 1.26 fF to low_gate_p. The bounding box and the seven
pins are unchanged, shape for shape in the GDS. The run
``signoff run signoff/holis_feedback.toml -j 2`` ended SIGNOFF PASS with
force_high_switch unchanged. The loop, buffer_loop, ac, step, noise and
peaking benches were run at the five corners on the first drawing and on
the redrawn network, and every row was met on both. The bandwidth of the
200 kOhm range rose by 0.4 % to 0.6 %, no margin moved by more than
0.07 deg, the input noise by more than 0.001 nA or an overshoot by more
than 0.02 points, and core_peaking at ss_hot fell from 0.08 dB to 0.07 dB.
The range, transfer and standby benches, run at the five corners on the
redrawn network alone, met every row at the corners where it is held. The
offset, power and model benches and the full
``signoff run signoff/holis.toml`` were not repeated.

8. Macro
========

8.1 IIN coupled to EN and to VDD
--------------------------------

1. First drawing. IIN ran on metal 4 over the core's top band, 61 um
   above the core's origin, the bias tree's VDD rose on metal 4 over the
   core's left edge, and EN crossed on metal 3 over the top strip of the
   mirrored feedback network. ``make layout-caps`` read 0.235 fF from EN
   to IIN, over the plan's 0.2 fF limit. The coupling was not to the IIN
   strap, 11 um away, but to the network's own C_high and C_low bottom
   plates, which are IIN and end 5 um under the EN strap along 27 um,
   within Magic's sidewall halo.
2. A metal 3 shield on VDD between EN and the plates brought the coupling
   to 0.005 fF. ``signoff run signoff/holis.toml`` with the extracted
   wiring then missed supply_rejection_1m at ss_hot, 29.67 dB against
   30 dB, where the estimated wiring had given 30.9 dB. IIN carried
   2.57 fF to VDD. The same bench with that one capacitor taken out of a
   copy of the wiring file read 30.64 dB, so IIN's coupling to VDD cost
   about 0.4 dB per femtofarad. The shield made 0.4 fF of it, the VDD
   riser beside the core's inn riser 0.7 fF, and the strap over the top
   band's VDD rails the rest.
3. The bias tree's VDD now runs under the core and the network and rises
   beside the network. The strap height was swept on extracted copies from
   50.5 um to 70 um over the core's origin, and IIN's coupling to VDD rose
   from 1.1 fF to 5.1 fF with height, so the strap runs at 50.6 um, in the
   gap between the pair's ring and the top band, and lands on the inn track
   20 um from the core's edge. The shield is gone. The network instead
   stands 3.9 um lower, so its IIN plates end 9 um under the EN strap,
   outside the halo. IIN now carries 5.84 fF of top-level wiring, 0.54 fF
   of it to VDD, and 0.000 fF to EN. ``signoff sim signoff/holis.toml
   supply --corner ss_hot`` reads 30.62 dB.

8.2 RANGE beside the OUT riser
------------------------------

The first drawing ran RANGE up the gap between the feedback network and
the buffer on metal 3, 0.7 um from the OUT riser that returns OUT to the
buffer's inverting input. The extracted wiring put 2.3 fF between them,
and each RANGE edge kicked OUT by about 1.3 mV before the loop answered.
``signoff run signoff/holis.toml`` then failed range_settling at four
corners with "still outside the tolerance at the end of the window",
because the kick of the next RANGE edge fell inside the 0.3 mV band of
the 20 kOhm range before the edge's midpoint, where the window ends.
RANGE now rises on metal 2 under the network, 4 um from the bias lines,
and joins the gap 16 um above the top of the OUT riser. The coupling
reads under 0.01 fF, and ``signoff sim signoff/holis.toml range`` met
the row at the five corners, 0.40 us at worst (ss_hot).

9. HOLIS-C in transistors
=========================

The figures of this section come from the schematics of the chopped core,
the chopped buffer and the clock, with the feedback network and the bias
tree extracted, in ``signoff sim signoff/holis_chop.toml`` runs of the
block benches named in each entry (chop_core_loop, chop_core_static,
chop_core_charge, chop_buffer_loop, chop_buffer_peaking, chop_buffer_offset,
chop_clock and chop_clock_leakage).

9.1 Core compensation on x
--------------------------

The chopped core cannot return C_c to fold_p, because CH2 swaps it, so C_c
returns to x through R_z. With R_z near 1/g_m2 (res_high_po 0.69 by 2.1 um)
and 1 pF the 20 kOhm loop kept 44.9 deg at tt (chop_core_loop), because
the output pole stayed near the crossover. Longer resistors of 15 um and
20 um pulled the zero so low that the loop crossed at 84 MHz and 92 MHz at
ss_cold with 23 deg and 1 deg. R_z of 10 um (about 5 kOhm) with 1 pF kept
48.1 deg at ff_hot, and 26 by 26 um kept 56.9 deg. C_c is now 28 by 28 um
(about 1.6 pF), and the worst margin is 59.6 deg at ff_hot.

9.2 x away from mirror
----------------------

CH2 and CH3 overlap for 1 ns to 3 ns at each edge and join x to mirror, so
x must sit at mirror's voltage. A driver of four mirror devices (96/1 um)
put x 38 mV above mirror at every corner run, and one of 40/1 um 57 mV to
102 mV below (chop_core_static), because the driver runs at about 1 V more
V_SD and at 3.4 times the cascodes' current. The driver is now 70/1 um,
and x lies from -8.2 mV (ff_hot) to +7.7 mV (ss_cold) of mirror.

In the buffer, mirror is the NMOS mirror's gate and stage1 drove a PMOS
driver, about 0.3 V apart. The chopped buffer drives OUT from an NMOS
common-source device at the mirror sinks' length with a PMOS load from
bias_p, and stage1 lies within 5.5 mV of mirror at 0.5 V and 1.25 V in
(chop_buffer_loop). Folding sources of 96/2 um, tried to lower the static
offset, moved stage1 27 mV to 33 mV from mirror and raised the chopped
mean to 27 uV (chop_buffer_offset, tt, 10 samples), which is the charge
of the overlap that DR-18 of the design review predicts. They were taken
out again.

9.3 Switch drop at ss_cold
--------------------------

The cascode choppers carry the branch currents at about 0.75 V at 1.62 V
and -40 C, where both halves of a transmission gate are weak. The core's
CH2 and CH3 at 4/8 um dropped 50 mV to 86 mV (1.4 kOhm to 2.5 kOhm) and
the buffer's at 5/0.15 um 111 mV. They are now 6/8 um in the core (25 mV
to 34 mV) and 10/40 um in the buffer (25 mV), with the buffer's PMOS half
four times as wide to cancel the NMOS half's channel charge.

9.4 Buffer margin with the first cascodes
-----------------------------------------

The first chopped buffer kept holis_buffer's 96/3 um PMOS cascodes and
kept 11.5 deg at tt (chop_buffer_loop), because their 1.6 pF on each fold
node made a pole near the crossover. Cascodes of 32/1 um at bias_pc
density and a larger C_c gave 62.8 deg. A driver and sinks of 2 um length
then left 52.8 deg at ff_hot, because the driver's 0.66 pF gate with R_z
made a low third pole, and 1 um lengths gave 61.9 deg. An 8 um R_z
raised the buffer's gain by 4.8 dB with frequency at ss_cold
(chop_buffer_peaking), and 5.5 um with 3.6 pF brought it to 0.16 dB.

9.5 Input chopper width
-----------------------

CH1 at 4 um, tried to lower its noise and the pole that it makes with the
pair's gate, put -0.45 fC per edge into IIN at ss_hot and ff_hot and
+0.37 fC at ff_cold (chop_core_charge), and doubled the leakage of its
junctions at 125 C. CH1 stays at 2 um with no dummies.

9.6 Clock timing across the corners
-----------------------------------

The first clock used single-sense delay cells with cross-coupled keepers on
its rails. The keepers fought the slowly driven taps and the receivers'
unequal rise and fall delays added up, so the phi gap reached 8.7 ns at
the rising and 12.7 ns at the falling edge at ss_cold (chop_clock). Every
tap is now buffered, the keepers are gone and the cells are paired in
opposite sense. Standard-Vt receivers still spread the gap from 2.3 ns
(ff_cold) to 5.2 ns (ss_cold), because a standard inverter has little
overdrive at its threshold at 1.62 V and -40 C, and lvt receivers narrowed
it to 2.4 ns to 4.7 ns.

9.7 Clock leakage
-----------------

pfet_01v8 at 0.15 um leaks about 0.3 nA per um at tt and 0.1 uA per um at
ff_hot (chop_clock_leakage), and the first clock drew 7 nA at tt and
3.5 uA at ff_hot with EN low. Every standard PMOS of the clock is 0.25 um
long, which brought it to 0.15 nA at tt. The lvt receivers then drew 27 nA
at tt and 4.1 uA at ff_hot, because pfet_01v8_lvt leaks about 3.4 nA per
um at tt. The two receivers that sit low in power-down became NOR gates
with en_bar, which stacks a standard PMOS on the lvt one, and the clock
draws 0.19 nA at tt and 8.2 nA at ff_hot with EN low.

9.8 Charge measured at the default tolerances
---------------------------------------------

On a first cut of the chopped core, the first chop_charge deck integrated
the meter current at the default
reltol of 1e-3 with a 10 ns step and read -8.4 fC per edge at tt in the
200 kOhm range and +0.07 fC in the 20 kOhm range, while OUT's average moved
by under 1 uV, which 8 fC per edge (330 uV at OUT) would not allow. The
charge that the pair's 1.6 pF gates take and give back at every edge was
not conserved to a femtocoulomb. At a reltol of 1e-5 the same deck read
0.011 fC to 0.014 fC in every period. The deck now runs at a reltol of
1e-4 with a 1 ns step, whose floor the core's own bench put near 0.03 fC,
and at tt it reads -0.014 fC. In the same way the chopped buffer's offset
moved by 0.6 uV when vntol was tightened below its default of 1 uV, so the
offset decks tighten vntol and read OUT minus VREF through a gain of 1000.

9.9 Chopped offset at the hot corners
-------------------------------------

The first ``signoff run signoff/holis_chop.toml`` (2026-12-25) met every
row but the chopped offset at the hot corners. With 30 samples OUT read
-448 uV to +217 uV at ff_hot in the 200 kOhm range and -475 uV to +168 uV
in the 20 kOhm range, and -15 uV to +112 uV at ss_hot in the 200 kOhm
range. A scratch deck held each static phase, added 1 mV to one device's
threshold at a time and read OUT at the operating point. Chopping averages
the two phases, and at ff_hot the core's output driver, output sink and
tail moved OUT by 15 uV, 21 uV and 35 uV per mV in both phases alike,
against 1 uV to 3 uV at tt, while the mirror's and the sinks' two phases
no longer cancelled, by 7 uV and 27 uV per mV. x must sit at mirror's
voltage (DR-18 of the design review), so at ff_hot both PMOS mirror
cascodes kept only about 0.17 V of V_SD against a saturation voltage of
0.31 V, and the first stage's gain from x to the input fell to about
35 dB. The largest random term then came from the bias tree, because the
mirror's current is the sink current less half the tail's, so the ratio of
the bias_n and bias_p units moved x against mirror (37.6 uV per mV on
xbias.xpsn at ff_hot). A 0.15 um power-down pull-up also put 15 nA into x
at ff_hot.

The attempts, each run with ``signoff sim`` on chop_offset, chop_loop and
the core's block benches, were these:

1. A single narrow diode biasing the PMOS cascodes put x 33 mV above
   mirror at ff_hot and left the mirror devices in triode at the cold
   corners (0.16 V against 0.19 V at ss_cold).
2. Mirror devices of 24/2 um with 320/2 um cascodes raised the gain, but
   the capacitance on mirror left chop_loop 34.5 deg at ff_hot.
3. NMOS cascodes of 24/4 um cost 7 deg at ff_hot (48.2 deg), from the
   capacitance on the folding nodes.
4. A 35/1 um driver at 100 uA kept 48.9 deg at ff_hot, because the
   driver's gain fell.
5. The sizes below with the tail still on bias_p read 54 uV to 101 uV at
   ss_hot (200 kOhm, 30 samples) and -108 uV at ff_hot (20 kOhm,
   10 samples), from the bias tree's ratio term.
6. A 37/0.8 um driver, which set x below mirror against the leakage, gave
   about 95 uV at ff_hot (10 samples).

The core now feeds its tail from a local diode on bias_n, so the tail, the
sinks and the output sink scale from one unit. The mirror devices are
12/1 um, at twice the density, for 0.56 V of V_SG at ff_hot, and the PMOS
cascodes are 160/1 um with a local bias from a triode device under a
cascode replica that holds the mirror devices near the edge of saturation
at every corner. The NMOS cascodes are 12/2 um, the driver 52/1 um, the
output stage runs at 130 uA, and both power-down pull-ups are 1/0.5 um,
with a matching one on mirror. Both ends of the offset now lie within
89 uV at every corner (HOLIS datasheet, section 12), and the supply power
at tt rose from 1.051 mW to 1.158 mW. At ss_hot in the 200 kOhm range,
55.7 uV to 89.0 uV, a scratch run with no mismatch put about 63 uV across
the feedback resistor, 44 uV of it with CHOP held, from the junction
leakage of the feedback network's idle low-range switches at 125 C. The
feedback network is shared with the signed-off HOLIS and was left as it
is, and the item stands in signoff/pending.

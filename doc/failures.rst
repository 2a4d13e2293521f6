=====================
HOLIS design failures
=====================

Each failure met while building HOLIS is kept here with its cause and fix,
and each limit still missed is kept with every attempt made on it. Every
figure here comes from the schematic, in a ``signoff sim`` run of the bench
and corner named beside it, or in ``make crossings`` for the crossing
corners. No limit is missed at present.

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

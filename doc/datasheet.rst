===============
HOLIS datasheet
===============

1. Description
==============

HOLIS is a two-range low-noise transimpedance amplifier for a SKY130
power-management chip. It reads the 1/N replica current of a low-side sense
FET for load telemetry and coulomb counting. A PMOS-input folded-cascode
core holds the sense node (IIN) at the 0.5 V reference (VREF), and current
drawn out of IIN raises OUT above VREF by the current times 200 kOhm (RANGE
low) or 20 kOhm (RANGE high). Full scale is 3 uA or 30 uA, a 0.6 V swing in
both ranges. The feedback network is res_high_po with cap_mim_m3_1
compensation, and its range switches sit inside the loop. A unity-gain
two-stage buffer with a native NMOS input pair copies the selected feedback
node to OUT and drives the 2 pF sampling capacitor. The integrated input
noise over 1 kHz to 1 MHz is 0.39 nA rms at the typical corner, of which
the 200 kOhm resistor alone makes 0.29 nA. EN low powers HOLIS down to
1.7 nA from VDD at tt and pulls OUT to VSS, and it wakes up within 0.9 us.
With EN driven from a quiet source, VDD reaches OUT at -64 dB or less at
10 kHz and -30 dB or less at 1 MHz at every corner, because both
amplifiers return their compensation capacitor to a cascode source rather
than to the driver's gate. The figures of this paragraph come from the
sign-off run of section 4, with all four blocks extracted.

HOLIS-C, a chopped variant for sub-microamp sensing, shares the feedback
network and the bias tree and chops both amplifiers. Its offset at OUT is
89 uV at worst against HOLIS's 6.57 mV (section 12).

The block diagram is shown below. The force switch joins the core output
(CO) to the far end of the selected resistor and carries the input current,
so the loop corrects its resistance. The sense switch carries the same node
to the buffer and passes only gate current.

::

                          RANGE, EN
                            |
              +-------------v--------------+
              | holis_feedback             |
      +------>| CO -> force -> FH or FL    |
      |       | FH/FL -> R_F || C_F -> IIN |------+
      |       | FH/FL -> sense -> SENSE    |--+   |
      |       +----------------------------+  |   |
      | CO  +------------+                    |   |   +--------------+
      +-----| holis_core |<-- (-) IIN <-------|---+   | holis_buffer |
            |            |<-- (+) VREF        +------>|  unity gain  |--> OUT (2 pF)
            +-----^------+                            +------^-------+
                  |                                          |
            +-----+------------------------------------------+-+
            | holis_bias  <-- IBIAS (10 uA)                    |
            +--------------------------------------------------+

  EN reaches every block. Low parks the bias lines, turns both drivers
  off, opens the range switches and pulls OUT to VSS.

2. Pins
=======

The pins of holis_top are listed in the following table in subcircuit
order.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     - 0 V
   * - IIN
     - analog input
     - sense node, 3 pF external, held at VREF
   * - VREF
     - analog input
     - 0.5 V reference, gate load only
   * - IBIAS
     - analog input
     - 10 uA bias current, sunk by a diode-connected NMOS
   * - RANGE
     - digital input
     - low selects 200 kOhm (3 uA full scale), high selects 20 kOhm
       (30 uA full scale)
   * - EN
     - digital input
     - high enables HOLIS, low powers it down and pulls OUT to VSS
   * - OUT
     - analog output
     - VREF + I_IN x R_F into 2 pF

3. Operating conditions
=======================

HOLIS is specified over the conditions in the following table. The sign-off
corners combine them as tt (tt, 1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C,
high resistors and capacitors), ss_cold (ss, 1.62 V, -40 C, high), ff_cold
(ff, 1.98 V, -40 C, low) and ff_hot (ff, 1.62 V, 125 C, low).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - VREF
     -
     - 0.5 V
     -
   * - IBIAS
     -
     - 10 uA
     -
   * - Sense node capacitance
     -
     - 3 pF
     -
   * - Source resistance of the sensed current, to VREF
     -
     - 10 MOhm
     -
   * - Load on OUT
     -
     - 2 pF
     -
   * - Input current, 200 kOhm range
     - 0
     -
     - 3 uA
   * - Input current, 20 kOhm range
     - 0
     -
     - 30 uA

4. Electrical characteristics
=============================

The characteristics at each corner are listed in the following table. They
come from the run ``signoff run signoff/holis.toml`` of 2026-12-25 that
ended SIGNOFF PASS (build/signoff/holis/spec/values.csv). In that run all
four blocks are their extracted layouts (Magic, capacitance only), joined
by the macro's extracted top-level wiring (section 11). The model
rows compare the Verilog-A model with those same transistors. Offset is the mean minus or plus 3 sigma of 30
fixed-seed mismatch samples, and the worse end is given. Gain accuracy,
power and the standby row of 0.1 uA are held at tt alone. The rows from
the standby current down are the project's own, beyond the specification:
power-down, supply rejection with 1.5 uA drawn from IIN and EN driven from
a quiet source, and the two local loops of the compensation.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 12 12 12

   * - Characteristic
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Input noise, 1 kHz to 1 MHz, 200 kOhm (nA rms)
     - at most 1.0 (0.6 stretch)
     - 0.389
     - 0.419
     - 0.336
     - 0.372
     - 0.471
   * - Bandwidth, 200 kOhm (MHz)
     - at least 1
     - 3.00
     - 2.19
     - 2.37
     - 4.17
     - 3.99
   * - Bandwidth, 20 kOhm (MHz)
     - at least 5
     - 9.39
     - 6.56
     - 7.61
     - 13.84
     - 12.78
   * - Overshoot, half-scale step, 200 kOhm (%)
     - at most 10
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.02
   * - Overshoot, half-scale step, 20 kOhm (%)
     - at most 10
     - 0.00
     - 0.00
     - 0.01
     - 0.06
     - 1.16
   * - Offset at OUT, 200 kOhm (mV)
     - within 10
     - 6.27
     - 6.34
     - 6.31
     - 6.22
     - -6.57
   * - Offset at OUT, 20 kOhm (mV)
     - within 10
     - 6.22
     - 6.24
     - 6.25
     - 6.18
     - -6.56
   * - Transimpedance, 200 kOhm (kOhm)
     - 198 to 202
     - 200.00
     -
     -
     -
     -
   * - Transimpedance, 20 kOhm (kOhm)
     - 19.8 to 20.2
     - 19.999
     -
     -
     -
     -
   * - Linearity, 200 kOhm (% FS)
     - at most 0.1
     - 0.0002
     - 0.0024
     - 0.0006
     - 0.0002
     - 0.0007
   * - Linearity, 20 kOhm (% FS)
     - at most 0.1
     - 0.0003
     - 0.0022
     - 0.0006
     - 0.0003
     - 0.0031
   * - Range change settling to 0.5 % (us)
     - at most 2
     - 0.281
     - 0.398
     - 0.372
     - 0.201
     - 0.230
   * - Loop phase margin, 200 kOhm (deg)
     - at least 50
     - 75.2
     - 74.2
     - 72.0
     - 73.7
     - 68.0
   * - Loop phase margin, 20 kOhm (deg)
     - at least 50
     - 69.6
     - 69.5
     - 69.8
     - 66.7
     - 57.4
   * - Buffer phase margin (deg)
     - at least 55
     - 68.3
     - 74.7
     - 75.2
     - 60.3
     - 63.7
   * - Supply power (mW)
     - at most 1.2
     - 1.071
     -
     -
     -
     -
   * - Model bandwidth error, 200 kOhm (%)
     - at most 10
     - 0.08
     - 0.02
     - 1.81
     - 0.07
     - 0.69
   * - Model bandwidth error, 20 kOhm (%)
     - at most 10
     - 1.29
     - 0.54
     - 0.34
     - 1.77
     - 6.18
   * - Standby current into VDD, EN low (uA)
     - at most 0.1 at tt, 5 at every corner
     - 0.0017
     - 0.0349
     - 0.0001
     - 0.0005
     - 0.9341
   * - OUT with EN low, 3 uA drawn (mV)
     - at most 20
     - 0.0001
     - 0.0080
     - 0.0000
     - 0.0000
     - 0.1729
   * - Wake-up to 0.5 %, 1.5 uA, 200 kOhm (us)
     - at most 5
     - 0.79
     - 0.75
     - 0.96
     - 0.67
     - 0.50
   * - Supply rejection at 10 kHz, worse range (dB)
     - at least 60
     - 69.6
     - 64.3
     - 66.7
     - 72.6
     - 68.6
   * - Supply rejection at 1 MHz, worse range (dB)
     - at least 30
     - 34.5
     - 32.9
     - 33.5
     - 36.6
     - 35.6
   * - Highest gain from VDD to OUT, 1 kHz to 100 MHz (dB)
     - at most -3
     - -15.2
     - -14.5
     - -13.8
     - -15.7
     - -16.3
   * - Core output rise with frequency, to 500 MHz (dB)
     - at most 1
     - 0.00
     - 0.08
     - 0.00
     - 0.00
     - 0.00
   * - Buffer gain rise with frequency, to 500 MHz (dB)
     - at most 1
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00

The transimpedance follows the absolute value of res_high_po, about 325 Ohm
per square at nominal and 14 % either way at the resistor corners, so it is
held at tt. Its linearity is held at every corner. The standby current is
leakage: it is 1.7 nA at tt and rises to 0.93 uA at ff_hot.

The transimpedance of both ranges at every corner, which a gain trim must
cover, is listed in the following table. It is recorded, not gated.
The figures are the best-fit slopes of the transfer bench, as in the rows
above, from the runs ``signoff sim signoff/holis.toml transfer --corner
CORNER`` of 2026-12-25 that ``make transimpedance`` made on the four
extracted blocks. Each corner sets its own temperature (section 3), so the
figures hold the temperature coefficient of res_high_po as well as its
sheet resistance.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 200 kOhm range (kOhm)
     - 20 kOhm range (kOhm)
     - Change from tt (%)
     - Ratio of the ranges
   * - tt
     - 200.003
     - 19.9991
     - 0
     - 10.0006
   * - ss_hot
     - 237.555
     - 23.7534
     - +18.8
     - 10.0009
   * - ss_cold
     - 217.805
     - 21.7795
     - +8.9
     - 10.0005
   * - ff_cold
     - 168.476
     - 16.8467
     - -15.8
     - 10.0005
   * - ff_hot
     - 183.718
     - 18.3658
     - -8.1 (200 kOhm), -8.2 (20 kOhm)
     - 10.0033

Without mismatch the two ranges move together within 0.03 % at every
corner. R_low is one 20 kOhm res_high_po unit and R_high is ten of them in
series, so mismatch spreads their ratio, and each range needs its own gain
trim.
Section 5 gives the transimpedance against temperature at tt.

Drawing the feedback network, buffer and bias tree first lowered the
bandwidths by about 12 % (3.42 MHz to 3.01 MHz at tt in the 200 kOhm
range), because C_F grew by the edge coupling of its MIM square and by
8 fF from CORE_OUT through the idle branch (HOLIS layout, section 3.3).
The extracted buffer is simulated finger by finger, each finger with its
own mismatch draw, where its schematic draws once for each instance. The
buffer's margin rose from 59.4 deg to 61.3 deg at ff_cold with the shield
under its OUT plate (HOLIS layout, section 4.3).

The run of this section adds three changes to that drawing: the macro's
extracted top-level wiring in place of the estimate, the redrawn feedback
network and the bias tree whose copies now lie within 2.1 % of IBIAS
(HOLIS design failures, sections 7.5 to 8.2). Against the previous run of
2026-12-25 on the four extracted blocks with estimated top-level wiring,
the 20 kOhm bandwidth at tt rose from 9.34 MHz to 9.39 MHz, supply power
from 1.023 mW to 1.071 mW, because the core and the buffer now draw their
full bias currents, and the buffer's margin fell from 61.3 deg to 60.3 deg
at ff_cold. The offset's worse end moved from +7.92 mV (ss_cold) to
-6.57 mV (ff_hot). It was not split by device, so the cause of that change
is not shown. The model's bandwidth error in the 20 kOhm range fell from
7.29 % to 6.18 % at ff_hot.

Supply rejection at 1 MHz had fallen from 32.5 dB to 30.9 dB at ss_hot
when the blocks were drawn. The loss came from fl, the feedback network's
idle node in the 200 kOhm range, which follows IIN through R_low and so
passes on to IIN any current that VDD couples into it. The first drawing
gave fl 3.1 fF of wiring to VDD and to low_gate_p, which the decoder holds
at VDD in that range, and 1.3 fF more junction to the switches' VDD well
than the schematic. At each corner the wiring cost 1.5 dB to 1.8 dB and
the junctions 0.5 dB (HOLIS design failures, section 7.6). The macro adds
0.54 fF from IIN to VDD, which costs about 0.2 dB (HOLIS design failures,
section 8.1). The figures before and after, from the previous run and from
the run of this section, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Supply rejection at 1 MHz, worse range (dB)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - First drawing, estimated top-level wiring
     - at least 30
     - 32.7
     - 30.9
     - 32.1
     - 34.8
     - 33.3
   * - Redrawn feedback network, extracted macro wiring
     - at least 30
     - 34.5
     - 32.9
     - 33.5
     - 36.6
     - 35.6

The offset at OUT was split by device with ``make offset-breakdown``
(2026-12-25, on the schematics, because the bench reads devices by name).
Each matched pair in turn takes a 1 mV gate offset on one side, the input
pairs from a source in series with the gate and the rest as a 1 mV threshold
shift (delvto), and OUT's shift is weighed by the kit's sigma for the
device's area. A single device (tail, output driver and sink) takes its own
sigma, and a pair the root of two times that of one side. The bias tree is
left out. A 1 mV threshold shift of the core's pair side moves OUT by
0.93 mV against 1.02 mV for the gate source, so the rows read as shifts may
be up to 9 % low. The shares at 1 sigma are listed in the following table,
with the gain from one gate to OUT at tt.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 10 10 10 10 10

   * - Device (sigma at the gate, mV)
     - OUT per gate mV, tt
     - tt (uV)
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - 3 sigma, worst (uV)
   * - core input pair (1.089)
     - -1.020
     - 1110.8
     - 1114.9
     - 1112.7
     - 1107.4
     - 1109.7
     - 3345
   * - core folding sinks (0.613)
     - -0.963
     - 589.8
     - 547.6
     - 629.8
     - 623.1
     - 554.4
     - 1889
   * - core folding cascodes (2.123)
     - -0.059
     - 124.7
     - 132.4
     - 109.1
     - 123.5
     - 184.4
     - 553
   * - core mirror (3.144)
     - -0.276
     - 866.4
     - 884.9
     - 995.2
     - 836.8
     - 804.3
     - 2986
   * - core mirror cascodes (3.444)
     - -0.021
     - 73.6
     - 61.4
     - 93.8
     - 82.7
     - 60.8
     - 281
   * - core output driver (1.722)
     - 0.001
     - 1.5
     - 2.5
     - 1.7
     - 1.2
     - 7.8
     - 23
   * - core output sink (0.375)
     - 0.002
     - 0.6
     - 0.9
     - 0.6
     - 0.5
     - 3.2
     - 10
   * - core tail (0.655)
     - 0.000
     - 0.0
     - 0.2
     - 0.2
     - 0.1
     - 2.4
     - 7
   * - buffer input pair (0.846)
     - -1.000
     - 846.2
     - 846.2
     - 846.2
     - 846.2
     - 846.2
     - 2539
   * - buffer folding sources (1.195)
     - -0.996
     - 1189.9
     - 1290.1
     - 1174.4
     - 1139.3
     - 1304.0
     - 3912
   * - buffer PMOS cascodes (0.908)
     - -0.033
     - 29.9
     - 38.4
     - 30.4
     - 25.4
     - 38.4
     - 115
   * - buffer NMOS cascodes (0.685)
     - -0.006
     - 4.4
     - 4.6
     - 4.1
     - 4.5
     - 5.5
     - 16
   * - buffer mirror (0.839)
     - -0.702
     - 588.6
     - 633.8
     - 581.7
     - 562.5
     - 645.1
     - 1935
   * - buffer output driver (1.925)
     - 0.000
     - 0.4
     - 0.9
     - 0.5
     - 0.2
     - 2.7
     - 8
   * - buffer output sink (0.317)
     - 0.001
     - 0.2
     - 0.3
     - 0.2
     - 0.1
     - 1.1
     - 3
   * - buffer tail (0.593)
     - 0.000
     - 0.1
     - 0.0
     - 0.2
     - 0.3
     - 0.1
     - 1
   * - root sum of squares
     - 
     - 2198
     - 2265
     - 2254
     - 2160
     - 2249
     - 6795
   * - systematic offset (no mismatch)
     - 
     - -40.1
     - -141.8
     - -100.1
     - 7.6
     - -850.0
     - 
   * - 30 samples, extracted (sigma, uV)
     - 
     - 1952
     - 2017
     - 1982
     - 1919
     - 2008
     - 

The root sum of squares lies within 13 % of the sigma of the 30 samples of
section 4 at every corner, which is the scatter of a 30-sample estimate.
Three groups carry nearly all of it: the two input pairs, the folding
sinks and sources, and the two mirrors. HOLIS-C holds every one of them
inside a chopper. Its cascodes sit inside a chopper too, because the core's
folding cascodes alone give 110 uV to 184 uV at 1 sigma (DR-16 of the
design review). Outside every chopper remain the output stages and the
tails, 4.1 uV to 8.5 uV at 3 sigma at four corners and 27.7 uV at ff_hot,
where the core's first stage gains least and its output driver moves OUT
by 4.5 uV for each millivolt at its gate. That is over the 20 uV that the
plan allows the devices outside the choppers, so HOLIS-C needs more gain
in the core's first stage at ff_hot than HOLIS has.

5. Typical curves
=================

The curves below are generated by ``make plots`` from the runs
``signoff sim signoff/holis.toml BENCH --corner tt`` of the ac, noise,
step, range, offset and supply benches of 2026-12-25, with all four blocks
extracted and the macro's extracted top-level wiring. The caption under each curve names its run and the view of each
block, taken from the configuration and the cells of that run.

The closed-loop response of both ranges into 2 pF is shown below, with the
-3 dB points of 3.00 MHz and 9.39 MHz marked.

.. image:: ac_response.png

The input noise density of the 200 kOhm range is shown below. It falls
from 1.25 pA/rtHz at 1 kHz, where the core's flicker noise still shows, to
0.34 pA/rtHz near 200 kHz, close to the 0.29 pA/rtHz of the 200 kOhm
resistor, and rises to 0.45 pA/rtHz at 1 MHz as the core's voltage noise
acts on the input capacitance.

.. image:: noise_density.png

The response to a half-scale step and back (1.5 uA and 15 uA) is shown
below for both ranges.

.. image:: step_response.png

A range change at a constant 3 uA is shown below. OUT settles to 0.5 % of
its final value in 0.27 us going to the 20 kOhm range and 0.28 us going
back.

.. image:: range_change.png

The offset at OUT over the 30 fixed-seed samples at tt is shown below. The
mean is 0.41 mV and the standard deviation 1.95 mV in the 200 kOhm range,
and the 20 kOhm range is within 0.02 mV of both.

.. image:: offset_histogram.png

The gain from VDD to OUT of both ranges, with 1.5 uA drawn from IIN, is
shown below. At 10 kHz OUT follows VDD at -69.6 dB (200 kOhm) and
-72.1 dB (20 kOhm), and at 1 MHz at -34.5 dB and -53.2 dB, so the
200 kOhm range sets both rows. IIN itself follows VDD at -67.9 dB at
1 MHz in the 200 kOhm range. The highest point between 1 kHz and 100 MHz
is -15.2 dB. The model leaves supply rejection out
(section 7).

.. image:: supply_rejection.png

The transimpedance of both ranges against temperature at the typical
process and 1.8 V is shown below. It comes from the runs ``signoff sim
signoff/holis.toml transfer --corner tt --at temp=T`` of 2026-12-25 for
eight temperatures from -40 C to 125 C, made by ``make transimpedance`` on
the four extracted blocks. The 200 kOhm range reads 194.42 kOhm at -40 C,
200.00 kOhm at 27 C and 212.04 kOhm at 125 C (-2.79 % and +6.02 %), and the
20 kOhm range moves by the same fractions within 0.01 %. The dashed line is
the resistance that the temperature coefficients of the res_high_po body in
the kit's models predict (tc1 = 0.514e-3 per K and tc2 = 1.22e-6 per K²,
referenced to 30 C), scaled to the transistors' value at 27 C. The
transistors stay within 0.12 % of it and are a little flatter at both ends
(+0.06 % at -40 C, -0.12 % at 125 C). By the kit's model, about 2 % of
each resistor unit's resistance is in its contact heads, which have no
temperature coefficient. A gain trimmed at one temperature can therefore
be corrected with the kit's coefficients. The sweep was run at tt alone.

.. image:: transimpedance_temperature.png

6. Pole budget
==============

The bandwidth of each range is estimated by the zero-value time-constant
method of the chapter 4 notes on Carusone, Johns and Martin, *Analog
Integrated Circuit Design* (section 4.2.4). The first-order coefficient b1
of the closed loop's denominator is the sum of the open-circuit time
constants, and the dominant-pole figure is 1/(2 pi b1), the notes'
equation 4.14. The second coefficient b2 sums, over every pair of
capacitors, one's open-circuit time constant times the other's with the
first shorted. The two-coefficient figure is 1/(2 pi sqrt(b1^2 - 2 b2)),
the root of the sum of inverse squared poles in the notes on open-circuit
time-constant analysis after Gray and Meyer, with the zeros left out. The
exact figure is the -3 dB frequency of 1 + b1 s + b2 s^2 itself, the root
of (1 - b2 w^2)^2 + (b1 w)^2 = 2, which model/time_constants.py takes as
w^2 = 2 / (d + sqrt(d^2 + 4 b2^2)) with d = b1^2 - 2 b2, so that it holds
as Q nears 0.707 where the two-coefficient figure fails. The elements are
those that the model bench fits from its block simulations at the same
corner (section 7): C_c now returns from the core output to the fold node,
held at R_fold, whose current is copied into X. The loop is solved by
model/time_constants.py, and the buffer's own b1 and b2 are combined with
the loop's as a product of denominators.

The estimates are listed beside the ngspice bandwidth of the transistors in
the following table, from the model bench in the run ``signoff run
signoff/holis.toml`` of 2026-12-25 that ended SIGNOFF PASS
(build/signoff/holis/spec/model/CORNER/command.log). Q is sqrt(b2)/b1, and
the error of each estimate against ngspice is in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 9 9 8 8 6 15 15 15 10

   * - Range
     - Corner
     - b1 (ns)
     - b2 (ns2)
     - Q
     - 1/(2 pi b1) (MHz)
     - Two-coefficient (MHz)
     - Exact (MHz)
     - ngspice (MHz)
   * - 200 kOhm
     - tt
     - 75.7
     - 1586
     - 0.53
     - 2.10 (-30 %)
     - 3.15 (+5 %)
     - 2.77 (-8 %)
     - 3.00
   * - 200 kOhm
     - ss_hot
     - 102.5
     - 2771
     - 0.51
     - 1.55 (-29 %)
     - 2.26 (+3 %)
     - 2.02 (-8 %)
     - 2.19
   * - 200 kOhm
     - ss_cold
     - 90.5
     - 1916
     - 0.48
     - 1.76 (-26 %)
     - 2.41 (+2 %)
     - 2.23 (-6 %)
     - 2.37
   * - 200 kOhm
     - ff_cold
     - 56.0
     - 943
     - 0.55
     - 2.84 (-32 %)
     - 4.50 (+8 %)
     - 3.80 (-9 %)
     - 4.17
   * - 200 kOhm
     - ff_hot
     - 65.0
     - 1512
     - 0.60
     - 2.45 (-39 %)
     - 4.59 (+15 %)
     - 3.37 (-16 %)
     - 3.99
   * - 20 kOhm
     - tt
     - 30.2
     - 338
     - 0.61
     - 5.27 (-44 %)
     - 10.32 (+10 %)
     - 7.29 (-22 %)
     - 9.39
   * - 20 kOhm
     - ss_hot
     - 42.0
     - 630
     - 0.60
     - 3.79 (-42 %)
     - 7.12 (+9 %)
     - 5.23 (-20 %)
     - 6.56
   * - 20 kOhm
     - ss_cold
     - 34.9
     - 406
     - 0.58
     - 4.56 (-40 %)
     - 7.89 (+4 %)
     - 6.21 (-18 %)
     - 7.61
   * - 20 kOhm
     - ff_cold
     - 22.0
     - 190
     - 0.63
     - 7.22 (-48 %)
     - 15.47 (+12 %)
     - 10.06 (-27 %)
     - 13.84
   * - 20 kOhm
     - ff_hot
     - 27.9
     - 337
     - 0.66
     - 5.71 (-55 %)
     - 15.61 (+22 %)
     - 8.03 (-37 %)
     - 12.78

The open-circuit time constants at tt are listed in the following table.
The feedback pair R_F C_F and C_c make almost all of the loop's b1. The
buffer adds its own b1 of 7.73 ns, with a zero (a1 of -2.14 ns) in the
right half plane.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Capacitor
     - 200 kOhm (ns)
     - 20 kOhm (ns)
   * - C_F
     - 64.43
     - 19.03
   * - C_c, with R_fold
     - 3.32
     - 3.30
   * - buffer input
     - 0.130
     - 0.130
   * - sense node (3 pF and the input capacitance)
     - 0.020
     - 0.006
   * - first-stage node, output node and first-stage lag
     - 0.008
     - 0.008
   * - buffer b1
     - 7.73
     - 7.73
   * - total b1
     - 75.7
     - 30.2

With C_c on the fold node, its open-circuit time constant at tt is
3.46 ns, against 7.05 ns for the Miller branch with R_z before. The
dominant-pole figure reads 27 % to 56 % low, because the poles are not far
apart (Q of 0.49 to 0.66) and the buffer's b1 adds to the sum although its
zero takes some of it back. The two-coefficient figure reads 2 % to 25 %
high, worst at ff_hot where Q is highest. The exact figure of the same two
coefficients reads 6 % to 37 % low: it is right for the truncated
denominator, but the truncation keeps the buffer's b1 without its zero and
drops the higher coefficients, so it reads low wherever the buffer's pole
counts, most in the 20 kOhm range. The closed-loop bandwidth therefore
comes from ngspice, and the budget serves to show which time constants set
it.

7. Behavioural model
====================

model/holis.va is a Verilog-A model of holis_top for both ranges, compiled
by OpenVAF into build/holis.osdi (``make model``). Its ports are those of
holis_top, and the 3 pF sense node stays in the bench. Its elements are the
following:

- the core as g_m1 with a one-pole lag, the first-stage node (R_1, C_1),
  g_m2 with the output node (R_2, C_2), and C_c from the output to a fold
  node held at R_fold, whose current is copied into the first-stage node,
  as the folding cascode does,
- the core's input capacitance and its input-referred white and flicker
  noise, which enter in series with VREF,
- per range, R_F with its 4kT/R_F noise, C_F, the force switch, the branch
  node's capacitance when idle, and the capacitance at CO, which also
  holds the selected branch node's, all selected by a smooth function of
  RANGE,
- the sense switch and the buffer's input capacitance,
- the buffer as A (1 + a1 s) / (1 + b1 s + b2 s^2), with its
  input-referred white and flicker noise (b2 is zero where the fit finds
  one pole in its band, as at ss_cold),
- smooth clamps that hold CO between the core's measured swing ends,
- the supply current of the three blocks, and
- in power-down, the standby supply current and the resistance that pulls
  OUT to VSS, selected by a smooth function of EN about mid-supply, which
  also turns off both core stages, every switch and the buffer's input.

Supply rejection is not modelled. VDD enters the model only through the
fitted supply currents and the mid-supply thresholds of RANGE and EN.

Every parameter comes from the model bench (benches/fit_model.py) at the
corner being signed off. It simulates the core open loop with currents
injected into its first-stage node and its output, the feedback network in
each range with CO, IIN and SENSE driven in turn, and the buffer alone in
unity gain into 2 pF, all through the four extracted blocks at that
corner. With EN low it takes the supply current of
holis_top alone, averaged over the last 2 us of 20 us with 3 uA drawn from
IIN by the replica mirror, and the pull-down from the buffer alone as a
1 uA step forced into OUT. model/fit.py turns these responses into element
values. The closed-loop bandwidth is never a parameter. The bench then runs
the same closed-loop testbench on the model and on the four extracted
leaves with the macro's extracted top-level wiring. The fitted
core at tt is listed in the following table, from the run ``signoff run
signoff/holis.toml`` of 2026-12-25 that ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Element
     - tt
     - Note
   * - g_m1
     - 0.759 mS
     - input pair, with a 1.94 ns lag from the mirror and folding nodes
   * - R_1, C_1
     - 1.26 MOhm, 257 fF
     - first-stage node X
   * - g_m2
     - 0.728 mS
     - output device
   * - R_2, C_2
     - 61.5 kOhm, 308 fF
     - core output, with the extracted top-level wiring of CO
   * - C_c, R_fold
     - 932 fF, 2.22 kOhm
     - C_c and the fold node's resistance, about 1/g_m of the folding
       cascode
   * - core input capacitance
     - 280 fF
     - at IIN, with VREF and CO held
   * - R_F, C_F, 200 kOhm range
     - 200.0 kOhm, 322 fF
     - force switch 1.02 kOhm
   * - R_F, C_F, 20 kOhm range
     - 20.0 kOhm, 952 fF
     - force switch 0.14 kOhm
   * - buffer
     - A 1.0000, b1 7.73 ns, b2 10.5 ns2, a1 -2.14 ns
     - fitted from 1 MHz to 40 MHz

The model is compared with the transistors at each corner in the following
table, from the same run. The noise is the integrated input noise over
1 kHz to 1 MHz in the 200 kOhm range. The swing ends are OUT with the
input swept from -1 to 3 times full scale in the 200 kOhm range. These
are printed figures, and only the bandwidths are rows.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure, model / transistors
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Bandwidth, 200 kOhm (MHz)
     - 3.00 / 3.00
     - 2.19 / 2.19
     - 2.41 / 2.37
     - 4.17 / 4.17
     - 4.02 / 3.99
   * - Bandwidth, 20 kOhm (MHz)
     - 9.52 / 9.39
     - 6.60 / 6.56
     - 7.58 / 7.61
     - 14.08 / 13.84
     - 13.57 / 12.78
   * - Input noise (nA rms)
     - 0.398 / 0.389
     - 0.432 / 0.419
     - 0.344 / 0.336
     - 0.377 / 0.372
     - 0.481 / 0.471
   * - Lowest OUT (V)
     - -0.001 / 0.004
     - 0.006 / 0.007
     - 0.028 / 0.002
     - -0.003 / 0.003
     - 0.009 / 0.014
   * - Highest OUT (V)
     - 1.759 / 1.735
     - 1.554 / 1.498
     - 1.512 / 1.554
     - 1.950 / 1.939
     - 1.568 / 1.495

The model's highest OUT differs from the transistors' by up to 73 mV
(ff_hot), because the model bounds only the core output, at the ends
measured on the unloaded core, and its buffer has no swing limit of its
own. For the same reason its lowest OUT dips a few millivolts below ground
at tt and ff_cold.

The planted fault c_low (tests/faults/c_low.patch) types the length of
C_low as three times its side, about 2.7 pF, in the circuit file and in
the layout script alike. Under it, ``signoff sim signoff/holis.toml model
--corner tt`` on a patched copy, with the GDS rebuilt by ``make gds``,
fitted C_F of 2814 fF in the 20 kOhm range from the extracted network, and
the model's bandwidth fell with the transistors' to 2.87 MHz against
2.87 MHz (0.12 %), from 9.49 MHz and 9.34 MHz without the fault. The faults
check of the run ``signoff run signoff/holis.toml`` catches it through the
row bandwidth_low.

8. Layout
=========

The four blocks are drawn by klayout.db scripts in layout/ and simulated
after extraction (Magic, capacitance only) in every bench of the whole
circuit, joined by the macro's extracted top-level wiring (section 11).
Each block has its own configuration, signoff/CELL.toml, which
requires zero DRC errors in the kit's KLayout deck and in Magic's rules, an
LVS match and the extracted netlist, and holds one row on the block alone
(two for the bias tree) at the five corners. The cells and the runs
``signoff run signoff/CELL.toml`` of 2026-12-25, each of which ended
SIGNOFF PASS, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 30 38

   * - Cell
     - Size (um)
     - Row of its own configuration
     - Range over the five corners
   * - holis_core
     - 79.0 by 73.6
     - core_gain, at least 70 dB
     - 75.0 dB (ff_hot) to 92.8 dB (ff_cold)
   * - holis_feedback
     - 98.7 by 55.5
     - force_high_switch, at most 9 kOhm
     - 0.84 kOhm (ff_cold) to 4.91 kOhm (ss_cold)
   * - holis_buffer
     - 105.8 by 106.6
     - buffer_phase_margin, at least 55 deg
     - 60.3 deg (ff_cold) to 75.2 deg (ss_cold)
   * - holis_bias
     - 68.5 by 30.9
     - bias_sink and bias_source, 9.7 uA to 10.3 uA
     - sink 9.80 uA (ss_cold) to 10.01 uA (ff_cold), source 9.80 uA
       (ss_cold) to 10.00 uA (ff_cold)
   * - holis_top
     - 289.35 by 110.0
     - macro_bandwidth_low, at least 5 MHz
     - 6.56 MHz (ss_hot) to 13.84 MHz (ff_cold)

The core's, the feedback network's and the macro's configurations each
plant a fault in the layout script, which LVS catches. The wiring capacitance of the nets
that the plan limits is compared with the limits in the following table,
from ``make layout-caps``. The coupling between a MIM capacitor's own
plates at their edge (0.48 fF per um of perimeter) is left out, since it
belongs to the capacitor. The floorplans, the
matching and the parts of each figure are described in HOLIS layout.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Cell
     - Net
     - Limit (fF)
     - Extracted (fF)
     - Status
   * - holis_core
     - inp, inn
     - 10
     - 53.4, 52.4
     - over
   * - holis_core
     - x, mirror
     - 15
     - 20.4, 26.1
     - over
   * - holis_core
     - fold_p, fold_n
     - 25
     - 52.7, 50.9
     - over
   * - holis_core
     - out
     - 30
     - 29.3
     - within
   * - holis_feedback
     - IIN
     - 40
     - 15.3
     - within
   * - holis_feedback
     - any decoder net to IIN
     - 0.5
     - 0
     - within
   * - holis_feedback
     - fh, fl
     - 100
     - 23.0, 27.8
     - within
   * - holis_buffer
     - inp (SENSE)
     - 20
     - 18.9
     - within
   * - holis_buffer
     - out
     - 40
     - 293.8
     - over, 266.5 fF of it to sink_right

Every row is met at the five corners with these capacitances. The 52 fF on
fold_p sits inside the core's local loop through C_c and the folding
cascode, and with 2 um cascodes it let that loop oscillate at 70 MHz in the
20 kOhm range (HOLIS design failures, section 6.3). The 0.5 um cascodes and
the bias_nc decoupling hold the core output's rise with frequency to
0.08 dB at most (row core_peaking). A metal 2 shield on sink_right under
the buffer's OUT plate moves that plate's area capacitance from the
substrate into C_c, about 220 fF or 4.6 % more C_c, and gives the buffer
2.4 deg more margin at ff_cold. OUT is over its limit with the shield and
without it (105.9 fF); the limit gates nothing, and the shield stays for
the margin.

.. image:: holis_core_layout.png

.. image:: holis_feedback_layout.png

.. image:: holis_buffer_layout.png

.. image:: holis_bias_layout.png

9. Sense-node capacitance
=========================

The specification's 3 pF on IIN is a typical value, and an integrator's
replica node can be larger or smaller. More capacitance on IIN lowers the
feedback factor at high frequency and takes phase margin from the loop.
Less capacitance raises the feedback factor and moves the loop's crossover
up. ``make sense-cap`` repeats the half-scale step of the step bench with
0.5 pF to 20 pF on IIN (0.5, 1, 1.5, 2, 2.5, 3, 4 to 12 in steps of 1, 14,
17 and 20 pF), at the five corners and in both ranges, on the four
extracted blocks. A grid value is within when the worse edge overshoots by
10 % or less and OUT ripples by 1 % of the step or less, peak to peak, over
the last tenth of each level. The target reports the smallest and the
largest grid value of the unbroken range around 3 pF that is within, and
fails when 3 pF itself is not. It is recorded here and not gated. Its 180
transients took 12 min 53 s with two runs at once (``make sense-cap
JOBS=2``).

The results of its run on 2026-12-25, made after the bias tree and the
feedback network were last changed and with the macro's extracted
top-level wiring, are listed in the following table, in pF. The last two columns give the grid value just outside the range for
both ranges together, the gain range that puts it outside and its figure.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 24 24

   * - Corner
     - 200 kOhm range
     - 20 kOhm range
     - Both ranges
     - Below
     - Above
   * - tt
     - 0.5 to 11
     - 1 to 10
     - 1 to 10
     - 0.5 pF, 20 kOhm, 11.5 % overshoot and 23.6 % ripple
     - 11 pF, 20 kOhm, 11.2 % overshoot
   * - ss_hot
     - 0.5 to 12
     - 1 to 12
     - 1 to 12
     - 0.5 pF, 20 kOhm, 25.8 % ripple
     - 14 pF, both ranges, 10.4 % and 11.7 % overshoot
   * - ss_cold
     - 0.5 to 14
     - 0.5 to 14
     - 0.5 to 14
     - none on the grid
     - 17 pF, both ranges, 11.8 % and 13.3 % overshoot
   * - ff_cold
     - 0.5 to 9
     - 0.5 to 8
     - 0.5 to 8
     - none on the grid
     - 9 pF, 20 kOhm, 11.9 % overshoot
   * - ff_hot
     - 0.5 to 7
     - 0.5 to 6
     - 0.5 to 6
     - none on the grid
     - 7 pF, 20 kOhm, 11.1 % overshoot

HOLIS therefore keeps its overshoot at or under 10 % and settles at every
corner in both ranges with 1 pF to 6 pF on IIN. The smallest capacitance is
1 pF, set by the 20 kOhm range at tt and ss_hot. At tt, 0.5 pF overshoots
by 11.5 % and OUT then oscillates for the rest of the run. At ss_hot the
same range overshoots by only 2.8 % at 0.5 pF, but OUT breaks into an
oscillation of 26 % of the step, peak to peak, after the input returns to
zero. The oscillation was not traced to a pole. The largest capacitance is
6 pF, set by the 20 kOhm range at ff_hot. The 200 kOhm range is within
over 0.5 pF to 7 pF at every corner. Between grid values the ends are not
resolved, so the lower bound lies between 0.5 pF and 1 pF and the upper
between 6 pF and 7 pF.

10. Records on the model
========================

The records too long for CI run on the model fitted at tt, by ``make
records``, and are written to HOLIS model records, in doc/. They are a
12 ms coulomb-counting profile from 10 nA to full scale in both ranges
with four range changes, fine DC sweeps of both ranges to 1.1 times full
scale, and the output noise spectrum from 10 Hz to 100 MHz. In the run of
2026-12-25, on the card fitted to the four extracted blocks and the
macro's extracted top-level wiring, the counted
charge was within 9.2 pC (0.013 %) of the 70.5 nC drawn, and the worst
deviation from the best-fit line was 1.6 uV in the 20 kOhm range. The model
holds no mismatch, so the transistors' offset of up to 6.57 mV at 3 sigma
(section 4) is not in those figures. At 10 nA that offset alone would read
as up to 33 nA in the 200 kOhm range, so light-load counting needs the
offset trimmed or calibrated out.


11. Integration
===============

11.1 Macro
----------

HOLIS is delivered as one macro, holis_top, of 289.35 um by 110.0 um
(31,828 um2), drawn by layout/holis_top.py from the four leaf layouts
(HOLIS layout, section 6). It uses the kit's layers up to metal 4 and
leaves metal 5 free for the chip's power grid. ``make gds`` writes
build/gds/holis_top.gds and ``make lef`` writes the abstract
build/lef/holis_top.lef with Magic. Neither is committed. Every pin is a
labelled metal shape at the macro's edge, as listed in the following
table in subcircuit order, in um from the macro's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 62

   * - Pin
     - Metal
     - Edge
     - Position
   * - VDD
     - metal 4
     - top
     - strap from x = 13.5 to 198.0, y = 109.1 to 110.0
   * - VSS
     - metal 4
     - bottom
     - strap from x = 0 to 198.0, y = 0 to 1.2
   * - IIN
     - metal 2
     - left
     - y = 70.79 to 71.11
   * - VREF
     - metal 2
     - left
     - y = 71.79 to 72.11
   * - IBIAS
     - metal 2
     - bottom
     - x = 69.39 to 69.69
   * - RANGE
     - metal 2
     - bottom
     - x = 172.96 to 173.26
   * - EN
     - metal 3
     - bottom
     - x = 180.16 to 180.46
   * - OUT
     - metal 2
     - right
     - y = 37.80 to 38.20

IIN and VREF leave on the left edge, and RANGE, EN and IBIAS on the
bottom edge, so that no digital pin is routed past the sense node. The
chip's route to IIN should be short and kept away from digital lines,
because the plan's IIN budget of 20 fF covers the macro's own wiring
alone. The macro's top-level wiring, estimated before drawing and
extracted after, is listed in HOLIS layout, section 6.2. IIN carries
5.84 fF of it, against the specification's 3 pF sense node.

signoff/holis_top.toml holds the macro: zero DRC errors in the kit's
KLayout deck and in Magic's rules, an LVS match of the flattened macro, a
LEF that passes the sign-off tool's lef check, the committed wiring file
equal to the one just built, and the row macro_bandwidth_low, the 20 kOhm
range's bandwidth into 2 pF on the whole extracted macro. The run
``signoff run signoff/holis_top.toml`` of 2026-12-25 ended SIGNOFF PASS,
with the row's figures listed in the following table and the planted
layout fault top_layout refused by LVS.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Row (MHz)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - macro_bandwidth_low
     - at least 5
     - 9.39
     - 6.56
     - 7.61
     - 13.84
     - 12.79

11.2 Instantiation
------------------

In a netlist, holis_top is the subcircuit of circuits/holis_top.spice,
which holds the four leaves and needs their own circuit files. For
post-layout simulation, build/extracted/holis_top.spice from ``signoff
extract signoff/holis_top.toml holis_top`` is one flat subcircuit with the
same pins. An instance reads as follows.

::

    .include circuits/holis_top.spice
    .include circuits/holis_core.spice
    .include circuits/holis_feedback.spice
    .include circuits/holis_buffer.spice
    .include circuits/holis_bias.spice
    xholis vdd vss iin vref ibias range en out holis_top

In xschem, symbols/holis_top.sym places HOLIS with its pins in subcircuit
order. The symbol has no schematic behind it. Its spice_sym_def writes a
comment in place of a definition, so the netlist that includes the files
above, or the extracted macro, defines holis_top. tests/test_views.py
holds the symbol's pins equal to the subcircuit's ports.

12. HOLIS-C, the chopped variant
================================

HOLIS-C chops both amplifiers of HOLIS, so that their offsets and flicker
noise move to the chop frequency and cancel in the average of OUT over
whole chop periods. It shares the feedback network and the bias tree with
HOLIS. Its pins are those of HOLIS with CHOP added (section 12.1). Its
chopped core, chopped buffer and clock are schematics with estimated wire
loads, and the feedback network and bias tree are their extracted
layouts. The top-level wiring is estimated from the HOLIS macro's
(benches/holis_chop_top_wiring.spice). No HOLIS-C block is drawn yet.

The Verilog-A model of section 7 covers HOLIS alone. No model covers the
chopping, and HOLIS-C's averaged behaviour is that of HOLIS with the
offset given below.

12.1 Pins and clock
-------------------

The pins of holis_chop_top are listed in the following table, in
subcircuit order. The pins that it shares with holis_top behave as in
section 2.

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Pin
     - Type
     - Description
   * - VDD, VSS, IIN, VREF, IBIAS, RANGE, EN
     - as holis_top
     - as holis_top
   * - CHOP
     - digital input
     - 50 % square wave, 20 kHz to 100 kHz, driven like RANGE through
       1 kOhm; held high or low, HOLIS-C is an unchopped amplifier in one
       of its two phases
   * - OUT
     - analog output
     - VREF + I_IN x R_F into 2 pF, with a square-wave ripple at the chop
       frequency

The clock makes two pairs of phases from CHOP. phi1 and phi2 drive CH1,
which swaps the pair's gates between IIN and VREF and breaks before it
makes, because an overlap would join IIN to VREF. psi1 and psi2 drive CH2
and CH3, which swap the cascode drains between x and mirror (stage1 and
mirror in the buffer) and make before they break, because a break would
let the cascode drains slew. Phase 1, while CHOP is low, wires each block
as HOLIS's. With EN low the clock rests in phase 1 whatever CHOP does.

12.2 Characteristics
--------------------

The characteristics of HOLIS-C at each corner are listed in the following
table. They come from the run ``signoff run signoff/holis_chop.toml`` of
2026-12-25 that ended SIGNOFF PASS (build/signoff/holis_chop/spec/values.csv),
with the chopped blocks as schematics and the shared blocks extracted. The
rows are HOLIS-C's own. The static-phase rows hold CHOP high or low and
give the worse phase. The offset rows average OUT over two whole periods
at 100 kHz after two periods of settling, over 30 fixed-seed mismatch
samples, and give both ends.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 10

   * - Characteristic
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Offset at OUT, 200 kOhm, mean -/+ 3 sigma (uV)
     - within 100
     - -12.2 / 11.2
     - 55.7 / 89.0
     - 3.8 / 32.5
     - -15.7 / 5.7
     - 1.7 / 69.0
   * - Offset at OUT, 20 kOhm, mean -/+ 3 sigma (uV)
     - within 100
     - -10.2 / 14.0
     - -6.4 / 27.2
     - 1.2 / 32.0
     - -12.2 / 10.0
     - -41.2 / 24.3
   * - CH1 charge per edge into IIN (fC)
     - within 0.75
     - 0.099
     - -0.283
     - 0.052
     - -0.178
     - -0.247
   * - Input noise, 1 kHz to 1 MHz, 200 kOhm, worse phase (nA rms, estimate)
     - at most 1.0
     - 0.415
     - 0.451
     - 0.358
     - 0.399
     - 0.512
   * - Bandwidth, 200 kOhm, worse phase (MHz)
     - at least 1
     - 3.19
     - 2.37
     - 2.52
     - 4.34
     - 4.12
   * - Bandwidth, 20 kOhm, worse phase (MHz)
     - at least 5
     - 9.49
     - 6.98
     - 7.35
     - 13.3
     - 13.6
   * - Overshoot, half-scale step, worst phase and range (%)
     - at most 10
     - 2.26
     - 1.55
     - 0.85
     - 3.51
     - 8.61
   * - Loop phase margin, worst phase and range (deg)
     - at least 50
     - 76.0
     - 76.9
     - 82.5
     - 72.3
     - 54.7
   * - Buffer phase margin, worst phase and input (deg)
     - at least 55
     - 71.4
     - 77.0
     - 83.9
     - 64.8
     - 62.0
   * - Settling after a chop edge, from 1.25 us (% of the step)
     - at most 0.5
     - 0.0013
     - 0.0008
     - 0.0003
     - 0.0021
     - 0.0030
   * - Supply power, CHOP at 100 kHz (mW)
     - at most 1.2 at tt
     - 1.158
     -
     -
     -
     -
   * - Standby current, CHOP toggling (uA)
     - at most 0.1 at tt
     - 0.0018
     -
     -
     -
     -
   * - Clock gap of phi1 and phi2 (ns)
     - at least 1
     - 3.30
     - 4.50
     - 4.23
     - 2.44
     - 2.96
   * - Clock overlap of psi1 and psi2, shortest (ns)
     - at least 1
     - 1.75
     - 2.44
     - 2.08
     - 1.28
     - 1.58
   * - Clock overlap of psi1 and psi2, longest (ns)
     - at most 3
     - 1.87
     - 2.61
     - 2.26
     - 1.40
     - 1.69
   * - Slowest clock edge into 0.25 pF (ns)
     - at most 2
     - 0.49
     - 0.73
     - 0.70
     - 0.37
     - 0.55

12.3 Offset against HOLIS
-------------------------

Chopping leaves an offset at OUT of 89 uV at worst (ss_hot, 200 kOhm),
against 6.57 mV for HOLIS (ff_hot, section 4). On the 200 kOhm range that
is 0.45 nA at the input against 33 nA, so a 100 nA load current is read
to within about 0.5 % without trim. The worst end at ss_hot is mostly not
mismatch. Its mean is 72 uV, and a scratch run with no mismatch put about
63 uV of it across the feedback resistor, from the junction leakage of the
feedback network's idle low-range switches at 125 C. The network is
shared with HOLIS and was left as it is (signoff/pending). At ff_hot the
ends reach 69 uV (200 kOhm) and -41 uV (20 kOhm), and at tt, ss_cold and
ff_cold they lie within 33 uV. The offset breakdown of section 4 showed
which devices the choppers must hold, and every device whose share in
HOLIS exceeds 10 uV at 1 sigma is inside a chopper in HOLIS-C.

12.4 Ripple and its removal
---------------------------

OUT over four chop periods at zero input and at half scale in the 200 kOhm
range is shown below, on the first of two fixed-seed mismatch samples at
tt (``make chop-ripple``, schematics of the chopped blocks). OUT is a
square wave at the chop frequency whose height is twice the unchopped
offset of the sample, with a spike of up to about 22 mV at each chop edge
that settles well within 1.25 us (row chop_settling). The ripple can be
removed in two ways: by averaging OUT over whole chop periods, as a
coulomb counter does, or by sampling OUT once late in each half period and
averaging each pair of samples. A sample taken within 1.25 us of a chop
edge is not valid.

.. image:: chop_ripple.png

12.5 Supply rejection
---------------------

The chopped core returns its compensation capacitor to x, and the chopped
buffer to stage1, because every other node of their first stages is
swapped by a chopper. HOLIS returns them to cascode sources, which leaves
the drivers' gates free to follow VDD, so HOLIS-C rejects the supply less
at high frequency. Its rejection is recorded, not held to
HOLIS's rows. The figures from ``signoff sim signoff/holis_chop.toml
chop_supply`` (each static phase and range, the worst) are listed beside
HOLIS's in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 10

   * - VDD to OUT, 1.5 uA drawn from IIN
     - HOLIS limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - HOLIS-C rejection at 10 kHz (dB)
     - at least 60
     - 75.7
     - 73.2
     - 74.0
     - 78.1
     - 77.0
   * - HOLIS rejection at 10 kHz (dB)
     - at least 60
     - 69.6
     - 64.3
     - 66.7
     - 72.6
     - 68.6
   * - HOLIS-C rejection at 1 MHz (dB)
     - at least 30
     - 24.0
     - 20.2
     - 23.3
     - 27.6
     - 23.6
   * - HOLIS rejection at 1 MHz (dB)
     - at least 30
     - 34.5
     - 32.9
     - 33.5
     - 36.6
     - 35.6
   * - HOLIS-C highest gain, 1 kHz to 100 MHz (dB)
     - at most -3
     - -2.1
     - -2.3
     - +1.1
     - -1.5
     - 0.0
   * - HOLIS highest gain, 1 kHz to 100 MHz (dB)
     - at most -3
     - -15.2
     - -14.5
     - -13.8
     - -15.7
     - -16.3

HOLIS-C would miss HOLIS's rows at 1 MHz and its highest gain. A supply
for HOLIS-C must be quiet at high frequency, or HOLIS-C needs a
compensation that returns to an unswapped low-impedance node, which is
left to later work.

12.6 Noise and model
--------------------

The noise row is an estimate. .noise runs in each static phase, so it
keeps the flicker noise of both amplifiers that chopping moves to the chop
frequency, and it is pessimistic below that frequency. It leaves out the
noise that chopping folds down from the odd harmonics of the chop
frequency. No model covers the chopping. The Verilog-A model of section 7
covers HOLIS, and HOLIS-C's averaged behaviour is HOLIS's with the offset
of section 12.3.

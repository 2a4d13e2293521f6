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
noise over 1 kHz to 1 MHz is 0.38 nA rms at the typical corner, of which
the 200 kOhm resistor alone makes 0.29 nA.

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
come from the run ``signoff run signoff/holis.toml`` of 2026-12-25
(build/signoff/holis/spec/values.csv). In that run holis_core is its
extracted layout (Magic, capacitance only), and the feedback network, bias
tree and buffer are their schematics with estimated top-level wire loads.
The model rows compare the Verilog-A model with those same transistors.
Offset is the mean minus or plus 3 sigma of 30 fixed-seed mismatch samples,
and the worse end is given. Gain accuracy and power are held at tt alone.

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
     - 0.382
     - 0.416
     - 0.329
     - 0.363
     - 0.461
   * - Bandwidth, 200 kOhm (MHz)
     - at least 1
     - 3.37
     - 2.44
     - 2.61
     - 4.72
     - 4.52
   * - Bandwidth, 20 kOhm (MHz)
     - at least 5
     - 9.17
     - 6.51
     - 7.13
     - 13.2
     - 13.4
   * - Overshoot, half-scale step, 200 kOhm (%)
     - at most 10
     - 0.31
     - 0.03
     - 0.01
     - 1.24
     - 3.69
   * - Overshoot, half-scale step, 20 kOhm (%)
     - at most 10
     - 0.72
     - 0.26
     - 0.14
     - 1.70
     - 3.83
   * - Offset at OUT, 200 kOhm (mV)
     - within 10
     - -5.85
     - -6.14
     - -6.21
     - -5.69
     - -6.68
   * - Offset at OUT, 20 kOhm (mV)
     - within 10
     - -5.80
     - -6.11
     - -6.15
     - -5.66
     - -6.65
   * - Transimpedance, 200 kOhm (kOhm)
     - 198 to 202
     - 200.01
     -
     -
     -
     -
   * - Transimpedance, 20 kOhm (kOhm)
     - 19.8 to 20.2
     - 20.000
     -
     -
     -
     -
   * - Linearity, 200 kOhm (% FS)
     - at most 0.1
     - 0.0006
     - 0.0016
     - 0.0013
     - 0.0005
     - 0.0018
   * - Linearity, 20 kOhm (% FS)
     - at most 0.1
     - 0.0007
     - 0.0014
     - 0.0013
     - 0.0006
     - 0.0043
   * - Range change settling to 0.5 % (us)
     - at most 2
     - 0.190
     - 0.294
     - 0.297
     - 0.205
     - 0.256
   * - Loop phase margin, 200 kOhm (deg)
     - at least 50
     - 80.1
     - 81.7
     - 87.7
     - 75.9
     - 65.4
   * - Loop phase margin, 20 kOhm (deg)
     - at least 50
     - 77.3
     - 77.7
     - 72.6
     - 72.3
     - 54.7
   * - Buffer phase margin (deg)
     - at least 55
     - 79.4
     - 89.7
     - 64.6
     - 70.4
     - 71.6
   * - Supply power (mW)
     - at most 1.2
     - 0.958
     -
     -
     -
     -
   * - Model bandwidth error, 200 kOhm (%)
     - at most 10
     - 0.43
     - 0.93
     - 3.33
     - 0.46
     - 0.90
   * - Model bandwidth error, 20 kOhm (%)
     - at most 10
     - 2.89
     - 3.33
     - 1.44
     - 4.16
     - 5.65

The transimpedance follows the absolute value of res_high_po, about 325 Ohm
per square at nominal and 14 % either way at the resistor corners, so it is
held at tt. Its linearity is held at every corner. The buffer's phase
margin is read on its schematic, since the buffer has no layout.

5. Typical curves
=================

The curves below are generated by ``make plots`` from the runs
``signoff sim signoff/holis.toml BENCH --corner tt`` of the ac, noise,
step, range and offset benches, on the transistors with the core
extracted.

The closed-loop response of both ranges into 2 pF is shown below, with the
-3 dB points of 3.37 MHz and 9.17 MHz marked.

.. image:: ac_response.png

The input noise density of the 200 kOhm range is shown below. It falls
from 1.08 pA/rtHz at 1 kHz, where the core's flicker noise still shows, to
0.33 pA/rtHz near 180 kHz, close to the 0.29 pA/rtHz of the 200 kOhm
resistor, and rises to 0.45 pA/rtHz at 1 MHz as the core's voltage noise
acts on the input capacitance.

.. image:: noise_density.png

The response to a half-scale step and back (1.5 uA and 15 uA) is shown
below for both ranges.

.. image:: step_response.png

A range change at a constant 3 uA is shown below. OUT settles to 0.5 % of
its final value in 0.16 us going to the 20 kOhm range and 0.19 us going
back.

.. image:: range_change.png

The offset at OUT over the 30 fixed-seed samples at tt is shown below. The
mean is -0.20 mV and the standard deviation 1.88 mV in the 200 kOhm range,
and the 20 kOhm range is within 0.01 mV of both.

.. image:: offset_histogram.png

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
elements are those that the model bench fits from its block simulations at
the same corner (section 7). The loop is solved by model/time_constants.py,
and the buffer's own b1 and b2 are combined with the loop's as a product of
denominators.

The estimates are listed beside the ngspice bandwidth of the transistors in
the following table, from the model bench in the run ``signoff run
signoff/holis.toml`` of 2026-12-25
(build/signoff/holis/spec/model/CORNER/command.log). Q is sqrt(b2)/b1, and
the error of each estimate against ngspice is in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 10 12 11 12 8 17 17 13

   * - Range
     - Corner
     - b1 (ns)
     - b2 (ns2)
     - Q
     - 1/(2 pi b1) (MHz)
     - Two-coefficient (MHz)
     - ngspice (MHz)
   * - 200 kOhm
     - tt
     - 79.2
     - 2380
     - 0.62
     - 2.01 (-40 %)
     - 4.09 (+21 %)
     - 3.37
   * - 200 kOhm
     - ss_hot
     - 106.1
     - 3998
     - 0.60
     - 1.50 (-38 %)
     - 2.79 (+14 %)
     - 2.44
   * - 200 kOhm
     - ss_cold
     - 100.3
     - 3427
     - 0.58
     - 1.59 (-39 %)
     - 2.81 (+8 %)
     - 2.61
   * - 200 kOhm
     - ff_cold
     - 55.3
     - 1250
     - 0.64
     - 2.88 (-39 %)
     - 6.73 (+43 %)
     - 4.72
   * - 200 kOhm
     - ff_hot
     - 60.4
     - 1742
     - 0.69
     - 2.64 (-42 %)
     - 12.56 (+178 %)
     - 4.52
   * - 20 kOhm
     - tt
     - 38.2
     - 606
     - 0.64
     - 4.17 (-55 %)
     - 10.12 (+10 %)
     - 9.17
   * - 20 kOhm
     - ss_hot
     - 50.9
     - 1042
     - 0.63
     - 3.13 (-52 %)
     - 7.10 (+9 %)
     - 6.51
   * - 20 kOhm
     - ss_cold
     - 49.6
     - 951
     - 0.62
     - 3.21 (-55 %)
     - 6.72 (-6 %)
     - 7.13
   * - 20 kOhm
     - ff_cold
     - 25.0
     - 275
     - 0.66
     - 6.36 (-52 %)
     - 18.12 (+37 %)
     - 13.21
   * - 20 kOhm
     - ff_hot
     - 27.3
     - 357
     - 0.69
     - 5.83 (-57 %)
     - 28.41 (+112 %)
     - 13.43

The open-circuit time constants at tt are listed in the following table.
The feedback pair R_F C_F and the Miller capacitor make almost all of the
loop's b1. The buffer adds its own b1 of 13.1 ns, which its zero (a1 of
6.5 ns) largely takes back in the response.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Capacitor
     - 200 kOhm (ns)
     - 20 kOhm (ns)
   * - C_F
     - 58.98
     - 18.00
   * - C_c, with R_z
     - 7.05
     - 7.02
   * - buffer input
     - 0.118
     - 0.118
   * - sense node (3 pF and the input capacitance)
     - 0.017
     - 0.005
   * - first-stage node, output node, branch node and first-stage lag
     - 0.009
     - 0.009
   * - buffer b1
     - 13.05
     - 13.05
   * - total b1
     - 79.2
     - 38.2

Neither estimate is close, for two reasons. The poles are not far apart, Q
is 0.58 to 0.69, so 1/(2 pi b1) reads 38 % to 57 % low, more than the 25 %
expected near Q = 0.55 in HOLIS architecture, section 4. The buffer's pole and zero near
16 MHz and 24 MHz add 6 ns to 18 ns to b1 that the response does not lose.
The two-coefficient figure is within 15 % at the slow corners in both
ranges and at tt in the 20 kOhm range, and it fails as Q nears 0.707, where b1^2 - 2 b2 goes to
zero, which is why it reads 112 % and 178 % high at ff_hot. The closed-loop
bandwidth therefore comes from ngspice, and the budget serves to show which
time constants set it.

7. Behavioural model
====================

model/holis.va is a Verilog-A model of holis_top for both ranges, compiled
by OpenVAF into build/holis.osdi (``make model``). Its ports are those of
holis_top, and the 3 pF sense node stays in the bench. Its elements are the
following:

- the core as g_m1 with a one-pole lag, the first-stage node (R_1, C_1),
  g_m2 with the output node (R_2, C_2), and C_c in series with R_z,
- the core's input capacitance and its input-referred white and flicker
  noise, which enter in series with VREF,
- per range, R_F with its 4kT/R_F noise, C_F, the force switch, the branch
  node's capacitance when selected and when idle, and the capacitance at
  CO, all selected by a smooth function of RANGE,
- the sense switch and the buffer's input capacitance,
- the buffer as A (1 + a1 s) / (1 + b1 s + b2 s^2), with its
  input-referred white and flicker noise,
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
unity gain into 2 pF, all through the extracted core and the block
schematics of that corner. With EN low it takes the supply current of
holis_top alone, averaged over the last 2 us of 20 us with 3 uA drawn from
IIN by the replica mirror, and the pull-down from the buffer alone as a
1 uA step forced into OUT. model/fit.py turns these responses into element
values. The closed-loop bandwidth is never a parameter. The bench then runs
the same closed-loop testbench on the model and on holis_top. The fitted
core at tt is listed in the following table, from the run ``signoff run
signoff/holis.toml`` of 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Element
     - tt
     - Note
   * - g_m1
     - 0.673 mS
     - input pair, with a 1.66 ns lag from the mirror and folding nodes
   * - R_1, C_1
     - 1.68 MOhm, 250 fF
     - first-stage node X
   * - g_m2
     - 0.706 mS
     - output device
   * - R_2, C_2
     - 63.7 kOhm, 204 fF
     - core output, with the 8 fF wire estimate
   * - C_c, R_z
     - 1027 fF, 6.73 kOhm
     - the Miller branch, with the output device's gate-drain capacitance
   * - core input capacitance
     - 311 fF
     - at IIN, with VREF and CO held
   * - R_F, C_F, 200 kOhm range
     - 200.0 kOhm, 295 fF
     - force switch 1.02 kOhm
   * - R_F, C_F, 20 kOhm range
     - 20.0 kOhm, 900 fF
     - force switch 0.14 kOhm
   * - buffer
     - A 1.0001, b1 13.1 ns, b2 29.2 ns2, a1 6.5 ns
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
     - 3.38 / 3.37
     - 2.46 / 2.44
     - 2.70 / 2.61
     - 4.74 / 4.72
     - 4.56 / 4.52
   * - Bandwidth, 20 kOhm (MHz)
     - 9.43 / 9.17
     - 6.73 / 6.51
     - 7.23 / 7.13
     - 13.76 / 13.21
     - 14.19 / 13.43
   * - Input noise (nA rms)
     - 0.388 / 0.382
     - 0.424 / 0.416
     - 0.336 / 0.329
     - 0.367 / 0.363
     - 0.467 / 0.461
   * - Lowest OUT (V)
     - -0.001 / 0.004
     - 0.006 / 0.007
     - 0.027 / 0.003
     - -0.003 / 0.003
     - 0.009 / 0.013
   * - Highest OUT (V)
     - 1.760 / 1.728
     - 1.556 / 1.481
     - 1.516 / 1.559
     - 1.952 / 1.939
     - 1.570 / 1.482

The model's highest OUT differs from the transistors' by up to 88 mV
(ff_hot), because the model bounds only the core output, at the ends
measured on the unloaded core, and its buffer has no swing limit of its
own. For the same reason its lowest OUT dips a few millivolts below ground
at tt and ff_cold.

The planted fault c_low (tests/faults/c_low.patch) types the length of
C_low as three times its side, about 2.7 pF. Under it, ``signoff sim
signoff/holis.toml model --corner tt`` on a patched copy fitted C_F of
2686 fF in the 20 kOhm range, and the model's bandwidth fell with the
transistors' to 3.01 MHz against 3.00 MHz (0.3 %), from 9.43 MHz and
9.17 MHz without the fault. The faults check of the run ``signoff run
signoff/holis.toml`` catches it through the row bandwidth_low.

8. Core layout
==============

The core is drawn by layout/holis_core.py, a klayout.db script, and
simulated after extraction in every bench of the whole circuit. The cell is
80.3 um by 73.6 um (5,910 um2). The run ``signoff run
signoff/holis_core.toml`` of 2026-12-25 ended SIGNOFF PASS, with zero DRC
errors in the kit's KLayout deck and in Magic's rules, an LVS match, the
open-loop gain row met from 75.8 dB (ff_hot) to 94.4 dB (ff_cold), and the
planted layout fault caught by LVS. The layout is shown below, generated by
``make layout-png``.

.. image:: holis_core_layout.png

The wiring capacitance that extraction adds to each net is compared with
the budget of the plan in the following table, from ``make layout-caps``.
The floorplan, the matching and the parts of each figure are described in
HOLIS core layout.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Net
     - Budget (fF)
     - Extracted (fF)
     - Status
   * - inp, inn
     - 10
     - 52.4, 53.4
     - over
   * - x
     - 15
     - 20.1
     - over
   * - zero
     - 15
     - 46.5
     - over, 42.6 fF of it to out
   * - mirror
     - 15
     - 25.5
     - over
   * - fold_p, fold_n
     - 25
     - 48.5, 50.6
     - over
   * - src_p, src_n
     - 25
     - 12.9, 14.0
     - within
   * - tail
     - 200
     - 251.7
     - 143 fF of well, within its 0.2 pF
   * - out
     - 30
     - 71.2
     - over, 42.6 fF of it to zero

Every row of the specification is met at the five corners with these
capacitances. They cost the 20 kOhm range 3.2 deg of loop margin at
ff_hot, most of it on the folding nodes, mirror and x, and R_z was
lengthened from 11 um to 13 um to restore it (HOLIS design failures,
section 4.4).

9. Records on the model
=======================

The records too long for CI run on the model fitted at tt, by ``make
records``, and are written to HOLIS model records, in doc/. They are a
12 ms coulomb-counting profile from 10 nA to full scale in both ranges
with four range changes, fine DC sweeps of both ranges to 1.1 times full
scale, and the output noise spectrum from 10 Hz to 100 MHz. In that run
the counted charge was within 4.3 pC (0.006 %) of the 70.5 nC drawn, and
the worst deviation from the best-fit line was 1.3 uV in the 20 kOhm range.
The model holds no mismatch, so the transistors' offset of up to 6.7 mV at
3 sigma is not in those figures. At 10 nA that offset alone would read as
up to 33 nA in the 200 kOhm range, so light-load counting needs the offset
trimmed or calibrated out.


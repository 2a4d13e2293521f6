=======================
HOLIS crossing corners
=======================

Besides the five sign-off corners, every bench was run at the two
crossings that the supply, temperature and process ranges allow and that
no sign-off corner covers. The crossings are defined in
crossings/holis_crossings.toml, which includes signoff/holis.toml, and are
run with ``make crossings``, which is outside CI. Offset (30 fixed-seed
samples) and power were run at each crossing with ``signoff sim
crossings/holis_crossings.toml offset --corner NAME --samples 30`` and
``signoff sim crossings/holis_crossings.toml power --corner NAME``.

Every figure here comes from those runs of 2026-12-25, made with all four
blocks as their extracted layouts joined by the macro's extracted
top-level wiring, the same netlists as the sign-off run, after the bias
tree's diodes were cascoded and the feedback network was redrawn. The
supply, standby and peaking benches are among them.

1. Corners
==========

The crossing corners are listed in the following table. Slow and cold with
high passives is the sign-off corner ss_cold, and fast and hot with low
passives is the sign-off corner ff_hot, so neither is repeated.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low_passives
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - -40 C
     - low

2. Results
==========

The rows at each crossing are listed in the following table. Every row is
met. The transimpedance rows hold at tt alone, because the absolute
resistor value follows its corner, so their crossing figures show only the
resistor corner. The power row and the standby row of 0.1 uA also hold at
tt alone. Offset is the mean minus and plus 3 sigma of the 30 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot_low_passives
     - ss_cold_low_passives
   * - noise_input (nA)
     - 0.473
     - 0.381
   * - bandwidth_high (MHz)
     - 4.10
     - 4.39
   * - bandwidth_low (MHz)
     - 12.4
     - 13.9
   * - overshoot_high (%)
     - 0.03
     - 0.00
   * - overshoot_low (%)
     - 0.57
     - 0.15
   * - offset_high (mV)
     - -5.75 to 6.32
     - -5.57 to 6.29
   * - offset_low (mV)
     - -5.75 to 6.24
     - -5.53 to 6.25
   * - linearity_high (% of full scale)
     - 0.0002
     - 0.0002
   * - linearity_low (% of full scale)
     - 0.0003
     - 0.0002
   * - range_settling (us)
     - 0.221
     - 0.195
   * - loop_margin_high (deg)
     - 67.9
     - 64.5
   * - loop_margin_low (deg)
     - 60.5
     - 62.0
   * - buffer_margin (deg)
     - 66.2
     - 65.9
   * - transimpedance_high (kOhm)
     - 178.0
     - 163.2
   * - transimpedance_low (kOhm)
     - 17.80
     - 16.32
   * - power (mW)
     - 0.955
     - 0.969
   * - standby_leakage (uA)
     - 0.0349
     - 0.0001
   * - standby_out (mV)
     - 0.0080
     - 0.0000
   * - wakeup (us)
     - 0.53
     - 0.70
   * - supply_rejection_10k (dB)
     - 65.0
     - 67.4
   * - supply_rejection_1m (dB)
     - 35.4
     - 35.3
   * - supply_gain_peak (dB)
     - -15.3
     - -14.0
   * - core_peaking (dB)
     - 0.50
     - 0.00
   * - buffer_peaking (dB)
     - 0.09
     - 0.00

The low range's loop margin is least at the hot corners. At
ss_hot_low_passives it is 60.5 deg, against 57.4 deg at the sign-off corner
ff_hot. The core output's rise with frequency is largest there too,
0.50 dB against the 1 dB limit. An earlier run of the crossings on the
schematic, when ff_hot was still a crossing, missed two rows there, which
were mended as HOLIS design failures, section 2.1, records.

3. Block benches
================

The block benches at the crossings gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low_passives
     - ss_cold_low_passives
   * - core_open gm1_ms
     - 0.69
     - 0.87
   * - core_open gain_db
     - 86.2
     - 92.1
   * - buffer_loop buffer_ua
     - 269.4
     - 272.0
   * - feedback_switch force_high_max_kohm
     - 2.25
     - 4.92
   * - feedback_switch force_low_max_kohm
     - 0.321
     - 0.652
   * - bias sink_ua
     - 9.95
     - 9.80

4. Power-down at full scale
===========================

EN was driven low for 10 us and high again at full scale in both ranges,
and once at 3 uA with RANGE raised at the fall of EN and lowered again at
its rise, so that the range changes while HOLIS is off. IIN is drawn by the
NMOS replica mirror of benches/replica.spice, as in the standby bench. The
deck is benches/enable_toggle.sp, which only crossings/holis_crossings.toml
names, so it is outside CI, and ``make enable-toggle`` runs it at the five
sign-off corners. The figures are listed in the following table, from the
run of 2026-12-25 (build/enable_toggle/summary.txt), with all four blocks
as their extracted layouts and the macro's extracted top-level wiring.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - OUT before EN falls, 3 uA, 200 kOhm (V)
     - 1.091
     - 1.206
     - 1.139
     - 0.996
     - 1.046
   * - Highest OUT with EN low, 3 uA, 200 kOhm (mV)
     - 0.001
     - 0.009
     - 0.001
     - 0.003
     - 0.174
   * - Lowest IIN with EN low, 3 uA, 200 kOhm (mV)
     - 1.09
     - 1.45
     - 0.89
     - 0.89
     - 4.15
   * - Highest IIN after EN falls, 3 uA, 200 kOhm (V)
     - 0.523
     - 0.512
     - 0.513
     - 0.575
     - 0.539
   * - Wake-up to 0.5 %, 3 uA, 200 kOhm (us)
     - 0.87
     - 1.19
     - 1.10
     - 0.69
     - 0.68
   * - OUT before EN falls, 30 uA, 20 kOhm (V)
     - 1.086
     - 1.192
     - 1.138
     - 0.994
     - 1.035
   * - Highest OUT with EN low, 30 uA, 20 kOhm (mV)
     - 0.001
     - 0.009
     - 0.000
     - 0.003
     - 0.174
   * - Lowest IIN with EN low, 30 uA, 20 kOhm (mV)
     - 0.26
     - 0.33
     - 0.22
     - 0.22
     - 1.04
   * - Highest IIN after EN falls, 30 uA, 20 kOhm (V)
     - 0.579
     - 0.545
     - 0.545
     - 0.615
     - 0.571
   * - Wake-up to 0.5 %, 30 uA, 20 kOhm (us)
     - 0.46
     - 0.50
     - 0.51
     - 0.43
     - 0.47
   * - Highest OUT with EN low, range changed, 3 uA (mV)
     - 0.001
     - 0.008
     - 0.000
     - 0.000
     - 0.174
   * - Lowest IIN with EN low, range changed, 3 uA (mV)
     - 1.09
     - 1.45
     - 0.89
     - 0.89
     - 4.15
   * - Highest IIN after EN falls, range changed, 3 uA (V)
     - 0.528
     - 0.512
     - 0.512
     - 0.578
     - 0.543
   * - Wake-up to 0.5 %, range changed back, 3 uA (us)
     - 0.87
     - 1.17
     - 1.10
     - 0.69
     - 0.68

With EN low, OUT is pulled to VSS and stays below 0.18 mV, and the
replica mirror holds IIN between 0.2 mV and 4.2 mV above VSS, where its
drain junction stays off. The highest IIN comes as the loop restarts after
EN rises: IIN overshoots VREF by up to 115 mV (ff_cold, 20 kOhm range)
before the loop pulls it back. OUT settles to 0.5 % of its value before
power-down in 0.43 us to 1.19 us, the slowest at ss_hot in the 200 kOhm
range, and the range change made while HOLIS was off adds nothing to it.

5. HOLIS-C blocks
=================

The shortest bench of each new block of HOLIS-C was run at four crossings
with ``make chop-crossings`` (2026-12-25), which is outside CI. The
crossings are defined in crossings/holis_chop_crossings.toml, which
includes signoff/holis_chop.toml: the slow transistors at 125 C and at
-40 C with low passives, as for HOLIS, and the fast transistors with high
passives at -40 C and 1.98 V and at 125 C and 1.62 V. The chopped core,
the chopped buffer and the clock are their schematics with estimated wire
loads, and the feedback network and the bias tree their extracted layouts.
The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - ss_hot_low_passives
     - ss_cold_low_passives
     - ff_cold_high_passives
     - ff_hot_high_passives
   * - chop_core_static: x minus mirror at zero input (mV)
     - -3.74
     - 12.97
     - 0.63
     - -10.61
   * - chop_core_static: rise of the core output, 20 kOhm (dB)
     - 0.27
     - 0.01
     - 2.87
     - 0
   * - chop_buffer_range: worst OUT minus input, 0.49 V to 1.25 V (mV)
     - 0.017
     - 0.002
     - 0.001
     - 0.051
   * - chop_clock: shortest phi gap (ns)
     - 3.01
     - 2.87
     - 3.81
     - 4.50
   * - chop_clock: psi overlap, shortest and longest (ns)
     - 1.58, 1.69
     - 1.29, 1.40
     - 2.06, 2.22
     - 2.50, 2.58
   * - chop_clock: slowest edge into 0.25 pF (ns)
     - 0.72
     - 0.69
     - 0.39
     - 0.61
   * - chop_clock: current with EN high, 100 kHz (uA)
     - 0.71
     - 0.46
     - 0.65
     - 4.60

The clock keeps its gap, overlap and edges inside the rows' limits at
every crossing. x lies 12.97 mV above mirror at ss_cold_low_passives and
10.61 mV below it at ff_hot_high_passives, a little outside the 10 mV that
DR-18 of the design review asks for. The chopped offset at the sign-off
corners includes the charge that this moves. At ff_cold_high_passives the
core output's response rises by 2.87 dB with frequency in the 20 kOhm
range, above the 1 dB that HOLIS's core_peaking row allows. HOLIS-C has no
such row, and its core rose by 0.33 dB at most at the sign-off corners. At that crossing ``signoff sim
crossings/holis_chop_crossings.toml chop_loop`` gave 67.9 deg of loop
margin at 53.0 MHz and chop_step an overshoot of 0.65 % in the 20 kOhm
range, so the rise lies above the loop's crossover. It was not mended.

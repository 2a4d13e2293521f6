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

Every figure here comes from those runs of 2026-12-25, made after both
compensation capacitors were returned to cascode sources, with holis_core
as its extracted layout and the other blocks as their schematics, the same
netlists as the sign-off run. The supply, standby and peaking benches are
among them.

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
     - 0.476
     - 0.386
   * - bandwidth_high (MHz)
     - 4.74
     - 5.11
   * - bandwidth_low (MHz)
     - 14.0
     - 15.3
   * - overshoot_high (%)
     - 1.16
     - 0.38
   * - overshoot_low (%)
     - 2.18
     - 0.83
   * - offset_high (mV)
     - -7.99 to 7.34
     - -7.84 to 7.39
   * - offset_low (mV)
     - -7.96 to 7.27
     - -7.79 to 7.34
   * - linearity_high (% of full scale)
     - 0.0001
     - 0.0002
   * - linearity_low (% of full scale)
     - 0.0003
     - 0.0001
   * - range_settling (us)
     - 0.213
     - 0.140
   * - loop_margin_high (deg)
     - 65.5
     - 63.4
   * - loop_margin_low (deg)
     - 59.7
     - 61.6
   * - buffer_margin (deg)
     - 65.4
     - 65.5
   * - transimpedance_high (kOhm)
     - 178.0
     - 163.2
   * - transimpedance_low (kOhm)
     - 17.80
     - 16.32
   * - power (mW)
     - 0.920
     - 0.904
   * - standby_leakage (uA)
     - 0.0326
     - 0.0001
   * - standby_out (mV)
     - 0.0081
     - 0.0000
   * - wakeup (us)
     - 0.61
     - 0.63
   * - supply_rejection_10k (dB)
     - 66.3
     - 67.7
   * - supply_rejection_1m (dB)
     - 34.9
     - 35.6
   * - supply_gain_peak (dB)
     - -16.6
     - -15.3
   * - core_peaking (dB)
     - 0.52
     - 0.00
   * - buffer_peaking (dB)
     - 0.19
     - 0.00

The low range's loop margin is least at the hot corners. At
ss_hot_low_passives it is 59.7 deg, against 56.4 deg at the sign-off corner
ff_hot. The core output's rise with frequency is largest there too,
0.52 dB against the 1 dB limit. An earlier run of the crossings on the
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
     - 0.67
     - 0.82
   * - core_open gain_db
     - 86.6
     - 92.7
   * - buffer_loop buffer_ua
     - 260.2
     - 254.9
   * - feedback_switch force_high_max_kohm
     - 2.24
     - 4.85
   * - feedback_switch force_low_max_kohm
     - 0.318
     - 0.633
   * - bias sink_ua
     - 9.52
     - 9.02

4. Power-down at full scale
===========================

EN was driven low for 10 us and high again at full scale in both ranges,
and once at 3 uA with RANGE raised at the fall of EN and lowered again at
its rise, so that the range changes while HOLIS is off. IIN is drawn by the
NMOS replica mirror of benches/replica.spice, as in the standby bench. The
deck is benches/enable_toggle.sp, which only crossings/holis_crossings.toml
names, so it is outside CI, and ``make enable-toggle`` runs it at the five
sign-off corners. The figures are listed in the following table, from the
run of 2026-12-25 (build/enable_toggle/summary.txt), with holis_core as
its extracted layout and the other blocks as their schematics.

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
     - 1.092
     - 1.206
     - 1.139
     - 0.996
     - 1.046
   * - Highest OUT with EN low, 3 uA, 200 kOhm (mV)
     - 0.001
     - 0.011
     - 0.006
     - 0.003
     - 0.171
   * - Lowest IIN with EN low, 3 uA, 200 kOhm (mV)
     - 1.09
     - 1.45
     - 0.90
     - 0.89
     - 4.08
   * - Highest IIN after EN falls, 3 uA, 200 kOhm (V)
     - 0.525
     - 0.513
     - 0.514
     - 0.579
     - 0.544
   * - Wake-up to 0.5 %, 3 uA, 200 kOhm (us)
     - 0.77
     - 1.07
     - 0.98
     - 0.64
     - 0.62
   * - OUT before EN falls, 30 uA, 20 kOhm (V)
     - 1.086
     - 1.192
     - 1.138
     - 0.994
     - 1.035
   * - Highest OUT with EN low, 30 uA, 20 kOhm (mV)
     - 0.003
     - 0.009
     - 0.006
     - 0.001
     - 0.172
   * - Lowest IIN with EN low, 30 uA, 20 kOhm (mV)
     - 0.26
     - 0.32
     - 0.22
     - 0.22
     - 1.06
   * - Highest IIN after EN falls, 30 uA, 20 kOhm (V)
     - 0.586
     - 0.546
     - 0.560
     - 0.577
     - 0.583
   * - Wake-up to 0.5 %, 30 uA, 20 kOhm (us)
     - 0.41
     - 0.45
     - 0.48
     - 0.39
     - 0.41
   * - Highest OUT with EN low, range changed, 3 uA (mV)
     - 0.000
     - 0.010
     - 0.003
     - 0.000
     - 0.171
   * - Lowest IIN with EN low, range changed, 3 uA (mV)
     - 1.09
     - 1.45
     - 0.89
     - 0.89
     - 4.08
   * - Highest IIN after EN falls, range changed, 3 uA (V)
     - 0.536
     - 0.513
     - 0.514
     - 0.586
     - 0.541
   * - Wake-up to 0.5 %, range changed back, 3 uA (us)
     - 0.76
     - 1.04
     - 0.96
     - 0.63
     - 0.62

With EN low, OUT is pulled to VSS and stays below 0.18 mV, and the
replica mirror holds IIN between 0.2 mV and 4.1 mV above VSS, where its
drain junction stays off. The highest IIN rows fall 0.14 us to 0.9 us
after EN rises, as the loop restarts: IIN overshoots VREF by up to 86 mV
(ff_cold, range changed) before the loop pulls it back, and at the fall of
EN it rises no more than 8 mV above VREF. OUT settles to 0.5 % of its
value before power-down in 0.39 us to 1.07 us, the slowest at ss_hot in the
200 kOhm range, and the range change made while HOLIS was off adds nothing
to it.

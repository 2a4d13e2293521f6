=======================
HOLIS crossing corners
=======================

Besides the four sign-off corners, every bench but offset and power was run
once at the crossings that the supply, temperature and process ranges allow. The crossings are
defined in crossings/holis_crossings.toml and run with ``make crossings``,
which is outside CI. Every figure here comes from the schematic, with
junction areas and estimated wire loads, in that run.

1. Corners
==========

The crossing corners are listed in the following table. Slow and cold with
high passives is the sign-off corner ss_cold and is not repeated.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot
     - ff
     - 1.62 V
     - 125 C
     - low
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

The rows at each crossing are listed in the following table. The
transimpedance rows hold at tt alone, because the absolute resistor value
follows its corner, so their crossing figures show only the resistor corner.

.. list-table::
   :header-rows: 1

   * - Row
     - ff_hot
     - ss_hot_low_passives
     - ss_cold_low_passives
   * - noise_input (nA)
     - 0.462
     - 0.465
     - 0.373
   * - bandwidth_high (MHz)
     - 4.56
     - 4.72
     - 5.00
   * - bandwidth_low (MHz)
     - 13.7
     - 13.8
     - 13.9
   * - overshoot_high (%)
     - 3.20
     - 2.80
     - 1.25
   * - overshoot_low (%)
     - 3.76
     - 2.96
     - 1.50
   * - linearity_high (% of full scale)
     - 0.0018
     - 0.0001
     - 0.0005
   * - linearity_low (% of full scale)
     - 0.0042
     - 0.0003
     - 0.0005
   * - range_settling (us)
     - 0.250
     - 0.235
     - 0.191
   * - loop_margin_high (deg)
     - 64.9
     - 65.0
     - 67.1
   * - loop_margin_low (deg)
     - 53.7
     - 55.5
     - 67.2
   * - buffer_margin (deg)
     - 71.6
     - 73.1
     - 74.7
   * - transimpedance_high (kOhm)
     - 183.8
     - 178.0
     - 163.2
   * - transimpedance_low (kOhm)
     - 18.37
     - 17.80
     - 16.32

The low range's loop margin is the least at ff_hot, where g_m1 falls to
0.52 mS and the core's open-loop gain to 76 dB (core_open bench). The first
run of these crossings missed two rows, which were mended as HOLIS design
failures, section 2.1, records.

3. Block benches
================

The block benches at the crossings gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot
     - ss_hot_low_passives
     - ss_cold_low_passives
   * - core_open gm1_ms
     - 0.52
     - 0.56
     - 0.72
   * - core_open gain_db
     - 76.4
     - 87.8
     - 93.4
   * - feedback_switch force_high_max_kohm
     - 1.42
     - 2.24
     - 4.85
   * - feedback_switch force_low_max_kohm
     - 0.206
     - 0.318
     - 0.633
   * - bias sink_ua
     - 9.53
     - 9.52
     - 9.02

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

Every figure here comes from those runs of 2026-12-25, with holis_core as
its extracted layout and the other blocks as their schematics, the same
netlists as the sign-off run.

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
resistor corner. The power row also holds at tt alone. Offset is the mean
minus and plus 3 sigma of the 30 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - ss_hot_low_passives
     - ss_cold_low_passives
   * - noise_input (nA)
     - 0.465
     - 0.371
   * - bandwidth_high (MHz)
     - 4.67
     - 4.96
   * - bandwidth_low (MHz)
     - 13.5
     - 13.6
   * - overshoot_high (%)
     - 3.32
     - 1.58
   * - overshoot_low (%)
     - 3.32
     - 1.76
   * - offset_high (mV)
     - -6.13 to 5.37
     - -6.19 to 5.44
   * - offset_low (mV)
     - -6.11 to 5.31
     - -6.15 to 5.40
   * - linearity_high (% of full scale)
     - 0.0001
     - 0.0005
   * - linearity_low (% of full scale)
     - 0.0004
     - 0.0005
   * - range_settling (us)
     - 0.242
     - 0.201
   * - loop_margin_high (deg)
     - 65.6
     - 68.4
   * - loop_margin_low (deg)
     - 57.1
     - 69.8
   * - buffer_margin (deg)
     - 73.1
     - 74.7
   * - transimpedance_high (kOhm)
     - 178.0
     - 163.2
   * - transimpedance_low (kOhm)
     - 17.80
     - 16.32
   * - power (mW)
     - 0.859
     - 0.847

The low range's loop margin is least at the hot corners. At
ss_hot_low_passives it is 57.1 deg, against 54.7 deg at the sign-off corner
ff_hot. An earlier run of the crossings on the schematic, when ff_hot was
still a crossing, missed two rows there, which were mended as HOLIS design
failures, section 2.1, records.

3. Block benches
================

The block benches at the crossings gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low_passives
     - ss_cold_low_passives
   * - core_open gm1_ms
     - 0.54
     - 0.70
   * - core_open gain_db
     - 87.4
     - 93.9
   * - feedback_switch force_high_max_kohm
     - 2.24
     - 4.85
   * - feedback_switch force_low_max_kohm
     - 0.318
     - 0.633
   * - bias sink_ua
     - 9.52
     - 9.02

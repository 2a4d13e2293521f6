# HOLIS

HOLIS is a two-range low-noise transimpedance amplifier for a SKY130 power-management chip. It reads the 1/N replica current of a low-side sense FET for load telemetry and coulomb counting. The sense node (IIN) is held at the 0.5 V bench reference (VREF) by a PMOS-input folded-cascode core with a common-source output stage. Current drawn out of IIN flows through the selected res_high_po feedback resistor, so OUT rises above VREF by the current times 200 kOhm (RANGE low) or 20 kOhm (RANGE high). A unity-gain two-stage buffer with a native NMOS input pair copies the feedback node to OUT and drives the 2 pF sampling capacitor.

The range switches sit inside the loop. A force switch joins the core output to the far end of the selected resistor and carries the input current, so the loop corrects its resistance. A separate sense switch carries that same node to the buffer and passes only gate current, so neither switch enters the gain. No switch junction touches IIN, and the unselected branch is left floating.

```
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
```

## 1. Pins

The pins of holis_top are listed in the following table in subcircuit order.

| Pin   | Type           | Description |
|-------|----------------|-------------|
| VDD   | supply         | 1.62 V to 1.98 V |
| VSS   | ground         | 0 V |
| IIN   | analog input   | sense node, 3 pF external, held at VREF |
| VREF  | analog input   | 0.5 V bench reference, gate load only |
| IBIAS | analog input   | 10 uA bench current, sunk by a diode-connected NMOS |
| RANGE | digital input  | low selects 200 kOhm (3 uA full scale), high selects 20 kOhm (30 uA full scale) |
| EN    | digital input  | high enables HOLIS, low powers it down and pulls OUT to VSS |
| OUT   | analog output  | VREF + I_IN x R_F into 2 pF |

## 2. Results

Every figure below comes from the run `signoff run signoff/holis.toml` of 2026-12-25 (build/signoff/holis/spec/table.md and values.csv), which ended SIGNOFF PASS. In that run all four blocks (holis_core, holis_feedback, holis_buffer and holis_bias) are simulated as their extracted layouts (Magic, capacitance only), and the top level between them is still the schematic circuits/holis_top.spice with estimated wire loads. The view column says which netlist each row rests on: extracted for the four extracted blocks, model for the Verilog-A model beside them. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high resistors and capacitors), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low) and ff_hot (1.62 V, 125 C, low). The results are listed in the following table. Offset is the mean minus and plus 3 sigma of 30 fixed-seed samples, and the worse end is given.

| Row                  | Limit             | View           | tt        | ss_hot    | ss_cold   | ff_cold   | ff_hot    |
|----------------------|-------------------|----------------|-----------|-----------|-----------|-----------|-----------|
| noise_input          | at most 1.0 nA    | extracted      | 0.392     | 0.424     | 0.342     | 0.375     | 0.475     |
| noise_input_stretch  | at most 0.6 nA    | extracted      | 0.392     | 0.424     | 0.342     | 0.375     | 0.475     |
| bandwidth_high       | at least 1 MHz    | extracted      | 3.01      | 2.19      | 2.38      | 4.18      | 3.99      |
| bandwidth_low        | at least 5 MHz    | extracted      | 9.34      | 6.51      | 7.56      | 13.75     | 12.67     |
| overshoot_high       | at most 10 %      | extracted      | 0.00      | 0.00      | 0.00      | 0.00      | 0.08      |
| overshoot_low        | at most 10 %      | extracted      | 0.00      | 0.00      | 0.01      | 0.14      | 1.25      |
| offset_high          | within 10 mV      | extracted      | 7.82      | 7.88      | 7.92      | 7.80      | -7.40     |
| offset_low           | within 10 mV      | extracted      | 7.76      | 7.77      | 7.86      | 7.75      | -7.37     |
| transimpedance_high  | 198 to 202 kOhm   | extracted      | 200.00    | tt only   |           |           |           |
| transimpedance_low   | 19.8 to 20.2 kOhm | extracted      | 19.999    | tt only   |           |           |           |
| linearity_high       | at most 0.1 % FS  | extracted      | 0.0002    | 0.0019    | 0.0005    | 0.0002    | 0.0007    |
| linearity_low        | at most 0.1 % FS  | extracted      | 0.0003    | 0.0017    | 0.0005    | 0.0003    | 0.0032    |
| range_settling       | at most 2 us      | extracted      | 0.279     | 0.396     | 0.369     | 0.203     | 0.231     |
| loop_margin_high     | at least 50 deg   | extracted      | 74.9      | 74.1      | 72.1      | 73.3      | 67.7      |
| loop_margin_low      | at least 50 deg   | extracted      | 69.6      | 69.7      | 70.2      | 66.7      | 57.2      |
| buffer_margin        | at least 55 deg   | extracted      | 69.1      | 75.3      | 76.2      | 61.3      | 64.5      |
| power                | at most 1.2 mW    | extracted      | 1.023     | tt only   |           |           |           |
| model_bandwidth_high | at most 10 %      | model          | 0.06      | 0.12      | 1.79      | 0.12      | 0.72      |
| model_bandwidth_low  | at most 10 %      | model          | 1.61      | 0.82      | 0.18      | 2.11      | 7.29      |
| standby_current      | at most 0.1 uA    | extracted      | 0.0017    | tt only   |           |           |           |
| standby_leakage      | at most 5 uA      | extracted      | 0.0017    | 0.0334    | 0.0001    | 0.0005    | 0.8923    |
| standby_out          | at most 20 mV     | extracted      | 0.0001    | 0.0080    | 0.0000    | 0.0000    | 0.1729    |
| wakeup               | at most 5 us      | extracted      | 0.75      | 0.77      | 0.90      | 0.63      | 0.45      |
| supply_rejection_10k | at least 60 dB    | extracted      | 69.1      | 64.9      | 66.5      | 72.0      | 66.2      |
| supply_rejection_1m  | at least 30 dB    | extracted      | 32.7      | 30.9      | 32.1      | 34.8      | 33.3      |
| supply_gain_peak     | at most -3 dB     | extracted      | -15.7     | -15.0     | -14.0     | -16.2     | -16.9     |
| core_peaking         | at most 1 dB      | extracted      | 0.00      | 0.08      | 0.00      | 0.00      | 0.00      |
| buffer_peaking       | at most 1 dB      | extracted      | 0.00      | 0.00      | 0.00      | 0.00      | 0.00      |

The units are those of the limit column. The tool's status column reads "met" for every row, since no block is simulated from its SPICE netlist. The feedback resistor makes 0.29 nA of the 0.39 nA input noise at tt (noise bench, figure resistor_na). Drawing the feedback network, buffer and bias tree lowered both bandwidths by about 12 % and supply_rejection_1m at ss_hot from 32.5 dB to 30.9 dB; HOLIS datasheet, section 4, gives the changes. The crossing corners outside CI are reported in HOLIS crossing corners, in doc/.

The rows from standby_current down are the project's own, beyond the specification, in signoff/holis.toml. The power-down rows come from benches/standby.sp, with EN low and 3 uA drawn from IIN by an NMOS replica mirror (benches/replica.spice); the standby current is the mean current into holis_top's VDD pin alone over 2 us after 18 us of power-down, and the wake-up time runs from EN rising at 1.5 uA until OUT stays within 0.5 %. The rejection rows come from benches/supply.sp, an AC source on VDD with 1.5 uA drawn, the worse of the two ranges. The two peaking rows come from benches/peaking.sp and watch the local loops that the compensation of core and buffer makes, up to 500 MHz. EN driven low and high during a range change and at full scale in both ranges is recorded in HOLIS crossing corners, section 4.

The two model rows compare the Verilog-A model with the transistors of the same run, all four blocks extracted. The datasheet, doc/datasheet.rst, gives the electrical characteristics, the curves (with the supply rejection of both ranges), the pole budget of each range and corner, the model, the layout and the range of sense-node capacitance. On IIN, a half-scale step overshoots by 10 % or less and settles at every corner in both ranges from 1 pF to 6 pF on the four extracted blocks (`make sense-cap`, run of 2026-12-25, not gated), around the 3 pF of the specification. The 20 kOhm range sets both ends. It oscillates with 0.5 pF at tt, ss_hot and ss_cold, and overshoots by 11.3 % with 7 pF at ff_hot.

Each drawn block has its own configuration of kind analog, signoff/CELL.toml, which holds the block alone at the five corners: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, the extracted netlist, and one row on the block alone from its own block bench. The runs `signoff run signoff/CELL.toml` of 2026-12-25 all ended SIGNOFF PASS, with the rows listed in the following table on the extracted layouts. The planted layout faults of the core (core_layout) and the feedback network (feedback_layout) were caught by LVS. The layouts, their matching and their extracted capacitance against the plan's limits are described in HOLIS layout, in doc/.

| Configuration | Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---------------|-----|-------|----|--------|---------|---------|--------|
| holis_core.toml     | core_gain (dB)            | at least 70       | 92.0  | 86.6  | 92.7  | 93.4  | 75.4  |
| holis_feedback.toml | force_high_switch (kOhm)  | at most 9         | 1.41  | 2.25  | 4.91  | 0.84  | 1.42  |
| holis_buffer.toml   | buffer_phase_margin (deg) | at least 55       | 69.2  | 75.4  | 76.2  | 61.4  | 64.6  |
| holis_bias.toml     | bias_sink (uA)            | 9 to 11           | 9.46  | 9.52  | 9.02  | 9.43  | 9.49  |

The bias tree's unit sink copies 9.02 uA at ss_cold, 0.2 % inside its row, because it keeps only 0.25 V of V_DS under its cascode there.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device, and a klayout.db script in layout/ that draws it. The blocks are listed in the following table, with supply currents at tt from `signoff sim signoff/holis.toml core_open|buffer_loop|bias --corner tt`.

| Block          | File                          | Contents | Current |
|----------------|-------------------------------|----------|---------|
| holis_core     | circuits/holis_core.spice, layout/holis_core.py | pfet_01v8_lvt pair of 200 um2 per side, folded cascode, lvt common-source output stage, compensation capacitor returned to the folding cascode's source, power-down pull-up, drawn in 79.0 um by 73.6 um | 260 uA |
| holis_feedback | circuits/holis_feedback.spice, layout/holis_feedback.py | 200 kOhm and 20 kOhm res_high_po, 0.3 pF and 0.9 pF cap_mim_m3_1, four lvt transmission gates, make-before-break decoder, drawn in 98.7 um by 55.5 um | under 5 uA static |
| holis_buffer   | circuits/holis_buffer.spice, layout/holis_buffer.py | nfet_03v3_nvt pair of 180 um2 per side, folded cascode with 3 um PMOS cascodes, lvt common-source output stage, compensation capacitor returned to the NMOS cascode's source with a damping branch on stage1, power-down switches, drawn in 105.8 um by 106.6 um | 260 uA |
| holis_bias     | circuits/holis_bias.spice, layout/holis_bias.py | cascode bias tree from IBIAS, drawn in 39.0 um by 30.9 um | 40 uA plus IBIAS |
| holis_top      | circuits/holis_top.spice      | wiring and estimated wire capacitance | |

HOLIS has three views. The transistors are the four extracted blocks joined by the schematic circuits/holis_top.spice. The layout is the four drawn blocks, each alone; the top level is not drawn yet. The model is model/holis.va, a Verilog-A model of holis_top for both ranges compiled with OpenVAF, whose parameters the model bench (benches/fit_model.py, with its block decks in benches/model/) fits from block simulations at each sign-off corner before it compares the model's closed-loop bandwidth with the transistors'. The records too long for CI run on the model (`make records`, doc/records.rst).

## 4. Building and testing

The project needs the sign-off tool `signoff` on PATH, ngspice 45, OpenVAF, Magic, Netgen and KLayout, the SKY130 PDK (sky130A) under $PDK_ROOT, and Python 3 with the packages in requirements.txt. `signoff` is the project's sign-off, and only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Each block's layout is drawn by its klayout.db script, layout/CELL.py, into build/gds/CELL.gds, with the shapes that all four share in layout/draw.py. The Python that runs them is $PYTHON_EXE when that is set, or python3. No GDS is ever committed. The main job builds it and then runs every bench at the typical corner, prints its figures and writes the table of rows to build/characterize.md:

    make

The other targets are listed in the following table.

| Target            | Does |
|-------------------|------|
| `make gds`        | draws build/gds/CELL.gds of the four blocks from layout/CELL.py |
| `make model`      | compiles model/holis.va into build/holis.osdi with OpenVAF |
| `make plots`      | runs the ac, noise, step, range, offset and supply benches at tt and writes the datasheet's curves into doc/ |
| `make records`    | fits the model at tt and runs the long records on it, writing doc/records.rst |
| `make check`      | the unit tests, then `signoff run` on signoff/holis.toml and the four block configurations signoff/CELL.toml |
| `make layout-caps`| extracts each block and prints each net's wiring capacitance against the plan's limits |
| `make layout-png` | writes doc/CELL_layout.png of each block from the GDS (the committed pictures are generated by it) |
| `make sense-cap`  | half-scale steps over a grid of sense-node capacitances at the five corners, outside CI |
| `make transimpedance` | the transfer bench at the five corners and at tt from -40 C to 125 C, writing doc/transimpedance_temperature.png, outside CI |
| `make headroom`   | V_DS margins of the core's and the buffer's output devices on the schematics, at the five corners, outside CI |
| `make crossings`  | every bench at the crossing corners, outside CI |
| `make enable-toggle` | EN low and high during a range change and at full scale in both ranges, at the five corners, outside CI |

CI runs `.ci/run`, which installs the Python packages, builds the GDS and the model and runs `make check`. A whole run on a clean clone beside the project with an empty HOME took 7 min 50 s on 8 cores on 2026-12-25 (`make check`, with its 250 unit tests and five sign-off runs, took 468 s), all five configurations ending SIGNOFF PASS with the row values quoted above.

## 5. Open items

A row or part not yet met would be listed in signoff/pending, which CI prints. The list is empty. In the runs of 2026-12-25, `signoff run signoff/holis.toml` and the four block configurations all ended SIGNOFF PASS, with every row met at the five corners and the five planted faults caught: range_decoder and c_low (circuit and layout script of the feedback network), standby_sink (circuit and layout script of the bias tree), core_layout and feedback_layout (layout scripts alone). The top level is not drawn, so the wiring between the blocks is still the estimate in circuits/holis_top.spice.

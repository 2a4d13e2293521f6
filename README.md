# HOLIS

HOLIS is a two-range low-noise transimpedance amplifier for a SKY130 power-management chip. It reads the 1/N replica current of a low-side sense FET for load telemetry and coulomb counting. The sense node (IIN) is held at the 0.5 V bench reference (VREF) by a PMOS-input folded-cascode core with a common-source output stage. Current drawn out of IIN flows through the selected res_high_po feedback resistor, so OUT rises above VREF by the current times 200 kOhm (RANGE low) or 20 kOhm (RANGE high). A unity-gain two-stage buffer with a native NMOS input pair copies the feedback node to OUT and drives the 2 pF sampling capacitor.

The range switches sit inside the loop. A force switch joins the core output to the far end of the selected resistor and carries the input current, so the loop corrects its resistance. A separate sense switch carries that same node to the buffer and passes only gate current, so neither switch enters the gain. No switch junction touches IIN, and the unselected branch is left floating.

```
                          RANGE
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
| OUT   | analog output  | VREF + I_IN x R_F into 2 pF |

## 2. Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, in the run `signoff run signoff/holis.toml` (build/signoff/holis/spec/table.md and values.csv). The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high resistors and capacitors), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low). The core is not drawn yet, so the rows that the specification holds on the extracted core are met on the schematic only. The results are listed in the following table.

| Row                  | Limit              | tt         | Worst corner          |
|----------------------|--------------------|------------|-----------------------|
| noise_input          | at most 1.0 nA     | 0.383 nA   | 0.416 nA at ss_hot    |
| noise_input_stretch  | at most 0.6 nA     | 0.383 nA   | 0.416 nA at ss_hot    |
| bandwidth_high       | at least 1 MHz     | 3.38 MHz   | 2.45 MHz at ss_hot    |
| bandwidth_low        | at least 5 MHz     | 9.35 MHz   | 6.61 MHz at ss_hot    |
| overshoot_high       | at most 10 %       | 0.17 %     | 0.98 % at ff_cold     |
| overshoot_low        | at most 10 %       | 0.50 %     | 1.46 % at ff_cold     |
| offset_high          | within 10 mV, 3 sigma | -4.71 mV to 3.99 mV (30 samples) | tt only |
| offset_low           | within 10 mV, 3 sigma | -4.68 mV to 3.97 mV (30 samples) | tt only |
| transimpedance_high  | 198 to 202 kOhm    | 200.01 kOhm | tt only              |
| transimpedance_low   | 19.8 to 20.2 kOhm  | 20.000 kOhm | tt only              |
| linearity_high       | at most 0.1 % FS   | 0.0006 %   | 0.0016 % at ss_hot    |
| linearity_low        | at most 0.1 % FS   | 0.0007 %   | 0.0014 % at ss_hot    |
| range_settling       | at most 2 us       | 0.195 us   | 0.304 us at ss_hot    |
| loop_margin_high     | at least 50 deg    | 78.2 deg   | 74.4 deg at ff_cold   |
| loop_margin_low      | at least 50 deg    | 75.8 deg   | 70.2 deg at ff_cold   |
| buffer_margin        | at least 55 deg    | 79.4 deg   | 64.6 deg at ss_cold   |
| power                | at most 1.2 mW     | 0.959 mW   | tt only               |
| model_bandwidth_high | at most 10 %       | not built  |                       |
| model_bandwidth_low  | at most 10 %       | not built  |                       |

The feedback resistor makes 0.29 nA of the 0.38 nA input noise at tt, which shows that the kit's resistor is noisy in .noise (noise bench, figure resistor_na). The sense node sits 0.09 mV (200 kOhm range) and 0.12 mV (20 kOhm range) below VREF at full scale at tt (transfer bench, iin_error figures). The crossing corners outside CI are reported in HOLIS crossing corners, in doc/.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device. The blocks are listed in the following table, with supply currents at tt from `signoff sim signoff/holis.toml core_open|buffer_loop|bias --corner tt`.

| Block          | File                          | Contents | Current |
|----------------|-------------------------------|----------|---------|
| holis_core     | circuits/holis_core.spice     | pfet_01v8_lvt pair of 200 um2 per side, folded cascode, lvt common-source output stage, Miller capacitor with zero-nulling resistor | 259 uA |
| holis_feedback | circuits/holis_feedback.spice | 200 kOhm and 20 kOhm res_high_po, 0.3 pF and 0.9 pF cap_mim_m3_1, four lvt transmission gates, make-before-break decoder | under 5 uA static |
| holis_buffer   | circuits/holis_buffer.spice   | nfet_03v3_nvt pair of 180 um2 per side, folded cascode, lvt common-source output stage | 224 uA |
| holis_bias     | circuits/holis_bias.spice     | cascode bias tree from IBIAS | 40 uA plus IBIAS |
| holis_top      | circuits/holis_top.spice      | wiring and estimated wire capacitance | |

## 4. Building and testing

The project needs the sign-off tool `signoff` on PATH, ngspice 45, the SKY130 PDK (sky130A) under $PDK_ROOT, and Python 3 with the packages in requirements.txt. Only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The main job runs every bench at the typical corner, prints its figures and writes the table of rows to build/characterize.md:

    make

The tests are the measurement unit tests followed by `signoff run` on each configuration in signoff/:

    make check

CI runs `.ci/run`, which installs the Python packages and runs `make check`. A whole run took about one minute on 8 cores. `make crossings` runs every bench at the crossing corners outside CI.

## 5. Open items

Every row or part not yet met is listed in signoff/pending, which CI prints. They are the Verilog-A model and its two agreement rows, the drawn and extracted core, the three planted faults and the datasheet with the pole budget.

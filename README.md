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

Every figure below comes from the run `signoff run signoff/holis.toml` of 2026-12-25 (build/signoff/holis/spec/table.md and values.csv), which ended SIGNOFF PASS. In that run holis_core is simulated as its extracted layout (Magic, capacitance only) and the feedback network, bias tree and buffer as their schematics, with estimated top-level wire loads in circuits/holis_top.spice. The view column says which netlist each row rests on. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high resistors and capacitors), ss_cold (1.62 V, -40 C, high), ff_cold (1.98 V, -40 C, low) and ff_hot (1.62 V, 125 C, low). The results are listed in the following table. Offset is the mean minus and plus 3 sigma of 30 fixed-seed samples, and the worse end is given.

| Row                  | Limit             | View           | tt        | ss_hot    | ss_cold   | ff_cold   | ff_hot    |
|----------------------|-------------------|----------------|-----------|-----------|-----------|-----------|-----------|
| noise_input          | at most 1.0 nA    | extracted core | 0.391     | 0.422     | 0.341     | 0.374     | 0.473     |
| noise_input_stretch  | at most 0.6 nA    | extracted core | 0.391     | 0.422     | 0.341     | 0.374     | 0.473     |
| bandwidth_high       | at least 1 MHz    | extracted core | 3.42      | 2.45      | 2.66      | 4.84      | 4.61      |
| bandwidth_low        | at least 5 MHz    | extracted core | 10.3      | 7.09      | 8.17      | 15.4      | 14.4      |
| overshoot_high       | at most 10 %      | extracted core | 0.00      | 0.00      | 0.00      | 0.12      | 1.08      |
| overshoot_low        | at most 10 %      | extracted core | 0.09      | 0.01      | 0.01      | 0.92      | 3.11      |
| offset_high          | within 10 mV      | extracted core | -7.63     | -8.00     | -7.86     | -7.45     | -8.75     |
| offset_low           | within 10 mV      | extracted core | -7.57     | -7.96     | -7.79     | -7.40     | -8.71     |
| transimpedance_high  | 198 to 202 kOhm   | extracted core | 200.00    | tt only   |           |           |           |
| transimpedance_low   | 19.8 to 20.2 kOhm | extracted core | 19.999    | tt only   |           |           |           |
| linearity_high       | at most 0.1 % FS  | extracted core | 0.0002    | 0.0018    | 0.0005    | 0.0002    | 0.0008    |
| linearity_low        | at most 0.1 % FS  | extracted core | 0.0003    | 0.0016    | 0.0005    | 0.0003    | 0.0032    |
| range_settling       | at most 2 us      | extracted core | 0.229     | 0.345     | 0.325     | 0.143     | 0.221     |
| loop_margin_high     | at least 50 deg   | extracted core | 73.3      | 73.3      | 72.1      | 71.2      | 65.5      |
| loop_margin_low      | at least 50 deg   | extracted core | 69.1      | 69.6      | 70.6      | 65.7      | 56.4      |
| buffer_margin        | at least 55 deg   | schematic      | 67.8      | 74.5      | 75.4      | 59.4      | 62.7      |
| power                | at most 1.2 mW    | extracted core | 1.024     | tt only   |           |           |           |
| model_bandwidth_high | at most 10 %      | model          | 0.03      | 0.01      | 2.84      | 0.12      | 1.06      |
| model_bandwidth_low  | at most 10 %      | model          | 1.94      | 1.18      | 0.46      | 2.31      | 8.38      |
| standby_current      | at most 0.1 uA    | extracted core | 0.0016    | tt only   |           |           |           |
| standby_leakage      | at most 5 uA      | extracted core | 0.0016    | 0.0326    | 0.0001    | 0.0004    | 0.889     |
| standby_out          | at most 20 mV     | extracted core | 0.0001    | 0.0081    | 0.0000    | 0.0000    | 0.171     |
| wakeup               | at most 5 us      | extracted core | 0.68      | 0.73      | 0.86      | 0.62      | 0.52      |
| supply_rejection_10k | at least 60 dB    | extracted core | 69.9      | 65.4      | 66.9      | 73.0      | 66.4      |
| supply_rejection_1m  | at least 30 dB    | extracted core | 34.5      | 32.5      | 33.6      | 36.9      | 35.1      |
| supply_gain_peak     | at most -3 dB     | extracted core | -16.6     | -15.7     | -15.3     | -17.3     | -17.8     |
| core_peaking         | at most 1 dB      | extracted core | 0.00      | 0.12      | 0.00      | 0.00      | 0.00      |
| buffer_peaking       | at most 1 dB      | extracted core | 0.00      | 0.00      | 0.00      | 0.00      | 0.00      |

The units are those of the limit column. The tool's status column reads "met on the schematic" for every row, because three of the four blocks have no layout yet. The feedback resistor makes 0.29 nA of the 0.39 nA input noise at tt (noise bench, figure resistor_na). The crossing corners outside CI are reported in HOLIS crossing corners, in doc/.

The rows from standby_current down are the project's own, beyond the specification, in signoff/holis.toml. The power-down rows come from benches/standby.sp, with EN low and 3 uA drawn from IIN by an NMOS replica mirror (benches/replica.spice); the standby current is the mean current into holis_top's VDD pin alone over 2 us after 18 us of power-down, and the wake-up time runs from EN rising at 1.5 uA until OUT stays within 0.5 %. The rejection rows come from benches/supply.sp, an AC source on VDD with 1.5 uA drawn, the worse of the two ranges. The two peaking rows come from benches/peaking.sp and watch the local loops that the compensation of core and buffer makes, up to 500 MHz. EN driven low and high during a range change and at full scale in both ranges is recorded in HOLIS crossing corners, section 4.

The two model rows compare the Verilog-A model with the transistors of the same run, the core extracted. The datasheet, doc/datasheet.rst, gives the electrical characteristics, the curves (with the supply rejection of both ranges), the pole budget of each range and corner, the model and the core layout.

The core has its own configuration, signoff/holis_core.toml, which holds the drawn core alone at the five corners. It ended SIGNOFF PASS on 2026-12-25 with zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match, its planted layout fault caught, and its open-loop gain row (at least 70 dB) met from 75.4 dB at ff_hot to 93.4 dB at ff_cold. The layout, its matching and its extracted capacitance against the plan's budget are described in HOLIS core layout, in doc/.

## 3. Blocks

Each block is one hand-written SPICE subcircuit in circuits/, with the reason for each size beside the device. The blocks are listed in the following table, with supply currents at tt from `signoff sim signoff/holis.toml core_open|buffer_loop|bias --corner tt`.

| Block          | File                          | Contents | Current |
|----------------|-------------------------------|----------|---------|
| holis_core     | circuits/holis_core.spice, layout/holis_core.py | pfet_01v8_lvt pair of 200 um2 per side, folded cascode, lvt common-source output stage, compensation capacitor returned to the folding cascode's source, power-down pull-up, drawn in 79.0 um by 73.6 um | 260 uA |
| holis_feedback | circuits/holis_feedback.spice | 200 kOhm and 20 kOhm res_high_po, 0.3 pF and 0.9 pF cap_mim_m3_1, four lvt transmission gates, make-before-break decoder | under 5 uA static |
| holis_buffer   | circuits/holis_buffer.spice   | nfet_03v3_nvt pair of 180 um2 per side, folded cascode with 3 um PMOS cascodes, lvt common-source output stage, compensation capacitor returned to the NMOS cascode's source with a damping branch on stage1, power-down switches | 260 uA |
| holis_bias     | circuits/holis_bias.spice     | cascode bias tree from IBIAS | 40 uA plus IBIAS |
| holis_top      | circuits/holis_top.spice      | wiring and estimated wire capacitance | |

HOLIS has three views. The transistors are the schematics of circuits/ with the core replaced by its extracted layout. The layout is the drawn core alone. The model is model/holis.va, a Verilog-A model of holis_top for both ranges compiled with OpenVAF, whose parameters the model bench (benches/fit_model.py, with its block decks in benches/model/) fits from block simulations at each sign-off corner before it compares the model's closed-loop bandwidth with the transistors'. The records too long for CI run on the model (`make records`, doc/records.rst).

## 4. Building and testing

The project needs the sign-off tool `signoff` on PATH, ngspice 45, OpenVAF, Magic, Netgen and KLayout, the SKY130 PDK (sky130A) under $PDK_ROOT, and Python 3 with the packages in requirements.txt. `signoff` is the project's sign-off, and only a verdict of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The core's layout is drawn by layout/holis_core.py, a klayout.db script, into build/gds/holis_core.gds. The Python that runs it is $PYTHON_EXE when that is set, or python3. The GDS is never committed. The main job builds it and then runs every bench at the typical corner, prints its figures and writes the table of rows to build/characterize.md:

    make

The other targets are listed in the following table.

| Target            | Does |
|-------------------|------|
| `make gds`        | draws build/gds/holis_core.gds from layout/holis_core.py |
| `make model`      | compiles model/holis.va into build/holis.osdi with OpenVAF |
| `make plots`      | runs the ac, noise, step, range, offset and supply benches at tt and writes the datasheet's curves into doc/ |
| `make records`    | fits the model at tt and runs the long records on it, writing doc/records.rst |
| `make check`      | the unit tests, then `signoff run` on signoff/holis.toml and signoff/holis_core.toml |
| `make layout-caps`| extracts the core and prints each net's wiring capacitance against the plan's budget |
| `make layout-png` | writes doc/holis_core_layout.png from the GDS (the committed picture is generated by it) |
| `make crossings`  | every bench at the crossing corners, outside CI |
| `make enable-toggle` | EN low and high during a range change and at full scale in both ranges, at the five corners, outside CI |

CI runs `.ci/run`, which installs the Python packages, builds the GDS and the model and runs `make check`. A whole run on a clean clone beside the project with an empty HOME took 5 min 13 s on 8 cores on 2026-12-25, both configurations ending SIGNOFF PASS.

## 5. Open items

A row or part not yet met would be listed in signoff/pending, which CI prints. The list is empty. In the runs of 2026-12-25, `signoff run signoff/holis.toml` and `signoff run signoff/holis_core.toml` both ended SIGNOFF PASS, with every row met at the five corners and the four planted faults (range_decoder and c_low in circuits/holis_feedback.spice, standby_sink in circuits/holis_bias.spice, core_layout in layout/holis_core.py) caught. The top level, the feedback network, the bias tree and the buffer are not drawn, so their wiring is still the estimate in circuits/holis_top.spice.

* HOLIS macro, closed-loop bandwidth into 2 pF at half scale in both ranges
* ============================================================================
* macro_ac.sp    bandwidth of the whole extracted macro
* ============================================================================

* holis_top is the macro's own extracted netlist here, leaves and top-level
* wiring together, so no wiring subcircuit is added.
.include benches/supplies.spice
xtop    vdd 0 iin vref ibias range en out holis_top

.include benches/ac_stimulus.spice
.end

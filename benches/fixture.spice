* ============================================================================
* fixture.spice    HOLIS transistors on the bench supplies and load
* ============================================================================

.include benches/holis_top_wiring.spice
.include benches/holis_top_wired.spice
.include benches/supplies.spice

* The meter carries the current of holis_top alone, without the bench's IBIAS.
vholis  vdd     vdd_holis  dc 0
xtop    vdd_holis 0 iin vref ibias range en out holis_top_wired
